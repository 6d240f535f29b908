* lacoil wire estimates between blocks

* The macro's top level is not drawn, so its wires between the blocks are estimates. The analog level and
* every bench that wires the blocks itself take them from here.
.subckt lacoil_wires TANK SRC TREF IB_DAC IB_DET IB_SQ IB_CL ENA ENA_B VB_CS VB_CAS PK TH SQ CMP DRST
+ CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 VSS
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
.ends lacoil_wires
