// Loop model lock and phase margin
`timescale 1ns / 1ps

module loop_bench;

  localparam real EnableTime = 5.0e-6;
  localparam real StopTime = 1.5e-3;
  localparam int FinalCycles = 20;
  localparam int MaxCycles = 4096;

  logic en;
  logic ready;
  logic clk;
  logic preset;
  logic wake;

  real edge_time[MaxCycles];
  int edges = 0;
  integer trace = 0;

  loop_model model (
      .en(en),
      .preset(preset),
      .ready(ready),
      .clk(clk)
  );

  wake_logic logic_block (
      .clk(clk),
      .en(en),
      .ready(ready),
      .period_sel(4'd0),
      .width_sel(4'd0),
      .wake(wake),
      .preset(preset)
  );

  // Record when the logic releases preset
  real preset_fall = -1.0;
  always @(negedge preset) if (preset_fall < 0.0 && en === 1'b1) preset_fall = $realtime * 1.0e-9;

  // Record the rising edges of clk
  always @(posedge clk) begin
    if (edges == MaxCycles) $fatal(1, "loop_bench: more than %0d cycles", MaxCycles);
    edge_time[edges] = $realtime * 1.0e-9;
    if (trace != 0) $fdisplay(trace, "%.9e %.6e %.6e %.6e %b", edge_time[edges], model.frequency, model.vctrl, model.vsample, preset);
    edges++;
  end

  // Frequency of cycle k, between rising edges k - 1 and k
  function automatic real cycle_frequency(input int k);
    return 1.0 / (edge_time[k] - edge_time[k-1]);
  endfunction

  // Find the loop gain's unity crossing
  // The gain falls with frequency, so the scan starts at two cycles per period and steps down in frequency
  // until the gain reaches one, then bisects in the logarithm of the period.
  task automatic unity_crossing(output real cycles_per_period, output real phase_deg);
    real low;
    real high;
    real middle;
    real magnitude;
    real phase;
    low = 2.0;
    model.open_loop_gain(low, magnitude, phase);
    if (magnitude >= 1.0) $fatal(1, "loop_bench: loop gain %g at half the clock rate, no unity crossing", magnitude);
    high = low;
    while (magnitude < 1.0) begin
      low = high;
      high = high * 1.25;
      if (high > 1.0e6) $fatal(1, "loop_bench: loop gain under one down to %g cycles per period", high);
      model.open_loop_gain(high, magnitude, phase);
    end
    repeat (40) begin
      middle = $sqrt(low * high);
      model.open_loop_gain(middle, magnitude, phase);
      if (magnitude < 1.0) low = middle;
      else high = middle;
    end
    cycles_per_period = $sqrt(low * high);
    model.open_loop_gain(cycles_per_period, magnitude, phase);
    phase_deg = phase;
  endtask

  initial begin
    string path;
    real final_frequency;
    real lock_time;
    real cycles_per_period;
    real phase;
    int first;

    if ($value$plusargs("trace=%s", path)) begin
      trace = $fopen(path, "w");
      if (trace == 0) $fatal(1, "loop_bench: cannot open %s", path);
    end

    // Hold en low from an unknown level, so the logic sees its reset edge, then enable
    en = 1'bx;
    #1 en = 1'b0;
    #(EnableTime * 1.0e9 - 1.0) en = 1'b1;
    #((StopTime - EnableTime) * 1.0e9);
    if (edges < FinalCycles + 2) $fatal(1, "loop_bench: only %0d clk cycles", edges);

    // Phase margin around the lock point
    unity_crossing(cycles_per_period, phase);
    $display("balance_hz = %.6e", model.balance_frequency());
    $display("unity_gain_hz = %.6e", model.balance_frequency() / cycles_per_period);
    $display("clock_to_unity = %.3f", cycles_per_period);
    $display("phase_margin_deg = %.3f", 180.0 + phase);
    if (preset_fall < 0.0) $fatal(1, "loop_bench: the logic never released preset");
    $display("preset_release_us = %.3f", (preset_fall - EnableTime) * 1.0e6);

    // Final frequency over the last cycles
    final_frequency = 0.0;
    for (int k = edges - FinalCycles; k < edges; k++) final_frequency += cycle_frequency(k);
    final_frequency /= FinalCycles;

    // Lock time to within 1%
    // A lock later than the stop less 100 us and the final cycles leaves the transient without lock figures.
    lock_time = EnableTime;
    first = 1;
    for (int k = 1; k < edges; k++)
      if ($abs(cycle_frequency(k) / final_frequency - 1.0) > 0.01) begin
        lock_time = edge_time[k];
        first = k;
      end
    if (lock_time > StopTime - 100.0e-6 - FinalCycles / final_frequency) begin
      $display("loop_bench: cycle %0d at %.1f us is still outside 1%% of the final frequency", first,
               lock_time * 1.0e6);
      $display("model_locked = 0");
    end else begin
      $display("model_locked = 1");
      $display("model_freq_hz = %.6e", final_frequency);
      $display("model_lock_us = %.3f", (lock_time - EnableTime) * 1.0e6);
      $display("vctrl_mv = %.3f", model.vctrl * 1.0e3);
    end
    if (trace != 0) $fclose(trace);
    $finish;
  end

endmodule
