# Ring, replica and buffer from the kit's device generators, in one row over a metal3 channel

# device sizes from the schematics: W (um), L (um), ng, m; W and L for passives
set size(stage_tail)     {5 0.5 1 6}
set size(stage_cascode)  {40 0.5 4 1}
set size(stage_pair)     {60 0.26 8 1}
set size(stage_diode)    {8 0.26 2 1}
set size(stage_load)     {12 0.26 2 1}
set size(stage_reset)    {2 0.13 1 1}
set size(stage_cap)      {6 6}

set size(rep_ref)        {4 4 1 1}
set size(rep_swing)      {0.5 0.5 1 2}
set size(rep_rswing)     {1 29}
set size(rep_cas_sink)   {4 4 1 4}
set size(rep_cas_diode)  {4 4 1 4}
set size(rep_cas_source) {4 4 1 4}
set size(rep_cas_bias)   {4 4 1 1}
set size(rep_ccas)       {26 26}
# the stage and replica tails share one array, unit by unit
set size(rep_tail)       {5 0.5 1 3}
set size(rep_cascode)    {20 0.5 2 1}
set size(rep_on)         {30 0.26 4 1}
set size(rep_diode)      {8 0.26 2 1}
set size(rep_load)       {12 0.26 2 1}
set size(rep_shift)      {4 0.5 1 1}
set size(rep_sink)       {4 4 1 1}
set size(rep_amp_tail)   {4 4 1 2}
set size(rep_amp_pair)   {8 1 1 1}
set size(rep_amp_mirror) {4 1 1 1}
set size(rep_ccomp)      {18 18}

set size(buf_tail)       {5 0.5 1 2}
set size(buf_pair)       {8 0.13 2 1}
set size(buf_mirror)     {3 0.13 1 1}
set size(buf_square_n)   {1 0.13 1 1}
set size(buf_square_p)   {2 0.13 1 1}

set outdir build/layout

# row geometry (um)
set slot_gap 1.0
set column_pitch 0.55
set track_pitch 1.0
set track_width 0.3
set riser_width 0.2

# helpers, in internal units of 5 nm
proc iu {um} { return [expr {int(round($um / 0.005))}] }
proc um {iu} { return [expr {$iu * 0.005}] }

proc paint_rect {layer x1 y1 x2 y2} {
    if {$::dry} return
    box values [iu [expr {min($x1,$x2)}]] [iu [expr {min($y1,$y2)}]] \
        [iu [expr {max($x1,$x2)}]] [iu [expr {max($y1,$y2)}]]
    paint $layer
}

proc via_box {x y} {
    box values [expr {[iu $x] - 20}] [expr {[iu $y] - 20}] [expr {[iu $x] + 20}] [expr {[iu $y] + 20}]
}

# via stack from the named layer up to metal4, centred on x y
# metal2 and metal3 pads are grown to their minimum area; a metal2 start is a bar already
proc stack {from x y} {
    if {$::dry} return
    if {$from eq "m1"} { via_box $x $y; sg13g2::via1_draw }
    if {$from in {m1 m2}} { via_box $x $y; sg13g2::via2_draw }
    if {$from eq "m1"} {
        paint_rect m2 [expr {$x - 0.21}] [expr {$y - 0.21}] [expr {$x + 0.21}] [expr {$y + 0.21}]
    }
    if {$from in {m1 m2 m3}} {
        via_box $x $y; sg13g2::via3_draw
        paint_rect m3 [expr {$x - 0.21}] [expr {$y - 0.21}] [expr {$x + 0.21}] [expr {$y + 0.21}]
    }
    if {$from eq "m5"} { via_box $x $y; sg13g2::via4_draw }
}

# rectangles of a generated cell by layer, from its saved .mag
proc cell_rects {cell} {
    set rects [dict create]
    set layer ""
    # a .mag without magscale is in lambda, two internal units
    set scale 2
    set in [open $cell.mag]
    foreach line [split [read $in] \n] {
        if {[regexp {^magscale (\d+) (\d+)} $line -> n d]} { set scale [expr {2 * $n / $d}] }
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {$layer eq "checkpaint"} continue
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2]} {
            dict lappend rects $layer [list [expr {$x1 * $scale}] [expr {$y1 * $scale}] \
                [expr {$x2 * $scale}] [expr {$y2 * $scale}]]
        }
    }
    close $in
    return $rects
}

