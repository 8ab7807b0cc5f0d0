Design review
=============

The architecture was reviewed against the specification before any design work, and a second reading of the plan added three cases on the logic's sequences. Each finding is kept here with the case that shows it, its severity, the fix and the test or run that covers it. A finding whose test does not exist yet, or has not been run, says so.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - In DC stress the reference header's VDD switch had its n-well on a virtual rail held at 0 V, so its p+ source sat 1.2 V forward. Off mode did the same to both rings.
     - critical
     - Both header PMOS wells sit on VHI = max(VDD, VSTR), from a cross-coupled hv PMOS selector inside each header cell.
     - Header bench, row ``header_forward`` (largest forward bias 46 to 57 mV over the three corners, CI rehearsal); standby bench, row ``standby_dc`` and its ``i_off_na`` figure. The hv selector of the plan failed this case (243 mV at tt, by hand), so the selector uses lv PMOS.
   * - DR2
     - At fast_hot the stress rail (1.2 V) is below VDD (1.32 V). Level shifters that swing only to VSTR leave the VDD switch half on in stress, and the VSTR switch drains above their wells in measure mode.
     - major
     - Level shifters run on VHI, and the reference header's stress switch has its gate tied to VHI.
     - Beat bench, row ``vstr_measure`` (0.48 uA at tt and 0.21 uA at fast_hot; no value at slow_cold, pending); header bench at every corner and the level-shifter bench at both crossings, by hand.
   * - DR3
     - Entering measure mode from DC stress, the vote starts low while PC is already high, so the first DETECT comes at cycle 3 and the first stored N reads 22 to 26.
     - major
     - 32 CLK_REF cycles of blanking, the vote loaded from its first five samples, arming only on a low cleaned beat, and DETECT and the N register gated by the synchronised MEAS.
     - Beat bench (entered from DC stress), row ``beat_tt`` met, ``beat_corners`` pending for its slow_cold run; the Icarus testbench enters measure mode at 16 start phases.
   * - DR4
     - A pair trimmed to N = 36 with a mismatch residue can reach N0 above 49 at a corner, so the rings cross before 2 % of drift and the folded beat reads as a smaller drift.
     - major
     - A second comparator on a quarter-period tap gives the sign of the beat, the logic raises N_REV, and the counter has 12 bits.
     - Not built yet. Comparator Q is in the core, but the sign logic and N_REV are on the pending list.
   * - DR5
     - The synthesised logic draws 25 to 40 nA in stress, which d_cosim leaves out, and a comparator latch with both inputs high can sit at its metastable point in stress.
     - major
     - The standby bench holds the logic as kit standard-cell transistors, and the comparator latch is held reset while MEAS_ACT is low.
     - Standby bench with the synthesised logic in transistors, row ``standby_dc`` (51.4 nA, CI rehearsal); comparator bench figure ``i_reset_na``. The logic alone draws 39.3 nA, over its 30 nA share.
   * - DR6
     - At 250 MHz two rings draw 0.43 mA and the logic adds 0.1 to 0.2 mA.
     - major
     - Rings at 100 to 150 MHz at tt, within 0.35 mA, with 0.2 mA kept for the logic.
     - Row ``measure_current`` (0.32 mA at tt, CI rehearsal). The logic's own power from the flow's report is not run yet.
   * - DR7
     - A single reading is the floor or ceiling of the ratio, up to 0.095 pp off against the 0.1 pp drift row.
     - major
     - N and N0 are each the mean of eight consecutive readings, with the exact inverse form. The logic sums eight readings on chip.
     - Icarus testbench case for the sum of eight. Row ``model_drift`` is not built yet.
   * - DR8
     - N_true = 32.1 reads 33 one beat in ten, and f_S/f_R from single periods adds up to 0.4 count.
     - major
     - n_gap compares the mean of the readings with N_ideal counted over exactly the same span of ring edges.
     - Row ``beat_tt``; unit tests of ``berga.measure`` with a known frequency pair in both orders.
   * - DR9
     - The kit's 2 nm sigma of L gives a 0.4 % pair floor at L = 0.13 um, and 0.65 to 0.88 % over corners.
     - major
     - Ring devices at L = 0.26 um, pair sigma at most 0.7 %, 0.20 to 0.35 % per LSB.
     - Row ``trim_mismatch``, 10 samples trimmed to 31 to 33 (CI rehearsal). The recorded 100-sample run is not made yet.
   * - DR10
     - About 30 beat runs, 11 trim searches and the fault reruns came to about 200 CPU-minutes, not 115.
     - major
     - A budget per reference cycle, one reading in trim and drift, and the first run's CPU time recorded.
     - CPU time of the beat run in the design notes: about 11 CPU-minutes at tt, well over the planned 3, and on the pending list.

