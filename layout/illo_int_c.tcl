# illo_int_c layout from the sky130 device generators; writes build/layout/illo_int_c.gds

# slice sizes: width a unit, and length
set slice_in_w 0.42
set slice_in_l 14
set slice_pmir_w 0.42
set slice_pmir_l 2
set slice_pcas_w 3.36
set slice_pcas_l 2
set slice_nmir_w 0.42
set slice_nmir_l 3
set slice_ncas_w 1.68
set slice_ncas_l 2

# op-amp sizes, as W L and fingers
set amp_stack {16 16 1}
set amp_in {20 8 2}
set amp_deg {5.26 13 1}
set amp_lead {10.6 10.6 1}
set amp_load {6 6 1}
set amp_ldeg {48 20 1}
set amp_pref {4 4 1}
set amp_rdio {4 4 1}
set amp_out {12 4 1}
set amp_sink {8 2 1}
set amp_fref {8 16 1}
set amp_fdio {8 1 1}
set amp_fsrc {24 1 1}
set amp_fol {60 0.5 3}
set amp_cc {44.72 44.72}

# widest finger
set finger_max 80

set ports {vdd vss x xfb outp outn1 outn2 vcm vcm2 vdump vcasp vcasn tail iop tf t16 t8 t4 t2 t1}
set global_nets [concat $ports op]
set sensitive_nets {x xfb outp outn1 outn2 op}

# grid
set track_pitch 1.0
set spine_pitch 0.8
set channel_pitch 1.4
set tap_drop 1.0

drc off
set top illo_int_c
load $top -silent

proc um {x} { return [expr {int(round($x * 200.0))}] }

proc rect {layer x0 y0 x1 y1} {
    box values [um [expr {min($x0, $x1)}]] [um [expr {min($y0, $y1)}]] \
        [um [expr {max($x0, $x1)}]] [um [expr {max($y0, $y1)}]]
    paint $layer
}

proc via {level x y} {
    set half [dict get {1 0.13 2 0.14 3 0.16} $level]
    box values [um [expr {$x - $half}]] [um [expr {$y - $half}]] [um [expr {$x + $half}]] [um [expr {$y + $half}]]
    sky130::via${level}_draw
}

proc selected_bbox {layers} {
    select clear
    box values -1000000 -1000000 1000000 1000000
    if {$layers eq ""} { select area } else { select area $layers }
    set b [select bbox]
    select clear
    return [lmap v $b {expr {$v / 200.0}}]
}

# Width $w split into the fewest equal fingers, at least $least where each stays 0.42 um wide, of at
# most $wmax on a 10 nm grid
proc split_width {w wmax {least 1}} {
    set c [expr {int(round($w * 100))}]
    set cmax [expr {int(round($wmax * 100))}]
    foreach start [list $least 1] {
        for {set n $start} {$n <= $c} {incr n} {
            if {$c % $n == 0 && $c / $n <= $cmax && $c / $n >= 42} {
                return [list $n [expr {$c / $n / 100.0}]]
            }
        }
    }
    error "no finger split for W=$w"
}

# One finger from the kit's generator, kept as a cell of its own.
# Every finger is a device of its own, so that fingers of matched devices can be interleaved in a row;
# LVS merges the parallel fingers back into the schematic's device. Each one costs the benches netlist
# expansion time, so fingers are as wide as a row allows and split only for matching.
proc device_cell {type w l} {
    global geom top
    set name [string map {. p} "illo_${type}_w${w}_l${l}"]
    if {![info exists geom($name)]} {
        load $name -silent
        set params [dict merge [sky130::sky130_fd_pr__${type}_defaults] \
            [list w $w l $l nf 1 m 1 guard 0 topc 1 botc 0]]
        sky130::sky130_fd_pr__${type}_draw $params
        set all [selected_bbox ""]
        set diff [selected_bbox ndiff,pdiff]
        set gate [selected_bbox pc]
        dict set g x0 [lindex $all 0]
        dict set g x1 [lindex $all 2]
        dict set g y0 [lindex $all 1]
        dict set g y1 [lindex $all 3]
        dict set g dy0 [lindex $diff 1]
        dict set g dy1 [lindex $diff 3]
        dict set g gy [expr {([lindex $gate 1] + [lindex $gate 3]) / 2.0}]
        # source and drain contacts sit 0.145 um off the gate edge (the generator's gate_to_diffcont)
        dict set g sd [expr {$l / 2.0 + 0.145}]
        set geom($name) $g
        load $top -silent
    }
    return $name
}

