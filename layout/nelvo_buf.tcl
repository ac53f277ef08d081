# load would read the last run's nelvo_buf.mag and paint over it
file delete -force nelvo_buf.mag
drc off
load nelvo_buf -silent
cellname delete (UNNAMED)
units microns
snap internal
box 0 0 0 0

proc um {v} {
    return [format %.3fum $v]
}

proc rect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# both metals run 0.03 um past the via1 area along the wire (v) or across
# it (h), which gives the cut 0.085 um on two adjacent sides
proc via1 {x y1 y2 {along v}} {
    set x1 [expr {$x - 0.13}]
    set x2 [expr {$x + 0.13}]
    if {$along eq "v"} {
        set box [list $x1 [expr {$y1 - 0.03}] $x2 [expr {$y2 + 0.03}]]
    } else {
        set box [list [expr {$x1 - 0.03}] $y1 [expr {$x2 + 0.03}] $y2]
    }
    rect m1 {*}$box
    rect m2 {*}$box
    rect via1 $x1 $y1 $x2 $y2
}

# device placement
# the generator puts the ring centre line on the fixed box, and with gate
# contacts on one side only it shifts the channel 0.18 um (pfet) or
# 0.155 um (nfet) away from them; every wire below uses these offsets

# mcon along all four ring sides meets at the corners in cuts 0.15 um apart,
# so the side rows stop 0.25 um short of the end rows, which also leaves a
# legal metal1 gap there
proc mos {name kind x y w l nf gate args} {
    if {$kind eq "p"} {
        set device sky130_fd_pr__pfet_01v8_lvt
        set shift 0.18
        set ring [expr {$w / 2.0 + 0.655}]
    } else {
        set device sky130_fd_pr__nfet_01v8
        set shift 0.155
        set ring [expr {$w / 2.0 + 0.63}]
    }
    set pitch [expr {$l + 0.29}]
    set half [expr {$nf * $pitch / 2.0 + 0.57}]
    if {$gate eq "top"} {
        set contacts {topc 1 botc 0}
        set shift [expr {-$shift}]
    } else {
        set contacts {topc 0 botc 1}
    }
    set side [expr {int(100 * (1 - 0.5 / (2 * $ring - 0.17)))}]
    set rings [dict merge [dict create viagb 100 viagt 100 viagl $side viagr $side] $args]
    box [um $x] [um $y] [um $x] [um $y]
    magic::gencell sky130::$device $name w $w l $l nf $nf guard 1 {*}$contacts {*}$rings
    set cx [expr {$x + $half}]
    set cy [expr {$y + $ring}]
    set bottom [expr {$cy - $w / 2.0 + $shift}]
    return [dict create x $x cx $cx pitch $pitch nf $nf l $l gate $gate \
        ringlo $y ringhi [expr {$y + 2 * $ring}] ringright [expr {$x + 2 * $half}] \
        bottom $bottom top [expr {$bottom + $w}]]
}

proc stripe {dev j} {
    return [expr {[dict get $dev cx] + ($j - [dict get $dev nf] / 2.0) * [dict get $dev pitch]}]
}

# source stripes to the ring on the side away from the gate contacts
proc tie {dev stripes} {
    foreach j $stripes {
        set x [stripe $dev $j]
        if {[dict get $dev gate] eq "top"} {
            set y1 [dict get $dev ringlo]
            set y2 [dict get $dev bottom]
        } else {
            set y1 [dict get $dev top]
            set y2 [dict get $dev ringhi]
        }
        rect li [expr {$x - 0.085}] $y1 [expr {$x + 0.085}] $y2
        rect m1 [expr {$x - 0.115}] $y1 [expr {$x + 0.115}] $y2
    }
}

# gate bar over the contact pads of fingers first..last; returns its y range
proc gatebar {dev first last} {
    if {[dict get $dev gate] eq "top"} {
        set y1 [expr {[dict get $dev top] + 0.21}]
    } else {
        set y1 [expr {[dict get $dev bottom] - 0.39}]
    }
    set y2 [expr {$y1 + 0.18}]
    rect m1 [expr {[stripe $dev $first] + 0.165}] $y1 [expr {[stripe $dev [expr {$last + 1}]] - 0.165}] $y2
    return [list $y1 $y2]
}

# drain stripe joined to its own gate bar
# it fills the whole gap between the two pads beside it, which would
# otherwise leave 0.05 um slots of metal1
proc diode {dev j} {
    set x [stripe $dev $j]
    if {[dict get $dev gate] eq "top"} {
        set y1 [dict get $dev top]
        set y2 [expr {$y1 + 0.39}]
    } else {
        set y2 [dict get $dev bottom]
        set y1 [expr {$y2 - 0.39}]
    }
    rect m1 [expr {$x - 0.165}] $y1 [expr {$x + 0.165}] $y2
}

