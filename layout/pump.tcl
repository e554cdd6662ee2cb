# Hydrel pump: analog core drawn in the top cell, pulser placed as a subcell
set here [file dirname [file normalize [info script]]]
if {![info exists pulser_script]} { set pulser_script [file join $here pump_pulser.tcl] }

drc off
snap internal
source $pulser_script
# a stale pump.mag in the working folder would be drawn over
file delete -force pump.mag
load pump
select top cell
box values 0 0 0 0

# painting in um on the 5 nm grid
proc q {v} { return [format %.3fum [expr {round($v*200)/200.0}]] }
proc r {layer x1 y1 x2 y2} { box [q $x1] [q $y1] [q $x2] [q $y2]; paint $layer }
proc sq {layer x y h} { r $layer [expr {$x-$h}] [expr {$y-$h}] [expr {$x+$h}] [expr {$y+$h}] }

proc via1 {x y} { sq metal1 $x $y 0.16; sq metal2 $x $y 0.16; sq via1 $x $y 0.13 }
proc via2 {x y} { sq metal2 $x $y 0.19; sq metal3 $x $y 0.17; sq via2 $x $y 0.14 }
proc via3 {x y} { sq metal3 $x $y 0.19; sq metal4 $x $y 0.19; sq via3 $x $y 0.16 }
proc stack12 {x y} { via1 $x $y; via2 $x $y }

# connectors: metal3 risers that the channel above the row joins to its tracks
set rowconns {}
proc conn {net x y} { global rowconns; lappend rowconns [list $net $x $y] }

# nets in order of first appearance
proc firsts {items} {
    set out {}
    foreach i $items { if {[lsearch -exact $out $i] < 0} { lappend out $i } }
    return $out
}

# one transistor: fingers left to right, gate bar above the diffusion, one metal2 bus
# per source/drain net below it, risers at 0.8 um pitch starting with the gate
set busPitch 0.6
proc busDepth {sds} {
    global busPitch
    return [expr {0.35 + $busPitch*([llength [firsts $sds]]-1) + 0.19}]
}
proc deviceWidth {l sds} {
    set nf [expr {[llength $sds]-1}]
    set dw [expr {$nf*($l+0.29)+0.29}]
    set cw [expr {0.17 + 0.8*[llength [firsts $sds]] + 0.19}]
    return [expr {max($dw, $cw)}]
}
proc mos {x0 yd kind w l gate sds} {
    global busPitch
    set nf [expr {[llength $sds]-1}]
    set p [expr {$l+0.29}]
    set dw [expr {$nf*$p+0.29}]
    set diff [dict get {n ndiff p pdiff nl ndiff pl pdiff} $kind]
    set gtype [dict get {n nmos p pmos nl nmoslvt pl pmoslvt} $kind]
    set dcont [dict get {n ndiffc p pdiffc nl ndiffc pl pdiffc} $kind]
    set nets [firsts $sds]
    set yt [expr {$yd+$w}]

    # diffusion and gates
    r $diff $x0 $yd [expr {$x0+$dw}] $yt
    for {set i 0} {$i < $nf} {incr i} {
        set gx [expr {$x0+0.29+$i*$p}]
        r $gtype $gx $yd [expr {$gx+$l}] $yt
        r poly $gx [expr {$yd-0.13}] [expr {$gx+$l}] $yd
        r poly $gx $yt [expr {$gx+$l}] [expr {$yt+0.17}]
    }

    # gate bar and its contact
    set xg [expr {$x0+0.17}]
    set yg [expr {$yt+0.335}]
    set lastGate [expr {$x0+0.29+($nf-1)*$p+$l}]
    r poly [expr {$xg-0.165}] [expr {$yt+0.17}] [expr {max($lastGate, $xg+0.165)}] [expr {$yt+0.5}]
    r locali [expr {$xg-0.165}] [expr {$yg-0.085}] [expr {$xg+0.165}] [expr {$yg+0.085}]
    sq metal1 $xg $yg 0.16
    sq polycont $xg $yg 0.085
    sq viali $xg $yg 0.085
    stack12 $xg $yg
    conn $gate $xg $yg

    # source and drain strips
    foreach net $nets { set span($net) {} }
    for {set i 0} {$i <= $nf} {incr i} {
        set net [lindex $sds $i]
        set k [lsearch -exact $nets $net]
        set cx [expr {$x0+$i*$p+0.145}]
        set yb [expr {$yd-0.35-$busPitch*$k}]
        r metal1 [expr {$cx-0.115}] [expr {$yb-0.16}] [expr {$cx+0.115}] $yt
        r locali [expr {$cx-0.085}] [expr {$yd-0.02}] [expr {$cx+0.085}] [expr {$yt+0.02}]
        r $dcont [expr {$cx-0.085}] [expr {$yd+0.06}] [expr {$cx+0.085}] [expr {$yt-0.06}]
        r viali [expr {$cx-0.085}] [expr {$yd+0.06}] [expr {$cx+0.085}] [expr {$yt-0.06}]
        via1 $cx $yb
        lappend span($net) $cx
    }

    # one bus per net, its riser at the next free pitch
    set k 0
    foreach net $nets {
        set yb [expr {$yd-0.35-$busPitch*$k}]
        set xc [expr {$xg+0.8*($k+1)}]
        set xs [concat $span($net) $xc]
        r metal2 [expr {[tcl::mathfunc::min {*}$xs]-0.19}] [expr {$yb-0.16}] [expr {[tcl::mathfunc::max {*}$xs]+0.19}] [expr {$yb+0.16}]
        via2 $xc $yb
        conn $net $xc $yb
        incr k
    }
    return [expr {$x0+[deviceWidth $l $sds]}]
}

