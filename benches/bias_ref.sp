bias_ref: reference current, bias lines and supply sensitivity
* ------------------------------------------------------------------------------
* bias_ref.sp : operating point and supply sweep of the reference
* ------------------------------------------------------------------------------
* The lines carry the pixel's load: ten unit gates on VBN and VBP, five cascode gates
* on VCN and VCP. The reference current is read as the drain current of a unit NMOS
* copy held at 0.6 V. iref_dvdd_pct: change of that copy from 1.08 V to 1.32 V (DR-9).

Vdd   vdd   0     {vdd}
Xb    vdd   0     vbn   vbp   vcn   vcp   bias_ref

* ==============================================================================
* Reference copy and line loads
* ==============================================================================
Vm    dm    0     0.6
XMm   dm    vbn   0     0     sg13_lv_nmos w=1u l=2u
Cbn   vbn   0     20f
Cbp   vbp   vdd   20f
Ccn   vcn   0     25f
Ccp   vcp   vdd   25f

.control
op
let iref_ua = -i(vm)*1e6
let i_supply_ua = -i(vdd)*1e6
let p_bias_uw = i_supply_ua*v(vdd)
let vbn_mv = v(vbn)*1e3
let vsg_bp_mv = (v(vdd) - v(vbp))*1e3
let vcn_mv = v(vcn)*1e3
let vcp_mv = v(vcp)*1e3
print iref_ua i_supply_ua p_bias_uw
print vbn_mv vsg_bp_mv vcn_mv vcp_mv
dc vdd 1.08 1.32 0.02
let idc = -i(vm)
let n = length(idc) - 1
let iref_dvdd_pct = abs(idc[n] - idc[0])/idc[0]*100
print iref_dvdd_pct
.endc
.end
