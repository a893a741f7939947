overrange: pulse rate at code 0 from 5 to 40 nA, rising, then saturating
* ------------------------------------------------------------------------------
* overrange.sp : the over-range sweep of the pixel (DR-1)
* ------------------------------------------------------------------------------
* The pixel runs from INIT at code 0 with 5, 10, 20, 30 and 40 nA. Each rate is a count of
* four periods, PULSE's rises 3 to 7, so it spans whole chopper cycles from the same
* chopper state. Above the highest rate COMP stays high through a dump, and the
* level-triggered one-shot fires again after t_P,min: the rate must then hold at its top,
* not stall (a stall gives no seventh pulse and a rate of 0).
*   rate_mhz_<I>        = 4 / (t7 - t3), in MHz
*   rate_max_mhz        = the highest of the five
*   rises_then_saturates = 1 when, with the top band the rates within 5 % of
*                         rate_max_mhz and k_top the lowest current in it: the rate rises
*                         strictly from each current to the next up to k_top, every rate
*                         from k_top on stays in the top band, and k_top is not the highest
*                         current (at least the two highest currents are in the band, so
*                         the rate has levelled off); 0 otherwise
.include cells/ctia.spice
.include cells/core.spice
.include cells/pixel.spice

.param code = 0
.param idet = 5n
* INIT only sets the start state here, so it is shorter than in the frame-start bench
.param tinit = 1u
.include benches/pixel_bench.inc

.csparam t_init = {tinit}

* ==============================================================================
* Pixel under test, counter input estimate on PULSE
* ==============================================================================
Xpix   in vref vspan c0 c1 c2 c3 c4 c5 init pulse vdd 0 pixel
Cpulse pulse  0      5f

* The operating point can land on the dump latch's metastable point (D = DB = VDD/2),
* where PHI_P, PHI_A and PHI_D all sit low through INIT. A powered-up latch resolves at
* once, so the bench starts it resolved, with no dump.
.ic v(xpix.xos.d)=0

.save v(pulse) v(vdd)

.control
let fails = 0
set k = 0
foreach ival 5e-9 1e-8 2e-8 3e-8 4e-8
  alterparam idet = $ival
  reset
  * a period of 60 fF x 67 mV by hand (the margin over the largest Cint, 54.5 fF at ss,
  * covers the dump), and never less than 0.5 us, longer than the saturated period of
  * any corner (the one-shot bench's lowest top rate, 2.14 MHz, is 0.47 us), so that
  * pulse 7 always comes
  let tper = 60e-15*0.067/($ival + 50e-12)
  if tper < 0.5e-6
    let tper = 0.5e-6
  end
  let tstop = t_init + 0.5e-6 + 7.5*tper
  tran 2n $&tstop
  let vh = v(vdd)[length(v(vdd))-1]/2
  let t3 = -1
  let t7 = -1
  meas tran t3 when v(pulse)=$&vh rise=3
  meas tran t7 when v(pulse)=$&vh rise=7
  if t3 <= t_init or t7 <= t3
    echo "overrange: pulses 3 to 7 not found at I = $ival"
    let fails = fails + 1
    let rate = 0
  else
    let rate = 4/(t7 - t3)
  end
  set rate_$k = "$&rate"
  let k = $k + 1
  set k = "$&k"
  destroy
end

* ----- rates and the rule ------------------------------------------------------
let r = vector(5)
let r[0] = $rate_0
let r[1] = $rate_1
let r[2] = $rate_2
let r[3] = $rate_3
let r[4] = $rate_4
let rmax = vecmax(r)
let ktop = -1
let j = 0
while j < 5
  if ktop < 0 and r[j] >= 0.95*rmax
    let ktop = j
  end
  let j = j + 1
end
let ok = 1
if rmax <= 0 or ktop > 3 or fails > 0
  let ok = 0
end
let j = 0
while j < 4
  if j < ktop and r[j+1] <= r[j]
    let ok = 0
  end
  if j >= ktop and r[j+1] < 0.95*rmax
    let ok = 0
  end
  let j = j + 1
end
let rises_then_saturates = ok
let rate_max_mhz = rmax/1e6
let rate_mhz_5n = r[0]/1e6
let rate_mhz_10n = r[1]/1e6
let rate_mhz_20n = r[2]/1e6
let rate_mhz_30n = r[3]/1e6
let rate_mhz_40n = r[4]/1e6
let inA = vector(5)
let inA[0] = 5
let inA[1] = 10
let inA[2] = 20
let inA[3] = 30
let inA[4] = 40
let top_band_from_na = inA[ktop]
print rate_mhz_5n rate_mhz_10n rate_mhz_20n rate_mhz_30n rate_mhz_40n top_band_from_na
if fails > 0
  echo "overrange: $&fails currents gave no rate"
end
print rate_max_mhz rises_then_saturates
.endc
.end
