# Hydrel pump pulser in Magic: sourcing this builds cell pump_pulser and sets pulser_pin, pulser_layer and pulser_size

namespace eval pulser {

# painting in um
proc pr {layer x1 y1 x2 y2} {
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $layer
}

proc pr_label {name layer x y} {
    box [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
    label $name FreeSans 0.2um 0 0 0 c $layer
}

# vias, each with its metals
proc via1 {x y} {
    pr via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    pr metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    pr metal2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    pr via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    pr metal2 [expr {$x - 0.185}] [expr {$y - 0.14}] [expr {$x + 0.185}] [expr {$y + 0.14}]
    pr metal3 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
}

proc via3 {x y} {
    pr via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    pr metal3 [expr {$x - 0.16}] [expr {$y - 0.19}] [expr {$x + 0.16}] [expr {$y + 0.19}]
    pr metal4 [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
}

proc mcon {x y} {
    pr viali [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    pr metal1 [expr {$x - 0.115}] [expr {$y - 0.145}] [expr {$x + 0.115}] [expr {$y + 0.145}]
}

# wires: vertical met1 and met3, horizontal met2
proc m1v {x y1 y2} { pr metal1 [expr {$x - 0.115}] [expr {min($y1,$y2)}] [expr {$x + 0.115}] [expr {max($y1,$y2)}] }
proc m1h {y x1 x2} { pr metal1 [expr {min($x1,$x2)}] [expr {$y - 0.115}] [expr {max($x1,$x2)}] [expr {$y + 0.115}] }
proc m2h {y x1 x2} { pr metal2 [expr {min($x1,$x2) - 0.16}] [expr {$y - 0.14}] [expr {max($x1,$x2) + 0.16}] [expr {$y + 0.14}] }
proc m2v {x y1 y2} { pr metal2 [expr {$x - 0.14}] [expr {min($y1,$y2)}] [expr {$x + 0.14}] [expr {max($y1,$y2)}] }
proc m3v {x y1 y2} { pr metal3 [expr {$x - 0.165}] [expr {min($y1,$y2) - 0.165}] [expr {$x + 0.165}] [expr {max($y1,$y2) + 0.165}] }
proc m3h {y x1 x2} { pr metal3 [expr {min($x1,$x2) - 0.165}] [expr {$y - 0.165}] [expr {max($x1,$x2) + 0.165}] [expr {$y + 0.165}] }

# One transistor with its gate contact to the right of the drain. The diffusion spans yb to yb+w;
# toward is +1 when the gate contact sits above the device and -1 when below. Source and drain straps
# are met1 at gx-0.22 and gx+0.22, the gate pad's met1 at gx+0.66; mos returns the pad's centre height.
proc mos {kind gx yb w toward} {
    if {$kind eq "n"} {
        set diff ndiff; set diffc ndiffc
    } else {
        set diff pdiff; set diffc pdiffc
    }
    set yt [expr {$yb + $w}]
    pr $diff [expr {$gx - 0.365}] $yb [expr {$gx + 0.365}] $yt
    foreach side {-1 1} {
        set x1 [expr {$gx + $side * 0.135}]
        set x2 [expr {$gx + $side * 0.305}]
        pr $diffc $x1 [expr {$yb + 0.06}] $x2 [expr {$yt - 0.06}]
        pr locali $x1 [expr {$yb - 0.02}] $x2 [expr {$yt + 0.02}]
        pr viali $x1 [expr {$yb + 0.06}] $x2 [expr {$yt - 0.06}]
        pr metal1 [expr {$gx + $side * 0.105}] $yb [expr {$gx + $side * 0.335}] $yt
    }
    # gate, its jog and contact pad
    set cx [expr {$gx + 0.66}]
    if {$toward > 0} {
        set j1 [expr {$yt + 0.12}]
        set cy [expr {$yt + 0.285}]
        pr poly [expr {$gx - 0.075}] [expr {$yb - 0.13}] [expr {$gx + 0.075}] [expr {$j1 + 0.15}]
        pr poly [expr {$gx - 0.075}] $j1 $cx [expr {$j1 + 0.15}]
    } else {
        set j1 [expr {$yb - 0.12}]
        set cy [expr {$yb - 0.285}]
        pr poly [expr {$gx - 0.075}] [expr {$j1 - 0.15}] [expr {$gx + 0.075}] [expr {$yt + 0.13}]
        pr poly [expr {$gx - 0.075}] [expr {$j1 - 0.15}] $cx $j1
    }
    pr poly [expr {$cx - 0.165}] [expr {$cy - 0.165}] [expr {$cx + 0.165}] [expr {$cy + 0.165}]
    pr polycont [expr {$cx - 0.085}] [expr {$cy - 0.085}] [expr {$cx + 0.085}] [expr {$cy + 0.085}]
    pr locali [expr {$cx - 0.165}] [expr {$cy - 0.085}] [expr {$cx + 0.165}] [expr {$cy + 0.085}]
    pr viali [expr {$cx - 0.085}] [expr {$cy - 0.085}] [expr {$cx + 0.085}] [expr {$cy + 0.085}]
    pr metal1 [expr {$cx - 0.145}] [expr {$cy - 0.115}] [expr {$cx + 0.145}] [expr {$cy + 0.115}]
    return $cy
}

# Substrate or well tie strip under a rail: tap, contacts, li and mcon along its length
proc tie_strip {kind x1 y1 x2 y2} {
    if {$kind eq "p"} { set tap psd; set tapc psc } else { set tap nsd; set tapc nsc }
    pr $tap $x1 $y1 $x2 $y2
    pr $tapc [expr {$x1 + 0.12}] [expr {$y1 + 0.06}] [expr {$x2 - 0.12}] [expr {$y2 - 0.06}]
    pr locali [expr {$x1 + 0.04}] [expr {$y1 - 0.02}] [expr {$x2 - 0.04}] [expr {$y2 + 0.02}]
    pr viali [expr {$x1 + 0.2}] [expr {$y1 + 0.06}] [expr {$x2 - 0.2}] [expr {$y2 - 0.06}]
    pr metal1 [expr {$x1 + 0.14}] $y1 [expr {$x2 - 0.14}] $y2
}

# Device band
# An NMOS row below, a PMOS row above, and between them met2 tracks that the met1 drops of the
# devices land on. Each device has a column of its own, so no two drops meet whatever the track
# order. Series nodes named in links join neighbouring devices by met1 on the rail side. Pins are
# met3 drops from a track to the band's top (up) or bottom (down) edge.
proc draw_band {x0 width yp height devices tracks links pins} {
    set yn 1.0
    set vss {0 0.48}
    set vdd [list [expr {$height - 0.7}] [expr {$height - 0.22}]]
    set nlink 0.735
    set plink [expr {[lindex $vdd 0] - 0.485}]
    pr metal1 $x0 [lindex $vss 0] [expr {$x0 + $width}] [lindex $vss 1]
    pr metal1 $x0 [lindex $vdd 0] [expr {$x0 + $width}] [lindex $vdd 1]
    tie_strip p [expr {$x0 + 0.2}] 0.08 [expr {$x0 + $width - 0.2}] 0.40
    pr nwell $x0 [expr {$yp - 0.52}] [expr {$x0 + $width}] $height
    tie_strip n [expr {$x0 + 0.2}] [expr {$height - 0.62}] [expr {$x0 + $width - 0.2}] [expr {$height - 0.30}]
    set i 0
    foreach net $tracks {
        set ty($net) [expr {$yp - 3.47 + 0.46 * ($i - [llength $tracks] + 7)}]
        incr i
    }
    set xs [dict create]
    foreach {col kind w gate source drain} $devices {
        set gx [expr {$x0 + 0.9 + 1.3 * ($col - 1)}]
        if {$kind eq "n"} {
            set cy [mos n $gx $yn $w 1]
            set rail [lindex $vss 1]
            set link $nlink
            set edge $yn
        } else {
            set cy [mos p $gx $yp $w -1]
            set rail [lindex $vdd 0]
            set link $plink
            set edge [expr {$yp + $w}]
        }
        foreach {net x y} [list $gate [expr {$gx + 0.66}] $cy $source [expr {$gx - 0.22}] $edge \
                               $drain [expr {$gx + 0.22}] $edge] {
            if {$net in {vdd vss}} {
                m1v $x $edge $rail
            } elseif {$net in $links} {
                m1v $x $edge $link
                dict lappend xs $net $x
                set linky($net) $link
            } else {
                m1v $x $y $ty($net)
                if {$y == $cy && abs($y - $ty($net)) < 0.6} {
                    # a short gate drop is as wide as its pad, so that no notch is left between pad and via
                    pr metal1 [expr {$x - 0.145}] [expr {min($y, $ty($net))}] [expr {$x + 0.145}] [expr {max($y, $ty($net))}]
                }
                via1 $x $ty($net)
                dict lappend xs $net $x
            }
        }
    }
    foreach net $links {
        set x [dict get $xs $net]
        m1h $linky($net) [expr {[lindex $x 0] - 0.115}] [expr {[lindex $x 1] + 0.115}]
    }
    foreach {net x dir} $pins {
        dict lappend xs $net $x
        if {$dir ne "none"} {
            via2 $x $ty($net)
        }
        if {$dir eq "up"} {
            m3v $x $ty($net) [expr {$height - 0.165}]
        } elseif {$dir eq "down"} {
            m3v $x $ty($net) 0.165
        }
    }
    foreach net $tracks {
        set x [lsort -real [dict get $xs $net]]
        m2h $ty($net) [lindex $x 0] [lindex $x end]
    }
    pr_label vdd metal1 [expr {$x0 + 0.6}] [expr {[lindex $vdd 0] + 0.24}]
    pr_label vss metal1 [expr {$x0 + 0.6}] 0.24
    return [array get ty]
}

proc new_cell {name} {
    cellname create $name
    edit
    load $name
}

# Flip-flop stage
# Column 12 is left free for the gating PMOS, which the top cell draws, since the first stage has none.
set stage(width) 16.8
set stage(height) 8.0
# The PMOS row starts as low as the squarer's, which leaves room for the 2.25 um output PMOS; the
# lower tracks then pass over the NMOS row.
set stage(yp) 4.7
set stage(pins) {d 0.45 up clk 3.2 up k 13.47 up}
set stage(tracks) {k qb n2 n1 clk d x4}

proc draw_stage {} {
    variable stage
    new_cell pump_pulser_stage
    set devices {
        1 p 0.84 d vdd x1
        2 n 0.84 d vss n1
        3 p 0.84 clk x1 n1
        4 n 0.84 clk vss x2
        5 n 0.84 n1 x2 n2
        6 p 1.26 clk x4 n2
        7 n 1.26 n2 vss x3
        8 n 1.26 clk x3 qb
        9 p 1.26 n2 vdd qb
        10 n 1.125 qb vss k
        11 p 2.25 qb vdd k
    }
    # the x4 track reaches the drain of the gating PMOS in column 12
    set ty [draw_band 0 $stage(width) $stage(yp) $stage(height) $devices $stage(tracks) {x1 x2 x3} \
                [concat $stage(pins) [list x4 [expr {0.9 + 1.3 * 11 + 0.22}] none]]]
    array set stage [list track,x4 [dict get $ty x4] track,k [dict get $ty k]]
    foreach {net x dir} $stage(pins) {
        pr_label $net metal3 $x [expr {$stage(height) - 0.2}]
    }
    pr_label x4 metal2 [expr {0.9 + 1.3 * 11 + 0.22}] $stage(track,x4)
}

# Input squarer
# The coupling MIM sits above the inverters and the feedback resistor runs up the left side.
# The band is as tall as a stage, which leaves room for the wide clock drivers.
# Local heights: the band 8.0, the whole cell 25.6.
set squarer(width) 21.7
set squarer(height) 25.6
set squarer(band) 8.0
set squarer(out) 20.3
set squarer(in) 4.0

proc draw_squarer {} {
    variable squarer
    set devices {
        1 n 0.84 a vss b
        2 p 1.68 a vdd b
        3 n 0.84 b vss d
        4 p 1.68 b vdd d
        5 n 0.84 b vss d
        6 p 1.68 b vdd d
        7 n 1.125 d vss c
        8 p 2.25 d vdd c
        9 n 1.125 d vss c
        10 p 2.25 d vdd c
        11 n 1.125 d vss c
        12 p 2.25 d vdd c
        13 n 1.125 d vss c
        14 p 2.25 d vdd c
    }
    set resistor [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_0p35 l 20 guard 0]
    set cap [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w 5 l 5]
    new_cell pump_pulser_squarer
    set ty [draw_band 1.4 20.0 4.7 $squarer(band) $devices {a b d c} {} \
                [list c $squarer(out) up a 1.9 up b 0.6 none]]
    box 0.6um 13.4um 0.6um 13.4um
    getcell $resistor child 0 0
    box 5.6um 21.5um 5.6um 21.5um
    getcell $cap child 0 0
    # feedback resistor: bottom end to b, top end to a and the bottom plate
    via1 0.6 [dict get $ty b]
    via1 0.6 24.0
    m2h 24.0 0.6 1.9
    via2 1.9 24.0
    m3v 1.9 [expr {$squarer(band) - 0.165}] 24.0
    pr metal3 1.735 18.8 2.2 24.2
    # top plate to the cell's top edge
    pr metal4 [expr {$squarer(in) - 0.3}] 23.5 [expr {$squarer(in) + 0.3}] $squarer(height)
    pr_label in metal4 $squarer(in) [expr {$squarer(height) - 0.3}]
    pr_label out metal3 $squarer(out) [expr {$squarer(band) - 0.2}]
}

# Reference buffers and the gating inverter
set misc(width) 8.4
set misc(pins) {ref 0.45 down rd 4.0 up wb 8.1 up}
proc draw_misc {} {
    variable misc; variable stage
    set devices {
        1 n 0.42 ref vss rb
        2 p 0.84 ref vdd rb
        3 n 0.42 rb vss rd
        4 p 0.84 rb vdd rd
        5 n 0.84 ref vss wb
        6 p 1.68 ref vdd wb
    }
    new_cell pump_pulser_misc
    draw_band 0 $misc(width) 4.7 $stage(height) $devices {ref rb rd wb} {} $misc(pins)
    foreach {net x dir} $misc(pins) {
        pr_label $net metal3 $x [expr {$dir eq "up" ? $stage(height) - 0.2 : 0.2}]
    }
}

# Pulse logic in kit cells
# Each cell's pins drop on met2 below the row and turn to met3 there, at the x given here (a jog on
# met2 where two pins sit closer than a met3 pitch). Pins tied low reach the ground rail on met1.
set logic(cells) {
    tap sky130_fd_sc_hd__tapvpwrvgnd_1 {}
    x1 sky130_fd_sc_hd__mux4_1 {A1 0.235 1.19 0.235 k14 A0 1.155 1.19 1.155 k13 S0 3.455 1.7 3.455 tpul0
                                A3 4.885 1.36 4.4 k16 A2 5.37 1.36 5.37 k15 S1 6.26 1.36 6.26 tpul1 X 9.435 1.19 9.435 elo}
    tap sky130_fd_sc_hd__tapvpwrvgnd_1 {}
    x2 sky130_fd_sc_hd__mux4_1 {A1 0.235 1.19 0.235 k18 A0 1.155 1.19 1.155 k17 S0 3.455 1.7 3.455 tpul0
                                A3 4.885 1.36 4.4 k20 A2 5.37 1.36 5.37 k19 S1 6.26 1.36 6.26 tpul1 X 9.435 1.19 9.435 ehi}
    tap sky130_fd_sc_hd__tapvpwrvgnd_1 {}
    x3 sky130_fd_sc_hd__mux2_1 {X 0.235 1.87 0.235 stop A0 2.075 1.19 1.3 elo A1 2.535 0.85 2.9 ehi
                                S 3.455 1.535 3.9 tpul2}
    tap sky130_fd_sc_hd__tapvpwrvgnd_1 {}
    x4 sky130_fd_sc_hd__mux4_1 {A1 0.235 1.19 - vss A0 1.155 1.19 1.155 s8 S0 3.455 1.7 - vss
                                A3 4.885 1.36 - vss A2 5.37 1.36 - vss S1 6.26 1.36 - vss X 9.435 1.19 9.435 sm}
    tap sky130_fd_sc_hd__tapvpwrvgnd_1 {}
    x5 sky130_fd_sc_hd__mux2_1 {X 0.235 1.87 0.235 start A0 2.075 1.19 2.075 sm A1 2.535 0.85 - vss
                                S 3.455 1.535 - vss}
    tap sky130_fd_sc_hd__tapvpwrvgnd_1 {}
    x6 sky130_fd_sc_hd__and3b_1 {A_N 0.235 1.19 0.235 stop C 2.07 0.85 1.2 pump_en B 2.07 2.21 2.6 start
                                 X 2.985 0.58 3.5 pulse}
    tap sky130_fd_sc_hd__tapvpwrvgnd_1 {}
    tap sky130_fd_sc_hd__tapvpwrvgnd_1 {}
    x7 sky130_fd_sc_hd__inv_2 {A 0.23 1.19 0.23 pulse Y 0.69 1.19 1.1 pulse_b}
    tap sky130_fd_sc_hd__tapvpwrvgnd_1 {}
    x8 sky130_fd_sc_hd__inv_2 {A 0.23 1.19 0.23 pulse_b Y 0.69 1.19 1.1 pulse_n}
    tap sky130_fd_sc_hd__tapvpwrvgnd_1 {}
    x9 sky130_fd_sc_hd__inv_2 {A 0.23 1.19 0.23 pulse_n Y 0.69 1.19 1.1 pulse_b2}
    tap sky130_fd_sc_hd__tapvpwrvgnd_1 {}
}
set logic(widths) {sky130_fd_sc_hd__tapvpwrvgnd_1 0.46 sky130_fd_sc_hd__mux4_1 9.66 sky130_fd_sc_hd__mux2_1 4.14
                   sky130_fd_sc_hd__and3b_1 3.22 sky130_fd_sc_hd__inv_2 1.38}

# via1 over a kit cell's pin, with its pads kept low for the cell's own met1
proc pin_via {x y} {
    pr via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    pr metal1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    pr metal2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
}

# Places the row upside down in y0..y0+2.72, so that its pins drop upward; returns the drops as {net x y}
proc place_logic {x0 y0 {paint 1}} {
    variable logic
    set drops {}
    set x $x0
    set n 0
    set vy [expr {$y0 + 2.72 + 0.7}]
    set ground [expr {$y0 + 2.72}]
    foreach {name cell pins} $logic(cells) {
        if {!$paint} {
            foreach {pin px py vx net} $pins {
                if {$vx ne "-"} {
                    lappend drops $net [expr {$x + $vx}] $vy
                }
            }
            set x [expr {$x + [dict get $logic(widths) $cell]}]
            continue
        }
        box [format %.3fum $x] [format %.3fum $y0] [format %.3fum $x] [format %.3fum $y0]
        getcell $cell child 0 0
        upsidedown
        if {$name ne "tap"} {
            identify $name
        } else {
            identify tap[incr n]
        }
        foreach {pin px py vx net} $pins {
            set px [expr {$x + $px}]
            set py [expr {$y0 + 2.72 - $py}]
            pr viali [expr {$px - 0.085}] [expr {$py - 0.085}] [expr {$px + 0.085}] [expr {$py + 0.085}]
            if {$name eq "x6" && $pin in {B X}} {
                # B shares its column with C, and X sits close to B: both drops start from a met1 jog
                set jog [expr {$vx - $px + $x}]
                pr metal1 [expr {$px - 0.16}] [expr {$py - 0.13}] [expr {$px + $jog + 0.16}] [expr {$py + 0.13}]
                set px [expr {$px + $jog}]
            }
            pin_via $px $py
            if {$vx eq "-"} {
                pr metal2 [expr {$px - 0.07}] $py [expr {$px + 0.07}] $ground
                pin_via $px $ground
                continue
            }
            pr metal2 [expr {$px - 0.07}] $py [expr {$px + 0.07}] $vy
            set vx [expr {$x + $vx}]
            if {$vx < $px - 0.001} {
                pr metal2 [expr {$vx - 0.185}] [expr {$vy - 0.14}] [expr {$px + 0.07}] [expr {$vy + 0.14}]
            } elseif {$vx > $px + 0.001} {
                pr metal2 [expr {$px - 0.07}] [expr {$vy - 0.14}] [expr {$vx + 0.185}] [expr {$vy + 0.14}]
            }
            via2 $vx $vy
            lappend drops $net $vx $vy
        }
        set x [expr {$x + [dict get $logic(widths) $cell]}]
    }
    set logic(end) $x
    return $drops
}

# Top cell
# Two rows of flip-flop stages face each other across one channel of met2 lanes: the lower row
# upright, the upper one upside down, so that every stage's pins drop straight into the channel.
# The upper row is shifted by half a stage, which keeps its pins off the columns of the lower
# row's. The squarers stand at the left end, and the channel runs through them above their
# inverters and below their capacitors; the pulse logic, upside down as well, ends the lower row.
# Lanes are packed so that nets whose spans do not overlap share a height, and a net whose drop
# from below passes near another net's drop from above gets the lower lane. The four clock lines
# run on met4 over the lanes, 1.5 um apart: on met2, coupling to the lanes beside them added about
# a sixth to their load. The ports sit on the
# top edge, which faces the pump's core, and a ring of substrate ties runs around the cell.
set top(lower) {
    K2 c2 rd k2   K5 c1 k2 k5   K8 c0 k5 k8   S8 c0 k5 s8   K10 c2 k8 k10   K11 c3 k8 k11   K12 c0 k8 k12
}
set top(upper) {
    K13 c1 k10 k13   K14 c2 k10 k14   K15 c3 k11 k15   K16 c0 k12 k16
    K17 c1 k13 k17   K18 c2 k14 k18   K19 c3 k15 k19   K20 c0 k16 k20
}
set top(squarers) {i_p c0 q_p c1 i_n c2 q_n c3}
set top(clocks) {c0 c1 c2 c3}
set top(logic_ports) {tpul0 tpul1 tpul2 pump_en pulse_n pulse_b pulse_b2}
set top(y0) 2.0
set top(squarer_x) 3.6
set top(lower_x) [expr {$top(squarer_x) + 4 * $squarer(width) + 1.2}]
set top(upper_shift) 8.4
# lanes through the squarers stay this far below their capacitors
set top(lane_limit) 20.3

proc pulser_pin_set {name x y layer} {
    global pulser_pin pulser_layer
    set pulser_pin($name) [list [format %.3f $x] [format %.3f $y]]
    set pulser_layer($name) $layer
    pr_label $name $layer $x $y
    port make
}

proc place {cell name x y {flip 0}} {
    box [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
    getcell $cell child 0 0
    if {$flip} {
        upsidedown
    }
    identify $name
}

# The gating PMOS of a stage in column 12, or for the first stage a tie of x4 to vdd. Local heights
# of the stage map through y0 and the sign; returns the x of the drop to wb.
proc gate_stage {xs y0 sign first} {
    variable stage
    set gx [expr {$xs + 0.9 + 1.3 * 11}]
    set x4 [expr {$y0 + $sign * $stage(track,x4)}]
    set vdd_rail [expr {$y0 + $sign * ($stage(height) - 0.7)}]
    if {$first} {
        via1 [expr {$gx + 0.22}] $x4
        m1v [expr {$gx + 0.22}] $x4 $vdd_rail
        return {}
    }
    set inner [expr {$y0 + $sign * $stage(yp)}]
    set outer [expr {$y0 + $sign * ($stage(yp) + 1.26)}]
    set cy [mos p $gx [expr {min($inner, $outer)}] 1.26 [expr {-$sign}]]
    m1v [expr {$gx - 0.22}] $outer $vdd_rail
    m1v [expr {$gx + 0.22}] $inner $x4
    via1 [expr {$gx + 0.22}] $x4
    via1 [expr {$gx + 0.66}] $cy
    m2h $cy [expr {$gx + 0.66}] [expr {$gx + 1.15}]
    via2 [expr {$gx + 1.15}] $cy
    m3v [expr {$gx + 1.15}] $cy [expr {$y0 + $sign * $stage(height)}]
    return [expr {$gx + 1.15}]
}

proc draw_pulser {} {
    variable top; variable stage; variable squarer; variable misc; variable logic
    global pulser_size
    draw_stage
    draw_squarer
    draw_misc
    new_cell pump_pulser
    set ys $top(y0)
    set ytop [expr {$ys + $stage(height)}]
    # drops: net x side(below or above) y; an upper row's y is relative to its bottom edge
    set conns {}

    # lower row, squarers and logic
    set slot 0
    foreach {name clock input output} $top(lower) {
        set xs [expr {$top(lower_x) + $stage(width) * $slot}]
        place pump_pulser_stage $name $xs $ys
        foreach {net pin} [list $input d $clock clk $output k] {
            set at [lindex $stage(pins) [expr {[lsearch -exact $stage(pins) $pin] + 1}]]
            lappend conns $net [expr {$xs + $at}] below $ytop
        }
        set x [gate_stage $xs $ys 1 [expr {$name eq "K2"}]]
        if {$x ne ""} {
            lappend conns wb $x below $ytop
        }
        incr slot
    }
    set lower_end [expr {$top(lower_x) + $stage(width) * $slot}]
    set i 0
    foreach {port clock} $top(squarers) {
        set x [expr {$top(squarer_x) + $squarer(width) * $i}]
        place pump_pulser_squarer squarer_$port $x $ys
        lappend conns $clock [expr {$x + $squarer(out)}] below [expr {$ys + $squarer(band)}]
        incr i
    }
    set logic_x [expr {$lower_end + 1.2}]
    set logic_y [expr {$ys + 1.0}]
    foreach {net x y} [place_logic $logic_x $logic_y] {
        lappend conns $net $x below $y
    }

    # upper row, drops relative to its bottom edge
    set upper_x [expr {$top(lower_x) + $top(upper_shift)}]
    lappend conns rd [expr {$upper_x - $misc(width) + 4.0}] above 0 wb [expr {$upper_x - $misc(width) + 8.1}] above 0
    set slot 0
    foreach {name clock input output} $top(upper) {
        set xs [expr {$upper_x + $stage(width) * $slot}]
        foreach {net pin} [list $input d $clock clk $output k] {
            set at [lindex $stage(pins) [expr {[lsearch -exact $stage(pins) $pin] + 1}]]
            lappend conns $net [expr {$xs + $at}] above 0
        }
        lappend conns wb [expr {$xs + 0.9 + 1.3 * 11 + 1.15}] above 0
        incr slot
    }
    set upper_end [expr {$upper_x + $stage(width) * $slot}]
    set port_x [expr {$upper_end + 2.0}]
    foreach port $top(logic_ports) {
        set top(port,$port) $port_x
        lappend conns $port $port_x above top
        set port_x [expr {$port_x + 1.2}]
    }
    set width [expr {max($logic(end), $port_x) + 3.6}]

    # spans, and the nets that must lie below others where their drops pass close
    set spans [dict create]
    foreach {net x side y} $conns {
        if {[dict exists $spans $net]} {
            lassign [dict get $spans $net] a b
            dict set spans $net [list [expr {min($a, $x)}] [expr {max($b, $x)}]]
        } else {
            dict set spans $net [list $x $x]
        }
    }
    set below [dict create]
    foreach {n1 x1 s1 y1} $conns {
        if {$s1 ne "below"} continue
        foreach {n2 x2 s2 y2} $conns {
            if {$s2 eq "above" && $n1 ne $n2 && abs($x1 - $x2) < 0.65} {
                dict lappend below $n2 $n1
            }
        }
    }
    # depth in that order, then packing by depth and left end
    set depth [dict create]
    dict for {net span} $spans { dict set depth $net 0 }
    for {set pass 0} {$pass <= [dict size $spans]} {incr pass} {
        set changed 0
        dict for {net lows} $below {
            foreach low $lows {
                if {[dict get $depth $low] + 1 > [dict get $depth $net]} {
                    dict set depth $net [expr {[dict get $depth $low] + 1}]
                    set changed 1
                }
            }
        }
        if {!$changed} break
    }
    if {$changed} {
        error "lane order has a cycle"
    }
    # lsort is stable: by left end, then by depth
    set order [lsort -real -index 2 [lmap {net span} $spans {list $net [dict get $depth $net] [lindex $span 0]}]]
    set order [lsort -integer -index 1 $order]
    set used {}
    foreach item $order {
        set net [lindex $item 0]
        lassign [dict get $spans $net] a b
        set lane 0
        if {[dict exists $below $net]} {
            foreach low [dict get $below $net] {
                set lane [expr {max($lane, $lane_of($low) + 2)}]
            }
        }
        # the clocks run on met4, 1.5 um apart, clear of the met2 lanes; other nets keep a free lane
        # between them, which takes about a fifth off the tree lines' load
        set clock [expr {$net in $top(clocks)}]
        set apart [expr {$clock ? 3 : 2}]
        while 1 {
            set free 1
            foreach {l x1 x2 other} $used {
                if {($other in $top(clocks)) == $clock && abs($l - $lane) < $apart && $x1 < $b + 1.0 && $a < $x2 + 1.0} {
                    set free 0
                    break
                }
            }
            if {$free} break
            incr lane
        }
        lappend used $lane $a $b $net
        set lane_of($net) $lane
    }
    set lanes [expr {1 + max(0, [tcl::mathfunc::max {*}[lmap {l x1 x2 other} $used {set l}]])}]
    set lane_y0 [expr {$ytop + 0.8}]
    set yupper [expr {$lane_y0 + 0.5 * $lanes + 0.3}]
    set yupper_top [expr {$yupper + $stage(height)}]
    set height [expr {max($yupper_top, $ys + $squarer(height)) + 1.6}]
    set pin_y [expr {$height - 0.45}]
    dict for {net span} $spans {
        set ly [expr {$lane_y0 + 0.5 * $lane_of($net)}]
        if {[lindex $span 0] < $top(lower_x) && $ly > $top(lane_limit)} {
            error "lane of $net runs under the squarers' capacitors"
        }
    }

    # lanes and drops, with a check that no two drops of different nets meet on met3
    set drops {}
    set clashes {}
    foreach {net x side y} $conns {
        set ly [expr {$lane_y0 + 0.5 * $lane_of($net)}]
        if {$side eq "above"} {
            set y [expr {$y eq "top" ? $pin_y : $yupper + $y}]
        }
        lappend drops [list $net $x [expr {min($y, $ly)}] [expr {max($y, $ly)}]]
    }
    foreach d $drops {
        foreach e $drops {
            lassign $d n1 x1 a1 b1
            lassign $e n2 x2 a2 b2
            if {$n1 ne $n2 && abs($x1 - $x2) < 0.65 && $a1 < $b2 + 0.65 && $a2 < $b1 + 0.65} {
                lappend clashes "$n1/$n2 at $x1"
            }
        }
    }
    if {[llength $clashes]} {
        error "met3 drops meet: $clashes"
    }
    dict for {net span} $spans {
        set ly [expr {$lane_y0 + 0.5 * $lane_of($net)}]
        if {$net in $top(clocks)} {
            pr metal4 [expr {[lindex $span 0] - 0.19}] [expr {$ly - 0.15}] [expr {[lindex $span 1] + 0.19}] [expr {$ly + 0.15}]
            pr_label $net metal4 [lindex $span 0] $ly
        } else {
            m2h $ly {*}$span
            pr_label $net metal2 [lindex $span 0] $ly
        }
    }
    foreach d $drops {
        lassign $d net x a b
        set ly [expr {$lane_y0 + 0.5 * $lane_of($net)}]
        if {$net in $top(clocks)} {
            via3 $x $ly
        } else {
            via2 $x $ly
        }
        m3v $x $a $b
    }

    # upper row: buffers, then the stages, upside down
    place pump_pulser_misc buffers [expr {$upper_x - $misc(width)}] $yupper 1
    set slot 0
    foreach {name clock input output} $top(upper) {
        set xs [expr {$upper_x + $stage(width) * $slot}]
        place pump_pulser_stage $name $xs $yupper 1
        gate_stage $xs $yupper_top -1 0
        incr slot
    }

    # rails: the lower row and the squarers to the left spines, the upper row and the logic to the right
    pr metal1 1.3 $ys $lower_end [expr {$ys + 0.48}]
    pr metal1 2.3 [expr {$ytop - 0.7}] $lower_end [expr {$ytop - 0.22}]
    pr metal1 2.3 [expr {$ys + $squarer(band) - 0.7}] [expr {$top(squarer_x) + 4 * $squarer(width)}] \
        [expr {$ys + $squarer(band) - 0.22}]
    pr metal1 $upper_end [expr {$yupper_top - 0.48}] [expr {$width - 1.3}] $yupper_top
    pr metal1 $upper_end [expr {$yupper + 0.22}] [expr {$width - 2.3}] [expr {$yupper + 0.7}]
    # the upper row's vdd rail also runs left over the squarers, below their capacitors, to join both sides
    pr metal1 2.3 [expr {$yupper + 0.22}] $upper_x [expr {$yupper + 0.7}]
    pr metal1 $logic(end) [expr {$logic_y + 2.48}] [expr {$width - 1.3}] [expr {$logic_y + 2.96}]
    pr metal1 $logic(end) [expr {$logic_y - 0.24}] [expr {$width - 2.3}] [expr {$logic_y + 0.24}]

    # power spines on met3, joined to each rail by stacked vias
    set left_vss [list 0.6 [expr {$ys + 0.24}]]
    set left_vdd [list [expr {$ys + $squarer(band) - 0.46}] [expr {$ytop - 0.46}] [expr {$yupper + 0.46}]]
    set right_vss [list 0.6 [expr {$logic_y + 2.72}] [expr {$yupper_top - 0.24}]]
    set right_vdd [list $logic_y [expr {$yupper + 0.46}]]
    foreach {x rails top_y} [list 1.6 $left_vss $height 2.6 $left_vdd $height \
                                 [expr {$width - 1.6}] $right_vss [expr {$yupper_top + 0.06}] \
                                 [expr {$width - 2.6}] $right_vdd [expr {$yupper + 0.76}]] {
        pr metal3 [expr {$x - 0.3}] [expr {[lindex $rails 0] - 0.3}] [expr {$x + 0.3}] $top_y
        foreach y $rails {
            via1 $x $y
            via2 $x $y
        }
    }

    # substrate ring
    tie_strip p 0.2 0.2 [expr {$width - 0.2}] 1.0
    tie_strip p 0.2 [expr {$height - 1.0}] [expr {$width - 0.2}] [expr {$height - 0.2}]
    tie_strip p 0.2 0.2 1.0 [expr {$height - 0.2}]
    tie_strip p [expr {$width - 1.0}] 0.2 [expr {$width - 0.2}] [expr {$height - 0.2}]

    # ports on the top edge
    set pin_bottom [expr {$height - 0.9}]
    foreach {port x} [list vss 1.6 vdd 2.6] {
        pulser_pin_set $port $x $pin_y metal3
    }
    set x [expr {$upper_x - $misc(width) + [lindex $misc(pins) 1]}]
    m3v $x $yupper_top $pin_y
    pr metal3 [expr {$x - 0.3}] $pin_bottom [expr {$x + 0.3}] $height
    pulser_pin_set ref $x $pin_y metal3
    set i 0
    foreach {port clock} $top(squarers) {
        set x [expr {$top(squarer_x) + $squarer(width) * $i + $squarer(in)}]
        pr metal4 [expr {$x - 0.3}] [expr {$ys + $squarer(height)}] [expr {$x + 0.3}] [expr {$pin_y + 0.19}]
        via3 $x $pin_y
        pr metal3 [expr {$x - 0.3}] $pin_bottom [expr {$x + 0.3}] $height
        pulser_pin_set $port $x $pin_y metal3
        incr i
    }
    foreach port $top(logic_ports) {
        set x $top(port,$port)
        pr metal3 [expr {$x - 0.3}] $pin_bottom [expr {$x + 0.3}] $height
        pulser_pin_set $port $x $pin_y metal3
    }
    set pulser_size [list [format %.3f $width] [format %.3f $height]]
    select top cell
}
}

pulser::draw_pulser
