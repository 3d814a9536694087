# Steered coarse and fine charge pump, drawn from the kit's generators

set cell steered_source
source [file join [file dirname [file normalize [info script]]] draw.tcl]

# Metal1 stretched along a short strip, away from its gate, for the minimum area
proc pad {name k} {
    set x [sx $name $k]
    set y [yc $name]
    if {[gy $name] < $y} {
        m1 [- $x 0.145] [- $y 0.105] [+ $x 0.145] [+ $y 0.3]
    } else {
        m1 [- $x 0.145] [- $y 0.3] [+ $x 0.145] [+ $y 0.105]
    }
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
set right 21.8

# The NMOS half is drawn from vss up and the PMOS half mirrors it from vdd
# down, so every switch, cascode and unit of one half sits over its partner.

# sink units: xnr, two fingers of xnc, two of xnct (trim), xnm; fine sink xnf
device sink_units $n 1.0 1.02 w 1 l 2 nf 6 viasrc 0
device xnf $n 16.2 1.02 w 0.3 l 4 nf 1 viasrc 0

# NMOS cascodes on vbnc
device xnrc $n 1.0 4.9 w 1 l 0.5 nf 1 topc 0 botc 1
device xncc $n 3.0 4.9 w 1 l 0.5 nf 4 topc 0 botc 1 conn_gates 1
device xnmc $n 7.5 4.9 w 1 l 0.5 nf 1 topc 0 botc 1
device xnfc $n 9.5 4.9 w 0.3 l 0.5 nf 1 topc 0 botc 1

# NMOS switches: outp, source node, outn, then the dump switch
device sink_coarse $n 3.37 8.3 w 0.3 l 0.13 nf 2 topc 0 botc 1
device xncx $n 5.59 8.3 w 0.3 l 0.13 nf 1 topc 0 botc 1
device sink_fine $n 8.99 8.3 w 0.3 l 0.13 nf 2 topc 0 botc 1
device xnfx $n 11.3 8.3 w 0.3 l 0.13 nf 1 topc 0 botc 1

# PMOS switches
device source_coarse $p 3.06 10.63 w 0.5 l 0.13 nf 2
device xpcx $p 5.28 10.63 w 0.5 l 0.13 nf 1
device source_fine $p 8.68 10.63 w 0.5 l 0.13 nf 2
device xpfx $p 10.99 10.63 w 0.5 l 0.13 nf 1

# PMOS cascodes on vbpc
device xprc $p 0.69 13.59 w 2 l 0.5 nf 1
device xpcc $p 2.69 13.59 w 2 l 0.5 nf 4 conn_gates 1
device xpfc $p 9.19 14.99 w 0.6 l 0.5 nf 1

# source units: xpr, two fingers of xpc, two of xpct (trim); fine source xpf
device source_units $p 0.69 18.1 w 2 l 2 nf 5 topc 0 botc 1 viasrc 0
device xpf $p 15.89 18.1 w 0.6 l 4 nf 1 topc 0 botc 1 viasrc 0

# rails, with substrate and well ties along them
rail 0 0.6 0 $right p
rail 20.95 21.55 0 $right n
rect nwell 0 10.6 $right 22.0

# supplies and gate bars of the unit rows
foreach k {1 3 5} {m1v [sx sink_units $k] 0.3 [yc sink_units]}
m1v [sx xnf 1] 0.3 [yc xnf]
foreach k {1 3 5} {m1v [sx source_units $k] [yc source_units] 21.25}
m1v [sx xpf 1] [yc xpf] 21.25
foreach name {sink_units source_units} {
    m1 [gx $name 0] [- [gy $name] 0.08] [gx $name 2] [+ [gy $name] 0.08]
    m1 [gx $name 3] [- [gy $name] 0.08] [gx $name 4] [+ [gy $name] 0.08]
}

# cascode gate bars
m1 [gx xnrc 0] [- [gy xnrc] 0.08] [gx xnfc 0] [+ [gy xnrc] 0.08]
m1 [gx xprc 0] [- [gy xprc] 0.08] [gx xpfc 0] [+ [gy xprc] 0.08]

# short strips
foreach {name k} {xnf 0 xnfc 0 xnfc 1 sink_coarse 0 sink_coarse 1 sink_coarse 2 xncx 0 xncx 1
        sink_fine 0 sink_fine 1 sink_fine 2 xnfx 0 xnfx 1} {
    pad $name $k
}

# straight runs between rows: reference legs, source nodes, outputs, vbp
m2v [sx sink_units 0] [yc sink_units] [yc xnrc]
m2v [sx source_units 0] [yc xprc] [yc source_units]
foreach {lower k_lower upper k_upper} {
    xncc 1 sink_coarse 1  xnfc 0 sink_fine 1  source_coarse 1 xpcc 1  source_fine 1 xpfc 0
    sink_coarse 0 source_coarse 0  sink_coarse 2 source_coarse 2  xncx 0 xpcx 0
    sink_fine 0 source_fine 0  sink_fine 2 source_fine 2  xnfx 0 xpfx 0} {
    m2v [sx $lower $k_lower] [yc $lower] [yc $upper]
}
m2v [sx xnmc 0] [yc xnmc] 17.7

# gate contacts
set vbn_bar [gate sink_units 1]
set vbn_xnm [gate sink_units 5]
set cmc_xnct [gate sink_units 4]
set cmc_xnf [gate xnf 0]
set vbnc [gate xnrc 0]
set cd [gate sink_coarse 0 -0.7]
set cu [gate sink_coarse 1 0.7]
set cab [gate xncx 0 0.7]
set fd [gate sink_fine 0 -0.7]
set fu [gate sink_fine 1 0.7]
set fab [gate xnfx 0 0.7]
set cub [gate source_coarse 0 -0.7]
set cdb [gate source_coarse 1 0.7]
set ca [gate xpcx 0 0.7]
set fub [gate source_fine 0 -0.7]
set fdb [gate source_fine 1 0.7]
set fa [gate xpfx 0 0.7]
set vbpc [gate xprc 0]
set vbp_bar [gate source_units 1]
set cmcp_xpct [gate source_units 4]
set cmcp_xpf [gate xpf 0]

set edge [- $right 0.2]

# channel over the sink units
track 3.0 [strip xnrc 1] $vbn_bar $vbn_xnm {0.2}
track 3.5 [strip sink_units 2] [strip sink_units 4] [strip xncc 0] [strip xncc 2] [strip xncc 4]
track 3.5 $cmc_xnct $cmc_xnf $edge
track 4.0 [strip xnf 0] [strip xnfc 1]
track 4.0 $vbnc {0.2}
track 4.5 [strip sink_units 6] [strip xnmc 1]

# NMOS switch gates and source nodes
track 6.45 [list [sx xnfc 0] [yc xnfc]] [strip xnfx 1]
track 6.9 $cd {0.2}
track 6.9 [list [sx xncc 1] [yc xncc]] [strip xncc 3] [strip xncx 1]
track 6.9 $fab $edge
track 7.4 $cu {0.2}
track 7.4 $fu $edge
track 7.9 $cab {0.2}
track 7.9 $fd $edge

# outputs, dump between outp and outn so each sees the same neighbours
track 9.6 [list [sx sink_coarse 0] [yc sink_coarse]] [list [sx sink_fine 0] [yc sink_fine]] $edge
track 10.1 [list [sx xncx 0] [yc xncx]] [list [sx xnfx 0] [yc xnfx]] $edge
track 10.6 [list [sx sink_coarse 2] [yc sink_coarse]] [list [sx sink_fine 2] [yc sink_fine]] $edge

# PMOS switch gates and source nodes
track 12.3 $cub {0.2}
track 12.3 [list [sx xpcc 1] [yc xpcc]] [strip xpcc 3] [strip xpcx 1]
track 12.3 $fa $edge
track 12.8 $cdb {0.2}
track 12.8 $fdb $edge
track 13.3 $ca {0.2}
track 13.3 $fub $edge
track 13.75 [list [sx xpfc 0] [yc xpfc]] [strip xpfx 1]

# channel under the source units
track 16.7 [strip xpf 0] [strip xpfc 1]
track 16.7 $vbpc {0.2}
track 17.2 [strip source_units 2] [strip source_units 4] [strip xpcc 0] [strip xpcc 2] [strip xpcc 4]
track 17.2 $cmcp_xpct $cmcp_xpf $edge
track 17.7 [strip xprc 1] $vbp_bar [list [sx xnmc 0] 17.7] {0.2}

# ports
set index 0
foreach {name layer x y} [list \
        outp metal3 $edge 9.6  outn metal3 $edge 10.6  dump metal3 $edge 10.1 \
        vbn metal3 0.3 3.0  vbnc metal3 0.3 4.0  vbpc metal3 0.3 16.7 \
        cmc metal3 $edge 3.5  vbp metal3 0.3 17.7  cmcp metal3 $edge 17.2 \
        cu metal3 0.3 7.4  cub metal3 0.3 12.3  cd metal3 0.3 6.9  cdb metal3 0.3 12.8 \
        ca metal3 0.3 13.3  cab metal3 0.3 7.9 \
        fu metal3 $edge 7.4  fub metal3 $edge 13.3  fd metal3 $edge 7.9  fdb metal3 $edge 12.8 \
        fa metal3 $edge 12.3  fab metal3 $edge 6.9 \
        vdd metal1 [/ $right 2] 21.5  vss metal1 [/ $right 2] 0.05] {
    pin $name $layer $x $y [incr index]
}

select top cell
writeall force
gds write $cell.gds
if {![info exists assembly]} { quit -noprompt }
