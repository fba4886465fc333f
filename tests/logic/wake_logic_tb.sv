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

  // Expected pulse and period of a pin word, in cycles
  function automatic longint pulse_cycles(input logic [3:0] period_code, input logic [3:0] width_code);
    return 1 << ((width_code > period_code + 5) ? period_code + 5 : width_code);
  endfunction

  // Change the pins with skewed bits at an offset from a period start
  // The offset is in cycles from the clock edge that raises wake. Bits that fall change first, then the
  // rising ones, 0.2 ns apart, so the pins pass through words that mix the old and the new. Every period
  // after the change must run wholly on the old word or wholly on the new one, and the new word must take
  // over within three periods and stay.
  task automatic skewed_change(input logic [3:0] period_old, input logic [3:0] width_old,
                               input logic [3:0] period_new, input logic [3:0] width_new,
                               input real offset, input string name);
    logic [7:0] word_old, word_new, word;
    longint     rises[7];
    longint     falls[6];
    longint     old_period, new_period, old_pulse, new_pulse;
    longint     edge_at, pulse, length;
    longint     at;
    real        wait_for;
    bit         ok, switched;
    int         first_new;
    word_old = {period_old, width_old};
    word_new = {period_new, width_new};
    old_period = 1 << (period_old + 6);
    new_period = 1 << (period_new + 6);
    old_pulse = pulse_cycles(period_old, width_old);
    new_pulse = pulse_cycles(period_new, width_new);
    ok = 1'b1;
    switched = 1'b0;
    first_new = -1;
    run_pins(period_old, width_old, name);
    wait_wake(1'b1, old_period + 4, edge_at);

    // Wait for the offset after the next period start
    wait_for = (old_period + offset) * 2 * HalfPeriod - HalfPeriod - 1.0 - 0.5;
    #(wait_for);
    word = word_old;
    for (int bit_index = 0; bit_index < 8; bit_index++)
      if (word_old[bit_index] && !word_new[bit_index]) begin
        word[bit_index] = 1'b0;
        {period_sel, width_sel} = word;
        #0.2;
      end
    for (int bit_index = 7; bit_index >= 0; bit_index--)
      if (!word_old[bit_index] && word_new[bit_index]) begin
        word[bit_index] = 1'b1;
        {period_sel, width_sel} = word;
        #0.2;
      end

    // Check every pulse and period that follows
    // A positive offset falls after the rising edge, so that rise is taken from the old period.
    for (int index = 0; index < 7; index++) begin
      if (index == 0 && offset > 0.0) at = edge_at + old_period;
      else wait_wake(1'b1, 2 * (old_period > new_period ? old_period : new_period), at);
      rises[index] = at;
      if (at < 0) ok = 1'b0;
      if (index < 6) begin
        wait_wake(1'b0, 2 * (old_pulse > new_pulse ? old_pulse : new_pulse), at);
        falls[index] = at;
        if (at < 0) ok = 1'b0;
      end
    end
    for (int index = 0; index < 6 && ok; index++) begin
      pulse = falls[index] - rises[index];
      length = rises[index+1] - rises[index];
      $display("  pulse %0d cycles, period %0d cycles", pulse, length);
      if (pulse == new_pulse && length == new_period) begin
        switched = 1'b1;
        if (first_new < 0) first_new = index;
      end else if (pulse != old_pulse || length != old_period || switched) ok = 1'b0;
    end
    check(ok && switched && first_new <= 2,
          $sformatf("%s: skew at %.1f cycles gives whole old or new periods, then the new", name, offset));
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

    // Change the pins with skewed bits around each step of the pin check
    $display("skewed pin changes around the period start");
    skewed_change(4'd7, 4'd2, 4'd8, 4'd5, -1.0, "wrap edge");
    skewed_change(4'd7, 4'd2, 4'd8, 4'd5, 0.0, "check edge");
    skewed_change(4'd7, 4'd2, 4'd8, 4'd5, 0.5, "half a cycle after the check");
    skewed_change(4'd7, 4'd2, 4'd8, 4'd5, 1.0, "sample opens");
    skewed_change(4'd7, 4'd2, 4'd8, 4'd5, 1.5, "sample closes");
    skewed_change(4'd7, 4'd2, 4'd8, 4'd5, 3.0, "during the pulse");
    skewed_change(4'd8, 4'd5, 4'd7, 4'd2, 0.0, "shorter period");
    skewed_change(4'd8, 4'd5, 4'd7, 4'd2, 1.5, "shorter period");
    skewed_change(4'd1, 4'd15, 4'd2, 4'd3, 0.0, "clamped width");
    skewed_change(4'd2, 4'd3, 4'd1, 4'd15, 1.0, "to clamped width");
    skewed_change(4'd3, 4'd8, 4'd3, 4'd0, 2.0, "width only, during the pulse");

    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0) $fatal(1);
    $finish;
  end

endmodule
