# Comparator and trim array layout

drc off
load comparator

# Round to the 5 nm grid
proc snap {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [snap [expr {min($x1, $x2)}]] [snap [expr {min($y1, $y2)}]] \
        [snap [expr {max($x1, $x2)}]] [snap [expr {max($y1, $y2)}]]
    paint $layer
}

proc wire {layer x1 y1 x2 y2 {width 0.2}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2) - $half}] [expr {min($y1, $y2) - $half}] \
        [expr {max($x1, $x2) + $half}] [expr {max($y1, $y2) + $half}]
}

# Draw a via with its pads: metal1 and metal3 pads run along x, metal2 and metal4 pads along y
proc via {level x y} {
    set metals {m1 m2 m3 m4}
    rect via$level [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    foreach metal [lrange $metals [expr {$level - 1}] $level] {
        if {$metal in {m1 m3}} {
            rect $metal [expr {$x - 0.145}] [expr {$y - 0.105}] [expr {$x + 0.145}] [expr {$y + 0.105}]
        } else {
            rect $metal [expr {$x - 0.1}] [expr {$y - 0.145}] [expr {$x + 0.1}] [expr {$y + 0.145}]
        }
    }
}

# Stack vias from one metal up to another, with middle pads large enough for the area rule
proc stack {from to x y} {
    for {set level $from} {$level < $to} {incr level} {
        via $level $x $y
        if {$level > $from} {
            rect m$level [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
        }
    }
}

# Place a kit transistor by its first source/drain column (x) and its gate contact row (y).
# Even columns get a via and a metal2 stub, odd ones stay on metal1; "both" puts vias on all.
# Orientation v puts the gate below the channel, h runs the columns towards -x.
proc device {name kind w l fingers x y {orient ""} {vias even}} {
    global geometry
    set cell [magic::gencell_makecell sg13g2::sg13_lv_$kind w $w l $l nf $fingers \
        guard 0 topc 1 botc 0 conn_gates 1 viagate 0 doports 1 \
        viadrn [expr {$vias eq "none" ? 0 : 100}] viasrc [expr {$vias eq "both" ? 100 : 0}]]
    load $cell
    findlabel [expr {$fingers == 1 ? "D" : "D0"}]
    lassign [box values] column contact
    findlabel G
    set gate [lindex [box values] 1]
    load comparator
    set sx [expr {[string match *h* $orient] ? -1 : 1}]
    set sy [expr {[string match *v* $orient] ? -1 : 1}]
    set turn [dict get {"" {} v v h h vh 180 hv 180} $orient]
    box values 0 0 0 0
    getcell $cell {*}$turn child 0 0 parent [snap [expr {$x - $sx * $column}]] [snap [expr {$y - $sy * $gate}]]
    identify $name
    set pitch [expr {$l + ($w < 0.3 ? 0.44 : 0.38)}]
    set geometry($name) [list $x $y $sx $sy $pitch [expr {$y + $sy * ($contact - $gate)}] $fingers $w]
}

proc column {name index} {
    lassign $::geometry($name) x y sx sy pitch
    return [snap [expr {$x + $sx * $index * $pitch}]]
}

proc contact {name} {
    return [lindex $::geometry($name) 5]
}

# Run source/drain columns of one parity (0 even, 1 odd, all) to a bus at y
proc comb {name parity y layer {join 1}} {
    lassign $::geometry($name) x - - - - middle fingers
    set step [expr {$parity eq "all" ? 1 : 2}]
    set first [expr {$parity eq "all" ? 0 : $parity}]
    set columns {}
    for {set index $first} {$index <= $fingers} {incr index $step} {
        lappend columns [column $name $index]
    }
    foreach at $columns {
        wire $layer $at $middle $at $y
    }
    if {$join} {
        wire $layer [lindex $columns 0] $y [lindex $columns end] $y
    }
}

# Take the gate out at x on a metal2 line to y
proc gate {name x y} {
    lassign $::geometry($name) x0 gy sx sy pitch
    set finger [expr {$x0 + $sx * $pitch / 2.0}]
    wire m1 $finger $gy $x $gy 0.16
    via 1 $x $gy
    wire m2 $x $gy $x $y
}

# Place a device and its mirror image about the pair's axis
proc pair {left right kind w l fingers x y {orient ""} {vias even}} {
    device $left $kind $w $l $fingers $x $y $orient $vias
    if {[string match *h* $orient]} {
        set mirror [string map {h ""} $orient]
    } else {
        set mirror "h$orient"
    }
    device $right $kind $w $l $fingers [expr {-$x}] $y $mirror $vias
}

# Distance from the gate contact row to the far edge of the source/drain contacts
proc reach {kind w l} {
    set cell [magic::gencell_makecell sg13g2::sg13_lv_$kind w $w l $l nf 1 \
        guard 0 topc 1 botc 0 conn_gates 1 viagate 0 doports 1 viadrn 100 viasrc 0]
    load $cell
    findlabel D
    set contact [lindex [box values] 1]
    findlabel G
    set gate [lindex [box values] 1]
    load comparator
    return [expr {$gate - $contact + max($w / 2.0 - 0.07, 0.08)}]
}

proc pin {net layer x y} {
    box values [snap $x] [snap $y] [snap $x] [snap $y]
    label $net c $layer
    port make
}

# Floor plan
set half_width 10.0
set spine 3.0
set offset 1.4
set nfinger_reach [reach nmos 1.95 0.3]

# Draw the substrate tie under the tail
proc tie {y x1 x2} {
    rect psd $x1 [expr {$y - 0.22}] $x2 [expr {$y + 0.22}]
    rect psc [expr {$x1 + 0.07}] [expr {$y - 0.15}] [expr {$x2 - 0.07}] [expr {$y + 0.15}]
    wire m1 $x1 $y $x2 $y 0.5
}
tie 0 -$half_width $half_width

# Draw the clocked tail
set tail_gate [expr {0.75 + [reach nmos 5 0.2]}]
device xtail nmos 5 0.2 2 -0.58 $tail_gate
comb xtail 1 0 m1
set tail_low [expr {$tail_gate + 0.65}]
comb xtail 0 $tail_low m2
gate xtail 0 $tail_gate
rect m2 -0.2 [expr {$tail_gate - 0.2}] 0.2 [expr {$tail_gate + 0.2}]
stack 2 4 0 $tail_gate

# Draw the input pair as a cross quad, A B below and B A above
set drain_low [expr {$tail_low + 0.55}]
set row1 [expr {$drain_low + 0.45 + $nfinger_reach}]
set row2 [expr {$row1 + 1.55}]
set inp_track [expr {$row1 + 0.55}]
set inn_track [expr {$row1 + 1.0}]
set dp_high [expr {$row2 + $nfinger_reach + 0.45}]
set dn_high [expr {$dp_high + 0.45}]
set tail_high [expr {$dn_high + 0.55}]
set a0 [expr {-$offset - 0.68}]
pair xinp_a xinn_a nmos 1.95 0.3 2 $a0 $row1
pair xinn_b xinp_b nmos 1.95 0.3 2 $a0 $row2 v
foreach name {xinp_a xinn_a} {
    comb $name 1 $drain_low m1
    comb $name 0 $tail_low m2
}
foreach name {xinn_b xinp_b} {
    comb $name 0 $tail_high m2
}
comb xinn_b 1 $dn_high m1
comb xinp_b 1 $dp_high m1
wire m2 0 $tail_low 0 $tail_high
wire m2 [expr {-$offset - 0.68}] $tail_low [expr {$offset + 0.68}] $tail_low
wire m2 [expr {-$offset - 0.68}] $tail_high [expr {$offset + 0.68}] $tail_high

# Cross the gates in the middle channel
foreach {name x track} [list xinp_a -$offset $inp_track xinn_a $offset $inn_track \
        xinn_b [expr {-$offset - 1.1}] $inn_track xinp_b [expr {$offset + 1.1}] $inp_track] {
    gate $name $x $track
    via 2 $x $track
}
wire m3 -$offset $inp_track [expr {$offset + 1.1}] $inp_track
wire m3 [expr {-$offset - 1.1}] $inn_track $offset $inn_track

# Cross the drains over the quad to the dp and dn spines
# The dp run steps down beside the quad, so that dp and dn leave for their spines on the same track.
set jog [expr {-$offset - 0.5}]
foreach {x y} [list -$offset $drain_low $offset $drain_low -$offset $dn_high $offset $dp_high] {
    stack 1 3 $x $y
}
wire m3 -$offset $drain_low -$spine $drain_low
wire m3 $offset $drain_low $spine $drain_low
wire m3 -$spine $dn_high $jog $dn_high
wire m3 $jog $dn_high $jog $dp_high
wire m3 $jog $dp_high $offset $dp_high
wire m3 $spine $dn_high -$offset $dn_high
foreach {x y} [list -$spine $drain_low $spine $drain_low -$spine $dn_high $spine $dn_high] {
    via 3 $x $y
}

# Tie the substrate again under the latch
set latch_tie [expr {$tail_high + 0.6}]
tie $latch_tie -6.6 6.6

# Join the latch tie to the vss rail at both ends
foreach x [list -6.2 6.2] {
    via 1 $x 0
    via 1 $x $latch_tie
    wire m2 $x 0 $x $latch_tie
}
set latch_source [expr {$latch_tie + 0.6}]
set nrow [expr {$latch_source + 0.45 + [reach nmos 2.3 0.2]}]
set lower_track [expr {$nrow + 0.5}]
set upper_track [expr {$lower_track + 0.45}]
set clock_track [expr {$upper_track + 0.45}]
set reset_track [expr {$clock_track + 0.7}]
set prow [expr {$reset_track + 0.45}]
set top_rail [expr {$prow + [reach pmos 2 0.13] + 0.75}]

# Draw the latch and output inverters, pmos over nmos
pair xlnp xlnn nmos 1.5 0.2 1 -2.0 $nrow
pair xonp xonn nmos 2.3 0.2 1 -4.4 $nrow
pair xlpp xlpn pmos 2 0.13 1 -2.0 $prow v
pair xrlp xrln pmos 1.5 0.13 1 -3.2 $prow v
pair xopp xopn pmos 1.6 0.13 1 -4.4 $prow v
pair xrdp xrdn pmos 1.5 0.13 2 -6.0 $prow v
device xedp pmos 1 0.13 1 -0.255 $prow v both

# Wire the latch sources to dp and dn, and the output pull-downs to vss
foreach {name sign} {xlnp -1 xlnn 1} {
    comb $name 1 $latch_source m1
    set x [column $name 1]
    stack 1 3 $x $latch_source
    wire m3 $x $latch_source [expr {$sign * $spine}] $latch_source
    via 3 [expr {$sign * $spine}] $latch_source
}
comb xonp 1 $latch_tie m1
comb xonn 1 $latch_tie m1

# Join the inverter drains and gates across the channel
foreach {lower upper} {xlnp xlpp xlnn xlpn xonp xopp xonn xopn} {
    comb $lower 0 [contact $upper] m2
    set x [expr {[column $lower 0] + ([column $lower 1] - [column $lower 0])}]
    gate $lower $x $prow
    gate $upper $x $nrow
}

# Bring the pmos sources to the vdd rail
foreach name {xlpp xlpn xrlp xrln xopp xopn xrdp xrdn} {
    comb $name 1 $top_rail m1
}

# Take reset and equaliser gates down to the clock track
foreach name {xrlp xrln xrdp xrdn} {
    set x [column $name 1]
    gate $name $x $clock_track
    via 2 $x $clock_track
}
foreach x {-0.9 0.9} {
    gate xedp $x $clock_track
    via 2 $x $clock_track
}
wire m3 [column xrdp 1] $clock_track [column xrdn 1] $clock_track
via 3 0 $clock_track
wire m4 0 $tail_gate 0 $clock_track

# Join lp and ln on two tracks that swap at the axis
# Each net takes the lower track on its own side and the upper one across, so both see the
# same neighbours. lp crosses on metal2 and ln steps up on metal3 at the axis.
set twist 0.5
foreach x [list [column xonp 1] [column xrlp 0] [column xlpp 0]] {
    via 2 $x $lower_track
    via 2 [expr {-$x}] $lower_track
}
via 2 [column xlnn 1] $upper_track
via 2 [column xlnp 1] $upper_track
wire m3 [column xonp 1] $lower_track -$twist $lower_track
via 2 -$twist $lower_track
set crossing [expr {($lower_track + $upper_track) / 2.0}]
wire m2 -$twist $lower_track -$twist $crossing
wire m2 -$twist $crossing $twist $crossing
wire m2 $twist $crossing $twist $upper_track
via 2 $twist $upper_track
wire m3 $twist $upper_track [column xlnn 1] $upper_track
wire m3 [column xonn 1] $lower_track 0 $lower_track
wire m3 0 $lower_track 0 $upper_track
wire m3 0 $upper_track [column xlnp 1] $upper_track
comb xrlp 0 $lower_track m2
comb xrln 0 $lower_track m2

# Join the dp and dn resets and the spines
foreach {name sign} {xrdp -1 xrdn 1} {
    comb $name 0 $reset_track m2 0
    foreach index {0 2} {
        via 2 [column $name $index] $reset_track
    }
    set x [expr {$sign * 0.255}]
    wire m2 $x [contact xedp] $x $reset_track
    via 2 $x $reset_track
    wire m3 $x $reset_track [column $name 0] $reset_track
    via 3 [expr {$sign * $spine}] $reset_track
    wire m4 [expr {$sign * $spine}] $drain_low [expr {$sign * $spine}] $reset_track
}

# Draw the nwell and its vdd tie over the pmos row
proc well_tie {y x1 x2} {
    rect nsd $x1 [expr {$y - 0.22}] $x2 [expr {$y + 0.22}]
    rect nsc [expr {$x1 + 0.07}] [expr {$y - 0.15}] [expr {$x2 - 0.07}] [expr {$y + 0.15}]
}
well_tie $top_rail -7.0 7.0
wire m1 -$half_width $top_rail $half_width $top_rail 0.5

# Place the lp and ln equaliser on the axis over the vdd tie
set equaliser [expr {$top_rail + 0.75 + [reach pmos 1.5 0.13]}]
device xelp pmos 1.5 0.13 1 -0.255 $equaliser "" both
foreach sign {-1 1} {
    set x [expr {$sign * 2.0}]
    wire m2 $x [contact xlpp] $x [contact xelp]
    wire m2 $x [contact xelp] [expr {$sign * 0.255}] [contact xelp]
}
set clock_top [expr {$equaliser + 0.4}]
wire m1 0 $equaliser 0 $clock_top
stack 1 4 0 $clock_top
wire m4 0 $clock_track 0 $clock_top
rect nwell -7.4 [expr {$prow - 0.1}] 7.4 [expr {$clock_top + 0.6}]

# Place the trim and load capacitors in three row pairs, each with one dp or dn gate strap
# Each upper finger stands over a lower one, so one poly contact serves both. xbkp_b holds the
# third load finger on its own diffusion: on the 0.51 um pitch of a three-finger device, xc1p
# and xc0p would sit too close together to share two of its contacts. xc1p and xc0p are centred
# on the first finger of xbkp_a and of xbkp_b.
set inner -3.6
set trim_reach [reach nmos 1.08 0.2]
set cap1 [expr {0.75 + [reach nmos 1.7 0.13]}]
set bus(xc0p) [expr {$cap1 + [reach nmos 0.27 0.2] + 0.35}]
set bus(xc1p) [expr {$bus(xc0p) + 0.4}]
set bus(xc5p_a) [expr {$bus(xc1p) + 0.4}]
set cap2 [expr {$bus(xc5p_a) + $trim_reach + 0.35}]
set bus(xc5p_b) [expr {$cap2 + $trim_reach + 0.35}]
set bus(xc4p) [expr {$bus(xc5p_b) + 0.4}]
set cap3 [expr {$bus(xc4p) + $trim_reach + 0.35}]
set bus(xc3p) [expr {$cap3 + $trim_reach + 0.35}]
set bus(xc2p) [expr {$bus(xc3p) + 0.4}]
set load_b [expr {$inner - 1.57}]
foreach {left right w l fingers x y orient} [list \
        xbkp_a xbkn_a 1.7 0.13 2 $inner $cap1 h \
        xbkp_b xbkn_b 1.7 0.13 1 $load_b $cap1 h \
        xc1p xc1n 0.54 0.2 1 [expr {$inner - 0.255 + 0.29}] $cap1 hv \
        xc0p xc0n 0.27 0.2 1 [expr {$load_b - 0.255 + 0.32}] $cap1 hv \
        xc5p_a xc5n_a 1.08 0.2 4 $inner $cap2 h \
        xc5p_b xc5n_b 1.08 0.2 4 $inner $cap2 hv \
        xc4p xc4n 1.08 0.2 4 $inner $cap3 h \
        xc2p xc2n 1.08 0.2 1 $inner $cap3 hv \
        xc3p xc3n 1.08 0.2 2 [expr {$inner - 1.16}] $cap3 hv] {
    pair $left $right nmos $w $l $fingers $x $y $orient none
}

# Comb the load fingers onto the vss rail
foreach name {xbkp_a xbkn_a xbkp_b xbkn_b} {
    comb $name all 0 m1
}

# Comb each trim capacitor to its bus
# Where two capacitors share a row, the inner one's bus runs over the outer one's comb.
foreach name {xc0p xc1p xc5p_a xc5p_b xc4p xc3p xc2p} {
    comb $name all $bus($name) m1
    comb [string map {p n} $name] all $bus($name) m1
}

# Strap each gate row to its spine
foreach sign {-1 1} {
    set x [expr {$sign * $spine}]
    foreach y [list $cap1 $cap2 $cap3] {
        wire m1 [expr {-$sign * $load_b}] $y $x $y 0.16
        stack 1 4 $x $y
    }
    wire m4 $x $cap1 $x $drain_low
}

# Draw the trim drivers, nmos row under the vss rail and pmos row facing it
set nmos_gate [expr {-0.85 - [reach nmos 2 0.13]}]
for {set index 0} {$index < 9} {incr index} {
    set lane($index) [expr {$nmos_gate - 0.5 - $index * 0.45}]
}
set pmos_gate [expr {$lane(8) - 0.5}]
set bottom_rail [expr {$pmos_gate - [reach pmos 2 0.13] - 0.75}]
foreach {name input output x nwidth pwidth fingers} {
    xi0 t0 t0b -6.0 0.74 1.12 1  xi1 t1 t1b -4.8 0.74 1.12 1  xi2 t2 t2b -3.6 0.74 1.12 1
    xi3 t3 t3b -2.4 1 0.5 1  xi4 t4 t4b -1.2 2 1 1  xi5 t5 t5b 0.0 2 2 2
    xj5 t5b t5d 1.8 2 2 2  xj4 t4b t4d 3.6 2 1 1  xj3 t3b t3d 4.8 1 0.5 1
} {
    device ${name}n nmos $nwidth 0.13 $fingers $x $nmos_gate v
    device ${name}p pmos $pwidth 0.13 1 $x $pmos_gate
    comb ${name}n 1 0 m1
    comb ${name}p 1 $bottom_rail m1
    wire m2 $x [contact ${name}n] $x [contact ${name}p]
    set in [expr {$x + 0.51}]
    gate ${name}n $in $pmos_gate
    gate ${name}p $in $nmos_gate
    set driven($output) [list $x]
    if {$fingers == 2} {
        lappend driven($output) [column ${name}n 2]
        set contact_of($output) [contact ${name}n]
    }
    set gate_of($input) $in
}

# Route each trim line along its own track to its capacitors
# The landings lie outside the latch tie's vss straps at x = -6.2 and 6.2.
set outer [expr {$inner - 3.15}]
foreach {net step} {t0b 0 t1b 1 t5b 2 t4b 3 t3b 4 t2b 5} {
    set landing($net) [expr {$outer - $step * 0.45}]
}
foreach {dp dn} {t0b t0 t4b t4d t5b t5d t3b t3d t2b t2 t1b t1} {
    set landing($dn) [expr {-$landing($dp)}]
}
foreach {net index ends} {t5b 0 {xc5p_a xc5p_b} t4b 1 xc4p t3b 2 xc3p t2b 3 xc2p t1b 4 xc1p t0b 5 xc0p \
        t3d 3 xc3n t4d 4 xc4n t5d 5 {xc5n_a xc5n_b} t2 6 xc2n t1 7 xc1n t0 8 xc0n} {
    set y $lane($index)
    set xs [list $landing($net)]
    if {[info exists driven($net)]} {
        lappend xs {*}$driven($net)
    }
    if {[info exists contact_of($net)]} {
        set far [lindex $driven($net) 1]
        wire m2 $far $contact_of($net) $far $y
    }
    if {[info exists gate_of($net)]} {
        lappend xs $gate_of($net)
    }
    foreach x $xs {
        via 2 $x $y
    }
    wire m3 [lindex [lsort -real $xs] 0] $y [lindex [lsort -real $xs] end] $y
    set top $y
    foreach cap $ends {
        set level $bus([string map {n p} $cap])
        set top [expr {max($top, $level)}]
        wire m1 [column $cap [lindex $geometry($cap) 6]] $level $landing($net) $level
        via 1 $landing($net) $level
    }
    wire m2 $landing($net) $y $landing($net) $top
}

# Join the two vdd rails at both ends
foreach x [list [expr {0.4 - $half_width}] [expr {$half_width - 0.4}]] {
    via 1 $x $bottom_rail
    via 1 $x $top_rail
    wire m2 $x $bottom_rail $x $top_rail
}

# Draw the drivers' nwell and vdd tie
well_tie $bottom_rail -6.4 5.6
wire m1 -$half_width $bottom_rail $half_width $bottom_rail 0.5
rect nwell -6.8 [expr {$bottom_rail - 0.6}] 6.0 [expr {$pmos_gate + 0.1}]

# Label the ports and the probed nodes, on metal3 at most because metal4 text is read back as no layer
set middle [expr {($nmos_gate + $pmos_gate) / 2.0}]
set channel [expr {($nrow + $prow) / 2.0}]
foreach {net layer x y} [list vss m1 0 0 vdd m1 0 $top_rail clkc m3 -1.0 $clock_track \
        inp m3 0 $inp_track inn m3 0 $inn_track outp m2 -4.4 $channel outn m2 4.4 $channel \
        t5 m2 $gate_of(t5) $middle t4 m2 $gate_of(t4) $middle t3 m2 $gate_of(t3) $middle \
        t2 m2 $gate_of(t2) $middle t1 m2 $gate_of(t1) $middle t0 m2 $gate_of(t0) $middle \
        dp m3 -3.0 $reset_track dn m3 3.0 $reset_track lp m3 -2.0 $lower_track ln m3 2.0 $lower_track] {
    pin $net $layer $x $y
}

# Write the layout
select top cell
gds write build/layout/comparator.gds
quit -noprompt
