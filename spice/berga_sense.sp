* BERGA PMOS switch gate sense
.subckt berga_sense VDD VSS IN OUT

* invert onto VDD
* hv devices, because IN swings to VSTR, which is above the lv gate limit in stress
* The strong PMOS and the weak, long NMOS move the trip point up to about VDD - 0.45 V, so the logic
* reads a header PMOS as off only once its own gate drive has nearly gone.
xn OUT IN VSS VSS sg13_hv_nmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xp OUT IN VDD VDD sg13_hv_pmos w=2u l=0.4u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* add wire load
xw_out OUT VSS cparasitic c=1f
.ends berga_sense
