Design failures
===============

Each failure met while designing Lakhv, with its cause and the fix. The bench
that showed it is named so that it can be repeated. Every figure here is from
runs of ``signoff sim`` on the block benches named, on the schematic unless it
says extracted.

Clock driver and pump
---------------------

Open loop stalled at 6.2 V (pump_open, ss_hot)
   The first cut had a 5 ns non-overlap gap and 10/0.9 switches. While both
   phases are low, each switch's control inverter conducts through both of
   its devices, the switch gate sits mid-rail and the switch leaks backwards.
   The gap is now about 1 ns and the switches are 2/0.9.

448 uA from VDD at ss_hot (pump_load)
   An internal net ``pen`` was the port ``PEN``, because SPICE names are not
   case sensitive, so the level shifter's output fought the bench's PEN
   source. The net is now ``penh``.

Self-gated output transfer (pump_open, ss_hot)
   Open loop reached 9.48 V with the top node at VOUT + 1.36 V, so a pump
   sized up to the 9.8 V budget would put the top node near 11.2 V, over the
   11 V junction limit. With a native stage 5 as well the pump stalled at
   6.17 V. The output is now a PMOS gated by an inverter between VOUT and n4
   (10.31 V open loop, top node 10.66 V).

Stage 5 locked up at ss_cold (pump_load)
   A native stage-5 switch had only VOUT on its gate, one swing above n5, and
   the pump delivered -0.07 uA into 8.0 V. Stage 5 is now a PMOS driven over
   2 VCLK (23.9 uA at ss_cold).

False 10.2 V gate stress figure (pump_load)
   A measure named ``vout`` created a vector that shadowed the node in
   ``v(vout)``. Measures are named apart from nodes, and the stress figures
   now come from ``benches/stress.py``.

Non-overlap of 0.15 ns (clkdrv)
   The pull-downs were too weak for the 21 pF phase load. 150/0.5 pull-downs
   and a four-inverter feedback at L = 1 give 0.74 to 1.88 ns.

VCLK budget moved from 2.4 V to 1.9 V
   With switches that lose no threshold, the open-circuit voltage is close to
   VDD + 5 VCLK, 14.7 V at VCLK = 2.4 V. The open-loop window and the 11 V
   junction limit cap it near 12 V, so VCLK is made as 2 VREF less one native
   Vgs, 1.8 to 1.9 V, which also can never pass 2 VREF.

Backflow at the end of every burst (hvgen, tt)
   Skipped cycles left both phases low, so every switch leaked backwards from
   the first idle edge on. VOUT fell by about 0.15 V at the end of each burst
   and the ripple at tt was 0.34 V against 0.4 V. A skipped cycle now keeps
   PHI2 high and PHI1 low, the state that ends a running cycle, so the pump
   sees no edge while idle.

