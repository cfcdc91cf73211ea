* cases  Decay cell step response of every reference case after calibration

* ------------------------------------------------------------------------------
* Reference
* ------------------------------------------------------------------------------

.include $ROOT/designs/decay/benches/reference.inc

.csparam supply={vdd} unit_us={ref_unit_us} band={ref_band}
.csparam t1c1_a={t1c1_a} t1c1_b={t1c1_b} t1c1_final_mv={t1c1_final_mv} t1c1_settle_us={t1c1_settle_us}
.csparam t1c2_a={t1c2_a} t1c2_b={t1c2_b} t1c2_final_mv={t1c2_final_mv} t1c2_settle_us={t1c2_settle_us}
.csparam t1c3_a={t1c3_a} t1c3_b={t1c3_b} t1c3_final_mv={t1c3_final_mv} t1c3_settle_us={t1c3_settle_us}
.csparam t1c4_a={t1c4_a} t1c4_b={t1c4_b} t1c4_final_mv={t1c4_final_mv} t1c4_settle_us={t1c4_settle_us}
.csparam t1c5_a={t1c5_a} t1c5_b={t1c5_b} t1c5_final_mv={t1c5_final_mv} t1c5_settle_us={t1c5_settle_us}
.csparam t1c6_a={t1c6_a} t1c6_b={t1c6_b} t1c6_final_mv={t1c6_final_mv} t1c6_settle_us={t1c6_settle_us}
.csparam t1c7_a={t1c7_a} t1c7_b={t1c7_b} t1c7_final_mv={t1c7_final_mv} t1c7_settle_us={t1c7_settle_us}
.csparam t2c1_a={t2c1_a} t2c1_b={t2c1_b} t2c1_final_mv={t2c1_final_mv} t2c1_settle_us={t2c1_settle_us}
.csparam t2c2_a={t2c2_a} t2c2_b={t2c2_b} t2c2_final_mv={t2c2_final_mv} t2c2_settle_us={t2c2_settle_us}
.csparam t2c3_a={t2c3_a} t2c3_b={t2c3_b} t2c3_final_mv={t2c3_final_mv} t2c3_settle_us={t2c3_settle_us}
.csparam t2c4_a={t2c4_a} t2c4_b={t2c4_b} t2c4_final_mv={t2c4_final_mv} t2c4_settle_us={t2c4_settle_us}
.csparam t2c5_a={t2c5_a} t2c5_b={t2c5_b} t2c5_final_mv={t2c5_final_mv} t2c5_settle_us={t2c5_settle_us}
.csparam t2c6_a={t2c6_a} t2c6_b={t2c6_b} t2c6_final_mv={t2c6_final_mv} t2c6_settle_us={t2c6_settle_us}
.csparam t2c7_a={t2c7_a} t2c7_b={t2c7_b} t2c7_final_mv={t2c7_final_mv} t2c7_settle_us={t2c7_settle_us}

.control
set caselist = ( t1c1 t1c2 t1c3 t1c4 t1c5 t1c6 t1c7 t2c1 t2c2 t2c3 t2c4 t2c5 t2c6 t2c7 )
.endc

* ------------------------------------------------------------------------------
* Circuit and analysis
* ------------------------------------------------------------------------------

* The shared deck calibrates the trim on t1c1 at 1.2 V and 27 C, then runs
* every name of caselist at the run's own supply and temperature.
.include $ROOT/designs/decay/benches/settle.inc

.end
