# Whole modulator on transistors: trim search, full-scale trim, then 400 cycles of a
# -6 dBFS tone at fs/4, and the real-number model on the same stimulus with parameters
# from block runs at the same codes. Run by signoff as a command bench, from the project root.

set root [pwd]
source [file join $root scripts spice.tcl]
source [file join $root scripts trim.tcl]
source [file join $root scripts demod.tcl]
source [file join $root scripts fullscale.tcl]
source [file join $root scripts params.tcl]
source [file join $root scripts model.tcl]

foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD SIGNOFF_TEMP SIGNOFF_CORNER} {
    if {![info exists env($name)]} { error "converts: $name is not set" }
}
set vdd $env(SIGNOFF_VDD)
set dir $env(SIGNOFF_DIR)

# STIMULUS
set fs 80e6
set period [expr {1.0 / $fs}]
set cycles 400
set window 256
set full_scale 0.5                      ;# V peak, differential
set level_dbfs -6.0
set tone [expr {$full_scale * pow(10.0, $level_dbfs / 20.0) / 2.0}]
set tone_phase 35.0

# DECK
set deck [file join $dir converts.sp]
set chan [open $deck w]
puts $chan "gorq converts bench"
puts $chan ".include $env(SIGNOFF_HEADER)"
puts $chan ".include $env(SIGNOFF_NETLIST)"

# The configuration hands the bench both resonators as drawn and extracted.
set source [open $env(SIGNOFF_NETLIST)]
set netlist [read $source]
close $source
if {![regexp -nocase {\.subckt\s+gorq_resonator\s} $netlist]} {
    error "converts: the configuration lists no gorq_resonator among the bench's cells"
}
foreach level {gorq_comparator gorq_core} {
    puts $chan ".include [file join $root spice $level.sp]"
}
puts $chan "
* SOLVER
* KLU factors the two extracted resonators' matrix in two thirds of Sparse's time
* (no .noise is run here).
.options klu

* SUPPLIES
vdd vdd 0 {vdd}
vss vss 0 0

* INPUT
* 50 Ohm per side at vdd/2, phase-locked to the clock
vip ips 0 dc {vdd/2} sin({vdd/2} $tone 20e6 0 0 $tone_phase)
vin ins 0 dc {vdd/2} sin({vdd/2} $tone 20e6 0 0 [expr {$tone_phase + 180.0}])
rip ips inp 50
rin ins inn 50

* CLOCK
* 100 ps edges through 50 Ohm, rising at 6.25 ns + k Ts
vclk cks 0 pulse(0 {vdd} 6.25n 100p 100p 6.15n 12.5n)
rclk cks clk 50
"
set controls {}
foreach bit {5 4 3 2 1 0} { lappend controls qa$bit qb$bit }
foreach bit {6 5 4 3 2 1 0} { lappend controls t$bit }
foreach bit {4 3 2 1 0} { lappend controls f$bit }
lappend controls vdet quencha quenchb kicka kickb
puts $chan "* CONTROL PINS"
foreach pin $controls {
    puts $chan "v$pin ${pin}_s 0 dc 0"
    puts $chan "r$pin ${pin}_s $pin 100"
}
puts $chan "
* CALIBRATION MODE
* The searches run in calibration (dc value), as the calibration logic sees each
* resonator. In the transient cal rises after the last conversion cycle, to read
* the virtual grounds in calibration.
vcal cal_s 0 dc {vdd} pwl(0 0 [expr {($cycles + 2) * $period}] 0 [expr {($cycles + 2) * $period + 1e-10}] {vdd})
rcal cal_s cal 100

* AC INJECTION
* A differential current into each resonator's virtual grounds; the search turns
* on one pair at a time.
iinjap 0 xcore.vgap dc 0 ac 1u
iinjan 0 xcore.vgan dc 0 ac 1u 180
iinjbp 0 xcore.vgbp dc 0 ac 1u
iinjbn 0 xcore.vgbn dc 0 ac 1u 180

* OPERATING POINT GUESS
* Parked, resonator A also has a state with every output low, and from a cold start the
* extracted netlist needed true gmin stepping, 20 s an operating point, to leave it.
.nodeset v(xcore.oap)={vdd/2} v(xcore.oan)={vdd/2} v(xcore.vgap)={vdd/2} v(xcore.vgan)={vdd/2}
.nodeset v(xcore.obp)={vdd/2} v(xcore.obn)={vdd/2} v(xcore.vgbp)={vdd/2} v(xcore.vgbn)={vdd/2} v(vcm)={vdd/2}

