# Draws tansy_core into build/layout (or $LAYOUT_OUT), run from the project's root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/tansy_core.tcl

# DEVICE SIZES
# Totals are those of circuits/tansy_gm.spice, tansy_quad.spice and tansy_tail.spice. The finger
# split is the layout's own.
set gm_w 10            ;# M1, M2 finger
set gm_l 0.25
set gm_units 4         ;# two-finger units per side, 80 um each
set rs_w 2.85          ;# one bar of twice Rs, two in parallel for Rs1 and for Rs2
set rs_l 5.06          ;# and five in series for the replica's ten copies of Rs
set sw_w 4             ;# quad finger, two per switch
set sw_l 0.25
set unit_w 4           ;# tail finger, two per 10 uA unit
set unit_l 1
set lo_units 6
set hi_units 14
set rep_w 8            ;# replica transistor
set rep_l 0.25
set pm_w 1.6           ;# replica feed mirror finger
set pm_l 1
set pdio_fingers 10
set prep_fingers 3
set pstr_fingers 7
set rdrop_l 87.8       ;# drawn as two equal segments
set rtail_l 31
set rbias_l 50         ;# each of the two RF bias resistors, two segments
set pass_w 1
set pass_l 0.15
set off_w 1
set off_l 0.15
set invn_w 0.42
set invn_l 0.15
set invp_w 0.84
set invp_l 0.15
set stvb_w 2
set stvb_l 0.15
set sttr_w 1
set sttr_l 0.15

set out build/layout
if {[info exists env(LAYOUT_OUT)]} { set out $env(LAYOUT_OUT) }
file mkdir $out
set out [file normalize $out]

# HELPERS
proc um {value} { return [format "%.3fum" [expr {round($value * 200.0) / 200.0}]] }

proc rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc square {layer x y half} { rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}] }

# Straight wire between two points on one axis, ends covered by half the width
proc wire {layer x1 y1 x2 y2 width} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2) - $h}] [expr {min($y1, $y2) - $h}] [expr {max($x1, $x2) + $h}] [expr {max($y1, $y2) + $h}]
}

proc via1 {x y} { square m1 $x $y 0.16; square m2 $x $y 0.16; square via1 $x $y 0.13 }
proc via2 {x y} { square m2 $x $y 0.185; square m3 $x $y 0.25; square via2 $x $y 0.14 }
proc via3 {x y} { square m3 $x $y 0.25; square m4 $x $y 0.25; square via3 $x $y 0.16 }
proc via13 {x y} { via1 $x $y; via2 $x $y }
proc via14 {x y} { via1 $x $y; via2 $x $y; via3 $x $y }
proc via24 {x y} { via2 $x $y; via3 $x $y }

# An unused small gate contact is widened to the metal 1 minimum area
proc fill_pad {x y dir} {
    rect m1 [expr {$x - 0.145}] [expr {$y - $dir * 0.115}] [expr {$x + 0.145}] [expr {$y + $dir * 0.33}]
}

proc pin {name layer x y} {
    box values [um $x] [um $y] [um $x] [um $y]
    label $name c $layer
}

# A generator drawing in a cell of its own, placed with its origin at (x, y)
set made {}
proc device {cell generator parameters} {
    global made
    if {[lsearch $made $cell] >= 0} { return }
    load $cell
    box values 0 0 0 0
    sky130::${generator}_draw [dict merge [sky130::${generator}_defaults] $parameters]
    lappend made $cell
    load tansy_core
}
proc place {cell x y {orientation ""}} {
    box values [um $x] [um $y] [um $x] [um $y]
    if {$orientation eq ""} { getcell $cell child 0 0 } else { getcell $cell $orientation child 0 0 }
}

# Substrate tap row (VSS) and n-well tap row (VDD), with metal 1 along them
proc taprow {kind x1 y x2} {
    if {$kind eq "p"} { set diff psd; set cont psc } else { set diff nsd; set cont nsc }
    rect $diff $x1 [expr {$y - 0.25}] $x2 [expr {$y + 0.25}]
    rect $cont [expr {$x1 + 0.1}] [expr {$y - 0.085}] [expr {$x2 - 0.1}] [expr {$y + 0.085}]
    rect li $x1 [expr {$y - 0.17}] $x2 [expr {$y + 0.17}]
    rect mcon [expr {$x1 + 0.2}] [expr {$y - 0.085}] [expr {$x2 - 0.2}] [expr {$y + 0.085}]
    rect m1 $x1 [expr {$y - 0.2}] $x2 [expr {$y + 0.2}]
}
proc tapcol {kind x y1 y2} {
    if {$kind eq "p"} { set diff psd; set cont psc } else { set diff nsd; set cont nsc }
    rect $diff [expr {$x - 0.25}] $y1 [expr {$x + 0.25}] $y2
    rect $cont [expr {$x - 0.085}] [expr {$y1 + 0.1}] [expr {$x + 0.085}] [expr {$y2 - 0.1}]
    rect li [expr {$x - 0.17}] $y1 [expr {$x + 0.17}] $y2
    rect mcon [expr {$x - 0.085}] [expr {$y1 + 0.2}] [expr {$x + 0.085}] [expr {$y2 - 0.2}]
    rect m1 [expr {$x - 0.2}] $y1 [expr {$x + 0.2}] $y2
}

load tansy_core
snap internal

proc generator_of {kind width} {
    if {$kind eq "res"} {
        return sky130_fd_pr__res_high_po_[string map {. p} [format "%.2f" $width]]
    }
    return sky130_fd_pr__${kind}_01v8
}

