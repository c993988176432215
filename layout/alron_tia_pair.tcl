# ----------------------------------------------------------------------------
# alron_tia_pair.tcl  common-centroid layout of the TIA pair
# ----------------------------------------------------------------------------

# ----------------------------------------------------------------------------
# Device sizes
# ----------------------------------------------------------------------------
# W and L in um. Units is the number of separate instances per TIA; each
# takes nf/units fingers. Resistor W picks the fixed-width generator.
# The degeneration of each fine sink is RDA, RDB and the switch MDB.

set sizes {
    m1     sky130_fd_pr__nfet_01v8         61      0.2    8    2
    mpl    sky130_fd_pr__pfet_01v8_lvt     150     0.5    16   1
    sf1    sky130_fd_pr__nfet_01v8_lvt     30      0.15   4    1
    sink   sky130_fd_pr__nfet_01v8         75      0.5    8    1
    pkon   sky130_fd_pr__nfet_01v8_lvt     20      0.15   2    1
    sf2    sky130_fd_pr__pfet_01v8_lvt     100     0.35   10   1
    src    sky130_fd_pr__pfet_01v8_lvt     80      0.5    8    1
    sfp    sky130_fd_pr__pfet_01v8_lvt     128     0.35   16   1
    sfn    sky130_fd_pr__nfet_01v8_lvt     20      0.15   2    1
    smp    sky130_fd_pr__pfet_01v8_lvt     128     0.35   16   1
    smn    sky130_fd_pr__nfet_01v8_lvt     20      0.15   2    1
    tfp    sky130_fd_pr__pfet_01v8_lvt     20      0.35   2    1
    tfn    sky130_fd_pr__nfet_01v8_lvt     5       0.15   1    1
    tmp    sky130_fd_pr__pfet_01v8_lvt     20      0.35   2    1
    tmn    sky130_fd_pr__nfet_01v8_lvt     5       0.15   1    1
    rl     sky130_fd_pr__res_high_po       2.85    11     1    1
    rfl    sky130_fd_pr__res_high_po       0.69    0.68   1    1
    rfx    sky130_fd_pr__res_high_po       1.41    10     1    1
    cp     sky130_fd_pr__cap_mim_m3_1      16      16     1    1
    cf     sky130_fd_pr__cap_mim_m3_1      8.25    8.25   1    1
    cx     sky130_fd_pr__cap_mim_m3_1      2.5     2.5    1    1
    crep   sky130_fd_pr__cap_mim_m3_1      10      10     1    1
    fine   sky130_fd_pr__nfet_01v8_lvt     2       0.5    4    1
    coarse sky130_fd_pr__nfet_01v8         5.4     0.15   4    1
    rda    sky130_fd_pr__res_high_po       0.35    4      1    1
    rdb    sky130_fd_pr__res_high_po       0.35    55     1    1
    mdb    sky130_fd_pr__nfet_01v8         4       0.15   4    1
}

# ----------------------------------------------------------------------------
# Connections of one TIA
# ----------------------------------------------------------------------------
# MOS: drain gate source body. Resistor: top end, bottom end. MIM: top
# plate, bottom plate.
# Names resolve per TIA (a -> xsig_a, in -> in_s, fs -> fs_s).

set terminals {
    m1    {a g vss vss}
    mpl   {a pb vdd vdd}
    sf1   {vdd a b vss}
    sink  {b nb vss vss}
    pkon  {cpb pk vss vss}
    sf2   {vss b c c}
    src   {c pb vdd vdd}
    sfp   {c hi_b f c}
    sfn   {c hi f vss}
    smp   {c lo_b m c}
    smn   {c lo m vss}
    tfp   {out hi_b f c}
    tfn   {out hi f vss}
    tmp   {out lo_b m c}
    tmn   {out lo m vss}
    rl    {vdd a}
    rfl   {in m}
    rfx   {m f}
    cp    {b cpb}
    cf    {in m}
    cx    {m f}
    crep  {in vss}
    fine   {in gf fs vss}
    coarse {in gc vss vss}
    rda    {fs fm}
    rdb    {fm vss}
    mdb    {fm lo vss vss}
}

set globals {vdd vss nb pb pk hi hi_b lo lo_b}
set ports   {in g out gf gc}

# Nets of the pair's own level, named by side like its ports
set sided   {fs fm}

# The dummy TIA's coarse sink is held off, so its gate net is vss.
set held    {gc}

# The DC loop sinks take their gates from below, clear of the drains that
# rise to the input tracks.
set gates_below {fine coarse mdb}

# The fine sinks turn their sources to the axis, where RDA stands, so that
# fs stays on the far side of the sink from its drain.
set sources_inward {fine}

# Foot of RDA: MDB sits below RDA's lower end, and RDB stands outside the
# rows below, its top end level with RDA's lower end.
set foot {rda rdb mdb}

# ----------------------------------------------------------------------------
# Floor plan, bottom to top
# ----------------------------------------------------------------------------
# A channel lists its tracks. A row of kind mirror lists its devices from the
# axis outward, the signal TIA to the left. A row of kind interleave lists
# its devices left to right as NAME:SIDE, with s, d, or x for a dummy; a
# bare name of a device split into units stands for its common-centroid
# sequence, and a tap there is a substrate tap.
# The PMOS of a mirror row share one n-well per TIA, and each tap listed ties
# it to their body. No diffusion lies more than 15 um from a tap. A tap next
# to the axis keeps the gate stubs clear of the pb and vdd spines there.
# A number in an interleave row is the distance between its neighbours.
# The DC loop sinks share the feedback-resistor row, along its top, and
# their drains rise straight to the input tracks, so the inputs gain no
# track of their own. The fine sinks are mirrored about the axis like the
# rest of the pair; an interleaved pair would bring in_d 9 um along in_s.
# Their degeneration starts in the same row. fs runs in m1 over each fine
# sink to RDA beside it, MDB lies below, and MDB's gate takes lo from the
# channel below. RDB is too long to lie in the row without widening the
# pair, so it stands in the free strip beside the rows below.

