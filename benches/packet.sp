packet: charge removed per reset at code 32, found at the core's pins
* ------------------------------------------------------------------------------
* packet.sp : charge packet over one chopper cycle at code 32
* ------------------------------------------------------------------------------
* bias_ref, dac6, core and oneshot as in the pixel, detector and pad on IN. The bench
* drives the oneshot's COMP input (30 ns pulses, one dump each) at the 10 nA rate; the
* core's own COMP pin keeps its load. Counted dumps 2 and 3 make one chopper cycle
* (states 0 and 1, after the frame-start dump and dump 1). Over the interval from
* 50 ns before dump 2's trigger to 50 ns before dump 4's, charge balance at IN gives
*   2 q = (I + Idark) dt + C_o dV(IN) + Cint (dV(IN) - dV(VINT))
* with C_o the detector and pad. q_first_fc and q_second_fc are the cycle's two dumps. Cint is the capacitance between this core's VINT and
* IN pins, by .ac with VINT driven and IN held by bench-only 1 mOhm paths (open,
* 1 TOhm, in the transient), so each mismatch seed uses its own Cint.
.include cells/ctia.spice
.include cells/core.spice

.param code = 32
.param idet = 10n
.param idark = 50p
.param tinit = 1u
.param tper = 1.12u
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
* INIT and the oneshot's trigger (2 ns edges through 1 kOhm)
* ==============================================================================
.param ts = 'tinit + 0.1u'
Vinit  inits  0      pwl(0 {vdd} {tinit} {vdd} {tinit+2n} 0)
Rinit  inits  init   1k
Vtrig  trigs  0      pwl(0 0
+ {ts+1*tper} 0 {ts+1*tper+2n} {vdd} {ts+1*tper+30n} {vdd} {ts+1*tper+32n} 0
+ {ts+2*tper} 0 {ts+2*tper+2n} {vdd} {ts+2*tper+30n} {vdd} {ts+2*tper+32n} 0
+ {ts+3*tper} 0 {ts+3*tper+2n} {vdd} {ts+3*tper+30n} {vdd} {ts+3*tper+32n} 0
+ {ts+4*tper} 0 {ts+4*tper+2n} {vdd} {ts+4*tper+30n} {vdd} {ts+4*tper+32n} 0)
Rtrig  trigs  trig   1k

* ==============================================================================
* Blocks, as in the pixel
* ==============================================================================
Xbias  vdd 0 vbn vbp vcn vcp bias_ref
Xdac   vref vspan c0 c1 c2 c3 c4 c5 vth vdd 0 dac6
Xcore  in vout vint vref vth init php pha phd chp chn comp vbn vbp vcn vcp vdd 0 core
Xos    trig init pulse php pha phd chp chn vbn vbp vdd 0 oneshot
* VOUT joined to VINT, as in the pixel
Vj     vout   vint   0
* wire-load estimates as in the pixel; oneshot input on the core's COMP
Ccomp  comp   0      4f
Cw_int vint   0      2f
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
Cdet   in     0      150f
Cpad   in     0      15f
Idet   in     0      {idet+idark}

* ==============================================================================
* Bench-only paths for the Cint measurement (1 TOhm in the transient)
* ==============================================================================
Vdrv   drv    0      dc 0.5 ac 1
Rdrv   drv    vint   1e12
Vhold  hold   0      0.70
Rhold  hold   in     1e12

.save v(vint) v(in) v(vref) v(vth) v(php) v(phd) v(chp) v(trig) v(vdd) i(vhold)

.control
* ----- Cint between this core's VINT and IN pins -------------------------------
alter rdrv = 1e-3
alter rhold = 1e-3
ac lin 1 1meg 1meg
let cint = abs(imag(i(vhold)))/(2*pi*1e6)
let cint_ff = real(cint)*1e15
set cint_v = "$&cint_ff"
destroy
alter rdrv = 1e12
alter rhold = 1e12

* ----- transient ---------------------------------------------------------------
tran 1n 6.3u
let vh = v(vdd)[0]/2
let ta = 1e-6 + 0.1e-6 + 2*1.12e-6 - 50e-9
let tb = 1e-6 + 0.1e-6 + 4*1.12e-6 - 50e-9
let via = -1
let vib = -1
meas tran via find v(vint) at=$&ta
meas tran vib find v(vint) at=$&tb
meas tran vna find v(in) at=$&ta
meas tran vnb find v(in) at=$&tb
meas tran chpa find v(chp) at=$&ta
meas tran chpb find v(chp) at=$&tb
let tm = ta + 1.12e-6
meas tran vim find v(vint) at=$&tm
meas tran vnm find v(in) at=$&tm
let nphd = 0
meas tran nphd when v(phd)=$&vh rise=5
let vthv = v(vref) - v(vth)
meas tran vth_v find vthv when v(php)=$&vh fall=3
let cint_ff = $cint_v
let cin_other = 165e-15
let idt = (50e-12 + 10e-9)*(tb - ta)
let q2 = idt + cin_other*(vnb - vna) + cint_ff*1e-15*((vnb - vna) - (vib - via))
let q_fc = q2/2*1e15
let qa = (50e-12 + 10e-9)*(tm - ta) + cin_other*(vnm - vna) + cint_ff*1e-15*((vnm - vna) - (vim - via))
let q_first_fc = qa*1e15
let q_second_fc = (q2 - qa)*1e15
let q_ideal_fc = cint_ff*vth_v
let vint_a_mv = via*1e3
let vint_b_mv = vib*1e3
let vth_mv = vth_v*1e3
let chopper_state_a = chpa > vh
let chopper_state_b = chpb > vh
print cint_ff vth_mv vint_a_mv vint_b_mv chopper_state_a chopper_state_b
print q_first_fc q_second_fc q_ideal_fc
if nphd <= 0 or chopper_state_a <> chopper_state_b
  echo "packet: the frame-start dump and four dumps, or the chopper cycle, not found"
else
  print q_fc
end
.endc
.end
