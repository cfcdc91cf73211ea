# OTA crossings

## 1 Runs

The OTA's loop, op and swing benches are run outside CI on the extracted layout at the crossings of the specification's ranges, with `make crossings`, at both supply extremes, 1.08 V and 1.32 V. The crossing corners are defined in `designs/ota/crossings.toml`, which adds them to the sign-off configuration. The OTA holds no rppd or cap_cmim, so the two passive crossings differ from ss and ff only by name. The runs below are those of `make crossings` on 2026-12-25 on the amplifiers that hold the 80 mV margin (the mirror's input cascode removed, folding sources 72/4 um in 12 fingers). The target exits non-zero, because the swing row is missed at every crossing.

## 2 Results

The figures at each crossing are given in the following table. Swing is a row at 1.08 V only; its figure at 1.32 V is printed for reference.

| Crossing | MOS | Passives | Temperature | Supply | Gain | GBW | Phase margin | Current | Swing |
|---|---|---|---|---|---|---|---|---|---|
| ss_cold | ss | wcs | -40 C | 1.08 V | 65.18 dB | 2.899 MHz | 75.2 deg | 21.14 uA | 0.351 V |
| ss_cold | ss | wcs | -40 C | 1.32 V | 66.12 dB | 2.980 MHz | 76.1 deg | 22.87 uA | 0.570 V |
| ff_hot | ff | bcs | 85 C | 1.08 V | 60.80 dB | 2.129 MHz | 75.5 deg | 23.09 uA | 0.337 V |
| ff_hot | ff | bcs | 85 C | 1.32 V | 63.42 dB | 2.176 MHz | 76.1 deg | 24.37 uA | 0.552 V |
| ss_fast_passives | ss | bcs | 27 C | 1.08 V | 63.05 dB | 2.351 MHz | 75.8 deg | 21.47 uA | 0.313 V |
| ss_fast_passives | ss | bcs | 27 C | 1.32 V | 64.48 dB | 2.410 MHz | 76.5 deg | 22.99 uA | 0.531 V |
| ff_slow_passives | ff | wcs | 27 C | 1.08 V | 63.51 dB | 2.519 MHz | 75.1 deg | 22.92 uA | 0.369 V |
| ff_slow_passives | ff | wcs | 27 C | 1.32 V | 65.24 dB | 2.582 MHz | 75.8 deg | 24.36 uA | 0.587 V |

Every row but swing is met at every crossing and both supplies. The least margin is the gain at ff_hot and 1.08 V (0.80 dB).

## 3 Case mended

An earlier sizing missed the gain row at ff_hot with 59.71 dB, because the tables are at 27 C and the gain falls about 2.3 dB at 85 C. The sizer's gain target was raised by 1 dB, and the case is kept as the binding row `gain_ff_hot` of `signoff/ota.toml`. The swing row stays open, with its attempts in `doc/attempts/`.
