# Charge preamplifier layout

source [file join [file dirname [info script]] common.tcl]

proc draw_csa {} {
    set width 9.9
    set height 22.8

    # generate devices
    set nmos sg13g2::sg13_lv_nmos
    set pmos sg13g2::sg13_lv_pmos
    set input [magic::gencell_makecell $nmos w 3 l 0.3 nf 4 botc 0 viadrn 0]
    set cascode [magic::gencell_makecell $nmos w 3 l 0.2 nf 2 botc 0 viagate 0]
    set load [magic::gencell_makecell $pmos w 2 l 4 botc 0 viagate 0 viasrc 0]
    set filter [magic::gencell_makecell $pmos w 0.15 l 20 botc 0 viagate 0 polycov 90]
    set decap_p [magic::gencell_makecell $pmos w 5 l 5 botc 0 viasrc 0 viadrn 0 viagate 0 polycov 80]
    set decap_n [magic::gencell_makecell $nmos w 2 l 2 botc 0 viasrc 0 viadrn 0 viagate 0]

    # Magic writes this rppd without EXTBlock (111/0). Whoever writes the GDS
    # must add it over the resistor poly, 0.18 um all round, or LVS loses it.
    set resistor [magic::gencell_makecell sg13g2::rppd w 0.5 l 0.5 bar 0 guard 0]

    # The generator's 2 um minimum is its own, the kit allows 1.14 um (MIM.a).
    set feedback [magic::gencell_makecell sg13g2::cap_cmim w 1.6 l 1.6 wmin 1.14 lmin 1.14]

    cellname create csa
    load csa

    # place devices
    foreach {cell name x y orient} [list \
        $input    XM1 2.65 2.50 270 \
        $cascode  XM2 6.40 2.50 90 \
        $resistor XRO 4.95 4.80 270 \
        $feedback XCF 2.90 4.80 0 \
        $load     XM3 6.70 8.25 270 \
        $filter   XRL 8.90 11.42 90 \
        $decap_p  XDP 3.90 13.50 0 \
        $decap_n  XDC 2.00 8.00 0] {
        layout_place $cell $name $x $y $orient
    }

    # tie substrate to VSS rail
    layout_paint psd 0.08 0.12 [expr {$width - 0.08}] 0.48
    layout_paint psd 0.08 0.12 0.45 9.205
    layout_paint psc 0.15 0.2 [expr {$width - 0.15}] 0.4
    layout_paint psc 0.15 0.2 0.38 9.0
    layout_paint m1 0.08 0.12 [expr {$width - 0.08}] 0.48
    layout_paint m1 0.08 0.12 0.45 9.205
    layout_paint via1 0.3 0.2 [expr {$width - 0.3}] 0.4
    layout_pin VSS 0 0 $width 0.6

    # tie wells to VDD rail
    layout_paint nwell 8.0 5.45 8.4 16.1
    layout_paint nwell 8.34 0.78 9.26 $height
    layout_paint nwell 0.16 21.7 9.26 $height
    layout_paint nwell 6.9 10.9 8.4 16.1
    layout_paint nsd 7.25 11.5 7.61 13.0
    layout_paint nsc 7.32 11.57 7.54 12.93
    layout_paint m1 7.25 11.5 7.61 13.0
    layout_paint m1 6.46 12.0 7.61 12.3
    layout_paint nsd 0.4 21.95 8.3 22.31
    layout_paint nsc 0.5 22.02 8.2 22.24
    layout_paint m1 0.4 21.95 8.3 22.31
    layout_paint via1 0.5 22.05 8.2 22.25
    layout_pin VDD 0 22.0 $width $height

    # join input sources to VSS
    foreach y {1.01 2.37 3.73} {
        layout_paint m1 4.15 $y 4.615 [expr {$y + 0.26}]
    }
    layout_paint m1 4.355 0.3 4.615 3.99

    # join N1 to cascode
    layout_paint m2 4.0 1.72 4.9 2.02
    layout_paint m2 4.0 2.98 4.9 3.28
    layout_paint m2 4.0 1.72 4.2 3.28

    # wire IN to gates and Cf
    layout_pin IN 0 1.3 0.9 1.9
    layout_paint m2 0.88 1.38 1.17 5.0
    layout_stack 0.69 4.8
    layout_paint m2 0.69 4.6 1.17 5.0
    layout_paint via5 0.38 4.49 1.0 5.11
    layout_paint m6 0.06 3.98 3.72 5.62

    # wire OUT to resistor and Cf
    layout_stack 4.62 4.8
    layout_paint m5 4.2 4.6 4.82 5.0
    layout_paint m2 4.42 4.6 4.82 5.0
    layout_paint m2 4.52 4.8 4.72 6.6
    layout_paint m2 4.52 6.4 $width 6.6
    layout_pin OUT [expr {$width - 0.6}] 6.2 $width 6.8

    # wire DRAIN to resistor and load
    layout_paint m2 7.7 2.4 8.185 2.6
    layout_paint m2 7.985 2.4 8.185 4.38
    layout_paint m2 5.275 4.15 8.185 4.38
    layout_paint m2 5.275 4.15 5.645 4.8
    layout_paint m2 6.5 4.15 7.0 6.05
    layout_pin DRAIN 5.45 4.15 6.05 4.75 0

    # wire VCAS to cascode and decap
    layout_paint m1 7.945 2.08 8.105 8.48
    layout_via1 8.0 8.3
    layout_via1 2.0 9.125
    layout_paint m2 1.9 8.2 2.1 9.125
    layout_paint m2 1.9 8.2 $width 8.4
    layout_pin VCAS [expr {$width - 0.6}] 8.0 $width 8.6

    # tie decap terminals to VSS
    layout_paint m1 0.08 6.975 0.94 7.2
    layout_paint m1 0.68 6.7 3.32 6.98

    # wire VBP_CSA to the filter device
    layout_paint m2 8.655 1.1 $width 1.3
    layout_pin VBP_CSA [expr {$width - 0.6}] 0.85 $width 1.45

    # widen the filter pads to the minimum metal area
    layout_paint m1 8.695 0.85 8.905 1.35
    layout_paint m1 8.695 21.49 8.905 21.95

    # tie filter gate to VSS
    layout_paint m1 9.025 2.435 9.6 2.7
    layout_paint m1 9.4 0.3 9.6 2.7

    # wire VBL to filter, load gate and decap
    layout_via1 5.575 9.7
    layout_via1 5.575 16.125
    layout_paint m2 5.475 9.7 5.675 21.74
    layout_paint m2 5.475 21.5 8.945 21.74

    # tie load source and decap to VDD
    layout_paint m1 6.46 10.31 6.72 11.0
    layout_paint m1 6.46 15.6 6.72 22.31
    layout_paint m1 1.08 15.6 1.34 22.31
}
