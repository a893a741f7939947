# Drawn core, compaction to the area budget: failures on the way from 1,520 to 848 um2

Figures are from `signoff run signoff/core.toml` (cap_match row, drc and lvs checks) on the script of the time.

## cap_match read 2.1 to 2.5 % once the capacitors stood in a 2 x 4 array
Cause: the plates' Metal3 columns stand side by side, VINT by IN and PB by PA, and their coupling grows with the
length that each pair runs together: 7.8 um for VINT and IN against 5.0 um for PB and PA. The extracted
coupling between VINT and IN came out 1.0 fF above that between PB and PA; the first cut's single row had them
within 0.13 fF.
Fix: PB's column runs down beside PA's for as long as VINT's runs beside IN's, less TRIM (-1.2 um), which
centres the five corners at 0.02 to 0.32 %.

## Sal.b and EXTB.b between two resistor pairs in one channel
Cause: two pairs of segments of different lengths shared a channel. Their heads did not line up, so they could
not abut and needed a gap, which was first drawn too small (SalBlock 0.31 um apart, not 0.42).
Fix: all segments in a channel have the same length, and their heads lie side by side. The channel that holds a
pair of each resistor sets that length, and each resistor's other pair takes the rest of its length.

## Cnt.d when the gate contacts moved up
Cause: with the gate contact 0.2 um under the row, the poly of a 0.13 um gate no longer enclosed the contact by
0.07 um on its upper side.
Fix: the gate's poly pad reaches to 0.13 um under the row, 0.07 um round the contact and 0.13 um from the Activ
(Gat.d 0.07).

## LU.b with the taps at the ends of the rows
Cause: a row order with fewer tracks put both ptaps at the right-hand ends of rows 0 and 1, about 30 um
from the devices at their left ends (20 um at most).
Fix: every device must be within reach of a tap of its kind, across rows too. The row order was chosen under
that rule.

## Not understood: one row order made Cint read low at ff_hot
A row order with fewer tracks (26.05 um high before the resistors) gave Cint 0.8 fF lower at ff_hot than at
ff_cold. The order that was kept gives 0.16 fF, and Creset moves by less than 0.02 fF in both. The coupling
between IN and any one inner node of the comparator or the OTA differs by less than 0.2 fF between the two orders.
VOUT and COMP, which the bench holds through 1 GOhm, couple to the plates by less than 0.02 fF. Because the
cause was not found, that order was not used.
