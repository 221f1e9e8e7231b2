* Tresar comparator: decision time at 1.46 mV over the input common modes of the search
* KLU runs the comparator extracted with wire resistance about four times faster
.option num_threads=1 klu

.param od=1.46m
.param cm1=0.75 cm2=0.42 cm3=0.24 cm4=0.45

Vdd avdd 0 {vdd}

* clock at 32 MHz, high (reset) first, falling edges at 15.625, 46.875 and 78.125 ns
Vclk clk_src 0 pulse({vdd} 0 15.375n 0.5n 0.5n 15.125n 31.25n)
Ven en_src 0 pwl(0 0 2n 0 2.5n {vdd})

* The sign of the overdrive flips at each rising edge, before the plates are sampled again, so
* every decision must move out.
* The first decision sets out low, the second must raise it and the third must lower it.
* A wrong decision leaves no crossing for the measures below, or one a cycle late.
.param t1=31n t2=62.25n
Vi1p i1p_src 0 pwl(0 {cm1-od/2} {t1} {cm1-od/2} {t1+0.5n} {cm1+od/2} {t2} {cm1+od/2} {t2+0.5n} {cm1-od/2})
Vi1n i1n_src 0 pwl(0 {cm1+od/2} {t1} {cm1+od/2} {t1+0.5n} {cm1-od/2} {t2} {cm1-od/2} {t2+0.5n} {cm1+od/2})
Vi2p i2p_src 0 pwl(0 {cm2-od/2} {t1} {cm2-od/2} {t1+0.5n} {cm2+od/2} {t2} {cm2+od/2} {t2+0.5n} {cm2-od/2})
Vi2n i2n_src 0 pwl(0 {cm2+od/2} {t1} {cm2+od/2} {t1+0.5n} {cm2-od/2} {t2} {cm2-od/2} {t2+0.5n} {cm2+od/2})
Vi3p i3p_src 0 pwl(0 {cm3-od/2} {t1} {cm3-od/2} {t1+0.5n} {cm3+od/2} {t2} {cm3+od/2} {t2+0.5n} {cm3-od/2})
Vi3n i3n_src 0 pwl(0 {cm3+od/2} {t1} {cm3+od/2} {t1+0.5n} {cm3-od/2} {t2} {cm3-od/2} {t2+0.5n} {cm3+od/2})
Vi4p i4p_src 0 pwl(0 {cm4-od/2} {t1} {cm4-od/2} {t1+0.5n} {cm4+od/2} {t2} {cm4+od/2} {t2+0.5n} {cm4-od/2})
Vi4n i4n_src 0 pwl(0 {cm4+od/2} {t1} {cm4+od/2} {t1+0.5n} {cm4-od/2} {t2} {cm4-od/2} {t2+0.5n} {cm4+od/2})

* The inputs are floating top plates of the converter's size. A transmission gate samples each
* source onto its plate while clk is high, and opens 2.4 ns before the falling edge, so the
* decision and its kickback act on plates that nothing holds.
Vsamp samp 0 pulse({vdd} 0 13n 0.2n 0.2n 19.05n 31.25n)
Vsampb sampb 0 pulse(0 {vdd} 13n 0.2n 0.2n 19.05n 31.25n)

.subckt plate src top samp sampb avdd
XCP top 0 sky130_fd_pr__cap_mim_m3_1 w=49 l=49
XSN src samp top 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSP src sampb top avdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
.ends plate

* one comparator per common mode, each with its own bias and 10 uA bench current
.subckt cmp_cell inp_src inn_src clk_src en_src clk out outb avdd samp sampb
Xplate_p inp_src inp samp sampb avdd plate
Xplate_n inn_src inn samp sampb avdd plate
Rclk clk_src clk 100
Ren en_src en 100
Ibias avdd ibias 10u
Xbias ibias vbp avdd 0 bias
Xcmp inp inn clk en vbp out outb avdd 0 comparator
* next stage: a flip-flop D pin on each output
Xload_p 0 out 0 0 avdd avdd q_p sky130_fd_sc_hd__dfxtp_1
Xload_n 0 outb 0 0 avdd avdd q_n sky130_fd_sc_hd__dfxtp_1
.ends cmp_cell

X1 i1p_src i1n_src clk_src en_src clk1 out1 outb1 avdd samp sampb cmp_cell
X2 i2p_src i2n_src clk_src en_src clk2 out2 outb2 avdd samp sampb cmp_cell
X3 i3p_src i3n_src clk_src en_src clk3 out3 outb3 avdd samp sampb cmp_cell
X4 i4p_src i4n_src clk_src en_src clk4 out4 outb4 avdd samp sampb cmp_cell

.tran 20p 90n

.control
save v(avdd) v(clk1) v(clk2) v(clk3) v(clk4) v(out1) v(out2) v(out3) v(out4)
run
let half = v(avdd)[0]/2

* falling clk at each comparator to the crossing of out, positive then negative overdrive
meas tran tpos1 trig v(clk1) val=$&half fall=2 targ v(out1) val=$&half rise=1 td=35n
meas tran tneg1 trig v(clk1) val=$&half fall=3 targ v(out1) val=$&half fall=1 td=66n
meas tran tpos2 trig v(clk2) val=$&half fall=2 targ v(out2) val=$&half rise=1 td=35n
meas tran tneg2 trig v(clk2) val=$&half fall=3 targ v(out2) val=$&half fall=1 td=66n
meas tran tpos3 trig v(clk3) val=$&half fall=2 targ v(out3) val=$&half rise=1 td=35n
meas tran tneg3 trig v(clk3) val=$&half fall=3 targ v(out3) val=$&half fall=1 td=66n
meas tran tpos4 trig v(clk4) val=$&half fall=2 targ v(out4) val=$&half rise=1 td=35n
meas tran tneg4 trig v(clk4) val=$&half fall=3 targ v(out4) val=$&half fall=1 td=66n

let t_decide_cm075_ns = 1e9*max(tpos1, tneg1)
let t_decide_cm042_ns = 1e9*max(tpos2, tneg2)
let t_decide_cm024_ns = 1e9*max(tpos3, tneg3)
let t_decide_cm045_ns = 1e9*max(tpos4, tneg4)
let t_decide_ns = max(max(t_decide_cm075_ns, t_decide_cm042_ns), max(t_decide_cm024_ns, t_decide_cm045_ns))
echo "t_decide_cm075_ns = $&t_decide_cm075_ns"
echo "t_decide_cm042_ns = $&t_decide_cm042_ns"
echo "t_decide_cm024_ns = $&t_decide_cm024_ns"
echo "t_decide_cm045_ns = $&t_decide_cm045_ns"
echo "t_decide_ns = $&t_decide_ns"
.endc
.end