set plan {
    channel  {g}
    row      interleave  {tap m1 tap}  {vss a}
    channel  {g pb}
    row      mirror      {tap mpl}  {a vdd}
    channel  {pb a pk nb}
    row      mirror      {sf1 sink pkon}  {vdd b vss cpb}
    channel  {a pk nb lo gf gc m f vss}
    row      interleave  {coarse:s tap fine:x fine:s 1.0 rda:s 1.0 rfl:x rfl:s rfl:d rfx:s rfx:d rl:s rl:d rl:x 1.0 rda:d 1.0 fine:d fine:x tap coarse:d}  {vss}
    channel  {in m f vdd vss b cpb}
    row      mirror      {cp cf cx crep:d}  {}
    channel  {hi lo}
    row      mirror      {sfn tfn smn tmn}  {c f m out vss}
    channel  {hi lo}
    row      mirror      {tap sf2 sfp tap tfp smp tmp}  {vss c f m out}
    channel  {b hi_b lo_b}
    row      mirror      {tap src}  {c vdd}
    channel  {pb}
}

# ----------------------------------------------------------------------------
# Pitches in um
# ----------------------------------------------------------------------------

set track_pitch   0.8
set track_width   0.4
set device_gap    0.4
set axis_gap      3.0
set cap_axis_gap  12.0
set row_gap       1.0
set tap_width     0.77
set foot_gap      1.0

# ----------------------------------------------------------------------------
# Drawing primitives
# ----------------------------------------------------------------------------

proc grid {value} { return [expr {round($value * 200.0)}] }

# m3 drawn so far
set metal3 {}

proc rect {layer x1 y1 x2 y2} {
    global metal3
    if {$layer eq "metal3"} {
        lappend metal3 [list [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] \
            [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]]
    }
    box values [grid [expr {min($x1, $x2)}]] [grid [expr {min($y1, $y2)}]] \
        [grid [expr {max($x1, $x2)}]] [grid [expr {max($y1, $y2)}]]
    paint $layer
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc via {level x y} {
    switch $level {
        1 { square metal1 $x $y 0.16; square metal2 $x $y 0.16; square via1 $x $y 0.13 }
        2 { square metal2 $x $y 0.19; square metal3 $x $y 0.19; square via2 $x $y 0.14 }
        3 { square metal3 $x $y 0.2;  square metal4 $x $y 0.2;  square via3 $x $y 0.16 }
    }
}

# m3 clear of a vertical wire at x
proc spine_free {x y1 y2} {
    global metal3
    foreach shape $metal3 {
        lassign $shape sx1 sy1 sx2 sy2
        if {$sy2 < $y1 - 0.35 || $sy1 > $y2 + 0.35} { continue }
        if {$x + 0.55 > $sx1 && $x - 0.55 < $sx2} { return 0 }
    }
    return 1
}

proc vwire {layer x y1 y2 {width 0.4}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

# ----------------------------------------------------------------------------
# Generated cells and their geometry
# ----------------------------------------------------------------------------
# Each generated cell is saved and read back as text, so that its contacts
# give the places to connect to.

proc shapes {cell} {
    global outdir
    set layers [dict create]
    set fd [open [file join $outdir $cell.mag]]
    set layer ""
    foreach line [split [read $fd] "\n"] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} { continue }
        if {[regexp {^rect (\S+) (\S+) (\S+) (\S+)} $line -> x1 y1 x2 y2]} {
            dict lappend layers $layer [list [expr {$x1 / 200.0}] [expr {$y1 / 200.0}] \
                [expr {$x2 / 200.0}] [expr {$y2 / 200.0}]]
        }
    }
    close $fd
    return $layers
}

proc make_cell {model args} {
    global outdir
    set cell [magic::gencell_makecell sky130::$model {*}$args]
    load $cell
    save $cell
    load alron_tia_pair
    return $cell
}

proc extent {layers} {
    set x1 1e9; set y1 1e9; set x2 -1e9; set y2 -1e9
    dict for {layer boxes} $layers {
        if {$layer eq "checkpaint"} { continue }
        foreach b $boxes {
            set x1 [expr {min($x1, [lindex $b 0])}]
            set y1 [expr {min($y1, [lindex $b 1])}]
            set x2 [expr {max($x2, [lindex $b 2])}]
            set y2 [expr {max($y2, [lindex $b 3])}]
        }
    }
    return [list $x1 $y1 $x2 $y2]
}

proc centres {layers names {tall 0}} {
    set result {}
    foreach name $names {
        if {![dict exists $layers $name]} { continue }
        foreach b [dict get $layers $name] {
            lassign $b x1 y1 x2 y2
            if {$tall && ($y2 - $y1) < 3 * ($x2 - $x1)} { continue }
            lappend result [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}] $x1 $y1 $x2 $y2]
        }
    }
    return [lsort -real -index 0 $result]
}

# ----------------------------------------------------------------------------
# Net names and tracks
# ----------------------------------------------------------------------------

