# yosys -c rtl/synth.tcl, with KRAIL_LIBERTY, KRAIL_N_MAX and KRAIL_OUT set by krail
yosys -import

set liberty $::env(KRAIL_LIBERTY)
set out $::env(KRAIL_OUT)

read_liberty -lib $liberty
read_verilog -sv [file join [file dirname [info script]] krail_ctrl_logic.v]
chparam -set N_MAX $::env(KRAIL_N_MAX) krail_ctrl_logic
synth -top krail_ctrl_logic -flatten
dfflibmap -liberty $liberty
abc -liberty $liberty

# OpenSTA refuses the signed wire that a named block's loop index leaves behind, so it is hidden and its
# constant is tied by hilomap as every other constant is
yosys rename -hide w:*.*
opt_clean -purge

hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
opt_clean -purge
check -assert
tee -o [file join $out krail_ctrl_logic.stat] stat -liberty $liberty
write_verilog -noattr -noexpr -nohex -nodec [file join $out krail_ctrl_logic.v]
