source [file join [file dirname [file normalize [info script]]] poles.tcl]

namespace eval resonator {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}

# DECK
# Resonator A under test, loaded by resonator B's input resistors and by the sum
# resistors. Bits are fed through 100 Ohm from sources named v<pin>. Options:
#   -core 1   load A as gorq_core does: B as the core loads it (gorq_resonator_b) and the
#             core's sum network (gorq_sum); B gets its own code pins, its own injection, and the
#             summing node a current injection
#   -klu 1    KLU solver, which refuses .noise. KLU needs a shunt on every node, because
#             without it the parked resonator's operating point fell to gmin stepping at
#             most codes, 5 to 10 s each.
proc resonator::write_deck {path title header netlist args} {
    variable root
    set options [dict merge {-core 0 -klu 0} $args]
    foreach option [dict keys $options] {
        if {$option ni {-core -klu}} { error "resonator::write_deck: unknown option $option" }
    }
    set core [dict get $options -core]

    set bits {}
    foreach pin {qa5 qa4 qa3 qa2 qa1 qa0 t6 t5 t4 t3 t2 t1 t0 parka quencha} {
        append bits "v$pin ${pin}_s 0 dc 0\nr$pin ${pin}_s $pin 100\n"
    }
    if {$core} {
        set codes_b {qb5 qb4 qb3 qb2 qb1 qb0}
        foreach pin $codes_b { append bits "v$pin ${pin}_s 0 dc 0\nr$pin ${pin}_s $pin 100\n" }
        set sum "xsum 0 outpa outna outpb outnb sump sumn gorq_sum\n"
    } else {
        set codes_b {qb qb qb qb qb qb}
        append bits "vqb qb_s 0 dc 0\nrqb qb_s qb 100\n"
        set sum {}
        foreach {from to} {outpa sump outna sumn outpb sump outnb sumn} {
            set node $from
            for {set i 1} {$i <= 4} {incr i} {
                set next [expr {$i == 4 ? $to : "${from}_s$i"}]
                append sum "xrs${from}$i $node $next 0 sky130_fd_pr__res_high_po w=2.85 l=16.3\n"
                set node $next
            }
        }
    }

    if {$core} {
        set input "* 50 Ohm a side at vdd/2. vdrive is the differential AC input, and btone adds a
* tone whose envelope and frequency are set by venvelope and vfrequency.
vdrive drive 0 dc 0 ac 1
venvelope envelope 0 dc 0
vfrequency frequency 0 dc 20e6
btone tone 0 v = v(envelope) * sin(6.283185307179586 * v(frequency) * time)
bsp sp 0 v = {vdd/2} + 0.5 * (v(drive) + v(tone))
bsn sn 0 v = {vdd/2} - 0.5 * (v(drive) + v(tone))"
        set next_stage "* B with its longer input leg and extra C1, as in gorq_core
xb vdd 0 outpa outna vgpb vgnb outpb outnb [join $codes_b] t6 t5 t4 t3 t2 t1 t0"
        set b_cell gorq_resonator_b
        set injection "iinjp 0 vgpa dc 0 ac 0
iinjn 0 vgna dc 0 ac 0 180
iinjbp 0 vgpb dc 0 ac 0
iinjbn 0 vgnb dc 0 ac 0 180
* The summing node's impedance is read from a differential current into it.
isump 0 sump dc 0 ac 0
isumn 0 sumn dc 0 ac 0 180"
    } else {
        set input "* 50 Ohm source at vdd/2
vsp sp 0 dc {vdd/2} ac 0.5
vsn sn 0 dc {vdd/2} ac 0.5 180"
        set next_stage "xb vdd 0 outpa outna vgpb vgnb outpb outnb [join $codes_b] t6 t5 t4 t3 t2 t1 t0"
        set b_cell gorq_resonator
        set injection "iinjp 0 vgpa dc 0 ac 0
iinjn 0 vgna dc 0 ac 0 180"
    }
    set solver [expr {[dict get $options -klu] ? "\n.options klu rshunt=1e12" : ""}]
    set saved [expr {$core ? " v(sump) v(sumn)" : ""}]

    set included {}
    if {$core} {
        foreach level {gorq_resonator_b gorq_sum} {
            append included "\n.include [file join $root spice $level.sp]"
        }
    }

    set deck [open $path w]
    puts $deck "$title
.include $header
.include $netlist$included$solver

* SUPPLY AND BIAS
vsupply vdd 0 {vdd}
xbias vdd 0 ibias vcm gorq_bias

* INPUT
$input
rsp sp inp 50
rsn sn inn 50

* CONTROLS
${bits}vparkb parkb 0 dc 0
vquenchb quenchb 0 dc 0

* RESONATOR UNDER TEST AND ITS NEXT STAGE
xa vdd 0 inp inn vgpa vgna outpa outna qa5 qa4 qa3 qa2 qa1 qa0 t6 t5 t4 t3 t2 t1 t0
+ parka quencha vcm ibias gorq_resonator
$next_stage
+ parkb quenchb vcm ibias $b_cell

* SUM RESISTORS AND THE SUMMING NODE
${sum}csump sump 0 50f
csumn sumn 0 50f

* CALIBRATION INJECTION
* With the input parked the resonator is driven by a differential current into its
* virtual grounds, where DAC1 and the kick branch reach it in the modulator.
$injection

* OPERATING POINT GUESS
* Parked, the resonator also has a state with every output low, and from a cold start the
* extracted netlist needed true gmin stepping, 20 s an operating point, to leave it.
.nodeset v(outpa)={vdd/2} v(outna)={vdd/2} v(vgpa)={vdd/2} v(vgna)={vdd/2} v(vcm)={vdd/2}
.nodeset v(outpb)={vdd/2} v(outnb)={vdd/2} v(vgpb)={vdd/2} v(vgnb)={vdd/2}

.save v(inp) v(inn) v(outpa) v(outna) v(vgpa) v(vgna) v(vcm) v(outpb) v(outnb) v(vgpb) v(vgnb)$saved
.end"
    close $deck
}

