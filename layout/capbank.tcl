# Capacitor bank layout

drc off
source [file join [file dirname [info script]] ntap.tcl]
load capbank -force
box 0 0 0 0

# Read the sizes from the generated netlist
# The finger widths are half the schematic w, which is the total of both fingers.
set netlist [open [file join [file dirname [info script]] .. cells capbank.spice]]
set text [read $netlist]
close $netlist

proc size {device key} {
    global text
    if {![regexp -line "^$device \[^\n\]* $key=(\[0-9.\]+)" $text -> value]} {
        error "capbank: no $key of $device in cells/capbank.spice"
    }
    return $value
}

set units {}
for {set k 1} {$k <= 7} {incr k} {
    lappend units $k [size XCP$k w] [size XCP$k l] \
        [expr {[size XMP${k}P w] / 2.0}] [expr {[size XMP${k}N w] / 2.0}]
}
set base_w [size XCP0 w]
set base_l [size XCP0 l]
set sense_w [size XCPS w]
set sense_l [size XCPS l]
foreach {device key value} [list XCN0 w $base_w XCN0 l $base_l XCNS w $sense_w XCNS l $sense_l] {
    if {[size $device $key] != $value} {
        error "capbank: $device $key differs from side p, so the sides cannot mirror"
    }
}

# Decoder strips of the t2, t1 and t0 columns: N left, N right, P left, P right.
# Net y is en_k_b and e is en_k; a and b join two neighbouring strips in place, c runs on a track.
set gates {
    1 {{vss y y a} {y vss a b} {y vss b vdd}}
    2 {{vss y y a} {y vss a vdd}}
    3 {{vss y y c} {y a c vdd} {a vss c vdd}}
    4 {{vss y y vdd}}
    5 {{y c vdd y} {c vss y a} {c vss a vdd}}
    6 {{y a vdd y} {a vss y vdd}}
    7 {{y a vdd y} {a b y vdd} {b vss vdd y}}
}
set inverter {vss e vdd e}

# row heights
set switch_nmos_y 1.6
set switch_pmos_y 3.9
set logic_nmos_y 2.2
set logic_pmos_y 3.45
set tie_y 2.71
set tracks(n) {c 0.84 y 1.34 e 1.84}
set tracks(p) {y 3.9 e 4.4 c 4.9}
set well {2.62 6.0}
set vdd_y 5.49

# centre line distances
set columns {-1.5 -0.5 0.5 1.5}
set y_link 2.4
set e_link 3.2
set exit_x 4.0
set gate_x 4.8
set spine_x 23.2
set unit_x 24.4
set mim_edge 34.2
set sense_gap 1.3
set tie_x 37.4
set vdd_x 38.1
set half 38.5

set side 1
set cells {}

# drawing helpers
proc um {value} {
    return [format %.3fum $value]
}

