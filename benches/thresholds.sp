subadc thresholds, bisection on each of the six comparators
* ------------------------------------------------------------------------------
* thresholds.sp : sub-ADC threshold search by bisection
* ------------------------------------------------------------------------------

.include ../cells/subadc.spice
.option method=gear reltol=1e-4

* ------------------------------------------------------------------------------
* Supplies, references and input
* ------------------------------------------------------------------------------
vdd    vdd     0     {vdd}
vrefp  refp    0     0.85
vrefn  refn    0     0.35

* The input is a DC pair around vcm, changed by alter between runs.
vinp   inps    0     dc 0.6
vinn   inns    0     dc 0.6
rinp   inps    inp   100
rinn   inns    inn   100

* One latch cycle: reset until 1 ns, decide, read the outputs at 4 ns.
vclk   clks    0     pulse(0 {vdd} 1n 0.15n 0.15n 20n 40n)
rclk   clks    clk   100

* ------------------------------------------------------------------------------
* Device under test
* ------------------------------------------------------------------------------
xdut   vdd 0 inp inn refp refn clk
+      op5 op4 op3 op2 op1 op0 on5 on4 on3 on2 on1 on0  subadc

* decode logic load
cp5  op5  0  10f
cp4  op4  0  10f
cp3  op3  0  10f
cp2  op2  0  10f
cp1  op1  0  10f
cp0  op0  0  10f
cn5  on5  0  10f
cn4  on4  0  10f
cn3  on3  0  10f
cn2  on2  0  10f
cn1  on1  0  10f
cn0  on0  0  10f

.control
set num_threads=1
save vdd op5 op4 op3 op2 op1 op0 on5 on4 on3 on2 on1 on0
let ideal = vector(6)
let ideal[0] = -0.3125
let ideal[1] = -0.1875
let ideal[2] = -0.0625
let ideal[3] = 0.0625
let ideal[4] = 0.1875
let ideal[5] = 0.3125
let found = vector(6)
let invalid = 0

* bisection over +/-80 mV around each ideal threshold, 9 steps to 0.31 mV
* A run that stops early or leaves both outputs alike counts as invalid, and
* any invalid decision fails the figure.
let k = 0
while k < 6
  let low = ideal[k] - 0.08
  let high = ideal[k] + 0.08
  set kk = "$&k"
  repeat 9
    let mid = (low + high) / 2
    let vp = 0.6 + mid / 2
    let vn = 0.6 - mid / 2
    alter vinp dc = vp
    alter vinn dc = vn
    tran 50p 4n
    let last = length(time) - 1
    let vsupply = v(vdd)[last]
    let hp = v(op{$kk})[last]
    let hn = v(on{$kk})[last]
    if time[last] < 3.9n
      let invalid = invalid + 1
    end
    if hp > vsupply / 2 and hn < vsupply / 2
      let high = mid
    else
      if hn > vsupply / 2 and hp < vsupply / 2
        let low = mid
      else
        let invalid = invalid + 1
        let low = mid
      end
    end
    destroy all
  end
  let found[k] = (low + high) / 2
  let k = k + 1
end

* ------------------------------------------------------------------------------
* Results
* ------------------------------------------------------------------------------
let error = abs(found - ideal) * 1000
let worst = vecmax(error)
if invalid > 0
  let worst = 1000
end
let t0 = found[0] * 1000
let t1 = found[1] * 1000
let t2 = found[2] * 1000
let t3 = found[3] * 1000
let t4 = found[4] * 1000
let t5 = found[5] * 1000
echo "threshold0_mv = $&t0"
echo "threshold1_mv = $&t1"
echo "threshold2_mv = $&t2"
echo "threshold3_mv = $&t3"
echo "threshold4_mv = $&t4"
echo "threshold5_mv = $&t5"
echo "invalid_decisions = $&invalid"
echo "threshold_error_mv = $&worst"
.endc

.end
