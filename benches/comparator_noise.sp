* Tresar comparator: input-referred noise, preamp from .noise, latch from seeded transient noise
.option num_threads=1

* Both parts are estimates. The preamp's output noise from 1 kHz to 10 GHz, latch in reset, is
* divided by its low-frequency gain. The extracted latch is silent in a transient, so the channel
* noise of its input pair is added as seeded current noise across each input device, sized from
* .noise of the same pair biased as in evaluation (gates at the preamp's output common mode, tail
* on, drains at 0.2 V). It flows whenever rst is low, also while the pair's current still ramps
* up, so it reads high. The spread of the integrating nodes early in regeneration over 40
* decisions at zero input, over their response to a 0.1 mV input, is the latch's share at the
* comparator input. The tail, the cross-coupled devices, the reset devices' kT/C on the
* integrating nodes and the plates' kT/C are left out (the model carries the plates' kT/C).

.param cm=0.75 ib=10u delta=0
.param step=50p sigma=0

Vdd avdd 0 {vdd}

* Floating top plates of the converter's size. Their transmission gates sample the sources
* during each reset and open 1 ns before the clock falls, so each decision starts from fresh
* plates and its kickback acts on plates that nothing holds. For .noise the gates stay open (the
* plate capacitance is the source), and the inputs are driven through the bottom plates.
.param gate=1
Vsamp samp 0 pulse({gate*vdd} 0 3.75n 0.1n 0.1n 5.2n 8n)
Vsampb sampb 0 pulse({vdd-gate*vdd} {vdd} 3.75n 0.1n 0.1n 5.2n 8n)

.subckt plate src top bottom samp sampb avdd
XCP top bottom sky130_fd_pr__cap_mim_m3_1 w=49 l=49
XSN src samp top 0 sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XSP src sampb top avdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
* An operating point can't keep the sampled charge on a floating node, and the open gate's
* leakage alone leaves the plate near vdd/2. This noiseless 1 nS holds the plate at its source's
* level, with a corner of 33 Hz against the plate, so the gain at 1 kHz is 0.05 % low.
Gcharge top src top src 1e-9
.ends plate

* clock at 125 MHz, high (reset) first, falling edges from 4.75 ns
Vclk clk 0 pulse({vdd} 0 4.75n 0.1n 0.1n 3.9n 8n)
Ven en 0 pwl(0 0 1n 0 1.2n {vdd})

* a: latch noise at zero input, b: 0.1 mV and silent, c: zero input and silent
Vcp cmp_src 0 {cm}
Vcn cmn_src 0 {cm}
Vdp dp_src 0 {cm+delta/2}
Vdn dn_src 0 {cm-delta/2}
Vbp bp 0 dc 0 ac 1
Vbn bn 0 dc 0

Xpa_p cmp_src ina_p bp samp sampb avdd plate
Xpa_n cmn_src ina_n bn samp sampb avdd plate
Xpb_p dp_src inb_p 0 samp sampb avdd plate
Xpb_n dn_src inb_n 0 samp sampb avdd plate
Xpc_p cmp_src inc_p 0 samp sampb avdd plate
Xpc_n cmn_src inc_n 0 samp sampb avdd plate

Iba avdd iba {ib}
Ibb avdd ibb {ib}
Ibc avdd ibc {ib}
Xbias_a iba vbpa avdd 0 bias
Xbias_b ibb vbpb avdd 0 bias
Xbias_c ibc vbpc avdd 0 bias
Xa ina_p ina_n clk en vbpa outa outba avdd 0 comparator
Xb inb_p inb_n clk en vbpb outb outbb avdd 0 comparator
Xc inc_p inc_n clk en vbpc outc outbc avdd 0 comparator
Xload_a 0 outa 0 0 avdd avdd qa sky130_fd_sc_hd__dfxtp_1
Xload_b 0 outb 0 0 avdd avdd qb sky130_fd_sc_hd__dfxtp_1
Xload_c 0 outc 0 0 avdd avdd qc sky130_fd_sc_hd__dfxtp_1

