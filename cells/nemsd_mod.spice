* nemsd modulator

.subckt nemsd_mod VDDA VDDD VSS VINP VINN VREFP VREFN VCM IBIAS CLK RST_N CODE3 CODE2 CODE1 CODE0

* clocks and bias
xclkgen VDDA VSS CLK RST_N P1 P1A P2 P2A P2D P1B P1AB P2B P2AB P2DB STROBE CH CHB nemsd_clkgen
xbias VDDA VSS IBIAS VBP1 VBP2 nemsd_bias

* loop filter
xint1 VDDA VSS VINP VINN VREFP VREFN VCM SEL7 SEL6 SEL5 SEL4 SEL3 SEL2 SEL1 SEL0 P1 P1A P2 P2A P2D CH CHB RST_N VBP1 X1P X1N nemsd_int1
xint2 VDDA VSS X1P X1N VREFN VCM P1 P1A P2 P2A RST_N VBP2 X2P X2N nemsd_int2
xsum VDDA VSS VINP VINN X1P X1N X2P X2N VCM P1 P2 P2A SP SN nemsd_sum

* quantizer and DWA logic
* The comparators strobe at P1A fall and reset from P2D rise, while S is held at VCM.
* The logic captures their decisions at P2 rise, between the two.
xquant VDDA VSS SP SN VREFP VREFN STROBE D7 D6 D5 D4 D3 D2 D1 D0 nemsd_quant
xdigital VDDD VSS P2 RST_N D7 D6 D5 D4 D3 D2 D1 D0 SEL7 SEL6 SEL5 SEL4 SEL3 SEL2 SEL1 SEL0 CODE3 CODE2 CODE1 CODE0 nemsd_digital

* estimated wire loads between blocks
cx1p X1P VSS 10f
cx1n X1N VSS 10f
cx2p X2P VSS 10f
cx2n X2N VSS 10f
csp SP VSS 5f
csn SN VSS 5f

.ends nemsd_mod
