* SADIE input current noise in hold, .noise estimate at the DC operating point
* The front end is assembled from its block schematics, because the drawn core ties the hold switch
* and the reference pair's parking to one hold pin. Here a static bit steers the source (bit = 1) or
* the sink (bit = 0) into WE, as each does in turn while converting, with the hold switch closed.
* The current into Cint and the hold switch is read through vbranch and hbranch (1 V/A).
* A second pass opens the hold switch as in integrate mode, with the loop benches' bench-only 1e12 H
* inductor across Cint to hold the DC operating point, as a check on the hold estimate.
.include $ROOT/benches/randles.spice
.include $ROOT/benches/iref_source.spice
.include $ROOT/benches/trim_code.spice
.include $ROOT/spice/sadie_ctia_amp.spice
.include $ROOT/spice/sadie_trim.spice
.include $ROOT/spice/sadie_refsw.spice
.param bit=1 hold=1

* supplies
vdda vdda 0 {vdd}
vdd vdd 0 {vdd_dig}
vddb vddb 0 {vdd}

* set voltages through their source impedance, E = 0
vwes_src wes_src 0 1.0
rwes wes_src vwes 1k
cwes vwes 0 1p
vres_src res_src 0 1.0
rres res_src vres 1k
cres vres 0 1p

* reference current and trim code
xiref vdda vddb iref iref_source
vt0 t0 0 {vdd_dig * (floor(trim_code) - 2 * floor(trim_code / 2))}
vt1 t1 0 {vdd_dig * (floor(trim_code / 2) - 2 * floor(trim_code / 4))}
vt2 t2 0 {vdd_dig * (floor(trim_code / 4) - 2 * floor(trim_code / 8))}
vt3 t3 0 {vdd_dig * (floor(trim_code / 8) - 2 * floor(trim_code / 16))}
vt4 t4 0 {vdd_dig * floor(trim_code / 16)}

* awake, clock low
vpd_in pd_in 0 0
vhold_in hold_in 0 {hold * vdd_dig}
vclk_in clk_in 0 0
xlvl vdda 0 vdd 0 pd_in hold_in clk_in cmp_bit cmp_bitb pd pdb hold holdb clk bit_out sadie_lvl

* bias and control amplifier, control loop closed at re
xbias vdda 0 pd pdb ib_ca ib_ctia ib_trim ib_ref sadie_bias
xca vdda 0 vres re ce ib_ca pd pdb ctia_starting sadie_ca

* integrator with Cint and the hold switch behind the branch meter
xamp vdda 0 vwes we out ib_ctia pd pdb ctia_starting sadie_ctia_amp
vbranch we branch 0
hbranch ibranch 0 vbranch 1
xcint01 branch out sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xcint02 branch out sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xcint03 branch out sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xcint04 branch out sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xcint05 branch out sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xcint06 branch out sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xcint07 branch out sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xcint08 branch out sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xcint09 branch out sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xcint10 branch out sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xcint11 branch out sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xcint12 branch out sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xcint13 branch out sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xcint14 branch out sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xcint15 branch out sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xcint16 branch out sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xcint17 branch out sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xcint18 branch out sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xcint19 branch out sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xcint20 branch out sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xhn branch hold out 0 sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xhp branch holdb out vdda sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

* DC path across Cint in integrate mode, outside the branch meter, opened in hold
vclose we close_in 0
lclose close_in close_mid 1e12
rclose close_mid out {hold > 0.5 ? 1e15 : 1m}

* reference pair steered by the static bit, its own hold inputs released
vbit ref_bit 0 {bit * vdd}
vbitb ref_bitb 0 {(1 - bit) * vdd}
xtrim vdda 0 iref t0 t1 t2 t3 t4 itrim ib_trim pd pdb sadie_trim
xref vdda 0 itrim we ref_bit ref_bitb 0 vdda ib_ref pd pdb sadie_refsw

* comparator as the integrator's load
xcmp vdda 0 out vwes clk cmp_bit cmp_bitb pd pdb sadie_cmp

* wire load estimates of the schematic blocks
cwire_we we 0 20f
cwire_out out 0 50f
cwire_bottom out 0 0.6p
cwire_ce ce 0 50f
cwire_re re 0 30f

* cell at E = 0, no faradaic current, input source on the WE pin
vwe we we_cell 0
xcell ce re we_cell randles cdl=100n diffusion=0 icell=0 e=0
iin 0 we dc 0 ac 1

.control
set num_threads=1
option sparse

foreach mode 1 0
  if $mode = 1
    set mode_name = hold
  else
    set mode_name = integrate
  end
  foreach state 1 0
    alterparam hold = $mode
    alterparam bit = $state
    reset

    * check the operating point
    op
    let we_error_mv = 1e3 * (v(we) - v(vwes))
    let out_v = v(out)
    let feed_na = 1e9 * (i(vbranch) + i(vclose))
    let swap_p = v(xref.p)
    let swap_n = v(xref.n)
    echo "$mode_name, bit $state: WE error $&we_error_mv mV, output $&out_v V, feedback $&feed_na nA, swap p $&swap_p V n $&swap_n V"
    echo "we_error_{$mode_name}_bit{$state}_mv = $&we_error_mv"
    echo "feed_{$mode_name}_bit{$state}_na = $&feed_na"

    * spectra of every device at the branch meter
    * The analysis leaves its integrated plot current and the spectra in the plot before it. Every plot
    * is destroyed after each pass, because setplot by name would find the first pass's plots again.
    noise v(ibranch) iin dec 20 1 10meg 1
    let total_pa = 1e12 * onoise_total
    echo "$mode_name, bit $state: branch current noise 1 Hz to 10 MHz $&total_pa pA rms"
    setplot previous
    write noise_{$mode_name}_bit{$state}.raw
    destroy all
  end
end
.endc
.end