* MODULATOR
xcore vdd vss inp inn clk cal vdet quencha quenchb kicka kickb qa5 qa4 qa3 qa2 qa1 qa0 qb5 qb4 qb3 qb2 qb1 qb0
+ t6 t5 t4 t3 t2 t1 t0 f4 f3 f2 f1 f0 out vcm gorq_core
"
puts $chan ".end"
close $chan

# FULL-SCALE REPLICA DECK
set replica [file join $dir converts_fs.sp]
fullscale::write_deck $replica $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) $root

trim::configure -vdd $vdd

proc report {name value} {
    puts [format "%s = %.6g" $name $value]
    flush stdout
}

# FULL-SCALE TRIM
lassign [fullscale::search $replica $vdd] full_scale_code full_scale_error_db full_scale_margin
report full_scale_code $full_scale_code
report full_scale_error_db $full_scale_error_db
report full_scale_margin $full_scale_margin

# SEARCHES
spice::start $deck
trim::set_bits vf $full_scale_code 5

set transfer(a) "v(xcore.oap,xcore.oan)"
set transfer(b) "v(xcore.obp,xcore.obn)"
set prefix(a) vqa
set prefix(b) vqb

proc inject {which} {
    foreach source {ap an bp bn} {
        set magnitude [expr {[string index $source 0] eq $which ? 1e-6 : 0.0}]
        spice::cmd "alter iinj$source acmag = $magnitude"
    }
}

# MODES
# Calibration as the chip runs it: A's input parked, B quenched while A is searched,
# and A quenched, at its result, while B is searched. Left to ring, A is a second
# high-Q pair near 20 MHz coupled to B through the sum network, and B's pole fit
# fails. The trim is a static pin set from a sweep in
# conversion, where A is fitted with B at code 0, because two coupled pairs at one
# frequency defeat the single-pole fit.
proc calibration_mode {which} {
    global vdd
    spice::cmd "alter vcal dc = $vdd"
    spice::cmd "alter vquenchb dc = [expr {$which eq "a" ? $vdd : 0}]"
    spice::cmd "alter vquencha dc = [expr {$which eq "b" ? $vdd : 0}]"
    inject $which
}

proc conversion_mode {} {
    spice::cmd "alter vcal dc = 0"
    spice::cmd "alter vquenchb dc = 0"
    spice::cmd "alter vquencha dc = 0"
    inject a
}

# Trim at an estimated code, then search A and B in turn, set both two below,
# re-trim, and repeat until the trim holds.
set estimate 30
trim::set_bits vqa $estimate 6
trim::set_bits vqb 0 6
conversion_mode
set trim_code [lindex [trim::retrim $transfer(a) 73] 0]
set guess [dict create a $estimate b $estimate]
set converged 0
for {set iteration 1} {$iteration <= 6} {incr iteration} {
    foreach which {a b} {
        calibration_mode $which
        set threshold($which) [trim::threshold $prefix($which) $transfer($which) [dict get $guess $which]]
        set chosen($which) [expr {max($threshold($which) - 2, 0)}]
        trim::set_bits $prefix($which) [expr {min($chosen($which), 63)}] 6
        dict set guess $which $threshold($which)
    }
    conversion_mode
    trim::set_bits vqb 0 6
    set previous $trim_code
    set trim_code [lindex [trim::retrim $transfer(a) $trim_code] 0]
    trim::set_bits vqb $chosen(b) 6
    if {abs($trim_code - $previous) <= 1} {
        set converged 1
        break
    }
}
set code_a $chosen(a)
set code_b $chosen(b)
set threshold_a $threshold(a)
set threshold_b $threshold(b)
report trim_iterations [expr {min($iteration, 6)}]
if {!$converged} {
    error "converts: the trim search did not settle within its iteration count"
}
report code_a $code_a
report code_b $code_b
report threshold_a $threshold_a
report threshold_b $threshold_b
report trim $trim_code

# Q AND F0 AT THE CALIBRATION CODES
# Each in calibration, as it was searched. A's Q in conversion is not read here: with the
# loop open at DC, DAC1 sits on one side, and the reading (Q of 13,000 at tt and of -9,700
# at ss on the schematic) is not the switching DAC's. The resonator bench reads the loaded
# resonator's Q in conversion without the DAC.
calibration_mode a
lassign [trim::resonance $transfer(a)] q_a f0_a
calibration_mode b
lassign [trim::resonance $transfer(b)] q_b f0_b
report q_a $q_a
report q_b $q_b
report f0_a_mhz [expr {$f0_a / 1e6}]
report f0_b_mhz [expr {$f0_b / 1e6}]
conversion_mode

# With the argument "search" the bench stops here, for the mismatch runs of both searches.
if {[lindex $argv 0] eq "search"} {
    spice::stop
    report q_low [expr {min($q_a, $q_b)}]
    exit 0
}

