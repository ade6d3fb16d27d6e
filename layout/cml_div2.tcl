# Nerquad CML divide-by-2 layout

# Run from the output folder: magic -dnull -noconsole -rcfile <sky130A.magicrc> cml_div2.tcl
# Every coordinate is in um. Each latch is built once and the slave is its mirror image.

# Drawing helpers

proc paint_rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc paint_centred {layer x y width height} {
    set hw [expr {$width / 2.0}]
    set hh [expr {$height / 2.0}]
    paint_rect $layer [expr {$x - $hw}] [expr {$y - $hh}] [expr {$x + $hw}] [expr {$y + $hh}]
}

# A flat via1 keeps its metal1 within a 0.26 bar, for gate bars near the diffusion
proc put_via1 {x y {shape tall}} {
    if {$shape eq "flat"} {
        paint_centred metal1 $x $y 0.38 0.26
    } else {
        paint_centred metal1 $x $y 0.26 0.38
    }
    paint_centred metal2 $x $y 0.38 0.26
    paint_centred via1 $x $y 0.26 0.26
}

proc put_via2 {x y} {
    paint_centred metal2 $x $y 0.40 0.28
    paint_centred metal3 $x $y 0.40 0.62
    paint_centred via2 $x $y 0.28 0.28
}

proc put_via3 {x y} {
    paint_centred metal3 $x $y 0.40 0.62
    paint_centred metal4 $x $y 0.40 0.40
    paint_centred via3 $x $y 0.32 0.32
}

# Place a kit device generator with its centre at x y
proc place_device {name gencell x y params} {
    box 0 0 0 0
    magic::gencell sky130::$gencell $name {*}$params
    select cell $name
    set bounds [select bbox]
    set dx [expr {$x - ([lindex $bounds 0] + [lindex $bounds 2]) * 0.0025}]
    set dy [expr {$y - ([lindex $bounds 1] + [lindex $bounds 3]) * 0.0025}]
    if {$dx >= 0} {move e ${dx}um} else {move w [expr {-$dx}]um}
    if {$dy >= 0} {move n ${dy}um} else {move s [expr {-$dy}]um}
    select clear
}

# Finger rows of nfet_01v8
# Fingers of a row at l 0.15 share diffusion at a 0.48 pitch, and their poly contacts alternate
# between the bottom (even fingers) and the top (odd fingers), because two heads side by side
# would break poly spacing.
set pitch_short 0.48
set pitch_long 0.79

proc finger {cx nf pitch i} {
    return [expr {$cx + ($i - ($nf - 1) / 2.0) * $pitch}]
}

proc strip {cx nf pitch j} {
    return [expr {$cx + ($j - $nf / 2.0) * $pitch}]
}

