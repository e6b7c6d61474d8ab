==============================================================================
Flash5 design notes
==============================================================================

1. Design
=========

The converter follows the plan of the architecture document, with the departures of section 2.
The figures below come from the design benches in benches/blocks/, run on the schematic with
estimated wire loads, unless a sign-off bench is named.

1.1 Reference ladder
--------------------

The ladder has 128 res_high_po segments of four parallel strips of W 5.73 um and L 1 um, 32 ohm
each, 4.1 kohm and 120 uA in all, so a mid-ladder tap sees 1 kohm. The end switches are 3 mm (pfet)
and 1.8 mm (lvt nfet, L 0.18 um) wide, so that the ladder current drops at most 0.4 mV across them
at ss_cold. In power-down both switches open and a small nfet pulls T0 to VSSA.

1.2 Preamp and gain loop
------------------------

Each preamp has two nfet_01v8_lvt pairs of W 72 um and L 0.30 um per device, tails of W 80 um and
L 0.5 um, and loads of two parallel 3.3 kohm res_high_po strips, 1.65 kohm (R_L). The ten preamps
of the gain loop bench and the ladder draw 5.67 mA at tt, so each preamp takes about 0.55 mA. The
pairs carry about 1.5 times the gate area of the first cut's 40 um by 0.35 um devices at 2.1 times
their W/L, so the network's impedance is halved while the pair's threshold keeps the tail node
above 0.13 V at a 0.75 V input at ss_cold (section 7.2). A 30 fF MIM capacitor from REFP to OUTN, and
one from REFN to OUTP, cancel the charge that the outputs' swing and the tail's motion push through
the reference devices into the references, and a 16 fF capacitor from INP to OUTP, and one from INN
to OUTN, cancel the input devices' Miller charge, whose change with the level moved the input delay
(section 7).

The gain loop's replica has two of the new unit's pairs, the first cut's tails and R_L/4 loads, so
VTAIL and the clamp are those of the first cut. A two-stage Miller error amplifier with degenerated
lvt pairs compares the replica's output with ladder taps 96 and 32, and a steering pair splits a
clamp current between the VTAIL diode and ground. The clamp limits the tail current to 1.36 to 1.47
times its nominal value over the corners. In power-down the amplifier is off and VTAIL, NBIAS and
the clamp reference are pulled to their rails. VTAIL settles at 0.723 V at tt, 0.742 V at ss_cold
and 0.705 V at ff_hot, and the loop keeps 56.9 to 74.1 degrees of phase margin and starts within 78.3
to 82.7 ns (``signoff sim signoff/flash.toml gain_loop --corner tt,ss_cold,ff_hot``, schematic).

1.3 Switches, strings and comparators
-------------------------------------

Each tap_select has 32 lvt transmission gates (nfet W 2 um, pfet W 12 um in four fingers) and 16
inverters. Each input_switch has one thick-oxide nfet_g5v0d10v5 of W 60 um (six fingers of 10 um in
the schematic, ten of 6 um in the drawn slice) and L 0.5 um a side as its series gate, whose gate
VGATE the boost block (section 1.6) holds at about twice VDDA in normal mode, at VSSA in calibration
and at VDDA in power-down, and lvt transmission gates to the calibration taps behind local mode
inverters. The interpolation strings have 9 kohm segments (5.5 R_L) of two parallel strips, so a
whole interior string is still 22 R_L. The comparator is a StrongARM latch with an 8 um by 0.35 um
lvt input pair, two inverters on each side and a NAND SR latch, 27 devices. The clock driver tapers
by 4 to a 72 um and 24 um final stage for the 31 comparators, and has a separate small branch for
the logic. CLKC runs up the column on the slices' 1 um metal-4 strap, fed between P3 and P4, which
adc_core gives 3.7 ohm a slice pitch.

1.4 Layout of the interior slice
--------------------------------

layout/slice.tcl draws the interior slice in Magic from the kit's device generators as an array
cell, 110.8 um by 79.1 um (8,764 um2) at a pitch of 78.4 um, and ``make layout`` writes
build/layout/slice.gds (doc/slice_layout.png, made by ``make layout-plot``). The tap select's 16 rows
sit on the west edge, where every ladder tap, select line and calibration level enters on metal 3
beside the ladder. A column of metal-4 buses carries the shared lines (CAL, PD, VINP, VINN, VTAIL,
VGATE) from the bottom edge to the top edge, the inputs between quiet lines at equal spacing. The
input switch lies at the bottom under the preamp, the interpolation string in the middle with its P
and N halves interleaved, and the four comparators on the east edge at a quarter of the pitch each,
never flipped, where THERM leaves towards the logic. OUTP and OUTN leave on metal 2 at the top edge
and BP and BN enter at the bottom edge at the same x (63.0 and 74.0 um), so the strings of stacked
slices chain by abutment. VSSA, CLKC and VDDA run edge to edge on metal-4 straps of 2, 1 and 2 um
over the comparators' SR latches, and every port lies on an edge.

The preamp's pairs and each comparator's input pair are common-centroid arrays of two-finger units
in the order A B B A; the comparator pairs have a dummy finger at each end, and the preamp's have
dummy fingers on their source. One guard ring surrounds the front end and string and another the
comparators, with substrate taps beside every comparator pair. The strings end in dummy resistors
at both ends of their rows, the comparators' dummy gates sit on VSSA, and the comparators' rails drop
straight into the straps while the front end returns on its own metal-3 lines, so the two grounds
share no metal below the straps. At ff_hot a tail carries about 0.37 mA (the gain loop bench's 7.47 mA
for ten preamps and the ladder). It reaches its pair through five via1 cuts and two arrays of three
via2 cuts, and each drain bar, which carries at most a whole tail's current at full overdrive, rises
through two via2 cuts. The kit's technology LEF allows 0.29 mA a via1 cut and 0.48 mA a via2 cut at
a junction of 90 C, so each of these arrays carries at least 2.6 times the current it passes (cuts
counted in build/layout/slice.gds).

The string reaches the comparators through up to 18 kohm, so the comparator's clock kickback turns
any capacitance difference between its two inputs into offset. The surroundings of each pair are
mirrored, and where a wire could not be mirrored the shorter side runs on in a stub of its own
metal beside no other comparator's wiring. The extracted wiring of each differential node is given
below (the slice's own configuration, capacitance only, each net's total with its couplings).

