startup: reference start-up time after the supply reaches 1.08 V
* ------------------------------------------------------------------------------
* startup.sp : bias_ref start-up from a supply ramp
* ------------------------------------------------------------------------------
* Supply ramps from 0 to {vdd} in {ramp} (1 us or 100 us); tran with uic, every node of the timed reference at 0.
* The reference current is the VBN copy in a unit NMOS held at 0.6 V. t_us: from VDD crossing 1.08 V to the copy
* entering, and staying in, 2 % of its final value (DR-9), and the final value must lie within 2 % of the running
* current. irun_ua, the running current, is the copy of a third bias_ref on a steady supply, whose lines alone carry
* the .nodeset of the running state: ngspice takes .nodeset values as the initial voltages of tran uic, so a
* .nodeset on the timed reference's lines would start it seeded rather than from zero. iref_ua: the final copy.
* The supply sensitivity is the bias_ref bench's (DR-9). The lines carry the pixel's load (10 unit gates on VBN and VBP,
* 5 cascode gates on VCN and VCP).
* t_zero_us: a second bias_ref on the same supply has its lines held at the zero-current state (VBN and VCN at VSS,
* VBP and VCP at VDD) by bench switches until 1 us after the ramp's end, which stands for a zero state that leakage
* alone would leave only after milliseconds; t_zero_us runs from the release to its reference copy entering, and
* staying in, 2 % of the first copy's final current. Without a working start-up leg the ramp's own displacement
* currents can start the multiplier (7 us at tt in a trial with the leg cut), so the ramp case alone cannot show it.

* 0 V in the operating point and at the start of the transient; the ramp follows
Vdd   vdd 0 pwl(0 0 {ramp} {vdd})
Xb    vdd 0 vbn vbp vcn vcp bias_ref

* ==============================================================================
* Reference copy
* ==============================================================================
Vm    dm 0 0.6
XMm   dm vbn 0 0 sg13_lv_nmos w=1u l=2u

* ==============================================================================
* Pixel loads on the bias lines
* ==============================================================================
XLn1  vdd vbn 0 0 sg13_lv_nmos w=1u l=2u
XLn2  vdd vbn 0 0 sg13_lv_nmos w=1u l=2u
XLn3  vdd vbn 0 0 sg13_lv_nmos w=1u l=2u
XLn4  vdd vbn 0 0 sg13_lv_nmos w=1u l=2u
XLn5  vdd vbn 0 0 sg13_lv_nmos w=1u l=2u
XLn6  vdd vbn 0 0 sg13_lv_nmos w=1u l=2u
XLn7  vdd vbn 0 0 sg13_lv_nmos w=1u l=2u
XLn8  vdd vbn 0 0 sg13_lv_nmos w=1u l=2u
XLn9  vdd vbn 0 0 sg13_lv_nmos w=1u l=2u
XLn10 vdd vbn 0 0 sg13_lv_nmos w=1u l=2u
XLp1  0 vbp vdd vdd sg13_lv_pmos w=2u l=2u
XLp2  0 vbp vdd vdd sg13_lv_pmos w=2u l=2u
XLp3  0 vbp vdd vdd sg13_lv_pmos w=2u l=2u
XLp4  0 vbp vdd vdd sg13_lv_pmos w=2u l=2u
XLp5  0 vbp vdd vdd sg13_lv_pmos w=2u l=2u
XLp6  0 vbp vdd vdd sg13_lv_pmos w=2u l=2u
XLp7  0 vbp vdd vdd sg13_lv_pmos w=2u l=2u
XLp8  0 vbp vdd vdd sg13_lv_pmos w=2u l=2u
XLp9  0 vbp vdd vdd sg13_lv_pmos w=2u l=2u
XLp10 0 vbp vdd vdd sg13_lv_pmos w=2u l=2u
Ccn   vcn 0 25f
Ccp   vcp vdd 25f

* ==============================================================================
* Second bias_ref, released from the zero state
* ==============================================================================
.param trel = {ramp + 1u}
Xz    vdd 0 vbnz vbpz vcnz vcpz bias_ref
Vmz   dmz 0 0.6
XMmz  dmz vbnz 0 0 sg13_lv_nmos w=1u l=2u
Vhz   hz  0 pwl(0 1 {trel} 1 {trel+2n} 0)
.model swz sw vt=0.5 vh=0.1 ron=10 roff=1e12
Sbn   vbnz 0   hz 0 swz
Scn   vcnz 0   hz 0 swz
Sbp   vbpz vdd hz 0 swz
Scp   vcpz vdd hz 0 swz

* ==============================================================================
* Third bias_ref, on a steady supply, for the running current alone
* ==============================================================================
* Its lines are seeded near the bias_ref bench's values at the five corners, so that the operating point is the
* running one and never the zero state, which a multiplier with a broken start-up leg also has. Only these four
* nets carry the .nodeset; the timed reference (Xb) and the released one (Xz) have none.
Vr    vddr 0 dc {vdd}
Xr    vddr 0 vbnr vbpr vcnr vcpr bias_ref
Vmr   dmr 0 0.6
XMmr  dmr vbnr 0 0 sg13_lv_nmos w=1u l=2u
.nodeset v(vbnr)=0.29 v(vbpr)={vdd-0.43} v(vcnr)=0.6 v(vcpr)={vdd-0.7}

.save v(vdd) i(vm) i(vmz) i(vmr)
.csparam rampv={ramp}
.csparam trelv={trel}
.csparam vsup={vdd}
.control
* ----- running current: the steady reference's copy, running state -------------
op
let irun = -i(vmr)
let irun_ua = irun*1e6
print irun_ua
set irun_s = "$&irun"
destroy
let irun = $irun_s
if irun < 50e-9
  echo "startup: the operating point found no running state"
end

* ----- supply ramp from zero ------------------------------------------------------
let t108 = rampv*1.08/vsup
let tstop = rampv + 40u
tran 10n $&tstop uic
let ic = -i(vm)
let tfin = tstop - 2u
meas tran ifin avg ic from=$&tfin to=$&tstop
let ierr = abs(ic - ifin)/ifin
meas tran tlast when ierr=0.02 cross=LAST
let iref_ua = ifin*1e6
let run_err_pct = 100*abs(ifin/irun - 1)
print iref_ua run_err_pct
if tlast < t108
  let t_us = 0
else
  let t_us = (tlast - t108)*1e6
end
* a reference that settles away from the running current has not started, however fast it settles
if irun < 50e-9 or run_err_pct > 2
  echo "startup: the final current is not the running current"
else
  print t_us
end
* ----- the copy released from the zero state ----------------------------------
let icz = -i(vmz)
meas tran ifinz avg icz from=$&tfin to=$&tstop
let ierrz = abs(icz - ifin)/ifin
let tlastz = -1
meas tran tlastz when ierrz=0.02 cross=LAST
let izero_ua = ifinz*1e6
let zero_run_err_pct = 100*abs(ifinz/irun - 1)
print izero_ua zero_run_err_pct
if irun < 50e-9 or zero_run_err_pct > 2 or abs(ifinz/ifin - 1) > 0.02 or tlastz < trelv
  echo "startup: the copy released from the zero state did not reach the reference current"
else
  let t_zero_us = (tlastz - trelv)*1e6
  print t_zero_us
end
.endc
.end
