* Lakhv level reference: a 45-unit poly string from VREF and a 16-way switch tree onto REF

* VDDL to VDD level shifter, as in the comparator, OUT follows IN and OUTB is its complement
* The PMOS of the input inverter is 6 um for the same reason: VDDL less a 5 V threshold at ss and -40 C.
.subckt lakhv_level_shift IN OUT OUTB VDD VDDL VSS
XPI INB IN VDDL VDDL sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.5 ad=3.6 as=3.6 pd=13.2 ps=13.2
XNI INB IN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.25 as=0.25 pd=2.04 ps=2.04
XNA OUTB IN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
XNB OUT INB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
XPA OUTB OUT VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.25 as=0.25 pd=2.04 ps=2.04
XPB OUT OUTB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.25 as=0.25 pd=2.04 ps=2.04
* estimated wire loads
Cw_inb INB VSS 1f
Cw_out OUT VSS 2f
Cw_outb OUTB VSS 2f
.ends lakhv_level_shift

.subckt lakhv_level VREF SEL0 SEL1 SEL2 SEL3 REF VDD VDDL VSS

* Resistor string
* 45 units of 0.69 x 55.5, about 26.7 kohm each and 1.2 Mohm in all, so 0.84 to 1.19 uA from VREF.
* That drops 0.5 mV in the 500 ohm source of the bench, less than a tenth of a step.
* At 0.69 um the kit gives a unit 0.33% of mismatch, which is 0.28 mV rms at a tap.
* Node Rk is k units above VSS, and tap k of the code is R(30+k), so R45 is VREF itself.
XRDB VSS VSS VSS sky130_fd_pr__res_high_po w=0.69 l=55.5
XR1 VSS R1 VSS sky130_fd_pr__res_high_po w=0.69 l=55.5
XR2 R1 R2 VSS sky130_fd_pr__res_high_po w=0.69 l=55.5
XR3 R2 R3 VSS sky130_fd_pr__res_high_po w=0.69 l=55.5
XR4 R3 R4 VSS sky130_fd_pr__res_high_po w=0.69 l=55.5
XR5 R4 R5 VSS sky130_fd_pr__res_high_po w=0.69 l=55.5
XR6 R5 R6 VSS sky130_fd_pr__res_high_po w=0.69 l=55.5
XR7 R6 R7 VSS sky130_fd_pr__res_high_po w=0.69 l=55.5
XR8 R7 R8 VSS sky130_fd_pr__res_high_po w=0.69 l=55.5
XR9 R8 R9 VSS sky130_fd_pr__res_high_po w=0.69 l=55.5
XR10 R9 R10 VSS sky130_fd_pr__res_high_po w=0.69 l=55.5
XR11 R10 R11 VSS sky130_fd_pr__res_high_po w=0.69 l=55.5
XR12 R11 R12 VSS sky130_fd_pr__res_high_po w=0.69 l=55.5
XR13 R12 R13 VSS sky130_fd_pr__res_high_po w=0.69 l=55.5
XR14 R13 R14 VSS sky130_fd_pr__res_high_po w=0.69 l=55.5
XR15 R14 R15 VSS sky130_fd_pr__res_high_po w=0.69 l=55.5
XR16 R15 R16 VSS sky130_fd_pr__res_high_po w=0.69 l=55.5
XR17 R16 R17 VSS sky130_fd_pr__res_high_po w=0.69 l=55.5
XR18 R17 R18 VSS sky130_fd_pr__res_high_po w=0.69 l=55.5
XR19 R18 R19 VSS sky130_fd_pr__res_high_po w=0.69 l=55.5
XR20 R19 R20 VSS sky130_fd_pr__res_high_po w=0.69 l=55.5
XR21 R20 R21 VSS sky130_fd_pr__res_high_po w=0.69 l=55.5
XR22 R21 R22 VSS sky130_fd_pr__res_high_po w=0.69 l=55.5
XR23 R22 R23 VSS sky130_fd_pr__res_high_po w=0.69 l=55.5
XR24 R23 R24 VSS sky130_fd_pr__res_high_po w=0.69 l=55.5
XR25 R24 R25 VSS sky130_fd_pr__res_high_po w=0.69 l=55.5
XR26 R25 R26 VSS sky130_fd_pr__res_high_po w=0.69 l=55.5
XR27 R26 R27 VSS sky130_fd_pr__res_high_po w=0.69 l=55.5
XR28 R27 R28 VSS sky130_fd_pr__res_high_po w=0.69 l=55.5
XR29 R28 R29 VSS sky130_fd_pr__res_high_po w=0.69 l=55.5
XR30 R29 R30 VSS sky130_fd_pr__res_high_po w=0.69 l=55.5
XR31 R30 R31 VSS sky130_fd_pr__res_high_po w=0.69 l=55.5
XR32 R31 R32 VSS sky130_fd_pr__res_high_po w=0.69 l=55.5
XR33 R32 R33 VSS sky130_fd_pr__res_high_po w=0.69 l=55.5
XR34 R33 R34 VSS sky130_fd_pr__res_high_po w=0.69 l=55.5
XR35 R34 R35 VSS sky130_fd_pr__res_high_po w=0.69 l=55.5
XR36 R35 R36 VSS sky130_fd_pr__res_high_po w=0.69 l=55.5
XR37 R36 R37 VSS sky130_fd_pr__res_high_po w=0.69 l=55.5
XR38 R37 R38 VSS sky130_fd_pr__res_high_po w=0.69 l=55.5
XR39 R38 R39 VSS sky130_fd_pr__res_high_po w=0.69 l=55.5
XR40 R39 R40 VSS sky130_fd_pr__res_high_po w=0.69 l=55.5
XR41 R40 R41 VSS sky130_fd_pr__res_high_po w=0.69 l=55.5
XR42 R41 R42 VSS sky130_fd_pr__res_high_po w=0.69 l=55.5
XR43 R42 R43 VSS sky130_fd_pr__res_high_po w=0.69 l=55.5
XR44 R43 R44 VSS sky130_fd_pr__res_high_po w=0.69 l=55.5
XR45 R44 VREF VSS sky130_fd_pr__res_high_po w=0.69 l=55.5
XRDT VREF VREF VSS sky130_fd_pr__res_high_po w=0.69 l=55.5

