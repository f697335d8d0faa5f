# ------------------------------------------------------------------
# miller.test    Miller part of a known capacitor, by hand
# ------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] setup.tcl]

file mkdir $usecap::build

# A 10 fF capacitor from the pin to a node that swings 2.4 V against
# the pin's 1.2 V. Switching, the pin sees 10 fF * (1 + 2.4 / 1.2) =
# 30 fF on both edges; held, it sees 10 fF. The Miller part is 20 fF.
set capacitor 10e-15
set swing 2.4
set expected_miller 20e-15
set expected_held 10e-15

proc measure_all {} {
    set corner [usecap::corner_of -corner typ_1p2V_3p3V_25C]
    set sessionVar [usecap::open_session $corner miller_test]
    set folder [usecap::run_folder $corner miller_test]
    set status [catch {
        set switching_device [dict create kind miller value $::capacitor swing $::swing mode switching]
        set switching [usecap::measure_device $sessionVar $corner $folder $switching_device \
                           "miller switching" both {ring charge}]

        # before a rise the far node is at the swing, before a fall at 0 V
        set held [dict create]
        foreach side {rise fall} level [list $::swing 0.0] {
            set device [dict create kind miller value $::capacitor mode held level $level]
            dict set held $side [usecap::measure_device $sessionVar $corner $folder $device \
                                     "miller held_$side" both {ring charge}]
        }
        list $switching [usecap::miller_of $switching $held]
    } result options]
    usecap::close_session $sessionVar
    if {$status} {
        return -options $options $result
    }
    return $result
}

lassign [measure_all] switching miller

proc within_percent {value expected percent} {
    set error [expr {100.0 * ($value - $expected) / $expected}]
    if {abs($error) <= $percent} {
        return ok
    }
    return [format "%.3f fF, %.1f%% from %.3f fF" [expr {$value * 1e15}] $error [expr {$expected * 1e15}]]
}

# ------------------------------------------------------------------
# Switching and held values
# ------------------------------------------------------------------

test miller-switching-ring "ring sees 30 fF switching on both edges" -body {
    list [within_percent [usecap::value $switching ring rise_capacitance] 30e-15 5] \
         [within_percent [usecap::value $switching ring fall_capacitance] 30e-15 5]
} -result {ok ok}

test miller-held-charge "charge sees 10 fF held on both edges" -body {
    set held [dict get $miller held]
    list [within_percent [dict get $held rise charge settled_rise] $expected_held 5] \
         [within_percent [dict get $held fall charge settled_fall] $expected_held 5]
} -result {ok ok}

# ------------------------------------------------------------------
# Miller part against the hand calculation
# ------------------------------------------------------------------

test miller-ring "ring Miller part is 20 fF within 5% on each edge" -body {
    list [within_percent [dict get $miller ring rise] $expected_miller 5] \
         [within_percent [dict get $miller ring fall] $expected_miller 5]
} -result {ok ok}

test miller-charge "charge Miller part is 20 fF within 5% on each edge" -body {
    list [within_percent [dict get $miller charge rise] $expected_miller 5] \
         [within_percent [dict get $miller charge fall] $expected_miller 5]
} -result {ok ok}

# ------------------------------------------------------------------
# Window check
# ------------------------------------------------------------------

test miller-window-short "a pad that settles after the window fails" -body {
    set switching [dict create charge [dict create settled_rise 1e-15 settled_fall 1e-15 \
        pad [dict create rise_delay 300e-12 fall_delay 300e-12 rise_end 2.5e-9 fall_end 0.9e-9 \
                 rise_window 2.0e-9 fall_window 2.0e-9]]]
    set held [dict create rise [dict create charge [dict create settled_rise 0.5e-15]] \
                  fall [dict create charge [dict create settled_fall 0.5e-15]]]
    usecap::miller_of $switching $held
} -returnCodes error -match glob -result "*settled window of the rise edge ends 2000.0 ps after the edge, before the pad's transition at 2500.0 ps*"

test miller-window-order "the fall edge is checked on its own" -body {
    set switching [dict create charge [dict create settled_rise 1e-15 settled_fall 1e-15 \
        pad [dict create rise_delay 300e-12 fall_delay 300e-12 rise_end 0.9e-9 fall_end 2.5e-9 \
                 rise_window 2.0e-9 fall_window 2.0e-9]]]
    set held [dict create rise [dict create charge [dict create settled_rise 0.5e-15]] \
                  fall [dict create charge [dict create settled_fall 0.5e-15]]]
    usecap::miller_of $switching $held
} -returnCodes error -match glob -result "*settled window of the fall edge*"

cleanupTests
