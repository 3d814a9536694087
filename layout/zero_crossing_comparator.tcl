# Zero-crossing comparator of the CBSC integrators, drawn from the kit's generators

set cell zero_crossing_comparator
source [file join [file dirname [file normalize [info script]]] draw.tcl]

# a strip joined on Metal1 to its own gate contact row (diode or dummy)
proc tie {name k} {
    set x [sx $name $k]
    set y [gy $name]
    if {$y > [yc $name]} {
        m1v $x [yc $name] [+ $y 0.08]
    } else {
        m1v $x [- $y 0.08] [yc $name]
    }
}

# extra Metal1 beside a short strip, for the minimum area
proc widen {name k dx} {
    set x [sx $name $k]
    m1 [- $x 0.145] [- [yc $name] 0.105] [+ $x 0.145] [+ [yc $name] 0.105]
    m1 $x [- [yc $name] 0.105] [+ $x $dx] [+ [yc $name] 0.105]
}

proc rail {y1 y2 x1 x2 tap} {
    m1 $x1 $y1 $x2 $y2
    set ym [/ [+ $y1 $y2] 2.0]
    if {$tap eq "p"} {
        rect psd [+ $x1 0.1] [- $ym 0.15] [- $x2 0.1] [+ $ym 0.15]
        rect psc [+ $x1 0.17] [- $ym 0.08] [- $x2 0.17] [+ $ym 0.08]
    } else {
        rect nsd [+ $x1 0.4] [- $ym 0.15] [- $x2 0.4] [+ $ym 0.15]
        rect nsc [+ $x1 0.47] [- $ym 0.08] [- $x2 0.47] [+ $ym 0.08]
    }
}

open_cell $cell
set n sg13_lv_nmos
set p sg13_lv_pmos
set right 29.7

# tail mirror on one gate: xmbias and ten xmtail units, then ten units and xmpbias
device tail_low $n 1.5 1.0 w 8 l 2 nf 11 conn_gates 1 viasrc 0
device tail_high $n 1.5 11.05 w 8 l 2 nf 11 conn_gates 1 viasrc 0 topc 0 botc 1

# sinks on vss: xmndiode with both xmtail_m units
device sink_bias $n 1.5 20.82 w 4 l 4 nf 3 conn_gates 1

# Input pair as xmin_p xmin_n xmin_n xmin_p. The dummies sit on their own
# diffusion with every terminal on vss, so LVS drops them and the pair's
# drains carry no extra gate. Then xmsense_p with xmsense_n, xmcasd, and
# xmm_n with xmm_p.
device dummy_left $n 1.5 28.2 w 4 l 0.5 nf 1 topc 0 botc 1 viasrc 0 viadrn 0
device pair $n 2.98 28.2 w 4 l 0.5 nf 4 topc 0 botc 1
device dummy_right $n 7.1 28.2 w 4 l 0.5 nf 1 topc 0 botc 1 viasrc 0 viadrn 0
device replica $n 9.0 28.2 w 1 l 0.5 nf 2 topc 0 botc 1
device xmcasd $n 11.5 28.39 w 0.5 l 2 nf 1
# The generator leaves the gate contact of this narrow device too close to the
# source and drain Metal1, so it is moved out by 0.1 um.
device xmfeedback $n 19.1 28.39 w 0.15 l 6 nf 1 gate_to_polycont 0.32

# Output stage under the PMOS row
# The transimpedance and decision nodes carry only a few uA, so every fF on them costs
# delay, and most of all what couples one of them to the next stage's output. xmm_n with
# xmm_p, both sinks and xmout_n/xmoutb_n sit just below the devices they drive or load, the
# sum, tia and decide wiring keep to columns of their own from west to east, and the
# output inverter's halves share columns.
device stage2 $n 16.1 34.7 w 4 l 0.5 nf 2
device xmtia_sink $n 21.01 29.5 w 3.72 l 4 nf 1 topc 0 botc 1 viadrn 0
device xmdecide_sink $n 19.83 34.7 w 3.72 l 4 nf 1 viadrn 0
device inverter_n $n 27.61 37.8 w 0.6 l 0.13 nf 2 viasrc 0

# cascodes over the pair
device xmcas_n $n 2.98 34.65 w 4 l 0.5 nf 2 topc 0 botc 1 conn_gates 1
device xmcas_p $n 5.34 34.65 w 4 l 0.5 nf 2 topc 0 botc 1 conn_gates 1

