# Packet above Cint x Vth by 4.5 to 6.5 %

The packet bench finds the charge per reset at code 32 above Cint x Vth by 5.7 % at tt and by 4.5 to 6.5 % over the
five corners; the count bench's charge per count at code 27 is 10.97 fC against 10.33 fC (gain 0.942 at tt). The
plan kept the dump's gain term under 2 % of the packet.

Cause: mostly the B-to-IN switch's channel and overlap charge at its turn-off, which lands on IN after the packet is
fixed. VINT steps down by about 18 mV (about 0.9 fC) after PHI_D falls (packet bench, tt).

Fix: none yet. The term is the same every pulse, so the two-point calibration removes it from the count error
(0.31 % at worst over the corners), and the model must carry it. Halving it needs a smaller B-to-IN switch or a
half-size dummy on IN driven by PHI_D's complement; that is left to the corners work, where its spread over seeds
is measured.
