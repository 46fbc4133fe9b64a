# MUTEX2 resolution time constant from small-signal values

namespace eval tau_hand {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # Grant loads as in the bench, and the frequency at which admittances are read
    variable load 5e-15
    variable frequency 1e6

    # Fitted tau may differ from the hand figure by this share either way
    variable tolerance 0.20
}
source [file join $tau_hand::root char ngspice.tcl]

# Write the lines that hold both requests high around the cell
proc tau_hand::circuit {title corner netlist} {
    variable load
    set header [ngspice::header $title $corner $netlist MUTEX2]
    set vdd [dict get $corner vdd]
    return [join [list $header \
        "vr1 r1 0 $vdd" \
        "vr2 r2 0 $vdd" \
        "cg1 g1 0 $load" \
        "cg2 g2 0 $load"] \n]
}

# Write the deck that finds the balance voltage, where FB1 and FB2 are equal and draw no net current
proc tau_hand::balance_deck {corner netlist} {
    set vdd [dict get $corner vdd]
    return [join [list [circuit "MUTEX2 balance voltage" $corner $netlist] \
        "vfb1 xdut.fb1 0 [expr {$vdd / 2.0}]" \
        "efb2 xdut.fb2 0 xdut.fb1 0 1" \
        ".control" \
        "set num_threads=1" \
        "dc vfb1 [expr {0.1 * $vdd}] [expr {0.9 * $vdd}] 0.5m" \
        "let isum = i(vfb1) + i(efb2)" \
        "meas dc vm when isum=0" \
        "echo \"$ngspice::marker\"" \
        "quit" \
        ".endc" \
        ".end" ""] \n]
}

# Write the deck that holds both nodes at the balance voltage and reads the admittances from FB1
proc tau_hand::admittance_deck {corner netlist vm} {
    variable frequency
    return [join [list [circuit "MUTEX2 admittances at the balance voltage" $corner $netlist] \
        "vfb1 xdut.fb1 0 dc $vm ac 1" \
        "vfb2 xdut.fb2 0 dc $vm" \
        ".control" \
        "set num_threads=1" \
        "ac lin 1 $frequency $frequency" \
        "let y11 = -i(vfb1)" \
        "let y21 = -i(vfb2)" \
        "let go = real(y11)" \
        "let c11 = imag(y11)" \
        "let gm = real(y21)" \
        "let c12 = imag(y21)" \
        "print go c11 gm c12" \
        "echo \"$ngspice::marker\"" \
        "quit" \
        ".endc" \
        ".end" ""] \n]
}

# Give tau in seconds from the node admittances. The two nodes swing apart at the balance point, so
# the coupling capacitance counts once more and the output conductance works against the gain.
proc tau_hand::tau {go gm c11 c12} {
    foreach value [list $go $gm $c11 $c12] {
        if {![string is double -strict $value]} {
            error "tau_hand: \"$value\" is not a number"
        }
    }
    if {$c11 <= 0 || $c12 < 0} {
        error "tau_hand: node capacitance [format %.4g $c11] F or coupling [format %.4g $c12] F is not physical"
    }
    if {$gm <= $go} {
        error "tau_hand: gain [format %.4g $gm] S does not exceed the output conductance [format %.4g $go] S, so the latch does not regenerate"
    }
    return [expr {($c11 + $c12) / ($gm - $go)}]
}

# Compare the fitted tau with the hand figure, both in ps
proc tau_hand::compare {fitted hand} {
    variable tolerance
    if {![string is double -strict $fitted] || $fitted <= 0} {
        error "tau_hand: fitted tau \"$fitted\" is not a time above zero"
    }
    set ratio [expr {$fitted / $hand}]
    if {$ratio > 1 + $tolerance || $ratio < 1 / (1 + $tolerance)} {
        error "tau_hand: the bench fits [format %.1f $fitted] ps, [format %.2f $ratio] times the hand figure of [format %.1f $hand] ps"
    }
    return $ratio
}

# Read the fitted tau of one corner from the bench's output
proc tau_hand::fitted {text} {
    if {[catch {ngspice::printed $text tau_ps} values]} {
        error "tau_hand: the bench output $values"
    }
    return [dict get $values tau_ps]
}

# Work out the hand figure at one corner
proc tau_hand::run {build corner_name netlist} {
    variable root
    variable frequency
    set corners [ngspice::corners [file join $root signoff ihp_async.limits.toml]]
    if {![dict exists $corners $corner_name]} {
        error "tau_hand: no corner $corner_name in the locked limits"
    }
    set corner [dict get $corners $corner_name]
    set folder [file join $build tau_hand $corner_name]

    # Find the balance voltage
    ngspice::prepare [file join $folder balance] [balance_deck $corner $netlist]
    set balance [ngspice::parse [ngspice::simulate [file join $folder balance] deck.sp] vm]
    set vm [dict get $balance vm]

    # Read gain, output conductance and capacitances there
    ngspice::prepare [file join $folder admittance] [admittance_deck $corner $netlist $vm]
    set values [ngspice::parse [ngspice::simulate [file join $folder admittance] deck.sp] {go gm c11 c12}]
    set omega [expr {2 * acos(-1) * $frequency}]
    dict with values {}
    set c11 [expr {$c11 / $omega}]
    set c12 [expr {-$c12 / $omega}]
    set tau [tau $go $gm $c11 $c12]

    puts [format "tau_hand: %s balance %.4f V, gm %.1f uS, go %.1f uS, node %.3f fF, coupling %.3f fF, tau %.1f ps" \
        $corner_name $vm [expr {$gm * 1e6}] [expr {$go * 1e6}] [expr {$c11 * 1e15}] [expr {$c12 * 1e15}] \
        [expr {$tau * 1e12}]]
    return [expr {$tau * 1e12}]
}

# Command line: BUILD CORNER NETLIST ?BENCH_OUTPUT?
proc tau_hand::main {arguments} {
    if {[llength $arguments] < 3 || [llength $arguments] > 4} {
        error "usage: tclsh tools/tau_hand.tcl BUILD CORNER NETLIST ?BENCH_OUTPUT?"
    }
    lassign $arguments build corner netlist output
    set hand [run $build $corner $netlist]
    if {$output ne ""} {
        set fitted [fitted [ngspice::slurp $output "bench output"]]
        set ratio [compare $fitted $hand]
        puts [format "tau_hand: %s fitted %.1f ps is %.3f times the hand figure" $corner $fitted $ratio]
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {tau_hand::main $argv} message]} {
        puts stderr "tau_hand: $message"
        exit 1
    }
}
