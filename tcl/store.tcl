# ------------------------------------------------------------------
# store.tcl    Runs kept on disk, keyed by the deck as sent
# ------------------------------------------------------------------

package require sha256

namespace eval usecap::store {
    # rung store of the build; benches started by signoff keep the
    # project's, since each of them has a run folder of its own
    variable folder [file join [pwd] build usecap rungs]
    variable version 1
    variable keys
    variable hits 0
    variable writes 0
}

# ------------------------------------------------------------------
# Keys
# ------------------------------------------------------------------

proc usecap::store::hash {text} {
    return [sha2::sha256 -hex -- [encoding convertto utf-8 $text]]
}

# A deck as ngspice reads it at its top level: every .include of a file
# outside the kit (the diode cards of the run folder, signoff's model
# header) is replaced by that file's text, so two run folders with
# equal files give equal text. Kit files are kept by path.
proc usecap::store::deck_text {path} {
    set folder [file dirname [file normalize $path]]
    set kit [expr {[info exists ::env(PDK_ROOT)] ? [file normalize $::env(PDK_ROOT)] : ""}]
    set lines {}
    foreach line [split [usecap::deck::read_text $path] \n] {
        if {[regexp -nocase {^\s*\.include\s+"?([^"\s]+)"?\s*$} $line -> target]} {
            set target [file normalize [file join $folder $target]]
            if {$kit eq "" || [string first "$kit/" $target] != 0} {
                lappend lines "* included [file tail $target]" [string trimright [usecap::deck::read_text $target]]
                continue
            }
        }
        lappend lines $line
    }
    return [join $lines \n]
}

# The key of a run: the deck, the session's .spiceinit, every command
# sent, and whatever else decides the figures (thresholds, counts).
proc usecap::store::key {deck commands extra} {
    variable version
    variable keys
    set spiceinit [file join [file dirname $deck] .spiceinit]
    set init [expr {[file readable $spiceinit] ? [usecap::deck::read_text $spiceinit] : ""}]
    set text [join [list "usecapcheck store $version" [deck_text $deck] $init \
                        [join $commands \n] $extra] "\n@@\n"]
    if {![info exists keys($text)]} {
        set keys($text) [hash $text]
    }
    return $keys($text)
}

# ------------------------------------------------------------------
# Files
# ------------------------------------------------------------------

proc usecap::store::path {corner_name name key} {
    variable folder
    return [file join $folder $corner_name "${name}_[string range $key 0 15].txt"]
}

# The values kept under the key, or "" when the file is missing or
# holds another key. A file that cannot be read back whole fails.
proc usecap::store::get {path key} {
    variable hits
    if {![file exists $path]} {
        return ""
    }
    if {[catch {usecap::deck::read_text $path} text]} {
        error "store: $path cannot be read: $text"
    }
    set lines [split $text \n]
    if {[lindex $lines 0] ne "# usecapcheck store"
        || ![regexp {^key ([0-9a-f]{64})$} [lindex $lines 1] -> found]
        || ![regexp {^sum ([0-9a-f]{64})$} [lindex $lines 2] -> sum]} {
        error "store: $path is garbled: its first lines are not a store header"
    }
    set payload [join [lrange $lines 3 end] \n]
    if {[hash $payload] ne $sum} {
        error "store: $path is garbled: its values do not match their checksum"
    }
    if {[catch {dict size $payload}]} {
        error "store: $path is garbled: its values are not a dict"
    }
    if {$found ne $key} {
        usecap::progress "store: $path holds another key and is not used"
        return ""
    }
    incr hits
    return $payload
}

# Written under a name of this process, then renamed, so a reader never
# sees half a file and two writers of one run both succeed.
proc usecap::store::put {path key values} {
    variable writes
    file mkdir [file dirname $path]
    set payload [join [lmap {name value} $values {list $name $value}] \n]
    set temporary "$path.[pid].[clock microseconds]"
    set f [open $temporary w]
    puts $f "# usecapcheck store"
    puts $f "key $key"
    puts $f "sum [hash $payload]"
    puts -nonewline $f $payload
    close $f
    file rename -force $temporary $path
    incr writes
    return $path
}
