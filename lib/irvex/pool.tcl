namespace eval ::irvex::pool {
    variable runs 0
}

proc ::irvex::pool::workers {requested} {
    if {$requested ne ""} {
        if {![string is integer -strict $requested] || $requested < 1} {
            ::irvex::fail ARGS "-jobs '$requested' is not a whole number of at least 1"
        }
        return $requested
    }
    if {[catch {exec nproc} count] || ![string is integer -strict $count]} {
        return 1
    }
    return $count
}

# RUNS

# Status, end time and notice rank by folder
# A reporter, when given, is called as each deck ends with the count ended, the total, the seconds so far, the folder
# and the exit status. The environment, a dict of names and values, is set for each ngspice run alone.
proc ::irvex::pool::run {folders workers {reporter ""} {environment {}}} {
    variable runs
    if {[auto_execok ngspice] eq ""} {
        ::irvex::fail TOOL "ngspice is not on PATH"
    }
    set state ::irvex::pool::run[incr runs]
    upvar #0 $state run
    array set run [list running 0 ended 0 started [clock milliseconds] results {} notice {} total [llength $folders] \
        environment [lmap {name value} $environment {string cat $name = $value}]]
    set ::env(OMP_NUM_THREADS) 1

    set queue $folders
    while {[llength $queue] > 0 || $run(running) > 0} {
        while {$run(running) < $workers && [llength $queue] > 0} {
            set queue [lassign $queue folder]
            start $state $folder
        }
        vwait ${state}(notice)
        if {$reporter ne ""} {
            set folder $run(notice)
            set result [dict get $run(results) $folder]
            {*}$reporter [dict get $result rank] $run(total) [dict get $result seconds] $folder [dict get $result status]
        }
    }
    set results $run(results)
    unset run
    return $results
}

# The shell holds the pipe until ngspice exits and then prints its status. With exec in its place the pipe
# would close at once, and a blocking close would stall the pool on that one deck.
proc ::irvex::pool::start {state folder} {
    upvar #0 $state run
    set script {cd "$1" || exit 127; shift; env "$@" ngspice -b deck.sp > deck.log 2>&1; echo "ngspice exit $?"}
    set channel [open "|[list sh -c $script sh $folder {*}$run(environment)]" r]
    fconfigure $channel -blocking 0
    fileevent $channel readable [list ::irvex::pool::finish $state $channel $folder]
    dict set run(results) $folder [dict create output {}]
    incr run(running)
}

proc ::irvex::pool::finish {state channel folder} {
    upvar #0 $state run
    set output [dict get $run(results) $folder output][read $channel]
    dict set run(results) $folder output $output
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    set shell 0
    if {[catch {close $channel} message options]} {
        set code [dict get $options -errorcode]
        set shell [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : -1}]
    }
    if {[regexp {ngspice exit ([0-9]+)\s*$} $output -> status]} {
        set status [scan $status %d]
    } elseif {$shell != 0} {
        set status $shell
    } else {
        set status -1
    }
    dict set run(results) $folder [dict create status $status \
        seconds [expr {([clock milliseconds] - $run(started)) / 1000.0}] rank [incr run(ended)]]
    incr run(running) -1
    set run(notice) $folder
}
