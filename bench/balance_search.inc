* static balance point, included inside a .control block
* Needs vector balance_start (V, near the balance), the source vdv carrying dV (the bench applies
* +dV/2 and -dV/2 from it, as the trip search drives it), the evaluate hold veval_sel and nodes
* xread.sa and xread.sb. Leaves the point in vector balance, and the held stage's gain
* d(SA-SB)/d(dV) there in vector balance_gain.
*
* One DC sweep of dV over balance_start +-25 mV in 0.5 mV steps, in a held evaluate: after its first
* point each step starts from the last solution, so the sweep costs about two operating points where
* a secant search from scratch took six. The balance is the sign change of SA-SB nearest the start,
* placed by linear interpolation; on the extracted column at tt a sweep in 0.01 mV steps moved it by
* 0.015 uV (scratch run on the CI run folder of commit 36f102a).

setplot const
let balance_span = 25m
let balance_step = 0.5m
let balance_lo = balance_start - balance_span
let balance_hi = balance_start + balance_span + balance_step / 2
alter veval_sel dc = 1
dc vdv $&balance_lo $&balance_hi $&balance_step
let balance_y = v(xread.sa) - v(xread.sb)
let balance_n = length(balance_y)
let balance_best = -1
let balance_k = 0
while balance_k < balance_n - 1
  let balance_ya = balance_y[balance_k]
  let balance_yb = balance_y[balance_k + 1]
  let balance_cross = 0
  if balance_ya > 0
    if balance_yb <= 0
      let balance_cross = 1
    end
  end
  if balance_ya < 0
    if balance_yb >= 0
      let balance_cross = 1
    end
  end
  if balance_cross = 1
    let balance_xa = balance_lo + balance_k * balance_step
    let balance_x = balance_xa - balance_ya * balance_step / (balance_yb - balance_ya)
    let balance_slope = abs(balance_yb - balance_ya) / balance_step
    if balance_best < 0
      let balance_best = 1
      let balance_at = balance_x
      let balance_slope_at = balance_slope
    else
      if abs(balance_x - balance_start) < abs(balance_at - balance_start)
        let balance_at = balance_x
        let balance_slope_at = balance_slope
      end
    end
  end
  let balance_k = balance_k + 1
end
if balance_best < 0
  echo Error: balance search found no sign change of SA-SB within $&balance_span V of dV = $&balance_start
  let balance_at = balance_start
  let balance_slope_at = 0
end
set balance_value = $&balance_at
set balance_gain_value = $&balance_slope_at

* the sweep's plot is dropped, so the const plot keeps only the result
setplot const
destroy all
let balance = $balance_value
let balance_gain = $balance_gain_value
alter veval_sel dc = 0
