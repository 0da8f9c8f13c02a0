set params_dir [file dirname [file normalize [info script]]]
source [file join $params_dir resonator.tcl]
source [file join $params_dir fullscale.tcl]
source [file join $params_dir loopgain.tcl]
unset params_dir

namespace eval params {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable fs 80e6
    variable noise_frequency 20e6
    variable boltzmann 1.380649e-23

    # Keys of the parameter file in the order written. Tables follow as one line a code.
    variable keys {
        fs_hz vdd_v r_unit_ohm trim_code full_scale_code threshold_a threshold_b code_a code_b
        opamp_gain_db opamp_gbw_hz res_a3_per_v2 swing_v cmp_delay_s flop_clk_q_s
        dac1_current_a dac1_fs4_ratio dac1_delay_s dac1_xp_share sum_a_units sum_b_units leg_b_units
        dac0_current_a lfdac_current_a vdet_current_a
        kick_a_current_a kick_b_current_a noise_input_v_rthz noise_network_v_rthz
        noise_opamp_v_rthz noise_dac_v_rthz noise_total_v_rthz
    }
    variable tables {res_cal_a res_cal_b res_conv_a res_conv_b}

    # The core's sum: A through three units and B through four; B's leg one unit longer
    # than A's. The block deck builds its sum from these and the file carries them.
    variable sum_units {a 3 b 4}
    variable leg_b_units 1

    # Output amplitudes of resonator A, differential peak, that the compression run aims at
    # from the small-signal gain. The first is the linear reference.
    variable levels {0.05 0.3 0.6 0.9 1.2 1.5}

    # Decisions of the clocked chain: toggling, then 1,1,0,0 for the DAC pulse's fs/4
    # content, one cycle each. The delays are read from decision 5 on, and the fs/4 content
    # over the four cycles that hold decisions 6 to 9 at the flop.
    variable pattern {1 0 1 0 1 0 1 1 0 0 1 1}
    variable first_decision 5
    variable first_pulse 6
}

# TABLES FROM NGSPICE
# wrdata writes a scale and a value column for every vector. Returns the scale and one
# list of values a vector.
proc params::read_wrdata {path vectors} {
    if {![file readable $path]} { error "cannot read $path" }
    set chan [open $path]
    set text [read $chan]
    close $chan
    set scale {}
    set columns [lrepeat $vectors {}]
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string trim $line] eq {}} continue
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != 2 * $vectors} {
            error "$path:$number: [llength $words] columns, expected [expr {2 * $vectors}]"
        }
        foreach word $words {
            if {![string is double -strict $word]} { error "$path:$number: unreadable value '$word'" }
        }
        lappend scale [lindex $words 0]
        for {set i 0} {$i < $vectors} {incr i} {
            lset columns $i end+1 [lindex $words [expr {2 * $i + 1}]]
        }
    }
    if {[llength $scale] < 2} { error "$path holds no table" }
    return [list $scale $columns]
}

# ngspice's ascii raw file of one point: a dictionary of vector names and values.
proc params::read_raw_point {path} {
    if {![file readable $path]} { error "cannot read $path" }
    set chan [open $path]
    set lines [split [read $chan] \n]
    close $chan
    set count {}
    set names {}
    set values {}
    set section head
    foreach line $lines {
        switch -- $section {
            head {
                if {[regexp {^No\. Variables:\s*(\d+)} $line -> count]} continue
                if {[regexp {^No\. Points:\s*(\d+)} $line -> points] && $points != 1} {
                    error "$path holds $points points, expected one"
                }
                if {[string match Variables:* $line]} { set section names }
            }
            names {
                if {[string match Values:* $line]} {
                    set section values
                } elseif {[regexp {^\s+\d+\s+(\S+)\s+\S+} $line -> name]} {
                    lappend names $name
                } else {
                    error "$path: unreadable variable line '$line'"
                }
            }
            values {
                foreach word [regexp -all -inline {\S+} $line] {
                    if {![string is double -strict $word]} { error "$path: unreadable value '$word'" }
                    lappend values $word
                }
            }
        }
    }
    # the first word of the values is the point's index
    set values [lrange $values 1 end]
    if {$count eq {} || [llength $names] != $count || [llength $values] != $count} {
        error "$path: [llength $names] names and [llength $values] values, header says '$count'"
    }
    set result [dict create]
    foreach name $names value $values { dict set result $name $value }
    return $result
}

# TONES
# Complex amplitude of a tone at frequency in each whole period of samples taken n a
# period on a uniform grid from time 0, as a list of centre time, real and imaginary part.
proc params::period_amplitudes {times values frequency n} {
    set count [expr {[llength $values] / $n}]
    if {$count < 1 || [llength $times] != [llength $values]} { error "no whole period in [llength $values] samples" }
    set pi [expr {acos(-1)}]
    set result {}
    for {set period 0} {$period < $count} {incr period} {
        set real 0.0
        set imaginary 0.0
        for {set k [expr {$period * $n}]} {$k < ($period + 1) * $n} {incr k} {
            set phase [expr {2.0 * $pi * $frequency * [lindex $times $k]}]
            set value [lindex $values $k]
            set real [expr {$real + $value * cos($phase)}]
            set imaginary [expr {$imaginary - $value * sin($phase)}]
        }
        set first [lindex $times [expr {$period * $n}]]
        set last [lindex $times [expr {($period + 1) * $n - 1}]]
        lappend result [list [expr {0.5 * ($first + $last)}] [expr {2.0 * $real / $n}] [expr {2.0 * $imaginary / $n}]]
    }
    return $result
}

