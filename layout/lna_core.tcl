# lna_core layout: the output pair face to face across rfout, M1 and the couplers around it

# Net on each coupler's bottom plate (Metal5, the plate that sees the substrate). LVS
# takes a MIM's top plate first, so the coupler's terminal order in the schematic has to
# follow this switch.
set bottom(CC2N) g2n
set bottom(CC2P) g2p
set bottom(CC3) g3

# Sizes come from the netlists of the schematics through layout/sizes.py, which writes
# the table that is sourced here (make layout). A retune is drawn by changing the
# schematics alone.
source build/layout/sizes.tcl

# DC current in mA at the worst of the five corners, for the straps and cuts. Each M2N
# half takes half of M2N's current, and R_L carries I(M2N) + I(M3) - I(M2P).
array set amps {
    M1   1.07
    M2NA 3.955
    M2NB 3.955
    M3   1.53
    M2P  7.55
    RL   2.87
}
foreach name [array names amps] {
    if {[lsearch -exact $sizes $name] < 0} {
        error "$name: a current is given for a device that the sizes do not hold"
    }
}
foreach {name type width length count} $sizes {
    set kind($name) $type
    set w($name) $width
    set l($name) $length
    set n($name) $count
    if {![info exists amps($name)]} {
        if {$type in {nmos pmos}} { error "$name: no DC current given" }
        set amps($name) 0
    }
    set ifinger($name) [expr {double($amps($name)) / $count}]
}

# Straps and cuts are sized for 20 percent more than the DC current against the average
# DC limits of $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef, in mA
# per um of width for a metal (metal6 is TopMetal1) and in mA per cut for a via (via5
# is TopVia1).
array set limit {
    metal1 1.0 metal2 2.0 metal3 2.0 metal4 2.0 metal5 2.0 metal6 15.0
    via1 0.4 via2 0.4 via3 0.4 via4 0.4 via5 1.4
}
set margin 1.2

load lna_core -silent
snap internal

# metal width in um for a DC current in mA, and the cuts it needs
proc span {layer current} {
    global limit margin
    return [expr {$current * $margin / $limit($layer)}]
}
proc cuts {layer current} {
    global limit margin
    return [expr {int(ceil($current * $margin / $limit($layer)))}]
}
# stop where a strap is narrower than its current needs
proc carries {what layer width current} {
    if {$width < [span $layer $current] - 1e-6} {
        error "$what: [format %.2f $width] um of $layer is too narrow for $current mA"
    }
}
# cuts Magic makes along a via1 to via4 of this length
proc fit {length} { return [expr {int(floor(($length + 0.21) / 0.41 + 1e-6))}] }

proc grid {value} { return [expr {round($value / 0.005) * 0.005}] }

proc rect {layer x1 y1 x2 y2} {
    box [grid [expr {min($x1, $x2)}]]um [grid [expr {min($y1, $y2)}]]um \
        [grid [expr {max($x1, $x2)}]]um [grid [expr {max($y1, $y2)}]]um
    paint $layer
}

# metals $low to $high over one area, joined by vias inset from its edge
proc stack {low high x1 y1 x2 y2} {
    for {set level $low} {$level <= $high} {incr level} {
        rect metal$level $x1 $y1 $x2 $y2
    }
    for {set level $low} {$level < $high} {incr level} {
        rect via$level [expr {min($x1, $x2) + 0.05}] [expr {min($y1, $y2) + 0.05}] \
            [expr {max($x1, $x2) - 0.05}] [expr {max($y1, $y2) - 0.05}]
    }
}

# metal3 up to TopMetal1 over one area
proc riser {x1 y1 x2 y2} {
    stack 3 5 $x1 $y1 $x2 $y2
    rect via5 [expr {min($x1, $x2) + 0.1}] [expr {min($y1, $y2) + 0.1}] \
        [expr {max($x1, $x2) - 0.1}] [expr {max($y1, $y2) - 0.1}]
    rect metal6 [expr {min($x1, $x2) - 0.45}] [expr {min($y1, $y2) - 0.45}] \
        [expr {max($x1, $x2) + 0.45}] [expr {max($y1, $y2) + 0.45}]
}

proc pin {name layer x y} {
    box [grid $x]um [grid $y]um [grid $x]um [grid $y]um
    label $name c $layer
    port make
}

# substrate tie or n-well tap along a column, diffusion psd or nsd under contacts psc or nsc
proc tie {x y1 y2 {diffusion psd} {contact psc}} {
    rect $diffusion [expr {$x - 0.22}] [expr {$y1 - 0.07}] [expr {$x + 0.22}] [expr {$y2 + 0.07}]
    rect $contact [expr {$x - 0.15}] $y1 [expr {$x + 0.15}] $y2
    rect metal1 [expr {$x - 0.15}] [expr {$y1 - 0.05}] [expr {$x + 0.15}] [expr {$y2 + 0.05}]
}

# MOS finger array centred on (x, y), gate strap above or below, dummy poly at both ends
set pitch 0.51
proc mos {name x y {strap 1}} {
    global w l n kind pitch half finger up
    set up($name) $strap
    set finger($name) [expr {double($w($name)) / $n($name)}]
    set half($name) [expr {$n($name) / 2.0 * $pitch + 0.15}]
    set f $finger($name)
    # the cell's corner is its n-well's for a PMOS, 0.31 um out from the diffusion
    set side [expr {$kind($name) eq "pmos" ? 0.31 : 0.0}]
    set below [expr {$kind($name) eq "pmos" ? 0.31 : 0.18}]
    if {$strap < 0} { set below [expr {$below + 0.19}] }
    box [grid [expr {$x - $half($name) - $side}]]um [grid [expr {$y - $f / 2 - $below}]]um \
        [grid [expr {$x - $half($name) - $side}]]um [grid [expr {$y - $f / 2 - $below}]]um
    magic::gencell sg13g2::sg13_lv_$kind($name) $name w $f l $l($name) nf $n($name) m 1 \
        guard 0 topc [expr {$strap > 0}] botc [expr {$strap < 0}] gate_ring 0 conn_gates 1 full_metal 1 viagate 100 viasrc 0 viadrn 0
    foreach side {-1 1} {
        set edge [expr {$x + $side * ($half($name) + 0.2)}]
        rect poly $edge [expr {$y - $f / 2 - 0.18}] [expr {$edge + $side * 0.13}] [expr {$y + $f / 2 + 0.18}]
    }
    rect metal2 [expr {$x - $n($name) / 2.0 * $pitch}] [expr {$y + $strap * ($f / 2 + 0.075)}] \
        [expr {$x + $n($name) / 2.0 * $pitch}] [expr {$y + $strap * ($f / 2 + 0.9)}]
}

