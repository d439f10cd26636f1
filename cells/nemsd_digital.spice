* DWA logic between buffer cells

.subckt nemsd_digital VDDD VSS CLK RST_N D7 D6 D5 D4 D3 D2 D1 D0
+ SEL7 SEL6 SEL5 SEL4 SEL3 SEL2 SEL1 SEL0 CODE3 CODE2 CODE1 CODE0

* Buffer inputs
XBCLK CLK VSS VSS VDDD VDDD CLK_B sky130_fd_sc_hd__buf_2
XBRST RST_N VSS VSS VDDD VDDD RST_B sky130_fd_sc_hd__buf_2
XBD7 D7 VSS VSS VDDD VDDD D7_B sky130_fd_sc_hd__buf_2
XBD6 D6 VSS VSS VDDD VDDD D6_B sky130_fd_sc_hd__buf_2
XBD5 D5 VSS VSS VDDD VDDD D5_B sky130_fd_sc_hd__buf_2
XBD4 D4 VSS VSS VDDD VDDD D4_B sky130_fd_sc_hd__buf_2
XBD3 D3 VSS VSS VDDD VDDD D3_B sky130_fd_sc_hd__buf_2
XBD2 D2 VSS VSS VDDD VDDD D2_B sky130_fd_sc_hd__buf_2
XBD1 D1 VSS VSS VDDD VDDD D1_B sky130_fd_sc_hd__buf_2
XBD0 D0 VSS VSS VDDD VDDD D0_B sky130_fd_sc_hd__buf_2

* Convert to logic
AIN [RST_B CLK_B D7_B D6_B D5_B D4_B D3_B D2_B D1_B D0_B]
+ [RST_L CLK_L D7_L D6_L D5_L D4_L D3_L D2_L D1_L D0_L] nemsd_digital_adc
.model nemsd_digital_adc adc_bridge in_low={vddd/2} in_high={vddd/2}
+ rise_delay=50p fall_delay=50p

* Read the buffered outputs back
* The wrapper compares these levels with what the logic drives and re-issues a change that
* d_cosim lost in a rejected time step.
AREAD [CODE3 CODE2 CODE1 CODE0 SEL7 SEL6 SEL5 SEL4 SEL3 SEL2 SEL1 SEL0]
+ [CODE3_R CODE2_R CODE1_R CODE0_R SEL7_R SEL6_R SEL5_R SEL4_R SEL3_R SEL2_R SEL1_R SEL0_R]
+ nemsd_digital_adc

* Tell the wrapper when VDDD is up
* The read-back bridges switch at half the nominal VDDD, so during the supply ramp they would
* read right levels as stale.
ASUPPLY [VDDD] [VDDD_L] nemsd_digital_supply
.model nemsd_digital_supply adc_bridge in_low={0.95*vddd} in_high={0.95*vddd}
+ rise_delay=50p fall_delay=50p

* Run the DWA logic in Icarus
* The first node of each vector is the most significant bit of the Verilog port.
* Keep the model's own delay at 1 ns. An output change that follows another within the delay is
* lost (with 3 ns SEL kept a stale count for a hundred cycles at ss_1v7_m40), and with 1 ps the
* Icarus shim stops on a time reversal when ngspice rejects a step.
ADWA [VDDD_L RST_L CLK_L D7_L D6_L D5_L D4_L D3_L D2_L D1_L D0_L
+ CODE3_R CODE2_R CODE1_R CODE0_R SEL7_R SEL6_R SEL5_R SEL4_R SEL3_R SEL2_R SEL1_R SEL0_R]
+ [CODE3_L CODE2_L CODE1_L CODE0_L SEL7_L SEL6_L SEL5_L SEL4_L SEL3_L SEL2_L SEL1_L SEL0_L]
+ nemsd_digital_dwa
.model nemsd_digital_dwa d_cosim simulation="ivlng" sim_args=["./nemsd_dwa_cosim.vvp"]
+ delay=1n

* Convert to levels
AOUT [CODE3_L CODE2_L CODE1_L CODE0_L SEL7_L SEL6_L SEL5_L SEL4_L SEL3_L SEL2_L SEL1_L SEL0_L]
+ [CODE3_A CODE2_A CODE1_A CODE0_A SEL7_A SEL6_A SEL5_A SEL4_A SEL3_A SEL2_A SEL1_A SEL0_A]
+ nemsd_digital_dac
.model nemsd_digital_dac dac_bridge out_low=0 out_high={vddd} out_undef={vddd/2}
+ input_load=2f t_rise=200p t_fall=200p

* Buffer outputs
XBC3 CODE3_A VSS VSS VDDD VDDD CODE3 sky130_fd_sc_hd__buf_2
XBC2 CODE2_A VSS VSS VDDD VDDD CODE2 sky130_fd_sc_hd__buf_2
XBC1 CODE1_A VSS VSS VDDD VDDD CODE1 sky130_fd_sc_hd__buf_2
XBC0 CODE0_A VSS VSS VDDD VDDD CODE0 sky130_fd_sc_hd__buf_2
XBS7 SEL7_A VSS VSS VDDD VDDD SEL7 sky130_fd_sc_hd__buf_2
XBS6 SEL6_A VSS VSS VDDD VDDD SEL6 sky130_fd_sc_hd__buf_2
XBS5 SEL5_A VSS VSS VDDD VDDD SEL5 sky130_fd_sc_hd__buf_2
XBS4 SEL4_A VSS VSS VDDD VDDD SEL4 sky130_fd_sc_hd__buf_2
XBS3 SEL3_A VSS VSS VDDD VDDD SEL3 sky130_fd_sc_hd__buf_2
XBS2 SEL2_A VSS VSS VDDD VDDD SEL2 sky130_fd_sc_hd__buf_2
XBS1 SEL1_A VSS VSS VDDD VDDD SEL1 sky130_fd_sc_hd__buf_2
XBS0 SEL0_A VSS VSS VDDD VDDD SEL0 sky130_fd_sc_hd__buf_2

.ends nemsd_digital
