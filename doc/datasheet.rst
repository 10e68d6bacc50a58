Lakhv datasheet
===============

Lakhv makes a regulated 8.0 V rail for EEPROM program and erase from a 2.7 to
3.6 V supply on SKY130, and four LEVEL pins move it from 6.0 to 9.0 V in steps
of 0.2 V. A five-stage charge-transfer-switch pump with native
switches on its inner stages charges the output, a capacitive divider scales it down by a
fixed ratio near VREF / 9.0 V, and a clocked comparator compares it with one tap of a
resistor string from the 1.2 V reference and decides on every cycle of the 5 MHz clock
whether the next pump cycle runs. At every power-up a start-up controller in
sky130_fd_sc_hd trims the comparator's offset by a binary search, and only then
releases the pump. From release it reaches 8.0 V within 12.5 to 25.9 us into 40 pF
and 10 uA.

.. code-block:: text

                VDDL domain (1.8 V)            |        VDD domain (2.7-3.6 V)                 VOUT (8 V)
     CLK ───────────────┬──────────────────────┼──► clkdrv ── PHI1/PHI2 (VCLK) ──► pump ──────┬──► 40 pF, 10 uA
     RSTN ──► ctrl ─ PEN┼──────────────────────┼──►  ▲  ▲ VREF  └── ENB (header) ──►         │
              │  ▲ ─ TRIM[4:0], CAL ───────────┼──► comp ◄── TAP ◄── divider ◄──────────────┤
              │  └─ CMP ◄──────────────────────┼─── comp ── EN ──► clkdrv      ▲ RST         │
              └─ RST ──────────────────────────┼───────────────────────────────┘
     VREF 1.2 V ───────────────────────────────┼──► comp, clkdrv (VCLK)

The flying capacitors swing on VCLK, twice VREF less one native threshold
(1.8 to 1.9 V), so the pump's strength barely depends on VDD and every switch
and inverter between neighbouring stages sees at most 2 VCLK.

Where the figures come from
---------------------------

Unless a row says otherwise, a figure is from the whole sign-off run of
``.ci/run`` on commit 88ff932 (``make test``), at the four corners of the
specification. Rows of the pump alone (open loop, pump current, its line and
VCLK) come from the CI run of commit 12864da, whose pump and clock driver did
not change:

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - VDD
     - VDDL
     - Temperature
   * - tt
     - typical
     - 3.3 V
     - 1.8 V
     - 27 C
   * - ss_hot
     - slow, R and C high
     - 2.7 V
     - 1.6 V
     - 125 C
   * - ss_cold
     - slow, R and C high
     - 2.7 V
     - 1.6 V
     - -40 C
   * - ff_cold
     - fast, R and C low
     - 3.6 V
     - 1.95 V
     - -40 C

The pump is its extracted layout (capacitance only) in every run. The clock
driver, the divider and the comparator are schematics. The controller is the
kit's cell transistors at tt and its synthesised gate netlist co-simulated in
Icarus at the other corners. Figures marked "model" come from the Python model
(``model/``), whose parameters come from block simulations at the same point.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Level
     - Function
   * - VDD
     - supply
     - 2.7 to 3.6 V
     - main supply, pump input
   * - VDDL
     - supply
     - 1.6 to 1.95 V
     - logic supply of the controller and the level shifters
   * - VSS
     - supply
     - 0 V
     - ground and substrate
   * - CLK
     - input
     - VDDL
     - 5 MHz clock
   * - RSTN
     - input
     - VDDL
     - power-on reset, low active; hold it low until VDD, VDDL and VREF are within their ranges, since the trim is made once, after RSTN rises
   * - VREF
     - input
     - 1.2 V
     - reference, loaded by the level string (about 1 uA), the comparator and the VCLK doubler
   * - RTRIM0 to RTRIM3
     - input
     - VDD or VSS
     - static ratio trim, code 10 (RTRIM1 and RTRIM3 to VDD) at typical
   * - LEVEL0 to LEVEL3
     - input
     - VDDL
     - output level, 6.0 V + 0.2 V x LEVEL (8.0 V at LEVEL = 10); the four pins must change within 100 ns of each other
   * - VOUT
     - output
     - 6.0 to 9.0 V
     - program and erase supply
   * - READY
     - output
     - VDDL
     - high once the loop regulates at the selected level, low from a level change until then

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Min
     - Max
   * - VDD
     - 2.7 V
     - 3.6 V
   * - VDDL
     - 1.6 V
     - 1.95 V
   * - Junction temperature
     - -40 C
     - 125 C
   * - CLK frequency
     - 5 MHz
     - 5 MHz
   * - VREF
     - 1.2 V
     - 1.2 V
   * - Load on VOUT
     - 40 pF, and 0 uA
     - 40 pF, and 10 uA

