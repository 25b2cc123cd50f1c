# magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/vco4488.tcl
# writes build/gds/CELL.gds for every drawn block; layout/finish_gds.py adds the marker layers after

random seed 1
set out build/gds
file mkdir $out

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um [expr {min($y1, $y2)}]um ${x2}um [expr {max($y1, $y2)}]um
    paint $layer
}

# same rectangle, mirrored about y = 0 when sign is -1
proc mrect {sign layer x1 y1 x2 y2} {
    rect $layer $x1 [expr {$sign * $y1}] $x2 [expr {$sign * $y2}]
}

proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

# generator instance centred on (x, y); the kit's generators draw about the origin
proc device {generator name x y params {turn 0}} {
    units microns
    box 0 0 0 0
    magic::gencell sg13g2::$generator $name {*}$params

    # The generator's cell names can collide across parameter sets, and a collision silently
    # reuses the older layout, so every instance gets a cell of its own.
    set def [instance list celldef $name]
    cellname rename $def ${::prefix}_$name
    select cell $name
    if {$turn} {
        clockwise 90
        select cell $name
    }
    set bbox [box values]
    set width [expr {[lindex $bbox 2] - [lindex $bbox 0]}]
    set height [expr {[lindex $bbox 3] - [lindex $bbox 1]}]
    move to [expr {$x - $width / 2.0}]um [expr {$y - $height / 2.0}]um
    select clear
}

# vco4488_bank

# bank unit column, 22 um wide, axis of the tank at y = 0
set bank(pitch) 22.0
set bank(switch_y) 7.4
set bank(cap_y) 17.95
set bank(res_y) 24.75
set bank(res_pitch) 1.2
set bank(res_segments) 6
set bank(res_length) 20
set bank(fingers) 36
set bank(finger_pitch) 0.51

# one side of the unit: switch, capacitor and drain bias above (sign 1) or below (-1) the axis
proc bank_half {sign tag} {
    global bank
    set xc [expr {$bank(pitch) / 2.0}]
    set ys $bank(switch_y)
    set yc $bank(cap_y)

    device sg13_lv_nmos sw$tag $xc [expr {$sign * $ys}] \
        "w 5 l 0.13 nf $bank(fingers) m 1 guard 1 conn_gates 1 viasrc 0 viadrn 0"
    device cap_cmim cap$tag $xc [expr {$sign * $yc}] "w 10.4 l 10.4"

    # drain and source straps on metal3 across the fingers
    # Metal2 stays off the rest of each finger, which keeps the drain's coupling to the sources low.
    set half [expr {$bank(fingers) / 2}]
    for {set i 0} {$i <= $bank(fingers)} {incr i} {
        set x [expr {$xc + ($i - $half) * $bank(finger_pitch)}]
        if {$i % 2 == 0} {
            set y1 [expr {$ys + 0.3}]
            set y2 [expr {$ys + 2.2}]
        } else {
            set y1 [expr {$ys - 2.2}]
            set y2 [expr {$ys - 0.3}]
        }
        mrect $sign metal2 [expr {$x - 0.1}] [expr {$y1 - 0.06}] [expr {$x + 0.1}] [expr {$y2 + 0.06}]
        mrect $sign via1 [expr {$x - 0.1}] $y1 [expr {$x + 0.1}] $y2
        mrect $sign via2 [expr {$x - 0.1}] $y1 [expr {$x + 0.1}] $y2
    }
    set edge [expr {$half * $bank(finger_pitch) + 0.35}]
    mrect $sign metal3 [expr {$xc - 10.44}] [expr {$ys + 0.3}] [expr {$xc + $edge}] [expr {$ys + 2.2}]
    mrect $sign metal3 [expr {$xc - $edge}] [expr {$ys - 2.2}] [expr {$xc + 10.9}] [expr {$ys - 0.3}]

    # sources to the guard ring and down the right edge to VSS
    mrect $sign metal1 [expr {$xc + 9.61}] [expr {$ys - 2.2}] [expr {$xc + 10.9}] [expr {$ys - 0.3}]
    mrect $sign metal2 [expr {$xc + 10.5}] [expr {$ys - 2.26}] [expr {$xc + 10.9}] [expr {$ys - 0.24}]
    mrect $sign via1 [expr {$xc + 10.5}] [expr {$ys - 2.2}] [expr {$xc + 10.9}] [expr {$ys - 0.3}]
    mrect $sign via2 [expr {$xc + 10.5}] [expr {$ys - 2.2}] [expr {$xc + 10.9}] [expr {$ys - 0.3}]
    mrect $sign metal3 [expr {$xc + 10.5}] 0 [expr {$xc + 10.9}] [expr {$ys - 0.3}]

    # gate strap down to the axis
    mrect $sign metal2 [expr {$xc - 0.3}] 0 [expr {$xc + 0.3}] [expr {$ys - 2.7}]

    # drain to the bottom plate through a via stack clear of the MIM
    mrect $sign metal5 [expr {$xc - 5.8}] [expr {$ys + 0.3}] [expr {$xc + 5.8}] [expr {$yc - 5.0}]
    mrect $sign metal4 [expr {$xc - 5.3}] [expr {$ys + 0.3}] [expr {$xc + 5.3}] [expr {$ys + 2.2}]
    mrect $sign via3 [expr {$xc - 5.0}] [expr {$ys + 0.5}] [expr {$xc + 5.0}] [expr {$ys + 2.0}]
    mrect $sign via4 [expr {$xc - 5.0}] [expr {$ys + 0.5}] [expr {$xc + 5.0}] [expr {$ys + 2.0}]

    # drain bias, rppd folded into straight segments in series
    set n $bank(res_segments)
    set head [expr {$bank(res_length) / 2.0 + 0.24}]
    for {set k 0} {$k < $n} {incr k} {
        set y [expr {$bank(res_y) + $k * $bank(res_pitch)}]
        device rppd res$tag$k $xc [expr {$sign * $y}] \
            "w 0.5 l $bank(res_length) bar 0 guard 0" 1
        if {$k > 0} {
            set side [expr {$k % 2 ? 1 : -1}]
            set xh [expr {$xc + $side * $head}]
            mrect $sign metal2 [expr {$xh - 0.18}] [expr {$y - $bank(res_pitch) - 0.18}] \
                [expr {$xh + 0.18}] [expr {$y + 0.18}]
        }
    }
    set xl [expr {$xc - $head}]
    set y0 $bank(res_y)
    set ylast [expr {$y0 + ($n - 1) * $bank(res_pitch)}]
    # free ends get larger pads to meet the Metal2 area rule
    foreach y [list $y0 $ylast] {
        mrect $sign metal2 [expr {$xl - 0.18}] [expr {$y - 0.3}] [expr {$xl + 0.18}] [expr {$y + 0.3}]
    }
    mrect $sign via2 [expr {$xl - 0.1}] [expr {$y0 - 0.1}] [expr {$xl + 0.1}] [expr {$y0 + 0.1}]
    mrect $sign metal3 [expr {$xc - 10.44}] [expr {$ys + 0.3}] [expr {$xc - 10.04}] [expr {$y0 + 0.2}]
    mrect $sign via2 [expr {$xl - 0.1}] [expr {$ylast - 0.1}] [expr {$xl + 0.1}] [expr {$ylast + 0.1}]
    mrect $sign metal3 [expr {$xc - 10.44}] [expr {$ylast - 0.2}] [expr {$xc - 10.04}] [expr {$ylast + 1.8}]

    # VBSW and tank buses, continuous across abutting units
    mrect $sign metal3 0 [expr {$ylast + 0.8}] $bank(pitch) [expr {$ylast + 1.8}]
    mrect $sign metal6 0 [expr {$yc - 3.0}] $bank(pitch) [expr {$yc + 3.0}]
}

set prefix bank
cellname create vco4488_bank_unit
load vco4488_bank_unit
bank_half 1 p
bank_half -1 n
rect via3 [expr {$bank(pitch) / 2.0 + 10.5}] -0.3 [expr {$bank(pitch) / 2.0 + 10.9}] 0.3


cellname create vco4488_bank
load vco4488_bank

# bit of each unit column, LSB in the middle
set bits {2 1 2 0 2 1 2}
set columns [llength $bits]
set width [expr {$columns * $bank(pitch)}]
for {set i 0} {$i < $columns} {incr i} {
    box values [expr {$i * $bank(pitch)}]um 0um [expr {$i * $bank(pitch)}]um 0um
    getcell vco4488_bank_unit child 0 0
}

# control buses at the axis, metal4
set bus(VSS) {-0.5 0.5}
set bus(CAP0) {1.1 2.1}
set bus(CAP1) {-2.1 -1.1}
set bus(CAP2) {2.7 3.7}
foreach name {VSS CAP0 CAP1 CAP2} {
    lassign $bus($name) y1 y2
    rect metal4 -3.0 $y1 $width $y2
    pin $name metal4 -3.0 $y1 -2.0 $y2
}
for {set i 0} {$i < $columns} {incr i} {
    set xg [expr {($i + 0.5) * $bank(pitch)}]
    lassign $bus(CAP[lindex $bits $i]) y1 y2
    set ym [expr {($y1 + $y2) / 2.0}]
    rect via2 [expr {$xg - 0.2}] [expr {$ym - 0.3}] [expr {$xg + 0.2}] [expr {$ym + 0.3}]
    rect via3 [expr {$xg - 0.2}] [expr {$ym - 0.3}] [expr {$xg + 0.2}] [expr {$ym + 0.3}]
}

# VBSW buses joined at the left edge
set yv [expr {$bank(res_y) + ($bank(res_segments) - 1) * $bank(res_pitch)}]
foreach sign {1 -1} {
    mrect $sign metal3 -1.6 [expr {$yv + 0.8}] 0 [expr {$yv + 1.8}]
    mrect $sign via2 -1.5 [expr {$yv + 1.0}] -0.9 [expr {$yv + 1.6}]
}
rect metal2 -1.5 [expr {-$yv - 1.6}] -0.9 [expr {$yv + 1.6}]
pin VBSW metal3 -1.6 [expr {$yv + 0.8}] -0.9 [expr {$yv + 1.8}]

pin TP metal6 0 [expr {$bank(cap_y) - 3.0}] 2.0 [expr {$bank(cap_y) + 3.0}]
pin TN metal6 0 [expr {-$bank(cap_y) - 3.0}] 2.0 [expr {-$bank(cap_y) + 3.0}]


gds write $out/vco4488_bank.gds

# vco4488_pair, the cross-coupled pair in its isolbox

set pair(fingers) 9
set pair(pitch) 9.0
set pair(box_w) 50.0
set pair(box_l) 20.0

