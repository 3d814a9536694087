# Ramp control of integrator 1, one row of gates

# Columns sit on a 0.255 um grid: even columns are source/drain contacts, odd columns carry
# gates and vertical Metal2 strips, which horizontal Metal3 tracks join. N diffusion tops
# align at 1.40 um and P diffusion bottoms at 3.94 um; N contacts reach Metal1 row R0,
# P contacts R4, and the set gates also use row B under the N and row T over the P devices.

source [file join [file dirname [file normalize [info script]]] draw.tcl]

# Blocks drawn earlier in the same session may have left globals of these names.
unset -nocomplain row halfrow pins reached reach track
set u 0.255
set margin 0.51
set height 5.89
array set row {B 0.70 R0 1.67 R1 2.17 R2 2.67 R3 3.17 R4 3.67 T 4.955}
array set halfrow {B 0.08 R0 0.105 R1 0.105 R2 0.105 R3 0.105 R4 0.105 T 0.105}
set devices 0
set origin 0.0

proc um {value} {
    return [format %.3fum $value]
}

proc rect {layer x0 y0 x1 y1} {
    box [um [expr {min($x0, $x1)}]] [um [expr {min($y0, $y1)}]] \
        [um [expr {max($x0, $x1)}]] [um [expr {max($y0, $y1)}]]
    paint $layer
}

# column of the current gate, in um
proc at {column} {
    return [expr {$::origin + $column * $::u}]
}

proc level {name} {
    if {[info exists ::row($name)]} {
        return $::row($name)
    }
    return $name
}

# Kit device with its first source/drain contact at x. Widths under 0.3 um get the
# generator's dogbone contacts, which widen the contact pitch from 0.51 to 0.57 um.
proc mos {type w nf x {l 0.13}} {
    set dogbone [expr {$w < 0.3}]
    set half [expr {$l / 2.0 + ($dogbone ? 0.22 : 0.19)}]
    set cx [expr {$x + $nf * $half}]
    if {$type eq "n"} {
        set cy [expr {$dogbone ? 1.25 : 1.40 - $w / 2.0}]
        set p [sg13g2::sg13_lv_nmos_defaults]
    } else {
        set cy [expr {$dogbone ? 4.09 : 3.94 + $w / 2.0}]
        set p [sg13g2::sg13_lv_pmos_defaults]
    }
    foreach {key value} [list w $w l $l nf $nf topc 0 botc 0 \
            viasrc 0 viadrn 0 viagate 0 doports 0] {
        dict set p $key $value
    }
    set name m[incr ::devices]
    box 0 0 0 0
    magic::gencell sg13g2::sg13_lv_${type}mos $name {*}$p
    select cell $name
    lassign [box values] x0 y0 x1 y1
    move to [um [expr {$cx - ($x1 - $x0) / 2.0}]] [um [expr {$cy - ($y1 - $y0) / 2.0}]]
    select clear
}

# contacts to rails and rows
proc vdd {x} {rect metal1 [expr {$x - 0.13}] 4.09 [expr {$x + 0.13}] 5.45}
proc vss {x} {rect metal1 [expr {$x - 0.13}] 0.20 [expr {$x + 0.13}] 1.25}

proc nstub {x name} {
    set r [level $name]
    if {$name eq "B"} {
        rect metal1 [expr {$x - 0.13}] [expr {$r - 0.08}] [expr {$x + 0.13}] 1.25
    } else {
        rect metal1 [expr {$x - 0.13}] 1.25 [expr {$x + 0.13}] [expr {$r + 0.105}]
    }
}

proc pstub {x name} {
    set r [level $name]
    if {$name eq "T"} {
        rect metal1 [expr {$x - 0.13}] 4.09 [expr {$x + 0.13}] [expr {$r + 0.105}]
    } else {
        rect metal1 [expr {$x - 0.13}] [expr {$r - 0.105}] [expr {$x + 0.13}] 4.09
    }
}

proc bar {name xa xb} {
    set r $::row($name)
    set h $::halfrow($name)
    rect metal1 [expr {min($xa, $xb) - 0.145}] [expr {$r - $h}] \
        [expr {max($xa, $xb) + 0.145}] [expr {$r + $h}]
}

# Contacts on narrow diffusion that no wire touches need more Metal1 for the area rule.
proc widen_n {x} {rect metal1 [expr {$x - 0.13}] 0.97 [expr {$x + 0.13}] 1.33}
proc widen_p {x} {rect metal1 [expr {$x - 0.13}] 4.01 [expr {$x + 0.13}] 4.37}

