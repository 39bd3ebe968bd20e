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
    global pin_point
    rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    label $name c $layer
    select area label
    port make
    select clear
    set pin_point([cellname list self],$name) [list $x $y]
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

# Move a device so that the lower left of its boundary is at x, y. It moves in one step, since a
# step that crosses an identical cell is refused.
proc place {name x y} {
    global park
    select cell $name
    box [um $park($name)] 0um [um $park($name)] 0um
    move to [um $x] [um $y]
    select clear
}

# Find a terminal label inside an instance
proc terminal {name label} {
    box -9999um -9999um -9999um -9999um
    findlabel $name/$label
    set point [lrange [box values] 0 1]
    if {[lindex $point 0] < -9000} {error "$name has no terminal $label"}
    return $point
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
set cmfb_reference {w 1.35 l 1.0}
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
# OTA
# ---------------------------------------------------------------------------

# OTA sizes: kind, total w, l, fingers, fingers per drawn unit, drain, gate, source, bulk
set ota_devices {
    Mbp1 {pmos 5 0.5 1 1 ib_ota1 ib_ota1 vdd vdd}
    Mt1  {pmos 90 0.5 18 1 vs1 ib_ota1 vdd vdd}
    Mbp2 {pmos 5 0.5 1 1 ib_ota2 ib_ota2 vdd vdd}
    Mbp3 {pmos 10 0.5 2 1 vbn ib_ota2 vdd vdd}
    Mbn1 {nmos 1 1 1 1 vbn vbn vss vss}
    Mbp4 {pmos 10 0.5 2 1 vbt ib_ota2 vdd vdd}
    Mbn2 {nmos 20 0.5 4 4 vbt vbt vss vss}
    Mt2  {nmos 300 0.5 60 4 vs2 vbt vss vss}
    M1a  {pmos 120 0.3 20 2 n1a inp vs1 vdd}
    M1b  {pmos 120 0.3 20 2 n1b inn vs1 vdd}
    M1la {nmos 3 1 1 1 n1a vbn vss vss}
    M1lb {nmos 3 1 1 1 n1b vbn vss vss}
    M1sa {nmos 32 0.5 8 4 vs1 n1a vsx vss}
    M1sb {nmos 32 0.5 8 4 vs1 n1b vsx vss}
    Msx  {nmos 320 2 64 8 vsx vsx vss vss}
    M2a  {nmos 144 0.5 24 4 n2a n1a vs2 vss}
    M2b  {nmos 144 0.5 24 4 n2b n1b vs2 vss}
    M2da {pmos 53 0.2 10 2 n2a n2a vdd vdd}
    M2xa {pmos 53 0.2 10 2 n2a n2b vdd vdd}
    M2db {pmos 53 0.2 10 2 n2b n2b vdd vdd}
    M2xb {pmos 53 0.2 10 2 n2b n2a vdd vdd}
    M3a  {pmos 106 0.2 20 2 outn n2a vdd vdd}
    M3b  {pmos 106 0.2 20 2 outp n2b vdd vdd}
    M3ra {pmos 5.3 0.2 1 1 ib_cmfb n2a vdd vdd}
    M3rb {pmos 5.3 0.2 1 1 ib_cmfb n2b vdd vdd}
    M3sa {nmos 10.7 1 4 2 outn vcmfb vss vss}
    M3sb {nmos 10.7 1 4 2 outp vcmfb vss vss}
    Mpa  {nmos 1 0.43 1 1 outn gpa vss vss}
    Mpb  {nmos 1 0.43 1 1 outp gpb vss vss}
    Mrpna {nmos 0.5 0.3 1 1 gpa rst ib_cmfb vss}
    Mrpnb {nmos 0.5 0.3 1 1 gpb rst ib_cmfb vss}
    Mrppa {pmos 0.5 0.3 1 1 gpa rst_b ib_cmfb vdd}
    Mrppb {pmos 0.5 0.3 1 1 gpb rst_b ib_cmfb vdd}
    Mlpa {nmos 0.5 2 1 1 gpa ib_cmfb ib_cmfb vss}
    Mlpb {nmos 0.5 2 1 1 gpb ib_cmfb ib_cmfb vss}
    M4a  {pmos 53 0.2 10 2 nda n2a vdd vdd}
    M4b  {pmos 53 0.2 10 2 ndb n2b vdd vdd}
    M4da {nmos 4 0.5 1 1 nda nda vss vss}
    M4xa {nmos 4 0.5 1 1 nda ndb vss vss}
    M4db {nmos 4 0.5 1 1 ndb ndb vss vss}
    M4xb {nmos 4 0.5 1 1 ndb nda vss vss}
    Mr1n {nmos 10 0.5 4 2 n1a rst n1b vss}
    Mr1p {pmos 60 0.3 24 4 n1a rst_b n1b vdd}
    Mr2n {nmos 4 0.5 2 2 n2a rst n2b vss}
    Mr2p {pmos 24 0.3 12 6 n2a rst_b n2b vdd}
    Mr4n {nmos 4 0.5 1 1 nda rst ndb vss}
    Mr4p {pmos 8 0.3 2 2 nda rst_b ndb vdd}
}

# Input pair dummy unit, tied to vdd with the pair's well
set ota_dummy {pmos 12 0.3 2 2 vdd vdd vdd vdd}

# Resistors: w, l, upper and lower terminal
set ota_resistors {
    Rza {1 1.54 n1az n1a}
    Rzb {1 1.54 n1bz n1b}
}

# Capacitors: unit side, units along a side, top plate, bottom plate. Cm1 and Co are 2 by 2
# arrays within 0.1% of the schematic's single plate.
set ota_capacitors {
    Coa  {24.07 2 outp vss}
    Cm1a {22.32 2 outp n1az}
    Cm2a {25.8 1 nda n2a}
    Cob  {24.07 2 outn vss}
    Cm1b {22.32 2 outn n1bz}
    Cm2b {25.8 1 ndb n2b}
    Cpa  {16 1 n2a gpa}
    Cpb  {16 1 n2b gpb}
}

# Rows from the bottom up: kind, rail and groups of abutting units. The second-stage pair and
# loads stay fully interleaved, because less interleaving would cost offset for little gain in
# the n2a to n2b coupling. Mr2p stands between the halves of the load row, whose channel below
# holds n2a and n2b on its top tracks, so that the alternating lines of its stripes stay short.
set ota_rows {
    {nmos vss {{Msx*4}}}
    {nmos vss {{Msx*4}}}
    {nmos vss {{Mpa} {M3sa M3sa} {Mt2*8 Mbn2 Mt2*7} {M3sb M3sb} {Mpb}}}
    {nmos vss {{M1sa M1sb} {M2a M2b M2b M2a M2a M2b M2b M2a M2a M2b M2b M2a} {M1sb M1sa}}}
    {nmos vss {{Mlpa Mrpna} {M4da M4xa} {Mr2n} {Mr1n} {M1la} {Mbn1} {M1lb} {Mr1n} {Mr4n} {M4xb M4db} {Mrpnb Mlpb}}}
    {res vss {{Rza} {Rzb}}}
    {pmos vdd {{Mdummy M1a M1b M1b M1a M1a M1b M1b M1a M1a M1b Mdummy}}}
    {pmos vdd {{Mdummy M1b M1a M1a M1b M1b M1a M1a M1b M1b M1a Mdummy}}}
    {pmos vdd {{Mt1*9 Mbp1 Mt1*9}}}
    {pmos vdd {{Mrppa} {Mr1p*3} {Mbp3 Mbp4 Mbp2 Mbp4 Mbp3} {Mr4p} {Mr1p*3} {Mrppb}}}
    {pmos vdd {{M2da M2xa M2da M2xa M2da M2xa M2da M2xa M2da M2xa} {Mr2p Mr2p}
               {M2xb M2db M2xb M2db M2xb M2db M2xb M2db M2xb M2db}}}
    {pmos vdd {{M3ra} {M3a*10 M4a*5 M4b*5 M3b*10} {M3rb}}}
}

# Ports at the east edge, and the inputs at the top edge
set ota_ports {outp outn vcmfb rst rst_b ib_ota1 ib_ota2 ib_cmfb}
set ota_inputs {inp inn}
set ota_outputs {outp outn}

# ---------------------------------------------------------------------------
# Routing bookkeeping
# ---------------------------------------------------------------------------

# Refuse a routing shape too near another net's, or leaving a notch with its own
set claims {}
proc conflict {layer x1 y1 x2 y2 net} {
    global claims
    set space [expr {$layer eq "metal1" ? 0.18 : 0.22}]
    foreach item $claims {
        lassign $item l a1 b1 a2 b2 n
        if {$l ne $layer} continue
        set dx [expr {max($a1 - $x2, $x1 - $a2)}]
        set dy [expr {max($b1 - $y2, $y1 - $b2)}]
        if {$dx >= $space || $dy >= $space} continue
        if {$n eq $net && $dx <= 0 && $dy <= 0} continue
        return $item
    }
    return ""
}

proc claim {layer x1 y1 x2 y2 net} {
    global claims
    set item [conflict $layer $x1 $y1 $x2 $y2 $net]
    if {$item ne ""} {
        error "ota: $layer of $net at ($x1 $y1 $x2 $y2) runs into [lindex $item 5] at ([lrange $item 1 4])"
    }
    lappend claims [list $layer $x1 $y1 $x2 $y2 $net]
}

proc claim_vline {layer x y1 y2 width net} {
    set half [expr {$width / 2.0}]
    claim $layer [expr {$x - $half}] [expr {min($y1, $y2)}] [expr {$x + $half}] [expr {max($y1, $y2)}] $net
    vline $layer $x $y1 $y2 $width
}

proc claim_hline {layer x1 x2 y width net} {
    set half [expr {$width / 2.0}]
    claim $layer [expr {min($x1, $x2)}] [expr {$y - $half}] [expr {max($x1, $x2)}] [expr {$y + $half}] $net
    hline $layer $x1 $x2 $y $width
}

# Step down between metals. Each via is offset from the last, since Magic does not stack a via
# on the one below it.
proc stack {x y upper lower} {
    set step 0.5
    set position $x
    for {set level [expr {$upper - 1}]} {$level >= $lower} {incr level -1} {
        via via$level $position $y
        if {$level > $lower} {
            hline metal$level [expr {$position - 0.15}] [expr {$position + $step + 0.15}] $y 0.3
        }
        set position [expr {$position + $step}]
    }
}

proc expand {names} {
    set units {}
    foreach name $names {
        if {[regexp {^(\w+)\*(\d+)$} $name -> base count]} {
            for {set k 0} {$k < $count} {incr k} {lappend units $base}
        } else {
            lappend units $name
        }
    }
    return $units
}

# Differential inner nodes and the empty track slots kept between their halves. One slot cuts
# the coupling of a twin pair of tracks to under a third, and a second slot gains little more.
set twin_slots 1
foreach {a b} {n1a n1b n2a n2b} {
    set inner_twin($a) $b
    set inner_twin($b) $a
}

# A reset joins the two halves of an inner node
proc is_reset {unit} {
    global unit_nets inner_twin
    lassign $unit_nets($unit) drain gate source
    return [expr {[info exists inner_twin($drain)] && $inner_twin($drain) eq $source}]
}

cellname create ota
load ota

# ---------------------------------------------------------------------------
# Devices
# ---------------------------------------------------------------------------

# Generate the units. Both poly contacts stay, as in the CMFB, and the source and drain vias
# cover half of each finger so that a gate via fits above them (M2.b).
dict set ota_devices Mdummy $ota_dummy
set unit_serial 0
set row_index 0
foreach row $ota_rows {
    lassign $row kind rail groups
    set row_groups($row_index) {}
    foreach group $groups {
        set members {}
        foreach name [expand $group] {
            set unit U[incr unit_serial]
            if {$kind eq "res"} {
                lassign [dict get $ota_resistors $name] w l upper lower
                set bound [device rppd $unit [list w $w l $l bar 0]]
                set unit_nets($unit) [list $upper $lower]
            } else {
                lassign [dict get $ota_devices $name] type w l fingers per drain gate source bulk
                if {$type ne $kind} {error "ota: $name is no $kind"}
                if {$bulk ne $rail} {error "ota: $name has its bulk on $bulk, the row on $rail"}
                set finger_w [expr {double($w) / $fingers}]

                # The input pair's drains take no Via1 strap. Each leaves from one Via1 at the
                # lower end of its stripe, which keeps Metal2 away from the input gates. The
                # resets between the halves of an inner node do the same on both sides, because
                # a strap on every other stripe couples the two halves.
                set drain_vias [expr {$gate in $ota_inputs ? 0 : 50}]
                set source_vias 50
                if {[info exists inner_twin($drain)] && $inner_twin($drain) eq $source} {
                    set drain_vias 0
                    set source_vias 0
                }
                set bound [device sg13_lv_$kind $unit [list w $finger_w l $l nf $per guard 1 \
                    conn_gates 1 viagate 0 viasrc $source_vias viadrn $drain_vias]]
                set unit_finger($unit) $finger_w
                set unit_nets($unit) [list $drain $gate $source]
                incr drawn_fingers($name) $per
            }
            set unit_kind($unit) $kind
            set unit_size($unit) [list [width $bound] [height $bound]]
            lappend members $unit
        }
        lappend row_groups($row_index) $members
    }
    set row_kind($row_index) $kind
    set row_rail($row_index) $rail
    incr row_index
}
set row_count $row_index

# Check the finger counts
dict for {name record} $ota_devices {
    if {$name eq "Mdummy"} continue
    set fingers [lindex $record 3]
    if {![info exists drawn_fingers($name)] || $drawn_fingers($name) != $fingers} {
        error "ota: $name has $fingers fingers in the schematic and [expr {[info exists drawn_fingers($name)] ? $drawn_fingers($name) : 0}] drawn"
    }
}

# ---------------------------------------------------------------------------
# Channels and tracks
# ---------------------------------------------------------------------------

# Sort terminals into channels. Channel r lies below row r, drains and sources go down to it and
# gates up to the next one.
proc channel_add {channel side net} {
    global channel_nets
    if {![info exists channel_nets($channel,$side)]} {set channel_nets($channel,$side) {}}
    if {$net ni $channel_nets($channel,$side)} {lappend channel_nets($channel,$side) $net}
}

for {set r 0} {$r < $row_count} {incr r} {
    foreach group $row_groups($r) {
        foreach unit $group {
            if {$row_kind($r) eq "res"} {
                lassign $unit_nets($unit) upper lower
                channel_add [expr {$r + 1}] lower $upper
                if {$lower ne $row_rail($r)} {channel_add $r upper $lower}
            } else {
                lassign $unit_nets($unit) drain gate source
                channel_add $r upper $drain
                if {$source ne $row_rail($r)} {channel_add $r upper $source}
                channel_add [expr {$r + 1}] lower $gate
            }
        }
    }
    if {$row_rail($r) ni {vdd vss}} {channel_add $r upper $row_rail($r)}
}
foreach net $ota_ports {channel_add 0 extra $net}

# Order the tracks so that no Metal2 line from below crosses one from above
for {set c 0} {$c <= $row_count} {incr c} {
    foreach side {lower upper extra} {
        if {![info exists channel_nets($c,$side)]} {set channel_nets($c,$side) {}}
    }
    set lower $channel_nets($c,lower)
    set upper $channel_nets($c,upper)
    set order {}
    foreach net $channel_nets($c,extra) {
        if {$net ni $lower && $net ni $upper} {lappend order $net}
    }
    # Put n1a and n1b lowest among the gates from below and highest among the terminals from
    # above, which keeps the Metal2 lines of the reset Mr1p and Mr1n short, because their drain
    # and source lines alternate n1a and n1b and run side by side down to the tracks
    set inner {n1a n1b}
    foreach net $lower {if {$net ni $upper && $net in $inner} {lappend order $net}}
    foreach net $lower {if {$net ni $upper && $net ni $inner} {lappend order $net}}
    foreach net $lower {if {$net in $upper} {lappend order $net}}
    foreach net $upper {if {$net ni $lower && $net ni $inner} {lappend order $net}}
    foreach net $upper {if {$net ni $lower && $net in $inner} {lappend order $net}}

    # Put a vss shield track above each input, which lie lowest in their channels, and leave
    # empty slots between the tracks of the two halves of a differential inner node
    set shielded {}
    set previous ""
    foreach net $order {
        if {[info exists inner_twin($net)] && $inner_twin($net) eq $previous} {
            for {set k 0} {$k < $twin_slots} {incr k} {lappend shielded space}
        }
        lappend shielded $net
        if {$net in $ota_inputs} {lappend shielded vss}
        set previous $net
    }
    set channel_order($c) $shielded
}

# ---------------------------------------------------------------------------
# Placement
# ---------------------------------------------------------------------------

# Stack rows and channels. No channel is under 3 um, which keeps every well apart.
set margin 0.9
set rail_depth 0.8
set channel_min 3.0

set count [llength $channel_order(0)]
set y [expr {-$rail_depth - $margin}]
for {set k [expr {$count - 1}]} {$k >= 0} {incr k -1} {
    set track_at(0,[lindex $channel_order(0) $k]) $y
    set y [expr {$y - $track_pitch}]
}
set ota_bottom [expr {$y + $track_pitch - $margin}]

set row_y(0) 0.0
for {set r 0} {$r < $row_count} {incr r} {
    set top 0.0
    foreach group $row_groups($r) {
        foreach unit $group {set top [expr {max($top, [lindex $unit_size($unit) 1])}]}
    }
    set row_top($r) [expr {$row_y($r) + $top}]
    set c [expr {$r + 1}]
    set y [expr {$row_top($r) + $margin}]
    foreach net $channel_order($c) {
        if {$net eq "vss"} {
            lappend shield_at($c) $y
        } elseif {$net ne "space"} {
            set track_at($c,$net) $y
        }
        set y [expr {$y + $track_pitch}]
    }
    set next [expr {$y - $track_pitch + $margin + $rail_depth}]
    set row_y($c) [expr {max($next, $row_top($r) + $channel_min)}]
}
set ota_top [expr {$row_y($row_count) - $rail_depth}]

# Place the units
set group_gap 1.0
set block_left 0.0
set block_right 0.0
for {set r 0} {$r < $row_count} {incr r} {
    set total [expr {$group_gap * ([llength $row_groups($r)] - 1)}]
    foreach group $row_groups($r) {
        foreach unit $group {set total [expr {$total + [lindex $unit_size($unit) 0]}]}
    }
    set x [expr {-$total / 2.0}]
    set row_west($r) $x
    foreach group $row_groups($r) {
        foreach unit $group {
            place $unit $x $row_y($r)
            set unit_x($unit) $x
            set unit_row($unit) $r
            set x [expr {$x + [lindex $unit_size($unit) 0]}]
        }
        set x [expr {$x + $group_gap}]
    }
    set row_east($r) [expr {$x - $group_gap}]
    set block_left [expr {min($block_left, $row_west($r))}]
    set block_right [expr {max($block_right, $row_east($r))}]
}

# ---------------------------------------------------------------------------
# Device wiring
# ---------------------------------------------------------------------------

# Metal2 line to a track
proc track_line {x y_from channel net} {
    global track_at
    set y $track_at($channel,$net)
    set end [expr {$y < $y_from ? $y - 0.15 : $y + 0.15}]
    return [list [expr {$x - 0.1}] [expr {min($y_from, $end)}] [expr {$x + 0.1}] [expr {max($y_from, $end)}]]
}

proc to_track {x y_from channel net} {
    global track_at track_points
    set line [track_line $x $y_from $channel $net]
    claim metal2 {*}$line $net
    rect metal2 {*}$line
    via via2 $x $track_at($channel,$net)
    lappend track_points($channel,$net) $x
}

# Metal2 line onto the row's rail
proc to_rail {x y_from r} {
    global row_y
    set y [expr {$row_y($r) - 0.55}]
    vline metal2 $x $y_from [expr {$y - 0.15}] 0.2
    via via1 $x $y
}

# Stripes of a unit, drains on even ones
proc stripes {unit} {
    global unit_size unit_x
    if {[catch {terminal $unit D0} first]} {
        set first [terminal $unit D]
        set second [terminal $unit S]
    } else {
        set second [terminal $unit S1]
    }
    set x_first [lindex $first 0]
    set pitch [expr {[lindex $second 0] - $x_first}]
    if {$pitch <= 0.3} {error "ota: $unit has no finger pitch"}
    set w [lindex $unit_size($unit) 0]
    set fingers [expr {round(($w - 2 * ($x_first - $unit_x($unit))) / $pitch)}]
    set xs {}
    for {set i 0} {$i <= $fingers} {incr i} {lappend xs [expr {$x_first + $i * $pitch}]}
    return $xs
}

# Wire all stripes first, then the gates, which may take any gap between two stripes
foreach pass {stripes gates} {
    for {set r 0} {$r < $row_count} {incr r} {
        set rail $row_rail($r)
        set above [expr {$r + 1}]
        foreach group $row_groups($r) {
            foreach unit $group {
                lassign $unit_size($unit) w h
                set y0 $row_y($r)
                if {$row_kind($r) eq "res"} {
                    lassign $unit_nets($unit) upper lower
                    if {$pass eq "stripes"} {
                        lassign [terminal $unit R2] xb yb
                        if {$lower eq $rail} {
                            to_rail $xb [expr {$yb + 0.15}] $r
                        } else {
                            to_track $xb [expr {$yb + 0.15}] $r $lower
                        }
                    } else {
                        lassign [terminal $unit R1] xt yt
                        to_track $xt [expr {$yt - 0.15}] $above $upper
                    }
                    continue
                }

                lassign $unit_nets($unit) drain gate source
                set xs [stripes $unit]
                if {$pass eq "stripes"} {
                    set middle [expr {$y0 + $h / 2.0}]
                    set i 0
                    foreach x $xs {
                        set net [expr {$i % 2 == 0 ? $drain : $source}]
                        if {$net eq $rail} {
                            to_rail $x $middle $r
                        } elseif {($net eq $drain && $gate in $ota_inputs) || [is_reset $unit]} {
                            set y_via [expr {$y0 + ($h - $unit_finger($unit)) / 2.0 + 0.25}]
                            via via1 $x $y_via
                            to_track $x [expr {$y_via + 0.15}] $r $net
                        } else {
                            to_track $x $middle $r $net
                        }
                        incr i
                    }
                    continue
                }

                # Pad both poly contacts, via on the upper one. Gaps are tried from the west
                # in the a half and from the east in the b half, so that the halves mirror.
                set yg [expr {$y0 + $h - 0.37}]
                set gaps {}
                for {set i 0} {$i < [llength $xs] - 1} {incr i} {
                    lappend gaps [expr {([lindex $xs $i] + [lindex $xs [expr {$i + 1}]]) / 2.0}]
                }
                if {$unit_x($unit) + $w / 2.0 > 0.001} {set gaps [lreverse $gaps]}

                # A gate on the row's rail (a dummy) is strapped on Metal1 from its lower contact
                # to the guard ring, whose Metal1 is centred on the unit's lower edge
                if {$gate eq $rail} {
                    set xg [lindex $gaps 0]
                    gate_pad $xg [expr {$y0 + 0.37}]
                    rect metal1 [expr {$xg - 0.1}] $y0 [expr {$xg + 0.1}] [expr {$y0 + 0.37}]
                    continue
                }
                set chosen ""
                foreach xg $gaps {
                    if {$chosen ne ""} break
                    if {[conflict metal2 {*}[track_line $xg [expr {$yg - 0.15}] $above $gate] $gate] eq ""} {
                        set chosen $xg
                    }
                }
                if {$chosen eq ""} {error "ota: no free gap for the gate of $unit ($drain $gate $source)"}
                gate_pad $chosen $yg
                gate_pad $chosen [expr {$y0 + 0.37}]
                via via1 $chosen $yg
                to_track $chosen [expr {$yg - 0.15}] $above $gate
            }
        }
    }
}

# ---------------------------------------------------------------------------
# Rails and bars
# ---------------------------------------------------------------------------

# Join the guard rings of each row with a Metal1 rail 0.22 um below them, bridged to the rings at
# the ends of each group. A rail along the rings would make them wide metal, too near the lower
# gate straps (M1.e). Wells are bridged across the gaps between groups (NW.b).
set bar_width 2.0
set bar_gap 2.0
set vss_bar [expr {$block_left - $bar_gap - $bar_width / 2.0}]
set vdd_bar [expr {$block_right + $bar_gap + $bar_width / 2.0}]
for {set r 0} {$r < $row_count} {incr r} {
    set y0 $row_y($r)
    set left [expr {$row_west($r) - 0.5}]
    set right [expr {$row_east($r) + 0.5}]
    switch $row_rail($r) {
        vss {set left $vss_bar}
        vdd {set right $vdd_bar}
        default {
            set xt [expr {$row_west($r) - 0.6}]
            via via1 $xt [expr {$y0 - 0.55}]
            to_track $xt [expr {$y0 - 0.4}] $r $row_rail($r)
            set left [expr {$xt - 0.3}]
        }
    }
    rect metal1 $left [expr {$y0 - $rail_depth}] $right [expr {$y0 - 0.3}]
    set previous ""
    foreach group $row_groups($r) {
        set west $unit_x([lindex $group 0])
        set last [lindex $group end]
        set east [expr {$unit_x($last) + [lindex $unit_size($last) 0]}]
        foreach x [list $west $east] {
            rect metal1 [expr {$x - 0.08}] [expr {$y0 - 0.3}] [expr {$x + 0.08}] $y0
        }
        set low 1e9
        foreach unit $group {set low [expr {min($low, [lindex $unit_size($unit) 1])}]}
        if {$row_kind($r) eq "pmos" && $previous ne ""} {
            lassign $previous previous_east previous_low
            rect nwell [expr {$previous_east - 0.5}] [expr {$y0 - 0.46}] [expr {$west + 0.5}] \
                [expr {$y0 + min($low, $previous_low) + 0.46}]
        }
        set previous [list $east $low]
    }
}

# Draw the supply bars
set strap_y [expr {$ota_bottom - 1.0}]
rect metal1 [expr {$vss_bar - $bar_width / 2.0}] [expr {$strap_y - 0.5}] \
    [expr {$vss_bar + $bar_width / 2.0}] [expr {$row_y([expr {$row_count - 1}]) + 0.08}]
rect metal1 [expr {$vdd_bar - $bar_width / 2.0}] [expr {$track_at(0,[lindex $channel_order(0) end]) + 0.5}] \
    [expr {$vdd_bar + $bar_width / 2.0}] $row_top([expr {$row_count - 1}])

# ---------------------------------------------------------------------------
# Capacitors
# ---------------------------------------------------------------------------

# Stand each half's capacitors in a column outside its supply bar, mirrored. The 1 um gap keeps
# two channel centres within Cm2a and Cm2b, which tap in two channels.
# Channel centres that lie 2 um inside a unit of a capacitor stack
proc channel_centres {y_start units plate} {
    global row_count row_top row_y rail_depth unit_gap
    set found {}
    for {set c 1} {$c <= $row_count} {incr c} {
        set y [expr {($row_top([expr {$c - 1}]) + $row_y($c) - $rail_depth) / 2.0}]
        for {set j 0} {$j < $units} {incr j} {
            set low [expr {$y_start + $j * ($plate + $unit_gap)}]
            if {$y > $low + 2.0 && $y < $low + $plate - 2.0} {lappend found [list $c $y]}
        }
    }
    return $found
}

proc channel_spans {y_start units plate} {
    return [llength [channel_centres $y_start $units $plate]]
}

set cap_reach 3.0
set cap_gap 1.0
set unit_gap 0.6
set y_cap(a) $row_y(0)
set y_cap(b) $row_y(0)
set cap_taps {}
set cap_east 0.0
foreach {name record} $ota_capacitors {
    lassign $record side units top bottom
    set half [expr {[string index $name end] eq "a" ? "a" : "b"}]
    set plate [expr {$side + 1.2}]
    set span [expr {$units * $plate + ($units - 1) * $unit_gap}]
    if {$half eq "a"} {
        set x_inner [expr {$vss_bar - $bar_width / 2.0 - $cap_reach}]
        set x_outer [expr {$x_inner - $span}]
        set x_start $x_outer
    } else {
        set x_inner [expr {$vdd_bar + $bar_width / 2.0 + $cap_reach}]
        set x_outer [expr {$x_inner + $span}]
        set x_start $x_inner
    }
    # Raise the stack until the plate spans two channels for its taps
    set y_start $y_cap($half)
    set lift 0.0
    while {[channel_spans $y_start $units $plate] < 2} {
        set y_start [expr {$y_start + 0.2}]
        set lift [expr {$lift + 0.2}]
        if {$lift > 15.0} {error "ota: $name spans fewer than two channels"}
    }
    for {set i 0} {$i < $units} {incr i} {
        for {set j 0} {$j < $units} {incr j} {
            set unit X${name}_$i$j
            capacitor $unit $side 1 1
            place $unit [expr {$x_start + $i * ($plate + $unit_gap)}] [expr {$y_start + $j * ($plate + $unit_gap)}]
        }
    }

    # Join the units across each gap
    for {set k 1} {$k < $units} {incr k} {
        set gap_low [expr {$k * ($plate + $unit_gap) - $unit_gap}]
        for {set m 0} {$m < $units} {incr m} {
            set centre [expr {$m * ($plate + $unit_gap) + $plate / 2.0}]
            rect metal5 [expr {$x_start + $gap_low - 0.1}] [expr {$y_start + $centre - 1.0}] \
                [expr {$x_start + $gap_low + $unit_gap + 0.1}] [expr {$y_start + $centre + 1.0}]
            rect metal5 [expr {$x_start + $centre - 1.0}] [expr {$y_start + $gap_low - 0.1}] \
                [expr {$x_start + $centre + 1.0}] [expr {$y_start + $gap_low + $unit_gap + 0.1}]
            rect metal6 [expr {$x_start + $gap_low - 1.0}] [expr {$y_start + $centre - 1.0}] \
                [expr {$x_start + $gap_low + $unit_gap + 1.0}] [expr {$y_start + $centre + 1.0}]
            rect metal6 [expr {$x_start + $centre - 1.0}] [expr {$y_start + $gap_low - 1.0}] \
                [expr {$x_start + $centre + 1.0}] [expr {$y_start + $gap_low + $unit_gap + 1.0}]
        }
    }
    claim metal5 [expr {min($x_inner, $x_outer)}] $y_start [expr {max($x_inner, $x_outer)}] \
        [expr {$y_start + $span}] $bottom

    # Tap in the two channels nearest the centre, so that no Metal5 line runs over a row. Both
    # halves tap at the same heights.
    set centre [expr {$y_start + $span / 2.0}]
    set candidates {}
    foreach item [channel_centres $y_start $units $plate] {
        lassign $item c y
        set inputs 0
        foreach net $ota_inputs {
            if {[info exists track_at($c,$net)]} {set inputs 1}
        }
        lappend candidates [list [expr {abs($y - $centre)}] $y $inputs]
    }
    if {[llength $candidates] < 2} {error "ota: $name spans fewer than two channels"}

    # Take the nearest channels whose height keeps clear of the plate net's own tracks, since
    # the Via4 of a tap must not land on a Via3 of its column. Only an output's line, which
    # stops at its side column, may run in a channel of the inputs.
    set taken {}
    foreach plate_side {bottom top} net [list $bottom $top] {
        set chosen ""
        foreach candidate [lsort -real -index 0 $candidates] {
            lassign $candidate distance y inputs
            if {$y in $taken || $chosen ne ""} continue
            if {$inputs && $net ni $ota_outputs} continue
            set clear 1
            foreach key [array names track_at *,$net] {
                if {$net ni $ota_outputs && abs($track_at($key) - $y) < 0.45} {set clear 0}
            }
            if {$clear || $net eq "vss"} {set chosen $y}
        }
        if {$chosen eq ""} {error "ota: no channel for the $plate_side plate of $name"}
        lappend taken $chosen
        lappend cap_taps [list $name $half $x_inner $chosen $plate_side $net]
    }
    set y_cap($half) [expr {$y_start + $span + $cap_gap}]
    set cap_east [expr {max($cap_east, $x_outer)}]
}

# ---------------------------------------------------------------------------
# Columns
# ---------------------------------------------------------------------------

# Give each net on several channels, or at a capacitor, one Metal4 column. It keeps 0.45 um from
# the net's Via2s, so that no via lands on another.
set nets {}
foreach key [array names track_at] {
    lassign [split $key ,] c net
    if {$net ni $nets} {lappend nets $net}
    lappend net_channels($net) $c
}
foreach tap $cap_taps {
    set net [lindex $tap 5]
    if {$net ne "vss" && $net ni $ota_outputs} {lappend net_taps($net) $tap}
}

# Run inp west and inn east of the centre line up to the top edge, before any other column
# takes the middle. Each stands over the guard rings one input-pair unit out from the centre,
# between vss shields over the source stripes, so that no column runs over a drain of the pair.
foreach unit [array names unit_nets] {
    if {$unit_kind($unit) ne "res" && [lindex $unit_nets($unit) 1] in $ota_inputs} {
        set pair_width [lindex $unit_size($unit) 0]
    }
}
set input_low 1e9
foreach net $ota_inputs {
    foreach c $net_channels($net) {set input_low [expr {min($input_low, $track_at($c,$net))}]}
}
set shield_low [expr {$input_low - $track_pitch}]
foreach net $ota_inputs sign {-1 1} {
    set x [expr {$sign * $pair_width}]
    foreach c $net_channels($net) {
        foreach p $track_points($c,$net) {
            if {abs($p - $x) < 0.45} {error "ota: the column of $net lands on its Via2 in channel $c"}
        }
        via via3 $x $track_at($c,$net)
        lappend track_points($c,$net) $x
    }
    claim_vline metal4 $x [expr {$input_low - 0.15}] $ota_top $track_width $net
    set column_x($net) $x
}
set shield_xs {}
foreach step {-1.5 -0.5 0.5 1.5} {
    set x [expr {$step * $pair_width}]
    claim_vline metal4 $x $shield_low $ota_top $track_width vss
    lappend shield_xs $x
}

# Draw the shield tracks over the length of the input tracks and join them to the shields
foreach key [array names shield_at] {
    set xs $shield_xs
    foreach net $ota_inputs {
        if {[info exists track_points($key,$net)]} {set xs [concat $xs $track_points($key,$net)]}
    }
    set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.3}]
    set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.3}]
    foreach y $shield_at($key) {
        claim_hline metal3 $x1 $x2 $y $track_width vss
        foreach x $shield_xs {via via3 $x $y}
        set shield_top $y
    }
    lappend input_reach [expr {-$x1}] $x2
}

