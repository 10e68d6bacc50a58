pump_load: clock driver and pump into 8.0 V, then 8.4 V and 7.6 V, through 1 kOhm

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

* load: 40 pF plain capacitor and the held output
* The held voltage ramps up slowly so that VOUT never runs ahead of the pump's top node.
* Hold elsewhere with --at vhold=9.0, and --at vstep=0 to stay there for the whole run, so
* that the stress figures belong to that level alone (outside CI).
.param vhold=8.0 vstep=0.4
CLOAD vout 0 40p
RHOLD vout vh 1k
VHOLD vh 0 pwl(0 0 2u 0 22u {vhold} 40u {vhold} 41u {vhold+vstep} 55u {vhold+vstep}
+ 56u {vhold-vstep} 70.2u {vhold-vstep})

.save v(vout) v(vdd) v(phi1) v(phi2) v(enb) i(vdd) i(vhold)
+ v(xdrv.vclk) v(xdrv.hold) v(xdrv.top) v(xdrv.bot) v(xdrv.dr1) v(xdrv.dr2)
+ v(xpump.n0) v(xpump.n1) v(xpump.n2) v(xpump.n3) v(xpump.n4) v(xpump.n5)
+ v(xpump.g1) v(xpump.g2) v(xpump.g3) v(xpump.g4) v(xpump.g5) v(xpump.go)
+ v(xpump.m2) v(xpump.m3) v(xpump.m4) v(xpump.m5)

* charge through the pump's wells, on the schematic only
* Magic renumbers the extracted pump's devices, so their junction currents have no name that
* this deck could save. Run with --schematic --at well_probes=1 to print well_charge_pc, the
* net charge from every pump PMOS's p+ diffusions into its n-well (BSIM4 ibd + ibs) from the
* supply ramp to 30 us, and well_charge_held_pc over the plateau at 8.0 V.
.param well_probes = 0
.csparam well_probes = {well_probes}
.save @m.xpump.xmh.msky130_fd_pr__pfet_g5v0d10v5[ibd] @m.xpump.xmh.msky130_fd_pr__pfet_g5v0d10v5[ibs]
.save @m.xpump.xp1.msky130_fd_pr__pfet_g5v0d10v5[ibd] @m.xpump.xp1.msky130_fd_pr__pfet_g5v0d10v5[ibs]
.save @m.xpump.xp2.msky130_fd_pr__pfet_g5v0d10v5[ibd] @m.xpump.xp2.msky130_fd_pr__pfet_g5v0d10v5[ibs]
.save @m.xpump.xp3.msky130_fd_pr__pfet_g5v0d10v5[ibd] @m.xpump.xp3.msky130_fd_pr__pfet_g5v0d10v5[ibs]
.save @m.xpump.xp4.msky130_fd_pr__pfet_g5v0d10v5[ibd] @m.xpump.xp4.msky130_fd_pr__pfet_g5v0d10v5[ibs]
.save @m.xpump.xp5.msky130_fd_pr__pfet_g5v0d10v5[ibd] @m.xpump.xp5.msky130_fd_pr__pfet_g5v0d10v5[ibs]
.save @m.xpump.xs5.msky130_fd_pr__pfet_g5v0d10v5[ibd] @m.xpump.xs5.msky130_fd_pr__pfet_g5v0d10v5[ibs]
.save @m.xpump.xw5a.msky130_fd_pr__pfet_g5v0d10v5[ibd] @m.xpump.xw5a.msky130_fd_pr__pfet_g5v0d10v5[ibs]
.save @m.xpump.xw5b.msky130_fd_pr__pfet_g5v0d10v5[ibd] @m.xpump.xw5b.msky130_fd_pr__pfet_g5v0d10v5[ibs]
.save @m.xpump.xpo.msky130_fd_pr__pfet_g5v0d10v5[ibd] @m.xpump.xpo.msky130_fd_pr__pfet_g5v0d10v5[ibs]
.save @m.xpump.xmo.msky130_fd_pr__pfet_g5v0d10v5[ibd] @m.xpump.xmo.msky130_fd_pr__pfet_g5v0d10v5[ibs]
.save @m.xpump.xwo.msky130_fd_pr__pfet_g5v0d10v5[ibd] @m.xpump.xwo.msky130_fd_pr__pfet_g5v0d10v5[ibs]

* Steps of at most 2 ns. The edges still get the simulator's own short steps. Against 0.5 ns
* the delivered current moved 0.14% and every stress figure under 2 mV at tt (99 against 180
* CPU seconds); in the CI runs of 16abd32 and 596f5d5 the current moved under 0.1% at ss_hot
* and ff_cold and every stress figure under 8 mV at the four corners.
.tran 2n 70.2u uic

.control
set num_threads=1
run

