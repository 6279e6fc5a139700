# Pixel layout

set here [file dirname [info script]]
foreach block {csa feedback precomp trim_dac comparator} {
    source [file join $here $block.tcl]
}

proc pixel_box {layer x1 y1 x2 y2} {
    box values [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $layer
}

proc pixel_square {layer x y side} {
    set half [expr {$side / 2.0}]
    pixel_box $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Return the pixel position of a point given in an instance's own um
proc pixel_at {instance x y} {
    global origin
    lassign $origin($instance) x0 y0
    return [list [expr {$x0 + $x}] [expr {$y0 + $y}]]
}

# Stack via2, via3 or both at x y. The Metal4 pad is as wide as a column
# line and long enough for the endcap at the end of a line.
proc pixel_via {x y vias} {
    global line
    pixel_square m3 $x $y 0.4
    if {"via3" in $vias} {
        set half [expr {$line / 2.0}]
        pixel_box m4 [expr {$x - $half}] [expr {$y - 0.2}] [expr {$x + $half}] [expr {$y + 0.2}]
    }
    foreach via $vias {
        pixel_square $via $x $y 0.2
    }
}

# Draw Metal3 runs along x and Metal4 runs along y
proc pixel_hline {x1 x2 y {width 0.3}} {
    set half [expr {$width / 2.0}]
    pixel_box m3 [expr {min($x1, $x2)}] [expr {$y - $half}] [expr {max($x1, $x2)}] [expr {$y + $half}]
}

proc pixel_vline {x y1 y2} {
    global line
    set half [expr {$line / 2.0}]
    pixel_box m4 [expr {$x - $half}] [expr {min($y1, $y2)}] [expr {$x + $half}] [expr {max($y1, $y2)}]
}

proc pixel_label {name layer x1 y1 x2 y2} {
    box values [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    label $name c $layer
}

set line 0.26
set width 53.9
set height 30.25

# draw the blocks and Cinj before the pixel cell is opened
puts "pixel: drawing the blocks"
foreach block {csa feedback precomp trim_dac comparator} {
    draw_$block
}
set cinj [magic::gencell_makecell sg13g2::cap_cmim w 1.8 l 1.8 wmin 1.14 lmin 1.14]
set cascode_cap [magic::gencell_makecell sg13g2::cap_cmim w 18.6 l 4.8]
set baseline_cap [magic::gencell_makecell sg13g2::cap_cmim w 31.6 l 4.8]

cellname create pixel
load pixel
puts "pixel: placing and wiring"

# Place the blocks. The gaps are 0.3 um, except 1.2 um between precomp
# and comparator, where OUTP and OUTN meet both blocks in Metal2.
foreach {instance cell x y} {
    XCSA csa 0 0
    XFB feedback 10.2 0
    XPC precomp 27.1 0
    XCMP comparator 43.4 0
    XDAC trim_dac 20.08 23.9
} {
    set origin($instance) [list $x $y]
    box values 0 0 0 0
    getcell $cell child 0 0 parent ${x}um ${y}um
    identify $instance
}

# Place Cinj on the IN line, 0.9 um clear of the csa's OUT plate, which
# would otherwise add to Cf
box values 0 0 0 0
getcell $cinj child 0 0 parent 6.9um 1.5um
identify XCINJ

# Bring INJ to the top plate from below the IN line. The TopVia1 island
# sits at the TopMetal1 enclosure from the strap's corner, and INJ runs to
# the left edge on Metal5 over the VSS rail. The strap spans the whole top
# plate, because a step at the plate would leave a neck under TM1.a.
pixel_box m6 3.67 0.1 7.72 1.74
pixel_square via5 4.3 0.73 0.62
pixel_box m5 0.15 0.4 4.3 0.6
pixel_hline 0 0.6 0.5
pixel_square m4 0.3 0.5 0.4
pixel_square via3 0.3 0.5 0.2
pixel_square via4 0.3 0.5 0.2
set port(INJ) {m3 0 0.35 0.6 0.65}

# Guard INJ from IN with VSS on Metal5, along the IN line and between the
# island and the bottom plate. Magic's fringe reaches 8 um, and the guard
# takes 0.1 fF off INJ to IN for 0.14 fF more on IN.
pixel_box m5 0.15 1.25 5.02 1.45
pixel_box m5 4.82 0.1 5.02 1.45
pixel_square m4 4.92 0.3 0.4
pixel_square via4 4.92 0.3 0.2
pixel_via 4.92 0.3 {via2 via3}

# wire IN from the csa to the feedback and the Cinj bottom plate
pixel_via 0.45 1.6 via2
pixel_via 10.5 1.6 via2
pixel_hline 0 10.5 1.6
pixel_square m4 5.7 1.6 0.4
pixel_square via3 5.7 1.6 0.2
pixel_square via4 5.7 1.6 0.2
set port(IN) {m3 0 1.45 0.65 1.75}

# wire OUT from the csa and feedback to the precomp
pixel_box m2 9.3 6.25 10.8 6.8
pixel_via 10.05 6.6 via2
pixel_via 28.35 6.7 via2
pixel_hline 10.05 28.35 6.65
pixel_label OUT m3 15.0 6.5 16.0 6.8

# Run every column line the full height on Metal4 and join it to its pin
# through Metal3: name, x, pin instance, pin x and y in its own um
foreach {name x instance pin_x pin_y} {
    VCAS 8.9 XPC 0.3 9.2
    VBP_CSA 9.6 XCSA 9.6 1.0
    VBP_DAC 23.47 XDAC 3.39 0.3
    VREF 24.1 XPC 0.3 12.9
    VBR 24.7 XPC 0.3 13.9
    VBP_PC 25.3 XPC 0.3 14.8
    VBP_FB 26.68 XFB 16.48 1.3
    VBN_LP 27.2 XFB 16.3 11.0
    VFBK 40.75 XPC 13.65 20.75
    VBP_CMP 47.3 XCMP 0.3 5.8
    VTH 47.9 XPC 14.8 12.9
} {
    lassign [pixel_at $instance $pin_x $pin_y] px py
    pixel_vline $x 0 $height
    if {abs($px - $x) < 0.01} {
        pixel_via $x $py {via2 via3}
    } else {
        pixel_via $px $py via2
        pixel_hline $px $x $py
        pixel_via $x $py via3
    }
    set half [expr {$line / 2.0}]
    set port($name) [list m4 [expr {$x - $half}] 0 [expr {$x + $half}] 0.5]
}

# Join the feedback's VFBK to the precomp's filtered baseline, away from OUT
pixel_via 10.5 4.3 {via2 via3}
pixel_vline 10.5 4.3 20.75
pixel_via 10.5 20.75 via3
lassign [pixel_at XPC 0.3 20.75] x y
pixel_hline 10.5 $x $y
pixel_via $x $y via2

# Bring the filtered cascode gate from the precomp to the csa, and the DAC
# line to the precomp's baseline bias
lassign [pixel_at XPC 0.3 8.3] x y
lassign [pixel_at XCSA 9.6 8.3] px py
pixel_via $x $y via2
pixel_hline 8.3 $x $y
pixel_via $px $py via2
lassign [pixel_at XPC 0.3 18.555] x y
pixel_via $x $y via2
pixel_hline 23.47 $x $y
pixel_via 23.47 $y via3

# Hold CAS and BASE to VSS with the capacitors above the csa, the
# feedback and the DAC. The cascode gate follows the drain through the
# cascode's overlap unless its node is this stiff, and the baseline takes
# a kick from the feedback pair's tail in every hit.
foreach {instance cell x} [list XCCT $cascode_cap 10.1 XCBT $baseline_cap 36.8] {
    box values 0 0 0 0
    getcell $cell child 0 0 parent ${x}um 27.0um
    identify $instance
}
pixel_via 8.3 8.3 via3
pixel_vline 8.3 8.3 24.6
pixel_square m4 8.3 24.6 0.4
pixel_square via4 8.3 24.6 0.2
pixel_box m5 34.8 23.4 35.2 24.3
pixel_box m6 1.0 24.2 52.6 29.8
pixel_box m6 28.4 23.4 42.1 24.2

# Bring OUTN down from the DAC on Metal4 over the gap, then to the
# precomp and the comparator in Metal2
pixel_via 42.78 24.3 {via2 via3}
pixel_vline 42.78 4.68 24.3
pixel_via 42.78 4.68 {via2 via3}
pixel_box m2 41.9 2.53 42.68 2.77
pixel_box m2 42.44 2.53 42.68 4.8
pixel_box m2 42.44 4.56 43.7 4.8
pixel_label OUTN m4 42.65 12.0 42.91 13.0

# Bring OUTP from the DAC over the comparator, then down the gap to the
# precomp. It leaves the DAC along its own bus, away from the VSS strap.
pixel_via 52.7 24.2 via2
pixel_hline 50.5 52.7 24.2
pixel_via 50.5 24.2 via3
pixel_vline 50.5 9.9 24.2
pixel_via 50.5 9.9 via3
pixel_hline 43.75 50.5 9.9
pixel_via 43.75 9.9 via3
pixel_vline 43.75 3.85 9.9
pixel_via 43.75 3.85 {via2 via3}
pixel_box m2 42.92 3.64 43.7 3.88
pixel_box m2 42.92 1.2 43.16 3.88
pixel_box m2 41.9 1.2 43.16 1.44
pixel_label OUTP m3 48.0 9.75 49.0 10.05

# Join VSS rails across the gaps and the DAC's rail down over the comparator
foreach {x1 x2} {9.5 10.6 26.5 27.4 41.9 43.7} {
    pixel_box m2 $x1 0.05 $x2 0.45
}
pixel_vline 53.65 0.3 24.4
pixel_via 53.65 0.3 {via2 via3}
pixel_via 53.65 24.4 {via2 via3}
set port(VSS) {m2 9.5 0.05 10.6 0.45}

# Join VDD rails: csa to feedback in Metal2, feedback and precomp up to
# the DAC's rail, comparator over to the precomp
pixel_box m2 9.5 22.4 9.9 23.6
pixel_box m2 9.5 22.95 10.6 23.6
foreach {x y1 y2} {21.5 23.27 29.85 35.5 17.22 29.85} {
    pixel_box m4 [expr {$x - 0.3}] [expr {$y1 - 0.2}] [expr {$x + 0.3}] [expr {$y2 + 0.2}]
    foreach y [list $y1 $y2] {
        pixel_box m3 [expr {$x - 0.3}] [expr {$y - 0.2}] [expr {$x + 0.3}] [expr {$y + 0.2}]
        pixel_via $x $y {via2 via3}
    }
}
pixel_box m4 45.6 8.6 46.2 17.4
pixel_via 45.9 8.8 {via2 via3}
pixel_via 45.9 17.2 via3
pixel_hline 41.5 45.9 17.2
pixel_via 41.5 17.2 via2
set port(VDD) {m3 21.2 29.65 21.8 30.05}

# label HIT and the trim bits on Metal3 over the block pins
lassign [pixel_at XCMP 10.25 2.7] x y
pixel_via $x $y via2
pixel_box m3 $x 2.5 $width 2.9
set port(HIT) [list m3 $x 2.5 $width 2.9]
foreach {name pin_x} {TRIM4 23.715 TRIM3 26.915 TRIM2 28.405 TRIM1 30.115 TRIM0 31.605} {
    lassign [pixel_at XDAC $pin_x 6.05] x y
    pixel_via $x $y via2
    pixel_box m3 [expr {$x - 0.2}] $y [expr {$x + 0.2}] $height
    set port($name) [list m3 [expr {$x - 0.2}] $y [expr {$x + 0.2}] $height]
}

# label the probe pads by their flat names
foreach {name instance x y} {
    xcsa_drain XCSA 5.75 4.45
    xfb_na XFB 3.155 1.7
    xfb_nlp XFB 11.555 1.2
    xpc_inp XPC 3.95 5.3
    xpc_inn XPC 10.95 5.3
    xcmp_tail XCMP 2.0 3.1
    xcmp_x XCMP 5.4 2.04
} {
    lassign [pixel_at $instance $x $y] x y
    pixel_via $x $y via2
    pixel_label $name m3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}

# make the ports in the order of the schematic
foreach name {IN INJ HIT TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VTH VBP_CSA VCAS
        VBP_FB VBN_LP VFBK VBP_PC VBP_CMP VBP_DAC VREF VBR VDD VSS} {
    pixel_label $name {*}$port($name)
    port make
}

select top cell
puts "pixel: [box values] um"
gds write pixel.gds
puts "pixel: wrote pixel.gds"
quit -noprompt
