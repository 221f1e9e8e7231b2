* Tresar bias: the preamp tail current that the bias block sets in the comparator, from a transient
* KLU, for the comparator extracted with wire resistance
.option num_threads=1 klu

* The comparator sits on its own supply source, so its current is the two preamp tails while the latch
* is held in reset (clk high, cmp_en low) and nothing switches.
Vdd avdd 0 pwl(0 0 100n {vdd})
Vdd_comparator avdd_comparator 0 pwl(0 0 100n {vdd})
Ibias avdd ibias pwl(0 0 100n 10u)
Rbias_source avdd ibias 10meg
Xbias ibias vbp avdd 0 bias

* inputs held at the common mode of the late decisions
Vcm cm 0 {vcm*0.6}
Rinp cm inp 200
Rinn cm inn 200
Xcmp inp inn avdd_comparator 0 vbp out outb avdd_comparator 0 comparator
Cout out 0 3f
Coutb outb 0 3f

.tran 1n 300n

.control
run
meas tran supply avg i(Vdd_comparator) from=250n to=300n
meas tran vbp_v find v(vbp) at=300n
let tail_ua = -1e6*supply/2
echo "tail_ua = $&tail_ua"
echo "vbp_v = $&vbp_v"
.endc
.end
