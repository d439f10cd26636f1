* Integrator amplifiers alone, held in the integrating state
.include @HEADER@
.include @NETLIST@

* OTA1, which the extracted first integrator holds only as flat devices
@OTA1@

* supplies and references
vdda vdda 0 {vdd}
vrefn vrefn 0 {vrefn}
vcm vcm 0 {vcm}
ibias vdda ibias 5u
xbias vdda 0 ibias vbp1 vbp2 nemsd_bias

* amplifiers on
von on 0 {vdd}
vonb onb 0 0

* swept drive, added to the differential feedback
vdrive drive 0 0

* close OTA1's loop with unity feedback and inputs at VREFN
* The ideal common-mode loop holds the outputs at VCM, as the loop benches do.
e1p g1p 0 vol={v(vrefn) + (v(o1n) - v(o1p))/2 + v(drive)/2}
e1n i1n 0 vol={v(vrefn) + (v(o1p) - v(o1n))/2 - v(drive)/2}
vn1 i1p g1p dc 0 ac 0
e1cm cm1 vbp1 vol={10*((v(o1p) + v(o1n))/2 - v(vcm))}
xota1 vdda 0 i1p i1n o1p o1n vbp1 cm1 vcm on onb nemsd_int1_ota

* close OTA2's loop the same way
e2p g2p 0 vol={v(vrefn) + (v(o2n) - v(o2p))/2 + v(drive)/2}
e2n i2n 0 vol={v(vrefn) + (v(o2p) - v(o2n))/2 - v(drive)/2}
vn2 i2p g2p dc 0 ac 0
e2cm cm2 vbp2 vol={10*((v(o2p) + v(o2n))/2 - v(vcm))}
xota2 vdda 0 i2p i2n o2p o2n vbp2 cm2 vcm on onb nemsd_int2_ota

* C1 units of the first integrator, sizes from the netlist
vunits units 0 dc 0 ac 1
@UNITS@

.option vntol=1e-9 abstol=1e-15

.control
set wr_singlescale
set wr_vecnames

* offsets at zero drive
op
let offset1 = v(o1p) - v(o1n)
let offset2 = v(o2p) - v(o2n)
print offset1 offset2

* C1 per side
ac lin 1 1meg 1meg
let c1_f = mag(i(vunits))/(2*pi*1meg)
print c1_f

* static transfer
dc vdrive @DRIVE_START@ @DRIVE_STOP@ @DRIVE_STEP@
wrdata @TRANSFER@ v(i1p,i1n) v(o1p,o1n) v(i2p,i2n) v(o2p,o2n)

* input-referred noise of each amplifier, as .noise sees it
noise v(o1p,o1n) vn1 dec @NOISE_POINTS@ @NOISE_LOW@ @NOISE_HIGH@
setplot previous
wrdata @NOISE1@ inoise_spectrum
noise v(o2p,o2n) vn2 dec @NOISE_POINTS@ @NOISE_LOW@ @NOISE_HIGH@
setplot previous
wrdata @NOISE2@ inoise_spectrum
.endc
.end
