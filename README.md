# Flash5: 5-bit 200 MS/s flash ADC on SKY130

Flash5 is a 5-bit, 200 MS/s flash ADC macro for the receive equaliser of an optical-link chip. It
converts a 1.0 Vpp differential input around 1.0 V (1 LSB = 31.25 mV) from a 1.8 V supply. Eight
4-input preamps, each on its own trimmed reference, feed 31 StrongARM comparators through resistive
interpolation by 4. After reset a calibration sequencer trims every preamp's reference taps by a
binary search on its own comparator, and a voting encoder turns the thermometer code into binary.
The macro powers down between bursts and keeps its trim codes.

Every block exists as transistors, and the logic runs in ngspice through d_cosim. The interior slice
(preamp, tap select, input switch, interpolation string and four comparators) is drawn in Magic as
an array cell and extracted with capacitance only; P3, under the mid-scale code, simulates that
extracted netlist in every bench of the whole converter, the other interior slices carry its
extracted wire loads, and the other blocks are schematics. The series input switches are
thick-oxide devices whose gate a charge pump (boost) holds at about twice the supply.
Six benches simulate the whole converter: converter (calibration and a full-scale ramp), ripple,
powerdown, powerdown_cal, power (the near-Nyquist record) and calibration (mismatch). CI runs each of them at every corner of its rows.
The long records, a near-Nyquist spectrum and DNL, come from a Python model whose parameters are
simulated from the blocks at each corner and mismatch sample. The Flash5 datasheet (doc/) gives the
ports, operation and characteristics.

## 1. Block diagram

```
 VINP/VINN --> input switches --+--> P0 --4R--> P1 --4R--> ... --> P7 --2R--> Dtop
                cal taps -------+    ^ REFP/REFN   |  taps          |
 VREFH/VREFL --> ladder (128 x LSB/8) --> 2 x 16 TG per P, one-hot  v
 Dbot --2R--> P0                        31 comparators (StrongARM + SR) <-- clock driver <-- CLK
 IBIAS --> bias --> gain loop (replica P) --> VTAIL of all P        |
                                                                    v
 PD, RST_N --> flash_logic: sequencer, trim registers, decoders (SEL 8 x 16, CAL), encoder --> CODE[4:0]
                    \--> CORE_PD to bias, gain loop, preamps, ladder and clock driver
```

## 2. Results

The table below follows the characteristics of the Flash5 datasheet, section 5, and gives each
figure with the bench that made it, its corner and its source: the schematic, the schematic with P3
as the extracted slice (capacitance only, "P3 drawn"), the drawn slice alone, the Python model on
block parameters simulated at that corner and sample, or the routed logic. Every figure comes from
the CI run (`.ci/run` on a clean clone) of the commit that redrew the slice as an array cell for the
near-Nyquist redesign. Rows still unmet are listed in signoff/pending.

