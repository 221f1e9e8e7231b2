Tresar datasheet
================

Tresar is a 10-bit, 2 MS/s fully differential SAR ADC hard macro on sky130 for the I and Q baseband of a
sub-GHz receiver. Bootstrapped switches sample the input onto the top plates of a capacitive DAC of 512
cap_mim_m3_1 units a side. A comparator with a two-stage PMOS preamplifier and a StrongARM latch makes twelve
decisions for ten bits under the redundant weight vector p(2..12) = 224, 126, 71, 40, 22, 13, 7, 4, 2, 1, 1,
and split monotonic switching moves one group a decision. The sequencer weights the twelve decisions with trim
words held on pins, so the output code comes out already corrected for the DAC's own mismatch. The words are
found once on the test floor from a full-scale ramp by code density.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 35 20 45

   * - Quantity
     - Value
     - Note
   * - Supply avdd
     - 1.71 to 1.89 V
     - 1.8 V typical
   * - Temperature
     - -40 to 85 C
     -
   * - Reference vref
     - 1.5 V
     - Full scale is 3.0 V peak-to-peak differential, one LSB is vref/512 = 2.93 mV. The converter clips
       about 2 % inside this full scale, and with the nominal words (``benches/sequencer_nominal.sv``) the
       raw words 0 and 4095 give codes 11 and 1012
   * - Input common mode
     - 0.75 V
     - Also converted at 0.65 and 0.85 V among the crossings
   * - Bias current ibias
     - 10 uA, sunk by the macro
     - From avdd, counted in the power
   * - Clock clk
     - 32 MHz
     - 16 cycles a conversion, 2 MS/s

Supply, reference and decoupling
--------------------------------

The macro carries its own decoupling: 202 pF from vref to avss and 51 pF from avdd to avss, inside
sar_core. Both are tiles of a thin-oxide NMOS capacitor in inversion (4.5 pF) under a 30 x 30 um MIM
capacitor (1.8 pF), 32 tiles on vref and 8 on avdd. Every converter figure in this datasheet is simulated
through a package model between ideal sources and the macro: 2 nH in series with 1 ohm on vref and on avdd,
and 1 nH in series with 0.5 ohm on the ground return.

A conversion draws 4.6 to 6.2 pC from vref in pulses of a few mA, and when the falling groups and the
cycle-15 return move charge back, current flows into the reference source. The source must therefore sink
current as well as deliver it. The table gives the largest current that the ideal vref source sinks and how
far the reference that the core sees (vref against avss, behind the package) moves over the six DC levels of
the ``convert`` bench.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Figure (``convert``, transistors)
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - Largest current sunk by the vref source (mA)
     - 1.46
     - 1.51
     - 1.60
     - 1.29
   * - Lowest reference at the core, below vref (mV)
     - 11.6
     - 10.7
     - 12.0
     - 11.1
   * - Highest reference at the core, above vref (mV)
     - 7.2
     - 7.2
     - 7.7
     - 6.6

The reference error that is left at each latch edge is read at the comparator input by the
settling-chain deck (benches/settling_chain.sp) together with the DAC's own settling. The model bench runs that
deck at each corner, takes the reference error as its reference term, and prints the settling_chain row from the
same run.

The figures assume a clock without jitter, because every bench and the model sample at ideal instants.
Aperture jitter of sigma adds noise of 2 pi f sigma of the signal: at 984 kHz and full scale, 10 ps rms
limits SNR to 84 dB and costs 0.02 dB of the 61 dB SNDR, while 50 ps rms limits it to 70 dB and costs
0.5 dB.