# Source and drain columns up to metal3 bands over the fingers, one band each way.
# A band is {inner outer} in um from the finger centre. On the gate strap's side the
# column's metal2 has to stop 0.21 um short of the strap. On the other side a band
# can run past the diffusion.
#
# The diffusion contacts of a column can be cut back to a span {from to}, in um
# from the finger centre towards the column's own band, given for the upper and the
# lower band (the whole finger by default). The metal1 of neighbouring columns then
# no longer runs side by side down the finger. A cut column brings part of its
# current along the salicided diffusion (at most about 1 ohm a device), so we cut
# hard only on the drains. The sources lose only the contacts beside the drain band.
proc bands {name x y ends upper lower uband lband} {
    global n pitch finger kind ifinger
    set f $finger($name)
    set end [expr {$f / 2 - 0.15}]
    set diffusion [expr {$kind($name) eq "pmos" ? "pdiff" : "ndiff"}]

    # a column shared by two fingers carries both their currents
    set current [expr {2 * $ifinger($name)}]
    set upper [reach $upper $end $uband $current]
    set lower [reach $lower $end $lband $current]
    select cell $name
    edit
    for {set column 0} {$column <= $n($name)} {incr column} {
        set cx [expr {$x + ($column - $n($name) / 2.0) * $pitch}]
        set side [expr {($column % 2 == 0) == ($ends eq "upper") ? 1 : -1}]
        lassign [expr {$side > 0 ? $upper : $lower}] from to
        if {$from > -$end} {
            box [grid [expr {$cx - 0.1}]]um [grid [expr {$y - $side * $f / 2}]]um \
                [grid [expr {$cx + 0.1}]]um [grid [expr {$y + $side * $from}]]um
            erase ${diffusion}c
            paint $diffusion
            box [grid [expr {$cx - 0.15}]]um [grid [expr {$y - $side * $f / 2}]]um \
                [grid [expr {$cx + 0.15}]]um [grid [expr {$y + $side * ($from - 0.05)}]]um
            erase metal1
            rect metal1 [expr {$cx - 0.13}] [expr {$y + $side * ($from - 0.05)}] [expr {$cx + 0.13}] [expr {$y + $side * $from}]
        }
        if {$to < $end} {
            box [grid [expr {$cx - 0.1}]]um [grid [expr {$y + $side * $to}]]um \
                [grid [expr {$cx + 0.1}]]um [grid [expr {$y + $side * $f / 2}]]um
            erase ${diffusion}c
            paint $diffusion
            box [grid [expr {$cx - 0.15}]]um [grid [expr {$y + $side * ($to + 0.05)}]]um \
                [grid [expr {$cx + 0.15}]]um [grid [expr {$y + $side * $f / 2}]]um
            erase metal1
            rect metal1 [expr {$cx - 0.13}] [expr {$y + $side * $to}] [expr {$cx + 0.13}] [expr {$y + $side * ($to + 0.05)}]
        }
    }
    select top cell
    edit

    for {set column 0} {$column <= $n($name)} {incr column} {
        set cx [expr {$x + ($column - $n($name) / 2.0) * $pitch}]
        set side [expr {($column % 2 == 0) == ($ends eq "upper") ? 1 : -1}]
        lassign [expr {$side > 0 ? $upper : $lower}] from to
        lassign [expr {$side > 0 ? $uband : $lband}] inner outer
        set from [expr {max(0.165, $from)}]
        set to [expr {min($end, $to)}]
        rect metal2 [expr {$cx - 0.1}] [expr {$y + $side * min($from - 0.045, $outer - 0.75)}] [expr {$cx + 0.1}] [expr {$y + $side * $outer}]
        rect via1 [expr {$cx - 0.1}] [expr {$y + $side * $from}] [expr {$cx + 0.1}] [expr {$y + $side * min($to, $outer - 0.045)}]
        rect via2 [expr {$cx - 0.1}] [expr {$y + $side * ($inner + 0.045)}] [expr {$cx + 0.1}] [expr {$y + $side * ($outer - 0.045)}]
    }

    foreach range [list $upper $lower] band [list $uband $lband] {
        lassign $range from to
        lassign $band inner outer
        set via1 [fit [expr {min($to, $end, $outer - 0.045) - max(0.165, $from)}]]
        set via2 [fit [expr {$outer - $inner - 0.09}]]
        if {$via1 < [cuts via1 $current] || $via2 < [cuts via2 $current]} {
            error "$name: $via1 via1 and $via2 via2 a column are too few for $current mA"
        }
    }
}

# Source band {inner outer} on the gate strap's side, as far out as the strap lets its
# metal2 columns run and two via2 cuts deep
proc sourceband {name} {
    global finger
    set outer [expr {$finger($name) / 2 - 0.135}]
    return [list [expr {min(0.4, $outer - 0.705)}] $outer]
}

