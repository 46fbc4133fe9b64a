# MUTEX2 hand-over arcs against a second simulation

namespace eval handover_check {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable corner typ_1p20V_25C

    # Point of the Liberty tables, in ns and pF
    variable slew 0.08
    variable load 0.005

    # Delays may differ from the simulated ones by this share
    variable tolerance 0.10

    # Edge times in seconds: R1 takes the grant, R2 waits, then R1 hands over
    variable times {r1_rise 0.5e-9 r2_rise 1.5e-9 r1_fall 3e-9 stop 4.5e-9}
}
source [file join $handover_check::root char ngspice.tcl]
source [file join $handover_check::root char measure.tcl]
source [file join $handover_check::root char libparse.tcl]

# Write the deck of the whole sequence. The quiet energy of R1 is not compared here, because it
# depends on what the floating stack node s1 last held: 0.80 fJ for the first R1 pulse after a
# hand-over and 0.02 fJ for the next.
proc handover_check::deck {corner netlist} {
    variable slew
    variable load
    variable times
    dict with times {}
    set vdd [dict get $corner vdd]
    set edge [expr {$slew * 1e-9}]
    set half [expr {$vdd / 2.0}]
    return [join [list [ngspice::header "MUTEX2 hand-over from R1 to R2" $corner $netlist MUTEX2] \
        "vr1 r1 0 pwl([measure::pwl 0 $vdd [list $r1_rise $edge $r1_fall $edge]])" \
        "vr2 r2 0 pwl([measure::pwl 0 $vdd [list $r2_rise $edge]])" \
        "cg1 g1 0 [expr {$load * 1e-12}]" \
        "cg2 g2 0 [expr {$load * 1e-12}]" \
        ".control" \
        "set num_threads=1" \
        "tran 1p [format %.6g $stop] 0 5p" \
        "meas tran g1_before find v(g1) at=[format %.6g [expr {$r1_fall - 0.1e-9}]]" \
        "meas tran g2_before find v(g2) at=[format %.6g [expr {$r1_fall - 0.1e-9}]]" \
        "meas tran g2_rise trig v(r1) val=$half td=[format %.6g [expr {$r1_fall - 0.1e-9}]] fall=1\
            targ v(g2) val=$half td=[format %.6g [expr {$r1_fall - 0.1e-9}]] rise=1" \
        "meas tran g1_fall trig v(r1) val=$half td=[format %.6g [expr {$r1_fall - 0.1e-9}]] fall=1\
            targ v(g1) val=$half td=[format %.6g [expr {$r1_fall - 0.1e-9}]] fall=1" \
        "echo \"$ngspice::marker\"" \
        "quit" \
        ".endc" \
        ".end" ""] \n]
}

# Give the simulated delays in ps, after checking that R1 held the grant
proc handover_check::simulated {measured vdd} {
    dict with measured {}
    foreach {name level want} [list g1_before $g1_before 1 g2_before $g2_before 0] {
        if {$want ? $level < 0.9 * $vdd : $level > 0.1 * $vdd} {
            error "$name is [format %.3f $level] V, so the sequence did not reach its state"
        }
    }
    return [dict create g2_rise [expr {$g2_rise * 1e12}] g1_fall [expr {$g1_fall * 1e12}]]
}

# Give the Liberty delays in ps
proc handover_check::liberty {path} {
    variable slew
    variable load
    set cell [libparse::one [libparse::read_file $path] cell MUTEX2]
    set g2 [libparse::one $cell pin G2]
    set g1 [libparse::one $cell pin G1]
    set rise [libparse::value [libparse::one [libparse::related $g2 timing R1 R2] cell_rise] "cell_rise of G2" \
        $slew $load]
    set fall [libparse::value [libparse::one [libparse::related $g1 timing R1 R2] cell_fall] "cell_fall of G1" \
        $slew $load]
    return [dict create g2_rise [expr {$rise * 1e3}] g1_fall [expr {$fall * 1e3}]]
}

# Compare each Liberty delay with its simulated one, and give the lines that are beyond the tolerance
proc handover_check::compare {liberty simulated} {
    variable tolerance
    set failures {}
    foreach name {g2_rise g1_fall} {
        set table [dict get $liberty $name]
        set check [dict get $simulated $name]
        set share [expr {($table - $check) / $check}]
        set line [format "handover_check: %-8s Liberty %7.1f ps, simulated %7.1f ps, %+6.1f %% (tolerance %g %%)" \
            $name $table $check [expr {$share * 100}] [expr {$tolerance * 100}]]
        puts $line
        if {abs($share) > $tolerance} {
            lappend failures $line
        }
    }
    return $failures
}

# Run the check on the extracted netlist against the typical library
proc handover_check::main {build lib} {
    variable root
    variable corner
    set corners [ngspice::corners [file join $root signoff ihp_async.limits.toml]]
    set settings [dict get $corners $corner]
    set netlist [file join $build extracted MUTEX2.spice]
    set folder [file join $build handover_check]
    ngspice::prepare $folder [deck $settings $netlist]
    set measured [ngspice::parse [ngspice::simulate $folder deck.sp] \
        {g1_before g2_before g2_rise g1_fall}]
    set failures [compare [liberty $lib] [simulated $measured [dict get $settings vdd]]]
    if {[llength $failures] > 0} {
        error "[llength $failures] delays are beyond the tolerance"
    }
    puts "handover_check: both hand-over delays within the tolerance"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh tools/handover_check.tcl BUILD LIBERTY"
        exit 2
    }
    if {[catch {handover_check::main [file normalize [lindex $argv 0]] [lindex $argv 1]} message]} {
        puts stderr "handover_check: $message"
        exit 1
    }
}