# CONVERSION
set stop [expr {($cycles + 2) * $period}]
set start [expr {($cycles + 2 - $window) * $period}]
set settled [expr {$stop + 12 * $period}]
set end [expr {$stop + 20 * $period}]
spice::cmd "save v(out) v(inp) v(inn) i(vdd) v(xcore.oap) v(xcore.oan) v(xcore.obp) v(xcore.obn) v(xcore.vgap) v(xcore.vgan)"
set cpu_before [clock milliseconds]
# The step is bounded at 250 ps, 50 points a resonator period; the comparator's edges
# are resolved by the truncation-error control.
spice::cmd "tran [expr {$period / 4}] $end 0 250p"
report tran_wall_s [expr {([clock milliseconds] - $cpu_before) / 1000.0}]

report power_mw [expr {-1000.0 * $vdd * [spice::meas tran supply "avg i(vdd) from=$start to=$stop"]}]
spice::cmd "let vgcm_wave = (v(xcore.vgap)+v(xcore.vgan))/2"
report vg_cm_conv_v [spice::meas tran vgcm "avg vgcm_wave from=$start to=$stop"]
report vg_cm_cal_v [spice::meas tran vgcmcal "avg vgcm_wave from=$settled to=$end"]
foreach {name node} {peak_a_p oap peak_a_n oan peak_b_p obp peak_b_n obn} {
    set mean [spice::meas tran ${name}_mean "avg v(xcore.$node) from=$start to=$stop"]
    set high [spice::meas tran ${name}_high "max v(xcore.$node) from=$start to=$stop"]
    set low [spice::meas tran ${name}_low "min v(xcore.$node) from=$start to=$stop"]
    report $name [expr {max($high - $mean, $mean - $low)}]
}

# BITS AND INPUT SAMPLES
# Decision k is taken at the clock edge near 6.25 ns + k Ts and held at the
# flop's output from the next edge, so it is read at (k + 2) Ts.
spice::cmd "linearize v(out) v(inp) v(inn)"
set table [file join $dir converts.txt]
spice::cmd "wrdata $table v(out) v(inp) v(inn)"
spice::stop

set chan [open $table]
set rows {}
foreach line [split [read $chan] \n] {
    if {[llength $line] == 0} continue
    if {[llength $line] != 6} { error "converts: unreadable line in $table: $line" }
    lappend rows $line
}
close $chan
set step [expr {$period / 4}]
proc sample {rows time step column} {
    set index [expr {round($time / $step)}]
    if {$index >= [llength $rows]} { error "converts: no sample at $time s" }
    return [lindex $rows $index $column]
}
set bits {}
set pins {}
for {set k 0} {$k < $cycles} {incr k} {
    set level [sample $rows [expr {($k + 2) * $period}] $step 1]
    lappend bits [expr {$level > $vdd / 2.0 ? 1 : 0}]
    set edge [expr {6.25e-9 + $k * $period}]
    lappend pins [expr {[sample $rows $edge $step 3] - [sample $rows $edge $step 5]}]
}
set bitfile [file join $dir converts.bits]
set chan [open $bitfile w]
puts $chan "# gorq converts bench, [clock format [clock seconds] -gmt 1]"
puts $chan "# bits $cycles"
foreach bit $bits { puts $chan $bit }
close $chan

# DEMODULATION
lassign [demod::tone [demod::read_bits $bitfile] $window] magnitude phase
set pin_tone [lindex [demod::tone $pins $window] 0]
report input_dbfs [expr {20.0 * log10($pin_tone / $full_scale)}]
report recovered_dbfs [expr {20.0 * log10($magnitude)}]
report phase_deg $phase
report amplitude_error_db [expr {20.0 * log10($magnitude * $full_scale / $pin_tone)}]

# MODEL ON THE SAME STIMULUS
# Block runs at this corner with this run's trim, codes and full-scale code, then the
# model's converts mode, whose bits are demodulated as the transistors' are.
set fixed [dict create trim $trim_code code_a $code_a code_b $code_b threshold_a $threshold_a \
    threshold_b $threshold_b full_scale_code $full_scale_code]
set params [file join $dir params.txt]
params::run $params $dir $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) $vdd $env(SIGNOFF_TEMP) \
    $env(SIGNOFF_CORNER) $fixed
set binary [model::build [file join $dir model]]
set model_bits [file join $dir model.bits]
model::run $binary $params +mode=converts +bits=$model_bits
lassign [demod::tone [demod::read_bits $model_bits] $window] model_magnitude model_phase
report model_recovered_dbfs [expr {20.0 * log10($model_magnitude)}]
report model_phase_deg $model_phase
report model_error_db [expr {20.0 * log10($model_magnitude / $magnitude)}]
