Crossings
=========

The locked corners pair slow process with low supply and fast process with
high supply. The specification's ranges also allow the crossings below, so each
block's shortest bench was run once at each of them with ``make crossings``
(``signoff sim benches/crossings.toml``), outside CI. The pump is the extracted
layout, every other block the schematic. The divider, comp_delay and
bias_start figures are from a later run at the typical ratio code 9 (now 10; not rerun), with the
comparator's trim units at 2 x 16 um (``signoff sim benches/crossings.toml
divider comp_delay bias_start``). The others are from the first run, before
those two changes, which do not reach the clock driver or the pump, and with
the pump benches stepping at most 0.5 ns; at 2 ns, as now, the current into
8.0 V at tt moved by 0.14% and every stress figure by under 2 mV
(``signoff sim signoff/lakhv.toml pump_load --corner tt``, both step sizes).

.. list-table::
   :header-rows: 1

   * - Bench, figure
     - ss, -40 C, 3.6 V
     - ff, 125 C, 2.7 V
     - ss, 27 C, 2.7 V, R and C low
     - ff, 27 C, 3.6 V, R and C high
   * - pump_load, current into 8.0 V
     - 39.9 uA
     - 30.8 uA
     - 23.0 uA
     - 45.6 uA
   * - pump_load, highest stage node
     - 8.54 V
     - 8.66 V
     - 8.50 V
     - 8.66 V
   * - pump_load, largest Vgs (5 V device)
     - 4.26 V
     - 3.60 V
     - 3.43 V
     - 4.07 V
   * - pump_load, largest p+ forward bias, whole run
     - 1.03 V
     - 0.88 V
     - 0.97 V
     - 0.99 V
   * - clkdrv, highest VCLK
     - 1.91 V
     - 2.11 V
     - 1.96 V
     - 2.02 V
   * - clkdrv, non-overlap gaps
     - 1.01, 1.70 ns
     - 0.73, 1.39 ns
     - 1.16, 1.84 ns
     - 0.62, 1.19 ns
   * - comp_delay, decision delay
     - 403 ns, then 3.1 ns after the fix
     - 3.0 ns
     - 4.3 ns
     - 2.0 ns
   * - bias_start, settling
     - 0.06 us
     - 0.03 us
     - 0.05 us
     - 0.07 us
   * - divider, hold error at VOUT
     - -0.4 mV
     - -6.2 mV
     - -0.7 mV
     - -0.4 mV
   * - divider, drift at VOUT
     - -14 mV/ms
     - -126 mV/ms
     - -17 mV/ms
     - -14 mV/ms
   * - divider, trip point (code 9)
     - 7.953 V
     - 7.989 V
     - 7.983 V
     - 7.955 V

Every row of these benches was met at every crossing, with three exceptions.

The comparator missed its 80 ns decision row at slow, cold and 3.6 V. Its 1.5 um
input inverters on VDDL, which were 5 V devices since the repair of the 1.8 V
stress, took hundreds of ns to pass CAL into the VDD domain, so the first
decisions after calibration were lost. The inverters' PMOS is now 6 um and the
delay is 3.1 ns there. The case stays as the row
``comp_decision_delay_high_supply``.

The pump's p+ forward bias is over 0.3 V at every crossing, as at every locked
corner, during the start-up (``signoff/pending``). Its current into 8.0 V is
23.0 uA with slow transistors and low passives, under the 25 uA of the stretch
row, which the specification sets at ss_hot only.

The divider holds within 6.2 mV at the fast, hot, low-supply crossing. Its
drift there means the longest hold within 2% (160 mV at VOUT) is about 1.2 ms
at 125 C, less the mean's own offset from 8.0 V.

Long hold at 125 C
------------------

