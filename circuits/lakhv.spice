* Lakhv top level: the blocks wired, nothing else

.subckt lakhv VDD VDDL VSS CLK RSTN VREF RTRIM0 RTRIM1 RTRIM2 RTRIM3 LEVEL0 LEVEL1 LEVEL2 LEVEL3
+ VOUT READY

* start-up controller, 1.8 V logic
Xctrl CLK RSTN CMP LEVEL0 LEVEL1 LEVEL2 LEVEL3 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 CAL RST PEN READY
+ SEL0 SEL1 SEL2 SEL3 DIS VDDL VSS lakhv_ctrl

* level string and tap select
Xlevel VREF SEL0 SEL1 SEL2 SEL3 REF VDD VDDL VSS lakhv_level

* comparator with its offset trim
Xcomp TAP VREF REF CAL TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 CLK EN CMP VDD VDDL VSS lakhv_comp

* clock driver and pump
Xclkdrv CLK EN PEN VREF PHI1 PHI2 ENB VDD VDDL VSS lakhv_clkdrv
Xpump PHI1 PHI2 ENB VOUT VDD VSS lakhv_pump

* capacitive divider and output discharge
Xdivider VOUT TAP REF RST DIS RTRIM0 RTRIM1 RTRIM2 RTRIM3 VDD VDDL VSS lakhv_divider

* estimated wire loads between the blocks
Cw_tap TAP VSS 10f
Cw_en EN VSS 20f
Cw_cmp CMP VSS 20f
Cw_trim0 TRIM0 VSS 15f
Cw_trim1 TRIM1 VSS 15f
Cw_trim2 TRIM2 VSS 15f
Cw_trim3 TRIM3 VSS 15f
Cw_trim4 TRIM4 VSS 15f
Cw_cal CAL VSS 15f
Cw_rst RST VSS 20f
Cw_pen PEN VSS 20f
Cw_phi1 PHI1 VSS 100f
Cw_phi2 PHI2 VSS 100f
Cw_enb ENB VSS 20f
Cw_vout VOUT VSS 50f

* REF runs from the level block to the comparator and on to the divider's T switch
Cw_ref REF VSS 30f
Cw_sel0 SEL0 VSS 15f
Cw_sel1 SEL1 VSS 15f
Cw_sel2 SEL2 VSS 15f
Cw_sel3 SEL3 VSS 15f
Cw_dis DIS VSS 20f
Cw_level0 LEVEL0 VSS 15f
Cw_level1 LEVEL1 VSS 15f
Cw_level2 LEVEL2 VSS 15f
Cw_level3 LEVEL3 VSS 15f

.ends lakhv
