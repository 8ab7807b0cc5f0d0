* BERGA analog macro
.subckt berga VDD VSTR VSS TRIM4 TRIM3 TRIM2 TRIM1 TRIM0
+ L_STR_S_ON L_NOM_S_ON L_ZERO_S_ON L_NOM_R_ON L_ZERO_R_ON L_RING_EN_S L_RING_EN_R L_RING_OEN L_MEAS_ACT
+ L_CLK_REF L_PC_I L_PC_Q L_STRB_S L_NOMB_S L_ZERO_S L_NOMB_R L_ZERO_R

* core
xcore VDD VSS vvdd_s vvdd_r en_s en_r oen_s oen_r t4 t3 t2 t1 t0 hold_s clkd rstb out_r pc_i pc_q close_r berga_core

* headers
* Header R's stress switch has its source on VVDD_R and its gate on VSTR, so it never conducts.
xhead_s VDD VSTR VSTR VSS vvdd_s strb_s nomb_s zero_s berga_header
xhead_r VDD vvdd_r VSTR VSS vvdd_r VSTR nomb_r zero_r berga_header

* level shifters
* Every shifter clears to its low-input state while VDD is absent, so VVDD is clamped and the rings are off.
* The clamps therefore take the inverted request and drive ZERO from OUTB.
* Ring enables switch between 0 V and their own ring's VVDD.
xvddlow VDD VSTR VSS vddlow berga_vddlow
xls_str_s VDD VSTR VSTR VSS vddlow str_s_on ls_str_s strb_s berga_lshift
xls_nom_s VDD VSTR VSTR VSS vddlow nom_s_on ls_nom_s nomb_s berga_lshift
xls_zero_s VDD VSTR VSTR VSS vddlow zero_s_off ls_zerob_s zero_s berga_lshift
xls_en_s VDD VSTR vvdd_s VSS vddlow ring_en_s en_s ls_enb_s berga_lshift
xls_oen_s VDD VSTR vvdd_s VSS vddlow ring_oen oen_s ls_oenb_s berga_lshift
xls_nom_r VDD VSTR VSTR VSS vddlow nom_r_on ls_nom_r nomb_r berga_lshift
xls_zero_r VDD VSTR VSTR VSS vddlow zero_r_off ls_zerob_r zero_r berga_lshift
xls_en_r VDD VSTR vvdd_r VSS vddlow ring_en_r en_r ls_enb_r berga_lshift
* Ring R's outputs open with its enable, because CLK_REF must run before header S changes over.
xls_oen_r VDD VSTR vvdd_r VSS vddlow ring_en_r oen_r ls_oenb_r berga_lshift

* delay chain
xdelay VDD VSS meas_act out_r clkd berga_delay

* logic outputs into the analog blocks
xbuf_str_s str_s_on L_STR_S_ON VDD VSS sg13g2_buf_1
xbuf_nom_s nom_s_on L_NOM_S_ON VDD VSS sg13g2_buf_1
xinv_zero_s_on zero_s_off L_ZERO_S_ON VDD VSS sg13g2_inv_1
xbuf_nom_r nom_r_on L_NOM_R_ON VDD VSS sg13g2_buf_1
xinv_zero_r_on zero_r_off L_ZERO_R_ON VDD VSS sg13g2_inv_1
xbuf_en_s ring_en_s L_RING_EN_S VDD VSS sg13g2_buf_1
xbuf_en_r ring_en_r L_RING_EN_R VDD VSS sg13g2_buf_1
xbuf_oen ring_oen L_RING_OEN VDD VSS sg13g2_buf_1
xbuf_meas meas_act L_MEAS_ACT VDD VSS sg13g2_buf_1
xbuf_rstb rstb L_MEAS_ACT VDD VSS sg13g2_buf_1
* Bank S is held until the ring outputs open, and ring S stays stopped until then, so its
* plates are released with the tap at 0 V whatever the stress mode before.
xinv_hold hold_on L_RING_OEN VDD VSS sg13g2_inv_1

