lacoil second wake-up after power-down
.include $ROOT/circuits/lacoil.spice
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/macro.spice
.param q=20
Vdda vdda 0 {vdd}

* Enable rises at 5.5 us, falls for 20 us at 40 us, inside the first search, and rises again mid-cycle
Ven en_set 0 pwl(0 0 5.5u 0 5.502u {vddd} 40u {vddd} 40.002u 0 60.5u 0 60.502u {vddd})

* Stop 6 us after READY, or at 220 us if it never rises
.csparam tstop = 220u
.include $ROOT/benches/wake_control.spice
.end