Cases of the second reading
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - MEAS falls, the decoder stops ring R and CLK_REF stops before the synchroniser passes the 0. The synchronised MEAS stays 1, so the next measurement sees no entry and resumes a stale count.
     - major
     - MEAS_ACT holds ring R, its header and the logic clock until the synchronised MEAS is low and the sequence state is cleared. Only then do the headers switch.
     - Icarus testbench, two and three measurements in a row and exit at every phase of the sequence.
   * - R2
     - A stopped beat (ring S failed, or aged past s = 1/(N0 + 1)) never arms or never makes an edge, so the old N stays valid and N_OVF never rises.
     - major
     - N_VALID, N_OVF and N_DONE clear on each entry. After blanking, 4095 cycles with no rising beat edge store N = 4095 with N_OVF and N_VALID.
     - Icarus testbench cases with PC_I stuck high and stuck low.
   * - R3
     - The controller's clock is unrelated to CLK_REF, so a sample of N during an update can mix two readings, and nothing marks eight consecutive readings.
     - major
     - The logic sums the first eight readings after entry into N_SUM, stores it once, raises N_DONE and holds both until the next entry.
     - Icarus testbench case for the sum of eight.

Changes after the first cut
---------------------------

The review of the first cut (FC1 to FC12 below) changes the architecture in the following ways. This section was written before the changes were built, and was given with the specification to a reviewer who had no part in it.

Well rail
   The header PMOS wells, the level shifters and the stress switch gates sit on VSTR itself. The cross-coupled selector and its two 8 pF VHI plates are removed. The specification's ranges keep VDD - VSTR at or below 0.12 V (VDD 1.08 to 1.32 V, VSTR 1.2 to 1.5 V), so no junction is more than 0.12 V forward, under the 0.15 V of the header_forward row. VSTR must be powered no later than VDD, which the datasheet states as a supply condition. VHI no longer has a dead band or a slow refill, so it cannot droop over mode changes.

Reference header
   The reference header keeps the stress switch for an identical load on VVDD_R, but its source is tied to VVDD_R and its gate to VSTR, so it never holds a voltage. The header cell gets a separate well port (NW) for this.

Ring enable and outputs
   Each ring's EN comes from a level shifter whose output inverter (hv devices) runs on that ring's own VVDD, so EN high is exactly VVDD and no other rail is in the ring's path. A second shifter of the same kind makes OEN from MEAS_ACT (changed after review, see CR3). The ring's three tap stages become NAND2 gates of the ring node and OEN, so OUT, OUTB, OUTQ and OUTQB sit at 0 V outside measure mode and the comparators' lv inputs never see VSTR. OUTQB is made inside the ring as OUTB is, replacing the core's quadrature inverter.

Header sensing
   The logic senses the header gates (STRB_S, NOMB_S, ZERO_S, NOMB_R, ZERO_R) through hv-input inverters on VDD (berga_sense), each followed by a kit inverter, so no lv gate outside ring S holds VSTR.

Level shifter
   The lv pull-up assists are removed, because VSTR is now a stiff rail and they held up to 1.5 V across an lv gate in stress. The output stage's supply is a port, VSTR for header gates and VVDD for ring enables.

Decoupling
   VVDD carries one plate sized from the ring's own charge per edge rather than 16 pF, to cut the inrush when a header turns on.

Start-up
   Every macro run (beat, trim, drift, standby) starts from 0 V on every node (uic) and ramps VSTR and VDD together, so no operating point of the bistable nodes is needed at any corner. The logic is reset by its pulse on RST_N as before.

Logic
   Blanking after entry is 8 CLK_REF cycles instead of 32 (start-up takes about 17 ns, 2 to 3 reference cycles), which shortens every run and the time from MEAS to the first N.

Measure current
   The beat bench adds to the analog supply current the VDD current of the synthesised logic as kit-cell transistors, from a short deck run by its post script at the run's own reference and beat frequencies.

Findings of the review of the first cut
---------------------------------------

