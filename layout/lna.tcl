# lna amplifier core

set out_dir build/layout
file delete -force $out_dir
file mkdir $out_dir
snap internal
cd $out_dir

# Geometry helpers, in microns
proc rect {layer x1 y1 x2 y2} {
    box values [format %.3fum [expr {min($x1, $x2)}]] [format %.3fum [expr {min($y1, $y2)}]] \
        [format %.3fum [expr {max($x1, $x2)}]] [format %.3fum [expr {max($y1, $y2)}]]
    paint $layer
}
proc square {layer x y size} {
    set h [expr {$size / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}
proc via {kind x y} {
    switch $kind {
        mcon { square li $x $y 0.17; square mcon $x $y 0.17; square m1 $x $y 0.29 }
        v1 { square m1 $x $y 0.32; square via1 $x $y 0.26; square m2 $x $y 0.32 }
        v2 { square m2 $x $y 0.4; square via2 $x $y 0.28; square m3 $x $y 0.5 }
        v3 { square m3 $x $y 0.5; square via3 $x $y 0.32; square m4 $x $y 0.5 }
        v4 { square m4 $x $y 1.3; square via4 $x $y 1.18; square m5 $x $y 2.0 }
    }
}

# Read the merged metal-1 shapes of a generated cell from its saved view
proc metal1_shapes {cell} {
    set file [open $cell.mag]
    set text [read $file]
    close $file
    set layer ""
    set shapes {}
    foreach line [split $text \n] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {$layer eq "metal1" && [regexp {^rect (\S+) (\S+) (\S+) (\S+)} $line -> a b c d]} {
            lappend shapes [list [expr {$a * 0.005}] [expr {$b * 0.005}] [expr {$c * 0.005}] [expr {$d * 0.005}]]
        }
    }
    set changed 1
    while {$changed} {
        set changed 0
        set merged {}
        foreach shape $shapes {
            lassign $shape e f g h
            set joined 0
            for {set i 0} {$i < [llength $merged]} {incr i} {
                lassign [lindex $merged $i] a b c d
                if {$e <= $c && $g >= $a && $f <= $d && $h >= $b} {
                    lset merged $i [list [expr {min($a, $e)}] [expr {min($b, $f)}] [expr {max($c, $g)}] [expr {max($d, $h)}]]
                    set joined 1
                    set changed 1
                    break
                }
            }
            if {!$joined} {lappend merged $shape}
        }
        set shapes $merged
    }
    return [lsort -real -index 0 $shapes]
}

# Generate a kit device once per parameter set
proc device_cell {device args} {
    global cells
    set key "$device $args"
    if {![info exists cells($key)]} {
        set cell [magic::gencell_makecell sky130::$device {*}$args]
        load $cell
        save $cell
        set bbox [property FIXED_BBOX]
        set cells($key) [list $cell [expr {[lindex $bbox 2] * 0.005}] [expr {[lindex $bbox 3] * 0.005}]]
        load lna
    }
    return $cells($key)
}
proc place {cell x y} {
    box values 0 0 0 0
    box position [format %.3fum $x] [format %.3fum $y]
    return [getcell $cell child 0 0]
}

# Connections to the routing channels
# Every terminal drops on metal 2 into the channel above or below its row,
# where each net has one metal-3 track. A net that reaches more than one
# channel also has one metal-4 spine that meets its tracks.
set drops {}
proc drop {net x y direction row} {
    global drops
    set channel [expr {$direction eq "up" ? $row : $row + 1}]
    lappend drops [list $net $x $y $channel $direction]
}

proc cell_for {device w l nf terminals} {
    if {![dict exists $terminals top]} {
        return [device_cell $device w $w l $l nf 1 botc 0]
    }
    if {[dict exists $terminals mirrored]} {
        return [device_cell $device w $w l $l nf $nf viasrc -40 viadrn +40]
    }
    return [device_cell $device w $w l $l nf $nf viasrc +40 viadrn -40]
}

# Pick a metal-2 column on a bus clear of other nets' drops into the channel
proc free_column {net direction row x bx offset} {
    global drops
    set channel [expr {$direction eq "up" ? $row : $row + 1}]
    set limit [expr {$bx - 0.7}]
    foreach share {1.0 -1.0 0.5 -0.5 0.0 1.5 -1.5 0.25 -0.25 0.75 -0.75} {
        set candidate [expr {$x + $share * $offset}]
        if {abs($candidate - $x) > $limit} continue
        set clear 1
        foreach item $drops {
            lassign $item other other_x other_y other_channel
            if {$other_channel == $channel && $other ne $net && abs($other_x - $candidate) < 0.6} {set clear 0}
        }
        if {$clear} {return $candidate}
    }
    error "no free metal-2 column for $net near x = $x"
}

# Draw one MOS instance and its local wiring
# Multi-finger devices have the kit generator's source and drain vias at
# opposite ends of the fingers, so one metal-1 bus crosses each set. A
# single-finger device leaves its left and right diffusions by metal-1 stubs.
proc mos {row name device w l nf x y terminals} {
    global row_y
    set shared [dict exists $terminals top]
    lassign [cell_for $device $w $l $nf $terminals] cell bx by
    set instance [place $cell $x $y]
    identify $name
    set side [expr {[dict exists $terminals mirrored] ? 1 : -1}]
    set joint [expr {$x + $side * ($bx + 0.6)}]

    if {$shared} {
        # buses across the fingers
        set top_y [expr {$y + $w / 2.0 - 0.475}]
        set bot_y [expr {$y - $w / 2.0 + 0.475}]
        set gate_top [expr {$y + $w / 2.0 + 0.32}]
        set gate_bot [expr {$y - $w / 2.0 - 0.32}]
        set left [expr {$x - $bx + 0.45}]
        set right [expr {$x + $bx - 0.45}]
        foreach {bus bus_y} [list top $top_y bot $bot_y] {
            set x1 $left
            set x2 $right
            if {[dict get $terminals body] eq $bus} {
                set x1 [expr {$x - $bx - 0.2}]
                set x2 [expr {$x + $bx + 0.2}]
                via mcon [expr {$x - $bx}] $bus_y
                via mcon [expr {$x + $bx}] $bus_y
            }
            if {[dict exists $terminals join]} {
                if {$side < 0} {set x1 [expr {$joint - 0.16}]} else {set x2 [expr {$joint + 0.16}]}
                via v1 $joint $bus_y
            }
            rect m1 $x1 [expr {$bus_y - 0.175}] $x2 [expr {$bus_y + 0.175}]
        }
        foreach gate_y [list $gate_top $gate_bot] {
            rect m1 [expr {$joint - $side * 0.16}] [expr {$gate_y - 0.115}] [expr {$x - $side * ($bx - 0.5)}] [expr {$gate_y + 0.115}]
            via v1 $joint $gate_y
        }
        rect m2 [expr {$joint - 0.15}] $gate_bot [expr {$joint + 0.15}] $gate_top

        # drops
        set offset [expr {($bx - 0.6) / 2.0}]
        if {[dict exists $terminals join]} {
            lassign [dict get $terminals join] net direction
            drop $net $joint [expr {$direction eq "up" ? $gate_top : $gate_bot}] $direction $row
            return
        }
        lassign [dict get $terminals gate] net direction
        drop $net $joint [expr {$direction eq "up" ? $gate_top : $gate_bot}] $direction $row

        # body contact on the ring, at the end away from the gate joint
        set body [dict get $terminals body]
        if {[llength $body] == 2} {
            lassign $body net direction
            set ring_y [expr {$direction eq "up" ? $y + $by : $y - $by}]
            set ring_x [expr {$x - $side * ($bx - 0.3)}]
            via mcon $ring_x $ring_y
            via v1 $ring_x $ring_y
            drop $net $ring_x $ring_y $direction $row
        }
        foreach {bus bus_y sign} [list top $top_y 1 bot $bot_y -1] {
            lassign [dict get $terminals $bus] net direction
            if {$direction eq "bridge"} {
                set left_x [expr {$x - $bx - 0.6}]
                rect m1 [expr {$left_x - 0.16}] [expr {$bus_y - 0.175}] $left [expr {$bus_y + 0.175}]
                via v1 $left_x $bus_y
                set row_y($name,left) [list $left_x $bus_y]
                continue
            }
            set bus_x [free_column $net $direction $row $x $bx [expr {$sign * $offset}]]
            via v1 $bus_x $bus_y
            drop $net $bus_x $bus_y $direction $row
        }
        return
    }

    # single finger: stubs from the strips, gate up from its pad
    lassign [metal1_shapes $cell] strip_left gate_pad strip_right
    if {[lindex $gate_pad 1] < [lindex $strip_left 1]} {
        error "$name: unexpected metal-1 shapes in $cell"
    }
    set stub_y [expr {$y + [lindex $strip_left 1] + 0.15}]
    set left_x [expr {$x - $bx - 0.6}]
    set right_x [expr {$x + $bx + 0.6}]
    rect m1 [expr {$left_x - 0.16}] [expr {$stub_y - 0.1}] [expr {$x + [lindex $strip_left 2]}] [expr {$stub_y + 0.1}]
    rect m1 [expr {$x + [lindex $strip_right 0]}] [expr {$stub_y - 0.1}] [expr {$right_x + 0.16}] [expr {$stub_y + 0.1}]
    set pad_top [expr {$y + [lindex $gate_pad 3]}]
    rect m1 [expr {$x - 0.16}] [expr {$pad_top - 0.2}] [expr {$x + 0.16}] [expr {$pad_top + 0.45}]
    set gate_y [expr {$pad_top + 0.29}]
    via v1 $x $gate_y
    lassign [dict get $terminals gate] net direction
    drop $net $x $gate_y up $row
    foreach {side side_x} [list left $left_x right $right_x] {
        lassign [dict get $terminals $side] net direction
        via v1 $side_x $stub_y
        set row_y($name,$side) [list $side_x $stub_y]
        if {$direction ne "bridge"} {
            drop $net $side_x $stub_y $direction $row
        }
    }
    lassign [dict get $terminals body] net direction
    via mcon $x [expr {$y - $by}]
    via v1 $x [expr {$y - $by}]
    drop $net $x [expr {$y - $by}] down $row
}

# Join facing stubs of two neighbours on metal 1
proc bridge {left_device right_device} {
    global row_y
    lassign $row_y($left_device,right) x1 y1
    lassign $row_y($right_device,left) x2 y2
    set middle [expr {($x1 + $x2) / 2.0}]
    rect m1 $x1 [expr {$y1 - 0.15}] $middle [expr {$y1 + 0.15}]
    rect m1 $middle [expr {min($y1, $y2) - 0.15}] [expr {$middle + 0.3}] [expr {max($y1, $y2) + 0.15}]
    rect m1 $middle [expr {$y2 - 0.15}] $x2 [expr {$y2 + 0.15}]
}

# Place a row of devices centred on x, 2 um apart
proc device_row {row y center specs} {
    set widths {}
    set total 0.0
    foreach spec $specs {
        lassign $spec name device w l nf terminals
        lassign [cell_for $device $w $l $nf $terminals] cell bx by
        lappend widths $bx
        set total [expr {$total + 2 * $bx + 2.0}]
    }
    set x [expr {$center - ($total - 2.0) / 2.0}]
    foreach spec $specs bx $widths {
        lassign $spec name device w l nf terminals
        set x [expr {$x + $bx}]
        mos $row $name $device $w $l $nf $x $y $terminals
        set x [expr {$x + $bx + 2.0}]
    }
}

load lna -force
set nfet sky130_fd_pr__nfet_01v8
set pfet sky130_fd_pr__pfet_01v8
set mim sky130_fd_pr__cap_mim_m3_1

# Capacitor array
# C1 is 100 units in a 10 x 10 block, ringed by dummies 2 um further out.
# C2 replaces the ring unit nearest the output, so lout reaches its bottom
# plate from outside the array. Top plates are on inn. Units are 7 um on
# metal 3 plates 8.86 x 7.4 um; the cell's origin is 0.73 um right of the
# plate centre. The 10.1 um column pitch keeps C2's plates 1.34 um from its
# neighbours'.
set unit [lindex [device_cell $mim w 7 l 7] 0]
set pitch_x 10.1
set pitch_y 8.1
set gutter 2.0
set c2_column 6
proc grid_x {i} {
    global pitch_x gutter
    return [expr {4.43 + $i * $pitch_x + ($i >= 1 ? $gutter : 0) + ($i >= 11 ? $gutter : 0)}]
}
proc grid_y {j} {
    global pitch_y gutter
    return [expr {3.7 + $j * $pitch_y + ($j >= 1 ? $gutter : 0) + ($j >= 11 ? $gutter : 0)}]
}
proc role {i j} {
    global c2_column
    if {$i >= 1 && $i <= 10 && $j >= 1 && $j <= 10} {return c1}
    if {$i == $c2_column && $j == 0} {return c2}
    return dummy
}
for {set i 0} {$i < 12} {incr i} {
    for {set j 0} {$j < 12} {incr j} {
        set x [grid_x $i]
        set y [grid_y $j]
        place $unit $x $y
        set kind [role $i $j]

        # short each dummy's top plate to its bottom plate
        if {$kind eq "dummy"} {
            rect m4 [expr {$x + 2.4}] [expr {$y - 1.0}] [expr {$x + 4.1}] [expr {$y + 1.0}]
        }

        # join bottom plates of like neighbours on metal 3
        if {$i < 11 && [role [expr {$i + 1}] $j] eq $kind && $kind ne "c2"} {
            rect m3 [expr {$x + 4.4}] [expr {$y - 3.7}] [expr {[grid_x [expr {$i + 1}]] - 4.4}] [expr {$y + 3.7}]
        }
        if {$j < 11 && [role $i [expr {$j + 1}]] eq $kind && $kind ne "c2"} {
            rect m3 [expr {$x - 4.43}] [expr {$y + 3.65}] [expr {$x + 4.43}] [expr {[grid_y [expr {$j + 1}]] - 3.65}]
        }
    }
}

# Join top plates: a metal-4 strip down each column, metal-5 across row 1
for {set i 1} {$i <= 10} {incr i} {
    set x [grid_x $i]
    set bottom [expr {$i == $c2_column ? [grid_y 0] : [grid_y 1]}]
    rect m4 [expr {$x - 4.035}] [expr {$bottom - 3.3}] [expr {$x + 2.575}] [expr {[grid_y 10] + 3.3}]
    via v4 [expr {$x - 0.73}] [grid_y 1]
}
rect m5 [expr {[grid_x 1] - 1.73}] [expr {[grid_y 1] - 1.0}] [expr {[grid_x 10] + 0.27}] [expr {[grid_y 1] + 1.0}]

# Leave the array on metal: inn down column 5, lout from C2, ain to the left
set inn_x [expr {[grid_x 5] - 0.73}]
rect m5 [expr {$inn_x - 1.0}] -2.5 [expr {$inn_x + 1.0}] [grid_y 1]
via v4 $inn_x -1.5
set lout_x [expr {[grid_x $c2_column] + 2.5}]
rect m3 [expr {$lout_x - 0.3}] -0.85 [expr {$lout_x + 0.3}] 0.2
via v2 $lout_x -0.6
drop lout $lout_x -0.6 down -1
set vss_x [grid_x 0]
rect m3 [expr {$vss_x - 0.3}] -0.85 [expr {$vss_x + 0.3}] 0.2
via v2 $vss_x -0.6
drop vss $vss_x -0.6 down -1
rect m3 [expr {[grid_x 1] - 5.4}] [expr {[grid_y 5] - 1.0}] [expr {[grid_x 1] - 4.3}] [expr {[grid_y 5] + 1.0}]
via v2 [expr {[grid_x 1] - 5.1}] [grid_y 5]
rect m2 -1.0 [expr {[grid_y 5] - 0.2}] [expr {[grid_x 1] - 4.9}] [expr {[grid_y 5] + 0.2}]
set port_shapes(ain) [list m2 -1.0 [expr {[grid_y 5] - 0.2}] -0.6 [expr {[grid_y 5] + 0.2}]]

# Rows below the array, each under a routing channel of that many tracks
set center [expr {([grid_x 11] + 2.97) / 2.0}]
set channel_tracks {8 5 4 5 4 5 6 2}
set row_heights {2.6 11.7 11.7 11.7 11.3 5.4 7.7}
set y 0.0
for {set k 0} {$k < [llength $row_heights]} {incr k} {
    set channel_top($k) $y
    set y [expr {$y - [lindex $channel_tracks $k] - 1.5}]
    set row_center($k) [expr {$y - [lindex $row_heights $k] / 2.0}]
    set y [expr {$y - [lindex $row_heights $k]}]
}
set channel_top($k) $y

# Row 0: reset switch, pseudo-resistor, power-down clamp and their inverters
# pr1 and the reset switch share inn at the spine under the array. The inverters sit right of the reset switch, so rst_b
# never crosses inn.
set row0 {}
lappend row0 [list pr2 $pfet 1 4 1 {gate {vpl up} left {lout down} right {pr_mid bridge} body {lout down}}]
lappend row0 [list pr1 $pfet 1 4 1 {gate {vpr up} left {pr_mid bridge} right {inn bridge} body {ref down}}]
lappend row0 [list rst $pfet 0.42 0.15 1 {gate {rst_b up} left {inn bridge} right {lout down} body {ref down}}]
lappend row0 [list inv_rst_n $nfet 0.42 0.5 1 {gate {rst up} left {vss down} right {rst_b bridge} body {vss down}}]
lappend row0 [list inv_rst_p $pfet 0.84 0.5 1 {gate {rst up} left {rst_b bridge} right {vdd down} body {vdd down}}]
lappend row0 [list clamp_p $pfet 0.42 0.15 1 {gate {pd_b up} left {lout down} right {ref bridge} body {vdd down}}]
lappend row0 [list clamp_n $nfet 0.42 0.15 1 {gate {pd up} left {ref bridge} right {lout down} body {vss down}}]
lappend row0 [list inv_pd_n $nfet 0.42 0.5 1 {gate {pd up} left {vss down} right {pd_b bridge} body {vss down}}]
lappend row0 [list inv_pd_p $pfet 0.84 0.5 1 {gate {pd up} left {pd_b bridge} right {vdd down} body {vdd down}}]
lappend row0 [list tail_off $pfet 0.42 0.5 1 {gate {pd_b up} left {vdd down} right {tail down} body {vdd down}}]

# Centre the pr1 to reset-switch joint on the inn spine
set row0_width 0.0
set joint_offset 0.0
foreach spec $row0 {
    lassign $spec name device w l nf terminals
    lassign [cell_for $device $w $l $nf $terminals] cell bx by
    if {$name eq "rst"} {set joint_offset [expr {$row0_width - 1.0}]}
    set row0_width [expr {$row0_width + 2 * $bx + 2.0}]
}
set row0_center [expr {$inn_x - $joint_offset + ($row0_width - 2.0) / 2.0}]
device_row 0 $row_center(0) $row0_center $row0
bridge pr2 pr1
bridge pr1 rst
bridge inv_rst_n inv_rst_p
bridge clamp_p clamp_n
bridge inv_pd_n inv_pd_p
# Take each joined net off at the right-hand device's stub via
foreach {right net} {rst inn inv_rst_p rst_b clamp_n ref inv_pd_p pd_b} {
    set joint($net) $row_y($right,left)
}
foreach net {rst_b pd_b} {
    lassign $joint($net) x y
    drop $net $x $y up 0
}
lassign $joint(ref) x y
drop ref $x $y down 0

# Rows 1 and 2: input pair, common centroid with dummies at the row ends
# Each side is four 28-finger instances, ABBA over BAAB. Row 2 is mirrored,
# so both rows bring their drains and gates into the channel between them.
set a {gate {ref down} top {tail up} bot {pair_l down} body top}
set b {gate {inn down} top {tail up} bot {pair_r down} body top}
set d {join {tail up} top {tail join} bot {tail join} body top}
device_row 1 $row_center(1) $center [list \
    [list pair_d1 $pfet 10 0.18 2 $d] [list pair_a1 $pfet 10 0.18 28 $a] [list pair_b1 $pfet 10 0.18 28 $b] \
    [list pair_b2 $pfet 10 0.18 28 $b] [list pair_a2 $pfet 10 0.18 28 $a] [list pair_d2 $pfet 10 0.18 2 $d]]
set a {mirrored 1 gate {ref up} top {pair_l up} bot {tail down} body bot}
set b {mirrored 1 gate {inn up} top {pair_r up} bot {tail down} body bot}
set d {mirrored 1 join {tail down} top {tail join} bot {tail join} body bot}
device_row 2 $row_center(2) $center [list \
    [list pair_d3 $pfet 10 0.18 2 $d] [list pair_b3 $pfet 10 0.18 28 $b] [list pair_a3 $pfet 10 0.18 28 $a] \
    [list pair_a4 $pfet 10 0.18 28 $a] [list pair_b4 $pfet 10 0.18 28 $b] [list pair_d4 $pfet 10 0.18 2 $d]]

# Row 3: tail source and the input cascodes, ABBA
set casi_l {gate {vss down} top {pair_l up} bot {fold_l down} body {tail up}}
set casi_r {gate {vss down} top {pair_r up} bot {fold_r down} body {tail up}}
device_row 3 $row_center(3) $center [list \
    [list tail $pfet 4 2 8 {gate {vbp up} top {vdd up} bot {tail up} body top}] \
    [list casi_l1 $pfet 10 0.35 4 $casi_l] [list casi_r1 $pfet 10 0.35 4 $casi_r] \
    [list casi_r2 $pfet 10 0.35 4 $casi_r] [list casi_l2 $pfet 10 0.35 4 $casi_l]]

# Row 4: fold sinks, ABBA
set sink_l {gate {vbn up} left {fold_l up} right {vss down} body {vss down}}
set sink_r {gate {vbn up} left {fold_r up} right {vss down} body {vss down}}
device_row 4 $row_center(4) $center [list \
    [list sink_l1 $nfet 10 20 1 $sink_l] [list sink_r1 $nfet 10 20 1 $sink_r] \
    [list sink_r2 $nfet 10 20 1 $sink_r] [list sink_l2 $nfet 10 20 1 $sink_l]]

# Row 5: NMOS and PMOS cascodes, each ABBA
set casn_l {gate {vbnc up} left {fold_l up} right {mirror down} body {vss down}}
set casn_r {gate {vbnc up} left {fold_r up} right {lout down} body {vss down}}
set casp_l {gate {vbpc up} left {top_l down} right {mirror down} body {vdd down}}
set casp_r {gate {vbpc up} left {top_r down} right {lout down} body {vdd down}}
device_row 5 $row_center(5) $center [list \
    [list casn_l1 $nfet 4 8 1 $casn_l] [list casn_r1 $nfet 4 8 1 $casn_r] \
    [list casn_r2 $nfet 4 8 1 $casn_r] [list casn_l2 $nfet 4 8 1 $casn_l] \
    [list casp_l1 $pfet 4 1 1 $casp_l] [list casp_r1 $pfet 4 1 1 $casp_r] \
    [list casp_r2 $pfet 4 1 1 $casp_r] [list casp_l2 $pfet 4 1 1 $casp_l]]

# Row 6: mirror, ABBA
set top_l {gate {mirror up} top {vdd up} bot {top_l up} body top}
set top_r {gate {mirror up} top {vdd up} bot {top_r up} body top}
device_row 6 $row_center(6) $center [list \
    [list top_l1 $pfet 6 8 2 $top_l] [list top_r1 $pfet 6 8 2 $top_r] \
    [list top_r2 $pfet 6 8 2 $top_r] [list top_l2 $pfet 6 8 2 $top_l]]

# Tracks: one metal-3 track for each net in each channel
foreach item $drops {
    lassign $item net x y channel
    if {![info exists channel_nets($channel)]} {set channel_nets($channel) {}}
    if {[lsearch -exact $channel_nets($channel) $net] < 0} {lappend channel_nets($channel) $net}
    lappend net_channels($net) $channel
}
# Order each channel's tracks: nets reached only from the row above on top,
# nets reached only from below at the bottom, shared nets between them, so
# that only drops to shared tracks can meet.
foreach channel [array names channel_nets] {
    set from_above {}
    set from_below {}
    foreach item $drops {
        lassign $item net x y drop_channel direction
        if {$drop_channel != $channel} continue
        if {$direction eq "down"} {lappend from_above $net} else {lappend from_below $net}
    }
    set upper {}
    set middle {}
    set lower {}
    foreach net $channel_nets($channel) {
        set above [expr {[lsearch -exact $from_above $net] >= 0}]
        set below [expr {[lsearch -exact $from_below $net] >= 0}]
        if {$above && $below} {lappend middle $net} elseif {$above} {lappend upper $net} else {lappend lower $net}
    }
    set channel_nets($channel) [concat $upper $middle $lower]
}
foreach channel [array names channel_nets] {
    if {[llength $channel_nets($channel)] > [lindex $channel_tracks $channel]} {
        error "channel $channel needs [llength $channel_nets($channel)] tracks: $channel_nets($channel)"
    }
}
proc track_y {channel net} {
    global channel_top channel_nets
    return [expr {$channel_top($channel) - 1.0 - [lsearch -exact $channel_nets($channel) $net]}]
}

# Refuse two drops of different nets on one metal-2 column
foreach first $drops {
    lassign $first net1 x1 y1 channel1
    set span1 [lsort -real [list $y1 [track_y $channel1 $net1]]]
    foreach second $drops {
        lassign $second net2 x2 y2 channel2
        if {$net1 eq $net2 || abs($x1 - $x2) >= 0.5} continue
        set span2 [lsort -real [list $y2 [track_y $channel2 $net2]]]
        if {[lindex $span1 0] <= [lindex $span2 1] + 0.3 && [lindex $span2 0] <= [lindex $span1 1] + 0.3} {
            error "drops of $net1 and $net2 collide at x = $x1"
        }
    }
}

# Spines: fixed columns at the edges, inn and lout in the middle
set ports {ref lout rst pd vpr vpl vbp vbpc vbn vbnc vdd vss}
set spine_x(inn) [lindex $joint(inn) 0]
set spine_x(lout) $lout_x
set left_spines {vss vdd vpr ref tail pair_l fold_l vbp vbn vbnc vbpc mirror top_l vpl}
set right_spines {rst pd pair_r fold_r top_r rst_b pd_b}
set k 0
foreach net $left_spines {set spine_x($net) [expr {1.0 + $k}]; incr k}
set k 0
foreach net $right_spines {set spine_x($net) [expr {115.0 - $k}]; incr k}
foreach net [array names net_channels] {
    set count [llength [lsort -unique $net_channels($net)]]
    if {($count > 1 || [lsearch $ports $net] >= 0) && ![info exists spine_x($net)]} {
        error "no spine column for $net"
    }
}
set spine_top(inn) -1.5
lassign $joint(inn) x y
via v2 $x $y
via v3 $x $y
set spine_bottom(inn) $y

# Draw drops, tracks and spines
foreach item $drops {
    lassign $item net x y channel
    set track [track_y $channel $net]
    rect m2 [expr {$x - 0.15}] $y [expr {$x + 0.15}] $track
    via v2 $x $track
    lappend track_x($channel,$net) $x
}
foreach key [array names track_x] {
    lassign [split $key ,] channel net
    set xs $track_x($key)
    set track [track_y $channel $net]
    if {[info exists spine_x($net)]} {
        lappend xs $spine_x($net)
        via v3 $spine_x($net) $track
        lappend spine_ys($net) $track
    }
    set xs [lsort -real $xs]
    rect m3 [expr {[lindex $xs 0] - 0.25}] [expr {$track - 0.25}] [expr {[lindex $xs end] + 0.25}] [expr {$track + 0.25}]
}
foreach net [array names spine_ys] {
    set ys [lsort -real $spine_ys($net)]
    set low [lindex $ys 0]
    set high [lindex $ys end]
    if {[info exists spine_top($net)]} {set high [expr {max($high, $spine_top($net))}]}
    if {[info exists spine_bottom($net)]} {set low [expr {min($low, $spine_bottom($net))}]}
    if {[lsearch $ports $net] >= 0} {
        set low [expr {min($low, $channel_top(7) - 1.5)}]
        set port_shapes($net) [list m4 [expr {$spine_x($net) - 0.25}] $low [expr {$spine_x($net) + 0.25}] [expr {$low + 0.5}]]
    }
    rect m4 [expr {$spine_x($net) - 0.25}] $low [expr {$spine_x($net) + 0.25}] $high
}

# Label the ports on metal, and inn for probes
set order 0
foreach net {ain ref lout rst pd vpr vpl vbp vbpc vbn vbnc vdd vss} {
    lassign $port_shapes($net) layer x1 y1 x2 y2
    rect $layer $x1 $y1 $x2 $y2
    label $net c $layer
    port make [incr order]
}
box values [format %.3fum [expr {$inn_x - 0.5}]]  -2.0um [format %.3fum [expr {$inn_x + 0.5}]] -1.0um
label inn c metal5

# Write the cell
select top cell
save lna
gds write lna.gds
puts "lna: [llength $drops] drops, area [format %.1f [expr {[lindex [box values] 2] - [lindex [box values] 0]}]] x [format %.1f [expr {[lindex [box values] 3] - [lindex [box values] 1]}]] internal units"
quit -noprompt