# strap set of one generated nmos: drains up to metal3 above the centre line, sources below
proc straps {xc fingers {dummy 0}} {
    set half [expr {$fingers / 2.0}]
    for {set i 0} {$i <= $fingers} {incr i} {
        set x [expr {$xc + ($i - $half) * 0.51}]
        if {$i % 2 == 0 && !$dummy} {
            set y1 0.3
            set y2 2.2
        } else {
            set y1 -2.2
            set y2 -0.3
        }
        rect metal2 [expr {$x - 0.1}] [expr {$y1 - 0.06}] [expr {$x + 0.1}] [expr {$y2 + 0.06}]
        rect via1 [expr {$x - 0.1}] $y1 [expr {$x + 0.1}] $y2
        rect via2 [expr {$x - 0.1}] $y1 [expr {$x + 0.1}] $y2
    }
    if {!$dummy} {
        set edge [expr {$half * 0.51 + 0.35}]
        rect metal3 [expr {$xc - $edge}] 0.3 [expr {$xc + $edge}] 2.2
    }
}

# gate up through a via stack to metal5, then down to the bus that carries it
proc gate_jumper {xc bus_y} {
    # wide enough to swallow the contact heads on either side, leaving no notch
    rect metal2 [expr {$xc - 0.62}] 2.575 [expr {$xc + 0.62}] 3.3
    rect metal3 [expr {$xc - 0.4}] 2.8 [expr {$xc + 0.4}] 3.3
    rect metal4 [expr {$xc - 0.4}] 2.7 [expr {$xc + 0.4}] 3.3
    foreach contact {via2 via3 via4} {
        rect $contact [expr {$xc - 0.15}] 2.9 [expr {$xc + 0.15}] 3.2
    }
    rect metal5 [expr {$xc - 0.4}] [expr {$bus_y - 0.4}] [expr {$xc + 0.4}] 3.3
    rect via4 [expr {$xc - 0.15}] [expr {$bus_y - 0.15}] [expr {$xc + 0.15}] [expr {$bus_y + 0.15}]
}

proc draw_pair {} {
    global pair
    set nf $pair(fingers)
    set params "w 5 l 0.13 nf $nf m 1 guard 0 conn_gates 1 viasrc 0 viadrn 0"
    set dummy_params "w 5 l 0.13 nf 2 m 1 guard 0 conn_gates 1 viasrc 0 viadrn 0"

    # interior p-well, the tail node
    set inner_x [expr {$pair(box_w) / 2.0 - 1.5}]
    set inner_y [expr {$pair(box_l) / 2.0 - 1.5}]
    rect pwell -$inner_x -$inner_y $inner_x $inner_y

    # Each tank bus is the lower row, next to the tail strap, along exactly one half of the
    # pair, so that both load the tail alike. TP is low on the left and TN on the right.
    rect metal4 -17.7 0.3 0.4 1.15
    rect metal4 -0.4 0.3 0.4 2.2
    rect metal4 -0.4 1.4 17.7 2.2
    rect metal4 -17.7 1.4 -0.9 2.2
    rect metal4 0.9 0.3 17.7 1.15

    # TN crossing over TP on metal5, the mirror image of the TP step
    rect metal5 -1.5 1.4 0.4 2.2
    rect metal5 -0.4 0.3 0.4 2.2
    rect metal5 -0.4 0.3 1.5 1.15
    rect via4 -1.4 1.6 -1.0 2.0
    rect via4 1.0 0.5 1.4 0.95

    # A B B A about x = 0, A drains on TP and B drains on TN
    set low_y 0.7
    set high_y 1.8
    set order {a1 -1.5 b1 -0.5 b2 0.5 a2 1.5}
    foreach {name slot} $order {
        set xc [expr {$slot * $pair(pitch)}]
        device sg13_lv_nmos $name $xc 0 $params
        straps $xc $nf
        set reach [expr {$nf / 2.0 * 0.51 - 0.2}]
        set on_tp [expr {[string index $name 0] eq "a"}]
        if {$on_tp == ($slot < 0)} {
            rect via3 [expr {$xc - $reach}] 0.45 [expr {$xc + $reach}] 1.0
            gate_jumper $xc $high_y
        } else {
            rect via3 [expr {$xc - $reach}] 1.55 [expr {$xc + $reach}] 2.05
            gate_jumper $xc $low_y
        }
    }

    # dummies at both ends, every terminal on the tail
    set xd [expr {2.0 * $pair(pitch) + 1.3}]
    foreach {name xc} [list dl -$xd dr $xd] {
        device sg13_lv_nmos $name $xc 0 $dummy_params
        straps $xc 2 1
        rect metal3 [expr {$xc - 0.8}] -2.9 [expr {$xc + 0.8}] -0.3
        rect via2 [expr {$xc - 0.1}] -2.82 [expr {$xc + 0.1}] -2.62
    }

    # sources and p-well taps on one strap
    set ring_x [expr {$xd + 1.6}]
    set ring_y 4.2
    rect metal3 [expr {-$ring_x - 0.35}] -2.2 [expr {$ring_x + 0.35}] -0.3
    foreach side {-1 1} {
        set x [expr {$side * $ring_x}]
        rect psd [expr {$x - 0.25}] -$ring_y [expr {$x + 0.25}] $ring_y
        rect psc [expr {$x - 0.08}] [expr {0.3 - $ring_y}] [expr {$x + 0.08}] [expr {$ring_y - 0.3}]
        rect metal1 [expr {$x - 0.15}] [expr {0.3 - $ring_y}] [expr {$x + 0.15}] [expr {$ring_y - 0.3}]
        rect metal2 [expr {$x - 0.1}] -2.26 [expr {$x + 0.1}] -0.24
        rect via1 [expr {$x - 0.1}] -2.2 [expr {$x + 0.1}] -0.3
        rect via2 [expr {$x - 0.1}] -2.2 [expr {$x + 0.1}] -0.3
        set y [expr {$side * $ring_y}]
        rect psd -$ring_x [expr {$y - 0.25}] $ring_x [expr {$y + 0.25}]
        rect psc [expr {0.3 - $ring_x}] [expr {$y - 0.08}] [expr {$ring_x - 0.3}] [expr {$y + 0.08}]
    }

    # isolbox, its n-well ring on VDD
    set bx [expr {$pair(box_w) / 2.0}]
    set by [expr {$pair(box_l) / 2.0}]
    box values -${bx}um -${by}um ${bx}um ${by}um
    sg13g2::deep_nwell_draw

    # the generator's ring overlaps the NBuLay by less than the 0.62 um that nmosi.d asks
    set ix [expr {$bx - 0.8}]
    set iy [expr {$by - 0.8}]
    rect nwell -$bx -$by -$ix $by
    rect nwell $ix -$by $bx $by
    rect nwell -$bx -$by $bx -$iy
    rect nwell -$bx $iy $bx $by
}

set prefix pair
cellname create vco4488_pair
load vco4488_pair
draw_pair

# substrate tap outside the isolbox
set tap_y [expr {-$pair(box_l) / 2.0 - 2.5}]
rect psd -10 [expr {$tap_y - 0.3}] 10 [expr {$tap_y + 0.3}]
rect psc -9.7 [expr {$tap_y - 0.08}] 9.7 [expr {$tap_y + 0.08}]
pin VSS metal1 -9.7 [expr {$tap_y - 0.15}] 9.7 [expr {$tap_y + 0.15}]
pin TP metal4 -17.7 0.3 -16.7 1.15
pin TN metal4 -17.7 1.4 -16.7 2.2
pin TAIL metal3 -1.0 -2.2 1.0 -0.3
set ring [expr {-$pair(box_w) / 2.0 - 0.03}]
pin VDD metal1 [expr {$ring - 0.08}] -2 [expr {$ring + 0.08}] 2
gds write $out/vco4488_pair.gds

# vco_tail

# generated fet centred on (xc, yc) with gate straps on both ends
proc fet {kind name xc yc w l nf {guard 0}} {
    device sg13_lv_$kind $name $xc $yc \
        "w $w l $l nf $nf m 1 guard $guard conn_gates 1 viasrc 0 viadrn 0"

    # a single finger's gate straps are under the Metal2 area rule
    if {$nf == 1} {
        foreach side {-1 1} {
            gate_bar [expr {$xc - 0.5}] [expr {$xc + 0.5}] $yc $w $side
        }
    }
}

# drains (even columns) to a Metal3 strap above the centre line, sources below, each strap
# starting inner from the line; with tie set, every column goes to one strap
proc fet_straps {xc yc w l nf reach {tie 0} {inner 0.2}} {
    set pitch [expr {$l + 0.38}]
    set top [expr {$w / 2.0 - 0.25}]
    for {set i 0} {$i <= $nf} {incr i} {
        set x [expr {$xc + ($i - $nf / 2.0) * $pitch}]
        if {$tie} {
            set band [list [expr {-$top}] $top]
        } elseif {$i % 2 == 0} {
            set band [list $inner $top]
        } else {
            set band [list [expr {-$top}] -$inner]
        }
        lassign $band y1 y2

        # Metal2 area: at most 0.1 um past the outer end, which keeps clear of the gate
        # contacts, and the rest towards the centre line
        set short [expr {0.75 - ($y2 - $y1)}]
        set outer [expr {max(0.06, min(0.1, $short / 2.0))}]
        set inward [expr {max(0.06, $short - $outer)}]
        if {$tie} {
            set inward $outer
        }
        if {$y1 < 0 && !$tie} {
            lassign [list $outer $inward] below above
        } else {
            lassign [list $inward $outer] below above
        }
        rect metal2 [expr {$x - 0.1}] [expr {$yc + $y1 - $below}] [expr {$x + 0.1}] [expr {$yc + $y2 + $above}]
        rect via1 [expr {$x - 0.1}] [expr {$yc + $y1}] [expr {$x + 0.1}] [expr {$yc + $y2}]
        rect via2 [expr {$x - 0.1}] [expr {$yc + $y1}] [expr {$x + 0.1}] [expr {$yc + $y2}]
    }
    set half [expr {max($nf / 2.0 * $pitch + 0.35, $reach)}]
    if {$tie} {
        rect metal3 [expr {$xc - $half}] [expr {$yc - $top}] [expr {$xc + $half}] [expr {$yc + $top}]
    } else {
        rect metal3 [expr {$xc - $half}] [expr {$yc + $inner}] [expr {$xc + $half}] [expr {$yc + $top}]
        rect metal3 [expr {$xc - $half}] [expr {$yc - $top}] [expr {$xc + $half}] [expr {$yc - $inner}]
    }
}

# Metal2 bar over the gate straps on the top (side 1) or bottom (-1) end; returns its centre line
proc gate_bar {x1 x2 yc w side} {
    set near [expr {$yc + $side * ($w / 2.0 + 0.06)}]
    set far [expr {$yc + $side * ($w / 2.0 + 0.75)}]
    rect metal2 $x1 $near $x2 $far
    return [expr {($near + $far) / 2.0}]
}

