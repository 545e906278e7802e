# ==============================================================================
# ring.tcl    umaring ring drawn from the kit's device generators
# ==============================================================================

# Run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/ring.tcl
# RING_GDS names the output (default build/layout/ring.gds).

if {[info exists env(RING_GDS)]} {
    set output $env(RING_GDS)
} else {
    set output build/layout/ring.gds
}

drc off
snap internal
cellname rename (UNNAMED) ring

# ------------------------------------------------------------------------------
# Geometry helpers, microns in, 5 nm units out
# ------------------------------------------------------------------------------

proc grid {x} { return [expr {int(round($x * 200.0))}] }

proc rect {layer x0 y0 x1 y1} {
    units internal
    box values [grid [expr {min($x0, $x1)}]] [grid [expr {min($y0, $y1)}]] \
               [grid [expr {max($x0, $x1)}]] [grid [expr {max($y0, $y1)}]]
    paint $layer
}

proc centred {layer x y width height} {
    rect $layer [expr {$x - $width / 2.0}] [expr {$y - $height / 2.0}] \
                [expr {$x + $width / 2.0}] [expr {$y + $height / 2.0}]
}

# via stacks
proc via1 {x y} {
    centred m1 $x $y 0.26 0.32
    centred via1 $x $y 0.26 0.26
    centred m2 $x $y 0.38 0.32
}

proc via2 {x y} {
    centred m2 $x $y 0.38 0.32
    centred via2 $x $y 0.28 0.28
    centred m3 $x $y 0.34 0.34
}

proc via3 {x y} {
    centred m3 $x $y 0.38 0.38
    centred via3 $x $y 0.32 0.32
    centred m4 $x $y 0.34 0.34
}

proc mcon {x y} {
    centred li $x $y 0.17 0.33
    centred mcon $x $y 0.17 0.17
    centred m1 $x $y 0.23 0.29
}

proc hwire {layer x0 x1 y width} {
    rect $layer $x0 [expr {$y - $width / 2.0}] $x1 [expr {$y + $width / 2.0}]
}

proc vwire {layer x y0 y1 width} {
    rect $layer [expr {$x - $width / 2.0}] $y0 [expr {$x + $width / 2.0}] $y1
}

proc pin {name layer x y} {
    units internal
    box values [grid [expr {$x - 0.1}]] [grid [expr {$y - 0.1}]] \
               [grid [expr {$x + 0.1}]] [grid [expr {$y + 0.1}]]
    label $name c $layer
    port make
}

# Generated cells are made once for each parameter set and placed by centre.
# They get names of their own, because the toolkit's short hash of the
# parameters gave two of these devices the same cell name.
array set made {}
proc place {generator parameters x y} {
    global made
    set key "$generator $parameters"
    if {![info exists made($key)]} {
        set name ring_[string map {sky130_fd_pr__ ""} $generator]_[array size made]
        set values [magic::gencell_defaults $generator sky130 $parameters]
        suspendall
        cellname create $name
        pushstack $name
        sky130::${generator}_draw $values
        property library sky130
        property gencell $generator
        property parameters $values
        popstack
        resumeall
        set made($key) $name
    }
    load ring
    units internal
    box values 0 0 0 0
    getcell $made($key) child 0 0 parent [grid $x]i [grid $y]i
}

# ------------------------------------------------------------------------------
# Rows, channels and spines
# ------------------------------------------------------------------------------

# Each row has its PMOS on the left and its NMOS on the right, on a common
# diffusion baseline, with gates contacted below and taps in one strip above.
# Static and local nets run on m2 tracks in a channel below the row, fed from
# m3 spines at the left edge. The ring nodes stay out of the channels.
set track_pitch 0.5
set stub_pitch  0.65
set spine_pitch 0.7

set spines {vreg trim0_b trim1_b trim2_b trim3_b band0_on band1_on band2_on}
set spine_x [dict create]
set index 0
foreach net $spines {
    dict set spine_x $net [expr {0.6 + $index * $spine_pitch}]
    incr index
}
set row_left [expr {0.6 + [llength $spines] * $spine_pitch + 0.8}]

# The finger nets are local to their row.
set shared {finger3 finger2 finger1 finger0 trim0_b trim1_b trim2_b trim3_b \
            band0_on band1_on band2_on}

