# Coefficient store design notes

## 1 Outputs

The store presents both coefficients of a set at once, because the decay cell needs `A[5:0]` and `B[4:0]` static for a whole solve. It has two static output latches. A read of an even row loads `QA[7:0]` and a read of an odd row loads `QB[7:0]`, and neither latch changes on a read of the other parity. `QA[5:0]` drives the decay cell's `A` and `QB[4:0]` its `B`. The pattern bench reads a coefficient pair and checks both latches after the read phase has ended.

## 2 Read sensing

An unselected cell that holds a 1 pulls the read bitline up as a source follower while a selected cell discharges it. The sense threshold is therefore set above the bitline level reached by a 1 drooped to its retention trip point against seven fresh 1s in the same column, with margin below the level of a stored 0. The pattern bench adds this read, with the storage nodes of the column preset, besides its corner words.

## 3 Retention

The trip levels come from transient reads at the 50 ns cycle with the storage node preset, not from a DC sweep, because a read is dynamic. A 1 and a 0 have separate trip levels. The retention of each is the time until the storage node reaches its own level, and a node that starts past its level reports 0 us.
