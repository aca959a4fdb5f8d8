# dss_slice layout: bits 7 and 8 across the deep n-well edge, bit 8's shifters and their MIMs

# column tile: row-15 cell, precharge, write driver and sense amplifier at one column pitch,
# tile-local um from the bottom left
set col_pitch 4.42
set col_height 20.2

proc col_g {v} { format %.3fum [expr {round($v * 200) / 200.0}] }
proc col_r {layer x1 y1 x2 y2} {
    global col_ox col_oy
    box [col_g [expr {$col_ox + $x1}]] [col_g [expr {$col_oy + $y1}]] [col_g [expr {$col_ox + $x2}]] [col_g [expr {$col_oy + $y2}]]
    paint $layer
}
# contact column across diffusion y1..y2 at x centre xc, li over it; returns the li's y range
proc col_dc {type xc y1 y2} {
    set n [expr {int(($y2 - $y1 - 0.27) / 0.34 + 1e-6) + 1}]
    set span [expr {0.17 + ($n - 1) * 0.34}]
    set c0 [expr {($y1 + $y2) / 2.0 - $span / 2.0}]
    col_r li [expr {$xc - 0.085}] [expr {$c0 - 0.08}] [expr {$xc + 0.085}] [expr {$c0 + $span + 0.08}]
    for {set i 0} {$i < $n} {incr i} {
        set yb [expr {$c0 + $i * 0.34}]
        col_r $type [expr {$xc - 0.085}] $yb [expr {$xc + 0.085}] [expr {$yb + 0.17}]
    }
    return [list [expr {$c0 - 0.08}] [expr {$c0 + $span + 0.08}]]
}
# poly contact: cut, poly pad, li pad; dir h or v is the side of the 0.08 enclosures
proc col_pc {xc yc dir} {
    if {$dir eq "h"} { set px 0.165; set py 0.135; set lx 0.165; set ly 0.085 } else { set px 0.135; set py 0.165; set lx 0.085; set ly 0.165 }
    col_r poly [expr {$xc - $px}] [expr {$yc - $py}] [expr {$xc + $px}] [expr {$yc + $py}]
    col_r li [expr {$xc - $lx}] [expr {$yc - $ly}] [expr {$xc + $lx}] [expr {$yc + $ly}]
    col_r pc [expr {$xc - 0.085}] [expr {$yc - 0.085}] [expr {$xc + 0.085}] [expr {$yc + 0.085}]
}
proc col_mc {xc yc} {
    col_r m1 [expr {$xc - 0.145}] [expr {$yc - 0.145}] [expr {$xc + 0.145}] [expr {$yc + 0.145}]
    col_r mcon [expr {$xc - 0.085}] [expr {$yc - 0.085}] [expr {$xc + 0.085}] [expr {$yc + 0.085}]
}
proc col_v1 {xc yc} {
    col_r m1 [expr {$xc - 0.13}] [expr {$yc - 0.16}] [expr {$xc + 0.13}] [expr {$yc + 0.16}]
    col_r m2 [expr {$xc - 0.13}] [expr {$yc - 0.16}] [expr {$xc + 0.13}] [expr {$yc + 0.16}]
    col_r via1 [expr {$xc - 0.13}] [expr {$yc - 0.13}] [expr {$xc + 0.13}] [expr {$yc + 0.13}]
}
proc col_v2 {xc yc} {
    col_r m2 [expr {$xc - 0.14}] [expr {$yc - 0.185}] [expr {$xc + 0.14}] [expr {$yc + 0.185}]
    col_r m3 [expr {$xc - 0.165}] [expr {$yc - 0.165}] [expr {$xc + 0.165}] [expr {$yc + 0.165}]
    col_r via2 [expr {$xc - 0.14}] [expr {$yc - 0.14}] [expr {$xc + 0.14}] [expr {$yc + 0.14}]
}
proc col_v3 {xc yc} {
    col_r m3 [expr {$xc - 0.16}] [expr {$yc - 0.19}] [expr {$xc + 0.16}] [expr {$yc + 0.19}]
    col_r m4 [expr {$xc - 0.165}] [expr {$yc - 0.165}] [expr {$xc + 0.165}] [expr {$yc + 0.165}]
    col_r via3 [expr {$xc - 0.16}] [expr {$yc - 0.16}] [expr {$xc + 0.16}] [expr {$yc + 0.16}]
}
# gate: channel x1..x2 centred on yc, width w, poly from y1 to y2 (at least the 0.13 end caps)
proc col_gate {dtype x1 x2 yc w {y1 {}} {y2 {}}} {
    set b [expr {$yc - $w / 2.0}]; set t [expr {$yc + $w / 2.0}]
    if {$y1 eq {}} { set y1 [expr {$b - 0.13}] }
    if {$y2 eq {}} { set y2 [expr {$t + 0.13}] }
    col_r $dtype [expr {$x1 - 0.25}] $b [expr {$x2 + 0.25}] $t
    col_r poly $x1 $y1 $x2 $y2
}
# rail strap: m1 rail to m3 strap at x
proc col_strap {x y} {
    col_v1 $x $y
    col_v2 $x $y
    col_r m3 0 [expr {$y - 0.15}] $::col_pitch [expr {$y + 0.15}]
}