proc rects_bbox {rectlist} {
    set x1 1e9; set y1 1e9; set x2 -1e9; set y2 -1e9
    foreach r $rectlist {
        lassign $r a b c d
        set x1 [expr {min($x1,$a)}]; set y1 [expr {min($y1,$b)}]
        set x2 [expr {max($x2,$c)}]; set y2 [expr {max($y2,$d)}]
    }
    return [list $x1 $y1 $x2 $y2]
}

# one generated cell for each distinct set of parameters, saved so that its rectangles can be read
proc make_cell {device params} {
    global made
    set key "$device $params"
    if {[info exists made($key)]} { return $made($key) }
    set cell [magic::gencell_makecell sg13g2::$device {*}$params]
    load $cell
    save $cell
    load ring
    set made($key) $cell
    return $cell
}

proc place {cell name x y} {
    if {$::dry} return
    box values 0 0 0 0
    getcell $cell child 0 0 parent [iu $x] [iu $y]
    identify $name
}

# Pickups sit on a grid of riser columns: even ones for the NMOS half, odd ones for the PMOS
# half, so that a riser of one half never meets a riser of the other in the channel.
proc columns {side left count} {
    global column_pitch
    set k [expr {int(ceil(($left + 0.3) / $column_pitch))}]
    if {($k % 2) != ($side eq "p")} { incr k }
    set xs {}
    for {set i 0} {$i < $count} {incr i} { lappend xs [expr {($k + 2 * $i) * $column_pitch}] }
    return $xs
}

proc add_riser {net x y side} {
    global risers
    lappend risers [list $net $x $y $side]
}

# MOS: fingers = ng * copies, gates joined on a top poly contact row. Drains carry metal2,
# sources stay on metal1 and are taken down to a bar under the device, so that the drain
# bar (metal2, middle) and the source bar (metal1, below) never cross.
proc mos {name type key d g s side {split 1}} {
    global size cursor slot_gap nbase pbase ymax
    lassign $size($key) w l ng copies
    set nf [expr {$ng * $copies}]
    set params [list w [expr {double($w) / $ng / $split}] l $l nf $nf m 1 topc 1 botc 0 \
        viasrc 0 viagate 0 conn_gates [expr {$nf > 1}] guard 0]
    set cell [make_cell sg13_lv_$type $params]
    set rects [cell_rects $cell]
    lassign [rects_bbox [concat {*}[dict values $rects]]] bx1 by1 bx2 by2
    set contacts [lsort -integer -index 0 [dict get $rects [expr {$type eq "nmos" ? "ndiffc" : "pdiffc"}]]]
    lassign [rects_bbox [dict get $rects polycont]] gx1 gy1 gx2 gy2
    lassign [rects_bbox $contacts] cx1 cy1 cx2 cy2

    set left $cursor($side)
    set x [expr {$left - [um $bx1]}]
    if {$side eq "n"} {
        set y [expr {$nbase - [um $by2]}]
    } else {
        # room for the source bar under the diffusion
        set y [expr {$pbase + 0.8 - [um $cy1]}]
    }
    place $cell $name $x $y
    set ymax [expr {max($ymax, $y + [um $by2])}]
    lassign [columns $side $left 3] px_g px_d px_s
    set right [expr {max($x + [um $bx2], $px_s + 0.3)}]

    # gate bar over the contact row
    set gy [expr {$y + [um $gy2]}]
    paint_rect m1 [expr {min($x + [um $gx1], $px_g - 0.2)}] [expr {$gy - 0.16}] \
        [expr {max($x + [um $gx2], $px_g + 0.2)}] [expr {$gy + 0.3}]
    stack m1 $px_g [expr {$gy + 0.1}]
    add_riser $g $px_g [expr {$gy + 0.1}] $side

    # drain bar on metal2 at mid height, source columns taken down on metal1
    set mid [expr {$y + [um [expr {($cy1 + $cy2) / 2}]]}]
    set index 0
    set dx1 1e9; set dx2 -1e9
    foreach c $contacts {
        lassign $c a b cc dd
        set cxm [expr {$x + [um [expr {($a + $cc) / 2}]]}]
        if {$index % 2 == 0} {
            set dx1 [expr {min($dx1, $cxm)}]; set dx2 [expr {max($dx2, $cxm)}]
        } else {
            paint_rect m1 [expr {$cxm - 0.13}] [expr {$y + [um $cy1] + 0.1}] [expr {$cxm + 0.13}] [expr {$y + [um $cy1] - 0.5}]
        }
        incr index
    }
    paint_rect m2 [expr {min($dx1 - 0.1, $px_d - 0.2)}] [expr {$mid - 0.15}] [expr {max($dx2 + 0.1, $px_d + 0.2)}] [expr {$mid + 0.15}]
    stack m2 $px_d $mid
    add_riser $d $px_d $mid $side

    set sy [expr {$y + [um $cy1] - 0.5}]
    paint_rect m1 [expr {min($x + [um $cx1], $px_s - 0.2)}] [expr {$sy - 0.3}] [expr {max($x + [um $cx2], $px_s + 0.2)}] $sy
    stack m1 $px_s [expr {$sy - 0.15}]
    add_riser $s $px_s [expr {$sy - 0.15}] $side

    set cursor($side) [expr {$right + $slot_gap}]
}

