lacoil power-down entry with the tank ringing
.include $ROOT/circuits/lacoil_core.spice
.include $ROOT/circuits/lacoil_dac.spice
.include $ROOT/circuits/lacoil_bias.spice
.include $ROOT/circuits/lacoil_clamp.spice
.param q=40

* Fall of EN
* At Q 40 EN falls 12 us after it rose, in the middle of START, with the tank grown at full scale onto the
* clamp. At Q 10 the code is 49, the regulated code at tt and ss_cold (51 at ff_hot), and EN falls 40 us
* after it rose, with the amplitude settled. Full scale at Q 10 gave a lower TANK on the clamp without the
* release switches (-0.036 V against -0.016 V at tt), but left SRC higher (-0.31 V against -0.38 V at tt and
* -0.41 V against -0.48 V at ss_cold), and SRC is the node that has no path down.
.param code = {q > 25 ? 63 : 49}
.param t_off = {q > 25 ? 14u : 42u}
.param t_end = {t_off + 20u}
.csparam t_off = {t_off}
.csparam t_end = {t_end}
.csparam code_set = {code}

* Supplies
Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}

* Sensor, 4.7 uH with 330 pF and Rp = Q w0 L at 4.04 MHz
.param rp = {q*2*3.14159265*4.04e6*4.7u}
Ls tank tref 4.7u
Cs tank tref 330p
Rp tank tref {rp}

* Rp's thermal noise at 300 K, a seeded Gaussian sequence of 20 ns steps
.param inoise = {sqrt(4*1.380649e-23*300/rp/(2*20n))}
Inoise tank tref dc 0 trrandom(2 20n 0 {inoise} 0)

* Reference sink, a mirror output set up from a bench supply of its own
Vbench vbench 0 2.0
Iref_set vbench iref_gate 10u
XMref_diode iref_gate iref_gate 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMref_sink iref iref_gate 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Enable from 2 us to t_off, 2 ns edges through 100 Ohm
Ven en_set 0 pwl(0 0 2u 0 2.002u {vddd} {t_off} {vddd} {t_off + 2n} 0)
Ren en_set en 100

* Code while enabled and 0 after, as the sequencer's OFF state, each line through 100 Ohm
.param b0 = {floor(code/1) - 2*floor(code/2)}
.param b1 = {floor(code/2) - 2*floor(code/4)}
.param b2 = {floor(code/4) - 2*floor(code/8)}
.param b3 = {floor(code/8) - 2*floor(code/16)}
.param b4 = {floor(code/16) - 2*floor(code/32)}
.param b5 = {floor(code/32)}
Bm0 m0_set 0 v = {b0}*v(en_set)
Bm1 m1_set 0 v = {b1}*v(en_set)
Bm2 m2_set 0 v = {b2}*v(en_set)
Bm3 m3_set 0 v = {b3}*v(en_set)
Be0 e0_set 0 v = {b4}*v(en_set)
Be1 e1_set 0 v = {b5}*v(en_set)
Rm0 m0_set m0 100
Rm1 m1_set m1 100
Rm2 m2_set m2 100
Rm3 m3_set m3 100
Re0 e0_set e0 100
Re1 e1_set e1 100
Cm0 m0 0 30f
Cm1 m1 0 30f
Cm2 m2 0 30f
Cm3 m3 0 30f
Ce0 e0 0 20f
Ce1 e1 0 20f

* Blocks
Xbias iref en ib_dac ib_det ib_sq ib_cl tref ena ena_b vdda vddd 0 lacoil_bias
Xdac ib_dac e0 e1 ena vb_cs vb_cas vdda 0 lacoil_dac
Xcore tank src tref vb_cs vb_cas m0 m1 m2 m3 vdda 0 lacoil_core
Xclamp tank src tref ib_cl ena ena_b vdda 0 lacoil_clamp

* Loads on the detector's and squarer's bias lines
XMload_det ib_det ib_det 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMload_sq ib_sq ib_sq 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Wire estimates between blocks, as in the top level
Cw_tank tank 0 0.5p
Cw_src src 0 0.3p
Cw_tref tref 0 0.5p
Cw_ibcl ib_cl 0 50f

.control
set num_threads=1
save v(tank) v(tref) v(src) v(vdda) v(en)
tran 4n $&t_end 0 4n
echo "EN falls at $&t_off s, run ends at $&t_end s"

* Find the fall of EN and the end of the discharge
* The discharge ends once TREF and the tank's ring are both within 50 mV of VSS. From there TANK rests near
* VSS with the supply across the core's gate and drain, which is printed on its own as rest_stress_v.
* The last such crossing is taken, so a tank that rings on keeps the window open.
meas tran t_fall when v(en)=0.5 fall=1
let excursion = abs(v(tank)) + abs(v(tref))
meas tran t_empty when excursion=0.05 fall=last

* Take the excursions from the fall of EN
let gate_drain = abs(v(vdda) - v(tank))
let gate_source = abs(v(tank) - v(src))
meas tran drain_max max gate_drain from=t_fall to=t_empty
meas tran source_max max gate_source from=t_fall to=t_empty
meas tran rest_max max gate_drain from=t_empty to=$&t_end
meas tran tank_low min v(tank) from=t_fall to=$&t_end
meas tran src_low min v(src) from=t_fall to=$&t_end
* Take the crest over the last microsecond before the fall and 5 us earlier, which show the settling
let last_cycle = t_off - 1u
let early_start = t_off - 6u
let early_stop = t_off - 5u
meas tran peak_before max v(tank) from=$&last_cycle to=$&t_off
meas tran peak_early max v(tank) from=$&early_start to=$&early_stop

* Take SRC at the end of the power-down, averaged over its last 0.5 us
let end_window = t_end - 0.5u
meas tran src_end avg v(src) from=$&end_window to=$&t_end
meas tran tank_end avg v(tank) from=$&end_window to=$&t_end
let gate_stress_v = max(drain_max, source_max)
let empty_us = 1e6*(t_empty - t_fall)
echo "tank_min_v = $&tank_low"
echo "src_min_v = $&src_low"
echo "gate_stress_v = $&gate_stress_v"
echo "gate_drain_v = $&drain_max"
echo "gate_source_v = $&source_max"
echo "rest_stress_v = $&rest_max"
echo "src_end_v = $&src_end"
echo "tank_end_v = $&tank_end"
echo "tank_peak_before_v = $&peak_before"
echo "tank_peak_early_v = $&peak_early"
echo "discharge_us = $&empty_us"
echo "code = $&code_set"
.endc
.end