# Settled amplitude of a tone after a step of its level at time start. A resonator driven at
# its damped frequency approaches the new amplitude as exp(-(t - start) / tau), so each
# period's amplitude is fitted by Z + B exp(-(t - start) / tau) and |Z| is returned.
proc params::settled_amplitude {periods start tau} {
    set n [llength $periods]
    if {$n < 3} { error "a level of $n periods is too short to fit" }
    set sum_e 0.0
    set sum_ee 0.0
    set sum_real 0.0
    set sum_imaginary 0.0
    set sum_e_real 0.0
    set sum_e_imaginary 0.0
    foreach period $periods {
        lassign $period time real imaginary
        set e [expr {exp(-($time - $start) / $tau)}]
        set sum_e [expr {$sum_e + $e}]
        set sum_ee [expr {$sum_ee + $e * $e}]
        set sum_real [expr {$sum_real + $real}]
        set sum_imaginary [expr {$sum_imaginary + $imaginary}]
        set sum_e_real [expr {$sum_e_real + $e * $real}]
        set sum_e_imaginary [expr {$sum_e_imaginary + $e * $imaginary}]
    }
    set determinant [expr {$n * $sum_ee - $sum_e * $sum_e}]
    if {abs($determinant) < 1e-12 * $n * $sum_ee} { error "the settling fit is singular" }
    set real [expr {($sum_ee * $sum_real - $sum_e * $sum_e_real) / $determinant}]
    set imaginary [expr {($sum_ee * $sum_imaginary - $sum_e * $sum_e_imaginary) / $determinant}]
    return [expr {hypot($real, $imaginary)}]
}

# COMPRESSION
# levels is a list of output amplitude and gain pairs, the linear reference first. In-band,
# y = x + a3 x^3 lowers the gain by 3/4 a3 x^2, so a3 is fitted through the levels that lose
# less than 0.25 dB. The swing is the output amplitude where the gain is 1 dB down,
# interpolated on a log scale. Returns a3 and the swing.
proc params::compression {levels} {
    if {[llength $levels] < 3} { error "compression needs a reference and two levels" }
    lassign [lindex $levels 0] - reference
    if {![string is double -strict $reference] || $reference <= 0} { error "no reference gain" }
    set numerator 0.0
    set denominator 0.0
    set previous {}
    set swing {}
    foreach level [lrange $levels 1 end] {
        lassign $level amplitude gain
        if {![string is double -strict $amplitude] || ![string is double -strict $gain] || $amplitude <= 0 || $gain <= 0} {
            error "unreadable level '$level'"
        }
        set loss [expr {20.0 * log10($gain / $reference)}]
        if {abs($loss) < 0.25} {
            set numerator [expr {$numerator + ($gain / $reference - 1.0) * $amplitude * $amplitude}]
            set denominator [expr {$denominator + pow($amplitude, 4)}]
        }
        if {$swing eq {} && $loss <= -1.0} {
            if {$previous eq {}} { error "the first level is already 1 dB down" }
            lassign $previous last_amplitude last_loss
            set share [expr {(-1.0 - $last_loss) / ($loss - $last_loss)}]
            set swing [expr {exp(log($last_amplitude) + $share * (log($amplitude) - log($last_amplitude)))}]
        }
        set previous [list $amplitude $loss]
    }
    if {$denominator == 0.0} { error "no level lies within 0.25 dB of the reference" }
    if {$swing eq {}} { error "the gain stays within 1 dB up to [lindex $previous 0] V" }
    return [list [expr {4.0 / 3.0 * $numerator / $denominator}] $swing]
}

# EDGES
# Crossings of level by a sampled waveform, linearly interpolated, as time and direction
# pairs (1 rising, 0 falling).
proc params::crossings {times values level} {
    set result {}
    set previous {}
    foreach time $times value $values {
        if {$previous ne {}} {
            lassign $previous last_time last_value
            if {($last_value < $level) != ($value < $level)} {
                set share [expr {($level - $last_value) / ($value - $last_value)}]
                lappend result [list [expr {$last_time + $share * ($time - $last_time)}] [expr {$value >= $level}]]
            }
        }
        set previous [list $time $value]
    }
    return $result
}

# Delay of each output crossing after the last rising clock crossing before it, with its
# direction. Crossings before the first clock edge are skipped.
proc params::delays {clock outputs} {
    set edges {}
    foreach crossing $clock {
        if {[lindex $crossing 1]} { lappend edges [lindex $crossing 0] }
    }
    set result {}
    foreach crossing $outputs {
        lassign $crossing time direction
        set edge {}
        foreach candidate $edges {
            if {$candidate < $time} { set edge $candidate } else break
        }
        if {$edge ne {}} { lappend result [list [expr {$time - $edge}] $direction] }
    }
    return $result
}

# Mean rising and falling delays, which must each have at least count samples.
proc params::mean_delay {delays {count 2}} {
    foreach direction {1 0} {
        set sum($direction) 0.0
        set number($direction) 0
    }
    foreach delay $delays {
        lassign $delay value direction
        set sum($direction) [expr {$sum($direction) + $value}]
        incr number($direction)
    }
    foreach direction {1 0} {
        if {$number($direction) < $count} {
            error "[expr {$direction ? "rising" : "falling"}] edges: $number($direction) of $count"
        }
    }
    set rising [expr {$sum(1) / $number(1)}]
    set falling [expr {$sum(0) / $number(0)}]
    return [list [expr {0.5 * ($rising + $falling)}] $rising $falling]
}

# fs/4 content of a periodic waveform over whole periods of 4/fs, against the fundamental
# of an ideal NRZ square wave of the same current, 4 I / pi.
proc params::fs4_ratio {times values fs current} {
    set frequency [expr {$fs / 4.0}]
    set span [expr {[lindex $times end] - [lindex $times 0]}]
    set periods [expr {int($span * $frequency + 1e-6)}]
    if {$periods < 1 || $current == 0} { error "no whole fs/4 period or no current" }
    set stop [expr {[lindex $times 0] + $periods / $frequency}]
    set pi [expr {acos(-1)}]
    set real 0.0
    set imaginary 0.0
    set previous {}
    foreach time $times value $values {
        if {$time > $stop + 1e-15} break
        if {$previous ne {}} {
            lassign $previous last_time last_value
            set middle [expr {0.5 * ($time + $last_time)}]
            set area [expr {0.5 * ($value + $last_value) * ($time - $last_time)}]
            set real [expr {$real + $area * cos(2.0 * $pi * $frequency * $middle)}]
            set imaginary [expr {$imaginary - $area * sin(2.0 * $pi * $frequency * $middle)}]
        }
        set previous [list $time $value]
    }
    set amplitude [expr {2.0 * hypot($real, $imaginary) * $frequency / $periods}]
    return [expr {$amplitude / (4.0 * abs($current) / $pi)}]
}

