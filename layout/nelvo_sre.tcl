# load would read the last run's nelvo_sre.mag and paint over it
file delete -force nelvo_sre.mag
load nelvo_sre
cellname delete (UNNAMED)
units microns
snap internal

proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc via1 {x y} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc device {name type x y args} {
    box ${x}um ${y}um ${x}um ${y}um
    magic::gencell sky130::$type $name {*}$args guard 0
}

proc pin {name index layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    port make $index
}

# the generated devices overlap by one contact column, so each row is one
# continuous diffusion with a uniform poly pitch
set mirror_pitch 0.79
set shunt_pitch 2.29
set lvt sky130_fd_pr__nfet_01v8_lvt

# shunt row
device xs0 sky130_fd_pr__nfet_01v8 0 0 w 4 l 2 nf 1 topc 0 botc 1
device xsa sky130_fd_pr__nfet_01v8 $shunt_pitch 0 w 4 l 2 nf 4 topc 0 botc 1

# mirror row, m m d m m between dummies
set column 1
foreach name {xm1 xm2 xd xm3 xm4} {
    device $name $lvt [expr {$column * $mirror_pitch}] 5.60 w 4 l 0.5 nf 2 topc 1 botc 0
    incr column 2
}

# the dummies take their gate contact at the bottom, to the vss strap, and sit
# 0.31 um lower so that their diffusion lines up with the mirror's
device dummy_left $lvt 0 5.29 w 4 l 0.5 nf 1 topc 0 botc 1
device dummy_right $lvt [expr {11 * $mirror_pitch}] 5.29 w 4 l 0.5 nf 1 topc 0 botc 1

# substrate tap and vss strap
rect psd 0 4.72 11.74 5.13
rect psc 0.12 4.84 11.62 5.01
rect locali 0.04 4.84 11.70 5.01
rect mcon 0.20 4.84 11.54 5.01
rect metal1 0 4.60 11.74 5.57

# sources to vss
foreach k {0 1 3 5 7 9 11 12} {
    set x [expr {$k * $mirror_pitch}]
    rect metal1 [expr {$x + 0.03}] 5.50 [expr {$x + 0.26}] 5.80
}
foreach i {1 3 5} {
    set x [expr {$i * $shunt_pitch}]
    rect metal1 [expr {$x + 0.03}] 4.40 [expr {$x + 0.26}] 4.65
}

# mirror gates and diode drain
rect metal1 1.10 9.89 10.62 10.17
rect metal1 4.77 9.70 5.00 9.92

# mirror drains to g
rect metal2 1.50 7.57 8.27 7.89
foreach k {2 4 8 10} {
    via1 [expr {$k * $mirror_pitch + 0.145}] 7.73
}

# shunt drains to sns
rect metal2 0 2.28 10.62 2.60
foreach i {0 2 4} {
    via1 [expr {$i * $shunt_pitch + 0.145}] 2.44
}
rect metal2 10.30 2.28 10.62 10.19
via1 10.46 10.03

# shunt gates
rect metal1 0.31 0.05 2.27 0.28
rect metal1 2.60 0.05 11.43 0.28

# ports
pin VSS 1 metal1 0.40 4.60 11.34 5.57
pin G 2 metal2 1.50 7.57 8.27 7.89
pin SNS 3 metal1 1.10 9.89 10.62 10.17
pin NBIAS 4 metal1 0.31 0.05 2.27 0.28
pin NA 5 metal1 2.60 0.05 11.43 0.28

# gds write alone leaves the generated devices out
writeall force
gds write ../../gds/nelvo_sre.gds
quit -noprompt
