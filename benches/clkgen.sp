* Clock generator strobe timing
.include $ROOT/cells/nemsd_quant.spice

.param per=390.625n ramp=1u start=1.5u cycles=24
.param tstop={start+(cycles+1.6)*per}

* supplies and references
vdda vddasource 0 pwl(0 0 {ramp} {vdd})
rdda vddasource vdda 1
vrefp vrefp 0 {vrefp}
vrefn vrefn 0 {vrefn}
vcm vcm 0 {vcm}

* reset, released 100 ns before the first clock edge
vrst rst_n 0 pwl(0 0 {start-100n} 0 {start-99n} {vdd})

* clock, 2.56 MHz with 1 ns edges, held low through the supply ramp
vclk clk0 0 pulse(0 {vdd} {start} 1n 1n {per/2-1n} {per})
rclk clk0 clk 100

* quantizer input between thresholds 3 and 4
vsp spsource 0 {vcm+0.004}
rsp spsource sp 1k
vsn snsource 0 {vcm-0.004}
rsn snsource sn 1k

* clock generator and the quantizer on STROBE
xclk vdda 0 clk rst_n p1 p1a p2 p2a p2d p1b p1ab p2b p2ab p2db strobe ch chb nemsd_clkgen
xquant vdda 0 sp sn vrefp vrefn strobe d7 d6 d5 d4 d3 d2 d1 d0 nemsd_quant

* switch gates of both integrators and the summer, plus about 30 fF of wire
cp1 p1 0 45f
cp1a p1a 0 40f
cp2 p2 0 40f
cp2a p2a 0 35f
cp2d p2d 0 35f
cch ch 0 40f
cchb chb 0 40f
* logic clock buffer and local gates on the complements
cp1b p1b 0 10f
cp1ab p1ab 0 10f
cp2b p2b 0 10f
cp2ab p2ab 0 10f
cp2db p2db 0 10f
cd d7 0 5f

.csparam tstop={tstop}
.csparam start={start}
.csparam per={per}
.csparam cycles={cycles}

.control
set num_threads=1
save p1 p1a p2a p2d strobe ch chb vdda
tran 0.1n $&tstop 0 0.5n
let half = v(vdda)[length(v(vdda))-1]/2
let low = 0.2*half
let high = 1.8*half

* state after the supply ramp, before the first clock edge
let settled = start - 10n
meas tran strobe_start find v(strobe) at=$&settled
echo clkgen: STROBE at the end of the ramp $&strobe_start V

* mark every STROBE edge at half supply
let n = length(time)
let level = v(strobe) gt half
let step = level[1,n-1] - level[0,n-2]
let rising = step gt 0.5
let falling = step lt -0.5
let edge_time = time[1,n-1]
let n1 = n - 1

* check each cycle from one P1A fall to the next
let misses = 0
let rise_ns = 0
let fall_ns = 0
let k = 1
while k le cycles
  let ta = -1
  let tp = -1
  let td = -1
  let te = -1
  let tnext = -1
  meas tran ta when v(p1a)=$&half fall=$&k td=$&start
  if ta gt 0
    meas tran tp when v(p1)=$&half fall=1 td=$&ta
  end
  if tp gt 0
    meas tran td when v(p2d)=$&half rise=1 td=$&tp
  end
  if td gt 0
    meas tran te when v(p2a)=$&half fall=1 td=$&td
  end
  if te gt 0
    meas tran tnext when v(p1a)=$&half fall=1 td=$&te
  end
  if ta lt 0 | tp lt ta | td lt tp | te lt td | tnext lt te
    echo clkgen: phases of cycle $&k out of order
    let misses = misses + 1
    let rise_ns = 1000
    let fall_ns = 1000
    let k = k + 1
    continue
  end
  let cycle = (edge_time ge ta) & (edge_time lt tnext)
  let rise_window = (edge_time ge ta) & (edge_time le tp)
  let fall_window = (edge_time ge td) & (edge_time le te)
  let rises = floor(mean(rising*cycle)*n1 + 0.5)
  let falls = floor(mean(falling*cycle)*n1 + 0.5)
  let rises_in = floor(mean(rising*rise_window)*n1 + 0.5)
  let falls_in = floor(mean(falling*fall_window)*n1 + 0.5)
  if rises = 1 & falls = 1 & rises_in = 1 & falls_in = 1
    let trise = mean(rising*rise_window*edge_time)*n1
    let tfall = mean(falling*fall_window*edge_time)*n1
    let dr = (trise - ta)*1e9
    let df = (tfall - td)*1e9
    if dr gt rise_ns
      let rise_ns = dr
    end
    if df gt fall_ns
      let fall_ns = df
    end
  else
    echo clkgen: cycle $&k has $&rises rises ($&rises_in after P1A fall) and $&falls falls ($&falls_in after P2D rise)
    let misses = misses + 1
    let rise_ns = 1000
    let fall_ns = 1000
  end
  let k = k + 1