# pfet in an n-well of its own, with well taps below and above the device tied to its body net
proc well_cell {type w l} {
    global geom top
    set device [device_cell $type $w $l]
    set name "${device}_well"
    if {![info exists geom($name)]} {
        set g $geom($device)
        load $name -silent
        box values 0 0 0 0
        getcell $device child 0 0 parent 0 0
        set taps [list [expr {[dict get $g dy0] - 0.7}] [expr {[dict get $g y1] + 0.5}]]
        foreach tap $taps {
            box values [um -1.3] [um [expr {$tap - 0.085}]] [um 0.6] [um [expr {$tap + 0.085}]]
            paint nsc
            rect li -1.38 [expr {$tap - 0.085}] 0.68 [expr {$tap + 0.085}]
            rect nsd -1.42 [expr {$tap - 0.205}] 0.72 [expr {$tap + 0.205}]
            rect mcon -1.085 [expr {$tap - 0.085}] -0.915 [expr {$tap + 0.085}]
            rect m1 -1.2 [expr {$tap - 0.13}] -0.8 [expr {$tap + 0.13}]
        }
        set x0 [expr {min([dict get $g x0], -1.42) - 0.4}]
        set x1 [expr {max([dict get $g x1], 0.72) + 0.4}]
        set y0 [expr {[lindex $taps 0] - 0.6}]
        set y1 [expr {[lindex $taps 1] + 0.6}]
        rect nwell $x0 $y0 $x1 $y1
        # wells on different nets stand 1.8 um apart
        dict set g x0 [expr {$x0 - 0.7}]
        dict set g x1 [expr {$x1 + 0.7}]
        dict set g y0 [expr {$y0 - 0.5}]
        dict set g y1 $y1
        dict set g taps $taps
        set geom($name) $g
        load $top -silent
    }
    return $name
}

# Fingers of a set of devices in one row, interleaved pass by pass and mirrored on every other pass
proc interleave {names nf} {
    set order {}
    for {set pass 0} {$pass < $nf} {incr pass} {
        if {$pass % 2} {
            lappend order {*}[lreverse $names]
        } else {
            lappend order {*}$names
        }
    }
    return $order
}