proc rect {layer x1 y1 x2 y2} {
    global side
    set a [expr {$side * $x1}]
    set b [expr {$side * $x2}]
    box [um [expr {min($a, $b)}]] [um [expr {min($y1, $y2)}]] [um [expr {max($a, $b)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc via {kind x y} {
    global side
    set size [dict get {mcon 0.085 via1 0.13 via2 0.14 via3 0.16} $kind]
    set x [expr {$side * $x}]
    box [um [expr {$x - $size}]] [um [expr {$y - $size}]] [um [expr {$x + $size}]] [um [expr {$y + $size}]]
    sky130::${kind}_draw
}

proc stack {x y kinds} {
    foreach kind $kinds {
        via $kind $x $y
    }
}

proc generate {type args} {
    global cells
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$type proto {*}$args
    set cell [instance list celldef proto]
    select cell proto
    delete
    select cell [getcell $cell 0 child 0 0 parent 0 0]
    set bbox [box values]
    delete
    select clear
    lappend cells $cell
    return [list $cell {*}[lmap v $bbox {expr {$v * 0.005}}]]
}

proc place {cell x y orient} {
    global side
    getcell $cell $orient child 0 0 parent [um [expr {$side * $x}]] [um $y]
    select clear
}

proc port {name layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
}

# generate device cells
puts "capbank: generating device cells"
set logic_nfet [lindex [generate nfet_01v8 w 0.42 l 0.15 nf 1 guard 0 topc 1 botc 0] 0]
set logic_pfet [lindex [generate pfet_01v8 w 0.84 l 0.15 nf 1 guard 0 topc 0 botc 1] 0]
foreach {k w l pmos_finger nmos_finger} $units {
    set mim($k) [generate cap_mim_m3_1 w $w l $l]
    set pfet($k) [generate pfet_01v8_lvt w $pmos_finger l 0.35 nf 2 guard 0 topc 0 botc 1]
    set nfet($k) [generate nfet_01v8_lvt w $nmos_finger l 0.15 nf 2 guard 0 topc 0 botc 1]
}
set mim(0) [generate cap_mim_m3_1 w $base_w l $base_l]
set mim(s) [generate cap_mim_m3_1 w $sense_w l $sense_l]

# Stack the rows so that neighbouring bottom plates keep the 1.2 um of capm.2b.
set y 0
foreach {k w l pmos_finger nmos_finger} $units {
    set row($k) $y
    set y [expr {$y + $l + 1.7}]
}
set base_bottom [expr {$y + 0.85}]
set top [expr {$base_bottom + $base_l + 0.8}]

# The sensing MIMs sit inside the bases with their contacts facing the centre line, where m joins
# them. Their plates keep sense_gap from the base plates.
set sense_outer [expr {$mim_edge - $base_w - 0.4 - $sense_gap}]
set sense_inner [expr {$sense_outer - $sense_w}]
set sense_y [expr {$base_bottom + $base_l - $sense_l / 2}]
set m_x [expr {$sense_inner - 1.16}]

# draw rails, taps and wells
puts "capbank: rails"
foreach {k w l pmos_finger nmos_finger} $units {
    set base $row($k)
    rect metal1 -$half $base $half [expr {$base + 0.48}]
    box [um [expr {0.3 - $half}]] [um [expr {$base + 0.155}]] [um [expr {$half - 0.3}]] [um [expr {$base + 0.325}]]
    sky130::subconn_draw
    sky130::mcon_draw

    rect metal1 -$half [expr {$base + $vdd_y - 0.24}] $half [expr {$base + $vdd_y + 0.24}]
    box [um [expr {0.3 - $half}]] [um [expr {$base + $vdd_y - 0.085}]] [um [expr {$half - 0.3}]] [um [expr {$base + $vdd_y + 0.085}]]
    ntap_draw
    sky130::mcon_draw
    rect nwell -$half [expr {$base + [lindex $well 0]}] $half [expr {$base + [lindex $well 1]}]
}

# draw each decoder row
puts "capbank: decoder"
foreach {k w l pmos_finger nmos_finger} $units {
    set base $row($k)
    set row_gates [lrange [concat [dict get $gates $k] {{} {} {}}] 0 2]
    lappend row_gates $inverter
    set vias [dict create]

    for {set c 0} {$c < 4} {incr c} {
        set x [lindex $columns $c]
        if {[lindex $row_gates $c] eq {}} {
            continue
        }
        lassign [lindex $row_gates $c] n_left n_right p_left p_right
        place $logic_nfet $x [expr {$base + $logic_nmos_y}] 0
        place $logic_pfet $x [expr {$base + $logic_pmos_y}] 0

        # run strips to rails or tracks
        foreach {channel net offset} [list n $n_left -0.22 n $n_right 0.22 p $p_left -0.22 p $p_right 0.22] {
            set x_strip [expr {$x + $offset}]
            set band_edge [expr {$base + ($channel eq "n" ? 1.9 : 4.0)}]
            if {$net in {vss vdd}} {
                set y_end [expr {$base + ($net eq "vss" ? 0.4 : $vdd_y)}]
            } elseif {[dict exists $tracks($channel) $net]} {
                set y_end [expr {$base + [dict get $tracks($channel) $net]}]
                via via1 $x_strip $y_end
                dict lappend vias [list $channel $net] $x_strip
            } else {
                continue
            }
            rect metal1 [expr {$x_strip - 0.115}] $y_end [expr {$x_strip + 0.115}] $band_edge
        }

        # tie gates to the code line
        rect poly [expr {$x - 0.165}] [expr {$base + 2.6}] [expr {$x + 0.165}] [expr {$base + 2.8}]
        rect metal1 [expr {$x - 0.145}] [expr {$base + 2.415}] [expr {$x + 0.145}] [expr {$base + 3.005}]
        via via1 $x [expr {$base + $tie_y}]
        if {$c < 3} {
            via via2 $x [expr {$base + $tie_y}]
        } else {
            rect metal2 [expr {$x - 0.13}] [expr {$base + $tie_y - 0.15}] [expr {$y_link + 0.14}] [expr {$base + $tie_y + 0.15}]
            via via2 $y_link [expr {$base + $tie_y}]
        }
    }

    # join neighbouring strips in place
    for {set c 0} {$c < 2} {incr c} {
        set x1 [expr {[lindex $columns $c] + 0.105}]
        set x2 [expr {[lindex $columns [expr {$c + 1}]] - 0.105}]
        set left [lindex $row_gates $c]
        set right [lindex $row_gates [expr {$c + 1}]]
        if {[lindex $left 1] eq [lindex $right 0] && [lindex $left 1] in {a b}} {
            rect metal1 $x1 [expr {$base + 1.93}] $x2 [expr {$base + 2.16}]
        }
        if {[lindex $left 3] eq [lindex $right 2] && [lindex $left 3] in {a b}} {
            rect metal1 $x1 [expr {$base + 3.285}] $x2 [expr {$base + 3.515}]
        }
    }

    # Draw the channel tracks; en_k and en_k_b run on to both sides, the rest end at their last via.
    dict lappend vias {n y} $y_link
    dict lappend vias {p e} $e_link
    dict lappend vias {n e} -$exit_x $exit_x
    dict lappend vias {p y} -$exit_x $exit_x
    dict for {key places} $vias {
        lassign $key channel net
        set y [expr {$base + [dict get $tracks($channel) $net]}]
        set x1 [expr {[tcl::mathfunc::min {*}$places] - 0.13}]
        set x2 [expr {[tcl::mathfunc::max {*}$places] + 0.13}]
        rect metal2 $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
    }

    # link the channels
    foreach {x net} [list $y_link y $e_link e] {
        set y1 [expr {$base + [dict get $tracks(n) $net]}]
        set y2 [expr {$base + [dict get $tracks(p) $net]}]
        via via2 $x $y1
        via via2 $x $y2
        rect metal3 [expr {$x - 0.2}] [expr {$y1 - 0.2}] [expr {$x + 0.2}] [expr {$y2 + 0.2}]
    }
    foreach x [list -$exit_x $exit_x] {
        via via1 $x [expr {$base + [dict get $tracks(n) e]}]
        via via1 $x [expr {$base + [dict get $tracks(p) y]}]
    }
}

# run code lines from the bottom
set code_top [expr {$row(7) + $tie_y + 0.3}]
foreach name {t2 t1 t0} x [lrange $columns 0 2] {
    rect metal3 [expr {$x - 0.2}] 0 [expr {$x + 0.2}] $code_top
    port $name metal3 [expr {$x - 0.2}] 0 [expr {$x + 0.2}] 1.0
}

# mirror side n into side p
foreach side {-1 1} {
    puts "capbank: side [expr {$side < 0 ? "p" : "n"}]"
    set rotated [expr {$side < 0 ? "90h" : "90"}]
    set upright [expr {$side < 0 ? "h" : "0"}]
    set flipped [expr {$side < 0 ? "0" : "h"}]

    foreach {k w l pmos_finger nmos_finger} $units {
        set base $row($k)
        set y_nmos [expr {$base + $switch_nmos_y}]
        set y_pmos [expr {$base + $switch_pmos_y}]
        set y_enable [expr {$base + [dict get $tracks(n) e]}]
        set y_unit [expr {$y_pmos + 0.64}]

        # place the switch pair
        lassign $pfet($k) cell x1 y1 x2 y2
        set origin [expr {$gate_x - 0.065 - $y1}]
        place $cell $origin $y_pmos $rotated
        set pmos_end [expr {$origin + $y2 - 0.31}]
        lassign $nfet($k) cell x1 y1 x2 y2
        set origin [expr {$gate_x - 0.05 - $y1}]
        place $cell $origin $y_nmos $rotated

        # Widen the unused outer gate pad of the NMOS to the metal1 minimum area.
        rect metal1 [expr {$origin + $y2 - 0.28}] [expr {$y_nmos - 0.445}] [expr {$origin + $y2 - 0.05}] [expr {$y_nmos - 0.035}]

        # Join the two NMOS fingers in poly; the generator alternates their contacts at this length.
        rect poly [expr {$gate_x + 0.1}] [expr {$y_nmos - 0.315}] [expr {$gate_x + 0.28}] [expr {$y_nmos + 0.405}]

        # land enable lines on the pads
        rect metal1 $exit_x [expr {$y_pmos - 0.115}] [expr {$gate_x + 0.1}] [expr {$y_pmos + 0.115}]
        rect metal1 $gate_x [expr {$y_pmos - 0.475}] [expr {$gate_x + 0.23}] [expr {$y_pmos + 0.475}]
        rect metal1 $exit_x [expr {$y_enable - 0.115}] [expr {$gate_x + 0.1}] [expr {$y_enable + 0.115}]

        # strap NMOS to PMOS
        set x_node [expr {$gate_x + 1.6}]
        set x_unit [expr {$gate_x + 2.3}]
        via via1 $x_node $y_nmos
        via via1 $x_node $y_pmos
        rect metal2 [expr {$x_node - 0.15}] $y_nmos [expr {$x_node + 0.15}] $y_pmos
        foreach y [list [expr {$y_nmos - 0.48}] [expr {$y_nmos + 0.48}] [expr {$y_pmos - 0.64}] $y_unit] {
            via via1 $x_unit $y
        }
        rect metal2 [expr {$x_unit - 0.15}] [expr {$y_nmos - 0.48}] [expr {$x_unit + 0.15}] $y_unit

        # run nodes to spine and MIM
        rect metal1 [expr {$pmos_end - 0.2}] [expr {$y_pmos - 0.115}] [expr {$spine_x + 0.18}] [expr {$y_pmos + 0.115}]
        rect metal1 [expr {$pmos_end - 0.2}] [expr {$y_unit - 0.115}] [expr {$unit_x + 0.18}] [expr {$y_unit + 0.115}]
        foreach {x y} [list $spine_x $y_pmos $unit_x $y_unit] {
            stack $x $y {via1 via2 via3}
            rect metal3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
        }

        # place the unit MIM
        lassign $mim($k) cell
        place $cell [expr {$mim_edge - $w / 2 + 0.73}] [expr {$base + ($l + 1.7) / 2}] $upright
        rect metal4 [expr {$unit_x - 0.2}] [expr {$y_unit - 0.25}] [expr {$mim_edge - $w + 0.7}] [expr {$y_unit + 0.25}]

        # tie rails to the straps
        via via1 $tie_x [expr {$base + 0.24}]
        via via1 $vdd_x [expr {$base + $vdd_y}]
    }

    # place base MIM and port
    lassign $mim(0) cell
    place $cell [expr {$mim_edge - $base_w / 2 + 0.73}] [expr {$base_bottom + $base_l / 2}] $upright
    rect metal4 [expr {$spine_x - 0.5}] [expr {$row(1) + $switch_pmos_y - 0.3}] [expr {$spine_x + 0.5}] [expr {$base_bottom + 1.5}]
    rect metal4 [expr {$spine_x - 1.0}] [expr {$top - 1.8}] [expr {$spine_x + 1.0}] $top

    # place the sensing MIM and join its top plate to the base's
    lassign $mim(s) cell
    place $cell [expr {$sense_inner + $sense_w / 2 - 0.73}] $sense_y $flipped
    rect metal4 [expr {$sense_outer - 0.5}] [expr {$sense_y - 0.5}] [expr {$mim_edge - $base_w + 0.5}] [expr {$sense_y + 0.5}]

    # Strap q on metal4 over the bottom plate contacts, since other metal3 keeps 1.2 um from a bottom plate.
    rect metal4 [expr {$mim_edge + 1.16}] 0 [expr {$mim_edge + 1.64}] [expr {$base_bottom + 3.0}]

    # strap the rails
    rect metal2 [expr {$tie_x - 0.2}] 0 [expr {$tie_x + 0.2}] $top
    rect metal2 [expr {$vdd_x - 0.2}] [expr {$row(1) + $vdd_y - 0.24}] [expr {$vdd_x + 0.2}] [expr {$row(7) + $vdd_y + 0.24}]
}

# join the two sides' q straps and sensing plates
set side 1
rect metal4 [expr {-$mim_edge - 1.64}] 0 [expr {$mim_edge + 1.64}] 0.6
rect metal4 -$m_x [expr {$sense_y + $sense_l / 2 - 0.6}] $m_x $top

# label the ports
port p metal4 [expr {-$spine_x - 1.0}] [expr {$top - 1.8}] [expr {-$spine_x + 1.0}] $top
port n metal4 [expr {$spine_x - 1.0}] [expr {$top - 1.8}] [expr {$spine_x + 1.0}] $top
port vss metal1 -$half 0 $half 0.48
port vdd metal1 -$half [expr {$vdd_y - 0.24}] $half [expr {$vdd_y + 0.24}]
port q metal4 -1.0 0 1.0 0.6
port m metal4 -1.0 [expr {$top - 1.4}] 1.0 $top

select top cell
puts "capbank: bounding box [lmap v [box values] {expr {$v * 0.005}}] um"
puts "capbank: writing capbank.mag and capbank.gds"
writeall force capbank {*}$cells
gds write capbank.gds
quit -noprompt
