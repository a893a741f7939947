* ------------------------------------------------------------------------------
* dac6.spice : 6-bit resistor-string threshold DAC, two-level select
* ------------------------------------------------------------------------------
.subckt dac6 VREF VSPAN CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 VTH VDD VSS

* ==============================================================================
* String: 76.8 units of 5 mV, VREF to VSPAN
* ==============================================================================
* unit: rhigh at its minimum length, for area
* 1.46 uA, 0.56 uW at tt (dac6 bench)
* 0.8 unit: one across four
XRa0  VREF  S00   VSS   rhigh        w=0.5u l=0.96u b=0
XRa1  VREF  SA1   VSS   rhigh        w=0.5u l=0.96u b=0
XRa2  SA1   SA2   VSS   rhigh        w=0.5u l=0.96u b=0
XRa3  SA2   SA3   VSS   rhigh        w=0.5u l=0.96u b=0
XRa4  SA3   S00   VSS   rhigh        w=0.5u l=0.96u b=0
* 12 units: 64 mV to tap 0
XRb01 S00   S01   VSS   rhigh        w=0.5u l=0.96u b=0
XRb02 S01   S02   VSS   rhigh        w=0.5u l=0.96u b=0
XRb03 S02   S03   VSS   rhigh        w=0.5u l=0.96u b=0
XRb04 S03   S04   VSS   rhigh        w=0.5u l=0.96u b=0
XRb05 S04   S05   VSS   rhigh        w=0.5u l=0.96u b=0
XRb06 S05   S06   VSS   rhigh        w=0.5u l=0.96u b=0
XRb07 S06   S07   VSS   rhigh        w=0.5u l=0.96u b=0
XRb08 S07   S08   VSS   rhigh        w=0.5u l=0.96u b=0
XRb09 S08   S09   VSS   rhigh        w=0.5u l=0.96u b=0
XRb10 S09   S10   VSS   rhigh        w=0.5u l=0.96u b=0
XRb11 S10   S11   VSS   rhigh        w=0.5u l=0.96u b=0
XRb12 S11   T00   VSS   rhigh        w=0.5u l=0.96u b=0
* one unit a code
XR01  T00   T01   VSS   rhigh        w=0.5u l=0.96u b=0
XR02  T01   T02   VSS   rhigh        w=0.5u l=0.96u b=0
XR03  T02   T03   VSS   rhigh        w=0.5u l=0.96u b=0
XR04  T03   T04   VSS   rhigh        w=0.5u l=0.96u b=0
XR05  T04   T05   VSS   rhigh        w=0.5u l=0.96u b=0
XR06  T05   T06   VSS   rhigh        w=0.5u l=0.96u b=0
XR07  T06   T07   VSS   rhigh        w=0.5u l=0.96u b=0
XR08  T07   T08   VSS   rhigh        w=0.5u l=0.96u b=0
XR09  T08   T09   VSS   rhigh        w=0.5u l=0.96u b=0
XR10  T09   T10   VSS   rhigh        w=0.5u l=0.96u b=0
XR11  T10   T11   VSS   rhigh        w=0.5u l=0.96u b=0
XR12  T11   T12   VSS   rhigh        w=0.5u l=0.96u b=0
XR13  T12   T13   VSS   rhigh        w=0.5u l=0.96u b=0
XR14  T13   T14   VSS   rhigh        w=0.5u l=0.96u b=0
XR15  T14   T15   VSS   rhigh        w=0.5u l=0.96u b=0
XR16  T15   T16   VSS   rhigh        w=0.5u l=0.96u b=0
XR17  T16   T17   VSS   rhigh        w=0.5u l=0.96u b=0
XR18  T17   T18   VSS   rhigh        w=0.5u l=0.96u b=0
XR19  T18   T19   VSS   rhigh        w=0.5u l=0.96u b=0
XR20  T19   T20   VSS   rhigh        w=0.5u l=0.96u b=0
XR21  T20   T21   VSS   rhigh        w=0.5u l=0.96u b=0
XR22  T21   T22   VSS   rhigh        w=0.5u l=0.96u b=0
XR23  T22   T23   VSS   rhigh        w=0.5u l=0.96u b=0
XR24  T23   T24   VSS   rhigh        w=0.5u l=0.96u b=0
XR25  T24   T25   VSS   rhigh        w=0.5u l=0.96u b=0
XR26  T25   T26   VSS   rhigh        w=0.5u l=0.96u b=0
XR27  T26   T27   VSS   rhigh        w=0.5u l=0.96u b=0
XR28  T27   T28   VSS   rhigh        w=0.5u l=0.96u b=0
XR29  T28   T29   VSS   rhigh        w=0.5u l=0.96u b=0
XR30  T29   T30   VSS   rhigh        w=0.5u l=0.96u b=0
XR31  T30   T31   VSS   rhigh        w=0.5u l=0.96u b=0
XR32  T31   T32   VSS   rhigh        w=0.5u l=0.96u b=0
XR33  T32   T33   VSS   rhigh        w=0.5u l=0.96u b=0
XR34  T33   T34   VSS   rhigh        w=0.5u l=0.96u b=0
XR35  T34   T35   VSS   rhigh        w=0.5u l=0.96u b=0
XR36  T35   T36   VSS   rhigh        w=0.5u l=0.96u b=0
XR37  T36   T37   VSS   rhigh        w=0.5u l=0.96u b=0
XR38  T37   T38   VSS   rhigh        w=0.5u l=0.96u b=0
XR39  T38   T39   VSS   rhigh        w=0.5u l=0.96u b=0
XR40  T39   T40   VSS   rhigh        w=0.5u l=0.96u b=0
XR41  T40   T41   VSS   rhigh        w=0.5u l=0.96u b=0
XR42  T41   T42   VSS   rhigh        w=0.5u l=0.96u b=0
XR43  T42   T43   VSS   rhigh        w=0.5u l=0.96u b=0
XR44  T43   T44   VSS   rhigh        w=0.5u l=0.96u b=0
XR45  T44   T45   VSS   rhigh        w=0.5u l=0.96u b=0
XR46  T45   T46   VSS   rhigh        w=0.5u l=0.96u b=0
XR47  T46   T47   VSS   rhigh        w=0.5u l=0.96u b=0
XR48  T47   T48   VSS   rhigh        w=0.5u l=0.96u b=0
XR49  T48   T49   VSS   rhigh        w=0.5u l=0.96u b=0
XR50  T49   T50   VSS   rhigh        w=0.5u l=0.96u b=0
XR51  T50   T51   VSS   rhigh        w=0.5u l=0.96u b=0
XR52  T51   T52   VSS   rhigh        w=0.5u l=0.96u b=0
XR53  T52   T53   VSS   rhigh        w=0.5u l=0.96u b=0
XR54  T53   T54   VSS   rhigh        w=0.5u l=0.96u b=0
XR55  T54   T55   VSS   rhigh        w=0.5u l=0.96u b=0
XR56  T55   T56   VSS   rhigh        w=0.5u l=0.96u b=0
XR57  T56   T57   VSS   rhigh        w=0.5u l=0.96u b=0
XR58  T57   T58   VSS   rhigh        w=0.5u l=0.96u b=0
XR59  T58   T59   VSS   rhigh        w=0.5u l=0.96u b=0
XR60  T59   T60   VSS   rhigh        w=0.5u l=0.96u b=0
XR61  T60   T61   VSS   rhigh        w=0.5u l=0.96u b=0
XR62  T61   T62   VSS   rhigh        w=0.5u l=0.96u b=0
XR63  T62   T63   VSS   rhigh        w=0.5u l=0.96u b=0
* last unit to VSPAN
XR64  T63   VSPAN VSS   rhigh        w=0.5u l=0.96u b=0

