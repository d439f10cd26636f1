# OTA1 offset, first design

OTA1 had an LVT pMOS pair of 38.95 um by 0.5 um at gm/ID 12 and an LVT mirror of 8.44 um by 0.5 um at gm/ID 15.
`signoff sim signoff/nemsd.toml int1_offset --corner tt_1v8_27` gave 5.63 mV sigma over 30 samples. Enlarging one
device group at a time a hundredfold put about 3.5 mV in the pair and 4.6 mV in the mirror and sinks. A pfet_01v8 pair
of the same size gave 4.59 mV at tt_1v8_27 but lost the output common mode by 0.7 V at ss_1v7_m40.
