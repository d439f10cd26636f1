# SNDR, first attempt: OTA1 widened for flicker noise

The model's parameter bench put OTA1's in-band input-referred noise (`.noise` with the amplifier held on, 39 Hz to 10 kHz, an estimate) at 7.5e-10 V² at tt_1v8_27, about 95 % of it the flicker of the NMOS mirror. Four mismatch samples of the `model` bench at tt_1v8_27 then read 84.32 to 84.38 dB against 86 dB.

A pair at gm/ID 16 (308 µm by 1 µm) with a mirror at gm/ID 14 (14.8 µm by 1 µm) was tried. Its figures, from copies of the noise and loop decks and from `signoff sim` runs:

| Figure | Drawn sizes | Tried sizes |
|---|---|---|
| OTA1 noise at tt_1v8_27, ss_1v7_m40, ff_1v9_105 (V²) | 7.5e-10, 5.9e-10, 9.8e-10 | 4.9e-10, 4.1e-10, 5.3e-10 |
| `loop1` differential margin at ss_1v7_m40 and ss_1v7_m40_low | 67.3°, 63.7° | 64.4°, 61.7° |
| `settle` at ss_1v7_m40, schematic and extracted | 0.010 %, 0.0136 % | 0.0121 %, 0.0135 % |
| `int1_offset` sigma, 30 samples at tt_1v8_27 | 1.91 mV | 1.44 mV |
| `model` SNDR at ff_1v9_105, nominal | | 85.22 dB |
| `mod` transient at tt_1v8_27 on an idle machine | 7.3 to 8.5 min | 18 min |

A longer mirror (L = 2 µm at gm/ID 10) reached 2.2e-10 V² but only 42° of margin at ss_1v7_m40_low. The tried sizes are not drawn: they still miss the row at ff_1v9_105 by 0.8 dB, and they more than double the run time of `mod`, whose mismatch samples already took 29 to 31.5 of their 45 minutes in CI. The mirror's noise and its pole both follow its gate area, so meeting the budget's 1.9e-10 V² needs another mirror topology, and the run time of `mod` (review row R7) must come down before a larger first integrator can be drawn.
