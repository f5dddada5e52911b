SADIE design review
===================

The plan was reviewed before design work by reviewers who had only the
requirements and the plan. Each finding below is a case they worked through by
hand, with the fix taken into the design and the test or run that covers it. A
second set of cases (S1 to S5) came from a later reading of the plan. Where the
part a finding guards is not built yet, the covering test is listed as later
and the item stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 38 8 26 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - PMOS mirror load on the CTIA's LVT pair at VWES = 1.25 V, ss, 0 °C, 1.7 V puts the pair in triode.
     - high
     - Folded-cascode first stage, pair drains near VDDA.
     - ``ctia_headroom`` at every corner as two own rows (pair VDS − VDSAT at least 100 mV, DC gain at least 80 dB); ``potential`` at E = +0.5 V at every corner.
   * - R2
     - IREF pulled to VSSA in power-down keeps the 1 µA bench source flowing.
     - high
     - Series switch opens IREF in power-down, mirror gates to VSSA; bench source is a kit PMOS cascode on VDDA.
     - ``sleep`` at ff_hot with the source counted in VDDA; ``wake``.
   * - R3
     - CLK buffered on VDDA toggles in sleep and costs about 20 nA at ff, 70 °C.
     - high
     - The sequencer gates ``cmp_clk`` on VDD with the kit's clock-gate cell.
     - ``sleep`` at ff_hot with the sequencer in Icarus and CLK running at 100 kHz with 5 ns edges.
   * - R4
     - VDDA input buffers driven from VDD leak when the rails differ.
     - medium
     - Level shifters with complementary inputs, so no PMOS gate sees the other supply.
     - ``sleep`` at ff_hot and at both split-supply crossings of ``make crossings``.
   * - R5
     - A valid-bit rule of 1 mV on raw E never qualifies at 10 nF, depends on run length and passes a parked CTIA.
     - high
     - Cycle means, 16-cycle running mean within 0.5 mV of the last 32 cycles, final mean within 2 mV of the set potential, fail when no bit qualifies.
     - ``tests/test_settle.py`` on synthetic traces; ``wake``.
   * - R6
     - In integrate mode ``.op`` parks the CTIA at a rail, so the AC margin is meaningless.
     - high
     - Bench-only 10¹² H across Cint, steering parked, ``.op`` checks on V(WE) and the output, margins above 1 Hz.
     - ``control_loop`` and ``ctia_loop`` in hold and integrate modes.
   * - R7
     - Open CE at wake drains the double layer and the charge returns into the count; a WE-pin reference hides it.
     - medium
     - CE and WE driven within 10 µs of ``pd`` release; conversion benches compare with the faradaic current over the counted cycles and print the WE-pin figure beside it.
     - ``system``, ``density`` and ``sequence`` print both references.
   * - R8
     - SETTLE = 0 counts unsettled cycles.
     - medium
     - The sequencer raises SETTLE to its floor.
     - ``wake`` at ss_cold with hold falling after the floor of 13 cycles; the sequencer bench case with SETTLE = 0 comes with the bench (later, listed).
   * - R9
     - A diffusion cell started with its ladder at zero carries 4.8 times the stated current.
     - medium
     - Every ladder node starts at its steady state.
     - Operating point of the cell in every bench; ``wake`` sets the ladder with ``.ic``.
   * - R10
     - A 1 MΩ IREF source moves the reference 10% across corners.
     - low
     - Kit cascode source above 100 MΩ.
     - ``density`` prints the IREF pin voltage and current.
   * - R11
     - CI time of 34 to 48 minutes against 30.
     - medium
     - Settled starts, short fault targets, CPU table kept with measured times.
     - ``.ci/run`` prints each bench's wall time and the total.
   * - R12
     - A trim code chosen from a 200-cycle count is five steps coarse.
     - medium
     - Code chosen from the reference block's DC run and committed with it.
     - ``tests/test_trim.py``; ``density`` at every corner with that code.
   * - R13
     - The offset figure with a nominal 40 pF reads 12% high at ff_hot.
     - low
     - Cint measured in the same run by a known bench current.
     - ``offset`` prints the Cint it used.
   * - S1
     - After a 10 ms sleep at 1 µF, 255 settling cycles leave the double layer 195 pC short, 7% of full scale.
     - medium
     - SETTLE widened to 16 bits; the required wait against sleep time and Cdl goes into the datasheet.
     - ``tests/test_settle_wait.py``; ``sequence`` at 1 µF with that wait (later, listed as ``sequence_1u``).
   * - S2
     - No density row runs where the reference has least headroom.
     - medium
     - ``density`` runs +250 nA at E = +0.5 V and −250 nA at E = −0.5 V; ``system`` at E = +0.5 V.
     - ``density`` and ``system``.
   * - S3
     - A wake that leaves E 0.1 mV off at 1 µF drives 100 nA of recharge through RΩ while the valid-bit rule passes.
     - medium
     - The wake judge also requires the mean WE-pin current in the last hold cycle within 18 nA of the faradaic current.
     - ``tests/test_settle.py``; ``wake``.
   * - S4
     - WE floats until the CTIA drives it, so the open-cell charge at wake is 35 pC, not 5 pC.
     - medium
     - WE as well as CE driven within 10 µs of ``pd`` release, with the CTIA output stage brought up without a glitch.
     - ``wake`` at 1 µF at every corner, whose judge also checks the end-of-hold current; ``system`` at 1 µF with the SETTLE of 118 that the datasheet gives for its cell and sleep.
   * - S5
     - START read as a level restarts a conversion while a host holds it until READY.
     - medium
     - A synchronised rising edge of START begins one conversion, only from sleep; START must stay high for two CLK periods; READY clears when it is accepted.
     - ``seq_reset`` holds START for three clocks; ``sequence`` runs two requests; the sequencer bench case comes with the bench (later, listed).

