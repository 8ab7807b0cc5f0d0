# BERGA logic synthesis
yosys -import

set root [file dirname [file dirname [file normalize [info script]]]]
set liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set out $root/build/logic
if {[info exists ::env(LOGIC_DIR)]} {
    set out [file normalize $::env(LOGIC_DIR)]
}
file mkdir $out

# Read and elaborate
read_liberty -lib $liberty
read_slang $root/rtl/berga_logic.sv
hierarchy -check -top berga_logic
synth -top berga_logic -flatten

# Refuse latches
select -assert-none t:$*dlatch* t:$*sr*

# Map to the kit cells
dfflibmap -liberty $liberty
# -dff maps this logic to 213 cells against 230 without it, with less leakage
abc -dff -liberty $liberty
opt_clean -purge
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
opt_clean -purge

# Remove ABC's buffers
# Every kit buffer becomes a connection again, because ABC puts one between two flip-flops that
# are joined directly, where it only adds leakage. insbuf below adds the ones that ports need.
techmap -map $root/flow/buffer_to_wire.v
opt_clean -purge

# Buffer ports that alias another net
# A SPICE subcircuit can't join two of its ports without a device, so each
# such output gets a kit buffer.
insbuf -buf sg13g2_buf_1 A X
opt_clean -purge

# Check the netlist
check -assert -noinit -mapped
select -assert-none t:sg13g2_dlh* t:sg13g2_dll*
tee -o $out/berga_logic_synth.stat stat -liberty $liberty
write_verilog -noattr -noexpr $out/berga_logic_synth.v
