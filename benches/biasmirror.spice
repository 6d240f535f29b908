lacoil_bias mirror ratio at IB_DAC
.include $ROOT/circuits/lacoil_bias.spice

* supplies
VDDA vdda 0 {vdd}
VDDD vddd 0 {vddd}

* reference, an ideal 10 uA sink
IREF iref 0 10u

* enable held high
VEN en 0 {vddd}

* outputs held at the levels that the macro gives them at tt
* The DAC replica, the detector's and the squarer's diodes and the clamp's replica set these levels. Over
* the three corners they move by 0.12 V at most (0.59 to 0.71 V at IB_DAC).
VDAC ib_dac 0 0.66
VDET ib_det 0 0.74
VSQ ib_sq 0 0.88
VCL ib_cl 0 0.91

* TREF loaded as the sensor and the core load it, with no DC path
CEXT tref 0 700p

XDUT iref en ib_dac ib_det ib_sq ib_cl tref ena ena_b vdda vddd 0 lacoil_bias

.control
set num_threads=1
echo "operating point"
op
let ib_dac_ua = 1e6*i(vdac)
let ib_det_ua = 1e6*i(vdet)
let ib_sq_ua = 1e6*i(vsq)
let ib_cl_ua = 1e6*i(vcl)
let mirror_err_pct = 100*(i(vdac)/40u - 1)
echo "ib_dac_ua = $&ib_dac_ua"
echo "ib_det_ua = $&ib_det_ua"
echo "ib_sq_ua = $&ib_sq_ua"
echo "ib_cl_ua = $&ib_cl_ua"
echo "mirror_err_pct = $&mirror_err_pct"
.endc
.end
