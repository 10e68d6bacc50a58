* lakhv_pump: five-stage charge-transfer-switch pump

.subckt lakhv_pump PHI1 PHI2 ENB VOUT VDD VSS

* header, off while the pump is emptied in reset
* 30/0.5 is a few hundred ohms, small against a stage switch.
XMH n0 ENB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=30 l=0.5 ad=18 as=18 pd=61.2 ps=61.2

* The inner switches (stages 2 to 4) are 2/0.9 natives. The forward transfer has a whole half period, but at every
* edge a switch is briefly on backwards, and that lost charge scales with its width.
* Inverters are 3/0.5 and 1.5/0.5, a few fF of gate to drive.
* Each inverter's NMOS but XN4's reaches its source through a 4/0.9 native XA<k>: gated by
* n<k+1>, the inverter's PMOS well, on stages 1 to 3, and by w5, the higher of n4 and n5, on
* stage 5 (XP5's well) and on the output. During the start-up the stage profile still falls along
* the chain, so n<k-1> stands above n<k+1>, and the inverter alone drove g<k> up to n<k-1>,
* forward over the PMOS well. The native stops g<k> near its gate, and in regulation it sees
* about 2 VCLK of gate drive.
* Stage 4 has none. n5 is held near VOUT by the output transfer, so during a start-up it
* stands below n3, and an XA4 gated by n5 was cut off, left XS4 half on and let the pump
* creep: VOUT 2.85 V 15.6 us after release at tt, where without it VOUT is within 2% 17.3 us
* after release (rereset, schematic). Gated by w5 it started as fast as without it and moved
* as much charge into the wells (pump_load, schematic, both with XAO then gated by wo), so
* it was left out.
* Each switch gate g<k> is bootstrapped to n<k+1> by a 5 x 5 MIM (about 50 fF). Both rails of
* its inverter move with that phase, and on a 0.5 ns falling edge the inverter alone left
* g<k> up to 0.7 V above its PMOS well. The bootstrap keeps it under 0.25 V in regulation
* and costs about 6% of the drive, the charge that it moves back each cycle.
* The flying capacitors, about 9 pF a stage, keep the extracted open loop at ss_hot above
* 9.8 V with the top node clear of the 11 V junction limit, and the drive into 8.0 V above 25 uA.

* stage 1 (PHI1)
* One MIM is enough here because n1 - PHI1 stays within VDD.
* XCB1 is 7 x 7. n0 stays at VDD, so XN1 does not help g1 down when n2 falls, as the
* other inverters' NMOS do, and with 5 x 5 the extracted g1 rose 0.47 V over n2 there.
* XS1 has a normal threshold. XA1's source is n0 at VDD, so its threshold with the body VDD
* down leaves g1 a few hundred mV above VDD while n1 is high. A native XS1 leaked back from
* n1 there and cost 8% of the drive at ss_hot, and in the cold start after a reset it took
* the pump 32.3 us after release to 98% at ff_cold and left it at 6.3 V at ss_cold
* (rereset, schematic, no series natives). The normal threshold stays off, and with about
* 2 VCLK on its gate the 2/0.5 keeps the drive within 1% of the all-native pump.
XS1 n1 g1 n0 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
XP1 g1 n1 n2 n2 sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 ad=1.8 as=1.8 pd=7.2 ps=7.2
XN1 g1 n1 a1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=0.5 ad=0.9 as=0.9 pd=4.2 ps=4.2
XA1 a1 n2 n0 VSS sky130_fd_pr__nfet_05v0_nvt w=4 l=0.9 ad=2.4 as=2.4 pd=9.2 ps=9.2
XCB1 g1 n2 sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XC1 n1 PHI1 sky130_fd_pr__cap_mim_m3_1 w=60 l=60

* stage 2 (PHI2)
* From here on a stage sees more than 5 V across at ff_cold, so each is a stacked pair of
* equal area, which splits the voltage in half.
XS2 n2 g2 n1 VSS sky130_fd_pr__nfet_05v0_nvt w=2 l=0.9 ad=1.2 as=1.2 pd=5.2 ps=5.2
XP2 g2 n2 n3 n3 sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 ad=1.8 as=1.8 pd=7.2 ps=7.2
XN2 g2 n2 a2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=0.5 ad=0.9 as=0.9 pd=4.2 ps=4.2
XA2 a2 n3 n1 VSS sky130_fd_pr__nfet_05v0_nvt w=4 l=0.9 ad=2.4 as=2.4 pd=9.2 ps=9.2
XCB2 g2 n3 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XC2A m2 PHI2 sky130_fd_pr__cap_mim_m3_1 w=94 l=94
XC2B n2 m2 sky130_fd_pr__cap_mim_m3_2 w=94 l=94

* stage 3 (PHI1)
XS3 n3 g3 n2 VSS sky130_fd_pr__nfet_05v0_nvt w=2 l=0.9 ad=1.2 as=1.2 pd=5.2 ps=5.2
XP3 g3 n3 n4 n4 sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 ad=1.8 as=1.8 pd=7.2 ps=7.2
XN3 g3 n3 a3 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=0.5 ad=0.9 as=0.9 pd=4.2 ps=4.2
XA3 a3 n4 n2 VSS sky130_fd_pr__nfet_05v0_nvt w=4 l=0.9 ad=2.4 as=2.4 pd=9.2 ps=9.2
XCB3 g3 n4 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XC3A m3 PHI1 sky130_fd_pr__cap_mim_m3_1 w=94 l=94
XC3B n3 m3 sky130_fd_pr__cap_mim_m3_2 w=94 l=94

* stage 4 (PHI2)
XS4 n4 g4 n3 VSS sky130_fd_pr__nfet_05v0_nvt w=2 l=0.9 ad=1.2 as=1.2 pd=5.2 ps=5.2
XP4 g4 n4 n5 n5 sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 ad=1.8 as=1.8 pd=7.2 ps=7.2
XN4 g4 n4 n3 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=0.5 ad=0.9 as=0.9 pd=4.2 ps=4.2
XCB4 g4 n5 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XC4A m4 PHI2 sky130_fd_pr__cap_mim_m3_1 w=94 l=94
XC4B n4 m4 sky130_fd_pr__cap_mim_m3_2 w=94 l=94

* stage 5 (PHI1)
* A native here could only be driven to VOUT, one swing above n5, and at ss_cold its
* threshold with the body 7 V down takes most of that swing, so the pump locks up. The
* PMOS is driven over 2 VCLK instead, from an inverter between n5 and n3 on n4.
* 8/0.5 with 2 VCLK of drive is under 1 kOhm, like the inner natives.
* XP5 sits in XS5's well, since coupling through XS5's gate lifted g5 up to 0.64 V over n5
* during the start-up at ff_cold.
XS5 n5 g5 n4 w5 sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=4.8 as=4.8 pd=17.2 ps=17.2
XP5 g5 n4 n5 w5 sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 ad=1.8 as=1.8 pd=7.2 ps=7.2
XN5 g5 n4 a5 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=0.5 ad=0.9 as=0.9 pd=4.2 ps=4.2
* XA5 takes its gate from w5, XP5's well, since n5 alone locked the pump up at ff_cold
* (extracted, 17 uA into 8.0 V): with n5 held near VOUT, n5 - n3 fell to 0.45 V in the
* transfer phase, under the native's threshold with its body 6 V down, so g5 stayed high,
* XS5 passed little and n5 stayed low. w5 follows n4 in that phase, 2 VCLK above n3.
XA5 a5 w5 n3 VSS sky130_fd_pr__nfet_05v0_nvt w=4 l=0.9 ad=2.4 as=2.4 pd=9.2 ps=9.2
XCB5 g5 n5 sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* XS5's well follows the higher of n4 and n5
* With the well on n5, n4 starts each transfer about 1.3 V above it and 6.6 uA of the 33 uA
* into 8.0 V at ss_hot went through the p+ source into the well, which in silicon is the
* emitter of a substrate PNP. The cross-coupled pair hands the well over within a few
* hundred mV. 4/0.5 moves the well within the phase edge.
XW5A w5 n5 n4 w5 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2.4 as=2.4 pd=9.2 ps=9.2
XW5B w5 n4 n5 w5 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2.4 as=2.4 pd=9.2 ps=9.2
XC5A m5 PHI1 sky130_fd_pr__cap_mim_m3_1 w=94 l=94
XC5B n5 m5 sky130_fd_pr__cap_mim_m3_2 w=94 l=94

* output transfer
* A self-gated native here stalls the pump near 6 V open loop at ss_hot, since it loses
* about 1 V of threshold with its body 6 V down. The PMOS loses none and keeps n5 within a
* few hundred mV of VOUT.
* 30/0.5 with about 2 VCLK of gate drive is well under the resistance of a stage switch.
XMO VOUT go n5 wo sky130_fd_pr__pfet_g5v0d10v5 w=30 l=0.5 ad=18 as=18 pd=61.2 ps=61.2
XPO go n5 VOUT wo sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 ad=1.8 as=1.8 pd=7.2 ps=7.2
XNO go n5 ao VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=0.5 ad=0.9 as=0.9 pd=4.2 ps=4.2
* XAO takes its gate from w5. Gated by VOUT it was cut off while VOUT stood below n4 in the
* start-up, so go was not pulled down and the pump locked near 1.3 V (rereset, ff_cold and
* ss_cold, schematic and extracted). Gated by wo, XPO's well, it loaded that well, and with
* the output held at 8.0 V n5 rose 0.54 V over wo against 0.48 V now (pump_load, ff_cold,
* extracted).
XAO ao w5 n4 VSS sky130_fd_pr__nfet_05v0_nvt w=4 l=0.9 ad=2.4 as=2.4 pd=9.2 ps=9.2

* XMO's well holds the peak of n5
* n5 starts each output transfer about 0.7 V above VOUT, under the threshold of any switch
* between the two, and a well switched back to VOUT on every cycle was dragged below VOUT by
* n5's falling edge. The well instead holds n5's peak on a 10 x 10 MIM (about 200 fF) to
* VOUT, so in regulation only leakage is made up. XWO charges it while VOUT is far below n5.
* XPO sits in this well as well. With its well on VOUT, go was coupled up to 1.1 V above VOUT
* during the start-up, while n5 still stood above VOUT and left XPO off.
* 12/0.5 lets the well follow n5's rising edge during the start-up, when XWO also carries
* it down with n5 (0.97 V of forward bias at 4/0.5, 0.77 V at 12/0.5, ff_cold, schematic,
* with XAO then gated by VOUT).
XWO wo VOUT n5 wo sky130_fd_pr__pfet_g5v0d10v5 w=12 l=0.5 ad=7.2 as=7.2 pd=25.2 ps=25.2
XCH wo VOUT sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* stage nodes emptied while the pump is held
* ENB is high whenever the header is off: in reset, settle, search and connect. Stale charge
* on n4 and n5 after a short reset put 5.47 V across XS4 at the next release. Each node has a
* stack of two 0.42/1 devices, the upper one on VDD so that neither sees more than 10.5 V
* from drain to gate with n5 at 10.9 V open loop. The stacks are equal, so the nodes fall
* at about the same rate and the steps between neighbours only shrink. With the divider's
* 1/0.5 discharge on VOUT, n5 - VOUT stayed within 1.9 V while both fell (tt, schematic),
* well inside the 5.5 V of XPO's and XMO's gates.
XE1C n1 VDD e1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.252 as=0.252 pd=2.04 ps=2.04
XE1S e1 ENB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.252 as=0.252 pd=2.04 ps=2.04
XE2C n2 VDD e2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.252 as=0.252 pd=2.04 ps=2.04
XE2S e2 ENB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.252 as=0.252 pd=2.04 ps=2.04
XE3C n3 VDD e3 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.252 as=0.252 pd=2.04 ps=2.04
XE3S e3 ENB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.252 as=0.252 pd=2.04 ps=2.04
XE4C n4 VDD e4 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.252 as=0.252 pd=2.04 ps=2.04
XE4S e4 ENB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.252 as=0.252 pd=2.04 ps=2.04
XE5C n5 VDD e5 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.252 as=0.252 pd=2.04 ps=2.04
XE5S e5 ENB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.252 as=0.252 pd=2.04 ps=2.04

.ends lakhv_pump
