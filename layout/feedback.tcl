# ------------------------------------------------------------------------------
# feedback.tcl   Layout of the capacitive feedback network
# ------------------------------------------------------------------------------

# Run from the project root with the kit's magicrc:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/feedback.tcl
# Writes feedback.mag, one .mag per generated device and feedback.gds under
# build/layout/feedback. Magic exits 0 even when a script fails, so the old
# outputs go first and a failed run leaves no feedback.mag behind.

# capacitor sides (um)
set mim_side(unit) 15.66
set mim_side(fb)   15.70
set mim_side(ff)   12.89

# Reset resistor segments: strips and strip length of each snake. Magic
# extracts 3.5 um less than the strips' sum, so 20.58 um strips give 120 um.
set res_snake {6 20.58}

# array pitch and gaps (um)
set col_pitch 19.0
set row_gap   1.2
set chan_gap  4.4

# Array columns 1 to 5 between dummy columns 0 and 6; rows r0 over r1
# between dummy rows. Each side's input units share the array's centroid,
# and its feedback unit sits in the centre column. The units of r0 leave
# their bottom plates upwards, those of r1 downwards.
#             name   column row top  bottom side
set units {
              xcip3  1      r0  sump bank2p unit
              xcip1  1      r1  sump inp    unit
              xcin3  2      r0  sumn bank2n unit
              xcin1  2      r1  sumn inn    unit
              xcfp   3      r0  sump outn   fb
              xcfn   3      r1  sumn outp   fb
              xcin4  4      r0  sumn bank2n unit
              xcin2  4      r1  sumn bank1n unit
              xcip4  5      r0  sump bank2p unit
              xcip2  5      r1  sump bank1p unit
}

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

