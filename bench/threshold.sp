* rhombus-mark threshold: trip points on both ranges, their static balance points and the injected charge
.include ../cells/rm_column.spice
.include readout_dut.inc
.include single_read.inc
.param iref=5u

* cell 0 input, +dV/2 and -dV/2 about VG, both from the one source vdv that carries dV
Vdv dv 0 0
Ega vga0 vg dv 0 0.5
Egb vg vgb0 dv 0 0.5
.option method=gear

.control
set num_threads=1
let trip_tstep = 100p
let trip_tstop = 17.5n

* no threshold, bracketed about its static balance as in the offset bench
alter vpth_sel dc = 0
alter vnth_sel dc = 0
alter vrange_sel dc = 0
let balance_start = 0
.include balance_search.inc
set balance_none = $&balance
let trip_steps = 8
let trip_wide = 0
let trip_lo = balance - 6.4m
let trip_hi = balance + 6.45m
.include trip_search.inc
set trip_none = $&trip
let offset_mv = trip * 1000
print offset_mv

* Each setting first finds the static balance point of a held evaluate. Its trip search is then
* bracketed 0.75 mV either side of the same shift from the no-threshold trip, six steps to 0.025 mV,
* which holds for mismatch samples too because the latch's own offset is common to both trips.
* Without mismatch the trips lay within 0.1 mV of their balance at the CI corners (CI run on commit
* 4aeb0af). A trip outside the bracket sends the search 2.25 mV further on that side, seven more
* steps, so the search still reaches 3 mV.
let trip_steps = 6
let trip_wide = 2.25m
let trip_wide_steps = 7

* low range, p read
alter vpth_sel dc = 1
alter vnth_sel dc = 0
alter vrange_sel dc = 0
let balance_start = $balance_none + 10m
.include balance_search.inc
set low_p_balance = $&balance
let trip_lo = $trip_none + $low_p_balance - $balance_none - 0.75m
let trip_hi = trip_lo + 1.5m
.include trip_search.inc
set low_p_trip = $&trip

* low range, n read
alter vpth_sel dc = 0
alter vnth_sel dc = 1
let balance_start = $balance_none - 10m
.include balance_search.inc
set low_n_balance = $&balance
let trip_lo = $trip_none + $low_n_balance - $balance_none - 0.75m
let trip_hi = trip_lo + 1.5m
.include trip_search.inc
set low_n_trip = $&trip

* high range, p read
alter vpth_sel dc = 1
alter vnth_sel dc = 0
alter vrange_sel dc = 1
let balance_start = $balance_none + 20m
.include balance_search.inc
set high_p_balance = $&balance
let trip_lo = $trip_none + $high_p_balance - $balance_none - 0.75m
let trip_hi = trip_lo + 1.5m
.include trip_search.inc
set high_p_trip = $&trip

* high range, n read
alter vpth_sel dc = 0
alter vnth_sel dc = 1
let balance_start = $balance_none - 20m
.include balance_search.inc
set high_n_balance = $&balance
let trip_lo = $trip_none + $high_n_balance - $balance_none - 0.75m
let trip_hi = trip_lo + 1.5m
.include trip_search.inc
set high_n_trip = $&trip

* absolute trips, relative trips and the transient trip against the static balance
setplot const
let low_p_mv = $low_p_trip * 1000
let low_n_mv = -$low_n_trip * 1000
let high_p_mv = $high_p_trip * 1000
let high_n_mv = -$high_n_trip * 1000
let low_p_rel_mv = ($low_p_trip - $trip_none) * 1000
let low_n_rel_mv = ($trip_none - $low_n_trip) * 1000
let high_p_rel_mv = ($high_p_trip - $trip_none) * 1000
let high_n_rel_mv = ($trip_none - $high_n_trip) * 1000
let low_p_static_mv = $low_p_balance * 1000
let low_n_static_mv = -$low_n_balance * 1000
let high_p_static_mv = $high_p_balance * 1000
let high_n_static_mv = -$high_n_balance * 1000
let static_low_diff_mv = max(abs(low_p_mv - low_p_static_mv), abs(low_n_mv - low_n_static_mv))
let static_high_diff_mv = max(abs(high_p_mv - high_p_static_mv), abs(high_n_mv - high_n_static_mv))
print low_p_mv low_n_mv high_p_mv high_n_mv
print low_p_rel_mv low_n_rel_mv high_p_rel_mv high_n_rel_mv
print low_p_static_mv low_n_static_mv high_p_static_mv high_n_static_mv
print static_low_diff_mv static_high_diff_mv

* injected charge over evaluate against the held-evaluate current, high range, each side at its trip
* The read cell's differential current carries what the injection must balance, so its charge over
* evaluate at the transient trip, against its held-evaluate value at the static balance times 10 ns,
* shows a source that delivers less than its DC current. The cell stays a schematic block, so its
* devices keep their names when the amplifier is extracted.
alter vrange_sel dc = 1
alter vpth_sel dc = 1
alter vnth_sel dc = 0
alter vdv dc = $high_p_balance
alter veval_sel dc = 1
op
let charge_dc = @n.xarray.xcell0.xma.nsg13_lv_nmos[ids] - @n.xarray.xcell0.xmb.nsg13_lv_nmos[ids]
set charge_dc_a = $&charge_dc
alter veval_sel dc = 0
alter vdv dc = $high_p_trip
save @n.xarray.xcell0.xma.nsg13_lv_nmos[ids] @n.xarray.xcell0.xmb.nsg13_lv_nmos[ids]
tran 50p 15n
let charge_current = @n.xarray.xcell0.xma.nsg13_lv_nmos[ids] - @n.xarray.xcell0.xmb.nsg13_lv_nmos[ids]
meas tran charge_a integ charge_current from=5n to=15n
let charge_share_a = charge_a / ($charge_dc_a * 10n)
set charge_share_a_value = $&charge_share_a

alter vpth_sel dc = 0
alter vnth_sel dc = 1
alter vdv dc = $high_n_balance
alter veval_sel dc = 1
save all
op
let charge_dc = @n.xarray.xcell0.xmb.nsg13_lv_nmos[ids] - @n.xarray.xcell0.xma.nsg13_lv_nmos[ids]
set charge_dc_b = $&charge_dc
alter veval_sel dc = 0
alter vdv dc = $high_n_trip
save @n.xarray.xcell0.xma.nsg13_lv_nmos[ids] @n.xarray.xcell0.xmb.nsg13_lv_nmos[ids]
tran 50p 15n
let charge_current = @n.xarray.xcell0.xmb.nsg13_lv_nmos[ids] - @n.xarray.xcell0.xma.nsg13_lv_nmos[ids]
meas tran charge_b integ charge_current from=5n to=15n
let charge_share_b = charge_b / ($charge_dc_b * 10n)
let inj_charge_pct = 100 * min($charge_share_a_value, charge_share_b)
print inj_charge_pct

* bias
save all
alter veval_sel dc = 1
op
let replica_drain_v = v(xread.xbias.dr)
let vg_v = v(vg)
print replica_drain_v vg_v
.endc
.end
