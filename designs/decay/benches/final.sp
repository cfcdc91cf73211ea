* final  Decay cell final value of every reference case from its operating point

* ------------------------------------------------------------------------------
* Reference
* ------------------------------------------------------------------------------

.include $ROOT/designs/decay/benches/reference.inc

.csparam supply={vdd}
.csparam t1c1_a={t1c1_a} t1c1_b={t1c1_b} t1c1_final_mv={t1c1_final_mv}
.csparam t1c2_a={t1c2_a} t1c2_b={t1c2_b} t1c2_final_mv={t1c2_final_mv}
.csparam t1c3_a={t1c3_a} t1c3_b={t1c3_b} t1c3_final_mv={t1c3_final_mv}
.csparam t1c4_a={t1c4_a} t1c4_b={t1c4_b} t1c4_final_mv={t1c4_final_mv}
.csparam t1c5_a={t1c5_a} t1c5_b={t1c5_b} t1c5_final_mv={t1c5_final_mv}
.csparam t1c6_a={t1c6_a} t1c6_b={t1c6_b} t1c6_final_mv={t1c6_final_mv}
.csparam t1c7_a={t1c7_a} t1c7_b={t1c7_b} t1c7_final_mv={t1c7_final_mv}
.csparam t2c1_a={t2c1_a} t2c1_b={t2c1_b} t2c1_final_mv={t2c1_final_mv}
.csparam t2c2_a={t2c2_a} t2c2_b={t2c2_b} t2c2_final_mv={t2c2_final_mv}
.csparam t2c3_a={t2c3_a} t2c3_b={t2c3_b} t2c3_final_mv={t2c3_final_mv}
.csparam t2c4_a={t2c4_a} t2c4_b={t2c4_b} t2c4_final_mv={t2c4_final_mv}
.csparam t2c5_a={t2c5_a} t2c5_b={t2c5_b} t2c5_final_mv={t2c5_final_mv}
.csparam t2c6_a={t2c6_a} t2c6_b={t2c6_b} t2c6_final_mv={t2c6_final_mv}
.csparam t2c7_a={t2c7_a} t2c7_b={t2c7_b} t2c7_final_mv={t2c7_final_mv}

* ------------------------------------------------------------------------------
* Circuit
* ------------------------------------------------------------------------------

vsupply  vdd    0  {vdd}
vcommon  vcm    0  dc 0.6
vinput   vin    0  dc 0.5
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

* The final value does not depend on Cf, so the trim is left at code 0.
vt2      t2     0  dc 0
vt1      t1     0  dc 0
vt0      t0     0  dc 0

xdut     vdd 0 vcm vin u uen a5 a4 a3 a2 a1 a0 b4 b3 b2 b1 b0 t2 t1 t0 y ibias1 ibias2 decay
cload    y      0  1p

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------

* A Monte Carlo statistic takes one value a sample, so final_dev_mv is the
* deviation of largest magnitude over the cases, with its sign; each case's
* own deviation is echoed on a line of its own.
.control
set num_threads=1
let worst_mv = 0

foreach case t1c1 t1c2 t1c3 t1c4 t1c5 t1c6 t1c7 t2c1 t2c2 t2c3 t2c4 t2c5 t2c6 t2c7

  * word bits from na = 2a and nb = 2b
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

  op
  let deviation_mv = 1000*v(y) - {$case}_final_mv
  echo "case $case deviation $&deviation_mv mV"
  if abs(deviation_mv) > abs(worst_mv)
    let worst_mv = deviation_mv
  end
  destroy
end

let final_dev_mv = worst_mv
echo "final_dev_mv = $&final_dev_mv"

* the sample's figure for the datasheet's histogram
set wr_vecnames
wrdata final_dev.dat final_dev_mv
.endc

.end
