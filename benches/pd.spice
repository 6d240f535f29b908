lacoil power-down current
.include $ROOT/circuits/lacoil.spice
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/macro.spice
.param q=20
Vdda vdda 0 {vdd}

* Enable held low while the clock runs
Ven en_set 0 0

.control
save i(vdda)
tran 4n 30u 0 4n
meas tran ivdda avg i(vdda) from=20u to=30u
let ivdda_ua = -1e6*ivdda
echo "ivdda_ua = $&ivdda_ua"
.endc
.end
