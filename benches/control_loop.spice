* SADIE control loop gain at the RE pin
.include $ROOT/benches/randles.spice
.include $ROOT/benches/iref_source.spice
.include $ROOT/benches/loop_afe.spice

.param icell_na=0

* supplies
vdda vdda 0 {vdd}
vdd vdd 0 {vdd_dig}

* set voltages through their source impedance, E = 0
vwes_src wes_src 0 1.0
rwes wes_src vwes 1k
cwes vwes 0 1p
vres_src res_src 0 1.0
rres res_src vres 1k
cres vres 0 1p

* reference current from the kit cascode source
vddb vddb 0 {vdd}
xiref vdda vddb iref iref_source

* hold or integrate: the hold input follows VDD, with the gain altered to 0 for integrate
ehold hold_in 0 vdd 0 1

* front end, CTIA loop closed on itself
xafe vdda 0 vdd 0 we re re_sense ce vwes vres iref amp_out amp_out hold_in loop_afe

* Close the CTIA's DC loop across Cint. At 1 Hz the inductor is 10^5 times Cint's impedance,
* so the loop above 1 Hz is unchanged. It is harmless in hold, where the switch shorts Cint.
lbench we amp_out 1e12

* cell between CE, RE and WE
xcell ce re we randles cdl={cdl} diffusion={diffusion} icell={icell_na * 1e-9} e=0

* Tian probe: series source from the cell side (re) to the amplifier input (re_sense), shunt
* current into re_sense. The return ratio is combined from the two runs as in Tian, Visvanathan,
* Hantgan and Kundert, "Striving for small-signal stability" (the two-injection formula).
vprobe re_sense re dc 0 ac 0
iprobe 0 re_sense dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(re) v(re_sense) i(vprobe) v(we) v(vwes) v(amp_out)

* The cell current is a parameter of the cell and needs a reset; the mode and the injections are
* altered in place.
foreach current -500 0 500
  alterparam icell_na = $current
  reset
  * Options set here, since a reset drops those set before it. noopiter skips the direct Newton
  * attempt, which fails on every operating point here before gmin stepping. keepopinfo keeps the AC
  * analysis' own operating point as a plot, which the check reads, so a case solves two operating
  * points, one an injection, and not three. Sparse 1.3 stays: with KLU, true gmin stepping
  * failed here at ff, 1.7 V and 70 C, where it solves with Sparse. rshunt puts 1 pS on every node:
  * without it every stepping method failed at ss, 1.9 V and 0 C, singular at a level shifter's
  * latch node, once the control amplifier gained its follower wake.
  option noopiter keepopinfo rshunt=1e12
  foreach hold 1 0
    if $hold = 1
      set modename = hold
    else
      set modename = integrate
    end
    alter ehold gain = $hold

    * voltage injection, its operating point checked before any margin
    alter vprobe ac = 1
    alter iprobe ac = 0
    ac dec 20 0.1 100meg
    set voltage_plot = $curplot
    setplot previous
    let we_error_mv = 1000 * (v(we) - v(vwes))
    let amp_out_v = v(amp_out)
    echo "op $modename $current nA: we error $&we_error_mv mV, amp_out $&amp_out_v V"
    set op_ok = 0
    if abs(we_error_mv) < 1 & amp_out_v > 0.45 & amp_out_v < 1.55
      set op_ok = 1
    end
    setplot $voltage_plot
    if $op_ok = 1
      let tv = -v(re) / v(re_sense)

      * current injection
      alter vprobe ac = 0
      alter iprobe ac = 1
      ac dec 20 0.1 100meg
      let ti = i(vprobe) / (1 - i(vprobe))

      * combine, positive at DC for negative feedback
      let t = ({$voltage_plot}.tv * ti - 1) / (2 + {$voltage_plot}.tv + ti)
      wrdata loop_{$modename}_{$current}.txt t
    else
      echo "op check failed in $modename at $current nA"
      echo "pm_deg = 0"
    end
    destroy all
  end
end
.endc
.end