In the hold, the loop keeps TAP at REF and nothing recharges the divider, so
TAP's junction leakage moves VOUT by I / C_top. The bench ``divider`` holds for
57 us in CI, which is too short to show whether that drift stays linear over a
hold of milliseconds. The hold length is the deck parameter ``thold``, and
``make hold`` runs the same deck for 2 ms (``--at thold=2m``, bench ``hold`` in
``benches/crossings.toml``) at ss_hot and at the fast, hot, low-supply crossing
(ff_cold with VDD 2.7 V, VDDL 1.6 V and 125 C). VOUT is driven at 8.2 V through
10 kOhm during the hold, and TAP is averaged over one clock period at the start,
the middle and the end of the hold, with gmin at 1e-15 S. Drift figures are
referred to VOUT through the ratio.

The figures below are from commit bf24b93 (typical ratio
code 10) with the divider and comparator as schematics, run as ``make hold``
does (``signoff sim benches/crossings.toml hold ... --at thold=2m``). Each run
took about 11 minutes on one core. At code 9 (commit 6e31f3f) the same runs
gave -10.95 and -15.06 mV/ms.

.. list-table::
   :header-rows: 1

   * - Figure (bench divider, 2 ms hold)
     - ss, 125 C, 2.7 V (ss_hot)
     - ff, 125 C, 2.7 V
   * - drift at VOUT over the 2 ms
     - -21.8 mV
     - -30.0 mV
   * - drift rate over the whole hold
     - -10.92 mV/ms
     - -15.00 mV/ms
   * - drift rate, first and second millisecond
     - -10.93, -10.92 mV/ms
     - -15.01, -15.00 mV/ms
   * - hold error at VOUT at the end (injection and drift)
     - -21.6 mV
     - -30.2 mV
   * - trip point (code 10)
     - 7.974 V
     - 7.987 V

The two halves agree to 0.1% at both points, so the leakage does not change as
TAP moves by a few mV and the drift can be scaled to longer holds. The longest
hold within 2% (160 mV) at 8.0 V is 160 mV, less the regulated mean's own
offset from 8.0 V, divided by 15.0 mV/ms at the fast crossing. For a mean at
exactly 8.0 V that is 10.7 ms. At 6.0 V the band is 120 mV and the mean sits
35 to 57 mV over the level at 125 C (model), so the same drift leaves the band
after 4.4 ms at worst (``model/sweeps.py``; listed in ``signoff/pending``). The
divider rows of the table above, and the 1.2 ms drawn from them, came before
the divider was scaled to 24 C_top stacks with its T reset switch.

Level fall with no load
-----------------------

A lowered level must be reached with no load on VOUT too, where only the
controller's discharge sink takes charge off the output. The levels bench was
run with ``--at load=0`` (40 pF alone) at ss_hot, where the sink is weakest
(3.4 uA), and at ff_cold (``signoff sim signoff/lakhv.toml levels --corner
ss_hot --at load=0``, and the same at ff_cold, with the circuits, benches
and controller exactly as committed in 88ff932, run just before that commit;
controller co-simulated, extracted pump and schematic blocks, outside CI;
8.3 and 9.2 CPU minutes).

.. list-table::
   :header-rows: 1

   * - Figure (bench levels, no load)
     - ss_hot
     - ff_cold
   * - fall from 9.0 V until within 2% of 8.0 V
     - 27.0 us
     - 7.3 us
   * - mean over the 20 us hold at 8.0 V
     - 8.131 V
     - 8.074 V
   * - peak at 8.0 V, from the first entry into the band
     - 8.295 V
     - 8.212 V
   * - READY after the change to 8.0 V
     - 27.15 us
     - 9.75 us
   * - mean at 6.0 V and at 9.0 V
     - 6.001 V, 9.011 V
     - 6.030 V, 9.001 V
   * - rise from 6.0 V until within 2% of 9.0 V
     - 6.15 us
     - 5.75 us

Every row of the bench is met in both runs except the start-up's p+ forward
bias (0.86 and 1.10 V, as in CI). With no load the output stays where the last
pump cycle leaves it, between the trip point and one pump step (about 0.19 V)
above it, so the 8.0 V mean is 131 mV high at ss_hot. Before the controller
kept the discharge armed up to the fourth decision below, the same runs ended
at 8.27 V (ss_hot) and 8.20 V (ff_cold), outside 2% (``doc/failures.rst``).