* bank S hold level
* A source follower sets HOLD_S a threshold below VDD. Bank S's plates dip below ground on each
* ring S edge in AC stress, and a gate held at VDD would see more than VDD across its oxide.
xhold_up VDD hold_on hold_s VSS sg13_lv_nmos w=1.0u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xhold_down hold_s L_RING_OEN VSS VSS sg13_lv_nmos w=1.0u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* hold ring R's outputs outside measure mode
* Ring R's drivers sit on VVDD_R, which is 0 V in stress and off, so OUT_R would float into the
* CLK_REF buffer and the delay chain on VDD. The core holds ring R's other three outputs on the
* same close_r. 1 um keeps the dips that ring S couples into OUT_R in AC stress small against the
* CLK_REF buffer's oxide, and adds about 1 fF to OUT_R in measure mode.
xinv_close_r close_r L_RING_EN_R VDD VSS sg13g2_inv_1
xhold_out_r out_r close_r VSS VSS sg13_lv_nmos w=1.0u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* trim pins into the reference bank
xbuf_t4 t4 TRIM4 VDD VSS sg13g2_buf_1
xbuf_t3 t3 TRIM3 VDD VSS sg13g2_buf_1
xbuf_t2 t2 TRIM2 VDD VSS sg13g2_buf_1
xbuf_t1 t1 TRIM1 VDD VSS sg13g2_buf_1
xbuf_t0 t0 TRIM0 VDD VSS sg13g2_buf_1

* analog signals into the logic
xbuf_clk L_CLK_REF out_r VDD VSS sg13g2_buf_1
xbuf_pc_i L_PC_I pc_i VDD VSS sg13g2_buf_1
xbuf_pc_q L_PC_Q pc_q VDD VSS sg13g2_buf_1

* header gates into the logic
* each gate swings to VSTR, so an hv inverter on VDD senses it before the kit inverter
* The VSTR switch is sensed by a replica on VSTR, its own source, and keeps the gate's polarity.
xsense_strb_s VDD VSTR VSS strb_s sense_strb_s berga_sense_vstr
xsense_nomb_s VDD VSS nomb_s sense_nomb_s berga_sense
xsense_zero_s VDD VSS zero_s sense_zero_s berga_sense_n
xsense_nomb_r VDD VSS nomb_r sense_nomb_r berga_sense
xsense_zero_r VDD VSS zero_r sense_zero_r berga_sense_n
xbuf_strb_s L_STRB_S sense_strb_s VDD VSS sg13g2_buf_1
xinv_nomb_s L_NOMB_S sense_nomb_s VDD VSS sg13g2_inv_1
xinv_zero_s L_ZERO_S sense_zero_s VDD VSS sg13g2_inv_1
xinv_nomb_r L_NOMB_R sense_nomb_r VDD VSS sg13g2_inv_1
xinv_zero_r L_ZERO_R sense_zero_r VDD VSS sg13g2_inv_1

* estimated wire loads
* header controls run about 100 um from the shifters to the switch gates
xw_strb_s strb_s VSS cparasitic c=8f
xw_nomb_s nomb_s VSS cparasitic c=8f
xw_zero_s zero_s VSS cparasitic c=8f
xw_nomb_r nomb_r VSS cparasitic c=8f
xw_zero_r zero_r VSS cparasitic c=8f
xw_en_s en_s VSS cparasitic c=4f
xw_en_r en_r VSS cparasitic c=4f
xw_oen_s oen_s VSS cparasitic c=4f
xw_oen_r oen_r VSS cparasitic c=4f
xw_meas meas_act VSS cparasitic c=6f
xw_rstb rstb VSS cparasitic c=6f
xw_vvdd_s vvdd_s VSS cparasitic c=20f
xw_vvdd_r vvdd_r VSS cparasitic c=20f
.ends berga
