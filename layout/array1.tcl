# First integrator capacitor array

# Device sizes from cells/array1.sch
set unit_w 7.5
set unit_l 7.5
set centre_w 7.5
set centre_l 3.75
set input_w 1.0
set high_w 2.0
set low_w 1.0
set top_w 4.0
set reset_w 2.0
set switch_l 0.13

# Floor plan in um
set pitch_x 10.4
set row_y {25.15 14.85 -14.85 -25.15}
set strip_edge 29.5

# P and N buses 6 um apart, so the two virtual grounds see little of each other
set bus_y {8.4 4.1 -4.1 -8.4}
set bus_names {TPP VGP VGN TPN}

# Capacitor rows, the lower one the point image of the upper one, so that every group of
# eight units has its centroid at the array centre. The centring capacitors take the centre
# column, P above and N below, so their own mismatch only moves the offset.
set row_pattern {SP IP SN IN SP IP SN IN CC IN SN IP SP IN SN IP SP}

# Strip offsets from the array edge in um
set join_u 1.0
set ptap_u 2.3
set nrow_u 4.0
set jog_u 5.2
set well_u {5.6 10.0}
set prow_u 7.4
set ntap_u 9.4
set edge_u 30.5
set tracks {VREFP VREFN VINP VINN GSP GSN OUTP OUTN}
array set track_u {VREFP 11.0 VREFN 12.0 VINP 14.0 VINN 15.0 GSP 19.0 GSN 22.0 OUTP 26.5 OUTN 29.5}
array set ext_u_of {TPP 11.0 TPN 12.0 VGP 13.0 VGN 14.0 VCMI 15.0}

# Shield tracks on VSS between the reference, input, gate and output groups. The bootstrapped
# gates keep 2.6 um from every neighbour, because their wire load takes charge from the boost
# capacitor: at minimum spacing it left the input switches barely on at ss_cold.
set shield_u {13.0 16.0 25.0 28.0}
set right_x 198.0

# Strip joins at the right end, in um from right_x. The bootstrapped gates are spaced out, and
# VSS runs between them and the outputs, since a gate's fall kicks any output beside it.
array set join_dx {VREFP 0.0 VREFN 0.7 VINP 1.4 VINN 2.1 GSP 3.8 GSN 5.5 VSS 7.2 OUTP 8.6 OUTN 10.0 VDD 10.7}
set right_end [expr {$right_x + $join_dx(VDD) + 0.3}]

drc off
snap internal
load array1
box values 0 0 0 0

source [file join [file dirname [info script]] draw.tcl]

# Make kit device cells
proc cap_cell {w l} {
    return [magic::gencell_makecell sg13g2::cap_cmim w $w l $l]
}
proc mos_cell {kind w up} {
    if {$up} { set contacts {topc 1 botc 0} } else { set contacts {topc 0 botc 1} }
    return [magic::gencell_makecell sg13g2::sg13_lv_$kind w $w l $::switch_l nf 1 {*}$contacts]
}

# Place sites, strips and tracks
proc site_x {column} { return [expr {$::pitch_x / 2.0 + ($column + 1) * $::pitch_x}] }
proc strip_y {side u} { return [expr {$side * ($::strip_edge + $u)}] }
proc track_y {side name} {
    if {[info exists ::track_u($name)]} {
        return [strip_y $side $::track_u($name)]
    }
    return [strip_y $side $::ext_u_of($name)]
}

set unit [cap_cell $unit_w $unit_l]
set centre [cap_cell $centre_w $centre_l]
set mimcc_half [expr {$unit_w / 2.0 - 0.2}]
set plate_half [expr {$unit_w / 2.0 + 0.6}]