* Channel noise of the latch input devices of a, tail to integrating node. It flows only while
* rst is low, because in reset the tail is off and a stationary source would leave its own noise
* on the integrating nodes through the reset devices.
Inoise_n 0 noise_n dc 0 trrandom(2 {step} 0 1)
Inoise_p 0 noise_p dc 0 trrandom(2 {step} 0 1)
Rnoise_n noise_n 0 1
Rnoise_p noise_p 0 1
Bnoise_n xa.tail xa.xn i = {sigma}*v(noise_n)*(1 - tanh(20*(v(xa.rst)/{vdd} - 0.5)))/2
Bnoise_p xa.tail xa.xp i = {sigma}*v(noise_p)*(1 - tanh(20*(v(xa.rst)/{vdd} - 0.5)))/2

* Sizing pair: four w = 2 fingers a side and the tail as drawn, drain currents read as voltages
Vrg rg 0 dc 0.34 ac 1
Vrd rd 0 0.2
XRT1 rt 0 avdd avdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.57 as=0.57 pd=4.57 ps=4.57
XRT2 rt 0 avdd avdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.57 as=0.57 pd=4.57 ps=4.57
XRT3 rt 0 avdd avdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.57 as=0.57 pd=4.57 ps=4.57
XRT4 rt 0 avdd avdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.57 as=0.57 pd=4.57 ps=4.57
XRA1 da rg rt avdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.57 as=0.57 pd=4.57 ps=4.57
XRA2 da rg rt avdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.57 as=0.57 pd=4.57 ps=4.57
XRA3 da rg rt avdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.57 as=0.57 pd=4.57 ps=4.57
XRA4 da rg rt avdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.57 as=0.57 pd=4.57 ps=4.57
XRB1 db rg rt avdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.57 as=0.57 pd=4.57 ps=4.57
XRB2 db rg rt avdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.57 as=0.57 pd=4.57 ps=4.57
XRB3 db rg rt avdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.57 as=0.57 pd=4.57 ps=4.57
XRB4 db rg rt avdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.57 as=0.57 pd=4.57 ps=4.57
Vda da rd 0
Vdb db rd 0
Hna na 0 Vda 1
Hnb nb 0 Vdb 1