# tap ring around an inner box, with its riser at the upper left corner
proc ring {x1 y1 x2 y2 kind net} {
    set tap [dict get {p psubdiff n nsubdiff} $kind]
    set tapc [dict get {p psubdiffcont n nsubdiffcont} $kind]
    if {$kind eq "n"} {
        r nwell [expr {$x1-0.61}] [expr {$y1-0.61}] [expr {$x2+0.61}] [expr {$y2+0.61}]
    }
    foreach {a b c d} [list \
            [expr {$x1-0.41}] [expr {$y1-0.41}] [expr {$x2+0.41}] $y1 \
            [expr {$x1-0.41}] $y2 [expr {$x2+0.41}] [expr {$y2+0.41}] \
            [expr {$x1-0.41}] $y1 $x1 $y2 \
            $x2 $y1 [expr {$x2+0.41}] $y2] {
        r $tap $a $b $c $d
    }
    # contact strips run 0.12 inside the tap
    set xa [expr {$x1-0.29}]; set xb [expr {$x1-0.12}]
    set xc [expr {$x2+0.12}]; set xd [expr {$x2+0.29}]
    set ya [expr {$y1-0.29}]; set yb [expr {$y1-0.12}]
    set yc [expr {$y2+0.12}]; set ye [expr {$y2+0.29}]
    foreach {a b c d} [list $xa $ya $xd $yb  $xa $yc $xd $ye  $xa $ya $xb $ye  $xc $ya $xd $ye] {
        r metal1 [expr {$a-0.06}] [expr {$b-0.06}] [expr {$c+0.06}] [expr {$d+0.06}]
        r locali [expr {$a-0.08}] [expr {$b-0.08}] [expr {$c+0.08}] [expr {$d+0.08}]
    }
    foreach {a b c d} [list $xa $ya $xd $yb  $xa $yc $xd $ye  $xa $ya $xb $ye  $xc $ya $xd $ye] {
        r $tapc $a $b $c $d
        r viali $a $b $c $d
    }
    set xr [expr {$x1-0.205}]
    set yr [expr {$y2+0.205}]
    stack12 $xr $yr
    conn $net $xr $yr
}

