# ==============================================================================
# synth.tcl - synthesis of sar_logic onto sg13g2_stdcell
# ==============================================================================

yosys -import

set pdk_root   [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
set liberty    $pdk_root/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set out_dir    build/logic

file mkdir $out_dir

# Cells and source
read_liberty -lib $liberty
read_verilog -sv rtl/sar_logic.sv
hierarchy -check -top sar_logic

# Generic synthesis
synth -top sar_logic -flatten
opt_clean -purge

# Mapping for area, because every transistor costs time in the whole-circuit run
dfflibmap -liberty $liberty
abc -liberty $liberty -script {+strash;dch;map,-a;topo}
opt_clean -purge

# Constants from tie cells
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO

# Internal names are hidden so that no assign is left between two named wires,
# because the SPICE converter takes only cell instances.
splitnets
yosys rename -hide w:* i:* o:* %u %d
opt_clean -purge

# Reports and netlist
tee -o $out_dir/sar_logic_stat.txt stat -liberty $liberty
check -assert
write_verilog -noattr -noexpr -nohex -nodec $out_dir/sar_logic.v
