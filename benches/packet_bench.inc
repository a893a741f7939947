* ------------------------------------------------------------------------------
* packet_bench.inc : packet circuit, trigger placement and pin-level charge
* ------------------------------------------------------------------------------
.include cells/ctia.spice
.include cells/core.spice

.param code = 32
.param idet = 10n
.param idark = 50p
.param bit0 = 'floor(code/1)  - 2*floor(code/2)'
.param bit1 = 'floor(code/2)  - 2*floor(code/4)'
.param bit2 = 'floor(code/4)  - 2*floor(code/8)'
.param bit3 = 'floor(code/8)  - 2*floor(code/16)'
.param bit4 = 'floor(code/16) - 2*floor(code/32)'
.param bit5 = 'floor(code/32) - 2*floor(code/64)'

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
Vc0    c0s    0      {bit0*vdd}
Vc1    c1s    0      {bit1*vdd}
Vc2    c2s    0      {bit2*vdd}
Vc3    c3s    0      {bit3*vdd}
Vc4    c4s    0      {bit4*vdd}
Vc5    c5s    0      {bit5*vdd}
Rc0    c0s    c0     1k
Rc1    c1s    c1     1k
Rc2    c2s    c2     1k
Rc3    c3s    c3     1k
Rc4    c4s    c4     1k
Rc5    c5s    c5     1k

* ==============================================================================
* INIT, and the trigger on the one-shot's COMP input
* ==============================================================================
* INIT's waveform is set in the control section. The trigger is an ideal comparator
* of VINT against VREF (about 2 mV from 10 to 90 %), let through from GATE's rise,
* after the frame-start dump: each counted dump starts where VINT's ramp reaches VREF,
* so the chopper cycle's three triggers sit at the same VINT.
Vinit  inits  0      pwl(0 {vdd} 1 {vdd})
Rinit  inits  init   1k
Vgate  gate   0      pwl(0 0 1 0)
* the run's end: LATE rises between the first and the third trigger, and the run stops
* where the trigger rises with it in trigger 1's chopper state (STOPF; CHP is high there)
Vlate  late   0      pwl(0 0 1 0)
Bstopf stopf  0      v=v(trig)*v(late)*v(chp)/{vdd}
Btrig  trigs  0      v={vdd}*v(gate)*0.5*(1 + tanh((v(vint) - v(vref))/1m))
Rtrig  trigs  trig   1k

* ==============================================================================
* Blocks, as in the pixel
* ==============================================================================
Xbias  vdd 0 vbn vbp vcn vcp bias_ref
Xdac   vref vspan c0 c1 c2 c3 c4 c5 vth vdd 0 dac6
Xcore  in vout vint vref vth init php pha phd chp chn comp vbn vbp vcn vcp vdd 0 core
Xos    trig inito pulse php pha phd chpo chno vbn vbp vdd 0 oneshot
* The one-shot's INIT follows the pixel's in the transient; in the Cint .ac it is held
* high while the core's is low (S_R open), so that the one-shot sits in its INIT state,
* which has one DC solution, as in the count bench's .ac (the started frame that INIT
* low gives it has none: the frame-start dump has only a balance point, and 5 of 150
* packet runs in CI found no operating point there).
Rinito init   inito  1e-3
Vinith inith  0      {vdd}
Rinith inith  inito  1e12
* The chopper's state reaches the core from the one-shot, or with chop_hold = 1
* (make packet-still, DR-2) from fixed levels in state 0, the one-shot's lines
* left on their load: the comparison of the cycle's mean with a chopper held still.
.param chop_hold = 0
Rchpo  chpo   chp    {chop_hold > 0.5 ? 1e12 : 1e-3}
Rchno  chno   chn    {chop_hold > 0.5 ? 1e12 : 1e-3}
Vchph  chph   0      0
Vchnh  chnh   0      {vdd}
Rchph  chph   chp    {chop_hold > 0.5 ? 1e3 : 1e12}
Rchnh  chnh   chn    {chop_hold > 0.5 ? 1e3 : 1e12}
Bhold  hold_f 0      v={chop_hold}
* The operating point can land on the dump latch's metastable point (D = DB = VDD/2,
* one seed of 30 at tt), where PHI_P, PHI_A and PHI_D all sit low through INIT. A
* powered-up latch resolves at once, so the bench starts it resolved, with no dump:
* .ic for the transient, .nodeset for the operating point of the Cint .ac, which .ic
* does not reach.
.ic v(xos.d)=0
.nodeset v(xos.d)=0
* VOUT joined to VINT, as in the pixel
Vj     vout   vint   0

