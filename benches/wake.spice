lacoil wake-up from enable
.include $ROOT/circuits/lacoil.spice
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/macro.spice
.param q=20
Vdda vdda 0 {vdd}

* Enable rises mid-cycle at 5.5 us
Ven en_set 0 pwl(0 0 5.5u 0 5.502u {vddd})

* Stop 6 us after READY, or at 165 us if it never rises
.csparam tstop = 165u
.include $ROOT/benches/wake_control.spice
.end
