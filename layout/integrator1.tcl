# Integrator 1 of Arkramp: the capacitor array over its comparator, ramp control and source

set assembly integrator1
set here [file dirname [file normalize [info script]]]
foreach part {integrator1_array zero_crossing_comparator ramp_control steered_source
        common_mode_feedback} {
    source [file join $here $part.tcl]
}

set cell integrator1
foreach stale [glob -nocomplain $cell.mag $cell.gds] {
    file delete $stale
}
load $cell

# the blocks' scripts leave their own procedures of these names behind
source [file join $here draw.tcl]

proc m3h {y x1 x2} {rect metal3 $x1 [- $y 0.1] $x2 [+ $y 0.1]}

# A Metal2 riser at x from y1 to y2 and a Metal3 run at y2 from x over to x2
proc corner {x y1 y2 x2} {
    if {$y1 < $y2} {m2v $x $y1 [+ $y2 0.145]} else {m2v $x [- $y2 0.145] $y1}
    via2 $x $y2
    m3h $y2 $x $x2
}

# Blocks
# Each is placed by the lower left corner of its turned outline. Pins are given in the
# block's own frame and turned with it: FN mirrors left and right, S turns by 180 degrees.
# The comparator is turned so that its inputs face east at the array's axis and its outputs
# face the ramp control at the height of its strips. The cell reaches 3.5 um west of the
# array for the vss strap and the columns that the two feedback cells share.
set west 3.5
set array_y 71.6
set block(xarray) [list integrator1_array N $west $array_y 161.0 125.9]
set block(xcmp) [list zero_crossing_comparator S [+ $west 70.3] 0 29.7 50.95]
set block(xrc) [list ramp_control FN [+ $west 10.0] 0 57.99 5.89]
set block(xss) [list steered_source FN [+ $west 34.5] 11.0 21.8 22.0]
set block(xcmfn) [list common_mode_feedback N [+ $west 0.5] 25.5 30.1 15.6]
set block(xcmfp) [list common_mode_feedback N [+ $west 0.5] 42.5 30.1 15.6]

array set magic_orient {N 0 FN h S 180}
foreach name {xarray xcmp xrc xss xcmfn xcmfp} {
    lassign $block($name) def orient x y
    box 0 0 0 0
    getcell $def $magic_orient($orient)
    identify $name
    select cell $name
    move to [snap $x]um [snap $y]um
    select clear
}

proc at {name x y} {
    lassign $::block($name) def orient x0 y0 width height
    switch $orient {
        N {return [list [+ $x0 $x] [+ $y0 $y]]}
        FN {return [list [expr {$x0 + $width - $x}] [+ $y0 $y]]}
        S {return [list [expr {$x0 + $width - $x}] [expr {$y0 + $height - $y}]]}
    }
}

set offsets(zero_crossing_comparator) {
    inp {0.3 27.35} inn {0.3 26.8} out {29.45 41.35} outb {29.45 41.9} en {29.45 40.8}
    ibias {0.35 10.3} vdd {14.85 50.2} vss {14.85 0.3}
}
set offsets(steered_source) {
    vbn {0.3 3.0} vbnc {0.3 4.0} cd {0.3 6.9} cu {0.3 7.4} cab {0.3 7.9} cub {0.3 12.3}
    cdb {0.3 12.8} ca {0.3 13.3} vbpc {0.3 16.7} vbp {0.3 17.7}
    cmc {21.6 3.5} fab {21.6 6.9} fu {21.6 7.4} fd {21.6 7.9} outp {21.6 9.6} dump {21.6 10.1}
    outn {21.6 10.6} fa {21.6 12.3} fdb {21.6 12.8} fub {21.6 13.3} cmcp {21.6 17.2}
    vdd {10.9 21.25} vss {10.9 0.3}
}
set offsets(common_mode_feedback) {
    outp {0.3 4.4} vcm {0.3 4.9} g_refresh {0.3 2.0} g_connect {0.3 1.5} g_rst {0.3 1.0}
    outn {29.8 5.9} cmc {29.8 4.4} vbn {29.8 3.9} vss {15.05 0.3}
}
# ramp control pins are the tops of its Metal2 strips
foreach {net x} {d1b 0.765 ramp 1.785 cub 2.295 cu 3.315 d1 3.825 cdb 5.355 cd 6.375
        cab 7.905 ca 8.925 cto 10.965 cmpb 11.985 cmp 13.515 fub 34.425 fu 35.445 fdb 37.995
        fd 39.015 fab 41.055 fa 42.075} {
    dict set offsets(ramp_control) $net [list $x 5.79]
}
dict set offsets(ramp_control) vdd {0.3 5.5}
dict set offsets(ramp_control) vss {0.3 0.2}
# array ports are the bottoms of its Metal2 strips, 0.3 um wide
foreach {net x} {vdd 70.5 vrefp 72.1 ref_hi_b 73.0 inp 75.1 g_inp 76.0 vrefn 78.1 ref_lo 79.0
        outp 82.9 g_xfer 88.0 g_samp_e 91.0 vcm 93.1 g_rst 94.0 sump 94.9 d1 99.4 d1b 100.6
        sumn 105.1 outn 117.1 ref_hi 121.0 g_inn 124.0 inn 124.9 ref_lo_b 127.0} {
    dict set offsets(integrator1_array) $net [list $x 0.3]
}