# Draw the dummy ring, bridge its top plates and tie them to the metal5 frame
for {set column -1} {$column <= 17} {incr column} {
    foreach row {0 1 2 3} {
        if {$row == 1 || $row == 2} {
            if {$column != -1 && $column != 17} { continue }
        }
        place $unit [site_x $column] [lindex $row_y $row]
    }
}
set frame_l [expr {[site_x -1] - $plate_half}]
set frame_r [expr {[site_x 17] + $plate_half}]
set frame_t [expr {[lindex $row_y 0] + $plate_half}]
rect metal5 $frame_l [expr {[lindex $row_y 0] - $plate_half}] $frame_r $frame_t
rect metal5 $frame_l [expr {[lindex $row_y 3] - $plate_half}] $frame_r [expr {[lindex $row_y 3] + $plate_half}]
rect metal5 $frame_l [expr {-$frame_t}] [expr {[site_x -1] + $plate_half}] $frame_t
rect metal5 [expr {[site_x 17] - $plate_half}] [expr {-$frame_t}] $frame_r $frame_t
foreach row {0 3} {
    set y [lindex $row_y $row]
    for {set column -1} {$column < 17} {incr column} {
        set x0 [expr {[site_x $column] + $mimcc_half - 0.1}]
        set x1 [expr {[site_x [expr {$column + 1}]] - $mimcc_half + 0.1}]
        rect metal6 $x0 [expr {$y - 1.0}] $x1 [expr {$y + 1.0}]
        crect via5 [expr {([site_x $column] + [site_x [expr {$column + 1}]]) / 2.0}] $y 0.62 0.62
    }
}
foreach column {-1 17} {
    set x [site_x $column]
    foreach upper {0 1 2} {
        set y0 [expr {[lindex $row_y $upper] - $mimcc_half + 0.1}]
        set y1 [expr {[lindex $row_y [expr {$upper + 1}]] + $mimcc_half - 0.1}]
        rect metal6 [expr {$x - 1.0}] $y0 [expr {$x + 1.0}] $y1
    }
}

# Draw the array units. Every bottom plate leaves through the same tab and trunk under the
# dummy row; top-plate stubs end at their own bus.
set index(SP) 0
set index(SN) 0
set index(IP) 0
set index(IN) 0
foreach row {1 2} side {1 -1} {
    set y [lindex $row_y $row]
    for {set column 0} {$column <= 16} {incr column} {
        set x [site_x $column]
        set kind [lindex $row_pattern $column]
        if {$kind eq "CC"} {
            set kind [expr {$side > 0 ? "CCP" : "CCN"}]
            place $centre $x $y
            set plate [expr {$centre_l / 2.0 + 0.6}]
            set mimcc [expr {$centre_l / 2.0 - 0.2}]
        } else {
            place $unit $x $y
            set plate $plate_half
            set mimcc $mimcc_half
        }

        # take the bottom plate out through the gap
        set tab_y [expr {$y + $side * ($plate_half + 0.8)}]
        rect metal5 [expr {$x - 0.3}] [expr {$y + $side * ($plate - 0.1)}] [expr {$x + 0.3}] [expr {$tab_y + $side * 0.25}]
        crect via4 $x $tab_y 0.2 0.2
        rect metal4 [expr {$x - 0.15}] [expr {$tab_y - $side * 0.15}] [expr {$x + 0.15}] [expr {[strip_y $side $join_u] + $side * 0.15}]

        # drop the top plate onto its bus
        set stub_x [expr {$x - $side * 1.9}]
        set top [expr {$kind in {SP CCP} ? "TPP" : ($kind in {SN CCN} ? "TPN" : ($kind eq "IP" ? "VGP" : "VGN"))}]
        set bus [lindex $bus_y [lsearch $bus_names $top]]
        rect metal6 [expr {$stub_x - 1.0}] [expr {$y - $side * ($mimcc - 0.1)}] [expr {$stub_x + 1.0}] [expr {$bus - $side * 1.1}]
        crect via6 $stub_x $bus 1.9 1.9

        if {$kind in {SP SN IP IN}} {
            set unit_index $index($kind)
            incr index($kind)
        } else {
            set unit_index 0
        }
        lappend columns [list $side $x $kind $unit_index]
    }
}

# Run the top-plate buses along the channel
foreach y $bus_y name $bus_names {
    rect metal7 -22.0 [expr {$y - 1.1}] [site_x 17] [expr {$y + 1.1}]
}

# Place one bottom-plate switch and wire it to the join bar, a source bus and its gate
proc switch_to {side kind w x u source gate} {
    set up [expr {$side > 0}]
    set cell [mos_cell $kind $w $up]
    set y [strip_y $side $u]
    place $cell $x $y
    set half [expr {$w / 2.0}]
    set gate_u [expr {$u + $half + 0.22}]

    # drain to the join bar
    rect metal2 [expr {$x - 0.355}] $y [expr {$x - 0.155}] [strip_y $side [expr {$::join_u - 0.15}]]

    # source to its bus
    via via2 metal2 metal3 [expr {$x + 0.255}] $y
    set top_y [track_y $side $source]
    rect metal3 [expr {$x + 0.155}] $y [expr {$x + 0.355}] [expr {$top_y + $side * 0.15}]
    via via3 metal3 metal4 [expr {$x + 0.255}] $top_y

    # gate to a bus by a jog, or to the strip edge as a port
    set gate_y [strip_y $side $gate_u]
    if {[lsearch $::tracks $gate] >= 0} {
        set jog_y [strip_y $side $::jog_u]
        set gx [expr {$x - 0.6}]
        rect metal2 [expr {$x - 0.1}] $gate_y [expr {$x + 0.1}] [expr {$jog_y + $side * 0.1}]
        rect metal2 [expr {$gx - 0.1}] [expr {$jog_y - 0.1}] [expr {$x + 0.1}] [expr {$jog_y + 0.1}]
        set bus [track_y $side $gate]
        rect metal2 [expr {$gx - 0.1}] $jog_y [expr {$gx + 0.1}] $bus
        stack24 $gx $bus
    } else {
        set edge [strip_y $side $::edge_u]
        rect metal2 [expr {$x - 0.1}] $gate_y [expr {$x + 0.1}] $edge
        port_label $gate metal2 $x [expr {$edge - $side * 0.1}]
    }
}

