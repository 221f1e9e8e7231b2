* Tresar comparator: input-referred offset at {vcm}, preamp and latch clocked, by successive approximation
.option num_threads=1

.param vdiff=0

Vdd avdd 0 {vdd}

* clock as in the decision bench, falling edges at 15.625 and 46.875 ns
Vclk clk_src 0 pulse({vdd} 0 15.375n 0.5n 0.5n 15.125n 31.25n)
Ven en_src 0 pwl(0 0 2n 0 2.5n {vdd})
Rclk clk_src clk 100
Ren en_src en 100

Vinp inp_src 0 dc {vcm+vdiff/2}
Vinn inn_src 0 dc {vcm-vdiff/2}
Rinp inp_src inp 200
Rinn inn_src inn 200

Ibias avdd ibias 10u
Xbias ibias vbp avdd 0 bias
Xcmp inp inn clk en vbp out outb avdd 0 comparator

* next stage: a flip-flop D pin on each output
Xload_p 0 out 0 0 avdd avdd q_p sky130_fd_sc_hd__dfxtp_1
Xload_n 0 outb 0 0 avdd avdd q_n sky130_fd_sc_hd__dfxtp_1

.control
* Both edges see the same input, so the decision read at 62 ns follows a full reset after a
* decision of the same sign. Twelve halvings of +-100 mV leave a 0.05 mV step.
save v(out) v(outb)
let low = -0.1
let high = 0.1
repeat 12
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
echo "vos_mv = $&vos_mv"
.endc
.end