* ==============================================================================
* Wire loads as in the pixel, counter input on PULSE
* ==============================================================================
* the core's COMP keeps the oneshot's input estimate and its route
Ccomp  comp   0      4f
Cw_th  vth    0      3f
Cw_pp  php    0      2f
Cw_pa  pha    0      2f
Cw_pd  phd    0      2f
Cw_chp chp    0      2f
Cw_chn chn    0      2f
Cw_bn  vbn    0      5f
Cw_bp  vbp    vdd    5f
Cw_cn  vcn    0      5f
Cw_cp  vcp    vdd    5f
Cpulse pulse  0      5f

* ==============================================================================
* Detector and pad on IN
* ==============================================================================
.param cdet = 150f
.param cpad = 15f
Cdet   in     0      {cdet}
Cpad   in     0      {cpad}
Idet   in     0      {idet+idark}

* ==============================================================================
* Bench-only paths for the Cint measurement, 1 TOhm in the transient
* ==============================================================================
Vdrv   drv    0      dc 0.5 ac 1
Rdrv   drv    vint   1e12
Vhold  hold   0      0.70
Rhold  hold   in     1e12

* The transient runs at ngspice's default trtol: trtol=1, which an early cut needed
* against 'timestep too small' near VBN, took 1.5 times as long; since the configuration's
* rshunt and chgtol, 60 seeds at ss_cold and ff_hot ran without it.
.save v(vint) v(in) v(vref) v(vth) v(php) v(pha) v(phd) v(chp) v(vdd) v(trig) v(stopf) i(vhold) v(hold_f)

.control
let vdd_v = @vdd[dc]
set vdd_s = "$&vdd_v"
let vh = vdd_v/2
let tinit = 0.3e-6
let tinit_e = tinit + 2e-9
let tgate = tinit + 0.5e-6
let tgate_e = tgate + 2e-9
let iin = @idet[dc]
let cother = @cdet[capacitance] + @cpad[capacitance]
let vth_hand = 0.064 + 0.005*@vc0[dc]/vdd_v + 0.010*@vc1[dc]/vdd_v + 0.020*@vc2[dc]/vdd_v
let vth_hand = vth_hand + 0.040*@vc3[dc]/vdd_v + 0.080*@vc4[dc]/vdd_v + 0.160*@vc5[dc]/vdd_v
set packet_ok = 1

* ----- Cint between this core's VINT and IN pins, S_R open, one-shot in INIT ----
* VINT is driven at 0.55 V, below VREF, on the integrating side of the OTA's range.
alter rdrv = 1e-3
alter rhold = 1e-3
alter rinito = 1e12
alter rinith = 1e-3
alter vdrv dc=0.55
alter @vinit[pwl] = [ 0 0 1 0 ]
ac lin 1 1meg 1meg
* a failed .ac leaves no i(vhold): the second let fails and cint_ff stays 0
let cint_ff = 0
let cint_ff = real(abs(imag(i(vhold))))/(2*pi*1e6)*1e15
set cint_s = "$&cint_ff"
if $cint_s = 0
  echo "packet: no operating point for the Cint .ac"
  set packet_ok = 0
  set cint_s = 55
else
  destroy
end
alter rdrv = 1e12
alter rhold = 1e12
alter rinito = 1e-3
alter rinith = 1e12

* ----- frame start and two counted dumps, one chopper cycle -------------------
* INIT falls at 0.3 us; the trigger is let through 0.5 us later, after the
* frame-start dump (PHI_A falls 0.39 to 0.70 us after INIT's fall at the five corners,
* and VINT must be 2 mV or more below VREF at the gate). With T = Cint x Vth (by hand) / I, LATE rises 1.75 T and 0.1 us
* after INIT's fall: after trigger 1, which comes within 1.5 T of the frame-start dump,
* and before trigger 3, 2 T after trigger 1 (the chopper's two states alternate their
* periods by up to half a period, seed 25 at tt, but a pair adds up to 2 T). The run
* stops just after trigger 3, the first in trigger 1's state after LATE (a breakpoint
* on STOPF at 95 % of VDD, a few ns past the trigger's mid-point, so that the
* waveform holds trigger 3); its length, 4 T and 0.25 us, only bounds it.
let cint = $cint_s*1e-15
let tper = cint*vth_hand/iin
let tlate = tinit + 0.1e-6 + 1.75*tper
let tlate_e = tlate + 2e-9
let tstop = tinit + 0.25e-6 + 4*tper
alter @vinit[pwl] = [ 0 $&vdd_v $&tinit $&vdd_v $&tinit_e 0 ]
alter @vgate[pwl] = [ 0 0 $&tgate 0 $&tgate_e 1 ]
alter @vlate[pwl] = [ 0 0 $&tlate 0 $&tlate_e 1 ]
let vstop = 0.95*vdd_v
stop when v(stopf) > $&vstop
tran 5n $&tstop
delete all
let vh = $vdd_s/2
let fs_af = tstop
let t1 = -1
let t2 = -1
let t3 = -1
meas tran fs_af when v(pha)=$&vh fall=1
* the ideal comparator may chatter within a nanosecond of its crossing, where the
* one-shot has already latched the first edge: each trigger is the first rise after
* the last one and 200 ns
meas tran t1 when v(trig)=$&vh rise=1
let td2 = tgate + 200e-9
if t1 > tgate
  let td2 = t1 + 200e-9