# NOISE GROUPS
# Each device of resonator A's subcircuit goes to a group by the nets it touches: the
# opamp, the network (R1, R2, trim, Q bank, quench), the input network (switches, Rin), or
# other. A drawn resonator is flat and names its inner nets by instance (xopamp_xp), so a
# resistor chain is followed through unnamed nets (net_...) to its named ends. A schematic
# resonator keeps its instances, which are grouped by their names.
proc params::resonator_groups {text} {
    set lines [loopbreak::lines $text]
    set inside 0
    set devices [dict create]
    foreach line $lines {
        set words [regexp -all -inline {\S+} [string tolower $line]]
        set head [lindex $words 0]
        if {$head eq ".subckt"} {
            set inside [expr {[lindex $words 1] eq "gorq_resonator"}]
            continue
        }
        if {$head eq ".ends"} {
            set inside 0
            continue
        }
        if {!$inside || [string index $head 0] ni {x m r}} continue
        set last [loopbreak::last_node $words]
        dict set devices $head [list [lrange $words 1 $last] [lindex $words [expr {$last + 1}]]]
    }
    if {[dict size $devices] == 0} { error "the netlist holds no gorq_resonator" }

    # resistor chains through unnamed nets
    set chains [dict create]
    dict for {name device} $devices {
        lassign $device nets model
        if {![string match *res* $model] && [string index $name 0] ne "r"} continue
        foreach net [lrange $nets 0 1] { dict lappend chains $net $name }
    }
    set result [dict create]
    dict for {name device} $devices {
        lassign $device nets model
        if {[string match sky130_fd_pr__* $model] || [string index $name 0] in {m r}} {
            set keys $nets
            if {[string match *res* $model] || [string index $name 0] eq "r"} {
                set keys [chain_ends $name $devices $chains]
            }
        } else {
            set keys [list ${name}_]
        }
        dict set result $name [group $keys]
    }
    return $result
}

proc params::chain_ends {start devices chains} {
    set ends {}
    set seen [list $start]
    set pending [list $start]
    while {[llength $pending]} {
        set pending [lassign $pending name]
        foreach net [lrange [lindex [dict get $devices $name] 0] 0 1] {
            if {![string match net_* $net]} {
                if {$net ni $ends} { lappend ends $net }
                continue
            }
            foreach other [dict get $chains $net] {
                if {$other ni $seen} {
                    lappend seen $other
                    lappend pending $other
                }
            }
        }
    }
    return $ends
}

proc params::group {keys} {
    foreach key $keys {
        if {[string match xopamp_* $key]} { return opamp }
    }
    foreach key $keys {
        if {[string match xqbank_* $key] || [string match xctrim_* $key] || [string match xquench* $key]} { return network }
    }
    foreach pair {{vgp outp} {vgn outn} {vgp outn} {vgn outp}} {
        if {[lindex $pair 0] in $keys && [lindex $pair 1] in $keys} { return network }
    }
    foreach key $keys {
        if {$key in {inp inn rinp rinn} || [string match xinp_* $key] || [string match xinn_* $key] || [string match xparkj* $key]} {
            return input
        }
    }
    return other
}

# Sums noise generators of the ngspice noise plot in quadrature by group. Only the
# generators themselves are taken (a vector that prefixes another is a device total), and
# a generator of the device named name under instance belongs to that device's group;
# every other generator goes to other. Returns a dictionary of densities.
proc params::noise_by_group {vectors instance groups} {
    set names [lsort [dict keys $vectors]]
    set sums [dict create input 0.0 network 0.0 opamp 0.0 other 0.0]
    set total 0.0
    set count [llength $names]
    for {set i 0} {$i < $count} {incr i} {
        set name [lindex $names $i]
        if {$name in {onoise_spectrum inoise_spectrum frequency} || ![string match onoise* $name]} continue
        set next [lindex $names [expr {$i + 1}]]
        if {[string first $name $next] == 0 && [string index $next [string length $name]] in {. _}} continue
        set value [dict get $vectors $name]
        set group other
        if {[regexp "(?:^|\\.)$instance\\.(\[^.\]+)\\." $name -> device]} {
            if {![dict exists $groups $device]} { error "noise vector $name names no device of the resonator" }
            set group [dict get $groups $device]
        }
        dict set sums $group [expr {[dict get $sums $group] + $value * $value}]
        set total [expr {$total + $value * $value}]
    }
    if {[dict exists $vectors onoise_spectrum]} {
        set reported [dict get $vectors onoise_spectrum]
        if {abs(sqrt($total) / $reported - 1.0) > 0.01} {
            error "noise generators add up to [expr {sqrt($total)}], ngspice reports $reported"
        }
    }
    dict for {group sum} $sums { dict set sums $group [expr {sqrt($sum)}] }
    return $sums
}

# PARAMETER FILE
proc params::write_file {path values comments} {
    variable keys
    variable tables
    foreach key $keys {
        if {![dict exists $values $key]} { error "parameter $key was not measured" }
        if {![string is double -strict [dict get $values $key]]} {
            error "parameter $key is not a number: '[dict get $values $key]'"
        }
    }
    foreach table $tables {
        if {![dict exists $values $table] || [llength [dict get $values $table]] == 0} {
            error "table $table was not measured"
        }
    }
    if {[llength [dict get $values res_cal_a]] != 64 || [llength [dict get $values res_cal_b]] != 64} {
        error "a calibration table does not hold every code"
    }
    set chan [open $path w]
    foreach line $comments { puts $chan "# $line" }
    foreach key $keys {
        puts $chan [format "%-20s %.7g" $key [dict get $values $key]]
    }
    foreach table $tables {
        puts $chan ""
        foreach row [dict get $values $table] {
            lassign $row code q f0
            if {![string is integer -strict $code] || ![string is double -strict $q] || ![string is double -strict $f0]} {
                error "$table: unreadable row '$row'"
            }
            puts $chan [format "%-10s %2d %.7g %.9g" $table $code $q $f0]
        }
    }
    close $chan
}

