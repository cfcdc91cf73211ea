* decay_card  A card of the decay model with round values for the tests
.model decay_test decay ru=2.5e5 cu=60e-15 cf=4.1e-12 ct0=0.4e-12 ct1=0.8e-12 ct2=1.6e-12 gbw=1e9
+ gain=1e6 vos=2e-3 vlow=0.1 vhigh=0.1 idd=50e-6 vbias=0.4 iref=2e-6
.subckt decay VDD VSS VCM VIN U UEN A[5] A[4] A[3] A[2] A[1] A[0] B[4] B[3] B[2] B[1] B[0] T[2] T[1] T[0] Y IBIAS1 IBIAS2
Ncell VDD VSS VCM VIN U UEN A[5] A[4] A[3] A[2] A[1] A[0] B[4] B[3] B[2] B[1] B[0] T[2] T[1] T[0] Y IBIAS1 IBIAS2 decay_test
.ends decay
