# Two-stage amplifier crossings

## 1 Runs

The loop, op, swing and rload benches of `opamp` were run once outside CI on the extracted layout at the crossings of the specification's ranges, with the commands that `make crossings` runs for `opamp` (`signoff sim designs/opamp/crossings.toml loop op swing rload --corner CORNER --at vdd=1.08`). The crossing corners are defined in `designs/opamp/crossings.toml`, which adds them to the sign-off configuration. The runs are those of 2026-12-25 on the layout of commit e8d4650.

## 2 Results

The figures at each crossing are given in the following table, all at 1.08 V.

| Crossing | MOS | Passives | Temperature | Gain | GBW | Phase margin | Current | Swing | Gain into 100 kohm |
|---|---|---|---|---|---|---|---|---|---|
| ss_cold | ss | wcs | -40 C | 99.40 dB | 11.37 MHz | 61.7 deg | 43.88 uA | 0.808 V | 94.76 dB |
| ff_hot | ff | bcs | 85 C | 78.76 dB | 5.22 MHz | 64.0 deg | 46.74 uA | 0.705 V | 73.20 dB |
| ss_fast_passives | ss | bcs | 27 C | 91.93 dB | 5.87 MHz | 67.2 deg | 44.25 uA | 0.741 V | 86.77 dB |
| ff_slow_passives | ff | wcs | 27 C | 92.31 dB | 8.44 MHz | 68.8 deg | 46.60 uA | 0.764 V | 87.24 dB |

Every binding row is met at every crossing, so no case needed mending. The least margins are the phase margin at ss and -40 C (1.7 degrees above 60, with GBW at 11.4 MHz because the pair's gm rises in the cold) and the swing at ff and 85 C (5 mV above 0.7 V).
