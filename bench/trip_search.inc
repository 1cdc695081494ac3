* trip search, included inside a .control block
* Needs vectors trip_lo, trip_hi (dV bracket, V), trip_steps, trip_tstep, trip_tstop, the source vdv
* carrying dV (the bench applies +dV/2 and -dV/2 from it), and the latch nodes xread.sa and
* xread.sb. Each step is decided on the sign of SA-SB at trip_tstop, about 2.5 ns into the latch.
* A bench that brackets narrowly sets trip_wide (V) and trip_wide_steps: when every read of the
* bracket went one way, the search goes on for trip_wide_steps over trip_wide beyond the side it
* left by. trip_wide = 0 keeps the bracket. Leaves the trip point in vector trip.

setplot const
let trip_low = trip_lo
let trip_high = trip_hi
let trip_ones = 0
let trip_zeros = 0
let trip_done = 0
let trip_reach = trip_wide
let trip_count = trip_steps
while trip_count > 0
let trip_k = 0
while trip_k < trip_count
  if trip_done = 0
    let trip_mid = (trip_low + trip_high) / 2
    alter vdv dc = $&trip_mid
    let trip_split = 0
    let trip_wait = trip_tstop

    * a read that has not split by 10 uV is run again with 3 ns more latch
    let trip_tries = 0
    while trip_tries < 2
      tran $&trip_tstep $&trip_wait
      let trip_last = length(time) - 1
      let trip_split = v(xread.sa)[trip_last] - v(xread.sb)[trip_last]
      set trip_split_value = $&trip_split

      * loop state lives in the const plot, so every tran plot is dropped here
      setplot const
      destroy all
      let trip_split = $trip_split_value
      let trip_tries = trip_tries + 1
      if abs(trip_split) > 10u
        let trip_tries = 2
      else
        let trip_wait = trip_wait + 3n
      end
    end

    * SA below SB means MA won (DOUT high), so the trip lies below this dV
    if trip_split < -10u
      let trip_high = trip_mid
      let trip_ones = trip_ones + 1
    else
      if trip_split > 10u
        let trip_low = trip_mid
        let trip_zeros = trip_zeros + 1
      else
        * still balanced after the longer latch: this dV is the trip within the latch's resolution
        echo Note: trip search ended on a balanced read at dV = $&trip_mid
        let trip_low = trip_mid
        let trip_high = trip_mid
        let trip_done = 1
      end
    end
  end
  let trip_k = trip_k + 1
end

* one pass over the bracket; a one-sided search with a wider reach given goes on beyond its side, once
let trip_count = 0
if trip_reach > 0
  if trip_done = 0
    if trip_zeros = 0
      let trip_high = trip_lo
      let trip_low = trip_lo - trip_reach
      let trip_count = trip_wide_steps
    end
    if trip_ones = 0
      let trip_low = trip_hi
      let trip_high = trip_hi + trip_reach
      let trip_count = trip_wide_steps
    end
  end
  let trip_reach = 0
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
