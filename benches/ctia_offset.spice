* CTIA input offset in hold
* The amplifier as sadie_core holds it while hold is high: Cint shorted by the hold switch, so the
* amplifier buffers VWES onto WE at unity gain, with the core's capacitor array, switch and wire loads.
* Nothing else on WE draws current. The offset is V(WE) - V(VWES), read from a short transient, because
* a failed operating point silently becomes a transient one and could leave the loop unsettled.

.include $ROOT/spice/sadie_ctia_amp.spice

* supplies, bias as sadie_bias delivers it, power-down released
vdda vdda 0 {vdd}
iib vdda ib 250n
vpd pd 0 0
vpdb pdb 0 {vdd}
vhold hold 0 {vdd}
vholdb holdb 0 0

* set voltage through its source impedance
vwes_src wes_src 0 1.0
rwes wes_src vwes 1k
cwes vwes 0 1p

* amplifier
xamp vdda 0 vwes we out ib pd pdb starting sadie_ctia_amp

* integrating capacitor, 20 units as in sadie_core, shorted by the hold switch
xcint01 we out sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xcint02 we out sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xcint03 we out sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xcint04 we out sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xcint05 we out sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xcint06 we out sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xcint07 we out sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xcint08 we out sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xcint09 we out sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xcint10 we out sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xcint11 we out sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xcint12 we out sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xcint13 we out sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xcint14 we out sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xcint15 we out sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xcint16 we out sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xcint17 we out sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xcint18 we out sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xcint19 we out sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xcint20 we out sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xhn we hold out 0 sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xhp we holdb out vdda sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

* wire loads of sadie_core and of the integrator net in sadie_afe
cwire_we we 0 20f
cwire_out out 0 0.6p
cwire_integ out 0 30f

.control
set num_threads=1
save v(we) v(vwes)
tran 0.1u 40u
meas tran we_avg avg v(we) from=30u to=40u
meas tran vwes_avg avg v(vwes) from=30u to=40u
let vos_mv = 1000 * (we_avg - vwes_avg)
echo "vos_mv = $&vos_mv"
.endc
.end