# Keep every other column off the input channels over the length of their tracks, and out of
# the shields' band above them
set reach [tcl::mathfunc::max {*}$input_reach]
set band [expr {1.5 * $pair_width + 0.15}]
lappend claims [list metal4 [expr {-$reach}] $shield_low $reach [expr {$shield_top + 0.15}] inputs]
lappend claims [list metal4 [expr {-$band}] $shield_low $band $ota_top inputs]

# Join the shields to the vss bar with a Metal5 strap across the lowest input channel. It spans
# both halves alike, so that it loads inp and inn equally.
set low_channel [lindex [lsort -integer $net_channels([lindex $ota_inputs 0])] 0]
set shield_y [expr {($row_top([expr {$low_channel - 1}]) + $row_y($low_channel) - $rail_depth) / 2.0}]
set shield_x [expr {$vss_bar - 0.9}]
claim_hline metal5 [expr {$shield_x - 0.15}] [expr {0.15 - $shield_x}] $shield_y 0.5 vss
foreach x $shield_xs {via via4 $x $shield_y}
stack $shield_x $shield_y 5 1

# Give each output a side column beside each capacitor column that holds its plates, joined to
# its track in channel 0, so that the crossed Cm1 and the load capacitors reach the far output
# along the bottom channel and not across the OTA
foreach tap $cap_taps {
    lassign $tap name half x_edge y plate net
    if {$net in $ota_outputs} {lappend side_taps($net,$half) $y}
}
foreach key [lsort [array names side_taps]] {
    lassign [split $key ,] net half
    if {$half eq "a"} {
        set x [expr {$vss_bar - $bar_width / 2.0 - 1.2}]
    } else {
        set x [expr {$vdd_bar + $bar_width / 2.0 + 1.2}]
    }
    set y [tcl::mathfunc::max {*}$side_taps($key)]
    claim_vline metal4 $x [expr {$track_at(0,$net) - 0.15}] [expr {$y + 0.15}] $track_width $net
    via via3 $x $track_at(0,$net)
    lappend track_points(0,$net) $x
    set side_x($key) $x
}

