source [file join [file dirname [file normalize [info script]]] loopbreak.tcl]

namespace eval loopgain {}

# NETLIST WITH THE LOOP BROKEN
# The opamp's output devices (and its Miller capacitors) are moved from outp and outn
# onto probe nets opp and opn, in the resonator as it is simulated everywhere else, so
# the probes see the real network, the CM sense resistors included, and no copy of it.
# A drawn resonator arrives flat in the netlist, with the opamp's nets under its
# instance name. Returns the number of devices moved.
proc loopgain::break_netlist {netlist broken} {
    set chan [open $netlist]
    set text [read $chan]
    close $chan
    set inner {xp xn cmg pbias zp zn}
    set gates {}
    foreach net $inner { lappend gates $net xopamp_$net }
    set lines [loopbreak::lines $text]
    lassign [loopbreak::cut $lines {outp opp outn opn} $gates $gates] lines changed moved
    set lines [loopbreak::lift $lines $changed {opp opn} gorq_resonator]

    # A break that missed a device kind would leave part of the loop closed and still print a
    # margin, so each probe net must carry the output device, sink and pull-up and a Miller
    # capacitor.
    foreach probe {opp opn} {
        set fets [llength [lsearch -all -regexp $lines "^\\S+\\s(\\S+\\s)*$probe\\s.*fet"]]
        set caps [llength [lsearch -all -regexp $lines "^\\S+\\s(\\S+\\s)*$probe\\s.*cap_mim"]]
        if {$fets < 3 || $caps < 1} { error "the break left $fets transistors and $caps capacitors on $probe" }
    }
    set chan [open $broken w]
    puts $chan [join $lines \n]
    close $chan
    return $moved
}

