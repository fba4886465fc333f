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
| amplifier | circuits/amplifier.spice, layout/amplifier.tcl | Five-transistor PMOS-input amplifier with a common-centroid 4 um by 20 um pair, a 1.5 um by 240 um NMOS load a side, a tail of two reference units, gate-current return on the load diode, C_L of 7.8 pF, preset to a replica of the ring control stack fed by a switched copy. Drawn |
| ring | circuits/ring.spice, layout/ring.tcl | 13 current-starved stages, one a NAND with en, each node loaded by a 2.6 um MIM. Floor of a twelfth of the reference current, control current bounded at five quarters of it by reference units, so the top frequency is bounded by construction. Drawn |
| phases | circuits/phases.spice, layout/phases.tcl | Two-unit starved sharpener with edge detectors that snap it across, one regenerative stage, minimum clock driver, cross-coupled NOR latch whose phases rise through starved pull-ups. Drawn |
| timer_core | circuits/timer_core.spice | The five blocks wired, with estimated wire loads |
| wake_timer | circuits/wake_timer.spice | timer_core and the synthesised wake logic |
| wake_logic | rtl/wake_logic.sv | Reset synchroniser, 512-cycle hold-off, divider with gated stages, pin sampling |

## Ports of wake_timer

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.08 V to 1.32 V |
| en | input | High enables the timer. Low stops every branch and ends any wake pulse |
| period_sel3..0 | input | Period of 2^(period_sel+6) cycles, from 0.64 ms to 21 s at 100 kHz |
| width_sel3..0 | input | Pulse of 2^width_sel cycles, clamped to half the period |
| wake | output | Periodic wake pulse. The first pulse comes 512 cycles after the logic leaves reset |

The pins are sampled every 128 cycles during the hold-off and at each period start after it. A new word is used
only after two successive samples agree.

## Results

The figures below are from `signoff run signoff/timer.toml` on this revision (20:11 to 20:31, build/signoff/timer)
and from the sign-off run of each block's own configuration. The timer's figures are on the schematics with
estimated wire loads. The block figures marked extracted come from each drawn block alone.

| Row | Figure | Limit | State |
|---|---|---|---|
| freq_typ, locked frequency error at typical | -0.39% (99.62 kHz against 1/(RC) of 100.02 kHz) | ±3% | met |
| freq_corners | -0.48% at slow; no value at fast (solver stop at 813 us, locked near 161.6 kHz against 163.6 kHz) | ±3% | pending |
| lock_time | 420 us at typical, 536 us at slow, no value at fast | 1000 us | pending |
| gap | 106 ns at typical, 182 ns at slow, no value at fast | 20 ns min | pending |
| supply_shift | -0.11% | ±1% | met |
| mismatch, 3 sigma of 50 samples | -3.65% to +3.24% | ±8% (budget line ±4%) | met |
| startup_time, startup_off | 47 us and 0.29 nA at fast, no value at typical and slow (solver stop) | 100 us, 1 nA | pending |
| supply_current | no value (the window with the logic on transistors stops at 4.1 us) | 250 nA (stretch 120 nA) | pending |
| mirror_ratio, every corner at 1.08 V, 1.2 V and 1.32 V | -0.25% to -0.03% | ±0.5% | met |
| mirror_cascode | -0.61 mV at most | ±50 mV | met |
| phases_current | 24.4 nA at typical, no value at slow and fast | 25 nA | pending |
| preset_release, wake_idle | 72 us and 0 V at typical, 155 us and 0 V at slow, no value at fast | 1 us to 300 us, 0.12 V | pending |
| ring_floor, ring_top | 0.17 and 1.75 at typical, 0.20 and 2.06 at slow, no value at fast | 0.5 max, 1.5 to 2.5 | pending |
| phases_range (missed, gap, delay) | 0, 103 ns, 0.16 at typical; 0, 58 ns, 0.15 at fast; no value at slow | 0, 20 ns, 0.25 | pending |
| amplifier_offset | -0.19 mV at typical, -0.10 mV at slow, -0.41 mV at fast | ±0.4 mV | pending |
| vctrl_band | +9.5 mV at typical, +12.3 mV at slow, no value at fast | ±15 mV | pending |
| hold_droop | 0.09% to 0.21% | 0.3% | met |
| reference, extracted: iconv ratio | within ±1% at every corner | ±1% | met |
| converter, extracted: C_H parasitic on node s | 0.41% to 0.51% of C | 0.8% | met |
| converter, extracted: transfer | -3.6% at fast, -1.2% at typical and slow | ±2% | pending |
| amplifier, extracted: offset at the load diode level | -0.17 mV to -0.04 mV | ±0.4 mV | met |
| ring, extracted: top to floor ratio | 5.5 to 10.3 | 3 min | met |
| phases, extracted: missed, gap | 0, 177 ns to 382 ns | 0, 20 ns | met |

Every block passes DRC, LVS and extraction in its own configuration, with zero LU.b and wide-line spacing
violations from the project's rule scripts. A planted layout fault (iconv copies wired as R-branch diodes) is
caught by LVS. The extracted ring runs at about half of its schematic frequency, because its node wiring
(3 fF to 5 fF) exceeds its MIM, so freq_extracted is not run yet. The rows of the loop model, the logic
testbench and the flow have no bench yet. Every open row and every part not built yet is listed with its
reason in signoff/pending.

## Tools

The project needs the `signoff` command, which judges every row of the specification. Its last line is the
verdict, and only SIGNOFF PASS is signed off. It also needs ngspice 45 with d_cosim, Yosys with read_slang,
Icarus Verilog, Magic, KLayout's Python module in $PYTHON_EXE, Tcl 8.6 with tcllib, Python 3 and the IHP
SG13G2 PDK under $PDK_ROOT.

## Use

Run the whole circuit locking at the typical corner, with its locked frequency, its error against 1/(RC)
and the supply current:

    make lock

Run the tests, the logic testbench and a whole `signoff run` on every configuration in signoff/:

    make check

Both commands build the synthesised logic and its co-simulation model from source first.