# MIM capacitor: bottom plate on metal3, top plate brought out on metal4 above it
proc mim {x0 y0 w l top bottom} {
    set x1 [expr {$x0+$w}]; set y1 [expr {$y0+$l}]
    r metal3 [expr {$x0-0.2}] [expr {$y0-0.2}] [expr {$x1+0.2}] [expr {$y1+0.2}]
    r mimcap $x0 $y0 $x1 $y1
    r metal4 [expr {$x0+0.195}] [expr {$y0+0.195}] [expr {$x1-0.195}] [expr {$y1-0.195}]
    r mimcapcontact [expr {$x0+0.2}] [expr {$y0+0.2}] [expr {$x1-0.2}] [expr {$y1-0.2}]
    set xt [expr {$x0+1.2}]
    # the top plate's via sits clear of the bottom plate (capm.2b, capm.11)
    r metal4 [expr {$xt-0.5}] [expr {$y1-1.0}] [expr {$xt+0.5}] [expr {$y1+2.6}]
    via3 $xt [expr {$y1+2.4}]
    conn $top $xt [expr {$y1+2.4}]
    r metal3 [expr {$x0-0.2}] $y1 [expr {$x0+0.34}] [expr {$y1+0.6}]
    conn $bottom [expr {$x0+0.17}] [expr {$y1+0.6}]
    return [expr {$x1+0.2}]
}

# high-resistance poly, drawn upright by the kit's procedure; the lower end jogs right
proc hires {xc yc l top bottom} {
    set name [string map {. p} res_${xc}_$yc]
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 $name w 0.35 l $l guard 0
    # the procedure puts the lower left corner at the box; centre it on xc yc
    select cell $name
    lassign [box values] x1 y1 x2 y2
    move to [q [expr {$xc-($x2-$x1)/400.0}]] [q [expr {$yc-($y2-$y1)/400.0}]]
    select clear
    set h [expr {$l/2+1.0}]
    sq metal1 $xc [expr {$yc+$h}] 0.16
    stack12 $xc [expr {$yc+$h}]
    conn $top $xc [expr {$yc+$h}]
    r metal1 [expr {$xc-0.125}] [expr {$yc-$h-0.16}] [expr {$xc+1.16}] [expr {$yc-$h+0.16}]
    stack12 [expr {$xc+1.0}] [expr {$yc-$h}]
    conn $bottom [expr {$xc+1.0}] [expr {$yc-$h}]
}

# a row of ringed groups; each group is {ringkind body devices}, a device {kind w l gate sds}
set coreLeft 0.0
proc mosrow {y0 groups} {
    global coreLeft
    set below 0
    foreach g $groups {
        foreach d [lindex $g 2] { set below [expr {max($below, [busDepth [lindex $d 4]])}] }
    }
    set yd [expr {$y0+0.91+$below}]
    set x $coreLeft
    set top $y0
    foreach g $groups {
        lassign $g rk body devices
        set xi [expr {$x+0.41}]
        set xd [expr {$xi+0.5}]
        set ytop $yd
        foreach d $devices {
            lassign $d kind w l gate sds
            set xd [expr {[mos $xd $yd $kind $w $l $gate $sds]+0.8}]
            set ytop [expr {max($ytop, $yd+$w+0.525)}]
        }
        set x2 [expr {$xd-0.3}]
        set y2 [expr {$ytop+0.5}]
        ring $xi [expr {$yd-$below-0.5}] $x2 $y2 $rk $body
        set x [expr {$x2+0.41+2.0}]
        set top [expr {max($top, $y2+0.41)}]
    }
    return $top
}

# channel above a row: one metal2 track per net, risers end on their track
set trackPitch 0.7
proc channel {y0 {alike {}} {order {}} {isolate {}}} {
    global rowconns trackPitch tracks
    set nets [firsts [concat $order [lmap c $rowconns {lindex $c 0}]]]
    set shared [lmap c $rowconns { if {[lindex $c 0] in $alike} { lindex $c 1 } else continue }]
    set k 0
    foreach net $nets {
        # an isolated net keeps an empty track on either side
        if {$net in $isolate && $k > 0} { incr k }
        set yt [expr {$y0+0.19+$trackPitch*$k}]
        if {$net in $isolate} { incr k }
        set xs {}
        foreach c $rowconns {
            lassign $c n x y
            if {$n ne $net} continue
            r metal3 [expr {$x-0.17}] [expr {$y-0.17}] [expr {$x+0.17}] [expr {$yt+0.17}]
            via2 $x $yt
            lappend xs $x
        }
        if {$net in $alike} { set xs $shared }
        set xmin [tcl::mathfunc::min {*}$xs]
        set xmax [tcl::mathfunc::max {*}$xs]
        r metal2 [expr {$xmin-0.19}] [expr {$yt-0.19}] [expr {$xmax+0.19}] [expr {$yt+0.19}]
        lappend tracks($net) [list $yt $xmin $xmax]
        incr k
    }
    set rowconns {}
    return [expr {$y0+$trackPitch*$k+0.2}]
}

