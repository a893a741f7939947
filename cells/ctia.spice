* ------------------------------------------------------------------------------
* ctia.spice : CTIA with Cint, Creset/CDS, S_R, chopper toggle and ARM
* ------------------------------------------------------------------------------
* ota with INM on IN, INP on VREF, OUT = VINT. Cint = 50 fF from IN to VINT. Creset matched to Cint (same units,
* same count): plate B is its top plate, plate A its bottom. PHI_P: A on VTH, B on VREF. PHI_A: A on VREF.
* PHI_D: B on IN. INIT: S_R shorts Cint, chopper to state 0, ARM low; ARM rises about 60 ns after INIT falls.
* Every switch passing 0.70 V is a PMOS with its n-well on VREF (DR-13); A to VTH (0.32 to 0.64 V) is a
* transmission gate with that well too.
* Ports: IN VINT VREF VTH INIT ARM PHI_P PHI_A PHI_D VBN VBP VCN VCP VDD VSS
.subckt ctia IN VINT VREF VTH INIT ARM PHI_P PHI_A PHI_D VBN VBP VCN VCP VDD VSS

* ==============================================================================
* Amplifier
* ==============================================================================
Xota  VREF IN VINT CHP CHN VBN VBP VCN VCP VDD VSS ota

* ==============================================================================
* Cint: 4 x 12.5 fF (2.89 um square at about 1.5 fF/um2), top plate on VINT
* ==============================================================================
XCi1  VINT IN   cap_cmim w=2.89u l=2.89u
XCi2  VINT IN   cap_cmim w=2.89u l=2.89u
XCi3  VINT IN   cap_cmim w=2.89u l=2.89u
XCi4  VINT IN   cap_cmim w=2.89u l=2.89u

* ==============================================================================
* Creset: the same 4 units; plate B (top) = PB, plate A (bottom) = PA
* ==============================================================================
XCr1  PB   PA   cap_cmim w=2.89u l=2.89u
XCr2  PB   PA   cap_cmim w=2.89u l=2.89u
XCr3  PB   PA   cap_cmim w=2.89u l=2.89u
XCr4  PB   PA   cap_cmim w=2.89u l=2.89u

* ==============================================================================
* Charge-packet switches
* ==============================================================================
* W/L = 11.5: hand calc about 6 kOhm at ss_cold (well at VREF, Vov 0.25 V); small for charge injection
* A to VTH on PHI_P: gate pair, NMOS for the low taps, PMOS for the high ones
XSatn PA   PHI_P  VTH  VSS  sg13_lv_nmos w=1.5u l=0.13u
XSatp PA   PHI_PB VTH  VREF sg13_lv_pmos w=1.5u l=0.13u
* B to VREF on PHI_P
XSbr  PB   PHI_PB VREF VREF sg13_lv_pmos w=1.5u l=0.13u
* A to VREF on PHI_A
XSar  PA   PHI_AB VREF VREF sg13_lv_pmos w=1.5u l=0.13u
* B to IN on PHI_D (junction on IN given)
XSbi  PB   PHI_DB IN   VREF sg13_lv_pmos w=1.5u l=0.13u as=0.45p ps=3.6u
* S_R: IN to VINT while INIT is high
XSr   VINT INITB  IN   VREF sg13_lv_pmos w=1.5u l=0.13u as=0.45p ps=3.6u

* ==============================================================================
* Local inverters (phase complements)
* ==============================================================================
XIpn  PHI_PB PHI_P VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XIpp  PHI_PB PHI_P VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XIan  PHI_AB PHI_A VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XIap  PHI_AB PHI_A VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XIdn  PHI_DB PHI_D VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XIdp  PHI_DB PHI_D VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XIin  INITB  INIT  VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XIip  INITB  INIT  VDD VDD sg13_lv_pmos w=0.6u l=0.13u

