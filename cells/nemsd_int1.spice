* First integrator
.include sizes.spice

* chopper switch widths, input and output
* The input switches see about 0.08 V of overdrive at ss, 1.7 V, -40 C, where 8 um is about 600 ohm
* and wider adds more mirror-node capacitance than it saves. The output switches stay at 2 um,
* because their junctions load the cascode source, and 1 um drops the sink drain out of saturation.
.param int1_chi_w=8 int1_cho_w=2

* LVT transmission gate, on while EN is high
.subckt nemsd_int1_tg A B EN ENB VDDA VSS wn=0.42 wp=0.84
XN A EN B VSS sky130_fd_pr__nfet_01v8_lvt w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XP A ENB B VDDA sky130_fd_pr__pfet_01v8_lvt w={wp} l=0.35 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends nemsd_int1_tg

* OTA1 unit currents are 7 uA from VBP1: tail 8 units, each output 4 fixed and 4 under CMFB.
* Current-mirror OTA with series power switches, OUTP = A*(INP - INN)
.subckt nemsd_int1_ota VDDA VSS INP INN OUTP OUTN VBP CMFB VCM ON ONB CH CHB

* switch the tail
* The PMOS power switches sit on the drain side, so the sources never leave VDDA and
* VBP and CMFB are not kicked when the amplifier wakes.
XMtail st VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w={8*int1_src_w} l={int1_src_l} ad={8*int1_src_w*0.29} as={8*int1_src_w*0.29} pd={2*(8*int1_src_w+0.29)} ps={2*(8*int1_src_w+0.29)}
XMtailsw tail ONB st VDDA sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* steer the tail
* The pair is long and wide because its offset adds straight to the DC error.
XMinp pa INP tail VDDA sky130_fd_pr__pfet_01v8_lvt w={int1_in_w} l={int1_in_l} ad={int1_in_w*0.29} as={int1_in_w*0.29} pd={2*(int1_in_w+0.29)} ps={2*(int1_in_w+0.29)}
XMinn pb INN tail VDDA sky130_fd_pr__pfet_01v8_lvt w={int1_in_w} l={int1_in_l} ad={int1_in_w*0.29} as={int1_in_w*0.29} pd={2*(int1_in_w+0.29)} ps={2*(int1_in_w+0.29)}

* chop the pair currents into the mirror
* CHB high wires each pair drain to its own side, CH high crosses them. The cut sits exactly at the
* pair drains, because a cut further into da or db latches the diodes or reverses the loop.
XMchia pa CHB da VSS sky130_fd_pr__nfet_01v8_lvt w={int1_chi_w} l=0.15 ad={int1_chi_w*0.29} as={int1_chi_w*0.29} pd={2*(int1_chi_w+0.29)} ps={2*(int1_chi_w+0.29)}
XMchib pb CHB db VSS sky130_fd_pr__nfet_01v8_lvt w={int1_chi_w} l=0.15 ad={int1_chi_w*0.29} as={int1_chi_w*0.29} pd={2*(int1_chi_w+0.29)} ps={2*(int1_chi_w+0.29)}
XMchxa pa CH db VSS sky130_fd_pr__nfet_01v8_lvt w={int1_chi_w} l=0.15 ad={int1_chi_w*0.29} as={int1_chi_w*0.29} pd={2*(int1_chi_w+0.29)} ps={2*(int1_chi_w+0.29)}
XMchxb pb CH da VSS sky130_fd_pr__nfet_01v8_lvt w={int1_chi_w} l=0.15 ad={int1_chi_w*0.29} as={int1_chi_w*0.29} pd={2*(int1_chi_w+0.29)} ps={2*(int1_chi_w+0.29)}

