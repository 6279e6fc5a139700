# Trim DAC layout

# Paint a box between two opposite corners, in um
proc trim_dac_box {layer x0 y0 x1 y1} {
    set left [expr {min($x0, $x1)}]
    set right [expr {max($x0, $x1)}]
    box values ${left}um ${y0}um ${right}um ${y1}um
    paint $layer
}

# Via1 centred on (x, y). Each metal takes its 0.05 um end caps along its
# own direction, h or v.
proc trim_dac_via {x y metal1 metal2} {
    trim_dac_box via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    if {$metal1 eq "v"} {
        trim_dac_box m1 [expr {$x - 0.105}] [expr {$y - 0.145}] [expr {$x + 0.105}] [expr {$y + 0.145}]
    } else {
        trim_dac_box m1 [expr {$x - 0.145}] [expr {$y - 0.105}] [expr {$x + 0.145}] [expr {$y + 0.105}]
    }
    if {$metal2 eq "v"} {
        trim_dac_box m2 [expr {$x - 0.1}] [expr {$y - 0.145}] [expr {$x + 0.1}] [expr {$y + 0.145}]
    } else {
        trim_dac_box m2 [expr {$x - 0.145}] [expr {$y - 0.1}] [expr {$x + 0.145}] [expr {$y + 0.1}]
    }
}

# Place a generated device with its origin at (x, y)
proc trim_dac_place {name cell x y {orient ""}} {
    getcell $cell child 0 0 parent $x $y {*}$orient
    identify $name
}

proc trim_dac_pin {name x0 y0 x1 y1} {
    trim_dac_box m2 $x0 $y0 $x1 $y1
    label $name c m2
    port make
}