# DECK
# Options: -q and -trim set the codes of resonator A (the Q bank off and the trim at mid
# code by default), -cm 0 leaves out the common-mode loop, and -points sets the AC points
# a decade.
proc loopgain::write_deck {path header broken args} {
    set options [dict merge {-q 0 -trim 64 -cm 1 -points 50} $args]
    foreach option [dict keys $options] {
        if {$option ni {-q -trim -cm -points}} { error "loopgain::write_deck: unknown option $option" }
    }
    set points [dict get $options -points]
    if {![string is integer -strict $points] || $points < 1} { error "loopgain::write_deck: -points $points" }
    set pins {}
    foreach {name width} {-q 6 -trim 7} {
        set code [dict get $options $name]
        if {![string is integer -strict $code] || $code < 0 || $code >= (1 << $width)} {
            error "loopgain::write_deck: $name $code does not fit in $width bits"
        }
        for {set bit [expr {$width - 1}]} {$bit >= 0} {incr bit -1} {
            lappend pins [expr {($code >> $bit) & 1 ? "vdd" : "vss"}]
        }
    }
    set qpins [join [lrange $pins 0 5]]
    set tpins [join [lrange $pins 6 end]]

    set chan [open $path w]
    puts $chan "gorq opamp loop gain in its resonator, differential and common mode
.include $header
.include $broken

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
vss vss 0 0
xbias vdd vss ibias vcm gorq_bias

* INPUT
* 50 Ohm sources at vdd/2, as in the modulator's input
vsp sp 0 {vdd/2}
vsn sn 0 {vdd/2}
rsp sp inp 50
rsn sn inn 50

* RESONATOR UNDER TEST
* Not parked, no quench. The probes sit between the output devices (opp, opn) and the
* network (outp, outn).
xa vdd vss inp inn vgp vgn outp outn $qpins $tpins
+ vss vss vcm ibias opp opn gorq_resonator
vprobep outp opp dc 0 ac 0
vproben outn opn dc 0 ac 0
iprobep 0 outp dc 0 ac 0
iproben 0 outn dc 0 ac 0

* NEXT STAGE
* Resonator B's input leg and the sum resistors, 8 kOhm a side to the summing node
xb vdd vss outp outn vgbp vgbn obp obn vss vss vss vss vss vss vdd vss vss vss vss vss vss
+ vss vss vcm ibias obp obn gorq_resonator
"
    foreach {from to} {outp sump outn sumn obp sumn obn sump} {
        set node $from
        for {set i 1} {$i <= 4} {incr i} {
            set next [expr {$i == 4 ? $to : "${from}_s$i"}]
            puts $chan "xs${from}$i $node $next vss sky130_fd_pr__res_high_po w=2.85 l=16.3"
            set node $next
        }
    }
    puts $chan [string map [list @points $points] {csump sump vss 50f
csumn sumn vss 50f

.control
set num_threads=1
save opp opn outp outn vgp vgn vcm vprobep#branch vproben#branch vdd#branch

* OPERATING POINT
op
let outcm = (v(outp) + v(outn)) / 2
let offset = abs(outcm - v(vcm))
let supply_ma = -1000 * i(vdd)
echo supply_ma = $&supply_ma
echo out_cm_v = $&outcm
if offset > 0.1
  echo loopgain: output common mode is off vcm, operating point failed
  quit 1
end

* DIFFERENTIAL, VOLTAGE THEN CURRENT INJECTION
alter @vprobep[acmag]=1
alter @vproben[acmag]=1
alter @vproben[acphase]=180
ac dec @points 1k 10g
let tv = -(v(opp) - v(opn)) / (v(outp) - v(outn))
let beta = (v(vgn) - v(vgp)) / (v(outp) - v(outn))
alter @vprobep[acmag]=0
alter @vproben[acmag]=0
alter @iprobep[acmag]=1
alter @iproben[acmag]=1
alter @iproben[acphase]=180
ac dec @points 1k 10g
let iamp = -(i(vprobep) - i(vproben))
let ti = -iamp / (iamp + 2)
let t = (ac1.tv * ti - 1) / (ac1.tv + ti + 2)
let tdb = db(t)
let tph = 180 / pi * ph(t)
meas ac fc when tdb=0 cross=last
meas ac phase_fc find tph when tdb=0 cross=last
let pm = 180 + phase_fc - 360 * (phase_fc gt 0)
let loop_dc_db = tdb[0]
let crossover_mhz = fc / 1e6
echo loop_dc_db = $&loop_dc_db
echo crossover_mhz = $&crossover_mhz
echo pm_deg = $&pm

* Loaded open-loop gain is the loop gain over the network's own feedback factor.
let gain_db = db(-t / ac1.beta)
let dc_gain_db = gain_db[0]
let corner_db = dc_gain_db - 3
meas ac f3db when gain_db=corner_db
let gbw_mhz = f3db * 10^(dc_gain_db / 20) / 1e6
echo dc_gain_db = $&dc_gain_db
echo gbw_mhz = $&gbw_mhz
meas ac unity when gain_db=0 cross=last
let unity_mhz = unity / 1e6
echo unity_mhz = $&unity_mhz
let gain = -t / ac1.beta
let gain_phase = 180 / pi * cph(gain)
meas ac gain_20mhz_db find gain_db at=20e6
meas ac phase_20mhz_deg find gain_phase at=20e6}]
    if {[dict get $options -cm]} {
        puts $chan [string map [list @points $points] {
* COMMON MODE, VOLTAGE THEN CURRENT INJECTION
alter @iprobep[acmag]=0
alter @iproben[acmag]=0
alter @vprobep[acmag]=1
alter @vproben[acmag]=1
alter @vproben[acphase]=0
ac dec @points 1k 10g
let tv = -(v(opp) + v(opn)) / (v(outp) + v(outn))
alter @vprobep[acmag]=0
alter @vproben[acmag]=0
alter @iprobep[acmag]=1
alter @iproben[acmag]=1
alter @iproben[acphase]=0
ac dec @points 1k 10g
let iamp = -(i(vprobep) + i(vproben))
let ti = -iamp / (iamp + 2)
let t = (ac3.tv * ti - 1) / (ac3.tv + ti + 2)
let tdb = db(t)
let tph = 180 / pi * ph(t)
meas ac cm_fc when tdb=0 cross=last
meas ac cm_phase_fc find tph when tdb=0 cross=last
let cm_pm = 180 + cm_phase_fc - 360 * (cm_phase_fc gt 0)
let cm_loop_dc_db = tdb[0]
echo cm_loop_dc_db = $&cm_loop_dc_db
let cm_crossover_mhz = cm_fc / 1e6
echo cm_crossover_mhz = $&cm_crossover_mhz
echo cm_pm_deg = $&cm_pm}]
    }
    puts $chan ".endc\n.end"
    close $chan
}

# RUN
# Returns the figures that the deck printed, as a dictionary in their order. The whole
# output goes to log.
proc loopgain::run {deck log} {
    set status [catch {exec ngspice -b $deck 2>@1} output]
    set chan [open $log w]
    puts $chan $output
    close $chan
    set figures [dict create]
    foreach line [split $output \n] {
        if {[regexp {^(Error|.*Timestep too small|loopgain:)} $line]} {
            error "ngspice: $line"
        }
        if {[regexp {^(\w+) = (\S+)$} [string trim $line] -> name value] && [string is double -strict $value]} {
            dict set figures $name $value
        }
    }
    if {$status} { error "ngspice run failed, see $log" }
    return $figures
}