Start-up sequence
-----------------

The controller counts cycles of CLK, so every time below is the same at every
corner.

.. list-table::
   :header-rows: 1

   * - Phase
     - Cycles
     - CAL
     - RST
     - PEN
     - What happens
   * - Reset
     - while RSTN is low
     - 1
     - 1
     - 0
     - VOUT and TAP held at 0 V, pump header off, both comparator inputs at REF, level code 10. RSTN must stay low until VDD, VDDL and VREF are within range
   * - Settle
     - 32
     - 1
     - 1
     - 0
     - bias, VCLK, comparator and REF settle; the LEVEL pins are passed after two equal samples
   * - Search
     - 5 x 2
     - 1
     - 1
     - 0
     - one trim bit a step, kept or cleared on the second decision; the level code is held
   * - Connect
     - 2
     - 0
     - 1
     - 0
     - comparator input joins TAP while TAP is still at 0 V
   * - Run
     - on
     - 0
     - 0
     - 1
     - pump clocked whenever the latched decision says TAP is below REF; level changes are passed

In run, the pump's output transfer happens while CLK is high, the comparator
latches on the falling edge, and its decision runs or skips the very next
cycle. The ripple is therefore one step plus the droop of one skipped cycle. A
skipped cycle leaves PHI2 high and PHI1 low, so the idle pump sees no edge.
Release (PEN) comes about 9.1 us after RSTN rises (10.15 us from the start of the 1 us
supply ramp in the benches), half a period after RST falls, so that PEN reaches the clock
driver's latch half a period from the edges on which it closes.

Programmable level
------------------

The output level is chosen on the comparator's reference, not in the divider.
The divider's ratio is fixed near VREF / 9.0 V, and the comparator's INN
takes REF, one tap of a string of 45 equal poly resistors between VREF and
VSS, through a 16-way tree of native switches and a 1 pF filter. Tap k is
VREF (30 + k) / 45, so LEVEL sets VOUT = 6.0 V + 0.2 V x LEVEL. Because the
divider's charge is never touched, a level can change in either direction
while the loop runs.

The controller samples LEVEL[3:0] on CLK through two flops and passes a new
code only after two equal samples, so pins that move apart are never seen as
a third code if they all change within 100 ns of each other. Codes are passed
in the settle phase and in run, and held during the search, so the offset is
trimmed at the tap selected at release. After every pass the controller
ignores the comparator for 16 cycles (3.2 us) while REF settles, and READY is
low until the first settled decision above the new level that follows one
below it and the discharge's end. A lowered level is reached through a small
sink on VOUT (3.4 uA at ss_hot to 17.8 uA at ff_cold), which the controller
enables after the blank while the settled decisions say above, up to the
fourth settled decision below. The pump's first restarts after a lower carry
the charge of the higher level, and with no load only the sink takes it off.
With no load a lowered level ends between its trip point and one pump step
(about 0.19 V) above it.

.. list-table::
   :header-rows: 1

   * - LEVEL
     - Level
     - Mean, ss_hot
     - Mean, ff_cold
     - Ripple
     - Peak
   * - 0
     - 6.0 V
     - 6.043 V
     - 6.041 V
     - 0.250 to 0.302 V
     - 6.189 V
   * - 15
     - 9.0 V
     - 8.971 V
     - 8.997 V
     - 0.167 to 0.193 V
     - 9.085 V
   * - 10
     - 8.0 V
     - 7.991 V
     - 8.011 V
     - 0.196 to 0.230 V
     - 8.262 V

.. list-table::
   :header-rows: 1

   * - Level change
     - ss_hot
     - ff_cold
     - Limit
   * - 6.0 to 9.0 V, until within 2% of 9.0 V
     - 7.95 us
     - 7.35 us
     - at most 40 us
   * - 9.0 to 8.0 V, until within 2% of 8.0 V, 10 uA load
     - 5.33 us
     - 6.55 us
     - at most 40 us
   * - 9.0 to 8.0 V, until within 2% of 8.0 V, no load
     - 27.0 us
     - 7.3 us
     - at most 40 us
   * - READY after the change to 9.0 V
     - 8.35 us
     - 7.95 us
     - 
   * - READY after the change to 8.0 V, 10 uA load
     - 7.95 us
     - 6.75 us
     - 