# Strip k of n fingers, finger f of n, gate pad row (MOS generators, pitch l + 0.29)
proc strip_x {cx n l k} { return [expr {$cx + ($k - $n / 2.0) * ($l + 0.29)}] }
proc finger_x {cx n l f} { return [expr {$cx + ($f - ($n - 1) / 2.0) * ($l + 0.29)}] }
proc pad_y {kind w} { if {$kind eq "nfet"} { return [expr {$w / 2.0 + 0.275}] } else { return [expr {$w / 2.0 + 0.32}] } }
# The via on a gate pad sits a little outward, clear of the strips
proc gate_via_y {kind w} { return [expr {[pad_y $kind $w] + 0.115}] }
# Resistor head centre, from the bar's centre
proc head_y {l} { return [expr {$l / 2.0 + 0.9975}] }

# FLOORPLAN
set xc 41.0            ;# axis of the differential core
set yt 5.0             ;# tail array
set yr 16.0            ;# Rs row
set yg 33.0            ;# transconductor
set yq 49.0            ;# quad, clear of the transconductor's RF contacts
set yl 33.0            ;# range switching and inverter
set xp 63.0            ;# replica feed mirror
set ring_x1 0.8
set ring_x2 83.0
set ring_y1 1.0
set ring_y2 54.0
set m2w 0.3
set m3w 0.4
set m4w 0.4

# QUAD SPACING
# Magic counts coupling up to 8 um from an edge. Through two grounded risers 1.2 um apart, the
# facing LO risers of the two pairs (opposite phases) still shared 52 aF at 3.6 um, so the gap
# between the shields on the core's axis puts them 8 um apart.
set lo_reach 2.8       ;# LO riser from its pair's axis
set lo_shield 1.2
set lo_gap 6.2
set qx [expr {$lo_reach + $lo_shield + $lo_gap / 2.0}]   ;# pair axis from the core's axis

# ROUTING CHANNEL UNDER THE TRANSCONDUCTOR
set c_vdd 20.5
set c_steer 21.3
set c_rangeb 22.1
set c_rfp 22.9
set c_rfn 23.7

# GUARD RING (VSS)
taprow p $ring_x1 $ring_y1 $ring_x2
taprow p $ring_x1 $ring_y2 $ring_x2
tapcol p $ring_x1 $ring_y1 $ring_y2
tapcol p $ring_x2 $ring_y1 $ring_y2
pin VSS m1 [expr {$ring_x1 + 2.0}] $ring_y1

# TAIL ARRAY
# One diffusion of two-finger units with shared sources. The reference sits in the
# middle, the LO-driver sink and the replica feed beside it, lo and hi legs spread
# evenly on both sides, a dummy unit at each end.
set side [expr {($lo_units + $hi_units) / 2}]
set side_lo [expr {$lo_units / 2}]
set slots {}
for {set i 0} {$i < $side} {incr i} {
    if {int(floor(($i + 1) * $side_lo / double($side))) > int(floor($i * $side_lo / double($side)))} {
        lappend slots L
    } else {
        lappend slots H
    }
}
set units [concat D [lreverse $slots] B R P $slots D]
set tail_units [llength $units]
set tail_fingers [expr {2 * $tail_units}]
device tc_tail [generator_of nfet 0] [list w $unit_w l $unit_l nf $tail_fingers guard 0]
place tc_tail $xc $yt

set tail_pad [gate_via_y nfet $unit_w]
set y_vss [expr {$yt - 1.2}]
set y_tail [expr {$yt - 0.6}]
set y_dref $yt
set y_iblo [expr {$yt + 0.6}]
set y_pgate [expr {$yt + 1.2}]
set y_iref [expr {$yt + $tail_pad}]
set y_gatehi [expr {$yt - $tail_pad}]
proc tstrip {k} { global xc tail_fingers unit_l; return [strip_x $xc $tail_fingers $unit_l $k] }
proc tfinger {f} { global xc tail_fingers unit_l; return [strip_x $xc $tail_fingers $unit_l [expr {$f + 0.5}]] }

set x_iref_riser 6.3
set x_gatehi_riser 7.3
set rdrop_a_x 3.67
set rdrop_b_x 4.84
set rtail_x 2.5
set x_pgate_riser [finger_x $xp [expr {$prep_fingers + $pstr_fingers}] $pm_l [expr {$prep_fingers + $pstr_fingers - 1}]]

wire m2 $ring_x1 $y_vss $ring_x2 $y_vss $m2w
via1 $ring_x1 $y_vss
via1 $ring_x2 $y_vss
wire m2 [tstrip 2] $y_tail [tstrip [expr {$tail_fingers - 2}]] $y_tail $m2w
wire m2 $x_iref_riser $y_iref [tfinger [expr {$tail_fingers - 3}]] $y_iref $m2w
wire m2 $x_gatehi_riser $y_gatehi [tfinger [expr {$tail_fingers - 3}]] $y_gatehi $m2w

