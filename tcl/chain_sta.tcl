# OUTPUT AND SETTINGS
source [file join [file dirname [file normalize [info script]]] lojit_io.tcl]

set stages [setting STAGES]
set input_pin [setting PIN]
set output_pin [setting OUTPUT]

# DESIGN
read_liberty [setting LIBERTY]
read_verilog [setting VERILOG]
link_design chain
if {[setting SPEF] ne ""} {
    read_spef [setting SPEF]
}
if {[setting SDF_IN] ne ""} {
    read_sdf [setting SDF_IN]
}
read_sdc [setting SDC]

# ANNOTATION
if {[setting SPEF] ne ""} {
    sta::redirect_string_begin
    report_parasitic_annotation -report_unannotated
    foreach line [split [sta::redirect_string_end] "\n"] {
        if {[string trim $line] ne ""} {
            say parasitics $line
        }
    }
}
if {[setting SDF_IN] ne ""} {
    sta::redirect_string_begin
    report_annotated_delay
    foreach line [split [sta::redirect_string_end] "\n"] {
        if {[string trim $line] ne ""} {
            say sdf_annotation $line
        }
    }
}

# PATH PER INPUT EDGE
foreach edge {rise fall} {
    set ends [find_timing_paths -${edge}_from [get_ports clk_in] -to [get_ports clk_out] -path_delay max]
    if {[llength $ends] != 1} {
        say nopath $edge [llength $ends]
        continue
    }
    set path [[lindex $ends 0] path]
    set start [$path start_path]
    if {$start eq "NULL"} {
        say nopath $edge start
        continue
    }
    say path $edge [$path arrival] [$start arrival] [$path edge] [get_full_name [$path pin]]
}

# STAGES
# Arrivals are in seconds and carry the launching clock edge, so the caller can follow inversions.
set scene [sta::cmd_scene]
for {set index 1} {$index <= $stages} {incr index} {
    set driver [get_pins stage_$index/$output_pin]
    set vertex [lindex [$driver vertices] 0]
    set fields {}
    foreach edge {rise fall} {
        set path [sta::vertex_worst_arrival_path_rf $vertex $edge max]
        if {$path eq "NULL"} {
            set fields {}
            break
        }
        lappend fields [$path arrival] [[$path start_path] arrival] [$vertex slew $edge max]
    }
    if {$fields eq {}} {
        say noarrival $index
        continue
    }
    set net [$driver net]
    say stage $index [get_full_name $net] {*}$fields [$net capacitance $scene max] \
        [$net pin_capacitance $scene max] [$net wire_capacitance $scene max]

    foreach load [[get_pins stage_$index/$input_pin] vertices] {
        set edges [$load out_edge_iterator]
        while {[$edges has_next]} {
            set edge [$edges next]
            if {[$edge to_pin] ne $driver} {
                continue
            }
            set condition [$edge cond]
            if {$condition eq ""} {
                set condition -
            }
            say arc $index [$edge is_disabled_constant] [$edge sense] [string map {" " ""} $condition]
        }
        $edges finish
    }
}

# SDF
if {[setting SDF_OUT] ne ""} {
    write_sdf -digits 6 -no_timestamp -no_version [setting SDF_OUT]
    say sdf_written
}
say done