* ==============================================================================
* Chopper toggle: master-slave flip-flop, D = Q', clocked on PHI_A's fall
* ==============================================================================
* master transparent while PHI_A is high; its NAND with INITB holds MB high in reset
XT1n  CHN    PHI_A  M    VSS sg13_lv_nmos w=0.3u l=0.13u
XT1p  CHN    PHI_AB M    VDD sg13_lv_pmos w=0.3u l=0.13u
XA1n1 MB     M      NA1  VSS sg13_lv_nmos w=0.3u l=0.13u
XA1n2 NA1    INITB  VSS  VSS sg13_lv_nmos w=0.3u l=0.13u
XA1p1 MB     M      VDD  VDD sg13_lv_pmos w=0.3u l=0.13u
XA1p2 MB     INITB  VDD  VDD sg13_lv_pmos w=0.3u l=0.13u
XF1n  MF     MB     VSS  VSS sg13_lv_nmos w=0.15u l=0.13u
XF1p  MF     MB     VDD  VDD sg13_lv_pmos w=0.15u l=0.13u
XT2n  MF     PHI_AB M    VSS sg13_lv_nmos w=0.3u l=0.13u
XT2p  MF     PHI_A  M    VDD sg13_lv_pmos w=0.3u l=0.13u
* slave transparent while PHI_A is low; its NOR with INIT holds Q low in reset
XT3n  MB     PHI_AB S    VSS sg13_lv_nmos w=0.3u l=0.13u
XT3p  MB     PHI_A  S    VDD sg13_lv_pmos w=0.3u l=0.13u
XO2n1 Q      S      VSS  VSS sg13_lv_nmos w=0.3u l=0.13u
XO2n2 Q      INIT   VSS  VSS sg13_lv_nmos w=0.3u l=0.13u
XO2p1 NO2    S      VDD  VDD sg13_lv_pmos w=0.6u l=0.13u
XO2p2 Q      INIT   NO2  VDD sg13_lv_pmos w=0.6u l=0.13u
XF2n  SF     Q      VSS  VSS sg13_lv_nmos w=0.15u l=0.13u
XF2p  SF     Q      VDD  VDD sg13_lv_pmos w=0.15u l=0.13u
XT4n  SF     PHI_A  S    VSS sg13_lv_nmos w=0.3u l=0.13u
XT4p  SF     PHI_AB S    VDD sg13_lv_pmos w=0.3u l=0.13u
* outputs: CHN = Q', CHP = Q (state 1 when high)
XB1n  CHN    Q      VSS  VSS sg13_lv_nmos w=0.3u l=0.13u
XB1p  CHN    Q      VDD  VDD sg13_lv_pmos w=0.6u l=0.13u
XB2n  CHP    CHN    VSS  VSS sg13_lv_nmos w=0.3u l=0.13u
XB2p  CHP    CHN    VDD  VDD sg13_lv_pmos w=0.6u l=0.13u

* ==============================================================================
* INIT release: ARM rises after S_R has opened, falls with INIT
* ==============================================================================
* starved pull-up: VBP on a quarter-density PMOS, about Iu/4 = 0.125 uA
* into about 12 fF: hand calc 0.6 V in about 58 ns at tt, >= 30 ns at 1.8x bias (DR-8)
XDs   DS     VBP    VDD  VDD sg13_lv_pmos w=1u l=4u
XDp   DX     INIT   DS   VDD sg13_lv_pmos w=0.3u l=0.13u
XDn   DX     INIT   VSS  VSS sg13_lv_nmos w=0.3u l=0.13u
XCd   DX     VSS    cap_cmim w=2.6u l=2.6u
XR1n  ARMB   DX     VSS  VSS sg13_lv_nmos w=0.3u l=0.13u
XR1p  ARMB   DX     VDD  VDD sg13_lv_pmos w=0.3u l=0.13u
XR2n  ARM    ARMB   VSS  VSS sg13_lv_nmos w=0.3u l=0.13u
XR2p  ARM    ARMB   VDD  VDD sg13_lv_pmos w=0.6u l=0.13u

.ends ctia