# PORTS
# Port names of a subcircuit in the netlist text.
proc params::ports {text cell} {
    foreach line [loopbreak::lines $text] {
        set words [regexp -all -inline {\S+} $line]
        if {[string tolower [lindex $words 0]] eq ".subckt" && [string tolower [lindex $words 1]] eq $cell} {
            return [lmap word [lrange $words 2 end] {
                if {[string first = $word] >= 0} break
                string tolower $word
            }]
        }
    }
    error "the netlist holds no $cell"
}

# An instance line that connects a subcircuit's ports by name.
proc params::instance {name cell ports connections} {
    set nodes {}
    foreach port $ports {
        if {![dict exists $connections $port]} { error "$name: no connection for port $port of $cell" }
        lappend nodes [dict get $connections $port]
    }
    return "$name [join $nodes] $cell"
}

# BLOCK DECK
# The comparator, flop and DAC as gorq_core connects them, clocked through the core's
# buffers. The summing node is driven through the core's sum resistors from sources
# that step between +1 mV and -1 mV differential half a cycle before each clock edge, in
# the decisions of the pattern. A second DAC, whose inputs are static, gives the currents and the
# noise. Every DAC output is held at vdd/2 by a sense source. Two lone units give the
# resistance and its noise, and an input leg its resistance.
proc params::write_block_deck {path header netlist} {
    variable root
    variable fs
    variable pattern
    variable sum_units
    set chan [open $netlist]
    set text [read $chan]
    close $chan
    set dac [ports $text gorq_dac]
    set period [expr {1.0 / $fs}]

    set steps {}
    set level 0.0
    set k 0
    foreach bit $pattern {
        set next [expr {$bit ? 0.5e-3 : -0.5e-3}]
        set time [expr {$k * $period}]
        lappend steps [format %.6g $time] $level [format %.6g [expr {$time + 1e-10}]] $next
        set level $next
        incr k
    }
    set positive {}
    set negative {}
    foreach {time value} $steps {
        lappend positive $time "{vdd/2+$value}"
        lappend negative $time "{vdd/2-$value}"
    }

    set controls {cal vdet kicka kickb f4 f3 f2 f1 f0 sd sdb scal svdet skicka skickb lt0 lt0b lt1 lt2 lt3}
    set dynamic [dict create vdd vdd vss vss d out db outb cal cal kicka kicka kickb kickb vdet vdet \
        f4 f4 f3 f3 f2 f2 f1 f1 f0 f0 ibias ibias outp dp outn dn eldp ep eldn en \
        kap kap kan kan kbp kbp kbn kbn]
    set static [dict create vdd vdd vss vss d sd db sdb cal scal kicka skicka kickb skickb vdet svdet \
        f4 f4 f3 f3 f2 f2 f1 f1 f0 f0 ibias ibias outp sdp outn sdn eldp sep eldn sen \
        kap skap kan skan kbp skbp kbn skbn]

    set chan [open $path w]
    puts $chan "gorq block runs
.include $header
.include $netlist
.include [file join $root spice gorq_comparator.sp]
.include [file join $root spice gorq_lfdac.sp]"
    if {![regexp -nocase {\.subckt\s+gorq_input\s} $text]} {
        puts $chan ".include [file join $root spice gorq_input.sp]"
    }
    puts $chan "
* SUPPLY AND BIAS
vsupply vdd 0 {vdd}
vground vss 0 0
xbias vdd vss ibias vcm gorq_bias

* CLOCK
* 100 ps edges through 50 Ohm, rising at 6.25 ns + k Ts, buffered as in the core
vclock clocks 0 pulse(0 {vdd} 6.25n 100p 100p 6.15n 12.5n)
rclock clocks clk 50
xck1 clk vss vss vdd vdd clkb sky130_fd_sc_hd__inv_2
xck2 clkb vss vss vdd vdd clkc sky130_fd_sc_hd__inv_4
cwclkc clkc vss 20f
xck3 clkb vss vss vdd vdd clkt sky130_fd_sc_hd__inv_2
cwclkt clkt vss 10f

* SUMMING NODE
* A's side through 3 units and B's through 4, as in the core
vinp inp 0 pwl([join $positive])
vinn inn 0 pwl([join $negative])"
    foreach side {p n} {
        foreach {branch units} $sum_units {
            set node in$side
            for {set i 1} {$i <= $units} {incr i} {
                set next [expr {$i == $units ? "sum$side" : "s$branch$side$i"}]
                puts $chan "xs$branch$side$i $node $next vss sky130_fd_pr__res_high_po w=2.85 l=16.3"
                set node $next
            }
        }
    }
    puts $chan "cwsump sump vss 30f
cwsumn sumn vss 30f

* QUANTIZER, RETIMING AND DAC
xcmp vdd vss clkc sump sumn cq cqb gorq_comparator
xflop clkc cq vss vss vdd vdd out sky130_fd_sc_hd__dfxtp_1
xdinv out vss vss vdd vdd outb sky130_fd_sc_hd__inv_2
cwout out vss 10f
[instance xdac gorq_dac $dac $dynamic]
[instance xdacs gorq_dac $dac $static]

* LOW-FREQUENCY PATH
* The tap flops load the clock buffer as in the core. The path itself would swamp the
* 1 mV steps on the summing node, so it runs only as a copy with static taps, for its
* currents.
xtap1 clkt out vss vss vdd vdd tap1 sky130_fd_sc_hd__dfxtp_1
xtap2 clkt tap1 vss vss vdd vdd tap2 sky130_fd_sc_hd__dfxtp_1
xtap3 clkt tap2 vss vss vdd vdd tap3 sky130_fd_sc_hd__dfxtp_1
xlfs vdd vss scal lt0 lt0b lt1 lt2 lt3 slp sln gorq_lfdac

* CONTROL PINS"
    foreach pin $controls {
        puts $chan "v$pin ${pin}_s 0 dc 0\nr$pin ${pin}_s $pin 100"
    }
    puts $chan "
* SENSE SOURCES AT VDD/2"
    foreach node {dp dn ep en kap kan kbp kbn sdp sdn sep sen skap skan skbp skbn slp sln} {
        puts $chan "v$node $node 0 dc {vdd/2}"
    }
    puts $chan "
* NOISE OUTPUTS
* Differential currents of the static DAC as voltages, 1 V an ampere
hdac1 ndac1 0 poly(2) vsdp vsdn 0 1 -1
hdac0 ndac0 0 poly(2) vsep vsen 0 1 -1
vreference reference 0 dc 0 ac 1
rreference reference 0 1k

* UNITS AND INPUT LEG
* 20 mV across a unit and a leg at vdd/2; a lone unit from vdd/2 for its noise
vunita unita 0 dc {vdd/2+0.01}
vunitb unitb 0 dc {vdd/2-0.01}
xunit unita unitb vss sky130_fd_pr__res_high_po w=2.85 l=16.3
vnoisy noisys 0 dc {vdd/2}
xnoisy noisys noisy vss sky130_fd_pr__res_high_po w=2.85 l=16.3
vlega lega 0 dc {vdd/2+0.01}
vlegb legb 0 dc {vdd/2-0.01}
xleg vdd vss lega legrin legb vdd vss gorq_input
.end"
    close $chan
}