# Matched pair as A B B A, each half of its device's width; nets are {drain gate source}
proc pair {name type key a b side} {
    mos ${name}_a1 $type $key {*}$a $side 2
    mos ${name}_b1 $type $key {*}$b $side 2
    mos ${name}_b2 $type $key {*}$b $side 2
    mos ${name}_a2 $type $key {*}$a $side 2
}

# Tail array: single-finger units that share gate (vtail) and source (VSS) bars, each drain
# on its own riser. The order is a palindrome, so every tail has its centroid at the middle.
proc tail_array {name key order} {
    global size cursor slot_gap nbase column_pitch
    lassign $size($key) w l
    set cell [make_cell sg13_lv_nmos [list w $w l $l nf 1 m 1 topc 1 botc 0 viasrc 0 viagate 0 guard 0]]
    set rects [cell_rects $cell]
    lassign [rects_bbox [concat {*}[dict values $rects]]] bx1 by1 bx2 by2
    set contacts [lsort -integer -index 0 [dict get $rects ndiffc]]
    lassign [rects_bbox [dict get $rects polycont]] gx1 gy1 gx2 gy2
    lassign [rects_bbox $contacts] cx1 cy1 cx2 cy2
    lassign [lindex $contacts 0] da db dc dd
    lassign [lindex $contacts 1] sa sb sc sd
    set drain_offset [um [expr {($da + $dc) / 2 - $bx1}]]
    set source_offset [um [expr {($sa + $sc) / 2 - $bx1}]]
    # drains on even riser columns, so that the PMOS half may stand over the array
    set pitch [expr {2 * $column_pitch * ceil(([um [expr {$bx2 - $bx1}]] + 0.3) / (2 * $column_pitch))}]

    lassign [columns n $cursor(n) 2] px_g px_s
    set left [expr {[lindex [columns n [expr {$px_s + 0.5 + $drain_offset}] 1] 0] - $drain_offset}]
    set y [expr {$nbase - [um $by2]}]
    set gy [expr {$y + [um $gy2]}]
    set mid [expr {$y + [um [expr {($cy1 + $cy2) / 2}]]}]
    set sy [expr {$y + [um $cy1] - 0.5}]
    set unit 0
    foreach drain $order {
        set x0 [expr {$left + $unit * $pitch}]
        place $cell ${name}_$unit [expr {$x0 - [um $bx1]}] $y
        set xs [expr {$x0 + $source_offset}]
        paint_rect m1 [expr {$xs - 0.13}] [expr {$y + [um $cy1] + 0.1}] [expr {$xs + 0.13}] $sy
        set xd [expr {$x0 + $drain_offset}]
        paint_rect m2 [expr {$xd - 0.21}] [expr {$mid - 0.15}] [expr {$xd + 0.21}] [expr {$mid + 0.15}]
        stack m2 $xd $mid
        add_riser $drain $xd $mid n
        incr unit
    }
    set right [expr {$left + ($unit - 1) * $pitch + [um [expr {$bx2 - $bx1}]]}]

    paint_rect m1 [expr {$px_g - 0.2}] [expr {$gy - 0.16}] [expr {$right - 0.1}] [expr {$gy + 0.3}]
    stack m1 $px_g [expr {$gy + 0.1}]
    add_riser vtail $px_g [expr {$gy + 0.1}] n
    paint_rect m1 [expr {$px_s - 0.2}] [expr {$sy - 0.3}] [expr {$right - 0.1}] $sy
    stack m1 $px_s [expr {$sy - 0.15}]
    add_riser VSS $px_s [expr {$sy - 0.15}] n
    set cursor(n) [expr {$right + $slot_gap}]
}

