* DWA logic through d_cosim with read-back of its outputs
.include models.spice
.include cells.spice
.param vddd=1.8

* supply
vvddd vddd 0 {vddd}

* P2-like clock, reset released between clock rises 3 and 4
vclk clk_source 0 pulse(0 {vddd} 195n 0.2n 0.2n 189.812n 390.625n)
rclk clk_source clk 100
vrst rst_source 0 pwl(0 0 1562.188n 0 1562.388n {vddd})
rrst rst_source rst_n 100

* comparator decisions, changed 10 ns ahead of each clock rise
vd7 d7_source 0 pwl(0.000n 0 575.625n 0 575.825n {vddd} 966.250n {vddd} 966.450n 0 1356.875n 0
+ 1357.075n {vddd} 1747.500n {vddd} 1747.700n 0 2919.375n 0 2919.575n {vddd} 3310.000n {vddd}
+ 3310.200n 0 6435.000n 0 6435.200n {vddd} 6825.625n {vddd} 6825.825n 0)
rd7 d7_source d7 100
vd6 d6_source 0 pwl(0.000n 0 1356.875n 0 1357.075n {vddd} 1747.500n {vddd} 1747.700n 0 2919.375n 0
+ 2919.575n {vddd} 3310.000n {vddd} 3310.200n 0 3700.625n 0 3700.825n {vddd} 4091.250n {vddd}
+ 4091.450n 0 6435.000n 0 6435.200n {vddd} 6825.625n {vddd} 6825.825n 0 7216.250n 0
+ 7216.450n {vddd} 7606.875n {vddd} 7607.075n 0)
rd6 d6_source d6 100
vd5 d5_source 0 pwl(0.000n 0 575.625n 0 575.825n {vddd} 966.250n {vddd} 966.450n 0 1356.875n 0
+ 1357.075n {vddd} 1747.500n {vddd} 1747.700n 0 2919.375n 0 2919.575n {vddd} 3310.000n {vddd}
+ 3310.200n 0 3700.625n 0 3700.825n {vddd} 4091.250n {vddd} 4091.450n 0 4872.500n 0
+ 4872.700n {vddd} 5263.125n {vddd} 5263.325n 0 6044.375n 0 6044.575n {vddd} 6825.625n {vddd}
+ 6825.825n 0 7216.250n 0 7216.450n {vddd} 7606.875n {vddd} 7607.075n 0)
rd5 d5_source d5 100
vd4 d4_source 0 pwl(0.000n 0 1356.875n 0 1357.075n {vddd} 1747.500n {vddd} 1747.700n 0 2138.125n 0
+ 2138.325n {vddd} 2528.750n {vddd} 2528.950n 0 2919.375n 0 2919.575n {vddd} 3310.000n {vddd}
+ 3310.200n 0 3700.625n 0 3700.825n {vddd} 4091.250n {vddd} 4091.450n 0 4481.875n 0
+ 4482.075n {vddd} 5263.125n {vddd} 5263.325n 0 5653.750n 0 5653.950n {vddd} 6044.375n {vddd}
+ 6044.575n 0 6435.000n 0 6435.200n {vddd} 6825.625n {vddd} 6825.825n 0)
rd4 d4_source d4 100
vd3 d3_source 0 pwl(0.000n 0 1356.875n 0 1357.075n {vddd} 1747.500n {vddd} 1747.700n 0 2138.125n 0
+ 2138.325n {vddd} 2528.750n {vddd} 2528.950n 0 2919.375n 0 2919.575n {vddd} 3310.000n {vddd}
+ 3310.200n 0 3700.625n 0 3700.825n {vddd} 4091.250n {vddd} 4091.450n 0 4872.500n 0
+ 4872.700n {vddd} 5263.125n {vddd} 5263.325n 0 5653.750n 0 5653.950n {vddd} 6825.625n {vddd}
+ 6825.825n 0 7216.250n 0 7216.450n {vddd})
rd3 d3_source d3 100
vd2 d2_source 0 pwl(0.000n {vddd} 966.250n {vddd} 966.450n 0 1356.875n 0 1357.075n {vddd} 2528.750n {vddd}
+ 2528.950n 0 2919.375n 0 2919.575n {vddd} 3310.000n {vddd} 3310.200n 0 3700.625n 0
+ 3700.825n {vddd} 4091.250n {vddd} 4091.450n 0 4481.875n 0 4482.075n {vddd} 6044.375n {vddd}
+ 6044.575n 0 6435.000n 0 6435.200n {vddd} 6825.625n {vddd} 6825.825n 0 7216.250n 0
+ 7216.450n {vddd})
rd2 d2_source d2 100
vd1 d1_source 0 pwl(0.000n {vddd} 575.625n {vddd} 575.825n 0 1356.875n 0 1357.075n {vddd} 2528.750n {vddd}
+ 2528.950n 0 2919.375n 0 2919.575n {vddd} 4091.250n {vddd} 4091.450n 0 4481.875n 0
+ 4482.075n {vddd} 6825.625n {vddd} 6825.825n 0 7216.250n 0 7216.450n {vddd})
rd1 d1_source d1 100
vd0 d0_source 0 pwl(0.000n {vddd} 966.250n {vddd} 966.450n 0 1356.875n 0 1357.075n {vddd} 2528.750n {vddd}
+ 2528.950n 0 2919.375n 0 2919.575n {vddd})
rd0 d0_source d0 100

xdigital vddd 0 clk rst_n d7 d6 d5 d4 d3 d2 d1 d0
+ sel7 sel6 sel5 sel4 sel3 sel2 sel1 sel0 code3 code2 code1 code0 nemsd_digital

* SEL driver and decimator loads
csel7 sel7 0 20f
csel6 sel6 0 20f
csel5 sel5 0 20f
csel4 sel4 0 20f
csel3 sel3 0 20f
csel2 sel2 0 20f
csel1 sel1 0 20f
csel0 sel0 0 20f
ccode3 code3 0 5f
ccode2 code2 0 5f
ccode1 code1 0 5f
ccode0 code0 0 5f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(clk) v(rst_n) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0) v(sel7) v(sel6) v(sel5) v(sel4) v(sel3) v(sel2) v(sel1) v(sel0) v(code3) v(code2) v(code1) v(code0)
tran 1n 8002.5n 0 10n
wrdata waves.txt v(clk) v(rst_n) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0) v(sel7) v(sel6) v(sel5) v(sel4) v(sel3) v(sel2) v(sel1) v(sel0) v(code3) v(code2) v(code1) v(code0)
.endc
.end
