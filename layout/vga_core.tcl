# vga_core: both gain stages of placid-gain, their feedback devices and DC blocks, in one cell

# Sizes in um, the only place to change them (they follow xschem/gain_stage1.sch and gain_stage2.sch)
set M_W     2.5    ;# M1, M2 unit finger: short, gate contacted at both ends
set M1_NF   200    ;# M1 500 um: 7.5 mA at 15 uA/um
set M2_NF   200    ;# M2 500 um: M1's device at M1's current
set M_ROWS  2      ;# rows that M1 and M2 are split into; bars between rows are shared
set M_GC    {1 3}  ;# licon rows added on M1, M2's outer gate bars and shared bar: 2.75 a finger end, 0.47 ohm of gate
set P_W     5.0    ;# MP1, MP2 unit finger
set P_L     0.5    ;# long loads for low noise
set MP1_NF  100    ;# 100 load units of 75 uA
set MP2_NF  100
set P_ROWS  1
set F_W     5.0    ;# MF1, MF2 unit finger, drawn as pairs of fingers sharing a source
set MF1_NF  90     ;# MF2 / a, a = 5/9
set MF2_NF  50     ;# tens of ohms with VG at the rail at ss_cold
set RS1     {22 39.94 11} ;# res_generic_po total width, length, strips in parallel: 90.0 ohm
set RS2     {88 39.05 44} ;# 22 ohm: bounds Rf2 at minimum gain
set RP1     {10 47.06 5}  ;# 233.3 ohm = a RP2, across MF1 (D1 to F1)
set RP2     {6 50.83 3}   ;# 420 ohm across MF2 (D2 to F2): sets the maximum gain
set RES_END 0.3    ;# poly from a strip's body to its contact row, kept short (not in the extraction)
set C_W     30     ;# MIM unit side; CIN and COUT are C_NX columns of C_NY units, 14.4 pF each
set C_NX    2
set C_NY    4