# trunks: nets on more than one channel meet on metal3 left of the rows
proc trunks {x0 nets {reach {}} {isolate {}}} {
    global tracks
    set x $x0
    set last ""
    foreach net $nets {
        if {($net in $isolate || $last in $isolate) && $last ne ""} { set x [expr {$x-0.8}] }
        set last $net
        set ys {}
        foreach t $tracks($net) {
            lassign $t yt xmin xmax
            r metal2 [expr {$x-0.19}] [expr {$yt-0.19}] [expr {$xmin+0.19}] [expr {$yt+0.19}]
            via2 $x $yt
            lappend ys $yt
        }
        if {[dict exists $reach $net]} { lappend ys [dict get $reach $net] }
        r metal3 [expr {$x-0.17}] [expr {[tcl::mathfunc::min {*}$ys]-0.17}] [expr {$x+0.17}] [expr {[tcl::mathfunc::max {*}$ys]+0.17}]
        set trunkX($net) $x
        set x [expr {$x-0.8}]
    }
    return [array get trunkX]
}

proc mark {net x y layer {isPort 0}} {
    box [q [expr {$x-0.1}]] [q [expr {$y-0.1}]] [q [expr {$x+0.1}]] [q [expr {$y+0.1}]]
    label $net c $layer
    if {$isPort} { port make }
}

# interleaved unit devices, e.g. pattern ADDA
proc units {pattern a d} {
    lmap c [split $pattern ""] { expr {$c eq "A" ? $a : $d} }
}

# pulser at the bottom, turned so that its pin edge faces the core
lassign $pulser_size pulserW pulserH
lassign [lindex [array get pulser_pin] 1] px py
set gaps [list [expr {abs($pulserH-$py)}] [expr {abs($py)}] [expr {abs($pulserW-$px)}] [expr {abs($px)}]]
set edge [lsearch -exact $gaps [tcl::mathfunc::min {*}$gaps]]
set turn [lindex {0 v 270 90} $edge]
box 0 0 0 0
getcell pump_pulser $turn child 0 0 parent 0 0
identify pulser
set shift [lindex {{0 0} {0 1} {1 0} {0 2}} $edge]
set dx [expr {[lindex $shift 0] ? $pulserH : 0}]
set dy [expr {[lindex $shift 1] == 1 ? $pulserH : ([lindex $shift 1] == 2 ? $pulserW : 0)}]
select cell pulser
if {$dx > 0} { move right [q $dx] }
if {$dy > 0} { move up [q $dy] }
select clear
set pulserPins {}
foreach name [array names pulser_pin] {
    lassign $pulser_pin($name) px py
    switch $edge {
        0 { set at [list $px $py] }
        1 { set at [list $px [expr {$pulserH-$py}]] }
        2 { set at [list [expr {$pulserH-$py}] $px] }
        3 { set at [list $py [expr {$pulserW-$px}]] }
    }
    lappend pulserPins [concat $name $at $pulser_layer($name)]
}
if {$edge >= 2} { lassign [list $pulserH $pulserW] pulserW pulserH }
set pulseNets {pulse_n pulse_b pulse_b2}

# mirror the pulser when its pulse pins lie in its right half, so that the pulse lines to the trunks stay short
set pulseX [lmap p $pulserPins { if {[lindex $p 0] in $pulseNets} { lindex $p 1 } else continue }]
if {[tcl::mathop::+ {*}$pulseX] / [llength $pulseX] > $pulserW / 2} {
    select cell pulser
    lassign [box values] bx1 by1 bx2 by2
    sideways
    select clear
    set pulserPins [lmap p $pulserPins {
        lreplace $p 1 1 [expr {($bx1+$bx2)/200.0 - [lindex $p 1]}]
    }]
}
foreach p $pulserPins {
    lassign $p name px py layer
    if {$name in [concat $pulseNets vdd vss]} {
        if {$layer eq "metal2"} { via2 $px $py } else { sq metal3 $px $py 0.17 }
        conn $name $px $py
    } else {
        sq $layer $px $py 0.15
        mark $name $px $py $layer 1
    }
}

