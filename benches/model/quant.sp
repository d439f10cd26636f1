* Quantizer thresholds referred to the summer input
.include @HEADER@
.include @NETLIST@
.include @ROOT@/cells/nemsd_quant.spice

* supplies, references and bias
vdda vdda 0 {vdd}
vrefp vrefp 0 {vrefp}
vrefn vrefn 0 {vrefn}
vcm vcm0 0 {vcm}
rcm vcm0 vcm 10
ibias vdda ibias 5u

* clock, 1 ns edges, low in P2
vclk clk0 0 pwl(@CLOCK@)
rclk clk0 clk 100

* input staircase, changed in the middle of each P2 while Cf0 is held at VCM
vinp inpsource 0 pwl(@INP@)
rinp inpsource vinp 100
vinn innsource 0 pwl(@INN@)
rinn innsource vinn 100

* first-integrator output, a constant level in P2 and VCM in P1 as the idle OTA1 holds it
* The level cancels the drift of x2 that OTA2's own offset gives, so that x2 stays near zero. x2
* comes from a live OTA2, which follows the comparators' kick through Cf2 as in the modulator.
* Sources on x2 hold S stiffer and put the thresholds near 0.7 times their taps.
vx1p x1psource 0 pwl(@X1P@)
rx1p x1psource x1p 1k
vx1n x1nsource 0 pwl(@X1N@)
rx1n x1nsource x1n 1k

* clock generator, bias, second integrator, summer and quantizer
xclk vdda 0 clk vdda p1 p1a p2 p2a p2d p1b p1ab p2b p2ab p2db strobe ch chb nemsd_clkgen
xbias vdda 0 ibias vbp1 vbp2 nemsd_bias
cvbp1 vbp1 0 1p
xint2 vdda 0 x1p x1n vrefn vcm p1 p1a p2 p2a vdda vbp2 x2p x2n nemsd_int2
xsum vdda 0 vinp vinn x1p x1n x2p x2n vcm p1 p2 p2a sp sn nemsd_sum
xquant vdda 0 sp sn vrefp vrefn strobe d7 d6 d5 d4 d3 d2 d1 d0 nemsd_quant

* time points at the strobe
@MARKS@

* wire loads between blocks, and the logic
cx1p x1p 0 10f
cx1n x1n 0 10f
cx2p x2p 0 10f
cx2n x2n 0 10f
csp sp 0 5f
csn sn 0 5f
cd7 d7 0 5f
cd6 d6 0 5f
cd5 d5 0 5f
cd4 d4 0 5f
cd3 d3 0 5f
cd2 d2 0 5f
cd1 d1 0 5f
cd0 d0 0 5f

.option klu reltol=@RELTOL@

.control
set wr_singlescale
set wr_vecnames

* tap differences at the operating point
op
let tap7 = v(xquant.t7) - v(xquant.t0)
let tap6 = v(xquant.t6) - v(xquant.t1)
let tap5 = v(xquant.t5) - v(xquant.t2)
let tap4 = v(xquant.t4) - v(xquant.t3)
let tap3 = v(xquant.t3) - v(xquant.t4)
let tap2 = v(xquant.t2) - v(xquant.t5)
let tap1 = v(xquant.t1) - v(xquant.t6)
let tap0 = v(xquant.t0) - v(xquant.t7)
print tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7

* staircase of one comparison a cycle
save sp sn x2p x2n strobe p2d d0 d1 d2 d3 d4 d5 d6 d7
tran 0.2n @STOP@ 0 @MAXSTEP@
wrdata @OUTPUT@ v(sp) v(sn) v(x2p) v(x2n) v(strobe) v(p2d) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7)
.endc
.end
