# Flash5: 5-bit 200 MS/s flash ADC on SKY130

Flash5 is a 5-bit, 200 MS/s flash ADC macro for the receive equaliser of an optical-link chip. It
converts a 1.0 Vpp differential input around 1.0 V (1 LSB = 31.25 mV) from a 1.8 V supply. Eight
4-input preamps, each on its own trimmed reference, feed 31 StrongARM comparators through resistive
interpolation by 4. After reset a calibration sequencer trims every preamp's reference taps by a
binary search on its own comparator, and a voting encoder turns the thermometer code into binary.
The macro powers down between bursts and keeps its trim codes.

Every block exists as transistors on the schematic with estimated wire loads, and the logic runs in
ngspice through d_cosim. No block is drawn yet. Four benches simulate the whole converter: converter
(calibration and a full-scale ramp), ripple, powerdown and calibration (mismatch). CI runs each of
them at every corner of its rows.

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

The table below gives each figure with the bench that made it and its corner. Every figure comes
from the schematic with estimated wire loads, since no layout exists yet, and from one run of that
bench through `signoff sim` or from the whole CI run (`.ci/run` on a clean clone) in this stage,
which gave the same figures where both ran. Rows still unmet are listed in signoff/pending.

| figure | limit | tt | ss_cold | ff_hot | bench |
|---|---|---|---|---|---|
| largest code error on the ramp | 1 LSB max | 0.19 LSB | 0.19 LSB | 0.19 LSB | converter |
| stored codes without mismatch | 8 (own row) | all 8 | all 8 | all 8 | converter |
| calibration done after reset release | 100 clocks (plan) | 447 ns, 86 clocks | 449 ns | 447 ns | converter |
| residual preamp offset, 3 samples | 6 mV max | 4.5, 4.5, 1.5 mV | | | calibration |
| preamp offset before trim, 3 samples | reported | 4.5, 4.5, 6.3 mV | | | calibration |
| ripple code shift, mid and quarter scale | 1 LSB max | 0 LSB | 0 LSB | 0 LSB | ripple |
| first code within 1 LSB after power-down release | 150 ns max | 33.6 ns | 38.6 ns | 28.6 ns | powerdown |
| power-down current, logic leakage included | 5 uA max at ff_hot | 0.17 uA | 0.11 uA | 17.4 uA, unmet | powerdown |
| power-down current change over two 40 ns windows | 10 % max (own row) | 5.2 % | 9.2 % | 0.07 % | powerdown |
| recovery after PD raised in the calibration | 150 ns max (own row) | 33.6 ns | | | powerdown_cal |
| core powered until CAL_DONE, PD raised in the calibration | yes (own row) | yes | | | powerdown_cal |
| gain loop phase margin | 45 deg min | 60.1 deg | 72.5 deg | 58.0 deg | gain_loop |
| gain loop start-up, worse rail | 100 ns max | 78.3 ns | 73.1 ns | 67.5 ns | gain_loop |
| settled preamp gain | 3.6 to 4.4 (own row) | 3.96 | 4.09 | 3.97 | gain_loop |
| settled gain, 5 mismatch samples | 3.6 to 4.4 (own row) | | 3.81 to 4.15 | | gain_loop |
| comparator offset, referred, sigma of 20 | 3 mV max | 1.64 mV | | | comparator |
| trim step error at the decision | 0.5 mV max (own row) | 0.032 mV | 0.155 mV | 0.0099 mV | tap_select |
| input switch resistance | 300 ohm max (own row) | 74.6 ohm | 185 ohm | 50.0 ohm | input_switch |
| input switch delay change | 10 ps max (own row) | 4.8 ps | 8.4 ps | 3.2 ps | input_switch |
| delay change, 10 switches on 50 ohm | 10 ps max (own row) | 101 ps, unmet | 210 ps, unmet | 39.6 ps, unmet | input_switch |
| differential delay change, converter's input load | 10 ps max (own row) | 43 ps, unmet | 91 ps, unmet | 13.5 ps, unmet | input_switch |
| power at 200 MS/s | 25 mW max | 11.2 mW | | | power |
| transistor SNDR, 93.75 MHz, codes at 8 | reported | 29.0 dB | | | power |
| transistor SNDR, 6.25 MHz, codes at 8 | reported | 32.4 dB | | | power |
| logic bench failures | 0 | 0 | | | logic |
| logic outputs unknown after reset | 0 | 0 | | | logic |

Rows marked "own row" are the project's own checks of the design review's cases. At ff_hot the
power-down current is 14.6 uA of analog core and 2.8 uA of logic leakage from OpenSTA, and 10.6 uA of
the core's part leaks through the off minimum-length pfets of the comparators' latches and buffers
and of the input switch and tap select inverters, 3.1 uA through the clock driver. The calibration
figures are those of the three fixed-seed samples of the CI run. The power bench converts a
93.75 MHz and then a 6.25 MHz tone of 32 samples each with every preamp on the reset code 8, and its
11.2 mW is 10.0 mW of analog core from ngspice and 1.15 mW of logic from OpenSTA at the run's
thermometer toggle rate of 0.54. Both tones sample the same 32 phases of a sine, and a 32-sample
record of an ideal 5-bit quantiser ranges from 29.7 to 34.5 dB with the phase, so the two SNDR
figures differ by more than the converter's dynamic error alone.

## 3. Use

The project needs these tools on the PATH: `signoff`, ngspice 45 (with d_cosim and vlnggen),
xschem, Verilator, Yosys, OpenSTA (`sta`), Icarus Verilog, and the SKY130 kit under `PDK_ROOT`.
`signoff` is the project's sign-off command. Its last line is the verdict, and only SIGNOFF PASS is
signed off. SIGNOFF OPEN means that everything that failed is on signoff/pending.

Two commands do all the set-up on a fresh machine. The first runs the whole converter at the
typical corner and prints its codes and figures. The second runs what continuous integration runs:
the unit tests and `signoff run` on every configuration in signoff/.

| command | what it does | time on 8 cores |
|---|---|---|
| `make converter` | set-up, build, converter bench at tt | about 20 minutes |
| `make ci` | set-up, build, unit tests, sign-off | see the simulation budget |

`make converter CORNER=ss_cold` runs another corner. `make netlists`, `make cosim` and `make logic`
build the xschem netlists, the co-simulation library and the synthesised logic into build/.

The Python scripts use numpy, which PyPI serves. scipy, which the specification names, is not
imported by any script yet.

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
| flow/ | Yosys synthesis and OpenSTA leakage and power scripts |
| benches/ | ngspice benches of the sign-off configuration; benches/logic/ holds the logic's Icarus bench and benches/blocks/ the design benches |
| flash5/ | Python measurement scripts of the benches |
| signoff/ | sign-off configuration, locked limits and the list of open items |
| tests/ | unit tests, their cases, and planted faults |
| doc/ | design notes, design review, simulation budget |
