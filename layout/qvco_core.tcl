# QVCO core layout

# The Q core is drawn in its own coordinates, x outward from the mirror
# axis, and the I core is the same drawing mirrored about x = 0.
set side 1
set cells [dict create]

# Place a kit device with its origin at (x, y), flipped on the I side
proc device {type x y args} {
    global side cells
    set key [list $type {*}$args]
    if {![dict exists $cells $key]} {
        dict set cells $key [magic::gencell_makecell sky130::sky130_fd_pr__$type {*}$args]
    }
    set orient [expr {$side < 0 ? "h" : "0"}]
    getcell [dict get $cells $key] $orient child 0 0 parent [expr {$side * $x}]um ${y}um
}

# Paint a box, mirrored on the I side
proc rect {layer x1 y1 x2 y2} {
    global side
    set xa [expr {$side * $x1}]
    set xb [expr {$side * $x2}]
    box values [expr {min($xa, $xb)}]um [expr {min($y1, $y2)}]um \
        [expr {max($xa, $xb)}]um [expr {max($y1, $y2)}]um
    paint $layer
}

# Stack contacts between two layers, centred on (x, y), each metal a little
# wider than its cuts
proc stack {x y w h from to} {
    set layers {li m1 m2 m3 m4 m5}
    set cuts {mcon via1 via2 via3 via4}
    set first [lsearch $layers $from]
    set last [lsearch $layers $to]
    for {set i $first} {$i <= $last} {incr i} {
        set grow [expr {$i == 0 ? 0.0 : 0.06}]
        rect [lindex $layers $i] [expr {$x - $w / 2.0 - $grow}] [expr {$y - $h / 2.0 - $grow}] \
            [expr {$x + $w / 2.0 + $grow}] [expr {$y + $h / 2.0 + $grow}]
    }
    for {set i $first} {$i < $last} {incr i} {
        rect [lindex $cuts $i] [expr {$x - $w / 2.0}] [expr {$y - $h / 2.0}] \
            [expr {$x + $w / 2.0}] [expr {$y + $h / 2.0}]
    }
}

# Draw the kit's substrate guard ring on the edges of a box
proc ring {x1 y1 x2 y2} {
    global side
    set xa [expr {$side * $x1}]
    set xb [expr {$side * $x2}]
    box values [expr {min($xa, $xb)}]um [expr {min($y1, $y2)}]um \
        [expr {max($xa, $xb)}]um [expr {max($y1, $y2)}]um
    sky130::subconn_guard_draw
}

# Label a port on metal, numbered in the schematic's port order
set ports {VDDA VSSA VTAIL VBP VVAR VTUNE BANK0 BANK1 BANK2 IP IN QP QN}
proc pin {name layer x1 y1 x2 y2} {
    global ports
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make [expr {[lsearch $ports $name] + 1}]
}

# Name an inner net on the box just painted, with the core's suffix, so that
# the extraction keeps the schematic's net names for the benches' probes
proc tag {name layer} {
    global side
    label $name[expr {$side < 0 ? "i" : "q"}] c $layer
}

# Set the tank buses on metal 5 and the bias lines on metal 2 under them
set bus {IP 9.8 IN 4.9 QN -4.9 QP -9.8}
set line {VTUNE 2.0 VVAR 3.2 BANK2 4.4 bb2 5.6 VBP 6.8 BANK0 -2.0 bb0 -3.2 BANK1 -4.4 bb1 -5.6}
set band 12.5
set edge 266.0

# Tie a metal 4 stub across the whole band and onto its bus, so that every
# tank tap has the same length in the band whichever bus it lands on
proc stub {x y0 net} {
    global bus band
    set y1 [expr {$y0 > 0 ? -$band : $band}]
    rect m4 [expr {$x - 1.2}] $y0 [expr {$x + 1.2}] $y1
    stack $x [dict get $bus $net] 2.0 2.0 m4 m5
}

# Drop from a metal 2 point onto a bias line
proc tap_line {x y0 net layer} {
    global line
    set y [dict get $line $net]
    if {$layer eq "m3"} {
        rect m3 [expr {$x - 0.3}] $y0 [expr {$x + 0.3}] $y
        stack $x $y 0.6 0.5 m2 m3
    } else {
        rect m4 [expr {$x - 0.4}] $y0 [expr {$x + 0.4}] $y
        stack $x $y 0.8 0.5 m2 m4
    }
}

