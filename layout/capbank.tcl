# Capacitor bank layout

drc off
source [file join [file dirname [info script]] ntap.tcl]
load capbank -force
box 0 0 0 0

# Read the sizes from the generated netlist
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

# Check that side n repeats side p, since one is drawn as the other's mirror image
foreach line [split $text \n] {
    if {[regexp {^X([CM])P(\S*) } $line -> kind name]} {
        set model [string range $line [string first sky130_fd_pr__ $line] end]
        if {![regexp -line "^X${kind}N$name \[^\n\]*" $text other] || ![string match "*$model" $other]} {
            error "capbank: X${kind}N$name differs from X${kind}P$name, so the sides cannot mirror"
        }
    }
}

set units {}
for {set k 1} {$k <= 7} {incr k} {
    lappend units $k [size XCP$k w] [size XCP$k l] [size XCP${k}F w] [size XCP${k}F l]
}
set base_w [size XCP0 w]
set base_l [size XCP0 l]
set share_w [size XCPB w]
set share_l [size XCPB l]
set sense_w [size XCPS w]
set sense_l [size XCPS l]

# Decoder strips of each column: N left, N right, P left, P right; the column's gate input comes first.
# Net y is en_k_b, a is a_k, ab is a_k_b and b is b_k; c runs on a track, and d, e, i and j join two
# neighbouring strips in place.
set gates {
    1 {{vss y y d} {y vss d e} {y vss e vdd}}
    2 {{vss y y d} {y vss d vdd}}
    3 {{vss y y c} {y d c vdd} {d vss c vdd}}
    4 {{vss y y vdd}}
    5 {{y c vdd y} {c vss y d} {c vss d vdd}}
    6 {{y d vdd y} {d vss y vdd}}
    7 {{y d vdd y} {d e y vdd} {e vss vdd y}}
}
set mode_gates {
    {mode {vss a vdd i}}
    {y {a vss i a}}
    {y {vss b b j}}
    {mode_b {b vss j vdd}}
    {a {ab vss ab vdd}}
}
set mode_inverter {{} {} {} {mode {vss mode_b vdd mode_b}}}

# row heights
# Keep the P tracks 0.55 um apart: Magic stretches a via pad by 0.085 um one way, and at 0.5 um the
# pads of a link and of a strip beside it come closer than the metal2 spacing.
set switch_nmos_y 1.6
set switch_pmos_y 3.9
set logic_nmos_y 2.2
set logic_pmos_y 3.45
set tie_y 2.71
set tracks(n) {c 0.84 b 0.84 y 1.34 ab 1.34 mode_b 1.34 a 1.84}
set tracks(p) {ab 3.9 y 4.45 mode_b 4.45 c 5.0 a 5.0 b 5.55}
set well {2.62 6.75}
set vdd_y 6.15
set least_pitch 7.5

# centre line distances
set first_column -4.5
set lines {t2 -4.5 t1 -3.5 t0 -2.5 mode -1.5 mode_b 1.5}
set links {y 0.0 a 3.0 ab 3.7 b 4.4 mode_b 1.5}
set exit_x 5.2
set gate_x 6.0
set node_x 7.6
set inner_x 8.3
set drop_x 9.0
set spine_x 24.4
set unit_x 25.6
set mode_edge 21.9
set mim_edge 35.4
set sense_gap 1.3
set tie_x 38.6
set vdd_x 39.3
set half 39.7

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

