lacoil tail DAC transfer
.include $ROOT/circuits/lacoil_core.spice
.include $ROOT/circuits/lacoil_dac.spice
.include $ROOT/circuits/lacoil_bias.spice

* Supplies and reference sink
Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}
Iref_set vdda iref_gate 10u
XMref_diode iref_gate iref_gate 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMref_sink iref iref_gate 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Ven en 0 {vddd}

* SRC held at the Q 10 operating point; the core device is held off
Vsrc src 0 0.45
Vtank tank 0 0

* Code lines from one swept value, as the sequencer's buffers drive them
Vcode code 0 0
Bm0 m0 0 v = {vddd}*(floor(v(code)+0.5) - 2*floor((v(code)+0.5)/2))
Bm1 m1 0 v = {vddd}*(floor((v(code)+0.5)/2) - 2*floor((v(code)+0.5)/4))
Bm2 m2 0 v = {vddd}*(floor((v(code)+0.5)/4) - 2*floor((v(code)+0.5)/8))
Bm3 m3 0 v = {vddd}*(floor((v(code)+0.5)/8) - 2*floor((v(code)+0.5)/16))
Be0 e0 0 v = {vddd}*(floor((v(code)+0.5)/16) - 2*floor((v(code)+0.5)/32))
Be1 e1 0 v = {vddd}*floor((v(code)+0.5)/32)

Xbias iref en ib_dac ib_det ib_sq ib_cl tref ena ena_b vdda vddd 0 lacoil_bias
Xdac ib_dac e0 e1 ena vb_cs vb_cas vdda 0 lacoil_dac
Xcore tank src tref vb_cs vb_cas m0 m1 m2 m3 vdda 0 lacoil_core

* Loads on the unused bias outputs, the receiving blocks' diodes
XMload_det ib_det ib_det 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMload_sq ib_sq ib_sq 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMload_cl ib_cl ib_cl 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

.control
* Sweep all 64 codes
dc vcode 0 63 1
let tail = -i(vsrc)
let step = 100*(tail[1,63] - tail[0,62])/tail[0,62]
let min_step = vecmin(step)
let max_step = vecmax(step)
let range = tail[63]/tail[0]
let tail0 = 1e6*tail[0]
let tail63 = 1e6*tail[63]
echo "min_step_pct = $&min_step"
echo "max_step_pct = $&max_step"
echo "range_ratio = $&range"
echo "tail0_ua = $&tail0"
echo "tail63_ua = $&tail63"

* Find the full-scale compliance, SRC where the tail falls 1 % below its value at 0.45 V
alter vcode dc = 63
dc vsrc 0 0.6 0.002
let full = -i(vsrc)
let drop = full/full[225]
meas dc compliance_v when drop=0.99 cross=1
.endc
.end
