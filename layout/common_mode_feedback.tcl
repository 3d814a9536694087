# Common-mode feedback capacitors and their switches, drawn from the kit's generators

set cell common_mode_feedback
source [file join [file dirname [file normalize [info script]]] draw.tcl]

# a gate contact taken to Metal2, in place of draw.tcl's; the pad grows along the gate for its area
proc gate {name k} {
    set x [gx $name $k]
    set y [gy $name]
    m1 [- $x 0.145] [- $y 0.165] [+ $x 0.145] [+ $y 0.165]
    via1 $x $y
    return [list $x $y]
}

proc rail {y1 y2 x1 x2} {
    m1 $x1 $y1 $x2 $y2
    set ym [/ [+ $y1 $y2] 2.0]
    rect psd [+ $x1 0.1] [- $ym 0.15] [- $x2 0.1] [+ $ym 0.15]
    rect psc [+ $x1 0.17] [- $ym 0.08] [- $x2 0.17] [+ $ym 0.08]
}

# a MIM capacitor placed by its lower left corner; its plate is 7 um square
proc capacitor {name x y} {
    global cell dev
    load $cell
    box ${x}um ${y}um ${x}um ${y}um
    set params [dict merge [sg13g2::cap_cmim_defaults] {w 5.8 l 5.8}]
    magic::gencell sg13g2::cap_cmim $name {*}$params
    set child [instance list celldef $name]
    cellname rename $child ${cell}_$name
    set dev($name) [dict create cx [+ $x 3.5]]
}

# TopMetal1 to Metal2 at x y, the stack that brings a top plate down
proc top_stack {x y} {
    rect via5 [- $x 0.31] [- $y 0.31] [+ $x 0.31] [+ $y 0.31]
    rect metal6 [- $x 0.82] [- $y 0.82] [+ $x 0.82] [+ $y 0.82]
    bottom_stack $x $y
}

# Metal5 to Metal2 at x y
proc bottom_stack {x y} {
    rect via4 [- $x 0.1] [- $y 0.1] [+ $x 0.1] [+ $y 0.1]
    rect metal4 [- $x 0.2] [- $y 0.2] [+ $x 0.2] [+ $y 0.2]
    rect via3 [- $x 0.1] [- $y 0.1] [+ $x 0.1] [+ $y 0.1]
    rect metal3 [- $x 0.2] [- $y 0.2] [+ $x 0.2] [+ $y 0.2]
    via2 $x $y
}

open_cell $cell
set n sg13_lv_nmos
set right 30.1

# Switches sharing rpa, then rpb, cmc and rnb with xsrst between them, then rna.
# Their gate contacts are moved off the diffusion so gate and strip vias clear.
set switch {w 0.3 l 0.13 topc 0 botc 1 gate_to_polycont 0.45}
device switches_rpa $n 6.0 2.45 nf 2 {*}$switch
device switches_rb $n 13.0 2.45 nf 5 {*}$switch
device switches_rna $n 22.0 2.45 nf 2 {*}$switch

# capacitors: refresh, sense, sense, refresh
set plate 8.6
capacitor xcrp 0.5 $plate
capacitor xcsp 7.8 $plate
capacitor xcsn 15.1 $plate
capacitor xcrn 22.4 $plate

rail 0 0.6 0 $right

# plate connections, all brought down to Metal2 below the capacitors
set stack [- $plate 0.9]
foreach name {xcrp xcsp xcsn xcrn} {
    set x [field $name cx]
    rect metal6 [- $x 0.82] $stack [+ $x 0.82] [+ $plate 0.9]
    top_stack $x $stack
    set top_$name [list $x $stack]
}

# sense capacitors share cmc on their bottom plates
rect metal5 14.8 [+ $plate 1.0] 15.1 [+ $plate 6.0]
foreach {name x} {xcrp 1.5 xcsp 12.8 xcrn 28.4} {
    rect metal5 [- $x 0.3] [- $stack 0.3] [+ $x 0.3] [+ $plate 0.1]
    bottom_stack $x $stack
    set bottom_$name [list $x $stack]
}

# strips lengthened on Metal1 for its minimum area
foreach {name count} {switches_rpa 3 switches_rb 6 switches_rna 3} {
    for {set k 0} {$k < $count} {incr k} {
        set x [sx $name $k]
        m1 [- $x 0.145] [- [yc $name] 0.16] [+ $x 0.145] [+ [yc $name] 0.25]
    }
}

# gate tracks
track 2.0 [gate switches_rpa 0] [gate switches_rb 0] [gate switches_rb 3] [gate switches_rna 1] {0.2}
track 1.5 [gate switches_rpa 1] [gate switches_rb 1] [gate switches_rb 4] [gate switches_rna 0] {0.2}
track 1.0 [gate switches_rb 2] {0.2}

# plate and switch tracks
set edge [- $right 0.2]
track 3.9 [strip switches_rpa 1] $top_xcrp
track 3.9 [strip switches_rb 0] [strip switches_rb 3] $edge
track 4.4 [strip switches_rpa 2] $top_xcsp {0.2}
track 4.4 [strip switches_rb 2] [strip switches_rb 5] $bottom_xcsp $edge
track 4.9 [strip switches_rpa 0] [strip switches_rna 2] {0.2}
track 5.4 [strip switches_rb 1] $bottom_xcrp
track 5.4 [strip switches_rb 4] $bottom_xcrn
track 5.9 [strip switches_rna 0] $top_xcsn $edge
track 6.4 [strip switches_rna 1] $top_xcrn

# ports
pin outp metal3 0.3 4.4 1
pin outn metal3 [- $right 0.3] 5.9 2
pin cmc metal3 [- $right 0.3] 4.4 3
pin vcm metal3 0.3 4.9 4
pin vbn metal3 [- $right 0.3] 3.9 5
pin g_refresh metal3 0.3 2.0 6
pin g_connect metal3 0.3 1.5 7
pin g_rst metal3 0.3 1.0 8
pin vss metal1 [/ $right 2] 0.05 9

select top cell
writeall force
gds write $cell.gds
if {![info exists assembly]} { quit -noprompt }
