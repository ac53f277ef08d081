# load would read the last run's views and paint over them
foreach file [glob -nocomplain *.mag] {
    file delete $file
}
drc off
load nelvo_ea
cellname delete (UNNAMED)
snap internal

# helpers, all sizes in um

proc um {value} {
    return [format %.3fum $value]
}

proc paint_box {layer x0 y0 x1 y1} {
    box [um [expr {min($x0, $x1)}]] [um [expr {min($y0, $y1)}]] \
        [um [expr {max($x0, $x1)}]] [um [expr {max($y0, $y1)}]]
    paint $layer
}

# a generated transistor is centred on its origin
proc device {name model w l nf x0 y} {
    global dev
    set pitch [expr {$l + 0.29}]
    set cx [expr {$x0 + $nf * $pitch / 2.0}]
    box 0 0 0 0
    magic::gencell sky130::$model $name w $w l $l nf $nf guard 0
    select cell $name
    set bbox [box values]
    set half_w [expr {([lindex $bbox 2] - [lindex $bbox 0]) * 0.005 / 2.0}]
    set half_h [expr {([lindex $bbox 3] - [lindex $bbox 1]) * 0.005 / 2.0}]
    move to [um [expr {$cx - $half_w}]] [um [expr {$y - $half_h}]]
    select clear
    set dev($name,x0) $x0
    set dev($name,y) $y
    set dev($name,w) $w
    set dev($name,nf) $nf
    set dev($name,pitch) $pitch
    set dev($name,gate) [expr {[string match *pfet* $model] ? 0.205 : 0.16}]
}

proc sx {name i} {
    global dev
    return [expr {$dev($name,x0) + $i * $dev($name,pitch)}]
}

proc pad_y {name side} {
    global dev
    set edge [expr {$dev($name,w) / 2.0 + $dev($name,gate) + 0.115}]
    return [expr {$side eq "top" ? $dev($name,y) + $edge : $dev($name,y) - $edge}]
}

proc pad_x {name j} {
    return [expr {([sx $name $j] + [sx $name [expr {$j + 1}]]) / 2.0}]
}

proc strap {name side j0 j1} {
    set y [pad_y $name $side]
    paint_box metal1 [expr {[sx $name $j0] + 0.165}] [expr {$y - 0.115}] \
        [expr {[sx $name [expr {$j1 + 1}]] - 0.165}] [expr {$y + 0.115}]
}

# drain stripe into its own gate strap
proc diode {name side i} {
    global dev
    set y [pad_y $name $side]
    set x [sx $name $i]
    paint_box metal1 [expr {$x - 0.115}] $dev($name,y) [expr {$x + 0.115}] $y
}

# via1 needs 0.085 um of m1 and m2 on two facing edges, so each metal gets a
# pad stretched along its own wire: v for a vertical wire, h for a horizontal one
proc pad {layer x y dir} {
    set long 0.16
    set short 0.13
    if {$dir eq "v"} {
        paint_box $layer [expr {$x - $short}] [expr {$y - $long}] [expr {$x + $short}] [expr {$y + $long}]
    } else {
        paint_box $layer [expr {$x - $long}] [expr {$y - $short}] [expr {$x + $long}] [expr {$y + $short}]
    }
}