# Strips are drawn last, from their lowest to their highest via.
proc v1 {x name} {
    set r [level $name]
    rect via1 [expr {$x - 0.10}] [expr {$r - 0.10}] [expr {$x + 0.10}] [expr {$r + 0.10}]
    lappend ::reached([format %.3f $x]) $r
}

proc strip {net x} {
    lappend ::pins($net) $x
}

proc gate_poly {x y0 y1} {
    rect poly [expr {$x - 0.065}] [level $y0] [expr {$x + 0.065}] [level $y1]
}

proc poly_row {name xa xb} {
    set r [level $name]
    rect poly [expr {min($xa, $xb) - 0.065}] [expr {$r - 0.065}] \
        [expr {max($xa, $xb) + 0.065}] [expr {$r + 0.065}]
}

proc pad {x name} {
    set r [level $name]
    rect poly [expr {$x - 0.15}] [expr {$r - 0.15}] [expr {$x + 0.15}] [expr {$r + 0.15}]
    rect pc [expr {$x - 0.08}] [expr {$r - 0.08}] [expr {$x + 0.08}] [expr {$r + 0.08}]
    rect metal1 [expr {$x - 0.145}] [expr {$r - 0.16}] [expr {$x + 0.145}] [expr {$r + 0.16}]
}

# shared N and P gate of one column, taken to its pin strip
proc ingate {net x {name R2} {y0 1.42} {y1 3.92}} {
    gate_poly $x $y0 $y1
    pad $x $name
    v1 $x $name
    strip $net $x
}

# output contacts at column c taken to the strip at column s
proc output {net c s} {
    pstub [at $c] R4
    nstub [at $c] R0
    bar R4 [at $c] [at $s]
    bar R0 [at $c] [at $s]
    v1 [at $s] R4
    v1 [at $s] R0
    strip $net [at $s]
}

# gates
proc inv {a y} {
    mos p 0.5 1 [at 0]
    mos n 0.3 1 [at 0]
    vdd [at 0]
    vss [at 0]
    output $y 2 3
    ingate $a [at 1]
}

proc nand2 {a b y} {
    mos p 0.5 2 [at 0]
    mos n 0.4 2 [at 0]
    vdd [at 0]
    vdd [at 4]
    vss [at 0]
    widen_n [at 2]
    pstub [at 2] R4
    bar R4 [at 2] [at 5]
    nstub [at 4] R0
    bar R0 [at 4] [at 5]
    v1 [at 5] R4
    v1 [at 5] R0
    strip $y [at 5]
    ingate $b [at 1]
    ingate $a [at 3]
}

proc nand3 {a b c y} {
    mos p 0.5 3 [at 0]
    mos n 0.5 3 [at 0]
    vdd [at 0]
    vdd [at 4]
    vss [at 0]
    pstub [at 2] R4
    pstub [at 6] R4
    bar R4 [at 2] [at 7]
    nstub [at 6] R0
    bar R0 [at 6] [at 7]
    v1 [at 7] R4
    v1 [at 7] R0
    strip $y [at 7]
    ingate $c [at 1]
    ingate $b [at 3]
    ingate $a [at 5]
}

proc nand4 {a b c d y} {
    mos p 0.5 4 [at 0]
    mos n 0.6 4 [at 0]
    vdd [at 0]
    vdd [at 4]
    vdd [at 8]
    vss [at 0]
    pstub [at 2] R4
    pstub [at 6] R4
    bar R4 [at 2] [at 9]
    nstub [at 8] R0
    bar R0 [at 8] [at 9]
    v1 [at 9] R4
    v1 [at 9] R0
    strip $y [at 9]
    ingate $d [at 1]
    ingate $c [at 3]
    ingate $b [at 5]
    ingate $a [at 7]
}