# PMOS row: xmpdiode with xmnfeed, xmcasp, xmsource_n with xmsource_p,
# xmsense, xmload_n with xmload_p, xmmirror with xmmirror_out, xmtia, xmdecide,
# xmhold, xmout_p with xmoutb_p
device pbias $p 1.5 42.95 w 1.5 l 1 nf 2 topc 0 botc 1 conn_gates 1 viasrc 0
device xmcasp $p 6.4 42.95 w 0.75 l 1 nf 1 topc 0 botc 1 viasrc 0
device sources $p 9.0 42.95 w 6 l 1 nf 2 topc 0 botc 1 conn_gates 1 viasrc 0
device xmsense $p 12.8 42.95 w 2 l 1 nf 1 topc 0 botc 1 viasrc 0
device loads $p 15.2 42.95 w 4 l 0.5 nf 2 topc 0 botc 1 viasrc 0
device mirror $p 18.2 42.95 w 1 l 0.13 nf 2 topc 0 botc 1 conn_gates 1 viasrc 0
device xmtia $p 20.7 42.95 w 1 l 0.13 nf 1 topc 0 botc 1 viadrn 0
device xmdecide $p 22.45 42.95 w 1 l 0.13 nf 1 topc 0 botc 1 viadrn 0
device xmhold $p 23.9 42.95 w 0.3 l 0.13 nf 1 topc 0 botc 1 viasrc 0
device inverter_p $p 27.3 42.95 w 1.2 l 0.13 nf 2 topc 0 botc 1 viasrc 0

# rails, with substrate and well ties along them
rail 0 0.6 0 $right p
rail 19.95 20.55 0 $right p
rail 49.9 50.5 0 $right n
rect nwell 0 42.6 $right 50.95
m1 [- $right 0.4] 0 $right 34.4

# tail rows
foreach k {1 3 5 7 9 11} {
    m1v [sx tail_low $k] 0.3 [yc tail_low]
    m1v [sx tail_high $k] [yc tail_high] 20.25
}
tie tail_low 0
m1 0.2 [- [gy tail_low] 0.08] [sx tail_low 0] [+ [gy tail_low] 0.08]
m1 0.2 [- [gy tail_high] 0.08] [sx tail_high 0] [+ [gy tail_high] 0.08]
m1 0.2 [gy tail_low] 0.5 [gy tail_high]
set points {}
foreach k {2 4 6 8 10} {
    lappend points [strip tail_low $k] [strip tail_high $k]
}
track 10.1 {*}$points
track 10.6 [strip tail_high 0] {0.9 39.7}

# sinks
foreach {name k} {sink_bias 1 sink_bias 3} {
    m1v [sx $name $k] 20.25 [yc $name]
}
tie sink_bias 0

# output stage: bias_n up the west side to both sink gates, sources to a vss bar that
# joins the east strap, inverter gates in poly straight up to the PMOS halves
set bias_riser 20.6
m1 [sx sink_bias 3] [- [gy sink_bias] 0.08] $bias_riser [+ [gy sink_bias] 0.08]
via1 $bias_riser [gy sink_bias]
m2v $bias_riser [gy sink_bias] [gy xmdecide_sink]
foreach name {xmtia_sink xmdecide_sink} {
    via1 $bias_riser [gy $name]
    m1 $bias_riser [- [gy $name] 0.08] [gx $name 0] [+ [gy $name] 0.08]
}
m1 [- [sx xmdecide_sink 0] 0.15] 34.1 $right 34.4
m1v [sx xmtia_sink 0] [yc xmtia_sink] 34.4
m1v [sx xmdecide_sink 0] 34.1 [yc xmdecide_sink]
m1v [sx inverter_n 1] 34.1 [yc inverter_n]
foreach k {0 1} {
    set x [gx inverter_n $k]
    rect poly [- $x 0.065] [gy inverter_n] [+ $x 0.065] [gy inverter_p]
    m1 [- $x 0.13] [- [gy inverter_n] 0.08] [+ $x 0.13] [+ [gy inverter_n] 0.28]
}
rect metal2 [- [sx xmtia_sink 1] 0.1] [yc xmfeedback] [+ [sx xmfeedback 1] 0.1] [yc xmtia_sink]

# input stage
foreach name {dummy_left dummy_right} {
    tie $name 0
    tie $name 1
    m1 [sx $name 0] [- [gy $name] 0.105] [sx $name 1] [+ [gy $name] 0.105]
    set vss_$name [gate $name 0]
}
foreach k {0 1 2 3} {set pair_gate($k) [gate pair $k]}
set replica_inp [gate replica 0]
set replica_inn [gate replica 1]
tie xmcasd 0
m1 [sx xmcasd 0] [- [gy xmcasd] 0.08] [gx xmcasd 0] [+ [gy xmcasd] 0.08]
set stage2_pre_n [gate stage2 0]
set stage2_pre_p [gate stage2 1]
widen xmfeedback 0 -0.4
widen xmfeedback 1 0.4

# xmfeedback gate up to the vdd rail, east of the output stage's columns and clear of the
# tia riser below the PMOS row
set feedback_low 26.9
set feedback_high 26.15
m1 [gx xmfeedback 0] [- [gy xmfeedback] 0.08] $feedback_low [+ [gy xmfeedback] 0.08]
via1 $feedback_low [gy xmfeedback]
m2v $feedback_low [gy xmfeedback] 39.55
rect metal2 $feedback_high 39.35 [+ $feedback_low 0.1] 39.55
m2v $feedback_high 39.35 50.2
via1 $feedback_high 50.2

