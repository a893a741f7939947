# Noise bench saturation guard: the folding sources at ss_cold, the NMOS cascodes at ff_hot

The noise row's guard (sat_faults, at most 0: every signal-path device of the OTA saturated in every state, judged
with vdsat = max(4kT/q, |Vgs| - |VT|) from node voltages, Design review, DR-15) failed on the drawn core at two of
the five corners. Figures are from `signoff sim signoff/pixel.toml noise --corner C` on the extracted core
(sat_faults over the four states, and enc_e, the worst ENC in e- rms), crossings from `signoff sim
signoff/crossings.toml noise` on the schematic. Margins (Vds less the guard's vdsat) are from an operating point of
the same bench circuit on the schematic, which agrees with the extracted core's margins within 1 mV.

| run | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| before | 0, 392.3 | 6, 382.1 | 0, 434.7 | 0, 361.6 | 6, 413.0 |
| 1: bias_ref's VCN lower, VCP higher | 0, 390.3 | 8, 379.7 | 6, 431.6 | 0, 360.5 | 6, 410.8 |
| 2: PMOS cascodes, mirror, NMOS leg | 0, 412.7 | 0, 407.1 | 0, 467.5 | 0, 377.8 | 6, 437.3 |
| 3: PMOS leg's resistor (met four corners; not merged) | 0, 398.2 | 0, 390.4 | 0, 443.9 | 0, 365.6 | 6, 419.9 |

Crossings, sat_faults (ss_cold_hv, ff_hot_lv, ss_cold_bcs, ss_hot_bcs, ff_cold_wcs, ff_hot_wcs): before 0, 10, 8, 18,
0, 6; with attempt 3 0, 8, 2, 18, 0, 6.

## Cause at ss_cold: the PMOS leg's drop
XMp1 and XMp2 had Vds 91.4 to 94.0 mV against an estimate of 94.2 mV. Their Vds is Iu x XRgp less the difference of
|Vgs| between the cascodes (3 Iu) and XMgp (Iu), less the output chopper's drop; at ss_cold Iu is lowest (0.25 uA),
so the leg's drop is smallest there.

## Cause at ff_hot: the guard cannot be met there
XMnc1 (Vds 106 mV) and XMnc2 at VINT = 0.30 V (Vds 87 mV) were under the estimate of 123.5 mV, which is the floor
4kT/q at 85 C. The guard holds XMn1 saturated when V(N1) >= max(4kT/q, V(D1) - VTn) and XMnc1 when V(D1) - V(N1) >=
max(4kT/q, V(GN) - V(N1) - VTn). Adding the two: V(D1) >= 4kT/q + V(D1) - VTn, so both hold only where VTn >= 4kT/q.
At ff_hot the guard's VTn (constant-current rule, 100 nA x W/L) is 114.9 mV and 4kT/q is 123.5 mV, so no node
voltages meet both, whatever the sizes and the bias. The two margins add up to -8.6 mV at best, which is what every
trial below gave: a lower GN moves the fault from XMnc1 to XMn1 and back. The same holds at ff_hot_lv and ff_hot_wcs.
A fix lies in the guard's judgement of the mirror's diode side (XMn1, whose Vds and XMnc1's add up to XMn1's own
Vgs), or in a mirror whose gate is not the cascode's drain, which the guard's node names would then have to follow;
neither is in this note's attempts.

## Attempt 1: bias_ref's cascode lines (not kept)
VCN and VCP do not reach the OTA's devices: its cascodes take GN and GP from the two local legs in the drawn core
(see the note "CTIA loop under 55 degrees in the landed OTA"). In bias_ref they bias only its own cascodes (XM2c,
XM4c) and the start-up's sense device. Moving them (XM6 at L = 15 um, XM7 at L = 4 um: VCN lower, VCP higher) moved
Iu and VBP through XM2c and XM4c, and the folding sources lost margin: 8 faults at ss_cold and 6 at ss_hot, none
gained at ff_hot.

## Attempt 2: PMOS cascodes, mirror and the NMOS leg (not kept)
PMOS cascodes at W = 2 um (lower |Vgs| at 3 Iu, so the folding nodes sit lower), mirror at W = 1.2 um (lower Vgs -
VT, so N1 and N2 have room under the cascodes at VINT = 0.30 V and the hot corners), XRg at 100 um (GN down). The
four corners other than ff_hot met with at least 6.5 mV (ss_cold, XMn2); the core's sign-off passed at 847.9 um2. ENC
rose by 5 to 8 % (412.7 e- at tt, over the 400 e- stretch). A per-device noise summary on the schematic at tt showed
every device's share unchanged, so the rise is in the noise's path to VINT (the wider devices' load on the folding
and mirror nodes is the likely term), not in one device; not separated further. With the mirror back at 0.6 um,
ss_hot failed (6 faults, XMn1 and XMn2) and tt still gave 408.9 e-.

## Attempt 3: the PMOS leg's resistor alone (met four corners; not merged)
XRgp 100 um to 112 um: GP 0.02 V lower at tt, the folding sources' margin up by 10 mV at ss_cold and 15 mV at tt.
Smallest margins at the four corners other than ff_hot: 5.8 mV at ss_hot (XMnc2 at VINT = 0.30 V, 4.0 mV before,
untouched), 9.5 mV at ss_cold (XMp1, -0.8 mV before), 15.8 mV at ss_hot for XMc2 at VINT = 0.73 V (38 mV before); tt
and ff_cold at least 21.8 mV. ENC rose by 1 to 2 % (398.2 e- at tt). Checks on the extracted core: `signoff run
signoff/core.toml` passed (847.88 um2); phase margin 70.3 deg at ss_cold and 63.3 deg at ff_cold (loop bench, INIT
the worst), bias_ref and startup at tt met, power 9.27 uW at tt, count at tt met (0.80 %, code 0 0.82 %). ff_hot
stays at 6 faults (see above).

## Not merged

Attempt 3 was made on the core before the mirror chopper (note on the packet spread). On the core with the mirror
chopper the noise bench gives 396.5 e- at tt (its stretch row: at most 400 e-); attempt 3 raised the ENC by 1 to 2 %
on the earlier core, which would take the stretch row over its limit, and the ff_hot faults stay whatever the sizes.
So the row stays listed with the three attempts; the next step is the mirror's topology or the guard's reading of
the mirror's diode-side device, argued above.
