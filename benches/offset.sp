* Comparator offset at the outer threshold

* bench timing
* The comparator clock follows STROBE: high from the P1A fall equivalent (25 ns) to the P2D rise
* equivalent (45 ns), so the reset kick lands while the P2A switch holds S at VCM.
.param period=80n strobe=25n reset=45n tstep=40n
.param attenuation=0.865
.param threshold={14/55.5*(vrefp-vrefn)}

* staircase of one comparison per cycle, set by each search stage
.param pedestal=0.875
.param ustart={3*(threshold-0.45)/attenuation-pedestal} ustep={3*0.025/attenuation} steps=37
.param tstop={(steps+1)*period}
.param uend={ustart+ustep*(tstop-tstep)/period}

* supplies and references
Vdda vdda 0 {vdd}
Vrefp vrefp 0 {vrefp}
Vrefn vrefn 0 {vrefn}
Vcm vcmsource 0 {vcm}
Rcm vcmsource vcm 10

* phases
Vp1 p1source 0 PULSE(0 {vdd} 0 1n 1n 29n {period})
Rp1 p1source p1 100
Vp2 p2source 0 PULSE(0 {vdd} 35n 1n 1n 41n {period})
Rp2 p2source p2 100
Vp2a p2asource 0 PULSE(0 {vdd} 35n 1n 1n 39n {period})
Rp2a p2asource p2a 100
Vclk clksource 0 PULSE(0 {vdd} {strobe} 1n 1n {reset-strobe-1n} {period})
Rclk clksource clk 100

* input staircase
* A ramp less a sawtooth gives the staircase. Each step falls in P2, while Cf0 is held at VCM.
Vinpramp inpramp 0 PWL(0 {vcm+ustart/2} {tstep} {vcm+ustart/2} {tstop} {vcm+uend/2})
Vinpsaw inpstair inpramp PULSE(0 {-ustep/2} {tstep} {period-1n} 1n 0 {period})
Rinp inpstair vinp 100
Vinnramp innramp 0 PWL(0 {vcm-ustart/2} {tstep} {vcm-ustart/2} {tstop} {vcm-uend/2})
Vinnsaw innstair innramp PULSE(0 {ustep/2} {tstep} {period-1n} 1n 0 {period})
Rinn innstair vinn 100

* idle first integrator
Rx1p vcm x1p 100
Rx1n vcm x1n 100

* second integrator at a pedestal of y = 0.875 V in P1
* The pedestal centres the input on the outer threshold, so the search reaches 450 mV on either side
* with VINP and VINN inside the supply at ss_1v7_m40. The sources let go of x2 3 ns before the
* strobe, and x2 then stands for OTA2's output, which in P1 has Cs2 off its summing node and
* follows the comparators' kick through Cf2 in common mode. Cx2 and Rx2 come from the quantizer
* pass of the model bench at tt_1v8_27 (live OTA2, whole quantizer, threshold 7): 0.3 ns after
* the strobe the common mode of x2 had fallen by 0.68 times that of S, which puts 118 fF on each
* output with the summer's 25 fF, and it recovered with about 8.5 ns.
Vx2p x2psource 0 PULSE({vcm} {vcm+pedestal/2} 3n 1n 1n 36n {period})
Vx2n x2nsource 0 PULSE({vcm} {vcm-pedestal/2} 3n 1n 1n 36n {period})
Vx2hold x2hold 0 PULSE({vdd} 0 {strobe-3n} 0.1n 0.1n 8n {period})
Sx2p x2psource x2p x2hold 0 x2switch
Sx2n x2nsource x2n x2hold 0 x2switch
Rx2p x2psource x2p 35k
Rx2n x2nsource x2n 35k
Cx2p x2p 0 95f
Cx2n x2n 0 95f
.model x2switch sw vt={vdd/2} vh=0 ron=100 roff=1e12

* summer, ladder and one comparator at the outer threshold
Xsum vdda 0 vinp vinn x1p x1n x2p x2n vcm p1 p2 p2a sp sn nemsd_sum
Xladder vrefp vrefn 0 t7 t6 t5 t4 t3 t2 t1 t0 nemsd_ladder
Vsenseinp sp cmpinp 0
Vsenseinn sn cmpinn 0
Vsenserefp t7 cmprefp 0
Vsenserefn t0 cmprefn 0
Xcmp vdda 0 cmpinp cmpinn cmprefp cmprefn clk out nemsd_cmp

