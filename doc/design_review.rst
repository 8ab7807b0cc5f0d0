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
