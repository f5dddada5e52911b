* Bias start-up after a supply ramp and after power-down release

* ramp the supply over 1 ms, then power down from 1.3 ms to 1.4 ms
vsupply vdda 0 pwl(0 0 1m {vdd})
vpd pd 0 pwl(0 0 1.3m 0 1.300005m {vdd} 1.4m {vdd} 1.400005m 0)
vpdb pdb 0 pwl(0 0 1m {vdd} 1.3m {vdd} 1.300005m 0 1.4m 0 1.400005m {vdd})

xbias vdda 0 pd pdb ib_ca ib_ctia ib_trim ib_ref sadie_bias

* load each output with its block's input diode
vm_ca ib_ca load_ca 0
vm_ctia ib_ctia load_ctia 0
vm_trim ib_trim load_trim 0
vm_ref ib_ref load_ref 0
xload_ca load_ca load_ca 0 0 sky130_fd_pr__nfet_01v8 w=0.91 l=4 ad=0.2639 as=0.2639 pd=2.4 ps=2.4
xload_ctia load_ctia load_ctia 0 0 sky130_fd_pr__nfet_01v8 w=0.59 l=4 ad=0.1711 as=0.1711 pd=1.76 ps=1.76
xload_trim1 load_trim load_trim mid_trim 0 sky130_fd_pr__nfet_01v8 w=0.44 l=8 ad=0.1276 as=0.1276 pd=1.46 ps=1.46
xload_trim2 mid_trim load_trim 0 0 sky130_fd_pr__nfet_01v8 w=0.44 l=8 ad=0.1276 as=0.1276 pd=1.46 ps=1.46
xload_ref1 load_ref load_ref mid_ref 0 sky130_fd_pr__nfet_01v8 w=0.44 l=8 ad=0.1276 as=0.1276 pd=1.46 ps=1.46
xload_ref2 mid_ref load_ref 0 0 sky130_fd_pr__nfet_01v8 w=0.44 l=8 ad=0.1276 as=0.1276 pd=1.46 ps=1.46

.control
set num_threads=1
* Use Gear integration, because trapezoidal integration left a 30% error in the
* mirror currents after the power-down edge that never decayed.
option method=gear
save i(vm_ca) i(vm_ctia) i(vm_trim) i(vm_ref) i(vsupply)
tran 20n 1.6m 0 100n

* take settled values at the end of each interval
meas tran ca_ramp find i(vm_ca) at=1.29m
meas tran ctia_ramp find i(vm_ctia) at=1.29m
meas tran trim_ramp find i(vm_trim) at=1.29m
meas tran ref_ramp find i(vm_ref) at=1.29m
meas tran ca_wake find i(vm_ca) at=1.599m
meas tran ctia_wake find i(vm_ctia) at=1.599m
meas tran trim_wake find i(vm_trim) at=1.599m
meas tran ref_wake find i(vm_ref) at=1.599m
meas tran supply_wake find i(vsupply) at=1.599m
meas tran supply_sleep find i(vsupply) at=1.399m

* flag samples more than 5% from the settled value
let out_ramp = (abs(i(vm_ca)/ca_ramp - 1) gt 0.05) + (abs(i(vm_ctia)/ctia_ramp - 1) gt 0.05) + (abs(i(vm_trim)/trim_ramp - 1) gt 0.05) + (abs(i(vm_ref)/ref_ramp - 1) gt 0.05)
let out_wake = (abs(i(vm_ca)/ca_wake - 1) gt 0.05) + (abs(i(vm_ctia)/ctia_wake - 1) gt 0.05) + (abs(i(vm_trim)/trim_wake - 1) gt 0.05) + (abs(i(vm_ref)/ref_wake - 1) gt 0.05)
let late_ramp = time * (out_ramp gt 0) * (time lt 1.29m)
let late_wake = time * (out_wake gt 0) * (time gt 1.4m)

* report times after the supply reaches its final value and after release
let ramp_end = vecmax(late_ramp) - 1m
let ramp_us = 1e6 * ramp_end * (ramp_end gt 0) + 0
let wake_us = 1e6 * (vecmax(late_wake) - 1.4m)
let time_us = ramp_us
if wake_us > ramp_us
  let time_us = wake_us
end
let ramp_from_start_us = 1e6 * vecmax(late_ramp)
let ib_ca_na = 1e9 * ca_wake
let ib_ctia_na = 1e9 * ctia_wake
let ib_trim_na = 1e9 * trim_wake
let ib_ref_na = 1e9 * ref_wake
let supply_ua = -1e6 * supply_wake
let sleep_na = -1e9 * supply_sleep
echo "ramp_us = $&ramp_us"
echo "ramp_from_start_us = $&ramp_from_start_us"
echo "wake_us = $&wake_us"
echo "time_us = $&time_us"
echo "ib_ca_na = $&ib_ca_na"
echo "ib_ctia_na = $&ib_ctia_na"
echo "ib_trim_na = $&ib_trim_na"
echo "ib_ref_na = $&ib_ref_na"
echo "supply_ua = $&supply_ua"
echo "sleep_na = $&sleep_na"
.endc
.end
