Design review
=============

The plan was read against the specification before any block was sized, by readers who had no part in it.
They worked concrete cases through it (headroom, range, stability and start-up at the worst corner, the
sequencer's cycles, the CPU time of the longest run) and kept only the faults they could show with a failing
case. The plan was fixed after each reading. The table keeps each finding, what was done about it, and which
bench, row or test covers it now. "Not covered yet" means the part that covers it is not built, and the item
stands in ``signoff/pending``.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Decision 1 at 0.75 V common mode and ss_cold. A pfet_01v8 input pair needs about 1.9 V at its source,
       more than the 1.71 V supply, so the decision comes from latch offset.
     - serious
     - pfet_01v8_lvt input pairs with the n-well at the source, first-stage output common mode at most 0.4 V,
       a latch input pair that suits it.
     - ``comparator`` bench at 0.75 V and ss_cold (row comparator_decision), ``convert`` at ss_cold
   * - R2
     - The +0.95 FS level when Cp is read from netlist capacitors only. Switch and preamp capacitance
       (26 to 42 fF) make the model's steps 0.6 to 0.9 % too large.
     - serious
     - Measure the attenuation a by simulation and use it in the nominal words and the model.
     - ``attenuation`` bench (row attenuation_words). The model bench fits its own a at each corner from the
       charge-curve run.
   * - R3
     - Trimmed tone with a-scaled words. Rounding leaves a double-width code every 68 codes, 57 dB SNDR and
       70 to 74 dB SFDR.
     - serious
     - The trim maps onto the converter's own full scale, with words near 2 p(k+1).
     - tresar/trim.py (scale to 1023), ``model`` bench (rows sndr and sfdr after trim)
   * - R4
     - CI time. Faults rerun rows at every corner and drawn blocks add configurations, so the whole-converter
       runs would pass 30 minutes.
     - serious
     - Converter faults aim at function_typical, each drawn block carries one row, one convert run takes at
       most 3 minutes on one thread.
     - CPU time of ``convert`` at tt and CI wall time, recorded with each landing
   * - R5
     - Outer DC levels at ff_hot. The MIM unit moves by -19 % and the transistor part of Cp does not, a gain
       error of 1.6 LSB for a Cp of 1.5 %.
     - moderate
     - The part of Cp that does not scale with the MIM stays under 1 % of Ctot.
     - ``convert`` at ff_hot and ss_cold (row dc_levels). With the drawn blocks Cp is 1.6 % of Ctot
       (a = 0.98383 at tt), above the 1 % of the fix, because the input pair grew for the offset row. The
       row measures the effect directly: 2.17 LSB at ss_cold and ss_hot, 1.0 LSB at ff_hot.
   * - R6
     - Start of sampling after a +0.95 FS conversion. Plates returning to vref with the switch closed push the
       top plate towards 2.2 V.
     - moderate
     - Bottom plates return to their start levels in cycle 15 with the switches open.
     - Sequencer testbench (cycle-15 return), ``convert``. The ``bootstrap`` stress figure does not cover the
       return. It drives the lower top plate below avss, so the stress row fails in the whole converter when
       a near-full-scale sample is followed by a near-full-scale input of opposite sign.
   * - R7
     - Decisions 6 to 8 at ss_hot with two 4 ns preamp poles leave 3.6, 2.1 and 1.15 LSB against tolerances
       of 3, 2 and 1.
     - moderate
     - Budget the chain's step response, two poles near 2.2 ns.
     - ``settling_chain`` bench with the extracted comparator at every corner (row settling_chain, worst
       0.064 of budget at ss_hot). The chain settles like one pole of about 1 ns.
   * - R8
     - ff_hot, near-Nyquist full-scale step. The boosted gate sits 2.0 to 2.2 V above the plate side while the
       plate charges.
     - moderate
     - Check gate to both terminals on a full-scale step at ff_hot.
     - ``bootstrap`` bench on the extracted switch (row bootstrap_stress, 1.94 V at ff_hot)
   * - R9
     - Untrimmed part with a-scaled words and no offset word. Every code sits 7.6 LSB low.
     - moderate
     - Nominal offset word 511 (1 - a).
     - Nominal word generator, sequencer testbench at a = 0.985, ``convert``
   * - R10
     - Code-density INL when 8 to 14 end codes are unreachable. Empty bins read as DNL of -1.
     - moderate
     - Own full-scale trim, ramp 2 % beyond full scale, untrimmed INL over reachable codes.
     - ``model`` bench (rows inl and inl_untrimmed, both over the reachable codes), the reachable-code test in
       tests/test_linearity.py
   * - R11
     - Exhaustive search on an integer grid that takes the tolerance as exact. A flip at exactly q moves the
       code by one.
     - moderate
     - Take either code as right on an exact transition.
     - ``redundancy`` bench and tests/test_redundancy.py
   * - R12
     - Late decisions at common modes below the comparator bench's lowest point.
     - moderate
     - Superseded by R18, which keeps the late common modes at 0.34 to 0.47 V. The benches run at 0.75, 0.42,
       0.24 and 0.45 V.
     - ``comparator`` and ``comparator_noise`` benches
   * - R13
     - Gate capacitance of the preamp inputs changes with the differential input and gives a -65 dBc third
       harmonic that no trim removes, while a model with one constant a reports 78 dB.
     - serious
     - Simulate the top-plate charge error against input with switch and comparator attached, apply it in the
       model, keep the input gate area small.
     - ``model`` bench: the charge curve is simulated at every corner with the switches and the comparator
       attached, and the model applies it before the ramp and the tone (row sfdr). The input pair grew to
       6.5 um2 a device for the offset row, yet the simulated curve peaks at only 0.09 to 0.13 LSB (0.26 to
       0.38 mV) over the corners, below the 0.8 mV of the case.
   * - R14
     - A comparator offset of n + 0.5 LSB with a fractional trim offset makes missing codes.
     - serious
     - The trim keeps its offset word off the measured offset: 0, or the fraction nearest 0 that leaves no code
       empty (R24). The trim rows also run with half an LSB of comparator offset.
     - tests/test_trim.py (half-LSB offsets keep every code), ``model`` bench (rows sndr, sfdr and inl take the
       worse of the part and the same part with its offset at half an LSB)
   * - R15
     - +174 LSB input with a quarter of the 224-unit step left at decision 2. The budget used the wrong
       decision's tolerance, and the code ends 14 LSB wrong.
     - serious
     - Budget (q(k+1) - 3 sigma)/p(k+1), two 2.2 ns poles, and a DC level at 0.35 of full scale.
     - ``convert`` level at 0.35 of full scale, ``settling_chain`` row against that budget for every step,
       with 0.7 mV as sigma
   * - R16
     - Drawn blocks adding 30 fF a top plate move the DAC gain by 3.1 LSB, while the converter benches keep
       the schematics.
     - serious
     - The layout keys go on the cells in signoff/tresar.toml too. The comparator's configuration also
       holds the noise row.
     - Layout keys of comparator and bootstrap_switch in signoff/tresar.toml, so convert, attenuation,
       settling_chain and the other benches run the extracted blocks
   * - R17
     - Turn-off of the bootstrap switch at ff_hot. The discharge cascode sees vin + Vt drain to source, and a
       gate-only figure misses it.
     - moderate
     - Print the largest gate-source, gate-drain and drain-source voltage over every device.
     - ``bootstrap`` bench through tresar/stress.py on the extracted switch (row bootstrap_stress at every
       corner, 1.94 V worst at ff_hot)
   * - R18
     - Every group pulling down leaves the late decisions at 12 to 53 mV of common mode, where the PMOS pair's
       gain falls to 0.35 at ff_hot.
     - serious
     - Split monotonic switching: the two largest groups fall from vref, the rest rise from ground.
     - Sequencer testbench, ``convert``, ``comparator`` at the new common modes
   * - R19
     - Nominal words from a hand-given a of 0.985 while the drawn blocks make 0.9791, a gain error of up to
       4.9 LSB.
     - moderate
     - Generate the words from a measured at tt on the netlist that CI simulates, and hold the two within
       0.05 %.
     - ``attenuation`` bench on the extracted blocks (row attenuation_words). The drawn blocks moved a from
       0.99006 to 0.98383, and the words follow it.
   * - R20
     - Settling read on the top plate, which the drivers settle in 2.4 ns, hides two slow preamp poles.
     - moderate
     - Read the residue at the comparator input at the latch edge.
     - ``settling_chain`` bench (second-stage output error over the preamp gain at decisions 2 to 12)
   * - R21
     - A comparator fault patched into a schematic after its layout key is set moves no figure.
     - serious
     - Converter faults sit in blocks that stay schematic.
     - The planted DAC driver fault (tests/faults/driver_rise_on_avdd.patch) aimed at function_typical. The
       drawn comparator's fault is a layout slip (tests/faults/comparator_spine_via.patch) caught by LVS.
   * - R22
     - A DAC group wired with 70 units in place of 71 is absorbed by the trim, so the model rows cannot
       catch it or show that the trim works.
     - serious
     - The model fault swaps two groups, and a row holds trim words to the model's own weights.
     - tests/faults/dac_groups_swapped.patch aimed at sndr, and the trim_recovery row. That row is judged with
       the sampling curves straightened and also at four times the kit's mismatch, because at the kit's
       matching the ideal words lie within 0.05 LSB of the drawn weights (doc/design_notes.rst)
   * - R23
     - +0.2 of full scale with every group switched on the higher side while groups 4 to 12 lift. The code is
       771 instead of 614.
     - serious
     - Groups 2 and 3 switch on the higher side, groups 4 to 12 on the lower side.
     - Sequencer testbench (side of every group), ``convert``
   * - R24
     - A trimmed part whose offset word is not zero loses an end code, because the twelve words sum to exactly
       1023 x 16 (at tt the offset word was -16 and code 1023 was never reached).
     - serious
     - The offset word is 0, or the fraction of an LSB nearest 0 that leaves no code empty. The comparator's
       offset stays in the output and is reported.
     - tests/test_model_parts.py (46 model parts at 1x, 4x and 8x the kit's unit mismatch, every code from 0
       to 1023 reached after trim), tests/test_trim.py, ``model`` bench (missing_codes at every corner)
   * - R25
     - A test-floor ramp 10 or 40 mV off centre gives a wrong offset word and loses top codes with no error.
     - serious
     - The overrange counts refuse a gross centring error, and a zero-input capture refuses a ramp more than
       1.5 LSB off centre. The offset word no longer takes the ramp's centre, so the words stay right.
     - tests/test_trim.py (40 mV refused by the overrange counts, 10 mV refused against a zero capture). A
       10 mV ramp without a zero capture is accepted and stays a listed miss (xfail) with its cause.
   * - R26
     - A ramp with 1 LSB rms of source noise is refused as out of ramp order.
     - moderate
     - The order check allows 5 LSB, and a noise estimate refuses a ramp above 1.5 LSB rms naming noise.
     - tests/test_trim.py (1 LSB rms gives the right words, 2 LSB rms is refused as noisy)
   * - R27
     - The -0.5 dBFS tone was scaled to 3.0 V, while the trimmed converter's own full scale is a x 3.0 V, so
       SNDR read 0.13 dB high.
     - moderate
     - The tone is scaled to the trimmed full scale.
     - ``model`` bench (full_scale_trim_v and tone_amplitude_v printed beside the sndr and sfdr rows)
   * - R28
     - The trim was credited with 2.3 dB at four times the mismatch that the a-scaled nominal words cost by
       themselves.
     - moderate
     - Print SNDR and INL with the words 2 p(k+1), the nominal words and the trim at 1x, 4x and 8x, and say in
       the datasheet what the trim corrects. The missing codes of a part at 8x came from a level on a rounding
       boundary, which the fractional offset word of R24 moves off.
     - ``model`` bench, datasheet
   * - R29
     - Ideal 0 ohm supplies and reference in every deck. Through 2 nH and 1 ohm a conversion's 4.6 to 6.2 pC
       swing vref by tens of mV with 50 pF on chip.
     - serious
     - Package model on vref, avdd and the ground return in every converter bench, 202 pF on vref and 51 pF on
       avdd inside sar_core, the reference against avss read at each latch edge, a reference term in the model.
     - ``settling_chain`` (residue at the comparator input with the package, vref_dev_dN_mv), ``convert``
       (reference_sink_ma, reference_dip_mv), the model's reference term, every locked row with the package
   * - R30
     - The latch noise came from a stand-in with diode loads and gates fixed at 0.34 V, and reached 0.503 mV
       with the bias current 20 % low.
     - moderate
     - The noise of the extracted latch itself at each corner's preamp output common mode, and a case at 8 uA.
     - ``comparator_noise`` in comparator.toml and tresar.toml (vn_rms_mv, and its 8 uA case beside it)
   * - R31
     - The load resistors returned 80 uA through a local-interconnect ring with one contact, 1.1 to 1.5 mV of
       offset that capacitance-only extraction cannot see.
     - moderate
     - met1 and vias on every resistor head, equal bridges, extraction with wire resistance.
     - comparator.toml and tresar.toml extract the comparator with parasitics = "rc" (rows decision, noise,
       comparator_offset)
   * - R32
     - Wiring asymmetry of the extracted comparator (ln 24.20 against lp 22.34 fF, xn against xp), the latch
       pair's centroids 6.3 um apart, rings contacted at one corner, the clock logic in the latch's ring.
     - moderate
     - Mirrored tracks with avss on both outer edges, tail pads on both sides, an ABBA latch pair with dummies,
       rings contacted every few um, the logic in its own ring.
     - comparator_offset (3 sigma of 30 samples) on the reworked extraction, layout/comparator.py
   * - R33
     - The switch's boosted n-well, about 3.4 V at ff_hot, sat 1.11 um from the 5 V cascode's hvi edge.
     - moderate
     - At least 2 um from the hvi edge and every other well, and the well's voltage recorded.
     - layout/bootstrap_switch.py (2.10 um), ``bootstrap`` bench (well_max_v, 3.13 V at ff_hot),
       doc/design_notes.rst
   * - R34
     - The switch and DAC benches loaded the top plate with 40 fF in place of the comparator, and the comparator
       benches drove it from 200 ohm, while in the converter it hangs on floating plates.
     - moderate
     - The extracted comparator on the plates of bootstrap.sp and dac_settle.sp, sampled floating plates at
       the comparator benches' inputs.
     - hold row (bootstrap_switch.toml), bootstrap and dac_settle rows, comparator, comparator_noise and
       comparator_offset benches
   * - R35
     - The DC levels sit at code centres, so the agreement moves in whole codes, and the input common mode was
       never varied.
     - low
     - Each level also at a quarter of an LSB either side, and the crossings at 0.65 and 0.85 V common mode.
     - ``agreement`` (max_diff_lsb over 18 conversions, level_diff_lsb from the mean of three),
       ``make crossings`` (corners vcm_low and vcm_high, doc/crossings_results.rst)
   * - R36
     - The preamp tails draw about 80 % of the power, and a 1 um2 bias diode mirrored nine times spread the
       tails by 6 to 12 % over five mismatch samples.
     - low
     - Larger mirror devices. Standby with bias_en comes with the standby work.
     - ``bias_tail`` bench (row bias_tail_spread, sigma over mean of five samples)
   * - R43
     - The open switch couples about 6.3e-4 of the input's later movement onto its top plate. On a 984 kHz tone
       model and transistors differed by up to 2 LSB on 46 of 128 codes, which the DC agreement cannot see.
     - serious
     - A held-off dummy copy of the sampling device from the opposite input on each top plate, a feedthrough
       term in the model from a block run of the open switch pair, and a tone agreement row.
     - ``bootstrap`` bench (feedthrough), the model's feedthrough run, ``tone_agreement`` (row tone_agreement,
       32 conversions at tt), ``make tone-record`` (128 conversions, doc/tone_record.txt)