.. list-table::
   :header-rows: 1
   :widths: 30 20 20 20

   * - node
     - P side
     - N side
     - N minus P
   * - VINP, VINN (bus and switch input)
     - 30.22 fF
     - 30.43 fF
     - +0.21 fF
   * - INP, INN (switch output, preamp input)
     - 29.11 fF
     - 29.25 fF
     - +0.14 fF
   * - REFP, REFN
     - 103.17 fF
     - 102.99 fF
     - -0.18 fF
   * - OUTP, OUTN
     - 40.64 fF
     - 40.90 fF
     - +0.26 fF
   * - BP, BN
     - 2.77 fF
     - 3.07 fF
     - +0.30 fF
   * - CP0, CN0
     - 9.00 fF
     - 9.23 fF
     - +0.23 fF
   * - CP1, CN1
     - 6.95 fF
     - 7.00 fF
     - +0.05 fF
   * - CP2, CN2
     - 6.87 fF
     - 6.90 fF
     - +0.03 fF
   * - CP3, CN3
     - 6.21 fF
     - 6.26 fF
     - +0.05 fF

Every pair lies within 0.3 fF. The comparator inputs differ from tap to tap by up to 2.8 fF (CP0
against CP3) in common mode, because comparator 0 lies about 25 um below its direct tap, and the
direct taps' delay-matching resistors are set with that wiring (section 7.4). slice_schematic
carries the same loads. The slice's own configuration (signoff/slice.toml) passes DRC,
matches 308 devices and 66 ports in LVS, and extracts 1,145 fF of wiring. Its decision bench reads
P3's first comparator switching at -55.25 mV of input on the drawn slice against -55.75 mV on
slice_schematic at tt, two of the bench's 0.25 mV steps apart, and a decision delay of 0.52, 0.84 and
0.40 ns
at tt, ss_cold and ff_hot against 2.5 ns (``signoff run signoff/slice.toml``; the schematic figure
from the same deck with slice_schematic in place of the extracted slice). A planted fault
(tests/faults/slice_crossed_pair.patch) crosses the drains of one comparator pair, and LVS rejects it.

P3 of every whole-converter bench simulates the extracted slice. The other interior slices use
slice_schematic, the same devices with each net's extracted capacitance lumped to VSSA. With all
seven interior slices extracted (585 devices each in the first cut, one per finger), the ripple
bench at tt did not finish within its 15 minutes, where it took 6 minutes on the schematic.

1.5 Logic
---------

flash_logic synthesises to 534 cells (4702 um2) on sky130_fd_sc_hd. The select lines are decoded
straight from the trim registers. The sequencer searches P0, P2, P4 and P6 together and then P1, P3,
P5 and P7, twice, and a trim bit takes three clocks, so the search takes 48 clocks. CAL_DONE rises 86
clocks after reset release. The core's power-down (CORE_PD) comes from the logic, which holds it low
from reset until the start request has passed its synchroniser and through a whole calibration. A
four-stage wake chain, which outlasts the start synchroniser by one clock, keeps the OR that makes
CORE_PD from seeing two inputs change at one edge. OpenSTA gave their clock-to-output delay on the
first cut's netlist as 0.9 to 1.1 ns at tt, 2.2 to 2.6 ns at ss_n40C_1v60 and 0.6 to 0.7 ns at
ff_100C_1v95 before layout.

The logic goes through the kit's stock OpenROAD flow (flow/run_flow.sh, configuration and constraints
in flow/openroad/) at the slow corner ss_n40C_1v60, which is 1.5 ns slower than ss_100C_1v60 on the
worst path at 1.60 V, and the fast corner ff_n40C_1v95. Each Liberty is then timed alone on the
routed netlist and its parasitics, because the flow's own report loads both corners in one session
and moves the fast corner's hold slack from 0.157 to 0.149 ns. After layout the outputs come 1.77 to
3.66 ns after CLKL at ss_n40C_1v60, 0.87 to 1.71 ns at tt and 0.58 to 1.12 ns at ff_n40C_1v95, so the
co-simulation and the tap_select bench apply the latest routed output delay of the Liberty whose
process and temperature match the run: 3.66 ns (ss_n40C_1v60), 1.71 ns (tt_025C_1v80) and 1.15 ns
(ff_100C_1v95, against 1.12 ns at ff_n40C_1v95). The process is read from the kit's oxide
thickness parameter, so slow silicon at 1.98 V keeps the slow logic's delay. The project's ss
corners lie at 0 C, nearer -40 C than 100 C, and its ff corners at 85 C. The trim step leaves
0.0021, 0.047 and 0.0002 mV at the decision at tt, ss_cold and ff_hot (``signoff sim
signoff/flash.toml tap_select --corner tt,ss_cold,ff_hot``, schematic).

1.6 Boost
---------

The boost block pumps the series switch gates above the supply, so that their resistance and their
load on the input hardly depend on the input level. A cross-coupled doubler of thick-oxide devices on
two 1.8 pF MIM pump capacitors, clocked from CLK through a NAND with the complement of PD, charges
VBOOST and its 1.8 pF reservoir to about twice VDDA. A thick-oxide level shifter and inverter on
VBOOST drive VGATE, the 20 series gates and their wire (about 1.2 pF), to VBOOST in normal mode and
to VSSA in calibration. A diode-connected thick nfet holds VBOOST near VDDA before the pump runs. In
power-down the pump stops, a thick pfet behind its own level shifter returns VBOOST to VDDA, and
VGATE follows it, so that every release starts the pump from the same state and the series gates
stay closed at VDDA.

The boost bench loads the block with ten input_switch cells. It gives the levels below
(``signoff sim signoff/flash.toml boost --corner tt,ss_cold,ff_hot``, schematic).

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - figure
     - tt
     - ss_cold
     - ff_hot
   * - VGATE in normal mode
     - 3.50 V
     - 3.15 V
     - 3.84 V
   * - above the level that the switch benches assume (2 VDDA - 0.15 V)
     - 51 mV
     - 65 mV
     - 32 mV
   * - ripple
     - 5.0 mV
     - 3.9 mV
     - 5.4 mV
   * - 90 % of the level after power-on
     - 61 ns
     - 88 ns
     - 51 ns
   * - 90 % of the level after calibration mode ends
     - 28 ns
     - 38 ns
     - 26 ns
   * - 90 % of the level after power-down ends
     - 29 ns
     - 42 ns
     - 25 ns
   * - VGATE in calibration mode
     - 0.05 mV
     - 0.04 mV
     - 0.05 mV
   * - fall of VGATE in power-down
     - 1.70 V
     - 1.53 V
     - 1.86 V
   * - supply current while pumping
     - 87 uA
     - 76 uA
     - 93 uA
   * - supply current in power-down
     - 0.48 uA
     - 0.41 uA
     - 0.54 uA

