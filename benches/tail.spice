* Tail fixture

* Supplies and reference sink
Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}
Iref_set vdda iref_gate 10u
XMref_diode iref_gate iref_gate 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMref_sink iref iref_gate 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Ven en 0 {vddd}

* SRC held at the Q 10 operating point, the core device held off
* The core's gate sits on a node of its own at VSS. TANK stays at TREF through the sensor's DC path, so the
* clamp and the detector see their operating point.
Vsrc src 0 0.45
Vtank_off tank_off 0 0
Rtank tank tref 2.4k

* Blocks, wired as in the macro
Xbias iref en ib_dac ib_det ib_sq ib_cl tref ena ena_b vdda vddd 0 lacoil_bias
Xdac ib_dac e0 e1 ena vb_cs vb_cas vdda 0 lacoil_dac
Xcore tank_off src tref vb_cs vb_cas m0 m1 m2 m3 vdda 0 lacoil_core
Xclamp tank src tref ib_cl ena ena_b vdda 0 lacoil_clamp
Xdet tank vth drst ib_det pk th ena vdda 0 lacoil_det
Xcmp pk th clk cmp ena vdda 0 lacoil_cmp
Xsq src ib_sq sq ena ena_b vdda 0 lacoil_sq
Xwires tank src tref ib_dac ib_det ib_sq ib_cl ena ena_b vb_cs vb_cas pk th sq cmp drst m0 m1 m2 m3 e0 e1 0
+ lacoil_wires

* Threshold, detector reset and clock held low
Bvth vth_set 0 v = v(tref) + 0.45
Rvth vth_set vth 1k
Vdrst drst 0 0
Vclk clk 0 0
