* tank with one resistor for each phase-noise source
* A 1 A current source across the tank is the .noise input, so inoise_spectrum is tank-referred.
.options klu=0
.temp 27

* sensor, Q 20 at 4.04 MHz, tuned to 3.35 MHz with the divider's share of capacitance
Ltank tank 0 4.7u
Ctank tank 0 480p
Rtank_loss tank 0 2386.1

* one resistor for each other source, sized against Rp
Rdrain tank 0 2386.1
Rtail tank 0 1193.05
Rbias_line tank 0 7953.7
Rtref tank 0 7953.7
Rgate tank 0 23861

Iin 0 tank dc 0 ac 1

.control
set num_threads=1
noise v(tank) Iin lin 1 3.35meg 3.35meg 1
print all
.endc
.end