2. Departures from the plan
===========================

The preamp input pairs are W 72 um and L 0.30 um, not 10 um by 0.5 um. The plan's pair reached a
gm/Id of only about 10, so gain 4 left the tail node near 0 V at a 0.75 V input and the output common
mode below 0.85 V at ss_cold. The first cut's 40 um by 0.35 um pair mended that, and the present
pair carries twice the current at 2.1 times its W/L.

The series input switches are thick-oxide nfets on a pumped gate, not lvt transmission gates. The
lvt gates that the 300 ohm row needed loaded each input with 5 to 10 pF, which alone cost 5 % of
the amplitude near Nyquist and most of the input delay change (section 7). The pump is a new block,
boost, beside the clock driver.

The interpolation strings' series resistors are set for equal delay at every comparator input, not
for equal Thevenin resistance. Equal Thevenin resistance still left a spread of 283 ps on one
string, because each tap also charges its neighbours' comparators through the string.

The Verilator wrapper of the logic has two input vectors and eleven output vectors, not one of each.
The code that vlnggen builds around a module mishandles ports wider than 32 bits. The build checks
Verilator's port order against cosim/port_order.txt and fails if it changes.

3. Whole converter
==================

The converter bench's waveforms at tt, ss_cold and ff_hot (``signoff sim signoff/flash.toml converter
--corner tt,ss_cold,ff_hot``, schematic) were read after the run. Calibration mode is on from 167 to
447 ns at tt, 56 clocks, and CAL_DONE rises at 447.3 ns, 448.9 ns at ss_cold and 446.9 ns at ff_hot.
Each preamp's code walks 8, 12, 10, 9, 8 in steps of three clocks in both passes, the even group
from 222 ns and the odd group from 282 ns at tt, so no decision is taken on an unsettled tap and the
second pass repeats the first. Every preamp stores code 8 at all three corners. VTAIL settles at
0.723 V at tt (0.744 V at ss_cold, 0.705 V at ff_hot) before calibration starts, steps up by about
5 mV when the calibration switches close, and stays within 1.6 mV of its final value through the
ramp. The ramp's 106 codes run from 0 to 31 with every code present and never step down. The
largest error is 0.19 LSB at every corner, at the step from code 0 to code 1, which comes one sample
late because the input network and the preamps delay the ramp by about 1 ns. CORE_PD stays low
throughout, as PD is.

The powerdown bench at tt (``signoff sim signoff/flash.toml powerdown --corner tt``, schematic)
saved VTAIL, P3's tail and its outputs. With P3 now the extracted slice, whose inner nets carry
flattened names, the bench saves P2's tail and outputs in their place. PD rises at 147.5 ns and VTAIL falls from 0.723 V to 3 mV
within 2.5 ns. The outputs rise to VDDA within 10 ns. P3's tail node, left floating with the tail
device off, climbs from 0.58 V to 0.81 V over the 600 ns of power-down that the bench then held,
as it charges through the input devices in weak inversion, and this is the slow part of the supply
current's decay (the bench now holds power-down for 800 ns, see the failure table). After the
release at 747.5 ns the comparator clock restarts before the gain loop has brought VTAIL up, and the
comparators' kickback lifts both outputs of the unbiased preamp to 1.97 V, 0.17 V above VDDA, for
about 10 ns. VTAIL reaches 0.71 V 22 ns after the release and stays within 5 mV of its final value
from 41 ns. The first code within 1 LSB of the new input comes out 33.6 ns after the release, and no
later code leaves that band.

The calibration bench's first two samples at tt (``signoff sim signoff/flash.toml calibration
--corner tt --samples 2``, schematic, and again in the CI run) stored code 8 on every preamp. Their probed residuals lie between
-4.5 and +4.5 mV, with a worst of 4.5 mV in both samples (P1 in the first, P0 in the second). The
probe reads each threshold to within 0.75 mV, so a residual of 4.5 mV may be as small as 3.75 mV and
lie within the half trim step of 3.9 mV that the search can resolve. The bench prints the excess
over that half step as mode_difference_mv, 0.59 mV in both samples. It would show an offset that
calibration mode sees differently from normal operation, and this reading does not tell such an
offset from the probe's resolution. The third sample, run in CI only, stored code 7 on P2 and code 9 on P7,
and every residual then lay within 1.5 mV, with 6.3 mV of offset before trim.

With P3 extracted, its fingers are separate devices that draw their own mismatch, and every later
device of the netlist draws another value, so the CI run of this stage saw three new samples. The
first two give worst residuals of 4.5 mV (mode difference 0.59 mV). In the third, P0 stores code 9
where its normal-mode offset of -1.8 mV asks for 8, and its residual is 6.0 mV, at the 6 mV limit:
the search saw P0's offset at least 2.1 mV further out than normal operation does. P0 sits beside
the bottom dummy, so the end error and the neighbour coupling of the budget (0.8 and 0.3 mV
planned) are the first suspects, but the difference was not traced in this stage.

Other figures moved with the drawn slice and the extracted loads on the other slices. The power
bench's transistor SNDR fell from 29.0 to 27.4 dB at 93.75 MHz and from 32.4 to 31.6 dB at
6.25 MHz, with the input and reference nets of each slice now carrying 62 to 66 fF of wiring where
10 to 20 fF had been estimated. The comparator bench's referred offset sigma over 20 samples is
0.92 mV with the extracted slice against 1.63 mV on the schematic, again over new draws.