# channel between sinks and input stage, with risers to the PMOS channel
set tail_riser [sx tail_high 4]
track 25.7 [strip sink_bias 1] $vss_dummy_left $vss_dummy_right
track 25.7 [strip sink_bias 2] [strip stage2 1]
track 26.25 [list $tail_riser [yc tail_high]] [strip pair 1] [strip pair 3] \
    [strip replica 0] [strip xmcasd 1]
track 26.25 [strip sink_bias 0] {0.4 40.25}
track 26.8 $pair_gate(1) $pair_gate(2) $replica_inn {0.2}
track 27.35 $pair_gate(0) $pair_gate(3) $replica_inp {0.2}

# Two tail vias this close break the Via2 spacing, so the replica's second
# source joins the tail riser on Metal2 instead.
m2v [sx replica 2] 26.105 [yc replica]
rect metal2 [sx replica 2] 26.105 $tail_riser 26.395

# cascodes and the channel under them
m1 [sx xmcas_n 2] [- [gy xmcas_n] 0.08] [sx xmcas_p 0] [+ [gy xmcas_n] 0.08]
set cascode_gate [gate xmcas_n 0]
track 33.2 [strip pair 2] [strip xmcas_p 0] [strip xmcas_p 2]
track 33.75 [strip pair 0] [strip pair 4] [strip xmcas_n 0] [strip xmcas_n 2]
track 34.25 $cascode_gate [strip xmcasd 0]

# PMOS row: sources up to vdd, diodes and shared gates on Metal1
foreach {name k} {pbias 1 xmcasp 1 sources 1 xmsense 1 loads 1 mirror 1 xmtia 0 xmdecide 0 xmhold 1 inverter_p 1} {
    m1v [sx $name $k] [yc $name] 50.2
}
widen xmhold 0 -0.4
tie pbias 0
tie mirror 0
tie xmsense 0
tie loads 0
tie loads 2
m1 [sx xmsense 0] [- [gy xmsense] 0.08] [gx xmsense 0] [+ [gy xmsense] 0.08]
m1 [sx loads 0] [- [gy loads] 0.08] [gx loads 0] [+ [gy loads] 0.08]
m1 [gx loads 1] [- [gy loads] 0.08] [sx loads 2] [+ [gy loads] 0.08]
m1 [sx pbias 2] [- [gy pbias] 0.08] [gx xmcasp 0] [+ [gy pbias] 0.08]
m1 [sx sources 2] [- [gy sources] 0.08] [gx xmsense 0] [+ [gy sources] 0.08]
set sum_p [gate xmtia 0 -0.7]
set tia_p [gate xmdecide 0 -0.7]
set en_p [gate xmhold 0 0.45]
set out_p [gate inverter_p 1 0.7]
m1 [- [gx inverter_p 0] 0.13] [- [gy inverter_p] 0.28] [+ [gx inverter_p 0] 0.13] [+ [gy inverter_p] 0.08]

# channel under the PMOS row
track 39.7 [strip pbias 0] {0.9 39.7}
track 39.7 [strip xmcasp 0] [list [sx xmcasd 0] 34.25]
track 39.7 [strip stage2 0] [strip mirror 0]
track 38.6 [strip xmtia 1] $tia_p [strip xmtia_sink 1]
track 40.25 [strip pbias 2] {0.4 40.25}
track 40.25 [strip replica 1] [strip xmsense 0]
track 40.25 [strip stage2 2] [strip xmfeedback 0] [strip mirror 2] $sum_p
track 40.25 [strip xmdecide 1] [strip xmhold 0] [strip xmdecide_sink 1]

# decide to the output inverter on Metal1 from the east riser, under no output wiring
set decide_y 39.45
via1 [sx xmdecide_sink 1] $decide_y
m1 [sx xmdecide_sink 1] [- $decide_y 0.08] [+ [gx inverter_n 0] 0.13] [+ $decide_y 0.08]
m1 [- [gx inverter_n 0] 0.13] [gy inverter_n] [+ [gx inverter_n 0] 0.13] [+ $decide_y 0.08]
track 40.8 [strip xmcas_n 1] [strip sources 0] [strip loads 0] $stage2_pre_n
track 40.8 $en_p [- $right 0.2]
track 41.35 [strip xmcas_p 1] [strip sources 2] [strip loads 2] $stage2_pre_p
track 41.35 [strip inverter_p 0] $out_p [strip inverter_n 0] [- $right 0.2]
track 41.9 [strip inverter_p 2] [strip inverter_n 2] [- $right 0.2]

# ports and probed nets
pin inp metal3 0.3 27.35 1
pin inn metal3 0.3 26.8 2
pin out metal3 [- $right 0.25] 41.35 3
pin outb metal3 [- $right 0.25] 41.9 4
pin en metal3 [- $right 0.25] 40.8 5
pin ibias metal1 0.35 10.3 6
pin vdd metal1 [/ $right 2] 50.45 7
pin vss metal1 [/ $right 2] 0.05 8
pin tia metal3 24.0 38.6
pin sum metal3 18.5 40.25

select top cell
writeall force
gds write $cell.gds
if {![info exists assembly]} { quit -noprompt }
