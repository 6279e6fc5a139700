# Precomparator layout

source [file join [file dirname [info script]] common.tcl]

# Metal4 riser along y at x
proc precomp_riser {x y1 y2} {
    layout_paint m4 [expr {$x - 0.15}] [expr {min($y1, $y2)}] [expr {$x + 0.15}] [expr {max($y1, $y2)}]
}

# Stack the given vias at x y, each with its pads
proc precomp_via {x y vias} {
    set below {via1 m1 via2 m2 via3 m3 via4 m4}
    set above {via1 m2 via2 m3 via3 m4 via4 m5}
    foreach via $vias {
        set lower [dict get $below $via]
        set upper [dict get $above $via]
        set half [expr {$lower eq "m1" ? 0.18 : 0.2}]
        layout_paint $lower [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
        layout_paint $upper [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
        layout_paint $via [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    }
}

proc draw_precomp {} {
    set width 15.1
    set height 23.6

    # generate devices
    set nmos sg13g2::sg13_lv_nmos
    set pmos sg13g2::sg13_lv_pmos
    # One array holds both pair devices, fingers XMP XMN XMN XMP. The outer
    # contacts are drains (OUTN), so the dummies need diffusion of their own
    # to sit wholly on VDD, where LVS drops them.
    set pair [magic::gencell_makecell $pmos w 1 l 1 nf 4 viasrc 0 viadrn 0 viagate 0 polycov 50]
    set dummy [magic::gencell_makecell $pmos w 1 l 1 botc 0 viasrc 0 viadrn 0 viagate 0]
    set tail [magic::gencell_makecell $pmos w 3.5 l 2 nf 2 botc 0 viagate 0 polycov 80]
    set decap [magic::gencell_makecell $pmos w 2 l 2 botc 0 viasrc 0 viadrn 0 viagate 0 polycov 70]
    set load [magic::gencell_makecell $nmos w 0.15 l 4.7 botc 0 viagate 0 polycov 90]
    set element [magic::gencell_makecell $nmos w 0.15 l 5 botc 0 viagate 0 polycov 90]
    set coupling [magic::gencell_makecell sg13g2::cap_cmim w 4.4 l 4.4]
    set source [magic::gencell_makecell $pmos w 0.15 l 12 botc 0 viasrc 0 viadrn 0 viagate 0 polycov 90]
    set cascode [magic::gencell_makecell $pmos w 0.3 l 2 botc 0 viagate 0 polycov 90]
    set filter [magic::gencell_makecell $nmos w 0.15 l 5 botc 0 viasrc 0 viadrn 0 viagate 0 polycov 90]
    set baseline [magic::gencell_makecell sg13g2::cap_cmim w 6.3 l 8.8]
    set hold [magic::gencell_makecell sg13g2::cap_cmim w 4.4 l 9.2]

    cellname create precomp
    load precomp

    # place devices
    foreach {cell name x y orient} [list \
        $load     XLP 9.0 1.35 0 \
        $load     XLN 9.0 2.85 0 \
        $coupling XCCP 4.15 3.5 0 \
        $coupling XCCN 10.75 3.5 0 \
        $element  XRP 1.74 10.17 270 \
        $element  XRN1 13.16 10.17 90 \
        $element  XRN2 14.06 10.17 90 \
        $pair     XPAIR 7.45 8.3 0 \
        $dummy    XDUM1 3.45 8.395 0 \
        $dummy    XDUM2 11.45 8.395 0 \
        $tail     XMT 7.45 11.7 0 \
        $decap    XDP 7.45 15.3 0 \
        $source   XBI 8.0 18.35 0 \
        $cascode  XFC 2.2 19.6 0 \
        $filter   XFB 3.0 20.85 0 \
        $filter   XBD 12.0 20.85 0 \
        $baseline XCB 11.3 12.2 0 \
        $hold     XCC 3.4 12.4 0] {
        layout_place $cell $name $x $y $orient
    }

    # tie substrate to VSS rail
    layout_paint psd 0.08 0.12 [expr {$width - 0.08}] 0.48
    layout_paint psc 0.15 0.2 [expr {$width - 0.15}] 0.4
    layout_paint m1 0.08 0.12 [expr {$width - 0.08}] 0.48
    layout_paint via1 0.3 0.2 [expr {$width - 0.3}] 0.4
    layout_pin VSS 0 0 $width 0.6

    # tie wells to VDD rail
    layout_paint nwell 2.3 7.49 12.6 17.6
    layout_paint nwell 0.16 13.6 14.74 20.2
    layout_paint nsd 0.4 16.8 14.5 17.16
    layout_paint nsc 0.5 16.87 14.4 17.09
    layout_paint m1 0.4 16.8 14.5 17.16
    layout_paint via1 0.5 16.88 14.4 17.08
    layout_pin VDD 0 16.85 $width 17.6

    # tie load sources to VSS and make them diodes
    layout_paint m1 6.28 0.3 6.58 2.86
    layout_paint m2 6.33 1.105 6.53 2.895
    layout_paint m1 11.03 1.145 11.72 1.635
    layout_paint m1 11.03 2.645 11.72 3.135

    # shield OUTP from OUTN between the loads
    layout_paint m1 6.28 1.96 11.72 2.16

    # wire OUTP and OUTN from the loads to their ports
    layout_paint m2 11.47 1.15 $width 1.55
    layout_pin OUTP [expr {$width - 0.6}] 1.0 $width 1.6
    layout_paint m2 11.47 2.61 $width 2.95
    layout_pin OUTN [expr {$width - 0.6}] 2.35 $width 2.95

    # wire OUTP down from the middle drain
    layout_paint m1 7.3 5.8 7.6 7.87
    layout_paint m1 6.95 5.8 7.6 6.05
    layout_via1 7.15 5.92
    layout_paint m2 7.05 1.5 7.25 6.0
    layout_via1 7.15 1.6

    # wire OUTN down from the outer drains
    foreach x {4.69 10.21} {
        layout_paint m1 [expr {$x - 0.15}] 6.5 [expr {$x + 0.15}] 7.87
        layout_via1 $x 6.65
    }
    layout_paint m2 4.69 6.55 10.21 6.75
    layout_paint m2 7.65 3.0 7.85 6.75
    layout_via1 7.75 3.1

    # join TAIL to the tail device
    foreach x {6.07 8.83} {
        layout_paint m1 [expr {$x - 0.15}] 8.73 [expr {$x + 0.15}] 9.55
    }
    layout_paint m1 5.92 9.3 8.98 9.55
    layout_paint m1 7.3 9.3 7.6 9.925

    # wire INP from Cc to the outer gates and its element
    layout_island 0.67 4.5
    layout_stack 0.67 4.5
    layout_paint m6 0.04 3.68 2.35 5.32
    layout_paint m2 0.47 4.4 4.25 4.6
    layout_paint m2 4.05 4.4 4.25 9.12
    layout_pin INP 3.65 5.0 4.25 5.6 0
    foreach x {5.38 9.52} {
        layout_via1 $x 9.02
    }
    layout_paint m2 4.05 8.92 9.52 9.12
    layout_paint m2 1.695 7.35 4.25 7.55

    # wire INN from Cc to the inner gates and its elements
    layout_island 14.23 4.5
    layout_stack 14.23 4.5
    layout_paint m6 12.55 3.68 14.86 5.32
    layout_paint m2 10.65 4.4 14.43 4.6
    layout_paint m2 10.65 4.4 10.85 7.68
    layout_pin INN 10.65 5.0 11.25 5.6 0
    foreach x {6.76 8.14} {
        layout_via1 $x 7.58
    }
    layout_paint m2 6.76 7.48 10.85 7.68
    layout_paint m2 10.65 7.35 14.105 7.55

    # widen unused gate pads to the minimum metal area
    layout_paint m1 6.495 8.94 7.1 9.1
    layout_paint m1 7.8 8.94 8.405 9.1
    layout_paint m1 5.115 7.5 5.75 7.66
    layout_paint m1 9.15 7.5 9.785 7.66

    # widen element pads to the minimum metal area
    foreach x {1.735 12.955 13.855} {
        layout_paint m1 $x 7.0 [expr {$x + 0.21}] 7.6
        layout_paint m1 $x 12.74 [expr {$x + 0.21}] 13.3
    }

    # wire OUT and VFBK to the bottom plates
    layout_paint m5 1.8 6.2 2.2 6.9
    layout_stack 2.0 6.7
    layout_paint m2 0 6.5 2.2 6.9
    layout_pin OUT 0 6.4 0.6 7.0
    layout_paint m5 12.7 6.2 13.1 6.9

    # wire VREF and VTH to the element sources
    layout_paint m2 0 12.79 2.4 12.99
    layout_pin VREF 0 12.6 0.6 13.2
    layout_paint m2 12.915 12.79 $width 12.99
    layout_pin VTH [expr {$width - 0.6}] 12.6 $width 13.2

    # wire VBR to the element gates
    layout_paint m1 0.7 11.5 1.615 11.75
    layout_paint m1 0.7 11.5 0.95 14.0
    layout_via1 0.8 13.9
    layout_paint m1 13.285 11.5 14.85 11.75
    layout_paint m1 14.65 11.5 14.85 14.0
    layout_via1 14.75 13.9
    layout_paint m2 0 13.8 14.75 14.0
    layout_pin VBR 0 13.6 0.6 14.2

    # wire VBP_PC to tail gates, decap and port
    layout_paint m1 7.0 13.495 7.9 13.655
    layout_paint m1 7.3 13.495 7.6 16.505
    layout_via1 7.45 14.8
    layout_paint m2 0 14.7 7.45 14.9
    layout_pin VBP_PC 0 14.5 0.6 15.1

    # tie tail sources, decap and dummies to VDD
    foreach x {4.92 9.68} {
        layout_paint m1 $x 13.2 [expr {$x + 0.3}] 16.8
    }
    foreach x {6.13 8.51} {
        layout_paint m1 $x 16.1 [expr {$x + 0.26}] 16.8
    }
    foreach x {2.63 12.01} {
        layout_paint m1 $x 8.73 [expr {$x + 0.26}] 16.8
    }
    foreach x {2.63 10.63} {
        layout_paint m1 $x 8.94 [expr {$x + 1.64}] 9.1
        layout_paint m1 $x 8.73 [expr {$x + 0.26}] 9.1
        layout_paint m1 [expr {$x + 1.38}] 8.73 [expr {$x + 1.64}] 9.1
    }

    # join the baseline plates of Cc and the baseline capacitor
    layout_paint m5 7.95 6.2 13.55 7.3

    # bring CAS and VCAS in at the left edge, and VREF up to the cascode filter
    layout_paint m2 0 8.2 3.6 8.4
    layout_pin CAS 0 8.1 0.6 8.5
    precomp_via 3.4 8.3 {via2 via3}
    precomp_riser 3.4 8.3 19.505
    precomp_via 3.4 15.0 via4
    precomp_via 3.39 19.505 {via2 via3}
    layout_paint m1 0.86 19.2 1.16 19.61
    layout_paint m1 3.24 19.2 3.54 19.61
    layout_paint m2 0 9.0 1.2 9.4
    layout_pin VCAS 0 9.0 0.6 9.4
    precomp_via 1.0 9.2 {via2 via3}
    precomp_riser 1.0 9.2 19.505
    precomp_via 1.01 19.505 {via2 via3}
    precomp_via 2.2 12.89 {via2 via3}
    precomp_riser 2.2 12.89 19.875
    precomp_via 2.2 19.875 {via1 via2 via3}

    # tie the top substrate strip to VSS through a riser from the bottom rail
    layout_paint psd 0.08 23.12 [expr {$width - 0.08}] 23.48
    layout_paint psc 0.15 23.2 [expr {$width - 0.15}] 23.4
    layout_paint m1 0.08 23.12 [expr {$width - 0.08}] 23.48
    precomp_via 7.0 23.3 {via1 via2 via3}
    precomp_riser 7.0 0.3 23.3
    precomp_via 7.0 0.3 {via2 via3}

    # Tie the capacitors' top plates to VSS over the upper half. The plane
    # keeps 1.64 um from the feedback's TopMetal1 beside it.
    layout_paint m6 1.3 7.2 15.0 23.5
    layout_paint m5 6.55 22.15 7.45 23.05
    layout_island 7.0 22.6
    precomp_via 7.0 22.6 via4

    # wire the DAC current source: VDD, VBP_DAC on its gate, GB on its drain
    layout_paint m1 1.65 16.8 1.91 18.33
    precomp_via 2.8 18.555 via1
    layout_paint m2 0 18.455 3.0 18.655
    layout_pin VBP_DAC 0 18.355 0.6 18.755
    layout_paint m1 14.09 18.17 14.35 20.5
    layout_paint m1 14.09 20.3 14.85 20.5
    layout_paint m1 14.59 20.3 14.85 21.135

    # make XBD a diode and tie both gates to GB
    layout_paint m1 14.2 20.975 14.85 21.135
    layout_paint m1 4.9 21.0 5.2 21.6
    layout_paint m1 4.9 21.35 14.2 21.6
    layout_paint m1 13.9 21.0 14.2 21.6

    # join VFBK between the diode and the element, pin under the column line
    layout_paint m1 5.59 20.67 9.41 20.83
    precomp_via 7.5 20.75 via1
    layout_paint m2 7.5 20.65 13.85 20.85
    layout_pin VFBK 13.45 20.55 13.85 20.95

    # bring BASE out at the left edge and to the baseline plate on Metal5
    precomp_via 0.28 20.75 via1
    layout_paint m2 0 20.65 1.8 20.85
    layout_pin BASE 0 20.55 0.6 20.95
    precomp_via 1.6 20.75 {via2 via3 via4}
    layout_paint m5 1.4 20.55 8.1 20.95
    layout_paint m5 7.7 17.0 8.1 $height

}
