lacoil second wake-up after a power-down in START
.include $ROOT/circuits/lacoil.spice
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/macro.spice
.param q=20
Vdda vdda 0 {vdd}

* Enable rises at 5.5 us, falls at 12.5 us while START drives the tank at full scale, and rises again
* mid-cycle 10 us later
Ven en_set 0 pwl(0 0 5.5u 0 5.502u {vddd} 12.5u {vddd} 12.502u 0 22.5u 0 22.502u {vddd})

* Stop 6 us after READY, or at 190 us if it never rises
.csparam tstop = 190u
.include $ROOT/benches/wake_control.spice
.end