# cap_cmim in the PMOS half: the bottom plate (metal5) is taken down at its left, the top
# plate over TopMetal1 to a via pad under the plate at its right
proc mim {name key top bottom} {
    global size cursor slot_gap pbase ymax
    lassign $size($key) w l
    set cell [make_cell cap_cmim [list w $w l $l]]
    set rects [cell_rects $cell]
    lassign [rects_bbox [dict get $rects metal5]] bx1 by1 bx2 by2
    set left $cursor(p)
    set plate [expr {$pbase + 2.2}]
    place $cell $name [expr {$left - [um $bx1]}] [expr {$plate - [um $by1]}]
    set right [expr {$left + [um [expr {$bx2 - $bx1}]]}]
    set ymax [expr {max($ymax, $plate + [um [expr {$by2 - $by1}]])}]

    set x_bottom [lindex [columns p $left 1] 0]
    stack m5 $x_bottom [expr {$plate + 0.5}]
    add_riser $bottom $x_bottom [expr {$plate + 0.5}] p

    set x_top [lindex [columns p [expr {$right - 2.6}] 1] 0]
    set pad [expr {$pbase + 0.7}]
    paint_rect metal6 [expr {$x_top - 0.9}] [expr {$pbase - 0.2}] [expr {$x_top + 0.9}] [expr {$plate + 2.0}]
    if {!$::dry} {
        box values [iu [expr {$x_top - 0.31}]] [iu [expr {$pad - 0.31}]] [iu [expr {$x_top + 0.31}]] [iu [expr {$pad + 0.31}]]
        sg13g2::via5_draw
    }
    paint_rect m5 [expr {$x_top - 0.5}] [expr {$pad - 0.5}] [expr {$x_top + 0.5}] [expr {$pad + 0.5}]
    stack m5 $x_top $pad
    add_riser $top $x_top $pad p

    set cursor(p) [expr {$right + $slot_gap}]
}

# rppd in the NMOS half, upright, R1 on top; both pads run out to riser columns on its right
proc rppd {name key upper lower} {
    global size cursor slot_gap nbase
    lassign $size($key) w l
    set cell [make_cell rppd [list w $w l $l guard 0 bar 0]]
    set rects [cell_rects $cell]
    lassign [rects_bbox [concat {*}[dict values $rects]]] bx1 by1 bx2 by2
    lassign [rects_bbox [dict get $rects metal2]] mx1 my1 mx2 my2
    set left $cursor(n)
    set x [expr {$left - [um $bx1]}]
    set y [expr {$nbase - [um $by2]}]
    place $cell $name $x $y
    set cx [expr {$x + [um [expr {($mx1 + $mx2) / 2}]]}]
    lassign [columns n [expr {$x + [um $bx2]}] 2] x_upper x_lower
    set top [expr {$y + [um $my2]}]
    set bottom [expr {$y + [um $my1]}]
    paint_rect m2 [expr {$cx - 0.43}] [expr {$top - 0.37}] [expr {$x_upper + 0.21}] $top
    paint_rect m2 [expr {$cx - 0.43}] $bottom [expr {$x_lower + 0.21}] [expr {$bottom + 0.37}]
    stack m2 $x_upper [expr {$top - 0.185}]
    add_riser $upper $x_upper [expr {$top - 0.185}] n
    stack m2 $x_lower [expr {$bottom + 0.185}]
    add_riser $lower $x_lower [expr {$bottom + 0.185}] n
    set cursor(n) [expr {$x_lower + 0.3 + $slot_gap}]
}

