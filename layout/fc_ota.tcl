# ------------------------------------------------------------------------------
# fc_ota.tcl   Layout of the folded-cascode OTA
# ------------------------------------------------------------------------------

# Run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/fc_ota.tcl
# It writes fc_ota.mag, one .mag a generated device and fc_ota.gds under build/layout/fc_ota.

# device sizes
# Total width and length in um and the finger count, as in the schematic.
#               W     L     nf
set size(xmt)  {400   2     40}
set size(xmip) {400   0.5   40}
set size(xmin) {400   0.5   40}
set size(xmsp) {525   6     35}
set size(xmsn) {525   6     35}
set size(xmkp) {40    4     4}
set size(xmkn) {40    4     4}
set size(xmcp) {64    1     8}
set size(xmcn) {64    1     8}
set size(xmqp) {190   1     19}
set size(xmqn) {190   1     19}
set size(xmlp) {190   2     19}
set size(xmln) {190   2     19}

# device types and nets
#               type                  drain  gate   source body
set dev(xmt)  {pfet_01v8             tail   vbp    vdd    vdd}
set dev(xmip) {pfet_01v8_lvt         fp     vip    tail   tail}
set dev(xmin) {pfet_01v8_lvt         fn     vin    tail   tail}
set dev(xmsp) {nfet_01v8             fp     vbn    vss    vss}
set dev(xmsn) {nfet_01v8             fn     vbn    vss    vss}
set dev(xmkp) {nfet_01v8             fp     vcmc   vss    vss}
set dev(xmkn) {nfet_01v8             fn     vcmc   vss    vss}
set dev(xmcp) {nfet_01v8             von    vbnc   fp     vss}
set dev(xmcn) {nfet_01v8             vop    vbnc   fn     vss}
set dev(xmqp) {pfet_01v8             von    vbpc   lp     lp}
set dev(xmqn) {pfet_01v8             vop    vbpc   ln     ln}
set dev(xmlp) {pfet_01v8             lp     vbp    vdd    vdd}
set dev(xmln) {pfet_01v8             ln     vbp    vdd    vdd}

# floorplan
set sink_rows     5      ;# rows of the fixed sink pair
set band_gap      2.0    ;# between rings of different bands
set well_gap      2.0    ;# between cascode wells of different nets
set bar_height    0.5    ;# metal2 bar over the diffusion
set bar_space     0.3
set column_width  0.8    ;# metal3 column
set column_pitch  1.3
set channel_gap   1.5    ;# ring to the first column
set edge_gap      1.0    ;# outermost ring to the cell edge

# metal3 columns, from the core outwards
set columns(left)  {tail fp vip von lp vbpc vbp vdd}
set columns(right) {fn vin vop ln vbnc vcmc vbn vss_branch vss}

# ports in the schematic's order, and the edge that each leaves by
set ports {vdd top vss bottom vip top vin top vop bottom von bottom
           vbp top vbpc bottom vbnc bottom vbn bottom vcmc bottom}
set probes {tail fp fn lp ln}

# ------------------------------------------------------------------------------
# Geometry helpers
# ------------------------------------------------------------------------------

# Snap to the 5 nm grid
proc g {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [g $x1] [g $y1] [g $x2] [g $y2]
    paint $layer
}

proc net_of {name terminal} {
    global dev
    return [lindex $dev($name) [lsearch {type drain gate source body} $terminal]]
}

proc finger_width {name} {
    global size
    lassign $size($name) w l nf
    return [expr {double($w) / $nf}]
}

proc length_of {name} {
    global size
    return [lindex $size($name) 1]
}

proc fingers_of {name} {
    global size
    return [lindex $size($name) 2]
}

# ------------------------------------------------------------------------------
# Finger lists
# ------------------------------------------------------------------------------

# A finger is {gate left right device}: its gate net and the nets of the
# diffusion strips on its two sides.

proc alternating {name count} {
    set d [net_of $name drain]
    set gate [net_of $name gate]
    set s [net_of $name source]
    set fingers {}
    for {set i 0} {$i < $count} {incr i} {
        if {$i % 2 == 0} {
            lappend fingers [list $gate $s $d $name]
        } else {
            lappend fingers [list $gate $d $s $name]
        }
    }
    return $fingers
}

# Two fingers around their drain, sources outside
proc unit {name} {
    set d [net_of $name drain]
    set gate [net_of $name gate]
    set s [net_of $name source]
    return [list [list $gate $s $d $name] [list $gate $d $s $name]]
}

