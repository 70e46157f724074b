# ------------------------------------------------------------------------------
# bias_gen.tcl   Layout of the bias generator
# ------------------------------------------------------------------------------

# Run from the project root with the kit's magicrc:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/bias_gen.tcl
# Writes bias_gen.mag, one .mag per generated device and bias_gen.gds under
# build/layout/bias_gen. Magic exits 0 even when a script fails, so the old
# outputs go first and a failed run leaves no bias_gen.mag behind.

# Types, nets and sizes are read from the schematic, so the drawing follows it.
set schematic netlist/bias_gen.spice

# Rows from the bottom up. An instance lists its units: a device of several
# fingers takes two fingers around its drain, a one-finger device one finger,
# and "-" is a dummy finger on the instance's source net; "name*N" repeats a
# unit. A lone name is an instance of that one device. The mirrors come first:
# four rows of sink units, the reference beside the sink cascodes, the PMOS
# cascodes and two rows of load-bias units, whose small copies lie at the
# centre. The top two rows, power-down pulls, wake assist, inverter chain and
# timer, form the block's edge, with the timer capacitor in the corner.
set floorplan {
    {{sinks_1 xn3*6}}
    {{sinks_2 xn3*6}}
    {{sinks_3 xn3*6}}
    {{sinks_4 xn3*6}}
    {{reference - xnr1 xnr0 xnr2 xnf -} xnd {sink_cascodes xnc3*12}}
    {{load_cascodes xpc1*2} {copy_cascodes xpc3*24} xpd}
    {{units_1 - xp3*4 xp1 xp3*2 xp2 xp3*2 xp4 xp3*4 -}}
    {{units_2 - xp3*4 xp4 xp3*2 xp2 xp3*2 xp1 xp3*4 -}}
    {xdn xdnc xdf xdr xdin xwa xws xwg xwin xi1n xi2n xi3n xps xrs}
    {xdc xdp xdip xwd xwu xwip xi1p xi2p xi3p xpt xct}
}

# spacings (um)
set track_pitch 0.6
set track_edge  0.7
set trunk_pitch 0.8
set nmos_gap    0.6
set well_gap    3.0

# Same-net pfets sit 0.48 um apart, so their n-wells overlap while their tap
# rings keep the 0.27 um diffusion spacing.
set pmos_gap    0.48

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

# coordinates in um on Magic's 5 nm grid
proc grid {args} {
    return [lmap value $args {format %.3fum [expr {round($value * 200.0) / 200.0}]}]
}

proc fill {layer args} {
    box values {*}[grid {*}$args]
    paint $layer
}