Stage-5 PMOS conducting through its well (pump_load, ss_hot)
   With XS5's n-well on n5, n4 started every transfer about 1.3 V above the
   well, and 6.6 uA of the 33.1 uA delivered into 8.0 V flowed from the p+
   source into the well (a 0 V source in the body lead). In silicon that
   junction is the emitter of a substrate PNP, so the current would not reach
   VOUT. We made four attempts, each a pump_load run with the forward bias of
   every pump PMOS printed (ss_hot for the first three).

   1. A cross-coupled pair switching each of the wells of XS5 and XMO to the
      higher end. The body current fell to under 1 nA, but the pairs hand over
      only once the two ends differ by a threshold, so the forward bias
      stayed at 0.46 V (XS5) and 0.53 V (XMO). The stage inverters' PMOS
      drains also rose 0.7 V above their wells in regulation, because the
      0.5 ns falling phase edge left each switch gate behind.
   2. A 50 fF MIM from each switch gate g<k> to n<k+1>, so that the gate
      falls with its inverter's rails, 4/0.5 well switches and a 200 fF MIM
      holding XMO's well. In regulation the inverters stayed under 0.25 V
      and XS5 under 0.26 V, at 7% less drive (128 fF caps cost 15%). XMO's
      well, still switched back to VOUT on every cycle, let n5 rise 0.5 V
      above it.
   3. XMO's well holds the peak of n5 on the MIM, with one switch that only
      acts while VOUT is far below n5 (as built). Switched wells on the
      inverter PMOS between their two rails were tried as well and moved the
      start-up peak to the new switches, so they were left out.

   After the third attempt every p+ junction of the schematic pump stayed
   under 0.27 V while VOUT was held at 8.0 V, and the extracted pump reached
   0.39 to 0.48 V there (XP1, and XMO at ss_hot). During the start-up the stage
   profile still falls along the chain, so n<k-1> stands above n<k+1>, and
   each inverter's NMOS drove its switch gate up to n<k-1>, forward over the
   inverter's PMOS well. The BSIM4 junction currents of the schematic pump
   (pump_load with ``--at well_probes=1``) put 32.4 pC into the wells up to
   30 us at ss_hot, 13.6 pC at ff_cold and 5.1 pC at ss_cold.

   4. A 4/0.9 native in series with every inverter's NMOS, gated by that
      inverter's well. On stage 1 the native's source is VDD, so its body
      effect left g1 a few hundred mV above VDD, where the native switch XS1
      leaked back and the drive at ss_hot fell by 8%. XS1 is now a 2/0.5
      normal-threshold device, which stays off there and with about 2 VCLK on
      its gate keeps the drive within 1% (34.8 against 35.0 uA, schematic).
      XP5 moved into XS5's well and XPO into XMO's, since coupling lifted g5
      and go up to 0.64 V and 1.08 V over their old wells, and XWO grew from
      4/0.5 to 12/0.5, and XCB1 from 5 x 5 to 7 x 7. In pump_load the charge
      into the wells up to 30 us fell to 0.11 pC at ss_hot and under
      0.001 pC at tt, ss_cold and ff_cold (schematic), but the same pump
      locked or crept in the cold start after a reset (next note but one), so
      XA4 was dropped and XAO is gated by w5 instead of VOUT. As built, the
      charge into the wells up to 30 us is 25.1 pC at tt, 13.8 pC at ss_hot,
      0.80 pC at ss_cold and 23.0 pC at ff_cold (pump_load with
      ``--at well_probes=1``, schematic), against 32.4, 5.1 and 13.6 pC at
      ss_hot, ss_cold and ff_cold before the fourth attempt. The extracted
      drive into 8.0 V is 32.6 uA at ss_hot and 34.8 uA at ff_cold
      (33.7 and 34.5 uA before), and the extracted open loop at ss_hot
      9.86 V (9.97 V before). The start-up is slower at tt: the whole
      generator rises in 17.3 us against 14.6 us before, with a slow stretch
      from about 1 to 4 V, and in 12.5 to 25.9 us at the other corners
      (hvgen, CI runs of 12864da and 596f5d5).

   As built, the forward bias over the whole pump_load run is 0.82 V at
   ss_hot and 1.10 V at ff_cold (extracted), set by the start-up, and
   0.48 V (ff_cold) and 0.58 V (ss_hot) with the output held at 8.0 V
   (30 to 40 us, n5 over wo, extracted; 0.39 to 0.48 V before the fourth
   attempt), so the rows stay unmet and are listed in ``signoff/pending``. XMO's and XWO's p+ on n5 is the largest:
   during the start-up XWO, gated by VOUT, carries wo down with n5 on every
   cycle, and on each 0.3 ns rising edge of PHI1 the 200 fF that holds wo
   lags n5 by up to 0.77 V (schematic, ff_cold, with XAO then gated by
   VOUT) for under a nanosecond. A well held
   through a switch gated by go, with XPO pulling go up to that well,
   stopped the output transfer altogether (-0.1 uA into 8.0 V, n5 at
   12.3 V, ff_cold, schematic) and was dropped. The extracted junction
   charge cannot be read (next note but two), so the charge figures are the
   schematic's.

Pump locked up by a series native (pump_load, ff_cold, extracted)
   With XA5, the series native under stage 5's inverter, gated by n5, the
   extracted pump delivered 17.1 uA into 8.0 V at ff_cold and 31.3 uA at
   8.4 V later in the same run. With n5 held near VOUT, n5 - n3 fell to
   0.45 V in stage 5's transfer phase, under the native's threshold with its
   body 6 V down, so g5 stayed 1 V above n3, XS5 passed little and n5 stayed
   low. XA5 now takes its gate from w5, which follows n4 in that phase, and
   the same run gives 34.8 uA (34.5 uA before the series natives).

