# The comparator's transimpedance loop broken at xmtia's gate, copied from the netlist that
# the bench simulates (schematic or extracted), so the copy has the same devices and wiring.
namespace eval open_loop {}

# comparator_open_loop: zero_crossing_comparator with two more ports, sum (the loop's
# driving side) and gate (xmtia's gate, the loaded side). Every PMOS whose drain is tia and
# whose gate is sum is moved to gate; the designed cell has one.
proc open_loop::copy {text} {
    set ports {inp inn out outb en ibias vdd vss}
    set copy {}
    set inside 0
    set found 0
    set ended 0
    set broken 0
    foreach line [split [regsub -all {\n\+} $text { }] "\n"] {
        set words [regexp -all -inline {\S+} [string tolower $line]]
        set first [lindex $words 0]
        if {!$inside} {
            if {$first eq ".subckt" && [lindex $words 1] eq "zero_crossing_comparator"} {
                if {[lrange $words 2 end] ne $ports} {
                    error "zero_crossing_comparator has ports [lrange $words 2 end], not $ports"
                }
                incr found
                set inside 1
                lappend copy ".subckt comparator_open_loop inp inn out outb en ibias sum gate vdd vss"
            }
            continue
        }
        if {$first eq ".subckt"} {
            error "zero_crossing_comparator holds a subcircuit definition"
        }
        if {$first eq ".ends"} {
            lappend copy ".ends comparator_open_loop"
            set inside 0
            incr ended
            continue
        }
        if {"gate" in $words} {
            error "zero_crossing_comparator already has a net named gate"
        }
        if {[lrange $words 1 2] eq {tia sum} && [lsearch -glob $words *pmos*] == 5} {
            set line [join [lreplace [regexp -all -inline {\S+} $line] 2 2 gate]]
            incr broken
        }
        lappend copy $line
    }
    if {$found != 1} {
        error "the netlist defines zero_crossing_comparator $found times"
    }
    if {$ended != 1} {
        error "zero_crossing_comparator has no .ends"
    }
    if {$broken == 0} {
        error "zero_crossing_comparator has no PMOS from sum to tia"
    }
    return "[join $copy \n]\n"
}