PEN at release
--------------

The clock driver's latch on EN and PEN closes five inverter delays after every
rising edge of CLK. PEN used to leave the controller on that same edge, which
left 0.21 ns of hold margin with the fastest logic (fast process, -40 C, VDDL
1.95 V and VDD 2.7 V), so layout or mismatch could have let PEN through within
the cycle that launched it and cut the first phase short. PEN now comes from a
falling-edge flop that follows RST, so it rises half a period after RST falls
and reaches the latch half a period from the closing edges on either side. The
first pump cycle is the same one as before, because the latch took PEN on the
next low half of CLK in both cases.

The bench ``release`` (``benches/release.sp``, in ``make crossings``) runs the
whole generator with the controller as the kit's transistors and the pump
extracted, to 0.9 us past release. It measures the latch's input against the
closing before it (hold) and the closing after it (setup), all at half swing,
and the rows in ``benches/crossings.toml`` ask for a quarter period (50 ns) each
way. The figures below are from ``signoff sim benches/crossings.toml release``
at the three points on commit 12864da (extracted pump, controller as the kit's
transistors); the margins are the same to 10 ps as with the pump before its
fourth junction attempt.

.. list-table::
   :header-rows: 1

   * - Figure (bench release)
     - ff, -40 C, 3.6 V
     - ff, -40 C, 2.7 V
     - ss, -40 C, 3.6 V
   * - falling edge of CLK to PEN at half VDDL
     - 0.69 ns
     - 0.69 ns
     - 1.43 ns
   * - RST falling to PEN rising
     - 100.28 ns
     - 100.28 ns
     - 100.46 ns
   * - latch closed before its input rose (hold margin)
     - 100.41 ns
     - 100.35 ns
     - 101.28 ns
   * - latch input rose before the next closing (setup margin)
     - 99.60 ns
     - 99.66 ns
     - 98.73 ns
   * - first PHI1 pulse, and the second
     - 99.40, 99.38 ns
     - 99.20, 99.19 ns
     - 99.55, 99.52 ns
   * - release edge (RST falling) to the first PHI1 rise
     - 202.37 ns
     - 203.05 ns
     - 202.92 ns

With PEN on the rising edge the bench gave 0.29 and 0.21 ns of hold margin and
202.4 and 203.0 ns to the first PHI1 rise at the two fast points. The hold
margin is smallest with the fastest logic, and the setup margin where the level shifter
on PEN is slowest (slow process, -40 C, 3.6 V), which is why ``make crossings``
runs that point too. Mismatch was not run on this bench.

The OpenROAD flow (``flow/constraint.sdc``) holds PEN to the same quarter period
on either side of the rising edge at its port.

Reset during a hold
-------------------

When RSTN falls during a hold, the controller raises RST and drops PEN at once.
The divider then empties VOUT and TAP, and the pump's header turns off. Once
RSTN is back, the controller settles and trims again, so with a 2 us pulse the
pump is held for 11.2 us before the next release. The bench ``rereset``
(``benches/rereset.sp``, in ``signoff/lakhv.toml``) runs the clock driver, the
extracted pump and the divider through that sequence. The pump charges 40 pF to
8.0 V, where a one-sided 1 kOhm sink holds it, the reset comes in the middle of
a PHI1 pulse, and RST and PEN are released with the controller's timing. Its
rows hold the stress figures over the whole run to the ratings at every corner,
check that VOUT stood at 8.0 V before the reset, and ask for every stage node
under 0.1 V at the second release, as after a cold start. Its four corners
took 4.4 CPU minutes in the CI run of 12864da.

Before the pump emptied its stage nodes in reset, the bench gave the figures
below (extracted pump, schematic clock driver and divider).

