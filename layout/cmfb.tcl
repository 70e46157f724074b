# ------------------------------------------------------------------------------
# cmfb.tcl   Layout of the common-mode feedback block
# ------------------------------------------------------------------------------

# Run from the project root with the kit's magicrc:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/cmfb.tcl
# Writes build/layout/cmfb/cmfb.mag and one .mag per generated device. Magic
# exits with status 0 even when a script fails, so the old layout goes first
# and a failed run leaves no cmfb.mag behind.

file mkdir build/layout/cmfb
cd build/layout/cmfb
foreach old [glob -nocomplain *.mag *.ext] {file delete $old}

# Device sizes as in the schematic: total width (um), length (um), fingers.
# A matched group shares one finger width and length, and every placement
# follows from these lines. Finger counts are even, since two fingers share a
# drain (xmit has one), sixteen for xmet beside xmjt's 24, 8 to 12 for
# xmda and xmdc, and a multiple of four for the lift sources and the trim pair
# (rows in pairs).
# Keep a finger under about 28 um wide, or its diffusion lies more than 15 um
# from the ring's tap (latch-up rule LU.3); enlarge by fingers or length instead.
set xmfp  {240    2     12}
set xmfn  {240    2     12}
set xmfr  {480    2     24}
set xmbp  {40     4     4}
set xmbn  {40     4     4}
set xmbr  {80     4     8}
set xmgp  {80     20    4}
set xmgn  {80     20    4}
set xmgr  {320    20    16}
set xmgq  {320    20    16}
set xmhp  {10     8     4}
set xmhn  {10     8     4}
set xmkd  {6      16    4}
set xmkr  {6      16    4}
set xmet  {160    2     16}
set xmes  {80     1     8}
set xmer  {80     1     8}
set xmda  {80     4     8}
set xmdc  {120    4     12}
set xmit  {1      2     1}
set xmi1  {80     16    4}
set xmi2  {80     16    4}
set xmm1  {16     20    4}
set xmm2  {16     20    4}
set xmjt  {240    2     24}
set xmja  {40     1     4}
set xmjb  {40     1     4}
set xmpd  {1      0.5   1}
set xmsk  {56     4     4}

# Passive sizes: resistor strip length (um), strips of one snake body and
# strip width (um), MIM side (um). Magic extracts a snake as one resistor whose
# length is the strips' sum less a little at the ends and bends, so the
# schematic carries the extracted length. The kit's MIM generator stops at
# 30 um a side, so the 49.8 um integrator capacitor is four units of half the
# side.
set xrgp  {45.60  12    1.41}
set xrgn  {45.60  12    1.41}
set xrgr  {45.60  12    1.41}
set xrgs  {45.60  12    1.41}
set xrgt  {45.60  12    1.41}
set xrgu  {45.60  12    1.41}
set xrap  {20.31  10    0.35}
set xran  {20.31  10    0.35}
set xrsf  {20.95  12    0.35}
set xcgp  11
set xcgn  11
set xcap  11
set xcan  11
set xcti  24.9

# wiring pitches (um)
set track_pitch  0.8
set trunk_pitch  0.8
set channel_edge 0.8
set well_gap     3.0

# Trunk order, left to right. The trim path's high-impedance nets keep to the
# left of a grounded shield trunk and three quiet trunks, away from the nets
# that swing with the outputs, whose coupling the slow integrator would hold.
set trunks {pd vdd vss vbp vbf vcmref dq jt ea da vcmc it dm vi sf shield sc sr gr vop von sp sn gp gn}
set ports  {vdd vss vop von vcmref vbp vbf vcmc pd}
set probes {sp sn sc sr}

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

