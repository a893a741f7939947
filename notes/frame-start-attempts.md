# Frame start: three attempts at the causes of the first pair's error

The note on the frame start's first period found three causes on the schematic: S_R's release onto IN at INIT's
fall, the packet's gain term, and a kick at PHI_D's rise. Each was tried on the drawn core (extracted, capacitance
only), at tt, against a baseline of the unchanged core with the same seeds. Runs: the frame-start bench at 10 nA,
code 27, seeds 1 to 3, and at 50 pA, code 0, seeds 1 and 2 (seed 3 in the baseline); the packet bench, seeds 1
and 2. Where an attempt adds a device, the mismatch draws of the devices after it change, so a seed is no longer
the same circuit; those attempts are also judged on a run without mismatch (the same bench's deck, typical models).

## What the drawn core shows before any change

- The packet on the drawn core is below Cint x Vth, not above it: -1.55 and -2.65 % (packet bench, seeds 1 and 2),
  against +2.65 and +8.99 % on the schematic (same bench, `--schematic`). The extracted Cint (56.3 to 56.6 fF
  between the VINT and IN pins) carries wiring that Creset's transfer does not.
- The steady period is within about 3 % of T0 on each seed: (first - start-level excess + second) / 2 is 1.003,
  0.999 and 0.97 on seeds 1 to 3. The pair's error at 10 nA is mostly the first period's excess, which is the
  difference between the level where the frame-start dump starts and where a counted dump starts (6.5 % and 9.2 %
  of Vth on seeds 1 and 2), plus the chopper's alternation (second / T0 from 0.72 to 1.05).
- S_R's release: without mismatch, VINT - VREF falls by 15.7 mV in the 30 ns after INIT's fall at 50 pA, code 0,
  and by 11.9 mV at 10 nA, where the ramp brings back some 7 mV over the same time.
- VINT's peak is not at PHI_D's rise on the drawn core. Without mismatch (10 nA, code 27) it comes 0.8 ns after
  PHI_A's rise, 21 mV above the level at which the dump started (23.5 mV to 44.3 mV), in every counted dump. The
  extraction couples the plates to the input: IN to PA 7.2 fF, IN to PB 3.9 fF, VINT to PB 3.3 fF, VINT to PA
  1.1 fF. At PHI_A's rise both plates step up by Vth (PB floats with PA), about 2.2 fC onto IN and 0.9 fC onto VINT
  before the OTA answers. At the first counted dump's PHI_D rise, VINT rises only 12 mV.

## Figures

Frame-start bench, tt; per seed 1 / 2 / 3 (dark: 1 / 2 / 3 in the baseline, 1 / 2 otherwise).

| run | first / T0 | second / T0 | pair error % | VINT over VREF mV | VINT - VREF at the frame-start dump, mV |
|---|---|---|---|---|---|
| baseline, 10 nA | 1.026 / 1.181 / 1.222 | 1.046 / 0.908 / 0.722 | 3.63 / 4.44 / 2.76 | 34.6 / 45.4 / 39.3 | -6.7 / -1.6 / 9.6 |
| 1, dummy, 10 nA | 1.029 / 0.913 / 0.957 | 1.056 / 1.056 / 1.002 | 4.25 / 1.54 / 2.05 | 32.4 / 19.8 / 38.9 | -14.5 / -9.7 / -3.4 |
| 1b, S_R 1 um, 10 nA | 1.005 / 1.160 / 1.201 | 1.046 / 0.908 / 0.723 | 2.57 / 3.39 / 3.81 | 34.7 / 45.6 / 39.5 | -2.4 / 2.6 / 13.5 |
| 2, B-to-IN 1 um, 10 nA | 1.046 / 1.200 / 1.242 | 1.066 / 0.928 / 0.742 | 5.60 / 6.39 / 0.80 | 34.5 / 45.3 / 39.3 | -6.8 / -1.7 / 9.5 |
| 3, slow PHI_D rise, 10 nA | 1.018 / 1.182 / 1.215 | 1.042 / 0.906 / 0.721 | 3.01 / 4.41 / 3.18 | 34.7 / 45.4 / 39.3 | -6.8 / -1.2 / 10.1 |
| baseline, 50 pA, code 0 | 1.011 / 1.490 / 1.571 | 1.156 / 0.771 / 0.218 | 8.36 / 13.02 / 10.55 | 13.0 / 16.8 / 24.1 | -20.2 / -16.0 / -4.9 |
| 1, dummy, 50 pA, code 0 | 1.136 / 0.826 | 1.220 / 1.230 | 17.83 / 2.81 | 17.8 / 17.8 | -25.0 / -22.3 |
| 1b, S_R 1 um, 50 pA, code 0 | 0.952 / 1.427 | 1.155 / 0.771 | 5.35 / 9.91 | 9.2 / 13.1 | -16.6 / -11.9 |

Packet bench, tt, code 32, seeds 1 / 2.

| run | q (fC) | q against Cint x Vth (%) | settle_mv_first | settle_mv_second |
|---|---|---|---|---|
| baseline | 12.32 / 12.33 | -1.55 / -2.65 | -0.60 / -0.60 | -0.61 / -0.54 |
| 1, dummy | 12.30 / 12.35 | -5.36 / -2.17 | -0.62 / -0.62 | -0.66 / -0.73 |
| 2, B-to-IN 1 um | 12.54 / 12.55 | -0.37 / -0.35 | -0.54 / -0.55 | -0.55 / -0.46 |
| 1b, S_R 1 um | 12.32 / 12.33 | -1.54 / -2.63 | -0.61 / -0.62 | -0.61 / -0.55 |
| 3, slow PHI_D rise | 12.31 / 12.36 | -1.62 / -2.46 | -0.56 / -0.56 | -0.56 / -0.58 |

## Attempt 1: a dummy for S_R's release (not kept)

A half-width PMOS on IN (0.75 um, source and drain on IN, gate on INIT, well on VREF), to take back the IN half of
S_R's channel and overlap charge at INIT's fall. Without mismatch at 50 pA, code 0, VINT fell by 18.6 mV after
INIT's fall against 15.7 mV without the dummy: worse. INIT falls before the local INITB rises, so the dummy's gate
has moved most of its way while S_R still shorts IN to VINT. The seeded figures above are not like for like: the
extra device moves the mismatch draws, and the layout with it needs one more wiring track, so Cint reads 58.4 to
58.5 fF and the core's box is 861.5 um2, over the 850 um2 allowed (32.33 x 26.65 um, with the dummy at any place of
the VREF row or beside the INIT inverter on the VDD row). A dummy would need its gate on a delayed INIT (one more
inverter) and room for a track.

