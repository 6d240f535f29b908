* Tail fixture

* Supplies and reference sink
Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}
Iref_set vdda iref_gate 10u
XMref_diode iref_gate iref_gate 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMref_sink iref iref_gate 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Ven en 0 {vddd}

* SRC held at the Q 10 operating point, the core device held off
Vsrc src 0 0.45
Vtank tank 0 0

* Blocks
Xbias iref en ib_dac ib_det ib_sq ib_cl tref ena ena_b vdda vddd 0 lacoil_bias
Xdac ib_dac e0 e1 ena vb_cs vb_cas vdda 0 lacoil_dac
Xcore tank src tref vb_cs vb_cas m0 m1 m2 m3 vdda 0 lacoil_core

* Loads on the unused bias outputs, the receiving blocks' diodes
XMload_det ib_det ib_det 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMload_sq ib_sq ib_sq 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMload_cl ib_cl ib_cl 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
