# cmfb_amp layout: kit device generators, hand-placed, wired with box and paint
drc off
snap internal

# start from an empty cell even if an older cmfb_amp.mag is lying in the folder
file delete -force cmfb_amp.mag
load cmfb_amp

# geometry helpers, in um
proc f {value} { return [format %.3f $value] }

proc rect {layer x1 y1 x2 y2} {
    box [f [expr {min($x1, $x2)}]]um [f [expr {min($y1, $y2)}]]um [f [expr {max($x1, $x2)}]]um [f [expr {max($y1, $y2)}]]um
    paint $layer
}

proc hwire {layer y x1 x2 {width 0.2}} {
    set half [expr {$width / 2.0}]
    rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

proc vwire {layer x y1 y2 {width 0.3}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

proc via1 {x y} { rect m2contact [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}] }
proc via2 {x y} { rect m3contact [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}] }
proc via3 {x y} { rect via3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}] }

# li to met1, with met1 0.06 um past the cut on every side
proc mcon {x y} {
    rect viali [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect metal1 [expr {$x - 0.145}] [expr {$y - 0.145}] [expr {$x + 0.145}] [expr {$y + 0.145}]
}

proc label_at {name layer x y} {
    box [f $x]um [f $y]um [f $x]um [f $y]um
    label $name n $layer
}

# devices, placed by their centre
array set device {}

proc place {name model w l cx cy} {
    global device
    box 0 0 0 0
    set params [sky130::sky130_fd_pr__${model}_defaults]
    dict set params w $w
    dict set params l $l
    magic::gencell sky130::sky130_fd_pr__$model $name {*}$params
    select cell $name
    lassign [box values] x1 y1 x2 y2
    # internal units are 5 nm
    set llx [expr {$cx - ($x2 - $x1) / 400.0}]
    set lly [expr {$cy - ($y2 - $y1) / 400.0}]
    move to [f $llx]um [f $lly]um
    select clear
    set device($name) [list [string index $model 0] $cx $cy $w $l]
}

proc geometry {name} { global device; return $device($name) }

# x of the source or drain strip, side L or R
proc sdx {name side} {
    lassign [geometry $name] kind cx cy w l
    set offset [expr {$l / 2.0 + 0.145}]
    return [expr {$side eq "L" ? $cx - $offset : $cx + $offset}]
}

# y of the gate contact, side top or bot
proc pady {name side} {
    lassign [geometry $name] kind cx cy w l
    set offset [expr {$w / 2.0 + ($kind eq "n" ? 0.275 : 0.32)}]
    return [expr {$side eq "top" ? $cy + $offset : $cy - $offset}]
}

proc ringx {name side} {
    lassign [geometry $name] kind cx cy w l
    set offset [expr {$l / 2.0 + 0.715}]
    return [expr {$side eq "L" ? $cx - $offset : $cx + $offset}]
}

proc ringy {name side} {
    lassign [geometry $name] kind cx cy w l
    set offset [expr {$w / 2.0 + ($kind eq "n" ? 0.785 : 0.83)}]
    return [expr {$side eq "top" ? $cy + $offset : $cy - $offset}]
}

proc centre {name} { lassign [geometry $name] kind cx cy; return [list $cx $cy] }

# strip to a met2 track at height y
proc tap_sd {name side y} { via1 [sdx $name $side] $y }

# gate contact to a met2 track along the row
proc tap_gate {name side} { lassign [centre $name] cx cy; via1 $cx [pady $name $side] }

# source strip to the guard ring beside it, at mid height
proc tie_source {name side} {
    lassign [centre $name] cx cy
    set strip [sdx $name $side]
    set ring [ringx $name $side]
    rect metal1 $strip [expr {$cy - 0.115}] $ring [expr {$cy + 0.115}]
    mcon $ring $cy
}

# met1 from a strip end into the gate contact, for a diode
proc diode {name side} {
    lassign [geometry $name] kind cx cy w l
    set strip [sdx $name $side]
    set top [pady $name top]
    set inner [expr {$side eq "L" ? $strip + 0.2 : $strip - 0.2}]
    rect metal1 [expr {$strip - 0.115}] [expr {$cy + $w / 2.0 - 0.1}] [expr {$strip + 0.115}] [expr {$top + 0.115}]
    rect metal1 $strip [expr {$top - 0.115}] $inner [expr {$top + 0.115}]
}

# channel: one met3 vertical per net, met2 tracks come in from the rows
array set channel {gs 41.5 cmc 42.2 vbp 42.9 vss 43.6 vdd 44.3 vbn 45.0 vcn 45.7 vcp 46.4 fx 47.1 fy 47.8 xm 48.5 vbq 49.2}
array set reach {}

proc note_reach {net y} {
    global reach
    if {![info exists reach($net)]} { set reach($net) [list $y $y] }
    lassign $reach($net) low high
    set reach($net) [list [expr {min($low, $y)}] [expr {max($high, $y)}]]
}

proc track {net y x2} {
    global channel
    hwire metal2 $y $channel($net) $x2
    via2 $channel($net) $y
    note_reach $net $y
}

proc rail {net y x2} {
    global channel
    hwire metal1 $y $channel($net) $x2 0.23
    via1 $channel($net) $y
    via2 $channel($net) $y
    note_reach $net $y
}

# ---------------------------------------------------------------
# row 1: bias sinks, sense pairs with dummies, tails, vbq sink (bottoms of the guard rings at y = 2)

place MBPN nfet_01v8 1.5 1 51.8 3.62
place MBN nfet_01v8 0.5 4 56.4 3.12

set sense {DUML MSA MRA MRB MSB DUMR}
set x 61.0
foreach name $sense {
    place $name nfet_01v8_lvt 4 1 $x 4.87
    set x [expr {$x + 2.43}]
}
place MTA nfet_01v8 6.5 1 76.75 6.12
place MTB nfet_01v8 6.5 1 79.18 6.12
place MQN nfet_01v8 3 1 82.28 4.37
place MCBN nfet_01v8 1.5 1 85.31 3.62

# dummies: every terminal to the ring
foreach name {DUML DUMR} {
    tie_source $name L
    tie_source $name R
    lassign [centre $name] cx cy
    set top [pady $name top]
    set ring [ringy $name top]
    rect metal1 [expr {$cx - 0.48}] [expr {$top - 0.115}] [expr {$cx + 0.48}] [expr {$ring + 0.115}]
    mcon $cx $ring
}

# sense pair drains and sources
tap_sd MSA L 3.10
tap_sd MRA L 3.10
tap_sd MTA R 3.10
hwire metal2 3.10 [sdx MSA L] [sdx MTA R]
tap_sd MRB R 3.55
tap_sd MSB R 3.55
tap_sd MTB L 3.55
hwire metal2 3.55 [sdx MRB R] [sdx MTB L]
tap_sd MRA R 4.00
tap_sd MRB L 4.00
track fy 4.00 [sdx MRB L]
tap_sd MSA R 4.45
tap_sd MSB L 4.45
track fx 4.45 [sdx MSB L]
tie_source MTA L
tie_source MTB R

# vref joins the two reference gates
set vref_y [pady MRA bot]
rect metal1 [lindex [centre MRA] 0] [expr {$vref_y - 0.115}] [lindex [centre MRB] 0] [expr {$vref_y + 0.115}]

# tail and bias gates on vbn
foreach name {MBPN MTA MTB MQN MCBN} { tap_gate $name bot }
track vbn [pady MTA bot] [lindex [centre MCBN] 0]

# vbq sink
tie_source MQN R
tap_sd MQN L 5.20
track vbq 5.20 [sdx MQN L]

# cascode bias sinks
tie_source MBPN L
tap_sd MBPN R 3.55
track vcp 3.55 [sdx MBPN R]
tie_source MBN L
diode MBN R
tap_sd MBN R 3.10
track vcn 3.10 [sdx MBN R]

# cmc replica sink, up to the replica diode on met3
tie_source MCBN R
tap_sd MCBN L 3.62
hwire metal2 3.62 [sdx MCBN L] 87.0
via2 87.0 3.62

rail vss 2.085 86.6
foreach name {MBPN MBN DUML MSA MRA MRB MSB DUMR MTA MTB MQN MCBN} {
    lassign [centre $name] cx cy
    mcon $cx [ringy $name bot]
}

# ---------------------------------------------------------------
# row 2: output mirror, X Y Y X (bottoms of the guard rings at y = 8.3)

set mirror {MNBX1 MNBY1 MNBY2 MNBX2}
set x 52.3
foreach name $mirror {
    place $name nfet_01v8 4 2 $x 11.17
    set x [expr {$x + 3.43}]
}
set cascode {MNCX1 MNCY1 MNCY2 MNCX2}
set x 66.19
foreach name $cascode {
    place $name nfet_01v8 2 1 $x 10.17
    set x [expr {$x + 2.43}]
}

foreach name $mirror { tie_source $name L }
foreach name {MNBX1 MNBX2 MNCX1 MNCX2} { tap_sd $name [expr {[string match MNB* $name] ? "R" : "L"}] 9.40 }
hwire metal2 9.40 [sdx MNBX1 R] [sdx MNCX2 L]
foreach name {MNBY1 MNBY2 MNCY1 MNCY2} { tap_sd $name [expr {[string match MNB* $name] ? "R" : "L"}] 9.85 }
hwire metal2 9.85 [sdx MNBY1 R] [sdx MNCY2 L]
foreach name {MNCX1 MNCX2} { tap_sd $name R 10.30 }
track xm 10.30 [sdx MNCX2 R]
foreach name {MNCY1 MNCY2} { tap_sd $name R 10.75 }
track cmc 10.75 [sdx MNCY2 R]

foreach name $mirror { tap_gate $name top }
track xm [pady MNBX1 top] [lindex [centre MNBX2] 0]
foreach name $cascode { tap_gate $name bot }
track vcn [pady MNCX1 bot] [lindex [centre MNCX2] 0]

rail vss 8.385 75.0
foreach name [concat $mirror $cascode] {
    lassign [centre $name] cx cy
    mcon $cx [ringy $name bot]
}

# ---------------------------------------------------------------
# row 3: folding cascodes X Y Y X, vcp diode, PD pull-up (tops of the guard rings at y = 32)

set folding {MCX1 MCY1 MCY2 MCX2}
set x 51.65
foreach name $folding {
    place $name pfet_01v8_lvt 15 0.7 $x 23.585
    set x [expr {$x + 2.13}]
}
place MBP pfet_01v8_lvt 0.72 0.7 60.84 30.725
place MPD pfet_01v8 1 0.35 63.465 30.585
place MPDQ pfet_01v8 1 0.35 65.245 30.585

foreach name {MCX1 MCX2} { tap_sd $name L 29.285 }
track fx 29.285 [sdx MCX2 L]
foreach name {MCY1 MCY2} { tap_sd $name L 29.735 }
track fy 29.735 [sdx MCY2 L]
foreach name {MCX1 MCX2} { tap_sd $name R 30.185 }
track xm 30.185 [sdx MCX2 R]
foreach name {MCY1 MCY2} { tap_sd $name R 30.635 }
tap_sd MPD R 30.635
track cmc 30.635 [sdx MPD R]

foreach name $folding { tap_gate $name top }
tie_source MBP L
diode MBP R
tap_gate MBP top
track vcp [pady MBP top] [lindex [centre MBP] 0]
tie_source MPD L

# MPDQ shares MPD's gate and rises to the vbq track of row 4 on met3
tie_source MPDQ L
rect metal1 [lindex [centre MPD] 0] [expr {[pady MPD top] - 0.115}] [lindex [centre MPDQ] 0] [expr {[pady MPD top] + 0.115}]
set riser [sdx MPDQ R]
via1 $riser 30.45
vwire metal2 $riser 30.45 31.2
via2 $riser 31.2
vwire metal3 $riser 31.0 37.2
via2 $riser 37.0

rail vdd 31.915 66.2
foreach name [concat $folding MBP MPD MPDQ] {
    lassign [centre $name] cx cy
    mcon $cx [ringy $name top]
}

# ---------------------------------------------------------------
# row 4: folding sources X Y Y X, the vcn bias source, the DC gain pair, the vbq diode and the cmc
# replica (tops of the guard rings at y = 44.5)

set sources {MPX1 MPY1 MPY2 MPX2}
set x 52.3
foreach name $sources {
    place $name pfet_01v8_lvt 10 1 $x 38.585
    set x [expr {$x + 2.43}]
}
place MBNP pfet_01v8_lvt 5 2 66.69 41.085
place MPXB pfet_01v8_lvt 27 2 70.72 30.085
place MPYB pfet_01v8_lvt 27 2 74.15 30.085
place MQ pfet_01v8_lvt 10 1 78.18 38.585
place MCB pfet_01v8_lvt 12 2 82.21 37.585

foreach name [concat $sources MBNP MPXB MPYB MQ MCB] { tie_source $name L }
foreach name {MPX1 MPX2 MPXB} { tap_sd $name R 43.135 }
track fx 43.135 [sdx MPXB R]
foreach name {MPY1 MPY2 MPYB} { tap_sd $name R 42.685 }
track fy 42.685 [sdx MPYB R]
tap_sd MBNP R 42.235
track vcn 42.235 [sdx MBNP R]

foreach name {MPX1 MPX2} { tap_gate $name top }
track vbq [pady MPX2 top] [lindex [centre MPX2] 0]
diode MQ R
tap_sd MQ R 37.0
track vbq 37.0 [sdx MQ R]
tap_gate MBNP bot
track vbp [pady MBNP bot] [lindex [centre MBNP] 0]

# MPXB's gate and the replica diode meet on the met3 riser right of the rows
tap_gate MPXB bot
hwire metal2 [pady MPXB bot] [lindex [centre MPXB] 0] 87.0
via2 87.0 [pady MPXB bot]
diode MCB R
tap_sd MCB R 32.5
hwire metal2 32.5 [sdx MCB R] 87.0
via2 87.0 32.5
vwire metal3 87.0 3.22 32.9
foreach name {MPY1 MPY2} { tap_gate $name bot }
track gs [pady MPY2 bot] [lindex [centre MPY2] 0]

# MPYB's gate leaves the row upwards to reach cmc above the vdd rail
tap_gate MPYB top
lassign [centre MPYB] cx cy
vwire metal2 $cx [pady MPYB top] 45.1 0.2
track cmc 45.1 $cx

rail vdd 44.415 84.2
foreach name [concat $sources MBNP MPXB MPYB MQ MCB] {
    lassign [centre $name] cx cy
    mcon $cx [ringy $name top]
}

# one well under both PMOS rows
rect nwell 49.9 14.9 84.6 44.7

# ---------------------------------------------------------------
# RZ in two segments, joined at the bottom

set x 34.5
foreach name {RZ1 RZ2} {
    box 0 0 0 0
    set params [sky130::sky130_fd_pr__res_high_po_0p35_defaults]
    dict set params l 32.3
    magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 $name {*}$params
    select cell $name
    lassign [box values] x1 y1 x2 y2
    move to [f [expr {$x - ($x2 - $x1) / 400.0}]]um [f [expr {19.9 - ($y2 - $y1) / 400.0}]]um
    select clear
    set resistor($name) $x
    set x [expr {$x + 1.48}]
}
rect metal1 [expr {$resistor(RZ1) - 0.125}] 2.6 [expr {$resistor(RZ2) + 0.125}] 2.9
via1 $resistor(RZ1) 37.7
track vbq 37.7 $resistor(RZ1)
via1 $resistor(RZ2) 36.4
track gs 36.4 $resistor(RZ2)
foreach name {RZ1 RZ2} { mcon $resistor($name) 1.105 }
rail vss 1.105 [expr {$resistor(RZ1) - 0.3}]

# ---------------------------------------------------------------
# CZ: bottom plate (met3) to cmc, top plate (met4) to gs

box 0 0 0 0
set params [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
dict set params w 24
dict set params l 24
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 CZ {*}$params
select cell CZ
lassign [box values] x1 y1 x2 y2
move to [f [expr {19.5 - ($x2 - $x1) / 400.0}]]um [f [expr {23.0 - ($y2 - $y1) / 400.0}]]um
select clear

hwire metal3 20.0 32.0 $channel(cmc) 1.0
note_reach cmc 20.0
rect metal4 28.0 34.0 30.5 37.2
hwire metal4 36.7 28.0 [expr {$channel(gs) + 0.3}] 1.0
via3 $channel(gs) 36.7
note_reach gs 36.7

# channel verticals
foreach net [array names reach] {
    lassign $reach($net) low high
    vwire metal3 $channel($net) [expr {$low - 0.4}] [expr {$high + 0.4}]
}

# ports
label_at vdd metal3 $channel(vdd) 44.415
label_at vss metal3 $channel(vss) 2.085
label_at vbn metal3 $channel(vbn) [pady MTA bot]
label_at vbp metal3 $channel(vbp) [pady MBNP bot]
label_at cmc metal3 $channel(cmc) 20.0
foreach {port name} {senp MSA senn MSB} {
    lassign [centre $name] cx cy
    set y [pady $name bot]
    rect metal1 [expr {$cx - 0.3}] [expr {$y - 0.115}] [expr {$cx + 0.3}] [expr {$y + 0.115}]
    label_at $port metal1 $cx $y
}
label_at vref metal1 [expr {([lindex [centre MRA] 0] + [lindex [centre MRB] 0]) / 2.0}] $vref_y
# the generated gate contacts of a 0.35 um device are under the met1 minimum area
foreach name {MPD MPDQ} {
    lassign [centre $name] cx cy
    foreach side {top bot} {
        set y [pady $name $side]
        rect metal1 [expr {$cx - 0.2}] [expr {$y - 0.115}] [expr {$cx + 0.2}] [expr {$y + 0.115}]
    }
}
lassign [centre MPD] cx cy
label_at pdb metal1 $cx [pady MPD top]
rect metal1 88.3 5.0 88.7 5.4
label_at pd metal1 88.5 5.2

# inner nets keep their schematic names in the extracted netlist, for probing
label_at tail_a metal2 [sdx MTA R] 3.10
label_at tail_b metal2 [sdx MTB L] 3.55
label_at nx metal2 [sdx MNCX2 L] 9.40
label_at ny metal2 [sdx MNCY2 L] 9.85
label_at vbc metal3 87.0 20.0
foreach net {fx fy xm gs vcp vcn vbq} {
    lassign $reach($net) low high
    label_at $net metal3 $channel($net) $low
}

save cmfb_amp
gds write cmfb_amp
quit -noprompt
