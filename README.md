# Tresar

Tresar is a 10-bit, 2 MS/s fully differential SAR ADC hard macro on sky130 for the I and Q baseband of a
sub-GHz receiver. Bootstrapped switches sample the input onto the top plates of a capacitive DAC of 512
cap_mim_m3_1 units a side. A comparator with a two-stage preamplifier and a StrongARM latch makes twelve
decisions for ten bits under a redundant (generalized non-binary) weight vector, with split monotonic
switching that moves one group a step. The sequencer forms the output code from trim words held on pins, and
a production trim finds those words from a full-scale ramp by code density.

```
 vinp ─[bootstrap_switch]─ top_p ─┬─ cdac_side P: 11 groups + dummy, one driver a group ─┐
                                  │                                                      ├─[comparator]─ decision ─┐
 vinn ─[bootstrap_switch]─ top_n ─┴─ cdac_side N: 11 groups + dummy, one driver a group ─┘                         │
 ibias ─[bias]─ vbp to the preamp tails                                                                            │
 clk, rst_n, trim words ─[sar_sequencer]─ sample, cmp_en, dac_p[11:1], dac_n[11:1] ◄───────────────────────────────┘
                                          dout[9:0], raw[11:0], valid
```

The bench supplies vref = 1.5 V, an input common mode of 0.75 V and a 32 MHz clock. Full scale is 3.0 V
peak-to-peak differential, one LSB is 2.93 mV, and a conversion takes 16 clock cycles.

## Results

The comparator and both sampling switches are drawn (`layout/`, plots in `doc/layout/`) and every bench
simulates their extracted netlists. The DAC sides, their drivers and the bias block are still schematics with
estimated wire loads, and so is the routing between the blocks (7.5 fF a top plate in `spice/sar_core.spice`).
signoff's own table calls such a mixed netlist "schematic". Every figure below comes from
`signoff run signoff/tresar.toml`, the run that CI makes, unless the row names another configuration. The
limits are the specification's. Rows of the model, the trim and the logic flow are not built yet and are
listed in `signoff/pending`.

| Row | Limit | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| DC levels, worst error after the common offset (convert.dc_err_lsb) | 3 LSB | 0.83 | 2.17 | 2.17 | 1.00 |
| DC levels over 5 mismatch samples at tt | 3 LSB | 0.50 to 1.33 | | | |
| First conversion after power-up (convert.startup_err_lsb) | 3 LSB | 1.83 | 1.83 | 1.83 | 0.00 |
| Analog power with reference charge (convert.power_mw) | 0.8 mW | 0.231 | | | |
| Comparator decision at 1.46 mV (comparator.t_decide_ns) | 8 ns | 2.05 | 3.00 | 2.68 | 1.57 |
| Comparator input noise, estimate from .noise (comparator_noise.vn_rms_mv) | 0.7 mV rms | 0.18 | 0.11 | 0.20 | 0.44 |
| Redundancy, wrong codes over every single wrong decision | 0 | 0 | | | |

The drawn blocks alone, extracted, from `signoff run signoff/comparator.toml` and
`signoff run signoff/bootstrap_switch.toml` (zero DRC errors in KLayout and Magic, LVS matched):

| Row | Limit | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| Comparator decision at 1.46 mV (comparator.t_decide_ns) | 8 ns | 2.06 | 3.02 | 2.69 | 1.58 |
| Comparator input noise, own row in comparator.toml | 0.7 mV rms | 0.18 | 0.11 | 0.20 | 0.44 |
| Held differential value against the input (bootstrap.hold_err_lsb) | 0.8 LSB | 0.39 | 0.27 | 0.34 | 0.66 |

| Drawn block | Area | Wiring capacitance |
|---|---|---|
| comparator | 58.96 x 60.96 um, 3594 um2 | 386 fF |
| bootstrap_switch | 97.98 x 31.81 um, 3117 um2 | 220 fF |

Rows of the project's own, from `signoff run signoff/tresar.toml`:

| Row | Limit | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| Measured attenuation against the words' (attenuation.a_error_pct) | 0.05 % | 0.0004 | | | |
| Switch stress on 1.8 V devices (bootstrap.vstress_max_v) | 1.95 V | 1.865 | 1.850 | 1.803 | 1.940 |
| Switch stress on the 5 V cascode | 5.5 V | 2.55 | 2.62 | 2.56 | 2.45 |
| Switch on-resistance, inputs 0 to 1.5 V | 100 ohm | 66.7 | 69.1 | 93.3 | 63.2 |
| Sampling settling error | 0.1 LSB | 0.0001 | 0.000002 | 0.0003 | 0.0063 |
| DAC top-plate residue 13 ns after a step | 4 % | 0.00001 | 0.00003 | 0.0001 | 0.00002 |
| DAC and preamp residue at the latch edge, over its budget (settling_chain.settle_ratio_max) | 1 | 0.018 | 0.060 | 0.064 | 0.003 |
| Comparator offset, 3 sigma of 30 samples at tt (comparator_offset.vos_mv) | 20 mV | 18.6 | | | |

The measured attenuation is a = 0.98383 at tt, and the nominal words in `benches/sequencer_nominal.sv` are
generated from it by `make measured-words`. The crossings outside the sign-off corners are in
`doc/crossings.rst`.

## Running it

Two commands set up a fresh machine and run everything that matters:

```
make convert    # installs the Python packages, builds the sequencer, converts at typical on transistors
make test       # unit tests of the Python code and the sequencer's Icarus testbench
```

`make signoff` runs the whole sign-off on every configuration in `signoff/`, as CI does (`.ci/run`).
`make layout` writes the drawn blocks' GDS into `build/layout/`, and `make crossings` runs the crossings
and rewrites `doc/crossings_results.rst`.

## Sign-off

The project needs the `signoff` command, which judges what the project builds against the locked limits of the
specification (`signoff/tresar.limits.toml` and the limits of the drawn blocks). Its last line is the verdict,
and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in
`signoff/pending`, the one list of rows not yet met and parts not yet built, which CI prints at the end.

The machine image provides ngspice 45 with Icarus Verilog's ivlng for d_cosim, Icarus Verilog 13, Yosys and the
sky130 PDK under `$PDK_ROOT`, with Magic, Netgen and KLayout for signoff's layout checks. The Python packages
are in `requirements.txt`.

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | One subcircuit a file, the analog blocks and sar_core |
| rtl/ | The sequencer in SystemVerilog |
| benches/ | ngspice decks run by signoff, and the generated nominal-word wrapper |
| tresar/ | Python: redundancy search and bench measurements |
| layout/ | gdstk scripts of the drawn blocks |
| tools/ | Generators for the DAC netlist, the nominal words, the sizing tables and the layout plots, and the crossings |
| tests/ | pytest tests, the sequencer testbench and planted faults |
| doc/ | Design notes, design review, sizing tables |
| signoff/ | Configurations, locked limits and the pending list |
