* Comparator bias, the bench current mirrored to vbp for the preamp tails
.subckt bias ibias vbp avdd avss

* The tails' spread over mismatch comes from the NMOS mirror, the vbp diode and the tails themselves.
* A 1 um2 diode spread them by 12 % (sigma over mean, five samples at tt). The mirror is now 16 um2 a
* device and the diode 8 um2, which leaves 5 %, most of it the tails' own.

* input diode, 10 uA at L = 2, four fingers
XMN1 ibias ibias avss avss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=4 ad=1.16 as=1.45 pd=9.16 ps=11.6

* four input fingers wide, 40 uA into the PMOS diode
XMN2 vbp ibias avss avss sky130_fd_pr__nfet_01v8 w=32 l=2 nf=16 ad=4.64 as=4.93 pd=36.6 ps=39.3

* vbp diode, eight fingers of the comparator's tails at their current density (L = 0.5, 2.5 uA/um)
XMP1 vbp vbp avdd avdd sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=8 ad=2.32 as=2.61 pd=18.32 ps=20.9
.ends bias
