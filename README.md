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

The timer's figures below are from `signoff run signoff/timer.toml` on this revision (Dec 25, 03:49 to 04:11,
build/signoff/timer), which ended SIGNOFF FAIL before its pending list was brought up to date and gives SIGNOFF
OPEN with the list as committed. They are on the schematics with estimated wire loads. The block figures marked
extracted come from the sign-off run of each block's own configuration (Dec 25, 03:29 to 03:30, amplifier
03:49), each of which ended SIGNOFF PASS.

Several long transients of the timer stop on 'timestep too small' before their end. After a failed step,
ngspice 45 restarts from the failed Newton iterate for the OSDI transistor models, and the gate current model
of the kit's PSP 103 returns NaN there, so no smaller step can recover. Where a run stopped, the row has no
value and is pending, and the figure read from the record before the stop is given in parentheses.

| Row | Figure | Limit | State |
|---|---|---|---|
| freq_typ, locked frequency error at typical | no value, stop at 981 us (-0.28%, 99.74 kHz against 1/(RC) of 100.02 kHz, before the stop) | ±3% | pending |
| freq_corners | +0.02% at fast; no value at typical and slow (stops at 981 us and 538 us) | ±3% | pending |
| lock_time | 271 us at fast; no value at typical (about 450 us) and slow | 1000 us | pending |
| gap | 77 ns at fast; no value at typical and slow | 20 ns min | pending |
| supply_shift | no value, stop at 84 us | ±1% | pending |
| mismatch, 3 sigma of 50 samples | -4.61% to +3.61% | ±8% | met |
| mismatch_budget (stretch) | -4.61% | ±4% | missed |
| startup_time | 52.7 us at slow, 23.2 us at fast; no value at typical (stop at 384 us) | 100 us | pending |
| startup_off | 0.004 nA at slow, 0.29 nA at fast; no value at typical | 1 nA | pending |
| supply_current, supply_current_stretch | no value (the current bench's lock part stops at 84 us) | 250 nA, 120 nA | pending |
| mirror_ratio, every corner at 1.08 V, 1.2 V and 1.32 V | -0.38% to -0.09% | ±0.5% | met |
| mirror_cascode | -0.64 mV at most | ±50 mV | met |
| phases_current | 5.4 nA to 22.3 nA (fast) | 25 nA | met |
| preset_release, wake_idle | 42 us and 0 V at fast; no value at typical and slow | 1 us to 300 us, 0.12 V | pending |
| missed_phases, vctrl_band | 0 and -7.9 mV at fast; no value at typical and slow | 0, ±15 mV | pending |
| ring_floor, ring_top | 0.126 to 0.165, 1.97 to 2.34 | 0.5 max, 1.5 to 2.5 | met |
| phases_range (missed, gap, delay) | 0, 196 ns, 0.19 at slow; 0, 75 ns, 0.15 at fast; no value at typical (stop at 627 us) | 0, 20 ns, 0.25 | pending |
| amplifier_offset | -0.26 mV to -0.09 mV | ±0.4 mV | met |
| hold_droop | 0.04% to 0.10% | 0.3% | met |
| reference, extracted: iconv ratio | 0.10% to 0.46% | ±1% | met |
| converter, extracted: transfer | -0.50% to -0.82% | ±2% | met |
| converter, extracted: C_H parasitic on node s | 0.52% to 0.63% of C | 0.8% | met |
| amplifier, extracted: offset at the load diode level | -0.09 mV to +0.07 mV | ±0.4 mV | met |
| ring, extracted: top to floor ratio | 9.9 to 16.5 | 3 min | met |
| phases, extracted: missed, gap | 0, 168 ns to 288 ns | 0, 20 ns | met |

Every block passes DRC, LVS and extraction in its own configuration, with zero LU.b and wide-line spacing
violations from the project's rule scripts. A planted layout fault (iconv copies wired as R-branch diodes) is
caught by LVS, and a planted mirror fault (the iconv cascode gate on vss) by mirror_ratio. The rows of the loop
model, the logic testbench and the flow have no bench yet. The crossing corners (ff at 1.08 V and 70 C, ss with
bcs passives, ff with wcs passives) are run by `make crossings` and tabled in doc/crossings.rst. Every open row
and every part not built yet is listed with its reason in signoff/pending.

## Tools

The project needs the `signoff` command, which judges every row of the specification. Its last line is the
verdict, and only SIGNOFF PASS is signed off. It also needs ngspice 45 with d_cosim, Yosys with read_slang,
Icarus Verilog, Magic, KLayout's Python module in $PYTHON_EXE, Tcl 8.6 with tcllib, Python 3 and the IHP
SG13G2 PDK under $PDK_ROOT.

## Use

Run the whole circuit locking at the typical corner, with its locked frequency, its error against 1/(RC)
and the supply current:

    make lock

On this revision the typical lock run stops on 'timestep too small' at 981 us and the current bench at 84 us
(see Results), so both print the stop in place of their figures.

Run the tests, the logic testbench and a whole `signoff run` on every configuration in signoff/:

    make check

Both commands build the synthesised logic and its co-simulation model from source first.
