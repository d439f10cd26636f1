* Second integrator
.include sizes.spice

* Inverter
.subckt nemsd_int2_inv A Y VDDA VSS wn=0.42 wp=0.84
XP Y A VDDA VDDA sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XN Y A VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
.ends nemsd_int2_inv

* Two-input NAND
.subckt nemsd_int2_nand2 A B Y VDDA VSS wn=0.84 wp=0.84
XPA Y A VDDA VDDA sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XPB Y B VDDA VDDA sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XNA Y A X VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XNB X B VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
.ends nemsd_int2_nand2

* LVT transmission gate, on while EN is high
.subckt nemsd_int2_tg A B EN ENB VDDA VSS wn=0.42 wp=0.84
XN A EN B VSS sky130_fd_pr__nfet_01v8_lvt w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XP A ENB B VDDA sky130_fd_pr__pfet_01v8_lvt w={wp} l=0.35 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends nemsd_int2_tg

* OTA2 unit currents are 3 uA from VBP2: tail 4 units, each output 3 fixed and 1 under CMFB.
* Current-mirror OTA with series power switches, OUTP = A*(INP - INN)
.subckt nemsd_int2_ota VDDA VSS INP INN OUTP OUTN VBP CMFB VCM ON ONB

* switch the tail
* The PMOS power switches sit on the drain side, so the sources never leave VDDA and
* VBP and CMFB are not kicked when the amplifier wakes.
XMtail st VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w={4*int2_src_w} l={int2_src_l} ad={4*int2_src_w*0.29} as={4*int2_src_w*0.29} pd={2*(4*int2_src_w+0.29)} ps={2*(4*int2_src_w+0.29)}
XMtailsw tail ONB st VDDA sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38

* steer the tail
XMinp da INP tail VDDA sky130_fd_pr__pfet_01v8_lvt w={int2_in_w} l={int2_in_l} ad={int2_in_w*0.29} as={int2_in_w*0.29} pd={2*(int2_in_w+0.29)} ps={2*(int2_in_w+0.29)}
XMinn db INN tail VDDA sky130_fd_pr__pfet_01v8_lvt w={int2_in_w} l={int2_in_l} ad={int2_in_w*0.29} as={int2_in_w*0.29} pd={2*(int2_in_w+0.29)} ps={2*(int2_in_w+0.29)}

* mirror into low-voltage cascoded diodes, cascode gates on VCM
XMcasda da VCM ea VSS sky130_fd_pr__nfet_01v8_lvt w={0.5*int2_cas_w} l={int2_cas_l} ad={0.5*int2_cas_w*0.29} as={0.5*int2_cas_w*0.29} pd={2*(0.5*int2_cas_w+0.29)} ps={2*(0.5*int2_cas_w+0.29)}
XMdioa ea da sa VSS sky130_fd_pr__nfet_01v8_lvt w={int2_dio_w} l={int2_dio_l} ad={int2_dio_w*0.29} as={int2_dio_w*0.29} pd={2*(int2_dio_w+0.29)} ps={2*(int2_dio_w+0.29)}
XMswda sa ON VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMcasdb db VCM eb VSS sky130_fd_pr__nfet_01v8_lvt w={0.5*int2_cas_w} l={int2_cas_l} ad={0.5*int2_cas_w*0.29} as={0.5*int2_cas_w*0.29} pd={2*(0.5*int2_cas_w+0.29)} ps={2*(0.5*int2_cas_w+0.29)}
XMdiob eb db sb VSS sky130_fd_pr__nfet_01v8_lvt w={int2_dio_w} l={int2_dio_l} ad={int2_dio_w*0.29} as={int2_dio_w*0.29} pd={2*(int2_dio_w+0.29)} ps={2*(int2_dio_w+0.29)}
XMswdb sb ON VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

* sink twice the diode current at each output
XMcasp OUTP VCM fa VSS sky130_fd_pr__nfet_01v8_lvt w={int2_cas_w} l={int2_cas_l} ad={int2_cas_w*0.29} as={int2_cas_w*0.29} pd={2*(int2_cas_w+0.29)} ps={2*(int2_cas_w+0.29)}
XMsinkp fa da ga VSS sky130_fd_pr__nfet_01v8_lvt w={2*int2_dio_w} l={int2_dio_l} ad={2*int2_dio_w*0.29} as={2*int2_dio_w*0.29} pd={2*(2*int2_dio_w+0.29)} ps={2*(2*int2_dio_w+0.29)}
XMswsp ga ON VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMcasn OUTN VCM fb VSS sky130_fd_pr__nfet_01v8_lvt w={int2_cas_w} l={int2_cas_l} ad={int2_cas_w*0.29} as={int2_cas_w*0.29} pd={2*(int2_cas_w+0.29)} ps={2*(int2_cas_w+0.29)}
XMsinkn fb db gb VSS sky130_fd_pr__nfet_01v8_lvt w={2*int2_dio_w} l={int2_dio_l} ad={2*int2_dio_w*0.29} as={2*int2_dio_w*0.29} pd={2*(2*int2_dio_w+0.29)} ps={2*(2*int2_dio_w+0.29)}
XMswsn gb ON VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* source the output current, part fixed and part under common-mode control
XMfixp ua VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w={3*int2_src_w} l={int2_src_l} ad={3*int2_src_w*0.29} as={3*int2_src_w*0.29} pd={2*(3*int2_src_w+0.29)} ps={2*(3*int2_src_w+0.29)}
XMcmp ua CMFB VDDA VDDA sky130_fd_pr__pfet_01v8 w={int2_src_w} l={int2_src_l} ad={int2_src_w*0.29} as={int2_src_w*0.29} pd={2*(int2_src_w+0.29)} ps={2*(int2_src_w+0.29)}
XMswup OUTP ONB ua VDDA sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38
XMfixn ub VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w={3*int2_src_w} l={int2_src_l} ad={3*int2_src_w*0.29} as={3*int2_src_w*0.29} pd={2*(3*int2_src_w+0.29)} ps={2*(3*int2_src_w+0.29)}
XMcmn ub CMFB VDDA VDDA sky130_fd_pr__pfet_01v8 w={int2_src_w} l={int2_src_l} ad={int2_src_w*0.29} as={int2_src_w*0.29} pd={2*(int2_src_w+0.29)} ps={2*(int2_src_w+0.29)}
XMswun OUTN ONB ub VDDA sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38
.ends nemsd_int2_ota

