# Tresar

Tresar is a 10-bit, 2 MS/s fully differential SAR ADC hard macro on sky130 for the I and Q baseband of a
sub-GHz receiver. Bootstrapped switches sample the input onto the top plates of a capacitive DAC of 512
cap_mim_m3_1 units a side. A comparator with a two-stage preamplifier and a StrongARM latch makes twelve
decisions for ten bits under a redundant (generalized non-binary) weight vector, with split monotonic
switching that moves one group a step. The sequencer forms the output code from trim words held on pins, and
a production trim finds those words from a full-scale ramp by code density.

```
 vinp ─[bootstrap_switch, dummy from vinn]─ top_p ─┬─ cdac_side P: 11 groups + dummy, one driver a group ─┐
                                                   │                                                      ├─[comparator]─ decision ─┐
 vinn ─[bootstrap_switch, dummy from vinp]─ top_n ─┴─ cdac_side N: 11 groups + dummy, one driver a group ─┘                         │
 ibias ─[bias]─ vbp to the preamp tails          vref, avdd: 202 pF and 51 pF of decoupling to avss                                │
 clk, rst_n, trim words ─[sar_sequencer]─ sample, cmp_en, dac_p[11:1], dac_n[11:1] ◄────────────────────────────────────────────────┘
                                          dout[9:0], raw[11:0], valid
```

The bench supplies vref = 1.5 V, an input common mode of 0.75 V and a 32 MHz clock. Full scale is 3.0 V
peak-to-peak differential, one LSB is 2.93 mV, and a conversion takes 16 clock cycles. Every converter
bench feeds vref and avdd through 2 nH and 1 ohm of package and returns ground through 1 nH and 0.5 ohm.
Each sampling switch carries a held-off copy of its device from the opposite input, so the open switches'
feedthrough cancels.

## Results

The datasheet, `doc/datasheet.rst`, gives the pins, the timing, the supply and reference network, the trim
procedure and every figure at every corner. The comparator and both sampling switches are drawn (`layout/`,
plots in `doc/layout/`) and every bench simulates their extracted netlists. The DAC sides, their drivers, the
bias block and the decoupling are still schematics with estimated wire loads, and so is the routing between
the blocks (7.5 fF a top plate in `spice/sar_core.spice`). signoff's own table calls such a mixed netlist
"schematic". Linearity over long records comes from the real-number model in `model/`, whose parameters are
simulated on that same netlist at each corner. Every figure below comes from `signoff run
signoff/tresar.toml`, the run that CI makes, and the limits are the specification's. What is still open is
listed in `signoff/pending`.

| Row | Limit | tt | ss_cold | ss_hot | ff_hot | Source |
|---|---|---|---|---|---|---|
| SNDR after trim, -0.5 dBFS of the trimmed full scale near Nyquist, 4096 samples (model.sndr_db) | 54 dB | 60.99 | 61.17 | 61.02 | 60.34 | model |
| SFDR after trim (model.sfdr_db) | 66 dB | 75.54 | 79.00 | 76.37 | 73.12 | model |
| INL after trim by code density (model.inl_trim_lsb) | 1.5 LSB | 0.29 | 0.24 | 0.27 | 0.40 | model |
| INL before trim, nominal words, reachable codes (model.inl_raw_lsb) | reported | 0.81 | 0.79 | 0.83 | 0.83 | model |
| Model against transistors on the DC levels, three quarter-LSB offsets (agreement.max_diff_lsb) | 1 LSB | 0 | 0 | 1 | 0 | both |
| DC levels at -460.5, -255.5, -51.5, 102.5, 179.5 and 486.5 LSB from mid-scale, worst error after the common offset, the mean of the six errors (convert.dc_err_lsb) | 3 LSB | 0.83 | 2.83 | 2.00 | 1.67 | transistors |
| DC levels over 5 mismatch samples at tt | 3 LSB | 0.67 to 1.33 |  |  |  | transistors |
| First conversion after power-up (convert.startup_err_lsb) | 3 LSB | 1.17 | 2.17 | 2.00 | 0.67 | transistors |
| Analog power with reference charge, at the ideal sources (convert.power_mw) | 0.8 mW | 0.267 |  |  |  | transistors |
| Comparator decision at 1.46 mV (comparator.t_decide_ns) | 8 ns | 2.81 | 4.43 | 3.78 | 2.19 | transistors |
| Comparator input noise, estimate (comparator_noise.vn_rms_mv) | 0.7 mV rms | 0.16 | 0.11 | 0.17 | 0.30 | transistors |
| Redundancy, wrong codes over every single wrong decision | 0 | 0 |  |  |  | search |
| Sequencer bench failures, reset test unknown outputs | 0 | 0, 0 |  |  |  | RTL |
| Sequencer setup and hold slack, slow and fast, 5 % derate | 0 ns | 0.532, 0.241 |  |  |  | routed layout |
| Sequencer route violations | 0 | 0 |  |  |  | routed layout |
| Trim words against the model's drawn weights (own row, model.trim_weight_error_lsb) | 0.1 LSB | 0.038 | 0.037 | 0.037 | 0.056 | model |
| Model against transistors on a 984 kHz tone, 32 conversions (own row, tone_agreement.max_diff_lsb) | 1 LSB | 1 |  |  |  | both |