proc net_name {net side} {
    global globals ports held sided
    if {$side eq "x" || $net in $globals} { return [expr {$side eq "x" ? "vss" : $net}] }
    if {$side eq "d" && $net in $held} { return vss }
    if {$net in $ports || $net in $sided} { return ${net}_$side }
    return [expr {$side eq "s" ? "xsig_$net" : "xdum_$net"}]
}

proc net_side {name} {
    if {[string match xsig_* $name] || [string match *_s $name]} { return s }
    if {[string match xdum_* $name] || [string match *_d $name]} { return d }
    return both
}

# pins: net -> list of {x y}; every track of a net runs through its pins
set pins [dict create]

proc pin {name x y} {
    global pins
    dict lappend pins $name [list $x $y]
}

proc slots {names base {shared 0}} {
    global globals track_pitch
    set result [dict create]
    set y $base
    foreach net $names {
        if {$net in $globals} {
            dict set result $net $y
            set y [expr {$y + $track_pitch}]
        } else {
            foreach side {s d} {
                set name [net_name $net $side]
                if {$name in $globals} { continue }
                dict set result $name $y
                if {!$shared} { set y [expr {$y + $track_pitch}] }
            }
            if {$shared} { set y [expr {$y + $track_pitch}] }
        }
    }
    return [list $result $y]
}

# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------

proc size_of {name} {
    global sizes
    if {$name eq "tap"} { return {tap 0 0 0 1} }
    foreach {key model w l nf units} $sizes {
        if {$key eq $name} { return [list $model $w $l $nf $units] }
    }
    error "no size for $name"
}

proc mos_cell {model w l nf guard low} {
    global cells
    set key [list $model $w $l $nf $guard $low]
    if {![info exists cells($key)]} {
        set cell [make_cell $model w $w l $l nf $nf guard $guard topc [expr {!$low}] botc $low \
            full_metal 1]
        set layers [shapes $cell]
        set cells($key) [list $cell $layers [extent $layers]]
    }
    return $cells($key)
}

proc place {cell x y name {turn 0}} {
    box values [grid $x] [grid $y] [grid $x] [grid $y]
    getcell $cell $turn child 0 0
    identify $name
}

# MOS: strips alternate drain and source. Tracks cross the strips at the
# row's own heights; gates leave through stacked vias to the channels.
# A strip whose net has no track in its row rises in m3 to the channel that
# holds it, from the side facing the axis if the device has one finger. The
# gates of such a device leave by the other channel from its outer end; if a
# gate stub has to cross the device, every stub steps out past that end.
# A strip whose net is in neither channel is returned for local wiring.
proc draw_mos {info x y nets tracks above below name inward} {
    lassign $info cell layers ext
    lassign $nets drain gate source body
    place $cell $x $y $name

    set strips [centres $layers {ndiffc pdiffc}]
    set dummy [expr {$gate eq "vss" && $drain eq "vss"}]
    set climb ""
    set loose {}
    set high -1e9

    # half a track, the m2 gap and half a via pad
    set heights [dict values $tracks]
    set top_clear [expr {[tcl::mathfunc::max -1e9 {*}$heights] + 0.53}]
    set bottom_clear [expr {[tcl::mathfunc::min 1e9 {*}$heights] - 0.53}]

    set swap [expr {[llength $strips] == 2 && ($x > 0) != $inward && ![dict exists $tracks $drain]}]
    set index 0
    foreach strip $strips {
        set net [expr {($index + $swap) % 2 == 0 ? $source : $drain}]
        if {$dummy} { set net vss }
        set sx [expr {$x + [lindex $strip 0]}]
        if {[dict exists $tracks $net]} {
            via 1 $sx [dict get $tracks $net]
            pin $net $sx [dict get $tracks $net]
        } elseif {![dict exists $above $net] && ![dict exists $below $net]} {
            lappend loose [list $net $sx [expr {$y + [lindex $strip 5]}]]
        } else {
            set climb [expr {[dict exists $below $net] ? "down" : "up"}]
            if {$climb eq "down"} {
                set vy [expr {$y + [lindex $strip 3] + 0.35}]
                set ty [dict get $below $net]
            } else {
                set vy [expr {$y + [lindex $strip 5] - 0.35}]
                set ty [dict get $above $net]
                # a short strip lifts its via clear of the row's tracks
                if {$vy < $top_clear} {
                    vwire metal1 $sx [expr {$y + [lindex $strip 5]}] $top_clear 0.23
                    set vy $top_clear
                }
                set high [expr {max($high, $vy + 0.16)}]
            }
            via 1 $sx $vy
            via 2 $sx $vy
            vwire metal3 $sx $vy $ty
            via 2 $sx $ty
            pin $net $sx $ty
        }
        set high [expr {max($high, $y + [lindex $strip 5] + 0.06)}]
        incr index
    }
    set loose [lmap strip $loose { linsert $strip end $high }]

    set ring [centres $layers {psubdiffcont nsubdiffcont} 1]
    foreach side [list [lindex $ring 0] [lindex $ring end]] {
        if {$side eq ""} { continue }
        set rx [expr {$x + [lindex $side 0]}]
        set ry [dict get $tracks $body]
        square viali $rx $ry 0.085
        square metal1 $rx $ry 0.16
        via 1 $rx $ry
        pin $body $rx [dict get $tracks $body]
    }

    set pads [centres $layers polycont]
    set top {}; set bottom {}
    foreach pad $pads {
        if {[lindex $pad 1] > 0} { lappend top $pad } else { lappend bottom $pad }
    }

    # Dummy fingers: short gates to the strips.
    if {$dummy} {
        lassign [lindex $strips 0] - - sx1 sy1 - sy2
        set sx2 [lindex $strips end 4]
        foreach group [list $top $bottom] sign {1 -1} {
            if {$group eq ""} { continue }
            set py [lindex [lindex $group 0] 1]
            set sy [expr {$sign > 0 ? $sy2 - 0.2 : $sy1 + 0.2}]
            rect metal1 [expr {$x + $sx1}] [expr {$y + $sy}] [expr {$x + $sx2}] [expr {$y + $py + $sign * 0.115}]
        }
        return {}
    }

    set outer [expr {$x + ($x < 0 ? [lindex $strips 0 0] : [lindex $strips end 0])}]
    if {($climb eq "up" && $top ne "") || ($climb eq "down" && $bottom ne "")} {
        set outer [expr {$outer + ($x < 0 ? -0.4 : 0.4)}]
    }
    foreach group [list $top $bottom] near [list $above $below] far [list $below $above] \
        side {up down} sign {1 -1} {
        if {$group eq ""} { continue }
        set first [lindex $group 0]; set last [lindex $group end]
        set py [expr {$y + [lindex $first 1]}]
        set stub [expr {$sign > 0 ? $last : $first}]
        set gx [expr {$x + [lindex $stub 0]}]
        set channel $near
        if {$climb ne ""} {
            set gx $outer
            if {$side eq $climb} { set channel $far }
        }
        rect metal1 [expr {min($x + [lindex $first 0] - 0.145, $gx - 0.16)}] [expr {$py - 0.115}] \
            [expr {max($x + [lindex $last 0] + 0.145, $gx + 0.16)}] [expr {$py + 0.115}]
        set gy [expr {$py + $sign * 0.045}]
        # a short device moves its gate via clear of the row's tracks
        set clear [expr {$sign > 0 ? $top_clear : $bottom_clear}]
        if {$sign * ($clear - $gy) > 0} {
            vwire metal1 $gx $py $clear 0.32
            set gy $clear
        }
        via 1 $gx $gy
        via 2 $gx $gy
        set ty [dict get $channel $gate]
        vwire metal3 $gx $gy $ty
        via 2 $gx $ty
        pin $gate $gx $ty
    }
    return $loose
}

