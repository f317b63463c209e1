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
   maximum step or bypass=0; the testbenches carry these points. With them
   the CI run of 260d03b gave 0 flips in both top runs and in four of the six
   system cases, but 14 at fast_hot and +0.25 V. A run of that case that saved
   every sequencer net showed one mechanism for all 14: within one 0.8 ns
   step, 30 ns after a rising edge, the low comparator's output rose 1.7 V,
   the fire_up flip-flop's master followed its new data, and the solver put
   that dfrtn_1's closed slave latch in its other state for the one step, so
   fire_up dipped to 0.1 V and came back 1 ns later. The steps around it were
   0.2 to 1.4 ns, so finer decision points do not reach it. Neither 20 fF
   on the comparator outputs (against 5 fF) nor output inverters of 1 and
   2 um length in both comparators, each tried on a 160 us run of that case,
   removed the dips. In the CI run of dd8f010, with the reworked switch and
   chopper, the same case had one such dip, and slow_cold at +0.25 V had a
   second kind: fire_down and pulse_down rose together 167 ns after a falling
   edge with no down packet due, and the count read -1. The other four cases
   had no flip. The top run at +0.1 V had one as well: burst_6 rose 96.6 ns
   after a falling edge and raised OVERLOAD. Both of these came near the
   moment when the amplifier's delayed chopper phases change (107 ns after
   the falling edge at typical, 223 ns at slow_cold), where the testbenches
   carry no solver points yet. The count was
   right, and the project row register_flips_system stands pending with
   this figure. Gear integration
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

6. Repairs of the first circuits
================================

6.1 Comparator kick carried into SUM by the switches
   The in-situ packet testbench showed that the comparators' reset kicks OUT,
   and SUM through Ci, by about 19 mV on every falling clock edge, then
   -11 to -18 mV for 20 to 40 ns at fast_hot. Packet edges fall on the same
   edges, and the make-before-break overlap of two 0.6 kOhm gates shorted the
   kicked SUM into DUMP: -6.6 and -5.8 fC a packet with the comparators,
   -0.89 and -0.02 fC without them. Only a weak bridging gate now overlaps
   the SUM gate, and the SUM NMOS is widened so that its extra channel charge
   cancels the kick, which holds at fast_hot and typical but not at
   slow_cold.

6.2 Weak DUMP side alone
   A weak DUMP gate alone gave a sign-dependent error of about 1.2 fC,
   because with unequal SUM and DUMP resistance FROM's idle voltage moved by
   I times the difference and Rp's own capacitance was recharged from SUM at
   each packet. A main DUMP gate matched to the SUM side was kept.

6.3 Chopper toggling during the comparator kick
   With non-overlapping chopper phases INN still delivered -7.1 fC over the
   offset window at fast_hot, and +0.03 fC with the comparator clock held.
   CHOP toggles on the falling edge on which the comparators kick OUT and
   SUM, and an input gate that leaves SUM during the kick takes its charge to
   VCM. Each CHOP edge is now delayed by its own ramp cell until SUM has
   settled, and the two cells are identical, so the duty stays at 50 %.
   The delay has its own cost: at slow_cold it is 223 ns, so a packet spends
   1.22 us in one chopper phase and 0.78 us in the other, and 5 mV of
   amplifier offset moves the gain figure by 0.241 % (row offset_step_gain,
   pending), against 0.042 % at typical.

6.4 Delay line with unequal edges
   The first chopper delay, four current-starved inverters, delayed the two
   CHOP edges 11 to 14 ns apart at fast_hot, because its first stage saw
   CHOP's slower edge in one direction. One ramp cell for each edge, each
   driven by a like inverter, brought the difference to 1.2 ns.

6.5 Offset uncovered by the chopper repair
   Once the pumped charge was gone, fast_hot read -12 to +206 uV over ten
   samples, against -159 to -14 uV before. About +75 uV of it is not
   chopped: at fast_hot the cascode drains sit 0.25 V apart and XC2B has
   only 0.1 V across it, so the cascode sources, outside the folding
   chopper, differ by 3 to 4 mV. Low-threshold folding sinks (2/0.5) cut the
   nominal part to -38 uV but raised the raw offset; 4/1 sinks cost the phase
   margin (48.6 deg). Neither was kept, and the row stands pending.

6.6 Drawn amplifier slower than its schematic
   The drawn lifra_amp passes DRC and LVS, but on its extracted netlist the
   amplifier loop has a phase margin of 26.8 deg at fast_hot and 7.5 MHz at
   slow_cold, against 58.0 deg and 8.8 MHz on the schematic. Which extracted
   capacitances move the poles has not been traced yet, so the converter
   configuration still judges the schematic.

6.7 Held chopper that ran
   In the offset testbench's held run, ``alter`` of the chopper source
   placed before ``reset`` was lost and the chopper ran. A check that CHOP
   stays still in the held run caught it, and the alter now follows the
   reset.
