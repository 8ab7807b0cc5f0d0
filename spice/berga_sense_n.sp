* BERGA NMOS clamp gate sense
.subckt berga_sense_n VDD VSS IN OUT

* invert onto VDD
* hv devices, because IN swings to VSTR, which is above the lv gate limit in stress
* The strong NMOS and the weak, long PMOS move the trip point down to about 0.4 V, so the logic
* reads a clamp as off only once its gate is near its threshold.
xn OUT IN VSS VSS sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xp OUT IN VDD VDD sg13_hv_pmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* add wire load
xw_out OUT VSS cparasitic c=1f
.ends berga_sense_n
