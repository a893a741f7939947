dac6: threshold, output resistance and string power
* ------------------------------------------------------------------------------
* dac6.sp : threshold DAC levels, output resistance and string power
* ------------------------------------------------------------------------------
* VREF (0.70 V) and VSPAN (VREF - 0.384 V) come through 100 Ohm with 2 pF; the code pins through 1 kOhm from
* sources at 0 or VDD, changed with alter. VTH carries the CTIA's PHI_P gate pair, held on, to plate A of Creset
* (4 cap_cmim units, plate B on VREF). R_out: the slope of V(PA) over a DC current of -5, 0 and +5 nA into plate A,
* with the pair; the slope of V(VTH), the DAC alone. vth_mv = V(VREF) - V(VTH) at the DAC's pins, against
* 64 + 5 x code mV; inl_mv against the span measured at the pins. The DAC's own supply shows its static current.
* All 64 codes are run; the worst R_out, error and supply current are printed as well.

* ==============================================================================
* Supplies, references and bias
* ==============================================================================
Vdd   vdd   0     {vdd}
Vdda  vdda  0     {vdd}
Xb    vdd   0     vbn   vbp   vcn   vcp   bias_ref
Cbn   vbn   0     20f
Cbp   vbp   vdd   20f
.param vref0 = 0.70
Vref  vrefs 0     {vref0}
Rref  vrefs vref  100
Cref  vref  0     2p
Vspan vspans 0    {vref0 - 0.384}
Rspan vspans vspan 100
Cspan vspan 0     2p

* ==============================================================================
* Code pins
* ==============================================================================
Vc0   c0s   0     0
Vc1   c1s   0     0
Vc2   c2s   0     0
Vc3   c3s   0     0
Vc4   c4s   0     0
Vc5   c5s   0     0
Rc0   c0s   code0 1k
Rc1   c1s   code1 1k
Rc2   c2s   code2 1k
Rc3   c3s   code3 1k
Rc4   c4s   code4 1k
Rc5   c5s   code5 1k

* ==============================================================================
* DAC and its load: PHI_P pair on, plate A of Creset
* ==============================================================================
Xdac  vref  vspan code0 code1 code2 code3 code4 code5 vth vdda 0 dac6
XSatn pa    vdd   vth   0     sg13_lv_nmos w=1.5u l=0.13u
XSatp pa    0     vth   vref  sg13_lv_pmos w=1.5u l=0.13u
XCa1  vref  pa    cap_cmim w=2.70u l=2.70u
XCa2  vref  pa    cap_cmim w=2.70u l=2.70u
XCa3  vref  pa    cap_cmim w=2.70u l=2.70u
XCa4  vref  pa    cap_cmim w=2.70u l=2.70u
Ipa   0     pa    dc 0

.csparam vsup={vdd}
.control
* levels to 1 uV. Nodes between two rhigh units alone go singular in the
* operating point, and gmin stepping then leaves a few nA in the string
* (up to 0.1 mV on a tap); 1 TOhm shunts cure it and move a tap by < 10 uV.
option reltol=1e-6 rshunt=1e12
let rmax = 0
let cmax = 0
let emax = 0
let imax = 0
let qmax = 0
let code = 0
while code < 64

  * ---- code pins
  let b = code
  let k = 0
  while k < 6
    let vb = (b - 2*floor(b/2))*vsup
    alter Vc$&k dc = $&vb
    let b = floor(b/2)
    let k = k + 1
  end

  * ---- level at zero load current, slope over +-5 nA into plate A
  dc Ipa -5n 5n 5n
  let vth_mv  = (v(vref)[1] - v(vth)[1])*1e3
  let err_mv  = abs(vth_mv - (64 + 5*code))
  let rout_kohm = (v(pa)[2] - v(pa)[0])/10n/1e3
  let rdac_kohm = (v(vth)[2] - v(vth)[0])/10n/1e3
  let i_ua    = abs(i(Vspan)[1])*1e6
  let span_mv = (v(vref)[1] - v(vspan)[1])*1e3
  let iq_na   = abs(i(Vdda)[1])*1e9
  set vth_s  = "$&vth_mv"
  set err_s  = "$&err_mv"
  set rout_s = "$&rout_kohm"
  set rdac_s = "$&rdac_kohm"
  set i_s    = "$&i_ua"
  set span_s = "$&span_mv"
  set iq_s   = "$&iq_na"
  destroy all
  echo "code $&code: vth_mv $vth_s rout_kohm $rout_s rdac_kohm $rdac_s"

  * ---- worst code, and the named codes
  if $rout_s > rmax
    let rmax = $rout_s
    let cmax = code
  end
  if $err_s > emax
    let emax = $err_s
  end
  let inl = abs($vth_s - (64 + 5*code)*$span_s/384)
  if inl > imax
    let imax = inl
  end
  if $iq_s > qmax
    let qmax = $iq_s
  end
  if code = 27
    let i_string_ua = $i_s
    let p_string_uw = $i_s*$span_s*1e-3
  end
  if (code = 0) | (code = 8) | (code = 27) | (code = 32) | (code = 43) | (code = 63)
    echo "vth_mv_code$&code = $vth_s"
    echo "err_mv_code$&code = $err_s"
    echo "rout_kohm_code$&code = $rout_s"
    echo "rdac_kohm_code$&code = $rdac_s"
  end
  let code = code + 1
end

let rout_kohm_max = rmax
let rout_code_max = cmax
let err_mv_max = emax
let inl_mv_max = imax
let i_logic_na_max = qmax
print i_string_ua
print p_string_uw
print rout_kohm_max
print rout_code_max
print err_mv_max
print inl_mv_max
print i_logic_na_max
.endc
.end
