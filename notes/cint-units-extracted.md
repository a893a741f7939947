# Cint at 56.6 fF on the extracted core: units sized from the area term alone

Figures are from `signoff run signoff/core.toml` (cap_match row) and from the count bench's Cint .ac (a second core
held in integration, VINT driven, IN held) run through `signoff sim` on the drawn core of each revision.

## Cint 13 % over the specification's 50 fF
Cause: the eight cap_cmim units (four for Cint, four for Creset/CDS) were sized at 2.89 um from the MIM's area term,
so that four units gave 50 fF on the schematic. The extraction adds each plate's perimeter term, its TopMetal1 and
Metal5 wiring and the coupling between the plates' columns: 56.6 fF at tt (51.6 fF at ff, 61.6 fF at ss) between
VINT and IN.
Fix: units at 2.70 um (`UNIT` in the layout script, the same w and l in `ctia.spice`): the area and edge terms give
45.5 fF for four units and the wiring about 4.2 fF more. The count bench's .ac then reads 50.12 fF at tt, 54.48 and
54.50 fF at ss_cold and ss_hot, 45.75 and 45.77 fF at ff_cold and ff_hot; cap_match's own Cint is 49.69 fF at tt.

## TM1.b (TopMetal1 space) after the shrink
Cause: the buses and the row spacing over the capacitor array were written as offsets from a 2.89 um unit
(2.705, 4.345, 7.44 um). The kit's PCell insets its TopMetal1 plate by a fixed margin, so at 2.70 um the plate's
edge moved against those offsets and the DRC check found TopMetal1 spaces under the 1.64 um rule.
Fix: the script takes each plate's TopMetal1 and Metal5 extents from the kit PCell itself (`Core.extent`) and
places the buses and rows from them with the rule's 1.64 um space. At 2.89 um the refactored script gives the
same GDS as before (XOR empty).

## cap_match after the shrink
Cause: PB's column trim (`TRIM`) had been centred for the 2.89 um array; with 2.70 um units the columns' coupling
changed, and the trim of -1.2 um no longer centred the corners.
Fix: TRIM at -0.6 um, chosen from trials of -2.0, -0.6, -0.3 and 0 um: cap_match reads 0.063 to 0.158 % at
the five corners (at most 0.5 %); -0.3 and 0 um left the worst corner at 0.18 and 0.29 %, -2.0 um at 0.54 %.
