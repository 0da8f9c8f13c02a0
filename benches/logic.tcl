source scripts/model.tcl

set root [pwd]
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
# Each case replaces the calibration-mode Q-per-code table of one resonator with a
# straight line of 1/Q whose zero lies half a code below the threshold, the lowest code
# with a right-half-plane pair (step 1/440, as the Q bank's). The other resonator keeps
# its threshold at its typical code. Every case runs at plus and minus three sigma of
# comparator offset (3.5 mV sigma).
#
# Expected: fail for a threshold at 0 or none in range, both codes 0 and fail low for
# thresholds 1 and 2, and otherwise the code within one of the threshold less two. A
# failed search leaves both codes at 0; a passed one also holds the other resonator's
# code within one of its threshold less two.
set base tests/cases/params_tt.txt
set step [expr {1.0 / 440.0}]
set offsets {0.0105 -0.0105}
set typical {a 43 b 41}
set thresholds {0 1 2 31 62 63 never}

proc read_params {path} {
    if {![file readable $path]} { error "cannot read $path" }
    set chan [open $path]
    set lines [split [read $chan] \n]
    close $chan
    return $lines
}

# Threshold "never" puts the zero 7.5 codes past the top, a Q of about 60 at code 63.
proc table {key threshold f0s step} {
    set zero [expr {$threshold eq "never" ? 70.5 : $threshold - 0.5}]
    set rows {}
    for {set code 0} {$code < 64} {incr code} {
        set inverse [expr {($zero - $code) * $step}]
        lappend rows [format "%s %d %.6g %s" $key $code [expr {1.0 / $inverse}] [lindex $f0s $code]]
    }
    return $rows
}

proc expected_code {threshold} {
    return [expr {max($threshold - 2, 0)}]
}

proc write_case {path lines thresholds step} {
    set kept {}
    set f0s {a {} b {}}
    foreach line $lines {
        if {[regexp {^\s*res_cal_([ab])\s+(\d+)\s+\S+\s+(\S+)} $line -> side code f0]} {
            dict lappend f0s $side $f0
            continue
        }
        if {[regexp {^\s*(threshold|code)_[ab]\s} $line]} continue
        lappend kept $line
    }
    foreach side {a b} {
        if {[llength [dict get $f0s $side]] != 64} {
            error "the base parameters hold [llength [dict get $f0s $side]] res_cal_$side rows, not 64"
        }
        set threshold [dict get $thresholds $side]
        set reached [expr {$threshold eq "never" ? 63 : $threshold}]
        lappend kept "threshold_$side $reached" "code_$side [expected_code $reached]"
        lappend kept {*}[table res_cal_$side $threshold [dict get $f0s $side] $step]
    }
    set chan [open $path w]
    puts $chan [join $kept \n]
    close $chan
}

proc judge {thresholds result} {
    lassign $result code_a code_b fail
    if {"never" in [dict values $thresholds] || 0 in [dict values $thresholds]} {
        return [expr {$fail == 1 && $code_a == 0 && $code_b == 0}]
    }
    if {$fail != 0} { return 0 }
    foreach side {a b} code [list $code_a $code_b] {
        set threshold [dict get $thresholds $side]
        if {$threshold <= 2} {
            if {$code != 0} { return 0 }
        } elseif {abs($code - [expected_code $threshold]) > 1} {
            return 0
        }
    }
    return 1
}

set lines [read_params $base]
set binary [model::build $dir/model]
file mkdir $dir/cases
set cases 0
foreach side {a b} {
    foreach threshold $thresholds {
        set case_thresholds [dict replace $typical $side $threshold]
        set path $dir/cases/${side}_$threshold.txt
        write_case $path $lines $case_thresholds $step
        foreach offset $offsets {
            set result [model::run $binary $path +mode=cal +offset_v=$offset]
            need $result {code_a code_b fail} "the model's calibration"
            set got [list [dict get $result code_a] [dict get $result code_b] [dict get $result fail]]
            set verdict [expr {[judge $case_thresholds $got] ? "pass" : "FAIL"}]
            if {$verdict eq "FAIL"} { incr failures }
            incr cases
            puts [format "%-4s  threshold %s %-5s  offset %+5.1f mV  code_a %2d  code_b %2d  fail %d" \
                $verdict $side $threshold [expr {$offset * 1e3}] {*}$got]
        }
    }
}

puts "cases = $cases"
puts "unknown_outputs = [dict get $reset unknown_outputs]"
puts "failures = $failures"