proc pin {name net} {
    set def [lindex $::block($name) 0]
    return [at $name {*}[dict get $::offsets($def) $net]]
}

# a point 0.5 um inside a block's outline, on the side that faces x
proc near_end {name x} {
    lassign $::block($name) def orient x0 y0 width
    if {$x < $x0} {return [+ $x0 0.5]}
    return [expr {$x0 + $width - 0.5}]
}

proc px {name net} {return [lindex [pin $name $net] 0]}
proc py {name net} {return [lindex [pin $name $net] 1]}

# Ramp control to steered source
# Each steering strip rises straight to the height of its pin on the source, and a Metal3
# stub from the pin meets it there.
foreach net {fa fab fd fdb fu fub ca cab cd cdb cu cub} {
    lassign [pin xrc $net] x y
    lassign [pin xss $net] xp yp
    corner $x [- $y 0.19] $yp $xp
}

# Comparator to ramp control and the ports cmp and xfer
# cmp and xfer drop to the south edge beside the comparator; vdd takes the next column.
set column_xfer [- [lindex $block(xcmp) 2] 1.6]
set column_cmp [+ $column_xfer 0.5]
set column_vdd [+ $column_xfer 1.0]
foreach {net strip} {out cmp outb cmpb} {
    lassign [pin xrc $strip] x y
    corner $x [- $y 0.19] [py xcmp $net] [px xcmp $net]
}
corner $column_cmp 0 [py xcmp out] [px xcmp out]
corner $column_xfer 0 [py xcmp en] [px xcmp en]

# Channel under the array
# Rows of Metal3 run west from their Metal2 risers; the ports on the west edge sit at the
# rows' ends. The kick lines take the top rows and the summing nodes the bottom one, so the
# two never run side by side; the outputs lie between quiet rows, spaced wider.
set row_top [- $array_y 1.0]
set rows {
    d1 0  cto 0  d1b 1  ramp 1  vbp 2  vdd 2  vbpc 3  vbnc 4  vbn 5  g_rst 6  g_samp_e 7
    g_xfer 8  ref_lo 9  g_inp 10  vrefn 11  outn 12.5  vcm 14  outp 15.5  vrefp 17  inp 18
    ref_hi_b 19  sump 19  sumn 19
}
proc row {net} {return [expr {$::row_top - 0.6 * [dict get $::rows $net]}]}
set west_edge 0.0

# summing nodes down the comparator's east side, on to the south edge for their ports
set column_sump [+ [lindex $block(xcmp) 2] 30.9]
set column_sumn [+ $column_sump 3.0]
foreach {net input column} [list sump inp $column_sump sumn inn $column_sumn] {
    lassign [pin xarray $net] x
    corner $x [+ $array_y 0.3] [row $net] $column
    via2 $column [row $net]
    m2v $column 0 [row $net]
    via2 $column [py xcmp $input]
    m3h [py xcmp $input] [px xcmp $input] $column
}