# Place a MIM capacitor at its origin, plate W along x and L along y
proc mim {w l x y} {
    device cap_mim_m3_1 $x $y w $w l $l
}

# Run a stub from a top plate, offset so that stubs from above and below
# never meet
proc plate_stub {l x y net} {
    set offset [expr {$y > 0 ? -3.0 : 3.0}]
    set y0 [expr {$y > 0 ? $y - $l / 2.0 + 1.0 : $y + $l / 2.0 - 1.0}]
    stub [expr {$x - 0.73 + $offset}] $y0 $net
}

# Run a stub from a bottom-plate strip
proc strip_stub {w l x y net} {
    set xs [expr {$x + $w / 2.0 + 0.67}]
    set dir [expr {$y > 0 ? 1 : -1}]
    set yend [expr {$y - $dir * ($l / 2.0 + 0.14)}]
    rect m4 [expr {$xs - 0.24}] [expr {$yend + $dir * 0.2}] [expr {$xs + 0.24}] [expr {$dir * 13.8}]
    stub $xs [expr {$dir * 14.2}] $net
}

# Find stripe i of an array of nf fingers centred on x0 at pitch p
proc stripe {x0 nf p i} {
    return [expr {$x0 + ($i - $nf / 2.0) * $p}]
}

# Strap the listed stripes with metal 2 between y1 and y2
proc strap {x0 nf p stripes y1 y2} {
    set xa [stripe $x0 $nf $p [lindex $stripes 0]]
    set xb [stripe $x0 $nf $p [lindex $stripes end]]
    rect m2 [expr {$xa - 0.18}] $y1 [expr {$xb + 0.18}] $y2
    foreach i $stripes {
        set x [stripe $x0 $nf $p $i]
        rect m1 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2
        rect via1 [expr {$x - 0.13}] [expr {min($y1, $y2) + 0.05}] [expr {$x + 0.13}] [expr {max($y1, $y2) - 0.05}]
    }
}

# List the source and drain stripes of an array with one dummy finger at
# each end; the outer stripes take the source net
proc sources {nf} {
    set list {0}
    for {set i 1} {$i < $nf} {incr i 2} {lappend list $i}
    lappend list $nf
    return $list
}
proc drains {nf} {
    set list {}
    for {set i 2} {$i < $nf - 1} {incr i 2} {lappend list $i}
    return $list
}

# Draw gate bars over the active fingers of an array with alternate poly
# contacts, joined by metal 2 at one end, and return the joiner's x. The
# dummy gates are tied to their outer stripes, so each dummy is shorted and
# drops out of LVS.
proc gates {x0 nf p w yc gap end} {
    set finger {apply {{x0 nf p j} {expr {$x0 + ($j + 0.5 - $nf / 2.0) * $p}}}}
    set s0 [stripe $x0 $nf $p 0]
    set sn [stripe $x0 $nf $p $nf]
    set xj [expr {$end < 0 ? $s0 - 0.65 : $sn + 0.65}]
    set yb [expr {$yc - $w / 2.0 - $gap}]
    set yt [expr {$yc + $w / 2.0 + $gap}]

    # Bar the lower row (even fingers 2 to nf - 2) and the upper row (odd
    # fingers 1 to nf - 3)
    foreach {first last y1 y2} [list 2 [expr {$nf - 2}] [expr {$yb - 0.23}] $yb \
            1 [expr {$nf - 3}] $yt [expr {$yt + 0.23}]] {
        set xa [expr {[{*}$finger $x0 $nf $p $first] - 0.145}]
        set xb [expr {[{*}$finger $x0 $nf $p $last] + 0.145}]
        set ym [expr {($y1 + $y2) / 2.0}]
        set reaches [expr {($end > 0 && $first == 2) || ($end < 0 && $first == 1)}]
        if {$reaches} {
            rect m1 [expr {min($xa, $xj - 0.25)}] $y1 [expr {max($xb, $xj + 0.25)}] $y2
            stack $xj $ym 0.26 0.26 m1 m2
        } else {
            set xv [expr {$end > 0 ? $xb - 0.145 : $xa + 0.145}]
            rect m1 [expr {$xa - 0.1}] $y1 [expr {$xb + 0.1}] $y2
            set out [expr {$ym > $yc ? 1 : -1}]
            rect m1 [expr {$xv - 0.19}] [expr {$ym - $out * 0.13}] [expr {$xv + 0.19}] [expr {$ym + $out * 0.19}]
            rect via1 [expr {$xv - 0.13}] [expr {$ym - 0.13}] [expr {$xv + 0.13}] [expr {$ym + 0.13}]
            rect m2 [expr {min($xv, $xj) - 0.2}] [expr {$ym - 0.2}] [expr {max($xv, $xj) + 0.2}] [expr {$ym + 0.2}]
        }
    }
    rect m2 [expr {$xj - 0.25}] [expr {$yb - 0.63}] [expr {$xj + 0.25}] [expr {$yt + 0.63}]

    # Tie the dummy gates to their outer stripes
    rect m1 [expr {$s0 - 0.115}] [expr {$yb - 0.23}] [expr {$s0 + 0.2}] [expr {$yb + $gap + 0.1}]
    rect m1 [expr {$sn - 0.2}] [expr {$yt - $gap - 0.1}] [expr {$sn + 0.115}] [expr {$yt + 0.23}]
    return $xj
}

