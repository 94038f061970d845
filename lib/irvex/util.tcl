namespace eval ::irvex {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
}

proc ::irvex::fail {code message} {
    return -code error -errorcode [list IRVEX $code] "irvex: $message"
}

proc ::irvex::is_number {text} {
    string is double -strict $text
}

# SPICE scale suffixes
proc ::irvex::spice_number {text} {
    set text [string tolower [string trim $text]]
    if {[string is double -strict $text]} {
        return [expr {double($text)}]
    }
    if {![regexp {^([-+]?[0-9]*\.?[0-9]+(?:e[-+]?[0-9]+)?)(meg|mil|[tgkmunpfa])[a-z]*$} $text -> mantissa suffix]} {
        ::irvex::fail ARGS "not a number: '$text'"
    }
    set scale [dict get {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 mil 25.4e-6 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18} $suffix]
    expr {$mantissa * $scale}
}

proc ::irvex::read_file {path} {
    if {![file readable $path]} {
        ::irvex::fail FILE "cannot read $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Write beside the target and rename, so a reader never sees half a file.
proc ::irvex::write_file {path text} {
    file mkdir [file dirname $path]
    set temporary $path.tmp[pid]
    set channel [open $temporary w]
    puts -nonewline $channel $text
    close $channel
    file rename -force $temporary $path
}

# Join a braced list again, since a shell splits -cells {a b} into the words "{a" and "b}".
proc ::irvex::shell_words {words} {
    set result {}
    set pending ""
    foreach word $words {
        if {$pending ne ""} {
            append pending " " $word
        } else {
            set pending $word
        }
        if {[string index $pending 0] eq "\{" && ![info complete $pending]} {
            continue
        }
        if {[string index $pending 0] eq "\{" && [string index $pending end] eq "\}" && [llength $pending] == 1} {
            set pending [string range $pending 1 end-1]
        }
        lappend result $pending
        set pending ""
    }
    if {$pending ne ""} {
        ::irvex::fail ARGS "unbalanced braces in '$pending'"
    }
    return $result
}
