* Threshold ladder
.subckt nemsd_ladder VREFP VREFN VSS T7 T6 T5 T4 T3 T2 T1 T0

* upper end
* Twenty and three quarter units at each end against two per step put T7 - T0 at 14/55.5 of
* VREFP - VREFN (252 mV). The ratio comes from the attenuation 3 S / y from y = u + x1 + x2 to S,
* read 0.2 ns before STROBE rises in a transient of nemsd_sum loaded by nemsd_quant and clocked by
* nemsd_clkgen, at y = +-0.875 V: 0.864 at tt_1v8_27, 0.878 at ss_1v7_m40 and 0.848 at ff_1v9_105.
* Threshold 7 then sits at y = 0.876 V at tt, 0.862 V at ss and 0.893 V at ff, before the kick
* of the comparators at the strobe, which the tap decoupling below balances.
* The fraction is a parallel pair and a parallel quad of units, so every piece matches the taps.
XRupper1 VREFP upper1 VSS sky130_fd_pr__res_high_po_0p69 l=2
XRupper2 upper1 upper2 VSS sky130_fd_pr__res_high_po_0p69 l=2
XRupper3 upper2 upper3 VSS sky130_fd_pr__res_high_po_0p69 l=2
XRupper4 upper3 upper4 VSS sky130_fd_pr__res_high_po_0p69 l=2
XRupper5 upper4 upper5 VSS sky130_fd_pr__res_high_po_0p69 l=2
XRupper6 upper5 upper6 VSS sky130_fd_pr__res_high_po_0p69 l=2
XRupper7 upper6 upper7 VSS sky130_fd_pr__res_high_po_0p69 l=2
XRupper8 upper7 upper8 VSS sky130_fd_pr__res_high_po_0p69 l=2
XRupper9 upper8 upper9 VSS sky130_fd_pr__res_high_po_0p69 l=2
XRupper10 upper9 upper10 VSS sky130_fd_pr__res_high_po_0p69 l=2
XRupper11 upper10 upper11 VSS sky130_fd_pr__res_high_po_0p69 l=2
XRupper12 upper11 upper12 VSS sky130_fd_pr__res_high_po_0p69 l=2
XRupper13 upper12 upper13 VSS sky130_fd_pr__res_high_po_0p69 l=2
XRupper14 upper13 upper14 VSS sky130_fd_pr__res_high_po_0p69 l=2
XRupper15 upper14 upper15 VSS sky130_fd_pr__res_high_po_0p69 l=2
XRupper16 upper15 upper16 VSS sky130_fd_pr__res_high_po_0p69 l=2
XRupper17 upper16 upper17 VSS sky130_fd_pr__res_high_po_0p69 l=2
XRupper18 upper17 upper18 VSS sky130_fd_pr__res_high_po_0p69 l=2
XRupper19 upper18 upper19 VSS sky130_fd_pr__res_high_po_0p69 l=2
XRupper20 upper19 upper20 VSS sky130_fd_pr__res_high_po_0p69 l=2
XRupperhalf1 upper20 upperhalf VSS sky130_fd_pr__res_high_po_0p69 l=2
XRupperhalf2 upper20 upperhalf VSS sky130_fd_pr__res_high_po_0p69 l=2
XRupperquarter1 upperhalf T7 VSS sky130_fd_pr__res_high_po_0p69 l=2
XRupperquarter2 upperhalf T7 VSS sky130_fd_pr__res_high_po_0p69 l=2
XRupperquarter3 upperhalf T7 VSS sky130_fd_pr__res_high_po_0p69 l=2
XRupperquarter4 upperhalf T7 VSS sky130_fd_pr__res_high_po_0p69 l=2

* threshold taps
XRtap7a T7 middle7 VSS sky130_fd_pr__res_high_po_0p69 l=2
XRtap7b middle7 T6 VSS sky130_fd_pr__res_high_po_0p69 l=2
XRtap6a T6 middle6 VSS sky130_fd_pr__res_high_po_0p69 l=2
XRtap6b middle6 T5 VSS sky130_fd_pr__res_high_po_0p69 l=2
XRtap5a T5 middle5 VSS sky130_fd_pr__res_high_po_0p69 l=2
XRtap5b middle5 T4 VSS sky130_fd_pr__res_high_po_0p69 l=2
XRtap4a T4 middle4 VSS sky130_fd_pr__res_high_po_0p69 l=2
XRtap4b middle4 T3 VSS sky130_fd_pr__res_high_po_0p69 l=2
XRtap3a T3 middle3 VSS sky130_fd_pr__res_high_po_0p69 l=2
XRtap3b middle3 T2 VSS sky130_fd_pr__res_high_po_0p69 l=2
XRtap2a T2 middle2 VSS sky130_fd_pr__res_high_po_0p69 l=2
XRtap2b middle2 T1 VSS sky130_fd_pr__res_high_po_0p69 l=2
XRtap1a T1 middle1 VSS sky130_fd_pr__res_high_po_0p69 l=2
XRtap1b middle1 T0 VSS sky130_fd_pr__res_high_po_0p69 l=2

