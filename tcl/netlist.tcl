# ------------------------------------------------------------------
# netlist.tcl    Core-side subcircuits of the pad cells compared
# ------------------------------------------------------------------

namespace eval usecap::netlist {
    variable rails {vdd vss iovdd iovss}

    # SPICE scale factors, longest first where they share a letter
    variable scales {
        t   1e12
        g   1e9
        meg 1e6
        k   1e3
        mil 25.4e-6
        m   1e-3
        u   1e-6
        n   1e-9
        p   1e-12
        f   1e-15
    }

    variable ignored {.model .option .options .temp}
    variable cache

    variable apart_file [file join $usecap::root tcl measured_apart.tcl]
}

# ------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------

# Parsed netlist of a file, kept until the file changes.
# Every name is lower case, as ngspice reads it.
proc usecap::netlist::read {path} {
    variable cache
    set path [file normalize $path]
    if {![file readable $path]} {
        error "netlist: $path is missing"
    }
    set stamp [list [file mtime $path] [file size $path]]
    if {[info exists cache($path)] && [lindex $cache($path) 0] eq $stamp} {
        return [lindex $cache($path) 1]
    }

    set channel [open $path r]
    set text [::read $channel]
    close $channel
    set netlist [resolve [parse $path [cards $path $text]]]
    set cache($path) [list $stamp $netlist]
    return $netlist
}

# Cards with their first line numbers, comments dropped and
# continuation lines joined.
proc usecap::netlist::cards {path text} {
    set cards {}
    set number 0
    foreach line [split $text \n] {
        incr number
        regsub {(;|\s\$).*$} $line {} line
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} continue
        if {[string index $line 0] eq "+"} {
            if {![llength $cards]} {
                error "netlist: $path:$number: a continuation line with no card before it"
            }
            lset cards end 1 "[lindex $cards end 1] [string range $line 1 end]"
            continue
        }
        lappend cards [list $number $line]
    }
    return $cards
}