# Set the grid (5 nm) and the drawing helpers
proc g {v} {return [format %.3f [expr {round($v * 200.0) / 200.0}]]}
proc R {layer x1 y1 x2 y2} {
    box values [g [expr {min($x1,$x2)}]]um [g [expr {min($y1,$y2)}]]um \
        [g [expr {max($x1,$x2)}]]um [g [expr {max($y1,$y2)}]]um
    paint $layer
}
proc lab {name layer x y {port 0}} {
    box values [g [expr {$x - 0.1}]]um [g [expr {$y - 0.1}]]um [g [expr {$x + 0.1}]]um [g [expr {$y + 0.1}]]um
    label $name c $layer
    if {$port > 0} {port make $port}
}
set MET {li m1 m2 m3 m4}
set CUT {mcon via1 via2 via3}
set CUTW {0.17 0.26 0.28 0.32}
set GCP 0.36       ;# pitch of added gate contact rows: licon and mcon rows 0.19 apart, also from the generator's
# Stack contacts from metal lo to metal hi (0 li .. 4 m4) at x y, with pads of side s
proc stack {x y lo hi {s 0.6}} {
    global MET CUT CUTW
    set h [expr {$s / 2.0}]
    for {set i $lo} {$i <= $hi} {incr i} {
        R [lindex $MET $i] [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    }
    for {set i $lo} {$i < $hi} {incr i} {
        set c [expr {[lindex $CUTW $i] / 2.0}]
        R [lindex $CUT $i] [expr {$x - $c}] [expr {$y - $c}] [expr {$x + $c}] [expr {$y + $c}]
    }
}
# Draw a tap strip (p: psd to the substrate or p-well, n: nsd in an n-well) with li and m1 over it
proc tap {kind x1 x2 y} {
    if {$kind eq "p"} {set d psd; set c psc} else {set d nsd; set c nsc}
    R $d $x1 [expr {$y - 0.25}] $x2 [expr {$y + 0.25}]
    R li $x1 [expr {$y - 0.085}] $x2 [expr {$y + 0.085}]
    R m1 $x1 [expr {$y - 0.2}] $x2 [expr {$y + 0.2}]
    R $c [expr {$x1 + 0.1}] [expr {$y - 0.085}] [expr {$x2 - 0.1}] [expr {$y + 0.085}]
    R mcon [expr {$x1 + 0.25}] [expr {$y - 0.085}] [expr {$x2 - 0.25}] [expr {$y + 0.085}]
}
# Draw an m2 strap and via1 on the m1 columns at the x positions in cols
proc strap {x1 x2 y1 y2 cols} {
    R m2 $x1 $y1 $x2 $y2
    foreach c $cols {R m1 [expr {$c - 0.13}] $y1 [expr {$c + 0.13}] $y2}
    foreach c $cols {R via1 [expr {$c - 0.13}] [expr {$y1 + 0.05}] [expr {$c + 0.13}] [expr {$y2 - 0.05}]}
}
# Place an instance of cell with its origin at x y
proc place {cell x y} {
    box values [g $x]um [g $y]um [g $x]um [g $y]um
    getcell $cell child 0 0
}

# Place a MOS array: rows of nf/rows fingers centred on x0, first row at y0, every gate contacted at
# both ends by poly and li bars (shared between rows); gc adds rows of licons along the outer bars and
# the shared ones, which widen to hold them; returns a dict of the geometry
proc mos {kind x0 y0 w l nf rows {gc {0 0}}} {
    global GCP
    set nfr [expr {$nf / $rows}]
    if {$kind eq "n"} {
        set cell [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8_lvt w $w l $l nf $nfr \
            guard 0 topc 1 botc 1 min_allc 0]
        set p 0.48; set pc 0.275; set gh 0.165; set mh 0.145
    } else {
        set cell [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8 w $w l $l nf $nfr \
            guard 0 topc 1 botc 1]
        set p [expr {$l + 0.29}]; set pc 0.32; set gh [expr {max($l / 2.0, 0.165)}]; set mh [expr {$l / 2.0 - 0.02}]
    }
    lassign $gc no nm
    set ext [expr {$no * $GCP}]
    set gap [expr {$nm > 0 ? ($nm + 1) * $GCP : 0.0}]
    set rp [expr {$w + 2 * $pc + $gap}]
    set cx {}
    for {set k 0} {$k <= $nfr} {incr k} {lappend cx [expr {$x0 + ($k - $nfr / 2.0) * $p}]}
    set gx0 [expr {$x0 + (0.5 - $nfr / 2.0) * $p}]
    set gx1 [expr {$x0 + ($nfr - 0.5 - $nfr / 2.0) * $p}]
    set ys {}; set blo {}; set bhi {}; set crows {}
    for {set r 0} {$r < $rows} {incr r} {
        set y [expr {$y0 + $r * $rp}]
        lappend ys $y
        place $cell $x0 $y
    }
    for {set j 0} {$j <= $rows} {incr j} {
        # the bar runs from lo to hi, the centres of its outer contact rows (the generator's at gate side)
        if {$j == 0} {
            set hi [expr {$y0 - $w / 2.0 - $pc}]; set lo [expr {$hi - $ext}]; set n $no
        } elseif {$j == $rows} {
            set lo [expr {$y0 + ($j - 1) * $rp + $w / 2.0 + $pc}]; set hi [expr {$lo + $ext}]; set n $no
        } else {
            set lo [expr {$y0 + ($j - 1) * $rp + $w / 2.0 + $pc}]; set hi [expr {$lo + $gap}]; set n $nm
        }
        lappend blo $lo; lappend bhi $hi
        R poly [expr {$gx0 - $gh}] [expr {$lo - 0.165}] [expr {$gx1 + $gh}] [expr {$hi + 0.165}]
        R li [expr {$gx0 - $gh}] [expr {$lo - 0.085}] [expr {$gx1 + $gh}] [expr {$hi + 0.085}]
        for {set k 1} {$k <= $n} {incr k} {
            set cy [expr {$j == 0 ? $hi - $k * $GCP : $lo + $k * $GCP}]
            lappend crows $cy
            R pc [expr {$gx0 - $gh + 0.08}] [expr {$cy - 0.085}] [expr {$gx1 + $gh - 0.08}] [expr {$cy + 0.085}]
        }
    }
    return [dict create cx $cx ys $ys blo $blo bhi $bhi crows $crows w $w gx0 $gx0 gx1 $gx1 gh $gh \
        mh $mh xl [expr {[lindex $cx 0] - 0.145}] xr [expr {[lindex $cx end] + 0.145}]]
}
# Draw the m1 gate bars of a MOS array from xa to xb, with an mcon row on each added licon row;
# the outer two widen by 0.5 away from the gates
proc gatebars {d xa xb} {
    set blo [dict get $d blo]
    set bhi [dict get $d bhi]
    set n [llength $blo]
    for {set j 0} {$j < $n} {incr j} {
        set lo [expr {[lindex $blo $j] - 0.115}]; set hi [expr {[lindex $bhi $j] + 0.115}]
        if {$j == 0} {set lo [expr {$lo - 0.5}]}
        if {$j == $n - 1} {set hi [expr {$hi + 0.5}]}
        R m1 $xa $lo $xb $hi
    }
    set ca [expr {max($xa + 0.06, [dict get $d gx0] - [dict get $d gh])}]
    set cb [expr {min($xb - 0.06, [dict get $d gx1] + [dict get $d gh])}]
    foreach cy [dict get $d crows] {R mcon $ca [expr {$cy - 0.085}] $cb [expr {$cy + 0.085}]}
}
# Find the middle of an outer gate bar's widened m1 (0 bottom, 1 top)
proc outerbar {d top} {
    if {$top} {return [expr {[lindex [dict get $d bhi] end] + 0.25}]}
    return [expr {[lindex [dict get $d blo] 0] - 0.25}]
}
# Strap each row's drains (upper half, even contacts) and sources (lower half) on m2
proc sdstraps {d dx1 dx2 sx1 sx2} {
    set w [dict get $d w]
    set cx [dict get $d cx]
    set dr {}; set sr {}
    for {set k 0} {$k < [llength $cx]} {incr k} {
        if {$k % 2 == 0} {lappend dr [lindex $cx $k]} else {lappend sr [lindex $cx $k]}
    }
    foreach y [dict get $d ys] {
        strap $dx1 $dx2 [expr {$y + 0.15}] [expr {$y + $w / 2.0 - 0.1}] $dr
        strap $sx1 $sx2 [expr {$y - $w / 2.0 + 0.1}] [expr {$y - 0.15}] $sr
    }
}
# Drop each row's drain strap (m2) onto its stage's output route (m3) at x
proc drainvias {d x} {
    set w [dict get $d w]
    foreach y [dict get $d ys] {
        R via2 [expr {$x - 0.6}] [expr {$y + 0.25}] [expr {$x + 0.6}] [expr {$y + $w / 2.0 - 0.2}]
    }
}
# Stack each row's source strap up to the m4 supply plate every 4 um
proc sourceup {d} {
    set w [dict get $d w]
    foreach y [dict get $d ys] {
        set ym [expr {$y - $w / 4.0 - 0.0}]
        for {set x [expr {[dict get $d xl] + 1.0}]} {$x < [dict get $d xr] - 0.5} {set x [expr {$x + 4.0}]} {
            stack $x $ym 2 4 0.8
        }
    }
}
# Place a resistor of n parallel res_generic_po strips, left edge xl, top contact row at yt;
# returns its left and right edges and its bottom contact row
proc res {spec xl yt} {
    lassign $spec wt l n
    set ws [expr {double($wt) / $n}]
    global RES_END
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__res_generic_po w $ws l $l nx $n guard 0 \
        res_to_endcont $RES_END]
    set cw [expr {$n * $ws + ($n - 1) * 0.21}]
    set yc [expr {$yt - $l / 2.0 - $RES_END}]
    place $cell [expr {$xl + $cw / 2.0}] $yc
    set yb [expr {$yc - $l / 2.0 - $RES_END}]
    R m1 $xl [expr {$yt - 0.25}] [expr {$xl + $cw}] [expr {$yt + 0.25}]
    R m1 $xl [expr {$yb - 0.25}] [expr {$xl + $cw}] [expr {$yb + 0.25}]
    return [list $xl [expr {$xl + $cw}] $yb]
}

