package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. lib irvex irvex.tcl]
configure -tmpdir [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] irvex-tests-[pid]]
file mkdir [temporaryDirectory]

set kit [::irvex::kit::load sky130A]
set corner [::irvex::kit::corner $kit tt_025C_1v80]
set vdd [dict get $corner vdd]
set build [makeDirectory capacitance_build]
set template [file join [file dirname [file normalize [info script]]] cases input_ac.sp]

# The input charge of a capacitive network depends only on its end states, so the charge drawn
# over one transient edge must equal the small-signal capacitance integrated along the DC
# transfer curve from one rail to the other.

# Pins A and B of nand2_1 differ by 2.2 % in the sample library, so a swap moves each pin by about
# that much. We hold every edge to 0.5 %, less than a quarter of that. Every edge of inv_1 and nand2_1
# that ends in its DC state agreed within 0.03 %.
set bound 0.005

# CHARGE OVER SWING
proc charge_over_swing {kit corner cell} {
    global build
    set plan [::irvex::characterise::prepare $kit $cell]
    set deck [lindex [::irvex::characterise::decks $kit $corner $plan] end]
    set folder [file join $build charge $cell]
    ::irvex::characterise::write_piece $folder $kit $corner $plan [dict merge $deck {first 0 last 0 piece 1 pieces 1}]
    set status [::irvex::pool::run [list $folder] 1 "" [::irvex::kit::environment $kit]]
    if {[dict get $status $folder status] != 0} {
        error "ngspice exited [dict get $status $folder status] in $folder"
    }
    list $plan [::irvex::model::capacitances $plan $folder [dict get $corner vdd]]
}

# ADMITTANCE ALONG THE TRANSFER CURVE

# The admittance of fa_1 A jumps within a few millivolts where COUT and SUM switch, so each curve takes 600 steps.
# With 60 steps fa_1 A integrated 0.18 % above a sweep at 0.1 mV, and with 600 it is 0.01 % above.
set steps 600

# The related input sweeps from rail to rail while each side input stays at its level in the capacitance deck.
proc admittance_curve {kit corner plan case} {
    global build steps template
    set vdd [dict get $corner vdd]
    set cell [dict get $plan cell]
    set related [dict get $case related]
    set load [::irvex::deck::number [dict get $plan capacitance_load]]

    set sides {}
    dict for {pin level} [dict get $case side] {
        lappend sides "v_$pin $pin 0 dc [::irvex::deck::number [expr {$level ? $vdd : 0.0}]]"
    }
    set loads {}
    dict for {pin data} [dict get $plan cell_data pins] {
        if {[dict get $data direction] eq "output"} {
            lappend loads "cload_$pin $pin 0 $load"
        }
    }
    set biases {}
    for {set k 0} {$k <= $steps} {incr k} {
        lappend biases [::irvex::deck::number [expr {$vdd * $k / double($steps)}]]
    }

    set fields [::irvex::deck::netlist_fields $kit $corner [dict get $plan header] $cell [dict get $plan cell_data]]
    set fields [dict merge $fields [dict create RELATED $related SIDES [join $sides \n] LOADS [join $loads \n] \
        BIASES [join $biases]]]
    set mapping {}
    dict for {name value} $fields {
        lappend mapping @$name@ $value
    }
    set text [string map $mapping [::irvex::read_file $template]]
    if {[regexp {@[A-Z_]+@} $text missing]} {
        error "$template left $missing unfilled"
    }

    set folder [file join $build admittance $cell $related]
    ::irvex::write_file [file join $folder deck.sp] $text
    ::irvex::write_file [file join $folder .spiceinit] [::irvex::deck::spiceinit $kit]
    set status [::irvex::pool::run [list $folder] 1 "" [::irvex::kit::environment $kit]]
    if {[dict get $status $folder status] != 0} {
        error "ngspice exited [dict get $status $folder status] in $folder"
    }
    set log [file join $folder deck.log]
    set text [::irvex::read_file $log]
    ::irvex::measure::check_log $text $log
    set curve {}
    foreach {line bias value} [regexp -all -inline -line {^irvex_ac (\S+) (\S+)$} $text] {
        if {![string is double -strict $value]} {
            error "$log: admittance '$value' at $bias V is not a number"
        }
        lappend curve $value
    }
    return $curve
}

# Admittance integrated from one bias step to another, per volt moved
proc integrate {curve vdd {first 0} {last end}} {
    global steps
    set points [lrange $curve $first $last]
    set integral 0.0
    foreach low [lrange $points 0 end-1] high [lrange $points 1 end] {
        set integral [expr {$integral + ($low + $high) / 2.0 * $vdd / $steps}]
    }
    expr {$integral / ($vdd * ([llength $points] - 1) / $steps)}
}

