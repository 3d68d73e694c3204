# make layout runs this in build/layout, where it writes bank_magic.gds

units microns
snap internal
drc off
cellname create bank

proc rect {layer x1 y1 x2 y2} {
    box $x1 $y1 $x2 $y2
    paint $layer
}

# one cut of via n (metal n to metal n+1), on metal already wide enough
proc cut {n x y} {
    rect via$n [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# one cut with pads on both metals
proc via {n x y} {
    foreach layer [list metal$n metal[expr {$n + 1}]] {
        rect $layer [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    }
    cut $n $x $y
}

proc stack {from to x y} {
    for {set n $from} {$n < $to} {incr n} {
        via $n $x $y
    }
}

# TopVia1 from metal5 to TopMetal1
proc topvia {x y} {
    rect metal5 [expr {$x - 0.9}] [expr {$y - 0.9}] [expr {$x + 0.9}] [expr {$y + 0.9}]
    rect metal6 [expr {$x - 0.9}] [expr {$y - 0.9}] [expr {$x + 0.9}] [expr {$y + 0.9}]
    rect via5 [expr {$x - 0.7}] [expr {$y - 0.7}] [expr {$x + 0.7}] [expr {$y + 0.7}]
}

# a kit device with its origin at (x, y)
proc place {name device x y args} {
    set cell [magic::gencell_makecell sg13g2::$device {*}$args doports 0]
    load bank
    box 0 0 0 0
    box position $x $y
    getcell $cell child 0 0
    identify $name
}

# a MIM capacitor drawn as the kit's generator draws one, for sizes beyond its 30 um limit
proc mim {x1 y1 x2 y2} {
    rect metal5 [expr {$x1 - 0.6}] [expr {$y1 - 0.6}] [expr {$x2 + 0.6}] [expr {$y2 + 0.6}]
    rect mimcap $x1 $y1 $x2 $y2
    rect mimcc [expr {$x1 + 0.2}] [expr {$y1 + 0.2}] [expr {$x2 - 0.2}] [expr {$y2 - 0.2}]
}

# rppd split into straight segments of length l at the given pitch, joined end to end;
# the first and last ends are on the side named by start
proc resistor {name l x y} {
    place $name rppd $x $y w 0.5 l $l bar 0 guard 0
    set head [expr {$l / 2 + 0.24}]
    foreach side {-1 1} {
        set ym [expr {$y + $side * $head}]
        rect metal2 [expr {$x - 0.18}] [expr {$ym - 0.225}] [expr {$x + 0.18}] [expr {$ym + 0.225}]
    }
}

proc chain {prefix count l x y pitch start} {
    set head [expr {$l / 2 + 0.24}]
    for {set j 0} {$j < $count} {incr j} {
        resistor $prefix$j $l [expr {$x + $j * $pitch}] $y
    }
    for {set j 0} {$j < $count - 1} {incr j} {
        set side [expr {($j % 2 == 0) == ($start eq "bottom") ? 1 : -1}]
        set ym [expr {$y + $side * $head}]
        rect metal2 [expr {$x + $j * $pitch - 0.18}] [expr {$ym - 0.185}] \
            [expr {$x + ($j + 1) * $pitch + 0.18}] [expr {$ym + 0.185}]
    }
}

# PMOS varactor group: fingers of 2/0.5 um in their own n-well with a tap, source, drain and
# well joined on metal2, gates joined on metal1 and carried left to x = gate_x
proc varactor {name fingers x y gate_x} {
    place $name sg13_lv_pmos $x $y w 2 l 0.5 nf $fingers guard 0 viagate 0 botc 0
    set half [expr {0.44 * $fingers + 0.15}]
    set right [expr {$x + $half}]
    rect nwell [expr {$x - $half - 0.31}] [expr {$y - 1.405}] [expr {$right + 1.34}] [expr {$y + 1.215}]
    rect nsd [expr {$right + 0.6}] [expr {$y - 1.0}] [expr {$right + 1.0}] [expr {$y + 0.8}]
    rect nsc [expr {$right + 0.72}] [expr {$y - 0.9}] [expr {$right + 0.88}] [expr {$y + 0.7}]
    rect metal1 [expr {$right + 0.6}] [expr {$y - 1.0}] [expr {$right + 1.0}] [expr {$y + 0.8}]
    rect metal2 [expr {$x - $half - 0.05}] [expr {$y - 1.065}] [expr {$right + 1.75}] [expr {$y + 0.875}]
    cut 1 [expr {$right + 0.8}] [expr {$y - 0.5}]
    cut 1 [expr {$right + 0.8}] [expr {$y + 0.3}]
    set pad [expr {0.44 * $fingers - 0.44 + 0.23}]
    rect metal1 [expr {$gate_x - 0.15}] [expr {$y + 1.045}] [expr {$x + $pad}] [expr {$y + 1.205}]
    rect metal1 [expr {$gate_x - 0.15}] [expr {$y + 0.975}] [expr {$gate_x + 0.15}] [expr {$y + 1.275}]
    stack 1 4 $gate_x [expr {$y + 1.125}]
    return [expr {$right + 1.6}]
}

# array: 31 switched units in one row of columns and a dummy at each end. The bit-0 unit sits in
# the centre between two gaps that hold the plate bias resistors, so that every plate net is
# short and about as long per unit as any other.
set units 33
set gap 9.6
set switch_y 14.1
set low_y 3.025
set high_y 28.125
set top_y 31.15
proc column_x {i} {
    global gap
    set x [expr {3.3 + 6.6 * $i}]
    if {$i >= 16} { set x [expr {$x + $gap}] }
    if {$i >= 17} { set x [expr {$x + $gap}] }
    return $x
}

# bits nested about the centre, so that each bit and both bit-4 groups share the centroid
proc bit_at {d} {
    if {$d == 0} { return 0 }
    if {$d == 1} { return 1 }
    if {$d <= 3} { return 2 }
    if {$d <= 7} { return 3 }
    return 4
}

# horizontal metal3 tracks: plate nets below and above the switches at 1 um pitch to keep
# their coupling low, band lines between them
proc low_track {k} { return [expr {7.4 + 1.0 * $k}] }
proc band_track {k} { return [expr {16.2 + 0.6 * $k}] }
proc high_track {k} { return [expr {19.8 + 1.0 * $k}] }
proc reach {k} { return [lindex {0 1 3 7 15} $k] }

for {set i 0} {$i < $units} {incr i} {
    set xc [column_x $i]
    place cl$i cap_cmim $xc $low_y w 4.85 l 4.85
    place ch$i cap_cmim $xc $high_y w 4.85 l 4.85
    if {$i == 0 || $i == $units - 1} continue
    set k [bit_at [expr {abs($i - 16)}]]
    place sw$i sg13_lv_nmos $xc $switch_y w 2 l 0.13 nf 4 botc 0

    # drains up to the high plate, sources down to the low plate
    rect metal3 [expr {$xc - 1.12}] [expr {$switch_y + 0.25}] [expr {$xc + 1.12}] [expr {$switch_y + 0.55}]
    rect metal3 [expr {$xc - 1.12}] [expr {$switch_y - 0.65}] [expr {$xc + 1.12}] [expr {$switch_y - 0.35}]
    foreach dx {-1.02 0 1.02} { cut 2 [expr {$xc + $dx}] [expr {$switch_y + 0.4}] }
    foreach dx {-0.51 0.51} { cut 2 [expr {$xc + $dx}] [expr {$switch_y - 0.5}] }
    rect metal4 [expr {$xc - 0.9}] [expr {$switch_y + 0.25}] [expr {$xc - 0.6}] [expr {$high_y - 3.375}]
    cut 3 [expr {$xc - 0.75}] [expr {$switch_y + 0.4}]
    cut 3 [expr {$xc - 0.75}] [high_track $k]
    rect metal5 [expr {$xc - 0.95}] [expr {$high_y - 3.675}] [expr {$xc - 0.55}] [expr {$high_y - 3.0}]
    cut 4 [expr {$xc - 0.75}] [expr {$high_y - 3.525}]
    rect metal4 [expr {$xc + 0.6}] 6.35 [expr {$xc + 0.9}] [expr {$switch_y - 0.35}]
    cut 3 [expr {$xc + 0.75}] [expr {$switch_y - 0.5}]
    cut 3 [expr {$xc + 0.75}] [low_track $k]
    rect metal5 [expr {$xc + 0.55}] 6.05 [expr {$xc + 0.95}] 6.8
    cut 4 [expr {$xc + 0.75}] 6.5

    # gates joined, then up to the band line
    rect metal1 [expr {$xc - 0.98}] [expr {$switch_y + 1.02}] [expr {$xc + 0.98}] [expr {$switch_y + 1.23}]
    rect metal2 [expr {$xc - 0.865}] [expr {$switch_y + 0.98}] [expr {$xc + 0.865}] [expr {$switch_y + 1.27}]
    rect metal2 [expr {$xc + 0.665}] [expr {$switch_y + 0.98}] [expr {$xc + 0.865}] [expr {[band_track $k] + 0.15}]
    cut 2 [expr {$xc + 0.765}] [band_track $k]
}

# dummies: both plates on the tank node beside them
foreach i [list 0 [expr {$units - 1}]] side {-1 1} {
    set edge [expr {[column_x $i] + $side * 3.025}]
    set outer [expr {$edge + $side * 2.2}]
    foreach yc [list $low_y $high_y] {
        rect metal5 [expr {min($edge, $outer)}] [expr {$yc - 3.025}] [expr {max($edge, $outer)}] [expr {$yc + 3.025}]
        topvia [expr {$edge + $side * 1.15}] $yc
    }
}

# substrate tap under the switches, kept out of the resistor gaps, and the vss rail over it
set left_end -50.0
set right_end [expr {[column_x [expr {$units - 1}]] + 3.025 + 2.2}]
set tap_y [expr {$switch_y - 1.75}]
foreach {x1 x2} [list -2.5 [expr {[column_x 15] + 2.5}] [expr {[column_x 16] - 2.5}] [expr {[column_x 16] + 2.5}] \
        [expr {[column_x 17] - 2.5}] [expr {$right_end - 2.5}]] {
    rect psd $x1 [expr {$tap_y - 0.25}] $x2 [expr {$tap_y + 0.25}]
    rect psc [expr {$x1 + 0.1}] [expr {$tap_y - 0.08}] [expr {$x2 - 0.1}] [expr {$tap_y + 0.08}]
}
rect metal1 -2.5 [expr {$tap_y - 0.2}] $right_end [expr {$tap_y + 0.2}]

# tank rails on TopMetal1 over each row of top plates
rect metal6 $left_end [expr {$low_y - 2.225}] $right_end [expr {$low_y + 2.225}]
rect metal6 $left_end [expr {$high_y - 2.225}] $right_end [expr {$high_y + 2.225}]

# plate bias: one 12 kOhm rppd per plate net in the gaps beside the centre unit, top end on
# the plate track, bottom end on the inverter output line under the array
set resistor_y [expr {$top_y / 2}]
proc output_track {k} { return [expr {-1.0 - 0.8 * $k}] }
for {set k 0} {$k < 5} {incr k} {
    foreach side {p n} base [list [column_x 15] [column_x 16]] track [list [high_track $k] [low_track $k]] {
        set x [expr {$base + 4.5 + 1.6 * $k}]
        set bias_x($side$k) $x
        resistor rb$side$k 23.08 $x $resistor_y
        rect metal2 [expr {$x - 0.1}] [expr {$track - 0.15}] [expr {$x + 0.1}] [expr {$resistor_y + 11.78}]
        cut 2 $x $track
        rect metal2 [expr {$x - 0.1}] [expr {[output_track $k] - 0.15}] [expr {$x + 0.1}] [expr {$resistor_y - 11.78}]
        cut 2 $x [output_track $k]
    }
}

# plate tracks over the columns of their own bit
for {set k 0} {$k < 5} {incr k} {
    if {$k == 0} {
        set x1 [expr {$bias_x(p0) - 0.3}]
        set x2 [expr {$bias_x(n0) + 0.3}]
    } else {
        set x1 [expr {[column_x [expr {16 - [reach $k]}]] - 1.0}]
        set x2 [expr {[column_x [expr {16 + [reach $k]}]] + 1.0}]
    }
    foreach y [list [high_track $k] [low_track $k]] {
        rect metal3 $x1 [expr {$y - 0.1}] $x2 [expr {$y + 0.1}]
    }
}

# inverters, one a bit, right of the array: nmos source on vss at the left, pmos source on vdd
set base [expr {$right_end + 6.0}]
set nmos_x [expr {$base + 10.0}]
set pmos_x [expr {$base + 14.0}]
set vss_x [expr {$base + 8.8}]
set vdd_x [expr {$base + 15.2}]
for {set k 0} {$k < 5} {incr k} {
    set y [expr {2.0 + 3.0 * $k}]
    place mn$k sg13_lv_nmos $nmos_x $y w 0.3 l 0.13 viasrc 0 viadrn 0 viagate 0 botc 0
    place mp$k sg13_lv_pmos $pmos_x $y w 0.3 l 0.13 viasrc 0 viadrn 0 viagate 0 botc 0
    rect metal1 [expr {$nmos_x + 0.125}] [expr {$y - 0.175}] [expr {$pmos_x - 0.125}] [expr {$y - 0.015}]
    rect metal1 [expr {$nmos_x - 0.13}] [expr {$y + 0.195}] [expr {$pmos_x + 0.13}] [expr {$y + 0.355}]
    rect metal1 [expr {$vss_x - 0.2}] [expr {$y - 0.175}] [expr {$nmos_x - 0.125}] [expr {$y - 0.015}]
    rect metal1 [expr {$pmos_x + 0.125}] [expr {$y - 0.175}] [expr {$vdd_x + 0.2}] [expr {$y - 0.015}]

    # band line in
    set g [expr {$base + 0.8 * $k}]
    set gate_stack [expr {$nmos_x + 1.5}]
    rect metal3 [expr {[column_x 1] - 1.2}] [expr {[band_track $k] - 0.15}] [expr {$g + 0.15}] [expr {[band_track $k] + 0.15}]
    rect metal4 [expr {$g - 0.15}] [expr {$y + 0.65}] [expr {$g + 0.15}] [expr {[band_track $k] + 0.15}]
    cut 3 $g [band_track $k]
    rect metal1 [expr {$gate_stack - 0.15}] [expr {$y + 0.195}] [expr {$gate_stack + 0.15}] [expr {$y + 0.95}]
    stack 1 3 $gate_stack [expr {$y + 0.8}]
    rect metal3 [expr {$g - 0.15}] [expr {$y + 0.65}] [expr {$gate_stack + 0.15}] [expr {$y + 0.95}]
    cut 3 $g [expr {$y + 0.8}]

    # plate bias out, along the line under the array to the bit's two resistors
    set o [expr {$base + 4.0 + 0.8 * $k}]
    set t [output_track $k]
    set drain_stack [expr {$nmos_x + 2.5}]
    rect metal1 [expr {$drain_stack - 0.15}] [expr {$y - 0.75}] [expr {$drain_stack + 0.15}] [expr {$y - 0.015}]
    stack 1 3 $drain_stack [expr {$y - 0.6}]
    rect metal3 [expr {$o - 0.15}] [expr {$y - 0.75}] [expr {$drain_stack + 0.15}] [expr {$y - 0.45}]
    cut 3 $o [expr {$y - 0.6}]
    rect metal4 [expr {$o - 0.15}] [expr {$t - 0.15}] [expr {$o + 0.15}] [expr {$y - 0.45}]
    cut 3 $o $t
    rect metal3 [expr {$bias_x(p$k) - 0.15}] [expr {$t - 0.15}] [expr {$o + 0.15}] [expr {$t + 0.15}]
}

# inverter rails: vss with a substrate tap, vdd with an n-well tap
set low_rail -5.6
rect metal1 [expr {$vss_x - 0.2}] $low_rail [expr {$vss_x + 0.2}] 15.0
rect psd [expr {$vss_x - 0.2}] 0.6 [expr {$vss_x + 0.2}] 14.9
rect psc [expr {$vss_x - 0.08}] 0.7 [expr {$vss_x + 0.08}] 14.8
rect nwell [expr {$pmos_x - 1.0}] 0.7 [expr {$vdd_x + 0.8}] 15.3
rect nsd [expr {$vdd_x - 0.2}] 1.0 [expr {$vdd_x + 0.2}] 15.0
rect nsc [expr {$vdd_x - 0.08}] 1.1 [expr {$vdd_x + 0.08}] 14.9
rect metal1 [expr {$vdd_x - 0.2}] 1.0 [expr {$vdd_x + 0.2}] 15.0

# the array's vss rail joins the inverters' through metal4 and metal3 under the array
set join_x [expr {$right_end - 1.0}]
stack 1 4 $join_x $tap_y
rect metal4 [expr {$join_x - 0.15}] [expr {$low_rail + 0.2}] [expr {$join_x + 0.15}] $tap_y
via 3 $join_x [expr {$low_rail + 0.2}]

# varactor bias: 80 kOhm from vdd in ten segments, and the replica
set rs_x [expr {$base + 18.0}]
set mr_x [expr {$base + 34.5}]
chain rs 10 15.38 $rs_x 10.0 1.5 bottom
rect metal1 [expr {$vdd_x + 0.2}] 1.92 [expr {$rs_x + 0.23}] 2.22
place mr sg13_lv_pmos $mr_x 4.0 w 0.5 l 0.5 viasrc 0 viadrn 0 viagate 0 botc 0
set tap_x [expr {$mr_x - 1.3}]
rect nwell [expr {$mr_x - 1.8}] 3.2 [expr {$mr_x + 0.9}] 4.8
rect nsd [expr {$tap_x - 0.2}] 3.5 [expr {$tap_x + 0.2}] 4.3
rect nsc [expr {$tap_x - 0.08}] 3.6 [expr {$tap_x + 0.08}] 4.2
rect metal1 [expr {$tap_x - 0.2}] 3.725 [expr {$mr_x - 0.31}] 4.085
rect metal2 [expr {$rs_x + 13.32}] 1.885 [expr {$tap_x + 0.15}] 2.255
rect metal2 [expr {$tap_x - 0.15}] 1.885 [expr {$tap_x + 0.15}] 4.05
cut 1 $tap_x 3.9
stack 2 4 $tap_x 2.1

# replica gate and drain to vss
rect metal1 [expr {$mr_x - 0.23}] 4.295 [expr {$mr_x + 0.9}] 4.455
rect metal1 [expr {$mr_x + 0.7}] $low_rail [expr {$mr_x + 0.9}] 4.455
rect metal1 [expr {$mr_x + 0.31}] 3.725 [expr {$mr_x + 0.9}] 4.085
stack 1 3 [expr {$mr_x + 0.8}] [expr {$low_rail + 0.2}]
stack 1 3 $vss_x [expr {$low_rail + 0.2}]
rect metal3 [expr {$join_x - 0.2}] $low_rail [expr {$mr_x + 1.0}] [expr {$low_rail + 0.4}]

# vbl across the top of the array to the coupled varactors
set vbl_y [expr {$top_y + 1.05}]
rect metal4 [expr {$tap_x - 0.15}] 1.95 [expr {$tap_x + 0.15}] [expr {$vbl_y + 0.2}]
rect metal4 -52.15 [expr {$vbl_y - 0.2}] [expr {$tap_x + 0.15}] [expr {$vbl_y + 0.2}]
set vctrl_x -54.0

# fixed capacitors, plates crossed between the tank rails
set mid_y $resistor_y
place cfa cap_cmim -10.5 $mid_y w 11 l 11
rect metal6 -11.5 [expr {$mid_y + 5.0}] -9.5 [expr {$high_y - 2.0}]
rect metal5 -11.5 2.0 -9.5 [expr {$mid_y - 5.5}]
topvia -10.5 3.0
place cfb cap_cmim -25.0 $mid_y w 11 l 11
rect metal6 -26.0 4.8 -24.0 [expr {$mid_y - 5.0}]
rect metal5 -26.0 [expr {$mid_y + 5.5}] -24.0 [expr {$high_y + 1.0}]
topvia -25.0 $high_y

# varactors on the tank
set tap [varactor mhp 9 -42.0 [expr {$high_y - 0.025}] $vctrl_x]
stack 2 5 $tap [expr {$high_y - 0.125}]
topvia $tap [expr {$high_y - 0.125}]
set tap [varactor mhn 9 -42.0 3.0 $vctrl_x]
stack 2 5 $tap 2.9
topvia $tap 2.9

# coupled varactors under their coupling capacitors, whose top plates are on the tank
set cap_y [expr {$vbl_y + 3.0}]
mim -48.25 $cap_y -11.75 [expr {$cap_y + 36.5}]
rect metal6 -32.0 [expr {$high_y + 1.8}] -28.0 [expr {$cap_y + 0.6}]
set tap [varactor mlp 8 -40.0 [expr {$cap_y + 3.0}] $vctrl_x]
stack 2 5 $tap [expr {$cap_y + 2.9}]
set chain_y [expr {$cap_y + 18.25}]
chain rlp 6 32.05 -31.0 $chain_y 1.5 bottom
set end_y [expr {$chain_y - 16.265}]
rect metal2 -31.18 [expr {$cap_y + 0.55}] -30.82 $end_y
via 2 -31.0 [expr {$cap_y + 0.75}]
rect metal3 -52.15 [expr {$cap_y + 0.6}] -30.85 [expr {$cap_y + 0.9}]
cut 3 -52.0 [expr {$cap_y + 0.75}]
rect metal2 -23.68 [expr {$cap_y + 1.0}] -23.32 $end_y
stack 2 5 -23.5 [expr {$cap_y + 1.2}]
rect metal4 -52.15 -5.2 -51.85 [expr {$cap_y + 0.9}]
rect metal4 [expr {$vctrl_x - 0.15}] -6.0 [expr {$vctrl_x + 0.15}] [expr {$cap_y + 4.4}]

mim -48.25 -40.25 -11.75 -3.75
rect metal6 -32.0 -4.4 -28.0 1.2
set tap [varactor mln 8 -40.0 -6.9 $vctrl_x]
stack 2 5 $tap -7.0
chain rln 6 32.05 -31.0 -22.0 1.5 top
rect metal2 -31.18 -5.75 -30.82 -4.85
via 2 -31.0 -5.05
rect metal3 -52.15 -5.2 -30.85 -4.9
cut 3 -52.0 -5.05
rect metal2 -23.68 -5.75 -23.32 -4.85
stack 2 5 -23.5 -5.05

# ports
proc pin {name layer x y} {
    box $x $y $x $y
    label $name c $layer
}
pin outp metal6 100.0 $high_y
pin outn metal6 100.0 $low_y
pin vctrl metal4 $vctrl_x 15.0
pin vdd metal1 $vdd_x 8.0
pin vss metal1 100.0 $tap_y
for {set k 0} {$k < 5} {incr k} {
    pin band$k metal3 [expr {$right_end + 2.0}] [band_track $k]
}

select top cell
gds write bank_magic.gds
quit -noprompt
