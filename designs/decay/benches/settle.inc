* settle.inc  Decay cell step response after its trim calibration

* ------------------------------------------------------------------------------
* Circuit
* ------------------------------------------------------------------------------

* VIN steps from 600 to 500 mV at 200 ns with a 10 ns edge; the settling
* time counts from the middle of the edge.
.param step_at=200n step_edge=10n
.csparam step_mid={step_at + step_edge/2}

* A part is calibrated once at 1.2 V and 27 C on t1c1, to the code whose
* settling ratio lies closest to 0.9.
.csparam cal_supply=1.2 cal_temp=27 cal_target=0.9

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
vt2      t2     0  dc 0
vt1      t1     0  dc 0
vt0      t0     0  dc 0

xdut     vdd 0 vcm vin u uen a5 a4 a3 a2 a1 a0 b4 b3 b2 b1 b0 t2 t1 t0 y ibias1 ibias2 decay
cload    y      0  1p

* The run's temperature, read back once the calibration has moved it
btemp    tsense 0  v=temper

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------

.control
set num_threads=1

* data files with a header of vector names
set wr_singlescale
set wr_vecnames

* The run's own supply and temperature, kept in the constants plot. The
* operating point that reads the temperature is solved with t1c1's word set,
* because the next transient starts its own from this one, and from an open
* integrator held at a rail it converged 0.1 mV off.
let run_temp = 0
let run_supply = supply
let word = 2*t1c1_a
foreach bit 0 1 2 3 4 5
  let level = supply*(floor(word/2^$bit) - 2*floor(word/2^($bit+1)))
  alter va$bit dc = $&level
end
let word = 2*t1c1_b
foreach bit 0 1 2 3 4
  let level = supply*(floor(word/2^$bit) - 2*floor(word/2^($bit+1)))
  alter vb$bit dc = $&level
end
op
let run_temp = v(tsense)
destroy

* calibration state: ratio of t1c1 at each code, -1 until run
let ratio_at = vector(8)*0 - 1
let cal_lo = 0
let cal_hi = 8
let code_first = -1
let code_second = -1
let index = 0

foreach case t1c1 $caselist
  let calibrating = index lt 0.5
  if calibrating
    option temp=$&cal_temp
    let level_supply = cal_supply
  else
    option temp=$&run_temp
    let level_supply = run_supply
  end
  alter vsupply dc = $&level_supply

  * word bits from na = 2a and nb = 2b
  let a = {$case}_a
  let word = 2*{$case}_a
  foreach bit 0 1 2 3 4 5
    let level = level_supply*(floor(word/2^$bit) - 2*floor(word/2^($bit+1)))
    alter va$bit dc = $&level
  end
  let word = 2*{$case}_b
  foreach bit 0 1 2 3 4
    let level = level_supply*(floor(word/2^$bit) - 2*floor(word/2^($bit+1)))
    alter vb$bit dc = $&level
  end

  let runs = 0
  let more = 1
  let worst_err = -1
  let worst_dev = 0
  let worst_ratio = 1
  let worst_ripple = -1
  let worst_idd = -1
  while more gt 0.5

    * code of this run: bisection for the first code at or over the
    * target, then the neighbour below it; a case runs its code, or both
    * codes where the calibration lay near a midpoint
    let code = -1
    let bisecting = 0
    if calibrating
      if cal_lo lt cal_hi
        let code = floor((cal_lo + cal_hi)/2)
        let bisecting = 1
      else
        let lower = cal_lo - 1
        let upper = cal_lo
        if lower gt -0.5
          let known = ratio_at[$&lower]
          if known lt 0
            let code = lower
          end
        end
        if code lt -0.5
          if upper lt 7.5
            let known = ratio_at[$&upper]
            if known lt 0
              let code = upper
            end
          end
        end
      end
    else
      if runs lt 0.5
        let code = code_first
      else
        if runs lt 1.5
          if code_second gt -0.5
            let code = code_second
          end
        end
      end
    end

    if code lt -0.5
      let more = 0
    else
      foreach bit 0 1 2
        let level = level_supply*(floor(code/2^$bit) - 2*floor(code/2^($bit+1)))
        alter vt$bit dc = $&level
      end

      * 12 T/a after the step, at most T/(50 a) a step
      let span = 12e-6*unit_us/a
      let stop = step_mid + span
      let most = 1e-6*unit_us/(50*a)
      tran $&most $&stop 0 $&most

      * end value, its signed deviation and its error against the ideal
      * final value
      let samples = length(time)
      let y_end = v(y)[samples - 1]
      let y_start = v(y)[0]
      let final_dev_mv = 1000*y_end - {$case}_final_mv
      let final_err_mv = abs(final_dev_mv)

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

      * The loop's state lives in the constants plot; this run's own
      * vectors go with its plot once they are recorded.
      let runs = runs + 1
      if calibrating
        let ratio_at[$&code] = settle_ratio
        echo "calibration code $&code ratio $&settle_ratio"
        if bisecting
          if settle_ratio lt cal_target
            let cal_lo = code + 1
          else
            let cal_hi = code
          end
        end
      else
        echo "case $case code $&code end $&y_end_mv mV ratio $&settle_ratio"

        * step response for the datasheet
        wrdata step_{$case}_code_{$&code}.dat v(y)
        if final_err_mv gt worst_err
          let worst_err = final_err_mv
          let worst_dev = final_dev_mv
        end
        if abs(settle_ratio - 1) gt abs(worst_ratio - 1)
          let worst_ratio = settle_ratio
        end
        if ripple_mv gt worst_ripple
          let worst_ripple = ripple_mv
        end
        if idd_ua gt worst_idd
          let worst_idd = idd_ua
        end
      end
      destroy
    end

    * a bisection of eight codes and its neighbour take at most five runs
    if runs gt 5.5
      echo "Error: $case ran $&runs times without ending"
      let more = 0
    end
  end

  if calibrating

    * the code nearest the target, or both codes within a quarter step of
    * their midpoint; past either end, the end code
    let lower = cal_lo - 1
    let upper = cal_lo
    if lower lt -0.5
      let code_first = 0
    else
      if upper gt 7.5
        let code_first = 7
      else
        let ratio_lower = ratio_at[$&lower]
        let ratio_upper = ratio_at[$&upper]
        let middle = (ratio_lower + ratio_upper)/2
        let quarter = (ratio_upper - ratio_lower)/4
        if abs(cal_target - middle) lt quarter
          let code_first = lower
          let code_second = upper
        else
          if cal_target lt middle
            let code_first = lower
          else
            let code_first = upper
          end
        end
      end
    end
    echo "trim_code = $&code_first"
    if code_second gt -0.5
      echo "trim_code_other = $&code_second"
    end
  else
    if code_first lt -0.5
      echo "Error: no trim code, so no figure of $case"
    else
      let final_err_mv = worst_err
      let final_dev_mv = worst_dev
      let settle_ratio = worst_ratio
      let ripple_mv = worst_ripple
      let idd_ua = worst_idd
      echo "final_err_mv = $&final_err_mv"
      echo "final_dev_mv = $&final_dev_mv"
      echo "settle_ratio = $&settle_ratio"
      echo "ripple_mv = $&ripple_mv"
      echo "idd_ua = $&idd_ua"
    end
  end
  let index = index + 1
end
.endc
