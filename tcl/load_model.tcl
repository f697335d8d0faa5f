# ------------------------------------------------------------------
# load_model.tcl    Fitted pin loads written for OpenSTA
# ------------------------------------------------------------------

namespace eval usecap::load_model {}

usecap::define_command usecap::load_model \
    {-cell cell -pin pin [-case case] [-corner corner] -output file [-kit kit]}

# The corners with a shipped pad Liberty, where the fitted load gates
# the dcalc and playback rows: every corner but the borrowing ones.
proc usecap::load_model::released {kit} {
    set found {}
    foreach name [usecap::corner::names $kit] {
        if {[usecap::corner::process_word $name] ni [dict keys $usecap::corner::borrows]} {
            lappend found $name
        }
    }
    return $found
}

# One corner's fitted load of a case: {rise F fall F}, C1 of each edge
# at the ring's ramps.
proc usecap::load_model::fitted {kit corner_name cell pin name} {
    set corner [usecap::corner_of -kit $kit -corner $corner_name]
    usecap::dcalc::pad_pin $corner $cell $pin
    set name [usecap::case_name usecap::load_model [dict get $corner library] $cell $pin $name]
    set measured [usecap::case_measurement $corner $cell $pin $name]
    set split [usecap::waveform::fitted $corner $cell $pin $name [dict get $measured charge ramps]]
    return [dict create rise [dict get $split rise c1] fall [dict get $split fall c1]]
}

# The file that OpenSTA sources. The probe of OpenSTA 3.1 found that a
# per-edge load is honoured as set_load -rise and -fall on a port, so
# the file gives a proc that loads the ports at a pad pin's boundary.
proc usecap::load_model::text {cell pin name loads commit} {
    set lines [list \
        "# usecapcheck: fitted load of $cell/$pin, bias case $name" \
        "# Made by usecap::load_model at commit $commit. Each value is C1 of its edge" \
        "# at the ring's ramps in farads, the charge that the pin takes up to its" \
        "# 50% crossing over half the swing." \
        "" \
        "# loads by pin, case and corner"]
    dict for {corner_name edges} $loads {
        lappend lines [format "dict set usecap_fitted_loads %s {rise %.6g fall %.6g}" \
                           [list "$cell/$pin $name $corner_name"] [dict get $edges rise] [dict get $edges fall]]
    }
    lappend lines "" \
        "# usecap_fitted_load CELL/PIN CASE CORNER PORTS" \
        "proc usecap_fitted_load {load name corner ports} {" \
        "    global usecap_fitted_loads" \
        "    set key \"\$load \$name \$corner\"" \
        "    if {!\[info exists usecap_fitted_loads\] || !\[dict exists \$usecap_fitted_loads \$key\]} {" \
        "        error \"usecap_fitted_load: no fitted load of \$load \$name at \$corner is read\"" \
        "    }" \
        "    foreach edge {rise fall} {" \
        "        set_load -\$edge -pin_load \[sta::capacitance_sta_ui \[dict get \$usecap_fitted_loads \$key \$edge\]\] \$ports" \
        "    }" \
        "}" ""
    return [join $lines \n]
}

proc usecap::load_model {args} {
    set options [parse_options usecap::load_model [list -cell "" -pin "" -case "" -corner "" -output "" \
                                                       -kit ihp-sg13g2] $args]
    foreach key {-cell -pin -output} {
        if {[dict get $options $key] eq ""} {
            error "usecap::load_model: give $key"
        }
    }
    set kit [dict get $options -kit]
    set cell [dict get $options -cell]
    set pin [dict get $options -pin]
    set released [usecap::load_model::released $kit]
    set corners [expr {[dict get $options -corner] eq "" ? $released : [list [dict get $options -corner]]}]
    foreach corner_name $corners {
        if {$corner_name ni $released} {
            error "usecap::load_model: $corner_name is no released corner ([join $released {, }])"
        }
    }
    set corner [corner_of -kit $kit -corner [lindex $corners 0]]
    usecap::dcalc::pad_pin $corner $cell $pin
    set name [case_name usecap::load_model [dict get $corner library] $cell $pin [dict get $options -case]]

    set loads [dict create]
    foreach corner_name $corners {
        dict set loads $corner_name [usecap::load_model::fitted $kit $corner_name $cell $pin $name]
    }
    set commit [commit_of]
    set path [dict get $options -output]
    file mkdir [file dirname [file normalize $path]]
    usecap::deck::write $path [usecap::load_model::text $cell $pin $name $loads \
                                   [expr {$commit eq "" ? "(none)" : $commit}]]
    return $path
}