* ==============================================================================
* Tap switches: tap k to bus G(k/8), gate on fine line k mod 8
* ==============================================================================
* Widths are set at ss_cold for R_out <= 250 kOhm with the CTIA's PHI_P pair,
* with room for 2.5 sigma of threshold mismatch: near threshold a minimum
* switch's R_on doubles for about 20 mV (dac6 bench, mismatch samples).
* 0.63 to 0.64 V: PMOS, minimum
XS00  T00   F0B   G0    VREF  sg13_lv_pmos w=0.15u l=0.13u
XS01  T01   F1B   G0    VREF  sg13_lv_pmos w=0.15u l=0.13u
XS02  T02   F2B   G0    VREF  sg13_lv_pmos w=0.15u l=0.13u
* 0.60 to 0.62 V: PMOS, wider
XS03  T03   F3B   G0    VREF  sg13_lv_pmos w=0.3u l=0.13u
XS04  T04   F4B   G0    VREF  sg13_lv_pmos w=0.3u l=0.13u
XS05  T05   F5B   G0    VREF  sg13_lv_pmos w=0.3u l=0.13u
XS06  T06   F6B   G0    VREF  sg13_lv_pmos w=0.3u l=0.13u
XS07  T07   F7B   G0    VREF  sg13_lv_pmos w=0.3u l=0.13u
* 0.57 to 0.60 V
XS08  T08   F0B   G1    VREF  sg13_lv_pmos w=0.5u l=0.13u
XS09  T09   F1B   G1    VREF  sg13_lv_pmos w=0.5u l=0.13u
XS10  T10   F2B   G1    VREF  sg13_lv_pmos w=0.5u l=0.13u
XS11  T11   F3B   G1    VREF  sg13_lv_pmos w=0.5u l=0.13u
XS12  T12   F4B   G1    VREF  sg13_lv_pmos w=0.5u l=0.13u
XS13  T13   F5B   G1    VREF  sg13_lv_pmos w=0.5u l=0.13u
* 0.55 to 0.57 V
XS14  T14   F6B   G1    VREF  sg13_lv_pmos w=0.75u l=0.13u
XS15  T15   F7B   G1    VREF  sg13_lv_pmos w=0.75u l=0.13u
XS16  T16   F0B   G2    VREF  sg13_lv_pmos w=0.75u l=0.13u
XS17  T17   F1B   G2    VREF  sg13_lv_pmos w=0.75u l=0.13u
* 0.54 to 0.55 V: PMOS, widest
XS18  T18   F2B   G2    VREF  sg13_lv_pmos w=1u l=0.13u
XS19  T19   F3B   G2    VREF  sg13_lv_pmos w=1u l=0.13u
* 0.52 to 0.54 V: gate pair, both devices weak
XS20n T20   F4    G2    VSS   sg13_lv_nmos w=0.75u l=0.13u
XS20p T20   F4B   G2    VREF  sg13_lv_pmos w=1u l=0.13u
XS21n T21   F5    G2    VSS   sg13_lv_nmos w=0.75u l=0.13u
XS21p T21   F5B   G2    VREF  sg13_lv_pmos w=1u l=0.13u
XS22n T22   F6    G2    VSS   sg13_lv_nmos w=0.75u l=0.13u
XS22p T22   F6B   G2    VREF  sg13_lv_pmos w=1u l=0.13u
XS23n T23   F7    G2    VSS   sg13_lv_nmos w=0.75u l=0.13u
XS23p T23   F7B   G2    VREF  sg13_lv_pmos w=1u l=0.13u
XS24n T24   F0    G3    VSS   sg13_lv_nmos w=0.75u l=0.13u
XS24p T24   F0B   G3    VREF  sg13_lv_pmos w=1u l=0.13u
* 0.50 to 0.51 V: NMOS, widest
XS25  T25   F1    G3    VSS   sg13_lv_nmos w=1u l=0.13u
XS26  T26   F2    G3    VSS   sg13_lv_nmos w=1u l=0.13u
XS27  T27   F3    G3    VSS   sg13_lv_nmos w=1u l=0.13u
* 0.48 to 0.50 V
XS28  T28   F4    G3    VSS   sg13_lv_nmos w=0.75u l=0.13u
XS29  T29   F5    G3    VSS   sg13_lv_nmos w=0.75u l=0.13u
XS30  T30   F6    G3    VSS   sg13_lv_nmos w=0.75u l=0.13u
XS31  T31   F7    G3    VSS   sg13_lv_nmos w=0.75u l=0.13u
* 0.45 to 0.48 V
XS32  T32   F0    G4    VSS   sg13_lv_nmos w=0.5u l=0.13u
XS33  T33   F1    G4    VSS   sg13_lv_nmos w=0.5u l=0.13u
XS34  T34   F2    G4    VSS   sg13_lv_nmos w=0.5u l=0.13u
XS35  T35   F3    G4    VSS   sg13_lv_nmos w=0.5u l=0.13u
XS36  T36   F4    G4    VSS   sg13_lv_nmos w=0.5u l=0.13u
XS37  T37   F5    G4    VSS   sg13_lv_nmos w=0.5u l=0.13u
* 0.43 to 0.45 V
XS38  T38   F6    G4    VSS   sg13_lv_nmos w=0.3u l=0.13u
XS39  T39   F7    G4    VSS   sg13_lv_nmos w=0.3u l=0.13u
XS40  T40   F0    G5    VSS   sg13_lv_nmos w=0.3u l=0.13u
XS41  T41   F1    G5    VSS   sg13_lv_nmos w=0.3u l=0.13u
* 0.32 to 0.43 V: NMOS, minimum
XS42  T42   F2    G5    VSS   sg13_lv_nmos w=0.15u l=0.13u
XS43  T43   F3    G5    VSS   sg13_lv_nmos w=0.15u l=0.13u
XS44  T44   F4    G5    VSS   sg13_lv_nmos w=0.15u l=0.13u
XS45  T45   F5    G5    VSS   sg13_lv_nmos w=0.15u l=0.13u
XS46  T46   F6    G5    VSS   sg13_lv_nmos w=0.15u l=0.13u
XS47  T47   F7    G5    VSS   sg13_lv_nmos w=0.15u l=0.13u
XS48  T48   F0    G6    VSS   sg13_lv_nmos w=0.15u l=0.13u
XS49  T49   F1    G6    VSS   sg13_lv_nmos w=0.15u l=0.13u
XS50  T50   F2    G6    VSS   sg13_lv_nmos w=0.15u l=0.13u
XS51  T51   F3    G6    VSS   sg13_lv_nmos w=0.15u l=0.13u
XS52  T52   F4    G6    VSS   sg13_lv_nmos w=0.15u l=0.13u
XS53  T53   F5    G6    VSS   sg13_lv_nmos w=0.15u l=0.13u
XS54  T54   F6    G6    VSS   sg13_lv_nmos w=0.15u l=0.13u
XS55  T55   F7    G6    VSS   sg13_lv_nmos w=0.15u l=0.13u
XS56  T56   F0    G7    VSS   sg13_lv_nmos w=0.15u l=0.13u
XS57  T57   F1    G7    VSS   sg13_lv_nmos w=0.15u l=0.13u
XS58  T58   F2    G7    VSS   sg13_lv_nmos w=0.15u l=0.13u
XS59  T59   F3    G7    VSS   sg13_lv_nmos w=0.15u l=0.13u
XS60  T60   F4    G7    VSS   sg13_lv_nmos w=0.15u l=0.13u
XS61  T61   F5    G7    VSS   sg13_lv_nmos w=0.15u l=0.13u
XS62  T62   F6    G7    VSS   sg13_lv_nmos w=0.15u l=0.13u
XS63  T63   F7    G7    VSS   sg13_lv_nmos w=0.15u l=0.13u

