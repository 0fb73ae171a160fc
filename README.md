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

RESULTS_TABLE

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