# kit standard cell in the NMOS half, rails taken out sideways; pins are offsets from its origin
proc stdcell {name cell width a_pin y_pin a y} {
    global cursor slot_gap nbase
    set x [expr {$cursor(n) + 1.0}]
    set yb [expr {$nbase - 4.2}]
    place $cell $name $x $yb
    paint_rect m1 [expr {$x - 0.9}] [expr {$yb + 3.56}] [expr {$x + 0.2}] [expr {$yb + 4.0}]
    stack m1 [expr {$x - 0.5}] [expr {$yb + 3.78}]
    add_riser VDD [expr {$x - 0.5}] [expr {$yb + 3.78}] n
    paint_rect m1 [expr {$x + $width - 0.2}] [expr {$yb - 0.22}] [expr {$x + $width + 0.9}] [expr {$yb + 0.22}]
    stack m1 [expr {$x + $width + 0.5}] $yb
    add_riser VSS [expr {$x + $width + 0.5}] $yb n
    lassign $a_pin ax ay
    stack m1 [expr {$x + $ax}] [expr {$yb + $ay}]
    add_riser $a [expr {$x + $ax}] [expr {$yb + $ay}] n
    lassign $y_pin ox oy
    stack m1 [expr {$x + $ox}] [expr {$yb + $oy}]
    add_riser $y [expr {$x + $ox}] [expr {$yb + $oy}] n
    set cursor(n) [expr {$x + $width + 1.2 + $slot_gap}]
}

proc align {} {
    global cursor
    set x [expr {max($cursor(n), $cursor(p))}]
    set cursor(n) $x
    set cursor(p) $x
}