# the tile; nets maps vh vl bl blb wl pre_n wt wf wen saen sadone ot_n of_n to top-level names
proc dss_col {ox oy nets} {
    global col_ox col_oy col_pitch col_height
    set col_ox $ox; set col_oy $oy
    set P $col_pitch

    # sense amplifier: strobe nands (S5, n; S4, p), sense inverters and tail (S3),
    # input pair and latch n (S2), latch p and reset (S1)

    # S5: ot_n |t| s0 |sadone| vl |sadone| s0 |f| of_n, the foot in two fingers of 1.0
    col_gate ndiff 1.37 1.52 2.0 2.0 0.87 5.195
    col_gate ndiff 1.86 2.01 2.0 1.0 1.37 4.68
    col_gate ndiff 2.29 2.44 2.0 1.0 1.37 4.68
    col_gate ndiff 2.78 2.93 2.0 2.0 0.87 5.195
    col_r ndiff 1.08 1.0 1.37 3.0
    col_r ndiff 2.93 1.0 3.22 3.0
    col_dc ndc 1.225 1.0 3.0
    col_dc ndc 1.69 1.5 2.5
    col_dc ndc 2.15 1.5 2.5
    col_dc ndc 2.61 1.5 2.5
    col_dc ndc 3.075 1.0 3.0
    # s0 link below, outputs down to metal 2 at the bottom edge
    col_r li 1.605 0.55 1.775 1.6
    col_r li 2.525 0.55 2.695 1.6
    col_r li 1.605 0.55 2.695 0.72
    foreach x {1.225 3.075} {
        col_r li [expr {$x - 0.085}] 0.25 [expr {$x + 0.085}] 1.1
        col_mc $x 0.335
        col_v1 $x 0.335
        col_r m2 [expr {$x - 0.13}] 0 [expr {$x + 0.13}] 0.495
    }
    # substrate tap and vl rail
    col_r psd 0.45 1.79 0.78 2.21
    col_r li 0.53 1.835 0.70 2.165
    col_r psc 0.53 1.915 0.70 2.085
    col_r m1 0 1.885 $P 2.115
    col_mc 0.615 2.0
    col_mc 2.15 2.0
    col_strap 3.9 2.0

    # S4/S5 row: sadone contact on a bridge, ot_n and of_n links
    col_r poly 1.86 3.05 2.44 3.32
    col_pc 2.15 3.185 h
    col_r li 1.14 3.1 1.775 3.27
    col_r li 1.14 2.9 1.31 3.27
    col_r li 2.525 3.1 3.16 3.27
    col_r li 2.99 2.9 3.16 3.27
    col_mc 2.15 3.185
    col_v1 2.15 3.185
    col_v2 2.15 3.185
    col_r m3 0 3.035 $P 3.335

    # S4: t |MPST| vh |MPOT0| ot_n |MPOT1| vh |MPOF1| of_n |MPOF0| vh |MPSF| f; 0.42 but the sadone pull-ups
    col_gate pdiff 0.88 1.03 4.05 0.42 3.50 6.685
    col_gate pdiff 1.37 1.52 4.05 0.42
    col_gate pdiff 1.86 2.01 4.05 1.0
    col_gate pdiff 2.29 2.44 4.05 1.0
    col_gate pdiff 2.78 2.93 4.05 0.42
    col_gate pdiff 3.27 3.42 4.05 0.42 3.50 6.715
    col_r pdiff 0.59 3.84 0.88 4.26
    col_r pdiff 3.42 3.84 3.71 4.26
    col_dc pdc 0.735 3.84 4.26
    col_dc pdc 1.2 3.84 4.26
    col_dc pdc 1.69 3.84 4.26
    col_dc pdc 2.15 3.55 4.55
    col_dc pdc 2.61 3.84 4.26
    col_dc pdc 3.1 3.84 4.26
    col_dc pdc 3.565 3.84 4.26
    col_r li 1.605 3.1 1.775 3.95
    col_r li 2.525 3.1 2.695 3.95
    # n-tap, vh rail, n-well
    col_r nsd 3.99 3.80 4.24 4.30
    col_r li 4.03 3.885 4.20 4.215
    col_r nsc 4.03 3.965 4.20 4.135
    col_r m1 0 3.935 $P 4.165
    foreach x {1.2 2.15 3.1 4.115} { col_mc $x 4.05 }
    col_strap 3.9 4.05
    col_r nwell 0 3.37 $P 4.73

    # S3/S4 row: t and f to the nand gates, saen to the tail
    col_pc 1.445 5.03 v
    col_r li 0.65 4.945 1.61 5.115
    col_r li 0.65 4.1 0.82 5.5
    col_r poly 1.86 4.895 2.44 5.165
    col_pc 2.15 5.03 h
    col_pc 2.855 5.03 v
    col_r li 2.69 4.945 3.65 5.115
    col_r li 3.48 4.1 3.65 5.5
    col_mc 2.15 5.03
    col_v1 2.15 5.03
    col_v2 2.15 5.03
    col_r m3 0 4.88 $P 5.18
    col_r m2 2.08 5.03 2.22 10.1

    # S3: t |MNST| vl |MNT| ns |MNT| vl |MNSF| f
    col_gate ndiff 0.88 1.03 5.77 0.84 3.50 6.685
    col_gate ndiff 1.86 2.01 5.77 0.5 4.895 6.15
    col_gate ndiff 2.29 2.44 5.77 0.5 4.895 6.15
    col_gate ndiff 3.27 3.42 5.77 0.84 3.50 6.715
    col_r ndiff 0.59 5.35 0.88 6.19
    col_r ndiff 1.03 5.52 1.86 6.02
    col_r ndiff 2.44 5.52 3.27 6.02
    col_r ndiff 3.42 5.35 3.71 6.19
    col_dc ndc 0.735 5.35 6.19
    col_dc ndc 1.445 5.52 6.02
    col_dc ndc 2.15 5.52 6.02
    col_dc ndc 2.855 5.52 6.02
    col_dc ndc 3.565 5.35 6.19
    col_r m1 0 5.655 $P 5.885
    foreach x {0.385 1.445 2.855} { col_mc $x 5.77 }
    col_strap 3.9 5.77

    # S2/S3 row: o1 and o2 to the sense inverters, bl and blb to the input pair, ns down
    col_pc 0.955 6.55 v
    col_r li 0.87 6.385 1.16 6.715
    col_r li 0.99 6.385 1.16 7.1
    col_r poly 1.58 6.385 2.01 6.715
    col_r li 1.55 6.465 1.88 6.635
    col_r pc 1.63 6.465 1.80 6.635
    col_mc 1.715 6.55
    col_r m1 0.89 6.435 1.86 6.665
    col_v1 1.02 6.55
    col_r poly 2.29 6.385 2.72 6.715
    col_r li 2.42 6.465 2.75 6.635
    col_r pc 2.50 6.465 2.67 6.635
    col_mc 2.585 6.55
    col_r m1 2.44 6.435 3.41 6.665
    col_v1 3.28 6.55
    col_pc 3.345 6.55 v
    col_r li 3.14 6.385 3.43 6.715
    col_r li 3.14 6.385 3.31 7.1
    col_r li 2.065 5.9 2.235 7.0

    # S2: dummy | o1 |MN3| nx1 |MN1| ns |MN2| nx2 |MN4| o2 | dummy
    col_gate ndiff 1.22 1.37 7.35 0.64 6.90 8.34
    col_gate ndiff 1.71 2.01 7.35 1.0 6.67 7.98
    col_gate ndiff 2.29 2.59 7.35 1.0 6.67 7.98
    col_gate ndiff 2.93 3.08 7.35 0.64 6.90 8.34
    col_r ndiff 0.93 7.03 1.22 7.67
    col_r ndiff 3.08 7.03 3.37 7.67
    col_r poly 0.705 6.93 0.855 7.80
    col_r poly 3.445 6.93 3.595 7.80
    col_dc ndc 1.075 7.03 7.67
    col_dc ndc 1.54 7.03 7.67
    col_dc ndc 2.15 6.85 7.85
    col_dc ndc 2.76 7.03 7.67
    col_dc ndc 3.225 7.03 7.67
    # p-tap of the S2/S3 well, down to the S3 rail
    col_r psd 0.26 7.10 0.55 7.60
    col_r li 0.30 5.685 0.47 7.515
    col_r psc 0.30 7.265 0.47 7.435
    # nx1 and nx2 up on metal 2
    foreach x {1.54 2.76} {
        col_mc $x 7.35
        col_v1 $x 7.35
        col_r m2 [expr {$x - 0.07}] 7.35 [expr {$x + 0.07}] 9.05
        col_v1 $x 9.05
    }

    # S1/S2 rows: poly jogs (P), o2 on metal 1 (B), o1 on li (A), nx1 and nx2 on metal 1 (N)
    col_r poly 1.22 8.19 2.01 8.34
    col_r poly 2.29 8.19 3.08 8.34
    col_r poly 1.66 8.19 2.01 9.33
    col_r poly 2.29 8.19 2.64 9.33
    col_r li 1.67 8.415 2.0 8.585
    col_r pc 1.75 8.415 1.92 8.585
    col_mc 1.835 8.5
    col_r m1 1.69 8.355 3.37 8.645
    col_r li 2.765 8.415 2.935 9.4
    col_r li 3.14 7.5 3.31 8.585
    col_mc 2.85 8.5
    col_mc 3.225 8.5
    col_r li 0.99 8.765 2.55 8.935
    col_r li 2.38 8.685 2.55 9.015
    col_r pc 2.38 8.765 2.55 8.935
    col_r li 0.99 7.5 1.16 8.935
    col_r li 1.365 8.765 1.535 9.4
    col_r m1 0.40 8.935 1.67 9.165
    col_r m1 2.63 8.935 3.90 9.165
    col_r li 0.43 8.965 0.60 9.4
    col_r li 3.70 8.965 3.87 9.4
    col_mc 0.515 9.05
    col_mc 3.785 9.05

    # S1: dummy | nx1 |R3| vh |R1| o1 |P3| vh |P4| o2 |R2| vh |R4| nx2 | dummy
    col_gate pdiff 0.66 0.81 9.52 0.42 9.18 10.0
    col_gate pdiff 1.09 1.24 9.52 0.42 9.18 10.0
    col_gate pdiff 1.66 2.01 9.52 0.64
    col_gate pdiff 2.29 2.64 9.52 0.64
    col_gate pdiff 3.06 3.21 9.52 0.42 9.18 10.0
    col_gate pdiff 3.49 3.64 9.52 0.42 9.18 10.0
    col_r pfetlvt 1.66 9.2 2.01 9.84
    col_r pfetlvt 2.29 9.2 2.64 9.84
    col_r pdiff 0.37 9.31 0.66 9.73
    col_r pdiff 3.64 9.31 3.93 9.73
    col_r poly 0.145 9.18 0.295 9.86
    col_r poly 4.005 9.18 4.155 9.86
    col_dc pdc 0.515 9.31 9.73
    col_dc pdc 0.95 9.31 9.73
    col_dc pdc 1.45 9.31 9.73
    col_dc pdc 2.15 9.2 9.84
    col_dc pdc 2.85 9.31 9.73
    col_dc pdc 3.35 9.31 9.73
    col_dc pdc 3.785 9.31 9.73
    col_r m1 0 9.405 $P 9.635
    foreach x {0.95 2.15 3.35} { col_mc $x 9.52 }
    col_strap 3.9 9.52
    # saen to the reset gates, n-tap above
    col_r poly 0.66 9.965 1.24 10.235
    col_r poly 3.06 9.965 3.64 10.235
    col_pc 0.95 10.1 h
    col_pc 3.35 10.1 h
    col_r m1 0.80 9.985 3.50 10.215
    col_mc 0.95 10.1
    col_mc 3.35 10.1
    col_v1 2.15 10.1
    col_r nsd 2.01 10.12 2.29 10.62
    col_r li 2.065 9.2 2.235 10.535
    col_r nsc 2.065 10.285 2.235 10.455
    col_r nwell 0 9.02 $P 10.8

    # write driver: bl |MNF wf| nw |MNE wen| vl |MNE wen| nw |MNT wt| blb
    col_gate ndiff 1.37 1.52 12.3 2.0 11.17 13.865
    col_gate ndiff 1.86 2.01 12.3 1.5 11.42 13.6
    col_gate ndiff 2.29 2.44 12.3 1.5 11.42 13.6
    col_gate ndiff 2.78 2.93 12.3 2.0 11.17 13.865
    col_r ndiff 1.08 11.3 1.37 13.3
    col_r ndiff 2.93 11.3 3.22 13.3
    col_dc ndc 1.225 11.3 13.3
    col_dc ndc 1.69 11.55 13.05
    col_dc ndc 2.15 11.55 13.05
    col_dc ndc 2.61 11.55 13.05
    col_dc ndc 3.075 11.3 13.3
    col_r li 1.605 11.285 1.775 12.0
    col_r li 2.525 11.285 2.695 12.0
    col_r li 1.605 11.285 2.695 11.455
    col_r psd 0.45 12.09 0.78 12.51
    col_r li 0.53 12.135 0.70 12.465
    col_r psc 0.53 12.215 0.70 12.385
    col_r m1 0 12.185 $P 12.415
    col_mc 0.615 12.3
    col_mc 2.15 12.3
    col_strap 3.9 12.3
    col_mc 1.225 12.9
    col_v1 1.02 12.9
    col_r m1 0.89 12.785 1.37 13.015
    col_mc 3.075 12.9
    col_v1 3.28 12.9
    col_r m1 2.93 12.785 3.41 13.015
    # wf, wen, wt contacts above, down to their metal 3 lines
    col_pc 1.445 13.7 v
    col_r poly 1.86 13.465 2.44 13.735
    col_pc 2.15 13.6 h
    col_pc 2.855 13.7 v
    foreach {x yc yl} {1.445 13.7 11.45 2.15 13.6 12.95 2.855 13.7 13.6} {
        col_mc $x $yc
        col_v1 $x $yc
        col_r m2 [expr {$x - 0.07}] [expr {min($yc, $yl)}] [expr {$x + 0.07}] [expr {max($yc, $yl)}]
        col_v2 $x $yl
        col_r m3 0 [expr {$yl - 0.15}] $P [expr {$yl + 0.15}]
    }

    set col_oy [expr {$oy + 0.15}]
    # precharge: vh |MPB| bl |MPE| blb |MPF| vh, lvt, all on pre_n
    col_gate pdiff 1.285 1.635 14.6 1.0 13.97 15.555
    col_gate pdiff 1.975 2.325 14.6 0.5 14.22 15.555
    col_gate pdiff 2.665 3.015 14.6 1.0 13.97 15.555
    col_r pfetlvt 1.285 14.1 1.635 15.1
    col_r pfetlvt 1.975 14.35 2.325 14.85
    col_r pfetlvt 2.665 14.1 3.015 15.1
    col_r pdiff 0.995 14.1 1.285 15.1
    col_r pdiff 3.015 14.1 3.305 15.1
    col_dc pdc 1.14 14.1 15.1
    col_dc pdc 1.805 14.35 14.85
    col_dc pdc 2.495 14.35 14.85
    col_dc pdc 3.16 14.1 15.1
    col_r nsd 0.45 14.35 0.70 14.85
    col_r li 0.49 14.435 0.66 14.765
    col_r nsc 0.49 14.515 0.66 14.685
    col_r m1 0 14.485 $P 14.715
    foreach x {0.575 1.14 3.16} { col_mc $x 14.6 }
    col_strap 3.9 14.6
    col_r poly 1.285 15.285 3.015 15.555
    col_pc 2.15 15.42 v
    col_mc 2.15 15.42
    col_v1 2.15 15.42
    col_v2 2.15 15.42
    col_r m3 0 15.27 $P 15.57
    col_r li 1.72 14.4 1.89 15.985
    col_r li 2.41 14.4 2.58 15.985
    col_mc 1.805 15.9
    col_v1 1.02 15.9
    col_r m1 0.89 15.785 1.95 16.015
    col_mc 2.495 15.9
    col_v1 3.28 15.9
    col_r m1 2.35 15.785 3.41 16.015

    # cell: p row (MPL, MPR) below, n row (MAL, MNL, MNR, MAR) above, q and qb on li
    col_gate pdiff 1.555 1.805 16.41 0.42 16.07 16.75
    col_gate pdiff 2.495 2.745 16.41 0.42 16.07 16.75
    col_r pdiff 1.265 16.2 1.555 16.62
    col_r pdiff 1.805 16.2 2.495 16.62
    col_r pdiff 2.745 16.2 3.035 16.62
    col_dc pdc 1.41 16.2 16.62
    col_dc pdc 2.15 16.2 16.62
    col_dc pdc 2.89 16.2 16.62
    col_r m1 0 16.295 $P 16.525
    col_mc 2.15 16.41
    col_strap 3.9 16.41
    col_r nwell 0 13.92 $P 16.8
    # inverter gates through the gap, each with a stub to the middle
    col_r poly 1.655 16.75 1.805 17.91
    col_r poly 2.495 16.75 2.645 17.91
    col_r poly 2.015 16.775 2.495 17.105
    col_r pc 2.065 16.855 2.235 17.025
    col_r poly 1.805 17.315 2.285 17.645
    col_r pc 2.065 17.395 2.235 17.565
    col_r li 1.325 16.855 2.315 17.025
    col_r li 1.985 17.395 2.975 17.565
    col_r li 1.325 16.245 1.57 18.365
    col_r li 2.73 16.245 2.975 18.365
    # n row
    col_gate ndiff 1.165 1.315 18.2 0.42 17.86 19.23
    col_gate ndiff 1.655 1.805 18.2 0.84
    col_gate ndiff 2.495 2.645 18.2 0.84
    col_gate ndiff 2.985 3.135 18.2 0.42 17.86 19.23
    col_r ndiff 0.875 17.99 1.165 18.41
    col_r ndiff 1.805 17.78 2.495 18.62
    col_r ndiff 3.135 17.99 3.425 18.41
    col_dc ndc 1.02 17.99 18.41
    col_dc ndc 1.485 17.99 18.41
    col_dc ndc 2.15 17.78 18.62
    col_dc ndc 2.815 17.99 18.41
    col_dc ndc 3.28 17.99 18.41
    foreach x {1.02 3.28} { col_mc $x 18.2; col_v1 $x 18.2 }
    # wordline bar and contact, vl rail above with the tap
    col_r poly 1.165 18.96 3.135 19.23
    col_r li 1.40 18.93 1.57 19.26
    col_r pc 1.40 19.01 1.57 19.18
    col_mc 1.485 19.095
    col_v1 1.485 19.095
    col_r m2 1.415 18.8 1.555 19.095
    col_v2 1.485 18.8
    col_r m3 0 18.65 $P 18.95
    col_r li 2.065 18.5 2.235 19.635
    col_r psd 0.40 19.30 0.70 19.80
    col_r li 0.465 19.385 0.635 19.715
    col_r psc 0.465 19.465 0.635 19.635
    col_r m1 0 19.435 $P 19.665
    col_mc 0.55 19.55
    col_mc 2.15 19.55
    col_strap 3.9 19.55

    set col_oy $oy
    # bitlines on metal 2, the whole column
    col_r m2 0.95 6.39 1.09 $col_height
    col_r m2 3.21 6.39 3.35 $col_height

    # access: rails and pulses on metal 3 at both side edges, bitlines at the top, outputs at the bottom
    set acc [dict create]
    set m3 {vl 2.0 sadone 3.185 vh 4.05 saen 5.03 vl 5.77 vh 9.52 wf 11.45 vl 12.3 wen 12.95 wt 13.6
        vh 14.75 pre_n 15.57 vh 16.56 wl 18.95 vl 19.7}
    foreach {n y} $m3 {
        set t [dict get $nets $n]
        foreach x1 [list 0 [expr {$P - 0.3}]] {
            dict lappend acc $t [list m3 [expr {$ox + $x1}] [expr {$oy + $y - 0.15}] [expr {$ox + $x1 + 0.3}] [expr {$oy + $y + 0.15}]]
        }
    }
    foreach {n x} {bl 1.02 blb 3.28} {
        dict lappend acc [dict get $nets $n] [list m2 [expr {$ox + $x - 0.07}] [expr {$oy + $col_height - 0.3}] [expr {$ox + $x + 0.07}] [expr {$oy + $col_height}]]
    }
    foreach {n x} {ot_n 1.225 of_n 3.075} {
        dict lappend acc [dict get $nets $n] [list m2 [expr {$ox + $x - 0.13}] $oy [expr {$ox + $x + 0.13}] [expr {$oy + 0.3}]]
    }
    return [dict create bbox [list $ox $oy [expr {$ox + $P}] [expr {$oy + $col_height}]] access $acc]
}

