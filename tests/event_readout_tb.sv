`timescale 1ns / 1ps

module event_readout_tb;

  localparam int MinHold = 600;
  localparam int TickCycles = 50;
  localparam real Period = 20.0;

  logic        clk = 1'b0;
  logic        rst = 1'b0;
  logic        req_on = 1'b0;
  logic        req_off = 1'b0;
  logic [15:0] refractory_cycles = 16'd0;
  logic        ack;
  logic        event_valid;
  logic        event_polarity;
  logic [15:0] event_timestamp;

  int checks = 0;
  int errors = 0;
  bit armed = 1'b0;
  int unsigned cycles = 0;
  int unsigned release_edge = 0;

  event_readout #(.MIN_HOLD_CYCLES(MinHold)) dut (
      .clk(clk),
      .rst(rst),
      .req_on(req_on),
      .req_off(req_off),
      .refractory_cycles(refractory_cycles),
      .ack(ack),
      .event_valid(event_valid),
      .event_ready(1'b1),
      .event_polarity(event_polarity),
      .event_timestamp(event_timestamp)
  );

  always #(Period / 2) clk = ~clk;
  always @(posedge clk) cycles++;

  task automatic check(input bit condition, input string message);
    checks++;
    if (!condition) begin
      errors++;
      $display("ERROR at %0t: %s", $realtime, message);
    end
  endtask

  // no unknown on ack once reset has been seen
  always @(posedge clk or negedge clk) begin
    if (armed && $isunknown(ack)) begin
      errors++;
      $display("ERROR at %0t: ack is unknown", $realtime);
    end
  end

  // Inputs change 3 ns after a rising edge, away from the sampling edge, so the
  // synchroniser latency is exactly two edges and the counts below are exact.
  task automatic settle_after_edge();
    @(posedge clk);
    #3;
  endtask

  task automatic edges_until_ack(input logic level, input int limit, output int edges);
    edges = 0;
    while (ack !== level && edges <= limit) begin
      @(posedge clk);
      #1;
      edges++;
    end
  endtask

  task automatic expect_high_for(input int cycles, input string what);
    bit dropped = 1'b0;
    repeat (cycles) begin
      @(posedge clk);
      #1;
      if (ack !== 1'b1) dropped = 1'b1;
    end
    check(!dropped, {"ack fell while ", what});
  endtask

  task automatic expect_rise(input string what);
    int edges;
    edges_until_ack(1'b1, 10, edges);
    check(edges == 3, $sformatf("%s: ack rose after %0d edges, expected 3", what, edges));
  endtask

  task automatic expect_release(input int hold, input string what);
    int edges;
    edges_until_ack(1'b0, hold + 10, edges);
    check(edges == hold + 3,
          $sformatf("%s: ack fell %0d edges after the request, expected %0d", what, edges, hold + 3));
    expect_low_for(20, what);
  endtask

  task automatic expect_low_for(input int cycles, input string what);
    bit raised = 1'b0;
    repeat (cycles) begin
      @(posedge clk);
      #1;
      if (ack !== 1'b0) raised = 1'b1;
    end
    check(!raised, {"ack rose with no request after ", what});
  endtask

  // every word is taken at once, so it is valid on the edge that raises ack alone
  task automatic expect_word(input bit polarity, input int unsigned rise_edge, input string what);
    int unsigned stamp;
    stamp = ((rise_edge - release_edge) / TickCycles) % 65536;
    check(event_valid === 1'b1, {what, ": no word with ack"});
    check(event_polarity === polarity, {what, ": wrong polarity"});
    check(event_timestamp === 16'(stamp),
          $sformatf("%s: timestamp %0d, expected %0d", what, event_timestamp, stamp));
    @(posedge clk);
    #1;
    check(event_valid === 1'b0, {what, ": word still valid after it was taken"});
  endtask

  task automatic handshake(input bit on, input bit off, input int high_cycles, input int hold,
                           input string what);
    int unsigned rise_edge;
    settle_after_edge();
    req_on  = on;
    req_off = off;
    rise_edge = cycles;
    expect_rise(what);
    expect_word(on, rise_edge, what);
    high_cycles--;
    expect_high_for(high_cycles, what);
    settle_after_edge();
    req_on  = 1'b0;
    req_off = 1'b0;
    expect_release(hold, what);
  endtask

  initial begin
    int edges;

    // reset
    $timeformat(-9, 1, " ns", 0);
    // rst rises after time zero so that the asynchronous set sees an edge
    #1;
    rst = 1'b1;
    #1;
    check(ack === 1'b1, "ack low at the start of reset");
    repeat (5) @(posedge clk);
    #1;
    armed = 1'b1;
    check(ack === 1'b1, "ack low during reset");
    check(event_valid === 1'b0, "a word is valid during reset");
    settle_after_edge();
    rst = 1'b0;
    release_edge = cycles;
    edges_until_ack(1'b0, MinHold + 10, edges);
    check(edges == MinHold + 2,
          $sformatf("reset release: ack fell after %0d edges, expected %0d", edges, MinHold + 2));
    expect_low_for(20, "reset");

    // each request, below and above the minimum hold
    refractory_cycles = 16'd0;
    handshake(1'b1, 1'b0, 5, MinHold, "req_on, refractory 0");
    refractory_cycles = 16'd10;
    handshake(1'b0, 1'b1, 5, MinHold, "req_off, refractory 10");
    refractory_cycles = 16'(MinHold + 1);
    handshake(1'b1, 1'b0, 5, MinHold + 1, "req_on, refractory just above the minimum");
    refractory_cycles = 16'd1000;
    handshake(1'b0, 1'b1, 5, 1000, "req_off, refractory 1000");
    handshake(1'b1, 1'b1, 5, 1000, "both requests");

    // a request that falls late
    refractory_cycles = 16'd0;
    handshake(1'b1, 1'b0, 2 * MinHold, MinHold, "late req_on");

    // the two requests fall apart, so the hold runs from the later one
    settle_after_edge();
    req_on  = 1'b1;
    req_off = 1'b1;
    expect_rise("staggered requests");
    settle_after_edge();
    req_on = 1'b0;
    expect_high_for(40, "req_off was still high");
    settle_after_edge();
    req_off = 1'b0;
    expect_release(MinHold, "staggered requests");

    // a request during the hold restarts it
    settle_after_edge();
    req_off = 1'b1;
    expect_rise("request during the hold");
    settle_after_edge();
    req_off = 1'b0;
    expect_high_for(100, "in the hold");
    settle_after_edge();
    req_on = 1'b1;
    expect_high_for(10, "a second request arrived in the hold");
    settle_after_edge();
    req_on = 1'b0;
    expect_release(MinHold, "request during the hold");

    // reset in the middle of a handshake
    settle_after_edge();
    req_on = 1'b1;
    expect_rise("reset in a handshake");
    settle_after_edge();
    req_on = 1'b0;
    repeat (50) @(posedge clk);
    #4;
    rst = 1'b1;
    #1;
    check(ack === 1'b1, "ack low right after reset was asserted");
    repeat (10) @(posedge clk);
    #3;
    rst = 1'b0;
    edges_until_ack(1'b0, MinHold + 10, edges);
    check(edges == MinHold + 2,
          $sformatf("second reset release: ack fell after %0d edges, expected %0d", edges, MinHold + 2));

    $display("event_readout_tb: %0d checks, %0d errors", checks, errors);
    if (errors == 0) $display("PASS");
    else $display("FAIL");
    $finish;
  end

  initial begin
    #10ms;
    $display("ERROR: timeout");
    $display("FAIL");
    $finish;
  end

endmodule
