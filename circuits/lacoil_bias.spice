* lacoil bias and tank reference
.subckt lacoil_bias IREF EN IB_DAC IB_DET IB_SQ IB_CL TREF ENA ENA_B VDDA VDDD VSS
XCORE IREF EN IB_DAC IB_DET IB_SQ IB_CL TREF TREF ENA ENA_B VDDA VDDD VSS lacoil_bias_core
.ends lacoil_bias

* Whole block with the buffer's feedback input as a port
* The stability bench opens the loop between TREF and FB; lacoil_bias ties them together.
.subckt lacoil_bias_core IREF EN IB_DAC IB_DET IB_SQ IB_CL TREF FB ENA ENA_B VDDA VDDD VSS
XSHIFT EN ENA ENA_B VDDA VDDD VSS lacoil_bias_shift

* series switch and pin clamp
* The switch's gate sits two V_GS up, so at high VDDA it also cascodes the pin near one V_GS, the sink's own drain level.
XMSER PCD VSER IREF VSS sky130_fd_pr__nfet_01v8_lvt w=2.1 l=0.15 nf=1 ad=0.609 as=0.609 pd=4.78 ps=4.78 $ five times XMVA, same density
XMPIN IREF ENA_B VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds 10 uA near VSS, L 0.5 for 125 C leakage

* mirror input, self-biased cascode
* Every branch is built from 2 uA units repeated with m, so that ratios hold at every corner.
* The mirror device is long for its output resistance; the cascode is four times wider so that it stays in weak inversion
* and the mirror device keeps 0.2 V or more of V_SD with only 75 mV across XRC.
XMD1 ND PGD VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=5 m=5 $ 10 uA, lvt for 1.6 V headroom
XMD2 PGD PCD ND VDDA sky130_fd_pr__pfet_01v8_lvt w=16 l=2 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 mult=5 m=5 $ cascode unit
XRC PGD PCD VSS sky130_fd_pr__res_high_po w=0.35 l=7.35 $ 7.5 kOhm, cascode gate 75 mV below the mirror gate

* mirror gate filter toward the output branches
* Filter both gate lines, because the reference's flicker reaches the tail and TREF through them and sets
* the phase noise at 10 kHz offset. The cascode gate needs it too: the mirror devices sit near the triode edge,
* so their current follows the cascode's source.
XRF PGD PG VSS lacoil_bias_gate_resistor
XCF PG VDDA lacoil_bias_gate_cap
XRFC PCD PC VSS lacoil_bias_gate_resistor

* filter bypass until the search starts
* The bypass shorts both resistors from EN until its timer runs out, 12 to 15 us later, so that wake-up is
* not slowed. It closes again within a microsecond of EN falling, and the gate lines reach VDDA through it.
XBYPASS PGD PG PCD PC ENA ENA_B VDDA VSS lacoil_bias_bypass

* gate lines off
* PG and PC reach VDDA through the bypass. A pull-up on either would leak across its resistor at 125 C.
XMPG PGD ENA VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ pull-up only, L 0.5 for leakage
XMPC PCD ENA VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ pull-up only, L 0.5 for leakage

* IB_DAC, 40 uA
XMA1 NA PG VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=20 m=20 $ 20 units
XMA2 IB_DAC PC NA VDDA sky130_fd_pr__pfet_01v8_lvt w=16 l=2 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 mult=20 m=20 $ 20 units

* IB_SQ, 10 uA
XMQ1 NQ PG VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=5 m=5 $ 5 units
XMQ2 IB_SQ PC NQ VDDA sky130_fd_pr__pfet_01v8_lvt w=16 l=2 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 mult=5 m=5 $ 5 units

* IB_DET, 2 uA
XME1 NE PG VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1 unit
XME2 IB_DET PC NE VDDA sky130_fd_pr__pfet_01v8_lvt w=16 l=2 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 1 unit

