`timescale 1ns / 1ps

// The benches run a 5 MHz clock, so 60 cycles keep the 12 us minimum hold and
// 100 cycles give a 20 us refractory period.
module event_readout_cosim #(
    parameter int MIN_HOLD_CYCLES   = 60,
    parameter int REFRACTORY_CYCLES = 100
) (
    input  logic [4:0] inputs,
    output logic [0:0] outputs
);

  logic clk, rst, req_on, req_off, hold_min, ack;
  logic [15:0] refractory_cycles;

  // Icarus fills the vector from its top bit down in the order of the d_cosim
  // node list, so the instance must list [clk rst req_on req_off hold_min]
  // and [~ack].
  assign {clk, rst, req_on, req_off, hold_min} = inputs;
  assign refractory_cycles = hold_min ? 16'd0 : 16'(REFRACTORY_CYCLES);

  event_readout #(
      .MIN_HOLD_CYCLES(MIN_HOLD_CYCLES)
  ) readout (
      .clk(clk),
      .rst(rst),
      .req_on(req_on),
      .req_off(req_off),
      .refractory_cycles(refractory_cycles),
      .ack(ack)
  );

  // d_cosim outputs start at zero, so ack leaves inverted and the instance
  // inverts it back. ack is then high from the operating point on.
  assign outputs[0] = ~ack;

endmodule
