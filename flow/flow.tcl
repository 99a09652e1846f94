#!/usr/bin/env tclsh

set project [file dirname [file dirname [file normalize [info script]]]]
if {$argc > 1} {
    puts stderr "usage: tclsh flow/flow.tcl ?run_folder?"
    exit 2
}
set work [file normalize [file join $project [expr {$argc ? [lindex $argv 0] : "build/flow"}]]]
if {![info exists env(FLOW_HOME)] || ![file isdirectory $env(FLOW_HOME)]} {
    puts stderr "flow: FLOW_HOME must name the OpenROAD-flow-scripts flow folder"
    exit 2
}

set platform sky130hd
set design sinduo_logic
set results [file join $work results $platform $design base]
set reports [file join $work reports $platform $design base]

# fresh run folder
foreach folder {logs objects reports results} {
    file delete -force [file join $work $folder]
}
file mkdir $work

# abc hangs when TMPDIR is long
set env(TMPDIR) /tmp
set env(WORK_HOME) $work

# threads follow the cores that this process may use
# nproc alone would read OMP_NUM_THREADS, which sign-off sets to 1 for its simulators
set cores [exec env -u OMP_NUM_THREADS -u OMP_THREAD_LIMIT nproc]

set make [list make -C $env(FLOW_HOME) DESIGN_CONFIG=[file join $project flow config.mk] \
    WORK_HOME=$work NUM_CORES=$cores finish]
if {[catch {exec {*}$make >@ stdout 2>@ stderr} message]} {
    puts stderr "flow: make failed: $message"
    exit 1
}

# power at the typical corner
set library [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lib sky130_fd_sc_hd__tt_025C_1v80.lib]
set script [file join $work objects $platform $design base power_typical.tcl]
set handle [open $script w]
puts $handle [join [list \
    "read_liberty $library" \
    "read_db [file join $results 6_final.odb]" \
    "read_sdc [file join $results 6_final.sdc]" \
    "read_spef [file join $results 6_final.spef]" \
    "set_power_activity -input -activity 0.1 -duty 0.5" \
    "set_power_activity -input_ports rst_n -activity 0 -duty 1" \
    "report_power -digits 6"] \n]
close $handle
set power [file join $reports 6_power_typical.rpt]
if {[catch {exec openroad -no_init -threads $cores -exit $script > $power 2>@ stderr} message]} {
    puts stderr "flow: typical power report failed: $message"
    exit 1
}


# timing at each corner with its own Liberty alone, as sign-off reads a corner
# the session of all three corners in which the flow repairs timed some ss_n40C_1v60 paths up to 0.25 ns worse
set config [list make -s -C $env(FLOW_HOME) DESIGN_CONFIG=[file join $project flow config.mk] WORK_HOME=$work]
if {[catch {exec {*}$config print-CORNERS} corners] || ![regexp -line {^CORNERS: (.+)$} $corners -> corners]} {
    puts stderr "flow: cannot read the corners of the configuration: $corners"
    exit 1
}
set env(RESULTS_DIR) $results
set env(REPORTS_DIR) $reports
foreach report {6_finish_corners.rpt 6_finish_paths.rpt} {
    close [open [file join $reports $report] w]
}
foreach corner $corners {
    set key [string toupper $corner]_LIB_FILES
    if {[catch {exec {*}$config print-$key} libraries] || ![regexp -line "^$key: (.+)\$" $libraries -> libraries]} {
        puts stderr "flow: no Liberty for corner $corner: $libraries"
        exit 1
    }
    set env(CORNER_NAME) $corner
    set env(CORNER_LIB_FILES) $libraries
    set log [file join $reports 6_timing_$corner.log]
    if {[catch {exec openroad -no_init -threads $cores -exit [file join $project flow corner_timing.tcl] > $log 2>@ stderr} \
            message]} {
        puts stderr "flow: timing at $corner failed: $message"
        exit 1
    }
}
