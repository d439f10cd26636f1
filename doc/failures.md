# Design failures

Each note gives what failed, its cause and the fix. Notes are in the order they were met.

## Clock generator

**Non-overlap gap too long.** P1A fall to P1 fall came out at 8.6 ns at tt and 12.6 ns at ss, against about 5 ns. The receivers of the RC delay elements had 1 µm channels, which switch at 0.70 V, so the falling delay was about 0.94·RC plus 2 ns of weak inverter. Minimum-length receivers (switching near 0.88 V) now serve the short delays, with the resistors retuned. Only the P2D delay keeps a long-channel receiver, to limit its crowbar current.

**P2D too early at fast and cold.** P2D rose 19.9 ns after P2 at ff, 1.9 V, −40 °C with low passives, just under the 20 ns floor, because the RC spread is about 1.8 to 1 across corners and the resistor's temperature coefficient does not help there. The P2D resistor was lengthened from 220 to 228 µm, which gives 20.5 ns at that crossing and 36.8 ns at ss, 1.7 V, 105 °C with high passives.

## DWA logic

**Icarus warning on constant selects.** Icarus warned of constant selects in `always_*` processes in the SEL logic. Those lines became continuous assignments.

## Modulator bench

**Typical run over 20 minutes.** The first `mod` run at tt_1v8_27 was stopped after 20 minutes. A 10-cycle run showed about 32 ms of CPU for each time point of the 789-transistor netlist, and about 600 time points a cycle. The shared `reltol=1e-4` tripled the time points, and ngspice cuts `trtol` to 1 when XSPICE devices are present. The bench now sets `reltol=1e-3`, `xtrtol=7` and the KLU solver, and a maximum step of 10 ns, which brought the 10-cycle run from 330 s to 65 s.
