Design notes
============

These notes keep each design failure met while BERGA was built, with its cause and the fix. The first cut's notes come first and are kept as they were written, so some describe parts that the second round replaced (the lv well selector, the VHI plates and the shifters' assists). Figures name the bench and corner that made them. Runs marked "by hand" were made outside ``signoff run``, with ``signoff sim`` or plain ngspice, and are not part of CI.

Rings and trim bank
-------------------

Ring size
   The first ring (0.5/1.0 um devices at L = 0.26 um, no enable) ran at 79 MHz at tt, below the 100 to 150 MHz window. Devices of 1.0/2.0 um bring it to 131 MHz with 140 uA (``bench/ring_freq.sp``, tt, by hand).

Trim step below its budget
   The trim search at tt measured 0.19 % of reference frequency per LSB (codes 14 to 16, trim command at tt, by hand), against the plan's 0.20 to 0.35 %. Cause: each ring node carries about 75 fF, not 52 fF. The 1.0/2.0 um stages that the frequency window needs add about 20 fF of gate, overlap and junction capacitance to the 40 fF MIM and 2 fF of wire, and the node budget of 12 fF is missed. The typical code is 15 of 31, at the top of the planned 9 to 16. Not fixed yet: the next step is smaller stages with a lower VDD margin, or a larger unit capacitor.

Output taps on every node
   The first ring had a tap inverter on all 15 nodes so that every stage saw the same load. It cost 20 % of the ring's simulation time for no gain in matching, because both rings carry the same taps. Only the three nodes that drive outputs keep a tap inverter now.

Logic in co-simulation
----------------------

Reset never seen
   The first beat run left every logic output unknown. Cause: the bench held RST_N low from time 0, so Icarus saw no falling edge and no flip-flop was reset. Fix: the bench raises RST_N with the supplies and pulses it low at 1 ns, as a controller's power-on reset does.

Time reversal in the Icarus shim
   With a d_cosim delay of 1 ps, runs at slow_cold and one beat run at tt were voided by "time reversal" errors. The step truncation margin is a third of the delay, below Icarus's 1 ps tick. Fix: a d_cosim delay of 10 ps.

Logic leakage over its budget
   The synthesised logic (221 kit cells, 57 flip-flops) draws 39.3 nA in DC stress at tt and 27 C (gate netlist in ngspice, by hand), against its 30 nA share of the 80 nA standby row. A 27-bit adder for the sum of eight readings first gave 45.0 nA, and an incrementer that counts the cycles the eight readings span saves 5.7 nA. Still open: the standby row itself holds the whole macro.

Benches
-------

Run stopped on an unsaved vector
   The beat deck stopped on ``v(done2)``, which its ``save`` list left out, so ngspice printed an error at every step. Fix: the stop condition's node is saved.

Reading lost at the end of the run
   The run stopped 7 ns after the second DETECT rose, before it fell, so the post script found one reading. Fix: the stop waits 30 ns after the last DETECT.

Simulation time
   One beat run at tt (two readings, about 1.26 us) took 22 CPU-minutes with reltol = 1e-4 and 11 CPU-minutes with reltol = 1e-3 (``bench/beat.sp``, tt, by hand). N_ideal moved by 0.04 count between the two. The benches use reltol = 1e-3 with Gear integration. Even so the beat run takes about 0.5 CPU-seconds per nanosecond, about 4 CPU-seconds per reference cycle, nearly three times the 1.5 CPU-seconds per cycle of the plan (DR10), so a beat run takes about 11 CPU-minutes against the planned 3. About 40 % of it is the two rings, and the rest the comparators, the delay chain, the kit buffers at every boundary and the co-simulation's synchronisation at each clock edge.

Trim search in one transient
   A first trim search reset ngspice before each code and ran each code's start-up again, 14.8 CPU-minutes at tt (by hand). The search now steps the code inside one transient, stopping ngspice, altering the trim sources and resuming, so every code is measured on the same warm circuit and the same mismatch sample.

No operating point at slow_cold
   The whole-macro beat run at slow_cold fails its operating point (gmin stepping, source stepping and the transient operating point all fail), so the beat, startup, n_corners, vstr_measure and drift rows have no value there (CI rehearsal). A power-up from 0 V with ``uic`` avoided the operating point but left the well rail VHI charging through the subthreshold selector for about a microsecond, which moved the stressed ring by 0.2 % during the trim search and changed the typical code from 15 to 16. With VHI given as an initial condition the transient stopped at its first step. Not fixed yet; the rows are on the pending list.

Stress-rail current below zero
   At fast_hot VSTR (1.2 V) lies below VDD (1.32 V), and the beat bench read -0.21 uA, current into the stress rail. A negative figure meets a lone maximum only by its sign, so the bench now reports the magnitude.

Drift window past the last edge
   At slow_cold the ring-alone drift run ended before its aged window did. The window now ends at the ring's last edge.

Header and level shifter
------------------------

hv well selector
   The cross-coupled hv PMOS selector of the plan passed about 1 nA at a source-gate voltage of 0.3 V, so VHI did not recover between mode changes and a switch junction was 243 mV forward at tt (``bench/header.sp``, by hand). The selector uses a pair of 60 um lv PMOS, which pass about 1 uA and never see more than 0.42 V across two terminals.

VHI droop
   With one 8 pF plate on VHI each mode change pulled it down 110 to 158 mV. Two plates and lv pull-up assists in the shifters, which take most of a header gate's charge from VDD, bring it to 40 to 57 mV.

Coupling above VHI
   An input edge kicked a shifter's latch node 86 mV above VHI, the running ring pushed EN 108 mV above it, and an assist kicked the unused output 69 mV above it at fast_hot. Small MIM plates on the latch nodes and outputs, smaller pull-downs and a shorter latch load fixed them.

Bench operating point
   The header bench's operating point gave NaN on every node at slow_cold. Nodesets on every gate, latch and well node fixed it.

Comparator and delay chain
--------------------------

Delay near its limit
   The first delay chain gave 0.453 T_ref at slow_cold against the 0.5 limit, because the bias current falls faster than the ring slows there. Stage MIM plates of 2.2 um in place of 2.6 um moved every corner down by about 20 % (0.29 tt, 0.37 slow_cold, 0.24 fast_hot in the CI rehearsal).

Slow decision at slow_cold
   After a falling D edge both inputs are low for most of a ring stage, so the input pair turned off with one output half discharged, and decisions took 1.50 ns (0.139 T_ref) and up to 4.46 ns near a crossing. Two 0.3 um NMOS bleeds from the inner nodes to the tail keep both sides falling; decisions take 0.057 T_ref at slow_cold (CI rehearsal).

Stopped ring without an operating point
   The delay bench's stopped ring had no operating point at slow_cold. A nodeset on the ring's first node fixed it.

Logic
-----

The Icarus testbench found a reset that never fired (an initialised reset gives no falling edge), a false overlap of header grants from zero-delay ordering, and a comparator noise model too weak to fail a design without the vote. Each was fixed in the bench. Synthesis needed the Liberty read before elaboration to know the kit cells' pins, and an output that aliased another net needed a kit buffer.

Second round: corners, stress and the drawn core
================================================

Start-up and simulation
-----------------------

No operating point at slow_cold
   The whole macro's operating point failed at -40 C because the well selector's dead band and the bistable shifter latches left nodes held only by leakage. With the wells on VSTR and every macro run ramping both supplies from 0 V (``uic``), the beat run at slow_cold gives N = 31 with n_gap 0.17 (beat, slow_cold, by hand).

Time reversal with a longer step
   With the step cap raised from 20 ps to 50 ps, a rejected time step fell behind the Icarus shim's time and the run was voided. The d_cosim output delay is now 100 ps, about a kit flip-flop's clock to Q, and the runs are clean at every corner.

Too many par() expressions
   The first oxide deck measured each node pair with a ``par()`` expression, and ngspice stops after 99 of them. Each pair is now a behavioural source that only observes, with an ordinary ``.meas`` on its node.

