# FAITE translinear loop layout

# Dimensions in um; left is the device area's offset, which leaves room for the jumpers
set left 3.2
set unit_pitch 2.0
set track_pitch 0.6
set track_width 0.3
set stub_width 0.26
set cap_size 24
set cap_y 0.4
set shift_size 5

# Tracks from the bottom of each channel up
set tracks(s) {iout ib_tlr g34 ib_tl1 d4 x3 x1 sb sa pgate biasp biasn vcore}
set tracks(g) {ib_tlr g34 ib_tl1 pd id2 pdb pgate biasp biasn}
set tracks(p) {id2 g34 pgate biasp biasn}
set ports {vcore vss pd pdb id2 ib_tl1 ib_tlr iout}
set port_tracks {s,iout s,ib_tlr s,ib_tl1 g,pd g,id2 g,pdb}

# Stack the channels and rows from the vss rail up
set base(s) 1.2
set nfet_row [expr {$base(s) + $track_pitch * [llength $tracks(s)] + 0.7}]
set strip_y [expr {$nfet_row - 0.615}]
set base(g) [expr {$nfet_row + 5.0}]
set pfet_row [expr {$base(g) + $track_pitch * [llength $tracks(g)] + 0.5}]
set base(p) [expr {$pfet_row + 2.6}]
set vcore_rail [expr {$base(p) + $track_pitch * [llength $tracks(p)]}]
set row_width [expr {$left + 59.6}]
set cap_x [expr {$left + 60.0}]
set cell_width [expr {$cap_x + 25.86}]

proc um {value} {
    return [format %.3fum $value]
}

proc rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc track_y {channel net} {
    global base tracks track_pitch
    return [expr {$base($channel) + $track_pitch * [lsearch -exact $tracks($channel) $net]}]
}

# Place a device by its channel centre and diffusion bottom
proc nfet {name type w l x} {
    global nfet_row
    set x0 [um [expr {$x - $l / 2.0 - 0.29}]]
    set y0 [um [expr {$nfet_row - 0.13}]]
    box values $x0 $y0 $x0 $y0
    magic::gencell sky130::sky130_fd_pr__$type $name w $w l $l nf 1 guard 0 topc 1 botc 0
}

proc pfet {name type w l x} {
    global pfet_row
    set x0 [um [expr {$x - $l / 2.0 - 0.47}]]
    set y0 [um [expr {$pfet_row - 0.5}]]
    box values $x0 $y0 $x0 $y0
    magic::gencell sky130::sky130_fd_pr__$type $name w $w l $l nf 1 guard 0 topc 0 botc 1
}

