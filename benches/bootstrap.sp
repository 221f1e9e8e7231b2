* Tresar bootstrapped switch: Ron against input, settling, terminal stress and the held differential value
.option num_threads=1 reltol=1e-4

Vdd avdd 0 {vdd}
Vref vref 0 {vref}

* sampling path: full-scale rise, then full-scale fall, each taken from a held plate
Vsrc src 0 pwl(0 0 300n 0 300.5n {vref} 800n {vref} 800.5n 0)
Rsrc src in 200
Vsmp sample_drive 0 pulse(0 {vdd} 20n 0.5n 0.5n 62n 500n)
Rsmp sample_drive sample 100
X1 in top sample avdd 0 bootstrap_switch

* next stage: one DAC side, every group at its sampling level
Xdac top 0 0 0 0 0 0 0 0 0 0 0 vref 0 avdd cdac_side

* Ron at five inputs, switch held on
Vlev lev 0 pwl(0 0 200n 0 200.5n {vref/4} 300n {vref/4} 300.5n {vref/2} 400n {vref/2} 400.5n {3*vref/4}
+ 500n {3*vref/4} 500.5n {vref})
Rlev lev in2 1m
Vofs probe lev 10m
Vamp out2 probe 0
Vsmp2 sample2 0 pwl(0 0 10n 0 10.5n {vdd})
X2 in2 out2 sample2 avdd 0 bootstrap_switch

* hold: a switch pair onto two DAC sides at their sampling levels, comparator input as 40 fF a side
* +FS primes the plates, then -FS, 0 and +FS are sampled and each held value is read 5 ns after the edge
Vhp srcp 0 pwl(0 {vcm+vref/2} 95n {vcm+vref/2} 95.5n {vcm-vref/2} 195n {vcm-vref/2} 195.5n {vcm}
+ 295n {vcm} 295.5n {vcm+vref/2})
Vhn srcn 0 pwl(0 {vcm-vref/2} 95n {vcm-vref/2} 95.5n {vcm+vref/2} 195n {vcm+vref/2} 195.5n {vcm}
+ 295n {vcm} 295.5n {vcm-vref/2})
Rhp srcp inp 200
Rhn srcn inn 200
Vhs hold_drive 0 pulse(0 {vdd} 20n 0.5n 0.5n 60n 100n)
Rhs hold_drive hsample 100
X3 inp topp hsample avdd 0 bootstrap_switch
X4 inn topn hsample avdd 0 bootstrap_switch
Xdacp topp 0 0 0 0 0 0 0 0 0 0 0 vref 0 avdd cdac_side
Xdacn topn 0 0 0 0 0 0 0 0 0 0 0 vref 0 avdd cdac_side
Ccmpp topp 0 40f
Ccmpn topn 0 40f

* A 0.1 ns cap with the default reltol read the held value 35 % low, so reltol is tightened instead.
.tran 0.1n 1200n



.control
set filetype=binary
run
meas tran i0 find i(Vamp) at=199n
meas tran i1 find i(Vamp) at=299n
meas tran i2 find i(Vamp) at=399n
meas tran i3 find i(Vamp) at=499n
meas tran i4 find i(Vamp) at=599n
* sampling instants, half a nanosecond before sample falls
let err = abs(v(top)-v(src))
meas tran err_rise find err at=581.5n
meas tran err_fall find err at=1081.5n
meas tran vref_v find v(vref) at=100n
let held = v(topp)-v(topn)-v(srcp)+v(srcn)
meas tran hold_neg find held at=185.5n
meas tran hold_mid find held at=285.5n
meas tran hold_pos find held at=385.5n
let ron = vector(5)
let ron[0] = 0.01/abs(i0)
let ron[1] = 0.01/abs(i1)
let ron[2] = 0.01/abs(i2)
let ron[3] = 0.01/abs(i3)
let ron[4] = 0.01/abs(i4)
let ron_ohm = vecmax(ron)
let settle_err_lsb = max(err_rise, err_fall)/(2*vref_v/1024)
echo "ron_ohm = $&ron_ohm"
let ron_in0 = ron[0]
let ron_in150 = ron[4]
echo "ron_in0_ohm = $&ron_in0"
echo "ron_in150_ohm = $&ron_in150"
echo "settle_err_lsb = $&settle_err_lsb"
let lsb = 2*vref_v/1024
let hold_err_lsb = max(max(abs(hold_neg), abs(hold_mid)), abs(hold_pos))/lsb
echo "hold_err_lsb = $&hold_err_lsb"
write stress.raw v(in) v(top) v(sample) v(avdd) v(x1.sampleb) v(x1.sampledrive) v(x1.sampled1) v(x1.release) v(x1.nrelease) v(x1.vgate) v(x1.vtop) v(x1.vbot) v(x1.n1) v(x1.vx)
.endc
.end
