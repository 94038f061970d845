package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. lib irvex irvex.tcl]
configure -tmpdir [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] irvex-tests-[pid]]
file mkdir [temporaryDirectory]

# STAND-IN TOOLS

# Executable script in a folder of its own
proc tool {folder name text} {
    set bin [makeDirectory $folder]
    set script [file join $bin $name]
    ::irvex::write_file $script $text
    file attributes $script -permissions 0755
    return $bin
}

# Script run with a folder first on PATH
proc first_on_path {bin script} {
    set path $::env(PATH)
    set ::env(PATH) $bin:$path
    try {
        uplevel 1 $script
    } finally {
        set ::env(PATH) $path
    }
}

# RUNS

test pool-1.1 {each run's exit status comes back by folder} -body {
    set good [makeDirectory good]
    set missing [makeDirectory missing]
    ::irvex::write_file [file join $good deck.sp] "* trivial deck\nv1 a 0 1\nr1 a 0 1k\n.control\nop\nprint v(a)\n.endc\n.end\n"
    set status [::irvex::pool::run [list $good $missing] 2]
    list [dict get $status $good status] [expr {[dict get $status $missing status] != 0}] \
        [regexp {v\(a\) = 1} [::irvex::read_file [file join $good deck.log]]]
} -result {0 1 1}

test pool-1.2 {more workers than runs still ends} -body {
    set good [makeDirectory alone]
    ::irvex::write_file [file join $good deck.sp] "* trivial deck\nv1 a 0 1\nr1 a 0 1k\n.control\nop\n.endc\n.end\n"
    dict get [::irvex::pool::run [list $good] 8] $good status
} -result 0

# ORDER OF NOTICE

# A stand-in ngspice on PATH sleeps for the seconds written in its deck and exits with the status after
# them, so the lengths and statuses are known.
proc stand_in {} {
    tool stand_in_bin ngspice "#!/bin/sh\nread seconds status < \"\$2\"\nsleep \"\$seconds\"\necho \"slept in \$PWD\"\nexit \"\${status:-0}\"\n"
}

proc timed_jobs {prefix lengths} {
    set folders {}
    set k 0
    foreach seconds $lengths {
        set folder [makeDirectory $prefix[incr k]]
        ::irvex::write_file [file join $folder deck.sp] $seconds\n
        lappend folders $folder
    }
    return $folders
}

# Ranks of the noticed ends, in the order of the jobs
proc ranks {lengths} {
    first_on_path [stand_in] {
        set folders [timed_jobs job[incr ::batch]_ $lengths]
        set status [::irvex::pool::run $folders 2]
    }
    lmap folder $folders {dict get $status $folder rank}
}

# PROGRESS

test pool-1.3 {the reporter hears every deck once, in the order they end, with its status} -body {
    set ::heard {}
    first_on_path [stand_in] {
        set folders [timed_jobs heard_ {0.6 0.1 0.3}]
        ::irvex::write_file [file join [lindex $folders 1] deck.sp] "0.1 3\n"
        ::irvex::pool::run $folders 3 [list apply {{done total seconds folder code} {
            lappend ::heard [list $done $total [file tail $folder] $code]
        }}]
    }
    set ::heard
} -result {{1 3 heard_2 3} {2 3 heard_3 0} {3 3 heard_1 0}}

test pool-1.4 {a reporter that fails stops the pool with its error} -body {
    set good [makeDirectory reporter_fails]
    ::irvex::write_file [file join $good deck.sp] "* trivial deck\nv1 a 0 1\nr1 a 0 1k\n.control\nop\n.endc\n.end\n"
    ::irvex::pool::run [list $good] 1 [list apply {{done total seconds folder code} {error "reporter broke"}}]
} -returnCodes error -result {reporter broke}

test pool-3.4 {each deck's own exit status comes back, also when the shell's is 0} -body {
    first_on_path [stand_in] {
        set folders [timed_jobs status_ {{0.1 3} {0.1 0}}]
        set status [::irvex::pool::run $folders 2]
    }
    lmap folder $folders {dict get $status $folder status}
} -result {3 0}

# A stand-in sh first on PATH exits 0 without starting ngspice or printing its status line. The pool must not
# read that silence as a deck that ran.
test pool-3.5 {a shell that exits 0 without a status line gives status -1} -body {
    set folder [makeDirectory silent_shell]
    first_on_path [tool silent_shell_bin sh "#!/bin/sh\nexit 0\n"] {
        set status [::irvex::pool::run [list $folder] 1]
    }
    dict get $status $folder status
} -result -1

# With two workers the short jobs all end on one worker while the long one runs on the other. A pool
# that waits for the long job before it notices any later end ranks it ahead of the short jobs after it.
test pool-3.1 {short jobs after a long one are noticed as they end} -body {
    ranks {2 0.1 0.1 0.1}
} -result {4 1 2 3}

test pool-3.2 {a long job between short ones is noticed last} -body {
    ranks {0.1 2 0.1 0.1}
} -result {1 4 2 3}

test pool-3.3 {each end is timed from the pool's start} -body {
    first_on_path [stand_in] {
        set folders [timed_jobs seconds_ {1.0 0.2}]
        set status [::irvex::pool::run $folders 2]
    }
    lmap folder $folders {
        set seconds [dict get $status $folder seconds]
        expr {$seconds >= [lindex [::irvex::read_file [file join $folder deck.sp]] 0] && $seconds < 1.5}
    }
} -result {1 1}

# ENVIRONMENT

# A stand-in ngspice prints the PDK it was started with into the deck's log.
proc environment_run {environment} {
    set folder [makeDirectory environment[incr ::batch]]
    first_on_path [tool environment_bin ngspice "#!/bin/sh\necho \"PDK=\${PDK-unset}\"\n"] {
        ::irvex::pool::run [list $folder] 1 "" $environment
    }
    string trim [::irvex::read_file [file join $folder deck.log]]
}

test pool-4.1 {a kit's environment reaches ngspice and leaves the shell's as it was} -body {
    set saved [array get ::env PDK]
    set ::env(PDK) sky130A
    try {
        list [environment_run {PDK ihp-sg13g2}] [environment_run {}] $::env(PDK)
    } finally {
        array unset ::env PDK
        array set ::env $saved
    }
} -result {PDK=ihp-sg13g2 PDK=sky130A sky130A}

# WORKERS

test pool-2.1 {one worker is the least} -body {
    ::irvex::pool::workers 1
} -result 1

test pool-2.2 {no worker is refused} -body {
    ::irvex::pool::workers 0
} -returnCodes error -match glob -result {irvex: -jobs '0' is not a whole number of at least 1}

test pool-2.3 {a garbled count is refused} -body {
    ::irvex::pool::workers 2x
} -returnCodes error -match glob -result {irvex: -jobs '2x'*}

cleanupTests
file delete -force [temporaryDirectory]