# via stack from a Metal2 bar up to Metal4
proc gate_tap {x y} {
    rect metal3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect via2 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
}

# Metal4 stub between two Metal3 shapes, with a via at each end
proc link {x y1 y2} {
    rect metal4 [expr {$x - 0.2}] [expr {min($y1, $y2) - 0.2}] [expr {$x + 0.2}] [expr {max($y1, $y2) + 0.2}]
    foreach y [list $y1 $y2] {
        rect via3 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    }
}

# Metal4 stub from a Metal4 shape down to a track, with a via at the track only
proc drop {x y_top y_track} {
    rect metal4 [expr {$x - 0.2}] [expr {$y_track - 0.2}] [expr {$x + 0.2}] $y_top
    rect via3 [expr {$x - 0.15}] [expr {$y_track - 0.15}] [expr {$x + 0.15}] [expr {$y_track + 0.15}]
}

proc track {name y x1 x2} {
    global track
    set track($name) $y
    rect metal3 $x1 [expr {$y - 0.25}] $x2 [expr {$y + 0.25}]
}

# tap strip of the given diffusion and contact, tied to a Metal3 pad at each x in ties
proc tap_strip {diffusion contact y x1 x2 ties} {
    rect $diffusion $x1 [expr {$y - 0.25}] $x2 [expr {$y + 0.25}]
    rect $contact [expr {$x1 + 0.2}] [expr {$y - 0.08}] [expr {$x2 - 0.2}] [expr {$y + 0.08}]
    rect metal1 [expr {$x1 + 0.2}] [expr {$y - 0.15}] [expr {$x2 - 0.2}] [expr {$y + 0.15}]
    foreach x $ties {
        rect metal2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
        rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
        rect metal3 [expr {$x - 0.25}] [expr {$y - 0.2}] [expr {$x + 0.25}] [expr {$y + 0.2}]
        rect via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    }
}

proc ptap_strip {y x1 x2 ties} {
    tap_strip psd psc $y $x1 $x2 $ties
}

# rppd lying along x, centred on (xc, yc); returns the x of its two heads
proc resistor {name xc yc w l} {
    device rppd $name $xc $yc "w $w l $l bar 0 guard 0" 1
    set head [expr {$l / 2.0 + 0.24}]
    set heads {}
    foreach x [list [expr {$xc - $head}] [expr {$xc + $head}]] {
        rect metal3 [expr {$x - 0.25}] [expr {$yc - 0.25}] [expr {$x + 0.25}] [expr {$yc + 0.25}]
        rect via2 [expr {$x - 0.1}] [expr {$yc - 0.1}] [expr {$x + 0.1}] [expr {$yc + 0.1}]
        lappend heads $x
    }
    return $heads
}

# cap_cmim with its lower-left corner at (x, y); the bottom plate has a tab below its left
# side and the top plate reaches a Metal5 island on its right, or the other way round with
# side -1; returns the x and y of both stubs
proc capacitor {name x y size {side 1}} {
    set plate [expr {$size / 2.0 + 0.6}]
    set xc [expr {$x + $plate}]
    set yc [expr {$y + $plate}]
    # Magic's generator clamps a side at 30 um, a limit that the kit's rules do not have
    device cap_cmim $name $xc $yc "w $size l $size wmax 0 lmax 0"
    set tab [expr {$xc - $side * ($plate - 1.5)}]
    rect metal5 [expr {$tab - 1.0}] [expr {$y - 2.5}] [expr {$tab + 1.0}] [expr {$y + 0.1}]
    rect metal4 [expr {$tab - 0.6}] [expr {$y - 2.4}] [expr {$tab + 0.6}] [expr {$y - 1.4}]
    rect via4 [expr {$tab - 0.3}] [expr {$y - 2.2}] [expr {$tab + 0.3}] [expr {$y - 1.6}]
    set island [expr {$xc + $side * ($plate + 2.0)}]
    set reach [expr {$island + $side * 1.0}]
    rect metal6 [expr {min($xc, $reach)}] [expr {$yc - 1.2}] [expr {max($xc, $reach)}] [expr {$yc + 1.2}]
    rect metal5 [expr {$island - 0.8}] [expr {$y}] [expr {$island + 0.8}] [expr {$yc + 1.0}]
    rect via5 [expr {$island - 0.5}] [expr {$yc - 0.9}] [expr {$island + 0.5}] [expr {$yc + 0.9}]
    rect metal4 [expr {$island - 0.6}] [expr {$y}] [expr {$island + 0.6}] [expr {$y + 1.2}]
    rect via4 [expr {$island - 0.3}] [expr {$y + 0.2}] [expr {$island + 0.3}] [expr {$y + 0.8}]
    return [list $tab [expr {$y - 1.9}] $island [expr {$y + 0.5}]]
}

# rppd folded into segments in series along x, the first at (xc, y0) and each next one
# pitch above; returns the x and y of both free ends, each with a Metal3 pad
proc folded_resistor {name xc y0 w l segments pitch} {
    set head [expr {$l / 2.0 + 0.24}]
    for {set k 0} {$k < $segments} {incr k} {
        set y [expr {$y0 + $k * $pitch}]
        device rppd $name$k $xc $y "w $w l $l bar 0 guard 0" 1
        if {$k > 0} {
            set xh [expr {$xc + ($k % 2 ? 1 : -1) * $head}]
            rect metal2 [expr {$xh - 0.18}] [expr {$y - $pitch - 0.18}] [expr {$xh + 0.18}] [expr {$y + 0.18}]
        }
    }
    set last [expr {$segments - 1}]
    set ylast [expr {$y0 + $last * $pitch}]
    set xlast [expr {$xc + ($last % 2 ? -1 : 1) * $head}]
    set ends [list [expr {$xc - $head}] $y0 $xlast $ylast]
    foreach {x y} $ends {
        rect metal2 [expr {$x - 0.18}] [expr {$y - 0.3}] [expr {$x + 0.18}] [expr {$y + 0.3}]
        rect via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
        rect metal3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    }
    return $ends
}

# mirror array: switch, mirror and cascode rows, one slot of each a segment
# group: switch gate, switch drain, mirror drain, cascode drain
set group(base) {VDD s_base y_base y}
set group(b3) {TAIL3 s3 y3 y}
set group(b2) {TAIL2 s2 y2 y}
set group(b1) {TAIL1 s1 y1 y}
set group(b0) {TAIL0 s0 y0 y}
set group(ref) {VDD s_ref xr NB}

# mirror-symmetric about the middle except for bit 0 and the reference unit, which sit at it
set segments {
    dummy 2 base 12 b3 6 base 12 b3 6 b2 6 b1 3
    b0 3 ref 1
    b1 3 b2 6 b3 6 base 12 b3 6 base 12 dummy 2
}

set tail(w) 4
set tail(l) 0.5
set tail(switch_l) 0.13
set tail(stub) 0.6
set tail(row) 11.5
set tail(y_switch) 0.0
set tail(y_mirror) [expr {$tail(y_switch) + $tail(row)}]
set tail(y_cascode) [expr {$tail(y_mirror) + $tail(row)}]
set tail(top_strip) 14.9

proc draw_tail {} {
    global tail group segments track
    set w $tail(w)
    set l $tail(l)
    set q $tail(stub)
    set ys $tail(y_switch)
    set ym $tail(y_mirror)
    set yc $tail(y_cascode)

    # slot centres
    set x 0.0
    set slots {}
    foreach {name nf} $segments {
        set slot [expr {max(2.8, $nf * ($l + 0.38) + 1.2)}]
        lappend slots $name $nf [expr {$x + $slot / 2.0}] $slot
        set x [expr {$x + $slot}]
    }
    set width $x
    set tail(width) $width

    # tracks
    set left -3.0
    set right [expr {$width + 3.0}]
    set names {VSS VDD TAIL0 TAIL1 TAIL2 TAIL3}
    for {set k 0} {$k < 6} {incr k} {
        track [lindex $names $k] [expr {$ys - 4.2 - $k}] $left $right
    }
    set names {s_base s3 s2 s1 s0 s_ref}
    for {set k 0} {$k < 6} {incr k} {
        track [lindex $names $k] [expr {$ys + 4.0 + $k}] $left $right
    }
    set names {y_base y3 y2 y1 y0 xr}
    for {set k 0} {$k < 6} {incr k} {
        track [lindex $names $k] [expr {$ym + 4.0 + $k}] $left $right
    }
    set tail(top_tracks) {y NB NF IREF NC TAIL VDDT VSST enb enb_n EN}
    set k 0
    foreach name $tail(top_tracks) {
        track $name [expr {$yc + 4.0 + $k}] $left $tail(right)
        incr k
    }

    # dummy positions carry the VSS spines
    set spines {}
    foreach {name nf xc slot} $slots {
        if {$name eq "dummy"} { lappend spines $xc }
    }
    ptap_strip [expr {$ys - 3.3}] $left $right $spines
    ptap_strip [expr {$ys + 2.9}] $left $right $spines
    ptap_strip [expr {$ym + 3.3}] $left $right $spines
    ptap_strip [expr {$yc + 3.3}] $left $tail(right) $spines
    ptap_strip [expr {$yc + $tail(top_strip)}] $left $tail(right) $spines

    # segments
    set first 0
    set last 0
    set index 0
    set edges {}
    foreach {name nf xc slot} $slots {
        incr index
        set reach [expr {$q + 0.3}]
        if {$name eq "dummy"} {
            # gate bar on the side of the row's nearer substrate strip, joined to its tie
            foreach {row y length side strip} [list s $ys $tail(switch_l) -1 [expr {$ys - 3.3}] \
                                                   m $ym $l 1 [expr {$ym + 3.3}] c $yc $l 1 [expr {$yc + 3.3}]] {
                fet nmos dummy$row$index $xc $y $w $length $nf
                fet_straps $xc $y $w $length $nf $reach 1
                set bar [gate_bar [expr {$xc - 0.9}] [expr {$xc + 0.9}] $y $w $side]
                gate_tap $xc $bar
                rect metal3 [expr {$xc - 0.25}] [expr {min($bar, $strip)}] [expr {$xc + 0.25}] [expr {max($bar, $strip)}]
                rect via3 [expr {$xc - 0.15}] [expr {$bar - 0.15}] [expr {$xc + 0.15}] [expr {$bar + 0.15}]
                rect via3 [expr {$xc - 0.15}] [expr {$y - 0.15}] [expr {$xc + 0.15}] [expr {$y + 0.15}]
            }
            rect metal4 [expr {$xc - 0.2}] [expr {$track(VSS) - 0.2}] [expr {$xc + 0.2}] [expr {$yc + $tail(top_strip) + 0.25}]
            foreach y [list $track(VSS) $track(VSST) [expr {$ys - 3.3}] [expr {$ys + 2.9}] \
                           [expr {$ym + 3.3}] [expr {$yc + 3.3}] [expr {$yc + $tail(top_strip)}]] {
                rect via3 [expr {$xc - 0.15}] [expr {$y - 0.15}] [expr {$xc + 0.15}] [expr {$y + 0.15}]
            }
            continue
        }
        if {!$first} { set first [expr {$xc - $slot / 2.0}] }
        set last [expr {$xc + $slot / 2.0}]
        lassign $group($name) gate source drain out

        fet nmos sw$index $xc $ys $w $tail(switch_l) $nf
        fet_straps $xc $ys $w $tail(switch_l) $nf $reach
        set bar [gate_bar [expr {$xc - $slot / 2.0 + 0.35}] [expr {$xc + $slot / 2.0 - 0.35}] $ys $w -1]
        gate_tap [expr {$xc + $q}] $bar
        link [expr {$xc - $q}] [expr {$ys - 1.0}] $track(VSS)
        link [expr {$xc + $q}] $bar $track($gate)
        link [expr {$xc + $q}] [expr {$ys + 1.0}] $track($source)

        fet nmos mir$index $xc $ym $w $l $nf
        fet_straps $xc $ym $w $l $nf $reach
        link [expr {$xc - $q}] [expr {$ym - 1.0}] $track($source)
        link [expr {$xc + $q}] [expr {$ym + 1.0}] $track($drain)

        fet nmos cas$index $xc $yc $w $l $nf
        fet_straps $xc $yc $w $l $nf $reach
        link [expr {$xc - $q}] [expr {$yc - 1.0}] $track($drain)
        link [expr {$xc + $q}] [expr {$yc + 1.0}] $track($out)

        lappend edges [expr {$xc + $slot / 2.0}]
        if {$name eq "ref"} { set ref_edge [expr {$xc + $slot / 2.0}] }
        if {$name eq "b0"} {
            set b0_edge [expr {$xc + $slot / 2.0}]
            set b0_left [expr {$xc - $slot / 2.0}]
        }
    }

    # The reference mirror gate stays on NB and every output unit's gate is on NF, so the
    # mirror row's gate bar is cut on both sides of the reference unit.
    set ref_left $b0_edge
    set nf_right [lindex $edges [expr {[lsearch $edges $ref_edge] + 1}]]
    set nf [gate_bar [expr {$first + 0.35}] [expr {$ref_left - 0.25}] $ym $w 1]
    gate_tap $b0_left $nf
    link $b0_left $nf $track(NF)
    gate_bar [expr {$ref_edge + 0.55}] [expr {$last - 0.35}] $ym $w 1
    gate_tap $nf_right $nf
    link $nf_right $nf $track(NF)
    set nb [gate_bar [expr {$ref_left + 0.3}] [expr {$ref_edge + 0.3}] $ym $w 1]
    gate_tap $ref_edge $nb
    link $ref_edge $nb $track(NB)

    # cascode gates on IREF
    set iref [gate_bar [expr {$first + 0.35}] [expr {$last - 0.35}] $yc $w 1]
    gate_tap $b0_edge $iref
    link $b0_edge $iref $track(IREF)

    # VDD from the switch channel to the upper rows, outside the right dummy
    set xv [expr {$width + 2.2}]
    link $xv $track(VDD) $track(VDDT)
}

