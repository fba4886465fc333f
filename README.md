# texwake-timer

texwake-timer is an always-on wake-up timer for IHP SG13G2. It sets the periodic carrier-sense interval of a
low-power radio. A subthreshold 13-stage current-starved ring oscillator is locked to 1/(RC) of an on-chip
rhigh resistor (5 MOhm) and cap_cmim capacitor (2 pF), 100 kHz nominal, by a switched-capacitor
frequency-locked loop. A divider on the standard cells issues the wake pulse. The locked frequency follows the
kit's R and C only, so the reference current may drift with supply and temperature.

```
en ──► every block

reference ─iconv─► converter ─vsample─► amplifier ─vctrl─► ring ─ck─► phases ─clk─► wake_logic ─► wake
 │ vref ───────────────────────────────► ▲  ▲               ▲           │  ▲          │  ▲
 │ pbias ────────────────────────────────┘  └──── preset ───┼───────────┼──┼──────────┘  │
 │ pbias ───────────────────────────────────────────────────┘           │  │             │
 │ iphase ──────────────────────────────────────────────────────────────┼──┘             │
 └ ready ───────────────────────────────────────────────────────────────┼────────────────┘
                   converter ◄────────────── p1, p2 ────────────────────┘
```

At lock the converter balances the charge that C carries away each cycle against the reference current,
I_R = f C V_end with V_end = I_R R, so f = 1/(RC). The converter reads V_end through a ping-pong track and
hold, so the amplifier sees the voltage at which C left node s and not the sawtooth on s.

## Blocks

| Block | File | Contents |
|---|---|---|
| reference | circuits/reference.spice, layout/reference.tcl | Beta multiplier with K = 8 on a 5 MOhm rhigh, 2 pF on vref, common-centroid PMOS mirror of 1 um by 32 um units with cascoded copies, gate-current compensation of the iconv copy, start-up injector drawn from the mirror gate into vn, ready detector. Drawn |
| converter | circuits/converter.spice, layout/converter.tcl | Switched C of 2 pF, C_H of 0.6 pF on node s, ping-pong hold of 1.2 pF and 0.32 pF, stacked NMOS switches, clear pairs. Drawn |
| amplifier | circuits/amplifier.spice, layout/amplifier.tcl | Five-transistor PMOS-input amplifier with a common-centroid 1 um by 20 um pair, four 1 um by 40 um NMOS load devices in series a side, a tail of two reference units, gate-current return on the load diode, C_L of 7.8 pF, preset to a replica of the ring control stack fed by a switched copy. Drawn |
| ring | circuits/ring.spice, layout/ring.tcl | 13 current-starved stages, one a NAND with en, each node loaded by a 2.6 um MIM. Floor of a twelfth of the reference current, control current bounded at five quarters of it by reference units, so the top frequency is bounded by construction. Drawn |
| phases | circuits/phases.spice, layout/phases.tcl | Two-unit starved sharpener with edge detectors that snap it across, one regenerative stage, minimum clock driver, cross-coupled NOR latch whose phases rise through starved pull-ups. Drawn |
| timer_core | circuits/timer_core.spice | The five blocks wired, with estimated wire loads |
| wake_timer | circuits/wake_timer.spice | timer_core and the synthesised wake logic |
| wake_logic | rtl/wake_logic.sv, flow/ | Reset synchroniser, 512-cycle hold-off, divider with gated stages, pin sampling. Routed by the kit's stock OpenROAD flow with plain fill cells |
| loop model | model/loop_model.sv | Real-number model of the loop, updated once per ring period: amplifier gain, offset and slew into C_L, ring frequency against vctrl (floor, exponential part, top), converter charge with the pole of node s and the hold pole. Its parameters at a corner come from the decks in model/parameters/ (+loop_parameters=FILE) |

## Ports of wake_timer

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.08 V to 1.32 V |
| en | input | High enables the timer. Low stops the ring and the phase generator, resets the wake logic and ends any wake pulse. The reference is not fully cut at the fast corner and keeps drawing current while en is low |
| period_sel3..0 | input | Period of 2^(period_sel+6) cycles, from 0.64 ms to 21 s at 100 kHz |
| width_sel3..0 | input | Pulse of 2^width_sel cycles, clamped to half the period |
| wake | output | Periodic wake pulse. The first pulse comes 512 cycles after the logic leaves reset |

The pins are sampled every 128 cycles during the hold-off and at each period start after it. A new word is used
only after two successive samples agree.

## Results

The timer's figures below are from `signoff run signoff/timer.toml` in CI on a clean clone of revision fbd51a7
(Dec 25, 09:39 to 10:37, build/signoff/timer), which ended SIGNOFF OPEN, on the schematics with estimated wire
loads. The block figures marked extracted come from the sign-off run of each block's own configuration in the
same CI run, each of which ended SIGNOFF PASS. Loop-model figures are marked model. The datasheet's tables and
plots are generated from the same run.

The long transients run in segments of 100 us that start from the node voltages of the one before, because
ngspice 45 restarts a rejected step of the kit's OSDI transistors from the failed Newton iterate, where the
PSP 103 gate current model can return NaN. A segment that stops runs again with another step ceiling. The
notes in doc/notes/ describe the cause and how the restart was checked against runs in one piece.

