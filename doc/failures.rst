.. ----------------------------------------------------------------------------
.. failures.rst    design failures met, with cause and fix
.. ----------------------------------------------------------------------------

=======================
lifra design failures
=======================

Each failure below was met in simulation while the first circuits were built.
Each note gives the cause and the fix.

1. Comparators
==============

1.1 Kickback onto the ladder
   With 2 pF on each ladder tap, the high tap moved 7.7 mV at each clock edge,
   more than the 5 mV overdrive, and decisions went wrong. Each tap now has
   10 pF of MIM capacitance, which holds it within about 2 mV.

1.2 Output glitch at the clock edge
   Charge sharing from the tail node made both latch outputs dip to the NAND
   threshold, and the SR latch raced to the wrong state. The cross-coupled
   PMOS pair is now low-threshold, and the current limiter sits next to the
   common source node with the clock switch below it.

1.3 Slow decisions after the limiter moved
   The large tail device coupled the clock edge into IBIAS and pulled it down
   by 0.12 V, so decisions took 150 ns. The tail device is now w=4 l=1, and a
   MOS capacitor holds IBIAS.

1.4 Low comparator over its current budget
   Short-channel inverters driven by slowly moving latch outputs conducted
   from supply to ground (0.31 uA). The buffer and clock inverters are now
   long-channel, and a 20 nA PMOS bias leg sets the limit.

1.5 Leakage at fast_hot
   Low-threshold PMOS at L = 0.35 leak about 0.13 uA/um at fast_hot, which
   gave 0.66 uA per comparator. The low-threshold latch devices are now
   L = 1 and the tail switch is a standard-threshold device.

1.6 High comparator holding its last decision
   The NAND gates loaded the two latch outputs unequally, depending on their
   state, and at typical every 1 was missed. Equal inverter buffers now sit
   between the StrongARM outputs and the NAND latch.

2. Bias
=======

2.1 Start-up bench passed without a start-up circuit
   In the kit's models the weak-inversion core starts by itself from
   leakage, so removing the start-up circuit still passed at every corner.
   The startup testbench adds a 2 nA sink on the core's NMOS gate node,
   standing for the junction leakage that holds a real core off. With it, the
   bench fails when the start-up device is removed, and the reference run
   carries the same sink.

2.2 No long pull-up model
   The kit has no pfet_01v8 model at w=0.42 beyond l=20, so the start-up
   pull-up is four l=20 devices in series.

3. Switches and resistors
=========================

3.1 Charge figure set by the time step
   The default chgtol of 10 fC is larger than the packet charge figure, which
   read 6.3 fC at a 0.2 ns step and 2.3 fC at 0.1 ns. The switch testbench
   runs with reltol=1e-4, abstol=1e-12 and chgtol=1e-17, and then agrees
   within 0.01 fC between 0.1 and 0.05 ns steps and between trap and gear.

3.2 Net packet charge of +2.8 fC
   The first steering gate had NMOS 4/0.35 against PMOS 8/0.35 with the PMOS
   gate driven one inverter earlier, so the channel charges were unequal.
   The PMOS gate is now driven through an always-on transmission gate matched
   to the inverter, and both devices are 4/0.35.

3.3 Idle current at fast_hot
   Minimum-length pfet_01v8 leaks about 57 nA/um at 1.98 V and 85 C, which
   gave 1.8 uA per TEST mux and 0.27 uA per switch. Logic PMOS are now
   L = 0.25, giving 0.24 nA and 0.17 nA.

3.4 TEST mux Ron margin at slow_cold
   With 200/600 um gates the mux read 90 Ohm at slow_cold. The gates are now
   240/720 um, giving 75 Ohm.

4. Testbenches
==============

4.1 Figures lost at the end of a deck
   Vectors made with ``let`` stay in their own analysis plot, so echoes after
   a later analysis failed with "no such variable". Each figure is now echoed
   right after its own analysis.

5. Converter
============

5.1 Sequencer flip-flops changing state between clock edges
   In the first system runs the slot, ZERO and comparator registers of the
   transistor-level sequencer changed state at rising CLK edges and during
   growing time steps after them, so ZERO closed again in mid conversion,
   packets were lost (count errors of -7 and +5 at half scale) and OVERLOAD
   read high at valid inputs. Saving the flip-flop's inner nodes showed every
   node of one cell flipping within a single solver step (1.7 ns on a clock
   edge, 12 ns a little later) while its clock and data were still. Neither
   reltol=1e-4, gear integration, gmin, rshunt nor the other matrix solver
   removed the flips. Two changes together did, on an 80 us run that had
   shown six: a point every nanosecond through each 5 ns clock edge, and
   chgtol=1e-15, because the default charge tolerance of 10 fC is larger than
   the charge on a flip-flop's node, so the step control never saw those
   nodes. Either change alone left flips. The system and top testbenches
   carry both, at about 1.4 times the run time. In CI the flips came back in
   one run, at fast_hot and -0.25 V, where the slot register changed state off
   its clock edge and packets landed on odd edges (+9 counts). That row stays
   pending. chgtol=1e-16 removed every flip of the 80 us typical run at 2.3
   times the run time, and gave -1 count for the fast_hot case in one system
   run outside CI (12 minutes), but the testbench does not carry it yet
   because the whole CI has not been run with it. The pin's 5 ns edges also
   exceed the cells' 1.5 ns transition limit, so the sequencer and the counter
   take CLK through a kit clock buffer.

5.2 First window after reset two counts short
   ZERO leaves OUT at VCM, 0.2 V or two packets of charge from either
   threshold, and no packet is fired until OUT has crossed it. A count window
   that opens with ZERO read -3 at +0.25 V (typical, schematic). The system
   and top testbenches now open their 256-clock window 32 clocks after ZERO
   opens, and the first SAMPLE after reset must come at least 32 clocks after
   RESET_N rises.
