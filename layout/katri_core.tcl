set build [file normalize build/layout]
file mkdir $build/cells
cd $build/cells
drc off
snap internal
cellname create katri_core
load katri_core

# GEOMETRY HELPERS
proc ongrid {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

proc setbox {x1 y1 x2 y2} {
    box [ongrid $x1]um [ongrid $y1]um [ongrid $x2]um [ongrid $y2]um
}

proc rect {layer x1 y1 x2 y2} {
    setbox [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
    paint $layer
}

proc via {kind x y} {
    set half [dict get {via1 0.13 via2 0.14 via3 0.16} $kind]
    setbox [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    sky130::${kind}_draw
}

# Each generated cell is written once and read back, so the terminals come from the
# generator's own contacts and not from copied offsets.
proc readmag {def} {
    writeall force $def
    set rects [dict create]
    set layer ""
    set handle [open $def.mag]
    while {[gets $handle line] >= 0} {
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> a b c d]} {
            dict lappend rects $layer [list [expr {$a * 0.005}] [expr {$b * 0.005}] \
                [expr {$c * 0.005}] [expr {$d * 0.005}]]
        }
        if {[regexp {FIXED_BBOX (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> a b c d]} {
            dict set rects fixed [list [expr {$a * 0.005}] [expr {$b * 0.005}] \
                [expr {$c * 0.005}] [expr {$d * 0.005}]]
        }
    }
    close $handle
    set x1 1e9; set y1 1e9; set x2 -1e9; set y2 -1e9
    dict for {name list} $rects {
        if {$name in {checkpaint fixed}} continue
        foreach r $list {
            lassign $r a b c d
            set x1 [expr {min($x1, $a)}]; set y1 [expr {min($y1, $b)}]
            set x2 [expr {max($x2, $c)}]; set y2 [expr {max($y2, $d)}]
        }
    }
    dict set rects bbox [list $x1 $y1 $x2 $y2]
    return $rects
}

set defs [dict create]
set scratch 0
proc generate {device params} {
    global defs scratch
    set key "$device $params"
    if {[dict exists $defs $key]} {return [dict get $defs $key]}
    incr scratch
    box 0um 0um 0um 0um
    magic::gencell sky130::$device scratch$scratch {*}$params
    set def [instance list celldef scratch$scratch]
    select cell scratch$scratch
    delete
    select clear
    set info [readmag $def]
    dict set info name $def
    dict set defs $key $info
    return $info
}

# Placements wait until the channels are sized: {cell instance x row}
set places {}
proc place {info instance x row} {
    global places
    lappend places [list [dict get $info name] $instance $x $row [dict get $info fixed]]
}

# Terminals by channel: {net x1 x2 ytip shift yknee} with ytip and yknee relative to the row.
# A stub with a shift steps sideways by that much at yknee, just below its device.
set terminals [dict create]
proc terminal {channel net x1 x2 ytip {shift 0.0} {yknee 0.0}} {
    global terminals
    dict lappend terminals $channel [list $net $x1 $x2 $ytip $shift $yknee]
}

# TRANSISTOR ROW
# Name, type, W, fingers, gate, drain, source. Switches and the replica's drivers sit at the
# left end, above the capacitor array. Fingers are drawn as separate single-finger devices.
set transistors {
    {MBA n 0.84 2 gba ba VSSA}
    {MBDA n 0.42 1 gbda ba ba}
    {MBB n 0.84 2 gbb bb VSSA}
    {MBDB n 0.42 1 gbdb bb bb}
    {MBR n 0.84 2 en_i db VSSA}
    {MTA n 8 2 gta ta x}
    {MTAD n 4 1 gtad ta ta}
    {MTB n 8 2 gtb tb x}
    {MTBD n 4 1 gtbd tb tb}
    {MOA n 1 1 goa ta H}
    {MOB n 1 1 gob tb H}
    {MTRK n 1 1 gtrk VB H}
    {MTRKD n 0.46 1 gtrkd H H}
    {MHL n 0.42 1 ghl H VSSA}
    {MTR n 8 2 en_i D rn}
    {MPRC p 8 2 en_n rc VDDA}
    {MNST2 n 8 2 step_n p VSSA}
    {MPST2 p 16 4 step_n p VDDA}
    {MPITA1 p 3.9 1 TOPA ta_n VDDA}
    {MNITA1 n 1.95 1 TOPA ta_n VSSA}
    {MPITA2 p 3.9 1 ta_n gta VDDA}
    {MNITA2 n 1.95 1 ta_n gta VSSA}
    {MPITB1 p 3.9 1 TOPB tb_n VDDA}
    {MNITB1 n 1.95 1 TOPB tb_n VSSA}
    {MPITB2 p 3.9 1 tb_n gtb VDDA}
    {MNITB2 n 1.95 1 tb_n gtb VSSA}
    {MPITAD p 3.9 1 gta gtad VDDA}
    {MNITAD n 1.95 1 gta gtad VSSA}
    {MPITBD p 3.9 1 gtb gtbd VDDA}
    {MNITBD n 1.95 1 gtb gtbd VSSA}
    {MPISEL p 3.9 1 SELB selb_n VDDA}
    {MNISEL n 1.95 1 SELB selb_n VSSA}
    {MPABA0 p 5.2 2 PULSE ba_pm VDDA}
    {MPABA1 p 5.2 2 selb_n ba_pm VDDA}
    {MPABA2 p 5.2 2 BOTA ba_n ba_pm}
    {MNABA0 n 2.6 1 PULSE ba_n ba_nm}
    {MNABA1 n 2.6 1 selb_n ba_nm VSSA}
    {MNABA2 n 1.95 1 BOTA ba_n VSSA}
    {MPIBA1 p 3.9 1 ba_n gba VDDA}
    {MNIBA1 n 1.95 1 ba_n gba VSSA}
    {MPIBA2 p 3.9 1 gba gbda VDDA}
    {MNIBA2 n 1.95 1 gba gbda VSSA}
    {MPABB0 p 5.2 2 PULSE bb_pm VDDA}
    {MPABB1 p 5.2 2 SELB bb_pm VDDA}
    {MPABB2 p 5.2 2 BOTB bb_n bb_pm}
    {MNABB0 n 2.6 1 PULSE bb_n bb_nm}
    {MNABB1 n 2.6 1 SELB bb_nm VSSA}
    {MNABB2 n 1.95 1 BOTB bb_n VSSA}
    {MPIBB1 p 3.9 1 bb_n gbb VDDA}
    {MNIBB1 n 1.95 1 bb_n gbb VSSA}
    {MPIBB2 p 3.9 1 gbb gbdb VDDA}
    {MNIBB2 n 1.95 1 gbb gbdb VSSA}
    {MPIOA0 p 3.9 1 OUTA oa_n VDDA}
    {MNIOA0 n 1.95 1 OUTA oa_n VSSA}
    {MPROA0 p 7.8 2 oa_n oa_ps0 VDDA}
    {MPROA1 p 7.8 2 gob oa_ps1 oa_ps0}
    {MPROA2 p 7.8 2 gtrk oa_x oa_ps1}
    {MNROA0 n 1.3 1 oa_n oa_x VSSA}
    {MNROA1 n 1.3 1 gob oa_x VSSA}
    {MNROA2 n 1.3 1 gtrk oa_x VSSA}
    {MPIOA1 p 3.9 1 oa_x oa_y VDDA}
    {MNIOA1 n 1.95 1 oa_x oa_y VSSA}
    {MPIOA2 p 3.9 1 oa_y goa VDDA}
    {MNIOA2 n 1.95 1 oa_y goa VSSA}
    {MPIOB0 p 3.9 1 OUTB ob_n VDDA}
    {MNIOB0 n 1.95 1 OUTB ob_n VSSA}
    {MPROB0 p 7.8 2 ob_n ob_ps0 VDDA}
    {MPROB1 p 7.8 2 goa ob_ps1 ob_ps0}
    {MPROB2 p 7.8 2 gtrk ob_x ob_ps1}
    {MNROB0 n 1.3 1 ob_n ob_x VSSA}
    {MNROB1 n 1.3 1 goa ob_x VSSA}
    {MNROB2 n 1.3 1 gtrk ob_x VSSA}
    {MPIOB1 p 3.9 1 ob_x ob_y VDDA}
    {MNIOB1 n 1.95 1 ob_x ob_y VSSA}
    {MPIOB2 p 3.9 1 ob_y gob VDDA}
    {MNIOB2 n 1.95 1 ob_y gob VSSA}
    {MPITK0 p 3.9 1 TRK tk_n VDDA}
    {MNITK0 n 1.95 1 TRK tk_n VSSA}
    {MPRTK0 p 7.8 2 tk_n tk_ps0 VDDA}
    {MPRTK1 p 7.8 2 goa tk_ps1 tk_ps0}
    {MPRTK2 p 7.8 2 gob tk_ps2 tk_ps1}
    {MNRTK0 n 1.3 1 tk_n tk_x VSSA}
    {MNRTK1 n 1.3 1 goa tk_x VSSA}
    {MNRTK2 n 1.3 1 gob tk_x VSSA}
    {MPITK1 p 3.9 1 tk_x tk_y VDDA}
    {MNITK1 n 1.95 1 tk_x tk_y VSSA}
    {MPITK2 p 3.9 1 tk_y gtrk VDDA}
    {MNITK2 n 1.95 1 tk_y gtrk VSSA}
    {MPITKD p 3.9 1 gtrk tkd_p0 VDDA}
    {MPTKD1 p 3.9 1 goa tkd_p1 tkd_p0}
    {MPTKD2 p 3.9 1 gob gtrkd tkd_p1}
    {MNITKD n 1.3 1 gtrk gtrkd VSSA}
    {MNTKD1 n 1.3 1 goa gtrkd VSSA}
    {MNTKD2 n 1.3 1 gob gtrkd VSSA}
    {MPIEN1 p 3.9 1 EN en_n VDDA}
    {MNIEN1 n 1.95 1 EN en_n VSSA}
    {MPIEN2 p 3.9 1 en_n en_i VDDA}
    {MNIEN2 n 1.95 1 en_n en_i VSSA}
    {MPIST1 p 7.8 2 STEP step_n VDDA}
    {MNIST1 n 3.9 1 STEP step_n VSSA}
    {MPRTK3 p 7.8 2 ghl tk_x tk_ps2}
    {MNRTK3 n 1.3 1 ghl tk_x VSSA}
    {MPIHL0 p 3.9 1 HCLR hl_n VDDA}
    {MNIHL0 n 1.95 1 HCLR hl_n VSSA}
    {MPRHL0 p 5.2 2 hl_n hl_ps0 VDDA}
    {MPRHL1 p 5.2 2 gtrk hl_x hl_ps0}
    {MNRHL0 n 1.3 1 hl_n hl_x VSSA}
    {MNRHL1 n 1.3 1 gtrk hl_x VSSA}
    {MPIHL1 p 3.9 1 hl_x hl_y VDDA}
    {MNIHL1 n 1.95 1 hl_x hl_y VSSA}
    {MPIHL2 p 3.9 1 hl_y ghl VDDA}
    {MNIHL2 n 1.95 1 hl_y ghl VSSA}
}

# Switches of the held plates and H
# The drain stub steps right, away from the source stub, as soon as it leaves the row. The
# 4 um fingers of MTA and MTB have vias on the middle quarter of each contact only, so the
# metal1 of source and drain faces across half the finger and li carries the rest.
set switches {MTA MTB MOA MOB MTRK}
set sparse {MTA MTB}

set x 0.0
set gap 1.5
set low 0.0
set high 0.0
foreach transistor $transistors {
    lassign $transistor name type width fingers gate drain source
    set device [expr {$type eq "p" ? "sky130_fd_pr__pfet_01v8" : "sky130_fd_pr__nfet_01v8"}]
    set body [expr {$type eq "p" ? "VDDA" : "VSSA"}]
    set finger_width [expr {$width / double($fingers)}]
    set params [list w [ongrid $finger_width] l 0.15 nf 1 m 1 topc 1 botc 0 viagl 100]
    if {$name in $sparse} {lappend params viasrc 25 viadrn 25}
    set info [generate $device $params]
    lassign [dict get $info bbox] bx1 by1 bx2 by2
    set low [expr {min($low, $by1)}]
    set high [expr {max($high, $by2)}]
    set gatecut [lindex [dict get $info polycont] 0]
    set guardx [lindex [lsort -real -index 0 [dict get $info viali]] 0 0]
    set contacts {}
    set guard {}
    foreach cut [dict get $info viali] {
        lassign $cut a b c d
        if {$a == $guardx} {
            lappend guard $cut
        } elseif {$cut ne $gatecut} {
            lappend contacts $cut
        }
    }
    set contacts [lsort -real -index 0 $contacts]
    for {set f 0} {$f < $fingers} {incr f} {
        set origin [expr {$x - $bx1}]
        place $info ${name}_$f $origin devices
        lassign $gatecut a b c d
        terminal gates $gate [expr {$origin + $a - 0.03}] [expr {$origin + $c + 0.03}] $b
        foreach cut $contacts net [list $source $drain] shift {0.0 1.0} {
            lassign $cut a b c d
            if {$name ni $switches} {set shift 0.0}
            terminal drains $net [expr {$origin + $a - 0.03}] [expr {$origin + $c + 0.03}] $d $shift \
                [expr {$by1 - 0.6}]
        }
        lassign [lindex [lsort -real -index 1 $guard] 0] a b c d
        terminal drains $body [expr {$origin + $a - 0.03}] [expr {$origin + $c + 0.03}] $d
        set x [expr {$x + $bx2 - $bx1 + $gap}]
    }
}
set rows(devices) [list $low $high]

# RESISTOR ROW
# R (VB to X) and the replica's R'a (P to RN), R'b (RN to VSSA) and R'c (RC to RN) are spread
# along one row by their share of it, so that R and every part of R' sample the same sheet.
set chains {{r 5 VB x} {ra 20 p rn} {rb 8 rn VSSA} {rc 40 rc rn}}
set active 0
foreach chain $chains {incr active [lindex $chain 1]}
set slots {}
foreach chain $chains {
    lassign $chain label count start finish
    for {set k 0} {$k < $count} {incr k} {
        lappend slots [list [expr {($k + 0.5) * $active / double($count)}] $label $k]
    }
}
set slots [lsort -real -index 0 $slots]

# Every unit of R has a dummy on either side. The replica's R' ramps while S_bot is closed for
# the pulse, and a femtofarad from its heads into R already moves the held level by 0.1 LSB.
set ends 2
set sequence [lrepeat $ends d]
foreach slot $slots {
    set label [lindex $slot 1]
    if {$label eq "r"} {
        if {[lindex $sequence end] ne "d"} {lappend sequence d}
        lappend sequence r d
    } else {
        lappend sequence $label
    }
}
lappend sequence {*}[lrepeat $ends d]
set units [llength $sequence]
set top [dict create]
set bottom [dict create]
for {set u 0} {$u < $units} {incr u} {
    dict set top $u VSSA
    dict set bottom $u VSSA
}
foreach chain $chains {
    lassign $chain label count start finish
    set members [lsearch -all -exact $sequence $label]
    if {$label eq "r"} {
        # X ends R at its leftmost unit, next to the lanes, so its track crosses few stubs
        set members [lreverse $members]
    }
    set previous $start
    for {set k 0} {$k < $count} {incr k} {
        set next [expr {$k == $count - 1 ? $finish : "${label}_$k"}]
        set unit [lindex $members $k]
        if {$k % 2 == 0} {
            dict set bottom $unit $previous
            dict set top $unit $next
        } else {
            dict set top $unit $previous
            dict set bottom $unit $next
        }
        set previous $next
    }
}
set info [generate sky130_fd_pr__res_high_po_1p41 [list w 1.41 l 18 nx $units m 1 viagl 100]]
lassign [dict get $info bbox] bx1 by1 bx2 by2
set origin [expr {-$bx1}]
place $info resistors $origin resistors
set heads {}
set guard {}
foreach cut [dict get $info viali] {
    lassign $cut a b c d
    if {$c - $a > 1.0} {lappend heads $cut} else {lappend guard $cut}
}
set upper [lsort -real -index 0 [lmap cut $heads {expr {[lindex $cut 1] > 0 ? $cut : [continue]}}]]
set lower [lsort -real -index 0 [lmap cut $heads {expr {[lindex $cut 1] < 0 ? $cut : [continue]}}]]
for {set u 0} {$u < $units} {incr u} {
    lassign [lindex $upper $u] a b c d
    set middle [expr {$origin + ($a + $c) / 2.0}]
    terminal rtop [dict get $top $u] [expr {$middle - 0.2}] [expr {$middle + 0.2}] $b
    lassign [lindex $lower $u] a b c d
    terminal rbottom [dict get $bottom $u] [expr {$middle - 0.2}] [expr {$middle + 0.2}] $d
}
set lowest [lindex [lsort -real -index 1 $guard] 0]
lassign $lowest a b c d
terminal rbottom VSSA [expr {$origin + $a - 0.03}] [expr {$origin + $c + 0.03}] $d
set rows(resistors) [list $by1 $by2]

# CAPACITOR ARRAY
# Rows from the bottom. C_A and C_B share their centroid with C', which fills the middle row,
# so a gradient in either direction moves tau' with tau. Dummies (d) close the ring.
# The two 9.25 um trim units sit side by side under the ring on the array's vertical axis:
# a vertical gradient moves both alike, and a horizontal one only through their 24 um spacing,
# while the ring stays whole around the units that set the ratio.
set pattern {
    {d d d d d d}
    {d b a a b d}
    {d c c c c d}
    {d a b b a d}
    {d d d d d d}
}
set plates {a {ta ba} b {tb bb} c {D db} d {VSSA VSSA}}
set unit [generate sky130_fd_pr__cap_mim_m3_1 {w 22.2 l 22.2 nx 1 ny 1 m 1}]
set trim [generate sky130_fd_pr__cap_mim_m3_1 {w 9.25 l 9.25 nx 1 ny 1 m 1}]
lassign [dict get $unit bbox] ux1 uy1 ux2 uy2
set pitch [expr {$ux2 - $ux1 + 2.0}]
set split 10.0
set columns [llength [lindex $pattern 0]]
set axis [expr {(($columns - 1) * $pitch + 2 * $split) / 2.0 - $ux1}]

# Columns 1|2 and 3|4 are where a plate of C_A meets one of C_B in both rows. The extra
# space there cuts the fringe from one top plate into the other pair's plates, and it is
# symmetric about the axis, so the centroids stay put.
proc column_x {column} {
    global pitch split ux1
    return [expr {$column * $pitch + $split * (($column >= 2) + ($column >= 4)) - $ux1}]
}

proc capacitor {info name x row net_top net_bottom dummy} {
    global bridges
    place $info $name $x $row
    lassign [lindex [dict get $info mimcapcontact] 0] a b c d
    set middle [expr {$x + ($a + $c) / 2.0}]
    lassign [dict get $info bbox] bx1 by1 bx2 by2
    set index [string range $row 3 end]
    if {$dummy} {
        lappend bridges [list $row [expr {$x + $c - 0.3}] [expr {$x + $bx2 - 0.4}] $b $d]
    } else {
        terminal top$index $net_top [expr {$middle - 0.4}] [expr {$middle + 0.4}] [expr {$d - 1.0}]
    }
    terminal bottom$index $net_bottom [expr {$middle - 0.4}] [expr {$middle + 0.4}] [expr {$by1 + 1.0}]
}

set bridges {}
capacitor $trim CTA [expr {$axis - 12.0}] cap0 ta ba 0
capacitor $trim CTB [expr {$axis + 12.0}] cap0 tb bb 0
set rows(cap0) [list [lindex [dict get $trim bbox] 1] [lindex [dict get $trim bbox] 3]]
set count [dict create]
set index 0
foreach line $pattern {
    incr index
    set column 0
    foreach kind $line {
        dict incr count $kind
        lassign [dict get $plates $kind] net_top net_bottom
        set name C[string toupper $kind][dict get $count $kind]
        capacitor $unit $name [column_x $column] cap$index $net_top $net_bottom \
            [expr {$kind eq "d"}]
        incr column
    }
    set rows(cap$index) [list $uy1 $uy2]
}

# CHANNELS
# A channel takes its stubs from one row on one side. Stub, track and via layers follow the
# terminal's metal. Nets found in more than one channel meet on a metal4 lane left of the blocks.
set channels {
    bottom0 cap0 below metal3 metal2 via2
    top0 cap0 above metal4 metal3 via3
    bottom1 cap1 below metal3 metal2 via2
    bottom2 cap2 below metal3 metal2 via2
    top2 cap2 above metal4 metal3 via3
    bottom3 cap3 below metal3 metal2 via2
    top3 cap3 above metal4 metal3 via3
    bottom4 cap4 below metal3 metal2 via2
    top4 cap4 above metal4 metal3 via3
    bottom5 cap5 below metal3 metal2 via2
    drains devices below metal1 metal2 via1
    gates devices above metal1 metal2 via1
    rbottom resistors below metal1 metal2 via1
    rtop resistors above metal1 metal2 via1
}
set stack {bottom0 cap0 top0 bottom1 cap1 bottom2 cap2 top2 bottom3 cap3 top3 bottom4 cap4
    top4 bottom5 cap5 drains devices gates rbottom resistors rtop}

set seen [dict create]
foreach {channel row side stub track cut} $channels {
    if {![dict exists $terminals $channel]} {dict set terminals $channel {}}
    foreach term [dict get $terminals $channel] {
        dict set seen [lindex $term 0] $channel 1
    }
}

# The plates, X, H, VB, the replica's capacitor and the nodes inside R are guarded: each of their
# lanes and tracks has VSSA beside it and sits nearest its row. An edge coupled into R while
# S_bot is closed for the pulse is integrated on the plate, and the replica's R' moves then.
# Nets grouped in braces share one track: their spans along the channel never meet. Every
# switch on the held side has one terminal on the first track, so its source and drain
# stubs run side by side only as far as that track.
set groups {{x H} ta tb VB ba bb D db r_0 r_1 r_2 r_3}
set guarded [concat {*}$groups]
set lanes [dict create]
set lanepitch 2.0
set order {}
foreach net $guarded {
    if {[dict exists $seen $net] && [dict size [dict get $seen $net]] > 1} {
        lappend order VSSA $net
    }
}
lappend order VSSA
foreach net [lsort [dict keys $seen]] {
    if {$net ni $order && [dict size [dict get $seen $net]] > 1} {lappend order $net}
}
set position 0
foreach net $order {
    dict lappend lanes $net [expr {-6.0 - $position * $lanepitch}]
    incr position
}
set shieldleft [expr {[tcl::mathfunc::min {*}[dict get $lanes VSSA]] - 0.5}]

# Guarded nets take the first tracks between VSSA shields. The rest are packed by left edge,
# so nets whose spans do not meet share a track.
set tracks [dict create]
foreach {channel row side stub track cut} $channels {
    set spans [dict create]
    foreach term [dict get $terminals $channel] {
        lassign $term net x1 x2 tip shift
        set x1 [expr {$x1 + $shift}]
        set x2 [expr {$x2 + $shift}]
        if {[dict exists $lanes $net]} {
            set x1 [expr {min($x1, [tcl::mathfunc::min {*}[dict get $lanes $net]] - 0.5)}]
        }
        if {[dict exists $spans $net]} {
            lassign [dict get $spans $net] a b
            set x1 [expr {min($x1, $a)}]
            set x2 [expr {max($x2, $b)}]
        }
        dict set spans $net [list $x1 $x2]
    }
    set assigned {}
    set first 0
    set right {}
    foreach group $groups {
        set members [lmap net $group {expr {[dict exists $spans $net] ? $net : [continue]}}]
        if {![llength $members]} continue
        set edges {}
        foreach net $members {
            lassign [dict get $spans $net] x1 x2
            lappend edges [list [expr {min($x1, $x2 - 2.0)}] $x2]
            lappend assigned [list $net [expr {$first + 1}] [expr {min($x1, $x2 - 2.0)}] $x2 track]
            dict unset spans $net
        }
        set edges [lsort -real -index 0 $edges]
        for {set e 1} {$e < [llength $edges]} {incr e} {
            if {[lindex $edges $e 0] - [lindex $edges [expr {$e - 1}] 1] < 2.0} {
                error "nets $members overlap on one track of $channel"
            }
        }
        lappend right [expr {[tcl::mathfunc::max {*}[lmap edge $edges {lindex $edge 1}]] + 1.0}]
        incr first 2
    }
    if {$first > 0} {
        for {set t 0} {$t <= $first} {incr t 2} {
            set reach [tcl::mathfunc::max {*}[lrange $right [expr {max(0, $t / 2 - 1)}] [expr {$t / 2}]]]
            lappend assigned [list VSSA $t $shieldleft $reach shield]
        }
        incr first
    }
    set order [lsort -real -index 1 [lmap net [dict keys $spans] {list $net {*}[dict get $spans $net]}]]
    set ends {}
    foreach span $order {
        lassign $span net x1 x2
        set chosen -1
        for {set t 0} {$t < [llength $ends]} {incr t} {
            if {[lindex $ends $t] < $x1 - 2.0} {set chosen $t; break}
        }
        if {$chosen < 0} {
            set chosen [llength $ends]
            lappend ends $x2
        } else {
            lset ends $chosen $x2
        }
        lappend assigned [list $net [expr {$first + $chosen}] [expr {min($x1, $x2 - 2.0)}] $x2 track]
    }
    dict set tracks $channel [list [expr {$first + [llength $ends]}] $assigned]
}

# VERTICAL STACK
set trackpitch {metal2 1.0 metal3 1.4}
set trackwidth {metal2 0.4 metal3 0.6}
set margin 2.0
set y 0.0
set base [dict create]
foreach item $stack {
    if {[info exists rows($item)]} {
        lassign $rows($item) low high
        dict set base $item [expr {$y + $margin - $low}]
        set y [expr {$y + 2 * $margin + $high - $low}]
    } else {
        set layer [lindex $channels [expr {[lsearch $channels $item] + 4}]]
        set count [lindex [dict get $tracks $item] 0]
        dict set base $item [expr {$y + $margin}]
        set y [expr {$y + 2 * $margin + $count * [dict get $trackpitch $layer]}]
    }
}

# CELLS
foreach place $places {
    lassign $place def instance x row fixed
    set y [expr {[dict get $base $row] + [lindex $fixed 1]}]
    setbox [expr {$x + [lindex $fixed 0]}] $y [expr {$x + [lindex $fixed 0]}] $y
    getcell $def
    identify $instance
}
select clear

# Dummy units have both plates on VSSA: metal4 joins the top plate to the bottom plate's contact
foreach bridge $bridges {
    lassign $bridge row x1 x2 y1 y2
    set y [dict get $base $row]
    rect metal4 $x1 [expr {$y + $y1}] $x2 [expr {$y + $y2}]
}

# TRACKS AND STUBS
# In the channels of the rows, guarded nets run on metal3, a layer above the metal2 tracks, so
# the stubs that cross them from below couple less. Their shields are drawn on both metals.
set points [dict create]
set labelled [dict create]
set segments {}
set crossers {}
foreach {channel row side stub track cut} $channels {
    lassign [dict get $tracks $channel] count assigned
    set y0 [dict get $base $channel]
    set pitch [dict get $trackpitch $track]
    set width [dict get $trackwidth $track]
    set level [dict create]
    set raised [dict create]
    foreach entry $assigned {
        lassign $entry net index x1 x2 role
        if {$side eq "below"} {set index [expr {$count - 1 - $index}]}
        set y [expr {$y0 + ($index + 0.5) * $pitch}]
        set layer $track
        if {$role eq "track"} {
            dict set level $net $y
            if {$net in $guarded} {lappend segments [list $net $y $x1 $x2 $pitch $cut]}
            if {$cut eq "via1" && $net in $guarded} {
                set layer metal3
                dict set raised $net 1
            }
        }
        rect $layer [expr {$x1 - 0.3}] [expr {$y - $width / 2.0}] [expr {$x2 + 0.3}] [expr {$y + $width / 2.0}]
        if {$role eq "shield" && $cut eq "via1"} {
            rect metal3 [expr {$x1 - 0.3}] [expr {$y - 0.2}] [expr {$x2 + 0.3}] [expr {$y + 0.2}]
        }
        if {[dict exists $lanes $net]} {
            foreach lane [dict get $lanes $net] {
                if {$lane < $x1 - 0.1} continue
                if {$layer eq "metal2"} {
                    via via2 [expr {$lane - 0.3}] $y
                    rect metal3 [expr {$lane - 0.49}] [expr {$y - 0.2}] [expr {$lane + 0.41}] [expr {$y + 0.2}]
                    via via3 [expr {$lane + 0.2}] $y
                } else {
                    via via3 $lane $y
                }
                dict lappend points $net,$lane $y
            }
        } elseif {![dict exists $labelled $net]} {
            dict set labelled $net [list $layer [expr {($x1 + $x2) / 2.0}] $y]
        }
    }
    set rowbase [dict get $base $row]
    foreach term [dict get $terminals $channel] {
        lassign $term net x1 x2 tip shift knee
        set y [dict get $level $net]
        set tip [expr {$rowbase + $tip}]
        if {$shift != 0.0} {
            set knee [expr {$rowbase + $knee}]
            rect $stub $x1 [expr {$knee - 0.12}] $x2 $tip
            rect $stub $x1 [expr {$knee - 0.12}] [expr {$x2 + $shift}] [expr {$knee + 0.12}]
            set x1 [expr {$x1 + $shift}]
            set x2 [expr {$x2 + $shift}]
            set tip [expr {$knee + 0.12}]
        }
        set middle [expr {($x1 + $x2) / 2.0}]
        set reach [expr {[dict exists $raised $net] ? 0.6 : 0.2}]
        if {$side eq "below"} {
            rect $stub $x1 [expr {$y - $reach}] $x2 $tip
        } else {
            rect $stub $x1 $tip $x2 [expr {$y + 0.2}]
            if {$stub eq "metal4" && $net in $guarded} {lappend crossers [list $net $x1 $x2 $tip $y]}
        }
        if {[dict exists $raised $net]} {
            via via1 $middle [expr {$y - 0.4}]
            rect metal2 [expr {$middle - 0.13}] [expr {$y - 0.58}] [expr {$middle + 0.13}] [expr {$y + 0.19}]
            via via2 $middle $y
        } else {
            via $cut $middle $y
        }
    }

    # Close stubs of one net are joined at their via, or their pads would sit too near
    set previous {}
    foreach term [lsort -real -index 1 [dict get $terminals $channel]] {
        lassign $term net x1 x2 tip shift
        if {$shift != 0.0} {set previous {}; continue}
        if {[llength $previous] && [lindex $previous 0] eq $net && $x1 - [lindex $previous 2] < 0.8} {
            set y [dict get $level $net]
            if {[dict exists $raised $net]} {set y [expr {$y - 0.4}]}
            rect $stub [lindex $previous 1] [expr {$y - 0.18}] $x2 [expr {$y + 0.18}]
        }
        set previous $term
    }
}

# LANES
dict for {net list} $lanes {
    foreach lane $list {
        set levels [lsort -real [dict get $points $net,$lane]]
        rect metal4 [expr {$lane - 0.4}] [expr {[lindex $levels 0] - 0.4}] \
            [expr {$lane + 0.4}] [expr {[lindex $levels end] + 0.4}]
        if {$net in $guarded} {lappend crossers [list $net [expr {$lane - 0.4}] [expr {$lane + 0.4}] \
            [expr {[lindex $levels 0] - 0.4}] [expr {[lindex $levels end] + 0.4}]]}
    }
    set lane [lindex $list 0]
    set levels [lsort -real [dict get $points $net,$lane]]
    dict set labelled $net [list metal4 $lane [expr {([lindex $levels 0] + [lindex $levels end]) / 2.0}]]
}

# CROSSINGS
# Where a metal4 lane or plate stub of one guarded net crosses the track of another, a VSSA
# patch on metal3 joins the shields on either side of the track over the crossing. A metal3
# track drops to metal2 beneath the patch, a metal2 track runs under it as it is.
foreach segment $segments {
    lassign $segment net y x1 x2 pitch cut
    foreach crosser $crossers {
        lassign $crosser other c1 c2 low high
        if {$other eq $net || $y < $low || $y > $high} continue
        if {$c2 < $x1 - 0.3 || $c1 > $x2 + 0.3} continue
        if {$c1 - 1.05 < $x1 - 0.3 || $c2 + 1.05 > $x2 + 0.3} {
            puts "no bridge for $net under $other at $c1"
            continue
        }
        if {$cut eq "via2"} {
            via via2 [expr {($c1 + $c2) / 2.0}] [expr {$y - $pitch}]
            via via2 [expr {($c1 + $c2) / 2.0}] [expr {$y + $pitch}]
        } else {
            setbox [expr {$c1 - 0.7}] [expr {$y - 0.3}] [expr {$c2 + 0.7}] [expr {$y + 0.3}]
            erase metal3
            rect metal2 [expr {$c1 - 1.05}] [expr {$y - 0.2}] [expr {$c2 + 1.05}] [expr {$y + 0.2}]
            via via2 [expr {$c1 - 0.85}] $y
            via via2 [expr {$c2 + 0.85}] $y
        }
        rect metal3 [expr {$c1 - 0.2}] [expr {$y - $pitch}] [expr {$c2 + 0.2}] [expr {$y + $pitch}]
    }
}

# PORTS
set index 0
foreach port {VDDA VSSA EN VB H TOPA TOPB BOTA BOTB OUTA OUTB TRK SELB PULSE STEP D HCLR} {
    incr index
    lassign [dict get $labelled $port] layer x y
    setbox [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    label $port c $layer
    port make $index
}

select top cell
gds write $build/katri_core.gds
save $build/katri_core.mag
quit -noprompt