proc agreement {value reference {limit ""}} {
    global bound
    if {$limit eq ""} {
        set limit $bound
    }
    set error [expr {$value / $reference - 1.0}]
    expr {abs($error) < $limit ? "agrees" : [format "%.5g against %.5g, %+.2f %%" $value $reference [expr {100.0 * $error}]]}
}

set plans [dict create]
set measured [dict create]
set threshold [dict create]
set curves [dict create]
set small_signal [dict create]

# We compare fa_1 A alone. The admittance of B and CIN dips to -92 fF and -123 fF within a few millivolts, which
# 600 steps integrate 0.7 % and 6 % off, so those two would need a sweep at 0.1 mV.
foreach {cell compared} {sky130_fd_sc_hd__inv_1 A sky130_fd_sc_hd__nand2_1 {A B} sky130_fd_sc_hd__fa_1 A} {
    lassign [charge_over_swing $kit $corner $cell] plan capacitances
    dict set plans $cell $plan
    foreach case [::irvex::characterise::capacitance_cases $plan] {
        set pin [dict get $case related]
        dict set measured $cell $pin [dict get $capacitances $pin swing]
        dict set threshold $cell $pin [dict get $capacitances $pin threshold]
        if {$pin ni $compared} {
            puts [format "%s %s charge over swing: %.6g rise, %.6g fall" $cell $pin \
                [dict get $capacitances $pin swing rise] [dict get $capacitances $pin swing fall]]
            continue
        }
        set curve [admittance_curve $kit $corner $plan $case]
        dict set curves $cell $pin $curve
        dict set small_signal $cell $pin [integrate $curve $vdd]
        puts [format "%s %s charge over swing: %.6g rise, %.6g fall; integrated admittance: %.6g" $cell $pin \
            [dict get $capacitances $pin swing rise] [dict get $capacitances $pin swing fall] [dict get $small_signal $cell $pin]]
        puts [format "%s %s charge to the delay threshold: %.6g rise, %.6g fall; integrated admittance: %.6g, %.6g" \
            $cell $pin [dict get $capacitances $pin threshold rise] [dict get $capacitances $pin threshold fall] \
            [integrate $curve $vdd 0 [expr {$steps / 2}]] [integrate $curve $vdd [expr {$steps / 2}] end]]
    }
}

# INV_1

test capacitance-1.1 {every admittance deck ran at every bias} -body {
    lmap {cell pin} {sky130_fd_sc_hd__inv_1 A sky130_fd_sc_hd__nand2_1 A sky130_fd_sc_hd__nand2_1 B sky130_fd_sc_hd__fa_1 A} {
        llength [dict get $curves $cell $pin]
    }
} -result [lrepeat 4 [expr {$steps + 1}]]

test capacitance-1.2 {inv_1 rise charge over the swing agrees with the integrated admittance} -body {
    agreement [dict get $measured sky130_fd_sc_hd__inv_1 A rise] [dict get $small_signal sky130_fd_sc_hd__inv_1 A]
} -result agrees

test capacitance-1.3 {inv_1 fall charge over the swing agrees with the integrated admittance} -body {
    agreement [dict get $measured sky130_fd_sc_hd__inv_1 A fall] [dict get $small_signal sky130_fd_sc_hd__inv_1 A]
} -result agrees

test capacitance-1.4 {the value is that of a 0.15 um inverter gate, in farads} -body {
    set rise [dict get $measured sky130_fd_sc_hd__inv_1 A rise]
    expr {$rise > 1e-15 && $rise < 4e-15}
} -result 1

# NAND2_1

test capacitance-2.1 {nand2_1 A rise charge over the swing agrees with its integrated admittance, B high} -body {
    agreement [dict get $measured sky130_fd_sc_hd__nand2_1 A rise] [dict get $small_signal sky130_fd_sc_hd__nand2_1 A]
} -result agrees

test capacitance-2.2 {nand2_1 A fall charge over the swing agrees with its integrated admittance, B high} -body {
    agreement [dict get $measured sky130_fd_sc_hd__nand2_1 A fall] [dict get $small_signal sky130_fd_sc_hd__nand2_1 A]
} -result agrees

test capacitance-2.3 {nand2_1 B rise charge over the swing agrees with its integrated admittance, A high} -body {
    agreement [dict get $measured sky130_fd_sc_hd__nand2_1 B rise] [dict get $small_signal sky130_fd_sc_hd__nand2_1 B]
} -result agrees

