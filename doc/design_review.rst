==============================================================================
Flash5 design review
==============================================================================

1. Findings on the plan
=======================

The plan was reviewed before any circuit was designed, and again later by reading the plan and the
specification. The first review's findings are numbered 1 to 12 and the second review's cases S1 to
S4. The review of the first cut added findings 13 to 17, the review of the converter as built
findings 18 to 27, and the reading of the plan's section on the near-Nyquist work the cases A to E.
The changes made for the near-Nyquist record (boosted input switches, the network at half its
impedance, neutralised references, a stiffer ladder) were reviewed once more from the specification,
the plan and a description of the change alone, and findings 28 to 32 come from that review.
The table below gives, for each, the failing case, its severity, the fix or the reason for none, and
the run that covers it.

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
       over T1 to T31; the model carries the end dummies, and the agreement bench compares its T1
       to T31 with the core's slow ramp
   * - 3
     - With strong averaging a one-at-a-time search diverges in two passes.
     - serious
     - strings of 22 R_L, no parallel averaging resistor
     - converter bench at tt stores code 8 for every preamp (nominal_codes); the model stores code 8
       everywhere without offsets (unit test), and the model bench counts stored codes unlike those
       of a sweep of every tap
   * - 4
     - The string's RC delay makes interpolated taps lag the direct ones, about 25 dB SNDR near
       Nyquist.
     - serious
     - series resistors set for equal delay at every comparator input
     - power bench prints the transistor SNDR at tt (sndr_db); model bench with each tap's delay
       (sndr) at every corner; planted fault string_direct_tenth; the power bench's
       128-sample record on transistors (record_sndr)
   * - 5
     - A trim step must settle to 0.5 mV before the decision, with mid-rail gates at ss_cold.
     - serious
     - one lvt transmission gate a tap, one-hot selects, three clocks a trim bit
     - tap_select bench at every corner (trim_settling)
   * - 6
     - A sequencer reading a registered decision acts on the previous trial and stores 12 for 8.
     - moderate
     - the sequencer reads the SR latch straight at edge k+3 for a code written at edge k
     - converter bench at tt stores code 8 (nominal_codes); logic bench, whose comparators have one
       clock of latency and whose planted fault reads one edge early
   * - 7
     - CI runs past an hour at the plan's own simulation rate.
     - serious
     - three calibration samples, fewer probe points, minutes on long benches, the planted
       circuit fault on the short gain_loop bench; see also 13
     - the simulation budget, from the sign-off run
   * - 8
     - Diverting IBIAS to ground sinks the bench's 20 uA, and d_cosim draws no leakage.
     - serious
     - IBIAS opens in power-down; the figure sums VDDA, VREFH, VREFL and IBIAS and adds the logic's
       leakage from OpenSTA
     - powerdown bench, current_ua with its parts, at ff_hot
   * - 9
     - Power-down during calibration leaves codes at 0 or 15 and still raises cal_done.
     - serious
     - reset aborts the calibration, which then runs again; power-down waits for its end (see 14)
     - logic bench (logic_bench, logic_reset)
   * - 10
     - Held codes make recovery look instant even with the loop railed.
     - moderate
     - the input steps by 8 LSB during power-down; recovery counts until every later code is
       within 1 LSB
     - powerdown bench (recovery_ns); unit test fed a held code
   * - 11
     - A DNL budget of 0.12 LSB fails 270 DNL values more often than not.
     - moderate
     - DNL sigma of 0.08 LSB, mainly from a 1.5 mV referred comparator offset
     - comparator bench (comparator_offset); model bench (dnl) at every corner, three samples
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
     - the clock driver stops CLKL in power-down, and the logic holds the core's power-down low
       until a started calibration ends, so no calibration is left unfinished
     - logic bench, with its clock gated by the core's power-down
   * - S2
     - The logic's own delay leaves less than 4.4 ns for the trim step, and no simulation held it.
     - serious
     - the co-simulated logic puts its outputs out after OpenSTA's clock-to-output delay at each
       corner, and a trim bit takes three clocks
     - tap_select bench (trim_settling) at every corner
   * - S3
     - A short power-down in the bench leaves VTAIL warm, so recovery is measured from a warm start.
     - moderate
     - VTAIL, NBIAS, the error amplifier and the opened ladder are pulled to their rails in
       power-down
     - powerdown bench (recovery_ns); gain_loop bench from either rail
   * - S4
     - Nothing checks the hold time from the comparators to the logic.
     - serious
     - THERM changes 0.55 ns or more after CLKL at tt (clock driver 246 ps to CLKC against 71 ps to
       CLKL, comparator 378 ps with 100 mV); these become the flow's input delays
     - flow bench (hold_slack), THERM input delay of 0.25 ns minimum

   * - 13
     - The converter bench of 1.82 us took 151 minutes of CPU and never finished in CI.
     - serious
     - KLU; even and odd preamps searched in parallel (48 search clocks); the whole converter split
       into the converter, ripple, powerdown and calibration benches of at most about 1 us each
     - every whole-converter bench at every corner of its rows in CI; the simulation budget
   * - 14
     - A chip released with PD high spends its first release calibrating, past the 150 ns recovery.
     - serious
     - a started calibration runs to its end at full power, and the core's power-down comes from
       the logic; reset still aborts and restarts
     - logic bench (PD high at reset release, PD in each group of each pass); powerdown_cal bench
       at tt
   * - 15
     - Power-down current averaged 25 ns into power-down reads the supply's settling, not leakage.
     - moderate
     - power-down held until the currents settle, the average printed over two successive windows,
       and the ff_hot figure broken down by block
     - powerdown bench (current_ua, current_change_pct, current_block_*_ua) at ff_hot
   * - 16
     - The shared input delay was judged on one side of a differential input.
     - moderate
     - a differential figure with both sides on 50 ohm and the converter's input load; the
       transistor SNDR at a low input frequency beside the near-Nyquist one
     - input_switch bench (input_skew_differential) at every corner; power bench (sndr_low_db)
   * - 17
     - The calibration probe rose through the threshold and read about 0.5 mV high by its delay.
     - moderate
     - a staircase whose every level is held for a whole clock; each preamp's offset as the search
       saw it printed beside the normal-mode offset
     - calibration bench, three samples at tt (residual_offset, offset_cal_p*_mv)

   * - 18
     - The 28 dB SNDR row is judged on the model, which reads 30.8 to 31.5 dB, while the transistors
       read 26.5 to 28.1 dB on a 128-sample record near Nyquist.
     - serious
     - a transistor row on the record at every corner (record_sndr, 28 dB, with the 29.5 dB stretch
       beside it), and the circuit mended (Flash5 design notes, section 7)
     - power bench at tt, ss_cold and ff_hot (record_sndr)
   * - 19
     - The fitted amplitude shows a converter gain of 0.83 at 95 MHz: the input switches take 5 %,
       the network behind them 12 %.
     - serious
     - series switches of thick oxide on a pumped gate, R_L and the strings halved at the same ratio
     - power bench (amplitude_lsb) at every corner; input_switch bench; boost bench
   * - 20
     - REFP and REFN move with the preamp outputs near Nyquist, which makes the third harmonic.
     - serious
     - neutralising capacitors from each reference to the opposite output, a ladder of a quarter of
       the resistance and tap gates of twice the width, with no capacitor on the references
     - power bench (hd3_dbc); tap_select bench at every corner (trim_settling); the trace runs of the
       design notes, section 7
   * - 21
     - The model's delays are small-signal AC delays at balance, with ideal references and copied
       wire loads.
     - serious
     - open: decks from the converter's own netlist and effective sampling delays from clocked runs
     - not yet covered; the model's SNDR still reads high against the record
   * - 22
     - The DC agreement and the stored-code check cannot fail for the errors that they exist to
       catch.
     - serious
     - open: offsets fitted on the same run, forced-code predictions, normal-mode offsets probed
       before calibration, a planted select-line swap
     - not yet covered
   * - 23
     - Calibration sample 3 keeps 6.0 mV at P0, at the limit, from a calibration-mode difference at
       the array's end.
     - serious
     - open: trace and mend the difference at the ends
     - calibration bench, three samples at tt (residual_offset), met at the limit
   * - 24
     - The co-simulated logic's output delay followed the supply, so slow silicon at 1.98 V got the
       fast logic's delay.
     - moderate
     - the delay of the Liberty that matches the run's process and temperature, read from the kit's
       oxide thickness parameter
     - tap_select bench at every corner and at the crossed corners (Flash5 corner sweeps)
   * - 25
     - The drawn slice is not an array cell: its preamp current passes single vias, its ports sit
       inside, and it has no rings or string dummies.
     - serious
     - the slice redrawn as an array cell (Flash5 design notes, section 1.4)
     - signoff/slice.toml (DRC, LVS, decision_delay, planted fault)
   * - 26
     - CLKC is one lumped node, so no bench carries the clock's skew along the column.
     - moderate
     - a metal 4 strap fed at the column's middle, its resistance in adc_core
     - every whole-converter bench; the trace runs (1.4 ps, no change of the record)
   * - 27
     - Long benches time out on a loaded machine.
     - moderate
     - every bench's minutes at least twice its CPU time alone
     - the simulation budget's table
   * - A
     - A network that lost nothing would still leave the converter at 0.95, so a gain target of
       0.95 needs the input path itself mended.
     - serious
     - gain split between the input path (0.98) and the network (0.97), the input stage mended
     - power bench (amplitude_lsb); trace runs (input gain 0.996)
   * - B
     - A picofarad on each reference leaves 14 mV of a trim step at the decision at ss_cold.
     - serious
     - stiffness from lower source resistance, no capacitor
     - tap_select bench (trim_settling 0.047 mV at ss_cold)
   * - C
     - Model checks built on offsets from other netlists fail a correct model, and one built on
       post-trim residuals cannot fail.
     - serious
     - open, with finding 22
     - not yet covered
   * - D
     - Two more corners of the record push CI past 80 minutes.
     - moderate
     - the record shared by the power, SNDR and model comparison figures, longer sweeps outside CI
     - the simulation budget
   * - E
     - A first step that stops at 28.0 dB lets the honest model fall below the model's 28 dB row.
     - serious
     - the first step exits at 29 dB at every corner
     - power bench (record_sndr): 30.5 / 30.5 / 30.7 dB at tt / ss_cold / ff_hot on the schematic

   * - 28
     - In power-down the clock keeps running at the pin, and the inverter in front of the pump's NOR
       switches on every cycle: 3.1 uA at ff_hot with the pump's driver leakage, 5.9 uA with the
       logic's 2.8 uA.
     - serious
     - the pump clock taken through a NAND of CLK and the complement of PD whose PD device sits on
       the output side, and pfet_01v8 of L 0.18 um in the drivers
     - powerdown bench at ff_hot (powerdown_current, current_block_clock_driver_ua); boost bench
       (powerdown_supply_ua)
   * - 29
     - A 16 fF neutralising capacitor matches only the gate-drain overlap; the tail's motion through
       the gate-source capacitance leaves 0.26 LSB on the references at the decision at ss_cold.
     - moderate
     - the capacitor sized from the disturbance at the decision, 30 fF for the final pairs; the
       disturbance stays at 0.22, 0.37 and 0.18 LSB at tt, ss_cold and ff_hot, above the 0.1 LSB
       budget, with the record at 30.4, 30.8 and 30.6 dB
     - trace runs at tt, ss_cold and ff_hot (reference_decision_lsb, Flash5 design notes, section 7)
   * - 30
     - Pairs of L 0.25 um have a threshold 33 mV higher at the same current density, leaving the
       tail node 0.12 V at a 0.75 V input at ss_cold against the 0.13 V budget.
     - moderate
     - pairs of W 72 um and L 0.30 um: 0.136 V
     - preamp headroom design bench at ss_cold (benches/blocks/preamp_headroom.sp)
   * - 31
     - A replica of twice the new unit halves the replica's pair area, so its offset moves the gain
       by 5.7 % a sigma in place of 4 %.
     - moderate
     - with the final pairs the replica's pair area is 43 um2, 0.77 of the first cut's
     - gain_loop bench with five fixed-seed samples at ss_cold (gain_loop_gain_mismatch)
   * - 32
     - VGATE keeps whatever charge the power-down leaves, so a long power-down, or one that starts
       as calibration ends, releases with the switches open, a case that no bench ran.
     - moderate
     - VBOOST returned to VDDA in power-down, so that every release starts the pump from the same
       state, tested in every run
     - boost bench (boost_release); powerdown and powerdown_cal benches (recovery,
       recovery_after_calibration)