# One finger at a row's end, drain outside
proc single {name side} {
    set d [net_of $name drain]
    set gate [net_of $name gate]
    set s [net_of $name source]
    if {$side eq "left"} {
        return [list [list $gate $d $s $name]]
    }
    return [list [list $gate $s $d $name]]
}

# Dummy finger, gate and both sides on the source
proc dummy {name} {
    set s [net_of $name source]
    return [list [list $s $s $s dummy]]
}

proc check_matched {a b} {
    global size dev
    if {$size($a) ne $size($b) || [lindex $dev($a) 0] ne [lindex $dev($b) 0]} {
        error "$a and $b must have the same type and size"
    }
}

# Units A A B B B B A A ..., cut into rows; odd finger counts leave one
# finger a device, put at the ends of the shortest row.
proc interdigitated_rows {a b rows} {
    check_matched $a $b
    set nf [fingers_of $a]
    set units [expr {2 * ($nf / 2)}]
    set order {}
    for {set i 0} {$i < $units} {incr i} {
        lappend order [lindex [list $a $b $b $a] [expr {$i % 4}]]
    }
    set base [expr {$units / $rows}]
    set extra [expr {$units % $rows}]
    set result {}
    set start 0
    for {set r 0} {$r < $rows} {incr r} {
        set count [expr {$base + ($r < $extra ? 1 : 0)}]
        set fingers {}
        if {$nf % 2 && $r == $rows - 1} {
            set fingers [single $a left]
        }
        foreach name [lrange $order $start [expr {$start + $count - 1}]] {
            lappend fingers {*}[unit $name]
        }
        if {$nf % 2 && $r == $rows - 1} {
            lappend fingers {*}[single $b right]
        }
        lappend result $fingers
        incr start $count
    }
    return $result
}

# Two-row common centroid: the second row is the first with A and B exchanged
proc common_centroid_rows {a b} {
    check_matched $a $b
    set nf [fingers_of $a]
    if {$nf % 2} {
        error "$a needs an even finger count for its common-centroid array"
    }
    set units [expr {$nf / 2}]
    set result {}
    foreach pattern [list [list $a $b $b $a] [list $b $a $a $b]] {
        set fingers [dummy $a]
        for {set i 0} {$i < $units} {incr i} {
            lappend fingers {*}[unit [lindex $pattern [expr {$i % 4}]]]
        }
        lappend fingers {*}[dummy $a]
        lappend result $fingers
    }
    return $result
}

# Islands A B B A, each in its own ring, for devices whose sources differ
proc island_list {a b} {
    check_matched $a $b
    set nf [fingers_of $a]
    set high [expr {($nf + 1) / 2}]
    set low [expr {$nf / 2}]
    set result {}
    foreach {name count} [list $a $high $b $high $b $low $a $low] {
        if {$count > 0} {
            lappend result [list $name [alternating $name $count]]
        }
    }
    return $result
}

# ------------------------------------------------------------------------------
# Device instances
# ------------------------------------------------------------------------------

# Every instance has the generator's ring, with metal1 on its left and right
# sides only, and gate contacts at both ends of each finger. Each starts
# apart from the others, since Magic refuses a copy on top of an equal one.
set generated 0

proc generate {inst type w l count ring} {
    global instance generated
    incr generated
    box values 0 [expr {-1000 * $generated}] 0 [expr {-1000 * $generated}]
    magic::gencell sky130::sky130_fd_pr__$type $inst w [g $w] l $l nf $count \
        guard 1 topc 1 botc 1 viagl 100 viagr 100 viagt 0 viagb 0
    set instance($inst,type) $type
    set instance($inst,w) $w
    set instance($inst,l) $l
    set instance($inst,nf) $count
    set instance($inst,ring) $ring
}

proc abutment {inst} {
    return [instance list abutment $inst]
}

proc move_to {inst x y} {
    lassign [abutment $inst] x1 y1 x2 y2
    set dx [g [expr {$x - $x1}]]
    set dy [g [expr {$y - $y1}]]
    select cell $inst
    if {$dx > 0} {move e $dx} elseif {$dx < 0} {move w [g [expr {-$dx}]]}
    if {$dy > 0} {move n $dy} elseif {$dy < 0} {move s [g [expr {-$dy}]]}
    select clear
}

