Design notes
============

Failures met while designing the blocks, each with its cause and fix. Figures come from the bench named
in each section, run by ``signoff sim`` at the corner named, on the schematic unless they are said to be
extracted.

The bootstrap switch figures come from the bench ``bootstrap`` (benches/bootstrap.sp). Extracted figures
come from ``signoff run signoff/bootstrap_switch.toml`` and from the same bench with the switch's layout key.

Bootstrap switch
----------------

Delay chain undershoot
   A sampleb delay built from L = 1 um inverters dipped 0.3 to 0.5 V below ground when sampleb
   switched, because the long devices' channel charge was dumped onto a lightly loaded node. That put
   2.2 to 2.4 V drain to source on the delay inverter at ff_hot. The delay is now a minimum inverter,
   a high-resistance poly resistor and a small MIM capacitor, and the undershoot is gone.

Bottom plate released too early at turn-on
   With the boost bottom plate released at the same edge as the gate was connected, charge sharing
   onto the gate pulled the bottom plate to -0.5 V and put 2.4 V gate to source on the device that
   ties n1 to it. The bottom plate switch (M2) is now held on for a short RC delay after sample rises
   and is released by a NAND of sample and its delayed copy, so it still turns on at once when sample
   falls.

Gate stuck half way after turn-off
   With a weak discharge device the gate settled at 0.78 V in hold: M3 and M5 stayed on and fought the
   discharge path, so the switch never opened for low inputs. A PMOS (M10) now pulls n1 to avdd while
   sample is low, which turns M3 off.

Discharge cascode overstress (drain to source)
   With the gate at vin + boost, the discharge cascode M7 sees vin + Vt from drain to source once the
   lower device pulls its source down. That is 2.0 to 2.3 V on a 1.8 V device at ff_hot and ss_cold.
   Sizing the lower device weaker or the cascode in lvt only moved it between 1.95 and 2.1 V. M7 is
   now a 5 V device (nfet_g5v0d10v5), and the stress figure is printed separately for core and
   thick-oxide devices.

Gate stranded at turn-off
   At ff_hot the core figure read 2.00 V, M5 gate to source (and M9 gate to drain) at turn-off. M10 pulled
   n1 to avdd at once, which turned M3 off while M2 pulled the bottom plate to ground in about 0.1 ns, so
   the gate was left near 2.4 V with only a 0.42 um discharge device to pull it down. M10 is gone, M3 (now
   4 um) stays on so that the gate falls with the boost capacitor's top plate, M6 is long, and the
   discharge path is 8 um over 4 um. The figure is 1.94 V at ff_hot, the tightest margin of the switch,
   so any change to it must be rerun there first.

On-resistance at ss_hot
   An 8 um switch gave 183 ohm at ss_hot with a 1.5 V input, where body effect takes its share of the
   boosted drive. The switch is now four 4 um fingers with an 18 x 18 um boost capacitor that keeps the
   gate drive, 84 ohm on the schematic and 93 ohm extracted at ss_hot.

Hold error kicked by the bottom plate
   With the discharge path still slow, the bottom plate collapsing through M2 pulled the gate down in about
   0.1 ns on the high-input side only. The switch was still on, so the input and top plate took a kick of
   up to 18 mV just before it froze, and the hold figure read 0.88 LSB at ff_hot. The faster discharge path
   above brought it to 0.42 LSB on the schematic.

Time step of the hold figure
   With ``.tran 0.1n`` and the default reltol the hold figure read 0.57 LSB where 5 ps steps gave 0.88. The
   bench now sets reltol=1e-4, which gives 0.881 at a 0.1 ns cap and keeps the run near 35 s a corner.

Top plate drained at ss_cold, extracted
   On the first drawing, n1 floated after turn-off and was coupled negative, so M3 stayed on and drained the
   top plate into the grounded gate, and the boost capacitor never recharged. The extracted hold figure
   read 7.97 LSB at ss_cold. A wider charging device (MC, 3 um) wins that contest, and the figure is now
   0.27 LSB extracted at ss_cold.

Stress from the layout at ff_hot
   The extracted switch read 1.98 to 2.00 V at ff_hot: the rising sampleb lifted vx above avdd through
   wiring capacitance. A 30 fF MOS capacitor on vx and a sample inverter of twice the size brought it to
   1.94 V.

