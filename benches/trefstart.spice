lacoil_bias TREF start-up from 0 V
.include $ROOT/circuits/lacoil_bias.spice
.include $ROOT/circuits/lacoil_clamp.spice

* supplies
VDDA vdda 0 {vdd}
VDDD vddd 0 {vddd}

* reference sink, a kit mirror from an ideal 10 uA
IREF0 vdda iref_gate 10u
XMSINKD iref_gate iref_gate 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSINK iref iref_gate 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* enable rises at 1 us and falls at 30 us, 2 ns edges through 100 Ohm
VEN en_src 0 pwl(0 0 1u 0 1.002u {vddd} 30u {vddd} 30.002u 0)
REN en_src en 100

XDUT iref en ib_dac ib_det ib_sq ib_cl tref ena ena_b vdda vddd 0 lacoil_bias

* clamp on TREF, its source at the tank's DC level
XCLAMP tref tref tref ib_cl ena ena_b vdda 0 lacoil_clamp

* external load on TREF
CEXT tref 0 700p

* receiving diodes
XLDAC ib_dac ib_dac 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLDET ib_det ib_det 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLSQ ib_sq ib_sq 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ic v(tref)=0
.control
set num_threads=1
save v(tref)
echo "enable from 1 us to 30 us, running to 50 us"
tran 10n 50u

* settle against the mean of the last 4 us before EN falls
meas tran tref_final avg v(tref) from=26u to=30u
let error = abs(v(tref) - tref_final)
meas tran t_inside when error=0.01 fall=last
meas tran tref_peak max v(tref) from=1u to=30u

* time the discharge after EN falls, to 50 mV
meas tran t_empty when v(tref)=0.05 fall=last
let settle_us = (t_inside - 1u)*1e6
let discharge_us = (t_empty - 30u)*1e6
let tref_v = tref_final
let overshoot_mv = 1000*(tref_peak - tref_final)
echo "settle_us = $&settle_us"
echo "tref_v = $&tref_v"
echo "overshoot_mv = $&overshoot_mv"
echo "discharge_us = $&discharge_us"
.endc
.end