# Start the cell; the build folder holds the generated device cells too
file mkdir build/layout
cd build/layout
cellname create vga_core
load vga_core
box values 0 0 0 0

# Set the vertical routes (m3) and the gap between the two stages
set XG1  1.5      ;# g1, left edge
set XSH  5.0      ;# VSS shield between g1 and the rest
set X0   8.0      ;# left end of the device bands
set GAP  3.0      ;# each side of the d1 route, between stage 1 and stage 2
set LM1  [expr {$M1_NF / $M_ROWS * 0.48 + 0.29}]
set LMP1 [expr {$MP1_NF / $P_ROWS * ($P_L + 0.29) + 0.29}]
set LM2  [expr {$M2_NF / $M_ROWS * 0.48 + 0.29}]
set LMP2 [expr {$MP2_NF / $P_ROWS * ($P_L + 0.29) + 0.29}]
set XD1  [expr {$X0 + 1.0 + max($LM1, $LMP1) + $GAP}]
set XS2  [expr {$XD1 + $GAP}]
# keep the d2 route right of RS2 and RP2 too, so RP2's bar never crosses RS2's
proc reswidth {spec} {
    lassign $spec wt l n
    if {$n == 0} {return 0.0}
    return [expr {double($wt) + ($n - 1) * 0.21}]
}
set LR2  [expr {2.5 + [reswidth $RS2] + ([lindex $RP2 2] > 0 ? 2.0 + [reswidth $RP2] : 0.0)}]
set XD2  [expr {max($XS2 + max($LM2, $LMP2) + 2.2, $XD1 + $LR2 + 2.0)}]
set XDD  [expr {$XD2 + 3.5}]
set XEND [expr {$XDD + 1.5}]

