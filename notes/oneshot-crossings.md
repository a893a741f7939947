# One-shot timers out of range at the crossings of the specification's ranges

The one-shot of the note on its timing capacitors timed the dump and the re-arm on NMOS gates charged by a starved
PMOS current, each ramp ending where a PMOS detector saw VDD - Vsg. At the five locked corners the oneshot bench gave a
dump of 62 to 121 ns, but at the crossings (the crossings configuration: process ss or ff, 1.08 to 1.32 V, 0 to
85 C, passives at the other extreme) it gave 26.4 ns at ss_hot_bcs and 249 ns at ff_cold_wcs, and a highest rate of
1.36 MHz at ff_cold_wcs (DR-8 asks for 60 to 170 ns and at least 2 MHz).

Cause: the width was about C_ox (VDD - Vsg - Vtn) / Iu. The swing moves with the supply and both thresholds, and the
bias current moves with rhigh, temperature and the beta multiplier's own MOS terms (see the note on the bias
spread). The locked corners pair these so that they roughly cancel; the crossings pair them the other way.
The re-arm timer (t_P,min) worked the same way.

Fix: each timer charges a cap_cmim from VSS with a fixed fraction of Iu (two stacked PMOS fingers of the same
geometry as the comparator's tail fingers), and one comparator, shared because the two ramps never run together,
trips when the ramp reaches the drop of half its tail current across an rhigh in the reference side's source. The
time is then C x R times a ratio of two mirrors of Iu: the bias current's spread cancels, and the swing no longer
holds VDD or a threshold. The comparator runs only in the dump and in PHI_P until RDY (an RS latch), so the idle
current stays at a few nA. Two details mattered in the transient runs:

- The comparator's common source steps up by about 0.25 V when it is enabled, and the input's gate capacitance
  carried that step into the ramp: in a transient of the first cut at ss_cold, 13 mV at the start of a dump after
  a long idle and almost none when re-firing, so a re-fired dump ran 35 ns longer than a single one. The ramp's reset is now released a few ns after the enable, by a starved inverter.
- The re-arm ramp kept charging after RDY, drawing its current to the rail for about 2 us after every dump; its
  charging now stops at RDY.

Result (oneshot bench, `signoff sim` of the pixel configuration at the five corners and of the crossings
configuration at the six crossings): dump 103 ns at tt and 76 to 140 ns over the eleven points (lowest ff_hot_lv,
highest ff_cold_wcs), t_P,min 147 ns at tt and 105 to 209 ns, highest rate at least 2.26 MHz (ss_cold_hv); no
overlap, runt or chopper error at any point. What remains of the spread is rhigh (1020 to 1700 ohm/sq, tc1 about
-2300 ppm/K) and cap_cmim (+-10 %), narrowed a little by the comparator's second stage, whose offset grows with
temperature. The cost: about 160 um2 more of counted area (the tail's 8 fingers, a 20 um rhigh and the control
logic; the larger cap_cmim sit over the devices) and about 200 fC more per dump at tt from the comparator's tail.
