# Coefficient store crossings

## 1 Runs

The `pattern` and `retention` benches of the store are run outside CI at the crossings of the specification's ranges, at both supply extremes, 1.08 V and 1.32 V. They run on the schematic that `signoff/edram.toml` signs off (`build/netlist/edram.spice` and the column `build/netlist/edram_column.spice`), because the store's periphery is not drawn yet, so none of these figures is after extraction. The crossing corners are defined in `designs/edram/crossings.toml`, which adds them to the sign-off configuration, and are listed in the following table. The stretch row `retention_hot` runs at 85 C and 1.08 V at every crossing, whatever the crossing's own temperature.

| Crossing | MOS | rppd and cap_cmim | Temperature |
|---|---|---|---|
| ss_cold | ss | wcs | -40 C |
| ff_hot | ff | bcs | 85 C |
| tt_slow_passives | tt | wcs | 27 C |
| tt_fast_passives | tt | bcs | 27 C |
| ss_typical_passives | ss | typical | 27 C |
| ff_typical_passives | ff | typical | 27 C |
| ss_fast_passives | ss | bcs | 27 C |
| ff_slow_passives | ff | wcs | 27 C |

`make crossings-edram` runs every crossing, and `make crossings` runs it after the amplifiers' and the decay cell's crossings. The runs below were made on 2026-12-25 on the files of commit 7d0e63f (the store of the local sign-off run on commit aaf1790, the pattern on the default solver at 0.1 ns steps), on two cores, each crossing with

    signoff sim designs/edram/crossings.toml pattern retention --corner CROSSING --at vdd=1.08,1.32 --samples 0

The mismatch samples of the yield row were left out (`--samples 0`); a first run of ss_cold with its 40 samples at each supply, on an earlier state of the bench (the KLU solver and 0.2 ns steps), took 11.9 minutes, and 3 of its 40 samples at 1.08 V stopped in their first operating point ("Transient op failed, timestep too small"), so the yield at ss and -40 C is not measured. Each crossing took 3.5 to 4.3 minutes. The figures of tt_slow_passives at 1.08 V come from a second call with `pattern` alone at that supply, because the first call printed only the row's worst case, which had no value.

## 2 Results before the sense change

The worst figure of each row at each crossing, as `signoff sim` printed it, and the range over both supplies are given in the following table. `retention` is the bench's lower bound of 1000 us wherever both levels read right after the whole 1 ms hold.

| Crossing | `pattern` errors | `cycle` | `retention` | `read_margin` | `park_level` | `park_recovery` |
|---|---|---|---|---|---|---|
| ss_cold | 0 | 50 ns | 1000 us | 195.8 to 235.9 mV | 0.9115 to 0.9176 V | 3.5 to 3.9 mV |
| ff_hot | 0 | 50 ns | 1000 us | 183.6 to 211.0 mV | 0.8806 to 0.8988 V | 4.5 to 4.8 mV |
| tt_slow_passives | 0 at 1.08 V; no value at 1.32 V | 50 ns at 1.08 V | 1000 us | 203.9 mV at 1.08 V | 0.8918 V at 1.08 V | 4.3 mV at 1.08 V |
| tt_fast_passives | 0 | 50 ns | 1000 us | 201.3 to 222.1 mV | 0.8949 to 0.9067 V | 4.0 mV |
| ss_typical_passives | 0 | 50 ns | 1000 us | 196.7 to 237.3 mV | 0.8976 to 0.9091 V | 4.2 to 4.3 mV |
| ff_typical_passives | 0 | 50 ns | 1000 us | 199.9 to 220.0 mV | 0.8887 to 0.8985 V | 4.1 mV |
| ss_fast_passives | 0 | 50 ns | 1000 us | 194.6 to 236.3 mV | 0.8989 to 0.9118 V | 4.1 mV |
| ff_slow_passives | 0 | 50 ns | 1000 us | 200.6 to 220.1 mV | 0.8870 to 0.8960 V | 4.1 mV |

Every row that was measured is met at every crossing; the least read margin is 183.6 mV at ff, 85 C and 1.08 V, and the park stays between 0.8806 and 0.9176 V. The pattern at tt with wcs passives and 1.32 V gave no value: ngspice stopped at 1.050 us on a time step too small, naming the node `REF`, at the comparator clock after the read of cycle 20. Section 6 of the store's design notes gives the solver settings tried and why none is kept: a relative tolerance of 0.003 ended that stop, but ff at 85 C and 1.32 V then stopped in the same way, and the read of 0x00 after 0xFF failed at ss, -40 C and 1.32 V (131 bits), the failure that a stiffer `REF` gave at ff and 1.08 V. The comparator's decision against the shared reference was therefore marginal under its own kickback, which the sense change of section 3 addresses.

## 3 After the sense change

The runs above were made before the sense stage changed (commit b6725d8: each comparator reads `REF` through its own rppd onto a local cap_cmim, and its inputs are 0.5/0.26 um; section 2 of the store's design notes). The eight crossings were run again with the same command on the files of commit 124db6d, two crossings at a time on two cores each, 2.9 to 3.3 minutes a crossing. Every row was met at every crossing and supply, and no run stopped, so the stop at tt with wcs passives and 1.32 V is gone. The worst figure and the range over both supplies are given in the following table.

| Crossing | `pattern` errors | `cycle` | `retention` | `read_margin` | `park_level` | `park_recovery` |
|---|---|---|---|---|---|---|
| ss_cold | 0 | 50 ns | 1000 us | 201.3 to 243.5 mV | 0.9115 to 0.9176 V | 3.5 to 3.9 mV |
| ff_hot | 0 | 50 ns | 1000 us | 191.9 to 222.8 mV | 0.8806 to 0.8988 V | 4.5 to 4.8 mV |
| tt_slow_passives | 0 | 50 ns | 1000 us | 204.7 to 240.3 mV | 0.8918 to 0.9015 V | 4.0 to 4.3 mV |
| tt_fast_passives | 0 | 50 ns | 1000 us | 200.7 to 235.3 mV | 0.8949 to 0.9067 V | 4.0 mV |
| ss_typical_passives | 0 | 50 ns | 1000 us | 201.6 to 240.0 mV | 0.8976 to 0.9091 V | 4.2 to 4.3 mV |
| ff_typical_passives | 0 | 50 ns | 1000 us | 205.5 to 235.2 mV | 0.8887 to 0.8985 V | 4.1 mV |
| ss_fast_passives | 0 | 50 ns | 1000 us | 199.4 to 237.7 mV | 0.8989 to 0.9118 V | 4.1 mV |
| ff_slow_passives | 0 | 50 ns | 1000 us | 207.4 to 237.2 mV | 0.8870 to 0.8960 V | 4.1 mV |

The least read margin is 191.9 mV at ff, 85 C and 1.08 V. Before the change, single pattern decks on branch kb had also passed at tt with wcs passives at 27 C and 1.32 V, at ff with bcs passives at 85 C and 1.32 V, and at ss with wcs passives at -40 C and 1.32 V with the default tolerance and with a relative tolerance of 0.003.

## 4 Not run

The crossings ran on the schematic only; the store after extraction waits for its layout. The yield row's 40 samples were not run at the crossings. The read margin after 1 ms of hold against three times the comparator's 3-sigma offset (finding R6-5 of the design review) is not printed by any bench yet.