# Place the DC blocks: CIN (bottom plate RFIN) and COUT (bottom plate RFOUT), C_NX columns each
set mim [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w $C_W l $C_W nx 1 ny $C_NY \
    bconnect 1 tconnect 1]
load $mim
box values -1000um -1000um 1000um 1000um
select area metal3
set m3bb [select bbox]
select clear
load vga_core
set cbw [expr {([lindex $m3bb 2] - [lindex $m3bb 0]) / 200.0}]
set cbh [expr {([lindex $m3bb 3] - [lindex $m3bb 1]) / 200.0}]
set cpitch [expr {$cbw + 1.14}]
set ymim [expr {1.0 + $cbh / 2.0}]
set ctop [expr {$ymim + $cbh / 2.0 + 0.6}]
set ybar [expr {$ctop + 1.2}]
proc mimarray {x0 name port} {
    global mim cbw cbh cpitch ymim ctop ybar C_NX C_W
    set stubs {}
    for {set i 0} {$i < $C_NX} {incr i} {
        set xc [expr {$x0 + $cbw / 2.0 + $i * $cpitch}]
        place $mim $xc $ymim
        set sx [expr {$xc - $cbw / 2.0 + 0.2 + $C_W / 2.0}]
        lappend stubs $sx
        R m4 [expr {$sx - 0.26}] [expr {$ctop - 0.3}] [expr {$sx + 0.26}] [expr {$ybar + 0.5}]
    }
    set x1 [expr {$x0 + $C_NX * $cpitch - 1.14}]
    # merge the bottom plates into one m3 plate and label it
    R m3 $x0 [expr {$ymim - $cbh / 2.0}] $x1 [expr {$ymim + $cbh / 2.0}]
    lab $name m3 [expr {$x0 + 2.0}] $ymim $port
    return [list $x1 [lindex $stubs 0] [lindex $stubs end]]
}
set XC0 4.0
lassign [mimarray $XC0 RFIN 1] XC1 sa sb
R m4 $XG1 [expr {$ybar - 0.5}] [expr {$sb + 0.26}] [expr {$ybar + 0.5}]
stack $XG1 $ybar 3 4
set XO0 [expr {$XC1 + 7.6}]
lassign [mimarray $XO0 RFOUT 2] XO1 sa sb
R m4 [expr {$sa - 0.26}] [expr {$ybar - 0.5}] $XD2 [expr {$ybar + 0.5}]
stack $XD2 $ybar 3 4
# Keep a VSS strap (m4) between the two DC blocks, up to the NMOS band's VSS plate
set XV0 [expr {$XC1 + 1.0}]
set XV1 [expr {$XC1 + 3.5}]

# Place the feedback resistors: same poly, all strips vertical, contact rows aligned on top
set lmax [expr {max([lindex $RS1 1], [lindex $RS2 1], [lindex $RP1 1], [lindex $RP2 1])}]
set YRT [expr {$ybar + 3.0 + $lmax + 2 * $RES_END}]
lassign [res $RS1 $X0 $YRT] rs1l rs1r rs1b
R m1 $XG1 [expr {$rs1b - 0.25}] $rs1l [expr {$rs1b + 0.25}]
stack $XG1 $rs1b 1 3
set f1l $rs1l; set f1r $rs1r; set d1bot $YRT
if {[lindex $RP1 2] > 0} {
    lassign [res $RP1 [expr {$rs1r + 2.0}] $YRT] rp1l rp1r rp1b
    R m1 $rp1r [expr {$rp1b - 0.25}] $XD1 [expr {$rp1b + 0.25}]
    stack $XD1 $rp1b 1 3
    set f1r $rp1r; set d1bot [expr {min($d1bot, $rp1b)}]
}
R m1 $f1l [expr {$YRT - 0.25}] $f1r [expr {$YRT + 0.25}]
set XF1 [expr {($f1l + $f1r) / 2.0}]
stack $XF1 $YRT 1 3
lassign [res $RS2 [expr {$XD1 + 2.5}] $YRT] rs2l rs2r rs2b
R m1 $XD1 [expr {$rs2b - 0.25}] $rs2l [expr {$rs2b + 0.25}]
stack $XD1 $rs2b 1 3
set d1bot [expr {min($d1bot, $rs2b)}]
set f2l $rs2l; set f2r $rs2r; set d2bot $ybar
if {[lindex $RP2 2] > 0} {
    lassign [res $RP2 [expr {$rs2r + 2.0}] $YRT] rp2l rp2r rp2b
    R m1 $rp2r [expr {$rp2b - 0.25}] $XD2 [expr {$rp2b + 0.25}]
    stack $XD2 $rp2b 1 3
    set f2r $rp2r
}
R m1 $f2l [expr {$YRT - 0.25}] $f2r [expr {$YRT + 0.25}]
set XF2 [expr {($f2l + $f2r) / 2.0}]
stack $XF2 $YRT 1 3