* other seven comparators
* Each copies the input currents of Xcmp, its gate load and its kick at the strobe. S carries seven
* more copies, as in nemsd_quant. Every tap is the reference of two comparators there, so T7 and
* T0 get one more copy and each inner tap two. Without them S fell less than the taps at the
* strobe, the reference pair decided at less overdrive, and the mean offset read about -80 mV.
Fotherp sp 0 Vsenseinp 7
Fothern sn 0 Vsenseinn 7
Fother7 t7 0 Vsenserefn 1
Fother6p t6 0 Vsenserefp 1
Fother6n t6 0 Vsenserefn 1
Fother5p t5 0 Vsenserefp 1
Fother5n t5 0 Vsenserefn 1
Fother4p t4 0 Vsenserefp 1
Fother4n t4 0 Vsenserefn 1
Fother3p t3 0 Vsenserefp 1
Fother3n t3 0 Vsenserefn 1
Fother2p t2 0 Vsenserefp 1
Fother2n t2 0 Vsenserefn 1
Fother1p t1 0 Vsenserefp 1
Fother1n t1 0 Vsenserefn 1
Fother0 t0 0 Vsenserefp 1

* wiring of nemsd_quant and the modulator on S
Cwirep sp 0 25f
Cwiren sn 0 25f
Cout out 0 5f

.csparam period={period}
.csparam strobe={strobe}
.csparam half={vdd/2}
.csparam attenuation={attenuation}
.csparam threshold={threshold}
.csparam pedestal={pedestal}

.control
set num_threads=1
save v(sp) v(sn) v(t7) v(t0) v(out) v(inpstair) v(innstair)

* search in three stages of 50, 5 and 0.5 mV at S
* The first stage spans -450 to +450 mV about the tap, which also holds a sample of a faulty pair.
* Each later stage ramps upward through the previous stage's last two comparisons with three steps
* of margin below and two above. The last step of 0.5 mV adds about 0.15 mV rms to the sigma.
let sstep = vector(3)
let sstep[0] = 50e-3
let sstep[1] = 5e-3
let sstep[2] = 0.5e-3
let ustart = 3*(threshold - 0.45)/attenuation - pedestal
let steps = 19
let comparisons = 0
let stage = 0
while stage lt 3
  let ustep = 3*sstep[stage]/attenuation
  let tstop = (steps + 1)*period
  alterparam ustart = $&ustart
  alterparam ustep = $&ustep
  alterparam steps = $&steps
  reset
  tran 0.2n $&tstop 0 2n
  let comparisons = comparisons + steps

  * first decision for the signal pair after the first cycle
  let tflip = 0
  meas tran tflip when v(out)=$&half rise=1 td=$&period
  if tflip lt period
    echo offset: stage $&stage output never rose, so the ramp missed the threshold
    quit 1
  end
  let decide = floor((tflip - strobe)/period)
  if decide lt 2
    echo offset: stage $&stage flipped at the start of its ramp
    quit 1
  end

  * applied input and S at this strobe and the one before
  let tdecide = strobe + decide*period - 0.1e-9
  let tprevious = tdecide - period
  meas tran inpflip find v(inpstair) at=$&tdecide
  meas tran innflip find v(innstair) at=$&tdecide
  meas tran inpprevious find v(inpstair) at=$&tprevious
  meas tran innprevious find v(innstair) at=$&tprevious
  meas tran spflip find v(sp) at=$&tdecide
  meas tran snflip find v(sn) at=$&tdecide
  meas tran spprevious find v(sp) at=$&tprevious
  meas tran snprevious find v(sn) at=$&tprevious
  let uflip = inpflip - innflip
  let uprevious = inpprevious - innprevious
  let sflip = spflip - snflip
  let sprevious = spprevious - snprevious
  let gain = 3*(sflip - sprevious)/(uflip - uprevious)
  echo offset: stage $&stage flipped at $&uflip V of input, S step $&sflip - $&sprevious, attenuation $&gain

  * next stage
  if stage lt 2
    let unext = 3*sstep[stage+1]/attenuation
    let ustart = uprevious - 3*unext
    let steps = ceil((uflip - uprevious)/unext) + 6
  end
  let stage = stage + 1
end
echo offset: $&comparisons comparisons simulated

* read the reference at the deciding strobe
meas tran t7flip find v(t7) at=$&tdecide
meas tran t0flip find v(t0) at=$&tdecide
let flip_mv = 1000*sflip
let threshold_mv = 1000*(t7flip - t0flip)
let offset_mv = flip_mv - threshold_mv
print threshold_mv flip_mv offset_mv
quit
.endc