proc res_cell {model w l} {
    global cells
    set model ${model}_[string map {. p} [format %.2f $w]]
    set key [list $model $l]
    if {![info exists cells($key)]} {
        set cell [make_cell $model l $l guard 0]
        set layers [shapes $cell]
        set cells($key) [list $cell $layers [extent $layers]]
    }
    return $cells($key)
}

# An end goes to its net's track in the row if there is one, else to the
# channel on its side. An end with neither is returned for local wiring.
proc draw_res {info x y nets tracks above below name} {
    lassign $info cell layers ext
    place $cell $x $y $name
    set loose [dict create]
    set ends [lsort -real -index 1 [centres $layers xpolycontact]]
    foreach end [list [lindex $ends end] [lindex $ends 0]] net [list [lindex $nets 0] [lindex $nets 1]] \
        channel [list $above $below] {
        set ex [expr {$x + [lindex $end 0]}]
        set ey [expr {$y + [lindex $end 1]}]
        if {[dict exists $tracks $net]} {
            set ty [dict get $tracks $net]
        } elseif {[dict exists $channel $net]} {
            set ty [dict get $channel $net]
        } else {
            dict set loose $net [list $ex $ey]
            continue
        }
        vwire metal1 $ex $ey $ty 0.32
        via 1 $ex $ty
        pin $net $ex $ty
    }
    return $loose
}

# Strips of one net with no track join a resistor end of that net by an m1
# comb over the top of their device, clear of the vias of the drains.
proc draw_comb {strips end} {
    set high -1e9
    foreach strip $strips { set high [expr {max($high, [lindex $strip 2])}] }
    set bar [expr {$high + 0.255}]
    set xs {}
    foreach strip $strips {
        lassign $strip sx sy
        vwire metal1 $sx [expr {$sy - 0.2}] [expr {$bar + 0.115}] 0.23
        lappend xs $sx
    }
    lassign $end ex ey
    lappend xs $ex
    rect metal1 [tcl::mathfunc::min {*}$xs] [expr {$bar - 0.115}] \
        [tcl::mathfunc::max {*}$xs] [expr {$bar + 0.115}]
    vwire metal1 $ex $ey [expr {$bar + 0.115}] 0.25
}

proc cap_cell {model w l} {
    global cells
    set key [list $model $w $l]
    if {![info exists cells($key)]} {
        set cell [make_cell $model w $w l $l]
        set layers [shapes $cell]
        set cells($key) [list $cell $layers [extent $layers]]
    }
    return $cells($key)
}

# MIM: both plates drop to the channel below, the top plate through an m3
# island clear of the bottom plate.
proc draw_cap {info x y nets below name} {
    global metal3
    lassign $info cell layers ext
    place $cell $x $y $name
    lassign $ext ex1 ey1 ex2 ey2
    lappend metal3 [list [expr {$x + $ex1 - 1.0}] [expr {$y + $ey1 - 1.0}] \
        [expr {$x + $ex2 + 1.0}] [expr {$y + $ey2 + 1.0}]]
    lassign [lindex [centres $layers mimcapcontact] 0] cx cy tx1 ty1 tx2 ty2
    lassign [extent [dict create metal3 [dict get $layers metal3]]] bx1 by1 bx2 by2
    lassign $nets top bottom

    set topx [expr {$x + $tx1 + 0.6}]
    set islandy [expr {$y + $ty1 - 1.9}]
    vwire metal4 $topx [expr {$y + $ty1 + 0.5}] $islandy
    via 3 $topx $islandy
    set ty [dict get $below $top]
    vwire metal3 $topx $islandy $ty
    via 2 $topx $ty
    pin $top $topx $ty

    set botx [expr {$x + $bx2 - 1.5}]
    set ty [dict get $below $bottom]
    vwire metal3 $botx [expr {$y + $by1 + 0.2}] $ty
    via 2 $botx $ty
    pin $bottom $botx $ty
}