proc via1 {x y} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect metal2 [expr {$x - 0.185}] [expr {$y - 0.14}] [expr {$x + 0.185}] [expr {$y + 0.14}]
    rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc via3 {x y} {
    rect metal3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect metal4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# Drop a via onto a track and widen the track's span to reach it
proc track_via {channel net x {via via1}} {
    global spans
    lappend spans($channel,$net) $x
    $via $x [track_y $channel $net]
}

proc stub {x y1 y2} {
    global stub_width
    set half [expr {$stub_width / 2.0}]
    rect metal1 [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

# Take an nfet source or drain down to its track, or through the tap strip to the vss rail
proc nfet_down {x net} {
    global nfet_row strip_y
    set top [expr {$nfet_row + 0.1}]
    if {$net eq "vss"} {
        stub $x 0.3 $top
        rect viali [expr {$x - 0.085}] [expr {$strip_y - 0.085}] [expr {$x + 0.085}] [expr {$strip_y + 0.085}]
    } else {
        stub $x [expr {[track_y s $net] - 0.16}] $top
        track_via s $net $x
    }
}

proc nfet_gate {x w net} {
    global nfet_row
    stub $x [expr {$nfet_row + $w + 0.2}] [expr {[track_y g $net] + 0.16}]
    track_via g $net $x
}

# Take a pfet source up to the vcore rail, a drain up to its track
proc pfet_up {x w net} {
    global pfet_row vcore_rail
    set bottom [expr {$pfet_row + $w - 0.1}]
    if {$net eq "vcore"} {
        stub $x $bottom [expr {$vcore_rail + 0.3}]
    } else {
        stub $x $bottom [expr {[track_y p $net] + 0.16}]
        track_via p $net $x
    }
}

proc pfet_gate {x net} {
    global pfet_row
    stub $x [expr {[track_y g $net] - 0.16}] [expr {$pfet_row - 0.3}]
    track_via g $net $x
}

# Tie an nfet gate pad to the source or drain pads beside it (-1 left, 1 right)
proc gate_tie {x w l sides} {
    global nfet_row
    set top [expr {$nfet_row + $w}]
    set x1 [expr {$x - $l / 2.0 + 0.02}]
    set x2 [expr {$x + $l / 2.0 - 0.02}]
    foreach side $sides {
        set inner [expr {$x + $side * ($l / 2.0 + 0.03)}]
        set outer [expr {$x + $side * ($l / 2.0 + 0.26)}]
        rect metal1 [expr {min($inner, $outer)}] [expr {$top - 0.1}] [expr {max($inner, $outer)}] [expr {$top + 0.39}]
        if {$side < 0} { set x1 $outer } else { set x2 $outer }
    }
    rect metal1 $x1 [expr {$top + 0.16}] $x2 [expr {$top + 0.39}]
}

# Join the tracks of one net in several channels with an m3 jumper
proc jumper {x net channels} {
    set ys {}
    foreach channel $channels {
        lappend ys [track_y $channel $net]
    }
    set ys [lsort -real $ys]
    rect metal3 [expr {$x - 0.2}] [expr {[lindex $ys 0] - 0.2}] [expr {$x + 0.2}] [expr {[lindex $ys end] + 0.2}]
    foreach channel $channels {
        track_via $channel $net $x via2
    }
}

# Draw a tap strip in li, with mcon along it where it is a rail
proc tap_strip {diff contact x1 x2 y rail} {
    rect $diff $x1 [expr {$y - 0.215}] $x2 [expr {$y + 0.215}]
    rect $contact [expr {$x1 + 0.12}] [expr {$y - 0.085}] [expr {$x2 - 0.12}] [expr {$y + 0.085}]
    rect locali [expr {$x1 + 0.04}] [expr {$y - 0.17}] [expr {$x2 - 0.04}] [expr {$y + 0.17}]
    if {$rail} {
        rect viali [expr {$x1 + 0.2}] [expr {$y - 0.085}] [expr {$x2 - 0.2}] [expr {$y + 0.085}]
    }
}

# Start from an empty cell, not from the one the last run saved
file delete -force faite_translinear.mag faite_translinear.gds
load faite_translinear
puts "faite_translinear: placing the loop"

# Draw the rails, the tap strip under the nfet row and the n-well
set well_right [expr {$left + 25.5}]
rect metal1 0 0 $cell_width 0.6
tap_strip psubdiff psubdiffcont 0.4 [expr {$cell_width - 0.4}] 0.35 1
tap_strip psubdiff psubdiffcont [expr {$left + 4.0}] [expr {$row_width - 0.2}] $strip_y 0
rect metal1 0 $vcore_rail $well_right [expr {$vcore_rail + 0.6}]
tap_strip nsubdiff nsubdiffcont [expr {$left + 4.9}] [expr {$well_right - 0.4}] [expr {$vcore_rail + 0.3}] 1
rect nwell [expr {$left + 4.5}] [expr {$pfet_row - 0.5}] $well_right [expr {$vcore_rail + 0.9}]

# Place the loop as half units ABCDDCBA between two dummies
set order {dummy m1 m2 m3 m4 m4 m3 m2 m1 dummy}
array set unit_gate {m1 ib_tlr m2 ib_tlr m3 g34 m4 g34}
array set unit_source {m1 sa m2 sb m3 sb m4 sa}
array set unit_drain {m1 x1 m2 ib_tl1 m3 x3 m4 d4}
set pad 0.645
for {set i 0} {$i < [llength $order]} {incr i} {
    set unit [lindex $order $i]
    set x [expr {$left + 5.0 + $i * $unit_pitch}]
    nfet x${unit}_$i nfet_01v8 0.5 1 $x
    if {$unit eq "dummy"} {
        gate_tie $x 0.5 1 {-1 1}
        nfet_down [expr {$x - $pad}] vss
        nfet_down [expr {$x + $pad}] vss
        continue
    }
    # Mirror the right half so that each unit's two halves face the centre alike
    set side [expr {$i < 5 ? -1 : 1}]
    nfet_down [expr {$x + $side * $pad}] $unit_source($unit)
    nfet_down [expr {$x - $side * $pad}] $unit_drain($unit)
    nfet_gate $x 0.5 $unit_gate($unit)
}

# Place the cascodes beside the loop
set x [expr {$left + 25.5}]
foreach {name gate source drain} {xm1c ib_tlr x1 ib_tlr xm3c g34 x3 g34 xm4c g34 d4 iout} {
    nfet $name nfet_01v8_lvt 4 0.5 $x
    nfet_down [expr {$x - 0.395}] $source
    nfet_down [expr {$x + 0.395}] $drain
    nfet_gate $x 4 $gate
    set x [expr {$x + $unit_pitch}]
}

# Place the sa diode
set x [expr {$left + 31.7}]
nfet xmsa nfet_01v8_lvt 4 1 $x
nfet_down [expr {$x - $pad}] vss
nfet_down [expr {$x + $pad}] sa
gate_tie $x 4 1 {1}

# Place the follower and the power-down clamps
foreach {name l x gate drain} {xmf 4 35.5 ib_tl1 sb xmcg 2 39.6 pd g34 xmcd 2 42.6 pd ib_tl1} {
    set x [expr {$left + $x}]
    nfet $name nfet_01v8 0.42 $l $x
    nfet_down [expr {$x - $l / 2.0 - 0.145}] vss
    nfet_down [expr {$x + $l / 2.0 + 0.145}] $drain
    nfet_gate $x 0.42 $gate
}

# Place the ID2 mirror's level shift and its bias on the right of the nfet row
foreach {name type w l x gate source drain} {
    xmsh nfet_01v8_lvt 4 0.5 45.2 id2 pgate vcore
    xmbr nfet_01v8 1 1 47.5 ib_tlr sa biasp
    xmbn nfet_01v8 1 4 51.0 biasn vss biasn
    xmsb nfet_01v8 1 4 56.0 biasn vss pgate
} {
    set x [expr {$left + $x}]
    set side [expr {$l / 2.0 + 0.145}]
    nfet $name $type $w $l $x
    nfet_down [expr {$x - $side}] $source
    nfet_down [expr {$x + $side}] $drain
    nfet_gate $x $w $gate
}

# Place the ID2 mirror, the bias mirror and the clamps in the n-well
# Each centre is half of each channel length plus 1.5 um from the last.
set x [expr {$left + 6.0}]
set last_l 1
foreach {name type w l source drain gate} {
    xmp1 pfet_01v8 2 1 vcore id2 pgate
    xmp2 pfet_01v8 2 1 g34 vcore pgate
    xmcp pfet_01v8_hvt 0.42 1 vcore id2 pdb
    xmcm pfet_01v8 0.42 0.5 pgate vcore pdb
    xmbp pfet_01v8 1 4 vcore biasp biasp
    xmbq pfet_01v8 1 4 biasn vcore biasp
} {
    set x [expr {$x + ($last_l + $l) / 2.0 + ($name eq "xmp1" ? -1.0 : 1.5)}]
    set side [expr {$l / 2.0 + 0.145}]
    pfet $name $type $w $l $x
    pfet_up [expr {$x - $side}] $w $source
    pfet_up [expr {$x + $side}] $w $drain
    pfet_gate $x $gate
    set last_l $l
}

puts "faite_translinear: placing the MIM capacitors"

# Place the shift bypass capacitor right of the n-well, above the gate channel
set shift_x [expr {$well_right + 5.0}]
set shift_y $pfet_row
box values [um $shift_x] [um $shift_y] [um $shift_x] [um $shift_y]
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 xcsh w $shift_size l $shift_size

# Take its top plate to the pgate track and its bottom plate down to the id2 track
set x [expr {$shift_x - 1.6}]
set y [track_y g pgate]
set top [expr {$shift_y + $shift_size / 2.0}]
rect metal4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$top + 0.2}]
rect metal4 [expr {$x - 0.2}] [expr {$top - 0.2}] [expr {$shift_x + 0.6}] [expr {$top + 0.2}]
via3 $x $y
track_via g pgate $x via2
set x [expr {$shift_x + $shift_size / 2.0}]
rect metal3 [expr {$x - 0.3}] [expr {[track_y g id2] - 0.2}] [expr {$x + 0.3}] [expr {$shift_y + 0.2}]
track_via g id2 $x via2

# Place the loop's MIM capacitor right of the devices
# Its capm starts at the top of the vss rail, because capm.10 forbids a capm edge across tap, li or metal1.
box values [um $cap_x] [um $cap_y] [um $cap_x] [um $cap_y]
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 xcc w $cap_size l $cap_size

# Take the top plate out to the ib_tl1 track
# The via3 stands 1.5 um clear of the capm edge, because capm.11 wants 1.34 um to other metal3.
set x [expr {$cap_x - 1.5}]
set y [track_y s ib_tl1]
rect metal4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$cap_x + 0.6}] [expr {$y + 0.2}]
via3 $x $y
track_via s ib_tl1 $x via2