Review of the first circuit
---------------------------

The first circuit met its rows only as a nominal schematic. A review of its
netlists and runs, with 30 fixed-seed mismatch samples at tt, gave the findings
F1 to F10. The plan's second round (M1 to M5) followed from them.

.. list-table::
   :header-rows: 1
   :widths: 6 38 8 26 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - F1
     - Source and sink differ by 5.5 % (sigma) on a real part, so (source − sink)/2 has a sigma of 17 nA against the 2 nA offset current.
     - high
     - The two PMOS units swap between source and copy once after each use of the source, and the two NMOS units between diode and sink once after each use of the sink.
     - ``reference_offset_current`` (``offset`` on the core alone, 10 samples, 3 sigma); ``offset_current`` at ff_hot on the extracted core.
   * - F2
     - The reference gain spread (5.7 % sigma) exceeds the trim range.
     - high
     - Larger mirror units, and a bench IREF source whose own mismatch is small.
     - ``trim_reach`` on 30 samples, every sample.
   * - F3
     - The CTIA's offset is 5.1 mV and the control amplifier's 1.25 mV (sigma), so E of a real part is about 5 mV off.
     - high
     - In part. The CTIA has a 70/20 µm LVT pair with 48.75/20 µm folding sources and meets its budget. The control amplifier is still the first design: two resized amplifiers met the offset (0.27 and 0.43 mV sigma) but cut the CTIA loop's margin with a cell or made E ring after the wake, so ``potential_offset`` is listed after three recorded attempts (design notes).
     - ``potential_offset`` (whole front end in hold, 30 samples, 3 sigma) with both amplifiers' own offsets printed; ``ctia_offset_sigma``; ``control_amp_offset_sigma``.
   * - F4
     - The sizing script sizes by gm/ID alone and sees no matching.
     - medium
     - ``sizing/mismatch.py`` fits A_VT and A_beta of each device type from a 60-seed sample run into ``sizing/mismatch.toml``, and the sizing modules set areas from the budgets with it.
     - ``tests/test_mismatch.py``; ``tests/test_sizes.py`` keeps the netlists equal to the script.
   * - F5
     - The CTIA's class-A output cuts off while it pulls a displaced floating cell back.
     - high
     - In part. The CTIA has a floating class-AB output stage (35/0.5 µm output devices at 1.4 µA) with two Miller capacitors, each through an LVT device in triode as nulling resistor, and its class-AB stack on its own small reference, so the output no longer cuts off. A displaced cell now gives a valid bit at 130 µs at every corner with 10 nF and at ss_cold and ff_hot with 1 µF. At tt with 1 µF the end of hold still carries 21.3 nA of recharge against 18 nA, and the plain 1 µF wake 28.6 nA at ss_cold (both listed after three recorded attempts).
     - ``wake_time_displaced_cell`` and ``wake_time`` at 10 nF and 1 µF, every corner.
   * - F6
     - No bench measures how far the integrator output moves from the comparator threshold.
     - medium
     - The peak of V(integ) − V(VWES) over the counted cycles is printed by ``potential``.
     - ``integrator_swing`` (own row, at most 0.3 V) at ±500 nA, every corner.
   * - F7
     - CI ran 74 minutes and 475 CPU-minutes on a slower machine, and ``sequence`` missed the 30 minutes that ``signoff`` allows a run.
     - high
     - In part. A profile found three quarters of the time in device evaluation and most steps on the clock edges. The trim-bit level shifters are removed, the count benches cap the step at 1 µs, ``density`` runs with ``trtol=20`` (no count moved at any of its nine points, a third fewer time points), and the two-conversion record is split into ``sequence_first`` and ``sequence``, whose cell state is generated by ``make sequence-state``. Charge tolerance and looser relative tolerance moved counts and were rejected. In the whole-macro benches ``trtol=20`` and ``itl4=50`` left every time point where it was, and trapezoidal integration, which took 24 % fewer points, is the method that gave wrong mirror currents, so none was kept. ``system``, ``sequence_first`` and ``sequence`` still run over 10 minutes with every core busy and keep ``minutes = 60`` (listed as ``ci_run_time`` after three recorded attempts).
     - ``.ci/run`` prints each bench's runs, simulated cycles and run times; README table; design notes (Benches).
   * - F8
     - The review table said ``system`` misses its row while the README and datasheet gave it as met.
     - low
     - S4 corrected.
     - This table.
   * - F9
     - ``wake`` starts the double layer at the exact set potential.
     - low
     - ``wake_own_hold`` finds each sample's own offsets in hold and starts its cell there.
     - ``make mismatch-wake`` (1 µF, ss_cold, 5 samples), recorded in the README.
   * - F10
     - ``make conversion`` ran a 1 µF conversion that printed nothing for 21 minutes.
     - low
     - A 10 nF conversion at tt that reports its progress, then the count, the ones density and its error.
     - ``make conversion``.
   * - M1
     - The PMOS source falls into triode at E = +0.5 V, ss, 0 °C, 1.7 V.
     - high
     - The LVT steering switches are the source's cascode with their on-gate at a bias, 1 µm long; the source runs at gm/ID 12.
     - ``source_compliance`` (own row, at most 0.1 %, ss_cold).
   * - M2
     - A sink swap on every clock does nothing at zero input.
     - high
     - Swaps once per use, while the device is in its dump.
     - ``reference_offset_current`` from the transient ``offset`` bench on 10 samples.
   * - M3
     - Budgets at the limits leave no room for gain, ripple and leakage, and 30 samples estimate sigma within 13 %.
     - medium
     - 0.38 mV per amplifier and 0.11 % for source against sink, design aimed at 75 % of each limit.
     - ``potential_offset`` and ``reference_offset_current``.
   * - M4
     - A 3 sigma trim row fails by construction.
     - medium
     - ``trim_reach`` judged on every sample.
     - ``trim_reach`` on 30 samples.
   * - M5
     - With a cell on WE a compensation error hardly shows.
     - medium
     - A WE-open case of the CTIA loop, and the compensation fault aimed there; the layout fault is a connectivity slip that LVS catches.
     - ``ctia_loop_open`` at every corner; faults ``ctia_compensation`` and ``core_layout``.