# pull-up array: four rows of twelve 4 um fingers in one VIN well
# drain 5 of each row is the diode XPD, the other drains are G
set rows {}
for {set r 0} {$r < 4} {incr r} {
    set row [mos pu$r p 0 [expr {$r * 5.31}] 4 1 12 top]
    lappend rows $row
    tie $row {0 2 4 6 8 10 12}
    gatebar $row 0 11
    diode $row 5
    foreach j {1 3 5 7 9 11} {
        via1 [stripe $row $j] [expr {[dict get $row bottom] + 0.3}] [expr {[dict get $row top] - 0.3}]
    }
}
set pu0 [lindex $rows 0]
set pu3 [lindex $rows 3]

# drain columns
set gbar {21.05 21.6}
foreach j {1 3 7 9 11} {
    set x [stripe $pu0 $j]
    rect m2 [expr {$x - 0.15}] [expr {[dict get $pu0 bottom] + 0.3}] [expr {$x + 0.15}] [lindex $gbar 1]
}
set xpu [stripe $pu0 5]
rect m2 [expr {$xpu - 0.15}] -0.2 [expr {$xpu + 0.15}] [expr {[dict get $pu3 top] - 0.3}]

# bias column
# rings of different devices are kept 0.4 um apart on their centre lines:
# where two rings of unequal length share a side their cut rows are out of
# step, so the gap is filled with plain tap instead
set r0 17.5
set gap 0.4

# XND and XBA share one row of 2 um fingers, gates all on NA
set nd [mos nd n $r0 0 2 2 5 top]
tie $nd {0 2 4}
set nabar [gatebar $nd 0 4]
diode $nd 1
foreach j {3 5} {
    via1 [stripe $nd $j] 0.6 1.1
}
rect m2 [expr {[stripe $nd 3] - 0.13}] 0.6 [expr {[stripe $nd 5] + 0.13}] 1.1

set row1 [expr {[dict get $nd ringhi] + $gap}]
set ak [mos ak n $r0 $row1 4 1 4 top]
tie $ak {0 2 4}
set iadp [gatebar $ak 0 3]
set b0 [mos b0 n [expr {[dict get $ak ringright] + $gap}] $row1 1.75 2 2 top]
tie $b0 {0 2}
set nbias [gatebar $b0 0 1]

# tap between the rings
rect psd [expr {$r0 - 0.085}] [expr {[dict get $nd ringhi] + 0.085}] \
    [expr {[dict get $b0 ringright] + 0.085}] [expr {$row1 - 0.085}]
rect psd [expr {[dict get $ak ringright] + 0.085}] [expr {$row1 - 0.085}] \
    [expr {[dict get $b0 x] - 0.085}] [expr {[dict get $b0 ringhi] + 0.085}]

set ns [mos ns p $r0 [expr {[dict get $ak ringhi] + 0.78}] 8 2 2 bottom]
tie $ns {0 2}
set pbias [gatebar $ns 0 1]

set xf [mos xf p 25.1 14.93 5 0.35 1 top viagr 0]
tie $xf {0}
set abar [gatebar $xf 0 0]

# wells: the NA source well joins the pull-up well
rect nwell 16.6 [expr {[dict get $ns ringlo] - 0.265}] 17.6 [expr {[dict get $ns ringhi] + 0.265}]
rect m1 16.505 12.0 17.615 15.0

set right 30.21

# PU: lane along the bottom ring to the bias column and the capacitor
rect m2 0.1 -0.2 [expr {[stripe $nd 3] + 0.13}] 0.2
rect m2 [expr {[stripe $nd 3] - 0.13}] -0.2 [expr {[stripe $nd 3] + 0.13}] 1.1
set x [stripe $b0 1]
set y [expr {[dict get $b0 bottom] + 0.05}]
via1 $x $y [expr {$y + 0.4}]
rect m2 [expr {$x - 0.13}] 0.6 [expr {$x + 0.13}] [expr {$y + 0.4}]

# NA
set x [stripe $ak 1]
set lane [expr {[dict get $ak bottom] + 0.7}]
via1 $x [expr {[lindex $nabar 0] - 0.04}] [expr {[lindex $nabar 1] + 0.04}] h
rect m2 [expr {$x - 0.13}] [lindex $nabar 0] [expr {$x + 0.13}] [expr {$lane + 0.5}]
foreach j {1 3} {
    via1 [stripe $ak $j] $lane [expr {$lane + 0.5}]
}
rect m2 [expr {$x - 0.13}] $lane $right [expr {$lane + 0.5}]

