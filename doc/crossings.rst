Crossings
=========

The locked corners pair slow process with low supply and fast process with
high supply. The specification's ranges also allow the crossings below, so each
block's shortest bench was run once at each of them with ``make crossings``
(``signoff sim benches/crossings.toml``), outside CI. The pump is the extracted
layout, every other block the schematic. The divider, comp_delay and
bias_start figures are from a later run at the typical ratio code 9, with the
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

PEN at release
--------------

PEN leaves the controller on a rising edge of CLK, and the clock driver's latch
on EN and PEN closes five inverter delays after the same edge, so with fast
logic PEN could pass the latch within the cycle that launched it and give one
shortened first phase. The bench ``release`` (``benches/release.sp``, in
``make crossings``) runs the whole generator with the controller as the kit's
transistors and the pump extracted, to 0.9 us past release, and measures the
time from the latch closing to its input rising, both at half swing. The worst
case is the fastest logic against the slowest latch clock: fast process, -40 C,
VDDL 1.95 V and VDD 2.7 V.

.. list-table::
   :header-rows: 1

   * - Figure (bench release)
     - ff, -40 C, 3.6 V
     - ff, -40 C, 2.7 V
   * - CLK to PEN at half VDDL
     - 0.56 ns
     - 0.54 ns
   * - latch closed before its input rose (hold margin)
     - 0.29 ns
     - 0.21 ns
   * - first PHI1 pulse, and the second
     - 99.4, 99.4 ns
     - 99.2, 99.2 ns
   * - release edge to the first PHI1 rise
     - 202.4 ns
     - 203.0 ns

PEN is held off until the next low half of CLK at both points, so the first
phase is a whole one, a cycle after the release edge. Mismatch was not run on
this bench. Were the margin lost, PEN would pass the latch during the CLK-high
half of the release edge and the first PHI1 pulse would be shorter than half a
cycle; that case was not simulated.
