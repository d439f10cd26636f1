* First integrator
.include sizes.spice

* Inverter
.subckt nemsd_int1_inv A Y VDDA VSS wn=0.42 wp=0.84
XP Y A VDDA VDDA sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XN Y A VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
.ends nemsd_int1_inv

* Two-input NAND
.subckt nemsd_int1_nand2 A B Y VDDA VSS wn=0.84 wp=0.84
XPA Y A VDDA VDDA sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XPB Y B VDDA VDDA sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XNA Y A X VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XNB X B VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
.ends nemsd_int1_nand2

* LVT transmission gate, on while EN is high
.subckt nemsd_int1_tg A B EN ENB VDDA VSS wn=0.42 wp=0.84
XN A EN B VSS sky130_fd_pr__nfet_01v8_lvt w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XP A ENB B VDDA sky130_fd_pr__pfet_01v8_lvt w={wp} l=0.35 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends nemsd_int1_tg

* OTA1 unit currents are 5 uA from VBP1: tail 8 units, each output 6 fixed and 2 under CMFB.
* Current-mirror OTA with series power switches, OUTP = A*(INP - INN)
.subckt nemsd_int1_ota VDDA VSS INP INN OUTP OUTN VBP CMFB VCM ON ONB

* switch the tail
* The PMOS power switches sit on the drain side, so the sources never leave VDDA and
* VBP and CMFB are not kicked when the amplifier wakes.
XMtail st VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w={8*int1_src_w} l={int1_src_l} ad={8*int1_src_w*0.29} as={8*int1_src_w*0.29} pd={2*(8*int1_src_w+0.29)} ps={2*(8*int1_src_w+0.29)}
XMtailsw tail ONB st VDDA sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* steer the tail
XMinp da INP tail VDDA sky130_fd_pr__pfet_01v8_lvt w={int1_in_w} l={int1_in_l} ad={int1_in_w*0.29} as={int1_in_w*0.29} pd={2*(int1_in_w+0.29)} ps={2*(int1_in_w+0.29)}
XMinn db INN tail VDDA sky130_fd_pr__pfet_01v8_lvt w={int1_in_w} l={int1_in_l} ad={int1_in_w*0.29} as={int1_in_w*0.29} pd={2*(int1_in_w+0.29)} ps={2*(int1_in_w+0.29)}

* mirror into low-voltage cascoded diodes, cascode gates on VCM
XMcasda da VCM ea VSS sky130_fd_pr__nfet_01v8_lvt w={0.5*int1_cas_w} l={int1_cas_l} ad={0.5*int1_cas_w*0.29} as={0.5*int1_cas_w*0.29} pd={2*(0.5*int1_cas_w+0.29)} ps={2*(0.5*int1_cas_w+0.29)}
XMdioa ea da sa VSS sky130_fd_pr__nfet_01v8_lvt w={int1_dio_w} l={int1_dio_l} ad={int1_dio_w*0.29} as={int1_dio_w*0.29} pd={2*(int1_dio_w+0.29)} ps={2*(int1_dio_w+0.29)}
XMswda sa ON VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMcasdb db VCM eb VSS sky130_fd_pr__nfet_01v8_lvt w={0.5*int1_cas_w} l={int1_cas_l} ad={0.5*int1_cas_w*0.29} as={0.5*int1_cas_w*0.29} pd={2*(0.5*int1_cas_w+0.29)} ps={2*(0.5*int1_cas_w+0.29)}
XMdiob eb db sb VSS sky130_fd_pr__nfet_01v8_lvt w={int1_dio_w} l={int1_dio_l} ad={int1_dio_w*0.29} as={int1_dio_w*0.29} pd={2*(int1_dio_w+0.29)} ps={2*(int1_dio_w+0.29)}
XMswdb sb ON VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58

