lacoil_clamp onset bench
.include $ROOT/circuits/lacoil_clamp.spice

* tank DC level per corner, told apart by the supply
.param trefb = {vdd < 1.7 ? 1.24 : (vdd > 1.9 ? 1.10 : 1.20)}

* supplies, enable and the clamp's 2 uA bias from lacoil_bias
Vdda VDDA 0 {vdd}
Vena ENA 0 {vdd}
Venab ENA_B 0 0
Iib VDDA IB_CL 2u

* tank, source node and TREF held by ideal sources
Vtref TREF 0 {trefb}
Vsrc SRC 0 {trefb - 0.6}
Vtank TANK 0 0.6

* device under test
Xdut TANK SRC TREF IB_CL ENA ENA_B VDDA 0 lacoil_clamp

.control
set num_threads=1
save v(TANK) i(Vtank)

* sweep TANK down from the regulated trough to VSS
* The clamp's current leaves the cell at TANK and enters Vtank at its positive terminal.
dc Vtank 0.6 0 -1m
meas dc onset_v find v(TANK) when i(Vtank)=40u
meas dc regulated find i(Vtank) at=0.47
meas dc start find i(Vtank) at=0.05

* current at the lowest regulated trough (ff_hot) and at START's lowest trough
let regulated_trough_ua = regulated*1e6
let start_trough_ma = start*1e3
echo "regulated_trough_ua = $&regulated_trough_ua"
echo "start_trough_ma = $&start_trough_ma"
.endc
.end
