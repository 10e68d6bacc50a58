* lakhv_pump: five-stage charge-transfer-switch pump

.subckt lakhv_pump PHI1 PHI2 ENB VOUT VDD VSS

* header, off while the pump is emptied in reset
* 30/0.5 is a few hundred ohms, small against a stage switch.
XMH n0 ENB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=30 l=0.5 ad=18 as=18 pd=61.2 ps=61.2

* Switches are 2/0.9 natives. The forward transfer has a whole half period, but at every
* edge a switch is briefly on backwards, and that lost charge scales with its width.
* Inverters are 3/0.5 and 1.5/0.5, a few fF of gate to drive.
* The flying capacitors, about 7 pF a stage, put the open loop at ss_hot near 10.3 V, which
* keeps its top node clear of the 11 V junction limit with the drive into 8.0 V above 25 uA.

* stage 1 (PHI1)
* One MIM is enough here because n1 - PHI1 stays within VDD.
XS1 n1 g1 n0 VSS sky130_fd_pr__nfet_05v0_nvt w=2 l=0.9 ad=1.2 as=1.2 pd=5.2 ps=5.2
XP1 g1 n1 n2 n2 sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 ad=1.8 as=1.8 pd=7.2 ps=7.2
XN1 g1 n1 n0 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=0.5 ad=0.9 as=0.9 pd=4.2 ps=4.2
XC1 n1 PHI1 sky130_fd_pr__cap_mim_m3_1 w=60 l=60

* stage 2 (PHI2)
* From here on a stage sees more than 5 V across at ff_cold, so each is a stacked pair of
* equal area, which splits the voltage in half.
XS2 n2 g2 n1 VSS sky130_fd_pr__nfet_05v0_nvt w=2 l=0.9 ad=1.2 as=1.2 pd=5.2 ps=5.2
XP2 g2 n2 n3 n3 sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 ad=1.8 as=1.8 pd=7.2 ps=7.2
XN2 g2 n2 n1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=0.5 ad=0.9 as=0.9 pd=4.2 ps=4.2
XC2A m2 PHI2 sky130_fd_pr__cap_mim_m3_1 w=86 l=86
XC2B n2 m2 sky130_fd_pr__cap_mim_m3_2 w=86 l=86

* stage 3 (PHI1)
XS3 n3 g3 n2 VSS sky130_fd_pr__nfet_05v0_nvt w=2 l=0.9 ad=1.2 as=1.2 pd=5.2 ps=5.2
XP3 g3 n3 n4 n4 sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 ad=1.8 as=1.8 pd=7.2 ps=7.2
XN3 g3 n3 n2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=0.5 ad=0.9 as=0.9 pd=4.2 ps=4.2
XC3A m3 PHI1 sky130_fd_pr__cap_mim_m3_1 w=86 l=86
XC3B n3 m3 sky130_fd_pr__cap_mim_m3_2 w=86 l=86

* stage 4 (PHI2)
XS4 n4 g4 n3 VSS sky130_fd_pr__nfet_05v0_nvt w=2 l=0.9 ad=1.2 as=1.2 pd=5.2 ps=5.2
XP4 g4 n4 n5 n5 sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 ad=1.8 as=1.8 pd=7.2 ps=7.2
XN4 g4 n4 n3 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=0.5 ad=0.9 as=0.9 pd=4.2 ps=4.2
XC4A m4 PHI2 sky130_fd_pr__cap_mim_m3_1 w=86 l=86
XC4B n4 m4 sky130_fd_pr__cap_mim_m3_2 w=86 l=86

* stage 5 (PHI1)
* A native here could only be driven to VOUT, one swing above n5, and at ss_cold its
* threshold with the body 7 V down takes most of that swing, so the pump locks up. The
* PMOS is driven over 2 VCLK instead, from an inverter between n5 and n3 on n4. Its n-well
* sits on n5, the higher side whenever it is off.
* 8/0.5 with 2 VCLK of drive is under 1 kOhm, like the inner natives.
XS5 n5 g5 n4 n5 sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=4.8 as=4.8 pd=17.2 ps=17.2
XP5 g5 n4 n5 n5 sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 ad=1.8 as=1.8 pd=7.2 ps=7.2
XN5 g5 n4 n3 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=0.5 ad=0.9 as=0.9 pd=4.2 ps=4.2
XC5A m5 PHI1 sky130_fd_pr__cap_mim_m3_1 w=86 l=86
XC5B n5 m5 sky130_fd_pr__cap_mim_m3_2 w=86 l=86

* output transfer
* A self-gated native here stalls the pump near 6 V open loop at ss_hot, since it loses
* about 1 V of threshold with its body 6 V down. The PMOS loses none and keeps n5 within a
* few hundred mV of VOUT. Its n-well sits on VOUT.
* 30/0.5 with about 2 VCLK of gate drive is well under the resistance of a stage switch.
XMO VOUT go n5 VOUT sky130_fd_pr__pfet_g5v0d10v5 w=30 l=0.5 ad=18 as=18 pd=61.2 ps=61.2
XPO go n5 VOUT VOUT sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 ad=1.8 as=1.8 pd=7.2 ps=7.2
XNO go n5 n4 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=0.5 ad=0.9 as=0.9 pd=4.2 ps=4.2

* estimated bottom-plate capacitance, 3% of each lower MIM
Cbp1 PHI1 VSS 0.22p
Cbp2 PHI2 VSS 0.44p
Cbp3 PHI1 VSS 0.44p
Cbp4 PHI2 VSS 0.44p
Cbp5 PHI1 VSS 0.44p

* estimated wire loads
Cw_n0 n0 VSS 20f
Cw_n1 n1 VSS 40f
Cw_n2 n2 VSS 40f
Cw_n3 n3 VSS 40f
Cw_n4 n4 VSS 40f
Cw_n5 n5 VSS 40f
Cw_g1 g1 VSS 5f
Cw_g2 g2 VSS 5f
Cw_g3 g3 VSS 5f
Cw_g4 g4 VSS 5f
Cw_g5 g5 VSS 5f
Cw_go go VSS 5f
Cw_vout VOUT VSS 30f
Cw_phi1 PHI1 VSS 100f
Cw_phi2 PHI2 VSS 100f
Cw_enb ENB VSS 10f

.ends lakhv_pump
