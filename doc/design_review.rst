Design review
=============

The plan of the wake-up timer was reviewed before design work started. Each finding below is a case that fails
in the plan as first written, with the fix taken into the plan and the run that shows the fix. A covering run
marked *pending* has a bench but no met row yet, and one marked *not built* has no bench yet. The list of open
rows is ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 17

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Thirty-three registers on the 100 kHz clock cost about 32 fJ each per cycle with data held, about 90 nA
       together, which leaves no room for the stretch goal.
     - high
     - Only a 3-bit counter and two clock gates see clk. Higher stages and the pin registers run on
       sg13g2_lgcp_1 gated clocks. The logic line of the budget is computed from Liberty energies.
     - supply_current row (current bench)
   * - R2
     - A starved ring node ramps over about 460 ns, and an ordinary inverter on it draws about 1.9 pJ of
       crowbar energy per edge, over 300 nA at 100 kHz.
     - high
     - Every gate on a ring node or starved ramp is starved from iphase. One regenerative stage with capacitive
       feedback makes the fast clock edge.
     - phases_current row (phases_current bench), met at every corner (22.3 nA at fast)
   * - R3
     - The stock flow fills with decap cells, which leak about 50 pA/um2 and break rule M1.b.
     - high
     - FILL_CELLS holds plain fill cells only, and the current bench runs the routed netlist of the logic.
     - flow_route, flow_setup and flow_hold rows (flow bench), met in a ``signoff sim`` of the flow bench
       (0 violations, 989 ns setup and 0.080 ns hold slack). The routed netlist holds 462 fill cells and no
       decap cell
   * - R4
     - The iconv drain sits near 70 mV while the R-branch PMOS drain sits 0.3 V to 0.5 V below vdd, so the
       Early effect shifts the mirror ratio by 2% to 5%.
     - high
     - A second diode in the R branch biases cascodes on every copy, so each copy drain sits at the R-branch
       drain voltage.
     - mirror_ratio and mirror_cascode rows (mirror bench at 1.08 V, 1.2 V and 1.32 V, every corner), met
   * - R5
     - Node s and the ping-pong hold are two discrete poles per cycle. With large hold capacitors the phase
       margin falls to about 44 degrees, which a single-delay model would miss.
     - medium
     - C_H is 0.3 C (0.6 pF), and C_H2 of 0.32 pF is about a third of C_H1 of 1.2 pF. The loop model takes
       the pole of node s and the hold pole from a step response of the converter at each corner (0.57 and
       0.24).
     - loop_margin row (model bench), met at every corner, 54.4 to 65.4 degrees in ``signoff sim`` runs of the
       model bench. The planted fault hold_capacitor_past_bound (C_H2 at 4 pF) gives 28.5 degrees at typical
   * - R6
     - At the slow corner the amplifier slews vctrl from vss for 350 us to 470 us, so lock takes up to 925 us.
     - medium
     - vctrl is preset to a replica of the ring control device at a quarter of the floor current until the
       logic releases preset.
     - lock_time row at the slow corner, pending (no value at slow yet)
   * - R7
     - The lock run stopped 20 cycles after lock, but the final-frequency window had to start 100 us after
       lock.
     - medium
     - The run stops at a fixed 1.5 ms, the final frequency is the mean of the last 20 cycles, and a late lock
       gives no value.
     - lock bench and the tests of its measurement script
   * - R8
     - The supply deck ran three acquisitions and the current bench ran the logic on transistors from enable,
       well over the CPU budget.
     - medium
     - The supply bench is one transient with a re-lock after each step. The current bench locks the core with
       the logic co-simulated, then runs the logic on transistors for a short window from that state.
     - run times of the sign-off run (lock bench about 3.5 minutes at one corner)
   * - R9
     - A supply ramp with en tied high releases registers that powered up at random, and wake rises long before
       the hold-off ends.
     - medium
     - The reference gives ready once biased, and the logic is held in reset until en and ready are both high.
     - startup bench ramp case (ready rule of its script), met at slow and fast, no value at typical (solver
       stop at 384 us); RTL testbench in tests/logic
   * - R10
     - A pin word caught in the middle of a change selects a 21 s period instead of 164 ms.
     - medium
     - A word is used only after two successive period-start samples agree.
     - logic_bench row (logic bench), met: the testbench around the loop model changes the pins with skewed
       bits across each edge of the pin check, 0 failures of 209 checks
   * - R11
     - The error budget lines summed to 2.63%, leaving 0.37% for the extracted row.
     - medium
     - Offset line 0.4 mV and parasitic line 0.8% of C, 2.3% in all.
     - freq_extracted row, not built
   * - R12
     - A hold-off of 256 cycles is 0.62 ms at the fast corner, inside the 1 ms lock bound.
     - medium
     - The hold-off is 512 cycles, at least 3.1 ms at 165 kHz.
     - logic_bench row, met: the first wake comes 515 cycles after release, and the loop model is within 1%
       of its final frequency there. The planted fault holdoff_256 fails 34 checks; lock_time row

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 17

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - With the pins steady before enable, the two-sample rule refuses the word at the first period start, so
       the first pulse and period run on the reset value.
     - medium
     - The pins are sampled every 128 cycles during the hold-off, and the last agreeing word is loaded before
       the logic arms.
     - RTL testbench in tests/logic (first pulse at period_sel 10 and width_sel 8, and two other settings)
   * - S2
     - With en tied high and a fast supply ramp, a ready signal taken from the mirrors could be high from the
       start, so the logic is never reset.
     - medium
     - ready needs the NMOS side of the reference to conduct and is delayed by about 15 us. The startup bench
       gives no value unless ready, from the instant vdd passes half of its final value, stays low until vdd is
       at 95% and for 1 us after, then rises once.
     - startup bench ramp case, met at slow and fast, no value at typical (solver stop)
   * - S3
     - The lock and supply benches wired the logic in their own decks, so a swap of wake and preset in the
       delivered top netlist would pass every row.
     - medium
     - The lock and supply benches run wake_timer itself with only wake_logic replaced by a co-simulated model
       of the same ports. The lock bench prints the preset release time and the highest wake level before the
       hold-off ends.
     - lock bench (preset_release and wake_idle rows), met at fast, no value at typical and slow (solver stops)