# A cut-back span {from to} reaches further in on a short finger, so that the column
# keeps the via1 cuts its current needs and its metal1 keeps 0.6 um of length (M1.d)
proc reach {range end band current} {
    lassign $range from to
    lassign $band inner outer
    set top [expr {min($to, $end, $outer - 0.045)}]
    set need [expr {0.41 * [cuts via1 $current] - 0.21}]
    if {[fit [expr {$top - max(0.165, $from)}]] < [cuts via1 $current]} {
        set from [expr {$top - $need - 0.01}]
    }
    set metal [expr {$to < $end ? $to + 0.05 : $end + 0.15}]
    return [list [expr {min($from, $metal - 0.55)}] $to]
}

# the TopVia1 cut that taps places in a band {low high}
proc topcut {low high} {
    set middle [expr {($low + max($high, $low + 0.62)) / 2}]
    return [list [expr {$middle - 0.21}] [expr {$middle + 0.21}]]
}

# Via stacks from a metal3 band {low high} up to TopMetal1, spread over each stretch
# {x1 x2}. The band collects density mA per um, and the stacks are close enough that
# each passes no more than one TopVia1 cut takes.
proc taps {low high density stretches} {
    global limit margin
    set share [expr {$limit(via5) / $margin}]
    set reach [expr {$share / $density}]
    set length [expr {max(0.62, 0.41 * ([cuts via3 $share] - 1) + 0.3)}]
    set top [expr {max($high, $low + 0.62)}]
    foreach {x1 x2} $stretches {
        set count [expr {int(ceil(($x2 - $x1 - $length) / $reach)) + 1}]
        set step [expr {($x2 - $x1 - $length) / max(1, $count - 1)}]
        for {set tap 0} {$tap < $count} {incr tap} {
            set a [expr {$x1 + $tap * $step}]
            set b [expr {$a + $length}]
            stack 3 5 $a $low $b $high
            rect metal5 $a $low $b $top
            set middle [expr {($a + $b) / 2}]
            rect via5 [expr {$middle - 0.31}] $low [expr {$middle + 0.31}] $top
        }
    }
}

# rppd or rsil strip with its lower head centred on (x, y), giving the upper head's centre
proc res {name x y} {
    global w l kind
    box [grid $x]um [grid [expr {$y - 0.19}]]um [grid $x]um [grid [expr {$y - 0.19}]]um
    magic::gencell sg13g2::$kind($name) $name w $w($name) l $l($name) bar 0 guard 0
    return [expr {$y + $l($name) + 0.48}]
}
# via2 onto a resistor head, with metal3 over it
proc head {name x y} {
    global w
    rect via2 [expr {$x + 0.12}] [expr {$y - 0.14}] [expr {$x + $w($name) - 0.12}] [expr {$y + 0.14}]
    rect metal3 [expr {$x + 0.07}] [expr {$y - 0.2}] [expr {$x + $w($name) - 0.07}] [expr {$y + 0.2}]
}
# metal2 pad on a resistor head, for a pin
proc pad {name x y} {
    global w
    rect metal2 [expr {$x + 0.07}] [expr {$y - 0.6}] [expr {$x + $w($name) - 0.07}] [expr {$y + 0.185}]
}

# MIM cap with the lower left corner of its Metal5 at (x, y)
proc cap {name x y} {
    global w l
    box [grid $x]um [grid $y]um [grid $x]um [grid $y]um
    magic::gencell sg13g2::cap_cmim $name w $w($name) l $l($name) wmax 75 lmax 75
}
# edge {side position} of a cap's Metal5: side n, s, e or w
proc edge {name x y side} {
    global w
    set size [expr {$w($name) + 1.2}]
    switch $side {
        n { return [list n [expr {$y + $size}]] }
        s { return [list s $y] }
        e { return [list e [expr {$x + $size}]] }
        w { return [list w $x] }
    }
}
# a rect in the frame of a cap's edge: u along the edge, v out from the Metal5 edge
proc outward {layer edge u1 v1 u2 v2} {
    lassign $edge side e
    switch $side {
        n { rect $layer $u1 [expr {$e + $v1}] $u2 [expr {$e + $v2}] }
        s { rect $layer $u1 [expr {$e - $v1}] $u2 [expr {$e - $v2}] }
        e { rect $layer [expr {$e + $v1}] $u1 [expr {$e + $v2}] $u2 }
        w { rect $layer [expr {$e - $v1}] $u1 [expr {$e - $v2}] $u2 }
    }
}
# Tab of one plate at u on an edge, ending in a Metal5 pad and a metal4 drop 2.2 to
# 3.4 um out. The top plate comes out on TopMetal1 and goes down through TopVia1. A plate
# whose net goes on in Metal5 takes no drop, and its pad ends padreach um out.
set padreach 2.4
proc tab {plate edge u {drop 1}} {
    global padreach
    set reach [expr {$drop ? 3.4 : $padreach}]
    if {$plate eq "top"} {
        outward metal6 $edge [expr {$u - 1.2}] -2.0 [expr {$u + 1.2}] $reach
        outward metal5 $edge [expr {$u - 0.8}] 1.0 [expr {$u + 0.8}] $reach
        outward via5 $edge [expr {$u - 0.5}] 1.2 [expr {$u + 0.5}] 2.0
    } else {
        outward metal5 $edge [expr {$u - 0.8}] -0.5 [expr {$u + 0.8}] $reach
    }
    if {$drop} {
        outward metal4 $edge [expr {$u - 0.6}] 2.2 [expr {$u + 0.6}] 3.4
        outward via4 $edge [expr {$u - 0.5}] 2.4 [expr {$u + 0.5}] 3.2
    }
}
# a coupler and its two tabs {net side u drop}, the bottom plate on the net that bottom()
# names
proc coupler {name x y first second} {
    global bottom
    cap $name $x $y
    foreach tabbed [list $first $second] {
        lassign $tabbed net side u drop
        if {$drop eq ""} { set drop 1 }
        tab [expr {$net eq $bottom($name) ? "bottom" : "top"}] [edge $name $x $y $side] $u $drop
    }
}