In the CI run of the near-Nyquist redesign with the slice redrawn as an array cell (P3 drawn), the
ramp's largest error is still 0.19 LSB at every corner, every preamp stores code 8 without mismatch
and CAL_DONE rises at 447.9, 449.9 and 447.4 ns at tt, ss_cold and ff_hot. The first code within
1 LSB after power-down comes 33.6, 38.6 and 33.6 ns after release, and the power-down current is
0.16, 0.15 and 3.39 uA (2.80 uA of it the logic's at ff_hot), its last two windows within 5.4, 4.6
and 1.5 %. The three calibration samples leave worst residuals of 4.5, 6.0 and 4.5 mV; in the
second, P0 and P7 keep code 8 with normal-mode offsets of +6.0 and -6.0 mV, at the limit, and
their search saw each offset at least 2.1 mV nearer zero (mode_difference_mv 2.09 mV), the end
effect that P0 alone showed in the stage before. The two ends err in opposite directions, so the
end dummies' state in calibration mode is the first suspect; it was not traced here. The comparator bench's referred offset over 20 samples has a sigma of 1.34 mV
and a mean of +0.89 mV, against a sigma of 0.92 mV on the first drawn slice over other draws; the
mean, 3.7 mV at the comparator's input, was not traced.

4. Design failures
==================

Each failure met so far is listed with its cause and its fix.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - failure
     - cause
     - fix
   * - Ladder power-down leakage 0.49 uA from VREFL at ff_hot
     - lvt bottom switch at L 0.15 um
     - L 0.18 um, 99 nA
   * - Ladder power-down leakage 0.36 uA from VDDA
     - 8 um standard pfet in the power-down buffer
     - 4 um hvt pfet, 1.4 nA
   * - Input switch delays erratic
     - the large pfet gates were driven straight from CAL and coupled the signal into it
     - local mode drivers in the cell
   * - Wider input switch nfets made the delay change worse (48 ps)
     - the channel sits near threshold at mid-range
     - nfet kept at 10 um
   * - Comparator hysteresis above 1 mV
     - NAND inputs loaded the latch nodes differently with the held state
     - two inverters on each side ahead of the SR latch
   * - Comparator 884 ps at ss_cold for 1 mV
     - 6 um by 0.5 um input pair and standard-Vt latch
     - 8 um by 0.35 um input pair, lvt latch nfets
   * - 6.3 mV left on the comparator input at ss_cold
     - drain precharge removed to save 150 ps
     - all four precharge switches kept
   * - Preamp could not reach gain 4 within the headroom
     - W 10 um by L 0.5 um pairs at gm/Id near 10
     - W 40 um by L 0.35 um
   * - Gain loop DC gain only 12 to 26 dB
     - the VTAIL diode node gives no voltage gain
     - two-stage Miller error amplifier and a steering pair as the clamp
   * - Gain loop settled gain 4 to 8 percent low
     - unequal error amplifier tail currents
     - 10 kohm level-shift resistor under one tail
   * - Gain loop false equilibrium at the clamp
     - a common-mode resistor on the replica loads
     - removed
   * - Gain loop start-up 120 to 280 ns
     - slow bias nodes, power-down presets, slew-limited exit from the clamp
     - smaller bias units, a clamp-exit device, new presets, 40 uA second stage
   * - Gain spread 4.09 to 4.78 under mismatch at ss_cold
     - lvt pmos mirror mismatch amplified by a low-gm first stage
     - 5 kohm mirror degeneration
   * - Gain loop power-down leakage 0.57 uA at ff_hot
     - low-Vt clamp pfet
     - standard-Vt sleep switch
   * - Bias starved at ss_cold, 15 uA in place of 20 uA
     - IBIAS switch too weak, the pin rose to the bench source's limit
     - lvt nfet of W 4 um
   * - Logic select paths failed setup by 1.13 ns at ss_n40C_1v60
     - the decision passed through 8:1 multiplexers
     - each decision goes straight to the bit under test
   * - Co-simulation library wrong for wide ports
     - vlnggen's generated code handles ports of at most 32 bits
     - ports of at most 31 bits, with a port-order check in the build
   * - Co-simulated logic held every output at 0
     - the library path kept $ROOT, which only the sign-off tool replaces
     - the smoke target substitutes it; benches run through the sign-off tool
   * - Converter bench took over 100 minutes of CPU a simulated microsecond
     - about 1,900 BSIM4 devices with their internal nodes, 31 latches regenerating every cycle,
       a step limit of 0.1 ns
     - a 1 ns step limit saves about a fifth; KLU, parallel group search and four benches of at
       most about 1 us bring each run to about 20 minutes, see the simulation budget
   * - Gain loop start-up read 258 ns at tt in the sign-off run, 78 ns in the designer's own run
     - the solver option bypass=1, tried to speed up the converter, skips device evaluations that
       the loop's slow settling needs
     - bypass removed; 78 ns again
   * - Every long bench ran its transient twice
     - in batch mode ngspice runs the deck's .tran line again after a control block that has run it
     - quit at the end of each control block
   * - Power bench run voided by ngspice errors
     - a .meas of par() needs its own vector, which the deck's save list left out, and a measure of
       v(cal_done) had no saved vector
     - plain source currents measured, power computed in the script, cal_done saved
   * - Trim step error at the decision 2.0 mV at ss_cold and 0.54 mV at tt (limit 0.5 mV)
     - the real preamp gate (three times the planned area) and the logic's 2.6 ns output delay
       leave 2.4 ns to settle; wider gates make it worse through their own charge
     - three clocks a bit (write at k, decide at k+2, read at k+3): 0.032 mV at tt, 0.155 mV at
       ss_cold, 0.0099 mV at ff_hot
   * - Input delay change 226 ps at ss_cold with ten switches on one 50 ohm source
     - each switch loads the input with 0.47 to 1.03 pF depending on level
     - open: needs an architectural change (tail steering or bootstrapped switches)
   * - Differential input delay change 43 ps at tt, 91 ps at ss_cold and 13.5 ps at ff_hot
       (limit 10 ps), both inputs on 50 ohm with the converter's load
     - the switches' capacitance at ss_cold is 0.51 pF at 0.75 V, 0.96 pF at 1.0 V and 1.04 pF at
       1.25 V, so the two sides' sum peaks at zero input and this even part does not cancel
     - open: a smaller or bootstrapped series switch or another input stage
   * - Converter bench void after 18 minutes of simulation, no such vector
     - linearize leaves its own plot current, so a second linearize found none of the run's vectors
     - the control block goes back to the run's plot before the second record
   * - CORE_PD could glitch high at reset release with PD high
     - a two-bit wake counter changed both bits at once and reached its end on the edge that set
       the calibration request, both inputs of the OR that makes CORE_PD
     - a four-stage wake chain that ends one clock after the request is set
   * - Trim step figure at ff_hot refused by the sign-off tool
     - 0.0099 mV looks like a figure that lacks its unit's prefix
     - the bench lists the figure as printed as it is
   * - Power-down current 17.4 uA at ff_hot (limit 5 uA)
     - off minimum-length pfet_01v8 devices leak about 50 nA/um at ff and 85 C: the comparators'
       SR latch pull-ups and first buffers (about 0.31 uA each, held in precharge), the clock
       driver's W 64 output pfet with CLKC low (2.9 uA), the input switch and tap select inverters;
       the logic adds 2.8 uA
     - every pfet_01v8 at L 0.18 um, which leaks 2.8 nA/um off at ff and 100 C for 8 % less drive,
       and the clock driver's output pfet widened to 72 um: 3.33 uA at ff_hot (0.53 uA analog core,
       2.80 uA logic), recovery 28.6 ns (``signoff sim signoff/flash.toml powerdown --corner
       ff_hot``, schematic). The stretch of 1 uA stays missed by the logic's leakage
   * - Power-down windows disagreed by 11.5 % at tt
     - the currents were averaged point by point from the written waveforms, which missed the
       50 uA spikes that the running bench clock puts into the gated driver at every edge
     - each current is integrated in the simulator by a charge meter in the bench
   * - Power-down current still falling after 300 ns at tt and ss_cold
     - the floating preamp and comparator tail nodes charge through their input devices in weak
       inversion, so the current decays roughly as 1/t after its first 40 ns
     - power-down held for 600 ns in the bench; ss_cold's windows then agree to 9.2 %
   * - Converter and calibration decks measured every stored trim bit twice
     - the decks repeated the fixture's own trim measures
     - the decks' copies removed
   * - One-sided input switch figures moved by 0.2 ohm when the differential network joined the
       bench
     - the added preamps drew their current through the shared 1 ohm supply resistor
     - the differential network has its own supply
   * - Drawn slice's comparator read 1 over the whole +/-8 mV ramp of its bench
     - its inputs carried 5.6 and 4.3 fF of wiring behind the string's 36 kohm taps, so the clock
       kickback shifted the threshold by more than 8 mV
     - surroundings of each pair mirrored and the string's halves interleaved: the extracted
       threshold lies within 0.25 mV of the schematic's at tt
   * - Metal 1 spacing errors beside every transistor with a gate contact on one side
     - the kit's transistor generator centres its cell on the gate contacts, which moved the
       channel by 0.155 to 0.18 um
     - the drawing procedure shifts the generated cell back
   * - Every transistor missing from the first GDS
     - a procedure of the script named snap replaced Magic's own snap command, which the kit's
       generators call
     - renamed, and the GDS's layer areas checked after each change
   * - LVS mismatch in the preamp
     - pair B's drain bars drawn in the wrong order
     - reordered
   * - Gain loop DC loop gain 16.8 dB at ff, 85 C and 1.62 V, below 0 dB in two of five
       mismatch samples, start-up up to 115 ns
     - the 10 kohm level shift left the tail source MT1 in triode, and the lvt MCLAMP held DRIVE
       where full steering needs it, so the clamp sat in the loop
     - 5 kohm level shift and a standard-Vt MCLAMP: 43.8 dB, and 35 to 50 dB with start-up of
       83 ns at most over five samples (Flash5 corner sweeps, sections 4 and 5)
   * - Core DC sweep of the agreement bench ran past 10 minutes
     - ngspice in the sign-off runs' HSPICE mode solves every .dc point from a cold start, and the
       gain loop and the idle comparators need gmin stepping there
     - a transient ramp up and down at 0.25 mV/ns with the clock held low, the mean of the rising
       and falling crossings: 69 s of CPU
   * - Model block decks three times slower than planned
     - the same cold start at every DC sweep point and AC analysis
     - each deck first solves its own operating point and seeds the real run with it (.nodeset),
       at reltol 1e-5 in the preamp sweep so that the seeded solution is not left 0.5 mV off
   * - Model bench failed at ff_hot, sample 3: a comparator's decisions turned both ways over
       1.2 mV of its fine staircase
     - the simulator's tolerance at reltol 1e-3, as in the comparator bench at ff, 85 C, 1.62 V
     - the fine staircase runs at reltol 1e-4: all three ff_hot samples read
   * - The co-simulation's output delays (2.6 / 1.1 / 0.7 ns) could not be met by the routed logic
     - at ss_n40C_1v60 the clock tree (0.93 ns) and a set flip-flop's clock-to-output (1.56 ns)
       already take 2.5 ns; the first flow run failed detailed placement at 84 % utilisation after
       the resizer upsized everything to chase the budget
     - a 4.0 ns output budget in the flow, 3.7 / 1.7 / 1.1 ns in the co-simulation and the
       tap_select bench, 30 % utilisation and buf_4 port buffers
   * - Power-down current still changing by 10.2 % between its last two 40 ns windows at ss_cold
       (own row, 10 %; 9.2 % in the stage before), in the CI run of the drawn slice
     - the floating preamp tail nodes charge through their input pairs for longer than the 600 ns
       of power-down: P2's tail climbs from 0.52 V to 0.75 V at ss_cold, and the slices' current
       (0.094 uA of the 0.117 uA) still falls by 8 to 10 % a window, about as 1/t. What moved the
       figure from 9.2 % was not traced
     - power-down held for 800 ns in the bench: 5.5 / 5.9 / 1.1 % at tt / ss_cold / ff_hot, current
       0.085 / 0.083 / 3.30 uA, recovery 33.6 / 43.6 / 33.6 ns (``signoff sim signoff/flash.toml
       powerdown --corner tt,ss_cold,ff_hot``, P3 drawn). A pull-up that holds each tail at VDDA in
       power-down would settle it at once but needs an inverted PD through every slice; not done
   * - Model bench failed at every corner in the CI run of the near-Nyquist redesign
     - the model's noise deck (benches/model/noise.sp) still instantiated two slices without the new
       VGATE port, so ngspice rejected the deck
     - the port added; tests/test_decks.py counts every instance's nodes against its subcircuit's
       ports in every deck of benches/
   * - Planted string fault string_equal_thevenin caught nothing in the same CI run
     - with the network at half its impedance, the direct taps' resistors at the value of equal
       Thevenin resistance move the model only to 28.0 to 28.2 dB, on the 28 dB row
     - a new fault, the direct taps' resistors at one strip, moved it to 27.15 to 27.26 dB; once
       those resistors were set for the drawn slice's wiring it moved the model only to 28.02 to
       28.22 dB, and the fault became the resistors at a tenth of their length (section 5)
   * - Drawn slice failed LVS in the same CI run
     - the slice was still drawn for the first sizes, with two neutralising capacitors where the
       final preamp has four
     - redrawn for the final cells: pairs of 72 um by 0.30 um in eight units, four MIM capacitors,
       series gates of ten 6 um fingers
   * - Drawn slice's threshold 4 to 5 mV below the schematic's after the first array cut
     - differential nodes unbalanced by up to 1.9 fF (REFP against REFN) and 1.4 fF (OUTP against
       OUTN)
     - stubs of the shorter side's own metal and mirrored capacitor drops: every pair within 0.3 fF,
       threshold within 0.25 mV of the schematic's at tt (section 1.4)
   * - Record at tt of 29.6 dB on the power bench once slice_schematic took the drawn slice's
       extracted loads, where the trace deck had read 30.4 dB with the earlier estimated loads
     - the comparator inputs carried 6.2 to 8.5 fF of wiring from tap to tap, because comparator 0
       lay about 20 um below its direct tap; with all eight at 6.2 fF the record reads 30.1 dB,
       and the preamp outputs' 18 fF more wiring costs nothing (29.5 dB with 23 fF on them)
     - the direct taps' delay-matching resistors set again for the drawn wiring, 18.5 to 15.7 kohm:
       30.16, 30.30 and 30.37 dB with P3 drawn (section 7.4)
   * - Boost left VGATE charged through power-down, so a release after a long power-down started
       from an unknown level
     - the pump only stopped in power-down
     - a thick pfet behind its own level shifter returns VBOOST to VDDA in power-down; the boost
       bench's boost_release row times the recovery

