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
    set element [magic::gencell_makecell $nmos w 0.15 l 20 botc 0 viagate 0 polycov 90]
    set source [magic::gencell_makecell $pmos w 0.15 l 5 botc 0 viagate 0 polycov 90]
    set follower [magic::gencell_makecell $pmos w 2 l 0.3 nf 6 botc 0 viagate 0]
    set decap_n [magic::gencell_makecell $nmos w 2 l 2 botc 0 viasrc 0 viadrn 0 viagate 0]

    # Magic writes this rppd without EXTBlock (111/0). Whoever writes the GDS
    # must add it over the resistor poly, 0.18 um all round, or LVS loses it.
    set resistor [magic::gencell_makecell sg13g2::rppd w 0.5 l 0.5 bar 0 guard 0]

    # The generator's 2 um minimum is its own, the kit allows 1.14 um (MIM.a).
    set feedback [magic::gencell_makecell sg13g2::cap_cmim w 1.6 l 1.6 wmin 1.14 lmin 1.14]
    set bypass [magic::gencell_makecell sg13g2::cap_cmim w 8.2 l 12.4]

    cellname create csa
    load csa

    # place devices
    foreach {cell name x y orient} [list \
        $input    XM1 2.65 2.50 270 \
        $cascode  XM2 6.40 2.50 90 \
        $resistor XRO 4.95 4.80 270 \
        $feedback XCF 2.90 4.80 0 \
        $load     XM3 6.70 8.25 270 \
        $element  XRL 8.90 11.42 90 \
        $source   XSL1 3.30 20.40 0 \
        $source   XSL2 3.30 19.40 0 \
        $source   XSL3 3.30 18.40 0 \
        $source   XSL4 3.30 17.40 0 \
        $follower XFL 2.00 12.40 90 \
        $bypass   XDP 4.90 14.10 0 \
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
    layout_paint nwell 0.12 16.84 6.48 $height
    layout_paint nwell 0.12 21.7 8.33 $height
    layout_paint nwell 6.9 10.9 8.105 16.1
    layout_paint nsd 7.25 11.5 7.61 13.0
    layout_paint nsc 7.32 11.57 7.54 12.93
    layout_paint m1 7.25 11.5 7.61 13.0
    layout_paint m1 6.46 12.0 7.61 12.3
    layout_paint nsd 0.4 21.95 8.05 22.31
    layout_paint nsc 0.5 22.02 7.95 22.24
    layout_paint m1 0.4 21.95 8.05 22.31
    layout_paint via1 0.5 22.05 7.95 22.25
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

    # wire VBP_CSA to the filter element
    layout_paint m2 8.655 1.1 $width 1.3
    layout_pin VBP_CSA [expr {$width - 0.6}] 0.85 $width 1.45

    # widen the element pads to the minimum metal area
    layout_paint m1 8.695 0.85 8.905 1.35
    layout_paint m1 8.695 21.49 8.905 21.95

    # wire VBL to element, load gate, follower gate and bypass
    layout_via1 5.575 9.7
    layout_paint m2 5.475 9.7 5.675 21.74
    layout_paint m2 5.475 21.5 8.945 21.74
    layout_paint m1 3.045 10.57 3.205 15.1
    layout_paint m1 3.045 14.9 5.675 15.1
    layout_via1 5.575 15.0
    layout_stack 5.575 21.5
    layout_paint m2 5.375 20.8 5.775 21.7
    layout_island 5.575 21.5
    layout_paint m6 4.75 19.9 6.4 22.3

    # wire the source gates to VCAS
    layout_paint m1 3.2 17.45 3.4 20.7
    layout_via1 3.3 17.6
    layout_paint m2 3.1 17.5 4.4 17.7
    layout_paint m2 4.2 8.2 4.4 17.7

    # chain the current source from VDD down to VGL
    layout_paint m1 6.1 20.195 6.72 20.78
    layout_paint m2 0.48 19.155 0.68 20.445
    layout_paint m2 5.92 18.155 6.12 19.445
    layout_paint m2 0.48 17.155 0.68 18.445
    layout_paint m2 5.92 20.155 6.79 20.445
    foreach y {20.4 19.4 18.4 17.4} {
        foreach x {0.43 5.87} {
            layout_paint m1 $x [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.05}]
        }
    }

    # wire VGL to the last source, follower, its well and the element gate
    layout_paint nwell 3.2 10.9 4.1 14.9
    layout_paint nsd 3.55 11.2 3.85 14.2
    layout_paint nsc 3.62 11.27 3.78 14.13
    layout_paint m1 3.55 11.2 3.85 14.2
    foreach y {13.76 12.4 11.04} {
        layout_paint m2 2.8 [expr {$y - 0.1}] 3.85 [expr {$y + 0.1}]
    }
    layout_paint m2 3.45 10.84 3.85 13.96
    layout_via1 3.65 12.4
    layout_paint via2 3.55 12.3 3.75 12.5
    layout_paint m3 3.45 12.25 9.305 12.55
    layout_paint m3 5.87 12.25 6.17 17.5
    layout_paint via2 5.92 17.2 6.12 17.4
    layout_paint m2 5.915 16.95 6.125 17.65
    layout_via1 9.105 12.4
    layout_paint via2 9.005 12.3 9.205 12.5

    # tie follower drain to VSS
    foreach y {14.44 13.08 11.72 10.36} {
        layout_paint m2 0.2 [expr {$y - 0.1}] 1.0 [expr {$y + 0.1}]
    }
    layout_paint m2 0.2 10.16 0.6 14.64
    layout_paint m1 0.08 9.0 0.45 10.5
    layout_via1 0.3 10.3

    # tie load source, sources and bypass bottom plate to VDD
    layout_paint m1 6.46 10.31 6.72 22.31
    layout_stack 6.59 20.6
    layout_via1 6.59 20.6
}