# upper row: steering pair, enable inverters and the reference resistors
# each entry: kind, name, w, l, fingers, guard, slot, source, gate, drain
# mon's slot sets where rnc and rb fall, and 37 um keeps their heads' drops clear of the
# right dummy's VSS spine and of the VDD link beside it
set tail(devices) {
    nmos mon 5 0.13 64 0 37.0 y enb_n TAIL
    nmos moff 5 0.13 16 0 10.0 y enb VDDT
    nmos in1 2 0.13 1 0 3.4 VSST EN enb
    pmos ip1 2 0.13 2 1 4.4 VDDT EN enb
    nmos in2 4 0.13 2 0 3.4 VSST enb enb_n
    pmos ip2 4 0.13 4 1 5.4 VDDT enb enb_n
}

# each entry: name, w, l, first net, second net
set tail(resistors) {
    rnc 1 40 IREF NC
    rb 1 12 IREF NB
}

# each entry: name, side, top plate net; the bottom plates are on VSS
set tail(capacitors) {
    cnb 30 NB
    cnc 30 IREF
    cnf 25 NC
}

# gate-line filter: resistor name, w, l, segments, first net, second net, then the capacitor's
# name, side, count and top plate net; the resistor is folded over the upper row and the
# capacitors stand in a row over everything
set tail(filter) {
    rfilt 0.5 960 15 NB NF
    cfilt 66.4 3 NF
}
set tail(fold_pitch) 1.2

proc draw_tail_top {} {
    global tail track
    set yt [expr {$tail(y_cascode) + $tail(top_strip) + 4.6}]
    set q 0.7
    set x 0.0
    foreach {kind name w l nf guard slot source gate drain} $tail(devices) {
        set xc [expr {$x + $slot / 2.0}]
        set x [expr {$x + $slot}]
        fet $kind $name $xc $yt $w $l $nf $guard
        fet_straps $xc $yt $w $l $nf [expr {$q + 0.3}]
        set bar [gate_bar [expr {$xc - max($nf * 0.255, 0.5)}] [expr {$xc + max($nf * 0.255, 0.5)}] $yt $w 1]
        gate_tap $xc $bar
        link [expr {$xc - $q}] [expr {$yt - 0.5}] $track($source)
        link $xc $bar $track($gate)
        link [expr {$xc + $q}] [expr {$yt + 0.5}] $track($drain)

        # n-well ring onto the source strap
        if {$guard} {
            set ring [expr {$xc + $nf * 0.255 + 0.43}]
            set bottom [expr {$yt - $w / 2.0 + 0.25}]
            rect metal3 [expr {$xc - $q - 0.3}] $bottom [expr {$ring + 0.7}] [expr {$yt - 0.2}]
            rect metal1 $ring $bottom [expr {$ring + 0.7}] [expr {$yt - 0.2}]
            rect metal2 [expr {$ring + 0.25}] [expr {$bottom - 0.06}] [expr {$ring + 0.55}] [expr {$yt - 0.14}]
            rect via1 [expr {$ring + 0.3}] $bottom [expr {$ring + 0.5}] [expr {$yt - 0.2}]
            rect via2 [expr {$ring + 0.3}] $bottom [expr {$ring + 0.5}] [expr {$yt - 0.2}]
        }
    }

    set x [expr {$x + 1.5}]
    foreach {name w l first second} $tail(resistors) {
        set xc [expr {$x + $l / 2.0 + 0.5}]
        lassign [resistor $name $xc $yt $w $l] left right
        link $left $yt $track($first)
        link $right $yt $track($second)
        set x [expr {$xc + $l / 2.0 + 1.5}]
    }

    set x [expr {max($x, $tail(width) + 3.0)}]
    set y [expr {$tail(y_cascode) + $tail(top_strip) + 4.1}]
    set first_cap $x
    set top $y
    foreach {name size net} $tail(capacitors) {
        lassign [capacitor $name $x $y $size] tab tab_y island island_y
        drop $tab $tab_y $track(VSST)
        drop $island $island_y $track($net)
        set x [expr {$island + 3.0}]
        set top [expr {max($top, $y + $size + 1.2)}]
    }
    set last_cap $x

    # Filter resistor over the upper row, its first end left of every device and its last end
    # in the gap between ip2 and rnc, so that both drops meet no other Metal4.
    lassign $tail(filter) name w l segments first second cname csize count cnet
    set length [expr {$l / $segments}]
    set xc [expr {$length / 2.0 + 0.24 - 1.5}]
    lassign [folded_resistor $name $xc [expr {$yt + 5.0}] $w $length $segments $tail(fold_pitch)] \
        x1 y1 x2 y2
    link $x1 $y1 $track($first)
    link $x2 $y2 $track($second)

    # filter capacitors, their stubs dropping past the resistor and the upper row
    set x 0.0
    set y [expr {$top + 5.3}]
    for {set k 0} {$k < $count} {incr k} {
        lassign [capacitor $cname$k $x $y $csize] tab tab_y island island_y
        drop $tab $tab_y $track(VSST)
        drop $island $island_y $track($cnet)
        # wider than the small capacitors' gap, which keeps each stub clear of theirs
        set x [expr {$island + 5.0}]
    }
}

set prefix tail
cellname create vco_tail
load vco_tail
set tail(right) 236.0
draw_tail
draw_tail_top

set left -3.0
foreach name {TAIL0 TAIL1 TAIL2 TAIL3 VSS} {
    pin $name metal3 $left [expr {$track($name) - 0.25}] [expr {$left + 1.0}] [expr {$track($name) + 0.25}]
}
foreach {name net} {TAIL TAIL IREF IREF NB NB NC NC EN EN VDD VDDT} {
    pin $name metal3 $left [expr {$track($net) - 0.25}] [expr {$left + 1.0}] [expr {$track($net) + 0.25}]
}
gds write $out/vco_tail.gds

# vco_buffer

set buf(q) 0.7
set buf(y_tail) 0.0
set buf(y_pair) 8.0
set buf(y_res) 22.0
set buf(y_cap) 28.0

# interdigitated pair, common centroid: A is xmp (gate gp, drain dn), B is xmn (gate gn, drain dp)
set buf(pair) {dummy 2 a 24 b 24 b 24 a 24 dummy 2}
set buf(a) {gp dn}
set buf(b) {gn dp}

# one entry a side: name, distance of the centre from the axis, w, l, inner net, outer net;
# the right side takes the second name of each pair
set buf(resistors) {
    {xrlp xrln} 7.0 2 2.1 {dp dn} VDD
    {xrgp xrgn} 14.0 1 7.5 {LOP LON} LOBIAS
    {xrbp xrbn} 45.0 0.5 38 {gp gn} gb
}

# one entry a side, inner first: name, side, top plate net, bottom plate net, whether the
# top plate's island is on the inner side, gap to the next
set buf(capacitors) {
    {xcop xcon} 27 {LOP LON} {dp dn} 0 6.5
    {xccp xccn} 28 {gp gn} {TP TN} 1 3.0
}

# upper tracks from the pair up: name, left end, right end
# quiet nets stand between the gates and between the drains
set buf(tracks) {
    gp -38.5 23.5
    gb -65.0 65.0
    gn -23.5 38.5
    LOBIAS -18.8 18.8
    dp -9.0 9.0
    VDD -9.0 9.0
    dn -24.2 24.2
}

