# Full OTA with CMFB, size 1.35

drc off
source [file join [file dirname [info script]] ntap.tcl]
units internal
snap internal
load ota_full -force
cellname delete "(UNNAMED)"

# Finger geometry
# Offsets are from the lower edge of the generated cell: gate pad, channel, strip centres.
set finger {
    n {device sky130_fd_pr__nfet_01v8 length 1 halfwidth 0.79 pitch 1.85 strip 0.645
       padbottom 0.05 padtop 0.28 padhalfwidth 0.48 channel 0.44 rail vss}
    p {device sky130_fd_pr__pfet_01v8_lvt length 0.6 halfwidth 0.77 pitch 1.45 strip 0.445
       padbottom 0.065 padtop 0.295 padhalfwidth 0.28 channel 0.5 rail vdd}
}

# Cell outline
# The centre line is x = 0 in every call below; the cell itself starts at x = 0.
set edge 15.4
set y 0

# Drawing helpers
proc area {x1 y1 x2 y2} {
    global edge
    box values {*}[lmap v [list [expr {$edge + min($x1, $x2)}] [expr {min($y1, $y2)}] \
        [expr {$edge + max($x1, $x2)}] [expr {max($y1, $y2)}]] { format %.3fum $v }]
}

proc rect {layer x1 y1 x2 y2} {
    area $x1 $y1 $x2 $y2
    paint $layer
}

proc hwire {layer x1 x2 y width} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2) - $h}] [expr {$y - $h}] [expr {max($x1, $x2) + $h}] [expr {$y + $h}]
}

proc vwire {layer x y1 y2 width} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {$x - $h}] $y1 [expr {$x + $h}] $y2
}

proc via {level x y} {
    set h [dict get {1 0.13 2 0.14 3 0.16} $level]
    area [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    sky130::via${level}_draw
}

proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
}

proc side {x} { expr {$x < -1e-6 ? "L" : ($x > 1e-6 ? "R" : "C")} }

# Metal2 tracks
# Each track is painted at the end, over every point that landed on it.
proc track {name y} {
    global level
    foreach part {"" .L .R} { set level($name$part) $y }
}

proc on {name x via} {
    global level users
    lappend users($name) $x
    via $via $x $level($name)
}

proc draw_tracks {} {
    global level users
    foreach name [array names users] {
        set xs $users($name)
        rect metal2 [expr {[tcl::mathfunc::min {*}$xs] - 0.18}] [expr {$level($name) - 0.2}] \
            [expr {[tcl::mathfunc::max {*}$xs] + 0.18}] [expr {$level($name) + 0.2}]
    }
}

# Crossover at the centre line
# Track a holds p on the left and n on the right, track b the reverse. The p jumper runs on
# metal3 and its mirror on metal4, so the two sides differ only in that layer.
proc cross {a gapa b gapb} {
    global level
    set ya $level($a)
    set yb $level($b)
    on $a.L -$gapa 2
    on $b.R $gapb 2
    on $a.R $gapa 2
    via 3 $gapa $ya
    on $b.L -$gapb 2
    via 3 -$gapb $yb
    if {$gapa > $gapb} {
        hwire metal3 -$gapa $gapb $ya 0.4
        vwire metal3 $gapb $ya $yb 0.4
        hwire metal4 $gapa -$gapb $ya 0.4
        vwire metal4 -$gapb $ya $yb 0.4
    } else {
        vwire metal3 -$gapa $ya $yb 0.4
        hwire metal3 -$gapa $gapb $yb 0.4
        vwire metal4 $gapa $ya $yb 0.4
        hwire metal4 $gapa -$gapb $yb 0.4
    }

    # Grow the landing pads to the metal3 minimum area, away from the other track and on both
    # sides, so that the p and n pads stay mirror images
    set away [expr {$yb > $ya ? 1 : -1}]
    foreach x [list -$gapa $gapa] {
        rect metal3 [expr {$x - 0.21}] [expr {$ya + 0.165 * $away}] [expr {$x + 0.21}] [expr {$ya - 0.435 * $away}]
    }
    foreach x [list -$gapb $gapb] {
        rect metal3 [expr {$x - 0.21}] [expr {$yb - 0.165 * $away}] [expr {$x + 0.21}] [expr {$yb + 0.435 * $away}]
    }
}

# Supply rail over a tap strip
proc rail {net y} {
    global edge
    area [expr {0.4 - $edge}] [expr {$y - 0.085}] [expr {$edge - 0.4}] [expr {$y + 0.085}]
    if {$net eq "vss"} {
        sky130::subconn_draw
    } else {
        ntap_draw
    }
    sky130::mcon_draw
    rect metal1 -$edge [expr {$y - 0.4}] $edge [expr {$y + 0.4}]
    area [expr {0.3 - $edge}] [expr {$y - 0.13}] [expr {$edge - 0.3}] [expr {$y + 0.13}]
    sky130::via1_draw
    pin $net metal2 -$edge [expr {$y - 0.4}] $edge [expr {$y + 0.4}]
}

