# Start-up leg cut: the ramp alone still starts the reference

Seen while planting the start-up fault (a copy of bias_ref whose XS1 drains into a misspelt net, so the start-up leg
never acts), by `signoff sim signoff/pixel.toml startup` on the patched copy at each corner.

With the leg cut, the supply ramps still start the beta multiplier at four corners: 6.8 us at tt, 10.0 us at ss_hot,
2.1 us at ff_cold and 0.57 us at ff_hot after the 1 us ramp reaches 1.08 V (1.4, 1.7, 0.86 and 0.49 us with the leg).
Only at ss_cold did it stay near zero (78 pA at the end). So the ramp rows could not show that the leg works.

Cause: the ramp's displacement currents through the gate and junction capacitances, and the subthreshold leakage of
the PMOS, seed the multiplier's positive feedback, whose loop gain at low current is K = 8. A zero state that holds
in silicon is not made by a ramp from all nodes at zero.

Fix (bench): the startup bench holds a second bias_ref's lines at the zero-current state (VBN and VCN at VSS, VBP
and VCP at VDD) by bench switches until 1 us after the ramp, releases them, and times the return to the reference
current (`t_zero_us`, row startup_zero). With the leg: 0.13 to 4.3 us at the five corners. With the leg cut: 29.1 us
at tt, 21.1 us at ss_hot and no start within 39 us at ss_cold (caught), but 11.7 us at ff_cold and 0.86 us at
ff_hot, where the fast devices' leakage starts the multiplier within the 20 us limit on its own. There the fault is
not caught, and no honest limit would catch it: at the fast corners this circuit would start without its leg.
