* SADIE control amplifier offset
.include $ROOT/benches/randles.spice

* supplies and power-down levels
vdda vdda 0 {vdd}
vpd pd 0 0
vpdb pdb 0 {vdd}

* bias current as sadie_bias delivers it
iib vdda ib 250n

* set voltage through its source impedance
vres_src res_src 0 1.0
rres res_src vres 1k
cres vres 0 1p

* cell with no faradaic current, working electrode held at VWES
vwe we 0 1.0
xcell ce re we randles cdl=10n diffusion=0 icell=0 e=0

* amplifier and its pin loads
xca vdda 0 vres re ce ib pd pdb 0 sadie_ca
cwire_re re 0 30f
cwire_ce ce 0 50f

.control
set num_threads=1
save v(re) v(vres)

* Read the offset from a short transient, because a failed operating point
* silently becomes a transient one and could leave the loop unsettled.
tran 0.1u 40u
meas tran re_avg avg v(re) from=30u to=40u
meas tran vres_avg avg v(vres) from=30u to=40u
let vos_mv = 1000 * (re_avg - vres_avg)
echo "vos_mv = $&vos_mv"
.endc
.end