The first cut, built as planned, was read against the specification: the netlists for circuit faults at corners, crossings and mode changes, the benches for figures that could pass without the circuit doing its job, and the waveforms of a CI rehearsal. Runs marked "by hand" were made with ``signoff sim`` at one corner, outside CI.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - FC1
     - The whole macro had no operating point at slow_cold, so the beat, trim and drift runs gave no value there.
     - critical
     - Every macro run ramps VSTR and VDD from 0 V with every node at 0 V (``uic``). The well rail no longer refills slowly (FC2), so the power-up settles within the stress interval.
     - Rows ``beat_corners``, ``startup``, ``n_corners``, ``vstr_measure`` and ``drift_tracking`` at all three corners. By hand: beat at slow_cold N = 31, n_gap 0.17.
   * - FC2
     - With VDD = VSTR the well selector had no drive, so VHI drooped over mode changes.
     - major
     - The wells sit on VSTR, and the selector and its plates are removed. The specification's ranges keep VDD - VSTR at or below 0.12 V.
     - Header bench, 20 mode changes in every order the logic allows, rows ``header_forward`` and ``header_forward_crossings`` (worst 142.8 mV at VDD 1.32 V, VSTR 1.2 V, -40 C, by hand).
   * - FC3
     - The ring enables swung to VHI, so N moved by 0.79 count between VSTR 1.2 V and 1.5 V.
     - major
     - Each ring's EN and OEN come from a shifter whose output stage runs on that ring's own VVDD.
     - Entry bench, row ``entry_spread``, each measurement read over one whole beat (measurements entered from off, from AC stress, and from DC stress at the other stress rail agree within 0.024 count at tt and 0.042 at slow_cold, by hand).
   * - FC4
     - lv gates held VSTR in stress: the header sense buffers, the quadrature inverter and comparator I's input.
     - major
     - hv sense inverters on VDD, OUTQB made inside the ring, ring outputs gated to 0 V by OEN outside measure mode, and bank S held on outside measure mode (see the design notes).
     - Oxide bench, row ``lv_gate_stress``, which checks every lv device outside ring S of the flattened macro in settled DC and AC stress.
   * - FC5
     - Header R's stress switch held VSTR across it in stress.
     - minor
     - Its source is tied to VVDD_R and its gate to VSTR.
     - Standby bench, rows ``standby_dc`` and ``standby_hot``.
   * - FC6
     - A comparator that never decides met the decision row.
     - major
     - Undecided cycles and cycles of the wrong polarity are counted, and a run in which no cycle decides fails.
     - Rows ``comparator_undecided`` and ``comparator_polarity`` (0 and 0 at every corner, by hand); tests of ``berga.pcomp``.
   * - FC7
     - The measure current left out the logic.
     - major
     - The beat bench adds the VDD current of the synthesised logic as kit-cell transistors, clocked at the run's own reference and beat frequencies, at the typical corner where the row is judged.
     - Row ``measure_current`` (0.20 mA of logic at tt, by hand).
   * - FC8
     - The drift shift was not held near 0.5 %, and was taken from a copy of ring S.
     - major
     - The shift is counted on the macro's own ring S over the span of each reading, and a project row holds it.
     - Rows ``drift_tracking`` and ``drift_shift``.
   * - FC9
     - The delay bench aliased a delay of 1.3 T_ref to 0.3 T_ref.
     - minor
     - IN and CLK edges are paired one to one, and their counts must agree.
     - Row ``delay_window``; tests of ``berga.delay``.
   * - FC10
     - Sizing comments did not match their numbers, and stacked devices gave the inner node the outer diffusion's area.
     - minor
     - Comments and junction areas corrected in the ring, comparator, delay chain and shifter.
     - Reading of the netlists.
   * - FC11
     - CPU and CI time were over budget.
     - major
     - 8 cycles of blanking, a 50 ps step cap in place of 20 ps, the logic-current deck at the typical corner only, and the core's and the schematic's sign-off runs beside the trim rebuild. On the extracted core: a 10 ns step cap in the standby deck, reltol = 1e-3 in the header bench, and no second whole-beat reading in the trim where the first lies within half a step of N = 32.
     - The CI time that ``.ci/run`` prints, and the CPU time of each bench in the design notes.
   * - FC12
     - Entering measure and stress drew 4 to 6 mA peaks.
     - minor
     - VVDD carries one 2 pF plate in place of 16 pF. The beat bench prints the peaks.
     - Beat bench figures ``i_vdd_peak_ma`` and ``i_vstr_peak_ma``.

Findings of the review of the changes
-------------------------------------

The changes above were given, with the specification, to a reviewer who had no part in them.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - CR1
     - With VSTR up and VDD absent, the shifters' latches float, and at ff and 125 C the stress switch and the clamp were both on, 0.86 mA from VSTR.
     - major
     - A VDD-absent detector on VSTR (berga_vddlow) clears every shifter to its off state, and the clamps take the inverted request so that their off state clamps VVDD. The datasheet's supply condition is VSTR at or above VDD - 0.12 V at all times, ramps included.
     - Power-up bench, row ``vstr_without_vdd`` (0.033 uA at fast_hot, by hand).
   * - CR2
     - Header gates on VSTR bring back DR2 at VDD 1.32 V, VSTR 1.2 V: the switches' off gates sit only 0.12 V above their sources.
     - minor
     - Accepted. The measure-mode VSTR current stays under its row (0.47 uA at fast_hot, by hand). Standby at that crossing is not a row of the specification.
     - Row ``vstr_measure`` at fast_hot.
   * - CR3
     - OEN from MEAS_ACT opens ring S's outputs while its VVDD still holds VSTR.
     - minor
     - The logic opens the ring outputs (RING_OEN) only once both VDD switches are sensed on.
     - Icarus testbench check on RING_OEN; oxide bench.
   * - CR4
     - The logic-current deck had no defined start and no corner models.
     - major
     - It starts from 0 V with its reset pulse and takes the corner's model lines from the sign-off run's own deck.
     - Row ``measure_current``.
   * - CR5
     - Shorter blanking alone does not bring a beat run within its CPU budget.
     - minor
     - Not closed. The step cap and the restricted logic deck help; the CPU of each bench is recorded.
     - Design notes, CPU table.
   * - CR6
     - Stale instances of the header and shifter could connect silently with the new port lists.
     - minor
     - Every instance was rewritten; the shifter's port count changed, so a stale instance fails to parse.
     - Header, shifter and drift benches.