5. Model
========

The model (flash5/model.py) is written in the converter's own terms: ladder node voltages, each
element's DC transfer curve scaled by its gain at zero input, a matrix of DC gains and one of delays
from every element's input to every comparator's input, each comparator's own offset, the input
switch's delay against the input level, and noise at each comparator input. A comparator n sees
the sum over elements m of G(n, m) times element m's curve at its input, which is the input less the
element's reference at its code, and it decides 1 when that exceeds its own offset plus noise. In
calibration every element sits at its calibration input, and the model runs the sequencer's search
with noise. For a tone, comparator n sees element m's input late by the switch's delay at the
present level plus D(n, m).

The block runs that fill these parameters are those of the Flash5 datasheet, section 6. At tt without
mismatch the model puts T1 and T31 0.16 LSB inside their ideal levels, of which LSB/16 is the dummies'
placement and the rest the end strings' error, and the core's slow ramp with the extracted P3 reads
0.16 LSB at both ends as well. The comparators' own offset at their inputs is 4.3 to 5.9 mV sigma over
the samples of the model bench, 1.1 to 1.5 mV referred through the gain of about 4, against 3.7 mV
implied by the comparator bench's 0.92 mV; the gap was not traced. The string resistors' thermal noise
at the taps, about 0.3 mV per side, is in neither noise figure. In the preamp sweep, P0's zero
crossing came out at 1.3900 mV in sample 1 and 1.3899 mV in sample 2 of a tt probe run, although its
transistors' threshold voltages differ between the two; the cause was not traced.

