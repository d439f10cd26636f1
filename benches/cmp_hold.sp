* Comparator decision held through the reset
.include $ROOT/cells/nemsd_quant.spice

.param per=390.625n start=200n cycles=40 centre=0 span=50m attenuation=0.865
.param tstop={start+(cycles+1.6)*per}

* supplies and references
vdda vdda 0 {vdd}
vrefp vrefp 0 {vrefp}
vrefn vrefn 0 {vrefn}
vcm vcm 0 {vcm}

* clock, 2.56 MHz with 1 ns edges
vclk clk0 0 pulse(0 {vdd} {start} 1n 1n {per/2-1n} {per})
rclk clk0 clk 100

* input ramp through the threshold of comparator 4
* A copy of the ladder gives the tap difference, and the input is scaled by the summer's attenuation,
* so comparator 4 sees a ramp of span at S centred on its threshold. The other seven comparators sit
* one to seven steps above or below theirs.
xcopy vrefp vrefn 0 c7 c6 c5 c4 c3 c2 c1 c0 nemsd_ladder
vramp ramp 0 pwl(0 {centre-span/2} {tstop} {centre+span/2})
einp inpsource vcm vol='1.5*(v(c4) - v(c3) + v(ramp))/attenuation'
einn innsource vcm vol='-1.5*(v(c4) - v(c3) + v(ramp))/attenuation'
rinp inpsource vinp 100
rinn innsource vinn 100

* idle integrator outputs
rx1p vcm x1p 100
rx1n vcm x1n 100
rx2p vcm x2p 100
rx2n vcm x2n 100

* clock generator, summer and quantizer
xclk vdda 0 clk vdda p1 p1a p2 p2a p2d p1b p1ab p2b p2ab p2db strobe ch chb nemsd_clkgen
xsum vdda 0 vinp vinn x1p x1n x2p x2n vcm p1 p2 p2a sp sn nemsd_sum
xquant vdda 0 sp sn vrefp vrefn strobe d7 d6 d5 d4 d3 d2 d1 d0 nemsd_quant

* loads of both integrators and the logic
cp1 p1 0 45f
cp1a p1a 0 40f
cp2 p2 0 40f
cp2a p2a 0 35f
cp2d p2d 0 35f
cch ch 0 40f
cchb chb 0 40f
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
.csparam cycles={cycles}
.csparam per={per}
.csparam half={vdd/2}
.csparam swing={0.2*vdd}

.control
set num_threads=1
save p2 strobe d7 d6 d5 d4 d3 d2 d1 d0
tran 0.1n $&tstop 0 0.5n

* window from P2 rise, where the logic captures, to the next strobe
let points = vector(length(time))
let changes = 0
let ones = 0
let complete = 1
let least_gap = 1
let latest_output = -1
let k = 1
while k le cycles
  let tcapture = -1
  let tstrobe = -1
  let tnext = -1
  meas tran tcapture when v(p2)=$&half rise=$&k td=$&start
  if tcapture gt 0
    let tback = tcapture - per
    meas tran tstrobe when v(strobe)=$&half rise=1 td=$&tback
    meas tran tnext when v(strobe)=$&half rise=1 td=$&tcapture
  end
  if tcapture lt 0 | tstrobe lt tcapture - per | tstrobe ge tcapture | tnext lt tcapture
    echo cmp_hold: cycle $&k has no strobe before its capture, no capture or no next strobe
    let changes = changes + 100
    let complete = 0
    let k = k + 1
    continue
  end
  let window = (time ge tcapture) & (time lt tnext)

  let gap = tcapture - tstrobe
  if gap lt least_gap
    let least_gap = gap
  end

  * check each output against its level at capture, and time its last crossing before it
  * The last time point on the far side of the captured level and the point after it bracket
  * that crossing, which is interpolated between them. A measure with td skipped falling
  * crossings within a picosecond of td.
  let decided = (time ge tstrobe) & (time lt tcapture)
  let cycle_output = -1
  let code = 0
  foreach node d7 d6 d5 d4 d3 d2 d1 d0
    let held = -10
    meas tran held find v($node) at=$&tcapture
    let drift = vecmax(abs(v($node) - held)*window)
    if held lt -1 | drift gt swing
      echo cmp_hold: cycle $&k, $node moved $&drift V from $&held V after capture
      let changes = changes + 1
    end
    let code = 2*code + (held gt half)
    let other_side = decided * ((v($node) gt half) ne (held gt half))
    if vecmax(other_side) gt 0
      let last = vecmax(points * other_side)
      let before = v($node)[last]
      let after = v($node)[last + 1]
      let tcross = time[last] + (half - before) * (time[last + 1] - time[last]) / (after - before)
      if tcross - tstrobe gt cycle_output
        let cycle_output = tcross - tstrobe
      end
    end
  end
  if cycle_output gt latest_output
    let latest_output = cycle_output
  end
  let decision = 0
  meas tran decision find v(d4) at=$&tcapture
  if decision gt half
    let ones = ones + 1
  end
  let gap_ns = 1e9 * gap
  if cycle_output lt 0
    echo cmp_hold: cycle $&k, decisions $&code, strobe to P2 $&gap_ns ns, no decision changed
  else
    let output_ns = 1e9 * cycle_output
    echo cmp_hold: cycle $&k, decisions $&code, strobe to P2 $&gap_ns ns, last output $&output_ns ns after strobe
  end
  let k = k + 1
end

* the ramp must cross the threshold of comparator 4
if ones lt 1 | ones gt cycles - 1
  echo cmp_hold: comparator 4 said 1 in $&ones of $&cycles cycles, so the ramp missed its threshold
  let changes = changes + 1000
end
let held_changes = changes
print held_changes

* capture timing, printed only when every cycle was timed and some decision changed
if complete eq 0 | latest_output lt 0
  echo cmp_hold: capture timing not printed, because a cycle could not be timed or no decision changed
else
  let strobe_to_p2_ns = 1e9 * least_gap
  let decision_delay_ns = 1e9 * latest_output
  print strobe_to_p2_ns
  print decision_delay_ns
end
quit
.endc
.end
