# Bias current spread wider than the plan's

The plan took the beta multiplier's current over the corners as 0.68x to 1.8x of typical (DR-8). The first cut of
`bias_ref` gives 0.295 uA at ss_cold, 0.50 uA at tt, 0.557 uA at ss_hot, 0.611 uA at ff_cold and 1.149 uA at ff_hot
(bias_ref bench, schematic), so 0.59x to 2.29x.

Cause, from reading the circuit (no run has yet separated the terms): the plan's spread counted rhigh's sheet resistance and tempco, but not the MOS threshold and mobility spread
of the K = 8 pair in moderate inversion, which adds to it at ss_cold and ff_hot.

Fix: every timing and gm budget is taken over the measured spread; the one-shot's delays track the bias current and
are checked at all five corners on its bench. A narrower spread (a larger ln K, or the pair deeper in weak
inversion) is left to the corners work, where the rows show whether it is needed.
