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
     - ``sleep`` at ff_hot; the split-supply crossing is later.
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
     - ``wake`` at ss_cold with hold falling after the floor of 12 cycles; the sequencer bench case with SETTLE = 0 comes with the bench (later, listed).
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