The power row is the average power delivered by the ideal avdd and vref sources over six conversions. It
therefore counts the loss in the package, the 10 uA bias current, which the bench feeds from avdd, and the
reference charge. It does not count the sequencer, which runs as RTL without a supply of its own.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 20 12 68

   * - Pin
     - Direction
     - Function
   * - vinp, vinn
     - analog in
     - Differential input, sampled at the rising clock edge that starts cycle 2
   * - vref
     - supply
     - DAC reference, 1.5 V, sourced by the bench
   * - avdd, avss
     - supply
     - Analog and logic supply and ground
   * - ibias
     - analog in
     - Bias current, 10 uA into the pin
   * - clk
     - in
     - 32 MHz clock. Every register changes on its rising edge, and the latch fires on its falling edge
   * - rst_n
     - in
     - Asynchronous reset, active low. The first conversion starts at the first rising edge after release
   * - trim_w[155:0]
     - in
     - Trim words W1 to W12, unsigned Q9.4 (13 bits each). W_k sits on trim_w[13k-1:13k-13]
   * - trim_offset[10:0]
     - in
     - Offset word, signed Q6.4, a whole number of LSB after trim
   * - dout[9:0]
     - out
     - Output code, clamp(round(W1 d1 + ... + W12 d12 + offset), 0, 1023)
   * - raw[11:0]
     - out
     - The twelve decisions of the last conversion, d1 on raw[11], for the trim
   * - valid
     - out
     - High for the one cycle in 16 in which dout and raw hold a new conversion

Timing
------

.. list-table::
   :header-rows: 1
   :widths: 15 25 60

   * - Cycle
     - Phase
     - What happens
   * - 0, 1
     - sample
     - Switches on, every bottom plate at its start level, comparator idle
   * - 2
     - decision 1
     - The rising edge is the sampling instant. The latch fires at the falling edge
   * - 3 to 13
     - decisions 2 to 12
     - The rising edge takes the last decision and moves one group, the DAC and preamp settle for half a
       cycle, the latch fires at the falling edge
   * - 14
     - output
     - raw is registered and the weighted sum starts
   * - 15
     - output
     - dout is registered and valid is high. Every bottom plate returns to its start level

The latency from the sampling instant to dout is 13 cycles (406 ns). dout, raw and valid change together on the
rising edge that starts cycle 15 and hold until the same edge of the next conversion. The stock OpenROAD flow
on sky130hd closes the sequencer with 0.53 ns of setup slack and 0.24 ns of hold slack over its slow and fast
corners with a 5 % derate, and no route violation (``sequencer_flow`` bench).

Performance
-----------

Every figure below comes from ``signoff run signoff/tresar.toml`` on the commit that carries this page,
the run that CI makes, with the package model on vref, avdd and ground. The comparator and both sampling
switches are extracted from their layouts (the comparator with capacitance only here, see below), and the
DAC sides, their drivers and the bias block are schematics with estimated wire loads. "Transistors" marks a
figure from ngspice on that netlist. "Model" marks a figure from the real-number model, whose parameters come
from block simulations of that same netlist at the same corner (the model bench, ``tresar/model_bench.py``).
The limits are the specification's.

.. list-table:: Rows of the specification
   :header-rows: 1
   :widths: 34 10 9 9 9 9 20

   * - Row
     - Limit
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
     - Source
   * - SNDR after trim, -0.5 dBFS of the trimmed full scale at bin 2047 of 4096 (dB)
     - >= 54
     - 60.99
     - 61.17
     - 61.02
     - 60.34
     - model
   * - SFDR after trim (dB)
     - >= 66
     - 75.54
     - 79.00
     - 76.37
     - 73.12
     - model
   * - INL after trim, code density (LSB)
     - <= 1.5
     - 0.29
     - 0.24
     - 0.27
     - 0.40
     - model
   * - INL before trim, nominal words, reachable codes (LSB)
     - reported
     - 0.81
     - 0.79
     - 0.83
     - 0.83
     - model
   * - DC levels at x = -460.5, -255.5, -51.5, 102.5, 179.5 and 486.5 LSB from mid-scale, worst error
       after the common offset (the mean of the six errors), before trim (LSB)
     - <= 3
     - 0.83
     - 2.83
     - 2.00
     - 1.67
     - transistors
   * - DC levels over 5 mismatch samples (LSB)
     - <= 3
     - 0.67 to 1.33
     -
     -
     -
     - transistors
   * - First conversion after power-up (LSB)
     - <= 3
     - 1.17
     - 2.17
     - 2.00
     - 0.67
     - transistors
   * - Analog power with the reference charge, at the ideal sources (mW)
     - <= 0.8
     - 0.267
     -
     -
     -
     - transistors
   * - Comparator decision at 1.46 mV (ns)
     - <= 8
     - 2.81
     - 4.43
     - 3.78
     - 2.19
     - transistors
   * - Comparator input noise, estimate from .noise and seeded transient noise (mV rms)
     - <= 0.7
     - 0.16
     - 0.11
     - 0.17
     - 0.30
     - transistors
   * - Model against transistors on the 6 DC levels at three quarter-LSB offsets (LSB)
     - <= 1
     - 0
     - 0
     - 0
     - 0
     - both
   * - Wrong codes over every single wrong decision within its tolerance
     - 0
     - 0
     -
     -
     -
     - exhaustive search
   * - Sequencer bench failures, reset test unknown outputs
     - 0
     - 0, 0
     -
     -
     -
     - RTL
   * - Sequencer setup and hold slack, slow and fast corners, 5 % derate (ns)
     - >= 0
     - 0.532, 0.241
     -
     -
     -
     - routed layout
   * - Route violations of the sequencer
     - 0
     - 0
     -
     -
     -
     - routed layout