# BLOCK RUNS
# Currents of the static DAC at each setting, its noise, the units, then a transient of
# the clocked chain. Returns a dictionary of figures.
proc params::block_runs {deck vdd temperature full_scale_code} {
    variable fs
    variable pattern
    variable noise_frequency
    variable boltzmann
    set period [expr {1.0 / $fs}]
    set result [dict create]
    trim::configure -vdd $vdd
    spice::start $deck
    trim::set_bits vf $full_scale_code 5

    # DC CURRENTS
    # Each current is the one that leaves the DAC pin into its sense source. In the core
    # outp and outn feed vgan and vgap, eldn and eldp feed sump and sumn, kap and kbp feed
    # vgap and vgbp. The kicks and V_det act in calibration, so they are read against
    # calibration with both kicks off and vdet low.
    set settings {conversion1 {sd 1 sdb 0} conversion0 {sd 0 sdb 1} calibration {sd 1 sdb 0 scal 1}
        kicka {sd 1 sdb 0 scal 1 skicka 1} kickb {sd 1 sdb 0 scal 1 skickb 1}
        detect {sd 1 sdb 0 scal 1 svdet 1}}
    foreach {name setting} $settings {
        foreach pin {sd sdb scal skicka skickb svdet} {
            set level [expr {[dict exists $setting $pin] && [dict get $setting $pin] ? $vdd : 0.0}]
            spice::cmd "alter v$pin dc = $level"
        }
        spice::cmd "op"
        foreach node {sdp sdn sep sen skap skan skbp skbn} {
            set current($name,$node) [spice::value "i(v$node)"]
        }
        spice::cmd "destroy all"
    }
    # out = 1 pulls DAC1 current from vgap, so it leaves outn into the sense source less.
    dict set result dac1_current_a [expr {0.25 * ($current(conversion0,sdn) - $current(conversion1,sdn)
        + $current(conversion1,sdp) - $current(conversion0,sdp))}]
    dict set result dac0_current_a [expr {0.25 * ($current(conversion1,sen) - $current(conversion0,sen)
        + $current(conversion0,sep) - $current(conversion1,sep))}]
    dict set result dac1_levels [list [expr {0.5 * ($current(conversion1,sdp) - $current(conversion1,sdn))}] \
        [expr {0.5 * ($current(conversion0,sdp) - $current(conversion0,sdn))}]]
    dict set result kick_a_current_a [expr {0.5 * ($current(kicka,skap) - $current(calibration,skap)
        - $current(kicka,skan) + $current(calibration,skan))}]
    dict set result kick_b_current_a [expr {0.5 * ($current(kickb,skbp) - $current(calibration,skbp)
        - $current(kickb,skbn) + $current(calibration,skbn))}]
    dict set result vdet_current_a [expr {0.25 * ($current(detect,sen) - $current(calibration,sen)
        + $current(calibration,sep) - $current(detect,sep))}]
    foreach pin {sd scal skicka skickb svdet} {
        spice::cmd "alter v$pin dc = 0"
    }
    spice::cmd "alter vsd dc = $vdd"

    # The low-frequency path with all four taps at 1 and at 0, slp feeding sump; a tap at 1
    # pulls sump down, so the key comes out negative.
    foreach {name level} {taps1 1 taps0 0} {
        foreach pin {lt0 lt1 lt2 lt3} { spice::cmd "alter v$pin dc = [expr {$level * $vdd}]" }
        spice::cmd "alter vlt0b dc = [expr {(1 - $level) * $vdd}]"
        spice::cmd "op"
        foreach node {slp sln} { set current($name,$node) [spice::value "i(v$node)"] }
        spice::cmd "destroy all"
    }
    foreach pin {lt0 lt0b lt1 lt2 lt3} { spice::cmd "alter v$pin dc = 0" }
    dict set result lfdac_current_a [expr {0.25 * ($current(taps1,slp) - $current(taps0,slp)
        + $current(taps0,sln) - $current(taps1,sln))}]

    # UNITS AND LEG
    spice::cmd "op"
    set unit [expr {-0.02 / [spice::value "i(vunita)"]}]
    set leg [expr {-0.02 / [spice::value "i(vlega)"]}]
    spice::cmd "destroy all"
    dict set result r_unit_ohm $unit
    dict set result leg_ohm $leg

    # NOISE
    # Each density at 20 MHz; the unit's against 4kTR at the corner's temperature.
    foreach {name output} {dac1 ndac1 dac0 ndac0 unit noisy} {
        spice::cmd "noise v($output) vreference lin 1 $noise_frequency $noise_frequency"
        set density($name) [spice::value "onoise_spectrum"]
        spice::cmd "destroy all"
    }
    dict set result dac1_noise_a_rthz $density(dac1)
    dict set result dac0_noise_a_rthz $density(dac0)
    set thermal [expr {sqrt(4.0 * $boltzmann * ($temperature + 273.15) * $unit)}]
    dict set result unit_noise_ratio [expr {$density(unit) / $thermal}]

    # CLOCKED CHAIN
    spice::cmd "save v(clk) v(cq) v(out) i(vdp) i(vdn)"
    spice::cmd "tran 20p [expr {[llength $pattern] * $period}] 0 100p"
    spice::cmd "linearize v(clk) v(cq) v(out) i(vdp) i(vdn)"
    set table [file join [file dirname $deck] blocks.txt]
    spice::cmd "wrdata $table v(clk) v(cq) v(out) i(vdp) i(vdn)"
    spice::stop
    return [list $result $table]
}

