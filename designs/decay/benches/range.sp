* range  Decay cell step response over words that span the word range

* ------------------------------------------------------------------------------
* Reference
* ------------------------------------------------------------------------------

* The words span the range: the slowest a (na = 1) at b/a of 2 and 1, the
* fastest a (na = 63) with bank B's two low bits alone, together and with
* every bit, a = 16 with B[0] alone, the largest b near b/a = 2, and words
* between; their list and its reasons stand in checker/decay_reference.py,
* which writes their reference values.

.include $ROOT/designs/decay/benches/reference.inc

.csparam supply={vdd} unit_us={ref_unit_us} band={ref_band}
.csparam t1c1_a={t1c1_a} t1c1_b={t1c1_b} t1c1_final_mv={t1c1_final_mv} t1c1_settle_us={t1c1_settle_us}
.csparam w1x2_a={w1x2_a} w1x2_b={w1x2_b} w1x2_final_mv={w1x2_final_mv} w1x2_settle_us={w1x2_settle_us}
.csparam w1x1_a={w1x1_a} w1x1_b={w1x1_b} w1x1_final_mv={w1x1_final_mv} w1x1_settle_us={w1x1_settle_us}
.csparam w3x5_a={w3x5_a} w3x5_b={w3x5_b} w3x5_final_mv={w3x5_final_mv} w3x5_settle_us={w3x5_settle_us}
.csparam w7x13_a={w7x13_a} w7x13_b={w7x13_b} w7x13_final_mv={w7x13_final_mv} w7x13_settle_us={w7x13_settle_us}
.csparam w16x31_a={w16x31_a} w16x31_b={w16x31_b} w16x31_final_mv={w16x31_final_mv} w16x31_settle_us={w16x31_settle_us}
.csparam w32x1_a={w32x1_a} w32x1_b={w32x1_b} w32x1_final_mv={w32x1_final_mv} w32x1_settle_us={w32x1_settle_us}
.csparam w33x5_a={w33x5_a} w33x5_b={w33x5_b} w33x5_final_mv={w33x5_final_mv} w33x5_settle_us={w33x5_settle_us}
.csparam w40x8_a={w40x8_a} w40x8_b={w40x8_b} w40x8_final_mv={w40x8_final_mv} w40x8_settle_us={w40x8_settle_us}
.csparam w48x17_a={w48x17_a} w48x17_b={w48x17_b} w48x17_final_mv={w48x17_final_mv} w48x17_settle_us={w48x17_settle_us}
.csparam w63x1_a={w63x1_a} w63x1_b={w63x1_b} w63x1_final_mv={w63x1_final_mv} w63x1_settle_us={w63x1_settle_us}
.csparam w63x2_a={w63x2_a} w63x2_b={w63x2_b} w63x2_final_mv={w63x2_final_mv} w63x2_settle_us={w63x2_settle_us}
.csparam w63x3_a={w63x3_a} w63x3_b={w63x3_b} w63x3_final_mv={w63x3_final_mv} w63x3_settle_us={w63x3_settle_us}
.csparam w63x31_a={w63x31_a} w63x31_b={w63x31_b} w63x31_final_mv={w63x31_final_mv} w63x31_settle_us={w63x31_settle_us}

.control
set caselist = ( w1x2 w1x1 w3x5 w7x13 w16x31 w32x1 w33x5 w40x8 w48x17 w63x1 w63x2 w63x3 w63x31 )
.endc

* ------------------------------------------------------------------------------
* Circuit and analysis
* ------------------------------------------------------------------------------

* The shared deck calibrates the trim on t1c1 at 1.2 V and 27 C, then runs
* every name of caselist at the run's own supply and temperature.
.include $ROOT/designs/decay/benches/settle.inc

.end