# Place MF1 and MF2 interdigitated, pairs of fingers A (MF1) and B (MF2), a dummy pair at each end,
# in one isolated p-well (deep n-well) whose body tap is VREP
set nA [expr {$MF1_NF / 2}]
set nB [expr {$MF2_NF / 2}]
set seq {}
for {set i 0} {$i < $nA + $nB} {incr i} {
    set b0 [expr {int($i * $nB / double($nA + $nB) + 0.5)}]
    set b1 [expr {int(($i + 1) * $nB / double($nA + $nB) + 0.5)}]
    if {$b1 > $b0} {lappend seq B} else {lappend seq A}
}
set seq [concat D $seq D]
set UP 1.53
set YD0 [expr {$YRT + 2.5}]
set YFB [expr {$YD0 + 3.6}]
set YF  [expr {$YFB + 0.275 + $F_W / 2.0}]
set YFT [expr {$YF + $F_W / 2.0 + 0.275}]
set YD1 [expr {$YFT + 3.6}]
set xu0 [expr {$X0 + 0.625}]
set unit [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8_lvt w $F_W l 0.15 nf 2 \
    guard 0 topc 1 botc 1 min_allc 0]
set nu [llength $seq]
set xlast [expr {$xu0 + ($nu - 1) * $UP}]
# Draw the deep n-well, its tapped n-well ring (tied to VDD) and the VREP taps inside
set xd0 [expr {$X0 - 2.3}]
set xd1 [expr {$xlast + 0.625 + 2.3}]
R dnwell $xd0 $YD0 $xd1 $YD1
R nwell [expr {$xd0 - 0.5}] [expr {$YD0 - 0.5}] [expr {$xd1 + 0.5}] [expr {$YD0 + 1.5}]
R nwell [expr {$xd0 - 0.5}] [expr {$YD1 - 1.5}] [expr {$xd1 + 0.5}] [expr {$YD1 + 0.5}]
R nwell [expr {$xd0 - 0.5}] [expr {$YD0 - 0.5}] [expr {$xd0 + 1.5}] [expr {$YD1 + 0.5}]
R nwell [expr {$xd1 - 1.5}] [expr {$YD0 - 0.5}] [expr {$xd1 + 0.5}] [expr {$YD1 + 0.5}]
tap n [expr {$xd0 + 0.2}] [expr {$xd1 - 0.2}] [expr {$YD0 + 0.5}]
tap n [expr {$xd0 + 0.2}] [expr {$xd1 - 0.2}] [expr {$YD1 - 0.5}]
R m1 [expr {$xd0 + 0.2}] [expr {$YD0 + 0.3}] [expr {$xd0 + 1.0}] [expr {$YD1 - 0.3}]
R m1 [expr {$xd1 - 1.0}] [expr {$YD0 + 0.3}] [expr {$xd1 - 0.2}] [expr {$YD1 - 0.3}]
set YVB [expr {$YD0 + 2.3}]
set YVT [expr {$YD1 - 2.3}]
tap p [expr {$xd0 + 1.8}] [expr {$xd1 - 1.8}] $YVB
tap p [expr {$xd0 + 1.8}] [expr {$xd1 - 1.8}] $YVT
lab VREP m1 [expr {$xd0 + 2.5}] $YVB 4
# Place the pairs; their drains and sources go to four m2 straps, D1, F1, F2, D2 from the top
set sh [expr {($F_W - 0.2 - 3 * 0.3) / 4.0}]
set cols {{} {} {} {}}
for {set i 0} {$i < $nu} {incr i} {
    set x [expr {$xu0 + $i * $UP}]
    place $unit $x $YF
    set t [lindex $seq $i]
    R poly [expr {$x - 0.405}] [expr {$YFB - 0.165}] [expr {$x + 0.405}] [expr {$YFB + 0.165}]
    R poly [expr {$x - 0.405}] [expr {$YFT - 0.165}] [expr {$x + 0.405}] [expr {$YFT + 0.165}]
    R li [expr {$x - 0.405}] [expr {$YFB - 0.085}] [expr {$x + 0.405}] [expr {$YFB + 0.085}]
    R li [expr {$x - 0.405}] [expr {$YFT - 0.085}] [expr {$x + 0.405}] [expr {$YFT + 0.085}]
    if {$t eq "D"} {
        # tie the dummy's gate, drains and source to its VREP taps
        R m1 [expr {$x - 0.595}] [expr {$YFB - 0.615}] [expr {$x + 0.595}] [expr {$YFB + 0.115}]
        R m1 [expr {$x - 0.595}] [expr {$YFT - 0.115}] [expr {$x + 0.595}] [expr {$YFT + 0.615}]
        foreach c [list [expr {$x - 0.48}] $x [expr {$x + 0.48}]] {
            R m1 [expr {$c - 0.115}] $YFB [expr {$c + 0.115}] $YFT
        }
        R m1 [expr {$x - 0.3}] $YVB [expr {$x + 0.3}] $YFB
        R m1 [expr {$x - 0.3}] $YFT [expr {$x + 0.3}] $YVT
    } elseif {$t eq "A"} {
        lset cols 0 [concat [lindex $cols 0] [expr {$x - 0.48}] [expr {$x + 0.48}]]
        lset cols 1 [concat [lindex $cols 1] $x]
    } else {
        lset cols 3 [concat [lindex $cols 3] [expr {$x - 0.48}] [expr {$x + 0.48}]]
        lset cols 2 [concat [lindex $cols 2] $x]
    }
}
# Join the active pairs' gates (VG) by bars at both ends of every finger
set xa [expr {$xu0 + $UP - 0.405}]
set xb [expr {$xu0 + ($nu - 2) * $UP + 0.405}]
R poly $xa [expr {$YFB - 0.165}] $xb [expr {$YFB + 0.165}]
R poly $xa [expr {$YFT - 0.165}] $xb [expr {$YFT + 0.165}]
R li $xa [expr {$YFB - 0.085}] $xb [expr {$YFB + 0.085}]
R li $xa [expr {$YFT - 0.085}] $xb [expr {$YFT + 0.085}]
R m1 [expr {$xa + 0.02}] [expr {$YFB - 0.615}] [expr {$xb - 0.02}] [expr {$YFB + 0.115}]
R m1 [expr {$xa + 0.02}] [expr {$YFT - 0.115}] [expr {$xb - 0.02}] [expr {$YFT + 0.615}]
set XVG [expr {$xb - 0.6}]
stack $XVG [expr {$YFB - 0.25}] 1 3
stack $XVG [expr {$YFT + 0.25}] 1 3
R m3 [expr {$XVG - 0.3}] [expr {$YFB - 0.25}] [expr {$XVG + 0.3}] [expr {$YFT + 0.25}]
lab VG m1 [expr {$xa + 1.0}] [expr {$YFT + 0.25}] 3
set sx1 [expr {$xu0 + $UP - 0.68}]
set sx2 [expr {$xu0 + ($nu - 2) * $UP + 0.68}]
set ytop [expr {$YF + $F_W / 2.0 - 0.1}]
set xto [list $XD1 $XF1 $XF2 $XD2]
for {set s 0} {$s < 4} {incr s} {
    set y2 [expr {$ytop - $s * ($sh + 0.3)}]
    set y1 [expr {$y2 - $sh}]
    set xt [lindex $xto $s]
    strap [expr {min($sx1, $xt - 0.8)}] [expr {max($sx2, $xt + 0.8)}] $y1 $y2 [lindex $cols $s]
    set ys($s) [expr {($y1 + $y2) / 2.0}]
}
# Take the straps to their routes: D1 at the stage gap, F1 and F2 down to the resistors, D2 right
R via2 [expr {$XD1 - 0.6}] [expr {$ys(0) - 0.3}] [expr {$XD1 + 0.6}] [expr {$ys(0) + 0.3}]
R via2 [expr {$XF1 - 0.6}] [expr {$ys(1) - 0.3}] [expr {$XF1 + 0.6}] [expr {$ys(1) + 0.3}]
R via2 [expr {$XF2 - 0.6}] [expr {$ys(2) - 0.3}] [expr {$XF2 + 0.6}] [expr {$ys(2) + 0.3}]
R via2 [expr {$XD2 - 0.6}] [expr {$ys(3) - 0.3}] [expr {$XD2 + 0.6}] [expr {$ys(3) + 0.3}]
R m3 [expr {$XF1 - 1.0}] $YRT [expr {$XF1 + 1.0}] [expr {$ys(1) + 0.5}]
R m3 [expr {$XF2 - 1.0}] $YRT [expr {$XF2 + 1.0}] [expr {$ys(2) + 0.5}]
lab F1 m3 $XF1 [expr {$YRT + 1.0}]
lab F2 m3 $XF2 [expr {$YRT + 1.0}]
# Tie the ring to the VDD route on m2
stack [expr {$xd1 - 0.6}] [expr {$YD1 - 0.5}] 1 2
R m2 [expr {$xd1 - 0.9}] [expr {$YD1 - 0.8}] $XDD [expr {$YD1 - 0.2}]
stack $XDD [expr {$YD1 - 0.5}] 2 3

