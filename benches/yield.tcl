source benches/resonator.tcl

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
write_resonator_deck $deck yield $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST)

if {[catch {
    spice::start $deck
    check_operating_point $vdd
    trim::configure -vdd $vdd
    set expression "v(outpa,outna)/v(inp,inn)"

    # TRIM AT AN ESTIMATED CODE
    trim::set_bits vqa 30 6
    set trim [lindex [trim::retrim $expression 73] 0]

    # HIGHEST STABLE CODE
    set threshold [trim::threshold vqa $expression 30]
    if {$threshold == 0} {
        lassign [trim::q_at vqa 0 $expression] best f0
        set found 0
    } else {
        lassign [trim::q_at vqa [expr {$threshold - 1}] $expression] best f0
        set found [expr {$best >= 100 ? 1 : 0}]
    }
    spice::stop
} message]} {
    fail $message
}

puts "found = $found"
puts "threshold_code = $threshold"
puts "q_best = [format %.2f $best]"
puts "trim = $trim"
