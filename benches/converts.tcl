# Whole modulator on transistors: trim search, full-scale trim, then 400 cycles of a
# -6 dBFS tone at fs/4, and the real-number model on the same stimulus with parameters
# from block runs at the same codes. Run by signoff as a command bench, from the project root.

set root [pwd]
source [file join $root scripts modulator.tcl]
source [file join $root scripts demod.tcl]
source [file join $root scripts params.tcl]
source [file join $root scripts model.tcl]

foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD SIGNOFF_TEMP SIGNOFF_CORNER} {
    if {![info exists env($name)]} { error "converts: $name is not set" }
}
set vdd $env(SIGNOFF_VDD)
set dir $env(SIGNOFF_DIR)
set period [expr {1.0 / $modulator::fs}]
set cycles 400
set window 256

# DECKS AND CALIBRATION
set calibration [modulator::open_bench $root converts "gorq converts bench" -6.0 $cycles]
foreach name {full_scale_code full_scale_error_db full_scale_margin trim_codes_tried code_a code_b
    threshold_a threshold_b trim} {
    modulator::report $name [dict get $calibration $name]
}

# Q AND F0 AT THE CALIBRATION CODES
# Each in calibration, as it was searched. A's Q in conversion is not read here: with the
# loop open at DC, DAC1 sits on one side, and the reading (Q of 13,000 at tt and of -9,700
# at ss on the schematic) is not the switching DAC's. The resonator bench reads the loaded
# resonator's Q in conversion without the DAC.
set resonances [modulator::resonances $vdd]
modulator::report q_a [dict get $resonances q_a]
modulator::report q_b [dict get $resonances q_b]
modulator::report f0_a_mhz [expr {[dict get $resonances f0_a] / 1e6}]
modulator::report f0_b_mhz [expr {[dict get $resonances f0_b] / 1e6}]

# With the argument "search" the bench stops here, for the mismatch runs of both searches.
if {[lindex $argv 0] eq "search"} {
    spice::stop
    modulator::report q_low [expr {min([dict get $resonances q_a], [dict get $resonances q_b])}]
    exit 0
}

# CONVERSION
set stop [expr {($cycles + 2) * $period}]
set start [expr {($cycles + 2 - $window) * $period}]
set settled [expr {$stop + 12 * $period}]
set end [expr {$stop + 20 * $period}]
modulator::convert $vdd $cycles \
    "i(vdd) v(xcore.oap) v(xcore.oan) v(xcore.obp) v(xcore.obn) v(xcore.vgap) v(xcore.vgan)"
modulator::report power_mw [expr {-1000.0 * $vdd * [spice::meas tran supply "avg i(vdd) from=$start to=$stop"]}]
spice::cmd "let vgcm_wave = (v(xcore.vgap)+v(xcore.vgan))/2"
modulator::report vg_cm_conv_v [spice::meas tran vgcm "avg vgcm_wave from=$start to=$stop"]
modulator::report vg_cm_cal_v [spice::meas tran vgcmcal "avg vgcm_wave from=$settled to=$end"]
foreach {name node} {peak_a_p oap peak_a_n oan peak_b_p obp peak_b_n obn} {
    set mean [spice::meas tran ${name}_mean "avg v(xcore.$node) from=$start to=$stop"]
    set high [spice::meas tran ${name}_high "max v(xcore.$node) from=$start to=$stop"]
    set low [spice::meas tran ${name}_low "min v(xcore.$node) from=$start to=$stop"]
    modulator::report $name [expr {max($high - $mean, $mean - $low)}]
}
lassign [modulator::read_bits $dir $vdd $cycles] bits pins
spice::stop
set bitfile [file join $dir converts.bits]
modulator::write_bits $bitfile "gorq converts bench, [clock format [clock seconds] -gmt 1]" $bits

# DEMODULATION
lassign [demod::tone [demod::read_bits $bitfile] $window] magnitude phase
set pin_tone [lindex [demod::tone $pins $window] 0]
modulator::report input_dbfs [expr {20.0 * log10($pin_tone / $modulator::full_scale)}]
modulator::report recovered_dbfs [expr {20.0 * log10($magnitude)}]
modulator::report phase_deg $phase
modulator::report amplitude_error_db [expr {20.0 * log10($magnitude * $modulator::full_scale / $pin_tone)}]

# MODEL ON THE SAME STIMULUS
# Block runs at this corner with this run's trim, codes and full-scale code, then the
# model's converts mode, whose bits are demodulated as the transistors' are.
set fixed [dict create]
foreach name {trim code_a code_b threshold_a threshold_b full_scale_code} {
    dict set fixed $name [dict get $calibration $name]
}
set params [file join $dir params.txt]
params::run $params $dir $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) $vdd $env(SIGNOFF_TEMP) \
    $env(SIGNOFF_CORNER) $fixed
set binary [model::build [file join $dir model]]
set model_bits [file join $dir model.bits]
model::run $binary $params +mode=converts +bits=$model_bits
lassign [demod::tone [demod::read_bits $model_bits] $window] model_magnitude model_phase
modulator::report model_recovered_dbfs [expr {20.0 * log10($model_magnitude)}]
modulator::report model_phase_deg $model_phase
modulator::report model_error_db [expr {20.0 * log10($model_magnitude / $magnitude)}]
