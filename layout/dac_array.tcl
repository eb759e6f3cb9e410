# DAC unit array in cell dac_array; run from the project's root, it writes build/gds/dac_array.gds

drc off
units microns

set pitch 4.2       ;# kit cell: Metal5 plate 3.6 um (MIM.c 0.6 around the MIM) and 0.6 um between plates
set plate 1.8
set pad 1.0         ;# half the kit cell's TopMetal1 pad; fingers, spines and vss lines share it
set via2_end 0.95   ;# TopMetal2 past a TopVia2 centre: 0.45 + 0.5 (TV2.d)
set track 0.25
set bus_pitch 0.9   ;# 0.6 um between Metal3 buses, not 0.21 (M3.b): the longest run 140 um side by side

proc x {j} { expr {$j * $::pitch} }
proc y {i} { expr {(18 - $i) * $::pitch} }

proc rect {layer x1 y1 x2 y2} {
    box values [format %.3f $x1] [format %.3f $y1] [format %.3f $x2] [format %.3f $y2]
    paint $layer
}

proc square {layer xc yc half} {
    rect $layer [expr {$xc - $half}] [expr {$yc - $half}] [expr {$xc + $half}] [expr {$yc + $half}]
}

proc tag {name layer xc yc} {
    box values [format %.3f $xc] [format %.3f $yc] [format %.3f $xc] [format %.3f $yc]
    label $name c $layer
}

proc stack {xc yc from to} {
    for {set level $from} {$level <= $to} {incr level} {
        square via$level $xc $yc 0.125
        if {$level < 4} {square m[expr {$level + 1}] $xc $yc 0.2}
    }
}

# unit cell from the kit's generator
load dac_array_scratch
box values 0 0 0 0
magic::gencell sg13g2::cap_cmim unit w 2.4 l 2.4 doports 0
cellname rename [lindex [cellname list children dac_array_scratch] 0] dac_array_unit
load dac_array
cellname delete dac_array_scratch

# placement: the columns of the top-left (P) and top-right (N) quadrants, north to south
set top_left {
    {pm4*8} {pm4*8} {pm4*8} {pm4*8} {pl4*8} {pl4*8} {pl4*7 pa} {pa*8}
    {pm5*8} {pm5*8} {pl5*8} {pl5*8} {pm6*8} {pl6*8}
    {pm7*4 pm8*2 pm9 pm10} {pl7*4 pl8*2 pl9 crest}
}
set top_right {
    {nl*8} {nl*8} {nl*8} {nl*8} {nm*8} {nm*8} {nm*8} {nm*8}
    {na*8} {nl*7 na} {nl*8} {nl*8} {nm*8} {nm*8} {nm*8} {nm*8}
}

set c 0
foreach column [concat $top_left $top_right] {
    set r 0
    foreach entry $column {
        lassign [split $entry *] net count
        if {$count eq ""} {set count 1}
        for {set k 0} {$k < $count} {incr k} {
            set group($r,$c) $net
            incr r
        }
    }
    incr c
}

# bottom quadrants: the top ones turned about the array centre; pl10 mirrors pm10
for {set r 8} {$r < 16} {incr r} {
    for {set c 0} {$c < 32} {incr c} {
        set net $group([expr {15 - $r}],[expr {31 - $c}])
        set group($r,$c) [expr {$net eq "pm10" ? "pl10" : $net}]
    }
}

# sites: ring, dummy row 9 and dummy column 17 between the quadrants
for {set r 0} {$r < 16} {incr r} {
    for {set c 0} {$c < 32} {incr c} {
        set site([expr {$r + 1 + ($r >= 8)}],[expr {$c + 1 + ($c >= 16)}]) $group($r,$c)
    }
}
set crossing {8,17 9,17 10,17}

for {set i 0} {$i < 19} {incr i} {
    for {set j 0} {$j < 35} {incr j} {
        if {"$i,$j" in $crossing} continue
        box values [format %.3f [x $j]] [format %.3f [y $i]] [format %.3f [x $j]] [format %.3f [y $i]]
        getcell dac_array_unit child 0 0
    }
}

