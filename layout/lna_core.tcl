# lna_core layout: M1 row over the M2, M3, MB, M4 row, the five MIM caps above

# sizes from the schematics: w and l in um, n fingers for a MOS
set sizes {
    M1  nmos    40   0.13  16
    M2  nmos   195   0.13  78
    M3  nmos    30   0.13  10
    M4  nmos   155   0.13  62
    MB  pmos   240   0.13  48
    CG1 cmim   45   45    1
    CC2 cmim    60   60    1
    CC3 cmim   22.8 22.8  1
    CG4 cmim   45   45    1
    CGB cmim   45   45    1
    RD  rppd     5   6.39  1
    RB  rppd    10   7.52  1
    RL  rppd    10   3.5   1
    RBD rppd    12   1.4   1
    RG1 rppd    0.5 10    1
    RG2 rppd    0.5 10    1
    RG3 rppd    0.5 10    1
    RG4 rppd    0.5 10    1
    RGB rppd    0.5 10    1
}
foreach {name type width length count} $sizes {
    set kind($name) $type
    set w($name) $width
    set l($name) $length
    set n($name) $count
}

# DC current per finger in mA at typical. Straps and cuts are sized for 20 percent
# more, to cover the corners, against the average DC limits of
# $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef, in mA per um of
# width for a metal (metal6 is TopMetal1) and in mA per cut for a via (via5 is TopVia1).
set perfinger {M1 0.069 M2 0.112 M3 0.155 MB 0.131 M4 0.070}
array set limit {
    metal1 1.0 metal2 2.0 metal3 2.0 metal4 2.0 metal5 2.0 metal6 15.0
    via1 0.4 via2 0.4 via3 0.4 via4 0.4 via5 1.4
}
set margin 1.2
foreach {name current} $perfinger {
    set ifinger($name) $current
    set amps($name) [expr {$current * $n($name)}]
}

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
        rect via$level [expr {$x1 + 0.05}] [expr {$y1 + 0.05}] [expr {$x2 - 0.05}] [expr {$y2 - 0.05}]
    }
}

# metal2 pad below a resistor head, for a pin
proc pad {name x y} {
    global w
    rect metal2 [expr {$x + 0.07}] [expr {$y - 0.6}] [expr {$x + $w($name) - 0.07}] [expr {$y + 0.185}]
}

proc pin {name layer x y} {
    box [grid $x]um [grid $y]um [grid $x]um [grid $y]um
    label $name c $layer
    port make
}

