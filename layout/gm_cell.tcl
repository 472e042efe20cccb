# gm_cell layout: kit devices from the generators, placed in rows and wired by hand

drc off
snap internal

# A gm_cell.mag left by an earlier run would be loaded and drawn over, so start from nothing.
file delete -force gm_cell.mag
load gm_cell

proc um {value} {
    return [expr {round($value / 0.005)}]
}

proc rect {layer x1 y1 x2 y2} {
    box [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

# horizontal and vertical wires of a given width
proc hwire {layer x1 x2 y width} {
    set half [expr {$width / 2.0}]
    rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

proc vwire {layer x y1 y2 width} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

# square contact with 0.1 um of metal around it on both layers
array set contact_size {via1 0.26 via2 0.28 via3 0.32}
array set contact_below {via1 metal1 via2 metal2 via3 metal3}
array set contact_above {via1 metal2 via2 metal3 via3 metal4}

proc via {type x y} {
    global contact_size contact_below contact_above
    set half [expr {$contact_size($type) / 2.0}]
    set metal [expr {$half + 0.1}]
    rect $contact_below($type) [expr {$x - $metal}] [expr {$y - $metal}] [expr {$x + $metal}] [expr {$y + $metal}]
    rect $contact_above($type) [expr {$x - $metal}] [expr {$y - $metal}] [expr {$x + $metal}] [expr {$y + $metal}]
    rect $type [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Device from the kit generator, centred on (x, y). Gates are contacted at the top only, and the
# guard ring carries metal on its bottom side, which is where the bulk is picked up.
array set device {}

proc place {name type w l nf x y} {
    global device
    set params [sky130::sky130_fd_pr__${type}_defaults]
    dict set params w $w
    dict set params l $l
    dict set params viagb 100
    if {![string match res* $type]} {
        dict set params nf $nf
        dict set params botc 0
    }
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$type $name {*}$params
    select cell $name
    set bounds [box values]
    set dx [expr {[um $x] - ([lindex $bounds 0] + [lindex $bounds 2]) / 2}]
    set dy [expr {[um $y] - ([lindex $bounds 1] + [lindex $bounds 3]) / 2}]
    move $dx $dy
    select clear
    set device($name) [list $w $l $nf $x $y]
}

# source and drain strips are numbered from the left, 0 to nf
proc strip_x {name index} {
    global device
    lassign $device($name) w l nf x y
    return [expr {$x + ($index - $nf / 2.0) * ($l + 0.29)}]
}

proc bottom {name} {
    global device
    lassign $device($name) w l nf x y
    return [expr {$y - $w / 2.0}]
}

proc top {name} {
    global device
    lassign $device($name) w l nf x y
    return [expr {$y + $w / 2.0}]
}

# y of the guard ring's metal under the device
proc ring_y {name} {
    return [expr {[bottom $name] - 0.64}]
}

# join the gate contacts of every finger with one metal1 bar
proc gate_bar {name} {
    global device
    lassign $device($name) w l nf x y
    set reach [expr {($nf - 1) / 2.0 * ($l + 0.29) + ($l - 0.04) / 2.0}]
    rect metal1 [expr {$x - $reach}] [top $name] [expr {$x + $reach}] [expr {[top $name] + 0.26}]
}

# strip down to the guard ring's metal, where source and bulk share a net
proc to_ring {name index} {
    set x [strip_x $name $index]
    rect metal1 [expr {$x - 0.115}] [expr {[ring_y $name] - 0.1}] [expr {$x + 0.115}] [expr {[bottom $name] + 0.3}]
}

# strip up to the gate bar (diode)
proc to_gate {name index} {
    global device
    set x [strip_x $name $index]
    rect metal1 [expr {$x - 0.115}] [lindex $device($name) 4] [expr {$x + 0.115}] [expr {[top $name] + 0.2}]
}

# strip to a metal2 bar at height y
proc tap {name index y} {
    via via1 [strip_x $name $index] $y
}

# gate bar up to a metal2 bar at height y, from the centre of the device
proc gate_tap {name y} {
    global device
    set x [lindex $device($name) 3]
    vwire metal1 $x [expr {[top $name] + 0.1}] $y 0.3
    via via1 $x $y
}

# dummy: gate, strips and ring metal in one metal1 block on vss
proc dummy {name} {
    global device
    lassign $device($name) w l nf x y
    set reach [expr {$nf / 2.0 * ($l + 0.29) + 0.115}]
    rect metal1 [expr {$x - $reach}] [expr {[ring_y $name] - 0.1}] [expr {$x + $reach}] [expr {[top $name] + 0.23}]
}

proc riser {x y1 y2} {
    via via2 $x $y1
    via via2 $x $y2
    vwire metal3 $x $y1 $y2 0.4
}

proc pin {name layer x y} {
    box [um [expr {$x - 0.1}]] [um [expr {$y - 0.1}]] [um [expr {$x + 0.1}]] [um [expr {$y + 0.1}]]
    label $name c $layer
}

# Rows, bottom to top: tail, input pair, cascodes, loads. The degeneration halves stand upright
# at the left, side by side, between two dummy strips.
set y_tail 6.0
set y_pair 18.0
set y_cascode 38.0
set y_load_bottom 54.5
set y_res 35.4

# degeneration halves with a dummy on each side. Both halves carry the tail current, so their
# match sets the offset; the dummies give each half the same neighbors.
place RD1 res_high_po_2p85 2.85 61 1 -9.0 $y_res
place R1 res_high_po_2p85 2.85 61 1 -3.0 $y_res
place R2 res_high_po_2p85 2.85 61 1 3.0 $y_res
place RD2 res_high_po_2p85 2.85 61 1 9.0 $y_res

# tail row, common-centroid about the diode, with a dummy at each end
set tail_names {DT1 MT1 MT2 MTB MT3 MT4 DT2}
set x 21.0
foreach name $tail_names {
    place $name nfet_01v8 7.5 2 4 $x $y_tail
    set x [expr {$x + 12.5}]
}
place MND nfet_01v8 6 1 1 105.5 [expr {$y_tail - 3.75 + 3.0}]
place MBN nfet_01v8 3 1 1 110.5 [expr {$y_tail - 3.75 + 1.5}]

# input pair, ABBA with a dummy at each end
set pair_names {DP1 M1A M2A M2B M1B DP2}
set x 25.7
foreach name $pair_names {
    place $name nfet_01v8_lvt 7.5 1 4 $x $y_pair
    set x [expr {$x + 8.2}]
}

# cascodes and the vcasc diode, gates on one line
place MPC1 pfet_01v8_lvt 23 0.5 8 41.45 $y_cascode
place MPC2 pfet_01v8_lvt 23 0.5 8 50.95 $y_cascode
place MB pfet_01v8_lvt 0.7 0.5 1 58.0 [expr {$y_cascode + 11.5 - 0.35}]

# loads, ABBA, with the halves of the cmc loads interleaved at the centre and the bias diodes at
# the right; bottoms aligned
place MP1A pfet_01v8_lvt 16 4 2 21.0 [expr {$y_load_bottom + 8}]
place MP2A pfet_01v8_lvt 16 4 2 33.5 [expr {$y_load_bottom + 8}]
place MC1A pfet_01v8_lvt 8 2 1 43.0 [expr {$y_load_bottom + 4}]
place MC2A pfet_01v8_lvt 8 2 1 49.3 [expr {$y_load_bottom + 4}]
place MC2B pfet_01v8_lvt 8 2 1 55.6 [expr {$y_load_bottom + 4}]
place MC1B pfet_01v8_lvt 8 2 1 61.9 [expr {$y_load_bottom + 4}]
place MP2B pfet_01v8_lvt 16 4 2 71.4 [expr {$y_load_bottom + 8}]
place MP1B pfet_01v8_lvt 16 4 2 83.9 [expr {$y_load_bottom + 8}]
place MPD pfet_01v8_lvt 20 4 2 96.4 [expr {$y_load_bottom + 10}]
place MPT pfet_01v8_lvt 15 3 2 107.9 [expr {$y_load_bottom + 7.5}]

# vss: ring metal of the tail row, the resistors and the pair row
set y_vss [ring_y MT1]
hwire metal1 -12.7 112.5 $y_vss 0.3
set y_vss_pair [ring_y M1A]
hwire metal1 12.5 71.0 $y_vss_pair 0.3
vwire metal1 12.5 $y_vss $y_vss_pair 0.4
foreach name {DT1 DT2 DP1 DP2} {
    dummy $name
}

# tail: sources on the ring, drains on the tail bar, gates on one bar with the diode
set y_tail_p [expr {$y_tail + 1.2}]
set y_tail_n [expr {$y_tail - 1.2}]
foreach name {MT1 MT2 MTB MT3 MT4} {
    to_ring $name 0
    to_ring $name 2
    to_ring $name 4
    gate_bar $name
}
hwire metal1 [strip_x MT1 0] [strip_x MT4 4] [expr {[top MT1] + 0.13}] 0.26
foreach name {MT1 MT2 MT3 MT4} {
    tap $name 1 $y_tail
    tap $name 3 $y_tail
}
to_gate MTB 1
to_gate MTB 3
hwire metal2 0.0 [strip_x MT4 3] $y_tail 0.3
hwire metal2 -3.0 14.5 $y_tail_p 0.3
hwire metal2 3.0 15.5 $y_tail_n 0.3

# degeneration: bottoms to tail_p and tail_n, tops joined on the tail, which runs down to the tail bar
vwire metal2 -3.0 [expr {$y_res - 31.5}] $y_tail_p 0.3
via via1 -3.0 [expr {$y_res - 31.5}]
via via1 3.0 $y_tail_n
set y_top [expr {$y_res + 31.5}]
hwire metal1 -3.0 3.0 $y_top 0.4
via via1 0.0 $y_top
riser 0.0 $y_tail $y_top

# Dummies: both ends on vss, the top ones down the outside to the vss bar. LVS drops a device whose
# terminals all sit on one net, so the schematic has no dummies.
foreach {x x_out} {-9.0 -12.5 9.0 12.5} {
    vwire metal1 $x $y_vss [expr {$y_res - 31.5}] 0.3
    hwire metal1 $x $x_out $y_top 0.4
    vwire metal1 $x_out $y_vss $y_top 0.4
}

# tail_bias from the tail gates out to the bias branch
set y_tail_bias 10.6
via via1 [strip_x MTB 1] $y_tail_bias
vwire metal1 [strip_x MTB 1] [top MTB] $y_tail_bias 0.3
hwire metal2 [strip_x MTB 1] [strip_x MPT 1] $y_tail_bias 0.3

# vbn sinks: sources on the ring, gates up to the vbn bar, drains up to their risers
foreach name {MND MBN} {
    to_ring $name 0
    gate_bar $name
}
set y_vbn 11.8
gate_tap MND $y_vbn
gate_tap MBN $y_vbn
hwire metal2 104.5 111.5 $y_vbn 0.3
set y_mnd [lindex $device(MND) 4]
set y_mbn [lindex $device(MBN) 4]
tap MND 1 $y_mnd
tap MBN 1 $y_mbn

# input pair: sources to tail_p and tail_n, drains to outn and outp
set y_pair_tail_p [expr {$y_pair - 1.2}]
set y_pair_tail_n [expr {$y_pair - 2.4}]
set y_outn [expr {$y_pair + 1.2}]
set y_outp [expr {$y_pair + 2.4}]
foreach name {M1A M1B} {
    foreach index {0 2 4} {
        tap $name $index $y_pair_tail_p
    }
    tap $name 1 $y_outn
    tap $name 3 $y_outn
    gate_bar $name
}
foreach name {M2A M2B} {
    foreach index {0 2 4} {
        tap $name $index $y_pair_tail_n
    }
    tap $name 1 $y_outp
    tap $name 3 $y_outp
    gate_bar $name
}
hwire metal2 14.5 [strip_x M1B 4] $y_pair_tail_p 0.3
hwire metal2 15.5 [strip_x M2B 4] $y_pair_tail_n 0.3
hwire metal2 [strip_x M1A 1] [strip_x M1B 3] $y_outn 0.3
hwire metal2 [strip_x M2A 1] 53.0 $y_outp 0.3
riser 14.5 $y_tail_p $y_pair_tail_p
riser 15.5 $y_tail_n $y_pair_tail_n

# common-centroid gates: A devices on inp, B devices on inn
set y_inp 23.2
set y_inn 24.2
gate_tap M1A $y_inp
gate_tap M2A $y_inn
gate_tap M2B $y_inn
gate_tap M1B $y_inp
hwire metal2 20.0 [lindex $device(M1B) 3] $y_inp 0.3
hwire metal2 [lindex $device(M2A) 3] 60.0 $y_inn 0.3

# vdd: ring metal of the cascode, load and bias rows, joined at the right
set y_vdd_cascode [ring_y MPC1]
hwire metal1 [expr {[strip_x MPC1 0] - 0.5}] 113.5 $y_vdd_cascode 0.3
set y_vdd_load [ring_y MP1A]
hwire metal1 [expr {[strip_x MP1A 0] - 0.5}] 113.5 $y_vdd_load 0.3
set y_vdd_mb [ring_y MB]
hwire metal1 [strip_x MB 0] 113.5 $y_vdd_mb 0.3
vwire metal1 113.5 $y_vdd_cascode $y_vdd_load 0.4

# cascodes: odd strips to outn and outp, even strips to loadn and loadp, gates on vcasc
set y_cascode_drain [expr {$y_cascode - 4.0}]
set y_cascode_source [expr {$y_cascode + 4.0}]
foreach name {MPC1 MPC2} {
    foreach index {1 3 5 7} {
        tap $name $index $y_cascode_drain
    }
    foreach index {0 2 4 6 8} {
        tap $name $index $y_cascode_source
    }
    gate_bar $name
}
foreach name {MPC1 MPC2} {
    hwire metal2 [strip_x $name 0] [strip_x $name 8] $y_cascode_drain 0.3
    hwire metal2 [strip_x $name 0] [strip_x $name 8] $y_cascode_source 0.3
}
gate_bar MB
to_ring MB 0
to_gate MB 1
hwire metal1 [strip_x MPC1 0] [strip_x MB 1] [expr {[top MPC1] + 0.13}] 0.26
riser [strip_x MPC1 3] $y_outn $y_cascode_drain
riser [strip_x MPC2 5] $y_outp $y_cascode_drain

# vcasc over to the 5 uA sink
set y_vcasc 50.9
gate_tap MB $y_vcasc
hwire metal2 [lindex $device(MB) 3] [strip_x MBN 1] $y_vcasc 0.3
riser [strip_x MBN 1] $y_mbn $y_vcasc

# loads: sources on the ring, drains to loadn and loadp
set y_loadn 56.5
set y_loadp 58.0
foreach name {MP1A MP2A MP2B MP1B MPD MPT} {
    to_ring $name 0
    to_ring $name 2
    gate_bar $name
}
foreach name {MC1A MC2A MC2B MC1B} {
    to_ring $name 0
    gate_bar $name
}
foreach name {MC1A MC1B MP1A MP1B} {
    tap $name 1 $y_loadn
}
foreach name {MC2A MC2B MP2A MP2B} {
    tap $name 1 $y_loadp
}
hwire metal2 [strip_x MP1A 1] [strip_x MP1B 1] $y_loadn 0.3
hwire metal2 [strip_x MP1A 1] [strip_x MP1B 1] $y_loadp 0.3
riser [strip_x MPC1 6] $y_cascode_source $y_loadn
riser [strip_x MPC2 2] $y_cascode_source $y_loadp

# load_bias: the diode and the four load halves, and the 10 uA sink below
to_gate MPD 1
set y_load_bias 80.0
foreach name {MP1A MP2A MP2B MP1B MPD} {
    gate_tap $name $y_load_bias
}
hwire metal2 [lindex $device(MP1A) 3] [strip_x MND 1] $y_load_bias 0.3
riser [strip_x MND 1] $y_mnd $y_load_bias

# cmc on the trim loads
set y_cmc 81.0
foreach name {MC1A MC2A MC2B MC1B} {
    gate_tap $name $y_cmc
}
hwire metal2 [lindex $device(MC1A) 3] [lindex $device(MC1B) 3] $y_cmc 0.3

# tail bias source from vbp
set y_mpt [expr {$y_load_bottom + 5}]
tap MPT 1 $y_mpt
riser [strip_x MPT 1] $y_tail_bias $y_mpt

# ports and probed nets
pin vdd metal1 98.0 $y_vdd_load
pin vss metal1 40.0 $y_vss
pin inp metal2 21.0 $y_inp
pin inn metal2 59.0 $y_inn
pin outp metal2 52.5 $y_outp
pin outn metal2 45.0 $y_outn
pin cmc metal2 45.0 $y_cmc
pin vbp metal1 [strip_x MPT 1] [expr {[top MPT] + 0.13}]
pin vbn metal2 107.5 $y_vbn
pin tail_p metal2 12.0 $y_tail_p
pin tail_n metal2 12.0 $y_tail_n
pin tail metal2 20.0 $y_tail

select top cell
save gm_cell
gds write gm_cell
quit -noprompt
