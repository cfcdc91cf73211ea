# OTA crossings

## 1 Runs

The OTA's loop, op and swing benches are run outside CI on the extracted layout at the crossings of the specification's ranges, with `make crossings`. Each crossing runs at both supply extremes, 1.08 V and 1.32 V. The crossing corners are defined in `designs/ota/crossings.toml`, which adds them to the sign-off configuration. The OTA holds no rppd or cap_cmim, so the two passive crossings differ from ss and ff only by name. The runs below are those of `make crossings` on 2026-12-25 on the layout of commit c8a4ffa. The target exits non-zero, because the swing row is missed at every crossing.

## 2 Results

The figures at each crossing are given in the following table. Swing is a row at 1.08 V only; its figure at 1.32 V is printed for reference.

| Crossing | MOS | Passives | Temperature | Supply | Gain | GBW | Phase margin | Current | Swing |
|---|---|---|---|---|---|---|---|---|---|
| ss_cold | ss | wcs | -40 C | 1.08 V | 64.39 dB | 3.008 MHz | 79.4 deg | 20.64 uA | 0.486 V |
| ss_cold | ss | wcs | -40 C | 1.32 V | 64.98 dB | 3.093 MHz | 80.1 deg | 22.40 uA | 0.701 V |
| ff_hot | ff | bcs | 85 C | 1.08 V | 60.32 dB | 2.190 MHz | 78.3 deg | 22.54 uA | 0.278 V |
| ff_hot | ff | bcs | 85 C | 1.32 V | 62.48 dB | 2.241 MHz | 78.9 deg | 23.87 uA | 0.494 V |
| ss_fast_passives | ss | bcs | 27 C | 1.08 V | 62.14 dB | 2.431 MHz | 79.7 deg | 20.93 uA | 0.376 V |
| ss_fast_passives | ss | bcs | 27 C | 1.32 V | 63.15 dB | 2.493 MHz | 80.3 deg | 22.50 uA | 0.590 V |
| ff_slow_passives | ff | wcs | 27 C | 1.08 V | 62.59 dB | 2.591 MHz | 78.5 deg | 22.37 uA | 0.377 V |
| ff_slow_passives | ff | wcs | 27 C | 1.32 V | 63.91 dB | 2.657 MHz | 79.2 deg | 23.86 uA | 0.593 V |

Every row but swing is met at every crossing and both supplies. The least margin is the gain at ff_hot and 1.08 V (0.32 dB).

## 3 Case mended

An earlier sizing missed the gain row at ff_hot with 59.71 dB, because the tables are at 27 C and the gain falls about 2.3 dB at 85 C. The sizer's gain target was raised by 1 dB, which moved ff_hot to 60.32 dB with the half-length fault still caught at every point. The case is kept as the binding row `gain_ff_hot` of `signoff/ota.toml`. The swing row stays open, with its attempts in `doc/attempts/`.