# ----------------------------------------------------------------------------
# Foot of RDA
# ----------------------------------------------------------------------------
# MDB steps outward from RDA until its gate stub clears the m3 already
# drawn, which is why the foot waits for the rest of its row. MDB's drains
# join RDA's lower end and its sources drop to vss, each group by an m2 bar
# across the strips, and its gates drop to lo in m3 past its outer end. RDB
# stands outside every device drawn so far (reach), its top end joined to
# RDA's lower end by one m1 bar and its bottom end to the nearest vss track
# above it.
proc draw_foot {side lower below reach} {
    global foot foot_gap serial pins
    lassign $lower ax ay
    set out [expr {$ax < 0 ? -1 : 1}]
    set label [expr {$side eq "s" ? "xsig" : "xdum"}]
    lassign $foot standing lying switch
    lassign [device_nets $lying $side] fm vss
    lassign [device_nets $switch $side] - gate source
    set clear [expr {[lindex [unit_info $standing] 2 2] + $foot_gap}]

    # MDB
    lassign [unit_info $switch] mcell mlayers mext
    lassign $mext mx1 my1 mx2 my2
    set strips [centres $mlayers ndiffc]
    if {$out > 0} { set strips [lreverse $strips] }
    set pads [centres $mlayers polycont]
    set my [expr {$ay - $foot_gap - $my2}]
    set glow [expr {$my + [lindex $pads 0 1] + 0.2}]
    set ty [dict get $below $gate]
    set mx [expr {$ax + $out * $clear - ($out < 0 ? $mx2 : $mx1)}]
    for {set step 0} {$step < 400} {incr step} {
        set gx [expr {$mx + [lindex $strips 0 0] + $out * 0.55}]
        if {[spine_free $gx [expr {$ty - 0.2}] $glow]} { break }
        set mx [expr {$mx + $out * 0.05}]
    }
    place $mcell $mx $my ${label}_${switch}_[incr serial(${label}_$switch)]
    set outer [expr {$mx + [lindex $strips 0 0]}]
    set yd [expr {$my + [lindex $strips 0 5] - 0.2}]
    set ys [expr {$my + [lindex $strips 0 3] + 0.2}]
    set drains {}
    set sources {}
    foreach strip $strips {
        set sx [expr {$mx + [lindex $strip 0]}]
        if {[llength $sources] > [llength $drains]} {
            lappend drains $sx
            via 1 $sx $yd
        } else {
            lappend sources $sx
            via 1 $sx $ys
        }
    }

    # drains to RDA's lower end
    rect metal2 [lindex $drains 0] [expr {$yd - 0.14}] $ax [expr {$yd + 0.14}]
    via 1 $ax $yd
    vwire metal1 $ax $yd $ay 0.25

    # sources to vss
    set vx [expr {$outer + $out * 1.1}]
    rect metal2 [lindex $sources end] [expr {$ys - 0.14}] $vx [expr {$ys + 0.14}]
    via 1 $vx $ys
    set sy [dict get $below $source]
    vwire metal1 $vx $ys $sy 0.32
    via 1 $vx $sy
    pin $source $vx $sy

    # gates to lo, past the outer end
    set gx [expr {$outer + $out * 0.55}]
    set gys {}
    foreach pad $pads {
        lassign $pad px py
        set py [expr {$my + $py}]
        set sign [expr {$py > $my ? 1 : -1}]
        set px [expr {$mx + $px}]
        rect metal1 [expr {min($px - 0.145 * $out, $gx)}] [expr {$py - 0.115}] \
            [expr {max($px - 0.145 * $out, $gx)}] [expr {$py + 0.115}]
        lappend gys [expr {$py + $sign * 0.045}]
    }
    foreach gy [lsort -unique -real $gys] {
        via 1 $gx $gy
        via 2 $gx $gy
    }
    vwire metal3 $gx [tcl::mathfunc::max {*}$gys] $ty
    via 2 $gx $ty
    pin $gate $gx $ty

    # RDB
    lassign [unit_info $lying] rcell rlayers rext
    lassign $rext rx1 ry1 rx2 ry2
    lassign [lsort -real -index 1 [centres $rlayers xpolycontact]] low high
    set rx [expr {$out * (max($reach, abs($vx) + 0.16) + $foot_gap) - ($out < 0 ? $rx2 : $rx1)}]
    set ry [expr {$ay - [lindex $high 1]}]
    place $rcell $rx $ry ${label}_${lying}_[incr serial(${label}_$lying)]
    set tx [expr {$rx + [lindex $high 0]}]
    rect metal1 $tx [expr {$ay - 0.125}] $ax [expr {$ay + 0.125}]
    box values [grid $ax] [grid $ay] [grid $ax] [grid $ay]
    label $fm c metal1

    # bottom end out and up to vss
    set bx [expr {$rx + [lindex $low 0]}]
    set by [expr {$ry + [lindex $low 1]}]
    set vy 1e9
    foreach point [dict get $pins $vss] {
        set py [lindex $point 1]
        if {$py > $by + 0.5 && $py < $vy} { set vy $py }
    }
    set jx [expr {$bx + $out * 1.0}]
    rect metal1 $bx [expr {$by - 0.125}] $jx [expr {$by + 0.125}]
    vwire metal1 $jx $by $vy 0.32
    via 1 $jx $vy
    pin $vss $jx $vy
}

