* lacoil trough clamp

.subckt lacoil_clamp TANK SRC TREF IB_CL ENA ENA_B VDDA VSS

* Onset replica, V_ON = I_CL R_ON below a diode at a twentieth of the clamp's width
* Build the replica and the clamp from the same 5 um fingers, because the kit shifts a device's corner
* threshold with its width and a different finger would move the onset at ff and ss.
XMrep IB_CL IB_CL VON VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 mult=2 m=2 $ 2 fingers, 2 uA in weak inversion
XRon VON VSS VSS sky130_fd_pr__res_high_po w=0.35 l=150 $ 150 kOhm, V_ON about 0.3 V at 2 uA

* Clamp device, drain on TREF so that its current returns through the sensor
XMcn TREF IB_CL TANK VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 mult=40 m=40 $ 40 fingers, 40 uA at onset, 2.4 mA at 0.22 V below it at ff_hot

* Gate hold
* Hold the gate against the clamp's gate-source charge, which the tank pushes in at every crest and trough.
XCg IB_CL VSS sky130_fd_pr__cap_mim_m3_1 w=40 l=40 $ 3.2 pF

* Power-down, gate to VSS
XMoff IB_CL ENA_B VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ pull-down only

* Release switches to TREF in power-down
* With ENA_B at VDDA before TREF falls, they conduct only where TANK or SRC lies well below TREF, so they
* clamp the trough and lift SRC. As the discharge switch empties C_T they turn fully on and carry TANK and
* SRC down with TREF. In operation their gates sit at VSS under terminals at 0.3 V or more.
* The TANK switch is a 5 V device, because its gate sits at VSS under TANK's crest, up to 2.63 V in START
* at ss_cold, Q 40.
* Holding SRC at VSS leaves the core device at zero V_GS under VDDA in power-down, which adds about 0.3 uA
* of its leakage at ff, 125 C to the power-down current.
XMrt TANK ENA_B TREF VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 mult=4 m=4 $ TANK within 10 uV of VSS at ss_cold, Q 40, where one finger lets it reach -0.1 V
XMrs SRC ENA_B TREF VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ one clamp finger, SRC within 10 uV of VSS at ss_cold, Q 40
.ends lacoil_clamp