# Delays and the DAC pulse from the clocked chain's table. The decisions must follow the
# pattern. levels are DAC1's differential current a side for out = 1 and 0, and current
# its full-scale current.
proc params::chain_timing {table vdd levels current} {
    variable fs
    variable pattern
    variable first_decision
    variable first_pulse
    set period [expr {1.0 / $fs}]
    lassign [read_wrdata $table 5] times columns
    lassign $columns clock latch flop positive negative
    set first [lsearch -sorted -real -bisect $times [expr {$first_decision * $period}]]
    set times [lrange $times $first end]
    foreach name {clock latch flop positive negative} { set $name [lrange [set $name] $first end] }
    set half [expr {$vdd / 2.0}]

    # The window starts half a cycle before the edge of decision first_decision, and each
    # decision is read from the latch just before the next edge.
    set edges [crossings $times $clock $half]
    set rising [lmap edge $edges { if {![lindex $edge 1]} continue; lindex $edge 0 }]
    for {set k $first_decision} {$k < [llength $pattern]} {incr k} {
        set edge [lindex $rising [expr {$k - $first_decision}]]
        if {$edge eq {}} { error "no clock edge for decision $k" }
        set index [lsearch -sorted -real -bisect $times [expr {$edge + 0.9 * $period}]]
        if {([lindex $latch $index] > $half) != [lindex $pattern $k]} {
            error "decision $k of the latch is not the pattern's [lindex $pattern $k]"
        }
    }
    set decisions [crossings $times $latch $half]
    set result [dict create]
    dict set result cmp_delay [mean_delay [delays $edges $decisions]]
    dict set result flop_delay [mean_delay [delays $edges [crossings $times $flop $half]]]

    set difference [lmap p $positive n $negative { expr {0.5 * ($p - $n)} }]
    lassign $levels high low
    dict set result dac1_delay [mean_delay [delays $edges [crossings $times $difference [expr {0.5 * ($high + $low)}]]]]

    # one fs/4 period from the clock edge that puts decision first_pulse on the flop
    set from [expr {(0.5 + $first_pulse + 1) * $period}]
    set index [lsearch -sorted -real -bisect $times $from]
    set stop [lsearch -sorted -real -bisect $times [expr {$from + 4 * $period}]]
    dict set result dac1_fs4_ratio [fs4_ratio [lrange $times $index [expr {$stop + 1}]] \
        [lrange $difference $index [expr {$stop + 1}]] $fs $current]
    return $result
}

# Lowest code whose pair lies in the right half-plane, from a table of code, Q and f0.
proc params::threshold {table} {
    foreach row [lsort -integer -index 0 $table] {
        lassign $row code q
        if {![string is double -strict $q]} { error "unreadable Q in row '$row'" }
        if {$q < 0} { return $code }
    }
    error "no code of the table oscillates"
}

# Gain at each level of the compression run. starts holds each level's start time and the
# run's end, and out and in are the differential output and input on a grid of n samples
# a period of frequency. The first period of a level is skipped.
proc params::level_gains {times out in frequency n starts tau} {
    set output [period_amplitudes $times $out $frequency $n]
    set input [period_amplitudes $times $in $frequency $n]
    set period [expr {1.0 / $frequency}]
    set result {}
    for {set level 0} {$level < [llength $starts] - 1} {incr level} {
        set start [lindex $starts $level]
        set stop [lindex $starts [expr {$level + 1}]]
        set inside {}
        set sum 0.0
        foreach o $output i $input {
            set centre [lindex $o 0]
            if {$centre < $start + 1.5 * $period || $centre > $stop - 0.5 * $period} continue
            lappend inside $o
            set sum [expr {$sum + hypot([lindex $i 1], [lindex $i 2])}]
        }
        set amplitude [settled_amplitude $inside $start $tau]
        lappend result [list $amplitude [expr {$amplitude * [llength $inside] / $sum}]]
    }
    return $result
}

