* BERGA header gate sense
.subckt berga_sense VDD VSS IN OUT

* invert onto VDD
* hv devices, because IN swings to VSTR, which is above the lv gate limit in stress
xn OUT IN VSS VSS sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp OUT IN VDD VDD sg13_hv_pmos w=1.0u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* add wire load
xw_out OUT VSS cparasitic c=1f
.ends berga_sense
