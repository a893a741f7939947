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
* INIT and the oneshot's trigger, 2 ns edges through 1 kOhm
* ==============================================================================
* both waveforms are set in the control section
Vinit  inits  0      pwl(0 {vdd} 1 {vdd})
Rinit  inits  init   1k
Vtrig  trigs  0      pwl(0 0 1 0)
Rtrig  trigs  trig   1k

* ==============================================================================
* Blocks, as in the pixel
* ==============================================================================
Xbias  vdd 0 vbn vbp vcn vcp bias_ref
Xdac   vref vspan c0 c1 c2 c3 c4 c5 vth vdd 0 dac6
Xcore  in vout vint vref vth init php pha phd chp chn comp vbn vbp vcn vcp vdd 0 core
Xos    trig init pulse php pha phd chpo chno vbn vbp vdd 0 oneshot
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
* does not reach (seeds 10, 12 and 17 of the packet bench at ss_cold failed there). The
* one-shot's other bistables get nodesets too: on the drawn core seed 9 at ss_cold failed
* the .ac's operating point without them. The .ac runs with INIT low, where the only DC
* state is a started frame waiting for COMP (M, FS and RDY high, D low): with FS at its
* INIT state the frame-start dump has no DC solution but a balance point, which seeds 20
* and 25 at ss_cold did not find after the one-shot's trip moved (all four drive levels).
* The transient starts in INIT, which clears M and FS whatever the guess.
.ic v(xos.d)=0
.nodeset v(xos.d)=0 v(xos.q)=0 v(xos.fs)={vdd} v(xos.m)={vdd} v(xos.rdy)={vdd}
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
* rshunt and chgtol, 60 seeds at ss_cold and ff_hot ran without it (one failed in the
* .ac's operating point, which the latch nodesets above mend).
.save v(vint) v(in) v(vref) v(vth) v(php) v(pha) v(phd) v(chp) v(vdd) i(vhold) v(hold_f)

.control
let vdd_v = @vdd[dc]
set vdd_s = "$&vdd_v"
let tinit = 0.3e-6
set tinit_s = "$&tinit"
let tinit_e = tinit + 2e-9
set tinit_e_s = "$&tinit_e"
let tp1 = tinit + 0.6e-6
set tp1_s = "$&tp1"
let iin = @idet[dc]
set iin_s = "$&iin"
let cother = @cdet[capacitance] + @cpad[capacitance]
set cother_s = "$&cother"
set packet_ok = 1

* ----- Cint between this core's VINT and IN pins, with S_R open ----------------
alter rdrv = 1e-3
alter rhold = 1e-3
alter @vinit[pwl] = [ 0 0 1 0 ]
* The .ac's operating point holds the OTA's output at VINT's drive with its inputs equal. At
* 0.50 V, 26 mV above VTH at code 32, some seeds found COMP high and so no DC state (a dump
* without end), 9 of 60 at ss_cold and ss_hot with the mirror chopper and 3 of 30 at ss_cold
* after the one-shot's trip moved; 0.55 V keeps COMP low, and those three and seeds 20 and 25
* converged there at once, with the same packet as at 0.50 V to 5 digits. In the next CI run
* 5 of 150 other runs failed at 0.55 V and converged at a later level: the drive steps through
* four levels until one converges (if none does, the run gives no packet), but ngspice's error
* line from the failed level still marks the run failed (listed under the packet spread).
set cint_s = 0
foreach vd 0.55 0.60 0.50 0.45
  if $cint_s = 0
    alter vdrv dc=$vd
    ac lin 1 1meg 1meg
    * a failed .ac leaves no i(vhold): the second let fails and cint_ff stays 0
    let cint_ff = 0
    let cint_ff = real(abs(imag(i(vhold))))/(2*pi*1e6)*1e15
    set cint_s = "$&cint_ff"
    if $cint_s > 0
      echo "Cint by .ac with VINT held at $vd V"
      destroy
    end
  end
end
if $cint_s = 0
  echo "packet: no operating point for the Cint .ac at any drive level"
  set packet_ok = 0
  set cint_s = 50
end
alter rdrv = 1e12
alter rhold = 1e12
alter @vinit[pwl] = [ 0 $vdd_s $tinit_s $vdd_s $tinit_e_s 0 ]

* ----- first pass: the frame-start dump's VINT step and the ramp after it ------
tran 5n $tp1_s
let vh = $vdd_s/2
meas tran fs_pf when v(php)=$&vh fall=1
meas tran fs_af when v(pha)=$&vh fall=1
let ts0 = $tinit_s - 10e-9
let ts1 = fs_af + 100e-9
let ts2 = $tp1_s - 1e-9
meas tran fs_v0 find v(vint) at=$&fs_pf
meas tran fs_v1 find v(vint) at=$&fs_af
meas tran fs_s1 find v(vint) at=$&ts1
meas tran fs_s2 find v(vint) at=$&ts2
meas tran fs_ref find v(vref) at=$&ts2
meas tran fs_in0 find v(in) at=$&ts0
meas tran fs_in1 find v(in) at=$&ts2
let slope = (fs_s2 - fs_s1)/(ts2 - ts1)
* VINT's fall in the dump, up to the toggle on PHI_A's fall
let dv_dump = fs_v0 - fs_v1 + slope*(fs_af - fs_pf)
* VINT's jump after PHI_A's fall: a chopper part, which changes sign with the
* toggle, from V(IN)'s shift between states 0 and 1 times the noise gain, and the rest
let dv_jump = fs_s1 - fs_v1 - slope*(ts1 - fs_af)
let dv_chop = (1 + $cother_s/($cint_s*1e-15))*(fs_in1 - fs_in0)
let dv_rest = dv_jump - dv_chop
* each trigger where VINT's ramp reaches VREF: dump 1 toggles to state 0, dump 2 to 1
let t1 = ts2 + (fs_ref - fs_s2)/slope
let t2 = t1 + (dv_dump - dv_rest + dv_chop)/slope
let t3 = t2 + (dv_dump - dv_rest - dv_chop)/slope
if ts2 - ts1 < 50e-9 or slope <= 0 or dv_dump <= 0 or t1 < ts2 + 50e-9
  echo "packet: frame-start dump or the ramp after it not found"
  set packet_ok = 0
  let t1 = 2e-6
  let t2 = 3e-6
  let t3 = 4e-6
end
let slope_v_us = slope*1e-6
let dv_dump_mv = dv_dump*1e3
set slope_s = "$&slope_v_us"
set dv_dump_s = "$&dv_dump_mv"
let p1 = t1 + 2e-9
let p2 = t1 + 30e-9
let p3 = t1 + 32e-9
let p4 = t2 + 2e-9
let p5 = t2 + 30e-9
let p6 = t2 + 32e-9
let tstop = t3 + 1e-9
let ta = t1 - 50e-9
let tm = t2 - 50e-9
let tb = t3 - 50e-9
set t1_s = "$&t1"
set t2_s = "$&t2"
set t3_s = "$&t3"
set p1_s = "$&p1"
set p2_s = "$&p2"
set p3_s = "$&p3"
set p4_s = "$&p4"
set p5_s = "$&p5"
set p6_s = "$&p6"
set tstop_s = "$&tstop"
set ta_s = "$&ta"
set tm_s = "$&tm"
set tb_s = "$&tb"
destroy

* ----- second pass: frame start and two counted dumps, one chopper cycle -------
alter @vtrig[pwl] = [ 0 0 $t1_s 0 $p1_s $vdd_s $p2_s $vdd_s $p3_s 0 $t2_s 0 $p4_s $vdd_s $p5_s $vdd_s $p6_s 0 ]
tran 5n $tstop_s
let vh = $vdd_s/2
let ta = $ta_s
let tm = $tm_s
let tb = $tb_s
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
meas tran phdmax max v(phd) from=$tb_s to=$tstop_s
if d1r < ta or d1f > tm or d2r < tm or d2f > tb or phdmax > vh
  echo "packet: dumps 1 and 2 not inside the interval"
  set packet_ok = 0
end

* ----- charge balance at IN over the interval -----------------------------------
let cint = $cint_s*1e-15
let iin = $iin_s
let cother = $cother_s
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