# Places one row of fingers with its tap below and its channel of tracks above.
# Every terminal is strapped straight up in metal2 to the track of its net in metal3.
proc draw_row {x y kind fingers} {
    global geom tracks track_pitch tap_drop sensitive_nets
    set straps {}
    set base [expr {$y + $tap_drop + 0.6}]
    foreach finger $fingers {
        if {[lindex $finger 0] eq "at"} continue
        set fg $geom([lindex $finger 0])
        set base [expr {max($base, $y + $tap_drop + 0.45 + [dict get $fg dy0] - [dict get $fg y0])}]
    }
    set cursor $x
    set top $base
    set columns {}
    set last -1e9
    set placed 0
    foreach finger [concat $fingers end] {
        if {[lindex $finger 0] in {at end}} {
            if {$placed} {
                lappend columns [expr {$cursor + 0.6}]
                set cursor [expr {$cursor + 1.37}]
                set placed 0
            }
            if {$finger eq "end"} break
            set cursor [lindex $finger 1]
            continue
        }
        set placed 1
        # a tap column at least every 20 um and at the end of a run, since the fingers are too
        # tall for the strips alone
        if {$cursor - $last > 20} {
            lappend columns [expr {$cursor + 0.685}]
            set cursor [expr {$cursor + 1.77}]
            set last $cursor
        }
        lassign $finger cell d g s b
        set fg $geom($cell)
        set ox [expr {$cursor - [dict get $fg x0]}]
        set oy [expr {$base - [dict get $fg dy0]}]
        box values 0 0 0 0
        getcell $cell child 0 0 parent [um $ox] [um $oy]
        set sd [dict get $fg sd]
        set mid [expr {$oy + ([dict get $fg dy0] + [dict get $fg dy1]) / 2.0}]
        lappend straps [list $d [expr {$ox - $sd}] $mid]
        lappend straps [list $s [expr {$ox + $sd}] $mid]
        lappend straps [list $g $ox [expr {$oy + [dict get $fg gy]}]]
        if {[dict exists $fg taps]} {
            foreach tap [dict get $fg taps] {
                lappend straps [list $b [expr {$ox - 1.0}] [expr {$oy + $tap}]]
            }
        }
        set top [expr {max($top, $oy + [dict get $fg y1])}]
        set cursor [expr {$cursor + [dict get $fg x1] - [dict get $fg x0] + 0.4}]
    }
    set right [expr {$cursor - 0.4}]

    # tap strips under and over the row, tied at their left ends
    set taps [list [expr {$y + $tap_drop}] [expr {$top + 0.6}]]
    foreach tap $taps {
        box values [um [expr {$x - 1.4}]] [um [expr {$tap - 0.085}]] [um $right] [um [expr {$tap + 0.085}]]
        if {$kind eq "n"} {
            sky130::subconn_draw
            set tapnet vss
        } else {
            paint nsc
            rect li [expr {$x - 1.48}] [expr {$tap - 0.085}] [expr {$right + 0.08}] [expr {$tap + 0.085}]
            rect nsd [expr {$x - 1.52}] [expr {$tap - 0.205}] [expr {$right + 0.12}] [expr {$tap + 0.205}]
            set tapnet vdd
        }
        rect mcon [expr {$x - 1.085}] [expr {$tap - 0.085}] [expr {$x - 0.915}] [expr {$tap + 0.085}]
        rect m1 [expr {$x - 1.2}] [expr {$tap - 0.13}] [expr {$x - 0.8}] [expr {$tap + 0.13}]
        lappend straps [list $tapnet [expr {$x - 1.0}] $tap]
    }
    foreach column $columns {
        set x0 [expr {$column - 0.085}]
        set x1 [expr {$column + 0.085}]
        set y0 [expr {[lindex $taps 0] - 0.085}]
        set y1 [expr {[lindex $taps 1] + 0.085}]
        box values [um $x0] [um $y0] [um $x1] [um $y1]
        if {$kind eq "n"} {
            sky130::subconn_draw
        } else {
            paint nsc
            rect li [expr {$x0 - 0.08}] $y0 [expr {$x1 + 0.08}] $y1
            rect nsd [expr {$x0 - 0.12}] [expr {$y0 - 0.12}] [expr {$x1 + 0.12}] [expr {$y1 + 0.12}]
        }
    }
    if {$kind eq "p"} {
        rect nwell [expr {$x - 1.9}] [expr {[lindex $taps 0] - 0.6}] [expr {$right + 0.4}] [expr {[lindex $taps 1] + 0.6}]
    }
    set top [expr {[lindex $taps 1] + 0.6}]

    # Channel: one metal3 track a net, with a free track on each side of x, op and the outputs.
    # The same net of slices side by side (u16_da, u8_da) shares one track height.
    set nets {}
    set keys {}
    foreach strap $straps {
        set net [lindex $strap 0]
        if {[lsearch -exact $nets $net] < 0} { lappend nets $net }
        set key [regsub {^u[0-9]+_} $net ""]
        if {[lsearch -exact $keys $key] < 0} { lappend keys $key }
    }
    set first [expr {$top + 0.9}]
    set track $first
    foreach key $keys {
        set lone [expr {[lsearch -exact $sensitive_nets $key] >= 0}]
        if {$lone && $track > $first} { set track [expr {$track + $track_pitch}] }
        set slot($key) $track
        set track [expr {$track + $track_pitch}]
        if {$lone} { set track [expr {$track + $track_pitch}] }
    }
    set end $track
    foreach net $nets {
        set track $slot([regsub {^u[0-9]+_} $net ""])
        set xs {}
        foreach strap $straps {
            lassign $strap n sx sy
            if {$n ne $net} continue
            lappend xs $sx
            via 1 $sx $sy
            rect m2 [expr {$sx - 0.1}] $sy [expr {$sx + 0.1}] $track
            via 2 $sx $track
        }
        set xl [tcl::mathfunc::min {*}$xs]
        set xr [tcl::mathfunc::max {*}$xs]
        # as tall as the via pads, so two close vias leave no notch
        rect m3 [expr {$xl - 0.19}] [expr {$track - 0.165}] [expr {$xr + 0.19}] [expr {$track + 0.165}]
        dict lappend tracks $net [list $track $xl $xr]
    }
    return [list $right [expr {$end - $track_pitch + 0.8}]]
}

