`timescale 1ns / 1ps

// The clock runs inside Icarus, because an analog 5 MHz clock would force the
// simulator's time steps onto its edges. At 5 MHz, 60 cycles keep the 12 us
// minimum hold, 100 cycles give a 20 us refractory period and 5 cycles make
// the 1 us tick.
module event_readout_cosim_clocked #(
    parameter int MIN_HOLD_CYCLES   = 60,
    parameter int REFRACTORY_CYCLES = 100,
    parameter int TICK_CYCLES       = 5,
    parameter realtime HALF_PERIOD  = 100
) (
    input  logic [3:0] inputs,
    output logic [0:0] outputs
);

  logic clk = 1'b0;
  logic rst, req_on, req_off, hold_min, ack;
  logic [15:0] refractory_cycles;
  logic event_valid, event_polarity;
  logic [15:0] event_timestamp;

  always #(HALF_PERIOD) clk = ~clk;

  // the instance must list [rst req_on req_off hold_min] and [~ack]
  assign {rst, req_on, req_off, hold_min} = inputs;
  assign refractory_cycles = hold_min ? 16'd0 : 16'(REFRACTORY_CYCLES);

  // every word is taken at once, so back-pressure never holds ack low
  event_readout #(
      .MIN_HOLD_CYCLES(MIN_HOLD_CYCLES),
      .TICK_CYCLES(TICK_CYCLES)
  ) readout (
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

  // d_cosim outputs start at zero, so ack leaves inverted and is high from the
  // operating point on
  assign outputs[0] = ~ack;

endmodule
