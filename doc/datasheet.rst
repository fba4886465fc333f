Wake-up timer datasheet
=======================

texwake-timer is an always-on wake-up timer for IHP SG13G2. It sets the periodic carrier-sense interval of a
low-power radio by issuing a wake pulse at a period that you select on pins. Its clock is a subthreshold
13-stage current-starved ring oscillator that a switched-capacitor frequency-locked loop locks to 1/(RC) of an
on-chip rhigh resistor (R, 5 MOhm) and cap_cmim capacitor (C, 2 pF), which is 100 kHz nominal. The locked
frequency follows the kit's R and C only, so the bias current may drift with supply and temperature without
moving the period. A divider on the sg13g2 standard cells turns the clock into the wake pulse.

The timer has no trim. Its period follows the kit's R and C at the die's own process and temperature, and
1/(RC) spans about 69 kHz to 165 kHz over the slow and fast corners.

Block diagram
-------------

::

   en ──► every block

   reference ─iconv─► converter ─vsample─► amplifier ─vctrl─► ring ─ck─► phases ─clk─► wake_logic ─► wake
    │ vref ───────────────────────────────► ▲  ▲               ▲           │  ▲          │  ▲
    │ pbias ────────────────────────────────┘  └──── preset ───┼───────────┼──┼──────────┘  │
    │ pbias ───────────────────────────────────────────────────┘           │  │             │
    │ iphase ──────────────────────────────────────────────────────────────┼──┘             │
    └ ready ───────────────────────────────────────────────────────────────┼────────────────┘
                      converter ◄────────────── p1, p2 ────────────────────┘

Node s of the converter is fed by iconv, the reference's copy of the current I_R in R. On p1 the switched C
is connected to s and on p2 it is discharged, so at lock the charge that C carries away each cycle balances
iconv, I_R = f C V_end. A ping-pong track and hold passes V_end, the voltage at which C left s, to the
amplifier as vsample, free of the sawtooth on s. The amplifier compares vsample with vref, the top of R at
I_R R, and integrates the difference on its loop capacitor as vctrl, which starves the ring. The loop settles
where V_end = I_R R, so f = 1/(RC) whatever I_R is. The phase generator turns the ring's ck into the
non-overlapping converter phases p1 and p2 and into clk for the wake logic.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 20 12 68

   * - Pin
     - Direction
     - Function
   * - vdd, vss
     - supply
     - 1.08 V to 1.32 V, 0 C to 70 C, sg13_lv devices only
   * - en
     - input
     - High enables the timer. Low stops the ring and the phase generator, resets the wake logic and ends any
       wake pulse. The reference is not fully cut at the fast corner and keeps drawing current while en is low
   * - period_sel3..0
     - input
     - Period code. The period is 2^(period_sel+6) clock cycles
   * - width_sel3..0
     - input
     - Width code. The pulse lasts 2^width_sel clock cycles, clamped to half the period
   * - wake
     - output
     - Periodic wake pulse, active high

The select pins are asynchronous to the timer's clock and may change at any time.

Operation
---------

Enable
~~~~~~

While en is low, the ring and the phase generator are stopped, vctrl and the converter nodes sit at vss, the
wake logic is held in reset and wake is low. The reference is not fully cut at the fast corner and keeps
drawing current while en is low. You start the timer by raising en, and every step below follows from that
edge.

Reference start-up and ready
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

After en rises, a diode-connected start-up branch injects current into the beta-multiplier reference until it
is biased, and is then cut off (row ``startup_off``). The reference settles within the time of row
``startup_time``, whether it starts from en or from a supply ramp with en already high. Once the reference is
biased, ready rises, and the wake logic is held in reset while ready is low. With en tied to vdd, ready holds
the wake logic in reset through a fast supply ramp such as the 10 us ramp of the startup bench. A slower ramp,
such as one of a millisecond, leaves ready following vdd and the logic is not reset, so hold en low until vdd
is within its range.

Preset and lock
~~~~~~~~~~~~~~~

