lacoil second wake-up after power-down
.include $ROOT/circuits/lacoil.spice
.include $ROOT/benches/fixture.spice
.param q=20
Vdda vdda 0 {vdd}

* Enable rises at 5.5 us, falls for 20 us at 135 us, after the first wake-up, and rises again mid-cycle
Ven en_set 0 pwl(0 0 5.5u 0 5.502u {vddd} 135u {vddd} 135.002u 0 155.5u 0 155.502u {vddd})

.control
set wr_singlescale
set wr_vecnames
save v(tank) v(tref) v(vth) v(en) v(vdda) v(vddd) v(fout) v(ready) v(noosc) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) i(vdda) v(xlacoil.src)
save @m.xlacoil.xcore.xu16_0.xmcas.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xlacoil.xcore.xu16_0.xmcas.msky130_fd_pr__nfet_01v8_lvt[vdsat]
save @m.xlacoil.xcore.xu16_0.xmcs.msky130_fd_pr__nfet_01v8[vds] @m.xlacoil.xcore.xu16_0.xmcs.msky130_fd_pr__nfet_01v8[vdsat]
tran 4n 310u 0 4n
let cas_vds = @m.xlacoil.xcore.xu16_0.xmcas.msky130_fd_pr__nfet_01v8_lvt[vds]
let cas_vdsat = @m.xlacoil.xcore.xu16_0.xmcas.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let cs_vds = @m.xlacoil.xcore.xu16_0.xmcs.msky130_fd_pr__nfet_01v8[vds]
let cs_vdsat = @m.xlacoil.xcore.xu16_0.xmcs.msky130_fd_pr__nfet_01v8[vdsat]
wrdata wake.dat v(tank) v(tref) v(vth) v(en) v(vdda) v(vddd) v(fout) v(ready) v(noosc) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) i(vdda) v(xlacoil.src) cas_vds cas_vdsat cs_vds cs_vdsat
.endc
.end
