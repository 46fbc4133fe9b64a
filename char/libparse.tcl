# Liberty reader

# A group is a dict: type, args, attrs (name to value), groups (a list of groups). Complex
# attributes such as index_1 and values keep their argument list. Only what the project writes
# is read: comments, groups, simple and complex attributes.

namespace eval libparse {}

# Read a Liberty file into its top group
proc libparse::read_file {path} {
    if {![file isfile $path]} {
        error "libparse: no Liberty file at $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return [parse $text $path]
}

# Split Liberty text into tokens
proc libparse::tokens {text where} {
    regsub -all {/\*.*?\*/} $text " " text
    regsub -all {\\\n} $text " " text
    set tokens {}
    set pattern {\s*("(?:[^"\\]|\\.)*"|[(){}:;,]|[^\s(){}:;,"]+)}
    set position 0
    set length [string length $text]
    while {$position < $length} {
        if {![regexp -start $position -indices $pattern $text -> range]} {
            if {[string trim [string range $text $position end]] eq ""} {
                break
            }
            error "libparse: cannot read $where near \"[string range $text $position [expr {$position + 30}]]\""
        }
        lassign $range first last
        lappend tokens [string range $text $first $last]
        set position [expr {$last + 1}]
    }
    return $tokens
}

# Parse Liberty text
proc libparse::parse {text {where "Liberty text"}} {
    set tokens [tokens $text $where]
    set index 0
    set top [group $tokens index $where]
    if {$index < [llength $tokens]} {
        error "libparse: $where has text after its library group"
    }
    return $top
}

# Read one group statement starting at its type
proc libparse::group {tokens indexVar where} {
    upvar $indexVar index
    set type [lindex $tokens $index]
    incr index
    set args [arguments $tokens index $where]
    expect $tokens index "\{" $where
    set group [dict create type $type args $args attrs [dict create] groups {}]
    while {1} {
        if {$index >= [llength $tokens]} {
            error "libparse: $where ends inside group $type ($args)"
        }
        set token [lindex $tokens $index]
        if {$token eq "\}"} {
            incr index
            return $group
        }
        set next [lindex $tokens [expr {$index + 1}]]
        if {$next eq ":"} {
            incr index 2
            set value [unquote [lindex $tokens $index]]
            incr index
            expect $tokens index ";" $where
            dict set group attrs $token $value
        } elseif {$next eq "("} {
            # A complex attribute ends with a semicolon, a group with a brace
            set mark $index
            incr index
            set values [arguments $tokens index $where]
            if {[lindex $tokens $index] eq ";"} {
                incr index
                dict set group attrs $token $values
            } else {
                set index $mark
                dict lappend group groups [group $tokens index $where]
            }
        } else {
            error "libparse: $where has an unexpected \"$token\" in group $type ($args)"
        }
    }
}

# Read a parenthesised argument list
proc libparse::arguments {tokens indexVar where} {
    upvar $indexVar index
    expect $tokens index "(" $where
    set values {}
    while {[lindex $tokens $index] ne ")"} {
        if {$index >= [llength $tokens]} {
            error "libparse: $where ends inside an argument list"
        }
        set token [lindex $tokens $index]
        if {$token ne ","} {
            lappend values [unquote $token]
        }
        incr index
    }
    incr index
    return $values
}

# Step over an expected token
proc libparse::expect {tokens indexVar token where} {
    upvar $indexVar index
    if {[lindex $tokens $index] ne $token} {
        error "libparse: $where has \"[lindex $tokens $index]\" where \"$token\" belongs"
    }
    incr index
}

# Strip the quotes of a string
proc libparse::unquote {token} {
    if {[string index $token 0] eq "\"" && [string index $token end] eq "\""} {
        return [string range $token 1 end-1]
    }
    return $token
}

# Find the subgroups of a type, and optionally a first argument
proc libparse::find {group type {name ""}} {
    set found {}
    foreach child [dict get $group groups] {
        if {[dict get $child type] ne $type} {
            continue
        }
        if {$name ne "" && [lindex [dict get $child args] 0] ne $name} {
            continue
        }
        lappend found $child
    }
    return $found
}

# Find exactly one subgroup
proc libparse::one {group type {name ""}} {
    set found [find $group $type $name]
    if {[llength $found] != 1} {
        error "libparse: [llength $found] groups $type $name where one belongs"
    }
    return [lindex $found 0]
}

# Give an attribute, failing when it is absent
proc libparse::attr {group name} {
    if {![dict exists $group attrs $name]} {
        error "libparse: group [dict get $group type] ([dict get $group args]) has no $name"
    }
    return [dict get $group attrs $name]
}

# Give a table's values as a list of rows of numbers
proc libparse::table {group} {
    set rows {}
    foreach row [attr $group values] {
        set numbers [split [string map {" " ""} $row] ,]
        foreach number $numbers {
            if {![string is double -strict $number]} {
                error "libparse: table [dict get $group type] holds \"$number\", which is not a number"
            }
        }
        lappend rows $numbers
    }
    return $rows
}

# Give a table's index as a list of numbers
proc libparse::index {group which} {
    set numbers [split [string map {" " ""} [lindex [attr $group index_$which] 0]] ,]
    foreach number $numbers {
        if {![string is double -strict $number]} {
            error "libparse: index_$which of [dict get $group type] holds \"$number\""
        }
    }
    return $numbers
}

# Find the one timing or power group of a pin for a related pin under a when condition, "" for none,
# and with each further attribute and value given (timing_type recovery_falling)
proc libparse::related {pin type related {when ""} args} {
    set found {}
    foreach group [find $pin $type] {
        set group_when [expr {[dict exists $group attrs when] ? [attr $group when] : ""}]
        set matches [expr {[dict exists $group attrs related_pin] && [attr $group related_pin] eq $related
            && $group_when eq $when}]
        foreach {name value} $args {
            if {![dict exists $group attrs $name] || [attr $group $name] ne $value} {
                set matches 0
            }
        }
        if {$matches} {
            lappend found $group
        }
    }
    if {[llength $found] != 1} {
        set condition [expr {$when eq "" ? "" : " when \"$when\""}]
        set kinds [join [lmap {name value} $args {set value}]]
        error "the Liberty has [llength $found] [string trim "$kinds $type"] groups of\
            [lindex [dict get $pin args] 0] related to $related$condition where one belongs"
    }
    return [lindex $found 0]
}

# Find the position of a value in a table index
proc libparse::position {numbers value where} {
    foreach number $numbers position [lsearch -all $numbers *] {
        if {abs($number - $value) < 1e-9} {
            return $position
        }
    }
    error "$where has no point at $value in its index ($numbers)"
}

# Give one table value at one or two index points
proc libparse::value {group where args} {
    set rows [table $group]
    set first [index $group 1]
    if {[llength $args] == 1} {
        if {[llength $rows] != 1 || [llength [lindex $rows 0]] != [llength $first]} {
            error "$where has values that do not fit its index"
        }
        return [lindex $rows 0 [position $first [lindex $args 0] "$where index_1"]]
    }
    set second [index $group 2]
    if {[llength $rows] != [llength $first]} {
        error "$where has [llength $rows] rows for [llength $first] points of index_1"
    }
    foreach row $rows {
        if {[llength $row] != [llength $second]} {
            error "$where has a row of [llength $row] values for [llength $second] points of index_2"
        }
    }
    lassign $args one two
    return [lindex $rows [position $first $one "$where index_1"] [position $second $two "$where index_2"]]
}
