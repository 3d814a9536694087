# Runs the controller's Icarus benches and prints their figures. A bench that finds failures
# still exits 0 here, because the figures are the result; a bench that prints no figure fails.
source [file join [file dirname [info script]] figures.tcl]

set runs {
    build/phase_controller_tb.vvp       build/logic_tb.log       failures
    build/phase_controller_reset_tb.vvp build/logic_reset_tb.log unknown_outputs
}
foreach {bench log figure} $runs {
    catch {exec vvp -n $bench > $log 2>@1}
    puts "$figure = [figures::require [figures::read_log $log] $figure]"
}