# Twin nets of the two halves, west first, take columns mirrored about the centre line
set twins {n1a n1b n1az n1bz n2a n2b nda ndb outn outp}

# The Via2 positions of a net and the span of its column, as {points y1 y2}
proc column_span {net} {
    global net_channels track_points track_at net_taps
    set points {}
    set ys {}
    foreach c $net_channels($net) {
        if {[info exists track_points($c,$net)]} {
            set points [concat $points $track_points($c,$net)]
        }
        lappend ys $track_at($c,$net)
    }
    if {[info exists net_taps($net)]} {
        foreach tap $net_taps($net) {lappend ys [lindex $tap 3]}
    }
    set y1 [expr {[tcl::mathfunc::min {*}$ys] - 0.15}]
    set y2 [expr {[tcl::mathfunc::max {*}$ys] + 0.15}]
    return [list [lsort -real $points] $y1 $y2]
}

proc column_free {net x span} {
    global claims
    lassign $span points y1 y2
    foreach p $points {if {abs($p - $x) < 0.45} {return 0}}
    foreach item $claims {
        lassign $item l a1 b1 a2 b2 n
        if {$l eq "metal4" && $n ne $net && $x - 0.15 < $a2 + 0.21 && $a1 < $x + 0.36 &&
            $y1 < $b2 + 0.21 && $b1 < $y2 + 0.21} {return 0}
    }
    return 1
}

