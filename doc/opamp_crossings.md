# Two-stage amplifier crossings

## 1 Runs

The loop, op, swing and rload benches of `opamp` were run once outside CI on the extracted layout at the crossings of the specification's ranges, with the commands that `make crossings` runs for `opamp` (`signoff sim designs/opamp/crossings.toml loop op swing rload --corner CORNER --at vdd=1.08`, here with `-j 3`). The crossing corners are defined in `designs/opamp/crossings.toml`, which adds them to the sign-off configuration. The runs are those on the layout of commit 8673537, the sizing with the mirror diode M7 and the copying cascode bias.

## 2 Results

The figures at each crossing are given in the following table, all at 1.08 V.

| Crossing | MOS | Passives | Temperature | Gain | GBW | Phase margin | Current | Swing | Gain into 100 kohm |
|---|---|---|---|---|---|---|---|---|---|
| ss_cold | ss | wcs | -40 C | 96.43 dB | 9.15 MHz | 70.4 deg | 44.68 uA | 0.790 V | 91.74 dB |
| ff_hot | ff | bcs | 85 C | 87.86 dB | 5.13 MHz | 62.2 deg | 47.15 uA | 0.694 V | 82.34 dB |
| ss_fast_passives | ss | bcs | 27 C | 93.92 dB | 5.87 MHz | 63.7 deg | 44.94 uA | 0.745 V | 88.74 dB |
| ff_slow_passives | ff | wcs | 27 C | 93.45 dB | 6.96 MHz | 73.4 deg | 47.04 uA | 0.745 V | 88.36 dB |

Every binding row but the swing is met at every crossing. The swing misses 0.7 V at ff and 85 C by 6 mV (0.705 V with the earlier sizing, whose output device was 25/0.5 um against 15/0.5 um now), because the narrower output device needs more VSD at the top of the window. The case is the stretch row `swing_temp` of the specification, which prints it in every sign-off, so it is listed and not mended: a wider output device would give back the margin of the PMOS cascodes. The own row `gbw_floor` of `signoff/opamp.toml` (6 MHz, the decay cell's floor) is missed at ff and 85 C (5.13 MHz) and at ss with fast passives (5.87 MHz), as it was with the earlier sizing (5.22 and 5.87 MHz), because the pair's gm falls with temperature and the Miller capacitor is smallest at bcs. Both crossings lie outside the nine points at which the row binds.