# array ports taken west along their rows
set west_ports {g_rst g_samp_e g_xfer ref_lo g_inp vrefn outn vcm outp vrefp inp ref_hi_b}
foreach net [list vdd d1 d1b {*}$west_ports] {
    lassign [pin xarray $net] x
    m2v $x [row $net] [+ $array_y 0.3] 0.3
    via2 $x [row $net]
}
foreach net $west_ports {
    m3h [row $net] $west_edge [px xarray $net]
}

# array ports straight down to the south edge
foreach net {ref_hi g_inn inn ref_lo_b} {
    m2v [px xarray $net] 0 [+ $array_y 0.3] 0.3
}

# kick lines from the ramp control
foreach net {d1 d1b} {
    lassign [pin xrc $net] x y
    corner $x [- $y 0.19] [row $net] [px xarray $net]
}

# ramp control ports
foreach net {cto ramp} {
    lassign [pin xrc $net] x y
    corner $x [- $y 0.19] [row $net] $west_edge
}

# Columns between the feedback cells and the source
set column_east [+ [lindex $block(xcmfn) 2] 30.6]
set column_outn $column_east
set column_cmc [+ $column_east 0.6]
set column_vcm [+ $column_east 1.2]
set column_vbn [+ $column_east 1.8]
set column_cmcp [+ $column_east 2.4]
set column_vbp [+ $column_east 3.0]

# Biases of the steered source, risen east of it
set column_bias [+ [lindex $block(xss) 2] 23.0]
foreach {net offset} {vbn 0 vbnc 0.5 vbpc 1.0 vbp 1.6} {
    lassign [pin xss $net] xp yp
    set x [+ $column_bias $offset]
    via2 $x $yp
    m3h $yp $xp $x
    corner $x $yp [row $net] [expr {$net eq "vbp" ? $column_vbp : $west_edge}]
}

# Common-mode feedback
# Shared nets run in columns west of the two cells, their own nets in columns between them
# and the source.
set column_west [- [lindex $block(xcmfn) 2] 2.5]
foreach {net offset} {outp 0 vcm 0.5 g_samp_e 1.0 g_xfer 1.5 g_rst 2.0} {
    set x [+ $column_west $offset]
    via2 $x [row $net]
    set pin_net [dict get {outp outp vcm vcm g_samp_e g_refresh g_xfer g_connect g_rst g_rst} $net]
    set low [row $net]
    foreach name {xcmfn xcmfp} {
        lassign [pin $name $pin_net] xp yp
        via2 $x $yp
        m3h $yp $x $xp
        set low [expr {min($low, $yp)}]
    }
    if {$net eq "outp"} {
        lassign [pin xss outp] xp yp
        via2 $x $yp
        m3h $yp $x $xp
        set low $yp
    }
    m2v $x $low [row $net]
}

# outn: source, both cells, the array and the west edge
lassign [pin xss outn] xp yp
via2 $column_outn $yp
m3h $yp $column_outn $xp
foreach name {xcmfn xcmfp} {
    lassign [pin $name outn] xp yp
    via2 $column_outn $yp
    m3h $yp $xp $column_outn
}
m2v $column_outn [py xss outn] [row outn]
via2 $column_outn [row outn]

# The source's vcm rises beside outn, as the cells' vcm column runs beside outp, so the two
# outputs see the same neighbours.
lassign [pin xss dump] xp yp
via2 $column_vcm $yp
m3h $yp $column_vcm $xp
m2v $column_vcm $yp [row vcm]
via2 $column_vcm [row vcm]

# cmc and cmcp: source to one cell each
foreach {net cmf column} [list cmc xcmfn $column_cmc cmcp xcmfp $column_cmcp] {
    lassign [pin xss $net] xs ys
    lassign [pin $cmf cmc] xc yc
    via2 $column $ys
    m3h $ys $column $xs
    via2 $column $yc
    m3h $yc $xc $column
    m2v $column $ys $yc
}

# vbn and vbp of the cells, up to the bias rows
foreach {cmf column net} [list xcmfn $column_vbn vbn xcmfp $column_vbp vbp] {
    lassign [pin $cmf vbn] xp yp
    via2 $column $yp
    m3h $yp $xp $column
    m2v $column $yp [row $net]
    via2 $column [row $net]
}

