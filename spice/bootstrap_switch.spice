* Bootstrapped NMOS sampling switch with a cascoded, kept gate discharge path
.subckt bootstrap_switch in out opposite sample avdd avss

* sample inverter, strong enough that the sample edge kicks sampleb less than 60 mV past a rail
XMIP sampleb sample avdd avdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMIN sampleb sample avss avss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* bottom plate release, late on the rising edge of sample only
XMDP1 sampledrive sampleb avdd avdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMDN1 sampledrive sampleb avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XRD sampledrive sampled1 avss sky130_fd_pr__res_high_po_0p35 l=40
XCD sampled1 avss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XMRP1 release sample avdd avdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMRP2 release sampled1 avdd avdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMRN1 release sampled1 nrelease avss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMRN2 nrelease sample avss avss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* sampling switch, four fingers with out on the two inner strips
* 16 um keeps Ron under 100 ohm at ss_hot with a 1.5 V input, where body effect is worst
XMS1 in vgate out avss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=0.6 pd=8.58 ps=0.3
XMS2 out vgate in avss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=0.6 as=0.6 pd=0.3 ps=0.3
XMS3 in vgate out avss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=0.6 as=0.6 pd=0.3 ps=0.3
XMS4 out vgate in avss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=0.6 as=1.16 pd=0.3 ps=8.58

* feedthrough dummy, a copy of the switch from the opposite input, its gate on avss as the open switch's is
* The open switch couples about 3 fF from in onto out. The dummy couples the opposite input onto out alike,
* so the differential feedthrough cancels to the match of the two devices and their wiring.
XMD1 opposite avss out avss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=0.6 pd=8.58 ps=0.3
XMD2 out avss opposite avss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=0.6 as=0.6 pd=0.3 ps=0.3
XMD3 opposite avss out avss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=0.6 as=0.6 pd=0.3 ps=0.3
XMD4 out avss opposite avss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=0.6 as=1.16 pd=0.3 ps=8.58

* boost capacitor, about ten times the gate node so the switch keeps 90 % of the supply as drive
XCB vtop vbot sky130_fd_pr__cap_mim_m3_1 w=18 l=18

* boost charge, off phase
* MC must outrun M3 when the top plate comes out of turn-off low, or M3 keeps draining it into the
* discharged gate and the capacitor never recharges (seen on the extracted switch at ss_cold)
XMC avdd vgate vtop vtop sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
* M2 holds the bottom plate near ground while the gate draws its charge at turn-on
XM2A vbot release avss avss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.45 as=0.87 pd=0.3 ps=6.58
XM2B vbot release avss avss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.45 as=0.45 pd=0.3 ps=0.3
XM2C vbot release avss avss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.45 pd=6.58 ps=0.3

* boost onto the gate, on phase
* M3 stays on through turn-off and must carry the gate charge back into the falling top plate,
* so the gate never sits more than the capacitor voltage above the bottom plate
XM3A vgate n1 vtop vtop sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.3 as=0.58 pd=0.3 ps=4.58
XM3B vgate n1 vtop vtop sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.3 as=0.58 pd=0.3 ps=4.58
* n1 has no pull-up to avdd on sample. One that turned M3 off at turn-off left the gate up to 2.0 V
* above the falling bottom plate at ff_hot.
XM4 n1 vgate vtop vtop sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XM5 n1 vgate vbot avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* long M6 slows the turn-on so the bottom plate dips less below ground
XM6 n1 sample vbot avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
* l=1 lets the bottom plate follow the input within the window and recover from the release kick
XM9 vbot vgate in avss sky130_fd_pr__nfet_01v8 w=0.84 l=1 ad=0.24 as=0.24 pd=2.26 ps=2.26

* gate discharge
* Fast enough that the gate falls at the same rate for every input. A slow fall lets the bottom plate
* collapse drag the gate only on the high side, which held 0.88 LSB of differential error at ff_hot.
XM7A vgate avdd vx avss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=0.6 as=1.16 pd=0.3 ps=8.58
XM7B vgate avdd vx avss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=0.6 as=1.16 pd=0.3 ps=8.58
XM8A vx sampleb avss avss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.3 as=0.58 pd=0.3 ps=4.58
XM8B vx sampleb avss avss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.3 as=0.58 pd=0.3 ps=4.58
XMK vx sampleb avdd avdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* about 30 fF on vx, so the rising sampleb lifts it less than 60 mV above avdd before M8 conducts
XCX avss vx avss avss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends bootstrap_switch
