power: pixel power at 1 nA, code 27, DAC string included
* ------------------------------------------------------------------------------
* power.sp : pixel supply power at 1 nA over whole pulse periods
* ------------------------------------------------------------------------------
* Power delivered by VDD, VREF and VSPAN (so the string's share is in), averaged
* from counted pulse 2 to pulse 4, two whole periods from a known chopper state.
.include cells/ctia.spice
.include cells/core.spice
.include cells/pixel.spice

.param code = 27
.param idet = 1n
.param tinit = 2u
.include benches/pixel_bench.inc

Xpix   in vref vspan c0 c1 c2 c3 c4 c5 init pulse vdd 0 pixel
Cpulse pulse  0      5f

* The operating point can land on the dump latch's metastable point (D = DB = VDD/2,
* one seed of 30 at tt), where PHI_P, PHI_A and PHI_D all sit low through INIT. A
* powered-up latch resolves at once, so the bench starts it resolved, with no dump:
* .ic for the transient, .nodeset for the operating point of the Cint .ac, which .ic
* does not reach (seeds 10, 12 and 17 of the packet bench at ss_cold failed there).
.ic v(xpix.xos.d)=0
.nodeset v(xpix.xos.d)=0

.save v(pulse) v(vdd) v(vrefs) v(vspans) i(vdd) i(vrefs) i(vspans)

.control
tran 5n 55u
let vh = v(vdd)[length(v(vdd))-1]/2
let t2 = -1
let t4 = -1
meas tran t2 when v(pulse)=$&vh rise=2
meas tran t4 when v(pulse)=$&vh rise=4
if t2 <= 0 or t4 <= t2
  echo "power: counted pulses 2 to 4 not found"
else
  let ptot = -(v(vdd)*i(vdd) + v(vrefs)*i(vrefs) + v(vspans)*i(vspans))
  let pvdd = -v(vdd)*i(vdd)
  let pref = -(v(vrefs)*i(vrefs) + v(vspans)*i(vspans))
  meas tran ptot_avg avg ptot from=$&t2 to=$&t4
  meas tran pvdd_avg avg pvdd from=$&t2 to=$&t4
  meas tran pref_avg avg pref from=$&t2 to=$&t4
  let p_uw = ptot_avg*1e6
  let p_vdd_uw = pvdd_avg*1e6
  let p_string_uw = pref_avg*1e6
  let period_us = (t4 - t2)/2*1e6
  print period_us p_vdd_uw p_string_uw
  print p_uw
end
.endc
.end
