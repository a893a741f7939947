oneshot: dump timing, phases, frame start, chopper toggle and INIT cases
* ------------------------------------------------------------------------------
* oneshot.sp : dump width, phase gaps, re-arm, frame start, chopper, INIT cases
* ------------------------------------------------------------------------------
* Biased from bias_ref. COMP and INIT come through 10 kOhm with 2 ns edges; the
* phases carry 20 fF of switch gates, CHP and CHN 10 fF of chopper gates, PULSE 5 fF
* of counter input. The one-shot has its own supply, so its current is read apart.
*   1.0 us   INIT falls: frame-start dump; arm_delay_ns = INIT's fall to ARM's rise
*            (both at VDD/2), fs_delay_ns = INIT's fall to that dump's PHI_P fall
*   2.0 us   COMP high for 50 ns: one counted dump; dump_ns = PHI_A high time,
*            width_ns = PHI_D high time, gap_ns = smallest of the four gaps
*   3.0 us   COMP held high to 6.0 us: re-firing; tpmin_ns = PHI_P high time between
*            the first two dumps, max_rate_mhz from the count of PHI_D rises
*   7.0 us   four INIT cases 2.5 us apart: INIT rises 0, 50, 100, 149 ns after PHI_P
*            falls and stays high 1.2 us; overlaps = count of instants where PHI_P is
*            above VDD/2 with PHI_A or PHI_D; runt = cases in which PHI_D was cut short
* frame_pulse counts the five frame-start dumps in which PULSE rose. chop_errors counts
* the dumps after which CHP did not toggle (or was not low with INIT high), the
* INIT windows in which CHP was not low, and samples where CHN was not CHP's complement.
* chop_toggles (CHP edges) falls short of chop_dumps by the INIT cases entered in state 0.
* p_1na_uw: standing current plus the charge per dump at 100.5 kHz (1 nA at code 27).

* ==============================================================================
* Supplies and bias
* ==============================================================================
Vdd   vdd   0     {vdd}
* the one-shot's own supply
Vddo  vddo  0     {vdd}
Xb    vdd   0     vbn   vbp   vcn   vcp   bias_ref
* the rest of the pixel's load on the bias lines
Cbn   vbn   0     20f
Cbp   vbp   vdd   20f

* ==============================================================================
* Stimulus
* ==============================================================================
* latency from COMP at VDD/2 to PHI_P's fall, from a first run (lat_ns, printed)
.param lat = 2n
.param t0 = 7u t1 = 9.5u t2 = 12u t3 = 14.5u
.param o0 = {lat} o1 = {lat+50n} o2 = {lat+100n} o3 = {lat+149n}
Vcs   cs    0     pwl(0 0 2u 0 2.002u {vdd} 2.05u {vdd} 2.052u 0 3u 0 3.002u {vdd} 6u {vdd}
+                     6.002u 0 {t0} 0 {t0+2n} {vdd} {t0+50n} {vdd} {t0+52n} 0
+                     {t1} 0 {t1+2n} {vdd} {t1+50n} {vdd} {t1+52n} 0
+                     {t2} 0 {t2+2n} {vdd} {t2+50n} {vdd} {t2+52n} 0
+                     {t3} 0 {t3+2n} {vdd} {t3+50n} {vdd} {t3+52n} 0)
Rcs   cs    comp  10k
Vis   is    0     pwl(0 {vdd} 1u {vdd} 1.002u 0
+                     {t0+1n+o0} 0 {t0+3n+o0} {vdd} {t0+1.2u} {vdd} {t0+1.202u} 0
+                     {t1+1n+o1} 0 {t1+3n+o1} {vdd} {t1+1.2u} {vdd} {t1+1.202u} 0
+                     {t2+1n+o2} 0 {t2+3n+o2} {vdd} {t2+1.2u} {vdd} {t2+1.202u} 0
+                     {t3+1n+o3} 0 {t3+3n+o3} {vdd} {t3+1.2u} {vdd} {t3+1.202u} 0)
Ris   is    init  10k

