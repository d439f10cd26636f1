# OTA1 offset, longer pair and mirror

A pair of 69.37 um by 1 um at gm/ID 12 with an LVT mirror of 3.85 um by 1 um at gm/ID 8 gave 3.09 mV sigma over 30
samples and 71.8 deg of differential margin at ss_1v7_m40 (`loop1`). In `mod` with 4 mismatch samples at tt_1v8_27,
sample 1 read an offset of -4.6 mV and 0.631 % FS. An LVT mirror of 4.44 um by 2 um at gm/ID 6 gave 2.14 mV but
52 deg at ss_1v7_m40 and 58 deg at tt_1v8_27, under the 60 deg row.