| figure | limit | tt | ss_cold | ff_hot | bench | source |
|---|---|---|---|---|---|---|
| largest code error on the ramp | 1 LSB max | 0.19 LSB | 0.19 LSB | 0.19 LSB | converter | P3 drawn |
| stored codes without mismatch | 8 (own row) | all 8 | all 8 | all 8 | converter | P3 drawn |
| calibration done after reset release | 100 clocks (plan) | 448 ns, 86 clocks | 450 ns | 447 ns | converter | P3 drawn |
| residual preamp offset, 3 samples | 6 mV max | 4.5, 6.0, 4.5 mV | | | calibration | P3 drawn |
| preamp offset before trim, 3 samples | reported | 4.5, 6.0, 4.5 mV | | | calibration | P3 drawn |
| ripple code shift, mid and quarter scale | 1 LSB max | 0 LSB | 0 LSB | 0 LSB | ripple | P3 drawn |
| first code within 1 LSB after power-down release | 150 ns max | 33.6 ns | 38.6 ns | 33.6 ns | powerdown | P3 drawn |
| power-down current, logic leakage included | 5 uA max at ff_hot | 0.16 uA | 0.15 uA | 3.39 uA | powerdown | P3 drawn |
| power-down current change over two 40 ns windows | 10 % max (own row) | 5.4 % | 4.6 % | 1.5 % | powerdown | P3 drawn |
| recovery after PD raised in the calibration | 150 ns max (own row) | 33.6 ns | | | powerdown_cal | P3 drawn |
| core powered until CAL_DONE, PD raised in the calibration | yes (own row) | yes | | | powerdown_cal | P3 drawn |
| gain loop phase margin | 45 deg min | 59.1 deg | 74.1 deg | 56.9 deg | gain_loop | schematic |
| gain loop start-up, worse rail | 100 ns max | 80.7 ns | 78.3 ns | 82.7 ns | gain_loop | schematic |
| settled preamp gain | 3.6 to 4.4 (own row) | 3.95 | 4.04 | 3.96 | gain_loop | schematic |
| settled gain, 5 mismatch samples | 3.6 to 4.4 (own row) | | 3.77 to 4.09 | | gain_loop | schematic |
| comparator offset, referred, sigma of 20 | 3 mV max | 1.34 mV | | | comparator | P3 drawn |
| decision delay of P3's comparator at 1 mV | 2.5 ns max (own row) | 0.52 ns | 0.84 ns | 0.40 ns | slice | drawn slice |
| trim step error at the decision, routed logic's output delay | 0.5 mV max (own row) | 0.0038 mV | 0.068 mV | 0.0004 mV | tap_select | schematic |
| input switch resistance | 300 ohm max (own row) | 60.1 ohm | 80.4 ohm | 57.2 ohm | input_switch | schematic |
| input switch delay change | 10 ps max (own row) | 1.5 ps | 3.7 ps | 0.95 ps | input_switch | schematic |
| delay change, 10 switches on 50 ohm | 10 ps max (own row) | 0.36 ps | 1.8 ps | 0.61 ps | input_switch | schematic |
| differential delay change, converter's input load | 10 ps max (own row) | 4.7 ps | 2.4 ps | 5.5 ps | input_switch | schematic |
| switch gate VGATE above 2 VDDA - 0.15 V | 0 mV min (own row) | 51 mV | 65 mV | 32 mV | boost | schematic |
| VGATE at 90 % after power-on | 100 ns max (own row) | 61 ns | 88 ns | 51 ns | boost | schematic |
| VGATE in calibration mode | 0.1 V max (own row) | 0.05 mV | 0.04 mV | 0.05 mV | boost | schematic |
| VGATE at 90 % after calibration mode ends | 50 ns max (own row) | 28 ns | 38 ns | 26 ns | boost | schematic |
| VGATE at 90 % after power-down ends | 50 ns max (own row) | 29 ns | 42 ns | 25 ns | boost | schematic |
| power at 200 MS/s | 25 mW max | 16.8 mW | | | power | P3 drawn |
| transistor SNDR, 128-sample record at 95.3 MHz, -0.4 dBFS, codes at 8 | 28 dB min (own row), stretch 29.5 | 30.16 dB | 30.30 dB | 30.37 dB | power | P3 drawn |
| same record: fitted amplitude of 15.36 LSB, HD2, HD3 | reported | 14.96 LSB, -51.3, -50.0 dBc | 14.72 LSB, -47.6, -53.6 dBc | 15.12 LSB, -47.2, -45.6 dBc | power | P3 drawn |
| slice area | reported | 8,764 um2 | | | slice | drawn slice |
| SNDR after calibration, 99.56 MHz, 3 samples | 28 dB min (stretch 29.5) | 31.01 to 31.17 dB | 30.83 to 30.99 dB | 31.11 to 31.28 dB | model | model |
| largest DNL after calibration, 3 samples | 0.5 LSB max | 0.14 to 0.22 LSB | 0.15 to 0.21 LSB | 0.14 to 0.31 LSB | model | model |
| stored codes unlike those of a sweep of every tap | reported | 1, 2, 2 | 1, 2, 2 | 2, 2, 1 | model | model |
| model transition levels against the core's sweep | 0.25 LSB max | 0.0066 LSB | | | agreement | P3 drawn |
| worst setup slack, ss_n40C_1v60, 5 % derate | 0 ns min | 0.341 ns | | | flow | routed logic |
| worst hold slack, ff_n40C_1v95, 5 % derate | 0 ns min | 0.157 ns | | | flow | routed logic |
| violations after detailed routing | 0 max | 0 | | | flow | routed logic |
| logic bench failures | 0 | 0 | | | logic | Icarus |
| logic outputs unknown after reset | 0 | 0 | | | logic | Icarus |

Rows marked "own row" are the project's own checks of the design review's cases. "P3 drawn" means
the whole converter with P3 simulated as the extracted slice and every other block as a schematic;
the other interior slices carry the extracted slice's wire capacitance lumped on their nets. At
ff_hot the power-down current is 0.59 uA of analog core and 2.80 uA of logic leakage from OpenSTA.
The calibration figures are those of the three fixed-seed samples of the CI run. In sample 2, P0 and P7,
beside the two dummies, keep code 8 although their normal-mode offsets of +6.0 and -6.0 mV ask for
the next code, so their residuals lie at the 6 mV limit: their search sees each offset at least
2.1 mV nearer zero than normal operation does. The power bench converts 128 samples of a 0.48 V tone of 61
cycles (95.3125 MHz) with every preamp on the reset code 8, where an ideal quantiser on the same
sampling instants reads 31.7 dB; its 16.8 mW at tt is 15.6 mW of analog core from ngspice and
1.23 mW of logic from OpenSTA.

