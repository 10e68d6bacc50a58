Lakhv divider alone: ratio, trip point and drift over the hold, from a discharged divider

.param code=9
.param t_release=4u vout_final=8.2

* Supplies from 0 V
Vdd vdd 0 pwl(0 0 1u {vdd})
Vddl vddl 0 pwl(0 0 1u {vddl})

* Trim pins tied to VDD or VSS, bit b of code
Vtrim0 trim0 0 pwl(0 0 1u {vdd*(code-2*floor(code/2))})
Vtrim1 trim1 0 pwl(0 0 1u {vdd*(floor(code/2)-2*floor(code/4))})
Vtrim2 trim2 0 pwl(0 0 1u {vdd*(floor(code/4)-2*floor(code/8))})
Vtrim3 trim3 0 pwl(0 0 1u {vdd*(floor(code/8)-2*floor(code/16))})
Rtrim0 trim0 rtrim0 100
Rtrim1 trim1 rtrim1 100
Rtrim2 trim2 rtrim2 100
Rtrim3 trim3 rtrim3 100

* RST from the logic, released at t_release
Vrst rst_drive 0 pwl(0 0 1u {vddl} {t_release} {vddl} {t_release+1n} 0)
Rrst rst_drive rst 1k

* Output ramped over 10 us from 1 us after release, then held
Vout vout_drive 0 pwl(0 0 {t_release+1u} 0 {t_release+11u} {vout_final})
Rout vout_drive vout 10k

Xdut vout tap rst rtrim0 rtrim1 rtrim2 rtrim3 vdd vddl 0 lakhv_divider

* comparator input on TAP (71 to 75 fF at CAL = 0) and the top-level wire
Ccomp tap 0 83f

.control
set num_threads=1
save v(tap) v(vout) v(rst) v(xdut.rsth) v(vdd) v(vddl)
tran 5n 74u 0 20n uic

meas tran tap_released find v(tap) at=4.9u
meas tran tap_settled find v(tap) at=17u
meas tran vout_settled find v(vout) at=17u
meas tran tap_end find v(tap) at=74u
meas tran vout_end find v(vout) at=74u
meas tran t_trip when v(tap)=1.2 rise=1
meas tran trip_v find v(vout) at=t_trip
meas tran vdd_level find v(vdd) at=3u
meas tran vddl_level find v(vddl) at=3u
let vdd_half = 0.5*vdd_level
let vddl_half = 0.5*vddl_level
meas tran t_rst when v(rst)=$&vddl_half fall=1
meas tran t_rsth when v(xdut.rsth)=$&vdd_half fall=1

let ratio = tap_settled/vout_settled
let ratio_end = tap_end/vout_end
let drift_mv = 1000*(tap_end-tap_settled)/ratio
let injection_mv = 1000*tap_released/ratio
let hold_error_mv = injection_mv + drift_mv
let release_ns = 1e9*(t_rsth-t_rst)
print ratio ratio_end drift_mv injection_mv hold_error_mv release_ns
.endc

.end
