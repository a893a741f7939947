count: count-rate error at 10 nA, code 27, after two-point calibration at 0.5 and 2 nA
* ------------------------------------------------------------------------------
* count.sp : count-rate error of the pixel against (I + Idark)/(Cint Vth)
* ------------------------------------------------------------------------------
* The pixel runs from INIT at 0.5, 2 and 10 nA (and 1 and 5 nA for the tracking
* error), code 27. Each rate is taken over counted pulses 3 to 7, an even number of
* periods from a known chopper state. Cint is the feedback admittance of a second,
* identical CTIA in integration (.ac at 1 MHz, a 1 GH inductor as its DC path);
* Vth = V(VREF) - V(VTH) is sampled as PHI_P falls. Two-point calibration at 0.5 and
* 2 nA; err_pct is the absolute error at 10 nA. Schematic figures unless extracted.
.include cells/ctia.spice
.include cells/pixel.spice

.param idet = 10n
.param idark = 50p
.param tinit = 2u

* ==============================================================================
* Supplies and bench levels, each through a source impedance
* ==============================================================================
Vdd    vdd    0      {vdd}
Vrefs  vrefs  0      0.70
Rref   vrefs  vref   100
Cref   vref   0      2p
Vspans vspans 0      0.316
Rspan  vspans vspan  100
Cspan  vspan  0      2p

* code 27 = 011011
Vc0    c0s    0      {vdd}
Vc1    c1s    0      {vdd}
Vc2    c2s    0      0
Vc3    c3s    0      {vdd}
Vc4    c4s    0      {vdd}
Vc5    c5s    0      0
Rc0    c0s    c0     1k
Rc1    c1s    c1     1k
Rc2    c2s    c2     1k
Rc3    c3s    c3     1k
Rc4    c4s    c4     1k
Rc5    c5s    c5     1k

Vinit  inits  0      PWL(0 {vdd} {tinit} {vdd} {tinit+2n} 0)
Rinit  inits  init   1k

* ==============================================================================
* Detector: 150 fF and I + Idark taken out of IN
* ==============================================================================
Cdet   in     0      150f
Idet   in     0      {idet+idark}

* ==============================================================================
* Pixel under test, counter input estimate on PULSE
* ==============================================================================
Xpix   in vref vspan c0 c1 c2 c3 c4 c5 init pulse vdd 0 pixel
Cpulse pulse  0      5f

* ==============================================================================
* Cint: second CTIA held in integration, feedback admittance at 1 MHz
* ==============================================================================
Xbias2 vdd 0 bn2 bp2 cn2 cp2 bias_ref
Xctia2 in2 vint2 vref vth2 lo2 arm2 hi2 lo2 lo2 bn2 bp2 cn2 cp2 vdd 0 ctia
Vlo2   lo2    0      0
Vhi2   hi2    0      {vdd}
Vth2   vth2   0      0.501
Lfb2   vint2  in2    1G
Cdet2  in2    0      165f
Iac2   0      in2    dc 0 ac 1

.save v(pulse) v(in) v(vref) v(vdd) v(xpix.vth) v(xpix.phi_p) v(xpix.phi_d) v(xpix.vint) v(in2) v(vint2)

.control
set num_threads=1
let fails = 0

* ----- Cint from the transimpedance ------------------------------------------
ac lin 1 1meg 1meg
let yfb = 1/(v(in2) - v(vint2))
let w = 2*pi*1e6
let cint = (imag(yfb) + 1/(w*1e9))/w
let cint_ff = real(cint[0])*1e15
print cint_ff
set cint_v = "$&cint_ff"

* ----- one transient per current ---------------------------------------------
set k = 0
foreach ival 5e-10 2e-9 1e-8 1e-9 5e-9
  alterparam idet = $ival
  reset
  let tper = 50e-15*0.2/($ival + 50e-12)
  let tstop = 3e-6 + 8*tper
  tran 5n $&tstop
  let vh = v(vdd)[length(v(vdd))-1]/2
  let t3 = -1
  let t7 = -1
  let vth = -1
  meas tran t3 when v(pulse)=$&vh rise=3
  meas tran t7 when v(pulse)=$&vh rise=7
  meas tran vth find v(vref)-v(xpix.vth) when v(xpix.phi_p)=$&vh fall=5
  if t3 <= 0 or t7 <= t3 or vth <= 0
    echo "count: pulses 3 to 7 or Vth not found at I = $ival"
    let fails = fails + 1
    let rate = 0
  else
    let rate = 4/(t7 - t3)
  end
  * tracking error: V(IN) - VREF at PHI_D's fall, a chopper pair's mean
  let e3 = 0
  let e4 = 0
  meas tran e3 find v(in)-v(vref) when v(xpix.phi_d)=$&vh fall=4
  meas tran e4 find v(in)-v(vref) when v(xpix.phi_d)=$&vh fall=5
  let epair_mv = 1e3*(e3 + e4)/2
  set rate_$k = "$&rate"
  set vth_$k = "$&vth"
  set epair_$k = "$&epair_mv"
  let k = $k + 1
  set k = "$&k"
  destroy
end

* ----- reference and two-point calibration -----------------------------------
let cint = $cint_v*1e-15
let i_0 = 5e-10 + 50e-12
let i_1 = 2e-9 + 50e-12
let i_2 = 1e-8 + 50e-12
let i_3 = 1e-9 + 50e-12
let i_4 = 5e-9 + 50e-12
let ideal_0 = i_0/(cint*$vth_0)
let ideal_1 = i_1/(cint*$vth_1)
let ideal_2 = i_2/(cint*$vth_2)
let ideal_3 = i_3/(cint*$vth_3)
let ideal_4 = i_4/(cint*$vth_4)
let gain = ($rate_1 - $rate_0)/(ideal_1 - ideal_0)
let offset = $rate_0 - gain*ideal_0
let err_pct = 100*abs(($rate_2 - offset)/gain/ideal_2 - 1)
let err_1n_pct = 100*abs(($rate_3 - offset)/gain/ideal_3 - 1)
let err_5n_pct = 100*abs(($rate_4 - offset)/gain/ideal_4 - 1)
let raw_err_10n_pct = 100*abs($rate_2/ideal_2 - 1)

* helper figures
let rate_khz_0p5n = $rate_0/1e3
let rate_khz_2n = $rate_1/1e3
let rate_khz_10n = $rate_2/1e3
let vth_mv = $vth_2*1e3
let cpp_10n = $rate_2/i_2/1e12
let cpp_ideal_10n = ideal_2/i_2/1e12
let q_per_count_fc = 1e15*(i_1 - i_0)/($rate_1 - $rate_0)
let ein_mv_0p5n = $epair_0
let ein_mv_1n = $epair_3
let ein_mv_2n = $epair_1
let ein_mv_5n = $epair_4
let ein_mv_10n = $epair_2
print cint_ff vth_mv rate_khz_0p5n rate_khz_2n rate_khz_10n
print cpp_10n cpp_ideal_10n q_per_count_fc gain
print ein_mv_0p5n ein_mv_1n ein_mv_2n ein_mv_5n ein_mv_10n
print raw_err_10n_pct err_1n_pct err_5n_pct
if fails > 0
  echo "count: $&fails runs failed"
else
  print err_pct
end
.endc
.end
