* Quantizer thresholds with a live second integrator
.include $ROOT/cells/nemsd_quant.spice

.param per=390.625n start=1u settle=12 cycles=44 u=-0.2 x1=40m
.param tstop={start+(settle+cycles+0.6)*per}

* supplies, references and bias
vdda vdda 0 {vdd}
vrefp vrefp 0 {vrefp}
vrefn vrefn 0 {vrefn}
vcm vcm0 0 {vcm}
rcm vcm0 vcm 10
vbias vbias 0 {vdd}
ibias vbias ibias 5u

* clock, 2.56 MHz with 1 ns edges
vclk clk0 0 pulse(0 {vdd} {start} 1n 1n {per/2-1n} {per})
rclk clk0 clk 100

* constant input
vinp inpsource 0 {vcm+u/2}
vinn innsource 0 {vcm-u/2}
rinp inpsource vinp 100
rinn innsource vinn 100

* first-integrator output
* x1 sits at VCM while CLK is high (P1), as the idle OTA1 holds it, and at x1 while CLK is low (P2).
* OTA2 integrates it, so x2 falls by about 25 mV a cycle and S sweeps slowly through four thresholds
* while x2 is driven by a live OTA2 in P1, as in the modulator. x1 starts only after the common-mode
* loops of OTA2 have settled, because the first cycles move the common mode of S, and with it the
* thresholds, by tens of millivolts.
vx1p x1psource 0 pulse({vcm} {vcm+x1/2} {start+(settle+0.5)*per} 1n 1n {per/2-1n} {per})
vx1n x1nsource 0 pulse({vcm} {vcm-x1/2} {start+(settle+0.5)*per} 1n 1n {per/2-1n} {per})
rx1p x1psource x1p 1k
rx1n x1nsource x1n 1k

* clock generator, bias, second integrator, summer and quantizer
xclk vdda 0 clk vdda p1 p1a p2 p2a p2d p1b p1ab p2b p2ab p2db strobe ch chb nemsd_clkgen
xbias vdda 0 ibias vbp1 vbp2 nemsd_bias
cvbp1 vbp1 0 1p
xint2 vdda 0 x1p x1n vrefn vcm p1 p1a p2 p2a vdda vbp2 x2p x2n nemsd_int2
xsum vdda 0 vinp vinn x1p x1n x2p x2n vcm p1 p2 p2a sp sn nemsd_sum
xquant vdda 0 sp sn vrefp vrefn strobe d7 d6 d5 d4 d3 d2 d1 d0 nemsd_quant

* wire loads between blocks, and the logic
cx1p x1p 0 10f
cx1n x1n 0 10f
cx2p x2p 0 10f
cx2n x2n 0 10f
csp sp 0 5f
csn sn 0 5f
cd7 d7 0 5f
cd6 d6 0 5f
cd5 d5 0 5f
cd4 d4 0 5f
cd3 d3 0 5f
cd2 d2 0 5f
cd1 d1 0 5f
cd0 d0 0 5f

.csparam tstop={tstop}
.csparam start={start}
.csparam first={settle+2}
.csparam last={settle+cycles}
.csparam half={vdd/2}

.control
set num_threads=1
save sp sn p2 strobe d7 d6 d5 d4 d3 d2 d1 d0 xquant.t7 xquant.t6 xquant.t5 xquant.t4 xquant.t3 xquant.t2 xquant.t1 xquant.t0
tran 0.1n $&tstop 0 0.5n

* Judge every decision against its tap difference
* S and the taps are read 0.2 ns before the strobe. A cycle fails when the code lies outside the codes
* given by every tap difference scaled by 0.9 and by 1.1 and widened by 4 mV, which leaves room
* for the comparators' own offset at the inner thresholds.
let misses = 0
let lowest = 9
let highest = -1
let k = first
while k le last
  let ts = -1
  let tcapture = -1
  meas tran ts when v(strobe)=$&half rise=$&k td=$&start
  if ts gt 0
    meas tran tcapture when v(p2)=$&half rise=1 td=$&ts
  end
  if ts lt 0 | tcapture lt ts
    echo quant_loop: cycle $&k has no strobe or no capture after it
    let misses = misses + 100
    let k = k + 1
    continue
  end
  let tread = ts - 0.2n
  let spk = -10
  let snk = -10
  meas tran spk find v(sp) at=$&tread
  meas tran snk find v(sn) at=$&tread
  if spk lt -1 | snk lt -1
    echo quant_loop: cycle $&k has no S at the strobe
    let misses = misses + 100
  end
  let s = spk - snk
  let code = 0
  foreach node d7 d6 d5 d4 d3 d2 d1 d0
    let held = -10
    meas tran held find v($node) at=$&tcapture
    if held lt -1
      echo quant_loop: cycle $&k has no level on $node at capture
      let misses = misses + 100
    end
    if held gt half
      let code = code + 1
    end
  end
  let least = 0
  let most = 0
  let j = 0
  while j le 7
    let upper = 7 - j
    let tapk = -10
    let tapm = -10
    meas tran tapk find v(xquant.t$&j) at=$&tread
    meas tran tapm find v(xquant.t$&upper) at=$&tread
    if tapk lt -1 | tapm lt -1
      echo quant_loop: cycle $&k has no level on tap $&j or $&upper
      let misses = misses + 100
    end
    let threshold = tapk - tapm
    let near = 0.9*threshold
    let far = 1.1*threshold
    if threshold lt 0
      let near = 1.1*threshold
      let far = 0.9*threshold
    end
    if far + 4m lt s
      let least = least + 1
    end
    if near - 4m lt s
      let most = most + 1
    end
    let j = j + 1
  end
  let s_mv = 1000*s
  echo quant_loop: cycle $&k S $&s_mv mV code $&code taps allow $&least to $&most
  if code lt least | code gt most
    let misses = misses + 1
  end
  if code lt lowest
    let lowest = code
  end
  if code gt highest
    let highest = code
  end
  let k = k + 1
end

* the sweep must cross at least three thresholds
if highest - lowest lt 3
  echo quant_loop: codes ran only from $&lowest to $&highest, so the sweep missed its thresholds
  let misses = misses + 1000
end
let threshold_misses = misses
print threshold_misses
quit
.endc
.end