Review of the drawn core
------------------------

The drawn and extracted core met its binding rows at the three sign-off
corners, but the range crossings found the CTIA's compensation short inside the
specified supply and temperature range, and CI cost more than a 2-core machine
can run within CI's time. The findings D1 to D7 came from a review of the landed
netlists, runs and waveforms, and the plan's third round (L1 to L5) from cases
worked through its changes. This section covers the compensation and CI time,
and the wake bench and the first figures of the wake's budget (D2 in part, L2).
D3, D5 and D6, L3 and L5 are the hold-to-integrate step, the wake's start-ups,
the trim and the potential offset, which stand in ``signoff/pending`` where they
are missed.

.. list-table::
   :header-rows: 1
   :widths: 6 38 8 26 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - D1
     - The CTIA with WE open kept 10.9° at ss, 1.7 V, 70 °C and under 45° at three more crossings, because the triode LVT devices in series with the Miller capacitors follow mobility, threshold and supply. The three sign-off corners showed 50.3°.
     - high
     - Cascoded-Miller compensation: 5.6 pF from the output to the PMOS folding cascode's source and 3.3 pF to the NMOS cascode's source, with no nulling resistor. The alternative, nulling devices biased from a replica of the output stage, kept 5.8° at ff, 1.9 V, 70 °C, because the 0.25 µA cascodes' fold pole sat near the crossover (design notes).
     - ``ctia_loop_open`` with ``at = {temp = [0, 70], vdd = [1.7, 1.9]}`` (50.2° at ff, 1.7 V, 70 °C), own rows ``ctia_loop_range`` with a 1 µF kinetic cell (70.6°) and ``control_loop_range`` with a 10 nF diffusion cell (48.7°) with the same sweep, at every corner (schematic, ``.ci/run`` at cac1019). ``make crossings`` at 60975ea with those sweeps at each of its ten crossings: every loop row holds at every crossing and sweep point (worst 53.4° WE open, 53.9° with a cell, 51.6° for the control loop), except at ss with low resistors, 70 °C and 1.7 V, where the NMOS cascode above the right load runs out of headroom and no margin is written (listed as ``crossings_ctia_headroom``).
   * - D4
     - The swap toggle's master node had no DC path while ``bit`` is low.
     - high
     - Still open. Clocked keepers on the master and slave nodes gave the control loop an operating point in every case, but broke the swap on mismatch samples (``reference_offset_current`` −13.6 nA at 3 sigma) and hid the reference-mirror fault, so they were taken out (design notes). Without them every control-loop case solves with the final CTIA, and the master node still has no DC path while ``bit`` is low.
     - ``control_loop`` at every corner; ``reference_offset_current``; fault ``reference_mirror``.
   * - D7
     - CI took 292 summed run-minutes for 7,704 cycles, which a 2-core machine cannot finish within CI's 120 minutes.
     - high
     - Still open, listed as ``ci_run_time``: 235.8 summed run-minutes in the clean-clone ``.ci/run`` at c722941 and 305.9 at 24a913c with the same decks, on a machine whose per-run times for unchanged decks vary by a quarter between runs with the load (172.9 at a14bfca with KLU, which moved ``density`` counts by up to two and was taken out). Kept: ``xtrtol=20`` in ``system`` and ``sequence_first`` (any XSPICE device lowers ``trtol`` to 1), the 16-cycle ``offset_short`` samples within 0.06 nA of the 100-cycle run, ``hold_offset`` at a 1 µs step, ``potential`` at a 250 ns cap (figures equal), and loop decks that alter the mode and injections in place and read the AC analysis' own operating point (margins equal to 0.01°). Rejected, each because it moved a figure: KLU, device bypass, ``xtrtol=20`` in ``sequence``.
     - The run-time table that ``.ci/run`` prints; design notes (Benches).
   * - D2
     - The binding wake missed at ss_cold with 1 µF and the displaced wake at tt; the bench drained the double layer for 10 µs before release.
     - high
     - In part. The wake benches release 10 ns into the run with the double layer at the set potential, and print when WE and CE first carry half of the cell's current for a microsecond, the wake charge and E in the last hold cycle. See W1 for the row over the cell range. E holds −17 to +8 µV off the set potential in hold at +500 nA against the plan's 5 µV (listed), and the displaced wake is met at every corner.
     - ``wake`` and ``wake_displaced`` at every corner (extracted core); ``make couplings``.
   * - W1
     - Wake at 100 nF and E = 0: up to 341 nA of recharge at the end of hold against 18 nA.
     - high
     - LVT hold switch; CE open until the control amplifier's follower takes over once the CTIA's fold bias has started; start-up that trips near its level. 18 of 18 cases met; −500 nA beyond the row still misses (listed).
     - ``wake`` (18 cases), ``density_from_sleep``.
   * - W2
     - Own-hold wake, ss, 1.9 V, 70 °C, 100 nF, −500 nA: −20.3 nA at SETTLE 19.
     - medium
     - Met: the CTIA's output branch keeps E off the cell current, the fold bias diode's gm is doubled, and SETTLE's floor is 13; −14.2 nA at ss, −12.5 nA at tt.
     - ``wake_recharge_hot``.
   * - W3
     - The datasheet gave SETTLE 12 for 100 nF after a short sleep.
     - low
     - SETTLE 15 from the own hold point, every corner.
     - ``make wake-settle``.
   * - L2
     - The wake bench drained the double layer for 10 µs before release, which the specification does not ask for.
     - medium
     - The release comes 10 ns into the run, from the front end's power-down operating point, with the double layer at the set potential. The start from the part's own hold stays a record (``make mismatch-wake`` at cb237d2: 4 of 5 samples valid at ss_cold with 1 µF, one with 110 nA of recharge).
     - ``wake``, ``wake_displaced``.
   * - L1
     - Cascoded-Miller compensation on 0.25 µA cascodes levels the first stage's gain near 3.5 above 180 kHz, and a pole pair near 3 MHz takes the margin to zero.
     - high
     - Every cascode carries 2.5 µA. The PMOS cascodes (25/2 µm, about 40 µS) and the NMOS cascodes (10/2 µm, about 50 µS) together have about 3.4 times the pair's 26 µS. The folding sources (two 60/20 µm in series) and loads (three 11.15/16 µm in series) are resized for their offset share.
     - The swept loop rows; ``ctia_offset_sigma``.
   * - L4
     - Capacitors on the cascodes' sources lose the release balance of gatep and gaten, the NMOS cascode's source floats in power-down, and a cascode that cuts off while a displaced cell pulls the output lets its source run away.
     - medium
     - Power-down holds both fold nodes at VDDA and both load nodes at VSSA. The capacitors are in the ratio of the two nodes' release moves (about 0.2 and 0.33 V). A start-up holds the PMOS cascode bias low with the fold bias until the output stage is released, so both cascodes conduct when the output first slews a displaced cell.
     - ``wake`` and ``wake_displaced`` at 10 nF and 1 µF, every corner; ``sleep``.
