# CTIA loop under 55 degrees in the landed OTA

The OTA that landed first rang with about 17 % overshoot on a 1 fC step into IN at tt, ss_cold and ff_hot, about
50 degrees of margin, below the 55 degree limit before INIT's faster loop was even counted. Its noise estimate was
414 e- at tt, over the 400 e- stretch.

Cause: the mirror's 1 um by 4 um devices put a pole near 40 MHz, and the 7 um by 2 um folding sources loaded the
folding nodes; the same folding sources gave the largest share of the noise.

Fix: folding sources at the same W/L on a quarter of the gate area (4.5 um by 1 um), a 0.5 um by 2 um mirror, a
wider input chopper (lower R_on against the pair's gate) and a smaller output chopper, and a tail of six units. The
loop bench now gives at least 62.2 degrees over every state at the five corners (INIT at ff_hot is the worst), and
the noise bench 378 e- at tt. The cascode gates come from two local legs on a kit rhigh each, since bias_ref's VCN
and VCP did not track the spread of the bias current.