The ring starts at its floor frequency, which lies below lock at every corner. The wake logic synchronises en
and ready to clk and keeps preset high until its synchroniser releases. While preset is high, vctrl is tied
to a replica of the ring's control device, so the loop capacitor starts near its lock level and the amplifier
slews only the last part of the way (row ``preset_release`` bounds the time to release). The converter then
sees a frequency below 1/(RC), vctrl rises and the frequency approaches lock from below. Row ``lock_time``
bounds the time from en to lock.

Hold-off
~~~~~~~~

After it leaves reset, the wake logic counts 512 clock cycles before it arms, and wake stays low until then.
The hold-off lasts at least 3.1 ms even at the highest locked frequency (165 kHz at the fast corner), so it
outlasts the lock time with a wide margin and the first pulse is a full one at the locked frequency. The first
pulse starts 514 to 516 cycles after the logic leaves reset, at the first period start after the hold-off.

Period and width
~~~~~~~~~~~~~~~~

From then on, wake is high for 2^width_sel cycles at the start of every period of 2^(period_sel+6) cycles. A
width of half the period or more is clamped to half the period. The table gives the period of each code at
100 kHz. At another clock frequency the period scales with 1/f.

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - period_sel
     - Cycles
     - Period at 100 kHz
   * - 0
     - 64
     - 0.64 ms
   * - 1
     - 128
     - 1.28 ms
   * - 2
     - 256
     - 2.56 ms
   * - 3
     - 512
     - 5.12 ms
   * - 4
     - 1,024
     - 10.24 ms
   * - 5
     - 2,048
     - 20.48 ms
   * - 6
     - 4,096
     - 40.96 ms
   * - 7
     - 8,192
     - 81.92 ms
   * - 8
     - 16,384
     - 163.84 ms
   * - 9
     - 32,768
     - 327.68 ms
   * - 10
     - 65,536
     - 655.36 ms
   * - 11
     - 131,072
     - 1.311 s
   * - 12
     - 262,144
     - 2.621 s
   * - 13
     - 524,288
     - 5.243 s
   * - 14
     - 1,048,576
     - 10.49 s
   * - 15
     - 2,097,152
     - 20.97 s

For example, period_sel = 4 and width_sel = 3 give an 80 us pulse every 10.24 ms at 100 kHz.

Pin sampling
~~~~~~~~~~~~

The logic compares the pins with its last sample at each period start, and during the hold-off every 128
cycles. When they differ, it takes a new sample one cycle later and keeps running on the old word. The new
word is used from the next period start, and only if the pins still match the sample there. Otherwise the
logic samples again and waits for the following period start. Two successive samples must therefore agree
before a word is used, so a word caught in the middle of a change is never used, every period runs on one
word and a pulse is never cut short. A change takes effect within two periods once the pins are steady. A word
that is steady before en rises is used from the first pulse on.

en falling
~~~~~~~~~~

A falling en stops the ring and the phase generator, resets the wake logic and ends any wake pulse at once,
whatever the state of the counter. A falling ready has the same effect on the logic. The next rising en starts
again from the reference start-up, with a full hold-off before the first pulse.

Electrical characteristics
--------------------------

The tables are generated from a sign-off run with ``make datasheet RUN=FOLDER REVISION=NAME``. Every figure
is measured by the bench of its row at the corners listed, and the From column says whether it comes from
the real-number loop model, the schematic with estimated wire loads or an extracted layout. Where a row has
no value, the bench gave none in that run, and signoff/pending gives the reason.

.. include:: datasheet/characteristics.rst

Plots
-----

The plots are generated with the tables, from the same sign-off run, and each caption names its bench and
run.

.. include:: datasheet/plots.rst

Integration views
-----------------

