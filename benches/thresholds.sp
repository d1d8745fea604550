subadc thresholds, bisection on each of the six comparators at three input common modes
* ------------------------------------------------------------------------------
* thresholds.sp : sub-ADC threshold search over input common mode
* ------------------------------------------------------------------------------

.include ../cells/subadc.spice
.option method=gear reltol=1e-4 noopiter

* ------------------------------------------------------------------------------
* Supplies, references and input
* ------------------------------------------------------------------------------
vdd    vdd     0     {vdd}
vrefp  refp    0     0.85
vrefn  refn    0     0.35

* DC pair, set by alter before every run
vinp   inps    0     dc 0.6
vinn   inns    0     dc 0.6
rinp   inps    inp   100
rinn   inns    inn   100

* The operating point is the reset state, so a short reset serves. One
* decision, read 2.05 ns after the clock edge, which leaves a 0.3 mV
* overdrive ten latch time constants at ss_cold.
vclk   clks    0     pulse(0 {vdd} 0.3n 0.15n 0.15n 20n 40n)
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
let cms = vector(3)
let cms[0] = 0.60
let cms[1] = 0.57
let cms[2] = 0.63

* found and target hold comparator k at common mode c in entry 6c + k
let found = vector(18)
let target = vector(18)
let invalid = 0
let widened = 0

* ------------------------------------------------------------------------------
* Bisection
* ------------------------------------------------------------------------------
* At 0.60 V the search spans +/-80 mV around the ideal threshold in 8 steps.
* At 0.57 and 0.63 V it spans +/-5 mV around the 0.60 V result in 4 steps,
* the same 0.63 mV grid, a hundredth of the 60 mV limit. A result that ends at the edge of that window is
* searched again over the full span. A run that stops early or leaves both
* outputs alike is an invalid decision, and any invalid decision fails the
* figure.
let c = 0
while c < 3
  let k = 0
  while k < 6
    set kk = "$&k"
    let center = ideal[k]
    let half = 0.08
    let steps = 8
    if c > 0
      let center = found[k]
      let half = 0.005
      let steps = 4
    end
    let searching = 1
    while searching > 0
      let low = center - half
      let high = center + half
      let step = 0
      while step < steps
        let mid = (low + high) / 2
        let vp = cms[c] + mid / 2
        let vn = cms[c] - mid / 2
        alter vinp dc = vp
        alter vinn dc = vn
        tran 50p 2.5n
        let last = length(time) - 1
        let vsupply = v(vdd)[last]
        let hp = v(op{$kk})[last]
        let hn = v(on{$kk})[last]
        if time[last] < 2.4n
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
        let step = step + 1
      end
      let searching = 0
      let lowedge = center - half
      let highedge = center + half
      if half < 0.08
        if low <= lowedge or high >= highedge
          let widened = widened + 1
          let center = ideal[k]
          let half = 0.08
          let steps = 8
          let searching = 1
        end
      end
    end
    let index = 6 * c + k
    let found[index] = (low + high) / 2
    let target[index] = ideal[k]
    let k = k + 1
  end
  let c = c + 1
end

* ------------------------------------------------------------------------------
* Results
* ------------------------------------------------------------------------------
let error = abs(found - target) * 1000
let worst = vecmax(error)
if invalid > 0
  let worst = 1000
end
let error600 = vecmax(error[0,5])
let error570 = vecmax(error[6,11])
let error630 = vecmax(error[12,17])

* largest spread of one threshold over the three common modes
let shift = 0
let spread = vector(3)
let k = 0
while k < 6
  let spread[0] = found[k]
  let spread[1] = found[k + 6]
  let spread[2] = found[k + 12]
  let span = (vecmax(spread) - vecmin(spread)) * 1000
  if span > shift
    let shift = span
  end
  let k = k + 1
end

let k = 0
while k < 6
  set kk = "$&k"
  let t600 = found[k] * 1000
  let t570 = found[k + 6] * 1000
  let t630 = found[k + 12] * 1000
  echo "threshold{$kk}_cm570_mv = $&t570"
  echo "threshold{$kk}_cm600_mv = $&t600"
  echo "threshold{$kk}_cm630_mv = $&t630"
  let k = k + 1
end
echo "threshold_error_cm570_mv = $&error570"
echo "threshold_error_cm600_mv = $&error600"
echo "threshold_error_cm630_mv = $&error630"
echo "threshold_cm_shift_mv = $&shift"
echo "widened_searches = $&widened"
echo "invalid_decisions = $&invalid"
echo "threshold_error_mv = $&worst"
.endc

.end
