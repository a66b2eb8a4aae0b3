# FAITE sensing pair layout

# Start from an empty cell
# The last run's files are deleted first, so that a failed run leaves no GDS behind.
file delete -force faite_pair.mag faite_pair.gds
load faite_pair
cellname delete (UNNAMED)

# Named dimensions, um
set ux 3.4         ;# pitch of the units in the row
set x0 3.5         ;# centre of the first unit
set y0 18.0        ;# centre line of the row
set rx 1.5         ;# lower-left corner of the resistor block
set ry 1.48
set rw 0.5         ;# width of the substrate ring
set rlen 88.16     ;# resistor block, drawn length with its heads
set rpitch 1.17    ;# resistor pitch that the generator keeps
set unit {w 5.5 l 1 nf 2 guard 0 topc 1 botc 0}
set roles {D B B B B B B B B A B B B B B B B B D}

# A unit nf=2 as the generator draws it, from its centre: half-size, source strips, gate pads
set hx 1.435
set hy 3.035
set sx 1.29
set padlo 2.755
set padhi 2.985

proc r {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}
proc xc {i} { return [expr {$::x0 + $i * $::ux}] }

# Cell outline: ring around the row, the clamp and the resistors
set W [expr {$rx + $rlen + 1.0 + $rw}]
set H [expr {$y0 + 5.1}]
set top [expr {$H - $rw}]

# Place the row: dummy, eight MB, MA, eight MB, dummy
set i 0
foreach role $roles {
    box [expr {[xc $i] - $hx}]um [expr {$y0 - $hy}]um [expr {[xc $i] - $hx}]um [expr {$y0 - $hy}]um
    magic::gencell sky130::sky130_fd_pr__nfet_01v8 xu$i {*}$unit
    incr i
}

# Wire each unit: sources down to src, MB drains under src to id2, gates up
set i 0
foreach role $roles {
    set x [xc $i]
    if {$role eq "D"} {
        # Tie the dummy's gate, drain and sources together and up to the ring
        r metal1 [expr {$x - $sx - 0.115}] [expr {$y0 + $padlo}] [expr {$x + $sx + 0.115}] [expr {$y0 + $padhi}]
        foreach s [list -$sx 0 $sx] {
            r metal1 [expr {$x + $s - 0.115}] [expr {$y0 + 2.59}] [expr {$x + $s + 0.115}] [expr {$y0 + 2.76}]
        }
        r metal1 [expr {$x - 0.6}] [expr {$y0 + 2.9}] [expr {$x + 0.6}] $top
    } else {
        foreach s [list -$sx $sx] {
            r metal1 [expr {$x + $s - 0.115}] [expr {$y0 - 3.3}] [expr {$x + $s + 0.115}] [expr {$y0 - 2.9}]
        }
        r metal1 [expr {$x - 1.125}] [expr {$y0 + $padlo}] [expr {$x + 1.125}] [expr {$y0 + $padhi}]
    }
    if {$role eq "B"} {
        # Join the gate to vtap; take the drain down in li under the src bus
        r metal1 [expr {$x - 0.3}] [expr {$y0 + 2.9}] [expr {$x + 0.3}] [expr {$y0 + 3.3}]
        r locali [expr {$x - 0.085}] [expr {$y0 - 4.42}] [expr {$x + 0.085}] [expr {$y0 - 2.9}]
        r viali [expr {$x - 0.085}] [expr {$y0 - 4.335}] [expr {$x + 0.085}] [expr {$y0 - 4.165}]
    }
    if {$role eq "A"} {
        # Close MA's diode and take vga up in metal2
        r metal1 [expr {$x - 0.115}] [expr {$y0 + 2.59}] [expr {$x + 0.115}] [expr {$y0 + 2.76}]
        r metal1 [expr {$x - 0.25}] [expr {$y0 + 2.7}] [expr {$x + 0.25}] [expr {$y0 + 3.04}]
        r via1 [expr {$x - 0.13}] [expr {$y0 + 2.74}] [expr {$x + 0.13}] [expr {$y0 + 3.0}]
        r metal2 [expr {$x - 0.2}] [expr {$y0 + 2.7}] [expr {$x + 0.2}] $H
        set xga $x
    }
    incr i
}

# Run the buses: vtap over the row, src and id2 under it
set last [expr {[llength $roles] - 2}]
r metal1 [expr {[xc 1] - 1.125}] [expr {$y0 + 3.2}] [expr {[xc $last] + 1.125}] [expr {$y0 + 3.6}]
set xsrc [expr {$rx + $rlen - 1.08}]
r metal1 [expr {[xc 1] - $sx - 0.115}] [expr {$y0 - 3.6}] [expr {$xsrc + 0.6}] [expr {$y0 - 3.2}]
set xid [expr {[xc [expr {$last + 1}]] + $hx + 0.6}]
r metal1 [expr {[xc 1] - 0.3}] [expr {$y0 - 4.5}] [expr {$xid + 0.25}] [expr {$y0 - 4.0}]