2. Open cases
=============

The near-Nyquist record on transistors (the power bench's 128-sample record, P3 drawn) reads 29.58,
30.26 and 29.70 dB at tt, ss_cold and ff_hot in the CI run, against the project's 28 dB row and the
specification's stretch of 29.5 dB, and the input-skew rows of the locked corners are met. These
cases stay open.

At the crossed corner ff, 85 C and 1.62 V the differential input delay changes by 27.5 ps over the
input range against 10 ps, and the comparator bench there reads no offset in 8 of its 20 samples,
whose decisions alternate at the tool's tolerance. Both run outside CI and are listed in
signoff/pending (Flash5 corner sweeps, section 3).

The references still move by 0.22, 0.37 and 0.18 LSB at their preamp's balance at tt, ss_cold and
ff_hot (trace runs, Flash5 design notes, section 7.2), above the plan's budget of 0.1 LSB. The
record meets its rows with this motion, and its cause on the ladder taps that P1 and P6 share, and
P2 and P5, was not traced.

The power-down current at ff_hot is 3.3 uA against 5 uA, of which 2.80 uA is the logic's leakage at
ff_100C_1v95 from OpenSTA, so the 1 uA stretch stays missed.

In the second calibration sample of the CI run P0 and P7 keep code 8 although their normal-mode
offsets of +6.0 and -6.0 mV there ask for the next code, and their residuals lie at the 6 mV limit:
their search sees each offset at least 2.1 mV nearer zero than normal operation does. They sit
beside the two end dummies, and P0 showed the same in the stage before; the difference was not
traced.

The trim step settles to 0.068 mV at ss_cold, 0.0038 mV at tt and 0.0004 mV at ff_hot at the
deciding edge, with three clocks a bit (tap_select bench, schematic).
