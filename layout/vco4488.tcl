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
    box 0 0 0 0
    magic::gencell sg13g2::$generator $name {*}$params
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

# ------------------------------------------------------------------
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

# ------------------------------------------------------------------
# vco4488_pair, the cross-coupled pair in its isolbox

set pair(fingers) 15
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

    # A B B A about x = 0, A drains on TP and B drains on TN
    set tp_y 0.7
    set tn_y 1.8
    rect metal4 -17.7 0.3 17.7 1.15
    rect metal4 -17.7 1.4 17.7 2.2
    set order {a1 -1.5 b1 -0.5 b2 0.5 a2 1.5}
    foreach {name slot} $order {
        set xc [expr {$slot * $pair(pitch)}]
        device sg13_lv_nmos $name $xc 0 $params
        straps $xc $nf
        set reach [expr {$nf / 2.0 * 0.51 - 0.2}]
        if {[string index $name 0] eq "a"} {
            rect via3 [expr {$xc - $reach}] 0.45 [expr {$xc + $reach}] 1.0
            gate_jumper $xc $tn_y
        } else {
            rect via3 [expr {$xc - $reach}] 1.55 [expr {$xc + $reach}] 2.05
            gate_jumper $xc $tp_y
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

quit -noprompt