# Bring vtap and id2 up to the top edge in metal2
set xvt [xc 1]
r via1 [expr {$xvt - 0.13}] [expr {$y0 + 3.27}] [expr {$xvt + 0.13}] [expr {$y0 + 3.53}]
r metal2 [expr {$xvt - 0.2}] [expr {$y0 + 3.2}] [expr {$xvt + 0.2}] $H
r via1 [expr {$xid - 0.13}] [expr {$y0 - 4.38}] [expr {$xid + 0.13}] [expr {$y0 - 4.12}]
r metal2 [expr {$xid - 0.25}] [expr {$y0 - 4.5}] [expr {$xid + 0.25}] $H

# Place the clamp XMK right of the row: left strip to vss, right strip and gate to src
set xk [expr {$xid + 2.5}]
box [expr {$xk - 0.79}]um [expr {$y0 - 2.285}]um [expr {$xk - 0.79}]um [expr {$y0 - 2.285}]um
magic::gencell sky130::sky130_fd_pr__nfet_01v8 xmk w 4 l 1 nf 1 guard 0 topc 1 botc 0
r metal1 [expr {$xk + 0.2}] [expr {$y0 + 1.8}] [expr {$xk + 0.76}] [expr {$y0 + 2.235}]
r metal1 [expr {$xk + 0.53}] [expr {$y0 - 3.3}] [expr {$xk + 0.76}] [expr {$y0 - 2.1}]
r metal1 [expr {[xc [expr {$last + 1}]] + $sx - 0.115}] [expr {$y0 - 0.2}] [expr {$xk - 0.53}] [expr {$y0 + 0.2}]

# Place the ten resistors in one block, turned to lie along the row
box ${rx}um ${ry}um ${rx}um ${ry}um
magic::gencell sky130::sky130_fd_pr__res_high_po_0p69 xrs w 0.69 l 84 nx 10 guard 0
select cell xrs
rotate 90
select clear

# Chain them in series from src (top resistor, right end) to vss (bottom resistor, right end)
set padl0 [expr {$rx + 0.03}]
set padl1 [expr {$rx + 2.135}]
set padr0 [expr {$rx + $rlen - 2.135}]
set padr1 [expr {$rx + $rlen - 0.03}]
for {set j 0} {$j < 9} {incr j} {
    set ya [expr {$ry + 10.875 - $rpitch * ($j + 1) - 0.295}]
    set yb [expr {$ry + 10.875 - $rpitch * $j + 0.295}]
    if {$j % 2 == 0} {
        r metal1 $padl0 $ya $padl1 $yb
    } else {
        r metal1 $padr0 $ya $padr1 $yb
    }
}
r metal1 [expr {$xsrc - 0.6}] [expr {$ry + 10.875}] [expr {$xsrc + 0.6}] [expr {$y0 - 3.2}]
set y9 [expr {$ry + 10.875 - $rpitch * 9}]
r metal1 $padr0 [expr {$y9 - 0.295}] [expr {$W - $rw}] [expr {$y9 + 0.295}]

# Draw the substrate ring (ptap) around everything, tied to vss
foreach {x1 y1 x2 y2} [list 0 0 $W $rw  0 [expr {$H - $rw}] $W $H  0 0 $rw $H  [expr {$W - $rw}] 0 $W $H] {
    r psd $x1 $y1 $x2 $y2
    r locali $x1 $y1 $x2 $y2
    r metal1 $x1 $y1 $x2 $y2
}
set c0 [expr {($rw - 0.17) / 2}]
set c1 [expr {($rw + 0.17) / 2}]
foreach {x1 y1 x2 y2} [list $c0 $c0 [expr {$W - $c0}] $c1  $c0 [expr {$H - $c1}] [expr {$W - $c0}] [expr {$H - $c0}] \
                            $c0 $c0 $c1 [expr {$H - $c0}]  [expr {$W - $c1}] $c0 [expr {$W - $c0}] [expr {$H - $c0}]] {
    r psc $x1 $y1 $x2 $y2
    r viali $x1 $y1 $x2 $y2
}

# Label the ports in order: vss vga vtap id2
set n 1
foreach {name layer x y} [list vss metal1 1.0 [expr {$H - 0.08}] vga metal2 $xga [expr {$H - 0.2}] \
                               vtap metal2 $xvt [expr {$H - 0.2}] id2 metal2 $xid [expr {$H - 0.2}]] {
    box ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
    port make $n
    incr n
}

# Save the cell with its device cells, and write GDS
writeall force
gds write faite_pair
quit -noprompt