# shifter tile: driver band, gap band for the deep n-well edge, keeper band under both MIMs;
# flip 1 mirrors it in y (down-shifters); rst equal to dl is tied inside
namespace eval lshb {
    variable ox 0 base 0 sgn 1
    # mim side, band height, rail and row positions from a band's outer edge
    variable a 7.7
    variable hb 5.3
    variable vp1 0.83
    variable vnw 2.42
}
proc lshb::g {v} { return [format %.3fum [expr {round($v * 200) / 200.0}]] }
proc lshb::sn {v} { return [expr {round($v * 200) / 200.0}] }
proc lshb::P {layer u1 v1 u2 v2} {
    variable ox; variable base; variable sgn
    set ya [expr {$base + $sgn * $v1}]; set yb [expr {$base + $sgn * $v2}]
    box [g [expr {$ox + min($u1, $u2)}]] [g [expr {min($ya, $yb)}]] [g [expr {$ox + max($u1, $u2)}]] [g [expr {max($ya, $yb)}]]
    paint $layer
}
proc lshb::ct {layer u v} { P $layer [expr {$u-0.085}] [expr {$v-0.085}] [expr {$u+0.085}] [expr {$v+0.085}] }
proc lshb::mc {u v} { P metal1 [expr {$u-0.145}] [expr {$v-0.145}] [expr {$u+0.145}] [expr {$v+0.145}]; ct viali $u $v }
proc lshb::v1 {u v} {
    P metal1 [expr {$u-0.18}] [expr {$v-0.13}] [expr {$u+0.18}] [expr {$v+0.13}]
    P metal2 [expr {$u-0.13}] [expr {$v-0.18}] [expr {$u+0.13}] [expr {$v+0.18}]
    P via1 [expr {$u-0.13}] [expr {$v-0.13}] [expr {$u+0.13}] [expr {$v+0.13}]
}
proc lshb::v2 {u v} {
    P metal2 [expr {$u-0.14}] [expr {$v-0.19}] [expr {$u+0.14}] [expr {$v+0.19}]
    P metal3 [expr {$u-0.19}] [expr {$v-0.165}] [expr {$u+0.19}] [expr {$v+0.165}]
    P via2 [expr {$u-0.14}] [expr {$v-0.14}] [expr {$u+0.14}] [expr {$v+0.14}]
}
proc lshb::v3 {u v} {
    P metal3 [expr {$u-0.21}] [expr {$v-0.16}] [expr {$u+0.21}] [expr {$v+0.16}]
    P metal4 [expr {$u-0.165}] [expr {$v-0.165}] [expr {$u+0.165}] [expr {$v+0.165}]
    P via3 [expr {$u-0.16}] [expr {$v-0.16}] [expr {$u+0.16}] [expr {$v+0.16}]
}
# poly contact: pad 0.27 along u, li along v
proc lshb::pc {u v} {
    P poly [expr {$u-0.135}] [expr {$v-0.165}] [expr {$u+0.135}] [expr {$v+0.165}]
    P locali [expr {$u-0.085}] [expr {$v-0.165}] [expr {$u+0.085}] [expr {$v+0.165}]
    ct polycont $u $v
}
# a row of gates on one diffusion from u0, across v1..v2; items: c (contact), w (contact, 0.42 apart), or a gate length
proc lshb::chain {u0 v1 v2 diff fet items} {
    set dc [dict get {ndiff ndiffc pdiff pdiffc} $diff]
    set u $u0; set cs {}; set gs {}; set n [llength $items]; set i 0
    foreach it $items {
        if {$it in {c w}} {
            set r [expr {$it eq "w" ? 0.42 : ($i == 0 || $i == $n-1 ? 0.31 : 0.33)}]
            lappend cs [expr {$i == 0 ? $u + 0.145 : ($it eq "w" ? $u + 0.21 : $u + 0.165)}]
            set u [expr {$u + $r}]
        } else {
            lassign $it l f
            lappend gs [list $u [expr {$u + $l}] [expr {$f eq "" ? $fet : $f}]]
            set u [expr {$u + $l}]
        }
        incr i
    }
    P $diff $u0 $v1 $u $v2
    foreach gt $gs {
        lassign $gt g1 g2 f
        P $f $g1 $v1 $g2 $v2
        P poly $g1 [expr {$v1-0.13}] $g2 $v1
        P poly $g1 $v2 $g2 [expr {$v2+0.13}]
    }
    foreach c $cs {
        P locali [expr {$c-0.085}] [expr {$v1-0.02}] [expr {$c+0.085}] [expr {$v2+0.02}]
        P $dc [expr {$c-0.085}] [expr {$v1+0.06}] [expr {$c+0.085}] [expr {$v2-0.06}]
    }
    return [list $cs $gs]
}
# li from a contact to the band's rail: outer (p rail) or inner (n rail)
proc lshb::drop {u side} {
    variable hb
    if {$side eq "p"} { P locali [expr {$u-0.085}] 0.45 [expr {$u+0.085}] 0.9
    } else { P locali [expr {$u-0.085}] [expr {$hb-0.9}] [expr {$u+0.085}] [expr {$hb-0.45}] }
}
# rails with their taps: p rail (n-well tap) at the outer edge, n rail (substrate or p-well tap) at the inner edge
proc lshb::rails {w} {
    variable hb; variable vnw
    P nwell 0 0 $w $vnw
    foreach {v0 d c} [list 0.2 nsubdiff nsubdiffcont [expr {$hb-0.53}] psubdiff psubdiffcont] {
        P metal1 0 [expr {$v0-0.1}] $w [expr {$v0+0.43}]
        P $d 0.2 $v0 [expr {$w-0.2}] [expr {$v0+0.33}]
        P locali 0.2 $v0 [expr {$w-0.2}] [expr {$v0+0.33}]
        for {set u 0.5} {$u < $w - 0.45} {set u [expr {$u + 0.6}]} {
            ct $c $u [expr {$v0+0.165}]
            ct viali $u [expr {$v0+0.165}]
        }
    }
}
proc lshb::frame {band flip oy h} {
    variable base; variable sgn
    if {($band eq "d") == ($flip == 0)} { set base $oy; set sgn 1 } else { set base [expr {$oy + $h}]; set sgn -1 }
}
proc lshb::size {} {
    variable a; variable hb; variable vnw
    set w [expr {2*$a + 4.6}]
    set h [expr {max(2*($vnw + 4.5), $hb + 1.34 + $a)}]
    return [list $w $h]
}