# Centres of a finger array's drain columns, which are its odd columns in both rows
proc drains {name x} {
    global n pitch
    set centres {}
    for {set column 1} {$column <= $n($name)} {incr column 2} {
        lappend centres [expr {$x + ($column - $n($name) / 2.0) * $pitch}]
    }
    return $centres
}

# share of a finger array's current that enters left of x
proc share {name x} {
    global n pitch centre
    set left 0
    for {set f 0} {$f < $n($name)} {incr f} {
        if {$centre($name) + ($f - $n($name) / 2.0 + 0.5) * $pitch < $x} { incr left }
    }
    return [expr {double($left) / $n($name)}]
}

# Bound in mA on the current along the sheet anywhere from a to b. Each array's current
# is spread evenly along it, the NMOS row sinks I_N and M2P sources I_N - I_RL, so the
# sheet carries I_N (row - pmos) + I_RL pmos, with row and pmos the shares that enter
# to the left. I_N and I_RL go up to their worst-corner currents. Where M2P's share
# leads all the way, the two terms have opposite signs and the larger one bounds it.
proc along {a b} {
    global amps
    set nmos [expr {$amps(M2NA) + $amps(M2NB) + $amps(M3)}]
    foreach end {a b} x [list $a $b] {
        set row($end) [expr {($amps(M2NA) * [share M2NA $x] + $amps(M2NB) * [share M2NB $x] + $amps(M3) * [share M3 $x]) / $nmos}]
        set pmos($end) [share M2P $x]
    }
    if {$pmos(a) >= $row(b)} {
        return [expr {max($amps(RL) * $pmos(b), $nmos * ($pmos(b) - $row(a)))}]
    }
    return [expr {$amps(RL) * $pmos(b) + $nmos * max($row(b) - $pmos(a), $pmos(b) - $row(a))}]
}

# Between the drain columns the sheet is notched back from both rows, leaving teeth
# 0.3 um wide over the columns and a spine between the drain bands as tall as the
# current along it needs. The notches take metal3 off the source side of the fingers
# and away from the source bands, which is most of what the sheet couples to vss and vdd.
proc comb {} {
    global sheet drainband rowend rlleft x2 xp
    set full [expr {[lindex $sheet 1] - [lindex $sheet 0]}]
    set deepest [expr {[lindex $drainband 1] - [lindex $drainband 0] - 0.05}]
    set stop [expr {min($rowend, $rlleft) - 1.0}]
    foreach row [list [list M2NA -$x2 M3 0 M2NB $x2] [list M2P $xp]] side {1 -1} {
        set teeth {}
        foreach {name x} $row { set teeth [concat $teeth [drains $name $x]] }
        set edges [list -$rowend]
        foreach middle [lsort -real $teeth] { lappend edges [expr {$middle - 0.15}] [expr {$middle + 0.15}] }
        lappend edges $stop
        foreach {a b} $edges {
            if {$b > $stop || $b - $a < 0.3} { continue }
            set spine [expr {max($full - 2 * $deepest, [span metal3 [along $a $b]])}]
            set depth [expr {min($deepest, ($full - $spine) / 2)}]
            if {$depth < 0.2} { continue }
            set edge [lindex $sheet [expr {$side > 0 ? 0 : 1}]]
            box [grid $a]um [grid [expr {min($edge, $edge + $side * $depth)}]]um \
                [grid $b]um [grid [expr {max($edge, $edge + $side * $depth)}]]um
            erase metal3
        }
    }
}

# placement. M2N, M3 and M2N again in the NMOS row at y = 0, so that their ratio has a
# common centroid, and M2P above them with the drains of both rows facing. M2P starts
# at the NMOS row's left end, so that R_L stands right of it with its lower head in the
# rfout sheet.
set rowgap 1.0
set h2n [expr {$n(M2NA) / 2.0 * $pitch + 0.15}]
set h3 [expr {$n(M3) / 2.0 * $pitch + 0.15}]
set hp [expr {$n(M2P) / 2.0 * $pitch + 0.15}]
set h1 [expr {$n(M1) / 2.0 * $pitch + 0.15}]
set x2 [expr {$h3 + $rowgap + $h2n}]
set rowend [expr {$x2 + $h2n}]
set xp [expr {$hp - $rowend}]
set wellx [expr {$hp + 0.75}]
set fn [expr {max(double($w(M2NA)) / $n(M2NA), double($w(M3)) / $n(M3))}]
set fp [expr {double($w(M2P)) / $n(M2P)}]
# M2P's n-well clears the N+ of the NMOS row by the 0.31 um of NW.d, and the rfout
# sheet between the rows is wide enough for R_L's current
set yp [grid [expr {max($fn / 2 + $fp / 2 + 0.8, 1.5 + [span metal3 $amps(RL)])}]]
set rlgap 0.7
set drainband {0.75 1.45}
set sheet [list 0.75 [expr {$yp - 0.75}]]

# transistors. The gate straps face away from rfout, so the NMOS gates come out below
# and M2P's above. The two M2N halves are one cell to Magic and must take the same
# contact cuts.
mos M2NA -$x2 0 -1
mos M3 0 0 -1
mos M2NB $x2 0 -1
mos M2P $xp $yp 1
array set centre [list M2NA -$x2 M3 0 M2NB $x2 M2P $xp]
set drain {0.4 1.05}
set source {-0.35 9}
set nsource [sourceband M2NA]
set m3source [sourceband M3]
set psource [sourceband M2P]
bands M2NA -$x2 0 lower $drain $source $drainband $nsource
bands M3 0 0 lower {0.3 0.95} $source $drainband $m3source
bands M2NB $x2 0 lower $drain $source $drainband $nsource
bands M2P $xp $yp upper $source $drain $psource $drainband

