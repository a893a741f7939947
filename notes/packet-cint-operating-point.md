# Packet bench: operating point of the Cint measurement fails on three seeds

In the first whole sign-off run, 147 of the packet bench's 150 runs gave a figure; sigma/mean of the packet at
code 32 was 1.33 % at tt, 1.85 % at ss_cold (27 seeds), 1.53 % at ss_hot, 1.26 % at ff_cold and 1.40 % at ff_hot.
At ss_cold, seeds 10, 12 and 17 stopped before the transient: the operating point of the .ac that measures Cint (VINT
driven and IN held through bench-only 1 mOhm paths, INIT low) failed through gmin and source stepping. The
transient's own operating point converges on the same seeds.

Cause: not isolated yet. The .ac state holds the OTA's output and input at fixed voltages with its loop open.

Attempts, each run by hand on the failing seeds' decks:

1. INIT held high for the .ac (S_R closed, the state the transient starts from): seeds 10 and 17 converge
   (Cint 57.40 and 57.27 fF, packet 13.58 and 13.42 fC); seed 12 still fails.
2. As 1, with the OTA's output disconnected from VINT during the .ac: the same, seed 12 fails.
3. The drive and hold paths at 1 kOhm instead of 1 mOhm, INIT low: seeds 10 and 12 both fail.

Fix: none kept yet. The row stays on the pending list with the figures above. The next step is a Cint measurement
that keeps the loop closed (an .ac injection with the OTA driving VINT and a current probe in series with Cint's IN
side), so that no op with a forced amplifier is needed.

Cause found later: the one-shot's latch in the .ac's operating point, which the `.ic` does not reach; fixed by a
`.nodeset` beside it (the note on the metastable operating point of the one-shot's latch).
