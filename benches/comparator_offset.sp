* Tresar comparator: input-referred offset at {vcm}, preamp and latch clocked, by successive approximation
* KLU runs the comparator extracted with wire resistance about four times faster
.option num_threads=1 klu

.param vdiff=0

Vdd avdd 0 {vdd}

* clock as in the decision bench, falling edges at 15.625 and 46.875 ns
Vclk clk_src 0 pulse({vdd} 0 15.375n 0.5n 0.5n 15.125n 31.25n)
Ven en_src 0 pwl(0 0 2n 0 2.5n {vdd})
Rclk clk_src clk 100
Ren en_src en 100

Vinp inp_src 0 dc {vcm+vdiff/2}
Vinn inn_src 0 dc {vcm-vdiff/2}

* Floating top plates of the converter's size, sampled through transmission gates that open
* 5.6 ns before the first decision and stay open for both.
Vsamp samp 0 pwl(0 {vdd} 10n {vdd} 10.2n 0)
Vsampb sampb 0 pwl(0 0 10n 0 10.2n {vdd})
XCP inp 0 sky130_fd_pr__cap_mim_m3_1 w=49 l=49
XCN inn 0 sky130_fd_pr__cap_mim_m3_1 w=49 l=49
XSPN inp_src samp inp 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSPP inp_src sampb inp avdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XSNN inn_src samp inn 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSNP inn_src sampb inn avdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

Ibias avdd ibias 10u
Xbias ibias vbp avdd 0 bias
Xcmp inp inn clk en vbp out outb avdd 0 comparator

* next stage: a flip-flop D pin on each output
Xload_p 0 out 0 0 avdd avdd q_p sky130_fd_sc_hd__dfxtp_1
Xload_n 0 outb 0 0 avdd avdd q_n sky130_fd_sc_hd__dfxtp_1

.control
* Both edges see the same input, so the decision read at 62 ns follows a full reset after a
* decision of the same sign. Ten halvings of +-32 mV (five sigma of the pair's mismatch) leave a
* 0.06 mV step. An offset at the edge of that window prints no figure, so the row fails.
save v(out) v(outb)
let low = -0.032
let high = 0.032
repeat 10
  let middle = (low + high)/2
  alterparam vdiff = $&middle
  reset
  tran 20p 62n
  let last = length(v(out)) - 1
  let decision = v(out)[last] - v(outb)[last]
  if decision > 0
    let high = middle
  else
    let low = middle
  end
  destroy all
end
let vos_mv = 1000*(low + high)/2
if abs(vos_mv) < 31.9
  echo "vos_mv = $&vos_mv"
else
  echo "offset search: the decision flips at the edge of the +-32 mV window"
end
.endc
.end
