* Tresar bootstrapped switch pair: Ron against input, settling, held value, feedthrough, well voltage and terminal stress
* KLU, for the comparator extracted with wire resistance
.option num_threads=1 klu reltol=1e-4

Vdd avdd 0 {vdd}
Vref vref 0 {vref}
Ibias avdd ibias 10u

* Ron at five inputs, switch held on, the opposite input at the complementary level
Vlev lev 0 pwl(0 0 200n 0 200.5n {vref/4} 300n {vref/4} 300.5n {vref/2} 400n {vref/2} 400.5n {3*vref/4}
+ 500n {3*vref/4} 500.5n {vref})
Vlevb levb 0 pwl(0 {vref} 200n {vref} 200.5n {3*vref/4} 300n {3*vref/4} 300.5n {vref/2} 400n {vref/2}
+ 400.5n {vref/4} 500n {vref/4} 500.5n 0)
Rlev lev in2 1m
Vofs probe lev 10m
Vamp out2 probe 0
Vsmp2 sample2 0 pwl(0 0 10n 0 10.5n {vdd})
X2 in2 out2 levb sample2 avdd 0 bootstrap_switch

* switch pair onto two DAC sides at their sampling levels and the comparator
* The latch stays in reset, so that no kickback reaches the plates, while both preamp stages are biased.
* +FS primes the plates, then -FS, 0 and +FS are sampled and each held value is read 5 ns after the edge.
* P alone then falls to 0 while the switches are open, is sampled there and rises back to 1.5 V, so that
* the P switch also turns on into a full-scale rise.
Vhp srcp 0 pwl(0 {vcm+vref/2} 95n {vcm+vref/2} 95.5n {vcm-vref/2} 195n {vcm-vref/2} 195.5n {vcm}
+ 295n {vcm} 295.5n {vcm+vref/2} 395n {vcm+vref/2} 395.5n {vcm-vref/2} 495n {vcm-vref/2} 495.5n {vcm+vref/2})
Vhn srcn 0 pwl(0 {vcm-vref/2} 95n {vcm-vref/2} 95.5n {vcm+vref/2} 195n {vcm+vref/2} 195.5n {vcm}
+ 295n {vcm} 295.5n {vcm-vref/2})
Rhp srcp inp 200
Rhn srcn inn 200
Vhs hold_drive 0 pulse(0 {vdd} 20n 0.5n 0.5n 60n 100n)
Rhs hold_drive hsample 100
X1 inp topp inn hsample avdd 0 bootstrap_switch
X3 inn topn inp hsample avdd 0 bootstrap_switch
Xdacp topp 0 0 0 0 0 0 0 0 0 0 0 vref 0 avdd cdac_side
Xdacn topn 0 0 0 0 0 0 0 0 0 0 0 vref 0 avdd cdac_side
Xcomparator topp topn 0 0 vbp out outb avdd 0 comparator
Xbias ibias vbp avdd 0 bias

* A 0.1 ns cap with the default reltol read the held value 35 % low, so reltol is tightened instead.
.tran 0.1n 600n

.control
set filetype=binary
run
meas tran i0 find i(Vamp) at=199n
meas tran i1 find i(Vamp) at=299n
meas tran i2 find i(Vamp) at=399n
meas tran i3 find i(Vamp) at=499n
meas tran i4 find i(Vamp) at=599n
let ron = vector(5)
let ron[0] = 0.01/abs(i0)
let ron[1] = 0.01/abs(i1)
let ron[2] = 0.01/abs(i2)
let ron[3] = 0.01/abs(i3)
let ron[4] = 0.01/abs(i4)
let ron_ohm = vecmax(ron)
let ron_in0 = ron[0]
let ron_in150 = ron[4]
meas tran vref_v find v(vref) at=100n
let lsb = 2*vref_v/1024

* settling at the sampling instants, 1 ns before sample falls: P falls and N rises by full scale at 179.5 ns,
* P rises by full scale at 579.5 ns
let error_p = abs(v(topp)-v(srcp))
let error_n = abs(v(topn)-v(srcn))
meas tran err_fall find error_p at=179.5n
meas tran err_rise find error_n at=179.5n
meas tran err_rise_p find error_p at=579.5n
let settle_err_lsb = max(max(err_fall, err_rise), err_rise_p)/lsb

let held = v(topp)-v(topn)-v(srcp)+v(srcn)
meas tran hold_neg find held at=185.5n
meas tran hold_mid find held at=285.5n
meas tran hold_pos find held at=385.5n
let hold_err_lsb = max(max(abs(hold_neg), abs(hold_mid)), abs(hold_pos))/lsb

* feedthrough of the open pair: the differential step at 95 ns, and P alone at 395 ns
* Plates are read as their move from a first reading, because meas keeps seven digits, which is 1 uV on a
* plate near 1.5 V. Lines through two readings before and two after each step meet the step's middle, so
* that leakage drift over the window stays out of the figure (it is most of the move at ff_hot). The
* first readings wait for the turn-off tail, which still moves the N plate by 80 uV until 92 ns at ss_cold.
let top_diff = v(topp)-v(topn)
let input_diff = v(inp)-v(inn)
meas tran top_start find top_diff at=90n
let top_move = top_diff-top_start
meas tran top_a find top_move at=92.5n
meas tran top_b find top_move at=94.5n
meas tran top_c find top_move at=100n
meas tran top_d find top_move at=118n
meas tran input_before find input_diff at=90n
meas tran input_after find input_diff at=118n
let top_step = top_c-(top_d-top_c)*4.75/18-top_b-(top_b-top_a)*0.75/2
let feedthrough = abs(top_step/(input_after-input_before))

meas tran topp_start find v(topp) at=390n
let topp_move = v(topp)-topp_start
meas tran topp_a find topp_move at=392.5n
meas tran topp_b find topp_move at=394.5n
meas tran topp_c find topp_move at=400n
meas tran topp_d find topp_move at=418n
meas tran inp_before find v(inp) at=390n
meas tran inp_after find v(inp) at=418n
let topp_step = topp_c-(topp_d-topp_c)*4.75/18-topp_b-(topp_b-topp_a)*0.75/2
let feedthrough_single = abs(topp_step/(inp_after-inp_before))

* differential drift of the held plates at +FS with the inputs at -FS, over the 359 ns from sampling to the
* last latch edge
let hold_drift_lsb = abs(top_d-top_c)/18e-9*359e-9/lsb

* boosted n-well, worst over the three switches
meas tran well_p max v(x1.vtop)
meas tran well_n max v(x3.vtop)
meas tran well_ron max v(x2.vtop)
let well_max_v = max(max(well_p, well_n), well_ron)

echo "ron_ohm = $&ron_ohm"
echo "ron_in0_ohm = $&ron_in0"
echo "ron_in150_ohm = $&ron_in150"
echo "settle_err_lsb = $&settle_err_lsb"
echo "hold_err_lsb = $&hold_err_lsb"
echo "feedthrough = $&feedthrough"
echo "feedthrough_single = $&feedthrough_single"
echo "hold_drift_lsb = $&hold_drift_lsb"
echo "well_max_v = $&well_max_v"
write stress.raw v(inp) v(topp) v(inn) v(hsample) v(avdd) v(x1.sampleb) v(x1.sampledrive) v(x1.sampled1) v(x1.release) v(x1.nrelease) v(x1.vgate) v(x1.vtop) v(x1.vbot) v(x1.n1) v(x1.vx)
.endc
.end