proc lsh_tile {x y flip nets} { return [lshb::tile $x $y $flip $nets] }
proc lshb::tile {x y flip nets} {
    variable ox; variable a; variable hb; variable vp1; variable base; variable sgn
    set ox $x
    lassign [size] w h
    set cx [expr {$w / 2.0}]
    set vni [expr {$hb - 0.83}]
    set acc [dict create]
    set mims {}

    # keeper band
    frame k $flip $y $h
    set kb [list $base $sgn]
    rails $w
    # keeper pair, mirrored: x | xb-gate | kn | x-gate | xb, n and p
    lassign [chain [expr {$cx-0.625}] [expr {$vni-0.42}] $vni ndiff nfet {c 0.15 c 0.15 c}] cn
    lassign [chain [expr {$cx-0.625}] $vp1 [expr {$vp1+0.42}] pdiff pfet {c 0.15 c 0.15 c}] cp
    foreach g [list [expr {$cx-0.315}] [expr {$cx+0.165}]] { P poly $g [expr {$vp1+0.42}] [expr {$g+0.15}] [expr {$vni-0.42}] }
    pc [expr {$cx-0.24}] 2.6
    pc [expr {$cx+0.24}] 2.15
    foreach s {-1 1} {
        set c [expr {$cx + $s*0.48}]
        P locali $c 1.1 [expr {$c + $s*0.185}] 1.27
        P locali [expr {$c + $s*0.015}] 1.1 [expr {$c + $s*0.185}] 4.2
        P locali $c 4.03 [expr {$c + $s*0.185}] 4.2
    }
    P locali [expr {$cx-0.665}] 2.065 [expr {$cx+0.325}] 2.235
    P locali [expr {$cx-0.325}] 2.515 [expr {$cx+0.665}] 2.685
    # x and xb up to their plates, in the column between the MIMs
    foreach s {-1 1} vs {1.9 3.4} {
        mc [expr {$cx + $s*0.58}] $vs
        P metal1 [expr {$cx + $s*0.725}] [expr {$vs-0.115}] [expr {$cx - $s*0.18}] [expr {$vs+0.115}]
        v1 $cx $vs; v2 $cx $vs
        P metal3 [expr {$cx-0.21}] [expr {$vs-0.3}] [expr {$cx+0.21}] [expr {$vs+0.3}]
        v3 $cx $vs
        set e [expr {$s < 0 ? 0.75 + $a - 0.5 : $w - 0.75 - $a + 0.5}]
        P metal4 $e [expr {$vs-0.165}] $cx [expr {$vs+0.165}]
    }
    # kn and kp to the tails
    mc $cx 4.26
    mc $cx 1.04
    # rest pfet MRP: dh | rb | x
    lassign [chain [expr {$cx-1.75}] $vp1 [expr {$vp1+1.0}] pdiff pfet {c 0.2 c}] c g
    drop [lindex $c 0] p
    set grp [lindex $g 0 0]
    P poly $grp [expr {$vp1+1.0}] [expr {$grp+0.2}] 2.7
    pc [expr {$grp+0.1}] 2.7
    mc [expr {$grp+0.1}] 2.7
    P locali [expr {[lindex $c 1]-0.085}] 1.3 [expr {$cx-0.495}] 1.47
    # buffer MYP (two fingers) and MYN on x, y between them
    lassign [chain [expr {$cx-3.7}] $vp1 [expr {$vp1+0.825}] pdiff pfetlvt {c 0.35 c 0.35 c}] c g
    drop [lindex $c 1] p
    set yl [lindex $c 0]
    mc $yl 1.245; mc [lindex $c 2] 1.245
    P metal1 [expr {$yl-0.145}] 1.13 [expr {[lindex $c 2]+0.145}] 1.36
    set ga [lindex $g 0 0]; set gb [lindex $g 1 1]
    P poly $ga [expr {$vp1+0.825}] [expr {$ga+0.35}] 1.985
    P poly [expr {$gb-0.35}] [expr {$vp1+0.825}] $gb 1.985
    P poly $ga 1.985 $gb 2.315
    pc [lindex $c 1] 2.15
    P locali [lindex $c 1] 2.065 [expr {$cx-0.5}] 2.235
    lassign [chain [expr {$cx-3.7}] [expr {$vni-0.84}] $vni ndiff nfet {c 0.15 c}] c g
    drop [lindex $c 1] n
    P poly $ga 2.315 [expr {$ga+0.15}] [expr {$vni-0.84}]
    P locali [expr {$yl-0.085}] 0.85 [expr {$yl+0.085}] 4.45
    # output stage: MOP four fingers, MON under the second out contact
    lassign [chain [expr {$cx-6.41}] $vp1 [expr {$vp1+1.0}] pdiff pfet {c 0.2 c 0.2 c 0.2 c 0.2 c}] c g
    foreach i {0 2 4} { drop [lindex $c $i] p }
    set uo [lindex $c 3]
    mc [lindex $c 1] 1.315; mc $uo 1.315
    P metal1 [expr {[lindex $c 1]-0.145}] 1.2 [expr {$uo+0.145}] 1.43
    foreach gt $g { P poly [lindex $gt 0] [expr {$vp1+1.0}] [lindex $gt 1] 2.435 }
    P poly [lindex $g 0 0] 2.435 [expr {$cx-4.035}] 2.765
    pc [expr {$cx-4.2}] 2.6
    P locali [expr {$cx-4.2}] 2.515 [expr {$yl+0.085}] 2.685
    lassign [chain [expr {$uo-0.625}] [expr {$vni-1.0}] $vni ndiff nfet {c 0.15 c}] c g
    drop [lindex $c 0] n
    P poly [lindex $g 0 0] 2.765 [lindex $g 0 1] [expr {$vni-1.0}]
    P locali [expr {$uo-0.085}] 0.85 [expr {$uo+0.085}] 4.45
    v1 $uo 1.315
    P metal2 [expr {$uo-0.13}] 0 [expr {$uo+0.13}] 1.4
    dict lappend acc out [list metal2 [expr {$x+$uo-0.13}] [expr {min($base, $base+$sgn*0.5)}] [expr {$x+$uo+0.13}] [expr {max($base, $base+$sgn*0.5)}]]
    # rest nfet MRN on xb, its gate joined to MRIN/MRIP by poly
    lassign [chain [expr {$cx+1.0}] [expr {$vni-0.84}] $vni ndiff nfet {c 0.15 c}] c g
    drop [lindex $c 1] n
    P locali [expr {$cx+0.495}] 3.7 [expr {[lindex $c 0]+0.085}] 3.87
    set grn [lindex $g 0 0]
    lassign [chain [expr {$cx+2.07}] [expr {$vni-0.42}] $vni ndiff nfet {c 0.15 c}] c g
    drop [lindex $c 0] n
    set urb [lindex $c 1]
    lassign [chain [expr {$cx+2.07}] $vp1 [expr {$vp1+0.42}] pdiff pfet {c 0.15 c}] c g
    drop [lindex $c 0] p
    set gri [lindex $g 0 0]
    P poly $gri [expr {$vp1+0.42}] [expr {$gri+0.15}] [expr {$vni-0.42}]
    P poly $grn 3.0 [expr {$gri+0.15}] 3.3
    P poly $grn 3.3 [expr {$grn+0.15}] [expr {$vni-0.84}]
    set urs [expr {$cx+1.92}]
    pc $urs 3.15
    mc $urs 3.15
    v1 $urs 3.15
    if {[dict get $nets rst] eq [dict get $nets dl]} {
        P metal2 [expr {$urs-0.13}] 3.0 [expr {$urs+0.13}] [expr {$hb-0.37}]
        v1 $urs [expr {$hb-0.37}]
    } else {
        P metal2 [expr {$urs-0.13}] 0 [expr {$urs+0.13}] 3.3
        dict lappend acc rst [list metal2 [expr {$x+$urs-0.13}] [expr {min($base, $base+$sgn*0.5)}] [expr {$x+$urs+0.13}] [expr {max($base, $base+$sgn*0.5)}]]
    }
    # rb across to MRP's gate
    P locali [expr {$urb-0.085}] 0.85 [expr {$urb+0.085}] 4.45
    mc $urb 2.7
    P metal1 [expr {$grp-0.045}] 2.585 [expr {$urb+0.145}] 2.815
    # keeper tails: MTN's gate up to the p rail, MTP's down to the n rail
    lassign [chain [expr {$cx+3.14}] [expr {$vni-0.42}] $vni ndiff nfet {c 2.0 c}] c g
    drop [lindex $c 1] n
    set ukn [lindex $c 0]
    mc $ukn 4.26
    P metal1 [expr {$cx-0.145}] 4.145 [expr {$ukn+0.145}] 4.375
    P poly [expr {$cx+4.0}] 0.735 [expr {$cx+4.33}] [expr {$vni-0.42}]
    ct polycont [expr {$cx+4.165}] 0.9
    P locali [expr {$cx+4.08}] 0.45 [expr {$cx+4.25}] 1.065
    lassign [chain [expr {$cx+6.1}] $vp1 [expr {$vp1+0.42}] pdiff pfet {c 0.5 c}] c g
    drop [lindex $c 1] p
    set ukp [lindex $c 0]
    mc $ukp 1.04
    P metal1 [expr {$cx-0.145}] 0.925 [expr {$ukp+0.145}] 1.155
    set gt [lindex $g 0 0]
    P poly $gt [expr {$vp1+0.42}] [expr {$gt+0.5}] [expr {$vni-0.005}]
    ct polycont [expr {$gt+0.25}] 4.3
    P locali [expr {$gt+0.165}] 4.135 [expr {$gt+0.335}] 4.85
    # the MIMs: capm from 1.34 below the outer edge, plates on metal 3, tops by metal 4
    foreach u1 [list 0.75 [expr {$w-0.75-$a}]] t {ind inb} s {-1 1} {
        set u2 [expr {$u1 + $a}]; set v1 1.34; set v2 [expr {1.34 + $a}]
        P metal3 [expr {$u1-0.14}] [expr {$v1-0.14}] [expr {$u2+0.14}] [expr {$v2+0.45}]
        P mimcap $u1 $v1 $u2 $v2
        set ya [expr {$base + $sgn*$v1}]; set yb [expr {$base + $sgn*$v2}]
        lappend mims [lmap c [list [expr {$x+$u1}] [expr {min($ya,$yb)}] [expr {$x+$u2}] [expr {max($ya,$yb)}]] {sn $c}]
        P metal4 [expr {$u1+0.195}] [expr {$v1+0.195}] [expr {$u2-0.195}] [expr {$v2-0.195}]
        P mimcapcontact [expr {$u1+0.2}] [expr {$v1+0.2}] [expr {$u2-0.2}] [expr {$v2-0.2}]
        set vt($t) [expr {$v2+0.26}]
    }
    lassign [list $base $sgn] kbase ksgn

    # driver band
    frame d $flip $y $h
    rails $w
    lassign [chain [expr {$cx-0.625}] [expr {$vni-1.3}] $vni ndiff nfet {c 0.15 c 0.15 c}] c g
    lassign $c und usl unb
    drop $usl n
    lassign [chain [expr {$cx-0.725}] $vp1 [expr {$vp1+1.3}] pdiff pfetlvt {c 0.35 c}] c g
    set upd [lindex $c 0]
    drop [lindex $c 1] p
    P poly [expr {$cx-0.415}] [expr {$vp1+1.3}] [expr {$cx-0.065}] 2.6
    P poly [expr {$cx-0.315}] 2.6 [expr {$cx-0.165}] [expr {$vni-1.3}]
    pc [expr {$cx-0.24}] 2.7
    lassign [chain [expr {$cx+0.6}] $vp1 [expr {$vp1+1.4}] pdiff pfet {c 0.2 c 0.2 c 0.2 c 0.2 c 0.2 c 0.2 c}] c g
    foreach i {0 2 4 6} { drop [lindex $c $i] p }
    foreach i {1 3 5} { mc [lindex $c $i] 1.53 }
    P metal1 [expr {$unb-0.145}] 1.415 [expr {[lindex $c 5]+0.145}] 1.645
    foreach gt $g { P poly [lindex $gt 0] [expr {$vp1+1.4}] [lindex $gt 1] 2.54 }
    set uin [expr {$cx+4.3}]
    P poly [expr {$cx+0.165}] 2.54 [expr {$uin+0.165}] 2.86
    P poly [expr {$cx+0.165}] 2.86 [expr {$cx+0.315}] [expr {$vni-1.3}]
    pc $uin 2.7
    mc $uin 2.7
    v1 $uin 2.7
    P metal2 [expr {$uin-0.13}] 0 [expr {$uin+0.13}] 2.88
    dict lappend acc in [list metal2 [expr {$x+$uin-0.13}] [expr {min($base, $base+$sgn*0.5)}] [expr {$x+$uin+0.13}] [expr {max($base, $base+$sgn*0.5)}]]
    # inb: n drain, p drains, MD2's gates, up to CB's plate; ind: drains up to CA's plate
    P locali [expr {$cx-0.24}] 2.615 [expr {$unb+0.085}] 2.785
    mc $unb 2.7
    mc $unb 3.82
    P metal1 [expr {$unb-0.145}] 1.415 [expr {$unb+0.145}] 3.965
    mc $und 3.82
    mc $upd 1.48
    P metal1 [expr {$upd-0.145}] 1.335 [expr {$und+0.145}] 1.625
    P metal1 [expr {$und-0.145}] 1.335 [expr {$und+0.145}] 3.965
    foreach u [list $und $unb] t {ind inb} s {-1 1} {
        set up [expr {$cx + $s*1.7}]
        P metal1 [expr {min($u, $up)-0.145}] 3.705 [expr {max($u, $up)+0.145}] 3.935
        v1 $up 3.82
        set vd [expr {$h - $vt($t)}]
        P metal2 [expr {$up-0.13}] 3.64 [expr {$up+0.13}] [expr {$vd+0.19}]
        v2 $up $vd
    }
    set dbase $base; set dsgn $sgn

    # access: rails on metal 1 at both side edges, ports on metal 2 at the band edges
    foreach b {d k} bs [list [list $dbase $dsgn] $kb] {
        lassign $bs bb ss
        foreach {r v0 v1} [list [expr {$b eq "d" ? "sh" : "dh"}] 0.1 0.63 [expr {$b eq "d" ? "sl" : "dl"}] [expr {$hb-0.63}] [expr {$hb-0.1}]] {
            set ya [expr {$bb+$ss*$v0}]; set yb [expr {$bb+$ss*$v1}]
            foreach xe [list $x [expr {$x+$w-0.5}]] {
                dict lappend acc $r [list metal1 $xe [expr {min($ya,$yb)}] [expr {$xe+0.5}] [expr {max($ya,$yb)}]]
            }
        }
    }
    set tn [dict create]
    dict for {k v} $acc {
        foreach r $v { dict lappend tn [dict get $nets $k] [concat [lindex $r 0] [lmap c [lrange $r 1 end] {sn $c}]] }
    }
    # the deep n-well's edge at mid-height; its ring may take 1.03 um either side of it
    set ye [expr {$y + $h/2.0}]
    return [dict create bbox [lmap c [list $x $y [expr {$x+$w}] [expr {$y+$h}]] {sn $c}] dnw_y [sn $ye] \
        ring [list [sn [expr {$ye-1.03}]] [sn [expr {$ye+1.03}]]] mim $mims access $tn]
}


