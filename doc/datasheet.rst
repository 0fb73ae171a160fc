Armwake datasheet
=================

Armwake is a burst-mode linear transimpedance amplifier for the upstream port of a passive-optical-network
line card, in SKY130 at 1.8 V. It turns the current of a photodiode into a pseudo-differential voltage
with at least 66 dBOhm across 600 MHz, for 1.25 Gb/s NRZ. Between bursts you power it down with EN, and
it comes back within 15 mV and 1% of its supply current in under 100 ns, so you can wake it from the
grant that precedes each burst. It cancels its own input offset once, at power-on, and keeps the code in
always-on logic through every sleep.

Block diagram
-------------

::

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

The first stage is a shunt-feedback inverter designed for about a third of the final bandwidth, so that
its feedback resistor is large and its noise low. The CTLE restores the bandwidth with high-passed
inverter fingers in parallel with a degenerated low-frequency transconductor, and PEAK sets how many
fingers are on, from a flat response to 8 dB of boost at 600 MHz. The
final stage is a shunt-feedback inverter, and the output is taken across its input (OUTP) and output
(OUTN). A 6-bit current DAC at IN cancels the input offset, set by a successive-approximation search
(``offset_search``) from a comparator on the output.

Pins
----

The analog front end is the subcircuit ``armwake`` in ``cells/armwake.spice``, and the search logic is
``offset_search`` in ``rtl/offset_search.sv``. You connect CODE, OCODE, LEG_MID, LEG_LOW, CAL and CMP
between them, and drive GAIN into the logic.

.. list-table:: armwake
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - IN
     - input
     - Photodiode anode. The input sits at 0.88 V at tt (input_bias_v of the ``model`` bench, extracted).
   * - OUTP, OUTN
     - output
     - Pseudo-differential output. OUTP - OUTN rises with the photocurrent. Each drives up to 50 fF.
   * - EN
     - input
     - High to operate, low to power down.
   * - IREF
     - input
     - 40 uA reference current into the pin whenever EN is high.
   * - CLK
     - input
     - Comparator clock, 25 MHz, the same clock as the logic's.
   * - CAL
     - input
     - From offset_search. High while the comparator senses the offset.
   * - CMP
     - output
     - Comparator decision, high when OUTP is above OUTN.
   * - CODE0 to CODE5
     - input
     - Offset DAC code from offset_search. IN receives (32 - code) units of 1 uA.
   * - OCODE0 to OCODE4
     - input
     - OUTP DAC code from offset_search. OUTP receives (16 - code) steps of 3.6 uA in the mid and low modes.
   * - LEG_MID, LEG_LOW
     - input
     - Gain legs from offset_search: LEG_MID high in the mid and low modes, LEG_LOW high in the low mode.
   * - PEAK0 to PEAK2
     - input
     - CTLE peaking code, 0 (flat) to 7 (steepest), code 5 nominal. Set it before the power-on
       calibration and keep it. After a change, run the calibration again.
   * - VDD, VSS
     - supply
     - 1.62 to 1.98 V, and ground. VSS taps the substrate.

.. list-table:: offset_search
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - clk
     - input
     - 25 MHz line-card clock. It may run through sleep, since the logic gates it internally.
   * - rst_n
     - input
     - Asynchronous reset, active low. In reset the code is 32 and CAL is low.
   * - en
     - input
     - The front end's EN, at any phase of clk. It passes a two-flop synchroniser.
   * - cmp
     - input
     - From the comparator.
   * - gain[1:0]
     - input
     - Gain mode from the line card: 00 high, 01 mid, 10 and 11 low. It reaches leg_mid, leg_low and ocode
       through gates alone, within 3 ns, outside the search.
   * - code[5:0]
     - output
     - Input DAC code, the high mode's trim, held through sleep and used in every mode.
   * - ocode[4:0]
     - output
     - OUTP DAC code of the mode in use: the stored mid or low code, or 16 in the high mode.
   * - leg_mid, leg_low
     - output
     - Gain legs of the mode in use. During the search they follow the mode being trimmed.
   * - cal
     - output
     - High during the search.
   * - done
     - output
     - High once the code is stored.
   * - clipped
     - output
     - High when the input DAC's search ended at code 63, or at code 0 with the offset beyond the range, or
       when a lower mode's OUTP code ended at 0 or 31.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Value
   * - Supply
     - 1.62 to 1.98 V
   * - Temperature
     - -40 to 85 C
   * - Photodiode
     - 250 fF, with 100 fF of pad at IN
   * - Load
     - 50 fF on each of OUTP and OUTN
   * - IREF
     - 40 uA while EN is high. It may start with EN (a mirror output of 1 MOhm and 1 pF reaching 40 uA
       in 5 ns was simulated).
   * - CLK
     - 25 MHz, with 100 ps edges through 50 Ohm in every bench
   * - Data
     - 1.25 Gb/s NRZ, 5 uA to 55 uA in the eye tests

