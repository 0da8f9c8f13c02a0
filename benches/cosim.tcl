# Transistor calibration: gorq_qcal run by ngspice's d_cosim against the whole modulator.
# The arguments are the trials run on transistors (0 to 6 search A, 7 to 13 search B, each
# starting with the trial at code 0); the logic's other trials are answered from the Q
# sweep's thresholds. Run by signoff as a command bench of records/gorq_cosim.toml.

set root [pwd]
foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD} {
    if {![info exists env($name)]} { error "cosim: $name is not set" }
}
set trials [lsort -integer -unique $argv]
if {[llength $trials] == 0} { error "cosim: no trial is named" }
set mask 0
foreach trial $trials {
    if {![string is integer -strict $trial] || $trial < 0 || $trial > 13} {
        error "cosim: a trial is a number from 0 to 13, not '$trial'"
    }
    set mask [expr {$mask | (1 << $trial)}]
}
set vdd $env(SIGNOFF_VDD)
set dir $env(SIGNOFF_DIR)
set period 12.5e-9

proc report {name value} {
    puts [format "%s = %.6g" $name $value]
    flush stdout
}

proc figures {text} {
    set result {}
    foreach line [split $text \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} { dict set result $name $value }
    }
    return $result
}

# SCHEMATIC SWEEP
# The converts bench's searches give the trims and each resonator's threshold from
# Q-per-code sweeps in calibration mode, at this corner.
if {[catch {exec tclsh [file join $root benches converts.tcl] search 2>@1} output]} {
    error "cosim: the converts search failed: [lrange [split $output \n] end-5 end]"
}
set sweep [figures $output]
foreach name {trim full_scale_code threshold_a threshold_b code_a code_b} {
    if {![dict exists $sweep $name]} { error "cosim: the converts search printed no $name" }
    set $name [expr {int([dict get $sweep $name])}]
    report sweep_$name [set $name]
}

# LOGIC
# One shared library a job, with its trials and the sweep's thresholds built in
set build [file join $dir logic]
file delete -force $build
file mkdir $build
file copy [file join $root benches cosim gorq_qcal_cosim.v] [file join $root rtl gorq_qcal.sv] $build
set chan [open [file join $root rtl gorq_qcal.sv]]
set rtl [read $chan]
close $chan
foreach name {QUENCH OBSERVE OBSERVE_0} {
    if {![regexp "parameter int $name\\s*=\\s*(\\d+)" $rtl -> value]} {
        error "cosim: gorq_qcal has no parameter $name"
    }
    set length($name) $value
}
set vlnggen [file join [file dirname [file dirname [exec which ngspice]]] share ngspice scripts vlnggen]
if {![file exists $vlnggen]} { error "cosim: no vlnggen at $vlnggen" }
if {[catch {exec sh -c "cd $build && ngspice -b -- $vlnggen --timing -GTRIALS=$mask \
        -GTHRESHOLD_A=$threshold_a -GTHRESHOLD_B=$threshold_b --top-module gorq_qcal_cosim \
        gorq_qcal_cosim.v gorq_qcal.sv > vlnggen.log 2>&1"} message]} {
    error "cosim: vlnggen failed: $message"
}
set library [file join $build gorq_qcal_cosim.so]
if {![file exists $library]} { error "cosim: vlnggen left no $library" }

# Each trial on transistors is its quench, kick and watch; the answered ones take
# nanoseconds. The run ends when the logic is done, well inside this bound.
set cycles 40
foreach trial $trials {
    incr cycles [expr {$length(QUENCH) + 4 + ($trial % 7 == 0 ? $length(OBSERVE_0) : $length(OBSERVE))}]
}
set stop [expr {$cycles * $period}]
report cycles_bound $cycles

# DECK
set deck [file join $dir cosim.sp]
set chan [open $deck w]
puts $chan "gorq transistor calibration, trials $trials on transistors
.include $env(SIGNOFF_HEADER)
.include $env(SIGNOFF_NETLIST)
.include [file join $root spice gorq_comparator.sp]
.include [file join $root spice gorq_lfdac.sp]
.include [file join $root spice gorq_sum.sp]
.include [file join $root spice gorq_resonator_b.sp]
.include [file join $root spice gorq_core.sp]
.options klu

* SUPPLIES
vdd vdd 0 {vdd}
vss vss 0 0

