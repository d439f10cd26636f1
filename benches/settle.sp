* First-integrator settling after amplifier turn-on
.include $ROOT/cells/nemsd_quant.spice

* Cycle n counts from 1 and is a P2 followed by a P1. RST_N presets both integrators through the
* first P2. SEL holds code 4, then code 2 in the preset cycle, then all ones and all zeros in turn,
* so x1 steps between about +0.5 V and -0.5 V. The reference run doubles P2 from cycle preset+1
* on and is the same run before it, so both runs follow exactly the same earlier steps. Doubling
* only P2 keeps the idle amplifier's floating nodes from leaking into the reference at 105 C.
.param per=390.625n high={per/2} low={per/2}
.param preset=5 finish={preset+3} stretched=1000
.param released={low+0.5*high}
.func p1start(n) {(n-1)*per + low + low*max(0, n-stretched+1)}
.func tsel(n) {p1start(n) + 0.8*high}

* supplies and references
vdda vdda 0 {vdd}
vrefp vrefp 0 {vrefp}
vrefn vrefn 0 {vrefn}
vcm vcm 0 {vcm}
ibias vdda ibias 5u

* clock, 2.56 MHz with 1 ns edges, high in P1, then with P2 doubled
vclkfast clk0 clkslow pulse(0 {vdd} {low} 1n 1n {high-1n} {per} {min(stretched, finish+1)-1})
vclkslow clkslow 0 pulse(0 {vdd} {p1start(stretched)} 1n 1n {high-1n} {2*low+high})
rclk clk0 clk 100

* reset, released in the first P1
vrst rst0 0 pwl(0 0 {released} 0 {released+1n} {vdd})
rrst rst0 rst_n 100

* input at mid-scale
vin vin0 0 {vcm}
rinp vin0 vinp 100
rinn vin0 vinn 100

* SEL, changed while P1 is high
valt alt 0 pwl(0 0 {tsel(preset)} 0 {tsel(preset)+1n} {vdd} {tsel(preset+1)} {vdd} {tsel(preset+1)+1n} 0
+ {tsel(preset+2)} 0 {tsel(preset+2)+1n} {vdd})
vsa sela alt pwl(0 {vdd} {tsel(preset)} {vdd} {tsel(preset)+1n} 0)
vsb selb alt pwl(0 {vdd} {tsel(preset-1)} {vdd} {tsel(preset-1)+1n} 0)
rs7 sela sel7 100
rs6 sela sel6 100
rs5 selb sel5 100
rs4 selb sel4 100
rs3 alt sel3 100
rs2 alt sel2 100
rs1 alt sel1 100
rs0 alt sel0 100

* clocks, bias and the first integrator
xclk vdda 0 clk rst_n p1 p1a p2 p2a p2d p1b p1ab p2b p2ab p2db strobe ch chb nemsd_clkgen
xbias vdda 0 ibias vbp1 vbp2 nemsd_bias
xint1 vdda 0 vinp vinn vrefp vrefn vcm sel7 sel6 sel5 sel4 sel3 sel2 sel1 sel0 p1 p1a p2 p2a p2d ch chb rst_n vbp1 x1p x1n nemsd_int1

* next stages
xint2 vdda 0 x1p x1n vrefn vcm p1 p1a p2 p2a rst_n vbp2 x2p x2n nemsd_int2
xsum vdda 0 vinp vinn x1p x1n x2p x2n vcm p1 p2 p2a sp sn nemsd_sum
xquant vdda 0 sp sn vrefp vrefn strobe d7 d6 d5 d4 d3 d2 d1 d0 nemsd_quant

.csparam per={per}
.csparam low={low}
.csparam preset={preset}
.csparam finish={finish}

.control
save x1p x1n p2 p2a p2d ch vdda vcm
let chop = vector(2*finish+2)*0
let x1_fall = vector(2*finish+2)*0
let cm_p2d_mv = vector(finish+1)*0
let delay_ns = vector(finish+1)*0
let stretched = 1000

