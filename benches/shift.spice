lacoil EN level shifter with VDDD below VDDA
.include $ROOT/circuits/lacoil_bias.spice

* Supplies
* Hold EN's high level and VDDD 0.4 V below VDDA, the widest split that the supply ranges allow.
.param ven = {vdd - 0.4}
.csparam ven = {ven}
.csparam vdda = {vdd}
Vdda vdda 0 {vdd}
Vddd vddd 0 pwl(0 {ven} 14u {ven} 14.2u 0)

* Enable high from 2 to 6 us, 2 ns edges through 100 Ohm
* From 9 us EN is high again, until VDDD falls and takes EN down with it.
Ven en_set 0 pwl(0 0 2u 0 2.002u {ven} 6u {ven} 6.002u 0 9u 0 9.002u {ven} 14u {ven} 14.2u 0)
Ren en_set en 100

* Shifter with the enable lines' loads
* Load ENA and ENA_B with the gates and wires of every block's enable switches and pull-ups, estimates.
Xshift en ena ena_b vdda vddd 0 lacoil_bias_shift
Cena ena 0 0.5p
Cenab ena_b 0 0.3p

.control
set num_threads=1
save v(en) v(ena) v(ena_b) i(vdda) i(vddd)
tran 1n 20u 0 1n

* Time the flips from the middle of EN's swing to the middle of VDDA
let half_en = 0.5*ven
let half_vdda = 0.5*vdda
meas tran t_en_rise when v(en)=$&half_en rise=1
meas tran t_ena_rise when v(ena)=$&half_vdda rise=1
meas tran t_en_fall when v(en)=$&half_en fall=1
meas tran t_ena_fall when v(ena)=$&half_vdda fall=1
let rise_ns = 1e9*(t_ena_rise - t_en_rise)
let fall_ns = 1e9*(t_ena_fall - t_en_fall)

* Take the supply currents with EN high, with EN low, and with both EN and VDDD at 0 V
meas tran ia_high avg i(vdda) from=4u to=6u
meas tran ia_low avg i(vdda) from=7u to=9u
meas tran ia_noddd avg i(vdda) from=17u to=20u
meas tran ena_noddd max v(ena) from=17u to=20u
meas tran ena_high min v(ena) from=4u to=6u
let ivdda_en_high_na = -1e9*ia_high
let ivdda_en_low_na = -1e9*ia_low
let ivdda_noddd_na = -1e9*ia_noddd
echo "ena_rise_ns = $&rise_ns"
echo "ena_fall_ns = $&fall_ns"
echo "ena_high_v = $&ena_high"
echo "ena_noddd_v = $&ena_noddd"
echo "ivdda_en_high_na = $&ivdda_en_high_na"
echo "ivdda_en_low_na = $&ivdda_en_low_na"
echo "ivdda_noddd_na = $&ivdda_noddd_na"
.endc
.end