Review of the first cut
-----------------------

The first cut's netlists and waveforms were reviewed after it locked at the typical corner. The last column
names the row that covers each case and its result in the sign-off run of CI on a clean clone of revision
fbd51a7 (Dec 25, 09:39 to 10:37), on the schematics with estimated wire loads. The long transients of that run
went in segments restarted from node voltages (R24).

.. list-table::
   :header-rows: 1
   :widths: 5 33 7 30 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by, and result
   * - R13
     - At fast the loop locked 10.4% high. vctrl settled at 48 mV with the amplifier's output NMOS in triode,
       where the amplifier balances with vsample 9.5 mV under vref.
     - high
     - The ring's control device is a stack of eight long NMOS with a bounded current, so vctrl locks near
       the load diode voltage of the amplifier at every corner. A gate-current return on da cancels the load's
       gate current at 70 C.
     - amplifier_offset: met at every corner (-0.26 mV at fast), missed at the ff, 1.32 V, 70 C crossing
       with wcs passives (+0.67 mV, a crossing run of an earlier revision). vctrl_band: -7.9 mV to +8.2 mV,
       met at every corner
   * - R14
     - The ring floor sink, a 0.3 um device, carried 23% of iconv at fast, so the floor sat at 0.89 of lock.
     - high
     - The floor is three PMOS units in series on the reference bias. Every fraction of a unit is built from
       whole units.
     - ring_floor: 0.126 to 0.165, met at every corner and crossing
   * - R15
     - At slow the phase generator lost p2 once the loop overshot, C was never discharged and the ring ran
       away until the solver stopped at 956 us.
     - high
     - The control current is bounded at five quarters of the reference current (top 1.97 to 2.34 times
       1/(RC)), and the phase generator is redrawn as a starved sharpener with edge detectors, one
       regenerative stage and a NOR latch that works to the top.
     - ring_top met at every corner and crossing. phases_range met at every corner (gap 74 ns to 217 ns).
       missed_phases: 0 at every corner
   * - R16
     - vsample drooped about 1.8 mV between samples at 70 C.
     - medium
     - Single hold switch into a larger C_H2 of 0.32 pF.
     - hold_droop: 0.04% to 0.10%, met at every corner and crossing
   * - R17
     - The analog core drew 101.5 nA, the logic about 50 nA by Liberty and the phase generator 35 nA, and the
       current bench gave no value.
     - high
     - Logic cut to 109 cells (about 30 nA by Liberty). Phase generator redrawn with two sharpener units and
       edge detectors.
     - phases_current: 9.2 nA at typical, 22.3 nA at fast, met. supply_current: no value (pending), the
       analog core alone draws 118.1 nA at typical (current_split)
   * - R18
     - The planted start-up fault started by leakage after the 160 us record, so it gave no value.
     - medium
     - The startup record runs 400 us.
     - startup_gate_on_vdd: with the fault startup_time is 160.9 us at typical, a fail, but gives no value at
       slow, so signoff does not count the fault as caught (pending)
   * - R19
     - A ck-to-phase delay under a tenth of the top period at slow would have cost 50 nA to 85 nA of bias.
     - high
     - A quarter of the top period is enough. The edge detectors snap the sharpener node, so two starved units
       suffice.
     - phases_delay: 0.15 to 0.19, met at every corner
   * - R20
     - The current budget was stale.
     - medium
     - Budget restated in the plan.
     - supply_current_stretch, no value yet
   * - R21
     - At slow, preset charged C_L from the tail alone and the slew it was meant to save came back.
     - medium
     - A switched copy of several reference units feeds the replica while preset is high.
     - preset_release: 42 us to 136 us (slow), met at every corner
   * - R22
     - A droop bound of 0.1% of vref allowed only about 3 pA of leakage.
     - low
     - 0.3% of vref.
     - hold_droop, met at every corner
   * - R23
     - The current bench's window stopped at 9.3 us and carried only the core's internal nodes.
     - high
     - The window carries every timer node with the ports and uses a 5 ns step ceiling.
     - supply_current: the lock part now runs in segments, but the window with the logic on transistors
       stops 11.85 us in at the same instant with every ceiling tried. Not passed
   * - R24
     - Long transients stop on 'timestep too small' at random points. After a failed step ngspice restarts
       OSDI models from the failed Newton iterate, and the gate current of the kit's PSP 103 returns NaN there.
     - high
     - None in the circuits: every step ceiling, integration method, tolerance and phase generator variant
       tried only moved the stops. The long benches run in segments, each started from the node voltages of
       the one before, and a stopped segment runs again with another step ceiling.
     - solver-stop note; solver-stops row of the pending list (tool)
   * - R25
     - The mismatch bench gave no value in some samples, since its operating point fell back on a 10 us
       transient that left the reference half started, and its DC sweep solved its first point from scratch.
     - medium
     - A 1.5 ms transient fallback and a secant search of the offset by operating points.
     - mismatch: every sample gives a value, met (-4.61% to +3.61%)
   * - R26
     - A larger amplifier pair and load (80 um2 and 360 um2) met the 4% budget line of mismatch, but slowed lock
       at slow to 1001 us and moved vctrl 19.6 mV from da (sign-off run of the timer begun at 03:29 and stopped
       at 03:58, schematic).
     - medium
     - Taken out again. The locked rows come before the stretch row.
     - mismatch_budget: -4.61% at typical, missed (stretch)
   * - R27
     - ready follows vdd on a millisecond ramp with en high. At ff the reference conducts with en low. The
       extracted blocks do not lock at the x2 crossing.
     - high
     - Documents narrowed.
     - No bench. freq_extracted and crossings pending