proc via {x y {m1 v} {m2 h}} {
    pad metal1 $x $y $m1
    pad metal2 $x $y $m2
    paint_box via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc hwire {y x0 x1 {width 0.3}} {
    set h [expr {$width / 2.0}]
    paint_box metal2 [expr {min($x0, $x1) - 0.15}] [expr {$y - $h}] \
        [expr {max($x0, $x1) + 0.15}] [expr {$y + $h}]
}

proc vwire {layer x y0 y1 {width 0.3}} {
    set h [expr {$width / 2.0}]
    paint_box $layer [expr {$x - $h}] [expr {min($y0, $y1) - 0.15}] \
        [expr {$x + $h}] [expr {max($y0, $y1) + 0.15}]
}

# m2 track over a device with a via on each listed stripe
proc track {name y stripes x0 x1 {width 0.3}} {
    hwire $y $x0 $x1 $width
    foreach i $stripes {
        via [sx $name $i] $y
    }
}

proc tap {type x0 x1 y} {
    if {$type eq "n"} {
        set diff nsubdiff
        set cont nsubdiffcont
    } else {
        set diff psubdiff
        set cont psubdiffcont
    }
    paint_box $diff $x0 [expr {$y - 0.205}] $x1 [expr {$y + 0.205}]
    paint_box $cont [expr {$x0 + 0.12}] [expr {$y - 0.085}] [expr {$x1 - 0.12}] [expr {$y + 0.085}]
    paint_box locali [expr {$x0 + 0.04}] [expr {$y - 0.085}] [expr {$x1 - 0.04}] [expr {$y + 0.085}]
    paint_box mcon [expr {$x0 + 0.12}] [expr {$y - 0.085}] [expr {$x1 - 0.12}] [expr {$y + 0.085}]
    paint_box metal1 $x0 [expr {$y - 0.2}] $x1 [expr {$y + 0.2}]
}

proc pin {name layer x0 y0 x1 y1} {
    box [um $x0] [um $y0] [um $x1] [um $y1]
    label $name c $layer
    port make
}

# floorplan, rows from the bottom

set y_tap_e 1.0
set y_e 6.0
set y_tap_de 10.9
set y_d 14.9
set y_tap_d 18.9
set y_c 22.7
set y_tap_b 27.9
set y_b 33.0
set y_a 42.2
set y_tap_a 47.3

# left channel trunks
set x_supply 0.6
set x_adapt 1.4
set x_tail 2.2
set x_f1 3.0
set x_f2 3.8

# right channel trunks
set x_mirror 32.2
set x_a 33.0

# row a: mirror load and its cascodes
device ml sky130_fd_pr__pfet_01v8_lvt 8 2 8 5.5 $y_a
set x_jog [expr {[sx ml 8] + 0.6}]
device mk1 sky130_fd_pr__pfet_01v8_lvt 4 1 2 [expr {$x_jog + 0.6}] $y_a
device mk2 sky130_fd_pr__pfet_01v8_lvt 4 1 2 [expr {[sx mk1 2] + 1.0}] $y_a

# row b: tail source, adaptive tail and its diode
device mt sky130_fd_pr__pfet_01v8_lvt 8 2 2 5.5 $y_b
device ma sky130_fd_pr__pfet_01v8_lvt 8 1 8 [expr {[sx mt 2] + 1.0}] $y_b

# row c: input pair with end dummies
set x_well_tap 5.3
device mi sky130_fd_pr__pfet_01v8_lvt 5 1 10 6.3 $y_c

# row d: folding sinks and cascodes
device ms sky130_fd_pr__nfet_01v8 6 2 4 5.5 $y_d
set x_mc [expr {[sx ms 4] + 1.0}]
device mc1 sky130_fd_pr__nfet_01v8 1 1 4 $x_mc [expr {$y_d + 1.5}]
device mc2 sky130_fd_pr__nfet_01v8 1 1 4 $x_mc [expr {$y_d - 1.5}]

# row e: adaptive bias sinks and mirror
device mas sky130_fd_pr__nfet_01v8 8 1 4 5.5 $y_e
device mn sky130_fd_pr__nfet_01v8 8 1 8 [expr {[sx mas 4] + 1.0}] $y_e

# wells and taps
set x_right_a [expr {[sx mk2 2] + 0.3}]
paint_box nwell 4.6 [expr {$y_tap_b - 0.5}] [expr {$x_right_a + 0.5}] [expr {$y_tap_a + 0.5}]
paint_box nwell 4.8 [expr {$y_c - 3.3}] [expr {[sx mi 10] + 0.5}] [expr {$y_c + 3.3}]
tap n 5.0 $x_right_a $y_tap_a
tap n 5.0 [expr {[sx ma 8] + 0.6}] $y_tap_b
tap p 5.0 [expr {[sx mi 10] + 0.5}] $y_tap_d
tap p 5.0 [expr {[sx mc1 4] + 0.6}] $y_tap_de
tap p 5.0 [expr {[sx mn 8] + 0.6}] $y_tap_e

# input pair well tap, a vertical strip tied to tail
paint_box nsubdiff [expr {$x_well_tap - 0.205}] [expr {$y_c - 2.5}] [expr {$x_well_tap + 0.205}] [expr {$y_c + 2.5}]
paint_box nsubdiffcont [expr {$x_well_tap - 0.085}] [expr {$y_c - 2.38}] [expr {$x_well_tap + 0.085}] [expr {$y_c + 2.38}]
paint_box locali [expr {$x_well_tap - 0.085}] [expr {$y_c - 2.46}] [expr {$x_well_tap + 0.085}] [expr {$y_c + 2.46}]
paint_box mcon [expr {$x_well_tap - 0.085}] [expr {$y_c - 2.38}] [expr {$x_well_tap + 0.085}] [expr {$y_c + 2.38}]
paint_box metal1 [expr {$x_well_tap - 0.15}] [expr {$y_c - 2.5}] [expr {$x_well_tap + 0.15}] [expr {$y_c + 2.5}]

# supply rails on metal2 over the tap metal
# rails b and e reach their taps through the source vias
foreach {y x1 end_via} [list $y_tap_a $x_right_a 1 $y_tap_b [expr {[sx ma 8] + 0.6}] 0 \
        $y_tap_d [expr {[sx mi 10] + 0.5}] 1 $y_tap_de [expr {[sx mc1 4] + 0.6}] 1 \
        $y_tap_e [expr {[sx mn 8] + 0.6}] 0] {
    paint_box metal2 0 [expr {$y - 0.2}] $x1 [expr {$y + 0.2}]
    if {$end_via} {
        via [expr {$x1 - 0.3}] $y
    }
    via $x_supply $y
}
vwire metal1 $x_supply $y_tap_b $y_tap_a 0.4
vwire metal1 $x_supply $y_tap_e $y_tap_d 0.4

# row a wiring
track ml [expr {$y_a + 3.2}] {0 2 4 6 8} [sx ml 0] [sx ml 8]
foreach i {0 4 8} {
    vwire metal2 [sx ml $i] [expr {$y_a + 3.2}] $y_tap_a
    via [sx ml $i] $y_tap_a
}
track ml [expr {$y_a + 1.5}] {1 7} [sx ml 1] [sx mk1 2]
track mk1 [expr {$y_a + 1.5}] {0 2} [sx mk1 0] [sx mk1 2]
track ml [expr {$y_a + 0.5}] {3 5} [sx ml 3] [sx mk2 2]
track mk2 [expr {$y_a + 0.5}] {0 2} [sx mk2 0] [sx mk2 2]
track mk1 [expr {$y_a - 0.5}] {1} $x_jog $x_mirror
track mk2 [expr {$y_a - 1.5}] {1} [sx mk2 1] $x_a
via $x_jog [expr {$y_a - 0.5}]
via $x_mirror [expr {$y_a - 0.5}]
via $x_a [expr {$y_a - 1.5}]

# mirror: mirror gates down the jog
strap ml bottom 0 7
set y_x1_strap [pad_y ml bottom]
paint_box metal1 [sx ml 7] [expr {$y_x1_strap - 0.115}] [expr {$x_jog + 0.15}] [expr {$y_x1_strap + 0.115}]
vwire metal1 $x_jog $y_x1_strap [expr {$y_a - 0.5}]

# pcas
strap mk1 top 0 1
strap mk2 top 0 1
paint_box metal1 [sx mk1 1] [expr {[pad_y mk1 top] - 0.115}] [sx mk2 1] [expr {[pad_y mk1 top] + 0.115}]
via [pad_x mk1 0] [pad_y mk1 top] h
hwire [pad_y mk1 top] 0 [pad_x mk1 0]
pin PCAS metal2 0 [expr {[pad_y mk1 top] - 0.15}] 0.5 [expr {[pad_y mk1 top] + 0.15}]

# row b wiring
strap mt top 0 1
via [pad_x mt 0] [pad_y mt top] h
hwire [pad_y mt top] 0 [pad_x mt 0]
pin PBIAS metal2 0 [expr {[pad_y mt top] - 0.15}] 0.5 [expr {[pad_y mt top] + 0.15}]

track mt [expr {$y_b + 1.0}] {1} $x_tail [sx ma 7]
track ma [expr {$y_b + 1.0}] {5 7} $x_tail [sx ma 7]
via $x_tail [expr {$y_b + 1.0}]
track mt [expr {$y_b - 2.0}] {0 2} [sx mt 0] [sx ma 8]
track ma [expr {$y_b - 2.0}] {0 2 4 6 8} [sx mt 0] [sx ma 8]
foreach i {6 8} {
    vwire metal2 [sx ma $i] [expr {$y_b - 2.0}] $y_tap_b
    via [sx ma $i] $y_tap_b
}

# adapt: diode strap on the bottom, out to the left trunk
strap ma bottom 0 7
diode ma bottom 1
diode ma bottom 3
via [pad_x ma 0] [pad_y ma bottom] h
hwire [pad_y ma bottom] $x_adapt [pad_x ma 0]
via $x_adapt [pad_y ma bottom]

# row c wiring
track mi [expr {$y_c + 1.4}] {0 1 3 5 7 9 10} $x_tail [sx mi 10]
via $x_well_tap [expr {$y_c + 1.4}]
via $x_tail [expr {$y_c + 1.4}]
track mi $y_c {2 8} $x_f1 [sx mi 8]
via $x_f1 $y_c
track mi [expr {$y_c - 1.4}] {4 6} $x_f2 [sx mi 6]
via $x_f2 [expr {$y_c - 1.4}]
vwire metal1 $x_tail [expr {$y_c + 1.4}] [expr {$y_b + 1.0}]

# fb on top, vref on the bottom
set y_fb [pad_y mi top]
strap mi top 1 2
strap mi top 7 8
via [sx mi 2] $y_fb h
via [sx mi 8] $y_fb h
hwire $y_fb 0 [sx mi 8]
pin FB metal2 0 [expr {$y_fb - 0.15}] 0.5 [expr {$y_fb + 0.15}]
set y_vref [pad_y mi bottom]
strap mi bottom 3 6
via [sx mi 5] $y_vref h
hwire $y_vref 0 [sx mi 5]
pin VREF metal2 0 [expr {$y_vref - 0.15}] 0.5 [expr {$y_vref + 0.15}]

# dummy gates to their tail stripes
foreach {i j side} {0 0 -1 10 9 1} {
    set x [sx mi $i]
    set xp [pad_x mi $j]
    paint_box metal1 [expr {$x + $side * 0.115}] [expr {$y_c + 2.5}] $xp [expr {$y_fb + 0.115}]
}

# row d wiring
strap ms top 0 3
via [pad_x ms 0] [pad_y ms top] h
hwire [pad_y ms top] 0 [pad_x ms 0]
pin NBIAS metal2 0 [expr {[pad_y ms top] - 0.15}] 0.5 [expr {[pad_y ms top] + 0.15}]

track ms [expr {$y_d + 1.72}] {0 4} $x_f1 [sx mc1 4] 0.28
track mc1 [expr {$y_d + 1.72}] {0 2 4} $x_f1 [sx mc1 4] 0.28
via $x_f1 [expr {$y_d + 1.72}]
track mc1 [expr {$y_d + 1.28}] {1 3} [sx mc1 1] $x_mirror 0.28
via $x_mirror [expr {$y_d + 1.28}]
track ms [expr {$y_d - 1.28}] {2} $x_f2 [sx mc2 4] 0.28
track mc2 [expr {$y_d - 1.28}] {0 2 4} $x_f2 [sx mc2 4] 0.28
via $x_f2 [expr {$y_d - 1.28}]
track mc2 [expr {$y_d - 1.72}] {1 3} [sx mc2 1] $x_a 0.28
via $x_a [expr {$y_d - 1.72}]
track ms [expr {$y_d - 2.6}] {1 3} [sx ms 1] [sx ms 3]
foreach i {1 3} {
    vwire metal2 [sx ms $i] [expr {$y_d - 2.6}] $y_tap_de
    via [sx ms $i] $y_tap_de
}

# ncas: the facing gate rows of the two cascodes as one plate
paint_box metal1 [expr {[sx mc1 0] + 0.165}] [expr {$y_d - 0.84}] [expr {[sx mc1 4] - 0.165}] [expr {$y_d + 0.84}]
via [pad_x mc1 1] $y_d
hwire $y_d 0 [pad_x mc1 1]
pin NCAS metal2 0 [expr {$y_d - 0.15}] 0.5 [expr {$y_d + 0.15}]

vwire metal1 $x_mirror [expr {$y_d + 1.28}] [expr {$y_a - 0.5}]
vwire metal1 $x_a [expr {$y_d - 1.72}] [expr {$y_a - 1.5}]

# row e wiring
strap mas top 0 3
strap mn top 0 7
paint_box metal1 [sx mas 3] [expr {[pad_y mas top] - 0.115}] [sx mn 1] [expr {[pad_y mas top] + 0.115}]
diode mn top 1
diode mn top 3
via [pad_x mas 0] [pad_y mas top] h
hwire [pad_y mas top] 0 [pad_x mas 0]
pin IADP metal2 0 [expr {[pad_y mas top] - 0.15}] 0.5 [expr {[pad_y mas top] + 0.15}]

track mas [expr {$y_e + 2.4}] {0 4} $x_f1 [sx mas 4]
via $x_f1 [expr {$y_e + 2.4}]
track mas [expr {$y_e + 0.8}] {2} $x_f2 [sx mas 2]
via $x_f2 [expr {$y_e + 0.8}]
track mn [expr {$y_e - 0.8}] {5 7} $x_adapt [sx mn 7]
via $x_adapt [expr {$y_e - 0.8}]
track mas [expr {$y_e - 2.4}] {1 3} [sx mas 1] [sx mn 8]
track mn [expr {$y_e - 2.4}] {0 2 4 6 8} [sx mas 1] [sx mn 8]
foreach x [list [sx mas 1] [sx mn 0] [sx mn 4] [sx mn 8]] {
    vwire metal2 $x [expr {$y_e - 2.4}] $y_tap_e
    via $x $y_tap_e
}

vwire metal1 $x_f1 [expr {$y_e + 2.4}] $y_c
vwire metal1 $x_f2 [expr {$y_e + 0.8}] [expr {$y_c - 1.4}]
vwire metal1 $x_adapt [expr {$y_e - 0.8}] [pad_y ma bottom]

pin VIN metal2 0 [expr {$y_tap_a - 0.2}] 0.5 [expr {$y_tap_a + 0.2}]
pin VSS metal2 0 [expr {$y_tap_e - 0.2}] 0.5 [expr {$y_tap_e + 0.2}]

# miller capacitor, 2 x 2, bottom plate contacts facing the middle
set x_cap 34.5
set cap_dx 30.0
set cap_dy 29.4
set cx_left [expr {$x_cap + 14.63}]
set cx_right [expr {$cx_left + $cap_dx}]
set cy_low 13.9
set cy_high [expr {$cy_low + $cap_dy}]
set n 1
foreach cx [list $cx_left $cx_right] {
    foreach cy [list $cy_low $cy_high] {
        box 0 0 0 0
        magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 cc$n w 27.4 l 27.4
        select cell cc$n
        if {$cx == $cx_right} {
            sideways
        }
        move to [um [expr {$cx - 14.63}]] [um [expr {$cy - 13.9}]]
        select clear
        incr n
    }
}
set x_cap_right [expr {$cx_right + 14.63}]
paint_box metal3 $x_cap 0 $x_cap_right [expr {$cy_high + 13.9}]

# top plates joined on metal4
foreach cx [list [expr {$cx_left - 8.0}] [expr {$cx_right + 8.0}]] {
    paint_box metal4 [expr {$cx - 1.0}] [expr {$cy_low + 12.0}] [expr {$cx + 1.0}] [expr {$cy_high - 12.0}]
}
set y_bar [expr {($cy_low + $cy_high) / 2.0}]
paint_box metal4 [expr {$cx_left - 8.0}] [expr {$y_bar - 0.3}] [expr {$cx_right + 8.0}] [expr {$y_bar + 0.3}]

# a up to the top plate beside the array
set y_stack $y_b
via $x_a $y_stack
paint_box metal2 [expr {$x_a - 0.3}] [expr {$y_stack - 0.3}] [expr {$x_a + 0.3}] [expr {$y_stack + 0.3}]
paint_box via2 [expr {$x_a - 0.14}] [expr {$y_stack - 0.14}] [expr {$x_a + 0.14}] [expr {$y_stack + 0.14}]
# a narrow metal3 keeps 1.2 um to the bottom plates and 1.34 um to the mim layer,
# and its height makes up the minimum area
paint_box metal3 [expr {$x_a - 0.2}] [expr {$y_stack - 0.32}] [expr {$x_a + 0.2}] [expr {$y_stack + 0.32}]
paint_box via3 [expr {$x_a - 0.16}] [expr {$y_stack - 0.16}] [expr {$x_a + 0.16}] [expr {$y_stack + 0.16}]
paint_box metal4 [expr {$x_a - 0.4}] [expr {$y_stack - 0.4}] [expr {$cx_left - 10.0}] [expr {$y_stack + 0.4}]

pin A metal2 [expr {$x_a - 0.15}] [expr {$y_a - 1.65}] [expr {$x_a + 0.15}] [expr {$y_a - 1.35}]
pin VOUT metal3 [expr {$x_cap_right - 1.0}] 0 $x_cap_right 1.0

select top cell
writeall force
gds write ../../gds/nelvo_ea.gds
quit -noprompt
