# OTA crossings

## 1 Runs

The OTA's loop, op and swing benches were run once outside CI on the extracted layout at the crossings of the specification's ranges, with `make crossings`. The crossing corners are defined in `designs/ota/crossings.toml`, which adds them to the sign-off configuration. The OTA holds no rppd or cap_cmim, so the two passive crossings differ from ss and ff only by name. The runs below are those of 2026-12-25 at commit 4e2bd4b (the sizing of attempt 1, with the two-pass swing bench). The target exits non-zero, because the swing row is missed at every crossing.

## 2 Results

The figures at each crossing are given in the following table, all at 1.08 V.

| Crossing | MOS | Passives | Temperature | Gain | GBW | Phase margin | Current | Swing |
|---|---|---|---|---|---|---|---|---|
| ss_cold | ss | wcs | -40 C | 64.39 dB | 3.008 MHz | 79.4 deg | 20.64 uA | 0.486 V |
| ff_hot | ff | bcs | 85 C | 60.32 dB | 2.190 MHz | 78.3 deg | 22.54 uA | 0.278 V |
| ss_fast_passives | ss | bcs | 27 C | 62.14 dB | 2.431 MHz | 79.7 deg | 20.93 uA | 0.376 V |
| ff_slow_passives | ff | wcs | 27 C | 62.59 dB | 2.591 MHz | 78.5 deg | 22.37 uA | 0.377 V |

Every row but swing is met at every crossing.

## 3 Case mended

The first sizing of this issue missed the gain row at ff_hot with 59.71 dB, because the tables are at 27 C and the gain falls about 2.3 dB at 85 C. The sizer's gain target was raised by 1 dB, which moved ff_hot to 60.32 dB with the half-length fault still caught at every point. The case is kept as the binding row `gain_ff_hot` of `signoff/ota.toml`. The swing row stays open, with its attempts in `doc/attempts/`.
