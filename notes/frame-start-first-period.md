# Frame start: the first two counted periods miss 2 T0 by 4 to 23 %, and VINT passes VREF + 50 mV

The frame-start bench takes the first counted period from the end of the uncounted frame-start dump (PHI_A's fall)
to the end of the first counted dump (PULSE's fall), and judges it against T0 = Cint x Vth / (I + Idark) as DR-1 and
DR-14 of the design review ask: the first period at least 0.5 T0, the first two within 5 % of 2 T0, and VINT never
above VREF + 50 mV. On the schematic it fails the second and third criteria:

| run (frame-start bench) | first / T0 | second / T0 | pair error | VINT over VREF |
|---|---|---|---|---|
| tt, 10 nA, code 27, no mismatch | 1.147 | 1.055 | 10.1 % | 47.4 mV |
| tt, 10 nA, code 27, seeds 1 to 3 | 1.03 to 1.28 | 0.89 to 1.14 | 8.6 to 9.7 % | 40.0 to 53.4 mV |
| ss_cold, 10 nA, code 27, seeds 1 to 3 | 0.98 to 1.20 | 0.87 to 1.13 | 3.8 to 6.3 % | 53.3 to 63.8 mV |
| tt, 50 pA, code 0, no mismatch | 1.390 | 1.053 | 22.2 % | 22.1 mV |
| ss_cold, 50 pA, code 0, no mismatch | 1.367 | 1.089 | 22.8 % | 18.6 mV |
| tt, 50 pA, code 0, seeds 1 and 2 | 1.74 and 1.72 | 0.59 and 0.72 | 16.4 and 22.2 % | 28.3 and 22.9 mV |
| ss_cold, 50 pA, code 0, seeds 1 and 2, extracted core | 1.83 and 0.68 | 0.067 and 0.996 | 5.4 and 16.1 % | 38.6 and 16.4 mV |

All rows are on the schematic core except the last. Seed 1 at tt and 50 pA ran with the transient's step capped at
10 ns; with a cap of 67 ns it stopped with "timestep too small" on VREF in a dump.

No PULSE edge came while INIT was high in any run, and the first period never fell below 0.5 T0.

Cause, from the same runs (tt, no mismatch, 10 nA unless said):

1. The steady period is longer than T0 by the packet's gain term (second / T0 = 1.053 to 1.089). The packet is
   above Cint x Vth by the B-to-IN switch's turn-off charge, as the note on the packet's gain term found. This term
   alone takes half or more of the 5 % budget of the pair at every point run.
2. The frame-start dump does not start where a counted dump starts. A counted dump starts when PHI_A rises about
   64 ns after VINT crosses VREF (33 ns in the comparator, 31 ns in the one-shot), at VREF + 12.3 mV on the 10 nA
   ramp of 0.2 V/us. The frame-start dump starts at VREF - 1.8 mV: S_R's turn-off charge at INIT's fall moves VINT
   down by about 20 mV (about 1 fC on Cint), and the ramp brings back 18 mV in the 90 ns before ARM's dump. The
   first period is longer by that 14 mV over Vth (7 % at code 27). In the dark the ramp brings back nothing, so the
   whole 20 mV stays: 31 % of the 64 mV threshold at code 0 (first / T0 = 1.39).
3. VINT's peak is a kick at PHI_D's rise, not a stall. Plate B, lifted by Vth when plate A moves to VREF, joins IN
   faster than the OTA can follow: IN jumps by about 37 mV and VINT by about 33 mV through Cint, on top of the
   12 to 16 mV at which the dump started. At ss_cold the slower OTA lets it reach 53 to 64 mV. In the dark the
   dump starts near VREF and the peak stays at 16 to 39 mV over the runs above.

4. At code 0 the chopper's alternation (DR-14) is large beside the 64 mV threshold. On ss_cold seed 1 (extracted
   core, 50 pA) the second counted pulse came 2.7 us after the first, 0.067 T0: the toggle at the end of the first
   counted dump put VINT back near the trip point, so one period of the pair nearly vanished, and the pair error of
   5.4 % only looks close because the first period was 1.83 T0. On ss_cold seed 2 the first counted dump started
   with VINT 13 mV below VREF, the comparator's offset on that seed.

Fix: none yet, and the cells are unchanged. Candidates for the corners work, each to be judged
again on this bench: a half-size dummy on S_R's IN side (or a complementary S_R) so that INIT's release leaves VINT
where it was; the B-to-IN switch's dummy that the packet note proposes, which removes the gain term; a PHI_D rise
slowed to a few OTA time constants, so IN does not jump at the dump's start; and a faster trip path (comparator and
one-shot) at 10 nA. The criteria of DR-1 and DR-14 are not eased.