# the whole row; run once without drawing to learn the channel, then again to draw it
proc row {} {
    global cursor risers ymax size ptap_y ntap_y
    set risers {}
    set ymax 0.0
    array set cursor {n 1.2 p 1.2}
    stack m1 0.0 $ptap_y
    add_riser VSS 0.0 $ptap_y n
    stack m1 0.55 $ntap_y
    add_riser VDD 0.55 $ntap_y p

    # replica: mirrors and the swing reference, the amplifier, then the half stage and its load
    mos rep_ref        nmos rep_ref        iref_sw iref_sw VSS n
    mos rep_swing      nmos rep_swing      vref iref_sw VSS n
    rppd rep_rswing    rep_rswing          VDD vref
    mos rep_cas_sink   nmos rep_cas_sink   cas_mirror iref_sw VSS n
    mos rep_cas_diode  pmos rep_cas_diode  cas_mirror cas_mirror VDD p
    mos rep_cas_source pmos rep_cas_source vcas cas_mirror VDD p
    mos rep_cas_bias   nmos rep_cas_bias   vcas vcas VSS n
    mim rep_ccas       rep_ccas            vcas VSS
    pair rep_sink      nmos rep_sink       {vrep_low iref_sw VSS} {vref_low iref_sw VSS} n
    pair rep_shift     nmos rep_shift      {VDD vrep vrep_low} {VDD vref vref_low} n
    mos rep_amp_tail   nmos rep_amp_tail   amp_tail iref_sw VSS n
    pair rep_amp       nmos rep_amp_pair   {amp_mirror vrep_low amp_tail} {vbp vref_low amp_tail} n
    mos rep_amp_diode  pmos rep_amp_mirror amp_mirror amp_mirror VDD p
    mos rep_amp_out    pmos rep_amp_mirror vbp amp_mirror VDD p
    mim rep_ccomp      rep_ccomp           vbp VSS
    mos rep_cascode    nmos rep_cascode    rep_tail vcas rep_ctail n
    mos rep_on         nmos rep_on         vrep VDD rep_tail n
    mos rep_diode      pmos rep_diode      vrep vrep VDD p
    mos rep_load       pmos rep_load       vrep vbp VDD p
    align

    # stage and replica tails interleaved
    if {[lrange $size(rep_tail) 0 1] ne [lrange $size(stage_tail) 0 1]} { error "replica and stage tails differ in W or L" }
    set stage_copies [lindex $size(stage_tail) 3]
    set rep_copies [lindex $size(rep_tail) 3]
    set half {}
    for {set i 0} {$i < $stage_copies / 2} {incr i} {
        lappend half s1_ctail s2_ctail s3_ctail
        if {$i < $rep_copies / 2} { lappend half rep_ctail }
    }
    set order [concat $half [expr {$rep_copies % 2 ? "rep_ctail" : ""}] [lreverse $half]]
    tail_array tails stage_tail $order

    # stages, each mirrored about its cascode
    foreach {k inputs} {1 {stage3_n stage3_p ring_rst} 2 {stage1_p stage1_n VSS} 3 {stage2_p stage2_n VSS}} {
        lassign $inputs inp inn rst
        set p s${k}
        mim ${p}_cout_n   stage_cap                stage${k}_n VSS
        mos ${p}_load_n   pmos stage_load          stage${k}_n vbp VDD p
        mos ${p}_diode_n  pmos stage_diode         stage${k}_n stage${k}_n VDD p
        mos ${p}_diode_p  pmos stage_diode         stage${k}_p stage${k}_p VDD p
        mos ${p}_load_p   pmos stage_load          stage${k}_p vbp VDD p
        mim ${p}_cout_p   stage_cap                stage${k}_p VSS
        mos ${p}_reset    nmos stage_reset         stage${k}_n $rst VSS n
        mos ${p}_inp      nmos stage_pair          stage${k}_n $inp ${p}_tail n
        mos ${p}_cascode  nmos stage_cascode       ${p}_tail vcas ${p}_ctail n
        mos ${p}_inn      nmos stage_pair          stage${k}_p $inn ${p}_tail n
        mos ${p}_dummy    nmos stage_reset         stage${k}_p VSS VSS n
        align
    }

    # buffer at the cell's edge, ck last
    mos buf_tail       nmos buf_tail       buf_tail vtail VSS n
    mos buf_inp        nmos buf_pair       buf_mirror stage3_p buf_tail n
    mos buf_inn        nmos buf_pair       buf_amp stage3_n buf_tail n
    mos buf_square_n   nmos buf_square_n   buf_square buf_amp VSS n
    mos buf_mirror     pmos buf_mirror     buf_mirror buf_mirror VDD p
    mos buf_out        pmos buf_mirror     buf_amp buf_mirror VDD p
    mos buf_square_p   pmos buf_square_p   buf_square buf_amp VDD p
    align
    stdcell buf_drive  sg13g2_inv_2 1.92 {0.445 1.685} {1.23 1.685} buf_square buf_drive
    stdcell buf_out8   sg13g2_inv_8 4.8 {1.3 1.70} {3.4 1.685} buf_drive ck
    align
}

