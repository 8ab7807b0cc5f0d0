* BERGA logic in d_cosim
.subckt berga_logic CLK_REF RST_N EN MEAS AC PC_I PC_Q STRB_S_HI NOMB_S_HI ZERO_S_HI
+ NOMB_R_HI ZERO_R_HI STR_S_ON NOM_S_ON ZERO_S_ON NOM_R_ON ZERO_R_ON RING_EN_S RING_EN_R
+ RING_OEN MEAS_ACT DETECT N11 N10 N9 N8 N7 N6 N5 N4 N3 N2 N1 N0 N_VALID N_OVF NSUM14 NSUM13 NSUM12
+ NSUM11 NSUM10 NSUM9 NSUM8 NSUM7 NSUM6 NSUM5 NSUM4 NSUM3 NSUM2 NSUM1 NSUM0 N_DONE VDD VSS

* Sense the inputs at half supply
ain [ CLK_REF RST_N EN MEAS AC PC_I PC_Q STRB_S_HI NOMB_S_HI ZERO_S_HI NOMB_R_HI ZERO_R_HI ]
+ [ dclk_ref drst_n den dmeas dac dpc_i dpc_q dstrb_s_hi dnomb_s_hi dzero_s_hi dnomb_r_hi
+ dzero_r_hi ] berga_logic_in
.model berga_logic_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p

* Run the compiled logic
* Icarus takes the ports in declaration order and each bus from its most
* significant bit, as the subcircuit ports are listed.
* Keep the output delay at 100 ps, about a kit flip-flop's clock to Q. Shorter delays
* let a rejected time step fall behind the shim's time, which Icarus reports as a time
* reversal and which voids the run.
alogic [ dclk_ref drst_n den dmeas dac dpc_i dpc_q dstrb_s_hi dnomb_s_hi dzero_s_hi dnomb_r_hi
+ dzero_r_hi ]
+ [ qstr_s_on qnom_s_on qzero_s_on qnom_r_on qzero_r_on qring_en_s qring_en_r qring_oen qmeas_act qdetect
+ qn11 qn10 qn9 qn8 qn7 qn6 qn5 qn4 qn3 qn2 qn1 qn0 qn_valid qn_ovf qnsum14 qnsum13 qnsum12
+ qnsum11 qnsum10 qnsum9 qnsum8 qnsum7 qnsum6 qnsum5 qnsum4 qnsum3 qnsum2 qnsum1 qnsum0 qn_done ] berga_logic_sim
.model berga_logic_sim d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/berga_logic.vvp"] delay=100p

* Drive the outputs
aout [ qstr_s_on qnom_s_on qzero_s_on qnom_r_on qzero_r_on qring_en_s qring_en_r qring_oen qmeas_act
+ qdetect qn11 qn10 qn9 qn8 qn7 qn6 qn5 qn4 qn3 qn2 qn1 qn0 qn_valid qn_ovf qnsum14 qnsum13
+ qnsum12 qnsum11 qnsum10 qnsum9 qnsum8 qnsum7 qnsum6 qnsum5 qnsum4 qnsum3 qnsum2 qnsum1 qnsum0
+ qn_done ]
+ [ STR_S_ON NOM_S_ON ZERO_S_ON NOM_R_ON ZERO_R_ON RING_EN_S RING_EN_R RING_OEN MEAS_ACT DETECT N11 N10
+ N9 N8 N7 N6 N5 N4 N3 N2 N1 N0 N_VALID N_OVF NSUM14 NSUM13 NSUM12 NSUM11 NSUM10 NSUM9 NSUM8
+ NSUM7 NSUM6 NSUM5 NSUM4 NSUM3 NSUM2 NSUM1 NSUM0 N_DONE ] berga_logic_out
.model berga_logic_out dac_bridge out_low=0 out_high={vdd} t_rise=20p t_fall=20p
.ends berga_logic