Changes on the extracted core
-----------------------------

With the core drawn and extracted, the macro's sign-off configuration takes berga_core from its layout, and the following changes were made to meet the specification on it. This section was given with the specification to a reviewer who had no part in the changes.

Ring and bank sizing
   Extraction added about 10 fF to every ring node and about 45 fF to each tap, and an off bit keeps about a quarter of its units' capacitance through its bottom-plate wiring, so one minimum unit moved 1/N by only 0.147 % and N = 32 needed code 25. The ring stages are now 0.65/1.3 um at L = 0.26 um and the node MIM 3.1 um square, so the extracted step is 0.249 % per LSB. The ring pair bench put N = 32 at code 13 at tt before the shields were drawn, and the production trim on the shielded core chose code 14, the code committed until the 40 fF core. The MIM is now under a third of a node's load, where it was about half, so the step moves from 0.224 % at fast_hot to 0.284 % at slow_cold. Each column of four bank units has its own bottom plate and switch.

Two typical codes
   The schematic has none of the drawn wiring, so its step is 0.409 % per LSB and its ring runs at 190 MHz. The production trim code is searched on the extracted core (code 14, ``make trim``), and the schematic's own rows hold the schematic's own typical code (code 7 at first, and code 17 once the schematic carried its estimated wire loads, ``make trim-schematic``), each rebuilt in CI. The specification's n_corners row on the schematic is a row of the project's own schematic configuration.

Block benches inside the core
   The ring, comparator, delay-chain and header benches instantiate the extracted berga_core. The comparator bench clocks both comparators from ring R through a kit buffer with bank R at its largest code, so ring S's edges slip fastest through every phase of CLK and most changes of Q fall on a clear edge. The comparators were redrawn with local tracks and a stronger clock path.

Bank S hold level
   HOLD_S comes from a source follower, a threshold below VDD, in place of a kit inverter. Bank S's plates dip about 12 mV below ground on each ring S edge in AC stress, so a gate at VDD saw more than 1.32 V.

Rings pulling
   The interleaved rings coupled by 24 fF, about 1 % of a node for each pair of same-stage nodes. With both rings running, ring S's frequency moved by 0.35 % within a beat, and the trim search's short windows read 1/N off by up to 2.9 LSB. Grounded shields between the rings' columns cut the coupling, and the trim steps its searched code on whole-beat readings.

Findings of the review of the changes on the extracted core
-----------------------------------------------------------

The changes above were given, with the specification, to a reviewer who had no part in them, after the ring sizing, the two typical codes, the in-core benches and the HOLD_S follower were built and before the shields were drawn. The reviewer read the netlists, benches and run logs and ran no simulation.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - XR1
     - The extracted netlist still held 24.3 fF between ring S and ring R nets, and f_stress moved by 0.35 % over the trim search with ring S unchanged.
     - major
     - VSS Metal4 and TopMetal1 strips between the columns and separate feedback rows bring the coupling to 13.4 fF. The lock range near the top of the N range is not measured (``core_ring_pulling`` in the pending list).
     - Extracted netlist; core against pair bench at tt (N within 0.5 %).
   * - XR2
     - The production trim chose code 12 at a read N of 31.6 where a whole beat gives 35.5, so n_trimmed passed by chance.
     - major
     - After the search the trim steps the code by one while a whole-beat reading lies nearer N = 32.
     - Rows ``n_trimmed`` and ``trim_mismatch``; tests of ``berga.trim.refine``.
   * - XR3
     - The trim_mismatch window of 28 to 36 passes most searches that land one code off.
     - major
     - Not closed. Listed as ``trim_search_window``.
     - None yet.
   * - XR4
     - The core's schematic carries no estimated wire loads, which the specification asks for, and reads N = 15.5 at code 15.
     - major
     - The schematic core carries estimated wire loads from the extracted wiring, placed on its internal nets by instance path in the schematic ring pair bench and in the schematic trim, and the schematic configuration holds the schematic's own typical code (17).
     - Row ``n_corners_schematic`` (31.1 at tt, 28.4 at slow_cold, 33.2 at fast_hot, by hand); tests of ``berga.wire_loads``.
   * - XR5
     - The specification fixes about 40 fF of cap_cmim on every node, and the drawn ring has 14.9 fF.
     - major
     - Not closed. With 40 fF the drawn step was 0.147 % per LSB and the trim range covered about 2 sigma above the typical code. Listed as ``ring_node_mim``.
     - Ring pair record on the extracted core.
   * - XR6
     - Entering measure mode from AC stress opens bank S's switches while ring S still swings at VSTR, and the plates' charge history can move 1/N.
     - major
     - The entry bench's second stress interval is AC stress. It read 0.361 count at slow_cold in the CI run of commit cf47d60, because bank S opened at a random phase of ring S. Ring S now stops while its header changes over, and HOLD_S is released on RING_OEN, so bank S opens with the tap at 0 V.
     - Entry bench, row ``entry_spread`` (entry, slow_cold, by hand: 27.320 from off, 27.333 from AC stress, 27.289 from DC stress at 1.2 V).
   * - XR7
     - The HOLD_S follower does not meet lv_gate_stress (1.3207 V).
     - minor
     - The follower takes bank S's switches to 1.017 V. The rest is kit-cell inner nodes overshooting VDD by about 0.7 mV, so the row stays open with its best figure.
     - Oxide bench; design notes, Bank S hold level, third attempt.
   * - XR8
     - The pending list still described the schematic core, the old trim step and 36 fF of coupling.
     - minor
     - Rewritten from the present runs.
     - The pending list.

