# ------------------------------------------------------------------
# study.tcl    Solver settings against a reference, and CPU time
# ------------------------------------------------------------------

namespace eval usecap::study {
    # a capacitance may move from the reference by the larger of these
    variable floor 0.05e-15
    variable share 0.002

    # a delay or slew of a written deck, by the larger of these
    variable written_floor 0.1e-12
    variable written_share 0.002
}

# ------------------------------------------------------------------
# CPU time
# ------------------------------------------------------------------

# User and system time of this process and of its children that have
# ended, such as closed ngspice sessions, in seconds.
proc usecap::study::cpu_seconds {} {
    variable tick
    if {![info exists tick]} {
        if {[catch {exec getconf CLK_TCK} tick] || ![string is integer -strict $tick] || $tick <= 0} {
            error "study: getconf CLK_TCK gives no clock rate ($tick)"
        }
    }
    set f [open /proc/self/stat r]
    set text [read $f]
    close $f
    # the command name may hold spaces, so fields count from its ')'
    set fields [split [string trim [string range $text [string last ")" $text]+2 end]]]
    set ticks 0
    foreach index {11 12 13 14} {
        set value [lindex $fields $index]
        if {![string is integer -strict $value]} {
            error "study: /proc/self/stat has no time at field [expr {$index + 3}]: '$value'"
        }
        incr ticks $value
    }
    return [expr {double($ticks) / $tick}]
}

# ------------------------------------------------------------------
# A measurement from an empty rung store
# ------------------------------------------------------------------

# ngspice runs of a set of results, the held runs of the Miller part
# included.
proc usecap::study::runs_of {results} {
    set runs 0
    foreach result $results {
        incr runs [dict get $result runs]
        if {[dict exists $result miller]} {
            foreach side {rise fall} {
                incr runs [dict get $result miller held $side runs]
            }
        }
    }
    return $runs
}

# Measures the cases {cell pin case} at a corner with the given
# settings, with the Miller part, in an empty run folder and rung store
# of their own. target names the settings variable in usecap (settings,
# or pad_settings for the hv decks). Returns {results RESULTS cpu
# SECONDS runs COUNT}.
proc usecap::study::measure_cold {corner_name cases settings folder jobs {target settings}} {
    set usecap::$target $settings
    file delete -force $folder
    set usecap::build [file join $folder usecap]
    set usecap::store::folder [file join $folder rungs]

    set started [cpu_seconds]
    set corner [usecap::corner_of -corner $corner_name]
    set outcome [usecap::measure_set $corner $cases $jobs both {ring charge} 1]
    if {[llength [dict get $outcome errors]]} {
        error [join [dict get $outcome errors] \n]
    }
    set results [dict get $outcome results]
    return [dict create results $results cpu [expr {[cpu_seconds] - $started}] runs [runs_of $results]]
}

# ------------------------------------------------------------------
# Runs of a study, a process each
# ------------------------------------------------------------------

# The study's script again, with USECAP_STUDY_RUN set to the words that
# name one run, and its output in the log.
proc usecap::study::child {script words log} {
    return [usecap::jobs::child [list env USECAP_STUDY_RUN=$words sta -no_init -no_splash -exit $script] $log]
}

# Processes of a study at a time, workers: the workers of each.
# USECAP_JOBS overrides.
proc usecap::study::jobs {workers} {
    if {[info exists ::env(USECAP_JOBS)]} {
        return $::env(USECAP_JOBS)
    }
    return [expr {max(1, [usecap::jobs::cores] / $workers)}]
}

# With USECAP_STUDY_REUSE at 1, a run whose result is saved is not run
# again.
proc usecap::study::reuse {} {
    return [expr {[info exists ::env(USECAP_STUDY_REUSE)] && $::env(USECAP_STUDY_REUSE) eq "1"}]
}

# The settings of a run: the reference's or a candidate's.
proc usecap::study::named {name reference candidates} {
    if {$name eq "reference"} {
        return $reference
    }
    if {![dict exists $candidates $name]} {
        error "no settings are named $name"
    }
    return [dict get $candidates $name]
}

# A child task each name and corner, in the order of the names, keyed
# by {corner name}. The run's result is folder/CORNER/NAME.txt and its
# log beside it.
proc usecap::study::tasks {script folder corners names} {
    set tasks [dict create]
    foreach name $names {
        foreach corner $corners {
            if {[reuse] && [file exists [file join $folder $corner $name.txt]]} continue
            dict set tasks [list $corner $name] \
                [list usecap::study::child $script [list $corner $name] [file join $folder $corner $name.log]]
        }
    }
    return $tasks
}