# Nets that need a spine: those in more than one channel, and those of the level above
proc spine_nets {rows fixed} {
    global global_nets
    set count [dict create]
    foreach row $rows {
        lassign $row kind fingers
        set nets [list [expr {$kind eq "n" ? "vss" : "vdd"}]]
        foreach finger $fingers {
            if {[lindex $finger 0] eq "at"} continue
            lassign $finger cell d g s b
            lappend nets $d $g $s
            if {$b ne ""} { lappend nets $b }
        }
        foreach net [lsort -unique $nets] { dict incr count $net }
    }
    set out {}
    dict for {net n} $count {
        if {[dict exists $fixed $net]} continue
        if {$n > 1 || [lsearch -exact $global_nets $net] >= 0} { lappend out $net }
    }
    return [lsort $out]
}

# Width of the spine column of a block, so that a block with its spines on the left can be placed
proc spine_width {rows fixed} {
    global sensitive_nets spine_pitch
    set width 2.2
    foreach net [spine_nets $rows $fixed] {
        set width [expr {$width + $spine_pitch * ([lsearch -exact $sensitive_nets $net] >= 0 ? 5 : 1)}]
    }
    return $width
}

# Metal4 spines beside a block join the tracks of a net that runs in more than one channel;
# nets of the level above are carried up to the top channel. Sensitive nets keep two free
# columns on each side.
proc draw_spines {edge dir rows fixed local} {
    global tracks spines global_nets spine_pitch sensitive_nets
    set column [expr {$edge + $dir * 2.2}]
    set step [expr {$dir * $spine_pitch}]
    set nets [concat [spine_nets $rows $fixed] [dict keys $fixed]]
    foreach net $nets {
        if {[dict exists $local $net]} {
            set start [dict get $local $net]
            if {![info exists next($start)]} { set next($start) $start }
            set sx $next($start)
            set next($start) [expr {$sx + $spine_pitch}]
            dict set fixed $net [list $sx [lindex [lindex [dict get $tracks $net] 0] 0]]
        }
        set list [dict get $tracks $net]
        set is_global [expr {[lsearch -exact $global_nets $net] >= 0}]
        set lone [expr {[lsearch -exact $sensitive_nets $net] >= 0}]
        set ys {}
        if {[dict exists $fixed $net]} {
            lassign [dict get $fixed $net] sx low
            lappend ys $low
        } else {
            if {$lone} { set column [expr {$column + 2 * $step}] }
            set sx $column
            set column [expr {$column + $step}]
            if {$lone} { set column [expr {$column + 2 * $step}] }
        }
        foreach entry $list {
            lassign $entry ty xl xr
            rect m3 [expr {min($xl, $sx) - 0.21}] [expr {$ty - 0.15}] [expr {max($xr, $sx) + 0.21}] [expr {$ty + 0.15}]
            via 3 $sx $ty
            lappend ys $ty
        }
        lappend spines [list $net $sx [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys] $is_global]
    }
    set tracks {}
    return [expr {$column - $step}]
}

# Rows stacked from $y up with their spines on one side; returns the outer end of the spines and the top.
# Nets in $local have their spines in columns of their own, starting at the x given for each.
proc draw_block {x y rows fixed side {local {}}} {
    set width $x
    foreach row $rows {
        lassign $row kind fingers
        lassign [draw_row $x $y $kind $fingers] right y
        set width [expr {max($width, $right)}]
    }
    if {$side eq "right"} {
        return [list [draw_spines $width 1 $rows $fixed $local] $y]
    }
    return [list [draw_spines [expr {$x - 1.4}] -1 $rows $fixed $local] $y]
}