# Latch: input stage and output inverter share one diffusion, the keeper another.
# The clocked gates cross over (en on P of the input stage and on N of the keeper), so
# en runs in poly along R2 and enb in Metal1 along R3.
proc latch {d en enb q qb} {
    mos p 0.5 3 [at 0]
    mos n 0.3 3 [at 0]
    set keeper [at 8]
    mos p 0.22 2 $keeper
    mos n 0.16 2 $keeper
    set clocked [expr {$keeper + 0.285}]
    set middle [expr {$keeper + 0.57}]
    set held [expr {$keeper + 0.855}]
    set far [expr {$keeper + 1.14}]
    vdd [at 2]
    vdd $far
    vss [at 2]
    vss $far
    widen_n [at 4]
    widen_n $middle
    widen_p $middle

    # q
    pstub [at 0] R4
    nstub [at 0] R0
    bar R4 [at -1] [at 0]
    bar R0 [at -1] [at 0]
    v1 [at -1] R4
    v1 [at -1] R0
    strip $q [at -1]
    ingate $q $held R2 1.35 3.96

    # qb
    pstub [at 6] R4
    pstub $keeper R4
    nstub [at 6] R0
    nstub $keeper R0
    bar R4 [at 6] $keeper
    bar R0 [at 6] $keeper
    v1 [at 7] R4
    v1 [at 7] R0
    strip $qb [at 7]
    ingate $qb [at 1]

    ingate $d [at 3]

    # enb
    gate_poly [at 5] 1.42 R1
    pad [at 5] R1
    v1 [at 5] R1
    strip $enb [at 5]
    gate_poly $clocked R3 3.96
    pad $clocked R3
    bar R3 [at 5] $clocked
    v1 [at 5] R3

    # en
    gate_poly [at 5] R2 3.92
    poly_row R2 [at 5] $clocked
    gate_poly $clocked 1.35 R2
    pad $clocked R1
    v1 $clocked R1
    strip $en $clocked
}

# x1b = !(ramp & (cmp.d1b + cmpb.d1 + cto + x1)), then x1 = !x1b
proc first_change {cmp cmpb d1 d1b cto ramp x1 x1b} {
    mos p 0.5 1 [at -4]
    mos n 0.5 1 [at -4]
    mos p 0.8 2 [at 0]
    mos n 0.3 2 [at 0]
    mos p 0.8 4 [at 6]
    mos n 0.5 4 [at 6]
    mos p 0.5 1 [at 16]
    mos n 0.3 1 [at 16]
    foreach column {-4 12 16} {vdd [at $column]}
    foreach column {-4 16} {vss [at $column]}

    # x1b
    pstub [at -2] R4
    pstub [at 0] R4
    bar R4 [at -2] [at 0]
    v1 [at -1] R4
    foreach column {0 4 6 14} {nstub [at $column] R0}
    bar R0 [at -1] [at 14]
    v1 [at -1] R0
    strip $x1b [at -1]
    ingate $x1b [at 17]

    # n1 under the N diffusion, p2 over the P diffusion, p1 on R4
    foreach column {-2 2 10} {nstub [at $column] B}
    bar B [at -2] [at 10]
    foreach column {4 8} {pstub [at $column] T}
    bar T [at 4] [at 8]
    foreach column {6 10 14} {pstub [at $column] R4}
    bar R4 [at 6] [at 14]

    output $x1 18 19
    ingate $x1 [at 1]
    ingate $ramp [at -3]
    ingate $cto [at 3]
    ingate $cmpb [at 7]
    ingate $d1 [at 9]
    ingate $d1b [at 11]
    ingate $cmp [at 13]
}

# x2b = !(ramp & (x1d.(cmp.d2b + cmpb.d2) + x2)), then x2 = !x2b
proc second_change {cmp cmpb d2 d2b x1d ramp x2 x2b} {
    mos p 0.5 1 [at -4]
    mos n 0.5 1 [at -4]
    mos p 0.8 1 [at 0]
    mos n 0.3 1 [at 0]
    mos p 0.8 1 [at 4]
    mos n 0.5 1 [at 4]
    mos p 0.8 4 [at 8]
    mos n 0.5 4 [at 8]
    mos p 0.5 1 [at 18]
    mos n 0.3 1 [at 18]
    foreach column {-4 0 20} {vdd [at $column]}
    foreach column {-4 20} {vss [at $column]}

    # x2b
    pstub [at -2] R4
    pstub [at 4] R4
    bar R4 [at -2] [at 4]
    v1 [at 3] R4
    nstub [at 0] R0
    nstub [at 12] R0
    bar R0 [at 0] [at 12]
    v1 [at 3] R0
    strip $x2b [at 3]
    pstub [at 14] T
    bar T [at 14] [at 17]
    v1 [at 17] T
    strip $x2b [at 17]
    ingate $x2b [at 19]

    # p1 over the P diffusion, p2 on R4, n1 and n2 under the N diffusion
    foreach column {2 6 10} {pstub [at $column] T}
    bar T [at 2] [at 10]
    foreach column {8 12 16} {pstub [at $column] R4}
    bar R4 [at 8] [at 16]
    foreach column {-2 2 4} {nstub [at $column] B}
    bar B [at -2] [at 4]
    foreach column {6 8 16} {nstub [at $column] B}
    bar B [at 6] [at 16]

    # x2, with its inverter mirrored so that vdd and vss stay at the right edge
    output $x2 18 21
    ingate $x2 [at 1]

    ingate $ramp [at -3]
    ingate $x1d [at 5]
    ingate $d2b [at 9]
    ingate $cmp [at 11]
    ingate $cmpb [at 13]
    ingate $d2 [at 15]
}