# the slice: the shifter row at the bottom (dt df ut uf), bit 8's column above dt inside the deep
# n-well, bit 7's column to its left on the substrate, the rails tied at the row's left end
drc off
snap internal
load dss_slice -silent
proc R {layer x1 y1 x2 y2} { box [col_g $x1] [col_g $y1] [col_g $x2] [col_g $y2]; paint $layer }
proc L {net layer x1 y1 x2 y2} { box [col_g $x1] [col_g $y1] [col_g $x2] [col_g $y2]; label $net c $layer }
proc stack {x y} {
    col_v1 $x $y; col_v2 $x $y; col_v3 $x $y
    R m3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
}
lassign [lshb::size] sw sh
set xs 2.4
set X8 [expr {$xs + 13.075}]
set X7 [expr {$X8 - 9.85}]
set y0 16.55

# shifters
set tiles {}
foreach u {dt df ut uf} f {1 1 0 0} i {0 1 2 3} m {
    {in ot8h out s8_n rst rst sh vstack sl vmid dh vcore dl vss}
    {in of8h out r8_n rst rst sh vstack sl vmid dh vcore dl vss}
    {in dt8 out dt8h rst vmid sh vcore sl vss dh vstack dl vmid}
    {in df8 out df8h rst vmid sh vcore sl vss dh vstack dl vmid}} {
    dict set tiles $u [lsh_tile [expr {$xs + $i*$sw}] 0 $f $m]
}
proc pin {u net} { return [lindex [dict get $::tiles $u access $net] 0] }

