frame_10ms: each chopper cycle's mean packet over a 10 ms frame, against the first
* ------------------------------------------------------------------------------
* frame_10ms.sp : the chopped packet's drift over a long frame (DR-2)
* ------------------------------------------------------------------------------
* The pixel runs from INIT for tframe (10 ms) on idet (50 pA by default) at code 0, with no
* node left floating to store an offset: the OTA is chopped once a packet, so its offset
* enters the packet with alternating sign and a chopper cycle's two packets carry none of
* it on average. A leak into such a store would show as a drift of that mean over the frame.
* At a constant current every dump removes its packet from the charge that the current
* brings, so two consecutive counts, one in each chopper state, span
*   t(k+2) - t(k) = (q_k+1 + q_k+2) / (I + Idark)
* so at a constant current the cycle's mean packet goes as that span: no Cint, Vth or
* sampling instant enters. The pixel's own leakage at IN adds to I + Idark: at ff_hot a
* 0.4 ms trial by signoff sim gave 2.70 fC from its first span and I + Idark alone, against
* about 3.6 fC of Cint x Vth at tt, so the bench compares spans, not packets. Cycles run
* from PULSE rise 2 (the first counted period carries the frame start's excess) in steps of
* two counts: cycle j spans rises 2j to 2j + 2.
*   cycles          = whole cycles in the frame
*   cycle_first_us  = the first cycle's span
*   drift_max_pct   = max over the cycles of |cycle span / first cycle span - 1|, in %
*                                                                  (DR-2: <= 0.1)
*   drift_last_pct  = the last cycle's (span / first span - 1), signed, in %
.include cells/ctia.spice
.include cells/core.spice
.include cells/pixel.spice

.param code = 0
.param idet = 50p
.param tinit = 2u
.param tframe = 10m
.include benches/pixel_bench.inc

.csparam itot = {idet+idark}
.csparam t_init = {tinit}
.csparam t_frame = {tframe}
.csparam vth_hand = {0.064 + 0.005*code}

* ==============================================================================
* Pixel under test, counter input estimate on PULSE
* ==============================================================================
Xpix   in vref vspan c0 c1 c2 c3 c4 c5 init pulse vdd 0 pixel
Cpulse pulse  0      5f

* as in the frame-start bench: the dump latch starts resolved, with no dump
.ic v(xpix.xos.d)=0

.save v(pulse) v(vdd)

.control
let fails = 0
* step cap as in the frame-start bench: a 500th of the period by hand, 2 to 10 ns
let tper = 60e-15*1.05*vth_hand/itot
let tstep = tper/500
if tstep < 2e-9
  let tstep = 2e-9
end
if tstep > 10e-9
  let tstep = 10e-9
end
let tstop = t_init + 0.6e-6 + t_frame
tran $&tstep $&tstop
let vh = v(vdd)[length(v(vdd))-1]/2

* PULSE rises, counted from the vector, then timed one by one
let hi = v(pulse) gt vh
let n = length(hi)
let up = (hi[1,n-1] - hi[0,n-2]) gt 0.5
let rises = floor(mean(up)*(n-1) + 0.5)
let cycles = floor((rises - 2)/2)
if cycles < 2
  echo "frame_10ms: fewer than two whole chopper cycles in the frame"
  let fails = fails + 1
  let cycles = 0
end

let cycle_first_us = 0
let drift_max_pct = 0
let drift_last_pct = 0
if cycles >= 2
  let j = 1
  let ta = -1
  let tb = -1
  meas tran ta when v(pulse)=$&vh rise=2
  if ta <= 0
    echo "frame_10ms: PULSE rise 2 not found"
    let fails = fails + 1
  end
  let first = 0
  while j <= cycles
    let kb = 2*j + 2
    * a rise not found leaves tb at -1, never at the cycle before's value
    let tb = -1
    meas tran tb when v(pulse)=$&vh rise=$&kb
    if tb <= ta
      echo "frame_10ms: PULSE rise $&kb not found after the one before"
      let fails = fails + 1
      let tb = ta
    end
    let span = tb - ta
    if j = 1
      let first = span
    end
    let d = 0
    if first > 0
      let d = 100*(span/first - 1)
    end
    if abs(d) > drift_max_pct
      let drift_max_pct = abs(d)
    end
    let drift_last_pct = d
    let ta = tb
    let j = j + 1
  end
  let cycle_first_us = 1e6*first
end

print rises cycles cycle_first_us drift_last_pct
if fails > 0
  echo "frame_10ms: $&fails measurements failed"
else
  print drift_max_pct
end
.endc
.end
