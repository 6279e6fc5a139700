# Precomparator layout

proc precomp_paint {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc precomp_place {cell name x y orient} {
    box values ${x}um ${y}um ${x}um ${y}um
    getcell $cell $orient child 0 0
    identify $name
}

# Via1 with its pads, centred on x y
proc precomp_via1 {x y} {
    precomp_paint m1 [expr {$x - 0.18}] [expr {$y - 0.18}] [expr {$x + 0.18}] [expr {$y + 0.18}]
    precomp_paint m2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    precomp_paint via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# Metal2 to Metal5 stack under a MIM plate
proc precomp_stack {x y} {
    foreach metal {m2 m3 m4 m5} {
        precomp_paint $metal [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    }
    foreach via {via2 via3 via4} {
        precomp_paint $via [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    }
}

# TopVia1 island beside a MIM, for its top plate
proc precomp_island {x y} {
    precomp_paint via5 [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]
}

proc precomp_pin {name x1 y1 x2 y2 {port 1}} {
    precomp_paint m2 $x1 $y1 $x2 $y2
    label $name c m2
    if {$port} {
        select area label
        port make
        select clear
    }
}

proc draw_precomp {} {
    set width 15.1
    set height 17.6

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
    set load [magic::gencell_makecell $nmos w 0.15 l 6.3 botc 0 viagate 0 polycov 90]
    set element [magic::gencell_makecell $nmos w 0.15 l 5 botc 0 viagate 0 polycov 90]
    set coupling [magic::gencell_makecell sg13g2::cap_cmim w 4.4 l 4.4]

    cellname create precomp
    load precomp

    # place devices
    foreach {cell name x y orient} [list \
        $load     XLP 9.8 1.35 0 \
        $load     XLN 9.8 2.85 0 \
        $coupling XCCP 4.15 3.5 0 \
        $coupling XCCN 10.75 3.5 0 \
        $element  XRP 1.74 10.17 270 \
        $element  XRN1 13.16 10.17 90 \
        $element  XRN2 14.06 10.17 90 \
        $pair     XPAIR 7.45 8.3 0 \
        $dummy    XDUM1 3.45 8.395 0 \
        $dummy    XDUM2 11.45 8.395 0 \
        $tail     XMT 7.45 11.7 0 \
        $decap    XDP 7.45 15.3 0] {
        precomp_place $cell $name $x $y $orient
    }

    # tie substrate to VSS rail
    precomp_paint psd 0.08 0.12 [expr {$width - 0.08}] 0.48
    precomp_paint psc 0.15 0.2 [expr {$width - 0.15}] 0.4
    precomp_paint m1 0.08 0.12 [expr {$width - 0.08}] 0.48
    precomp_paint via1 0.3 0.2 [expr {$width - 0.3}] 0.4
    precomp_pin VSS 0 0 $width 0.6

    # tie wells to VDD rail
    precomp_paint nwell 2.3 7.49 12.6 $height
    precomp_paint nwell 0.16 13.6 14.74 $height
    precomp_paint nsd 0.4 16.8 14.5 17.16
    precomp_paint nsc 0.5 16.87 14.4 17.09
    precomp_paint m1 0.4 16.8 14.5 17.16
    precomp_paint via1 0.5 16.88 14.4 17.08
    precomp_pin VDD 0 16.85 $width $height

    # tie load sources to VSS and make them diodes
    precomp_paint m1 6.28 0.3 6.58 2.86
    precomp_paint m2 6.33 1.105 6.53 2.895
    precomp_paint m1 12.55 1.145 13.32 1.635
    precomp_paint m1 12.55 2.645 13.32 3.135

    # shield OUTP from OUTN between the loads
    precomp_paint m1 6.28 1.96 12.1 2.16

    # wire OUTP and OUTN from the loads to their ports
    precomp_paint m2 13.07 1.15 $width 1.55
    precomp_pin OUTP [expr {$width - 0.6}] 1.0 $width 1.6
    precomp_paint m2 13.07 2.61 $width 2.95
    precomp_pin OUTN [expr {$width - 0.6}] 2.35 $width 2.95

    # wire OUTP down from the middle drain
    precomp_paint m1 7.3 5.8 7.6 7.87
    precomp_paint m1 6.95 5.8 7.6 6.05
    precomp_via1 7.15 5.92
    precomp_paint m2 7.05 1.5 7.25 6.0
    precomp_via1 7.15 1.6

    # wire OUTN down from the outer drains
    foreach x {4.69 10.21} {
        precomp_paint m1 [expr {$x - 0.15}] 6.5 [expr {$x + 0.15}] 7.87
        precomp_via1 $x 6.65
    }
    precomp_paint m2 4.69 6.55 10.21 6.75
    precomp_paint m2 7.65 3.0 7.85 6.75
    precomp_via1 7.75 3.1

    # join TAIL to the tail device
    foreach x {6.07 8.83} {
        precomp_paint m1 [expr {$x - 0.15}] 8.73 [expr {$x + 0.15}] 9.55
    }
    precomp_paint m1 5.92 9.3 8.98 9.55
    precomp_paint m1 7.3 9.3 7.6 9.925

    # wire INP from Cc to the outer gates and its element
    precomp_island 0.67 4.5
    precomp_stack 0.67 4.5
    precomp_paint m6 0.04 3.68 2.35 5.32
    precomp_paint m2 0.47 4.4 4.25 4.6
    precomp_paint m2 4.05 4.4 4.25 9.12
    precomp_pin INP 3.65 5.0 4.25 5.6 0
    foreach x {5.38 9.52} {
        precomp_via1 $x 9.02
    }
    precomp_paint m2 4.05 8.92 9.52 9.12
    precomp_paint m2 1.695 7.35 4.25 7.55

    # wire INN from Cc to the inner gates and its elements
    precomp_island 14.23 4.5
    precomp_stack 14.23 4.5
    precomp_paint m6 12.55 3.68 14.86 5.32
    precomp_paint m2 10.65 4.4 14.43 4.6
    precomp_paint m2 10.65 4.4 10.85 7.68
    precomp_pin INN 10.65 5.0 11.25 5.6 0
    foreach x {6.76 8.14} {
        precomp_via1 $x 7.58
    }
    precomp_paint m2 6.76 7.48 10.85 7.68
    precomp_paint m2 10.65 7.35 14.105 7.55

    # widen unused gate pads to the minimum metal area
    precomp_paint m1 6.495 8.94 7.1 9.1
    precomp_paint m1 7.8 8.94 8.405 9.1
    precomp_paint m1 5.115 7.5 5.75 7.66
    precomp_paint m1 9.15 7.5 9.785 7.66

    # widen element pads to the minimum metal area
    foreach x {1.735 12.955 13.855} {
        precomp_paint m1 $x 7.0 [expr {$x + 0.21}] 7.6
        precomp_paint m1 $x 12.74 [expr {$x + 0.21}] 13.3
    }

    # wire OUT and VFBK to the bottom plates
    precomp_paint m5 1.8 6.2 2.2 6.9
    precomp_stack 2.0 6.7
    precomp_paint m2 0 6.5 2.2 6.9
    precomp_pin OUT 0 6.4 0.6 7.0
    precomp_paint m5 12.7 6.2 13.1 6.9
    precomp_stack 12.9 6.7
    precomp_paint m2 12.7 6.5 $width 6.9
    precomp_pin VFBK [expr {$width - 0.6}] 6.4 $width 7.0

    # wire VREF and VTH to the element sources
    precomp_paint m2 0 12.79 1.985 12.99
    precomp_pin VREF 0 12.6 0.6 13.2
    precomp_paint m2 12.915 12.79 $width 12.99
    precomp_pin VTH [expr {$width - 0.6}] 12.6 $width 13.2

    # wire VBR to the element gates
    precomp_paint m1 0.7 11.5 1.615 11.75
    precomp_paint m1 0.7 11.5 0.95 14.0
    precomp_via1 0.8 13.9
    precomp_paint m1 13.285 11.5 14.85 11.75
    precomp_paint m1 14.65 11.5 14.85 14.0
    precomp_via1 14.75 13.9
    precomp_paint m2 0 13.8 14.75 14.0
    precomp_pin VBR 0 13.6 0.6 14.2

    # wire VBP_PC to tail gates, decap and port
    precomp_paint m1 7.0 13.495 7.9 13.655
    precomp_paint m1 7.3 13.495 7.6 16.505
    precomp_via1 7.45 14.8
    precomp_paint m2 0 14.7 7.45 14.9
    precomp_pin VBP_PC 0 14.5 0.6 15.1

    # tie tail sources, decap and dummies to VDD
    foreach x {4.92 9.68} {
        precomp_paint m1 $x 13.2 [expr {$x + 0.3}] 16.8
    }
    foreach x {6.13 8.51} {
        precomp_paint m1 $x 16.1 [expr {$x + 0.26}] 16.8
    }
    foreach x {2.63 12.01} {
        precomp_paint m1 $x 8.73 [expr {$x + 0.26}] 16.8
    }
    foreach x {2.63 10.63} {
        precomp_paint m1 $x 8.94 [expr {$x + 1.64}] 9.1
        precomp_paint m1 $x 8.73 [expr {$x + 0.26}] 9.1
        precomp_paint m1 [expr {$x + 1.38}] 8.73 [expr {$x + 1.64}] 9.1
    }
}