Wiring of the first drawing
   The first drawing put 40 to 50 fF each on vgate, vtop and vbot, which pushed the extracted Ron at
   ss_hot to 105 ohm. The boost capacitor now sits beside the devices on short runs, the boost devices are
   clustered, and in and out take the lowest tracks.

Comparator on the plates
   The bench loaded each top plate with 40 fF in place of the comparator, although the preamp's shared
   source moves a held plate when the other one steps (a -648 mV step on P moved the held N plate by
   -2.16 mV). The switch pair now drives the extracted comparator, fed by its bias block at 10 uA with the
   latch in reset, and ``dac_settle`` runs on sar_core with the package model on avdd, vref and ground.
   With the first drawing of the switch the comparator moved the extracted hold figure from 0.39 to 0.40
   LSB at tt and from 0.66 to 0.68 LSB at ff_hot.

Feedthrough of the open switch
   The open switch coupled 6.3e-4 of its input's later movement onto its top plate (6.28e-4 at tt, 5.19e-4
   at ss_cold, 5.17e-4 at ss_hot and 7.67e-4 at ff_hot, extracted), through about 3.0 fF of wiring between
   in and out in the interleaved strips of the switch and along their tracks. On a near-Nyquist tone
   the plates moved by up to 0.54 LSB before the last decision. Each switch now carries a dummy copy of its
   device from the opposite input onto its top plate, with the gate on avss, where the switch's gate sits
   in hold. Both inputs then couple alike onto each plate, and the differential part cancels. The dummy's
   strips, stubs and track mirror those of the switch (3.211 against 3.209 fF onto out, extracted), and
   the feedthrough figure is 3.9e-7, 1.7e-7, 3.8e-7 and 4.2e-7 at tt, ss_cold, ss_hot and ff_hot. One side
   still takes 5.5e-4 to 8.1e-4 of its own input (``feedthrough_single``), which stays common mode while
   the input is differential. The dummy adds about 20 fF to each plate, which moved the measured
   attenuation from 0.98383 to 0.97969 at tt, so the words must be regenerated with ``make
   measured-words``.

Gate coupling from the dummy's track
   The first drawing of the dummy gave the opposite input its own track under out. The out and in tracks
   moved up by one pitch, so the out stubs ran 1.3 um further beside the switch's gate stubs, and the gate
   to out coupling grew from 2.28 to 3.05 fF. The gate's fall at turn-off depends on the input, so the
   extracted hold figure rose to 0.75 LSB at ff_hot. The opposite input now shares the in track's row over
   the dummy, out is the lowest track again, and the gate to out coupling is 2.36 fF. The hold figure is
   0.62 LSB at ff_hot, against 0.68 LSB without the dummy.

Feedthrough figure in seven digits
   meas keeps seven significant digits, so a plate near 1.5 V reads to 1 uV, which was 15 % of the
   cancelled move on a 3 V step. The bench reads each plate as its move from a first reading. At ff_hot
   leakage through the open devices drifts the held plates by about 0.55 uV/ns with or without the dummy
   (``hold_drift_lsb``, 0.065 LSB over a conversion), which was most of the move over the 28 ns window. The
   figure is therefore the gap at the step between lines through two readings on either side. The first
   line starts at 92.5 ns, because at ss_cold a turn-off tail moves the held N plate by 80 uV until 92 ns.

Boosted well spacing
   The n-well of MC, M3 and M4 rides on vtop, which reaches 3.13 V at ff_hot (``well_max_v``, the switch
   held on at a 1.5 V input, and 3.10 V on the sampling pair). The kit asks 2.0 um from such a well to
   low-voltage wells and to hvi (nwell.8), which DRC cannot check because it depends on the voltage. The
   first drawing put the well 1.11 um from the cascode's hvi edge. It now sits 2.10 um from that edge and
   55.7 um from the only other n-well.

Contacts narrowed by rounding
   With the dummy in its group, the guard ring's centre fell on an odd 2.5 nm, and rounding each edge of a
   contact on its own left twelve tap contacts 0.165 um wide (licon.1 in Magic, licon.3 in KLayout).
   Square cuts are now centred on the grid before their edges are placed.

Comparator
----------

Figures in this section come from the benches ``comparator``, ``comparator_noise`` and ``comparator_offset``
run by ``signoff sim`` at the corner named, on the schematic until the block was drawn and extracted after.