for {set k 0} {$k <= $tail_fingers} {incr k 2} { via1 [tstrip $k] $y_vss }
for {set u 0} {$u < $tail_units} {incr u} {
    set kind [lindex $units $u]
    set drain [tstrip [expr {2 * $u + 1}]]
    switch $kind {
        L - H { via1 $drain $y_tail }
        R {
            via1 $drain $y_dref
            wire m2 $rdrop_b_x $y_dref $drain $y_dref $m2w
            via24 $drain $y_tail
        }
        B {
            via1 $drain $y_iblo
            via24 $drain $y_iblo
            wire m4 $drain 0.3 $drain $y_iblo $m4w
            pin IBLO m4 $drain 0.5
        }
        P {
            via1 $drain $y_pgate
            wire m2 $drain $y_pgate $x_pgate_riser $y_pgate $m2w
            via24 $x_pgate_riser $y_pgate
        }
        D {
            # Dummy: gate, drain and sources tied, all on VSS
            set pad [expr {$yt + [pad_y nfet $unit_w]}]
            set low [expr {$yt + $unit_w / 2.0 - 0.2}]
            if {$u == 0} {
                set ties [list [tstrip 0] [tstrip 1]]
                rect m1 [expr {[tstrip 0] - 0.115}] [expr {$pad - 0.115}] [expr {[tstrip 2] - 0.165}] [expr {$pad + 0.115}]
            } else {
                set last [expr {2 * $u + 2}]
                set ties [list [tstrip [expr {$last - 1}]] [tstrip $last]]
                rect m1 [expr {[tstrip [expr {$last - 2}]] + 0.165}] [expr {$pad - 0.115}] [expr {[tstrip $last] + 0.115}] [expr {$pad + 0.115}]
            }
            foreach x $ties { rect m1 [expr {$x - 0.115}] $low [expr {$x + 0.115}] [expr {$pad + 0.115}] }
        }
    }
    if {$kind ne "D"} {
        foreach f [list [expr {2 * $u}] [expr {2 * $u + 1}]] {
            if {$kind eq "H"} { via1 [tfinger $f] $y_gatehi } else { via1 [tfinger $f] $y_iref }
        }
    }
}

# RESISTOR COLUMNS
# RDROP and each RF bias resistor are two equal segments in series, so that no bar is taller
# than the core. Each extra head adds about 0.5 kohm (1.4% of RDROP, 2.1% of RBP and RBN),
# which moves no bias point that matters.
proc bar {cell width length x ybottom} {
    device $cell [generator_of res $width] [list w $width l $length guard 0]
    place $cell $x [expr {$ybottom + [head_y $length]}]
}
proc bar_head {length ybottom end} {
    if {$end eq "bottom"} { return $ybottom }
    return [expr {$ybottom + 2 * [head_y $length]}]
}
set rdrop_seg [expr {$rdrop_l / 2.0}]
set rbias_seg [expr {$rbias_l / 2.0}]
set col_bottom $y_dref
bar tc_rdrop 0.69 $rdrop_seg $rdrop_a_x $col_bottom
bar tc_rdrop 0.69 $rdrop_seg $rdrop_b_x $col_bottom
bar tc_rtail 0.69 $rtail_l $rtail_x $col_bottom
set rdrop_top [bar_head $rdrop_seg $col_bottom top]
rect m1 $rdrop_a_x [expr {$rdrop_top - 0.3}] $rdrop_b_x [expr {$rdrop_top + 0.3}]
wire m2 $rdrop_a_x $y_iref $x_iref_riser $y_iref $m2w
wire m2 $rdrop_a_x $y_iref $rdrop_a_x $col_bottom $m2w
via1 $rdrop_a_x $col_bottom
via1 $rdrop_b_x $col_bottom
set rtail_top [bar_head $rtail_l $col_bottom top]
rect m1 [expr {$rtail_x - 0.295}] $rtail_top [expr {$rtail_x + 0.295}] $ring_y2

set rbp_a 77.8
set rbp_b 78.97
set rbn_b 80.14
set rbn_a 81.31
set rcol_bottom $yr
foreach x [list $rbp_a $rbp_b $rbn_b $rbn_a] { bar tc_rbias 0.69 $rbias_seg $x $rcol_bottom }
set rbias_top [bar_head $rbias_seg $rcol_bottom top]
rect m1 $rbp_a [expr {$rbias_top - 0.3}] $rbp_b [expr {$rbias_top + 0.3}]
rect m1 $rbn_b [expr {$rbias_top - 0.3}] $rbn_a [expr {$rbias_top + 0.3}]
set y_vb [expr {$yr - 0.8}]
rect m1 $rbp_b [expr {$yr - 1.0}] $rbn_b [expr {$yr + 1.0}]
via13 [expr {($rbp_b + $rbn_b) / 2.0}] $y_vb

# RS ROW
# Every bar in the row is the same res_high_po bar of twice Rs. Rs1 is bars a1 and a2 in parallel
# and Rs2 bars b1 and b2, interleaved as a1 b1 b2 a2 in the middle. The replica's five bars in
# series sit two on the left and three on the right, and a dummy bar tied to VSS ends the row on
# each side. A series split would not do, because each extra head adds about 115 ohm in the
# kit's model.
set bar_pitch [expr {$rs_w + 0.48}]
set row_kinds {dummy rep rep a b b a rep rep rep dummy}
set row_count [llength $row_kinds]
device tc_bar [generator_of res $rs_w] [list w $rs_w l $rs_l guard 0]
set positions {}
for {set k 0} {$k < $row_count} {incr k} {
    set x [expr {$xc + ($k - 4.5) * $bar_pitch}]
    place tc_bar $x $yr
    lappend positions $x
}
set rs_top [expr {$yr + [head_y $rs_l]}]
set rs_bottom [expr {$yr - [head_y $rs_l]}]
set rep_top $rs_top
set rep_bottom $rs_bottom
set rs1_x [lindex $positions 3]
set rs2_x [lindex $positions 6]

# Dummy bars, both heads on a p-tap column outside the row
set dummy_tap [expr {$rs_w / 2.0 + 1.2}]
foreach {k side} {0 -1 10 1} {
    set x [lindex $positions $k]
    set tap [expr {$x + $side * $dummy_tap}]
    tapcol p $tap [expr {$rs_bottom - 0.4}] [expr {$rs_top + 0.4}]
    foreach y [list $rs_top $rs_bottom] { rect m1 $x [expr {$y - 0.3}] $tap [expr {$y + 0.3}] }
}

# Rs1 and Rs2 share TAIL at the bottom
rect m1 $rs1_x [expr {$rs_bottom - 0.3}] $rs2_x [expr {$rs_bottom + 0.3}]
via14 $xc $rs_bottom
wire m4 $xc $y_tail $xc $rs_bottom $m4w

