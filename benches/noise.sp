noise: ENC estimate of the CTIA in integration from .noise of the core
* ------------------------------------------------------------------------------
* noise.sp : CTIA output noise referred through Cint, an estimate
* ------------------------------------------------------------------------------
* An estimate: ngspice has no periodic noise analysis, so the chopper is held in one state per run and the noise
* folded by its toggling is left out. .noise of the core in integration (PHI_P high: plate B on VREF, plate A on
* VTH) with the detector (150 fF) and pad (15 fF) on IN, dark current 0 (its noise is excluded), the core's
* comparator on VINT (its wiring in the drawn core's extraction); VOUT and VINT joined as in the pixel. DC path (DR-5): a 1 MH inductor from
* VINT to IN in series with the source that sets VINT, both noiseless; the bench's level and gate resistors are
* noiseless too, so only the IP makes noise. Output V(VINT), 1 MHz to 1 GHz; ENC = Cint x v_rms / q with
* sqrt(kT Creset)/q in quadrature, Creset = Cint (matched units). Cint is the capacitance between a second core's
* VINT and IN pins (.ac at 1 MHz, VINT driven, IN held). States: chopper 0 and 1, VINT near 0.30 V and 0.73 V;
* enc_e is the worst. vint_err_mv: the largest |VINT - set point| over the states (DR-5). sat_faults counts, over
* the states, the signal-path devices (pair, tail, folding sources, cascodes, mirror) whose Vds is below an estimate
* of their vdsat, both from node voltages only, so that the guard reads the extracted core as it reads the schematic
* (DR-16, DR-20): vdsat = max(4 kT/q, |Vgs| - |VT|), VT of each type by the constant-current rule (|Vgs| at
* 100 nA x W/L) on a bench replica of W/L = 1 um / 1 um with its source on its bulk. A cascode's body effect is left
* out, so its VT is read low and its vdsat high: the guard errs towards a fault.
* chop_vds_mv: the largest |Vds| of the four input-chopper switches. With chop_share = 1 (make noise-share, on the
* schematic only, since it reads noise sources by device name) the bench also prints chop_share_pct, the chopper
* switches' share of the output noise power (their channel and flicker sources, input and output choppers).
.include cells/ctia.spice
.include cells/core.spice

* ==============================================================================
* Supply, bench levels and bias
* ==============================================================================
Vdd    vdd    0      {vdd}
Vrefs  vrefs  0      0.70
Rref   vrefs  vref   100    noisy=0
Cref   vref   0      2p
* threshold tap 0.501 V (code 27) behind a DAC-like 100 kOhm
Vths   vths   0      0.501
Rth    vths   vth    100k   noisy=0
Xbias  vdd 0 vbn vbp vcn vcp bias_ref
Cw_bn  vbn    0      5f
Cw_bp  vbp    vdd    5f
Cw_cn  vcn    0      5f
Cw_cp  vcp    vdd    5f
* absolute temperature for kT
Btk    tk     0      v=temper+273.15
.param chop_share = 0
Bshr   shr    0      v={chop_share}

* ==============================================================================
* VT replicas for the saturation guard: 100 nA x W/L, W/L = 1
* ==============================================================================
Xrn    rn     rn     0      0      sg13_lv_nmos w=1u l=1u
Irn    0      rn     100n
Xrp    rp     rp     vdd    vdd    sg13_lv_pmos w=1u l=1u
Irp    rp     0      100n

* ==============================================================================
* Integration levels and chopper state, through 1 kOhm
* ==============================================================================
Vhis   his    0      {vdd}
Vlos   los    0      0
Vchps  chps   0      0
Vchns  chns   0      {vdd}
Rhi    his    hi     1k     noisy=0
Rlo    los    lo     1k     noisy=0
Rchp   chps   chp    1k     noisy=0
Rchn   chns   chn    1k     noisy=0

* ==============================================================================
* Core under test: VOUT and VINT joined
* ==============================================================================
Xcore  in vint vint vref vth lo hi lo lo chp chn comp vbn vbp vcn vcp vdd 0 core
Ccomp  comp   0      5f

* ==============================================================================
* Detector, pad, DC path
* ==============================================================================
Cdet   in     0      150f
Cpad   in     0      15f
Idet   in     0      dc 0 ac 0
Lfb    vint   lx     1Meg
Vset   lx     in     0

* ==============================================================================
* Cint: a second core in integration, VINT driven, IN held at VREF
* ==============================================================================
Xcore2 in2 vout2 vint2 vref vth lo hi lo lo chp chn comp2 vbn vbp vcn vcp vdd 0 core
Vint2  vint2  0      dc 0.50 ac 0
Vin2   in2    0      0.70

* start the operating point near the loop's own, so .op does not settle on a railed solution
.nodeset v(in)=0.70

.control
op
let vddv = v(vdd)
set vddv = $&vddv
let tkv = v(tk)
set tkv = $&tkv
let shr = v(shr)
set shr = $&shr
let vtn = v(rn)
let vtp = v(vdd) - v(rp)
let ut4 = 4*1.380649e-23*v(tk)/1.602177e-19
let vtn_mv = vtn*1e3
let vtp_mv = vtp*1e3
print vtn_mv vtp_mv
set vtn = $&vtn
set vtp = $&vtp
set ut4 = $&ut4

* ------------------------------------------------------------------------------
* Cint between the second core's VINT and IN pins
* ------------------------------------------------------------------------------
alter vint2 acmag=1
ac lin 1 1meg 1meg
let cint = abs(imag(i(vin2)))/(2*pi*1e6)
let cint_ff = cint*1e15
print cint_ff
set cint = "$&cint"
alter vint2 acmag=0
alter idet acmag=1
if cint_ff < 35 or cint_ff > 75
  echo "noise: Cint out of range"
  set cint = 0
end

* ------------------------------------------------------------------------------
* States: chopper 0 and 1, VINT low and high
* ------------------------------------------------------------------------------
set encmax = 0
set faults = 0
set dvmax = 0
set vdsmax = 0
set sharemax = 0
foreach k 0 1 2 3
  let kk = $k
  set ch = 0
  set vs = -0.40
  set st = c0_lo
  if kk >= 2
    set ch = 1
  end
  let hiv = kk - 2*floor(kk/2)
  if hiv = 1
    set vs = 0.03
  end
  if $vs = 0.03
    set st = c{$ch}_hi
  else
    set st = c{$ch}_lo
  end
  if $ch = 1
    alter vchps dc=$vddv
    alter vchns dc=0
  else
    alter vchps dc=0
    alter vchns dc=$vddv
  end
  alter vset dc=$vs
  op

  * set point
  let nf = 0
  let vint_v = v(vint)
  let vin_mv = (v(in) - v(vref))*1e3
  let dvint = abs(v(vint) - v(vref) - $vs)
  if dvint > 5e-3
    echo "  state $st: VINT off its set point"
  end
  if dvint > $dvmax
    set dvmax = $&dvint
  end

  * signal path: Vds and Vgs from node voltages, vdsat estimated from them
  let vds_m1   = v(xcore.xctia.xota.x1) - v(xcore.xctia.xota.t)
  let vgs_m1   = v(xcore.xctia.xota.g1) - v(xcore.xctia.xota.t)
  let vds_m2   = v(xcore.xctia.xota.x2) - v(xcore.xctia.xota.t)
  let vgs_m2   = v(xcore.xctia.xota.g2) - v(xcore.xctia.xota.t)
  let vds_mt   = v(xcore.xctia.xota.t)
  let vgs_mt   = v(vbn)
  let vds_mnc1 = v(xcore.xctia.xota.d1) - v(xcore.xctia.xota.n1)
  let vgs_mnc1 = v(xcore.xctia.xota.gn) - v(xcore.xctia.xota.n1)
  let vds_mnc2 = v(vint) - v(xcore.xctia.xota.n2)
  let vgs_mnc2 = v(xcore.xctia.xota.gn) - v(xcore.xctia.xota.n2)
  let vds_mn1  = v(xcore.xctia.xota.n1)
  let vgs_mn1  = v(xcore.xctia.xota.d1)
  let vds_mn2  = v(xcore.xctia.xota.n2)
  let vgs_mn2  = v(xcore.xctia.xota.d1)
  let vds_mp1  = v(vdd) - v(xcore.xctia.xota.x1)
  let vgs_mp1  = v(vdd) - v(vbp)
  let vds_mp2  = v(vdd) - v(xcore.xctia.xota.x2)
  let vgs_mp2  = v(vdd) - v(vbp)
  let vds_mc1  = v(xcore.xctia.xota.f1) - v(xcore.xctia.xota.d1)
  let vgs_mc1  = v(xcore.xctia.xota.f1) - v(xcore.xctia.xota.gp)
  let vds_mc2  = v(xcore.xctia.xota.f2) - v(vint)
  let vgs_mc2  = v(xcore.xctia.xota.f2) - v(xcore.xctia.xota.gp)
  foreach dev m1 m2 mt mnc1 mnc2 mn1 mn2
    let vds = vds_{$dev}
    let vdsat = max($ut4, vgs_{$dev} - $vtn)
    if vds < vdsat
      let nf = nf + 1
      echo "  state $st: x$dev out of saturation, Vds $&vds V, vdsat estimate $&vdsat V"
    end
  end
  foreach dev mp1 mp2 mc1 mc2
    let vds = vds_{$dev}
    let vdsat = max($ut4, vgs_{$dev} - $vtp)
    if vds < vdsat
      let nf = nf + 1
      echo "  state $st: x$dev out of saturation, Vds $&vds V, vdsat estimate $&vdsat V"
    end
  end

  * input chopper: every switch's |Vds|
  let g1 = v(xcore.xctia.xota.g1)
  let g2 = v(xcore.xctia.xota.g2)
  let vds_chop = max(max(abs(g1 - v(vref)), abs(g2 - v(in))), max(abs(g1 - v(in)), abs(g2 - v(vref))))
  if vds_chop > $vdsmax
    set vdsmax = $&vds_chop
  end
  let vds_chop_mv = vds_chop*1e3
  echo "state $st: chopper $ch, VINT $&vint_v V, V(IN) - VREF $&vin_mv mV, chopper |Vds| $&vds_chop_mv mV, faults $&nf"
  let ftot = $faults + nf
  set faults = $&ftot

  * output noise, with the per-device summary
  noise v(vint) idet dec 20 1meg 1g 1
  let vn2 = onoise_total^2
  let share = 0
  if $shr > 0.5
    let chop2 = 0
    foreach dev si1 si2 si3 si4 so1 so2 so3 so4
      let chop2 = chop2 + onoise_total_n.xcore.xctia.xota.x{$dev}.nsg13_lv_pmos_idid^2
      let chop2 = chop2 + onoise_total_n.xcore.xctia.xota.x{$dev}.nsg13_lv_pmos_flicker^2
    end
    let share = 100*chop2/vn2
  end
  let enc = sqrt(vn2*$cint^2 + 1.380649e-23*$tkv*$cint)/1.602177e-19
  let enc_ota = sqrt(vn2)*$cint/1.602177e-19
  let vn_uv = sqrt(vn2)*1e6
  echo "state $st: output noise $&vn_uv uV rms, from the OTA $&enc_ota e-, ENC $&enc e-, chopper share $&share %"
  echo "enc_e_$st = $&enc"
  if enc > $encmax
    set encmax = $&enc
  end
  if share > $sharemax
    set sharemax = $&share
  end
end

let enc_ktc = sqrt(1.380649e-23*$tkv*$cint)/1.602177e-19
print enc_ktc
if $shr > 0.5
  let chop_share_pct = $sharemax
  print chop_share_pct
end
let chop_vds_mv = $vdsmax*1e3
print chop_vds_mv
let vint_err_mv = $dvmax*1e3
print vint_err_mv
let sat_faults = $faults
print sat_faults
let enc_e = $encmax
if $cint = 0
  let enc_e = 1e6
end
print enc_e
.endc
.end