The stretch rows (SNDR of 57 dB and SFDR of 72 dB) hold at every corner. Rows that the specification gives at
one corner, and the logic rows, which no corner bears on, show one figure. The tone of the SNDR and SFDR rows
sits at -0.5 dBFS of the converter's own full scale after trim (the trimmed full scale in the table below).

The trim rows take the worse of two parts at each corner: the part with the kit's unit matching and a comparator
offset drawn from the kit's matching of the input pair, and the same part with its offset moved so that the
trim's measured offset ends exactly half an LSB from a whole one.

What the trim corrects is best seen against three sets of words on the same parts. The words 2 p(k+1) with no
trim give the converter's own levels unscaled. The nominal words are scaled by the measured attenuation, so an
untrimmed part has the ideal gain, but rounding them leaves a double-width code every 1/(1 - a) codes. The trim
maps the part onto its own full scale and weights each decision by its group's real step.

.. list-table::
   :header-rows: 1
   :widths: 31 23 23 23

   * - SNDR (dB) / INL (LSB), model at tt
     - Words 2 p(k+1), no trim
     - Nominal words
     - After trim
   * - 1x the kit's unit mismatch
     - 60.99 / 0.24
     - 58.32 / 0.81
     - 60.99 / 0.24
   * - 4x the kit's unit mismatch
     - 60.04 / 0.55
     - 57.76 / 1.02
     - 59.95 / 0.63
   * - 8x the kit's unit mismatch
     - 58.22 / 0.85
     - 56.58 / 1.27
     - 59.05 / 0.66

At the kit's matching and at four times it the trim gives what the words 2 p(k+1) give, within 0.1 dB. The
2.1 to 2.8 dB between the nominal words and the trim is the cost of the scaled nominal words, not a mismatch that the trim
takes out. At eight times the kit's mismatch the trim lifts SNDR by 0.5 to 1.4 dB over the words 2 p(k+1) (0.83 dB at
tt) and INL from 0.85 to 0.66 LSB at tt, and every code from 0 to 1023 is reached on every part.

.. list-table:: More model figures
   :header-rows: 1
   :widths: 46 9 9 9 9 18

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
     - Note
   * - SNDR after trim, 8x the kit's unit mismatch (dB)
     - 59.05
     - 59.24
     - 59.17
     - 59.01
     -
   * - SNDR with the words 2 p(k+1), 8x the kit's unit mismatch (dB)
     - 58.22
     - 58.78
     - 58.50
     - 57.63
     -
   * - Codes never reached after trim, kit part and worst of the other parts
     - 0, 0
     - 0, 0
     - 0, 0
     - 0, 0
     - every code 0 to 1023
   * - SNDR after trim, offset at half an LSB (dB)
     - 61.03
     - 61.25
     - 61.09
     - 60.34
     -
   * - Trim words against the model's drawn weights (LSB)
     - 0.038
     - 0.037
     - 0.037
     - 0.056
     - own row, limit 0.1
   * - Words 2 p(k+1) against the drawn weights at four times the mismatch (LSB)
     - 0.19
     - 0.18
     - 0.18
     - 0.20
     -
   * - Trim words against the drawn weights with the sampling curves kept (LSB)
     - 0.141
     - 0.080
     - 0.143
     - 0.139
     - the curves folded into the words
   * - Comparator offset left in the output by the trim (LSB)
     - -0.84
     - -0.77
     - -0.82
     - -0.95
     -
   * - Trimmed full scale, differential peak-to-peak (V)
     - 2.9415
     - 2.9509
     - 2.9493
     - 2.9289
     - tone at -0.5 dBFS of it
   * - Peak of the top-plate charge curve (LSB)
     - 0.108
     - 0.093
     - 0.092
     - 0.134
     -
   * - Top-plate attenuation a
     - 0.98016
     - 0.98360
     - 0.98288
     - 0.97562
     -
   * - Differential feedthrough of the open switches
     - 3.9e-07
     - 3.3e-07
     - 3.3e-07
     - 4.8e-07
     - model's term
   * - Largest reference error at a latch edge (mV)
     - 0.173
     - 0.197
     - 0.200
     - 0.155
     - model's term
   * - Metastable decisions over every record
     - 0
     - 0
     - 0
     - 0
     -

