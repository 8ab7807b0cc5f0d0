* BERGA trim bank
.subckt berga_trim TAP VSS B4 B3 B2 B1 B0

* unit capacitors
* kit minimum MIM, 1.14 um square, about 2.13 fF with its fringe
xc4_0 TAP bot4_0 cap_cmim w=1.14u l=1.14u
xc4_1 TAP bot4_0 cap_cmim w=1.14u l=1.14u
xc4_2 TAP bot4_0 cap_cmim w=1.14u l=1.14u
xc4_3 TAP bot4_0 cap_cmim w=1.14u l=1.14u
xc4_4 TAP bot4_1 cap_cmim w=1.14u l=1.14u
xc4_5 TAP bot4_1 cap_cmim w=1.14u l=1.14u
xc4_6 TAP bot4_1 cap_cmim w=1.14u l=1.14u
xc4_7 TAP bot4_1 cap_cmim w=1.14u l=1.14u
xc4_8 TAP bot4_2 cap_cmim w=1.14u l=1.14u
xc4_9 TAP bot4_2 cap_cmim w=1.14u l=1.14u
xc4_10 TAP bot4_2 cap_cmim w=1.14u l=1.14u
xc4_11 TAP bot4_2 cap_cmim w=1.14u l=1.14u
xc4_12 TAP bot4_3 cap_cmim w=1.14u l=1.14u
xc4_13 TAP bot4_3 cap_cmim w=1.14u l=1.14u
xc4_14 TAP bot4_3 cap_cmim w=1.14u l=1.14u
xc4_15 TAP bot4_3 cap_cmim w=1.14u l=1.14u
xc3_0 TAP bot3_0 cap_cmim w=1.14u l=1.14u
xc3_1 TAP bot3_0 cap_cmim w=1.14u l=1.14u
xc3_2 TAP bot3_0 cap_cmim w=1.14u l=1.14u
xc3_3 TAP bot3_0 cap_cmim w=1.14u l=1.14u
xc3_4 TAP bot3_1 cap_cmim w=1.14u l=1.14u
xc3_5 TAP bot3_1 cap_cmim w=1.14u l=1.14u
xc3_6 TAP bot3_1 cap_cmim w=1.14u l=1.14u
xc3_7 TAP bot3_1 cap_cmim w=1.14u l=1.14u
xc2_0 TAP bot2 cap_cmim w=1.14u l=1.14u
xc2_1 TAP bot2 cap_cmim w=1.14u l=1.14u
xc2_2 TAP bot2 cap_cmim w=1.14u l=1.14u
xc2_3 TAP bot2 cap_cmim w=1.14u l=1.14u
xc1_0 TAP bot1 cap_cmim w=1.14u l=1.14u
xc1_1 TAP bot1 cap_cmim w=1.14u l=1.14u
xc0_0 TAP bot0 cap_cmim w=1.14u l=1.14u

* bit switches
* 0.3 um per unit keeps each unit's RC near 10 ps, far below a stage delay. Every column of four
* units has its own bottom plate and switch, so an off bit sees only its own column's wiring.
xs4_0 bot4_0 B4 VSS VSS sg13_lv_nmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
xs4_1 bot4_1 B4 VSS VSS sg13_lv_nmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
xs4_2 bot4_2 B4 VSS VSS sg13_lv_nmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
xs4_3 bot4_3 B4 VSS VSS sg13_lv_nmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
xs3_0 bot3_0 B3 VSS VSS sg13_lv_nmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
xs3_1 bot3_1 B3 VSS VSS sg13_lv_nmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
xs2 bot2 B2 VSS VSS sg13_lv_nmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
xs1 bot1 B1 VSS VSS sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xs0 bot0 B0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
.ends berga_trim
