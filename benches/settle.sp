* First-integrator settling after amplifier turn-on
.include $ROOT/cells/nemsd_quant.spice

* The reference run doubles only the P2 half of the clock, where OTA1 works. At the real clock x1
* moves less than 20 uV over the last 100 ns of P2 at ff_1v9_105, so twice the window is settled. A
* tenfold period let OTA1 integrate the leakage of its floating nodes at 105 C for 2 us, which
* moved the reference by up to 0.6 mV from one cycle to the next.
.param per=390.625n stretch=1
.param high={per/2} low={stretch*per/2} cycle={high+low}

* supplies and references
vdda vdda 0 {vdd}
vrefp vrefp 0 {vrefp}
vrefn vrefn 0 {vrefn}
vcm vcm 0 {vcm}
ibias vdda ibias 5u

* clock, 2.56 MHz with 1 ns edges, high in P1
vclk clk0 0 pulse(0 {vdd} {low} 1n 1n {high-1n} {cycle})
rclk clk0 clk 100

* input at mid-scale
vin vin0 0 {vcm}
rinp vin0 vinp 100
rinn vin0 vinn 100

* SEL sequence, changed while P1 is high: code 4 for seven cycles, code 2 for one,
* then all ones and all zeros in turn, so x1 steps between about +0.5 V and -0.5 V
vsa sela 0 pwl(0 {vdd} {low+7*cycle+0.8*high} {vdd} {low+7*cycle+0.8*high+1n} {vdd} {low+8*cycle+0.8*high} {vdd} {low+8*cycle+0.8*high+1n} 0 {low+9*cycle+0.8*high} 0 {low+9*cycle+0.8*high+1n} {vdd})
vsb selb 0 pwl(0 {vdd} {low+6*cycle+0.8*high} {vdd} {low+6*cycle+0.8*high+1n} 0 {low+7*cycle+0.8*high} 0 {low+7*cycle+0.8*high+1n} {vdd} {low+8*cycle+0.8*high} {vdd} {low+8*cycle+0.8*high+1n} 0 {low+9*cycle+0.8*high} 0 {low+9*cycle+0.8*high+1n} {vdd})
vsc selc 0 pwl(0 0 {low+7*cycle+0.8*high} 0 {low+7*cycle+0.8*high+1n} {vdd} {low+8*cycle+0.8*high} {vdd} {low+8*cycle+0.8*high+1n} 0 {low+9*cycle+0.8*high} 0 {low+9*cycle+0.8*high+1n} {vdd})
rs7 sela sel7 100
rs6 sela sel6 100
rs5 selb sel5 100
rs4 selb sel4 100
rs3 selc sel3 100
rs2 selc sel2 100
rs1 selc sel1 100
rs0 selc sel0 100

* clocks, bias and the first integrator
xclk vdda 0 clk vdda p1 p1a p2 p2a p2d p1b p1ab p2b p2ab p2db strobe ch chb nemsd_clkgen
xbias vdda 0 ibias vbp1 vbp2 nemsd_bias
xint1 vdda 0 vinp vinn vrefp vrefn vcm sel7 sel6 sel5 sel4 sel3 sel2 sel1 sel0 p1 p1a p2 p2a p2d ch chb vdda vbp1 x1p x1n nemsd_int1

* next stages
xint2 vdda 0 x1p x1n vrefn vcm p1 p1a p2 p2a vdda vbp2 x2p x2n nemsd_int2
xsum vdda 0 vinp vinn x1p x1n x2p x2n vcm p1 p2 p2a sp sn nemsd_sum
xquant vdda 0 sp sn vrefp vrefn strobe d7 d6 d5 d4 d3 d2 d1 d0 nemsd_quant

.control
save x1p x1n p2 p2a p2d ch vdda vcm
let half = 0
let fast = vector(4)
let slow = vector(4)
let chop = vector(4)
let p2d_delay_ns = 1000
let out_cm_mv = 1000

* fast run at the real clock, then the same sequence with P2 twice as long
let run = 0
while run < 2
  if run = 1
    alterparam stretch=2
    reset
    tran 0.2n 6.5u 0 10n
  else
    tran 0.2n 4.3u 0 10n
  end
  let half = v(vdda)[0]/2
  let x1 = v(x1p) - v(x1n)
  let cm = (v(x1p) + v(x1n))/2 - v(vcm)

  * keep the real-clock waveform for the datasheet
  if run = 0
    set wr_singlescale
    set wr_vecnames
    wrdata settle_wave.txt x1 v(p2d) v(p2a)
  end

  * x1 where P2A falls in cycles 7 to 10
  let k = 0
  while k < 4
    let tk = -1
    let fall = k + 8
    meas tran tk when v(p2a)=$&half fall=$&fall
    if tk < 0
      echo settle: P2A fall $&fall not found
      quit 1
    end
    let xk = 1000
    meas tran xk find x1 at=$&tk
    if run = 0
      let fast[k] = xk
      let chk = -1
      meas tran chk find v(ch) at=$&tk
      let chop[k] = chk gt half
    else
      let slow[k] = xk
      let chk = -1
      meas tran chk find v(ch) at=$&tk
      if (chk gt half) ne chop[k]
        echo settle: CH differs between the runs at P2A fall $&fall
        quit 1
      end

    end
    let k = k + 1
  end

  * P2D delay and output common mode at P2D rise in cycle 10
  if run = 0
    let t2 = -1
    let t2d = -1
    meas tran t2 when v(p2)=$&half rise=10
    meas tran t2d when v(p2d)=$&half rise=10
    if t2 < 0 | t2d < t2
      echo settle: P2 or P2D rise not found
      quit 1
    end
    let p2d_delay_ns = (t2d - t2)*1e9
    let cmk = 1
    meas tran cmk find cm at=$&t2d
    let out_cm_mv = cmk*1000
  end
  let run = run + 1
end

* settling error of the last two full-scale steps, in percent of the settled step
echo CH at P2A fall, real clock: $&chop
echo x1 at P2A fall, real clock: $&fast
echo x1 at P2A fall, P2 twice as long: $&slow
let error_pct = 0
let k = 2
while k < 4
  let dfast = fast[k] - fast[k-1]
  let dslow = slow[k] - slow[k-1]
  let err = 100*abs(dfast - dslow)/abs(dslow)
  echo step $&k: $&dslow V settled, error $&err %
  if err > error_pct
    let error_pct = err
  end
  let k = k + 1
end
print error_pct
print p2d_delay_ns
print out_cm_mv
.endc
.end