# Place M1 and M2 side by side in one orientation, d1 between them; substrate taps above and below
set YNT0 [expr {$YD1 + 1.5}]
set YN0  [expr {$YNT0 + 1.3 + [lindex $M_GC 0] * $GCP + 0.275 + $M_W / 2.0}]
set m1d [mos n [expr {$XD1 - $GAP - $LM1 / 2.0}] $YN0 $M_W 0.15 $M1_NF $M_ROWS $M_GC]
set m2d [mos n [expr {$XS2 + $LM2 / 2.0}] $YN0 $M_W 0.15 $M2_NF $M_ROWS $M_GC]
set YNT1 [expr {[lindex [dict get $m1d bhi] end] + 1.3}]
# Take M1's gate bars (g1) to the g1 route at the left edge, both ends joined by an m1 connector
gatebars $m1d $XG1 [expr {[dict get $m1d gx1] + 0.145}]
R m1 [expr {[dict get $m1d xl] - 1.0}] [lindex [dict get $m1d blo] 0] [expr {[dict get $m1d xl] - 0.5}] [lindex [dict get $m1d bhi] end]
stack $XG1 [outerbar $m1d 0] 1 3
stack $XG1 [outerbar $m1d 1] 1 3
# Meet M1's drain straps and M2's gate bars on the d1 route: short and 2 um wide
gatebars $m2d [expr {$XD1 - 0.3}] [expr {[dict get $m2d gx1] + 0.145}]
R m1 [expr {[dict get $m2d xl] - 1.0}] [lindex [dict get $m2d blo] 0] [expr {[dict get $m2d xl] - 0.5}] [lindex [dict get $m2d bhi] end]
stack $XD1 [outerbar $m2d 0] 1 3
stack $XD1 [outerbar $m2d 1] 1 3
sdstraps $m1d [expr {[dict get $m1d xl] - 0.2}] [expr {$XD1 + 1.0}] [expr {[dict get $m1d xl] - 0.2}] [expr {[dict get $m1d xr] + 0.2}]
sdstraps $m2d [expr {[dict get $m2d xl] - 0.2}] [expr {$XD2 + 0.8}] [expr {[dict get $m2d xl] - 0.2}] [expr {[dict get $m2d xr] + 0.2}]
drainvias $m1d $XD1
drainvias $m2d $XD2
sourceup $m1d
sourceup $m2d
set xn1 [expr {[dict get $m2d xr] + 0.5}]
tap p [expr {$XSH - 1.0}] $xn1 $YNT0
tap p [expr {$XSH - 1.0}] $xn1 $YNT1
# Cover the NMOS band with the VSS plate (m4) and stack the taps up to it
R m4 [expr {$XSH - 1.0}] [expr {$YNT0 - 0.6}] $xn1 [expr {$YNT1 + 0.6}]
foreach yt [list $YNT0 $YNT1] {
    for {set x $XSH} {$x < $xn1 - 0.5} {set x [expr {$x + 5.0}]} {
        if {abs($x - $XD1) < 2.5} continue
        stack $x $yt 1 4
    }
}
lab VSS m4 [expr {$XSH + 2.0}] [expr {($YNT0 + $YNT1) / 2.0}] 7

