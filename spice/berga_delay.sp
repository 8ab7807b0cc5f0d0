* BERGA clock delay chain
.subckt berga_delay VDD VSS EN IN OUT

* enable inverter
xen_n enb EN VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xen_p enb EN VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* reference leg
* the switch is wide so that it drops a few mV, and the resistor alone sets the current
xb_sw rtop enb VDD VDD sg13_lv_pmos w=2.0u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* 440 squares, about 115 kOhm, set about 7 uA at tt
xb_r rtop vbn VSS rppd w=0.5u l=220u
xb_dn vbn vbn VSS VSS sg13_lv_nmos w=1.0u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* PMOS leg
* half the reference current, to save bias power
xb_mn vbp vbn VSS VSS sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xb_dp vbp vbp VDD VDD sg13_lv_pmos w=1.5u l=0.5u as=0.51p ad=0.51p ps=3.68u pd=3.68u

* power-down clamps
* both bias lines are pulled to their off rails, so every starving device is fully off
xb_offn vbn enb VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xb_offp vbp EN VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* starved stages
xs1 IN d1 VDD VSS vbn vbp berga_delay_stage
xs2 d1 d2 VDD VSS vbn vbp berga_delay_stage
xs3 d2 d3 VDD VSS vbn vbp berga_delay_stage
xs4 d3 d4 VDD VSS vbn vbp berga_delay_stage

* stage loads
* about 7.8 fF of MIM each, like the ring's own node loads, sets about 0.28 T_ref at tt
xc1 d1 VSS cap_cmim w=2.2u l=2.2u
xc2 d2 VSS cap_cmim w=2.2u l=2.2u
xc3 d3 VSS cap_cmim w=2.2u l=2.2u
xc4 d4 VSS cap_cmim w=2.2u l=2.2u

* stage clamps
* with the bias off every stage output would float, so the outputs are clamped low and high in turn
* no clamp fights its stage, because the starving devices are off whatever IN does
xk1 d1 enb VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xk2 d2 EN VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xk3 d3 enb VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xk4 d4 EN VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* output gate, OUT = d4 AND EN
xo_na ob d4 o1 VSS sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.057p pd=1.88u ps=0.19u
xo_nb o1 EN VSS VSS sg13_lv_nmos w=0.6u l=0.13u ad=0.057p as=0.204p pd=0.19u ps=1.88u
xo_pa ob d4 VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xo_pb ob EN VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xo_in OUT ob VSS VSS sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xo_ip OUT ob VDD VDD sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u

* estimated wire loads
xw_vbn vbn VSS cparasitic c=2f
xw_vbp vbp VSS cparasitic c=2f
xw_d1 d1 VSS cparasitic c=1f
xw_d2 d2 VSS cparasitic c=1f
xw_d3 d3 VSS cparasitic c=1f
xw_d4 d4 VSS cparasitic c=1f
xw_ob ob VSS cparasitic c=1f
.ends berga_delay

.subckt berga_delay_stage A Y VDD VSS VBN VBP
* starving devices carry twice the reference current on both sides
xsn sn VBN VSS VSS sg13_lv_nmos w=2.0u l=0.5u as=0.68p ad=0.38p ps=4.68u pd=2.38u
xsp sp VBP VDD VDD sg13_lv_pmos w=6.0u l=0.5u as=2.04p ad=1.14p ps=12.68u pd=6.38u
xn Y A sn VSS sg13_lv_nmos w=0.5u l=0.13u as=0.095p ad=0.17p ps=0.88u pd=1.68u
xp Y A sp VDD sg13_lv_pmos w=1.0u l=0.13u as=0.19p ad=0.34p ps=1.38u pd=2.68u
.ends berga_delay_stage
