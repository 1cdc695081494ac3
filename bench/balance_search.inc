* static balance point, included inside a .control block
* Needs vector balance_start (V, near the balance), sources vga and vgb carrying +dV/2 and -dV/2,
* the evaluate hold veval_sel and nodes xread.sa and xread.sb. Secant steps on SA-SB in a held
* evaluate, driven with +dV/2 and -dV/2 as the trip search drives it. Leaves the point in vector balance.

setplot const
alter veval_sel dc = 1
let balance_x0 = balance_start
let balance_x1 = balance_start + 0.5m
let balance_half = balance_x0 / 2
alter vga dc = $&balance_half
alter vgb dc = $&balance_half
op
let balance_y = v(xread.sa) - v(xread.sb)
set balance_y0_value = $&balance_y
setplot const
destroy all
let balance_y0 = $balance_y0_value
repeat 5
  let balance_half = balance_x1 / 2
  alter vga dc = $&balance_half
  alter vgb dc = $&balance_half
  op
  let balance_y = v(xread.sa) - v(xread.sb)
  set balance_y1_value = $&balance_y
  setplot const
  destroy all
  let balance_y1 = $balance_y1_value
  if abs(balance_x1 - balance_x0) < 0.1u
    break
  end
  if balance_y1 = balance_y0
    echo Error: balance search met a flat step at dV = $&balance_x1
    break
  end
  let balance_next = balance_x1 - balance_y1 * (balance_x1 - balance_x0) / (balance_y1 - balance_y0)
  let balance_x0 = balance_x1
  let balance_y0 = balance_y1
  let balance_x1 = balance_next
end
if abs(balance_x1 - balance_x0) > 1u
  echo Error: balance search did not settle, last step $&balance_x0 to $&balance_x1
end
let balance = balance_x1
alter veval_sel dc = 0
