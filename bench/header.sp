BERGA header S mode changes
.include ../spice/berga_header.sp
.include ../spice/berga_lshift.sp
.include ../spice/berga_vddlow.sp
.include ../spice/berga_sense.sp
.include ../spice/berga_sense_n.sp
.include ../spice/berga_sense_vstr.sp
.include ../spice/berga_ring.sp
.include ../spice/berga_trim.sp
.include ../spice/berga_pcomp.sp
.include ../spice/berga_core.sp
.include berga_logic_cosim.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.param vdd=1.2 vstress=1.5

* supplies
* VSTR comes up first, as the datasheet requires, and every node starts at 0 V.
vvdd vdd_src 0 pwl(0 0 40n 0 60n {vdd})
rvdd vdd_src vdd 0.5
vvstr vstr_src 0 pwl(0 0 20n {vstress})
rvstr vstr_src vstr 0.5

* controller
* Reset pulses low once VDD is up, so the logic sees its falling edge.
* Twenty mode changes cover every ordered pair of off, DC stress, AC stress and measure:
* off, DC, AC, measure, off, AC, DC, measure, AC, off, measure, DC, off, DC, measure, off,
* AC, measure, DC, AC, off, one every 70 ns from 150 ns. MEAS and AC move only where they
* are ignored (MEAS while EN is low, AC in measure), so each change is a single pin edge.
vrst rst_src 0 pwl(0 {vdd} 70n {vdd} 70.1n 0 80n 0 80.1n {vdd})
vmode_en en_src 0 pwl(0 0 150n 0 150.1n {vdd} 360n {vdd} 360.1n 0 430n 0 430.1n {vdd} 710n {vdd}
+ 710.1n 0 780n 0 780.1n {vdd} 920n {vdd} 920.1n 0 990n 0 990.1n {vdd} 1130n {vdd} 1130.1n 0
+ 1200n 0 1200.1n {vdd} 1480n {vdd} 1480.1n 0)
vmode_meas meas_src 0 pwl(0 0 290n 0 290.1n {vdd} 395n {vdd} 395.1n 0 570n 0 570.1n {vdd} 640n {vdd}
+ 640.1n 0 745n 0 745.1n {vdd} 850n {vdd} 850.1n 0 1060n 0 1060.1n {vdd} 1165n {vdd} 1165.1n 0
+ 1270n 0 1270.1n {vdd} 1340n {vdd} 1340.1n 0)
vmode_ac ac_src 0 pwl(0 0 220n 0 220.1n {vdd} 325n {vdd} 325.1n 0 395n 0 395.1n {vdd} 500n {vdd}
+ 500.1n 0 605n 0 605.1n {vdd} 745n {vdd} 745.1n 0 1165n 0 1165.1n {vdd} 1305n {vdd} 1305.1n 0
+ 1410n 0 1410.1n {vdd})
rrst rst_src rst_n 1k
ren en_src en 1k
rmeas meas_src meas 1k
rac ac_src ac 1k
xbuf_en en_l en vdd 0 sg13g2_buf_1
xbuf_meas meas_l meas vdd 0 sg13g2_buf_1
xbuf_ac ac_l ac vdd 0 sg13g2_buf_1
xbuf_rst rst_l rst_n vdd 0 sg13g2_buf_1

* reference clock
* Ring R is not in this bench, so CLK_REF runs from VDD's rise at ring R's rate. The logic moves
* header S only on its synchronised MEAS. Header R's sensed gates are held as switched, so OEN waits
* for header S alone.
vclk clk_src 0 pulse(0 {vdd} 60n 50p 50p 3.87n 7.84n)
rclk clk_src clk_in 1k
xbuf_clk clk clk_in vdd 0 sg13g2_buf_1

* logic
xlogic clk rst_l en_l meas_l ac_l 0 0 l_strb l_nomb l_zero 0 0
+ l_str_on l_nom_on l_zero_on l_nom_r_on l_zero_r_on l_ring_en l_ring_en_r l_ring_oen l_meas_act detect
+ n11 n10 n9 n8 n7 n6 n5 n4 n3 n2 n1 n0 n_valid n_ovf
+ nsum14 nsum13 nsum12 nsum11 nsum10 nsum9 nsum8 nsum7 nsum6 nsum5 nsum4 nsum3 nsum2 nsum1 nsum0 n_done
+ vdd 0 berga_logic

* logic outputs into the shifters
xbuf_str str_on l_str_on vdd 0 sg13g2_buf_1
xbuf_nom nom_on l_nom_on vdd 0 sg13g2_buf_1
xinv_zero zero_off l_zero_on vdd 0 sg13g2_inv_1
xbuf_en_ring ring_en l_ring_en vdd 0 sg13g2_buf_1
xbuf_oen ring_oen l_ring_oen vdd 0 sg13g2_buf_1

* level shifters and VDD detector
xvddlow vdd vstr 0 vddlow berga_vddlow
xls_str vdd vstr vstr 0 vddlow str_on ls_str strb berga_lshift
xls_nom vdd vstr vstr 0 vddlow nom_on ls_nom nomb berga_lshift
xls_zero vdd vstr vstr 0 vddlow zero_off ls_zerob zero berga_lshift
xls_en vdd vstr vvdd 0 vddlow ring_en ring_en_out ls_enb berga_lshift
xls_oen vdd vstr vvdd 0 vddlow ring_oen oen ls_oenb berga_lshift

* header S and ring S of the core
* Ring R stays unpowered with its outputs held, and bank S is held until the ring outputs open, as
* in the macro.
xdut vdd vstr vstr 0 vvdd strb nomb zero berga_header
xcore vdd 0 vvdd 0 ring_en_out 0 oen 0 0 0 0 0 0 hold_s 0 0 out_r pc_i pc_q vdd berga_core
xinv_hold hold_on l_ring_oen vdd 0 sg13g2_inv_1
xhold_up vdd hold_on hold_s 0 sg13_lv_nmos w=1.0u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xhold_down hold_s l_ring_oen 0 0 sg13_lv_nmos w=1.0u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* header gates into the logic
xsense_strb vdd vstr 0 strb sense_strb berga_sense_vstr
xsense_nomb vdd 0 nomb sense_nomb berga_sense
xsense_zero vdd 0 zero sense_zero berga_sense_n
xbuf_strb l_strb sense_strb vdd 0 sg13g2_buf_1
xinv_nomb l_nomb sense_nomb vdd 0 sg13g2_inv_1
xinv_zero_sense l_zero sense_zero vdd 0 sg13g2_inv_1

* estimated wire loads
* as in the macro, outside the drawn core
xw_strb strb 0 cparasitic c=8f
xw_nomb nomb 0 cparasitic c=8f
xw_zero zero 0 cparasitic c=8f
xw_en ring_en_out 0 cparasitic c=4f
xw_oen oen 0 cparasitic c=4f
xw_vvdd vvdd 0 cparasitic c=20f

* The step cap in tran is the co-simulation delay, because a longer rejected step fell behind the Icarus shim.
.options method=gear reltol=1e-3
.control
set wr_singlescale
set wr_vecnames
save v(en) v(meas) v(ac) v(vdd) v(vstr) v(vvdd) v(strb) v(nomb) v(zero)
tran 50p 1550n 0 100p uic
wrdata header.txt v(en) v(meas) v(ac) v(vdd) v(vstr) v(vvdd) v(strb) v(nomb) v(zero)
.endc
.end
