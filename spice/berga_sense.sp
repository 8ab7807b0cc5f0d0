* BERGA PMOS switch gate sense
.subckt berga_sense VDD VSS IN OUT

* invert onto VDD
* hv devices, because IN swings to VSTR, which is above the lv gate limit in stress
* The strong PMOS and the weak, long NMOS keep the trip point 60 to 120 mV of gate drive below the
* hv PMOS threshold at every corner and supply, so the logic reads a header PMOS as off only once it
* has stopped conducting. A 2 um NMOS tripped 24 mV above it at ff, 125 C and VDD 1.32 V, and a 20 um
* one took up to 18 ns to read the switch off.
xn OUT IN VSS VSS sg13_hv_nmos w=0.3u l=5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xp OUT IN VDD VDD sg13_hv_pmos w=8u l=0.4u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u

* add wire load
xw_out OUT VSS cparasitic c=1f
.ends berga_sense