# Width of a row of fingers as draw_row places them
proc row_width {fingers} {
    global geom
    set width -0.4
    set last -1e9
    foreach finger $fingers {
        if {$width + 0.4 - $last > 20} {
            set width [expr {$width + 1.77}]
            set last [expr {$width + 0.4}]
        }
        set fg $geom([lindex $finger 0])
        set width [expr {$width + [dict get $fg x1] - [dict get $fg x0] + 0.4}]
    }
    return [expr {$width + 1.37}]
}

# Devices of a block: name type w l d g s nf (body taken from the row)
proc device_fingers {table names} {
    set out {}
    foreach name $names {
        lassign [dict get $table $name] type w l d g s nf
        set cell [device_cell $type $w $l]
        lappend out [list $cell $d $g $s {}]
    }
    return $out
}

# Rows of one transconductor slice of $units units, bottom up; $pins maps its ports to nets of the top
proc slice_rows {units tag pins} {
    global slice_in_w slice_in_l slice_pmir_w slice_pmir_l slice_pcas_w slice_pcas_l
    global slice_nmir_w slice_nmir_l slice_ncas_w slice_ncas_l finger_max
    set net [dict create]
    foreach local {da db sp1 sn1 pa_d pa_outp pa_feed pb_d pb_outn1 pb_outn2 pb_feed
                   na nb na_d na_outn1 na_outn2 nb_d nb_outp} {
        dict set net $local "${tag}_$local"
    }
    set net [dict merge $net $pins]
    set vss [dict get $net vss]
    set vdd [dict get $net vdd]
    proc n {name} {upvar net net; return [dict get $net $name]}

    # each pair device keeps two fingers for its common centroid, down to the 1-unit slice
    lassign [split_width [expr {$units * $slice_in_w}] $finger_max 2] nf_in w_in
    lassign [split_width [expr {$units * $slice_pmir_w}] $finger_max] nf_pm w_pm
    lassign [split_width [expr {$units * $slice_pcas_w}] $finger_max] nf_pc w_pc
    lassign [split_width [expr {$units * $slice_nmir_w}] $finger_max] nf_nm w_nm
    lassign [split_width [expr {$units * $slice_ncas_w}] $finger_max] nf_nc w_nc

    set in nfet_01v8_lvt
    set table [dict create \
        inp_0 [list $in $w_in $slice_in_l [n da] [n inp] [n sp1]] \
        inp_1 [list $in $w_in $slice_in_l [n sp1] [n inp] [n tail]] \
        inn_0 [list $in $w_in $slice_in_l [n db] [n inn] [n sn1]] \
        inn_1 [list $in $w_in $slice_in_l [n sn1] [n inn] [n tail]] \
        in_dummy [list $in $w_in $slice_in_l $vss $vss $vss] ]
    set p pfet_01v8_lvt
    foreach {name d g} {pa_diode pa_d da  pa_outp pa_outp da  pa_feed pa_feed da  pa_dummy vdd da
                        pb_diode pb_d db  pb_outn1 pb_outn1 db  pb_outn2 pb_outn2 db  pb_feed pb_feed db} {
        dict set table $name [list $p $w_pm $slice_pmir_l [n $d] [n $g] $vdd]
    }
    foreach {name d s} {pa_diode_cas da pa_d  pa_outp_cas outp pa_outp  pa_feed_cas na pa_feed
                        pb_diode_cas db pb_d  pb_outn1_cas outn1 pb_outn1  pb_outn2_cas outn2 pb_outn2
                        pb_feed_cas nb pb_feed} {
        dict set table $name [list $p $w_pc $slice_pcas_l [n $d] [n vcasp] [n $s]]
    }
    set nf nfet_01v8
    foreach {name d g} {na_diode na_d na  na_outn1 na_outn1 na  na_outn2 na_outn2 na
                        nb_diode nb_d nb  nb_outp nb_outp nb  nb_dummy vss nb} {
        dict set table $name [list $nf $w_nm $slice_nmir_l [n $d] [n $g] $vss]
    }
    foreach {name d s} {na_diode_cas na na_d  na_outn1_cas outn1 na_outn1  na_outn2_cas outn2 na_outn2
                        nb_diode_cas nb nb_d  nb_outp_cas outp nb_outp} {
        dict set table $name [list $nf $w_nc $slice_ncas_l [n $d] [n vcasn] [n $s]]
    }

    # input pair as a cross-coupled quad: inp and inn share one centre in both directions, a dummy at each end
    set rows {}
    lappend rows [list n [device_fingers $table [concat in_dummy [interleave {inp_0 inn_0} $nf_in] in_dummy]]]
    lappend rows [list n [device_fingers $table [concat in_dummy [interleave {inn_1 inp_1} $nf_in] in_dummy]]]

    # mirrors and cascodes interdigitated, a and b alternating
    lappend rows [list n [device_fingers $table \
        [interleave {na_diode nb_diode na_outn1 nb_outp na_outn2 nb_dummy} $nf_nm]]]
    lappend rows [list n [device_fingers $table \
        [interleave {na_diode_cas nb_diode_cas na_outn1_cas nb_outp_cas na_outn2_cas} $nf_nc]]]
    lappend rows [list p [device_fingers $table \
        [interleave {pa_diode_cas pb_diode_cas pa_outp_cas pb_outn1_cas pa_feed_cas pb_outn2_cas pb_feed_cas} $nf_pc]]]
    lappend rows [list p [device_fingers $table \
        [interleave {pa_diode pb_diode pa_outp pb_outn1 pa_feed pb_outn2 pa_dummy pb_feed} $nf_pm]]]
    return $rows
}

