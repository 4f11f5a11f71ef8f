# First integrator OTA

# Device sizes from cells/ota1.sch
set inv_p_w 0.6
set inv_n_w 0.3
set short_l 0.13
set bias_w 4.0
set bias_l 1.0
set tail_m 4
set pair_w 24.0
set pair_l 0.6
set pair_ng 4
set diode_w 5.0
set cross_w 5.0
set load_l 2.0
set out_n_w 32.0
set out_n_ng 4
set out_p_w 4.0
set out_p_m 8
set sense_switch_w 0.3
set refresh_switch_w 1.0
set park_w 0.3
set zero_w 1.0
set zero_l 3.6
set miller_w 19.0
set sense_cap_w 6.3
set refresh_cap_w 4.5

drc off
snap internal
load ota1
box values 0 0 0 0

source [file join [file dirname [info script]] draw.tcl]

# List row A devices, left to right: name kind w l drain gate source
set pair_f [expr {$pair_w / $pair_ng}]
set out_f [expr {$out_n_w / $out_n_ng}]
set row_a {}
foreach device [list \
        {MPDI pmos inv_p_w short_l PDB PD VDD} \
        {MPIB pmos park_w short_l IB PDB VDD} \
        {MPCM pmos park_w short_l CMG PDB VDD} \
        {MSB1PP pmos refresh_switch_w short_l IB P1B SBP} \
        {MSB2PP pmos refresh_switch_w short_l CMS P2B SBP} \
        {MSB2PN pmos refresh_switch_w short_l CMS P2B SBN} \
        {MSB1PN pmos refresh_switch_w short_l IB P1B SBN}] {
    lassign $device name kind w l d g s
    lappend row_a [list $name $kind [set $w] [set $l] $d $g $s]
}

# Put the tail around the IB diode and the output loads in common centroid
for {set i 0} {$i < $tail_m} {incr i} {
    if {$i == $tail_m / 2} { lappend row_a [list MB pmos $bias_w $bias_l IB IB VDD] }
    lappend row_a [list MT pmos $bias_w $bias_l TAIL IB VDD]
}
for {set i 0} {$i < $out_p_m} {incr i} {
    set first [expr {$i % 2 == 0 ? "P" : "N"}]
    set second [expr {$first eq "P" ? "N" : "P"}]
    lappend row_a [list M7$first pmos $out_p_w $bias_l OUT$first CMG VDD]
    lappend row_a [list M7$second pmos $out_p_w $bias_l OUT$second CMG VDD]
}

# Split the input pair into fingers in common centroid
set row_b {}
for {set i 0} {$i < $pair_ng} {incr i} {
    set first [expr {$i % 2 == 0 ? "P" : "N"}]
    set second [expr {$first eq "P" ? "N" : "P"}]
    lappend row_b [list M1$first pmos $pair_f $pair_l A$first IN$first TAIL]
    lappend row_b [list M1$second pmos $pair_f $pair_l A$second IN$second TAIL]
}

# Mirror the first-stage loads, second stage and nulling resistors about the row centre
set row_c {}
foreach device [list \
        {MNDI nmos inv_n_w short_l PDB PD VSS} \
        {MPAP nmos park_w short_l AP PD VSS} \
        {MPOP nmos park_w short_l OUTP PD VSS} \
        {MSA1P nmos sense_switch_w short_l SAP P1 VCMI} \
        {MSA2P nmos sense_switch_w short_l SAP P2 OUTP} \
        {MSB1P nmos refresh_switch_w short_l SBP P1 IB} \
        {MSB2P nmos refresh_switch_w short_l SBP P2 CMS}] {
    lassign $device name kind w l d g s
    lappend row_c [list $name $kind [set $w] [set $l] $d $g $s]
}
lappend row_c [list RZP rhigh $zero_w $zero_l AP ZP VSS]
for {set i 0} {$i < $out_n_ng / 2} {incr i} {
    lappend row_c [list M6P nmos $out_f $load_l OUTP AP VSS]
    lappend row_c [list M6N nmos $out_f $load_l OUTN AN VSS]
}
lappend row_c [list MXP nmos $cross_w $load_l AP AN VSS]
lappend row_c [list MDP nmos $diode_w $load_l AP AP VSS]
lappend row_c [list MDN nmos $diode_w $load_l AN AN VSS]
lappend row_c [list MXN nmos $cross_w $load_l AN AP VSS]
for {set i 0} {$i < $out_n_ng / 2} {incr i} {
    lappend row_c [list M6N nmos $out_f $load_l OUTN AN VSS]
    lappend row_c [list M6P nmos $out_f $load_l OUTP AP VSS]
}
lappend row_c [list RZN rhigh $zero_w $zero_l AN ZN VSS]
foreach device [list \
        {MSB2N nmos refresh_switch_w short_l SBN P2 CMS} \
        {MSB1N nmos refresh_switch_w short_l SBN P1 IB} \
        {MSA2N nmos sense_switch_w short_l SAN P2 OUTN} \
        {MSA1N nmos sense_switch_w short_l SAN P1 VCMI} \
        {MPON nmos park_w short_l OUTN PD VSS} \
        {MPAN nmos park_w short_l AN PD VSS}] {
    lassign $device name kind w l d g s
    lappend row_c [list $name $kind [set $w] [set $l] $d $g $s]
}

