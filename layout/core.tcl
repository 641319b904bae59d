set out build/layout
file mkdir $out

# DRAWING HELPERS
proc f {v} {format %.3f $v}

proc rect {layer x1 y1 x2 y2} {
    box [f [expr {min($x1,$x2)}]]um [f [expr {min($y1,$y2)}]]um \
        [f [expr {max($x1,$x2)}]]um [f [expr {max($y1,$y2)}]]um
    paint $layer
}

proc wire {layer x1 y1 x2 y2 {width 0.3}} {
    set h [expr {$width / 2.0}]
    if {$y1 == $y2} {
        rect $layer [expr {min($x1,$x2) - $h}] [expr {$y1 - $h}] [expr {max($x1,$x2) + $h}] [expr {$y1 + $h}]
    } else {
        rect $layer [expr {$x1 - $h}] [expr {min($y1,$y2) - $h}] [expr {$x1 + $h}] [expr {max($y1,$y2) + $h}]
    }
}

# A 0.2 um cut with square pads that meet the end-cap rule on every side. A pad of 0 is left
# out where that metal is drawn already.
proc via {cut x y {lower 0.29} {upper 0.29}} {
    set metals {via1 {metal1 metal2} via2 {metal2 metal3} via3 {metal3 metal4} via4 {metal4 metal5}}
    foreach metal [dict get $metals $cut] size [list $lower $upper] {
        if {$size == 0} continue
        set h [expr {$size / 2.0}]
        rect $metal [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    }
    rect $cut [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# Stacked cuts from metal level "from" to "to". Pads of 0.4 um meet the minimum area of the
# levels in between.
proc stack {x y from to {lowest 0.4}} {
    set cuts {via1 via2 via3 via4}
    foreach cut [lrange $cuts [expr {$from - 1}] [expr {$to - 2}]] {
        via $cut $x $y $lowest 0.4
        set lowest 0.4
    }
}

# Via1 from a metal2 drop onto a 0.16 um rail over a guard ring, set off the ring line by "side"
# (towards the outside of the ring) to keep 0.18 um from the gate contacts inside it.
proc rail_tap {x y side} {
    set y [expr {$y + $side * 0.06}]
    rect metal1 [expr {$x - 0.2}] [expr {$y - 0.105}] [expr {$x + 0.2}] [expr {$y + 0.105}]
    rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc pin {name layer x y index} {
    box [f $x]um [f $y]um [f $x]um [f $y]um
    label $name c $layer
    port make $index
}

# DEVICES
# Each MOS comes from the kit's generator with its own guard ring. It is placed by the top or
# bottom edge of the ring (the generator puts the lower-left corner of the ring's centre line at
# the box) and recorded with its centre, finger pitch and mirror sign, so that its terminals can
# be found: drain columns are the even ones, source columns the odd ones. Note that the
# generator's w is the width of one finger, not the schematic's total.
# The gate leaves on metal1 through the ring side "exit" (-1 left, 1 right), which is drawn
# without contacts, because the ring leaves no room for a via on the gate contact itself.
# "vias" sets the generator's source and drain vias (percent).
proc mos {name type cx edge y w l nf mirror exit {vias {100 100}} {sides {}}} {
    global dev
    set pitch [expr {$l + 0.38}]
    set half_w [expr {0.925 + ($l - 0.45) / 2.0 + ($nf - 1) * $pitch / 2.0}]
    set half_h [expr {$w / 2.0 + 0.59}]
    set cy [expr {$edge eq "top" ? $y - $half_h : $y + $half_h}]
    set x [f [expr {$cx - $half_w}]]um
    set y [f [expr {$cy - $half_h}]]um
    box $x $y $x $y
    lappend sides [expr {$exit * $mirror < 0 ? "glc" : "grc"}] 0
    magic::gencell sg13g2::$type $name w $w l $l nf $nf guard 1 full_metal 0 viagate 0 {*}$sides \
        viasrc [lindex $vias 0] viadrn [lindex $vias 1]
    if {$mirror < 0} {
        select cell $name
        sideways
        select clear
    }
    dict set dev $name [dict create cx $cx cy $cy w $w nf $nf pitch $pitch s $mirror \
        ring_w $half_w exit $exit]
    gate_strips $name
}

# Top gate contacts joined and carried out of the ring, down 0.3 um to a via1 and via2; bottom
# contacts joined for the metal1 minimum area.
proc gate_strips {name} {
    global dev
    dict with dev $name {}
    set first [gate_x $name 0]
    set last [gate_x $name [expr {$nf - 1}]]
    set top [expr {$cy + $w / 2.0 + 0.22}]
    set bottom [expr {$cy - $w / 2.0 - 0.22}]
    rect metal1 [expr {min($first, $last) - 0.3}] [expr {$bottom - 0.08}] \
        [expr {max($first, $last) + 0.3}] [expr {$bottom + 0.08}]
    set out [expr {$cx + $exit * ($ring_w + 0.45)}]
    wire metal1 [expr {$exit > 0 ? min($first, $last) : max($first, $last)}] $top $out $top 0.16
    rect metal1 [expr {$out - 0.145}] [expr {$top - 0.445}] [expr {$out + 0.145}] [expr {$top + 0.08}]
    via via1 $out [expr {$top - 0.3}] 0 0.4
    via via2 $out [expr {$top - 0.3}] 0 0.4
    dict set dev $name gate [list $out [expr {$top - 0.3}]]
}

proc gate {name} { dict get $::dev $name gate }

# Metal1 widened beside a narrow column to its minimum area, clear of the gate strips. The ring
# beside it must have no contacts on that side.
proc widen {name i} {
    global dev
    set x [column $name $i]
    set side [expr {$x > [dict get $dev $name cx] ? 1 : -1}]
    set y [cy $name]
    rect metal1 [expr {$x + $side * 0.15}] [expr {$y - 0.25}] [expr {$x + $side * 0.31}] [expr {$y + 0.1}]
}

proc column {name i} {
    global dev
    dict with dev $name {
        return [expr {$cx + $s * ($i - $nf / 2.0) * $pitch}]
    }
}

proc gate_x {name i} {
    global dev
    dict with dev $name {
        return [expr {$cx + $s * ($i + 0.5 - $nf / 2.0) * $pitch}]
    }
}

proc cy {name} { global dev; dict get $dev $name cy }

# Column pad carried down out of the device on metal2, which is free below a top-gated device.
proc drop {name i y} {
    global dev
    set x [column $name $i]
    set bottom [expr {[cy $name] - [dict get $dev $name w] / 2.0 + 0.1}]
    wire metal2 $x $bottom $x $y 0.2
    return $x
}

# Via2 onto a column pad at height dy from the centre. A narrow device's cut is moved off the
# pad by offset, away from its gate contact, to keep metal2 spacing to it.
proc tap {name i {dy 0} {offset 0}} {
    set x [column $name $i]
    set direction [expr {$x > [dict get $::dev $name cx] ? 1 : -1}]
    set cut [expr {$x + $direction * $offset}]
    set y [expr {[cy $name] + $dy}]
    if {$offset > 0} { rect metal2 $x [expr {$y - 0.145}] $cut [expr {$y + 0.145}] }
    via via2 $cut $y
    return $cut
}

# Metal1 from a source column to the near side of its own guard ring.
proc source_to_ring {name i side} {
    global dev
    set x [column $name $i]
    set ring [expr {[dict get $dev $name cx] + $side * [dict get $dev $name ring_w]}]
    set y [cy $name]
    rect metal1 $x [expr {$y - 0.1}] $ring [expr {$y + 0.1}]
}

proc mim {name x y size} {
    box [f $x]um [f $y]um [f $x]um [f $y]um
    magic::gencell sg13g2::cap_cmim $name w $size l $size
}

# SHIFTER
# The two halves are drawn by one procedure, mirrored about x = 0: s = -1 is the IN side
# (MP1, MB1, MN1, MR1, C1), s = 1 the INB side (MP2, MB2, MN2, MR2, C2).
set vpp_y 0.0
set vss_y -10.0
set vdd_y -15.3

proc shifter_half {s out out_pin out_track} {
    global vpp_y vss_y vdd_y
    set k [expr {$s < 0 ? 1 : 2}]
    set inward [expr {-$s}]

    # latch and blocking PMOS, pull-down and restore NMOS
    mos MP$k sg13_hv_pmos [expr {$s * 2.2}] top $vpp_y 0.5 0.45 1 $inward $s {0 100}
    mos MB$k sg13_hv_pmos [expr {$s * 6.96}] top $vpp_y 2 0.4 2 $s $inward
    mos MN$k sg13_hv_nmos [expr {$s * 6.96}] bottom $vss_y 2 0.45 2 $s $inward
    mos MR$k sg13_hv_nmos [expr {$s * 3.5}] bottom $vss_y 0.3 0.45 1 $s $inward {100 100} {glc 0 grc 0}
    widen MR$k 0
    widen MR$k 1

    # X: latch drain down to the blocking source
    source_to_ring MP$k 1 $inward
    set x_track -3.6
    set xp [drop MP$k 0 $x_track]
    set xb [drop MB$k 1 $x_track]
    via via2 $xp $x_track
    via via2 $xb $x_track
    wire metal3 $xp $x_track $xb $x_track

    # output: blocking drains and pull-down drains on one metal4 trunk
    set out_x [expr {$s * 7.35}]
    foreach device [list MB$k MN$k] {
        set y [expr {[cy $device] + 0.3}]
        set left [tap $device 0 0.3]
        set right [tap $device 2 0.3]
        wire metal3 $left $y $right $y
        via via3 $out_x $y
        lappend straps $y
    }
    wire metal4 $out_x [lindex $straps 1] $out_x $out_track
    via via4 $out_x $out_track
    pin $out metal4 $out_x -4.5 $out_pin

    # pull-down source to VSS
    rail_tap [drop MN$k 1 [expr {$vss_y - 0.2}]] $vss_y -1

    # bootstrap node: blocking gates, restore source and capacitor top plate on one trunk
    lassign [gate MB$k] boot_x boot_y
    set ry [cy MR$k]
    set rs [tap MR$k 1 0 0.3]
    wire metal3 $rs $ry $boot_x $ry
    via via3 $boot_x $boot_y
    via via3 $boot_x $ry
    wire metal4 $boot_x $boot_y $boot_x $ry
    set cross [expr {$s < 0 ? -5.6 : -5.0}]
    via via4 $boot_x $cross
    lassign [gate MR$k] other_x
    wire metal5 $boot_x $cross [expr {-$other_x}] $cross

    # restore gate from the other half's bootstrap node
    lassign [gate MR$k] rx ry
    via via3 $rx $ry 0.4 0.29
    set other_cross [expr {$s < 0 ? -5.0 : -5.6}]
    wire metal4 $rx $ry $rx $other_cross
    via via4 $rx $other_cross

    # restore drain down to VDD
    rail_tap [drop MR$k 0 [expr {$vdd_y - 0.2}]] $vdd_y -1

    # input: pull-down gates to the inverter trunk and the capacitor bottom plate
    lassign [gate MN$k] nx ny
    wire metal3 [expr {$s * 1.215}] $ny [expr {$s * 11.3}] $ny
    via via3 [expr {$s * 1.215}] $ny
    stack [expr {$s * 11.0}] $ny 3 5 0.29

    # bootstrap capacitor: bottom plate (metal5) tab down to the input, top plate (TopMetal1)
    # over to a TopVia1 landing, which is tied to the bootstrap trunk
    mim C$k [expr {$s > 0 ? 10.0 : -16.2}] -6.6 5
    wire metal5 [expr {$s * 11.0}] $ny [expr {$s * 11.0}] -6.3 0.6
    set land_x [expr {$s * 12.0}]
    wire metal3 $boot_x $boot_y $land_x $boot_y
    via via3 $land_x $boot_y
    wire metal4 $land_x $boot_y $land_x 1.2
    via via4 $land_x 1.2
    rect metal5 [expr {$land_x - 0.5}] 0.7 [expr {$land_x + 0.5}] 1.7
    rect via5 [expr {$land_x - 0.31}] 0.89 [expr {$land_x + 0.31}] 1.51
    rect metal6 [expr {$land_x - 0.9}] -1.8 [expr {$land_x + 0.9}] 2.1

    # latch gate from the other half's output, up to its metal5 track
    lassign [gate MP$k] mx my
    set other_track [expr {$s < 0 ? 1.0 : 1.6}]
    wire metal3 $mx $my $mx $other_track
    stack $mx $other_track 3 5 0.29
}

load shifter -force
shifter_half -1 OUTB 3 1.6
shifter_half 1 OUT 2 1.0

# output cross tracks on metal5
wire metal5 -7.35 1.6 [lindex [gate MP2] 0] 1.6
wire metal5 7.35 1.0 [lindex [gate MP1] 0] 1.0

# input inverter on VDD, below the VSS rail
# The thin-oxide pitch leaves no room for a via on the columns, so these two get none from the
# generator, and the drain's via1 sits low in its column, away from the gate contact.
mos MIN sg13_lv_nmos 0 top $vss_y 0.5 0.13 1 1 -1 {0 0}
mos MIP sg13_lv_pmos 0 bottom $vdd_y 1 0.13 1 1 -1 {0 0}
foreach device {MIN MIP} {
    source_to_ring $device 1 1
    set y [cy $device]
    set x [column $device 0]
    rect metal1 [expr {$x - 0.105}] [expr {$y - 0.175}] [expr {$x + 0.105}] [expr {$y + 0.115}]
    via via1 $x [expr {$y - 0.03}] 0
    set d [tap $device 0 0 0.25]
    wire metal3 $d $y 1.215 $y
    via via3 1.215 $y
    lassign [gate $device] gx gy
    via via3 $gx $gy
}
wire metal4 1.215 [cy MIP] 1.215 [lindex [gate MN2] 1]
wire metal4 -1.215 [lindex [gate MIP] 1] -1.215 [lindex [gate MN1] 1]

# rails on the guard rings, as narrow as the rings' own metal1 to keep clear of the gate contacts
wire metal1 -8.8 $vpp_y 8.8 $vpp_y 0.16
wire metal1 -8.8 $vss_y 8.8 $vss_y 0.16
wire metal1 -3.3 $vdd_y 3.3 $vdd_y 0.16

pin IN metal4 -1.215 -9.0 1
pin VDD metal1 2.0 $vdd_y 4
pin VPP metal1 0 $vpp_y 5
pin VSS metal1 -1.7 $vss_y 6

select top cell
gds write $out/shifter.gds

# DRIVER
set dev {}
load driver -force
set vpp_y 0.0
set vss_y -14.7

mos MP1 sg13_hv_pmos 1.5 top $vpp_y 1 0.45 1 1 -1 {0 100}
mos MN1 sg13_hv_nmos 1.5 bottom $vss_y 0.5 0.45 1 1 -1 {0 100}
mos MP2 sg13_hv_pmos 7.2 top $vpp_y 5 0.45 4 1 -1
mos MN2 sg13_hv_nmos 7.2 bottom $vss_y 5 0.45 2 1 -1

# first inverter
source_to_ring MP1 1 1
source_to_ring MN1 1 1
lassign [gate MP1] in_x top_y
lassign [gate MN1] in_x bottom_y
via via3 $in_x $top_y
via via3 $in_x $bottom_y
wire metal4 $in_x $top_y $in_x $bottom_y
pin IN metal4 $in_x -7.0 1

# MID to the second inverter's gates
set mid_x 3.8
set xp [drop MP1 0 -2.5]
via via2 $xp -2.5
wire metal3 $xp -2.5 $mid_x -2.5
set xn [tap MN1 0 0 0.15]
wire metal3 $xn [cy MN1] $mid_x [cy MN1]
lassign [gate MP2] px py
lassign [gate MN2] nx ny
wire metal3 $mid_x $py $px $py
wire metal3 $mid_x $ny $nx $ny
foreach y [list -2.5 [cy MN1] $py $ny] { via via3 $mid_x $y }
wire metal4 $mid_x $py $mid_x [cy MN1]

# GATE: drain straps on one metal4 trunk
set gate_x 7.615
set top_strap [expr {[cy MP2] + 1.25}]
set bottom_strap [expr {[cy MN2] + 1.25}]
foreach i {0 2 4} { tap MP2 $i 1.25 }
foreach i {0 2} { tap MN2 $i 1.25 }
wire metal3 [column MP2 0] $top_strap [column MP2 4] $top_strap
wire metal3 [column MN2 0] $bottom_strap [column MN2 2] $bottom_strap
via via3 $gate_x $top_strap
via via3 $gate_x $bottom_strap
wire metal4 $gate_x $top_strap $gate_x $bottom_strap
pin GATE metal4 $gate_x -6.0 2

# VPP: output PMOS sources to the right side of its ring
set sy [expr {[cy MP2] - 1.25}]
set ring_x [expr {7.2 + [dict get $dev MP2 ring_w]}]
foreach i {1 3} { tap MP2 $i -1.25 }
wire metal3 [column MP2 1] $sy $ring_x $sy
stack [expr {$ring_x + 0.03}] $sy 1 3 0.29

# VSS: output NMOS source down to the rail
rail_tap [drop MN2 1 [expr {$vss_y - 0.2}]] $vss_y -1

wire metal1 -0.6 $vpp_y 9.8 $vpp_y 0.16
wire metal1 -0.6 $vss_y 9.8 $vss_y 0.16
pin VPP metal1 4.0 $vpp_y 3
pin VSS metal1 4.0 $vss_y 4

select top cell
gds write $out/driver.gds
quit -noprompt