# Via1 with both metals stretched along y only: 0.26 um across, so vias on
# neighbouring strips of a 0.15 um gate (0.44 um pitch) keep 0.18 um apart.
proc cut1 {x y} {
    fill metal1 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
    fill metal2 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
    fill via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# via2 from metal2, and via3 on to metal4 when asked
proc stack {x y {up 0}} {
    fill metal2 [expr {$x - 0.185}] [expr {$y - 0.185}] [expr {$x + 0.185}] [expr {$y + 0.185}]
    fill metal3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    fill via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    if {$up} {
        fill metal4 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
        fill via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    }
}

# units from name*N words
proc expand {words} {
    set units {}
    foreach word $words {
        lassign [split $word *] name count
        if {$count eq ""} {set count 1}
        lappend units {*}[lrepeat $count $name]
    }
    return $units
}

# Finger widths round to 10 nm, so that half a finger stays on the 5 nm grid:
# xnc3's 160 um in 24 fingers is drawn as 6.67 um fingers, 160.08 um in all.
proc finger_width {name} {
    global device
    return [format %.2f [expr {double($device($name,w)) / $device($name,nf)}]]
}

# fingers of one unit, each {left gate right}
proc unit_fingers {unit common} {
    global device
    if {$unit eq "-"} {
        return [list [list $common $common $common]]
    }
    lassign $device($unit,nets) d g s
    if {$device($unit,nf) == 1} {
        return [list [list $s $g $d]]
    }
    return [list [list $s $g $d] [list $d $g $s]]
}

# An instance's kind, fingers and strip nets. Its devices must share type,
# length, finger width and body; the body is the ring's net.
proc describe {member} {
    global device placed
    set units [expand [lrange $member 1 end]]
    if {$units eq ""} {set units [list [lindex $member 0]]}
    set first [lindex [lsearch -all -inline -not $units -] 0]
    set model $device($first,model)
    if {[string match cap* $model]} {
        incr placed($first)
        return [dict create model $model nets $device($first,nets)]
    }
    set kind [list $model $device($first,l) [finger_width $first] [lindex $device($first,nets) 3]]
    set fingers {}
    foreach unit $units {
        if {$unit ne "-"} {
            set own [list $device($unit,model) $device($unit,l) [finger_width $unit] [lindex $device($unit,nets) 3]]
            if {$own ne $kind} {
                error "$unit differs from $first in type, length, finger width or body"
            }
            incr placed($unit) [expr {$device($unit,nf) == 1 ? 1 : 2}]
        }
        lappend fingers {*}[unit_fingers $unit [lindex $device($first,nets) 2]]
    }
    set strips [list [lindex $fingers 0 0]]
    foreach left [lrange $fingers 0 end-1] right [lrange $fingers 1 end] {
        if {[lindex $left 2] ne [lindex $right 0]} {
            error "[lindex $member 0]: two nets meet on one strip"
        }
        lappend strips [lindex $left 2]
    }
    lappend strips [lindex $fingers end 2]
    lassign $kind model l w ring
    return [dict create model $model l $l w $w ring $ring fingers $fingers strips $strips]
}

# ------------------------------------------------------------------------------
# Schematic
# ------------------------------------------------------------------------------

set fh [open $schematic]
foreach line [split [read $fh] \n] {
    set words [regexp -all -inline {\S+} [lindex [split $line \$] 0]]
    if {[lindex $words 0] eq ".subckt"} {
        set ports [lrange $words 2 end]
    } elseif {[string match x* [lindex $words 0]]} {
        set name [lindex $words 0]
        set index [lsearch -glob $words sky130_fd_pr__*]
        set device($name,model) [string map {sky130_fd_pr__ ""} [lindex $words $index]]
        set device($name,nets) [lrange $words 1 [expr {$index - 1}]]
        set device($name,nf) 1
        foreach pair [lrange $words [expr {$index + 1}] end] {
            lassign [split $pair =] key value
            set device($name,$key) $value
        }
        set placed($name) 0
    }
}
close $fh

# ------------------------------------------------------------------------------
# Rows and channels
# ------------------------------------------------------------------------------

file delete -force build/layout/bias_gen
file mkdir build/layout/bias_gen
cd build/layout/bias_gen

units microns
snap internal
load bias_gen
box values 0 0 0 0

# Each channel holds, from the bottom, one metal1 track a net for the gates of
# the row below it, then one for the strips and rings of the row above it, so
# the metal2 stubs from either side never meet.
set pins {}
set cursor 0.0
set rows [llength $floorplan]
set above {}
for {set row 0} {$row <= $rows} {incr row} {
    set members {}
    set below {}
    if {$row < $rows} {
        foreach member [lindex $floorplan $row] {
            set info [describe $member]
            dict set info inst [lindex $member 0]
            lappend members $info
            if {[dict exists $info strips]} {
                lappend below {*}[dict get $info strips] [dict get $info ring]
            } else {
                lappend below {*}[dict get $info nets]
            }
        }
    }

    # channel under the row
    set y [expr {$cursor + $track_edge}]
    foreach side {up down} nets [list $above $below] {
        foreach net [lsort -unique $nets] {
            set track($row,$side,$net) $y
            set y [expr {$y + $track_pitch}]
        }
    }
    set base [expr {$y - $track_pitch + $track_edge}]
    if {$row == $rows} break

    # row
    set x 0.0
    set top $base
    set previous {}
    set above {}
    foreach info $members {
        set inst [dict get $info inst]
        set model [dict get $info model]
        if {$previous ne ""} {
            if {[string match n* $model] && [string match n* [lindex $previous 0]]} {
                set x [expr {$x + $nmos_gap}]
            } elseif {[string match p* $model] && $previous eq [list $model [dict get $info ring]]} {
                set x [expr {$x + $pmos_gap}]
            } else {
                set x [expr {$x + $well_gap}]
            }
        }

        # Timer capacitor. Its plates leave downwards through via stacks 1.9 um
        # under the bottom plate, where other metal3 keeps 1.2 um from the
        # plate and 1.34 um from the MIM (capm.2b, capm.11); the MIM sits 2 um
        # up so that the stacks stay in the row.
        if {[string match cap* $model]} {
            lassign [dict get $info nets] plate bottom
            box values {*}[grid $x [expr {$base + 2.0}] $x [expr {$base + 2.0}]]
            magic::gencell sky130::sky130_fd_pr__$model $inst \
                w $device($inst,w) l $device($inst,l)
            lassign [instance list abutment $inst] x1 y1 x2 y2
            set ye [expr {$y1 - 1.9}]
            set xt [expr {$x1 + 3.0}]
            set xb [expr {$xt + 2.5}]
            fill metal4 [expr {$xt - 0.25}] [expr {$ye - 0.25}] [expr {$xt + 0.25}] [expr {$y1 + 1.0}]
            stack $xt $ye 1
            fill metal3 [expr {$xb - 0.25}] [expr {$ye - 0.25}] [expr {$xb + 0.25}] [expr {$y1 + 0.5}]
            stack $xb $ye
            lappend pins [list $xt $ye $plate down $row stack] [list $xb $ye $bottom down $row stack]

            # the bottom plate reaches 1.46 um past the abutment box
            set x [expr {$x2 + 1.46}]
            set previous [list $model]
            continue
        }

        set l [dict get $info l]
        set w [dict get $info w]
        set fingers [dict get $info fingers]
        set nf [llength $fingers]
        box values {*}[grid $x $base $x $base]
        magic::gencell sky130::sky130_fd_pr__$model $inst w $w l $l nf $nf \
            guard 1 topc 1 botc 1 viagl 80
        lassign [instance list abutment $inst] x1 y1 x2 y2
        set cx [expr {($x1 + $x2) / 2.0}]
        set cy [expr {($y1 + $y2) / 2.0}]

        # The generator repeats fingers every L + 0.29 um and puts the gate
        # contacts 0.275 um (nfet) or 0.32 um (pfet) beyond the diffusion.
        set pitch [expr {$l + 0.29}]
        set lift [expr {[string match p* $model] ? 0.32 : 0.275}]
        set j 0
        foreach net [dict get $info strips] {
            set sx [expr {$cx + ($j - $nf / 2.0) * $pitch}]
            lappend pins [list $sx [expr {$cy - $w / 2.0 + 0.18}] $net down $row via]
            incr j
        }
        set i 0
        foreach finger $fingers {
            set gx [expr {$cx + ($i + 0.5 - $nf / 2.0) * $pitch}]
            lappend pins [list $gx [expr {$cy + $w / 2.0 + $lift + 0.07}] [lindex $finger 1] up $row via]

            # The unwired bottom gate contact of a 0.15 um gate has 0.067 um2
            # of metal1, under the 0.083 um2 minimum (met1.6); it grows down.
            if {$l < 0.3} {
                set py [expr {$cy - $w / 2.0 - $lift}]
                fill metal1 [expr {$gx - 0.145}] [expr {$py - 0.185}] [expr {$gx + 0.145}] [expr {$py + 0.115}]
            }
            lappend above [lindex $finger 1]
            incr i
        }
        lappend pins [list $x1 $cy [dict get $info ring] down $row via]

        set top [expr {max($top, $y2)}]
        set x $x2
        set previous [list $model [dict get $info ring]]
    }
    set cursor $top
}

foreach name [array names placed] {
    if {$placed($name) != $device($name,nf)} {
        error "$name has $placed($name) of its $device($name,nf) fingers drawn"
    }
}

# ------------------------------------------------------------------------------
# Stubs, tracks and trunks
# ------------------------------------------------------------------------------

# Each pin drops or rises on metal2 to its net's track in the channel beside it.
foreach pin $pins {
    lassign $pin px py net side row kind
    set channel [expr {$side eq "up" ? $row + 1 : $row}]
    set ty $track($channel,$side,$net)
    if {$kind eq "via"} {cut1 $px $py}
    fill metal2 [expr {$px - 0.13}] [expr {min($py, $ty) - 0.18}] [expr {$px + 0.13}] [expr {max($py, $ty) + 0.18}]
    cut1 $px $ty
    lappend reach($channel,$side,$net) $px
}

# A net on more than one track gets a metal2 trunk left of the rows. Trunks
# whose spans do not overlap share a column.
foreach key [array names reach] {
    set net [lindex [split $key ,] 2]
    lappend spans($net) $track($key)
}
set columns {}
foreach net [lsort [array names spans]] {
    if {[llength $spans($net)] < 2} continue
    set ys [lsort -real $spans($net)]
    lappend trunks [list [lindex $ys 0] $net $ys]
}
foreach trunk [lsort -real -index 0 $trunks] {
    lassign $trunk y1 net ys
    set y2 [lindex $ys end]
    set column 0
    while {$column < [llength $columns] && [lindex $columns $column] > $y1 - 1.0} {incr column}
    if {$column == [llength $columns]} {lappend columns $y2} else {lset columns $column $y2}
    set trunk_x($net) [expr {-1.0 - $column * $trunk_pitch}]
    fill metal2 [expr {$trunk_x($net) - 0.15}] [expr {$y1 - 0.18}] [expr {$trunk_x($net) + 0.15}] [expr {$y2 + 0.18}]
    set mark($net) [list metal2 $trunk_x($net) [expr {([lindex $ys 0] + [lindex $ys 1]) / 2.0}]]
}

foreach key [array names reach] {
    set net [lindex [split $key ,] 2]
    set xs $reach($key)
    if {[info exists trunk_x($net)]} {
        cut1 $trunk_x($net) $track($key)
        lappend xs $trunk_x($net)
    }
    set xs [lsort -real $xs]
    set y $track($key)
    fill metal1 [expr {[lindex $xs 0] - 0.2}] [expr {$y - 0.15}] [expr {[lindex $xs end] + 0.2}] [expr {$y + 0.15}]
    if {![info exists mark($net)]} {
        set mark($net) [list metal1 [expr {[lindex $xs 0] - 0.17}] $y]
    }
}

# ------------------------------------------------------------------------------
# Ports and output
# ------------------------------------------------------------------------------

# Labels sit between vias, since Magic moves a label on a via to the via layer.
set number 1
foreach port $ports {
    lassign $mark($port) layer px py
    box values {*}[grid $px $py $px $py]
    label $port c $layer
    port make $number
    incr number
}

select top cell
writeall force
gds write bias_gen.gds
quit -noprompt