# columns
set t7 [dss_col $X7 $y0 [dict create vh vmid vl vss bl bl7 blb blb7 wl wl7 pre_n pre7_n wt wt7 wf wf7 wen wen7 \
    saen saen7 sadone sadone7 ot_n ot7_n of_n of7_n]]
set t8 [dss_col $X8 $y0 [dict create vh vstack vl vmid bl bl8 blb blb8 wl wl8 pre_n pre8_n wt dt8h wf df8h wen wen8 \
    saen saen8 sadone sadone8 ot_n ot8h of_n of8h]]
set col_ox 0; set col_oy 0
set a7 [dict get $t7 access]; set a8 [dict get $t8 access]
set ytop [expr {$y0 + $col_height}]

# column rails: vss strap at the slice's left edge, vmid in the gap, vstack right of bit 8
set xvss 0.5
set xvmid [expr {$X7 + 6.7}]
set xvstk [expr {$X8 + 6.15}]
foreach {net acc side xst} [list vss $a7 l $xvss vmid $a7 r $xvmid vmid $a8 l $xvmid vstack $a8 r $xvstk] {
    foreach r [dict get $acc $net] {
        lassign $r l x1 y1 x2 y2
        set yc [expr {($y1 + $y2) / 2}]
        if {$side eq "l" && $x1 > $xst && $x1 < $xst + 6.0} { R m3 [expr {$xst - 0.2}] $y1 $x2 $y2; col_v3 $xst $yc }
        if {$side eq "r" && $x2 < $xst && $x2 > $xst - 3.0} { R m3 $x1 $y1 [expr {$xst + 0.2}] $y2; col_v3 $xst $yc }
    }
}
R m4 [expr {$xvmid - 0.2}] 15.8 [expr {$xvmid + 0.2}] [expr {$ytop - 0.5}]
R m4 [expr {$xvstk - 0.2}] 13.6 [expr {$xvstk + 0.2}] [expr {$ytop - 0.5}]
R m4 [expr {$xvss - 0.2}] 4.6 [expr {$xvss + 0.2}] [expr {$ytop - 0.5}]

