packet: charge removed per reset at code 32, found at the core's pins
* ------------------------------------------------------------------------------
* packet.sp : charge packet over one chopper cycle at code 32
* ------------------------------------------------------------------------------
* bias_ref, dac6, core and oneshot as in the pixel, detector and pad on IN, 10 nA.
* The bench drives the oneshot's COMP input with an ideal comparator of VINT against
* VREF, let through after the frame-start dump, so that each trigger comes where VINT's
* ramp reaches VREF (vint_trig*_mv prints VINT - VREF there); the core's own COMP pin
* keeps its load. Counted dumps 1 and 2 (chopper states 1 and 0) make one chopper
* cycle, from 50 ns before trigger 1 to 50 ns before trigger 3. Charge balance at IN
* over it gives
*   2 q = (I + Idark) dt + C_o dV(IN) + Cint (dV(IN) - dV(VINT))
* with C_o the detector and pad, and Cint the capacitance between this core's VINT
* and IN pins by .ac (S_R open, the one-shot held in INIT), so each mismatch seed uses
* its own Cint; with the triggers at the same VINT its term is a residual. Vth is
* V(VREF) - V(VTH) with PHI_P high, 50 ns before trigger 1. settle_mv is V(IN) at
* PHI_D's fall less V(IN) before the same dump's trigger.
.include benches/packet_bench.inc

.control
print cint_ff vth_mv q_ideal_fc
print vint_trig1_mv vint_trig2_mv vint_trig3_mv
print chopper_state_a chopper_state_dump1 chopper_state_dump2 chopper_state_b
print phd_ns ein_phd_mv_first ein_phd_mv_second settle_mv_first settle_mv_second
print q_first_fc q_second_fc q_vs_ideal_pct
if $packet_ok = 1
  print q_fc
end
.endc
.end