A planted fault (tests/faults/string_direct_tenth.patch) draws the direct taps' delay-matching
resistors at L 3.09 um, a digit short of their 30.9 um, so the direct taps lead the interpolated
ones. The model bench then reads 27.29 to 27.39 dB in three tt samples against the 28 dB row, where
the product reads 31.01 to 31.17 dB (``signoff sim signoff/flash.toml model --corner tt``,
schematic, on a patched copy). Two earlier faults no longer move the model far enough for the row
to see them: the direct taps' resistors at the value of equal Thevenin resistance (28.0 to 28.2 dB
after the network was halved), and at one strip, twice their resistance (28.02 to 28.22 dB once
they were set for the drawn slice's wiring).

Against the transistors the model holds at DC (agreement) and at 6.25 MHz, but not near Nyquist.
On the first cut, on the power bench's case of that time at tt without mismatch (codes at 8, 32
samples, 0.48 V), the model gave 33.2 dB at 93.75 MHz and 32.4 dB at 6.25 MHz, the power bench 27.4
and 31.6 dB. Section 7 traces that dynamic error and mends it on the transistors. The model still
takes its delays from small-signal runs at zero overdrive with estimated wire loads (5 fF on every
comparator input in its network deck), so it does not follow the drawn slice's wiring, and since
the direct taps' resistors were set for that wiring it reads 30.8 to 31.3 dB where it read 31.5 to
31.7 dB before.

6. Input skew attempts
======================

Three changes of the input network were simulated with the input_switch bench (``signoff sim
signoff/flash.toml input_switch --corner tt,ss_cold,ff_hot``, schematic, each in its own copy of the
tree). None reached the product. Before them the shared delay change was 101, 210 and 39.6 ps and
the differential one 43, 91 and 13.5 ps at tt, ss_cold and ff_hot, against 10 ps.

At 50 ohm, 10 ps allows 200 fF of capacitance change on each input node, 20 fF for each of the ten
preamps. One switch with its preamp load moves from 0.50 pF at 0.75 V to 1.04 pF at 1.25 V at
ss_cold, nine times the allowance in its even part and 26 times in all. The ten preamp pairs alone,
wired straight to the 50 ohm source, give 2.6 ps at ss_cold, so the series switch is what holds the
rows from their limit.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - change
     - shared, tt / ss_cold / ff_hot
     - differential
     - cost
   * - 1. Each series pfet in its own n-well, tied to its input in normal mode and lifted by an nfet
       in calibration, with an 80 um pfet and a 20 um nfet
     - 11.0 / 18.0 / 5.4 ps
     - 15.7 / 22.6 / 7.3 ps
     - one switch's delay change 10.9 ps at ss_cold, over its own 10 ps row
   * - 2. A 560 um pfet whose gate is held 0.55 V below its input by a res_high_po resistor and a
       20 uA sink, well on the input
     - 12.5 / 17.6 / 11.2 ps
     - 7.2 / 12.9 / 5.0 ps
     - 10.8 ps for one switch at ss_cold, 20 uA a switch, 0.2 mA from each input pin, a new bias
       port; the sink's output resistance moves the shift by 66 mV over the range
   * - 3. No series switch: each preamp calibrated through a second pair on each side whose tail
       takes the current in calibration
     - not measured with real gates (about 8 to 12 ps estimated)
     - 4.0 / 2.7 / 4.5 ps
     - the calibrated pairs are not the signal pairs: 16 fixed-seed samples at tt left 4.6 mV rms
       (worst 9.2 mV) between them, against the 6 mV residual offset limit

A fourth change reached the product: one thick-oxide nfet_g5v0d10v5 a side on a gate pumped to about
twice VDDA (section 1.6), with the calibration gates unchanged. At W 40 um and L 0.5 um each switch
loaded its input with about 85 fF whatever the level, and the differential delay change was 9.6,
9.3 and 8.0 ps at tt, ss_cold and ff_hot. The final circuit has W 60 um and the preamps' input
neutralising capacitors (section 7.2), which take out the input pairs' Miller charge. Its series
gate is 60, 80 and 57 ohm at worst over 0.75 to 1.25 V, one switch's delay changes by 1.5, 3.7 and
0.95 ps, the shared delay by 0.36, 1.8 and 0.61 ps, and the differential delay by 4.7, 2.4 and 5.5 ps
at tt, ss_cold and ff_hot (``signoff sim signoff/flash.toml input_switch --corner tt,ss_cold,ff_hot``,
schematic), so every row is met. At the crossed corner ff, 85 C and 1.62 V the differential figure is
27.5 ps (Flash5 corner sweeps), against 23.4 ps before the input capacitors; it stays in
signoff/pending.

