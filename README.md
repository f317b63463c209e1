<!-- ------------------------------------------------------------------------
     README.md    lifra charge-balancing voltage-to-frequency converter
     ------------------------------------------------------------------------ -->

# lifra

lifra is a microwatt charge-balancing voltage-to-frequency converter in SKY130
for a sensor transmitter that runs on 4-20 mA loop power. It is a synchronous
first-order delta-sigma modulator with a 12-bit up/down counter. The input
current (VIN - VCM)/Rin is integrated on 20 pF by a chopped amplifier, and two
clocked StrongARM comparators watch the integrator against 1.1 V and 0.7 V.
Each comparator decision fires a reset packet of two clock periods through a
500 kOhm res_high_po resistor matched to Rin, so the packet rate is
Fout = (Vin/Vref)·Fclk/2 with Fclk = 1 MHz and Vref = 0.5 V.

```
 VIN ──[TEST mux]──Rin──[dummy]──┐                  ┌──► high comparator ─┐
 VCM ──┘                         SUM ──[amp]── OUT ─┤                     ├─► sequencer ─► counter ─► COUNT[11:0]
 VREFP ─[copy]─RpP─[steer]───────┤   └─Ci─┘ └ZERO┘  └──► low comparator  ─┘      │ FIRE, CHOP, ZERO
 VREFN ─[copy]─RpN─[steer]───────┘      (idle Rp ends to VCM_DUMP)                └─► PULSE_UP/DOWN, OVERLOAD
```

The integrator amplifier is a complementary-input symmetric folded cascode
with chopper cross-switches at its input and at the folding nodes of both
cascode halves, followed by a class-AB output stage with Miller compensation.
The chopper toggles on odd falling clock edges and packets start on even
ones, so every packet spends one clock in each chopper phase.

## 1. Results

The table below gives each row of the specification and each project row
with its figure. RESULTS_TABLE

## 2. Setting up and running

The project needs the tools of this machine's image: ngspice, Yosys with
read_slang, Icarus Verilog, the sky130A PDK under `PDK_ROOT`, and `signoff`,
the sign-off command that judges every row. Only a last line of
`SIGNOFF PASS` from `signoff run` means signed off. `SIGNOFF OPEN` means that
everything that failed is listed in `signoff/pending`.

On a fresh machine, two commands do all the set-up and work. The first
synthesises the logic and runs the whole converter, with every block and all
its logic as transistors, at the typical corner. The second runs the
project's own tests.

```
make converter
make test
```

`bash .ci/run` does what CI does: it installs the Python packages, builds
the gm/ID tables and the logic netlists, runs the tests, runs
`signoff run` on every configuration in `signoff/` and prints
`signoff/pending`.

## 3. Layout of the repository

The files are arranged as shown below.

| Folder | Contents |
|---|---|
| `cells/` | one SPICE subcircuit a leaf block, and the parents `lifra_integrator`, `lifra_core` and `lifra` |
| `rtl/` | `lifra_sequencer.sv` and `lifra_counter.sv` |
| `benches/` | ngspice testbenches and their measurement scripts |
| `tools/` | gm/ID table generator, Yosys script and the JSON-to-SPICE writer |
| `signoff/` | the locked limits, the configuration and the pending list |
| `tests/` | tests of the scripts, planted faults in `tests/faults/` |
| `doc/` | design review table and design failures |
| `model/` | the error and noise model, not written yet |

## 4. Testbench times

BENCH_TIMES
