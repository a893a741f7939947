* ------------------------------------------------------------------------------
* comparator.sp : delay, supply current and recovery of the comparator
* ------------------------------------------------------------------------------
* INP ramps at 0.2 V/us (10 nA on Cint) through 10 kOhm across INM = VREF = 0.70 V;
* delay_ns from INP crossing 0.70 V to COMP at VDD/2. It then steps down by 0.2 V in
* 100 ns as a dump would and ramps again: rec_ns is the second crossing's delay,
* fall_ns the delay of COMP's fall on the step. cin_ff: INP's load at 1 MHz. i_bias_ua: supply current with INP
* 150 mV below INM; i_init_ua: with INIT high and INP on the trip point (DR-1).
* Biased from bias_ref; i_bias_ua and i_init_ua are the comparator's own supply current (bias_ref's taken off).

.include cells/comparator.spice

* ==============================================================================
* Supply and bias
* ==============================================================================
Vdd   vdd   0     {vdd}
* the comparator's own supply, so its current is read apart from bias_ref's
Vddc  vddc  0     {vdd}
Xb    vdd   0     vbn   vbp   vcn   vcp   bias_ref
* the rest of the pixel's load on the bias lines
Cbn   vbn   0     20f
Cbp   vbp   vdd   20f

* ==============================================================================
* Stimulus
* ==============================================================================
* INIT high to 1 us with INP on VREF; ramp from 0.55 V at 1.5 us (crosses at 2.25 us),
* on to 0.72 V, down 0.2 V in 100 ns, ramp again (crosses at 3.35 us)
Vinit init  0     pwl(0 {vdd} 1u {vdd} 1.002u 0)
Vramp src   0     dc 0.70 ac 1 pwl(0 0.70 1.0u 0.70 1.05u 0.55 1.5u 0.55 2.35u 0.72 2.45u 0.52 3.6u 0.75)
Rsrc  src   inp   10k
Vinm  inm   0     0.70
* oneshot input estimate
Cl    comp  0     5f

Xcmp  inp   inm   init  comp  vbn   vbp   vddc  0     comparator

.save v(src) v(inp) v(comp) v(vdd) i(Vddc)
.control
tran 0.2n 3.6u
meas tran vd     avg  v(vdd) from=0.1u to=0.2u
let vh = vd/2
meas tran tc1    when v(inp)=0.70 rise=1
meas tran to1    when v(comp)=vh  rise=1
meas tran tc2    when v(inp)=0.70 fall=1 td=2.3u
meas tran to2    when v(comp)=vh  fall=1 td=2.3u
meas tran tc3    when v(inp)=0.70 rise=1 td=2.5u
meas tran to3    when v(comp)=vh  rise=1 td=2.5u
meas tran ii     avg  i(Vddc) from=0.5u to=0.95u
meas tran ib     avg  i(Vddc) from=1.6u to=1.9u
meas tran cmax   max  v(comp) from=0.05u to=1.0u
let delay_ns = (to1 - tc1)*1e9
let fall_ns  = (to2 - tc2)*1e9
let rec_ns   = (to3 - tc3)*1e9
let i_bias_ua = abs(ib)*1e6
let i_init_ua = abs(ii)*1e6
let comp_init_max = cmax
print delay_ns
print i_bias_ua
print i_init_ua
print fall_ns
print rec_ns
print comp_init_max
* input load: INIT low, INP on the trip point
alter Vinit dc = 0
ac lin 1 1meg 1meg
let cin_ff = abs(imag((v(src)-v(inp))/10k))/(2*pi*1e6*abs(v(inp)))*1e15
print cin_ff
.endc
.end
