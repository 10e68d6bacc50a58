Design review
=============

The plan was reviewed twice before design work, by reviewers who had only the
specification and the plan. The first review (R1 to R10) changed the plan; the
second (S1 and S2) was taken into the first cut of the blocks. Each finding
below was a failing case worked by hand. The last column names the bench or row
of ``signoff/lakhv.toml`` that now covers it, or says that it is still pending.
The figures quoted for S1 and S2 are from the schematic, in ``signoff sim`` runs
of pump_open at ss_hot and of divider_skew.

.. list-table::
   :header-rows: 1
   :widths: 5 30 14 28 23

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Flying capacitors driven at VDD = 3.6 V put 2 x 3.6 = 7.2 V across each
       inner switch and stage inverter, against 5.5 V.
     - rating broken at ff_cold and tt
     - The phases swing on VCLK, made from VREF and held at or below 2.75 V
       at every corner (1.8 to 1.9 V as built, see S1).
     - ``stress_*`` rows on hvgen and pump_load at every corner, ``vclk_max``
       on the clkdrv bench
   * - R2
     - A decision that gated the cycle after next made every burst two steps,
       0.50 V of ripple at ff_cold.
     - ripple row broken
     - Transfer while CLK is high, latch on the falling edge, EN sampled on the
       next rising edge, so the decision runs or skips the very next cycle.
     - hvgen ``vout_ripple`` and ``vout_mean`` at every corner
   * - R3
     - The strength budget implied 9.44 V open loop on the schematic, under
       the 9.5 V row before extraction.
     - open-loop row broken
     - Open loop budgeted at 9.8 V or more on the schematic at ss_hot.
     - pump_open at ss_hot (schematic; extracted once the pump is drawn)
   * - R4
     - The self-gated last transfer loses about 1.1 V at 8 V body bias, so the
       pump stalls at ss or the top node passes 11 V at ff_cold.
     - rise, mean or junction rating broken
     - See S1, which replaced the self-gated transfer.
     - node peaks of pump_load and hvgen, ``stress_substrate`` rows
   * - R5
     - A 16-cycle settle let the search decide its MSB on a bias still moving
       at 4.5 us.
     - offset, mean and function at risk
     - 32 settle cycles (6.4 us). Every bench releases RSTN at the end of the
       supply ramp.
     - bias_start (``bias_startup``), trim from a supply ramp, hvgen
   * - R6
     - Open-loop model points at ff_cold head for 17 V, past every rating, and
       halve the fitted Rout.
     - rating broken, model corrupted
     - The model's pump points are taken with the output held at 7.6 and
       8.4 V; open loop only at ss_hot.
     - pump_load; the model is not built yet (pending)
   * - R7
     - CI of 23 to 39 minutes against a 30-minute aim.
     - CI time
     - Budgets by count: 8 CPU minutes a whole-generator run, 15 CPU seconds a
       trim sample. A short divider bench carries the divider fault.
     - CPU times in the README. A whole-generator run takes 19 to 27
       minutes, over the 8-minute budget (listed in ``signoff/pending``),
       and the whole CI run took 27 minutes on eight cores.
   * - R8
     - The VOUT discharge switch holds 8 to 8.6 V from gate to drain, against
       a misstated 5.5 V gate limit.
     - plan's own rating broken
     - Ratings restated: 5.5 V gate to source, 10.5 V gate to drain on the
       drain side.
     - ``stress_g5_vgd`` and ``stress_g5_vgs`` rows on hvgen
   * - R9
     - A pfet_g5v0d10v5 input pair at 1.2 V common mode on 2.7 V keeps 40 to
       80 mV for its tail at ss_cold.
     - offset and function at ss_cold
     - Native NMOS pair or n-well tied to the common source, 150 mV of tail
       headroom at ss_cold.
     - trim and hvgen at ss_cold
   * - R10
     - A binary search leaves up to one LSB, so a 2 mV LSB leaves no margin on
       the 2 mV row.
     - offset margin
     - Trim LSB at most 1.5 mV at every corner.
     - trim ``offset_trimmed`` over 30 samples at every corner, ``lsb_mv``
   * - S1
     - Open loop at ss_hot with a self-gated output transfer puts the top node
       at VOUT + 1.1 V + one step, 11.2 to 12.0 V for the 9.8 to 10.6 V window,
       above the 11 V junction limit.
     - rating broken in pump_open
     - Held (9.48 V open loop with the top node at VOUT + 1.36 V). The
       output transfer is a PMOS gated by an inverter between VOUT and n4,
       and stage 5 is a PMOS too. VCLK is about 1.9 V so that the open loop
       stays in 9.8 to 10.6 V with the top node under 11 V.
     - pump_open node peaks at ss_hot, ``stress_substrate``
   * - S2
     - C_top is a stack of cap_mim_m3_1 under cap_mim_m3_2 while C_bot is
       single cap_mim_m3_1. With m3_2 10% high the output regulates at 7.69 V,
       and the corners move both dielectrics together, so no row sees it.
     - mean row broken, unseen
     - C_bot and its trim units are built from the same two-layer stack as
       C_top, so the ratio does not depend on either dielectric alone.
     - divider_skew (the two types skewed by 10% in opposite directions)

