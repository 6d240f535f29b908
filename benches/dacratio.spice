lacoil DAC exponent ratios
.include $ROOT/circuits/lacoil_dac.spice

* Supply, reference and enable as the bias block gives them
Vdda vdda 0 {vdd}
Iib vdda ib_dac 40u
Vena ena 0 {vdd}

* Exponent lines from one swept value, as the sequencer's buffers drive them
Vexp exp 0 0
Be0 e0 0 v = {vddd}*(floor(v(exp)+0.5) - 2*floor((v(exp)+0.5)/2))
Be1 e1 0 v = {vddd}*floor((v(exp)+0.5)/2)

Xdac ib_dac e0 e1 ena vb_cs vb_cas vdda 0 lacoil_dac

* Load, one always-on tail unit cell as the core draws it, its output held at the Q 10 operating point of SRC
XMsw ps vdda 0 0 sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XMcs pm vb_cs ps 0 sky130_fd_pr__nfet_01v8 w=32 l=2 nf=8 ad=4.64 as=5.8 pd=37.16 ps=46.45
XMcas src vb_cas pm 0 sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 nf=4 ad=2.32 as=3.48 pd=18.58 ps=27.87
Vsrc src 0 0.45

.control
* Step the exponent from 0 to 3
dc vexp 0 3 1
let unit = -i(vsrc)
let step = 100*(unit[1,3]/(2*unit[0,2]) - 1)
let step_error = vecmax(abs(step))
let ratio1 = 100*(unit[1]/(2*unit[0]) - 1)
let ratio2 = 100*(unit[2]/(4*unit[0]) - 1)
let ratio3 = 100*(unit[3]/(8*unit[0]) - 1)
let ratio_error = max(max(abs(ratio1), abs(ratio2)), abs(ratio3))
let unit0 = 1e6*unit[0]
let unit3 = 1e6*unit[3]
let cs0 = v(vb_cs)[0]
let cs3 = v(vb_cs)[3]
let cas0 = v(vb_cas)[0]
let cas3 = v(vb_cas)[3]
echo "step_error_pct = $&step_error"
echo "ratio_error_pct = $&ratio_error"
echo "ratio1_error_pct = $&ratio1"
echo "ratio2_error_pct = $&ratio2"
echo "ratio3_error_pct = $&ratio3"
echo "unit_e0_ua = $&unit0"
echo "unit_e3_ua = $&unit3"
echo "vb_cs_e0_v = $&cs0"
echo "vb_cs_e3_v = $&cs3"
echo "vb_cas_e0_v = $&cas0"
echo "vb_cas_e3_v = $&cas3"
.endc
.end
