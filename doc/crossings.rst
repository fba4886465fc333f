Crossings
=========

The crossings join the process of one extreme corner to the supply, temperature or passives of the other.
They are not corners of the locked configuration, so ``make crossings`` writes a configuration that adds them
on top of the timer's and runs the shortest bench of each block there, on the schematic. The limits are the
rows of the timer configuration.

.. list-table:: Crossing corners
   :header-rows: 1

   * - Name
     - Process
     - Supply
     - Temperature
     - Passives
   * - x1
     - ff
     - 1.08 V
     - 70 C
     - bcs
   * - x2
     - ss
     - 1.08 V
     - 0 C
     - bcs
   * - x3
     - ff
     - 1.32 V
     - 70 C
     - wcs

The ring and phase generator figures below come from one ``make crossings`` run (build/crossings/run, Dec 25,
03:14 to 03:27). That run had a larger amplifier pair, which was taken out again, so the mirror, amplifier,
hold and start-up benches were rerun at the crossings on the circuits of this revision with ``signoff sim`` of
the same configuration (scratch run xamp, Dec 25, 04:15 to 04:23), and those figures are given. "Stop" means that ngspice stopped on 'timestep too small'
before the bench ended, so the bench gave no value. The note on solver stops from the OSDI transistor model
gives their cause.

.. list-table:: Results
   :header-rows: 1

   * - Row
     - x1
     - x2
     - x3
     - Limit
     - State
   * - mirror_ratio, worst over 1.08 V to 1.32 V
     - -0.38%
     - -0.14%
     - -0.38%
     - ±0.5%
     - met
   * - mirror_cascode
     - -0.64 mV
     - -0.27 mV
     - -0.69 mV
     - ±50 mV
     - met
   * - ring_floor
     - 0.194
     - 0.138
     - 0.212
     - 0.5 max
     - met
   * - ring_top
     - 2.38
     - 2.24
     - 2.13
     - 1.5 to 2.5
     - met
   * - hold_droop
     - 0.080%
     - 0.041%
     - 0.088%
     - 0.3%
     - met
   * - amplifier_offset
     - -0.36 mV
     - -0.11 mV
     - +0.67 mV
     - ±0.4 mV
     - missed at x3
   * - phases_current
     - 19.0 nA
     - stop at 138 us
     - stop at 216 us
     - 25 nA
     - met at x1, no value at x2 and x3
   * - phases_range (missed, gap, delay)
     - stop at 92 us
     - stop at 428 us on the schematic, no lock with the extracted blocks
     - 0, 99 ns, 0.12
     - 0, 20 ns, 0.25
     - met at x3, no value at x1, failing at x2 with the extracted blocks
   * - startup_time
     - 23.7 us
     - stop at 205 us
     - 22.2 us
     - 100 us
     - met at x1 and x3, no value at x2

With the extracted blocks the loop latches at the ring's top at x2, because the drawn phase generator drops p1
there, so freq_extracted fails at this crossing.

The amplifier misses its offset row at the ff, 1.32 V, 70 C crossing with wcs passives. Its systematic offset
at 70 C comes from the gate current of the load, which the return device xgi cancels at the fast corner (bcs
passives). The return follows vdd minus da, while the load's gate current and the bias current follow da and
the resistor, so with the wcs resistor, which lowers the bias current, the return overshoots and the offset
turns positive. The crossings stay in the pending list under crossings until the return tracks the bias.
