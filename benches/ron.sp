ron: on-resistance of every switch of the core that passes 0.70 V
* ------------------------------------------------------------------------------
* ron.sp : R_on of the input chopper, S_R and the Creset switches by operating point
* ------------------------------------------------------------------------------
* The design review's test of DR-13: R_on of every switch at 0.70 V by operating point.
* The switches are the input chopper's four PMOS in the OTA (Si1 to Si4, between the
* pair's gates G1, G2 and the OTA's inputs VREF, IN), S_R (VINT to IN) and the Creset
* switches to VREF (plate B on PHI_P, plate A on PHI_A) and to IN (plate B on PHI_D).
* The core runs from its own bias_ref with VREF and IN held at 0.70 V through 100 Ohm,
* and its phase, chopper and INIT pins driven to the logic levels of each on state, so
* each switch sees the gate level its local inverter or the chopper line gives it.
* Each switch has one end on a node whose only DC path is that switch (a pair gate,
* a Creset plate, the VINT pin with VOUT on its own load), and the bench drives
* +0.2 uA and then -0.2 uA into that node: R_on = dV / 0.4 uA, with dV the change of the
* voltage across the switch, read from node voltages at both of its ends (no device
* parameters, so the extracted core reads the same). Each run checks that the gates
* sit at their on levels and both ends of every switch within 20 mV of 0.70 V.
* States: A = chopper 0, PHI_P, INIT (Si1, Si2, B to VREF, S_R);
*         B = chopper 1, PHI_A and PHI_D, INIT (Si3, Si4, A to VREF, B to IN).
* ron_chop_max_kohm is the largest of the four chopper switches (limit of DR-13),
* ron_max_kohm the largest of all eight. Inner nets read or driven: the OTA's G1 and G2,
* plates PA and PB, the local complements PHI_PB, PHI_AB, PHI_DB and INITB.
.include cells/ctia.spice
.include cells/core.spice

* ==============================================================================
* Supply, VREF and IN at 0.70 V through 100 Ohm
* ==============================================================================
Vdd    vdd    0      {vdd}
Vrefs  vrefs  0      0.70
Rref   vrefs  vref   100
Cref   vref   0      2p
Vins   ins    0      0.70
Rin    ins    in     100
Cdet   in     0      150f
* the DAC's tap at code 27, through the string's order of resistance
Vths   vths   0      0.501
Rth    vths   vth    50k

