* CTIA loop gain body, shared by ctia_loop (cell on WE) and ctia_loop_open (WE open)
* The including deck puts its load on we (or none), and before this body sets two control
* variables: sweep, the parameter that its three cases step, and cases, their values.
.include $ROOT/benches/iref_source.spice
.include $ROOT/benches/loop_afe.spice
.param vwes=1.0 vres=1.0

* supplies
vdda vdda 0 {vdd}
vdd vdd 0 {vdd_dig}
vddb vddb 0 {vdd}

* set voltages through their source impedance
vwes_src wes_src 0 {vwes}
rwes wes_src vwes 1k
vres_src res_src 0 {vres}
rres res_src vres 1k

* reference current
xiref vdda vddb iref iref_source

* hold input as a static level: follows VDD in hold, gain altered to 0 for integrate
ehold hold_in 0 vdd 0 1

* front end with the control loop closed at re
xafe vdda 0 vdd 0 we re re ce vwes vres iref amp_out cint_out hold_in loop_afe

* Tian probe between the amplifier output and Cint
vprobe cint_out amp_out dc 0 ac 1
iprobe 0 amp_out dc 0 ac 0

* bottom-plate parasitic of Cint, which the MIM model leaves out
cbottom cint_out 0 0.6p

* DC path across Cint in integrate mode
* The 1e12 H inductor closes the CTIA's DC loop without touching it above 1 Hz. In hold, the series
* resistor (altered to 1 mOhm for integrate) opens it, so the hold switch alone carries the cell
* current as it does on the chip.
lclose we close_mid 1e12
rclose close_mid cint_out 1e15

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(we) v(vwes) v(amp_out) v(cint_out) i(vprobe)

* The swept parameter needs a reset; the mode and the injections are altered in place.
foreach case $cases
  alterparam $sweep = $case
  reset
  * Options set here, since a reset drops those set before it. noopiter skips the direct Newton
  * attempt, which fails on every operating point here before gmin stepping. keepopinfo keeps the AC
  * analysis' own operating point as a plot, which the check reads, so a case solves two operating
  * points, one an injection, and not three. Sparse 1.3 stays: with KLU, true gmin stepping
  * failed here at ff, 1.7 V and 70 C, where it solves with Sparse. rshunt puts 1 pS on every node:
  * without it every stepping method failed at ss, 1.9 V and 0 C, singular at a level shifter's
  * latch node, once the control amplifier gained its follower wake.
  option noopiter keepopinfo rshunt=1e12
  foreach mode 1 0
    if $mode = 1
      set mode_name = hold
      alter rclose = 1e15
    else
      set mode_name = integrate
      alter rclose = 1m
    end
    alter ehold gain = $mode

    * inject a voltage in series, its operating point checked before any margin
    * Start at 0.1 Hz. In integrate mode with a cell the loop gain stays close to +90 degrees down to the
    * millihertz range, since the inductor only takes over from Cint below about 25 mHz.
    alter vprobe ac = 1
    alter iprobe ac = 0
    ac dec 20 0.1 100meg
    set voltage_plot = $curplot
    setplot previous
    let we_error_mv = 1e3 * (v(we) - v(vwes))
    let amp_out_v = v(amp_out)
    echo "$mode_name at $sweep $case: WE error $&we_error_mv mV, amplifier output $&amp_out_v V"
    echo "we_error_mv = $&we_error_mv"
    echo "amp_out_v = $&amp_out_v"
    set op_ok = 0
    if abs(we_error_mv) < 1 and amp_out_v > 0.45 and amp_out_v < 1.55
      set op_ok = 1
    end
    setplot $voltage_plot
    if $op_ok = 1
      let amp_side = v(amp_out)
      let cint_side = v(cint_out)

      * inject a current into the amplifier side
      alter vprobe ac = 0
      alter iprobe ac = 1
      ac dec 20 0.1 100meg

      * combine the two runs into the return ratio
      * Voltage and current loop gains Tv and Ti give T = (Tv Ti - 1)/(Tv + Ti + 2), after Tian, Visvanathan,
      * Hantgan and Kundert, Striving for small-signal stability. i(vprobe) flows from cint_out to amp_out.
      let tv = -{$voltage_plot}.amp_side / {$voltage_plot}.cint_side
      let into_load = -i(vprobe)
      let ti = (1 - into_load) / into_load
      let loop_gain = (tv * ti - 1) / (tv + ti + 2)
      let loop_real = real(loop_gain)
      let loop_imag = imag(loop_gain)
      wrdata loop_{$mode_name}_{$case}.txt loop_real loop_imag
    else
      echo "$mode_name at $sweep $case: operating point out of range, no loop gain written"
      echo "pm_deg = 0"
    end
    destroy all
  end
end
.endc