# Pause: short pull-up, 4 um pull-down into slow, then two inverters. The pull-up sits over
# the long gate so that one poly line drives both.
proc pause {x1 x1d x1db slow} {
    mos n 0.15 1 [at 0] 4.0
    mos p 0.5 1 [at 2]
    mos p 0.5 2 [at 20]
    mos n 0.3 2 [at 20]
    vss [expr {[at 0] + 4.44}]
    vdd [at 4]
    vdd [at 22]
    vss [at 22]

    nstub [at 0] R0
    bar R0 [at 0] [at 1]
    v1 [at 1] R0
    pstub [at 2] R4
    bar R4 [at 1] [at 2]
    v1 [at 1] R4
    strip $slow [at 1]
    ingate $slow [at 21]
    ingate $x1 [at 3] R2 1.345 3.92

    output $x1d 20 19
    ingate $x1d [at 23]
    output $x1db 24 25
}

# The 4 x 4 um MIM of the pause, clear of all transistors. Its top plate is slow: TopMetal1
# runs out to a TopVia1 island left of the bottom plate and drops to Metal3 there.
proc pause_cap {x slow} {
    set ix [expr {$x + 0.73}]
    set iy $::track(5)
    set cx [expr {$ix + 3.15}]
    set cy 2.60
    set p [sg13g2::cap_cmim_defaults]
    dict set p w 4
    dict set p l 4
    box 0 0 0 0
    magic::gencell sg13g2::cap_cmim c1 {*}$p
    select cell c1
    lassign [box values] x0 y0 x1 y1
    move to [um [expr {$cx - ($x1 - $x0) / 2.0}]] [um [expr {$cy - ($y1 - $y0) / 2.0}]]
    select clear

    # top plate to the island
    rect metal6 [expr {$ix - 0.63}] [expr {$iy - 0.82}] [expr {$cx - 1.0}] [expr {$iy + 0.82}]
    rect via5 [expr {$ix - 0.31}] [expr {$iy - 0.31}] [expr {$ix + 0.31}] [expr {$iy + 0.31}]
    rect metal4 [expr {$ix - 0.20}] [expr {$iy - 0.20}] [expr {$ix + 0.20}] [expr {$iy + 0.20}]
    foreach layer {via3 via4} {
        rect $layer [expr {$ix - 0.10}] [expr {$iy - 0.10}] [expr {$ix + 0.10}] [expr {$iy + 0.10}]
    }
    lappend ::reach($slow) $ix

    # bottom plate down to the vss rail
    foreach layer {metal2 metal3 metal4} {
        rect $layer [expr {$cx - 0.37}] 0.10 [expr {$cx + 0.37}] 0.30
    }
    foreach layer {via1 via2 via3 via4} {
        rect $layer [expr {$cx - 0.10}] 0.10 [expr {$cx + 0.10}] 0.30
    }
    return [expr {$cx + 2.6}]
}

# gate whose odd columns run from lo to hi, two columns after the gate before it
proc place {lo hi gate args} {
    set c [expr {$::next - $lo}]
    set ::origin [expr {$::margin + $c * $::u}]
    $gate {*}$args
    set ::next [expr {$c + $hi + 2}]
}

# Metal3 tracks
for {set i 0} {$i <= 12} {incr i} {
    set track($i) [expr {0.26 + 0.42 * $i}]
}

open_cell ramp_control

# The latches and set gates sit together in the middle to keep cmp and cmpb short, each set
# gate next to the steering gates it feeds. The latch ends at 15: its keeper's dogbone
# contacts run 0.12 um past column 12.
set next 1
place 1 7 nand3 ramp x1b d1b cub
place 1 3 inv cub cu
place 1 7 nand3 ramp x1b d1 cdb
place 1 3 inv cdb cd
place 1 5 nand2 ramp x1b cab
place 1 3 inv cab ca
place -3 19 first_change cmp cmpb d1 d1b cto ramp x1 x1b
place 1 3 inv ramp rampb
place -1 15 latch cmp ramp rampb d1 d1b
place -1 15 latch cmp x1d x1db d2 d2b
place -3 21 second_change cmp cmpb d2 d2b x1d ramp x2 x2b
place 1 9 nand4 ramp x2b fen d2b fub
place 1 3 inv fub fu
place 1 9 nand4 ramp x2b fen d2 fdb
place 1 3 inv fdb fd
place 1 7 nand3 ramp x2b fen fab
place 1 3 inv fab fa
place 1 5 nand2 x1 x1db fen
place -1 25 pause x1 x1d x1db slow
set right [expr {[pause_cap [expr {$margin + ($next - 1) * $u}] slow] + 0.51}]