* ==============================================================================
* Group switches: bus G to VTH, gate on coarse line
* ==============================================================================
* shared by eight taps, so wide
* 0.60 to 0.64 V
XG0   G0    C0B   VTH   VREF  sg13_lv_pmos w=2u l=0.13u
* 0.56 to 0.60 V
XG1   G1    C1B   VTH   VREF  sg13_lv_pmos w=2u l=0.13u
* 0.52 to 0.56 V: gate pair
XG2p  G2    C2B   VTH   VREF  sg13_lv_pmos w=2u l=0.13u
XG2n  G2    C2    VTH   VSS   sg13_lv_nmos w=2u l=0.13u
* 0.48 to 0.52 V: gate pair
XG3p  G3    C3B   VTH   VREF  sg13_lv_pmos w=2u l=0.13u
XG3n  G3    C3    VTH   VSS   sg13_lv_nmos w=2u l=0.13u
* 0.44 to 0.48 V
XG4   G4    C4    VTH   VSS   sg13_lv_nmos w=2u l=0.13u
* 0.40 to 0.44 V
XG5   G5    C5    VTH   VSS   sg13_lv_nmos w=1u l=0.13u
* 0.36 to 0.40 V
XG6   G6    C6    VTH   VSS   sg13_lv_nmos w=0.5u l=0.13u
* 0.32 to 0.36 V
XG7   G7    C7    VTH   VSS   sg13_lv_nmos w=0.5u l=0.13u