# substrate tie along a row, or an n-well tap with diffusion nsd and contact nsc
proc tie {x1 x2 y {diffusion psd} {contact psc}} {
    rect $diffusion [expr {$x1 - 0.07}] [expr {$y - 0.22}] [expr {$x2 + 0.07}] [expr {$y + 0.22}]
    rect $contact $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
    rect metal1 [expr {$x1 - 0.05}] [expr {$y - 0.15}] [expr {$x2 + 0.05}] [expr {$y + 0.15}]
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

# source and drain columns up to metal3 bands over the fingers, one band each way.
# Each column gets metal2 only under its own band, so that neighbouring columns
# (drain and source) do not face each other in metal2 over the whole finger.
# The bands keep 0.55 um clear of the finger centre, well over the metal3 space,
# to cut the coupling between the two bands of each device, and end below the
# gate strap of the shortest fingers.
#
# The diffusion contacts of a column can be cut back to a span {from to}, in um
# from the finger centre towards the column's own band, given for the upper and
# the lower band (the whole finger by default). The metal1 of neighbouring
# columns then no longer runs side by side down the finger, which would otherwise
# be most of the wiring capacitance of s. The cut is made inside the device cell.
# A cut column brings part of its current along the salicided diffusion (at most
# about 1 ohm a device, estimated in the design review, D3), so we cut hard only
# where that matters least: drains, and both sides of M4 and MB. The sources of M2 and M3 lose only the contacts beside the
# drain band, and M1's sources keep all of theirs.
set inner 0.55
set outer 1.115
foreach name {M1 M2 M3 M4 MB} {
    set outer [expr {min($outer, double($w($name)) / $n($name) / 2 - 0.135)}]
}
proc bands {name x y ends {upper {-9 9}} {lower {-9 9}}} {
    global n pitch finger inner outer kind ifinger
    set f $finger($name)
    set end [expr {$f / 2 - 0.15}]
    set diffusion [expr {$kind($name) eq "pmos" ? "pdiff" : "ndiff"}]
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
        set from [expr {max(0.165, $from)}]
        set to [expr {min($end, $to)}]
        rect metal2 [expr {$cx - 0.1}] [expr {$y + $side * min($from - 0.045, $outer - 0.75)}] [expr {$cx + 0.1}] [expr {$y + $side * $outer}]
        rect via1 [expr {$cx - 0.1}] [expr {$y + $side * $from}] [expr {$cx + 0.1}] [expr {$y + $side * min($to, $outer - 0.045)}]
        rect via2 [expr {$cx - 0.1}] [expr {$y + $side * ($inner + 0.045)}] [expr {$cx + 0.1}] [expr {$y + $side * ($outer - 0.045)}]
    }

    # a column shared by two fingers carries both their currents
    set column [expr {2 * $ifinger($name)}]
    set via2 [fit [expr {$outer - $inner - 0.09}]]
    foreach range [list $upper $lower] {
        lassign $range from to
        set via1 [fit [expr {min($to, $end, $outer - 0.045) - max(0.165, $from)}]]
        if {$via1 < [cuts via1 $column] || $via2 < [cuts via2 $column]} {
            error "$name: $via1 via1 and $via2 via2 a column are too few for $column mA"
        }
    }
}
set middle [expr {($inner + $outer) / 2}]
# a band can be widened away from the fingers' centre for a current
proc upper {x1 x2 y {width 0}} {
    global inner outer
    rect metal3 $x1 [expr {$y + $inner}] $x2 [expr {$y + max($outer, $inner + $width)}]
}
proc lower {x1 x2 y {width 0}} {
    global inner outer
    rect metal3 $x1 [expr {$y - max($outer, $inner + $width)}] $x2 [expr {$y - $inner}]
}

# band on one side of a row whose current runs linearly from i1 at x1 to i2 at x2,
# in steps each as wide as the larger current at its ends needs
proc taper {layer x1 x2 y side i1 i2 {steps 8}} {
    global inner outer
    for {set step 0} {$step < $steps} {incr step} {
        set a [expr {$x1 + ($x2 - $x1) * $step / double($steps)}]
        set b [expr {$x1 + ($x2 - $x1) * ($step + 1) / double($steps)}]
        set current [expr {max($i1 + ($i2 - $i1) * $step / double($steps), $i1 + ($i2 - $i1) * ($step + 1) / double($steps))}]
        set edge [expr {$inner + max($outer - $inner, [span $layer $current])}]
        rect $layer $a [expr {$y + $side * $inner}] $b [expr {$y + $side * $edge}]
    }
}

# via stacks from a band up to metal5, or on to TopMetal1 (top 6), spread over
# each stretch {x1 x2}. The band collects density mA per um, and the stacks are
# close enough that each one passes no more than a single TopVia1 cut takes, or
# that the band between two of them stays within its own limit.
proc taps {y side density stretches top} {
    global inner outer limit margin
    if {$top == 6} {
        set share [expr {$limit(via5) / $margin}]
    } else {
        set share [expr {2 * $limit(metal3) * ($outer - $inner) / $margin}]
    }
    set reach [expr {$share / $density}]
    set length [expr {max(0.62, 0.41 * ([cuts via3 $share] - 1) + 0.3)}]
    set low [expr {$y + $side * $inner}]
    set high [expr {$y + $side * max($outer, $inner + 0.62)}]
    foreach {x1 x2} $stretches {
        set count [expr {int(ceil(($x2 - $x1 - $length) / $reach)) + 1}]
        set step [expr {($x2 - $x1 - $length) / max(1, $count - 1)}]
        for {set tap 0} {$tap < $count} {incr tap} {
            set a [expr {$x1 + $tap * $step}]
            set b [expr {$a + $length}]
            stack 3 5 $a [expr {$y + min($side * $inner, $side * $outer)}] $b [expr {$y + max($side * $inner, $side * $outer)}]
            rect metal5 $a $low $b $high
            if {$top == 6} {
                set middle [expr {($a + $b) / 2}]
                rect via5 [expr {$middle - 0.31}] $low [expr {$middle + 0.31}] $high
            }
        }
    }
}