Electrical characteristics
--------------------------

Every figure below comes from one ``signoff run signoff/armwake.toml`` on 2026-12-21, the run that
the README's results table records, over the corners tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C,
high R and C) and ff_hot (ff, 1.98 V, 85 C, low R and C). Typ is tt, and Min and Max are the least and
greatest over the three corners, unless a corner is named. "Extracted" means that the first stage, the
gain legs, the CTLE and the final stage were simulated from their capacitance-only extraction and the two
DACs and the comparator from their schematics, with junction areas and estimated wire loads. The offsets are over 8 fixed-seed
mismatch samples at each corner. PEAK is at code 5, and the mode is the high one unless a row names it.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
     - Bench
     - View
   * - Transimpedance, midband, in the dark
     - 68.7
     - 70.2
     - 70.3
     - dBOhm
     - ``ac``
     - extracted
   * - Transimpedance, midband, 30 uA of DC photocurrent at IN (the eye signal's mean)
     - 68.3
     - 70.0
     - 70.0
     - dBOhm
     - ``ac``
     - extracted
   * - -3 dB bandwidth
     - 839
     - 1011
     - 1011
     - MHz
     - ``ac``
     - extracted
   * - Group-delay deviation to 600 MHz, half of peak to peak
     - 31
     - 139
     - 250
     - ps
     - ``ac``
     - extracted
   * - Input-referred noise, to 1 GHz
     - 204.5
     - 240.9
     - 274.0
     - nA rms
     - ``noise``
     - extracted
   * - Eye opening, 50 uA pp, PRBS7
     - 81.7
     - 89.5
     - 96.7
     - % of swing
     - ``eye``
     - extracted
   * - Residual output offset after trim, high mode
     - 0.11
     -
     - 3.07
     - mV
     - ``cal``, 8 samples a corner
     - extracted, logic co-simulated
   * - Residual output offset after trim, mid mode
     - 0.69
     -
     - 8.57
     - mV
     - ``cal``, 8 samples a corner
     - extracted, logic co-simulated
   * - Residual output offset after trim, low mode
     - 0.17
     -
     - 12.5
     - mV
     - ``cal``, 8 samples a corner
     - extracted, logic co-simulated
   * - Output offset before trim
     - 3.0
     -
     - 67.3
     - mV
     - ``cal``, 8 samples a corner
     - extracted
   * - Wake-up from EN, to 15 mV on each output and 1% of supply current
     - 41.4
     - 44.3
     - 51.4
     - ns
     - ``burst``
     - extracted, logic co-simulated
   * - Start-up after a 10 ns supply step, to 15 mV and 1%
     - 33.8
     - 36.7
     - 43.8
     - ns
     - ``burst``
     - extracted
   * - Eye of the first burst after wake-up, every bit
     - 81.8
     - 89.8
     - 96.9
     - % of swing
     - ``burst``
     - extracted, logic co-simulated
   * - Phase margin, first stage
     - 78.6
     - 90.7
     - 96.8
     - deg
     - ``loop``
     - extracted
   * - Phase margin, final stage
     - 60.1
     - 71.7
     - 84.0
     - deg
     - ``loop``
     - extracted
   * - Settling after a PEAK change with EN high
     - 0.76
     - 0.76
     - 0.92
     - ns
     - ``peak_change``
     - extracted
   * - Active power
     -
     - 7.26
     -
     - mW
     - ``power``
     - extracted, logic as kit transistors
   * - Power-down current, CLK running, ff_hot
     -
     -
     - 1.25
     - uA
     - ``power``
     - extracted, logic as kit transistors
   * - Model bandwidth error against the transistors
     - 0.49
     - 0.92
     - 1.75
     - %
     - ``model``
     - model against extracted

The group-delay deviation is a goal of 50 ps that the design misses. The search logic's testbench, run on
the RTL and on the synthesised cells, and its reset test report no failure and no unknown output, and
the routed logic has no violation, 0.5 ns of setup slack and 0.094 ns of hold slack over the slow and
fast corners with a 5% derate (``logic`` and ``flow`` benches). The rows of the power bench hold the
active power at tt and the power-down current at ff_hot alone.

Start-up, calibration, sleep and wake-up
----------------------------------------

Power-on calibration runs once, in the dark, because the line card grants no burst during it.

1. Bring up VDD with rst_n low. Hold rst_n low for at least 200 ns after VDD is within its range, with
   EN high, IREF at 40 uA and CLK running. In reset the code is 32 and CAL is low, and the front end
   settles to that state within 43.8 ns of a 10 ns supply step (``burst`` bench).
2. Release rst_n between clock edges. Counting from the first rising edge after the release, the logic
   raises CAL on edge 3 and holds code 32 while the comparator settles. From edge 14 each of the six bits
   of the input DAC is tried for three cycles, from the MSB, and kept when CMP is high. A last trial at
   code 0, read on edge 32, tells a trim of 0 from an offset beyond the range. The logic then sets the mid
   mode and searches its 5-bit OUTP code in two-cycle trials, read on edges 35 to 43, and the low mode's,
   read on edges 46 to 54, with the input DAC at the high mode's code. DONE rises and CAL falls on edge 56
   (2.24 us at 25 MHz), and the comparator switches off. The search must end within 64 cycles, so you can
   allow 2.56 us. GAIN has no effect during the search.
3. To sleep, pull EN low, at any phase of CLK. Every analog block switches off through its header, and
   IREF may stop with it. CLK may keep running: the logic stops its own clock once DONE is high, and the
   code is held.
4. To wake, set GAIN for the coming burst, raise EN and start IREF. The stored codes are on CODE and
   OCODE at once, and the front end is back within 15 mV (each output and their difference) and 1% of its
   supply current within 51.4 ns in the high mode and 55.8 ns in the low mode at the slowest
   corner, so a burst may start 100 ns after EN.

Set GAIN before EN rises, or change it with EN high in the guard time between two bursts: the mode moves
through gates alone, and each output is back within 15 mV of its new level within 5.3 ns at
the slowest corner, with the OUTP DAC switching 53 to 63 uA, inside the 25.7 ns of a 32-bit guard time.
The three stored codes stay as they are.

EN passes a two-flop synchroniser, so an EN edge at any phase either lets the search finish with its code
or restarts it. If EN falls before edge 54, the search returns to code 32 with CAL low on the third edge
and starts again when EN returns. Hold EN low for more than one clock period: a shorter low pulse
switches the comparator off without the logic seeing it. rst_n low at any time returns the code to 32
and clears DONE and ``clipped``.

Set PEAK before the power-on calibration and keep it. The trim is made at the code in use during the
search, and each high-passed finger and its replica carry their own mismatch, so a change of code after
the trim moves the output offset away from its trimmed value. After any change of PEAK, run the
calibration again by pulling rst_n low and releasing it. The change itself moves no charge: the outputs
settle within 1 ns (``peak_change`` bench, every corner), but they settle to an untrimmed offset.

.. list-table:: Timing
   :header-rows: 1

   * - Quantity
     - Min
     - Typ
     - Max
   * - rst_n low after VDD is in range
     - 200 ns
     -
     -
   * - CLK frequency
     -
     - 25 MHz
     -
   * - Search, from the release of rst_n to DONE
     -
     - 56 cycles
     - 64 cycles
   * - EN low
     - 1 CLK period
     -
     -
   * - IREF start after EN rises
     -
     -
     - 5 ns (simulated)
   * - EN high to a burst
     - 100 ns
     -
     -
   * - PEAK set before the release of rst_n
     - 0 ns
     -
     -
   * - GAIN change to settled outputs, EN high
     -
     -
     - 5.3 ns (simulated)
   * - GAIN set before EN rises
     - 0 ns
     -
     -

Gain modes
----------

You choose a gain mode with each grant, from the ONU's level that ranging gives you, so no preamble is
spent on gain control. The mid and low modes lower the first stage's transimpedance with two resistor
legs across Rf1, so that the signal reaching the CTLE stays as large as at the top of the high mode's
range. Each mode has its own trim, made at power-on at the PEAK setting in use then, and every mode is
specified at PEAK code 5.

.. list-table:: Gain modes, from the CI run of the README (``ac``, ``range_eye``) and ``signoff sim signoff/armwake.toml noise --at gain=0,1,2`` (tt), extracted signal path and gain legs
   :header-rows: 1

   * - GAIN
     - Mode
     - Transimpedance, tt (corners)
     - Bandwidth, least
     - Input range
     - Input noise, tt
     - Trim
   * - 00
     - high
     - 70.2 dBOhm (68.7 to 70.3)
     - 839 MHz
     - 11 to 100 uA pp (-21.3 to -11.7 dBm)
     - 241 nA
     - input DAC, 6 bits of 1 uA
   * - 01
     - mid
     - 56.7 dBOhm (54.9 to 60.3)
     - 1930 MHz
     - 70 to 500 uA pp (-13.2 to -4.7 dBm)
     - 1140 nA
     - OUTP DAC, 5 bits of 3.6 uA
   * - 10, 11
     - low
     - 45.2 dBOhm (43.1 to 50.9)
     - 2740 MHz
     - 300 to 1500 uA pp (-6.9 to 0.1 dBm)
     - 4120 nA
     - OUTP DAC, 5 bits of 3.6 uA

The range runs from the bottom, where the threshold eye still opens, to the top, where the plain eye is
still 50% (``range_eye``, PRBS7 at 1.25 Gb/s, zero level a tenth of the one level, amplitude given as the
one level less the zero level, at every corner). The threshold eye places the decision level half-way
between the mean one and zero levels, as a threshold referred to the trimmed dark output does, moves it by
the mode's residual-offset bound in the worse direction (8 mV in the high mode, 13 mV in the others) and
takes off 2 Q sigma at Q = 7 from the output noise of the same run's .noise. It is an estimate, because
the simulator's devices make no noise in transient. Neighbouring ranges overlap by at least 1.5 dB of
optical power (3 dB of current) at every corner. The optical powers are averages for a PIN photodiode of
0.9 A/W at 10 dB of extinction, so the three modes together span 21.3 dB. The range's bottom in the high
mode is set as much by the trim's residual offset as by noise, so it lies above the sensitivity that
noise alone would give.

The high mode keeps its transimpedance with the light's mean at IN. At the top of its range, 100 uA pp
with a mean of about 55 uA, it reads 68.6 dBOhm at tt and 67.1 to 69.8 dBOhm over the corners (``make
photocurrent``, the ``ac`` bench with 55 uA of DC photocurrent at IN, extracted, 2026-12-21).

.. image:: datasheet_input_range.png
   :alt: plain and threshold eye against the input amplitude in every mode, at tt and ss_cold

The curve comes from ``make input-range`` (``range_eye`` over amplitude at tt and ss_cold, extracted);
its run is recorded in the design notes.

Input overload and protection
-----------------------------

A diode from IN to the far end of Rf1 takes the photocurrent of a loud burst. With 2 mA ones and 0.2 mA
zeros arriving from the dark in the high or mid mode, IN stays at or under 1.42 V, every signal net
stays inside the rails with at least 45 mV to spare, and no junction but the clamp's own is
forward-biased (``overload``, every corner). In the low mode the legs carry such a burst and IN stays
under 1.19 V (``signoff sim signoff/armwake.toml overload --at gain=2``, extracted, 2026-12-21). The clamp
protects against photocurrent only. IN has no ESD protection of its own: the pad
must provide it, with diodes to VDD and VSS and a rail clamp within the 100 fF of pad capacitance that
every bench assumes, and no series resistor, which would add its noise at the input.

Peaking setting
---------------

PEAK[2:0] switches high-passed inverter fingers of the CTLE on at their supply rails: PEAK0 one, PEAK1
two and PEAK2 four, beside three that are always on. A higher code gives more boost. Code 5 is the
setting that every other row of this datasheet is measured at, and it holds 600 MHz at every corner and
every crossed corner that was run. The lower codes flatten the response at tt and ss_cold for a
photodiode or a following stage that needs less peaking. Choose the code before the power-on
calibration, because the trim holds only at the code it was made at. The ``peaking`` bench at each code
(``make peaking-sweep``, signal path and gain legs extracted, high mode; this table from ``signoff sim
signoff/armwake.toml peaking``, the CI run of 2026-12-21) gives:

.. list-table::
   :header-rows: 1

   * - Code
     - CTLE boost at 600 MHz, tt
     - Bandwidth, tt
     - Peaking, tt
     - Bandwidth, ss_cold
     - Peaking, ss_cold
   * - 0
     - 3.2 dB
     - 526 MHz
     - 0.00 dB
     - 598 MHz
     - 0.32 dB
   * - 1
     - 4.1 dB
     - 630 MHz
     - 0.00 dB
     - 666 MHz
     - 0.72 dB
   * - 2
     - 5.0 dB
     - 737 MHz
     - 0.07 dB
     - 732 MHz
     - 1.19 dB
   * - 3
     - 5.7 dB
     - 837 MHz
     - 0.44 dB
     - 795 MHz
     - 1.68 dB
   * - 4
     - 6.4 dB
     - 928 MHz
     - 0.91 dB
     - 854 MHz
     - 2.18 dB
   * - 5 (nominal)
     - 7.1 dB
     - 1011 MHz
     - 1.41 dB
     - 909 MHz
     - 2.67 dB
   * - 6
     - 7.6 dB
     - 1085 MHz
     - 1.90 dB
     - 960 MHz
     - 3.15 dB
   * - 7
     - 8.2 dB
     - 1153 MHz
     - 2.38 dB
     - 1007 MHz
     - 3.60 dB

The transimpedance falls a little as the code rises, from 70.4 dBOhm at code 0 to 70.1 dBOhm at code 7
at tt, by 0.29 dB at tt, 0.15 dB at ss_cold and 0.49 dB at ff_hot, and it stays above 68.5 dBOhm at every
code and corner (``ac`` bench at every code, ``make peaking-sweep``, extracted, 2026-12-21). The gain at
50 MHz stays within 0.27 dB of the 1 MHz level at every code. At ff_hot the bandwidth runs from 366 MHz
at code 0 to 1013 MHz at code 7, with 839 MHz at code 5. At the nominal code the response rises 1.4 dB
at tt and 2.7 dB at ss_cold above its 1 MHz level below 300 MHz.

Sensitivity estimate
--------------------

The sensitivity is an estimate from .noise. ngspice has no noise in transient, so the input-referred
noise current of the ``noise`` bench (output noise to 1 GHz over the midband transimpedance, signal path
extracted) is turned into the optical modulation amplitude that gives a bit-error ratio of 1e-12 with
Gaussian noise, OMA = 2 Q i_rms / R, with Q = 7.034 and a responsivity R of 0.9 A/W (an InGaAs PIN
photodiode at 1310 nm). The eye is an estimate from the Verilog-A model, fitted at each corner, over
32,767 bits of PRBS15 at 1.25 Gb/s. Both come from ``make model-records`` (``tables/model_records.csv``).

.. list-table::
   :header-rows: 1

   * - Corner
     - Input noise
     - OMA for 1e-12
     - PRBS15 eye on the model
   * - tt
     - 240.9 nA
     - 3.77 uW (-24.2 dBm)
     - 90.7%
   * - ss_cold
     - 204.5 nA
     - 3.20 uW (-25.0 dBm)
     - 83.9%
   * - ff_hot
     - 274.0 nA
     - 4.28 uW (-23.7 dBm)
     - 97.9%

The model is linear, so it leaves out the compression of the CTLE's low-frequency transconductor. The
transistors' eye at 50 uA reads 89.5% at tt and 81.7% at ss_cold (``eye`` bench, CI run). These figures are the high mode's, from ``make model-records`` on 2026-12-21 with the gain legs
in place. The estimate leaves out the photodiode's dark current and the noise of the following stage.

Curves
------

The curves are drawn by ``scripts/plot_datasheet.py`` (``make datasheet-plots``) from one run of the
``ac``, ``noise`` and ``eye`` benches at the three corners, and the burst by ``scripts/plot_burst.py``
(``make burst plots``), all with the signal path extracted and the DAC and comparator from their
schematics.

Transimpedance against frequency, PEAK code 5:

.. image:: datasheet_transimpedance.png

Input-referred noise density, the output noise over the midband transimpedance:

.. image:: datasheet_noise.png

Eye at 50 uA pp, PRBS7 at 1.25 Gb/s, at tt and at the corner with the smallest opening:

.. image:: datasheet_eye.png

Power-on, search, sleep, wake-up and the first burst at tt, with two more copies of the front end
holding codes 0 and 63:

.. image:: burst_tt.png

Layout
------

The three signal-path cells are drawn by ``layout/signal_path.py`` and placed side by side, first
stage, CTLE and final stage from the left (``make layout-plot``). Every figure marked extracted above
comes from their capacitance-only extraction by Magic.

.. image:: signal_path_layout.png
   :width: 100%
