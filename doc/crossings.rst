.. ----------------------------------------------------------------------------
.. crossings.rst    block figures at the range crossings
.. ----------------------------------------------------------------------------

=====================
lifra range crossings
=====================

1. Conditions
=============

The three corners of the specification pair fast transistors with a high
supply and heat, and slow ones with a low supply and cold. The crossings
below pair them otherwise. Each was run once, outside CI, with the shortest
testbench of each block through ``signoff/crossings/lifra_crossings.toml``,
which adds these corners to the converter's configuration. Every figure is
from the schematic.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Transistors
     - Supply
     - Temperature
     - Resistors and capacitors
   * - ff_low_supply_hot
     - ff
     - 1.62 V
     - 85 C
     - typical
   * - ss_res_cap_low
     - ss
     - 1.8 V
     - 27 C
     - low
   * - ff_res_cap_high
     - ff
     - 1.8 V
     - 27 C
     - high

2. Figures
==========

The table below gives each block's figures at the three crossings, with the
project rows that judge them at the specification's corners.

.. list-table::
   :header-rows: 1

   * - Figure (row, limit)
     - ff_low_supply_hot
     - ss_res_cap_low
     - ff_res_cap_high
   * - comparator decision at 5 mV (comparator_decision, at most 200 ns)
     - 59.5 ns
     - 55.5 ns
     - 62.5 ns
   * - comparator supply current, larger of the two
     - 0.28 uA
     - 0.25 uA
     - 0.28 uA
   * - bias settling after the 1 us ramp (bias_startup, at most 50 us)
     - 3.05 us
     - 3.88 us
     - 4.38 us
   * - bias block current with its outputs
     - 1.25 uA
     - 1.42 uA
     - 0.98 uA
   * - TEST mux Ron over 0.4 to 1.4 V (mux_ron, at most 100 Ohm)
     - 23.1 Ohm
     - 28.8 Ohm
     - 17.6 Ohm
   * - TEST mux leakage into OUT (mux_leak, at most 0.5 nA)
     - 31.3 nA
     - 0.0006 nA
     - 0.0012 nA

The comparators and the bias block hold their rows at every crossing.

3. TEST mux leakage at a low supply and heat
============================================

At ff, 1.62 V and 85 C the TEST mux leaks 31.3 nA into OUT with TEST high
and VIN at 1.4 V, and 8.1 nA with TEST low and VCM at 1.4 V, against
0.5 nA. The off branch's outer low-threshold PMOS then has its gate only
0.22 V above its source, so its subthreshold current flows into the middle
node, and the small clamp that holds that node at the closed branch's input
lets it rise far enough for the inner gates to leak into OUT. The case
stands in ``signoff/pending`` with this figure. A standard-threshold outer
PMOS or a stronger clamp would lower it, at a cost in Ron near 0.9 V at
slow_cold that has not been measured.

4. Not run
==========

The amplifier loop, the offset, gain and in-situ packet testbenches and the
steering switch's own figures were not run at the crossings, because those
blocks were being reworked when the crossings were run.
