set root [pwd]
source [file join $root scripts spice.tcl]
source [file join $root scripts fullscale.tcl]

foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD} {
    if {![info exists env($name)] || $env($name) eq {}} {
        puts stderr "fullscale: $name is not set"
        exit 1
    }
}

set deck [file join $env(SIGNOFF_DIR) fullscale.sp]
fullscale::write_deck $deck $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) $root
if {[catch {fullscale::search $deck $env(SIGNOFF_VDD)} result]} {
    spice::stop
    puts stderr "fullscale: $result"
    exit 1
}
lassign $result code error margin
puts "full_scale_code = $code"
puts [format "full_scale_error_db = %.4f" $error]
puts "full_scale_margin = $margin"
