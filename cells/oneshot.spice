* ------------------------------------------------------------------------------
* oneshot.spice : dump timer, phases, chopper toggle and INIT release
* ------------------------------------------------------------------------------
.subckt oneshot COMP INIT PULSE PHI_P PHI_A PHI_D CHP CHN VBN VBP VDD VSS

* ==============================================================================
* INIT release: ARM low in INIT, rises after S_R has opened
* ==============================================================================
XIin  INITB INIT  VSS   VSS  sg13_lv_nmos w=0.3u l=0.13u
XIip  INITB INIT  VDD   VDD  sg13_lv_pmos w=0.6u l=0.13u
* starved pull-up, W/L a quarter of the unit's: Iu/4 into about 15 fF,
* 61 ns after INIT's fall at tt, 27 ns at ff_hot (benches/oneshot.sp)
XRLs  RLs   VBP   VDD   VDD  sg13_lv_pmos w=1u   l=4u
XRLp  AX    INIT  RLs   VDD  sg13_lv_pmos w=0.3u l=0.13u
XRLn  AX    INIT  VSS   VSS  sg13_lv_nmos w=0.3u l=0.13u
XCa   AX    VSS   cap_cmim w=3.0u l=3.0u
* long L limits crowbar on the slow ramp
XA1n  ARMB  AX    VSS   VSS  sg13_lv_nmos w=0.3u l=0.5u
XA1p  ARMB  AX    VDD   VDD  sg13_lv_pmos w=0.3u l=0.5u
XA2n  ARM   ARMB  VSS   VSS  sg13_lv_nmos w=0.3u l=0.13u
XA2p  ARM   ARMB  VDD   VDD  sg13_lv_pmos w=0.6u l=0.13u

* ==============================================================================
* Bias line filter
* ==============================================================================
* kicks from the gated sinks stay off the OTA's VBN
XCbn  VBN   VSS   cap_cmim w=3u l=3u

* ==============================================================================
* Trigger: TB = NOT(ARM . INITB . RDY . (COMP + FSB))
* ==============================================================================
* INITB blocks at once; ARM follows INIT a few gates later
XTn1  TB    ARM   Tn1   VSS  sg13_lv_nmos w=0.6u l=0.13u
XTn2  Tn1   INITB Tn2   VSS  sg13_lv_nmos w=0.6u l=0.13u
XTn3  Tn2   RDY   Tn3   VSS  sg13_lv_nmos w=0.6u l=0.13u
XTn4  Tn3   COMP  VSS   VSS  sg13_lv_nmos w=0.6u l=0.13u
XTn5  Tn3   FSB   VSS   VSS  sg13_lv_nmos w=0.6u l=0.13u
XTp1  TB    ARM   VDD   VDD  sg13_lv_pmos w=0.3u l=0.13u
XTp2  TB    INITB VDD   VDD  sg13_lv_pmos w=0.3u l=0.13u
XTp3  TB    RDY   VDD   VDD  sg13_lv_pmos w=0.3u l=0.13u
XTp4  Tp1   COMP  VDD   VDD  sg13_lv_pmos w=0.6u l=0.13u
XTp5  TB    FSB   Tp1   VDD  sg13_lv_pmos w=0.6u l=0.13u
XItn  T     TB    VSS   VSS  sg13_lv_nmos w=0.3u l=0.13u
XItp  T     TB    VDD   VDD  sg13_lv_pmos w=0.6u l=0.13u

* ==============================================================================
* Dump latch: D = NOR(WX, DB), DB = NOR(T, D), reset wins
* ==============================================================================
XL1n1 D     WX    VSS   VSS  sg13_lv_nmos w=0.3u l=0.13u
XL1n2 D     DB    VSS   VSS  sg13_lv_nmos w=0.3u l=0.13u
XL1p1 L1p   WX    VDD   VDD  sg13_lv_pmos w=0.6u l=0.13u
XL1p2 D     DB    L1p   VDD  sg13_lv_pmos w=0.6u l=0.13u
XL2n1 DB    T     VSS   VSS  sg13_lv_nmos w=0.3u l=0.13u
XL2n2 DB    D     VSS   VSS  sg13_lv_nmos w=0.3u l=0.13u
XL2p1 L2p   T     VDD   VDD  sg13_lv_pmos w=0.6u l=0.13u
XL2p2 DB    D     L2p   VDD  sg13_lv_pmos w=0.6u l=0.13u

