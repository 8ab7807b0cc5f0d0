* BERGA clock delay chain
.subckt berga_delay VDD VSS EN IN OUT

* enable inverter
* The pull-down is hv, because an lv one leaks about 2 nA at ff and 125 C while EN is low.
* enb falls only as the chain starts, so its slower edge costs nothing.
xen_n enb EN VSS VSS sg13_hv_nmos w=0.6u l=0.45u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xen_p enb EN VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* reference leg
* The switch is hv, because a 2 um lv one leaked about 27 nA through the resistor into the vbn
* clamp at ff and 125 C. At 10 um it drops about 18 mV at slow_cold, and the resistor still sets the current.
xb_sw rtop enb VDD VDD sg13_hv_pmos w=10u l=0.4u as=3.4p ad=3.4p ps=20.68u pd=20.68u
* 440 squares, about 115 kOhm, set about 7 uA at tt
xb_r rtop vbn VSS rppd w=0.5u l=220u
xb_dn vbn vbn VSS VSS sg13_lv_nmos w=1.0u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* PMOS leg
* half the reference current, to save bias power
xb_mn mn_d vbn VSS VSS sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* An hv switch sits under vbp, because the long lv NMOS alone leaked about 26 nA into the vbp clamp
* at ff and 125 C. At 1 um it drops about 22 mV at slow_cold and leaves the mirror in saturation.
xb_mnsw vbp EN mn_d VSS sg13_hv_nmos w=1.0u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xb_dp vbp vbp VDD VDD sg13_lv_pmos w=1.5u l=0.5u as=0.51p ad=0.51p ps=3.68u pd=3.68u

* power-down clamps
* both bias lines are pulled to their off rails, so every starving device is fully off
xb_offn vbn enb VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xb_offp vbp EN VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* input gate, x = NAND(IN, EN)
* x is held high while EN is low, so the stages below sit in their least-leaking state whatever IN
* does. Each off stage then leaks only through its small inverter device.
xi_na x IN i1 VSS sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.057p pd=1.88u ps=0.19u
* The IN devices are 0.6 um, so IN sees about the gate load of the first stage it drove before.
* The EN pull-down is hv, because with IN high an lv device here leaks about 4 nA at ff and 125 C.
xi_nb i1 EN VSS VSS sg13_hv_nmos w=1.0u l=0.45u ad=0.095p as=0.34p pd=0.19u ps=2.68u
xi_pa x IN VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xi_pb x EN VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* starved stages
xs1 x d1 VDD VSS vbn vbp berga_delay_stage
xs2 d1 d2 VDD VSS vbn vbp berga_delay_stage
xs3 d2 d3 VDD VSS vbn vbp berga_delay_stage
xs4 d3 d4 VDD VSS vbn vbp berga_delay_stage

* stage loads
* about 5.2 fF of MIM each sets about 0.31 T_ref at tt with the small inverter devices below
xc1 d1 VSS cap_cmim w=1.8u l=1.8u
xc2 d2 VSS cap_cmim w=1.8u l=1.8u
xc3 d3 VSS cap_cmim w=1.8u l=1.8u
xc4 d4 VSS cap_cmim w=1.8u l=1.8u

* stage clamps
* with the bias off every stage output would float, so the outputs are clamped low and high in turn,
* at the levels that the held-high x gives them
* no clamp fights its stage, because the starving devices are off whatever x does
xk1 d1 enb VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xk2 d2 EN VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xk3 d3 enb VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xk4 d4 EN VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* output driver, OUT = NOR(d4, enb)
* The pull-up is two PMOS in series, both off while EN is low, because a single 1.2 um PMOS
* leaked about 18 nA at ff and 125 C with OUT held low. The enb device is hv, since two lv ones
* still leaked about 9 nA, and 6 um wide so that it adds little to the rising edge.
* The 1.6 um lv PMOS in series with it drives CLK about as the single 1.2 um PMOS did, and the
* 0.6 um pull-down is the one from before. The enb pull-down only holds OUT low, so it is small.
xo_na OUT d4 VSS VSS sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xo_nb OUT enb VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xo_pa OUT d4 o2 VDD sg13_lv_pmos w=1.6u l=0.13u ad=0.544p as=0.152p pd=3.88u ps=0.19u
xo_pb o2 enb VDD VDD sg13_hv_pmos w=6u l=0.4u ad=0.57p as=2.04p pd=0.19u ps=12.68u

* estimated wire loads
xw_vbn vbn VSS cparasitic c=2f
xw_vbp vbp VSS cparasitic c=2f
xw_x x VSS cparasitic c=1f
xw_d1 d1 VSS cparasitic c=1f
xw_d2 d2 VSS cparasitic c=1f
xw_d3 d3 VSS cparasitic c=1f
xw_d4 d4 VSS cparasitic c=1f
.ends berga_delay

.subckt berga_delay_stage A Y VDD VSS VBN VBP
* starving devices carry twice the reference current on both sides
xsn sn VBN VSS VSS sg13_lv_nmos w=2.0u l=0.5u as=0.68p ad=0.38p ps=4.68u pd=2.38u
xsp sp VBP VDD VDD sg13_lv_pmos w=6.0u l=0.5u as=2.04p ad=1.14p ps=12.68u pd=6.38u
* The inverter devices are small, since they only switch the starved current, and they set an off
* stage's leakage. The PMOS is long because an lv PMOS at 0.26 um leaks about a fifth as much per um at 125 C.
xn Y A sn VSS sg13_lv_nmos w=0.3u l=0.13u as=0.057p ad=0.102p ps=0.68u pd=1.28u
xp Y A sp VDD sg13_lv_pmos w=0.6u l=0.26u as=0.114p ad=0.204p ps=0.98u pd=1.88u
.ends berga_delay_stage
