package require tcltest
namespace import ::tcltest::*
configure -verbose {pass error}
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches stg.tcl]
set cases [file join $root tests cases stg]
set scratch [file join $root build tests stg]
file delete -force $scratch
file mkdir $scratch

# Read an ngspice log of the cases
proc case {name} {
    global cases
    return [ngspice::slurp [file join $cases $name]]
}

# Read the measures of a case, all those of a run or the rises and reads of some signals
proc measured {name {run {}} {signals {}}} {
    if {$run ne ""} {
        return [stg::measures [case $name] [stg::names $run]]
    }
    set names {}
    foreach signal $signals {
        for {set k 1} {$k <= $stg::edges} {incr k} {
            lappend names [expr {$signal eq "q2" ? "q2_word$k" : "${signal}_rise$k"}]
        }
    }
    return [stg::measures [case $name] $names]
}

# Give times in picoseconds to two places
proc picoseconds {times} {
    set list {}
    foreach time $times {
        lappend list [format %.2f [expr {$time * 1e12}]]
    }
    return $list
}

# Give the bits of the words that arrive on drain
proc bits {values} {
    set list {}
    foreach pair [stg::arrivals $values 1.2 $stg::drain_stop $stg::drain_wait] {
        lappend list [lindex $pair 1]
    }
    return $list
}

puts "stg_bench.test: reading runs"
test fill-two {the fill run takes two words and leaves the third RIN without AIN} {
    set values [measured fill.out fill]
    set rin [stg::rises $values rin1]
    set ain [stg::rises $values ain1]
    list [stg::capacity $rin $ain $stg::fill_stop $stg::wait] [picoseconds $ain] [picoseconds $rin]
} {2 {3416.18 7364.23} {2106.00 3741.12 7688.50}}
test drain-two {the drain run delivers the two words sent, in order} {
    set arrived [bits [measured drain.out drain]]
    set compared [stg::compare $stg::sent $arrived]
    list $arrived [dict get $compared drained] [dict get $compared wrong] [dict get $compared verdicts]
} {{1 0} 2 0 {right right}}
test hold-least {the least hold over both runs is AIN1 rise 1 of the fill run} {
    set pairs {}
    foreach name {fill drain} {
        set values [measured $name.out $name]
        foreach stage {1 2} {
            set k 0
            foreach hold [stg::holds [stg::rises $values enr$stage] [stg::rises $values ain$stage]] {
                lappend pairs [list "$name AIN$stage rise [incr k]" $hold]
            }
        }
    }
    lassign [stg::least $pairs] where hold
    list [llength $pairs] $where [picoseconds $hold]
} {7 {fill AIN1 rise 1} 61.49}
test cycle-window {the cycle is averaged over AIN rises 5 to 13, and RIN to AIN is the first word's} {
    set values [measured cycle.out cycle]
    set cycle [stg::cycle [stg::rises $values rin1 0] [stg::rises $values ain1 0] $stg::settle $stg::cycles]
    list [picoseconds [dict get $cycle period]] [picoseconds [dict get $cycle latency]]
} {940.11 310.53}
test judge-figures {the fill and drain runs of one environment give its four figures} {
    set judged [stg::judge [measured fill.out fill] [measured drain.out drain] 1.2]
    list [dict get $judged capacity] [dict get $judged drained] [dict get $judged wrong] \
        [picoseconds [dict get $judged hold]]
} {2 2 0 61.49}

