# Figure parsing and integrator 1 transfer-error arithmetic

namespace eval figures {}

# name = number lines of a run log, as a dict; any other line is ignored
proc figures::read_log {path} {
    if {![file readable $path]} {
        error "no run log at $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    set result [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$} $line -> name value]} {
            if {![string is double -strict $value]} {
                error "figure $name is not a number: $value"
            }
            dict set result $name $value
        }
    }
    return $result
}

proc figures::require {figures name} {
    if {![dict exists $figures $name]} {
        error "figure $name is missing"
    }
    return [dict get $figures $name]
}

# Capacitance of one cap_cmim, as the kit's model gives it (w and l in um)
proc figures::cmim_farad {w l} {
    return [expr {1.5e-15 * $w * $l + 40e-18 * 2.0 * ($w + $l)}]
}

proc figures::to_um {value} {
    if {![regexp {^([0-9.eE+-]+)(u?)$} $value -> number unit]} {
        error "size not understood: $value"
    }
    if {![string is double -strict $number]} {
        error "size not understood: $value"
    }
    if {$unit eq "u"} {
        return $number
    }
    return [expr {$number * 1e6}]
}

# Sum of the cap_cmim instances in subckt from top (the top plate) to bottom. Instances are
# chosen by their nets, not their names, because an extracted netlist renames its devices.
proc figures::capacitance {netlist subckt top bottom} {
    if {![file readable $netlist]} {
        error "no netlist at $netlist"
    }
    set handle [open $netlist r]
    set lines [split [read $handle] \n]
    close $handle
    set inside 0
    set found 0
    set total 0.0
    foreach line $lines {
        set line [string tolower [string trim $line]]
        if {[regexp {^\.subckt\s+(\S+)} $line -> name]} {
            set inside [expr {$name eq $subckt}]
            if {$inside} { set found 1 }
            continue
        }
        if {[string match .ends* $line]} {
            set inside 0
            continue
        }
        if {!$inside || ![regexp {^x\S*\s+(\S+)\s+(\S+)\s+cap_cmim(\s.*)?$} $line -> plus minus rest]} {
            continue
        }
        if {$plus ne $top || $minus ne $bottom} {
            continue
        }
        if {![regexp {\sw=(\S+)} $rest -> w] || ![regexp {\sl=(\S+)} $rest -> l]} {
            error "capacitor line not understood: $line"
        }
        set total [expr {$total + [cmim_farad [to_um $w] [to_um $l]]}]
    }
    if {!$found} {
        error "subcircuit $subckt not in $netlist"
    }
    if {$total <= 0.0} {
        error "no capacitor from $top to $bottom in $subckt"
    }
    return $total
}

# Errors of each transfer against ratio * (u - v vref), with their mean removed.
# Returns offset and worst, both in volts.
proc figures::transfer_error {outputs inputs bits vref ratio} {
    set count [llength $outputs]
    if {$count == 0 || [llength $inputs] != $count || [llength $bits] != $count} {
        error "transfer lists differ in length or are empty"
    }
    set errors {}
    foreach x $outputs u $inputs v $bits {
        if {$v != 1 && $v != -1} {
            error "decision must be 1 or -1, got $v"
        }
        lappend errors [expr {$x - $ratio * ($u - $v * $vref)}]
    }
    set sum 0.0
    foreach e $errors { set sum [expr {$sum + $e}] }
    set offset [expr {$sum / $count}]
    set worst 0.0
    foreach e $errors {
        set deviation [expr {abs($e - $offset)}]
        if {$deviation > $worst} { set worst $deviation }
    }
    return [list $offset $worst $errors]
}
