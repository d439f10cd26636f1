* Amplifier bias
.include sizes.spice

.subckt nemsd_bias VDDA VSS IBIAS VBP1 VBP2

* IBIAS input diode
XMin IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w={bias_n_w} l={bias_n_l} ad={bias_n_ad} as={bias_n_ad} pd={bias_n_pd} ps={bias_n_pd}

* VBP1, 7 uA
* OTA1 units of 7 uA settle a full-scale step to 0.025 % at ss_1v7_m40, where 5 uA left 0.038 %.
XMn1 VBP1 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w={1.4*bias_n_w} l={bias_n_l} ad={1.4*bias_n_ad} as={1.4*bias_n_ad} pd={2*(1.4*bias_n_w+0.29)} ps={2*(1.4*bias_n_w+0.29)}
XMp1 VBP1 VBP1 VDDA VDDA sky130_fd_pr__pfet_01v8 w={bias_p1_w} l={bias_p1_l} ad={bias_p1_ad} as={bias_p1_ad} pd={bias_p1_pd} ps={bias_p1_pd}

* VBP2, 3 uA
XMn2 VBP2 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w={0.6*bias_n_w} l={bias_n_l} ad={0.6*bias_n_ad} as={0.6*bias_n_ad} pd={2*(0.6*bias_n_w+0.29)} ps={2*(0.6*bias_n_w+0.29)}
XMp2 VBP2 VBP2 VDDA VDDA sky130_fd_pr__pfet_01v8 w={bias_p2_w} l={bias_p2_l} ad={bias_p2_ad} as={bias_p2_ad} pd={bias_p2_pd} ps={bias_p2_pd}

* decouple the gates to VDDA
* The amplifier sources move VBP when their switches close; the MIM capacitors hold the dip small.
XC1 VBP1 VDDA sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
XC2 VBP2 VDDA sky130_fd_pr__cap_mim_m3_1 w=11 l=11

.ends nemsd_bias