# Draw one bank bit: a MIM pair across the tank around an nfet switch, with
# bias resistors to the switch ends
proc bit {k x0 w l nf dir own_p own_n} {
    set xa [expr {$x0 + $w / 2.0 + 0.93}]
    set width [expr {$nf * 0.48 + 1.56}]
    set xm [expr {$x0 + $w + 4.0 + $width / 2.0}]
    set x1 [expr {$x0 + $w + 7.12 + $width}]
    set xb [expr {$x1 + $w / 2.0 + 0.93}]
    set yc [expr {$dir * (15.2 + $l / 2.0)}]
    set ym [expr {$dir * 18.5}]
    set yr [expr {$dir * 35.855}]

    mim $w $l $xa $yc
    mim $w $l $xb $yc
    device nfet_01v8 $xm $ym w 5 l 0.15 nf $nf guard 1
    device res_high_po_0p35 $xm $yr l 20 nx 2 guard 1
    plate_stub $l $xa $yc $own_p
    strip_stub $w $l $xb $yc $own_n

    # Strap the switch ends, x near the band and y away from it
    set s0 [stripe $xm $nf 0.48 0]
    set sn [stripe $xm $nf 0.48 $nf]
    strap $xm $nf 0.48 [sources $nf] [expr {$dir * 16.5}] [expr {$dir * 18.0}]
    strap $xm $nf 0.48 [drains $nf] [expr {$dir * 19.0}] [expr {$dir * 20.5}]
    rect m3 [expr {$x0 + $w + 1.8}] [expr {$dir * 16.4}] [expr {$sn + 0.2}] [expr {$dir * 18.1}]
    tag x$k m3
    rect via2 [expr {$s0 - 0.1}] [expr {$dir * 16.6}] [expr {$sn + 0.1}] [expr {$dir * 17.9}]
    rect m2 [expr {$sn - 1.0}] [expr {$dir * 19.0}] [expr {$x1 - 1.6}] [expr {$dir * 20.5}]
    tag y$k m2
    stack [expr {$x1 - 2.0}] [expr {$dir * 19.75}] 0.8 1.3 m2 m4
    rect m4 [expr {$x1 - 2.4}] [expr {$dir * 19.1}] [expr {$x1 + 1.0}] [expr {$dir * 20.4}]

    # Take the switch gate to its BANK line
    set xj [gates $xm $nf 0.48 5 $ym 0.16 -1]
    stack $xj [expr {$dir * 15.7}] 0.6 0.6 m2 m3
    tap_line $xj [expr {$dir * 15.7}] BANK$k m3

    # Join the bias resistors to x, y and the bb line
    stack [expr {$xm - 0.415}] [expr {$dir * 24.5}] 0.6 0.6 m1 m3
    rect m3 [expr {$xm - 0.715}] [expr {$dir * 24.5}] [expr {$xm - 0.115}] [expr {$dir * 17.0}]
    stack [expr {$xm + 0.415}] [expr {$dir * 24.5}] 0.26 0.6 m1 m2
    rect m2 [expr {$xm + 0.2}] [expr {$dir * 24.8}] [expr {$xm + 0.6}] [expr {$dir * 19.75}]
    rect m1 [expr {$xm - 0.54}] [expr {$dir * 45.9}] [expr {$xm + 2.5}] [expr {$dir * 47.8}]
    stack [expr {$xm + 2.1}] [expr {$dir * 46.8}] 0.8 0.8 m1 m4
    tap_line [expr {$xm + 2.1}] [expr {$dir * 46.8}] bb$k m4
}