# gate inputs out to the right edge
proc gateout {bar x} {
    set y1 [expr {[lindex $bar 0] - 0.04}]
    set y2 [expr {[lindex $bar 1] + 0.04}]
    via1 $x $y1 $y2 h
    rect m2 [expr {$x - 0.13}] $y1 $::right $y2
    return [list $y1 $y2]
}
set iadp [gateout $iadp 22.8]
set nbias [gateout $nbias 28.6]
set pbias [gateout $pbias 22.3]

# sense enable and switch above the pull-up array
# the enable's gate bar joins its VIN ring, and its well joins the pull-up well
set top 22.75
set xl [mos xl p 0 $top 6 0.35 16 top]
set sources {}
for {set j 0} {$j <= 16} {incr j 2} {
    lappend sources $j
}
tie $xl $sources
set bar [gatebar $xl 0 15]
rect m1 [expr {[stripe $xl 0] + 0.165}] [lindex $bar 0] [expr {[stripe $xl 16] - 0.165}] [dict get $xl ringhi]
rect nwell -0.5 [expr {[dict get $pu3 ringhi] - 0.3}] [expr {[dict get $xl ringright] + 0.5}] [expr {$top + 0.3}]
rect m1 0.1 [dict get $pu3 ringhi] 0.4 $top

set xsw [mos xsw n 19.0 $top 2 0.5 1 top]
set xlr [mos xlr n [expr {19.0 - $gap - 5.72}] $top 2 2 2 top]
tie $xlr {0 2}
rect psd [expr {[dict get $xlr ringright] + 0.085}] [expr {$top - 0.085}] \
    [expr {[dict get $xsw x] - 0.085}] [expr {[dict get $xsw ringhi] + 0.085}]

# EN: enable drains, reference drain and switch gate
set ymid [expr {([dict get $xl bottom] + [dict get $xl top]) / 2.0}]
set en [list [expr {$ymid - 0.25}] [expr {$ymid + 0.25}]]
for {set j 1} {$j < 16} {incr j 2} {
    via1 [stripe $xl $j] [expr {[dict get $xl bottom] + 0.3}] [expr {[dict get $xl top] - 0.3}]
}
set xen [dict get $xsw cx]
rect m2 [expr {[stripe $xl 1] - 0.13}] [lindex $en 0] [expr {$xen + 0.13}] [lindex $en 1]
set x [stripe $xlr 1]
via1 $x [expr {[dict get $xlr bottom] + 0.3}] [expr {[dict get $xlr top] - 0.3}]
rect m2 [expr {$x - 0.13}] [expr {[dict get $xlr bottom] + 0.3}] [expr {$x + 0.13}] [lindex $en 1]
set swbar [gatebar $xsw 0 0]
via1 $xen [expr {[lindex $swbar 0] - 0.04}] [expr {[lindex $swbar 1] + 0.04}] h
rect m2 [expr {$xen - 0.13}] [lindex $swbar 0] [expr {$xen + 0.13}] [lindex $en 1]

# NSD and NA pass under the G bar in metal1
proc jumper {x y1 y2} {
    rect m2 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] 20.8
    via1 $x 20.3 20.8
    rect m1 [expr {$x - 0.13}] 20.3 [expr {$x + 0.13}] 22.15
    via1 $x 21.85 22.15
    rect m2 [expr {$x - 0.13}] 21.85 [expr {$x + 0.13}] $y2
}
foreach j {0 1} {
    via1 [stripe $xsw $j] [expr {[dict get $xsw bottom] + 0.3}] [expr {[dict get $xsw top] - 0.3}]
}
via1 [stripe $ns 1] 16.6 17.1
jumper [stripe $xsw 1] 16.6 [expr {[dict get $xsw bottom] + 0.3}]
jumper [stripe $xsw 0] $lane [expr {[dict get $xsw bottom] + 0.3}]