## Attempt 1b: a narrower S_R (kept)

S_R at 1 um instead of 1.5 um: its channel and overlap charge scale with W. VINT at the frame-start dump starts
3.9 to 4.4 mV higher on every seed; the pair error falls on the seeds where the first period was long (3.63 to
2.57 %, 4.44 to 3.39 %; in the dark 8.36 to 5.35 %, 13.02 to 9.91 %) and grows on seed 3, where it was short
(2.76 to 3.81 %). The worst of the three seeds at 10 nA falls from 4.44 to 3.81 %. Without mismatch, VINT's fall
in the 30 ns after INIT's fall is 12.3 mV against 15.7 mV (50 pA, code 0) and 8.5 mV against 11.9 mV (10 nA,
code 27, ramp included), and the pair error at 10 nA is 2.41 % against 3.45 % (first / T0 1.078 against 1.099).
Packet unchanged: 12.32 / 12.33 fC, -1.54 / -2.63 %, settle_mv -0.61 / -0.62 and -0.61 / -0.55. Count bench at
tt, code 27: error 0.82 % (limit 2 %). R_on of S_R 8.28 kOhm at
ss_cold (ron bench; the largest switch, limit 10). Loop bench at tt: 67.06 deg worst (INIT, chopper state 1),
against 67.41 deg before. Core configuration: DRC and LVS pass, box 847.9 um2 unchanged (W sets no x position).

## Attempt 2: a narrower B-to-IN switch (not kept)

Over a whole dump the B-to-IN switch takes charge from IN: its channel forms from IN and plate B together at
PHI_D's rise, and at its fall the part that goes to plate B is lost to VREF in PHI_P, as is plate B's overlap share.
At 1 um instead of 1.5 um the packet rose by 0.22 fC (12.32 to 12.54 fC), which confirms that sign: on the drawn
core the switch's net charge makes the packet smaller, and the step of VINT at PHI_D's fall is only the second half
of the cycle. The packet moves to within 0.37 % of Cint x Vth and settles as before, but the frame-start periods
grow by about 2 % with it, so the pair error rises on seeds 1 and 2 (3.63 to 5.60 %, 4.44 to 6.39 %), over the
5 % limit. Not kept while the first period's excess is positive; worth trying again once S_R's release is gone.

## Attempt 3: a slow PHI_D rise (not kept)

PHI_D's pull-up in the one-shot starved by a PMOS of two tail fingers on VBP (1 um / 2 um): without mismatch PHI_D
rises in 34 ns (10 to 90 %) instead of 0.13 ns, and VINT's rise after PHI_D's rise in the first counted dump falls
from 19.3 to 9.0 mV above VREF. The bench's peak is unchanged (34.7 / 45.4 / 39.3 mV), because on the drawn core it
is set at PHI_A's rise by the plates' coupling to IN and VINT, not at PHI_D's rise. Packet and settle figures are
unchanged within the seeds' spread; the one-shot bench was not run.

## Left open

- The peak over VREF on the drawn core is the plates' coupling at PHI_A's rise: the Metal4 lines of IN and PA run
  side by side in each row of the capacitor array, and PB's column runs beside PA's. Cutting IN to PA (7.2 fF) and
  VINT to PB (3.3 fF) is a layout change of the capacitor array.
- The chopper's alternation (second / T0 from 0.22 to 1.16 over the seeds in the dark) stays the largest term at
  code 0 (design review, DR-14).
