# One-shot: a dump shorter than its own phase delays at ss_cold

A CI run found no frame-start dump at ss_cold on seed 4 of the frame-start rows (10 nA, code 27):
PULSE rose 11 ns into PHI_A of the frame-start dump, so the bench found that dump counted and printed no figure.
The packet bench's seed 4 at ss_cold failed the same way.

## What the run showed

A rerun of that seed's deck with the one-shot's nodes saved (ngspice, the same seed, ss_cold):

- D (the dump latch) rose 0.8 ns after ARM and fell 71.5 ns later; d1 (PHI_A) rose 60 ns after D, and d2 had not
  risen when D fell. With D and d2 both low, PHI_P = NOR(D, d2) went high while d1 was still high, so the frame
  start's set term M . PHI_P set FS inside the dump and PULSE = d1 . FS rose. The dumps after it ran 78 ns, and at
  their end the same gap let the trigger fire again at once (D low for 1.3 ns), two dumps back to back.
- The width timer's ramp tripped at 15 mV on CW, against 38.5 mV on the same deck with typical models (no
  mismatch), where D ran 160 ns. The trip was the drop of about 0.5 uA across the comparator's 59 kOhm rhigh,
  26 mV at ss_cold, so the pair's and its mirror's offset were a large part of it.
- Without mismatch at ss_cold the two phase delays before PHI_D took 55 + 23 ns of D's 160 ns: PHI_D was 83 ns.
  The delays are set by Iu and grow at ss_cold; the timer's C x R does not. This also bears on the unsettled
  dumps at ss_cold listed under the packet spread.

## Fix

- The width ramp starts at PHI_A's rise (its charging switch on AB, PHI_A's buffer) instead of D's: D now lasts
  d1's delay plus the timed width, and the timed width is at least twice d2's delay at every corner, so PHI_D
  always opens and D cannot fall before d2 has risen.
- The comparator's rhigh is three times longer (60 um) and both timing capacitors smaller (CW 5.1 um, CR 6.3 um
  squares), so the trip sits near three times the drop and the same offset moves the times about a third as much.
  On the seed-4 deck, a first try with five times the rhigh and the width still timed from D gave D 101 to 113 ns
  and a frame start with a value (first period 0.89 T0, pair error 3.44 %, no pulse in INIT).

Oneshot bench after the fix, `signoff sim` of the pixel configuration at the five corners (schematic): dump (PHI_A)
63.2 to 154.7 ns (103.3 ns at tt), PHI_D 51.3 to 110.8 ns (77.1 ns at tt, 110.8 ns at ss_cold against 92.5 ns
before), t_P,min 94.2 to 210.0 ns, highest rate at least 2.23 MHz, no overlap, runt, chopper error or frame-start
pulse. A five-times rhigh with the ramp from PHI_D's rise gave 62.7 ns at ff_hot and 165.9 ns at ss_cold, a spread
that fills the 60 to 170 ns of DR-8 and was not kept. At the six crossings (the crossings configuration's oneshot
bench, `signoff sim`): dump 60.4 to 157.9 ns, the lowest at ff_hot_lv only 0.7 % above DR-8's 60 ns, rate at least
2.14 MHz, t_P,min at least 92.4 ns, no overlap. The width's spread (about 2.6 to 1) now fills most of DR-8's window:
the phase delays before PHI_D add a 1/I term that the timer's C x R does not share.
