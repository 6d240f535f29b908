* lacoil tail DAC bias

* Replica unit cell, drawn as the core's tail unit cell
.subckt lacoil_dac_unit OUT VB_CS VB_CAS SW VSS
XMsw s SW VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ as in the core cell
XMcs m VB_CS s VSS sky130_fd_pr__nfet_01v8 w=32 l=2 nf=8 ad=4.64 as=5.8 pd=37.16 ps=46.45 $ as in the core cell
XMcas OUT VB_CAS m VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 nf=4 ad=2.32 as=3.48 pd=18.58 ps=27.87 $ as in the core cell
.ends lacoil_dac_unit

* Dummy unit cell, the unit's devices with every terminal on VSS
.subckt lacoil_dac_dummy VSS
XMsw VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XMcs VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=32 l=2 nf=8 ad=4.64 as=5.8 pd=37.16 ps=46.45
XMcas VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 nf=4 ad=2.32 as=3.48 pd=18.58 ps=27.87
.ends lacoil_dac_dummy

* Bias-line bypass, 16.8 pF of thin-oxide gate
.subckt lacoil_dac_bypass LINE VSS
XMc VSS LINE VSS VSS sky130_fd_pr__nfet_01v8_lvt w=200 l=10 nf=10 ad=29 as=34.8 pd=210 ps=252 $ low V_T keeps the channel inverted at the lowest VB_CS
.ends lacoil_dac_bypass

.subckt lacoil_dac IB_DAC E0 E1 ENA VB_CS VB_CAS VDDA VSS

* Enable inverter
XMen_p ENA_B ENA VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ minimum logic
XMen_n ENA_B ENA VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum logic

* Exponent decoder on VDDA, E = 0 selects 8 replicas, 1 four, 2 two, 3 one
* SEL2 = NAND(E0, E1)
XMn2_pa SEL2 E0 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ minimum logic
XMn2_pb SEL2 E1 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ minimum logic
XMn2_na SEL2 E0 n2 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ two in series
XMn2_nb n2 E1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ two in series
* SEL4 = NOT E1
XMi4_p SEL4 E1 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ minimum logic
XMi4_n SEL4 E1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum logic
* SEL8 = NOR(E0, E1)
XMr8_pa r8 E0 VDDA VDDA sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=4.0 ps=4.0 $ two in series
XMr8_pb SEL8 E1 r8 VDDA sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=4.0 ps=4.0 $ two in series
XMr8_na SEL8 E0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum logic
XMr8_nb SEL8 E1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum logic

* Exponent replica, the reference into 8, 4, 2 or 1 unit cells
XR0 IB_DAC IB_DAC VB_CAS ENA VSS lacoil_dac_unit
XR1 IB_DAC IB_DAC VB_CAS SEL2 VSS lacoil_dac_unit
XR2 IB_DAC IB_DAC VB_CAS SEL4 VSS lacoil_dac_unit
XR3 IB_DAC IB_DAC VB_CAS SEL4 VSS lacoil_dac_unit
XR4 IB_DAC IB_DAC VB_CAS SEL8 VSS lacoil_dac_unit
XR5 IB_DAC IB_DAC VB_CAS SEL8 VSS lacoil_dac_unit
XR6 IB_DAC IB_DAC VB_CAS SEL8 VSS lacoil_dac_unit
XR7 IB_DAC IB_DAC VB_CAS SEL8 VSS lacoil_dac_unit

* Ring of dummy unit cells around the replicas
XD0 VSS lacoil_dac_dummy
XD1 VSS lacoil_dac_dummy
XD2 VSS lacoil_dac_dummy
XD3 VSS lacoil_dac_dummy
XD4 VSS lacoil_dac_dummy
XD5 VSS lacoil_dac_dummy
XD6 VSS lacoil_dac_dummy
XD7 VSS lacoil_dac_dummy
XD8 VSS lacoil_dac_dummy
XD9 VSS lacoil_dac_dummy
XD10 VSS lacoil_dac_dummy
XD11 VSS lacoil_dac_dummy
XD12 VSS lacoil_dac_dummy
XD13 VSS lacoil_dac_dummy
XD14 VSS lacoil_dac_dummy
XD15 VSS lacoil_dac_dummy

* Current-source line filter
XRcs IB_DAC VB_CS VSS sky130_fd_pr__res_high_po w=0.35 l=10.5 $ about 10 kOhm; with the 84 pF bypass a 190 kHz corner keeps the replica noise off the cells and settles in 0.9 us
XBcs1 VB_CS VSS lacoil_dac_bypass
XBcs2 VB_CS VSS lacoil_dac_bypass
XBcs3 VB_CS VSS lacoil_dac_bypass
XBcs4 VB_CS VSS lacoil_dac_bypass
XBcs5 VB_CS VSS lacoil_dac_bypass

* Cascode bias, half a unit at the unit's current density
XMcb_sw cbs ENA VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ half the cell's switch
XMcb_cs cbd VB_CS cbs VSS sky130_fd_pr__nfet_01v8 w=16 l=2 nf=4 ad=2.32 as=2.9 pd=18.58 ps=23.2 $ half a unit source, so Iu/2
XMcb_pd cbd cbd VDDA VDDA sky130_fd_pr__pfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ mirror diode
XMcb_pm cbo cbd VDDA VDDA sky130_fd_pr__pfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ 1:1 into the cascode bias diode
XMcb_d cbo cbo VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1/8 the cascode's W/L at half its current, about 0.18 V above its V_GS
XRcas cbo VB_CAS VSS sky130_fd_pr__res_high_po w=0.35 l=10.5 $ same filter as the source line
XBcas1 VB_CAS VSS lacoil_dac_bypass
XBcas2 VB_CAS VSS lacoil_dac_bypass
XBcas3 VB_CAS VSS lacoil_dac_bypass
XBcas4 VB_CAS VSS lacoil_dac_bypass
XBcas5 VB_CAS VSS lacoil_dac_bypass

* Power-down, lines to their off rails
XMoff_ib IB_DAC ENA_B VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the replica at VSS
XMoff_cs VB_CS ENA_B VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ discharges the 84 pF line
XMoff_cas VB_CAS ENA_B VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ discharges the 84 pF line
XMoff_pm cbd ENA VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ PMOS mirror gate to VDDA
XMoff_cb cbo ENA_B VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ cascode diode to VSS
.ends lacoil_dac