# Draw a matched pair row of l 0.15: fingers 1-2 and 7-8 are device a, 3-6 device b,
# and fingers 0 and 9 are dummies whose gate, drain and source all sit on the common source.
# Returns x and y of the gate vias of a and b.
proc pair_row {name cx cy width source_y drain_a_y drain_b_y} {
    global pitch_short
    set nf 10
    set p $pitch_short
    set top [expr {$cy + $width / 2.0}]
    set bottom [expr {$cy - $width / 2.0}]
    place_device $name sky130_fd_pr__nfet_01v8 $cx $cy \
        [list w $width l 0.15 nf $nf guard 1 full_metal 1]

    # join each pair of fingers in poly above the shared drain
    foreach i {1 3 5 7} {
        set left [finger $cx $nf $p $i]
        set right [expr {[finger $cx $nf $p [expr {$i + 1}]] + 0.075}]
        paint_rect poly $left [expr {$top + 0.11}] $right [expr {$top + 0.26}]
    }

    # gate bars: b joins its heads, a runs above it
    set f1 [finger $cx $nf $p 1]
    set f3 [finger $cx $nf $p 3]
    set f5 [finger $cx $nf $p 5]
    set f7 [finger $cx $nf $p 7]
    paint_rect metal1 [expr {$f3 - 0.145}] [expr {$top + 0.16}] [expr {$f5 + 0.145}] [expr {$top + 0.48}]
    paint_rect metal1 [expr {$f1 - 0.145}] [expr {$top + 0.16}] [expr {$f1 + 0.145}] [expr {$top + 0.96}]
    paint_rect metal1 [expr {$f7 - 0.145}] [expr {$top + 0.16}] [expr {$f7 + 0.145}] [expr {$top + 0.96}]
    paint_rect metal1 [expr {$f1 - 0.145}] [expr {$top + 0.64}] [expr {$f7 + 0.145}] [expr {$top + 0.96}]

    # dummy gates onto their outer strips
    set s0 [strip $cx $nf $p 0]
    set s10 [strip $cx $nf $p 10]
    paint_rect metal1 [expr {$s0 - 0.115}] [expr {$bottom - 0.39}] [expr {$s0 + 0.22}] [expr {$bottom + 0.1}]
    paint_rect metal1 [expr {$s10 - 0.22}] [expr {$top - 0.1}] [expr {$s10 + 0.115}] [expr {$top + 0.39}]

    # The generator leaves the unused bottom heads of fingers 2 to 8 below metal1's minimum area.
    foreach i {2 4 6 8} {
        set x [finger $cx $nf $p $i]
        paint_rect metal1 [expr {$x - 0.145}] [expr {$bottom - 0.48}] [expr {$x + 0.145}] [expr {$bottom - 0.16}]
    }

    # source and drain buses
    set x1 [expr {$s0 - 0.2}]
    set x2 [expr {$s10 + 0.2}]
    paint_rect metal2 $x1 [expr {$source_y - 0.15}] $x2 [expr {$source_y + 0.15}]
    paint_rect metal2 $x1 [expr {$drain_a_y - 0.15}] $x2 [expr {$drain_a_y + 0.15}]
    paint_rect metal2 $x1 [expr {$drain_b_y - 0.15}] $x2 [expr {$drain_b_y + 0.15}]
    foreach j {0 1 3 5 7 9 10} {put_via1 [strip $cx $nf $p $j] $source_y}
    foreach j {2 8} {put_via1 [strip $cx $nf $p $j] $drain_a_y}
    foreach j {4 6} {put_via1 [strip $cx $nf $p $j] $drain_b_y}

    # gate vias up to metal3
    set gate_a [finger $cx $nf $p 6]
    set gate_b [finger $cx $nf $p 4]
    put_via1 $gate_a [expr {$top + 0.80}] flat
    put_via2 $gate_a [expr {$top + 0.80}]
    put_via1 $gate_b [expr {$top + 0.32}] flat
    put_via2 $gate_b [expr {$top + 0.32}]
    return [list $gate_a [expr {$top + 0.80}] $gate_b [expr {$top + 0.32}]]
}

# Latch cell

set latch_width 15.1

