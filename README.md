# Armwake

Armwake is a burst-mode linear transimpedance amplifier for the upstream port of a passive-optical-network
line card, built in SKY130 at 1.8 V. It turns the photodiode current into a pseudo-differential voltage
with at least 66 dBOhm across 600 MHz for 1.25 Gb/s NRZ, powers down between bursts, and cancels its own
input offset once at power-on with a 6-bit current DAC that a successive-approximation search sets from a
comparator on the output. The search keeps its code through power-down, so the front end is back within
15 mV and 1% of its supply current well inside the 100 ns between the grant and the burst.

The first stage is designed for about a third of the final bandwidth, so that its feedback resistor can
be large and its noise low, and a CTLE restores the bandwidth.

```
             IREF  CODE[5:0]                       CLK  CAL
               |      |                             |    |
            +--v------v--+                    +-----v----v-----+
            | offset_dac |                    |   comparator   |--> CMP --> offset_search --> CODE, CAL, DONE
            +-----+------+                    +---^--------^---+            (SystemVerilog, always on)
                  |                               |  RC    |  RC
 PD 250 fF  -->  IN --[first_stage]-- V1 --[ctle]-- OUTP --[final_stage]-- OUTN
 pad 100 fF            Rf1 ~ 10 k         ZSEL[1:0]    |      Rf2 ~ 1.3 k     |
                                                       +---- OUTP/OUTN to the next stage (50 fF each)
```

## Results

Every figure below comes from one `signoff run signoff/armwake.toml` on a clean clone (the CI run of
2026-12-19), simulated on the schematic netlists (junction areas and estimated wire loads, no layout yet).
The worst value is over the corners tt, ss_cold (ss, 1.62 V, -40 C, high R and C) and ff_hot (ff, 1.98 V,
85 C, low R and C), and for the offset over 8 fixed-seed mismatch samples at each.

| Row | Limit | Worst | Range | Bench (schematic) |
|---|---|---|---|---|
| Transimpedance | at least 66 dBOhm | 67.6 dBOhm (ff_hot) | 67.6 to 69.1 | `ac` |
| -3 dB bandwidth | at least 600 MHz | 701 MHz (ff_hot) | 701 to 1052 | `ac` |
| Group-delay deviation to 600 MHz (stretch) | at most 50 ps | 678 ps (ss_cold), missed | 279 to 678 | `ac` |
| Input-referred noise to 1 GHz | at most 350 nA | 190 nA (ff_hot) | 171 to 190 | `noise` |
| Eye opening, 50 uA pp PRBS7 at 1.25 Gb/s, tt | at least 50% | 77.2% | | `eye` |
| Eye opening, every corner | at least 50% | 65.6% (ss_cold) | 65.6 to 90.4 | `eye` |
| Residual offset after trim | at most 15 mV | 3.3 mV (ss_cold) | 0.05 to 3.3 | `cal`, logic co-simulated |
| Offset before trim (reported) | | 24.5 mV largest | 0.15 to 24.5 | `cal` |
| Wake-up with the stored code (searched, 0 and 63) | at most 100 ns | 31.3 ns (ss_cold) | 18.6 to 31.3 | `burst` |
| Start-up after the supply ramp | at most 100 ns | 3.2 ns (ss_cold) | 0.3 to 3.2 | `burst` |
| First burst eye, every bit, tt | at least 50% | 77.4% | | `burst`, logic co-simulated |
| First burst eye, every corner | at least 50% | 66.0% (ss_cold) | 66.0 to 89.9 | `burst`, logic co-simulated |
| First-stage loop phase margin | at least 45 deg | 73.7 deg (ss_cold) | 73.7 to 92.2 | `loop` |
| Final-stage loop phase margin | at least 45 deg | 56.3 deg (ss_cold) | 56.3 to 74.8 | `loop` |
| Active power, tt | at most 20 mW | 6.6 mW | | `power` |
| Power-down current, ff_hot, CLK running | at most 5 uA | 0.08 uA | | `power` |
| Model bandwidth error | at most 10% | not built yet | | `model` |
| Logic testbench, reset test, flow | 0 failures, 0 unknowns, 0 violations, slack at least 0 | not built yet | | `logic`, `flow` |

The rows not built yet stand in `signoff/pending`, so the run ends in `SIGNOFF OPEN`, not `SIGNOFF PASS`.
The first burst after wake-up at tt, from `make burst` (schematic), with the copies of the front end that
hold codes 0 and 63:

![burst bench at tt](doc/burst_tt.png)

## Running it

Both commands do all the set-up on a fresh machine of this kind (the tools below must be on the PATH and
the SKY130 kit under `$PDK_ROOT`).

Run the main job, the burst bench at tt (power-on, offset search with the logic co-simulated in Icarus,
sleep, wake-up and a PRBS7 burst 100 ns after EN):

    python3 -m pip install -r requirements.txt && make burst

Run the tests, as CI does (builds the logic, runs the measurement tests, then `signoff run` on the
whole configuration and prints the pending list):

    python3 -m pip install -r requirements.txt && make check

Other targets: `make tables` (gm/ID tables), `make first-stage`, `make final-stage`, `make ctle-boost`,
`make dac-restart`, `make comparator-offset` (block benches at three corners), `make zsel-sweep` (the
`ac` bench at ss_cold and tt for every ZSEL code) and `make cal-mismatch`.

## Tools

| Tool | Used for |
|---|---|
| `signoff` | The project's sign-off: it runs every bench at the corners and mismatch samples of the locked limits and judges each figure. Only a last line of `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that failed is on `signoff/pending`. |
| ngspice 45 with XSPICE `d_cosim` (`ivlng`) | All benches, and the co-simulation of the search logic |
| Icarus Verilog 13 | Compiles `rtl/offset_search.sv` for `d_cosim` |
| SKY130 kit (`$PDK_ROOT/sky130A`) | Device models (the combined library) |
| Python 3 with NumPy and pytest | Table generation, post scripts that measure eye, bandwidth and settling, and their tests |

## Where things are

| Folder | Contents |
|---|---|
| `cells/` | One SPICE subcircuit a block: `first_stage`, `ctle`, `final_stage`, `offset_dac`, `comparator`, and the top `armwake` |
| `rtl/` | `offset_search.sv`, the search and code retention |
| `benches/` | One ngspice deck a bench, and the generated PRBS7 light sources |
| `scripts/` | gm/ID table generator, light-source generator, measurement code and post scripts |
| `tables/` | Generated gm/ID tables |
| `tests/` | Measurement tests, their generated cases, and the planted faults |
| `signoff/` | The configuration, the copy of the locked limits, and the pending list |
| `doc/` | Design notes and the design review table |
