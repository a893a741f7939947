* ------------------------------------------------------------------------------
* comparator.spice : two-stage continuous-time comparator, clamped by INIT
* ------------------------------------------------------------------------------
.subckt comparator INP INM INIT COMP VBN VBP VDD VSS

* ==============================================================================
* Stage 1: NMOS pair at VCM = 0.70 V, mirror load, output X
* ==============================================================================
* tail: one VBN unit, Iu
XMt   TAIL  VBN   VSS   VSS  sg13_lv_nmos w=1u   l=2u
* pair: W/L = 4, weak inversion at Iu/2; gate 1 um2 keeps the load on VINT small
XM1   A     INP   TAIL  VSS  sg13_lv_nmos w=2u   l=0.5u
XM2   X     INM   TAIL  VSS  sg13_lv_nmos w=2u   l=0.5u
* mirror: small and short, node X light; X's swing sets the delay
XM3   A     A     VDD   VDD  sg13_lv_pmos w=0.5u l=0.3u
XM4   X     A     VDD   VDD  sg13_lv_pmos w=0.5u l=0.3u

* ==============================================================================
* Stage 2: PMOS common source, the mirror's size at the mirror's current
* ==============================================================================
* one small device: Miller load on X; 49 ns with 2 x w=1u l=0.5u (tt)
XM5   Y     X     VDD   VDD  sg13_lv_pmos w=0.5u l=0.3u
* sink: two VBN units in series (Iu/2); its foot switch opens during INIT
XM6   Y     VBN   S6a   VSS  sg13_lv_nmos w=1u   l=2u
XM6a  S6a   VBN   S6    VSS  sg13_lv_nmos w=1u   l=2u
XM6s  S6    INITB VSS   VSS  sg13_lv_nmos w=1u   l=0.13u
* INIT pull-up on Y: COMP low, no current path once the sink is cut
XM7   Y     INITB VDD   VDD  sg13_lv_pmos w=0.3u l=0.13u

* ==============================================================================
* Output inverter, limited to about Iu each way
* ==============================================================================
XM8p  O8    VBP   VDD   VDD  sg13_lv_pmos w=2u   l=2u
XM8   COMP  Y     O8    VDD  sg13_lv_pmos w=0.5u l=0.13u
XM9   COMP  Y     O9    VSS  sg13_lv_nmos w=0.3u l=0.13u
XM9n  O9    VBN   VSS   VSS  sg13_lv_nmos w=1u   l=2u

* ==============================================================================
* INIT complement (static, no standing current)
* ==============================================================================
XIn   INITB INIT  VSS   VSS  sg13_lv_nmos w=0.3u l=0.13u
XIp   INITB INIT  VDD   VDD  sg13_lv_pmos w=0.6u l=0.13u

.ends comparator
