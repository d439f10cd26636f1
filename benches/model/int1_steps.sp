* First-integrator charge steps
.include @HEADER@
.include @NETLIST@

* supply, references and bias
vdda vdda 0 pwl(@VDDA@)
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

* chopper clock, toggled 5 ns after each P1 rise from the release on
* The deck drives CH itself so that the chopper state of every cycle is known. The clock
* generator's own chopper flop is held to its timing by the clkgen bench.
vch ch0 0 pwl(@CH@)
rch ch0 ch 100
vchb chb0 0 pwl(@CHB@)
rchb chb0 chb 100

* input through 100 ohm a side
vinp inp0 0 pwl(@INP@)
rinp inp0 vinp 100
vinn inn0 0 pwl(@INN@)
rinn inn0 vinn 100

* SEL lines, changed while P1 is high
@SEL@

* clocks, bias and the first integrator
xclk vdda 0 clk rst_n p1 p1a p2 p2a p2d p1b p1ab p2b p2ab p2db strobe chgen chbgen nemsd_clkgen
cchgen chgen 0 40f
cchbgen chbgen 0 40f
xbias vdda 0 ibias vbp1 vbp2 nemsd_bias
xint1 vdda 0 vinp vinn vrefp vrefn vcm sel7 sel6 sel5 sel4 sel3 sel2 sel1 sel0 p1 p1a p2 p2a p2d ch chb rst_n vbp1 x1p x1n nemsd_int1

* next stages
* Leave out the comparators, because S is held at VCM while OTA1 works. Their gates (eight of
* 8 um by 0.5 um a side) stay as a load.
xint2 vdda 0 x1p x1n vrefn vcm p1 p1a p2 p2a rst_n vbp2 x2p x2n nemsd_int2
xsum vdda 0 vinp vinn x1p x1n x2p x2n vcm p1 p2 p2a sp sn nemsd_sum
csp sp 0 270f
csn sn 0 270f

* wire loads between blocks
cx1p x1p 0 10f
cx1n x1n 0 10f
cx2p x2p 0 10f
cx2n x2n 0 10f

.option klu reltol=@RELTOL@

.control
set wr_singlescale
set wr_vecnames
save x1p x1n p2a p2d ch
tran 0.2n @STOP@ 0 @MAXSTEP@
wrdata @OUTPUT@ v(x1p) v(x1n) v(p2a) v(p2d) v(ch)
.endc
.end