# Replica chain from the right end (RS0, next to MREP) to the left end (TREP)
set chain {}
foreach k {9 8 7 2 1} { lappend chain [lindex $positions $k] }
set end top
for {set i 0} {$i < [llength $chain] - 1} {incr i} {
    set here [lindex $chain $i]
    set next [lindex $chain [expr {$i + 1}]]
    set end [expr {$end eq "top" ? "bottom" : "top"}]
    set y [expr {$end eq "top" ? $rep_top : $rep_bottom}]
    if {abs($next - $here) < 1.5 * $bar_pitch} {
        rect m1 $here [expr {$y - 0.3}] $next [expr {$y + 0.3}]
    } else {
        # Around Rs1 and Rs2, below the row
        set y_jump [expr {$rep_bottom - 2.0}]
        via1 $here $y
        via1 $next $y
        wire m2 $here $y $here $y_jump $m2w
        wire m2 $here $y_jump $next $y_jump $m2w
        wire m2 $next $y_jump $next $y $m2w
    }
}
set rep_start [lindex $chain 0]
set rep_end [lindex $chain end]
set trep_end [expr {$end eq "top" ? "bottom" : "top"}]
set y_trep_head [expr {$trep_end eq "top" ? $rep_top : $rep_bottom}]

# MREP beside the row's right end: source to RS0, gate and drain on VB. RS0 crosses the
# dummy's tie on metal 2.
set x_mrep [expr {[lindex $positions end] + $dummy_tap + 1.9}]
device tc_mrep [generator_of nfet 0] [list w $rep_w l $rep_l nf 1 guard 0]
place tc_mrep $x_mrep $yr
set mrep_p [expr {$rep_l + 0.29}]
set mrep_s [expr {$x_mrep - $mrep_p / 2.0}]
set mrep_d [expr {$x_mrep + $mrep_p / 2.0}]
set y_rs0 [expr {$yr + 2.5}]
via1 $rep_start $rep_top
wire m2 $rep_start $rep_top $mrep_s $rep_top $m2w
wire m2 $mrep_s $rep_top $mrep_s $y_rs0 $m2w
via1 $mrep_s $y_rs0
set mrep_pad [expr {$yr + [pad_y nfet $rep_w]}]
rect m1 $x_mrep [expr {$yr + $rep_w / 2.0 - 0.2}] [expr {$mrep_d + 0.115}] [expr {$mrep_pad + 0.115}]
via13 $mrep_d $y_vb
fill_pad $x_mrep [expr {$yr - [pad_y nfet $rep_w]}] -1
tapcol p [expr {$x_mrep + 1.6}] [expr {$yr - 3.0}] [expr {$yr + 3.0}]

# TRANSCONDUCTOR
# Two-finger units of M1 (A) and M2 (B) in ABBA order, common centroid, a dummy unit at each end
set gm_p [expr {$gm_l + 0.29}]
set gm_pitch [expr {3 * $gm_p + 0.18}]
set gm_order D
for {set i 0} {$i < $gm_units / 2} {incr i} { lappend gm_order A B B A }
lappend gm_order D
set gm_count [llength $gm_order]
device tc_gm [generator_of nfet 0] [list w $gm_w l $gm_l nf 2 guard 0]
set y_d1 [expr {$yg + 0.3 * $gm_w}]
set y_d2 [expr {$yg + 0.15 * $gm_w}]
set y_s1 [expr {$yg - 0.15 * $gm_w}]
set y_s2 [expr {$yg - 0.3 * $gm_w}]
set gm_via [gate_via_y nfet $gm_w]
set gm_pad [pad_y nfet $gm_w]
set y_rfp_top [expr {$yg + $gm_w / 2.0 + 1.9}]
set y_rfn_top [expr {$y_rfp_top + 0.8}]
set y_rfp_bot [expr {$yg - $gm_w / 2.0 - 1.9}]
set y_rfn_bot [expr {$y_rfp_bot - 0.8}]
set gm_half [expr {($gm_count - 1) / 2.0 * $gm_pitch}]
set x_rfp_join [expr {$xc - $gm_half - 1.2}]
set x_rfn_join [expr {$xc + $gm_half + 1.2}]
set x_gm_first [expr {$xc - $gm_half + $gm_pitch - $gm_p}]
set x_gm_last [expr {$xc + $gm_half - $gm_pitch + $gm_p}]
# The lines reach out to the D risers under the pairs
foreach y [list $y_d1 $y_d2 $y_s1 $y_s2] { wire m2 [expr {min($x_gm_first, $xc - $qx)}] $y [expr {max($x_gm_last, $xc + $qx)}] $y $m2w }
set rfp_top {}
set rfp_bot {}
set rfn_top {}
set rfn_bot {}
for {set i 0} {$i < $gm_count} {incr i} {
    set x [expr {$xc - $gm_half + $i * $gm_pitch}]
    place tc_gm $x $yg
    set kind [lindex $gm_order $i]
    if {$kind eq "D"} {
        rect m1 [expr {$x - $gm_p - 0.115}] [expr {$yg - $gm_pad - 0.115}] [expr {$x + $gm_p + 0.115}] [expr {$yg + $gm_pad + 0.115}]
        rect m1 [expr {$x - 0.3}] [expr {$yg - $gm_w / 2.0 - 1.4}] [expr {$x + 0.3}] [expr {$yg + $gm_w / 2.0 + 1.4}]
        continue
    }
    if {$kind eq "A"} {
        set yd $y_d1; set ys $y_s1; set yt_gate $y_rfp_top; set yb_gate $y_rfp_bot
    } else {
        set yd $y_d2; set ys $y_s2; set yt_gate $y_rfn_top; set yb_gate $y_rfn_bot
    }
    via1 $x $yd
    via1 [expr {$x - $gm_p}] $ys
    via1 [expr {$x + $gm_p}] $ys
    # Finger 1's contact is on top, finger 0's at the bottom
    set xt [expr {$x + $gm_p / 2.0}]
    set xb [expr {$x - $gm_p / 2.0}]
    via1 $xt [expr {$yg + $gm_via}]
    wire m2 $xt [expr {$yg + $gm_via}] $xt $yt_gate $m2w
    via2 $xt $yt_gate
    via1 $xb [expr {$yg - $gm_via}]
    wire m2 $xb [expr {$yg - $gm_via}] $xb $yb_gate $m2w
    via2 $xb $yb_gate
    if {$kind eq "A"} { lappend rfp_top $xt; lappend rfp_bot $xb } else { lappend rfn_top $xt; lappend rfn_bot $xb }
}
set gm_tap_y [expr {$gm_w / 2.0 + 1.4}]
taprow p [expr {$xc - $gm_half - 0.7}] [expr {$yg + $gm_tap_y}] [expr {$xc + $gm_half + 0.7}]
taprow p [expr {$xc - $gm_half - 0.7}] [expr {$yg - $gm_tap_y}] [expr {$xc + $gm_half + 0.7}]
# The upper RF tracks both run the full width, so that each LO line above sees both alike
wire m3 $x_rfp_join $y_rfp_top [expr {$x_rfn_join - 0.6}] $y_rfp_top $m3w
wire m3 $x_rfp_join $y_rfp_bot [tcl::mathfunc::max {*}$rfp_bot] $y_rfp_bot $m3w
wire m3 [expr {$x_rfp_join + 0.6}] $y_rfn_top $x_rfn_join $y_rfn_top $m3w
wire m3 [tcl::mathfunc::min {*}$rfn_bot] $y_rfn_bot $x_rfn_join $y_rfn_bot $m3w
via3 $x_rfp_join $y_rfp_top
via3 $x_rfp_join $y_rfp_bot
via3 $x_rfn_join $y_rfn_top
via3 $x_rfn_join $y_rfn_bot
wire m4 $x_rfp_join $c_rfp $x_rfp_join $y_rfp_top $m4w
wire m4 $x_rfn_join $c_rfn $x_rfn_join $y_rfn_top $m4w