# Device row
# Fingers sit at one pitch about the centre line with the drain on the inner strip, so the
# right half mirrors the left. Gates drop to tracks below (gatemap) or join in one bar per run
# of active fingers; drains rise to tracks above (drainmap); letters in diodes tie gate to drain.
proc row {name kind pattern widths gatetracks gatemap draintracks drainmap diodes} {
    global finger y level rows
    puts "ota_full: row $name $pattern"
    dict with finger $kind {}

    # Declare the gate tracks
    set at [expr {$y + 0.5}]
    foreach t $gatetracks {
        track $name.$t $at
        set at [expr {$at + 0.7}]
    }
    set base [expr {[llength $gatetracks] ? $at - 0.4 : $y + 0.35}]
    set band $y

    # Place the fingers
    set count [string length $pattern]
    set fingers {}
    set widest 0
    for {set i 0} {$i < $count} {incr i} {
        set letter [string index $pattern $i]
        set x [expr {($i - ($count - 1) / 2.0) * $pitch}]
        set w [dict get $widths $letter]
        set widest [expr {max($widest, $w)}]
        area [expr {$x - $halfwidth}] $base [expr {$x - $halfwidth}] $base
        magic::gencell sky130::$device ${name}_$i w $w l $length nf 1 guard 0 topc 0 botc 1
        lappend fingers [list $letter $x]
    }
    set bottom [expr {$base + $channel}]

    # Declare the drain tracks and draw the rail
    set at [expr {$bottom + $widest + 0.5}]
    foreach t $draintracks {
        track $name.$t $at
        set at [expr {$at + 0.7}]
    }
    set draintop [expr {$at - 0.7 + 0.13}]
    set railcentre [expr {$at - 0.7 + 0.9}]
    rail $rail $railcentre

    # Wire the strips, ties and gate drops
    foreach f $fingers {
        lassign $f letter x
        set half [side $x]
        set inward [expr {$half eq "R" ? -1 : 1}]
        set drain [expr {$x + $inward * $strip}]
        set source [expr {$x - $inward * $strip}]
        vwire metal1 $source $bottom $railcentre 0.23
        if {$letter eq "D"} {
            vwire metal1 $drain $bottom $railcentre 0.23
            rect metal1 [expr {$x - $strip - 0.115}] [expr {$base + $padbottom}] \
                [expr {$x + $strip + 0.115}] [expr {$bottom + 0.06}]
            continue
        }

        # Run a centre finger's drain strip as far as its source, so both sides see the same metal
        vwire metal1 $drain $bottom [expr {$half eq "C" ? $railcentre - 0.55 : $draintop}] 0.23
        set pick [expr {$half eq "R" ? 1 : 0}]
        on $name.[lindex [dict get $drainmap $letter] $pick] $drain 1
        if {[llength $gatetracks]} {
            vwire metal1 $x [expr {$level($name.[lindex $gatetracks 0]) - 0.13}] [expr {$base + $padtop}] 0.26
            on $name.[lindex [dict get $gatemap $letter] $pick] $x 1
        }
        if {[string first $letter $diodes] >= 0} {
            rect metal1 [expr {$x + $inward * ($padhalfwidth - 0.18)}] [expr {$base + $padbottom}] \
                [expr {$drain + $inward * 0.115}] [expr {$bottom + 0.06}]
        }
    }

    # Join the gates in bars
    if {![llength $gatetracks]} {
        set run {}
        foreach f [concat $fingers {{D 0}}] {
            lassign $f letter x
            if {$letter ne "D"} {
                lappend run $x
                continue
            }
            if {[llength $run]} {
                rect metal1 [expr {[lindex $run 0] - $padhalfwidth}] [expr {$base - 0.35}] \
                    [expr {[lindex $run end] + $padhalfwidth}] [expr {$base + $padtop}]
            }
            set run {}
        }
        track $name.bar [expr {$base - 0.17}]
    }

    dict set rows $name [dict create band $band rail $railcentre]
    set y [expr {$railcentre + 0.8}]
}

# Gate bar link: a metal2 stub from under a pad, for a trunk to land on
proc link {name x} {
    on $name.bar.[side $x] $x 1
}

# Vertical trunk on metal3, landing on the tracks named
proc trunk {x tracks} {
    global level top
    set ys {}
    foreach t $tracks {
        if {$t eq "top"} {
            lappend ys $top
        } else {
            on $t $x 2
            lappend ys $level($t)
        }
    }
    set y2 [tcl::mathfunc::max {*}$ys]
    if {"top" ni $tracks} { set y2 [expr {$y2 + 0.25}] }
    vwire metal3 $x [expr {[tcl::mathfunc::min {*}$ys] - 0.25}] $y2 0.5
}

