* lacoil analog level

* Every analog block, wired as in the macro, with the code lines, DRST and CMP as ports
* The macro adds the sequencer and the counter flop. Benches that set the code themselves instantiate
* this level directly.
.subckt lacoil_analog VDDA VDDD VSS TANK TREF IREF VTH CLK EN CMP DRST CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 SQ

* Bias, enable and tank DC level
Xbias IREF EN IB_DAC IB_DET IB_SQ IB_CL TREF ENA ENA_B VDDA VDDD VSS lacoil_bias

* Oscillator and tail
Xdac IB_DAC CODE4 CODE5 ENA VB_CS VB_CAS VDDA VSS lacoil_dac
Xcore TANK SRC TREF VB_CS VB_CAS CODE0 CODE1 CODE2 CODE3 VDDA VSS lacoil_core

* Trough clamp for START
Xclamp TANK SRC TREF IB_CL ENA ENA_B VDDA VSS lacoil_clamp

* Amplitude detection
Xdet TANK VTH DRST IB_DET PK TH ENA VDDA VSS lacoil_det
Xcmp PK TH CLK CMP ENA VDDA VSS lacoil_cmp

* Squarer
Xsq SRC IB_SQ SQ ENA ENA_B VDDA VSS lacoil_sq

* Wire estimates between blocks
Cw_tank TANK VSS 0.5p
Cw_src SRC VSS 0.3p
Cw_tref TREF VSS 0.5p
Cw_ibdac IB_DAC VSS 50f
Cw_ibdet IB_DET VSS 50f
Cw_ibsq IB_SQ VSS 50f
Cw_ibcl IB_CL VSS 50f
Cw_ena ENA VSS 50f
Cw_enab ENA_B VSS 50f
Cw_vbcs VB_CS VSS 0.1p
Cw_vbcas VB_CAS VSS 0.1p
Cw_pk PK VSS 10f
Cw_th TH VSS 10f
Cw_sq SQ VSS 10f
Cw_cmp CMP VSS 10f
Cw_drst DRST VSS 20f
Cw_code0 CODE0 VSS 30f
Cw_code1 CODE1 VSS 30f
Cw_code2 CODE2 VSS 30f
Cw_code3 CODE3 VSS 30f
Cw_code4 CODE4 VSS 20f
Cw_code5 CODE5 VSS 20f
.ends lacoil_analog
