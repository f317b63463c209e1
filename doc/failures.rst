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
   run outside CI (12 minutes). Design failure 5.3 gives the settings that
   replaced these. The pin's 5 ns edges also
   exceed the cells' 1.5 ns transition limit, so the sequencer and the counter
   take CLK through a kit clock buffer.

5.2 First window after reset two counts short
   ZERO leaves OUT at VCM, 0.2 V or two packets of charge from either
   threshold, and no packet is fired until OUT has crossed it. A count window
   that opens with ZERO read -3 at +0.25 V (typical, schematic). The system
   and top testbenches now open their 256-clock window 32 clocks after ZERO
   opens, and the first SAMPLE after reset must come at least 32 clocks after
   RESET_N rises.

5.3 Registers racing through on an edge and flipping after it
   Once the system and top testbenches counted every register change away
   from a falling clock edge, flips were found in runs whose counts looked
   right. Full 304 us system runs of the reworked logic, outside CI, gave the
   counts below, each over the six corner and input cases unless named.

   .. list-table::
      :header-rows: 1

      * - Clock edge points, options
        - Register flips a run
      * - plain 5 ns edges, default chgtol
        - 24 to 682
      * - plain 5 ns edges, chgtol=1e-15
        - 649 to 1060
      * - plain edges, 20 fF on the sequencer clock, chgtol=1e-15
        - 510 to 840 (four cases)
      * - kit cells extracted from their layout, plain edges, default chgtol
        - 366 and 518 (two cases)
      * - a point every 1 ns, chgtol=1e-15
        - 3 at fast_hot -0.25 V, 1 at typical +0.25 V
      * - a point every 0.4 ns from 1.0 to 3.8 ns, chgtol=1e-15
        - 0 and 0 (the same two cases)
      * - a point every 0.4 ns from 2.2 to 4.2 ns, chgtol=1e-15
        - 0 to 7, all mid-cycle
      * - the same with xmu=0.3, 0.1, 0.05 or 0
        - 0 to 5, the most at slow_cold +0.25 V, all mid-cycle (nine runs)

   Two kinds were seen. With coarse steps through the clock edge, the slot
   and chop registers toggled twice within 0.5 ns, because in one long step
   both latches of a flip-flop were solved open. Points every 0.4 ns where the
   clock buffers switch removed these. The second kind came 15 to 100 ns after
   a rising edge, while the comparators decided, in steps of 3 ns: a latch
   that held its state flipped in one step and then rang by 20 mV from step
   to step, the trapezoidal rule's undamped mode on a node of well under
   1 fF. Such a flip of a pulse register adds a count, and one of
   overload_seen raised OVERLOAD at +0.1 V in a top run. Damping the
   trapezoidal rule (xmu) cut these flips at no cost but did not end them.
   The testbenches carry the 0.4 ns points from 2.2 to 4.2 ns, chgtol=1e-15
   and xmu=0.1, and the project rows register_flips_system and
   register_flips_top fail any run with a flip left. Those full runs on a
   faster machine still gave 0 to 4 flips over the six system cases and 1
   in the top run at +0.1 V, all 20 to 115 ns after a rising edge. Points
   every 10 ns from 5 to 145 ns after each rising edge, where each point
   restarts ngspice with a short first-order step, gave 0 flips and 0 counts
   in the worst case (slow_cold, -0.25 V) at 1.12 times its run time, against
   0 flips at 2.2 times with reltol=1e-4 and 2 or 3 flips with a 20 ns
   maximum step or bypass=0; the testbenches carry these points, and their
   other cases are not yet run with them. Gear integration
   (2.3 times the run time on a 60 us case) and chgtol=1e-16 (2.3 times, from
   5.1) were not carried for CI time.

5.4 Converter testbenches not shortened by the leaner logic
   The logic was reworked to cut the testbench time: the comparator and
   last-sign registers were removed from the sequencer (800 to 671
   transistors) and the counter was rewritten around a carry chain with
   clock gates, so that its count and outputs hold without feedback
   multiplexers (1720 to 1385 transistors). On 60 us runs at typical the
   system testbench took 3 % to 14 % less time and the top testbench 7 % to
   10 % less, within the machine's run-to-run spread of about 10 %. Clock gating
   did not pay for itself in solver time: 32 flip-flops with their clock held
   cost as much per solver iteration as 32 clocked ones with still data
   (57.5 s and 57.2 s on one 33 us deck), because ngspice evaluates the
   charge model of every device at every iteration even where it bypasses
   the current model, and the predictor iteration of each step is never
   bypassed. A solver iteration of the top testbench costs about three times
   one of the system testbench, in proportion to its devices, so the
   counter's own transistors set its time, not their switching. The points
   that remove the edge flips cost about 10 % more than points every
   nanosecond. Both testbenches therefore take about as long as before: on
   the slower machine 20 to 24 minutes a system run and about an hour a top
   run with eight runs side by side, on a faster one 6 minutes and 18 to 22
   minutes. The speed-up that the plan asks for is not
   reached; design failure 5.3 and the testbench times in the README give
   the figures.
