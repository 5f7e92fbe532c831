# The bank's capacitor array, drawn from the kit's device generators. Run
# from the project's root in batch Magic with the kit's magicrc (make layout).

set out [expr {[info exists env(LAYOUT_OUT)] ? $env(LAYOUT_OUT) : "build/layout/cap_array.gds"}]

# Unit and switch sizes, as in circuits/cap_array.spice
set unit_w 19.7
set fixed_w [expr {round((sqrt(3100.0/4) - 0.15)/0.01)*0.01}]
set switch_w 40
set switch_l 0.5

# Resistors: length as in the schematic, fingers of the fold
set rbias {0 {1000 40} 1 {500 20} 2 {250 10} 3 {125 5} 4 {62.5 2} 5 {31.25 1}}
set rgate {50 2}

# Pitch and gaps (um)
set px 23.0
set py 21.5
set gap 31.0
set stripe_w 1.6
# Stripes 6.4 um apart: at the 1.6 um minimum, neighbouring bit lines
# coupled 90 to 115 fF and moved DNL by 0.2 LSB
set stripe_p 8.0
set pyc [expr {2*10.99 + 5*$stripe_p + $stripe_w + 1.4}]

proc um {v} { return [format "%.3fum" [expr {round($v/0.005)*0.005}]] }

proc area {x1 y1 x2 y2} {
    box [um [expr {min($x1,$x2)}]] [um [expr {min($y1,$y2)}]] \
        [um [expr {max($x1,$x2)}]] [um [expr {max($y1,$y2)}]]
}

proc rect {layer x1 y1 x2 y2} {
    area $x1 $y1 $x2 $y2
    paint $layer
}

proc place {cell x y {turn 0}} {
    box [um $x] [um $y] [um $x] [um $y]
    getcell $cell $turn child 0 0
}

proc tag {name layer x y} {
    box [um [expr {$x-0.1}]] [um [expr {$y-0.1}]] [um [expr {$x+0.1}]] [um [expr {$y+0.1}]]
    label $name c $layer
}

proc gen {cell device params} {
    load $cell
    box values 0 0 0 0
    sky130::${device}_draw [dict merge [sky130::${device}_defaults] $params]
}

# Finger length of a folded resistor. Magic extracts a snake of n fingers
# of length lf as n lf + 0.13 (n - 1) - 4.16 um, since its end contacts sit
# inside the end fingers, so the fingers are sized for the schematic's l.
proc finger {len n} {
    if {$n == 1} {return $len}
    return [expr {round(($len + 4.16 - 0.13*($n - 1))/$n/0.01)*0.01}]
}

# Metal 1 pad at a resistor's top end, as {y0 y1}
proc pads {len n} {
    if {$n == 1} {
        set bh [expr {($len - 0.16)/2}]
        return [list [expr {$bh + 0.025}] [expr {$bh + 2.13}]]
    }
    set hl [expr {[finger $len $n]/2}]
    return [list [expr {$hl - 2.135}] [expr {$hl - 0.03}]]
}

# One resistor device, folded into n fingers. The kit's snake leaves its
# ends in local interconnect, so they get the straight device's contacts.
proc res_cell {cell len n} {
    gen $cell sky130_fd_pr__res_high_po_0p35 \
        [list l [finger $len $n] nx $n snake [expr {$n > 1}] guard 0]
    if {$n == 1} {return}
    lassign [pads $len $n] p0 p1
    set xo [expr {($n - 1)*0.415}]
    set t [expr {$n % 2 ? 1 : -1}]
    foreach x [list -$xo $xo] s [list -1 $t] {
        area [expr {$x - 0.095}] [expr {$s*($p0 + 0.06)}] [expr {$x + 0.095}] [expr {$s*($p1 - 0.06)}]
        sky130::mcon_draw
    }
}

# Device cells from the kit's generators
gen unit_cap sky130_fd_pr__cap_mim_m3_1 [list w $unit_w l $unit_w]
gen fixed_cap sky130_fd_pr__cap_mim_m3_1 [list w $fixed_w l $fixed_w]
for {set k 0} {$k < 6} {incr k} {
    gen switch_$k sky130_fd_pr__nfet_g5v0d10v5 \
        [list w $switch_w l $switch_l nf [expr {$k == 0 ? 1 : 1 << ($k - 1)}] guard 1 viagb 100]
    res_cell rbias_$k {*}[dict get $rbias $k]
}
res_cell rgate {*}$rgate

load cap_array
box values 0 0 0 0

