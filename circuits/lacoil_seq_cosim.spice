* lacoil sequencer simulation view
.subckt lacoil_seq CLK EN CMP CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 DRST READY NOOSC VDDD VSS

* input pins
Cw_clk CLK VSS 10f $ clock buffer input and wire estimate
Cw_en EN VSS 5f $ synchroniser input and wire estimate
Cw_cmp CMP VSS 5f $ input and wire estimate

* Use one threshold at half VDDD, so that a slow edge never passes through an unknown state
Aclk [%vd(CLK VSS)] [clk_d] seq_input
Aen [%vd(EN VSS)] [en_d] seq_input
Acmp [%vd(CMP VSS)] [cmp_d] seq_input
.model seq_input adc_bridge in_low={vddd/2} in_high={vddd/2}

* Icarus build of rtl/lacoil_seq.sv, ports in declaration order, vectors MSB first
Aseq [clk_d en_d cmp_d]
+ [code5_d code4_d code3_d code2_d code1_d code0_d drst_d ready_d noosc_d] seq_logic
.model seq_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/lacoil_seq.vvp"]

* output levels
Acode [code0_d code1_d code2_d code3_d code4_d code5_d]
+ [%vd(code0_a VSS) %vd(code1_a VSS) %vd(code2_a VSS) %vd(code3_a VSS) %vd(code4_a VSS) %vd(code5_a VSS)]
+ seq_output
Actl [drst_d ready_d noosc_d] [%vd(drst_a VSS) %vd(ready_a VSS) %vd(noosc_a VSS)] seq_output
.model seq_output dac_bridge out_low=0 out_high={vddd} out_undef={vddd/2}

* output buffers
Xbuf_code0 code0_a VSS VSS VDDD VDDD CODE0 sky130_fd_sc_hd__buf_2
Xbuf_code1 code1_a VSS VSS VDDD VDDD CODE1 sky130_fd_sc_hd__buf_2
Xbuf_code2 code2_a VSS VSS VDDD VDDD CODE2 sky130_fd_sc_hd__buf_2
Xbuf_code3 code3_a VSS VSS VDDD VDDD CODE3 sky130_fd_sc_hd__buf_2
Xbuf_code4 code4_a VSS VSS VDDD VDDD CODE4 sky130_fd_sc_hd__buf_2
Xbuf_code5 code5_a VSS VSS VDDD VDDD CODE5 sky130_fd_sc_hd__buf_2
Xbuf_drst drst_a VSS VSS VDDD VDDD DRST sky130_fd_sc_hd__buf_2
Xbuf_ready ready_a VSS VSS VDDD VDDD READY sky130_fd_sc_hd__buf_2
Xbuf_noosc noosc_a VSS VSS VDDD VDDD NOOSC sky130_fd_sc_hd__buf_2

.ends
