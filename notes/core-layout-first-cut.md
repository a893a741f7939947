# Drawn core, first cut: two failures on the way to a clean sign-off of the core

## VREF and VDD shorted through a merged n-well
Cause: in the row of VREF-well switches, the gap rule for a well tap overrode the gap between two wells of
different nets, so the VREF well and the comparator's VDD well were drawn as one NWell; the extraction found
the ports VREF and VDD shorted (the core's configuration, lvs check). Before that, the wells stood 0.68 um
apart, which the kit's deck refuses (NW.b1: 1.8 um of PWell between NWells of different nets).
Fix: the gap between wells of different nets comes first, 2.45 um of Activ to Activ (0.31 + 1.8 + 0.31).

## cap_match read leakage as capacitance at ff_hot
Cause: at 100 kHz, the off switches and the biased-off OTA and comparator leak enough at ff_hot that Cint read
0.8 fF low: 1.24 % against the 0.5 % limit, while the other four corners gave 0.22 to 0.36 % (cap_match row).
Hand runs of the same deck at ff_hot gave 0.24 % at 1 MHz and 0.44 % at 10 MHz.
Fix: the bench measures at 1 MHz, where the capacitances dominate the leakage paths.
