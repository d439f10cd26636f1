* Four-phase clock generator

* Inverter
.subckt nemsd_clkgen_inv A Y VDDA VSS wn=0.42 wp=0.84 l=0.15
XP Y A VDDA VDDA sky130_fd_pr__pfet_01v8 w={wp} l={l} ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XN Y A VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l={l} ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
.ends nemsd_clkgen_inv

* Two-input NOR
* PMOS doubled for the series stack
.subckt nemsd_clkgen_nor2 A B Y VDDA VSS wn=0.42 wp=1.68
XPA X A VDDA VDDA sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XPB Y B X VDDA sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XNA Y A VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XNB Y B VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
.ends nemsd_clkgen_nor2

* Three-input NOR
* PMOS tripled for the series stack
.subckt nemsd_clkgen_nor3 A B C Y VDDA VSS wn=0.42 wp=2.52
XPA X1 A VDDA VDDA sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XPB X2 B X1 VDDA sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XPC Y C X2 VDDA sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XNA Y A VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XNB Y B VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XNC Y C VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
.ends nemsd_clkgen_nor3

* Two-input NAND
* NMOS doubled for the series stack
.subckt nemsd_clkgen_nand2 A B Y VDDA VSS wn=0.84 wp=0.84
XPA Y A VDDA VDDA sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XPB Y B VDDA VDDA sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XNA Y A X VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XNB X B VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
.ends nemsd_clkgen_nand2

* OR-AND-invert, Y = not((A1 or A2) and B)
* The A1-A2 pull-up stack matches nemsd_clkgen_nor2, so P2D falls with P2.
* NMOS doubled for the series stack
.subckt nemsd_clkgen_oai21 A1 A2 B Y VDDA VSS wn=0.84 wp=1.68
XPA1 X A1 VDDA VDDA sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XPA2 Y A2 X VDDA sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XPB Y B VDDA VDDA sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XNA1 Y A1 Z VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XNA2 Y A2 Z VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XNB Z B VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
.ends nemsd_clkgen_oai21

* Delay element, non-inverting
* The delay is set by a high_po resistor and a MIM capacitor. The resistor's positive
* temperature coefficient offsets the process spread at ss cold and ff hot.
* The MIM bottom plate sits on VSS, so it adds no load to the delay node.
.subckt nemsd_clkgen_delay IN OUT VDDA VSS length=40 side=7 lrx=0.15
XR IN RC VSS sky130_fd_pr__res_high_po_0p35 l={length}
XC RC VSS sky130_fd_pr__cap_mim_m3_1 w={side} l={side}
XI1 RC M VDDA VSS nemsd_clkgen_inv wn=0.42 wp=0.84 l={lrx}
XI2 M OUT VDDA VSS nemsd_clkgen_inv wn=0.42 wp=0.84
.ends nemsd_clkgen_delay

* Line driver
* IN is the inverted phase from the combining gate. OUTB taps one stage early,
* so the complement leads the true phase by one inverter delay.
.subckt nemsd_clkgen_driver IN OUT OUTB VDDA VSS wnb=1 wpb=2
* taper of about 3 toward the output stage
XI1 IN M VDDA VSS nemsd_clkgen_inv wn=0.84 wp=1.68
XI2 M K VDDA VSS nemsd_clkgen_inv wn=1.5 wp=3
* 0.5 pF of switch gates and wire in under 1 ns at ss cold
XI3 K OUT VDDA VSS nemsd_clkgen_inv wn=4 wp=8
* complement for about 50 fF of local gates
XI4 M OUTB VDDA VSS nemsd_clkgen_inv wn={wnb} wp={wpb}
.ends nemsd_clkgen_driver

* Strobe driver, inverting, taper of about 3 for 0.1 pF
.subckt nemsd_clkgen_strobe IN OUT VDDA VSS
XI1 IN M VDDA VSS nemsd_clkgen_inv wn=0.84 wp=1.68
XI2 M K VDDA VSS nemsd_clkgen_inv wn=2 wp=4
XI3 K OUT VDDA VSS nemsd_clkgen_inv wn=4 wp=8
.ends nemsd_clkgen_strobe

.subckt nemsd_clkgen VDDA VSS CLK RST_N P1 P1A P2 P2A P2D P1B P1AB P2B P2AB P2DB STROBE CH CHB

* Buffer input
* minimum first stage keeps the load on CLK small
XIN1 CLK CKN VDDA VSS nemsd_clkgen_inv wn=0.42 wp=0.84
XIN2 CKN CK VDDA VSS nemsd_clkgen_inv wn=0.84 wp=1.68

