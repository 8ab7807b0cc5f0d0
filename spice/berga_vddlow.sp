* BERGA VDD-absent detector
.subckt berga_vddlow VDD VHI VSS VDDLOW

* invert VDD onto VSTR
* VDDLOW holds every level shifter in its off state while VDD is below about 0.5 V, because the
* latches on VSTR keep no defined state without their VDD inputs. The long PMOS keeps the leakage
* from VSTR to a few pA once VDD is up and sits up to 0.42 V below VSTR.
xp VDDLOW VDD VHI VHI sg13_hv_pmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xn VDDLOW VDD VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* add wire load
* the line runs to all nine shifters
xw_vddlow VDDLOW VSS cparasitic c=20f
.ends berga_vddlow