# Common-centroid map of the 8 x 8 core. Sites pair by point symmetry
# about the centre; pairs are taken from the centre outwards, and pair p
# goes to bit 5 - (trailing zeros of p), so every bit spreads over the
# radius. Pair 0 holds bit 0 and the core's one dummy.
set pairs {}
for {set j 0} {$j < 8} {incr j} {
    for {set i 0} {$i < 8} {incr i} {
        set i2 [expr {7 - $i}]
        set j2 [expr {7 - $j}]
        if {$j*8 + $i < $j2*8 + $i2} {
            set d [expr {($i-3.5)**2 + ($j-3.5)**2}]
            lappend pairs [list $d $j $i $j2 $i2]
        }
    }
}
set pairs [lsort -real -index 0 [lsort -integer -index 1 [lsort -integer -index 2 $pairs]]]
array set bitof {}
set p 0
foreach pr $pairs {
    lassign $pr d j i j2 i2
    if {$p == 0} {
        set bitof($i,$j) 0
        set bitof($i2,$j2) -1
    } else {
        set t 0
        while {(($p >> $t) & 1) == 0} {incr t}
        set bitof($i,$j) [expr {5 - $t}]
        set bitof($i2,$j2) [expr {5 - $t}]
    }
    incr p
}

# Row centres of a half, from the gap outwards; rows 1-2, 3-4, 5-6 and
# 7-8 share a channel of bit-line stripes
set rowy {}
set y [expr {$gap + 10.05}]
for {set r 0} {$r < 10} {incr r} {
    lappend rowy $y
    set y [expr {$y + (($r % 2 == 1 && $r < 9) ? $pyc : $py)}]
}

# Slices of the switch row: RX, X vias, switch, Y vias, RY, RG
set half_right [expr {9*$px + 10.78}]
set xs [expr {$half_right + 6.0}]
array set slice {}
for {set k 0} {$k < 6} {incr k} {
    set n [lindex [dict get $rbias $k] 1]
    set rw [expr {$n*0.83}]
    set slice($k,rx) [expr {$xs + 1.5 + $rw/2}]
    set xv [expr {$xs + 1.5 + $rw + 1.5}]
    set slice($k,xv) $xv
    # Bits 1 to 5 use two halves of 2^(k-1) fingers with the drain and
    # source columns swapped, so that X and Y see equal junctions
    set nh [expr {$k == 0 ? 1 : 1 << ($k - 1)}]
    set gh [expr {$nh*0.395 + 0.81}]
    set slice($k,swa) [expr {$xv + 2.8 + 1.5 + $gh}]
    set slice($k,swb) [expr {$slice($k,swa) + ($k == 0 ? 0 : 2*$gh + 1.0)}]
    set yv [expr {$slice($k,swb) + $gh + 1.5}]
    set slice($k,yv) $yv
    set slice($k,ry) [expr {$yv + 2.8 + 1.5 + $rw/2}]
    set slice($k,rg) [expr {$slice($k,ry) + $rw/2 + 3.0 + 0.415}]
    set xs [expr {$slice($k,rg) + 0.415 + 3.0}]
}
set slices_right $xs