# B falls with A high, and leakage alone lifts the stack node between the two NMOS. The deck stops once Y has
# settled, with that node at 1.18 V against 1.41 V at DC, so the charge drawn falls short of the DC-to-DC value.
test capacitance-2.4 {nand2_1 B fall charge over the swing agrees with its integrated admittance, A high} -body {
    agreement [dict get $measured sky130_fd_sc_hd__nand2_1 B fall] [dict get $small_signal sky130_fd_sc_hd__nand2_1 B]
} -result agrees

test capacitance-2.5 {each nand2_1 pin set against the other's admittance is off by more than the bound} -body {
    set caught {}
    foreach {pin other} {A B B A} {
        foreach edge {rise fall} {
            set error [expr {[dict get $measured sky130_fd_sc_hd__nand2_1 $pin $edge] / [dict get $small_signal sky130_fd_sc_hd__nand2_1 $other] - 1.0}]
            lappend caught [expr {abs($error) > $bound ? "caught" : [format "%s %s %+.2f %%" $pin $edge [expr {100.0 * $error}]]}]
        }
    }
    set caught
} -result {caught caught caught caught}

# SIGN OF THE CHARGE

set written [makeDirectory written_build]
set inverter [::irvex::characterise::prepare $kit sky130_fd_sc_hd__inv_1]

# One charge line as the capacitance deck echoes it, at the deck's slew and load
proc written_log {up down threshold_up threshold_down} {
    global written kit corner inverter
    set folder [file join $written sky130_fd_sc_hd__inv_1 capacitance]
    set slew [::irvex::deck::number [dict get $inverter capacitance_slew]]
    set load [::irvex::deck::number [dict get $inverter capacitance_load]]
    ::irvex::write_file [file join $folder deck.log] "irvex_charge 0 $slew $load $up $down $threshold_up $threshold_down 0\n"
    ::irvex::model::capacitances $inverter $folder [dict get $corner vdd]
}

proc written_values {result} {
    lmap key {rise fall {swing rise} {swing fall} {threshold rise} {threshold fall}} {
        format %.4g [dict get $result A {*}$key]
    }
}

# At 1.8 V with the kit's thresholds at 50 %, the charge over the swing is divided by 1.8 V and the charge up to
# the threshold by 0.9 V. A heavy input moves 0.6 of the step, as 2.056 + 0.6 * (2.222 - 2.056) = 2.156 fF on the
# rise of capacitance-3.2.
test capacitance-3.1 {an input of any other cell is written with its charge over the swing, whichever charge is larger} -body {
    list [lrange [written_values [written_log -3.7e-15 3.6e-15 -1.0e-15 0.9e-15]] 0 1] \
        [lrange [written_values [written_log -3.7e-15 3.6e-15 -2.0e-15 1.9e-15]] 0 1]
} -result {{2.056e-15 2e-15} {2.056e-15 2e-15}}

test capacitance-3.2 {a heavy input's rise value moves up toward a larger charge up to the threshold, and its fall value stays} -setup {
    dict set inverter heavy_input 1
} -body {
    written_values [written_log -3.7e-15 3.6e-15 -2.0e-15 1.9e-15]
} -cleanup {
    dict set inverter heavy_input 0
} -result {2.156e-15 2e-15 2.056e-15 2e-15 2.222e-15 2.111e-15}

test capacitance-3.9 {a heavy input's fall value moves down toward a smaller charge up to the threshold, and its rise value stays} -setup {
    dict set inverter heavy_input 1
} -body {
    written_values [written_log -3.7e-15 3.6e-15 -1.62e-15 1.44e-15]
} -cleanup {
    dict set inverter heavy_input 0
} -result {2.056e-15 1.76e-15 2.056e-15 2e-15 1.8e-15 1.6e-15}

# 1.0 fF up to the threshold against 1.35 fF over the swing is just within the factor of 1.35, and 0.99 fF just past it.
test capacitance-3.11 {a heavy input whose charge up to the threshold lies past the lag factor keeps the swing's, in both orders} -setup {
    dict set inverter heavy_input 1
} -body {
    list [lrange [written_values [written_log -2.43e-15 2.43e-15 -0.9e-15 0.9e-15]] 0 1] \
        [lrange [written_values [written_log -2.43e-15 2.43e-15 -0.891e-15 0.891e-15]] 0 1] \
        [lrange [written_values [written_log -1.8e-15 1.8e-15 -1.215e-15 1.215e-15]] 0 1] \
        [lrange [written_values [written_log -1.8e-15 1.8e-15 -1.2285e-15 1.2285e-15]] 0 1]
} -cleanup {
    dict set inverter heavy_input 0
} -result {{1.35e-15 1.14e-15} {1.35e-15 1.35e-15} {1.21e-15 1e-15} {1e-15 1e-15}}

