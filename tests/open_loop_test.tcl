# Tests of the stability bench's open-loop copy
source [file join [file dirname [info script]] .. scripts open_loop.tcl]
source [file join [file dirname [info script]] check.tcl]

proc case {name} {
    global cases
    set in [open [file join $cases $name]]
    set text [read $in]
    close $in
    return $text
}

# known answer: only xmtia's gate moves, the other subcircuit is left out
set copy [split [string trim [open_loop::copy [case open_loop_comparator.spice]]] "\n"]
check "header" {[lindex $copy 0] eq ".subckt comparator_open_loop inp inn out outb en ibias sum gate vdd vss"}
check "broken gate" {[lindex $copy 3] eq "X2 tia gate vdd vdd sg13_lv_pmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.13u"}
check "feedback kept on sum" {[lindex $copy 2] eq "X1 tia vdd sum vss sg13_lv_nmos  w=0.15u l=6u"}
check "decide kept on tia" {[lindex $copy 5] eq "X4 decide tia vdd vdd sg13_lv_pmos w=1u l=0.13u"}
check "wiring kept" {[lindex $copy 6] eq "Cw0 sum tia 1.5e-16"}
check "one gate" {[llength [lsearch -all [lrange $copy 1 end] "* gate *"]] == 1}
check "length" {[llength $copy] == 8 && [lindex $copy end] eq ".ends comparator_open_loop"}

# missing or garbled input must fail
fails "no comparator" {open_loop::copy [case integrator_caps.spice]}
fails "no loop to break" {open_loop::copy [case open_loop_no_break.spice]}
fails "no .ends" {open_loop::copy [case open_loop_unended.spice]}
fails "other ports" {open_loop::copy [case open_loop_other_ports.spice]}
fails "defined twice" {open_loop::copy "[case open_loop_comparator.spice][case open_loop_comparator.spice]"}
fails "net named gate" {open_loop::copy [string map {"X3 sum mirror" "X3 gate mirror"} [case open_loop_comparator.spice]]}

# the bench itself stops on a netlist that is not there
set env(SIGNOFF_DIR) [file join [file dirname [info script]] cases]
set env(SIGNOFF_NETLIST) [file join $cases no_such.spice]
fails "missing netlist" {exec tclsh [file join [file dirname [info script]] .. benches stability.tcl]}

puts "failures = $failures"
exit [expr {$failures > 0}]
