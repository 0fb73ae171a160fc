# Armwake

Armwake is a burst-mode linear transimpedance amplifier for the upstream port of a passive-optical-network
line card, built in SKY130 at 1.8 V. It turns the photodiode current into a pseudo-differential voltage
with at least 66 dBOhm across 600 MHz for 1.25 Gb/s NRZ, powers down between bursts, and cancels its own
input offset once at power-on with a 6-bit current DAC that a successive-approximation search sets from a
comparator on the output. The search keeps its code through power-down, so the front end is back within
15 mV and 1% of its supply current well inside the 100 ns between the grant and the burst.

The first stage is designed for about a third of the final bandwidth, so that its feedback resistor can
be large and its noise low, and a CTLE restores the bandwidth. Its boost is set by PEAK[2:0] in eight
steps of under 1 dB, from a flat response to 8 dB at 600 MHz.

The line card sets one of three gain modes with each grant, on GAIN[1:0], from the level that ranging
gives it. The mid and low modes switch resistor legs across the first stage's feedback resistor, and
together the modes take bursts from 11 uA pp to 1.5 mA pp. An input clamp holds IN inside the rails
under 2 mA of photocurrent in any mode. The search trims the high mode with the input DAC and each
lower mode with a 5-bit DAC at OUTP, all at power-on, and a mode change between two bursts with EN high
settles within a few nanoseconds.

```
             IREF  CODE[5:0]                       CLK  CAL                 GAIN[1:0]
               |      |                             |    |                     |
            +--v------v--+                    +-----v----v-----+          +----v----------+
            | offset_dac |                    |   comparator   |--> CMP ->| offset_search |--> CODE, OCODE,
            +-----+------+                    +---^--------^---+          +---------------+    LEG_*, CAL, DONE
                  |                               |  RC    |  RC
 PD 250 fF  -->  IN --[first_stage]-- V1 --[ctle]-- OUTP --[final_stage]-- OUTN
 pad 100 fF       |    Rf1 ~ 7 k     |   PEAK[2:0]  |  |    Rf2 ~ 2.3 k      |
                  +--[gain_legs]-----+              |  +-- OUTP/OUTN to the next stage (50 fF each)
                  LEG_MID, LEG_LOW, clamp     [outp_dac] <- OCODE[4:0], LEG_MID
```

## Results