# Sources down to the Rs bars, risers of equal length
foreach k {3 4 5 6} y [list $y_s1 $y_s2 $y_s2 $y_s1] {
    set x [lindex $positions $k]
    via24 $x $y
    via14 $x $rs_top
    wire m4 $x $rs_top $x $y_s1 $m4w
}

# QUAD
# Each switch is a two-finger diffusion D | IF | D. The N switch is the P switch flipped about the
# pair's axis, so the two halves of a pair, their LO lines, drains and neighbours are mirror
# images. The kit's generator alternates the gate contacts of a multi-finger device, and only the
# flip puts them in mirror order (P: bottom, top; N: top, bottom). Dummies at both ends of each pair.
set sw_p [expr {$sw_l + 0.29}]
set sw_half [expr {$sw_p + 0.30}]     ;# switch centre from the pair's axis, 0.31 um diffusion gap
set lo_track 3.0
set q_tap [expr {$sw_w / 2.0 + 1.0}]   ;# tap rows above and below each pair, clear of the gate vias
device tc_switch [generator_of nfet 0] [list w $sw_w l $sw_l nf 2 guard 0]
device tc_qdummy [generator_of nfet 0] [list w $sw_w l $sw_l nf 1 guard 0]
set q_via [gate_via_y nfet $sw_w]
set q_pad [pad_y nfet $sw_w]
set y_ifp [expr {$yq + 0.55}]
set y_ifn [expr {$yq - 0.55}]
set y_lo_top [expr {$ring_y2 - 0.6}]
set dummy_offset [expr {$sw_half + $sw_p + 0.145 + 0.27 + $sw_p / 2.0 + 0.145 + 0.04}]
set x_ifp_riser [expr {$xc - $qx - $lo_reach - 2 * $lo_shield - $lo_gap}]
set x_ifn_riser [expr {$xc + $qx + $lo_reach + 2 * $lo_shield + $lo_gap}]
# Both IF lines span both risers, so that every LO riser crosses each of them once
wire m2 $x_ifp_riser $y_ifp $x_ifn_riser $y_ifp $m2w
wire m2 $x_ifp_riser $y_ifn $x_ifn_riser $y_ifn $m2w
via24 $x_ifp_riser $y_ifp
via24 $x_ifn_riser $y_ifn
wire m4 $x_ifp_riser $y_ifp $x_ifp_riser $y_lo_top $m4w
wire m4 $x_ifn_riser $y_ifn $x_ifn_riser $y_lo_top $m4w
pin IFP m4 $x_ifp_riser $y_lo_top
pin IFN m4 $x_ifn_riser $y_lo_top

