# Routing the wake logic with the stock flow

The wake logic is synthesised by the project's own script and then placed, clock-tree built, routed and filled
by the kit's stock OpenROAD flow for ihp-sg13g2. `make flow` runs it into build/flow, and the bench `flow` of
signoff/timer.toml runs it from the RTL into signoff's run folder. Timing is judged after routing in one
OpenROAD session for each Liberty corner, with the flow's extracted parasitics and flow/constraint.sdc read
afresh. The routed netlist is written as a SPICE subcircuit of kit cells (wake_logic_routed.spice) with the
ports in the order of the RTL. Fill cells hold no device in the kit's SPICE, so they are left out, and the
first lines of the file count them.

## Results

A run of this revision gave:

| Figure | slow (1.08 V, 125 C) | fast (1.32 V, -40 C) | Reported |
|---|---|---|---|
| Routing violations after detailed routing | | | 0 |
| Worst setup slack | 989.34 ns | 995.55 ns | 989.34 ns |
| Worst hold slack | 0.195 ns | 0.080 ns | 0.080 ns |

The bench took 78 s of wall time and 98 s of CPU time on two cores.

## Clocks

clk is constrained at 1 us. Every ripple stage and the register on a stage output (armed) gets a generated
clock on the register output that drives it. These clocks exist only once the tree is built, because a
generated clock on a divider's own output stops the tree builder. The worst hold paths are the toggling
registers' own Q_N to D loops.

Some checks are left out, and you must judge them by other means:

- The ports carry no input or output delay, because every port is asynchronous to clk.
- The active-word latches are enabled by a register output (differ) and not by a clock, so OpenSTA reports
  their enables as unclocked and their data inputs as unconstrained.
- Removal checks of the reset on the ripple stages are cut, because no stage clock can move within a clk
  period of the release.

## Failures met and their fixes

**OpenSTA hangs on a divided clock.** A generated clock whose -source is a register's clock pin made every
timing command run without end, even on a netlist of two toggling registers. A -source on the pin where the
master clock is defined (the clk port, or the output that carries the previous stage's clock) works.

**Single-precision times.** At the true periods (up to about half a second for the top stage) the edges lie so
far out that OpenSTA's times lose nanoseconds, and a removal check came out at -6 ns with most cell delays
shown as zero. Each stage clock is therefore given twice the clk period. Every stage edge falls on a rising
edge of clk, so every edge pair that a stage can form is kept.

**Combinational clocks behind a generated master.** A -combinational clock on a stage gate, with a divided
clock as its master, gave 'missing paths from master clock' and zero latency. The divided clocks sit on the
register outputs instead, so their latency is traced through the stage register alone and never through armed,
which drives the gates' other inputs.

**Q and Q_N in phase.** With the clocks on Q and Q_N of one register given the same waveform, the clock gating
check on the gate that combines count bit 8 with armed failed by a whole period. The clock on a Q_N output is
now inverted.

**A stage cut off by a loop.** armed is clocked by a stage output and feeds the gates of the stages below
it, so the stage clocks lie on loops through register arcs. OpenSTA cuts each loop where its search first
closes it and does not let set_disable_timing move the cut. In this revision the cuts fall on the armed
side, but a variant of the RTL with 16 count bits and the hold-off ending at bit 7 had the clock input of
stage 7's gate cut, which left that stage unclocked. The timing script therefore lists every register clock
pin that no clock reaches, and the figures script fails on any.

**Hold repair against a mixed corner.** With both corners in one session, a divided clock takes the slow
corner's latency at the fast corner too. The repair after global routing chased a 2.9 ns hold miss that
neither corner shows alone, and added 13 delay cells, about 4 nA of leakage. SKIP_INCREMENTAL_REPAIR = 1
leaves that repair out. Timing is repaired once after the tree and judged a corner at a time.

**Each stage redone.** One make call for each stage redid every stage before it, so the run took five times as
long. The run script makes the last stage in one call and reports the stages from the log as they start.

**Port order.** The flow's netlist lists the ports in an order of its own, so the SPICE subcircuit takes the
order from the synthesised netlist, which keeps that of the RTL.