# comparator bias, on Metal1 under the summing nodes to a column of its own
set column_ibias [+ $column_sumn 4.0]
lassign [pin xcmp ibias] x y
rect metal1 [- $x 0.15] [- $y 0.25] [+ $column_ibias 0.15] [+ $y 0.25]
via1 $column_ibias $y
m2v $column_ibias 0 $y

# Supplies
# vdd rises in its column from the south edge to the array, with Metal1 spurs to the rails
# of the comparator, ramp control and source. vss is a Metal1 strap on the west edge with
# spurs to every rail, and a wide Metal1 strap joins the comparator's rail to the array's.
m2v $column_vdd 0 [row vdd]
via2 $column_vdd [row vdd]
m3h [row vdd] $column_vdd [px xarray vdd]
foreach {name width} {xcmp 0.6 xrc 0.4 xss 0.6} {
    set y [py $name vdd]
    via1 $column_vdd $y
    set half [expr {$width / 2.0}]
    rect metal1 [- $column_vdd 0.145] [- $y $half] [near_end $name $column_vdd] [+ $y $half]
}

set strap 0.8
rect metal1 0 0 $strap [+ $array_y 1.2]
rect metal1 0 $array_y $west [+ $array_y 1.2]
foreach {name width} {xrc 0.4 xss 0.6 xcmfn 0.6 xcmfp 0.6} {
    set y [py $name vss]
    set half [expr {$width / 2.0}]
    rect metal1 0 [- $y $half] [near_end $name 0] [+ $y $half]
}
lassign [pin xcmp vss] x y
rect metal1 [- $x 1.0] [- $y 0.3] [+ $x 1.0] [+ $array_y 0.6]

# Labels
# Ports on the west and south edges, in the order of the subcircuit, then the probed nets.
proc label_on {net layer x1 y1 x2 y2 {index 0}} {
    rect $layer $x1 $y1 $x2 $y2
    box [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
    label $net c $layer
    if {$index > 0} {
        select area label
        port make $index
        select clear
    }
}

proc west_port {net index} {
    label_on $net metal3 $::west_edge [- [row $net] 0.1] [+ $::west_edge 0.4] [+ [row $net] 0.1] $index
}

proc south_port {net x index} {
    label_on $net metal2 [- $x 0.1] 0 [+ $x 0.1] 0.6 $index
}

set south [dict create sump $column_sump sumn $column_sumn cmp $column_cmp xfer $column_xfer \
    ibias $column_ibias vdd $column_vdd]
foreach net {ref_hi g_inn inn ref_lo_b} {
    dict set south $net [px xarray $net]
}
set index 0
foreach net {inp inn vrefp vrefn vcm outp outn sump sumn cmp g_inp g_inn g_samp_e g_xfer g_rst
        xfer ref_hi ref_hi_b ref_lo ref_lo_b ramp cto ibias vbn vbnc vbpc vdd vss} {
    incr index
    if {[dict exists $south $net]} {
        south_port $net [dict get $south $net] $index
    } elseif {$net eq "vss"} {
        label_on vss metal1 0 0 $strap 0.4 $index
    } else {
        west_port $net $index
    }
}

# probed nets of the array, on its own shapes
foreach {net layer x1 y1 x2 y2} {rp metal6 84.6 39.7 85.0 40.7  rn metal6 89.2 35.9 89.6 36.9
        lp metal3 90.4 49.9 91.0 50.5  ln metal3 109.0 48.1 109.6 48.7} {
    label_on $net $layer [+ $west $x1] [+ $array_y $y1] [+ $west $x2] [+ $array_y $y2]
}

# probed nets between the blocks
foreach {net x y} [list \
        fa [px xrc fa] [+ [py xrc fa] 2.0] ca [px xrc ca] [+ [py xrc ca] 2.0] \
        cmc $column_cmc [+ [py xss cmc] 2.0] cmcp $column_cmcp [+ [py xss cmcp] 2.0] \
        vbp $column_vbp [+ [py xcmfp vbn] 2.0]] {
    label_on $net metal2 [- $x 0.1] [- $y 0.2] [+ $x 0.1] [+ $y 0.2]
}

select top cell
puts "integrator1: [box values]"
save $cell
gds write $cell.gds
quit -noprompt