* ==============================================================================
* Width timer: CW charged while D is high, WX ends the dump
* ==============================================================================
* CW is an NMOS gate, not a cap_cmim: below Vtn it holds little charge, so the swing
* that counts is about VDD - Vsg - Vtn, which grows where the bias current grows
* (DR-8). On a cap_cmim the dump spread 56 to 200 ns over the corners (benches/oneshot.sp).
XWs   Ws    VBP   VDD   VDD  sg13_lv_pmos w=1u   l=2u
XWsw  CW    DB    Ws    VDD  sg13_lv_pmos w=0.3u l=0.13u
XWr   CW    DB    VSS   VSS  sg13_lv_nmos w=0.3u l=0.13u
* dump 106 ns at tt, 62 to 121 ns over the corners (benches/oneshot.sp)
XCw   VSS   CW    VSS   VSS  sg13_lv_nmos w=1.98u l=1.98u
* detector against a unit sink, enabled only in the dump
XWd   WO    CW    VDD   VDD  sg13_lv_pmos w=0.5u l=0.5u
* enable on the drain side, so no source swing kicks VBN
XWe   WO    D     Wk    VSS  sg13_lv_nmos w=0.3u l=0.13u
XWk   Wk    VBN   VSS   VSS  sg13_lv_nmos w=1u   l=2u
XWin  WX    WO    VSS   VSS  sg13_lv_nmos w=0.3u l=0.13u
XWip  WX    WO    VDD   VDD  sg13_lv_pmos w=0.6u l=0.13u

* ==============================================================================
* Phase delays: two starved inverters, tau = C x VDD/2 / I
* ==============================================================================
* tau about 12 ns at tt, the non-overlap gaps
XS1p  S1p   VBP   VDD   VDD  sg13_lv_pmos w=2u   l=2u
XS1sp N1    D     S1p   VDD  sg13_lv_pmos w=0.3u l=0.13u
XS1sn N1    D     S1n   VSS  sg13_lv_nmos w=0.3u l=0.13u
* Iu/2 pull-down: PHI_A rises late and falls early, a 1/I term taken off the dump
XS1n  S1n   VBN   VSS   VSS  sg13_lv_nmos w=0.5u l=2u
XC1   N1    VSS   cap_cmim w=2.0u l=2.0u
* restoring inverters: long L limits crowbar on the slow ramp
XD1n  d1    N1    VSS   VSS  sg13_lv_nmos w=0.3u l=0.5u
XD1p  d1    N1    VDD   VDD  sg13_lv_pmos w=0.6u l=0.5u
XS2p  S2p   VBP   VDD   VDD  sg13_lv_pmos w=2u   l=2u
XS2sp N2    d1    S2p   VDD  sg13_lv_pmos w=0.3u l=0.13u
XS2sn N2    d1    S2n   VSS  sg13_lv_nmos w=0.3u l=0.13u
XS2n  S2n   VBN   VSS   VSS  sg13_lv_nmos w=1u   l=2u
XC2   N2    VSS   cap_cmim w=2.0u l=2.0u
XD2n  d2    N2    VSS   VSS  sg13_lv_nmos w=0.3u l=0.5u
XD2p  d2    N2    VDD   VDD  sg13_lv_pmos w=0.6u l=0.5u

* ==============================================================================
* Phases: PHI_P = NOR(D, d2), PHI_A = d1, PHI_D = D . d2
* ==============================================================================
XPn1  PP    D     VSS   VSS  sg13_lv_nmos w=0.3u l=0.13u
XPn2  PP    d2    VSS   VSS  sg13_lv_nmos w=0.3u l=0.13u
XPp1  Pm    D     VDD   VDD  sg13_lv_pmos w=0.6u l=0.13u
XPp2  PP    d2    Pm    VDD  sg13_lv_pmos w=0.6u l=0.13u
XPbn  PB    PP    VSS   VSS  sg13_lv_nmos w=0.3u l=0.13u
XPbp  PB    PP    VDD   VDD  sg13_lv_pmos w=0.6u l=0.13u
* drivers: about 1 ns edges into 20 fF of switch gates
XPon  PHI_P PB    VSS   VSS  sg13_lv_nmos w=0.5u l=0.13u
XPop  PHI_P PB    VDD   VDD  sg13_lv_pmos w=1u   l=0.13u
XAbn  AB    d1    VSS   VSS  sg13_lv_nmos w=0.3u l=0.13u
XAbp  AB    d1    VDD   VDD  sg13_lv_pmos w=0.6u l=0.13u
XAon  PHI_A AB    VSS   VSS  sg13_lv_nmos w=0.5u l=0.13u
XAop  PHI_A AB    VDD   VDD  sg13_lv_pmos w=1u   l=0.13u
XDn1  DD    D     Dn    VSS  sg13_lv_nmos w=0.6u l=0.13u
XDn2  Dn    d2    VSS   VSS  sg13_lv_nmos w=0.6u l=0.13u
XDp1  DD    D     VDD   VDD  sg13_lv_pmos w=0.6u l=0.13u
XDp2  DD    d2    VDD   VDD  sg13_lv_pmos w=0.6u l=0.13u
XDon  PHI_D DD    VSS   VSS  sg13_lv_nmos w=0.5u l=0.13u
XDop  PHI_D DD    VDD   VDD  sg13_lv_pmos w=1u   l=0.13u