proc column_draw {net x span} {
    global net_channels track_at track_points column_x track_width
    lassign $span points y1 y2
    claim_vline metal4 $x $y1 $y2 $track_width $net
    foreach c $net_channels($net) {
        via via3 $x $track_at($c,$net)
        lappend track_points($c,$net) $x
    }
    set column_x($net) $x
}

foreach net [lsort $nets] {
    if {$net in $ota_inputs} continue
    set index [lsearch $twins $net]
    if {$index >= 0 && $index % 2 == 1} continue
    if {[llength $net_channels($net)] < 2 && ![info exists net_taps($net)]} continue
    set span [column_span $net]
    set points [lindex $span 0]
    if {[llength $points] == 0} {set points [list 0.0]}
    set centre [lindex $points [expr {[llength $points] / 2}]]
    set twin ""
    if {$index >= 0} {
        set twin [lindex $twins [expr {$index + 1}]]
        set twin_span [column_span $twin]
        set centre [expr {min($centre, -$track_pitch)}]
    }
    set found ""
    for {set k 0} {$k < 400 && $found eq ""} {incr k} {
        set step [expr {($k + 1) / 2 * ($k % 2 ? 1 : -1)}]
        set x [expr {round($centre / $track_pitch + $step) * $track_pitch}]
        if {![column_free $net $x $span]} continue
        if {$twin ne "" && ($x >= 0 || ![column_free $twin [expr {-$x}] $twin_span])} continue
        set found $x
    }
    if {$found eq ""} {error "ota: no room for the column of $net"}
    column_draw $net $found $span
    if {$twin ne ""} {column_draw $twin [expr {-$found}] $twin_span}
}