.. list-table::
   :header-rows: 1

   * - Figure (bench rereset)
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - VOUT before the reset
     - 8.014 V
     - 8.008 V
     - 7.988 V
     - 8.014 V
   * - highest stage node at the second release
     - 5.06 V (n3)
     - 4.29 V (n3)
     - 4.71 V (n2)
     - 5.28 V (n2)
   * - n4 and n5 at the second release
     - 2.98, 1.52 V
     - 2.41, 1.22 V
     - 3.18, 1.83 V
     - 3.32, 1.72 V
   * - largest voltage between neighbouring stage nodes, after the cold start
     - 3.43 V
     - 3.47 V
     - 3.42 V
     - 3.45 V
   * - the same after the second release (n3 above n4, across XS4)
     - 5.46 V
     - 5.36 V
     - 4.71 V
     - 5.21 V
   * - largest p+ forward bias over the whole run
     - 1.108 V
     - 0.899 V
     - 1.143 V
     - 1.191 V

The largest native and gate voltages of the run were the step across XS4 and
the gates beside it, 39 mV under the 5.5 V rating at tt, and the rows
``rereset_stage_empty`` and ``rereset_pwell_fwd`` failed at every corner.

Each stage node now has a stack of two 0.42/1 devices to VSS that conducts
while ENB is high, and the pump as built gives the figures below (runs of
``signoff sim signoff/lakhv.toml rereset`` at each corner, extracted pump,
schematic clock driver and divider). Every row of the bench is met but
``rereset_pwell_fwd``, which is set by the start-up, the same in a cold start
as after the reset, and is listed in ``signoff/pending``.

.. list-table::
   :header-rows: 1

   * - Figure (bench rereset, pump as built)
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - VOUT before the reset
     - 8.014 V
     - 8.004 V
     - 7.991 V
     - 8.014 V
   * - highest stage node at the second release
     - 0.20 mV
     - 0.14 mV
     - 0.18 mV
     - 0.27 mV
   * - largest voltage between neighbouring stage nodes, after the cold start
     - 3.42 V
     - 3.46 V
     - 3.42 V
     - 3.37 V
   * - the same after the second release
     - 3.42 V
     - 3.40 V
     - 3.25 V
     - 3.34 V
   * - largest voltage on a native
     - 4.63 V
     - 3.92 V
     - 4.02 V
     - 5.00 V
   * - largest p+ forward bias over the whole run
     - 1.003 V
     - 0.846 V
     - 1.051 V
     - 1.057 V

The deck ``benches/rstn_pulse.sp`` (in ``benches/crossings.toml``, outside CI
and ``make crossings``) runs the whole generator with the controller as the
kit's transistors and RSTN low from 34 to 36 us, so the controller calibrates
again and releases the pump a second time. It prints the stress figures over
the whole run and the mean 30 to 40 us after the second release. One run at
ff_cold, before the pump emptied its stage nodes in reset, took 44.4 CPU
minutes and gave the first column below. The second column is the pump as
built (``signoff sim benches/crossings.toml rstn_pulse --corner ff_cold`` on
commit 12864da, 33.6 minutes on one core of its own).

.. list-table::
   :header-rows: 1

   * - Figure (rstn_pulse, ff_cold, extracted pump)
     - Stage nodes kept
     - Pump as built
   * - mean over 30 to 34 us, before the pulse
     - 8.010 V
     - 8.018 V
   * - second release (PEN at half VDDL)
     - 45.15 us
     - 45.15 us
   * - n3, n4 and n5 at the second release
     - 5.22, 3.32, 1.72 V
     - 0.07, 0.28, 0.02 mV
   * - largest voltage between n3 and n4 in the 2 us after the second release
     - 5.21 V
     - 2.99 V
   * - mean and ripple 30 to 40 us after the second release
     - 8.016 V, 0.224 V
     - 8.015 V, 0.206 V
   * - largest p+ forward bias over the whole run
     - 1.192 V
     - 1.072 V
   * - largest gate to source of a g5v0d10v5, and voltage on a native
     - 
     - 4.52 V, 4.99 V

Before the fix the step across XS4 and the forward bias agreed with the bench
``rereset`` at ff_cold to 2 mV. With the pump as built the whole generator
and the bench agree on the forward bias to 15 mV (1.072 against 1.057 V),
and both leave every stage node under 0.3 mV at the second release.