# row rails out to the left end: vss and vmid up to the columns' straps, vstack down from its strap
foreach {net y} [list vss [expr {5.3 - 0.365}] vmid [expr {$sh - 5.3 + 0.365}]] {
    R m1 0.2 [expr {$y - 0.265}] [expr {$xs + 0.5}] [expr {$y + 0.265}]
}
stack $xvss 4.935
set xvm2 1.3
stack $xvm2 [expr {$sh - 4.935}]
R m4 [expr {$xvm2 - 0.2}] [expr {$sh - 5.1}] [expr {$xvm2 + 0.2}] 16.2
col_v3 $xvm2 16.0
R m3 [expr {$xvm2 - 0.2}] 15.85 [expr {$xvmid + 0.2}] 16.15
col_v3 $xvmid 16.0
set yv [expr {$sh - 0.365}]
stack $xvstk $yv

# bit 8's outputs down to its down-shifters' inputs
foreach {net u yj} {ot8h dt 15.2 of8h df 15.6} {
    lassign [lindex [dict get $a8 $net] 0] l x1 y1 x2 y2
    lassign [pin $u $net] l px1 py1 px2 py2
    set xc [expr {($x1 + $x2) / 2}]; set pc [expr {($px1 + $px2) / 2}]
    if {abs($xc - $pc) < 0.3} {
        R m2 [expr {$pc - 0.13}] $py1 [expr {$pc + 0.13}] $y2
    } else {
        R m2 [expr {$xc - 0.13}] [expr {$yj - 0.2}] [expr {$xc + 0.13}] $y2
        R m2 [expr {$pc - 0.13}] $py1 [expr {$pc + 0.13}] [expr {$yj + 0.2}]
        col_v2 $xc $yj; col_v2 $pc $yj
        R m3 [expr {min($xc, $pc) - 0.165}] [expr {$yj - 0.15}] [expr {max($xc, $pc) + 0.165}] [expr {$yj + 0.15}]
    }
}
# the up-shifters' outputs up to bit 8's write pulses
foreach {net u} {dt8h ut df8h uf} {
    lassign [lindex [dict get $a8 $net] end] l x1 y1 x2 y2
    lassign [pin $u $net] l px1 py1 px2 py2
    set pc [expr {($px1 + $px2) / 2}]; set yc [expr {($y1 + $y2) / 2}]
    R m2 [expr {$pc - 0.13}] $py1 [expr {$pc + 0.13}] [expr {$yc + 0.2}]
    col_v2 $pc $yc
    R m3 $x1 $y1 [expr {$pc + 0.165}] $y2
}
# the down-shifters' resets joined below the row
set rx {}
foreach u {dt df} {
    lassign [pin $u rst] l x1 y1 x2 y2
    set xc [expr {($x1 + $x2) / 2}]
    R m2 $x1 -1.3 $x2 $y2
    col_v2 $xc -1.0
    lappend rx $xc
}
R m3 [expr {[lindex $rx 0] - 0.165}] -1.15 [expr {[lindex $rx 1] + 0.165}] -0.85