# rows from the bottom: name {height tracks}
# The restore tracks sit between static ones, away from each other and the copy.
set stage_height 5.6
set rows [list \
    stage2 [list $stage_height $shared] \
    stage3 [list $stage_height [list {*}[lrange $shared 0 end-2] \
                                   restore2 band1_on restore3 band2_on copy2]] \
    stage1 [list $stage_height [list {*}$shared copy3]] \
    decode [list 0.42 {trim0_b trim1_b trim2_b trim3_b band0_on band1_on band2_on \
                       band0_b band1_b band2_b band0 band1 band2 trim0 trim1 trim2 trim3}]]

set top 0.0
foreach {row spec} $rows {
    lassign $spec height tracks
    set count [llength $tracks]
    set base [expr {$top + 0.7 + 1.05 + ($count - 1) * $track_pitch + 0.15}]
    dict set row_base $row $base
    set index 0
    foreach net $tracks {
        dict set track_y $row $net [expr {$base - 1.05 - $index * $track_pitch}]
        dict set track_reach $row $net {}
        incr index
    }
    dict set tap_y $row [expr {$base + $height + 0.575}]
    set top [expr {$base + $height + 0.75}]
    dict set cursor $row $row_left
}

proc reach {row net x} {
    global track_reach
    set xs [dict get $track_reach $row $net]
    dict set track_reach $row $net [linsert $xs end $x]
}

# ------------------------------------------------------------------------------
# Transistors
# ------------------------------------------------------------------------------

# Below 0.26 um the generator would contact the gates of a multi-finger
# device alternately at the bottom and the top. Such devices are drawn with
# the finger pitch stretched to 0.54 um instead, which leaves room for every
# gate contact on one side.
proc stretched {l nf} {
    return [expr {$nf > 1 && $l < 0.26}]
}

proc stripe_pitch {l nf} {
    if {[stretched $l $nf]} {
        set he 0.125
    } else {
        set he [expr {$nf > 1 ? max($l, 0.185) / 2.0 : $l / 2.0}]
    }
    return [expr {ceil(200.0 * ($he + 0.145) - 1e-6) / 100.0}]
}

proc slot_width {l nf stubs} {
    global stub_pitch
    set diffwidth [expr {$nf * [stripe_pitch $l $nf] + 0.29}]
    return [expr {max($diffwidth + 0.32, $stubs * $stub_pitch + 0.2)}]
}

# mos row generator w l nf drain gate source ?strap heights? ?extra?
# Stripes alternate drain, source from the left. A supply terminal runs its
# stripes up to the tap strip; any other terminal gets an m2 strap across the
# slot and, if the row's channel has its net, an m3 stub down to the track.
# Extra generator parameters (contact coverage) go last. Returns the slot's
# left and right edges.
proc mos {row generator w l nf drain gate source {offsets {}} {extra {}}} {
    global row_base tap_y track_y cursor stub_pitch

    set base [dict get $row_base $row]
    set p [string match *pfet* $generator]
    set pitch [stripe_pitch $l $nf]
    set supplies {vss vreg}

    set strapped {}
    foreach {role net} [list drain $drain source $source] {
        if {$net ni $supplies} { lappend strapped $role $net }
    }
    set stubbed 0
    foreach {role net} [list gate $gate {*}$strapped] {
        if {[dict exists $track_y $row $net]} { incr stubbed }
    }
    set slot [slot_width $l $nf $stubbed]
    set left [dict get $cursor $row]
    dict set cursor $row [expr {$left + $slot}]
    set centre [expr {$left + $slot / 2.0}]

    # With its gate contacted below only, the generator centres the whole
    # device, so its diffusion sits above the cell origin.
    set lift [expr {$p ? 0.18 : 0.155}]
    if {[stretched $l $nf]} { lappend extra min_effl 0.25 min_allc 0 }
    place $generator [list w $w l $l nf $nf guard 0 topc 0 botc 1 {*}$extra] \
        $centre [expr {$base + $w / 2.0 - $lift}]

    # gate strap
    set gate_y [expr {$base - ($p ? 0.32 : 0.275)}]
    rect m1 [expr {$left + 0.1}] [expr {$gate_y - 0.205}] \
            [expr {$left + $slot - 0.1}] [expr {$gate_y + 0.115}]

    # source and drain
    if {[llength $strapped] == 4} {
        set heights [dict create drain [expr {0.7 * $w}] source [expr {0.3 * $w}]]
    } else {
        set heights [dict create drain [expr {$w / 2.0}] source [expr {$w / 2.0}]]
    }
    set heights [dict merge $heights $offsets]
    set ends [dict create]
    foreach {role net} [list drain $drain source $source] {
        set first [expr {$role eq "drain" ? 0 : 1}]
        set y [expr {$base + [dict get $heights $role]}]
        for {set stripe $first} {$stripe <= $nf} {incr stripe 2} {
            set x [expr {$centre + ($stripe - $nf / 2.0) * $pitch}]
            if {$net in $supplies} {
                vwire m1 $x [expr {$base + $w - 0.1}] [dict get $tap_y $row] 0.23
            } else {
                via1 $x $y
            }
        }
        if {$net ni $supplies} {
            hwire m2 [expr {$left + 0.1}] [expr {$left + $slot - 0.1}] $y 0.32
            dict set ends $role [list $net $y]
        }
    }

    # stubs
    set x [expr {$left + 0.1 + $stub_pitch / 2.0}]
    foreach role {gate drain source} {
        if {$role eq "gate"} {
            set net $gate
            set y [expr {$gate_y - 0.045}]
        } elseif {[dict exists $ends $role]} {
            lassign [dict get $ends $role] net y
        } else {
            continue
        }
        if {![dict exists $track_y $row $net]} { continue }
        if {$role eq "gate"} { via1 $x $y }
        via2 $x $y
        set bottom [dict get $track_y $row $net]
        vwire m3 $x [expr {$bottom - 0.17}] [expr {$y + 0.17}] 0.34
        via2 $x $bottom
        reach $row $net $x
        set x [expr {$x + $stub_pitch}]
    }
    return [list $left [expr {$left + $slot}]]
}

