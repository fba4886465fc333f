// Wake logic testbench around the loop model
`timescale 1ns / 1ps

module wake_logic_model_tb;

  localparam int CountBits = 20;
  localparam int PowerUps = 8;
  localparam longint HoldOff = 512;
  localparam longint FirstWakeEarliest = HoldOff + 2;
  localparam longint FirstWakeLatest = HoldOff + 4;
  localparam longint PresetLatest = 3;
  localparam real LockBound = 1.0e6;
  localparam real OffTime = 30.0e3;
  localparam real SkewLead = 20.0;
  localparam real SkewLag = 1.0;
  localparam real WatchdogTime = 10.0e9;
  localparam int ReportedViolations = 5;

  logic       en = 1'bx;
  logic       powered = 1'b0;
  logic       ready_allow = 1'b1;
  logic [3:0] period_sel = 4'd0;
  logic [3:0] width_sel = 4'd0;
  logic       model_ready;
  logic       ready;
  logic       release_n;
  logic       clk;
  logic       wake;
  logic       preset;

  int         seed = 1;
  int         checks = 0;
  int         failures = 0;
  int         violations = 0;
  longint     cycle = 0;
  longint     release_cycle = 0;
  realtime    release_time = 0.0;
  realtime    last_rise = 0.0;
  realtime    clock_period = 10.0e3;
  logic       wake_seen = 1'b0;
  longint     rises[$];
  longint     falls[$];
  event       sampled;
  event       counted;

  // The logic sees ready only while powered, and the testbench can pull it low while the ring runs
  assign ready = powered ? model_ready & ready_allow : 1'bx;
  assign release_n = en & ready;

  loop_model model (
      .en(en),
      .preset(preset),
      .ready(model_ready),
      .clk(clk)
  );

  wake_logic dut (
      .clk(clk),
      .en(en),
      .ready(ready),
      .period_sel(period_sel),
      .width_sel(width_sel),
      .wake(wake),
      .preset(preset)
  );

  // Random register states
  // Each state is clocked into the cell's own storage through forced inputs, then the inputs are released. The
  // clock gates are left out, because their latches are transparent while the stopped ring holds clk low.
  logic [CountBits-1:0] count_state;
  logic [7:0]           sample_state;
  logic [7:0]           active_state;
  event                 scramble;

  for (genvar stage = 0; stage < CountBits; stage++) begin : g_count_state
    always @(scramble) begin
      force dut.g_count[stage].toggle.delayed_RESET_B = 1'b1;
      if (count_state[stage]) force dut.g_count[stage].toggle.delayed_D = 1'b1;
      else force dut.g_count[stage].toggle.delayed_D = 1'b0;
      force dut.g_count[stage].toggle.delayed_CLK = 1'b0;
      #0.01 force dut.g_count[stage].toggle.delayed_CLK = 1'b1;
      #0.03 release dut.g_count[stage].toggle.delayed_D;
      release dut.g_count[stage].toggle.delayed_RESET_B;
      release dut.g_count[stage].toggle.delayed_CLK;
    end
  end

  for (genvar pin = 0; pin < 8; pin++) begin : g_pin_state
    always @(scramble) begin
      if (sample_state[pin]) force dut.g_pins[pin].sample_latch.delayed_D = 1'b1;
      else force dut.g_pins[pin].sample_latch.delayed_D = 1'b0;
      if (active_state[pin]) force dut.g_pins[pin].active_latch.delayed_D = 1'b1;
      else force dut.g_pins[pin].active_latch.delayed_D = 1'b0;
      force dut.g_pins[pin].sample_latch.delayed_GATE = 1'b1;
      force dut.g_pins[pin].active_latch.delayed_GATE = 1'b1;
      #0.01 force dut.g_pins[pin].sample_latch.delayed_GATE = 1'b0;
      force dut.g_pins[pin].active_latch.delayed_GATE = 1'b0;
      #0.01 release dut.g_pins[pin].sample_latch.delayed_D;
      release dut.g_pins[pin].active_latch.delayed_D;
      release dut.g_pins[pin].sample_latch.delayed_GATE;
      release dut.g_pins[pin].active_latch.delayed_GATE;
    end
  end

  // Count clock cycles and keep the last period
  always @(posedge clk) begin
    cycle++;
    clock_period = $realtime - last_rise;
    last_rise = $realtime;
    ->counted;
  end

  always @(posedge release_n) begin
    release_cycle = cycle;
    release_time = $realtime;
  end

  // Sample the outputs 1 ns after every falling clock edge
  // The ring stops with clk falling as en falls, so the delay lets the asynchronous reset settle first.
  always @(negedge clk) begin
    #1;
    if (wake_seen !== 1'b1 && wake === 1'b1) rises.push_back(cycle);
    if (wake_seen === 1'b1 && wake !== 1'b1) falls.push_back(cycle);
    wake_seen = wake;
    if (powered === 1'b1) watch_outputs();
    ->sampled;
  end

  // Stop a run that hangs
  initial begin
    #(WatchdogTime);
    $fatal(1, "watchdog: the testbench did not finish within %.0f ms of simulated time", WatchdogTime * 1.0e-6);
  end

  task automatic violation(input string message);
    violations++;
    if (violations <= ReportedViolations)
      $display("  violation at cycle %0d: %s", cycle, message);
  endtask

  // Check the outputs against the mode at every sample
  task automatic watch_outputs;
    if ($isunknown(wake) || $isunknown(preset))
      violation($sformatf("unknown output, wake %b preset %b", wake, preset));
    else if (release_n !== 1'b1) begin
      if (wake !== 1'b0 || preset !== 1'b1) violation("outputs not in reset while en or ready is low");
    end else begin
      if (wake === 1'b1 && cycle - release_cycle < FirstWakeEarliest) violation("wake during the hold-off");
      if (preset === 1'b1 && cycle - release_cycle > PresetLatest) violation("preset high while running");
    end
  endtask

  task automatic check(input bit ok, input string name);
    checks++;
    if (ok) $display("  pass  %s", name);
    else begin
      failures++;
      $display("  FAIL  %s", name);
    end
  endtask

  task automatic check_watch(input string name);
    check(violations == 0, $sformatf("%s: %0d violations of the output rules", name, violations));
    violations = 0;
  endtask

  function automatic longint period_cycles(input logic [7:0] word);
    return longint'(64) << word[7:4];
  endfunction

  function automatic longint pulse_cycles(input logic [7:0] word);
    int period_code = word[7:4];
    int width_code = word[3:0];
    return width_code >= period_code + 5 ? longint'(32) << period_code : longint'(1) << width_code;
  endfunction

  function automatic string word_name(input logic [7:0] word);
    return $sformatf("period_sel %0d width_sel %0d", word[7:4], word[3:0]);
  endfunction

  // Wait for a sampled level of wake, or give -1 after a number of cycles
  task automatic wait_wake(input logic level, input longint limit, output longint at);
    longint start = cycle;
    at = -1;
    while (cycle - start <= limit) begin
      @(sampled);
      if (wake_seen === level) begin
        at = cycle;
        return;
      end
    end
  endtask

  // Wait for the next rising edge of wake
  task automatic wait_rise(input longint limit, output longint at);
    longint low;
    wait_wake(1'b0, limit, low);
    if (low < 0) at = -1;
    else wait_wake(1'b1, limit, at);
  endtask

  // Wait for the logic to leave reset, or give 0 after 200 us
  task automatic wait_release(output bit released);
    released = 1'b0;
    for (int step = 0; step < 2000 && !released; step++) begin
      if (release_n === 1'b1) released = 1'b1;
      else #100;
    end
  endtask

  // Check the outputs right after a reset input falls
  task automatic check_reset(input string name);
    #1;
    check(wake === 1'b0 && preset === 1'b1, $sformatf("%s: wake low and preset high 1 ns later", name));
  endtask

  // Check the release, the hold-off, the lock and the first two pulses
  task automatic check_start(input string name);
    logic [7:0] word;
    longint     period, pulse, preset_fall, rise, fall, next_rise, next_fall;
    realtime    holdoff_time;
    real        first_frequency;
    bit         released;
    word = {period_sel, width_sel};
    period = period_cycles(word);
    pulse = pulse_cycles(word);

    wait_release(released);
    check(released, $sformatf("%s: the logic leaves reset", name));
    if (!released) return;

    // Check the release of preset
    preset_fall = -1;
    for (int step = 0; step < 8 && preset_fall < 0; step++) begin
      @(sampled);
      if (preset === 1'b0) preset_fall = cycle;
    end
    check(preset_fall >= 0 && preset_fall - release_cycle <= PresetLatest,
          $sformatf("%s: preset falls %0d cycles after release", name, preset_fall - release_cycle));

    // Check the hold-off and the lock at its end
    wait_wake(1'b1, FirstWakeLatest + 8, rise);
    check(rise >= 0 && rise - release_cycle >= FirstWakeEarliest && rise - release_cycle <= FirstWakeLatest,
          $sformatf("%s: first wake %0d cycles after release", name, rise >= 0 ? rise - release_cycle : -1));
    if (rise < 0) return;
    holdoff_time = $realtime - release_time;
    check(holdoff_time >= LockBound, $sformatf("%s: first wake %.2f ms after release, after the 1 ms lock bound",
                                               name, holdoff_time * 1.0e-6));
    first_frequency = model.frequency;

    // Check the first two pulses and the period between them
    wait_wake(1'b0, pulse + 4, fall);
    check(fall >= 0 && fall - rise == pulse,
          $sformatf("%s: first pulse %0d cycles, %0d expected for %s", name, fall - rise, pulse, word_name(word)));
    wait_wake(1'b1, period + 4, next_rise);
    check(next_rise >= 0 && next_rise - rise == period,
          $sformatf("%s: first period %0d cycles, %0d expected", name, next_rise - rise, period));
    wait_wake(1'b0, pulse + 4, next_fall);
    check(next_fall >= 0 && next_fall - next_rise == pulse,
          $sformatf("%s: second pulse %0d cycles", name, next_fall - next_rise));
    check($abs(first_frequency / model.frequency - 1.0) <= 0.01,
          $sformatf("%s: loop at %.2f kHz at the first wake, within 1%% of %.2f kHz a period later", name,
                    first_frequency * 1.0e-3, model.frequency * 1.0e-3));
    check_watch(name);
  endtask

  // Take the supply away, leaving en and ready unknown
  task automatic power_off;
    en = 1'bx;
    powered = 1'b0;
    #(OffTime);
  endtask

  // Give every register and latch a random state
  // Simulation resets an always_ff register only on an edge of its reset, so the synchroniser is held
  // released while the rest takes its state, and takes its own state last. A cleared synchroniser then
  // resets the rest, as its level would in silicon.
  task automatic scramble_registers;
    dut.sync = 2'b11;
    #1;
    dut.armed = $urandom(seed);
    dut.wake_q = $urandom(seed);
    dut.first_half = $urandom(seed);
    dut.differ = $urandom(seed);
    count_state = $urandom(seed);
    sample_state = $urandom(seed);
    active_state = $urandom(seed);
    ->scramble;
    #1;
    dut.sync = $urandom(seed);
    #1;
  endtask

  // Power up from random registers, with en low or already high
  task automatic power_up(input int run, input bit en_high);
    string name;
    name = $sformatf("power-up %0d, en low", run);
    if (en_high) name = $sformatf("power-up %0d, en high", run);
    power_off();
    $display("%s, seed state %0d", name, $unsigned(seed));
    period_sel = $urandom(seed) % 3;
    width_sel = $urandom(seed);
    scramble_registers();
    $display("  registers: count %h sync %b armed %b wake %b half %b differ %b sample %h active %h",
             dut.count, dut.sync, dut.armed, dut.wake_q, dut.first_half, dut.differ, dut.sample, dut.active);
    ready_allow = 1'b1;
    powered = 1'b1;
    en = en_high;
    check_reset(name);
    if (!en_high) begin
      #(OffTime);
      check(wake === 1'b0 && preset === 1'b1, $sformatf("%s: reset held while en is low", name));
      en = 1'b1;
    end
    check_start(name);
  endtask

  // Enable from off with a pin word
  task automatic start(input string name, input logic [7:0] word);
    en = 1'b0;
    powered = 1'b1;
    ready_allow = 1'b1;
    {period_sel, width_sel} = word;
    #(OffTime);
    en = 1'b1;
    check_start(name);
  endtask

  // Drop en for a while and check the restart
  task automatic drop_en(input string name);
    en = 1'b0;
    check_reset(name);
    #(OffTime);
    check(wake === 1'b0 && preset === 1'b1, $sformatf("%s: reset held while en is low", name));
    en = 1'b1;
    check_start(name);
  endtask

  // Drop ready for some cycles with the ring running and check the restart
  task automatic drop_ready(input string name, input longint low_cycles);
    ready_allow = 1'b0;
    check_reset(name);
    if (low_cycles > 0) repeat (low_cycles) @(sampled);
    else #100;
    check(wake === 1'b0 && preset === 1'b1, $sformatf("%s: reset held while ready is low", name));
    ready_allow = 1'b1;
    check_start(name);
  endtask

  // Reach a point in the pulse or in the hold-off
  task automatic during_pulse(input longint cycles, input real fraction);
    longint rise;
    wait_rise(period_cycles({period_sel, width_sel}) + 4, rise);
    repeat (cycles) @(sampled);
    #(fraction * clock_period);
  endtask

  task automatic during_holdoff(input longint cycles, input real fraction);
    bit released;
    en = 1'b1;
    wait_release(released);
    repeat (cycles) @(sampled);
    #(fraction * clock_period);
  endtask

  // Change the pins with skewed bits around one clock edge
  // The edge is counted in half cycles from the next period start (0 is that start, 1 the falling edge after
  // it). The bits that rise, or those that fall, change 20 ns before the edge and the others 1 ns after it, so
  // the logic can catch a word that mixes old and new bits there. Every period from that start must run wholly
  // on the old word or wholly on the new one, the new word must take over within three periods and stay, and
  // no pulse may be cut short.
  task automatic skewed_change(input logic [7:0] word, input int half_cycles, input bit rising_first,
                               input string name);
    logic [7:0] old_word, first_group, mixed;
    longint     old_period, new_period, old_pulse, new_pulse, longest, rise, fall, start_cycle;
    longint     pulse, length;
    int         preceding, first_new, periods;
    realtime    lead_time, edge_time;
    bit         ok, now_new, is_old, is_new;
    old_word = {period_sel, width_sel};
    old_period = period_cycles(old_word);
    new_period = period_cycles(word);
    old_pulse = pulse_cycles(old_word);
    new_pulse = pulse_cycles(word);
    longest = old_period > new_period ? old_period : new_period;
    first_group = rising_first ? word & ~old_word : old_word & ~word;
    mixed = old_word ^ first_group;
    $display("%s: %s to %s, half cycle %0d, mixed word %s", name, word_name(old_word), word_name(word),
             half_cycles, word_name(mixed));

    // Find the next period start and clear the record after the pulse before it
    wait_rise(old_period + 4, rise);
    if (rise >= 0) wait_wake(1'b0, old_pulse + 4, fall);
    if (rise < 0 || fall < 0) begin
      check(1'b0, $sformatf("%s: running before the change", name));
      return;
    end
    start_cycle = rise + old_period;
    rises.delete();
    falls.delete();

    // Reach the edge before the chosen one
    preceding = half_cycles - 1;
    while (cycle < start_cycle + (preceding - (preceding & 1)) / 2) @(counted);
    if (preceding & 1) @(negedge clk);

    // Change the first group ahead of the edge and the rest after it
    #(clock_period / 2.0 - SkewLead);
    lead_time = $realtime;
    {period_sel, width_sel} = mixed;
    if (half_cycles & 1) @(negedge clk);
    else @(posedge clk);
    edge_time = $realtime;
    #(SkewLag);
    {period_sel, width_sel} = word;
    if (edge_time - lead_time > 2.0 * SkewLead)
      $fatal(1, "%s: the edge came %.1f ns after the first group, not about %.0f ns", name,
             edge_time - lead_time, SkewLead);

    // Collect six periods and judge each one
    while (rises.size() < 7 && cycle < start_cycle + 7 * longest + 8) @(sampled);
    ok = rises.size() >= 7 && falls.size() >= 6 && rises[0] == start_cycle;
    now_new = 1'b0;
    first_new = -1;
    periods = ok ? 6 : 0;
    for (int index = 0; index < periods; index++) begin
      pulse = falls[index] - rises[index];
      length = rises[index+1] - rises[index];
      is_old = pulse == old_pulse && length == old_period;
      is_new = pulse == new_pulse && length == new_period;
      $display("  period %0d: pulse %0d cycles, length %0d cycles%s", index, pulse, length,
               is_new ? ", new word" : is_old ? ", old word" : "");
      if (is_new) begin
        if (!now_new) first_new = index;
        now_new = 1'b1;
      end else if (!is_old || now_new) ok = 1'b0;
    end
    if (periods == 0)
      $display("  %0d rises and %0d falls of wake after the change, first rise at cycle %0d against %0d",
               rises.size(), falls.size(), rises.size() > 0 ? rises[0] : -1, start_cycle);
    check(ok && now_new && first_new <= 2,
          $sformatf("%s: whole old or new periods, new from period %0d", name, first_new));
    check_watch(name);
  endtask

  initial begin
    $display("wake logic testbench around the loop model");

    // Power up from random register states
    for (int run = 0; run < PowerUps; run++) power_up(run, run % 2);

    // Drop en during a pulse and during the hold-off
    start("start for en low during a pulse", {4'd3, 4'd6});
    during_pulse(10, 0.3);
    drop_en("en low during a pulse");
    during_pulse(40, 0.8);
    drop_en("en low late in a pulse");
    en = 1'b0;
    #(OffTime);
    during_holdoff(300, 0.6);
    drop_en("en low during the hold-off");

    // Drop ready while the ring runs
    during_pulse(3, 0.5);
    drop_ready("ready low during a pulse", 50);
    during_pulse(100, 0.1);
    drop_ready("ready low between pulses", 200);
    ready_allow = 1'b0;
    #(OffTime);
    ready_allow = 1'b1;
    during_holdoff(400, 0.2);
    drop_ready("ready low during the hold-off", 20);
    during_pulse(5, 0.7);
    drop_ready("ready low for 100 ns", 0);

    // Change the pins with skewed bits around each step of the pin check
    start("start for the pin changes", {4'd3, 4'd2});
    skewed_change({4'd4, 4'd5}, -2, 1'b0, "a cycle before the period start");
    skewed_change({4'd3, 4'd2}, -1, 1'b1, "half a cycle before the period start");
    skewed_change({4'd4, 4'd5}, 0, 1'b1, "across the period start");
    skewed_change({4'd3, 4'd2}, 0, 1'b0, "across the period start, falling bits first");
    skewed_change({4'd4, 4'd5}, 1, 1'b1, "across the falling edge after the period start");
    skewed_change({4'd3, 4'd2}, 2, 1'b0, "across the sample edge");
    skewed_change({4'd4, 4'd5}, 3, 1'b1, "across the closing of the sample");
    skewed_change({4'd3, 4'd2}, 6, 1'b0, "during the pulse");
    skewed_change({4'd4, 4'd5}, 512, 1'b1, "in the middle of the period");
    skewed_change({4'd3, 4'd8}, 0, 1'b1, "to a long pulse");
    skewed_change({4'd3, 4'd0}, 40, 1'b0, "width only, during the pulse");
    skewed_change({4'd1, 4'd15}, 0, 1'b1, "to a clamped width");
    skewed_change({4'd2, 4'd3}, 2, 1'b0, "from a clamped width");
    skewed_change({4'd7, 4'd0}, 0, 1'b0, "to period_sel 7");
    skewed_change({4'd8, 4'd0}, 0, 1'b1, "0111 to 1000");

    $display("checks %0d", checks);
    $display("failures %0d", failures);
    $finish;
  end

endmodule