# Mirror the capacitors about the centre: name w top bottom
set caps [list \
        [list CCP $miller_w ZP OUTP] [list CFP $sense_cap_w CMS OUTP] [list CSP $refresh_cap_w SBP SAP] \
        [list CSN $refresh_cap_w SBN SAN] [list CFN $sense_cap_w CMS OUTN] [list CCN $miller_w ZN OUTN]]

# Floor plan in um
set track_pitch 0.8
set spine_pitch 0.8
set row_x 24.0

# Make a kit device cell
proc device_cell {kind w l} {
    if {$kind eq "rhigh"} {
        # bar 0 keeps the head contacts legal (CntB.h1)
        return [magic::gencell_makecell sg13g2::rhigh w $w l $l guard 0 bar 0]
    }
    # Leave the gate via of a narrow device to the script, because the generator puts it
    # closer to the drain and source vias than M2.b and V1.b allow.
    set gate_via [expr {$w < 0.5 ? 0 : 1}]
    return [magic::gencell_makecell sg13g2::sg13_lv_$kind w $w l $l nf 1 topc 1 botc 0 viagate $gate_via]
}

# Half width of a device slot from its centre to a drain or source pad
proc pad_offset {kind l} {
    if {$kind eq "rhigh"} { return 0.0 }
    return [expr {$l / 2.0 + 0.19}]
}

# Extent of a device above and below its origin
proc device_top {kind w l} {
    if {$kind eq "rhigh"} { return [expr {$l / 2.0 + 1.0}] }
    return [expr {$w / 2.0 + 0.35}]
}

proc device_bottom {kind w l} {
    if {$kind eq "rhigh"} { return [expr {$l / 2.0 + 1.0}] }
    return [expr {$w / 2.0 + 0.3}]
}

# List the nets of a row in order of first use
proc row_nets {row} {
    set nets {}
    foreach device $row {
        lassign $device name kind w l d g s
        foreach net [list $d $g $s] {
            if {$kind eq "rhigh" && $net eq $s} { continue }
            if {[lsearch $nets $net] < 0} { lappend nets $net }
        }
    }
    return $nets
}

