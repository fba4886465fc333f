// Wake logic co-simulation top
`timescale 1ns / 1ps

// Carry the ports as one vector each way, because the co-simulation
// bridge orders the ports of the top module by itself. Bit 10 of inputs
// and bit 1 of outputs come first in the SPICE node lists.
module wake_logic_cosim #(
    parameter int ReplayCycles = -1
) (
    input  logic [10:0] inputs,
    output logic [1:0]  outputs
);

  logic       replaying = ReplayCycles >= 0;
  logic       replay_clk = 1'b0;
  logic       replay_release;
  logic [1:0] core_outputs;

  wake_logic core (
      .clk       (replaying ? replay_clk : inputs[10]),
      .en        (replaying ? replay_release : inputs[9]),
      .ready     (replaying ? replay_release : inputs[8]),
      .period_sel(inputs[7:4]),
      .width_sel (inputs[3:0]),
      .wake      (core_outputs[1]),
      .preset    (core_outputs[0])
  );

  // Replay the clock cycles of the earlier segments
  // A transient that continues from the node voltages of an earlier run starts this model again at time 0.
  // It then resets the logic, releases it and gives it the clk rising edges that it saw since its release,
  // 1 ps apart, and hands clk over at the level that the circuit holds. The outputs stay low meanwhile, as
  // the bridge starts them, so a replay may only start where the logic drives both low, between its release
  // and the end of the hold-off.
  initial begin
    if (ReplayCycles >= 0) begin
      replay_release = 1'b0;
      #0.001 replay_release = 1'b1;
      for (int cycle = 0; cycle < ReplayCycles; cycle++) begin
        #0.001 replay_clk = 1'b1;
        if (cycle < ReplayCycles - 1 || inputs[10] !== 1'b1) #0.001 replay_clk = 1'b0;
      end
      #0.001 replaying = 1'b0;
    end
  end

  assign outputs = replaying ? 2'b00 : core_outputs;

endmodule