# gate contact from the strap of a MOS up to metal4
proc gate {name x y} {
    global finger up
    set near [expr {$y + $up($name) * ($finger($name) / 2 + 0.4)}]
    set far [expr {$y + $up($name) * ($finger($name) / 2 + 0.9)}]
    stack 2 4 [expr {$x - 0.5}] [expr {min($near, $far)}] [expr {$x + 0.5}] [expr {max($near, $far)}]
}

# rppd strip with its lower head centred on (x, y); returns the upper head's centre
proc res {name x y} {
    global w l
    box [grid $x]um [grid [expr {$y - 0.19}]]um [grid $x]um [grid [expr {$y - 0.19}]]um
    magic::gencell sg13g2::rppd $name w $w($name) l $l($name) bar 0 guard 0
    return [expr {$y + $l($name) + 0.48}]
}
# via2 onto a resistor head, with its own metal3 where a narrow band leaves it bare
proc head {name x y} {
    global w
    rect via2 [expr {$x + 0.12}] [expr {$y - 0.14}] [expr {$x + $w($name) - 0.12}] [expr {$y + 0.14}]
    rect metal3 [expr {$x + 0.07}] [expr {$y - 0.2}] [expr {$x + $w($name) - 0.07}] [expr {$y + 0.2}]
}

proc cap {name x y} {
    global w l
    box [grid $x]um [grid $y]um [grid $x]um [grid $y]um
    magic::gencell sg13g2::cap_cmim $name w $w($name) l $l($name) wmax 75 lmax 75
}
# top plate down to metal5 at x, and on to metal4 unless a metal5 run meets it,
# under a cap whose metal5 starts at y
proc topplate {x y {down 1}} {
    rect metal6 [expr {$x - 1.2}] [expr {$y - 3.4}] [expr {$x + 1.2}] [expr {$y + 2.0}]
    rect metal5 [expr {$x - 0.8}] [expr {$y - 3.4}] [expr {$x + 0.8}] [expr {$y - 1.0}]
    rect via5 [expr {$x - 0.5}] [expr {$y - 2.0}] [expr {$x + 0.5}] [expr {$y - 1.2}]
    if {$down} { drop $x $y }
}
# metal5 at x down to a metal4 tab, below a cap whose metal5 starts at y
proc drop {x y} {
    rect metal4 [expr {$x - 0.6}] [expr {$y - 3.4}] [expr {$x + 0.6}] [expr {$y - 2.2}]
    rect via4 [expr {$x - 0.5}] [expr {$y - 3.2}] [expr {$x + 0.5}] [expr {$y - 2.4}]
}
# bottom plate down to metal4 at x
proc bottomplate {x y} {
    rect metal5 [expr {$x - 0.65}] [expr {$y - 3.4}] [expr {$x + 0.65}] [expr {$y + 0.5}]
    drop $x $y
}

# height of a gate feed, raised where long fingers would bring the gate strap
# up to the feed resistor's pad
proc feedline {device resistor feed} {
    global finger l
    return [expr {max($feed, $finger($device) / 2 + $l($resistor) + 2.3)}]
}

# placement
set y1 8.0
set yc [expr {$y1 + 13.0}]
set h1 [expr {$n(M1) / 2.0 * $pitch + 0.15}]
# CC3 keeps 3.5 um from its neighbours, because the plate edges couple y and g3
# to rfin, g2, gb and vdd
set cc3left 2.5
set cc3right [expr {$cc3left + $w(CC3) + 1.2}]