proc usecap::netlist::parse {path cards} {
    variable ignored
    set netlist [dict create file $path subckts {} globals {}]
    set current ""
    foreach card $cards {
        lassign $card number text
        regsub -all {\s*=\s*} [string tolower $text] = text
        set tokens [regexp -all -inline {\S+} $text]
        set first [lindex $tokens 0]
        set where "$path:$number"

        switch -glob -- $first {
            .subckt {
                set name [lindex $tokens 1]
                if {$name eq ""} {
                    error "netlist: $where: .subckt without a name"
                }
                if {$current ne ""} {
                    error "netlist: $where: .subckt $name begins inside .subckt $current\
                           of line [dict get $netlist subckts $current line], which has no .ends"
                }
                if {[dict exists $netlist subckts $name]} {
                    error "netlist: $where: .subckt $name is defined twice\
                           (first on line [dict get $netlist subckts $name line])"
                }
                set ports [lrange $tokens 2 end]
                if {[lsearch -glob $ports *=*] >= 0 || "params:" in $ports} {
                    error "netlist: $where: .subckt $name has parameters, which are not read"
                }
                if {[llength [lsort -unique $ports]] != [llength $ports]} {
                    error "netlist: $where: .subckt $name lists a port twice"
                }
                dict set netlist subckts $name [dict create line $number ports $ports instances {}]
                set current $name
            }
            .ends {
                if {$current eq ""} {
                    error "netlist: $where: .ends with no open .subckt"
                }
                set name [lindex $tokens 1]
                if {$name ne "" && $name ne $current} {
                    error "netlist: $where: .ends $name closes .subckt $current"
                }
                set current ""
            }
            .end {
                break
            }
            .global {
                dict lappend netlist globals {*}[lrange $tokens 1 end]
            }
            .* {
                if {$first ni $ignored} {
                    error "netlist: $where: $first cards are not read"
                }
            }
            x* {
                if {$current eq ""} {
                    error "netlist: $where: instance $first outside a .subckt"
                }
                if {[regexp {[\{\}'"]} $text]} {
                    error "netlist: $where: $first holds an expression or a quoted name, which is not read"
                }
                set instances [dict get $netlist subckts $current instances]
                if {$first in [lmap other $instances {dict get $other name}]} {
                    error "netlist: $where: instance $first appears twice in .subckt $current"
                }
                lappend instances [instance $where $number $tokens]
                dict set netlist subckts $current instances $instances
            }
            default {
                error "netlist: $where: $first is not an X instance, the only element read"
            }
        }
    }

    if {$current ne ""} {
        error "netlist: $path:[dict get $netlist subckts $current line]:\
               .subckt $current has no .ends"
    }
    return $netlist
}

# One X card: name, nets, the subckt or device model, and parameters.
proc usecap::netlist::instance {where number tokens} {
    set name [lindex $tokens 0]
    set positional {}
    set params {}
    foreach token [lrange $tokens 1 end] {
        if {[string first = $token] >= 0} {
            lassign [split $token =] key value
            if {$key eq "" || $value eq ""} {
                error "netlist: $where: parameter '$token' of $name is incomplete"
            }
            lappend params $key=[value $value]
        } elseif {[llength $params]} {
            error "netlist: $where: $name has '$token' after its parameters"
        } else {
            lappend positional $token
        }
    }
    if {![llength $positional]} {
        error "netlist: $where: $name names no subckt or device model"
    }
    return [dict create name $name line $number \
                nets [lrange $positional 0 end-1] ref [lindex $positional end] \
                params [lsort $params]]
}

# Number in SI units when the value is one, else the value as written.
# Letters after the scale factor are units and are ignored, as in SPICE.
proc usecap::netlist::value {text} {
    variable scales
    if {![regexp {^([+-]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[+-]?[0-9]+)?)([a-z]*)$} $text -> number unit]} {
        return $text
    }
    set scale 1
    foreach {prefix factor} $scales {
        if {[string match $prefix* $unit]} {
            set scale $factor
            break
        }
    }
    scan $number %g number
    return [format %.9g [expr {$number * $scale}]]
}

# Marks each instance as a subckt call or a device. Kit devices always
# carry their geometry, so an unknown name without parameters is taken
# for a missing subckt and fails rather than pass as a device.
proc usecap::netlist::resolve {netlist} {
    set path [dict get $netlist file]
    set subckts [dict get $netlist subckts]
    dict for {name subckt} $subckts {
        set instances {}
        foreach instance [dict get $subckt instances] {
            set where "$path:[dict get $instance line]"
            set label [dict get $instance name]
            set ref [dict get $instance ref]
            if {[dict exists $subckts $ref]} {
                if {[llength [dict get $instance params]]} {
                    error "netlist: $where: $label passes parameters to .subckt $ref, which is not read"
                }
                set count [llength [dict get $subckts $ref ports]]
                if {[llength [dict get $instance nets]] != $count} {
                    error "netlist: $where: $label gives [llength [dict get $instance nets]] nets\
                           to .subckt $ref, which has $count ports"
                }
                dict set instance kind subckt
            } elseif {![llength [dict get $instance params]]} {
                error "netlist: $where: $label calls $ref, which is not a .subckt in the file"
            } else {
                dict set instance kind device
            }
            lappend instances $instance
        }
        dict set netlist subckts $name instances $instances
    }
    return $netlist
}

# ------------------------------------------------------------------
# Nets
# ------------------------------------------------------------------

proc usecap::netlist::listing {names} {
    if {[llength $names] < 2} {
        return [join $names]
    }
    return "[join [lrange $names 0 end-1] {, }] and [lindex $names end]"
}

proc usecap::netlist::global_net {netlist net} {
    return [expr {[string index $net end] eq "!" || $net in {0 gnd}
                  || $net in [dict get $netlist globals]}]
}

proc usecap::netlist::rail {netlist net} {
    variable rails
    return [expr {$net in $rails || [global_net $netlist $net]}]
}

# instances of a subckt that connect to a net
proc usecap::netlist::users {subckt net} {
    set found {}
    foreach instance [dict get $subckt instances] {
        if {$net in [dict get $instance nets]} {
            lappend found $instance
        }
    }
    return $found
}

# ------------------------------------------------------------------
# Flattening
# ------------------------------------------------------------------

# Devices below a subckt as {path model params nets}. Ports take the
# nets of the binding, other local nets are named by the path.
proc usecap::netlist::flatten {netlist name prefix binding stack} {
    if {$name in $stack} {
        error "netlist: [dict get $netlist file]:[dict get $netlist subckts $name line]:\
               .subckt $name calls itself through [listing $stack]"
    }
    lappend stack $name

    set devices {}
    foreach instance [dict get $netlist subckts $name instances] {
        set nets {}
        foreach net [dict get $instance nets] {
            if {[dict exists $binding $net]} {
                lappend nets [dict get $binding $net]
            } elseif {[global_net $netlist $net]} {
                lappend nets $net
            } else {
                lappend nets $prefix$net
            }
        }
        set path $prefix[dict get $instance name]
        set ref [dict get $instance ref]
        if {[dict get $instance kind] eq "device"} {
            lappend devices [list $path $ref [dict get $instance params] $nets]
            continue
        }
        set inner {}
        foreach port [dict get $netlist subckts $ref ports] net $nets {
            dict set inner $port $net
        }
        lappend devices {*}[flatten $netlist $ref $path/ $inner $stack]
    }
    return $devices
}

# ------------------------------------------------------------------
# Core side of a pin
# ------------------------------------------------------------------

# The core side of a core pin is the one subckt instance of the cell
# that the pin's net connects to, flattened down to devices. The pin
# must connect to nothing else in the cell, and every other cell port
# on that instance must be a rail or another core pin that connects to
# nothing else. The instance's remaining nets (ngate and pgate in the
# kit) are where the pad side begins.
#
# Its canonical text has a line for each formal port of the instance,
# with the role of the net that the port takes, and a line for each
# device, with its path below the instance, model, parameters and nets.
# The lines are sorted and name no subckt, so a renamed copy with equal
# content gives equal text. Returns {text reason}, one of them empty.
proc usecap::netlist::isolate {path cell pin} {
    set netlist [read $path]
    set name [string tolower $cell]
    set net [string tolower $pin]
    if {![dict exists $netlist subckts $name]} {
        error "netlist: [dict get $netlist file] has no .subckt $cell"
    }
    set subckt [dict get $netlist subckts $name]
    set ports [dict get $subckt ports]
    if {$net ni $ports} {
        error "netlist: $pin is not a port of $cell ($ports)"
    }
    if {[rail $netlist $net]} {
        error "netlist: $cell/$pin is a rail"
    }

    # the one instance on the pin
    set users [users $subckt $net]
    set names [lmap user $users {dict get $user name}]
    if {![llength $users]} {
        return [list "" "$cell/$pin connects to no instance"]
    }
    if {[llength $users] > 1} {
        return [list "" "$cell/$pin connects to [listing $names]"]
    }
    set core [lindex $users 0]
    if {[dict get $core kind] eq "device"} {
        return [list "" "$cell/$pin connects to device [dict get $core name], not to a subckt"]
    }

    # port map
    set ref [dict get $core ref]
    set lines {}
    set pad_nets {}
    foreach port [dict get $netlist subckts $ref ports] actual [dict get $core nets] {
        if {$actual eq $net} {
            set role pin
        } elseif {[rail $netlist $actual]} {
            set role [list rail $actual]
        } elseif {$actual in $ports} {
            set others [lsearch -all -inline -not [lmap user [users $subckt $actual] {dict get $user name}] \
                            [dict get $core name]]
            if {[llength $others]} {
                return [list "" "$cell/$pin shares [dict get $core name] with port $actual,\
                                 which also connects to [listing $others]"]
            }
            set role [list core $actual]
        } else {
            if {$actual ni $pad_nets} {
                lappend pad_nets $actual
            }
            set role [list pad [expr {[lsearch $pad_nets $actual] + 1}]]
        }
        lappend lines [list port $port {*}$role]
    }

    # flattened devices
    set binding {}
    foreach port [dict get $netlist subckts $ref ports] {
        dict set binding $port $port
    }
    foreach device [flatten $netlist $ref "" $binding {}] {
        lappend lines [list device {*}$device]
    }
    return [list [join [lsort $lines] \n] ""]
}

proc usecap::netlist::core_side {path cell pin} {
    lassign [isolate $path $cell $pin] text reason
    if {$text eq ""} {
        error "netlist: $reason, so its core side cannot be isolated"
    }
    return $text
}

# Short text of where two canonical texts part, empty when they match.
proc usecap::netlist::difference {first first_label second second_label} {
    set first_lines [split $first \n]
    set second_lines [split $second \n]
    set only_first {}
    foreach line $first_lines {
        if {$line ni $second_lines} {
            lappend only_first $line
        }
    }
    set only_second {}
    foreach line $second_lines {
        if {$line ni $first_lines} {
            lappend only_second $line
        }
    }
    if {![llength $only_first] && ![llength $only_second]} {
        return ""
    }
    set parts {}
    if {[llength $only_first]} {
        lappend parts "$first_label has '[lindex $only_first 0]'"
    }
    if {[llength $only_second]} {
        lappend parts "$second_label has '[lindex $only_second 0]'"
    }
    return [join $parts { where }]
}

# ------------------------------------------------------------------
# Groups of equal core sides
# ------------------------------------------------------------------

# Items {cell pin case} that share a core side, pin and bias case, in
# the order of first appearance. A group that could not join an earlier
# one of the same pin and case says why in its reason. An item of apart
# is a group of its own whatever its core side.
proc usecap::netlist::groups {path items {apart {}}} {
    set keys {}
    set groups [dict create]
    set index 0
    foreach item $items {
        if {[llength $item] != 3} {
            error "netlist: '$item' is not a cell, a pin and a bias case"
        }
        lassign $item cell pin case
        if {$item in $apart} {
            set text ""
            set reason "$cell/$pin $case is listed to be measured apart"
        } else {
            lassign [isolate $path $cell $pin] text reason
        }
        if {$text eq ""} {
            set key [list "" $index]
        } else {
            set key [list $text $pin $case]
        }
        incr index

        if {![dict exists $groups $key]} {
            if {$text ne ""} {
                foreach earlier $keys {
                    lassign $earlier other other_pin other_case
                    if {$other ne "" && $other_pin eq $pin && $other_case eq $case} {
                        set label [join [lrange [dict get $groups $earlier representative] 0 1] /]
                        set reason [difference $other $label $text $cell/$pin]
                        break
                    }
                }
            }
            lappend keys $key
            dict set groups $key [dict create representative $item members {} \
                                      digest [expr {$text eq "" ? "" : [usecap::store::hash $text]}] \
                                      reason $reason apart [expr {$item in $apart}]]
        }
        set group [dict get $groups $key]
        dict lappend group members $item
        dict set groups $key $group
    }
    return [lmap key $keys {dict get $groups $key}]
}

# ------------------------------------------------------------------
# Cases measured apart
# ------------------------------------------------------------------

# The list file is evaluated in a safe interpreter of its own, so that
# nothing it defines besides its list reaches the package.
proc usecap::netlist::read_list {path name} {
    if {![file readable $path]} {
        error "netlist: $path is missing"
    }
    set text [usecap::deck::read_text $path]
    set child [interp create -safe]
    set status [catch {$child eval $text} message]
    if {!$status} {
        set status [catch {$child eval [list set $name]} message]
        if {$status} {
            set message "it sets no list $name"
        }
    }
    interp delete $child
    if {$status} {
        error "netlist: $path cannot be read, because $message"
    }
    if {![string is list $message]} {
        error "netlist: $path gives $name as no Tcl list"
    }
    return $message
}

proc usecap::netlist::read_apart {path corner} {
    set message [read_list $path measured_apart]

    set library [dict get $corner library]
    set corners [usecap::corner::names [dict get $corner kit]]
    set figures [usecap::merge_figure_names]
    set seen {}
    set number 0
    foreach entry $message {
        incr number
        set name "netlist: $path entry $number ($entry)"
        if {![string is list $entry] || [llength $entry] != 6} {
            error "$name does not hold the 6 fields corner, cell, pin, case, figure and difference"
        }
        lassign $entry corner_name cell pin case figure difference
        foreach key {corner_name cell pin case} label {corner cell pin case} {
            if {[llength [set $key]] != 1} {
                error "$name gives no single word as its $label"
            }
        }

        # names that must exist
        if {$corner_name ni $corners} {
            error "$name names the corner $corner_name, which the kit does not have ([join $corners {, }])"
        }
        if {![dict exists $library cells $cell]} {
            error "$name names the cell $cell, which is not in [dict get $library file]"
        }
        set pins [usecap::core_pins $library $cell]
        if {$pin ni $pins} {
            error "$name names the pin $pin, which is no core-side pin of $cell ([join $pins {, }])"
        }
        set cases [usecap::audit_cases $library $cell $pin]
        if {$case ni $cases} {
            error "$name names the case $case, which $cell/$pin does not have ([join $cases {, }])"
        }
        if {$figure ni $figures} {
            error "$name names the figure '$figure', which is not a merge figure"
        }
        if {!([string is double -strict $difference] && $difference > 0.05)} {
            error "$name gives the difference '$difference', which is no difference in fF beyond 0.05 fF"
        }

        set key [list $corner_name $cell $pin $case]
        if {$key in $seen} {
            error "$name lists $cell/$pin $case at $corner_name a second time"
        }
        lappend seen $key
    }
    return $message
}

# Entries of the list at one corner.
proc usecap::netlist::apart {corner} {
    variable apart_file
    set found {}
    foreach entry [read_apart $apart_file $corner] {
        if {[lindex $entry 0] eq [dict get $corner name]} {
            lappend found $entry
        }
    }
    return $found
}
