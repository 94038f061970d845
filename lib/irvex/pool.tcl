namespace eval ::irvex::pool {
    variable running 0
    variable done
    variable queue {}
    variable results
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

# Each job is a run folder holding deck.sp; its deck.log takes all that ngspice prints.
proc ::irvex::pool::run {folders workers} {
    variable running
    variable queue
    variable results
    array unset results
    array set results {}
    if {[auto_execok ngspice] eq ""} {
        ::irvex::fail TOOL "ngspice is not on PATH"
    }
    set queue $folders
    set running 0
    set ::env(OMP_NUM_THREADS) 1
    while {[llength $queue] > 0 || $running > 0} {
        while {$running < $workers && [llength $queue] > 0} {
            set queue [lassign $queue folder]
            start $folder
        }
        vwait ::irvex::pool::done
    }
    array get results
}

proc ::irvex::pool::start {folder} {
    variable running
    # Take both streams into the log: with -o, ngspice drops some of its own lines.
    set channel [open "|[list sh -c {cd "$1" && exec ngspice -b deck.sp > deck.log 2>&1} sh $folder]" r]
    fconfigure $channel -blocking 0
    fileevent $channel readable [list ::irvex::pool::finish $channel $folder]
    incr running
}

proc ::irvex::pool::finish {channel folder} {
    variable running
    variable results
    read $channel
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    set status 0
    if {[catch {close $channel} message options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            set status [lindex $code 2]
        } else {
            set status -1
        }
    }
    set results($folder) $status
    incr running -1
    set ::irvex::pool::done $folder
}