# Draw the switch columns next to their plates
foreach entry $columns {
    lassign $entry side x kind i
    set left [expr {$x - $pitch_x / 2.0}]
    set join [strip_y $side $join_u]
    if {$kind in {IP IN}} {
        via via3 metal3 metal4 $x $join
        set bus [track_y $side [expr {$kind eq "IP" ? "OUTP" : "OUTN"}]]
        rect metal3 [expr {$x - 0.1}] $join [expr {$x + 0.1}] $bus
        via via3 metal3 metal4 $x $bus
        continue
    }

    # join the drains and stack down from the trunk
    rect metal2 [expr {$left + 1.245}] [expr {$join - 0.15}] [expr {$left + 7.245}] [expr {$join + 0.15}]
    stack24 $x $join

    switch $kind {
        SP {
            switch_to $side nmos $input_w [expr {$left + 1.6}] $nrow_u VINP GSP
            switch_to $side nmos $low_w [expr {$left + 3.6}] $nrow_u VREFN LO$i
            switch_to $side pmos $high_w [expr {$left + 7.4}] $prow_u VREFP HIB$i
        }
        SN {
            switch_to $side nmos $input_w [expr {$left + 1.6}] $nrow_u VINN GSN
            switch_to $side nmos $low_w [expr {$left + 3.6}] $nrow_u VREFN HI$i
            switch_to $side pmos $high_w [expr {$left + 7.4}] $prow_u VREFP LOB$i
        }
        CCP {
            switch_to $side nmos $low_w [expr {$left + 3.6}] $nrow_u VREFN P1
            switch_to $side pmos $high_w [expr {$left + 7.4}] $prow_u VREFP P2DB
        }
        CCN {
            switch_to $side nmos $low_w [expr {$left + 3.6}] $nrow_u VREFN P2D
            switch_to $side pmos $high_w [expr {$left + 7.4}] $prow_u VREFP P1B
        }
    }
}

# Draw the substrate and well ties, the wells and the buses of each strip
foreach side {1 -1} {
    set y [strip_y $side $ptap_u]
    rect psd -24.0 [expr {$y - 0.3}] $right_end [expr {$y + 0.3}]
    rect psc -23.8 [expr {$y - 0.15}] [expr {$right_end - 0.2}] [expr {$y + 0.15}]
    rect metal1 -24.0 [expr {$y - 0.25}] $right_end [expr {$y + 0.25}]
    rect nwell 0.0 [strip_y $side [lindex $well_u 0]] [expr {$frame_r + 0.85}] [strip_y $side [lindex $well_u 1]]
    set y [strip_y $side $ntap_u]
    rect nsd 0.5 [expr {$y - 0.3}] [expr {$frame_r + 0.35}] [expr {$y + 0.3}]
    rect nsc 0.7 [expr {$y - 0.15}] [expr {$frame_r + 0.15}] [expr {$y + 0.15}]
    rect metal1 0.5 [expr {$y - 0.25}] $right_end [expr {$y + 0.25}]
    foreach name $tracks {
        set y [track_y $side $name]
        set x0 [expr {$name in {OUTP OUTN} && $side > 0 ? -23.0 : [site_x 0] - $pitch_x / 2.0}]
        rect metal4 $x0 [expr {$y - 0.2}] $right_end [expr {$y + 0.2}]
    }
    foreach u $shield_u {
        set y [strip_y $side $u]
        rect metal4 [expr {[site_x 0] - $pitch_x / 2.0}] [expr {$y - 0.2}] $right_end [expr {$y + 0.2}]
        via via3 metal3 metal4 [expr {$right_x + $join_dx(VSS)}] $y
    }
}

