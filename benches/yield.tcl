source scripts/resonator.tcl

proc fail {message} {
    spice::stop
    puts stderr "yield: $message"
    exit 1
}

foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD} {
    if {![info exists env($name)] || $env($name) eq {}} { fail "$name is not set" }
}
set vdd $env(SIGNOFF_VDD)
set deck [file join $env(SIGNOFF_DIR) yield.sp]
resonator::write_deck $deck yield $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST)

if {[catch {
    spice::start $deck
    resonator::check_operating_point $vdd
    trim::configure -vdd $vdd
    set conversion [resonator::transfer a conversion]
    set calibration [resonator::transfer a calibration]

    # TRIM, THEN THE CALIBRATION THRESHOLD
    trim::set_bits vqa 30 6
    resonator::conversion
    set trim [lindex [trim::retrim [list trim::single $conversion] 73] 0]
    resonator::calibration a $vdd
    set threshold [trim::threshold vqa $calibration 30]

    # Q IN CONVERSION AT THE CALIBRATION CODE
    # The code that the chip's search would set, two below the threshold, saturating at 0
    set code [expr {min(max($threshold - 2, 0), 63)}]
    resonator::conversion
    lassign [trim::q_at vqa $code $conversion] best f0
    set found [expr {$threshold >= 1 && $threshold <= 63 && $best >= 100 ? 1 : 0}]
    spice::stop
} message]} {
    fail $message
}

puts "found = $found"
puts "threshold_code = $threshold"
puts "code = $code"
puts "q_best = [format %.2f $best]"
puts "trim = $trim"
