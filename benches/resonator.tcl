set root [pwd]
source [file join $root scripts modulator.tcl]

proc fail {message} {
    spice::stop
    puts stderr "resonator: $message"
    exit 1
}

foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD} {
    if {![info exists env($name)] || $env($name) eq {}} { fail "$name is not set" }
}
set vdd $env(SIGNOFF_VDD)
set dir $env(SIGNOFF_DIR)
set transfers [list "v(xcore.oap,xcore.oan)" "v(xcore.obp,xcore.obn)"]
set mid_nodes {vcm xcore.oap xcore.oan xcore.vgap xcore.vgan xcore.obp xcore.obn xcore.vgbp xcore.vgbn}

# The kicks' records and the windows whose ring envelopes are compared. With the
# argument "without-kick" the bench stops before the kicks.
set kick [expr {[lindex $argv 0] ne "without-kick"}]
set record 2e-6
set early_window 0.25e-6
set window 0.25e-6
set kick_current 5e-6

# Every mid-supply node of the core within 0.15 V of vdd/2 at the operating point, because
# a failed one would have been replaced by a transient run without notice. Returns the
# worst distance.
proc operating_point {vdd nodes} {
    spice::cmd "op"
    set worst 0.0
    foreach node $nodes {
        set value [spice::value "v($node)"]
        set distance [expr {abs($value - $vdd / 2.0)}]
        if {$distance > 0.15} { error "operating point: v($node) = $value, far from vdd/2" }
        set worst [expr {max($worst, $distance)}]
    }
    spice::cmd "destroy all"
    return $worst
}

# Half the peak-to-peak swing of a vector over a window; tag keeps each measure's name
# its own.
proc envelope {vector tag from to} {
    set high [spice::meas tran ${tag}_high "max $vector from=$from to=$to"]
    set low [spice::meas tran ${tag}_low "min $vector from=$from to=$to"]
    return [expr {($high - $low) / 2.0}]
}

