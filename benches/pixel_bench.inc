* ------------------------------------------------------------------------------
* pixel_bench.inc : bench levels, detector and INIT around one pixel
* ------------------------------------------------------------------------------
* Parameters set by the including deck: code (0 to 63), idet, tinit.
.param idark = 50p
.param tend = 1
.param bit0 = 'floor(code/1)  - 2*floor(code/2)'
.param bit1 = 'floor(code/2)  - 2*floor(code/4)'
.param bit2 = 'floor(code/4)  - 2*floor(code/8)'
.param bit3 = 'floor(code/8)  - 2*floor(code/16)'
.param bit4 = 'floor(code/16) - 2*floor(code/32)'
.param bit5 = 'floor(code/32) - 2*floor(code/64)'

* ==============================================================================
* Supplies and bench levels, each through a source impedance
* ==============================================================================
Vdd    vdd    0      {vdd}
Vrefs  vrefs  0      0.70
Rref   vrefs  vref   100
Cref   vref   0      2p
Vspans vspans 0      0.316
Rspan  vspans vspan  100
Cspan  vspan  0      2p

* ==============================================================================
* Threshold code on pins
* ==============================================================================
Vc0    c0s    0      {bit0*vdd}
Vc1    c1s    0      {bit1*vdd}
Vc2    c2s    0      {bit2*vdd}
Vc3    c3s    0      {bit3*vdd}
Vc4    c4s    0      {bit4*vdd}
Vc5    c5s    0      {bit5*vdd}
Rc0    c0s    c0     1k
Rc1    c1s    c1     1k
Rc2    c2s    c2     1k
Rc3    c3s    c3     1k
Rc4    c4s    c4     1k
Rc5    c5s    c5     1k

* ==============================================================================
* INIT released at tinit and raised again at tend, 2 ns edges
* ==============================================================================
Vinit  inits  0      PWL(0 {vdd} {tinit} {vdd} {tinit+2n} 0 {tend} 0 {tend+2n} {vdd})
Rinit  inits  init   1k

* ==============================================================================
* Detector: 150 fF and I + Idark taken out of IN
* ==============================================================================
Cdet   in     0      150f
Idet   in     0      {idet+idark}
