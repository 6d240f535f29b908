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
Xwires TANK SRC TREF IB_DAC IB_DET IB_SQ IB_CL ENA ENA_B VB_CS VB_CAS PK TH SQ CMP DRST CODE0 CODE1 CODE2 CODE3
+ CODE4 CODE5 VSS lacoil_wires
.ends lacoil_analog