puts "stg_bench.test: counts and words reported as they are"
test capacity-three {a third word taken is counted} {
    set values [measured fill_three.out {} {rin1 ain1}]
    stg::capacity [stg::rises $values rin1] [stg::rises $values ain1] $stg::fill_stop $stg::wait
} 3
test words-bit-wrong {a second word read high is one wrong word} {
    set arrived [bits [measured drain_bit_wrong.out {} {rout2 q2}]]
    set compared [stg::compare $stg::sent $arrived]
    list $arrived [dict get $compared drained] [dict get $compared wrong] [dict get $compared verdicts]
} {{1 1} 2 1 {right wrong}}
test words-swapped {two words out of order are two wrong words} {
    set arrived [bits [measured drain_swapped.out {} {rout2 q2}]]
    set compared [stg::compare $stg::sent $arrived]
    list $arrived [dict get $compared drained] [dict get $compared wrong] [dict get $compared verdicts]
} {{0 1} 2 2 {wrong wrong}}
test words-absent {a word that never arrives is absent, not wrong} {
    set arrived [bits [measured drain_absent.out {} {rout2 q2}]]
    set compared [stg::compare $stg::sent $arrived]
    list $arrived [dict get $compared drained] [dict get $compared wrong] [dict get $compared verdicts]
} {1 1 0 {right absent}}
test words-extra {a repeated third word is drained and wrong} {
    set compared [stg::compare {1 0} {1 0 0}]
    list [dict get $compared drained] [dict get $compared wrong] [dict get $compared verdicts]
} {3 1 {right right extra}}
test words-between {Q between the bit thresholds reads as no bit and is wrong} {
    set values [dict create rout2_rise1 4.7e-9 rout2_rise2 18.6e-9 rout2_rise3 {} \
        q2_word1 1.2 q2_word2 0.6 q2_word3 {}]
    set arrived [bits $values]
    list $arrived [dict get [stg::compare $stg::sent $arrived] wrong]
} {{1 x} 1}
test hold-negative {an AIN core on EN gives AIN before ENR, a negative hold} {
    set values [measured hold_ain_from_en.out {} {enr1 ain1 enr2 ain2}]
    set pairs {}
    foreach stage {1 2} {
        set k 0
        foreach hold [stg::holds [stg::rises $values enr$stage] [stg::rises $values ain$stage]] {
            lappend pairs [list "AIN$stage rise [incr k]" $hold]
        }
    }
    lassign [stg::least $pairs] where hold
    list $where [picoseconds $hold]
} {{AIN1 rise 2} -952.54}
test least-first {the least value is picked when it comes first} {
    stg::least {{a -3.1e-12} {b 6.2e-11} {c 7.0e-11}}
} {a -3.1e-12}
test least-last {the least value is picked when it comes last} {
    stg::least {{a 7.0e-11} {b 6.2e-11} {c -3.1e-12}}
} {c -3.1e-12}

