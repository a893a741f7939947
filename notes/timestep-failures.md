# Transient runs stopped with "timestep too small"

The first whole-pixel count run at tt stopped at 23.8 us of the 2 nA case, at the end of a dump, with ngspice
reporting "timestep too small, trouble with node vref". The one-shot's bench met the same failure on VBN at some
corners.

Cause: not isolated. The failure came where the dump switches move charge between the DAC's string nodes, IN and
VREF at once, and where nodes of the rhigh string are joined only through the resistor model.

Fix: the configuration's simulator options add `rshunt=1e12` (a 1 TOhm shunt on every node) and `chgtol=1e-16`.
With them the same 2 nA run completed; `trtol=1` alone failed earlier. The shunt's noise and loading are far below
any figure of the noise and loop benches (a 1 TOhm shunt on IN adds about 0.1 e- to the ENC estimate, by hand).
The one-shot's bench keeps `trtol=1` of its own.
