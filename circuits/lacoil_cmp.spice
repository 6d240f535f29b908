* lacoil_cmp StrongARM comparator
.subckt lacoil_cmp PK TH CLK CMP ENA VDDA VSS

* gate the clock with ENA
* The CLK pull-up is a high-Vt PMOS: CLK high is only VDDD, up to 0.4 V below VDDA, and a standard PMOS would stay half on.
XG1 CKB CLK VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ weak is enough, one gate load
XG2 CKB ENA VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.25 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, L 0.25 for leakage at 125 C
XG3 CKB CLK NG VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, one gate load
XG4 NG ENA VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, one gate load
XG5 CKA CKB VDDA VDDA sky130_fd_pr__pfet_01v8 w=3 l=0.25 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ drives tail and four precharge gates
XG6 CKA CKB VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ half the PMOS width for equal edges

* tail and input pair
XM0 TAIL CKA VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=2 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ weak tail: the common-mode fall must be slow against the latch at high common mode
XM1 DP PK TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 8 um2 for offset, low Vt for 0.45 V common mode
XM2 DN TH TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matches XM1

* cross-coupled latch
XM3 OP ON DP VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ L 0.5 to keep latch offset low
XM4 ON OP DN VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches XM3
XM5 OP ON VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ L 0.5 like XM3
XM6 ON OP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches XM5

* precharge while CKA is low
XM7 OP CKA VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.25 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ recharges about 10 fF within the 500 ns low phase, L 0.25 for leakage
XM8 ON CKA VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.25 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XM7
XM9 DP CKA VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.25 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XM7
XM10 DN CKA VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.25 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XM7

* isolate the latch outputs
* Identical inverters give OP and ON the same load at every decision. Driving the SR latch directly made the load depend on the stored state and gave a few mV of hysteresis.
XI1 OPB OP VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.25 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small, equal on both sides
XI2 OPB OP VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ small, equal on both sides
XI3 ONB ON VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.25 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XI1
XI4 ONB ON VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as XI2

* invert the enable
XE1 ENB ENA VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.25 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, L 0.25 for leakage
XE2 ENB ENA VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum

* NOR SR latch, OPB high sets Q (clear)
* Both halves are NOR3 so that OPB and ONB see equal loads. Q takes ENB, so ENA low holds Q low, and QN has its third input tied low.
XS1 QN OPB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum NMOS
XS2 QN Q VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum NMOS
XS3 QN VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ dummy input, balances the NOR3 halves
XS4 NS1 OPB VDDA VDDA sky130_fd_pr__pfet_01v8 w=3 l=0.25 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ three PMOS in series, so three times the width
XS5 NS4 Q NS1 VDDA sky130_fd_pr__pfet_01v8 w=3 l=0.25 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as XS4
XS6 QN VSS NS4 VDDA sky130_fd_pr__pfet_01v8 w=3 l=0.25 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ dummy input, balances the NOR3 halves
XS7 Q ONB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as XS1
XS8 Q QN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as XS1
XS9 Q ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as XS1
XS10 NS2 ONB VDDA VDDA sky130_fd_pr__pfet_01v8 w=3 l=0.25 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as XS4
XS11 NS3 QN NS2 VDDA sky130_fd_pr__pfet_01v8 w=3 l=0.25 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as XS4
XS12 Q ENB NS3 VDDA sky130_fd_pr__pfet_01v8 w=3 l=0.25 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as XS4

* output buffer
XB1 QX Q VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.25 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum
XB2 QX Q VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum
XB3 CMP QX VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.25 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the logic's input buffer and its wire
XB4 CMP QX VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half the PMOS width

Cw_op OP VSS 2f $ wire estimate
Cw_on ON VSS 2f $ wire estimate
Cw_cka CKA VSS 5f $ wire estimate
Cw_cmp CMP VSS 10f $ wire estimate
.ends lacoil_cmp