* ==============================================================================
* Core under test, bias from its own reference
* ==============================================================================
Xbias  vdd 0 vbn vbp vcn vcp bias_ref
Xcore  in vout vint vref vth init phi_p phi_a phi_d chp chn comp vbn vbp vcn vcp vdd 0 core
* VOUT on its own load (the pixel's VINT wire estimate), so the VINT pin's only DC path is S_R
Cout   vout   0      2f
Ccmp   comp   0      1f

* ==============================================================================
* Phase, chopper and INIT levels through 1 kOhm: sa = 1 gives state A, sa = 0 state B
* ==============================================================================
.param sa = 1
.param isig = 1
Vinits inits  0      {vdd}
Rinit  inits  init   1k
Vpps   pps    0      {vdd*sa}
Rpp    pps    phi_p  1k
Vpas   pas    0      {vdd*(1-sa)}
Rpa    pas    phi_a  1k
Vpds   pds    0      {vdd*(1-sa)}
Rpd    pds    phi_d  1k
Vchps  chps   0      {vdd*(1-sa)}
Rchp   chps   chp    1k
Vchns  chns   0      {vdd*sa}
Rchn   chns   chn    1k

* ==============================================================================
* Test currents, +itest or -itest, into the switches' inner ends
* ==============================================================================
* 0.2 uA: 2 mV across 10 kOhm, so each switch stays at 0.70 V within a few mV
.param itest = 0.2u
Ig1    0      xcore.xctia.xota.g1   {isig*itest}
Ig2    0      xcore.xctia.xota.g2   {isig*itest}
Ipb    0      xcore.xctia.pb        {isig*itest}
Ivint  0      vint                  {isig*itest}
* plate A only in state B, where its path is A to VREF (in state A it sits on VTH)
Ipa    0      xcore.xctia.pa        {isig*itest*(1-sa)}

.control
let fails = 0
let itest = 0.2e-6

foreach st 1 0
  foreach sg 1 -1
    alterparam sa = $st
    alterparam isig = $sg
    reset
    op
    let vlo = 0.05*v(vdd)
    let ok = 1
    * on levels at the gates: local complements, chopper lines and INITB near VSS
    if v(xcore.xctia.initb) > vlo
      let ok = 0
    end
    if $st > 0.5
      if v(xcore.xctia.phi_pb) > vlo or v(chp) > vlo
        let ok = 0
      end
      let d_si1 = v(xcore.xctia.xota.g1) - v(vref)
      let d_si2 = v(xcore.xctia.xota.g2) - v(in)
      let d_sbr = v(xcore.xctia.pb) - v(vref)
      let d_sr  = v(vint) - v(in)
      let e1 = abs(v(xcore.xctia.xota.g1) - 0.70)
      let e2 = abs(v(xcore.xctia.xota.g2) - 0.70)
      let e3 = abs(v(xcore.xctia.pb) - 0.70)
      let e4 = abs(v(vint) - 0.70)
    else
      if v(xcore.xctia.phi_ab) > vlo or v(xcore.xctia.phi_db) > vlo or v(chn) > vlo
        let ok = 0
      end
      let d_si3 = v(xcore.xctia.xota.g1) - v(in)
      let d_si4 = v(xcore.xctia.xota.g2) - v(vref)
      let d_sar = v(xcore.xctia.pa) - v(vref)
      let d_sbi = v(xcore.xctia.pb) - v(in)
      let e1 = abs(v(xcore.xctia.xota.g1) - 0.70)
      let e2 = abs(v(xcore.xctia.xota.g2) - 0.70)
      let e3 = abs(v(xcore.xctia.pa) - 0.70)
      let e4 = abs(v(xcore.xctia.pb) - 0.70)
    end
    if ok < 0.5
      echo "ron: a gate is not at its on level in state $st"
    end
    if abs(v(vref) - 0.70) > 0.02 or abs(v(in) - 0.70) > 0.02
      echo "ron: VREF or IN off 0.70 V in state $st"
      let ok = 0
    end
    if e1 > 0.02 or e2 > 0.02 or e3 > 0.02 or e4 > 0.02
      echo "ron: a switch end is more than 20 mV off 0.70 V in state $st, current sign $sg"
      let ok = 0
    end
    if ok < 0.5
      let fails = fails + 1
    end
    * keep the drops of this run by state and sign
    if $st > 0.5
      if $sg > 0
        set a1p = "$&d_si1"
        set a2p = "$&d_si2"
        set a3p = "$&d_sbr"
        set a4p = "$&d_sr"
      else
        set a1m = "$&d_si1"
        set a2m = "$&d_si2"
        set a3m = "$&d_sbr"
        set a4m = "$&d_sr"
      end
    else
      if $sg > 0
        set b1p = "$&d_si3"
        set b2p = "$&d_si4"
        set b3p = "$&d_sar"
        set b4p = "$&d_sbi"
      else
        set b1m = "$&d_si3"
        set b2m = "$&d_si4"
        set b3m = "$&d_sar"
        set b4m = "$&d_sbi"
      end
    end
    destroy
  end
end

if fails > 0
  echo "ron: $&fails operating points failed their checks, no figure"
else
  * R_on = change of the drop / change of the current (2 itest), in kOhm
  let ron_kohm_si1 = ($a1p - $a1m)/(2*itest)/1e3
  let ron_kohm_si2 = ($a2p - $a2m)/(2*itest)/1e3
  let ron_kohm_sbr = ($a3p - $a3m)/(2*itest)/1e3
  let ron_kohm_sr  = ($a4p - $a4m)/(2*itest)/1e3
  let ron_kohm_si3 = ($b1p - $b1m)/(2*itest)/1e3
  let ron_kohm_si4 = ($b2p - $b2m)/(2*itest)/1e3
  let ron_kohm_sar = ($b3p - $b3m)/(2*itest)/1e3
  let ron_kohm_sbi = ($b4p - $b4m)/(2*itest)/1e3
  * a switch's drop must follow its current: a non-positive R_on is a broken bench
  let bad = 0
  if ron_kohm_si1 <= 0 or ron_kohm_si2 <= 0 or ron_kohm_si3 <= 0 or ron_kohm_si4 <= 0
    let bad = 1
  end
  if ron_kohm_sbr <= 0 or ron_kohm_sar <= 0 or ron_kohm_sbi <= 0 or ron_kohm_sr <= 0
    let bad = 1
  end
  if bad > 0
    echo "ron: a drop does not follow its test current, no figure"
  else
    let ron_chop_max_kohm = ron_kohm_si1
    if ron_kohm_si2 > ron_chop_max_kohm
      let ron_chop_max_kohm = ron_kohm_si2
    end
    if ron_kohm_si3 > ron_chop_max_kohm
      let ron_chop_max_kohm = ron_kohm_si3
    end
    if ron_kohm_si4 > ron_chop_max_kohm
      let ron_chop_max_kohm = ron_kohm_si4
    end
    let ron_max_kohm = ron_chop_max_kohm
    if ron_kohm_sbr > ron_max_kohm
      let ron_max_kohm = ron_kohm_sbr
    end
    if ron_kohm_sar > ron_max_kohm
      let ron_max_kohm = ron_kohm_sar
    end
    if ron_kohm_sbi > ron_max_kohm
      let ron_max_kohm = ron_kohm_sbi
    end
    if ron_kohm_sr > ron_max_kohm
      let ron_max_kohm = ron_kohm_sr
    end
    print ron_kohm_si1 ron_kohm_si2 ron_kohm_si3 ron_kohm_si4
    print ron_kohm_sbr ron_kohm_sar ron_kohm_sbi ron_kohm_sr
    print ron_chop_max_kohm ron_max_kohm
  end
end
.endc
.end
