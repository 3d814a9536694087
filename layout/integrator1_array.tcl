# Integrator 1 capacitor array, switches, kick and decoupling capacitors

set top integrator1_array
source [file join [file dirname [file normalize [info script]]] draw.tcl]
units microns
drc off
open_cell $top

# Floor plan
# The p half lies west of the axis xc and the n half mirrors it to the east; u is the distance
# from the axis. All switch and channel wiring is written once in u and drawn on both sides.
set xc 100.0
set pitch 11.8
set yarr 54.0
set yrow 12.4
set ygate_port 2.2
set track_y {vcm 11.6 g_samp_e 10.7 g_xfer 9.8 g_rst 8.9 vrefp 8.0 vrefn 7.1 d1 6.2 d1b 5.3}
set bus_t {sumn 32.6 rn 36.4 rp 40.2 sump 44.0}
set bus_b {outn 46.6 ln 48.4 lp 50.2 outp 52.0}
set ykick_low 25.2
set ykick_high 29.0

proc fmt {v} { return [format %.3f $v] }

proc rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} {lassign [list $x2 $x1] x1 x2}
    if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
    box values [fmt $x1]um [fmt $y1]um [fmt $x2]um [fmt $y2]um
    paint $layer
}

proc square {layer x y size} {
    set h [expr {$size / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

proc xof {side u} {
    global xc
    if {$side eq "p"} { return [expr {$xc - $u}] }
    return [expr {$xc + $u}]
}

# Vias with their landing pads
proc via1_at {x y} { square m1 $x $y 0.31; square m2 $x $y 0.39; square via1 $x $y 0.2 }
proc via2_at {x y} { square m2 $x $y 0.39; square m3 $x $y 0.39; square via2 $x $y 0.2 }
proc via3_at {x y} { square m3 $x $y 0.39; square m4 $x $y 0.39; square via3 $x $y 0.2 }
proc via4_at {x y} { square m4 $x $y 0.39; square m5 $x $y 0.39; square via4 $x $y 0.2 }
proc topvia1_at {x y} { square m6 $x $y 1.64; square via5 $x $y 0.62 }
proc stack_m2_m6 {x y} { via2_at $x $y; via3_at $x $y; via4_at $x $y; topvia1_at $x $y }
proc stack_m2_m5 {x y} { via2_at $x $y; via3_at $x $y; via4_at $x $y }

proc port_label {name layer x1 y1 x2 y2} {
    box values [fmt $x1]um [fmt $y1]um [fmt $x2]um [fmt $y2]um
    label $name c $layer
}

# Bus and track extents grow as connections are drawn
proc touch {name x} {
    global extent
    if {![info exists extent($name)]} {
        set extent($name) [list $x $x]
        return
    }
    lassign $extent($name) lo hi
    set extent($name) [list [expr {min($lo, $x)}] [expr {max($hi, $x)}]]
}

# Generated cells
# Each distinct parameter set is generated once, named after the block, then placed by origin
# with getcell.
proc make_def {generator params} {
    global top defcache
    set key "$generator $params"
    if {[info exists defcache($key)]} { return $defcache($key) }
    box values 0 0 0 0
    magic::gencell sg13g2::$generator scratch {*}$params
    select cell scratch
    set def ${top}_[instance list celldef]
    cellname rename [instance list celldef] $def
    delete
    load $def
    select top cell
    set bbox [box values]
    save $def
    load $top
    set defcache($key) [list $def $bbox [mag_labels $def.mag]]
    return $defcache($key)
}

proc mag_labels {path} {
    set scale 0.01
    set labels [dict create]
    set chan [open $path r]
    foreach line [split [read $chan] \n] {
        if {[lindex $line 0] eq "magscale"} {
            set scale [expr {0.01 * [lindex $line 1] / double([lindex $line 2])}]
        }
        if {[lindex $line 0] eq "rlabel"} {
            lassign [lrange $line 2 5] x1 y1 x2 y2
            dict set labels [lindex $line end] [list [expr {($x1 + $x2) * $scale / 2.0}] \
                [expr {($y1 + $y2) * $scale / 2.0}]]
        }
    }
    close $chan
    return $labels
}

proc place {def name x y} {
    box values 0 0 0 0
    getcell $def child 0 0 parent [fmt $x]um [fmt $y]um
    identify $name
}

proc cap_def {size} {
    set c [sg13g2::cap_cmim_defaults]
    dict set c w $size
    dict set c l $size
    dict set c wmin 1.14
    dict set c lmin 1.14
    dict set c wmax 75
    dict set c lmax 75
    return [lindex [make_def cap_cmim $c] 0]
}

proc mos_def {type w} {
    set p [sg13g2::sg13_lv_${type}_defaults]
    dict set p w $w
    dict set p l 0.13
    dict set p topc 0
    dict set p botc 1
    dict set p viasrc 0
    dict set p viadrn 0
    dict set p viagate 0
    return [make_def sg13_lv_$type $p]
}

# Switch row
# A device's inner contact faces the axis. Its nets go up to a bus, down to a channel track,
# down to a port on the south edge, or any mix of these.
proc line_m2 {x y1 y2} { rect m2 [expr {$x - 0.15}] $y1 [expr {$x + 0.15}] $y2 }

proc route_terminal {x y net targets} {
    global track_y bus_t bus_b
    set ylo $y
    set yhi $y
    foreach target $targets {
        switch $target {
            up {
                if {[dict exists $bus_t $net]} {
                    set ybus [dict get $bus_t $net]
                    stack_m2_m6 $x $ybus
                } else {
                    set ybus [dict get $bus_b $net]
                    via2_at $x $ybus
                }
                touch bus_$net $x
                set yhi [expr {max($yhi, $ybus)}]
            }
            track {
                set yt [dict get $track_y $net]
                via2_at $x $yt
                touch track_$net $x
                set ylo [expr {min($ylo, $yt)}]
            }
            port {
                set ylo 0.0
                port_label $net m2 [expr {$x - 0.15}] 0.0 [expr {$x + 0.15}] 0.6
            }
        }
    }
    line_m2 $x $ylo $yhi
}

proc switch_device {name type w side uc inner outer gate} {
    global yrow track_y ygate_port
    lassign [mos_def $type $w] def bbox labels
    set xdev [xof $side $uc]
    set yorigin [expr {$yrow - [lindex $bbox 1]}]
    place $def $name $xdev $yorigin

    # contacts: pick inner and outer by distance from the axis
    lassign [dict get $labels D] dx dy
    lassign [dict get $labels S] sx sy
    set dcontact [list [expr {$xdev + $dx}] [expr {$yorigin + $dy}]]
    set scontact [list [expr {$xdev + $sx}] [expr {$yorigin + $sy}]]
    set axis [xof $side 0]
    if {abs([lindex $dcontact 0] - $axis) < abs([lindex $scontact 0] - $axis)} {
        set inner_contact $dcontact; set outer_contact $scontact
    } else {
        set inner_contact $scontact; set outer_contact $dcontact
    }

    # Metal1 stub from each contact out to its via, 0.9 um from the gate
    foreach {contact spec offset} [list $inner_contact $inner -0.9 $outer_contact $outer 0.9] {
        lassign $contact cx cy
        set xv [xof $side [expr {$uc + $offset}]]
        if {$xv < $cx} { set x1 [expr {$xv - 0.155}]; set x2 $cx } else { set x1 $cx; set x2 [expr {$xv + 0.155}] }
        rect m1 $x1 [expr {$cy - 0.155}] $x2 [expr {$cy + 0.155}]
        via1_at $xv $cy
        route_terminal $xv $cy [lindex $spec 0] [lrange $spec 1 end]
    }

    # gate: Metal1 down from the bottom poly contact
    set gy [expr {$yorigin + [lindex [dict get $labels G] 1]}]
    set gnet [lindex $gate 0]
    set gtargets [lrange $gate 1 end]
    if {"track" in $gtargets} { set yv [dict get $track_y $gnet] } else { set yv $ygate_port }
    rect m1 [expr {$xdev - 0.13}] [expr {$yv - 0.155}] [expr {$xdev + 0.13}] [expr {$gy + 0.08}]
    via1_at $xdev $yv
    if {"track" in $gtargets} {
        via2_at $xdev $yv
        touch track_$gnet $xdev
    }
    if {"port" in $gtargets} {
        line_m2 $xdev 0.0 $yv
        port_label $gnet m2 [expr {$xdev - 0.15}] 0.0 [expr {$xdev + 0.15}] 0.6
    }
}

# p-side devices and their n-side mirrors
#   p name, n name, type, w, u, {inner net and targets}, {outer ...}, {gate ...}
set switches {
    {xrsp  xrsn  nmos 0.5 6.0  {sump up port}  {vcm track port}    {g_rst track port}}
    {xtsp  xtsn  nmos 0.3 9.0  {sump up}       {vcm track}         {g_samp_e track port}}
    {xssp  xssn  nmos 5   12.0 {sump up}       {rp up}             {g_xfer track port}}
    {xsbp  xsbn  nmos 1.4 15.0 {rp up}         {vcm track}         {g_samp_e track}}
    {xrop  xron  nmos 0.5 18.0 {outp up port}  {vcm track}         {g_rst track}}
    {xslp  xshn  nmos 3.4 21.0 {lp up}         {vrefn track port}  {ref_lo port}}
    {xsinp xsinn nmos 0.4 24.0 {lp up}         {inp port}          {g_inp port}}
    {xshp  xsln  pmos 8   27.0 {lp up}         {vrefp track port}  {ref_hi_b port}}
}
set mirror_net {sump sumn outp outn rp rn lp ln inp inn g_inp g_inn ref_lo ref_hi ref_hi_b ref_lo_b}
proc to_n {spec} {
    global mirror_net
    set net [lindex $spec 0]
    set targets [lrange $spec 1 end]
    if {[dict exists $mirror_net $net]} {
        return [list [dict get $mirror_net $net] {*}$targets]
    }
    # shared nets leave their port to the p side
    return [list $net {*}[lsearch -all -inline -not -exact $targets port]]
}

foreach sw $switches {
    lassign $sw pname nname type w uc inner outer gate
    switch_device $pname $type $w p $uc $inner $outer $gate
    switch_device $nname $type $w n $uc [to_n $inner] [to_n $outer] [to_n $gate]
}

# Supplies
# vss runs along the south edge over a substrate tie; vdd runs above the switches, with an
# n-tap in an island of NWell over each PMOS.
set xwest 0.0
set xeast [expr {$xc + 61.0}]
rect m1 $xwest 0.0 $xeast 1.2
rect psd [expr {$xc - 31.0}] 0.15 [expr {$xc + 31.0}] 1.05
rect psc [expr {$xc - 30.8}] 0.52 [expr {$xc + 30.8}] 0.68
port_label vss m1 [expr {$xc - 31.0}] 0.0 [expr {$xc + 31.0}] 1.2

set ptop 0.0
foreach sw $switches {
    if {[lindex $sw 2] eq "pmos"} {
        lassign [mos_def pmos [lindex $sw 3]] def bbox
        set ptop [expr {$yrow + [lindex $bbox 3] - [lindex $bbox 1]}]
    }
}
set yvdd [expr {$ptop + 0.5}]
rect m1 [expr {$xc - 30.1}] $yvdd [expr {$xc + 30.1}] [expr {$yvdd + 1.2}]
foreach sw $switches {
    if {[lindex $sw 2] ne "pmos"} continue
    foreach side {p n} {
        set x [xof $side [lindex $sw 4]]
        rect nwell [expr {$x - 1.4}] $yrow [expr {$x + 1.4}] [expr {$yvdd + 1.5}]
        rect nsd [expr {$x - 1.0}] [expr {$yvdd + 0.1}] [expr {$x + 1.0}] [expr {$yvdd + 1.1}]
        rect nsc [expr {$x - 0.8}] [expr {$yvdd + 0.52}] [expr {$x + 0.8}] [expr {$yvdd + 0.68}]
    }
}
set xvdd [xof p 29.5]
via1_at $xvdd [expr {$yvdd + 0.6}]
line_m2 $xvdd 0.0 [expr {$yvdd + 0.6}]
port_label vdd m2 [expr {$xvdd - 0.15}] 0.0 [expr {$xvdd + 0.15}] 0.6

# Kick capacitors
# Top plates reach the summing-node line through a TopMetal1 bar and a via stack; the generator
# leaves no Vmim cut on plates this small, so one is added here.
set kicks {
    {xkup_p p 1.5  1.8 low  d1}
    {xkdn_p p 1.15 3.0 high d1b}
    {xkdn_n n 1.5  1.8 low  d1b}
    {xkup_n n 1.15 3.0 high d1}
}
foreach kick $kicks {
    lassign $kick name side size u level botnet
    set y [expr {$level eq "low" ? $ykick_low : $ykick_high}]
    set x [xof $side $u]
    place [cap_def $size] $name $x $y
    square mimcc $x $y 1.14

    set xs [xof $side 5.1]
    rect m6 [expr {min($x, $xs) - 0.82}] [expr {$y - 0.82}] [expr {max($x, $xs) + 0.82}] [expr {$y + 0.82}]
    stack_m2_m6 $xs $y

    stack_m2_m5 $x $y
    set yt [dict get $track_y $botnet]
    via2_at $x $yt
    line_m2 $x $yt $y
    touch track_$botnet $x
}
foreach {net side} {d1 p d1b n} {
    set x [xof $side 0.6]
    set yt [dict get $track_y $net]
    via2_at $x $yt
    line_m2 $x 0.0 $yt
    touch track_$net $x
    port_label $net m2 [expr {$x - 0.15}] 0.0 [expr {$x + 0.15}] 0.6
}

# Capacitor array
# 8 x 4 active units in a ring of dummies. Cs1 takes the two middle columns and Cf1 the rest,
# with p and n in a checkerboard: each capacitor's centroid is the array centre, each spreads
# over the whole array, and the n half mirrors the p half. Every column then carries one p and
# one n pair of nets.
set unit [cap_def 10]
proc ux {k} { global xc pitch; return [expr {$xc + ($k - 4.5) * $pitch}] }
proc uy {j} { global yarr pitch; return [expr {$yarr + 5.6 + $j * $pitch}] }

proc unit_side {a r} {
    if {$a <= 3} { return [expr {($a + $r) % 2 == 0 ? "p" : "n"}] }
    return [expr {[unit_side [expr {7 - $a}] $r] eq "p" ? "n" : "p"}]
}

proc column_nets {a} {
    if {$a == 3 || $a == 4} { return {rp rn lp ln} }
    return {sump sumn outp outn}
}

for {set k 0} {$k < 10} {incr k} {
    for {set j 0} {$j < 6} {incr j} {
        place $unit unit_${k}_$j [ux $k] [uy $j]
    }
}

# Column trunks
# TopMetal2 collects the top plates and Metal4 the bottom plates, one p and one n trunk of each
# per column, from the trunk's northmost unit south to the buses. The trunk order flips from
# column to column, so trunks that face each other across a column boundary carry the same net.
proc p_west {a} {
    if {$a >= 4} { set a [expr {7 - $a}] }
    return [expr {$a % 2 == 0}]
}

for {set a 0} {$a < 8} {incr a} {
    set k [expr {$a + 1}]
    set x [ux $k]
    lassign [column_nets $a] tp tn bp bn
    foreach side {p n} top_net [list $tp $tn] bottom_net [list $bp $bn] {
        set dx [expr {($side eq "p") == [p_west $a] ? -1.0 : 1.0}]
        set xt [expr {$x + $dx * 3.6}]
        set xb [expr {$x + $dx * 1.6}]
        set yt [dict get $bus_t $top_net]
        set yb [dict get $bus_b $bottom_net]
        set ynorth 0.0
        for {set j 1} {$j <= 4} {incr j} {
            if {[unit_side $a [expr {$j - 1}]] ne $side} continue
            set y [uy $j]
            set ynorth $y
            rect via6 [expr {$xt - 0.95}] [expr {$y - 1.95}] [expr {$xt + 0.95}] [expr {$y + 1.95}]
            rect via4 [expr {$xb - 0.3}] [expr {$y - 1.0}] [expr {$xb + 0.3}] [expr {$y + 1.0}]
        }
        rect m7 [expr {$xt - 1.2}] [expr {$yt - 1.0}] [expr {$xt + 1.2}] [expr {$ynorth + 2.5}]
        square via6 $xt $yt 1.9
        touch bus_$top_net $xt
        rect m4 [expr {$xb - 0.3}] [expr {$yb - 0.6}] [expr {$xb + 0.3}] [expr {$ynorth + 1.5}]
        rect via3 [expr {$xb - 0.3}] [expr {$yb - 0.5}] [expr {$xb + 0.3}] [expr {$yb + 0.5}]
        touch bus_$bottom_net $xb
    }
}

# Decoupling capacitors
# Cvcm sits west of the array; the two reference capacitors fill the corners under it, beside
# the switches. Each is {size, x from the axis, y}.
set dvcm [list 36 -80.2 [expr {$yarr + 18.6}]]
set dvrp {26 -45.1 15.9}
set dvrn {26 45.1 15.9}
proc decap_span {spec} {
    global xc
    lassign $spec size dx y
    set h [expr {$size / 2.0 + 0.6}]
    return [list [expr {$xc + $dx - $h}] [expr {$y - $h}] [expr {$xc + $dx + $h}] [expr {$y + $h}]]
}

# Dummy ring
# Each dummy shorts its plates through TopVia1 on its outer side, and Metal5 fills join the
# dummies and Cvcm's bottom plate into one vss body.
lassign [decap_span $dvcm] dvcm_x1 dvcm_y1 dvcm_x2 dvcm_y2
for {set k 0} {$k < 10} {incr k} {
    for {set j 0} {$j < 6} {incr j} {
        if {!($k == 0 || $k == 9 || $j == 0 || $j == 5)} continue
        set x [ux $k]
        set y [uy $j]
        if {$k == 0} {
            set dir {-1 0}
        } elseif {$k == 9} {
            set dir {1 0}
        } elseif {$j == 0} {
            set dir {0 -1}
        } else {
            set dir {0 1}
        }
        lassign $dir ex ey
        set reach 7.3
        if {$k == 0 && $y - 0.82 >= $dvcm_y1 && $y + 0.82 <= $dvcm_y2} {
            set reach [expr {$x - $dvcm_x2 + 0.2}]
        }
        if {$ex != 0} {
            rect m5 [expr {$x + $ex * 5.5}] [expr {$y - 0.82}] [expr {$x + $ex * $reach}] [expr {$y + 0.82}]
            rect m6 [expr {$x + $ex * 4.7}] [expr {$y - 0.82}] [expr {$x + $ex * 7.3}] [expr {$y + 0.82}]
            square via5 [expr {$x + $ex * 6.4}] $y 0.62
        } else {
            rect m5 [expr {$x - 0.82}] [expr {$y + $ey * 5.5}] [expr {$x + 0.82}] [expr {$y + $ey * $reach}]
            rect m6 [expr {$x - 0.82}] [expr {$y + $ey * 4.7}] [expr {$x + 0.82}] [expr {$y + $ey * 7.3}]
            square via5 $x [expr {$y + $ey * 6.4}] 0.62
        }
        if {($j == 0 || $j == 5) && $k < 9} {
            rect m5 [expr {$x + 5.5}] [expr {$y - 5.6}] [expr {[ux [expr {$k + 1}]] - 5.5}] [expr {$y + 5.6}]
        }
        if {($k == 0 || $k == 9) && $j < 5} {
            rect m5 [expr {$x - 5.6}] [expr {$y + 5.5}] [expr {$x + 5.6}] [expr {[uy [expr {$j + 1}]] - 5.5}]
        }
    }
}

# Top plates leave south through a TopMetal1 tab and a via stack to a channel track; bottom
# plates drop to the vss rail from a corner.
proc decap {name spec net gap corner} {
    global track_y
    lassign [decap_span $spec] x1 y1 x2 y2
    set size [lindex $spec 0]
    set x [expr {($x1 + $x2) / 2.0}]
    set y [expr {($y1 + $y2) / 2.0}]
    place [cap_def $size] $name $x $y

    set ys [expr {$y1 - $gap}]
    rect m6 [expr {$x - 0.82}] [expr {$ys - 0.82}] [expr {$x + 0.82}] [expr {$y1 + 0.9}]
    stack_m2_m6 $x $ys
    set yt [dict get $track_y $net]
    via2_at $x $yt
    line_m2 $x $ys $yt
    touch track_$net $x

    set xv [expr {$corner eq "west" ? $x1 + 1.0 : $x2 - 1.0}]
    set yv [expr {$y1 + 1.0}]
    stack_m2_m5 $xv $yv
    via1_at $xv 0.6
    line_m2 $xv 0.6 $yv
}
decap xdvcm $dvcm vcm 1.6 west
decap xdvrp $dvrp vrefp 1.4 west
decap xdvrn $dvrn vrefn 1.4 east

# Buses and tracks
foreach {net y} $bus_t {
    lassign $extent(bus_$net) lo hi
    rect m6 [expr {$lo - 1.5}] [expr {$y - 1.0}] [expr {$hi + 1.5}] [expr {$y + 1.0}]
}
foreach {net y} $bus_b {
    lassign $extent(bus_$net) lo hi
    rect m3 [expr {$lo - 0.4}] [expr {$y - 0.5}] [expr {$hi + 0.4}] [expr {$y + 0.5}]
}
foreach {net y} $track_y {
    lassign $extent(track_$net) lo hi
    rect m3 [expr {$lo - 0.3}] [expr {$y - 0.2}] [expr {$hi + 0.3}] [expr {$y + 0.2}]
}

# Probe labels on the inner nets
foreach {net layer} {rp m6 rn m6} {
    set y [dict get $bus_t $net]
    lassign $extent(bus_$net) lo hi
    port_label $net $layer [expr {$lo - 1.3}] [expr {$y - 0.5}] [expr {$lo - 0.9}] [expr {$y + 0.5}]
}
foreach {net layer} {lp m3 ln m3} {
    set y [dict get $bus_b $net]
    lassign $extent(bus_$net) lo hi
    set x [expr {($lo + $hi) / 2.0}]
    port_label $net $layer [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
}

select top cell
save $top
gds write $top.gds
if {![info exists assembly]} { quit -noprompt }