# deep n-well: the row's upper band and bit 8's column, ringed by n-well on VSTACK (0.4 um
# outside, 1.03 um inside); the ring joins the tiles' and the column's n-wells
set ye [dict get $tiles dt dnw_y]
set bx1 [expr {$xs - 1.5}]; set bx2 [expr {$xs + 4*$sw + 1.5}]; set by2 [expr {$sh + 1.0}]
set cx1 [expr {$X8 - 0.93}]; set cx2 [expr {$X8 + 5.18}]; set cy2 [expr {$y0 + 21.11}]
R dnwell $bx1 $ye $bx2 $by2
R dnwell $cx1 $ye $cx2 $cy2
foreach {a b c d} [list \
    [expr {$bx1 - 0.4}] [expr {$ye - 0.4}] [expr {$bx2 + 0.4}] [expr {$ye + 1.03}] \
    [expr {$bx1 - 0.4}] [expr {$ye - 0.4}] [expr {$bx1 + 1.03}] [expr {$by2 + 0.4}] \
    [expr {$bx2 - 1.03}] [expr {$ye - 0.4}] [expr {$bx2 + 0.4}] [expr {$by2 + 0.4}] \
    [expr {$bx1 - 0.4}] [expr {$by2 - 1.03}] [expr {$cx1 + 1.03}] [expr {$by2 + 0.4}] \
    [expr {$cx2 - 1.03}] [expr {$by2 - 1.03}] [expr {$bx2 + 0.4}] [expr {$by2 + 0.4}] \
    [expr {$cx1 - 0.4}] [expr {$by2 - 1.03}] [expr {$cx1 + 1.03}] [expr {$cy2 + 0.4}] \
    [expr {$cx2 - 1.03}] [expr {$by2 - 1.03}] [expr {$cx2 + 0.4}] [expr {$cy2 + 0.4}] \
    [expr {$cx1 - 0.4}] [expr {$cy2 - 1.03}] [expr {$cx2 + 0.4}] [expr {$cy2 + 0.4}]] {
    R nwell $a $b $c $d
}
R nwell [expr {$bx1 + 1.0}] [expr {$sh - 2.42}] [expr {$xs + 0.1}] $sh
R nwell [expr {$xs + 4*$sw - 0.1}] [expr {$sh - 2.42}] [expr {$bx2 - 1.0}] $sh

# ports
set done {}
foreach acc [list $a7 $a8] {
    dict for {net rs} $acc {
        if {$net in $done || $net in {vss vmid vstack dt8h df8h ot8h of8h}} continue
        lappend done $net
        lassign [lindex $rs 0] l x1 y1 x2 y2
        L $net [dict get {m2 metal2 m3 metal3} $l] $x1 $y1 $x2 $y2
    }
}
foreach {u net} {dt s8_n df r8_n ut dt8 uf df8} {
    lassign [pin $u $net] l x1 y1 x2 y2
    L $net $l $x1 $y1 $x2 $y2
}
L rst metal2 [expr {[lindex $rx 0] - 0.13}] -1.3 [expr {[lindex $rx 0] + 0.13}] -1.2
L vss metal4 [expr {$xvss - 0.2}] [expr {$ytop - 0.9}] [expr {$xvss + 0.2}] [expr {$ytop - 0.5}]
L vmid metal4 [expr {$xvmid - 0.2}] [expr {$ytop - 0.9}] [expr {$xvmid + 0.2}] [expr {$ytop - 0.5}]
L vstack metal4 [expr {$xvstk - 0.2}] [expr {$ytop - 0.9}] [expr {$xvstk + 0.2}] [expr {$ytop - 0.5}]
L vcore metal1 $xs 0.1 [expr {$xs + 0.5}] 0.63

select top cell
file mkdir build/layout
gds write build/layout/dss_slice.gds
quit -noprompt
