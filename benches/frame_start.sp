frame_start: first counted periods after INIT against Cint Vth / (I + Idark)
* ------------------------------------------------------------------------------
* frame_start.sp : the frame start of the pixel from INIT (DR-1, DR-14)
* ------------------------------------------------------------------------------
* The pixel runs from INIT at idet and code (rows set them with at; 10 nA and code 27
* by default), with the seed's mismatch. On INIT's fall S_R opens, ARM rises, and the
* one-shot makes one frame-start dump that PULSE does not show (PULSE = PHI_A's timer
* output gated by FS, and FS is set only once that dump has ended). A period is taken
* between like edges, dump end to dump end: the first counted period runs from PHI_A's
* fall at the end of the frame-start dump to PULSE's fall at the end of the first
* counted dump (both two gates from the same timer node), the second from there to
* PULSE's second fall. INIT's fall to the first PULSE is not a period.
*   T0           = Cint x Vth / (I + Idark), Cint the capacitance between a second core's
*                  VINT and IN pins (.ac at 1 MHz, VINT driven, IN held), Vth = V(VREF) -
*                  V(VTH) on the pixel, read once 20 ns before INIT's fall, settled, and
*                  used in every reference of the run
*   first_ratio  = first counted period / T0                      (DR-14: >= 0.5)
*   pair_err_pct = |(first + second) / (2 T0) - 1| in %          (DR-14: <= 5)
*   pulses_in_init = PULSE edges, rises and falls, while INIT is above VDD/2 and S_R
*                  closed; a PULSE already high at time zero counts as one    (must be 0)
*   vint_over_mv = max(0, max(V(VINT) - V(VREF))) from INIT's fall to the end of the run,
*                  in mV, so a VINT that never passes VREF prints 0, never a negative
*                  number                                         (DR-1: <= 50)
* Helper figures: the raw periods, second_ratio (the second period over T0, which carries
* the packet's gain term and the chopper's alternation), and V(VINT) - V(VREF) at PHI_A's rise of the frame-start dump
* and of the first counted dump, whose difference over Vth is the first period's excess;
* vth_late_mv, V(VREF) - V(VTH) 20 ns before the first counted dump's PHI_P fall, and
* vth_recharge_mv = vth_late_mv - vth_mv, the DAC's recharge error at this current.
* The second core draws its own mismatch, so Cint carries the spread of a second set of
* units (four cap_cmim units in parallel); Vth is the pixel's own.
.include cells/ctia.spice
.include cells/core.spice
.include cells/pixel.spice

.param code = 27
.param idet = 10n
.param tinit = 2u
.include benches/pixel_bench.inc

* bench values read by the control block
.csparam itot = {idet+idark}
.csparam vth_hand = {0.064 + 0.005*code}
.csparam t_init = {tinit}

* ==============================================================================
* Pixel under test, counter input estimate on PULSE
* ==============================================================================
Xpix   in vref vspan c0 c1 c2 c3 c4 c5 init pulse vdd 0 pixel
Cpulse pulse  0      5f

* ==============================================================================
* Cint: a second core in integration, VINT driven, IN held at VREF
* ==============================================================================
Xbias2 vdd 0 bn2 bp2 cn2 cp2 bias_ref
Xcore2 in2 vout2 vint2 vref vth2 lo2 hi2 lo2 lo2 lo2 hi2 comp2 bn2 bp2 cn2 cp2 vdd 0 core
Vlo2   lo2    0      0
Vhi2   hi2    0      {vdd}
Vth2   vth2   0      0.501
Vint2  vint2  0      dc 0.5 ac 1
Vin2   in2    0      0.70

* The operating point can land on the dump latch's metastable point (D = DB = VDD/2),
* where PHI_P, PHI_A and PHI_D all sit low through INIT. A powered-up latch resolves at
* once, so the bench starts it resolved, with no dump.
.ic v(xpix.xos.d)=0

.save v(pulse) v(vref) v(vdd) v(xpix.vint) v(xpix.vth) v(xpix.phi_p) v(xpix.phi_a) i(vin2)

.control
let fails = 0

* ----- Cint between the VINT and IN pins ---------------------------------------
ac lin 1 1meg 1meg
let cint = real(abs(imag(i(vin2)))/(2*pi*1e6))
let cint_ff = cint*1e15
set cint_v = "$&cint_ff"
destroy