# Take the bottom plate down to the vss rail
set x [expr {$cap_x + $cap_size / 2.0}]
rect metal3 [expr {$x - 0.3}] 0 [expr {$x + 0.3}] [expr {$cap_y + 0.2}]
via1 $x 0.3
via2 $x 0.3

puts "faite_translinear: wiring the channels"

# Join the channels
jumper 0.8 ib_tlr {s g}
jumper 1.6 g34 {s g p}
jumper 2.4 ib_tl1 {s g}
jumper 3.2 id2 {g p}
jumper 4.0 pgate {s g p}
jumper 4.8 biasp {s g p}
jumper 5.6 biasn {s g p}

# Take the vcore track up to the rail
set y [track_y s vcore]
rect metal3 6.2 [expr {$y - 0.2}] 6.6 [expr {$vcore_rail + 0.5}]
track_via s vcore 6.4 via2
via1 6.4 [expr {$vcore_rail + 0.3}]
via2 6.4 [expr {$vcore_rail + 0.3}]

# Draw each track over its vias, port tracks from the left edge
foreach key [array names spans] {
    lassign [split $key ,] channel net
    set xs [lsort -real $spans($key)]
    set x1 [expr {[lindex $xs 0] - 0.3}]
    set x2 [expr {[lindex $xs end] + 0.3}]
    if {$key in $port_tracks} {
        set x1 0
    }
    set y [track_y $channel $net]
    rect metal2 $x1 [expr {$y - $track_width / 2}] $x2 [expr {$y + $track_width / 2}]
}

# Label the ports at the left edge
set index 1
foreach port $ports {
    switch $port {
        vss { set layer metal1; set y 0.3 }
        vcore { set layer metal1; set y [expr {$vcore_rail + 0.3}] }
        pd - pdb - id2 { set layer metal2; set y [track_y g $port] }
        default { set layer metal2; set y [track_y s $port] }
    }
    box values 0um [um [expr {$y - 0.1}]] 0.3um [um [expr {$y + 0.1}]]
    label $port c $layer
    port make $index
    incr index
}

# Check and report
select top cell
set scale [cif scale out]
puts [format "faite_translinear: %.2f x %.2f um" [expr {[box width] * $scale}] [expr {[box height] * $scale}]]
drc check
drc catchup
puts "faite_translinear: [drc list count total] Magic DRC errors"

# Save the cell and write GDS
cellname delete (UNNAMED)
writeall force
gds write faite_translinear.gds
puts "faite_translinear: wrote faite_translinear.mag and faite_translinear.gds"
quit -noprompt
