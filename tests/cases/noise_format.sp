* per-device noise of a BSIM4 device and resistors, top level and inside a subcircuit
.options klu=0
.temp 27
.model nch nmos level=54 version=4.5

.subckt stage in out vdd
Rload vdd out 10k
M1 out in 0 0 nch w=2u l=0.5u
.ends

Vdd vdd 0 1.8
Vbias bias 0 0.8
Rbias bias in 1k
Iin 0 in dc 0 ac 1
Xcore in out vdd stage
Rext out 0 50k

.control
set num_threads=1
noise v(out) Iin lin 1 10k 10k 1
print all
set wr_singlescale
set wr_vecnames
wrdata noise_format.txt all
.endc
.end