* IB_CL, 2 uA, pulled to VSS in power-down by the clamp
XMCL1 NC PG VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1 unit
XMCL2 IB_CL PC NC VDDA sky130_fd_pr__pfet_01v8_lvt w=16 l=2 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 1 unit

* switch gate, 2 uA through a fifth of XMSER and a diode like the sink's
XMV1 NV PG VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1 unit
XMV2 VSER PC NV VDDA sky130_fd_pr__pfet_01v8_lvt w=16 l=2 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 1 unit
XMVA VSER VSER VS1 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ XMSER at a fifth of the current
XMVB VS1 VS1 VS2 VSS sky130_fd_pr__nfet_01v8 w=10 l=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ wide, so the pin is held just below the level it reaches at 1.6 V
XMVS VS2 ENA VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ switch, small drop at 2 uA
XMVSER VSER ENA_B VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ pull-down only
* Start the loop through the switch, which carries no current until VSER is up.
* The long device adds 0.1 to 0.8 uA to VSER while enabled.
XMST VSER ENA_B VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=20 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak start-up leak

* NMOS bias, 8 uA into a twin of the unit cell's source and switch
* NMOS branches are built from 2 uA units too. The switches of the twin, the cascode bias and the replica cell
* take EN, as the tail's switches take VDDD-level code, so that their drops do not follow VDDA.
XMN1 NN PG VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=4 m=4 $ 4 units
XMN2 VBN PC NN VDDA sky130_fd_pr__pfet_01v8_lvt w=16 l=2 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 mult=4 m=4 $ 4 units
XMTW VBN VBN TWS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=4 m=4 $ unit cell source scaled to 2 uA, about 0.15 V overdrive
XMTS TWS EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=4 m=4 $ unit cell switch scaled to 2 uA
XMVBN VBN ENA_B VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ pull-down only

* cascode bias, 4 uA
XMK1 NK PG VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=2 m=2 $ 2 units
XMK2 VBC PC NK VDDA sky130_fd_pr__pfet_01v8_lvt w=16 l=2 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 mult=2 m=2 $ 2 units
XMKD VBC VBC KS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ four times the twin's current density, VBC about 0.19 V above VBN
XMKS KS EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=2 m=2 $ switch, as in the twin
XMVBC VBC ENA_B VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ pull-down only

* TREF replica, 10 uA set by a voltage over res_high_po
* Keep the instance name XMR1, under which the phase-noise bench counts these devices as TREF noise.
XMR1 TR PG PC ENA ENA_B VDDA VSS lacoil_bias_swing
* core device replica, body on source as in its own p-well
XMRC TR TR RS RS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 mult=2 m=2 $ 12 uA/um, the core's density at Q 20
* source swing margin
XRM RS RX VSS sky130_fd_pr__res_high_po w=0.35 l=28 $ about 0.28 V at 10 uA, sets TREF to 1.145 V at tt
* unit-cell headroom replica, sized for 14 uA and fed 10 uA
* The starved cell sits just inside triode, below its compliance edge. A cell fed closer to its own current
* tracks the edge better but turns the twin's mismatch into tens of mV at RX.
XMRK RX VBC RM VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=7 m=7 $ unit cell cascode scaled to 2 uA
XMRI RM VBN RW VSS sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=7 m=7 $ twin unit
XMRS RW EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=7 m=7 $ twin switch unit
XMTR TR ENA_B VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ pull-down only