# tracks of one side each, left and right net, with their inner and outer reach from the axis
set buf(side_tracks) {
    LOP LON {9.2 34.2}
    TP TN {66.5 69.0}
}

# gate bias level, reaching gb through a Metal4 column at each end of its track, clear of
# the gate and drain tracks: xrtop over the left gate-bias resistor, xrbot folded in the lower
# left corner and xmsink beside the tail row on the right
set buf(x_column) 64.24
set buf(y_top) 25.0
set buf(rtop) {xrtop 1 16 56.0}
set buf(rbot) {xrbot 1 100 4 -49.0 -2.0 1.8}
set buf(sink) {xmsink 4 0.5 58.0}

proc draw_buffer {} {
    global buf track
    set q $buf(q)
    set yt $buf(y_tail)
    set yp $buf(y_pair)

    # tracks below, between and above the transistor rows; each upper track reaches only
    # the taps of its net, which keeps the drain and gate capacitance low
    set low 33.5
    set wide [expr {[lindex $buf(sink) 3] + 1.0}]
    track VSS [expr {$yt - 4.6}] -$low $wide
    track NB [expr {$yt - 3.6}] -$low $wide
    track cs [expr {$yt + 4.0}] -$low $low
    set y [expr {$yp + 3.0}]
    foreach {name left right} $buf(tracks) {
        track $name $y $left $right
        set y [expr {$y + 1.0}]
    }
    foreach {left right reach} $buf(side_tracks) {
        track $left $y -[lindex $reach 1] -[lindex $reach 0]
        track $right $y [lindex $reach 0] [lindex $reach 1]
        set y [expr {$y + 1.0}]
    }

    # substrate taps under the tail row and between the rows, both onto VSS
    set ties {-28.7 28.7}
    ptap_strip $track(VSS) -$low $wide $ties
    set strip [expr {$yt + 5.3}]
    ptap_strip $strip -$low $low $ties
    foreach x $ties {
        link $x $strip $track(VSS)
    }

    # tail, one device of 56 fingers, gate on NB below, drain up to cs
    set nf 56
    set pitch 0.88
    set half [expr {$nf * $pitch / 2.0 + 0.25}]
    fet nmos xmt 0 $yt 4 0.5 $nf
    fet_straps 0 $yt 4 0.5 $nf [expr {$q + 0.3}]
    set bar [gate_bar -$half $half $yt 4 -1]
    foreach x {-18 -6 6 18} {
        set side [expr {$x < 0 ? -1 : 1}]
        gate_tap $x $bar
        link $x $bar $track(NB)
        link [expr {$x - $side * $q}] [expr {$yt + 1.0}] $track(cs)
        link [expr {$x + $side * $q}] [expr {$yt - 1.0}] $track(VSS)
    }
    set xd [expr {$nf * $pitch / 2.0 + 0.6 + 1.48}]
    foreach {name xc} [list tdl -$xd tdr $xd] {
        fet nmos $name $xc $yt 4 0.5 2
        fet_straps $xc $yt 4 0.5 2 [expr {$q + 0.3}] 1
        set bar [gate_bar [expr {$xc - 0.9}] [expr {$xc + 0.9}] $yt 4 -1]
        gate_tap $xc $bar
        rect metal3 [expr {$xc - 0.25}] $bar [expr {$xc + 0.25}] $yt
        link $xc $bar $track(VSS)
    }

    # pair row, dummies at both ends tied to cs
    set x 0.0
    set slots {}
    foreach {name nf} $buf(pair) {
        set slot [expr {max(2.8, $nf * 0.58 + 1.2)}]
        lappend slots $name $nf [expr {$x + $slot / 2.0}] $slot
        set x [expr {$x + $slot}]
    }
    set shift [expr {$x / 2.0}]
    set index 0
    foreach {name nf xc slot} $slots {
        incr index
        set xc [expr {$xc - $shift}]
        set side [expr {$xc < 0 ? -1 : 1}]
        if {$name eq "dummy"} {
            fet nmos pair$index $xc $yp 2 0.2 $nf
            fet_straps $xc $yp 2 0.2 $nf [expr {$q + 0.3}] 1
            set bar [gate_bar [expr {$xc - 0.9}] [expr {$xc + 0.9}] $yp 2 1]
            gate_tap $xc $bar
            rect metal3 [expr {$xc - 0.25}] $yp [expr {$xc + 0.25}] $bar
            link $xc $yp $track(cs)
            continue
        }
        lassign $buf($name) gate drain

        # Gate contacts at the bottom end only, away from the drain straps. Without the top
        # contacts the generator's diffusion sits 0.095 um above its cell's centre.
        device sg13_lv_nmos pair$index $xc [expr {$yp - 0.095}] \
            "w 2 l 0.2 nf $nf m 1 guard 0 conn_gates 1 topc 0 viasrc 0 viadrn 0"
        fet_straps $xc $yp 2 0.2 $nf [expr {$q + 0.3}] 0 0.35

        # gate bar under the row, beside the sources, so that it does not couple to the drains
        set bar [gate_bar [expr {$xc - $slot / 2.0 + 0.35}] [expr {$xc + $slot / 2.0 - 0.35}] $yp 2 -1]
        gate_tap $xc $bar
        link $xc $bar $track($gate)
        link [expr {$xc + $side * $q}] [expr {$yp + 0.55}] $track($drain)
        link [expr {$xc - $side * $q}] [expr {$yp - 0.55}] $track(cs)
    }

    # loads and bias resistors, mirrored about the axis
    set yr $buf(y_res)
    foreach {names distance w l inner outer} $buf(resistors) {
        foreach side {-1 1} name $names net $inner {
            lassign [resistor $name [expr {$side * $distance}] $yr $w $l] left right

            # a narrow resistor's contact heads are under the Metal2 area rule
            if {$w < 1} {
                foreach x [list $left $right] {
                    rect metal2 [expr {$x - 0.18}] [expr {$yr - 0.3}] [expr {$x + 0.18}] [expr {$yr + 0.3}]
                }
            }
            if {$side < 0} {
                set near $right
                set far $left
            } else {
                set near $left
                set far $right
            }
            link $near $yr $track($net)
            link $far $yr $track($outer)
        }
    }

    # xrtop
    set xg $buf(x_column)
    set yg $buf(y_top)
    lassign $buf(rtop) name w l distance
    lassign [resistor $name -$distance $yg $w $l] left right
    link $left $yg $track(gb)

    # VDD reaches xrtop from the loads' heads, on both sides so that the gates and the
    # couplers' drops see the same crossings
    set load_head [expr {[lindex $buf(resistors) 1] + [lindex $buf(resistors) 3] / 2.0 + 0.24}]
    foreach side {-1 1} {
        set x1 [expr {$side * $load_head}]
        set x2 [expr {$side * ($distance - $l / 2.0 - 0.24)}]
        rect metal3 [expr {min($x1, $x2) - 0.25}] [expr {$yg - 0.25}] [expr {max($x1, $x2) + 0.25}] [expr {$yg + 0.25}]
        link $x1 $buf(y_res) $yg
    }

    # xrbot, VBBUF at its lower end
    lassign $buf(rbot) name w l segments xc y0 pitch
    lassign [folded_resistor $name $xc $y0 $w [expr {$l / $segments}] $segments $pitch] \
        x1 y1 x2 y2
    rect metal3 -[expr {$xg + 0.25}] [expr {$y2 - 0.25}] $x2 [expr {$y2 + 0.25}]
    link -$xg $y2 $track(gb)
    rect metal3 -69.0 [expr {$y1 - 0.25}] $x1 [expr {$y1 + 0.25}]
    set track(VBBUF) $y1

    # xmsink
    lassign $buf(sink) name w l xs
    fet nmos $name $xs $yt $w $l 1
    fet_straps $xs $yt $w $l 1 [expr {$q + 0.3}]
    set bar [gate_bar [expr {$xs - 0.5}] [expr {$xs + 0.5}] $yt $w -1]
    gate_tap $xs $bar
    link $xs $bar $track(NB)
    link [expr {$xs - $q}] [expr {$yt - 1.0}] $track(VSS)
    rect metal3 $xs [expr {$yt + 0.75}] [expr {$xg + 0.25}] [expr {$yt + 1.25}]
    link $xg [expr {$yt + 1.0}] $track(gb)
    box values [expr {$xg - 0.25}]um [expr {$track(gb) - 0.25}]um [expr {$xg + 0.25}]um [expr {$track(gb) + 0.25}]um
    label gb c metal3

    # couplers, the right side as drawn by capacitor and the left side its mirror image
    set yc $buf(y_cap)
    set x 3.0
    foreach {names size top bottom inward gap} $buf(capacitors) {
        set span [expr {$size + 1.2}]
        foreach side {-1 1} name $names top_net $top bottom_net $bottom {
            set corner [expr {$side > 0 ? $x : -$x - $span}]
            set turn [expr {$inward ? -$side : $side}]
            lassign [capacitor $name $corner $yc $size $turn] tab tab_y island island_y
            drop $tab $tab_y $track($bottom_net)
            drop $island $island_y $track($top_net)
        }
        set x [expr {$x + $span + ($inward ? 0.0 : 2.0) + $gap}]
    }
}

set prefix buf
cellname create vco_buffer
load vco_buffer
draw_buffer

foreach {name y} [list VSS $track(VSS) NB $track(NB)] {
    pin $name metal3 -33.5 [expr {$y - 0.25}] -32.5 [expr {$y + 0.25}]
}
foreach {name x} {VDD -9.0 LOBIAS -18.8 VBBUF -69.0 LOP -34.2 TP -69.0} {
    pin $name metal3 $x [expr {$track($name) - 0.25}] [expr {$x + 1.0}] [expr {$track($name) + 0.25}]
}
foreach {name x} {LON 34.2 TN 69.0} {
    pin $name metal3 [expr {$x - 1.0}] [expr {$track($name) - 0.25}] $x [expr {$track($name) + 0.25}]
}
gds write $out/vco_buffer.gds

# vco4488_core

# The varactor sections are the only part of the core that follows the tank's design, so they
# are one list: name, varactor w, l and fingers, coupler side, gate shunt side, then the gate
# bias resistors as w, l and far net each. Every section is drawn as a column on both sides.
# Its gate nets are labelled gate, name and side (gateup), as in the schematic, so that benches
# reach them in the extracted netlist too.
set core(sections) {
    l 120 0.5 24 52.6 5.6 {2 25.7 VSS}
    m 20 0.5 4 25 0 {2 109.1 VBVAR}
    u 120 0.5 24 52.6 5.14 {2 53.7 VBSW 2 46 VBVAR}
}

# well feed Rt and return Ct, three of each; fixed capacitor side
set core(rt) {2 36.7 3}
set core(ct) {43.4 3}
set core(fixed) 4.7