end
meas tran t2 when v(trig)=$&vh rise=1 td=$&td2
let td3 = td2 + 200e-9
if t2 > td2
  let td3 = t2 + 200e-9
end
meas tran t3 when v(trig)=$&vh rise=1 td=$&td3
meas tran vgate_d find v(vint) at=$&tgate
meas tran vgate_r find v(vref) at=$&tgate
if fs_af > tgate - 50e-9 or vgate_d - vgate_r > -2e-3 or t2 <= t1 or t1 >= tlate or t3 <= tlate
  echo "packet: frame-start dump before the gate, or three triggers after it, not found"
  set packet_ok = 0
  let t1 = tgate + 100e-9
  let t2 = t1 + 100e-9
  let t3 = t2 + 100e-9
end
let ta = t1 - 50e-9
let tm = t2 - 50e-9
let tb = t3 - 50e-9
set ta_s = "$&ta"
set tm_s = "$&tm"
set tb_s = "$&tb"
set t1_s = "$&t1"
set t2_s = "$&t2"
set t3_s = "$&t3"
let vdiff = v(vint) - v(vref)
let vthv = v(vref) - v(vth)
let ein = v(in) - v(vref)
meas tran via find v(vint) at=$ta_s
meas tran vim find v(vint) at=$tm_s
meas tran vib find v(vint) at=$tb_s
meas tran vna find v(in) at=$ta_s
meas tran vnm find v(in) at=$tm_s
meas tran vnb find v(in) at=$tb_s
meas tran ea find ein at=$ta_s
meas tran em find ein at=$tm_s
meas tran vth_v find vthv at=$ta_s
meas tran chpa find v(chp) at=$ta_s
meas tran chpb find v(chp) at=$tb_s
meas tran trig1 find vdiff at=$t1_s
meas tran trig2 find vdiff at=$t2_s
meas tran trig3 find vdiff at=$t3_s
* dumps 1 and 2 after the frame-start dump: PHI_D rises 2 and 3
meas tran d1r when v(phd)=$&vh rise=2
meas tran d1f when v(phd)=$&vh fall=2
meas tran d2r when v(phd)=$&vh rise=3
meas tran d2f when v(phd)=$&vh fall=3
meas tran chd1 find v(chp) at=d1r
meas tran chd2 find v(chp) at=d2r
meas tran e1 find ein at=d1f
meas tran e2 find ein at=d2f
meas tran phdmax max v(phd) from=$tb_s to=$t3_s
if d1r < ta or d1f > tm or d2r < tm or d2f > tb or phdmax > vh
  echo "packet: dumps 1 and 2 not inside the interval"
  set packet_ok = 0
end

* ----- charge balance at IN over the interval -----------------------------------
let q2 = iin*(tb - ta) + cother*(vnb - vna) + cint*((vnb - vna) - (vib - via))
let qa = iin*(tm - ta) + cother*(vnm - vna) + cint*((vnm - vna) - (vim - via))
let q_fc = 1e15*q2/2
let q_first_fc = 1e15*qa
let q_second_fc = 1e15*(q2 - qa)
let cint_ff = $cint_s
let vth_mv = 1e3*vth_v
let q_ideal_fc = cint_ff*vth_v
let q_vs_ideal_pct = 100*(q_fc/q_ideal_fc - 1)
let chopper_state_a = chpa gt vh
let chopper_state_b = chpb gt vh
let chopper_state_dump1 = chd1 gt vh
let chopper_state_dump2 = chd2 gt vh
let vint_trig1_mv = 1e3*trig1
let vint_trig2_mv = 1e3*trig2
let vint_trig3_mv = 1e3*trig3
if abs(trig1) > 1e-3 or abs(trig2) > 1e-3 or abs(trig3) > 1e-3
  echo "packet: a trigger is more than 1 mV from VREF"
  set packet_ok = 0
end
let phd_ns = 1e9*(d1f - d1r)
let ein_phd_mv_first = 1e3*e1
let ein_phd_mv_second = 1e3*e2
let settle_mv_first = 1e3*(e1 - ea)
let settle_mv_second = 1e3*(e2 - em)
let held = v(hold_f)[0] > 0.5
if held = 0 and (chopper_state_a <> chopper_state_b or chopper_state_dump1 = chopper_state_dump2)
  echo "packet: the interval is not one chopper cycle"
  set packet_ok = 0
end
if held = 1 and (chopper_state_a + chopper_state_b + chopper_state_dump1 + chopper_state_dump2 > 0)
  echo "packet: the chopper was not held in state 0"
  set packet_ok = 0
end
.endc
