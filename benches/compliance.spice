lacoil tail compliance at full scale
.include $ROOT/circuits/lacoil_core.spice
.include $ROOT/circuits/lacoil_dac.spice
.include $ROOT/circuits/lacoil_bias.spice
.include $ROOT/circuits/lacoil_clamp.spice
.include $ROOT/circuits/lacoil_det.spice
.include $ROOT/circuits/lacoil_cmp.spice
.include $ROOT/circuits/lacoil_sq.spice
.include $ROOT/circuits/lacoil_wires.spice
.include $ROOT/benches/tail.spice

* Code 63
Vm0 m0 0 {vddd}
Vm1 m1 0 {vddd}
Vm2 m2 0 {vddd}
Vm3 m3 0 {vddd}
Ve0 e0 0 {vddd}
Ve1 e1 0 {vddd}

* Keep ngspice's dynamic gmin stepping where Newton fails at a point
* A fixed two-stage ladder (gminsteps=2) was faster on the schematic blocks, but with the drawn DAC and bias
* block extracted it failed at every point at ss_cold, and the transient fallback gave tail currents off by up
* to a factor of nine.

.control
* Find SRC where the tail falls 1 % below its value at 0.45 V, first in 25 mV steps, then in 2 mV steps
* around the crossing
dc vsrc 0.05 0.45 0.025
let coarse = -i(vsrc)/(-i(vsrc)[16])
meas dc coarse_v when coarse=0.99 cross=1
let reference = -i(vsrc)[16]
let low = coarse_v - 0.025
let high = coarse_v + 0.025
set reference = $&reference
dc vsrc $&low $&high 0.002
let drop = -i(vsrc)/$reference
meas dc compliance_v when drop=0.99 cross=1
.endc
.end
