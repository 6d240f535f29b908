* lacoil core cell

* Divider segment of 23 MIM units, 30 x 30 um, 1.82 pF each
.subckt lacoil_core_mim23 TOP BOTTOM
XC0 TOP BOTTOM sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC1 TOP BOTTOM sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC2 TOP BOTTOM sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC3 TOP BOTTOM sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC4 TOP BOTTOM sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC5 TOP BOTTOM sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC6 TOP BOTTOM sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC7 TOP BOTTOM sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC8 TOP BOTTOM sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC9 TOP BOTTOM sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC10 TOP BOTTOM sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC11 TOP BOTTOM sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC12 TOP BOTTOM sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC13 TOP BOTTOM sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC14 TOP BOTTOM sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC15 TOP BOTTOM sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC16 TOP BOTTOM sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC17 TOP BOTTOM sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC18 TOP BOTTOM sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC19 TOP BOTTOM sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC20 TOP BOTTOM sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC21 TOP BOTTOM sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC22 TOP BOTTOM sky130_fd_pr__cap_mim_m3_1 w=30 l=30
.ends lacoil_core_mim23

* Tail unit cell: source switch, current source, cascode
.subckt lacoil_core_unit OUT VB_CS VB_CAS SW VSS
XMsw s SW VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ 30 mV at 40 uA from a 1.6 V gate, far below the source's 0.13 V V_dsat
XMcs m VB_CS s VSS sky130_fd_pr__nfet_01v8 w=32 l=2 nf=8 ad=4.64 as=5.8 pd=37.16 ps=46.45 $ long and wide for matching: V_dsat 0.13 V at 40 uA (E=3), about 0.7 mV sigma V_T
XMcas OUT VB_CAS m VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 nf=4 ad=2.32 as=3.48 pd=18.58 ps=27.87 $ low V_T keeps VB_CAS and the compliance low, V_dsat 0.10 V at 40 uA
.ends lacoil_core_unit

* Dummy unit cell, the unit's devices with every terminal on VSS
.subckt lacoil_core_dummy VSS
XMsw VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XMcs VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=32 l=2 nf=8 ad=4.64 as=5.8 pd=37.16 ps=46.45
XMcas VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 nf=4 ad=2.32 as=3.48 pd=18.58 ps=27.87
.ends lacoil_core_dummy

.subckt lacoil_core TANK SRC TREF VB_CS VB_CAS M0 M1 M2 M3 VDDA VSS

* Core device in its own p-well on SRC
XRg TANK GATE sky130_fd_pr__res_generic_po w=4.8 l=1 $ gate poly of 8 fingers of 3 x 0.15 um contacted at both ends, 0.21 squares
XMcore VDDA GATE SRC SRC sky130_fd_pr__nfet_01v8_lvt w=24 l=0.15 nf=8 ad=3.48 as=4.35 pd=26.32 ps=32.9 $ gm/I near 10 at the Q 10 current (about 0.65 mA, 27 uA/um)

* Divider, C1 = 6 x 23 units (250.9 pF) and C2 = 9 x 23 units (376.4 pF), k = 0.4
XC1a TANK SRC lacoil_core_mim23
XC1b TANK SRC lacoil_core_mim23
XC1c TANK SRC lacoil_core_mim23
XC1d TANK SRC lacoil_core_mim23
XC1e TANK SRC lacoil_core_mim23
XC1f TANK SRC lacoil_core_mim23
XC2a SRC TREF lacoil_core_mim23
XC2b SRC TREF lacoil_core_mim23
XC2c SRC TREF lacoil_core_mim23
XC2d SRC TREF lacoil_core_mim23
XC2e SRC TREF lacoil_core_mim23
XC2f SRC TREF lacoil_core_mim23
XC2g SRC TREF lacoil_core_mim23
XC2h SRC TREF lacoil_core_mim23
XC2i SRC TREF lacoil_core_mim23