# Bring each plate to its column on Metal5, the top plate through TopMetal1 and a TopVia1 onto a
# Metal5 island 0.6 um off the plate. Plates on vss step down to the vss bar or strap instead.
set vss_drop [expr {$vdd_bar + $bar_width / 2.0 + 0.6}]
foreach tap $cap_taps {
    lassign $tap name half x_edge y plate net
    set sign [expr {$half eq "a" ? 1 : -1}]
    set channels {}
    if {$net eq "vss"} {
        set x_end [expr {$half eq "a" ? $vss_bar - 0.9 : $vss_drop}]
    } elseif {$net in $ota_outputs} {
        set x_end $side_x($net,$half)
        set channels 0
    } else {
        set x_end $column_x($net)
        set channels $net_channels($net)
    }
    if {$plate eq "bottom"} {
        claim_hline metal5 [expr {$x_edge - $sign * 0.5}] [expr {$x_end + $sign * 0.15}] $y 0.5 $net
    } else {
        rect metal6 [expr {$x_edge - $sign * 1.8}] [expr {$y - 1.0}] [expr {$x_edge + $sign * 1.7}] [expr {$y + 1.0}]
        via via5 [expr {$x_edge + $sign * 0.91}] $y 0.62
        claim_hline metal5 [expr {$x_edge + $sign * 0.6}] [expr {$x_end + $sign * 0.15}] $y 0.62 $net
    }
    if {$net ne "vss"} {
        foreach c $channels {
            if {abs($track_at($c,$net) - $y) < 0.45} {
                error "ota: the tap of $name lands on a Via3 of its column"
            }
        }
        via via4 $x_end $y
    } elseif {$half eq "a"} {
        stack $x_end $y 5 1
    } else {
        via via4 $x_end $y
        claim_vline metal4 $x_end [expr {$y + 0.15}] [expr {$strap_y - 0.15}] $track_width vss
        stack $x_end $strap_y 4 1
    }
}