* OTA, 10 uA tail
XMOT OT VBN OTS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=5 m=5 $ 5 twin units
XMOTS OTS ENA VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=5 m=5 $ 5 switch units
XMIA OA FB OT VSS sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ 8 um2 for about 4 mV offset (1 sigma)
XMIB OB TRF OT VSS sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ pair with XMIA
* loads at the pass device's current density, so that OB rests at OA
XMLA OA OA VDDA VDDA sky130_fd_pr__pfet_01v8 w=17.5 l=0.25 nf=7 ad=5.075 as=5.075 pd=39.06 ps=39.06 $ 5 uA in 5/16 of XMP's width
XMLB OB OA VDDA VDDA sky130_fd_pr__pfet_01v8 w=17.5 l=0.25 nf=7 ad=5.075 as=5.075 pd=39.06 ps=39.06 $ as XMLA
* Hold the OTA gain near 10 and put its pole at about 0.5 MHz.
* Above the loop bandwidth the gate then moves only tens of mV with the 3.35 MHz ripple, so the pass device does not rectify it.
XRL OB OA VSS sky130_fd_pr__res_high_po w=0.35 l=196 $ 200 kOhm, which the mirror halves at OB
XCG OB VDDA sky130_fd_pr__cap_mim_m3_1 w=40 l=40 $ 3.2 pF
XMOA OA ENA VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ pull-up only
XMOB OB ENA VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ pull-up only, turns XMP off

* reference filters, 490 kHz and 320 kHz
* Filter the replica's output and the bleed's gate, because their noise at the tank frequency reaches TREF and sets the phase noise.
XRTF TR TRF VSS sky130_fd_pr__res_high_po w=0.35 l=27 $ 25 kOhm
XMTF VSS TRF VSS VSS sky130_fd_pr__nfet_01v8 w=80 l=20 nf=8 ad=11.6 as=11.6 pd=85.3 ps=85.3 $ 13 pF, inverted at TREF's level
XRBF VBN VBNF VSS sky130_fd_pr__res_high_po w=0.35 l=54 $ 50 kOhm
XMBF VSS VBNF VSS VSS sky130_fd_pr__nfet_01v8 w=60 l=20 nf=6 ad=8.7 as=8.7 pd=64 ps=64 $ 10 pF

* pass device, 16 uA bleed and discharge
* The pass device must still source about 1 mA near TREF at ss, 1.6 V, where only 0.35 V is left across it.
* Wider makes the start-up overshoot at tt and ff, which only the bleed removes. L 0.25 keeps its 125 C leakage low.
XMP TREF OB VDDA VDDA sky130_fd_pr__pfet_01v8 w=56 l=0.25 nf=14 ad=16.24 as=16.24 pd=120.12 ps=120.12 $ 4 um fingers
XMBL TREF VBNF BLS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=8 m=8 $ 8 twin units, sets XMP's gm
XMBLS BLS ENA VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=8 m=8 $ 8 switch units
XMDIS TREF ENA_B VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16 $ empties C_T in about 5 us
XCT TREF VSS lacoil_bias_tcap
.ends lacoil_bias_core

* EN level shifter to VDDA
.subckt lacoil_bias_shift EN ENA ENA_B VDDA VDDD VSS
* invert EN on VDDA
* Run the inverter on VDDA, so that EN low turns the macro off whatever VDDD is. Its pull-up is a
* high-Vt PMOS, because EN high is only VDDD, up to 0.4 V below VDDA, and a standard PMOS would stay half on.
XMDP END EN VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as the comparator's CLK pull-up, one gate load
XMDN END EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.25 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ L 0.25 for 125 C leakage

* cross-coupled latch on VDDA
* Keep the PMOS long and the NMOS wide, so that a 1.6 V EN still flips the latch against a 2.0 V VDDA.
XMSN1 LSB EN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ strong pull-down
XMSN2 LS END VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ strong pull-down
XMSP1 LSB LS VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak pull-up
XMSP2 LS LSB VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak pull-up

* buffer ENA_B and ENA
XMB1P ENA_B LS VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.25 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives ENA_B loads, L 0.25 for leakage
XMB1N ENA_B LS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives ENA_B loads
XMB2P ENA ENA_B VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=0.25 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16 $ drives every block's ENA, L 0.25 for leakage
XMB2N ENA ENA_B VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives every block's ENA
.ends lacoil_bias_shift