proc quad_pair {c if_p if_n lo_p lo_n} {
    global yq sw_p sw_half q_via q_pad q_tap y_ifp y_ifn lo_reach lo_track y_lo_top dummy_offset m2w m3w m4w
    set ys [dict create IFP $y_ifp IFN $y_ifn]

    # The LO tracks run over the tap rows, so each pair has rows of its own, symmetric about its
    # axis. One row across both pairs gave the inner track more VSS than the outer one (15 aF).
    foreach side {-1 1} {
        taprow p [expr {$c - $dummy_offset - 0.6}] [expr {$yq + $side * $q_tap}] [expr {$c + $dummy_offset + 0.6}]
    }
    place tc_switch [expr {$c - $sw_half}] $yq
    place tc_switch [expr {$c + $sw_half}] $yq h
    foreach side {-1 1} {
        set x [expr {$c + $side * $dummy_offset}]
        place tc_qdummy $x $yq
        rect m1 [expr {$x - $sw_p / 2.0 - 0.115}] [expr {$yq - $q_pad - 0.115}] [expr {$x + $sw_p / 2.0 + 0.115}] [expr {$yq + $q_pad + 0.115}]
        rect m1 [expr {$x - 0.3}] [expr {$yq - $q_tap}] [expr {$x + 0.3}] [expr {$yq + $q_tap}]
    }

    # Drains to the IF lines, sources joined on the pair's axis
    via1 [expr {$c - $sw_half}] [dict get $ys $if_p]
    via1 [expr {$c + $sw_half}] [dict get $ys $if_n]
    foreach x [list [expr {$c - $sw_half - $sw_p}] [expr {$c - $sw_half + $sw_p}] \
                    [expr {$c + $sw_half - $sw_p}] [expr {$c + $sw_half + $sw_p}]] {
        via1 $x $yq
    }
    wire m2 [expr {$c - $sw_half - $sw_p}] $yq [expr {$c + $sw_half + $sw_p}] $yq $m2w
    via24 $c $yq

    # Gate contacts: outer fingers at the bottom, inner fingers on top
    set outer [expr {$sw_half + $sw_p / 2.0}]
    set inner [expr {$sw_half - $sw_p / 2.0}]
    set top [expr {$yq + $q_via}]
    set bot [expr {$yq - $q_via}]
    foreach {side lo} [list -1 $lo_p 1 $lo_n] {
        set xr [expr {$c + $side * $lo_reach}]
        set xo [expr {$c + $side * $outer}]
        set xi [expr {$c + $side * $inner}]
        foreach {x y0 y1} [list $xo $bot [expr {$yq - $lo_track}] $xi $top [expr {$yq + $lo_track}]] {
            via1 $x $y0
            wire m2 $x $y0 $x $y1 $m2w
            via2 $x $y1
            wire m3 $xr $y1 $x $y1 $m3w
            via3 $xr $y1
        }
        wire m4 $xr [expr {$yq - $lo_track}] $xr $y_lo_top $m4w
        pin $lo m4 $xr $y_lo_top
    }
}
quad_pair [expr {$xc - $qx}] IFP IFN LOAP LOAN
quad_pair [expr {$xc + $qx}] IFN IFP LOBP LOBN

# LO SHIELDS
# Each LO riser has a grounded metal 4 riser 1.2 um outside it and a second one a gap further
# out, on the core's axis as on the outer side, so that both halves of a pair see the same
# neighbours. With bare risers LOAN and LOBP faced each other in opposite phase while LOAP and
# LOBN faced the IF risers, and that imbalance of a few tenths of a fF set the IM2 leak at
# slow_cold.
set shield_x {}
foreach offset [list [expr {$lo_gap / 2.0}] [expr {$qx + $lo_reach + $lo_shield}] [expr {$qx + $lo_reach + $lo_shield + $lo_gap}]] {
    lappend shield_x [expr {$xc - $offset}] [expr {$xc + $offset}]
}
foreach x $shield_x {
    wire m4 $x [expr {$yq - $lo_track}] $x $ring_y2 $m4w
    via14 $x $ring_y2
}

# Grounded metal 3 track between the RF gate tracks and the quad's lowest LO tracks. Unshielded,
# RFN reached LOAN and LOBP more than LOAP and LOBN.
set y_rf_shield [expr {($y_rfn_top + $yq - $lo_track) / 2.0}]
set x_rf_shield1 [expr {$xc - $gm_half - 0.4}]
set x_rf_shield2 [expr {$xc + $gm_half + 0.4}]
wire m3 [expr {$x_rf_shield1 - 1.0}] $y_rf_shield [expr {$x_rf_shield2 + 1.0}] $y_rf_shield 0.3
foreach x [list $x_rf_shield1 $x_rf_shield2] {
    via1 $x [expr {$yg + $gm_tap_y}]
    wire m2 $x [expr {$yg + $gm_tap_y}] $x $y_rf_shield $m2w
    via2 $x $y_rf_shield
}

# Drains down to the pair, risers of equal length
set x_d1 [expr {$xc - $qx}]
set x_d2 [expr {$xc + $qx}]
via24 $x_d1 $y_d1
via24 $x_d2 $y_d2
wire m4 $x_d1 $y_d2 $x_d1 $yq $m4w
wire m4 $x_d2 $y_d2 $x_d2 $yq $m4w

# REPLICA FEED MIRROR
# Row A: the diode MPDIO between a dummy finger at each end. Row B: MPREP and MPSTR, whose odd
# finger counts put a drain at each end, with dummy devices beside it.
set pm_p [expr {$pm_l + 0.29}]
set nf_a [expr {$pdio_fingers + 2}]
set nf_b [expr {$prep_fingers + $pstr_fingers}]
if {$prep_fingers % 2 == 0 || $pstr_fingers % 2 == 0 || $pdio_fingers % 2 == 1} {
    error "the mirror rows are laid out for odd MPREP and MPSTR and even MPDIO finger counts"
}
set ya [expr {$yg + 2.2}]
set yb [expr {$yg - 2.3}]
set pm_pad [pad_y pfet $pm_w]
device tc_pdio [generator_of pfet 0] [list w $pm_w l $pm_l nf $nf_a guard 0]
device tc_pmirror [generator_of pfet 0] [list w $pm_w l $pm_l nf $nf_b guard 0]
device tc_pdummy [generator_of pfet 0] [list w $pm_w l $pm_l nf 1 guard 0]
device tc_stvb [generator_of pfet 0] [list w $stvb_w l $stvb_l nf 1 guard 0]
place tc_pdio $xp $ya
place tc_pmirror $xp $yb
set x_stvb [expr {$xp - 9.6}]
set x_vb_riser [expr {$x_stvb - 1.4}]
set x_vdd_link [expr {$xp + 8.6}]
rect nwell [expr {$xp - 10.8}] [expr {$yb - 3.0}] [expr {$xp + 9.4}] [expr {$ya + 3.0}]
taprow n [expr {$xp - 10.4}] [expr {$ya + 2.2}] [expr {$xp + 9.0}]
taprow n [expr {$xp - 10.4}] [expr {$yb - 2.2}] [expr {$xp + 9.0}]
proc sa {k} { global xp nf_a pm_l; return [strip_x $xp $nf_a $pm_l $k] }
proc sb {k} { global xp nf_b pm_l; return [strip_x $xp $nf_b $pm_l $k] }