# ---------------------------------------------------------------------------
# Tracks, straps and ports
# ---------------------------------------------------------------------------

# Run the port tracks east under the capacitors
set ota_east [expr {$cap_east + 2.0}]
foreach net $ota_ports {
    lappend track_points(0,$net) $ota_east
    set port_y($net) $track_at(0,$net)
}

foreach key [array names track_at] {
    lassign [split $key ,] c net
    if {![info exists track_points($key)]} {
        error "ota: the track of $net in channel $c reaches nothing"
    }
    set xs $track_points($key)
    set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.3}]
    set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.3}]
    claim_hline metal3 $x1 $x2 $track_at($key) $track_width $net
}

# Draw the vss strap
rect metal1 [expr {$vss_bar - $bar_width / 2.0}] [expr {$strap_y - 0.5}] $ota_east [expr {$strap_y + 0.5}]

# Label the ports
foreach net $ota_ports {
    pin $net metal3 [expr {$ota_east - 0.1}] $port_y($net)
}
foreach net $ota_inputs {
    pin $net metal4 $column_x($net) [expr {$ota_top - 0.1}]
}
pin vss metal1 [expr {$ota_east - 0.2}] $strap_y
pin vdd metal1 $vdd_bar [expr {$row_top([expr {$row_count - 1}]) - 0.2}]

