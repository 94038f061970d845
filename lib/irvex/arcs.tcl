namespace eval ::irvex::arcs {}

# SIDE STATES

proc ::irvex::arcs::states {tree related} {
    set side [lsearch -all -inline -exact -not [::irvex::function::inputs $tree] $related]
    set count [llength $side]
    set states {}
    for {set code 0} {$code < (1 << $count)} {incr code} {
        set values {}
        set bit [expr {$count - 1}]
        foreach pin $side {
            dict set values $pin [expr {($code >> $bit) & 1}]
            incr bit -1
        }
        set low [::irvex::function::eval $tree [dict merge $values [list $related 0]]]
        set high [::irvex::function::eval $tree [dict merge $values [list $related 1]]]
        if {$low == $high} {
            continue
        }
        set sense [expr {$high ? "positive_unate" : "negative_unate"}]
        lappend states [list side $values sense $sense]
    }
    return $states
}

# TIMING GROUPS

proc ::irvex::arcs::groups {cell} {
    set name [dict get $cell name]
    set groups {}
    dict for {output pin} [dict get $cell pins] {
        if {[dict get $pin direction] ni {output inout} || [llength [dict get $pin timing]] == 0} {
            continue
        }
        if {[dict get $pin function] eq ""} {
            ::irvex::fail ARC "$name $output has timing groups but no function"
        }
        set tree [::irvex::function::parse [dict get $pin function]]
        set toggling [dict create]
        set covered [dict create]

        foreach arc [dict get $pin timing] {
            set related [dict get $arc related_pin]
            set type [dict get $arc timing_type]
            set sense [dict get $arc timing_sense]
            set label "$name $related to $output ($sense[expr {[dict get $arc when] eq "" ? "" : ", when [dict get $arc when]"}])"
            if {$type ni {"" combinational}} {
                ::irvex::fail ARC "$label: timing_type $type is not supported"
            }
            if {$sense ni {positive_unate negative_unate non_unate}} {
                ::irvex::fail ARC "$label: unknown timing_sense '$sense'"
            }
            if {![dict exists $toggling $related]} {
                dict set toggling $related [states $tree $related]
                dict set covered $related {}
            }

            # Condition
            set condition ""
            if {[dict get $arc when] ne ""} {
                set condition [::irvex::function::parse [dict get $arc when]]
                set side [lsearch -all -inline -exact -not [::irvex::function::inputs $tree] $related]
                foreach input [::irvex::function::inputs $condition] {
                    if {$input ni $side} {
                        ::irvex::fail ARC "$label: the condition names $input, which is not a side input"
                    }
                }
            }

            set members {}
            foreach state [dict get $toggling $related] {
                if {$sense ne "non_unate" && [dict get $state sense] ne $sense} {
                    continue
                }
                if {$condition ne "" && ![::irvex::function::eval $condition [dict get $state side]]} {
                    continue
                }
                lappend members $state
                dict lappend covered $related [dict get $state side]
            }
            if {[llength $members] == 0} {
                ::irvex::fail ARC "$label: no side state toggles the output"
            }

            set group [list output $output]
            foreach key {related_pin timing_sense timing_type when template index_1 index_2} {
                dict set group $key [dict get $arc $key]
            }
            dict set group states $members
            lappend groups $group
        }

        # Coverage
        dict for {related states} $toggling {
            foreach state $states {
                if {[dict get $state side] ni [dict get $covered $related]} {
                    ::irvex::fail ARC "$name $related to $output: side state [dict get $state side] ([dict get $state sense]) is in no timing group"
                }
            }
        }
    }
    return $groups
}
