* Lakhv whole generator: reset, calibration, rise and hold under 40 pF and 10 uA

.param tramp=1u
.param tperiod=200n
.param tstop=72u

* supplies ramp from 0 V, so every node and the divider start discharged
Vvdd VDD 0 pwl(0 0 {tramp} {vdd})
Vvddl VDDL 0 pwl(0 0 {tramp} {vddl})
Vvss VSS 0 0

* reference and clock through a source resistance, 1 ns edges
Vref VREFS 0 pwl(0 0 {tramp} 1.2)
Rref VREFS VREF 500
Vclk CLKS 0 pulse(0 {vddl} {tramp+50n} 1n 1n {tperiod/2-1n} {tperiod})
Rclk CLKS CLK 100

* power-on reset released at the end of the supply ramp
Vrstn RSTNS 0 pwl(0 0 {tramp} 0 {tramp+1n} {vddl})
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

* EEPROM load: 40 pF and a 10 uA sink that is constant above 1 V
Cload VOUT 0 40p
Bload VOUT 0 I = 10u*min(max(v(VOUT), 0), 1)
Cready READY 0 20f

.include $ROOT/circuits/lakhv.spice

.save v(VOUT) v(VDDL) v(READY) v(xdut.pen) v(xdut.cal) v(xdut.rst)
.save v(xdut.trim0) v(xdut.trim1) v(xdut.trim2) v(xdut.trim3) v(xdut.trim4)
.save i(Vvdd) i(Vvddl)

* No device bypass. It skips devices whose voltages barely move, and on the floating TAP
* node that lost charge at every fast VOUT edge, about 0.5 V/ms of false drift at VOUT.
.options method=gear klu
.tran 5n {tstop} uic

.control
set num_threads=1

* ngspice cuts trtol from 7 to 1 once a deck holds XSPICE devices, which doubled the time
* points of the co-simulated runs around every clock edge. Keep the transistor runs' value.
set xtrtol=7
run

* supply currents on the simulator's own time points, since a resampled grid loses the edges
* Twelve digits keep points that are femtoseconds apart in order.
set numdgt=12
set wr_singlescale
set wr_vecnames
wrdata hvgen_supply.txt v(VDDL) v(xdut.pen) i(Vvdd) i(Vvddl)
.endc

.include $ROOT/build/stress/hvgen.inc

.control
linearize v(VOUT) v(VDDL) v(READY) v(xdut.pen) v(xdut.cal) v(xdut.rst) v(xdut.trim0) v(xdut.trim1) v(xdut.trim2) v(xdut.trim3) v(xdut.trim4)
wrdata hvgen.txt v(VOUT) v(VDDL) v(READY) v(xdut.pen) v(xdut.cal) v(xdut.rst) v(xdut.trim0) v(xdut.trim1) v(xdut.trim2) v(xdut.trim3) v(xdut.trim4)
.endc

.end
