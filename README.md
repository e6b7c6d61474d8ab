# Flash5: 5-bit 200 MS/s flash ADC on SKY130

Flash5 is a 5-bit, 200 MS/s flash ADC macro for the receive equaliser of an optical-link chip. It
converts a 1.0 Vpp differential input around 1.0 V (1 LSB = 31.25 mV) from a 1.8 V supply. Eight
4-input preamps, each on its own trimmed reference, feed 31 StrongARM comparators through resistive
interpolation by 4. After reset a calibration sequencer trims every preamp's reference taps by a
binary search on its own comparator, and a voting encoder turns the thermometer code into binary.
The macro powers down between bursts and keeps its trim codes.

Every block exists as transistors, and the logic runs in ngspice through d_cosim. The interior slice
(preamp, tap select, input switch, interpolation string and four comparators) is drawn in Magic and
extracted with capacitance only; P3, under the mid-scale code, simulates that extracted netlist in
every bench of the whole converter, and the other blocks are schematics with estimated wire loads.
Four benches simulate the whole converter: converter (calibration and a full-scale ramp), ripple,
powerdown and calibration (mismatch). CI runs each of them at every corner of its rows.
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
the CI run (`.ci/run` on a clean clone) of the commit that added the model, the flow and the
datasheet, in which the co-simulated logic has the routed logic's output delays. Rows still unmet are
listed in signoff/pending.

| figure | limit | tt | ss_cold | ff_hot | bench | source |
|---|---|---|---|---|---|---|
| largest code error on the ramp | 1 LSB max | 0.19 LSB | 0.19 LSB | 0.19 LSB | converter | P3 drawn |
| stored codes without mismatch | 8 (own row) | all 8 | all 8 | all 8 | converter | P3 drawn |
| calibration done after reset release | 100 clocks (plan) | 448 ns, 86 clocks | 450 ns | 447 ns | converter | P3 drawn |
| residual preamp offset, 3 samples | 6 mV max | 4.5, 4.5, 6.0 mV | | | calibration | P3 drawn |
| preamp offset before trim, 3 samples | reported | 6.3, 4.8, 6.3 mV | | | calibration | P3 drawn |
| ripple code shift, mid and quarter scale | 1 LSB max | 0 LSB | 0 LSB | 0 LSB | ripple | P3 drawn |
| first code within 1 LSB after power-down release | 150 ns max | 38.6 ns | 43.6 ns | 33.6 ns | powerdown | P3 drawn |
| power-down current, logic leakage included | 5 uA max at ff_hot | 0.086 uA | 0.090 uA | 3.30 uA | powerdown | P3 drawn |
| power-down current change over two 40 ns windows | 10 % max (own row) | 5.5 % | 5.8 % | 1.1 % | powerdown | P3 drawn |
| recovery after PD raised in the calibration | 150 ns max (own row) | 38.6 ns | | | powerdown_cal | P3 drawn |
| core powered until CAL_DONE, PD raised in the calibration | yes (own row) | yes | | | powerdown_cal | P3 drawn |
| gain loop phase margin | 45 deg min | 60.8 deg | 75.7 deg | 58.1 deg | gain_loop | schematic |
| gain loop start-up, worse rail | 100 ns max | 76.0 ns | 69.6 ns | 66.9 ns | gain_loop | schematic |
| settled preamp gain | 3.6 to 4.4 (own row) | 3.95 | 4.04 | 3.96 | gain_loop | schematic |
| settled gain, 5 mismatch samples | 3.6 to 4.4 (own row) | | 3.78 to 4.10 | | gain_loop | schematic |
| comparator offset, referred, sigma of 20 | 3 mV max | 0.92 mV | | | comparator | P3 drawn |
| decision delay of P3's comparator at 1 mV | 2.5 ns max (own row) | 0.60 ns | 0.94 ns | 0.44 ns | slice | drawn slice |
| trim step error at the decision, routed logic's output delay | 0.5 mV max (own row) | 0.041 mV | 0.243 mV | 0.012 mV | tap_select | schematic |
| input switch resistance | 300 ohm max (own row) | 74.6 ohm | 185 ohm | 50.0 ohm | input_switch | schematic |
| input switch delay change | 10 ps max (own row) | 4.8 ps | 8.4 ps | 3.2 ps | input_switch | schematic |
| delay change, 10 switches on 50 ohm | 10 ps max (own row) | 101 ps, unmet | 210 ps, unmet | 39.6 ps, unmet | input_switch | schematic |
| differential delay change, converter's input load | 10 ps max (own row) | 43 ps, unmet | 92 ps, unmet | 13.5 ps, unmet | input_switch | schematic |
| power at 200 MS/s | 25 mW max | 11.3 mW | | | power | P3 drawn |
| transistor SNDR, 93.75 MHz, codes at 8 | reported | 27.4 dB | | | power | P3 drawn |
| transistor SNDR, 6.25 MHz, codes at 8 | reported | 31.6 dB | | | power | P3 drawn |
| model SNDR on the power bench's case, 93.75 and 6.25 MHz | reported | 33.2, 32.4 dB | | | model, outside CI | model |
| slice area | reported | 8,341 um2 | | | slice | drawn slice |
| SNDR after calibration, 99.56 MHz, 3 samples | 28 dB min (stretch 29.5) | 31.24 to 31.44 dB | 30.79 to 31.15 dB | 31.37 to 31.47 dB | model | model |
| largest DNL after calibration, 3 samples | 0.5 LSB max | 0.21 to 0.27 LSB | 0.19 to 0.26 LSB | 0.20 to 0.26 LSB | model | model |
| stored codes unlike those of a sweep of every tap | reported | 0 | 0 | 0 | model | model |
| model transition levels against the core's sweep | 0.25 LSB max | 0.045 LSB | | | agreement | P3 drawn |
| worst setup slack, ss_n40C_1v60, 5 % derate | 0 ns min | 0.341 ns | | | flow | routed logic |
| worst hold slack, ff_n40C_1v95, 5 % derate | 0 ns min | 0.157 ns | | | flow | routed logic |
| violations after detailed routing | 0 max | 0 | | | flow | routed logic |
| logic bench failures | 0 | 0 | | | logic | Icarus |
| logic outputs unknown after reset | 0 | 0 | | | logic | Icarus |

