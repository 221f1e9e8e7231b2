* Tresar analog core: both sampling switches, both DAC sides, comparator and bias
.subckt sar_core inp inn clk sample cmp_en
+ ctlp11 ctlp10 ctlp9 ctlp8 ctlp7 ctlp6 ctlp5 ctlp4 ctlp3 ctlp2 ctlp1
+ ctln11 ctln10 ctln9 ctln8 ctln7 ctln6 ctln5 ctln4 ctln3 ctln2 ctln1
+ ibias out outb vref avdd avss

* sampling switches
Xswitch_p inp top_p inn sample avdd avss bootstrap_switch
Xswitch_n inn top_n inp sample avdd avss bootstrap_switch

* DAC sides
Xdac_p top_p ctlp11 ctlp10 ctlp9 ctlp8 ctlp7 ctlp6 ctlp5 ctlp4 ctlp3 ctlp2 ctlp1 vref avss avdd cdac_side
Xdac_n top_n ctln11 ctln10 ctln9 ctln8 ctln7 ctln6 ctln5 ctln4 ctln3 ctln2 ctln1 vref avss avdd cdac_side

* comparator and its bias
Xcomparator top_p top_n clk cmp_en vbp out outb avdd avss comparator
Xbias ibias vbp avdd avss bias

* decoupling
* The package puts 2 nH and 1 ohm in front of vref and avdd. The cycle-15 return draws about 4.1 pC
* from vref, 20 mV on 200 pF, and the ringing then decays with 2L/R = 4 ns, so what is left at a latch
* edge stays inside the settling budget. Each tile is a thin-oxide NMOS in inversion under a 30 x 30 um
* MIM, 4.5 pF and 1.8 pF. avdd carries the clock and driver edges and takes a quarter as much.
* vref: 32 tiles, 202 pF
XCref_mos1 avss vref avss avss sky130_fd_pr__nfet_01v8 w=768 l=6 nf=32 ad=111 as=118 pd=9.3 ps=58
XCref_mos2 avss vref avss avss sky130_fd_pr__nfet_01v8 w=768 l=6 nf=32 ad=111 as=118 pd=9.3 ps=58
XCref_mos3 avss vref avss avss sky130_fd_pr__nfet_01v8 w=768 l=6 nf=32 ad=111 as=118 pd=9.3 ps=58
XCref_mos4 avss vref avss avss sky130_fd_pr__nfet_01v8 w=768 l=6 nf=32 ad=111 as=118 pd=9.3 ps=58
XCref_mim1 vref avss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCref_mim2 vref avss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCref_mim3 vref avss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCref_mim4 vref avss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCref_mim5 vref avss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCref_mim6 vref avss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCref_mim7 vref avss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCref_mim8 vref avss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCref_mim9 vref avss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCref_mim10 vref avss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCref_mim11 vref avss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCref_mim12 vref avss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCref_mim13 vref avss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCref_mim14 vref avss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCref_mim15 vref avss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCref_mim16 vref avss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCref_mim17 vref avss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCref_mim18 vref avss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCref_mim19 vref avss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCref_mim20 vref avss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCref_mim21 vref avss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCref_mim22 vref avss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCref_mim23 vref avss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCref_mim24 vref avss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCref_mim25 vref avss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCref_mim26 vref avss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCref_mim27 vref avss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCref_mim28 vref avss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCref_mim29 vref avss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCref_mim30 vref avss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCref_mim31 vref avss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCref_mim32 vref avss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
* avdd: 8 tiles, 51 pF
XCdd_mos1 avss avdd avss avss sky130_fd_pr__nfet_01v8 w=768 l=6 nf=32 ad=111 as=118 pd=9.3 ps=58
XCdd_mim1 avdd avss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCdd_mim2 avdd avss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCdd_mim3 avdd avss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCdd_mim4 avdd avss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCdd_mim5 avdd avss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCdd_mim6 avdd avss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCdd_mim7 avdd avss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCdd_mim8 avdd avss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* wire estimates
* benches/attenuation.sp measures a on this netlist, so rerun make measured-words after changing them.
* About 150 um of met3 from each DAC array edge to the switch and on to the comparator input,
* at roughly 0.05 fF/um with its neighbours. The two sides are routed alike, so the estimates are equal.
Cwire_top_p top_p avss 7.5f
Cwire_top_n top_n avss 7.5f
* vbp runs about 100 um from the bias block to the preamp tails.
Cwire_vbp vbp avss 5f
.ends sar_core
