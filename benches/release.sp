release: PEN at the release edge against the clock driver's latch, controller as kit transistors

* The clock driver's latch on EN and PEN closes a few inverter delays after every rising edge
* of CLK, and PEN leaves the controller on the falling edge half a period after RST falls.
* The latch's input must rise a quarter period from the closings either side: the hold margin
* runs from the closing before it, the setup margin to the closing after it, all at half
* swing. The first PHI1 pulse must be a whole one. Whole generator up to 0.9 us after
* release, sources as in hvgen.sp.

.param tramp=1u
.param tperiod=200n

Vvdd VDD 0 pwl(0 0 {tramp} {vdd})
Vvddl VDDL 0 pwl(0 0 {tramp} {vddl})
Vvss VSS 0 0
Vref VREFS 0 pwl(0 0 {tramp} 1.2)
Rref VREFS VREF 500
Vclk CLKS 0 pulse(0 {vddl} {tramp+50n} 1n 1n {tperiod/2-1n} {tperiod})
Rclk CLKS CLK 100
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

Cload VOUT 0 40p
Bload VOUT 0 I = 10u*min(max(v(VOUT), 0), 1)
Cready READY 0 20f

.include $ROOT/circuits/lakhv.spice

.save v(CLK) v(VDD) v(VDDL) v(xdut.rst) v(xdut.pen) v(xdut.xclkdrv.ckdb) v(xdut.xclkdrv.req)
.save v(xdut.xclkdrv.runa) v(xdut.PHI1)

.options method=gear klu
.tran 5n 11u uic

.control
set num_threads=1
run

meas tran vdd_run find v(VDD) at=9u
meas tran vddl_run find v(VDDL) at=9u
let half = 0.5*vdd_run
let half_l = 0.5*vddl_run

* PEN at half VDDL, the falling CLK edge that launched it, and RST's release edge before that
meas tran t_pen when v(xdut.pen)=$&half_l rise=1
let t_before = t_pen - 50n
meas tran t_fall when v(CLK)=$&half_l fall=1 td=$&t_before
let t_before = t_pen - 150n
meas tran t_rst when v(xdut.rst)=$&half_l fall=1 td=$&t_before
let t_before = t_rst - 50n
meas tran t_clk when v(CLK)=$&half_l rise=1 td=$&t_before
let pen_delay_ns = 1e9*(t_pen - t_fall)
let rst_to_pen_ns = 1e9*(t_pen - t_rst)
echo "pen_delay_ns = $&pen_delay_ns"
echo "rst_to_pen_ns = $&rst_to_pen_ns"

* the latch's input against the closings either side
meas tran t_req when v(xdut.xclkdrv.req)=$&half rise=1 td=$&t_fall
let t_before = t_req - 150n
meas tran t_close_before when v(xdut.xclkdrv.ckdb)=$&half fall=1 td=$&t_before
meas tran t_close_after when v(xdut.xclkdrv.ckdb)=$&half fall=1 td=$&t_req
meas tran t_run when v(xdut.xclkdrv.runa)=$&half rise=1 td=$&t_before
let hold_margin_ns = 1e9*(t_req - t_close_before)
let setup_margin_ns = 1e9*(t_close_after - t_req)
let run_delay_ns = 1e9*(t_run - t_fall)
echo "hold_margin_ns = $&hold_margin_ns"
echo "setup_margin_ns = $&setup_margin_ns"
echo "run_delay_ns = $&run_delay_ns"

* the first PHI1 pulse after release, against the next one, and its delay from RST's edge
meas tran phi1_max max v(xdut.PHI1) from=$&t_pen to=11u
let half_phi = 0.5*phi1_max
meas tran t_p1r when v(xdut.PHI1)=$&half_phi rise=1 td=$&t_pen
meas tran t_p1f when v(xdut.PHI1)=$&half_phi fall=1 td=$&t_p1r
meas tran t_p2r when v(xdut.PHI1)=$&half_phi rise=2 td=$&t_pen
meas tran t_p2f when v(xdut.PHI1)=$&half_phi fall=2 td=$&t_pen
let first_phase_ns = 1e9*(t_p1f - t_p1r)
let second_phase_ns = 1e9*(t_p2f - t_p2r)
let first_phase_delay_ns = 1e9*(t_p1r - t_clk)
echo "first_phase_ns = $&first_phase_ns"
echo "second_phase_ns = $&second_phase_ns"
echo "first_phase_delay_ns = $&first_phase_delay_ns"
.endc

.end
