# Integrator 1 transfer error from the transfer deck's log and the simulated netlist
source [file join [file dirname [info script]] .. scripts figures.tcl]

set folder [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : [lindex $argv 0]}]
set log [figures::read_log [file join $folder run.log]]
set netlist [file join $folder cells.spice]

set ratio [expr {[figures::capacitance $netlist integrator1 rp lp] / [figures::capacitance $netlist integrator1 sump outp]}]
set count [figures::require $log transfers]
set outputs {}
set inputs {}
set bits {}
set coarse 0
set fine 0
for {set k 0} {$k < $count} {incr k} {
    lappend outputs [figures::require $log x_$k]
    lappend inputs [figures::require $log u_$k]
    lappend bits [figures::require $log v_$k]
    incr coarse [expr {int([figures::require $log coarse_open_$k])}]
    incr fine [expr {int([figures::require $log fine_open_$k])}]
}
lassign [figures::transfer_error $outputs $inputs $bits [figures::require $log vref] $ratio] offset worst errors

puts [format "cs1_over_cf1 = %.6f" $ratio]
for {set k 0} {$k < $count} {incr k} {
    puts [format "step_%d_error_mv = %.4f" $k [expr {1e3 * ([lindex $errors $k] - $offset)}]]
}
puts [format "offset_mv = %.4f" [expr {1e3 * $offset}]]
puts [format "error_mv = %.4f" [expr {1e3 * $worst}]]
puts "coarse_timeouts = $coarse"
puts "fine_timeouts = $fine"
