* lacoil top level

.include $ROOT/circuits/lacoil_core.spice
.include $ROOT/circuits/lacoil_dac.spice
.include $ROOT/circuits/lacoil_bias.spice
.include $ROOT/circuits/lacoil_det.spice
.include $ROOT/circuits/lacoil_cmp.spice
.include $ROOT/circuits/lacoil_sq.spice
.include $ROOT/circuits/lacoil_clamp.spice
.include $ROOT/circuits/lacoil_wires.spice
.include $ROOT/circuits/lacoil_analog.spice
.include $ROOT/circuits/lacoil_seq_cosim.spice

.subckt lacoil VDDA VDDD VSS TANK TREF IREF VTH CLK EN READY NOOSC CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 FOUT
Xanalog VDDA VDDD VSS TANK TREF IREF VTH CLK EN CMP DRST CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 SQ lacoil_analog
Xseq CLK EN CMP CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 DRST READY NOOSC VDDD VSS lacoil_seq

* Counter flop, which divides by two
Xdiv SQ FOUT_B EN VSS VSS VDDD VDDD FOUT FOUT_B sky130_fd_sc_hd__dfrbp_1
.ends lacoil
