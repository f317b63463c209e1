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
with its worst figure over the corners that the row names. Every figure is
from the schematic (no block is drawn yet), from `signoff run
signoff/lifra.toml` in the CI run of commit 2b4f99b. The logic, the
wire loads and the solver points of the system and top testbenches have
changed since, and the whole CI has not been run on them yet; runs of
single testbenches outside CI with the new logic gave counts_half_scale -1
to 0 at every corner, top count errors +0.2 (-0.45 V) and +0.4 (+0.1 V) and
10.0 uA, with the register flips that `signoff/pending` lists. A row marked pending is
listed in `signoff/pending` with its reason. The offset and amplifier rows
ask for the extracted core, and they are judged on the schematic until
lifra_amp is drawn.

| Row | Limit | Figure | Corners | State |
|---|---|---|---|---|
| supply_current | at most 16 uA | 10.2 uA (-0.45 V); 9.9 uA at +0.1 V | typical, -0.45 V and +0.1 V | met |
| function_typical | within +/-2 counts | -0.8 (-0.45 V); +0.4 at +0.1 V | typical, -0.45 V and +0.1 V | met |
| counts_half_scale | within +/-2 counts | +9 (fast_hot, -0.25 V); 0 and 0 at typical and slow_cold, -1 at fast_hot +0.25 V | every corner, +/-0.25 V | pending |
| offset | within +/-150 uV | -166 uV (fast_hot, sample 8); typical -91 to +72, slow_cold -73 to +125 | every corner, 10 samples | pending |
| gain_error | within +/-0.5 % | +0.363 % (fast_hot, -0.25 V) | every corner, +/-0.25 V | met |
| gain_error_mismatch | within +/-0.5 % | +0.378 % (sample 8, -0.25 V) | typical, 10 samples | met |
| amp_dc_gain | at least 66 dB | 100.9 dB (fast_hot) | every corner | met |
| amp_phase_margin | at least 55 deg | 66.1 deg (fast_hot) | every corner | met |
| bias_startup | at most 50 us | 4.96 us (typical) | every corner, 1 us and 200 us ramps | met |
| inl, model_agreement, input_noise | | not built | | pending |
| logic_bench, logic_reset | 0 | 0 and 0 | RTL | met |
| flow rows | | not built | | pending |
| gain_error_sparse (project) | within +/-0.5 % | +0.540 % (fast_hot, -62.5 mV) | every corner, +/-62.5 mV | pending |
| overload_in_range (project) | OVERLOAD low | low at both inputs | typical, -0.45 V and +0.1 V | met |
| amp_unity_gain (project) | 10 to 25 MHz | 11.9 to 14.9 MHz | every corner | met |
| comparator_decision (project) | at most 200 ns | 72.5 ns (fast_hot) | every corner | met |
| switch_ron (project) | at most 5 kOhm | 1.50 kOhm (slow_cold) | every corner | met |
| switch_charge (project) | within +/-1 fC | +0.76 fC (typical) | every corner | met |
| switch_skew (project) | at most 1 ns | 0.48 ns (slow_cold) | every corner | met |
| mux_ron (project) | at most 100 Ohm | 75.2 Ohm (slow_cold) | every corner | met |
| mux_leak (project) | at most 0.5 nA | 0.26 nA (fast_hot) | every corner | met |
| resistor_match (project) | sigma at most 0.06 % | 0.034 % (sample sigma) | typical, 10 samples | met |

Over the corners each comparator draws 0.21 to 0.36 uA and the bias block
0.83 to 1.57 uA with its outputs (comparator and startup testbenches,
schematic, same run). The comparators exceed their 0.3 uA budget at
fast_hot, and the bias block its 1.5 uA budget, which the 16 uA row at
typical does not see.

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
the gm/ID tables, the logic netlists and the amplifier's GDS, runs the tests, runs
`signoff run` on every configuration in `signoff/` and prints
`signoff/pending`.

## 3. Layout of the repository

The files are arranged as shown below.

| Folder | Contents |
|---|---|
| `cells/` | one SPICE subcircuit a leaf block, and the parents `lifra_integrator`, `lifra_core` and `lifra` |
| `rtl/` | `lifra_sequencer.sv`, `lifra_counter.sv` and the counter's `lifra_clock_gate.sv` |
| `benches/` | ngspice testbenches and their measurement scripts |
| `tools/` | gm/ID table generator, Yosys script and the JSON-to-SPICE writer |
| `signoff/` | the locked limits, the converter's configuration, the drawn amplifier's configuration `lifra_amp.toml`, the pending list, and in `crossings/` a configuration for the range crossings that CI does not run |
| `layout/` | `lifra_amp.py`, the gdstk script that draws the amplifier into `build/gds/lifra_amp.gds` |
| `tests/` | tests of the scripts, planted faults in `tests/faults/` |
| `doc/` | design review table, design failures, range crossings, and the layout plot `lifra_amp_layout.png`, made by `make layout-plot` from the built GDS |
| `model/` | the error and noise model, not written yet |

## 4. Testbench times

The table below gives the wall time of one run of each testbench in the CI
run of commit 2b4f99b on eight cores, where signoff ran up to eight
simulations side by side. That whole CI took 32 minutes and 160 CPU minutes,
against the plan's aim of 120 CPU minutes, so on a two-core machine it would
take about 80 minutes.

| Testbench | Runs | Time a run |
|---|---|---|
| top | 2 | 29 to 31 min |
| system | 6 | 10 min |
| offset | 30 | 1.0 min |
| gain | 32 | 0.5 min |
| switch | 3 | 40 s |
| comparator | 3 | 11 s |
| amp_loop, startup, resistor_match, logic | 3, 3, 10, 1 | a few seconds |

The top and system testbenches carry a point every nanosecond on each clock
edge and chgtol=1e-15, which the transistor-level flip-flops need (design
failure 5.1 in doc/failures.rst), at about 1.4 times the run time.