# rfout: one metal3 sheet over both drain bands, combed where the current along it
# allows, with R_L's lower head along its upper edge. R_L's current enters along the
# head, so the strap under the head narrows in steps towards its far end. The strap
# hangs below the head to keep rfout's metal off R_L's body.
set rlleft [expr {$xp + $wellx + 0.5 + $rlgap}]
set rlright [expr {$rlleft + $w(RL)}]
set rlhead [expr {[lindex $sheet 1] - 0.2}]
if {$rlleft < $rowend && $rlhead - 0.19 < $fn / 2 + 0.4} {
    error "RL: lower head less than 0.4 um from the NMOS row's diffusion"
}
rect metal3 -$rowend [lindex $sheet 0] [expr {max($rowend, $rlleft)}] [lindex $sheet 1]
carries rfout metal3 [expr {[lindex $sheet 1] - [lindex $sheet 0]}] $amps(RL)
comb
set steps 4
for {set step 0} {$step < $steps} {incr step} {
    set current [expr {$amps(RL) * ($steps - $step) / double($steps)}]
    set reach [expr {max(0.4, [span metal3 $current])}]
    rect metal3 [expr {$rlleft + $step * $w(RL) / double($steps)}] [expr {$rlhead + 0.2 - $reach}] \
        [expr {$rlleft + ($step + 1) * $w(RL) / double($steps)}] [expr {$rlhead + 0.2}]
}
set rltop [res RL $rlleft $rlhead]
head RL $rlleft $rlhead
pin rfout metal3 [expr {$rowend - 0.5}] [expr {[lindex $sheet 0] + 0.3}]

# vss: NMOS sources up to a TopMetal1 strap, substrate ties at both row ends
set tiex [expr {$rowend + 0.9}]
lassign $nsource ninner nouter
set nouter [expr {max($nouter, [lindex $m3source 1])}]
rect metal3 -$tiex -$ninner $tiex -$nouter
rect metal3 -$h3 -[lindex $m3source 0] $h3 -[lindex $m3source 1]
foreach side {-1 1} {
    tie [expr {$side * $tiex}] -1.2 0.3
    stack 1 3 [expr {$side * $tiex - 0.15}] -$nouter [expr {$side * $tiex + 0.15}] -$ninner
}
# the strap keeps 0.45 um of TopMetal1 past the taps' cuts (TV1.d)
set vssstrap [list [expr {max(-0.05, [lindex [topcut -[lindex $nsource 1] -$ninner] 1] + 0.45)}] -2.6]
taps -[lindex $nsource 1] -$ninner [expr {$ifinger(M2NA) / $pitch}] [list -$rowend $rowend]

# vdd: M2P's sources up to a TopMetal1 strap, n-well taps at both ends
rect nwell [expr {$xp - $wellx - 0.5}] [expr {$yp - $fp / 2 - 0.31}] [expr {$xp + $wellx + 0.5}] [expr {$yp + $fp / 2 + 0.31}]
lassign $psource pinner pouter
rect metal3 [expr {$xp - $wellx - 0.3}] [expr {$yp + $pinner}] [expr {$xp + $wellx + 0.3}] [expr {$yp + $pouter}]
foreach side {-1 1} {
    tie [expr {$xp + $side * $wellx}] [expr {$yp - 0.3}] [expr {$yp + 1.0}] nsd nsc
    stack 1 3 [expr {$xp + $side * $wellx - 0.15}] [expr {$yp + $pinner}] [expr {$xp + $side * $wellx + 0.15}] [expr {$yp + min($pouter, 1.0)}]
}
set vddstrap [list [expr {min($yp + 0.05, [lindex [topcut [expr {$yp + $pinner}] [expr {$yp + $pouter}]] 0] - 0.45)}] [expr {$yp + 2.4}]]
taps [expr {$yp + $pinner}] [expr {$yp + $pouter}] [expr {$ifinger(M2P) / $pitch}] [list [expr {$xp - $hp}] [expr {$xp + $hp}]]

# M1 left of the output rows, gate strap below, metal3 bands sized for its current
set y1 1.5
set x1 [expr {-$rowend - 10.8}]
mos M1 $x1 $y1 -1
set m1band [expr {ceil([span metal3 $amps(M1)] / 0.01) * 0.01}]
set m1drain [list 0.55 [expr {0.55 + $m1band}]]
set m1vias [list [expr {min(0.55, $finger(M1) / 2 - 0.45)}] [expr {$finger(M1) / 2 - 0.135}]]
set m1source [list [lindex $m1vias 0] [expr {[lindex $m1vias 0] + $m1band}]]
bands M1 $x1 $y1 lower {0.4 0.85} $source $m1drain $m1vias
set m1left [expr {$x1 - $h1}]
set m1right [expr {$x1 + $h1}]
set m1tie [expr {$m1left - 0.85}]

# RD above M1's drain band. Its pSD reaches 0.37 um below the centre of its lower head,
# and pSD.j keeps it 0.3 um from M1's gates, so a longer finger moves RD up.
set rdleft [expr {$m1right - $w(RD) - 0.3}]
set yband [list [expr {$y1 + [lindex $m1drain 0]}] [expr {$y1 + [lindex $m1drain 1]}]]
set rdfoot [expr {max([lindex $yband 1] + 0.55, $y1 + $finger(M1) / 2 + 0.69)}]
set rdtop [expr {$rdfoot + $l(RD) + 0.48}]

