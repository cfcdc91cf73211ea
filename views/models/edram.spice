* edram  Macromodel card of edram, written by omegm model at tt, 1.2 V, 27 C; do not edit
* trise and tfall from reads of the store at the pattern's timing, idd from its operating point, retention as given
.model edram_macro edram trise=8.723e-10 tfall=8.226e-10 retention=0.001 idd=5.784e-05
.subckt edram VDD VSS A[2] A[1] A[0] WE RE PRE_N D[7] D[6] D[5] D[4] D[3] D[2] D[1] D[0] QA[7] QA[6] QA[5] QA[4] QA[3] QA[2] QA[1] QA[0] QB[7] QB[6] QB[5] QB[4] QB[3] QB[2] QB[1] QB[0]
Nstore VDD VSS A[2] A[1] A[0] WE RE PRE_N D[7] D[6] D[5] D[4] D[3] D[2] D[1] D[0] QA[7] QA[6] QA[5] QA[4] QA[3] QA[2] QA[1] QA[0] QB[7] QB[6] QB[5] QB[4] QB[3] QB[2] QB[1] QB[0] edram_macro
.ends edram
