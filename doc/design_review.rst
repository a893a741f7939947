.. ------------------------------------------------------------------------------
.. design_review.rst : review findings of the plan and their tests
.. ------------------------------------------------------------------------------

Design review
=============

The plan of the Algip pixel was reviewed before any circuit was drawn, in three readings, by reviewers who had
only the specification and the plan. Each finding below holds a failing case worked by hand (DR-2 also by an ngspice
operating point on the kit's models), the fix that the plan now carries, and the test or run that covers it. The
result column gives the present state of that test, with the run that made it; "not yet covered" names the step of
the order of work (1 first cut, 2 corners and layout, 3 logic, model and datasheet) that will cover it.

Severity follows the review: critical (the pixel does not work), high (a row of the specification is missed or
judged on the wrong circuit), medium (a row is at risk or a budget is wrong).

.. list-table:: Findings, fixes and tests
   :header-rows: 1
   :widths: 5 25 8 25 37

   * - DR
     - failing case
     - severity
     - fix
     - test or run, and result
   * - 1
     - At INIT's fall VINT sits at the trip point, so COMP may already be high; an edge trigger never fires and the
       frame counts zero. The same stall comes above the highest rate.
     - critical
     - One-shot level-triggered and re-arming after t_P,min; one uncounted frame-start dump on ARM, raised at least
       20 ns after S_R opens; no new trigger during INIT; comparator output clamped low in INIT.
     - Frame-start bench over 30 seeds and the over-range sweep: not yet covered (step 2). The one-shot's frame-start
       dump, re-firing and clamp are printed by the oneshot bench (see result table below).
   * - 2
     - An offset stored on a floating node is discharged by gate tunnelling (7 to 182 pA into an 8/2 um gate), and
       V(IN) follows it into every packet.
     - critical
     - No floating storage node: the OTA is chopped once per packet, so C x Vos alternates in sign; input-pair gate
       area on IN at most 10 um2.
     - Packet bench prints both dumps of a chopper cycle; the 10 ms frame at ff_hot: not yet covered (step 2).
   * - 3
     - The OTA must deliver I (1 + C_L / Cint), so V(IN) sits e below VREF and the packet grows to C (Vth + e); with a
       150 fF load e reached 1.8 to 3 mV at 10 nA.
     - high
     - No load added to VINT; gm / (1 + C_L / Cint) at least 15 uS at ss_cold; the term kept in the count budget.
     - Count bench prints the pair mean of V(IN) - VREF at PHI_D's fall at 0.5, 2 and 10 nA; the 1 and 5 nA points at
       ss_cold: not yet covered (step 2).
   * - 4
     - Six transmission gates in series at 1.08 V put the middle taps in the dead band: 3 to 15 MOhm, plate A left
       short of VTH between dumps.
     - high
     - Two-level 8 x 8 select, single NMOS or PMOS switches outside the dead band, R_out at most 250 kOhm with the
       PHI_P gate pair; t_P,min at least 7 R_out C_A.
     - dac6 block bench prints R_out at codes 0, 27, 32 and 63 with the gate pair; the row over codes 0, 8, 27, 43,
       63 at every corner: not yet covered (step 2).
   * - 5
     - With S_R open IN and VINT have no DC path, so .op rails the OTA and .noise reads a railed amplifier.
     - high
     - Noiseless bench-only DC path from VINT to IN with a source setting VINT; guard on VINT's set point and on the
       signal-path devices' saturation.
     - Noise bench guard (row ``noise_op``) and the planted fault that removes the DC path.
   * - 6
     - A loop broken at the high-impedance output hands the VINT load to the test source and reads another loop.
     - high
     - Tian's two-injection return ratio between VOUT and VINT with the DC paths of DR-5.
     - Loop bench; the transient step cross-check (step 2 for all corners).
   * - 7
     - A packet bench with ideal phases and no detector settles faster and reads 2 to 5 % high.
     - medium-high
     - Packet bench with bias_ref, dac6, the core and the one-shot, detector and pad on IN.
     - Packet bench built so; its charge against the pixel's charge per count: not yet covered (step 2).
   * - 8
     - rhigh's spread and tempco move the bias 0.68x to 1.8x and every timing with it.
     - medium
     - Dump 60 to 170 ns, settling within the shortest PHI_D, highest rate at least 2 MHz, all over the spread.
     - Oneshot bench at five corners (first figures below); the row: not yet covered (step 2).
   * - 9
     - A 100 us ramp at 1.32 V reaches 1.08 V 18 us before its end; a plain beta multiplier moves 10 to 20 % per volt.
     - medium
     - Cascoded beta multiplier, current within 1 % from 1.08 to 1.32 V.
     - bias_ref bench prints the change over the supply range; startup bench at both ramps, five corners.
   * - 10
     - The first area budget summed to more than the pitch.
     - medium
     - Core at most 850 um2 with the capacitors over the devices, counter from the flow, reserve at least 300 um2.
     - Not yet covered: the core's box (step 2) and the counter's area (step 3).
   * - 11
     - INIT rising inside a dump overlaps PHI_P with PHI_A and PHI_D; a clock mux gives flops an extra edge; no clear
       at power-up.
     - high
     - INIT blocks only new triggers, a running dump completes; readout sequence with PULSE gated in shift; RST_N
       clears all flops.
     - INIT part: oneshot bench, INIT 0, 50, 100 and 149 ns into a dump; counter part: not yet covered (step 3).
   * - 12
     - The 500 um2 given to bias_ref, dac6 and oneshot was a guess that the DAC alone exceeds.
     - critical
     - Every block counted device by device from its netlist; DAC switches single-device outside the dead band.
     - ``make area`` counts each netlist; it cannot close until the core's box and the counter's area exist
       (steps 2 and 3).
   * - 13
     - Chopper and Creset switches passing 0.70 V at 1.08 V sit in the dead band: a 160 kOhm switch costs 24 deg of
       margin and raises the noise.
     - high
     - PMOS switches with their n-well on VREF, W/L at least 8; the same check on S_R and the Creset switches.
     - R_on of every such switch by operating point: not yet covered (step 2). Loop and noise benches run with
       these switches in place.
   * - 14
     - Each chopper toggle moves VINT by about 2 NG Vos, so successive periods alternate.
     - medium-high
     - Rates over an even number of periods from a known chopper state; pair means; frame start judged on two
       periods.
     - Count bench counts four periods from chopper state 1 and prints that state; the frame-start criterion:
       not yet covered (step 2).
   * - 15
     - The chopper switches run in triode, so a blanket saturation guard fails a sound circuit; benches saw one
       chopper state.
     - medium
     - Guard names the signal-path devices and holds the chopper switches to |Vds| below 5 mV; noise and loop run
       both chopper states and report the worse.
     - Noise bench guard in both states (row ``noise_op``); loop bench in both states.
   * - 16
     - Benches that instantiate ``ctia`` would never see the drawn core, and the loop probe had no place outside it.
     - high
     - Separate VOUT and VINT pins on ctia and core, joined in the pixel; noise, loop and packet instantiate core;
       the packet found at the pins.
     - Noise, loop and packet instantiate ``core``; the pin-level packet against the switch-path charge at tt; the
       extracted runs: not yet covered (step 2).
   * - 17
     - The counter was missing from the whole-pixel runs and from power.
     - medium
     - The routed counter's netlist on PULSE in count, frame start and power.
     - Not yet covered (step 3).
   * - 18
     - With S_R closed the loop is faster (about 1.8 times the crossover), and the loop bench left INIT out.
     - high
     - INIT with S_R closed and the detector connected is one of the loop bench's states.
     - Loop bench's INIT state at five corners.
   * - 19
     - The kit's standard-cell CDL uses M-lines that ngspice cannot load.
     - high
     - Instance list from ``write_cdl``, cells from the kit's standard-cell SPICE library.
     - Not yet covered (step 3).
   * - 20
     - A latch inside the core left .op benches without a chopper state on the extracted netlist.
     - high
     - The toggle and the INIT release moved into the one-shot; core takes CHP and CHN as inputs.
     - ``ctia`` and ``core`` hold no state; noise and loop set and print the chopper state with DC sources.
   * - 21
     - A committed counter netlist goes stale against its RTL.
     - medium
     - The flow writes the netlist under ``build/`` in every run; nothing generated is committed.
     - Not yet covered (step 3).