* ----- transient from INIT -----------------------------------------------------
* a period of 60 fF x 1.05 Vth by hand, longer than any corner's: the run stops 2.6 of
* them after the frame-start dump, past the second counted pulse of a failing seed too
let tper = 60e-15*1.05*vth_hand/itot
let tstop = t_init + 0.6e-6 + 2.6*tper
* step cap: a 500th of the period, from 2 ns to 10 ns; at 50 pA a cap of 67 ns stopped
* seed 1 at tt with "timestep too small" on VREF in a dump, and 10 ns ran it through; on
* the 50 fF core a cap of 400 ns stopped seeds 1 and 2 at tt the same way, and 40 ns
* moved VINT at the dumps' start by up to 0.65 mV (tt, 50 pA)
let tstep = tper/500
if tstep < 2e-9
  let tstep = 2e-9
end
if tstep > 10e-9
  let tstep = 10e-9
end
tran $&tstep $&tstop
let cint_ff = $cint_v
let cint = cint_ff*1e-15
let vh = v(vdd)[length(v(vdd))-1]/2
let tw = t_init + 1e-9

* PULSE edges while INIT is high (INIT is above VDD/2 until 1 ns after tinit)
let hi = v(pulse) gt vh
let n = length(hi)
let dh = abs(hi[1,n-1] - hi[0,n-2])
let tt = time[1,n-1]
let win = tt lt tw
let pulses_in_init = mean(dh*win)*(n-1) + hi[0]

* end of the frame-start dump, then the first two counted dumps
let tar = -1
let taf = -1
let tp1 = -1
let tq1 = -1
let tq2 = -1
let tpf = -1
let vth = -1
let vth_late = -1
let vover = -1
meas tran tar when v(xpix.phi_a)=$&vh rise=1 td=$&tw
meas tran taf when v(xpix.phi_a)=$&vh fall=1 td=$&tw
meas tran tp1 when v(pulse)=$&vh rise=1 td=$&tw
meas tran tq1 when v(pulse)=$&vh fall=1 td=$&taf
meas tran tq2 when v(pulse)=$&vh fall=2 td=$&taf
meas tran tpf when v(xpix.phi_p)=$&vh fall=2 td=$&tw
* Vth once, settled, before the first dump: through INIT PHI_P is high and plate A
* has sat on VTH since time zero, so the DAC carries no recharge there
let vthv = v(vref) - v(xpix.vth)
let tset = t_init - 20e-9
let pset = 0
meas tran vth find vthv at=$&tset
meas tran pset find v(xpix.phi_p) at=$&tset
* the late reading, 20 ns before the first counted dump's PHI_P fall, for the recharge
let tvth = tpf - 20e-9
meas tran vth_late find vthv at=$&tvth
let vdiff = v(xpix.vint) - v(vref)
meas tran vover max vdiff from=$&tw to=$&tstop
* where each dump starts: the frame-start dump, and the first counted one
let vstart = 0
let vdump = 0
meas tran vstart find vdiff at=$&tar
meas tran vdump find vdiff at=$&tp1

if tar <= tw or taf <= tar or tp1 <= taf or tq1 <= tp1 or tq2 <= tq1 or tpf <= taf or vth <= 0 or vth_late <= 0
  echo "frame_start: frame-start dump, two counted pulses or Vth not found"
  let fails = fails + 1
end
if pset < vh
  echo "frame_start: PHI_P low at the settled Vth reading"
  let fails = fails + 1
end

* ----- figures -----------------------------------------------------------------
let t0 = cint*vth/itot
let first = tq1 - taf
let second = tq2 - tq1
let first_ratio = first/t0
let second_ratio = second/t0
let pair_err_pct = 100*abs((first + second)/(2*t0) - 1)
let vint_over_mv = 1e3*vover
if vint_over_mv < 0
  let vint_over_mv = 0
end
let vth_mv = vth*1e3
let vth_late_mv = vth_late*1e3
let vth_recharge_mv = vth_late_mv - vth_mv
let t0_us = t0*1e6
let first_us = first*1e6
let second_us = second*1e6
let init_to_dump_end_ns = (taf - t_init)*1e9
let vint_start_dump_mv = vstart*1e3
let vint_first_dump_mv = vdump*1e3
print cint_ff vth_mv vth_late_mv vth_recharge_mv t0_us first_us second_us second_ratio init_to_dump_end_ns
print vint_start_dump_mv vint_first_dump_mv
if fails > 0
  echo "frame_start: $&fails measurements failed"
else
  print first_ratio pair_err_pct pulses_in_init vint_over_mv
end
.endc
.end