Pump locked at a cold start after a reset (rereset, -40 C, extracted)
   With a series native under every inverter, VOUT stood at 3.84 V
   (ss_cold) and 2.09 V (ff_cold) 31 us after release, against 7.9 V, and the
   schematic pump locked near 1.3 V at both cold corners and crept to 4.6 V
   at tt. pump_load had not shown it: there the output is held from a ramp.
   From a reset with every node at 0 V, XAO, gated by VOUT, was cut off while
   VOUT stood below n4, so go was not pulled down, XMO passed little, n5 stayed
   low, and stages 3 to 5 settled with 0.6 to 1.1 V of gate drive each
   (schematic, ff_cold). XA4,
   gated by n5, which the output transfer holds near VOUT, was cut off the
   same way and left XS4 half on (VOUT 2.85 V 15.6 us after release at tt).
   XAO now takes its gate from w5, the higher of n4 and n5, and XA4 is left
   out (XA4 gated by w5 started as fast and moved as much well charge, both
   with XAO gated by wo, schematic). XAO
   gated by wo started as well but loaded XPO's well: with the output held
   at 8.0 V, n5 rose 0.54 V over wo at ff_cold against 0.48 V gated by w5
   (pump_load, extracted). In the rereset bench VOUT is within 2% of 8.0 V
   12.5 to 17.3 us after release at tt, ss_cold and ff_cold (schematic), and
   rereset_held is met at every corner extracted (7.991 to 8.014 V). A native XS1 in the same start-up, without the series
   natives, took 32.3 us to 98% at ff_cold and left VOUT at 6.3 V at
   ss_cold, so XS1 keeps its normal threshold.

Junction currents of the extracted pump (pump_load, extracted)
   Magic renumbers the extracted devices, so ``@m.xpump.xp1...[ibd]`` does not
   exist there, and ngspice's ``meas ... integ`` of the missing vector printed
   0 with ``from=nan`` instead of failing. pump_load reads the well charge only
   on the schematic, behind the parameter ``well_probes``, and a run with it
   on the extracted pump fails.

Extracted open loop 9.77 V (pump_open, ss_hot, extracted)
   The bootstrap capacitors cost about 0.3 V of open loop and the drawn pump
   another 0.27 V, which left 0.27 V above the 9.5 V row and below the 9.8 V
   budget. The flying capacitors grew from 86 to 94 um a side, which gives
   9.97 V extracted with the top node at 10.39 V.

Contact pitch in the first drawing (drc)
   The mcon rows were drawn at the licon pitch of 0.34 um, under the 0.19 um
   mcon spacing, which gave 552 KLayout and 1104 Magic markers. Both contact
   rows are drawn at a 0.36 um pitch.

Stage nodes left charged by a reset (rereset, extracted)
   With RSTN low for 2 us during the hold, the divider empties VOUT but the
   pump kept its charge, since its header is off and nothing else drained the
   stage nodes. At the next release at tt, n2 and n3 stood at 5.0 V, n4 at
   3.0 V and n5 at 1.5 V, and the first cycles put 5.46 V between n3 and n4,
   across XS4 and the gates beside it (3.43 V after a cold start). Each stage
   node now has a stack of two 0.42/1 devices to VSS, the lower gated by ENB
   and the upper by VDD. In an open-loop run held for 8 us with a 1/0.5
   discharge on VOUT (tt, schematic) every node was under 25 mV after 2 us,
   and n5 - VOUT stayed within -1.9 and +1.8 V while both fell. The bench's
   rows hold every node under 0.1 V at release, and the largest step after
   the second release is 3.25 to 3.42 V at the four corners (extracted).

A 2 us reset hid the fault (rereset, tt, extracted)
   The first version of the bench released the pump 2 us after the reset.
   n1 to n3 were then still high and the largest step between stages was
   5.16 V. The controller holds RST and PEN through two synchroniser edges
   and 44 cycles of settle, search and connect after RSTN returns, 11.2 us in
   all, and with that hold the bench shows 5.46 V. The step was also first
   read as n(k+1) - n(k), which missed it, because the reset leaves n3 above
   n4. The bench now reads its magnitude.

