* Comparator: two resistor-loaded PMOS preamp stages, PMOS-input StrongARM latch, NAND SR latch
.subckt comparator inp inn clk cmp_en vbp out outb avdd avss

* latch clock, rst high resets the latch, low evaluates (clk low and cmp_en high)
XMC1P clkb clk avdd avdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.239 as=0.239 pd=2.25 ps=2.25
XMC1N clkb clk avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.41 ps=1.41
XMC2PA rst0 cmp_en avdd avdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.178 as=0.178 pd=1.69 ps=1.69
XMC2PB rst0 clkb avdd avdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.178 as=0.178 pd=1.69 ps=1.69
XMC2NA rst0 cmp_en nand_mid avss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.178 as=0.178 pd=1.69 ps=1.69
XMC2NB nand_mid clkb avss avss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.178 as=0.178 pd=1.69 ps=1.69
XMC3P rst1 rst0 avdd avdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.285 as=0.285 pd=2.57 ps=2.57
XMC3N rst1 rst0 avss avss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.142 as=0.142 pd=1.57 ps=1.57
XMC4P rst rst1 avdd avdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.855 as=0.855 pd=6.57 ps=6.57
XMC4N rst rst1 avss avss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.427 as=0.427 pd=3.57 ps=3.57

* first preamp stage, 20 uA a side
* The input pair sets the comparator offset, so it takes 6.5 um2 a device, the most that keeps its
* gate capacitance within the 47 fF allowance a side (45 fF at ss_cold, worst over inputs from 0 to
* 1.5 V). L = 0.5 rather than 0.35 keeps the gain at ff_hot and 0.24 V input. lvt because at ss_cold
* and 0.75 V input the common source sits only 0.22 V below avdd. The n-well is tied to the source.
XMP1T s1 vbp avdd avdd sky130_fd_pr__pfet_01v8 w=18 l=0.5 nf=9 ad=2.81 as=2.81 pd=22.81 ps=22.81
XMP1A a1n inp s1 s1 sky130_fd_pr__pfet_01v8_lvt w=13 l=0.5 ad=1.82 as=1.82 pd=14.12 ps=14.12
XMP1B a1p inn s1 s1 sky130_fd_pr__pfet_01v8_lvt w=13 l=0.5 ad=1.82 as=1.82 pd=14.12 ps=14.12
* 15.3 kohm loads put the output common mode near 0.32 V at tt and under 0.4 V at ss_hot
XR1A a1n avss avss sky130_fd_pr__res_high_po_0p69 l=31.5
XR1B a1p avss avss sky130_fd_pr__res_high_po_0p69 l=31.5

* second preamp stage, 20 uA a side
* Standard-Vt pair: its gate sits near 0.35 V, so it has the headroom (0.17 V across the tail at
* ss_cold), and it matches about twice as well as lvt. 10 um2 keeps its offset near 1 mV at the input.
XMP2T s2 vbp avdd avdd sky130_fd_pr__pfet_01v8 w=18 l=0.5 nf=9 ad=2.81 as=2.81 pd=22.81 ps=22.81
XMP2A a2n a1p s2 s2 sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=2.8 as=2.8 pd=21.12 ps=21.12
XMP2B a2p a1n s2 s2 sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=2.8 as=2.8 pd=21.12 ps=21.12
XR2A a2n avss avss sky130_fd_pr__res_high_po_0p69 l=31.5
XR2B a2p avss avss sky130_fd_pr__res_high_po_0p69 l=31.5
* 40 fF band-limits the preamp noise, the second pole still near 1 ns at ss_hot
XC2A a2n avss sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
XC2B a2p avss sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5

* StrongARM latch, PMOS input for the 0.3 to 0.4 V preamp output
* The input pair is wider than speed needs, because its noise and offset reach the input divided
* by a preamp gain that falls to about 7 at ff_hot.
XML0 tail rst avdd avdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=1.41 as=1.41 pd=11.41 ps=11.41
XML1 xn a2p tail avdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=1.41 as=1.41 pd=11.41 ps=11.41
XML2 xp a2n tail avdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=1.41 as=1.41 pd=11.41 ps=11.41
* shorted dummies at both ends of the input pair, drawn so that its outer fingers see the same neighbours
XMLD1 avdd avdd avdd avdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.57 as=0.57 pd=4.57 ps=4.57
XMLD2 avdd avdd avdd avdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.57 as=0.57 pd=4.57 ps=4.57
XML3 ln lp xn avdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.57 as=0.57 pd=4.57 ps=4.57
XML4 lp ln xp avdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.57 as=0.57 pd=4.57 ps=4.57
XML5 ln lp avss avss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.285 as=0.285 pd=2.57 ps=2.57
XML6 lp ln avss avss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.285 as=0.285 pd=2.57 ps=2.57
XMR1 ln rst avss avss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.142 as=0.142 pd=1.57 ps=1.57
XMR2 lp rst avss avss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.142 as=0.142 pd=1.57 ps=1.57
XMR3 xn rst avss avss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.142 as=0.142 pd=1.57 ps=1.57
XMR4 xp rst avss avss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.142 as=0.142 pd=1.57 ps=1.57
* 20 fF on the integrating nodes lowers the latch noise, which the preamp gain divides by only 7 at ff_hot
XCXN xn avss sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
XCXP xp avss sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2

* latch outputs inverted, so both SR inputs sit high (hold) while the latch is in reset
XMI1P setb lp avdd avdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.239 as=0.239 pd=2.25 ps=2.25
XMI1N setb lp avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.41 ps=1.41
XMI2P resetb ln avdd avdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.239 as=0.239 pd=2.25 ps=2.25
XMI2N resetb ln avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.41 ps=1.41

* NAND SR latch, out high when inp > inn
XMS1PA out setb avdd avdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.178 as=0.178 pd=1.69 ps=1.69
XMS1PB out outb avdd avdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.178 as=0.178 pd=1.69 ps=1.69
XMS1NA out setb sr_mid1 avss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.178 as=0.178 pd=1.69 ps=1.69
XMS1NB sr_mid1 outb avss avss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.178 as=0.178 pd=1.69 ps=1.69
XMS2PA outb resetb avdd avdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.178 as=0.178 pd=1.69 ps=1.69
XMS2PB outb out avdd avdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.178 as=0.178 pd=1.69 ps=1.69
XMS2NA outb resetb sr_mid2 avss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.178 as=0.178 pd=1.69 ps=1.69
XMS2NB sr_mid2 out avss avss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.178 as=0.178 pd=1.69 ps=1.69
.ends comparator