# Two-stage op-amp at ($x, $y), Cc under its rows
proc opamp {x y pins} {
    global amp_stack amp_in amp_deg amp_lead amp_load amp_ldeg amp_pref amp_rdio amp_out
    global amp_sink amp_fref amp_fdio amp_fsrc amp_fol amp_cc
    set net [dict create]
    foreach local {s1 s2 d1 dm mid ng p1 p2 q1 q2 bm t1 t2 sm pb oi sd fb} { dict set net $local "amp_$local" }
    set net [dict merge $net $pins]
    proc n {name} {upvar net net; return [dict get $net $name]}
    set vss [n vss]
    set vdd [n vdd]

    # Cc with its top plate on out; the spines of out and d1 run up from the plates' metal4
    lassign $amp_cc cw cl
    set cap [string map {. p} "illo_cap_mim_m3_1_w${cw}_l${cl}"]
    load $cap -silent
    sky130::sky130_fd_pr__cap_mim_m3_1_draw [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] \
        [list w $cw l $cl bconnect 0]]
    set m4 [selected_bbox m4]
    set plate [selected_bbox capm]
    load [set ::top] -silent
    set cx [expr {$x + 1.0 - [lindex $m4 0]}]
    set cy [expr {$y + 1.0 - [lindex $m4 1]}]
    box values 0 0 0 0
    getcell $cap child 0 0 parent [um $cx] [um $cy]
    set low [expr {$cy + [lindex $m4 3] - 0.5}]
    set fixed [dict create [n out] [list [expr {$cx + [lindex $plate 0] + 2.0}] $low] \
        [n d1] [list [expr {$cx + [lindex $m4 2] - 0.25}] $low]]
    set y [expr {$cy + [lindex $m4 3] + 1.5}]

    set table [dict create]
    proc add {name type size d g s {b ""}} {
        upvar table table
        lassign $size w l nf
        set fw [format %g [expr {round(100.0 * $w / $nf) / 100.0}]]
        dict set table $name [list $type $fw $l $d $g $s $nf $b]
    }
    set nmos nfet_01v8
    set nlvt nfet_01v8_lvt
    set plvt pfet_01v8_lvt
    add bias_a $nmos $amp_stack [n ibias] [n ibias] [n bm]
    add bias_b $nmos $amp_stack [n bm] [n ibias] $vss
    add tail1_a $nmos $amp_stack [n s1] [n ibias] [n t1]
    add tail1_b $nmos $amp_stack [n t1] [n ibias] $vss
    add tail2_a $nmos $amp_stack [n s2] [n ibias] [n t2]
    add tail2_b $nmos $amp_stack [n t2] [n ibias] $vss
    add sref_a $nmos $amp_stack [n pb] [n ibias] [n sm]
    add sref_b $nmos $amp_stack [n sm] [n ibias] $vss
    add sdio $nmos $amp_sink [n sd] [n sd] $vss
    foreach name {sink_a sink_b sink_c} { add $name $nmos $amp_sink [n oi] [n sd] $vss }
    add fref $nmos $amp_fref [n fb] [n ibias] $vss
    add in1 $nlvt $amp_in [n d1] [n inp] [n s1]
    add in2 $nlvt $amp_in [n dm] [n inn] [n s2]
    lassign $amp_in w l nf
    add in_dummy $nlvt [list [expr {double($w) / $nf}] $l 1] $vss $vss $vss
    add deg1 $nlvt $amp_deg [n s1] [n ng] [n mid]
    add deg2 $nlvt $amp_deg [n mid] [n ng] [n s2]
    add lead1 $nlvt $amp_lead [n s1] [n ng] [n s1]
    add lead2 $nlvt $amp_lead [n s2] [n ng] [n s2]
    add rdio $nlvt $amp_rdio [n ng] [n ng] [n mid]
    add load1 $plvt $amp_load [n d1] [n dm] [n p1] [n p1]
    add load2 $plvt $amp_load [n dm] [n dm] [n p2] [n p2]
    add fol $plvt $amp_fol $vss [n oi] [n out] [n out]
    add ldeg1a $plvt $amp_ldeg [n p1] $vss [n q1]
    add ldeg1b $plvt $amp_ldeg [n q1] $vss $vdd
    add ldeg2a $plvt $amp_ldeg [n p2] $vss [n q2]
    add ldeg2b $plvt $amp_ldeg [n q2] $vss $vdd
    add out $plvt $amp_out [n oi] [n d1] $vdd
    add fdio $plvt $amp_fdio [n fb] [n fb] $vdd
    add sfeed $plvt $amp_fdio [n sd] [n fb] $vdd
    add fsrc $plvt $amp_fsrc [n out] [n fb] $vdd
    foreach name {pref_a pref_b pref_c pref_d} { add $name $plvt $amp_pref [n pb] [n pb] $vdd }
    add rcopy $plvt $amp_pref [n ng] [n pb] $vdd

    # Tail stacks cross over between their two rows, so both tails see the same gradient.
    # The rows that touch d1 (input pair, load, output device) are stacked, so d1 stays short:
    # every 50 fF on it lags the integrator by about a quarter degree.
    set plan {
        n {{tail1_a tail2_a} {bias_a sref_a}}
        n {{tail2_b tail1_b} {bias_b sref_b}}
        n {{sink_a sdio sink_b sink_c} {fref}}
        n {{deg1 rdio deg2} {lead1 lead2}}
        n {{in_dummy} {in1 in2} {in_dummy}}
        n {{load1 load2} {fol}}
        p {{out} {fdio sfeed fsrc} {pref_a pref_b rcopy pref_c pref_d}}
        p {{ldeg1a ldeg2a ldeg1b ldeg2b}}
    }
    set rows {}
    foreach {kind groups} $plan {
        set fingers {}
        foreach group $groups {
            set nf [lindex [dict get $table [lindex $group 0]] 6]
            foreach name [interleave $group $nf] {
                lassign [dict get $table $name] type w l d g s nf b
                if {$b eq ""} {
                    lappend fingers [list [device_cell $type $w $l] $d $g $s {}]
                } else {
                    # body on the source, in a well of its own
                    lappend fingers [list [well_cell $type $w $l] $d $g $s $b]
                }
            }
        }
        lappend rows [list $kind $fingers]
    }
    return [draw_block $x $y $rows $fixed right]
}

