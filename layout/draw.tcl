# Drawing procedures shared by integrator 1's block scripts: a fresh cell in build/layout,
# rectangles on a 5 nm grid, vias, kit devices placed by their lower left corner, Metal3
# tracks and labels

set layout_build [file normalize [file join [file dirname [info script]] .. build layout]]

# A cell drawn afresh in build/layout: its old files go, since a stale .mag would be loaded
# instead, and a fresh session's empty (UNNAMED) cell becomes it rather than being written too
proc open_cell {cell} {
    file mkdir $::layout_build
    foreach stale [glob -nocomplain -directory $::layout_build $cell.mag ${cell}_*.mag $cell.gds] {
        file delete $stale
    }
    cd $::layout_build
    if {"(UNNAMED)" in [cellname list allcells]} {
        cellname rename (UNNAMED) $cell
    }
    load $cell
}

proc + {a b} {expr {$a + $b}}

proc - {a b} {expr {$a - $b}}

proc / {a b} {expr {$a / $b}}

proc snap {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

proc rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} {lassign [list $x2 $x1] x1 x2}
    if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
    box [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
    paint $layer
}

# wiring: Metal1 and Metal2 run vertically, Metal3 tracks horizontally
proc via1 {x y} {
    rect via1 [- $x 0.1] [- $y 0.1] [+ $x 0.1] [+ $y 0.1]
    rect metal1 [- $x 0.145] [- $y 0.105] [+ $x 0.145] [+ $y 0.105]
    rect metal2 [- $x 0.1] [- $y 0.145] [+ $x 0.1] [+ $y 0.145]
}

proc via2 {x y} {
    rect via2 [- $x 0.1] [- $y 0.1] [+ $x 0.1] [+ $y 0.1]
    rect metal2 [- $x 0.1] [- $y 0.145] [+ $x 0.1] [+ $y 0.145]
    rect metal3 [- $x 0.145] [- $y 0.1] [+ $x 0.145] [+ $y 0.1]
}

proc m1 {x1 y1 x2 y2} {rect metal1 $x1 $y1 $x2 $y2}

proc m1v {x y1 y2} {rect metal1 [- $x 0.13] $y1 [+ $x 0.13] $y2}

proc m2v {x y1 y2 {width 0.2}} {
    set half [expr {$width / 2.0}]
    rect metal2 [- $x $half] $y1 [+ $x $half] $y2
}

# Place a kit device with its lower left corner at x y, give its cell a fixed
# name, and record where its first strip, diffusion centre and gates landed.
proc device {name type x y args} {
    global cell dev
    load $cell
    box ${x}um ${y}um ${x}um ${y}um
    set params [dict merge [sg13g2::${type}_defaults] {viagate 0 botc 0} $args]
    magic::gencell sg13g2::$type $name {*}$params
    select cell $name
    lassign [box values] x1 y1
    set child [instance list celldef $name]
    load $child
    select top cell
    lassign [box values] cx1 cy1
    box 0 0 0 0
    set single [expr {[dict get $params nf] == 1}]
    findlabel [expr {$single ? "D" : "D0"}]
    lassign [box values] sx sy
    set pitch [expr {[dict get $params l] + 0.38}]
    if {$single} {
        findlabel S
        set pitch [expr {[lindex [box values] 0] - $sx}]
    }
    findlabel [expr {$single || [dict get $params conn_gates] ? "G" : "G0"}]
    set gy [lindex [box values] 1]
    load $cell
    cellname rename $child ${cell}_$name
    set dx [expr {$x1 - $cx1}]
    set dy [expr {$y1 - $cy1}]
    set dev($name) [dict create s0 [+ $sx $dx] yc [+ $sy $dy] gy [+ $gy $dy] pitch $pitch]
}

proc field {name key} {
    return [dict get $::dev($name) $key]
}

# strip k and gate k of a device, counted from its left end
proc sx {name k} {
    return [expr {[field $name s0] + $k * [field $name pitch]}]
}

proc gx {name k} {
    return [expr {[field $name s0] + ($k + 0.5) * [field $name pitch]}]
}

proc yc {name} {return [field $name yc]}

proc gy {name} {return [field $name gy]}

# Metal3 track at y joining Metal2 drops, each given as {x y} where the drop
# leaves the Metal2 it starts on; a bare {x} only stretches the track.
proc track {y args} {
    set xs {}
    foreach point $args {
        lassign $point x from
        lappend xs $x
        if {$from eq ""} continue
        if {$from < $y} {
            m2v $x $from [+ $y 0.145]
        } else {
            m2v $x [- $y 0.145] $from
        }
        via2 $x $y
    }
    rect metal3 [- [tcl::mathfunc::min {*}$xs] 0.145] [- $y 0.1] \
        [+ [tcl::mathfunc::max {*}$xs] 0.145] [+ $y 0.1]
}

proc strip {name k} {
    return [list [sx $name $k] [yc $name]]
}

# a label at a point, made a port when port is given
proc pin {name layer x y {port 0}} {
    box [snap $x]um [snap $y]um [snap $x]um [snap $y]um
    label $name c $layer
    if {$port > 0} {
        select area label
        port make $port
        select clear
    }
}

# a gate contact taken up to Metal2, optionally moved sideways on Metal1 first
proc gate {name k {shift 0}} {
    set x [gx $name $k]
    set y [gy $name]
    if {$shift != 0} {
        m1 $x [- $y 0.08] [+ $x $shift] [+ $y 0.08]
        set x [+ $x $shift]
    } else {
        m1 [- $x 0.225] [- $y 0.105] [+ $x 0.225] [+ $y 0.105]
    }
    via1 $x $y
    return [list $x $y]
}
