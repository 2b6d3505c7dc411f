# Helpers shared by the Tcl test runners

proc usage {} {
    puts stderr "usage: run_tests.tcl -build FOLDER"
    exit 2
}

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Typical-corner model header from the kit, as sign-off writes it. Returns
# the reason when it cannot be written, or an empty string.
proc write_model_header {path} {
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        return "PDK_ROOT is not set"
    }
    set combined [file join $::env(PDK_ROOT) sky130A libs.tech combined]
    set lines {".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1"}
    foreach name {parameters_fet_tt.spice parameters_res_nom.spice parameters_cap_nom.spice models_global.spice
            models_fet.spice models_bjt.spice models_diodes.spice models_resistors.spice models_capacitors.spice} {
        lappend files [file join $combined continuous $name]
    }
    # the subcircuit of the extracted bias block's poly resistor
    foreach name {res_typical__cap_typical.spice res_typical__cap_typical__lin.spice} {
        lappend files [file join $combined rescap $name]
    }
    foreach file $files {
        if {![file readable $file]} {
            return "model file $file is missing"
        }
        lappend lines ".include \"$file\""
    }
    write_text $path "[join $lines \n]\n"
    return ""
}
