lacoil START at full scale with the trough clamp
.include $ROOT/circuits/lacoil_core.spice
.include $ROOT/circuits/lacoil_dac.spice
.include $ROOT/circuits/lacoil_bias.spice
.include $ROOT/circuits/lacoil_clamp.spice
.param q=40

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

* Enable at 2 us, 2 ns edge through 100 Ohm
Ven en_set 0 pwl(0 0 2u 0 2.002u {vddd})
Ren en_set en 100

* Code 63 with enable, each line through 100 Ohm as from the sequencer's buffers
Rm0 en_set m0 100
Rm1 en_set m1 100
Rm2 en_set m2 100
Rm3 en_set m3 100
Re0 en_set e0 100
Re1 en_set e1 100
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
Xclamp tank src tref_clamp ib_cl ena ena_b vdda 0 lacoil_clamp

* Measure the clamp's current at its TREF pin, because the extracted clamp's devices are renumbered
* In START the release switches are off, so the pin carries the clamp device's drain current and the
* charge of its wiring.
Vclamp tref tref_clamp 0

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
save v(tank) v(tref) v(src) v(vdda) i(vclamp)
echo "enable at 2 us, code 63, running to 32 us"
tran 4n 32u 0 4n

* Find where the tank leaves VSS
* Until TREF rises, TANK rests at VSS and VDDA - TANK is the supply itself, moved only by microvolts of
* noise and switch charge at the enable edge. The stress window therefore opens once TREF passes 50 mV.
meas tran t_rest when v(tref)=0.05 rise=1

* Take the stress over START, the excursions from enable
let gate_drain = abs(v(vdda) - v(tank))
let gate_source = abs(v(tank) - v(src))
let forward = v(src) - v(vdda)
let clamp = i(vclamp)
meas tran drain_max max gate_drain from=t_rest to=32u
meas tran source_max max gate_source from=t_rest to=32u
meas tran forward_max max forward from=2u to=32u
meas tran tank_low min v(tank) from=2u to=32u
meas tran tank_high max v(tank) from=2u to=32u
meas tran clamp_max max clamp from=2u to=32u
meas tran tref_mean avg v(tref) from=28u to=32u

* Take the trough once TREF is within 10 % of its final level, where the full-scale swing builds up
let tref_near = 0.9*tref_mean
meas tran t_near when v(tref)=$&tref_near rise=1
meas tran trough min v(tank) from=t_near to=32u
let gate_stress_v = max(drain_max, source_max)
let clamp_peak_ma = 1e3*clamp_max
let rest_us = 1e6*(t_rest - 2u)
echo "gate_stress_v = $&gate_stress_v"
echo "gate_drain_v = $&drain_max"
echo "gate_source_v = $&source_max"
echo "pwell_forward_v = $&forward_max"
echo "tank_min_v = $&tank_low"
echo "tank_max_v = $&tank_high"
echo "start_trough_v = $&trough"
echo "tref_v = $&tref_mean"
echo "clamp_peak_ma = $&clamp_peak_ma"
echo "rest_us = $&rest_us"
.endc
.end
