* BERGA macro with its logic in d_cosim
.subckt berga_dut VDD VSTR VSS EN MEAS AC RST_N TRIM4 TRIM3 TRIM2 TRIM1 TRIM0
+ N11 N10 N9 N8 N7 N6 N5 N4 N3 N2 N1 N0 N_VALID N_OVF N_DONE DETECT

* analog macro
xmacro VDD VSTR VSS TRIM4 TRIM3 TRIM2 TRIM1 TRIM0
+ str_s_on nom_s_on zero_s_on nom_r_on zero_r_on ring_en_s ring_en_r ring_oen meas_act
+ clk_ref pc_i pc_q strb_s nomb_s zero_s nomb_r zero_r berga

* controller pins
xbuf_en en_l EN VDD VSS sg13g2_buf_1
xbuf_meas meas_l MEAS VDD VSS sg13g2_buf_1
xbuf_ac ac_l AC VDD VSS sg13g2_buf_1
xbuf_rst rst_l RST_N VDD VSS sg13g2_buf_1

* logic
xlogic clk_ref rst_l en_l meas_l ac_l pc_i pc_q strb_s nomb_s zero_s nomb_r zero_r
+ str_s_on nom_s_on zero_s_on nom_r_on zero_r_on ring_en_s ring_en_r ring_oen meas_act DETECT
+ N11 N10 N9 N8 N7 N6 N5 N4 N3 N2 N1 N0 N_VALID N_OVF
+ nsum14 nsum13 nsum12 nsum11 nsum10 nsum9 nsum8 nsum7 nsum6 nsum5 nsum4 nsum3 nsum2 nsum1 nsum0 N_DONE
+ VDD VSS berga_logic
.ends berga_dut
