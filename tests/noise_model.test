package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. lib irvex irvex.tcl]

set here [file dirname [file normalize [info script]]]
set library [file join $here cases noise.lib]
set fits [::irvex::fit::read_rows [file join $here cases noise_fit.tsv]]

proc failure {script} {
    if {[catch {uplevel 1 $script} message options]} {
        return [list [lindex [dict get $options -errorcode] 1] $message]
    }
    return "no failure"
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance ? "ok" : "$value, not $expected"}
}

# EQUATION (1)

# At 1.2 V and sigma 0.2 V the erf argument is 1.2 / (2 sqrt(2) 0.2) = 2.12132, erfc of it is 0.0026998, so
# 1 - p = 0.0013499 and p = 0.998650. Without the sqrt(2) the argument would be 3 and p 0.999989.
test equation1-1.1 {p at 1.2 V and sigma 0.2 V against the hand value} -body {
    near [::irvex::noise::probability 1.2 0.2] 0.998650 5e-7
} -result ok

test equation1-1.2 {1 - p keeps its digits in the tail} -body {
    near [expr {[::irvex::noise::error_probability 1.2 0.2] / 0.0013498980316301}] 1.0 1e-12
} -result ok

test equation1-1.3 {sigma from p inverts equation (1)} -body {
    list [near [::irvex::noise::sigma 1.2 [::irvex::noise::probability 1.2 0.2]] 0.2 1e-12] \
        [near [::irvex::noise::sigma 0.9 [::irvex::noise::probability 0.9 0.45]] 0.45 1e-12]
} -result {ok ok}

test equation1-1.4 {a p of 1 is a node without noise} -body {
    ::irvex::noise::sigma 1.2 1.0
} -result 0.0

test equation1-1.5 {p just above 0.5 inverts, 0.5 and below are named errors} -body {
    list [expr {[::irvex::noise::sigma 1.2 0.5000001] > 1000.0}] [failure {::irvex::noise::sigma 1.2 0.5}] \
        [failure {::irvex::noise::sigma 1.2 0.3}]
} -result {1 {NOISE {irvex: equation (1) cannot be inverted at p = 0.5, which is not above 0.5}} {NOISE {irvex: equation (1) cannot be inverted at p = 0.3, which is not above 0.5}}}

test equation1-1.6 {p beyond 1 and a garbled p are errors} -body {
    list [failure {::irvex::noise::sigma 1.2 1.0000001}] [failure {::irvex::noise::sigma 1.2 0.9x}]
} -result {{NOISE {irvex: probability 1 exceeds 1}} {ARGS {irvex: probability '0.9x' is not a number}}}

test equation1-1.7 {a sigma of 0 or below and a garbled sigma are named errors} -body {
    list [failure {::irvex::noise::probability 1.2 0}] [failure {::irvex::noise::probability 1.2 -0.1}] \
        [failure {::irvex::noise::probability 1.2 abc}] [failure {::irvex::noise::probability {} 0.2}]
} -result {{ARGS {irvex: noise RMS 0 is not above 0}} {ARGS {irvex: noise RMS -0.1 is not above 0}} {ARGS {irvex: noise RMS 'abc' is not a number}} {ARGS {irvex: supply '' is not a number}}}

# EQUATION (3)

# T_n 10 ps against T_s 100 ps passes a tenth of the noise power, sigma_eq = 0.2 sqrt(0.1) = 0.0632456 V.
test equation3-1.1 {sigma_eq at T_n 10 ps and T_s 100 ps} -body {
    near [::irvex::noise::filtered 0.2 10e-12 100e-12] 0.0632456 1e-7
} -result ok

test equation3-1.2 {T_n / T_s just below 1 filters, just above 1 leaves sigma as it is} -body {
    list [near [::irvex::noise::filtered 0.2 99.9e-12 100e-12] [expr {0.2 * sqrt(0.999)}] 1e-15] \
        [::irvex::noise::filtered 0.2 100.1e-12 100e-12]
} -result {ok 0.2}

test equation3-1.3 {a T_n of twice T_s is not amplified} -body {
    ::irvex::noise::filtered 0.2 200e-12 100e-12
} -result 0.2

