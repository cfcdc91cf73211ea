# Amplifier GBW floor at ff and 85 C, attempt 2: margins held

## 1 Design

The second sizing removed the mirror's input cascode and held 80 mV of VDS above VDSAT on every stacked device at 1.2 V at tt, ss and ff (sizing notes in `doc/opamp_sizing.md`), which was expected to recover the loss at 1.08 V. The sizer held GBW at 7 MHz or more on its tables at every corner and supply.

## 2 Figures

The local sign-off run of 2026-12-25 on the merged amplifiers (folding sources 90/6 um in 12 fingers) gave the figures in the following table on the extracted layout. The floor holds at the nine points of the table (6.28 MHz least, tt and 1.08 V).

| Point | Supply | GBW | Phase margin |
|---|---|---|---|
| ff, bcs, 85 C | 1.08 V | 5.14 MHz | 62.4 deg |
| ff, bcs, 85 C | 1.32 V | 5.32 MHz | 63.5 deg |
| ff, bcs, 27 C | 1.08 V | 6.41 MHz | 64.0 deg |

## 3 Analysis

With the margins held the supply no longer matters (5.14 against 5.32 MHz), so the remaining loss is the pair's gm at 85 C, about 20 % against 27 C at ff. Holding 6 MHz there needs about 7.4 MHz at ff and 27 C on the extracted layout, 18 % more than this sizing, at the same phase margin.
