# sta -no_init -exit rtl/sta.tcl, with the KRAIL_ variables set by krail (times in ns)
set liberty $::env(KRAIL_LIBERTY)
set netlist $::env(KRAIL_NETLIST)
set out $::env(KRAIL_OUT)
set period $::env(KRAIL_CLOCK_PERIOD)
set delay $::env(KRAIL_CK_ADD_DELAY)
set ring $::env(KRAIL_RING_PERIOD)
set transition $::env(KRAIL_CLOCK_TRANSITION)
set wire_load $::env(KRAIL_WIRE_LOAD)
set paths $::env(KRAIL_PATHS)

read_liberty $liberty
read_verilog $netlist
link_design krail_ctrl_logic
set_wire_load_model -name $wire_load

# clocks
# the period starts when CK falls and releases the ramp, so CK is high in its second half
set half [expr {$period / 2.0}]
create_clock -name CK -period $period -waveform [list $half $period] [get_ports CK]
create_clock -name CK_ADD -period $period -waveform [list [expr {$half + $delay}] [expr {$period + $delay}]] \
    [get_ports CK_ADD]
create_clock -name PHI_CNT -period $ring [get_ports PHI_CNT]
set_clock_transition $transition [all_clocks]

# the count pulses are asynchronous to CK, so each crossing is timed from its launching edge alone
# and reported as the time it needs, not against an edge of the other clock
set_max_delay 0 -from [get_clocks PHI_CNT] -to [get_clocks CK]
set_max_delay 0 -from [get_clocks CK_ADD] -to [get_clocks PHI_CNT]
set_false_path -from [get_clocks PHI_CNT] -to [get_clocks CK_ADD]
set_false_path -from [get_clocks CK] -to [get_clocks PHI_CNT]

proc report {name args} {
    global out paths
    sta::redirect_file_begin [file join $out $name.rpt]
    report_checks {*}$args -format full_clock_expanded -fields {slew cap input_pins fanout} -digits 4 \
        -group_path_count $paths -endpoint_path_count 1
    sta::redirect_file_end
}

# setup and recovery
report turns -from [get_clocks PHI_CNT] -to [get_clocks PHI_CNT]
report counter -from [get_clocks CK_ADD] -to [get_clocks CK_ADD]
report add -from [get_clocks CK] -to [get_clocks CK_ADD]
report window -from [get_clocks PHI_CNT] -to [get_clocks CK]
report release -from [get_clocks CK_ADD] -to [get_clocks PHI_CNT]

# hold
report add_hold -path_delay min -from [get_clocks CK] -to [get_clocks CK_ADD]
# the clear arcs are taken only here, where the clear of the turn counter races the taken registers;
# earlier they would turn the release into a data path of the turn counter
sta::set_preset_clr_arcs_enabled 1
report clear_hold -path_delay min -from [get_clocks CK_ADD] -to [get_clocks CK]

sta::redirect_file_begin [file join $out limits.rpt]
report_check_types -max_slew -max_capacitance -max_fanout -violators
sta::redirect_file_end