set tracks {}
set spines {}
set y 3.0

# OTA2: the six slices side by side in shared rows, so that op and the outputs stay short.
# Each slice keeps its inner nets on spines of its own, just right of it.
set ota2 {}
set local {}
set x 3.0
foreach {units trim} {32 tf 16 t16 8 t8 4 t4 2 t2 1 t1} {
    set rows [slice_rows $units "u$units" [list vdd vdd vss vss inp op inn vcm2 outp outp outn1 outn1 \
        outn2 outn2 tail $trim vcasp vcasp vcasn vcasn]]
    set width 0
    foreach row $rows { set width [expr {max($width, [row_width [lindex $row 1]])}] }
    set own {}
    foreach net [spine_nets $rows {}] {
        if {[string match "u${units}_*" $net] || $net eq $trim} { lappend own $net }
    }
    foreach net $own { dict set local $net [expr {$x + $width + 2.2}] }
    if {$ota2 eq ""} {
        foreach row $rows { lappend ota2 [list [lindex $row 0] [list [list at $x]]] }
    }
    set merged {}
    foreach old $ota2 new $rows {
        lappend merged [list [lindex $old 0] [concat [lindex $old 1] [list [list at $x]] [lindex $new 1]]]
    }
    set ota2 $merged
    set x [expr {$x + $width + 2.2 + [llength $own] * $spine_pitch + 2.0}]
}
set ota2 [lmap row $ota2 { list [lindex $row 0] [concat [lindex $row 1] [list [list at $x]]] }]
lassign [draw_block 3.0 $y $ota2 {} right $local] right height