# coordinate on Magic's 5 nm grid
proc um {value} {
    return [format %.3fum [expr {round($value * 200.0) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc via1 {x y} {
    square metal1 $x $y 0.16
    square metal2 $x $y 0.16
    square via1   $x $y 0.13
}

proc via2 {x y} {
    square metal2 $x $y 0.185
    square metal3 $x $y 0.25
    square via2   $x $y 0.14
}

proc via3 {x y} {
    square metal3 $x $y 0.25
    square metal4 $x $y 0.25
    square via3   $x $y 0.16
}

# w a finger and l of a matched group, which must agree
proc group {args} {
    lassign [set ::[lindex $args 0]] w l nf
    set unit [list [expr {double($w) / $nf}] $l]
    foreach name $args {
        lassign [set ::$name] w l nf
        if {[list [expr {double($w) / $nf}] $l] ne $unit} {
            error "$name differs from [lindex $args 0] in finger width or length"
        }
    }
    return $unit
}

# pairs of fingers, every other block reversed
proc mirrored {units blocks} {
    set pairs {}
    for {set i 0} {$i < $blocks} {incr i} {
        if {$i % 2} {
            lappend pairs {*}[lreverse $units]
        } else {
            lappend pairs {*}$units
        }
    }
    return $pairs
}

# fingers of a row: a dummy, each pair, a dummy
proc paired {pairs} {
    set fingers {d}
    foreach p $pairs {lappend fingers $p $p}
    lappend fingers d
    return $fingers
}

# fingers that a device holds in a pattern must equal its count
proc holds {fingers letter name {share 1}} {
    set count [llength [lsearch -all $fingers $letter]]
    if {$count * $share != [lindex [set ::$name] 2]} {
        error "the pattern gives $name [expr {$count * $share}] fingers"
    }
}

# channel of horizontal metal1 tracks above the cursor; stubs waiting for it land
proc channel {name nets} {
    global cursor track track_pitch channel_edge waiting
    set y [expr {$cursor + $channel_edge + 0.16}]
    foreach net $nets {
        set track($name,$net) $y
        set y [expr {$y + $track_pitch}]
    }
    set cursor [expr {$y - $track_pitch + 0.16 + $channel_edge}]
    foreach stub $waiting {
        lassign $stub x y0 net
        stub $x $y0 $name $net
    }
    set waiting {}
    set ::below $name
}

# metal2 stub from a via at x y0 to the net's track
proc stub {x y0 channel net} {
    global track reach
    set y1 $track($channel,$net)
    rect metal2 [expr {$x - 0.16}] [expr {min($y0, $y1) - 0.16}] [expr {$x + 0.16}] [expr {max($y0, $y1) + 0.16}]
    via1 $x $y1
    lappend reach($channel,$net) $x
}

# ring's left side to the track of its net
proc ring_stub {x1 y1 y2 net} {
    set y [expr {$y1 + 0.3 * ($y2 - $y1)}]
    via1 $x1 $y
    stub $x1 $y $::below $net
}

# One generator instance holding the fingers of a matched group. Odd strips are
# the common net; an even strip belongs to the device on either side of it, or
# to the common net beside a dummy. Dummies tie gate and outer strip to the
# common net, so signoff's LVS drops them.
proc mos_row {name device w l fingers gates drains common ring x y} {
    set nf [llength $fingers]
    box values [um $x] [um $y] [um $x] [um $y]
    magic::gencell sky130::$device $name w $w l $l nf $nf guard 1 topc 1 botc 1 viagl 80
    lassign [instance list abutment $name] x1 y1 x2 y2
    set cx [expr {($x1 + $x2) / 2.0}]
    set cy [expr {($y1 + $y2) / 2.0}]

    # the generator's finger pitch and top gate contact centre
    set pitch [expr {$l + 0.29}]
    set pad [expr {$cy + $w / 2.0 + 0.275}]

    # source and drain strips
    for {set j 0} {$j <= $nf} {incr j} {
        set net $common
        if {$j % 2 == 0} {
            set owners {}
            foreach i [list [expr {$j - 1}] $j] {
                set letter [lindex $fingers $i]
                if {$i >= 0 && $letter ne "" && $letter ne "d"} {
                    lappend owners $letter
                    set net [dict get $drains $letter]
                }
            }
            if {[llength [lsort -unique $owners]] > 1} {
                error "$name: fingers of two devices share strip $j"
            }
        }
        set sx [expr {$cx + ($j - $nf / 2.0) * $pitch}]
        set sy [expr {$cy - $w / 2.0 + 0.25}]
        via1 $sx $sy
        stub $sx $sy $::below $net
    }

    # gates
    for {set i 0} {$i < $nf} {incr i} {
        set fx [expr {$cx + ($i + 0.5 - $nf / 2.0) * $pitch}]
        set letter [lindex $fingers $i]
        if {$letter ne "d"} {
            via1 $fx [expr {$pad + 0.05}]
            lappend ::waiting [list $fx [expr {$pad + 0.05}] [dict get $gates $letter]]
        } elseif {$i == 0} {
            rect metal1 [expr {$fx - $pitch / 2.0 - 0.115}] [expr {$cy + $w / 2.0 - 0.3}] \
                [expr {$fx - $l / 2.0 + 0.15}] [expr {$pad + 0.115}]
        } else {
            rect metal1 [expr {$fx + $l / 2.0 - 0.15}] [expr {$cy + $w / 2.0 - 0.3}] \
                [expr {$fx + $pitch / 2.0 + 0.115}] [expr {$pad + 0.115}]
        }
    }

    ring_stub $x1 $y1 $y2 $ring
    return [list $x1 $y1 $x2 $y2]
}

# High-resistance poly resistor drawn as one snake body, an even number of
# strips, so both ends sit at the bottom. The generator leaves a snake's end
# contacts on local interconnect alone, so their contacts and metal1 are
# painted here, as the generator draws them on a straight resistor.
proc resistor {name strip strips width end1 end2 x y} {
    box values [um $x] [um $y] [um $x] [um $y]
    set device sky130_fd_pr__res_high_po_[string map {. p} [format %.2f $width]]
    magic::gencell sky130::$device $name l $strip nx $strips snake 1 guard 1 viagl 80
    lassign [instance list abutment $name] x1 y1 x2 y2
    set cx [expr {($x1 + $x2) / 2.0}]
    set cy [expr {($y1 + $y2) / 2.0}]

    # end contacts, 2.16 um long, 0.565 um above the cell's foot, at the foot
    # of the outer strips (pitch: width and 0.48 um)
    set pitch [expr {$width + 0.48}]
    set yb [expr {$y1 + 0.565}]
    set yt [expr {$yb + 2.16}]
    set xa [expr {$cx - ($strips - 1) / 2.0 * $pitch}]
    set xb [expr {$cx + ($strips - 1) / 2.0 * $pitch}]
    foreach {xe net} [list $xa $end1 $xb $end2] {
        rect mcon [expr {$xe - 0.095}] [expr {$yb + 0.085}] [expr {$xe + 0.095}] [expr {$yt - 0.09}]
        rect metal1 [expr {$xe - 0.125}] [expr {$yb + 0.025}] [expr {$xe + 0.125}] [expr {$yt - 0.03}]
        set yv [expr {($yb + $yt) / 2.0}]
        via1 $xe $yv
        stub $xe $yv $::below $net
    }
    ring_stub $x1 $y1 $y2 vss
    return [list $x1 $y1 $x2 $y2]
}

# MIM unit; both plates leave below it on metal2
proc mim {name side top bottom x y} {
    box values [um $x] [um $y] [um $x] [um $y]
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w $side l $side
    lassign [instance list abutment $name] x1 y1 x2 y2
    set cx [expr {($x1 + $x2) / 2.0}]

    # Vias sit 1.9 um below the plate, since other metal3 keeps 1.2 um from the
    # bottom plate and 1.34 um from the MIM (capm.2b, capm.11).
    set ye [expr {$y1 - 1.9}]

    # top plate down on metal4
    rect metal4 [expr {$cx - 0.25}] [expr {$ye - 0.25}] [expr {$cx + 0.25}] [expr {$y1 + 1.0}]
    via3 $cx $ye
    via2 $cx $ye
    stub $cx $ye $::below $top

    # bottom plate down on metal3
    set xb [expr {$cx + 2.5}]
    rect metal3 [expr {$xb - 0.25}] [expr {$ye - 0.25}] [expr {$xb + 0.25}] [expr {$y1 + 0.5}]
    via2 $xb $ye
    stub $xb $ye $::below $bottom

    # the bottom plate's contact strip lies right of the abutment box
    return [list $x1 $y1 [expr {$x2 + 1.46}] $y2]
}

# N-tap ring from the kit's ring procedure, which works in internal units. It
# fills the inside with its substrate type, here the deep n-well, and sets the
# cell's boundary, which is taken away again.
proc ntap_ring {cx cy width height} {
    units internal
    box values [expr {round($cx * 200)}] [expr {round($cy * 200)}] \
        [expr {round($cx * 200)}] [expr {round($cy * 200)}]
    sky130::guard_ring $width $height [dict merge $sky130::ruleset \
        {plus_diff_type nsd plus_contact_type nsc sub_type dnwell viagl 80}]
    units microns
    property FIXED_BBOX ""
}

# ------------------------------------------------------------------------------
# Start
# ------------------------------------------------------------------------------

units microns
snap internal
load cmfb
box values 0 0 0 0

set x0 [expr {[llength $trunks] * $trunk_pitch + 1.5}]
set cursor 0.0
set waiting {}

# ------------------------------------------------------------------------------
# Floorplan, bottom to top
# ------------------------------------------------------------------------------

# error-amplifier loads: diodes interleaved about the centre
lassign [group xmda xmdc] w l
set fingers [paired [mirrored {C A C A C} 2]]
holds $fingers A xmda
holds $fingers C xmdc
channel diodes_s {vss da vcmc}
set b1 [mos_row xdiodes sky130_fd_pr__nfet_01v8 $w $l $fingers {A da C vcmc} {A da C vcmc} vss vss $x0 $cursor]

# power-down pull on vcmc, beside the diodes
lassign $xmpd w l nf
set b2 [mos_row xpull sky130_fd_pr__nfet_01v8 $w $l {P} {P pd} {P vcmc} vss vss \
    [expr {[lindex $b1 2] + $well_gap}] $cursor]

# fixed sink on vcmc, beside the pull
lassign $xmsk w l nf
set fingers [paired [lrepeat [expr {$nf / 2}] K]]
holds $fingers K xmsk
set b3 [mos_row xsink sky130_fd_pr__nfet_01v8 [expr {double($w) / $nf}] $l $fingers {K vbf} {K vcmc} vss vss \
    [expr {[lindex $b2 2] + $well_gap}] $cursor]
set cursor [expr {max([lindex $b1 3], [lindex $b2 3], [lindex $b3 3])}]
channel diodes_g {da vcmc pd vbf}

# trim mirror, common centroid
lassign [group xmm1 xmm2] w l
set fingers [paired [mirrored {M N} [expr {[lindex $xmm1 2] / 2}]]]
holds $fingers M xmm1
holds $fingers N xmm2
channel mirror_s {vss vi dm}
set b [mos_row xmirror sky130_fd_pr__nfet_01v8 $w $l $fingers {M dm N dm} {M vi N dm} vss vss $x0 $cursor]
set cursor [lindex $b 3]
channel mirror_g {dm}

# replica lift return mirror, common centroid
lassign [group xmkd xmkr] w l
set fingers [paired [mirrored {K R} [expr {[lindex $xmkd 2] / 2}]]]
holds $fingers K xmkd
holds $fingers R xmkr
channel return_s {vss dq vcmref}
set b [mos_row xreturn sky130_fd_pr__nfet_01v8 $w $l $fingers {K dq R dq} {K dq R vcmref} vss vss $x0 $cursor]
set cursor [lindex $b 3]
channel return_g {dq}

# tail sources of the amplifier and the steering pair, and the trim tail
channel tails_s {vdd ea jt it}
lassign [group xmet xmjt] w l
set fingers [paired [mirrored {J E J J E J E J J E} 2]]
holds $fingers E xmet
holds $fingers J xmjt
set b1 [mos_row xtails sky130_fd_pr__pfet_01v8 $w $l $fingers {E vbp J vbp} {E ea J jt} vdd vdd $x0 $cursor]
lassign $xmit w l nf
set b2 [mos_row xtrim_tail sky130_fd_pr__pfet_01v8 $w $l {I} {I vbp} {I it} vdd vdd \
    [expr {[lindex $b1 2] + $well_gap}] $cursor]
set cursor [expr {max([lindex $b1 3], [lindex $b2 3])}]
channel tails_g {vbp}

# error amplifier and steering pair, each in its own n-well
channel amplifiers_s {vss vdd ea da vcmc jt}
lassign [group xmes xmer] w l
set fingers [paired [mirrored {S R} [expr {[lindex $xmes 2] / 2}]]]
holds $fingers S xmes
holds $fingers R xmer
set b1 [mos_row xerror_pair sky130_fd_pr__pfet_01v8_lvt $w $l $fingers {S sc R sr} {S da R vcmc} ea ea $x0 $cursor]
lassign [group xmja xmjb] w l
set fingers [paired [mirrored {A B} [expr {[lindex $xmja 2] / 2}]]]
holds $fingers A xmja
holds $fingers B xmjb
set b2 [mos_row xsteer_pair sky130_fd_pr__pfet_01v8_lvt $w $l $fingers {A vi B dm} {A vcmc B vss} jt vdd \
    [expr {[lindex $b1 2] + $well_gap}] $cursor]
set cursor [expr {max([lindex $b1 3], [lindex $b2 3])}]
channel amplifiers_g {sc sr vi dm}

# Integrating trim pair in two rows, the second the first reversed, so both
# devices share the centroid.
lassign [group xmi1 xmi2] w l
set pairs [mirrored {A B} [expr {[lindex $xmi1 2] / 4}]]
set all {}
foreach row {1 2} {
    set fingers [paired $pairs]
    lappend all {*}$fingers
    channel trim${row}_s {it vi dm}
    set b [mos_row xtrim_pair$row sky130_fd_pr__pfet_01v8_lvt $w $l $fingers {A sf B sr} {A vi B dm} it it $x0 $cursor]
    set cursor [lindex $b 3]
    channel trim${row}_g {sf sr}
    set pairs [lreverse $pairs]
}
holds $all A xmi1
holds $all B xmi2

# lift return sinks and follower sinks
channel sinks_s {vss vop von sp sr sn}
lassign [group xmhp xmhn] w l
set fingers [paired [mirrored {P N} [expr {[lindex $xmhp 2] / 2}]]]
holds $fingers P xmhp
holds $fingers N xmhn
set b1 [mos_row xlift_sinks sky130_fd_pr__nfet_01v8 $w $l $fingers {P vbf N vbf} {P vop N von} vss vss $x0 $cursor]
lassign [group xmbp xmbn xmbr] w l
set fingers [paired [mirrored {P R R N} [expr {[lindex $xmbp 2] / 2}]]]
holds $fingers P xmbp
holds $fingers R xmbr
holds $fingers N xmbn
set b2 [mos_row xfollower_sinks sky130_fd_pr__nfet_01v8 $w $l $fingers {P vbf R vbf N vbf} {P sp R sr N sn} vss vss \
    [expr {[lindex $b1 2] + $well_gap}] $cursor]
set cursor [expr {max([lindex $b1 3], [lindex $b2 3])}]
channel sinks_g {vbf}

# Followers with their bodies on their sources: each in its own p-well pocket
# over one deep n-well, parted by n-well bars and closed by an n-tap ring. The
# replica, two units, sits between the two sense followers, so their mean
# shares its centroid.
set ring_edge 1.7
set pocket_gap 2.4
channel followers_s {vdd sp sr sn}
lassign [group xmfp xmfn xmfr] w l
set x [expr {$x0 + $ring_edge}]
set y [expr {$cursor + $ring_edge}]
set pockets {}
foreach {name device source gate} {xfollower_p xmfp sp gp xfollower_r xmfr sr gr xfollower_n xmfn sn gn} {
    set fingers [paired [lrepeat [expr {[lindex [set $device] 2] / 2}] F]]
    holds $fingers F $device
    set b [mos_row $name sky130_fd_pr__nfet_01v8_lvt $w $l $fingers [list F $gate] {F vdd} $source $source $x $y]
    lappend pockets $b
    set x [expr {[lindex $b 2] + $pocket_gap}]
}
set rx1 $x0
set ry1 $cursor
set rx2 [expr {[lindex $pockets end 2] + $ring_edge}]
set ry2 [expr {[lindex $pockets 0 3] + $ring_edge}]
ntap_ring [expr {($rx1 + $rx2) / 2.0}] [expr {($ry1 + $ry2) / 2.0}] \
    [expr {$rx2 - $rx1}] [expr {$ry2 - $ry1}]

# The n-well band reaches 1 um either side of the tap ring, so it overlaps the
# deep n-well's edge by 0.5 um outside and 1.5 um inside (0.4 and 1.03 needed).
rect dnwell [expr {$rx1 - 0.5}] [expr {$ry1 - 0.5}] [expr {$rx2 + 0.5}] [expr {$ry2 + 0.5}]
rect nwell [expr {$rx1 - 1.0}] [expr {$ry1 - 1.0}] [expr {$rx2 + 1.0}] [expr {$ry1 + 1.0}]
rect nwell [expr {$rx1 - 1.0}] [expr {$ry2 - 1.0}] [expr {$rx2 + 1.0}] [expr {$ry2 + 1.0}]
rect nwell [expr {$rx1 - 1.0}] [expr {$ry1 - 1.0}] [expr {$rx1 + 1.0}] [expr {$ry2 + 1.0}]
rect nwell [expr {$rx2 - 1.0}] [expr {$ry1 - 1.0}] [expr {$rx2 + 1.0}] [expr {$ry2 + 1.0}]

# n-well bars between the pockets
foreach left [lrange $pockets 0 end-1] right [lrange $pockets 1 end] {
    rect nwell [expr {[lindex $left 2] + 0.7}] $ry1 [expr {[lindex $right 0] - 0.7}] $ry2
}
ring_stub $rx1 $ry1 $ry2 vdd
set cursor [expr {$ry2 + 1.0}]
channel followers_g {gp gr gn}

# Lift sources in four rows of finger pairs: the two sense units (P, N), the
# four replica units (R) and the four units of the replica's copy (Q). The
# last two rows are the first two reversed, so every device's centroid is the
# array's centre.
lassign [group xmgp xmgn xmgr xmgq] w l
set halves {{R Q P Q R} {Q R N R Q}}
set rows [concat $halves [lmap pairs [lreverse $halves] {lreverse $pairs}]]
set lifts {P gp N gn R gr Q dq}
set all {}
set row 0
foreach pairs $rows {
    incr row
    set fingers [paired $pairs]
    lappend all {*}$fingers
    set nets {vdd}
    foreach letter [lsort -unique $pairs] {lappend nets [dict get $lifts $letter]}
    channel lift${row}_s $nets
    set b [mos_row xlift$row sky130_fd_pr__pfet_01v8 $w $l $fingers {P vbp N vbp R vbp Q vbp} $lifts vdd vdd $x0 $cursor]
    set cursor [lindex $b 3]
    channel lift${row}_g {vbp}
}
foreach {letter name} {P xmgp N xmgn R xmgr Q xmgq} {holds $all $letter $name}

# Lift, averaging and trim resistors; lift bypass, averaging and integrator
# capacitors. The four replica lift resistors flank the two sense ones.
# The trim nets take the lowest tracks, so that no stub of a net that swings
# with the outputs crosses them, and a ground track parts vi from sf.
channel passives_s {vi vss sf gr vcmref sc vop gp gn von sp sn}
set x $x0
set tops {}
foreach {name end1 end2} {xrgr gr vcmref xrgp gp vop xrgs gr vcmref xrgt gr vcmref xrgn gn von xrgu gr vcmref
                          xrap sp sc xran sn sc xrsf sc sf} {
    lassign [set $name] strip strips width
    set b [resistor $name $strip $strips $width $end1 $end2 $x $cursor]
    set x [expr {[lindex $b 2] + 1.5}]
    lappend tops [lindex $b 3]
}
set x [expr {$x + 1.0}]
foreach {name top bottom} {xcgp gp vop xcgn gn von xcap sp sc xcan sn sc} {
    set b [mim $name [set $name] $top $bottom $x [expr {$cursor + 2.6}]]
    set x [expr {[lindex $b 2] + 2.0}]
    lappend tops [lindex $b 3]
}

# integrator capacitor, four units in parallel
foreach name {xcti1 xcti2 xcti3 xcti4} {
    set b [mim $name $xcti vi vss $x [expr {$cursor + 2.6}]]
    set x [expr {[lindex $b 2] + 2.0}]
    lappend tops [lindex $b 3]
}
set cursor [tcl::mathfunc::max {*}$tops]

# ------------------------------------------------------------------------------
# Tracks, trunks and labels
# ------------------------------------------------------------------------------

foreach key [array names reach] {
    lassign [split $key ,] name net
    set xt [expr {0.5 + [lsearch $trunks $net] * $trunk_pitch}]
    set y $track($key)
    set xs [lsort -real $reach($key)]
    rect metal1 [expr {$xt - 0.16}] [expr {$y - 0.16}] [expr {[lindex $xs end] + 0.16}] [expr {$y + 0.16}]
    via1 $xt $y
    lappend rungs($net) $y
}

# shield trunk, tied to every ground track that crosses it
set xt [expr {0.5 + [lsearch $trunks shield] * $trunk_pitch}]
foreach y $rungs(vss) {via1 $xt $y}
set rungs(shield) $rungs(vss)

foreach net $trunks {
    set xt [expr {0.5 + [lsearch $trunks $net] * $trunk_pitch}]
    set ys [lsort -real $rungs($net)]
    set y1 [lindex $ys 0]
    set y2 [lindex $ys end]
    rect metal2 [expr {$xt - 0.16}] [expr {$y1 - 0.16}] [expr {$xt + 0.16}] [expr {$y2 + 0.16}]
    set middle($net) [list $xt [expr {($y1 + $y2) / 2.0}]]
}

foreach net [concat $ports $probes] {
    lassign $middle($net) x y
    box values [um $x] [um $y] [um $x] [um $y]
    label $net c metal2
}
set index 1
foreach net $ports {
    port $net make $index
    incr index
}

writeall force
quit -noprompt
