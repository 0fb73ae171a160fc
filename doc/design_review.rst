Design review
=============

The plan was reviewed before design work by reviewers who had only the requirements and the plan.
Each finding below names the case that failed on paper, how serious it is, what was changed, and the
run that covers it. A second reading of the plan added two cases, listed after the first nine, and the
review before the signal path was drawn added five more. The review of the finished front end, which
read every cell, bench, post script, the layout script, the logic and its flow and ran block benches on
the extracted signal path, added the twelve cases from 17 on. The last four of them are the work after
the peaking range and the gain modes. The review of the gain-mode plan added the five cases from 29 on.

.. list-table::
   :header-rows: 1
   :widths: 4 30 14 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Standard-Vt inverters sit in weak inversion at ss_cold (1.62 V, -40 C), so gm and the CTLE gain fall
       and transimpedance lands near 62 dBOhm.
     - Breaks transimpedance, bandwidth, eye and function at ss_cold
     - Every signal-path inverter uses nfet_01v8_lvt and pfet_01v8_lvt from one unit finger (2/0.15 and
       6/0.35 um). The CTLE's LF transconductor is degenerated with res_high_po.
     - ``ac``, ``loop`` and ``eye`` benches at ss_cold
   * - 2
     - Start-up judged across the search reads 0.8 to 1.3 us, because trials move the output and the
       comparator current leaves the supply only when CAL falls.
     - Breaks start-up at every corner
     - rst_n is held low 200 ns after the supply ramp, the logic drives code 32 with CAL low in reset,
       and start-up is judged against that reset state.
     - ``burst`` bench, startup row
   * - 3
     - The DAC mirrors restart in series from the gated IREF, so the sinks run without the source for
       tens of ns and wake-up takes 75 to 170 ns at ss_cold.
     - Risks wake, start-up and function at ss_cold
     - IREF is 40 uA and the PMOS source half is fed straight from the IREF line, beside the NMOS sinks.
     - ``burst`` wake row, and the ``dac_restart`` block bench (net current 50 ns after EN)
   * - 4
     - A 7 dB shortfall of CTLE boost leaves the bandwidth at 440 to 560 MHz.
     - Risks bandwidth at tt and ss_cold
     - At least 7 dB of boost at 600 MHz at the nominal setting at tt, and 5.7 dB at every corner.
     - ``ac`` bandwidth row at every corner, ``ctle_boost`` block bench
   * - 5
     - ZSEL switches at the mid-rail gate nodes have no overdrive at ss_cold, so the zero moves with corner.
     - Breaks bandwidth at ss_cold for all but one code
     - Each zero step was a res_high_po leg and a MIM capacitor to VSS, switched by an NMOS at its VSS end.
     - Replaced by the peaking range of 21, whose switches sit at the supply rails: ``make
       peaking-sweep`` and the peaking rows
   * - 6
     - The capacitance at IN exceeds the plan, so the first pole drops and amplifier noise rises.
     - Minor
     - 160 fF is budgeted at IN from the first stage and DAC, and Rf1 and the zero follow from it.
     - ``noise`` and ``ac`` rows
   * - 7
     - The DAC noise line of 60 nA cannot be met with 64 uA of standing current at code 32.
     - Risks noise at ss_cold
     - DAC noise budget of 120 nA at code 32, degenerated units, and the noise bench runs at code 32.
     - ``noise`` bench, noise row
   * - 8
     - ``clipped`` at code 0 is ambiguous: a trim of 0 and an offset beyond the range end alike.
     - Minor
     - One more trial at code 0 after the six bits, so the search takes 36 of the 64 cycles.
     - ``logic`` bench: cases trim_at_code_0, beyond_code_0, beyond_high_end and beyond_low_end of
       ``rtl/offset_search_tb.sv``, logic_bench row
   * - 9
     - The power-down current omits the always-on logic's leakage.
     - Minor, inside the margin
     - The power bench includes the synthesised logic as a netlist of kit cells on the measured supply.
     - ``power`` bench, power_down row
   * - 10
     - The line card's 25 MHz clock keeps running in sleep. About 20 flip-flops at 10 fF of clock load
       draw about 10 uA at 1.98 V, twice the power-down limit, while a bench with the clock held still
       reports only leakage.
     - Breaks power-down at ff_hot
     - The logic gates its own clock with a latch-based gate while EN is low or DONE is high, and EN low
       resets an unfinished search asynchronously. The power bench runs CLK through the sleep window.
     - ``power`` bench with CLK running into the synthesised logic, power_down row
   * - 11
     - Wake-up judged only near code 32 hides a slow DAC, whose source and sink errors cancel there. At
       code 53 a 70% restart leaves 6.3 uA, 18 to 25 mV at the output.
     - Risks wake at every corner
     - The burst bench also wakes two copies of the front end holding codes 0 and 63, each judged
       against its own settled output and supply current, and burst.wake_ns is the slowest of the three.
     - ``burst`` bench, wake row
   * - 12
     - The loop bench opened each loop by altering the stage's own feedback resistor, and the noise bench
       printed that resistor's noise by its device name. An extracted netlist renumbers its devices, so
       both lines raise an ngspice error and void the run.
     - Breaks stability and noise from the first drawn cell
     - first_stage has a port RF1 and final_stage a port RF2 at the far end of the feedback resistor.
       ``armwake`` joins RF1 to V1 and RF2 to OUTN, and the loop bench breaks each loop there. The noise
       bench shows that Rf1 makes noise at IN with EN low, by net, and no bench names a device inside a
       drawn cell.
     - ``loop`` and ``noise`` rows on the extracted view
   * - 13
     - A feedback resistor drawn as series segments gains a contact head and about 0.25 um of effective
       length per segment, which LVS does not see. Rf1 in three segments takes the ff_hot bandwidth from
       700 to 584 MHz.
     - Breaks bandwidth and core_bandwidth
     - Each feedback resistor is one straight segment (Rf1 0.69 by 19 um, Rf2 1.41 by 7.2 um), and the
       schematic is written the same way. The extracted sizes are compared with the schematic's.
     - ``ac`` and ``signal_path_ac`` on the extracted view, and the planted layout fault (Rf1 drawn as
       five segments)
   * - 14
     - Fast and hot at 1.62 V with low R and C gave 636 MHz on the schematic, and coupling from IN to V1
       costs about 15 MHz per fF there because it sits across Rf1.
     - Breaks bandwidth at that crossing once drawn
     - Coupling from IN to V1 has its own budget of 0.5 fF. Rf1 was shortened from 21 to 19 um so that
       the schematic holds at least 690 MHz at every crossing before drawing.
     - ``make crossings``, ``ac`` bench, core_bandwidth row
   * - 15
     - Transimpedance at ss, -40 C, 1.62 V with low R and C was 66.1 dBOhm, because it follows the absolute
       resistor value. Lowering Rf1 for bandwidth takes it under the limit.
     - Risks transimpedance at that crossing
     - Rf2 was lengthened from 4.6 to 7.2 um, which raises the transimpedance by about 2 dB for little
       bandwidth, and the final stage's phase margin was checked again.
     - ``make crossings``, ``ac`` and ``loop`` benches
   * - 16
     - signoff stops a bench at 30 minutes unless the bench sets ``minutes``, and the burst bench, which
       simulates three front ends, grows by about half in devices once the cells are extracted.
     - Risks start-up, wake and function through a time-out, and the CI time
     - Every long bench sets ``minutes``, and no CI run may exceed 20 minutes. The single burst deck
       did pass 20 minutes at ss_cold once extracted, so the end-code wake-ups run as their own short
       deck beside the searched front end, and burst.wake_ns is still the slowest of them.
     - CI wall time, burst bench time at ss_cold
   * - 17
     - The search's reset was a gate of EN, so EN falling within clock-to-Q of the last edge stored code
       32 with DONE high, and the wrong code was held through every later wake.
     - Loses the stored trim
     - EN passes a two-flop synchroniser on CLK, and the search restarts synchronously, so every EN edge
       either completes the search with its code or restarts it.
     - ``logic`` bench: EN dropped at 61 phases across the last edges, exact-code checks, on the RTL and
       on the synthesised cells with 1 ns clock-to-Q
   * - 18
     - Start-up was judged against the circuit's own later value, from a 200 ns supply ramp that the
       circuit tracks, so a dead start read 0 ns.
     - Row passes without showing start-up
     - A 10 ns supply step, and a reference from a separate copy at the reset code after a wake, which
       fails the bench unless its outputs sit at the trip point of its V1.
     - ``burst`` bench, shown failing on a copy whose first stage is held off
   * - 19
     - Wake-up was judged on the differential output only, which the power-down clamps hold inside the
       window in sleep, and after 300 ns of sleep only.
     - Row can miss a slow common-mode recovery
     - OUTP and OUTN are each judged as well, the criterion that sets the time is printed, and one copy
       wakes after 5 us of sleep.
     - ``burst`` bench, wake row
   * - 20
     - Printed self-checks gated nothing, and EN fell one clock cycle after DONE.
     - Rows can pass on a wrong state
     - rf1_noise_ratio, DONE and ``clipped`` of the offset bench are rows, the burst bench fails unless
       DONE and the code are held from before EN falls to after the wake, and EN falls seven cycles after
       DONE.
     - ``noise``, ``cal`` and ``burst`` benches, each row shown failing on a scratch copy
   * - 21
     - A low-frequency doublet of the CTLE's zero legs lifted the gain 1.3 dB from 1 to 100 MHz, overstated
       the bandwidth and set the group-delay ripple; switching a leg with EN high kicked the output by
       497 mV.
     - Margin overstated, stretch row missed, setting cannot change between bursts
     - A peaking range of eight settings on balanced HP fingers switched at their rail ends, with no leg
       capacitor; the ``ac`` bench prints the 100 MHz level and the peaking.
     - ``peaking`` and ``peak_change`` rows, ``make peaking-sweep``
   * - 22
     - The planted layout fault (Rf1 drawn narrow) was caught by LVS, against its description.
     - A false claim
     - The fault now draws Rf1 as five series segments, which LVS merges and passes.
     - ``signal_path`` faults, LVS run on the patched copy
   * - 23
     - The first stage's drain vias carried about 0.32 mA each at ff_hot against the kit's 0.29 mA.
     - Electromigration
     - Vias, strips, trunks and rails are sized from the ff_hot current, for both stages and the CTLE.
     - Layout script, current table in the design notes
   * - 24
     - The parasitic budgets were compared per cell, not per node: IN to V1 3.0 fF against 0.5 fF, V1
       about 19 fF and OUTP about 19.5 fF against 10 fF.
     - Bandwidth margin
     - Drain contacts trimmed where resistance allows, checked with resistance extracted, and the notes
       tabulate whole nodes. The budgets are still missed and listed.
     - Extracted ``ac`` and ``signal_path_ac``
   * - 25
     - The front end keeps a 50% eye only up to about 90 uA pp, and IN rises above the supply at 500 uA.
     - Overload about 4 dB early, overstress at IN
     - Three gain modes set by GAIN with each grant, from 11 uA pp to 1.5 mA pp, and an input clamp from IN
       to RF1 that holds IN under 1.42 V at 2 mA.
     - ``range_eye`` rows of each mode, ``overload`` rows
   * - 26
     - Wake-up is set by the DAC's bias line and the CTLE's replica node, 49 ns against about 16 ns in the
       best burst-mode receivers.
     - Slower than the field
     - The new CTLE has no leg capacitors; its one bias capacitor, 1 pF on the NMOS bias, charges through
       four replica quarters. A low-impedance IREF input and a precharge are later work.
     - Later work, ``burst`` wake row
   * - 27
     - A 1 uA DAC step is 3.6 mV at the output, so the residual offset sits near the eye's edge at the
       sensitivity limit, and it drifts with temperature once held.
     - Sensitivity penalty of up to about 4 dB
     - Later work: a finer step, a comparator that cancels its own offset, and a re-trim in idle slots.
     - Later work
   * - 28
     - The differential output rejects the supply by only 7 to 8 dB at 100 MHz.
     - About 110 nA at the input per mV of ripple
     - Later work: a replica or a regulated stage supply.
     - Later work
   * - 29
     - The gain legs' switches and the clamp load IN and V1 with their whole off capacitance, not only their
       coupling, and took the high mode to 587 MHz at ff_hot in the plan's check. A leg returned to V1
       would also close the loop bench's break.
     - Breaks the locked bandwidth row in the high mode
     - Rf1 shortened from 19 to 15 um and Rf2 lengthened from 7.2 to 8.3 um, switches halved after the
       first drawing, every leg and the clamp returned to RF1. The high mode holds at least 692 MHz against
       its in-band level at every crossing, extracted.
     - ``ac`` at the crossings (``make crossings``), ``loop`` and ``signal_path_ac`` with the legs drawn
   * - 30
     - A leg capacitor switched with EN high is pumped at wake and kicks the output by about 0.5 V when it
       is switched on later.
     - Breaks a GAIN change between back-to-back bursts
     - The peaking range moves no capacitor's charge, and the legs are resistors with transmission gates.
       A GAIN change with EN high, the OUTP DAC at its end code, settles within 5.3 ns (``mode_change``, CI run).
     - ``mode_change`` row
   * - 31
     - The lower modes' low ends cannot fail on the plain eye, because the transient is noise-free and the
       chain linear at small amplitude.
     - Rows pass while the range fails in use
     - Each range's bottom is judged on the threshold eye: the decision level at the eye's centre moved by
       the mode's residual-offset bound either way, less 2 Q sigma at Q = 7 from the same run's .noise (an
       estimate). Product code with tests of known answer, an offset of each sign included.
     - ``range_bottom_*`` rows, ``tests/test_measure.py``, ``tests/test_modes.py``
   * - 32
     - Trim runs for two more modes at three corners, more searches in the burst deck and a dozen mode
       eyes add at least 38 CPU minutes to CI.
     - CI over 30 minutes
     - The lower modes' residuals come from the same offset runs, read after the search; their 16-sample
       record runs in ``make mode-mismatch``. The burst deck steps coarsely outside the burst. A CPU-time
       table of the benches is kept in the design notes.
     - CI wall time, design notes
   * - 33
     - A mode-scaled reference cannot drive the input DAC: the low mode needs 22 to 26 times its range at IN.
     - Trim of the lower modes unbuildable that way
     - A 5-bit DAC at OUTP, 3.6 uA a step, trims the mid and low modes, one code each, searched after the
       high mode at power-on and held through sleep. The input DAC keeps the high mode.
     - ``offset_mid`` and ``offset_low`` rows, ``outp_dac`` bench
   * - 34
     - The eye signal's 30 uA mean at IN turned the LF NMOS off at ss_cold, for 63.3 dBOhm.
     - Breaks transimpedance in use
     - PMOS units carry the LF gm, beside an NMOS sink on biasn.
     - ``transimpedance_lit`` row, ``make photocurrent``