* sink twice the diode current at each output
XMcasp OUTP VCM fa VSS sky130_fd_pr__nfet_01v8_lvt w={int1_cas_w} l={int1_cas_l} ad={int1_cas_w*0.29} as={int1_cas_w*0.29} pd={2*(int1_cas_w+0.29)} ps={2*(int1_cas_w+0.29)}
XMsinkp fa da ga VSS sky130_fd_pr__nfet_01v8_lvt w={2*int1_dio_w} l={int1_dio_l} ad={2*int1_dio_w*0.29} as={2*int1_dio_w*0.29} pd={2*(2*int1_dio_w+0.29)} ps={2*(2*int1_dio_w+0.29)}
XMswsp ga ON VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMcasn OUTN VCM fb VSS sky130_fd_pr__nfet_01v8_lvt w={int1_cas_w} l={int1_cas_l} ad={int1_cas_w*0.29} as={int1_cas_w*0.29} pd={2*(int1_cas_w+0.29)} ps={2*(int1_cas_w+0.29)}
XMsinkn fb db gb VSS sky130_fd_pr__nfet_01v8_lvt w={2*int1_dio_w} l={int1_dio_l} ad={2*int1_dio_w*0.29} as={2*int1_dio_w*0.29} pd={2*(2*int1_dio_w+0.29)} ps={2*(2*int1_dio_w+0.29)}
XMswsn gb ON VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58

* source the output current, part fixed and part under common-mode control
XMfixp ua VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w={6*int1_src_w} l={int1_src_l} ad={6*int1_src_w*0.29} as={6*int1_src_w*0.29} pd={2*(6*int1_src_w+0.29)} ps={2*(6*int1_src_w+0.29)}
XMcmp ua CMFB VDDA VDDA sky130_fd_pr__pfet_01v8 w={2*int1_src_w} l={int1_src_l} ad={2*int1_src_w*0.29} as={2*int1_src_w*0.29} pd={2*(2*int1_src_w+0.29)} ps={2*(2*int1_src_w+0.29)}
XMswup OUTP ONB ua VDDA sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMfixn ub VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w={6*int1_src_w} l={int1_src_l} ad={6*int1_src_w*0.29} as={6*int1_src_w*0.29} pd={2*(6*int1_src_w+0.29)} ps={2*(6*int1_src_w+0.29)}
XMcmn ub CMFB VDDA VDDA sky130_fd_pr__pfet_01v8 w={2*int1_src_w} l={int1_src_l} ad={2*int1_src_w*0.29} as={2*int1_src_w*0.29} pd={2*(2*int1_src_w+0.29)} ps={2*(2*int1_src_w+0.29)}
XMswun OUTN ONB ub VDDA sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
.ends nemsd_int1_ota

* Switched-capacitor common-mode feedback
* CS is refreshed to VCM - VBP while the amplifier idles and joins CC while it is on.
.subckt nemsd_int1_cmfb OUTP OUTN CMFB VCM VBP ON ONB REF REFB VDDA VSS
XCcp CMFB OUTP sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76
XCcn CMFB OUTN sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76
XCsp csgp csop sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76
XCsn csgn cson sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76
Xtop OUTP csop ON ONB VDDA VSS nemsd_int1_tg
Xton OUTN cson ON ONB VDDA VSS nemsd_int1_tg
Xtgp CMFB csgp ON ONB VDDA VSS nemsd_int1_tg
Xtgn CMFB csgn ON ONB VDDA VSS nemsd_int1_tg
Xtrop VCM csop REF REFB VDDA VSS nemsd_int1_tg
Xtron VCM cson REF REFB VDDA VSS nemsd_int1_tg
Xtrgp VBP csgp REF REFB VDDA VSS nemsd_int1_tg
Xtrgn VBP csgn REF REFB VDDA VSS nemsd_int1_tg
* estimated wire load
* These are the CS bottom plates, about 10 % of each capacitor.
Cwcop csop VSS 12f
Cwcon cson VSS 12f
.ends nemsd_int1_cmfb

