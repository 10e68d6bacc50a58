pump_open: clock driver and pump open loop into 40 pF and 10 uA

* supplies and bench sources
VDD vdd 0 pwl(0 0 1u {vdd})
VDDL vddl 0 pwl(0 0 1u {vddl})
VCLKIN clkin 0 pulse(0 {vddl} 1.1u 1n 1n 99n 200n)
RCLK clkin clk 200
VREFIN vrefin 0 pwl(0 0 1u 1.2)
RREF vrefin vref 1k
VPEN penin 0 pwl(0 0 1u {vddl})
RPEN penin pen 1k
VEN enin 0 pwl(0 0 1u {vdd})
REN enin en 1k

xdrv clk en pen vref phi1 phi2 enb vdd vddl 0 lakhv_clkdrv
xpump phi1 phi2 enb vout vdd 0 lakhv_pump

* load: 40 pF plain capacitor and a bench-only 10 uA sink, constant above 1 V
CLOAD vout 0 40p
BLOAD vout 0 i = 10u*min(max(v(vout), 0), 1)

.save v(vout) v(vdd) v(phi1) v(phi2) v(enb) i(vdd)
+ v(xdrv.vclk) v(xdrv.hold) v(xdrv.top) v(xdrv.bot) v(xdrv.dr1) v(xdrv.dr2)
+ v(xpump.n0) v(xpump.n1) v(xpump.n2) v(xpump.n3) v(xpump.n4) v(xpump.n5)
+ v(xpump.g1) v(xpump.g2) v(xpump.g3) v(xpump.g4) v(xpump.g5) v(xpump.go)
+ v(xpump.m2) v(xpump.m3) v(xpump.m4) v(xpump.m5)

* Steps of at most 2 ns. The edges still get the simulator's own short steps. Against 0.5 ns
* the open-loop output moved 2.4 mV at ss_hot and every stress figure under 3 mV (123 against
* 236 CPU seconds, this bench with the extracted pump).
.tran 2n 100u uic

.control
set num_threads=1
run

* output and node peaks
* measures are named apart from the nodes, which they would shadow
meas tran vout_avg avg v(vout) from=95u to=100u
meas tran vclk_avg avg v(xdrv.vclk) from=95u to=100u
meas tran vout_early avg v(vout) from=85u to=90u
meas tran vn1_max max v(xpump.n1)
meas tran vn2_max max v(xpump.n2)
meas tran vn3_max max v(xpump.n3)
meas tran vn4_max max v(xpump.n4)
meas tran vn5_max max v(xpump.n5)
echo "vout = $&vout_avg"
let vout_drift = vout_avg - vout_early
echo "vout_drift = $&vout_drift"
echo "vclk = $&vclk_avg"
echo "vn1_max = $&vn1_max"
echo "vn2_max = $&vn2_max"
echo "vn3_max = $&vn3_max"
echo "vn4_max = $&vn4_max"
echo "vn5_max = $&vn5_max"
.endc

* device stress over the whole run
.include $ROOT/build/stress/pump_open.inc

.end
