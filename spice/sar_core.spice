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

* wire estimates
* benches/attenuation.sp measures a on this netlist, so rerun make measured-words after changing them.
* About 150 um of met3 from each DAC array edge to the switch and on to the comparator input,
* at roughly 0.05 fF/um with its neighbours. The two sides are routed alike, so the estimates are equal.
Cwire_top_p top_p avss 7.5f
Cwire_top_n top_n avss 7.5f
* vbp runs about 100 um from the bias block to the preamp tails.
Cwire_vbp vbp avss 5f
.ends sar_core