# Place MP1 and MP2 side by side in one n-well, MP1 over M1, gates on VBP, n-taps to the VDD plate
set YPW0 [expr {$YNT1 + 1.2}]
set YPT0 [expr {$YPW0 + 0.8}]
set YP0  [expr {$YPT0 + 1.3 + 0.32 + $P_W / 2.0}]
set p1d [mos p [expr {$XD1 - $GAP - $LMP1 / 2.0}] $YP0 $P_W $P_L $MP1_NF $P_ROWS]
set p2d [mos p [expr {$XS2 + $LMP2 / 2.0}] $YP0 $P_W $P_L $MP2_NF $P_ROWS]
set YPT1 [expr {[lindex [dict get $p1d bhi] end] + 1.3}]
set YPW1 [expr {$YPT1 + 0.8}]
set xp0 [expr {[dict get $p1d xl] - 1.5}]
set xp1 [expr {[dict get $p2d xr] + 0.5}]
R nwell $xp0 $YPW0 $xp1 $YPW1
gatebars $p1d [expr {[dict get $p1d xl] - 1.0}] [expr {[dict get $p2d gx1] + [dict get $p2d mh]}]
R m1 [expr {[dict get $p1d xl] - 1.0}] [lindex [dict get $p1d blo] 0] [expr {[dict get $p1d xl] - 0.5}] [lindex [dict get $p1d bhi] end]
lab VBP m1 [expr {[dict get $p1d xl] - 0.75}] $YP0 5
sdstraps $p1d [expr {[dict get $p1d xl] - 0.2}] [expr {$XD1 + 1.0}] [expr {[dict get $p1d xl] - 0.2}] [expr {[dict get $p1d xr] + 0.2}]
sdstraps $p2d [expr {[dict get $p2d xl] - 0.2}] [expr {$XD2 + 0.8}] [expr {[dict get $p2d xl] - 0.2}] [expr {[dict get $p2d xr] + 0.2}]
drainvias $p1d $XD1
drainvias $p2d $XD2
sourceup $p1d
sourceup $p2d
tap n [expr {$xp0 + 0.3}] [expr {$xp1 - 0.3}] $YPT0
tap n [expr {$xp0 + 0.3}] [expr {$xp1 - 0.3}] $YPT1
R m4 $xp0 [expr {$YPT0 - 0.6}] [expr {$XDD + 1.0}] [expr {$YPT1 + 0.6}]
foreach yt [list $YPT0 $YPT1] {
    for {set x [expr {$xp0 + 1.0}]} {$x < $xp1 - 0.8} {set x [expr {$x + 5.0}]} {
        if {abs($x - $XD1) < 2.5} continue
        stack $x $yt 1 4
    }
}
stack $XDD [expr {($YPT0 + $YPT1) / 2.0}] 3 4
lab VDD m4 [expr {$xp0 + 2.0}] [expr {($YPT0 + $YPT1) / 2.0}] 6

