# One interactive ngspice session, driven line by line from Tcl.
namespace eval spice {
    variable chan {}
    variable count 0
}

# START AND STOP

proc spice::start {deck} {
    variable chan
    set chan [open [list |ngspice -p $deck 2>@1] r+]
    fconfigure $chan -buffering line
    set lines [spice::cmd "set num_threads=1"]
    foreach line $lines {
        if {[regexp -nocase {error|could not find|unknown subckt} $line]} {
            error "ngspice could not load $deck: $line"
        }
    }
    return $lines
}

proc spice::stop {} {
    variable chan
    if {$chan eq {}} return
    catch {puts $chan quit}
    catch {close $chan}
    set chan {}
}

# COMMANDS
# Each command is followed by an echo of a marker, so the reply is read up to it.

proc spice::cmd {command} {
    variable chan
    variable count
    if {$chan eq {}} { error "no ngspice session" }
    incr count
    set marker "@@end$count"
    puts $chan $command
    puts $chan "echo $marker"
    set lines {}
    while {1} {
        if {[gets $chan line] < 0} {
            error "ngspice ended during '$command': [join [lrange $lines end-5 end] { | }]"
        }
        if {$line eq $marker} break
        if {[string match "ngspice * -> *" $line]} continue
        lappend lines $line
    }
    foreach line $lines {
        if {[regexp {^(Error|.*simulation interrupted|.*Timestep too small)} $line]} {
            error "ngspice failed on '$command': $line"
        }
    }
    return $lines
}

# A measurement by name, or an error when ngspice could not make it.
proc spice::meas {analysis name spec} {
    set lines [spice::cmd "meas $analysis $name $spec"]
    foreach line $lines {
        if {[regexp "^$name\\s+=\\s+(\\S+)" $line -> value]} {
            return $value
        }
    }
    error "measure $name failed: [join $lines { | }]"
}

# The value of a scalar expression.
proc spice::value {expression} {
    set lines [spice::cmd "print $expression"]
    foreach line $lines {
        if {[regexp {=\s+(\S+)\s*$} $line -> value]} {
            return $value
        }
    }
    error "could not read '$expression': [join $lines { | }]"
}
