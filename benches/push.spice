lacoil frequency pushing at a held code
.include $ROOT/circuits/lacoil.spice
.include $ROOT/benches/fixture.spice

* Hold the regulated code of tt, Q 20
.param q=20 code=29

* Analog blocks and the counter flop, without the sequencer, enabled from the start
Xanalog vdda vddd 0 tank tref iref vth clk en cmp drst code0 code1 code2 code3 code4 code5 sq lacoil_analog
Xdiv sq fout_b en 0 0 vddd vddd fout fout_b sky130_fd_sc_hd__dfrbp_1
Ven en_set 0 {vddd}

* Code lines and DRST through the buffers' output resistance
Vcode0 code0_set 0 {vddd*(floor(code/1) - 2*floor(code/2))}
Vcode1 code1_set 0 {vddd*(floor(code/2) - 2*floor(code/4))}
Vcode2 code2_set 0 {vddd*(floor(code/4) - 2*floor(code/8))}
Vcode3 code3_set 0 {vddd*(floor(code/8) - 2*floor(code/16))}
Vcode4 code4_set 0 {vddd*(floor(code/16) - 2*floor(code/32))}
Vcode5 code5_set 0 {vddd*floor(code/32)}
Rcode0 code0_set code0 100
Rcode1 code1_set code1 100
Rcode2 code2_set code2 100
Rcode3 code3_set code3 100
Rcode4 code4_set code4 100
Rcode5 code5_set code5 100
Vdrst drst_set 0 0
Rdrst drst_set drst 100
Xcmp_load cmp 0 0 vddd vddd cmp_in sky130_fd_sc_hd__buf_2

* Start the tank near its amplitude with a 50 ns kick
Ikick tref tank pulse(0 4.5m 0.2u 1n 1n 50n 1)

* VDDA at 1.6 V, then at 2.0 V in a second run
* Each run starts from its own operating point. The bias mirror's gate lines are filtered with time constants
* of about a hundred microseconds, so a stepped supply would measure their recovery, not the pushing.
Vdda vdda 0 dc 1.6

.control
* Hold the maximum time step at 1 ns over both runs, so that both frequency windows see the same small
* integration error. At tt, 27 C, push_ppm read 6.45 and 6.35 at 1 and 0.5 ns, so halving 1 ns moves it by
* 0.10 ppm.
set wr_singlescale
set wr_vecnames
save v(tank) v(tref)
tran 4n 22.5u 0 1n
wrdata push_low.dat v(tank) v(tref)
alter vdda = 2.0
tran 4n 22.5u 0 1n
wrdata push_high.dat v(tank) v(tref)
.endc
.end