Mode-change kicks in the oxide figure
   Every CMOS node overshoots its rail by tens of mV for a few ps when a mode changes (1.41 V on a buffer's inner node at VDD 1.32 V). The oxide bench judges each stress mode once it has settled, from 30 ns and from 280 ns.

Logic-current deck
   The gate-level logic deck takes about 7 CPU-minutes at tt for one beat of about 55 reference cycles, as much as the rest of a beat run. It runs only at the typical corner, where the measure-current row is judged, and other corners print the analog current alone.

Stress and oxide
----------------

Bank S in AC stress
   With bank S at code 0 its bottom plates float, and in AC stress at VSTR 1.5 V they followed ring S to 1.34 V across the switches' lv gates (oxide, tt, VDD 1.32 V, by hand). First attempt: HOLD_S, the inverse of MEAS_ACT (now of RING_OEN, see Entry from AC stress), turns bank S's switches on outside measure mode, so the plates sit at ground. Second attempt, the figure after it: 1.337 V, now from dips of about 17 mV below ground on each ring S edge through the switches' on-resistance, against a gate at VDD. Every VDD node also reaches about 1.3212 V by supply ripple at VDD 1.32 V, so a limit of exactly the rail leaves no room. The row stays open.

Sense trip point
   The sense inverters first tripped near VDD/2, so the logic read the VDD switch as off while it still had about 0.47 V of drive, and the clamp and the VDD switch conducted together for about 2.7 ns on each measure-to-off change at fast_hot (header bench). The PMOS gate sense now has a strong PMOS and a weak, long NMOS (trip near VDD - 0.45 V), and the clamp gate sense the reverse (trip near 0.4 V). The overlap is 0 at fast_hot and at VDD 1.32 V, VSTR 1.2 V, at 27 C and -40 C (header, by hand).

Power-up with VDD absent
   With VSTR up and VDD at 0 V, the shifter latches had no driven input and at ff and 125 C settled with the stress switch and the clamp both on. The VDD-absent detector clears every shifter, so VSTR draws 0.033 uA at fast_hot and every header gate sits within a microvolt of VSTR (power-up bench, by hand).

Forward bias at the supply crossing
   At VDD 1.32 V, VSTR 1.2 V and -40 C the VDD switch's drain is 142.8 mV over its well: 120 mV of supply difference and a 21 mV kick on VVDD when NOMB rises and the switch's gate-drain capacitance lifts the briefly floating VVDD. It meets the 150 mV row with little margin.

Benches
-------

Late comparator cycles
   The late count measured Q's distance from either rail at the deadline, so a Q that had not moved counted as on time. Late is now measured against the rail that Q settles to by the next CLK edge.

Delay bench counts
   The ring kept running when EN fell, so the last IN edges had no CLK edge and a one-to-one pairing could never agree, and stopping the ring at a random phase made a short IN pulse that the chain passed at tt and swallowed at slow_cold. The run request is now released through a kit flip-flop clocked by the ring, so the ring stops just after an IN edge.

Header drop window
   The first CI rehearsal of the second round read a 1.21 % drop at slow_cold against the 1 % row. The drop was averaged from 30 ns after each entry to measure mode, and entering from off takes up to 32 ns at slow_cold with the present sense inverters, so the window held the end of VVDD's rise. Averaged from 45 ns the drop reads 0.91 % (header, slow_cold, by hand), the same as after every other entry.

Standby power-up at fast_hot
   The standby deck's supplies ramped from 0 V in 0.5 ns, and at fast_hot and 125 C ngspice stopped with "timestep too small" on VDD, so standby_hot had no value there. The supplies now ramp in 2 ns, and the run gives 7837 nA (standby, fast_hot, by hand). In the CI rehearsal that followed, the slow_cold run at 125 C stopped the same way at 1.75 ns, inside the new ramp, so the stretch row printed no value there. Not fixed yet.

Drift shift
   The aging capacitor of 2.05 um gave a shift of 0.573 % at tt, near the top of the 0.4 to 0.6 % row, so it is now 1.92 um (about 0.5 %).

Layout
------

MIM contact at the minimum unit
   Magic's cap_cmim at 1.14 um draws no TopVia1, because its contact surround leaves no room for one. The script passes ``cap_surround 0`` and draws each unit 1.14 by 1.145 um for rule MIM.f, which LVS accepts against the 1.14 um schematic.

Narrow transistors
   For devices under 0.6 um wide the generator's diffusion Via1 pads sit too close to the gate pad (M2.b, V1.b). Those devices get a Metal1 tail with its own via.

Rings locked together
   With both rings' chain and feedback tracks side by side, the extracted rings ran at one frequency. Static tracks now sit between ring S's tracks and ring R's, at a 1 um pitch.

Banks pulling the rings
   Interleaved bank columns coupled tap_s to tap_r by 16 fF, which raised N to 60. A dummy column between each pair of bank columns brings the coupling to 2 fF.

Bottom-plate wiring
   The units of a bit that is off see their bottom-plate wiring in series, so a single row of switches gave N = 53. Each column now has its own share of its bit's switch right below it. The drawn trim step is still about 0.13 % per LSB against 0.20 % on the schematic.

Uneven shield
   The MIMs' VSS sheet covered ring S's gate tracks but not ring R's (11.9 against 6.3 fF on n14), giving N = 66. The sheet now covers every gate track.

Rings coupled across columns
   The extracted rings coupled by 24.3 fF, about 0.46 fF from each ring node to the other ring's nodes in the columns on either side. Each node link and MIM plate faced the neighbouring columns' across bare Metal4 and TopMetal1, and each feedback track crossed every node link of the other ring. A VSS Metal4 strip now stands between every two columns with a TopMetal1 strip above the plates, the MIMs' Metal5 sheet goes on over the PMOS rows, and the feedback nets return on rows of their own above the supplies. The coupling is 13.4 fF, with 0.33 fF for the worst pair of nodes and 1.7 fF between the taps. At code 15, N with both rings running reads 0.5 % above N from each ring alone (core and pair, tt, by hand), against 1.3 % before.

Feedback rows
   The two feedback nets first ran on neighbouring rows at the 0.5 um pitch of the supply channel, which coupled them by 27 fF, and with VVDD_R between them n14_R carried 67 fF of wiring against 46 fF on n14_S. Each feedback row now has a static row 1.5 um away on either side, and ring R's risers run on to ring S's row, so the two nets carry 27.9 and 29.2 fF.

Comparator wiring
   The first drawn comparators put every net on a Metal3 track the whole length of the row, with the links at its end. outp and outn carried about 25 fF, clki 26 fF and clkb 19 fF, with 9.6 fF between the two clock nets. Inside the extracted core the comparators sampled about 0.5 ns after CLK and gave 0.159 T_ref and 4 wrong-polarity cycles at tt. The devices are now ordered so that each net's terminals sit together, the core is mirrored about its tail, the tracks share rows where they do not overlap with no two fast nets on neighbouring rows, and each link goes where it adds the least track. outp and outn now carry 8.8 and 8.9 fF, clki 8.8 fF and clkb 5.3 fF.

Comparator clock path at slow_cold
   With the shorter wiring, slow_cold still gave one wrong-polarity cycle, because clki rose 330 ps after CLK behind the clock gate's 0.6 um series pull-down. The pull-down devices are now 2.0 um, the driver's PMOS 3.0 um and the tail 3.0 um, and clki rises about 210 ps after CLK (pcomp, slow_cold, by hand). Decisions take 0.050 T_ref at tt, 0.058 at slow_cold and 0.042 at fast_hot, with no wrong-polarity cycle.

Extracted core at slow_cold
   The extracted core stopped with "timestep too small" from its operating point. The core bench ramps its supplies from 0 V with ``uic``.

CPU time of the benches
-----------------------

The clean-clone CI rehearsal of the second round took 53 min 42 s on 8 cores, of which the macro's sign-off run took 38 min for its rows and 7 min for the standby fault. The table gives the user CPU time of one run of each bench, from ``signoff sim`` by hand (one ngspice thread, other jobs sharing the machine). The trim bench runs at tt and for each of the 10 mismatch samples, so it is the largest share of CI.

.. list-table::
   :header-rows: 1

   * - Bench
     - tt
     - slow_cold
     - fast_hot
   * - beat, analog part
     - 6.9 min
     - 14.5 min
     - 16.0 min
   * - beat, logic-current deck (tt only)
     - about 7 min
     - not run
     - not run
   * - entry
     - 9.0 min
     -
     -
   * - drift
     - 8.6 min
     -
     -
   * - trim (search and confirming reading)
     - 8.3 min
     -
     -
   * - standby (two runs: 27 C and 125 C)
     - 13.8 min
     -
     -
   * - oxide
     - 2.6 min
     -
     -
   * - header (20 mode changes)
     - 3.3 min
     -
     -
   * - comparator
     - 2.3 min
     -
     -
   * - delay chain
     - 0.7 min
     -
     -
   * - power-up, level shifter, ring
     - under 0.2 min each
     -
     -

Crossings
---------

``make crossings`` ran the ring, comparator, delay-chain, header, level-shifter and standby benches once at each crossing that the specification's ranges allow. Most runs used the netlists from before the estimated wire loads moved to the drawn core and before the clamp-gate sense was added, so they are a record of the second round's first netlists, and the header rows at ss and at ff with 1.08 V used the first sense inverters. The full table is written to ``build/records/crossings.txt``.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Result
   * - ss, 1.08 V, -40 C
     - Every row met, except that the ring bench's window was too short for the ring at 92 MHz and gave no frequency. The window is now 200 ns.
   * - ff, 1.08 V, 125 C
     - Every row met. standby_hot (stretch) reads 6614 nA.
   * - tt, VDD 1.32 V, VSTR 1.2 V, -40 C
     - The ring runs at 171 MHz, above the 100 to 150 MHz budget of the typical corner (listed as open). Header forward bias 141.5 mV against 150 mV.
   * - tt, VDD = VSTR = 1.2 V, 27 C and -40 C
     - Every row met.
   * - ss with fast passives, -40 C
     - Every row met. Header drop 0.92 % against 1 %.
   * - ff with slow passives, 125 C
     - Every row met. standby_hot (stretch) reads 9162 nA.

The header's own overlap figure, which no row holds, read 3.9 to 4.5 ns at ff with VDD 1.32 V and VSTR 1.2 V with the first sense inverters. With the present sense inverters it reads 0 at fast_hot and at that crossing (header bench, by hand). The delay chain draws 78 to 90 nA with EN low at 125 C, where its block budget says zero when off (listed as open).

Ring pair mismatch
------------------

``make mismatch`` ran 100 fixed-seed mismatch samples (seeds 2 to 101) of the ring pair with its banks at tt, on the schematic with the present netlists, about 28 CPU-seconds a sample. Each sample reads f_S and f_R at codes 0, 16 and 31 and at the codes either side of N = 32, each code restarted from the same state, and measures N at the chosen code.

.. list-table::
   :header-rows: 1

   * - Figure
     - Mean
     - Sigma
     - Least
     - Greatest
   * - Pair mismatch (f_S - f_R)/f at code 0
     - 0.017 %
     - 0.430 %
     - -1.09 %
     - 1.14 %
   * - Step of 1/N per LSB
     - 0.2005 %
     - 0.0020 %
     - 0.197 %
     - 0.207 %
   * - Largest departure of 1/N from its line
     - 0.29 LSB
     - 0.03 LSB
     - 0.21 LSB
     - 0.33 LSB
   * - Code whose N lies nearest 32
     - 15.1
     - 2.3
     - 9
     - 21
   * - N at that code
     - 31.92
     - 0.56
     - 30.91
     - 33.01

The pair's sigma of 0.43 % is within the 0.7 % budget, and the typical code (15) lies within 9 to 16. The trim range covers about 5 sigma below the typical code and 7 above it. The nominal step of 0.2004 % per LSB meets the 0.20 % floor by a hair, and the drawn core's step of about 0.13 % does not (listed as open). Stepping the code inside one transient left the codes read after code 31 0.4 to 0.6 LSB off the line, because bits switched off leave their bottom plates floating at the last level. The record restarts each code from the same state.

Third round: the macro on its extracted core
============================================

The macro's sign-off configuration takes berga_core from its layout. The ring, comparator, delay-chain and header benches run inside the extracted core, and the schematic keeps its own configuration (``signoff/schematic.toml``) for N at the corners.

Core sizing
-----------

Trim step of the drawn core
   A 5.1 um node MIM, 1.0/2.0 um stages and about 10 fF of extracted wiring per node gave 0.147 % of 1/N per LSB, and N = 32 needed code 25 (ring pair bench on the extracted core, tt). Stages of 0.5/1.0 um with a 3.4 um MIM reached the step but dropped the ring to 100 MHz. The stages are now 0.65/1.3 um with a 3.1 um MIM, which gives 0.249 % with N = 32 at code 13 (ring pair bench, before the shields). The ring bench read 126.9 MHz at tt on the shielded core (CI run of commit 7ed45aa), not the 134 MHz first estimated. The MIM is now under a third of a node's load, so the step moves from 0.224 % at fast_hot to 0.284 % at slow_cold.

Bottom plates of the bank
   Each column of four units now has its own bottom plate and switch, which removed the joining tracks. The gain was small (about 2.3 fF to VSS a column, against 2.6 fF), because the rest is the Metal4 drop to the switch row and the switch's drain junction. An off bit still keeps about a quarter of its capacitance.

Schematic step
   Without the drawn wiring the schematic's step is 0.409 % per LSB and its ring runs at 190 MHz, so code 15, the production code before the rings were resized, gives N = 15.5 on the schematic. The schematic configuration holds the schematic to its own typical code, 7, made by ``make trim-schematic``. N on the schematic then reads 29.4 to 35.7 over the three corners (core bench, schematic configuration, by hand).

Schematic wire loads
   The schematic core now carries estimated wire loads, rounded from the extracted core's wiring to ground and coupling on each net inside the core (``berga/wire_loads.py``). The kit's cparasitic elements can't sit in the schematic netlists, because the sign-off LVS refuses them as ideal elements, so they are placed on the core's internal nets by instance path, in the schematic ring pair bench (``bench/core_wire_loads.sp``, generated) and in every macro deck that takes the schematic core. The schematic's ring then runs at 123.5 MHz at code 0 against about 130 MHz extracted, the schematic's typical code is 17 (N = 31, N_ideal 31.39, make trim-schematic), and N_ideal at that code reads 31.1 at tt, 28.4 at slow_cold and 33.2 at fast_hot (core bench, schematic configuration, each corner by hand).

Drift capacitor
   The 1.92 um aging capacitor was sized for 75 fF nodes. On the drawn ring a 1.42 um capacitor gave a shift of 0.371 % (drift, tt, by hand), so it is now 1.66 um, about 4.3 fF.

Layout
------

TopMetal1 drop on the smaller MIM
   With the 3.1 um MIM, the TopMetal1 drop overhung the plate and left stubs narrower than 1.64 um (TM1.a). The drop now lies within the plate, and a Metal5 bar carries it to the node's link.

Link moved onto a tap track
   Moving a node's link to 0.5 um left of its column shorted the tap node's track to the tap's inner node on the same track (LVS). The link stays at 1.5 um left, and only the TopMetal1 drop moved.

Benches
-------

Ring S by its nets
   The extracted core is flat, so the oxide bench can no longer leave ring S out by its instance path. A device of the core belongs to ring S when its drain or source is on one of ring S's nets, and unnamed nets of a core that fails LVS are not recognised, so an oxide figure is only read on a core that matches.

Comparators in the core
   The comparator bench first drove two stand-alone comparators from ideal sources. Inside the extracted core, with ring S's outputs on D and DB and ring R as CLK, the first drawn comparators decided in 0.159 T_ref and gave four wrong-polarity cycles at tt. The comparator notes above give the fix.

Trim search while the rings pull
   With the rings coupled, ring S's frequency moved by 0.35 % within a beat although nothing in ring S changed, and the search's 65 ns windows read 1/N up to 2.9 LSB off the ring pair's line. The search chose code 12 at N = 31.6 where the confirming whole-beat reading gave 35.5 (trim, extracted core, tt, by hand). After the search the trim now steps the code by one while a whole-beat reading lies nearer N = 32, and the shields cut the coupling to 13.4 fF.

Entry spread over part of a beat
   The clean-clone CI run of commit c2e437c read an entry spread of 0.467 count at slow_cold against 0.25 (0.089 at tt). Each measurement's window held 245 ns, between 0.79 and 1.05 beats, and the beat of the coupled rings runs 10 to 20 % faster or slower with their phase difference (N_ideal over eighths of each window of that run). A window of part of a beat therefore read a ratio that depended on the phase at which it started, and at slow_cold it held only 0.8 beat. The logic's N counts whole beats, so the entry bench now reads N_ideal over exactly one beat from the start of each window, and each measurement holds 355 ns after settling. The slow_cold run of the longer schedule then reads 27.32, 27.34 and 27.30, a spread of 0.042 count (entry, slow_cold, by hand), and the fast_hot waveforms of the CI run read 0.021 count over whole beats where their partial windows read 0.228.

Comparator bench at slow_cold
   In the clean-clone CI run of commit c2e437c the comparator bench, with bank R at the typical code, gave no clear change of Q at slow_cold, so its three rows had no value there. At N = 27 ring S's edges slip past CLK by only about 0.04 of a period each cycle, and the 63 cycles of the run held no decision far enough from a D edge to count as clear. The bench now runs bank R at code 31, where the edges slip fastest, and reads 0.077 T_ref at slow_cold (13 clear and 9 near decisions), 0.064 at tt and 0.057 at fast_hot, with no undecided or wrong-polarity cycle (pcomp, each corner, by hand).

Entry from AC stress
   The entry bench entered measure mode from off and twice from DC stress. Its second stress interval is now AC stress, in which ring S runs from VSTR, and its third DC stress at the other end of the stress rail. At tt the three measurements read 31.475, 31.462 and 31.451, but in the clean-clone CI run of commit cf47d60 slow_cold read 27.653 entered from AC stress against 27.321 from off, a spread of 0.361 count against 0.25. Ring S kept running through the header's change-over, so bank S's switches opened at whatever phase the tap had. A probe of that run showed the floating bottom plates about 0.37 V lower than after an entry from off, dipping to -0.4 V on every cycle, where the off switches conduct and load ring S. Recovery takes microseconds at -40 C. Ring S now stops while its header changes over and restarts when the ring outputs open, and HOLD_S is released on RING_OEN instead of MEAS_ACT, so bank S always opens with ring S stopped and its tap at 0 V. slow_cold then reads 27.320, 27.333 and 27.289, a spread of 0.044 count (entry, slow_cold, by hand, with the AC-stress term of RS3), and start-up from DC stress takes 35.0 ns (beat, slow_cold, by hand, before RS3).

Header bench time reversal
   With the logic that stops ring S at the change-over, the header bench at tt was voided by "time reversal" in the Icarus shim at 715 ns, where a rejected step of up to 200 ps fell back 2 ps behind the shim. The header bench's step cap is now 100 ps, the d_cosim output delay, and the same run goes to its end (header, tt, by hand, 0.368 % drop and 23.6 mV forward bias).

Logic-current deck step
   In the clean-clone CI run of commit bfc0f0d the gate-level logic deck of the beat bench stopped at tt with "timestep too small" on its clock input at 154 ns, so the beat rows had no value at tt. A 1 ns supply ramp stopped at the same instant, while a 50 ps step cap, reltol = 1e-4 and the next commit's netlist each ran past it (logic deck copies, by hand). With the 50 ps cap the deck reads 0.186 mA of logic current at tt. The cap went in after the clean-clone CI run of commit 7ed45aa, so that run used the 100 ps cap.

Standby power-up at -40 C
   The standby run at VDD = VSTR = 1.2 V and -40 C stops with "timestep too small" on VDD when VDD reaches about 0.7 V. It stopped so with the rails ramped in 2, 20 or 200 ns, with VSTR ramped first, with trapezoidal integration, with a 1 ns step cap, and with reset held low while the rails rose (standby deck copies, tt, -40 C, by hand). Only two 200 ns runs got past it, one without the synthesised logic and one with reset held, and the same deck run to 8 us stopped again, so neither is a fix. The deck is unchanged and the case stays open.

CI time on the extracted core
   The clean-clone CI run of commit c2e437c took 67 min 29 s, over the 60-minute cap. By the run folders' times the trim took about 8700 s of the macro's run (tt and ten mismatch samples), the header 2800 s, standby and drift about 1800 s each, beat 1700 s and entry 1400 s, and the standby fault ran alone for 404 s after the rows. Three runs were cut without losing a case. The standby deck capped its step at 1 ns, which made 8155 time points for 8 us of settled currents. With a 10 ns cap a run takes 72 CPU-seconds against about 430, and standby_dc reads 48.82 nA against 48.83 nA (standby, tt, by hand). The header bench ran at reltol = 1e-4. At 1e-3 it took 215 s at tt on one thread, where the same deck at 1e-4 took 298 s on two threads (590 CPU-seconds), and it reads a drop of 0.368 % and 23.54 mV of forward bias against 0.369 % and 23.77 mV (header, tt, by hand). The trim's second whole-beat reading is skipped when the first lies within half of the least step (0.18 % of 1/N) of 1/32, where no neighbouring code can lie nearer. The schematic's sign-off run now runs beside the trim rebuild. The clean-clone CI run of commit cf47d60 then took 56 min 51 s, of which the macro's rows took 2685 s. The sign-off run starts the benches in the order of their first rows, so the three entry runs, the longest after the beat at tt, started 28 minutes in and ran alone at the end. The project's own rows now list the entry and oxide benches first. The clean-clone CI run of commit 7ed45aa took 51 min 14 s, of which the macro's rows took 2186 s, and ended SIGNOFF OPEN with entry_spread at 0.044 to 0.063 count over the three corners.

Bench times on the extracted core
   The table gives the minutes of each run in the clean-clone CI run of commit cf47d60, from the times of its run folders. Every run is one ngspice thread, eight at a time on eight cores. A trim sample takes about 13 minutes where it reads two whole beats and about 9 where it reads one.

   .. list-table::
      :header-rows: 1

      * - Bench
        - tt
        - slow_cold
        - fast_hot
      * - beat (tt with the logic-current deck)
        - 15.5
        - 5.2
        - 7.5
      * - trim (search and confirming readings)
        - 8.8; samples 8.8 to 13.5
        - 
        - 
      * - drift
        - 11.8
        - 8.3
        - 12.1
      * - entry
        - 13.9
        - 10.0
        - 16.1
      * - header (20 mode changes)
        - 4.2; crossings 3.4 to 4.1
        - 3.5
        - 3.6
      * - comparator
        - 3.7
        - 3.5
        - 4.4
      * - oxide
        - 2.4
        - 2.6
        - 2.1
      * - standby (27 C and 125 C runs)
        - 1.4 and 1.3
        - 1.3
        - 1.4
      * - delay chain
        - 1.2
        - 1.2
        - 1.4
      * - ring, power-up, level shifter
        - 0.7, 0.2, under 0.1
        - 
        - 

Stress and oxide
----------------

Bank S hold level, third attempt
   On the extracted core the oxide figure read 1.3317 V at tt, from bank S's plates dipping about 12 mV below ground against switch gates at VDD. HOLD_S now comes from a source follower a threshold below VDD, and bank S's switches see at most 1.017 V. The figure is then 1.3207 V (oxide, tt, by hand). A probe of that run shows VDD itself within 1.32004 V, while the inner node of the CLK_REF kit buffer and the comparators' precharged nodes overshoot it by about 0.7 mV through coupling. A 2 pF VDD decoupling MIM, tried in the same run, changed nothing and was removed. The row stays open with 1.3207 V as its best figure.

Standby at 125 C
----------------

Where the current goes
   Zero-volt sources in a copy of the standby deck split the 125 C figure by block. The synthesised logic draws 1207 of 1485 nA at tt and 6527 of 7835 nA at fast_hot, 63 % of it in the flip-flops. The kit buffers of the macro draw 73 and 400 nA, the comparators 39 and 216 nA, the delay chain 21 and 96 nA, and header S with the stopped ring S under stress 125 and 471 nA. Choosing other kit cells in synthesis does not help, because the mapper only takes cells of the same leakage.

First attempt
   The delay chain's stage clamps were reversed to the state that a low IN leaves, and its reference switch split in two. The chain's stress current fell from 96 to 79 nA at fast_hot, 0.3 % of the figure, and the delay bench's own off current rose from 1.9 to 6.7 nA. Not kept.

Second attempt
   The beat counter (window, vote, blanking, count and compare, 23 flip-flops and 78 gates) was moved onto a supply switched by a 100 um hv PMOS, with 17 kit AND2 cells holding its outputs at their cleared values. Standby read 1060 nA at tt and 5557 nA at fast_hot at 125 C, and 37.5 nA at tt and 27 C. The clamps alone cost 307 nA at fast_hot. Built on a branch and not kept.

Third attempt
   On top of the second, the comparators, the delay chain and the measure-mode buffers were put on a second switched supply. Standby read 998 nA at tt, 5208 nA at fast_hot and 164.5 nA at slow_cold at 125 C, and 35.6 nA at tt and 27 C. With every switchable block off, the 34 flip-flops that hold the readings through stress still leak about 2.5 uA at fast_hot, so 1 uA is out of reach there unless the held readings move to low-leakage storage. Not kept, because it meets the row at one corner only, with 2 nA of margin, and adds two switched domains.

slow_cold run at 125 C
   The slow_cold run that stopped inside the supplies' ramp in the CI rehearsal of the second round ran to its end by hand (236 nA) with the same deck and logic. The cause was not found.

Crossings on the extracted core
-------------------------------

``make crossings`` ran again on the extracted core, with the layout from before the rings' shields and the comparator bench still at the typical code (``build/records/crossings.txt``). The table gives each block's main figures. Every level-shifter row (6.2 to 10.2 ns, no rail miss), every delay-chain row and every header row was met at every crossing. standby_dc is a row of 27 C and standby_hot (stretch) one of 125 C, so a standby figure is judged only against the row of its own temperature.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Ring (MHz)
     - Comparator (T_ref)
     - Delay (T_ref)
     - Header drop, forward bias
     - Standby (nA)
   * - ss, 1.08 V, -40 C
     - 93.1, below the 100 MHz budget of tt
     - no clear change of Q (the bench now runs at code 31 and reads 0.077 there)
     - 0.383
     - 0.65 %, 22.6 mV
     - 3.9
   * - ff, 1.08 V, 125 C
     - 119.8
     - 0.065
     - 0.219
     - 0.31 %, 18.7 mV
     - 6581, over the stretch row
   * - tt, VDD 1.32 V, VSTR 1.2 V, -40 C
     - 170.8, above the 150 MHz budget of tt
     - 0.071
     - 0.370
     - 0.26 %, 142.3 mV
     - 24.9
   * - tt, VDD = VSTR = 1.2 V, 27 C
     - 130.3
     - 0.059
     - 0.300
     - 0.28 %, 25.6 mV
     - 46.1
   * - tt, VDD = VSTR = 1.2 V, -40 C
     - 144.9
     - 0.076
     - 0.355
     - 0.30 %, 27.7 mV
     - no value, ngspice stopped in the supplies' ramp
   * - ss with fast passives, -40 C
     - 101.7
     - 0.090
     - 0.319
     - 0.67 %, 25.3 mV
     - 3.9
   * - ff with slow passives, 125 C
     - 144.7
     - 0.056
     - 0.307
     - 0.26 %, 131.0 mV
     - 10916, over the stretch row

Every comparator run that decided had no undecided or wrong-polarity cycle. The delay chain draws 78 and 90 nA with EN low at 125 C (ff at 1.08 and 1.32 V), where its block budget says zero when off.

Ring pair mismatch on the extracted core
----------------------------------------

``make mismatch`` ran 100 fixed-seed samples (seeds 2 to 101) of the extracted core at tt, on the layout from before the rings' shields. The pair's sigma is 0.487 % (mean -0.184 %), the step 0.249 % per LSB (0.242 to 0.256 %), the code nearest N = 32 lies between 9 and 19 (mean 12.9, sigma 2.1), and N at that code between 30.5 and 33.6. The largest departure of 1/N from its line is 0.32 LSB.

Fourth round: the 40 fF core
============================

Every ring node carries about 40 fF of cap_cmim again, as the specification asks, and ring R's tap carries a fixed offset of bank units so that the typical code lies near the middle of the bank. The step is what one minimum unit gives. The layout was reworked to keep the two rings from pulling each other. Runs marked "by hand" were made with ``signoff sim`` outside ``signoff run``, on the extracted core of the commit that adds these notes unless a note says otherwise.

Core sizing
-----------

Node MIM
   The node MIM is 4.1 by 6.35 um, the area of a 5.1 um square (39.0 fF of area and about 0.8 fF of fringe). It is not square because a square plate leaves no room for a shield between two columns (see the layout notes below).

Stage size
   Stages of 1.0/2.0 um ran the drawn ring at 108.0 MHz at tt, too near the 100 MHz floor (ring, tt, by hand, with 14 bank units on ring R). The stages are 1.3/2.6 um at L = 0.26 um. A node then carries about 62 fF, of which 39.8 fF is the MIM, about 10.2 fF extracted wiring (30.4 fF on n14, which carries the feedback row) and about 12 fF the devices' gate and junction capacitance (estimated from their sizes). Ring R draws 193.6 uA at 129.4 MHz (ring, tt, by hand), so the two rings draw about 0.39 mA, over the 0.35 mA that the ring frequency row names as its budget. The macro's measure-mode current was not run on this core.

Fixed offset
   Offsets of 8, 5 and 3 units put N = 32 at codes 9, 13 and 18 (pair, tt, nominal run, by hand). Four units, in one column of the array, put it at code 16. One more unit in the same column moves the code by about 1.3 LSB, because a switched unit that is off keeps about a quarter of its capacitance. A second offset column moves it by about 3.3 LSB, because its comb strip and the longer comb bar add about two units' worth of wiring to tap_r.

Drift capacitor
   The 1.66 um aging capacitor was sized for the 15 fF nodes. A cap_cmim on ring S's n8 slowed ring S by 0.513 % at 1.8 um, 0.752 % at 2.2 um and 0.819 % at 2.3 um (pulling record of commit 2f50ef9, ``python3 -m berga.pulling --alone --age``, extracted core, tt, by hand; that record has since been folded into the range-end bench and ``make lock``). The drift bench's capacitor is now 1.8 um. The drift bench itself was not run on this core.

Layout
------

Plates facing each other
   With 5.1 um square MIMs at the 7 um column pitch, every node coupled to the other ring's node in each neighbouring column by about 0.5 fF, 16.1 fF in all (coherent sum 2.57 fF, see below). The kit generator covers the plate with TopMetal1 up to 0.2 um from its edge, so the plates' TopMetal1 faced each other 2.3 um apart. The plate contact now covers only a 1.64 um stripe (the generator's ccov), and a VSS TopMetal1 strip runs between every two columns. A strip between square plates broke MIM.e (0.6 um from TopMetal1 to MIM), so the plate is 4.1 um wide. A pair of neighbouring nodes now couples by 0.06 to 0.21 fF.

Taps coupled through the bank
   With the node couplings shielded, tap_s and tap_r still coupled by 1.46 to 2.04 fF. Each comb bar ran 3.3 um from the ends of the other bank's strips, and moving both bars 2 and 4 um further away brought the taps' coupling to 1.11 and 1.00 fF. Two dummy columns in place of one between a bank S and a bank R column changed nothing, and neither did the offset columns. The bars now keep 4.92 um from the other bank's strip ends, with a VSS TopMetal1 strip between, which brings the taps' coupling to 0.44 fF. The tap drops and the ring outputs' links to the comparators each run down the array in a dummy column of their own, under a 1.0 um VSS Metal5 strip that also covers them where they cross the other ring's comb bar. A tap drop beside a bank column of the other ring cost about 0.15 fF.

Virtual supplies side by side
   VVDD_S and VVDD_R ran on neighbouring tracks over the whole row, with 31.8 fF between them. A VSS track between them brings this to 2.2 fF.

Bank array past the rings
   With two dummy columns between the banks the array ran past the end of the ring row, where the switch row's substrate rail ends, and the last switches' sources were left open (LVS). The array now starts at 8 um, right of the core's left edge.

Figures of the drawn core
-------------------------

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Run
   * - Ring R's frequency and current at the typical code, tt
     - 129.39 MHz, 193.6 uA
     - ring, tt, by hand
   * - f_S and f_R at code 0, tt
     - 133.38 and 132.12 MHz
     - pair, tt, nominal run, by hand
   * - Step of 1/N per LSB, line through codes 0, 16, 31 and the code read, tt
     - 0.1307 %
     - pair, tt, nominal run, by hand
   * - Largest departure of 1/N from that line
     - 0.20 LSB
     - pair, tt, nominal run, by hand
   * - Typical code (N nearest 32), and N there
     - 16, 32.41
     - pair, tt, nominal run, by hand
   * - N_ideal with code 16 held, tt, slow_cold, fast_hot
     - 32.43, 29.32, 35.12
     - core, ``signoff run signoff/core.toml`` (SIGNOFF PASS, DRC clean, LVS matched)
   * - Minutes of the core bench, tt, slow_cold, fast_hot
     - 1.7, 0.8, 1.0
     - the same run, from its run folders' times

Code 16 was written into bench/trim_code.sp by hand from the pair bench, because ``make trim`` runs the whole macro. The production trim rebuilds it.

Coupling between the rings
--------------------------

``python3 -m berga.couplings build/extracted/berga_core.spice`` lists the couplings between ring S nets and ring R nets of the extracted core. Its coherent sum adds every coupling between a node of ring S and a node of ring R (xring_s_nK and xring_r_nK, with tap_s and tap_r as node 7) with the phase of their stages, 192 degrees per stage, because consecutive nodes are inverted and one stage apart. A node coupled equally to the other ring's nodes K and K + 1 therefore largely cancels, and the two taps add in phase. On the core at 665d6f8 the coherent sum was 2.01 fF on nodes of about 35 fF, and the lock edge was about 0.75 to 0.85 % of detune at tt. Taking the edge as proportional to coherent sum over node capacitance, the 0.3 % edge on 62 fF nodes needs at most about 1.2 fF.

.. list-table::
   :header-rows: 1

   * - Coupling
     - Core at 665d6f8 (fF)
     - 40 fF core (fF)
     - Core with 1.15/2.3 um stages (fF)
   * - VVDD_S to VVDD_R
     - 31.56
     - 2.23
     - 2.19
   * - OEN_S to OEN_R (static in measure mode)
     - 1.55
     - 1.55
     - 1.55
   * - tap_s to tap_r
     - 1.74
     - 0.44
     - 0.44
   * - VVDD_S to each output tap net of ring R (t2, t3, t10, t11)
     - 0.42
     - 0.42
     - 0.42
   * - bank S bit 1 plate to outq_r
     -
     - 0.28
     - 0.30
   * - outqb_s to outqb_r
     -
     - 0.26
     - 0.28
   * - HOLD_S to CLOSE_R (static in measure mode)
     -
     -
     - 0.43
   * - largest pair of ring nodes other than the taps
     - 0.33
     - 0.21
     - 0.20
   * - every coupling between ring S and ring R nets
     - 57.4
     - 24.9
     - 25.2
   * - couplings between ring nodes
     - 9.54
     - 4.90
     - 4.89
   * - coherent sum of the node couplings
     - 2.01
     - 0.57
     - 0.57

The floating bottom plates of bank S (code 0 in measure mode) follow tap_s through their units, so a coupling from a ring R net to them acts on ring S, at about half its value. Bank plates that the extraction leaves unnamed are not counted in the list.

Pulling of the drawn pair
-------------------------

The pulling record of commit 2f50ef9 (``make pulling``, since folded into the range-end bench and ``make lock``) ran each ring of the extracted core alone, then both together, and compared N of the pair over two whole beats with N = f_R/(f_S - f_R) of the rings run alone. Its rows held |1/N_pair - 1/N_alone| within 0.0005.

.. list-table::
   :header-rows: 1

   * - Run
     - N alone
     - N of the pair
     - abs(1/N_pair - 1/N_alone)
   * - typical code 16, tt
     - 32.420
     - 32.434
     - 1.4e-5
   * - typical code 16, slow_cold
     - 29.486
     - 29.496
     - 1.1e-5
   * - typical code 16, fast_hot
     - 35.102
     - 35.127
     - 2.0e-5
   * - code 0, tt (detune 0.95 %)
     - 105.00
     - 105.58
     - 5.2e-5
   * - code 0, fast_hot (detune 0.91 %)
     - 110.17
     - 110.91
     - 6.0e-5
   * - code 0 and a 2.05 um aging MIM on ring S's n8, tt (detune 0.29 %), one whole beat
     - 346.5
     - 383.7
     - 2.8e-4

Each row is one ``signoff sim bench/records/pulling.toml`` run at its corner of that commit, by hand. With code 0 the pair sits near the end of the monitor's range (N of about 125 at fast_hot after 2 % of slow-down from the typical code). A pair of injection-locked oscillators beats at the detune d reduced to sqrt(d^2 - e^2), where e is the lock edge, so N_alone/N_pair = sqrt(1 - (e/d)^2). The runs above give e of 0.09 to 0.12 % of detune at tt, 0.09 % at slow_cold and 0.10 to 0.11 % at fast_hot, within the 0.3 % that the range end needs, and at tt the pair still beats at 0.29 % of detune. The last row was run with ``python3 -m berga.pulling --code 0 --age 2.05 --beats 1`` on the models and extracted netlist of the tt run. The lock edge was not searched, and no run at slow_cold with code 0 was made.

Ring pair mismatch on the 40 fF core
------------------------------------

``make mismatch RECORD_JOBS=2`` ran 100 fixed-seed mismatch samples (seeds 2 to 101) of the extracted core at tt, about 1.3 minutes a sample on one thread. It records the pair's sigma, the step, the codes nearest N = 32 and the bank's coverage: for the typical code k, k times the step over sigma below it and (31 - k) times the step over sigma above it, each at least 4 for the specification's 0 to 2 % range and the pair's spread.

.. list-table::
   :header-rows: 1

   * - Figure
     - Mean
     - Sigma
     - Least
     - Greatest
   * - Pair mismatch (f_S - f_R)/f at code 0
     - 0.990 %
     - 0.404 %
     - 0.207 %
     - 2.066 %
   * - Step of 1/N per LSB
     - 0.1306 %
     - 0.0011 %
     - 0.1281 %
     - 0.1329 %
   * - Largest departure of 1/N from its line
     - 0.21 LSB
     - 0.03 LSB
     - 0.14 LSB
     - 0.29 LSB
   * - Code whose N lies nearest 32
     - 16.1
     - 3.2
     - 8
     - 22
   * - N at that code
     - 31.99
     - 0.39
     - 31.34
     - 32.69

The pair's sigma of 0.404 % is within the 0.45 % budget. With the nominal run's code 16 and the mean step, the bank reaches 5.17 sigma below the typical code and 4.84 sigma above it, so both sides hold 4 sigma. The mean mismatch at code 0 is the fixed offset, which the code absorbs. A first run of 20 samples had given a sigma of 0.369 %.

Fourth round: trim and range end from short core runs
=====================================================

The production trim and the range-end benches read the core's ring pair in short runs of the pair deck (``bench/records/core_pair.sp``), each from rest. A run enables ring S, ring R or both, so a frequency against code comes from one ring running alone, and N of the pair comes from both rings running and is read over whole beats only. Figures in this section were taken on the drawn core of 14.9 fF nodes (commit 9f885a3 and later), each with ``signoff sim`` at one corner.

Production trim
---------------

You run the trim with ``make trim``, or as the trim bench under the sign-off tool. It runs in this order:

#. Ring S runs alone once.
#. The code is binary-searched on ring R alone, one run a code, toward N = 32 from the two frequencies.
#. The chosen code and its two neighbours are read over one whole beat of the ring pair, and the code whose N lies nearest 32 is kept. When a neighbour wins, its far neighbour is read too, so the kept code is always judged against both of its own neighbours.
#. The whole macro runs at the kept code until its first reading, which is n_final.

The trim prints the code, n_final, n_ideal_final (N_ideal over the macro's reading), n_pair and n_alone at the code, and best_margin. best_margin is the distance of the nearer neighbour's whole-beat N from 32 less the kept code's own. It is 0 or more by the choice, and the trim_best rows hold it at tt and in every mismatch sample.

The table gives the trim bench at tt and its ten mismatch samples (``signoff sim signoff/berga.toml trim --corner tt``, drawn core, tt on commit 9f885a3 and the samples with the whole-beat run length of commit f3c90ac). Every sample lands at N = 32 to 34 with a best_margin of 0.24 to 2.10 counts. A sample takes 6.6 to 8.1 CPU-minutes, about half in the core runs and half in the confirming reading, where the trim that stepped the code inside one macro transient took about 9 to 13.5 minutes a run.

.. list-table::
   :header-rows: 1

   * - Run
     - Code
     - N alone
     - N pair, whole beat
     - n_final (N_ideal)
     - best_margin
     - CPU
   * - tt
     - 14
     - 31.03
     - 31.20
     - 32 (31.44)
     - 0.75
     - 519 s
   * - sample 1
     - 10
     - 32.23
     - 32.41
     - 33 (33.05)
     - 1.15
     - 488 s
   * - sample 2
     - 13
     - 32.27
     - 32.46
     - 33 (33.02)
     - 1.38
     - 436 s
   * - sample 3
     - 15
     - 31.51
     - 31.68
     - 32 (31.80)
     - 1.41
     - 445 s
   * - sample 4
     - 15
     - 31.91
     - 32.08
     - 32 (32.42)
     - 2.08
     - 418 s
   * - sample 5
     - 15
     - 32.19
     - 32.37
     - 33 (32.75)
     - 1.81
     - 435 s
   * - sample 6
     - 13
     - 32.20
     - 32.37
     - 33 (32.69)
     - 1.44
     - 397 s
   * - sample 7
     - 14
     - 32.69
     - 32.88
     - 34 (33.22)
     - 0.24
     - 439 s
   * - sample 8
     - 13
     - 32.55
     - 32.73
     - 33 (33.06)
     - 0.81
     - 422 s
   * - sample 9
     - 14
     - 32.51
     - 32.70
     - 33 (33.02)
     - 0.55
     - 428 s
   * - sample 10
     - 15
     - 32.00
     - 32.18
     - 32 (32.32)
     - 2.10
     - 422 s

Mismatch draws follow the instance order
   The kit draws every device's mismatch in the order in which ngspice expands the instances, so the same seed gives a different draw when a device precedes the core. Ring S alone read 130.949 MHz in the pair deck at seed 3 and 130.413 MHz with one sg13_lv_nmos placed before the core's instance (pair deck copies, tt, by hand). The core must carry the same draw in the pair runs and in the confirming macro run, so the core is the first instance that draws in both decks (berga_core first in the macro), and a bench device such as an aging MIM follows the core's instance. The confirming reading's N_ideal then lies 0.12 to 0.64 count above the pair's whole-beat N in the runs above, against about 5 counts for a draw one sigma off.

Range end
---------

The rangeend bench holds the end of the monitor's range at every corner. It hangs a square cap_cmim on node n5 of ring S, after the core's instance, and sizes it until ring S alone runs 2 % slower than without it (within 0.05 percentage point, at most five sizes, a secant on the MIM's area). It then reads ring R alone at the typical code, and N of the pair over exactly two whole slips with both rings running. The run lasts 1.25 times two beats of the rings alone, so a locked pair, or one pulled more than that, gives no figure and fails the bench. The figure is pull_pp = 100 |1/N_pair - 1/N_alone|, held at 0.05 by range_end_pull. The rangeend_macro bench sizes the MIM the same way, puts it on the macro's ring S from power-up and compares the macro's first reading with N of the rings alone, held at 0.05 at tt by range_end_macro.

.. list-table::
   :header-rows: 1

   * - Corner
     - Aging MIM, shift
     - N alone
     - N pair, two slips
     - pull_pp
     - CPU
   * - tt
     - 2.756 um, 1.999 %
     - 86.32
     - 90.79
     - 0.057
     - 353 s
   * - slow_cold
     - 2.652 um, 1.999 %
     - 61.54
     - 62.54
     - 0.026
     - 317 s
   * - fast_hot
     - 2.877 um, 1.998 %
     - 123.41
     - no figure, 1.95 cycles gained in 2.02 us
     - about 0.18 from the part read
     - 480 s
   * - macro, tt
     - 2.756 um, 1.999 %
     - 86.32
     - macro reads 93 (N_ideal 93.03)
     - 0.083
     - 572 s

Pull at the range end on the drawn core
   The drawn core meets range_end_pull at slow_cold (0.026 pp), misses it at tt (0.057 pp) and beats too slowly at fast_hot to give a figure, where the rings alone are only 0.81 % apart. N with the typical code lies highest at fast_hot (34.9 alone), so a 2 % slow-down takes the pair nearest the lock there. Cause: the couplings between same-stage nodes of the two rings (DC1 of the review of the drawn core). The fix is the 40 fF core with the rings kept apart, and both rows stay open until it is measured. The macro reads 2.2 counts above the ring pair at tt. Its rings run through the headers and OUT_R drives the delay chain, where the pair deck has a 5 fF load, and which of these makes the difference was not measured.

Lock edge
---------

``make lock`` searches the lock edge at tt, slow_cold and fast_hot (``bench/records/lock.toml``, outside CI). With ring R fixed at the typical code, bank R cannot bring the rings nearer than its code 0, so the search slows ring S with the aging MIM of the range-end bench, sized for each detune goal from ring S's measured shift. It reads the pair over two whole slips at detunes of 1.0 %, 0.6 % and 0.3 % of the rings alone, from the top, and stops at the first that locks. It then halves the bracket at most three times, down to 0.05 %, and stops early once the pair beats at 0.3 %. A pair that does not slip twice within 1.5 times two beats of the rings alone counts as locked, so the edge found lies a little above the true lock, where the beat grows without bound. ``build/records/lock.txt`` lists every point. The edge is the detune of the rings alone at the lowest point that beat.

.. list-table::
   :header-rows: 1

   * - Corner
     - Goal
     - Detune alone
     - N alone
     - N pair, two slips
     - pull_pp
   * - tt
     - 1.0 %
     - 1.002 %
     - 99.76
     - 107.68
     - 0.074
   * - tt
     - 0.8 %
     - 0.803 %
     - 124.53
     - 149.03
     - 0.132
   * - tt
     - 0.75 %
     - 0.753 %
     - 132.72
     - 174.76
     - 0.181
   * - tt
     - 0.7 %
     - 0.705 %
     - 141.9
     - no two slips (0.76 cycle gained in 3.36 us)
     -
   * - tt
     - 0.6 %
     - 0.605 %
     - 165.3
     - locked (0.006 cycle gained in 3.92 us)
     -

.. list-table::
   :header-rows: 1

   * - Corner
     - Goal
     - N alone
     - N pair, two slips
     - pull_pp
   * - fast_hot
     - 1.0 %
     - 99.86
     - 110.49
     - 0.096
   * - fast_hot
     - 0.8 %
     - 124.69
     - 165.57
     - 0.198
   * - fast_hot
     - 0.7 %
     - 142.4
     - locked (0.009 cycle gained in 2.80 us)
     -
   * - fast_hot
     - 0.6 %
     - 165.7
     - locked (0.003 cycle gained in 3.25 us)
     -

Lock edge of the drawn core
   At fast_hot the pair beats at 0.80 % and locks at 0.70 % (the lock bench at fast_hot, commit f3c90ac). That run was stopped during its last point, at 0.75 %, so it wrote no record, and slow_cold has not been run. At tt the drawn core beats down to a detune of 0.753 % and stops slipping at 0.705 %, against the 0.3 % that the range end needs at every corner (the lock bench at tt as make lock runs it, commit f3c90ac, 2786 CPU-seconds). This agrees with the lock at 0.71 % found with bank R at code 4 in the review of the drawn core. The 40 fF core with the rings kept apart is the fix, and the record must be made again on it.

Drift capacitor
   The drift bench's aging MIM is now a side in one place (``AGING_SIDE`` in ``berga/drift.py``, or ``--side`` for one run). ``python3 -m berga.rangeend --shift 0.5 --size-only`` sizes a MIM for a given shift of ring S on the core alone. On the drawn core it gives 1.353 um for 0.520 % at tt (by hand), where the drift bench needs 1.66 um for 0.48 to 0.59 % over the corners on the whole macro, whose MIM goes to ground through the bench's NMOS switch. On the drawn core the drift bench's side is 1.23 times the core's, so start from that ratio on another core and check the side with the drift bench at tt against the drift_shift row.

Schematic trim code
   The new trim keeps code 16 on the schematic core, where the trim that stepped the code inside one macro transient kept 17. Ring R alone reads N = 32.45 at code 16 and 31.13 at 17, and the pair over one whole beat 32.44 and 31.12, so 16 lies nearer 32 (make trim-schematic, best_margin 0.45, n_final 33, N_ideal 32.74). The schematic ring pair's N_ideal at code 16 reads 32.43 at tt, 29.61 at slow_cold and 34.60 at fast_hot (core bench, schematic configuration, each corner by hand).

Fourth round: macro repairs for the 40 fF core
==============================================

These repairs close the review of the drawn core on the macro's side: the sense of header S's VSTR switch, MEAS re-entry, ring R's outputs outside measure mode, the power-up rows, and the VDD switch for the larger ring current. They were built on the present core (0.65/1.3 um stages and 3.1 um node MIMs), because the 40 fF core was drawn at the same time.

Header sense
------------

VDD switch read off above its threshold
   The VDD switches are sensed against VDD, their own source, but the sense inverter's 2 um NMOS moved its trip point with VDD. A DC sweep of the sense against a 200 um switch read the trip at 0.479 V of gate drive at ff, 125 C and VDD 1.32 V, where the switch carries 100 nA per square (50 uA) at 0.455 V, so the logic read the switch as off while it still conducted. The clamp sense stayed 41 to 250 mV below the hv NMOS threshold at every corner and supply (sense sweep, by hand).

Sense too slow with a 20 um NMOS
   A 20 um NMOS put the trip 110 to 300 mV below the threshold, but it took 12 to 18 ns to read the switch off, because its own channel capacitance coupled the input edge into the output (sense transient, by hand). In the oxide bench the sensed VDD switch gates still sat 95 to 105 mV from ground 30 ns after power-up (oxide, tt, VDD 1.32 V, by hand). The sense now has an 8 um PMOS and a 0.3/5 um NMOS. Its trip lies 62 to 118 mV of drive below the threshold with a 1.5 V rail at ss, -40 C, ff, 125 C, ff, -40 C and tt, and with a 1.32 V rail at ff, 125 C, and it reads the switch off 2.4 to 4.0 ns after the gate crosses half of the rail (sense sweep and transient, by hand). A lower rail gives the NMOS less drive and moves the trip further down.

VSTR switch sense
   Header S's VSTR switch was read off by the same inverter on VDD, which trips about 0.45 V below VDD, so at VDD 1.08 V and VSTR 1.5 V it still had 0.87 V of drive. It is now sensed by a replica inverter on VSTR, its own source, with the sense's sizes, followed by a small hv inverter onto VDD and a kit buffer, since the two inverters keep the gate's polarity. Both settled states are static, so the cell adds only leakage in DC stress. The overlap of the header's switches is now held at 0 by a project row at every corner.

MEAS re-entry
-------------

CLK_REF needs ring R's outputs
   The lock that keeps MEAS out until header S is back off VDD must be a clocked state, so ring R has to run through the exit. Ring R's outputs opened only with RING_OEN, after header S had reached VDD, so no CLK_REF edge came until then and a header change on a synchronised request could never start. Ring R's output shifter now takes RING_EN_R, which the logic raises with the request, and header S moves on the first CLK_REF edge that takes MEAS. A MEAS pulse that ends before that edge leaves header S and ring S alone.

Lock
   A captured request now runs a whole change-over: the first synchroniser stage holds until the last has taken it, the last holds until header S's VDD switch is sensed on, and the lock holds from the first edge of a measurement until the synchronised sense reads the VDD switch off after the exit. Ring R, header R and CLK_REF run while the lock is set. The logic testbench raises MEAS again after gaps of 0 to 60 ns in 1 ns steps and 70 to 200 ns in 10 ns steps, and 5 ns MEAS pulses after each exit and from stress, in DC and AC stress with fast and slow header gates, and checks before every opening of the ring outputs that RING_EN_S fell and header S's VDD switch was sensed off since the last one. The logic before the lock failed it 66 times in this case, and 8 times in the random mode changes, always by opening the ring outputs again before header S had left VDD. A first form of the check, which only asked for RING_EN_S to fall, passed that logic too, because it dropped RING_EN_S briefly at every exit.

Start-up
   Header S now waits for ring R's first CLK_REF edge, so start-up from DC stress takes 62.5 ns at slow_cold against 35.0 ns before, and 38.9 ns at fast_hot (beat, each corner, by hand), within the 100 ns row.

Entry after a 20 ns gap
   The beat run's parameter ``meas_gap`` drops MEAS 250 ns after it rises and raises it again ``meas_gap`` later. With 20 ns at tt (``signoff sim signoff/berga.toml beat --corner tt --at meas_gap=2e-8``) ring S stops at 333 ns, 23 ns after MEAS falls and 3 ns after it rises again, VVDD_S sits above 1.4 V, on its way to and back from VSTR, from 349 to 386 ns, ring R runs throughout, and ring S restarts at 389 ns. The readings are 32 and 31 with N_ideal 31.52 (a gap of 0.021 count). On the 1.15/2.3 um core the same run reads 31 and 32 against N_ideal 31.68 (n_gap 0.176 count), with 0.567 mA in measure mode (beat, tt, meas_gap = 20 ns, by hand on commit d1c64a0). Note that the times of a measurement window follow ``meas_gap`` only because they refer to it ahead of its default, since ngspice evaluates a parameter where it is defined.

Start-up at the low stress rail
   At slow_cold with VSTR at 1.2 V the entry bench's third measurement saw ring R's first edge 47 ns after MEAS and ring S's 90 ns after it, later than the bench's 80 ns of settling, so its window held less than one beat (entry, slow_cold, by hand). Raising RING_EN_R with the request instead of after header R's VDD switch is sensed on changed neither this nor the beat bench's start-up (62.4 against 62.5 ns at slow_cold). The entry bench now settles for 110 ns and its schedule is 90 ns longer. slow_cold then reads 27.318, 27.279 and 27.288, a spread of 0.039 count, tt a spread of 0.056 and fast_hot one of 0.008 count (entry, each corner, by hand). The startup row (100 ns) is held at VSTR 1.5 V only.

Standby deck at tt
   With the lock's three flip-flops the standby deck stopped with 'timestep too small' on VDD at 1.6 ns, inside the supplies' ramp, at tt and 27 C. A copy of the run with the earlier logic ran to its end (48.83 nA), and so did the run with reltol = 1e-4, which the deck now uses (by hand). standby_dc then reads 50.70 nA at tt, and the deck's two runs at tt take 228 s (standby, tt, by hand).

Header bench clock
   The header bench held CLK_REF low, which no longer moves header S at all. It now has a 127.5 MHz clock from VDD's rise through a kit buffer, in place of ring R.

Ring R's outputs
----------------

OUT_R
   Outside measure mode ring R's drivers sit on VVDD_R at 0 V, and OUT_R floated into the CLK_REF buffer and the delay chain. A 1/0.13 um lv NMOS on OUT_R, driven through a kit inverter from RING_EN_R, holds it at VSS while ring R is off. A 0.3 um NMOS held it too, but OUT_R then dipped about 1 mV below ground in stress, and the CLK_REF buffer's PMOS became the worst device of lv_gate_stress with 1.32099 V (oxide, tt, VDD 1.32 V, by hand). With 1 um the worst device is a comparator's input pair again, at 1.32048 V, as in the CI run of commit 7ed45aa (1.3205 V), and OUT_R stays within 0.01 mV of VSS in DC stress (oxide, tt, VDD 1.32 V, by hand).

Ring R's other outputs
   outb_r, outq_r and outqb_r drive only the dummy comparators, whose input pairs sit on a tail node that is off with CLK and RSTB at VSS. They are nets inside the core, so they could not be held from the macro, and they floated until the core held them (see Ring R's held outputs in the fifth round).

VDD-domain gates in DC stress
   The oxide bench prints the largest distance of any VDD-domain gate input from its nearest rail (VSS, VDD or VSTR) in settled DC stress. A VDD-domain device is an lv or hv MOS outside both rings with its source or drain on VDD or VSS. HOLD_S is left out, because a source follower holds it a threshold below VDD by design. Its first run read 114 mV at tt on the gate of ring R's output driver inside the extracted core, which the measurement took for a VDD-domain device because the driver's drain is OUT_R and its source VSS. A device with its gate on a ring's own net now counts as part of the ring.

Header for the larger rings
---------------------------

VDD switch width
   The 1.0/2.0 um stages of the 40 fF core draw about 1.5 times the ring current of today's stages, and the 440 um VDD switch read a 0.650 % drop at slow_cold against the 1 % row. The switch is now 680 um, sized for 1.6 times today's ring current. With today's ring it reads 0.420 % at slow_cold and 0.238 % at tt (header, each corner, by hand), so 1.6 times the current gives about 0.67 % at slow_cold. The larger gate slows the header gate shifter at fast_hot from 9.7 to 12.3 ns against the 15 ns row (lshift, fast_hot, by hand).

Forward bias at the supply crossing
   The larger switch also couples more of NOMB's rise into VVDD while it briefly floats. At VDD 1.32 V, VSTR 1.2 V and -40 C the VDD switch's drain now reaches 147.5 mV over its well, against 142.2 mV with 440 um and the 150 mV row (header, tt, by hand).

Fourth round: the merged design on the 40 fF core
=================================================

The 40 fF core, the trim from short core runs and the macro repairs were built side by side and then merged. The runs below were made on the merged design (commits 0d95083 to the one that adds this section), each with ``signoff sim`` at one corner by hand unless it names a make target.

Typical codes
   ``make trim`` chose code 16 on the extracted core: ring S alone at 133.38 MHz, whole-beat N of the pair 34.31, 32.43 and 31.05 at codes 15, 16 and 17, and the macro read N = 32 (N_ideal 32.61), in 575 CPU-seconds. ``make trim-schematic`` chose code 21 on the schematic core (N = 32, N_ideal 31.99, 559 CPU-seconds). The schematic's code moved from 17 because its estimated wire loads now come from the 40 fF core. The beat bench of the schematic configuration reads N = 32 against N_ideal 32.00 at tt.

Drift capacitor in the macro
   The 1.8 um capacitor, sized on the core alone, slowed the macro's ring S by only 0.338 % at tt (drift), because in the drift bench it reaches ground through the bench switch. 2.2 um gave 0.545 % at tt. The capacitor is now 2.1 um, which gives 0.524 % at slow_cold and 0.446 % at fast_hot (drift, each corner).

Range end
   The range-end bench sizes its aging MIM to 2.05 ± 0.05 % of slow-down at each corner. The pair then reads 0.0059 pp of pull at tt (N 102.97 over two whole slips against 102.34 alone, 3.93 um MIM, 408 CPU-seconds), 0.0031 pp at slow_cold (78.62 against 78.43, 432 CPU-seconds) and 0.0105 pp at fast_hot (135.69 against 133.78, 551 CPU-seconds). The macro reads N = 105 (N_ideal 104.47) at tt against 102.34 alone, 0.025 pp, in 915 CPU-seconds (rangeend_macro).

Comparator bench at slow_cold
   With the smaller step of the 40 fF core, bank R at code 31 gives N of about 19 at slow_cold where it gave about 14, so ring S's edges slip more slowly through CLK. The bench reads 0.068 T_ref from one clear and 14 near decisions, with no undecided or wrong-polarity cycle (pcomp, slow_cold). One clear decision is the least that gives a figure, so a slower slip would leave the rows without a value.

Header at the supply crossing
   The 680 um VDD switches couple more of NOMB's edge into VVDD, and the forward bias at tt, VDD 1.32 V, VSTR 1.2 V, -40 C reads 145.5 mV against 150 mV (header, tt). Drop 0.442 % and overlap 0 at tt.

Lock edge of the 40 fF core
   ``make lock`` (53 minutes with the three corners side by side, 2412 to 3128 CPU-seconds a corner) slowed ring S with an aging MIM to detunes of 1.0, 0.6 and 0.3 % between the rings alone, from the typical code, and read the pair over two whole slips at each. The pair beat at every point, so the search stopped at its goal: the lock edge lies below 0.31 % at every corner. Taken through N_alone/N_pair = sqrt(1 - (e/d)^2), the 0.31 % points put the edge e at about 0.12 % at tt, 0.10 % at slow_cold and 0.14 % at fast_hot. The edge itself was not searched further.

   .. list-table::
      :header-rows: 1

      * - Corner
        - Detune alone
        - N alone
        - N of the pair
        - Pull (pp)
      * - tt
        - 1.004 %, 0.608 %, 0.310 %
        - 99.55, 164.58, 322.19
        - 100.10, 167.05, 349.60
        - 0.0054, 0.0090, 0.0243
      * - slow_cold
        - 1.005 %, 0.607 %, 0.310 %
        - 99.52, 164.63, 322.18
        - 99.92, 166.50, 340.42
        - 0.0040, 0.0068, 0.0166
      * - fast_hot
        - 1.004 %, 0.607 %, 0.310 %
        - 99.62, 164.80, 323.05
        - 100.40, 168.37, 362.37
        - 0.0078, 0.0129, 0.0336

   The record of this run printed "locked at a goal of 0.000 %" for each corner, where no point had locked. The record now says so in words.

CPU time of the benches on the 40 fF core
   The table gives the CPU time of one run of each bench, one ngspice thread, from the runs by hand named above: the figures that the command benches print (cpu_s) for trim, rangeend and lock, and the wall time of ``signoff sim`` on a shared machine for the rest, which for beat, entry, header, oxide and standby were made on the core before the 40 fF one. The clean-clone CI run of commit 5b04576 took 54 min 31 s on 8 cores, with ``make lock`` sharing the machine for its first 10 minutes. The macro's rows took 2260 s of it, after about 13 minutes in which the typical codes were rebuilt. The rows for trim, rangeend, header at tt, oxide at tt and fast_hot and the lock record at tt and fast_hot now give the fifth round's runs on the core with 1.15/2.3 um stages, and the header and oxide figures there are the user CPU time of ``signoff sim``.

   .. list-table::
      :header-rows: 1

      * - Bench
        - tt
        - slow_cold
        - fast_hot
      * - trim (a mismatch sample about the same)
        - 496 s
        -
        -
      * - rangeend
        - 468 s
        - 433 s
        - 472 s
      * - rangeend_macro
        - 915 s
        -
        -
      * - beat (tt with the logic-current deck)
        - 879 s
        - 325 s
        - 375 s
      * - entry
        - 763 s
        - 514 s
        - 914 s
      * - header (tt with the four crossing points)
        - 1297 s
        - 1011 s
        - 1235 s
      * - oxide
        - 127 s
        - 169 s
        - 150 s
      * - standby (27 C and 125 C at tt)
        - 228 s
        -
        -
      * - lock record (outside CI)
        - 2759 s
        - 3128 s
        - 2631 s


Fourth round: bank S release and the cold standby run
=====================================================

The runs below were made with ``signoff sim`` at one corner by hand, on the commit that adds this section, unless they name deck copies.

Bank S release
   The entry bench printed only the spread of its three readings, so the race between HOLD_S and ring S's first edge was not measured. It now saves RING_OEN, HOLD_S and ring S's tap, and for each entry it takes the time from HOLD_S falling through 0.3 V to the tap's first rising crossing of half of VDD. 0.3 V is the gate voltage at which one 1.2/0.13 um bank switch passes 100 nA per square with 0.1 V across it at ff and 125 C. It is 0.44 V at tt and 0.54 V at ss and -40 C (DC sweep of one switch, by hand), so the lowest value marks the latest release at every corner. The row ``hold_release_margin`` holds the least of the three entries at 1 ns or more, because the tap's first edge takes 0.28 to 0.41 ns from 5 % to half of its rail.

   HOLD_S falls through 0.3 V 0.07 to 0.09 ns after RING_OEN crosses half of VDD, and the tap starts about 2 to 5 ns later, after RING_EN_S has passed its shifter, the ring's enable NAND and seven stages. The falling HOLD_S pulls the tap 8 to 11 mV below ground through the switches' overlap, and the tap is back at ground before its edge.

   .. list-table::
      :header-rows: 1

      * - Corner
        - Margin from off
        - From AC stress
        - From DC stress at the other rail
        - Tap from 5 % to half
        - Spread
      * - tt
        - 3.132 ns
        - 3.138 ns
        - 2.919 ns
        - 0.32 ns
        - 0.060 count
      * - slow_cold
        - 5.201 ns
        - 5.198 ns
        - 4.629 ns
        - 0.41 ns
        - 0.080 count
      * - fast_hot
        - 2.273 ns
        - 2.266 ns
        - 2.392 ns
        - 0.28 ns
        - 0.047 count

   The entries from stress at VSTR 1.2 V start the tap 0.12 to 0.56 ns sooner than those at 1.5 V. That is the third entry at tt and slow_cold and the first two at fast_hot, where VSTR starts at 1.2 V. The runs took 700, 600 and 875 CPU-seconds (entry, tt, slow_cold and fast_hot).

Bank S hold at slow_cold
   HOLD_S sits a threshold below VDD, at 0.60 V at slow_cold (VDD 1.08 V, entry, slow_cold, by hand) against the switches' 0.54 V threshold at ss and -40 C, so bank S is held only weakly there. A deck of bank S alone (the schematic bank, ss, worst-case MIM, -40 C, every bit's gate at one level, the tap driven from 0 to 1.5 V at 92.6 MHz with 100 ps edges, by hand, not committed) shows what that costs in AC stress. With the gates at 0.60 V the plates follow the tap from -0.33 to 1.27 V, at 0.70 V from -0.26 to 1.10 V, and at 1.08 V they stay within -0.10 and 0.14 V. Even at 0.60 V no gate oxide sees more than 0.93 V, because the gate sits between the plates' extremes, so the hold still does what it is there for. Its cost is a bank that half follows ring S in AC stress at slow_cold, which changes only the stressed ring's load while nothing is measured. Ring S stops during the change-over and the plates settle before RING_OEN rises, so the reading entered from AC stress at slow_cold lies within 0.080 count of the other two (the table above). A stronger hold would need a level that tracks the oxide limit and not VDD, and was not tried.

Standby power-up at the equal rails
   The stop described under "Standby power-up at -40 C" came from the bench, not from the circuit. Copies of the standby deck with the rails ramped in 200 ns stopped with "timestep too small" on VDD at 0.727 V with reltol = 1e-4 and at 0.773 V with 1e-3, and the deck itself stopped at 1.60 ns of its 2 ns ramp (0.96 V) with 1e-3 (tt, VDD = VSTR = 1.2 V, -40 C, by hand). At that point the lv devices conduct (0.48 V threshold at -40 C) but the hv devices barely do (0.64 V NMOS, 0.69 V PMOS, both at 100 nA per square). The sense cells' outputs sit between the levels (0.43 V on NOMB_S's sense at 0.73 V of VDD), and the logic's gates and flip-flops resolve from about half of VDD within a few ns.

   The 200 ns copy at reltol = 1e-4 ran past the stop with a 10 ps step cap (to 122 ns), and to 300 ns with VSTR at 1.25 V, with ideal rails in place of the 0.5 Ohm feeds, or with 100 pF on each rail. It stopped as before with a linear 115 kOhm resistor in place of the delay chain's rppd, whose vmax warnings appeared only in the failed runs. The 2 ns deck at reltol = 1e-3 also ran through its ramp (to 100 ns) with the 100 pF. The stop therefore came from equal rails fed through 0.5 Ohm with no capacitance of the bench's own, at 1 ns steps, while the logic resolves. The deck at reltol = 1e-4 happened to run through its 2 ns ramp (16.987 nA at that crossing, before the change). Once VDD is up no node stays between two states, because a kit gate held there at 1.2 V would draw far more than the 17 nA of the whole macro.

   The standby bench now decouples each rail with 100 pF at the macro's pins, as a chip's rails are decoupled, and keeps its 2 ns ramp. The crossing runs to its end and reads 16.987 nA (standby, crossings configuration, tt, VDD = VSTR = 1.2 V, -40 C, 113 CPU-seconds). standby_dc reads 54.990 nA at tt, and a copy of that run without the capacitors reads the same, as does standby_hot with 1598.6 nA at 125 C (standby, tt, 257 CPU-seconds for both runs, and the copies by hand).

Leakage in standby
==================

The runs in this section were made by hand, with ``signoff sim`` at one corner or with the small decks named below, on commit 127ddd0 (before) and on the commits that follow it (after). None was part of a CI run. Leakage breakdowns come from a deck of the gate netlist or the delay chain alone, in which every cell or VDD-side device draws from VDD through its own 0 V source.

Logic
-----

Where the logic's leakage goes
   The gate netlist alone, with its inputs held at the levels that the standby deck's logic pins settle to in DC stress and a reset pulse after power-up, draws 39.13 nA at tt and 27 C (mean over 3 to 4 us). A copy of the standby deck with a 0 V source in the logic's supply reads 39.10 nA, so the small deck stands for the macro. The 60 flip-flops (sg13g2_dfrbpq_1) draw 22.08 nA, 368 pA each in their reset state with CLK low. The 12 mux2 cells that load N draw 2.27 nA and the other 163 gates 14.8 nA. A dfrbpq_1 alone reads 342 pA in its least-leaking state (CLK high, D and Q low) and 376 pA with RESET_B low, against 412 pA for dfrbp_1 and 529 pA for sdfrbpq_1, so the flip-flops are already the kit's least-leaking ones and their held state is within 8 % of their best. The 30 nA budget leaves 7.9 nA for the gates, about half of what the leanest mapping below draws.

First attempt: synthesis choices
   Every cell is already the smallest drive. ABC with a large delay target gave the same 235 cells (39.13 nA), area-oriented scripts (``dch; map -a``) gave 268 and 261 cells (39.15 and 41.86 nA), mapping without mux2 cells 261 cells (39.40 nA), and ``abc -dff`` 229 cells (38.90 nA).

Second attempt: needless terms in the RTL
   The vote's window is no longer cleared outside measure mode, because blanking takes eight samples and the vote is read only after it. The blanking count decides on its low three bits and clears itself by their wrap, since it never passes seven. The logic then maps to 230 cells and 38.13 nA, and with ``abc -dff`` to 213 cells and 37.57 nA. One of the two kit buffers was ABC's, between the two flip-flops of a synchroniser, and synthesis now turns every buffer back into a connection before insbuf adds the one that the aliased output port (RING_EN_R) needs. That leaves 212 cells and 37.47 nA, the logic that is kept. Every case of the Icarus testbench passes, the gate netlist passes it too, and the naive and unlocked reference copies still fail theirs (pytest). In the standby deck the whole figure reads 53.04 nA at tt and 27 C, against 54.99 nA before the logic and the delay chain below were changed (standby, tt).

Third attempt: asynchronous clear of the measure-only registers
   Clearing the counter, blank_done and started through their reset pin from RST_N and the synchronised MEAS, in place of a synchronous clear, gave 215 cells and 37.90 nA against 213 cells and 37.57 nA with the same mapping. It saved no gates, and the flip-flops held in reset leak more. Not kept. A switched supply for the beat counter was tried earlier for the 125 C row (see Standby at 125 C), where the whole standby figure read 37.5 nA at 27 C, and it was not kept either.

The logic stays over its 30 nA budget at 37.5 nA, and the item stays open. The standby_dc row (80 nA) is met with 27.0 nA of margin. The sign flag and the scan chain will add flip-flops at about 0.37 nA each.

Delay chain
-----------

Off current
   With EN low at ff, 125 C and VDD 1.32 V the chain drew 96.3 nA (chain deck, fast_hot with bcs passives, IN low), and the delay bench read 90.1 nA (delay, fast_hot). The reference leg's 2 um lv switch leaked 27.2 nA through the resistor into the vbn clamp, the PMOS leg's 0.5/0.5 um mirror NMOS 26.1 nA into the vbp clamp, the 1.2 um output PMOS 17.6 nA with OUT held low, the starving PMOS of stages 1 and 3 12.2 nA, and the output NAND, stage clamps and enable inverter the rest. Note that a long lv NMOS leaks more than a short one in this kit (7.1 nA per um at L = 0.13 um, 46.5 at 0.5 um, 40.1 at 1 um, Vgs 0 and Vds 1.32 V at ff and 125 C), while an lv PMOS leaks less (15.1, 2.9 and 1.6 nA per um at 0.13, 0.26 and 0.5 um) and hv devices leak 0.09 (NMOS) and 0.16 nA per um.

Fix
   The reference switch is a 10/0.4 um hv PMOS, an hv NMOS sits in series with the mirror NMOS under vbp, and the enable inverter's pull-down is hv. An input gate (x = NAND(IN, EN)) holds the stages' input high while EN is low, so every stage sits at the level of its own clamp whatever IN does and leaks only through its small inverter device. The stage inverters are now 0.3/0.13 um NMOS and 0.6/0.26 um PMOS. The output is NOR(d4, enb) with an lv PMOS and a 6 um hv PMOS in series as its pull-up. The chain deck then reads 10.1 nA with IN high or low. With the 2.2 um MIMs this chain read 0.380 T_ref at tt and 0.497 at slow_cold (delay, each corner), so the stage MIMs are now 1.8 um.

Bias window at slow_cold
   The series switch slows the PMOS leg's start, and at slow_cold vbp settles about 30 ns after EN rises. With IN high the first run's stages flip only once vbp is there, and the bias window (25 to 38 ns) read 11.66 uA where the settled bias is 6.61 uA. The bench now starts the ring at 60 ns and reads the bias from 45 to 58 ns.

Off current in the delay bench
   The bench read the off current over the last 25 ns of its run, 15 to 40 ns after the ring stopped. The chain's stacked nodes charge by leakage alone and take microseconds to settle when cold (at slow_cold the off run below reads 0.078 nA over its first microsecond and 0.016 nA after 5 us). The same deck now runs a second transient with EN and the ring held low from power-up for 4 us and reads the mean over its last microsecond. The figure counts as settled only when the microsecond before agrees within 5 % or 0.1 nA, and otherwise the bench fails. The delay_off row holds it at 20 nA at every corner of the bench. That is 2 % of the 1 uA stretch row at 125 C, where leakage peaks, and at 27 C the chain draws well under 1 nA of the 40 nA that the standby budget gives the analog blocks. The planted standby fault was moved onto the hv switch, and with it the standby deck reads 10416 nA (standby, tt).

.. list-table::
   :header-rows: 1

   * - Run (delay bench)
     - delay_frac (T_ref)
     - i_bias_ua
     - i_off_na
   * - tt, before
     - 0.298
     - 10.58
     - 1.89 (last 25 ns)
   * - tt, after
     - 0.314
     - 10.09
     - 0.146
   * - slow_cold, before
     - 0.382
     - 7.04
     - 0.42 (last 25 ns)
   * - slow_cold, after
     - 0.408
     - 6.61
     - 0.018
   * - fast_hot, before
     - 0.250
     - 14.86
     - 90.1 (last 25 ns)
   * - fast_hot, after
     - 0.258
     - 14.30
     - 10.08
   * - ff, 1.08 V, 125 C, after (crossings configuration)
     - 0.243
     - 10.89
     - 8.82
   * - ff with wcs passives, 1.32 V, 125 C, after (crossings configuration)
     - 0.289
     - 12.08
     - 10.08

Each delay run takes 58 to 78 CPU-seconds. The standby deck at tt and 125 C reads 1540.5 nA against 1598.6 nA before, and at fast_hot 8095 nA with the 213-cell logic, one buffer more than the logic that is kept (standby, each corner). With the new chain and logic the beat bench at tt reads N = 32 and 33 with n_gap 0.168, start-up in 38.7 ns and 0.629 mA in measure mode (beat, tt, 16.3 CPU-minutes), and the oxide bench at tt reads 1.32055 V of lv gate stress, as before, and 0.27 mV of gate float (oxide, tt). The beat bench at the other corners and the entry, drift, trim and range-end benches, which also hold the chain inside the macro, were not run after this change.

Fifth round: held outputs and narrower ring stages
==================================================

The core now holds all of ring R's outputs outside measure mode, and its ring stages are 1.15/2.3 um at L = 0.26 um in place of 1.3/2.6 um. Every node keeps its 4.1 by 6.35 um MIM. The runs below were made on this core (commit 7ef7b45 for the layout, 89dd65f for the typical codes), each with ``signoff sim`` at one corner by hand unless it names a make target.

Ring R's held outputs
---------------------

Holds in the core
   The core has a new port, CLOSE_R, which the macro drives from close_r, the inverse of RING_EN_R that already holds OUT_R. Three 1/0.13 um lv NMOS in the switch row pull outb_r, outq_r and outqb_r to VSS while CLOSE_R is high. Each sits beside its output's line through the array, with its drain on a short Metal3 stub. Ring S's four outputs carry the same device with its gate on VSS, so both rings' drivers see the same loads, and OUT_R's hold stays in the macro. The oxide bench now prints the largest distance of each of ring R's four outputs from VSS in settled DC and AC stress. The outputs stay within 0.29 mV of VSS at tt, VDD 1.32 V, and within 0.32 mV at fast_hot (oxide, each corner).

HOLD_S beside CLOSE_R
   CLOSE_R first ran on the switch row's gate channel right above HOLD_S, and the coupling list put 23.3 fF between them, the largest coupling between ring S and ring R nets. Both nets are static in measure mode, but their edges would have reached each other at every mode change. A VSS track now runs between them, and the coupling is 0.43 fF (coupling list, by hand).

Oxide after the holds
   With outqb_r held, the worst device of lv_gate_stress at fast_hot is no longer a dummy comparator input. It reads 1.32042 V on an input device of comparator Q (x33), between ring S's outqb_s and the comparator's node xcomp_q_xn, against 1.32875 V before (oxide, fast_hot). At tt the worst is the PMOS of the kit inverter xinv_nomb_s between VDD and its input sense_nomb_s, at 1.32044 V (oxide, tt, VDD 1.32 V). Both lie less than 0.5 mV above the 1.32 V rail, so the row stays open. slow_cold was not run again.

Ring current
------------

At a fixed node MIM the ring current follows the stage width, and the pair's mismatch sigma grows as 1/sqrt(W L). The 1.3/2.6 um stages drew 194.3 uA for ring R alone at 129.3 MHz (ring, tt, by hand, with the holds drawn), so the pair took about 0.39 mA against the 0.35 mA share of the analog budget. 1.15/2.3 um stages, with the NAND scaled alike, give the following (ring bench and a copy of it that runs ring S alone, tt, by hand, code 16).

.. list-table::
   :header-rows: 1

   * - Figure
     - 1.3/2.6 um
     - 1.15/2.3 um
   * - Ring R alone, frequency and current
     - 129.34 MHz, 194.3 uA
     - 117.62 MHz, 172.96 uA
   * - Ring S alone at code 0, frequency and current
     - not run
     - 121.35 MHz, 172.71 uA
   * - Both rings
     - about 0.39 mA
     - 0.346 mA
   * - Pair mismatch sigma, 100 samples (make mismatch)
     - 0.404 %
     - 0.331 %

The pair's 0.346 mA meets the 0.35 mA share with 1.2 % to spare.

Trim
----

``make trim`` chose code 16 on the extracted core: ring S alone at 121.35 MHz, ring R at 117.62 MHz, whole-beat N of the pair 33.33, 31.51 and 30.18 at codes 15, 16 and 17, and the macro read N = 32 (N_ideal 31.71, best_margin 0.835), in 496 CPU-seconds. ``make trim-schematic`` chose code 20 on the schematic core (N = 32, N_ideal 31.60, best_margin 0.475, 513 CPU-seconds), where the estimated wire loads now come from this core. Code 16 lies inside the 14 to 17 window, so the fixed offset stays at four units. With code 16 held, the core bench reads N_ideal 31.51 at tt, 28.54 at slow_cold and 34.01 at fast_hot (``signoff run signoff/core.toml -j 1``, SIGNOFF PASS with DRC clean, LVS matched and the layout fault refused, 200 CPU-seconds).

Ring pair mismatch
------------------

``make mismatch RECORD_JOBS=2`` ran 100 fixed-seed mismatch samples (seeds 2 to 101) of this extracted core at tt, 129 CPU-minutes in all, about 1.3 minutes a sample on one thread. Its nominal run chose code 16 at N = 31.49, with a step of 0.1336 % per LSB.

.. list-table::
   :header-rows: 1

   * - Figure
     - Mean
     - Sigma
     - Least
     - Greatest
   * - Pair mismatch (f_S - f_R)/f at code 0
     - 1.038 %
     - 0.331 %
     - 0.063 %
     - 1.896 %
   * - Step of 1/N per LSB
     - 0.1335 %
     - 0.0010 %
     - 0.1307 %
     - 0.1365 %
   * - Largest departure of 1/N from its line
     - 0.21 LSB
     - 0.03 LSB
     - 0.16 LSB
     - 0.32 LSB
   * - Code whose N lies nearest 32
     - 15.4
     - 2.5
     - 9
     - 23
   * - N at that code
     - 31.95
     - 0.42
     - 31.16
     - 32.84

With the nominal code 16 and the mean step, the bank reaches 6.46 sigma below the typical code and 6.06 sigma above it, against 4 on each side.

Sigma below the estimate
   The pair's sigma fell from 0.404 % on the 1.3/2.6 um core to 0.331 %, where the kit's 1/sqrt(W L) scaling of its threshold and mobility mismatch predicts about 0.43 %. The new devices change the order in which the kit draws, so the two records hold different samples, and a sigma from 100 samples is known only to about 7 %. Even so the gap is about 2.5 of those errors, and its cause was not found. The stage width was chosen from the 0.404 % record, which puts the 0.45 % budget at about 1.05/2.1 um.

Block benches
-------------

Each column is one ``signoff sim`` run of the bench at that corner, by hand, with the typical code 16. The pcomp bench holds bank R at code 31.

.. list-table::
   :header-rows: 1

   * - Bench
     - tt
     - slow_cold
     - fast_hot
   * - delay, share of T_ref (T_ref)
     - 0.270 (8.50 ns)
     - 0.343 (11.91 ns)
     - 0.227 (6.98 ns)
   * - delay, bias current
     - 10.6 uA
     - 7.0 uA
     - 14.9 uA
   * - rangeend, aging MIM and shift
     - 3.871 um, 2.045 %
     - 3.754 um, 2.047 %
     - 4.005 um, 2.045 %
   * - rangeend, N alone and N of the pair over two slips
     - 93.86, 94.39
     - 73.23, 73.41
     - 119.44, 120.83
   * - rangeend, pull_pp
     - 0.0059
     - 0.0033
     - 0.0096
   * - pcomp, decision (clear and near decisions)
     - 0.053 T_ref (5 clear, 13 near)
     - 0.113 T_ref (4 clear, 10 near)
     - 0.044 T_ref (3 clear, 15 near)
   * - pcomp, wrong-polarity cycles
     - 0
     - 1
     - 0
   * - header, drop, and forward bias at VDD 1.32 V, VSTR 1.2 V, -40 C
     - 0.396 %, 145.6 mV
     -
     -

range_end_pull holds at every corner. The delay runs used a copy of ``bench/delay.sp`` with CLOSE_R tied to VSS, because the committed deck still instantiates the core without that port and stops at its netlist. The header bench holds ring R off with CLOSE_R at VDD.

Comparator sampled after the guard at slow_cold
   At slow_cold comparator I flipped Q low at 316.8 ns with D high and DB low at its CLK edge (pcomp, slow_cold). D crossed half of VDD 304 ps after CLK, 4 ps past the bench's 0.3 ns guard, so the bench counted the edge as clear. clki rose about 210 ps after CLK at slow_cold when the clock path was last sized (see Comparator clock path at slow_cold), and the latch was still open when D fell. Q took 1.37 ns to settle, which is the 0.113 T_ref of the decision figure, where the other clear decisions took 0.062 T_ref. The slower reference ring moved the phases at which ring S's edges meet CLK, and this cycle is the first to land in that gap. The fix is a faster clock path in the comparators.

   A probe of that cycle (a copy of the pcomp run at slow_cold with the comparator's inner nets saved, by hand) showed clkb falling 135 ps and clki rising 210 ps after CLK, both inner nodes xp and xn starting to fall at 253 ps, and D already on its way down from 222 ps (90 % of VDD). The extracted core couples D (out_s) to comparator I's outn by 0.49 fF and DB (outb_s) to its outp by 0.44 fF, against 0.05 and 0.09 fF to the other side, so a falling D pulls the wrong output down while the latch is still open. Three changes were each run once at slow_cold on a copy of the project (pcomp, slow_cold, by hand):

   * The clock gate's two series pull-downs at 3.0 um instead of 2.0 um: clkb falls 114 ps and clki rises 174 ps after CLK, and the cycle decides correctly (outp falls, Q stays high). No wrong-polarity cycle, decisions within 0.060 T_ref, 3 clear and 11 near cases. The larger gate slows CLK by 7 ps, so that cycle's D edge now lies 290 ps after CLK and counts as near. This change is kept.
   * D and DB of both real comparators on the second shared input row: the extracted deck stopped with 'timestep too small' at its first time point, and the change was not pursued.
   * The regenerative pair at 1.5 um instead of 1.0 um: the same cycle still went wrong (0.114 T_ref, one wrong-polarity cycle).

   The couplings themselves are left as drawn. Where in the comparator's tracks they arise was not traced.

Lock edge
---------

``make build/records/lock/tt.log build/records/lock/fast_hot.log``, the lock record of ``make lock`` at two of its three corners, ran side by side with other runs, and ``python3 -m berga.lock --record build/records/lock --corners tt fast_hot`` wrote ``build/records/lock.txt`` (2759 CPU-seconds at tt, 2631 at fast_hot). slow_cold was started later on commit d1c64a0 alone (``make build/records/lock/slow_cold.log``, by hand) and stopped during its last point, so it wrote no record. Its first two points beat: N of the pair 99.93 against 99.46 alone at 1.0 % of detune (0.0047 pp of pull) and 166.57 against 164.42 at 0.6 % (0.0078 pp), with ring R alone at 83.99 MHz. The 0.3 % point (N alone 321.8) was not read. The pair beat at every point, so each search stopped at its goal and the lock edge lies below 0.312 % at tt and 0.311 % at fast_hot. Taken through N_alone/N_pair = sqrt(1 - (e/d)^2), the lowest points put the edge e at about 0.13 % at tt and 0.15 % at fast_hot, against 0.12 and 0.14 % on the 1.3/2.6 um core.

.. list-table::
   :header-rows: 1

   * - Corner
     - Detune alone
     - N alone
     - N of the pair
     - Pull (pp)
   * - tt
     - 1.005 %, 0.609 %, 0.312 %
     - 99.52, 164.31, 320.96
     - 100.11, 167.21, 351.76
     - 0.0059, 0.0106, 0.0273
   * - fast_hot
     - 1.005 %, 0.608 %, 0.311 %
     - 99.49, 164.53, 321.67
     - 100.35, 168.37, 367.51
     - 0.0086, 0.0139, 0.0388

Crossings on the narrower core
------------------------------

``make crossings`` ran on the 1.15/2.3 um core with ring R's outputs held, the delay chain with its off switches and the decoupled standby deck (``build/records/crossings.txt``). The comparator and delay-chain runs were made again on commit 4498df6, after the comparator's clock gate was widened, and the rest on the same design before that change, which touches only the comparators. Every level-shifter row (6.9 to 13.8 ns, no rail miss), every delay-chain row (delay_off at most 10.1 nA), every comparator row and every header row was met at every crossing, and the equal-rail standby run at -40 C now runs to its end.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Ring (MHz)
     - Comparator (T_ref)
     - Delay (T_ref)
     - Header drop, forward bias
     - Standby (nA)
   * - ss, 1.08 V, -40 C
     - 83.99
     - 0.060, 0 wrong
     - 0.370
     - 0.70 %, 20.2 mV
     - 4.45
   * - ff, 1.08 V, 125 C
     - 108.79
     - 0.045, 0 wrong
     - 0.225
     - 0.33 %, 16.2 mV
     - 6770, over the stretch row
   * - tt, VDD 1.32 V, VSTR 1.2 V, -40 C
     - 154.68
     - 0.053, 0 wrong
     - 0.337
     - 0.28 %, 145.6 mV
     - 24.9
   * - tt, VDD = VSTR = 1.2 V, 27 C
     - 117.62
     - 0.051, 0 wrong
     - 0.287
     - 0.30 %, 29.8 mV
     - 47.6
   * - tt, VDD = VSTR = 1.2 V, -40 C
     - 131.23
     - 0.056, 0 wrong
     - 0.332
     - 0.31 %, 32.8 mV
     - 16.2
   * - ss with fast passives, -40 C
     - 94.38
     - 0.067, 0 wrong
     - 0.334
     - 0.71 %, 22.7 mV
     - 4.45
   * - ff with slow passives, 125 C
     - 127.89
     - 0.037, 0 wrong
     - 0.265
     - 0.27 %, 129.0 mV
     - 12876, over the stretch row

The ring runs at 84 MHz at ss, 1.08 V and -40 C and at 155 MHz at tt, 1.32 V and -40 C. The 100 to 150 MHz window is a budget of the typical corner, where the ring runs at 117.6 MHz. What the ring's frequency sets elsewhere is held in T_ref or in time by other rows: the delay window (0.225 to 0.370 T_ref at the crossings), the comparator's decision (at most 0.067 T_ref), start-up, whose 100 ns covers rings up to 320 MHz, and N with the typical code held (row n_corners). The frequency at the crossings is therefore a record, not an open item.

CI time
-------

The clean-clone CI run of commit 5b04576 took 54 min 31 s, of which about 13 minutes went to rebuilding the two typical codes one after the other before the macro's sign-off run could start. Each rebuild now stops after the core runs, which choose the code (``python3 -m berga.trim --code-only``), and leaves the confirming macro reading to the trim bench of the sign-off run. The core's rebuild takes 235 to 246 CPU-seconds against about 575. ``make test`` now starts each sign-off run as soon as its own rebuilt code exists, beside pytest and the other runs, and prints each run as one block. The clean-clone CI run of commit 8769dcc took 46 min 16 s on 8 cores with no other jobs, of which the macro's rows took 2438 s and its fault 95 s. It ended with signoff/core.toml and signoff/schematic.toml at SIGNOFF PASS and signoff/berga.toml at SIGNOFF OPEN, 36 of 44 items passed, the 8 failures being the 7 unbuilt model, rtl and flow rows and lv_gate_stress.