# Draw one core
proc core {s} {
    global side bus
    set side $s
    if {$s < 0} {
        lassign {IP IN QP QN} own_p own_n cross_p cross_n
    } else {
        lassign {QP QN IN IP} own_p own_n cross_p cross_n
    }

    # Run the own tank buses across the axis to the other core's coupling taps
    foreach net [list $own_p $own_n] {
        set y [dict get $bus $net]
        rect m5 -21.0 [expr {$y - 1.5}] 261.0 [expr {$y + 1.5}]
        pin $net m5 258.0 [expr {$y - 1.5}] 261.0 [expr {$y + 1.5}]
    }

    # Place the coupling capacitors and the Colpitts dividers, and join their
    # source nodes plate to plate on metal 3
    foreach {dir cross own} [list 1 $cross_p $own_p -1 $cross_n $own_n] {
        set y1 [expr {$dir * 25.2}]
        set y2 [expr {$dir * 26.2}]
        set y3 [expr {$dir * 52.2}]
        mim 20 20 16.93 $y1
        mim 22 22 42.93 $y2
        mim 22 22 42.93 $y3
        plate_stub 20 16.93 $y1 $cross
        plate_stub 22 42.93 $y2 $own
        rect m3 27.8 [expr {$dir * 15.0}] 31.1 [expr {$dir * 35.4}]
        rect m3 28.0 [expr {$dir * 34.0}] 29.0 [expr {$dir > 0 ? 76.0 : -56.0}]
        rect m4 28.2 [expr {$dir * 50.0}] 32.0 [expr {$dir * 54.0}]
        stack 28.6 [expr {$dir * 52.0}] 0.8 0.8 m3 m4

        # Take the outer divider plate to the supply rail
        set rail [expr {$dir > 0 ? 94.0 : -72.0}]
        rect m4 54.36 [expr {$dir * 63.2}] 54.84 [expr {$dir * 64.2}]
        rect m4 54.0 [expr {$dir * 64.0}] 56.4 [expr {$rail + $dir}]
        stack 55.2 $rail 2.0 2.0 m4 m5
    }
    mim 22 22 95.43 26.2
    mim 22 22 95.43 -26.2
    plate_stub 22 95.43 26.2 $own_n
    plate_stub 22 95.43 -26.2 $own_p

    # Wire the pfet: drain to the tank, source to the divider, gate to its drive
    set sf [sources 22]
    set df [drains 22]
    device pfet_01v8 69 21.1 w 10 l 0.15 nf 22 guard 1 viagt 100
    strap 69 22 0.48 $df 16.6 19.6
    strap 69 22 0.48 $sf 22.6 25.6
    stack 66 18.1 0.8 2.4 m2 m4
    stub 66 18.1 $own_p
    rect m3 54.8 22.1 75.0 26.1
    tag sp m3
    rect via2 63.6 22.8 74.4 25.4
    set xj [gates 69 22 0.48 10 21.1 0.205 1]
    rect m2 [expr {$xj - 0.25}] 15.6 [expr {$xj + 0.25}] 29.9
    stack $xj 21.1 0.5 1.0 m2 m3
    rect m3 [expr {$xj - 0.25}] 20.6 84.0 21.6
    tag gp m3

    # Tie the pfet well to VDDA
    rect m1 63.1 26.9 63.7 27.9
    stack 63.4 27.6 0.6 0.6 m1 m3
    rect m3 63.1 27.3 63.7 94.5
    stack 63.4 94.0 1.4 1.4 m3 m5

    # Bias the pfet gate from VBP
    device res_high_po_0p35 69 31.8 l 1.5 guard 1
    stack 69 29.6 0.26 0.6 m1 m2
    rect m2 69 29.3 $xj 29.9
    stack 69 34.0 0.26 0.6 m1 m2
    rect m2 56.2 33.7 69 34.3
    rect m2 56.2 6.55 56.8 34.3

    # Wire the nfet: drain to the tank, source to the divider and resistors
    device nfet_01v8 69 -18.5 w 5 l 0.15 nf 22 guard 1 viagt 100
    strap 69 22 0.48 $df -17.9 -16.4
    strap 69 22 0.48 $sf -20.6 -19.1
    stack 72 -17.15 0.8 1.3 m2 m4
    stub 72 -17.15 $own_n
    rect m3 54.8 -21.1 74.3 -18.7
    tag sn m3
    rect via2 63.6 -20.4 74.0 -19.3
    set xj [gates 69 22 0.48 5 -18.5 0.16 1]
    rect m2 [expr {$xj - 0.25}] -38.8 [expr {$xj + 0.25}] -15.5
    stack $xj -18.5 0.5 1.0 m2 m3
    rect m3 [expr {$xj - 0.25}] -19.0 84.0 -18.0
    tag gn m3

    # Tie the nfet substrate ring to the shield
    rect m1 63.3 -15.3 63.9 0.3
    rect m1 60.0 -0.3 63.9 0.3
    stack 60.0 0.0 1.4 1.4 m1 m5

    # Place the source resistors, three in parallel to VSSA
    device res_high_po_5p73 69 -26.5 l 1 nx 3 guard 1
    rect m1 59.945 -26.0 78.055 -24.0
    stack 69 -24.5 0.8 0.8 m1 m3
    rect m3 66.0 -25.0 72.0 -20.9
    rect m1 59.945 -29.0 78.055 -27.0
    stack 69 -28.0 0.6 1.0 m1 m2
    rect m2 68.7 -72.0 69.3 -27.5
    stack 69 -72.0 1.4 1.4 m2 m5

    # Divide the nfet gate bias, RD1 from the drain and RD2 to VSSA
    device res_high_po_0p35 62 -35.5 l 4 guard 1
    device res_high_po_0p35 76 -41.9 l 16 guard 1
    stack 62 -32.5 0.6 0.9 m1 m4
    rect m4 61.6 -33.0 72.6 -32.0
    rect m4 71.4 -32.5 72.6 -17.15
    stack 62 -38.5 0.6 0.9 m1 m3
    rect m3 61.7 -38.8 [expr {$xj + 0.25}] -38.2
    stack $xj -38.5 0.5 0.6 m2 m3
    rect m2 [expr {$xj - 0.25}] -33.0 76.0 -32.4
    stack 76 -32.7 0.26 0.6 m1 m2
    stack 76 -51.0 0.26 0.6 m1 m2
    rect m2 68.7 -51.3 76.0 -50.7

    # Place the varactor coupling capacitors, each a 2 x 2 block over its
    # varactor array
    foreach {dir net} [list 1 $own_p -1 $own_n] {
        foreach x {124.43 151.43} {
            foreach y {27.7 53.7} {
                mim 25 25 $x [expr {$dir * $y}]
            }
            plate_stub 25 $x [expr {$dir * 27.7}] $net
            rect m4 [expr {$x - 12}] [expr {$dir * 39.9}] [expr {$x + 9}] [expr {$dir * 41.5}]
        }
        rect m3 111.0 [expr {$dir * 15.0}] 167.0 [expr {$dir * 66.4}]
        tag [expr {$dir > 0 ? "va" : "vb"}] m3

        # Place 140 units of 5 x 0.18 in 20 columns and 7 rows.
        # The generator's unit wells enclose the poly heads by too little
        # (varac.5), so each column of units shares one larger well, and the
        # substrate ring is drawn wider than the generator's own.
        device cap_var_lvt 137.93 [expr {$dir * 40.7}] w 5 l 0.18 nf 20 m 7 guard 0
        for {set j 0} {$j < 20} {incr j} {
            set x [expr {137.93 + ($j - 9.5) * 2.78}]
            rect nwell [expr {$x - 0.755}] [expr {$dir * 40.7 - 24.64}] [expr {$x + 0.755}] [expr {$dir * 40.7 + 24.64}]
        }
        ring 110.03 [expr {$dir * 40.7 - 25.4}] 165.83 [expr {$dir * 40.7 + 25.4}]
        stack 140.0 [expr {$dir * 15.3}] 1.6 0.3 li m1
        for {set k 0} {$k < 7} {incr k} {
            set y [expr {$dir * 40.7 + ($k - 3) * 7.18}]
            rect m2 108.9 [expr {$y - 0.8}] 164.7 [expr {$y + 0.8}]
            for {set j 0} {$j < 20} {incr j} {
                set x [expr {137.93 + ($j - 9.5) * 2.78}]
                rect via1 [expr {$x - 0.4}] [expr {$y - 0.8}] [expr {$x + 0.4}] [expr {$y + 0.8}]
            }
            rect m1 111.375 [expr {$y + 2.66}] 166.8 [expr {$y + ($k < 6 ? 4.52 : 2.89)}]
            if {$k == 0} {rect m1 111.375 [expr {$y - 2.89}] 166.8 [expr {$y - 2.66}]}
        }
        set ylow [expr {$dir * 40.7 - 24.43}]
        set yhigh [expr {$dir * 40.7 + 24.43}]
        rect m1 166.2 $ylow 166.8 $yhigh
        rect m2 108.9 $ylow 109.7 $yhigh
        rect via2 108.9 [expr {$ylow + 1.0}] 109.7 [expr {$yhigh - 1.0}]
        foreach y {0.3 0.5 0.7} {
            stack 166.5 [expr {$dir * 40.7 + ($y - 0.5) * 40}] 0.6 1.0 m1 m3
        }

        # Tie the varactor ring to the shield
        rect m1 139.6 [expr {$dir * 15.3}] 140.4 0.0
        stack 140.0 0.0 1.4 1.4 m1 m5

        # Bias the varactor gates from VVAR
        set yr [expr {$dir * 19.86}]
        device res_high_po_0p35 169.5 $yr l 2 guard 1
        rect m1 166.5 [expr {$yr + $dir * 1.6}] 169.625 [expr {$yr + $dir * 2.6}]
        stack 169.5 [expr {$yr - $dir * 2.0}] 0.6 1.0 m1 m3
    }
    rect m3 108.9 -62.5 109.7 62.5
    stack 109.3 2.0 0.8 0.5 m2 m3
    rect m3 169.2 -18.2 169.8 18.2
    stack 169.5 3.2 0.6 0.5 m2 m3

    # Place the fixed tank capacitor
    mim 7.0 7.0 180.13 18.7
    plate_stub 7.0 180.13 18.7 $own_p
    strip_stub 7.0 7.0 180.13 18.7 $own_n

    # Place the bank, bit 2 above the band and bits 0 and 1 below
    bit 2 191.0 20 20 34 1 $own_p $own_n
    bit 0 172.0 10 10 10 -1 $own_p $own_n
    bit 1 210.5 10 20 18 -1 $own_p $own_n
}

