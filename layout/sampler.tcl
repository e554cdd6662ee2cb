# Hydrel sampler: four NMOS sample switches with half-size dummies, MIM hold capacitors and the local clock driver

# start from empty cells, not from the .mag files of an earlier run
file delete -force sampler_slice.mag sampler.mag

# geometry helpers, coordinates in um
proc i {v} { return [expr {round($v * 200)}] }
proc r {layer x1 y1 x2 y2} {
    box values [i $x1] [i $y1] [i $x2] [i $y2]
    paint $layer
}
proc v1 {x y} {
    r metal1 [expr {$x - 0.16}] [expr {$y - 0.19}] [expr {$x + 0.16}] [expr {$y + 0.19}]
    r metal2 [expr {$x - 0.16}] [expr {$y - 0.19}] [expr {$x + 0.16}] [expr {$y + 0.19}]
    r via1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}
proc v2 {x y} {
    r metal2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    r metal3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    r via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}
proc v3 {x y} {
    r metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    r metal4 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    r via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# one-finger MOS centred at x y, gate contact above (side 1) or below (side -1), metal1 on both diffusion strips
proc mos {kind x y w side} {
    switch $kind {
        nlvt { set diff ndiff; set cont ndiffc; set gate nfetlvt }
        n    { set diff ndiff; set cont ndiffc; set gate nfet }
        p    { set diff pdiff; set cont pdiffc; set gate pfet }
    }
    # a poly contact keeps further from P diffusion
    set k [expr {$kind eq "p" ? 0.045 : 0.0}]
    set h [expr {$w / 2.0}]
    r $diff [expr {$x - 0.365}] [expr {$y - $h}] [expr {$x + 0.365}] [expr {$y + $h}]
    foreach s {-1 1} {
        set a [expr {$x + $s * 0.135}]
        set b [expr {$x + $s * 0.305}]
        set lo [expr {min($a, $b)}]
        set hi [expr {max($a, $b)}]
        r $cont $lo [expr {$y - $h + 0.06}] $hi [expr {$y + $h - 0.06}]
        r li $lo [expr {$y - $h - 0.02}] $hi [expr {$y + $h + 0.02}]
        r mcon $lo [expr {$y - $h + 0.06}] $hi [expr {$y + $h - 0.06}]
        set a [expr {$x + $s * 0.105}]
        set b [expr {$x + $s * 0.335}]
        r metal1 [expr {min($a, $b)}] [expr {$y - $h}] [expr {max($a, $b)}] [expr {$y + $h}]
    }
    r $gate [expr {$x - 0.075}] [expr {$y - $h}] [expr {$x + 0.075}] [expr {$y + $h}]
    # pad row offsets from the diffusion edge on the contact side
    set e [expr {$y + $side * $h}]
    proc off {e side d} { return [expr {$e + $side * $d}] }
    set p1 [off $e $side [expr {0.11 + $k}]]
    set p2 [off $e $side [expr {0.44 + $k}]]
    r poly [expr {$x - 0.075}] [expr {min($e, $p1)}] [expr {$x + 0.075}] [expr {max($e, $p1)}]
    r poly [expr {$x - 0.165}] [expr {min($p1, $p2)}] [expr {$x + 0.165}] [expr {max($p1, $p2)}]
    set c1 [off $e $side [expr {0.19 + $k}]]
    set c2 [off $e $side [expr {0.36 + $k}]]
    r pc [expr {$x - 0.085}] [expr {min($c1, $c2)}] [expr {$x + 0.085}] [expr {max($c1, $c2)}]
    r li [expr {$x - 0.165}] [expr {min($c1, $c2)}] [expr {$x + 0.165}] [expr {max($c1, $c2)}]
    r mcon [expr {$x - 0.085}] [expr {min($c1, $c2)}] [expr {$x + 0.085}] [expr {max($c1, $c2)}]
    set m1 [off $e $side [expr {0.16 + $k}]]
    set m2 [off $e $side [expr {0.39 + $k}]]
    r metal1 [expr {$x - 0.145}] [expr {min($m1, $m2)}] [expr {$x + 0.145}] [expr {max($m1, $m2)}]
    set f [expr {$y - $side * $h}]
    set f1 [off $f [expr {-$side}] 0.13]
    r poly [expr {$x - 0.075}] [expr {min($f, $f1)}] [expr {$x + 0.075}] [expr {max($f, $f1)}]
}

# substrate tie strip: tap diffusion with its contact row down the middle
proc ptap {x1 y1 x2 y2} {
    r psubdiff $x1 $y1 $x2 $y2
    r li $x1 $y1 $x2 $y2
    if {$x2 - $x1 > $y2 - $y1} {
        set cy [expr {($y1 + $y2) / 2.0}]
        r psc [expr {$x1 + 0.12}] [expr {$cy - 0.085}] [expr {$x2 - 0.12}] [expr {$cy + 0.085}]
    } else {
        set cx [expr {($x1 + $x2) / 2.0}]
        r psc [expr {$cx - 0.085}] [expr {$y1 + 0.12}] [expr {$cx + 0.085}] [expr {$y2 - 0.12}]
    }
}

proc shield {x} {
    global ybottom
    r metal2 [expr {$x - 0.16}] $ybottom [expr {$x + 0.16}] 13.3
    r metal3 [expr {$x - 0.16}] 6.1 [expr {$x + 0.16}] 13.3
    r metal4 [expr {$x - 0.16}] $ybottom [expr {$x + 0.16}] 13.3
    v1 $x 5.6
    v2 $x 11.0
    v3 $x 12.0
}

set pitch 6.5
set drv 6.0
set ybottom -0.9
# clock tree levels; lifted well clear of the slices, where their uneven cover would couple unevenly into the nodes
set track_low 15.35
set track_high [expr {$track_low + 0.9}]
set dummy_low [expr {$track_low + 1.8}]
set dummy_high [expr {$track_low + 2.7}]

# sample slice: input dummy, switch, hold dummy, hold capacitor and the tie ring
load sampler_slice
snap internal
set P $pitch

ptap 0 5.4 $P 5.81
ptap 0 12.89 $P 13.3
ptap 0 5.4 0.41 13.3
ptap [expr {$P - 0.41}] 5.4 $P 13.3
r mcon 0.12 5.52 [expr {$P - 0.12}] 5.69
r metal1 0 5.4 $P 5.81

mos nlvt 1.2 9.5 2.5 1
mos nlvt 2.8 9.5 5 1
mos nlvt 4.4 9.5 2.5 1

# input side: both ends of the input dummy and the switch source, down on metal2 under no clock wire
r metal1 0.865 7.0 1.095 8.25
r metal1 1.305 7.0 1.535 8.25
r metal1 0.1 7.0 2.695 7.3
r metal1 0.1 6.95 0.5 7.35
v1 0.3 7.15
r metal2 0.14 $ybottom 0.46 7.31

# hold side: switch drain and both ends of the hold dummy
r metal1 4.065 7.0 4.295 8.25
r metal1 4.505 7.0 4.735 8.25
r metal1 2.905 7.0 5.6 7.3
r metal1 5.2 6.95 5.6 7.35
v1 5.4 7.15
r metal2 5.24 6.99 5.56 7.95
v2 5.4 7.75
r metal3 5.2 7.55 5.6 8.55
v3 5.4 8.35

# hold capacitor 4.4 x 4.4, bottom plate on metal3 to the tie rail, top plate on metal4 up to the hold node
set cx [expr {$P / 2.0}]
set cy 2.5
# the bottom plate runs on up to the tie rail in its full width: Magic flags a narrower metal3 stub near the cap
r metal3 [expr {$cx - 2.34}] [expr {$cy - 2.34}] [expr {$cx + 2.34}] 5.805
r mimcap [expr {$cx - 2.2}] [expr {$cy - 2.2}] [expr {$cx + 2.2}] [expr {$cy + 2.2}]
r mimcc [expr {$cx - 2.0}] [expr {$cy - 2.0}] [expr {$cx + 2.0}] [expr {$cy + 2.0}]
r metal4 [expr {$cx - 2.005}] [expr {$cy - 2.005}] [expr {$cx + 2.005}] [expr {$cy + 2.005}]
r metal4 4.5 4.3 5.0 8.6
r metal4 4.5 8.1 5.65 8.6
v1 2.0 5.605
r metal2 1.84 5.445 3.06 5.765
v2 2.86 5.605

# vss shield on the right edge, so that every hold node and input sees the same neighbours whatever lies beyond
# (the next slice, the clock driver or the row's end); metal3 stays clear of the capacitors
r mcon [expr {$P - 0.29}] 5.52 [expr {$P - 0.12}] 13.18
r metal1 [expr {$P - 0.38}] 5.4 [expr {$P - 0.08}] 13.3
shield [expr {$P - 0.24}]

# gate contacts: the switch up to the track tree, both dummies up to the dummy tree
r metal1 2.6 12.16 3.0 12.8
v1 2.8 12.6
r metal2 2.64 12.44 2.96 [expr {$track_low + 0.25}]
v2 2.8 $track_low
foreach dx {1.2 4.4} {
    r metal1 [expr {$dx - 0.2}] 10.91 [expr {$dx + 0.2}] 11.5
    v1 $dx 11.28
    r metal2 [expr {$dx - 0.16}] 11.09 [expr {$dx + 0.16}] 12.15
    v2 $dx 11.9
}
# the dummies are joined on metal3 above the slice: a dummy wire over the diffusion strips would couple the
# dummy clock into the held node and the input beyond what the dummies' own overlap cancels
r metal3 0.95 11.65 4.65 12.15
r metal2 1.04 11.09 1.36 [expr {$dummy_low + 0.25}]
v2 1.2 $dummy_low
save sampler_slice

# top cell
load sampler
snap internal
set x2 [expr {2 * $pitch + $drv}]
set xs [list 0 $pitch $x2 [expr {$x2 + $pitch}]]
foreach x $xs {
    box values [i $x] 0 [i $x] 0
    getcell sampler_slice child 0 0 parent [i $x] 0
}

# clock trees: level 2 joins the switches of a pair, level 1 joins the pairs at the centre, so every gate sees
# the same length of wire from the driver. Each line runs on past its last tap to the ends of what it serves
# (both ends alike), so that every slice lies under the same clock metal.
proc tree {gates low high reach x0 x1} {
    set ends {}
    foreach {a b} $gates {
        set m [expr {($a + $b) / 2.0}]
        r metal3 [expr {$m - $reach}] [expr {$low - 0.2}] [expr {$m + $reach}] [expr {$low + 0.2}]
        r metal2 [expr {$m - 0.16}] [expr {$low - 0.25}] [expr {$m + 0.16}] [expr {$high + 0.25}]
        v2 $m $low
        v2 $m $high
        lappend ends $m
    }
    r metal3 $x0 [expr {$high - 0.2}] $x1 [expr {$high + 0.2}]
    return [expr {([lindex $ends 0] + [lindex $ends 1]) / 2.0}]
}
set gates {}
set dummies {}
foreach x $xs {
    lappend gates [expr {$x + 2.8}]
    lappend dummies [expr {$x + 1.2}]
}
set x3 [expr {$x2 + 2 * $pitch}]
set track_root [tree $gates $track_low $track_high [expr {1.5 * $pitch - 2.8}] -0.4 [expr {$x3 + 0.4}]]
set dummy_root [tree $dummies $dummy_low $dummy_high [expr {1.5 * $pitch - 1.2}] -0.4 [expr {$x3 + 0.4}]]

# clock driver between the pairs: NMOS inside the tie ring, PMOS in their own well below
set d0 [expr {2 * $pitch}]
set d1 $x2
ptap $d0 5.4 $d1 5.81
ptap $d0 12.89 $d1 13.3
r mcon [expr {$d0 + 0.12}] 5.52 [expr {$d1 - 0.12}] 5.69
r metal1 $d0 5.4 $d1 5.81
r mcon [expr {$d0 + 0.12}] 13.01 [expr {$d1 - 0.12}] 13.18
r metal1 [expr {$d0 - 0.4}] 12.89 $d1 13.3

set xa [expr {$track_root - 0.55}]
set xb [expr {$track_root + 0.55}]
set xm [expr {$track_root + 1.85}]
mos n $xa 9.5 5 -1
mos n $xb 9.5 5 -1
mos n $xm 9.5 2 -1
mos p $xa 2.5 3 1
mos p $xb 2.5 3 1
mos p $xm 2.5 4 1

r nwell [expr {$xa - 0.6}] -0.6 [expr {$xm + 0.6}] 5.05
r nsubdiff [expr {$xa - 0.4}] -0.4 [expr {$xm + 0.4}] 0.01
r li [expr {$xa - 0.4}] -0.4 [expr {$xm + 0.4}] 0.01
r nsc [expr {$xa - 0.28}] -0.28 [expr {$xm + 0.28}] -0.11
r mcon [expr {$xa - 0.28}] -0.28 [expr {$xm + 0.28}] -0.11
r metal1 [expr {$xa - 0.4}] -0.4 [expr {$xm + 0.4}] 0.01

# sources to the rails: NMOS up to the tie ring, PMOS down to the well tie
r metal1 [expr {$xa - 0.335}] 12.0 [expr {$xa - 0.105}] 12.95
r metal1 [expr {$xb + 0.105}] 12.0 [expr {$xb + 0.335}] 12.95
r metal1 [expr {$xm - 0.335}] 10.5 [expr {$xm - 0.105}] 12.95
r metal1 [expr {$xa - 0.335}] 0.0 [expr {$xa - 0.105}] 1.0
r metal1 [expr {$xb + 0.105}] 0.0 [expr {$xb + 0.335}] 1.0
r metal1 [expr {$xm - 0.335}] 0.0 [expr {$xm - 0.105}] 0.5

# track: both drain pairs to the stem under the tree's root, and on to the dummy inverter's gates
foreach y {2.5 9.5} {
    v1 [expr {$xa + 0.22}] $y
    v1 [expr {$xb - 0.22}] $y
    r metal2 [expr {$xa + 0.06}] [expr {$y - 0.19}] [expr {$xm + 0.16}] [expr {$y + 0.19}]
}
r metal2 [expr {$track_root - 0.16}] 2.31 [expr {$track_root + 0.16}] [expr {$track_high + 0.2}]
v2 $track_root $track_high
r metal1 [expr {$xm - 0.16}] 4.705 [expr {$xm + 0.145}] 4.935
r metal1 [expr {$xm - 0.16}] 8.11 [expr {$xm + 0.145}] 8.34
v1 $xm 4.85
v1 $xm 8.15
r metal2 [expr {$xm - 0.16}] 2.31 [expr {$xm + 0.16}] 5.04
r metal2 [expr {$xm - 0.16}] 7.96 [expr {$xm + 0.16}] 9.69

# dummy clock: drains up the driver's far side, then on metal3 above the tie ring to the root, so that no clock
# wire of the driver runs beside the second slice's hold node
set xq [expr {$xm + 0.5}]
foreach y {1.0 10.2} {
    r metal1 [expr {$xm + 0.105}] [expr {$y - 0.19}] [expr {$xq + 0.16}] [expr {$y + 0.19}]
    v1 $xq $y
}
r metal2 [expr {$xq - 0.16}] 0.81 [expr {$xq + 0.16}] 14.05
v2 $xq 13.8
r metal3 [expr {$dummy_root - 0.25}] 13.55 [expr {$xq + 0.25}] 14.05
v2 $dummy_root 13.8
r metal2 [expr {$dummy_root - 0.16}] 13.55 [expr {$dummy_root + 0.16}] [expr {$dummy_high + 0.25}]
v2 $dummy_root $dummy_high

# ref to both inverter gates, in from below
set xr [expr {$xa - 0.3}]
r metal1 [expr {$xr - 0.16}] 4.205 [expr {$xb + 0.145}] 4.435
r metal1 [expr {$xr - 0.16}] 6.61 [expr {$xb + 0.145}] 6.84
v1 $xr 4.5
v1 $xr 6.55
r metal2 [expr {$xr - 0.16}] $ybottom [expr {$xr + 0.16}] 6.74

# the same shield left of the first slice and left of the third
r metal1 -0.4 5.4 0 5.81
shield -0.24
shield [expr {$x2 - 0.24}]
r metal1 [expr {$x2 - 0.4}] 5.4 [expr {$x2 - 0.08}] 13.3

# ports in the schematic's order, then the probed inner nets
proc pin {name layer x1 y1 x2 y2 {index 0}} {
    r $layer $x1 $y1 $x2 $y2
    box values [i $x1] [i $y1] [i $x2] [i $y2]
    label $name c $layer
    if {$index > 0} { port make $index }
}
pin ref metal2 [expr {$xr - 0.16}] $ybottom [expr {$xr + 0.16}] [expr {$ybottom + 0.3}] 1
set index 2
foreach name {i_p i_n q_p q_n} x $xs {
    pin $name metal2 [expr {$x + 0.14}] $ybottom [expr {$x + 0.46}] [expr {$ybottom + 0.3}] $index
    incr index
}
foreach name {si_p si_n sq_p sq_n} x $xs {
    pin $name metal4 [expr {$x + 4.5}] 5.5 [expr {$x + 5.0}] 6.0 $index
    incr index
}
pin vdd metal1 [expr {$xm - 0.4}] -0.4 [expr {$xm + 0.4}] 0.01 10
pin vss metal1 0.2 5.4 1.0 5.81 11
pin track metal2 [expr {$track_root - 0.16}] 11.0 [expr {$track_root + 0.16}] 11.4
pin dummy metal2 [expr {$xq - 0.16}] 11.0 [expr {$xq + 0.16}] 11.4

save sampler
gds write sampler
quit -noprompt