test capacitance-3.10 {inv_8 is a heavy input cell of both kits and inv_1 of neither} -body {
    list [dict get [::irvex::characterise::prepare $kit sky130_fd_sc_hd__inv_8] heavy_input] \
        [dict get $inverter heavy_input] \
        [dict get [::irvex::characterise::prepare [::irvex::kit::load ihp-sg13g2] sg13g2_inv_8] heavy_input]
} -result {1 0 1}

test capacitance-3.3 {a positive charge on the rising edge fails} -body {
    written_log 3.7e-15 3.6e-15 -1.0e-15 0.9e-15
} -returnCodes error -errorCode {IRVEX MEASURE} -match glob \
    -result {irvex: */sky130_fd_sc_hd__inv_1/capacitance/deck.log: input A drew 3.7e-15 C over its rise edge, where the charge must be negative}

test capacitance-3.4 {a negative charge on the falling edge fails} -body {
    written_log -3.7e-15 -3.6e-15 -1.0e-15 0.9e-15
} -returnCodes error -errorCode {IRVEX MEASURE} -match glob \
    -result {irvex: */sky130_fd_sc_hd__inv_1/capacitance/deck.log: input A drew -3.6e-15 C over its fall edge, where the charge must be positive}

test capacitance-3.5 {no charge on an edge fails} -body {
    written_log -3.7e-15 0 -1.0e-15 0.9e-15
} -returnCodes error -errorCode {IRVEX MEASURE} -match glob -result {irvex: *: input A drew 0.0 C over its fall edge, *}

test capacitance-3.6 {a charge up to the threshold of the wrong sign fails on either edge} -body {
    list [catch {written_log -3.7e-15 3.6e-15 1.0e-15 0.9e-15} rise] $rise \
        [catch {written_log -3.7e-15 3.6e-15 -1.0e-15 -0.9e-15} fall] $fall
} -match glob -result {1 {irvex: *: input A drew 1e-15 C up to the delay threshold of its rise edge, where the charge must be negative} 1 {irvex: *: input A drew -9e-16 C up to the delay threshold of its fall edge, where the charge must be positive}}

test capacitance-3.7 {a charge line without the charges up to the threshold fails} -body {
    set folder [file join $written sky130_fd_sc_hd__inv_1 capacitance]
    set slew [::irvex::deck::number [dict get $inverter capacitance_slew]]
    set load [::irvex::deck::number [dict get $inverter capacitance_load]]
    ::irvex::write_file [file join $folder deck.log] "irvex_charge 0 $slew $load -3.7e-15 3.6e-15 0\n"
    ::irvex::model::capacitances $inverter $folder [dict get $corner vdd]
} -returnCodes error -errorCode {IRVEX MEASURE} -match glob -result {irvex: *deck.log:1: *}

test capacitance-3.8 {the charge up to the threshold is divided by the voltage moved by then, from either rail} -setup {
    set saved $inverter
    dict set inverter header thresholds input_threshold_pct_rise 40
    dict set inverter header thresholds input_threshold_pct_fall 70
} -body {
    lrange [written_values [written_log -3.7e-15 3.6e-15 -1.8e-15 1.08e-15]] 4 5
} -cleanup {
    set inverter $saved
} -result {2.5e-15 2e-15}

# FA_1

test capacitance-4.1 {each fa_1 input is measured with side levels that make it toggle both COUT and SUM} -body {
    set plan [dict get $plans sky130_fd_sc_hd__fa_1]
    lmap case [::irvex::characterise::capacitance_cases $plan] {
        set pin [dict get $case related]
        set side [dict get $case side]
        set toggled {}
        foreach output {COUT SUM} {
            set tree [::irvex::function::parse [dict get $plan cell_data pins $output function]]
            set low [::irvex::function::eval $tree [dict merge $side [list $pin 0]]]
            set high [::irvex::function::eval $tree [dict merge $side [list $pin 1]]]
            if {$low != $high} {
                lappend toggled $output
            }
        }
        list $pin $side $toggled
    }
} -result {{A {B 0 CIN 1} {COUT SUM}} {B {A 0 CIN 1} {COUT SUM}} {CIN {A 0 B 1} {COUT SUM}}}

