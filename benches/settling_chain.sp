* Tresar DAC and preamp settling at the comparator input: residue of every DAC step at the latch edge of the decision that judges it, as a fraction of its budget
.option num_threads=1
.include spice/sar_core.spice
.include benches/package.spice

.param lsb={vref/512}
.param gain_step=1m

* ideal sources, the core behind the package
Vdd avdd 0 {vdd}
Vref vref 0 {vref}
Xpackage avdd vref avdd_core vref_core avss_core 0 package
Ibias avdd ibias 10u

* clock, rising edges at multiples of 31.25 ns
Vclk clk_source 0 pulse(0 {vdd} 0 0.5n 0.5n 15.125n 31.25n)
Rclk clk_source clk 50

* Conversions
* Six conversions, each of whose inputs (in LSB) makes one of the large steps land 0.5 LSB past the
* threshold, so that the preamp comes out of saturation and ends in its linear range. The first one
* runs on to the end, where the steps of 7, 4, 2, 1 and 1 units also end within 2.5 LSB. The sides
* follow the ideal decisions for a = 0.99, and the comparator's own decisions are not used.
*
*   input    measured steps (units)    residue after each step (LSB)
*   221.27   224, 7, 4, 2, 1, 1        -0.5 124.2 54.0 14.4 -7.4 5.4 -1.5 2.5 0.5 -0.5 0.5
*   97.52    126                       -124.3 0.5
*   27.23    71                        -194.5 -69.8 0.5
*   65.83    40                        -155.9 -31.2 39.1 -0.5
*   8.41     22                        -213.4 -88.6 -18.3 21.3 -0.5
*   21.28    13                        -200.5 -75.8 -5.5 34.2 12.4 -0.5
*
* Each conversion starts with the return cycle (cycle 15), samples for two cycles and then steps one
* group a cycle, all edges 0.3 ns after the clock edge as from the sequencer's flip-flops. A measured
* step is followed by two cycles in which no group moves. Their latch edges, at the same clock phase as
* the decision that judges the step, give the settled level and its drift from switch leakage.
Vctlp1 ctlp1 0 pwl(0 0
+ 125.3n 0 125.5n {vdd} 844.05n {vdd} 844.25n 0
+ 969.05n 0 969.25n {vdd} 1094.05n {vdd} 1094.25n 0
+ 1219.05n 0 1219.25n {vdd} 1375.3n {vdd} 1375.5n 0
+ 1500.3n 0 1500.5n {vdd} 1687.8n {vdd} 1688n 0
+ 1812.8n 0 1813n {vdd} 2031.55n {vdd} 2031.75n 0
+ 2156.55n 0 2156.75n {vdd} 2406.55n {vdd} 2406.75n 0)
Vctlp2 ctlp2 0 0
Vctlp3 ctlp3 0 pwl(0 0
+ 1281.55n 0 1281.75n {vdd} 1375.3n {vdd} 1375.5n 0
+ 1562.8n 0 1563n {vdd} 1687.8n {vdd} 1688n 0
+ 1875.3n 0 1875.5n {vdd} 2031.55n {vdd} 2031.75n 0
+ 2219.05n 0 2219.25n {vdd} 2406.55n {vdd} 2406.75n 0)
Vctlp4 ctlp4 0 pwl(0 0
+ 1906.55n 0 1906.75n {vdd} 2031.55n {vdd} 2031.75n 0
+ 2250.3n 0 2250.5n {vdd} 2406.55n {vdd} 2406.75n 0)
Vctlp5 ctlp5 0 0
Vctlp6 ctlp6 0 pwl(0 0
+ 344.05n 0 344.25n {vdd} 844.05n {vdd} 844.25n 0)
Vctlp7 ctlp7 0 0
Vctlp8 ctlp8 0 pwl(0 0
+ 469.05n 0 469.25n {vdd} 844.05n {vdd} 844.25n 0)
Vctlp9 ctlp9 0 0
Vctlp10 ctlp10 0 0
Vctlp11 ctlp11 0 pwl(0 0
+ 750.3n 0 750.5n {vdd} 844.05n {vdd} 844.25n 0)
Vctln1 ctln1 0 0
Vctln2 ctln2 0 pwl(0 0
+ 219.05n 0 219.25n {vdd} 844.05n {vdd} 844.25n 0
+ 1000.3n 0 1000.5n {vdd} 1094.05n {vdd} 1094.25n 0
+ 1250.3n 0 1250.5n {vdd} 1375.3n {vdd} 1375.5n 0
+ 1531.55n 0 1531.75n {vdd} 1687.8n {vdd} 1688n 0
+ 1844.05n 0 1844.25n {vdd} 2031.55n {vdd} 2031.75n 0
+ 2187.8n 0 2188n {vdd} 2406.55n {vdd} 2406.75n 0)
Vctln3 ctln3 0 pwl(0 0
+ 250.3n 0 250.5n {vdd} 844.05n {vdd} 844.25n 0)
Vctln4 ctln4 0 pwl(0 0
+ 281.55n 0 281.75n {vdd} 844.05n {vdd} 844.25n 0
+ 1594.05n 0 1594.25n {vdd} 1687.8n {vdd} 1688n 0)
Vctln5 ctln5 0 pwl(0 0
+ 312.8n 0 313n {vdd} 844.05n {vdd} 844.25n 0
+ 1937.8n 0 1938n {vdd} 2031.55n {vdd} 2031.75n 0
+ 2281.55n 0 2281.75n {vdd} 2406.55n {vdd} 2406.75n 0)
Vctln6 ctln6 0 pwl(0 0
+ 2312.8n 0 2313n {vdd} 2406.55n {vdd} 2406.75n 0)
Vctln7 ctln7 0 pwl(0 0
+ 375.3n 0 375.5n {vdd} 844.05n {vdd} 844.25n 0)
Vctln8 ctln8 0 0
Vctln9 ctln9 0 pwl(0 0
+ 562.8n 0 563n {vdd} 844.05n {vdd} 844.25n 0)
Vctln10 ctln10 0 pwl(0 0
+ 656.55n 0 656.75n {vdd} 844.05n {vdd} 844.25n 0)
Vctln11 ctln11 0 0