# ----------------------------------------------------------------------------
# Rows
# ----------------------------------------------------------------------------

proc unit_info {name} {
    global tap_width tapped gates_below
    if {$name eq "tap"} {
        return [list tap {} [list [expr {-$tap_width / 2.0}] 0.0 [expr {$tap_width / 2.0}] 0.0]]
    }
    lassign [size_of $name] model w l nf units
    set unit_nf [expr {$nf / $units}]
    set finger_w [expr {double($w) / $nf}]
    if {[string match *res* $model]} { return [res_cell $model $w $l] }
    if {[string match *cap* $model]} { return [cap_cell $model $w $l] }
    set guard [expr {$name ni $tapped && ![string match *pfet* $model]}]
    return [mos_cell $model $finger_w $l $unit_nf $guard [expr {$name in $gates_below}]]
}

proc resolve {nets side} {
    set result {}
    foreach net $nets { lappend result [net_name $net $side] }
    return $result
}

proc device_nets {name side} {
    global terminals
    return [resolve [dict get $terminals [lindex [split $name :] 0]] $side]
}

# Interleaved pair: dummy, A B B A ..., dummy
proc centroid_sequence {name units} {
    set seq [list $name:x]
    for {set i 0} {$i < $units} {incr i 2} { lappend seq $name:s $name:d $name:d $name:s }
    lappend seq $name:x
    return $seq
}

proc tap {x y height {type psub}} {
    set half [expr {$height / 2.0}]
    rect ${type}diff [expr {$x - 0.205}] [expr {$y - $half - 0.12}] [expr {$x + 0.205}] [expr {$y + $half + 0.12}]
    rect ${type}diffcont [expr {$x - 0.085}] [expr {$y - $half}] [expr {$x + 0.085}] [expr {$y + $half}]
    rect locali [expr {$x - 0.085}] [expr {$y - $half - 0.08}] [expr {$x + 0.085}] [expr {$y + $half + 0.08}]
    rect viali [expr {$x - 0.085}] [expr {$y - $half}] [expr {$x + 0.085}] [expr {$y + $half}]
    rect metal1 [expr {$x - 0.145}] [expr {$y - $half - 0.06}] [expr {$x + 0.145}] [expr {$y + $half + 0.06}]
}

proc row_items {kind devices} {
    if {$kind eq "interleave"} {
        set seq {}
        foreach item $devices {
            if {[string first : $item] < 0 && $item ne "tap" && ![string is double -strict $item]} {
                lappend seq {*}[centroid_sequence $item [lindex [size_of $item] 4]]
            } else {
                lappend seq $item
            }
        }
        return $seq
    }
    set left {}; set right {}
    foreach item $devices {
        lassign [split $item :] name only
        if {$only ne "d"} { set left [linsert $left 0 $name:s] }
        if {$only ne "s"} { lappend right $name:d }
    }
    return [list $left $right]
}

proc gap_after {name} {
    global device_gap
    set model [lindex [size_of $name] 0]
    if {[string match *pfet* $model] || $model eq "tap"} { return 0.0 }
    if {[string match *cap* $model]} { return 1.6 }
    return $device_gap
}

# A substrate tap sits 0.6 um from the devices on either side.
proc interleave_gap {left right} {
    global tap_width
    if {$left eq "tap" || $right eq "tap"} { return [expr {0.6 - $tap_width / 2.0}] }
    return [gap_after $left]
}

proc width_of {info} {
    lassign [lindex $info 2] x1 y1 x2 y2
    return [expr {$x2 - $x1}]
}

proc height_of {info} {
    lassign [lindex $info 2] x1 y1 x2 y2
    return [expr {$y2 - $y1}]
}

# ----------------------------------------------------------------------------
# Build
# ----------------------------------------------------------------------------

set outdir [file normalize [expr {[info exists env(LAYOUT_DIR)] ? $env(LAYOUT_DIR) : "build/layout"}]]
file mkdir $outdir
cd $outdir
load alron_tia_pair -silent
snap internal
cellname writeable alron_tia_pair true

# Devices in a row with its own taps get no guard ring.
set entries {}
set tapped {}
set tokens $plan
while {[llength $tokens]} {
    set word [lindex $tokens 0]
    if {$word eq "channel"} {
        lappend entries [list channel [lindex $tokens 1]]
        set tokens [lrange $tokens 2 end]
    } else {
        set devices [lindex $tokens 2]
        lappend entries [list row [lindex $tokens 1] $devices [lindex $tokens 3]]
        if {"tap" in $devices} {
            foreach item $devices { lappend tapped [lindex [split $item :] 0] }
        }
        set tokens [lrange $tokens 4 end]
    }
}
if {[lindex $foot 0] in $tapped} { lappend tapped {*}[lrange $foot 1 end] }

