lacoil power-down current
.include $ROOT/circuits/lacoil.spice
.include $ROOT/benches/fixture.spice
.param q=20
Vdda vdda 0 {vdd}

* Macro on a VDDD of its own
* The fixture's VDDD keeps the clock and the counter input up, while the macro's VDDD falls at the end.
Vddd_macro vddd_macro 0 pwl(0 {vddd} 40.5u {vddd} 40.7u 0)
Xlacoil vdda vddd_macro 0 tank tref iref vth clk en ready noosc code0 code1 code2 code3 code4 code5 fout lacoil

* Pin wiring
Cready ready 0 10f
Cnoosc noosc 0 10f
Ccode0 code0 0 10f
Ccode1 code1 0 10f
Ccode2 code2 0 10f
Ccode3 code3 0 10f
Ccode4 code4 0 10f
Ccode5 code5 0 10f

* Enable low for 30 us while the clock runs, then a run from 30.5 us
* At 40.5 us EN falls with the macro's VDDD, as when the logic supply is switched off.
Ven en_set 0 pwl(0 0 30.5u 0 30.502u {vddd} 40.5u {vddd} 40.7u 0)

.control
set num_threads=1
save i(vdda) v(xlacoil.xanalog.ena)
tran 4n 60.5u 0 4n

* Take the specification's case, EN low with VDDD up
meas tran ivdda avg i(vdda) from=20u to=30u

* Take the case with VDDD at 0 V, 10 us after the fall
meas tran ivdda_noddd avg i(vdda) from=50.5u to=60.5u
meas tran ena_run min v(xlacoil.xanalog.ena) from=35u to=40u
meas tran ena_end max v(xlacoil.xanalog.ena) from=50.5u to=60.5u
let ivdda_ua = -1e6*ivdda
let ivdda_noddd_ua = -1e6*ivdda_noddd
echo "ivdda_ua = $&ivdda_ua"
echo "ivdda_noddd_ua = $&ivdda_noddd_ua"
echo "ena_run_v = $&ena_run"
echo "ena_noddd_v = $&ena_end"
.endc
.end
