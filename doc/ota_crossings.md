# OTA crossings

## 1 Runs

The OTA's loop, op and swing benches were run once outside CI on the extracted layout at the crossings of the specification's ranges, with the commands that `make crossings` runs for `ota` (`signoff sim designs/ota/crossings.toml loop op swing --corner CORNER --at vdd=1.08`, here with `-j 3`). The crossing corners are defined in `designs/ota/crossings.toml`, which adds them to the sign-off configuration. The OTA holds no rppd or cap_cmim, so the two passive crossings differ from ss and ff only by name. The runs are those on the layout of commit 8673537, the sizing with the mirror diode M7, the copying cascode bias and the widened folding sources. Each run exits non-zero, because the swing row is missed at every crossing.

## 2 Results

The figures at each crossing are given in the following table, all at 1.08 V.

| Crossing | MOS | Passives | Temperature | Gain | GBW | Phase margin | Current | Swing |
|---|---|---|---|---|---|---|---|---|
| ss_cold | ss | wcs | -40 C | 65.18 dB | 2.901 MHz | 75.7 deg | 21.13 uA | 0.351 V |
| ff_hot | ff | bcs | 85 C | 60.80 dB | 2.130 MHz | 76.0 deg | 23.08 uA | 0.337 V |
| ss_fast_passives | ss | bcs | 27 C | 63.05 dB | 2.352 MHz | 76.3 deg | 21.46 uA | 0.313 V |
| ff_slow_passives | ff | wcs | 27 C | 63.51 dB | 2.521 MHz | 75.6 deg | 22.90 uA | 0.369 V |

Every row but swing is met at every crossing.

## 3 Case mended

The first sizing of the earlier structure missed the gain row at ff_hot with 59.71 dB, because the tables are at 27 C and the gain falls about 2.3 dB at 85 C. The case is kept as the binding row `gain_ff_hot` of `signoff/ota.toml`. The present sizing holds it with 60.80 dB. In its sizing study a mirror of 4/4 um at two fingers a side held every margin but lost 3.7 dB at 85 C and gave 59.62 dB there, so the sizer's sweep was narrowed to the mirror of 12/6 um, which holds both this row and the half-length fault (section 2 of the OTA's sizing notes). The swing row stays open, with its attempts in `doc/attempts/`.
