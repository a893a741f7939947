loop: CTIA phase margin by Tian's two-injection return ratio between the core's VOUT and VINT
* ------------------------------------------------------------------------------
* loop.sp : phase margin of the CTIA loop, worst over its states
* ------------------------------------------------------------------------------
* The probe sits between the core's VOUT (OTA output) and VINT (Cint, comparator) pins: a 0 V series source Vz
* and a 0 A shunt source Iz, two .ac runs. Tv = -v(vout)/v(vint) with Vz on, Ti = -(1 + i(Vz))/i(Vz) with Iz on,
* T = (Tv Ti - 1)/(Tv + Ti + 2); on an RC loop with a transconductor this matches the return ratio found by hand
* to 1e-14. Loads: detector 150 fF and pad 15 fF on IN, the core's comparator on VINT (its wiring in the drawn core's extraction). DC path
* in integration (DR-5): a 1 MH inductor from VINT to IN in series with the source that sets VINT, dark current 0
* (its resonance with IN is near 400 Hz; a 1 GH one kicks VINT by 0.1 V in the transient's first step).
* States: Creset off IN (PHI_P high) and on IN (PHI_A and PHI_D high), chopper 0 and 1, VINT near 0.30 V and
* 0.73 V; then INIT with S_R closed (DR-18), set point source at 0, both chopper states. pm_deg is the worst,
* and 0 when a state has VINT more than 5 mV off its set point, T's phase at 10 kHz more than 45 deg from 0 or a
* margin over 180 deg.
* Cross-check (DR-6): a 1 fC step into IN through 1 fF in the worst integration state, Creset off IN; the
* overshoot of VINT gives the margin of a second-order loop, printed beside the .ac margin of that state.
* Cross-check (DR-18): the same 1 fC step in the worst INIT state, detector and pad on IN; there the loop is a
* follower and IN returns to VREF, so the overshoot is read on the charge the OTA takes back through the probe.
.include cells/ctia.spice
.include cells/core.spice

* ==============================================================================
* Supply, bench levels and bias
* ==============================================================================
Vdd    vdd    0      {vdd}
Vrefs  vrefs  0      0.70
Rref   vrefs  vref   100
Cref   vref   0      2p
* threshold tap 0.501 V (code 27) behind a DAC-like 100 kOhm
Vths   vths   0      0.501
Rth    vths   vth    100k
Xbias  vdd 0 vbn vbp vcn vcp bias_ref
Cw_bn  vbn    0      5f
Cw_bp  vbp    vdd    5f
Cw_cn  vcn    0      5f
Cw_cp  vcp    vdd    5f

* ==============================================================================
* Phases and chopper state, through 1 kOhm
* ==============================================================================
Vphps  phps   0      {vdd}
Vphas  phas   0      0
Vphds  phds   0      0
Vinis  inis   0      0
Vchps  chps   0      0
Vchns  chns   0      {vdd}
Rphp   phps   php    1k
Rpha   phas   pha    1k
Rphd   phds   phd    1k
Rini   inis   init   1k
Rchp   chps   chp    1k
Rchn   chns   chn    1k

* ==============================================================================
* Core, probe between VOUT and VINT
* ==============================================================================
Xcore  in vout vint vref vth init php pha phd chp chn comp vbn vbp vcn vcp vdd 0 core
Vz     vint   vout   dc 0 ac 1
Iz     0      vout   dc 0 ac 0
Ccomp  comp   0      5f

* ==============================================================================
* Detector, pad, DC path, step injection
* ==============================================================================
Cdet   in     0      150f
Cpad   in     0      15f
Idet   in     0      0
Lfb    vint   lx     1Meg
Rfb    lx     ly     1e-3
Vset   ly     in     0
Vstep  stp    0      pwl(0 0 100n 0 101n 1)
Cstep  stp    in     1f

* start the operating point near the loop's own, so .op does not settle on a railed solution
.nodeset v(in)=0.70

* The step checks' transients stopped within their first picoseconds with "timestep too
* small" on VREF at ff_cold and ff_hot on the drawn core; a 1 GOhm shunt on every node (for
* the configuration's 1 TOhm) lets them start, and moves the .ac margin by 0.02 deg (ff_hot).
.option rshunt=1e9

.control
op
let vddv = v(vdd)
set vddv = $&vddv
set pmmin = 999
set pmint = 999
set worst_ch = 0
set worst_vs = -0.40
set pminit = 999
set worst_ich = 0
set failures = 0
set dvmax = 0
set ph0max = 0

* ------------------------------------------------------------------------------
* Integration: Creset off IN (0) and on IN (1), chopper 0 and 1, VINT low and high
* ------------------------------------------------------------------------------
foreach k 0 1 2 3 4 5 6 7 8 9
  * k = 4 cre + 2 ch + hi in integration; 8 and 9 are INIT with chopper 0 and 1
  let kk = $k
  set isinit = 0
  set cre = 0
  set ch = 0
  set vs = -0.40
  set st = off
  if kk >= 8
    set isinit = 1
    set st = init
    set vs = 0
    if kk = 9
      set ch = 1
    end
  else
    if kk >= 4
      set cre = 1
      set st = on
    end
    let chv = floor(kk/2) - 2*floor(kk/4)
    if chv = 1
      set ch = 1
    end
    let hiv = kk - 2*floor(kk/2)
    if hiv = 1
      set vs = 0.03
    end
  end
  if $isinit = 1
    set st = init_c{$ch}
  else
    if $vs = 0.03
      set st = {$st}_c{$ch}_hi
    else
      set st = {$st}_c{$ch}_lo
    end
  end

  * phase levels
  if $cre = 1
    alter vphps dc=0
    alter vphas dc=$vddv
    alter vphds dc=$vddv
  else
    alter vphps dc=$vddv
    alter vphas dc=0
    alter vphds dc=0
  end
  if $isinit = 1
    alter vinis dc=$vddv
  else
    alter vinis dc=0
  end
  if $ch = 1
    alter vchps dc=$vddv
    alter vchns dc=0
  else
    alter vchps dc=0
    alter vchns dc=$vddv
  end
  alter vset dc=$vs

  * operating point of the state: VINT at its set point, VREF + Vset, as in the noise bench
  op
  let vint_v = v(vint)
  let vin_mv = (v(in) - v(vref))*1e3
  let dvint = abs(v(vint) - v(vref) - $vs)
  if dvint > 5e-3
    set failures = 1
    echo "state $st: VINT off its set point"
  end
  if dvint > $dvmax
    set dvmax = $&dvint
  end
  set p0 = $curplot

  * run 1: voltage injection
  alter vz acmag=1
  alter iz acmag=0
  ac dec 40 10k 10g
  let tv = -v(vout)/v(vint)
  set p1 = $curplot

  * run 2: current injection
  alter vz acmag=0
  alter iz acmag=1
  ac dec 40 10k 10g
  let ti = -(1 + i(vz))/i(vz)
  let tvv = {$p1}.tv
  let t = (tvv*ti - 1)/(tvv + ti + 2)
  let tdb = db(t)
  let tph = cph(t)*180/pi
  let npt = length(tdb)
  let t0 = tdb[0]
  let t1 = tdb[npt-1]
  let pm = 0
  let fcm = 0
  if t0 > 0 and t1 < 0
    meas ac fc when tdb=0 fall=1
    meas ac phc find tph at=fc
    let pm = 180 + phc
    let fcm = fc/1e6
  else
    set failures = 1
    echo "state $st: no unity-gain crossing in 10 kHz to 10 GHz"
  end
  * negative feedback: T real and positive at 10 kHz, so its phase there lies near 0 and the margin
  * below 180 deg (swapped OTA inputs read about 270 deg)
  let ph0 = tph[0]
  if abs(ph0) > 45 or pm > 180
    set failures = 1
    echo "state $st: T's phase at 10 kHz $&ph0 deg, margin $&pm deg: not negative feedback"
  end
  let aph0 = abs(ph0)
  if aph0 > $ph0max
    set ph0max = $&aph0
  end
  let a0 = t0
  let vint_v = {$p0}.vint_v
  let vin_mv = {$p0}.vin_mv
  echo "state $st: chopper $ch, Creset on IN $cre, INIT $isinit, VINT at $&vint_v V, V(IN) - VREF $&vin_mv mV, T(10 kHz) $&a0 dB"
  echo "pm_$st = $&pm"
  echo "fc_mhz_$st = $&fcm"
  if pm < $pmmin
    set pmmin = $&pm
  end
  if $isinit = 0
    if $cre = 0
      if pm < $pmint
        set pmint = $&pm
        set worst_ch = $ch
        set worst_vs = $vs
      end
    end
  else
    if pm < $pminit
      set pminit = $&pm
      set worst_ich = $ch
    end
  end
end
alter vz acmag=0
alter iz acmag=0

* ------------------------------------------------------------------------------
* Cross-check: 1 fC into IN through 1 fF, worst integration state with Creset off IN
* ------------------------------------------------------------------------------
alter vphps dc=$vddv
alter vphas dc=0
alter vphds dc=0
alter vinis dc=0
if $worst_ch = 1
  alter vchps dc=$vddv
  alter vchns dc=0
else
  alter vchps dc=0
  alter vchns dc=$vddv
end
alter vset dc=$worst_vs
tran 0.1n 600n 0 0.1n
meas tran vpre  avg v(vint) from=80n  to=99n
meas tran vfin  avg v(vint) from=500n to=600n
meas tran vpk   min v(vint) from=101n to=500n
let step_mv = (vfin - vpre)*1e3
let os = (vpk - vfin)/(vfin - vpre)
let overshoot_pct = 100*abs(os)
* second-order loop: damping from the overshoot, margin from the damping
let lo = ln(max(abs(os), 1e-6))
let zeta = -lo/sqrt(pi^2 + lo^2)
let pm_step_deg = 180/pi*atan(2*zeta/sqrt(sqrt(1 + 4*zeta^4) - 2*zeta^2))
let pm_ac_same = $pmint
echo "step state: chopper $worst_ch, set point VREF + $worst_vs V"
print step_mv
print overshoot_pct
print pm_step_deg
print pm_ac_same

* ------------------------------------------------------------------------------
* Cross-check (DR-18): 1 fC into IN through 1 fF in the worst INIT state
* ------------------------------------------------------------------------------
* S_R closed makes the CTIA a follower of VREF: V(IN) and VINT return to where
* they started, so their own overshoot is not defined. The charge the OTA takes
* back through VOUT, the integral of the probe's current, is the loop's step
* response T/(1 + T) to the charge step; its overshoot gives the margin. VINT's
* undershoot over its peak is the same ratio for a step with no edge.
alter vinis dc=$vddv
if $worst_ich = 1
  alter vchps dc=$vddv
  alter vchns dc=0
else
  alter vchps dc=0
  alter vchns dc=$vddv
end
alter vset dc=0
* S_R closes the loop in INIT, so the DC path's 1 MH inductor only closes a second loop through
* S_R; with it in place this transient stopped in its first femtoseconds ("timestep too small" on
* VREF) at ss_hot and ff_cold. The path is opened by its 1 GOhm resistor for this step alone.
alter rfb = 1e9
tran 0.1n 600n 0 0.1n
* a meas that cannot run keeps the value set here
let ipre = 1e99
let vinpre = 1e99
let vinpk = 1e99
let vipre = 1e99
let vipk = 1e99
let vimin = 1e99
let qpre = 1e99
let qfin = 1e99
let qpk = 1e99
* the probe's standing current (leakage into IN and VINT, about 20 pA at tt) taken off first
meas tran ipre   avg i(vz)   from=80n  to=99n
let qota = integ(i(vz) - ipre)*1e15
meas tran vinpre avg v(in)   from=80n  to=99n
meas tran vinpk  max v(in)   from=100n to=500n
meas tran vipre  avg v(vint) from=80n  to=99n
meas tran vipk   max v(vint) from=100n to=500n
meas tran vimin  min v(vint) from=101n to=500n
meas tran qpre   avg qota    from=80n  to=99n
meas tran qfin   avg qota    from=500n to=600n
meas tran qpk    max qota    from=101n to=500n
let mfail = 0
foreach mv ipre vinpre vinpk vipre vipk vimin qpre qfin qpk
  if $mv > 1e90
    let mfail = 1
  end
end
let step_init_mv = (vinpk - vinpre)*1e3
let q_init_fc = qfin - qpre
* a meas outside its window reads 0: the charge and its peak must be near 1 fC
if q_init_fc < 0.9 or q_init_fc > 1.1 or qpk - qpre < 0.9
  let mfail = 1
end
let osi = (qpk - qfin)/(qfin - qpre)
let undershoot_vint_pct = 100*(vipre - vimin)/(vipk - vipre)
let overshoot_init_pct = 100*osi
if osi <= 0
  * at or past critical damping: the formula's floor, about 76 deg, is a lower bound
  let overshoot_init_pct = 0
  echo "INIT step: no overshoot, the loop is overdamped and not second-order-like"
end
let loi = ln(max(osi, 1e-6))
let zetai = -loi/sqrt(pi^2 + loi^2)
let pm_step_init_deg = 180/pi*atan(2*zetai/sqrt(sqrt(1 + 4*zetai^4) - 2*zetai^2))
if mfail > 0
  let pm_step_init_deg = 0
  echo "INIT step: a measurement failed"
end
let pm_ac_init_deg = $pminit
echo "INIT step state: chopper $worst_ich, set point source at 0"
print step_init_mv
print q_init_fc
print undershoot_vint_pct
print overshoot_init_pct
print pm_step_init_deg
print pm_ac_init_deg

let vint_err_mv = $dvmax*1e3
let t_phase_10k_deg = $ph0max
print vint_err_mv t_phase_10k_deg
let pm_deg = $pmmin
if $failures > 0
  let pm_deg = 0
end
print pm_deg
.endc
.end