# gap between the PMOS and NMOS parts of a row, where the n-well ends
proc well {row} {
    global cursor well_x
    set left [dict get $cursor $row]
    dict set well_x $row [expr {$left + 0.1}]
    dict set cursor $row [expr {$left + 0.5}]
}

# ------------------------------------------------------------------------------
# Trim and band decode
# ------------------------------------------------------------------------------

# Each bit is inverted onto vreg, and the band bits once more for the band
# switches.
set decode_p sky130_fd_pr__pfet_01v8_lvt
set decode_n sky130_fd_pr__nfet_01v8
set inversions {trim0 trim0_b  trim1 trim1_b  trim2 trim2_b  trim3 trim3_b \
                band0 band0_b  band1 band1_b  band2 band2_b \
                band0_b band0_on  band1_b band1_on  band2_b band2_on}
foreach {bit inverted} $inversions {
    mos decode $decode_p 0.42 0.35 1 $inverted $bit vreg
}
well decode
foreach {bit inverted} $inversions {
    mos decode $decode_n 0.42 0.15 1 $inverted $bit vss
}

# ------------------------------------------------------------------------------
# Stages
# ------------------------------------------------------------------------------

# A stage's output is one m2 bus low across its drains and its input one m1
# strap along its gates, so neither enters the channel. The trim switches
# come first, off the nodes, with the largest beside its finger. The bus ends
# at the stage's bank of band capacitors, whose top plates it reaches on m4,
# and each band's switch stands beside its own plates. The dummy loads of p2
# and p3 sit in the stage their node drives, and stage 2 keeps the same gap so
# that the inverter NMOS of all three stages line up for the jogs.
#
# The node sits on the inner, shared stripes of every device on it. Its
# contacts carry m1 only up to the bus and the other terminal's only down from
# its strap, which keeps the node's m1 away from its neighbours. The rest of
# each stripe conducts in li, so the node sees some series resistance that a
# capacitance-only extraction leaves out.
set bus_height 0.55
set nmos sky130_fd_pr__nfet_01v8_lvt
set pmos sky130_fd_pr__pfet_01v8_lvt

# device sizes: width of one finger, length, fingers (capacitors: units)
set sizes [dict create \
    switch      {5.0  0.35 {8 16 32 64}} \
    finger      {{2.5 5.0 5.0 5.0} 0.35 {2 2 4 8}} \
    inverter_p  {5.5  0.35 4} \
    copy_p      {4.0  0.35 2} \
    inverter_n  {3.0  0.2  4} \
    copy_n      {2.8  0.5  1} \
    band_n      {{2.0 4.0 4.0} 0.15 {1 1 2}} \
    band_c      {5.0  5.0  {1 2 4}}]

