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
* Width timer: CW charged while PHI_A is high
* ==============================================================================
* The ramp starts at PHI_A's rise (AB low), not at D's: the phase delays before PHI_D grow
* as the bias current falls (53 + 21 ns at ss_cold), and a ramp timed from D left PHI_D
* some 80 ns at ss_cold, or none where mismatch cut the width short, and let D fall before
* d2 rose (note on the one-shot's phase race). D now outlasts d1's delay by the width,
* at least twice d2's delay at every corner.
* two stacked unit-width fingers, the tail's finger: about Iu/8, a fixed fraction of the tail
XWs   Ws    VBP   VDD   VDD  sg13_lv_pmos w=0.5u l=2u
XWs2  Ws2   VBP   Ws    VDD  sg13_lv_pmos w=0.5u l=2u
XWsw  CW    AB    Ws2   VDD  sg13_lv_pmos w=0.3u l=0.13u
XWr   CW    WR    VSS   VSS  sg13_lv_nmos w=0.3u l=0.13u
* WR: DB with its fall delayed by an Iu/2-starved inverter, a few ns, so CW is held at VSS
* until the comparator's common source has settled from its enable step (its kick through
* the input's gate would otherwise start the ramp some mV up, more after a long idle)
XWd1s Wd1s  VBP   VDD   VDD  sg13_lv_pmos w=0.5u l=1u
XWd1p Wd1   DB    Wd1s  VDD  sg13_lv_pmos w=0.3u l=0.13u
XWd1n Wd1   DB    VSS   VSS  sg13_lv_nmos w=0.3u l=0.13u
XWd2n WR    Wd1   VSS   VSS  sg13_lv_nmos w=0.3u l=0.13u
XWd2p WR    Wd1   VDD   VDD  sg13_lv_pmos w=0.6u l=0.13u
* a linear cap_cmim, the trip a resistor drop (timer comparator below): dump (PHI_A) 103 ns
* at tt, 63 to 155 ns over the five corners; PHI_D 77 ns at tt, 51 to 111 ns (benches/oneshot.sp)
XCw   CW    VSS   cap_cmim w=5.1u l=5.1u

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
XRs   Rs    VBP   VDD   VDD  sg13_lv_pmos w=0.5u l=2u
XRs2  Rs2   VBP   Rs    VDD  sg13_lv_pmos w=0.5u l=2u
* charging stops at RDY, so CR rests near its trip level and draws nothing while waiting
XRsy  Rs3   RDY   Rs2   VDD  sg13_lv_pmos w=0.3u l=0.13u
XRsw  CR    PB    Rs3   VDD  sg13_lv_pmos w=0.3u l=0.13u
XRr   CR    RR    VSS   VSS  sg13_lv_nmos w=0.3u l=0.13u
* RR: PB with its fall delayed, as WR
XRd1s Rd1s  VBP   VDD   VDD  sg13_lv_pmos w=0.5u l=1u
XRd1p Rd1   PB    Rd1s  VDD  sg13_lv_pmos w=0.3u l=0.13u
XRd1n Rd1   PB    VSS   VSS  sg13_lv_nmos w=0.3u l=0.13u
XRd2n RR    Rd1   VSS   VSS  sg13_lv_nmos w=0.3u l=0.13u
XRd2p RR    Rd1   VDD   VDD  sg13_lv_pmos w=0.6u l=0.13u
* t_P,min 146 ns at tt, 94 to 210 ns over the five corners (at least 82 ns, DR-4),
* highest rate at least 2.23 MHz (benches/oneshot.sp)
XCr   CR    VSS   cap_cmim w=6.3u l=6.3u

* ==============================================================================
* Timer comparator: shared by the two ramps, which never run together
* ==============================================================================
* A PMOS pair with an rhigh in the reference side's source trips when the ramp reaches
* half the tail current times that rhigh: the time is C x R times a ratio of two mirrors
* of Iu, so the bias current's spread cancels (DR-8); the rhigh and cap_cmim corners remain.
* on in the dump, and in PHI_P until RDY: ENB = NOT(D + PP . RDYB)
XEn1  ENB   D     VSS   VSS  sg13_lv_nmos w=0.3u l=0.13u
XEn2  ENB   PP    Ea    VSS  sg13_lv_nmos w=0.3u l=0.13u
XEn3  Ea    RDYB  VSS   VSS  sg13_lv_nmos w=0.3u l=0.13u
XEp1  Ep    D     VDD   VDD  sg13_lv_pmos w=0.6u l=0.13u
XEp2  ENB   PP    Ep    VDD  sg13_lv_pmos w=0.6u l=0.13u
XEp3  ENB   RDYB  Ep    VDD  sg13_lv_pmos w=0.6u l=0.13u
* tail: 8 fingers of the charging sources' finger, about 1 uA, so their ratio holds over
* the corners; the switch on the drain side keeps the kicks off VBP
XKt   Kt    VBP   VDD   VDD  sg13_lv_pmos w=4u l=2u ng=8
XKe   KS    ENB   Kt    VDD  sg13_lv_pmos w=1u l=0.13u
* ramp inputs, each in its own phase; wells at the common source
XKw   Yw    CW    KS    KS   sg13_lv_pmos w=2u l=0.5u
XKwd  Yw    D     Y     VSS  sg13_lv_nmos w=0.5u l=0.13u
XKr   Yr    CR    KS    KS   sg13_lv_pmos w=2u l=0.5u
XKrd  Yr    PP    Y     VSS  sg13_lv_nmos w=0.5u l=0.13u
* reference side: gate on VSS; half the tail's 1 uA across about 175 kOhm, near 90 mV at tt:
* three times the first cut's drop, so the pair's and mirror's offset move the times a third
* as much (note on the one-shot's phase race)
XKR   KS    SR    VSS   rhigh w=0.5u l=60u b=0
XKm   Z     VSS   SR    SR   sg13_lv_pmos w=2u l=0.5u
XKn1  Y     Y     VSS   VSS  sg13_lv_nmos w=1u l=0.5u
XKn2  Z     Y     VSS   VSS  sg13_lv_nmos w=1u l=0.5u
* Z cleared while off, so each ramp starts from an untripped comparator
XKz   Z     ENB   VSS   VSS  sg13_lv_nmos w=0.3u l=0.13u
* second stage, KO low = tripped: the long NMOS needs Z some nUT above Y to outrun its load,
* an offset that grows with temperature while the rhigh's drop falls, and so narrows the spread
XKo   KO    Z     VSS   VSS  sg13_lv_nmos w=0.3u l=5u
XKl   KO    VBP   VDD   VDD  sg13_lv_pmos w=0.5u l=2u
* KO pulled up at once when the comparator turns off, not by the weak load
XEin  EN    ENB   VSS   VSS  sg13_lv_nmos w=0.3u l=0.13u
XEip  EN    ENB   VDD   VDD  sg13_lv_pmos w=0.6u l=0.13u
XKu   KO    EN    VDD   VDD  sg13_lv_pmos w=0.3u l=0.13u
* WX = tripped: ends the dump; in PHI_P it sets RDY (and holds D low, as D already is)
XWin  WX    KO    VSS   VSS  sg13_lv_nmos w=0.3u l=0.13u
XWip  WX    KO    VDD   VDD  sg13_lv_pmos w=0.6u l=0.13u
* RDY = NOR(PB, RDYB), RDYB = NOR(WX, RDY): set by the trip, cleared by the dump; RDY
* turns the tail off, so the one-shot draws no standing current while it waits
XQ1n1 RDY   PB    VSS   VSS  sg13_lv_nmos w=0.3u l=0.13u
XQ1n2 RDY   RDYB  VSS   VSS  sg13_lv_nmos w=0.3u l=0.13u
XQ1p1 Q1p   PB    VDD   VDD  sg13_lv_pmos w=0.6u l=0.13u
XQ1p2 RDY   RDYB  Q1p   VDD  sg13_lv_pmos w=0.6u l=0.13u
XQ2n1 RDYB  WX    VSS   VSS  sg13_lv_nmos w=0.3u l=0.13u
XQ2n2 RDYB  RDY   VSS   VSS  sg13_lv_nmos w=0.3u l=0.13u
XQ2p1 Q2p   WX    VDD   VDD  sg13_lv_pmos w=0.6u l=0.13u
XQ2p2 RDYB  RDY   Q2p   VDD  sg13_lv_pmos w=0.6u l=0.13u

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