set core(y_dev) 37.0
set core(res_pitch) 4.0
set core(x_first) 27.0
set core(strap) 17.2
set core(shared) {VSS VTUNE VBVAR well VDD}

# names an inner net for the benches' probes; no port
proc net_label {name x y} {
    box values [expr {$x - 0.25}]um [expr {$y - 0.25}]um [expr {$x + 0.25}]um [expr {$y + 0.25}]um
    label $name c metal3
}

# rectangle given on the right of the axis, drawn on the side of sign
proc xrect {sign layer x1 y1 x2 y2} {
    set a [expr {$sign * $x1}]
    set b [expr {$sign * $x2}]
    rect $layer [expr {min($a, $b)}] $y1 [expr {max($a, $b)}] $y2
}

# Metal4 from a pad up or down to a track, with a via at the track only
proc stub {x y y_track} {
    rect metal4 [expr {$x - 0.2}] [expr {min($y, $y_track) - 0.2}] [expr {$x + 0.2}] [expr {max($y, $y_track) + 0.2}]
    rect via3 [expr {$x - 0.15}] [expr {$y_track - 0.15}] [expr {$x + 0.15}] [expr {$y_track + 0.15}]
}

# capacitor given by its inner corner on the right of the axis, drawn on the side of sign
# with its island outward
proc side_capacitor {sign name x y size} {
    set span [expr {$size + 1.2}]
    set corner [expr {$sign > 0 ? $x : -$x - $span}]
    return [capacitor $name $corner $y $size $sign]
}

# a bias resistor longer than 60 um is folded into an odd number of segments, so that its two
# ends stay on opposite sides like a straight one's
proc segments {l} {
    if {$l <= 60.0} { return 1 }
    set count [expr {int(ceil($l / 40.0))}]
    return [expr {$count % 2 ? $count : $count + 1}]
}

# width that a shunt capacitor takes in the device row, none without a shunt
proc shunt_width {shunt} {
    return [expr {$shunt > 0 ? $shunt + 5.0 : 0.0}]
}

# column widths of a section: coupler, and varactor, shunt and resistors in the device row
proc section_widths {nf coupler shunt resistors} {
    set varactor [expr {$nf * 0.88 + 3.0}]
    set longest 0
    foreach {w l net} $resistors { set longest [expr {max($longest, $l / [segments $l])}] }
    set count [expr {[llength $resistors] / 3}]
    set row [expr {$varactor + 1.5 + [shunt_width $shunt] + 1.5 + $longest + 1.0 + 1.5 * ($count - 1)}]
    return [list [expr {max($row, $coupler + 5.0)}] $varactor]
}

proc core_side {sign suffix} {
    global core track
    set yd $core(y_dev)
    set tank [expr {$sign > 0 ? "TN" : "TP"}]
    set x $core(x_first)
    foreach {name w l nf coupler shunt resistors} $core(sections) {
        lassign [section_widths $nf $coupler $shunt $resistors] width vwidth
        set gate gate$name$suffix
        track $gate $track(gate) [expr {$sign * $x}] [expr {$sign * ($x + $width)}]
        net_label $gate [expr {$sign * ($x + $width / 2.0)}] $track(gate)

        # varactor, every diffusion and the n-well ring on the well strap
        set xv [expr {$sign * ($x + $vwidth / 2.0)}]
        set finger [expr {$w / $nf}]
        fet pmos var$name$suffix $xv $yd $finger $l $nf 1
        fet_straps $xv $yd $finger $l $nf 1.0 1
        set bar [gate_bar [expr {$xv - $nf * 0.44 - 0.25}] [expr {$xv + $nf * 0.44 + 0.25}] $yd $finger 1]
        gate_tap $xv $bar
        link $xv $bar $track($gate)
        set reach [expr {min(4.0, $nf * 0.44 - 0.3)}]
        foreach offset [list -$reach $reach] {
            link [expr {$xv + $offset}] [expr {$yd + 0.5}] $track(well)
        }
        set ring [expr {$nf * 0.44 + 0.51}]
        set bottom [expr {$yd - $finger / 2.0 + 0.25}]
        xrect 1 metal3 [expr {$xv - $ring - 0.7}] $bottom [expr {$xv + $ring + 0.7}] [expr {$yd - 0.2}]
        foreach side {-1 1} {
            set xr [expr {$xv + $side * $ring}]
            rect metal1 [expr {$xr - 0.13}] $bottom [expr {$xr + 0.13}] [expr {$yd - 0.2}]
            rect metal2 [expr {$xr - 0.15}] [expr {$bottom - 0.06}] [expr {$xr + 0.15}] [expr {$yd - 0.14}]
            rect via1 [expr {$xr - 0.1}] $bottom [expr {$xr + 0.1}] [expr {$yd - 0.2}]
            rect via2 [expr {$xr - 0.1}] $bottom [expr {$xr + 0.1}] [expr {$yd - 0.2}]
        }

        # gate shunt to VSS
        set xs [expr {$x + $vwidth + 1.5}]
        if {$shunt > 0} {
            lassign [side_capacitor $sign shunt$name$suffix $xs [expr {$yd - ($shunt + 1.2) / 2.0}] $shunt] \
                tab tab_y island island_y
            stub $tab $tab_y $track(VSS)
            stub $island $island_y $track($gate)
        }

        # gate bias resistors, stacked, inner head on the gate
        set xr [expr {$xs + [shunt_width $shunt] + 1.5}]
        set count [expr {[llength $resistors] / 3}]
        set k 0
        foreach {rw rl far} $resistors {
            set yr [expr {$yd + ($k - ($count - 1) / 2.0) * $core(res_pitch)}]
            set folds [segments $rl]
            set piece [expr {$rl / $folds}]
            set xc [expr {$sign * ($xr + $piece / 2.0 + 0.74 + 1.5 * $k)}]
            if {$folds > 1} {
                set pitch [expr {$rw + 1.0}]
                set y0 [expr {$yr - ($folds - 1) * $pitch / 2.0}]
                lassign [folded_resistor rg$name$k$suffix $xc $y0 $rw $piece $folds $pitch] left y_left right y_right
            } else {
                lassign [resistor rg$name$k$suffix $xc $yr $rw $rl] left right
                lassign [list $yr $yr] y_left y_right
            }
            if {$sign > 0} {
                link $left $y_left $track($gate)
                link $right $y_right $track($far)
            } else {
                link $right $y_right $track($gate)
                link $left $y_left $track($far)
            }
            incr k
        }

        # coupler, its top plate on the tank bus and its bottom plate on the gate, so that the
        # bottom plate's load to the substrate falls on the gate and not on the tank
        lassign [side_capacitor $sign coup$name$suffix $x $core(y_cap) $coupler] tab tab_y island island_y
        drop $tab $tab_y $track($gate)
        rect metal5 [expr {$island - 0.8}] [expr {$core(y_bus) + 1.0}] [expr {$island + 0.8}] $core(y_cap)

        set x [expr {$x + $width + 3.0}]
    }

    # tank bus on Metal5 from the pair's strap to the last coupler
    xrect $sign metal5 [expr {$core(strap) - 1.0}] $core(y_bus) [expr {$x - 4.0}] [expr {$core(y_bus) + 3.0}]
    xrect $sign metal5 [expr {$core(strap) - 1.0}] 0.3 [expr {$core(strap) + 1.0}] [expr {$core(y_bus) + 3.0}]
    set core(end) $x
}

proc draw_core {} {
    global core pair track
    set yd $core(y_dev)

    # pair in its isolbox at the foot of the axis
    draw_pair
    set tap_y [expr {-$pair(box_l) / 2.0 - 2.5}]
    rect psd -10 [expr {$tap_y - 0.3}] 10 [expr {$tap_y + 0.3}]
    rect psc -9.7 [expr {$tap_y - 0.08}] 9.7 [expr {$tap_y + 0.08}]
    rect metal1 -9.7 [expr {$tap_y - 0.15}] 9.7 [expr {$tap_y + 0.15}]

    # pair buses up to the tank straps
    set s $core(strap)
    rect via4 [expr {-$s - 0.3}] 0.45 [expr {-$s + 0.3}] 1.0
    rect via4 [expr {$s - 0.3}] 0.45 [expr {$s + 0.3}] 1.0

    # tracks over the device row, one more for every new far net of a bias resistor; the gate
    # row is cut into one piece a section and side
    foreach {name w l nf coupler shunt resistors} $core(sections) {
        foreach {rw rl far} $resistors {
            if {[lsearch $core(shared) $far] < 0} { lappend core(shared) $far }
        }
    }
    set rows [concat $core(shared) gate]
    set y [expr {$yd + 7.5}]
    foreach name $rows {
        set track($name) $y
        set y [expr {$y + 1.0}]
    }
    set core(y_bus) [expr {$y + 0.5}]
    # the couplers' bottom-plate tabs stay 1 um clear of the tank bus
    set core(y_cap) [expr {$core(y_bus) + 6.5}]

    core_side -1 p
    core_side 1 n
    set end $core(end)

    # well return caps, one on the axis and one at each outer end, clear of the tank buses
    lassign $core(ct) size count
    set yc [expr {$core(y_cap) + 3.0}]
    set plate [expr {$size / 2.0 + 0.6}]
    lassign [capacitor ctb -$plate $yc $size] tab tab_y island island_y
    drop $tab $tab_y $track(VDD)
    drop $island $island_y $track(well)
    foreach sign {-1 1} name {cta ctc} {
        lassign [side_capacitor $sign $name $end $yc $size] tab tab_y island island_y
        drop $tab $tab_y $track(VDD)
        drop $island $island_y $track(well)
    }
    set outer [expr {$end + 2.0 * $plate + 4.0}]
    foreach name $core(shared) {
        rect metal3 -$outer [expr {$track($name) - 0.25}] $outer [expr {$track($name) + 0.25}]
    }
    net_label well 0.0 $track(well)

    # well feed, stacked on the axis, VTUNE heads on the TP side
    lassign $core(rt) w l count
    set head [expr {$l / 2.0 + 0.24}]
    for {set k 0} {$k < $count} {incr k} {
        set y [expr {$yd + ($k - ($count - 1) / 2.0) * $core(res_pitch)}]
        resistor rt$k 0 $y $w $l
        foreach x [list -$head $head] {
            rect via3 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
        }
    }
    set low [expr {$yd - ($count - 1) / 2.0 * $core(res_pitch)}]
    stub -$head $low $track(VTUNE)
    stub $head $low $track(well)

    # fixed caps across the axis, plates facing opposite ways
    set size $core(fixed)
    set plate [expr {$size / 2.0 + 0.6}]
    lassign [capacitor fixp -$plate 14.0 $size -1] tab tab_y island island_y
    rect metal5 [expr {-$s - 1.0}] 14.5 $island 16.5
    rect metal5 $tab 11.5 [expr {$s + 1.0}] 12.5
    lassign [capacitor fixn -$plate 24.0 $size 1] tab tab_y island island_y
    rect metal5 [expr {-$s - 1.0}] 21.5 $tab 22.5
    rect metal5 $island 24.5 [expr {$s + 1.0}] 26.5

    # isolbox ring onto VDD
    foreach x {-8.0 8.0} {
        rect metal1 [expr {$x - 0.3}] 9.75 [expr {$x + 0.3}] 10.45
        rect via1 [expr {$x - 0.1}] 10.0 [expr {$x + 0.1}] 10.2
        rect metal2 [expr {$x - 0.25}] 9.85 [expr {$x + 0.25}] 10.35
        rect via2 [expr {$x - 0.1}] 10.0 [expr {$x + 0.1}] 10.2
        rect metal3 [expr {$x - 0.25}] 9.85 [expr {$x + 0.25}] 10.35
        link $x 10.1 $track(VDD)
    }

    # substrate strip under the tracks onto VSS
    set strip [expr {$yd + 6.5}]
    ptap_strip $strip -$outer $outer {0.0}
    link 0.0 $strip $track(VSS)

    # landing pads for the inductor on TopMetal2, over the straps
    foreach sign {-1 1} name {TP TN} {
        xrect $sign metal6 [expr {$s - 2.0}] 3.0 [expr {$s + 2.0}] 8.0
        xrect $sign via5 [expr {$s - 0.8}] 4.0 [expr {$s + 0.8}] 7.0
        xrect $sign via6 [expr {$s - 1.5}] 4.0 [expr {$s + 1.5}] 7.0
        xrect $sign metal7 [expr {$s - 2.5}] 2.5 [expr {$s + 2.5}] 8.5
        set x1 [expr {min($sign * ($s - 2.5), $sign * ($s + 2.5))}]
        pin $name metal7 $x1 2.5 [expr {$x1 + 5.0}] 8.5
    }
    set core(outer) $outer
}