# band capacitor units share their bottom plate within a band
set unit_pitch  6.86

foreach {stage in out copy} {1 p3 p1 3  2 p1 p2 {}  3 p2 p3 2} {
    set row stage$stage
    set base [dict get $row_base $row]

    # trim switches
    lassign [dict get $sizes switch] width length counts
    foreach bit {0 1 2 3} fingers $counts {
        mos $row $pmos $width $length $fingers vreg trim${bit}_b finger$bit
    }

    # trim fingers, largest first
    lassign [dict get $sizes finger] widths length counts
    set first {}
    foreach bit {3 2 1 0} {
        set width [lindex $widths $bit]
        set height [expr {min(3.5, $width - 0.55)}]
        set cover [format {viasrc +%d viadrn -36} [expr {int(ceil(80.0 / $width))}]]
        set edges [mos $row $pmos $width $length [lindex $counts $bit] finger$bit $in $out \
                       [list source $bus_height drain $height] $cover]
        if {$first eq ""} { set first [lindex $edges 0] }
    }

    # inverter PMOS, detector copy
    lassign [dict get $sizes inverter_p] width length fingers
    mos $row $pmos $width $length $fingers vreg $in $out [list source $bus_height] \
        {viasrc +16 viadrn -50}
    lassign [dict get $sizes copy_p] width length fingers
    if {$copy ne ""} {
        mos $row $pmos $width $length $fingers vreg $in copy$copy
    } else {
        dict set cursor $row [expr {[dict get $cursor $row] + [slot_width $length $fingers 1]}]
    }
    well $row

    # inverter NMOS, copy
    lassign [dict get $sizes inverter_n] width length fingers
    set inverter [mos $row $nmos $width $length $fingers vss $in $out [list source $bus_height] \
                      {viasrc +25 viadrn -50}]
    dict set inverter_slot $row $inverter
    set gates_end [lindex $inverter 1]
    lassign [dict get $sizes copy_n] width length fingers
    if {$copy ne ""} {
        set gates_end [lindex [mos $row $nmos $width $length $fingers copy$copy $in vss \
                                   [list drain [expr {$width - 0.14}]]] 1]
    }

    # band capacitor bank, each band's switch NMOS after its units, top
    # plates joined above the bank on m4
    # A switch stands 0.17 um of m3 clear of its band's plate, which it feeds
    # on m2, and the next band's plates keep their MIM layer 1.34 um from the
    # switch's stub. The m4 bar runs between the plates' contacts and the
    # supply rail, clear of both.
    set riser [expr {[dict get $cursor $row] + 0.4}]
    via2 $riser [expr {$base + $bus_height}]
    via3 $riser [expr {$base + $bus_height}]
    centred m3 $riser [expr {$base + $bus_height}] 0.5 0.5
    lassign [dict get $sizes band_c] plate_w plate_l counts
    lassign [dict get $sizes band_n] widths length fingers
    set bank_y [expr {$base + 2.7}]
    set bar_y [expr {$bank_y + 3.09}]
    set x [expr {$riser + 1.6 + 3.43}]
    foreach bit {0 1 2} units $counts {
        for {set unit 0} {$unit < $units} {incr unit} {
            place sky130_fd_pr__cap_mim_m3_1 [list w $plate_w l $plate_l] $x $bank_y
            vwire m4 [expr {$x - 0.7}] [expr {$bank_y + 2.0}] [expr {$bar_y + 0.15}] 0.5
            set last_x $x
            set x [expr {$x + $unit_pitch}]
        }
        dict set cursor $row [expr {$last_x + 3.6}]
        set edges [mos $row $nmos [lindex $widths $bit] $length [lindex $fingers $bit] \
                       vss band${bit}_on cap$bit]
        set strap_y [expr {$base + [lindex $widths $bit] / 2.0}]
        hwire m2 [expr {$last_x + 2.11}] [expr {[lindex $edges 0] + 0.3}] $strap_y 0.32
        via2 [expr {$last_x + 2.3}] $strap_y
        set x [expr {[lindex $edges 0] + 5.2}]
    }
    hwire m4 [expr {$riser - 0.17}] [expr {$last_x - 0.45}] $bar_y 0.3
    vwire m4 $riser [expr {$base + $bus_height - 0.17}] [expr {$bar_y + 0.15}] 0.34
    dict set bank_bar $out [list [expr {$last_x - 0.45}] $bar_y]

    # restore loads
    if {$stage == 3} {
        foreach copy {2 3} {
            mos $row sky130_fd_pr__nfet_01v8 0.84 1.0 1 vss restore$copy vss
        }
    }

    # input strap and output bus
    hwire m1 [expr {$first + 0.1}] [expr {$gates_end - 0.1}] [expr {$base - 0.34}] 0.28
    dict set bus $out [list [expr {$first + 0.1}] [expr {$riser + 0.19}] [expr {$base + $bus_height}]]
    dict set strap $in [expr {$base - 0.365}]
}