# g2pi: the gate stopper sits on M2P's gate strap, under CC2P's g2p tab. CC2P reaches
# from its rfin tab, on the rfin run left of M1's tie, towards M2P's centre.
set xtab [expr {$m1tie - 0.35 - 0.6 - 0.8}]
set x2pleft [expr {$xtab - 1.8}]
set x2pright [expr {$x2pleft + $w(CC2P) + 1.2}]
set g2ptab [expr {min($xp, $x2pright - 1.8)}]
if {abs($g2ptab - $xp) > $n(M2P) / 2.0 * $pitch - 1.0} {
    error "CC2P: g2p tab at [format %.2f $g2ptab] um is off M2P's gate strap"
}
set rsbottom [expr {$yp + $fp / 2 + 1.45}]
set rstop [res RS2P [expr {$g2ptab - $w(RS2P) / 2.0}] [expr {$rsbottom + 0.3}]]
rect metal2 [expr {$g2ptab + 0.1 - $w(RS2P) / 2.0}] [expr {$yp + $fp / 2 + 0.85}] [expr {$g2ptab + $w(RS2P) / 2.0 - 0.1}] [expr {$rsbottom + 0.35}]
set g2p [expr {$rstop - 0.28}]

# couplers: CC2N and CC3 below the NMOS row, CC2P above M2P, the rfin tabs of CC2N
# and CC2P on the rfin run
set capgap 2.0
set lowcaps -9.0
set x3left [expr {-$w(CC3) / 2.0 - 0.6}]
set x2nleft [expr {$x3left - $capgap - $w(CC2N) - 1.2}]
set y2nbottom [expr {$lowcaps - $w(CC2N) - 1.2}]
set y3bottom [expr {$lowcaps - $w(CC3) - 1.2}]
# CC2P's top plate starts 0.8 um inside its Metal5 and keeps the 1.64 um of TM1.b from
# the TopMetal1 that reaches 1.15 um past the centre of RD's upper head
set y2p [expr {max($g2p + 3.1, $rdtop + 1.15 + 1.64 - 0.8)}]
set g2ntab [expr {$x2nleft + $w(CC2N) + 1.2 - 1.9}]
coupler CC2N $x2nleft $y2nbottom [list rfin n $xtab 0] [list g2n n $g2ntab]
coupler CC2P $x2pleft $y2p [list rfin s $xtab 0] [list g2p s $g2ptab]
coupler CC3 $x3left $y3bottom [list y n [expr {$x3left + 1.6}] 0] [list g3 n 0]

# g2p
stack 2 4 [expr {$g2ptab - 0.6}] [expr {$g2p - 0.3}] [expr {$g2ptab + 0.6}] [expr {$y2p - 2.2}]
# RS2P is wide and short, so RG2P stands right of whichever of CC2P and RS2P reaches further
set rg2pleft [expr {max($x2pright + 0.8, $g2ptab + $w(RS2P) / 2.0 + 1.0)}]
set rg2ptop [res RG2P $rg2pleft $g2p]
rect metal2 [expr {$g2ptab + 0.1 - $w(RS2P) / 2.0}] [expr {$g2p - 0.2}] [expr {$rg2pleft + $w(RG2P) - 0.07}] [expr {$g2p + 0.2}]
pad RG2P $rg2pleft $rg2ptop
pin vbp metal2 [expr {$rg2pleft + 0.25}] [expr {$rg2ptop - 0.3}]

# g2n: both halves' straps down to a metal4 bridge
set bridge {-4.6 -3.6}
foreach x [list -$x2 $x2] {
    rect metal2 [expr {$x - 0.5}] [expr {-$finger(M2NA) / 2 - 0.85}] [expr {$x + 0.5}] [lindex $bridge 0]
    stack 2 4 [expr {$x - 0.5}] [lindex $bridge 0] [expr {$x + 0.5}] [lindex $bridge 1]
}
set rg2nleft [expr {$w(CC3) / 2.0 + 0.6 + 1.4}]
set rg2nhead [expr {[lindex $bridge 0] + 0.4}]
set rg2nfoot [expr {$rg2nhead - $l(RG2N) - 0.48}]
res RG2N $rg2nleft $rg2nfoot
rect metal4 [expr {$g2ntab - 0.6}] [expr {$lowcaps + 2.2}] [expr {$g2ntab + 0.6}] [lindex $bridge 1]
rect metal4 [expr {$g2ntab - 0.6}] [expr {[lindex $bridge 0] + 0.3}] [expr {$rg2nleft + $w(RG2N)}] [expr {[lindex $bridge 1] - 0.3}]
stack 2 4 $rg2nleft [expr {$rg2nhead - 0.3}] [expr {$rg2nleft + $w(RG2N)}] [lindex $bridge 1]
pad RG2N $rg2nleft $rg2nfoot
pin vb2 metal2 [expr {$rg2nleft + 0.25}] [expr {$rg2nfoot - 0.3}]

# g3
set g3run [list [expr {$lowcaps + 2.2}] [expr {$lowcaps + 3.4}]]
rect metal2 -0.5 [expr {-$finger(M3) / 2 - 0.85}] 0.5 [lindex $g3run 0]
stack 2 4 -0.5 [lindex $g3run 0] 0.5 [lindex $g3run 1]
set rg3left [expr {$rg2nleft + $w(RG2N) + 1.0}]
set rg3head [expr {[lindex $g3run 0] + 0.4}]
set rg3foot [expr {$rg3head - $l(RG3) - 0.48}]
res RG3 $rg3left $rg3foot
rect metal4 0 [expr {[lindex $g3run 0] + 0.4}] [expr {$rg3left + $w(RG3)}] [expr {[lindex $g3run 1] - 0.4}]
stack 2 4 $rg3left [expr {$rg3head - 0.3}] [expr {$rg3left + $w(RG3)}] [lindex $g3run 1]
pad RG3 $rg3left $rg3foot
pin vb3 metal2 [expr {$rg3left + 0.25}] [expr {$rg3foot - 0.3}]