Review of the first cut
-----------------------

A third review read the specification, the plan and the landed first cut, and
hunted faults between the parts. It reran CI and ran single block benches, so
its cases are simulated rather than worked by hand. Figures in the fix column
are from ``signoff sim`` runs of the bench named, on the schematic unless they
say extracted.

.. list-table::
   :header-rows: 1
   :widths: 5 30 14 28 23

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - hvgen averaged i(Vvdd) and i(Vvddl) on waveforms resampled to 5 ns, which
       lost the edge currents (95.6 uA and 0.002 uA printed against 110.1 uA
       and 1.51 uA from a .meas avg).
     - supply-current row on a flawed figure
     - The currents are averaged over the hold on the simulator's own time
       points (108.7 to 109.1 uA and 0.33 to 1.50 uA at tt).
     - hvgen ``idd_ua`` and ``iddl_ua``, row ``supply_current``
   * - F2
     - A 1.8 V device saw 2.19 V at ff_cold. The 3.6 V edge of ABOVE kicked the
       CMP buffer's input below ground, and every switching VDDL node
       overshoots the 1.95 V supply of ff_cold by 10 to 25 mV.
     - 1.8 V rating
     - Every device of ours on VDDL is a 5 V device. No 1.8 V device is left in
       the analog blocks, so ``stress_lv`` reads 0 V there. The controller's
       kit cells are not part of the figure.
     - row ``hvgen_lv`` (1.95 V) at every corner
   * - F3
     - One whole-generator run cost 19 to 27 CPU minutes, so CI could not end
       within 120 minutes on two cores.
     - CI may not land
     - The typical run keeps the controller's transistors. The other corners
       co-simulate the same synthesised netlist in Icarus through d_cosim. Two
       recorded runs at tt with the hold stretched to 160 us (``signoff sim
       signoff/lakhv.toml hvgen --corner tt --at tstop=172e-6``, with and
       without ``--at ctrl_cosim=1``) give a mean of 8.00288 V with the
       controller's transistors and 8.00401 V co-simulated over the 20 us hold
       (1.1 mV apart), and 8.00372 V against 8.00405 V over 120 us. The runs
       took 53.1 and 18.0 CPU minutes. The pump benches step at most 2 ns,
       which takes about half the CPU of 0.5 ns. The clean-clone CI run of 596f5d5, held to
       two cores, took 133.7 CPU minutes and 72 minutes of wall time.
     - CPU figures of hvgen (``cpu_min``) and of the whole CI in the README
   * - F4
     - XS5's p+ source conducted into its n-well at every transfer, 6.6 uA of
       33 uA at ss_hot, which in silicon feeds the substrate PNP.
     - drive lower in silicon than simulated
     - XS5's well is switched to the higher of n4 and n5, XMO's well holds the
       peak of n5 on a MIM, and each switch gate is bootstrapped to the next
       stage node. The body current is under 1 nA, and on the schematic every
       p+ junction stays under 0.27 V while VOUT is held at 8.0 V (the
       extracted pump reaches 0.39 to 0.48 V, see G1). During start-up, while the
       stage nodes are out of order, they reach 1.1 V for a few ns, so the
       whole-run rows are unmet after three attempts (``doc/failures.rst``).
     - rows ``pump_load_pwell_fwd`` and ``hvgen_pwell_fwd`` (0.3 V), listed
       in ``signoff/pending``
   * - F5
     - capm.10 (no nwell, diff, tap or poly under capm) is in the kit's full
       KLayout deck but not in the deck signoff runs, nor in Magic's rules.
     - foundry rule unchecked
     - The drawn pump keeps every device, well, tap and poly shape outside all
       MIM footprints. ``make layout`` and CI run the kit's own capm.10 rules on
       the pump's GDS (``layout/capm10.py``), which must report no marker.
     - ``layout/capm10.py`` in ``make signoff``; a ``tool:`` row in
       ``signoff/pending``
   * - F6
     - With the comparator on TAP at ff, 2.7 V, 125 C, TAP drifted 208 mV/ms
       at VOUT, mostly through the comparator's input switches.
     - hold error at the hot crossing
     - Minimum input switches sharing one diffusion. The drift is 112 mV/ms
       and the hold error -5.4 mV there, and 69.5 mV/ms at ss_hot.
     - divider bench (comparator on TAP) ``divider_hold`` at every corner,
       ``drift_mv_per_ms``, and the crossing in ``doc/crossings.rst``
   * - F7
     - The trip point with the comparator on TAP lay below 1.2 V over the
       divider-only ratio, so a model built on that ratio would miss.
     - model agreement at risk
     - The divider bench reads ``trip_vout`` from CMP on a slow ramp, and the
       ratio trim was re-centred on the typical mean: code 9 then (8.003 V
       at tt in the CI run of 596f5d5), code 10 since the divider was scaled
       for the long hold (row ``vout_mean_typical``). The model bench takes its trip voltage
       the same way, at the trim code that its own search finds, and meets the
       model's 1% row with 0.02 to 0.09% at the four corners in that run.
     - divider ``trip_vout``; hvgen ``vout_mean_typical`` at tt; model
       ``model_agreement`` at every corner