* lower end
XRlower1 T0 lower1 VSS sky130_fd_pr__res_high_po_0p69 l=2
XRlower2 lower1 lower2 VSS sky130_fd_pr__res_high_po_0p69 l=2
XRlower3 lower2 lower3 VSS sky130_fd_pr__res_high_po_0p69 l=2
XRlower4 lower3 lower4 VSS sky130_fd_pr__res_high_po_0p69 l=2
XRlower5 lower4 lower5 VSS sky130_fd_pr__res_high_po_0p69 l=2
XRlower6 lower5 lower6 VSS sky130_fd_pr__res_high_po_0p69 l=2
XRlower7 lower6 lower7 VSS sky130_fd_pr__res_high_po_0p69 l=2
XRlower8 lower7 lower8 VSS sky130_fd_pr__res_high_po_0p69 l=2
XRlower9 lower8 lower9 VSS sky130_fd_pr__res_high_po_0p69 l=2
XRlower10 lower9 lower10 VSS sky130_fd_pr__res_high_po_0p69 l=2
XRlower11 lower10 lower11 VSS sky130_fd_pr__res_high_po_0p69 l=2
XRlower12 lower11 lower12 VSS sky130_fd_pr__res_high_po_0p69 l=2
XRlower13 lower12 lower13 VSS sky130_fd_pr__res_high_po_0p69 l=2
XRlower14 lower13 lower14 VSS sky130_fd_pr__res_high_po_0p69 l=2
XRlower15 lower14 lower15 VSS sky130_fd_pr__res_high_po_0p69 l=2
XRlower16 lower15 lower16 VSS sky130_fd_pr__res_high_po_0p69 l=2
XRlower17 lower16 lower17 VSS sky130_fd_pr__res_high_po_0p69 l=2
XRlower18 lower17 lower18 VSS sky130_fd_pr__res_high_po_0p69 l=2
XRlower19 lower18 lower19 VSS sky130_fd_pr__res_high_po_0p69 l=2
XRlower20 lower19 lower20 VSS sky130_fd_pr__res_high_po_0p69 l=2
XRlowerhalf1 lower20 lowerhalf VSS sky130_fd_pr__res_high_po_0p69 l=2
XRlowerhalf2 lower20 lowerhalf VSS sky130_fd_pr__res_high_po_0p69 l=2
XRlowerquarter1 lowerhalf VREFN VSS sky130_fd_pr__res_high_po_0p69 l=2
XRlowerquarter2 lowerhalf VREFN VSS sky130_fd_pr__res_high_po_0p69 l=2
XRlowerquarter3 lowerhalf VREFN VSS sky130_fd_pr__res_high_po_0p69 l=2
XRlowerquarter4 lowerhalf VREFN VSS sky130_fd_pr__res_high_po_0p69 l=2

* decouple the taps
* About 70 fF on each tap lets the taps fall with S when the eight comparators kick both at the
* strobe, so the signal and reference pairs decide at nearly the same common mode. A pair that
* decides lower has less gain, which scales every threshold by the ratio of the two gains.
* S is softer in the modulator than with the integrator outputs driven by sources, because x2
* follows the kick through Cf2 once Cs2 has left OTA2's summing node, so the value was set with
* a live OTA2 (bench quant_loop). There the thresholds sat at 1.56 to 1.58 times their tap
* differences with 127 fF and at 0.94 to 1.07 times with 70 fF at tt_1v8_27, at 1.08 to 1.20
* times at ss_1v7_m40 and at 0.87 to 0.95 times at ff_1v9_105, where 127 fF gave 1.38 to 1.41.
* The spread over the corners follows the speed of OTA2. In the modulator at -0.7 FS the two
* thresholds it crosses sat at 1.03 and 0.95 times at tt_1v8_27 and at 1.17 and 1.13 times at
* ss_1v7_m40.
XCdec7 T7 VSS sky130_fd_pr__cap_mim_m3_1 w=5.75 l=5.75
XCdec6 T6 VSS sky130_fd_pr__cap_mim_m3_1 w=5.75 l=5.75
XCdec5 T5 VSS sky130_fd_pr__cap_mim_m3_1 w=5.75 l=5.75
XCdec4 T4 VSS sky130_fd_pr__cap_mim_m3_1 w=5.75 l=5.75
XCdec3 T3 VSS sky130_fd_pr__cap_mim_m3_1 w=5.75 l=5.75
XCdec2 T2 VSS sky130_fd_pr__cap_mim_m3_1 w=5.75 l=5.75
XCdec1 T1 VSS sky130_fd_pr__cap_mim_m3_1 w=5.75 l=5.75
XCdec0 T0 VSS sky130_fd_pr__cap_mim_m3_1 w=5.75 l=5.75

.ends nemsd_ladder