# ------------------------------------------------------------------------------
# Ring node jogs
# ------------------------------------------------------------------------------

# Each node drops from its bus to the next stage's gate strap on m3 over the
# inverter NMOS of stage 2, which has no stubs. p2 and p3 share a column,
# because their jogs meet only at stage 3, and p1 runs in its own column as
# far from it as the neighbouring stubs allow.
set right 0.0
foreach {row spec} $rows {
    set right [expr {max($right, [dict get $cursor $row])}]
}
lassign [dict get $inverter_slot stage2] left edge
foreach {net x} [list p1 [expr {$left + 0.45}] p2 [expr {$edge - 0.45}] p3 [expr {$edge - 0.45}]] {
    set bus_y [lindex [dict get $bus $net] 2]
    set strap_y [dict get $strap $net]
    via2 $x $bus_y
    via1 $x $strap_y
    via2 $x $strap_y
    vwire m3 $x [expr {min($bus_y, $strap_y) - 0.17}] [expr {max($bus_y, $strap_y) + 0.17}] 0.34
    dict set jog_x $net $x
    dict set jog_low $net [expr {min($bus_y, $strap_y)}]
}
set vss_x [expr {$right + 0.8}]

# ------------------------------------------------------------------------------
# Dummy loads on p2 and p3, resistors and capacitors
# ------------------------------------------------------------------------------

# resistor x ring_y length upper
# The guard ring's lower side sits at ring_y. Returns the height of the lower
# end, which the caller connects. The upper end gets a via to m2.
proc resistor {x ring_y length upper} {
    global ends
    set y [expr {$ring_y + $length / 2.0 + 2.645}]
    place sky130_fd_pr__res_high_po_0p35 [list w 0.35 l $length guard 1] $x $y
    mcon $x $ring_y
    set bottom [expr {$ring_y + 1.645}]
    via1 $x $bottom
    set top [expr {$ring_y + $length + 3.645}]
    via1 $x $top
    dict set ends $upper [list $x $top]
    return $bottom
}

# The p2 and p3 filter resistors stand at their node's bus height. The node
# reaches them and the coupling capacitor's top plate on m4 from the bar of
# its band capacitors, above the bank.
set resistor_pitch 2.2
set mim_x [expr {$vss_x + 2.0 + $resistor_pitch + 7.8}]
foreach {net x} [list p3 [expr {$vss_x + 2.0}] \
                      p2 [expr {$vss_x + 2.0 + $resistor_pitch}]] {
    lassign [dict get $bus $net] bus_left bus_right bus_y
    set ring_y [expr {$bus_y - 1.645}]
    resistor $x $ring_y 25.0 filter_d[string index $net 1]
    hwire m1 $vss_x [expr {$x + 0.3}] $ring_y 0.29
    via1 $vss_x $ring_y
    via2 $vss_x $ring_y

    set riser [expr {$x + 1.3}]
    hwire m2 [expr {$x - 0.19}] [expr {$riser + 0.19}] $bus_y 0.32
    via2 $riser $bus_y
    via3 $riser $bus_y
    centred m3 $riser $bus_y 0.5 0.5
    place sky130_fd_pr__cap_mim_m3_1 {w 6.0 l 6.0} $mim_x $bus_y
    hwire m4 [expr {$riser - 0.17}] [expr {$mim_x - 3.0}] $bus_y 0.5
    lassign [dict get $bank_bar $net] bar_x bar_y
    vwire m4 $riser [expr {$bus_y - 0.17}] [expr {$bar_y + 0.15}] 0.34
    hwire m4 $bar_x [expr {$riser + 0.17}] $bar_y 0.3
    dict set coupling_y $net $bus_y
}
dict for {net span} $bus {
    lassign $span bus_left bus_right bus_y
    if {$bus_y ne ""} { hwire m2 $bus_left $bus_right $bus_y 0.32 }
}