end
echo clkgen: $&cycles cycles checked

* check that CH and CHB change exactly once a cycle, between P1 rise and P1 fall
let ch_toggle = abs((v(ch)[1,n-1] gt half) - (v(ch)[0,n-2] gt half)) gt 0.5
let chb_toggle = abs((v(chb)[1,n-1] gt half) - (v(chb)[0,n-2] gt half)) gt 0.5
let chop = 0
let delay_ns = 0
meas tran ch_start find v(ch) at=$&settled
meas tran chb_start find v(chb) at=$&settled
echo clkgen: CH and CHB at the end of reset $&ch_start V and $&chb_start V
if ch_start gt low | chb_start lt high
  echo clkgen: CH is not cleared by the reset
  let chop = chop + 1
end
let k = 1
while k le cycles
  let tr = -1
  let tf = -1
  let tn = -1
  meas tran tr when v(p1)=$&half rise=$&k td=$&start
  if tr gt 0
    meas tran tf when v(p1)=$&half fall=1 td=$&tr
  end
  if tf gt 0
    meas tran tn when v(p1)=$&half rise=1 td=$&tf
  end
  if tr lt 0 | tf lt tr | tn lt tf
    echo clkgen: P1 edges of cycle $&k not found
    let chop = chop + 1
    let delay_ns = 1000
    let k = k + 1
    continue
  end
  let cycle = (edge_time ge tr) & (edge_time lt tn)
  let window = (edge_time ge tr) & (edge_time le tf)
  let ch_all = floor(mean(ch_toggle*cycle)*n1 + 0.5)
  let ch_in = floor(mean(ch_toggle*window)*n1 + 0.5)
  let chb_all = floor(mean(chb_toggle*cycle)*n1 + 0.5)
  let chb_in = floor(mean(chb_toggle*window)*n1 + 0.5)
  if ch_all = 1 & ch_in = 1 & chb_all = 1 & chb_in = 1
    let dc = (mean(ch_toggle*window*edge_time)*n1 - tr)*1e9
    if dc gt delay_ns
      let delay_ns = dc
    end
  else
    echo clkgen: cycle $&k has $&ch_all CH changes ($&ch_in in P1) and $&chb_all CHB changes ($&chb_in in P1)
    let chop = chop + 1
    let delay_ns = 1000
  end
  let k = k + 1
end

* edge times in the last cycle, 10 to 90 %
meas tran strobe_rise_time trig v(strobe) val=$&low rise=$&cycles td=$&start targ v(strobe) val=$&high rise=$&cycles td=$&start
meas tran strobe_fall_time trig v(strobe) val=$&high fall=$&cycles td=$&start targ v(strobe) val=$&low fall=$&cycles td=$&start
let edge_ns = 1e9*strobe_rise_time
if strobe_fall_time gt strobe_rise_time
  let edge_ns = 1e9*strobe_fall_time
end

let strobe_misses = misses
let strobe_rise_ns = rise_ns
let strobe_fall_ns = fall_ns
let strobe_edge_ns = edge_ns
let chop_misses = chop
let chop_delay_ns = delay_ns
print strobe_misses strobe_rise_ns strobe_fall_ns strobe_edge_ns chop_misses chop_delay_ns
quit
.endc
.end
