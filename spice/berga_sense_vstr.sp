* BERGA VSTR switch gate sense
.subckt berga_sense_vstr VDD VSTR VSS IN OUT

* replica of the VSTR switch
* The replica's source sits on VSTR, the switch's own source, and the long NMOS lets it win only
* once its gate drive is under the hv threshold, so the logic reads the switch as off only then.
* The NMOS takes IN too, so neither settled state draws current.
* The sizes are those of the VDD switch sense, whose trip lies 60 to 120 mV of drive below the threshold.
xrep mid IN VSTR VSTR sg13_hv_pmos w=8u l=0.4u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xload mid IN VSS VSS sg13_hv_nmos w=0.3u l=5u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* invert onto VDD
* hv devices, because MID swings to VSTR
xn OUT mid VSS VSS sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xp OUT mid VDD VDD sg13_hv_pmos w=0.6u l=0.4u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* add wire loads
xw_mid mid VSS cparasitic c=1f
xw_out OUT VSS cparasitic c=1f
.ends berga_sense_vstr
