* Nine-level quantizer
.subckt nemsd_quant VDDA VSS SP SN VREFP VREFN CLK D7 D6 D5 D4 D3 D2 D1 D0

* threshold ladder
Xladder VREFP VREFN VSS T7 T6 T5 T4 T3 T2 T1 T0 nemsd_ladder

* comparators, threshold k against taps k and 7-k
Xcmp7 VDDA VSS SP SN T7 T0 CLK D7 nemsd_cmp
Xcmp6 VDDA VSS SP SN T6 T1 CLK D6 nemsd_cmp
Xcmp5 VDDA VSS SP SN T5 T2 CLK D5 nemsd_cmp
Xcmp4 VDDA VSS SP SN T4 T3 CLK D4 nemsd_cmp
Xcmp3 VDDA VSS SP SN T3 T4 CLK D3 nemsd_cmp
Xcmp2 VDDA VSS SP SN T2 T5 CLK D2 nemsd_cmp
Xcmp1 VDDA VSS SP SN T1 T6 CLK D1 nemsd_cmp
Xcmp0 VDDA VSS SP SN T0 T7 CLK D0 nemsd_cmp

* estimated wire load
Cwsp SP VSS 20f
Cwsn SN VSS 20f
Cwclk CLK VSS 30f

.ends nemsd_quant
