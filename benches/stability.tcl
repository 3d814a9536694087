# Stability bench: benches/stability.sp with the open-loop comparator copied from the
# netlist under test. Prints the deck's log; exits non-zero when ngspice fails or no
# phase margin comes out.
source [file join [file dirname [info script]] .. scripts open_loop.tcl]

set folder $env(SIGNOFF_DIR)
set netlist $env(SIGNOFF_NETLIST)

set in [open $netlist]
set text [read $in]
close $in
set copy [file join $folder comparator_open_loop.spice]
set out [open $copy w]
puts -nonewline $out [open_loop::copy $text]
close $out

# the bench deck less its title line, after the corner's header and both netlists
set in [open [file join [file dirname [info script]] stability.sp]]
set body [join [lrange [split [read $in] "\n"] 1 end] "\n"]
close $in
set deck [file join $folder stability_run.sp]
set out [open $deck w]
puts $out "* Arkramp stability, $env(SIGNOFF_CORNER)"
puts $out ".include \"$env(SIGNOFF_HEADER)\""
puts $out ".include \"$netlist\""
puts $out ".include \"$copy\""
puts -nonewline $out $body
close $out

set log [file join $folder stability_run.log]
set failed [catch {exec ngspice -b $deck >& $log}]
set in [open $log]
set text [read $in]
close $in
puts $text
if {$failed} {
    puts stderr "stability: ngspice failed, see $log"
    exit 1
}
if {![regexp -line {^phase_margin_deg = \S+} $text]} {
    puts stderr "stability: no phase_margin_deg in $log"
    exit 1
}