.control
* Vectors live in the const plot, and each analysis hands its figures over in variables.
set cycles = 40
let vn_max = vector(2)
* The model takes the nominal case alone, through set bias_cases = 1.
set bias_cases = 2
let ibs = vector(2)
let ibs[0] = 10e-6
let ibs[1] = 8e-6
let cms = vector(4)
let cms[0] = 0.75
let cms[1] = 0.42
let cms[2] = 0.24
let cms[3] = 0.45
set delta = 0.1e-3
alterparam delta = $delta
let gains = vector(4)
let preamp = vector(4)
let total = vector(4)
let plate_error = vector(4)
let run = 0
while run < $bias_cases
  let ib_now = ibs[run]
  alterparam ib = $&ib_now

  * preamp noise and gain at each common mode, latch in reset and plates open
  let k = 0
  while k < 4
    let cm_now = cms[k]
    alterparam cm = $&cm_now
    alterparam gate = 0
    reset
    op
    let plate = abs(v(ina_p) - cm_now) + abs(v(ina_n) - cm_now)
    set plate = "$&plate"
    setplot const
    destroy all
    let plate_error[k] = $plate
    noise v(xa.a2p, xa.a2n) Vbp dec 20 1k 10g
    set total_out = "$&onoise_total"
    setplot previous
    let gain = onoise_spectrum[0]/inoise_spectrum[0]
    set gain = "$&gain"
    setplot const
    destroy all
    let gains[k] = $gain
    let preamp[k] = $total_out/$gain
    let k = k + 1
  end

  * the latch runs at the common mode with the lowest preamp gain
  let worst = 0
  let k = 1
  while k < 4
    if gains[k] < gains[worst]
      let worst = k
    end
    let k = k + 1
  end
  let cm_now = cms[worst]
  alterparam cm = $&cm_now
  alterparam gate = 1
  reset
  op
  let cm_out = (v(xa.a2p) + v(xa.a2n))/2
  set cm_out = "$&cm_out"
  setplot const
  destroy all

  * current noise of one input device at 300 MHz, from the sizing pair
  alter Vrg dc = $cm_out
  noise v(na, nb) Vrg lin 1 300meg 300meg
  let s_pair = onoise_spectrum^2/2
  set s_pair = "$&s_pair"
  setplot const
  op
  let pair_current = abs(i(Vda))
  set pair_current = "$&pair_current"
  setplot const
  destroy all
  let sigma_now = sqrt($s_pair/(2*50e-12))
  alterparam sigma = $&sigma_now
  reset
  save v(xa.xn) v(xa.xp) v(xb.xn) v(xb.xp) v(xc.xn) v(xc.xp)
  let stop = 4.75e-9 + 8e-9*($cycles + 1)
  * KLU runs the transient four times faster on the extracted netlist, but it breaks .noise
  option klu
  tran 20p $&stop
  option sparse
  let xa_d = v(xa.xn) - v(xa.xp)
  let xb_d = v(xb.xn) - v(xb.xp)
  let xc_d = v(xc.xn) - v(xc.xp)
  let xc_cm = (v(xc.xn) + v(xc.xp))/2

  * Read once regeneration has set in, when the silent latch's integrating nodes cross 0.8 V:
  * reading at 0.2 V gave 30 % more at 10 uA, and the figure changes by 3 % from 0.8 to 1.0 V.
  * The first decision is left out.
  let sum = 0
  let squares = 0
  let response = 0
  let n = 2
  while n <= $cycles + 1
    meas tran t_end when xc_cm=0.8 rise=$&n
    meas tran a_end find xa_d at=$&t_end
    meas tran b_end find xb_d at=$&t_end
    meas tran c_end find xc_d at=$&t_end
    let sum = sum + a_end - c_end
    let squares = squares + (a_end - c_end)^2
    let response = response + (b_end - c_end)/$delta
    let n = n + 1
  end
  let spread = sqrt(squares/$cycles - (sum/$cycles)^2)
  let latch_input = spread/abs(response/$cycles)
  set latch_input = "$&latch_input"
  setplot const
  destroy all

  let k = 0
  while k < 4
    let total[k] = sqrt(preamp[k]^2 + ($latch_input*gains[worst]/gains[k])^2)
    let k = k + 1
  end
  let vn_max[run] = vecmax(total)
  if run eq 0
    let preamp_gain = vecmin(gains)
    let plate_dc_error_mv = 1000*vecmax(plate_error)
    let vn_preamp_mv = 1000*vecmax(preamp)
    let vn_latch_mv = 1000*$latch_input
    let preamp_out_cm_v = $cm_out
    let pair_noise_pa_rthz = 1e12*sqrt($s_pair)
    let pair_current_ua = 1e6*$pair_current
  end
  let run = run + 1
end

let vn_rms_mv = 1000*vn_max[0]
echo "preamp_gain = $&preamp_gain"
echo "preamp_out_cm_v = $&preamp_out_cm_v"
echo "plate_dc_error_mv = $&plate_dc_error_mv"
echo "pair_current_ua = $&pair_current_ua"
echo "pair_noise_pa_rthz = $&pair_noise_pa_rthz"
echo "vn_preamp_mv = $&vn_preamp_mv"
echo "vn_latch_mv = $&vn_latch_mv"
if $bias_cases eq 2
  let vn_rms_ib8u_mv = 1000*vn_max[1]
  echo "vn_rms_ib8u_mv = $&vn_rms_ib8u_mv"
end
echo "vn_rms_mv = $&vn_rms_mv"
.endc
.end