# the cell
# kit standard cells, written back as the kit's own GDS
gds readonly true
gds read $env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds
# load would read back the last run's cells, so they go first
file mkdir $outdir
foreach old [glob -nocomplain $outdir/*.mag] { file delete $old }
cd $outdir
load ring
units internal

set ports {vtail iref_sw ring_rst ck VDD VSS}
set ptap_y -1.2
set nbase -2.6
# the n+ tap and the PMOS base follow the channel, which the first pass sizes
set ntap_y 0.0
set pbase 0.0

# first pass: the nets' spans, packed onto tracks, lowest free track first
set dry 1
row
set row_end $cursor(n)
set port_x [dict create vtail -0.4 iref_sw -0.4 ring_rst -0.4 VDD -0.4 VSS -0.4 ck [expr {$row_end - 0.2}]]
set spans [dict create]
foreach r $risers {
    lassign $r net x
    if {![dict exists $spans $net]} { dict set spans $net [list $x $x] }
    lassign [dict get $spans $net] lo hi
    dict set spans $net [list [expr {min($lo, $x)}] [expr {max($hi, $x)}]]
}
dict for {net x} $port_x {
    lassign [dict get $spans $net] lo hi
    dict set spans $net [list [expr {min($lo, $x)}] [expr {max($hi, $x)}]]
}
set track_ends {}
foreach net [lsort -command {apply {{a b} {
    expr {[lindex [dict get $::spans $a] 0] < [lindex [dict get $::spans $b] 0] ? -1 : 1}}}} [dict keys $spans]] {
    lassign [dict get $spans $net] lo hi
    set track -1
    for {set t 0} {$t < [llength $track_ends]} {incr t} {
        if {$lo - 1.0 > [lindex $track_ends $t]} { set track $t; break }
    }
    if {$track < 0} { set track [llength $track_ends]; lappend track_ends $hi } else { lset track_ends $track $hi }
    set track_y($net) [expr {0.6 + $track * $track_pitch}]
}
set channel_top [expr {0.6 + ([llength $track_ends] - 1) * $track_pitch + 0.6}]
set ntap_y [expr {$channel_top + 1.0}]
set pbase [expr {$channel_top + 2.4}]

# second pass draws
set dry 0
row

# risers of different nets must not meet
foreach a $risers {
    lassign $a net_a xa ya
    set ta $track_y($net_a)
    foreach b $risers {
        lassign $b net_b xb yb
        if {$net_a eq $net_b || abs($xa - $xb) > 0.52} continue
        set tb $track_y($net_b)
        if {max(min($ya,$ta), min($yb,$tb)) < min(max($ya,$ta), max($yb,$tb))} {
            error "risers of $net_a and $net_b meet at x = $xa"
        }
    }
}

# one metal3 track a net, each pickup riser on metal4
dict for {net span} $spans {
    set ty $track_y($net)
    foreach r $risers {
        lassign $r n x y
        if {$n ne $net} continue
        paint_rect m4 [expr {$x - $riser_width / 2}] $y [expr {$x + $riser_width / 2}] $ty
        via_box $x $ty
        sg13g2::via3_draw
    }
    lassign $span lo hi
    paint_rect m3 [expr {$lo - 0.3}] [expr {$ty - $track_width / 2}] [expr {$hi + 0.3}] [expr {$ty + $track_width / 2}]
}

# substrate and well taps along the row
paint_rect psd -0.3 [expr {$ptap_y - 0.3}] $row_end [expr {$ptap_y + 0.3}]
paint_rect psc -0.2 [expr {$ptap_y - 0.08}] [expr {$row_end - 0.1}] [expr {$ptap_y + 0.08}]
paint_rect m1 -0.3 [expr {$ptap_y - 0.18}] $row_end [expr {$ptap_y + 0.18}]
paint_rect nsd -0.3 [expr {$ntap_y - 0.5}] $row_end [expr {$ntap_y + 0.5}]
paint_rect nsc -0.2 [expr {$ntap_y - 0.08}] [expr {$row_end - 0.1}] [expr {$ntap_y + 0.08}]
paint_rect m1 -0.3 [expr {$ntap_y - 0.18}] $row_end [expr {$ntap_y + 0.18}]
paint_rect nwell -0.8 [expr {$ntap_y - 0.9}] [expr {$row_end + 0.4}] [expr {$ymax + 0.4}]

# ports on their tracks, at the row's ends
set port_index 1
foreach port $ports {
    set ty $track_y($port)
    set x [dict get $port_x $port]
    box values [iu [expr {$x - 0.1}]] [iu [expr {$ty - 0.1}]] [iu [expr {$x + 0.1}]] [iu [expr {$ty + 0.1}]]
    label $port c metal3
    port make $port_index
    incr port_index
}

save ring
gds write ring.gds
puts "ring: [dict size $spans] nets on [llength $track_ends] tracks, row [format %.1f $row_end] um"
quit -noprompt
