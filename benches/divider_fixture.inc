* Divider with the comparator on TAP, from 0 V: sources and instances shared by the divider decks

* Supplies from 0 V
Vdd vdd 0 pwl(0 0 1u {vdd})
Vddl vddl 0 pwl(0 0 1u {vddl})

* Trim pins tied to VDD or VSS, bit b of code
Vtrim0 trim0 0 pwl(0 0 1u {vdd*(code-2*floor(code/2))})
Vtrim1 trim1 0 pwl(0 0 1u {vdd*(floor(code/2)-2*floor(code/4))})
Vtrim2 trim2 0 pwl(0 0 1u {vdd*(floor(code/4)-2*floor(code/8))})
Vtrim3 trim3 0 pwl(0 0 1u {vdd*(floor(code/8)-2*floor(code/16))})
Rtrim0 trim0 rtrim0 100
Rtrim1 trim1 rtrim1 100
Rtrim2 trim2 rtrim2 100
Rtrim3 trim3 rtrim3 100

* RST from the logic, released at t_release
Vrst rst_drive 0 pwl(0 0 1u {vddl} {t_release} {vddl} {t_release+1n} 0)
Rrst rst_drive rst 1k

* Output from 1 us after release: 1 V/us up to vout_slow, then 2 mV per clock period up to
* vout_final, which is slow enough to read the trip from CMP, then held
Vout vout_drive 0 pwl(0 0 {t_release+1u} 0 {t_release+1u+vout_slow*1u} {vout_slow}
+ {t_release+1u+vout_slow*1u+60u} {vout_final})
Rout vout_drive vout 10k

* discharge off
Rdis dis 0 1k

Xdut vout tap ref rst dis rtrim0 rtrim1 rtrim2 rtrim3 vdd vddl 0 lakhv_divider

* comparator on TAP, comparing with REF at mid trim code with INP on TAP
Vref vref_drive 0 pwl(0 0 1u 1.2)
Rref vref_drive vref 1k
Vclk clk_drive 0 pulse(0 {vddl} 1u 1n 1n 99n 200n)
Rclk clk_drive clk 1k
Vlow low 0 0
Vhigh high_drive 0 pwl(0 0 1u {vddl})
Rhigh high_drive high 1k
Xcomp tap vref ref low low low low low high clk en cmp vdd vddl 0 lakhv_comp

* REF as the level string gives it at its worst tap: 270 kOhm and the 2 pF MIM filter
Vlevel ref_drive 0 pwl(0 0 1u {ref})
Rlevel ref_drive ref 270k
Xcref ref 0 sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5

* top-level wire on TAP, the clock driver on EN and the controller on CMP
Cw_tap tap 0 10f
Cen en 0 20f
Ccmp cmp 0 20f