# rfin: M1's sources, a Metal5 run between the couplers' tabs, RB
set xrun [list [expr {$xtab - 0.8}] [expr {$xtab + 0.8}]]
set rfband [list [expr {$y1 - [lindex $m1source 0]}] [expr {$y1 - [lindex $m1source 1]}]]
# M1's sources feed the band along its length and RB draws it all at the left, so the
# band narrows in steps towards M1's far end, down to what the via2 cuts need
rect metal3 [lindex $xrun 0] [lindex $rfband 0] $m1left [lindex $rfband 1]
set steps 4
for {set step 0} {$step < $steps} {incr step} {
    set current [expr {$amps(M1) * ($steps - $step) / double($steps)}]
    set reach [expr {max([lindex $m1vias 1] - [lindex $m1vias 0], [span metal3 $current])}]
    rect metal3 [expr {$m1left + $step * 2 * $h1 / $steps}] [lindex $rfband 0] \
        [expr {$m1left + ($step + 1) * 2 * $h1 / $steps}] [expr {[lindex $rfband 0] - $reach}]
}
stack 3 5 [lindex $xrun 0] [lindex $rfband 1] [lindex $xrun 1] [lindex $rfband 0]
rect metal5 [lindex $xrun 0] [expr {$lowcaps + $padreach}] [lindex $xrun 1] [expr {$y2p - $padreach}]
set rbright [expr {[lindex $xrun 0] - 0.7}]
set rbleft [expr {$rbright - $w(RB)}]
set rbfoot -1.9
set rbtop [res RB $rbleft $rbfoot]
if {$rbtop + 0.3 > $y2p - 1.0} {
    error "RB: upper head at [format %.2f $rbtop] um is beyond the rfin run"
}
head RB $rbleft $rbtop
# RB's upper head takes M1's current along its length, so the strap over it narrows in
# steps away from the run
set rbstrap [expr {[span metal3 $amps(M1)] / 2}]
rect metal3 [expr {$rbright - $w(RB) / double($steps)}] [expr {$rbtop - $rbstrap}] [lindex $xrun 1] [expr {$rbtop + $rbstrap}]
for {set step 1} {$step < $steps} {incr step} {
    set reach [expr {max(0.2, [span metal3 [expr {$amps(M1) * ($steps - $step) / double($steps)}]] / 2)}]
    rect metal3 [expr {$rbright - ($step + 1) * $w(RB) / double($steps)}] [expr {$rbtop - $reach}] \
        [expr {$rbright - $step * $w(RB) / double($steps)}] [expr {$rbtop + $reach}]
}
stack 3 5 [lindex $xrun 0] [expr {$rbtop - 0.3}] [lindex $xrun 1] [expr {$rbtop + 0.3}]
pin rfin metal5 $xtab [expr {$y1 + 3.0}]

# y: M1's drains, RD, a Metal5 run down to CC3
set ytab [expr {$x3left + 1.6}]
rect metal3 $m1left [lindex $yband 0] [expr {$m1right + 2.4}] [lindex $yband 1]
rect metal3 $rdleft [lindex $yband 1] [expr {$rdleft + $w(RD)}] $rdfoot
res RD $rdleft $rdfoot
head RD $rdleft $rdfoot
set ydrop [list [expr {$m1right + 0.8}] [expr {$m1right + 2.4}]]
stack 3 5 [lindex $ydrop 0] [lindex $yband 0] [lindex $ydrop 1] [lindex $yband 1]
rect metal5 [lindex $ydrop 0] -3.4 [lindex $ydrop 1] [lindex $yband 1]
rect metal5 [lindex $ydrop 0] -3.4 [expr {$ytab + 0.8}] -2.6
rect metal5 [expr {$ytab - 0.8}] -3.4 [expr {$ytab + 0.8}] [expr {$lowcaps + $padreach}]

# g1: CG1 and RG1 beyond RB
set cg1right [expr {$rbleft - 4.0}]
set cg1left [expr {$cg1right - $w(CG1) - 1.2}]
# the g1 run crosses the rfin run below the via stack at RB's upper head
set g1tab [expr {min(6.0, $rbtop - 1.2)}]
if {$g1tab - 0.6 < [lindex $rfband 0] + 0.25} {
    error "RB: too short for the g1 run to pass under its upper head"
}
# A plate too small to reach from the vss run up to the g1 tab sits at the g1 tab, and a
# Metal5 strap takes its vss tab down to the vss run.
set cg1bottom -5.0
set vsstab -1.5
set cg1size [expr {$w(CG1) + 1.2}]
if {$cg1bottom + $cg1size < $g1tab + 1.4} {
    set cg1bottom [expr {$g1tab + 1.4 - $cg1size}]
    set vsstab [expr {$cg1bottom + 1.0}]
    if {$vsstab + 2.1 > $g1tab} {
        error "CG1: [format %.2f $w(CG1)] um is too small for its two tabs"
    }
    rect metal5 [expr {$cg1right + 1.0}] -2.3 [expr {$cg1right + 2.2}] [expr {$vsstab + 0.8}]
}
cap CG1 $cg1left $cg1bottom
tab top [edge CG1 $cg1left $cg1bottom e] $g1tab
tab bottom [edge CG1 $cg1left $cg1bottom e] $vsstab
set gx [expr {$m1left + 0.8}]
set g1drop [expr {min($y1 - $finger(M1) / 2 - 0.45, [lindex $rfband 1] - 0.25)}]
rect metal2 [expr {$gx - 0.5}] [expr {$g1drop - 0.45}] [expr {$gx + 0.5}] [expr {$y1 - $finger(M1) / 2 - 0.45}]
stack 2 4 [expr {$gx - 0.5}] [expr {$g1drop - 0.45}] [expr {$gx + 0.5}] $g1drop
rect metal4 [expr {$gx - 0.5}] [expr {$g1drop - 0.45}] [expr {$gx + 0.5}] [expr {$g1tab + 0.6}]
rect metal4 [expr {$cg1right + 2.2}] [expr {$g1tab - 0.6}] [expr {$gx + 0.5}] [expr {$g1tab + 0.6}]
set rg1left [expr {$cg1right + 2.3}]
set rg1top [res RG1 $rg1left [expr {$g1tab + 1.0}]]
stack 2 4 $rg1left [expr {$g1tab + 0.6}] [expr {$rg1left + $w(RG1)}] [expr {$g1tab + 1.2}]
pad RG1 $rg1left $rg1top
pin vg1 metal2 [expr {$rg1left + 0.25}] [expr {$rg1top - 0.3}]