Ring S stopped at the change-over
---------------------------------

In the clean-clone CI run of commit cf47d60, measure mode entered from AC stress read 0.33 count above the entry from off at slow_cold, because bank S's switches opened at a random phase of ring S (see the design notes, Entry from AC stress). The change below was given, with the specification, to a reviewer who had no part in it, after it was built and before it ran in CI. The reviewer read the logic, the netlists, the benches and the logic testbench and ran no simulation.

Ring S's enable is ``ring_oen | (en & ac & ~meas_act & ~strb_s_hi)``. Ring S therefore stops while header S changes over in either direction, restarts in measure mode together with the ring outputs, and restarts in AC stress once the VSTR switch is sensed on. HOLD_S is released on RING_OEN instead of MEAS_ACT, so bank S opens with ring S stopped and its tap at 0 V.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - RS1
     - MEAS raised again before header S's VDD switch is sensed off makes RING_OEN rise with MEAS_ACT, so ring S never stops and bank S opens at a random phase again.
     - major
     - Closed in the logic: a clocked lock takes no new MEAS until header S's VDD switch is sensed off, and ring R keeps CLK_REF running until then (see the design notes, MEAS re-entry).
     - Logic testbench case ``meas_gaps`` (gaps of 0 to 200 ns and a 5 ns MEAS pulse), which the logic before the lock fails; beat bench with a 20 ns gap at tt.
   * - RS2
     - No logic test required ring S to stop at the change-over, so the old equation passed every logic test.
     - major
     - Logic testbench case ``ring_s_stop`` enters measure mode from AC stress with fast and slow header gates and checks that RING_EN_S falls before RING_OEN rises. The plan's logic fails it.
     - ``tests/test_logic.py`` (bench and plan's logic).
   * - RS3
     - A MEAS pulse withdrawn during the change-over pulsed RING_EN_S in AC stress, and a runt could reach ring S.
     - minor
     - The AC-stress term waits for the VSTR switch to be sensed on.
     - Logic bench, ``break_before_make`` with 300 random mode changes (no check of the ring's own edges).
   * - RS4
     - RING_EN_S could glitch at the exit to AC stress through two paths of the synthesised netlist.
     - minor
     - Ring S now stops at that exit until the VSTR switch is sensed on, so no enable stays high across the change.
     - Reading of the logic.
   * - RS5
     - Ring S starts one level-shifter delay after RING_OEN, so start-up grows.
     - minor
     - None needed.
     - Row ``startup`` (35.0 ns at slow_cold, beat, by hand).
   * - RS6
     - The race between HOLD_S falling and ring S's first tap edge is not measured.
     - minor
     - The entry bench measures the margin. HOLD_S falls through 0.3 V, where bank S's switches are off, 0.07 to 0.09 ns after RING_OEN, and ring S's tap first crosses half of VDD 2.27 to 5.20 ns after that.
     - Row ``hold_release_margin``, at least 1 ns at every corner (2.919 ns at tt, 4.629 at slow_cold, 2.266 at fast_hot, entry, by hand).
   * - RS7
     - Oxide stress in the settled modes.
     - none found
     - RING_OEN is low in stress, so DC and AC stress are unchanged.
     - Row ``lv_gate_stress``.
   * - RS8
     - Bank R's off bits are also released at a random phase of ring R when the trim changes the code inside one transient.
     - minor
     - Not closed. Listed as ``trim_history``.
     - Rows ``n_trimmed`` and ``trim_mismatch``.
   * - RS9
     - The design notes still named MEAS_ACT as HOLD_S's source, and this change had no review section.
     - minor
     - Updated.
     - This section and the design notes.

Changes for the 40 fF core
--------------------------

The review of the drawn core (DC1 to DC11, and PC1 to PC5 on the changed plan) led to the changes below. This section was written before they were built, and was given with the specification to a reviewer who had no part in them.

Ring nodes and fixed offset
   Every ring node carries a cap_cmim of about 40 fF again (5.1 um square), and the stages grow to about 1.0/2.0 um at L = 0.26 um, so that the drawn ring stays within 100 to 150 MHz at tt. Ring R's tap carries a fixed offset of unit MIMs (1.14 um, the bank's own unit), drawn in the bank array with its bottom plates tied to VSS, so that the extracted core's typical code lies at 14 to 17. The bank is unchanged, so one LSB is one minimum unit, about 0.15 % of 1/N. Bank S is the same cell and stays held at code 0, so the offset is the only intended difference between the rings at code 0.

Coupling between the rings
   A coupling of a share c of each node, alike on every same-stage pair, locks the pair below a detune of about c. The 40 fF nodes cut the share by about 1.7 times. Same-stage nodes, taps and bank wiring of the two rings are kept apart and shielded further, and the largest couplings between ring S and ring R nets are listed from the extracted netlist. The end of the monitor's range is held by project rows: the core at every corner, with the typical code and an aging MIM on ring S of about 2 % of slow-down, beats, and |1/N_pair - 1/N_alone| over two whole slips stays within 0.0005 (0.05 percentage point of drift). The macro at tt does the same once. N with the typical code held is at most 40 at every corner. The lock edge is searched outside CI (make lock) by stepping the aging MIM on ring S, not bank R.

Production trim
   The code is binary-searched on single-ring frequencies of the core: ring S runs alone once, and ring R runs alone once for each code, each run from the same start, so no bit carries the charge of an earlier code. The best of the chosen code and its two neighbours is then taken by whole-beat runs of the core pair, and one reading of the whole macro confirms N. A project row holds that the chosen code's whole-beat N lies no farther from 32 than either neighbour's, at tt and in every mismatch sample.

VSTR switch sense
   The sense of header S's VSTR switch moves from an inverter on VDD to a replica hv PMOS with its source on VSTR and its gate on STRB, loaded by a long hv NMOS. The logic reads the switch as off only once the replica's gate drive is below its threshold, so the VDD switch and the clamp wait until the VSTR switch has stopped conducting. The VDD switches and the clamps are already sensed against their own source rails (VDD and VSS). A project row holds the header bench's overlap at zero at every corner, slow_cold being ss, VDD 1.08 V, VSTR 1.5 V, -40 C.

MEAS re-entry
   The logic takes a new MEAS only once header S's VDD switch is sensed off. A MEAS raised earlier waits, and the measurement starts once the header has changed back to stress, so ring S always stops at the change-over and bank S opens with its tap at 0 V.

Ring R's outputs outside measure mode
   Ring R's output drivers sit on VVDD_R, which is 0 V outside measure mode, so their outputs float into the CLK_REF kit buffer, the delay chain and the dummy comparators, all on VDD. A small lv NMOS on each of ring R's outputs, driven from VDD while the ring outputs are closed, holds them at VSS. Ring S's drivers hold their own outputs low from VVDD_S. The oxide bench prints the largest distance from its rail of any VDD-domain gate input in settled DC stress, held within 50 mV by a project row.

Power-up rows
   The power-up bench's VVDD and header-gate figures with VDD absent get project rows at every corner.

Schematic corners
   The schematic configuration judges N read by the whole macro (beat bench) on the schematic core with its own typical code at the three corners, in place of N_ideal of the ring-pair deck.

Findings of the review of the changes for the 40 fF core
--------------------------------------------------------

The changes above were given, with the specification, to a reviewer who had no part in them, before any of them was built. The reviewer read the specification, the review of the drawn core, the netlists, the logic, the benches and the design notes, worked by reading and arithmetic, and ran no simulation.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - NC1
     - The 40 fF nodes alone cannot meet the coupling budget. From the two stripped netlists of the drawn core's review, the node couplings amount to c of about 0.43 % and the taps to 0.20 %. Divided by 1.7 for the larger nodes, c stays at 0.37 to 0.42 %, and the pulling error at the 2 % range end is 0.00067 to 0.00087 of 1/N at N0 = 32 and 0.0009 to 0.0012 at N0 = 35, against 0.0005.
     - critical
     - Cut the couplings between same-stage nodes and between the taps as well, and check the coherent sum of the couplings from the extracted netlist before any run (``berga.couplings``). Search the lock edge at fast_hot first, where the detune is smallest.
     - Row ``range_end_pull`` at every corner; the lock record (``make lock``) and the coupling list in the design notes.
   * - NC2
     - The new runs would take CI to about 68 to 73 minutes on 8 cores: range-end core runs, a macro range-end run at tt of about 21 CPU-minutes, schematic beat runs at three corners, and a trim of 17 to 22 CPU-minutes a sample.
     - major
     - Count two slips from wherever the pair has settled (2N cycles, not 3N), run the core pair decks at reltol = 1e-3, read the pair only at the chosen code and its neighbour towards the goal, and record the CPU time of every new run.
     - The elapsed time that ``.ci/run`` prints, and the CPU table in the design notes.
   * - NC3
     - A lockout of MEAS needs state while CLK_REF is stopped. Gating the request by the sensed VDD switch alone drops it when the switch comes on, 13 to 22 ns after MEAS, before the first CLK_REF edge at slow_cold (up to 35 ns), so the header swings back and forth with no reading. A loop through MEAS_ACT is refused by synthesis and glitches RING_OEN, and a flop clocked by the sense never clears after a 5 ns MEAS pulse.
     - major
     - Ring R, its header and CLK_REF keep running after MEAS falls until the synchronised sense reads header S's VDD switch off, so the lockout is an ordinary clocked state.
     - Logic testbench case with MEAS gaps of 0 to 200 ns and a 5 ns MEAS pulse; beat bench with a 20 ns gap at tt.
   * - NC4
     - A replica PMOS with a static load draws its load current for the whole of DC stress (the standby row has about 31 nA of margin), or pulls its node down too slowly, and its output reaches VSTR at an lv kit inverter.
     - major
     - The replica is an inverter on VSTR (replica PMOS and a long hv NMOS, both gated by STRB), followed by the hv sense stage on VDD, so neither settled state draws current.
     - Rows ``header_overlap``, ``standby_dc`` and ``lv_gate_stress``.
   * - NC5
     - Best of three codes cannot meet its own row. Pulling lowers the pair's 1/N by about 0.19 LSB, so in about one sample in five the best pair reading is the upper neighbour, and the code beyond it was never read.
     - major
     - Read the chosen code and its neighbour towards the goal, and step while the neighbour lies nearer, each pair reading from its own start.
     - Rows ``trim_best`` and ``trim_best_mismatch``.
   * - NC6
     - The drift bench's aging capacitor, sized for the 14.9 fF nodes, emulates only about 0.3 % on 40 fF nodes.
     - minor
     - Resize it for about 0.5 %.
     - Row ``drift_shift``.
   * - NC7
     - A capacitor sized for 2 % at tt gives about 1.9 % at the low end of the corners, so the range-end row would be read short of the range end where its margin is thinnest.
     - minor
     - The range-end bench reads the shift from its own runs of ring S alone, and a project row holds it at 2.0 % or more at every corner.
     - Row ``range_end_shift``.
   * - NC8
     - With stages of about 1.5 times the drive, the header drop at slow_cold reaches about 1.0 % against the 1 % row.
     - minor
     - Widen header S's and R's VDD switch and check the level shifter's delay again.
     - Rows ``header_drop`` and ``lshift_delay``.

The reviewer also checked and found sound: the step and the reach of the offset (one offset unit is about 1.33 LSB, so the typical code can be placed in 14 to 17, with 4.2 to 4.6 sigma either side), the measure current (about 0.54 mA), N at most 40 at every corner, the replica sense at the supply crossings, the pull-downs on ring R's outputs, and the mismatch draws shared by the core and macro decks of one sample.

As built
   The stages came out at 1.3/2.6 um, because 1.0/2.0 um gave only 108 MHz on the drawn ring, and each node MIM is 4.1 by 6.35 um (the area of a 5.1 um square, about 39.8 fF), so that a grounded TopMetal1 strip fits between two columns. Four offset units put the typical code at 16. The replica sense, the lockout and the pull-down on OUT_R were built as the findings NC3 and NC4 propose, and both header VDD switches are 680 um wide (NC8).

Findings of the review of the drawn core
----------------------------------------

The review of the drawn core (DC1 to DC11) and of the plan changed after it (PC1 to PC5) is kept in the project's review of the plan. The table gives the fix of each finding and the run that covers it. Runs marked "by hand" are ``signoff sim`` runs of one bench at one corner on the merged design with the 40 fF core, outside CI.

.. list-table::
   :header-rows: 1
   :widths: 6 30 34 30

   * - #
     - Finding
     - Fix
     - Covered by
   * - DC1
     - The drawn pair locked inside the monitor's range (no beat at 0.71 % of detune at tt).
     - 40 fF nodes, column shields on TopMetal1, shielded tap drops and comb ends, a VSS track between the virtual supplies. The coherent sum of the couplings between ring nodes fell from 2.01 to 0.57 fF and the taps' coupling from 1.74 to 0.44 fF (``berga.couplings``).
     - Rows ``range_end_pull`` (every corner), ``range_end_shift``, ``range_end_macro`` (tt) and ``n_corners_margin``. By hand: 0.0059 pp at tt (N 102.97 over two slips against 102.34 alone) and 0.0031 pp at slow_cold, and the macro reads 105 against 102.34 alone at tt (0.025 pp). The lock record of ``make lock`` is in the design notes.
   * - DC2
     - The node MIM had been cut to 14.9 fF against the specification's 40 fF.
     - 40 fF nodes again and a fixed offset of four units on ring R. One LSB is one unit, 0.131 % of 1/N.
     - ``make mismatch`` (100 samples): sigma 0.404 %, typical code 16, 5.17 sigma below and 4.84 above. ``ring_node_mim`` left the pending list.
   * - DC3
     - Header S's VSTR switch was read as off with 0.75 to 0.87 V of gate drive left.
     - A replica inverter on VSTR senses it against its own rail (``berga_sense_vstr``), and the VDD switch sense trips 62 to 118 mV of drive below the threshold.
     - Row ``header_overlap`` at every corner (slow_cold is ss, 1.08 V, VSTR 1.5 V, -40 C).
   * - DC4
     - The trim read codes inside one transient of the pulled pair.
     - Binary search on single-ring runs of the core, each from rest, the kept code judged against both neighbours over whole beats of the pair, and one macro reading to confirm.
     - Rows ``n_trimmed``, ``trim_mismatch``, ``trim_best`` and ``trim_best_mismatch``. ``make trim`` at tt on the 1.15/2.3 um core: code 16, N 32 (N_ideal 31.71), 496 CPU-seconds.
   * - DC5
     - N on the schematic was judged on the ring-pair deck.
     - The schematic configuration runs the beat bench of the whole macro on the schematic core with its own code (20 on the 1.15/2.3 um stages).
     - Row ``n_corners_schematic`` on ``beat.n`` at three corners: N 29 to 34 in the CI run of commit 5b04576.
   * - DC6
     - A second MEAS could enter before header S had changed over.
     - A clocked lock keeps ring R and CLK_REF running after MEAS falls until header S's VDD switch is sensed off (NC3).
     - Logic testbench case ``meas_gaps`` (the earlier logic fails it 66 times); beat bench with a 20 ns gap at tt, N 31 and 32 against N_ideal 31.68 on commit d1c64a0 (by hand), as N 32 and 31 against 31.52 before the 40 fF core. ``meas_reentry`` left the pending list.
   * - DC7
     - The power-up bench's VVDD and header-gate figures were held by no row.
     - Rows on both.
     - Rows ``vvdd_without_vdd`` (10 mV) and ``gates_without_vdd`` (50 mV) at every corner.
   * - DC8
     - The pending reason of lv_gate_stress was true only at tt.
     - The reason names the worst device and node at each corner.
     - The pending list, from the oxide bench's log at each corner (by hand); the CI run of commit 5b04576 reads the same 1.3205 to 1.3288 V.
   * - DC9
     - The review and the README gave codes and a ring frequency that the runs did not.
     - Text corrected from the runs.
     - Reading.
   * - DC10
     - CI had no room for the model, logic and flow benches.
     - The trim from short core runs (575 against 520 to 810 CPU-seconds a run, with the pair readings added), reltol = 1e-3 in the core pair runs, and the lock search kept outside CI.
     - The elapsed time that ``.ci/run`` prints: 54 min 31 s for commit 5b04576, and 46 min 16 s for commit 8769dcc once the rebuilt trim codes stopped after the core runs and each sign-off run started as soon as its own code existed. The CPU table in the design notes.
   * - DC11
     - Ring R's outputs floated outside measure mode.
     - A 1.0 um lv NMOS driven from VDD holds OUT_R at VSS outside measure mode. The other three outputs of ring R, which reach only the dummy comparators, are held by three drawn 1.0 um NMOS in the core on its port CLOSE_R, and ring S's four outputs carry the same devices with their gates on VSS.
     - Row ``vdd_gate_float`` at every corner. The oxide bench's ``ring_r_output_mv`` reads ring R's outputs within 0.29 mV (tt) and 0.32 mV (fast_hot) of VSS in DC and AC stress (by hand).
   * - PC1
     - A lock edge held only at tt gives up the range end at the corners.
     - The range end is held at every corner, and N with the typical code at most 40.
     - Rows ``range_end_pull``, ``range_end_shift`` and ``n_corners_margin``.
   * - PC2
     - A typical code of 12 to 19 does not centre the range.
     - Typical code 16, sigma 0.331 % and coverage of 6.46 and 6.06 sigma below and above it on the 1.15/2.3 um core.
     - ``make mismatch`` record in the design notes.
   * - PC3
     - Bank R cannot reach the matched pair once ring R carries its offset.
     - The lock search and the range end slow ring S with an aging MIM sized from ring S's own shift.
     - ``make lock`` and the range-end bench.
   * - PC4
     - A 1-count trim row fights the bank's own quantisation.
     - The chosen code must be the best of itself and both neighbours on whole-beat readings.
     - Rows ``trim_best`` and ``trim_best_mismatch``.
   * - PC5
     - A lock bench over several codes is long, and a short window reads a pull-in as a beat.
     - One range-end point per corner in CI, read over two whole slips, and the edge search as a make target.
     - Range-end bench (408 CPU-seconds at tt, by hand) and ``make lock``.
