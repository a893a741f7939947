# One-shot dump width out of range on cap_cmim timing capacitors

The first rework of the one-shot timed the dump and the re-arm on cap_cmim capacitors charged by a starved PMOS
current. On its bench the dump spread from 56 ns to 200 ns over the five corners, outside the 60 to 170 ns that DR-8
allows, because the bias current spreads 0.59x to 2.29x (see the note on the bias spread) and the linear capacitor
passes that spread straight into the width.

Cause: a fixed capacitance and a fixed trip swing make the width inversely proportional to the bias current.

Fix: the width and re-arm capacitors are NMOS gates (kit sg13_lv_nmos used as MOS capacitors). Below Vtn they hold
little charge, so the timed swing is about VDD - Vsg - Vtn, which grows where the bias current grows. The oneshot
bench then gives a dump of 62 to 121 ns over the five corners (106 ns at tt), with the highest rate at least
2.54 MHz.
