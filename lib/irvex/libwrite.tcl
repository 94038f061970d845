namespace eval ::irvex::libwrite {
    variable thresholds {
        input_threshold_pct_rise input_threshold_pct_fall
        output_threshold_pct_rise output_threshold_pct_fall
        slew_lower_threshold_pct_rise slew_lower_threshold_pct_fall
        slew_upper_threshold_pct_rise slew_upper_threshold_pct_fall
    }
    variable tables {cell_rise rise_transition cell_fall fall_transition}
    variable senses {positive_unate negative_unate non_unate}
}

# NUMBERS AND NAMES

# Six significant digits, taken from one %e rounding so that the text
# never depends on a second rounding step.
proc ::irvex::libwrite::number {value} {
    if {![::irvex::table::finite $value]} {
        ::irvex::fail ARGS "not a finite number: '$value'"
    }
    set value [expr {double($value)}]
    if {$value == 0.0} {
        return 0
    }

    regexp {^(-?)([0-9])\.([0-9]+)e([-+][0-9]+)$} [format %.5e $value] -> sign lead rest exponent
    set exponent [scan $exponent %d]
    set digits [string trimright $lead$rest 0]

    if {$exponent < -6 || $exponent > 14} {
        set mantissa [string index $digits 0]
        if {[string length $digits] > 1} {
            append mantissa . [string range $digits 1 end]
        }
        return $sign${mantissa}e$exponent
    }

    if {$exponent < 0} {
        return ${sign}0.[string repeat 0 [expr {-$exponent - 1}]]$digits
    }
    set width [expr {$exponent + 1}]
    if {[string length $digits] <= $width} {
        return $sign$digits[string repeat 0 [expr {$width - [string length $digits]}]]
    }
    return $sign[string range $digits 0 $exponent].[string range $digits $width end]
}

