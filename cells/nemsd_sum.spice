* Feedforward summer
.subckt nemsd_sum VDDA VSS VINP VINN X1P X1N X2P X2N VCM P1 P2 P2A SP SN

* make local phase complements
XMp1bn p1b P1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMp1bp p1b P1 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMp2bn p2b P2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMp2bp p2b P2 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMp2abn p2ab P2A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMp2abp p2ab P2A VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* reset S to VCM
XMrspn SP P2A VCM VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMrspp SP p2ab VCM VDDA sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMrsnn SN P2A VCM VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMrsnp SN p2ab VCM VDDA sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* sample the input on Cf0
XMinpn bottomp P1 VINP VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMinpp bottomp p1b VINP VDDA sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMinnn bottomn P1 VINN VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMinnp bottomn p1b VINN VDDA sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* return Cf0 to VCM
XMcmpn bottomp P2 VCM VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMcmpp bottomp p2b VCM VDDA sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMcmnn bottomn P2 VCM VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMcmnp bottomn p2b VCM VDDA sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* feedforward capacitors, 250 fF each
* Cf1 is cross-connected because its bottom plate moves from x1 to VCM, which would otherwise subtract x1.
XCf0p SP bottomp sky130_fd_pr__cap_mim_m3_1 w=11.18 l=11.18
XCf1p SP X1N sky130_fd_pr__cap_mim_m3_1 w=11.18 l=11.18
XCf2p SP X2P sky130_fd_pr__cap_mim_m3_1 w=11.18 l=11.18
XCf0n SN bottomn sky130_fd_pr__cap_mim_m3_1 w=11.18 l=11.18
XCf1n SN X1P sky130_fd_pr__cap_mim_m3_1 w=11.18 l=11.18
XCf2n SN X2N sky130_fd_pr__cap_mim_m3_1 w=11.18 l=11.18

* estimated wire load
Cwsp SP VSS 15f
Cwsn SN VSS 15f

* estimated wire load
* MIM bottom plates, about 10 % of each capacitor
Cwb0p bottomp VSS 25f
Cwb0n bottomn VSS 25f
Cwb1p X1N VSS 25f
Cwb1n X1P VSS 25f
Cwb2p X2P VSS 25f
Cwb2n X2N VSS 25f

.ends nemsd_sum