* INPUT
* 50 Ohm a side at vdd/2; the input is parked in calibration
vip ips 0 dc {vdd/2}
vin ins 0 dc {vdd/2}
rip ips inp 50
rin ins inn 50

* CLOCK
* 100 ps edges through 50 Ohm, rising at 6.25 ns + k Ts
vclk cks 0 pulse(0 {vdd} 6.25n 100p 100p 6.15n 12.5n)
rclk cks clk 50

* STATIC TRIMS"
foreach {prefix code width} [list t $trim 7 f $full_scale_code 5] {
    for {set bit 0} {$bit < $width} {incr bit} {
        set level [expr {(($code >> $bit) & 1) ? $vdd : 0}]
        puts $chan "v$prefix$bit ${prefix}${bit}_s 0 dc $level\nr$prefix$bit ${prefix}${bit}_s $prefix$bit 100"
    }
}
puts $chan "
* RESET AND START
vreset reset 0 pwl(0 0 20n 0 20.1n {vdd})
vstart start 0 pwl(0 0 30n 0 30.1n {vdd} 42.5n {vdd} 42.6n 0)

* CALIBRATION LOGIC
* The bridges switch at mid-supply with 100 ps edges, and every logic output reaches its
* pin through 100 Ohm, as the benches drive the control pins.
alogicin \[clk reset start out\] \[dclk dreset dstart dout\] logic_in
.model logic_in adc_bridge(in_low=[expr {$vdd / 2}] in_high=[expr {$vdd / 2}])
alogic \[dclk dreset dstart dout\] \[dcal dvdet dquencha dquenchb dkicka dkickb
+ dqa5 dqa4 dqa3 dqa2 dqa1 dqa0 dqb5 dqb4 dqb3 dqb2 dqb1 dqb0 dbusy ddone dfail dtransistors drang\] qcal
.model qcal d_cosim simulation=\"$library\"
alogicout \[dcal dvdet dquencha dquenchb dkicka dkickb dqa5 dqa4 dqa3 dqa2 dqa1 dqa0
+ dqb5 dqb4 dqb3 dqb2 dqb1 dqb0 ddone dfail drang\]
+ \[lcal lvdet lquencha lquenchb lkicka lkickb lqa5 lqa4 lqa3 lqa2 lqa1 lqa0
+ lqb5 lqb4 lqb3 lqb2 lqb1 lqb0 done fail rang\] logic_out
.model logic_out dac_bridge(out_low=0 out_high=$vdd t_rise=100p t_fall=100p)"
foreach pin {cal vdet quencha quenchb kicka kickb qa5 qa4 qa3 qa2 qa1 qa0 qb5 qb4 qb3 qb2 qb1 qb0} {
    puts $chan "r$pin l$pin $pin 100"
}
puts $chan "
* OPERATING POINT GUESS
.nodeset v(xcore.oap)={vdd/2} v(xcore.oan)={vdd/2} v(xcore.vgap)={vdd/2} v(xcore.vgan)={vdd/2}
.nodeset v(xcore.obp)={vdd/2} v(xcore.obn)={vdd/2} v(xcore.vgbp)={vdd/2} v(xcore.vgbn)={vdd/2} v(vcm)={vdd/2}

* MODULATOR
xcore vdd vss inp inn clk cal vdet quencha quenchb kicka kickb qa5 qa4 qa3 qa2 qa1 qa0 qb5 qb4 qb3 qb2 qb1 qb0
+ t6 t5 t4 t3 t2 t1 t0 f4 f3 f2 f1 f0 out vcm gorq_core

.control
set num_threads=1
save v(out) v(kicka) v(kickb) v(done) v(fail) v(rang) v(qa5) v(qa4) v(qa3) v(qa2) v(qa1) v(qa0)
+ v(qb5) v(qb4) v(qb3) v(qb2) v(qb1) v(qb0)"
puts $chan "stop when v(done) > [expr {$vdd / 2}]
tran 1n $stop 0 250p
rusage time
let finish = length(time) - 1
let finish_time = time\[finish\]
echo \"finish_time = \$&finish_time\"
linearize
wrdata [file join $dir cosim.txt] v(out) v(kicka) v(kickb) v(done) v(fail) v(rang)
+ v(qa5) v(qa4) v(qa3) v(qa2) v(qa1) v(qa0) v(qb5) v(qb4) v(qb3) v(qb2) v(qb1) v(qb0)
.endc
.end"
close $chan

