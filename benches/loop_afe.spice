* SADIE front end opened for loop analysis
* Assembled from the same blocks as sadie_afe and sadie_core, with two loops brought out:
* re (cell) to re_sense (control amplifier input), and amp_out (CTIA) to cint_out (Cint and hold switch).
* The reference pair is parked in its dumps. The core's blocks come from their schematics,
* because the drawn core has no place to break the CTIA loop.
.include $ROOT/spice/sadie_ctia_amp.spice
.include $ROOT/spice/sadie_trim.spice
.include $ROOT/spice/sadie_refsw.spice
.subckt loop_afe vdda vssa vdd vss we re re_sense ce vwes vres iref amp_out cint_out hold_in

* input level shifters, trim at mid code
xlvl vdda vssa vdd vss vss hold_in vss bit bitb pd pdb hold holdb clk bit_out sadie_lvl

* bias and control amplifier
xbias vdda vssa pd pdb ib_ca ib_ctia ib_trim ib_ref sadie_bias
* The control amplifier's wait input sits at VSSA, where the CTIA's kickn (ctia_starting) holds it in
* operation, so that the operating point does not rest on the CTIA's start-up comparator.
xca vdda vssa vres re_sense ce ib_ca pd pdb vssa sadie_ca

* integrator with its capacitor and hold switch on the probe's far side
xamp vdda vssa vwes we amp_out ib_ctia pd pdb ctia_starting sadie_ctia_amp
xcint01 we cint_out sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xcint02 we cint_out sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xcint03 we cint_out sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xcint04 we cint_out sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xcint05 we cint_out sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xcint06 we cint_out sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xcint07 we cint_out sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xcint08 we cint_out sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xcint09 we cint_out sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xcint10 we cint_out sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xcint11 we cint_out sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xcint12 we cint_out sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xcint13 we cint_out sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xcint14 we cint_out sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xcint15 we cint_out sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xcint16 we cint_out sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xcint17 we cint_out sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xcint18 we cint_out sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xcint19 we cint_out sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xcint20 we cint_out sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xhn we hold cint_out vssa sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xhp we holdb cint_out vdda sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

* reference pair parked in its dumps
xtrim vdda vssa iref vss vss vss vss vdd itrim ib_trim pd pdb sadie_trim
xref vdda vssa itrim we bit bitb vdda vssa ib_ref pd pdb sadie_refsw

* comparator as the integrator's load, clock held low
xcmp vdda vssa amp_out vwes clk bit bitb pd pdb sadie_cmp

* wire load estimates of the schematic blocks
cwire_we we vssa 20f
cwire_out amp_out vssa 50f
cwire_cint cint_out vssa 0.6p
cwire_ce ce vssa 50f
cwire_re re_sense vssa 30f
.ends loop_afe
