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

* close the loop around the amplifier
* The ideal feedback holds the inputs at VREFN, where the summing nodes sit in P2, and the
* outputs at VCM, so the differential output is the input-referred offset.
einp inp 0 vol={v(vrefn) + (v(outn) - v(outp))/2}
einn inn 0 vol={v(vrefn) + (v(outp) - v(outn))/2}
ecmfb cmfb vbp1 vol={10*((v(outp) + v(outn))/2 - v(vcm))}
xota vdda 0 inp inn outp outn vbp1 cmfb vcm on onb nemsd_int1_ota

.control
op
let offset_mv = 1000*(v(outp) - v(outn))
let out_cm_mv = 1000*((v(outp) + v(outn))/2 - v(vcm))
print offset_mv out_cm_mv
quit
.endc
.end
