# Packet bench: the Cint .ac's operating point (R-1), and one pass with triggers at VREF

Runs: `signoff sim signoff/pixel.toml packet --corner tt` (30 seeds) on the 50 fF core, with the bench of commit
2db086b (two passes) and with this one; the middle column is the two-pass bench with only the Cint .ac changed
(a copy under build/, run the same way). CPU minutes are from the run folders, with other runs sharing the machine.

## The .ac found no operating point in 5 of 150 runs
Cause: the .ac ran with INIT low, where the one-shot is a started frame waiting for COMP. With FS at its INIT
state that state has no DC solution, only a balance point, and the latch nodesets did not always reach the
solution there is; the bench stepped VINT's drive through four levels, and a failed level left ngspice's error
line in the log, which marks the run failed.
Fix: in the .ac the one-shot's INIT is held high on a net of its own (INIT low at the core, so S_R is open), the
state that the count bench's .ac already uses: its latches are set by INIT and only the dump latch needs its
nodeset. One drive level, 0.55 V. The one-shot's INIT follows the pixel's through 1 mOhm in the transient.
Effect, two-pass bench at tt: q_fc moves by at most 0.021 % in 27 of 30 seeds, by 0.038 %, 0.047 % and 0.052 % in
seeds 10, 20 and 21. In 17 seeds Cint reads 0.38 fF more than before: INIT holds the chopper's state, where the
started frame left it free. The two-pass bench's residual (VINT's triggers 2 to 39 mV apart, below) multiplies it;
seed 21's 0.052 % is that product, just over the 0.05 % resolution.

## The second pass placed triggers 2 and 3 up to 39 mV above VREF
Seen: the two-pass bench predicted triggers 2 and 3 from the frame-start dump's VINT step. Its own printout,
vint_trig2_mv and vint_trig3_mv, read 6.7 to 33.4 mV and 1.4 to 39.3 mV at tt, where its comment said each
trigger comes where VINT reaches VREF; nothing judged them.
Cause (likely, not isolated): the prediction takes the chopper's part of VINT's jump from the frame-start dump, whose size differs from
a counted dump's.
Fix: one pass, with an ideal comparator (a B source on VINT against VREF, about 2 mV from 10 to 90 %) on the
one-shot's COMP input, let through after the frame-start dump. The run stops at trigger 3 (a breakpoint on a
node that is high only at a trigger in trigger 1's chopper state after a set time), and fails if any trigger
is more than 1 mV from VREF. vint_trig*_mv now read within 0.002 mV.
Effect on q_fc at tt: -0.31 to +0.39 % seed by seed; mean 10.8412 fC before and 10.8408 fC after; sigma/mean
0.754 % before, 0.788 % after (the row allows 3 %). The change follows how late the old trigger 2 came:
the second dump's settling at PHI_D's fall (settle_mv_second) read -0.6 to -1.7 mV after a late trigger against
-0.43 to -0.62 mV at VREF, seeds 1, 6, 20 and 30. A check deck that put the one pass's triggers at seed 1's old
levels (1.1, 14.9 and 13.4 mV) gave the two-pass figure within 0.004 %; all three at +12 mV moved q by 0.015 %.
This is beyond the row's 0.05 % resolution, so it is not a change of speed alone: it is kept as the repair of the
placement, and is given here and in the review table with the figures of both benches.

## Steps tried
- A maximum step of 20 ns on the ramps: 8 of 30 seeds stopped with 'timestep too small' on VREF, at a step that
  entered a dump from the 20 ns grid (the failure of the note on timestep failures). Not kept: 5 ns as before.
- A comparator 0.25 mV wide chattered within a nanosecond of the crossing; 1 mV does not, and each trigger is
  still taken as the first rise 200 ns after the last.
- chgtol 1e-15 in the deck: 25 % fewer points and q within 0.007 % on seed 1, but the configuration's 1e-16 is
  the fix for timestep failures at other corners; not kept. KLU in place of Sparse: 6 % faster; not kept.