select top cell
puts "ota: $unit_serial units in $row_count rows, [array size column_x] columns, block [format %.1f [expr {$block_right - $block_left}]] um wide and [format %.1f [expr {$ota_top - $ota_bottom}]] um tall"
gds write $outdir/ota.gds

# ---------------------------------------------------------------------------
# Core
# ---------------------------------------------------------------------------

# Place the OTA and the CMFB east of it
load cmfb
select top cell
lassign [box values] cmfb_x1 cmfb_y1 cmfb_x2 cmfb_y2
set core_gap 6.0
set cmfb_dx [expr {$ota_east + $core_gap - $cmfb_x1}]
set cmfb_dy $row_y(0)

cellname create core
load core
box 0um 0um 0um 0um
getcell ota child 0 0
box [um $cmfb_dx] [um $cmfb_dy] [um $cmfb_dx] [um $cmfb_dy]
getcell cmfb child 0 0

proc cmfb_point {net} {
    global pin_point cmfb_dx cmfb_dy
    lassign $pin_point(cmfb,$net) x y
    return [list [expr {$x + $cmfb_dx}] [expr {$y + $cmfb_dy}]]
}

# Join the shared nets on columns in the gap. outn reaches the CMFB's east end under it.
set core_links {outp outp rst p1 rst_b p1b ib_cmfb ib_cmfb outn outn}
set x [expr {$ota_east + 1.0}]
foreach {ota_net cmfb_net} $core_links {
    set y_from $port_y($ota_net)
    lassign [cmfb_point $cmfb_net] xp yp
    hline metal3 [expr {$ota_east - 0.3}] [expr {$x + 0.3}] $y_from $track_width
    if {$cmfb_net eq "outn"} {
        set y_under [expr {min($y_from, $cmfb_dy + $cmfb_y1 - 1.5)}]
        set x_east [expr {$xp + 1.2}]
        if {$y_under < $y_from - 0.01} {
            vline metal4 $x $y_from [expr {$y_under - 0.15}] $track_width
            via via3 $x $y_under
        }
        hline metal3 [expr {$x - 0.3}] [expr {$x_east + 0.3}] $y_under $track_width
        via via3 $x_east $y_under
        vline metal4 $x_east [expr {$y_under - 0.15}] [expr {$yp + 0.15}] $track_width
        via via3 $x_east $yp
        hline metal3 [expr {$xp - 0.1}] [expr {$x_east + 0.3}] $yp $track_width
    } else {
        via via3 $x $y_from
        vline metal4 $x [expr {min($y_from, $yp) - 0.15}] [expr {max($y_from, $yp) + 0.15}] $track_width
        via via3 $x $yp
        hline metal3 [expr {$x - 0.3}] [expr {$xp + 0.1}] $yp $track_width
    }
    set x [expr {$x + $track_pitch}]
}

