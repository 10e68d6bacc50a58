* Lakhv whole generator: LEVEL 0 from power-up, then LEVEL 15 and LEVEL 10, under 40 pF and 10 uA

* Sources, load and options as in hvgen.sp. The controller calibrates once, at LEVEL 0, and
* releases the pump near trelease (9.1 us after RSTN, datasheet). Each later code arrives
* 40 us after the step before it, a quarter period after a rising edge of CLK, so that the
* controller samples settled pins. levels_post.py reads the change times from the pins and
* fails if the first comes more than 1 us away from release + 40 us.
.param tramp=1u
.param tperiod=200n
.param tedge={tramp+50n}
.param trelease=10.15u
.param tlevel15={tedge+floor((trelease+40u-tedge)/tperiod)*tperiod+tperiod/4}
.param tlevel10={tlevel15+60u}
.param tstop={tlevel10+60.2u}

* --at load=0 runs with the capacitor alone, for the fall on the discharge path only
.param load=10u

Vvdd VDD 0 pwl(0 0 {tramp} {vdd})
Vvddl VDDL 0 pwl(0 0 {tramp} {vddl})
Vvss VSS 0 0

Vref VREFS 0 pwl(0 0 {tramp} 1.2)
Rref VREFS VREF 500
Vclk CLKS 0 pulse(0 {vddl} {tedge} 1n 1n {tperiod/2-1n} {tperiod})
Rclk CLKS CLK 100

Vrstn RSTNS 0 pwl(0 0 {tramp} 0 {tramp+1n} {vddl})
Rrstn RSTNS RSTN 100

* ratio trim chosen at typical, code 10 (RTRIM1 and RTRIM3 to VDD)
.param rtrim0=0 rtrim1=1 rtrim2=0 rtrim3=1
Vrt0 RTRIM0 0 {rtrim0*vdd}
Vrt1 RTRIM1 0 {rtrim1*vdd}
Vrt2 RTRIM2 0 {rtrim2*vdd}
Vrt3 RTRIM3 0 {rtrim3*vdd}

* LEVEL 0, then 15 (1111), then 10 (1010)
Vlv0 LEVELS0 0 pwl(0 0 {tlevel15} 0 {tlevel15+1n} {vddl} {tlevel10} {vddl} {tlevel10+1n} 0)
Vlv1 LEVELS1 0 pwl(0 0 {tlevel15} 0 {tlevel15+1n} {vddl})
Vlv2 LEVELS2 0 pwl(0 0 {tlevel15} 0 {tlevel15+1n} {vddl} {tlevel10} {vddl} {tlevel10+1n} 0)
Vlv3 LEVELS3 0 pwl(0 0 {tlevel15} 0 {tlevel15+1n} {vddl})
Rlv0 LEVELS0 LEVEL0 1k
Rlv1 LEVELS1 LEVEL1 1k
Rlv2 LEVELS2 LEVEL2 1k
Rlv3 LEVELS3 LEVEL3 1k

XDUT VDD VDDL VSS CLK RSTN VREF RTRIM0 RTRIM1 RTRIM2 RTRIM3 LEVEL0 LEVEL1 LEVEL2 LEVEL3
+ VOUT READY lakhv

Cload VOUT 0 40p
Bload VOUT 0 I = {load}*min(max(v(VOUT), 0), 1)
Cready READY 0 20f

.include $ROOT/circuits/lakhv.spice

.save v(VOUT) v(VDDL) v(READY) v(xdut.pen) v(LEVEL0) v(LEVEL1) v(LEVEL2) v(LEVEL3)
.save v(xdut.ref) v(xdut.dis) v(xdut.xpump.n5)

.options method=gear klu
.tran 5n {tstop} uic

.control
set num_threads=1
set xtrtol=7
run

* top pump node over the whole run, on the simulator's own points
meas tran vn5_max max v(xdut.xpump.n5)
echo "vn5_max = $&vn5_max"
.endc

.include $ROOT/build/stress/levels.inc

.control
set wr_singlescale
set wr_vecnames
linearize v(VOUT) v(VDDL) v(READY) v(xdut.pen) v(LEVEL0) v(LEVEL1) v(LEVEL2) v(LEVEL3) v(xdut.ref) v(xdut.dis)
wrdata levels.txt v(VOUT) v(VDDL) v(READY) v(xdut.pen) v(LEVEL0) v(LEVEL1) v(LEVEL2) v(LEVEL3) v(xdut.ref) v(xdut.dis)
.endc

.end