# Row A
set y_avdd [expr {$ya - 0.4}]
set y_apg [expr {$ya + 0.4}]
set y_abar [expr {$ya + $pm_pad}]
wire m2 [sa 0] $y_avdd $x_vdd_link $y_avdd $m2w
wire m2 [sa 2] $y_apg $x_pgate_riser $y_apg $m2w
for {set k 0} {$k <= $nf_a} {incr k} {
    if {$k > 1 && $k < $nf_a - 1 && $k % 2 == 0} { via1 [sa $k] $y_apg } else { via1 [sa $k] $y_avdd }
}
rect m1 [expr {[sa 1] + 0.165}] [expr {$y_abar - 0.115}] [expr {[sa [expr {$nf_a - 1}]] - 0.165}] [expr {$y_abar + 0.115}]
rect m1 [expr {[sa 0] - 0.115}] [expr {$y_abar - 0.115}] [expr {[sa 1] - 0.165}] [expr {$y_abar + 0.115}]
rect m1 [expr {[sa 0] - 0.115}] [expr {$ya + 0.5}] [expr {[sa 0] + 0.115}] [expr {$y_abar + 0.115}]
rect m1 [expr {[sa [expr {$nf_a - 1}]] + 0.165}] [expr {$y_abar - 0.115}] [expr {[sa $nf_a] + 0.115}] [expr {$y_abar + 0.115}]
rect m1 [expr {[sa $nf_a] - 0.115}] [expr {$ya + 0.5}] [expr {[sa $nf_a] + 0.115}] [expr {$y_abar + 0.115}]
set x_diode [sa [expr {$nf_a / 2}]]
if {[expr {$nf_a / 2}] % 2 == 1} { set x_diode [sa [expr {$nf_a / 2 + 1}]] }
wire m2 $x_diode $y_apg $x_diode [expr {$y_abar + 0.08}] $m2w
via1 $x_diode [expr {$y_abar + 0.08}]

# Row B
set y_bvdd [expr {$yb - 0.5}]
set y_bvb $yb
set y_bsteer [expr {$yb + 0.5}]
set y_bbar [expr {$yb + $pm_pad}]
set pdummy_offset [expr {$nf_b / 2.0 * $pm_p + 0.145 + 0.27 + $pm_p / 2.0 + 0.145 + 0.05}]
wire m2 [expr {$xp - $pdummy_offset}] $y_bvdd $x_vdd_link $y_bvdd $m2w
wire m2 $x_vb_riser $y_bvb [sb $prep_fingers] $y_bvb $m2w
wire m2 [expr {$x_stvb + 0.22}] $y_bsteer [sb $nf_b] $y_bsteer $m2w
for {set k 0} {$k <= $nf_b} {incr k} {
    if {$k <= $prep_fingers} {
        if {$k % 2 == 0} { via1 [sb $k] $y_bvb } else { via1 [sb $k] $y_bvdd }
    } else {
        if {($k - $prep_fingers) % 2 == 1} { via1 [sb $k] $y_bsteer } else { via1 [sb $k] $y_bvdd }
    }
}
rect m1 [expr {[sb 0] + 0.165}] [expr {$y_bbar - 0.115}] [expr {[sb $nf_b] - 0.165}] [expr {$y_bbar + 0.115}]
foreach side {-1 1} {
    set x [expr {$xp + $side * $pdummy_offset}]
    place tc_pdummy $x $yb
    rect m1 [expr {$x - $pm_p / 2.0 - 0.115}] [expr {$yb - $pm_pad - 0.115}] [expr {$x + $pm_p / 2.0 + 0.115}] [expr {$yb + $pm_pad + 0.115}]
    via1 $x $y_bvdd
}

# PGATE from the tail array to both rows
via14 $x_pgate_riser [expr {$y_bbar + 0.08}]
via24 $x_pgate_riser $y_apg
wire m4 $x_pgate_riser $y_pgate $x_pgate_riser $y_apg $m4w

# MSTVB steers into VB
place tc_stvb $x_stvb $yb
via1 [expr {$x_stvb - 0.22}] $y_bvb
via14 [expr {$x_stvb + 0.22}] $y_bsteer
wire m4 [expr {$x_stvb + 0.22}] $c_steer [expr {$x_stvb + 0.22}] $y_bsteer $m4w
via3 [expr {$x_stvb + 0.22}] $c_steer
set stvb_gate [expr {$yb - [gate_via_y pfet $stvb_w]}]
via1 $x_stvb $stvb_gate
wire m2 $x_stvb $stvb_gate $x_stvb $c_rangeb $m2w
via2 $x_stvb $c_rangeb
fill_pad $x_stvb [expr {$yb + [pad_y pfet $stvb_w]}] 1
via24 $x_vb_riser $y_bvb
wire m4 $x_vb_riser $y_vb $x_vb_riser $y_bvb $m4w
via3 $x_vb_riser $y_vb
wire m3 $x_vb_riser $y_vb [expr {($rbp_b + $rbn_b) / 2.0}] $y_vb $m3w