* C_T, 2 nF of inversion MOS capacitance
* 132 fingers of 100 x 20 um give 2.0 nF at 1.05 to 1.25 V, about 0.26 mm2.
.subckt lacoil_bias_tcap TREF VSS
XMC VSS TREF VSS VSS sky130_fd_pr__nfet_01v8 w=13200 l=20 nf=132 ad=3828 as=3828 pd=26476.56 ps=26476.56
.ends lacoil_bias_tcap

* TREF replica current, a voltage over res_high_po
* The allowance XRM is of the same resistor type, so its drop is this voltage times a ratio of like resistors
* and no longer follows the resistor corner. The voltage is the V_GS of a dense nfet_01v8 less that of a
* sparse nfet_01v8_lvt follower, about 0.18 V, whose threshold difference holds it within a few percent
* over the corners.
.subckt lacoil_bias_swing OUT PG PC ENA ENA_B VDDA VSS
* dense diode, one mirror unit
XMF1 NF PG VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1 unit
XMF2 VA PC NF VDDA sky130_fd_pr__pfet_01v8_lvt w=16 l=2 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 1 unit
XMA VA VA VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 2 uA in half a square, 32 um2 for about 1 mV sigma V_T

* follower over the resistor
XMB PR VA VS VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=4 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 $ 10 uA in 10 squares, 160 um2 for about 0.4 mV sigma V_T
XRS VS VSS VSS sky130_fd_pr__res_high_po w=0.35 l=16.2 $ XRM's width, 10 uA at tt

* PMOS diode and output, cascoded as the mirror
XMPD1 ND PR VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=5 m=5 $ 5 units
XMPD2 PR PC ND VDDA sky130_fd_pr__pfet_01v8_lvt w=16 l=2 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 mult=5 m=5 $ 5 units
XMPO1 NO PR VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=5 m=5 $ 5 units
XMPO2 OUT PC NO VDDA sky130_fd_pr__pfet_01v8_lvt w=16 l=2 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 mult=5 m=5 $ 5 units

* off
XMVA VA ENA_B VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ pull-down only
XMPR PR ENA VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ pull-up only, L 0.5 for leakage
.ends lacoil_bias_swing
* Gate line filter resistor, 12 MOhm of res_high_po in thirty 400 um segments
.subckt lacoil_bias_gate_resistor A B VSS
XR1 A N1 VSS sky130_fd_pr__res_high_po w=0.35 l=400
XR2 N1 N2 VSS sky130_fd_pr__res_high_po w=0.35 l=400
XR3 N2 N3 VSS sky130_fd_pr__res_high_po w=0.35 l=400
XR4 N3 N4 VSS sky130_fd_pr__res_high_po w=0.35 l=400
XR5 N4 N5 VSS sky130_fd_pr__res_high_po w=0.35 l=400
XR6 N5 N6 VSS sky130_fd_pr__res_high_po w=0.35 l=400
XR7 N6 N7 VSS sky130_fd_pr__res_high_po w=0.35 l=400
XR8 N7 N8 VSS sky130_fd_pr__res_high_po w=0.35 l=400
XR9 N8 N9 VSS sky130_fd_pr__res_high_po w=0.35 l=400
XR10 N9 N10 VSS sky130_fd_pr__res_high_po w=0.35 l=400
XR11 N10 N11 VSS sky130_fd_pr__res_high_po w=0.35 l=400
XR12 N11 N12 VSS sky130_fd_pr__res_high_po w=0.35 l=400
XR13 N12 N13 VSS sky130_fd_pr__res_high_po w=0.35 l=400
XR14 N13 N14 VSS sky130_fd_pr__res_high_po w=0.35 l=400
XR15 N14 N15 VSS sky130_fd_pr__res_high_po w=0.35 l=400
XR16 N15 N16 VSS sky130_fd_pr__res_high_po w=0.35 l=400
XR17 N16 N17 VSS sky130_fd_pr__res_high_po w=0.35 l=400
XR18 N17 N18 VSS sky130_fd_pr__res_high_po w=0.35 l=400
XR19 N18 N19 VSS sky130_fd_pr__res_high_po w=0.35 l=400
XR20 N19 N20 VSS sky130_fd_pr__res_high_po w=0.35 l=400
XR21 N20 N21 VSS sky130_fd_pr__res_high_po w=0.35 l=400
XR22 N21 N22 VSS sky130_fd_pr__res_high_po w=0.35 l=400
XR23 N22 N23 VSS sky130_fd_pr__res_high_po w=0.35 l=400
XR24 N23 N24 VSS sky130_fd_pr__res_high_po w=0.35 l=400
XR25 N24 N25 VSS sky130_fd_pr__res_high_po w=0.35 l=400
XR26 N25 N26 VSS sky130_fd_pr__res_high_po w=0.35 l=400
XR27 N26 N27 VSS sky130_fd_pr__res_high_po w=0.35 l=400
XR28 N27 N28 VSS sky130_fd_pr__res_high_po w=0.35 l=400
XR29 N28 N29 VSS sky130_fd_pr__res_high_po w=0.35 l=400
XR30 N29 B VSS sky130_fd_pr__res_high_po w=0.35 l=400
.ends lacoil_bias_gate_resistor