# M3 sits under the right edge of CC3, so that g3 drops straight down, and the
# rest of its row is lined up from there. MB sits in its own n-well between M3
# and M4, so that its drain joins the s band without passing rfout.
set x3 [expr {$cc3right - 4.0}]
set h2 [expr {$n(M2) / 2.0 * $pitch + 0.15}]
set h3 [expr {$n(M3) / 2.0 * $pitch + 0.15}]
set h4 [expr {$n(M4) / 2.0 * $pitch + 0.15}]
set hb [expr {$n(MB) / 2.0 * $pitch + 0.15}]
set x2 [expr {$x3 - $h3 - 1.0 - $h2}]
set xb [expr {$x3 + $h3 + 2.5 + $hb}]
# RBD's supply crosses the row between MB and M4 on metal4
set dropleft [expr {$xb + $hb + 0.6}]
set dropright [expr {$dropleft + max(1.0, [span metal4 $amps(MB)])}]
set x4 [expr {max($xb + $hb + 2.5, $dropright + 0.6) + $h4}]
set rbleft [expr {-$h1 - 1.5 - $w(RB)}]
set xg2 [expr {min($rbleft - 3.5, $x2 - $h2 - 0.9)}]
set spinewidth [expr {max(3.0, [span metal5 [expr {$amps(M1) + $amps(M2) + $amps(M3)}]])}]
set spine [expr {$xg2 - 5.5 - $spinewidth}]
set m4right [expr {$x4 + $h4}]
set rlleft [expr {$m4right + 3.0}]
set rlright [expr {$rlleft + $w(RL)}]

# transistors. M2's gate strap goes below, beside its vss columns, because M2's
# gain multiplies any coupling from g2 to s at the input.
mos M1 0 $y1
mos M2 $x2 0 -1
mos M3 $x3 0
mos MB $xb 0
mos M4 $x4 0
bands M1 0 $y1 lower {0.4 1.05}
bands M2 $x2 0 lower {0.4 1.05} {-0.35 9}
bands M3 $x3 0 lower {0.4 1.05} {-0.35 9}
bands MB $xb 0 upper {0.45 1.6} {0.45 9}
bands M4 $x4 0 upper {0.4 1.05} {0.45 9}

# caps, bottom plates at yc
set cc2left [expr {-1.0 - $w(CC2) - 1.2}]
set cg1left [expr {$cc2left - 2.0 - $w(CG1) - 1.2}]
set cgbleft [expr {$cc3right + 3.5}]
set cg4left [expr {$cgbleft + $w(CGB) + 1.2 + 2.0}]
set cg4right [expr {$cg4left + $w(CG4) + 1.2}]
set strap [expr {max($rlright + 1.5, $cg4right + 1.0)}]
cap CG1 $cg1left $yc
cap CC2 $cc2left $yc
cap CC3 $cc3left $yc
cap CGB $cgbleft $yc
cap CG4 $cg4left $yc

# X: M1 sources, RB, top plate of CC2
lower $rbleft $h1 $y1 [span metal3 $amps(M1)]
set rbtop [res RB $rbleft [expr {$y1 - 0.61}]]
head RB $rbleft [expr {$y1 - 0.61}]
rect metal5 [expr {-$h1 - 1.4}] [expr {$y1 - $outer}] [expr {-$h1 - 0.1}] [expr {$yc - 1.0}]
stack 3 5 [expr {-$h1 - 1.4}] [expr {$y1 - $outer}] [expr {-$h1 - 0.1}] [expr {$y1 - $inner}]
topplate [expr {-$h1 - 0.75}] $yc 0
pin rfin metal3 [expr {$rbleft + 1.0}] [expr {$y1 - $middle}]

# Y: M1 drains, RD, top plate of CC3
set rdleft [expr {$h1 + 1.5}]
upper [expr {-$h1}] [expr {$rdleft + $w(RD)}] $y1 [span metal3 $amps(M1)]
set rdtop [res RD $rdleft [expr {$y1 + 0.61}]]
head RD $rdleft [expr {$y1 + 0.61}]
rect metal5 [expr {$h1 + 0.1}] [expr {$y1 + $inner}] [expr {$h1 + 1.4}] [expr {$yc - 1.0}]
stack 3 5 [expr {$h1 + 0.1}] [expr {$y1 + $inner}] [expr {$h1 + 1.4}] [expr {$y1 + $outer}]
topplate [expr {$h1 + 0.75}] $yc 0
pin y metal3 [expr {$h1 + 0.75}] [expr {$y1 + $middle}]