# MODES
# In calibration the resonator under search rings alone from the injected current while
# the other one is quenched: A with its input parked and B quenched, then B with A quenched
# (and still parked, since cal parks A). In conversion A is driven from its input and B
# from A. The B modes need a deck written with -core 1.

proc resonator::calibration {which vdd {core 0}} {
    switch -- $which {
        a {
            spice::cmd "alter vparka dc = $vdd"
            spice::cmd "alter vquenchb dc = $vdd"
            spice::cmd "alter iinjp acmag = 1e-6"
            spice::cmd "alter iinjn acmag = 1e-6"
            if {$core} {
                spice::cmd "alter vquencha dc = 0"
                spice::cmd "alter iinjbp acmag = 0"
                spice::cmd "alter iinjbn acmag = 0"
            }
        }
        b {
            spice::cmd "alter vparka dc = $vdd"
            spice::cmd "alter vquencha dc = $vdd"
            spice::cmd "alter vquenchb dc = 0"
            spice::cmd "alter iinjp acmag = 0"
            spice::cmd "alter iinjn acmag = 0"
            spice::cmd "alter iinjbp acmag = 1e-6"
            spice::cmd "alter iinjbn acmag = 1e-6"
        }
        default { error "resonator::calibration: no resonator '$which'" }
    }
}

proc resonator::conversion {{core 0}} {
    spice::cmd "alter vparka dc = 0"
    spice::cmd "alter vquenchb dc = 0"
    spice::cmd "alter iinjp acmag = 0"
    spice::cmd "alter iinjn acmag = 0"
    if {$core} {
        spice::cmd "alter vquencha dc = 0"
        spice::cmd "alter iinjbp acmag = 0"
        spice::cmd "alter iinjbn acmag = 0"
    }
}

# Transfer whose pole pair is each resonator's, in each mode.
proc resonator::transfer {which mode} {
    switch -- $mode,$which {
        calibration,a { return "v(outpa,outna)" }
        calibration,b { return "v(outpb,outnb)" }
        conversion,a { return "v(outpa,outna)/v(inp,inn)" }
        conversion,b { return "v(outpb,outnb)/v(outpa,outna)" }
    }
    error "resonator::transfer: no $mode transfer of '$which'"
}

# TRIM SEARCH
# Each trim code tried is calibrated first, as the chip searches at its static trim: each
# resonator's threshold in calibration, A first (B at code 0) and then B with A at its
# result, each code two below its threshold; then the trim's measure in conversion. In a
# -core 1 deck the trim steers both pairs together, both resonators live at their codes;
# otherwise it steers A alone.
proc resonator::search_codes {vdd resonators} {
    variable guess
    set core [expr {"b" in $resonators}]
    if {$core} { trim::set_bits vqb 0 6 }
    set result [dict create codes {}]
    foreach which $resonators {
        calibration $which $vdd $core
        dict set guess $which [trim::search_code result $which vq$which \
            [transfer $which calibration] [dict get $guess $which]]
    }
    conversion $core
    return $result
}

proc resonator::calibrate {vdd resonators {estimate 30}} {
    variable guess [dict create a $estimate b $estimate]
    if {"b" in $resonators} {
        set measure [list poles::steer {v(outpa,outna)/v(inp,inn) v(outpb,outnb)/v(inp,inn)}]
    } else {
        set measure [list trim::single [transfer a conversion]]
    }
    set result [trim::calibrated_search [list resonator::search_codes $vdd $resonators] $measure 73]
    dict unset result codes
    return $result
}

# The operating point must hold every mid-supply node near vcm; a failed one would
# have been replaced by a transient run without notice. Returns the worst distance.
proc resonator::check_operating_point {vdd {nodes {vcm outpa outna vgpa vgna}}} {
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