# substrate ties along the pulser's pin edge, under the risers; their riser to vss first, the strip at the end
set guardY [expr {$pulserH+0.7}]
stack12 -0.6 $guardY
conn vss -0.6 $guardY
set y [channel [expr {$guardY+0.8}]]

# Nets whose tracks and trunks keep an empty slot on either side: the switched nodes pa and xa, the pulse
# lines, the gates pg and nb, and the pair's diode, filter and common-source nodes. Coupling between them
# moves the net current at zero input in the core more than their capacitance does.
set quiet {pa xa pulse_n pulse_b pulse_b2 pg nb fa fd faf fdf cs}

# steering switches: the vctrl side and the dump side mirror each other about pa and xa
set y [mosrow [expr {$y+1.0}] {
    {n vdd {
        {p 2 0.15 pulse_b2 {vctrl pa}}
        {p 2 0.15 pulse_b {vctrl pa}}
        {p 2 0.15 pulse_n {pa dump}}
        {p 2 0.15 pulse_n {pa dump}}
        {p 2 0.15 vss {dump pd dump}}}}
    {p vss {
        {n 2 0.15 pulse_n {vctrl xa vctrl}}
        {n 2 0.15 pulse_b {dump xa dump}}
        {n 2 0.15 vdd {dump xd dump}}}}
}]
set y [channel [expr {$y+0.8}] {} {} $quiet]

# PMOS mirrors, pa, pd and pg interleaved about a common centre and placed first to keep pa short
set unitA {p 2.125 0.5 pg {vdd pa vdd pa vdd}}
set unitD {p 2.125 0.5 pg {vdd pd vdd pd vdd}}
set unitG {p 2.125 0.5 pg {vdd pg vdd pg vdd}}
set y [mosrow [expr {$y+1.0}] [list [list n vdd [concat \
    [units ADAD $unitA $unitD] [list $unitG] [units DADA $unitA $unitD] {
        {p 2.125 0.5 ib {vdd ib vdd ib vdd}}
        {p 2.125 0.5 ib {vdd nb}}
        {p 2.125 0.5 ib {vdd cs vdd cs vdd}}
        {p 2.125 0.5 ib {vdd ps vdd ps vdd}}
        {p 2.125 0.5 ibd {vdd ibd vdd ibd vdd}}
        {p 2.125 0.5 ibd {vdd db}}
    }]]]]
set y [channel [expr {$y+0.8}] {} {} $quiet]

# NMOS mirrors and cascodes, the cascodes first to keep xa and xd short
set y [mosrow [expr {$y+1.0}] [list [list p vss [concat {
        {n 4.57 0.15 nb {xa ya xa}}
        {n 4.57 0.15 nb {xd yd xd}}
        {n 0.42 2 nb {vss nb}}
        {n 5 1 db {vss db}}
        {n 5 1 db {vss dt vss dt vss dt vss dt vss}}
        {n 2 0.5 fa {vss fa}}
    } [units ADDAADDA {n 2 0.5 fa {vss ya vss}} {n 2 0.5 fd {vss yd vss}}] {
        {n 2 0.5 fd {vss fd}}
        {n 2.25 0.5 faf {vss yr}}
        {n 2.25 0.5 fdf {vss yr}}
        {n 2.57 0.15 nb {pg yr}}
    }]]]]
set y [channel [expr {$y+0.8}] {} {} $quiet]

# dump buffer
set y [mosrow [expr {$y+1.0}] [list \
    [list p vss [concat [units ADDAADDA {nl 4 0.5 vctrl {dt d1 dt}} {nl 4 0.5 dump {dt do dt}}] {
        {nl 4 0.5 f3 {vss f3}}
        {nl 4 0.5 f3 {vss do}}
        {nl 4 0.5 f4 {vss f4}}
        {nl 4 0.5 f4 {vss d1}}
        {n 4 1 n5 {vss n5}}
        {n 4 1 n5 {vss pg}}}]] \
    {n vdd {
        {pl 4 0.5 do {vdd do vdd do vdd}}
        {pl 4 0.5 do {vdd pg vdd pg vdd}}
        {pl 4 0.5 d1 {vdd d1 vdd d1 vdd}}
        {pl 4 0.5 d1 {vdd n5 vdd n5 vdd}}}} \
    {n ps {
        {pl 4 0.35 vctrl {ps f3 ps f3 ps}}
        {pl 4 0.35 dump {ps f4 ps f4 ps}}}}]]