# RESONATOR RUNS
# One KLU session on the deck of scripts/resonator.tcl written with -core 1: the trim
# search as the chip runs it (unless fixed gives the trim and codes), the calibration
# sweeps over every code, conversion Q near the chosen codes, and the compression of A.
proc params::resonator_runs {deck vdd fixed} {
    variable levels
    set result [dict create]
    trim::configure -vdd $vdd
    spice::start $deck
    resonator::check_operating_point $vdd {vcm outpa outna vgpa vgna outpb outnb vgpb vgnb}

    # TRIM SEARCH
    if {[dict size $fixed]} {
        set trim [dict get $fixed trim]
        trim::set_trim $trim
    } else {
        set search [resonator::calibrate $vdd {a b}]
        set trim [dict get $search trim]
        dict set result trim_codes_tried [dict get $search trim_codes_tried]
    }
    dict set result trim_code $trim

    # Q PER CODE IN CALIBRATION
    # A with B quenched at code 0, then B with A quenched at A's code
    trim::set_bits vqb 0 6
    foreach side {a b} {
        resonator::calibration $side $vdd 1
        set table [trim::sweep vq$side [resonator::transfer $side calibration]]
        dict set result res_cal_$side $table
        set threshold [threshold $table]
        set code [expr {max($threshold - 2, 0)}]
        if {[dict size $fixed]} {
            set code [dict get $fixed code_$side]
            set threshold [dict get $fixed threshold_$side]
        }
        dict set result threshold_$side $threshold
        dict set result code_$side $code
        set code_$side $code
        if {$side eq "a"} { trim::set_bits vqa $code 6 }
    }

    # Q IN CONVERSION
    # Two codes either side of each chosen code, each resonator's own pair. A is read with
    # B at its code but quenched, so that one pair is fitted. B is read from A's outputs to
    # its own with A live at its code, a ratio whose pole is B's own.
    resonator::conversion 1
    trim::set_bits vqb $code_b 6
    spice::cmd "alter vquenchb dc = $vdd"
    dict set result res_conv_a [trim::sweep vqa [resonator::transfer a conversion] [neighbours $code_a]]
    spice::cmd "alter vquenchb dc = 0"
    trim::set_bits vqa $code_a 6
    dict set result res_conv_b [trim::sweep vqb [resonator::transfer b conversion] [neighbours $code_b]]

    # COMPRESSION
    # A at code 0, where its ring settles in a few hundred ns, driven at its damped
    # frequency, with B quenched. The input steps through levels that would give the
    # output amplitudes of the list if A were linear.
    trim::set_bits vqa 0 6
    trim::set_bits vqb 0 6
    spice::cmd "alter vquenchb dc = $vdd"
    lassign [trim::resonance [resonator::transfer a conversion]] q f0
    set imaginary [expr {$f0 / (2.0 * $q)}]
    set frequency [expr {sqrt($f0 * $f0 - $imaginary * $imaginary)}]
    set tau [expr {1.0 / (2.0 * acos(-1) * $imaginary)}]
    spice::cmd "ac lin 1 $frequency $frequency"
    set gain [spice::value "abs(v(outpa,outna)/v(inp,inn))"]
    spice::cmd "destroy all"
    set period [expr {1.0 / $frequency}]
    set first [expr {max(8, int(ceil(2.5 * $tau / $period)))}]
    set hold [expr {max(5, int(ceil(1.5 * $tau / $period)))}]
    set time 0.0
    set envelope {0 0}
    set starts {}
    foreach level $levels {
        set amplitude [expr {$level / $gain}]
        lappend starts $time
        lappend envelope [expr {$time + 1e-10}] $amplitude
        set time [expr {$time + ([llength $starts] == 1 ? $first : $hold) * $period}]
        lappend envelope $time $amplitude
    }
    lappend starts $time
    spice::cmd "alter vfrequency dc = $frequency"
    spice::cmd "alter @venvelope\[pwl\] = \[ $envelope \]"
    set n 32
    spice::cmd "save v(outpa) v(outna) v(inp) v(inn)"
    spice::cmd "tran [expr {$period / $n}] $time 0 2n"
    spice::cmd "linearize v(outpa) v(outna) v(inp) v(inn)"
    set path [file join [file dirname $deck] compression.txt]
    spice::cmd "wrdata $path v(outpa) v(outna) v(inp) v(inn)"
    spice::stop

    lassign [read_wrdata $path 4] times columns
    lassign $columns outp outn inp inn
    set out [lmap p $outp m $outn { expr {$p - $m} }]
    set in [lmap p $inp m $inn { expr {$p - $m} }]
    set gains [level_gains $times $out $in $frequency $n $starts $tau]
    lassign [compression $gains] a3 swing
    dict set result res_a3_per_v2 $a3
    dict set result swing_v $swing
    dict set result compression_q $q
    dict set result compression_levels $gains
    return $result
}

proc params::neighbours {code} {
    set codes {}
    for {set c [expr {$code - 2}]} {$c <= $code + 2} {incr c} {
        if {$c >= 0 && $c < 64} { lappend codes $c }
    }
    return $codes
}

# NOISE RUN
# A sparse session on the same deck in conversion at the chosen codes: the gain from the
# input pins to the summing node and the node's impedance at 20 MHz, then .noise at the
# summing node. Resonator A's generators are summed by group and referred to the input.
proc params::noise_runs {deck vdd trim code_a code_b groups} {
    variable noise_frequency
    set f $noise_frequency
    trim::configure -vdd $vdd
    spice::start $deck
    trim::set_trim $trim
    trim::set_bits vqa $code_a 6
    trim::set_bits vqb $code_b 6
    resonator::conversion 1

    spice::cmd "ac lin 1 $f $f"
    set gain [spice::value "abs(v(sump,sumn)/v(inp,inn))"]
    spice::cmd "destroy all"
    spice::cmd "alter vdrive acmag = 0"
    spice::cmd "alter isump acmag = 0.5"
    spice::cmd "alter isumn acmag = 0.5"
    spice::cmd "ac lin 1 $f $f"
    set impedance [spice::value "abs(v(sump,sumn))"]
    spice::cmd "destroy all"
    spice::cmd "alter isump acmag = 0"
    spice::cmd "alter isumn acmag = 0"
    spice::cmd "alter vdrive acmag = 1"

    # The deck's .save would leave the plot without the generators.
    spice::cmd "delete all"
    spice::cmd "noise v(sump,sumn) vdrive lin 1 $f $f 1"
    spice::cmd "set filetype=ascii"
    set path [file join [file dirname $deck] noise.raw]
    spice::cmd "write $path"
    spice::stop
    set densities [noise_by_group [read_raw_point $path] xa $groups]
    set result [dict create gain $gain impedance $impedance]
    dict for {group density} $densities { dict set result $group [expr {$density / $gain}] }
    return $result
}