* mirror into low-voltage cascoded diodes, cascode gates on VCM
* The mirror and sinks are standard VT at gm/ID 10, which halves their share of the offset against LVT at gm/ID 15.
XMcasda da VCM ea VSS sky130_fd_pr__nfet_01v8_lvt w={0.5*int1_cas_w} l={int1_cas_l} ad={0.5*int1_cas_w*0.29} as={0.5*int1_cas_w*0.29} pd={2*(0.5*int1_cas_w+0.29)} ps={2*(0.5*int1_cas_w+0.29)}
XMdioa ea da sa VSS sky130_fd_pr__nfet_01v8 w={int1_dio_w} l={int1_dio_l} ad={int1_dio_w*0.29} as={int1_dio_w*0.29} pd={2*(int1_dio_w+0.29)} ps={2*(int1_dio_w+0.29)}
XMswda sa ON VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMcasdb db VCM eb VSS sky130_fd_pr__nfet_01v8_lvt w={0.5*int1_cas_w} l={int1_cas_l} ad={0.5*int1_cas_w*0.29} as={0.5*int1_cas_w*0.29} pd={2*(0.5*int1_cas_w+0.29)} ps={2*(0.5*int1_cas_w+0.29)}
XMdiob eb db sb VSS sky130_fd_pr__nfet_01v8 w={int1_dio_w} l={int1_dio_l} ad={int1_dio_w*0.29} as={int1_dio_w*0.29} pd={2*(int1_dio_w+0.29)} ps={2*(int1_dio_w+0.29)}
XMswdb sb ON VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58

* sink twice the diode current at each output
XMcasp OUTP VCM fa VSS sky130_fd_pr__nfet_01v8_lvt w={int1_cas_w} l={int1_cas_l} ad={int1_cas_w*0.29} as={int1_cas_w*0.29} pd={2*(int1_cas_w+0.29)} ps={2*(int1_cas_w+0.29)}
XMsinkp ka da ga VSS sky130_fd_pr__nfet_01v8 w={2*int1_dio_w} l={int1_dio_l} ad={2*int1_dio_w*0.29} as={2*int1_dio_w*0.29} pd={2*(2*int1_dio_w+0.29)} ps={2*(2*int1_dio_w+0.29)}
XMswsp ga ON VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMcasn OUTN VCM fb VSS sky130_fd_pr__nfet_01v8_lvt w={int1_cas_w} l={int1_cas_l} ad={int1_cas_w*0.29} as={int1_cas_w*0.29} pd={2*(int1_cas_w+0.29)} ps={2*(int1_cas_w+0.29)}
XMsinkn kb db gb VSS sky130_fd_pr__nfet_01v8 w={2*int1_dio_w} l={int1_dio_l} ad={2*int1_dio_w*0.29} as={2*int1_dio_w*0.29} pd={2*(2*int1_dio_w+0.29)} ps={2*(2*int1_dio_w+0.29)}
XMswsn gb ON VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58

* chop the sink currents back to their outputs
* The output chopper flips with the input chopper, so the loop keeps its sign in both states.
* Its switches sit near 0.25 V with the full gate drive and add little to the cascode source.
XMcoa ka CHB fa VSS sky130_fd_pr__nfet_01v8 w={int1_cho_w} l=0.15 ad={int1_cho_w*0.29} as={int1_cho_w*0.29} pd={2*(int1_cho_w+0.29)} ps={2*(int1_cho_w+0.29)}
XMcob kb CHB fb VSS sky130_fd_pr__nfet_01v8 w={int1_cho_w} l=0.15 ad={int1_cho_w*0.29} as={int1_cho_w*0.29} pd={2*(int1_cho_w+0.29)} ps={2*(int1_cho_w+0.29)}
XMcoxa ka CH fb VSS sky130_fd_pr__nfet_01v8 w={int1_cho_w} l=0.15 ad={int1_cho_w*0.29} as={int1_cho_w*0.29} pd={2*(int1_cho_w+0.29)} ps={2*(int1_cho_w+0.29)}
XMcoxb kb CH fa VSS sky130_fd_pr__nfet_01v8 w={int1_cho_w} l=0.15 ad={int1_cho_w*0.29} as={int1_cho_w*0.29} pd={2*(int1_cho_w+0.29)} ps={2*(int1_cho_w+0.29)}

