set root [pwd]
source [file join $root scripts params.tcl]
source [file join $root scripts model.tcl]

proc fail {message} {
    spice::stop
    puts stderr "model: $message"
    exit 1
}

foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD SIGNOFF_TEMP SIGNOFF_CORNER} {
    if {![info exists env($name)] || $env($name) eq {}} { fail "$name is not set" }
}
set dir $env(SIGNOFF_DIR)
set params [file join $dir params.txt]

# BLOCK RUNS
if {[catch {
    params::run $params $dir $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) $env(SIGNOFF_VDD) \
        $env(SIGNOFF_TEMP) $env(SIGNOFF_CORNER)
} result]} {
    fail $result
}
lassign $result values figures
foreach key {trim_code full_scale_code threshold_a threshold_b code_a code_b opamp_gain_db
    res_a3_per_v2 swing_v dac1_delay_s dac0_current_a lfdac_current_a noise_input_v_rthz noise_network_v_rthz
    noise_opamp_v_rthz noise_dac_v_rthz noise_total_v_rthz} {
    model::report $key [dict get $values $key]
}
dict for {name value} $figures { model::report $name $value }

# MODEL
# The amplitude sweep prints sndr_peak_db, dr_db, the level of the peak and both
# resonators' peaks there, every record started from rest as the chip starts after its
# calibration. The same sweep with the thermal noise off prints the rise of the in-band
# noise at low levels. A -60 dBFS record from rest, with and without the thermal noise,
# prints the share of ones and the longest run in its last 256 decisions. The
# calibration search runs with no offset, and each resonator's code is compared with the
# threshold less two of the block runs' sweep; the larger distance is printed with its
# sign.
if {[catch {
    set binary [model::build [file join $dir model]]
    model::report_all [model::sweep $params [file join $dir model] 16384 $model::levels $binary]
    set quiet [model::quiet $params [file join $dir quiet_params.txt]]
    file mkdir [file join $dir quiet]
    set figures [model::sweep $quiet [file join $dir quiet] 16384 $model::levels $binary]
    foreach name {dr_db sndr_peak_db noise_rise_db} {
        if {![dict exists $figures $name]} { error "the quiet sweep gave no $name" }
        model::report quiet_$name [dict get $figures $name]
    }
    model::report_all [model::lowlevel $binary $params [file join $dir model]]
    model::report_all [model::lowlevel $binary $quiet [file join $dir quiet]] quiet_
    set search [model::run $binary $params +mode=cal +offset_v=0]
    foreach name {code_a code_b fail} {
        if {![dict exists $search $name]} { error "the calibration run printed no $name" }
    }
    model::report model_cal_fail [dict get $search fail]
    set offset 0
    foreach name {code_a code_b} {
        set distance [expr {[dict get $search $name] - [dict get $values $name]}]
        model::report model_$name [dict get $search $name]
        if {abs($distance) > abs($offset)} { set offset $distance }
    }
    model::report cal_code_offset $offset
} message]} {
    fail $message
}
