// Frequency-locked loop model
`timescale 1ns / 1ps

module loop_model (
    input  logic en,
    input  logic preset,
    output logic ready,
    output logic clk
);

  // Block parameters
  // The defaults are the typical corner's, as the model bench extracted them (signoff sim of bench model at
  // typ on revision 8b1aca2). A file given with +loop_parameters=FILE replaces them, one "name value" line
  // each, as the model bench writes it.
  real vdd = 1.2;
  real vref = 0.07869;
  real charge_rate = 7877;
  real vend_offset = -0.000191;
  real pole_s = 0.5693;
  real pole_hold = 0.2394;
  real gm_per_cl = 1.228e4;
  real slew = 1080;
  real offset = -7.416e-5;
  real ring_floor = 1.263e4;
  real ring_top = 2.1e5;
  real ring_v1 = 0.2;
  real ring_f1 = 7.98e4;
  real ring_v2 = 0.22;
  real ring_f2 = 1.174e5;
  real preset_level = 0.1765;
  real ready_delay = 1.635e-5;

  // Derived ring constants
  real ring_span;
  real ring_slope;
  real ring_base;

  // Loop state
  real vctrl;
  real vend;
  real vsample;
  real frequency;
  longint cycles;

  // Read the parameter file
  task automatic load_parameters;
    string path;
    string name;
    real value;
    integer handle;
    integer count;
    if ($value$plusargs("loop_parameters=%s", path)) begin
      handle = $fopen(path, "r");
      if (handle == 0) $fatal(1, "loop_model: cannot open %s", path);
      while (!$feof(handle)) begin
        count = $fscanf(handle, "%s %f\n", name, value);
        if (count == 2) set_parameter(name, value);
        else if (count > 0) $fatal(1, "loop_model: unreadable line in %s", path);
      end
      $fclose(handle);
    end
  endtask

  // Icarus 13 compares a case on strings with mismatched widths, so the names are compared one by one
  task automatic set_parameter(input string name, input real value);
    if (name == "vdd") vdd = value;
    else if (name == "vref") vref = value;
    else if (name == "charge_rate") charge_rate = value;
    else if (name == "vend_offset") vend_offset = value;
    else if (name == "pole_s") pole_s = value;
    else if (name == "pole_hold") pole_hold = value;
    else if (name == "gm_per_cl") gm_per_cl = value;
    else if (name == "slew") slew = value;
    else if (name == "offset") offset = value;
    else if (name == "ring_floor") ring_floor = value;
    else if (name == "ring_top") ring_top = value;
    else if (name == "ring_v1") ring_v1 = value;
    else if (name == "ring_f1") ring_f1 = value;
    else if (name == "ring_v2") ring_v2 = value;
    else if (name == "ring_f2") ring_f2 = value;
    else if (name == "preset_level") preset_level = value;
    else if (name == "ready_delay") ready_delay = value;
    else $fatal(1, "loop_model: unknown parameter %s", name);
  endtask

  // Fit the ring law through the two points
  // The control current grows exponentially with vctrl and is limited in series, so the frequency above the
  // floor is the exponential and the top span combined like two conductances in series.
  function automatic real control_part(input real f);
    return 1.0 / (1.0 / (f - ring_floor) - 1.0 / ring_span);
  endfunction

  task automatic fit_ring;
    ring_span = ring_top - ring_floor;
    if (ring_f1 <= ring_floor || ring_f2 <= ring_f1 || ring_f2 >= ring_top || ring_v2 <= ring_v1)
      $fatal(1, "loop_model: ring points %g Hz at %g V and %g Hz at %g V lie outside floor %g Hz and top %g Hz",
             ring_f1, ring_v1, ring_f2, ring_v2, ring_floor, ring_top);
    ring_base  = control_part(ring_f1);
    ring_slope = (ring_v2 - ring_v1) / $ln(control_part(ring_f2) / ring_base);
  endtask

  // Ring frequency against vctrl
  function automatic real ring_frequency(input real v);
    real control;
    control = ring_base * $exp((v - ring_v1) / ring_slope);
    return ring_floor + 1.0 / (1.0 / control + 1.0 / ring_span);
  endfunction

  // Frequency at which the balance holds
  // vsample settles at charge_rate times the period plus vend_offset, and the amplifier stops where vsample
  // is vref plus its offset.
  function automatic real balance_frequency;
    if (vref + offset - vend_offset <= 0.0)
      $fatal(1, "loop_model: no period brings vsample to vref %g V with offset %g V", vref, offset);
    return charge_rate / (vref + offset - vend_offset);
  endfunction

  // vctrl at which the ring runs at a frequency
  function automatic real ring_level(input real f);
    if (f <= ring_floor || f >= ring_top)
      $fatal(1, "loop_model: %g Hz lies outside the ring's floor %g Hz and top %g Hz", f, ring_floor, ring_top);
    return ring_v1 + ring_slope * $ln(control_part(f) / ring_base);
  endfunction

  // Rate of vctrl from the amplifier
  // The output current of the subthreshold pair saturates at the tail current as a tanh of its input.
  function automatic real amplifier_rate(input real held);
    real x;
    x = gm_per_cl * (held - vref - offset) / slew;
    return slew * (($exp(x) - $exp(-x)) / ($exp(x) + $exp(-x)));
  endfunction

  // Advance the converter by one cycle
  // C leaves node s at vend, which moves toward the charge of one period with the pole of node s, and the
  // ping-pong hold passes it on to vsample with its own pole.
  task automatic advance_converter(inout real end_voltage, inout real held, input real period);
    end_voltage = pole_s * end_voltage + (1.0 - pole_s) * (charge_rate * period + vend_offset);
    held = pole_hold * held + (1.0 - pole_hold) * end_voltage;
  endtask

  // Clear every node
  task automatic clear_state;
    vctrl = 0.0;
    vend = 0.0;
    vsample = 0.0;
    frequency = 0.0;
  endtask

  // Wait for a time unless en falls
  task automatic wait_enabled(input real seconds);
    fork
      #(seconds * 1.0e9);
      @(negedge en);
    join_any
    disable fork;
  endtask

  // Run the loop cycle by cycle
  // One ring period is one update: the amplifier integrates the held vsample into C_L over the period, and
  // the converter then takes the charge of that period.
  initial begin
    load_parameters();
    fit_ring();
    clear_state();
    ready = 1'b0;
    clk = 1'b0;
    cycles = 0;
    forever begin
      if (en !== 1'b1) begin
        clear_state();
        ready = 1'b0;
        clk = 1'b0;
        @(posedge en);
        wait_enabled(ready_delay);
        if (en === 1'b1) ready = 1'b1;
      end else begin
        real period;
        if (preset === 1'b1) vctrl = preset_level;
        frequency = ring_frequency(vctrl);
        period = 1.0 / frequency;
        clk = 1'b1;
        wait_enabled(period / 2.0);
        if (en === 1'b1) begin
          clk = 1'b0;
          wait_enabled(period / 2.0);
        end
        if (en === 1'b1) begin
          vctrl = vctrl + amplifier_rate(vsample) * period;
          if (vctrl < 0.0) vctrl = 0.0;
          if (vctrl > vdd) vctrl = vdd;
          advance_converter(vend, vsample, period);
          cycles++;
        end
      end
    end
  end

  // Open-loop response around the lock point
  // The lock point is that of the balance, whatever state the transient reached, so a slow loop still gets
  // its margin. The loop is broken at vctrl: the ring sees the lock level plus a small sine of the given number of
  // cycles per period, and the amplifier's increments of vctrl are collected instead of applied. The sine
  // starts an eighth of a turn in, so that it does not vanish at two cycles per period. The result
  // is the loop gain L, with the closed loop 1 / (1 + L), so the phase margin is 180 degrees plus its angle.
  task automatic open_loop_gain(input real cycles_per_period, output real magnitude, output real phase_deg);
    real pi;
    real theta;
    real amplitude;
    real level;
    real end_voltage;
    real held;
    real drive;
    real period;
    real increment;
    real drive_re;
    real drive_im;
    real inc_re;
    real inc_im;
    real ratio_re;
    real ratio_im;
    real den_re;
    real den_im;
    real gain_re;
    real gain_im;
    real delay_re;
    real delay_im;
    real scale;
    real angle;
    integer settle;
    integer total;
    pi = 3.14159265358979;
    theta = 2.0 * pi / cycles_per_period;
    amplitude = 1.0e-5;
    level = ring_level(balance_frequency());
    end_voltage = charge_rate / balance_frequency() + vend_offset;
    held = end_voltage;
    settle = 40 + $rtoi(4.0 * cycles_per_period);
    total = settle + $rtoi(20.0 * cycles_per_period + 0.5);
    drive_re = 0.0;
    drive_im = 0.0;
    inc_re = 0.0;
    inc_im = 0.0;
    for (integer n = 0; n < total; n++) begin
      drive = amplitude * $sin(theta * n + 0.25 * pi);
      period = 1.0 / ring_frequency(level + drive);
      increment = amplifier_rate(held) * period;
      advance_converter(end_voltage, held, period);
      if (n >= settle) begin
        drive_re += drive * $cos(theta * n);
        drive_im -= drive * $sin(theta * n);
        inc_re += increment * $cos(theta * n);
        inc_im -= increment * $sin(theta * n);
      end
    end

    // Ratio of increments to drive
    scale = drive_re * drive_re + drive_im * drive_im;
    ratio_re = (inc_re * drive_re + inc_im * drive_im) / scale;
    ratio_im = (inc_im * drive_re - inc_re * drive_im) / scale;

    // Accumulate into vctrl: z^-1 / (1 - z^-1), with the sign of the negative feedback
    delay_re = $cos(theta);
    delay_im = -$sin(theta);
    den_re = 1.0 - delay_re;
    den_im = -delay_im;
    scale = den_re * den_re + den_im * den_im;
    delay_re = (delay_re * den_re + delay_im * den_im) / scale;
    delay_im = ($sin(-theta) * den_re - $cos(theta) * den_im) / scale;
    gain_re = -(ratio_re * delay_re - ratio_im * delay_im);
    gain_im = -(ratio_re * delay_im + ratio_im * delay_re);
    magnitude = $sqrt(gain_re * gain_re + gain_im * gain_im);
    angle = $atan2(gain_im, gain_re) * 180.0 / pi;
    if (angle > 0.0) angle -= 360.0;
    phase_deg = angle;
  endtask

endmodule
