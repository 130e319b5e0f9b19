# Sequencer place and route

package require json

namespace eval ctrl_flow {
    variable stages {synth floorplan place cts route finish}
}

# Read one figure from a metrics file
# A figure that is missing, not a number or not finite is an error, never a zero.
proc ctrl_flow::metric {path key {kind double}} {
    if {![file readable $path]} {
        error "ctrl_flow: no metrics file $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    # Check the braces too, since the JSON reader accepts trailing text
    set text [string trim $text]
    if {[string index $text 0] ne "\{" || [string index $text end] ne "\}"
            || [catch {json::json2dict $text} metrics] || [catch {dict size $metrics}]} {
        error "ctrl_flow: $path is not a JSON object"
    }
    if {![dict exists $metrics $key]} {
        error "ctrl_flow: $path has no $key"
    }
    set value [dict get $metrics $key]
    if {![string is $kind -strict $value]} {
        error "ctrl_flow: $key in $path is '$value', not a number of kind $kind"
    }
    # Reject the timer's 1e30, which stands for no constrained path
    if {$kind eq "double" && !(abs($value) < 1e6)} {
        error "ctrl_flow: $key in $path is $value, which no timed path gives"
    }
    return $value
}

# Check that the final report timed both corners
proc ctrl_flow::corners_timed {path corners} {
    if {![file readable $path]} {
        error "ctrl_flow: no final report $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    foreach corner $corners {
        if {![regexp -line "^Corner: $corner\$" $text]} {
            error "ctrl_flow: $path has no path at corner $corner"
        }
    }
    return $corners
}

# Read the three figures from the flow's logs and final report
proc ctrl_flow::figures {logs reports} {
    corners_timed [file join $reports 6_finish.rpt] {slow fast}
    set final [file join $logs 6_report.json]
    set route [file join $logs 5_2_route.json]
    return [dict create \
        setup_slack_ns [metric $final finish__timing__setup__ws] \
        hold_slack_ns [metric $final finish__timing__hold__ws] \
        route_violations [metric $route detailedroute__route__drc_errors entier]]
}

# Run the stock flow one stage at a time
proc ctrl_flow::run {} {
    variable stages
    set here [file dirname [file normalize [info script]]]
    set flow_home [expr {[info exists ::env(FLOW_HOME)] ? $::env(FLOW_HOME) : "/opt/orfs/flow"}]
    set work [file normalize [expr {[info exists ::env(SIGNOFF_DIR)] ? $::env(SIGNOFF_DIR) : "build/ctrl_flow"}]]
    set cores [expr {[info exists ::env(NUM_CORES)] ? $::env(NUM_CORES) : 2}]
    foreach folder {results logs reports objects} {
        file delete -force [file join $work $folder]
    }
    file mkdir $work
    set log [file join $work flow.log]
    file delete $log
    puts "ctrl_flow: running $flow_home in $work on $cores cores, log in $log"
    foreach stage $stages {
        set start [clock seconds]
        puts "ctrl_flow: $stage"
        flush stdout
        if {[catch {exec make -C $flow_home DESIGN_CONFIG=[file join $here config.mk] \
                WORK_HOME=$work NUM_CORES=$cores $stage >>& $log} message]} {
            puts "ctrl_flow: $stage failed, the log ends:"
            puts [exec tail -n 30 $log]
            error "ctrl_flow: $stage failed: [lindex [split $message \n] end]"
        }
        puts "ctrl_flow: $stage took [expr {[clock seconds] - $start}] s"
    }
    set figures [figures [file join $work logs ihp-sg13g2 ctrl base] \
        [file join $work reports ihp-sg13g2 ctrl base]]
    dict for {name value} $figures {
        puts "$name = $value"
    }
}

if {[file normalize [info script]] eq [file normalize $::argv0]} {
    if {[catch {ctrl_flow::run} message]} {
        puts stderr $message
        exit 1
    }
}