First rise too short at -40 C (rereset, ss_cold and ff_cold, extracted)
   The reset came 16.8 us after the first release, and VOUT had reached only
   3.8 V at ss_cold and 5.5 V at ff_cold, where the cold start is slowest.
   The reset now comes 32.7 us after release, and the row rereset_held checks
   that VOUT stands at 8.0 V before it.

Comparator
----------

Hysteresis of about 2 mV (trim)
   The hold latch's NAND gates sat directly on the regenerative latch, and
   their input capacitance depended on the held state. The latch now drives
   equal inverters and a NOR latch, which leaves under 0.05 mV.

25 mV imbalance at code 16 (trim)
   Each trim bit was one device of width 1 to 16 um, and the widths fell in
   different model bins. Every unit is now its own 1 x 16 instance.

Bias at twice its current (bias_start)
   The start-up pull-down was too weak, so the start-up device kept pulling
   the bias node and the bias settled at 1.9 uA. It was widened to W = 10,
   L = 1.

L = 40 um pull-up refused
   The model's length bins end at 20 um. Two L = 20 devices are placed in
   series.

First trim step 2.6 mV and 1.7 times wider over temperature (trim)
   A plain mirror made the step follow the bias, not the pair's gm. The trim
   unit current now follows VREF over a resistor while the pair's gm follows
   the bias resistor, and the step is 0.94 to 1.06 mV over the corners.

TAP loaded with 133 fF
   The gate-drain capacitance of a 40/2 input pair was multiplied by the
   first-stage gain. A 20/2 pair brings the load to 71 to 75 fF.

Trim step 1.58 mV at ss_cold (trim, mismatch)
   The one-unit LSB cell mismatched. Longer units and a smaller nominal step
   bring the worst step over 30 samples to 1.34 mV.

2.2 mV residual at ff_cold, sample 11 (trim)
   Decisions near the trip point scattered by up to 2 mV with trapezoidal
   integration. The trim deck runs with ``method=gear``, which matches a
   ``reltol=1e-4`` run at half its CPU time.

Trim bench at 20 CPU seconds a sample
   The plan allows 15. Default tolerances, one neighbouring code for the LSB
   and 0.1 mV resolution bring it to about 11 s.

Trim step spread of 14% at ss_cold (trim, mismatch)
   Over 30 samples the step had a mean of 1.00 mV and a sigma of 0.14 mV at
   ss_cold, so its mean plus 4.5 sigma was 1.62 mV, and a longer mismatch run
   would find steps over 1.5 mV. Most of the spread sits at the major carries
   (15 to 16 moves 31 units), and 0.03 mV of it was the search's own
   quantisation at 0.1 mV resolution. The units are now 2 x 16 um against a
   2 x 90 um reference, so each draws half the mismatch and the step is about
   0.87 mV, and the trip point search resolves 0.02 mV. Mean plus 4.5 sigma is
   now 1.14 to 1.31 mV at the four corners. The trim range shrank to about
   13 mV either side.

