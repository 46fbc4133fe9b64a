# STG controller study

set study_root [file dirname [file dirname [file normalize [info script]]]]
source [file join $study_root lib netlist.tcl]
source [file join $study_root benches stg.tcl]

namespace eval study {
    variable root $::study_root
    variable corners {typ_1p20V_25C tt 1.2 25 slow_1p08V_125C ss 1.08 125}
}

# Write the fully decoupled controller as STG, on the same cores and with the inverters of the STG
# now defined
proc study::fully_decoupled {} {
    set ::study::inverters {}
    foreach device [netlist::devices STG] {
        dict with device {
            lappend ::study::inverters [list $name $model $drain $gate $source $bulk w=$w]
        }
    }
    netlist::subckt STG {RIN AOUT ENR RESET_B AIN ROUT EN VDD VSS} {
        # A request is taken once the latch is open and the last word's AIN has fallen, and the latch
        # core closes on a word that AIN has not yet acknowledged, so EN falls on AOUT alone
        inst in C2 RIN FREE RESET_B A VDD VSS
        inst ack C2A A ENR AIN VDD VSS
        inst latch C2 NEW AOUTB RESET_B EN VDD VSS

        # FREE = NOR(AIN, ENR)
        device pFREE1 sg13_lv_pmos free_p AIN VDD VDD w=0.90
        device pFREE2 sg13_lv_pmos FREE ENR free_p VDD w=0.90
        device nFREE1 sg13_lv_nmos FREE AIN VSS VSS w=0.50
        device nFREE2 sg13_lv_nmos FREE ENR VSS VSS w=0.50

        # NEW = A and not AIN, as NOR(not A, AIN)
        device pAB sg13_lv_pmos AB A VDD VDD w=0.90
        device nAB sg13_lv_nmos AB A VSS VSS w=0.70
        device pNEW1 sg13_lv_pmos new_p AB VDD VDD w=0.90
        device pNEW2 sg13_lv_pmos NEW AIN new_p VDD w=0.90
        device nNEW1 sg13_lv_nmos NEW AB VSS VSS w=0.50
        device nNEW2 sg13_lv_nmos NEW AIN VSS VSS w=0.50

        # ENRB, ROUT and AOUTB as in STG
        foreach inverter $::study::inverters {
            device {*}$inverter
        }
    }
}

# Write the schematic of STG as now defined
proc study::write {path} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel [netlist::spice STG]
    close $channel
    return $path
}

# Write the corner header that signoff would give
proc study::header {path process vdd temp} {
    global env
    set models [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models cornerMOSlv.lib]
    set channel [open $path w]
    puts $channel ".lib $models mos_$process"
    puts $channel ".temp $temp"
    puts $channel ".param vdd=$vdd"
    close $channel
    return $path
}

proc study::main {} {
    variable root
    variable corners
    set folder [file join $root build study stg]
    file delete -force $folder
    set pool::workers [pool::count]
    ngspice::spiceinit

    # Both controllers as schematics
    source [file join $root cells STG netlist.tcl]
    set netlists [dict create semi [write [file join $folder semi STG.spice]]]
    fully_decoupled
    dict set netlists full [write [file join $folder full STG.spice]]

    # Capacity with AOUT held low, and the cycle without the ENR delay, at each corner
    foreach {corner process vdd temp} $corners {
        set header [header [file join $folder $corner.spice] $process $vdd $temp]
        dict for {controller netlist} $netlists {
            set directory [file join $folder $controller $corner]
            file mkdir $directory
            set setup [dict create corner $corner vdd $vdd temp $temp header $header netlist $netlist \
                order [ngspice::ports $netlist STG] directory $directory]
            set stg::results [dict create]
            set results [stg::simulate $setup {fill prompt drain prompt cycle prompt}]
            set judged [stg::judge [dict get $results fill_prompt] [dict get $results drain_prompt] $vdd]
            set cycle [stg::cycle [stg::rises [dict get $results cycle_prompt] rin1 0] \
                [stg::rises [dict get $results cycle_prompt] ain1 0] $stg::settle $stg::cycles]
            puts [format "study: %s %s capacity %d, drained %d, wrong %d, cycle %.1f ps, RIN to AIN %.1f ps" \
                $corner $controller [dict get $judged capacity] [dict get $judged drained] \
                [dict get $judged wrong] [expr {[dict get $cycle period] * 1e12}] \
                [expr {[dict get $cycle latency] * 1e12}]]
        }
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {study::main} message]} {
        puts stderr "study: $message"
        exit 1
    }
}
