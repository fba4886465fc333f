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
 │ itail ────────────────────────────────┘  └──── preset ───┼───────────┼──┼──────────┘  │
 │ ifloor ──────────────────────────────────────────────────┘           │  │             │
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
| reference | circuits/reference.spice | Beta multiplier with K = 8 on a 5 MOhm rhigh, PMOS mirror with cascoded copies, start-up injector into vn, ready detector |
| converter | circuits/converter.spice | Switched C of 2 pF, C_H of 0.6 pF on node s, ping-pong hold of 0.6 pF and 0.1 pF |
| amplifier | circuits/amplifier.spice | Five-transistor PMOS-input amplifier, C_L of 7.8 pF, preset to a replica of the ring control device |
| ring | circuits/ring.spice | 13 current-starved stages, one a NAND with en, floor current plus control current |
| phases | circuits/phases.spice | Starved input stage, sharpening stage with a starved keeper, clock driver, starved NOR latch and phase drivers |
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

The pins are sampled every 64 cycles during the hold-off and at each period start after it. A new word is used
only after two successive samples agree.

## Results

The figures below are from the `signoff run signoff/timer.toml` that `make check` made in a clean clone of
this revision (build/signoff/timer/spec/table.md). All of them are on the schematics with estimated wire
loads, because no block is drawn yet.

| Row | Figure | Limit | State |
|---|---|---|---|
| freq_typ, locked frequency error at typical | +0.55% (100.57 kHz against 1/(RC) of 100.02 kHz) | ±3% | met |
| freq_corners | +10.44% at fast (180.7 kHz against 163.6 kHz), no value at slow | ±3% | pending |
| lock_time | 349 us at typical, 143 us at fast, no value at slow | 1000 us | pending |
| gap | 357 ns at typical, 323 ns at fast, no value at slow | 20 ns min | pending |
| supply_shift | -0.11% | ±1% | met |
| mismatch, 3 sigma of 50 samples | -6.99% to +5.87% | ±8% | met |
| startup_time | 3.5 us to 11.9 us | 100 us | met |
| startup_off | 0.30 nA at most (fast) | 1 nA | met |
| supply_current | no value | 250 nA (stretch 120 nA) | pending |
| mirror_ratio, every corner at 1.08 V, 1.2 V and 1.32 V | -0.05% to +0.23% | ±0.5% | met |
| mirror_cascode | -0.63 mV at most | ±50 mV | met |
| phases_current | 35.4 nA at typical in a `signoff sim` run, no value at slow and fast | 25 nA | pending |
| preset_release, wake_idle | 74 us and 0 V at typical, 18 us and 0 V at fast, no value at slow | 1 us to 300 us, 0.12 V | pending |

The rows of the loop model, the logic testbench, the flow and the extracted layout have no bench yet. Every
open row and every part not built yet is listed with its reason in signoff/pending.

## Tools

The project needs the `signoff` command, which judges every row of the specification. Its last line is the
verdict, and only SIGNOFF PASS is signed off. It also needs ngspice 45 with d_cosim, Yosys with read_slang,
Icarus Verilog, Tcl 8.6 with tcllib, Python 3 and the IHP SG13G2 PDK under $PDK_ROOT.

## Use

Run the whole circuit locking at the typical corner, with its locked frequency, its error against 1/(RC)
and the supply current:

    make lock

Run the tests, the logic testbench and a whole `signoff run` on every configuration in signoff/:

    make check

Both commands build the synthesised logic and its co-simulation model from source first.