Figures of the covering rows
----------------------------

The rows named above, at every sign-off corner, from ``signoff run signoff/tresar.toml`` with the comparator
(capacitance only) and the sampling switches extracted, the DAC, drivers and bias on their schematics, and
the package model on vref, avdd and ground. The hold row comes
from ``signoff run signoff/bootstrap_switch.toml`` on the extracted switch alone.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - dc_levels
     - 3 LSB
     - 0.83
     - 2.83
     - 2.00
     - 1.67
   * - startup
     - 3 LSB
     - 1.17
     - 2.17
     - 2.00
     - 0.67
   * - comparator_decision
     - 8 ns
     - 2.81
     - 4.43
     - 3.78
     - 2.19
   * - comparator_noise
     - 0.7 mV
     - 0.16
     - 0.11
     - 0.17
     - 0.30
   * - bootstrap_stress
     - 1.95 V
     - 1.865
     - 1.847
     - 1.806
     - 1.940
   * - bootstrap_ron
     - 100 ohm
     - 67.0
     - 69.6
     - 93.7
     - 63.4
   * - settling_chain (ratio to budget)
     - 1
     - 0.075
     - 0.166
     - 0.106
     - 0.172
   * - hold (bootstrap_switch.toml)
     - 0.8 LSB
     - 0.36
     - 0.26
     - 0.32
     - 0.62
   * - model_agreement
     - 1 LSB
     - 0
     - 0
     - 1
     - 0
   * - trim_recovery
     - 0.1 LSB
     - 0.038
     - 0.037
     - 0.037
     - 0.056
   * - attenuation_words
     - 0.05 %
     - 0.0006
     - tt only
     - tt only
     - tt only
   * - comparator_offset, 3 sigma of 30 samples
     - 20 mV
     - 17.51
     - tt only
     - tt only
     - tt only
   * - tone_agreement, 32 conversions
     - 1 LSB
     - 1
     - tt only
     - tt only
     - tt only

Checked and sound
-----------------

The readers also worked through these and found no fault: the step vector's sum and tolerances, top plates
staying between ground and vref, unit capacitance and kT/C, sampling settling, held-plate leakage, trim word
ranges, tracking distortion, the power split, the cycle plan and the SR latch through reset.
