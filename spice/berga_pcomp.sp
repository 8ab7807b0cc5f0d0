* BERGA phase comparator
.subckt berga_pcomp VDD VSS CLK RSTB D DB Q

* clock gate
* RSTB forces precharge whatever CLK does, so a held reset leaves every gate input at a rail.
* The pull-down starts each decision, so it is sized for speed and the pull-ups only for precharge.
* 3.0 um brings clki up about 35 ps sooner at slow_cold (174 against 210 ps after CLK), so that an input
* edge at the bench's 0.3 ns guard after CLK can no longer tip the latch through the inputs' coupling.
xg_na clkb CLK g1 VSS sg13_lv_nmos w=3.0u l=0.13u ad=1.02p as=0.285p pd=6.68u ps=0.19u
xg_nb g1 RSTB VSS VSS sg13_lv_nmos w=3.0u l=0.13u ad=0.285p as=1.02p pd=0.19u ps=6.68u
xg_pa clkb CLK VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xg_pb clkb RSTB VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* clock driver
* drives the tail, the bleeds and four precharge gates, about 14 fF with their wiring
* The falling edge only starts the precharge, so the pull-down is small to keep clkb light.
xg_in clki clkb VSS VSS sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xg_ip clki clkb VDD VDD sg13_lv_pmos w=3.0u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u

* tail
* three times the input pair's width keeps the tail node low, so the pair decides early in each cycle
xtail tail clki VSS VSS sg13_lv_nmos w=3.0u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u

* input pair
* 1 um keeps the ring driver's load near 2 fF
xin_p xp D tail VSS sg13_lv_nmos w=1.0u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xin_n xn DB tail VSS sg13_lv_nmos w=1.0u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* bleed
* D and DB are both low for most of a ring stage after each falling D edge, and the input pair can stop
* mid-decision with one output floating half-way. The bleeds keep both sides falling until the pair resolves.
xbl_p xp clki tail VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xbl_n xn clki tail VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* regenerative pair
xlat_np outp outn xp VSS sg13_lv_nmos w=1.0u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xlat_nn outn outp xn VSS sg13_lv_nmos w=1.0u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xlat_pp outp outn VDD VDD sg13_lv_pmos w=1.0u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xlat_pn outn outp VDD VDD sg13_lv_pmos w=1.0u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* precharge
* the inner nodes are precharged too, to avoid a memory of the last decision
xpre_op outp clki VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpre_on outn clki VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpre_xp xp clki VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpre_xn xn clki VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* set side, Q = NAND(outp, QB)
xsr_na Q outp s1 VSS sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.057p pd=1.88u ps=0.19u
xsr_nb s1 qb VSS VSS sg13_lv_nmos w=0.6u l=0.13u ad=0.057p as=0.204p pd=0.19u ps=1.88u
xsr_pa Q outp VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xsr_pb Q qb VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* reset side, QB = NAND(outn, Q, RSTB)
* three in series, so 0.9 um keeps the pull-down near the set side's
xrr_na qb outn r1 VSS sg13_lv_nmos w=0.9u l=0.13u ad=0.306p as=0.086p pd=2.48u ps=0.19u
xrr_nb r1 Q r2 VSS sg13_lv_nmos w=0.9u l=0.13u ad=0.086p as=0.086p pd=0.19u ps=0.19u
xrr_nc r2 RSTB VSS VSS sg13_lv_nmos w=0.9u l=0.13u ad=0.086p as=0.306p pd=0.19u ps=2.48u
xrr_pa qb outn VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xrr_pb qb Q VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xrr_pc qb RSTB VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
.ends berga_pcomp
