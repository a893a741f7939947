* ------------------------------------------------------------------------------
* ota.spice : chopped folded-cascode OTA of the CTIA
* ------------------------------------------------------------------------------
.subckt ota INP INM OUT CHP CHN VBN VBP VCN VCP VDD VSS

* ==============================================================================
* Input chopper
* ==============================================================================
* PMOS with the n-well on INP (VREF): no body effect at 0.70 V (DR-13)
* W/L = 23: hand calc 3 kOhm at ss_cold, a third of the pair's noise resistance
* state 0 (CHP low): INP to G1, INM to G2
XSi1  G1   CHP  INP  INP  sg13_lv_pmos w=3u   l=0.13u
XSi2  G2   CHP  INM  INP  sg13_lv_pmos w=3u   l=0.13u as=0.9p ps=6.6u
* state 1 (CHN low): INM to G1, INP to G2
XSi3  G1   CHN  INM  INP  sg13_lv_pmos w=3u   l=0.13u as=0.9p ps=6.6u
XSi4  G2   CHN  INP  INP  sg13_lv_pmos w=3u   l=0.13u

* ==============================================================================
* Input pair and tail
* ==============================================================================
* weak inversion, gate area 3 um2 each (<= 10 um2 on IN, DR-2)
XM1   X1   G1   T    VSS  sg13_lv_nmos w=6u   l=0.5u ng=2
XM2   X2   G2   T    VSS  sg13_lv_nmos w=6u   l=0.5u ng=2
* tail: 6 VBN units of width (drawn as four fingers), for 25 uS of pair gm at ss_cold, where Iu is lowest (DR-3)
XMt   T    VBN  VSS  VSS  sg13_lv_nmos w=6u   l=2u   ng=4

* ==============================================================================
* Folding sources
* ==============================================================================
* 6 VBP units: the pair's 3 Iu plus about 3 Iu down each branch. At 4.5 units (0.8 Iu
* down each branch) the drawn core's folding and mirror nodes put INIT's margin at
* 54.3 deg (ff_hot); the branch current raises the cascodes' and mirror's gm over those
* nodes' wiring, 64.0 deg at worst (loop bench, extracted core, ff_cold)
* L = 1 um at the unit's W/L: a quarter of the gate, less noise and folding-node load
XMp1  X1   VBP  VDD  VDD  sg13_lv_pmos w=6u   l=1u   ng=3
XMp2  X2   VBP  VDD  VDD  sg13_lv_pmos w=6u   l=1u   ng=3

* ==============================================================================
* Output chopper (folding nodes)
* ==============================================================================
* small: its R_on sits under the cascode's 1/gm, its capacitance on the folding poles
XSo1  X1   CHP  F1   VDD  sg13_lv_pmos w=0.5u l=0.13u
XSo2  X2   CHP  F2   VDD  sg13_lv_pmos w=0.5u l=0.13u
XSo3  X1   CHN  F2   VDD  sg13_lv_pmos w=0.5u l=0.13u
XSo4  X2   CHN  F1   VDD  sg13_lv_pmos w=0.5u l=0.13u

* ==============================================================================
* Cascodes and mirror
* ==============================================================================
* PMOS cascodes, matched to XMgp: sources held at VDD - Iu x XRgp
XMc1  D1   GP   F1   VDD  sg13_lv_pmos w=1u   l=1u
XMc2  OUT  GP   F2   VDD  sg13_lv_pmos w=1u   l=1u
* NMOS cascodes, matched to XMga: sources held at Iu x XRg
XMnc1 D1   GN   N1   VSS  sg13_lv_nmos w=4u   l=1u
XMnc2 OUT  GN   N2   VSS  sg13_lv_nmos w=4u   l=1u
* mirror: short, for a mirror pole well above the INIT crossover (DR-18). Its 0.6 um2 devices
* sit outside the input and output choppers: their mismatch was 2.8 mV of unchopped input
* offset over 30 seeds at tt (follower operating point, mean of the two chopper states), which
* enters every packet as Creset x Vos and took the packet spread to 3.1 % on the drawn core
* (packet bench, 30 seeds, tt; note on the packet spread)
XMn1  M1   D1   VSS  VSS  sg13_lv_nmos w=0.6u l=1u
XMn2  M2   D1   VSS  VSS  sg13_lv_nmos w=0.6u l=1u

* ==============================================================================
* Mirror chopper: swaps the mirror's two devices between its diode and output sides
* ==============================================================================
* toggled with the other two, so the mirror's offset alternates with the packets and
* cancels in the count as the pair's does: 0.24 mV of unchopped offset left (same run).
* Minimum NMOS at the cascodes' sources, near VSS: full overdrive, R_on a few kOhm
* under the cascodes' 1/gm; state 0 (CHN high): XMn1 on the diode side
XSm1  M1   CHN  N1   VSS  sg13_lv_nmos w=0.3u l=0.13u
XSm2  M2   CHN  N2   VSS  sg13_lv_nmos w=0.3u l=0.13u
XSm3  M1   CHP  N2   VSS  sg13_lv_nmos w=0.3u l=0.13u
XSm4  M2   CHP  N1   VSS  sg13_lv_nmos w=0.3u l=0.13u

* ==============================================================================
* Cascode gate levels
* ==============================================================================
* The bias lines' VCN and VCP move with Vov, which grows fourfold from ss_cold to
* ff_hot, so the cascodes take their gates from two local legs. Each sets the
* voltage across its devices to Iu times an rhigh, which follows vdsat.
* NMOS leg: one VBP unit, GN = Vgs + 0.16 V at tt
XMg1  GN   VBP  VDD  VDD  sg13_lv_pmos w=2u   l=2u
XMga  GN   GN   GS   VSS  sg13_lv_nmos w=3.2u l=1u
XRg   GS   VSS  VSS  rhigh w=0.5u l=110u b=0
* PMOS leg: one VBN unit, GP = VDD - 0.16 V - |Vgs| at tt
XMg2  GP   VBN  VSS  VSS  sg13_lv_nmos w=1u   l=2u
XMgp  GP   GP   PS   VDD  sg13_lv_pmos w=1u   l=1u
XRgp  VDD  PS   VSS  rhigh w=0.5u l=100u b=0

.ends ota
