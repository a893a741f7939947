* ------------------------------------------------------------------------------
* pixel.spice : Algip pixel top, CTIA pulse-density modulator
* ------------------------------------------------------------------------------
.subckt pixel IN VREF VSPAN CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 INIT PULSE VDD VSS

* ==============================================================================
* Bias and threshold
* ==============================================================================
Xbias  VDD VSS VBN VBP VCN VCP bias_ref
Xdac   VREF VSPAN CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 VTH VDD VSS dac6

* ==============================================================================
* Core (VOUT and VINT joined here), dump timing
* ==============================================================================
Xcore  IN VINT VINT VREF VTH INIT PHI_P PHI_A PHI_D CHP CHN COMP VBN VBP VCN VCP VDD VSS core
Xos    COMP INIT PULSE PHI_P PHI_A PHI_D CHP CHN VBN VBP VDD VSS oneshot

* ==============================================================================
* Wire-load estimates for the routes between blocks
* ==============================================================================
* VINT lies inside the drawn core, whose extraction carries its wiring; the routes
* between the core, the one-shot, the DAC and the bias stay estimates until the
* pixel is drawn.
* bump pad on IN
Cpad   IN    VSS  15f
* short local routes, about 0.2 fF/um
Cw_th  VTH   VSS  3f
Cw_cmp COMP  VSS  1f
Cw_pp  PHI_P VSS  2f
Cw_pa  PHI_A VSS  2f
Cw_pd  PHI_D VSS  2f
Cw_chp CHP   VSS  2f
Cw_chn CHN   VSS  2f
* bias lines run across the pixel
Cw_bn  VBN   VSS  5f
Cw_bp  VBP   VDD  5f
Cw_cn  VCN   VSS  5f
Cw_cp  VCP   VDD  5f
.ends pixel
