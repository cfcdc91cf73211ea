| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| DC gain, unity-gain loop broken by a probe, 5 pF load | at least 60 | 61.362 | dB | ss vdd=1.08 | 61.362 | 63.002 | met |
| Unity loop-gain frequency into 5 pF | at least 2 | 2.4539 | MHz | ss vdd=1.08 | 2.4539 | 2.688 | met |
| Phase margin into 5 pF | at least 60 | 80.389 | deg | ff vdd=1.08 | 80.389 | 82.418 | met |
| Total supply current, bias reference included | at most 50 | 23.863 | uA | ff vdd=1.32 | 20.931 | 23.863 | met |
| Input offset, mean and 3 sigma over 40 mismatch samples at 1.08 V | at least -6, at most 6 | -4.3728 | mV | tt vdd=1.08, 3sigma of 40 samples | -4.3728 | 3.5654 | met |
| Output range with gain within 6 dB of its maximum, at 1.08 V | at least 0.7 | 0.36563 | V | ss vdd=1.08 | 0.36563 | 0.38588 | missed |
| DC gain at -40 C and 85 C | at least 60 | 59.07 | dB | ss temp=85 vdd=1.08 | 59.07 | 64.771 | missed (stretch) |
| Output swing at -40 C and 85 C, 1.08 V | at least 0.7 | 0.27215 | V | ss temp=85 vdd=1.08 | 0.27215 | 0.48646 | missed (stretch) |
| Layout bounding box | no limit | 3531.9 | um2 | the bounding box of ota | 3531.9 | 3531.9 | measured (stretch) |