Both tables are from the levels bench (release at LEVEL 0, LEVEL 15 40 us
after release, LEVEL 10 60 us later, 20 us holds, 40 pF and 10 uA, controller
co-simulated, extracted pump and schematic blocks), the CI run of commit
88ff932, except the no-load fall, which is the same bench with ``--at load=0``
outside CI, with the circuits, benches and controller exactly as committed in
88ff932, run just before that commit (``doc/crossings.rst``; the mean at
8.0 V is then 8.131 V at ss_hot and 8.074 V at ff_cold). The peak of a lowered
level counts from the output's first entry into its 2% band. The first pump
cycle after a fall carries the charge stored for the higher level, which gives
the 8.26 V peak at 8.0 V. With the output held at 9.0 V at ff_cold the
extracted pump's top node reaches 9.52 V and a stage-5 MIM 4.04 V (pump_load
with ``--at vhold=9.0 --at vstep=0``, ``signoff sim`` outside CI on the tree of
commit d17c2d5; the pump, clock driver and pump_load bench have not changed
since).

.. image:: levels.png
   :alt: VOUT and READY over the level schedule at ss_hot and ff_cold

Electrical characteristics
--------------------------

Minimum and maximum are over the four corners, typical is tt. Every row is
from the whole-generator bench (hvgen) unless it says otherwise.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Min
     - Typ
     - Max
     - Limit
     - Source
   * - Mean output over the 20 us hold
     - 7.976 V (ss_cold)
     - 8.003 V
     - 8.009 V (ff_cold)
     - 7.84 to 8.16 V
     - schematic, extracted pump
   * - Ripple, peak to peak
     - 0.195 V (ff_cold)
     - 0.223 V
     - 0.230 V (ss_hot)
     - at most 0.4 V
     - schematic, extracted pump
   * - Highest output, first overshoot included
     - 8.096 V (ss_cold)
     - 8.117 V
     - 8.117 V (tt)
     - at most 8.6 V
     - schematic, extracted pump
   * - Rise from release to 98% of the mean
     - 13.1 us (ss_hot)
     - 18.1 us
     - 27.9 us (ss_cold)
     - at most 40 us at ss_hot
     - schematic, extracted pump
   * - Supply current from VDD in regulation
     - 108.7 uA (tt)
     - 108.7 uA
     - 112.2 uA (ss_hot)
     - at most 220 uA at tt
     - schematic, extracted pump
   * - Supply current from VDDL in regulation
     - 0.35 uA (ss_hot)
     - 0.38 uA
     - 0.42 uA (ff_cold)
     - printed
     - controller co-simulated, so its own current is left out
   * - Comparator offset before trim, 120 samples
     - 
     - 
     - 5.35 mV (ss_hot)
     - printed
     - trim bench, schematic
   * - Comparator offset after trim, 120 samples
     - 
     - 
     - 1.08 mV (ss_cold)
     - at most 2 mV
     - trim bench, schematic
   * - Trim step, mean over 30 samples a corner
     - 0.86 mV (tt)
     - 0.86 mV
     - 0.90 mV (ss_cold)
     - at most 1.5 mV each
     - trim bench, schematic
   * - Trim step, mean plus 4.5 sigma
     - 1.16 mV (ss_hot)
     - 1.29 mV
     - 1.49 mV (ss_cold)
     - at most 1.5 mV
     - trim bench, schematic
   * - Comparator decision delay
     - 1.7 ns (ff_cold)
     - 2.5 ns
     - 4.5 ns (ss_hot)
     - at most 80 ns
     - comp_delay, schematic
   * - Comparator input noise, 10 kHz to 10 GHz
     - 115 uV (ff_cold)
     - 133 uV
     - 225 uV (ss_hot)
     - printed, an estimate from .noise
     - comp_noise, schematic
   * - Pump open loop under 10 uA
     - 9.860 V, top node 10.30 V (ss_hot)
     - 
     - 10.37 V, top node 10.82 V (ff_cold)
     - at least 9.5 V at ss_hot; our own rows: top node at most 11 V and every MIM at most 5.0 V at ss_hot and ff_cold
     - pump_open, extracted
   * - Pump current into 8.0 V
     - 28.1 uA (ss_cold)
     - 35.9 uA
     - 35.9 uA (tt); 32.6 uA at ss_hot, 34.8 uA at ff_cold
     - at least 25 uA at ss_hot, at most 50 uA at ff_cold
     - pump_load, extracted
   * - Pump line, held at 7.6 and 8.4 V (Voc, Rout)
     - 9.99 V, 73.2 kOhm (ss_cold)
     - 11.44 V, 98.2 kOhm
     - 11.58 V, 105.7 kOhm (ff_cold); 10.87 V, 90.0 kOhm at ss_hot
     - 
     - model bench, extracted pump
   * - VCLK
     - 1.90 V
     - 
     - 2.06 V
     - at most 2.75 V
     - clkdrv, schematic
   * - Divider ratio, code 10
     - 0.13357 (ff_cold)
     - 0.13369
     - 0.13381 (ss_cold)
     - 0.13333 to 0.13437
     - divider, schematic
   * - Trip point of VOUT at LEVEL 10, comparator on TAP, code 10
     - 7.960 V (ss_hot)
     - 7.970 V
     - 7.980 V (ff_cold)
     - 
     - model bench, schematic
   * - Divider hold error (injection and drift, 57 us)
     - -1.00 mV (ff, 2.7 V, 125 C)
     - -0.41 mV
     - +0.36 mV (ss_cold)
     - within 10 mV
     - divider, schematic
   * - Model against the transistors' mean
     - 0.06% (ss_hot)
     - 0.08%
     - 0.11% (ff_cold)
     - at most 1%
     - model bench, model and schematic