# top plates: a TopMetal1 finger on each row of a quadrant. Each end reaches 0.56 um past its
# last pad (1.64 um short of the vss line, TM1.b), so the outer units lose less of the rim
# coupling that the finger gives the inner ones.
set reach 0.56
foreach i {1 2 3 4 5 6 7 8 10 11 12 13 14 15 16 17} {
    foreach {j1 j2} {1 16 18 33} {
        set west [expr {[x $j1] - $pad - $reach}]
        set east [expr {[x $j2] + $pad + $reach}]
        if {$i == 8 && $j1 == 1} {set east [expr {[x 16] + $pad}]}
        if {$i == 10 && $j1 == 18} {set west [expr {[x 18] - $pad}]}
        if {$i == 8 && $j1 == 18} {set west [expr {[x 17] - $pad}]}
        if {$i == 10 && $j1 == 1} {set east [expr {[x 17] + $pad}]}
        rect m6 $west [expr {[y $i] - $pad}] $east [expr {[y $i] + $pad}]
    }
}

# The tops must cross once. N passes on TopMetal1 down the centre column, where three
# dummies give way, and P crosses it on TopMetal2 along the dummy row.
rect m6 [expr {[x 17] - $pad}] [expr {[y 10] - $pad}] [expr {[x 17] + $pad}] [expr {[y 8] + $pad}]

# spines: P down the west side of the centre, across it and down the east side; N's two halves
set top_edge [expr {[y 0] + $plate}]
rect m7 [expr {[x 16] - $pad}] [expr {[y 9] - $pad}] [expr {[x 16] + $pad}] $top_edge
rect m7 [expr {[x 16] - $pad}] [expr {[y 9] - $pad}] [expr {[x 18] + $pad}] [expr {[y 9] + $pad}]
rect m7 [expr {[x 18] - $pad}] [expr {[y 17] - $via2_end}] [expr {[x 18] + $pad}] [expr {[y 9] + $pad}]
rect m7 [expr {[x 18] - $pad}] [expr {[y 8] - $via2_end}] [expr {[x 18] + $pad}] $top_edge
rect m7 [expr {[x 16] - $pad}] [expr {[y 17] - $via2_end}] [expr {[x 16] + $pad}] [expr {[y 10] + $via2_end}]

# vss shield on TopMetal2 between the spines, 2.2 um from each (TM2.b 2.0)
rect m7 [expr {[x 17] - $pad}] [expr {[y 7] - $via2_end}] [expr {[x 17] + $pad}] $top_edge
rect m7 [expr {[x 17] - $pad}] [expr {[y 18] - $via2_end}] [expr {[x 17] + $pad}] [expr {[y 11] + $via2_end}]

for {set i 1} {$i <= 8} {incr i} {
    square via6 [x 16] [y $i] 0.95
    square via6 [x 18] [y $i] 0.95
    square via6 [x 16] [y [expr {$i + 9}]] 0.95
    square via6 [x 18] [y [expr {$i + 9}]] 0.95
}
foreach i {0 1 2 3 4 5 6 7 11 12 13 14 15 16 17 18} {
    square via6 [x 17] [y $i] 0.95
}

tag topp m7 [x 16] [expr {$top_edge - 0.5}]
tag topn m7 [x 18] [expr {$top_edge - 0.5}]
tag vss m7 [x 17] [expr {$top_edge - 0.5}]