test equation3-1.4 {T_n and T_s that are not positive are named errors} -body {
    list [failure {::irvex::noise::filtered 0.2 0 100e-12}] [failure {::irvex::noise::filtered 0.2 10e-12 -1e-12}] \
        [failure {::irvex::noise::filtered -0.2 10e-12 100e-12}]
} -result {{ARGS {irvex: T_n 0 is not above 0}} {ARGS {irvex: T_s -1e-12 is not above 0}} {ARGS {irvex: noise RMS -0.2 is negative}}}

# p_eq at 1.2 V of p 0.998650 through T_n 10 ps and T_s 40 ps, sigma_eq = 0.2 / 2 = 0.1 V, erf argument 4.24264,
# so 1 - p_eq = erfc(4.24264) / 2 = 9.8659e-10.
test equation3-1.5 {p_eq of an incoming p} -body {
    lassign [::irvex::noise::equivalent 1.2 [::irvex::noise::probability 1.2 0.2] 10e-12 40e-12] sigma sigma_eq p_eq
    list [near $sigma 0.2 1e-12] [near $sigma_eq 0.1 1e-12] [near [expr {1.0 - $p_eq}] 9.8659e-10 1e-14]
} -result {ok ok ok}

test equation3-1.6 {an incoming p of 1 stays 1} -body {
    ::irvex::noise::equivalent 1.2 1.0 10e-12 40e-12
} -result {0.0 0.0 1.0}

# TABLE

# noise_ramp holds cell_rise rows {10 14 31} {12 17 35} {15 21 42} ps over slews 5, 20, 40 ps and loads 1, 4,
# 16 fF, with no two corners alike. At 30 ps and 10 fF both weights are one half in the last interval, so the value
# is (17 + 35 + 21 + 42) / 4 = 28.75 ps. At 12.5 ps and 2.5 fF it is (10 + 14 + 12 + 17) / 4 = 13.25 ps. At 20 ps
# and 13 fF the slew is on the grid and the load three quarters along, 17 + 0.75 (35 - 17) = 30.5 ps.
test table-1.1 {interpolation off the grid in both axes and in the last interval} -body {
    lmap {slew load expected} {30e-12 10e-15 28.75e-12 12.5e-12 2.5e-15 13.25e-12 20e-12 13e-15 30.5e-12} {
        near [::irvex::noise::table_delay $library noise_ramp A X rise $slew $load] $expected 1e-18
    }
} -result {ok ok ok}

test table-1.2 {the fall table is read for the falling edge} -body {
    near [::irvex::noise::table_delay $library noise_ramp A X fall 30e-12 10e-15] 31.25e-12 1e-18
} -result ok

test table-1.3 {the slowest side state, whichever group comes first} -body {
    list [near [::irvex::noise::table_delay $library noise_xor A X rise 10e-12 5e-15] 100e-12 1e-18] \
        [near [::irvex::noise::table_delay $library noise_xor_swapped B X rise 10e-12 5e-15] 100e-12 1e-18]
} -result {ok ok}

test table-1.4 {the ends of the index are inside, a point just past them is a named error} -body {
    list [near [::irvex::noise::table_delay $library noise_ramp A X rise 5e-12 1e-15] 10e-12 1e-18] \
        [near [::irvex::noise::table_delay $library noise_ramp A X rise 40e-12 16e-15] 42e-12 1e-18] \
        [failure {::irvex::noise::table_delay $library noise_ramp A X rise 4.99e-12 2e-15}] \
        [failure {::irvex::noise::table_delay $library noise_ramp A X rise 10e-12 16.01e-15}]
} -result [list ok ok \
    [list NOISE "irvex: noise_ramp A to X cell_rise: input_transition 4.99 ps lies outside the table's index, 5 to 40 ps ($library)"] \
    [list NOISE "irvex: noise_ramp A to X cell_rise: load 16.01 fF lies outside the table's index, 1 to 16 fF ($library)"]]

test table-1.5 {a missing table is a named error} -body {
    failure {::irvex::noise::table_delay $library noise_half A X rise 10e-12 2e-15}
} -result [list NOISE "irvex: no cell_rise table of noise_half X related to A in $library"]

test table-1.6 {input capacitance in farads} -body {
    list [near [::irvex::noise::capacitance $library noise_xor A] 2e-15 1e-27] \
        [near [::irvex::noise::capacitance $library noise_xor B] 3e-15 1e-27]
} -result {ok ok}