if {[catch {
    # CALIBRATION
    # Full-scale trim, capacitor trim and both Q searches, as the converts bench runs them.
    # cal stays low for 400 cycles of a transient, longer than a kick's record.
    set calibration [modulator::open_bench $root resonator "gorq resonator bench" -6.0 400]
    set search_sweeps $trim::sweeps

    # LOOP FILTER
    # Both pole pairs together, in conversion with both resonators live at their codes,
    # from a current into A's virtual grounds with the clock held low.
    modulator::conversion_mode
    set conversion_offset [operating_point $vdd $mid_nodes]
    set fit [poles::measure $transfers]
    set pairs [dict get $fit pairs]
    lassign [poles::coupling $fit] coupling coupling_angle own_q_a own_f0_a own_q_b own_f0_b

    # Q BANK STEP
    # A's 1/Q per code from 0 up to the first oscillating code, in conversion with B
    # quenched so that one pair is fitted.
    spice::cmd "alter vquenchb dc = $vdd"
    set previous {}
    set centre {}
    set step_max {}
    set monotonic 1
    set step_codes 0
    set first_inverse {}
    set step_max_code -1
    set rise_code -1
    set table [open [file join $dir qbank.txt] w]
    puts $table "# code 1/Q f0_hz, conversion, B quenched (resonator bench)"
    for {set probe 0} {$probe < 64} {incr probe} {
        lassign [trim::q_at vqa $probe [lindex $transfers 0] $centre] step_q centre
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
    trim::set_bits vqa [dict get $calibration code_a] 6

    # CALIBRATION OPERATING POINT
    # A parked and B quenched, as during A's search
    modulator::calibration_mode a $vdd
    set calibration_offset [operating_point $vdd $mid_nodes]
    modulator::conversion_mode

    # KICKS
    # One clock cycle of current into one resonator's virtual grounds with the clock held
    # low and the input at vdd/2, then its ring. A drives B, so after a kick into A the two
    # pairs, at nearly one f0, make B's ring grow for about Q / (pi f0) before it falls;
    # each ring is therefore read after a kick of its own.
    if {$kick} {
        set half [expr {$vdd / 2.0}]
        spice::cmd "alter @vclk\[pulse\] = \[ 0 0 6.25n 100p 100p 6.15n 12.5n \]"
        spice::cmd "alter @vip\[sin\] = \[ $half 0 20e6 0 0 0 \]"
        spice::cmd "alter @vin\[sin\] = \[ $half 0 20e6 0 0 0 \]"
        foreach source {iinjap iinjan iinjbp iinjbn} { spice::cmd "alter $source acmag = 0" }
        set kick_wall 0.0
        foreach which {a b} {
            set other [expr {$which eq "a" ? "b" : "a"}]
            spice::cmd "alter @iinj${other}p\[pulse\] = \[ 0 0 20n 100p 100p 12.3n 1 \]"
            spice::cmd "alter @iinj${other}n\[pulse\] = \[ 0 0 20n 100p 100p 12.3n 1 \]"
            spice::cmd "alter @iinj${which}p\[pulse\] = \[ 0 $kick_current 20n 100p 100p 12.3n 1 \]"
            spice::cmd "alter @iinj${which}n\[pulse\] = \[ 0 [expr {-$kick_current}] 20n 100p 100p 12.3n 1 \]"
            spice::cmd "save v(xcore.o${which}p) v(xcore.o${which}n)"
            set started [clock milliseconds]
            spice::cmd "tran 1n $record 0 1n"
            set kick_wall [expr {$kick_wall + ([clock milliseconds] - $started) / 1000.0}]
            spice::cmd "let ring = v(xcore.o${which}p) - v(xcore.o${which}n)"
            set early($which) [envelope ring early_$which $early_window [expr {$early_window + $window}]]
            set late($which) [envelope ring late_$which [expr {$record - $window}] $record]
            if {$early($which) <= 0.0} { error "no ring of $which after its kick" }
            spice::cmd "destroy all"
        }
    }
    spice::stop
} message]} {
    fail $message
}

# FIGURES
lassign [poles::worst $pairs 20e6] lowest unstable offset
lassign [lsort -real -index 1 $pairs] low high
puts "q = [format %.2f $lowest]"
puts "rhp_poles = [expr {2 * $unstable}]"
puts "f0_offset_khz = [format %.1f [expr {$offset / 1e3}]]"
puts "q_low_pair = [format %.2f [lindex $low 0]]"
puts "f0_low_pair_offset_khz = [format %.1f [expr {([lindex $low 1] - 20e6) / 1e3}]]"
puts "q_high_pair = [format %.2f [lindex $high 0]]"
puts "f0_high_pair_offset_khz = [format %.1f [expr {([lindex $high 1] - 20e6) / 1e3}]]"
puts "fit_misfit = [format %.3g [dict get $fit misfit]]"
puts "coupling = [format %.5f $coupling]"
puts "coupling_angle_deg = [format %.0f $coupling_angle]"
puts "q_own_a = [format %.2f $own_q_a]"
puts "f0_own_a_offset_khz = [format %.1f [expr {($own_f0_a - 20e6) / 1e3}]]"
puts "q_own_b = [format %.2f $own_q_b]"
puts "f0_own_b_offset_khz = [format %.1f [expr {($own_f0_b - 20e6) / 1e3}]]"
foreach name {code_a code_b threshold_a threshold_b trim trim_codes_tried full_scale_code} {
    puts "$name = [dict get $calibration $name]"
}
puts "search_sweeps = $search_sweeps"
puts "op_conversion_offset_v = [format %.4f $conversion_offset]"
puts "op_calibration_offset_v = [format %.4f $calibration_offset]"
puts "qbank_step_max = [format %.5f $step_max]"
puts "qbank_step_mean = [format %.5f $step_mean]"
puts "qbank_monotonic = $monotonic"
puts "qbank_step_codes = $step_codes"
puts "qbank_step_max_code = $step_max_code"
puts "qbank_rise_code = $rise_code"
if {$kick} {
    foreach which {a b} {
        puts "kick_ring_${which}_mv = [format %.3f [expr {1e3 * $early($which)}]]"
        puts "kick_decay_$which = [format %.4f [expr {$late($which) / $early($which)}]]"
    }
    puts "kick_decay = [format %.4f [expr {max($late(a) / $early(a), $late(b) / $early(b))}]]"
    puts "kick_tran_wall_s = [format %.1f $kick_wall]"
}
