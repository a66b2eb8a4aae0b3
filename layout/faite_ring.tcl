# FAITE current-starved ring layout

# Dimensions in um
set cap_top 22.4
set vss_y 25.0
set nfet_row 25.6
set track_base 28.9
set track_pitch 0.7
set track_width 0.4
set column_pitch 17.5
set first_column 35.3
set right_block 120.8
set cell_width 208.8
set vdd_end 7.7
set vcore_start [expr {$right_block + 67.1}]

# Channel tracks from the bottom up; nets that share a track lie in different parts of the cell
# Each ring node runs between two tracks of static nets, which are drawn over the whole ring span.
set tracks {
    {sn1 sn2 sn3 sn4 sn5 smn cf ts}
    {ib_ring}
    {sch n4 og}
    {sf ng}
    {schb n5 od}
    {pd}
    {lsa pr n2 mid}
    {pdb}
    {lsb n1 divb}
    {iout}
    {fb n3 rail}
    {vref}
    {fout sh}
    {sp1 sp2 sp3 sp4 sp5 smp ch}
}
set shields {ib_ring ng pd pdb iout vref}
set index 0
foreach track $tracks {
    foreach net $track {
        set track_y($net) [expr {$track_base + $track_pitch * $index}]
    }
    incr index
}
set ring_low $track_y(n4)
set ring_high $track_y(n3)
set pfet_row [expr {$track_base + $track_pitch * [llength $tracks]}]
set rail_y [expr {$pfet_row + 2.4}]
set vdd_y [expr {$rail_y + 1.0}]

proc um {value} {
    return [format %.3fum $value]
}

