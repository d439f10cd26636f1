* Second-integrator charge steps
.include @HEADER@
.include @NETLIST@
.include @ROOT@/cells/nemsd_quant.spice

* supplies and references
vdda vdda 0 {vdd}
vrefp vrefp 0 {vrefp}
vrefn vrefn 0 {vrefn}
vcm vcm 0 {vcm}
ibias vdda ibias 5u

* clock, 1 ns edges, low in P2
vclk clk0 0 pwl(@CLOCK@)
rclk clk0 clk 100

* reset, released in mid-P1
vrst rst0 0 pwl(@RESET@)
rrst rst0 rst_n 100

* input at mid-scale
vin vin0 0 {vcm}
rinp vin0 vinp 100
rinn vin0 vinn 100

* first-integrator output
* x1 holds its level through P2A and returns to VCM after it, as the idle OTA1 holds it.
vx1p x1psource 0 pwl(@X1P@)
rx1p x1psource x1p 100
vx1n x1nsource 0 pwl(@X1N@)
rx1n x1nsource x1n 100

* clocks, bias, second integrator, summer and quantizer
xclk vdda 0 clk rst_n p1 p1a p2 p2a p2d p1b p1ab p2b p2ab p2db strobe ch chb nemsd_clkgen
xbias vdda 0 ibias vbp1 vbp2 nemsd_bias
xint2 vdda 0 x1p x1n vrefn vcm p1 p1a p2 p2a rst_n vbp2 x2p x2n nemsd_int2
xsum vdda 0 vinp vinn x1p x1n x2p x2n vcm p1 p2 p2a sp sn nemsd_sum
xquant vdda 0 sp sn vrefp vrefn strobe d7 d6 d5 d4 d3 d2 d1 d0 nemsd_quant

* wire loads between blocks
cx1p x1p 0 10f
cx1n x1n 0 10f
cx2p x2p 0 10f
cx2n x2n 0 10f
csp sp 0 5f
csn sn 0 5f

.option klu reltol=@RELTOL@

.control
set wr_singlescale
set wr_vecnames
save x2p x2n p1a p2a
tran 0.2n @STOP@ 0 @MAXSTEP@
wrdata @OUTPUT@ v(x2p) v(x2n) v(p1a) v(p2a)
.endc
.end
