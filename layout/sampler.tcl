# Hydrel sampler: four NMOS sample switches with half-size dummies, MIM hold capacitors and the local clock driver

# start from empty cells, not from the .mag files of an earlier run
file delete -force sampler_slice.mag sampler.mag

# geometry helpers, coordinates in um
proc internal {v} { return [expr {round($v * 200)}] }
proc rect {layer left bottom right top} {
    box values [internal $left] [internal $bottom] [internal $right] [internal $top]
    paint $layer
}
proc via1_at {x y} {
    rect metal1 [expr {$x - 0.16}] [expr {$y - 0.19}] [expr {$x + 0.16}] [expr {$y + 0.19}]
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.19}] [expr {$x + 0.16}] [expr {$y + 0.19}]
    rect via1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}
proc via2_at {x y} {
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect metal3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}
proc via3_at {x y} {
    rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect metal4 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

proc beyond {edge side distance} { return [expr {$edge + $side * $distance}] }

# one-finger MOS centred at x y, gate contact above (side 1) or below (side -1), metal1 on both diffusion strips
proc mos {kind x y w side} {
    switch $kind {
        nlvt { set diff ndiff; set cont ndiffc; set gate nfetlvt }
        n    { set diff ndiff; set cont ndiffc; set gate nfet }
        p    { set diff pdiff; set cont pdiffc; set gate pfet }
    }
    # a poly contact keeps further from P diffusion
    set shift [expr {$kind eq "p" ? 0.045 : 0.0}]
    set half [expr {$w / 2.0}]
    rect $diff [expr {$x - 0.365}] [expr {$y - $half}] [expr {$x + 0.365}] [expr {$y + $half}]
    foreach direction {-1 1} {
        set a [expr {$x + $direction * 0.135}]
        set b [expr {$x + $direction * 0.305}]
        set lo [expr {min($a, $b)}]
        set hi [expr {max($a, $b)}]
        rect $cont $lo [expr {$y - $half + 0.06}] $hi [expr {$y + $half - 0.06}]
        rect li $lo [expr {$y - $half - 0.02}] $hi [expr {$y + $half + 0.02}]
        rect mcon $lo [expr {$y - $half + 0.06}] $hi [expr {$y + $half - 0.06}]
        set a [expr {$x + $direction * 0.105}]
        set b [expr {$x + $direction * 0.335}]
        rect metal1 [expr {min($a, $b)}] [expr {$y - $half}] [expr {max($a, $b)}] [expr {$y + $half}]
    }
    rect $gate [expr {$x - 0.075}] [expr {$y - $half}] [expr {$x + 0.075}] [expr {$y + $half}]
    # gate contact rows, offset from the diffusion edge on the contact side
    set e [expr {$y + $side * $half}]
    set p1 [beyond $e $side [expr {0.11 + $shift}]]
    set p2 [beyond $e $side [expr {0.44 + $shift}]]
    rect poly [expr {$x - 0.075}] [expr {min($e, $p1)}] [expr {$x + 0.075}] [expr {max($e, $p1)}]
    rect poly [expr {$x - 0.165}] [expr {min($p1, $p2)}] [expr {$x + 0.165}] [expr {max($p1, $p2)}]
    set c1 [beyond $e $side [expr {0.19 + $shift}]]
    set c2 [beyond $e $side [expr {0.36 + $shift}]]
    rect pc [expr {$x - 0.085}] [expr {min($c1, $c2)}] [expr {$x + 0.085}] [expr {max($c1, $c2)}]
    rect li [expr {$x - 0.165}] [expr {min($c1, $c2)}] [expr {$x + 0.165}] [expr {max($c1, $c2)}]
    rect mcon [expr {$x - 0.085}] [expr {min($c1, $c2)}] [expr {$x + 0.085}] [expr {max($c1, $c2)}]
    set m1 [beyond $e $side [expr {0.16 + $shift}]]
    set m2 [beyond $e $side [expr {0.39 + $shift}]]
    rect metal1 [expr {$x - 0.145}] [expr {min($m1, $m2)}] [expr {$x + 0.145}] [expr {max($m1, $m2)}]
    set f [expr {$y - $side * $half}]
    set f1 [beyond $f [expr {-$side}] 0.13]
    rect poly [expr {$x - 0.075}] [expr {min($f, $f1)}] [expr {$x + 0.075}] [expr {max($f, $f1)}]
}

# substrate tie strip: tap diffusion with its contact row down the middle
proc ptap {left bottom right top} {
    rect psubdiff $left $bottom $right $top
    rect li $left $bottom $right $top
    if {$right - $left > $top - $bottom} {
        set middle [expr {($bottom + $top) / 2.0}]
        rect psc [expr {$left + 0.12}] [expr {$middle - 0.085}] [expr {$right - 0.12}] [expr {$middle + 0.085}]
    } else {
        set middle [expr {($left + $right) / 2.0}]
        rect psc [expr {$middle - 0.085}] [expr {$bottom + 0.12}] [expr {$middle + 0.085}] [expr {$top - 0.12}]
    }
}

proc shield {x} {
    global ybottom
    rect metal2 [expr {$x - 0.16}] $ybottom [expr {$x + 0.16}] 13.3
    rect metal3 [expr {$x - 0.16}] 6.1 [expr {$x + 0.16}] 13.3
    rect metal4 [expr {$x - 0.16}] $ybottom [expr {$x + 0.16}] 13.3
    via1_at $x 5.6
    via2_at $x 11.0
    via3_at $x 12.0
}

set pitch 6.5
set driver_gap 6.0
set ybottom -0.9
# clock tree levels, lifted well clear of the slices, where their uneven cover would couple unevenly into the
# nodes. The dummy tree keeps its distance from the track tree, whose edge it follows in the opposite sense.
set track_low 15.35
set track_high [expr {$track_low + 0.9}]
set dummy_low [expr {$track_low + 3.0}]
set dummy_high [expr {$dummy_low + 0.9}]

# sample slice with input dummy, switch, hold dummy, hold capacitor and tie ring
load sampler_slice
snap internal

ptap 0 5.4 $pitch 5.81
ptap 0 12.89 $pitch 13.3
ptap 0 5.4 0.41 13.3
ptap [expr {$pitch - 0.41}] 5.4 $pitch 13.3
rect mcon 0.12 5.52 [expr {$pitch - 0.12}] 5.69
rect metal1 0 5.4 $pitch 5.81

mos nlvt 1.2 9.5 2.5 1
mos nlvt 2.8 9.5 5 1
mos nlvt 4.4 9.5 2.5 1

# input side: both ends of the input dummy and the switch source, down on metal2 under no clock wire
rect metal1 0.865 7.0 1.095 8.25
rect metal1 1.305 7.0 1.535 8.25
rect metal1 0.1 7.0 2.695 7.3
rect metal1 0.1 6.95 0.5 7.35
via1_at 0.3 7.15
rect metal2 0.14 $ybottom 0.46 7.31

# hold side: switch drain and both ends of the hold dummy
rect metal1 4.065 7.0 4.295 8.25
rect metal1 4.505 7.0 4.735 8.25
rect metal1 2.905 7.0 5.6 7.3
rect metal1 5.2 6.95 5.6 7.35
via1_at 5.4 7.15
rect metal2 5.24 6.99 5.56 7.95
via2_at 5.4 7.75
rect metal3 5.2 7.55 5.6 8.55
via3_at 5.4 8.35

# hold capacitor 4.4 x 4.4, bottom plate on metal3 to the tie rail, top plate on metal4 up to the hold node
set cap_x [expr {$pitch / 2.0}]
set cap_y 2.5
# Magic flags a narrower metal3 stub near the capacitor, so the bottom plate runs up to the tie rail in full width
rect metal3 [expr {$cap_x - 2.34}] [expr {$cap_y - 2.34}] [expr {$cap_x + 2.34}] 5.805
rect mimcap [expr {$cap_x - 2.2}] [expr {$cap_y - 2.2}] [expr {$cap_x + 2.2}] [expr {$cap_y + 2.2}]
rect mimcc [expr {$cap_x - 2.0}] [expr {$cap_y - 2.0}] [expr {$cap_x + 2.0}] [expr {$cap_y + 2.0}]
rect metal4 [expr {$cap_x - 2.005}] [expr {$cap_y - 2.005}] [expr {$cap_x + 2.005}] [expr {$cap_y + 2.005}]
rect metal4 4.5 4.3 5.0 8.6
rect metal4 4.5 8.1 5.65 8.6
via1_at 2.0 5.605
rect metal2 1.84 5.445 3.06 5.765
via2_at 2.86 5.605

# vss shield on the right edge, so that every hold node and input sees the same neighbours whether the next
# slice, the clock driver or the row's end lies beyond. Its metal3 stays clear of the capacitors.
rect mcon [expr {$pitch - 0.29}] 5.52 [expr {$pitch - 0.12}] 13.18
rect metal1 [expr {$pitch - 0.38}] 5.4 [expr {$pitch - 0.08}] 13.3
shield [expr {$pitch - 0.24}]

# gate contacts: the switch up to the track tree, both dummies up to the dummy tree
rect metal1 2.6 12.16 3.0 12.8
via1_at 2.8 12.6
rect metal2 2.64 12.44 2.96 [expr {$track_low + 0.25}]
via2_at 2.8 $track_low
foreach gate_x {1.2 4.4} {
    rect metal1 [expr {$gate_x - 0.2}] 10.91 [expr {$gate_x + 0.2}] 11.5
    via1_at $gate_x 11.28
    rect metal2 [expr {$gate_x - 0.16}] 11.09 [expr {$gate_x + 0.16}] 12.15
    via2_at $gate_x 11.9
}
# We join the dummies on metal3 above the slice. A dummy wire over the diffusion strips would couple the dummy
# clock into the held node and the input beyond what the dummies' own overlap cancels.
rect metal3 0.95 11.65 4.65 12.15
rect metal2 1.04 11.09 1.36 [expr {$dummy_low + 0.25}]
via2_at 1.2 $dummy_low
save sampler_slice

# top cell
load sampler
snap internal
set right_pair [expr {2 * $pitch + $driver_gap}]
set slices [list 0 $pitch $right_pair [expr {$right_pair + $pitch}]]
foreach x $slices {
    box values [internal $x] 0 [internal $x] 0
    getcell sampler_slice child 0 0 parent [internal $x] 0
}

# clock trees
# Level 2 joins the switches of a pair and level 1 joins the pairs at the centre, so every gate sees the same
# length of wire from the driver. Each line runs on past its last tap to the ends of what it serves, alike at
# both ends, so that every slice lies under the same clock metal.
proc tree {gates low high reach left right} {
    set ends {}
    foreach {a b} $gates {
        set m [expr {($a + $b) / 2.0}]
        rect metal3 [expr {$m - $reach}] [expr {$low - 0.2}] [expr {$m + $reach}] [expr {$low + 0.2}]
        rect metal2 [expr {$m - 0.16}] [expr {$low - 0.25}] [expr {$m + 0.16}] [expr {$high + 0.25}]
        via2_at $m $low
        via2_at $m $high
        lappend ends $m
    }
    rect metal3 $left [expr {$high - 0.2}] $right [expr {$high + 0.2}]
    return [expr {([lindex $ends 0] + [lindex $ends 1]) / 2.0}]
}
set gates {}
set dummies {}
foreach x $slices {
    lappend gates [expr {$x + 2.8}]
    lappend dummies [expr {$x + 1.2}]
}
set row_end [expr {$right_pair + 2 * $pitch}]
set track_root [tree $gates $track_low $track_high [expr {1.5 * $pitch - 2.8}] -0.4 [expr {$row_end + 0.4}]]
set dummy_root [tree $dummies $dummy_low $dummy_high [expr {1.5 * $pitch - 1.2}] -0.4 [expr {$row_end + 0.4}]]

# clock driver between the pairs, NMOS inside the tie ring and PMOS in their own well below
set driver_left [expr {2 * $pitch}]
set driver_right $right_pair
ptap $driver_left 5.4 $driver_right 5.81
ptap $driver_left 12.89 $driver_right 13.3
rect mcon [expr {$driver_left + 0.12}] 5.52 [expr {$driver_right - 0.12}] 5.69
rect metal1 $driver_left 5.4 $driver_right 5.81
rect mcon [expr {$driver_left + 0.12}] 13.01 [expr {$driver_right - 0.12}] 13.18
rect metal1 [expr {$driver_left - 0.4}] 12.89 $driver_right 13.3

set inverter_left [expr {$track_root - 0.55}]
set inverter_right [expr {$track_root + 0.55}]
set dummy_inverter [expr {$track_root + 1.85}]
mos n $inverter_left 9.5 5 -1
mos n $inverter_right 9.5 5 -1
mos n $dummy_inverter 9.5 2 -1
mos p $inverter_left 2.5 3 1
mos p $inverter_right 2.5 3 1
mos p $dummy_inverter 2.5 4 1

rect nwell [expr {$inverter_left - 0.6}] -0.6 [expr {$dummy_inverter + 0.6}] 5.05
rect nsubdiff [expr {$inverter_left - 0.4}] -0.4 [expr {$dummy_inverter + 0.4}] 0.01
rect li [expr {$inverter_left - 0.4}] -0.4 [expr {$dummy_inverter + 0.4}] 0.01
rect nsc [expr {$inverter_left - 0.28}] -0.28 [expr {$dummy_inverter + 0.28}] -0.11
rect mcon [expr {$inverter_left - 0.28}] -0.28 [expr {$dummy_inverter + 0.28}] -0.11
rect metal1 [expr {$inverter_left - 0.4}] -0.4 [expr {$dummy_inverter + 0.4}] 0.01

# sources to the rails: NMOS up to the tie ring, PMOS down to the well tie
rect metal1 [expr {$inverter_left - 0.335}] 12.0 [expr {$inverter_left - 0.105}] 12.95
rect metal1 [expr {$inverter_right + 0.105}] 12.0 [expr {$inverter_right + 0.335}] 12.95
rect metal1 [expr {$dummy_inverter - 0.335}] 10.5 [expr {$dummy_inverter - 0.105}] 12.95
rect metal1 [expr {$inverter_left - 0.335}] 0.0 [expr {$inverter_left - 0.105}] 1.0
rect metal1 [expr {$inverter_right + 0.105}] 0.0 [expr {$inverter_right + 0.335}] 1.0
rect metal1 [expr {$dummy_inverter - 0.335}] 0.0 [expr {$dummy_inverter - 0.105}] 0.5

# track: both drain pairs to the stem under the tree's root, and on to the dummy inverter's gates
foreach y {2.5 9.5} {
    via1_at [expr {$inverter_left + 0.22}] $y
    via1_at [expr {$inverter_right - 0.22}] $y
    rect metal2 [expr {$inverter_left + 0.06}] [expr {$y - 0.19}] [expr {$dummy_inverter + 0.16}] [expr {$y + 0.19}]
}
rect metal2 [expr {$track_root - 0.16}] 2.31 [expr {$track_root + 0.16}] [expr {$track_high + 0.2}]
via2_at $track_root $track_high
rect metal1 [expr {$dummy_inverter - 0.16}] 4.705 [expr {$dummy_inverter + 0.145}] 4.935
rect metal1 [expr {$dummy_inverter - 0.16}] 8.11 [expr {$dummy_inverter + 0.145}] 8.34
via1_at $dummy_inverter 4.85
via1_at $dummy_inverter 8.15
rect metal2 [expr {$dummy_inverter - 0.16}] 2.31 [expr {$dummy_inverter + 0.16}] 5.04
rect metal2 [expr {$dummy_inverter - 0.16}] 7.96 [expr {$dummy_inverter + 0.16}] 9.69

# dummy clock: drains up the driver's far side, then on metal3 above the tie ring to the root, so that no clock
# wire of the driver runs beside the second slice's hold node
set dummy_riser [expr {$dummy_inverter + 0.8}]
foreach y {1.0 10.2} {
    rect metal1 [expr {$dummy_inverter + 0.105}] [expr {$y - 0.19}] [expr {$dummy_riser + 0.16}] [expr {$y + 0.19}]
    via1_at $dummy_riser $y
}
rect metal2 [expr {$dummy_riser - 0.16}] 0.81 [expr {$dummy_riser + 0.16}] 14.45
via2_at $dummy_riser 14.2
rect metal3 [expr {$dummy_root - 0.25}] 13.95 [expr {$dummy_riser + 0.25}] 14.45
via2_at $dummy_root 14.2
rect metal2 [expr {$dummy_root - 0.16}] 13.95 [expr {$dummy_root + 0.16}] [expr {$dummy_high + 0.25}]
via2_at $dummy_root $dummy_high

# ref to both inverter gates, in from below
set ref_riser [expr {$inverter_left - 0.3}]
rect metal1 [expr {$ref_riser - 0.16}] 4.205 [expr {$inverter_right + 0.145}] 4.435
rect metal1 [expr {$ref_riser - 0.16}] 6.61 [expr {$inverter_right + 0.145}] 6.84
via1_at $ref_riser 4.5
via1_at $ref_riser 6.55
rect metal2 [expr {$ref_riser - 0.16}] $ybottom [expr {$ref_riser + 0.16}] 6.74

# the same shield left of the first slice and left of the third
rect metal1 -0.4 5.4 0 5.81
shield -0.24
shield [expr {$right_pair - 0.24}]
rect metal1 [expr {$right_pair - 0.4}] 5.4 [expr {$right_pair - 0.08}] 13.3

# ports in the schematic's order, then the probed inner nets
proc pin {name layer left bottom right top {index 0}} {
    rect $layer $left $bottom $right $top
    box values [internal $left] [internal $bottom] [internal $right] [internal $top]
    label $name c $layer
    if {$index > 0} { port make $index }
}
pin ref metal2 [expr {$ref_riser - 0.16}] $ybottom [expr {$ref_riser + 0.16}] [expr {$ybottom + 0.3}] 1
set index 2
foreach name {i_p i_n q_p q_n} x $slices {
    pin $name metal2 [expr {$x + 0.14}] $ybottom [expr {$x + 0.46}] [expr {$ybottom + 0.3}] $index
    incr index
}
foreach name {si_p si_n sq_p sq_n} x $slices {
    pin $name metal4 [expr {$x + 4.5}] 5.5 [expr {$x + 5.0}] 6.0 $index
    incr index
}
pin vdd metal1 [expr {$dummy_inverter - 0.4}] -0.4 [expr {$dummy_inverter + 0.4}] 0.01 10
pin vss metal1 0.2 5.4 1.0 5.81 11
pin track metal2 [expr {$track_root - 0.16}] 11.0 [expr {$track_root + 0.16}] 11.4
pin dummy metal2 [expr {$dummy_riser - 0.16}] 11.0 [expr {$dummy_riser + 0.16}] 11.4

save sampler
gds write sampler
quit -noprompt
