source scripts/flowreport.tcl

set root [pwd]
if {[info exists env(SIGNOFF_DIR)]} {
    set dir $env(SIGNOFF_DIR)
} else {
    set dir build/flow_bench
}
file mkdir $dir
set dir [file normalize $dir]
set work $dir/orfs

foreach tool {make yosys openroad klayout} {
    if {[auto_execok $tool] eq {}} { error "missing tool: $tool" }
}

# STOCK FLOW
# A fresh work folder each run, so nothing is taken from an earlier one.
file delete -force $work
if {[catch {exec sh flow/run.sh $work >& $dir/flow.log} message]} {
    error "flow/run.sh failed, see $dir/flow.log: $message"
}
set results $work/results/sky130hd/gorq_qcal/base
set reports $work/reports/sky130hd/gorq_qcal/base
set logs $work/logs/sky130hd/gorq_qcal/base

# ROUTING
set violations [flowreport::violations $logs/5_2_route.log $reports/5_route_drc.rpt \
    $reports/drt_antennas.log]

# TIMING
# One library loaded a session, with parasitics extracted from the routed design by the
# kit's rules: maximum RC with the slow library, minimum with the fast one.
set liberty $env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
set rules $env(PDK_ROOT)/sky130A/libs.tech/openlane
foreach {corner library rc} {
    slow sky130_fd_sc_hd__ss_100C_1v60.lib max
    fast sky130_fd_sc_hd__ff_n40C_1v95.lib min
} {
    set env(TIMING_LIB) $liberty/$library
    set env(TIMING_ODB) $results/6_final.odb
    set env(TIMING_RULES) $rules/rules.openrcx.sky130A.$rc.calibre
    set env(TIMING_SDC) $root/flow/gorq_qcal.sdc
    foreach name {TIMING_LIB TIMING_ODB TIMING_RULES TIMING_SDC} {
        if {![file readable $env($name)]} { error "cannot read $env($name)" }
    }
    if {[catch {exec openroad -exit -no_init -no_splash -threads 2 flow/timing.tcl \
            >& $dir/timing_$corner.log} message]} {
        error "timing at the $corner corner failed, see $dir/timing_$corner.log: $message"
    }
    lassign [flowreport::slack [flowreport::slurp $dir/timing_$corner.log]] setup hold worst($corner)
    puts [format "setup_slack_%s_ns = %.4f" $corner $setup]
    puts [format "hold_slack_%s_ns = %.4f" $corner $hold]
}

puts "violations = $violations"
puts [format "slack_slow_ns = %.4f" $worst(slow)]
puts [format "slack_fast_ns = %.4f" $worst(fast)]