# ALL BLOCK RUNS
# Runs every block at the corner of the environment and writes the parameter file at path.
# fixed, when given, holds trim, code_a, code_b, threshold_a, threshold_b and
# full_scale_code from a transistor run, and the searches are skipped. Returns the
# parameters and the run's other figures.
proc params::run {path dir header netlist vdd temperature corner {fixed {}}} {
    variable root
    variable fs
    variable noise_frequency
    foreach key [dict keys $fixed] {
        if {$key ni {trim code_a code_b threshold_a threshold_b full_scale_code}} {
            error "params::run: unknown fixed value $key"
        }
    }
    set values [dict create fs_hz $fs vdd_v $vdd]
    set figures [dict create]
    set chan [open $netlist]
    set text [read $chan]
    close $chan
    set groups [resonator_groups $text]

    # FULL-SCALE TRIM
    if {[dict size $fixed]} {
        set full_scale_code [dict get $fixed full_scale_code]
    } else {
        set replica [file join $dir params_fullscale.sp]
        fullscale::write_deck $replica $header $netlist $root
        set full_scale_code [lindex [fullscale::search $replica $vdd] 0]
    }
    dict set values full_scale_code $full_scale_code

    # RESONATORS
    set deck [file join $dir params_resonators.sp]
    resonator::write_deck $deck "gorq resonators for the model parameters" $header $netlist -core 1 -klu 1
    set resonators [resonator_runs $deck $vdd $fixed]
    foreach key {trim_code threshold_a threshold_b code_a code_b res_cal_a res_cal_b res_conv_a res_conv_b
        res_a3_per_v2 swing_v} {
        dict set values $key [dict get $resonators $key]
    }
    foreach key {trim_codes_tried compression_q} {
        if {[dict exists $resonators $key]} { dict set figures $key [dict get $resonators $key] }
    }
    set trim [dict get $values trim_code]
    set code_a [dict get $values code_a]
    set code_b [dict get $values code_b]

    # OPAMP IN ITS NETWORK
    # The loop is broken at the opamp's output devices, with A at its trim and code.
    set broken [file join $dir params_broken.spice]
    set loop [file join $dir params_loopgain.sp]
    loopgain::break_netlist $netlist $broken
    loopgain::write_deck $loop $header $broken -q $code_a -trim $trim -cm 0 -points 20
    set opamp [loopgain::run $loop [file join $dir params_loopgain.log]]
    foreach name {dc_gain_db unity_mhz pm_deg} {
        if {![dict exists $opamp $name]} { error "the loop-gain run printed no $name" }
    }
    dict set values opamp_gain_db [dict get $opamp dc_gain_db]
    dict set values opamp_gbw_hz [expr {1e6 * [dict get $opamp unity_mhz]}]
    dict set figures opamp_pm_deg [dict get $opamp pm_deg]

    # COMPARATOR, FLOP AND DAC
    set blocks [file join $dir params_blocks.sp]
    write_block_deck $blocks $header $netlist
    lassign [block_runs $blocks $vdd $temperature $full_scale_code] block table
    set timing [chain_timing $table $vdd [dict get $block dac1_levels] [dict get $block dac1_current_a]]
    foreach key {r_unit_ohm dac1_current_a dac0_current_a lfdac_current_a vdet_current_a kick_a_current_a kick_b_current_a} {
        dict set values $key [dict get $block $key]
    }
    dict set values cmp_delay_s [lindex [dict get $timing cmp_delay] 0]
    dict set values flop_clk_q_s [lindex [dict get $timing flop_delay] 0]
    dict set values dac1_delay_s [lindex [dict get $timing dac1_delay] 0]
    dict set values dac1_fs4_ratio [dict get $timing dac1_fs4_ratio]
    # The core's shape of the loop: DAC1 into A's virtual grounds, and the sum and B's leg
    # as the block deck builds them.
    variable sum_units
    variable leg_b_units
    dict set values dac1_xp_share 0
    dict set values sum_a_units [dict get $sum_units a]
    dict set values sum_b_units [dict get $sum_units b]
    dict set values leg_b_units $leg_b_units
    dict set figures unit_noise_ratio [dict get $block unit_noise_ratio]
    if {abs([dict get $block unit_noise_ratio] - 1.0) > 0.1} {
        error "a res_high_po unit's noise is [dict get $block unit_noise_ratio] of 4kTR in .noise"
    }
    dict set figures leg_ohm [dict get $block leg_ohm]

    # NOISE
    set deck [file join $dir params_noise.sp]
    resonator::write_deck $deck "gorq resonators for .noise" $header $netlist -core 1
    set noise [noise_runs $deck $vdd $trim $code_a $code_b $groups]
    set dac1 [expr {[dict get $block leg_ohm] * [dict get $block dac1_noise_a_rthz]}]
    set dac0 [expr {[dict get $noise impedance] * [dict get $block dac0_noise_a_rthz] / [dict get $noise gain]}]
    dict set values noise_input_v_rthz [dict get $noise input]
    dict set values noise_network_v_rthz [dict get $noise network]
    dict set values noise_opamp_v_rthz [dict get $noise opamp]
    dict set values noise_dac_v_rthz [expr {hypot($dac1, $dac0)}]
    set total 0.0
    foreach key {noise_input_v_rthz noise_network_v_rthz noise_opamp_v_rthz noise_dac_v_rthz} {
        set total [expr {$total + pow([dict get $values $key], 2)}]
    }
    dict set values noise_total_v_rthz [expr {sqrt($total)}]
    dict set figures noise_other_v_rthz [dict get $noise other]

    # FILE
    set source [expr {[dict size $fixed] ? "trim, codes and full-scale code of the converts transistor run" : "the trim and full-scale searches"}]
    set comments [list \
        "gorq model parameters at $corner, from scripts/params.tcl, with $source" \
        "resonators extracted, other blocks schematic; currents a side, signed: DAC1 leaving vgap" \
        "and DAC0 entering sump when out = 1, V_det entering sump when vdet = 1, the kicks entering" \
        "vgap and vgbp; times from the clk pin's rising edge at vdd/2" \
        "res_conv_a with B quenched at code_b, res_conv_b from A's outputs: each resonator's own pair" \
        "a3 from the compression of a tone at A's output, A at code 0 (Q [format %.1f [dict get $resonators compression_q]])" \
        "noise at [format %g $noise_frequency] Hz referred to the input pins through the summing node," \
        "the DAC's with the bias that feeds it;" \
        "outside the groups (resonator B, bias, sum resistors, source): [format %.3g [dict get $noise other]] V/rtHz"]
    write_file $path $values $comments
    return [list $values $figures]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 1} {
        puts stderr "usage: tclsh scripts/params.tcl FILE (in a signoff command bench's environment)"
        exit 1
    }
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD SIGNOFF_TEMP SIGNOFF_CORNER} {
        if {![info exists env($name)] || $env($name) eq {}} {
            puts stderr "params: $name is not set"
            exit 1
        }
    }
    if {[catch {
        params::run [lindex $argv 0] $env(SIGNOFF_DIR) $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) \
            $env(SIGNOFF_VDD) $env(SIGNOFF_TEMP) $env(SIGNOFF_CORNER)
    } result]} {
        spice::stop
        puts stderr "params: $result"
        exit 1
    }
    lassign $result values figures
    dict for {name value} $figures { puts "$name = $value" }
}
