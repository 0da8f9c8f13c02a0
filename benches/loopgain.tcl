source [file join [pwd] scripts loopgain.tcl]

proc fail {message} {
    puts stderr "loopgain: $message"
    exit 1
}

foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR} {
    if {![info exists env($name)] || $env($name) eq {}} { fail "$name is not set" }
}
set dir $env(SIGNOFF_DIR)

# The loop is broken in the resonator as signoff hands it, and the deck runs with the Q
# bank off and the trim at mid code.
set broken [file join $dir broken.spice]
set deck [file join $dir loopgain.sp]
if {[catch {
    set moved [loopgain::break_netlist $env(SIGNOFF_NETLIST) $broken]
    loopgain::write_deck $deck $env(SIGNOFF_HEADER) $broken
    set figures [loopgain::run $deck [file join $dir loopgain.log]]
} message]} {
    fail $message
}
dict for {name value} $figures { puts "$name = $value" }
puts "devices_moved = $moved"
if {[dict size $figures] < 10} { fail "ngspice run gave [dict size $figures] figures, see [file join $dir loopgain.log]" }
