* Tresar top-plate attenuation: the 224-unit group stepped on one side of sar_core after sampling vcm
* KLU, for the comparator extracted with wire resistance
.option num_threads=1 klu
.include spice/sar_core.spice
.include benches/nominal_attenuation.spice
.include benches/package.spice

* ideal sources, the core behind the package
Vdd avdd 0 {vdd}
Vref vref 0 {vref}
Xpackage avdd vref avdd_core vref_core avss_core 0 package
Ibias avdd ibias 10u

* both inputs at vcm through the source resistance
Vcm cm 0 {vcm}
Rinput_p cm inp 200
Rinput_n cm inn 200

* two cycles of sampling, then hold
Vsample sample_source 0 pwl(0 0 2n 0 2.5n {vdd} 64.5n {vdd} 65n 0)
Rsample sample_source sample 100

* The latch stays in reset (cmp_en low) so that no kickback reaches the top plates during the step,
* while both preamp stages are biased as in a conversion.
Vctl1 ctl1_source 0 pwl(0 0 80n 0 80.5n {vdd})
Rctl1 ctl1_source ctl1 100

Xcore inp inn 0 sample 0
+ 0 0 0 0 0 0 0 0 0 0 ctl1
+ 0 0 0 0 0 0 0 0 0 0 0
+ ibias out outb vref_core avdd_core avss_core sar_core

.csparam words = a_words

.save v(xcore.top_p) v(xcore.top_n) v(xcore.xdac_p.bot1)

.tran 0.1n 100n

.control
run

* top and bottom plate of group 1 just before its edge and once settled
meas tran top_before find v(xcore.top_p) at=79.5n
meas tran top_after find v(xcore.top_p) at=99n
meas tran bottom_before find v(xcore.xdac_p.bot1) at=79.5n
meas tran bottom_after find v(xcore.xdac_p.bot1) at=99n
meas tran other_before find v(xcore.top_n) at=79.5n
meas tran other_after find v(xcore.top_n) at=99n

* The held N plate follows the step by 0.1 to 0.2 % through the shared source of the first preamp pair,
* so a is taken from the step between the sides, which is what every decision sees. The P side alone is
* printed beside it.
let a = (top_after-top_before-other_after+other_before)/(bottom_after-bottom_before)*512/224
let a_error_pct = 100*abs(a-words)/words
let a_single_side = (top_after-top_before)/(bottom_after-bottom_before)*512/224
let top_step_mv = 1000*(top_after-top_before)
let other_step_mv = 1000*(other_after-other_before)

echo "a = $&a"
echo "a_error_pct = $&a_error_pct"
echo "a_single_side = $&a_single_side"
echo "top_step_mv = $&top_step_mv"
echo "other_step_mv = $&other_step_mv"
.endc
.end