Ratings held
------------

Every device stays within its rating over the whole run of hvgen, and of the
pump benches, at every corner. The figures are the worst of the CI run.

.. list-table::
   :header-rows: 1

   * - Device and voltage
     - Rating
     - Worst, hvgen
     - Worst, pump open loop (ss_hot and ff_cold)
   * - g5v0d10v5, gate to source
     - 5.5 V
     - 4.51 V (ff_cold)
     - 4.41 V (ff_cold)
   * - g5v0d10v5, drain to source and gate to drain
     - 10.5 V
     - 8.12 V
     - 8.24 V (ss_hot)
   * - nfet_05v0_nvt, any two terminals
     - 5.5 V
     - 4.99 V (ff_cold)
     - 4.17 V (ff_cold)
   * - n+ diffusion or n-well above the substrate
     - 11 V
     - 8.70 V
     - 10.82 V (ff_cold)
   * - MIM capacitor
     - 5.0 V
     - 3.64 V
     - 4.67 V (ff_cold)
   * - 1.8 V devices of the analog blocks
     - 1.95 V
     - none left
     - 
   * - PMOS p+ forward bias over its own n-well
     - 0.3 V
     - 1.07 V during start-up (ff_cold), 0.48 to 0.58 V in regulation (pump_load)
     - 

The last row is not met (``signoff/pending``) after four recorded attempts
(``doc/failures.rst``). During the start-up, while the stage nodes are still
out of order, a junction of the extracted pump reaches 0.86 (ss_hot) to
1.07 V (ff_cold) forward. With the output held at 8.0 V the extracted pump
still reaches 0.48 V (ff_cold) and 0.58 V (ss_hot), n5 over the well of XMO
and XWO (pump_load from 30 to 40 us, ``signoff sim`` on commit 12864da). The
figures in this section are from the CI run of commit 12864da, extracted
pump, except where they say otherwise.

Typical curves
--------------

.. image:: startup.png
   :alt: VOUT at start-up and over 3 us of the hold, at ss_hot, tt and ff_cold

.. image:: pump_current.png
   :alt: pump current against VOUT at the four corners

.. image:: offset.png
   :alt: comparator trip point before and after trim, 120 samples

.. image:: sweeps.png
   :alt: mean output against supply and temperature from the model

.. image:: yield.png
   :alt: histogram of the mean output over 1000 model samples at tt

.. image:: lakhv_pump_layout.png
   :alt: layout of the pump

``doc/plots.py`` makes the first three and the level schedule (``levels.png``,
in the section on the levels) from the sign-off run of ``.ci/run`` on commit
88ff932 (``build/signoff/lakhv/spec``), the sweeps and the yield from the model
(``python3 model/sweeps.py``, on the parameter table that
``model/characterise.py`` made from the block benches at ratio code 10,
committed in bf24b93), and ``layout/plot_layout.py`` the layout. Over the table
(tt, ss and ff, 2.7 to 3.6 V, -40 to 125 C) the model's mean at 8.0 V stays
within 7.982 to 8.018 V, and every one of its 1000-sample yield runs at 6.0,
8.0 and 9.0 V (seed 20261223, offset, ratio and comparator noise drawn, the
noise an estimate from .noise) keeps all samples within 2%. The sweeps scatter by a few millivolts from one point to
the next because the mean over a 20 us hold depends on where the bursts fall. The pump current is the model bench's held points (7.6 and 8.4 V)
and its start-up points, with every cycle running.

