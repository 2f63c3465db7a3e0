# OUTPUT AND SETTINGS
source [file join [file dirname [file normalize [info script]]] lojit_io.tcl]

# DESIGN
read_liberty [setting LIBERTY]
read_verilog [setting VERILOG]
link_design branch
read_sdc [setting SDC]

# ARRIVALS AND SLEWS AT THE PATH'S PINS
# A path search first, which finds the arrivals. They are in seconds and carry the launching clock edge,
# which the caller checks.
set ends [find_timing_paths -from [get_ports clk_in] -to [get_ports clk_out] -path_delay max]
if {[llength $ends] == 0} {
    say nopath
}
set scene [sta::cmd_scene]
foreach name [setting PINS] {
    set pin [get_pins $name]
    set vertex [lindex [$pin vertices] 0]
    foreach edge {rise fall} {
        set path [sta::vertex_worst_arrival_path_rf $vertex $edge max]
        if {$path eq "NULL"} {
            say noarrival $name $edge
            continue
        }
        say arrival $name $edge [$path arrival] [[$path start_path] arrival] [$vertex slew $edge max]
    }
}

# NET LOADS
foreach name [setting NETS] {
    set net [get_nets $name]
    say net $name [$net capacitance $scene max] [$net pin_capacitance $scene max] [$net wire_capacitance $scene max]
}
say done