* ==============================================================================
* Loads
* ==============================================================================
Ccomp comp  0     3f
Cp    php   0     20f
Ca    pha   0     20f
Cd    phd   0     20f
Cchp  chp   0     10f
Cchn  chn   0     10f
Cu    pulse 0     5f

Xos   comp  init  pulse php   pha   phd   chp   chn   vbn   vbp   vddo  0     oneshot

* trtol=1: at the default, PSP runs stopped on VBN (timestep too small) at some corners
.option trtol=1

.save v(vdd) v(comp) v(init) v(xos.arm) v(pulse) v(php) v(pha) v(phd) v(chp) v(chn) i(Vddo)
.control
tran 0.5n 17u
let vh = 0.5*v(vdd)[0]
let np = length(time)
let tm = time[1,np-1]
let late = tm gt 0.5u

* --- frame start after the first INIT
meas tran tif   when v(init)=vh fall=1
meas tran tarm  when v(xos.arm)=vh rise=1
meas tran tfp   when v(php)=vh fall=1 td=1.0u
let arm_delay_ns = (tarm - tif)*1e9
let fs_delay_ns = (tfp - tif)*1e9

* --- one counted dump
meas tran tcm  when v(comp)=vh rise=1 td=1.9u
meas tran tpf  when v(php)=vh fall=1 td=1.9u
meas tran tar  when v(pha)=vh rise=1 td=1.9u
meas tran tdr  when v(phd)=vh rise=1 td=1.9u
meas tran tdf  when v(phd)=vh fall=1 td=1.9u
meas tran taf  when v(pha)=vh fall=1 td=1.9u
meas tran tpr  when v(php)=vh rise=1 td=1.9u
meas tran upr  when v(pulse)=vh rise=1 td=1.9u
meas tran upf  when v(pulse)=vh fall=1 td=1.9u
let lat_ns   = (tpf - tcm)*1e9
let dump_ns  = (taf - tar)*1e9
let width_ns = (tdf - tdr)*1e9
let g1 = (tar - tpf)*1e9
let g2 = (tdr - tar)*1e9
let g3 = (taf - tdf)*1e9
let g4 = (tpr - taf)*1e9
let gap_ns = min(min(g1, g2), min(g3, g4))
let pulse_ns = (upf - upr)*1e9
print lat_ns g1 g2 g3 g4 pulse_ns

* --- edges counted on the sampled waveforms
let hp = v(php) gt vh
let ha = v(pha) gt vh
let hd = v(phd) gt vh
let hc = v(chp) gt vh
let hu = v(pulse) gt vh
let a_rise = (ha[1,np-1] - ha[0,np-2]) gt 0.5
let a_fall = (ha[0,np-2] - ha[1,np-1]) gt 0.5
let d_rise = (hd[1,np-1] - hd[0,np-2]) gt 0.5
let u_rise = (hu[1,np-1] - hu[0,np-2]) gt 0.5
let c_edge = abs(hc[1,np-1] - hc[0,np-2]) gt 0.5

* --- re-firing with COMP held high
meas tran tb1  when v(php)=vh rise=1 td=3.0u
meas tran tb2  when v(php)=vh fall=1 td=$&tb1
let tpmin_ns = (tb2 - tb1)*1e9
let refire = d_rise * (tm gt 3.0u) * (tm lt 6.0u)
let n = floor(mean(refire)*length(refire) + 0.5)
meas tran tfirst when v(phd)=vh rise=1 td=3.0u
meas tran tlast  when v(phd)=vh rise=$&n td=3.0u
let max_rate_mhz = (n - 1)/(tlast - tfirst)*1e-6
print n

* --- frame-start dumps: one in each window after INIT falls, PULSE low in it
let fsw = vector(5)
let fsw[0] = 1.0u
let fsw[1] = 8.2u
let fsw[2] = 10.7u
let fsw[3] = 13.2u
let fsw[4] = 15.7u
let frame_pulse = 0
let frame_dumps = 0
let k = 0
while k lt 5
  let win = (tm gt fsw[k]) * (tm lt fsw[k] + 0.9u)
  let na = floor(mean(a_rise*win)*length(win) + 0.5)
  let nu = floor(mean(u_rise*win)*length(win) + 0.5)
  let frame_dumps = frame_dumps + (na eq 1)
  let frame_pulse = frame_pulse + (nu gt 0)
  let k = k + 1