proc centre {inst} {
    lassign [abutment $inst] x1 y1 x2 y2
    return [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
}

# The generator repeats fingers every L + 0.29 um, the width of a contacted
# strip, and centres the device in its ring.
proc pitch {inst} {
    global instance
    return [expr {$instance($inst,l) + 0.29}]
}

proc strip_x {inst k} {
    global instance
    lassign [centre $inst] xc yc
    return [expr {$xc + ($k - $instance($inst,nf) / 2.0) * [pitch $inst]}]
}

proc finger_x {inst i} {
    global instance
    lassign [centre $inst] xc yc
    return [expr {$xc + ($i - ($instance($inst,nf) - 1) / 2.0) * [pitch $inst]}]
}

# Centre of the top or bottom gate contacts, which the generator puts
# 0.32 um (pfet) or 0.275 um (nfet) beyond the diffusion
proc pad_y {inst side} {
    global instance
    lassign [centre $inst] xc yc
    set offset [expr {$instance($inst,w) / 2.0 + ([string match p* $instance($inst,type)] ? 0.32 : 0.275)}]
    return [expr {$side eq "top" ? $yc + $offset : $yc - $offset}]
}

# ------------------------------------------------------------------------------
# Bands
# ------------------------------------------------------------------------------

# A band is a row of instances of one finger width, with metal2 bars across
# it. band(NAME) holds {instance fingers gate_top gate_bottom} a member.
set band_order {}

proc band {name members bars {gap 0}} {
    global band band_order band_bars band_gap_above
    set band($name) $members
    set band_bars($name) $bars
    set band_gap_above($name) $gap
    lappend band_order $name
}

# Lay the instances of one band side by side, then centre the band on x = 0
# with its top at y.
proc place_band {name top} {
    global band instance well_gap
    set x 0
    set previous ""
    foreach member $band($name) {
        lassign $member inst
        if {$previous ne ""} {
            if {$instance($inst,ring) ne $instance($previous,ring)} {
                set x [expr {$x + $well_gap}]
            }
        }
        lassign [abutment $inst] x1 y1 x2 y2
        move_to $inst $x [expr {$top - ($y2 - $y1)}]
        set x [expr {$x + $x2 - $x1}]
        set previous $inst
    }
    set shift [expr {-$x / 2.0}]
    foreach member $band($name) {
        lassign $member inst
        lassign [abutment $inst] x1 y1
        move_to $inst [expr {$x1 + $shift}] $y1
    }
    lassign [abutment $inst] x1 y1 x2 y2
    return $y1
}

# ------------------------------------------------------------------------------
# Wiring
# ------------------------------------------------------------------------------

# A bar is {column y1 y2 x1 x2}; its metal2 is painted once the columns are known.
set bars {}

proc via1 {x1 y1 x2 y2} {
    rect via1 $x1 $y1 $x2 $y2
}

proc add_bar {column y1 y2 xs} {
    global bars
    set xs [lsort -real $xs]
    lappend bars [list $column $y1 $y2 [lindex $xs 0] [lindex $xs end]]
}

# Bars over the diffusion, evenly spread, first at the top
proc bar_rows {name} {
    global band band_bars bar_height bar_space instance
    set inst [lindex $band($name) 0 0]
    set w $instance($inst,w)
    lassign [centre $inst] xc yc
    set n [llength $band_bars($name)]
    set h [expr {min($bar_height, ($w - $bar_space * ($n + 1)) / $n)}]
    set space [expr {($w - $n * $h) / ($n + 1)}]
    set result {}
    for {set i 0} {$i < $n} {incr i} {
        set top [expr {$yc + $w / 2.0 - ($i + 1) * $space - $i * $h}]
        lappend result [lindex $band_bars($name) $i] [expr {$top - $h}] $top
    }
    return $result
}

# Bars name a net, or net:column where the net leaves by a column of its own.
proc wire_band {name} {
    global band instance
    foreach {entry y1 y2} [bar_rows $name] {
        lassign [split $entry :] net column
        if {$column eq ""} {set column $net}
        set xs {}
        foreach member $band($name) {
            lassign $member inst fingers
            set count [llength $fingers]
            for {set k 0} {$k <= $count} {incr k} {
                if {$k < $count} {
                    set strip [lindex $fingers $k 1]
                } else {
                    set strip [lindex $fingers end 2]
                }
                if {$strip eq $net} {
                    set x [strip_x $inst $k]
                    via1 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2
                    lappend xs [expr {$x - 0.13}] [expr {$x + 0.13}]
                }
            }
            if {$instance($inst,ring) eq $net} {
                lassign [abutment $inst] rx1 ry1 rx2 ry2
                foreach x [list $rx1 $rx2] {
                    via1 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2
                    lappend xs [expr {$x - 0.13}] [expr {$x + 0.13}]
                }
            }
        }
        if {$xs eq {}} {
            error "band $name has no strip on $net"
        }
        add_bar $column $y1 $y2 $xs
    }

    # Gate bars, at the contacts to wire. A gate contact's metal1 is lower
    # than a via, so each via gets a wider metal1 pad under it.
    foreach side {top bottom} index {2 3} {
        set xs {}
        set gate ""
        foreach member $band($name) {
            lassign $member inst fingers
            set net [lindex $member $index]
            if {$net eq ""} continue
            set gate $net
            set y [pad_y $inst $side]
            set i 0
            foreach finger $fingers {
                if {[lindex $finger 0] eq $net} {
                    set x [finger_x $inst $i]
                    rect metal1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
                    via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
                    lappend xs [expr {$x - 0.13}] [expr {$x + 0.13}]
                }
                incr i
            }
        }
        if {$gate ne ""} {
            add_bar $gate [expr {$y - 0.2}] [expr {$y + 0.2}] $xs
        }
    }

    # The ring's side metal stops short of its corners; fill the gap where
    # rings meet corner to corner.
    foreach member $band($name) {
        lassign [abutment [lindex $member 0]] x1 y1 x2 y2
        foreach x [list $x1 $x2] {
            foreach y [list $y1 $y2] {
                rect metal1 [expr {$x - 0.115}] [expr {$y - 0.115}] [expr {$x + 0.115}] [expr {$y + 0.115}]
            }
        }
    }

    # dummy gates to their outer strip in metal1
    foreach member $band($name) {
        lassign $member inst fingers
        set count [llength $fingers]
        set top [expr {[lindex [centre $inst] 1] + $instance($inst,w) / 2.0}]
        set y [pad_y $inst top]
        foreach i [list 0 [expr {$count - 1}]] k [list 0 $count] {
            if {[lindex $fingers $i 3] ne "dummy"} continue
            set xs [strip_x $inst $k]
            set xf [finger_x $inst $i]
            if {$xs < $xf} {
                rect metal1 [expr {$xs - 0.115}] [expr {$top - 0.3}] $xf [expr {$y + 0.115}]
            } else {
                rect metal1 $xf [expr {$top - 0.3}] [expr {$xs + 0.115}] [expr {$y + 0.115}]
            }
        }
    }
}

# ------------------------------------------------------------------------------
# Drawing
# ------------------------------------------------------------------------------

file delete -force build/layout/fc_ota
file mkdir build/layout/fc_ota
cd build/layout/fc_ota
units microns
snap internal
load fc_ota
box values 0 0 0 0

# tail
generate xmt [lindex $dev(xmt) 0] [finger_width xmt] [length_of xmt] [fingers_of xmt] vdd
band tail [list [list xmt [alternating xmt [fingers_of xmt]] vbp ""]] {vdd tail}

# input pair, dummies at both ends of each row
set rows [common_centroid_rows xmip xmin]
set gate_a [net_of xmip gate]
set gate_b [net_of xmin gate]
foreach row $rows index {1 2} top [list $gate_a $gate_b] bottom [list $gate_b $gate_a] gap [list $band_gap 0] {
    generate pair_$index [lindex $dev(xmip) 0] [finger_width xmip] [length_of xmip] [llength $row] tail
    band pair_$index [list [list pair_$index $row $top $bottom]] {tail fp fn} $gap
}

# fixed sinks, rows sharing their ring sides
set index 1
foreach row [interdigitated_rows xmsp xmsn $sink_rows] {
    generate sink_$index [lindex $dev(xmsp) 0] [finger_width xmsp] [length_of xmsp] [llength $row] vss
    band sink_$index [list [list sink_$index $row vbn ""]] {vss fp fn} [expr {$index == 1 ? $band_gap : 0}]
    incr index
}

# controlled sinks
set row [lindex [interdigitated_rows xmkp xmkn 1] 0]
generate control [lindex $dev(xmkp) 0] [finger_width xmkp] [length_of xmkp] [llength $row] vss
band control [list [list control $row vcmc ""]] {vss fp fn} $band_gap

# NMOS cascodes, islands A B B A in one ring on the branch's own ground
set members {}
set index 1
foreach island [island_list xmcp xmcn] {
    lassign $island name fingers
    generate ncascode_$index [lindex $dev($name) 0] [finger_width $name] [length_of $name] [llength $fingers] vss
    lappend members [list ncascode_$index $fingers vbnc ""]
    incr index
}
band ncascode $members {fp fn von vop vss:vss_branch} $band_gap

# PMOS cascodes, islands A B B A, each well on its own source
set members {}
set index 1
foreach island [island_list xmqp xmqn] {
    lassign $island name fingers
    generate pcascode_$index [lindex $dev($name) 0] [finger_width $name] [length_of $name] [llength $fingers] [net_of $name body]
    lappend members [list pcascode_$index $fingers vbpc ""]
    incr index
}
band pcascode $members {lp ln von vop} $band_gap

# loads
set row [lindex [interdigitated_rows xmlp xmln 1] 0]
generate load [lindex $dev(xmlp) 0] [finger_width xmlp] [length_of xmlp] [llength $row] vdd
band load [list [list load $row vbp ""]] {vdd lp ln} $band_gap

# bands from the top down
set y 0
foreach name $band_order {
    set y [place_band $name [expr {$y - $band_gap_above($name)}]]
}
foreach name $band_order {
    wire_band $name
}

# ------------------------------------------------------------------------------
# Columns and ports
# ------------------------------------------------------------------------------

# core extent
set core_x1 0
set core_x2 0
set core_y1 0
set core_y2 0
foreach name $band_order {
    foreach member $band($name) {
        lassign [abutment [lindex $member 0]] x1 y1 x2 y2
        set core_x1 [expr {min($core_x1, $x1)}]
        set core_x2 [expr {max($core_x2, $x2)}]
        set core_y1 [expr {min($core_y1, $y1)}]
        set core_y2 [expr {max($core_y2, $y2)}]
    }
}
set edge_top [expr {$core_y2 + $edge_gap}]
set edge_bottom [expr {$core_y1 - $edge_gap}]

foreach side {left right} sign {-1 1} base [list $core_x1 $core_x2] {
    set i 0
    foreach column $columns($side) {
        set column_x($column) [expr {$base + $sign * ($channel_gap + $column_width / 2.0 + $i * $column_pitch)}]
        incr i
    }
}

# Each bar runs to its column and lands there through via2.
set half [expr {$column_width / 2.0}]
foreach column [array names column_x] {
    set column_y1($column) ""
    set column_y2($column) ""
}
foreach bar $bars {
    lassign $bar column y1 y2 x1 x2
    if {![info exists column_x($column)]} {
        error "no column for $column"
    }
    set x $column_x($column)
    rect metal2 [expr {min($x1, $x - $half) - 0.1}] $y1 [expr {max($x2, $x + $half) + 0.1}] $y2
    rect via2 [expr {$x - $half + 0.05}] $y1 [expr {$x + $half - 0.05}] $y2
    if {$column_y1($column) eq "" || $y1 < $column_y1($column)} {set column_y1($column) $y1}
    if {$column_y2($column) eq "" || $y2 > $column_y2($column)} {set column_y2($column) $y2}
}

# Ports run their column to the cell's edge; both grounds run to the bottom edge.
foreach {port edge} $ports {
    set column_edge($port) $edge
}
set column_edge(vss_branch) bottom
foreach column [array names column_x] {
    if {$column_y1($column) eq ""} {
        error "column $column has no bar"
    }
    set y1 [expr {$column_y1($column) - 0.1}]
    set y2 [expr {$column_y2($column) + 0.1}]
    if {[info exists column_edge($column)]} {
        if {$column_edge($column) eq "top"} {set y2 $edge_top} else {set y1 $edge_bottom}
    }
    rect metal3 [expr {$column_x($column) - $half}] $y1 [expr {$column_x($column) + $half}] $y2
}

# The two grounds meet only here, at the vss port.
rect metal3 [expr {$column_x(vss_branch) - $half}] $edge_bottom \
    [expr {$column_x(vss) + $half}] [expr {$edge_bottom + $column_width}]

# labels and ports
set number 1
foreach {port edge} $ports {
    set x $column_x($port)
    if {$edge eq "top"} {
        box values [g [expr {$x - $half}]] [g [expr {$edge_top - $column_width}]] [g [expr {$x + $half}]] [g $edge_top]
    } else {
        box values [g [expr {$x - $half}]] [g $edge_bottom] [g [expr {$x + $half}]] [g [expr {$edge_bottom + $column_width}]]
    }
    label $port c metal3
    port make $number
    incr number
}
foreach probe $probes {
    set x $column_x($probe)
    set y [expr {($column_y1($probe) + $column_y2($probe)) / 2.0}]
    box values [g [expr {$x - $half}]] [g [expr {$y - $half}]] [g [expr {$x + $half}]] [g [expr {$y + $half}]]
    label $probe c metal3
}

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

select top cell
writeall force
gds write fc_ota.gds
quit -noprompt
