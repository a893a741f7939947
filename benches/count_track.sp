count_track: tracking error at IN and count-rate error at 0.5, 1, 2, 5 and 10 nA, code 27
* ------------------------------------------------------------------------------
* count_track.sp : V(IN) - VREF at PHI_D's fall and the rate error against current
* ------------------------------------------------------------------------------
* The tracking-error test of the design review (DR-3): the count bench's method at
* five currents. The pixel runs from INIT at 0.5, 1, 2, 5 and 10 nA, code 27. Each rate
* is two periods, counted pulses 3 to 5, a chopper pair that starts in the state
* printed. Cint is the capacitance between a second core's VINT and IN pins (.ac at
* 1 MHz, VINT driven, IN held). Vth is read once, settled, before the first dump
* (below). ein_mv_X is V(IN) - VREF at PHI_D's fall, the mean of counted dumps 3 and 4
* (PHI_D's falls 4 and 5 after the frame-start dump, a chopper pair, DR-14), as the packet sees it when B leaves IN. err_pct_X is the absolute rate error
* at each current after the two-point calibration at 0.5 and 2 nA (zero there by
* construction); err_max_pct is the largest of them, ein_max_mv the largest |ein_mv_X|. A current whose pulses, Vth or
* PHI_D falls are not found gives no figure.
.include cells/ctia.spice
.include cells/core.spice
.include cells/pixel.spice

.param code = 27
.param idet = 10n
.param tinit = 2u
.include benches/pixel_bench.inc

* ==============================================================================
* Pixel under test, counter input estimate on PULSE
* ==============================================================================
Xpix   in vref vspan c0 c1 c2 c3 c4 c5 init pulse vdd 0 pixel
Cpulse pulse  0      5f

* ==============================================================================
* Cint: a second core in integration, VINT driven, IN held at VREF
* ==============================================================================
* in the .ac only: the transients solve the pixel alone (cint_core = 0)
.param cint_core = 1
.if (cint_core == 1)
Xbias2 vdd 0 bn2 bp2 cn2 cp2 bias_ref
Xcore2 in2 vout2 vint2 vref vth2 lo2 hi2 lo2 lo2 lo2 hi2 comp2 bn2 bp2 cn2 cp2 vdd 0 core
.endif
Vlo2   lo2    0      0
Vhi2   hi2    0      {vdd}
Vth2   vth2   0      0.501
Vint2  vint2  0      dc 0.5 ac 1
Vin2   in2    0      0.70

* the dump latch starts resolved, with no dump (as in the count bench): .ic for the
* transients, .nodeset for the operating points of the .ac and of the run lengths
.ic v(xpix.xos.d)=0
.nodeset v(xpix.xos.d)=0

.csparam tinit_p = {tinit}
.csparam vdd_p = {vdd}
.save v(pulse) v(in) v(vref) v(xpix.vth) v(xpix.phi_p) v(xpix.phi_d) v(xpix.chp) i(vin2)

.control
let fails = 0

* ----- Cint between the VINT and IN pins ---------------------------------------
ac lin 1 1meg 1meg
let cint = abs(imag(i(vin2)))/(2*pi*1e6)
let cint_ff = real(cint)*1e15
set cint_v = "$&cint_ff"
destroy

* ----- Vth at the operating point, for the run lengths only -------------------
alterparam cint_core = 0
reset
op
let vth_op = v(vref) - v(xpix.vth)
set vth_op_v = "$&vth_op"
destroy

* ----- one transient per current -----------------------------------------------
* Vth = V(VREF) - V(VTH) is read once, on the first transient 10 ns before INIT falls:
* PHI_P has held plate A on VTH from the start, the DAC has settled and nothing has been
* dumped yet. That one value is the reference of every rate. The reading 20 ns before
* PHI_P's fourth fall, where the old bench took it, is printed per current (vth_late_mv_X):
* late less settled is the DAC's recharge error at that current.
set k = 0
foreach ival 5e-10 1e-9 2e-9 5e-9 1e-8
  alterparam idet = $ival
  reset
  * step and period as in the count bench: the step held to 20 ns on the ramps, the
  * edges setting theirs; the period from the measured Cint and the operating point's
  * Vth. At code 27 pulse 5 comes 4.8 to 5.0 periods after INIT's fall (tt, ss_cold);
  * 5.6 leaves 0.6 of a period and ends the run before the next dump.
  let tper = $cint_v*1e-15*$vth_op_v/($ival + 50e-12)
  let tstop = tinit_p + 0.2e-6 + 5.6*tper
  let tmax = 20e-9
  tran 2n $&tstop 0 $&tmax
  let vh = vdd_p/2
  let t3 = -1
  let t5 = -1
  let tpf = -1
  let vth0 = -1
  let vthl = -1
  let chp3 = -1
  let php0 = -1
  meas tran t3 when v(pulse)=$&vh rise=3
  meas tran t5 when v(pulse)=$&vh rise=5
  meas tran tpf when v(xpix.phi_p)=$&vh fall=4
  let vthv = v(vref) - v(xpix.vth)
  let ein = v(in) - v(vref)
  let tvth0 = tinit_p - 10e-9
  meas tran vth0 find vthv at=$&tvth0
  meas tran php0 find v(xpix.phi_p) at=$&tvth0
  let tvthl = tpf - 20e-9
  meas tran vthl find vthv at=$&tvthl
  meas tran chp3 find v(xpix.chp) at=$&t3
  * tracking error: V(IN) - VREF at PHI_D's fall, mean of a chopper pair;
  * 1 V marks a fall not found (|V(IN) - VREF| stays far below it)
  let e3 = 1
  let e4 = 1
  meas tran e3 find ein when v(xpix.phi_d)=$&vh fall=4
  meas tran e4 find ein when v(xpix.phi_d)=$&vh fall=5
  let ok = 1
  if t3 <= 0 or t5 <= t3 or tpf <= 0 or vth0 <= 0 or vthl <= 0 or chp3 < 0 or php0 < vh
    echo "count_track: pulses 3 to 5, Vth, PHI_P high before INIT's fall or the chopper state not found at I = $ival"
    let ok = 0
  end
  if abs(e3) >= 0.5 or abs(e4) >= 0.5
    echo "count_track: PHI_D's fourth or fifth fall not found at I = $ival"
    let ok = 0
  end
  if ok > 0
    let rate = 2/(t5 - t3)
  else
    let fails = fails + 1
    let rate = 0
  end
  let epair_mv = 1e3*(e3 + e4)/2
  let state3 = floor(chp3/vdd_p + 0.5)
  set rate_$k = "$&rate"
  set vth0_$k = "$&vth0"
  set vthl_$k = "$&vthl"
  set epair_$k = "$&epair_mv"
  set state_$k = "$&state3"
  let k = $k + 1
  set k = "$&k"
  destroy
end

* ----- reference and two-point calibration at 0.5 and 2 nA -----------------------
let cint_ff = $cint_v
let cint = cint_ff*1e-15
let i_0 = 5e-10 + 50e-12
let i_1 = 1e-9 + 50e-12
let i_2 = 2e-9 + 50e-12
let i_3 = 5e-9 + 50e-12
let i_4 = 1e-8 + 50e-12
let vth = $vth0_0
let ideal_0 = i_0/(cint*vth)
let ideal_1 = i_1/(cint*vth)
let ideal_2 = i_2/(cint*vth)
let ideal_3 = i_3/(cint*vth)
let ideal_4 = i_4/(cint*vth)
let gain = ($rate_2 - $rate_0)/(ideal_2 - ideal_0)
let offset = $rate_0 - gain*ideal_0

* ----- helper figures ----------------------------------------------------------
let vth_mv = vth*1e3
let vth_op_mv = $vth_op_v*1e3
let vth_early_mv_0p5n = $vth0_0*1e3
let vth_early_mv_1n = $vth0_1*1e3
let vth_early_mv_2n = $vth0_2*1e3
let vth_early_mv_5n = $vth0_3*1e3
let vth_early_mv_10n = $vth0_4*1e3
let vth_late_mv_0p5n = $vthl_0*1e3
let vth_late_mv_1n = $vthl_1*1e3
let vth_late_mv_2n = $vthl_2*1e3
let vth_late_mv_5n = $vthl_3*1e3
let vth_late_mv_10n = $vthl_4*1e3
let vth_recharge_mv_0p5n = vth_late_mv_0p5n - vth_mv
let vth_recharge_mv_1n = vth_late_mv_1n - vth_mv
let vth_recharge_mv_2n = vth_late_mv_2n - vth_mv
let vth_recharge_mv_5n = vth_late_mv_5n - vth_mv
let vth_recharge_mv_10n = vth_late_mv_10n - vth_mv
let rate_khz_0p5n = $rate_0/1e3
let rate_khz_1n = $rate_1/1e3
let rate_khz_2n = $rate_2/1e3
let rate_khz_5n = $rate_3/1e3
let rate_khz_10n = $rate_4/1e3
let ideal_khz_0p5n = ideal_0/1e3
let ideal_khz_1n = ideal_1/1e3
let ideal_khz_2n = ideal_2/1e3
let ideal_khz_5n = ideal_3/1e3
let ideal_khz_10n = ideal_4/1e3
let chopper_state_0p5n = $state_0
let chopper_state_1n = $state_1
let chopper_state_2n = $state_2
let chopper_state_5n = $state_3
let chopper_state_10n = $state_4
print cint_ff vth_mv vth_op_mv gain
print vth_early_mv_0p5n vth_early_mv_1n vth_early_mv_2n vth_early_mv_5n vth_early_mv_10n
print vth_late_mv_0p5n vth_late_mv_1n vth_late_mv_2n vth_late_mv_5n vth_late_mv_10n
print vth_recharge_mv_0p5n vth_recharge_mv_1n vth_recharge_mv_2n vth_recharge_mv_5n vth_recharge_mv_10n
print rate_khz_0p5n ideal_khz_0p5n rate_khz_1n ideal_khz_1n rate_khz_2n ideal_khz_2n
print rate_khz_5n ideal_khz_5n rate_khz_10n ideal_khz_10n
print chopper_state_0p5n chopper_state_1n chopper_state_2n chopper_state_5n chopper_state_10n
if fails > 0
  echo "count_track: $&fails runs failed"
else
  let ein_mv_0p5n = $epair_0
  let ein_mv_1n = $epair_1
  let ein_mv_2n = $epair_2
  let ein_mv_5n = $epair_3
  let ein_mv_10n = $epair_4
  let err_pct_0p5n = 100*abs(($rate_0 - offset)/gain/ideal_0 - 1)
  let err_pct_1n = 100*abs(($rate_1 - offset)/gain/ideal_1 - 1)
  let err_pct_2n = 100*abs(($rate_2 - offset)/gain/ideal_2 - 1)
  let err_pct_5n = 100*abs(($rate_3 - offset)/gain/ideal_3 - 1)
  let err_pct_10n = 100*abs(($rate_4 - offset)/gain/ideal_4 - 1)
  let ein_max_mv = abs(ein_mv_0p5n)
  if abs(ein_mv_1n) > ein_max_mv
    let ein_max_mv = abs(ein_mv_1n)
  end
  if abs(ein_mv_2n) > ein_max_mv
    let ein_max_mv = abs(ein_mv_2n)
  end
  if abs(ein_mv_5n) > ein_max_mv
    let ein_max_mv = abs(ein_mv_5n)
  end
  if abs(ein_mv_10n) > ein_max_mv
    let ein_max_mv = abs(ein_mv_10n)
  end
  let err_max_pct = err_pct_0p5n
  if err_pct_1n > err_max_pct
    let err_max_pct = err_pct_1n
  end
  if err_pct_2n > err_max_pct
    let err_max_pct = err_pct_2n
  end
  if err_pct_5n > err_max_pct
    let err_max_pct = err_pct_5n
  end
  if err_pct_10n > err_max_pct
    let err_max_pct = err_pct_10n
  end
  print ein_mv_0p5n ein_mv_1n ein_mv_2n ein_mv_5n ein_mv_10n
  print err_pct_0p5n err_pct_1n err_pct_2n err_pct_5n err_pct_10n
  print ein_max_mv err_max_pct
end
.endc
.end
