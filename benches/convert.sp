* Tresar whole converter: sar_core with its sequencer, start-up conversion and six DC levels
* KLU takes a tenth off the run and leaves the codes and the power as they were
.option num_threads=1 klu
.include spice/sar_core.spice
.include benches/package.spice

* Supplies
* Every supply ramps from 0 over 200 ns, so the bootstrap capacitors start empty and the latches
* settle from a real power-up instead of a transient-started operating point. avdd and vref are the
* ideal sources, and the core sees them through the package.
Vdd avdd 0 pwl(0 0 200n {vdd})
Vref vref 0 pwl(0 0 200n {vref})
Xpackage avdd vref avdd_core vref_core avss_core 0 package

* Bias current
* 10 uA pushed into ibias from avdd, with 10 Mohm of output resistance. It ramps with the supply
* to avoid forcing current into an unpowered mirror.
Ibias avdd ibias pwl(0 0 200n 10u)
Rbias_source avdd ibias 10meg

* Clock, rising edges at multiples of 31.25 ns
Vclk clk_source 0 pulse(0 {vdd} 0 0.5n 0.5n 15.125n 31.25n)
Rclk clk_source clk 50

* Reset
* Released halfway through a low clock phase, so the edge at 281.25 ns starts the start-up conversion.
Vreset reset_source 0 pwl(0 0 265.625n 0 266.125n {vdd})

* Input levels
* Each level sits at the centre of its ideal code, x = (n + 1/2) LSB with LSB = vref/512, and changes
* 250 ns after the previous sampling instant. Conversion k (k = 0 to 6) samples at the clock edge
* at 343.75 + 500 k ns.
.param lsb={vref/512}
.param x0={409.5*lsb} x1={-460.5*lsb} x2={-255.5*lsb} x3={-51.5*lsb}
.param x4={102.5*lsb} x5={179.5*lsb} x6={486.5*lsb}
Vinput_p source_p 0 pwl(0 0 200n {vcm+x0/2}
+ 593.75n {vcm+x0/2} 594.25n {vcm+x1/2} 1093.75n {vcm+x1/2} 1094.25n {vcm+x2/2}
+ 1593.75n {vcm+x2/2} 1594.25n {vcm+x3/2} 2093.75n {vcm+x3/2} 2094.25n {vcm+x4/2}
+ 2593.75n {vcm+x4/2} 2594.25n {vcm+x5/2} 3093.75n {vcm+x5/2} 3094.25n {vcm+x6/2})
Vinput_n source_n 0 pwl(0 0 200n {vcm-x0/2}
+ 593.75n {vcm-x0/2} 594.25n {vcm-x1/2} 1093.75n {vcm-x1/2} 1094.25n {vcm-x2/2}
+ 1593.75n {vcm-x2/2} 1594.25n {vcm-x3/2} 2093.75n {vcm-x3/2} 2094.25n {vcm-x4/2}
+ 2593.75n {vcm-x4/2} 2594.25n {vcm-x5/2} 3093.75n {vcm-x5/2} 3094.25n {vcm-x6/2})
Rinput_p source_p inp 200
Rinput_n source_n inn 200

* Analog core
Xcore inp inn clk sample cmp_en
+ ctlp11 ctlp10 ctlp9 ctlp8 ctlp7 ctlp6 ctlp5 ctlp4 ctlp3 ctlp2 ctlp1
+ ctln11 ctln10 ctln9 ctln8 ctln7 ctln6 ctln5 ctln4 ctln3 ctln2 ctln1
+ ibias out outb vref_core avdd_core avss_core sar_core

* decision flip-flop input and its wire
Cdecision out 0 3f
Cdecision_b outb 0 3f

* Sequencer
Aclock_in [clk reset_source out] [clk_d rst_n_d decision_d] to_logic
.model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p

* Port bits follow the module's port order, most significant bit first within each port.
* The 0.3 ns output delay stands for the clock to output of the flip-flops. Keep it above the 0.15 ns
* step cap. With a shorter delay d_cosim cuts the step back behind a clock edge that Icarus has already
* taken, and the shim's time reversal error voids the run.
Asequencer [clk_d rst_n_d decision_d]
+ [sample_d cmp_en_d
+ dac_p11 dac_p10 dac_p9 dac_p8 dac_p7 dac_p6 dac_p5 dac_p4 dac_p3 dac_p2 dac_p1
+ dac_n11 dac_n10 dac_n9 dac_n8 dac_n7 dac_n6 dac_n5 dac_n4 dac_n3 dac_n2 dac_n1
+ raw11 raw10 raw9 raw8 raw7 raw6 raw5 raw4 raw3 raw2 raw1 raw0
+ dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 valid_d] sequencer
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sar_sequencer_nominal.vvp"] delay=0.3n

Acontrol [sample_d cmp_en_d
+ dac_p11 dac_p10 dac_p9 dac_p8 dac_p7 dac_p6 dac_p5 dac_p4 dac_p3 dac_p2 dac_p1
+ dac_n11 dac_n10 dac_n9 dac_n8 dac_n7 dac_n6 dac_n5 dac_n4 dac_n3 dac_n2 dac_n1]
+ [sample cmp_en ctlp11 ctlp10 ctlp9 ctlp8 ctlp7 ctlp6 ctlp5 ctlp4 ctlp3 ctlp2 ctlp1
+ ctln11 ctln10 ctln9 ctln8 ctln7 ctln6 ctln5 ctln4 ctln3 ctln2 ctln1] to_core
.model to_core dac_bridge out_low=0 out_high={vdd} out_undef=0 t_rise=0.2n t_fall=0.2n

* Recorded logic
* The record reads 0 and 1 V, and an unknown bit reads 0.5 V so that the measurement can reject it.
Arecord [sample_d valid_d dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0]
+ [record_sample record_valid record_dout9 record_dout8 record_dout7 record_dout6 record_dout5
+ record_dout4 record_dout3 record_dout2 record_dout1 record_dout0] to_record
.model to_record dac_bridge out_low=0 out_high=1 out_undef=0.5 t_rise=0.2n t_fall=0.2n

.save v(avdd) v(vref) i(Vdd) i(Vref) v(source_p) v(source_n) v(vref_core) v(avss_core) v(avdd_core)
+ v(record_sample) v(record_valid) v(record_dout9) v(record_dout8) v(record_dout7) v(record_dout6)
+ v(record_dout5) v(record_dout4) v(record_dout3) v(record_dout2) v(record_dout1) v(record_dout0)

* The step cap of 0.15 ns and ngspice's own truncation tolerance (xtrtol=7 below; ngspice drops it
* to 1 when a circuit holds XSPICE devices) halve the run at tt and leave every code and the power
* as they were with 0.1 ns and 1 (doc/design_notes.rst).
.tran 0.15n 3795n

.control
set filetype=binary
set xtrtol=7
run
write convert.raw
.endc
.end