# One half: s = 1 for LA (above), -1 for LB (mirrored below)
proc draw_half {s plate} {
    global px py gap rowy bitof stripe_w stripe_p slice
    set ytop [expr {[lindex $rowy 9] + 10.05}]
    rect m3 -10.78 [expr {$s*$gap}] [expr {9*$px + 10.78}] [expr {$s*$ytop}]
    tag $plate m3 -8.0 [expr {$s*($gap + 2.0)}]
    # leftmost finger of each stripe, by channel and bit
    array set reach {}
    for {set r 0} {$r < 10} {incr r} {
        set oy [expr {$s*[lindex $rowy $r]}]
        for {set c 0} {$c < 10} {incr c} {
            set ox [expr {$c*$px}]
            place unit_cap $ox $oy
            set b -1
            if {$r >= 1 && $r <= 8 && $c >= 1 && $c <= 8} {
                set b $bitof([expr {$c-1}],[expr {$r-1}])
            }
            if {$b < 0} {
                # dummy: top plate to bottom plate
                rect m4 [expr {$ox + 8.5}] [expr {$oy - 3}] [expr {$ox + 10.76}] [expr {$oy + 3}]
                continue
            }
            # top-plate finger from the unit's centre: odd rows reach the
            # channel beyond them, even rows the one before
            if {$r % 2 == 1} {
                set ch $r
                set fx [expr {$ox - 8.0}]
            } else {
                set ch [expr {$r - 1}]
                set fx [expr {$ox + 4.0}]
            }
            set ys [expr {[lindex $rowy $ch] + 10.99 + $b*$stripe_p}]
            set yf [expr {$r % 2 == 1 ? $ys + $stripe_w : $ys}]
            rect m4 $fx [expr {$s*[lindex $rowy $r]}] [expr {$fx + 1.6}] [expr {$s*$yf}]
            rect via4 $fx [expr {$s*$ys}] [expr {$fx + 1.6}] [expr {$s*($ys + $stripe_w)}]
            if {![info exists reach($ch,$b)] || $fx < $reach($ch,$b)} {
                set reach($ch,$b) $fx
            }
        }
    }
    # bit-line stripes (m5) out to the bit's bus (m4) at its slice
    array set top {}
    foreach key [array names reach] {
        lassign [split $key ,] ch b
        set ys [expr {[lindex $rowy $ch] + 10.99 + $b*$stripe_p}]
        set xb [expr {$slice($b,[expr {$s > 0 ? "xv" : "yv"}]) + 1.2}]
        rect m5 $reach($key) [expr {$s*$ys}] [expr {$xb + 1.6}] [expr {$s*($ys + $stripe_w)}]
        rect via4 $xb [expr {$s*$ys}] [expr {$xb + 1.6}] [expr {$s*($ys + $stripe_w)}]
        if {![info exists top($b)] || $ys > $top($b)} {set top($b) $ys}
    }
    for {set k 0} {$k < 6} {incr k} {
        set xb [expr {$slice($k,[expr {$s > 0 ? "xv" : "yv"}]) + 1.2}]
        rect m4 $xb [expr {$s*16.3}] [expr {$xb + 1.6}] [expr {$s*($top($k) + $stripe_w)}]
        tag [expr {$s > 0 ? "X$k" : "Y$k"}] m4 [expr {$xb + 0.8}] [expr {$s*($gap + 4.0)}]
    }
}

draw_half 1 LA
draw_half -1 LB

# Fixed capacitors in the gap: XCF2 (top LB) hangs from the LA plate and
# XCF1 (top LA) stands on the LB plate, each 1.5 um clear of the units and
# joined by a bridge. Each top plate reaches a dummy of the other half in
# metal 5.
set fh [expr {$fixed_w/2 + 0.2}]
set xf2 [expr {3*$px}]
set xf1 [expr {6*$px}]
set yd [lindex $rowy 0]
foreach {xf s} [list $xf2 1 $xf1 -1] {
    set yc [expr {$s*($gap - 1.5 - $fh)}]
    place fixed_cap $xf $yc
    rect m3 [expr {$xf - 5}] [expr {$s*($gap - 1.6)}] [expr {$xf + 5}] [expr {$s*($gap + 0.1)}]
    rect via4 [expr {$xf - 1.5}] [expr {$yc - 1.5}] [expr {$xf + 1.5}] [expr {$yc + 1.5}]
    rect m5 [expr {$xf - 2.1}] [expr {$yc + $s*2.1}] [expr {$xf + 2.1}] [expr {-$s*($yd + 2.1)}]
    rect via4 [expr {$xf - 1.5}] [expr {-$s*($yd - 1.5)}] [expr {$xf + 1.5}] [expr {-$s*($yd + 1.5)}]
}

# Switch row

# Places a resistor cell, turned by 180 degrees if turn, and returns its
# end pads as {x y0 y1 x y0 y1}. Unturned, the first end is at the bottom
# of the left finger and the second on the right finger, at the top after
# an odd number of fingers.
proc resistor {cell xc len n turn} {
    place $cell $xc 0 [expr {$turn ? 180 : 0}]
    lassign [pads $len $n] p0 p1
    set xo [expr {($n - 1)*0.415}]
    set t [expr {$n % 2 ? 1 : -1}]
    set r [expr {$turn ? -1 : 1}]
    return [list [expr {$xc - $r*$xo}] [expr {-$r*$p0}] [expr {-$r*$p1}] \
                 [expr {$xc + $r*$xo}] [expr {$r*$t*$p0}] [expr {$r*$t*$p1}]]
}

proc via1_pad {x y0 y1} {
    rect via1 [expr {$x - 0.13}] [expr {min($y0,$y1) + 0.3}] [expr {$x + 0.13}] [expr {max($y0,$y1) - 0.3}]
}

# TAP end of a bias resistor: up or down to the TAP lines (metal 3)
proc to_tap {x y0 y1} {
    via1_pad $x $y0 $y1
    set s [expr {$y0 > 0 ? 1 : -1}]
    rect m2 [expr {$x - 0.15}] [expr {($y0 + $y1)/2}] [expr {$x + 0.15}] [expr {$s*25.5}]
    rect m2 [expr {$x - 0.4}] [expr {$s*24.0}] [expr {$x + 0.4}] [expr {$s*25.5}]
    rect via2 [expr {$x - 0.4}] [expr {$s*24.1}] [expr {$x + 0.4}] [expr {$s*25.4}]
}