Every figure below comes from one run of `.ci/run` on a clean clone on 2026-12-21, which ran `signoff run`
on `signoff/armwake.toml` and `signoff/signal_path.toml`; the whole of `.ci/run` took 30.4 minutes on 8
cores, over the 30 minutes that CI aims at (the design notes give each bench's time). The three
signal-path cells and the gain legs were simulated from their extracted layout (capacitance only) and the
offset DAC, the OUTP DAC and the comparator from their schematics, with junction areas and estimated wire
loads. signoff's own table calls such a mixed netlist "schematic". The worst value is over the corners
tt, ss_cold (ss, 1.62 V, -40 C, high R and C) and ff_hot (ff, 1.98 V, 85 C, low R and C), and for the
offsets over 8 fixed-seed mismatch samples at each. The peaking setting is code 5, and the locked rows
hold the high gain mode.

| Row | Limit | Worst | Range | Bench |
|---|---|---|---|---|
| Transimpedance, in the dark | at least 66 dBOhm | 68.7 dBOhm (ff_hot) | 68.7 to 70.3 | `ac` |
| -3 dB bandwidth | at least 600 MHz | 839 MHz (ff_hot) | 839 to 1011 | `ac` |
| -3 dB bandwidth of the drawn signal path alone | at least 600 MHz | 864 MHz (ff_hot) | 864 to 1028 | `signal_path_ac`, the three stages and the gain legs extracted |
| Group-delay deviation to 600 MHz (stretch) | at most 50 ps | 250 ps (ss_cold) | 31.4 to 250 | `ac` |
| Input-referred noise to 1 GHz | at most 350 nA | 274 nA (ff_hot) | 204 to 274 | `noise` |
| Eye opening, 50 uA pp PRBS7 at 1.25 Gb/s, tt | at least 50% | 89.5% | | `eye` |
| Eye opening, every corner | at least 50% | 81.7% (ss_cold) | 81.7 to 96.7 | `eye` |
| Residual offset after trim | at most 15 mV | 3.07 mV (ss_cold) | 0.106 to 3.07 | `cal`, logic co-simulated |
| Offset before trim (reported) |  | 67.3 mV (ss_cold) | 2.98 to 67.3 | `cal` |
| Wake-up with the stored code (searched, codes 0, 32 and 63, and code 32 after 5 us of sleep) | at most 100 ns | 51.4 ns (ss_cold) | 41.4 to 51.4 | `burst` |
| Start-up after a 10 ns supply step | at most 100 ns | 43.8 ns (ss_cold) | 33.8 to 43.8 | `burst` |
| First burst eye, every bit, tt | at least 50% | 89.8% | | `burst`, logic co-simulated |
| First burst eye, every corner | at least 50% | 81.8% (ss_cold) | 81.8 to 96.9 | `burst`, logic co-simulated |
| First-stage loop phase margin | at least 45 deg | 78.6 deg (ss_cold) | 78.6 to 96.8 | `loop` |
| Final-stage loop phase margin | at least 45 deg | 60.1 deg (ss_cold) | 60.1 to 84.0 | `loop` |
| Active power, tt | at most 20 mW | 7.26 mW | | `power`, search logic as kit transistors |
| Power-down current, ff_hot, CLK running | at most 5 uA | 1.25 uA | | `power`, search logic as kit transistors |
| Model bandwidth error against the transistors | at most 10% | 1.75% (ff_hot) | 0.488 to 1.75 | `model` |
| Logic testbench failures, RTL and synthesised cells | 0 | 0 | | `logic`, Icarus |
| Unknown outputs after reset | 0 | 0 | | `logic`, Icarus |
| Routing violations of the search logic | 0 | 0 | | `flow`, sky130hd |
| Setup slack, slow and fast corners, 5% derate | at least 0 ns | 0.5 ns | | `flow` |
| Hold slack, slow and fast corners, 5% derate | at least 0 ns | 0.094 ns | | `flow` |

The project's own rows, beside the locked ones, on the same run:

| Row | Limit | Worst | Range | Bench |
|---|---|---|---|---|
| Transimpedance with 30 uA of DC photocurrent at IN, the eye signal's mean | at least 66 dBOhm | 68.3 dBOhm (ff_hot) | 68.3 to 70.0 | `ac` |
| Peaking at code 0 | at most 0.5 dB | 0.32 dB (ss_cold) | 0 to 0.32 | `peaking` |
| CTLE boost at 600 MHz, code 7 | at least 6 dB | 7.32 dB (ff_hot) | 7.32 to 8.17 | `peaking` |
| Largest boost step between codes | at most 1 dB | 0.912 dB (tt) | 0.84 to 0.912 | `peaking` |
| Smallest boost step between codes | at least 0.1 dB | 0.507 dB (ss_cold) | 0.507 to 0.535 | `peaking` |
| Gain change from 1 to 50 MHz, every code | at most 0.3 dB | 0.263 dB (ss_cold) | 0.159 to 0.263 | `peaking` |
| Departure from the 1 MHz level up to 300 MHz, code 5 | at most 1 dB | 2.65 dB (ss_cold) | 0.139 to 2.65 | `peaking` |
| Settling after a peaking change with EN high | at most 25.7 ns | 0.917 ns (ss_cold) | 0.759 to 0.917 | `peak_change` |
| Noise of Rf1 against a resistor's, EN low | 0.9 to 1.1 | 0.99 (ff_hot) | 0.99 to 0.991 | `noise` |
| DONE at the end of the offset bench | 1 | 1 (tt) | 1 to 1 | `cal`, 8 samples a corner |
| `clipped` at the end of the offset bench | 0 | 0 (tt) | 0 to 0 | `cal`, 8 samples a corner |
| -3 dB bandwidth, mid mode | at least 600 MHz | 1934 MHz (ss_cold) | 1934 to 2778 | `ac` |
| -3 dB bandwidth, low mode | at least 600 MHz | 2740 MHz (ss_cold) | 2740 to 4189 | `ac` |
| First-stage phase margin, mid mode | at least 45 deg | 61.7 deg (ss_cold) | 61.7 to 77.9 | `loop` |
| Final-stage phase margin, mid mode | at least 45 deg | 60.9 deg (ss_cold) | 60.9 to 85.1 | `loop` |
| First-stage phase margin, low mode | at least 45 deg | 57.5 deg (ss_cold) | 57.5 to 69.8 | `loop` |
| Final-stage phase margin, low mode | at least 45 deg | 60.8 deg (ss_cold) | 60.8 to 85.1 | `loop` |
| Plain eye at the high mode's top, 100 uA pp | at least 50% | 74.5% (ss_cold) | 74.5 to 87.4 | `range_eye` |
| Threshold eye at the high mode's bottom, 11 uA pp | at least 0% | 10.2% (ff_hot) | 10.2 to 24.3 | `range_eye` |
| Plain eye at the mid mode's top, 500 uA pp | at least 50% | 75.2% (ss_cold) | 75.2 to 86.2 | `range_eye` |
| Threshold eye at the mid mode's bottom, 70 uA pp | at least 0% | 2.1% (ff_hot) | 2.1 to 25.8 | `range_eye` |
| Plain eye at the low mode's top, 1.5 mA pp | at least 50% | 90.5% (ss_cold) | 90.5 to 94.3 | `range_eye` |
| Threshold eye at the low mode's bottom, 300 uA pp | at least 0% | 10.2% (ff_hot) | 10.2 to 37.1 | `range_eye` |
| Least headroom of IN, V1, OUTP, OUTN to a rail, 2 mA ones, high and mid modes | at least 0 mV | 45.3 mV (ss_cold) | 45.3 to 203 | `overload` |
| Largest voltage between two signal nets or across the supply, same burst | at most 1.98 V | 1.98 V (ff_hot) | 1.62 to 1.98 | `overload` |
| Settling after a GAIN change with EN high, OUTP DAC at its end code | at most 25.7 ns | 5.26 ns (ss_cold) | 2.82 to 5.26 | `mode_change` |
| Wake-up in the low mode, set while EN was low | at most 100 ns | 55.8 ns (ss_cold) | 42.8 to 55.8 | `mode_change` |
| Eye of a 10 uA pp burst from its 45th bit after a 1 mA pp burst in the low mode | at least 50% | 84.4% (ss_cold) | 84.4 to 98.1 | `loud_soft` |
| Residual offset after trim, mid mode | at most 15 mV | 8.57 mV (ff_hot) | 0.688 to 8.57 | `cal`, logic co-simulated |
| Residual offset after trim, low mode | at most 15 mV | 12.5 mV (ss_cold) | 0.166 to 12.5 | `cal`, logic co-simulated |

The drawn cells have no DRC error in KLayout's deck or Magic's full rules, and LVS matches.
`signoff/signal_path.toml` ends in `SIGNOFF PASS`. `signoff/armwake.toml` ends in `SIGNOFF OPEN`: every
locked row is met, and so is every row of the gain modes. The one row that fails, the project's own
departure from the 1 MHz level at code 5, is on `signoff/pending`: the first stage is about 1.7 times
faster at ss_cold than at ff_hot, so a boost that holds 600 MHz at ff_hot peaks the chain at ss_cold, and
the design notes record three attempts. The group-delay row is a stretch goal that the design misses, and
it gates nothing. The four planted faults were caught:

| Fault | Row that fails |
|---|---|
| The comparator's bias switch is driven by the inverted enable | power_down |
| The CTLE's coupling capacitor is written at a tenth of its area, and the drawn cell follows | bandwidth |
| The first stage's feedback resistor is drawn as eight series segments, which LVS passes | core_bandwidth |
| The search keeps a trial bit on the inverted comparator sense | logic_bench |

The three gain modes, each at every corner on the extracted view (ranges from the `range_eye` rows,
transimpedance from the `ac` bench of the same run):

| GAIN | Mode | Transimpedance, tt (corners) | Input range | Trimmed by |
|---|---|---|---|---|
| 00 | high | 70.2 dBOhm (68.7 to 70.3) | 11 to 100 uA pp | input DAC, 1 uA steps |
| 01 | mid | 56.7 dBOhm (54.9 to 60.3) | 70 to 500 uA pp | OUTP DAC, 3.6 uA steps |
| 10, 11 | low | 45.2 dBOhm (43.1 to 50.9) | 300 to 1500 uA pp | OUTP DAC, 3.6 uA steps |

The datasheet, `doc/datasheet.rst`, gives the operating sequence, the pins, the electrical table over the
corners, the gain modes, the peaking settings, the sensitivity estimate and the main curves.

The first burst after wake-up at tt, from the `burst` bench of that CI run drawn by `scripts/plot_burst.py`
(as `make burst plots` draws it), with the copies of the front end that hold codes 0 and 63 drawn on the
same EN edges (signal path extracted):

![burst bench at tt](doc/burst_tt.png)

The three signal-path cells side by side (first stage, CTLE, final stage), and the gain legs with the
input clamp, from `make layout-plot`:

![signal path layout](doc/signal_path_layout.png)

![gain legs layout](doc/gain_legs_layout.png)

## Running it

Both commands do all the set-up on a fresh machine of this kind (the tools below must be on the PATH and
the SKY130 kit under `$PDK_ROOT`).

Run the main job, the burst bench at tt (power-on, offset search with the logic co-simulated in Icarus,
sleep, wake-up and a PRBS7 burst 100 ns after EN, with the signal path extracted from its layout):

    python3 -m pip install -r requirements.txt && make burst

Run the tests, as CI does (builds the logic and the layout, runs the measurement tests, then `signoff
run` on every configuration in `signoff/`, `armwake` and `signal_path`, and prints the pending list):

    python3 -m pip install -r requirements.txt && make check

Other targets: `make layout` (GDS of the three signal-path cells and the gain legs in `build/gds/`),
`make layout-plot` (writes `doc/signal_path_layout.png` and `doc/gain_legs_layout.png`), `make tables`
(gm/ID tables), `make first-stage`, `make final-stage`, `make ctle-boost`, `make dac-restart`, `make
outp-dac`, `make comparator-offset` (block benches at three corners), `make input-range` (plain and
threshold eye against amplitude in every gain mode at tt and ss_cold, and the datasheet's input-range
curve), `make mode-mismatch` (every mode's residual offset over 16 mismatch seeds at each corner), `make peaking-sweep` (the `peaking` bench at ss_cold and tt, the `ac` bench at every peaking code and the
`peak_change` bench at three corners), `make photocurrent` (the `ac` bench with a DC photocurrent at IN at
the three corners and at every crossing of supply and temperature), `make tcoil-study` (the kit's inductor at the input, at tt), `make crossings`
(block benches and the `ac` bench at six crossed corners), `make cal-mismatch` (32 mismatch seeds at
each corner), `make model-records` (PRBS15 bursts through the model and the sensitivity estimate, into
`tables/model_records.csv`) and `make datasheet-plots` (the datasheet's curves). Their last results are
recorded in `doc/design_notes.rst` and `doc/datasheet.rst`.

## Bias and enable

The front end needs 40 uA into IREF whenever EN is high. The benches feed it as a line card's mirror
would, a current source with 1 MOhm and 1 pF in parallel that starts when EN rises and reaches 40 uA
5 ns later, and wake-up is then at most 51.4 ns in the high mode and 55.8 ns in the low mode (ss_cold).
IREF can follow EN, so the line card need not start it earlier. Set GAIN before EN rises, or change it
with EN high in the guard time between two bursts.

## Tools

| Tool | Used for |
|---|---|
| `signoff` | The project's sign-off: it runs every bench at the corners and mismatch samples of the locked limits and judges each figure, and for the drawn cells runs DRC (KLayout and Magic), LVS (Magic and Netgen) and extraction. Only a last line of `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that failed is on `signoff/pending`. |
| ngspice 45 with XSPICE `d_cosim` (`ivlng`) | All benches, and the co-simulation of the search logic |
| Icarus Verilog 13 | Compiles `rtl/offset_search.sv` for `d_cosim`, and runs the logic's testbench and reset test |
| OpenVAF | Compiles the Verilog-A model `model/armwake.va` for ngspice |
| OpenROAD flow scripts with Yosys and OpenROAD (`$FLOW_HOME`) | Synthesis, place and route of the search logic on sky130hd, and its timing at the slow and fast corners |
| Magic, Netgen and KLayout | Called by `signoff` for DRC, LVS and extraction; KLayout's Python module renders the layout plot |
| SKY130 kit (`$PDK_ROOT/sky130A`) | Device models (the combined library), layers and rules |
| Python 3 with NumPy, gdstk, matplotlib and pytest | Layout script, table generation, post scripts that measure eye, bandwidth and settling, and their tests |

## Where things are

| Folder | Contents |
|---|---|
| `cells/` | One SPICE subcircuit a block: `first_stage`, `gain_legs` (the legs and the input clamp), `ctle`, `final_stage`, `offset_dac`, `outp_dac`, `comparator`, and the top `armwake` |
| `layout/` | `signal_path.py`, the gdstk script that draws the three signal-path cells, and `gain_legs.py`, which draws the gain legs and the clamp with the same primitives |
| `rtl/` | `offset_search.sv`, the search of every gain mode and code retention, its clock gate, its testbench and its reset test |
| `model/` | `armwake.va`, the Verilog-A model |
| `flow/` | The flow script, its configuration and constraints, the kit's clock gate, and the timing script |
| `benches/` | One ngspice deck a bench, and the generated PRBS7 light sources |
| `scripts/` | gm/ID table generator, light-source generator, the command benches (burst, model, logic, flow), measurement code, post scripts, the logic's netlist writer, the plot generators and the bench time table |
| `tables/` | Generated gm/ID tables and the model's long records |
| `tests/` | Measurement tests, their generated cases, and the planted faults |
| `signoff/` | The configurations that CI signs off (`armwake`, `signal_path`), the copies of the locked limits, and the pending list |
| `sweeps/` | Configurations of the make targets outside CI: `crossings` for the crossed corners and `tcoil` for the input-inductor study |
| `doc/` | The datasheet, design notes, the design review table, and the plots |
