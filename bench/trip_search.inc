* trip search, included inside a .control block
* Needs vectors trip_lo, trip_hi (dV bracket, V), trip_tstep, trip_tstop, sources vga and vgb
* carrying +dV/2 and -dV/2, and nets vdd, dout and doutb. Leaves the trip point in vector trip.

setplot const
let trip_low = trip_lo
let trip_high = trip_hi
let trip_ones = 0
let trip_zeros = 0
repeat 10
  let trip_mid = (trip_low + trip_high) / 2
  let trip_half = trip_mid / 2
  alter vga dc = $&trip_half
  alter vgb dc = $&trip_half
  tran $&trip_tstep $&trip_tstop
  let trip_last = length(time) - 1
  let trip_a = v(dout)[trip_last]
  let trip_b = v(doutb)[trip_last]
  let trip_rail = v(vdd)[trip_last] / 2
  set trip_a_value = $&trip_a
  set trip_b_value = $&trip_b
  set trip_rail_value = $&trip_rail

  * loop state lives in the const plot, so every tran plot is dropped here
  setplot const
  destroy all
  let trip_a = $trip_a_value
  let trip_b = $trip_b_value
  let trip_rail = $trip_rail_value
  let trip_decided = 0

  * DOUT high means MA won, so the trip lies below this dV
  if trip_a > trip_rail
    if trip_b < trip_rail
      let trip_high = trip_mid
      let trip_ones = trip_ones + 1
      let trip_decided = 1
    end
  end
  if trip_b > trip_rail
    if trip_a < trip_rail
      let trip_low = trip_mid
      let trip_zeros = trip_zeros + 1
      let trip_decided = 1
    end
  end
  if trip_decided = 0
    echo Error: trip search met an unresolved read at dV = $&trip_mid
  end
end

* a search that went one way only never saw its trip inside the bracket
if trip_ones = 0
  echo Error: trip search found no trip inside the bracket and every read was 0
end
if trip_zeros = 0
  echo Error: trip search found no trip inside the bracket and every read was 1
end
let trip = (trip_low + trip_high) / 2