* ==============================================================================
* Re-arm timer: CR charged while PHI_P is high, RDY after t_P,min
* ==============================================================================
* NMOS gate as in the width timer; t_P,min 192 ns at tt, 113 ns at ff_hot (benches/oneshot.sp)
XRs   Rs    VBP   VDD   VDD  sg13_lv_pmos w=1u   l=4u
XRsw  CR    PB    Rs    VDD  sg13_lv_pmos w=0.3u l=0.13u
XRr   CR    PB    VSS   VSS  sg13_lv_nmos w=0.3u l=0.13u
XCr   VSS   CR    VSS   VSS  sg13_lv_nmos w=1.8u  l=1.8u
XRd   RO    CR    VDD   VDD  sg13_lv_pmos w=0.5u l=0.5u
XRe   RO    PP    Rk    VSS  sg13_lv_nmos w=0.3u l=0.13u
XRk   Rk    VBN   VSS   VSS  sg13_lv_nmos w=1u   l=2u
XRin  RDY   RO    VSS   VSS  sg13_lv_nmos w=0.3u l=0.13u
XRip  RDY   RO    VDD   VDD  sg13_lv_pmos w=0.6u l=0.13u

* ==============================================================================
* Frame start: FS set after the first dump since ARM rose
* ==============================================================================
* RST = NOT ARM . PP: clears M and FS outside a dump only
XRSn1 RST   ARM   VSS   VSS  sg13_lv_nmos w=0.3u l=0.13u
XRSn2 RST   PB    VSS   VSS  sg13_lv_nmos w=0.3u l=0.13u
XRSp1 RSp   ARM   VDD   VDD  sg13_lv_pmos w=0.6u l=0.13u
XRSp2 RST   PB    RSp   VDD  sg13_lv_pmos w=0.6u l=0.13u
* M = NOR(RST, MB), MB = NOR(d1, M): set by PHI_A
XM1n1 M     RST   VSS   VSS  sg13_lv_nmos w=0.3u l=0.13u
XM1n2 M     MB    VSS   VSS  sg13_lv_nmos w=0.3u l=0.13u
XM1p1 M1p   RST   VDD   VDD  sg13_lv_pmos w=0.6u l=0.13u
XM1p2 M     MB    M1p   VDD  sg13_lv_pmos w=0.6u l=0.13u
XM2n1 MB    d1    VSS   VSS  sg13_lv_nmos w=0.3u l=0.13u
XM2n2 MB    M     VSS   VSS  sg13_lv_nmos w=0.3u l=0.13u
XM2p1 M2p   d1    VDD   VDD  sg13_lv_pmos w=0.6u l=0.13u
XM2p2 MB    M     M2p   VDD  sg13_lv_pmos w=0.6u l=0.13u
* SF = NOR(MB, PB) = M . PP
XSFn1 SF    MB    VSS   VSS  sg13_lv_nmos w=0.3u l=0.13u
XSFn2 SF    PB    VSS   VSS  sg13_lv_nmos w=0.3u l=0.13u
XSFp1 SFp   MB    VDD   VDD  sg13_lv_pmos w=0.6u l=0.13u
XSFp2 SF    PB    SFp   VDD  sg13_lv_pmos w=0.6u l=0.13u
* FS = NOR(RST, FSB), FSB = NOR(SF, FS)
XF1n1 FS    RST   VSS   VSS  sg13_lv_nmos w=0.3u l=0.13u
XF1n2 FS    FSB   VSS   VSS  sg13_lv_nmos w=0.3u l=0.13u
XF1p1 F1p   RST   VDD   VDD  sg13_lv_pmos w=0.6u l=0.13u
XF1p2 FS    FSB   F1p   VDD  sg13_lv_pmos w=0.6u l=0.13u
XF2n1 FSB   SF    VSS   VSS  sg13_lv_nmos w=0.3u l=0.13u
XF2n2 FSB   FS    VSS   VSS  sg13_lv_nmos w=0.3u l=0.13u
XF2p1 F2p   SF    VDD   VDD  sg13_lv_pmos w=0.6u l=0.13u
XF2p2 FSB   FS    F2p   VDD  sg13_lv_pmos w=0.6u l=0.13u

