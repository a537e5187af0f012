# ============================================================================
# sta.tcl : routed sequencer timing at one corner
# ============================================================================

set results $::env(SEQUENCER_RESULTS)

read_liberty $::env(SEQUENCER_LIBERTY)
read_verilog $results/6_final.v
link_design sequencer
read_sdc $results/6_final.sdc
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]

# ----------------------------------------------------------------------------
# Slack
# ----------------------------------------------------------------------------
puts [format "setup_slack_ns = %.4f" [worst_slack -max]]
puts [format "hold_slack_ns = %.4f" [worst_slack -min]]

# ----------------------------------------------------------------------------
# Pin-to-pin delays for the co-simulation bridges
# ----------------------------------------------------------------------------
# Input delays are set to zero so that an arrival at an output is the delay
# from the input pin. Arrivals from the registers count from the CLK pin.
set_input_delay -clock clk 0 [all_inputs -no_clocks]

proc arrival {from to edge delay} {
    set path_ends [find_timing_paths -from $from $edge [get_ports $to] \
                       -path_delay $delay]
    if {[llength $path_ends] != 1} {
        error "no $delay path to $to ($edge)"
    }
    return [expr {[[lindex $path_ends 0] data_arrival_time] * 1e9}]
}

set inputs    [get_ports {CEN WEN RST_N}]
set registers [all_registers -clock_pins]

foreach output {READ WRITE} {
    foreach {edge name} {-rise_to rise -fall_to fall} {
        foreach delay {min max} {
            set label [string tolower $output]_${name}_${delay}_ns
            puts [format "%s = %.4f" $label [arrival $inputs $output $edge $delay]]
        }
    }
}
foreach output {LOW BOOST} {
    foreach {edge name} {-rise_to rise -fall_to fall} {
        set name [string tolower $output]_${name}_max_ns
        puts [format "%s = %.4f" $name [arrival $registers $output $edge max]]
    }
}

# BOOST from the input pins, through the READ decode
foreach {edge name} {-rise_to rise -fall_to fall} {
    puts [format "boost_input_%s_max_ns = %.4f" $name [arrival $inputs BOOST $edge max]]
}

# ----------------------------------------------------------------------------
# Power, inputs toggling at one edge in ten cycles
# ----------------------------------------------------------------------------
set_power_activity -input -activity 0.1
set power [sta::design_power [sta::cmd_scene]]
puts [format "power_uw = %.4f" [expr {[lindex $power 3] * 1e6}]]
