# Packet spread: the OTA's NMOS mirror sat outside the choppers

The packet row (charge_sigma, sigma/mean of the charge per reset over 30 seeds at code 32, at most 3 %) read 3.04 %
at tt, 4.58 % at ss_cold and 3.08 % at ss_hot on the drawn core in the CI run of fa0abb7. The one-shot's reworked timer
was the suspect; it is not the cause.

Runs (packet bench, 30 seeds, tt, the same one-shot):

| core | sigma/mean | mean of V(IN) - VREF at PHI_D's fall over the two dumps of a chopper cycle, sigma |
|---|---|---|
| schematic | 1.96 % | 3.0 mV |
| extracted | 3.09 % | 3.9 mV |

Over the seeds the packet follows the cycle's mean of V(IN) - VREF at PHI_D's fall (correlation -0.92 on the
schematic, -0.96 on the extraction; what is left after a straight fit on it is 0.8 % of the packet). That mean is an
offset that the chopper does not cancel. (The two netlists draw their mismatch by instance, so the seeds are not the
same draws on both.)

Cause: the OTA's NMOS mirror (XMn1, XMn2, 0.6 x 1 um, kept small for its pole in INIT, DR-18) lies outside the input
and output choppers, so its current mismatch reaches IN as an offset that keeps its sign from packet to packet, and
enters each packet as Creset x Vos. By operating point of the OTA alone as a follower at 0.70 V, 30 seeds at tt, mean
of the two chopper states (the unchopped part) / half their difference (the chopped part):

| change in the OTA | unchopped sigma | chopped sigma |
|---|---|---|
| none | 2.78 mV | 3.99 mV |
| mirror 6 x 10 um (test only) | 0.37 mV | 3.99 mV |
| NMOS cascodes 40 x 10 um (test only) | 2.86 mV | 3.99 mV |
| PMOS cascodes 10 x 10 um (test only) | 2.80 mV | 3.99 mV |
| mirror chopper, four 0.3/0.13 NMOS | 0.24 mV | 4.58 mV |

Fix: a third chopper, four minimum NMOS switches that swap the mirror's two devices between its diode and output
sides, toggled with the other two, so the mirror's offset alternates with the packets as the pair's does. A larger
mirror would have moved its pole down by the same factor as its area.

Cost: the drawn core's box goes from 847.9 to 928.0 um2 (the tail drawn as four fingers, the switches at the end of
its row, two more Metal2 tracks), over the plan's 850 um2 for the core; listed under the pixel's area.
