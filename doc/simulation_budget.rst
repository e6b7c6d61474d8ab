==============================================================================
Flash5 simulation budget
==============================================================================

1. Measured run times
=====================

The plan budgets 15 minutes of CPU for each simulated microsecond of the whole converter, 25 minutes
for a converter or calibration run, and 45 minutes for all of CI on 8 cores, with 30 minutes as the
aim. The first cut is far from that. Every figure below is the time of one single-threaded ngspice
run at tt on this machine (8 cores) through `signoff sim`, while six or seven other runs shared the
machine, as they do in CI. Times on an idle machine are shorter.

.. list-table::
   :header-rows: 1
   :widths: 16 30 14 20 20

   * - bench
     - circuit
     - simulated
     - CPU a run at tt
     - plan
   * - gain_loop
     - ladder, bias, gain loop, 10 preamp tails; AC and two start-ups
     - 2 x 300 ns
     - 20 s
     - (not budgeted)
   * - tap_select
     - ladder, one tap_select, one preamp
     - 34 ns
     - 11 s
     - (not budgeted)
   * - input_switch
     - 30 input switches, AC
     - AC
     - 3 s
     - (not budgeted)
   * - comparator
     - ladder, bias, gain loop, clock driver, one slice and its upper preamp
     - 610 ns
     - 75 s, 20 samples 25 min
     - (not budgeted)
   * - power
     - whole converter with the co-simulated logic, 93.75 MHz tone
     - 0.30 us
     - 25 min
     - 15 min/us
   * - converter
     - whole converter with the co-simulated logic
     - 1.82 us
     - over 80 min, unfinished
     - 25 min
   * - calibration
     - whole converter with the co-simulated logic, mismatch
     - 1.50 us
     - over 80 min, unfinished
     - 25 min a sample

2. Where the time goes
======================

The whole converter holds about 1,900 BSIM4 devices (837 in the comparators, 768 in the tap
multiplexers) and 270 res_high_po resistors. Every kit device brings body and source-drain resistor
nodes. ngspice's accounting (`.option acct`) on the analog core with static trim codes and a
step limit of 1 ns gave 27 time points a nanosecond at 82 ms each, about 37 minutes of CPU a
microsecond, and 2.5 minutes of netlist and parameter expansion before the first step. With the
co-simulated logic and a near-Nyquist input the same core took 62 time points a nanosecond at 155 ms
each (3752 points for the first 60 ns), about 160 minutes a microsecond with nine runs on eight
cores. The 32-sample power bench (0.30 us) took 25 minutes of CPU, about 75 minutes a microsecond
after the 2.5 minutes of set-up. The 31 StrongARM latches regenerate every cycle whatever the input, and a busy input adds
the comparators' decisions and the logic's output events.

Two solver settings were tried. bypass=1 cut the static core's time by about a quarter, but it
moved the gain loop's start-up from 78 ns to 258 ns at tt and the trim step error from 0.52 mV to
0.83 mV, so it is not used. A looser reltol of 3e-3 saved about 10 %, and the gear method and KLU
were slower. The step limit of 1 ns (tstep of 0.1 ns) saves about a fifth and is kept in the long
benches.

3. What CI runs
===============

Until the last runs of this stage every long bench simulated its transient twice, because ngspice's
batch mode runs a deck's .tran line again after a control block that has run it. The benches now
end their control blocks with quit, and the times above are those of the first pass. The converter
and calibration runs of this stage were stopped by a 90-minute time-out before their first
transient had written its output, so each needs more than about 80 minutes of CPU for a single
pass.

CI gives the converter and calibration benches 60 minutes each. A single pass of either needs more
than 80 minutes of CPU, so both run out of time there, their rows stand in signoff/pending with the
reason, and `make converter` runs the converter outside CI. The power bench records 32 samples of a
93.75 MHz tone to stay well within its 60 minutes. A whole CI run is therefore expected to take
about 65 minutes, against the 30-minute aim. No whole CI run was made with these settings.

The way back to the budget lies in the circuit and the benches: fewer devices in the comparators
and multiplexers, a shorter calibration in the converter bench, and a bench that splits its work
into runs that CI can place side by side.