| Row | Figure | Limit | State |
|---|---|---|---|
| freq_typ, locked frequency error at typical | -0.29% (99.73 kHz against 1/(RC) of 100.02 kHz) | ±3% | met |
| freq_corners | -0.33% to +0.02% | ±3% | met |
| lock_time | 271 us to 556 us (slow) | 1000 us | met |
| gap | 77 ns (fast) to 197 ns | 20 ns min | met |
| supply_shift | -0.11% | ±1% | met |
| mismatch, 3 sigma of 50 samples | -4.61% to +3.61% | ±8% | met |
| mismatch_budget (stretch) | -4.61% | ±4% | missed |
| startup_time, startup_off | 23.2 us to 52.7 us, 0.004 nA to 0.29 nA | 100 us, 1 nA | met |
| supply_current, supply_current_stretch | no value: the window with the logic on transistors stops 11.85 us in | 250 nA, 120 nA | pending |
| core_current (stretch), analog core at typical | 118.1 nA (reference 42.0, amplifier 8.2, ring 58.8, phases 9.1) | 99 nA | missed |
| loop_margin (model) | 54.4 to 65.4 degrees | 45 degrees min | met |
| model_agreement (model against schematic) | +0.13% to +0.45% | ±1% | met |
| logic_bench, logic_reset | 0 failures of 209 checks, 0 unknown outputs | 0, 0 | met |
| flow_route, flow_setup, flow_hold | 0 violations, 989 ns, 0.080 ns | 0, 0 ns, 0 ns | met |
| mirror_ratio, every corner at 1.08 V, 1.2 V and 1.32 V | -0.38% to -0.09% | ±0.5% | met |
| mirror_cascode | -0.64 mV at most | ±50 mV | met |
| phases_current | 5.4 nA to 22.3 nA (fast) | 25 nA | met |
| preset_release, wake_idle | 42 us to 136 us, 0 V | 1 us to 300 us, 0.12 V | met |
| missed_phases, vctrl_band | 0, -7.9 mV to +8.2 mV | 0, ±15 mV | met |
| ring_floor, ring_top | 0.126 to 0.165, 1.97 to 2.34 | 0.5 max, 1.5 to 2.5 | met |
| phases_range (missed, gap, delay) | 0, 74 ns (fast) to 217 ns, 0.15 to 0.19 | 0, 20 ns, 0.25 | met |
| amplifier_offset | -0.26 mV to -0.09 mV | ±0.4 mV | met |
| hold_droop | 0.04% to 0.10% | 0.3% | met |
| freq_extracted | fails at the ss, 1.08 V, 0 C crossing with bcs passives, where the extracted blocks do not lock. The loop latches at the ring's top because the drawn phase generator drops p1 there. Not run at the corners, because timer.toml still simulates the schematics | ±3% | pending |
| reference, extracted: iconv ratio | 0.10% to 0.46% | ±1% | met |
| converter, extracted: transfer | -0.50% to -0.82% | ±2% | met |
| converter, extracted: C_H parasitic on node s | 0.52% to 0.63% of C | 0.8% | met |
| amplifier, extracted: offset at the load diode level | -0.09 mV to +0.07 mV | ±0.4 mV | met |
| ring, extracted: top to floor ratio | 9.9 to 16.5 | 3 min | met |
| phases, extracted: missed, gap | 0, 168 ns to 288 ns | 0, 20 ns | met |

Every block passes DRC, LVS and extraction in its own configuration, with zero LU.b and wide-line spacing
violations from the project's rule scripts. The planted faults iconv_cascode_gate_on_vss and holdoff_256 are
caught (mirror_ratio, logic_bench), and the layout fault is caught by LVS. The faults hold_capacitor_past_bound
and startup_gate_on_vdd fail their rows at two corners and one corner but leave no value at slow, so signoff does
not count them as caught. The crossing corners (ff at 1.08 V and 70 C, ss with bcs passives, ff with wcs
passives) are run by `make crossings` and tabled in doc/crossings.rst. Every open row and every part not built
yet is listed with its reason in signoff/pending, and the datasheet (doc/datasheet.rst) gives the electrical
characteristics with the plots.

## Tools

The project needs the `signoff` command, which judges every row of the specification. Its last line is the
verdict, and only SIGNOFF PASS is signed off. It also needs ngspice 45 with d_cosim, Yosys with read_slang,
Icarus Verilog, Magic, OpenROAD with the stock flow under $FLOW_HOME, KLayout's Python module in $PYTHON_EXE,
Tcl 8.6 with tcllib, Python 3 and the IHP SG13G2 PDK under $PDK_ROOT. The datasheet generator also needs
gnuplot with the pngcairo terminal.

## Use

Run the whole circuit locking at the typical corner, with its locked frequency, its error against 1/(RC)
and the supply current:

    make lock

The lock prints its locked frequency and its error against 1/(RC). On this revision the current bench locks
too, but its window with the logic on transistors stops 11.85 us in (see Results), so it prints the stop in
place of the supply current. The analog core's own current is printed by
`signoff sim signoff/timer.toml current_split --corner typ`.

Run the tests, the logic testbench and a whole `signoff run` on every configuration in signoff/:

    make check

Both commands build the synthesised logic and its co-simulation model from source first.

Make the datasheet's table and plots from a sign-off run of the timer and name the revision that made it:

    make datasheet RUN=build/signoff/timer REVISION=<revision>
