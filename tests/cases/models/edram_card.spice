* edram_card  Store card of round figures for the model tests
.model edram_macro edram trise=1e-09 tfall=1e-09 retention=0.001 idd=0
.subckt edram VDD VSS A[2] A[1] A[0] WE RE PRE_N D[7] D[6] D[5] D[4] D[3] D[2] D[1] D[0] QA[7] QA[6] QA[5] QA[4] QA[3] QA[2] QA[1] QA[0] QB[7] QB[6] QB[5] QB[4] QB[3] QB[2] QB[1] QB[0]
Nstore VDD VSS A[2] A[1] A[0] WE RE PRE_N D[7] D[6] D[5] D[4] D[3] D[2] D[1] D[0] QA[7] QA[6] QA[5] QA[4] QA[3] QA[2] QA[1] QA[0] QB[7] QB[6] QB[5] QB[4] QB[3] QB[2] QB[1] QB[0] edram_macro
.ends edram
