# Krummenacher feedback layout

source [file join [file dirname [info script]] common.tcl]

proc draw_feedback {} {
    set width 16.6
    set height 23.6

    # generate devices
    set nmos sg13g2::sg13_lv_nmos
    set pmos sg13g2::sg13_lv_pmos
    set lowpass [magic::gencell_makecell $nmos w 0.15 l 20 botc 0 viagate 0 polycov 90]
    set pair [magic::gencell_makecell $pmos w 0.15 l 8 botc 0 viagate 0 polycov 90]
    set tail [magic::gencell_makecell $pmos w 0.15 l 6 botc 0 viagate 0 polycov 90]
    set mirror [magic::gencell_makecell $nmos w 0.15 l 10 botc 0 viagate 0 polycov 90]
    set series [magic::gencell_makecell $pmos w 0.15 l 20 botc 0 viagate 0 polycov 90]
    set decap [magic::gencell_makecell $nmos w 2 l 2 botc 0 viasrc 0 viadrn 0 viagate 0 polycov 70]
    set filter [magic::gencell_makecell sg13g2::cap_cmim w 6 l 6]
    set bypass [magic::gencell_makecell sg13g2::cap_cmim w 14 l 14]

    cellname create feedback
    load feedback

    # place devices
    set devices [list \
        $mirror XMS 1.2 6.72 270 \
        $pair   XMB 2.2 5.72 270 \
        $pair   XMA 3.1 5.72 90 \
        $mirror XMD 4.1 6.72 270 \
        $tail   XMT 2.2 15.87 270 \
        $series XRF 12.3 11.72 270 \
        $filter XCLP 3.6 3.6 0 \
        $bypass XDF 7.6 15.3 0]
    for {set index 1} {$index <= 8} {incr index} {
        lappend devices $lowpass XMR$index [expr {5.0 + 0.9 * ($index - 1)}] 11.72 270
    }
    foreach {cell name x y orient} $devices {
        layout_place $cell $name $x $y $orient
    }

    # tie substrate to VSS rail
    layout_paint psd 0.08 0.08 [expr {$width - 0.08}] 0.42
    layout_paint psd 0.08 0.08 0.38 12.09
    layout_paint psc 0.15 0.15 [expr {$width - 0.15}] 0.35
    layout_paint psc 0.15 0.15 0.31 11.95
    layout_paint m1 0.08 0.1 [expr {$width - 0.08}] 0.4
    layout_paint m1 0.08 0.1 0.38 12.09
    layout_paint via1 0.3 0.15 [expr {$width - 0.3}] 0.35
    layout_paint m2 0 0 $width 0.5
    layout_pin VSS 0 0 7.3 0.6

    # join mirror sources to VSS
    layout_paint m1 0.08 11.86 4.305 12.09

    # tie well to VDD rail
    layout_paint nwell 1.84 0.99 3.66 20.15
    layout_paint nsd 2.1 19.55 3.4 19.91
    layout_paint nsc 2.17 19.62 3.33 19.84
    layout_paint m1 2.1 19.55 3.4 19.91
    layout_paint m1 2.195 18.9 2.405 19.6
    layout_via1 2.75 19.73
    layout_paint m2 2.155 18.99 2.95 19.93
    layout_paint m2 2.65 19.73 2.85 23.0
    layout_paint m2 0 22.95 $width $height
    layout_pin VDD 0 22.95 9.0 $height

    # widen short pads to the minimum metal areas
    foreach x {1.195 2.195 2.895} {
        layout_paint m1 $x 1.15 [expr {$x + 0.21}] 1.65
    }
    foreach x {2.195 2.895} {
        layout_paint m1 $x 9.79 [expr {$x + 0.21}] 10.3
    }
    layout_paint m1 2.195 12.3 2.405 12.8
    for {set index 1} {$index <= 8} {incr index} {
        set x [expr {5.0 + 0.9 * ($index - 1)}]
        layout_paint m1 [expr {$x - 0.005}] 21.79 [expr {$x + 0.205}] 22.3
        layout_paint m1 [expr {$x - 0.005}] 1.15 [expr {$x + 0.205}] 1.65
    }
    foreach x {1.2 4.1} {
        layout_paint m2 [expr {$x - 0.045}] 11.84 [expr {$x + 0.245}] 12.36
    }
    layout_paint m2 4.955 1.08 5.245 1.6

    # wire IN to both drains
    layout_pin IN 0 1.3 0.6 1.9
    layout_paint m2 0.5 1.4 2.445 1.6

    # wire NA to mirror and low pass
    layout_paint m2 2.855 1.4 4.345 1.6
    layout_paint m1 3.79 1.35 4.305 1.8
    layout_paint m1 3.79 1.35 4.0 2.6
    layout_paint m1 4.095 1.35 5.205 1.56
    layout_pin NA 2.855 1.4 3.455 2.0 0

    # wire TAIL to pair and tail device
    layout_paint m2 2.155 9.84 3.145 10.04
    layout_paint m2 2.155 9.84 2.445 12.75

    # chain low pass elements
    for {set index 1} {$index < 8} {incr index} {
        set x [expr {5.0 + 0.9 * ($index - 1)}]
        if {$index % 2} {
            layout_paint m2 [expr {$x - 0.045}] 21.84 [expr {$x + 1.145}] 22.04
        } else {
            layout_paint m2 [expr {$x - 0.045}] 1.4 [expr {$x + 1.145}] 1.6
        }
    }

    # wire NLP along the bottom to the compensation gate and CLP
    layout_paint m1 0.7 0.62 11.505 0.95
    layout_paint m1 0.7 0.62 0.92 2.6
    layout_paint m1 0.7 2.3 1.1 2.6
    layout_paint m1 11.295 0.62 11.505 1.4
    layout_pin NLP 11.255 0.8 11.855 1.6 0
    layout_stack 7.9 0.91
    layout_paint via1 7.8 0.73 8.0 0.93
    layout_island 7.9 1.1
    layout_paint m6 6.0 0.28 8.53 2.5

    # tie CLP bottom plate to VSS
    layout_stack 7.7 0.25
    layout_paint m5 7.1 0.05 7.9 0.45

    # wire OUT to its pair gate
    layout_pin OUT 0 6.2 0.6 6.8
    layout_paint m2 0 6.4 3.305 6.6
    layout_via1 3.305 6.5

    # wire VFBK to its pair gate and decap
    layout_pin VFBK 0 4.0 0.6 4.6
    layout_via1 1.995 4.3
    layout_via1 14.6 5.125
    layout_paint m2 0 4.2 14.7 4.4
    layout_paint m2 14.5 4.2 14.7 5.125

    # wire VBF to tail gate, series device and bypass top plate
    layout_via1 1.995 17.0
    layout_paint m2 1.995 16.9 15.9 17.1
    layout_paint m2 12.255 16.9 12.545 22.04
    layout_stack 15.9 17.0
    layout_island 15.9 17.0
    layout_paint m6 14.2 16.18 16.53 17.82

    # wire VBP_FB from the series device to its port
    layout_paint m2 12.255 1.08 $width 1.6
    layout_pin VBP_FB [expr {$width - 0.6}] 1.0 $width 1.6

    # tie series device gate to VSS and its well to VDD
    layout_paint m1 11.99 3.2 12.2 5.8
    layout_paint m1 11.99 5.55 15.92 5.8
    layout_paint m1 12.295 21.79 12.505 22.3
    layout_paint m1 12.295 1.15 12.505 1.65
    layout_paint nwell 11.94 0.78 12.86 22.9
    layout_paint nwell 11.94 20.7 13.7 22.9
    layout_paint nsd 13.0 21.0 13.4 22.4
    layout_paint nsc 13.07 21.07 13.33 22.33
    layout_paint m1 13.0 21.0 13.4 22.4
    layout_via1 13.2 22.4
    layout_paint m2 13.0 22.4 13.4 23.0

    # tie bypass bottom plate to VDD
    layout_stack 10.0 23.25
    layout_paint m5 9.8 22.8 10.2 23.45

    # wire VBN_LP to low pass gates and port
    layout_paint m1 4.69 10.9 11.7 11.1
    layout_via1 11.55 11.0
    layout_paint m2 11.55 10.9 $width 11.1
    layout_pin VBN_LP [expr {$width - 0.6}] 10.7 $width 11.3

    # tie decap terminals to VSS
    layout_paint m1 15.66 0.3 15.92 5.8
    layout_paint m1 13.28 2.7 15.92 2.98
}
