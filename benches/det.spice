* lacoil_det trip, droop and recovery bench
.include $ROOT/circuits/lacoil_det.spice
.include $ROOT/circuits/lacoil_cmp.spice

* tank DC level per corner, told apart by the supply
.param trefb = {vdd < 1.7 ? 1.24 : (vdd > 1.9 ? 1.10 : 1.20)}
.param amp = 0.47 ftank = 3.35meg tdrst = 0.3u en = 1

* supplies and enable, the comparator on a supply of its own
* In power-down (en = 0) TREF is discharged, so TANK sits at VSS and VTH at 0.45 V.
Vdda VDDA 0 {vdd}
Vddac VDDAC 0 {vdd}
Vddd VDDD 0 {vddd}
Vena ENA 0 {vdd*en}

* tank through 100 Ohm, threshold through 1 kOhm with 10 pF
Vtank tanks 0 SIN({trefb*en} {amp*en} {ftank})
Rtank tanks TANK 100
Vvth vths 0 {trefb*en+0.45}
Rvth vths VTH 1k
Cvth VTH 0 10p

* reset pulse and bias current from lacoil_bias
Vdrst drsts 0 PWL(0 {vddd} {tdrst} {vddd} {tdrst+2n} {vddd*(1-en)})
Rdrst drsts DRST 100
Vbias VBIAS 0 {vdd}
Iib VBIAS IB_DET {2u*en}

* clock for the comparator
Vclk clks 0 PULSE(0 {vddd} 0.5u 2n 2n 498n 1u)
Rclk clks CLK 100

* device under test, loaded by the comparator and the logic's buffer
Xdut TANK VTH DRST IB_DET PK TH ENA VDDA 0 lacoil_det
Xcmp PK TH CLK CMP ENA VDDAC 0 lacoil_cmp
Xload CMP 0 0 VDDD VDDD cmpbuf sky130_fd_sc_hd__buf_2

.control
set num_threads=1
save v(PK) v(TH) i(Vdda)

* bisect on the amplitude, 10 steps over 0.30 to 0.70 V
let lo = 0.30
let hi = 0.70
let k = 0
while k < 10
  let mid = (lo + hi)/2
  alterparam amp = $&mid
  reset
  tran 1n 6u 0 2n
  meas tran pkavg avg v(PK) from=4u to=6u
  meas tran thavg avg v(TH) from=4u to=6u
  if pkavg > thavg
    let hi = mid
  else
    let lo = mid
  end
  echo "step $&k amplitude $&mid pk-th $&pkavg $&thavg"
  let k = k + 1
end
let trip_v = (lo + hi)/2
echo "trip_v = $&trip_v"

* recovery at 0.47 V against a reference run released long before
* Both runs see the same clock edges at the same tank phase, so their difference holds no kickback.
alterparam amp = 0.47
alterparam tdrst = 0.3u
reset
tran 1n 8u 0 2n

* droop over one tank period between clock edges
let period = 1/3.35e6
let tw = 4.6u
let tw2 = 4.6u + period
meas tran pkmax max v(PK) from=$&tw to=$&tw2
meas tran pkmin min v(PK) from=$&tw to=$&tw2
let droop_mv = (pkmax - pkmin)*1000
echo "droop_mv = $&droop_mv"

* supply current of the detector, enabled
meas tran idd avg i(Vdda) from=3u to=5u
let idet_ua = -idd*1e6
echo "idet_ua = $&idet_ua"

* keep the reference run on a fixed grid
linearize v(PK) v(TH)
set refplot = $curplot

* release DRST at 5 us and keep the last time either node is more than 5 mV off
alterparam tdrst = 5u
reset
tran 1n 8u 0 2n
linearize v(PK) v(TH)
let errpk = abs(v(PK) - {$refplot}.v(PK))
let errth = abs(v(TH) - {$refplot}.v(TH))
let tv = time
let n = length(tv)
let i = 0
let tpk = 5u
let tth = 5u
while i < n
  if tv[i] > 5u
    if errpk[i] > 0.005
      let tpk = tv[i]
    end
    if errth[i] > 0.005
      let tth = tv[i]
    end
  end
  let i = i + 1
end
let recover_us = (tpk - 5u)*1e6
let recover_th_us = (tth - 5u)*1e6
echo "recover_us = $&recover_us"
echo "recover_th_us = $&recover_th_us"

* supply current of the detector, powered down with DRST held
alterparam en = 0
reset
tran 1n 3u 0 2n
meas tran ioff avg i(Vdda) from=2u to=3u
let idet_off_ua = -ioff*1e6
echo "idet_off_ua = $&idet_off_ua"
.endc
.end