7. Near-Nyquist record
======================

7.1 Loss by mechanism
---------------------

The power bench converts the 128-sample record of 61 cycles (95.3125 MHz, 0.48 V, -0.4 dBFS) with
every preamp on code 8. On the first cut with P3 as a schematic it read 27.9 dB at tt and 27.1 dB at
ss_cold, where an ideal quantiser on the same sampling instants reads 31.7 dB. Each mechanism was
traced by running the record (benches/blocks/trace.sp, read by ``python3 -m flash5.trace``) on a
copy of the tree in which that block was replaced, at tt and ss_cold: 1 ohm resistors for the input
switches, REFP and REFN buffered from their ladder taps by ideal voltage followers, the comparator
clock held low with each comparator's decision taken as the sign of its input at the sampling edge,
and the CLKC strap's resistance added. The error at the comparator inputs is referred to the input
at the record's peak slope of 0.29 V/ns. The table below gives each mechanism's error and the SNDR
with that mechanism removed.

.. list-table::
   :header-rows: 1
   :widths: 24 40 18 18

   * - mechanism
     - error at the comparator inputs, tt / ss_cold
     - SNDR without it, tt
     - SNDR without it, ss_cold
   * - none removed
     - record amplitude 12.9 / 12.2 of 15.36 LSB, HD3 -32.3 / -31.9 dBc
     - 27.9 dB
     - 27.1 dB
   * - input switches and the 50 ohm sources
     - input gain 0.950 / 0.952 (0.77 LSB at full scale), delay 455 / 445 ps, differential delay
       change 43 / 91 ps, 0.40 / 0.84 LSB at the peak slope
     - 28.2 dB
     - 27.8 dB
   * - REFP and REFN, tap and tap gate kicked through the reference devices
     - 0.34 to 0.66 / 0.78 to 0.94 LSB at the tone's frequency, largest mid-ladder
     - 28.6 dB
     - 28.3 dB
   * - comparator kick-back and clocked input load
     - network gain 0.838 / 0.801 with the clock running against 0.886 / 0.861 held, 0.74 / 0.92
       LSB at full scale
     - 29.6 dB
     - 28.5 dB
   * - preamps and strings under overdrive
     - gain 0.933 / 0.904 after the input path (1.0 / 1.5 LSB at full scale), up to 0.3 / 0.4 LSB
       between rising and falling crossings
     - not removable alone
     - not removable alone
   * - comparator clock skew along the column
     - 1.4 ps at the ends of the strap from its Elmore delay, 0.013 LSB
     - 27.9 dB
     - 27.1 dB

The largest mechanism is the comparators' kick-back and clocked load at tt (1.7 dB) and at ss_cold
(1.4 dB), where the references follow closely (1.3 dB). The input switches take 0.4 and 0.7 dB.
What remains between the clock-held case and the ideal quantiser, 2.1 dB at tt and 3.2 dB at
ss_cold, is the network's bandwidth, which also sets how much the comparators' kick-back costs.

7.2 Mends
---------

The changes were made one at a time on the same copy of the tree and the record run at tt and
ss_cold (P3 schematic, codes at 8, the trace deck). The table below gives the record's SNDR,
amplitude and third harmonic after each step.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - step
     - tt
     - ss_cold
   * - first cut
     - 27.9 dB, 12.9 LSB, -32.3 dBc
     - 27.1 dB, 12.2 LSB, -31.9 dBc
   * - neutralising capacitors on REFP and REFN
     - 28.6 dB, 13.0 LSB, -36.2 dBc
     - 28.5 dB, 12.6 LSB, -35.0 dBc
   * - ladder at a quarter of its resistance, tap gates doubled
     - 28.4 dB, 13.1 LSB, -36.2 dBc
     - 28.6 dB, 12.8 LSB, -35.7 dBc
   * - thick-oxide series switches on the pumped gate
     - 29.5 dB, 13.8 LSB, -36.5 dBc
     - 28.6 dB, 13.4 LSB, -35.9 dBc
   * - network at half the impedance, CLKC strap
     - 30.4 dB, 15.1 LSB, -52.2 dBc
     - 30.5 dB, 14.8 LSB, -42.4 dBc
   * - final sizes: pairs of 72 um by 0.30 um, 30 fF on the references, 16 fF on the inputs,
       series gates of 60 um
     - 30.4 dB, 15.0 LSB, -59.3 dBc
     - 30.8 dB, 14.8 LSB, -46.6 dBc

The neutralising capacitors took the references' motion from 0.34 to 0.66 LSB down to 0.19 to 0.24
LSB at tt, and the stiffer ladder and tap gates to 0.09 to 0.12 LSB. The final sizes came from
their own checks. At L 0.25 um the lvt pairs' threshold is higher, and the tail node fell to 0.11 V
at a 0.75 V input at ss_cold (benches/blocks/preamp_headroom.sp), so the pairs are 72 um by 0.30 um,
0.136 V. The references' neutralising capacitor was sized for the least disturbance at the moment
each preamp balances, 30 fF for these pairs. The capacitors from each input to the opposite output
take out the input pairs' Miller charge, whose change with the level moved the input delay, and
the 60 um series gates halve what is left of the switch's share. On the final circuit (run on ff_hot
as well) the record reads 30.4, 30.8 and 30.6 dB at tt, ss_cold and ff_hot. The references still
move by 0.22, 0.37 and 0.18 LSB at their preamp's balance, above the plan's 0.1 LSB. The largest
moves come on the falling crossings of P1 and P2 and the rising crossings of P5 and P6. P1 and P6
sit on the same two ladder taps, as do P2 and P5, and the cause was not traced further. The pumped switches raised the
input gain from 0.950 to 0.996. Halving R_L and the strings raised the network gain at the
comparator inputs from 0.89 to 0.95 at tt. A fifth step, comparator input pairs of 5 um in place
of 8 um, gave 30.6 and 30.4 dB and was not taken, because the comparators' offset already uses the
DNL budget of 1.5 mV referred at the worst corner.

7.4 The record in the sign-off configuration
--------------------------------------------

