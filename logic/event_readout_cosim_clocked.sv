`timescale 1ns / 1ps

// The clock runs inside Icarus, because an analog 5 MHz clock would force the
// simulator's time steps onto its edges. The instance must list
// [rst req_on req_off hold_min] and [~ack].
module event_readout_cosim_clocked #(
    parameter realtime HALF_PERIOD = 100
) (
    input  logic [3:0] inputs,
    output logic [0:0] outputs
);

  logic clk = 1'b0;

  always #(HALF_PERIOD) clk = ~clk;

  event_readout_cosim readout (
      .inputs ({clk, inputs}),
      .outputs(outputs)
  );

endmodule