Review of the drawn pump, the model and the flow
------------------------------------------------

A fourth review reran CI on a clean clone of the landing that completed the
specification, ran seven held-out whole-generator cases and block studies on
the extracted pump, each with ``signoff sim``, and found six faults that sat
under met rows or in cases that no bench ran. G3 (the hold at 125 C) belongs
to the long hold and is left to that work. The rest were repaired as below,
each with the test or run that covers it.
Figures are from ``signoff sim`` runs of the bench named on this landing's
pump, extracted unless they say schematic, or from the CI run named.

.. list-table::
   :header-rows: 1
   :widths: 5 30 14 28 23

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - G1
     - On the extracted pump the p+ junctions reached 0.39 to 0.48 V forward
       in regulation, where the README and ``signoff/pending`` said under
       0.27 V, which held on the schematic only. During the start-up each
       inverter's NMOS drove its switch gate up to n<k-1>, which stood above
       the PMOS well n<k+1> while the stage profile still fell along the
       chain.
     - silicon drive and substrate current; a false claim in the docs
     - The texts now quote the extracted figures. Fourth recorded attempt: a
       4/0.9 native in series with the NMOS of the inverters of stages 1 to 3
       (gated by n<k+1>), of stage 5 and of the output (gated by w5), and a
       normal-threshold XS1. A native on stage 4, and one on the output gated
       by VOUT, locked or slowed the start from a reset (``doc/failures.rst``)
       and were left out. The charge into the wells up to 30 us is 25.1 pC at
       tt, 13.8 pC at ss_hot, 0.80 pC at ss_cold and 23.0 pC at ff_cold
       (schematic; 32.4, 5.1 and 13.6 pC at ss_hot, ss_cold and ff_cold
       before). The forward bias is 0.48 to 0.58 V with the output held at
       8.0 V (pump_load from 30 to 40 us) and 0.82 to 1.10 V over the whole
       run (0.86 to 1.07 V in hvgen, CI run of 12864da), so the rows stay
       unmet.
     - rows ``pump_load_pwell_fwd``, ``hvgen_pwell_fwd`` and
       ``rereset_pwell_fwd`` (0.3 V), listed in ``signoff/pending`` with
       their figures; pump_load with ``--at well_probes=1`` prints
       ``well_charge_pc`` on the schematic (Magic renumbers the extracted
       devices, so the extracted charge cannot be read)
   * - G2
     - With the comparator stuck low the extracted pump at ff_cold reached a
       top node of 10.887 V and 4.73 V across a MIM, and only ss_hot was
       run.
     - junction rating margin when regulation fails
     - pump_open runs at ss_hot and ff_cold, and our own rows hold its top
       node to 11 V and every MIM to 5.0 V at both. In the CI run of 12864da
       the extracted pump at ff_cold reaches 10.37 V, a top node of 10.82 V
       and 4.67 V across a MIM. The datasheet's known limits quote these
       figures.
     - pump_open at ff_cold, rows ``pump_open_top_node`` and
       ``pump_open_mim`` in CI
   * - G3
     - TAP drifts -126 mV/ms at VOUT at ff, 2.7 V, 125 C and -79 mV/ms at
       ss_hot, so the output leaves 8.0 V +2% after 1.28 and 2.03 ms,
       against EEPROM writes of up to 5 ms.
     - an EEPROM write at 125 C leaves the band
     - Not repaired here: it belongs to the long hold at 125 C, which the
       plan's section "Long hold at 125 C" describes. The figures stand as
       they were: -79.5 mV/ms at ss_hot in the CI run of 12864da.
     - divider bench ``drift_mv_per_ms`` at every corner, printed without a
       limit; the fast hot crossing in ``doc/crossings.rst``
   * - G4
     - RSTN low for 2 us during the hold left n4 and n5 at 3.3 and 1.7 V,
       and the first cycles after the next release put 5.466 V across XS4 and
       the gates beside it.
     - 34 mV from the gate and native ratings at a mode change
     - Each stage node has a stack of two 0.42/1 devices to VSS that
       conducts while ENB is high. At the second release every node is under
       0.3 mV, and the largest step between stages is 3.25 to 3.42 V, as
       after a cold start (``doc/crossings.rst``).
     - the bench ``rereset`` (clock driver, pump and divider pumped to 8.0 V,
       reset for 2 us, released again) with its stress rows and
       ``rereset_stage_empty`` at every corner in CI; the whole generator
       with RSTN pulsed (``benches/rstn_pulse.sp``) once at ff_cold in
       ``doc/crossings.rst``
   * - G5
     - PEN left the controller on the rising edge on which the clock
       driver's latch closes, with 0.21 ns of hold margin at ff, -40 C,
       2.7 V.
     - a race at release by design
     - PEN comes from a falling-edge flop that follows RST, half a period
       from the latch's closing edges. The bench gives 100.35 to 101.28 ns of
       hold and 98.73 to 99.66 ns of setup margin at the fast points and the
       slow crossing, against a quarter period (50 ns) (``signoff sim`` on
       commit 12864da, ``doc/crossings.rst``).
     - bench ``release`` in ``make crossings`` with its rows; the flow's
       slack rows and the Icarus bench in CI
   * - G6
     - Over 100 samples at ss_cold the trim step's mean plus 4.5 sigma is
       1.46 mV, against 1.31 mV over CI's 30.
     - thin margin on the 1.5 mV step aim
     - None needed. The README quotes both: 1.47 mV over 100 samples on
       commit 12864da, whose trim search starts its brackets differently,
       and 1.30 mV over CI's 30.
     - trim, 100 samples at ss_cold, recorded in the README beside CI's 30