# Via stack from a strap (metal 2) to a bus (metal 4)
proc stack {xv s} {
    rect via2 $xv [expr {$s*16.3}] [expr {$xv + 0.8}] [expr {$s*18.7}]
    rect m3 $xv [expr {$s*16.3}] [expr {$xv + 2.4}] [expr {$s*18.7}]
    rect via3 [expr {$xv + 1.4}] [expr {$s*16.3}] [expr {$xv + 2.4}] [expr {$s*18.7}]
}

set xleft [expr {$half_right + 6.0}]
for {set k 0} {$k < 6} {incr k} {
    lassign [dict get $rbias $k] len n

    # switch: columns of X (vias up) and Y (vias down)
    set nh [expr {$k == 0 ? 1 : 1 << ($k - 1)}]
    set xcols {}
    set ycols {}
    set gates {}
    set halves [expr {$k == 0 ? {swa} : {swa swb}}]
    foreach half $halves xpar [lrange {1 0} 0 [llength $halves]-1] {
        set xc $slice($k,$half)
        place switch_$k $xc 0
        for {set i 0} {$i <= $nh} {incr i} {
            set x [expr {$xc + ($i - $nh/2.0)*0.79}]
            if {$i % 2 == $xpar} {
                lappend xcols $x
                rect via1 [expr {$x - 0.13}] 16.2 [expr {$x + 0.13}] 18.8
            } else {
                lappend ycols $x
                rect via1 [expr {$x - 0.13}] -18.8 [expr {$x + 0.13}] -16.2
            }
        }
        for {set j 0} {$j < $nh} {incr j} {
            lappend gates [expr {$xc + ($j - ($nh - 1)/2.0)*0.79}]
        }
    }
    set lastx [tcl::mathfunc::max {*}$xcols]
    set firsty [tcl::mathfunc::min {*}$ycols]

    # RX, turned: starts at the top of its right finger
    lassign [resistor rbias_$k $slice($k,rx) $len $n 1] xa ya0 ya1 xe ye0 ye1
    via1_pad $xa $ya0 $ya1
    rect m2 [expr {$xa - 0.13}] [expr {min($ya0, 16.0)}] [expr {$xa + 0.13}] 19.0
    rect m2 [expr {$xa - 0.13}] 16.0 [expr {$lastx + 0.13}] 19.0
    to_tap $xe $ye0 $ye1
    stack $slice($k,xv) 1

    # RY: starts at the bottom of its left finger
    lassign [resistor rbias_$k $slice($k,ry) $len $n 0] xa ya0 ya1 xe ye0 ye1
    via1_pad $xa $ya0 $ya1
    rect m2 [expr {$xa - 0.13}] -19.0 [expr {$xa + 0.13}] [expr {max($ya0, -16.0)}]
    rect m2 [expr {$firsty - 0.13}] -19.0 [expr {$xa + 0.13}] -16.0
    to_tap $xe $ye0 $ye1
    stack $slice($k,yv) -1

    # gate: strap over the gate contacts, out to RG's left end; RG is
    # turned so that both ends are at the top, and its right end is D
    set g0 [lindex $gates 0]
    lassign [resistor rgate $slice($k,rg) {*}$rgate 1] xe ye0 ye1 xa ya0 ya1
    rect m1 [expr {$g0 - 0.23}] 20.16 [expr {$xa + 0.125}] 20.39
    rect m1 [expr {$xa - 0.125}] $ya0 [expr {$xa + 0.125}] 20.39
    tag G$k m1 $g0 20.27
    rect m1 [expr {$xe - 0.125}] $ye0 [expr {$xe + 0.125}] 30.0
    rect m1 [expr {$xe - 0.3}] 29.0 [expr {$xe + 0.3}] 30.0
    tag D$k m1 $xe 29.5
}

# TAP lines (metal 3), joined at the right
rect m3 $xleft 24.0 $slices_right 25.5
rect m3 $xleft -25.5 $slices_right -24.0
rect m3 [expr {$slices_right - 1.5}] -25.5 $slices_right 25.5
tag TAP m3 [expr {$slices_right - 0.75}] 0

# VSS: the switches' guard rings, joined in metal 1
rect m1 $xleft -21.08 $slices_right -20.85
tag VSS m1 [expr {$xleft + 0.5}] -20.96

select top cell
puts "cap_array bbox (internal units): [box values]"
file mkdir [file dirname $out]
gds write $out
quit -noprompt