# dummies: Metal5 bands and TopMetal1 lines on vss, joined by TopVia1 between the MIMs
set bands {
    {0 0 0 34} {18 0 18 34} {0 0 18 0} {0 34 18 34}
    {9 0 9 16} {9 18 9 34} {0 17 7 17} {11 17 18 17}
}
foreach band $bands {
    lassign $band i1 j1 i2 j2
    set west [x $j1]; set east [x $j2]; set north [y $i1]; set south [y $i2]
    rect m5 [expr {$west - $plate}] [expr {$south - $plate}] [expr {$east + $plate}] [expr {$north + $plate}]
    rect m6 [expr {$west - $pad}] [expr {$south - $pad}] [expr {$east + $pad}] [expr {$north + $pad}]
    for {set i $i1} {$i <= $i2} {incr i} {
        for {set j $j1} {$j <= $j2} {incr j} {
            if {$i < $i2} {square via5 [x $j] [expr {[y $i] - $pitch / 2}] 0.31}
            if {$j < $j2} {square via5 [expr {[x $j] + $pitch / 2}] [y $i] 0.31}
        }
    }

    # substrate ties along the band: Activ 0.07 um past the contacts (Cnt.c), Metal1 0.05 (M1.c1)
    rect psd [expr {$west - 0.22}] [expr {$south - 0.22}] [expr {$east + 0.22}] [expr {$north + 0.22}]
    rect psc [expr {$west - 0.15}] [expr {$south - 0.15}] [expr {$east + 0.15}] [expr {$north + 0.15}]
    rect m1 [expr {$west - 0.2}] [expr {$south - 0.2}] [expr {$east + 0.2}] [expr {$north + 0.2}]
}

# ties up to the dummies' Metal5, where no bottom track passes
for {set i 0} {$i < 19} {incr i} {
    for {set j 0} {$j < 35} {incr j} {
        if {($i == 0 || $j in {0 17 34}) && "$i,$j" ni $crossing} {stack [x $j] [y $i] 1 4}
    }
}

# bottom plates: a track per net under each column, down to its Metal3 bus south of the ring.
# Neighbouring tracks alternate between Metal4 and Metal2 to keep their coupling down.
set bottoms {pm4 pm5 pm6 pm7 pm8 pm9 pm10 pl4 pl5 pl6 pl7 pl8 pl9 pl10 crest pa nm nl na}
set bus_top [expr {[y 18] - $plate - 0.6}]
foreach net $bottoms {
    set bus($net) [expr {$bus_top - [lsearch $bottoms $net] * $bus_pitch}]
}
set bottom_edge [expr {$bus_top - [llength $bottoms] * $bus_pitch}]

for {set j 1} {$j < 34} {incr j} {
    if {$j == 17} continue
    set nets {}
    for {set i 1} {$i < 18} {incr i} {
        if {[info exists site($i,$j)] && $site($i,$j) ni $nets} {lappend nets $site($i,$j)}
    }
    set n [llength $nets]
    set slot [expr {$n > 1 ? 2.4 / ($n - 1) : 0}]
    set k 0
    foreach net $nets {
        set xt [expr {[x $j] + ($k - ($n - 1) / 2.0) * $slot}]
        set metal [expr {$k % 2 ? "m2" : "m4"}]
        for {set i 17} {$i > 0} {incr i -1} {
            if {[info exists site($i,$j)] && $site($i,$j) eq $net} {
                stack $xt [y $i] [expr {$metal eq "m2" ? 2 : 4}] 4
                set first $i
            }
        }
        rect $metal [expr {$xt - $track / 2}] [expr {$bus($net) - 0.15}] [expr {$xt + $track / 2}] [expr {[y $first] + 0.3}]
        square [expr {$metal eq "m2" ? "via2" : "via3"}] $xt $bus($net) [expr {$track / 2}]
        lappend tracks($net) [list $xt $metal]
        incr k
    }
}

foreach net $bottoms {
    set xs [lsort -real -index 0 $tracks($net)]
    rect m3 [expr {[lindex $xs 0 0] - 0.3}] [expr {$bus($net) - 0.15}] [expr {[lindex $xs end 0] + 0.3}] [expr {$bus($net) + 0.15}]

    # pin: the track nearest the centre runs on to the south edge
    set best [lindex $xs 0]
    foreach one $xs {
        if {abs([lindex $one 0] - [x 17]) < abs([lindex $best 0] - [x 17])} {set best $one}
    }
    lassign $best xt metal
    rect $metal [expr {$xt - $track / 2}] $bottom_edge [expr {$xt + $track / 2}] $bus($net)
    tag $net $metal $xt [expr {$bottom_edge + 0.2}]
}

file mkdir build/gds
select top cell
gds write build/gds/dac_array.gds
quit -noprompt
