`timescale 1ns / 1ps

module logic_reset;

  localparam int MinHold = 600;
  localparam real Period = 20.0;
  localparam int Width = 19;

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
  logic [Width-1:0] outputs;

  event_readout dut (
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

  assign outputs = {ack, event_valid, event_polarity, event_timestamp};

  always #(Period / 2) clk = ~clk;

  // every output bit that was ever X or Z once rst was asserted
  int unsigned checks = 0;
  logic [Width-1:0] unknown = '0;
  bit sampling = 1'b0;

  always @(posedge clk or negedge clk) begin
    if (sampling) begin
      checks += Width;
      for (int bit_index = 0; bit_index < Width; bit_index++) begin
        if (outputs[bit_index] !== 1'b0 && outputs[bit_index] !== 1'b1) unknown[bit_index] = 1'b1;
      end
    end
  end

  function string name(input int bit_index);
    case (bit_index)
      18: return "ack";
      17: return "event_valid";
      16: return "event_polarity";
      default: return $sformatf("event_timestamp[%0d]", bit_index);
    endcase
  endfunction

  task automatic raise(input bit on);
    @(posedge clk);
    #3;
    req_on  = on;
    req_off = !on;
  endtask

  task automatic release_after_ack();
    wait (ack === 1'b1);
    repeat (5) @(posedge clk);
    #3;
    req_on  = 1'b0;
    req_off = 1'b0;
    wait (ack === 1'b0);
  endtask

  initial begin
    // rst rises after time zero so that the asynchronous set sees an edge
    #1;
    rst = 1'b1;
    #1;
    sampling = 1'b1;
    repeat (8) @(posedge clk);
    #3;
    rst = 1'b0;

    // the reset hold, an ON word left untaken, and an OFF request that waits for it
    repeat (MinHold + 20) @(posedge clk);
    raise(1'b1);
    release_after_ack();
    raise(1'b0);
    repeat (10) @(posedge clk);
    #3;
    event_ready = 1'b1;
    release_after_ack();
    repeat (20) @(posedge clk);

    for (int bit_index = Width - 1; bit_index >= 0; bit_index--) begin
      if (unknown[bit_index]) $display("unknown after reset: %s", name(bit_index));
    end
    $display("checks = %0d", checks);
    $display("unknown_outputs = %0d", $countones(unknown));
    $finish;
  end

  // a logic that never answers stops the run by cycle count, with no summary
  initial begin
    repeat (20 * MinHold) @(posedge clk);
    $fatal(1, "the logic did not answer a request within %0d cycles", 20 * MinHold);
  end

endmodule
