# Amplifier GBW floor at ff and 85 C, attempt 1: the first sizing

## 1 Design

The first sizing of `opamp` (commit c8a4ffa) held GBW at 6.35 MHz or more at the nine points of its table after extraction, with its first stage sized for 6 to 8 MHz at tt and 1.2 V on the 27 C device tables.

## 2 Figures

`make crossings` on the extracted layout of c8a4ffa (2026-12-25) gave the figures in the following table.

| Crossing | Supply | GBW | Phase margin |
|---|---|---|---|
| ff, bcs, 85 C | 1.08 V | 5.22 MHz | 64.0 deg |
| ff, bcs, 85 C | 1.32 V | 6.02 MHz | 63.6 deg |
| ss, bcs, 27 C | 1.08 V | 5.87 MHz | 67.2 deg |

## 3 Analysis

The input pair runs near weak inversion (gm/ID about 22 at 3 uA a side), where gm at a fixed current falls as 1 / T, about 16 % from 27 C to 85 C. The tail current is a mirror of the external 2 uA reference and does not follow temperature. At bcs the Miller capacitor is 10 % smaller, but so is the nulling resistor, whose zero then adds less to the crossing. At 1.08 V the folding sources and the PMOS cascodes sat within 60 mV of their knees, which cost another 13 % against 1.32 V.