* source the output current, half fixed and half under common-mode control
* The output common mode moves by the sink mismatch over the CMFB devices' gm, and with a quarter
* of the current under control one sample of the drawn cell sat 12 mV from VCM.
XMfixp ua VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w={4*int1_src_w} l={int1_src_l} ad={4*int1_src_w*0.29} as={4*int1_src_w*0.29} pd={2*(4*int1_src_w+0.29)} ps={2*(4*int1_src_w+0.29)}
XMcmp ua CMFB VDDA VDDA sky130_fd_pr__pfet_01v8 w={4*int1_src_w} l={int1_src_l} ad={4*int1_src_w*0.29} as={4*int1_src_w*0.29} pd={2*(4*int1_src_w+0.29)} ps={2*(4*int1_src_w+0.29)}
XMswup OUTP ONB ua VDDA sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMfixn ub VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w={4*int1_src_w} l={int1_src_l} ad={4*int1_src_w*0.29} as={4*int1_src_w*0.29} pd={2*(4*int1_src_w+0.29)} ps={2*(4*int1_src_w+0.29)}
XMcmn ub CMFB VDDA VDDA sky130_fd_pr__pfet_01v8 w={4*int1_src_w} l={int1_src_l} ad={4*int1_src_w*0.29} as={4*int1_src_w*0.29} pd={2*(4*int1_src_w+0.29)} ps={2*(4*int1_src_w+0.29)}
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
.ends nemsd_int1_cmfb

* DAC unit with its C1 pair, input and reference switches and SEL gating
* The switches see one 125 fF unit each, so near-minimum sizes settle it in well under 1 ns.
.subckt nemsd_int1_unit VDDA VSS VINP VINN VREFP VREFN SEL DACEN P1 P1B TOPP TOPN

* gate SEL with the DAC enable
Xds SEL VSS VSS VDDA VDDA selb sky130_fd_sc_hd__inv_1
Xda SEL DACEN VSS VSS VDDA VDDA ona sky130_fd_sc_hd__nand2_1
Xdb selb DACEN VSS VSS VDDA VDDA onb sky130_fd_sc_hd__nand2_1
Xdai ona VSS VSS VDDA VDDA a sky130_fd_sc_hd__inv_1
Xdbi onb VSS VSS VDDA VDDA b sky130_fd_sc_hd__inv_1

* switch the P side
XC1p TOPP bp sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76
Xinp VINP bp P1 P1B VDDA VSS nemsd_int1_tg
XMrpp bp ona VREFP VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMrnp bp b VREFN VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* switch the N side
XC1n TOPN bn sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76
Xinn VINN bn P1 P1B VDDA VSS nemsd_int1_tg
XMrnn bn a VREFN VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMrpn bn onb VREFP VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends nemsd_int1_unit

* First integrator with the loop opened at the OTA inputs and the CMFB gate
* SUMP and SUMN are the summing nodes, GATEP and GATEN the input pair gates on their side,
* CMNET the CMFB capacitors and CMGATE the controlled sources. nemsd_int1 joins each pair.
.subckt nemsd_int1_core VDDA VSS VINP VINN VREFP VREFN VCM SEL7 SEL6 SEL5 SEL4 SEL3 SEL2 SEL1 SEL0 P1 P1A P2 P2A P2D CH CHB RST_N VBP1 OUTP OUTN SUMP SUMN GATEP GATEN CMNET CMGATE

* make local phase complements
* OTA1 stays idle while RST_N is low. The clock generator rests in P2 through the supply ramp,
* where OTA1 would otherwise wake with its CMFB capacitors uncharged and pull x1 to VSS.
* The reset gate sits ahead of the inv_2 that drives p2b. Driving p2b from the nand2_1 itself
* slowed the switch edges and doubled the cycle-to-cycle spread of x1's common mode.
Xdp1 P1 VSS VSS VDDA VDDA p1b sky130_fd_sc_hd__inv_1
Xdr RST_N VSS VSS VDDA VDDA rstb sky130_fd_sc_hd__inv_1
Xdp2g P2 RST_N VSS VSS VDDA VDDA p2gb sky130_fd_sc_hd__nand2_1
Xdp2h p2gb VSS VSS VDDA VDDA p2g sky130_fd_sc_hd__inv_1
Xdp2 p2g VSS VSS VDDA VDDA p2b sky130_fd_sc_hd__inv_2
Xdon p2b VSS VSS VDDA VDDA on sky130_fd_sc_hd__inv_4

