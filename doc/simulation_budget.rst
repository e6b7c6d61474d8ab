==============================================================================
Flash5 simulation budget
==============================================================================

1. Measured run times
=====================

The architecture budgets 30 minutes of CPU for each simulated microsecond of the whole converter with
KLU, 2 minutes of set-up, 32 minutes for the longest whole-converter bench and 60 minutes for all of
CI on 8 cores, with 30 minutes as the aim. Every figure below is the wall time of one
single-threaded ngspice run in the CI run of the near-Nyquist redesign with the slice redrawn as an
array cell, on a clean clone, taken from its run folder's first and last files, while seven other
runs shared the 8 cores, so it is about the run's CPU time alone. Each whole-converter time includes
its set-up. P3 of every whole-converter bench and the comparator bench's slice are the drawn slice
extracted with capacitance only, 761 devices (one a finger) where the schematic has 308. Each
bench's time-out (``minutes``) is at least twice the longest of its runs.

.. list-table::
   :header-rows: 1
   :widths: 16 34 12 16 22

   * - bench
     - circuit
     - simulated
     - time a run
     - runs in CI
   * - logic
     - flash_logic in Icarus, 16 cases
     - zero-delay
     - 1 s
     - 1, and 1 for the planted fault
   * - tap_select
     - ladder, one tap_select, one preamp
     - 41 ns
     - 6 s
     - 3
   * - gain_loop
     - ladder, bias, gain loop, 10 preamp tails; AC and two start-ups
     - 2 x 300 ns
     - 6 s
     - 8 (5 samples at ss_cold), and 3 for the planted fault
   * - boost
     - boost block with ten input_switch cells, calibration, power-down and release
     - 1.0 us
     - 6 s
     - 3
   * - input_switch
     - 30 input switches alone, then 10 with their preamps and taps; AC at 17 levels
     - AC
     - 1.4 to 1.7 min
     - 3
   * - comparator
     - ladder, bias, gain loop, clock driver, one drawn slice and its upper preamp
     - 610 ns
     - 1.2 to 1.8 min
     - 20 (20 samples)
   * - flow
     - flash_logic through the OpenROAD flow, then OpenSTA at five Liberties
     - none
     - 3.2 min
     - 1
   * - agreement
     - whole converter core with P3 extracted, clock held low, ramp up and down
     - 4.4 us
     - 2.8 min
     - 1
   * - model
     - five block decks (preamps, network, 31 comparators twice, input switches, .noise), then the
       model's calibration, 4,096-sample tone and ramp
     - 255 ns and 95 ns, DC, AC, noise
     - 2.4 to 2.9 min
     - 9 (3 samples at each corner), and 9 for the planted fault
   * - power
     - whole converter, 128-sample record at 95.3125 MHz, codes at 8
     - 0.77 us
     - 20.7 to 23.6 min
     - 3
   * - ripple
     - whole converter, codes at 8, ripple at mid and quarter scale
     - 0.33 us
     - 8.0 to 8.9 min
     - 3
   * - powerdown
     - whole converter, codes at 8, 800 ns of power-down, input step, release
     - 1.15 us
     - 12.1 to 12.5 min
     - 3
   * - powerdown_cal
     - whole converter, calibration with PD raised during its first pass, release
     - 0.80 us
     - 18.5 min
     - 1
   * - converter
     - whole converter, calibration by the co-simulated sequencer, 106-clock ramp
     - 1.01 us
     - 23.9 to 26.9 min
     - 3
   * - calibration
     - whole converter with mismatch, calibration, 8 probe windows of 12 levels
     - 1.04 us
     - 25.9 to 26.2 min
     - 3 (3 samples)
   * - slice (own configuration)
     - the drawn slice extracted, with a bench ladder, bias and clock load
     - 200 ns
     - 1.7 to 2.1 min
     - 3, after DRC, LVS and extraction

Less 2 minutes of set-up, the converter and calibration benches run at about 22 to 25 minutes a
simulated microsecond and the power bench at 24 to 28, inside the architecture's 30, and the other
benches that hold the codes at 8 (ripple, powerdown, powerdown_cal) at 9 to 21. The drawn slice at
P3 added about 40 % to each whole-converter run when it joined (converter 18.5 to 20 minutes
before). With all seven interior slices extracted, the ripple bench at tt had not finished after
its 15 minutes (5.9 minutes on the schematic), so only P3 is drawn in the converter, as the
architecture allows.

2. Where the time goes
======================

The whole converter holds about 1,900 BSIM4 devices on the schematic (837 in the comparators, 768
in the tap multiplexers), and about 2,250 with P3 extracted finger by finger, and 270 res_high_po resistors, and every kit device brings body and source-drain
resistor nodes. The first cut's converter bench simulated 1.82 us and took 151 minutes of CPU with
ngspice's default solver, so it never finished inside CI. Three changes bring each run to about 20
minutes.

KLU (`.option klu`) is set in every transient deck, none of which has a .noise analysis. It cut the
first cut's converter bench from 151 to 56 minutes with the same figures. On the short benches, run
once with and once without it at tt outside the sign-off tool, it cut tap_select from 5.65 to 5.44 s
with every printed figure the same, gain_loop from 9.34 to 8.26 s with the same AC figures and a
start-up of 78.2514 ns against 78.2517 ns, and one comparator run from 38.3 to 27.1 s with an offset
of -0.9186 mV against -0.9156 mV. KLU does not disturb the .ac analyses of gain_loop and input_switch.

The sequencer searches the even and the odd preamps in two groups, so the search takes 48 clocks
with three clocks a bit, against 128 clocks with two, and calibration ends 86 clocks after reset
release. The whole converter is split into benches of at most about 1 us that CI runs side by side.

bypass=1 was tried in the first cut and dropped, because it moved the gain loop's start-up from
78 ns to 258 ns at tt. The step limit of 1 ns (tstep of 0.1 ns) is kept in the long benches.

3. What CI runs
===============

CI runs every configuration in signoff/ whole, so every row at every corner of its rows, the
planted faults and the unit tests. The whole-converter runs add up to about 300 minutes of CPU
(converter 3, calibration 3, power 3, powerdown 3, ripple 3, powerdown_cal 1), the comparator's 20
runs to about 30 minutes, the model bench's nine runs to about 24 minutes and the rest to about 11
minutes. The planted faults add the model bench's nine runs again under the string fault, the gain
loop's three and the logic's one. The power bench's three runs of the 128-sample record added about
65 minutes of CPU to the stage before, where one run of two 32-sample tones took 12.7 minutes.

The whole `.ci/run` on a clean clone of the commit that redrew the slice as an array cell took
4,771 s (80 minutes) of wall time on 8 cores, with an empty HOME: set-up, build and 273 unit tests
in about 1 minute, 3,598 s in the converter configuration's spec check, 1,006 s in its planted
faults, and about 3 minutes for the slice's configuration. Both configurations signed PASS. That
is above the architecture's 60 minutes and far above its aim of 30. The runs before it took 4,779 s
(the commit that added the model) and about 72 minutes (the power-down bench lengthened), and the
stage before the drawn slice 1,906 s. The faults are the part that can shrink: the string fault
needs only one corner's model runs to be caught, but the sign-off tool reruns its row at every
corner and sample.