puts "stg_bench.test: runs that must fail"
test rises-overflow {a signal that rises at every measured rise has no known count} -body {
    stg::rises [measured fill_overflow.out {} {rin1 ain1}] ain1
} -returnCodes error -result {ain1 rises at each of the 8 rises that the deck measures, so its count is not known}
test rises-gap {a rise measured after a failed one stops the bench} -body {
    stg::rises {ain1_rise1 3.4e-9 ain1_rise2 {} ain1_rise3 7.3e-9 ain1_rise4 {}} ain1
} -returnCodes error -result {ain1 has rise 3 measured after rise 1 was the last}
test rises-order {rises out of time order stop the bench} -body {
    stg::rises {ain1_rise1 7.3e-9 ain1_rise2 3.4e-9 ain1_rise3 {}} ain1
} -returnCodes error -match glob -result {rise 2 of ain1 at 3.4e-9 s does not come after rise 1}
test capacity-short-wait {a last RIN too near the end of the run stops the bench} -body {
    stg::capacity {2.1e-9 3.7e-9 7.7e-9} {3.4e-9 7.4e-9} 20e-9 20e-9
} -returnCodes error -match glob -result {the last RIN rise at 7.700 ns leaves 12.300 ns of the run, under the wait*}
test capacity-no-offer {a fill run whose sender offers no word after the last AIN stops the bench} -body {
    stg::capacity {2.1e-9 3.7e-9} {3.4e-9 7.4e-9} 40e-9 20e-9
} -returnCodes error -match glob -result {RIN of stage 1 rises 2 times and AIN 2 times*}
test holds-short {AIN rises without as many ENR rises stop the bench} -body {
    stg::holds {3.35e-9} {3.41e-9 7.36e-9}
} -returnCodes error -result {AIN rises 2 times but ENR only 1 times}
test arrivals-late {a last word too near the end of the run stops the bench} -body {
    stg::arrivals {rout2_rise1 4.7e-9 rout2_rise2 35e-9 rout2_rise3 {} q2_word1 1.2 q2_word2 0 q2_word3 {}} \
        1.2 40e-9 10e-9
} -returnCodes error -match glob -result {the last word arrives at 35.000 ns, under 10.000 ns*}
test arrivals-unread {a word that arrives without its Q stops the bench} -body {
    stg::arrivals {rout2_rise1 4.7e-9 rout2_rise2 {} q2_word1 {} q2_word2 {}} 1.2 40e-9 10e-9
} -returnCodes error -match glob -result {ROUT of stage 2 rises at 4.7e-9 s but Q was not read}
test arrivals-phantom {Q read at a word that never arrived stops the bench} -body {
    stg::arrivals {rout2_rise1 4.7e-9 rout2_rise2 {} q2_word1 1.2 q2_word2 0.0} 1.2 40e-9 10e-9
} -returnCodes error -result {Q of stage 2 was read at word 2, which never arrived}
test least-garbled {a hold that is not a number stops the bench} -body {
    stg::least {{a 6.1e-11} {b 6.1#e-11}}
} -returnCodes error -result {b has a value "6.1#e-11" that is not a number}
test least-none {no hold to pick from stops the bench} -body {
    stg::least {}
} -returnCodes error -result {no value to pick from}
test cycle-first-early {a first AIN rise that comes before the first RIN rise stops the bench} -body {
    set values [measured cycle.out cycle]
    set rin [stg::rises $values rin1 0]
    stg::cycle [lreplace $rin 0 0 2.5e-9] [stg::rises $values ain1 0] $stg::settle $stg::cycles
} -returnCodes error -match glob -result {*first AIN rise of stage 1 does not come after*}
test cycle-short {a cycle run with too few AIN rises for its window stops the bench} -body {
    set values [measured cycle.out cycle]
    stg::cycle [stg::rises $values rin1 0] [stg::rises $values ain1 0] 4 12
} -returnCodes error -result {AIN of stage 1 rises 13 times, short of the 17 that the window needs}
test measures-garbled {a garbled measure line stops the bench} -body {
    measured garbled.out {} {rin1 ain1}
} -returnCodes error -match glob -result {ngspice: cannot read line*ain1_rise2*7.36#423e-09*}
test measures-missing {a measure with no line at all stops the bench} -body {
    measured missing_measure.out {} {rin1 ain1}
} -returnCodes error -result {ngspice: no result for measure ain1_rise5}
test measures-cut-short {a log without its end marker stops the bench} -body {
    measured cut_short.out {} {rin1 ain1}
} -returnCodes error -match glob -result {*cut short}
test measures-empty {an empty ngspice output stops the bench} -body {
    stg::measures "" [stg::names fill]
} -returnCodes error -match glob -result {*cut short}
test measures-missing-file {a missing ngspice log stops the bench} -body {
    measured nothing.out fill
} -returnCodes error -match glob -result {no file at *nothing.out}
test measures-timestep {a run that ngspice aborted stops the bench, though ngspice exits 0} -body {
    measured timestep.out {} {rin1 ain1}
} -returnCodes error -match glob -result {ngspice stopped the run:*Timestep too small*}
test measures-no-vector {a measure that failed for a reason other than a missing edge stops the bench} -body {
    measured no_vector.out {} {rin1 ain1}
} -returnCodes error -result {ngspice: measure ain1_rise3 failed: no such vector as 'v(ain1)'}
test measures-twice {a measure given twice stops the bench} -body {
    set text [string map [list "ain1_rise2          =" "ain1_rise1          =   3.41618e-09\nain1_rise2          ="] \
        [case fill_three.out]]
    stg::measures $text {ain1_rise1 ain1_rise2}
} -returnCodes error -match glob -result {ngspice: line * gives ain1_rise1 a second time}
test simulate-error {an ngspice run that exits with an error fails the pool} -body {
    stg::simulate [dict create header [file join $cases standin_header.spice] \
        netlist [file join $cases standin_broken.spice] order $stg::ports vdd 1.2 \
        directory [file join $scratch standin]] {fill prompt}
} -returnCodes error -match glob -result {*fill_prompt: ngspice failed*}

puts "stg_bench.test: deck"
test deck-ports {each stage is placed in the port order of the netlist} {
    set deck [stg::deck header.spice cells.spice {EN VSS VDD ROUT AIN RESET_B ENR AOUT RIN} fill prompt]
    regexp -line {^xs1 .*$} $deck first
    regexp -line {^xs2 .*$} $deck second
    list $first $second
} {{xs1 en1 vss vdd rout1 ain1 reset_b enr1 ain2 rin1 STG} {xs2 en2 vss vdd rout2 ain2 reset_b enr2 aout2 rout1 STG}}
test deck-extra-port {a port that the bench does not drive stops the bench} -body {
    stg::deck header.spice cells.spice [linsert $stg::ports end VBULK] fill prompt
} -returnCodes error -result {STG has a port VBULK that the bench does not drive}
test deck-delay {the fill run returns ENR through the 1 ns buffer on one thread} {
    set deck [stg::deck header.spice cells.spice $stg::ports fill slow]
    list [regexp -line {^xs1 rin1 ain2 enr1 } $deck] [regexp -line {^\.model late d_buffer\(rise_delay=1e-9 fall_delay=1e-9\)$} $deck] \
        [regexp -line {^\.model answer d_and\(rise_delay=2e-9 fall_delay=2e-9\)$} $deck] \
        [regexp -line {^set num_threads=1$} $deck] [regexp -line {^venable enable 0 0$} $deck]
} {1 1 1 1 1}
test deck-cycle {the cycle run takes ENR straight from the row, with no buffer} {
    set deck [stg::deck header.spice cells.spice $stg::ports cycle prompt]
    list [regexp -line {^xs1 rin1 ain2 row1 } $deck] [regexp -line {^xs2 rout1 aout2 row2 } $deck] \
        [regexp {alate|d_buffer} $deck] [regexp -line {^venable enable 0 \{vdd\}$} $deck]
} {1 1 0 1}
test deck-drain-sender {the sender of the drain run stops after the two words sent} {
    set deck [stg::deck header.spice cells.spice $stg::ports drain prompt]
    list [regexp -all -line {^ataken\d } $deck] [regexp -line {^asend \[reset_d ~ain1_d ~taken2_d\] rin1_d answer$} $deck] \
        [regexp -line {^\.model word d_tff\(ic=1 } $deck] [regexp -line {^venable enable 0 pwl\(0 0 16e-9 0 } $deck]
} {2 1 1 1}
test deck-measures {every measure of a run is in its deck} {
    set counts {}
    foreach run {fill drain cycle} {
        set deck [stg::deck header.spice cells.spice $stg::ports $run prompt]
        set missing 0
        foreach name [stg::names $run] {
            if {![regexp -line "^\\.meas tran $name " $deck]} {
                incr missing
            }
        }
        lappend counts [llength [stg::names $run]] $missing
    }
    set counts
} {48 0 56 0 26 0}

puts "stg_bench.test: the command outside sign-off"
test command-no-corner {the command without a corner from signoff fails} {
    set status [catch {exec env -u SIGNOFF_HEADER -u SIGNOFF_NETLIST -u SIGNOFF_DIR -u SIGNOFF_VDD \
        -u SIGNOFF_TEMP -u SIGNOFF_CORNER [info nameofexecutable] [file join $root benches stg.tcl] 2>@1} output]
    list $status [string match "*SIGNOFF_CORNER is not set*" $output]
} {1 1}
test command-no-cell {a netlist without STG fails before any run} {
    set status [catch {exec env SIGNOFF_CORNER=typ_1p20V_25C SIGNOFF_VDD=1.2 SIGNOFF_TEMP=25 \
        SIGNOFF_HEADER=[file join $cases standin_header.spice] \
        SIGNOFF_NETLIST=[file join $cases standin_header.spice] SIGNOFF_DIR=[file join $scratch command] \
        [info nameofexecutable] [file join $root benches stg.tcl] 2>@1} output]
    list $status [string match "*no subcircuit STG*" $output] [file exists [file join $scratch command fill_prompt]]
} {1 1 0}

puts "stg_bench.test: the controller study"
source [file join $root benches stg_study.tcl]
test study-full-ports {the fully decoupled controller keeps the ports of STG and gates its input core by FREE} {
    source [file join $root cells STG netlist.tcl]
    study::fully_decoupled
    set text [netlist::spice STG]
    source [file join $root cells STG netlist.tcl]
    list [regexp -line {^\.subckt STG RIN AOUT ENR RESET_B AIN ROUT EN VDD VSS$} $text] \
        [regexp -line {^Xin RIN FREE RESET_B A VDD VSS C2$} $text] \
        [regexp -line {^Xlatch NEW AOUTB RESET_B EN VDD VSS C2$} $text] \
        [regexp -line {^XpAOUTB AOUTB AOUT VDD VDD sg13_lv_pmos w=0.90u l=0.13u$} $text]
} {1 1 1 1}
test study-header-slow {the slow corner header loads the ss models at 1.08 V and 125 C} {
    set path [study::header [file join $scratch slow.spice] ss 1.08 125]
    set text [ngspice::slurp $path]
    list [regexp -line {^\.lib .*cornerMOSlv\.lib mos_ss$} $text] [regexp -line {^\.temp 125$} $text] \
        [regexp -line {^\.param vdd=1\.08$} $text]
} {1 1 1}

cleanupTests
