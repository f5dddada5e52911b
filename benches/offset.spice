* Offset current of the core at zero input

* The known current starts after the offset window closes at 1030 us, or it adds 0.05 nA to the offset.
.param known_on=1035u known_off=1255u
.include $ROOT/benches/offset_body.spice

.control
set num_threads=1
* Use Gear integration, because trapezoidal integration drifts on the charge of
* the kit's MOS models by far more than the 0.1 nA resolution needed here.
option method=gear
save v(out) v(we)
tran 10n 1260u 0 20n

* sample the integrator at the end of a sink cycle
let vint = v(out) - v(we)
meas tran v_start find vint at=30u
meas tran v_end find vint at=1030u
meas tran v_known_start find vint at=1050u
meas tran v_known_end find vint at=1250u

* scale Cint from the known 10 nA and the drift to a current
let slope_offset = (v_end - v_start) / 1000u
let slope_known = (v_known_end - v_known_start) / 200u
let cint = 10n / (slope_offset - slope_known)
let offset = -cint * slope_offset
let cint_pf = 1e12 * cint
let current_signed_na = 1e9 * offset
let current_na = abs(current_signed_na)
echo "cint_pf = $&cint_pf"
echo "current_signed_na = $&current_signed_na"
echo "current_na = $&current_na"
.endc
.end
