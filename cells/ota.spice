* ------------------------------------------------------------------------------
* ota.spice : chopped folded-cascode OTA of the CTIA
* ------------------------------------------------------------------------------
* NMOS input pair at VREF = 0.70 V, single-ended output. The input chopper swaps INP/INM onto the pair's gates; the
* output chopper swaps the folding nodes (pair drains with their PMOS sources) onto the cascodes, so the offset of
* the pair and of the PMOS sources flips sign with the state while the signal does not. CHP high = state 1.
* Budget: 3.5 uA from VDD at tt (5 Iu tail, 2 x 3.5 Iu sources); pair gm about 30 uS in weak inversion (DR-3).
* Ports: INP INM OUT CHP CHN VBN VBP VCN VCP VDD VSS
.subckt ota INP INM OUT CHP CHN VBN VBP VCN VCP VDD VSS

* ==============================================================================
* Input chopper
* ==============================================================================
* PMOS, n-well on INP (held at VREF by the ctia), so no body effect at 0.70 V (DR-13)
* W/L = 15: hand calc 4.4 kOhm at ss_cold (Vov 0.25 V); R_on x C_g << 1/(2 pi 10 x 15 MHz)
* state 0 (CHP low): INP to G1, INM to G2
XSi1  G1  CHP  INP  INP  sg13_lv_pmos w=2u l=0.13u
XSi2  G2  CHP  INM  INP  sg13_lv_pmos w=2u l=0.13u as=0.6p ps=4.6u
* state 1 (CHN low): INM to G1, INP to G2
XSi3  G1  CHN  INM  INP  sg13_lv_pmos w=2u l=0.13u as=0.6p ps=4.6u
XSi4  G2  CHN  INP  INP  sg13_lv_pmos w=2u l=0.13u

* ==============================================================================
* Input pair and tail
* ==============================================================================
* 1.25 uA each, IC about 0.2: gm about 30 uS; gate area 3 um2 each (<= 10 um2 on IN, DR-2)
XM1   X1  G1   T    VSS  sg13_lv_nmos w=6u l=0.5u ng=2
XM2   X2  G2   T    VSS  sg13_lv_nmos w=6u l=0.5u ng=2
* tail: 5 units of VBN (2.5 uA); plain sink, the pair's source sits near 0.35 V
XMt   T   VBN  VSS  VSS  sg13_lv_nmos w=4u l=2u ng=4

* ==============================================================================
* Folding sources
* ==============================================================================
* 3.5 units of VBP (1.75 uA): 1.25 uA to the pair, 0.5 uA down each folded branch
XMp1  X1  VBP  VDD  VDD  sg13_lv_pmos w=6u l=2u ng=3
XMp2  X2  VBP  VDD  VDD  sg13_lv_pmos w=6u l=2u ng=3

* ==============================================================================
* Output chopper (folding nodes, near VDD - 0.25 V)
* ==============================================================================
* PMOS, well at VDD: about 0.8 V of Vsg even at 1.08 V; 0.5 uA through a few kOhm is < 5 mV
XSo1  X1  CHP  F1   VDD  sg13_lv_pmos w=1u l=0.13u
XSo2  X2  CHP  F2   VDD  sg13_lv_pmos w=1u l=0.13u
XSo3  X1  CHN  F2   VDD  sg13_lv_pmos w=1u l=0.13u
XSo4  X2  CHN  F1   VDD  sg13_lv_pmos w=1u l=0.13u

* ==============================================================================
* Cascodes and mirror
* ==============================================================================
* PMOS cascodes at twice the unit's density: sources held near VDD - 0.24 V, top of swing about VDD - 0.35 V
XMc1  D1  VCP  F1   VDD  sg13_lv_pmos w=1u l=1u
XMc2  OUT VCP  F2   VDD  sg13_lv_pmos w=1u l=1u
* NMOS cascodes denser than the VBN unit: the mirror's drains sit near 0.15 V for swing down to 0.25 V (DR-14)
XMnc1 D1  VCN  N1   VSS  sg13_lv_nmos w=0.5u l=1u
XMnc2 OUT VCN  N2   VSS  sg13_lv_nmos w=0.5u l=1u
* wide-swing mirror: twice the unit's density, so its Vgs (on D1) keeps the cascodes saturated
XMn1  N1  D1   VSS  VSS  sg13_lv_nmos w=0.5u l=2u
XMn2  N2  D1   VSS  VSS  sg13_lv_nmos w=0.5u l=2u

.ends ota
