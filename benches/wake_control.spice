* Whole-circuit wake-up run and its records

* The deck sets the longest run with .csparam tstop. The run stops 6 us after READY rises, which leaves
* the last 5 us for the final amplitude and the count.
.control
set wr_singlescale
set wr_vecnames
save v(tank) v(tref) v(vth) v(en) v(vdda) v(vddd) v(fout) v(ready) v(noosc) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) i(vdda) v(xlacoil.xanalog.src) v(xlacoil.sq)

* Run to READY, then on for the final window
stop when v(ready) > 0.8
tran 4n $&tstop 0 4n
let ready_time = time[length(time) - 1]
if ready_time < tstop - 1u
  let stop_time = ready_time + 6u
  delete all
  stop when time > $&stop_time
  resume
end

* Write the records for the post script
* Nothing inside the core is probed, because the extracted core's devices are renumbered and its inner nets
* lose the schematic's names.
wrdata wake.dat v(tank) v(tref) v(vth) v(en) v(vdda) v(vddd) v(fout) v(ready) v(noosc) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) i(vdda) v(xlacoil.xanalog.src) v(xlacoil.sq)
.endc
