# OTA1 offset, drawn sizes

A pair of 135.09 um by 1 um at gm/ID 14 with a standard-VT mirror of 6.31 um by 1 um at gm/ID 10 gives 1.91 mV sigma
over 30 samples (1.72 mV over 200) and 67.3 deg at ss_1v7_m40. A pair of 312 um2 a side with a 270 um2 mirror
reached 1.0 mV, with about 1.8 pF of gate capacitance on each summing node against Ci1 of 1 pF, so it was not kept.
Chopping was not tried: in P1 the summing nodes hold x1 while OTA1 idles, and swapping the input gates between them
would share their charge and leak part of x1 each cycle.