# coordinate on Magic's 5 nm grid
proc g {v} {
    return [format %.3fum [expr {0.005 * round($v / 0.005)}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [g [expr {min($x1, $x2)}]] [g [expr {min($y1, $y2)}]] \
        [g [expr {max($x1, $x2)}]] [g [expr {max($y1, $y2)}]]
    paint $layer
}

proc pad {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# vias with their metal pads, and stacks of them
proc v1 {x y {dir ""}} {
    pad via1 $x $y 0.13
    set hx [expr {$dir eq "v" ? 0.13 : 0.16}]
    set hy [expr {$dir eq "h" ? 0.13 : 0.16}]
    foreach layer {metal1 metal2} {
        rect $layer [expr {$x - $hx}] [expr {$y - $hy}] [expr {$x + $hx}] [expr {$y + $hy}]
    }
}
proc v2 {x y} {pad via2 $x $y 0.14; pad metal2 $x $y 0.185; pad metal3 $x $y 0.25}
proc v3 {x y} {pad via3 $x $y 0.16; pad metal3 $x $y 0.25; pad metal4 $x $y 0.25}
proc up {x y from to} {
    foreach level {1 2 3} {
        if {$level >= $from && $level < $to} {v$level $x $y}
    }
}

# wire of a given width along a path of points
proc wire {layer width args} {
    set h [expr {$width / 2.0}]
    foreach {x1 y1} [lrange $args 0 end-2] {x2 y2} [lrange $args 2 end] {
        rect $layer [expr {min($x1, $x2) - $h}] [expr {min($y1, $y2) - $h}] \
            [expr {max($x1, $x2) + $h}] [expr {max($y1, $y2) + $h}]
    }
}

# ------------------------------------------------------------------------------
# Start
# ------------------------------------------------------------------------------

file delete -force build/layout/feedback
file mkdir build/layout/feedback
cd build/layout/feedback
units microns
snap internal
load feedback
box values 0 0 0 0

# ------------------------------------------------------------------------------
# Capacitor array
# ------------------------------------------------------------------------------

# Row bottoms: dummies d0, r1, r0, dummies d3. The tallest plate sets the
# row height; the channels of the summing nodes lie above r0 and below r1.
set plate_h [expr {$mim_side(fb) + 0.4}]
set row(d0) 0.0
set row(r1) [expr {$plate_h + $chan_gap}]
set row(r0) [expr {$row(r1) + $plate_h + $row_gap}]
set row(d3) [expr {$row(r0) + $plate_h + $chan_gap}]
set array_top [expr {$row(d3) + $mim_side(unit) + 0.4}]
set array_right [expr {6 * $col_pitch + $mim_side(unit) + 1.86}]

# The generator puts the plate's lower left corner at the box. The top plate
# is metal4 over the MIM, the bottom plate metal3, raised to a metal4 strip
# on the plate's right edge.
proc mim {name s x y} {
    box values [g $x] [g $y] [g $x] [g $y]
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w $s l $s
    set ::cap($name) [list $x $y $s]
}

# top plate metal4 and bottom plate strip of a unit
proc top_plate {name} {
    lassign $::cap($name) x y s
    return [list [expr {$x + 0.395}] [expr {$y + 0.395}] [expr {$x + $s + 0.005}] [expr {$y + $s + 0.005}]]
}
proc strip_x {name} {
    lassign $::cap($name) x y s
    return [expr {$x + $s + 1.6}]
}

foreach {name col r top bottom kind} $units {
    mim $name $mim_side($kind) [expr {$col * $col_pitch}] $row($r)
    set unit_at($col,$r) $name
}

# Dummy ring: both plates and the strip joined on metal4, on vss
set n 0
foreach r {d0 r1 r0 d3} {
    for {set col 0} {$col < 7} {incr col} {
        if {[info exists unit_at($col,$r)]} continue
        set name xdum[incr n]
        mim $name $mim_side(unit) [expr {$col * $col_pitch}] $row($r)
        set unit_at($col,$r) $name
        lassign [top_plate $name] x1 y1 x2 y2
        rect metal4 $x2 [expr {$y1 + 1.0}] [expr {[strip_x $name] + 0.24}] [expr {$y2 - 1.0}]
    }
}

# Column shields: vss metal4 in every gap between columns, between the
# strip of one unit and the top plate of the next, through r0 and r1.
set shield_w 1.0
set shield_y1 [expr {$row(r1) - 1.45}]
set shield_y2 [expr {$row(r0) + $plate_h + 1.45}]
for {set col 0} {$col < 6} {incr col} {
    set xs [expr {$col * $col_pitch + $mim_side(fb) + 2.25}]
    rect metal4 $xs $shield_y1 [expr {$xs + $shield_w}] $shield_y2
    set shield_x($col) [expr {$xs + $shield_w / 2.0}]
}

# dummies of the side columns to the shield beside them
foreach r {r1 r0} {
    lassign [top_plate $unit_at(0,$r)] x1 y1 x2 y2
    rect metal4 $x2 [expr {$y1 + 1.0}] $shield_x(0) [expr {$y2 - 1.0}]
    lassign [top_plate $unit_at(6,$r)] x1 y1 x2 y2
    rect metal4 $shield_x(5) [expr {$y1 + 1.0}] $x1 [expr {$y2 - 1.0}]
}

# ------------------------------------------------------------------------------
# Summing-node groups
# ------------------------------------------------------------------------------

# Each group is drawn in its own frame: u is x, and v runs from the trunk
# outwards, up for sump and down for sumn.
proc at {v} {return [expr {$::ty + $::s * $v}]}
proc lrect {layer u1 v1 u2 v2} {rect $layer $u1 [at $v1] $u2 [at $v2]}
proc lup {u v from to} {up $u [at $v] $from $to}
proc lwire {layer width args} {
    set points {}
    foreach {u v} $args {lappend points $u [at $v]}
    wire $layer $width {*}$points
}

# Places a MOS from the generator without its own n-well, its diffusion's
# lower left corner at u v in the frame, gate pads "up" or "down" in it.
proc mos {name type w l nf u v pads} {
    set pfet [string match p* $type]
    set global_up [expr {($pads eq "up") == ($::s > 0)}]
    set ext [expr {$pfet ? 0.485 : 0.44}]
    set y [expr {$::s > 0 ? [at $v] : [at [expr {$v + $w}]]}]
    set y [expr {$global_up ? $y - 0.13 : $y - $ext}]
    box values [g $u] [g $y] [g $u] [g $y]
    magic::gencell sky130::sky130_fd_pr__$type $name w $w l $l nf $nf guard 0 \
        topc $global_up botc [expr {!$global_up}] dev_sub_type ""
    set ::dev($name) [list $u $v $w $l $nf $pfet $pads]
}

# strip k, finger i and gate pad of a device in the frame
proc strip {name k} {
    lassign $::dev($name) u v w l
    return [expr {$u + 0.145 + $k * ($l + 0.29)}]
}
proc finger {name i} {
    lassign $::dev($name) u v w l
    return [expr {$u + 0.29 + $l / 2.0 + $i * ($l + 0.29)}]
}
proc pad_v {name} {
    lassign $::dev($name) u v w l nf pfet pads
    set off [expr {$pfet ? 0.32 : 0.275}]
    return [expr {$pads eq "up" ? $v + $w + $off : $v - $off}]
}
proc right {name} {
    lassign $::dev($name) u v w l nf
    return [expr {$u + $nf * ($l + 0.29) + 0.29}]
}
proc mid {name} {
    lassign $::dev($name) u v w
    return [expr {$v + $w / 2.0}]
}

# gate of finger i to strip k, on metal1
proc tie {name i k} {
    lassign $::dev($name) u v w l nf pfet pads
    set pv [pad_v $name]
    set edge [expr {$pads eq "up" ? $v + $w - 0.1 : $v + 0.1}]
    set far [expr {[strip $name $k] + ([strip $name $k] > [finger $name $i] ? 0.115 : -0.115)}]
    lrect metal1 $far [expr {$pv - 0.115}] [finger $name $i] [expr {$pv + 0.115}]
    lrect metal1 [expr {[strip $name $k] - 0.115}] $pv [expr {[strip $name $k] + 0.115}] $edge
}

# all gate pads joined on metal1, and the point to take them from
proc gates {name} {
    lassign $::dev($name) u v w l nf
    set pv [pad_v $name]
    lrect metal1 [expr {[finger $name 0] - 0.145}] [expr {$pv - 0.115}] \
        [expr {[finger $name [expr {$nf - 1}]] + 0.145}] [expr {$pv + 0.115}]
    return [list [expr {([finger $name 0] + [finger $name [expr {$nf - 1}]]) / 2.0}] $pv]
}

# n-tap centred at u v, with its local interconnect
proc ntap {u v} {
    lrect nsd [expr {$u - 0.145}] [expr {$v - 0.205}] [expr {$u + 0.145}] [expr {$v + 0.205}]
    lrect nsc [expr {$u - 0.085}] [expr {$v - 0.085}] [expr {$u + 0.085}] [expr {$v + 0.085}]
    lrect locali [expr {$u - 0.085}] [expr {$v - 0.165}] [expr {$u + 0.085}] [expr {$v + 0.165}]
}

# n-well around a device's diffusion
proc well {name {u1 ""} {v1 ""} {u2 ""} {v2 ""}} {
    lassign $::dev($name) u v w
    set box [list [expr {$u - 0.18}] [expr {$v - 0.18}] [expr {[right $name] + 0.18}] [expr {$v + $w + 0.18}]]
    foreach i {0 1} extra [list $u1 $v1] {
        if {$extra ne ""} {lset box $i [expr {min([lindex $box $i], $extra - 0.18)}]}
    }
    foreach i {2 3} extra [list $u2 $v2] {
        if {$extra ne ""} {lset box $i [expr {max([lindex $box $i], $extra + 0.18)}]}
    }
    lrect nwell {*}$box
    return $box
}

# A summing node's well holds its reset switch and the first device of its
# pseudo-resistor, on one tap between them: xs-device, tap, xr-device, and
# the gate of the xr-device on its far strip. The outer end of each stack is
# drawn the same way on the output. Returns the tap's centre.
proc end_well {xs xr u v} {
    mos $xs pfet_01v8_lvt 1 0.35 1 $u $v down
    set ut [expr {$u + 0.93 + 0.27 + 0.145}]
    ntap $ut [expr {$v + 0.205}]
    mos $xr pfet_01v8_hvt 0.42 1 1 [expr {$ut + 0.145 + 0.27}] $v down
    tie $xr 0 1
    lrect locali [expr {[strip $xs 1] - 0.085}] [expr {$v + 0.125}] [expr {[strip $xr 0] + 0.085}] [expr {$v + 0.295}]
    lrect viali [expr {$ut - 0.085}] [expr {$v + 0.12}] [expr {$ut + 0.085}] [expr {$v + 0.29}]
    lassign [well $xs] a1 b1 a2 b2
    lrect nwell [expr {$ut - 0.325}] $b1 [expr {[right $xr] + 0.18}] [expr {$b1 + 0.84}]
    return [list $ut [expr {$v + 0.205}]]
}

# pseudo-resistor pair: two fingers on one source strip, each gate on its
# drain, tap beyond the source
proc pair_well {name u v} {
    mos $name pfet_01v8_hvt 0.42 1 2 $u $v down
    tie $name 0 0
    tie $name 1 2
    set ut [strip $name 1]
    set vt [expr {$v + 0.42 + 0.27 + 0.205}]
    ntap $ut $vt
    lrect locali [expr {$ut - 0.085}] [expr {$v + 0.2}] [expr {$ut + 0.085}] $vt
    return [well $name "" "" "" [expr {$vt + 0.205}]]
}

# reset switch with its tap beside the source strip (side "left" or "right"),
# or two switches on a shared source with the tap beyond it
proc switch_well {name nf u v pads {side ""}} {
    mos $name pfet_01v8_lvt 1 0.35 $nf $u $v $pads
    if {$nf == 2} {
        set ut [strip $name 1]
        set vt [expr {$pads eq "up" ? $v - 0.475 : $v + 1.475}]
        ntap $ut $vt
        lrect locali [expr {$ut - 0.085}] [expr {$v + 0.5}] [expr {$ut + 0.085}] $vt
        return [well $name "" [expr {$vt - 0.205}] "" [expr {$vt + 0.205}]]
    }
    set k [expr {$side eq "left" ? 0 : 1}]
    set ut [expr {$side eq "left" ? $u - 0.415 : [right $name] + 0.415}]
    ntap $ut [expr {$v + 0.5}]
    lrect locali [expr {min($ut, [strip $name $k]) - 0.085}] [expr {$v + 0.415}] \
        [expr {max($ut, [strip $name $k]) + 0.085}] [expr {$v + 0.585}]
    return [well $name [expr {$ut - 0.145}] "" [expr {$ut + 0.145}] ""]
}

# Reset-path resistors: one snake each of high-resistance poly, stacked on
# shared ring sides and turned so that both ends face the reset switches
# on their right; the rings are tied on the left. The generator leaves the
# ends on local interconnect only. Returns the rings' box and the v of the
# chain's two ends.
proc resistors {names strips length u v} {
    set height [expr {($strips - 1) * 0.83 + 1.48}]
    set x1 [expr {$u + $length + 1.13 - 2.665}]
    set x2 [expr {$u + $length + 1.13 - 0.625}]
    set i 0
    foreach name $names {
        set vb [expr {$v + $i * $height}]
        box values [g $u] -1000um [g $u] -1000um
        magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 $name l $length nx $strips snake 1 guard 1 viagt 80
        select cell $name
        rotate 270
        lassign [instance list abutment $name] a1 b1 a2 b2
        set y [expr {$::s > 0 ? [at $vb] : [at $vb] - $height}]
        move e [g [expr {$u - $a1}]]
        move n [g [expr {$y - $b1}]]
        select clear
        foreach ve [list [expr {$vb + 0.74}] [expr {$vb + $height - 0.74}]] {
            lrect viali [expr {$x1 + 0.03}] [expr {$ve - 0.085}] [expr {$x2 - 0.03}] [expr {$ve + 0.085}]
            lrect metal1 $x1 [expr {$ve - 0.145}] $x2 [expr {$ve + 0.145}]
        }
        if {$i > 0} {
            lrect metal1 [expr {$x2 - 0.4}] [expr {$vb - 0.74}] $x2 [expr {$vb + 0.74}]
        }
        incr i
    }
    return [list [list $u $v [expr {$u + $length + 1.13}] [expr {$v + $i * $height}]] \
        [expr {$v + 0.74}] [expr {$v + $i * $height - 0.74}]]
}

# One group, its frame set by s and ty. Right to left: the stack tower
# (summing node's well at the trunk, four pair wells, output's well), the
# pupb line, the reset column and the resistors. Returns the taps of the
# summing node and the output, the pupb line's u, the resistors' rings and
# the farthest gate pad.
proc group {sfx} {
    set ur -1.8
    set uw [expr {$ur - 3.34}]

    # stack tower
    set sum_tap [end_well xs1$sfx xr${sfx}a1 $uw -0.205]
    set v 2.425
    set prev xr${sfx}a1
    for {set k 1} {$k <= 4} {incr k} {
        set name xr${sfx}w$k
        pair_well $name [expr {$ur - 2.87}] $v
        set u [expr {$k % 2 ? [strip $name 2] : [strip $name 0]}]
        lwire metal1 0.23 $u [mid $prev] $u [mid $name]
        set prev $name
        set v [expr {$v + 2.73}]
    }
    set out_tap [end_well xs8$sfx xr${sfx}b5 $uw $v]
    lwire metal1 0.23 [strip $prev 2] [mid $prev] [strip $prev 2] [mid xr${sfx}b5]
    set v_top $v

    # reset column
    set uc [expr {$ur - 6.87}]
    set us [expr {$ur - 7.51}]
    switch_well xs2$sfx 2 $uc -0.205 up
    switch_well xs4$sfx 1 $us -3.515 down left
    switch_well xs6$sfx 2 $uc $v_top down

    # resistors, the chain's ends level with the two switches' sources
    lassign $::res_snake strips length
    set names [lmap k {1 2 3 4} {set k xr$k$sfx}]
    lassign [resistors $names $strips $length [expr {$ur - 9.3 - $length - 1.13}] -3.755] ring v1 v2
    switch_well xs5$sfx 1 $us [expr {$v2 - 0.5}] up left
    foreach sw [list xs4$sfx xs5$sfx] {
        lwire metal1 0.23 [expr {[lindex $ring 2] - 1.0}] [mid $sw] [strip $sw 0] [mid $sw]
    }
    lwire metal1 0.23 [strip xs2$sfx 2] [mid xs2$sfx] [strip xs1$sfx 0] [mid xs1$sfx]
    lwire metal1 0.23 [strip xs2$sfx 0] [mid xs2$sfx] [strip xs4$sfx 1] [mid xs4$sfx]
    lwire metal1 0.23 [strip xs6$sfx 2] [mid xs6$sfx] [strip xs8$sfx 0] [mid xs8$sfx]
    lwire metal1 0.23 [strip xs6$sfx 0] [mid xs6$sfx] [strip xs5$sfx 1] [mid xs5$sfx]

    # gates to the pupb line
    set upb [expr {$ur - 4.32}]
    set pads {}
    foreach name [list xs1$sfx xs4$sfx xs5$sfx xs8$sfx] {
        lappend pads [list [finger $name 0] [pad_v $name]]
    }
    foreach name [list xs2$sfx xs6$sfx] {
        lappend pads [gates $name]
    }
    set far 0
    foreach p $pads {
        lassign $p u v
        lup $u $v 1 3
        lwire metal3 0.3 $u $v $upb $v
        set far [expr {max($far, $v)}]
    }
    return [list $sum_tap $out_tap $upb $ring $far]
}

# ------------------------------------------------------------------------------
# Groups and channels
# ------------------------------------------------------------------------------

# the groups of sump and sumn, each at its trunk
set chan(sump) [list [expr {$row(r0) + $plate_h}] 1]
set chan(sumn) [list $row(r1) -1]
foreach {net sfx out} {sump p outn sumn n outp} {
    lassign $chan($net) y0 s
    set ty [expr {$y0 + $s * 2.2}]
    lassign [group $sfx] sum_tap out_tap upb ring($sfx) far
    set tap($net) [list [lindex $sum_tap 0] [at [lindex $sum_tap 1]]]
    set tap($out) [list [lindex $out_tap 0] [at [lindex $out_tap 1]]]
    up {*}$tap($net) 1 4
    up {*}$tap($out) 1 3
    lappend pupb_ys [at $far]
}

# pupb line from group to group
rect metal3 [expr {$upb - 0.15}] [lindex $pupb_ys 1] [expr {$upb + 0.15}] [lindex $pupb_ys 0]

# Summing-node channels. Each trunk runs on metal4 beside a vss metal4 line
# on the units' side; the dummy row lies on the other side. Where a
# bottom-plate exit crosses below, a vss metal3 patch lies between them;
# a shield along the whole run would add 8 fF to the summing node. The
# patches keep 1.34 um from every MIM (capm.11). Offsets from the row's edge.
set stub_w 1.0
set shield_x1 -1.3
foreach net {sump sumn} {
    lassign $chan($net) y0 s
    set stubs {}
    foreach {name col r top bottom kind} $units {
        if {$top eq $net && (($s > 0 && $r eq "r0") || ($s < 0 && $r eq "r1"))} {
            lassign [top_plate $name] x1 y1 x2 y2
            set xc [expr {($x1 + $x2) / 2.0}]
            lappend stubs $xc
            set yp [expr {$s > 0 ? $y2 : $y1}]
            rect metal4 [expr {$xc - $stub_w / 2}] $yp [expr {$xc + $stub_w / 2}] [expr {$y0 + $s * 2.35}]
        }
    }
    set trunk_x2 [expr {[lindex [lsort -real $stubs] end] + $stub_w / 2}]
    foreach {name col r top bottom kind} $units {
        if {($s > 0) == ($r eq "r0")} {
            set xe [expr {[lindex $cap($name) 0] + [lindex $cap($name) 2] + 0.75}]
            rect metal3 [expr {$xe - 1.5}] [expr {$y0 + $s * 1.2}] [expr {$xe + 1.5}] [expr {$y0 + $s * 3.2}]
            v3 $xe [expr {$y0 + $s * 1.4}]
        }
    }
    rect metal4 [lindex $tap($net) 0] [expr {$y0 + $s * 2.05}] $trunk_x2 [expr {$y0 + $s * 2.35}]

    # line, cut where the stubs cross it
    set x $shield_x1
    foreach xc [lsort -real $stubs] {
        rect metal4 $x [expr {$y0 + $s * 1.2}] [expr {$xc - $stub_w / 2 - 0.3}] [expr {$y0 + $s * 1.55}]
        set x [expr {$xc + $stub_w / 2 + 0.3}]
    }
    rect metal4 $x [expr {$y0 + $s * 1.2}] $array_right [expr {$y0 + $s * 1.55}]

    # Line to the dummy row past the trunk's end, and under the trunk on a
    # patch in the first column, since the stubs cut the line into pieces.
    set r [expr {$s > 0 ? "d3" : "d0"}]
    lassign [top_plate $unit_at(6,$r)] x1 y1 x2 y2
    set xc [expr {($x1 + $x2) / 2.0}]
    rect metal4 [expr {$xc - 1.0}] [expr {$y0 + $s * 1.4}] [expr {$xc + 1.0}] [expr {$s > 0 ? $y1 : $y2}]
    lassign [top_plate $unit_at(0,$r)] x1 y1 x2 y2
    set xc [expr {($x1 + $x2) / 2.0}]
    rect metal3 [expr {$xc - 1.5}] [expr {$y0 + $s * 1.2}] [expr {$xc + 1.5}] [expr {$y0 + $s * 3.2}]
    v3 $xc [expr {$y0 + $s * 1.4}]
    v3 $xc [expr {$y0 + $s * 2.95}]
    rect metal4 [expr {$xc - 1.0}] [expr {$y0 + $s * 2.95}] [expr {$xc + 1.0}] [expr {$s > 0 ? $y1 : $y2}]
}

# dummy rows joined along their row
foreach r {d3 d0} {
    for {set col 0} {$col < 6} {incr col} {
        lassign [top_plate $unit_at($col,$r)] x1 y1 x2 y2
        lassign [top_plate $unit_at([expr {$col + 1}],$r)] u1 v1 u2 v2
        rect metal4 $x2 [expr {$y1 + 2.0}] $u1 [expr {$y1 + 4.0}]
    }
}

# bridges between the rows, where both units of a column share a top plate
foreach {name col r top bottom kind} $units {
    set top_of($col,$r) $top
}
for {set col 1} {$col < 6} {incr col} {
    if {$top_of($col,r0) ne $top_of($col,r1)} continue
    lassign [top_plate $unit_at($col,r1)] x1 y1 x2 y2
    lassign [top_plate $unit_at($col,r0)] u1 v1 u2 v2
    set xc [expr {($x1 + $x2) / 2.0}]
    rect metal4 [expr {$xc - 1.0}] $y2 [expr {$xc + 1.0}] $v1
}

# Bottom-plate exits on metal2, beside the MIM and under the channel's
# patches, to the band above or below the array.
set exit_len 2.0
set exits {}
foreach {name col r top bottom kind} $units {
    lassign $cap($name) x y s
    set xe [expr {$x + $s + 0.75}]
    if {$r eq "r0"} {
        set ye [expr {$y + $s}]
        set yend [expr {$array_top + $exit_len}]
    } else {
        set ye [expr {$y + 0.4}]
        set yend [expr {-$exit_len}]
    }
    v2 $xe $ye
    rect metal2 [expr {$xe - 0.15}] $ye [expr {$xe + 0.15}] $yend
    lappend exits [list $xe $yend $bottom]
}


# ------------------------------------------------------------------------------
# Bands of switches, drivers and pulls
# ------------------------------------------------------------------------------

# Above and below the array, each band in the frame of the array's edge: a
# channel of metal2 tracks, then a row of devices in their own rings. Every
# terminal leaves on a metal3 stub to its track; pins(band) collects them.

# A ringed device from the generator, lower left corner of its ring at u v.
# Source and drain leave on metal2 bars across the strips, the gate from
# its pads, the ring from its left side.
proc ringed {name type w l nf u v nets} {
    lassign $nets drain gate source ring
    set wf [expr {double($w) / $nf}]

    # drawn aside first, then moved to the first place where each of its
    # pins keeps 0.8 um from every pin already in the band
    box values [g $u] -1000um [g $u] -1000um
    magic::gencell sky130::sky130_fd_pr__$type $name w $wf l $l nf $nf guard 1 \
        topc 1 botc 1 viagl 80 viagr 80
    lassign [instance list abutment $name] x1 y1 x2 y2
    set width [expr {$x2 - $x1}]
    set height [expr {$y2 - $y1}]
    set offsets [list -0.8 [expr {$width / 2.0}] [expr {$width + 0.3}]]
    if {$ring ne $source} {lappend offsets -1.6}
    while {[lsearch -exact [lmap o $offsets {clear [expr {$u + $o}]}] 0] >= 0} {
        set u [expr {$u + 0.1}]
    }
    set y [expr {$::s > 0 ? [at $v] : [at $v] - $height}]
    select cell $name
    move e [g [expr {$u - $x1}]]
    move n [g [expr {$y - $y1}]]
    select clear
    lassign [instance list abutment $name] x1 y1 x2 y2
    set cx [expr {($x1 + $x2) / 2.0}]
    set cy [expr {($y1 + $y2) / 2.0}]
    set pitch [expr {$nf > 1 && $l < 0.19 ? 0.48 : $l + 0.29}]
    set off [expr {[string match p* $type] ? 0.32 : 0.275}]

    # source on the even strips, drain on the odd ones
    set q [expr {$wf < 1 ? 0 : $wf / 4.0}]
    foreach net [list $source $drain] first {0 1} dy [list $q [expr {-$q}]] {
        set xs {}
        for {set k $first} {$k <= $nf} {incr k 2} {
            set x [expr {$cx + ($k - $nf / 2.0) * $pitch}]
            v1 $x [expr {$cy + $dy}] v
            lappend xs $x
        }
        set xp [expr {$first ? $x2 + 0.3 : $x1 - 0.8}]
        set xs [lsort -real [concat $xs $xp]]
        rect metal2 [lindex $xs 0] [expr {$cy + $dy - 0.15}] [lindex $xs end] [expr {$cy + $dy + 0.15}]
        pin $xp [expr {$cy + $dy}] $net
    }

    # gate pads on both ends, joined on metal1 and taken from the middle
    set f0 [expr {$cx - ($nf - 1) / 2.0 * $pitch}]
    foreach yp [list [expr {$cy - $wf / 2.0 - $off}] [expr {$cy + $wf / 2.0 + $off}]] {
        rect metal1 [expr {$f0 - 0.145}] [expr {$yp - 0.115}] [expr {2 * $cx - $f0 + 0.145}] [expr {$yp + 0.115}]
        v1 $cx $yp h
        v2 $cx $yp
    }
    rect metal3 [expr {$cx - 0.15}] [expr {$cy - $wf / 2.0 - $off}] [expr {$cx + 0.15}] [expr {$cy + $wf / 2.0 + $off}]
    pin $cx [expr {$cy - $::s * ($wf / 2.0 + $off)}] $gate m3

    # ring, on the source's bar where they share a net
    if {$ring eq $source} {
        v1 $x1 [expr {$cy + $q}] v
    } else {
        v1 $x1 [expr {$cy - 0.3}] v
        rect metal2 [expr {$x1 - 1.6}] [expr {$cy - 0.45}] $x1 [expr {$cy - 0.15}]
        pin [expr {$x1 - 1.6}] [expr {$cy - 0.3}] $ring
    }
    return [list $x1 $y1 $x2 $y2]
}

# whether x keeps 0.8 um from every pin already in the band
proc clear {x} {
    foreach p $::pins($::band) {
        if {abs([lindex $p 0] - $x) < 0.8} {return 0}
    }
    return 1
}

# pin on metal2 (or metal3) to be taken to its net's track
proc pin {x y net {layer m2}} {
    lappend ::pins($::band) [list $x $y $net $layer]
}

# Feed-forward capacitor: the bottom plate leaves on metal2 beside the MIM,
# the top plate on a metal4 tab beyond the plate, where metal3 may lie.
proc ff_cap {name top bottom u v} {
    set side $::mim_side(ff)
    set y [expr {$::s > 0 ? [at $v] : [at $v] - $side - 0.4}]
    mim $name $side $u $y
    lassign [top_plate $name] x1 y1 x2 y2
    set xe [expr {$u + $side + 0.75}]
    set ye [expr {$::s > 0 ? $y + 0.4 : $y + $side}]
    set yt [expr {$::s > 0 ? $y - 1.7 : $y + $side + 2.1}]
    v2 $xe $ye
    rect metal2 [expr {$xe - 0.15}] $ye [expr {$xe + 0.15}] $yt
    pin $xe $yt $bottom
    set xt [expr {($x1 + $x2) / 2.0}]
    rect metal4 [expr {$xt - 0.5}] $yt [expr {$xt + 0.5}] [expr {$::s > 0 ? $y1 : $y2}]
    v3 $xt $yt
    pin $xt $yt $top m3
    return [list $u $y [expr {$u + $side + 1.86}] [expr {$y + $side + 0.4}]]
}

# Tracks of a band in the frame, and every pin's stub to its track
proc tracks {band nets v0 pitch} {
    set i 0
    foreach net $nets {
        set ::track($band,$net) [at [expr {$v0 + $i * $pitch}]]
        incr i
    }
    set stubs {}
    foreach p $::pins($band) {
        lassign $p x y net layer
        if {![info exists ::track($band,$net)]} {error "$band: no track for $net"}
        set yt $::track($band,$net)
        foreach q $stubs {
            lassign $q xq y1 y2
            if {abs($xq - $x) < 0.8 && min($y, $yt) < $y2 && max($y, $yt) > $y1} {
                error "$band: the stub of $net at $x crosses one at $xq"
            }
        }
        lappend stubs [list $x [expr {min($y, $yt) - 0.3}] [expr {max($y, $yt) + 0.3}]]
        if {$layer eq "m2"} {v2 $x $y}
        rect metal3 [expr {$x - 0.15}] $y [expr {$x + 0.15}] $yt
        v2 $x $yt
        lappend xs($net) $x
    }
    foreach net [array names xs] {
        set list [lsort -real $xs($net)]
        set ::reach($band,$net) [list [lindex $list 0] [lindex $list end]]
        rect metal2 [expr {[lindex $list 0] - 0.185}] [expr {$::track($band,$net) - 0.15}] \
            [expr {[lindex $list end] + 0.185}] [expr {$::track($band,$net) + 0.15}]
    }
}

# track of a net carried along to x
proc extend {band net x} {
    lassign $::reach($band,$net) x1 x2
    set y $::track($band,$net)
    rect metal2 [expr {min($x, $x1)}] [expr {$y - 0.15}] [expr {max($x, $x2)}] [expr {$y + 0.15}]
}

# Devices of each band, left to right: drivers of its bank's gates, then for
# each side the gate pair and the off-plate pull, then the output's pd pull
# and the feed-forward capacitor.
#            type              w    l     nf
set kinds {
    n1  {nfet_01v8          1    0.15  1}
    p2  {pfet_01v8          2    0.15  1}
    gn  {nfet_01v8_lvt      100  0.15  10}
    gp  {pfet_01v8_lvt      100  0.35  10}
}
#                          drain     gate      source ring
set band_devices(top) {
    xd3n   n1  {bank2_on  gain1     vss    vss}
    xd3p   p2  {bank2_on  gain1     vdd    vdd}
    xd4n   n1  {bank2_off bank2_on  vss    vss}
    xd4p   p2  {bank2_off bank2_on  vdd    vdd}
    xg2np  gn  {bank2p    bank2_on  inp    vss}
    xg2pp  gp  {bank2p    bank2_off inp    vdd}
    xo2p   n1  {bank2p    bank2_off vss    vss}
    xg2nn  gn  {bank2n    bank2_on  inn    vss}
    xg2pn  gp  {bank2n    bank2_off inn    vdd}
    xo2n   n1  {bank2n    bank2_off vss    vss}
    xpdn   n1  {outn      pd        vss    vss}
}
set band_devices(bottom) {
    xd1n   n1  {bank1_on  gain0     vss    vss}
    xd1p   p2  {bank1_on  gain0     vdd    vdd}
    xd2n   n1  {bank1_off bank1_on  vss    vss}
    xd2p   p2  {bank1_off bank1_on  vdd    vdd}
    xg1np  gn  {bank1p    bank1_on  inp    vss}
    xg1pp  gp  {bank1p    bank1_off inp    vdd}
    xo1p   n1  {bank1p    bank1_off vss    vss}
    xg1nn  gn  {bank1n    bank1_on  inn    vss}
    xg1pn  gp  {bank1n    bank1_off inn    vdd}
    xo1n   n1  {bank1n    bank1_off vss    vss}
    xpdp   n1  {outp      pd        vss    vss}
}
set band_cap(top)    {xcxn outn inn}
set band_cap(bottom) {xcxp outp inp}
set band_tracks(top)    {vss outn bank2p bank2n inp inn bank2_on bank2_off gain1 pd vdd}
set band_tracks(bottom) {vss outp bank1p bank1n inp inn bank1_on bank1_off gain0 pd vdd}
set band_x0 2.0
set band_gap 2.8
set row_v 13.0

foreach band {top bottom} s [list 1 -1] ty [list $array_top 0.0] {
    set pins($band) {}
    foreach e $exits {
        lassign $e xe ye net
        if {($ye > 0) == ($s > 0)} {pin $xe $ye $net}
    }

    # array's vss network up to the channel, from the corner dummy's top plate
    lassign [top_plate $unit_at(0,[expr {$s > 0 ? "d3" : "d0"}])] x1 y1 x2 y2
    set xv [expr {($x1 + $x2) / 2.0}]
    rect metal4 [expr {$xv - 0.5}] [expr {$s > 0 ? $y2 : $y1}] [expr {$xv + 0.5}] [at 2.0]
    v3 $xv [at 2.0]
    pin $xv [at 2.0] vss m3

    set u $band_x0
    foreach {name kind nets} $band_devices($band) {
        lassign [dict get $kinds $kind] type w l nf
        lassign [ringed $name $type $w $l $nf $u $row_v $nets] x1 y1 x2 y2
        set u [expr {$x2 + $band_gap}]
    }
    ff_cap {*}$band_cap($band) [expr {$u + 0.5}] [expr {$row_v + 2.0}]
    tracks $band $band_tracks($band) 3.0 0.9
}

# ------------------------------------------------------------------------------
# Reset inverter
# ------------------------------------------------------------------------------

# Between the two groups, beside the pupb line, on a channel of its own
set band inv
set pins(inv) {}
set s 1
set ty 28.0
ringed xivn nfet_01v8 0.42 0.5 1 -16.0 5.0 {pupb pup vss vss}
ringed xivp pfet_01v8 0.42 0.5 1 -12.0 5.0 {pupb pup vdd vdd}
tracks inv {vss vdd pup pupb} 1.0 0.9
extend inv pupb $upb
v2 $upb $track(inv,pupb)

# ------------------------------------------------------------------------------
# Spines
# ------------------------------------------------------------------------------

# Nets that both bands share rise on metal3 beyond the array's right side;
# vss and vdd also on the left, past the resistors' rings and the inverter.
proc spine {net x bands} {
    set ys {}
    foreach band $bands {
        extend $band $net $x
        v2 $x $::track($band,$net)
        lappend ys $::track($band,$net)
    }
    set ys [lsort -real $ys]
    rect metal3 [expr {$x - 0.15}] [lindex $ys 0] [expr {$x + 0.15}] [lindex $ys end]
    set ::spine_x($net) $x
}
set x [expr {$array_right + 1.5}]
foreach net {inp inn pd vdd vss} {
    spine $net $x {top bottom}
    set x [expr {$x + 1.0}]
}
set left_x [expr {[lindex $ring(p) 0] - 2.0}]
spine vss $left_x {top bottom inv}
spine vdd [expr {$left_x - 1.0}] {top bottom inv}

# resistor rings to the left vss spine, at the middle of the first ring's
# side, where the ring carries metal1
foreach side {p n} {
    lassign $ring($side) u1 v1 u2 v2
    set s [expr {$side eq "p" ? 1 : -1}]
    lassign $chan([expr {$side eq "p" ? "sump" : "sumn"}]) y0
    set ty [expr {$y0 + $s * 2.2}]
    set y [at [expr {$v1 + ($v2 - $v1) / 8.0}]]
    v1 $u1 $y v
    rect metal2 $left_x [expr {$y - 0.15}] $u1 [expr {$y + 0.15}]
    v2 $left_x $y
}

# outputs down to the taps of their wells
foreach {net band} {outn top outp bottom} {
    lassign $tap($net) x y
    extend $band $net $x
    v2 $x $track($band,$net)
    rect metal3 [expr {$x - 0.15}] $y [expr {$x + 0.15}] $track($band,$net)
}

# ------------------------------------------------------------------------------
# Labels, ports and output
# ------------------------------------------------------------------------------

proc label_at {net x y layer} {
    box values [g $x] [g $y] [g $x] [g $y]
    label $net c $layer
}
foreach net {sump sumn} {
    label_at $net [expr {[lindex $tap($net) 0] + 1.0}] [lindex $tap($net) 1] metal4
}
foreach {net band} {outn top outp bottom gain1 top gain0 bottom pup inv} {
    label_at $net [lindex $reach($band,$net) 0] $track($band,$net) metal2
}
foreach net {inp inn pd} {
    label_at $net $spine_x($net) [expr {$array_top / 2.0}] metal3
}
foreach net {vdd vss} dy {2.0 0.0} {
    label_at $net $spine_x($net) [expr {$array_top / 2.0 + $dy}] metal3
}

# vcmref passes through the block unused: a labelled stub marks its port
rect metal2 -12.0 20.0 -10.0 20.3
label_at vcmref -11.0 20.15 metal2

set number 1
foreach net {inp inn sump sumn outp outn vcmref pup pd gain0 gain1 vdd vss} {
    port $net make $number
    incr number
}

select top cell
writeall force
gds write feedback.gds
quit -noprompt
