.. ------------------------------------------------------------------------------
.. design_review.rst : review findings of the plan and their tests
.. ------------------------------------------------------------------------------

Design review
=============

The plan of the Algip pixel was reviewed before any circuit was drawn, in three readings, by reviewers who had
only the specification and the plan. Each finding below holds a failing case worked by hand (DR-2 also by an ngspice
operating point on the kit's models), the fix that the plan now carries, and the test or run that covers it. The
result column gives the present state of that test, with the run that made it; "not yet covered" names the step of
the order of work (1 first cut, 2 corners and layout, 3 logic, model and datasheet) that will cover it. Figures are
from ``signoff sim signoff/pixel.toml BENCH`` at the corners named; from the corners work on, the core is the drawn
core's extraction unless a figure says schematic.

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
     - Oneshot bench, five corners: no PULSE in the frame-start dump, re-firing with COMP held high at 2.54 MHz or
       more. Comparator bench, five corners: COMP stays below 0.2 mV during INIT, and its current in INIT (0.26 to
       1.12 uA) is below its running bias. Rows ``frame_first``, ``frame_pair``, ``frame_init_pulses``, ``frame_vint`` (30 seeds at tt and
       ss_cold, 10 nA, code 27) and ``frame_dark_*`` (3 seeds, 50 pA, code 0), drawn core: no pulse in INIT and
       first period at least 0.5 T0 in every run made; the dark pair misses 2 T0 by 8 to 13 % at tt (open, listed;
       note on the frame start's first period). Over-range sweep at tt (``overrange_saturates``): 1.30, 2.57, 2.90,
       2.90, 2.90 MHz at 5 to 40 nA (schematic run). 30 dark seeds: not run (listed). In a CI
       run, seed 4 at ss_cold gave no value: the one-shot had cut its dump shorter than its phase delays, and PULSE
       rose in the frame-start dump (note on the one-shot's phase race); after the fix, seeds 1 to 5 at ss_cold
       (10 nA, code 27) give a first period of 0.90 to 1.24 T0 and no pulse in INIT (``signoff sim``), and all 30
       seeds at ss_cold 0.69 to 1.33 T0 with no pulse in INIT, pair error over 5 % in 7 (up to 7.9 %), VINT 50.9 to
       79.0 mV above VREF (``make frame-code63``'s first step). Its code-63 run on the worst of them (seed 17):
       first period 0.87 T0, pair error 0.95 %, no pulse in INIT, VINT 84.8 mV above VREF (listed). CI run of
       7cc9e25 (60 seeds at 10 nA): first period 0.67 to 1.36 T0, no pulse in INIT; pair error over 5 % in 12,
       VINT over 50 mV in 54 (listed); dark: first at least 0.62 T0, VINT at most 23.5 mV, pair 7.3 to 18.0 %.
   * - 2
     - An offset stored on a floating node is discharged by gate tunnelling (7 to 182 pA into an 8/2 um gate), and
       V(IN) follows it into every packet.
     - critical
     - No floating storage node: the OTA is chopped once per packet, so C x Vos alternates in sign; input-pair gate
       area on IN at most 10 um2. The OTA's NMOS mirror, first left outside the choppers, carried 2.8 mV of
       unchopped offset over 30 seeds and took the packet spread to 3.1 % at tt on the drawn core; a third
       chopper now swaps its two devices (0.24 mV left; note on the packet spread).
     - Packet bench prints both dumps of a chopper cycle and their mean; ``make packet-still`` holds the
       chopper (two schematic seeds at tt: held 11.82 and 12.15 fC against cycle means 12.00 and 12.49 fC, the
       difference not yet split between Vos and the toggles' own charge). The 10 ms frame (``make frame-10ms``)
       times each chopper cycle, two counts at a constant current, against the first: written, not run (about
       3.5 CPU-hours); a 0.4 ms trial at ff_hot held its 6 cycles within 0.0014 % of the first (listed).
   * - 3
     - The OTA must deliver I (1 + C_L / Cint), so V(IN) sits e below VREF and the packet grows to C (Vth + e); with a
       150 fF load e reached 1.8 to 3 mV at 10 nA.
     - high
     - No load added to VINT; gm / (1 + C_L / Cint) at least 15 uS at ss_cold; the term kept in the count budget.
     - Count bench, five corners: the pair mean of V(IN) - VREF at PHI_D's fall is -0.78 mV at 10 nA at tt and ff_hot,
       -0.22 mV at ss_cold, and the error after calibration 0.14 to 0.31 %. Row ``count_linearity`` (0.5 to 10 nA, tt and ss_cold): 0.85 % (tt) and 0.81 % (ss_cold) on the
       drawn core before the one-shot's rework (``signoff sim`` count_track); pair means -0.46 to -0.87 mV at tt.
   * - 4
     - Six transmission gates in series at 1.08 V put the middle taps in the dead band: 3 to 15 MOhm, plate A left
       short of VTH between dumps.
     - high
     - Two-level 8 x 8 select, single NMOS or PMOS switches outside the dead band, R_out at most 250 kOhm with the
       PHI_P gate pair; t_P,min at least 7 R_out C_A.
     - dac6 block bench, all 64 codes with the gate pair, five corners: R_out at most 194.7 kOhm (ss_cold, code 17).
       Row ``dac_rout`` at five corners; row ``count_code0`` (code 0, 5 nA on top, ss_cold): 0.27 % on the
       schematic, 0.85 % at tt on the drawn core (``signoff sim`` count).
   * - 5
     - With S_R open IN and VINT have no DC path, so .op rails the OTA and .noise reads a railed amplifier.
     - high
     - Noiseless bench-only DC path from VINT to IN with a source setting VINT; guard on VINT's set point and on the
       signal-path devices' saturation.
     - Row ``noise_setpoint``: VINT within 0.50 mV of its set point at five corners. The planted fault
       ``noise_no_dc_path`` (the DC path removed) runs and reads 749 mV at tt, so the row fails; every sign-off run
       repeats it. Row ``noise_saturation``: see DR-15.
   * - 6
     - A loop broken at the high-impedance output hands the VINT load to the test source and reads another loop.
     - high
     - Tian's two-injection return ratio between VOUT and VINT with the DC paths of DR-5.
     - Loop bench at five corners; its 1 fC step check agrees with the .ac margin of the same state within 2.6 deg
       at every corner.
   * - 7
     - A packet bench with ideal phases and no detector settles faster and reads 2 to 5 % high.
     - medium-high
     - Packet bench with bias_ref, dac6, the core and the one-shot, detector and pad on IN.
     - Row ``charge_match`` (command bench: the packet deck at code 27 against the count deck's inverse
       slope): 0.12 % at tt on the schematic before the one-shot's rework; 0.71 % at tt in the CI run of this revision on the
       drawn core (open, listed); in CI at tt only, the other four corners listed.
   * - 8
     - rhigh's spread and tempco move the bias 0.68x to 1.8x and every timing with it.
     - medium
     - Dump 60 to 170 ns, settling within the shortest PHI_D, highest rate at least 2 MHz, all over the spread.
     - Oneshot bench, five corners: dump 62 to 121 ns (106 ns at tt), highest rate 2.54 MHz or more. bias_ref
       bench: the bias current spreads 0.59x to 2.29x, wider than planned (see the notes). Rows ``dump_min``, ``dump_max``, ``rate_max``, ``tpmin``: after the one-shot's rework (timers on a
       cap_cmim tripping at a rhigh drop) dump 76.8 to 136.4 ns, rate at least 2.35 MHz, t_P,min at least 107 ns at
       five corners, and 75.6 to 139.7 ns at six crossings (``make crossings``; note on the one-shot at the crossings).
       After the width ramp moved to PHI_A's rise and the trip to three times the drop (note on the one-shot's phase
       race; a seed at ss_cold had cut its dump shorter than the phase delays): dump 63.2 to 154.7 ns, PHI_D 51.3 to
       110.8 ns, rate at least 2.23 MHz, t_P,min at least 94.2 ns at the five corners (oneshot bench, ``signoff sim``);
       at the six crossings (``signoff sim`` of the crossings configuration's oneshot bench) dump 60.4 (ff_hot_lv,
       0.7 % above the limit) to 157.9 ns, rate at least 2.14 MHz, t_P,min at least 92.4 ns, no overlap.
   * - 9
     - A 100 us ramp at 1.32 V reaches 1.08 V 18 us before its end; a plain beta multiplier moves 10 to 20 % per volt.
     - medium
     - Cascoded beta multiplier, current within 1 % from 1.08 to 1.32 V.
     - bias_ref bench, five corners: the current moves 0.62 to 0.72 % from 1.08 to 1.32 V. Row ``iref_supply``; ``startup``, from
       zero, at most 8.91 us (ss_cold, 1 us ramp); ``startup_zero``
       (lines released from the zero state) 0.13 to 4.3 us; planted start-up fault caught by ``startup_zero`` at tt,
       ss_cold and ss_hot, by ``startup`` at ss_cold (these three from the clean-clone CI run of 01ad1d3). Crossing
       ss_hot_bcs: 1.32 % supply change (listed).
   * - 10
     - The first area budget summed to more than the pitch.
     - medium
     - Core at most 850 um2 with the capacitors over the devices, counter from the flow, reserve at least 300 um2.
     - The layout script prints the core's box, 928.0 um2 since the mirror chopper (847.9 before), over the
       plan's 850 um2 (listed); ``make area`` adds it; the counter's area: step 3.
   * - 11
     - INIT rising inside a dump overlaps PHI_P with PHI_A and PHI_D; a clock mux gives flops an extra edge; no clear
       at power-up.
     - high
     - INIT blocks only new triggers, a running dump completes; readout sequence with PULSE gated in shift; RST_N
       clears all flops.
     - INIT part: oneshot bench, INIT 2, 52, 102 and 151 ns into a dump at five corners: no overlap of PHI_P with
       PHI_A or PHI_D, every dump completes. Counter part: not yet covered (step 3).
   * - 12
     - The 500 um2 given to bias_ref, dac6 and oneshot was a guess that the DAC alone exceeds.
     - critical
     - Every block counted device by device from its netlist; DAC switches single-device outside the dead band.
     - ``make area`` counts each netlist: dac6 alone counts 844 um2 against the 525 um2 left to three blocks, so the
       select returns to review (open, listed); the core's box and the counter's area come in steps 2 and 3.
   * - 13
     - Chopper and Creset switches passing 0.70 V at 1.08 V sit in the dead band: a 160 kOhm switch costs 24 deg of
       margin and raises the noise.
     - high
     - PMOS switches with their n-well on VREF, W/L at least 8; the same check on S_R and the Creset switches.
     - Rows ``chopper_ron`` and ``switch_ron`` (operating point, node voltages only): at most 2.75 and
       5.49 kOhm (ss_cold). Loop and noise benches run with
       these switches in place.
   * - 14
     - Each chopper toggle moves VINT by about 2 NG Vos, so successive periods alternate.
     - medium-high
     - Rates over an even number of periods from a known chopper state; pair means; frame start judged on two
       periods.
     - Count bench counts two periods, a chopper pair, and prints the state it starts from (state 1 at every
       current and corner). The frame-start rows judge the first period and the pair (DR-1).
   * - 15
     - The chopper switches run in triode, so a blanket saturation guard fails a sound circuit; benches saw one
       chopper state.
     - medium
     - Guard names the signal-path devices and holds the chopper switches to \|Vds\| below 5 mV; noise and loop run
       both chopper states and report the worse.
     - Row ``noise_saturation`` names the signal-path devices: none out of saturation at tt and ss_cold; 6, 4 and 6
       at ss_hot, ff_cold and ff_hot, where the OTA's NMOS cascodes leave saturation over the wide bias spread (open,
       listed; three recorded attempts in the note on the noise-saturation attempts: at ff_hot the guard's two
       conditions on the mirror and its cascode add up to VTn >= 4kT/q, which the kit misses by 8.6 mV). The
       input-chopper switches' \|Vds\| is 0.20 to 0.63 mV (row ``chopper_vds``, five corners). Noise and loop run both chopper states; on the schematic, without mismatch,
       the two give the same figures.
   * - 16
     - Benches that instantiate ``ctia`` would never see the drawn core, and the loop probe had no place outside it.
     - high
     - Separate VOUT and VINT pins on ctia and core, joined in the pixel; noise, loop and packet instantiate core;
       the packet found at the pins.
     - Noise, loop and packet instantiate ``core``. ``make packet-path`` at tt: the pin-level packet (12.294 fC)
       is 0.26 % above the channel charge through the B-to-IN switch and the IN-side chopper switches. Noise, loop
       and packet run on the drawn core's extraction in every sign-off run.
   * - 17
     - The counter was missing from the whole-pixel runs and from power.
     - medium
     - The routed counter's netlist on PULSE in count, frame start and power.
     - Not yet covered (step 3).
   * - 18
     - With S_R closed the loop is faster (about 1.8 times the crossover), and the loop bench left INIT out.
     - high
     - INIT with S_R closed and the detector connected is one of the loop bench's states.
     - Loop bench on the drawn core with the mirror chopper: INIT is the worst state, 63.0 deg (ff_cold) to
       68.8 deg at the five corners (52.9 deg at 4.5 folding-source units before); the INIT step check agrees
       within 2.9 deg. Its transient had stopped at its start at ss_hot and ff_cold in the CI run of fa0abb7: the
       DC path's inductor closed a second loop through S_R; the path is now opened for that step.
   * - 19
     - The kit's standard-cell CDL uses M-lines that ngspice cannot load.
     - high
     - Instance list from ``write_cdl``, cells from the kit's standard-cell SPICE library.
     - Not yet covered (step 3).
   * - 20
     - A latch inside the core left .op benches without a chopper state on the extracted netlist.
     - high
     - The toggle and the INIT release moved into the one-shot; core takes CHP and CHN as inputs.
     - ``ctia`` and ``core`` hold no state; noise and loop set the chopper state with DC sources and print it with
       the guard's node voltages. On the drawn core the guards read labelled nets; the saturation guard estimates vdsat from node
       voltages (open at ss_cold and ff_hot, listed).
   * - 21
     - A committed counter netlist goes stale against its RTL.
     - medium
     - The flow writes the netlist under ``build/`` in every run; nothing generated is committed.
     - Not yet covered (step 3).

Review of the corners work
==========================

The corners work was reviewed on the landed design (commit 24e3cde) by runs (a clean-clone CI run, a pixel
transient read as waveforms, single benches) and by a reading of the benches against the specification's rows.
Figures are from the clean-clone CI run of 991e182 unless a figure names another run; before-and-after figures of
each bench changed are in the notes on CI time and on the packet bench's one pass.

.. list-table:: Findings of the review of the corners work, fixes and tests
   :header-rows: 1
   :widths: 5 25 8 25 37

   * - R
     - failing case
     - severity
     - fix
     - test or run, and result
   * - 1
     - ``charge_sigma`` had no value: 5 of 150 packet runs found no operating point for the Cint .ac, taken with
       the one-shot in a started frame, whose bistables have no DC state there.
     - high
     - The .ac holds the one-shot's INIT high on a net of its own (the core's INIT low, S_R open), the state the
       count bench's .ac uses; one drive level. The bench also runs in one pass: an ideal comparator on the
       one-shot's COMP input puts each trigger where VINT reaches VREF (the two-pass bench's prediction had put
       triggers 2 and 3 up to 39 mV above it), and the run stops at trigger 3.
     - Two-pass bench with the new .ac, 30 seeds at tt: q_fc within 0.021 % of before in 27 seeds, 0.038 to
       0.052 % in three (the old placement's residual times a Cint that INIT's chopper state moves by 0.38 fF).
       One pass at VREF: -0.31 to +0.39 % seed by seed, sigma/mean 0.754 to 0.788 % (the repaired placement, with
       both benches' figures in the note). CI: 150 of 150 runs print q_fc; ``charge_sigma`` is met, sigma/mean 0.789 % tt, 0.846 % ss_cold, 0.873 % ss_hot, 0.744 % ff_cold, 0.751 % ff_hot.
   * - 2
     - Cint on the extracted core was 56.6 fF at tt (51.6 fF ff, 61.6 fF ss), 13 % over the specification's 50 fF:
       the units were sized from the area term alone.
     - high
     - Cint's and Creset/CDS's eight cap_cmim units at 2.70 um in ``ctia.spice`` and the layout script; the script
       places the buses from the kit PCell's own plate extents; PB's column trim retuned to -0.6 um.
     - Count bench's .ac: 50.12 fF at tt (0.24 % over 50 fF), 54.48 / 54.50 fF at ss, 45.75 / 45.77 fF at ff
       (``signoff sim``); ``cap_match`` (core configuration) 0.063 to 0.158 % at the five corners; every row ran on this core in the CI run.
   * - 3
     - CI took 5,119 s, and 6,139 s in the review's clean-clone run: 677 CPU-minutes, the count bench's
       ``tran 2n`` capping its step through ramps of up to 23 us.
     - high
     - count and count_track: a 20 ns cap, the second core out of the transients, run lengths from the measured
       Cint and Vth; packet in one pass stopped at its last trigger; init_dump and overrange shorter; frame_start
       unchanged (every larger step moved a figure). No row, sample, corner or current dropped.
     - CI run of 46068b6: 4,201 s and 481 CPU-minutes (packet 194, frame_start 139, count 46; table in the note on CI time); CI run of 991e182: 3,980 s; of 01ad1d3: 3,818 s and 486 CPU-minutes, SIGNOFF OPEN with every open item listed. Over the 40 minutes asked for: listed (``ci_time``).
   * - 4
     - The project rows ``frame_pair``, ``frame_vint``, ``frame_dark_pair``, ``noise_saturation``,
       ``charge_match`` and the crossings items each had three recorded attempts.
     - medium
     - No more work on them before the specification is built; each stays on the pending list with its figure.
     - Pending list, reasons checked against this run: ``frame_pair`` 18 of 60 seeds over 5 % (up to 8.70 %), ``frame_vint`` 58 of 60 over 50 mV (up to 84.0 mV), ``frame_dark_pair`` 9.4 to 19.8 %, ``noise_saturation`` 6 at ff_hot, ``charge_match`` 1.33 % at tt; the crossings items are not rerun on the 50 fF core (listed).
   * - 5
     - ``count``, ``count_track`` and ``frame_start`` read Vth just before PHI_P's fall at each current, so a plate
       A left short by the DAC's recharge lowers the reference with the rate, and the error hides.
     - medium
     - Vth read once, 10 to 20 ns before INIT's fall (PHI_P high, VTH settled through INIT; the run fails if PHI_P
       is low there), used in every reference; the late reading printed beside it with their difference.
     - At tt the recharge difference is -0.036, -0.051 and -0.091 mV at 0.5, 2 and 10 nA (count) and about
       -0.1 mV at 10 nA (frame_start); count.err_pct 0.986 to 0.969 % at tt with the settled reference. CI: over the count and count_track runs the difference at 10 nA is -0.067 to -0.125 mV, over frame_start's runs -0.027 to -0.161 mV, all under a thirtieth of a code (5 mV).
   * - 6
     - No row judged the DAC's level: a crossed coarse line (code 27 at 159 mV) passed every row, since the count
       reads the level back into its own reference.
     - high
     - Rows ``dac_error`` (``dac6.err_mv_max`` at most 2.5 mV, half a code, every code and corner) and ``dac_inl``
       (at most 0.5 mV); the crossings configuration has them too. Planted fault: groups 2 and 3's coarse lines
       crossed.
     - CI: ``dac_error`` 0.22 to 0.43 mV at the five corners; ``dac_inl`` at most 0.006 mV (read as printed); the crossed coarse line is caught by ``dac_error`` at 40.1 to 40.2 mV at every corner.
   * - 7
     - ``startup`` timed the current against its own final value, so a reference stuck at leakage (78 pA at
       ss_cold with the start-up leg cut) read as started.
     - high
     - The running current comes from an operating point of a third reference on a steady supply, held in the
       running state by a .nodeset on its own lines; a run whose final current is more than 2 % from it prints no
       time (both start-up rows). The start-up fault is planted for both rows.
     - CI of 01ad1d3, from zero: ``startup`` 0.49 to 8.91 us with the 1 us ramp, 0 us with the 100 us ramp;
       ``startup_zero`` 0.13 to 4.30 us. Leg cut: ``startup_zero`` 29.1 us at tt, 21.1 us at ss_hot; at ss_cold the
       reference ends at 78 pA and neither row prints a time. Before e022608 the .nodeset sat on the timed
       reference's lines, which ngspice takes as tran uic's initial state: ``startup`` read 2.45 us at ss_cold, seeded.
   * - 8
     - ``loop`` took 180 deg plus T's phase without checking T's sign or the operating point, so swapped OTA
       inputs could print about 270 deg.
     - medium
     - Each state fails if T's phase at 10 kHz is more than 45 deg from 0, if its margin comes out above 180 deg,
       or if VINT is more than 5 mV from its set point.
     - At tt: VINT within 0.82 mV of its set point, T's phase at 10 kHz 22.8 deg, margin 64.8 deg; swapped OTA
       inputs fail the bench (a trial on the schematic, not kept as a planted fault). CI: margin 62.5 to 68.2 deg at the five corners, no guard failed.
