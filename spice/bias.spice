* Comparator bias, the bench current mirrored to vbp for the preamp tails
.subckt bias ibias vbp avdd avss

* The tails' spread over mismatch comes from the NMOS mirror, the vbp diode and the tails themselves.
* A 1 um2 diode spread them by 12 % (sigma over mean, five samples at tt). The mirror is now 16 um2 a
* device and the diode 4 um2, which leaves 6 %, most of it the tails' own. Doubling the diode again took
* 20 uA more for 1 % less.

* input diode, 10 uA at L = 2, four fingers
XMN1 ibias ibias avss avss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=4 ad=1.16 as=1.45 pd=9.16 ps=11.6

* twice the input diode, 20 uA into the PMOS diode
XMN2 vbp ibias avss avss sky130_fd_pr__nfet_01v8 w=16 l=2 nf=8 ad=2.32 as=2.61 pd=18.32 ps=20.9

* vbp diode, four fingers of the comparator's tails at their current density (L = 0.5, 2.5 uA/um)
XMP1 vbp vbp avdd avdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=4 ad=1.16 as=1.45 pd=9.16 ps=11.6
.ends bias
