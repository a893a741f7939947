* ------------------------------------------------------------------------------
* core.spice : CTIA and comparator, the drawn core
* ------------------------------------------------------------------------------
.subckt core IN VOUT VINT VREF VTH INIT PHI_P PHI_A PHI_D CHP CHN COMP VBN VBP VCN VCP VDD VSS
Xctia IN VOUT VINT VREF VTH INIT PHI_P PHI_A PHI_D CHP CHN VBN VBP VCN VCP VDD VSS ctia
Xcmp  VINT VREF INIT COMP VBN VBP VDD VSS comparator
.ends core