* ==============================================================================
* PULSE = d1 . FS, counted dumps only
* ==============================================================================
XUn1  UB    d1    Un    VSS  sg13_lv_nmos w=0.6u l=0.13u
XUn2  Un    FS    VSS   VSS  sg13_lv_nmos w=0.6u l=0.13u
XUp1  UB    d1    VDD   VDD  sg13_lv_pmos w=0.6u l=0.13u
XUp2  UB    FS    VDD   VDD  sg13_lv_pmos w=0.6u l=0.13u
XUon  PULSE UB    VSS   VSS  sg13_lv_nmos w=0.3u l=0.13u
XUop  PULSE UB    VDD   VDD  sg13_lv_pmos w=0.6u l=0.13u

* ==============================================================================
* Chopper toggle: master-slave, D = Q', clocked on PHI_A's fall
* ==============================================================================
XKn   CKB   PHI_A VSS   VSS  sg13_lv_nmos w=0.3u l=0.13u
XKp   CKB   PHI_A VDD   VDD  sg13_lv_pmos w=0.6u l=0.13u
* master transparent while PHI_A is high; NAND with INITB holds MB high in INIT
XH1n  CHN   PHI_A HM    VSS  sg13_lv_nmos w=0.3u l=0.13u
XH1p  CHN   CKB   HM    VDD  sg13_lv_pmos w=0.3u l=0.13u
XH2n1 HMB   HM    H2n   VSS  sg13_lv_nmos w=0.3u l=0.13u
XH2n2 H2n   INITB VSS   VSS  sg13_lv_nmos w=0.3u l=0.13u
XH2p1 HMB   HM    VDD   VDD  sg13_lv_pmos w=0.3u l=0.13u
XH2p2 HMB   INITB VDD   VDD  sg13_lv_pmos w=0.3u l=0.13u
* weak keepers, overridden by the pass gates
XH3n  HMF   HMB   VSS   VSS  sg13_lv_nmos w=0.15u l=0.13u
XH3p  HMF   HMB   VDD   VDD  sg13_lv_pmos w=0.15u l=0.13u
XH4n  HMF   CKB   HM    VSS  sg13_lv_nmos w=0.3u l=0.13u
XH4p  HMF   PHI_A HM    VDD  sg13_lv_pmos w=0.3u l=0.13u
* slave transparent while PHI_A is low; NOR with INIT holds Q low in INIT
XH5n  HMB   CKB   HS    VSS  sg13_lv_nmos w=0.3u l=0.13u
XH5p  HMB   PHI_A HS    VDD  sg13_lv_pmos w=0.3u l=0.13u
XH6n1 Q     HS    VSS   VSS  sg13_lv_nmos w=0.3u l=0.13u
XH6n2 Q     INIT  VSS   VSS  sg13_lv_nmos w=0.3u l=0.13u
XH6p1 H6p   HS    VDD   VDD  sg13_lv_pmos w=0.6u l=0.13u
XH6p2 Q     INIT  H6p   VDD  sg13_lv_pmos w=0.6u l=0.13u
XH7n  HSF   Q     VSS   VSS  sg13_lv_nmos w=0.15u l=0.13u
XH7p  HSF   Q     VDD   VDD  sg13_lv_pmos w=0.15u l=0.13u
XH8n  HSF   PHI_A HS    VSS  sg13_lv_nmos w=0.3u l=0.13u
XH8p  HSF   CKB   HS    VDD  sg13_lv_pmos w=0.3u l=0.13u
* outputs into about 10 fF of chopper gates each
XB1n  CHN   Q     VSS   VSS  sg13_lv_nmos w=0.3u l=0.13u
XB1p  CHN   Q     VDD   VDD  sg13_lv_pmos w=0.6u l=0.13u
XB2n  CHP   CHN   VSS   VSS  sg13_lv_nmos w=0.3u l=0.13u
XB2p  CHP   CHN   VDD   VDD  sg13_lv_pmos w=0.6u l=0.13u

.ends oneshot