Rows marked "own row" are the project's own checks of the design review's cases. "P3 drawn" means
the whole converter with P3 simulated as the extracted slice and every other block as a schematic;
the other interior slices carry the extracted slice's wire capacitance lumped on their nets. At
ff_hot the power-down current is 0.54 uA of analog core and 2.80 uA of logic leakage from OpenSTA,
after every pfet_01v8 was given L 0.18 um. The calibration figures are those of the three
fixed-seed samples of the CI run. In sample 3, P0 stores code 9 where its normal-mode offset of
-1.8 mV asks for 8, so its residual is 6.0 mV, at the limit: the search saw its offset at least
2.1 mV further out than normal operation does. The power bench converts a 93.75 MHz and then a
6.25 MHz tone of 32 samples each with every preamp on the reset code 8, and its 11.3 mW is 10.1 mW
of analog core from ngspice and 1.15 mW of logic from OpenSTA. Both tones sample the same 32 phases
of a sine, and a 32-sample record of an ideal 5-bit quantiser ranges from 29.7 to 34.5 dB with the
phase, so the two SNDR figures differ by more than the converter's dynamic error alone.

The power-down current's change between its last two windows was 10.2 % at ss_cold with 600 ns of
power-down, over the 10 % of its own row, as the floating preamp tail nodes still charged. The
powerdown bench now holds power-down for 800 ns. The recovery at tt moved from 33.6 to 38.6 ns when
the co-simulated logic took the routed logic's output delay of 1.7 ns in place of 1.1 ns.

The model's SNDR near Nyquist is an upper bound. On the power bench's own case (codes at 8, a
32-sample record) it reads 33.2 dB at 93.75 MHz where the transistors give 27.4 dB, 2.3 dB below
any sampling phase of an ideal quantiser, so the transistor converter has a dynamic error near
Nyquist that the model does not carry (Flash5 design notes, section 5).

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
| `make converter` | set-up, build, converter bench at tt | about 20 minutes |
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