The model's SNDR near Nyquist does not follow the transistors yet: its network decks take
small-signal delays with estimated wire loads, and where the transistor record reads 30.16 dB at tt
the model reads 31.0 to 31.2 dB on its own record. The model's own calibration stores a code one
step from its own sweep's choice on one or two of P0 to P2 in every sample (Flash5 design notes,
section 5).

Outside CI, `make crossed` and `make mismatch` run the crossed corners and the calibration and gain
loop mismatch at the other corners; their results are in Flash5 corner sweeps.

## 3. Use

The project needs these tools on the PATH: `signoff`, ngspice 45 (with d_cosim and vlnggen),
xschem, Magic, KLayout's Python module, Verilator, Yosys, OpenSTA (`sta`), OpenROAD with the
OpenROAD flow scripts under `FLOW_HOME`, Icarus Verilog, and the SKY130 kit under `PDK_ROOT`.
`signoff` is the project's sign-off command. Its last line is the verdict, and only SIGNOFF PASS is
signed off. SIGNOFF OPEN means that everything that failed is on signoff/pending.

Two commands do all the set-up on a fresh machine. The first runs the whole converter at the
typical corner and prints its codes and figures. The second runs what continuous integration runs:
the unit tests and `signoff run` on every configuration in signoff/.

| command | what it does | time on 8 cores |
|---|---|---|
| `make converter` | set-up, build, converter bench at tt | about 27 minutes |
| `make ci` | set-up, build, unit tests, sign-off | see the simulation budget |
| `make -j 2 crossed`, `make mismatch` | crossed corners, and mismatch beyond CI, tables in build/sweeps | about 130 and 140 minutes of CPU |
| `make flow` | the logic through OpenROAD into build/flow, its slacks and violations | about 5 minutes on one core |
| `make plots` | the datasheet's curves in doc/ from the runs of the last sign-off | seconds |

`make converter CORNER=ss_cold` runs another corner. `make netlists`, `make cosim`, `make logic` and
`make layout` build the xschem netlists, the co-simulation library, the synthesised logic and the
slice's GDS into build/, and `make layout-plot` draws doc/slice_layout.png from that GDS.

The Python scripts use numpy, and the datasheet's curves matplotlib, both served by PyPI. scipy,
which the specification names, is not imported by any script.

## 4. Interfaces

The analog core and the logic meet at these ports.

| port | direction | meaning |
|---|---|---|
| VINP, VINN | in | differential input, 0.75 to 1.25 V each |
| VREFH, VREFL | in | ladder ends, 1.25 V and 0.75 V |
| IBIAS | in | 20 uA bias current, opened in power-down |
| CLK | in | 200 MHz sampling clock |
| PD | in | power-down, high active |
| RST_N | in | reset of the logic, low active |
| CAL_START | in | a rising edge starts a calibration; high at reset release counts |
| CODE[4:0] | out | binary output code |
| CAL_DONE | out | calibration finished |
| TRIM[31:0] | out | stored trim codes, 4 bits a preamp, P0 in bits 3 to 0 |

A comparator decides at rising CLK edge k. The logic captures its thermometer code at edge k+1
and puts the binary code out at edge k+2, after the logic's output delay. The latency is therefore
two clock cycles.

Calibration takes 24 cycles of bias wait once the start request has passed its synchroniser, 8
cycles for the calibration inputs to settle and 48 cycles of search (2 passes, 2 groups of four
preamps, 4 bits, 3 cycles a bit). CAL_DONE rises 86 cycles after reset release. A trial code written
at edge k is decided by the comparator at edge k+2 and read from its SR latch at edge k+3. PD raised
during a calibration, or high at reset release, takes effect when the calibration ends, so the core's
power-down (CORE_PD) comes from the logic. Reset during a calibration aborts it, and the whole
calibration runs again after release. PD after calibration keeps the codes.

## 5. Repository

| folder | contents |
|---|---|
| cells/ | xschem leaf cells |
| spice/ | hand-written levels above them, and the logic's co-simulation wrapper |
| rtl/, cosim/ | SystemVerilog logic and its Verilator wrapper |
| flow/ | Yosys synthesis, OpenSTA leakage and power scripts, and the logic's OpenROAD flow |
| benches/ | ngspice benches of the sign-off configuration; benches/logic/ holds the logic's Icarus bench, benches/model/ the model's block decks and benches/blocks/ the design benches |
| flash5/ | Python measurement scripts of the benches, the converter's model and the datasheet's curves |
| signoff/ | sign-off configuration, locked limits and the list of open items |
| tests/ | unit tests, their cases, and planted faults |
| layout/ | Magic script of the interior slice and the script of its picture |
| doc/ | datasheet and its curves, design notes, design review, simulation budget, corner sweeps |