* First integrator with the loop opened at the OTA inputs and the CMFB gate
* SUMP and SUMN are the summing nodes, GATEP and GATEN the input pair gates on their side,
* CMNET the CMFB capacitors and CMGATE the controlled sources. nemsd_int1 joins each pair.
.subckt nemsd_int1_core VDDA VSS VINP VINN VREFP VREFN VCM SEL7 SEL6 SEL5 SEL4 SEL3 SEL2 SEL1 SEL0 P1 P1A P2 P2A P2D VBP1 OUTP OUTN SUMP SUMN GATEP GATEN CMNET CMGATE

* make local phase complements
Xdp1 P1 p1b VDDA VSS nemsd_int1_inv
Xdp2 P2 p2b VDDA VSS nemsd_int1_inv wn=1 wp=2
Xdon p2b on VDDA VSS nemsd_int1_inv wn=2 wp=4

* enable the top plates on P2A and P2D
Xdte P2A P2D teb VDDA VSS nemsd_int1_nand2
Xdtei teb te VDDA VSS nemsd_int1_inv wn=1 wp=2

* delay the DAC enable so that it closes one gate after the top plates
Xdd1 P2D p2db VDDA VSS nemsd_int1_inv
Xdd2 p2db dacen VDDA VSS nemsd_int1_inv wn=1 wp=2

* The DAC and input switches see one 125 fF unit each, so near-minimum sizes settle it in well under 1 ns.

* gate SEL0 and switch unit 0
Xds0 SEL0 selb0 VDDA VSS nemsd_int1_inv
Xda0 SEL0 dacen ona0 VDDA VSS nemsd_int1_nand2
Xdb0 selb0 dacen onb0 VDDA VSS nemsd_int1_nand2
Xdai0 ona0 a0 VDDA VSS nemsd_int1_inv
Xdbi0 onb0 b0 VDDA VSS nemsd_int1_inv
XC1p0 topp bp0 sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76
Xinp0 VINP bp0 P1 p1b VDDA VSS nemsd_int1_tg
XMrpp0 bp0 ona0 VREFP VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMrnp0 bp0 b0 VREFN VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XC1n0 topn bn0 sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76
Xinn0 VINN bn0 P1 p1b VDDA VSS nemsd_int1_tg
XMrnn0 bn0 a0 VREFN VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMrpn0 bn0 onb0 VREFP VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* estimated wire load
Cwbp0 bp0 VSS 13f
Cwbn0 bn0 VSS 13f

* gate SEL1 and switch unit 1
Xds1 SEL1 selb1 VDDA VSS nemsd_int1_inv
Xda1 SEL1 dacen ona1 VDDA VSS nemsd_int1_nand2
Xdb1 selb1 dacen onb1 VDDA VSS nemsd_int1_nand2
Xdai1 ona1 a1 VDDA VSS nemsd_int1_inv
Xdbi1 onb1 b1 VDDA VSS nemsd_int1_inv
XC1p1 topp bp1 sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76
Xinp1 VINP bp1 P1 p1b VDDA VSS nemsd_int1_tg
XMrpp1 bp1 ona1 VREFP VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMrnp1 bp1 b1 VREFN VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XC1n1 topn bn1 sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76
Xinn1 VINN bn1 P1 p1b VDDA VSS nemsd_int1_tg
XMrnn1 bn1 a1 VREFN VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMrpn1 bn1 onb1 VREFP VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* estimated wire load
Cwbp1 bp1 VSS 13f
Cwbn1 bn1 VSS 13f

* gate SEL2 and switch unit 2
Xds2 SEL2 selb2 VDDA VSS nemsd_int1_inv
Xda2 SEL2 dacen ona2 VDDA VSS nemsd_int1_nand2
Xdb2 selb2 dacen onb2 VDDA VSS nemsd_int1_nand2
Xdai2 ona2 a2 VDDA VSS nemsd_int1_inv
Xdbi2 onb2 b2 VDDA VSS nemsd_int1_inv
XC1p2 topp bp2 sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76
Xinp2 VINP bp2 P1 p1b VDDA VSS nemsd_int1_tg
XMrpp2 bp2 ona2 VREFP VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMrnp2 bp2 b2 VREFN VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XC1n2 topn bn2 sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76
Xinn2 VINN bn2 P1 p1b VDDA VSS nemsd_int1_tg
XMrnn2 bn2 a2 VREFN VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMrpn2 bn2 onb2 VREFP VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* estimated wire load
Cwbp2 bp2 VSS 13f
Cwbn2 bn2 VSS 13f