* Always-on group, 16 cells
XU16_0 SRC VB_CS VB_CAS VDDA VSS lacoil_core_unit
XU16_1 SRC VB_CS VB_CAS VDDA VSS lacoil_core_unit
XU16_2 SRC VB_CS VB_CAS VDDA VSS lacoil_core_unit
XU16_3 SRC VB_CS VB_CAS VDDA VSS lacoil_core_unit
XU16_4 SRC VB_CS VB_CAS VDDA VSS lacoil_core_unit
XU16_5 SRC VB_CS VB_CAS VDDA VSS lacoil_core_unit
XU16_6 SRC VB_CS VB_CAS VDDA VSS lacoil_core_unit
XU16_7 SRC VB_CS VB_CAS VDDA VSS lacoil_core_unit
XU16_8 SRC VB_CS VB_CAS VDDA VSS lacoil_core_unit
XU16_9 SRC VB_CS VB_CAS VDDA VSS lacoil_core_unit
XU16_10 SRC VB_CS VB_CAS VDDA VSS lacoil_core_unit
XU16_11 SRC VB_CS VB_CAS VDDA VSS lacoil_core_unit
XU16_12 SRC VB_CS VB_CAS VDDA VSS lacoil_core_unit
XU16_13 SRC VB_CS VB_CAS VDDA VSS lacoil_core_unit
XU16_14 SRC VB_CS VB_CAS VDDA VSS lacoil_core_unit
XU16_15 SRC VB_CS VB_CAS VDDA VSS lacoil_core_unit

* Switched groups, 8, 4, 2 and 1 cells
XU8_0 SRC VB_CS VB_CAS M3 VSS lacoil_core_unit
XU8_1 SRC VB_CS VB_CAS M3 VSS lacoil_core_unit
XU8_2 SRC VB_CS VB_CAS M3 VSS lacoil_core_unit
XU8_3 SRC VB_CS VB_CAS M3 VSS lacoil_core_unit
XU8_4 SRC VB_CS VB_CAS M3 VSS lacoil_core_unit
XU8_5 SRC VB_CS VB_CAS M3 VSS lacoil_core_unit
XU8_6 SRC VB_CS VB_CAS M3 VSS lacoil_core_unit
XU8_7 SRC VB_CS VB_CAS M3 VSS lacoil_core_unit
XU4_0 SRC VB_CS VB_CAS M2 VSS lacoil_core_unit
XU4_1 SRC VB_CS VB_CAS M2 VSS lacoil_core_unit
XU4_2 SRC VB_CS VB_CAS M2 VSS lacoil_core_unit
XU4_3 SRC VB_CS VB_CAS M2 VSS lacoil_core_unit
XU2_0 SRC VB_CS VB_CAS M1 VSS lacoil_core_unit
XU2_1 SRC VB_CS VB_CAS M1 VSS lacoil_core_unit
XU1_0 SRC VB_CS VB_CAS M0 VSS lacoil_core_unit

* Dummies, 29 cells with every terminal on VSS, a ring of 28 around the 4 x 8 array and one at its centre
XUD_0 VSS lacoil_core_dummy
XUD_1 VSS lacoil_core_dummy
XUD_2 VSS lacoil_core_dummy
XUD_3 VSS lacoil_core_dummy
XUD_4 VSS lacoil_core_dummy
XUD_5 VSS lacoil_core_dummy
XUD_6 VSS lacoil_core_dummy
XUD_7 VSS lacoil_core_dummy
XUD_8 VSS lacoil_core_dummy
XUD_9 VSS lacoil_core_dummy
XUD_10 VSS lacoil_core_dummy
XUD_11 VSS lacoil_core_dummy
XUD_12 VSS lacoil_core_dummy
XUD_13 VSS lacoil_core_dummy
XUD_14 VSS lacoil_core_dummy
XUD_15 VSS lacoil_core_dummy
XUD_16 VSS lacoil_core_dummy
XUD_17 VSS lacoil_core_dummy
XUD_18 VSS lacoil_core_dummy
XUD_19 VSS lacoil_core_dummy
XUD_20 VSS lacoil_core_dummy
XUD_21 VSS lacoil_core_dummy
XUD_22 VSS lacoil_core_dummy
XUD_23 VSS lacoil_core_dummy
XUD_24 VSS lacoil_core_dummy
XUD_25 VSS lacoil_core_dummy
XUD_26 VSS lacoil_core_dummy
XUD_27 VSS lacoil_core_dummy
XUD_28 VSS lacoil_core_dummy
.ends lacoil_core