# ------------------------------------------------------------------
# Figures of a measured case
# ------------------------------------------------------------------

# Every capacitance of a result that the settings can move, in farads:
# each method's three attributes, the settled charges, with held runs
# the held values and the Miller part, and of a pad pin C1 and C2 of
# each edge at each output pad's ramp.
proc usecap::study::figures {result} {
    set figures [dict create]
    set prefix "[dict get $result cell]/[dict get $result pin] [dict get $result case]"
    foreach method {ring charge} {
        foreach attribute {capacitance rise_capacitance fall_capacitance} {
            dict set figures "$prefix $method $attribute" [usecap::value $result $method $attribute]
        }
    }
    foreach edge {rise fall} {
        dict set figures "$prefix charge settled_$edge" [dict get $result charge settled_$edge]
    }
    if {[dict exists $result miller]} {
        set miller [dict get $result miller]
        foreach side {rise fall} {
            set held [dict get $miller held $side]
            foreach method {ring charge} {
                foreach attribute {capacitance rise_capacitance fall_capacitance} {
                    dict set figures "$prefix held_$side $method $attribute" [usecap::value $held $method $attribute]
                }
            }
            dict set figures "$prefix held_$side charge settled_$side" [dict get $held charge settled_$side]
            foreach method {ring charge} {
                dict set figures "$prefix Miller $method $side" [dict get $miller $method $side]
            }
        }
    }
    if {[dict exists $result drivers]} {
        dict for {driver split} [dict get $result drivers] {
            foreach edge {rise fall} {
                dict set figures "$prefix $driver $edge C1" [dict get $split $edge c1]
                dict set figures "$prefix $driver $edge C2" [dict get $split $edge c2]
            }
        }
    }
    return $figures
}

# ------------------------------------------------------------------
# Comparison
# ------------------------------------------------------------------

# kind: capacitance (the ring and charge decks) or written (delays and
# slews of the written decks)
proc usecap::study::bound {reference {kind capacitance}} {
    variable floor
    variable share
    variable written_floor
    variable written_share
    switch -- $kind {
        capacitance { return [expr {max($floor, $share * abs($reference))}] }
        written     { return [expr {max($written_floor, $written_share * abs($reference))}] }
        default     { error "study: no bound is set for figures of kind '$kind'" }
    }
}

# Each figure of the reference against the candidate's. Returns the
# worst {ratio R figure NAME reference V candidate V}, where a ratio of
# 1 is the bound of the kind. A figure missing from either side, or one
# that is no number, fails.
proc usecap::study::compare {reference candidate {kind capacitance}} {
    if {![dict size $reference]} {
        error "study: the reference holds no figure"
    }
    set worst ""
    dict for {name value} $reference {
        if {![dict exists $candidate $name]} {
            error "study: the candidate has no figure '$name'"
        }
        set other [dict get $candidate $name]
        foreach number [list $value $other] {
            if {![string is double -strict $number]} {
                error "study: figure '$name' is '$number', not a number"
            }
        }
        set ratio [expr {abs($other - $value) / [bound $value $kind]}]
        if {$worst eq "" || $ratio > [dict get $worst ratio]} {
            set worst [dict create ratio $ratio figure $name reference $value candidate $other]
        }
    }
    foreach name [dict keys $candidate] {
        if {![dict exists $reference $name]} {
            error "study: the reference has no figure '$name'"
        }
    }
    return $worst
}

# candidates: {name {cpu SECONDS worst RATIO} ...}. The cheapest whose
# worst ratio is at most 1; none passing fails.
proc usecap::study::cheapest {candidates} {
    set best ""
    dict for {name entry} $candidates {
        foreach key {cpu worst} {
            if {![dict exists $entry $key] || ![string is double -strict [dict get $entry $key]]} {
                error "study: candidate $name has no number for $key"
            }
        }
        if {[dict get $entry worst] > 1} continue
        if {$best eq "" || [dict get $entry cpu] < [dict get $candidates $best cpu]} {
            set best $name
        }
    }
    if {$best eq ""} {
        error "study: no candidate keeps every figure within the bound"
    }
    return $best
}