Application notes
-----------------

An EEPROM program or erase pulse can start once READY is high, which is at the
first decision above the trip point, which comes with the rise: the rise to
98% of the mean takes at most 27.9 us after release (ss_cold).
The figures above are for the hold from 40 us to 60 us after release. The figures hold with 40 pF on VOUT and 0 to 10 uA. A smaller capacitance raises the ripple, and at 10 pF it is beyond the 0.4 V limit. A larger capacitance lowers the
ripple and slows the rise, and a larger current lowers the mean by about one
droop (I / (5 MHz x C_L)) more than the budget allows.

The divider holds its charge only as long as TAP does not leak, and the loop
holds TAP at REF, so a leak on TAP moves the output by its current over C_top
at every level. Each leak was cut at its cause (one junction on the
comparator's input, a dummy with no junction of its own, a T reset switch
whose middle node follows REF in the hold) and C_top was scaled to 24 stacks.
The divider bench with the comparator on TAP, read with ``gmin=1e-15``, gives
these drifts at VOUT over a 2 ms hold (``make hold``, schematic, commit
bf24b93, ratio code 10, ``doc/crossings.rst``):

.. list-table::
   :header-rows: 1

   * - Point
     - Drift
     - First and second ms
   * - ss, 2.7 V, 125 C
     - -10.92 mV/ms
     - -10.93 and -10.92 mV/ms
   * - ff, 2.7 V, 125 C, VDDL 1.6 V
     - -15.00 mV/ms
     - -15.01 and -15.00 mV/ms

A falling TAP reads the output low, so the regulated output rises at that
rate, and 5 ms adds at most 76 mV (15.1 mV/ms at ff, 3.6 V, 125 C in the
model's drift table). The drift is linear, so the longest hold within 2% of
the level is (2% of the level less the mean's error) over the drift. From the
model's means at 125 C and the divider's drifts it is at least 9.5 ms at
8.0 V and 12.2 ms at 9.0 V, but only 4.4 ms at 6.0 V, where the band is 120 mV
and the mean sits 35 to 57 mV over the level; each is worst at ff and 3.6 V
(``model/sweeps.py`` on the tables at ratio code 10). A 6.0 V pulse of 5 ms
at 125 C is therefore not held within 2% at fast process; it is listed as
unmet. A longer pulse must restart the generator through RSTN, which takes
44 cycles of calibration and a new rise.

Known limits
------------

At 9.0 V the pump has little to spare at ss, 2.7 V and -40 C: it gives about
13 uA into 9.0 V there against the 10 uA load (its line from
``model/characterise.py --levels``: Voc 9.85 V, Rout 66.0 kOhm), so a heavier
load will not reach LEVEL 15 at that corner. With no load a lowered level
settles between its trip point and one pump step above it (8.131 V at 8.0 V,
ss_hot). The levels bench runs at ss_hot and ff_cold
only.


If the comparator sticks with its decision below (EN high), the pump runs on
every cycle and VOUT rises towards the open-loop voltage of the pump, beyond
the 8.6 V row: 9.86 V at ss_hot and 10.37 V at ff_cold under 10 uA, where the
top stage node reaches 10.82 V against the 11 V junction rating and a MIM
4.67 V against its 5.0 V (pump_open, extracted, CI run of 12864da).
These hold under 10 uA at ss_hot and ff_cold only. At fast process and 125 C,
or with no load current, the top node goes beyond 11 V and a MIM beyond
5.0 V, so a stuck comparator can overstress the pump. If it sticks above, the pump never runs and VOUT
falls at 0.25 V/us under 10 uA. READY does not detect either case, so a
system that needs it must watch VOUT itself.

The trim range is about 13 mV either side of code 16, which covers 4.5 sigma of
the offset measured at ss_hot and 7.6 sigma at the other corners. Every sample
of the mismatch run trims within 2 mV.

During the start-up a p+ junction of the pump is forward-biased by up to
1.07 V for a few nanoseconds at a time, and in regulation by up to 0.58 V. The simulator counts that current as
delivered. In silicon it feeds the substrate PNP, so the rise may be somewhat
slower than simulated.