- Breakpoints released one after another with `resume`: not kept, a single stop is enough.
- Where the time goes (seed 1, ngspice's own count): about 1,100 accepted points in each dump, the frame-start
  dump included, and some 20 on each 100 ns of ramp.

## CPU
| bench | runs at tt | CPU min | longest run, min |
|---|---|---|---|
| two passes (before) | 30 | 54.4 | 2.7 |
| one pass | 30 | 25.5 | 1.1 |

Seed 25 stopped at trigger 2 in that run (its periods alternate by about half a period, 1.6 and 0.6 us, so a stop
set from the nominal period came too early); the stop then took trigger 1's chopper state, and the same deck gave
10.9316 fC (two-pass: 10.9343 fC).

## Eleven void runs in the first CI run of the one pass (46068b6)
Seen: 9 runs (ff_cold, ff_hot and ss_hot) printed q_fc but their measure of VINT at trigger 3 found nothing, and
seed 25 at ff_cold and ff_hot gave no packet.
Cause: the run stopped at the first time point past trigger 3's mid-point, and the trigger's time, printed to six
digits, could fall just past the last point; seed 25 at ff reached VREF 18 ns after the gate (0.6 us after INIT's
fall), inside the 50 ns the check asked for.
Fix: the run stops where the trigger passes 95 % of VDD, a few ns later; the gate opens 0.5 us after INIT's fall
(PHI_A's fall of the frame-start dump comes 0.39 to 0.70 us after it over the five corners, in that run) and the check asks
for VINT at least 2 mV below VREF at the gate. The CI run's decks of seed 25 at ff_cold, seed 4 at ss_hot, seed 3
at ff_hot and seed 1 at tt, so changed, printed q_fc with every measure found (9.8608, 11.8956, 9.7133 and
10.6982 fC; seed 1 at tt 0.002 % below the run before).

## Seed by seed, tt
| seed | two passes, fC | .ac in INIT, two passes | change % | one pass at VREF | change % | two passes' triggers, mV |
|---|---|---|---|---|---|---|
| 1 | 10.7122 | 10.7122 | +0.000 | 10.6984 | -0.129 | 1.1, 14.9, 13.4 |
| 2 | 10.8142 | 10.8120 | -0.021 | 10.8029 | -0.105 | -0.4, 11.0, 7.5 |
| 3 | 10.7340 | 10.7338 | -0.001 | 10.7316 | -0.022 | -0.4, 6.7, 2.2 |
| 4 | 10.8660 | 10.8644 | -0.015 | 10.8321 | -0.312 | 0.5, 15.1, 7.7 |
| 5 | 10.8388 | 10.8389 | +0.001 | 10.8225 | -0.150 | 4.0, 19.1, 20.0 |
| 6 | 10.8972 | 10.8971 | -0.001 | 10.9331 | +0.330 | 6.5, 33.4, 39.3 |
| 7 | 10.8650 | 10.8632 | -0.016 | 10.8557 | -0.086 | -0.0, 14.9, 10.0 |
| 8 | 10.9129 | 10.9106 | -0.021 | 10.8918 | -0.193 | 0.8, 15.5, 10.5 |
| 9 | 10.8871 | 10.8864 | -0.007 | 10.8916 | +0.041 | -0.4, 14.3, 6.9 |
| 10 | 10.8430 | 10.8389 | -0.038 | 10.8600 | +0.156 | 0.3, 23.0, 30.9 |
| 11 | 10.8595 | 10.8594 | -0.001 | 10.8825 | +0.212 | 4.0, 29.9, 32.2 |
| 12 | 10.6964 | 10.6945 | -0.018 | 10.6846 | -0.110 | -0.0, 12.7, 9.0 |
| 13 | 10.8566 | 10.8548 | -0.017 | 10.8476 | -0.083 | 0.9, 17.8, 15.0 |
| 14 | 10.8225 | 10.8225 | -0.000 | 10.8064 | -0.149 | 2.9, 17.7, 17.2 |
| 15 | 10.8964 | 10.8936 | -0.025 | 10.8793 | -0.156 | 2.2, 16.4, 15.6 |
| 16 | 10.9517 | 10.9516 | -0.000 | 10.9548 | +0.028 | 2.3, 18.3, 13.6 |
| 17 | 10.9179 | 10.9161 | -0.017 | 10.9089 | -0.083 | -0.8, 9.1, 5.8 |
| 18 | 10.8725 | 10.8723 | -0.002 | 10.8626 | -0.091 | 2.6, 14.3, 12.2 |
| 19 | 10.8509 | 10.8508 | -0.001 | 10.8356 | -0.141 | 2.9, 18.9, 20.8 |
| 20 | 10.8473 | 10.8422 | -0.047 | 10.8879 | +0.375 | 2.9, 28.2, 36.2 |
| 21 | 10.9948 | 10.9890 | -0.052 | 11.0294 | +0.315 | 4.1, 30.2, 35.8 |
| 22 | 10.7580 | 10.7566 | -0.014 | 10.7510 | -0.066 | 0.9, 14.8, 11.6 |
| 23 | 10.7822 | 10.7812 | -0.009 | 10.7708 | -0.105 | 2.5, 13.7, 11.0 |
| 24 | 11.0000 | 10.9987 | -0.012 | 10.9942 | -0.053 | 0.2, 13.5, 7.4 |
| 25 | 10.9343 | 10.9349 | +0.006 | 10.9316 | -0.025 | -0.4, 13.9, 8.6 |
| 26 | 10.7905 | 10.7885 | -0.019 | 10.7798 | -0.099 | 3.5, 17.3, 15.3 |
| 27 | 10.7039 | 10.7021 | -0.017 | 10.6903 | -0.127 | 0.6, 12.8, 9.9 |
| 28 | 10.8449 | 10.8447 | -0.002 | 10.8414 | -0.032 | -0.3, 7.3, 1.4 |
| 29 | 10.7642 | 10.7622 | -0.019 | 10.8005 | +0.337 | 12.0, 21.8, 27.9 |
| 30 | 10.7222 | 10.7221 | -0.000 | 10.7642 | +0.392 | 3.6, 27.1, 32.3 |
