* BERGA level shifter
.subckt berga_lshift VDD VHI VOUT VSS CLR IN OUT OUTB

* invert the input
xinv_n inb IN VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xinv_p inb IN VDD VDD sg13_lv_pmos w=1.0u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* pull the latch down
* 1.2 um overcomes a fully on load at slow_cold, where the gate sees 1.08 V against 1.5 V on the load
xpull hold_b IN VSS VSS sg13_hv_nmos w=1.2u l=0.45u as=0.408p ad=0.408p ps=3.08u pd=3.08u
xpull_b hold inb VSS VSS sg13_hv_nmos w=1.2u l=0.45u as=0.408p ad=0.408p ps=3.08u pd=3.08u

* clear the latch without VDD
* CLR forces the state of a low IN while the input inverter has no supply
xclear hold CLR VSS VSS sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* hold the latch up
xload hold_b hold VHI VHI sg13_hv_pmos w=0.3u l=0.4u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xload_b hold hold_b VHI VHI sg13_hv_pmos w=0.3u l=0.4u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* drive the outputs
* VOUT is VSTR for a header gate and the ring's VVDD for a ring enable. The latch swings to VSTR, which
* is at least VVDD, so each PMOS turns fully off. Sized for the VDD switch gate of about 1 pF.
xout_n OUT hold_b VSS VSS sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xout_p OUT hold_b VOUT VOUT sg13_hv_pmos w=4u l=0.4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xoutb_n OUTB hold VSS VSS sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xoutb_p OUTB hold VOUT VOUT sg13_hv_pmos w=4u l=0.4u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* load the latch
* An input edge kicks a high latch node above VHI through the pull-down overlap. These plates keep the
* kick to a few tens of mV.
xhold_cap hold VSS cap_cmim w=3u l=3u
xhold_cap_b hold_b VSS cap_cmim w=3u l=3u

* add wire loads
xw_inb inb VSS cparasitic c=1f
xw_hold hold VSS cparasitic c=1f
xw_hold_b hold_b VSS cparasitic c=1f
.ends berga_lshift