set y 0.0
set count [llength $entries]
for {set i 0} {$i < $count} {incr i} {
    set entry [lindex $entries $i]
    if {[lindex $entry 0] eq "channel"} {
        lassign [slots [lindex $entry 1] [expr {$y + $row_gap}]] tracks top
        set channel($i) $tracks
        set y [expr {$top + $row_gap}]
        continue
    }
    lassign $entry - kind devices strip_nets
    set above -1
    set below -1
    if {$i + 1 < $count && [lindex $entries $i+1 0] eq "channel"} { set above [expr {$i + 1}] }
    if {$i > 0 && [lindex $entries $i-1 0] eq "channel"} { set below [expr {$i - 1}] }

    # row height and strip tracks
    set sequence [row_items $kind $devices]
    set flat {}
    foreach item [expr {$kind eq "mirror" ? [concat {*}$sequence] : $sequence}] {
        if {![string is double -strict $item]} { lappend flat $item }
    }
    set height 0.0
    foreach item $flat {
        set height [expr {max($height, [height_of [unit_info [lindex [split $item :] 0]]])}]
    }
    # MIM plates keep 1.34 um from unrelated m3 (capm.11)
    foreach item $flat {
        if {[string match *cap* [lindex [size_of [lindex [split $item :] 0]] 0]]} {
            set height [expr {$height + 2.0}]
            break
        }
    }
    set centre [expr {$y + $height / 2.0}]

    # MOS of a resistor row sit along its top, next to the channel above
    set band $height
    set band_centre $centre
    set models {}
    foreach item $flat { lappend models [lindex [size_of [lindex [split $item :] 0]] 0] }
    if {[lsearch $models *res*] >= 0} {
        set band 0.0
        foreach item $flat model $models {
            if {[string match *fet* $model]} {
                set band [expr {max($band, [height_of [unit_info [lindex [split $item :] 0]]])}]
            }
        }
        set band_centre [expr {$y + $height - $band / 2.0}]
    }

    lassign [slots $strip_nets 0 [expr {$kind eq "mirror"}]] strip_tracks span
    set shift [expr {$band_centre - ($span - $track_pitch) / 2.0}]
    set tracks [dict create]
    dict for {net ty} $strip_tracks { dict set tracks $net [expr {$ty + $shift}] }
    set rows($i) [list $kind $sequence $centre $height $tracks $above $below $band_centre $band]
    set y [expr {$y + $height}]
}

# ----------------------------------------------------------------------------
# Placement and local wiring
# ----------------------------------------------------------------------------

array set reach {-1 0.0 1 0.0}
foreach i [lsort -integer [array names rows]] {
    lassign $rows($i) kind sequence centre height tracks above below band_centre band
    set loose_strips [dict create]
    set loose_ends [dict create]
    set up   [expr {$above >= 0 ? $channel($above) : {}}]
    set down [expr {$below >= 0 ? $channel($below) : {}}]

    if {$kind eq "interleave"} {
        # items and the gaps between them
        set items {}
        set gaps {}
        set spacing ""
        foreach item $sequence {
            if {[string is double -strict $item]} {
                set spacing $item
                continue
            }
            if {[llength $items]} {
                set previous [lindex [split [lindex $items end] :] 0]
                if {$spacing eq ""} {
                    set spacing [interleave_gap $previous [lindex [split $item :] 0]]
                }
                lappend gaps $spacing
            }
            lappend items $item
            set spacing ""
        }
        set total [tcl::mathop::+ 0.0 {*}$gaps]
        foreach item $items {
            set total [expr {$total + [width_of [unit_info [lindex [split $item :] 0]]]}]
        }
        set x [expr {-$total / 2.0}]
        set placements {}
        foreach item $items gap [concat $gaps 0.0] {
            set info [unit_info [lindex [split $item :] 0]]
            lappend placements [list $item [expr {$x - [lindex [lindex $info 2] 0]}] $info]
            set x [expr {$x + [width_of $info] + $gap}]
        }
    } else {
        lassign $sequence left right
        set placements {}
        # The MIM row leaves a lane on the axis for the spines that cross it.
        set gap $axis_gap
        foreach item $left {
            if {[string match *cap* [lindex [size_of [lindex [split $item :] 0]] 0]]} { set gap $cap_axis_gap }
        }
        set x [expr {-$gap / 2.0}]
        foreach item [lreverse $left] {
            set info [unit_info [lindex [split $item :] 0]]
            lappend placements [list $item [expr {$x - [lindex [lindex $info 2] 2]}] $info]
            set x [expr {$x - [width_of $info] - [gap_after [lindex [split $item :] 0]]}]
        }
        set x [expr {$gap / 2.0}]
        foreach item $right {
            set info [unit_info [lindex [split $item :] 0]]
            lappend placements [list $item [expr {$x - [lindex [lindex $info 2] 0]}] $info]
            set x [expr {$x + [width_of $info] + [gap_after [lindex [split $item :] 0]]}]
        }
    }

    # outermost device edge on each side so far
    foreach placement $placements {
        lassign $placement item px info
        lassign [lindex $info 2] ex1 - ex2
        foreach edge [list [expr {$px + $ex1}] [expr {$px + $ex2}]] {
            set sign [expr {$edge < 0 ? -1 : 1}]
            set reach($sign) [expr {max($reach($sign), abs($edge))}]
        }
    }
    set feet {}

    # n-well net of each side
    set wells [dict create]
    foreach placement $placements {
        lassign [split [lindex $placement 0] :] name side
        if {[string match *pfet* [lindex [size_of $name] 0]]} {
            dict set wells $side [lindex [device_nets $name $side] 3]
        }
    }

    foreach placement $placements {
        lassign $placement item px info
        lassign [split $item :] name side
        if {$name eq "tap" && $kind eq "interleave"} {
            tap $px $band_centre [expr {$band - 1.2}]
            via 1 $px [dict get $tracks vss]
            pin vss $px [dict get $tracks vss]
            continue
        }
        if {$name eq "tap"} {
            set net [dict get $wells $side]
            tap $px $centre [expr {$height - 1.2}] nsub
            rect nwell [expr {$px - $tap_width / 2.0}] [expr {$centre - $height / 2.0}] \
                [expr {$px + $tap_width / 2.0}] [expr {$centre + $height / 2.0}]
            via 1 $px [dict get $tracks $net]
            pin $net $px [dict get $tracks $net]
            continue
        }
        set nets [device_nets $name $side]
        set label "[expr {$side eq "s" ? "xsig" : ($side eq "d" ? "xdum" : "dummy")}]_$name"
        set suffix [incr serial($label)]
        set model [lindex [size_of $name] 0]
        lassign [lindex $info 2] ex1 ey1 ex2 ey2
        set py [expr {([string match *fet* $model] ? $band_centre : $centre) - ($ey1 + $ey2) / 2.0}]
        if {[string match *res* $model]} {
            set ends [draw_res $info $px $py $nets $tracks $up $down ${label}_$suffix]
            if {$name eq [lindex $foot 0]} {
                set lower [lindex $nets 1]
                lappend feet [list $side [dict get $ends $lower] $down]
                dict unset ends $lower
            }
            set loose_ends [dict merge $loose_ends $ends]
        } elseif {[string match *cap* $model]} {
            draw_cap $info $px $py $nets $down ${label}_$suffix
        } else {
            set strips [draw_mos $info $px $py $nets $tracks $up $down ${label}_$suffix \
                [expr {$name in $sources_inward}]]
            foreach strip $strips {
                dict lappend loose_strips [lindex $strip 0] [lrange $strip 1 end]
            }
        }
    }

    foreach entry $feet {
        lassign $entry side lower down
        draw_foot $side $lower $down [expr {[lindex $lower 0] < 0 ? $reach(-1) : $reach(1)}]
    }

    # loose strips to their resistor ends
    dict for {net strips} $loose_strips {
        draw_comb $strips [dict get $loose_ends $net]
    }
}

