// Wake logic reset test
`timescale 1ns / 1ps

module wake_logic_reset_tb;

  localparam real HalfPeriod = 5000.0;
  localparam real SampleStep = 2500.0;
  localparam int RunCycles = 1200;

  logic clk = 1'b0;
  logic stopped_en = 1'b0;
  logic stopped_ready = 1'b0;
  logic stopped_clock_on = 1'b0;
  logic running_en = 1'b1;
  logic running_ready = 1'b0;
  logic stopped_clk;
  logic stopped_wake;
  logic stopped_preset;
  logic running_wake;
  logic running_preset;
  logic checking = 1'b0;

  int   unknown_outputs = 0;
  int   samples = 0;
  int   stopped_pulses = 0;
  int   running_pulses = 0;

  always #(HalfPeriod) clk = ~clk;

  // The ring is stopped while en or ready is low in this copy
  assign stopped_clk = clk & stopped_clock_on;

  wake_logic stopped (
      .clk(stopped_clk),
      .en(stopped_en),
      .ready(stopped_ready),
      .period_sel(4'd1),
      .width_sel(4'd2),
      .wake(stopped_wake),
      .preset(stopped_preset)
  );

  // The ring runs from the start in this copy, with en high and ready low as in a supply ramp
  wake_logic running (
      .clk(clk),
      .en(running_en),
      .ready(running_ready),
      .period_sel(4'd0),
      .width_sel(4'd15),
      .wake(running_wake),
      .preset(running_preset)
  );

  // Sample both outputs of both copies between clock edges
  initial begin
    #(SampleStep / 2.0);
    forever begin
      if (checking) begin
        samples++;
        count_unknown("stopped", "wake", stopped_wake);
        count_unknown("stopped", "preset", stopped_preset);
        count_unknown("running", "wake", running_wake);
        count_unknown("running", "preset", running_preset);
      end
      #(SampleStep);
    end
  end

  always @(posedge stopped_wake) stopped_pulses++;
  always @(posedge running_wake) running_pulses++;

  task automatic count_unknown(input string copy, input string name, input logic value);
    if ($isunknown(value)) begin
      unknown_outputs++;
      if (unknown_outputs <= 10) $display("  unknown %s %s at %.3f us", copy, name, $realtime * 1.0e-3);
    end
  endtask

  task automatic report(input string step);
    $display("%s: %0d samples, %0d unknown outputs, %0d and %0d wake pulses", step, samples,
             unknown_outputs, stopped_pulses, running_pulses);
  endtask

  initial begin
    $display("wake logic reset test from unknown registers");

    // Hold both copies in reset and start checking once the reset has reached the outputs
    #100;
    checking = 1'b1;
    #(20.0e3);
    report("reset with the clock stopped and with it running");

    // Raise en first, then ready with the clock
    stopped_en = 1'b1;
    #(15.0e3);
    running_ready = 1'b1;
    #(5.0e3);
    stopped_ready = 1'b1;
    stopped_clock_on = 1'b1;
    repeat (RunCycles) @(posedge clk);
    report("hold-off and first periods");

    // Reset again while running and release once more
    stopped_en = 1'b0;
    running_ready = 1'b0;
    #(2.0e3);
    stopped_clock_on = 1'b0;
    #(30.0e3);
    stopped_en = 1'b1;
    running_ready = 1'b1;
    #(3.0e3);
    stopped_clock_on = 1'b1;
    repeat (RunCycles) @(posedge clk);
    report("second release");

    // Stop if a copy never pulsed with every output known, because a zero count would then say nothing
    if (unknown_outputs == 0 && (stopped_pulses < 2 || running_pulses < 2))
      $fatal(1, "wake pulsed %0d and %0d times, so a copy did not run after reset", stopped_pulses,
             running_pulses);
    $display("unknown_outputs %0d", unknown_outputs);
    $finish;
  end

endmodule