cellname create qvco_core
load qvco_core
core -1
core 1
set side 1

# Draw the tail pair: the I and Q drains alternate along one finger array,
# with a shorted dummy finger at each end
device pfet_01v8 0 78.1 w 20 l 0.5 nf 82 guard 1 viagt 100
set idrains {}
set qdrains {}
for {set k 1} {$k <= 40} {incr k} {
    if {$k % 2} {lappend idrains [expr {2 * $k}]} else {lappend qdrains [expr {2 * $k}]}
}
strap 0 82 0.79 $idrains 69.0 71.5
strap 0 82 0.79 $qdrains 72.5 75.0
strap 0 82 0.79 [sources 82] 79.0 87.5
stack -28.5 70.25 0.8 1.0 m2 m3
stack 28.5 73.75 0.8 1.0 m2 m3
pin VTAIL m1 -31.435 88.305 31.435 88.535
rect m1 -32.505 88.0 -32.1 88.535
rect m1 32.1 88.0 32.505 88.535

# Tie the tail sources and well to VDDA
rect m2 -34.4 79.0 34.4 87.5
foreach x {-33.8 33.8} {
    stack $x 83.25 0.8 1.0 m2 m3
    rect m3 [expr {$x - 0.4}] 82.75 [expr {$x + 0.4}] 94.7
    stack $x 94.0 1.4 1.4 m3 m5
}
foreach x {-20.0 0.0 20.0} {
    rect m1 [expr {$x - 0.4}] 88.9 [expr {$x + 0.4}] 94.7
    stack $x 94.0 1.4 1.4 m1 m5
}