test table-1.7 {a garbled table is an error} -setup {
    set garbled [file join [temporaryDirectory] garbled.lib]
    set text [::irvex::read_file $library]
    regsub {"10, 14, 31"} $text {"10, 1x4, 31"} text
    ::irvex::write_file $garbled $text
} -body {
    lindex [failure {::irvex::noise::table_delay $garbled noise_ramp A X rise 10e-12 2e-15}] 0
} -cleanup {
    file delete $garbled
} -result PARSE

# FIT

# noise_inv rise is fitted at 2 and 8 fF with Vth 0.4 V, alpha 1.5, K1 0.5 and K2 30 and 60 ps. At 1.2 V the
# drive term is 1.2 / 0.8^1.5 = 1.677051, so at 10 ps and 5 fF, half way between the loads,
# T_s = 0.5 * 10 + (30 + 60) / 2 * 1.677051 = 80.467 ps.
test fit-1.1 {T_s between two fitted loads} -body {
    near [::irvex::noise::fit_delay $fits noise_inv A Y rise 125 1.2 10e-12 5e-15] 80.4673e-12 1e-16
} -result ok

test fit-1.2 {T_s at a fitted load} -body {
    list [near [::irvex::noise::fit_delay $fits noise_inv A Y fall 125 1.2 10e-12 2e-15] 55.3115e-12 1e-16] \
        [near [::irvex::noise::fit_delay $fits noise_inv A Y fall 125 1.2 10e-12 8e-15] 105.623e-12 1e-15]
} -result {ok ok}

test fit-1.3 {no fit just outside its supplies, slews, loads or temperature} -body {
    list [::irvex::noise::fit_delay $fits noise_inv A Y rise 125 0.99 10e-12 5e-15] \
        [::irvex::noise::fit_delay $fits noise_inv A Y rise 125 1.41 10e-12 5e-15] \
        [::irvex::noise::fit_delay $fits noise_inv A Y rise 125 1.2 9.9e-12 5e-15] \
        [::irvex::noise::fit_delay $fits noise_inv A Y rise 125 1.2 40.1e-12 5e-15] \
        [::irvex::noise::fit_delay $fits noise_inv A Y rise 125 1.2 10e-12 1.99e-15] \
        [::irvex::noise::fit_delay $fits noise_inv A Y rise 125 1.2 10e-12 8.01e-15] \
        [::irvex::noise::fit_delay $fits noise_inv A Y rise 27 1.2 10e-12 5e-15] \
        [::irvex::noise::fit_delay $fits noise_split A Y rise 125 1.2 10e-12 5e-15]
} -result {{} {} {} {} {} {} {} {}}

test fit-1.4 {two rows of one arc and load are an error} -body {
    failure {::irvex::noise::fit_delay [concat $fits [lrange $fits 0 0]] noise_inv A Y rise 125 1.2 10e-12 5e-15}
} -result {NOISE {irvex: two fit rows of noise_inv A to Y rise at 125 C and 2e-15 F}}

# T_S OF A GATE INPUT

test settling-1.1 {the faster edge sets T_s, in both orders} -body {
    lmap cell {noise_split noise_split_swapped} {
        set settling [::irvex::noise::settling $library {} $cell A Y 125 1.2 10e-12 2e-15]
        list [near [dict get $settling ts] 40e-12 1e-18] [dict get $settling source] [dict get $settling edge]
    }
} -result {{ok table rise} {ok table fall}}

test settling-1.2 {a covering fit is read before the table, and the source is named} -body {
    list [dict get [::irvex::noise::settling $library $fits noise_inv A Y 125 1.2 10e-12 5e-15] source] \
        [dict get [::irvex::noise::settling $library $fits noise_inv A Y 125 1.5 10e-12 5e-15] source] \
        [dict get [::irvex::noise::settling $library $fits noise_inv A Y 125 1.5 10e-12 5e-15] ts]
} -result {fit table 1e-10}

test settling-1.3 {one edge without a table or a fit fails the input, and says both} -body {
    failure {::irvex::noise::settling $library {} noise_half A X 125 1.2 10e-12 2e-15}
} -result [list NOISE "irvex: no cell_rise table of noise_half X related to A in $library. No passing fit covers noise_half A to X rise at 125 C, 1.2 V, t_in 10 ps and 2 fF either"]

cleanupTests