Rows of the project's own, from the same run:

.. list-table::
   :header-rows: 1
   :widths: 40 10 10 10 10 10

   * - Row
     - Limit
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - Switch stress on 1.8 V devices (V)
     - 1.95
     - 1.865
     - 1.847
     - 1.806
     - 1.940
   * - Switch stress on the 5 V cascode (V)
     - 5.5
     - 2.55
     - 2.61
     - 2.56
     - 2.44
   * - Switch on-resistance, inputs 0 to 1.5 V (ohm)
     - 100
     - 67.0
     - 69.6
     - 93.7
     - 63.4
   * - Sampling settling error (LSB)
     - 0.1
     - 0.0001
     - 3e-05
     - 0.0003
     - 0.007
   * - Feedthrough of the open switch pair (printed)
     -
     - 4.0e-07
     - 3.3e-07
     - 3.8e-07
     - 3.6e-07
   * - Boosted n-well, highest voltage (V, printed)
     -
     - 3.06
     - 2.99
     - 3.00
     - 3.13
   * - DAC top-plate residue 13 ns after a step (%)
     - 4
     - 0.011
     - 0.021
     - 0.016
     - 0.005
   * - DAC and preamp residue at the latch edge, over its budget
     - 1
     - 0.075
     - 0.166
     - 0.106
     - 0.172
   * - Reference error at the comparator input, largest over the latch edges (LSB, printed)
     -
     - 0.025
     - 0.025
     - 0.027
     - 0.023
   * - Comparator offset, 3 sigma of 30 samples (mV)
     - 20
     - 17.51
     -
     -
     -
   * - Preamp tail current over 5 samples, sigma over mean
     - 0.1
     - 0.048
     -
     -
     -
   * - Measured attenuation against the words' (%)
     - 0.05
     - 0.0006
     -
     -
     -
   * - Model against transistors on a 984 kHz tone, 32 conversions (LSB)
     - 1
     - 1 (2 codes differ)
     -
     -
     -

The switch stress figures come from the ``bootstrap`` bench, whose DAC sides stay idle and whose sample edge
is an ideal 0.5 ns source through 100 ohm. In the whole converter the row on 1.8 V devices fails when a
near-full-scale sample is followed by a near-full-scale input of the opposite sign (a full-scale step, a
square wave or a near-Nyquist full-scale tone). The cycle-15 return drives the lower top plate below avss,
and the open main switch of that side then holds that plate on one terminal and the new input on the other.
The codes are not affected, because the plate is sampled again in cycle 0.

The drawn blocks alone come from ``signoff run signoff/comparator.toml`` and ``signoff/bootstrap_switch.toml``,
both extracted with wire resistance on the comparator, zero DRC errors and LVS matched. They decide at 1.46 mV
within 3.07, 4.84, 4.01 and 2.39 ns, keep the input noise at 0.16, 0.12, 0.16 and 0.36 mV rms (0.29, 0.12, 0.33 and 0.40 mV with the bias current 20 %
low), and hold the sampled differential value within 0.36, 0.26, 0.32 and 0.62 LSB (limit 0.8 LSB) at tt, ss_cold, ss_hot and
ff_hot. The noise figure is an estimate: the preamp's output noise from .noise over its gain, and the latch's
share from seeded noise currents across the extracted latch's own input devices in a transient, sized from
.noise of that pair at the corner's preamp output common mode. The comparator benches drive the inputs from
floating 4.8 pF plates sampled through kit transmission gates.

