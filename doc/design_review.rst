==============================================================================
Flash5 design review
==============================================================================

1. Findings on the plan
=======================

The plan was reviewed before any circuit was designed, and again later by reading the plan and the
specification. The first review's findings are numbered 1 to 12 and the second review's cases S1 to
S4. The table below gives, for each, the failing case, its severity, the fix or the reason for none,
and the run that covers it. A run named "stage 2" or "stage 3" is not built yet, and its row stands
in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 1
     - A replica seeing LSB/2 lets its own offset set every preamp's gain, and a +5 mV draw rails
       VTAIL at ss_cold.
     - serious
     - replica at 2 LSB against an 8 LSB target, 4 times the pair area, tail current clamped at
       about 1.5 times nominal
     - gain_loop bench at every corner (gain_loop_margin, gain_loop_start, gain_loop_gain), from
       VTAIL at 0 and at VDDA; gain_loop_gain_mismatch, 5 fixed-seed samples at ss_cold
   * - 2
     - A dummy has one neighbour, so in normal operation it bends the end of the array by an error
       that calibration never sees.
     - serious
     - strings of 22 R_L, dummy taps movable by whole segments
     - calibration bench prints P0 and P7 apart (residual_p0_mv, residual_p7_mv); converter ramp
       over T1 to T31; end error in the model at stage 3
   * - 3
     - With strong averaging a one-at-a-time search diverges in two passes.
     - serious
     - strings of 22 R_L, no parallel averaging resistor
     - converter bench at tt stores code 8 for every preamp (nominal_codes); model at stage 3
   * - 4
     - The string's RC delay makes interpolated taps lag the direct ones, about 25 dB SNDR near
       Nyquist.
     - serious
     - series resistors set for equal delay at every comparator input
     - power bench prints the transistor SNDR at tt (sndr_db); model at stage 3
   * - 5
     - A trim step must settle to 0.5 mV before the decision, with mid-rail gates at ss_cold.
     - serious
     - one lvt transmission gate a tap, one-hot selects
     - tap_select bench at every corner (trim_settling); unmet, see S2
   * - 6
     - A sequencer reading a registered decision acts on the previous trial and stores 12 for 8.
     - moderate
     - the sequencer reads the SR latch straight at edge k+2
     - converter bench at tt stores code 8 (nominal_codes); logic bench at stage 3
   * - 7
     - CI runs past an hour at the plan's own simulation rate.
     - serious
     - three calibration samples, fewer probe points, minutes on long benches, the planted
       circuit fault on the short gain_loop bench
     - doc/simulation_budget.rst, from the sign-off run
   * - 8
     - Diverting IBIAS to ground sinks the bench's 20 uA, and d_cosim draws no leakage.
     - serious
     - IBIAS opens in power-down; the figure sums VDDA, VREFH, VREFL and IBIAS and adds the logic's
       leakage from OpenSTA
     - converter bench, powerdown_current_ua with its parts, at ff_hot
   * - 9
     - Power-down during calibration leaves codes at 0 or 15 and still raises cal_done.
     - serious
     - power-down or reset aborts the calibration, which then runs again
     - tests/test_logic.py in Icarus; logic bench at stage 3
   * - 10
     - Held codes make recovery look instant even with the loop railed.
     - moderate
     - the input steps by 8 LSB during power-down; recovery counts until every later code is
       within 1 LSB
     - converter bench (recovery_ns); unit test fed a held code in tests/test_benches.py
   * - 11
     - A DNL budget of 0.12 LSB fails 270 DNL values more often than not.
     - moderate
     - DNL sigma of 0.08 LSB, mainly from a 1.5 mV referred comparator offset
     - comparator bench (comparator_offset); model dnl row at stage 3
   * - 12
     - The series input switch at ss_cold changes its resistance with the signal and moves the
       sampling instant.
     - serious
     - lvt gates of at most 300 ohm over 0.75 to 1.25 V
     - input_switch bench at every corner (input_switch_resistance, input_switch_skew,
       input_skew_shared); the shared-source delay change is unmet, see section 2
   * - S1
     - Power-down stops the logic's clock, so a clocked abort never happens and calibration resumes
       with wrong codes.
     - serious
     - the clock driver stops CLKL in power-down, and pd returns an unfinished sequencer to its
       bias wait without a clock edge
     - tests/test_logic.py with the clock stopped during pd; logic bench at stage 3
   * - S2
     - The logic's own delay leaves less than 4.4 ns for the trim step, and no simulation held it.
     - serious
     - the co-simulated logic now puts its outputs out after OpenSTA's clock-to-output delay at
       each corner; the settling itself is still open
     - tap_select bench (trim_settling), unmet; three clocks a bit planned with the corner stage
   * - S3
     - A short power-down in the bench leaves VTAIL warm, so recovery is measured from a warm start.
     - moderate
     - VTAIL, NBIAS, the error amplifier and the opened ladder are pulled to their rails in
       power-down
     - converter bench (recovery_ns); gain_loop bench from either rail
   * - S4
     - Nothing checks the hold time from the comparators to the logic.
     - serious
     - THERM changes 0.55 ns or more after CLKL at tt (clock driver 246 ps to CLKC against 71 ps to
       CLKL, comparator 378 ps with 100 mV); these become the flow's input delays
     - flow bench (hold_slack) at stage 3

2. Open cases
=============

Two cases are unmet after the first cut and stand in signoff/pending, with the figures of the
tap_select and input_switch benches run through the sign-off tool. The trim step at P3 leaves
2.25 mV at ss_cold and 0.52 mV at tt at the comparator's decision (limit 0.5 mV), because
the preamp's reference gate is three times the planned size and the logic's delay takes 1.1 to
2.6 ns of the 5 ns. Wider transmission gates made it worse. Three clocks a bit remove the logic's
delay from the window and add 64 cycles to calibration.

At ss_cold, ten input switches on one 50 ohm source change the input delay by 210 ps over 0.75 to
1.25 V (101 ps at tt), against the plan's 10 ps, because each switch's input capacitance changes
with the level. Sizing does not fix it. The transistor SNDR of the power bench shows the effect at tt.

The converter and calibration benches, which carry findings 2, 3, 6, 8 and 10 and cases S1 and S3
at the converter level, run longer than CI allows (doc/simulation_budget.rst). Their rows stand in
signoff/pending for that reason, so those findings are covered at block level only until the
benches fit.