# S: drains of M2, M3 and MB, source of M4
upper [expr {$x2 - $h2}] $m4right 0
pin s metal3 [expr {$x3 + $h3 + 1.25}] $middle

# The band alone cannot carry the current that MB and M4 hand over to M2 and M3,
# so a TopMetal1 strap above it runs the length of the row. TopMetal1 lies far
# above the substrate and keeps s narrow.
set density 0.0
foreach name {M2 M3 MB M4} {
    set density [expr {max($density, $ifinger($name) / $pitch)}]
}
taps 0 1 $density [list [expr {$x2 - $h2}] [expr {$dropleft - 0.3}] [expr {$dropright + 0.3}] $m4right] 6
rect metal6 [expr {$x2 - $h2}] [expr {$inner - 0.51}] $m4right [expr {$inner + 1.13}]

# sb: MB sources, its n-well tap and RBD below the well
set tapb [expr {-$finger(MB) / 2.0 - 1.0}]
set wellleft [expr {$xb - $hb - 0.6}]
set wellright [expr {$xb + $hb + 0.6}]
rect nwell $wellleft [expr {$tapb - 0.8}] $wellright [expr {$finger(MB) / 2.0 + 1.0}]
tie [expr {$xb - $hb + 0.3}] [expr {$xb + $hb - 0.3}] $tapb nsd nsc
set rbdleft [expr {$xb - $w(RBD) / 2.0}]
set rbdright [expr {$rbdleft + $w(RBD)}]
set rbdlow [expr {$tapb - 4.5}]
set rbdtop [res RBD $rbdleft $rbdlow]
head RBD $rbdleft $rbdtop
rect metal3 $rbdleft [expr {$rbdtop - 0.25}] $rbdright -$inner
set outside [expr {$amps(MB) * ($rbdleft - $xb + $hb) / (2 * $hb)}]
taper metal3 [expr {$xb - $hb}] $rbdleft 0 -1 0 $outside 4
taper metal3 [expr {$xb + $hb}] $rbdright 0 -1 0 $outside 4
stack 1 3 [expr {$xb - 2.0}] [expr {$tapb - 0.15}] [expr {$xb + 2.0}] [expr {$tapb + 0.15}]

# rfout: M4 drains and RL
taper metal3 [expr {$x4 - $h4}] $m4right 0 -1 0 $amps(M4)
lower $m4right $rlright 0 [span metal3 $amps(M4)]
set rltop [res RL $rlleft -0.61]
head RL $rlleft -0.61
pin rfout metal3 [expr {$rlleft - 0.75}] -$middle

# vss: bands of M2 and M3, ties, RB, bypass bottom plates, all met on the spine.
# The row tie stops short of MB's n-well.
set tie1 [expr {$y1 - $finger(M1) / 2 - 0.75}]
set tie2 0.0
foreach name {M2 M3 M4} {
    set clear [expr {$up($name) > 0 ? 0.75 : 1.6}]
    set tie2 [expr {min($tie2, -$finger($name) / 2.0 - $clear)}]
}
lower $spine [expr {$x3 + $h3}] 0
tie $spine $h1 $tie1
tie $spine [expr {$wellleft - 1.2}] $tie2
tie [expr {$wellright + 1.2}] [expr {$strap + 2.0}] $tie2
set spineright [expr {$spine + $spinewidth}]
rect metal5 $spine [expr {$tie2 - 0.3}] $spineright [expr {$yc - 3.6}]
stack 1 5 $spine [expr {$tie2 - 0.3}] $spineright [expr {$tie2 + 0.3}]
stack 1 5 $spine [expr {$tie1 - 0.3}] $spineright [expr {$tie1 + 0.3}]
stack 3 5 $spine -$outer $spineright -$inner
set rbhalf [expr {max(0.25, [span metal3 $amps(M1)] / 2)}]
rect metal3 $spine [expr {$rbtop - $rbhalf}] [expr {$rbleft + $w(RB)}] [expr {$rbtop + $rbhalf}]
head RB $rbleft $rbtop
stack 3 5 $spine [expr {$rbtop - $rbhalf}] $spineright [expr {$rbtop + $rbhalf}]
set cg1right [expr {$cc2left - 2.0}]
rect metal5 [expr {$cg1right - 1.7}] [expr {$yc - 6.0}] [expr {$cg1right - 0.5}] [expr {$yc + 0.5}]
rect metal5 [expr {$cg1right - 1.7}] [expr {$yc - 6.0}] $spineright [expr {$yc - 4.5}]