# Place the bank drivers on VVAR, one inverter a bit, between the coupling
# capacitors
set lines {0 -2.3 -1.6 1 -0.9 -0.2 2 0.5 1.2}
foreach {k xg xb} $lines {
    set y [expr {17.0 + 5.6 * $k}]
    device nfet_01v8 -2.0 $y w 1 l 0.15 nf 1 guard 1 viagl 100
    device pfet_01v8 2.0 $y w 2 l 0.15 nf 1 guard 1 viagr 100

    # Take the gate and drain to the BANK and bb lines
    rect m1 -2.145 [expr {$y + 0.66}] -1.855 [expr {$y + 1.435}]
    rect m1 -2.145 [expr {$y + 1.205}] 2.145 [expr {$y + 1.435}]
    rect m1 -1.895 [expr {$y - 0.15}] 1.895 [expr {$y + 0.15}]
    stack $xg [expr {$y + 1.32}] 0.3 0.3 m1 m3
    stack $xb $y 0.3 0.3 m1 m3
    rect m3 [expr {$xg - 0.15}] [expr {$y + 1.32}] [expr {$xg + 0.15}] [dict get $line BANK$k]
    rect m3 [expr {$xb - 0.15}] $y [expr {$xb + 0.15}] [dict get $line bb$k]
    stack $xg [dict get $line BANK$k] 0.3 0.3 m2 m3
    stack $xb [dict get $line bb$k] 0.3 0.3 m2 m3

    # Tie the nfet source and ring to VSSA, the pfet source to VVAR and the
    # pfet well to VDDA
    rect m1 -4.2 [expr {$y - 0.3}] -2.105 [expr {$y + 0.3}]

    # Widen the unused pads to the minimum metal 1 area
    rect m1 -2.145 [expr {$y - 1.05}] -1.855 [expr {$y - 0.66}]
    rect m1 1.855 [expr {$y - 1.6}] 2.145 [expr {$y - 1.205}]
    rect via1 2.09 [expr {$y - 0.75}] 2.35 [expr {$y - 0.25}]
    rect m2 2.09 [expr {$y - 0.8}] 2.8 [expr {$y - 0.2}]
    stack 2.5 [expr {$y - 0.5}] 0.3 0.5 m2 m3
    stack 2.79 [expr {$y + 1.2}] 0.26 0.4 m1 m2
    rect m2 2.79 [expr {$y + 1.0}] 4.45 [expr {$y + 1.4}]
    stack 4.2 [expr {$y + 1.2}] 0.5 0.4 m2 m3
}
rect m1 -4.2 0.0 -3.3 29.0
stack -4.0 0.0 1.4 1.4 m1 m5
rect m3 2.35 3.2 2.65 27.7
stack 2.5 3.2 0.3 0.5 m2 m3
stack 4.2 83.25 0.5 1.0 m2 m3
rect m3 3.95 17.0 4.45 83.5

# Draw the bias lines, the VSSA shield and the supply rails
foreach {net y} $line {
    rect m2 -$edge [expr {$y - 0.25}] $edge [expr {$y + 0.25}]
    if {[string match bb* $net]} {
        label $net c m2
    } else {
        pin $net m2 -$edge [expr {$y - 0.25}] [expr {2.0 - $edge}] [expr {$y + 0.25}]
    }
}
rect m5 -$edge -1.0 $edge 1.0
rect m5 -$edge -74.0 [expr {3.0 - $edge}] 1.0
rect m5 [expr {$edge - 3.0}] -74.0 $edge 1.0
pin VSSA m5 -$edge -74.0 $edge -70.0
pin VDDA m5 -70.0 92.0 70.0 96.0

gds write qvco_core
quit -noprompt
