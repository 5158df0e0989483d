`timescale 1ns / 1ps

// TICK_CYCLES is 2 here, against 50 in the product, so that the timestamp wraps every
// 131,072 cycles and a short run crosses the wrap. The minimum hold is the product's.
module logic_bench #(
    parameter int SEED        = 7,
    parameter int EVENTS      = 400,
    parameter int TICK_CYCLES = 2
);

  localparam int MinHold = 600;
  localparam real Period = 20.0;
  localparam int Shown = 20;
  localparam longint CycleLimit = 64'(EVENTS) * 3000;

  localparam int PixelStream = 0;
  localparam int ConsumerStream = 1;
  localparam int SettingStream = 2;

  logic        clk = 1'b0;
  logic        rst = 1'b0;
  logic        req_on = 1'b0;
  logic        req_off = 1'b0;
  logic [15:0] refractory_cycles = 16'd0;
  logic        event_ready = 1'b0;
  logic        ack;
  logic        event_valid;
  logic        event_polarity;
  logic [15:0] event_timestamp;

  event_readout #(
      .MIN_HOLD_CYCLES(MinHold),
      .TICK_CYCLES(TICK_CYCLES)
  ) dut (
      .clk(clk),
      .rst(rst),
      .req_on(req_on),
      .req_off(req_off),
      .refractory_cycles(refractory_cycles),
      .ack(ack),
      .event_valid(event_valid),
      .event_ready(event_ready),
      .event_polarity(event_polarity),
      .event_timestamp(event_timestamp)
  );

  always #(Period / 2) clk = ~clk;

  // words the pixel raised, in order, as {polarity, timestamp}
  bit [16:0] expected_words[$];

  // results and coverage
  int unsigned checks = 0;
  int unsigned failures = 0;
  int unsigned words = 0;
  int unsigned wraps = 0;
  int unsigned on_events = 0;
  int unsigned off_events = 0;
  int unsigned both_events = 0;
  int unsigned staggered_events = 0;
  int unsigned hold_requests = 0;
  int unsigned late_requests[1:3] = '{0, 0, 0};
  int unsigned window_requests = 0;
  int unsigned early_events = 0;
  int unsigned waits = 0;
  int unsigned late_loads = 0;
  int unsigned holds_at_minimum = 0;
  int unsigned holds_above_minimum = 0;

  function void fail(input string message);
    failures++;
    if (failures <= Shown) $display("FAIL at %0t: %s", $realtime, message);
  endfunction

  function void expect_that(input bit condition, input string message);
    checks++;
    if (!condition) fail(message);
  endfunction

  // xorshift streams, one for each process, so that the draws of one never move another
  int unsigned random_state[3];

  function int unsigned draw(input int stream, input int unsigned range);
    int unsigned x;
    x = random_state[stream];
    x ^= x << 13;
    x ^= x >> 17;
    x ^= x << 5;
    random_state[stream] = x;
    return x % range;
  endfunction

  function int unsigned between(input int stream, input int unsigned low, input int unsigned high);
    return low + draw(stream, high - low + 1);
  endfunction

  // edges since time zero, the last edge's time, and the edge after which rst fell
  int unsigned cycles = 0;
  realtime edge_time = 0.0;
  int unsigned release_edge = 0;
  bit running = 1'b0;
  bit draining = 1'b0;
  bit setting_frozen = 1'b0;

  // clock edges that have seen ack low since it last fell
  int unsigned ack_low_edges = 0;

  always @(posedge clk) begin
    cycles++;
    edge_time = $realtime;
    if (ack === 1'b0) ack_low_edges++;
    else ack_low_edges = 0;
  end

  function bit [15:0] stamp_now();
    return 16'(((cycles - release_edge) / TICK_CYCLES) % 65536);
  endfunction

  // The pixel's side of the rule. A request that rises from both low is a new event only
  // when ack is low and a clock edge has passed since it fell.
  bit new_event = 1'b0;

  task automatic raise(input bit on, input bit off);
    if (!req_on && !req_off) begin
      new_event = (ack === 1'b0 && ack_low_edges > 0);
      if (new_event) expected_words.push_back({on, stamp_now()});
    end
    if (on) req_on = 1'b1;
    if (off) req_off = 1'b1;
  endtask

  // reference model
  bit          model_ack;
  bit          model_valid;
  bit   [16:0] model_word;
  int          model_settling;
  bit   [1:0]  model_on_history;
  bit   [1:0]  model_off_history;
  int unsigned model_edges;
  bit          model_waiting;
  bit   [16:0] model_wait_word;
  bit          model_serving;
  int unsigned model_hold_done;

  function void model_reset();
    model_ack         = 1'b1;
    model_valid       = 1'b0;
    model_word        = 17'd0;
    model_settling    = 2;
    model_on_history  = 2'b00;
    model_off_history = 2'b00;
    model_edges       = 0;
    model_waiting     = 1'b0;
    model_serving     = 1'b0;
    model_hold_done   = 0;
  endfunction

  function bit [15:0] model_now();
    return 16'((model_edges / TICK_CYCLES) % 65536);
  endfunction

  // One clock edge of the documented behaviour, from the inputs as they stood before it.
  // A request is taken on the third edge after its pin rises. Whether it gives a word follows
  // from when the pixel raised it against ack, not from the model's state. The word is
  // {polarity, timestamp}.
  function void model_edge();
    bit seen, free;
    int unsigned hold;

    free = !model_valid || event_ready;
    if (model_valid && event_ready) model_valid = 1'b0;
    seen = model_on_history[1] || model_off_history[1];

    if (model_ack && !model_serving) begin
      hold = (refractory_cycles > MinHold) ? refractory_cycles : MinHold;
      if (seen) begin
        model_serving = 1'b1;
      end else if (model_hold_done + 1 >= hold) begin
        model_ack = 1'b0;
        if (hold > MinHold) holds_above_minimum++;
        else holds_at_minimum++;
      end else begin
        model_hold_done++;
      end
    end else if (model_ack) begin
      if (!seen) begin
        model_serving   = 1'b0;
        model_hold_done = 0;
      end
    end else if (seen && !model_waiting && !new_event) begin
      model_ack     = 1'b1;
      model_serving = 1'b1;
    end else if (model_waiting || seen) begin
      if (!model_waiting) model_wait_word = {model_on_history[1], model_now()};
      if (free) begin
        if (model_waiting && model_wait_word[15:0] != model_now()) late_loads++;
        model_valid   = 1'b1;
        model_word    = model_wait_word;
        model_ack     = 1'b1;
        model_serving = 1'b1;
        model_waiting = 1'b0;
      end else if (!model_waiting) begin
        model_waiting = 1'b1;
        waits++;
      end
    end

    model_on_history  = {model_on_history[0], req_on};
    model_off_history = {model_off_history[0], req_off};
    model_edges++;
  endfunction

  always @(posedge rst) model_reset();

  // checks on every edge, from the values before the edge
  bit          last_ack = 1'b1;
  bit          held = 1'b0;
  bit   [16:0] held_word;
  bit   [16:0] expected;
  bit   [15:0] last_timestamp = 16'd0;
  int unsigned quiet_edges = 0;
  int unsigned quiet_before_rise = 0;
  int unsigned high_edges = 0;

  always @(posedge clk) begin
    if (running) begin
      checks++;
      if (ack !== model_ack || event_valid !== model_valid
          || (model_valid && {event_polarity, event_timestamp} !== model_word))
        fail($sformatf("outputs ack %b, valid %b, word %b/%0d, the model has %b, %b, %b/%0d",
                       ack, event_valid, event_polarity, event_timestamp, model_ack, model_valid,
                       model_word[16], model_word[15:0]));

      // stable while full
      if (held) begin
        checks++;
        if (event_valid !== 1'b1 || {event_polarity, event_timestamp} !== held_word)
          fail($sformatf("word %b/%0d changed to %b/%0d before it was taken", held_word[16],
                         held_word[15:0], event_polarity, event_timestamp));
      end
      held = (event_valid === 1'b1 && event_ready === 1'b0);
      held_word = {event_polarity, event_timestamp};

      // words taken against the pixel's own list
      if (event_valid === 1'b1 && event_ready === 1'b1) begin
        words++;
        checks++;
        if (expected_words.size() == 0) begin
          fail($sformatf("word %b/%0d taken with no event outstanding", event_polarity,
                         event_timestamp));
        end else begin
          expected = expected_words.pop_front();
          if ({event_polarity, event_timestamp} !== expected)
            fail($sformatf("word %b/%0d taken, the pixel raised %b/%0d", event_polarity,
                           event_timestamp, expected[16], expected[15:0]));
        end
        if (words > 1 && event_timestamp < last_timestamp) wraps++;
        last_timestamp = event_timestamp;
      end

      // Refractory minimum at the pins. A request that rose on the last two edges of the
      // hold is still in the synchroniser when ack falls, so it is judged from its rise.
      if (last_ack && ack !== 1'b1) begin
        if (high_edges > 0)
          expect_that(high_edges <= 2 && quiet_before_rise >= MinHold,
                      $sformatf("ack fell %0d edges after a request rose, %0d after the last fall",
                                high_edges, quiet_before_rise));
        else
          expect_that(quiet_edges >= MinHold,
                      $sformatf("ack fell %0d edges after the requests fell", quiet_edges));
      end
      if (ack !== 1'b1) begin
        quiet_edges = 0;
        high_edges  = 0;
      end else if (req_on || req_off) begin
        if (high_edges == 0) quiet_before_rise = quiet_edges;
        high_edges++;
        quiet_edges = 0;
      end else begin
        high_edges = 0;
        quiet_edges++;
      end
      last_ack = (ack === 1'b1);
    end

    if (rst) model_reset();
    else if (model_settling > 0) model_settling--;
    else model_edge();
  end

  // pixel
  task automatic wait_ack(input logic level);
    wait (ack === level);
    #1;
  endtask

  // Changes land 1 ns to 18 ns after an edge, never on one. No edge is waited for only
  // when the last one was at most 1 ns ago, as it is just after ack has moved.
  task automatic edges_then_offset(input int unsigned edges);
    if (edges > 1) #((edges - 1) * Period);
    if (edges > 0 || $realtime - edge_time > 1.0) @(posedge clk);
    #(between(PixelStream, 1, 17));
  endtask

  // the latch keeps a request that has not been cleared until ack is high again
  task automatic release_when_cleared(input int unsigned edges);
    edges_then_offset(edges);
    wait_ack(1'b1);
    req_on  = 1'b0;
    req_off = 1'b0;
  endtask

  task automatic pixel_event();
    int unsigned kind;
    int unsigned delay;
    int unsigned hold;
    int unsigned ahead;
    int unsigned fall_edge;
    bit          first_on;
    bit          late;

    kind = draw(PixelStream, 100);
    first_on = draw(PixelStream, 2);
    if (kind < 40) begin
      raise(1'b1, 1'b0);
      on_events++;
    end else if (kind < 80) begin
      raise(1'b0, 1'b1);
      off_events++;
    end else if (kind < 90) begin
      raise(1'b1, 1'b1);
      both_events++;
    end else begin
      raise(first_on, !first_on);
      edges_then_offset(between(PixelStream, 1, 4));
      raise(1'b1, 1'b1);
      staggered_events++;
    end

    // the latch clears only once ack is high
    wait_ack(1'b1);
    delay = draw(PixelStream, 100);
    if (delay < 50) delay = between(PixelStream, 0, 3);
    else if (delay < 85) delay = between(PixelStream, 4, 60);
    else delay = between(PixelStream, 61, 600);
    edges_then_offset(delay);

    // The setting is held from the release when a request is aimed at the end of the hold,
    // because a change would move the edge on which ack falls.
    late = (draw(PixelStream, 100) < 12);
    setting_frozen = late;
    if (kind >= 90) begin
      if (first_on) req_on = 1'b0;
      else req_off = 1'b0;
      edges_then_offset(between(PixelStream, 1, 40));
    end
    req_on  = 1'b0;
    req_off = 1'b0;
    fall_edge = cycles;

    // a request while ack is still high, well inside the hold
    if (draw(PixelStream, 100) < 15) begin
      edges_then_offset(between(PixelStream, 1, 100));
      kind = draw(PixelStream, 3);
      raise(kind != 1, kind != 0);
      edges_then_offset(between(PixelStream, 1, 50));
      req_on  = 1'b0;
      req_off = 1'b0;
      fall_edge = cycles;
      hold_requests++;
    end

    // a request after one of the last three edges before ack falls
    if (late) begin
      hold = (refractory_cycles > MinHold) ? refractory_cycles : MinHold;
      ahead = between(PixelStream, 1, 3);
      edges_then_offset(fall_edge + hold + 3 - ahead - cycles);
      if (ack === 1'b1) late_requests[ahead]++;
      kind = draw(PixelStream, 3);
      raise(kind != 1, kind != 0);
      release_when_cleared(between(PixelStream, 4, 40));
      setting_frozen = 1'b0;
    end
  endtask

  // consumer, in stretches of always ready, stalls and ready toggling in short runs
  initial begin : consumer
    int unsigned mode;
    int unsigned length;
    int unsigned run;
    wait (running);
    forever begin
      mode   = draw(ConsumerStream, 100);
      length = between(ConsumerStream, 1, 1500);
      @(posedge clk);
      #(between(ConsumerStream, 1, 17));
      if (draining || mode < 30 || mode >= 80) begin
        event_ready = draining || mode < 30;
        #(length * Period);
      end else begin
        for (int unsigned done = 0; done < length; done += run) begin
          event_ready = !event_ready;
          if (event_ready || mode < 60) run = between(ConsumerStream, 1, 3);
          else run = between(ConsumerStream, 5, 30);
          #(run * Period);
        end
      end
    end
  end

  // refractory setting, below, at and above the minimum, changed at any time
  initial begin : setting
    wait (running);
    forever begin
      #(between(SettingStream, 1, 5000) * Period);
      wait (!setting_frozen);
      case (draw(SettingStream, 8))
        0, 1: refractory_cycles = 16'd0;
        2: refractory_cycles = 16'(between(SettingStream, 1, MinHold - 1));
        3: refractory_cycles = 16'(MinHold);
        4: refractory_cycles = 16'(MinHold + 1);
        5, 6: refractory_cycles = 16'(between(SettingStream, MinHold + 2, 700));
        default: refractory_cycles = 16'(between(SettingStream, 701, 1500));
      endcase
    end
  end

  task automatic summary();
    expect_that(expected_words.size() == 0,
                $sformatf("%0d events raised by the pixel were never taken", expected_words.size()));
    expect_that(words == EVENTS, $sformatf("%0d words taken for %0d events", words, EVENTS));

    // coverage
    expect_that(wraps > 0, "no word crossed the timestamp wrap");
    expect_that(waits > 0, "no request met a full word");
    expect_that(late_loads > 0, "no waiting word was loaded after the timestamp moved");
    expect_that(both_events > 0 && staggered_events > 0, "no event with both requests");
    expect_that(hold_requests > 0, "no request during the hold");
    for (int ahead = 1; ahead <= 3; ahead++)
      expect_that(late_requests[ahead] > 0,
                  $sformatf("no request %0d edges before the end of the hold", ahead));
    expect_that(window_requests > 0, "no request before the first edge after ack fell");
    expect_that(early_events > 0, "no event raised one to three edges after ack fell");
    expect_that(holds_at_minimum > 0 && holds_above_minimum > 0,
                "the holds did not cover both sides of the minimum");

    $display("events = %0d", EVENTS);
    $display("words = %0d", words);
    $display("wraps = %0d", wraps);
    $display("waits = %0d", waits);
    $display("hold_requests = %0d", hold_requests);
    $display("late_requests = %0d", late_requests[1] + late_requests[2] + late_requests[3]);
    $display("window_requests = %0d", window_requests);
    $display("early_events = %0d", early_events);
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  endtask

  // a logic that never answers stops the run by cycle count
  initial begin
    #(CycleLimit * Period);
    fail($sformatf("the run passed %0d cycles", CycleLimit));
    summary();
  end

  initial begin
    for (int stream = 0; stream < 3; stream++) begin
      random_state[stream] = 32'(SEED) * 32'h9E3779B9 + 32'(stream) * 32'h85EBCA6B + 32'd1;
    end
    $timeformat(-9, 0, " ns", 0);

    // reset
    #1;
    rst = 1'b1;
    repeat (4) @(posedge clk);
    #3;
    rst = 1'b0;
    release_edge = cycles;
    running = 1'b1;

    for (int index = 0; index < EVENTS; index++) begin
      int unsigned gap;
      int unsigned kind;
      wait_ack(1'b0);

      // a request before the first edge after ack falls, which gives no word
      if (draw(PixelStream, 100) < 5) begin
        edges_then_offset(0);
        kind = draw(PixelStream, 3);
        raise(kind != 1, kind != 0);
        window_requests++;
        wait_ack(1'b1);
        release_when_cleared(between(PixelStream, 0, 40));
        wait_ack(1'b0);
      end

      gap = draw(PixelStream, 100);
      if (gap < 30) begin
        gap = between(PixelStream, 1, 3);
        early_events++;
      end else if (gap < 70) gap = between(PixelStream, 1, 20);
      else gap = between(PixelStream, 21, 200);
      edges_then_offset(gap);
      pixel_event();
    end

    // drain
    draining = 1'b1;
    wait_ack(1'b0);
    wait (event_valid === 1'b0);
    repeat (10) @(posedge clk);
    summary();
  end

endmodule