# M1's substrate tie, RB and CG1 to vss
tie $m1tie [expr {$y1 - 1.0}] [expr {$y1 + 1.0}]
rect metal1 [expr {$m1tie - 0.15}] -1.6 [expr {$m1tie + 0.15}] $y1
stack 1 5 [expr {$m1tie - 0.35}] -2.0 [expr {$m1tie + 0.35}] -1.3
rect via5 [expr {$m1tie - 0.35}] -2.0 [expr {$m1tie + 0.35}] -1.3
head RB $rbleft $rbfoot
rect metal3 $rbleft [expr {$rbfoot - 0.3}] $rbright [expr {$rbfoot + 0.3}]
riser [expr {$rbleft - 1.2}] -2.1 [expr {$rbleft + 1.0}] -0.8
rect metal5 [expr {$cg1right}] -2.3 $rbleft -0.7

# vss strap from CG1 to the decoupling block, where it drops to the bottom plates. The
# decoupling's TopMetal1 is vdd.
set decleft [expr {$rlright + 4.0}]
set vssamps [expr {$amps(M1) + $amps(M2NA) + $amps(M2NB) + $amps(M3)}]

# Left of the NMOS row the strap carries only M1's current back from RB, so it is only as
# wide as TM1.a allows, which still covers the TopVia1 cut of M1's tie by the 0.42 um of
# TV1.d, and it keeps away from M1's source band and the rfin run
set m1strap [expr {[lindex $vssstrap 1] + 1.65}]
set stepx [expr {-$tiex - 0.5}]
rect metal6 [expr {$rbleft - 1.65}] [lindex $vssstrap 1] $stepx $m1strap
carries vss metal6 [expr {$m1strap - [lindex $vssstrap 1]}] $amps(M1)
rect metal6 $stepx [lindex $vssstrap 1] [expr {$decleft - 2.0}] [lindex $vssstrap 0]
carries vss metal6 [expr {[lindex $vssstrap 0] - [lindex $vssstrap 1]}] $vssamps
set droplength [expr {ceil([cuts via5 $vssamps] / 2.0) * 0.84 - 0.2}]
set dropright [expr {$decleft - 2.5}]
set dropleft [expr {$dropright - $droplength}]
riser $dropleft [expr {[lindex $vssstrap 1] + 0.45}] $dropright [expr {[lindex $vssstrap 0] - 0.45}]
rect metal5 $dropleft [expr {[lindex $vssstrap 0] - [span metal5 $vssamps] - 0.3}] [expr {$decleft + 1.0}] [lindex $vssstrap 0]

# vdd: RD, RL and the decoupling's top plates
carries vdd metal6 [expr {[lindex $vddstrap 1] - [lindex $vddstrap 0]}] [expr {$amps(M2P) + $amps(M1) + $amps(RL)}]
rect metal6 [expr {$rdleft - 0.45}] [lindex $vddstrap 0] [expr {$decleft + 1.0}] [lindex $vddstrap 1]
head RD $rdleft $rdtop
riser $rdleft [expr {$rdtop - 0.2}] [expr {$rdleft + $w(RD)}] [expr {$rdtop + 0.7}]
rect metal6 [expr {$rdleft - 0.45}] [lindex $vddstrap 0] [expr {$rdleft + $w(RD) + 0.45}] [expr {$rdtop + 1.15}]
head RL $rlleft $rltop
riser $rlleft [expr {$rltop - 0.2}] $rlright [expr {$rltop + 0.7}]
rect metal6 [expr {$rlleft - 0.45}] [lindex $vddstrap 0] [expr {$rlright + 0.45}] [expr {$rltop + 1.15}]

# decoupling: the plates in two rows
if {$n(CDEC) % 2} {
    error "CDEC: $n(CDEC) plates do not fill two rows"
}
set decpitch [expr {$w(CDEC) + 1.2 + 2.0}]
set decrows [list [expr {-2.0 - $w(CDEC) - 1.2}] 1.0]
set columns [expr {$n(CDEC) / 2}]
set index 0
foreach y $decrows {
    for {set column 0} {$column < $columns} {incr column} {
        incr index
        set w(CDEC$index) $w(CDEC)
        set l(CDEC$index) $l(CDEC)
        cap CDEC$index [expr {$decleft + $column * $decpitch}] $y
    }
}
set decright [expr {$decleft + $columns * $decpitch - 2.0}]
set dectop [expr {[lindex $decrows 1] + $w(CDEC) + 1.2}]
set decbottom [lindex $decrows 0]
rect metal5 $decleft $decbottom $decright $dectop
for {set column 0} {$column < $columns} {incr column} {
    set middle [expr {$decleft + $column * $decpitch + ($w(CDEC) + 1.2) / 2}]
    rect metal6 [expr {$middle - 5.0}] [expr {$decbottom + 1.0}] [expr {$middle + 5.0}] [expr {$dectop - 1.0}]
}
rect metal6 [expr {$decleft + 1.0}] -10.0 [expr {$decright - 1.0}] 10.0
pin vdd metal6 [expr {$decleft - 1.0}] [expr {([lindex $vddstrap 0] + [lindex $vddstrap 1]) / 2}]
pin vss metal5 [expr {$decleft - 1.0}] [expr {([lindex $vssstrap 0] + [lindex $vssstrap 1]) / 2}]

# output
select top cell
drc check
drc catchup
puts "magic drc: [drc list count total] errors"
file mkdir build/layout
gds write build/layout/lna_core.gds
quit -noprompt
