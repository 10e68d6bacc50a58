Lakhv divider with the comparator on TAP: ratio, trip point and drift over the hold

.param code=10
* LEVEL 10 by default, 1.2 V (30+10)/45
.param ref=1.066667
.param t_release=4u
.param vout_slow=7.8 vout_final=8.2

* hold from 75 us, 57 us in CI and 2 ms with --at thold=2m (make hold)
.param thold=57u

.include $ROOT/benches/divider_fixture.inc

* The default gmin would add about 1.2 pA across every junction to the drift
.option gmin=1e-15

.tran 5n {75u+thold} 0 20n uic

.control
set num_threads=1
save v(tap) v(vout) v(rst) v(cmp) v(ref) v(xdut.rsth) v(xdut.tie) v(vdd) v(vddl)
run

* TAP averaged over one clock period, which takes out the comparator's kickback
meas tran tap_released avg v(tap) from=4.7u to=4.9u
meas tran tap_settled avg v(tap) from=74.8u to=75u
meas tran vout_settled avg v(vout) from=74.8u to=75u
let t_hold = time[length(time)-1]
let t_mid = 37.5u + t_hold/2
let t_mid_start = t_mid - 0.2u
let t_end_start = t_hold - 0.2u
meas tran tap_mid avg v(tap) from=$&t_mid_start to=$&t_mid
meas tran tap_end avg v(tap) from=$&t_end_start to=$&t_hold
meas tran vout_end avg v(vout) from=$&t_end_start to=$&t_hold
meas tran ref_level find v(ref) at=75u
meas tran t_trip when v(tap)=$&ref_level rise=1
meas tran trip_v find v(vout) at=t_trip
meas tran vdd_level find v(vdd) at=3u
meas tran vddl_level find v(vddl) at=3u
let vdd_half = 0.5*vdd_level
let vddl_half = 0.5*vddl_level
meas tran t_rst when v(rst)=$&vddl_half fall=1
meas tran t_rsth when v(xdut.rsth)=$&vdd_half fall=1
meas tran t_tie when v(xdut.tie)=$&vdd_half rise=1
meas tran t_cmp when v(cmp)=$&vddl_half rise=1 td=5u
meas tran trip_vout find v(vout) at=t_cmp

let ratio = tap_settled/vout_settled
let ratio_end = tap_end/vout_end
let drift_mv = 1000*(tap_end-tap_settled)/ratio
let hold_ms = 1000*(t_hold-75u)
let drift_mv_per_ms = drift_mv/hold_ms

* linearity of the drift, first half of the hold against the second
let drift_first_mv_per_ms = 1000*(tap_mid-tap_settled)/ratio/(hold_ms/2)
let drift_second_mv_per_ms = 1000*(tap_end-tap_mid)/ratio/(hold_ms/2)
let injection_mv = 1000*tap_released/ratio
let hold_error_mv = injection_mv + drift_mv
let release_ns = 1e9*(t_rsth-t_rst)
* the middle-node tie against the T switch, break-before-make
let tie_after_ns = 1e9*(t_tie-t_rsth)
print ratio ratio_end hold_ms drift_mv drift_mv_per_ms drift_first_mv_per_ms drift_second_mv_per_ms injection_mv hold_error_mv release_ns tie_after_ns
.endc

.end
