// Wake logic testbench
`timescale 1ns / 1ps

module wake_logic_tb;

  localparam real HalfPeriod = 5000.0;

  logic       clk = 1'b0;
  logic       en = 1'b0;
  logic       ready = 1'b0;
  logic [3:0] period_sel = 4'd0;
  logic [3:0] width_sel = 4'd0;
  logic       wake;
  logic       preset;
  logic       ramp_ready = 1'b0;
  logic       ramp_wake;
  logic       ramp_preset;

  int         passed = 0;
  int         failed = 0;
  longint     cycle = 0;
  logic       wake_seen = 1'b0;
  logic       check_unknown = 1'b0;

  wake_logic dut (
      .clk(clk),
      .en(en),
      .ready(ready),
      .period_sel(period_sel),
      .width_sel(width_sel),
      .wake(wake),
      .preset(preset)
  );

  // Power up a second copy with en high and ready low
  wake_logic ramp_dut (
      .clk(clk),
      .en(1'b1),
      .ready(ramp_ready),
      .period_sel(4'd0),
      .width_sel(4'd0),
      .wake(ramp_wake),
      .preset(ramp_preset)
  );

  always #(HalfPeriod) clk = ~clk;

  // Count cycles and sample the outputs mid-cycle
  always @(posedge clk) cycle <= cycle + 1;

  always @(negedge clk) begin
    wake_seen <= wake;
    if (check_unknown && ($isunknown(wake) || $isunknown(preset))) begin
      $display("  unknown output at cycle %0d: wake=%b preset=%b", cycle, wake, preset);
      failed++;
      check_unknown = 1'b0;
    end
  end

  task automatic check(input bit condition, input string name);
    if (condition) begin
      passed++;
      $display("  pass  %s", name);
    end else begin
      failed++;
      $display("  FAIL  %s", name);
    end
  endtask

  // Wait for a sampled wake edge, return its cycle or -1 on timeout
  task automatic wait_wake(input logic level, input longint limit, output longint at);
    longint start = cycle;
    at = -1;
    while (cycle - start < limit) begin
      @(negedge clk);
      #1;
      if (wake_seen === level) begin
        at = cycle;
        return;
      end
    end
  endtask

  task automatic disable_all;
    #(HalfPeriod / 3);
    en = 1'b0;
    ready = 1'b0;
    #(4 * HalfPeriod);
  endtask

  // Enable with pins steady, check hold-off, widths and periods
  task automatic run_pins(input logic [3:0] period_code, input logic [3:0] width_code,
                          input string name);
    longint ready_at, rise, fall, next_rise, next_fall, preset_fall;
    longint width = 1 << ((width_code > period_code + 5) ? period_code + 5 : width_code);
    longint period = 1 << (period_code + 6);
    $display("%s: period_sel=%0d width_sel=%0d", name, period_code, width_code);
    disable_all();
    period_sel = period_code;
    width_sel = width_code;
    #(7 * HalfPeriod + 1234.0);
    en = 1'b1;
    #(3 * HalfPeriod);
    ready = 1'b1;
    ready_at = cycle;
    preset_fall = -1;
    for (int step = 0; step < 8 && preset_fall < 0; step++) begin
      @(negedge clk);
      if (preset === 1'b0) preset_fall = cycle;
    end
    check_unknown = 1'b1;
    check(preset_fall >= 0 && preset_fall - ready_at <= 3,
          $sformatf("%s preset falls %0d cycles after ready", name, preset_fall - ready_at));
    wait_wake(1'b1, 600, rise);
    check(rise >= 0 && rise - ready_at >= 512 && rise - ready_at <= 520,
          $sformatf("%s first wake %0d cycles after ready", name, rise - ready_at));
    wait_wake(1'b0, width + 4, fall);
    check(fall - rise == width, $sformatf("%s first pulse %0d cycles, expected %0d", name,
                                          fall - rise, width));
    wait_wake(1'b1, period + 4, next_rise);
    check(next_rise - rise == period, $sformatf("%s first period %0d cycles, expected %0d",
                                                name, next_rise - rise, period));
    wait_wake(1'b0, width + 4, next_fall);
    check(next_fall - next_rise == width, $sformatf("%s second pulse %0d cycles", name,
                                                    next_fall - next_rise));
  endtask

  longint rise, fall, last_rise, gap;
  bit     ok;

  initial begin
    $display("wake logic testbench");

    // Check the outputs in reset
    #(3 * HalfPeriod);
    check(wake === 1'b0 && preset === 1'b1, "reset outputs: wake low, preset high");

    // Release the copy that powered up with en high
    $display("power-up with en high and ready low");
    check(ramp_wake === 1'b0 && ramp_preset === 1'b1, "held in reset until ready");
    ramp_ready = 1'b1;
    last_rise = cycle;
    ok = 1'b1;
    rise = -1;
    for (int step = 0; step < 600 && rise < 0; step++) begin
      @(negedge clk);
      if ($isunknown(ramp_wake) || $isunknown(ramp_preset)) ok = 1'b0;
      if (ramp_wake === 1'b1) rise = cycle;
    end
    check(ok, "no unknown output after ready rises");
    check(rise - last_rise >= 512 && rise - last_rise <= 520,
          $sformatf("first wake %0d cycles after ready", rise - last_rise));

    // Check periods and widths with pins steady before enable
    run_pins(4'd10, 4'd8, "long period");
    run_pins(4'd0, 4'd0, "shortest period");
    run_pins(4'd0, 4'd7, "clamped width");
    run_pins(4'd3, 4'd15, "clamped width 2");

    // Drop en in the middle of a pulse
    $display("en falling during a pulse");
    run_pins(4'd2, 4'd6, "pulse");
    wait_wake(1'b1, 300, rise);
    repeat (10) @(posedge clk);
    #(HalfPeriod / 2);
    check(wake === 1'b1, "wake high before en falls");
    en = 1'b0;
    #1;
    check(wake === 1'b0 && preset === 1'b1, "en falling ends the pulse at once");

    // Restart and check the hold-off again
    #(10 * HalfPeriod + 77.0);
    en = 1'b1;
    last_rise = cycle;
    wait_wake(1'b1, 700, rise);
    check(rise - last_rise >= 512 && rise - last_rise <= 520,
          $sformatf("hold-off restarts after en, wake %0d cycles later", rise - last_rise));

    // Drop ready while running
    $display("ready low while running");
    repeat (100) @(posedge clk);
    #(HalfPeriod / 3);
    ready = 1'b0;
    #1;
    check(wake === 1'b0 && preset === 1'b1, "ready low resets");
    repeat (5) @(posedge clk);
    check(preset === 1'b1 && wake === 1'b0, "reset held while ready is low");
    #(HalfPeriod / 5);
    ready = 1'b1;
    last_rise = cycle;
    wait_wake(1'b1, 700, rise);
    check(rise - last_rise >= 512 && rise - last_rise <= 520,
          $sformatf("hold-off restarts after ready, wake %0d cycles later", rise - last_rise));

    // Change the pins with skewed bits across a period start
    $display("skewed pin change 0111 to 1000");
    run_pins(4'd7, 4'd0, "before change");
    wait_wake(1'b1, 9000, rise);
    repeat ((1 << 13) - 2) @(posedge clk);
    #(HalfPeriod * 2 - 0.5);
    period_sel[0] = 1'b0;
    #0.4;
    period_sel[1] = 1'b0;
    #0.2;
    period_sel[3] = 1'b1;
    #0.4;
    period_sel[2] = 1'b0;
    ok = 1'b1;
    last_rise = -1;
    for (int pulse = 0; pulse < 6; pulse++) begin
      wait_wake(1'b1, (1 << 14) + 8, rise);
      if (rise < 0) ok = 1'b0;
      else if (last_rise >= 0) begin
        gap = rise - last_rise;
        if (gap != (1 << 13) && gap != (1 << 14)) ok = 1'b0;
        $display("  period %0d cycles", gap);
      end
      last_rise = rise;
      wait_wake(1'b0, 8, fall);
    end
    check(ok && gap == (1 << 14), "skewed change gives only old or new periods, then the new");

    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0) $fatal(1);
    $finish;
  end

endmodule
