init_dump: INIT rising 0, 50, 100 and 149 ns into a dump of the whole pixel, 10 nA, code 27
* ------------------------------------------------------------------------------
* init_dump.sp : phase overlap at the switch gates and the running dump's completion
* ------------------------------------------------------------------------------
* The design review's test of DR-11 (issue 1) on the pixel as the count bench builds it
* (10 nA, code 27, the bench's levels and detector).
* A first run from INIT's fall finds the first counted dump (the second PHI_P fall after
* INIT's fall; the first is the frame start) and its PHI_A and PULSE widths. A dump
* starts on PHI_P's fall (PHI_P = NOR(D, d2) in the one-shot) and ends on its rise.
* Four more runs raise INIT again with its VDD/2 point 0, 50, 100 and 149 ns after
* that fall, and two more at the free dump's PHI_A rise and PHI_A fall (cases arise
* and afall: the ends of the two non-overlap gaps, at every corner's own timing, where
* the fixed delays may fall after a short dump); into_ns_X is measured in each run,
* within 3 ns of its delay or no figure, and each run stops 600 ns after INIT's rise.
* Overlap is judged at the switch gates: PHI_P is on where its pin (the NMOS gate of
* plate A's switch to VTH) is above VDD/2 or its local complement PHI_PB (the PMOS
* gates) is below VDD/2; PHI_A and PHI_D are on where their pins are above VDD/2 or
* their complements PHI_AB, PHI_DB are below it. overlap_ns is the time over which PHI_P
* is on together with PHI_A or PHI_D, summed over the six runs from 0.1 us on (the
* frame-start dump and the dump that INIT catches both lie inside): it must be 0.
* dump_ns_X is the PHI_A high time of the caught dump and pulse_ns_X PULSE's width;
* dump_dev_pct and pulse_dev_pct are their largest absolute deviations from the same
* dump without INIT (dump_ns_free, pulse_ns_free). gap_ns_X is the time in the caught
* dump with every switch gate off (its two non-overlap gaps together). new_dumps counts
* the PHI_P falls after the caught dump with INIT high (INIT blocks new triggers: 0).
.include cells/ctia.spice
.include cells/core.spice

.param code = 27
.param idet = 10n
.param tinit = 2u
.include benches/pixel_bench.inc

* ==============================================================================
* Pixel under test: the pixel top written out, with its wire-load estimates, so that
* the core is instantiated here and its inner nets keep their schematic names on the
* drawn core too (the local complements are read inside the core)
* ==============================================================================
Xbias  vdd 0 vbn vbp vcn vcp bias_ref
Xdac   vref vspan c0 c1 c2 c3 c4 c5 vth vdd 0 dac6
Xcore  in vint vint vref vth init phi_p phi_a phi_d chp chn comp vbn vbp vcn vcp vdd 0 core
Xos    comp init pulse phi_p phi_a phi_d chp chn vbn vbp vdd 0 oneshot
Cpad   in     0      15f
Cw_th  vth    0      3f
Cw_cmp comp   0      1f
Cw_pp  phi_p  0      2f
Cw_pa  phi_a  0      2f
Cw_pd  phi_d  0      2f
Cw_chp chp    0      2f
Cw_chn chn    0      2f
Cw_bn  vbn    0      5f
Cw_bp  vbp    vdd    5f
Cw_cn  vcn    0      5f
Cw_cp  vcp    vdd    5f
* counter input estimate on PULSE
Cpulse pulse  0      5f

* the dump latch starts resolved, with no dump (as in the count bench)
.ic v(xos.d)=0

.save v(vdd) v(init) v(pulse) v(phi_p) v(phi_a) v(phi_d)
.save v(xcore.xctia.phi_pb) v(xcore.xctia.phi_ab) v(xcore.xctia.phi_db)

.control
let fails = 0
let tinit = 2e-6
* INIT's delays into the dump, ns (kept in the first plot, across the runs)
let dl = vector(6)