Vsample sample 0 pwl(0 0
+ 31.55n 0 31.75n {vdd} 94.05n {vdd} 94.25n 0
+ 875.3n 0 875.5n {vdd} 937.8n {vdd} 938n 0
+ 1125.3n 0 1125.5n {vdd} 1187.8n {vdd} 1188n 0
+ 1406.55n 0 1406.75n {vdd} 1469.05n {vdd} 1469.25n 0
+ 1719.05n 0 1719.25n {vdd} 1781.55n {vdd} 1781.75n 0
+ 2062.8n 0 2063n {vdd} 2125.3n {vdd} 2125.5n 0)
Vcmp_en cmp_en 0 pwl(0 0
+ 94.05n 0 94.25n {vdd} 844.05n {vdd} 844.25n 0
+ 937.8n 0 938n {vdd} 1094.05n {vdd} 1094.25n 0
+ 1187.8n 0 1188n {vdd} 1375.3n {vdd} 1375.5n 0
+ 1469.05n 0 1469.25n {vdd} 1687.8n {vdd} 1688n 0
+ 1781.55n 0 1781.75n {vdd} 2031.55n {vdd} 2031.75n 0
+ 2125.3n 0 2125.5n {vdd} 2406.55n {vdd} 2406.75n 0)

* inputs, each level set in the return cycle while the switches are open
Vinput_p source_p 0 pwl(0 {vcm+221.27*lsb/2}
+ 843.75n {vcm+221.27*lsb/2} 844.25n {vcm+97.52*lsb/2}
+ 1093.75n {vcm+97.52*lsb/2} 1094.25n {vcm+27.23*lsb/2}
+ 1375n {vcm+27.23*lsb/2} 1375.5n {vcm+65.83*lsb/2}
+ 1687.5n {vcm+65.83*lsb/2} 1688n {vcm+8.41*lsb/2}
+ 2031.25n {vcm+8.41*lsb/2} 2031.75n {vcm+21.28*lsb/2})
Vinput_n source_n 0 pwl(0 {vcm-221.27*lsb/2}
+ 843.75n {vcm-221.27*lsb/2} 844.25n {vcm-97.52*lsb/2}
+ 1093.75n {vcm-97.52*lsb/2} 1094.25n {vcm-27.23*lsb/2}
+ 1375n {vcm-27.23*lsb/2} 1375.5n {vcm-65.83*lsb/2}
+ 1687.5n {vcm-65.83*lsb/2} 1688n {vcm-8.41*lsb/2}
+ 2031.25n {vcm-8.41*lsb/2} 2031.75n {vcm-21.28*lsb/2})
Rinput_p source_p inp 200
Rinput_n source_n inn 200