proc switch_cell {device type} {
    set nf [size $device nf]
    generate $type w [expr {[size $device w] / $nf}] l [size $device l] nf $nf guard 0 topc 0 botc 1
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

# Join the fingers of a turned NMOS in poly at its inner end, and widen its outer gate pads to the
# metal1 minimum area; the generator alternates the gate contacts between the two ends.
proc join_gates {inner outer y nf} {
    if {$nf < 2} {
        return
    }
    set top [expr {$y + 0.24 * ($nf - 1)}]
    set inner_low [expr {$top - 0.96 * (($nf - 1) / 2)}]
    set outer_low [expr {$top - 0.48 - 0.96 * (($nf - 2) / 2)}]
    rect poly [expr {$inner + 0.15}] [expr {2 * $y - $top - 0.075}] [expr {$inner + 0.33}] [expr {$top + 0.165}]
    rect metal1 [expr {$outer - 0.28}] [expr {$outer_low - 0.205}] [expr {$outer - 0.05}] [expr {$top - 0.275}]
    if {$nf > 2} {
        rect metal1 [expr {$inner + 0.05}] [expr {$inner_low - 0.145}] [expr {$inner + 0.28}] [expr {$top + 0.145}]
    }
}

# Place a turned NMOS switch under a bottom plate contact: its odd strips drop from the plate at
# x_w and its even strips join a q strap 0.6 um further out. Returns the inner end, the gate pad
# height and the top q strip height.
proc switch_at {name x_w y} {
    global rotated fet
    set nf [size XMP$name nf]
    lassign $fet($name) cell x1 y1 x2 y2

    # The strips of a one-finger device end at its poly cap, those of more fingers at a gate pad.
    set pitch [expr {$nf == 1 ? 0.44 : 0.48}]
    set origin [expr {$x_w + 0.85 - $y2 + ($nf == 1 ? 0.13 : 0.44)}]
    place $cell $origin $y $rotated
    join_gates [expr {$origin + $y1}] [expr {$origin + $y2}] $y $nf

    set x_q [expr {$x_w + 0.6}]
    for {set i 0} {$i <= $nf} {incr i} {
        set y_strip [expr {$y + $pitch * ($nf / 2.0 - $i)}]
        if {$i % 2} {
            stack $x_w $y_strip {via1 via2}
        } else {
            via via1 $x_q $y_strip
            set y_low $y_strip
        }
    }
    set y_top [expr {$y + $pitch * $nf / 2.0}]
    if {$y_low < $y_top} {
        rect metal2 [expr {$x_q - 0.15}] $y_low [expr {$x_q + 0.15}] $y_top
    }
    return [list [expr {$origin + $y1}] [expr {$y + 0.24 * ($nf - 1)}] $y_top]
}

# Land a gate line arriving on metal2 on the inner gate pad
proc gate_landing {inner y} {
    via via1 [expr {$inner - 0.35}] $y
    rect metal1 [expr {$inner - 0.35}] [expr {$y - 0.115}] [expr {$inner + 0.2}] [expr {$y + 0.115}]
}

# Place a transmission gate's turned PMOS over its NMOS with their gates at gate_x, land the gate
# lines from exit_x, and strap the odd strips to the node at node_x and the even ones to the inner
# node at inner_x. Returns the outer ends of the PMOS strips and of the NMOS.
proc gate_pair {name y_nmos y_pmos} {
    global fet gate_x exit_x node_x inner_x rotated
    set nf_n [size XMP${name}N nf]
    set nf_p [size XMP${name}P nf]

    # place the pair
    lassign $fet(${name}P) cell x1 y1 x2 y2
    set origin [expr {$gate_x - 0.065 - $y1}]
    place $cell $origin $y_pmos $rotated
    set pmos_end [expr {$origin + $y2 - 0.31}]
    lassign $fet(${name}N) cell x1 y1 x2 y2
    set origin [expr {$gate_x - 0.05 - $y1}]
    place $cell $origin $y_nmos $rotated
    join_gates [expr {$origin + $y1}] [expr {$origin + $y2}] $y_nmos $nf_n

    # land gate lines on the pads
    set y_enable [expr {$y_nmos + 0.24 * ($nf_n - 1)}]
    set pad [expr {0.32 * ($nf_p - 1) + 0.155}]
    rect metal1 $exit_x [expr {$y_pmos - 0.115}] [expr {$gate_x + 0.1}] [expr {$y_pmos + 0.115}]
    rect metal1 $gate_x [expr {$y_pmos - $pad}] [expr {$gate_x + 0.23}] [expr {$y_pmos + $pad}]
    rect metal1 $exit_x [expr {$y_enable - 0.115}] [expr {$gate_x + 0.1}] [expr {$y_enable + 0.115}]

    # strap NMOS to PMOS
    foreach {y pitch nf} [list $y_nmos 0.48 $nf_n $y_pmos 0.64 $nf_p] {
        for {set i 0} {$i <= $nf} {incr i} {
            via via1 [expr {$i % 2 ? $node_x : $inner_x}] [expr {$y + $pitch * ($nf / 2.0 - $i)}]
        }
    }
    rect metal2 [expr {$node_x - 0.15}] [expr {$y_nmos - 0.48 * ($nf_n / 2 - 1)}] [expr {$node_x + 0.15}] \
        [expr {$y_pmos + 0.64 * ($nf_p / 2 - 1)}]
    rect metal2 [expr {$inner_x - 0.15}] [expr {$y_nmos - 0.24 * $nf_n}] [expr {$inner_x + 0.15}] \
        [expr {$y_pmos + 0.32 * $nf_p}]
    return [list $pmos_end [expr {$origin + $y2}]]
}

# generate device cells
puts "capbank: generating device cells"
set logic_nfet [lindex [generate nfet_01v8 w 0.42 l 0.15 nf 1 guard 0 topc 1 botc 0] 0]
set logic_pfet [lindex [generate pfet_01v8 w 0.84 l 0.15 nf 1 guard 0 topc 0 botc 1] 0]
foreach {k w l mode_w mode_l} $units {
    set mim($k) [generate cap_mim_m3_1 w $w l $l]
    set mim(${k}F) [generate cap_mim_m3_1 w $mode_w l $mode_l]
    set fet(${k}P) [switch_cell XMP${k}P pfet_01v8_lvt]
    set fet(${k}N) [switch_cell XMP${k}N nfet_01v8_lvt]
    set fet(${k}F) [switch_cell XMP${k}F nfet_01v8_lvt]
}
set mim(0) [generate cap_mim_m3_1 w $base_w l $base_l]
set mim(B) [generate cap_mim_m3_1 w $share_w l $share_l]
set mim(S) [generate cap_mim_m3_1 w $sense_w l $sense_l]
set fet(BP) [switch_cell XMPBP pfet_01v8_lvt]
set fet(BN) [switch_cell XMPBN nfet_01v8_lvt]

# Stack the rows so that neighbouring bottom plates keep the 1.2 um of capm.2b.
# Every unit and base MIM sits 0.85 um above its row's base. The base MIM gets a row of its own,
# with the mode inverter, and the share of mode 0 tops the bank with its gate pair beneath it.
set y 0
foreach {k w l mode_w mode_l} $units {
    set row($k) $y
    set y [expr {$y + max($l + 1.7, $mode_l + 1.7, $least_pitch)}]
}
set row(base) $y
set row(share) [expr {$y + max($base_l + 1.7, $least_pitch)}]

# The share's gate pair has more fingers than a unit's, so its PMOS, well and vdd rail rise by the
# extra strips.
set rise_n [expr {0.48 * ([size XMPBN nf] - 2)}]
set rise [expr {$rise_n + 0.64 * ([size XMPBP nf] - 2)}]
set share_nmos_y [expr {$row(share) + $switch_nmos_y + $rise_n / 2}]
set share_pmos_y [expr {$row(share) + $switch_pmos_y + ($rise_n + $rise) / 2}]
set share_gate_y [expr {$share_nmos_y + 0.24 * ([size XMPBN nf] - 1)}]
set share_vdd [expr {$row(share) + $vdd_y + $rise}]

# The share's nodes leave its gate pair beneath it, and the MIM keeps the 1.34 um of capm.11 from
# their via stacks. The top edge stays 1.55 um above the MIM, so that the node wires that the node
# cell lands 1.3 um deep keep the 0.4 um of met4.5b from its plate.
set share_node_y [expr {$row(share) + 0.24}]
set share_inner_y [expr {$share_node_y + 0.6}]
set share_bottom [expr {$share_inner_y + 1.6}]
set top [expr {$share_bottom + $share_l + 1.55}]

# The sensing MIMs sit inside the share with their contacts facing the centre line, where m joins
# them. Their plates keep sense_gap from the share's plates.
set sense_outer [expr {$mim_edge - $share_w - 0.4 - $sense_gap}]
set sense_inner [expr {$sense_outer - $sense_w}]
set sense_y [expr {$share_bottom + $share_l - $sense_l / 2}]
set m_x [expr {$sense_inner - 1.16}]

# Check that each MIM fits its place: a mode-1 MIM leaves room for its top plate's tap beside b's
# drop, a unit MIM clears its node's via stack, and the share leaves the sensing pair apart.
foreach {k w l mode_w mode_l} $units {
    if {$mode_w > $mode_edge - $drop_x - 2.3} {
        error "capbank: XCP${k}F is $mode_w um wide, over the [expr {$mode_edge - $drop_x - 2.3}] um in front of the spine"
    }
    if {$w > $mim_edge - $unit_x - 1.6} {
        error "capbank: XCP$k is $w um wide, over the [expr {$mim_edge - $unit_x - 1.6}] um behind its node's stack"
    }
}
if {$m_x < 1.0} {
    error "capbank: XCPB is $share_w um wide, which leaves the sensing pair no room"
}

# draw rails, taps and wells
puts "capbank: rails"
foreach k {1 2 3 4 5 6 7 base share} {
    set base $row($k)
    rect metal1 -$half $base $half [expr {$base + 0.48}]
    box [um [expr {0.3 - $half}]] [um [expr {$base + 0.155}]] [um [expr {$half - 0.3}]] [um [expr {$base + 0.325}]]
    sky130::subconn_draw
    sky130::mcon_draw

    # lift the share's well and vdd rail over its gate pair
    set low [expr {$k eq "share" ? $base + $rise_n : $base}]
    set high [expr {$k eq "share" ? $base + $rise : $base}]
    rect metal1 -$half [expr {$high + $vdd_y - 0.24}] $half [expr {$high + $vdd_y + 0.24}]
    box [um [expr {0.3 - $half}]] [um [expr {$high + $vdd_y - 0.085}]] [um [expr {$half - 0.3}]] [um [expr {$high + $vdd_y + 0.085}]]
    ntap_draw
    sky130::mcon_draw
    rect nwell -$half [expr {$low + [lindex $well 0]}] $half [expr {$high + [lindex $well 1]}]
}

# draw each decoder row
puts "capbank: decoder"
foreach k {1 2 3 4 5 6 7 base} {
    set base $row($k)
    if {$k eq "base"} {
        set columns $mode_inverter
    } else {
        set columns {}
        foreach line {t2 t1 t0} strips [dict get $gates $k] {
            lappend columns [list $line $strips]
        }
        lappend columns {*}$mode_gates
    }
    set vias [dict create]

    for {set c 0} {$c < [llength $columns]} {incr c} {
        set x [expr {$first_column + $c}]
        lassign [lindex $columns $c] input strips
        if {$strips eq {}} {
            continue
        }
        lassign $strips n_left n_right p_left p_right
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

        # Tie the gates to their input: a line above the column, or a link beside it.
        rect poly [expr {$x - 0.165}] [expr {$base + 2.6}] [expr {$x + 0.165}] [expr {$base + 2.8}]
        rect metal1 [expr {$x - 0.145}] [expr {$base + 2.415}] [expr {$x + 0.145}] [expr {$base + 3.005}]
        via via1 $x [expr {$base + $tie_y}]
        if {[dict exists $lines $input]} {
            via via2 $x [expr {$base + $tie_y}]
        } else {
            set link [dict get $links $input]
            rect metal2 $x [expr {$base + $tie_y - 0.15}] $link [expr {$base + $tie_y + 0.15}]
            via via2 $link [expr {$base + $tie_y}]
        }
    }

    # join neighbouring strips in place
    for {set c 0} {$c < [llength $columns] - 1} {incr c} {
        set x1 [expr {$first_column + $c + 0.105}]
        set x2 [expr {$first_column + $c + 0.895}]
        set left [lindex $columns $c 1]
        set right [lindex $columns [expr {$c + 1}] 1]
        if {[lindex $left 1] eq [lindex $right 0] && [lindex $left 1] ni {vss vdd {}}} {
            rect metal1 $x1 [expr {$base + 1.93}] $x2 [expr {$base + 2.16}]
        }
        if {[lindex $left 3] eq [lindex $right 2] && [lindex $left 3] ni {vss vdd {}}} {
            rect metal1 $x1 [expr {$base + 3.285}] $x2 [expr {$base + 3.515}]
        }
    }

    # link each net that has strips in both channels
    dict for {net x} $links {
        if {![dict exists $vias [list n $net]] || ![dict exists $vias [list p $net]]} {
            continue
        }
        set y1 [expr {$base + [dict get $tracks(n) $net]}]
        set y2 [expr {$base + [dict get $tracks(p) $net]}]
        dict lappend vias [list n $net] $x
        dict lappend vias [list p $net] $x
        via via2 $x $y1
        via via2 $x $y2
        rect metal3 [expr {$x - 0.2}] [expr {$y1 - 0.2}] [expr {$x + 0.2}] [expr {$y2 + 0.2}]
    }

    # Draw the channel tracks; the switch gate lines run on to both sides, the rest end at their last via.
    if {$k ne "base"} {
        dict lappend vias {n a} -$exit_x $exit_x
        dict lappend vias {p ab} -$exit_x $exit_x
        dict lappend vias {p b} -$drop_x $drop_x
        foreach x [list -$exit_x $exit_x] {
            via via1 $x [expr {$base + [dict get $tracks(n) a]}]
            via via1 $x [expr {$base + [dict get $tracks(p) ab]}]
        }
    }
    dict for {key places} $vias {
        lassign $key channel net
        set y [expr {$base + [dict get $tracks($channel) $net]}]
        set x1 [expr {[tcl::mathfunc::min {*}$places] - 0.13}]
        set x2 [expr {[tcl::mathfunc::max {*}$places] + 0.13}]
        rect metal2 $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
    }
}

# Run the code and mode lines from the bottom; mode runs up to the share's PMOS gates and mode_b
# from the first row up to its NMOS gates.
set code_top [expr {$row(7) + $tie_y + 0.3}]
foreach {name y1 y2} [list t2 0 $code_top t1 0 $code_top t0 0 $code_top mode 0 [expr {$share_pmos_y + 0.3}] \
    mode_b [expr {$row(1) + $tie_y - 0.3}] [expr {$share_gate_y + 0.3}]] {
    set x [dict get $lines $name]
    rect metal3 [expr {$x - 0.2}] $y1 [expr {$x + 0.2}] $y2
}
foreach name {t2 t1 t0 mode} {
    set x [dict get $lines $name]
    port $name metal3 [expr {$x - 0.2}] 0 [expr {$x + 0.2}] 1.0
}

# run the share's gate tracks out to both sides
foreach y [list $share_pmos_y $share_gate_y] {
    rect metal2 [expr {-$exit_x - 0.13}] [expr {$y - 0.15}] [expr {$exit_x + 0.13}] [expr {$y + 0.15}]
    via via1 -$exit_x $y
    via via1 $exit_x $y
}
via via2 [dict get $lines mode] $share_pmos_y
via via2 [dict get $lines mode_b] $share_gate_y

# mirror side n into side p
foreach side {-1 1} {
    puts "capbank: side [expr {$side < 0 ? "p" : "n"}]"
    set rotated [expr {$side < 0 ? "90h" : "90"}]
    set upright [expr {$side < 0 ? "h" : "0"}]
    set flipped [expr {$side < 0 ? "0" : "h"}]

    foreach {k w l mode_w mode_l} $units {
        set base $row($k)
        set y_nmos [expr {$base + $switch_nmos_y}]
        set y_pmos [expr {$base + $switch_pmos_y}]
        set y_unit [expr {$y_pmos + 0.64}]

        # place the gate pair
        lassign [gate_pair $k $y_nmos $y_pmos] pmos_end nmos_end

        # run nodes to spine and MIM
        rect metal1 [expr {$pmos_end - 0.2}] [expr {$y_pmos - 0.115}] [expr {$spine_x + 0.18}] [expr {$y_pmos + 0.115}]
        rect metal1 [expr {$pmos_end - 0.2}] [expr {$y_unit - 0.115}] [expr {$unit_x + 0.18}] [expr {$y_unit + 0.115}]
        foreach {x y} [list $spine_x $y_pmos $unit_x $y_unit] {
            stack $x $y {via1 via2 via3}
            rect metal3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
        }

        # place the unit MIM
        lassign $mim($k) cell
        place $cell [expr {$mim_edge - $w / 2 + 0.73}] [expr {$base + 0.85 + $l / 2}] $upright
        rect metal4 [expr {$unit_x - 0.2}] [expr {$y_unit - 0.25}] [expr {$mim_edge - $w + 0.7}] [expr {$y_unit + 0.25}]

        # Place the mode-1 MIM over the PMOS, and tap its top plate from the PMOS node strip.
        lassign $mim(${k}F) cell
        place $cell [expr {$mode_edge - $mode_w / 2 + 0.73}] [expr {$base + 0.85 + $mode_l / 2}] $upright
        set x_top [expr {$mode_edge - $mode_w - 1.7}]
        stack $x_top $y_pmos {via1 via2 via3}
        rect metal3 [expr {$x_top - 0.25}] [expr {$y_pmos - 0.25}] [expr {$x_top + 0.25}] [expr {$y_pmos + 0.25}]
        rect metal4 [expr {$x_top - 0.25}] [expr {$y_pmos - 0.25}] [expr {$mode_edge - $mode_w + 0.7}] [expr {$y_pmos + 0.25}]

        # place its switch under the MIM contact
        lassign [switch_at ${k}F [expr {$mode_edge + 0.75}] $y_nmos] inner y_gate y_q
        if {$inner - 0.5 < $nmos_end} {
            error "capbank: XMP${k}F reaches the transmission-gate NMOS"
        }

        # bring b down from its track to the gate
        rect metal2 [expr {$drop_x - 0.15}] $y_gate [expr {$drop_x + 0.15}] [expr {$base + [dict get $tracks(p) b]}]
        rect metal2 $drop_x [expr {$y_gate - 0.15}] [expr {$inner - 0.35}] [expr {$y_gate + 0.15}]
        gate_landing $inner $y_gate

        # take q from the unit MIM's bottom plate
        rect metal2 [expr {$mode_edge + 1.35}] [expr {$y_q - 0.15}] [expr {$mim_edge + 0.75}] [expr {$y_q + 0.15}]
        via via2 [expr {$mim_edge + 0.75}] $y_q

        # tie rails to the straps
        via via1 $tie_x [expr {$base + 0.24}]
        via via1 $vdd_x [expr {$base + $vdd_y}]
    }

    # place the base MIM and join it to the spine
    set y_base [expr {$row(base) + 0.85 + $base_l / 2}]
    lassign $mim(0) cell
    place $cell [expr {$mim_edge - $base_w / 2 + 0.73}] $y_base $upright
    rect metal4 $spine_x [expr {$y_base - 0.25}] [expr {$mim_edge - $base_w + 0.7}] [expr {$y_base + 0.25}]
    via via1 $tie_x [expr {$row(base) + 0.24}]
    via via1 $vdd_x [expr {$row(base) + $vdd_y}]

    # place the share's gate pair and run its nodes out beneath it to the spine and the MIM
    gate_pair B $share_nmos_y $share_pmos_y
    foreach {x_strap x y} [list $node_x $spine_x $share_node_y $inner_x $unit_x $share_inner_y] {
        rect metal2 [expr {$x_strap - 0.15}] [expr {$y - 0.15}] [expr {$x_strap + 0.15}] $share_nmos_y
        rect metal2 [expr {$x_strap - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
        stack $x $y {via2 via3}
        rect metal3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    }
    via via1 $tie_x [expr {$row(share) + 0.24}]
    via via1 $vdd_x $share_vdd

    # place the share MIM with its top plate on the inner node
    lassign $mim(B) cell
    place $cell [expr {$mim_edge - $share_w / 2 + 0.73}] [expr {$share_bottom + $share_l / 2}] $upright
    rect metal4 [expr {$unit_x - 0.25}] [expr {$share_inner_y - 0.25}] [expr {$unit_x + 0.25}] [expr {$share_bottom + 1.0}]

    # place the sensing MIM
    lassign $mim(S) cell
    place $cell [expr {$sense_inner + $sense_w / 2 - 0.73}] $sense_y $flipped

    # The spine stops below the share's plate and climbs past it along the sensing plate's outer
    # edge, which it joins, to its pin on the top edge.
    rect metal4 [expr {$spine_x - 0.5}] [expr {$row(1) + $switch_pmos_y - 0.3}] [expr {$spine_x + 0.5}] [expr {$share_bottom - 0.3}]
    rect metal4 [expr {$sense_outer - 0.5}] [expr {$share_bottom - 1.3}] [expr {$spine_x + 0.5}] [expr {$share_bottom - 0.3}]
    rect metal4 [expr {$sense_outer - 0.5}] [expr {$share_bottom - 1.3}] [expr {$sense_outer + 0.5}] $top
    rect metal4 [expr {$sense_outer - 0.5}] [expr {$top - 1.3}] [expr {$spine_x + 0.5}] $top

    # Strap q on metal4 over the bottom plate contacts, since other metal3 keeps 1.2 um from a bottom plate.
    rect metal4 [expr {$mim_edge + 1.16}] 0 [expr {$mim_edge + 1.64}] [expr {$share_bottom + $share_l}]

    # strap the rails
    rect metal2 [expr {$tie_x - 0.2}] 0 [expr {$tie_x + 0.2}] $top
    rect metal2 [expr {$vdd_x - 0.2}] [expr {$row(1) + $vdd_y - 0.24}] [expr {$vdd_x + 0.2}] [expr {$share_vdd + 0.24}]
}

# Join the two sides' q straps and sensing plates. The q bar stays 0.4 um high to keep the
# metal4 spacing from the first mode-1 MIM's contact.
set side 1
rect metal4 [expr {-$mim_edge - 1.64}] 0 [expr {$mim_edge + 1.64}] 0.4
rect metal4 -$m_x [expr {$sense_y + $sense_l / 2 - 0.6}] $m_x $top

# label the ports
port p metal4 [expr {-$spine_x - 0.5}] [expr {$top - 1.3}] [expr {-$spine_x + 0.5}] $top
port n metal4 [expr {$spine_x - 0.5}] [expr {$top - 1.3}] [expr {$spine_x + 0.5}] $top
port vss metal1 -$half 0 $half 0.48
port vdd metal1 -$half [expr {$vdd_y - 0.24}] $half [expr {$vdd_y + 0.24}]
port q metal4 -1.0 0 1.0 0.4
port m metal4 -1.0 [expr {$top - 1.4}] 1.0 $top

select top cell
puts "capbank: bounding box [lmap v [box values] {expr {$v * 0.005}}] um"
puts "capbank: writing capbank.mag and capbank.gds"
writeall force capbank {*}$cells
gds write capbank.gds
quit -noprompt
