# Amplifier GBW floor at ff and 85 C, attempt 3: a faster first stage

## 1 Design

The third attempt asked the sizer for the GBW that the floor needs at 85 C: 8.6 MHz at every corner and supply on its tables (which read GBW about 16 % above the extracted loop), with the phase margin held at 67 degrees with the wiring estimate and the current at 49 uA, as for the signed-off sizing. The sweep widened the pair current to 3, 3.5 and 4 uA a side, the output device to 2 to 5 fingers and the aimed GBW to 6.6 to 8.6 MHz.

## 2 Result

`tclsh bin/omegm size` on a copy of `designs/opamp/targets.tcl` with those targets (2026-12-25) tried 576 sizings and found none: the nearest missed GBW and phase margin together. A faster first stage moves the crossing towards the output pole, which lies at only 1.6 to 1.7 times GBW, and a faster output stage needs more current than the 50 uA of the table leaves.

## 3 Outcome

The floor of 6 MHz at ff and 85 C is out of reach of this amplifier with its pair biased from the fixed 2 uA reference. It is printed in every sign-off as the stretch row `gbw_floor_ff_hot` of `signoff/opamp.toml` with its best figure, 5.22 MHz at 1.08 V (attempt 1). A bias whose current rises with temperature, so that the pair's gm holds, would change the block's reference input and is left to a later study. The decay cell's settling at that crossing is the figure that matters, and it is to be run with the decay cell's crossings.