# ----------------------------------------------------------------------------
# Tracks and spines
# ----------------------------------------------------------------------------
# A net on more than one track gets a vertical m3 spine as close to the middle
# of its pins as the m3 already drawn allows. A net of one TIA keeps its spine
# on its own side of the axis; a shared net gets one spine in each half.


proc spine_at {target y1 y2 low high} {
    for {set step 0} {$step < 2000} {incr step} {
        foreach sign {1 -1} {
            set x [expr {round(($target + $sign * $step * 0.05) * 200.0) / 200.0}]
            if {$x < $low || $x > $high} { continue }
            if {[spine_free $x $y1 $y2]} { return $x }
        }
    }
    error "no room for a spine near $target"
}

proc mean {values} {
    return [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
}

set half [expr {$track_width / 2.0}]
# lo, a static control, takes its spines after vdd, so that pb and vdd keep
# the axis lane through the capacitor row and lo's long spines run beside
# vss at the edges rather than beside m.
set order [lsearch -all -inline -not -exact [lsort [dict keys $pins]] lo]
set order [linsert $order [expr {[lsearch -exact $order vdd] + 1}] lo]
foreach net $order {
    set points [dict get $pins $net]
    set rows_of_net [dict create]
    foreach point $points {
        lassign $point px py
        dict lappend rows_of_net $py $px
    }
    set heights [lsort -real [dict keys $rows_of_net]]
    set ylow [lindex $heights 0]
    set yhigh [lindex $heights end]

    set spines {}
    if {[llength $heights] > 1} {
        set xs {}
        foreach point $points { lappend xs [lindex $point 0] }
        switch [net_side $net] {
            s { set groups [list [list $xs -1e9 -0.8]] }
            d { set groups [list [list $xs 0.8 1e9]] }
            both {
                set left {}; set right {}
                foreach px $xs { if {$px < 0} { lappend left $px } else { lappend right $px } }
                set groups {}
                if {[llength $left]}  { lappend groups [list $left -1e9 -0.8] }
                if {[llength $right]} { lappend groups [list $right 0.8 1e9] }
            }
        }
        foreach group $groups {
            lassign $group xs low high
            set target [expr {min(max([mean $xs], $low), $high)}]
            set sx [spine_at $target [expr {$ylow - 0.3}] [expr {$yhigh + 0.3}] $low $high]
            vwire metal3 $sx [expr {$ylow - 0.3}] [expr {$yhigh + 0.3}]
            lappend spines $sx
        }
    }

    dict for {ty xs} $rows_of_net {
        set all [concat $xs $spines]
        set x1 [tcl::mathfunc::min {*}$all]
        set x2 [tcl::mathfunc::max {*}$all]
        rect metal2 [expr {$x1 - 0.2}] [expr {$ty - $half}] [expr {$x2 + 0.2}] [expr {$ty + $half}]
        foreach sx $spines { via 2 $sx $ty }
    }

    if {[llength $spines]} {
        set sx [lindex $spines 0]
        box values [grid $sx] [grid $ylow] [grid $sx] [grid $ylow]
        label $net c metal3
    } else {
        lassign [lindex $points 0] px py
        box values [grid $px] [grid $py] [grid $px] [grid $py]
        label $net c metal2
    }
}

# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------

save alron_tia_pair
gds write [file join $outdir alron_tia_pair.gds]
quit -noprompt
