* OTA1 input-referred offset
.include $ROOT/cells/nemsd_int1.spice

* supplies and references
vdda vdda 0 {vdd}
vrefn vrefn 0 {vrefn}
vcm vcm 0 {vcm}
ibias vdda ibias 5u
xbias vdda 0 ibias vbp1 vbp2 nemsd_bias

* amplifier on
von on 0 {vdd}
vonb onb 0 0

* chopper state, CH low in the first operating point
vch ch 0 0
vchb chb 0 {vdd}

* close the loop around the amplifier
* The ideal feedback holds the inputs at VREFN, where the summing nodes sit in P2, and the
* outputs at VCM, so the differential output is the input-referred offset.
einp inp 0 vol={v(vrefn) + (v(outn) - v(outp))/2}
einn inn 0 vol={v(vrefn) + (v(outp) - v(outn))/2}
ecmfb cmfb vbp1 vol={10*((v(outp) + v(outn))/2 - v(vcm))}
xota vdda 0 inp inn outp outn vbp1 cmfb vcm on onb ch chb nemsd_int1_ota

.csparam vdd_level={vdd}

.control
let offset_ch_low_mv = 1000
let offset_ch_high_mv = 1000
let cm_ch_low_mv = 1000
let cm_ch_high_mv = 1000

* offset in each chopper state
op
let offset_ch_low_mv = 1000*(v(outp) - v(outn))
let cm_ch_low_mv = 1000*((v(outp) + v(outn))/2 - v(vcm))
alter vch dc=$&vdd_level
alter vchb dc=0
op
let offset_ch_high_mv = 1000*(v(outp) - v(outn))
let cm_ch_high_mv = 1000*((v(outp) + v(outn))/2 - v(vcm))

* The DC code sees the mean of both states, because CH alternates from cycle to cycle.
let offset_mv = (offset_ch_low_mv + offset_ch_high_mv)/2
let chopped_mv = (offset_ch_high_mv - offset_ch_low_mv)/2
let out_cm_mv = cm_ch_low_mv
if abs(cm_ch_high_mv) > abs(out_cm_mv)
  let out_cm_mv = cm_ch_high_mv
end
print offset_ch_low_mv offset_ch_high_mv offset_mv chopped_mv out_cm_mv
quit
.endc
.end
