* lacoil_det peak and threshold detector
.subckt lacoil_det TANK VTH DRST IB_DET PK TH ENA VDDA VSS

* invert the enable
XE1 ENB ENA VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.25 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ L 0.25 for leakage at 125 C
XE2 ENB ENA VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum

* header for both followers
XH1 VDF ENB VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ a few mV at the crest current, cuts the VTH path in power-down

* peak follower, nine units of the threshold follower
* Bodies go to VSS. At the trip PK equals TH, so both followers see the same source-body voltage and the body effect cancels there.
* Each unit is 4/0.5, in weak inversion at 1 uA, where the crest current comes closest to nine times the bleed.
XP1 VDF TANK PK VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XP2 VDF TANK PK VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XP3 VDF TANK PK VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XP4 VDF TANK PK VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XP5 VDF TANK PK VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XP6 VDF TANK PK VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XP7 VDF TANK PK VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XP8 VDF TANK PK VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XP9 VDF TANK PK VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* threshold follower, one unit
XT1 VDF VTH TH VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1/9 width, so its DC bleed density equals the peak follower's crest density

* bleed mirror, 2 uA in, 1 uA on each hold node
XB1 IB_DET IB_DET VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long for output resistance and matching
XB2 IB_DET IB_DET VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ second unit of the 2:1 input side
XB3 PK IB_DET VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one unit, 1 uA
XB4 TH IB_DET VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches XB3
XB5 IB_DET ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ holds IB_DET at VSS in power-down

* hold capacitors, ten 10/10 MOS fingers on each node
* The value trades droop against recovery. Droop is 1 uA over the 0.3 us crest spacing, and PK settles with C kT/q over 1 uA, so about 9 pF in all gives about 30 mV of droop and 0.75 us to 5 mV at 125 C.
XKPK VSS PK VSS VSS sky130_fd_pr__nfet_01v8 w=100 l=10 nf=10 ad=29 as=29 pd=205.8 ps=205.8
XKTH VSS TH VSS VSS sky130_fd_pr__nfet_01v8 w=100 l=10 nf=10 ad=29 as=29 pd=205.8 ps=205.8

* discharge on DRST and in power-down
XD1 PK DRST VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ empties 9 pF in about 0.1 us, L 0.5 for leakage
XD2 TH DRST VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches XD1, equal leakage on both nodes
XD3 PK ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XD1
XD4 TH ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XD1

Cw_tank TANK VSS 10f $ wire estimate
Cw_vth VTH VSS 10f $ wire estimate
Cw_pk PK VSS 10f $ wire estimate
Cw_th TH VSS 10f $ wire estimate
.ends lacoil_det