# M2 and M3 sink more current than their band can take to the spine, so stacks
# from the band feed a metal5 strap that widens below the row
taps 0 -1 [expr {max($ifinger(M2), $ifinger(M3)) / $pitch}] [list [expr {$x2 - $h2}] [expr {$x3 + $h3}]] 5
set sinks [expr {$amps(M2) + $amps(M3)}]
taper metal5 [expr {$x3 + $h3}] [expr {$x3 - $h3}] 0 -1 0 $amps(M3) 4
taper metal5 [expr {$x3 - $h3}] [expr {$x2 + $h2}] 0 -1 $amps(M3) $amps(M3) 1
taper metal5 [expr {$x2 + $h2}] [expr {$x2 - $h2}] 0 -1 $amps(M3) $sinks
taper metal5 [expr {$x2 - $h2}] $spine 0 -1 $sinks $sinks 1
rect metal5 $cg4right [expr {$yc + 1.0}] [expr {$strap + 2.0}] [expr {$yc + 4.0}]
rect metal5 $strap [expr {$tie2 - 0.3}] [expr {$strap + 2.0}] [expr {$yc + 4.0}]
stack 1 5 $strap [expr {$tie2 - 0.3}] [expr {$strap + 2.0}] [expr {$tie2 + 0.3}]
pin vss metal5 [expr {$spine + 1.5}] 4.0

# vdd: tops of RD and RL, bottom of RBD, bottom plate of CGB. The rail keeps
# above the highest gate feed.
set gfeed 14.0
set vdd [expr {$y1 + 7.5}]
foreach {device resistor} {M3 RG3 MB RGB M4 RG4} {
    set vdd [expr {max($vdd, [feedline $device $resistor $gfeed] + 0.45)}]
}
set railtop [expr {$vdd + max(1.5, [span metal3 [expr {$amps(M1) + $amps(MB)}]])}]
rect metal3 $rdleft [expr {$rdtop - 0.25}] [expr {$rdleft + $w(RD)}] $railtop
head RD $rdleft $rdtop
rect metal3 $rlleft [expr {$rltop - 0.25}] $rlright $railtop
head RL $rlleft $rltop
rect metal3 $rdleft $vdd $rlright $railtop
pin vdd metal3 [expr {$rlleft + 1.0}] [expr {$vdd + 0.75}]
head RBD $rbdleft $rbdlow
set rbdfoot [expr {$rbdlow + 0.25 - max(0.5, [span metal4 $amps(MB)])}]
stack 3 4 $rbdleft $rbdfoot $dropright [expr {$rbdlow + 0.25}]
rect metal4 $dropleft $rbdfoot $dropright $railtop
stack 3 4 $dropleft $vdd $dropright $railtop
stack 3 5 $dropleft $vdd [expr {$dropleft + 1.0}] $railtop
rect metal5 $dropleft $vdd [expr {$dropleft + 1.0}] [expr {$yc + 0.5}]