# op-amp next, its out spine at its left beside OTA2's op spine
lassign [opamp [expr {$right + 3.0}] $y {vdd vdd vss vss inp x inn vcm out op ibias iop}] right top_y
set height [expr {max($height, $top_y)}]

# OTA1 last, its spines on the left so that x meets the op-amp input at once
set ota1 [slice_rows 45 u45 {vdd vdd vss vss inp vcm inn xfb outp x outn1 vdump outn2 vdump tail tail
    vcasp vcasp vcasn vcasn}]
set x [expr {$right + 3.0 + [spine_width $ota1 {}]}]
lassign [draw_block $x $y $ota1 {} left] edge top_y
set height [expr {max($height, $top_y)}]
set right [lindex [selected_bbox ""] 2]

# top channel: one metal3 track a net, no longer than its spines need
# Every picofarad on x, the outputs and op lags the integrator, so the tracks stand 1.4 um apart and
# those nets never run side by side.
set channel_order {vss x vdd xfb vcm vdump outn1 vcasp outp vcasn outn2 vcm2 op iop tail tf t16 t8 t4 t2 t1}
set right [expr {$right + 1.0}]
set track [expr {$height + 2.0}]
foreach net $channel_order {
    set ty($net) $track
    set span($net) {}
    set track [expr {$track + $channel_pitch}]
}
lappend span(vss) -0.2
foreach spine $spines {
    lassign $spine net sx y0 y1 is_global
    if {$is_global} {
        set y1 $ty($net)
        via 3 $sx $y1
        lappend span($net) $sx
    }
    rect m4 [expr {$sx - 0.15}] $y0 [expr {$sx + 0.15}] $y1
}
foreach net $channel_order {
    set xl [expr {[tcl::mathfunc::min {*}$span($net)] - 0.21}]
    set xr [expr {max([tcl::mathfunc::max {*}$span($net)] + 0.21, $xl + 1.0)}]
    rect m3 $xl [expr {$ty($net) - 0.15}] $xr [expr {$ty($net) + 0.15}]
    set label_x($net) $xl
}
set index 1
foreach net $ports {
    set xl $label_x($net)
    box values [um $xl] [um [expr {$ty($net) - 0.15}]] [um [expr {$xl + 0.3}]] [um [expr {$ty($net) + 0.15}]]
    label $net c m3
    port make $index
    incr index
}

# guard ring round the block, tied to vss at the top left
set ring_top [expr {$track + 1.0}]
box values [um -1.0] [um -1.0] [um [expr {$right + 1.0}]] [um $ring_top]
sky130::subconn_guard_draw
rect mcon -0.085 [expr {$ring_top - 0.085}] 0.085 [expr {$ring_top + 0.085}]
rect m1 -0.2 [expr {$ring_top - 0.13}] 0.2 [expr {$ring_top + 0.13}]
via 1 0 $ring_top
rect m2 -0.1 $ty(vss) 0.1 $ring_top
via 2 0 $ty(vss)

file mkdir build/layout
gds write build/layout/illo_int_c.gds
quit -noprompt
