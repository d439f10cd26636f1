* OTA1 loop gain, differential and common mode
.include $ROOT/cells/nemsd_quant.spice

* The loop is opened inside nemsd_int1_core, which a flat extracted netlist does not have, so
* the core comes from the schematic even where the integrator is drawn.
.include $ROOT/cells/nemsd_int1.spice

* supplies and references
vdda vdda 0 {vdd}
vrefp vrefp 0 {vrefp}
vrefn vrefn 0 {vrefn}
vcm vcm 0 {vcm}
ibias vdda ibias 5u
xbias vdda 0 ibias vbp1 vbp2 nemsd_bias

* hold the phases in the integrating state, with P2D lowered later for the wake-up state
vp1 p1 0 0
vp1a p1a 0 0
vp2 p2 0 {vdd}
vp2a p2a 0 {vdd}
vp2d p2d 0 {vdd}
vclk clk 0 0

* chopper state, CH low first and then high
vch ch 0 0
vchb chb 0 {vdd}

* input at mid-scale, code 4
vinp vin0 0 {vcm}
rinp vin0 vinp 100
rinn vin0 vinn 100
vsel1 sel1 0 {vdd}
rsel1 sel1 s1 100
vsel0 sel0 0 0
rsel0 sel0 s0 100

* open the first integrator at the OTA inputs and the CMFB gate
xint1 vdda 0 vinp vinn vrefp vrefn vcm s1 s0 s1 s0 s1 s0 s1 s0 p1 p1a p2 p2a p2d ch chb vdda vbp1 x1p x1n
+ sump sumn gatep gaten cmnet cmgate nemsd_int1_core

* insert Tian probes between the network side (x) and the amplifier side (y)
vprp gatep sump dc 0 ac 0
vprn gaten sumn dc 0 ac 0
iprp 0 sump dc 0 ac 0
iprn 0 sumn dc 0 ac 0
vprc cmgate cmnet dc 0 ac 0
iprc 0 cmnet dc 0 ac 0

* give the floating summing and CMFB nodes DC paths that open above a few kilohertz
eddm ddm 0 x1p x1n 0.5
esump dcp 0 vol='v(vrefn) + v(ddm)'
esumn dcn 0 vol='v(vrefn) - v(ddm)'
rdcp dcp sump 1g
rdcn dcn sumn 1g
ecm dcc 0 vol='v(vbp1) + (v(x1p) + v(x1n))/2 - v(vcm)'
rdcc dcc cmnet 1g

* next stages
xint2 vdda 0 x1p x1n vrefn vcm p1 p1a p2 p2a vdda vbp2 x2p x2n nemsd_int2
xsum vdda 0 vinp vinn x1p x1n x2p x2n vcm p1 p2 p2a sp sn nemsd_sum
xquant vdda 0 sp sn vrefp vrefn clk d7 d6 d5 d4 d3 d2 d1 d0 nemsd_quant

* place an idle copy of the whole cell so that its file is supplied
xidle vdda 0 vcm vcm vrefp vrefn vcm 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vdda vdda vbp1 idp idn nemsd_int1

* Floating plates behind the held switches get 1 TOhm to ground, so the operating point exists.
.options rshunt=1e12

.csparam vdd_level={vdd}

.control
let dm_pm_deg = 180
let cm_pm_deg = 180
let state = 0
while state < 4

  * states 0 and 1 integrate and wake with CH low, states 2 and 3 with CH high
  if state = 0 | state = 2
    alter vp2d dc=$&vdd_level
  else
    alter vp2d dc=0
  end
  if state = 2
    alter vch dc=$&vdd_level
    alter vchb dc=0
  end

  * differential: voltage injection, then current injection
  alter vprp acmag=1
  alter vprn acmag=1
  alter vprn acphase=180
  ac dec 40 10k 3g
  set plotv = $curplot
  alter vprp acmag=0
  alter vprn acmag=0
  alter iprp acmag=1
  alter iprn acmag=1
  alter iprn acphase=180
  ac dec 40 10k 3g
  let tv = -{$plotv}.sump/{$plotv}.gatep
  let ia = -vprp#branch
  let ti = (1 - ia)/ia
  let tdm = (tv*ti - 1)/(tv + ti + 2)
  set plotd = $curplot
  alter iprp acmag=0
  alter iprn acmag=0

  * common mode at the CMFB gate
  alter vprc acmag=1
  ac dec 40 10k 3g
  set plotc = $curplot
  alter vprc acmag=0
  alter iprc acmag=1
  ac dec 40 10k 3g
  let tvc = -{$plotc}.cmnet/{$plotc}.cmgate
  let ic = -vprc#branch
  let tic = (1 - ic)/ic
  let tcm = (tvc*tic - 1)/(tvc + tic + 2)
  alter iprc acmag=0
  let tdm = {$plotd}.tdm

  * crossover and phase margin of each loop
  let loop = 0
  while loop < 2
    if loop = 0
      let t = tdm
    else
      let t = tcm
    end
    let mag = abs(t)
    let ph = 180/pi*cph(t)
    let pm = -1
    let fc = 0
    let dcgain = db(mag[0])
    let phase0 = ph[0]
    let n = length(mag)
    let k = 1
    if mag[0] < 1
      let k = n
    end
    while k < n
      if mag[k] < 1
        let share = (mag[k-1] - 1)/(mag[k-1] - mag[k])
        let pm = 180 + ph[k-1] + share*(ph[k] - ph[k-1])
        let fc = frequency[k-1] + share*(frequency[k] - frequency[k-1])
        break
      end
      let k = k + 1
    end
    if loop = 0
      echo state $&state differential: gain at 10 kHz $&dcgain dB at $&phase0 deg, crossover $&fc Hz, margin $&pm deg
      if pm < dm_pm_deg
        let dm_pm_deg = pm
      end
    else
      echo state $&state common mode: gain at 10 kHz $&dcgain dB at $&phase0 deg, crossover $&fc Hz, margin $&pm deg
      if pm < cm_pm_deg
        let cm_pm_deg = pm
      end
    end
    let loop = loop + 1
  end
  let state = state + 1
end
print dm_pm_deg
print cm_pm_deg
.endc
.end
