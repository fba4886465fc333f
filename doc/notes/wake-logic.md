# Wake logic tests and the lock at the first wake

The wake logic counts ring cycles in a ripple counter whose bit 0 is the only register on clk. Stages above
bit 4 are clocked through a NAND with their allow term, so the first stage that the period code stops holds
its clock high. A clock gate (sg13g2_lgcp_1) runs the synchroniser, the pulse register and the pin check
only in reset, around each wrap of the counter and at the end of a pulse. The pin word passes through a
sample latch and an active latch.

| Registers | Cells | Clock | Reset |
|---|---|---|---|
| sync[1:0] | 2 sg13g2_dfrbpq_1 | gated clk | en and ready |
| count[19:0] | 20 sg13g2_dfrbp_1 | clk for bit 0, ripple above | rst_n |
| armed | 1 sg13g2_dfrbpq_1 | bit 8 of the count falling | rst_n |
| wake_q, first_half, differ | 3 sg13g2_dfrbpq_1 | gated clk | rst_n |
| sample[7:0] | 8 sg13g2_dlhq_1 | gated clk, one cycle after a period start that found the pins changed | loaded every cycle in reset |
| active[7:0] | 8 sg13g2_dlhq_1 | open while differ is low | follows sample |

## Tests

You run every logic test with `make logic-test`, and the two that give sign-off figures with
`signoff sim signoff/timer.toml logic`.

| Test | Runs on | Figure |
|---|---|---|
| tests/logic/wake_logic_tb.sv | RTL and the synthesised netlist, fixed 100 kHz clock | pass count |
| tests/logic/wake_logic_model_tb.sv | RTL, clocked by the loop model with its default parameters | failures |
| tests/logic/wake_logic_reset_tb.sv | synthesised netlist from unknown registers | unknown_outputs |

The testbench around the model powers up eight times from random register and latch states (fixed seed),
drops en and ready during a pulse, between pulses and during the hold-off, pulls ready low for 100 ns, and
changes the pins with skewed bits across each clock edge of the pin check. A monitor checks at every
falling clock edge that the outputs are known, that reset holds wake low and preset high, that wake stays
low through the hold-off and that preset stays low while the logic runs.

## Results

| Figure | Value |
|---|---|
| Checks of the testbench around the model | 209 |
| Failures, clean design | 0 |
| Failures with tests/faults/holdoff_256.patch | 34 |
| First wake after release | 515 cycles, 5.20 ms |
| Unknown output values after reset, 9626 samples of four outputs | 0 |
| Cells, registers, latches | 109, 26, 16 |
| Leakage from the typical Liberty | 25.2 nA |
| Clock energy on clk at 100 kHz, cells and pins | 4.65 nA and 0.93 nA |

The cell figures come from `make synth`. No failure of the logic itself was met. Every mode change passed
on the RTL, and the earlier testbench passes on the netlist too.

## Lock at the first wake

The first version of the testbench ran the loop model on round default parameters whose amplifier gain over
C_L (gm_per_cl of 300 per second) was forty times too small. The loop then reached 1% of its final frequency
only 9.2 ms after the logic left reset, after the first wake at 6.41 ms, and the frequency at the first wake
could not be judged. The model's defaults are now the typical parameters that the model bench extracts. The
loop then locks 0.28 ms after release, and the testbench checks that the frequency at the first wake is
within 1% of the frequency a period later. To run it with parameters extracted at another corner, give the
testbench `+loop_parameters=FILE`.
