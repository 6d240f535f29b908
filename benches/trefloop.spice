lacoil_bias TREF buffer loop gain
.include $ROOT/circuits/lacoil_bias.spice
.include $ROOT/circuits/lacoil_clamp.spice

* supplies
VDDA vdda 0 {vdd}
VDDD vddd 0 {vddd}

* reference sink, a kit mirror from an ideal 10 uA
IREF0 vdda iref_gate 10u
XMSINKD iref_gate iref_gate 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSINK iref iref_gate 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* enable held high through 100 Ohm
VEN en_src 0 {vddd}
REN en_src en 100

* block with the loop opened between TREF and the OTA input
* FB is a gate, so a series voltage probe gives the loop gain without loading correction.
XDUT iref en ib_dac ib_det ib_sq ib_cl tref fb ena ena_b vdda vddd 0 lacoil_bias_core
VPROBE fb tref dc 0 ac 1

* clamp on TREF, its source at the tank's DC level
XCLAMP tref tref tref ib_cl ena ena_b vdda 0 lacoil_clamp

* external load on TREF
CEXT tref 0 700p

* receiving diodes
XLDAC ib_dac ib_dac 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLDET ib_det ib_det 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLSQ ib_sq ib_sq 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

.control
set num_threads=1
echo "operating point"
op
let offset_mv = 1000*(v(tref) - v(xdut.tr))
echo "tref_offset_mv = $&offset_mv"
let tref_op = v(tref)
echo "tref_op_v = $&tref_op"

echo "loop gain from 10 Hz to 1 GHz"
ac dec 40 10 1g
let loop = -v(tref)/v(fb)
let loop_db = db(loop)
let loop_ph = 180/pi*cph(loop)
meas ac f_unity when loop_db=0 fall=1
meas ac ph_unity find loop_ph at=f_unity
meas ac gain_low find loop_db at=10
let pm_deg = 180 + ph_unity
let ugf_hz = f_unity
let dc_gain_db = gain_low
echo "pm_deg = $&pm_deg"
echo "ugf_hz = $&ugf_hz"
echo "dc_gain_db = $&dc_gain_db"
.endc
.end