proc latch {} {
    global pitch_long latch_width
    cellname create cml_div2_latch
    load cml_div2_latch

    # tail: three rows of 15 fingers, w 4, l 0.5, a dummy at each row end
    set tx 7.55
    set ty 8.14
    set nf 17
    set p $pitch_long
    set row_pitch 5.09
    place_device xtail sky130_fd_pr__nfet_01v8 $tx $ty \
        [list w 4 l 0.5 nf $nf m 3 guard 1 full_metal 1]
    set s0 [strip $tx $nf $p 0]
    set s17 [strip $tx $nf $p 17]
    set f0 [finger $tx $nf $p 0]
    set f1 [finger $tx $nf $p 1]
    set f15 [finger $tx $nf $p 15]
    set f16 [finger $tx $nf $p 16]
    set ring_left [expr {$tx - 7.285}]

    # guard ring to the vss strips
    paint_rect mcon [expr {$ring_left - 0.085}] [expr {$ty - 7.3}] [expr {$ring_left + 0.085}] [expr {$ty + 7.3}]
    paint_rect metal1 [expr {$ring_left - 0.115}] [expr {$ty - 7.4}] [expr {$ring_left + 0.115}] [expr {$ty + 7.4}]
    foreach r {-1 0 1} {
        set y [expr {$ty + $r * $row_pitch}]
        set top [expr {$y + 2.0}]
        paint_rect metal1 $ring_left [expr {$y - 0.2}] $s0 [expr {$y + 0.2}]

        # gate bar over the active fingers, dummies onto their outer strips
        paint_rect metal1 [expr {$f1 - 0.23}] [expr {$top + 0.16}] [expr {$f15 + 0.23}] [expr {$top + 0.48}]
        paint_rect metal1 [expr {$s0 - 0.115}] [expr {$top - 0.3}] $f0 [expr {$top + 0.39}]
        paint_rect metal1 $f16 [expr {$top - 0.3}] [expr {$s17 + 0.115}] [expr {$top + 0.39}]
        put_via1 12.0 [expr {$top + 0.32}] flat
        put_via2 12.0 [expr {$top + 0.32}]

        # vss and tail buses
        set vss_y [expr {$y - 1.0}]
        set tail_y [expr {$y + 1.0}]
        set vss_end [expr {$r == -1 ? $latch_width : $s17 + 0.2}]
        paint_rect metal2 0.1 [expr {$vss_y - 0.15}] $vss_end [expr {$vss_y + 0.15}]
        paint_rect metal2 [expr {$s0 - 0.2}] [expr {$tail_y - 0.15}] [expr {$s17 + 0.2}] [expr {$tail_y + 0.15}]
        put_via1 $s0 $vss_y
        for {set j 1} {$j <= 15} {incr j 2} {put_via1 [strip $tx $nf $p $j] $vss_y}
        for {set j 2} {$j <= 16} {incr j 2} {put_via1 [strip $tx $nf $p $j] $tail_y}
        put_via1 $s17 $tail_y
        put_via2 0.5 $vss_y
        put_via2 $tx $tail_y
    }
    paint_rect metal3 11.8 1.0 12.2 15.75

    # clock pair: a is the track device, b the hold device, on the common tail
    set clock [pair_row xclock 7.55 20.73 6 19.23 20.73 22.23]
    put_via2 7.55 19.23
    paint_rect metal3 7.35 3.75 7.75 19.43

    # data pair on track (left) and cross-coupled pair on hold (right)
    # The data pair takes 4 fingers of w 3 a device, so that it gets the same common-centroid
    # pattern as the other pairs at the schematic's w 12.
    set data [pair_row xdata 4.05 27.73 3 26.83 27.73 28.63]
    set hold [pair_row xhold 11.05 29.23 6 27.73 29.23 30.73]

    # track and hold
    paint_rect metal2 4.95 20.58 6.0 20.88
    put_via2 5.6 20.73
    put_via2 5.6 26.83
    paint_rect metal3 5.4 20.53 5.8 27.03
    put_via2 9.5 22.23
    put_via2 9.5 27.73
    paint_rect metal3 9.3 22.03 9.7 27.93

    # clock gates up to the clock lines of the top cell
    paint_rect metal3 [expr {[lindex $clock 0] - 0.2}] [expr {[lindex $clock 1] - 0.2}] \
        [expr {[lindex $clock 0] + 0.2}] 26.5
    paint_rect metal3 [expr {[lindex $clock 2] - 0.2}] [expr {[lindex $clock 3] - 0.2}] \
        [expr {[lindex $clock 2] + 0.2}] 26.5

    # loads
    place_device xload_n sky130_fd_pr__res_high_po_5p73 6.0 38.11 \
        {w 4 l 4.5 wmin 0.35 wmax 0 guard 0}
    place_device xload_p sky130_fd_pr__res_high_po_5p73 11.3 38.11 \
        {w 4 l 4.5 wmin 0.35 wmax 0 guard 0}
    paint_rect metal1 0 40.4 $latch_width 42.3

    # out_n: data drain a, hold drain a, hold gate b, load
    paint_rect metal2 6.1 29.08 8.45 29.38
    put_via2 6.3 27.73
    put_via2 6.3 29.23
    put_via1 6.3 34.5
    put_via2 6.3 34.5
    paint_rect metal3 6.1 27.53 6.5 35.0
    paint_rect metal3 6.1 32.35 [expr {[lindex $hold 2] + 0.2}] 32.75

    # out_p: data drain b, hold drain b, hold gate a, load
    paint_rect metal2 6.65 28.48 12.7 28.78
    put_via2 12.5 28.63
    put_via2 12.5 30.73
    put_via1 12.5 34.5
    put_via2 12.5 34.5
    paint_rect metal3 12.3 28.43 12.7 35.0
    paint_rect metal3 [expr {[lindex $hold 0] - 0.2}] 32.83 12.7 33.23

    # data gates up through the output lines of the top cell
    paint_rect metal3 [expr {[lindex $data 0] - 0.2}] 29.2 [expr {[lindex $data 0] + 0.2}] 34.4
    paint_rect metal3 [expr {[lindex $data 2] - 0.2}] 29.2 [expr {[lindex $data 2] + 0.2}] 34.4

    # vss trunk along the outer edge
    paint_rect metal3 0.3 1.8 0.7 34.4

}

latch

# Top cell

set gap 3.0
set width [expr {2 * $latch_width + $gap}]
set mirror_x $width

cellname create cml_div2
load cml_div2

box 0 0 0 0
getcell cml_div2_latch
identify xmaster
select clear
box [expr {$latch_width + $gap}]um 0 [expr {$latch_width + $gap}]um 0
getcell cml_div2_latch
identify xslave
sideways
select clear