# restore nodes to the coupling capacitors' bottom plates
foreach {net side} {p2 -1.0  p3 1.0} {
    set restore restore[string index $net 1]
    set x [expr {$mim_x + $side}]
    set track [dict get $track_y stage3 $restore]
    set plate [expr {[dict get $coupling_y $net] - 2.0 * $side}]
    via2 $x $track
    vwire m3 $x [expr {min($track, $plate) - 0.17}] [expr {max($track, $plate) + 0.17}] 0.34
    reach stage3 $restore $x
}

# The other resistors stand low, with their lower ends taken on m3 beside
# them up to their rows' tracks.
set low_y 4.5
set low_x [expr {$mim_x + 5.5}]
set x $low_x
foreach {name length row lower upper} {
    XRr2  50.0  stage3  restore2  vreg
    XRr3  50.0  stage3  restore3  vreg
    XRc3  25.0  stage1  copy3     filter_c3
    XRc2  25.0  stage3  copy2     filter_c2
} {
    set bottom [resistor $x $low_y $length $upper]
    set riser [expr {$x + 1.0}]
    hwire m2 [expr {$x - 0.19}] [expr {$riser + 0.19}] $bottom 0.32
    via2 $riser $bottom
    set track [dict get $track_y $row $lower]
    vwire m3 $riser [expr {$bottom - 0.17}] [expr {$track + 0.17}] 0.34
    via2 $riser $track
    reach $row $lower $riser
    set x [expr {$x + $resistor_pitch}]
}
set low_end [expr {$x - $resistor_pitch}]

# filter capacitors: name, centre height, top plate
# The heights keep every m4 run from a resistor clear of the runs of the
# resistors to its right and of the coupling capacitors.
set filter_x [expr {$low_end + 11.0}]
set filters {
    XCc3  22.0  filter_c3
    XCc2  34.0  filter_c2
    XCd2  46.0  filter_d2
    XCd3  58.0  filter_d3
}
foreach {name y top} $filters {
    place sky130_fd_pr__cap_mim_m3_1 {w 10.0 l 10.0} $filter_x $y
    lassign [dict get $ends $top] x upper
    via2 $x $upper
    via3 $x $upper
    centred m3 $x $upper 0.5 0.5
    vwire m4 $x [expr {min($upper, $y) - 0.17}] [expr {max($upper, $y) + 0.17}] 0.34
    hwire m4 [expr {$x - 0.17}] [expr {$filter_x - 5.0}] $y 0.5
}

# guard rings and filter capacitors' bottom plates to vss
set bar_x [expr {$filter_x + 6.18}]
hwire m1 $vss_x $bar_x $low_y 0.29
foreach x [list $vss_x $bar_x] {
    via1 $x $low_y
    via2 $x $low_y
}
vwire m3 $bar_x [expr {$low_y - 0.17}] [expr {58.0 + 5.0}] 0.5
rect m3 [expr {$filter_x + 5.88}] [expr {22.0 - 5.0}] $bar_x [expr {58.0 + 5.0}]

# ------------------------------------------------------------------------------
# Taps, wells and tracks
# ------------------------------------------------------------------------------

# The strip is also its row's supply rail. It is widened upward on m1 and
# doubled on m2 up to the next row's lowest track, because the ring devices
# stand up to 100 um from the rail's feed.
proc tap {kind x0 x1 y} {
    set diffusion [expr {$kind eq "n" ? "nsd" : "psd"}]
    set contact   [expr {$kind eq "n" ? "nsc" : "psc"}]
    rect $diffusion $x0 [expr {$y - 0.205}] $x1 [expr {$y + 0.205}]
    rect $contact [expr {$x0 + 0.2}] [expr {$y - 0.085}] [expr {$x1 - 0.2}] [expr {$y + 0.085}]
    rect li [expr {$x0 + 0.12}] [expr {$y - 0.085}] [expr {$x1 - 0.12}] [expr {$y + 0.085}]
    rect mcon [expr {$x0 + 0.2}] [expr {$y - 0.085}] [expr {$x1 - 0.2}] [expr {$y + 0.085}]
    rail $x0 $x1 $y
}