proc ::irvex::libwrite::quoted {what text} {
    if {$text eq "" || [regexp {["\\\n\r]} $text]} {
        ::irvex::fail ARGS "$what cannot be written as a Liberty string: '$text'"
    }
    return "\"$text\""
}

proc ::irvex::libwrite::require {what dictionary keys} {
    if {[catch {dict size $dictionary}]} {
        ::irvex::fail ARGS "$what is not a dict"
    }
    foreach key $keys {
        if {![dict exists $dictionary $key]} {
            ::irvex::fail ARGS "$what has no $key"
        }
    }
}

proc ::irvex::libwrite::numbers {values} {
    set texts {}
    foreach value $values {
        lappend texts [number $value]
    }
    return "\"[join $texts {, }]\""
}

# HEADER

proc ::irvex::libwrite::header {header corner library_name} {
    variable thresholds

    require "kit header" $header {text_units thresholds slew_derate templates}
    require "corner" $corner {name vdd temp extrapolated voltage_map templates}
    set units [dict get $header text_units]
    require "kit header text_units" $units {time_unit voltage_unit current_unit capacitive_load_unit}
    require "kit header thresholds" [dict get $header thresholds] $thresholds

    set corner_name [quoted "corner name" [dict get $corner name]]
    set extrapolated [dict get $corner extrapolated]
    if {$extrapolated ni {0 1}} {
        ::irvex::fail ARGS "corner extrapolated must be 0 or 1, not '$extrapolated'"
    }

    set text "library ([quoted "library name" $library_name]) \{\n"

    if {$extrapolated} {
        set reason "The corner [dict get $corner name] at [number [dict get $corner temp]] C lies beyond the qualified range of the device models (model extrapolation)"
        append text "    /* $reason. */\n"
        append text "    comment : [quoted comment $reason];\n"
    }

    append text "    technology (\"cmos\");\n"
    append text "    delay_model : \"table_lookup\";\n"

    # Kit units
    foreach key {time_unit voltage_unit leakage_power_unit current_unit pulling_resistance_unit} {
        if {[dict exists $units $key] && [dict get $units $key] ne ""} {
            append text "    $key : [quoted $key [dict get $units $key]];\n"
        }
    }
    set load_unit [dict get $units capacitive_load_unit]
    if {[llength $load_unit] != 2 || ![::irvex::table::finite [lindex $load_unit 0]]} {
        ::irvex::fail ARGS "capacitive_load_unit is not {number unit}: '$load_unit'"
    }
    append text "    capacitive_load_unit ([lindex $load_unit 0], [quoted capacitive_load_unit [lindex $load_unit 1]]);\n"

    # Corner
    append text "    nom_process : 1;\n"
    append text "    nom_voltage : [number [dict get $corner vdd]];\n"
    append text "    nom_temperature : [number [dict get $corner temp]];\n"
    append text "    operating_conditions ($corner_name) \{\n"
    append text "        process : 1;\n"
    append text "        voltage : [number [dict get $corner vdd]];\n"
    append text "        temperature : [number [dict get $corner temp]];\n"
    append text "    \}\n"
    append text "    default_operating_conditions : $corner_name;\n"

    # Thresholds
    foreach key $thresholds {
        append text "    $key : [number [dict get $header thresholds $key]];\n"
    }
    append text "    slew_derate_from_library : [number [dict get $header slew_derate]];\n"

    # Supplies
    require "corner voltage_map" [dict get $corner voltage_map] {}
    dict for {name volts} [dict get $corner voltage_map] {
        append text "    voltage_map ([quoted "voltage name" $name], [number $volts]);\n"
    }

    # Templates
    foreach name [dict get $corner templates] {
        if {![dict exists $header templates $name]} {
            ::irvex::fail ARGS "template $name is not in the kit header"
        }
        set template [dict get $header templates $name]
        require "template $name" $template {variable_1 variable_2 index_1 index_2}

        # The cell writer converts index_1 as time and index_2 as capacitance.
        set variables [list [dict get $template variable_1] [dict get $template variable_2]]
        if {$variables ne {input_net_transition total_output_net_capacitance}} {
            ::irvex::fail ARGS "template $name has variables '$variables', not input_net_transition and total_output_net_capacitance"
        }
        ::irvex::table::check_index "template $name index_1" [dict get $template index_1]
        ::irvex::table::check_index "template $name index_2" [dict get $template index_2]

        append text "    lu_table_template ([quoted template $name]) \{\n"
        append text "        variable_1 : \"input_net_transition\";\n"
        append text "        variable_2 : \"total_output_net_capacitance\";\n"
        append text "        index_1 ([numbers [dict get $template index_1]]);\n"
        append text "        index_2 ([numbers [dict get $template index_2]]);\n"
        append text "    \}\n"
    }
    return $text
}

# CELL

proc ::irvex::libwrite::scaled {what value unit} {
    if {![::irvex::table::finite $value]} {
        ::irvex::fail ARGS "$what is not a finite number: '$value'"
    }
    number [expr {$value / $unit}]
}

proc ::irvex::libwrite::table_group {kind template timing time_unit capacitance_unit} {
    set values [dict get $timing $kind]
    ::irvex::table::check [dict get $timing index_1] [dict get $timing index_2] $values

    set index_1 {}
    foreach point [dict get $timing index_1] {
        lappend index_1 [number [expr {$point / $time_unit}]]
    }
    set index_2 {}
    foreach point [dict get $timing index_2] {
        lappend index_2 [number [expr {$point / $capacitance_unit}]]
    }

    # Six digits can merge two close index points
    ::irvex::table::check_index "$kind index_1 as written" $index_1
    ::irvex::table::check_index "$kind index_2 as written" $index_2

    set rows {}
    foreach row $values {
        set texts {}
        foreach value $row {
            lappend texts [number [expr {$value / $time_unit}]]
        }
        lappend rows "\"[join $texts {, }]\""
    }

    set text "                $kind ($template) \{\n"
    append text "                    index_1 (\"[join $index_1 {, }]\");\n"
    append text "                    index_2 (\"[join $index_2 {, }]\");\n"
    append text "                    values ([join $rows ", \\\n                            "]);\n"
    append text "                \}\n"
    return $text
}

proc ::irvex::libwrite::timing_group {pin timing time_unit capacitance_unit} {
    variable tables
    variable senses

    require "timing group of pin $pin" $timing \
        [list related_pin timing_sense timing_type when template index_1 index_2 {*}$tables]
    set sense [dict get $timing timing_sense]
    if {$sense ni $senses} {
        ::irvex::fail ARGS "pin $pin has timing_sense '$sense'"
    }
    set template [quoted template [dict get $timing template]]

    set text "            timing () \{\n"
    append text "                related_pin : [quoted related_pin [dict get $timing related_pin]];\n"
    append text "                timing_sense : \"$sense\";\n"
    if {[dict get $timing timing_type] ne ""} {
        append text "                timing_type : [quoted timing_type [dict get $timing timing_type]];\n"
    }
    if {[dict get $timing when] ne ""} {
        append text "                when : [quoted when [dict get $timing when]];\n"
    }
    if {[dict exists $timing sdf_cond] && [dict get $timing sdf_cond] ne ""} {
        append text "                sdf_cond : [quoted sdf_cond [dict get $timing sdf_cond]];\n"
    }
    foreach kind $tables {
        append text [table_group $kind $template $timing $time_unit $capacitance_unit]
    }
    append text "            \}\n"
    return $text
}

proc ::irvex::libwrite::pin_group {name pin time_unit capacitance_unit} {
    require "pin $name" $pin direction
    set direction [dict get $pin direction]
    switch -- $direction {
        input {
            set needed {capacitance rise_capacitance fall_capacitance max_transition}
        }
        output {
            set needed {function max_transition max_capacitance timing}
        }
        inout {
            set needed {capacitance rise_capacitance fall_capacitance function max_transition max_capacitance timing}
        }
        default {
            ::irvex::fail ARGS "pin $name has direction '$direction'"
        }
    }
    require "pin $name" $pin $needed

    set text "        pin ([quoted pin $name]) \{\n"
    append text "            direction : \"$direction\";\n"
    foreach key {function three_state} {
        if {[dict exists $pin $key] && [dict get $pin $key] ne ""} {
            append text "            $key : [quoted $key [dict get $pin $key]];\n"
        }
    }
    foreach key {capacitance rise_capacitance fall_capacitance} {
        if {$key in $needed} {
            append text "            $key : [scaled "pin $name $key" [dict get $pin $key] $capacitance_unit];\n"
        }
    }
    append text "            max_transition : [scaled "pin $name max_transition" [dict get $pin max_transition] $time_unit];\n"
    if {"max_capacitance" in $needed} {
        append text "            max_capacitance : [scaled "pin $name max_capacitance" [dict get $pin max_capacitance] $capacitance_unit];\n"
    }
    foreach key {related_power_pin related_ground_pin} {
        if {[dict exists $pin $key] && [dict get $pin $key] ne ""} {
            append text "            $key : [quoted $key [dict get $pin $key]];\n"
        }
    }
    if {[dict exists $pin timing]} {
        foreach timing [dict get $pin timing] {
            append text [timing_group $name $timing $time_unit $capacitance_unit]
        }
    }
    append text "        \}\n"
    return $text
}

proc ::irvex::libwrite::cell {cell} {
    require "cell" $cell {name area pins units}
    set name [dict get $cell name]
    set units [dict get $cell units]
    require "cell $name units" $units {time capacitance}
    foreach key {time capacitance} {
        set unit [dict get $units $key]
        if {![::irvex::table::finite $unit] || $unit <= 0} {
            ::irvex::fail ARGS "cell $name has $key unit '$unit'"
        }
    }
    set area [string trim [dict get $cell area]]
    if {![::irvex::table::finite $area] || $area <= 0} {
        ::irvex::fail ARGS "cell $name has area '$area'"
    }

    set text "    cell ([quoted "cell name" $name]) \{\n"
    append text "        area : [number $area];\n"
    if {[dict exists $cell footprint] && [dict get $cell footprint] ne ""} {
        append text "        cell_footprint : [quoted footprint [dict get $cell footprint]];\n"
    }

    # Supply pins in kit style
    if {[dict exists $cell pg_pins]} {
        foreach pg_pin [dict get $cell pg_pins] {
            require "pg_pin of cell $name" $pg_pin {name pg_type}
            append text "        pg_pin ([quoted pg_pin [dict get $pg_pin name]]) \{\n"
            foreach key {pg_type physical_connection related_bias_pin voltage_name} {
                if {[dict exists $pg_pin $key] && [dict get $pg_pin $key] ne ""} {
                    append text "            $key : [quoted $key [dict get $pg_pin $key]];\n"
                }
            }
            append text "        \}\n"
        }
    }

    if {[dict size [dict get $cell pins]] == 0} {
        ::irvex::fail ARGS "cell $name has no pins"
    }
    dict for {pin_name pin} [dict get $cell pins] {
        append text [pin_group $pin_name $pin [dict get $units time] [dict get $units capacitance]]
    }
    append text "    \}\n"
    return $text
}

# FILES

proc ::irvex::libwrite::write_file {path text} {
    set temporary $path.tmp
    if {[catch {
        file mkdir [file dirname $path]
        set channel [open $temporary w]
    } message]} {
        ::irvex::fail FILE "cannot write $path: $message"
    }
    if {[catch {
        puts -nonewline $channel $text
        close $channel
        file rename -force $temporary $path
    } message]} {
        catch {close $channel}
        file delete $temporary
        ::irvex::fail FILE "cannot write $path: $message"
    }
}