# NBIAS to the reference gate in metal3, clear of the capacitor plates
proc via2 {x y} {
    rect m2 [expr {$x - 0.185}] [expr {$y - 0.185}] [expr {$x + 0.185}] [expr {$y + 0.185}]
    rect m3 [expr {$x - 0.185}] [expr {$y - 0.185}] [expr {$x + 0.185}] [expr {$y + 0.185}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}
set lrbar [gatebar $xlr 0 1]
set x [expr {[stripe $xlr 0] + 0.75}]
set y [expr {([lindex $lrbar 0] + [lindex $lrbar 1]) / 2.0}]
via1 $x [expr {[lindex $lrbar 0] - 0.04}] [expr {[lindex $lrbar 1] + 0.04}] h
rect m2 $x [expr {$y - 0.14}] [expr {$x + 0.8}] [expr {$y + 0.14}]
via2 [expr {$x + 0.65}] $y
set ylane [expr {([lindex $nbias 0] + [lindex $nbias 1]) / 2.0}]
via2 29.4 $ylane
rect m3 [expr {$x + 0.465}] [expr {$y - 0.165}] 29.565 [expr {$y + 0.165}]
rect m3 29.235 $ylane 29.565 [expr {$y + 0.165}]

# VSS for the top rings, down from the XB0 ring in metal3
# the capacitor's bottom plate reaches past x = 25.3, so the riser runs at 27.75
set y [dict get $b0 ringhi]
via1 27.75 [expr {$y - 0.13}] [expr {$y + 0.13}] h
rect m2 27.62 [expr {$y - 0.13}] 27.88 7.95
via2 27.75 7.95
set x [dict get $xsw ringright]
via1 $x 23.8 24.2
rect m2 $x 23.815 21.5 24.185
via2 21.5 24.0
rect m3 21.5 23.835 27.915 24.165
rect m3 27.585 7.95 27.915 24.165

# follower: A leaves over the ring side without metal
set a1 [expr {[lindex $abar 0] - 0.04}]
set a2 [expr {[lindex $abar 1] + 0.04}]
rect m1 [expr {[stripe $xf 0] + 0.165}] [lindex $abar 0] 27.46 [lindex $abar 1]
via1 27.33 $a1 $a2 h
rect m2 27.2 $a1 $right $a2
set x [stripe $xf 1]
via1 $x 17.4 18.4
rect m2 [expr {$x - 0.13}] 17.65 $right 18.15

# G bar over the top ring, down to the follower ring
rect m2 [expr {[stripe $pu0 1] - 0.15}] [lindex $gbar 0] $right [lindex $gbar 1]
set y [dict get $xf ringhi]
via1 [dict get $xf cx] [expr {$y - 0.13}] [expr {$y + 0.13}] h

# sense damping capacitor right of the switch, gate on A, channel on NSD
# its bottom ring side has no metal1, so A climbs to the gate bar in metal1 and
# passes under the G bar on the way
set xca [mos xca n [expr {[dict get $xsw ringright] + $gap}] $top 14 7 1 bottom viagb 0]
rect psd [expr {[dict get $xsw ringright] + 0.085}] [expr {$top - 0.085}] \
    [expr {[dict get $xca x] - 0.085}] [expr {[dict get $xsw ringhi] + 0.085}]
set cabar [gatebar $xca 0 0]
via1 28.6 $a1 $a2 h
rect m1 28.47 $a1 28.73 [lindex $cabar 1]
foreach j {0 1} {
    via1 [stripe $xca $j] 24.45 24.75
}
rect m2 [expr {[stripe $xsw 1] - 0.13}] 24.45 [expr {[stripe $xca 1] + 0.13}] 24.75

# capacitor over both device columns
# its top plate reaches PU through an island left of the plate; Magic wants
# 1.34 um from unrelated metal3 to capm, so the plate starts at 1.9 um
set xc 1.9
set yc -0.3
box [um $xc] [um $yc] [um $xc] [um $yc]
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 cp w 22 l 22
rect m3 0.1 -0.2 0.66 0.66
rect via2 0.24 -0.14 0.52 0.14
rect m4 0.21 0.27 [expr {$xc + 1.0}] 0.61
rect via3 0.22 0.28 0.54 0.60

# VIN: source well ring to the bottom plate beside capm
set x [dict get $ns ringright]
via1 $x 12.0 16.0
rect m2 [expr {$x - 0.13}] 12.0 24.8 16.0
rect via2 24.46 12.1 24.74 15.9

# ports
# the VSS ring metal belongs to the generated cell, so each pin paints its
# own metal for the label to sit on in the top cell
proc pin {name layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
    label $name c $layer
    port make
}
pin VIN m2 23.6 13.5 24.2 14.5
pin VSS m1 [expr {[dict get $nd ringright] - 0.1}] 1.0 [dict get $nd ringright] 2.0
pin A m2 [expr {$right - 0.3}] $a1 $right $a2
pin G m2 [expr {$right - 0.3}] [lindex $gbar 0] $right [lindex $gbar 1]
pin SNS m2 [expr {$right - 0.3}] 17.65 $right 18.15
pin NA m2 [expr {$right - 0.3}] $lane $right [expr {$lane + 0.5}]
foreach {name span} [list IADP $iadp PBIAS $pbias NBIAS $nbias] {
    pin $name m2 [expr {$right - 0.3}] [lindex $span 0] $right [lindex $span 1]
}

# gds write alone leaves the generated devices out
select top cell
writeall force
gds write ../../gds/nelvo_buf.gds
quit -noprompt