# Draw the vertical routes: g1 and its VSS shield on the left, d1 in the stage gap, d2 and VDD on the right
R m3 [expr {$XG1 - 1.0}] [expr {$ybar - 0.3}] [expr {$XG1 + 1.0}] [expr {[outerbar $m1d 1] + 0.3}]
R m3 [expr {$XSH - 1.0}] [expr {$ybar + 1.5}] [expr {$XSH + 1.0}] [expr {$YNT1 + 0.3}]
R m3 [expr {$XD1 - 1.0}] [expr {$d1bot - 0.3}] [expr {$XD1 + 1.0}] [expr {[lindex [dict get $p1d ys] end] + $P_W / 2.0}]
R m3 [expr {$XD2 - 1.0}] [expr {$ybar - 0.3}] [expr {$XD2 + 1.0}] [expr {[lindex [dict get $p2d ys] end] + $P_W / 2.0}]
R m3 [expr {$XDD - 1.0}] [expr {$YD1 - 0.8}] [expr {$XDD + 1.0}] [expr {$YPT1 + 0.6}]
R m4 $XV0 1.0 $XV1 [expr {$YNT0 - 0.5}]
stack $XSH [expr {$ybar + 2.0}] 3 4
lab G1 m3 $XG1 [expr {$ybar + 3.0}]
lab D1 m3 $XD1 [expr {$YRT + 1.0}]
lab D2 m3 $XD2 [expr {$YRT + 1.0}]
# Join the shield route's foot to the VSS strap between the DC blocks
R m4 [expr {$XSH - 1.0}] [expr {$ybar + 1.5}] $XV1 [expr {$ybar + 2.5}]
stack $XD2 $ybar 3 4

# Save the cell and write the GDS
select top cell
puts "vga_core bbox (um): [expr {[lindex [box values] 0] / 200.0}] [expr {[lindex [box values] 1] / 200.0}] [expr {[lindex [box values] 2] / 200.0}] [expr {[lindex [box values] 3] / 200.0}]"
writeall force
gds write vga_core.gds
puts "vga_core written"
quit -noprompt