* gate SEL3 and switch unit 3
Xds3 SEL3 selb3 VDDA VSS nemsd_int1_inv
Xda3 SEL3 dacen ona3 VDDA VSS nemsd_int1_nand2
Xdb3 selb3 dacen onb3 VDDA VSS nemsd_int1_nand2
Xdai3 ona3 a3 VDDA VSS nemsd_int1_inv
Xdbi3 onb3 b3 VDDA VSS nemsd_int1_inv
XC1p3 topp bp3 sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76
Xinp3 VINP bp3 P1 p1b VDDA VSS nemsd_int1_tg
XMrpp3 bp3 ona3 VREFP VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMrnp3 bp3 b3 VREFN VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XC1n3 topn bn3 sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76
Xinn3 VINN bn3 P1 p1b VDDA VSS nemsd_int1_tg
XMrnn3 bn3 a3 VREFN VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMrpn3 bn3 onb3 VREFP VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* estimated wire load
Cwbp3 bp3 VSS 13f
Cwbn3 bn3 VSS 13f

* gate SEL4 and switch unit 4
Xds4 SEL4 selb4 VDDA VSS nemsd_int1_inv
Xda4 SEL4 dacen ona4 VDDA VSS nemsd_int1_nand2
Xdb4 selb4 dacen onb4 VDDA VSS nemsd_int1_nand2
Xdai4 ona4 a4 VDDA VSS nemsd_int1_inv
Xdbi4 onb4 b4 VDDA VSS nemsd_int1_inv
XC1p4 topp bp4 sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76
Xinp4 VINP bp4 P1 p1b VDDA VSS nemsd_int1_tg
XMrpp4 bp4 ona4 VREFP VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMrnp4 bp4 b4 VREFN VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XC1n4 topn bn4 sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76
Xinn4 VINN bn4 P1 p1b VDDA VSS nemsd_int1_tg
XMrnn4 bn4 a4 VREFN VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMrpn4 bn4 onb4 VREFP VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* estimated wire load
Cwbp4 bp4 VSS 13f
Cwbn4 bn4 VSS 13f

* gate SEL5 and switch unit 5
Xds5 SEL5 selb5 VDDA VSS nemsd_int1_inv
Xda5 SEL5 dacen ona5 VDDA VSS nemsd_int1_nand2
Xdb5 selb5 dacen onb5 VDDA VSS nemsd_int1_nand2
Xdai5 ona5 a5 VDDA VSS nemsd_int1_inv
Xdbi5 onb5 b5 VDDA VSS nemsd_int1_inv
XC1p5 topp bp5 sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76
Xinp5 VINP bp5 P1 p1b VDDA VSS nemsd_int1_tg
XMrpp5 bp5 ona5 VREFP VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMrnp5 bp5 b5 VREFN VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XC1n5 topn bn5 sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76
Xinn5 VINN bn5 P1 p1b VDDA VSS nemsd_int1_tg
XMrnn5 bn5 a5 VREFN VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMrpn5 bn5 onb5 VREFP VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* estimated wire load
Cwbp5 bp5 VSS 13f
Cwbn5 bn5 VSS 13f

* gate SEL6 and switch unit 6
Xds6 SEL6 selb6 VDDA VSS nemsd_int1_inv
Xda6 SEL6 dacen ona6 VDDA VSS nemsd_int1_nand2
Xdb6 selb6 dacen onb6 VDDA VSS nemsd_int1_nand2
Xdai6 ona6 a6 VDDA VSS nemsd_int1_inv
Xdbi6 onb6 b6 VDDA VSS nemsd_int1_inv
XC1p6 topp bp6 sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76
Xinp6 VINP bp6 P1 p1b VDDA VSS nemsd_int1_tg
XMrpp6 bp6 ona6 VREFP VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMrnp6 bp6 b6 VREFN VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XC1n6 topn bn6 sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76
Xinn6 VINN bn6 P1 p1b VDDA VSS nemsd_int1_tg
XMrnn6 bn6 a6 VREFN VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMrpn6 bn6 onb6 VREFP VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* estimated wire load
Cwbp6 bp6 VSS 13f
Cwbn6 bn6 VSS 13f