* real clock, then the same run with P2 doubled from the measured cycles on
let run = 0
while run < 2
  if run = 1
    let stretched = preset + 1
    alterparam stretched=$&stretched
    reset
  end
  let extra = finish - stretched + 1
  if extra < 0
    let extra = 0
  end
  let tstop = (finish-1)*per + low*(1 + extra) + 10n
  tran 0.2n $&tstop 0 10n
  let half = v(vdda)[0]/2
  let x1 = v(x1p) - v(x1n)
  let cm = (v(x1p) + v(x1n))/2 - v(vcm)

  * keep the real-clock waveform for the datasheet
  if run = 0
    set wr_singlescale
    set wr_vecnames
    wrdata settle_wave.txt x1 v(p2d) v(p2a)
  end

  * read every cycle after the reset
  echo settle: run $&run, cycle, P2 (ns), CH, x1 at P2A fall (uV), its change over the last
  echo settle: quarter of P2 (uV), common mode at P2D rise and at P2A fall (mV), P2D delay (ns)
  let n = 2
  while n le finish
    let extra = n - stretched
    if extra < 0
      let extra = 0
    end
    let p2start = (n-1)*per + low*extra
    let p1 = p2start + low*(1 + (n ge stretched))
    let tp2 = -1
    let tp2d = -1
    let tp2a = -1
    meas tran tp2 when v(p2)=$&half rise=1 td=$&p2start
    meas tran tp2d when v(p2d)=$&half rise=1 td=$&p2start
    meas tran tp2a when v(p2a)=$&half fall=1 td=$&tp2d
    if tp2 < p2start | tp2d < tp2 | tp2a < tp2d | tp2a > p1 + 20n
      echo settle: phases of cycle $&n not found
      quit 1
    end
    let xk = 1000
    let xe = 1000
    let chk = -1
    let cmd = 1
    let cma = 1
    let early = tp2a - (p1 - p2start)/4
    meas tran xk find x1 at=$&tp2a
    meas tran xe find x1 at=$&early
    meas tran chk find v(ch) at=$&tp2a
    meas tran cmd find cm at=$&tp2d
    meas tran cma find cm at=$&tp2a
    if xk = 1000 | xe = 1000 | chk < -0.5 | cmd = 1 | cma = 1
      echo settle: x1, CH or the common mode of cycle $&n not read
      quit 1
    end
    let state = chk gt half
    let index = n + run*(finish+1)
    let chop[index] = state
    let x1_fall[index] = xk
    let cmd_mv = cmd*1000
    let delay = (tp2d - tp2)*1e9
    if run = 0
      let cm_p2d_mv[n] = cmd_mv
      let delay_ns[n] = delay
    end
    let p2_ns = (p1 - p2start)*1e9
    let x1_uv = xk*1e6
    let drift_uv = (xk - xe)*1e6
    let cma_mv = cma*1000
    echo settle: $&run $&n $&p2_ns $&state $&x1_uv $&drift_uv $&cmd_mv $&cma_mv $&delay
    let n = n + 1
  end
  let run = run + 1
end

* both runs must see the same chopper state, alternating from the preset on
let n = 2
while n le finish
  let other = n + finish + 1
  if chop[n] ne chop[other]
    echo settle: CH differs between the runs in cycle $&n
    quit 1
  end
  if (n > preset) & (chop[n] = chop[n-1])
    echo settle: CH did not change before P2A fall of cycle $&n
    quit 1
  end
  let n = n + 1
end

* P2D delay and common mode at P2D rise in the last real-clock cycle
let p2d_delay_ns = delay_ns[finish]
let out_cm_mv = cm_p2d_mv[finish]

* settling error of the last two full-scale steps, in percent of the settled step
let error_pct = 0
let n = preset + 2
while n le finish
  let other = n + finish + 1
  let dfast = x1_fall[n] - x1_fall[n-1]
  let dslow = x1_fall[other] - x1_fall[other-1]
  let err = 100*abs(dfast - dslow)/abs(dslow)
  echo settle: step of cycle $&n, $&dslow V settled, error $&err %
  if err > error_pct
    let error_pct = err
  end
  let n = n + 1
end
print error_pct
print p2d_delay_ns
print out_cm_mv
.endc
.end