proc draw_trim_dac {} {
    set saved_units [units]
    units microns

    # Generate the devices
    set bare {nf 1 guard 0 topc 0 botc 0 viasrc 0 viadrn 0 viagate 0}
    set unit [magic::gencell_makecell sg13g2::sg13_lv_pmos w 0.3 l 4 {*}$bare]
    set pmos_inverter [magic::gencell_makecell sg13g2::sg13_lv_pmos w 0.3 l 0.13 {*}$bare]
    set nmos_inverter [magic::gencell_makecell sg13g2::sg13_lv_nmos w 0.15 l 0.13 {*}$bare]
    set switch [magic::gencell_makecell sg13g2::sg13_lv_pmos w 0.3 l 0.13 {*}$bare topc 1]
    set decoupling [magic::gencell_makecell sg13g2::sg13_lv_pmos w 2 l 2 {*}$bare topc 1]

    magic::pushstack trim_dac

    # Each bit's units stand together, the small groups next to the
    # switches. An on switch sits in triode, so its S net follows OUTP or
    # OUTN, and S wiring loads the precomparator. Interleaved bits needed
    # long tracks side by side and halved its output bandwidth.
    set order {}
    foreach {bit count} {4 16 3 8 2 4 1 2 0 1 16 1} {
        lappend order {*}[lrepeat $count $bit]
    }

    # Switch columns, each on its own track, every other one mirrored so
    # that neighbouring drain lines carry the same output
    set i 0
    foreach {bit flip} {4 1 16 -1 3 1 2 -1 1 1 0 -1} {
        set column($bit) [expr {23.66 + 1.6 * $i}]
        set track($bit) [expr {1.32 + 0.41 * $i}]
        set mirror($bit) $flip
        incr i
    }

    # Draw wells and taps
    trim_dac_box nwell 0 0.29 22.36 6.12
    trim_dac_box nwell 22.36 0.29 32.66 5.14
    trim_dac_box nsd 0.4 5.58 22.06 5.88
    trim_dac_box nsc 0.47 5.65 21.99 5.81
    trim_dac_box psd 23.16 6.01 33.66 6.31
    trim_dac_box psc 23.23 6.08 33.59 6.24

    # Place the unit row
    for {set i 0} {$i <= 33} {incr i} {
        set x [expr {3.61 + 0.55 * $i}]
        if {$i == 0 || $i == 33} {
            trim_dac_place [expr {$i ? "XDUMMY_R" : "XDUMMY_L"}] $unit $x 2.94 90
            continue
        }
        set bit [lindex $order [expr {$i - 1}]]
        if {$bit == 16} {
            set name XU16
        } else {
            set name XU${bit}_[expr {[incr seen($bit)] - 1}]
        }
        if {![info exists first($bit)]} {
            set first($bit) $x
        }
        set last($bit) $x
        trim_dac_place $name $unit $x 2.94 90
        trim_dac_box m1 [expr {$x - 0.08}] 5.0 [expr {$x + 0.08}] 5.45
    }

    # Strap each group and rise to its track, between two of its own units
    # where it has two, so that no strap covers a channel
    foreach bit {4 3 2 1 0 16} {
        trim_dac_box m1 [expr {$first($bit) - 0.08}] 0.62 [expr {$last($bit) + 0.08}] 0.88
        set x $last($bit)
        if {$first($bit) < $x} {
            set x [expr {$x - 0.275}]
        }
        set y $track($bit)
        trim_dac_box m1 [expr {$x - 0.08}] 0.62 [expr {$x + 0.08}] $y
        trim_dac_via $x $y v h
        trim_dac_box m2 [expr {$x - 0.145}] [expr {$y - 0.1}] [expr {$column($bit) + 0.145}] [expr {$y + 0.1}]
    }

    # The end dummies share the gate band, so their drain and source go to
    # VBP_DAC as well. LVS drops a device with all three on one net.
    foreach {x0 x1 cut} {3.09 3.30 3.16 22.09 22.28 22.05} {
        trim_dac_box poly $x0 0.94 $x1 4.94
        trim_dac_box pc $cut 1.1 [expr {$cut + 0.16}] 4.78
    }
    trim_dac_box m1 3.11 0.15 3.69 1.85
    trim_dac_box m1 3.11 4.14 3.69 5.26
    trim_dac_box m1 21.68 0.62 22.26 5.26

    # Narrow the left strap beside the XDP source, which is on VDD. Under
    # 0.3 um of width the 0.22 um wide-line space (M1.e) does not apply.
    trim_dac_box m1 3.16 1.85 3.42 4.14

    # Place the decoupling device and strap its gate to VBP_DAC
    trim_dac_place XDP $decoupling 1.65 3.095
    trim_dac_box m1 2.63 4.14 3.11 4.3

    # Tie drain and source to VDD. The gate strap closes the source's way
    # up in Metal1, so the source rises in Metal2.
    trim_dac_box m1 0.2 3.5 0.47 5.45
    trim_dac_via 2.84 3.6 v v
    trim_dac_box m2 2.74 3.6 2.94 5.6

    # Place the steering switches. The lower tracks end further left, so
    # no drain line crosses a track, and tracks that run side by side over
    # the row are not neighbours in height.
    foreach bit {4 3 2 1 0 16} {
        set x $column($bit)
        set y $track($bit)
        set roles [expr {$bit == 16 ? {1} : {-1 1}}]
        foreach role $roles {
            set side [expr {$role * $mirror($bit)}]
            set gate [expr {$x + 0.255 * $side}]
            set drain [expr {$x + 0.51 * $side}]
            if {$bit == 16} {
                set name XSD
            } else {
                set name [expr {$role < 0 ? "XSN$bit" : "XSP$bit"}]
            }
            trim_dac_place $name $switch $gate [expr {$y + 0.095}]

            # Lift the gate above every track
            trim_dac_box m1 [expr {$gate - 0.105}] [expr {$y + 0.29}] [expr {$gate + 0.105}] 3.97
            trim_dac_box m1 $gate 3.68 [expr {$x + 0.6 * $side}] 3.97
            trim_dac_via $gate 3.825 v v

            # Drop the drain to its bus
            set bus [expr {$role < 0 ? 0.91 : 0.2}]
            trim_dac_box m1 [expr {$drain - 0.08}] [expr {$bus - 0.145}] [expr {$drain + 0.08}] [expr {$y + 0.08}]
            trim_dac_via $drain $bus v h
        }
        trim_dac_via $x $y h h
        trim_dac_box m1 [expr {$x - 0.145}] [expr {$y - 0.22}] [expr {$x + 0.145}] $y
    }

    # Place the bit inverters, mirrored with their column
    foreach bit {4 3 2 1 0} {
        set x $column($bit)
        set flip $mirror($bit)
        trim_dac_place XIP$bit $pmos_inverter $x 4.68
        trim_dac_place XIN$bit $nmos_inverter $x 5.6

        # Join the gates and contact them between the wells
        trim_dac_box poly [expr {$x - 0.065}] 4.99 [expr {$x + 0.065}] 5.345
        trim_dac_box poly [expr {$x - 0.065 * $flip}] 4.99 [expr {$x + 0.405 * $flip}] 5.29
        trim_dac_box pc [expr {$x + 0.175 * $flip}] 5.06 [expr {$x + 0.335 * $flip}] 5.22
        trim_dac_via [expr {$x + 0.255 * $flip}] 5.14 v v
        trim_dac_box m1 [expr {$x + 0.15 * $flip}] 4.995 [expr {$x + 0.52 * $flip}] 5.285

        # Strap the output and the supplies
        trim_dac_box m1 [expr {$x - 0.335 * $flip}] 4.6 [expr {$x - 0.175 * $flip}] 5.68
        trim_dac_via [expr {$x - 0.255 * $flip}] 5.14 v v
        trim_dac_box m1 [expr {$x + 0.175 * $flip}] 4.41 [expr {$x + 0.335 * $flip}] 4.68
        trim_dac_box m1 [expr {$x + 0.205 * $flip}] 5.6 [expr {$x + 0.365 * $flip}] 5.9

        # Run TRIM and its complement down to the switch gates
        trim_dac_box m2 [expr {$x - 0.355 * $flip}] 3.68 [expr {$x - 0.155 * $flip}] 5.285
        trim_dac_box m2 [expr {$x + 0.155 * $flip}] 3.68 [expr {$x + 0.355 * $flip}] 6.35
        trim_dac_pin TRIM$bit [expr {$x - 0.245 * $flip}] 5.75 [expr {$x + 0.355 * $flip}] 6.35
    }

    # Draw the supply rails
    trim_dac_box m1 0.2 5.45 22.81 5.93
    trim_dac_box m1 22.51 4.15 22.81 5.93
    trim_dac_box m1 22.51 4.15 32.16 4.41
    trim_dac_box m1 23.06 5.9 33.82 6.35
    trim_dac_box via1 0.5 5.59 22.4 5.79
    trim_dac_box via1 33.42 6.05 33.62 6.25

    # Draw the output buses
    trim_dac_box m2 22.4 0.81 32.315 1.01
    trim_dac_box m2 23.21 0.1 32.92 0.3

    # Tie the XSD gate to VSS
    set gate [expr {$column(16) + 0.255 * $mirror(16)}]
    trim_dac_box m2 [expr {$gate - 0.1}] 3.68 [expr {$gate + 0.1}] 6.27
    trim_dac_via $gate 6.125 v v

    # Add the remaining ports
    trim_dac_box via1 3.3 0.2 3.5 0.4
    trim_dac_pin VBP_DAC 3.09 0 3.69 0.6
    trim_dac_pin OUTP 32.32 0 32.92 0.6
    trim_dac_pin OUTN 22.4 0 23.0 1.01
    trim_dac_pin VDD 0.2 5.55 22.81 6.35
    trim_dac_pin VSS 33.22 0 33.82 6.35

    select clear
    magic::popstack
    units {*}$saved_units
}