* delivered current over whole cycles on each plateau
meas tran ihold avg i(vhold) from=30.1u to=40.1u
meas tran ihold_first avg i(vhold) from=30.1u to=35.1u
meas tran ihold_last avg i(vhold) from=35.1u to=40.1u
meas tran ihold84 avg i(vhold) from=47.1u to=55.1u
meas tran ihold76 avg i(vhold) from=62.1u to=70.1u
meas tran isupply avg i(vdd) from=30.1u to=40.1u
meas tran vclk_avg avg v(xdrv.vclk) from=30.1u to=40.1u
let iout_ua = 1e6*ihold
let iout84_ua = 1e6*ihold84
let iout76_ua = 1e6*ihold76
let idd_ua = -1e6*isupply
echo "iout_ua = $&iout_ua"
let iout_drift_ua = 1e6*(ihold_last - ihold_first)
echo "iout_drift_ua = $&iout_drift_ua"
echo "iout84_ua = $&iout84_ua"
echo "iout76_ua = $&iout76_ua"
echo "idd_ua = $&idd_ua"
echo "vclk = $&vclk_avg"

* node peaks with the output held at vhold
meas tran vn1_max max v(xpump.n1) from=30u to=40u
meas tran vn2_max max v(xpump.n2) from=30u to=40u
meas tran vn3_max max v(xpump.n3) from=30u to=40u
meas tran vn4_max max v(xpump.n4) from=30u to=40u
meas tran vn5_max max v(xpump.n5) from=30u to=40u
echo "vn1_max = $&vn1_max"
echo "vn2_max = $&vn2_max"
echo "vn3_max = $&vn3_max"
echo "vn4_max = $&vn4_max"
echo "vn5_max = $&vn5_max"

* stage 5 flying capacitor, both MIMs, on the same plateau
let vc5a = abs(v(xpump.m5)-v(phi1))
let vc5b = abs(v(xpump.n5)-v(xpump.m5))
meas tran vc5a_max max vc5a from=30u to=40u
meas tran vc5b_max max vc5b from=30u to=40u
echo "vc5a_max = $&vc5a_max"
echo "vc5b_max = $&vc5b_max"

* charge through the wells, positive into a well
if well_probes > 0.5
  let ijunc = 0*v(vout)
  let ijunc = ijunc + @m.xpump.xmh.msky130_fd_pr__pfet_g5v0d10v5[ibd] + @m.xpump.xmh.msky130_fd_pr__pfet_g5v0d10v5[ibs]
  let ijunc = ijunc + @m.xpump.xp1.msky130_fd_pr__pfet_g5v0d10v5[ibd] + @m.xpump.xp1.msky130_fd_pr__pfet_g5v0d10v5[ibs]
  let ijunc = ijunc + @m.xpump.xp2.msky130_fd_pr__pfet_g5v0d10v5[ibd] + @m.xpump.xp2.msky130_fd_pr__pfet_g5v0d10v5[ibs]
  let ijunc = ijunc + @m.xpump.xp3.msky130_fd_pr__pfet_g5v0d10v5[ibd] + @m.xpump.xp3.msky130_fd_pr__pfet_g5v0d10v5[ibs]
  let ijunc = ijunc + @m.xpump.xp4.msky130_fd_pr__pfet_g5v0d10v5[ibd] + @m.xpump.xp4.msky130_fd_pr__pfet_g5v0d10v5[ibs]
  let ijunc = ijunc + @m.xpump.xp5.msky130_fd_pr__pfet_g5v0d10v5[ibd] + @m.xpump.xp5.msky130_fd_pr__pfet_g5v0d10v5[ibs]
  let ijunc = ijunc + @m.xpump.xs5.msky130_fd_pr__pfet_g5v0d10v5[ibd] + @m.xpump.xs5.msky130_fd_pr__pfet_g5v0d10v5[ibs]
  let ijunc = ijunc + @m.xpump.xw5a.msky130_fd_pr__pfet_g5v0d10v5[ibd] + @m.xpump.xw5a.msky130_fd_pr__pfet_g5v0d10v5[ibs]
  let ijunc = ijunc + @m.xpump.xw5b.msky130_fd_pr__pfet_g5v0d10v5[ibd] + @m.xpump.xw5b.msky130_fd_pr__pfet_g5v0d10v5[ibs]
  let ijunc = ijunc + @m.xpump.xpo.msky130_fd_pr__pfet_g5v0d10v5[ibd] + @m.xpump.xpo.msky130_fd_pr__pfet_g5v0d10v5[ibs]
  let ijunc = ijunc + @m.xpump.xmo.msky130_fd_pr__pfet_g5v0d10v5[ibd] + @m.xpump.xmo.msky130_fd_pr__pfet_g5v0d10v5[ibs]
  let ijunc = ijunc + @m.xpump.xwo.msky130_fd_pr__pfet_g5v0d10v5[ibd] + @m.xpump.xwo.msky130_fd_pr__pfet_g5v0d10v5[ibs]
  meas tran well_charge integ ijunc from=0 to=30u
  meas tran well_charge_held integ ijunc from=30.1u to=40.1u
  let well_charge_pc = 1e12*well_charge
  let well_charge_held_pc = 1e12*well_charge_held
  echo "well_charge_pc = $&well_charge_pc"
  echo "well_charge_held_pc = $&well_charge_held_pc"
end
.endc

* device stress over the whole run
.include $ROOT/build/stress/pump_load.inc

.end
