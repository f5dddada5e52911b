* SADIE core: CTIA, integrating capacitor, hold switch, reference pair and trim
.subckt sadie_core vdda vssa we vwes out iref t0 t1 t2 t3 t4 bit bitb hold holdb pd pdb ib_ctia ib_trim ib_ref starting

* integrating amplifier
* starting: high in power-down and while the CTIA's fold bias starts, for the control amplifier's ready
xamp vdda vssa vwes we out ib_ctia pd pdb starting sadie_ctia_amp

* integrating capacitor, 20 units of 2.0 pF
* The top plate sits on we, so the bottom plate's substrate capacitance loads the amplifier output instead.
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

* hold switch across the capacitor, LVT so that it conducts across the whole VWES range at ss_cold
* A standard-threshold pair of 1.5 um measured 42 kohm at VWES = 1.0 V and ss_cold, so Cint kept the
* 0.17 V that the wake left on it for tens of microseconds and the CTIA pushed about 25 pC into the
* double layer while it recovered.
xhn we hold out vssa sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xhp we holdb out vdda sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58

* steered reference pair and its trim mirror
xtrim vdda vssa iref t0 t1 t2 t3 t4 itrim ib_trim pd pdb sadie_trim
xref vdda vssa itrim we bit bitb hold holdb ib_ref pd pdb sadie_refsw
.ends sadie_core