* analog core
Xcore inp inn clk sample cmp_en
+ ctlp11 ctlp10 ctlp9 ctlp8 ctlp7 ctlp6 ctlp5 ctlp4 ctlp3 ctlp2 ctlp1
+ ctln11 ctln10 ctln9 ctln8 ctln7 ctln6 ctln5 ctln4 ctln3 ctln2 ctln1
+ ibias out outb vref_core avdd_core avss_core sar_core
Cdecision out 0 3f
Cdecision_b outb 0 3f

* Preamp gain
* A second comparator with its own bias sees the top plates through ideal buffers, shifted apart by
* gain_step. Its preamp output against the core's, both settled, gives the incremental gain at the
* common mode and residue of each decision. The buffers keep it off the top plates.
Egain_p gain_p gain_shift_p xcore.top_p 0 1
Vgain_p gain_shift_p 0 {gain_step/2}
Egain_n gain_n gain_shift_n xcore.top_n 0 1
Vgain_n gain_shift_n 0 {-gain_step/2}
Ibias_gain avdd ibias_gain 10u
Xbias_gain ibias_gain vbp_gain avdd 0 bias
Cwire_vbp_gain vbp_gain 0 5f
Xgain gain_p gain_n clk cmp_en vbp_gain gain_out gain_outb avdd 0 comparator
Cgain_out gain_out 0 3f
Cgain_outb gain_outb 0 3f

.save v(avdd) v(vref) v(xcore.top_p) v(xcore.top_n) v(xcore.xcomparator.rst)
+ v(xcore.xcomparator.a2p) v(xcore.xcomparator.a2n) v(xgain.a2p) v(xgain.a2n) v(gain_shift_p) v(gain_shift_n)
+ v(vref_core) v(avss_core)
+ v(ctlp1) v(ctlp2) v(ctlp3) v(ctlp4) v(ctlp5) v(ctlp6) v(ctlp7) v(ctlp8) v(ctlp9) v(ctlp10) v(ctlp11)
+ v(ctln1) v(ctln2) v(ctln3) v(ctln4) v(ctln5) v(ctln6) v(ctln7) v(ctln8) v(ctln9) v(ctln10) v(ctln11)

.tran 0.1n 2395n

.control
run

let half = v(avdd)[0]/2
let lsb = v(vref)[0]/512
let period = 31.25n
let gain_step = v(gain_shift_p)[0] - v(gain_shift_n)[0]
* comparator input noise limit, in LSB
let sigma = 0.7m/lsb

let preamp = v(xcore.xcomparator.a2p) - v(xcore.xcomparator.a2n)
let preamp_shifted = v(xgain.a2p) - v(xgain.a2n)
let top = v(xcore.top_p) - v(xcore.top_n)
let top_cm = (v(xcore.top_p) + v(xcore.top_n))/2

