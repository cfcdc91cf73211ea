* cases  Decay cell step response of every reference case: final error, settling, ripple, current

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

* ------------------------------------------------------------------------------
* Circuit
* ------------------------------------------------------------------------------

* VIN steps from 600 to 500 mV at 200 ns with a 10 ns edge; the settling
* time counts from the middle of the edge.
.param step_at=200n step_edge=10n
.csparam step_mid={step_at + step_edge/2}

vsupply  vdd    0  {vdd}
vcommon  vcm    0  dc 0.6
vinput   vin    0  dc 0.6 pulse(0.6 0.5 {step_at} {step_edge} {step_edge} 1 2)
vaux     u      0  dc 0.6
venable  uen    0  dc 0
iref1    vdd    ibias1  dc 2u
iref2    vdd    ibias2  dc 2u

va5      a5     0  dc 0
va4      a4     0  dc 0
va3      a3     0  dc 0
va2      a2     0  dc 0
va1      a1     0  dc 0
va0      a0     0  dc 0
vb4      b4     0  dc 0
vb3      b3     0  dc 0
vb2      b2     0  dc 0
vb1      b1     0  dc 0
vb0      b0     0  dc 0

xdut     vdd 0 vcm vin u uen a5 a4 a3 a2 a1 a0 b4 b3 b2 b1 b0 y ibias1 ibias2 decay
cload    y      0  1p

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------

.control
set num_threads=1

foreach case t1c1 t1c2 t1c3 t1c4 t1c5 t1c6 t1c7 t2c1 t2c2 t2c3 t2c4 t2c5 t2c6 t2c7

  * word bits from na = 2a and nb = 2b
  let a = {$case}_a
  let word = 2*{$case}_a
  foreach bit 0 1 2 3 4 5
    let level = supply*(floor(word/2^$bit) - 2*floor(word/2^($bit+1)))
    alter va$bit dc = $&level
  end
  let word = 2*{$case}_b
  foreach bit 0 1 2 3 4
    let level = supply*(floor(word/2^$bit) - 2*floor(word/2^($bit+1)))
    alter vb$bit dc = $&level
  end

  * 12 T/a after the step, at most T/(50 a) a step
  let span = 12e-6*unit_us/a
  let stop = step_mid + span
  let most = 1e-6*unit_us/(50*a)
  tran $&most $&stop 0 $&most

  * end value and error against the ideal final value
  let samples = length(time)
  let y_end = v(y)[samples - 1]
  let y_start = v(y)[0]
  let final_err_mv = abs(1000*y_end - {$case}_final_mv)

  * last time outside 5 % of the simulated step, interpolated
  let excess = abs(v(y) - y_end) - band*abs(y_end - y_start)
  let last = vecmax(vector(samples)*(excess gt 0))
  let after = last + 1
  let t_out = time[$&last]
  let t_in = time[$&after]
  let e_out = excess[$&last]
  let e_in = excess[$&after]
  let t_cross = t_out + (t_in - t_out)*e_out/(e_out - e_in)
  let settle_ratio = (t_cross - step_mid)/(1e-6*{$case}_settle_us)

  * ripple over the last T/a, supply current at the end
  let window = stop - 1e-6*unit_us/a
  meas tran y_pp pp v(y) from=$&window to=$&stop
  let ripple_mv = 1000*y_pp
  let idd_ua = -1e6*i(vsupply)[samples - 1]

  let y_end_mv = 1000*y_end
  echo "case $case end $&y_end_mv mV"
  echo "final_err_mv = $&final_err_mv"
  echo "settle_ratio = $&settle_ratio"
  echo "ripple_mv = $&ripple_mv"
  echo "idd_ua = $&idd_ua"
  destroy
end
.endc

.end
