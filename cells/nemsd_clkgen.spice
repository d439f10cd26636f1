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

* Tristate inverter, driving Y only while EN is high
* Stacks doubled, sized by hand to turn 0.1 pF of storage in about 1 ns at ss cold.
.subckt nemsd_clkgen_tinv A EN ENB Y VDDA VSS wn=1.68 wp=3.36
XPA X A VDDA VDDA sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XPE Y ENB X VDDA sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XNE Y EN Z VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XNA Z A VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
.ends nemsd_clkgen_tinv

* Tristate inverter held high while RST_N is low
* NMOS tripled for the series stack with the reset device
.subckt nemsd_clkgen_tinvr A EN ENB RST_N Y VDDA VSS wn=2.52 wp=3.36
XPA X A VDDA VDDA sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XPE Y ENB X VDDA sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XNE Y EN Z1 VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XNA Z1 A Z2 VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XNR Z2 RST_N VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
* holds Y high in reset, while XNR keeps the NMOS stack open
XPR Y RST_N VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends nemsd_clkgen_tinvr

* Weak keeper, inverting
* Minimum input devices keep the load on A small. The 8 um devices in series limit the current to
* about 10 uA or less by hand estimate, against the 36 uA that turning 0.1 pF by 1.8 V within a
* 10 ns trapezoidal step needs, so the keeper alone cannot flip its node in one step.
.subckt nemsd_clkgen_keeper A Y VDDA VSS
XPA X A VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPL Y VSS X VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNL Y VDDA Z VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNA Z A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends nemsd_clkgen_keeper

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
* Two latches pass the state around the loop with enables that never overlap. The first holds
* the next state NX and is open while P2D is high, the second holds CHQ and is open while D1 is
* high, so CH changes about 5 ns after P1 rises, while OTA1 is off, and never races the driven
* P1 line. Each latch's input is steady for as long as it is open, so no edge has a setup or
* hold time to meet. The gap between the enables is the non-overlap gap plus the D1 delay,
* about 10 ns at tt.
* Each latch stores on 0.1 pF held by a keeper of a few uA, so a held state cannot turn within
* one time step. At reltol 1e-3 and a 10 ns maximum step, static NAND latches in this place
* changed state with no input moving in 3 of 160 cycles at tt_1v8_27 and then held the wrong
* state with their strong feedback, and the kit flop's held slave did the same.

* Buffer the enables
* a minimum inverter keeps the load on D1 and H2D that of one gate input
XCHK1 D1 CKN1 VDDA VSS nemsd_clkgen_inv
XCHK2 CKN1 CHK VDDA VSS nemsd_clkgen_inv wn=0.84 wp=1.68
XWIN H2D WIN VDDA VSS nemsd_clkgen_inv

* Latch the next state while P2D is high
XNT CHQ WIN H2D NX VDDA VSS nemsd_clkgen_tinv
XNI NX NXB VDDA VSS nemsd_clkgen_inv
XNK NXB NX VDDA VSS nemsd_clkgen_keeper
* 0.1 pF of storage, bottom plate on VSS
XNC NX VSS sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* Latch CHQ while D1 is high
* RST_N holds QB high, so CH is low from power-up.
XCT NX CHK CKN1 RST_N QB VDDA VSS nemsd_clkgen_tinvr
XCI QB CHQ VDDA VSS nemsd_clkgen_inv wn=0.84 wp=1.68
XCK CHQ QB VDDA VSS nemsd_clkgen_keeper
* 0.1 pF of storage, as on NX
XCC QB VSS sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XCHI CHQ CHD VDDA VSS nemsd_clkgen_inv

* Drive CH and CHB
* Each line carries four chopper gates, 20 um in all, some 40 fF with wire.
XCH1 CHQ CHM VDDA VSS nemsd_clkgen_inv wn=0.84 wp=1.68
XCH2 CHM CH VDDA VSS nemsd_clkgen_inv wn=1.5 wp=3
XCB1 CHD CHN VDDA VSS nemsd_clkgen_inv wn=0.84 wp=1.68
XCB2 CHN CHB VDDA VSS nemsd_clkgen_inv wn=1.5 wp=3

.ends nemsd_clkgen