# bias diode between the latches, its source on the vss bus of the first tail row
set bx [expr {$width / 2.0}]
set by 3.05
place_device xbias sky130_fd_pr__nfet_01v8 $bx $by {w 4 l 0.5 nf 1 guard 1 full_metal 1}
set drain [expr {$bx - 0.395}]
set source [expr {$bx + 0.395}]
paint_rect metal1 [expr {$drain - 0.115}] [expr {$by + 1.7}] $bx [expr {$by + 2.39}]
paint_rect metal2 $latch_width 1.9 [expr {$latch_width + $gap}] 2.2
put_via1 $source 2.05
put_via1 $drain 1.4
put_via2 $drain 1.4
put_via3 $drain 1.4

# ibias to both tails
set nbias_master 12.0
set nbias_slave [expr {$mirror_x - 12.0}]
paint_rect metal4 [expr {$nbias_master - 0.2}] 1.2 [expr {$nbias_slave + 0.2}] 1.6
put_via3 $nbias_master 1.4
put_via3 $nbias_slave 1.4

# load dummies
# The four loads and three dummies of the same size sit at one 5.3 pitch, so every load has a
# resistor on each side. Both heads of a dummy go to the vdd rail, which LVS drops as a shorted device.
set load_y 38.11
set dummy_x [list 0.7 [expr {$width / 2.0}] [expr {$width - 0.7}]]
foreach x $dummy_x {
    place_device xdummy_[lsearch $dummy_x $x] sky130_fd_pr__res_high_po_5p73 $x $load_y \
        {w 4 l 4.5 wmin 0.35 wmax 0 guard 0}
    paint_rect metal1 [expr {$x - 0.5}] 34.0 [expr {$x + 0.5}] 40.5
}

# vdd rail over both latches and the dummies
paint_rect metal1 -1.3 40.4 [expr {$width + 1.3}] 42.3

# clock lines, each the same length and load to both latches
set line_x1 0.1
set line_x2 [expr {$width - 0.1}]
proc draw_line {name y} {
    global line_x1 line_x2
    paint_rect metal4 $line_x1 [expr {$y - 0.2}] $line_x2 [expr {$y + 0.2}]
}
set osc_p_y 25.3
set osc_n_y 26.1
draw_line osc_p $osc_p_y
draw_line osc_n $osc_n_y
set clock_a 8.27
set clock_b 7.31
put_via3 $clock_a $osc_p_y
put_via3 $clock_b $osc_n_y
put_via3 [expr {$mirror_x - $clock_a}] $osc_n_y
put_via3 [expr {$mirror_x - $clock_b}] $osc_p_y

# output lines between vss shields, so I and Q see the same length and neighbours
set lines {vss 29.4 i_p 30.2 i_n 31.0 vss 31.8 q_n 32.6 q_p 33.4 vss 34.2}
foreach {name y} $lines {
    draw_line $name $y
    set at($name) $y
}
foreach y {29.4 31.8 34.2} {
    put_via3 0.5 $y
    put_via3 [expr {$mirror_x - 0.5}] $y
}
set out_p 12.5
set out_n 6.3
set gate_a 4.77
set gate_b 3.81
put_via3 $out_p $at(i_p)
put_via3 $out_n $at(i_n)
put_via3 $gate_a $at(q_n)
put_via3 $gate_b $at(q_p)
put_via3 [expr {$mirror_x - $out_p}] $at(q_p)
put_via3 [expr {$mirror_x - $out_n}] $at(q_n)
put_via3 [expr {$mirror_x - $gate_a}] $at(i_p)
put_via3 [expr {$mirror_x - $gate_b}] $at(i_n)

# ports in the schematic's order
proc put_port {name layer x y index} {
    box ${x}um ${y}um ${x}um ${y}um
    label $name FreeSans 0.3um 0 0 0 c $layer
    port $name make $index
}
put_port vdd metal1 $bx 41.35 1
put_port vss metal4 $bx $at(vss) 2
put_port osc_p metal4 $bx $osc_p_y 3
put_port osc_n metal4 $bx $osc_n_y 4
put_port i_p metal4 $bx $at(i_p) 5
put_port i_n metal4 $bx $at(i_n) 6
put_port q_p metal4 $bx $at(q_p) 7
put_port q_n metal4 $bx $at(q_n) 8
put_port ibias metal4 $bx 1.4 9

writeall force
gds write cml_div2.gds
quit -noprompt