# g1: M1 gate up to the metal3 run under the caps, CG1 and RG1
set g1run [expr {$yc - 2.0}]
gate M1 0 $y1
rect metal4 -0.5 [expr {$y1 + $finger(M1) / 2 + 0.4}] 0.5 [expr {$g1run + 0.5}]
stack 3 4 -0.5 [expr {$g1run - 0.5}] 0.5 [expr {$g1run + 0.5}]
set xg1 [expr {$cg1right - 3.8}]
topplate $xg1 $yc
rect metal4 [expr {$xg1 - 0.5}] [expr {$yc - 3.4}] [expr {$xg1 + 0.5}] [expr {$g1run + 0.5}]
stack 3 4 [expr {$xg1 - 0.5}] [expr {$g1run - 0.5}] [expr {$xg1 + 0.5}] [expr {$g1run + 0.5}]
set rg1left [expr {$xg1 - 3.0}]
res RG1 $rg1left [expr {$g1run - $l(RG1) - 0.48}]
rect metal3 $rg1left [expr {$g1run - 0.5}] 0.5 [expr {$g1run + 0.5}]
head RG1 $rg1left $g1run
rect metal2 [expr {$rg1left + 0.07}] [expr {$g1run - 0.185}] [expr {$rg1left + $w(RG1) - 0.07}] [expr {$g1run + 0.6}]
pad RG1 $rg1left [expr {$g1run - $l(RG1) - 0.48}]
pin vg1 metal2 [expr {$rg1left + 0.25}] [expr {$g1run - $l(RG1) - 0.78}]

# g2: CC2 bottom plate down to the M2 gate strap, RG2 beside the spine
bottomplate $xg2 $yc
rect metal4 [expr {$xg2 - 0.5}] [expr {-$finger(M2) / 2 - 0.9}] [expr {$xg2 + 0.5}] [expr {$yc - 2.2}]
rect metal2 [expr {$xg2 - 0.8}] [expr {-$finger(M2) / 2 - 0.075}] [expr {$x2 - $h2 + 0.5}] [expr {-$finger(M2) / 2 - 0.9}]
gate M2 $xg2 0
set rg2left [expr {$spine - 3.5}]
res RG2 $rg2left [expr {$gfeed - $l(RG2) - 0.48}]
rect metal2 $rg2left [expr {$gfeed - 0.185}] [expr {$xg2 + 0.5}] [expr {$gfeed + 0.185}]
stack 2 4 [expr {$xg2 - 0.5}] [expr {$gfeed - 0.185}] [expr {$xg2 + 0.5}] [expr {$gfeed + 0.185}]
pad RG2 $rg2left [expr {$gfeed - $l(RG2) - 0.48}]
pin vb2 metal2 [expr {$rg2left + 0.25}] [expr {$gfeed - $l(RG2) - 0.78}]

# gate strap of a device up to the plate above it, and its feed resistor out to a pin
proc gatefeed {device resistor port x feed} {
    global finger l yc
    set feed [feedline $device $resistor $feed]
    gate $device $x 0
    rect metal4 [expr {$x - 0.5}] [expr {$finger($device) / 2 + 0.4}] [expr {$x + 0.5}] [expr {$yc - 2.2}]
    set left [expr {$x + 2.3}]
    res $resistor $left [expr {$feed - $l($resistor) - 0.48}]
    rect metal2 [expr {$x - 0.5}] [expr {$feed - 0.185}] [expr {$left + 0.5}] [expr {$feed + 0.185}]
    stack 2 4 [expr {$x - 0.5}] [expr {$feed - 0.185}] [expr {$x + 0.5}] [expr {$feed + 0.185}]
    pad $resistor $left [expr {$feed - $l($resistor) - 0.48}]
    pin $port metal2 [expr {$left + 0.25}] [expr {$feed - $l($resistor) - 0.78}]
}

# g3: CC3 bottom plate down to the M3 gate strap
bottomplate $x3 $yc
gatefeed M3 RG3 vb3 $x3 $gfeed

# gb: CGB top plate down to the MB gate strap
topplate $xb $yc
gatefeed MB RGB vbb $xb $gfeed

# g4: CG4 top plate down to the M4 gate strap, tapped under CG4
set xg4 [expr {$cg4left + 3.0}]
topplate $xg4 $yc
gatefeed M4 RG4 vb4 $xg4 $gfeed

# output
select top cell
drc check
drc catchup
puts "magic drc: [drc list count total] errors"
file mkdir build/layout
gds write build/layout/lna_core.gds
quit -noprompt