.. list-table::
   :header-rows: 1
   :widths: 18 32 50

   * - View
     - Files
     - Use
   * - SPICE netlists
     - circuits/reference.spice, converter.spice, amplifier.spice, ring.spice, phases.spice, timer_core.spice,
       wake_timer.spice
     - Hand-written ngspice subcircuits, one a block. timer_core wires the five blocks with estimated wire
       loads, and wake_timer adds the synthesised wake logic, which ``make synth`` writes to
       build/logic/wake_logic.spice on the kit's sg13g2_stdcell SPICE.
   * - Loop model
     - model/loop_model.sv
     - Real-number SystemVerilog model of the loop, one update a ring period, with ports en, preset, ready
       and clk. It stands in for the analog core around the wake logic.
   * - Wake logic
     - rtl/wake_logic.sv
     - SystemVerilog of the wake logic, with ports clk, en, ready, period_sel[3:0], width_sel[3:0], wake and
       preset. It instantiates sg13g2_dfrbp_1, sg13g2_lgcp_1, sg13g2_mux4_1 and sg13g2_dlhq_1 cells
       directly, so a simulation needs the kit's cell Verilog.
   * - Layout
     - layout/reference.tcl, converter.tcl, amplifier.tcl, ring.tcl, phases.tcl
     - Magic scripts that draw each block from the kit's device generators. ``make layout`` writes
       build/layout/BLOCK.gds. Each block has its own sign-off configuration in signoff/ with DRC, LVS
       and extraction.
   * - Routed wake logic
     - flow/, scripts/flow/run_flow.tcl
     - The kit's stock OpenROAD flow places and routes the wake logic. ``make flow`` writes the routed block
       to build/flow, with its netlist as a SPICE subcircuit of kit cells (wake_logic_routed.spice).

SPICE
~~~~~

timer_core.spice holds no include lines, so you include the five block netlists and circuits/timer_core.spice
after the kit's sg13g2 device models, and add circuits/wake_timer.spice with build/logic/wake_logic.spice and
the kit's standard-cell SPICE for the logic on transistors. The long transients of the whole circuit run with
``method=trap reltol=1e-3 vntol=1e-5 xmu=0.4``, because tighter tolerances and pure trapezoidal integration
stopped them on 'timestep too small' at the nanoamp nodes and the rail-held nodes of the phase generator. Note
that some long transients still stop there with ngspice 45, since after a failed step ngspice restarts from
the failed Newton iterate for the OSDI transistor models and the gate current model of the kit's PSP 103
returns NaN at that point. The long benches therefore run their transients in segments, each started from the node
voltages at the end of the one before, and runs a stopped segment again with another step ceiling. Where a
bench needs a switching logic in a long transient, ``make cosim`` builds a d_cosim model of the wake logic,
which loads clk with the Liberty capacitance of its clock pins.

Loop model
~~~~~~~~~~

The model's defaults are the typical corner's block parameters. To run it at another corner, you give
``+loop_parameters=FILE``, a file with one ``name value`` line a parameter. The model bench writes that file
for each corner as loop.par in its run folder (spec/model/CORNER/loop.par) from simulations of the blocks at
that corner. The parameters are vdd, vref, charge_rate, vend_offset, pole_s, pole_hold, gm_per_cl, slew,
offset, ring_floor, ring_top, ring_v1, ring_f1, ring_v2, ring_f2, preset_level and ready_delay. An unknown name
or an unreadable line stops the simulation. The model's locked frequency is compared with the transistors by
row ``model_agreement``.

Wake logic
~~~~~~~~~~

``make synth`` maps rtl/wake_logic.sv onto sg13g2_stdcell with Yosys and writes build/logic/wake_logic.v and
its SPICE netlist. ``make logic-test`` runs the logic testbench on the RTL and on the synthesised netlist, the
self-checking testbench around the loop model on the RTL, and the reset test on the synthesised netlist, which
fails on any unknown output. Only bit 0 of the counter and one clock gate see clk, which keeps the clock
energy low.

Layout
~~~~~~

The five analog blocks are drawn and each passes DRC, LVS and extraction in its own configuration, and the
wake logic is routed by the stock flow. The timer has no assembled top-level layout yet, so the figures of the
characteristics tables are on the schematics unless the From column says otherwise.