set prefix core
cellname create vco4488_core
load vco4488_core
draw_core

set outer $core(outer)
pin TAIL metal3 -1.0 -2.2 1.0 -0.3
foreach name [lsearch -all -inline -not $core(shared) well] {
    pin $name metal3 -$outer [expr {$track($name) - 0.25}] [expr {1.0 - $outer}] [expr {$track($name) + 0.25}]
}
gds write $out/vco4488_core.gds

# vco_cmloop

# current source rows as in the tail: switch, mirror and cascode, the replica branch (g) and
# the reference branch (r) on one centroid
set loop(segments) {r -18.4 g -15.2 r -12.0 r -8.8 g -5.6 r -2.4}
set loop(source_drains) {g {rgms rgm rs} r {fus fu rf}}
set loop(y_switch) 0.0
set loop(y_mirror) 11.5
set loop(y_cascode) 23.0

# OTA rows, each segment four fingers: A is xminp and xmmd, B is xminn and xmmo
set loop(ota) {a -16.08 b -5.36 b 5.36 a 16.08}
set loop(a) {rt od}
set loop(b) {ft ctl}
set loop(y_input) 36.5
set loop(y_mirror_p) 45.0
set loop(y_source) 55.0

# replica pair in its isolbox, fingers in the order A B B A A B B A, A on LOP
set loop(box) {14.0 0.0 12.0 6.0}
set loop(replica_gates) {a b b a a b b a}

# matched resistor lines, all w=1u, the bleed line between two reference strips on each side:
# height, upper part, lower part, tap net and end net
set loop(lines) {
    7.3 xrreft1 xrrefb1 ft rf
    9.1 xrreft2 xrrefb2 ft rf
    10.9 xrbleedt xrbleedb rt rs
    12.7 xrreft3 xrrefb3 ft rf
    14.5 xrreft4 xrrefb4 ft rf
}
set loop(upper) {8.8 15.24}
set loop(lower) {22.8 7.49}

# ota tail, one long finger right of the current source rows
set loop(tail) {4.5 20.0}

# Metal4 column with a via to each Metal3 shape at the given heights
proc column {x ys} {
    set low [tcl::mathfunc::min {*}$ys]
    set high [tcl::mathfunc::max {*}$ys]
    rect metal4 [expr {$x - 0.2}] [expr {$low - 0.2}] [expr {$x + 0.2}] [expr {$high + 0.2}]
    foreach y $ys {
        rect via3 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    }
}

proc ntap_strip {y x1 x2 ties} {
    tap_strip nsd nsc $y $x1 $x2 $ties
}

# single diffusion column of a one-finger device up to a Metal3 pad
proc column_tap {x y} {
    rect metal2 [expr {$x - 0.15}] [expr {$y - 0.35}] [expr {$x + 0.15}] [expr {$y + 0.35}]
    rect via1 [expr {$x - 0.1}] [expr {$y - 0.2}] [expr {$x + 0.1}] [expr {$y + 0.2}]
    rect via2 [expr {$x - 0.1}] [expr {$y - 0.2}] [expr {$x + 0.1}] [expr {$y + 0.2}]
    rect metal3 [expr {$x - 0.25}] [expr {$y - 0.35}] [expr {$x + 0.25}] [expr {$y + 0.35}]
}

proc draw_replica {} {
    global loop track
    lassign $loop(box) xb yb bw bl
    set nf [llength $loop(replica_gates)]
    set pitch 0.68

    device sg13_lv_nmos xrsw $xb $yb "w 2 l 0.3 nf $nf m 1 guard 0 conn_gates 0 viasrc 0 viadrn 0"
    fet_straps $xb $yb 2 0.3 $nf 0

    # A gates on a Metal3 bar over the top contacts, B gates under the bottom ones
    set gate_y 1.22
    foreach {net sign} {LOP 1 LON -1} {
        set y [expr {$yb + $sign * $gate_y}]
        rect metal3 [expr {$xb - $bw / 2.0 - 1.5}] [expr {$y - 0.2}] [expr {$xb + $nf / 2.0 * $pitch}] [expr {$y + 0.2}]
        set track($net) $y
    }
    set k 0
    foreach gate $loop(replica_gates) {
        set x [expr {$xb + ($k - ($nf - 1) / 2.0) * $pitch}]
        set y [expr {$yb + ($gate eq "a" ? $gate_y : -$gate_y)}]
        rect via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]

        # the generator's gate pads are under the Metal2 area rule, so each grows outward
        foreach sign {-1 1} {
            set inner [expr {$yb + $sign * 1.1}]
            set outer [expr {$yb + $sign * 1.45}]
            rect metal2 [expr {$x - 0.215}] [expr {min($inner, $outer)}] [expr {$x + 0.215}] [expr {max($inner, $outer)}]
        }
        incr k
    }

    # p-well taps at both ends onto the source strap
    set inner_x [expr {$bw / 2.0 - 1.5}]
    set inner_y [expr {$bl / 2.0 - 1.5}]
    rect pwell [expr {$xb - $inner_x}] [expr {$yb - $inner_y}] [expr {$xb + $inner_x}] [expr {$yb + $inner_y}]
    set tap [expr {$nf / 2.0 * $pitch + 0.08 + 0.4 + 0.25}]
    foreach side {-1 1} {
        set x [expr {$xb + $side * $tap}]
        rect psd [expr {$x - 0.25}] [expr {$yb - 1.2}] [expr {$x + 0.25}] [expr {$yb + 1.2}]
        rect psc [expr {$x - 0.08}] [expr {$yb - 0.9}] [expr {$x + 0.08}] [expr {$yb + 0.9}]
        rect metal1 [expr {$x - 0.15}] [expr {$yb - 0.9}] [expr {$x + 0.15}] [expr {$yb + 0.9}]
        rect metal2 [expr {$x - 0.13}] [expr {$yb + 0.14}] [expr {$x + 0.13}] [expr {$yb + 0.81}]
        rect via1 [expr {$x - 0.1}] [expr {$yb + 0.2}] [expr {$x + 0.1}] [expr {$yb + 0.75}]
        rect via2 [expr {$x - 0.1}] [expr {$yb + 0.2}] [expr {$x + 0.1}] [expr {$yb + 0.75}]
    }

    # source strap (rs) and drain strap (rd) out past the right edge
    set right [expr {$xb + $bw / 2.0}]
    rect metal3 [expr {$xb - $tap - 0.25}] [expr {$yb + 0.2}] [expr {$right + 2.2}] [expr {$yb + 0.75}]
    rect metal3 $xb [expr {$yb - 0.75}] [expr {$right + 1.05}] [expr {$yb - 0.2}]
    set track(rs_box) [expr {$yb + 0.475}]
    set track(rd_box) [expr {$yb - 0.475}]
    net_label rs [expr {$right + 1.8}] $track(rs_box)
    net_label rd [expr {$right + 0.5}] $track(rd_box)

    # isolbox, its n-well ring on VDD
    set bx [expr {$bw / 2.0}]
    set by [expr {$bl / 2.0}]
    box values [expr {$xb - $bx}]um [expr {$yb - $by}]um [expr {$xb + $bx}]um [expr {$yb + $by}]um
    sg13g2::deep_nwell_draw

    # the generator's ring overlaps the NBuLay by less than the 0.62 um that nmosi.d asks
    set ix [expr {$bx - 0.8}]
    set iy [expr {$by - 0.8}]
    rect nwell [expr {$xb - $bx}] [expr {$yb - $by}] [expr {$xb - $ix}] [expr {$yb + $by}]
    rect nwell [expr {$xb + $ix}] [expr {$yb - $by}] [expr {$xb + $bx}] [expr {$yb + $by}]
    rect nwell [expr {$xb - $bx}] [expr {$yb - $by}] [expr {$xb + $bx}] [expr {$yb - $iy}]
    rect nwell [expr {$xb - $bx}] [expr {$yb + $iy}] [expr {$xb + $bx}] [expr {$yb + $by}]

    set x [expr {$xb - 4.0}]
    set y [expr {$yb - $by - 0.1}]
    rect metal1 [expr {$x - 0.3}] [expr {$y - 0.35}] [expr {$x + 0.3}] [expr {$y + 0.35}]
    rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    rect metal2 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    rect metal3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    link $x $y $track(VDD)
}

