# Comparator layout

proc comparator_box {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# via1 cut with its Metal1 and Metal2 landing, 0.05 um end caps along x
proc comparator_via {x y} {
    comparator_box m1 [expr {$x - 0.15}] [expr {$y - 0.105}] [expr {$x + 0.15}] [expr {$y + 0.105}]
    comparator_box m2 [expr {$x - 0.15}] [expr {$y - 0.105}] [expr {$x + 0.15}] [expr {$y + 0.105}]
    comparator_box v1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# labelled Metal2 rectangle, made a port on request
proc comparator_pin {name x1 y1 x2 y2 {port 0}} {
    comparator_box m2 $x1 $y1 $x2 $y2
    label $name c metal2
    if {$port} {port make}
}

# substrate or well tie strip with a row of contacts
proc comparator_tie {diff cont x1 y1 x2 y2} {
    comparator_box $diff $x1 $y1 $x2 $y2
    comparator_box $cont [expr {$x1 + 0.1}] [expr {$y1 + 0.12}] [expr {$x2 - 0.1}] [expr {$y2 - 0.12}]
    comparator_box m1 $x1 $y1 $x2 $y2
}

proc draw_comparator {} {
    set gate_top {topc 1 botc 0}
    set gate_bottom {topc 0 botc 1}
    set gate_bar {topc 0 botc 1 conn_gates 1}
    set plain {viasrc 0 viadrn 0 viagate 0}

    # Place the devices by their centers. The pair is D1 A TAIL B X B TAIL A D1
    # with TAIL-tied dummies. The mirror has its dummy at the D1 end only,
    # because its X end faces the common-source gate to keep X short.
    # name, type, w, l, fingers, gate contacts, center
    set devices [list \
        XPAIR   pmos 1    0.5  4 $gate_top    4.6   3.1   \
        XDUMPL  pmos 1    0.5  1 $gate_top    1.89  3.1   \
        XDUMPR  pmos 1    0.5  1 $gate_top    7.31  3.1   \
        XMIRROR nmos 0.8  1.5  2 $gate_bar    4.72  1.35  \
        XDUMN   nmos 0.8  1.5  1 $gate_bottom 1.39  1.35  \
        XMCS    nmos 0.4  0.5  1 $gate_top    7.55  1.62  \
        XMIN    nmos 0.15 0.13 1 $gate_top    8.785 1.81  \
        XDP     pmos 2    2    1 $gate_bottom 1.85  6.915 \
        XMT     pmos 1.6  2    1 $gate_bottom 4.74  6.715 \
        XMCL    pmos 0.4  2    1 $gate_bottom 7.63  6.115 \
        XMIP    pmos 0.3  0.13 1 $gate_bottom 9.585 6.065]

    # generate the device cells before the top cell is edited
    set cells {}
    foreach {name type w l nf contacts x y} $devices {
        lappend cells [magic::gencell_makecell sg13g2::sg13_lv_$type \
            w $w l $l nf $nf {*}$contacts {*}$plain]
    }

    # draw into the top cell
    if {[cellname list exists comparator] == 0} {cellname create comparator}
    load comparator
    foreach {name type w l nf contacts x y} $devices cell $cells {
        box values 0 0 0 0
        getcell $cell child 0 0 parent ${x}um ${y}um
        identify $name
    }

    # wells and ties
    comparator_box nwell 0.3 2.19 8.21 3.9
    comparator_box nwell 0.2 5.7 10.3 9.1
    comparator_tie psd psc 0.3 0.1 10.2 0.5
    comparator_tie nsd nsc 0.45 8.45 10.05 8.85
    comparator_tie nsd nsc 0.55 2.6 0.95 3.4
    for {set x 0.6} {$x < 10.0} {set x [expr {$x + 0.6}]} {
        comparator_box v1 $x 0.2 [expr {$x + 0.2}] 0.4
        comparator_box v1 $x 8.55 [expr {$x + 0.2}] 8.75
    }

    # VSS: mirror and inverter sources, mirror dummy
    comparator_box m2 4.615 0.3 4.825 1.415
    comparator_via 4.72 1.265
    comparator_box m1 0.32 0.45 2.46 0.905
    comparator_box m1 0.32 0.905 0.58 1.115
    comparator_box m1 2.2 0.905 2.46 1.115
    comparator_box m1 6.98 0.45 7.24 1.68
    comparator_box m1 8.37 0.45 8.63 1.755

    # VDD: source columns up to the tie strip
    comparator_box m1 0.53 7.94 0.79 8.45
    comparator_box m1 2.91 7.94 3.17 8.45
    comparator_box m1 3.42 6.94 3.68 8.45
    comparator_box m1 6.31 6.34 6.57 8.45
    comparator_box m1 9.2 6.24 9.46 8.45

    # TAIL: pair sources, dummies, well tie, up to the tail device
    comparator_box m2 0.55 3.105 7.02 3.335
    foreach x {0.75 1.45 3.72 5.48 6.87} {comparator_via $x 3.22}
    foreach x {1.89 7.31} {
        comparator_box m1 [expr {$x - 0.57}] 3.645 [expr {$x + 0.57}] 3.805
        comparator_box m1 [expr {$x - 0.57}] 3.435 [expr {$x - 0.31}] 3.645
        comparator_box m1 [expr {$x + 0.31}] 3.435 [expr {$x + 0.57}] 3.645
    }
    comparator_box m2 6.77 3.105 6.98 4.6
    comparator_box m2 5.83 4.4 6.98 4.6
    comparator_box m2 5.83 4.4 6.03 6.45
    comparator_via 5.93 6.3

    # D1: pair drains to the mirror diode, straight down at the left
    comparator_box m1 2.71 1.775 2.97 2.575
    comparator_box m1 2.71 0.745 2.97 1.115
    comparator_via 2.84 2.725
    comparator_via 6.36 2.725
    comparator_box m2 2.69 2.62 6.51 2.83

    # X: pair drain, mirror drain and common-source gate
    comparator_box m1 4.47 2.1 4.73 2.575
    comparator_box m1 6.47 1.775 6.73 2.26
    comparator_box m1 7.32 1.865 7.78 2.26
    comparator_box m1 4.47 2.1 7.68 2.26
    comparator_via 5.4 2.18

    # inputs: OUTP along Metal2, OUTN along Metal1 under it
    foreach x {3.28 5.92} {
        comparator_box m1 [expr {$x - 0.23}] 3.645 [expr {$x + 0.23}] 3.875
        comparator_box v1 [expr {$x - 0.1}] 3.66 [expr {$x + 0.1}] 3.86
    }
    comparator_box m2 0 3.64 6.07 3.88
    comparator_box m1 3.93 3.645 5.27 3.805
    comparator_box m1 4.47 3.805 4.73 4.26
    comparator_box m1 0.05 4.1 4.73 4.26
    comparator_box m1 0.05 4.1 0.55 4.85
    comparator_via 0.3 4.66

    # VBP_CMP: tail, load and decoupling gates
    comparator_box m1 0.05 5.71 8.61 5.87
    comparator_box m1 0.05 5.6 0.55 5.87
    comparator_via 0.3 5.75

    # Y: common-source drain to the load, both inverter gates
    comparator_box m1 7.84 1.37 8.14 1.68
    comparator_via 7.99 1.575
    comparator_box m2 7.885 1.47 8.095 2.235
    comparator_box m2 8.75 1.985 8.96 6.22
    comparator_box m1 8.63 1.965 8.94 2.27
    comparator_via 8.785 2.11
    comparator_box m2 7.885 1.985 8.96 2.235
    comparator_box m1 8.705 4.895 9.715 5.105
    comparator_via 8.855 5.0
    comparator_via 8.82 6.2
    comparator_box m1 8.69 6.05 8.95 6.42
    comparator_box m1 9.455 4.895 9.715 5.87

    # HIT: inverter drains and the output pin
    comparator_box m1 8.94 1.45 10.25 1.755
    comparator_via 10.1 1.6
    comparator_box m2 10.0 1.45 10.21 6.505
    comparator_box m2 9.69 6.295 10.21 6.505
    comparator_box m1 9.71 6.08 9.97 6.55
    comparator_via 9.84 6.4

    # ports in the subcircuit's order, then the probe pads
    comparator_pin OUTP 0 3.55 0.6 4.15 1
    comparator_pin OUTN 0 4.36 0.6 4.96 1
    comparator_pin VBP_CMP 0 5.5 0.6 6.1 1
    comparator_pin HIT 9.9 2.4 10.5 3.0 1
    comparator_pin VDD 0 8.5 10.5 9.1 1
    comparator_pin VSS 0 0 10.5 0.6 1
    comparator_pin TAIL 1.7 2.8 2.3 3.4
    comparator_pin X 5.1 1.74 5.7 2.34
}
