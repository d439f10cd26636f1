* First-integrator input charge
.include @HEADER@
.include @NETLIST@

* input network of the first integrator, from its schematic
@NETWORK@

* supplies and references
vdda vdda 0 {vdd}
vrefp vrefp 0 {vrefp}
vrefn vrefn 0 {vrefn}

* clock, 1 ns edges, low in P2
vclk clk0 0 pwl(@CLOCK@)
rclk clk0 clk 100

* input through 100 ohm a side
vinp inp0 0 pwl(@INP@)
rinp inp0 vinp 100
vinn inn0 0 pwl(@INN@)
rinn inn0 vinn 100

* SEL at half code
@SEL@

* clock phases and the input network
xclk vdda 0 clk p1 p1a p2 p2a p2d p1bx p1abx p2bx p2abx p2dbx strobe nemsd_clkgen
xnet vdda 0 vinp vinn vrefp vrefn sel7 sel6 sel5 sel4 sel3 sel2 sel1 sel0 p1 p1a p2a p2d sump sumn outp outn nemsd_int1_charge

* ideal integrators in place of OTA1
* OTA1 is replaced here by an ideal held node, because this curve is the input network's alone. The
* amplifier's gain, offset, swing and settling are effects of their own and would otherwise be
* counted twice. The integrator keeps the charge in the circuit, where a held source would leave it
* to a sum over time points.
eintp intp vrefn vrefn sump 1e6
cintp sump intp @CINT@
rintp sump intp 1e13
eintn intn vrefn vrefn sumn 1e6
cintn sumn intn @CINT@
rintn sumn intn 1e13

* Ci1 between the held nodes and VREFN, for its capacitance at this corner
voutp outp vrefn dc 0 ac 1
voutn outn vrefn dc 0

.option klu reltol=@RELTOL@

.control
set wr_singlescale
set wr_vecnames

* Ci1 per side
ac lin 1 1meg 1meg
let ci1_f = mag(i(voutp))/(2*pi*1meg)
print ci1_f

save intp intn
tran 0.2n @STOP@ 0 @MAXSTEP@
wrdata @OUTPUT@ v(intp) v(intn)
.endc
.end
