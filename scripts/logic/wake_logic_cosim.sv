// Wake logic co-simulation top
`timescale 1ns / 1ps

// Carry the ports as one vector each way, because the co-simulation
// bridge orders the ports of the top module by itself. Bit 10 of inputs
// and bit 1 of outputs come first in the SPICE node lists.
module wake_logic_cosim (
    input  logic [10:0] inputs,
    output logic [1:0]  outputs
);

  wake_logic core (
      .clk       (inputs[10]),
      .en        (inputs[9]),
      .ready     (inputs[8]),
      .period_sel(inputs[7:4]),
      .width_sel (inputs[3:0]),
      .wake      (outputs[1]),
      .preset    (outputs[0])
  );

endmodule