* ----- the dump without INIT ---------------------------------------------------
* 2.0 us after INIT's fall holds the frame start (under 0.3 us) and a first period of up
* to 1.4 T0 (T0 at most 1.18 us, 56 fF x 0.21 V at 10 nA; Cint is 54.5 fF at ss) at
* every corner, and stops before the second counted dump at tt
let tstop = tinit + 2.0e-6
* maximum step 25.2 ns (a 50th of a 60 fF period): the ramps and INIT take long steps,
* the dumps' edges set their own (a 2 ns cap everywhere took 6.6 CPU-minutes at tt)
let tmax = 25.2e-9
tran 2n $&tstop 0 $&tmax
let vh = v(vdd)[length(v(vdd))-1]/2
let tpf = -1
let tar = -1
let taf = -1
let tur = -1
let tuf = -1
meas tran tpf when v(phi_p)=$&vh fall=2 td=$&tinit
meas tran tar when v(phi_a)=$&vh rise=1 td=$&tpf
meas tran taf when v(phi_a)=$&vh fall=1 td=$&tpf
meas tran tur when v(pulse)=$&vh rise=1 td=$&tpf
meas tran tuf when v(pulse)=$&vh fall=1 td=$&tpf
if tpf <= tinit or tar <= tpf or taf <= tar or tur <= tpf or tuf <= tur
  echo "init_dump: the first counted dump, its PHI_A or its PULSE not found without INIT"
  let fails = fails + 1
  let tpf = tinit + 1.2e-6
end
let dump_ns_free = (taf - tar)*1e9
let pulse_ns_free = (tuf - tur)*1e9