# Join the supplies
lassign [cmfb_point vss] xs ys
rect metal1 [expr {$ota_east - 0.5}] [expr {$strap_y - 0.5}] [expr {$xs - 1.5}] [expr {$strap_y + 0.5}]
rect metal1 [expr {$xs - 2.5}] [expr {$strap_y - 0.5}] [expr {$xs - 1.5}] [expr {$ys + 0.25}]
rect metal1 [expr {$xs - 2.5}] [expr {$ys - 0.25}] [expr {$xs + 0.1}] [expr {$ys + 0.25}]
lassign [cmfb_point vdd] xd yd
rect metal1 $vdd_bar [expr {$yd - 0.25}] [expr {$xd + 0.1}] [expr {$yd + 0.25}]

# Label the ports in their order
lassign [cmfb_point vdd] xd yd
set core_ports [list vdd [list metal1 $vdd_bar $yd] vss [list metal1 [expr {$xs - 2.0}] $strap_y]]
foreach net $ota_inputs {
    lappend core_ports $net [list metal4 $column_x($net) [expr {$ota_top - 0.1}]]
}
foreach net $ota_outputs {
    lappend core_ports $net [list metal3 [expr {$ota_east - 0.1}] $port_y($net)]
}
lappend core_ports vcmfb [concat metal3 [cmfb_point vcmfb]]
lappend core_ports vcmfb_sink [list metal3 [expr {$ota_east - 0.1}] $port_y(vcmfb)]
lappend core_ports vcm [concat metal3 [cmfb_point vcm]]
foreach net {ib_ota1 ib_ota2} {
    lappend core_ports $net [list metal3 [expr {$ota_east - 0.1}] $port_y($net)]
}
foreach net {p1 p1b p2 p2b} {
    lappend core_ports $net [concat metal3 [cmfb_point $net]]
}
foreach {net place} $core_ports {
    pin $net {*}$place
}

select top cell
puts "core: ota and cmfb placed, [expr {[llength $core_links] / 2}] nets joined"
gds write $outdir/core.gds
quit -noprompt