# Draw one row with its track bank above, and return the bank with the row's extent
proc draw_row {row y tie_net} {
    global row_x track_pitch

    # place the slots and size the bank
    set x $row_x
    set top 0.0
    set bottom 0.0
    set slots {}
    foreach device $row {
        lassign $device name kind w l d g s
        set offset [pad_offset $kind $l]
        set x [expr {$x + $offset + 0.6}]
        if {$kind eq "rhigh"} { set x [expr {$x + 0.4}] }
        lappend slots [list $x $device]
        set x [expr {$x + $offset + 0.5}]
        if {$kind eq "rhigh"} { set x [expr {$x + 1.2}] }
        set top [expr {max($top, [device_top $kind $w $l])}]
        set bottom [expr {max($bottom, [device_bottom $kind $w $l])}]
    }
    set right [expr {$x + 1.0}]
    set nets [row_nets $row]
    if {[lsearch $nets $tie_net] < 0} { lappend nets $tie_net }
    set bank {}
    set track [expr {$y + $top + 1.0}]
    foreach net $nets {
        lappend bank $net $track
        set track [expr {$track + $track_pitch}]
    }
    array set track_of $bank

    # draw each device and its lines up to the bank
    foreach slot $slots {
        lassign $slot x device
        lassign $device name kind w l d g s
        place [device_cell $kind $w $l] $x $y
        if {$kind eq "rhigh"} {
            set head [expr {$l / 2.0 + 0.24}]
            via via2 metal2 metal3 $x [expr {$y + $head}]
            rect metal3 [expr {$x - 0.1}] [expr {$y + $head}] [expr {$x + 0.1}] [expr {$track_of($d) + 0.15}]
            via via3 metal3 metal4 $x $track_of($d)
            set side [expr {$x + 0.9}]
            rect metal2 [expr {$x - 0.1}] [expr {$y - $head - 0.1}] [expr {$side + 0.1}] [expr {$y - $head + 0.1}]
            rect metal2 [expr {$side - 0.1}] [expr {$y - $head}] [expr {$side + 0.1}] $track_of($g)
            stack24 $side $track_of($g)
            continue
        }
        set offset [pad_offset $kind $l]
        set pad_y [expr {$y - 0.095}]
        foreach sign {-1 1} net [list $d $s] {
            set px [expr {$x + $sign * $offset}]
            if {$w < 1.0} {
                rect metal1 [expr {$px - 0.1}] [expr {$pad_y - 0.5}] [expr {$px + 0.1}] $pad_y
                rect metal2 [expr {$px - 0.1}] [expr {$pad_y - 0.6}] [expr {$px + 0.1}] $pad_y
            }
            via via2 metal2 metal3 $px $pad_y
            rect metal3 [expr {$px - 0.1}] $pad_y [expr {$px + 0.1}] [expr {$track_of($net) + 0.15}]
            via via3 metal3 metal4 $px $track_of($net)
        }
        set gate_y [expr {$y + $w / 2.0 + 0.125}]
        if {$w < 0.5} {
            rect metal1 [expr {$x - 0.1}] $gate_y [expr {$x + 0.1}] [expr {$gate_y + 0.5}]
            set gate_y [expr {$gate_y + 0.45}]
            via via1 metal1 metal2 $x $gate_y
            crect metal1 $x $gate_y 0.3 0.3
        }
        set jog_y [expr {$gate_y + 0.55}]
        set gx [expr {$x - $offset - 0.5}]
        rect metal2 [expr {$x - 0.1}] $gate_y [expr {$x + 0.1}] [expr {$jog_y + 0.1}]
        rect metal2 [expr {$gx - 0.1}] [expr {$jog_y - 0.1}] [expr {$x + 0.1}] [expr {$jog_y + 0.1}]
        rect metal2 [expr {$gx - 0.1}] $jog_y [expr {$gx + 0.1}] $track_of($g)
        stack24 $gx $track_of($g)
    }

    # run the tracks from the spine to the row end
    foreach {net track} $bank {
        rect metal4 0.0 [expr {$track - 0.2}] $right [expr {$track + 0.2}]
    }
    return [list $bank [expr {$y - $bottom}] $right [expr {$track - $track_pitch}]]
}

# Tie a well or substrate stripe below a row to its track at the row end
proc tie_stripe {kind y x0 x1 track} {
    if {$kind eq "ptap"} {
        rect psd $x0 [expr {$y - 0.3}] $x1 [expr {$y + 0.3}]
        rect psc [expr {$x0 + 0.2}] [expr {$y - 0.15}] [expr {$x1 - 0.2}] [expr {$y + 0.15}]
    } else {
        rect nsd $x0 [expr {$y - 0.3}] $x1 [expr {$y + 0.3}]
        rect nsc [expr {$x0 + 0.2}] [expr {$y - 0.15}] [expr {$x1 - 0.2}] [expr {$y + 0.15}]
    }
    rect metal1 $x0 [expr {$y - 0.25}] $x1 [expr {$y + 0.25}]
    set x [expr {$x1 - 0.5}]
    via via1 metal1 metal2 $x $y
    crect metal2 $x $y 0.2 0.75
    via via2 metal2 metal3 $x $y
    rect metal3 [expr {$x - 0.1}] $y [expr {$x + 0.1}] [expr {$track + 0.15}]
    via via3 metal3 metal4 $x $track
}

# Draw the rows from the bottom: NMOS loads and second stage, input pair, PMOS loads and bias
set banks {}
set y_c 10.0
lassign [draw_row $row_c $y_c VSS] bank_c low_c right_c top_c
array set tc $bank_c
tie_stripe ptap [expr {$low_c - 0.8}] $row_x $right_c $tc(VSS)
lappend banks $bank_c

