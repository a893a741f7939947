* ------------------------------------------------------------------------------
* ctia.spice : CTIA with Cint, Creset/CDS and their switches
* ------------------------------------------------------------------------------
.subckt ctia IN VOUT VINT VREF VTH INIT PHI_P PHI_A PHI_D CHP CHN VBN VBP VCN VCP VDD VSS

* ==============================================================================
* Amplifier
* ==============================================================================
Xota  VREF IN VOUT CHP CHN VBN VBP VCN VCP VDD VSS ota

* ==============================================================================
* Cint: 4 units, top plate on VINT
* ==============================================================================
* 11.4 fF unit (1.5 fF/um2 and 40 aF/um of edge); the extraction adds about 1 fF a unit of wiring
XCi1  VINT IN   cap_cmim w=2.70u l=2.70u
XCi2  VINT IN   cap_cmim w=2.70u l=2.70u
XCi3  VINT IN   cap_cmim w=2.70u l=2.70u
XCi4  VINT IN   cap_cmim w=2.70u l=2.70u

* ==============================================================================
* Creset/CDS: the same 4 units, plate B (top) on PB, plate A (bottom) on PA
* ==============================================================================
XCr1  PB   PA   cap_cmim w=2.70u l=2.70u
XCr2  PB   PA   cap_cmim w=2.70u l=2.70u
XCr3  PB   PA   cap_cmim w=2.70u l=2.70u
XCr4  PB   PA   cap_cmim w=2.70u l=2.70u

* ==============================================================================
* Charge-packet switches
* ==============================================================================
* PMOS passing 0.70 V sit with their n-well on VREF, so no body effect (DR-13)
* W/L = 11.5: hand calc about 6 kOhm at ss_cold (Vov 0.25 V); small for charge injection
* A to VTH on PHI_P: gate pair, NMOS for the low taps, PMOS for the high ones
XSatn PA   PHI_P  VTH  VSS  sg13_lv_nmos w=1.5u l=0.13u
XSatp PA   PHI_PB VTH  VREF sg13_lv_pmos w=1.5u l=0.13u
* B to VREF on PHI_P
XSbr  PB   PHI_PB VREF VREF sg13_lv_pmos w=1.5u l=0.13u
* A to VREF on PHI_A
XSar  PA   PHI_AB VREF VREF sg13_lv_pmos w=1.5u l=0.13u
* B to IN on PHI_D; junction areas given, its leakage lands on IN
XSbi  PB   PHI_DB IN   VREF sg13_lv_pmos w=1.5u l=0.13u as=0.45p ps=3.6u ad=0.45p pd=3.6u
* S_R: Cint shorted while INIT is high. W = 1 um, two thirds of the packet switches: its
* channel and overlap charge, released onto IN at INIT's fall, scale with W and pull VINT
* down before the frame-start dump: 15.7 mV at 1.5 um, 12.3 mV at 1 um (frame-start bench,
* tt, 50 pA, code 0, no mismatch, drawn core). R_on 8.3 kOhm at ss_cold (ron bench); its lag in
* INIT is part of the loop bench's INIT state (67.1 deg at tt, loop bench)
XSr   VINT INITB  IN   VREF sg13_lv_pmos w=1.0u l=0.13u as=0.3p ps=2.6u ad=0.3p pd=2.6u

* ==============================================================================
* Local phase complements
* ==============================================================================
* minimum inverters, PMOS twice the NMOS: each drives one or two 1.5 um switch gates (a few fF)
XIpn  PHI_PB PHI_P VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XIpp  PHI_PB PHI_P VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XIan  PHI_AB PHI_A VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XIap  PHI_AB PHI_A VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XIdn  PHI_DB PHI_D VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XIdp  PHI_DB PHI_D VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XIin  INITB  INIT  VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XIip  INITB  INIT  VDD VDD sg13_lv_pmos w=0.6u l=0.13u

.ends ctia