Tail current short
   A 2 um bias diode mirrored into single 16 um tails gave 25 uA in place of 40, because narrow and wide
   devices do not scale alike in the kit. Each tail is now nine fingers of the diode's own width.

Noise at ff_hot
   With an L = 0.35 um first-stage pair the preamp gain fell to 3.75 at 0.24 V of common mode and ff_hot,
   and the latch noise referred to the input made the total 1.21 mV rms, over the 0.7 mV row. The pair went
   to L = 0.5, the latch input pair is wider, and small MIM capacitors on the latch's integrating nodes and
   the second-stage outputs narrow the noise bandwidth. That gave 0.63 mV at ff_hot. The larger input pair
   and the standard-Vt second stage below raised the preamp gain at ff_hot from about 4 to 6.9, and the
   extracted estimate is now 0.44 mV there.

Latch noise stand-in
   Loading a copy of the latch input pair with the real cross-coupled devices gave 6.5 mV at ff_hot,
   because no DC point represents the latch while it evaluates. The noise deck uses diode loads at the
   preamp's output common mode instead, an estimate that must be kept in step with the latch sizes.

SR latch in an operating point
   A DC operating point leaves the NAND SR latch balanced near 0.84 V, where it draws about 28 uA. Idle
   and average currents are therefore taken from transients.

Offset over the row
   A 30-sample run of the whole comparator (benches/comparator_offset.sp at tt) gave 22.6 mV at 3 sigma
   with a 4 um2 lvt input pair and an lvt second pair, against the 20 mV row. The first pair now takes
   6.5 um2 a device, the most whose gate capacitance stays under the 47 fF allowance a side (45 fF at
   ss_cold), and the second pair is standard-Vt, which matches about twice as well and still has 0.17 V
   across its tail at ss_cold. The schematic gave 16.2 mV and the extracted block 18.6 mV. The kit's lvt
   mismatch leaves the input pair alone at about 18 mV at 3 sigma, so little margin is left inside the
   allowance.

Clock shorted to an output, first drawing
   Gate pads of neighbouring strips sat 0.29 um apart, and LVS found clk shorted to out. Each strip's
   extent now includes its pads.

Built-in offset from the wiring
   On the first extraction the decision bench found no crossings at all. xp carried 9 fF more wiring than
   xn, a built-in offset of 1.54 mV, more than the 1.46 mV overdrive. The differential tracks are now nested
   in mirror order with equal strap and track lengths, and the latch and second-stage capacitors sit over
   the channels. The extracted offset with no mismatch is 0.27 mV.

Decision time from the clock wiring
   The first extraction decided in 2.82 ns at tt against 0.61 ns on the schematic, most of it from wiring on
   the clock buffer's nets. Local spines over the logic brought it to 2.06 ns at tt and 3.02 ns at ss_cold,
   inside the 8 ns row.

Scratch runs against signoff
   Plain ngspice runs without ``ngbehavior=hsa`` read ``nf`` differently from signoff's runs, and the preamp
   gain differed by 5 %. Scratch runs now load signoff's ``.spiceinit`` lines.

