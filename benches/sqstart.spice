* lacoil_sq start-up from either rail at the inverter input
.include $ROOT/circuits/lacoil_sq.spice
.param atvdda = 0

* supplies
Vdda VDDA 0 {vdd}
Vddd VDDD 0 {vddd}
Vbias VBIAS 0 {vdd}

* enable and bias current rise together at 0.1 us
Vena enas 0 PWL(0 0 0.1u 0 0.102u {vdd})
Venb enbs 0 PWL(0 {vdd} 0.1u {vdd} 0.102u 0)
Rena enas ENA 1k
Renb enbs ENA_B 1k
Iib VBIAS IB_SQ PWL(0 0 0.1u 0 0.102u 10u)

* core source node at its DC level through 300 Ohm
Vsrc srcs 0 0.45
Rsrc srcs SRC 300

* device under test clocking the counter flop
Xdut SRC IB_SQ SQ ENA ENA_B VDDA 0 lacoil_sq
Xflop SQ QN VDDD 0 0 VDDD VDDD Q QN sky130_fd_sc_hd__dfrbp_1

* inverter input held at the chosen rail for the operating point
.ic v(xdut.IN)={atvdda*vdd}

.control
set num_threads=1
save v(xdut.IN) i(Vdda)
let worst = 0
let j = 0
foreach start 0 1
  alterparam atvdda = $start
  reset
  tran 2n 20u 0 10n
  meas tran vstart find v(xdut.IN) at=0.05u
  echo "run $&j, input starts at $&vstart V"
  meas tran vfinal find v(xdut.IN) at=20u
  meas tran iidle avg i(Vdda) from=15u to=20u
  * keep the last time the input is more than 20 mV off its final value
  let err = abs(v(xdut.IN) - vfinal)
  let tv = time
  let n = length(tv)
  let i = 0
  let tlast = 0.1u
  while i < n
    if err[i] > 0.02
      let tlast = tv[i]
    end
    let i = i + 1
  end
  let settle = (tlast - 0.1u)*1e6
  if j = 0
    echo "settle_from_vss_us = $&settle"
  else
    echo "settle_from_vdda_us = $&settle"
  end
  if settle > worst
    let worst = settle
  end
  let j = j + 1
end
let settle_us = worst
echo "settle_us = $&settle_us"

* idle current with no signal at SRC, from the last run
let isq_idle_ua = -iidle*1e6
echo "isq_idle_ua = $&isq_idle_ua"
.endc
.end
