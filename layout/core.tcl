# Comdaf core layout

drc off
snap internal
set outdir build/layout
file mkdir $outdir

# ---------------------------------------------------------------------------
# Drawing helpers (every coordinate in um)
# ---------------------------------------------------------------------------

proc um {value} {
    return [format %.3fum $value]
}

proc rect {layer x1 y1 x2 y2} {
    box [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

# Paint a contact square centred on a point
proc via {type x y {size 0.2}} {
    set half [expr {$size / 2.0}]
    rect $type [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc hline {layer x1 x2 y width} {
    set half [expr {$width / 2.0}]
    rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

proc vline {layer x y1 y2 width} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

# Label a port on metal in the cell being drawn
proc pin {name layer x y} {
    rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    label $name c $layer
    select area label
    port make
    select clear
}

proc width {bound} {
    return [expr {[lindex $bound 2] - [lindex $bound 0]}]
}

proc height {bound} {
    return [expr {[lindex $bound 3] - [lindex $bound 1]}]
}

# Generate a kit device and return its boundary. Magic refuses an exact copy of a cell on top of
# another, so each device waits at a spot of its own until it is placed.
set parked 0
proc device {kind name settings} {
    global parked park
    set park($name) [expr {1000.0 + 40.0 * $parked}]
    incr parked
    box [um $park($name)] 0um [um $park($name)] 0um
    set params [dict merge [sg13g2::${kind}_defaults] $settings]
    magic::gencell sg13g2::$kind $name {*}$params

    # The generator sets a boundary only on a MOS with its guard ring and on a capacitor
    set bound [cellname list property [instance list celldef $name] FIXED_BBOX]
    if {[llength $bound] != 4} {
        error "$name: the generator gave $kind no boundary"
    }
    return $bound
}

# Move a device so that the lower left of its boundary is at x, y
proc place {name x y} {
    global park
    set dx [expr {$x - $park($name)}]
    select cell $name
    if {$dx > 0} {move e [um $dx]} elseif {$dx < 0} {move w [um [expr {-$dx}]]}
    if {$y > 0} {move n [um $y]} elseif {$y < 0} {move s [um [expr {-$y}]]}
    select clear
}

# Find a terminal label inside an instance
proc terminal {name label} {
    findlabel $name/$label
    return [lrange [box values] 0 1]
}

# Capacitor units are the kit's cap_cmim, at most 30 um a side, in an nx by ny array
proc capacitor {name side nx ny} {
    if {$side > 30.0} {
        error "$name: a cap_cmim unit is at most 30 um a side"
    }
    return [device cap_cmim $name [list w $side l $side nx $nx ny $ny]]
}

# Routing widths and pitch
set m2_width 0.2
set track_width 0.3
set track_pitch 0.6
set drop_width 0.3

# Draw a Metal3 track over the x positions that it joins
proc track {xs y} {
    global track_width
    set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.3}]
    set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.3}]
    hline metal3 $x1 $x2 $y $track_width
}

# Widen a poly contact's Metal1. With viagate 0 the generator leaves it under the area rule
# (M1.d) and too narrow to enclose a Via1 (V1.c).
proc gate_pad {x y} {
    rect metal1 [expr {$x - 0.23}] [expr {$y - 0.11}] [expr {$x + 0.23}] [expr {$y + 0.11}]
}

# Bring a bottom plate (Metal5) down to a track: a Metal5 tab under the plate, Via4, a Metal4
# drop, Via3
proc bottom_tap {x plate_y track} {
    global drop_width
    rect metal5 [expr {$x - 0.5}] [expr {$plate_y - 1.85}] [expr {$x + 0.5}] [expr {$plate_y + 0.3}]
    via via4 $x [expr {$plate_y - 1.7}]
    vline metal4 $x [expr {$plate_y - 1.55}] [expr {$track - $drop_width / 2.0}] $drop_width
    via via3 $x $track
}

# Bring a top plate (TopMetal1) down to a track: a TopMetal1 strap, TopVia1 onto a Metal5 island
# below the plate, Via4, a Metal4 drop, Via3. The TopVia1 contact is 0.62 um, the least that
# holds a 0.42 um cut.
proc top_tap {x plate_y track} {
    global drop_width
    rect metal5 [expr {$x - 0.31}] [expr {$plate_y - 1.85}] [expr {$x + 0.31}] [expr {$plate_y - 0.6}]
    rect metal6 [expr {$x - 1.0}] [expr {$plate_y - 1.7}] [expr {$x + 1.0}] [expr {$plate_y + 1.8}]
    via via5 $x [expr {$plate_y - 0.91}] 0.62
    via via4 $x [expr {$plate_y - 1.7}]
    vline metal4 $x [expr {$plate_y - 1.55}] [expr {$track - $drop_width / 2.0}] $drop_width
    via via3 $x $track
}

# ---------------------------------------------------------------------------
# CMFB
# ---------------------------------------------------------------------------

# CMFB sizes
set cmfb_nswitch {w 0.5 l 0.5}
set cmfb_pswitch {w 1.0 l 0.5}
set cmfb_reference {w 0.84 l 1.0}
set cmfb_sense 11.5
set cmfb_refresh 9.9

# Switch columns of the outp half from the outside in: index, NMOS gate, PMOS gate, drain net,
# source net. The outn half is its mirror image.
set cmfb_columns {
    {5 p2 p2b outp rtp}
    {1 p1 p1b rtp vcm}
    {2 p1 p1b ib_cmfb rbp}
    {6 p2 p2b rbp vcmfb}
}
set cmfb_mirror {5 7 1 3 2 4 6 8}
set cmfb_sides {outp outn rtp rtn rbp rbn}

# Capacitor pairs from the centre out: name, side, top plate and bottom plate on the outp half
set cmfb_caps [list [list Cc $cmfb_sense outp vcmfb] [list Cr $cmfb_refresh rtp rbp]]

# Track order: the channel between the rows from the bottom up, the gates below and above
set cmfb_channel {ib_cmfb vcm rbp rtp vcmfb outp}
set cmfb_ngates {p1 p2}
set cmfb_pgates {p2b p1b}

proc other_side {net} {
    global cmfb_sides
    foreach {p n} $cmfb_sides {
        if {$net eq $p} {return $n}
        if {$net eq $n} {return $p}
    }
    return $net
}

cellname create cmfb
load cmfb

# Generate the devices. Both poly contacts stay, because with one of them the generator puts the
# guard ring's pSD too near the gate (pSD.i, pSD.j), and their Via1 is placed here (viagate 0).
set nswitch [dict merge {guard 1 viagate 0} $cmfb_nswitch]
set pswitch [dict merge {guard 1 viagate 0} $cmfb_pswitch]
foreach column $cmfb_columns {
    set index [lindex $column 0]
    foreach name [list $index [dict get $cmfb_mirror $index]] {
        set nbound [device sg13_lv_nmos XM${name}n $nswitch]
        set pbound [device sg13_lv_pmos XM${name}p $pswitch]
    }
}
set rbound [device sg13_lv_nmos XMref [dict merge {guard 1 viagate 0 viasrc 0} $cmfb_reference]]

# Set out the rows: each NMOS under its PMOS, guard rings abutted within a half, the reference
# in the middle of the NMOS row
set pitch [expr {max([width $nbound], [width $pbound])}]
set ref_gap 1.0
set inner [expr {[width $rbound] / 2.0 + $ref_gap}]
set count [llength $cmfb_columns]
set row_left [expr {-$inner - $count * $pitch}]
set row_right [expr {-$row_left}]
set nrow_top [expr {max([height $nbound], [height $rbound])}]
set channel_bottom [expr {$nrow_top + $track_pitch}]
set channel_top [expr {$channel_bottom + ([llength $cmfb_channel] - 1) * $track_pitch}]
set prow_bottom [expr {$channel_top + 1.5}]
set prow_top [expr {$prow_bottom + [height $pbound]}]

set columns {}
for {set k 0} {$k < $count} {incr k} {
    lassign [lindex $cmfb_columns $k] index ngate pgate drain source
    set offset [expr {$inner + ($count - 1 - $k) * $pitch}]
    lappend columns [list $index [expr {-$offset - $pitch}] $ngate $pgate $drain $source]
    lappend columns [list [dict get $cmfb_mirror $index] $offset $ngate $pgate \
        [other_side $source] [other_side $drain]]
}

# Place the devices
place XMref [expr {-[width $rbound] / 2.0}] 0
foreach column $columns {
    lassign $column index x
    place XM${index}n [expr {$x + ($pitch - [width $nbound]) / 2.0}] 0
    place XM${index}p [expr {$x + ($pitch - [width $pbound]) / 2.0}] $prow_bottom
}

# Set the track heights
set y $channel_bottom
foreach net $cmfb_channel {
    set track_y($net) $y
    set track_y([other_side $net]) $y
    set y [expr {$y + $track_pitch}]
}
set y [expr {-$track_pitch}]
foreach net $cmfb_ngates {
    set track_y($net) $y
    set y [expr {$y - $track_pitch}]
}
set y [expr {$prow_top + $track_pitch}]
foreach net $cmfb_pgates {
    set track_y($net) $y
    set y [expr {$y + $track_pitch}]
}
set gates_top [expr {$y - $track_pitch + $track_width / 2.0}]

# Wire each switch pair: drain and source lines on Metal2 from the NMOS to the PMOS, each gate
# to its track. The G label marks the upper poly contact, so the NMOS gate takes the mirror
# point, the lower one.
foreach column $columns {
    lassign $column index x ngate pgate drain source
    foreach label {D S} net [list $drain $source] {
        lassign [terminal XM${index}n $label] xn yn
        lassign [terminal XM${index}p $label] xp yp
        vline metal2 $xn $yn $yp $m2_width
        via via2 $xn $track_y($net)
        lappend joins($net) $xn
    }

    lassign [terminal XM${index}n G] xg yg
    gate_pad $xg $yg
    set yg [expr {[height $nbound] - $yg}]
    gate_pad $xg $yg
    via via1 $xg $yg
    vline metal2 $xg [expr {$yg + 0.15}] [expr {$track_y($ngate) - $track_width / 2.0}] $m2_width
    via via2 $xg $track_y($ngate)
    lappend joins($ngate) $xg

    lassign [terminal XM${index}p G] xg yg
    gate_pad $xg $yg
    gate_pad $xg [expr {2 * $prow_bottom + [height $pbound] - $yg}]
    via via1 $xg $yg
    vline metal2 $xg [expr {$yg - 0.15}] [expr {$track_y($pgate) + $track_width / 2.0}] $m2_width
    via via2 $xg $track_y($pgate)
    lappend joins($pgate) $xg
}

# Wire the reference as a diode: drain and gate rise on Metal3 into the ib_cmfb track, and the
# source is strapped on Metal1 to the guard ring. Magic cannot stack a Via2 on its own Via1, so
# the gate's Via2 sits above it.
lassign [terminal XMref D] x y
via via2 $x $y
vline metal3 $x [expr {$y - 0.15}] $track_y(ib_cmfb) $m2_width
lappend joins(ib_cmfb) $x

lassign [terminal XMref G] x y
gate_pad $x $y
gate_pad $x [expr {[height $rbound] - $y}]
via via1 $x $y
vline metal2 $x [expr {$y - 0.15}] [expr {$y + 0.6}] $m2_width
via via2 $x [expr {$y + 0.45}]
vline metal3 $x [expr {$y + 0.3}] $track_y(ib_cmfb) $m2_width
lappend joins(ib_cmfb) $x

lassign [terminal XMref S] x y
rect metal1 [expr {$x - 0.15}] [expr {$y - 0.3}] [expr {[width $rbound] / 2.0}] [expr {$y + 0.3}]

# Join the guard rings with supply rails. A ring's Metal1 is centred on the device boundary.
rect metal1 $row_left -0.5 $row_right 0.08
rect metal1 $row_left [expr {$prow_top - 0.08}] $row_right [expr {$prow_top + 0.5}]

# Place the capacitors above the PMOS gate tracks, mirrored about the middle, and bring each
# bottom plate down at its inner edge and each top plate at its outer edge
set cap_gap 2.0
set caps_bottom [expr {$gates_top + 2.5}]
set x [expr {$cap_gap / 2.0}]
foreach cap $cmfb_caps {
    lassign $cap name side top bottom
    foreach sign {-1 1} suffix {p n} {
        if {$sign > 0} {
            set top [other_side $top]
            set bottom [other_side $bottom]
        }
        set bound [capacitor X$name$suffix $side 1 1]
        set plate [width $bound]
        set left [expr {$sign > 0 ? $x : -$x - $plate}]
        place X$name$suffix $left $caps_bottom
        set inner_edge [expr {$sign > 0 ? $left : $left + $plate}]
        set outer_edge [expr {$sign > 0 ? $left + $plate : $left}]
        set xb [expr {$inner_edge + $sign * 0.5}]
        set xt [expr {$outer_edge - $sign * 2.0}]
        bottom_tap $xb $caps_bottom $track_y($bottom)
        top_tap $xt $caps_bottom $track_y($top)
        lappend joins($bottom) $xb
        lappend joins($top) $xt
    }
    set x [expr {$x + $plate + $cap_gap}]
}

# Draw the tracks
foreach net [array names joins] {
    track $joins($net) $track_y($net)
}

# Label the ports
foreach net {ib_cmfb vcm vcmfb outp p1 p2 p1b p2b} {
    pin $net metal3 [expr {[tcl::mathfunc::min {*}$joins($net)] - 0.1}] $track_y($net)
}
pin outn metal3 [expr {[tcl::mathfunc::max {*}$joins(outn)] + 0.1}] $track_y(outn)
pin vss metal1 [expr {$row_left + 0.2}] -0.25
pin vdd metal1 [expr {$row_left + 0.2}] [expr {$prow_top + 0.25}]

select top cell
puts "cmfb: [llength $columns] switch pairs at a pitch of $pitch um, [expr {2 * [llength $cmfb_caps]}] capacitors"
gds write $outdir/cmfb.gds

# ---------------------------------------------------------------------------
# Core (the CMFB alone until the OTA is drawn)
# ---------------------------------------------------------------------------

cellname create core
load core
box 0um 0um 0um 0um
getcell cmfb
select top cell
puts "core: cmfb placed"
gds write $outdir/core.gds
quit -noprompt