set y [channel [expr {$y+0.8}] {} {} $quiet]

# transconductor pair in its own well on cs, common centroid
set y [mosrow [expr {$y+1.0}] [list [list n cs [units ADDA {p 4 0.15 si_p {cs fa cs}} {p 4 0.15 si_n {cs fd cs}}]]]]
# held samples on tracks with like neighbours: fa si_p cs si_n fd
set y [channel [expr {$y+0.8}] {si_p si_n} {fa si_p cs si_n fd}]

# filter capacitors and resistors, bias decoupling
set y0 [expr {$y+2.0}]
set x [mim [expr {$coreLeft+1.0}] [expr {$y0+0.2}] 22 22 faf vss]
set x [mim [expr {$x+2.0}] [expr {$y0+0.2}] 22 22 fdf vss]
set rx [expr {$x+2.0+0.41+0.5+0.2}]
set ry [expr {$y0+0.41+1.0+27.1}]
hires $rx $ry 50 faf fa
hires [expr {$rx+2.4}] $ry 50 fdf fd
set ringTop [expr {$ry+27.1+1.0}]
ring [expr {$x+2.41}] [expr {$y0+0.41}] [expr {$rx+2.4+1.8}] $ringTop p vss
set x [expr {$rx+2.4+1.8+0.41+2.0}]
set x [mim [expr {$x+0.2}] [expr {$y0+0.2}] 10 10 ib vdd]
set x [mim [expr {$x+2.0}] [expr {$y0+0.2}] 10 10 nb vss]
set y [channel [expr {$ringTop+0.41+0.8}]]

# dump capacitor
set y0 [expr {$y+2.0}]
mim [expr {$coreLeft+1.0}] [expr {$y0+0.2}] 88 88 dump vss
set y [channel [expr {$y0+88.4+1.6}]]

# substrate ties along the pulser, as wide as the cell
select top cell
set coreRight [expr {[lindex [box values] 2]/200.0}]
r psubdiff -0.8 [expr {$guardY-0.205}] $coreRight [expr {$guardY+0.205}]
r metal1 -0.8 [expr {$guardY-0.145}] $coreRight [expr {$guardY+0.145}]
r locali -0.8 [expr {$guardY-0.085}] $coreRight [expr {$guardY+0.085}]
r psubdiffcont -0.72 [expr {$guardY-0.085}] [expr {$coreRight-0.08}] [expr {$guardY+0.085}]
r viali -0.72 [expr {$guardY-0.085}] [expr {$coreRight-0.08}] [expr {$guardY+0.085}]

# trunks left of the rows: the switched nodes nearest, pulse lines outermost; vctrl runs beside dump to the
# same height. Wiring on pa and xa is charge that the switches share with vctrl, so those two stay short.
set order {pa xa vss vdd dump vctrl pd xd pg nb ib fa fd faf fdf cs ps db dt}
set multi {}
foreach net [concat $order [lsort [array names tracks]]] {
    if {$net in $multi || $net in $pulseNets} continue
    if {[llength $tracks($net)] > 1 || $net eq "vctrl"} { lappend multi $net }
}
set reach [dict create vctrl [lindex [lindex $tracks(dump) end] 0]]
trunks [expr {$coreLeft-1.5}] [concat $multi $pulseNets] $reach $quiet

# labels on the first track of each net
foreach net {si_p si_n vctrl ib ibd vdd vss} {
    lassign [lindex $tracks($net) 0] yt xmin
    mark $net $xmin $yt metal2 1
}
foreach net {pulse_n pulse_b pulse_b2 dump xa xd cs pg pa pd nb} {
    lassign [lindex $tracks($net) 0] yt xmin
    mark $net $xmin $yt metal2
}

select top cell
save pump
gds write pump
quit -noprompt