* Gate phases against each other
* Feedback is taken from the driven lines, so the gap covers the driver delay.
XS1 CKN P2 P2D S1 VDDA VSS nemsd_clkgen_nor3
XS2 CK P1 S2 VDDA VSS nemsd_clkgen_nor2

* Delay for the non-overlap gap
* 48 um of 0.35 um high_po (49 kOhm) and 0.1 pF give a 5 ns gap at tt
XF1 S1 E1 VDDA VSS nemsd_clkgen_delay length=48 side=7
XF2 S2 E2 VDDA VSS nemsd_clkgen_delay length=48 side=7

* Delay the late phases
* 61 kOhm and 0.1 pF put P1 and P2 5 ns after P1A and P2A at tt
XL1 E1 D1 VDDA VSS nemsd_clkgen_delay length=60 side=7
XL2 E2 D2 VDDA VSS nemsd_clkgen_delay length=60 side=7

* Delay the DAC enable
* 228 kOhm and 0.2 pF put P2D 28 ns after P2 at tt, and 23 to 35.5 ns over the
* corners. The receiver has 1 um channels to limit crowbar current on the slow ramp.
XW2 E2 W2 VDDA VSS nemsd_clkgen_delay length=228 side=10 lrx=1

* Combine phases
XG1A E1 VSS H1A VDDA VSS nemsd_clkgen_nor2
XG1 E1 D1 H1 VDDA VSS nemsd_clkgen_nor2
XG2A E2 VSS H2A VDDA VSS nemsd_clkgen_nor2
XG2 E2 D2 H2 VDDA VSS nemsd_clkgen_nor2
XG2D E2 D2 W2 H2D VDDA VSS nemsd_clkgen_oai21

* Drive lines
* P1AB keeps a larger complement stage, sized for 0.1 pF.
XD1A H1A P1A P1AB VDDA VSS nemsd_clkgen_driver wnb=1.5 wpb=3
XD1 H1 P1 P1B VDDA VSS nemsd_clkgen_driver
XD2A H2A P2A P2AB VDDA VSS nemsd_clkgen_driver
XD2 H2 P2 P2B VDDA VSS nemsd_clkgen_driver
XD2D H2D P2D P2DB VDDA VSS nemsd_clkgen_driver

* Delay the clear
* The 2 um middle stage holds STROBE rise 0.5 to 1 ns behind the driven P1A fall. Without
* it STROBE rose only 0.1 ns after P1A fell at tt_1v8_27.
XR1A E1 E1X VDDA VSS nemsd_clkgen_inv
XR1B E1X E1Y VDDA VSS nemsd_clkgen_inv l=2
XR1C E1Y E1B VDDA VSS nemsd_clkgen_inv wn=0.84 wp=1.68

* Latch the comparator reset
* The latch is set by the internal P2D (H2D low) and cleared by D1 and not E1, which holds only
* from P1A fall to P1 fall. The driven P1 and P1A lines are not used, because they can race at P1
* rise. While CLK is low the generator rests in P2 with P2D high, so the latch leaves the supply
* ramp in reset with STROBE low. With CLK running through the ramp, the first P2D rise or P1A fall
* sets its state.
XR2 D1 E1B CLRB VDDA VSS nemsd_clkgen_nand2
XR3 H2D RESETB RESET VDDA VSS nemsd_clkgen_nand2
XR4 CLRB RESET RESETB VDDA VSS nemsd_clkgen_nand2

* Drive the comparator clock
XDS RESET STROBE VDDA VSS nemsd_clkgen_strobe

* Toggle the chopper clock
* The flop is clocked by D1, the internal P1 phase delayed by the gap, so CH changes about 5 ns
* after P1 rises. OTA1 is off then, and the edge never races the driven P1 line at P1 rise.
XCHF D1 CHD RST_N VSS VSS VDDA VDDA CHQ sky130_fd_sc_hd__dfrtp_1
XCHI CHQ CHD VDDA VSS nemsd_clkgen_inv

* Drive CH and CHB
* Each line carries four chopper gates, 20 um in all, some 40 fF with wire.
XCH1 CHQ CHM VDDA VSS nemsd_clkgen_inv wn=0.84 wp=1.68
XCH2 CHM CH VDDA VSS nemsd_clkgen_inv wn=1.5 wp=3
XCB1 CHD CHN VDDA VSS nemsd_clkgen_inv wn=0.84 wp=1.68
XCB2 CHN CHB VDDA VSS nemsd_clkgen_inv wn=1.5 wp=3

.ends nemsd_clkgen
