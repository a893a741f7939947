dev_b: scratch, ctia transient with bench-driven phases
.include cells/ctia.spice
Vdd   vdd 0 {vdd}
Vref  vref 0 0.70
Vth   vth 0 0.501
* bench bias: unit diodes fed by ideal currents (until bias_ref exists)
Ibn   vdd vbn 0.5u
XDbn  vbn vbn 0 0 sg13_lv_nmos w=1u l=2u
Ibp   vbp 0 0.5u
XDbp  vbp vbp vdd vdd sg13_lv_pmos w=2u l=2u
Bcn   vcn 0 v=v(vbn)+0.25
Bcp   vcp 0 v=v(vbp)-0.25
* phases: INIT to 1 us, then a dump every 2 us from 1.2 us
Vinit init 0 pwl(0 {vdd} 1u {vdd} 1.001u 0)
Vpp   php 0 pulse({vdd} 0 1.2u 1n 1n 118n 2u)
Vpa   pha 0 pulse(0 {vdd} 1.205u 1n 1n 108n 2u)
Vpd   phd 0 pulse(0 {vdd} 1.21u 1n 1n 98n 2u)
* detector and loads
Cdet  in 0 150f
Cpad  in 0 15f
Idet  in 0 5.05n
Ccmp  vint 0 5f
Xc in vint vref vth init arm php pha phd vbn vbp vcn vcp vdd 0 ctia
.save v(in) v(vint) v(arm) v(xc.chp) v(xc.pa) v(xc.pb) i(vdd)
.control
tran 1n 9.5u
meas tran t_arm  when v(arm)=0.6 rise=1
let arm_delay_ns = (t_arm - 1.0005e-6)*1e9
print arm_delay_ns
let k = 0
while k < 4
  let t1 = 1.19e-6 + k*2e-6
  let t2 = 1.45e-6 + k*2e-6
  meas tran va find v(vint) at=$&t1
  meas tran vb find v(vint) at=$&t2
  meas tran ia find v(in) at=$&t1
  meas tran ib find v(in) at=$&t2
  meas tran ch find v(xc.chp) at=$&t2
  let dv = va - vb
  echo "dump $&k: vint_before = $&va vint_after = $&vb step = $&dv in_before = $&ia in_after = $&ib chp = $&ch"
  let k = k + 1
end
meas tran ivdd avg i(vdd) from=5.2u to=9.2u
print ivdd
plot v(vint) v(in) v(arm) v(xc.chp)
wrdata /tmp/devb_tran.txt v(vint) v(in) v(arm) v(xc.chp) v(xc.pa) v(xc.pb)
.endc
.end