Review of the long hold and the programmable level
--------------------------------------------------

The plan's sections on the long hold and the programmable level were reviewed
before any circuit was written (L1 to L5), and L6 was found while the work was
set out. The plan then chose the level on the comparator's reference input
instead of switching groups of C_bot. Before the blocks were built, one more
review took the specification, the plan and the block design (level string,
its switch, the controller's level logic and the leak cuts) and worked cases
by hand, without simulation (R1 to R10). Each row below names the test or run
that covers it. Figures are from the schematic unless they say extracted.

.. list-table::
   :header-rows: 1
   :widths: 5 30 14 28 23

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - G3
     - TAP drifted -126 mV/ms at VOUT at ff, 2.7 V, 125 C and -79 mV/ms at
       ss_hot, so the output left 8.0 V +2% after 1.28 and 2.03 ms.
     - an EEPROM write at 125 C leaves the band
     - Leaks cut at their causes and the divider scaled (R5, R6). The drift is -10.99 mV/ms at ss_hot and -15.07 mV/ms at the fast, hot, low-supply crossing (divider bench, ``signoff sim`` on the merged divider).
     - divider rows ``divider_drift`` (every corner) and
       ``divider_drift_fast_hot`` (ff, 2.7 V, 125 C, VDDL 1.6 V), read with
       ``gmin=1e-15``; ``make hold`` (2 ms at ss_hot and the crossing)
   * - L1
     - Switching binary groups of C_bot while running left the groups
       switched out with their charge, so 8.2 to 8.4 V regulated at 9.0 V,
       and pins moving 0111 to 1000 could be sampled as 1111.
     - level rows broken by an ordinary step
     - The level is chosen on the comparator's reference from a resistor
       string, so the divider's charge is never touched. The pins are
       synchronised and a code passes after two equal samples.
     - bench ``levels`` (6.0, 9.0, 8.0 V at ss_hot and ff_cold); the Icarus
       bench with 7 to 8, 11 to 12, 15 to 0 and skewed pins
   * - L2
     - 26 mV/ms over 5 ms is 130 mV, over the 120 mV band at 6.0 V.
     - the 5 ms aim did not close
     - The drift aim is 16 mV/ms at VOUT, stated at 8.0 V.
     - divider drift rows
   * - L3
     - Floating plates of groups switched out leaked about 8 pA each onto
       TAP, so the leak depended on the level.
     - hold aim at every level but 8.0 V
     - No switched groups on TAP. The ratio is fixed, so TAP's capacitance
       and leaks are the same at every level.
     - divider drift rows
   * - L4
     - Two single-level runs and a transistor-logic level step would have
       taken CI to 157 to 183 CPU minutes.
     - CI budget
     - One co-simulated ``levels`` bench with a schedule of three levels at
       two corners. Model points per level come from
       ``model/characterise.py --levels`` outside CI.
     - CPU printed by ``.ci/run``
   * - L5
     - An out group's plate loaded TAP by about 4 fF, so the step came out
       0.192 V and LEVEL 0 sat 78 mV high.
     - LEVEL 0 mean and the yield
     - The step is set by 45 equal poly units.
     - ``level_string`` rows (tap error within 2 mV over all 16 codes, step
       within 24.0 to 29.3 mV); divider trip at LEVEL 0, 10 and 15
   * - L6
     - With the level on the reference, a lowered level with no load was
       never reached, since nothing draws VOUT down.
     - a lowered level is never reached
     - A discharge of a few uA on VOUT, enabled by the controller only
       after a lowered code until the first settled "below" decision.
     - ``levels`` fall from 9.0 to 8.0 V; the no-load fall in
       ``doc/crossings.rst``
   * - R1
     - REF settles with a time constant of about 0.5 us, so the first
       decisions after a new code compare against the old tap. A stale
       "below" cleared the discharge and raised READY with VOUT still
       1 V high.
     - READY at the wrong level
     - The controller ignores the comparator for 16 cycles (3.2 us) after
       every pass. The filter capacitor was cut from 2 to 1 pF so that the
       15 to 0 jump settles within 1 mV in 2.75 us at ss_hot, inside the
       blank.
     - Icarus bench (loop model with a lagging REF); ``level_settle`` row
   * - R2
     - Lowering then raising to a code still below VOUT cleared the
       discharge, so with no load VOUT stayed at 8.7 V and READY never rose.
     - VOUT stuck above the level
     - The discharge is armed on every pass and drives only on settled
       "above" decisions, until the first settled "below".
     - Icarus bench, 15 to 5 then 5 to 10 from 8.8 V
   * - R3
     - At 2 uA a 3 V fall on 42 pF takes 63 us.
     - a full fall misses 40 us
     - The sink is 0.42/13.5 and draws 3.37 uA at ss_hot and 8.0 V to 17.8 uA at ff_cold and 9.0 V (``divider_discharge``), so a 3 V fall on 42 pF takes at most 37 us.
     - ``levels`` fall rows; the no-load fall in ``doc/crossings.rst``
   * - R4
     - By the plan's rule of thumb the top node at 9.0 V would reach about
       11.4 V at ff_cold and a stage-5 MIM 4.84 V.
     - ratings at 9.0 V
     - None needed. With the output held at 9.0 V at ff_cold the extracted
       pump's top node is 9.52 V and its stage-5 MIMs 4.04 V, and 10.16 V
       and 4.34 V held at 9.675 V (``pump_load`` with ``vhold``, ``signoff
       sim`` on commit 029e55d, before the blocks were joined; the pump did
       not change).
     - ``levels`` stress rows and ``levels_top_node`` at ss_hot and ff_cold
   * - R5
     - After the first three cuts 32 to 38 pA remain, over the 30 pA that
       16 mV/ms allows at 1.86 pF.
     - drift aim missed
     - C_top is 24 stacks (2.48 pF) and C_bot 149. Three times was measured first and missed (-19.98 mV/ms at the crossing, ``doc/failures.rst``).
     - divider drift rows
   * - R6
     - Tying an off trim plate to TAP through a switch puts two junctions
       and a channel on TAP for each bit, more than a floating plate leaks.
     - more leak, not less
     - Measured and dropped: -45.4 against -20.0 mV/ms floating, at 18 stacks. The off plates float.
     - divider drift rows
   * - R7
     - 16 mV/ms over 5 ms is 1.33% of 6.0 V, which leaves 40 mV for the
       mean's own error at LEVEL 0.
     - 5 ms hold at 6.0 V is marginal
     - The 5 ms hold is stated at 8.0 V. The model prints the longest hold
       within 2% at each level from the measured drift.
     - ``model/sweeps.py`` hold column; datasheet hold table
   * - R8
     - Pin bits that move apart by nearly a full cycle can be sampled as an
       intermediate code twice.
     - a wrong code for a few us
     - The datasheet asks that the LEVEL pins change within 100 ns of each
       other. The Icarus bench skews them by 90 to 95 ns.
     - Icarus bench
   * - R9
     - Synchroniser registers reset to 0 while the level resets to 10 would
       pass code 0 for nothing in the settle phase.
     - a needless REF step
     - Every level register resets to 10.
     - Icarus reset test
   * - R10
     - The T switch's middle-node tie turning on before the reset devices
       are off shorts REF to VSS for a moment and kicks TAP.
     - a few mV of extra injection
     - The tie has its own gate, TIE, which rises through a long PMOS 2.7 ns (tt) to 5.2 ns (ss_hot) after RSTH falls. The hold error is -0.41 mV at tt and -1.01 mV at the crossing.
     - ``divider_hold`` row (injection plus drift)

Review of the datasheet
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 14 28 23

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - A stuck comparator overstresses the pump at ff and 125 C, or with no
       load. 10 pF gives over 0.4 V ripple. RSTN released during the
       supply ramp leaves a mistrim.
     - datasheet misleads
     - Stated in the datasheet.
     - no bench