set y_b [expr {$top_c + 1.5 + $pair_f / 2.0 + 1.2}]
lassign [draw_row $row_b $y_b TAIL] bank_b low_b right_b top_b
array set tb $bank_b
set stripe_b [expr {$low_b - 0.6}]
tie_stripe ntap $stripe_b $row_x $right_b $tb(TAIL)
rect nwell [expr {$row_x - 0.5}] [expr {$stripe_b - 0.6}] [expr {$right_b + 0.3}] [expr {$y_b + $pair_f / 2.0 + 0.8}]
lappend banks $bank_b

set y_a [expr {$top_b + 2.5 + $out_p_w / 2.0 + 1.2}]
lassign [draw_row $row_a $y_a VDD] bank_a low_a right_a top_a
array set ta $bank_a
set stripe_a [expr {$low_a - 0.6}]
tie_stripe ntap $stripe_a $row_x $right_a $ta(VDD)
rect nwell [expr {$row_x - 0.5}] [expr {$stripe_a - 0.6}] [expr {$right_a + 0.3}] [expr {$y_a + $out_p_w / 2.0 + 0.8}]
lappend banks $bank_a

# Draw the capacitor bank and row above the PMOS rows
set cap_nets {}
foreach cap $caps {
    foreach net [lrange $cap 2 3] {
        if {[lsearch $cap_nets $net] < 0} { lappend cap_nets $net }
    }
}
set track [expr {$top_a + 2.0}]
set bank_k {}
foreach net $cap_nets {
    lappend bank_k $net $track
    set track [expr {$track + $track_pitch}]
}
array set tk $bank_k
set plate_low [expr {$track + 2.5}]
set x $row_x
foreach cap $caps {
    lassign $cap name w top bottom
    set half [expr {$w / 2.0 + 0.6}]
    set xc [expr {$x + $half}]
    set yc [expr {$plate_low + $half}]
    place [magic::gencell_makecell sg13g2::cap_cmim w $w l $w] $xc $yc
    set offset [expr {min(1.5, $w / 2.0 - 1.02)}]

    # drop the bottom plate to its track
    set bx [expr {$xc - $offset}]
    rect metal5 [expr {$bx - 0.3}] [expr {$tk($bottom) - 0.2}] [expr {$bx + 0.3}] [expr {$yc - $half + 0.1}]
    crect via4 $bx $tk($bottom) 0.2 0.2

    # bring the top plate over the edge and down through metal5 to its track
    set tx [expr {$xc + $offset}]
    set v5 [expr {$yc - $half - 1.2}]
    rect metal6 [expr {$tx - 0.82}] [expr {$v5 - 0.65}] [expr {$tx + 0.82}] [expr {$yc - $w / 2.0 + 0.3}]
    crect via5 $tx $v5 0.62 0.62
    rect metal5 [expr {$tx - 0.31}] [expr {$tk($top) - 0.2}] [expr {$tx + 0.31}] [expr {$v5 + 0.31}]
    crect via4 $tx $tk($top) 0.2 0.2
    set x [expr {$x + 2.0 * $half + 2.0}]
}
set right_k $x
foreach {net track} $bank_k {
    rect metal4 0.0 [expr {$track - 0.2}] $right_k [expr {$track + 0.2}]
}
lappend banks $bank_k

# Join the banks by one metal5 spine line a net
set spine_x 1.0
foreach bank $banks {
    foreach {net track} $bank {
        lappend reach($net) $track
    }
}
foreach net [lsort [array names reach]] {
    set ys [lsort -real $reach($net)]
    if {[llength $ys] < 2} { continue }
    rect metal5 [expr {$spine_x - 0.2}] [expr {[lindex $ys 0] - 0.2}] [expr {$spine_x + 0.2}] [expr {[lindex $ys end] + 0.2}]
    foreach y $ys {
        crect via4 $spine_x $y 0.2 0.2
    }
    set spine_x [expr {$spine_x + $spine_pitch}]
}

# Label the ports on the tracks
foreach {net bank} [list VDD ta PD ta OUTP ta OUTN ta IB ta P1B ta P2B ta CMS ta CMG ta \
        INP tb INN tb VSS tc VCMI tc P1 tc P2 tc] {
    set y [set ${bank}($net)]
    port_label $net metal4 [expr {$row_x - 2.0}] $y
}

# Write the GDS
select top cell
puts "ota1 bbox [box values]"
gds write build/layout/ota1.gds
quit -noprompt
