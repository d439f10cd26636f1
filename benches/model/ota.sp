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

* chopper state, CH high while vchop is 1
vchop chop 0 dc 1
ech ch 0 vol={v(vdda)*v(chop)}
echb chb 0 vol={v(vdda)*(1 - v(chop))}

* swept drive, added to the differential feedback
vdrive drive 0 0

* close OTA1's loop with unity feedback and inputs at VREFN
* The ideal common-mode loop holds the outputs at VCM, as the loop benches do.
e1p g1p 0 vol={v(vrefn) + (v(o1n) - v(o1p))/2 + v(drive)/2}
e1n i1n 0 vol={v(vrefn) + (v(o1p) - v(o1n))/2 - v(drive)/2}
vn1 i1p g1p dc 0 ac 0
e1cm cm1 vbp1 vol={10*((v(o1p) + v(o1n))/2 - v(vcm))}
xota1 vdda 0 i1p i1n o1p o1n vbp1 cm1 vcm on onb ch chb nemsd_int1_ota

* close OTA2's loop the same way
e2p g2p 0 vol={v(vrefn) + (v(o2n) - v(o2p))/2 + v(drive)/2}
e2n i2n 0 vol={v(vrefn) + (v(o2p) - v(o2n))/2 - v(drive)/2}
vn2 i2p g2p dc 0 ac 0
e2cm cm2 vbp2 vol={10*((v(o2p) + v(o2n))/2 - v(vcm))}
xota2 vdda 0 i2p i2n o2p o2n vbp2 cm2 vcm on onb nemsd_int2_ota

* copy of OTA1 whose inputs are driven differentially for their capacitance
* Its feedback reaches the gates through 1 GH with 1 F to ground, so it sets the operating point
* and leaves the gates at AC ground behind the drive sources.
e3p f3p 0 vol={v(vrefn) + (v(o3n) - v(o3p))/2}
l3p f3p g3p 1g
c3p g3p 0 1
v3p i3p g3p dc 0 ac 0.5
e3n f3n 0 vol={v(vrefn) + (v(o3p) - v(o3n))/2}
l3n f3n g3n 1g
c3n g3n 0 1
v3n i3n g3n dc 0 ac 0.5 180
e3cm cm3 vbp1 vol={10*((v(o3p) + v(o3n))/2 - v(vcm))}
xota3 vdda 0 i3p i3n o3p o3n vbp1 cm3 vcm on onb ch chb nemsd_int1_ota

* C1 units of the first integrator, sizes from the netlist
vunits units 0 dc 0 ac 1
@UNITS@

.option vntol=1e-9 abstol=1e-15

.control
set wr_singlescale
set wr_vecnames

* offsets at zero drive in both chopper states
op
let offset1_high = v(o1p) - v(o1n)
let offset2 = v(o2p) - v(o2n)
print offset1_high offset2
alter vchop dc=0
op
let offset1_low = v(o1p) - v(o1n)
print offset1_low
alter vchop dc=1

* C1 per side, and one input of OTA1 with the pair on, from their currents at 1 MHz
ac lin 1 1meg 1meg
let c1_f = mag(i(vunits))/(2*pi*1meg)
let gate_f = mag(i(v3p))/(2*pi*1meg*0.5)
let gate_phase = 180*cph(-i(v3p))/pi
print c1_f gate_f gate_phase

* static transfer
dc vdrive @DRIVE_START@ @DRIVE_STOP@ @DRIVE_STEP@
wrdata @TRANSFER@ v(i1p,i1n) v(o1p,o1n) v(i2p,i2n) v(o2p,o2n)

* input-referred noise of OTA1 by device, CH high, out to beyond fs/2
noise v(o1p,o1n) vn1 dec @NOISE_POINTS@ @NOISE_LOW@ @NOISE1_HIGH@ 1
setplot previous
wrdata @NOISE1@ inoise_spectrum onoise_spectrum @DEVICES@

* input-referred noise of OTA2
noise v(o2p,o2n) vn2 dec @NOISE_POINTS@ @NOISE_LOW@ @NOISE_HIGH@
setplot previous
wrdata @NOISE2@ inoise_spectrum
.endc
.end