# Supply into the well taps and down to the channel
wire m2 $x_vdd_link $c_vdd $x_vdd_link [expr {$ya + 2.2}] $m2w
via1 $x_vdd_link [expr {$ya + 2.2}]
via1 $x_vdd_link [expr {$yb - 2.2}]
via2 $x_vdd_link $c_vdd
pin VDD m2 $x_vdd_link [expr {$ya + 2.2}]

# RANGE SWITCHING AND INVERTER
# Each terminal leaves on metal 1 beside the device and turns vertical on metal 2
set y_l_range [expr {$yl + 2.0}]
set y_l_iref [expr {$yl + 2.8}]
set y_l_gatehi [expr {$yl - 2.6}]
set y_l_trep [expr {$yl - 3.4}]
set y_l_tap [expr {$yl - 1.6}]
proc small {cell kind w l x left gate right} {
    global yl
    device $cell [generator_of $kind 0] [list w $w l $l nf 1 guard 0]
    place $cell $x $yl
    set half [expr {($l + 0.29) / 2.0}]
    rect m1 [expr {$x - 0.9}] [expr {$yl - 0.115}] [expr {$x - $half}] [expr {$yl + 0.115}]
    rect m1 [expr {$x + $half}] [expr {$yl - 0.115}] [expr {$x + 0.9}] [expr {$yl + 0.115}]
    terminal [expr {$x - 0.9}] $yl $left
    terminal [expr {$x + 0.9}] $yl $right
    set gy [gate_via_y $kind $w]
    set py [pad_y $kind $w]
    if {[lindex $gate 0] eq "up"} {
        terminal $x [expr {$yl + $gy}] $gate
        fill_pad $x [expr {$yl - $py}] -1
    } else {
        terminal $x [expr {$yl - $gy}] $gate
        fill_pad $x [expr {$yl + $py}] 1
    }
}
# A terminal runs on metal 2 to a metal 3 track, or to a tap row
proc terminal {x y how} {
    global m2w
    lassign $how direction target to
    via1 $x $y
    wire m2 $x $y $x $target $m2w
    if {$to eq "tap"} { via1 $x $target } else { via2 $x $target }
}
small tc_pass nfet $pass_w $pass_l 12.0 [list up $y_l_iref] [list up $y_l_range] [list down $y_l_gatehi]
small tc_off nfet $off_w $off_l 15.0 [list down $y_l_gatehi] [list down $c_rangeb] [list down $y_l_tap tap]
small tc_invn nfet $invn_w $invn_l 18.0 [list down $c_rangeb] [list up $y_l_range] [list down $y_l_tap tap]
small tc_sttr nfet $sttr_w $sttr_l 21.0 [list down $y_l_trep] [list down $c_rangeb] [list down $c_steer]
small tc_invp pfet $invp_w $invp_l 25.0 [list down $c_rangeb] [list up $y_l_range] [list down $c_vdd]
via1 25.9 $y_l_tap
rect nwell 23.4 [expr {$yl - 2.3}] 26.6 [expr {$yl + 1.6}]
taprow n 23.8 $y_l_tap 26.2
taprow p 10.3 $y_l_tap 22.7
rect m1 $ring_x1 [expr {$y_l_tap - 0.2}] 10.3 [expr {$y_l_tap + 0.2}]

wire m3 8.0 $y_l_range 25.0 $y_l_range $m3w
pin RANGE m3 8.2 $y_l_range
wire m3 $x_iref_riser $y_l_iref 11.1 $y_l_iref $m3w
pin IREF m3 [expr {$x_iref_riser + 0.6}] $y_l_iref
via24 $x_iref_riser $y_iref
wire m4 $x_iref_riser $y_iref $x_iref_riser $y_l_iref $m4w
via3 $x_iref_riser $y_l_iref
wire m3 $x_gatehi_riser $y_l_gatehi 14.1 $y_l_gatehi $m3w
via24 $x_gatehi_riser $y_gatehi
wire m4 $x_gatehi_riser $y_gatehi $x_gatehi_riser $y_l_gatehi $m4w
via3 $x_gatehi_riser $y_l_gatehi

# TREP from the replica's end to RTAIL and MSTTR
via14 $rep_end $y_trep_head
wire m4 $rep_end $y_trep_head $rep_end $y_l_trep $m4w
via3 $rep_end $y_l_trep
wire m3 $rtail_x $y_l_trep $rep_end $y_l_trep $m3w
via3 $rtail_x $y_l_trep
wire m4 $rtail_x $col_bottom $rtail_x $y_l_trep $m4w
via14 $rtail_x $col_bottom

# CHANNEL UNDER THE TRANSCONDUCTOR
wire m3 25.9 $c_vdd $x_vdd_link $c_vdd $m3w
wire m3 21.9 $c_steer [expr {$x_stvb + 0.22}] $c_steer $m3w
wire m3 15.0 $c_rangeb $x_stvb $c_rangeb $m3w
wire m3 $x_rfp_join $c_rfp $rbp_a $c_rfp $m3w
wire m3 $x_rfn_join $c_rfn $rbn_a $c_rfn $m3w
via3 $x_rfp_join $c_rfp
via3 $x_rfn_join $c_rfn
via3 $rbp_a $c_rfp
via3 $rbn_a $c_rfn
set y_rf_head [expr {$rcol_bottom + 0.5}]
wire m4 $rbp_a $y_rf_head $rbp_a $c_rfp $m4w
wire m4 $rbn_a $y_rf_head $rbn_a $c_rfn $m4w
via14 $rbp_a $y_rf_head
via14 $rbn_a $y_rf_head
pin RFP m4 $rbp_a [expr {$c_rfp - 1.5}]
pin RFN m4 $rbn_a [expr {$c_rfn - 1.5}]

# OUTPUT
select top cell
cd $out
gds write tansy_core.gds
foreach cell [concat $made tansy_core] {
    load $cell
    save $cell
}
quit -noprompt
