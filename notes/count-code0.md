# Count at code 0 on the 50 fF core: 2.17 % at ss_cold

Figures are from `signoff sim signoff/pixel.toml count --corner ss_cold --at code=0 --at itop=5n` (row
`count_code0`) after Cint's units were resized to 2.70 um, with Vth read once before the first dump.

Seen: the count-rate error at 5 nA after the calibration at 0.5 and 2 nA is 2.174 % (limit 2 %), raw 5.73 %; counts
per pA fall from 280.8 at 0.5 nA to 270.5 at 5 nA; Cint 54.48 fF, Vth 63.97 mV. The same run read with the
earlier, late Vth gives 2.201 %, so the bench's change of reference is not the cause. At code 27 the same corner
reads 1.308 %, and code 0 at tt 1.018 %.

Cause (likely, not isolated): each period holds a part of about 0.1 us that does not scale as 1/I. Pulse 5 comes
5.64 periods of Cint Vth / I after INIT at code 0 and 5 nA, against 4.9 at code 27: about 0.1 us a period, the
length of the one-shot's dump at ss_cold. At code 0 the period at 5 nA is only 0.69 us, so the fixed part bends
the rate curve, and the straight line through 0.5 and 2 nA does not take it out. The resize of Cint from 56.6 to
50 fF (at tt) shortened every period by 12 % and raised that share.

Fix: not made yet (one attempt: the bench change above, which is not a fix). The dump and phase delays at ss_cold
are the next place to look, or a dump during which IN keeps integrating into a period that the count sees whole.
The limit and the calibration points stay as they are; the row is on the pending list.
