# Tests of the figure parsing and transfer-error arithmetic
source [file join [file dirname [info script]] .. scripts figures.tcl]
source [file join [file dirname [info script]] check.tcl]

proc near {a b {tolerance 1e-12}} {
    return [expr {abs($a - $b) <= $tolerance}]
}

# known answer: ratio 1/3, a 1 mV offset and deviations of +0.5, -0.5, +2 and -1 mV
set ratio [expr {1.0 / 3.0}]
set inputs {0.25 0.0 -0.25 0.5}
set bits {-1 1 1 -1}
set deviations {0.5e-3 -0.5e-3 2e-3 -1e-3}
set outputs {}
foreach u $inputs v $bits d $deviations {
    lappend outputs [expr {$ratio * ($u - $v * 0.5) + 1e-3 + $d}]
}
lassign [figures::transfer_error $outputs $inputs $bits 0.5 $ratio] offset worst
check "offset of a known set is 1.25 mV" {[near $offset 1.25e-3]}
check "worst of a known set is 1.75 mV" {[near $worst 1.75e-3]}

# a doubled ratio or a swapped decision is far outside a 3 mV row
lassign [figures::transfer_error $outputs $inputs $bits 0.5 [expr {2 * $ratio}]] offset worst
check "doubled ratio shows" {$worst > 0.05}
lassign [figures::transfer_error $outputs $inputs [lmap v $bits {expr {-$v}}] 0.5 $ratio] offset worst
check "swapped decisions show" {$worst > 0.05}

# worst is the larger deviation whichever comes first
set pair_inputs {0.0 0.0}
set pair_bits {1 -1}
set small [expr {$ratio * (0.0 - 0.5) + 1e-3}]
set large [expr {$ratio * (0.0 + 0.5) - 3e-3}]
lassign [figures::transfer_error [list $small $large] $pair_inputs $pair_bits 0.5 $ratio] offset1 worst1
lassign [figures::transfer_error [list $large $small] [lreverse $pair_inputs] [lreverse $pair_bits] 0.5 $ratio] offset2 worst2
check "worst of unequal pair, first order" {[near $worst1 2e-3]}
check "worst of unequal pair, second order" {[near $worst2 2e-3]}
check "offset of unequal pair" {[near $offset1 -1e-3] && [near $offset2 -1e-3]}

# capacitor ratio from a netlist, ignoring another subcircuit's instances
set netlist [file join $cases integrator_caps.spice]
set measured [expr {[figures::capacitance $netlist integrator1 a b] / [figures::capacitance $netlist integrator1 b c]}]
check "unit arrays give exactly 1/3" {[near $measured $ratio]}
set extracted [file join $cases integrator_caps_extracted.spice]
set measured [expr {[figures::capacitance $extracted integrator1 rp lp] / [figures::capacitance $extracted integrator1 sump outp]}]
check "extracted names, sizes in either order, plates the wrong way round left out" {[near $measured $ratio]}
check "150 fF unit" {[near [figures::cmim_farad 10 10] 151.6e-15 1e-18]}

# a run log
set log [figures::read_log [file join $cases transfer_run.log]]
check "log figures read" {[figures::require $log transfers] == 2 && [near [figures::require $log x_1] -0.0823]}

# missing or garbled input must fail
fails "garbled figure" {figures::read_log [file join $cases garbled_run.log]}
fails "missing figure" {figures::require $log x_2}
fails "missing log" {figures::read_log [file join $cases no_such.log]}
fails "missing subcircuit" {figures::capacitance $netlist integrator2 a b}
fails "missing capacitors" {figures::capacitance $netlist integrator1 a c}
fails "garbled capacitor" {figures::capacitance [file join $cases garbled_capacitor.spice] integrator1 a b}
fails "bad decision" {figures::transfer_error {0.1} {0.1} {0} 0.5 $ratio}
fails "unequal lists" {figures::transfer_error {0.1 0.2} {0.1} {1} 0.5 $ratio}

puts "failures = $failures"
exit [expr {$failures > 0}]