# Join the two strips at the right end and tie the dummy frame to VSS
foreach name [concat $tracks VDD VSS] {
    set x [expr {$right_x + $join_dx($name)}]
    if {$name eq "VDD"} {
        set y [strip_y 1 $ntap_u]
    } elseif {$name eq "VSS"} {
        set y [strip_y 1 $ptap_u]
    } else {
        set y [track_y 1 $name]
    }
    rect metal3 [expr {$x - 0.15}] [expr {-$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    foreach end [list $y [expr {-$y}]] {
        if {$name in {VDD VSS}} {
            via via1 metal1 metal2 $x $end
            crect metal2 $x $end 0.2 0.75
            via via2 metal2 metal3 $x $end
        } else {
            via via3 metal3 metal4 $x $end
        }
    }
}
set x [expr {$right_x + $join_dx(VSS)}]
set y [strip_y 1 [lindex $shield_u end]]
rect metal3 [expr {$x - 0.15}] [expr {-$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
rect metal5 [expr {$frame_r - 0.1}] -0.4 [expr {$x + 0.4}] 0.4
crect via4 $x 0 0.2 0.2
crect metal4 $x 0 0.5 0.5
crect via3 $x 0 0.2 0.2

# Bring the top-plate buses to the left end of the top strip
set ext_u 6.5
foreach name {TPP TPN VGP VGN} x {-20.0 -16.2 -12.4 -8.6} {
    set bus [lindex $bus_y [lsearch $bus_names $name]]
    set y [track_y 1 $name]
    rect metal7 [expr {$x - 1.2}] [expr {$bus - 1.1}] [expr {$x + 1.2}] [expr {$bus + 1.1}]
    crect via6 $x $bus 1.9 1.9
    rect metal6 [expr {$x - 1.0}] [expr {$bus - 1.0}] [expr {$x + 1.0}] [expr {$y + 0.8}]
    crect via5 $x $y 0.62 0.62
    crect via4 $x $y 0.2 0.2
}
foreach name [array names ext_u_of] {
    set y [track_y 1 $name]
    rect metal4 -23.0 [expr {$y - 0.2}] -1.0 [expr {$y + 0.2}]
}

# Place a top-plate or reset switch with its drain and source on tracks
proc ext_switch {x w drain source} {
    set y [strip_y 1 $::ext_u]
    place [mos_cell nmos $w 1] $x $y
    foreach offset {-0.255 0.255} net [list $drain $source] {
        set px [expr {$x + $offset}]
        via via2 metal2 metal3 $px $y
        set top [track_y 1 $net]
        rect metal3 [expr {$px - 0.1}] $y [expr {$px + 0.1}] [expr {$top + 0.15}]
        via via3 metal3 metal4 $px $top
    }
    set gate_y [strip_y 1 [expr {$::ext_u + $w / 2.0 + 0.22}]]
    rect metal2 [expr {$x - 0.1}] $gate_y [expr {$x + 0.1}] [strip_y 1 9.3]
}

# Place the resets and top-plate switches, gates paired on shared ports
set ext_x {-22.0 -19.6 -17.2 -14.8 -12.4 -10.0}
ext_switch [lindex $ext_x 0] $reset_w OUTP OUTN
ext_switch [lindex $ext_x 1] $reset_w VGP VGN
ext_switch [lindex $ext_x 2] $top_w TPP VCMI
ext_switch [lindex $ext_x 3] $top_w TPN VCMI
ext_switch [lindex $ext_x 4] $top_w TPP VGP
ext_switch [lindex $ext_x 5] $top_w TPN VGN
foreach name {RSTI P1E P2} pair {0 2 4} {
    set x0 [lindex $ext_x $pair]
    set x1 [lindex $ext_x [expr {$pair + 1}]]
    set y [strip_y 1 9.2]
    rect metal2 [expr {$x0 - 0.1}] [expr {$y - 0.1}] [expr {$x1 + 0.1}] [expr {$y + 0.1}]
    port_label $name metal2 [expr {($x0 + $x1) / 2.0}] $y
}

# Label the ports on the rails and buses
port_label VDD metal1 [expr {$right_x - 1.0}] [strip_y 1 $ntap_u]
port_label VSS metal1 [expr {$right_x - 1.0}] [strip_y 1 $ptap_u]
foreach name $tracks {
    port_label $name metal4 [expr {$right_x - 1.0}] [track_y 1 $name]
}
port_label VCMI metal4 -2.0 [track_y 1 VCMI]
port_label VGP metal4 -2.0 [track_y 1 VGP]
port_label VGN metal4 -2.0 [track_y 1 VGN]

# Write the GDS
select top cell
puts "array1 bbox [box values]"
gds write build/layout/array1.gds
quit -noprompt
