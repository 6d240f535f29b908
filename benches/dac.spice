lacoil tail DAC transfer
.include $ROOT/circuits/lacoil_core.spice
.include $ROOT/circuits/lacoil_dac.spice
.include $ROOT/circuits/lacoil_bias.spice
.include $ROOT/circuits/lacoil_clamp.spice
.include $ROOT/circuits/lacoil_det.spice
.include $ROOT/circuits/lacoil_cmp.spice
.include $ROOT/circuits/lacoil_sq.spice
.include $ROOT/circuits/lacoil_wires.spice
.include $ROOT/benches/tail.spice

* Code lines from one swept value, as the sequencer's buffers drive them
Vcode code 0 0
Bm0 m0 0 v = {vddd}*(floor(v(code)+0.5) - 2*floor((v(code)+0.5)/2))
Bm1 m1 0 v = {vddd}*(floor((v(code)+0.5)/2) - 2*floor((v(code)+0.5)/4))
Bm2 m2 0 v = {vddd}*(floor((v(code)+0.5)/4) - 2*floor((v(code)+0.5)/8))
Bm3 m3 0 v = {vddd}*(floor((v(code)+0.5)/8) - 2*floor((v(code)+0.5)/16))
Be0 e0 0 v = {vddd}*(floor((v(code)+0.5)/16) - 2*floor((v(code)+0.5)/32))
Be1 e1 0 v = {vddd}*floor((v(code)+0.5)/32)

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
.endc
.end