proc draw_cmloop {} {
    global loop track
    set q 0.6
    set ys $loop(y_switch)
    set ym $loop(y_mirror)
    set yc $loop(y_cascode)
    set yi $loop(y_input)
    set yp $loop(y_mirror_p)
    set yo $loop(y_source)
    set left -25.5
    set cs_left -21.0
    set cs_right [expr {[lindex $loop(segments) end] + 2.0}]
    set vss_x -22.5
    set vdd_x -23.5

    # resistor lines: tap links between the two parts, end links beyond the lower part
    lassign $loop(upper) upper_x upper_l
    lassign $loop(lower) lower_x lower_l
    set tap_left [expr {$upper_x + $upper_l / 2.0 + 0.24}]
    set tap_right [expr {$lower_x - $lower_l / 2.0 - 0.24}]
    set end_x [expr {$lower_x + $lower_l / 2.0 + 0.24}]
    # the rt link keeps the Metal4 space to the input device's own gate link near the tap
    set rt_x [expr {$tap_left + 0.9}]
    set ft_x [expr {$tap_right - 0.4}]
    set rf_x [expr {$end_x + 1.2}]

    lassign $loop(tail) xt yt
    set half [expr {(2.9 + 0.38) / 2.0}]

    # tracks, lowest first
    track VDD [expr {$ys - 5.2}] $left 15.3
    track VSS [expr {$ys - 4.2}] $left [expr {$xt + $half + 0.3}]
    track rgms [expr {$ys + 4.0}] $cs_left $cs_right
    track fus [expr {$ys + 5.0}] $cs_left $cs_right
    track NB [expr {$ym + 4.0}] $left [expr {$xt + 0.3}]
    track rgm [expr {$ym + 5.0}] $cs_left $cs_right
    track fu [expr {$ym + 6.0}] $cs_left $cs_right
    track NC [expr {$yc + 4.0}] $left $cs_right
    track rs [expr {$yc + 5.0}] $cs_left [expr {$end_x + 0.25}]
    track rf [expr {$yc + 6.0}] $cs_left [expr {$rf_x + 0.2}]
    track ot [expr {$yc + 7.0}] -17.0 16.5
    track rt [expr {$yc + 8.0}] -15.6 [expr {$rt_x + 0.3}]
    track ft [expr {$yc + 9.0}] -5.0 [expr {$ft_x + 0.3}]
    track od [expr {$yi + 3.5}] -21.0 21.0
    track ctl [expr {$yi + 4.5}] -10.0 23.7
    track VDDP [expr {$yp + 4.0}] $vdd_x 21.0
    track ctlp [expr {$yp + 5.0}] -21.0 23.7
    track LOBIAS [expr {$yo + 4.0}] $left 19.0
    track ctlc [expr {$yo + 5.0}] 19.9 23.7
    track VSSC [expr {$yo + 6.0}] -22.8 -22.3

    # inner nets keep their schematic names, so benches reach them in the extracted netlist
    foreach {name x} {ctl 23.0 od -20.7 ot -16.7 rt 16.6 ft -4.7 rf -20.7} {
        net_label $name $x $track($name)
    }

    # substrate taps under and between the current source rows and under the OTA, on the VSS spine
    set strips [list [expr {$ys - 3.3}] [expr {$ys + 2.9}] [expr {$ym + 3.3}] [expr {$yc + 3.3}]]
    foreach y [lrange $strips 0 2] {
        ptap_strip $y [expr {$vss_x - 0.6}] $cs_right [list $vss_x]
    }
    ptap_strip [lindex $strips 3] [expr {$vss_x - 0.6}] 21.5 [list $vss_x]
    column $vss_x [concat $track(VSS) $strips $track(VSSC)]
    column $vdd_x [list $track(VDD) $track(VDDP)]

    # current source rows
    set index 0
    foreach {name xc} $loop(segments) {
        incr index
        lassign [dict get $loop(source_drains) $name] switched mirrored out
        fet nmos sw$index $xc $ys 4 0.13 2
        fet_straps $xc $ys 4 0.13 2 [expr {$q + 0.3}]
        link [expr {$xc - $q}] [expr {$ys - 1.0}] $track(VSS)
        link [expr {$xc + $q}] [expr {$ys + 1.0}] $track($switched)

        fet nmos mir$index $xc $ym 4 0.5 2
        fet_straps $xc $ym 4 0.5 2 [expr {$q + 0.3}]
        link [expr {$xc - $q}] [expr {$ym - 1.0}] $track($switched)
        link [expr {$xc + $q}] [expr {$ym + 1.0}] $track($mirrored)

        fet nmos cas$index $xc $yc 4 0.5 2
        fet_straps $xc $yc 4 0.5 2 [expr {$q + 0.3}]
        link [expr {$xc - $q}] [expr {$yc - 1.0}] $track($mirrored)
        link [expr {$xc + $q}] [expr {$yc + 1.0}] $track($out)
    }
    set first [expr {[lindex $loop(segments) 1] - 1.6}]
    set last [expr {[lindex $loop(segments) end] + 1.6}]
    set taps {}
    for {set x [expr {$first + 3.2}]} {$x < $last - 1.0} {set x [expr {$x + 3.2}]} {
        lappend taps $x
    }
    foreach {y side net} [list $ys -1 VDD $ym 1 NB $yc 1 NC] {
        set bar [gate_bar [expr {$first + 0.35}] [expr {$last - 0.35}] $y 4 $side]
        foreach x $taps {
            gate_tap $x $bar
            link $x $bar $track($net)
        }
    }

    # ota tail, drain straight up to ot and source down across the resistor lines to VSS
    fet nmos xmtail $xt $yt 1 2.9 1
    column_tap [expr {$xt - $half}] $yt
    column_tap [expr {$xt + $half}] $yt
    link [expr {$xt - $half}] $yt $track(ot)
    link [expr {$xt + $half}] $yt $track(VSS)
    set bar [expr {$yt - 0.5 - 0.405}]
    gate_tap $xt $bar
    link $xt $bar $track(NB)

    # input pair, gates below, sources down to ot and drains up
    set index 0
    foreach {name xc} $loop(ota) {
        incr index
        lassign $loop($name) gate drain
        fet nmos in$index $xc $yi 4 2 4
        fet_straps $xc $yi 4 2 4 [expr {$q + 0.3}]
        set bar [gate_bar [expr {$xc - 5.0}] [expr {$xc + 5.0}] $yi 4 -1]
        gate_tap [expr {$xc + $q}] $bar
        link [expr {$xc + $q}] $bar $track($gate)
        link [expr {$xc - $q}] [expr {$yi - 1.0}] $track(ot)
        link [expr {$xc + $q}] [expr {$yi + 1.0}] $track($drain)
    }

    # pmos mirror, sources on the upper straps, every gate on od
    set index 0
    foreach {name xc} $loop(ota) {
        incr index
        set drain [lindex $loop($name) 1]
        fet pmos load$index $xc $yp 4 2 4
        fet_straps $xc $yp 4 2 4 [expr {$q + 0.3}]
        link [expr {$xc - $q}] [expr {$yp - 1.0}] $track($drain)
        link [expr {$xc + $q}] [expr {$yp + 1.0}] $track(VDDP)
    }
    set bar [gate_bar -21.0 21.0 $yp 4 -1]
    foreach x {-10.72 0.0 10.72} {
        gate_tap $x $bar
        link $x $bar $track(od)
    }

    # bias pmos, drains up to LOBIAS, sources down to VDD, gate on ctl
    fet pmos xmsrc 0.0 $yo 4 0.2 72
    fet_straps 0.0 $yo 4 0.2 72 [expr {$q + 0.3}] 0 0.2
    set bar [gate_bar -21.0 21.0 $yo 4 -1]
    foreach x {-18.0 -6.0 6.0 18.0} {
        link $x [expr {$yo - 1.0}] $track(VDDP)
    }
    foreach x {-12.0 0.0 12.0} {
        gate_tap $x $bar
        link $x $bar $track(ctlp)
    }
    foreach x {-18.0 -12.0 -6.0 0.0 6.0 12.0 18.0} {
        link $x [expr {$yo + 1.0}] $track(LOBIAS)
    }

    # n-well over both pmos rows, tapped between them
    rect nwell -23.0 [expr {$yp - 3.0}] 23.0 [expr {$yo + 3.0}]
    set strip [expr {$yp + 3.3}]
    ntap_strip $strip -22.0 22.0 {-10.72 0.0 10.72}
    foreach x {-10.72 0.0 10.72} {
        link $x $strip $track(VDDP)
    }
    column 23.5 [list $track(ctl) $track(ctlp) $track(ctlc)]

    draw_replica

    # matched resistor lines, upper parts on VDD at the left
    set vdd_heads {}
    foreach net {rt ft rs rf} {
        set lines($net) {}
    }
    foreach {y upper lower tap end} $loop(lines) {
        lassign [resistor $upper $upper_x $y 1 $upper_l] vdd_head
        resistor $lower $lower_x $y 1 $lower_l
        rect metal3 $tap_left [expr {$y - 0.25}] $tap_right [expr {$y + 0.25}]
        lappend vdd_heads $y
        lappend lines($tap) $y
        lappend lines($end) $y
    }
    column $vdd_head [concat $track(VDD) $vdd_heads]
    link $rt_x $lines(rt) $track(rt)
    column $ft_x [concat $lines(ft) $track(ft)]

    # replica source strap out to the end column
    rect metal3 21.9 [expr {$track(rs_box) - 0.275}] [expr {$end_x + 0.25}] [expr {$track(rs_box) + 0.275}]
    column $end_x [concat $track(rs_box) $lines(rs) $track(rs)]

    # reference ends joined right of the end column
    foreach y $lines(rf) {
        rect metal3 $end_x [expr {$y - 0.25}] [expr {$rf_x + 0.2}] [expr {$y + 0.25}]
    }
    column $rf_x [concat $lines(rf) $track(rf)]

    # replica load, VDD at the left and rd at the right
    lassign [resistor xrif 17.91 5.5 1 5.3] head tail
    link $head 5.5 $track(VDD)
    link $tail $track(rd_box) 5.5

    # miller capacitor, bottom plate on LOBIAS
    lassign [capacitor xcm -9.0 [expr {$yo + 9.0}] 26] tab tab_y island island_y
    drop $tab $tab_y $track(LOBIAS)
    drop $island $island_y $track(ctlc)

    # LOBIAS sink, folded left of the capacitor
    lassign [folded_resistor xrsink -16.0 [expr {$yo + 8.0}] 0.5 [expr {38.0 / 3}] 3 1.2] x1 y1 x2 y2
    link $x1 $y1 $track(VSSC)
    link $x2 $y2 $track(LOBIAS)
}

set prefix loop
cellname create vco_cmloop
load vco_cmloop
draw_cmloop

foreach name {VDD VSS NB NC LOBIAS} {
    pin $name metal3 -25.5 [expr {$track($name) - 0.25}] -24.5 [expr {$track($name) + 0.25}]
}
foreach name {LOP LON} {
    pin $name metal3 6.5 [expr {$track($name) - 0.2}] 7.5 [expr {$track($name) + 0.2}]
}
gds write $out/vco_cmloop.gds

quit -noprompt