* ----- INIT rising into that dump ----------------------------------------------
* the four delays of the design review, then INIT at PHI_A's rise and at its fall in
* the free run (the ends of the two non-overlap gaps, whatever the corner's timing)
let dl[0] = 0
let dl[1] = 50
let dl[2] = 100
let dl[3] = 149
let dl[4] = (tar - tpf)*1e9
let dl[5] = (taf - tpf)*1e9
set names = ( 0 50 100 149 arise afall )
set tdump = "$&tpf"
set dfree = "$&dump_ns_free"
set ufree = "$&pulse_ns_free"
destroy
let overlap = 0
let new_dumps = 0
let dev_d = 0
let dev_u = 0
foreach c 0 1 2 3 4 5
  let k = $c + 1
  set nm = $names[$&k]
  let dly = dl[$c]
  * INIT's 2 ns edge has its VDD/2 point 1 ns after tend
  let tend = $tdump + dly*1e-9 - 1e-9
  alterparam tend = $&tend
  reset
  let tstop = tend + 600e-9
  tran 2n $&tstop 0 $&tmax
  let vh = v(vdd)[length(v(vdd))-1]/2
  let np = length(time)
  let t1 = -1
  let tir = -1
  let tar = -1
  let taf = -1
  let tur = -1
  let tuf = -1
  let tpr = -1
  meas tran t1 when v(phi_p)=$&vh fall=2 td=$&tinit
  meas tran tir when v(init)=$&vh rise=1 td=$&tinit
  meas tran tar when v(phi_a)=$&vh rise=1 td=$&t1
  meas tran taf when v(phi_a)=$&vh fall=1 td=$&t1
  meas tran tur when v(pulse)=$&vh rise=1 td=$&t1
  meas tran tuf when v(pulse)=$&vh fall=1 td=$&t1
  meas tran tpr when v(phi_p)=$&vh rise=1 td=$&t1
  let into_ns = (tir - t1)*1e9
  let ok = 1
  if t1 <= tinit or tir <= tinit
    echo "init_dump: the dump or INIT's rise not found, case $nm"
    let ok = 0
  end
  if abs(into_ns - dly) > 3
    echo "init_dump: INIT rose $&into_ns ns into the dump, not $&dly ns"
    let ok = 0
  end
  if tar <= t1 or taf <= tar or tur <= t1 or tuf <= tur or tpr <= taf
    echo "init_dump: the caught dump did not complete (PHI_A, PULSE or PHI_P's rise missing), case $nm"
    let ok = 0
  end
  * switch-gate on levels, pins and local complements
  let pon = ((v(phi_p) gt vh) + (v(xcore.xctia.phi_pb) lt vh)) gt 0.5
  let aon = ((v(phi_a) gt vh) + (v(xcore.xctia.phi_ab) lt vh)) gt 0.5
  let don = ((v(phi_d) gt vh) + (v(xcore.xctia.phi_db) lt vh)) gt 0.5
  let ov = pon*((aon + don) gt 0.5)*(time gt 0.1e-6)
  * trapezoid over the time points
  let dt = time[1,np-1] - time[0,np-2]
  let ovm = (ov[1,np-1] + ov[0,np-2])/2
  let ov_ns = 1e9*mean(ovm*dt)*length(dt)
  * non-overlap gaps of the caught dump: every switch gate off, PHI_P's fall to its rise
  let win = (time gt t1 - 20e-9)*(time lt tpr + 20e-9)
  let off = (1 - pon)*((aon + don) lt 0.5)*win
  let offm = (off[1,np-1] + off[0,np-2])/2
  let gap_ns = 1e9*mean(offm*dt)*length(dt)
  * PHI_P falls after the caught dump, with INIT high
  let pf = (pon[1,np-1] lt 0.5)*(pon[0,np-2] gt 0.5)*(time[1,np-1] gt tpr)
  let nnew = floor(mean(pf)*length(pf) + 0.5)
  if ok > 0
    let dump_ns = (taf - tar)*1e9
    let pulse_ns = (tuf - tur)*1e9
  else
    let fails = fails + 1
    let dump_ns = 0
    let pulse_ns = 0
  end
  let overlap = overlap + ov_ns
  let new_dumps = new_dumps + nnew
  if abs(dump_ns/$dfree - 1) > dev_d
    let dev_d = abs(dump_ns/$dfree - 1)
  end
  if abs(pulse_ns/$ufree - 1) > dev_u
    let dev_u = abs(pulse_ns/$ufree - 1)
  end
  set into_$nm = "$&into_ns"
  set dump_$nm = "$&dump_ns"
  set pulse_$nm = "$&pulse_ns"
  set gap_$nm = "$&gap_ns"
  echo "init_dump: case $nm: into_ns = $&into_ns overlap_ns = $&ov_ns dump_ns = $&dump_ns pulse_ns = $&pulse_ns gap_ns = $&gap_ns"
  destroy
end

if fails > 0
  echo "init_dump: $&fails runs failed, no figure"
else
  let dump_ns_free = $dfree
  let pulse_ns_free = $ufree
  let into_ns_0 = $into_0
  let into_ns_50 = $into_50
  let into_ns_100 = $into_100
  let into_ns_149 = $into_149
  let dump_ns_0 = $dump_0
  let dump_ns_50 = $dump_50
  let dump_ns_100 = $dump_100
  let dump_ns_149 = $dump_149
  let pulse_ns_0 = $pulse_0
  let pulse_ns_50 = $pulse_50
  let pulse_ns_100 = $pulse_100
  let pulse_ns_149 = $pulse_149
  let gap_ns_0 = $gap_0
  let gap_ns_50 = $gap_50
  let gap_ns_100 = $gap_100
  let gap_ns_149 = $gap_149
  let into_ns_arise = $into_arise
  let into_ns_afall = $into_afall
  let dump_ns_arise = $dump_arise
  let dump_ns_afall = $dump_afall
  let pulse_ns_arise = $pulse_arise
  let pulse_ns_afall = $pulse_afall
  let gap_ns_arise = $gap_arise
  let gap_ns_afall = $gap_afall
  let dump_dev_pct = 100*dev_d
  let pulse_dev_pct = 100*dev_u
  let overlap_ns = overlap
  print dump_ns_free pulse_ns_free
  print into_ns_0 into_ns_50 into_ns_100 into_ns_149
  print dump_ns_0 dump_ns_50 dump_ns_100 dump_ns_149
  print pulse_ns_0 pulse_ns_50 pulse_ns_100 pulse_ns_149
  print gap_ns_0 gap_ns_50 gap_ns_100 gap_ns_149
  print into_ns_arise dump_ns_arise pulse_ns_arise gap_ns_arise
  print into_ns_afall dump_ns_afall pulse_ns_afall gap_ns_afall
  print dump_dev_pct pulse_dev_pct new_dumps
  print overlap_ns
end
.endc
.end
