* lacoil_sq squarer
.subckt lacoil_sq SRC IB_SQ SQ ENA ENA_B VDDA VSS
* ENA stays unconnected: the header and every clamp take ENA_B.
Xfront SRC IN OUT1 IB_SQ SQ ENA_B VDDA VSS lacoil_sq_front
Xfeedback OUT1 IN VSS lacoil_sq_feedback
.ends lacoil_sq

* coupling capacitor, inverters, header and power-down clamps
* The feedback resistor sits in its own subcircuit so that the loop bench can open the loop there.
.subckt lacoil_sq_front SRC IN OUT1 IB_SQ SQ ENA_B VDDA VSS
XC1 SRC IN sky130_fd_pr__cap_mim_m3_1 w=38.5 l=38.5 $ 3 pF, R C = 3 us against a 0.3 us period

* headers, one for the self-biased inverter and one for the buffer
* A shared header closed a positive loop through its resistance: the buffer's current moved the inverter's source.
XH1 VH1 ENA_B VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=0.25 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mV drop at the inverter current
XH2 VH2 ENA_B VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=0.25 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as XH1

* self-biased inverter
* Low-Vt devices keep it in moderate inversion at ss, 1.6 V, -40 C. Its trip point stays near VDDA/2, which the duty needs.
XA1 OUT1 IN VH1 VH1 sky130_fd_pr__pfet_01v8_lvt w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2 to 14 uA at the trip point over corners, L 2 for gain at ff
XA2 OUT1 IN NL VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=2 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ ratio sets the trip near VDDA/2

* current ceiling from IB_SQ, eight times the reference
* The ceiling sits well above the self-bias current, so it never sets the trip point. A starved trip point would move off mid-swing and drag the duty with it.
XL1 IB_SQ IB_SQ VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one unit, 10 uA
XL2 NL IB_SQ VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ eight units, 80 uA ceiling, a few mV in triode at the self-bias current
XL3 IB_SQ ENA_B VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ holds IB_SQ at VSS in power-down

* buffer, a scaled copy of the self-biased inverter and an edge inverter
* The copy's threshold equals the self-bias point, so the duty holds where the first stage does not swing rail to rail (ff, 125 C).
* Its edges stay slow there, so a plain inverter squares them for the flop's clock pin.
XB1 SQB OUT1 VH2 VH2 sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twice XA1, same L, so the same threshold
XB2 SQB OUT1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.68 l=2 nf=1 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ twice XA2
XB3 SQ SQB VH2 VH2 sky130_fd_pr__pfet_01v8 w=2 l=0.25 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ ns edges into the flop and its wire
XB4 SQ SQB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.25 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half the PMOS width

* power-down clamps
XD1 OUT1 ENA_B VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ small, L 0.5 for leakage
XD2 SQ ENA_B VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as XD1

Cw_in IN VSS 5f $ wire estimate
Cw_out1 OUT1 VSS 5f $ wire estimate
Cw_sqb SQB VSS 2f $ wire estimate
Cw_sq SQ VSS 20f $ wire estimate
.ends lacoil_sq_front

* feedback resistor, ten 100 kOhm segments of res_high_po in series
.subckt lacoil_sq_feedback OUT1 IN VSS
XR1 OUT1 R1 VSS sky130_fd_pr__res_high_po w=0.35 l=100 $ w 0.35 and l 100 give about 100 kOhm at 325 Ohm per square
XR2 R1 R2 VSS sky130_fd_pr__res_high_po w=0.35 l=100
XR3 R2 R3 VSS sky130_fd_pr__res_high_po w=0.35 l=100
XR4 R3 R4 VSS sky130_fd_pr__res_high_po w=0.35 l=100
XR5 R4 R5 VSS sky130_fd_pr__res_high_po w=0.35 l=100
XR6 R5 R6 VSS sky130_fd_pr__res_high_po w=0.35 l=100
XR7 R6 R7 VSS sky130_fd_pr__res_high_po w=0.35 l=100
XR8 R7 R8 VSS sky130_fd_pr__res_high_po w=0.35 l=100
XR9 R8 R9 VSS sky130_fd_pr__res_high_po w=0.35 l=100
XR10 R9 IN VSS sky130_fd_pr__res_high_po w=0.35 l=100
.ends lacoil_sq_feedback
