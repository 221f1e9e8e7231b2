* Tresar DAC settling: top-plate residue 13 ns after falling groups 1 and 2 and lifted groups 7 and 8, and vref charge
* KLU, for the comparator extracted with wire resistance
.option num_threads=1 klu
.include spice/sar_core.spice
.include benches/package.spice

* supply, reference and ground return through the package
Vdd avdd_source 0 {vdd}
Vref vref_source 0 {vref}
Xpackage avdd_source vref_source avdd vref avss 0 package
Ibias avdd ibias 10u

* both inputs at vcm, two cycles of sampling, then hold
Vcm cm 0 {vcm}
Rinput_p cm inp 200
Rinput_n cm inn 200
Vsmp sample_src 0 pwl(0 0 20n 0 20.5n {vdd} 82.5n {vdd} 83n 0)
Rsmp sample_src sample 100

* Group 1 falls alone and returns before group 2 falls. With both down, the held top plate would sit
* about 0.25 V below ground and forward-bias the switch junction, which no conversion does.
* Groups 7 and 8 are then lifted from ground, on top of group 2. All steps are on the P side.
Vctl1 ctl1_src 0 pwl(0 0 100n 0 100.5n {vdd} 131.25n {vdd} 131.75n 0)
Vctl2 ctl2_src 0 pwl(0 0 162.5n 0 163n {vdd} 256.25n {vdd} 256.75n 0)
Vctl7 ctl7_src 0 pwl(0 0 193.75n 0 194.25n {vdd} 256.25n {vdd} 256.75n 0)
Vctl8 ctl8_src 0 pwl(0 0 225n 0 225.5n {vdd} 256.25n {vdd} 256.75n 0)
Rctl1 ctl1_src ctl1 100
Rctl2 ctl2_src ctl2 100
Rctl7 ctl7_src ctl7 100
Rctl8 ctl8_src ctl8 100

* The latch stays in reset (cmp_en low), so that no kickback adds to the residue, while both preamp
* stages load the top plates as in a conversion.
Xcore inp inn 0 sample 0
+ 0 0 0 ctl8 ctl7 0 0 0 0 ctl2 ctl1
+ 0 0 0 0 0 0 0 0 0 0 0
+ ibias out outb vref avdd avss sar_core

.save v(xcore.top_p) i(Vref)

.tran 100p 290n

.control
run

* residue of each step, 13 ns after its edge starts, against the level just before the next edge
meas tran before1 find v(xcore.top_p) at=99.9n
meas tran late1 find v(xcore.top_p) at=113n
meas tran final1 find v(xcore.top_p) at=131n
meas tran before2 find v(xcore.top_p) at=162.4n
meas tran late2 find v(xcore.top_p) at=175.5n
meas tran final2 find v(xcore.top_p) at=193.5n
meas tran before7 find v(xcore.top_p) at=193.65n
meas tran late7 find v(xcore.top_p) at=206.75n
meas tran final7 find v(xcore.top_p) at=224.75n
meas tran before8 find v(xcore.top_p) at=224.9n
meas tran late8 find v(xcore.top_p) at=238n
meas tran final8 find v(xcore.top_p) at=256n

let dac_residue1_pct = 100*abs(final1-late1)/abs(final1-before1)
let dac_residue2_pct = 100*abs(final2-late2)/abs(final2-before2)
let dac_residue7_pct = 100*abs(final7-late7)/abs(final7-before7)
let dac_residue8_pct = 100*abs(final8-late8)/abs(final8-before8)
let dac_residue_pct = max(max(dac_residue1_pct, dac_residue2_pct), max(dac_residue7_pct, dac_residue8_pct))
* time to settle within 0.1 % of each step, from the start of its edge
let error1 = abs(v(xcore.top_p)-final1)/abs(final1-before1)
let error2 = abs(v(xcore.top_p)-final2)/abs(final2-before2)
let error7 = abs(v(xcore.top_p)-final7)/abs(final7-before7)
let error8 = abs(v(xcore.top_p)-final8)/abs(final8-before8)
meas tran settled1 when error1=0.001 cross=last from=100n to=131n
meas tran settled2 when error2=0.001 cross=last from=162.5n to=193.5n
meas tran settled7 when error7=0.001 cross=last from=193.75n to=224.75n
meas tran settled8 when error8=0.001 cross=last from=225n to=256n
let dac_settle1_ns = 1e9*(settled1-100e-9)
let dac_settle2_ns = 1e9*(settled2-162.5e-9)
let dac_settle7_ns = 1e9*(settled7-193.75e-9)
let dac_settle8_ns = 1e9*(settled8-225e-9)
let dac_settle_ns = max(max(dac_settle1_ns, dac_settle2_ns), max(dac_settle7_ns, dac_settle8_ns))

let dac_step1_mv = 1000*(final1-before1)
let dac_step8_mv = 1000*(final8-before8)

* charge drawn from vref over the steps and their return to the start levels
meas tran vref_charge integ i(Vref) from=99n to=289n
let dac_vref_charge_pc = -1e12*vref_charge

echo "dac_residue1_pct = $&dac_residue1_pct"
echo "dac_residue2_pct = $&dac_residue2_pct"
echo "dac_residue7_pct = $&dac_residue7_pct"
echo "dac_residue8_pct = $&dac_residue8_pct"
echo "dac_residue_pct = $&dac_residue_pct"
echo "dac_settle1_ns = $&dac_settle1_ns"
echo "dac_settle2_ns = $&dac_settle2_ns"
echo "dac_settle7_ns = $&dac_settle7_ns"
echo "dac_settle8_ns = $&dac_settle8_ns"
echo "dac_settle_ns = $&dac_settle_ns"
echo "dac_step1_mv = $&dac_step1_mv"
echo "dac_step8_mv = $&dac_step8_mv"
echo "dac_vref_charge_pc = $&dac_vref_charge_pc"
.endc
.end
