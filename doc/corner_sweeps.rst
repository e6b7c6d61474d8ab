==============================================================================
Flash5 corner sweeps
==============================================================================

1. Crossed corners
==================

The locked corners pair the slow process with the low supply, 0 C and high resistors and capacitors,
and the fast process with the high supply, 85 C and low ones. The specification allows a supply of
1.62 to 1.98 V at every temperature from 0 to 85 C, so four more corners cross these pairings. They
are defined in signoff/sweeps/crossed.toml, which includes the sign-off configuration and adds only
corners, so that every bench, row and limit is the one that CI holds. CI reads only ``signoff/*.toml``
and never runs them. The crossed corners are listed below.

.. list-table::
   :header-rows: 1
   :widths: 18 10 10 12 12 38

   * - corner
     - process
     - supply
     - temperature
     - res and cap
     - crossing
   * - ss_cold_1v98
     - ss
     - 1.98 V
     - 0 C
     - high
     - slow and cold at the high supply
   * - ff_hot_1v62
     - ff
     - 1.62 V
     - 85 C
     - low
     - fast and hot at the low supply
   * - ss_cold_rc_low
     - ss
     - 1.62 V
     - 0 C
     - low
     - slow transistors with low resistors and capacitors
   * - ff_hot_rc_high
     - ff
     - 1.98 V
     - 85 C
     - high
     - fast transistors with high resistors and capacitors

The sign-off tool writes each run's model header from its corner, and the header's first line names
it (``* run at ss, 1.98 V, 0 C, res high, cap high``). The process selects the kit's
continuous/parameters_fet_ss.spice and corners/ss.spice with its specialized cells. res selects
continuous/parameters_res_high.spice, which sets the res_high_po sheet resistance (325 ohm/sq
typical, 370 high, 277 low), and cap selects continuous/parameters_cap_high.spice. Together they
select rescap/res_high__cap_high.spice and its __lin file, which hold the wire, contact and MIM
tolerances. The typical corner takes the _nom and res_typical__cap_typical files.

Three bench models follow the supply or the process name alone, not the whole corner. The logic's
output delay in the co-simulation and the select delay of the tap_select bench are chosen by the
supply (3.7 ns below 1.7 V, 1.1 ns above 1.9 V, 1.7 ns between, from the routed logic; the sweeps
below ran with the earlier 2.6, 0.7 and 1.1 ns of the logic before layout), so ss_cold_1v98 runs
with the fast logic's delay and ff_hot_1v62 with the slow one. The powerdown bench takes the logic's leakage from
the Liberty of the process (ff_100C_1v95 for ff, ss_n40C_1v60 for ss), whatever the supply.

2. Commands
===========

Each sweep is a make target. Every run is one bench at one corner, single-threaded, in its own
folder under build/sweeps/, and ``make -j 2`` runs two side by side. /usr/bin/time writes the CPU
time of each run beside its folder, and ``python3 -m flash5.sweeps`` reads each run's run.log and
post.log and writes the table. The target fails when a binding row fails or a run cannot be read.

.. list-table::
   :header-rows: 1
   :widths: 14 46 40

   * - target
     - command of each run
     - table
   * - ``make crossed``
     - ``signoff sim -j 1 --out build/sweeps/crossed/BENCH/CORNER signoff/sweeps/crossed.toml BENCH
       --corner CORNER --samples 0`` for gain_loop, tap_select, input_switch, powerdown and ripple,
       and without ``--samples 0`` for the comparator, whose row takes its 20 samples
     - build/sweeps/crossed.txt
   * - ``make mismatch``
     - ``signoff sim -j 1 --out build/sweeps/mismatch/calibration/CORNER signoff/flash.toml
       calibration --corner CORNER --samples 3`` at ss_cold and ff_hot, and ``signoff sim -j 1 --out
       build/sweeps/mismatch/gain_loop/ff_hot signoff/flash.toml gain_loop --corner ff_hot
       --samples 5``
     - build/sweeps/mismatch.txt

The mismatch runs use the fixed seeds of CI (no ``--seed``). The calibration is run one corner at a
time so that each corner has its own CPU time. Make repeats a crossed run only when its .time file is
missing or older than the crossed configuration, and a mismatch run only when its .time file is
missing, so a sweep of a changed design starts by removing build/sweeps/crossed or
build/sweeps/mismatch.

3. Results at the crossed corners
=================================

Every figure below comes from the schematic with estimated wire loads, except that the ripple
runs simulated P3 as the extracted slice. The limits are the specification's and the project's own
rows of the sign-off configuration. A value in bold misses
its row.

.. list-table::
   :header-rows: 1
   :widths: 26 14 15 15 15 15

   * - figure
     - limit
     - ss_cold_1v98
     - ff_hot_1v62
     - ss_cold_rc_low
     - ff_hot_rc_high
   * - gain loop phase margin
     - 45 deg min
     - 69.3 deg
     - 72.1 deg
     - 78.5 deg
     - 58.6 deg
   * - gain loop start-up, worse rail
     - 100 ns max
     - 63.7 ns
     - 84.2 ns
     - 72.6 ns
     - 85.7 ns
   * - settled preamp gain
     - 3.6 to 4.4
     - 3.92
     - 4.08
     - 4.02
     - 3.94
   * - gain loop DC loop gain (printed only)
     - none
     - 50.7 dB
     - 43.8 dB
     - 38.1 dB
     - 58.2 dB
   * - trim step error at the decision
     - 0.5 mV max
     - 0.032 mV
     - 0.041 mV
     - 0.061 mV
     - 0.040 mV
   * - input switch resistance
     - 300 ohm max
     - 109 ohm
     - 58.4 ohm
     - 185 ohm
     - 50.0 ohm
   * - input switch delay change
     - 10 ps max
     - **27.7 ps**
     - 8.0 ps
     - 8.1 ps
     - 3.5 ps
   * - delay change, 10 switches on 50 ohm
     - 10 ps max
     - **281 ps**
     - **32.0 ps**
     - **212 ps**
     - **39.2 ps**
   * - differential delay change
     - 10 ps max
     - **117 ps**
     - 8.5 ps
     - **90.0 ps**
     - **13.4 ps**
   * - comparator offset, referred, sigma of 20
     - 3 mV max
     - 1.75 mV
     - **8 of 20 samples unmeasured**
     - 1.70 mV
     - 1.61 mV
   * - first code within 1 LSB after release
     - 150 ns max
     - 33.6 ns
     - 33.6 ns
     - 33.6 ns
     - 33.6 ns
   * - power-down current, logic included
     - 5 uA max
     - 0.097 uA
     - 3.22 uA
     - 0.107 uA
     - 3.33 uA
   * - same, stretch
     - 1 uA max
     - 0.097 uA
     - 3.22 uA, unmet
     - 0.107 uA
     - 3.33 uA, unmet
   * - power-down current change over two 40 ns windows
     - 10 % max
     - 8.2 %
     - 2.5 %
     - 8.1 %
     - 2.0 %
   * - ripple code shift, mid and quarter scale
     - 1 LSB max
     - 0 LSB
     - 0 LSB
     - 0 LSB
     - 0 LSB

The power-down current is 0.41 uA of analog core and 2.80 uA of logic leakage at ff_hot_1v62, and
0.53 uA and 2.80 uA at ff_hot_rc_high. The specification sets its limit at the fast corner and
85 C, which both fast crossings are. At the slow crossings the figure is reported against the same
limit. The comparator's 12 measured samples at ff_hot_1v62 give a sigma of 1.46 mV. Its referred
offsets lie between -3.9 and 3.4 mV at the other crossings, and the preamp gain of its runs between
4.00 and 5.10.

The gain loop rows come from the gain loop as mended after the sweep (section 5), rerun with
``make crossed`` after its gain_loop runs were removed. Before the mend the loop's DC gain at
ff_hot_1v62 was 16.8 dB, its start-up 86.4 ns and its settled gain 4.16.

The tree changed while the sweep ran. The tap_select, input_switch, comparator and
powerdown runs simulated every preamp slice on its schematic. The slice's own estimated wire loads
were removed when the slice was drawn, during the sweep, and the extracted ones added to its
schematic stand-in later, so the comparator, powerdown and calibration runs carried the first or
neither. The four ripple runs started after the
drawn interior slice joined the sign-off configuration, so they simulated P3 as the slice extracted
with capacitance only and the other slices on their schematics. The comparator was run once more
at ff_hot_1v62 on that tree, through the same command into build/sweeps/extra/comparator, with the
bench's slice extracted. One of its 20 samples (sample 12) still gives no offset, and the other 19
give a sigma of 1.17 mV.

3.1 After the near-Nyquist redesign
-----------------------------------

The redesign for the near-Nyquist record (Flash5 design notes, section 7) changed the preamp, the
input switch, the gain loop's replica, the ladder and the tap select, and added the boost block. The
benches of those blocks were rerun at the four crossed corners on the final circuit (``signoff sim
signoff/sweeps/crossed.toml gain_loop tap_select input_switch boost --corner
ss_cold_1v98,ff_hot_1v62,ss_cold_rc_low,ff_hot_rc_high``, schematic). The comparator, powerdown and
ripple benches were not rerun at the crossed corners after the redesign, so their rows in the table
above are the first cut's.

.. list-table::
   :header-rows: 1
   :widths: 26 14 15 15 15 15

   * - figure
     - limit
     - ss_cold_1v98
     - ff_hot_1v62
     - ss_cold_rc_low
     - ff_hot_rc_high
   * - gain loop phase margin
     - 45 deg min
     - 66.2 deg
     - 72.6 deg
     - 78.1 deg
     - 57.4 deg
   * - gain loop start-up, worse rail
     - 100 ns max
     - 74.6 ns
     - 97.9 ns
     - 92.1 ns
     - 90.5 ns
   * - settled preamp gain
     - 3.6 to 4.4
     - 3.92
     - 4.08
     - 4.02
     - 3.94
   * - trim step error at the decision
     - 0.5 mV max
     - 0.030 mV
     - 0.0008 mV
     - 0.018 mV
     - 0.0066 mV
   * - input switch resistance
     - 300 ohm max
     - 48.7 ohm
     - 86.5 ohm
     - 80.4 ohm
     - 57.2 ohm
   * - input switch delay change
     - 10 ps max
     - 0.93 ps
     - 2.98 ps
     - 3.28 ps
     - 1.08 ps
   * - delay change, 10 switches on 50 ohm
     - 10 ps max
     - 0.88 ps
     - 1.38 ps
     - 1.40 ps
     - 0.48 ps
   * - differential delay change
     - 10 ps max
     - 3.97 ps
     - **27.5 ps**
     - 3.53 ps
     - 3.54 ps
   * - VGATE above 2 VDDA - 0.15 V
     - 0 mV min
     - 48.4 mV
     - 51.2 mV
     - 52.3 mV
     - 50.3 mV
   * - VGATE at 90 % after power-on
     - 100 ns max
     - 57.7 ns
     - 64.8 ns
     - 83.1 ns
     - 52.9 ns
   * - VGATE in calibration mode
     - 0.1 V max
     - 0.05 mV
     - 0.04 mV
     - 0.05 mV
     - 0.04 mV
   * - VGATE at 90 % after calibration mode ends
     - 50 ns max
     - 25.3 ns
     - 32.6 ns
     - 40.3 ns
     - 24.9 ns
   * - VGATE at 90 % after power-down ends
     - 50 ns max
     - 27.3 ns
     - 31.9 ns
     - 39.8 ns
     - 26.1 ns

At ff_hot_1v62 the gain loop's start-up of 97.9 ns lies 2.1 ns inside its limit. The differential
delay change there is 27.5 ps, against 18.0 ps with the first thick-oxide switches of W 40 um and
the first cut's pairs, 23.4 ps with the final pairs before the preamps' input neutralising
capacitors, and 8.5 ps in the first cut with its lvt switches (table above); the locked corners read
2.4 to 5.5 ps. The preamp gates' own capacitance change on the 50 ohm sources was 12 ps of the
18.0 ps; its share at the final sizes was not traced. The row stays in signoff/pending as
crossed_input_skew_differential.

4. Mismatch beyond CI
=====================

The calibration bench was run with its three fixed-seed samples at ss_cold and ff_hot, and the gain
loop with its five samples at ff_hot. Every figure comes from the schematic. The calibration
figures are known to 0.75 mV, the half step of the probe.

.. list-table::
   :header-rows: 1
   :widths: 40 18 14 14 14

   * - figure
     - limit
     - sample 1
     - sample 2
     - sample 3
   * - residual preamp offset, ss_cold
     - 6 mV max
     - 4.5 mV
     - 4.5 mV
     - 1.5 mV
   * - preamp offset before trim, ss_cold
     - reported
     - 4.5 mV
     - 4.5 mV
     - 6.3 mV
   * - residual preamp offset, ff_hot
     - 6 mV max
     - 4.5 mV
     - 4.5 mV
     - 1.5 mV
   * - preamp offset before trim, ff_hot
     - reported
     - 6.3 mV
     - 4.5 mV
     - 6.3 mV

The stored codes stay at 8 except P2 at 7 and P7 at 9 in sample 3 at both corners, and P1 at 7 and
P3 at 9 in sample 1 at ff_hot.

The gain loop at ff_hot, as mended, has a phase margin of 58.1 deg, a start-up of 66.9 ns and a
settled gain of 3.96 without mismatch. Its five samples settle at 3.98, 4.01, 3.96, 3.67 and 3.96
against 3.6 to 4.4, and sample 4 keeps 0.07 of margin. Before the mend they settled at 3.99, 4.02,
3.96, 3.68 and 3.97.

After the mend, ``signoff sim signoff/sweeps/crossed.toml gain_loop --corner ss_cold,ff_hot,ff_hot_1v62
--samples 5`` (run in a copy of the tree at the same gain loop) gave at ff_hot_1v62 a settled gain of
4.13, 4.14, 4.08, 3.77 and 4.10, a DC loop gain of 39.1, 45.0, 39.2, 50.4 and 35.3 dB, a phase
margin of 65.6 to 78.2 deg and a start-up of 70.7 to 83.2 ns over the five samples, and at ss_cold a
settled gain of 4.05, 4.10, 4.03, 3.78 and 4.03.

One run was added, before the mend, to trace the gain loop's low loop gain at ff_hot_1v62:
``signoff sim -j 1 --out build/sweeps/extra/gain_loop/ff_hot_1v62 signoff/sweeps/crossed.toml
gain_loop --corner ff_hot_1v62 --samples 5``. Its samples settle at 4.20, 4.23, 4.13, 3.82 and 4.12,
within the row, but their DC loop gain is -7.4, 20.2, 0.3, 40.7 and -30.9 dB. Samples 1 and 5 have
no unity-gain crossing, so the sign-off tool reports the mismatch row as not measured. Samples 1, 3
and 5 start up in 115, 108 and 106 ns against the 100 ns of the start-up row, which CI applies
without mismatch only.

5. Failures
===========

Each failure met in the sweeps is listed with its cause and its fix. The gain loop was mended; the
other failures stay open and are listed in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 28 40 32

   * - failure
     - cause
     - proposed fix
   * - Input switch delay change 27.7 ps at ss_cold_1v98 (8.1 ps at ss_cold_rc_low)
     - The series nfet's gate is at VDDA, so at the 0.75 V end its conductance rises from 1.9 mS
       at 1.62 V to 8.7 mS at 1.98 V. The 240 um pfet, its well at VDDA, reaches a threshold of
       0.71 V there, so its channel is almost absent (gate capacitance 225 fF against 600 fF at
       1.0 V, switch input load 384 fF against 904 fF). The end delay falls to 43.9 ps while
       mid-range stays at 71.7 ps. At 1.62 V the weaker nfet had balanced the smaller capacitance
       by chance.
     - A series switch whose gate drive does not follow VDDA: a bootstrapped switch, or a gate
       level from a regulated source, as the open shared and differential rows already need.
   * - Comparator bench gives no offset in 8 of 20 samples at ff_hot_1v62, and in 1 of 20 with
       the drawn slice
     - The decisions alternate near the threshold (0 1 0 1 over 9 mV at the comparator) although
       the comparator input rises monotonically and the previous decision leaves at most 0.07 mV
       on it at the next edge. At reltol 1e-3 the latch regenerates in steps of 26 to 135 ps and
       its drain difference changes sign from one step to the next, so the decision rests on
       truncation error. Rerun outside the sign-off tool, sample 7 turns once at -5.83 mV at
       reltol 1e-4 and at -5.76 mV with a 10 ps step limit.
     - Open: ``.option reltol=1e-4`` in the deck after its ``.option klu`` overrides the header's
       and gave the same -5.83 mV. It is not in CI's bench, which runs at tt only: there three
       samples with the drawn slice moved by at most 0.016 mV with it, and each run took about
       four times as long.
   * - Gain loop DC loop gain 16.8 dB at ff_hot_1v62 (55.3 dB at ff_hot), below 0 dB and start-up
       above 100 ns with mismatch
     - The replica's output common mode falls to 1.0 V at 1.62 V with fast devices and low
       resistors, and the 10 kohm level shift under the error amplifier's first pair then leaves
       the drain of its tail source MT1 at 0.13 V, below its 0.15 V saturation voltage (0.44 V at
       ff_hot). MT1 carries 16.2 uA against 18.1 uA in MT2, which offsets the amplifier, and the
       loop drives VTAIL into its current clamp with the gain settled 4 % high. MCLAMP conducts
       4.6 uA and the steering pair sends 433 uA into VTAIL and 48 uA to ground (389 and 159 uA at
       ff_hot). The clamp's current also falls with the supply. In the clamp the loop gain
       collapses, and with mismatch the loop starts from deeper in it.
     - Mended: the level shift halved to 5 kohm, which keeps MT1 in saturation, and MCLAMP made
       a standard-Vt device, so that it holds DRIVE below the level that full steering needs at
       1.62 V. DC loop gain 43.8 dB at ff_hot_1v62 and 35 to 50 dB over its five samples, whose
       start-up is 83 ns at most. Longer tail sources (W 8 um, L 2 um) with the 5 kohm shift were
       tried and slowed the start-up to 110 ns at tt.
   * - Delay change with ten switches on 50 ohm and differential delay change above 10 ps at
       every crossing but the differential one at ff_hot_1v62
     - The level-dependent capacitance of the input switches, as at the locked corners.
     - Already open, with an architectural change needed.
   * - Power-down current 3.22 and 3.33 uA at the fast crossings, above the 1 uA stretch
     - 2.80 uA of it is the logic's leakage from ff_100C_1v95.
     - Less logic leakage, as for ff_hot.

6. Run times
============

Every run below was single-threaded, with at most two of them at a time on the 8 shared cores. The
CPU time is that of the whole ``signoff sim`` call, samples included.

.. list-table::
   :header-rows: 1
   :widths: 20 16 16 16 16 16

   * - bench
     - ss_cold_1v98
     - ff_hot_1v62
     - ss_cold_rc_low
     - ff_hot_rc_high
     - runs each
   * - gain_loop
     - 8.6 s
     - 6.8 s
     - 8.4 s
     - 7.5 s
     - 1
   * - tap_select
     - 5.5 s
     - 5.5 s
     - 5.6 s
     - 5.4 s
     - 1
   * - input_switch
     - 151 s
     - 78 s
     - 114 s
     - 119 s
     - 1
   * - comparator
     - 527 s
     - 548 s
     - 672 s
     - 725 s
     - 20
   * - powerdown
     - 710 s
     - 559 s
     - 643 s
     - 623 s
     - 1
   * - ripple
     - 567 s
     - 574 s
     - 507 s
     - 457 s
     - 1

The crossed sweep took 7,626 s (127 minutes) of CPU. The calibration took 4,184 s at ss_cold and
4,271 s at ff_hot, about 23 minutes a sample, and the gain loop's mismatch run at ff_hot 39 s. The
added gain_loop run at ff_hot_1v62 took 42 s, and the comparator's run at ff_hot_1v62 with the
extracted slice 1,616 s. The four reruns of comparator sample 7 outside the sign-off tool took 34 s
as in sign-off, 95 s at reltol 1e-4 in the header, 76 s with the option in the deck and 229 s with
the 10 ps step limit.

7. What was not run
===================

The powerdown, ripple, input_switch, tap_select and comparator runs at the crossed corners and the
calibration runs came before the gain loop's mend, which moves the settled gain by at most 0.05.
The converter, calibration, powerdown_cal and power benches were not run at the crossed corners,
and neither were the sf and fs process corners or any temperature inside the range. The comparator
was not rerun at ff_hot_1v62 through the sign-off tool with a tighter tolerance, since the bench is
not changed here. Only sample 7 was rerun, outside it. The powerdown and calibration runs and the
comparator at the other crossings were not repeated with the drawn slice at P3. The logic's delay and leakage were not derived
for the crossed corners, and tap_select could not be given the slow logic's delay at ss_cold_1v98,
because its deck sets that delay itself. The gain loop's low loop gain was traced in the nominal
and one mismatch sample at ff_hot_1v62 and at ff_hot only, by node voltages and device currents
at 790 ns in copies of their decks outside the sign-off tool.