* enable the top plates on P2A and P2D
Xdte P2A P2D VSS VSS VDDA VDDA teb sky130_fd_sc_hd__nand2_1
Xdtei teb VSS VSS VDDA VDDA te sky130_fd_sc_hd__inv_2

* delay the DAC enable so that it closes one gate after the top plates
Xdd1 P2D VSS VSS VDDA VDDA p2db sky130_fd_sc_hd__inv_1
Xdd2 p2db VSS VSS VDDA VDDA dacen sky130_fd_sc_hd__inv_2

* switch the eight DAC units
Xu0 VDDA VSS VINP VINN VREFP VREFN SEL0 dacen P1 p1b topp topn nemsd_int1_unit
Xu1 VDDA VSS VINP VINN VREFP VREFN SEL1 dacen P1 p1b topp topn nemsd_int1_unit
Xu2 VDDA VSS VINP VINN VREFP VREFN SEL2 dacen P1 p1b topp topn nemsd_int1_unit
Xu3 VDDA VSS VINP VINN VREFP VREFN SEL3 dacen P1 p1b topp topn nemsd_int1_unit
Xu4 VDDA VSS VINP VINN VREFP VREFN SEL4 dacen P1 p1b topp topn nemsd_int1_unit
Xu5 VDDA VSS VINP VINN VREFP VREFN SEL5 dacen P1 p1b topp topn nemsd_int1_unit
Xu6 VDDA VSS VINP VINN VREFP VREFN SEL6 dacen P1 p1b topp topn nemsd_int1_unit
Xu7 VDDA VSS VINP VINN VREFP VREFN SEL7 dacen P1 p1b topp topn nemsd_int1_unit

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
Xota VDDA VSS GATEN GATEP OUTP OUTN VBP1 CMGATE VCM on p2b CH CHB nemsd_int1_ota
Xcmfb OUTP OUTN CMNET VCM VBP1 on p2b P1 p1b VDDA VSS nemsd_int1_cmfb

* hold the idle outputs at VCM
Xidp OUTP VCM p2b on VDDA VSS nemsd_int1_tg wn=1 wp=2
Xidn OUTN VCM p2b on VDDA VSS nemsd_int1_tg wn=1 wp=2

* load the outputs to lower the crossover
* The input chopper's resistance with the pair's drain costs about 5 deg with C1 open. One 125 fF unit a
* side lowers that crossover by some 10 % and keeps 60 deg at ss, 1.7 V, -40 C with low capacitors.
XClp OUTP VSS sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76
XCln OUTN VSS sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76

* preset CC and the summing nodes during reset
* With the outputs idle at VCM, holding the CMFB gate at VBP1 and the summing nodes at VREFN leaves
* CC and Ci1 at their working charge. A summing node left near 0.85 V from the ramp starves the
* input pair at the first P2, and x1 runs to VDDA. The switches only hold the nodes, so they are
* of minimum size to keep their junctions off the summing nodes.
Xrstg VBP1 CMNET rstb RST_N VDDA VSS nemsd_int1_tg
XMrsp SUMP rstb VREFN VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMrsn SUMN rstb VREFN VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends nemsd_int1_core

.subckt nemsd_int1 VDDA VSS VINP VINN VREFP VREFN VCM SEL7 SEL6 SEL5 SEL4 SEL3 SEL2 SEL1 SEL0 P1 P1A P2 P2A P2D CH CHB RST_N VBP1 OUTP OUTN
Xcore VDDA VSS VINP VINN VREFP VREFN VCM SEL7 SEL6 SEL5 SEL4 SEL3 SEL2 SEL1 SEL0 P1 P1A P2 P2A P2D CH CHB RST_N VBP1 OUTP OUTN sump sumn sump sumn cmfb cmfb nemsd_int1_core
.ends nemsd_int1
