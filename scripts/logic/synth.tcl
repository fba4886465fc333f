# Wake logic synthesis

yosys -import

set root [pwd]
set liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib

# Write into LOGIC_BUILD when it is set, as a command bench does
if {[info exists ::env(LOGIC_BUILD)] && $::env(LOGIC_BUILD) ne ""} {
    set build $::env(LOGIC_BUILD)
} else {
    set build $root/build/logic
}
file mkdir $build

# Read the cells and the design
read_liberty -lib $liberty
read_slang $root/rtl/wake_logic.sv --top wake_logic

# Synthesise and map
synth -top wake_logic -flatten
dfflibmap -liberty $liberty
abc -liberty $liberty
opt_clean -purge

# Tie constants and split buses
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
splitnets -format _
opt_clean -purge

# Report
tee -o $build/wake_logic_stat.txt stat -liberty $liberty

# Write the netlists
write_verilog -noattr -noexpr -nohex -nodec $build/wake_logic.v
write_json $build/wake_logic.json