* gate SEL7 and switch unit 7
Xds7 SEL7 selb7 VDDA VSS nemsd_int1_inv
Xda7 SEL7 dacen ona7 VDDA VSS nemsd_int1_nand2
Xdb7 selb7 dacen onb7 VDDA VSS nemsd_int1_nand2
Xdai7 ona7 a7 VDDA VSS nemsd_int1_inv
Xdbi7 onb7 b7 VDDA VSS nemsd_int1_inv
XC1p7 topp bp7 sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76
Xinp7 VINP bp7 P1 p1b VDDA VSS nemsd_int1_tg
XMrpp7 bp7 ona7 VREFP VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMrnp7 bp7 b7 VREFN VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XC1n7 topn bn7 sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76
Xinn7 VINN bn7 P1 p1b VDDA VSS nemsd_int1_tg
XMrnn7 bn7 a7 VREFN VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMrpn7 bn7 onb7 VREFP VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* estimated wire load
Cwbp7 bp7 VSS 13f
Cwbn7 bn7 VSS 13f

* switch the C1 top plates
* The summing-node switches are 4 um wide to keep their pole with 1 pF near 500 MHz.
XMtrp topp P1A VREFN VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMtrn topn P1A VREFN VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMtsp topp te SUMP VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMtsn topn te SUMN VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* place Ci1 as eight units a side, top plates on the summing nodes
XCip0 SUMP OUTP sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76
XCip1 SUMP OUTP sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76
XCip2 SUMP OUTP sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76
XCip3 SUMP OUTP sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76
XCip4 SUMP OUTP sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76
XCip5 SUMP OUTP sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76
XCip6 SUMP OUTP sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76
XCip7 SUMP OUTP sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76
XCin0 SUMN OUTN sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76
XCin1 SUMN OUTN sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76
XCin2 SUMN OUTN sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76
XCin3 SUMN OUTN sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76
XCin4 SUMN OUTN sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76
XCin5 SUMN OUTN sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76
XCin6 SUMN OUTN sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76
XCin7 SUMN OUTN sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76

* close the loop around OTA1
* SUMP drives the inverting input for OUTP.
Xota VDDA VSS GATEN GATEP OUTP OUTN VBP1 CMGATE VCM on p2b nemsd_int1_ota
Xcmfb OUTP OUTN CMNET VCM VBP1 on p2b P1 p1b VDDA VSS nemsd_int1_cmfb

* hold the idle outputs at VCM
Xidp OUTP VCM p2b on VDDA VSS nemsd_int1_tg wn=1 wp=2
Xidn OUTN VCM p2b on VDDA VSS nemsd_int1_tg wn=1 wp=2

* estimated wire load
* The Ci1 and CC bottom plates add about 110 fF to each output.
Cwsp SUMP VSS 10f
Cwsn SUMN VSS 10f
Cwtp topp VSS 20f
Cwtn topn VSS 20f
Cwop OUTP VSS 115f
Cwon OUTN VSS 115f
.ends nemsd_int1_core

.subckt nemsd_int1 VDDA VSS VINP VINN VREFP VREFN VCM SEL7 SEL6 SEL5 SEL4 SEL3 SEL2 SEL1 SEL0 P1 P1A P2 P2A P2D VBP1 OUTP OUTN
Xcore VDDA VSS VINP VINN VREFP VREFN VCM SEL7 SEL6 SEL5 SEL4 SEL3 SEL2 SEL1 SEL0 P1 P1A P2 P2A P2D VBP1 OUTP OUTN sump sumn sump sumn cmfb cmfb nemsd_int1_core
.ends nemsd_int1