* ==============================================================================
* Fine decoder: CODE[2:0] to F0..F7 and F0B..F7B
* ==============================================================================
* minimum size: the code is static
* code complements
XK0n  K0B   CODE0 VSS   VSS   sg13_lv_nmos w=0.15u l=0.13u
XK0p  K0B   CODE0 VDD   VDD   sg13_lv_pmos w=0.15u l=0.13u
XK1n  K1B   CODE1 VSS   VSS   sg13_lv_nmos w=0.15u l=0.13u
XK1p  K1B   CODE1 VDD   VDD   sg13_lv_pmos w=0.15u l=0.13u
XK2n  K2B   CODE2 VSS   VSS   sg13_lv_nmos w=0.15u l=0.13u
XK2p  K2B   CODE2 VDD   VDD   sg13_lv_pmos w=0.15u l=0.13u
* line 0
XF0n1 F0B   K0B   NF01  VSS   sg13_lv_nmos w=0.15u l=0.13u
XF0n2 NF01  K1B   NF02  VSS   sg13_lv_nmos w=0.15u l=0.13u
XF0n3 NF02  K2B   VSS   VSS   sg13_lv_nmos w=0.15u l=0.13u
XF0p1 F0B   K0B   VDD   VDD   sg13_lv_pmos w=0.15u l=0.13u
XF0p2 F0B   K1B   VDD   VDD   sg13_lv_pmos w=0.15u l=0.13u
XF0p3 F0B   K2B   VDD   VDD   sg13_lv_pmos w=0.15u l=0.13u
XF0in F0    F0B   VSS   VSS   sg13_lv_nmos w=0.15u l=0.13u
XF0ip F0    F0B   VDD   VDD   sg13_lv_pmos w=0.15u l=0.13u
* line 1
XF1n1 F1B   CODE0 NF11  VSS   sg13_lv_nmos w=0.15u l=0.13u
XF1n2 NF11  K1B   NF12  VSS   sg13_lv_nmos w=0.15u l=0.13u
XF1n3 NF12  K2B   VSS   VSS   sg13_lv_nmos w=0.15u l=0.13u
XF1p1 F1B   CODE0 VDD   VDD   sg13_lv_pmos w=0.15u l=0.13u
XF1p2 F1B   K1B   VDD   VDD   sg13_lv_pmos w=0.15u l=0.13u
XF1p3 F1B   K2B   VDD   VDD   sg13_lv_pmos w=0.15u l=0.13u
XF1in F1    F1B   VSS   VSS   sg13_lv_nmos w=0.15u l=0.13u
XF1ip F1    F1B   VDD   VDD   sg13_lv_pmos w=0.15u l=0.13u
* line 2
XF2n1 F2B   K0B   NF21  VSS   sg13_lv_nmos w=0.15u l=0.13u
XF2n2 NF21  CODE1 NF22  VSS   sg13_lv_nmos w=0.15u l=0.13u
XF2n3 NF22  K2B   VSS   VSS   sg13_lv_nmos w=0.15u l=0.13u
XF2p1 F2B   K0B   VDD   VDD   sg13_lv_pmos w=0.15u l=0.13u
XF2p2 F2B   CODE1 VDD   VDD   sg13_lv_pmos w=0.15u l=0.13u
XF2p3 F2B   K2B   VDD   VDD   sg13_lv_pmos w=0.15u l=0.13u
XF2in F2    F2B   VSS   VSS   sg13_lv_nmos w=0.15u l=0.13u
XF2ip F2    F2B   VDD   VDD   sg13_lv_pmos w=0.15u l=0.13u
* line 3
XF3n1 F3B   CODE0 NF31  VSS   sg13_lv_nmos w=0.15u l=0.13u
XF3n2 NF31  CODE1 NF32  VSS   sg13_lv_nmos w=0.15u l=0.13u
XF3n3 NF32  K2B   VSS   VSS   sg13_lv_nmos w=0.15u l=0.13u
XF3p1 F3B   CODE0 VDD   VDD   sg13_lv_pmos w=0.15u l=0.13u
XF3p2 F3B   CODE1 VDD   VDD   sg13_lv_pmos w=0.15u l=0.13u
XF3p3 F3B   K2B   VDD   VDD   sg13_lv_pmos w=0.15u l=0.13u
XF3in F3    F3B   VSS   VSS   sg13_lv_nmos w=0.15u l=0.13u
XF3ip F3    F3B   VDD   VDD   sg13_lv_pmos w=0.15u l=0.13u
* line 4
XF4n1 F4B   K0B   NF41  VSS   sg13_lv_nmos w=0.15u l=0.13u
XF4n2 NF41  K1B   NF42  VSS   sg13_lv_nmos w=0.15u l=0.13u
XF4n3 NF42  CODE2 VSS   VSS   sg13_lv_nmos w=0.15u l=0.13u
XF4p1 F4B   K0B   VDD   VDD   sg13_lv_pmos w=0.15u l=0.13u
XF4p2 F4B   K1B   VDD   VDD   sg13_lv_pmos w=0.15u l=0.13u
XF4p3 F4B   CODE2 VDD   VDD   sg13_lv_pmos w=0.15u l=0.13u
XF4in F4    F4B   VSS   VSS   sg13_lv_nmos w=0.15u l=0.13u
XF4ip F4    F4B   VDD   VDD   sg13_lv_pmos w=0.15u l=0.13u
* line 5
XF5n1 F5B   CODE0 NF51  VSS   sg13_lv_nmos w=0.15u l=0.13u
XF5n2 NF51  K1B   NF52  VSS   sg13_lv_nmos w=0.15u l=0.13u
XF5n3 NF52  CODE2 VSS   VSS   sg13_lv_nmos w=0.15u l=0.13u
XF5p1 F5B   CODE0 VDD   VDD   sg13_lv_pmos w=0.15u l=0.13u
XF5p2 F5B   K1B   VDD   VDD   sg13_lv_pmos w=0.15u l=0.13u
XF5p3 F5B   CODE2 VDD   VDD   sg13_lv_pmos w=0.15u l=0.13u
XF5in F5    F5B   VSS   VSS   sg13_lv_nmos w=0.15u l=0.13u
XF5ip F5    F5B   VDD   VDD   sg13_lv_pmos w=0.15u l=0.13u
* line 6
XF6n1 F6B   K0B   NF61  VSS   sg13_lv_nmos w=0.15u l=0.13u
XF6n2 NF61  CODE1 NF62  VSS   sg13_lv_nmos w=0.15u l=0.13u
XF6n3 NF62  CODE2 VSS   VSS   sg13_lv_nmos w=0.15u l=0.13u
XF6p1 F6B   K0B   VDD   VDD   sg13_lv_pmos w=0.15u l=0.13u
XF6p2 F6B   CODE1 VDD   VDD   sg13_lv_pmos w=0.15u l=0.13u
XF6p3 F6B   CODE2 VDD   VDD   sg13_lv_pmos w=0.15u l=0.13u
XF6in F6    F6B   VSS   VSS   sg13_lv_nmos w=0.15u l=0.13u
XF6ip F6    F6B   VDD   VDD   sg13_lv_pmos w=0.15u l=0.13u
* line 7
XF7n1 F7B   CODE0 NF71  VSS   sg13_lv_nmos w=0.15u l=0.13u
XF7n2 NF71  CODE1 NF72  VSS   sg13_lv_nmos w=0.15u l=0.13u
XF7n3 NF72  CODE2 VSS   VSS   sg13_lv_nmos w=0.15u l=0.13u
XF7p1 F7B   CODE0 VDD   VDD   sg13_lv_pmos w=0.15u l=0.13u
XF7p2 F7B   CODE1 VDD   VDD   sg13_lv_pmos w=0.15u l=0.13u
XF7p3 F7B   CODE2 VDD   VDD   sg13_lv_pmos w=0.15u l=0.13u
XF7in F7    F7B   VSS   VSS   sg13_lv_nmos w=0.15u l=0.13u
XF7ip F7    F7B   VDD   VDD   sg13_lv_pmos w=0.15u l=0.13u