The power bench converts the same record on the whole converter with the logic co-simulated. Each
run below went through ``signoff sim`` on a copy of the tree with the change named (power bench,
``--corner tt`` unless named).

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - case
     - tt
     - ss_cold
     - ff_hot
   * - P3 schematic, the first array cut's extracted loads on every slice (CI run of the redesign)
     - 29.61 dB
     - 29.61 to 30.15 dB over the three corners
     -
   * - P3 schematic, the final array cell's extracted loads
     - 29.61 dB, 14.93 LSB, -42.4 dBc
     -
     -
   * - the same, all eight comparator inputs at 6.2 fF of wiring
     - 30.08 dB, 14.94 LSB, -46.1 dBc
     -
     -
   * - the same as the second case, the preamp outputs at 23 fF in place of 41 fF
     - 29.54 dB, 14.96 LSB, -50.1 dBc
     -
     -
   * - P3 drawn, direct taps' resistors at 18.5 kohm (L 36.32 um)
     - 29.58 dB, 14.93 LSB, -46.3 dBc
     - 30.26 dB, 14.66 LSB, -63.4 dBc
     - 29.70 dB, 15.11 LSB, -45.1 dBc
   * - P3 schematic, direct taps' resistors at L 34.5 / 32.7 / 30.9 / 29.1 um
     - 29.92 / 30.24 / 30.25 / 30.22 dB
     - 30.47 dB at 32.7 um
     - 30.47 dB at 32.7 um
   * - P3 drawn, direct taps' resistors at 15.7 kohm (L 30.9 um), the product
     - 30.16 dB, 14.96 LSB, -50.0 dBc
     - 30.30 dB, 14.72 LSB, -53.6 dBc
     - 30.37 dB, 15.12 LSB, -45.6 dBc

The drawn slice's comparator 0 sat about 20 um below its direct tap, so its inputs carried 8.5 fF of
wiring where the interpolated taps' comparators carry 6.2 to 7.0 fF, and the direct tap lagged. With
every comparator input at the same wiring the record gained 0.5 dB, while the preamp outputs' extra
wiring cost nothing. The direct taps' delay-matching resistors were therefore set again for the
drawn wiring. The record is flat from L 32.7 to 29.1 um, and 30.9 um was taken from the middle of
that range; the shorter resistor leaves comparator 0 about 25 um below its tap, with 9.0 fF on its
inputs. On the product the record reads 30.16, 30.30 and 30.37 dB at tt, ss_cold and ff_hot, at least
1.1 dB above the 29.0 dB that calibration and mismatch are to leave room for, and the fitted
amplitude gives a converter gain of 0.974, 0.958 and 0.985 against the plan's 0.95 at tt and 0.92 at
ss_cold. HD3 is -50.0, -53.6 and -45.6 dBc against the plan's -42 dBc, and HD2 of -51.3, -47.6 and
-47.2 dBc is now of the same order; the source of the second harmonic was not traced. The model's
SNDR fell from 31.5 to 31.7 dB to 30.8 to 31.3 dB with this change, because its network decks still
carry estimated loads in place of the drawn slice's wiring, so in the model the direct taps now lead.

Against the plan's budgets for this record (architecture, section 8) the product stands as below.

.. list-table::
   :header-rows: 1
   :widths: 34 16 30 20

   * - budget item
     - target
     - product
     - run
   * - converter gain at 95 MHz
     - 0.95 at tt, 0.92 at ss_cold
     - 0.974 at tt, 0.958 at ss_cold, met
     - power bench, CI, P3 drawn
   * - of which the input path, and the network, at tt
     - 0.98 and 0.97
     - 0.996 and 0.95; the network misses its share and the input path makes it up
     - trace deck, P3 schematic (section 7.2)
   * - third harmonic
     - -42 dBc or less
     - -50.0, -53.6, -45.6 dBc, met
     - power bench, CI
   * - differential input delay change over the range
     - 10 ps
     - 4.7, 2.4, 5.5 ps, met; 27.5 ps at ff, 85 C, 1.62 V (pending)
     - input_switch bench, CI; crossed sweep
   * - REFP and REFN time constant at ss_cold, routed logic delay 3.7 ns
     - 1.3 ns or less
     - 1.28 ns (1.10 ns at tt, 0.85 ns at ff_hot), met
     - tap_select bench, CI: 3.36 mV left 5 ns before the decision and 0.068 mV at it
   * - reference disturbance at the decision
     - 0.1 LSB
     - 0.22, 0.37, 0.18 LSB, missed
     - trace runs, P3 schematic (section 7.2)
   * - comparator clock skew along the column
     - 10 ps
     - 1.4 ps from the strap's Elmore delay, met
     - section 7.1
   * - transistor SNDR of the record
     - 29.5 dB aim, 29.0 dB exit, 28 dB row
     - 30.16, 30.30, 30.37 dB, met
     - power bench, CI, P3 drawn
   * - calibration's worst residual, 3 CI samples at tt
     - 4.5 mV
     - 4.5, 6.0, 4.5 mV, missed in sample 2
     - calibration bench, CI (section 3)
   * - calibration-mode against normal-mode offset at P0 and P7
     - 0.5 mV
     - at least 2.1 mV in sample 2, missed
     - calibration bench, CI
   * - current through a via of the preamp's path, ff_hot
     - half the kit's limit
     - at most 0.39 of it
     - cuts counted in the drawn slice (section 1.4)
   * - extracted imbalance of a differential node
     - 0.5 fF
     - 0.30 fF at most, met
     - slice configuration, CI
   * - CI on 8 cores
     - 80 min
     - 79.5 min
     - clean-clone CI run of the array cell

The series gates' drive, pumped to about twice VDDA, rises with the supply rather than standing
apart from it; the gate resistance stays within 49 to 86 ohm over the locked and crossed corners
(input_switch bench). The model's budget items belong to the model's
next step and were not run.

7.3 Power
---------

The power at tt rose from 11.3 mW in the first cut to 16.8 mW in the product (power bench, P3
drawn, CI run), 15.6 mW of analog core and 1.23 mW of logic, so 8.2 mW of the 25 mW limit is left;
at ff_hot it is 23.2 mW. On the way it read 17.4 mW on the trace copy with P3 as a schematic. The
table below gives what each part bought on the record. A change of 0.2 dB lies within the scatter that a changed decision or
two gives a 128-sample record.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - part
     - power at tt
     - SNDR, tt
     - SNDR, ss_cold
   * - preamps at twice the current (ten of them)
     - +5.7 mW
     - +0.9 dB
     - +1.9 dB
   * - pump of the series gates
     - +0.16 mW
     - +1.1 dB
     - +0.0 dB
   * - ladder at four times the current
     - +0.06 mW
     - -0.2 dB
     - +0.1 dB
   * - neutralising capacitors
     - none
     - +0.7 dB
     - +1.4 dB