test capacitance-4.2 {every fa_1 input has a rise and a fall value of a few femtofarads} -body {
    dict map {pin edges} [dict get $measured sky130_fd_sc_hd__fa_1] {
        dict map {edge value} $edges {
            expr {$value > 1e-15 && $value < 1e-14}
        }
    }
} -result {A {rise 1 fall 1} B {rise 1 fall 1} CIN {rise 1 fall 1}}

test capacitance-4.3 {fa_1 A rise charge over the swing agrees with its integrated admittance, B low and CIN high} -body {
    agreement [dict get $measured sky130_fd_sc_hd__fa_1 A rise] [dict get $small_signal sky130_fd_sc_hd__fa_1 A]
} -result agrees

# A falls with B low and CIN high. The window ends once COUT has settled, while three stack nodes beside the NMOS
# gates of A still move by leakage alone. a_382_47# is then at 1.15 V against 1.36 V at DC, and a_208_47# and
# a_1163_47# are at -0.21 V against 0 V, so the charge drawn falls short of the DC-to-DC value.
test capacitance-4.4 {fa_1 A fall charge over the swing agrees with its integrated admittance, B low and CIN high} -body {
    agreement [dict get $measured sky130_fd_sc_hd__fa_1 A fall] [dict get $small_signal sky130_fd_sc_hd__fa_1 A]
} -result agrees

# CHARGE UP TO THE DELAY THRESHOLD

# Moved slowly, the input draws the admittance integrated from its first rail to the threshold. A falling input of
# inv_1 at tt_025C_1v80 draws the output's Miller charge after the threshold, and its charge agreed within 0.3 %. A
# rising one draws it before the threshold, where the kit's last slew of 1.5 ns leaves the output behind its DC curve,
# and its charge came 3.4 % short.
set inverter_curve [dict get $curves sky130_fd_sc_hd__inv_1 A]
set early_rise [integrate $inverter_curve $vdd 0 [expr {$steps / 2}]]
set late_fall [integrate $inverter_curve $vdd [expr {$steps / 2}] end]

test capacitance-6.1 {inv_1 fall charge up to the delay threshold agrees with the admittance above it within 1 %} -body {
    agreement [dict get $threshold sky130_fd_sc_hd__inv_1 A fall] $late_fall 0.01
} -result agrees

test capacitance-6.2 {inv_1 rise charge up to the delay threshold comes within 5 % of the admittance below it} -body {
    agreement [dict get $threshold sky130_fd_sc_hd__inv_1 A rise] $early_rise 0.05
} -result agrees

test capacitance-6.3 {the inv_1 edges set against each other's admittance are off by more than 5 %} -body {
    list [agreement [dict get $threshold sky130_fd_sc_hd__inv_1 A rise] $late_fall 0.05] \
        [agreement [dict get $threshold sky130_fd_sc_hd__inv_1 A fall] $early_rise 0.05]
} -match glob -result {{* +42.* %} {* -32.* %}}

# IHP INV_1

set ihp [::irvex::kit::load ihp-sg13g2]
set typical [::irvex::kit::corner $ihp typ_1p20V_25C]
lassign [charge_over_swing $ihp $typical sg13g2_inv_1] ihp_plan ihp_capacitances
set ihp_measured [dict get $ihp_capacitances A swing]
set ihp_curve [admittance_curve $ihp $typical $ihp_plan [lindex [::irvex::characterise::capacitance_cases $ihp_plan] 0]]
set ihp_integral [integrate $ihp_curve [dict get $typical vdd]]
puts [format "sg13g2_inv_1 A charge over swing: %.6g rise, %.6g fall; integrated admittance: %.6g" \
    [dict get $ihp_measured rise] [dict get $ihp_measured fall] $ihp_integral]

test capacitance-5.1 {IHP inv_1 rise charge over the swing agrees with the integrated admittance} -body {
    agreement [dict get $ihp_measured rise] $ihp_integral
} -result agrees

test capacitance-5.2 {IHP inv_1 fall charge over the swing agrees with the integrated admittance} -body {
    agreement [dict get $ihp_measured fall] $ihp_integral
} -result agrees

test capacitance-5.3 {the IHP value is that of a 0.13 um inverter gate, in farads} -body {
    list [llength $ihp_curve] [expr {$ihp_integral > 1e-15 && $ihp_integral < 6e-15}]
} -result [list [expr {$steps + 1}] 1]

cleanupTests
file delete -force [temporaryDirectory]