* Reference
* The DAC sees vref_core against avss_core. Its error moves the differential top plate by about 1/512 of it
* for every unit that sits at vref on P and not on N, so the units at vref are counted from the ctl
* levels: groups 2 and 3 (ctl1, ctl2) leave vref when set, groups 4 to 12 (ctl3 to ctl11) join it.
let vref_dev = v(vref_core) - v(avss_core) - v(vref)[0]
let vref_units = (224*(v(ctln1) - v(ctlp1)) + 126*(v(ctln2) - v(ctlp2)) + 71*(v(ctlp3) - v(ctln3))
+ + 40*(v(ctlp4) - v(ctln4)) + 22*(v(ctlp5) - v(ctln5)) + 13*(v(ctlp6) - v(ctln6)) + 7*(v(ctlp7) - v(ctln7))
+ + 4*(v(ctlp8) - v(ctln8)) + 2*(v(ctlp9) - v(ctln9)) + v(ctlp10) - v(ctln10) + v(ctlp11) - v(ctln11))/v(avdd)[0]
let reference_error = vref_dev*vref_units/512
let ref_error_max_lsb = 0

* Measured steps
* The decision that judges each step, its size in units, the tolerance q of that decision in LSB and
* the rising clock edge at which the step starts.
compose judged_by values 2 8 9 10 11 12 3 4 5 6 7
compose units values 224 7 4 2 1 1 126 71 40 22 13
compose tolerance values 36 1 1 1 0 0 20 11 7 3 2
compose step_time values 125n 375n 468.75n 562.5n 656.25n 750n 1000n 1281.25n 1593.75n 1937.5n 2312.5n

let settle_ratio_max = 0
let i = 0
repeat 11
  let decision = judged_by[i]
  let t_step = step_time[i]

  * latch edges of the judging decision and of the two idle cycles after it
  let t_search = t_step + 5n
  meas tran edge0 when v(xcore.xcomparator.rst)=$&half fall=1 from=$&t_search
  let t_search = t_step + period + 5n
  meas tran edge1 when v(xcore.xcomparator.rst)=$&half fall=1 from=$&t_search
  let t_search = t_step + 2*period + 5n
  meas tran edge2 when v(xcore.xcomparator.rst)=$&half fall=1 from=$&t_search

  meas tran out0 find preamp at=$&edge0
  meas tran out1 find preamp at=$&edge1
  meas tran out2 find preamp at=$&edge2
  meas tran shifted1 find preamp_shifted at=$&edge1
  meas tran top_before find top at=$&t_step
  meas tran top_after find top at=$&edge1
  meas tran cm find top_cm at=$&edge1
  meas tran dev0 find vref_dev at=$&edge0
  meas tran ref0 find reference_error at=$&edge0

  * The settled level is taken back to the judging edge along the drift between the idle edges.
  let gain = (shifted1 - out1)/gain_step
  let residue = (out0 - 2*out1 + out2)/gain
  let fraction = residue/(top_after - top_before)
  if tolerance[i] > 0
    let allowed = (tolerance[i] - 3*sigma)/units[i]
  else
    let allowed = 0.1/units[i]
  end
  let ratio = abs(fraction)/allowed
  let residue_lsb = abs(residue)/lsb
  let drift_lsb = (out2 - out1)/gain/lsb
  let step_lsb = (top_after - top_before)/lsb
  let settle_ratio_max = max(settle_ratio_max, ratio)
  let vref_dev_mv = 1000*dev0
  let ref_error_lsb = ref0/lsb
  let ref_error_max_lsb = max(ref_error_max_lsb, abs(ref_error_lsb))

  echo "settle_ratio_d{$&decision} = $&ratio"
  echo "residue_d{$&decision}_lsb = $&residue_lsb"
  echo "step_d{$&decision}_lsb = $&step_lsb"
  echo "preamp_gain_d{$&decision} = $&gain"
  echo "cm_d{$&decision}_v = $&cm"
  echo "drift_d{$&decision}_lsb = $&drift_lsb"
  echo "vref_dev_d{$&decision}_mv = $&vref_dev_mv"
  echo "ref_error_d{$&decision}_lsb = $&ref_error_lsb"
  let i = i + 1
end

echo "settle_ratio_max = $&settle_ratio_max"
echo "ref_error_max_lsb = $&ref_error_max_lsb"
.endc
.end