proc rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
               [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc via1 {x y} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect metal2 [expr {$x - 0.14}] [expr {$y - 0.185}] [expr {$x + 0.14}] [expr {$y + 0.185}]
    rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc via3 {x y} {
    rect metal3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect metal4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# Land a vertical stub on its net's track and widen the track's span to reach it
proc land {layer x net} {
    global track_y spans
    if {$layer eq "metal1"} {
        via1 $x $track_y($net)
    }
    via2 $x $track_y($net)
    lappend spans($net) $x
}

# Draw a vertical stub and keep it for the clash check
proc stub {layer x y1 y2 net} {
    global stubs
    set half [expr {$layer eq "metal1" ? 0.13 : 0.1}]
    rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
    lappend stubs [list $layer $x [expr {min($y1, $y2)}] [expr {max($y1, $y2)}] $net]
}

# Take a diffusion strip to its track or to its row's rail
# reach, when given, is the far end of the stub, past its track.
proc strip {row x ymid net {reach ""}} {
    global track_y vss_y rail_y
    set bus [expr {$row eq "n" ? "vss" : $::well}]
    if {$net eq $bus} {
        set target [expr {$row eq "n" ? $vss_y : $rail_y}]
        rect metal1 [expr {$x - 0.115}] $target [expr {$x + 0.115}] $ymid
        return
    }
    via1 $x $ymid
    set end [expr {$reach eq "" ? $track_y($net) : $reach}]
    stub metal2 $x $ymid $end $net
    land metal2 $x $net
}

# Take a gate pad to its track, with a sideways jog in metal1 where the pad sits too close to a strip
proc gate {x pad_low pad_high toward net jog} {
    global track_y
    set xs [expr {$x + $jog}]
    if {$jog != 0} {
        rect metal1 [expr {min($x, $xs) - 0.13}] $pad_low [expr {max($x, $xs) + 0.13}] $pad_high
    }
    set start [expr {$toward > 0 ? $pad_low : $pad_high}]
    stub metal1 $xs $start $track_y($net) $net
    land metal1 $xs $net
}

# Place an nfet by the left edge of its diffusion; strips lists the nets left to right
proc nfet {name type w l nf x gate_net strips {jog 0} {reach ""}} {
    global nfet_row
    set x0 [um $x]
    box values $x0 [um $nfet_row] $x0 [um $nfet_row]
    magic::gencell sky130::sky130_fd_pr__$type $name w $w l $l nf $nf guard 0 topc 1 botc 0
    set ymid [expr {$nfet_row + 0.13 + $w / 2.0}]
    set i 0
    foreach net $strips {
        strip n [expr {$x + 0.145 + $i * ($l + 0.29)}] $ymid $net $reach
        incr i
    }
    set pad_low [expr {$nfet_row + $w + 0.29}]
    set pad_high [expr {$nfet_row + $w + 0.52}]
    set xg [expr {$x + 0.29 + $l / 2.0}]
    if {$nf > 1} {
        rect metal1 [expr {$x + 0.31}] $pad_low [expr {$x + $nf * ($l + 0.29) - 0.02}] $pad_high
    }
    gate $xg $pad_low $pad_high 1 $gate_net $jog
}

# Place a pfet by the left edge of its n-well; strips lists the nets left to right
proc pfet {name type w l x gate_net strips {jog 0} {reach ""}} {
    global pfet_row
    set x0 [um $x]
    box values $x0 [um $pfet_row] $x0 [um $pfet_row]
    magic::gencell sky130::sky130_fd_pr__$type $name w $w l $l nf 1 guard 0 topc 0 botc 1
    set ymid [expr {$pfet_row + 0.5 + $w / 2.0}]
    set i 0
    foreach net $strips {
        strip p [expr {$x + 0.325 + $i * ($l + 0.29)}] $ymid $net $reach
        incr i
    }
    gate [expr {$x + 0.47 + $l / 2.0}] [expr {$pfet_row + 0.065}] [expr {$pfet_row + 0.295}] -1 $gate_net $jog
}

# Draw a tap strip in li, with mcon along it
proc tap_strip {diff contact x1 x2 y} {
    rect $diff $x1 [expr {$y - 0.215}] $x2 [expr {$y + 0.215}]
    rect $contact [expr {$x1 + 0.12}] [expr {$y - 0.085}] [expr {$x2 - 0.12}] [expr {$y + 0.085}]
    rect locali [expr {$x1 + 0.04}] [expr {$y - 0.17}] [expr {$x2 - 0.04}] [expr {$y + 0.17}]
    rect viali [expr {$x1 + 0.2}] [expr {$y - 0.085}] [expr {$x2 - 0.2}] [expr {$y + 0.085}]
}

# Draw an n-well over a stretch of the pfet row with its tap and rail; join a supply well's rail to the top rail
proc well {x1 x2 net} {
    global pfet_row rail_y vdd_y
    rect nwell $x1 $pfet_row $x2 [expr {$rail_y + 0.6}]
    tap_strip nsubdiff nsubdiffcont [expr {$x1 + 0.3}] [expr {$x2 - 0.3}] $rail_y
    set top [expr {$net in {vdd vcore} ? $vdd_y : $rail_y}]
    rect metal1 [expr {$x1 + 0.2}] [expr {$rail_y - 0.3}] [expr {$x2 - 0.2}] [expr {$top + 0.3}]
}

# Place a MIM capacitor by the lower-left corner of its metal3 plate, top edge on cap_top
proc mim {name size x} {
    global cap_top
    set y [expr {$cap_top - $size - 0.4}]
    box values [um $x] [um $y] [um $x] [um $y]
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w $size l $size
}

# Bring a top plate up to a stub at x, through metal4 and a via3 1.35 um clear of the plate
proc top_plate {x net {reach ""}} {
    global cap_top track_y
    set y [expr {$cap_top + 1.6}]
    rect metal4 [expr {$x - 0.3}] [expr {$cap_top - 1.5}] [expr {$x + 0.3}] [expr {$y + 0.2}]
    via3 $x $y
    via2 $x $y
    stub metal2 $x $y [expr {$reach eq "" ? $track_y($net) : $reach}] $net
    land metal2 $x $net
}

# Bring a bottom plate up from the generator's metal4 strip at its right edge, to the vss rail or a track
# The via3 stands above the plate, because capm.11 keeps other metal3 1.34 um from the capacitor.
proc bottom_plate {size x net} {
    global cap_top vss_y track_y
    set xs [expr {$x + $size + 1.6}]
    set y [expr {$cap_top + 1.6}]
    rect metal4 [expr {$xs - 0.2}] [expr {$cap_top - 1.5}] [expr {$xs + 0.2}] [expr {$y + 0.2}]
    via3 $xs $y
    via2 $xs $y
    if {$net eq "vss"} {
        stub metal2 $xs $y $vss_y vss
        via1 $xs $vss_y
        return
    }
    stub metal2 $xs $y $track_y($net) $net
    land metal2 $xs $net
}

# Start from an empty cell; drop the last run's files, so that a failed run leaves no GDS
file delete -force faite_ring.mag faite_ring.gds
load faite_ring
set stubs {}
puts "faite_ring: placing the output path"

# Draw the vss rail over its substrate tap, then vdd along the top over the output path and vcore over the regulator
rect metal1 0 [expr {$vss_y - 0.3}] $cell_width [expr {$vss_y + 0.3}]
tap_strip psubdiff psubdiffcont 0.4 [expr {$cell_width - 0.4}] $vss_y
rect metal1 0 [expr {$vdd_y - 0.3}] $vdd_end [expr {$vdd_y + 0.3}]
rect metal1 $vcore_start [expr {$vdd_y - 0.3}] $cell_width [expr {$vdd_y + 0.3}]

# Place the output buffer and level shifter in a vdd well
# The 0.15 um gates jog 0.45 um toward the source, so that their vias clear the drain stub.
set well vdd
well 0.4 7.5 vdd
pfet xop pfet_01v8 1.26 0.15 0.655 fb {vdd fout} -0.45
nfet xon nfet_01v8 0.64 0.15 1 0.835 fb {vss fout} -0.45
pfet xbp pfet_01v8 0.84 0.15 2.255 lsa {vdd fb} -0.45
nfet xbn nfet_01v8 0.42 0.15 1 2.435 lsa {vss fb} -0.45
pfet xlp1 pfet_01v8 0.42 0.5 3.845 lsb {vdd lsa}
nfet xln1 nfet_01v8 1 0.15 1 4.375 sch {vss lsa} -0.45
pfet xlp2 pfet_01v8 0.42 0.5 5.785 lsa {vdd lsb}
nfet xln2 nfet_01v8 1 0.15 1 6.315 schb {vss lsb} -0.45

# Place the Schmitt trigger, the complement and their bias in the rail well
# Each pfet stands over an nfet on the same strip columns. Where the two differ on a column, the pfet's
# net takes the higher track, so that their stubs never overlap. The bleed sits here with its diode XPR
# rather than by the regulator, which keeps the bias node pr short.
set well rail
pfet xch pfet_01v8 1 2 9.0 pr {rail ch}
nfet xcf nfet_01v8 1 2 1 9.18 ib_ring {vss cf}
pfet xcp pfet_01v8 0.42 1 12.4 sch {ch schb}
nfet xcn nfet_01v8 0.42 1 1 12.58 sch {cf schb}
pfet xoffs pfet_01v8 0.42 1 14.8 pdb {rail sch}
nfet xoffc nfet_01v8 0.42 1 1 14.98 pd {schb vss}
pfet xpr pfet_01v8 1 2 17.2 pr {rail pr}
nfet xbleed nfet_01v8 1 2 1 17.38 ib_ring {vss pr}
pfet xsh pfet_01v8 1 2 20.6 pr {rail sh}
nfet xsnf nfet_01v8 0.42 2 1 20.78 sch {smn sh}
pfet xspf pfet_01v8 0.42 2 24.0 sch {smp sf}
nfet xsf nfet_01v8 1 2 1 24.18 ib_ring {vss sf}
pfet xsp1 pfet_01v8 1 2 27.4 n5 {sh smp}
nfet xsn1 nfet_01v8 0.42 2 1 27.58 n5 {sf smn}
pfet xsp2 pfet_01v8 1 2 30.8 n5 {smp sch}
nfet xsn2 nfet_01v8 0.42 2 1 30.98 n5 {smn sch}

puts "faite_ring: placing the five stages"

# Place the stages folded as 1 5 2 4 3, so that every ring node spans two columns
# The cap stubs and the clamps' drain stubs run the same length whatever the node's track, and each
# ring track is cut to the length of the longest, which gives the five nodes the same wire.
set order {1 5 2 4 3}
set clamp_reach [expr {max($ring_high - $nfet_row - 0.34, $pfet_row + 0.71 - $ring_low)}]
for {set column 0} {$column < 5} {incr column} {
    set k [lindex $order $column]
    set prev [expr {$k == 1 ? 5 : $k - 1}]
    set x [expr {$first_column + $column * $column_pitch}]
    pfet xps${k}a pfet_01v8_lvt 0.5 4 $x iout [list rail sp$k]
    pfet xps${k}b pfet_01v8_lvt 0.5 4 [expr {$x + 5.4}] iout [list rail sp$k]
    pfet xpi$k pfet_01v8 1 0.5 [expr {$x + 10.8}] n$prev [list sp$k n$k]
    nfet xns${k}a nfet_01v8 1 2 1 [expr {$x + 1.0}] ng [list vss sn$k]
    nfet xns${k}b nfet_01v8 1 2 1 [expr {$x + 4.2}] ng [list sn$k vss]
    nfet xni$k nfet_01v8 0.42 0.5 1 [expr {$x + 10.98}] n$prev [list sn$k n$k]
    if {$k % 2} {
        nfet xh$k nfet_01v8 0.42 1 1 [expr {$x + 12.98}] pd [list n$k vss] 0 \
            [expr {$nfet_row + 0.34 + $clamp_reach}]
    } else {
        pfet xh$k pfet_01v8 0.42 1 [expr {$x + 12.8}] pdb [list n$k rail] 0 \
            [expr {$pfet_row + 0.71 - $clamp_reach}]
    }
    mim xcl$k 14.5 [expr {$x - 0.5}]
    top_plate [expr {$x + 8.6}] n$k $ring_high
    bottom_plate 14.5 [expr {$x - 0.5}] vss
}

puts "faite_ring: placing the input mirror and the rail regulator"

# Place the IOUT diode, its copy to ng and the divider top in the rail well
set x $right_block
for {set i 1} {$i <= 4} {incr i} {
    pfet xpd$i pfet_01v8_lvt 0.5 4 [expr {$x + 5.3 * ($i - 1)}] iout {rail iout}
}
pfet xpdc pfet_01v8_lvt 0.5 4 [expr {$x + 21.2}] iout {rail ng}
pfet xoffi pfet_01v8 0.42 0.5 [expr {$x + 26.5}] pdb {rail iout}
pfet xdivt pfet_01v8_lvt 0.42 16 [expr {$x + 28.5}] mid {rail mid}
well 9.0 [expr {$x + 45.44}] rail

# Drop the rail to its track from the divider's source
set xr [expr {$x + 28.825}]
via1 $xr [expr {$pfet_row + 0.71}]
stub metal2 $xr [expr {$pfet_row + 0.71}] $track_y(rail) rail
land metal2 $xr rail

# Place the divider bottom in a well of its own, tied to its source mid
set well mid
pfet xdivb pfet_01v8_lvt 0.42 16 [expr {$x + 48.0}] divb {mid divb}
well [expr {$x + 48.0}] [expr {$x + 64.94}] mid
set xm [expr {$x + 48.325}]
via1 $xm [expr {$pfet_row + 0.71}]
stub metal2 $xm [expr {$pfet_row + 0.71}] $track_y(mid) mid
land metal2 $xm mid

# Place the OTA load and the power-down switches in the vcore well
set well vcore
pfet xoffr pfet_01v8 1 0.5 [expr {$x + 67.5}] pdb {vcore rail}
pfet xoffp pfet_01v8 0.42 0.5 [expr {$x + 69.5}] pdb {vcore og}
pfet xotl1 pfet_01v8 1 2 [expr {$x + 71.5}] od {vcore og}
pfet xotl2 pfet_01v8 1 2 [expr {$x + 75.0}] od {od vcore}

# Place the pass device turned a quarter, so that its 8 um finger lies along the row
# Turned, its gate pad is at the left end, the drain strip below and the source strip above.
set xp [expr {$x + 78.5}]
box values [um $xp] [um $pfet_row] [um $xp] [um $pfet_row]
magic::gencell sky130::sky130_fd_pr__pfet_01v8 xpass w 8 l 0.5 nf 1 guard 0 topc 0 botc 1
select cell xpass
rotate 90
select clear
rect metal1 [expr {$xp + 4.385}] [expr {$pfet_row + 1.1}] [expr {$xp + 4.615}] $rail_y
set yd [expr {$pfet_row + 0.325}]
rect metal1 [expr {$xp + 4.34}] [expr {$yd - 0.13}] [expr {$xp + 4.66}] [expr {$yd + 0.13}]
rect metal2 [expr {$xp + 4.34}] [expr {$yd - 0.13}] [expr {$xp + 4.66}] [expr {$yd + 0.13}]
rect via1 [expr {$xp + 4.37}] [expr {$yd - 0.13}] [expr {$xp + 4.63}] [expr {$yd + 0.13}]
stub metal2 [expr {$xp + 4.5}] $yd $track_y(rail) rail
land metal2 [expr {$xp + 4.5}] rail
stub metal1 [expr {$xp + 0.18}] [expr {$pfet_row + 0.95}] $track_y(og) og
land metal1 [expr {$xp + 0.18}] og
well [expr {$x + 67.3}] [expr {$x + 87.6}] vcore

# Place the nfets under the diode and the divider top
nfet xoffn nfet_01v8 0.42 0.5 1 [expr {$x + 0.5}] pd {ng vss}
nfet xnb nfet_01v8 1 2 2 [expr {$x + 2.2}] ib_ring {vss ib_ring vss}
nfet xoffb nfet_01v8 0.42 0.5 1 [expr {$x + 7.6}] pd {ib_ring vss}
nfet xtail0 nfet_01v8 0.42 8 1 [expr {$x + 12.3}] ib_ring {ts vss}
nfet xnd nfet_01v8 1 2 1 [expr {$x + 25.67}] ng {ng vss}
nfet xtail1 nfet_01v8 1 2 1 [expr {$x + 28.6}] ng {vss ts}
nfet xota1 nfet_01v8_lvt 2 2 1 [expr {$x + 31.9}] vref {ts og}
nfet xota2 nfet_01v8_lvt 2 2 1 [expr {$x + 35.0}] mid {od ts}
nfet xdivs nfet_01v8 0.42 0.5 1 [expr {$x + 38.2}] pdb {divb vss}

puts "faite_ring: placing the rail capacitors"

# Place the rail and Miller capacitors under the regulator
mim xcr 22 [expr {$x + 22.0}]
top_plate [expr {$x + 43.5}] rail
bottom_plate 22 [expr {$x + 22.0}] vss
mim xcc 16 [expr {$x + 47.0}]
top_plate [expr {$x + 50.0}] rail
bottom_plate 16 [expr {$x + 47.0}] og

puts "faite_ring: wiring the channel"

# Cut every ring node's track to the longest span among them
set longest 0
foreach k {1 2 3 4 5} {
    set xs [lsort -real $spans(n$k)]
    set low($k) [lindex $xs 0]
    set high($k) [lindex $xs end]
    set longest [expr {max($longest, $high($k) - $low($k))}]
}
foreach k {1 2 3 4 5} {
    # Nodes n3 and n4 run back to the left, the others on to the right
    if {$k == 3 || $k == 4} {
        set spans(n$k) [list [expr {$high($k) - $longest}] $high($k)]
    } else {
        set spans(n$k) [list $low($k) [expr {$low($k) + $longest}]]
    }
}

# Run the static tracks over the ring nodes' span
set ring_left [tcl::mathfunc::min {*}[lmap k {1 2 3 4 5} {lindex $spans(n$k) 0}]]
set ring_right [tcl::mathfunc::max {*}[lmap k {1 2 3 4 5} {lindex $spans(n$k) 1}]]
foreach net $shields {
    lappend spans($net) $ring_left $ring_right
}

# Run the ports out to the cell edges
lappend spans(fout) 0
foreach net {pd pdb vref iout ib_ring} {
    lappend spans($net) $cell_width
}

# Draw each track over its vias and check that nets sharing a track keep apart
foreach track $tracks {
    set pieces {}
    foreach net $track {
        if {![info exists spans($net)]} {
            puts "faite_ring: no via on track $net"
            continue
        }
        set xs [lsort -real $spans($net)]
        set x1 [expr {max(0, [lindex $xs 0] - 0.2)}]
        set x2 [expr {min($cell_width, [lindex $xs end] + 0.2)}]
        set y $track_y($net)
        rect metal3 $x1 [expr {$y - $track_width / 2}] $x2 [expr {$y + $track_width / 2}]
        lappend pieces [list $x1 $x2 $net]
    }
    set pieces [lsort -real -index 0 $pieces]
    for {set i 1} {$i < [llength $pieces]} {incr i} {
        lassign [lindex $pieces [expr {$i - 1}]] a1 a2 a
        lassign [lindex $pieces $i] b1 b2 b
        if {$b1 - $a2 < 0.3} {
            puts "faite_ring: tracks $a and $b overlap"
        }
    }
}

# Check the vertical stubs of different nets for clashes
set count [llength $stubs]
for {set i 0} {$i < $count} {incr i} {
    lassign [lindex $stubs $i] layer1 x1 low1 high1 net1
    for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
        lassign [lindex $stubs $j] layer2 x2 low2 high2 net2
        if {$layer1 ne $layer2 || $net1 eq $net2} continue
        if {abs($x1 - $x2) < 0.45 && $low1 < $high2 + 0.5 && $low2 < $high1 + 0.5} {
            puts "faite_ring: $layer1 stubs of $net1 and $net2 clash at x $x1 $x2"
        }
    }
}

# Label the ports, the supplies on their rails and the others at the track ends
set index 1
foreach port {vdd vcore vss pd pdb vref iout ib_ring fout} {
    switch $port {
        vdd { set layer metal1; set x 0.2; set y $vdd_y }
        vcore { set layer metal1; set x [expr {$cell_width - 0.2}]; set y $vdd_y }
        vss { set layer metal1; set x 0.2; set y $vss_y }
        fout { set layer metal3; set x 0.2; set y $track_y(fout) }
        default { set layer metal3; set x [expr {$cell_width - 0.2}]; set y $track_y($port) }
    }
    box values [um [expr {$x - 0.1}]] [um [expr {$y - 0.1}]] [um [expr {$x + 0.1}]] [um [expr {$y + 0.1}]]
    label $port c $layer
    port make $index
    incr index
}

# Check and report
select top cell
set scale [cif scale out]
puts [format "faite_ring: %.2f x %.2f um" [expr {[box width] * $scale}] [expr {[box height] * $scale}]]
drc check
drc catchup
puts "faite_ring: [drc list count total] Magic DRC errors"

# Save the cell and write GDS
cellname delete (UNNAMED)
writeall force
gds write faite_ring.gds
puts "faite_ring: wrote faite_ring.mag and faite_ring.gds"
quit -noprompt
