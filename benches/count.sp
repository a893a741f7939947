count: count-rate error at 10 nA, code 27, after two-point calibration at 0.5 and 2 nA
* ------------------------------------------------------------------------------
* count.sp : count rate of the pixel against (I + Idark) / (Cint Vth)
* ------------------------------------------------------------------------------
* The pixel runs from INIT at 0.5, 2 and 10 nA, code 27 (itop and code are parameters, so a row can run code 0
* with 5 nA on top, DR-4 and DR-14; the figures keep their 10n names). Each rate is two periods,
* counted pulses 3 to 5, a chopper pair that starts in the state printed. Cint is the
* capacitance between a second core's VINT and IN pins (.ac at 1 MHz, VINT driven, IN
* held). err_pct is the absolute error at 10 nA after the two-point calibration;
* V(IN) - VREF at PHI_D's fall is the mean of counted dumps 3 and 4 (PHI_D's falls 4 and 5, after the frame-start dump).
.include cells/ctia.spice
.include cells/core.spice
.include cells/pixel.spice

.param code = 27
.param idet = 10n
.param itop = 10n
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

* The operating point can land on the dump latch's metastable point (D = DB = VDD/2,
* one seed of 30 at tt), where PHI_P, PHI_A and PHI_D all sit low through INIT. A
* powered-up latch resolves at once, so the bench starts it resolved, with no dump:
* .ic for the transient, .nodeset for the operating point of the Cint .ac, which .ic
* does not reach (seeds 10, 12 and 17 of the packet bench at ss_cold failed there).
.ic v(xpix.xos.d)=0
.nodeset v(xpix.xos.d)=0

.csparam itop_p = {itop}
.csparam tinit_p = {tinit}
.csparam vdd_p = {vdd}
.save v(pulse) v(in) v(vref) v(xpix.vth) v(xpix.phi_p) v(xpix.phi_d) v(xpix.chp) i(vin2)

.control
let fails = 0

* ----- Cint between the VINT and IN pins ---------------------------------------
ac lin 1 1meg 1meg
let cint = abs(imag(i(vin2)))/(2*pi*1e6)
let cint_ff = real(cint)*1e15
print cint_ff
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
let itop_v = itop_p
set itop_s = "$&itop_v"
set k = 0
foreach ival 5e-10 2e-9 $itop_s
  alterparam idet = $ival
  reset
  * the period from the measured Cint and the operating point's Vth. Pulse 5 comes
  * after the frame start's long first period and four more: 5.0 periods after
  * INIT's fall at code 27 (tt), 5.5 to 5.9 at code 0 (tt, ss_cold). The run takes
  * 6.5, about as many as the old run length gave at ss_cold. The step is held to
  * 20 ns on the ramps, not the old 2 ns; the edges set their own steps. At 0.5 nA,
  * tt, 50 ns moved the rate by less than 0.01 % and 100 ns stopped on a timestep
  * too small at the first dump, so 20 ns keeps a margin of five.
  let tper = $cint_v*1e-15*$vth_op_v/($ival + 50e-12)
  let tstop = tinit_p + 0.2e-6 + 6.5*tper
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
  if t3 <= 0 or t5 <= t3 or tpf <= 0 or vth0 <= 0 or vthl <= 0 or php0 < vh
    echo "count: pulses 3 to 5, Vth or PHI_P high before INIT's fall not found at I = $ival"
    let fails = fails + 1
    let rate = 0
  else
    let rate = 2/(t5 - t3)
  end
  * tracking error: V(IN) - VREF at PHI_D's fall, mean of a chopper pair
  let e3 = 0
  let e4 = 0
  meas tran e3 find ein when v(xpix.phi_d)=$&vh fall=4
  meas tran e4 find ein when v(xpix.phi_d)=$&vh fall=5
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

* ----- reference and two-point calibration -------------------------------------
let cint_ff = $cint_v
let cint = cint_ff*1e-15
let i_0 = 5e-10 + 50e-12
let i_1 = 2e-9 + 50e-12
let i_2 = $itop_s + 50e-12
let vth = $vth0_0
let ideal_0 = i_0/(cint*vth)
let ideal_1 = i_1/(cint*vth)
let ideal_2 = i_2/(cint*vth)
let gain = ($rate_1 - $rate_0)/(ideal_1 - ideal_0)
let offset = $rate_0 - gain*ideal_0
let err_pct = 100*abs(($rate_2 - offset)/gain/ideal_2 - 1)
let raw_err_10n_pct = 100*abs($rate_2/ideal_2 - 1)

* ----- helper figures ----------------------------------------------------------
let vth_mv = vth*1e3
let vth_op_mv = $vth_op_v*1e3
let vth_early_mv_0p5n = $vth0_0*1e3
let vth_early_mv_2n = $vth0_1*1e3
let vth_early_mv_10n = $vth0_2*1e3
let vth_late_mv_0p5n = $vthl_0*1e3
let vth_late_mv_2n = $vthl_1*1e3
let vth_late_mv_10n = $vthl_2*1e3
let vth_recharge_mv_0p5n = vth_late_mv_0p5n - vth_mv
let vth_recharge_mv_2n = vth_late_mv_2n - vth_mv
let vth_recharge_mv_10n = vth_late_mv_10n - vth_mv
let rate_khz_0p5n = $rate_0/1e3
let rate_khz_2n = $rate_1/1e3
let rate_khz_10n = $rate_2/1e3
let ideal_khz_0p5n = ideal_0/1e3
let ideal_khz_2n = ideal_1/1e3
let ideal_khz_10n = ideal_2/1e3
let cpp_0p5n = $rate_0/i_0/1e12
let cpp_2n = $rate_1/i_1/1e12
let cpp_10n = $rate_2/i_2/1e12
let cpp_ideal = 1/(cint*vth)/1e12
let q_per_count_fc = 1e15*(i_1 - i_0)/($rate_1 - $rate_0)
let ein_mv_0p5n = $epair_0
let ein_mv_2n = $epair_1
let ein_mv_10n = $epair_2
let chopper_state_0p5n = $state_0
let chopper_state_2n = $state_1
let chopper_state_10n = $state_2
print cint_ff vth_mv vth_op_mv
print vth_early_mv_0p5n vth_early_mv_2n vth_early_mv_10n
print vth_late_mv_0p5n vth_late_mv_2n vth_late_mv_10n
print vth_recharge_mv_0p5n vth_recharge_mv_2n vth_recharge_mv_10n
print rate_khz_0p5n ideal_khz_0p5n rate_khz_2n ideal_khz_2n rate_khz_10n ideal_khz_10n
print cpp_0p5n cpp_2n cpp_10n cpp_ideal q_per_count_fc gain
print ein_mv_0p5n ein_mv_2n ein_mv_10n chopper_state_0p5n chopper_state_2n chopper_state_10n
print raw_err_10n_pct
if fails > 0
  echo "count: $&fails runs failed"
else
  print err_pct
end
.endc
.end
