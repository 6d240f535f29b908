* lacoil bench fixture

* Charge tolerance for the kit flop's femtofarad nodes, and the KLU solver
* With the default 1e-14 C the time step steps over the flop's internal transitions, and the divider
* toggles on the wrong clock edges in simulation. KLU solves the extracted core's larger matrix faster than
* the default sparse solver and gave the same figures.
.options chgtol=1e-16 klu

* Logic supply
Vddd vddd 0 {vddd}

* Sensor, 4.7 uH with 330 pF and Rp = Q w0 L at 4.04 MHz
.param rp = {q*2*3.14159265*4.04e6*4.7u}
Ls tank tref 4.7u
Cs tank tref 330p
Rp tank tref {rp}

* Rp's thermal noise at 300 K for the transient, a seeded Gaussian sequence of 20 ns steps
* The 25 MHz noise bandwidth covers the tank; shorter steps only add time points.
.param inoise = {sqrt(4*1.380649e-23*300/rp/(2*20n))}
Inoise tank tref dc 0 trrandom(2 20n 0 {inoise} 0)

* Reference sink, a mirror output with finite output resistance, set up from a bench supply of its own
Vbench vbench 0 2.0
Iref_set vbench iref_gate 10u
XMref_diode iref_gate iref_gate 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMref_sink iref iref_gate 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Threshold, TREF + 0.45 V through 1 kOhm and 2.7 nF
* The filter alone settles to 10 mV in 14 us, near the 15 us that the pin allows after EN.
Bvth vth_set 0 v = v(tref) + 0.45
Rvth vth_set vth 1k
Cvth vth 0 2.7n

* Clock, 1 MHz with 2 ns edges through 100 Ohm
Vclk clk_set 0 pulse(0 {vddd} 0 2n 2n 498n 1u)
Rclk clk_set clk 100

* Enable, 2 ns edge through 100 Ohm
Ren en_set en 100

* Counter input on FOUT
Xcount fout 0 0 vddd vddd count_in sky130_fd_sc_hd__buf_2
