Lakhv datasheet
===============

Lakhv makes a regulated 8.0 V rail for EEPROM program and erase from a 2.7 to
3.6 V supply. It needs a 5 MHz clock and a 1.8 V logic supply, a 1.2 V
reference and a power-on reset. After the reset is released it settles for 32
clock cycles, trims its comparator in 10 cycles, joins the comparator to the
divider in 2 more and then pumps. From release it reaches 8.0 V in about
11 us into 40 pF and 10 uA.

Every figure below is from the schematic, with estimated wire loads, in the
sign-off run of ``.ci/run`` on commit c0ffd51 (``make test``, which runs
``signoff run signoff/lakhv.toml``). Nothing here comes from an extracted layout yet, and
the model is not built yet.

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
     - power-on reset, low active
   * - VREF
     - input
     - 1.2 V
     - reference
   * - RTRIM0 to RTRIM3
     - input
     - VDD or VSS
     - static ratio trim, code 9 (RTRIM0 and RTRIM3 to VDD) at typical
   * - VOUT
     - output
     - 8.0 V
     - program and erase supply
   * - READY
     - output
     - VDDL
     - high from the first decision above the trip point

Operation
---------

The controller counts clock cycles, so the sequence is the same at every
corner. While RSTN is low, the divider's TAP and VOUT are held at 0 V, the
pump's header is off and both comparator inputs sit at VREF. The search sets
one trim bit on a rising edge, lets the comparator latch on the next two
falling edges, and clears the bit if the later decision says "above". Then the
comparator input joins TAP while TAP is still held at 0 V, so no charge is
shared onto the divider. In run, the pump's output transfer happens while CLK
is high, the comparator latches on the falling edge and its decision runs or
skips the very next cycle. A skipped cycle leaves PHI2 high and PHI1 low, so
the pump sees no edge while idle.

The pump's flying capacitors swing on VCLK, which is twice VREF less one
native threshold (about 1.9 V), so the pump's strength barely depends on VDD.

Whole generator
---------------

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - Limit
   * - Mean output over the hold (V)
     - 7.977
     - 7.985
     - 7.961
     - 7.981
     - 7.84 to 8.16
   * - Ripple, peak to peak (V)
     - 0.212
     - 0.237
     - 0.186
     - 0.211
     - at most 0.4
   * - Highest output (V)
     - 8.091
     - 8.093
     - 8.064
     - 8.098
     - at most 8.6
   * - Rise from release to 98% of the mean (us)
     - 10.8
     - 10.8
     - 11.2
     - 11.4
     - at most 40 at ss_hot
   * - Supply current in regulation (uA)
     - 95.6
     - 102.4
     - 104.9
     - 98.4
     - at most 220 at tt
   * - Trim code found
     - 16
     - 16
     - 16
     - 16
     - neither 0 nor 31

These are from the whole-generator run (hvgen) without mismatch, so the
comparator's trim lands on code 16 at every corner. The supply currents are
averaged on waveforms resampled to a 5 ns grid, which misses the currents of
sub-nanosecond edges, so the VDD figure may read low and the logic supply's
(printed as 0.002 uA) is not given here. ``signoff/pending`` lists this.

.. image:: hvgen_vout.png
   :alt: VOUT at tt, ss_cold and ff_cold, the whole run and 3 us of the hold

The plot is written by ``doc/plot_hvgen.py`` from the runs of ``.ci/run`` on
commit c0ffd51.

Blocks
------

.. list-table::
   :header-rows: 1

   * - Figure
     - Result
     - Corner
     - Limit
   * - Pump open loop under 10 uA
     - 10.32 V
     - ss_hot
     - at least 9.5 V (extracted), 9.8 to 10.6 V on the schematic
   * - Highest pump node, open loop
     - 10.66 V
     - ss_hot
     - 11 V junction rating
   * - Pump current into 8.0 V
     - 32.0 uA
     - ss_hot
     - at least 25 uA (stretch)
   * - Pump current into 8.0 V
     - 31.3 uA
     - ff_cold
     - at most 50 uA (one step of 0.25 V into 40 pF)
   * - VCLK, highest
     - 2.06 V
     - ss_hot
     - at most 2.75 V
   * - Comparator offset before trim, worst of 120 samples
     - 6.66 mV
     - every corner
     - printed
   * - Comparator offset after trim, worst of 120 samples
     - 1.16 mV
     - ss_cold
     - at most 2 mV
   * - Trim step next to the code found, worst
     - 1.34 mV
     - ss_cold
     - at most 1.5 mV
   * - Comparator decision delay
     - 3.4 ns
     - ss_hot
     - at most 80 ns
   * - Comparator input noise, 10 kHz to 10 GHz (estimate from .noise)
     - 139 uV
     - tt
     - printed
   * - Bias start-up after the supply settles
     - 0.06 us
     - ss_cold
     - at most 5 us
   * - Divider ratio, code 9
     - 0.14927 to 0.15003
     - all
     - within 0.5% of 0.14969
   * - Ratio change, one MIM dielectric 10% high and the other 10% low
     - 0.031%
     - ff_cold
     - at most 0.1%
   * - Divider hold error over 70 us
     - -2.5 mV at VOUT
     - ss_hot
     - within 10 mV

The trim range is about +14 to +17 mV, which covers at least 5.9 sigma of the
offset at every corner. It is narrower than the plan's 23 mV because 15 steps
of at most 1.5 mV above code 16 cannot reach 23 mV.

Not yet covered
---------------

The pump is not drawn, so its open-loop and drive rows are met on the
schematic only. The model, the OpenROAD flow of the controller and two of the
planted faults are not built. ``signoff/pending`` lists each of them.