Load resistor return in local interconnect
   The four load resistors returned about 80 uA to avss through a 0.17 um li ring with one contact, about
   1.9 kohm shared, and R1A and R1B saw returns 2 to 3 % apart. Added to the netlist by hand, that gave
   +1.1 mV of offset at tt and +1.5 mV at ff_hot, and lifted the preamp common mode by about 0.15 V against
   the second pair's 0.17 V of headroom at ss_cold. Capacitance-only extraction could not show it. The
   heads are now aligned, and every avss head drops through via1 and via2 into a wide met3 strap centred on
   the stack, which joins a 1 um avss spine. R1A's return then mirrors R1B's, and R2B's mirrors R2A's.
   Both configurations extract the comparator with wire resistance (``parasitics = "rc"``). The extraction
   takes about 2.4 s against 1.0 s for capacitance only, but the decision bench takes 155 s at tt against
   20 s. On that netlist, with the latch in reset, the first stage's common mode sits 8 to 9 mV below the
   capacitance-only value at tt, ss_cold and ff_hot (the tails' own wiring), so nothing is left of the rise.

Source wiring of the first pair
   With the resistors mended, the rc netlist still put 0.8 mV between a1n and a1p at zero input (tt,
   0.42 V), about +0.25 mV at the input. Shorting the wiring of one net at a time in a scratch copy pinned
   it on s1. The inp finger that shares its source column with the right-hand dummy reaches the tail
   through 218 ohm, while the other seven fingers see 249 to 251 ohm. The remaining capacitive asymmetry
   pulls the other way: without mismatch the offset bench reads -0.32 mV at tt on the capacitance-only
   netlist and +0.02 mV with wire resistance. This is left as it is for now. The offset row takes the
   spread about the mean and sees neither part.

Differential wiring of the latch
   After the first rework ln still carried 27.3 fF and lp 25.0 fF. The ln spine ran beside the wide avss
   spine while lp's neighbour was a signal spine, and the strap of a differential net stopped at its
   partner's track, so the straps of xn and xp crossed ln's track and never lp's. The nested spines now
   have an avss spine of the same width on each side, every nested track runs out to the outer one, and
   every differential strap rises to the top of the nested block. ln/lp went to 32.25/31.90 fF and xn/xp
   to 33.74/33.62 fF (24.20/22.34 and 23.03/22.80 fF on the first drawing), at a cost of 8 to 11 fF a node.
   With this wiring and the benches' floating plates, the decision at tt went from 2.06 to 2.83 ns on the
   capacitance-only netlist and to 3.07 ns with wire resistance (4.82 ns at ss_cold), inside the 8 ns row.

Floating plates in an operating point
   With the sampling gates open, the operating point put the floating plates near 0.9 V whatever the
   source, because the open gates' junction leakage and gmin are all that defines a node which only
   capacitors touch. The preamp gain then read the same at all four common modes. The noise bench now
   holds each plate at its source's level with a noiseless 1 nS (a 33 Hz corner against the plate) and
   prints what error remains (3.1 mV for both plates at tt).

Kickback memory on floating plates
   Sampled once and left open for many decisions, the plates drift with the kickback of every decision.
   At zero input the silent latch's integrating nodes moved from 5.6 to 6.2 mV apart within three
   decisions, and a noisy copy carried part of each earlier random decision into the next. The noise bench
   therefore samples the plates again during every reset, which a converter does not do, so that each
   decision starts from the same plates.

Latch noise from a stand-in
   The stand-in with diode loads and its gates at 0.34 V put 0.378 of 0.436 mV at ff_hot on the latch. The
   noise bench now adds seeded noise currents across the input devices of the extracted latch, sized from
   .noise of the same pair at the corner's preamp output common mode, and takes the spread of the
   integrating nodes over 40 decisions against their response to 0.1 mV. The first version injected the
   noise in reset too. The reset devices turned it into a 1 to 2 mV spread before the latch started, so the
   injection now follows rst. Reading the nodes at 0.2 V gave 30 % more than at 0.8 V, where the figure
   settles (at most 3 % change up to 1.0 V). The integration is short, about 50 ps from rst falling to 0.8 V on the
   integrating nodes. The latch adds 0.035 mV at tt and 0.28 mV at ff_hot, where the preamp gain falls to
   6.0, for totals of 0.16 and 0.36 mV.

Latch gain against its input common mode
   With 8 uA of bias the preamp output common mode falls from 0.31 to 0.25 V at tt, and the latch's
   response to the differential at its gates fell by a factor of 5.7 while the injected noise stayed the
   same. The total then reads 0.29 mV at tt (0.16 at 10 uA) and 0.40 mV at ff_hot. The 8 uA case is
   printed as ``vn_rms_ib8u_mv`` beside the judged figure.

DAC and attenuation
-------------------

Held side follows the step
   A step of the 224-unit group on the P side moves the held N plate by about 1 mV (0.16 %) through the
   shared source of the first preamp pair, so the P side alone gave a = 0.99165 while the step between the
   sides gives 0.99006. Every decision sees the difference, so ``attenuation`` now prints a from the
   difference, and the words are generated from it (benches/attenuation.sp at tt).

Attenuation with the drawn blocks
   The larger input pair, the wider switch and the extracted wiring moved the measured attenuation from
   0.99006 (schematics) to 0.98383 at tt. The nominal words were regenerated from it by ``make
   measured-words``, and the attenuation_words row holds the difference.

Attenuation moves with the comparator
   The comparator adds about 9 fF to each top plate, and shortening its preamp loads alone moved a by
   0.031 %. The words must be regenerated with ``make measured-words`` after every change on the top
   plates, and the attenuation_words row (0.05 %) fails until they are.

Attenuation with the feedthrough dummies
   Each feedthrough dummy adds the junction and overlap of a second 16 um device to its top plate, about
   20 fF, so the measured attenuation fell from 0.98383 to 0.97964 at tt and attenuation_words failed at
   0.42 % until the words were regenerated. The reworked comparator took it to 0.97924
   (``make measured-words``).

Whole converter
---------------

d_cosim time reversal
   With the d_cosim output delay at 50 ps, below the 0.1 ns step cap, ngspice cut a step back behind a clock
   edge that Icarus had already taken. Every edge logged a time reversal error, which voids the run, and the
   codes read about 2 LSB off. The delay is now 0.3 ns, which also stands for the flip-flops' clock to
   output.

Words from a guessed attenuation
   With words generated for a = 0.985 the DC levels showed a gain error of about 2 LSB at tt. Generating
   them from the measured a brought the worst level to 0.67 LSB (convert at tt).

Reset at power-on in Icarus
   rst_n is low from time zero, so no falling edge reaches the asynchronous reset, and the outputs stay
   unknown until the first clock edge. The convert bench runs the clock through the supply ramp, so the
   sequencer is in its reset state long before reset is released.

Ground bounce at the latch edge with the package
   With the package model in place, the falling clock edge and the latch's own current pulse lift the
   core's avss by about 0.4 mV through the 1 nH and 0.5 ohm of the ground return, and vref against avss
   dips by as much. The settling residue at the comparator input, which sees both, rose from 0.018 of its
   budget to 0.075 at tt and to 0.17 at ss_cold and ff_hot (``settling_chain`` in the last sign-off run), the
   small steps judged by decisions 9 to 12 most. That is inside the budget. The bench now also reads the
   reference against avss at every latch edge (``vref_dev_dN_mv``), which the model takes as its reference
   term.

Reference ringing without decoupling
   A conversion draws 4.6 to 6.2 pC from vref with peaks near 5 mA. Through 2 nH and 1 ohm with only the DAC
   on chip, vref rings by tens of mV at every group edge. The core now carries 202 pF on vref and 51 pF on
   avdd, thin-oxide NMOS capacitors in inversion under 30 x 30 um MIM tiles. vref against avss then stays
   within -11.5 and +7.2 mV over a conversion and the DC levels kept their codes (``convert`` at tt). The
   ideal reference source sinks up to 1.45 mA in the ringing after the cycle-15 return.

Bias tail spread
   The first bias block mirrored a 1 um2 vbp diode nine times into each preamp tail, and the tails spread by
   12 % (sigma over mean, five mismatch samples at tt, ``bias_tail``). The NMOS mirror is now 16 um2 a device
   and the diode 4 um2 at 20 uA, which leaves 6.3 %, most of it the tails' own mismatch. An 8 um2 diode at
   40 uA left 5.3 % for 36 uW more, so it was not kept.

Wire-resistance extraction and the sparse solver
   The comparator extracted with wire resistance holds 7683 resistors and 2991 capacitors, most of them
   on the avdd and avss rings and the well ties. With ngspice's default sparse solver the decision bench took
   155 s at tt against 20 s capacitance only, the noise bench about 14 minutes a corner and the offset
   search 2.6 minutes a sample, which would have taken CI far past its CPU budget. KLU runs the same
   transients about four times faster with the same figures (decision 3.067 ns against 3.07 ns, the noise
   bench identical to six digits, the offset within one step of the search). KLU breaks .noise, so the noise
   bench switches to it around its transient only. In the whole-converter decks KLU takes a tenth off and
   leaves every code and the power as they were.

Settling chain with two extracted comparators
   With the comparator extracted with wire resistance in ``signoff/tresar.toml``, the settling chain (the
   core's comparator and the gain-measuring one, both extracted) first ran past the model bench's 10 minutes at
   every corner. On the present layout, with the resistor network as signoff reduces it (1981 resistors) and
   KLU, it takes 3.0 minutes at tt against 1.9 minutes capacitance only on the sparse solver, with every step's
   residue inside its budget (largest ratio 0.28 against 0.07), and the convert deck 2.2 minutes against 1.5
   with the same seven codes and 0.262 mW against 0.267 mW (runs of the tt decks of ``signoff/tresar.toml`` with
   the comparator of ``signoff/comparator.toml`` put in). Counted over every bench that holds the comparator
   (four corners of convert, agreement, settling chain, comparator noise and two model benches, 30 offset
   samples and the tone), an estimate from these run times puts the converter's run at about 181 minutes of
   CPU with wire resistance against about 122 without, past the 150 that the whole of CI has. The converter benches therefore take the capacitance-only extraction, the
   comparator's own configuration and the switch's take the resistance, and this stays in ``signoff/pending``.

sar_core as a cell before it is drawn
   Listing sar_core among the library cells, with the decks no longer including spice/sar_core.spice, made
   ``signoff sim`` simulate every cell from its schematic, the drawn comparator and switches too (a = 0.98599
   against 0.97915, attenuation_words missed). The decks keep including the schematic core until the core
   has a layout of its own.

Quarter-LSB agreement in three runs
   Converting the six levels at -0.25, 0 and +0.25 LSB as three runs of the convert deck took 9.7 minutes at
   tt. One deck with the 18 levels after a single start-up takes 8.6, because the start-up and the last
   conversion's tail are paid once.

Converter decks at the truncation tolerance of 1
   With an XSPICE device in the circuit ngspice lowers its truncation tolerance from 7 to 1 for the whole
   circuit, and the convert deck at tt took 161 s of one core at a 0.1 ns step cap (72 234 time points). With
   ``set xtrtol=7`` it took 115 s, and at a 0.15 ns cap 91 s, with the same seven codes, the same power to
   four digits and the reference figures within 0.2 % (runs of the tt convert deck of the sign-off run). The
   agreement bench kept every code at every quarter-LSB shift and the tone agreement 1 LSB with two codes
   differing instead of three (``signoff sim signoff/tresar.toml agreement tone_agreement --corner tt``). The
   In the next whole sign-off run the agreement row read 1 LSB at ss_hot (0 before) and 0 at the other
   corners, inside its 1 LSB limit. The
   step cap stays below the sequencer's 0.3 ns output delay, as d_cosim needs. KLU on the settling chain moved
   its smallest residues by up to a fifth and saved a sixth of the time, so that deck stays on the sparse
   solver.

Block runs side by side
   The model bench ran its block decks and then its model parts one after another, about 5.9 minutes a corner,
   and the model fault ran it at four corners two at a time after everything else, 11.5 minutes of CI's wall
   time. The independent decks and parts now run three at a time, longest first (2.5 minutes at tt with the
   same figures), and the agreement and tone benches run their block decks beside the transistor run. The
   settling chain ran twice a corner, once as its own bench and once as the model's block run. The
   settling_chain row now reads the model bench's run.

Model and trim
--------------

Figures in this section come from the model bench (``signoff sim signoff/tresar.toml model``) at the corner
named, with the comparator and the switches extracted and the DAC, drivers and bias on their schematics, or
from the trim's own tests where that is said.

Charge curve from too few levels
   The first charge-curve run sampled eleven levels 200 ns apart, and a fifth-order polynomial through them
   left 0.1 mV of error at the ends. A run of 31 levels at tt showed why: the curve is odd in the input and
   turns twice a side, about 0.3 mV (0.1 LSB) at its peaks. A cubic spline through eleven levels follows the
   31-level curve within 29 uV, while straight lines between them leave 78 uV, so the bench keeps eleven
   levels (100 ns apart, 40 s at tt) and hands the model the spline on a 41-point grid. A run at
   reltol = 1e-5 gave the same curve within 10 uV, so it is not an artefact of the step control.

The charge curve lost its offset
   The fit of the top-plate move against the bottom-plate move has a constant, and the first cut dropped it
   with the fit. It is a real offset of the redistribution, so the curve now keeps it.

Trim fit on word centres
   The first trim fitted the centre of every raw word's interval on the ramp against its decisions. On an
   ideal part that fit is singular (d12 is the complement of d11 on every in-range word), and with the kit's
   matching it missed the known weights by 0.5 LSB, because words cut short beside a large decision's
   threshold pull it. The trim now fits the transitions of decisions 1 to 11, each a linear function of the
   group weights plus an offset for its decision, leaves out those within half an LSB of a more significant
   transition, and ties group 12 to group 11. The offset comes from the count-weighted word centres. One
   offset shared by every decision read the weights 0.1 LSB off when the comparator offset follows the
   common mode over the first decisions, so each decision has its own (trim tests, tests/test_trim.py).

INL after trim with a non-zero offset word
   A trimmed part whose offset word is one LSB puts the overrange of one end into code 1 or code 1022, and
   code density over codes 1 to 1022 then read about 18 LSB of INL. INL is taken over the codes strictly
   between the lowest and the highest code seen, before and after trim.

Trim words against the drawn weights
   On the part with the kit's matching the trim words differed from the model's drawn group weights by
   0.087 LSB at tt and 0.147 LSB at ff_hot. Runs with one effect at a time taken out showed that the trim was
   not at fault. The hold step's curvature near 0 V on one side pulls W1 by 0.14 LSB and the charge curve
   pulls W2 by 0.13 LSB, and with both straightened the words land within 0.026 LSB, quantization included.
   The trim folds those curves into its words, which is what it should do for the output's linearity. The
   check also could not tell a working trim from one that returns the ideal words, because the kit's
   matching leaves the drawn weights within 0.05 LSB of 2 p(k+1). The trim-recovery row is therefore judged
   on the same parts with the two sampling curves straightened, at the kit's matching and at four times it,
   where the ideal words miss by about 0.2 LSB. The words on the real part are still printed
   (trim_word_shift_lsb).

Model run time
   The first model took 37 s for a 34 000-conversion ramp in Icarus, mostly in function calls, a random
   generator written in the model and a sum over every group at each latch edge. With plain functions,
   Icarus's own $dist_normal, table look-ups by bisection and the DAC updated only at latch edges, the same
   ramp takes about 7 s with an identical record.

Input applied on the sampling edge
   The model's top module first changed the input on the same edge that sampled it. Icarus happened to
   sample the old value, and a Verilator build of the same files shifted every code by one conversion. The
   input now changes at the start of the conversion, two cycles before its sampling instant.

End codes lost to the offset word
   The trim rounded the measured offset to a whole LSB for the offset word, while the twelve words spanned
   exactly 1023 LSB. At tt the offset word was -1 LSB, so the all-ones word gave 1022 and code 1023 never came
   out. Stretching the words about mid-scale until both ends reach their codes was tried in the trim tests,
   and it does not work: the converter resolves 1024 levels over its own full scale, a gain of 1.002 spaces
   them more than a code apart, and two to four inner codes went missing on every part with an offset near
   1 LSB. The offset word now stays under half an LSB and the measured offset stays in the output, reported
   with the words. The input range is set by the DAC and the comparator, so leaving the offset costs none.
   Every code from 0 to 1023 now comes out on 46 model parts (20 seeds at the kit's matching and at four
   times it, 6 at eight times, tests/test_model_parts.py), where the old mapping lost one to three end codes
   on 15 of 16 parts at eight times in a sweep of the same parts with 32 conversions a code.

A code skipped at eight times the mismatch
   With the offset word at 0, the bench's part at eight times the kit's unit mismatch still left code 294
   empty at tt. Its neighbouring raw words sat at levels 293.44 and 294.50, and the second rounds up, because
   the groups' fractions (W2 is 252.50 LSB on that part) spread the levels over the whole LSB. The offset word
   now takes the fraction of an LSB nearest 0, from -7/16 to +7/16, that leaves no code empty on the ramp, and
   -1/16 brings code 294 back on that part. A first cut took the fraction that left the narrowest code
   widest, which chose 5/16 on the 8x part of a later run and raised its INL from 0.60 to 0.94 LSB, because
   every fraction also moves the levels that were fine. With the kit's matching every level lies within about
   0.1 LSB of a whole code and the word stays 0.

The trim credited with the nominal words' cost
   The bench compared the trimmed part with the nominal words, which are 2 p(k+1) scaled by a and so not
   whole LSBs. Their rounding leaves a double-width code every 1/(1 - a) codes, which costs 2.7 dB at the
   kit's matching and 2.4 dB at four times it (tt). The plain words 2 p(k+1) give exactly the trimmed codes
   at 1x and the same SNDR within 0.01 dB at 4x, because their levels are whole codes and the trim moves few
   levels by half an LSB there. At eight times the mismatch the trim gains 0.8 dB and takes INL from 0.85 to
   0.60 LSB. The bench now prints SNDR and INL for the plain, nominal and trimmed words at 1x, 4x and 8x.

Tone at the nominal full scale
   The -0.5 dBFS tone was scaled to 3.0 V, while the part's own full scale is a x 3.0 V, so it sat at
   -0.37 dBFS and SNDR read 0.13 dB high. The tone is now scaled to the full scale after trim, 1024 codes of
   the ramp's conversions a code each (2.943 V at tt), and one tone serves the three sets of words of a part.

A ramp off centre
   The trim takes the ramp's midpoint as 0 V, and a ramp 10 mV off centre moved the offset word by 3 LSB.
   The two overrange counts give the ramp's midpoint against the converter's own, but that includes the part's
   offset, and the comparator alone spreads 6 mV rms. The counts can therefore only refuse gross errors, with
   a limit of 10 LSB (29 mV) that refuses a ramp 40 mV off. A ramp 10 mV off reads as a part offset and is
   listed as an expected failure in tests/test_trim.py. A zero-input capture (``--zero``, both inputs at the
   common mode) measures the ramp's centre on its own, and the trim then refuses more than 1.5 LSB, which
   catches 10 mV. Since the offset word no longer takes the offset, an off-centre ramp only moves the reported
   offset.

Noisy ramp refused as out of order
   The order check allowed 2 LSB of misplacement on 1 % of the conversions, and a ramp with 1 LSB rms of
   source noise puts 4.5 % beyond that, so it was refused as a shuffled or backwards capture. The check now
   allows 5 LSB. The trim estimates the ramp's noise from the spread of each word's conversions about their
   mean, less the spread of a uniform word, and refuses more than 1.5 LSB rms naming noise. A capture out of
   order, whose conversions sit hundreds of LSB from their place, still fails as such. At 1 LSB rms the
   weights come out within 0.04 LSB of the known ones (trim tests). Input noise moves every decision of a
   conversion together, so it needs no more clearance between transitions than comparator noise does.

Model run time with the input's movements
   The feedthrough term needs the input at every latch edge. Twelve listed movements a conversion made a
   34 000-conversion ramp take 8.3 s instead of 5.3 s in Icarus, mostly in reading them and in checking the
   time of every latch edge. A stimulus that moves along its slope now lists none, the model takes the slope
   times the latch delay, and only the first and last latch edge of a conversion are checked, so the ramp
   takes 5.8 s.

Rejected part stopped the model bench
   With the DAC groups swapped (the model fault), the trim rightly rejects the part, but the bench then
   printed the trim's measured offset as nan and exited, so the sndr row had no figure and the fault counted
   as a crash instead of a catch. The bench now prints the measured offset only for a part that the trim
   accepts, and a rejected part is judged on its untrimmed codes as before.

Sequencer flow
--------------

Figures in this section come from ``make sequencer-flow`` (tools/flow/sequencer_flow.sh, the stock ORFS flow on
sky130hd with the slow and fast corners and a 5 % derate).

Weighted sum as a ripple chain
   The first run missed setup by 4.62 ns at the slow corner, from raw[11] to dout[6]. The stock adder map
   turns the weighted sum into a ripple chain of full-adder cells, 36 ns before placement against the
   31.25 ns cycle. With the map left empty (ADDER_MAP_FILE) the same path is built from plain gates and takes
   27 ns before placement and 29.2 ns after routing, 2.04 ns inside the cycle. Should the sum grow, it can be
   accumulated one decision a cycle instead.

Port buffers from a delay cell
   buffer_ports picked clkdlybuf4s15_1 for all 215 port buffers, which spent 0.73 ns of the outputs'
   2.625 ns to the analog core and left 0.24 ns of setup slack. The flow now names buf_4 for them
   (BUFFER_PORTS_ARGS), and the slack is 0.53 ns.

Reset removal at the fast corner
   rst_n with a 0 ns minimum input delay left 37 hold violations on the reset pins after clock-tree
   synthesis. The flow's own hold repair mends them with three buffers, and the worst hold slack is 0.24 ns.

The flow extracts one nominal RC corner and times both Liberty corners with that same SPEF, so its slack has
no separate minimum and maximum wiring.
