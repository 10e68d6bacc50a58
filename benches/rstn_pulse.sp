rstn_pulse: whole generator with RSTN low for 2 us during the hold, controller as kit transistors

* Sources and load as in hvgen.sp. RSTN falls at 34 us, in the hold, and rises at 36 us, so
* the controller resets, settles and trims again and releases the pump near 45.4 us. The
* mean is taken 30 to 40 us after that release, past the slowest rise of hvgen (25.4 us).
.param tramp=1u
.param tperiod=200n
.param tpulse=34u
.param tstop=86u

Vvdd VDD 0 pwl(0 0 {tramp} {vdd})
Vvddl VDDL 0 pwl(0 0 {tramp} {vddl})
Vvss VSS 0 0
Vref VREFS 0 pwl(0 0 {tramp} 1.2)
Rref VREFS VREF 500
Vclk CLKS 0 pulse(0 {vddl} {tramp+50n} 1n 1n {tperiod/2-1n} {tperiod})
Rclk CLKS CLK 100
Vrstn RSTNS 0 pwl(0 0 {tramp} 0 {tramp+1n} {vddl} {tpulse} {vddl} {tpulse+1n} 0
+ {tpulse+2u} 0 {tpulse+2u+1n} {vddl})
Rrstn RSTNS RSTN 100

* ratio trim chosen at typical, code 10 (RTRIM1 and RTRIM3 to VDD)
.param rtrim0=0 rtrim1=1 rtrim2=0 rtrim3=1
Vrt0 RTRIM0 0 {rtrim0*vdd}
Vrt1 RTRIM1 0 {rtrim1*vdd}
Vrt2 RTRIM2 0 {rtrim2*vdd}
Vrt3 RTRIM3 0 {rtrim3*vdd}

* LEVEL 10 (8.0 V), pins through a source resistance
.param level0=0 level1=1 level2=0 level3=1
Vlv0 LEVELS0 0 pwl(0 0 {tramp} {level0*vddl})
Vlv1 LEVELS1 0 pwl(0 0 {tramp} {level1*vddl})
Vlv2 LEVELS2 0 pwl(0 0 {tramp} {level2*vddl})
Vlv3 LEVELS3 0 pwl(0 0 {tramp} {level3*vddl})
Rlv0 LEVELS0 LEVEL0 1k
Rlv1 LEVELS1 LEVEL1 1k
Rlv2 LEVELS2 LEVEL2 1k
Rlv3 LEVELS3 LEVEL3 1k

XDUT VDD VDDL VSS CLK RSTN VREF RTRIM0 RTRIM1 RTRIM2 RTRIM3 LEVEL0 LEVEL1 LEVEL2 LEVEL3
+ VOUT READY lakhv

Cload VOUT 0 40p
Bload VOUT 0 I = 10u*min(max(v(VOUT), 0), 1)
Cready READY 0 20f

.include $ROOT/circuits/lakhv.spice

.save v(VOUT) v(VDDL) v(xdut.pen)
+ v(xdut.xpump.n1) v(xdut.xpump.n2) v(xdut.xpump.n3) v(xdut.xpump.n4) v(xdut.xpump.n5)

.options method=gear klu
.tran 5n {tstop} uic

.control
set num_threads=1
run

* the hold before the pulse
meas tran vout_mean_first avg v(VOUT) from=30u to=34u

* what the reset left in the pump at the second release, and n4 - n3 in the first cycles
meas tran vddl_run find v(VDDL) at=20u
let half_l = 0.5*vddl_run
meas tran t_second when v(xdut.pen)=$&half_l rise=2
meas tran n3_left_v find v(xdut.xpump.n3) at=$&t_second
meas tran n4_left_v find v(xdut.xpump.n4) at=$&t_second
meas tran n5_left_v find v(xdut.xpump.n5) at=$&t_second
let step_43 = abs(v(xdut.xpump.n4) - v(xdut.xpump.n3))
let t_after = t_second + 2u
meas tran step43_second_v max step_43 from=$&t_second to=$&t_after

* regulated again
let t_from = t_second + 30u
let t_to = t_second + 40u
meas tran vout_mean avg v(VOUT) from=$&t_from to=$&t_to
meas tran vout_max_second max v(VOUT) from=$&t_from to=$&t_to
meas tran vout_min_second min v(VOUT) from=$&t_from to=$&t_to
let vout_ripple = vout_max_second - vout_min_second
echo "vout_ripple = $&vout_ripple"
.endc

.include $ROOT/build/stress/rstn_pulse.inc

.end