* Switched-capacitor common-mode feedback
* CS is refreshed to VCM - VBP while the amplifier idles and joins CC while it is on.
.subckt nemsd_int2_cmfb OUTP OUTN CMFB VCM VBP ON ONB REF REFB VDDA VSS
XCcp CMFB OUTP sky130_fd_pr__cap_mim_m3_1 w=5.33 l=5.33
XCcn CMFB OUTN sky130_fd_pr__cap_mim_m3_1 w=5.33 l=5.33
XCsp csgp csop sky130_fd_pr__cap_mim_m3_1 w=5.33 l=5.33
XCsn csgn cson sky130_fd_pr__cap_mim_m3_1 w=5.33 l=5.33
Xtop OUTP csop ON ONB VDDA VSS nemsd_int2_tg
Xton OUTN cson ON ONB VDDA VSS nemsd_int2_tg
Xtgp CMFB csgp ON ONB VDDA VSS nemsd_int2_tg
Xtgn CMFB csgn ON ONB VDDA VSS nemsd_int2_tg
Xtrop VCM csop REF REFB VDDA VSS nemsd_int2_tg
Xtron VCM cson REF REFB VDDA VSS nemsd_int2_tg
Xtrgp VBP csgp REF REFB VDDA VSS nemsd_int2_tg
Xtrgn VBP csgn REF REFB VDDA VSS nemsd_int2_tg
* estimated wire load
* These are the CS bottom plates, about 10 % of each capacitor.
Cwcop csop VSS 5.68f
Cwcon cson VSS 5.68f
.ends nemsd_int2_cmfb

* Second integrator with the loop opened at the OTA inputs and the CMFB gate
.subckt nemsd_int2_core VDDA VSS INP INN VREFN VCM P1 P1A P2 P2A RST_N VBP2 OUTP OUTN SUMP SUMN GATEP GATEN CMNET CMGATE

* make local phase complements
* OTA2 stays idle while RST_N is low, so its CMFB capacitors can be preset.
Xdp2 P2 p2b VDDA VSS nemsd_int2_inv
* NMOS doubled for the series stack of the reset gate
Xdp1 P1 RST_N p1b VDDA VSS nemsd_int2_nand2 wn=1 wp=1
Xdon p1b on VDDA VSS nemsd_int2_inv wn=1 wp=2
Xdr RST_N rstb VDDA VSS nemsd_int2_inv

* place Cs2, 250 fF a side
* The bottom plates sit on OTA1's outputs, which return to VCM while OTA1 idles.
XCsp0 topp INP sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76
XCsn0 topn INN sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76
XCsp1 topp INP sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76
XCsn1 topn INN sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76

* switch the Cs2 top plates
XMtrp topp P2A VREFN VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMtrn topn P2A VREFN VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMtsp topp P1A SUMP VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMtsn topn P1A SUMN VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* place Ci2, 250 fF a side
XCip0 SUMP OUTP sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76
XCin0 SUMN OUTN sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76
XCip1 SUMP OUTP sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76
XCin1 SUMN OUTN sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76

* close the loop around OTA2
* SUMP drives the inverting input for OUTP.
Xota VDDA VSS GATEN GATEP OUTP OUTN VBP2 CMGATE VCM on p1b nemsd_int2_ota
Xcmfb OUTP OUTN CMNET VCM VBP2 on p1b P2 p2b VDDA VSS nemsd_int2_cmfb

* hold the idle outputs at VCM
Xidp OUTP VCM p1b on VDDA VSS nemsd_int2_tg
Xidn OUTN VCM p1b on VDDA VSS nemsd_int2_tg

* preset CC during reset
* With the outputs idle at VCM, holding the CMFB gate at VBP2 leaves CC at its working charge.
Xrstg VBP2 CMNET rstb RST_N VDDA VSS nemsd_int2_tg

* estimated wire load
* The Cs2 bottom plates load INP and INN, and the Ci2 and CC bottom plates load the outputs.
Cwip INP VSS 25f
Cwin INN VSS 25f
Cwsp SUMP VSS 5f
Cwsn SUMN VSS 5f
Cwtp topp VSS 5f
Cwtn topn VSS 5f
Cwop OUTP VSS 35f
Cwon OUTN VSS 35f
.ends nemsd_int2_core

.subckt nemsd_int2 VDDA VSS INP INN VREFN VCM P1 P1A P2 P2A RST_N VBP2 OUTP OUTN
Xcore VDDA VSS INP INN VREFN VCM P1 P1A P2 P2A RST_N VBP2 OUTP OUTN sump sumn sump sumn cmfb cmfb nemsd_int2_core
.ends nemsd_int2
