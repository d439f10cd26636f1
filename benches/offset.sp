* Comparator offset at the outer threshold

* bench timing and ramp
.param period=50n strobe=20n steps=600 stepmv=0.2
.param attenuation=0.83
.param threshold={14/52*(vrefp-vrefn)}

* centre the ramp 5 mV below the outer tap
* Only one comparator kicks S here against eight in the quantizer, which leaves this bench with a
* systematic offset of about -30 mV. The input-to-S attenuation is also lower at ss_1v7_m40, which
* moves the whole ramp about 35 mV down there, so the ramp spans 120 mV to catch the flip at every corner.
.param shift=-5m
.param ustep={3*stepmv*1m/attenuation}
.param ucenter={3*(threshold+shift)/attenuation}
.param ustart={ucenter-steps/2*ustep}
.param tstop={(steps+1)*period}
.param uend={ustart+ustep*(tstop-31n)/period}

* supplies and references
Vdda vdda 0 {vdd}
Vrefp vrefp 0 {vrefp}
Vrefn vrefn 0 {vrefn}
Vcm vcmsource 0 {vcm}
Rcm vcmsource vcm 10

* phases, comparator clock high from P1A fall to the next P1 rise
Vp1 p1source 0 PULSE(0 {vdd} 0 1n 1n 21n {period})
Rp1 p1source p1 100
Vp2 p2source 0 PULSE(0 {vdd} 25n 1n 1n 22n {period})
Rp2 p2source p2 100
Vp2a p2asource 0 PULSE(0 {vdd} 25n 1n 1n 20n {period})
Rp2a p2asource p2a 100
Vclk clksource 0 PULSE(0 {vdd} {strobe} 1n 1n {period-strobe-1n} {period})
Rclk clksource clk 100

* input staircase, one step of stepmv at S per cycle
* A ramp less a sawtooth gives the staircase. Each step falls at 31 ns, in P2, while Cf0 is held at VCM.
Vinpramp inpramp 0 PWL(0 {vcm+ustart/2} 31n {vcm+ustart/2} {tstop} {vcm+uend/2})
Vinpsaw inpstair inpramp PULSE(0 {-ustep/2} 31n {period-1n} 1n 0 {period})
Rinp inpstair vinp 100
Vinnramp innramp 0 PWL(0 {vcm-ustart/2} 31n {vcm-ustart/2} {tstop} {vcm-uend/2})
Vinnsaw innstair innramp PULSE(0 {ustep/2} 31n {period-1n} 1n 0 {period})
Rinn innstair vinn 100

* idle integrator outputs
Rx1p vcm x1p 100
Rx1n vcm x1n 100
Rx2p vcm x2p 100
Rx2n vcm x2n 100

* summer, ladder and one comparator at the outer threshold
Xsum vdda 0 vinp vinn x1p x1n x2p x2n vcm p1 p2 p2a sp sn nemsd_sum
Xladder vrefp vrefn 0 t7 t6 t5 t4 t3 t2 t1 t0 nemsd_ladder
Xcmp vdda 0 sp sn t7 t0 clk out nemsd_cmp

* load of the other seven comparators and the quantizer wiring on S
Cloadp sp 0 125f
Cloadn sn 0 125f
Cout out 0 5f

.csparam period={period}
.csparam strobe={strobe}
.csparam tstop={tstop}
.csparam half={vdd/2}
.csparam steps={steps}

.control
save v(sp) v(sn) v(t7) v(t0) v(out)
tran 0.2n $&tstop 0 2n
echo offset: ramp of $&steps comparisons simulated

* find the first decision for the signal pair
let tflip = 0
meas tran tflip when v(out)=$&half rise=1 td=$&period
if tflip < period
  echo offset: the output never rose, so the ramp missed the threshold
  quit
end

* read S and the reference at that strobe
let tdecide = strobe + floor((tflip - strobe)/period)*period
let tsample = tdecide - 0.1e-9
meas tran spflip find v(sp) at=$&tsample
meas tran snflip find v(sn) at=$&tsample
meas tran t7flip find v(t7) at=$&tsample
meas tran t0flip find v(t0) at=$&tsample
let flip_mv = 1000*(spflip - snflip)
let threshold_mv = 1000*(t7flip - t0flip)
let offset_mv = flip_mv - threshold_mv
print threshold_mv flip_mv offset_mv
quit
.endc