* Mirror gate filter capacitor, 2500 um2 of low-V_T PMOS gate to VDDA
* The gate sits only 0.6 to 0.85 V below VDDA, where the channel is weakly inverted and gives about 10 pF.
.subckt lacoil_bias_gate_cap PG VDDA
XMC VDDA PG VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=125 l=20 nf=25 ad=18.1 as=18.1 pd=131 ps=131
.ends lacoil_bias_gate_cap


* Filter bypass, transmission gates held on by a timer that a quarter unit of the mirror charges
.subckt lacoil_bias_bypass PGD PG PCD PC ENA ENA_B VDDA VSS
* The gate lines sit mid-rail at ss_cold, where either device alone barely turns on: use both, the PMOS with
* its n-well on the mirror's side, so that no body effect raises its threshold. Keep them small and their
* gates slow, because the channel charge left on PG at release relaxes only through the filter, over
* hundreds of microseconds (1.3 mV, 0.6 % of the tail, with 10 um switches and a fast edge at ff_hot).
XMBP PGD HOLD PG PGD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ well on PGD, small for little charge at release
XMBN PGD TIMER_B PG VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lvt, small for little charge at release
XMBPC PCD HOLD PC PCD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XMBP
XMBNC PCD TIMER_B PC VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XMBN

* timer ramp
XMTI TIMER PGD VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ a quarter unit, 0.5 uA
XMC VDDA TIMER VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=70 l=20 nf=14 ad=10.15 as=10.15 pd=77 ps=77 $ 12 pF, inverted while TIMER is below VDDA/2
XMTR TIMER ENA_B VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ reset, L 0.5 for leakage

* kick, a discharged capacitor shared with the gate line at EN
* The kick removes most of the charge that the filter capacitor needs, which the 10 uA reference alone
* would take 0.3 to 0.8 us to remove. It is sized so that PG never falls below its final level at ff_hot.
XMK1 PGD ENA KICKM VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ on from EN
XMK2 KICKM TIMER_B KICK VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ on until the bypass opens
XCK KICK VSS sky130_fd_pr__cap_mim_m3_1 w=60 l=60 $ 7.2 pF
XMKR KICK ENA_B VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ empties the kick in power-down

* two inverters to the switch gates
XMP1 TIMER_B TIMER VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long, for little crowbar current on the slow ramp
XMN1 TIMER_B TIMER VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long, for little crowbar current on the slow ramp
XMP2 HOLD TIMER_B VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=8 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak, for a slow release
XMN2 HOLD TIMER_B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum logic
XCH HOLD VSS sky130_fd_pr__cap_mim_m3_1 w=40 l=40 $ 3.2 pF, with XMP2 a release over a few microseconds
.ends lacoil_bias_bypass
