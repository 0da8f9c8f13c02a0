source scripts/model.tcl
source scripts/calcases.tcl

if {[info exists env(SIGNOFF_DIR)]} {
    set dir $env(SIGNOFF_DIR)
} else {
    set dir build/logic_bench
}
file mkdir $dir
set dir [file normalize $dir]

proc figures {text} {
    set found {}
    foreach line [split $text \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            if {![string is integer -strict $value]} { error "unreadable figure: $line" }
            dict set found $name $value
        }
    }
    return $found
}

proc need {found names what} {
    foreach name $names {
        if {![dict exists $found $name]} { error "$what printed no $name" }
    }
}

set failures 0

# RESET TEST IN ICARUS
# The testbench resets with every input unknown, idles, calibrates against resonators
# that ring from codes 30 (A) and 41 (B) up, and resets again in the middle of a search.
foreach tool {iverilog vvp} {
    if {[auto_execok $tool] eq {}} { error "missing tool: $tool" }
}
if {[catch {exec iverilog -g2012 -o $dir/reset.vvp benches/logic_reset.sv rtl/gorq_qcal.sv 2>@1} message]} {
    error "Icarus build failed: $message"
}
if {[catch {exec vvp -n $dir/reset.vvp 2>@1} output]} {
    error "reset test failed: $output"
}
set reset [figures $output]
need $reset {unknown_outputs calibration_done idle_after_reset code_a code_b} "the reset test"
if {[dict get $reset calibration_done] != 1 || [dict get $reset idle_after_reset] != 1} {
    error "the reset test did not finish its calibration or left an output asserted:\n$output"
}
set codes [list [dict get $reset code_a] [dict get $reset code_b]]
if {$codes ne {28 39}} {
    puts "FAIL  Icarus calibration: codes $codes, expected 28 39"
    incr failures
}

# CALIBRATION CASES ON THE MODEL
# Each case gives one resonator a synthetic calibration-mode Q table with its threshold
# at a chosen code (scripts/calcases.tcl), keeps the other at its typical threshold, and
# runs the search at plus and minus three sigma of comparator offset (3.5 mV sigma).
# The rule is calcases::judge: a threshold at code 0 or none in range must fail with both
# codes at 0, thresholds 1 and 2 must give code 0, and any other threshold a code within
# one of the threshold less two.
set base tests/cases/params_tt.txt
set offsets {0.0105 -0.0105}
set typical {a 43 b 41}
set thresholds {0 1 2 31 62 63 never}

set binary [model::build $dir/model]
file mkdir $dir/cases
set cases 0
foreach side {a b} {
    foreach threshold $thresholds {
        set case_thresholds [dict replace $typical $side $threshold]
        set path $dir/cases/${side}_$threshold.txt
        calcases::write $base $path $case_thresholds
        foreach offset $offsets {
            set result [model::run $binary $path +mode=cal +offset_v=$offset]
            need $result {code_a code_b fail} "the model's calibration"
            set got [list [dict get $result code_a] [dict get $result code_b] [dict get $result fail]]
            if {[calcases::judge $case_thresholds {*}$got]} {
                set verdict pass
            } else {
                set verdict FAIL
                incr failures
            }
            incr cases
            puts [format "%-4s  threshold %s %-5s  offset %+5.1f mV  code_a %2d  code_b %2d  fail %d" \
                $verdict $side $threshold [expr {$offset * 1e3}] {*}$got]
        }
    }
}

puts "cases = $cases"
puts "unknown_outputs = [dict get $reset unknown_outputs]"
puts "failures = $failures"