1.8 V buffer at 2.2 V (hvgen, ff_cold)
   The 3.6 V edge of ABOVE coupled into the lightly loaded CMPB node and
   pulled it to -0.26 V, which put 2.19 to 2.21 V across the 1.8 V CMP
   buffer. With that mended, every switching node on VDDL still overshoots
   VDDL by 10 to 25 mV at its edges, and at ff_cold VDDL is already 1.95 V.
   Every device of ours on VDDL (the level shifters' input inverters, the CMP
   buffer and the divider's RST inverter) is now a 5 V device. Delays still
   pass at ss_cold, where VDDL is 1.6 V.

Hold latch node 0.38 V over VDD (hvgen, ff_cold)
   The node between the NOR latch's series pull-ups floated above VDD while
   both inputs were high, forward-biasing its p+ junctions. The latch is now
   a pair of weak cross-coupled keepers with NMOS set and clear pull-downs.

CAL hundreds of ns late at ss, -40 C, 3.6 V (comp_delay, crossing)
   The 5 V input inverters of the level shifters, 1.5 um wide on a 1.6 V
   VDDL, could not pass CAL into the VDD domain in time, so the first
   decisions after calibration were lost (403 ns against 80 ns). Their PMOS
   is now 6 um wide (3.1 ns), and the case is the row
   ``comp_decision_delay_high_supply``.

Divider
-------

TAP leakage at 125 C (divider, ss_hot)
   With minimum-length switches the hold drift was -16.4 mV at VOUT against
   the 10 mV budget, because each off 5 V NMOS leaks 57 pA. The trim switches
   are now L = 4, leaving about 8 pA, mostly drain junction.

Reset injection against leakage (divider, ff at 125 C)
   An L = 1 reset switch still drifted -6.2 mV, and each longer length doubles
   the injected charge. The reset switch is L = 2 with a half-area dummy
   driven after it turns off. Injection went from -3 mV to +0.4 mV and the
   worst hold error from -9.2 mV to -3.7 mV.

TAP drift with the comparator on TAP (divider, ff, 2.7 V, 125 C)
   With the comparator's own input on TAP in place of an ideal 83 fF, 112 pA
   left TAP: 66 pA through the input switches' junctions (w = 2), 22 pA through
   the reset switch, 16 pA from the floating trim plates and 9 pA from the
   dummy. Minimum input switches that share the INP diffusion cut the
   comparator's part to 22 pA. The drift fell from -208 to -112 mV/ms at VOUT
   and the hold error from -10.5 to -5.4 mV. Two L = 2 reset switches in
   series were tried and taken out, because they halved the channel leakage
   but doubled the injected charge.

Trip point 40 mV low with the comparator on TAP (divider, tt)
   The comparator loads TAP less than the ideal 83 fF of the first bench, so
   the ratio rose and code 9 tripped at 7.967 V. The ratio trim is now code
   11, which puts the typical mean at 7.998 V (hvgen, tt, before the pump's
   flying capacitors grew to 94 um).

Drift of -20 mV/ms with C_top of 18 stacks (divider, ff, 2.7 V, 125 C)
   After the input junction, the dummy and the reset switch were cut, about
   37 pA still left TAP, and with C_top scaled three times (1.86 pF) the drift
   was -19.98 mV/ms against the 16 mV/ms aim. C_top is now 24 stacks and C_bot
   149, which gives -15.07 mV/ms at the crossing and -10.99 mV/ms at ss_hot
   (``gmin=1e-15``).

Off trim plates tied to TAP (divider, ff, 2.7 V, 125 C)
   Tying an off trim plate to TAP through a switch, so that it no longer
   floats, put the switch's junctions and the bit's pull-down channel straight
   on TAP. The drift went from -20.0 to -45.4 mV/ms at 18 stacks. The off plates
   float again.

Ratio 0.13266 from the first C_bot estimate (divider, tt)
   113 C_bot stacks against 18 C_top put the trip at 8.04 V, since the plates'
   edge capacitance and the wire on TAP scale differently from the stacks.
   C_bot was set from that measurement, 149 stacks against 24.

Discharge sink too weak or too strong (divider_discharge)
   At l=14 the VOUT sink gave 3.23 uA at ss_hot and 8.0 V, too little for a
   3 V fall on 42 pF in 40 us, and at l=12 it gave 20.5 uA at ff_cold and
   9.0 V. It is 0.42/13.5, for 3.37 to 17.8 uA.

Typical mean 19 mV under 8.0 V (hvgen, tt, CI)
   C_bot was set so that the divider bench's trip at tt (7.958 V at code 9)
   would sit 35 mV under the mean, as it did with the divider landed before.
   With the scaled divider and REF behind the level string the mean sits only
   23 mV above the trip, at 7.981 V. The typical ratio code is now 10, one
   unit (about 0.28%) higher: the trip moved 21 mV to 7.979 V (divider, tt)
   and the mean to 8.003 V (hvgen, tt, both with `signoff sim` on the working
   tree before the commit that made code 10 typical). The ratio rows keep
   their upper end at 0.5% over the new design value 0.13370 and their lower
   end at VREF / 9.0 V.

Controller
----------

Missed clock edges at transistor level (controller alone in ngspice)
   Fed straight from the bench's source resistance, the first netlist started
   its sequence 8 cycles late at tt. A clock buffer (clkbuf_4, by
   ``clkbufmap``) fixed tt, but the counter still skipped or repeated counts
   at ff_cold and ss_cold. Estimated wire loads on every net (1 fF and 0.5 fF
   a pin) and ``method=gear`` made it count correctly at all four corners.

``$isunknown`` of a concatenation in Icarus 13
   It reported known outputs as unknown. The testbench uses a reduction XOR
   instead.

PEN raced the clock driver's latch (release, ff, -40 C, 2.7 V, extracted pump)
   PEN left the controller on the rising edge on which the clock driver's
   latch closes, and reached the latch 0.21 ns after it closed. PEN now comes
   from a falling-edge flop (dfrtn_1) that follows RST, which leaves 100.35 ns
   of hold and 99.66 ns of setup margin there. The co-simulated twin accepted
   only rising-edge flops as outputs, and now takes dfrtn_1 too, whose output
   stage is the same as inv_1's.

Level reference too slow for the controller's blank (level_string, ss_hot)
   With a 2 pF filter on REF the 15 to 0 jump took 5.3 us to come within 1 mV,
   longer than the 16 cycles (3.2 us) for which the controller ignores the
   comparator after a new code. The string's resistance sets the time, and a
   switch tree twice as wide changed it by 2%. The filter is now about 1 pF,
   for 2.75 us at ss_hot.

Output left at 8.27 V after a lower with no load (levels --at load=0)
   The discharge was cleared at the first settled decision below the new
   level. After 9.0 to 8.0 V with no load the pump's first restart put the
   output back up by 0.30 V (its stages still held the charge of 9.0 V), and
   with nothing to draw it down VOUT stayed at 8.27 V at ss_hot and 8.20 V at
   ff_cold, outside 2%. The discharge now stays armed up to the fourth settled
   "below", and READY waits for it: the fall reaches 8.131 V (ss_hot) and
   8.074 V (ff_cold) in 27.0 and 7.3 us with no load. Each later restart adds
   one pump step of about 0.19 V at no load, so a lower with no load ends
   between the trip point and one step above it. The Icarus bench's loop now
   keeps the pump's stored charge, and the earlier controller fails it.

Whole generator
---------------

Controller stalled with trapezoidal integration (hvgen, first 20 us, tt)
   With ``bypass=1`` and the default trapezoidal method, the controller's
   counter stopped for about 10 us during the search, so the pump was released
   late. The bench uses ``method=gear`` with ``bypass=1``, which gave the same
   VOUT as gear alone to 1 mV at 20 us, in 30% less CPU time.

False drift of the regulated output with device bypass (hvgen, tt)
   A 172 us run showed the regulated mean falling by about 0.5 V/ms at VOUT,
   about 10 mV over the 20 us hold, while the divider bench with the
   comparator on TAP drifted only 15 mV/ms. The residual TAP - k VOUT grew by
   about 50 uV at every fast pump step. The divider, the comparator and an
   ideal pump in one loop reproduced it with ``bypass=1`` (+0.07 mV/us at TAP)
   and showed none without it, so the loss was the simulator skipping the
   devices on the floating TAP node, not a leak. The loss also differed
   between the transistor and the co-simulated controller, which put their
   means 4 to 7 mV apart. hvgen runs without bypass, which costs about 15%
   more CPU, and the two means are now 1.1 mV apart over the hold.

Whole-generator run too slow for CI (hvgen, ff_cold)
   At ff_cold the run had not finished after 40 minutes of wall time, the
   bench's first time-out. Most of the time goes to the controller's 740
   transistors and the sharp edges at every clock edge. With ``bypass=1`` and
   a time-out of 100 minutes the run completes, but it is still far over the
   plan's 8 CPU minutes, which stays listed in ``signoff/pending``.

Co-simulated controller lost in a checkout path with capitals (hvgen, CI)
   A clean-clone CI run in ``/tmp/lakhv-ci.J4NYN5`` gave ``mismatched
   XSPICE/co-simulator input counts: 3/0`` at every co-simulated corner:
   ngspice lowercases the strings of a ``.model`` line, so d_cosim handed
   Icarus a path that did not exist and Icarus loaded no ports. At ss_hot PEN
   never rose and the bench failed; at ss_cold ngspice waited on the
   co-simulator with no CPU used, for over an hour. The netlist now names the
   compiled gates without a folder, ``benches/hvgen_post.py`` copies them into
   the run folder, where ngspice runs, and fails on the mismatch message;
   ``rtl/netlist.py`` refuses a file name with capitals. hvgen at ss_hot in
   ``/tmp/Lakhv-Check`` then gave the same figures as the CI run of 12864da.

Controller chosen by corner (hvgen)
   A ``.if`` in a deck with the kit's header stops ngspice with undefined
   model parameters, and a deck bench cannot see its corner. hvgen is a
   command bench (``benches/hvgen_post.py``) that writes its deck for the
   corner, with the co-simulated controller included first.

Repeated time points (hvgen, ss_hot, CI)
   ngspice wrote two time points femtoseconds apart as one value, and the
   figures refused a time axis that did not increase. The supply data is
   written with twelve digits, and only time going backwards fails.

CI over its CPU budget (clean-clone CI of 16abd32)
   The whole run took 178.4 CPU minutes against 150. The pump benches stepped
   at most 0.5 ns over 70 to 100 us, so pump_load, pump_open and the model's
   held pump spent most of their time on steps that the edges did not need.
   At 2 ns they take about half the CPU, with the delivered current 0.14% and
   every stress figure under 2 mV from the 0.5 ns run (pump_load, tt; under
   8 mV at the other corners). The CI run of
   596f5d5, held to two cores, took 133.7 CPU minutes.


Transistor controller over the CPU budget (hvgen, tt, CI)
   With the level logic the controller grew to 123 cells, and the whole
   generator at tt with the controller as kit transistors ran for more than
   45 CPU minutes in the CI run of 4874b6f, which took CI over its 150 minutes.
   hvgen now co-simulates the controller's gates at every corner, and
   ``make typ_transistors`` runs the transistor case outside CI.

Fall from 9.0 V read as an overshoot (levels, ss_hot)
   The bench first took each hold's peak from the level change on, so the
   8.0 V hold's peak was the 9.03 V that the output starts the fall from. The
   peak now counts from the output's first entry into the 2% band about the
   new level (8.242 V at ss_hot), with a unit test for an overshoot after a
   fall.

Model
-----

Rise of 5 us against 14.6 us (model bench, tt)
   With the pump taken as its held line (Voc - V) / Rout alone, the model gave
   over 100 uA near 1 V, while the pump delivers 20 to 40 uA there because the
   stage inverters need the stage nodes to have risen first. The model takes
   the pump's current below 7.6 V from the pump's own start-up into 40 pF and
   10 uA in the same block bench, and the held line above it. The rise is now
   within 1 us of the transistors' at every corner.

Trip point read with device bypass (model bench, tt)
   The divider deck with ``bypass=1`` read the ratio 0.14% high and the closed
   loop's mean 30 mV low, as in the whole-generator bench. Both decks run
   without bypass.

Two logs for one drift point (model/characterise.py)
   The divider's own row at the fast, hot crossing makes ``signoff sim``
   run a second point in the same folder, so the table run stopped on two logs
   of the divider bench. The drift points now use the crossings' copy of the
   bench (``hold`` in ``benches/crossings.toml``), which has no such row.

Model's upper held point at LEVEL 15 (characterise.py --levels, ss, 2.7 V, -40 C)
   The pump bench of the model held the output 0.4 V either side of the
   level. At LEVEL 15 the weakest pump reaches only 9.18 V under 10 uA, so it
   could not be held at 9.4 V and the level table was not written. Above
   8.0 V the upper point now sits 0.15 V over the level.

Hold at 6.0 V under 5 ms at ff, 125 C (model/sweeps.py)
   With the per-level table made, the model puts the mean at 6.0 V 35 to
   57 mV over the level at 125 C: the pump is stronger against 6.0 V than
   against 8.0 V, so each burst overshoots further and the ripple is 0.26 to
   0.30 V. The 2% band is only 120 mV there, and the output rises at up to
   15.1 mV/ms in the hold, so it leaves the band after 4.42 ms at ff, 3.6 V
   (4.97 ms at ff, 2.7 V). Moving the typical ratio code from 9 to 10 raised
   the 6.0 V mean by about 16 mV as well. Not fixed yet, and listed in
   signoff/pending; a smaller drift or a smaller ripple at the low levels
   would fix it.