* ==============================================================================
* Coarse decoder: CODE[5:3] to the group lines
* ==============================================================================
* true lines for NMOS group switches only
* code complements
XK3n  K3B   CODE3 VSS   VSS   sg13_lv_nmos w=0.15u l=0.13u
XK3p  K3B   CODE3 VDD   VDD   sg13_lv_pmos w=0.15u l=0.13u
XK4n  K4B   CODE4 VSS   VSS   sg13_lv_nmos w=0.15u l=0.13u
XK4p  K4B   CODE4 VDD   VDD   sg13_lv_pmos w=0.15u l=0.13u
XK5n  K5B   CODE5 VSS   VSS   sg13_lv_nmos w=0.15u l=0.13u
XK5p  K5B   CODE5 VDD   VDD   sg13_lv_pmos w=0.15u l=0.13u
* line 0
XC0n1 C0B   K3B   NC01  VSS   sg13_lv_nmos w=0.15u l=0.13u
XC0n2 NC01  K4B   NC02  VSS   sg13_lv_nmos w=0.15u l=0.13u
XC0n3 NC02  K5B   VSS   VSS   sg13_lv_nmos w=0.15u l=0.13u
XC0p1 C0B   K3B   VDD   VDD   sg13_lv_pmos w=0.15u l=0.13u
XC0p2 C0B   K4B   VDD   VDD   sg13_lv_pmos w=0.15u l=0.13u
XC0p3 C0B   K5B   VDD   VDD   sg13_lv_pmos w=0.15u l=0.13u
* line 1
XC1n1 C1B   CODE3 NC11  VSS   sg13_lv_nmos w=0.15u l=0.13u
XC1n2 NC11  K4B   NC12  VSS   sg13_lv_nmos w=0.15u l=0.13u
XC1n3 NC12  K5B   VSS   VSS   sg13_lv_nmos w=0.15u l=0.13u
XC1p1 C1B   CODE3 VDD   VDD   sg13_lv_pmos w=0.15u l=0.13u
XC1p2 C1B   K4B   VDD   VDD   sg13_lv_pmos w=0.15u l=0.13u
XC1p3 C1B   K5B   VDD   VDD   sg13_lv_pmos w=0.15u l=0.13u
* line 2
XC2n1 C2B   K3B   NC21  VSS   sg13_lv_nmos w=0.15u l=0.13u
XC2n2 NC21  CODE4 NC22  VSS   sg13_lv_nmos w=0.15u l=0.13u
XC2n3 NC22  K5B   VSS   VSS   sg13_lv_nmos w=0.15u l=0.13u
XC2p1 C2B   K3B   VDD   VDD   sg13_lv_pmos w=0.15u l=0.13u
XC2p2 C2B   CODE4 VDD   VDD   sg13_lv_pmos w=0.15u l=0.13u
XC2p3 C2B   K5B   VDD   VDD   sg13_lv_pmos w=0.15u l=0.13u
XC2in C2    C2B   VSS   VSS   sg13_lv_nmos w=0.15u l=0.13u
XC2ip C2    C2B   VDD   VDD   sg13_lv_pmos w=0.15u l=0.13u
* line 3
XC3n1 C3B   CODE3 NC31  VSS   sg13_lv_nmos w=0.15u l=0.13u
XC3n2 NC31  CODE4 NC32  VSS   sg13_lv_nmos w=0.15u l=0.13u
XC3n3 NC32  K5B   VSS   VSS   sg13_lv_nmos w=0.15u l=0.13u
XC3p1 C3B   CODE3 VDD   VDD   sg13_lv_pmos w=0.15u l=0.13u
XC3p2 C3B   CODE4 VDD   VDD   sg13_lv_pmos w=0.15u l=0.13u
XC3p3 C3B   K5B   VDD   VDD   sg13_lv_pmos w=0.15u l=0.13u
XC3in C3    C3B   VSS   VSS   sg13_lv_nmos w=0.15u l=0.13u
XC3ip C3    C3B   VDD   VDD   sg13_lv_pmos w=0.15u l=0.13u
* line 4
XC4n1 C4B   K3B   NC41  VSS   sg13_lv_nmos w=0.15u l=0.13u
XC4n2 NC41  K4B   NC42  VSS   sg13_lv_nmos w=0.15u l=0.13u
XC4n3 NC42  CODE5 VSS   VSS   sg13_lv_nmos w=0.15u l=0.13u
XC4p1 C4B   K3B   VDD   VDD   sg13_lv_pmos w=0.15u l=0.13u
XC4p2 C4B   K4B   VDD   VDD   sg13_lv_pmos w=0.15u l=0.13u
XC4p3 C4B   CODE5 VDD   VDD   sg13_lv_pmos w=0.15u l=0.13u
XC4in C4    C4B   VSS   VSS   sg13_lv_nmos w=0.15u l=0.13u
XC4ip C4    C4B   VDD   VDD   sg13_lv_pmos w=0.15u l=0.13u
* line 5
XC5n1 C5B   CODE3 NC51  VSS   sg13_lv_nmos w=0.15u l=0.13u
XC5n2 NC51  K4B   NC52  VSS   sg13_lv_nmos w=0.15u l=0.13u
XC5n3 NC52  CODE5 VSS   VSS   sg13_lv_nmos w=0.15u l=0.13u
XC5p1 C5B   CODE3 VDD   VDD   sg13_lv_pmos w=0.15u l=0.13u
XC5p2 C5B   K4B   VDD   VDD   sg13_lv_pmos w=0.15u l=0.13u
XC5p3 C5B   CODE5 VDD   VDD   sg13_lv_pmos w=0.15u l=0.13u
XC5in C5    C5B   VSS   VSS   sg13_lv_nmos w=0.15u l=0.13u
XC5ip C5    C5B   VDD   VDD   sg13_lv_pmos w=0.15u l=0.13u
* line 6
XC6n1 C6B   K3B   NC61  VSS   sg13_lv_nmos w=0.15u l=0.13u
XC6n2 NC61  CODE4 NC62  VSS   sg13_lv_nmos w=0.15u l=0.13u
XC6n3 NC62  CODE5 VSS   VSS   sg13_lv_nmos w=0.15u l=0.13u
XC6p1 C6B   K3B   VDD   VDD   sg13_lv_pmos w=0.15u l=0.13u
XC6p2 C6B   CODE4 VDD   VDD   sg13_lv_pmos w=0.15u l=0.13u
XC6p3 C6B   CODE5 VDD   VDD   sg13_lv_pmos w=0.15u l=0.13u
XC6in C6    C6B   VSS   VSS   sg13_lv_nmos w=0.15u l=0.13u
XC6ip C6    C6B   VDD   VDD   sg13_lv_pmos w=0.15u l=0.13u
* line 7
XC7n1 C7B   CODE3 NC71  VSS   sg13_lv_nmos w=0.15u l=0.13u
XC7n2 NC71  CODE4 NC72  VSS   sg13_lv_nmos w=0.15u l=0.13u
XC7n3 NC72  CODE5 VSS   VSS   sg13_lv_nmos w=0.15u l=0.13u
XC7p1 C7B   CODE3 VDD   VDD   sg13_lv_pmos w=0.15u l=0.13u
XC7p2 C7B   CODE4 VDD   VDD   sg13_lv_pmos w=0.15u l=0.13u
XC7p3 C7B   CODE5 VDD   VDD   sg13_lv_pmos w=0.15u l=0.13u
XC7in C7    C7B   VSS   VSS   sg13_lv_nmos w=0.15u l=0.13u
XC7ip C7    C7B   VDD   VDD   sg13_lv_pmos w=0.15u l=0.13u

.ends dac6