proc rail {x0 x1 y} {
    rect m1 [expr {$x0 + 0.14}] [expr {$y - 0.145}] [expr {$x1 - 0.14}] [expr {$y + 0.9}]
    rect m2 [expr {$x0 + 0.14}] [expr {$y - 0.2}] [expr {$x1 - 0.14}] [expr {$y + 0.6}]
    for {set x [expr {$x0 + 0.5}]} {$x < $x1 - 0.4} {set x [expr {$x + 2.0}]} {
        centred via1 $x [expr {$y + 0.3}] 0.26 0.26
    }
}

set vreg_x [dict get $spine_x vreg]
foreach {row spec} $rows {
    set base [dict get $row_base $row]
    set y [dict get $tap_y $row]
    set split [dict get $well_x $row]

    # well strip to the vreg spine, substrate strip to the vss spine
    tap n $row_left [expr {$split - 0.2}] $y
    rail [expr {$vreg_x - 0.4}] [expr {$row_left + 0.4}] $y
    via2 $vreg_x $y
    rect nwell [expr {$row_left - 0.4}] [expr {$base - 0.7}] $split [expr {$y + 0.4}]
    tap p [expr {$split + 0.5}] [expr {$right + 0.1}] $y
    rail [expr {$right - 0.4}] [expr {$vss_x + 0.4}] $y
    via2 $vss_x $y

    # tracks, from the spine or the first stub to the last stub
    foreach net [dict keys [dict get $track_y $row]] {
        set xs [dict get $track_reach $row $net]
        set y [dict get $track_y $row $net]
        if {[dict exists $spine_x $net]} {
            lappend xs [dict get $spine_x $net]
            via2 [dict get $spine_x $net] $y
        }
        if {[llength $xs] == 0} { continue }
        hwire m2 [expr {[tcl::mathfunc::min {*}$xs] - 0.35}] \
                 [expr {[tcl::mathfunc::max {*}$xs] + 0.35}] $y 0.3
        dict set track_reach $row $net $xs
    }
}

# spines from the lowest to the highest track of their net
set spine_low  [dict create]
set spine_high [dict create]
foreach {row spec} $rows {
    foreach net [dict keys [dict get $track_y $row]] {
        if {![dict exists $spine_x $net]} { continue }
        set y [dict get $track_y $row $net]
        if {![dict exists $spine_low $net] || $y < [dict get $spine_low $net]} {
            dict set spine_low $net $y
        }
        if {![dict exists $spine_high $net] || $y > [dict get $spine_high $net]} {
            dict set spine_high $net $y
        }
    }
}

# vreg reaches the bias resistors' upper ends over the top of the block,
# above the highest filter capacitor run
set lid_y [expr {max([dict get $tap_y decode] + 1.5, 58.0 + 1.0)}]
dict set spine_low  vreg [dict get $tap_y stage2]
dict set spine_high vreg $lid_y
foreach net $spines {
    vwire m3 [dict get $spine_x $net] [expr {[dict get $spine_low $net] - 0.17}] \
             [expr {[dict get $spine_high $net] + 0.17}] 0.34
}
lassign [dict get $ends vreg] x y
hwire m2 [expr {$x - $resistor_pitch}] $x $y 0.32
via2 $x $y
vwire m3 $x [expr {$y - 0.17}] [expr {$lid_y + 0.17}] 0.34
via3 $x $lid_y
via3 $vreg_x $lid_y
hwire m4 [expr {$vreg_x - 0.17}] [expr {$x + 0.17}] $lid_y 0.34

vwire m3 $vss_x [expr {$low_y - 0.17}] [expr {[dict get $tap_y decode] + 0.17}] 0.34

# ------------------------------------------------------------------------------
# Ports and output
# ------------------------------------------------------------------------------

foreach net {band0 band1 band2 trim0 trim1 trim2 trim3} {
    set xs [dict get $track_reach decode $net]
    pin $net m2 [expr {[tcl::mathfunc::min {*}$xs] - 0.25}] [dict get $track_y decode $net]
}
pin vreg m3 $vreg_x [dict get $spine_low vreg]
pin vss m3 $vss_x $low_y
foreach net {p1 p2 p3} {
    pin $net m3 [dict get $jog_x $net] [dict get $jog_low $net]
}

load ring
select top cell
file mkdir [file dirname $output]
gds write $output
quit -noprompt