# rails, ties and well
set left 0
rect metal1 $left 0 $right 0.40
rect psd [expr {$left + 0.10}] 0.05 [expr {$right - 0.10}] 0.35
rect psc [expr {$left + 0.17}] 0.12 [expr {$right - 0.17}] 0.28
rect nwell $left 3.63 $right $height
rect metal1 $left 5.30 $right 5.70
rect nsd [expr {$left + 0.24}] 5.35 [expr {$right - 0.24}] 5.65
rect nsc [expr {$left + 0.31}] 5.42 [expr {$right - 0.31}] 5.58

# cmp and cmpb have an empty track between them over their common length, and each runs
# next to the latch outputs that follow it in phase. The slow-moving pause nets take the
# outer tracks. Track 0 stays free across the capacitor, where the bottom plate drops to
# the vss rail.
set routes {
    1 x1d
    2 {x1b x2 fub fdb fab}
    3 {d1b d2b}
    4 cmpb
    5 {cub cdb cab fen slow}
    6 cmp
    7 {d1 d2}
    8 {rampb x2b}
    9 ramp
    10 x1
    11 x1db
}
foreach {i nets} $routes {
    set last -1e9
    foreach net $nets {
        set xs [lsort -real $pins($net)]
        set ends $xs
        if {[info exists reach($net)]} {
            set ends [lsort -real [concat $xs $reach($net)]]
        }
        set x0 [expr {[lindex $ends 0] - 0.145}]
        set x1 [expr {[lindex $ends end] + 0.145}]
        if {$x0 < $last + 0.21} {
            error "track $i: $net runs into the net before it"
        }
        set last $x1
        rect metal3 $x0 [expr {$track($i) - 0.10}] $x1 [expr {$track($i) + 0.10}]
        foreach x $xs {
            rect via2 [expr {$x - 0.10}] [expr {$track($i) - 0.10}] \
                [expr {$x + 0.10}] [expr {$track($i) + 0.10}]
            lappend reached([format %.3f $x]) $track($i)
        }
    }
}

# Port labels at the top end of a strip, which runs up to the edge for them; the supplies
# at the left end of their rails. The inner nets x1 and x2 get plain labels for the probes.
proc port_label {net x y0 y1 layer {port 1}} {
    box [um [expr {$x - 0.10}]] [um $y0] [um [expr {$x + 0.10}]] [um $y1]
    label $net c $layer
    if {$port} {
        select area label
        port make
        select clear
    }
}
set top [expr {$height - 0.10}]
foreach net {cmp cmpb ramp cto cu cub cd cdb ca cab fu fub fd fdb fa fab d1 d1b x1 x2} {
    set x [lindex [lsort -real $pins($net)] 0]
    lappend reached([format %.3f $x]) [expr {$top - 0.145}]
    port_label $net $x [expr {$top - 0.20}] $top metal2 [expr {$net ni {x1 x2}}]
}
port_label vdd [expr {$left + 0.30}] 5.40 5.60 metal1
port_label vss [expr {$left + 0.30}] 0.10 0.30 metal1

# strips, at least 0.72 um long for the Metal2 area rule
foreach net [array names pins] {
    foreach x $pins($net) {
        set ys [lsort -real $reached([format %.3f $x])]
        set y0 [expr {[lindex $ys 0] - 0.145}]
        set y1 [expr {[lindex $ys end] + 0.145}]
        set short [expr {0.72 - ($y1 - $y0)}]
        if {$short > 0} {
            set y0 [expr {$y0 - $short / 2.0}]
            set y1 [expr {$y1 + $short / 2.0}]
        }
        rect metal2 [expr {$x - 0.10}] $y0 [expr {$x + 0.10}] $y1
    }
}

# The generator names its cells by their parameters, which other blocks may share.
foreach child [cellname list children ramp_control] {
    cellname rename $child ramp_control_$child
}

select top cell
puts "ramp_control: [box values]"
save ramp_control
writeall force
gds write ramp_control.gds
if {![info exists assembly]} { quit -noprompt }
