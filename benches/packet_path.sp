packet_path: pin-level packet against the charge through the IN-side switches
* ------------------------------------------------------------------------------
* packet_path.sp : pin-level packet against switch channel charge
* ------------------------------------------------------------------------------
* The circuit, triggers and interval of packet.sp. q_path_fc is half the channel
* charge into IN over the chopper cycle through the B-to-IN switch and the two
* IN-side input-chopper switches; path_err_pct compares the pin-level packet with it.
* Channel current leaves out the switches' gate, overlap and junction charge on IN.
* Device names are the schematic's: run with --schematic.
.include benches/packet_bench.inc

.save @n.xcore.xctia.xsbi.nsg13_lv_pmos[ids]
.save @n.xcore.xctia.xota.xsi2.nsg13_lv_pmos[ids]
.save @n.xcore.xctia.xota.xsi3.nsg13_lv_pmos[ids]
.save v(xcore.xctia.pb) v(xcore.xctia.xota.g1) v(xcore.xctia.xota.g2)

.control
* The model's ids is the channel current's magnitude (it never goes negative
* when a switch conducts both ways), so it takes the sign of the drain-source
* voltage. Each switch's source is on IN.
let vsbi = v(xcore.xctia.pb) - v(in)
let vsi2 = v(xcore.xctia.xota.g2) - v(in)
let vsi3 = v(xcore.xctia.xota.g1) - v(in)
let isbi = @n.xcore.xctia.xsbi.nsg13_lv_pmos[ids]*vsbi/(abs(vsbi) + 1e-9)
let isi2 = @n.xcore.xctia.xota.xsi2.nsg13_lv_pmos[ids]*vsi2/(abs(vsi2) + 1e-9)
let isi3 = @n.xcore.xctia.xota.xsi3.nsg13_lv_pmos[ids]*vsi3/(abs(vsi3) + 1e-9)
meas tran qsbi integ isbi from=$ta_s to=$tb_s
meas tran qsi2 integ isi2 from=$ta_s to=$tb_s
meas tran qsi3 integ isi3 from=$ta_s to=$tb_s
let q_sbi_fc = 1e15*qsbi/2
let q_chop_fc = 1e15*(qsi2 + qsi3)/2
let q_path_fc = q_sbi_fc + q_chop_fc
let q_pins_fc = q_fc
let path_err_pct = 100*abs(q_pins_fc/q_path_fc - 1)
print cint_ff vth_mv chopper_state_a chopper_state_b
print q_sbi_fc q_chop_fc q_first_fc q_second_fc
if $packet_ok = 1
  print q_path_fc q_pins_fc path_err_pct
end
.endc
.end
