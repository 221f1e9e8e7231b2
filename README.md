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

README_TABLE

The stretch rows (SNDR 57 dB, SFDR 72 dB) hold at every corner. With the kit's unit matching and at four
times it the trim gives the SNDR of the plain words 2 p(k+1), and the nominal words, scaled for an untrimmed
part's gain, cost about 2.5 dB by themselves. At eight times the kit's mismatch the trim lifts SNDR by
EIGHT_GAIN dB over the plain words at tt. The drawn blocks alone, from `signoff run signoff/comparator.toml`
and `signoff run signoff/bootstrap_switch.toml` (zero DRC errors in KLayout and Magic, LVS matched, the
comparator extracted with wire resistance):

DRAWN_TABLE

| Drawn block | Area | Wiring capacitance |
|---|---|---|
| comparator | 76.91 x 63.04 um, 4848 um2 | COMPARATOR_WIRING fF |
| bootstrap_switch | 104.15 x 31.81 um, 3313 um2 | SWITCH_WIRING fF |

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
128-conversion record into `doc/tone_record.txt` (about an hour of one core), `make sequencer-flow` runs the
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
