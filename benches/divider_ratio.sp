Lakhv divider ratio with the comparator on TAP, short enough for the mismatch run

.param code=10
* LEVEL 10, 1.2 V (30+10)/45
.param ref=1.066667
.param t_release=4u
.param vout_slow=8.2 vout_final=8.2

.include $ROOT/benches/divider_fixture.inc

.control
set num_threads=1
save v(tap) v(vout)
tran 5n 16u 0 20n uic

* TAP averaged over one clock period, which takes out the comparator's kickback
meas tran tap_settled avg v(tap) from=15.8u to=16u
meas tran vout_settled avg v(vout) from=15.8u to=16u
let ratio = tap_settled/vout_settled
print ratio
.endc

.end