end

* --- INIT cases
let ov = (hp * ((ha + hd) gt 0.5))
let ov_rise = (ov[1,np-1] - ov[0,np-2]) gt 0.5
let overlaps = floor(mean(ov_rise)*length(ov_rise) + 0.5) + ov[0]
let runt = 0
let pulse_runt = 0
let tcase = vector(4)
let tcase[0] = 6.9u
let tcase[1] = 9.4u
let tcase[2] = 11.9u
let tcase[3] = 14.4u
let k = 0
while k lt 4
  let tt0 = tcase[k]
  meas tran a when v(php)=vh fall=1 td=$&tt0
  meas tran c when v(init)=vh rise=1 td=$&tt0
  meas tran b when v(phd)=vh rise=1 td=$&tt0
  meas tran e when v(phd)=vh fall=1 td=$&tt0
  meas tran f when v(pulse)=vh fall=1 td=$&tt0
  meas tran g when v(pulse)=vh rise=1 td=$&tt0
  let into_ns = (c - a)*1e9
  let wk = (e - b)*1e9
  let uk = (f - g)*1e9
  let runt = runt + (((c lt a) + (e lt b) + (wk lt 0.9*width_ns)) gt 0)
  let pulse_runt = pulse_runt + (((f lt g) + (uk lt 0.9*pulse_ns)) gt 0)
  echo "init case $&k: into_ns = $&into_ns phi_d_ns = $&wk pulse_ns = $&uk"
  let k = k + 1
end

* --- chopper: toggles once per dump, low in INIT, CHN the complement
let chop_dumps = floor(mean(a_fall*late)*length(late) + 0.5)
let chop_toggles = floor(mean(c_edge*late)*length(late) + 0.5)
let chop_errors = 0
let k = 1
while k le chop_dumps
  meas tran tp when v(php)=vh fall=$&k td=0.5u
  meas tran ta when v(pha)=vh fall=$&k td=0.5u
  let tb = tp - 1n
  let tq = ta + 20n
  meas tran sb find v(chp) at=$&tb
  meas tran sa find v(chp) at=$&tq
  meas tran na find v(chn) at=$&tq
  meas tran ia find v(init) at=$&tq
  let want = (1 - (sb gt vh)) * (ia lt vh)
  let chop_errors = chop_errors + ((sa gt vh) ne want)
  let chop_errors = chop_errors + (abs(sa + na - v(vdd)[0]) gt 0.1*v(vdd)[0])
  let k = k + 1
end
let tiw = vector(5)
let tiw[0] = 0.95u
let tiw[1] = 8.15u
let tiw[2] = 10.65u
let tiw[3] = 13.15u
let tiw[4] = 15.65u
let k = 0
while k lt 5
  let tw = tiw[k]
  meas tran si find v(chp) at=$&tw
  meas tran ni find v(chn) at=$&tw
  let chop_errors = chop_errors + (((si gt 0.1*v(vdd)[0]) + (ni lt 0.9*v(vdd)[0])) gt 0)
  let k = k + 1
end

* --- supply: standing current and charge per dump
meas tran iq   avg  i(Vddo) from=1.7u to=1.95u
meas tran qd   integ i(Vddo) from=1.95u to=2.8u
let q_dump_fc = abs(qd - iq*0.85e-6)*1e15
let i_idle_na = abs(iq)*1e9
let p_1na_uw  = v(vdd)[0]*(abs(iq) + q_dump_fc*1e-15*100.5e3)*1e6

print arm_delay_ns
print fs_delay_ns
print dump_ns
print width_ns
print gap_ns
print tpmin_ns
print max_rate_mhz
print frame_pulse
print frame_dumps
print chop_toggles
print chop_dumps
print chop_errors
print overlaps
print runt
print pulse_runt
print i_idle_na
print q_dump_fc
print p_1na_uw
.endc
.end