XS0 SEL0 B0 B0B VDD VDDL VSS lakhv_level_shift
XS1 SEL1 B1 B1B VDD VDDL VSS lakhv_level_shift
XS2 SEL2 B2 B2B VDD VDDL VSS lakhv_level_shift
XS3 SEL3 B3 B3B VDD VDDL VSS lakhv_level_shift

* Switch tree, SEL0 nearest the string and SEL3 at REF
* Natives, because a gate at VDD (2.7 V at least) leaves them 1.5 V of drive at 1.2 V and
* an off gate at 0 V holds them 0.8 V or more below their source. Twice as wide, they moved the
* settling at ss_hot by 2%, so the string sets it and the switches stay small for less charge on REF.
XM0_0 R30 B0B T1_0 VSS sky130_fd_pr__nfet_05v0_nvt w=1 l=0.9 ad=0.6 as=0.6 pd=3.2 ps=3.2
XM0_1 R31 B0 T1_0 VSS sky130_fd_pr__nfet_05v0_nvt w=1 l=0.9 ad=0.6 as=0.6 pd=3.2 ps=3.2
XM0_2 R32 B0B T1_1 VSS sky130_fd_pr__nfet_05v0_nvt w=1 l=0.9 ad=0.6 as=0.6 pd=3.2 ps=3.2
XM0_3 R33 B0 T1_1 VSS sky130_fd_pr__nfet_05v0_nvt w=1 l=0.9 ad=0.6 as=0.6 pd=3.2 ps=3.2
XM0_4 R34 B0B T1_2 VSS sky130_fd_pr__nfet_05v0_nvt w=1 l=0.9 ad=0.6 as=0.6 pd=3.2 ps=3.2
XM0_5 R35 B0 T1_2 VSS sky130_fd_pr__nfet_05v0_nvt w=1 l=0.9 ad=0.6 as=0.6 pd=3.2 ps=3.2
XM0_6 R36 B0B T1_3 VSS sky130_fd_pr__nfet_05v0_nvt w=1 l=0.9 ad=0.6 as=0.6 pd=3.2 ps=3.2
XM0_7 R37 B0 T1_3 VSS sky130_fd_pr__nfet_05v0_nvt w=1 l=0.9 ad=0.6 as=0.6 pd=3.2 ps=3.2
XM0_8 R38 B0B T1_4 VSS sky130_fd_pr__nfet_05v0_nvt w=1 l=0.9 ad=0.6 as=0.6 pd=3.2 ps=3.2
XM0_9 R39 B0 T1_4 VSS sky130_fd_pr__nfet_05v0_nvt w=1 l=0.9 ad=0.6 as=0.6 pd=3.2 ps=3.2
XM0_10 R40 B0B T1_5 VSS sky130_fd_pr__nfet_05v0_nvt w=1 l=0.9 ad=0.6 as=0.6 pd=3.2 ps=3.2
XM0_11 R41 B0 T1_5 VSS sky130_fd_pr__nfet_05v0_nvt w=1 l=0.9 ad=0.6 as=0.6 pd=3.2 ps=3.2
XM0_12 R42 B0B T1_6 VSS sky130_fd_pr__nfet_05v0_nvt w=1 l=0.9 ad=0.6 as=0.6 pd=3.2 ps=3.2
XM0_13 R43 B0 T1_6 VSS sky130_fd_pr__nfet_05v0_nvt w=1 l=0.9 ad=0.6 as=0.6 pd=3.2 ps=3.2
XM0_14 R44 B0B T1_7 VSS sky130_fd_pr__nfet_05v0_nvt w=1 l=0.9 ad=0.6 as=0.6 pd=3.2 ps=3.2
XM0_15 VREF B0 T1_7 VSS sky130_fd_pr__nfet_05v0_nvt w=1 l=0.9 ad=0.6 as=0.6 pd=3.2 ps=3.2
XM1_0 T1_0 B1B T2_0 VSS sky130_fd_pr__nfet_05v0_nvt w=1 l=0.9 ad=0.6 as=0.6 pd=3.2 ps=3.2
XM1_1 T1_1 B1 T2_0 VSS sky130_fd_pr__nfet_05v0_nvt w=1 l=0.9 ad=0.6 as=0.6 pd=3.2 ps=3.2
XM1_2 T1_2 B1B T2_1 VSS sky130_fd_pr__nfet_05v0_nvt w=1 l=0.9 ad=0.6 as=0.6 pd=3.2 ps=3.2
XM1_3 T1_3 B1 T2_1 VSS sky130_fd_pr__nfet_05v0_nvt w=1 l=0.9 ad=0.6 as=0.6 pd=3.2 ps=3.2
XM1_4 T1_4 B1B T2_2 VSS sky130_fd_pr__nfet_05v0_nvt w=1 l=0.9 ad=0.6 as=0.6 pd=3.2 ps=3.2
XM1_5 T1_5 B1 T2_2 VSS sky130_fd_pr__nfet_05v0_nvt w=1 l=0.9 ad=0.6 as=0.6 pd=3.2 ps=3.2
XM1_6 T1_6 B1B T2_3 VSS sky130_fd_pr__nfet_05v0_nvt w=1 l=0.9 ad=0.6 as=0.6 pd=3.2 ps=3.2
XM1_7 T1_7 B1 T2_3 VSS sky130_fd_pr__nfet_05v0_nvt w=1 l=0.9 ad=0.6 as=0.6 pd=3.2 ps=3.2
XM2_0 T2_0 B2B T3_0 VSS sky130_fd_pr__nfet_05v0_nvt w=1 l=0.9 ad=0.6 as=0.6 pd=3.2 ps=3.2
XM2_1 T2_1 B2 T3_0 VSS sky130_fd_pr__nfet_05v0_nvt w=1 l=0.9 ad=0.6 as=0.6 pd=3.2 ps=3.2
XM2_2 T2_2 B2B T3_1 VSS sky130_fd_pr__nfet_05v0_nvt w=1 l=0.9 ad=0.6 as=0.6 pd=3.2 ps=3.2
XM2_3 T2_3 B2 T3_1 VSS sky130_fd_pr__nfet_05v0_nvt w=1 l=0.9 ad=0.6 as=0.6 pd=3.2 ps=3.2
XM3_0 T3_0 B3B REF VSS sky130_fd_pr__nfet_05v0_nvt w=1 l=0.9 ad=0.6 as=0.6 pd=3.2 ps=3.2
XM3_1 T3_1 B3 REF VSS sky130_fd_pr__nfet_05v0_nvt w=1 l=0.9 ad=0.6 as=0.6 pd=3.2 ps=3.2

* Filter
* About 1 pF, so that the full 0.4 V jump to tap 0 is within 1 mV in 2.8 us at ss_hot, inside the
* controller's 3.2 us blank after a new code. At 2 pF it took 5.3 us there. .noise gives 40 to 65 uV
* at REF over the corners (an estimate, since the comparator samples it), about 0.5 mV at VOUT.
XCF REF VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* estimated wire loads
Cw_ref REF VSS 10f
Cw_t1_0 T1_0 VSS 2f
Cw_t1_1 T1_1 VSS 2f
Cw_t1_2 T1_2 VSS 2f
Cw_t1_3 T1_3 VSS 2f
Cw_t1_4 T1_4 VSS 2f
Cw_t1_5 T1_5 VSS 2f
Cw_t1_6 T1_6 VSS 2f
Cw_t1_7 T1_7 VSS 2f
Cw_t2_0 T2_0 VSS 2f
Cw_t2_1 T2_1 VSS 2f
Cw_t2_2 T2_2 VSS 2f
Cw_t2_3 T2_3 VSS 2f
Cw_t3_0 T3_0 VSS 2f
Cw_t3_1 T3_1 VSS 2f
.ends lakhv_level