# RUN
set started [clock milliseconds]
set log [file join $dir cosim.log]
if {[catch {exec ngspice -b $deck > $log 2>@1} message]} {
    error "cosim: ngspice failed ($message), see $log"
}
report tran_wall_s [expr {([clock milliseconds] - $started) / 1000.0}]
set chan [open $log]
set text [read $chan]
close $chan
if {![regexp {finish_time = (\S+)} $text -> finish]} { error "cosim: ngspice printed no finish time, see $log" }
report finish_us [expr {$finish * 1e6}]
if {![regexp {Total analysis time \(seconds\) = (\S+)} $text -> cpu]} { error "cosim: ngspice printed no analysis time, see $log" }
report tran_cpu_s $cpu

# TRIALS
# Rows of the linearized run, one each nanosecond: time then value pairs. linearize
# carries on to the stop time given to tran, past the stop at done.
set chan [open [file join $dir cosim.txt]]
set rows {}
foreach line [split [read $chan] \n] {
    if {[llength $line] == 0} continue
    if {[llength $line] != 36} { error "cosim: unreadable line in cosim.txt: $line" }
    if {[lindex $line 0] > $finish} break
    lappend rows $line
}
close $chan
if {[llength $rows] < 100} { error "cosim: the run holds [llength $rows] rows only" }
set step [expr {[lindex $rows 1 0] - [lindex $rows 0 0]}]
proc level {row column} {
    global vdd
    expr {[lindex $row [expr {2 * $column + 1}]] > $vdd / 2 ? 1 : 0}
}
proc code {row first} {
    set value 0
    for {set k 0} {$k < 6} {incr k} { set value [expr {2 * $value + [level $row [expr {$first + $k}]]}] }
    return $value
}
proc at {time} {
    global rows step
    set index [expr {round(($time - [lindex $rows 0 0]) / $step)}]
    if {$index < 0 || $index >= [llength $rows]} { error "cosim: no sample at $time s" }
    return [lindex $rows $index]
}

# A trial's kick is a one-cycle pulse. Its toggles are counted in the last 64 cycles of
# its watch, sampling the bit at k Ts between edges, and the logic's own decision is read
# at the next trial's kick or at the end. The sweep expects a ring from the threshold up.
set table [open [file join $dir cosim_trials.txt] w]
puts $table "# resonator code toggles logic_rang sweep_rings kick_time_us"
set found {}
set previous {0 0}
foreach row $rows {
    foreach column {1 2} resonator {a b} {
        set now [level $row $column]
        if {$now && ![lindex $previous $column-1]} {
            lappend found [list $resonator [lindex $row 0] [code $row [expr {$resonator eq "a" ? 6 : 12}]]]
        }
    }
    set previous [list [level $row 1] [level $row 2]]
}
set disagreements 0
foreach entry $found {
    lassign $entry resonator kick trial_code
    set watch [expr {$trial_code == 0 ? $length(OBSERVE_0) : $length(OBSERVE)}]
    set first [expr {ceil($kick / $period) * $period}]
    set toggles 0
    set before {}
    for {set k [expr {max($watch - 64, 1)}]} {$k <= $watch} {incr k} {
        set bit [level [at [expr {min($first + $k * $period, [lindex $rows end 0])}]] 0]
        if {$before ne {} && $bit != $before} { incr toggles }
        set before $bit
    }
    set rang [level [at [expr {min($first + ($watch + 2) * $period, [lindex $rows end 0])}]] 5]
    set expected [expr {$trial_code >= ($resonator eq "a" ? $threshold_a : $threshold_b)}]
    if {$rang != $expected} { incr disagreements }
    puts $table [format "%s %d %d %d %d %.4f" $resonator $trial_code $toggles $rang $expected [expr {$kick * 1e6}]]
}
close $table
report trials_on_transistors [llength $found]
report disagreements $disagreements
if {[llength $found] != [llength $trials]} {
    error "cosim: [llength $found] kicks on transistors against [llength $trials] trials named"
}

# The run stops on done's rising edge, where the last sample may still sit below vdd/2.
set final [lindex $rows end]
if {$finish >= $stop - $period} { error "cosim: the logic was not done by [expr {$stop * 1e6}] us" }
report fail [level $final 4]
report code_a [code $final 6]
report code_b [code $final 12]