The stretch rows (SNDR 57 dB, SFDR 72 dB) hold at every corner. With the kit's unit matching and at four
times it the trim gives the SNDR of the plain words 2 p(k+1), and the nominal words, scaled for an untrimmed
part's gain, cost 2.1 to 2.8 dB by themselves. At eight times the kit's mismatch the trim lifts SNDR by
0.83 dB over the plain words at tt. The drawn blocks alone, from `signoff run signoff/comparator.toml`
and `signoff run signoff/bootstrap_switch.toml` (zero DRC errors in KLayout and Magic, LVS matched, the
comparator extracted with wire resistance):

| Row | Limit | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| Comparator decision at 1.46 mV (comparator.t_decide_ns) | 8 ns | 3.07 | 4.84 | 4.01 | 2.39 |
| Comparator input noise, own row in comparator.toml | 0.7 mV rms | 0.16 | 0.12 | 0.16 | 0.36 |
| Held differential value against the input (bootstrap.hold_err_lsb) | 0.8 LSB | 0.36 | 0.26 | 0.32 | 0.62 |

| Drawn block | Area | Wiring capacitance |
|---|---|---|
| comparator | 76.91 x 63.04 um, 4848 um2 | 525 fF |
| bootstrap_switch | 104.15 x 31.81 um, 3313 um2 | 235 fF |

The rows of the project's own (switch stress, on-resistance and feedthrough, settling, offset, bias spread,
attenuation, the tone agreement) are in the datasheet. The measured attenuation is a = 0.97915 at tt, and the
nominal words in `benches/sequencer_nominal.sv` are generated from it by `make measured-words`. The
crossings outside the sign-off corners are in `doc/crossings.rst`.

## Running it

Two commands set up a fresh machine and run everything that matters:

```
make convert    # installs the Python packages, builds the sequencer, converts at typical on transistors
make test       # unit tests of the Python code and the sequencer's Icarus testbench
```

`make signoff` runs the whole sign-off on every configuration in `signoff/`, as CI does (`.ci/run`).
`make layout` writes the drawn blocks' GDS into `build/layout/`, `make crossings` runs the crossings
and rewrites `doc/crossings_results.rst`, `make tone-record` runs the dynamic agreement over the tone's whole
128-conversion record into `doc/tone_record.txt` (about half an hour of one core), `make sequencer-flow` runs the
sequencer through the stock OpenROAD flow into `build/flow/`, and `make plots` redraws the datasheet's plots
from the last sign-off run. The
production trim is `python3 -m tresar.trim --codes ramp.txt --out words.txt` (see the datasheet).

## Sign-off

The project needs the `signoff` command, which judges what the project builds against the locked limits of the
specification (`signoff/tresar.limits.toml` and the limits of the drawn blocks). Its last line is the verdict,
and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in
`signoff/pending`, the one list of rows not yet met and parts not yet built, which CI prints at the end.

The machine image provides ngspice 45 with Icarus Verilog's ivlng for d_cosim, Icarus Verilog 13, Yosys,
OpenROAD with the ORFS flow under `$FLOW_HOME`, and the sky130 PDK under `$PDK_ROOT`, with Magic, Netgen and
KLayout for signoff's layout checks. The Python packages
are in `requirements.txt`.

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | One subcircuit a file, the analog blocks and sar_core |
| rtl/ | The sequencer in SystemVerilog |
| model/ | The real-number model of the analog half, run with the sequencer in Icarus |
| benches/ | ngspice decks run by signoff, and the generated nominal-word wrapper |
| tresar/ | Python: redundancy search, bench measurements, the model bench, the production trim |
| layout/ | gdstk scripts of the drawn blocks |
| tools/ | Generators for the DAC netlist, the nominal words, the sizing tables and the plots, the crossings, and the sequencer's flow setup |
| tests/ | pytest tests, the sequencer testbench and planted faults |
| doc/ | Datasheet, design notes, design review, sizing tables |
| signoff/ | Configurations, locked limits and the pending list |