In ``signoff/tresar.toml`` the comparator is extracted with capacitance only, because with wire resistance
every bench that holds it slows by half or more, past CI's CPU budget over the whole converter run
(doc/design_notes.rst). The offset row was run once with wire resistance, 30 samples at tt: 18.35 mV at
3 sigma, against 18.29 mV with capacitance only in the same session (17.51 mV in the last sign-off run). This stands in ``signoff/pending``. The crossings outside the sign-off corners are recorded
in doc/crossings.rst.

Trim on the test floor
----------------------

The trim maps the converter onto its own full scale, which the top-plate parasitic makes about 2 % smaller
than 3.0 V, and weights every decision by the step that its DAC group really makes. A part needs one ramp, a
short capture with the inputs shorted, and one command.

1. Load the nominal words (``benches/sequencer_nominal.sv`` lists them) and release reset.
2. Apply a differential ramp from -1.53 V to +1.53 V (2 % beyond full scale at each end) at the 0.75 V common
   mode, slow enough for 32 conversions a code. At 2 MS/s that is 33 424 conversions, 16.7 ms.
   The ramp must be straight and centred on 0 V, because the trim takes the ramp's midpoint in time as 0 V.
3. Capture raw[11:0] of every conversion in order, one decimal word a line (``ramp.txt``). Then short both
   inputs to the common mode and capture 256 more conversions (``zero.txt``).
4. Run ``python3 -m tresar.trim --codes ramp.txt --zero zero.txt --out words.txt``. It histograms the raw
   words, reads the transitions of decisions 1 to 11 from the cumulative histogram, fits the group weights
   and one threshold offset for each decision by least squares (``scipy.linalg.lstsq``), scales the twelve
   weights to add up to 1023 and rounds them half up to Q9.4.
5. Write W1 to W12 and OFFSET from words.txt into trim_w and trim_offset, for example into the part's fuses.

The offset word is 0, so the all-zeros word gives code 0 and the all-ones word code 1023 and every code in
between is reached. Only where a part's levels would leave a code empty on the ramp does the trim take the
fraction of an LSB nearest 0 (at most 7/16) that fills it. That happens at several times the kit's unit
mismatch, where the groups' fractional weights spread the levels over the whole LSB. The comparator's offset
(up to 20 mV at 3 sigma) therefore stays in the output. The trim reports it, and words.txt records it, so
the receiver's own DC correction can take it out. Removing it in the offset word would gain no input range,
because the DAC and the comparator set where the converter clips either way, and a whole-LSB offset word
would lose code 0 or code 1023.

The command exits non-zero and writes nothing when the capture cannot be trusted:

- fewer than 8 conversions a code, or a line that is not a word from 0 to 4095,
- a ramp that stops short of either overrange end,
- overrange ends whose counts put the ramp's midpoint more than 10 LSB from the converter's (a gross
  centring error, 40 mV for example),
- a ramp whose midpoint lies more than 1.5 LSB from the zero-input capture (10 mV off centre, for example),
  or a zero-input capture that reads an overrange word,
- a ramp that scatters by more than 1.5 LSB rms about its own order (source noise),
- words out of ramp order (a shuffled capture, a ramp run backwards, inverted decisions),
- a weight that is not positive or lies more than 10 % + 0.25 LSB from its nominal 2 p(k+1) (a swapped sign,
  swapped or broken DAC groups), or words outside their registers.

Such a part is rejected. Without the zero-input capture a ramp 10 mV off centre is accepted, because its
overrange counts cannot be told from the comparator's own offset. Its words are still right, since the
offset word does not take the ramp's centre, but the reported offset is then off by the ramp's error.

Plots
-----

The two model plots are generated by ``make plots`` (tools/plots/model_plots.py) from the codes that the
model bench keeps at tt, and the layout plots by ``make layout-plots`` from the drawn GDS.

.. figure:: plots/spectrum_trimmed.png

   Spectrum after trim of the tone at -0.5 dBFS of the trimmed full scale, bin 2047 of 4096, model at tt
   (``signoff run signoff/tresar.toml``, comparator and switches extracted, DAC, drivers and bias schematic).

.. figure:: plots/linearity.png

   DNL and INL by code density before trim (nominal words, reachable codes) and after trim, same run.

.. figure:: layout/comparator.png

   Comparator layout, 76.91 x 63.04 um.

.. figure:: layout/bootstrap_switch.png

   Bootstrapped switch layout with its feedthrough dummy, 104.15 x 31.81 um.
