lacoil frequency pushing at a held code
.include $ROOT/circuits/lacoil.spice
.include $ROOT/benches/fixture.spice
.param q=20

* Search at the corner's supply, then VDDA to 1.6 V at 140 us and to 2.0 V at 162 us
Vdda vdda 0 pwl(0 {vdd} 140u {vdd} 141u 1.6 162u 1.6 163u 2.0)
Ven en_set 0 pwl(0 0 5.5u 0 5.502u {vddd})

* Hold the time step at 1 ns from 148 us, so that both frequency windows see the same integration error
Vstep step 0 pulse(0 1 148u 1n 1n 0 2n)
Rstep step 0 1meg

.control
set wr_singlescale
set wr_vecnames
save v(tank) v(tref) v(ready) v(vddd)
tran 4n 187u 0 4n
wrdata push.dat v(tank) v(tref) v(ready) v(vddd)
.endc
.end
