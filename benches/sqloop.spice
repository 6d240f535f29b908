* lacoil_sq self-bias loop gain, opened at the feedback resistor
.include $ROOT/circuits/lacoil_sq.spice

* supplies, enable and bias current
Vdda VDDA 0 {vdd}
Vddd VDDD 0 {vddd}
Vbias VBIAS 0 {vdd}
Vena ENA 0 {vdd}
Venb ENA_B 0 0
Iib VBIAS IB_SQ 10u

* core source node at its DC level through 300 Ohm
Vsrc srcs 0 0.45
Rsrc srcs SRC 300

* front end and feedback resistor, the loop opened between them
* DC closes through the inductor, whose resonance with OUT1 sits near 1 Hz. The test signal drives the resistor's far end, and a copy of the resistor loads OUT1 as the loop does.
Xfront SRC IN OUT1 IB_SQ SQ ENA_B VDDA 0 lacoil_sq_front
Xfeedback FB IN 0 lacoil_sq_feedback
Lbreak OUT1 FB 1e12
Cinject FB inject 1
Vinject inject 0 DC 0 AC 1
Xload OUT1 LOADEND 0 lacoil_sq_feedback
Lload LOADEND IN 1e12
Cload LOADEND 0 1

* counter flop on SQ
Xflop SQ QN VDDD 0 0 VDDD VDDD Q QN sky130_fd_sc_hd__dfrbp_1

.control
set num_threads=1
save v(OUT1) v(FB)
ac dec 40 1k 1g
let loopgain = -v(OUT1)/v(FB)
let gdb = db(loopgain)
let gph = 180/pi*cph(loopgain)
meas ac ugf when gdb=0 fall=1
meas ac phu find gph at=ugf
meas ac gdc find gdb at=10k
let pm_deg = 180 + phu
let ugf_hz = ugf
let dc_db = gdc
echo "ugf_hz = $&ugf_hz"
echo "pm_deg = $&pm_deg"
echo "loopgain_10k_db = $&dc_db"
.endc
.end
