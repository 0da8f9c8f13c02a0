source scripts/resonator.tcl

proc fail {message} {
    spice::stop
    puts stderr "resonator: $message"
    exit 1
}

foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD} {
    if {![info exists env($name)] || $env($name) eq {}} { fail "$name is not set" }
}
set vdd $env(SIGNOFF_VDD)
set deck [file join $env(SIGNOFF_DIR) resonator.sp]
resonator::write_deck $deck resonator $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST)

if {[catch {
    spice::start $deck
    resonator::check_operating_point $vdd

    set conversion [resonator::transfer a conversion]
    set calibration [resonator::transfer a calibration]

    # CALIBRATION AND TRIM
    trim::configure -vdd $vdd
    set result [resonator::calibrate $vdd a]
    set search_sweeps $trim::sweeps
    set trim [dict get $result trim]
    set code [dict get $result code_a]
    set before [dict get $result threshold_a]

    # FINAL FIGURES
    # The threshold is searched again in calibration at the final trim; Q and f0 are
    # read in conversion at the code that calibration gives, and in calibration beside.
    resonator::calibration a $vdd
    set threshold [trim::threshold vqa $calibration [expr {$code + 2}]]
    lassign [trim::q_at vqa $code $calibration] q_cal f0_cal
    resonator::conversion
    set conversion_threshold [trim::threshold vqa $conversion [expr {$code + 2}]]
    lassign [trim::q_at vqa $code $conversion] q f0
    set expression $conversion

    # Q BANK STEP
    # 1/Q per code from 0 up to the first oscillating code, in conversion with B
    # quenched so its pair stays out of the fit.
    spice::cmd "alter vquenchb dc = $vdd"
    set previous {}
    set centre {}
    set step_max {}
    set monotonic 1
    set step_codes 0
    set first_inverse {}
    set step_max_code -1
    set rise_code -1
    set table [open [file join $env(SIGNOFF_DIR) qbank.txt] w]
    puts $table "# code 1/Q f0_hz, conversion, B quenched (resonator bench)"
    for {set probe 0} {$probe < 64} {incr probe} {
        lassign [trim::q_at vqa $probe $expression $centre] step_q centre
        set inverse [expr {1.0 / $step_q}]
        puts $table "$probe [format %.6g $inverse] [format %.6g $centre]"
        if {$previous ne {}} {
            set step [expr {$previous - $inverse}]
            if {$step_max eq {} || $step > $step_max} {
                set step_max $step
                set step_max_code $probe
            }
            if {$step <= 0} {
                set monotonic 0
                if {$rise_code < 0} { set rise_code $probe }
            }
        }
        if {$first_inverse eq {}} { set first_inverse $inverse }
        set previous $inverse
        incr step_codes
        if {$step_q < 0} break
    }
    close $table
    if {$step_max eq {}} { error "no Q bank step below the threshold" }
    set step_mean [expr {($first_inverse - $previous) / ($step_codes - 1)}]
    spice::cmd "alter vquenchb dc = 0"
    trim::set_bits vqa $code 6

    # CALIBRATION OPERATING POINT
    # A parked and B quenched, as during A's search
    resonator::calibration a $vdd
    set parked [resonator::check_operating_point $vdd {vcm outpa outna vgpa vgna outpb outnb vgpb vgnb}]
    spice::cmd "op"
    set parked_vcm [spice::value "v(vcm)"]
    spice::cmd "destroy all"
    resonator::conversion

    spice::stop
} message]} {
    fail $message
}

puts "q = [format %.2f $q]"
puts "rhp_poles = [expr {$q < 0 ? 2 : 0}]"
puts "f0_offset_khz = [format %.1f [expr {($f0 - 20e6) / 1e3}]]"
puts "threshold_code = $threshold"
puts "conversion_threshold_code = $conversion_threshold"
puts "q_cal = [format %.2f $q_cal]"
puts "f0_cal_offset_khz = [format %.1f [expr {($f0_cal - 20e6) / 1e3}]]"
puts "code = $code"
puts "trim = $trim"
puts "trim_iterations = [dict get $result iterations]"
puts "threshold_before_last_trim = $before"
puts "cal_vcm_v = [format %.4f $parked_vcm]"
puts "cal_worst_offset_v = [format %.4f $parked]"
puts "search_sweeps = $search_sweeps"
puts "qbank_step_max = [format %.5f $step_max]"
puts "qbank_step_mean = [format %.5f $step_mean]"
puts "qbank_monotonic = $monotonic"
puts "qbank_step_codes = $step_codes"
puts "qbank_step_max_code = $step_max_code"
puts "qbank_rise_code = $rise_code"
if {![dict get $result converged]} { fail "trim search did not converge" }
if {$threshold < 1 || $threshold > 63} { fail "threshold code $threshold leaves no stable code below an oscillating one" }