# Drivers and detector: A drvp, B drvn, a detp, b detn
set narrow {D 1.35 A 1.35 B 1.35 a 1.35 b 1.35 P 1.35 N 1.35 R 1.35}
row N1 n DABBAabBAABD $narrow {gA gB} {A {gA.L gB.R} B {gB.L gA.R} a {gA.L gA.L} b {gA.R gA.R}} \
    {dA dB dC} {A {dA.L dB.R} B {dB.L dA.R} a {dC dC} b {dC dC}} {}
cross N1.gA 0.5 N1.gB 1.3
cross N1.dA 1.0 N1.dB 1.75

# Feedforward sinks: P sinkp, N sinkn, S sinkleg
row N2 n DPNNPSSNPPND {D 1.195 P 1.195 N 1.195 S 1.18} {} {} \
    {eA eB eC} {P {eA.L eB.R} N {eB.L eA.R} S {eC eC}} S
cross N2.eA 1.0 N2.eB 1.75

# Feedback sinks in a cross quad: P fbsinkp, N fbsinkn, R xref
row N3a n DPRND $narrow {} {} {fA fC} {P {fA.L fA.L} N {fA.R fA.R} R {fC fC}} {}
row N3b n DNDPD $narrow {} {} {hA hB} {P {hB.R hB.R} N {hB.L hB.L}} {}
cross N3b.hA 1.25 N3b.hB 0.45
foreach x {-1.85 1.85} {
    link N3a $x
    link N3b $x
}

# Loads and mirrors in two equal rows: L load, M mirror
set wide {D 3.685 L 3.685 M 3.685 C 3.685 F 3.685 A 3.685 B 3.685}
set pside DLMMLMLLMD
foreach name {P1a P1b} {
    row $name p $pside[string reverse $pside] $wide {} {} {T1 T2} {L {T1.L T1.R} M {T2.L T2.R}} L
}

# Detector loads and copies: L detload, C detcopy, F fbcopy
row P2 p DCLFLCCLFLCD $wide {} {} {kD kS kC} {L {kD kD} C {kS kS} F {kC kC}} L

# Feedback sources: A fbsrcp, B fbsrcn
row P3 p DABBABAABD $wide {} {} {mA mB} {A {mA.L mB.R} B {mB.L mA.R}} {}
cross P3.mA 0.4 P3.mB 1.2
foreach x {-5.075 5.075} { link P3 $x }

# Well and supply straps
puts "ota_full: well, straps and trunks"
set top [expr {[dict get $rows P3 rail] + 1.2}]
rect nwell -$edge [expr {[dict get $rows P1a band] - 0.2}] $edge [expr {[dict get $rows P3 rail] + 0.6}]
foreach x [list -$edge [expr {$edge - 0.8}]] {
    foreach layer {metal1 metal2} {
        foreach {first last} {N1 N3b P1a P3} {
            rect $layer $x [expr {[dict get $rows $first rail] - 0.4}] [expr {$x + 0.8}] [expr {[dict get $rows $last rail] + 0.4}]
        }
    }
}

# Draw the trunks, p side on the left
foreach s {L R} sign {-1 1} {
    trunk [expr {$sign * 2.6}] [list N1.dA.$s P1a.T1.$s P1b.T1.$s]
    trunk [expr {$sign * 3.4}] [list N2.eA.$s P1a.T2.$s P1b.T2.$s]
    trunk [expr {$sign * 4.2}] [list N1.dC P2.kD]
    trunk [expr {$sign * 5.0}] [list N2.eC P2.kS]
    trunk [expr {$sign * 5.8}] [list N3a.fC P2.kC P3.bar.$s top]
    trunk [expr {$sign * 6.6}] [list N3a.bar.$s N3b.bar.$s top]
    trunk [expr {$sign * 7.4}] [list N3a.fA.$s N3b.hA.$s P3.mA.$s top]
}

# Ports
puts "ota_full: ports"
foreach name {inp inn} sign {-1 1} {
    on N1.gA.[side $sign] [expr {$sign * 3.0}] 2
    pin $name metal3 [expr {$sign * 2.5}] 0 [expr {$sign * 3.5}] [expr {$level(N1.gA) + 0.2}]
}
foreach name {outp outn} sign {-1 1} {
    on P1a.T2.[side $sign] [expr {$sign * ($edge - 0.3)}] 2
    pin $name metal3 [expr {$sign * $edge}] [expr {$level(P1a.T2) - 0.3}] \
        [expr {$sign * ($edge - 0.6)}] [expr {$level(P1a.T2) + 0.3}]
}
foreach name {cmp cmc vcm vcm cmc cmn} x {-7.4 -5.8 -6.6 6.6 5.8 7.4} {
    pin $name metal3 [expr {$x - 0.25}] [expr {$top - 0.6}] [expr {$x + 0.25}] $top
}

draw_tracks

# Write the cell
select top cell
puts "ota_full: bounding box [lmap v [box values] { expr {$v * 0.005} }] um"
writeall force
gds write ota_full.gds
puts "ota_full: wrote ota_full.mag and ota_full.gds"
quit -noprompt
