# Flash5: 5-bit 200 MS/s flash ADC on SKY130

Flash5 is a 5-bit, 200 MS/s flash ADC macro for the receive equaliser of an optical-link chip. It
converts a 1.0 Vpp differential input around 1.0 V (1 LSB = 31.25 mV) from a 1.8 V supply. Eight
4-input preamps, each on its own trimmed reference, feed 31 StrongARM comparators through resistive
interpolation by 4. After reset a calibration sequencer trims every preamp's reference taps by a
binary search on its own comparator, and a voting encoder turns the thermometer code into binary.
The macro powers down between bursts and keeps its trim codes.

This is the first cut. Every block exists as transistors on the schematic with estimated wire
loads, and the logic runs in ngspice through d_cosim. No block is drawn yet. The whole-converter
benches run longer than CI allows, so their rows stand in signoff/pending (section 2).

## 1. Block diagram

```
 VINP/VINN --> input switches --+--> P0 --4R--> P1 --4R--> ... --> P7 --2R--> Dtop
                cal taps -------+    ^ REFP/REFN   |  taps          |
 VREFH/VREFL --> ladder (128 x LSB/8) --> 2 x 16 TG per P, one-hot  v
 Dbot --2R--> P0                        31 comparators (StrongARM + SR) <-- clock driver <-- CLK
 IBIAS --> bias --> gain loop (replica P) --> VTAIL of all P        |
                                                                    v
 PD, RST_N --> flash_logic: sequencer, trim registers, decoders (SEL 8 x 16, CAL), encoder --> CODE[4:0]
```

## 2. Results

The table below gives each figure with the bench that made it and its corner. Every figure comes
from the schematic with estimated wire loads, since no layout exists yet, and from one run of that
bench through `signoff sim` in this stage. Rows still unmet are listed in signoff/pending.

| figure | limit | tt | ss_cold | ff_hot | bench |
|---|---|---|---|---|---|
| gain loop phase margin | 45 deg min | 60.1 deg | 72.5 deg | 58.0 deg | gain_loop |
| gain loop start-up, worse rail | 100 ns max | 78.3 ns | 73.1 ns | 67.5 ns | gain_loop |
| settled preamp gain | 3.6 to 4.4 (own row) | 3.96 | 4.09 | 3.97 | gain_loop |
| settled gain, 5 mismatch samples | 3.6 to 4.4 (own row) | | 3.81 to 4.15 | | gain_loop |
| comparator offset, referred, sigma of 20 | 3 mV max | 1.64 mV | | | comparator |
| trim step error at the decision | 0.5 mV max (own row) | 0.52 mV, unmet | 2.25 mV, unmet | 0.31 mV | tap_select |
| input switch resistance | 300 ohm max (own row) | 74.6 ohm | 185 ohm | 50.0 ohm | input_switch |
| input switch delay change | 10 ps max (own row) | 4.8 ps | 8.4 ps | 3.2 ps | input_switch |
| delay change, 10 switches on 50 ohm | 10 ps max (own row) | 101 ps, unmet | 210 ps, unmet | 39 ps, unmet | input_switch |
| power at 200 MS/s | 25 mW max | 11.9 mW | | | power |
| transistor SNDR, 93.75 MHz, codes at 8 | reported | 29.0 dB | | | power |
| largest code error on the ramp | 1 LSB max | not run | not run | not run | converter |
| ripple code shift | 1 LSB max | not run | not run | not run | converter |
| recovery after power-down | 150 ns max | not run | not run | not run | converter |
| power-down current | 5 uA max at ff_hot | | | not run | converter |
| residual preamp offset, 3 samples | 6 mV max | not run | | | calibration |

Rows marked "own row" are the project's own checks of the design review's cases. "not run" means
that the bench did not finish within this stage's runs (doc/simulation_budget.rst). The power bench
converts a 93.75 MHz tone of 32 samples with every preamp on the reset code 8, and its 11.9 mW is
10.0 mW of analog core from ngspice and 1.9 mW of logic from OpenSTA at the run's thermometer
toggle rate of 0.54.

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
| `make converter` | set-up, build, converter bench at tt | over an hour |
| `make ci` | set-up, build, unit tests, sign-off | see doc/simulation_budget.rst |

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

Calibration takes 32 cycles of bias wait, 8 cycles for the calibration inputs to settle and 128
cycles of search (2 passes, 8 preamps, 4 bits, 2 cycles a bit), 168 cycles in all. PD during a
calibration aborts it at once, and the whole calibration runs again after release. PD after
calibration keeps the codes.

## 5. Repository

| folder | contents |
|---|---|
| cells/ | xschem leaf cells |
| spice/ | hand-written levels above them, and the logic's co-simulation wrapper |
| rtl/, cosim/ | SystemVerilog logic and its Verilator wrapper |
| flow/ | Yosys synthesis and OpenSTA leakage and power scripts |
| benches/ | ngspice benches of the sign-off configuration; benches/blocks/ holds design benches |
| flash5/ | Python measurement scripts of the benches |
| signoff/ | sign-off configuration, locked limits and the list of open items |
| tests/ | unit tests, their cases, and planted faults |
| doc/ | design notes, design review, simulation budget |
