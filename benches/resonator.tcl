source scripts/trim.tcl

# DECK
# Resonator A under test, loaded by resonator B's input resistors and by the sum
# resistors. Bits are fed through 100 Ohm from sources named v<pin>.
proc write_resonator_deck {path title header netlist} {
    set bits {}
    foreach pin {qa5 qa4 qa3 qa2 qa1 qa0 t6 t5 t4 t3 t2 t1 t0 parka quencha} {
        append bits "v$pin ${pin}_s 0 dc 0\nr$pin ${pin}_s $pin 100\n"
    }
    set sum {}
    foreach {from to} {outpa sump outna sumn outpb sump outnb sumn} {
        set node $from
        for {set i 1} {$i <= 4} {incr i} {
            set next [expr {$i == 4 ? $to : "${from}_s$i"}]
            append sum "xrs${from}$i $node $next 0 sky130_fd_pr__res_high_po w=2.85 l=16.3\n"
            set node $next
        }
    }
    set deck [open $path w]
    puts $deck "$title
.include $header
.include $netlist

* SUPPLY AND BIAS
vsupply vdd 0 {vdd}
xbias vdd 0 ibias vcm gorq_bias

* INPUT
* 50 Ohm source at vdd/2
vsp sp 0 dc {vdd/2} ac 0.5
vsn sn 0 dc {vdd/2} ac 0.5 180
rsp sp inp 50
rsn sn inn 50

* CONTROLS
${bits}vqb qb_s 0 dc 0
rqb qb_s qb 100
vparkb parkb 0 dc 0
vquenchb quenchb 0 dc 0

* RESONATOR UNDER TEST AND ITS NEXT STAGE
xa vdd 0 inp inn vgpa vgna outpa outna qa5 qa4 qa3 qa2 qa1 qa0 t6 t5 t4 t3 t2 t1 t0
+ parka quencha vcm ibias gorq_resonator
xb vdd 0 outpa outna vgpb vgnb outpb outnb qb qb qb qb qb qb t6 t5 t4 t3 t2 t1 t0
+ parkb quenchb vcm ibias gorq_resonator

* SUM RESISTORS, 8k A SIDE, AND THE SUMMING NODE
${sum}csump sump 0 50f
csumn sumn 0 50f

* CALIBRATION INJECTION
* With the input parked the resonator is driven by a differential current into its
* virtual grounds, where DAC1 and the kick branch reach it in the modulator.
iinjp 0 vgpa dc 0 ac 0
iinjn 0 vgna dc 0 ac 0 180

* OPERATING POINT GUESS
* Parked, the resonator also has a state with every output low, and from a cold start the
* extracted netlist needed true gmin stepping, 20 s an operating point, to leave it.
.nodeset v(outpa)={vdd/2} v(outna)={vdd/2} v(vgpa)={vdd/2} v(vgna)={vdd/2} v(vcm)={vdd/2}
.nodeset v(outpb)={vdd/2} v(outnb)={vdd/2} v(vgpb)={vdd/2} v(vgnb)={vdd/2}

.save v(inp) v(inn) v(outpa) v(outna) v(vgpa) v(vgna) v(vcm) v(outpb) v(outnb) v(vgpb) v(vgnb)
.end"
    close $deck
}

# MODES
# In calibration A's input is parked and A rings alone from the injected current,
# while B is quenched, so A's outputs carry B's input leg into a held virtual ground
# as in conversion. In conversion A is driven from its input.
set conversion "v(outpa,outna)/v(inp,inn)"
set calibration "v(outpa,outna)"

proc calibration_mode {vdd} {
    spice::cmd "alter vparka dc = $vdd"
    spice::cmd "alter vquenchb dc = $vdd"
    spice::cmd "alter iinjp acmag = 1e-6"
    spice::cmd "alter iinjn acmag = 1e-6"
}

proc conversion_mode {} {
    spice::cmd "alter vparka dc = 0"
    spice::cmd "alter vquenchb dc = 0"
    spice::cmd "alter iinjp acmag = 0"
    spice::cmd "alter iinjn acmag = 0"
}

# Trim in conversion at an estimated code, then search the threshold in calibration
# as the chip does, set the code two below, re-trim, and repeat until the trim moves
# by one LSB at most.
proc calibrate {vdd {estimate 30} {limit 6}} {
    global conversion calibration
    trim::set_bits vqa $estimate 6
    conversion_mode
    set trim [lindex [trim::retrim $conversion 73] 0]
    set guess $estimate
    set converged 0
    for {set iteration 1} {$iteration <= $limit} {incr iteration} {
        calibration_mode $vdd
        set threshold [trim::threshold vqa $calibration $guess]
        set code [expr {min(max($threshold - 2, 0), 63)}]
        trim::set_bits vqa $code 6
        conversion_mode
        set previous $trim
        set trim [lindex [trim::retrim $conversion $trim] 0]
        set guess $threshold
        if {abs($trim - $previous) <= 1} {
            set converged 1
            break
        }
    }
    return [dict create trim $trim code $code threshold $threshold \
        iterations [expr {min($iteration, $limit)}] converged $converged]
}

# The operating point must hold every mid-supply node near vcm; a failed one would
# have been replaced by a transient run without notice. Returns the worst distance.
proc check_operating_point {vdd {nodes {vcm outpa outna vgpa vgna}}} {
    spice::cmd "op"
    set worst 0.0
    foreach node $nodes {
        set value [spice::value "v($node)"]
        set worst [expr {max($worst, abs($value - $vdd / 2.0))}]
        if {abs($value - $vdd / 2.0) > 0.15} {
            error "operating point: v($node) = $value, far from vdd/2"
        }
    }
    spice::cmd "destroy all"
    return $worst
}

if {[file normalize [info script]] ne [file normalize $::argv0]} return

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
write_resonator_deck $deck resonator $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST)

if {[catch {
    spice::start $deck
    check_operating_point $vdd

    # CALIBRATION AND TRIM
    trim::configure -vdd $vdd
    set result [calibrate $vdd]
    set search_sweeps $trim::sweeps
    set trim [dict get $result trim]
    set code [dict get $result code]
    set before [dict get $result threshold]

    # FINAL FIGURES
    # The threshold is searched again in calibration at the final trim; Q and f0 are
    # read in conversion at the code that calibration gives, and in calibration beside.
    calibration_mode $vdd
    set threshold [trim::threshold vqa $calibration [expr {$code + 2}]]
    lassign [trim::q_at vqa $code $calibration] q_cal f0_cal
    conversion_mode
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
    calibration_mode $vdd
    set parked [check_operating_point $vdd {vcm outpa outna vgpa vgna outpb outnb vgpb vgnb}]
    spice::cmd "op"
    set parked_vcm [spice::value "v(vcm)"]
    spice::cmd "destroy all"
    conversion_mode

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
