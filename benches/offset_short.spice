* Offset current of the core at zero input, short window

* The reference pair swaps its source and sink units after each use, so both return to their
* first units every 40 us (two bit periods). Each window below spans whole swap periods.
.param known_on=195u known_off=295u
.include $ROOT/benches/offset_body.spice

.control
set num_threads=1
* Use Gear integration, because trapezoidal integration drifts on the charge of
* the kit's MOS models by far more than the 0.1 nA resolution needed here.
option method=gear
save v(out) v(we)
tran 10n 300u 0 100n

* sample the integrator at the end of a sink cycle
let vint = v(out) - v(we)
meas tran v_start find vint at=30u
meas tran v_end find vint at=190u
meas tran v_known_start find vint at=210u
meas tran v_known_end find vint at=290u

* scale Cint from the known 10 nA and the drift to a current
let slope_offset = (v_end - v_start) / 160u
let slope_known = (v_known_end - v_known_start) / 80u
let cint = 10n / (slope_offset - slope_known)
let offset = -cint * slope_offset
let cint_pf = 1e12 * cint
let current_signed_na = 1e9 * offset
echo "cint_pf = $&cint_pf"
echo "current_signed_na = $&current_signed_na"
.endc
.end
