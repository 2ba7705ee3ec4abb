# Node cell: full OTA over its capacitor bank

drc off
units internal
snap internal
load ota_node -force
cellname delete "(UNNAMED)"

# Placement
# The bank is 79.4 um wide with its height set by its MIMs, the OTA 30.8 by 53.395 um, both
# centred on x = 0 with the bank below. The bank's node spines stand 24.4 um off the centre line,
# its vss and vdd straps 38.6 and 39.3 um.
set ota_half 15.4
set bank_half 39.7
set spine_x 24.4
set tie_x 38.6
set vdd_x 39.3

proc um {value} { format %.3fum $value }

proc rect {layer x1 y1 x2 y2} {
    box [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc via {level x y} {
    set h [dict get {2 0.14 3 0.16} $level]
    box [um [expr {$x - $h}]] [um [expr {$y - $h}]] [um [expr {$x + $h}]] [um [expr {$y + $h}]]
    sky130::via${level}_draw
}

proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
}

proc place {cell x y} {
    box [um $x] [um $y] [um $x] [um $y]
    getcell $cell
    set corners [lmap v [box values] { expr {$v * 0.005} }]
    puts "ota_node: $cell at $corners um"
    return $corners
}

# Place the bank and the OTA
puts "ota_node: placing the bank and the OTA"
set bank_top [lindex [place capbank -$bank_half 0] 3]
set gap_y [expr {$bank_top + 1.5}]
set ota_y [expr {$bank_top + 4.0}]
place ota_full -$ota_half $ota_y

# Join each side of the node, bank top plate to OTA input
# The node wires run on metal4 in the gap, mirror images of each other.
foreach name {inp inn} sign {-1 1} {
    set x_ota [expr {$sign * 3.0}]
    set x_bank [expr {$sign * $spine_x}]
    rect metal3 [expr {$x_ota - 0.5}] $gap_y [expr {$x_ota + 0.5}] [expr {$ota_y + 0.7}]
    via 3 $x_ota [expr {$gap_y + 0.5}]
    rect metal4 [expr {$x_ota - $sign * 0.5}] $gap_y [expr {$x_bank + $sign * 0.5}] [expr {$gap_y + 1.0}]
    rect metal4 [expr {$x_bank - 0.5}] [expr {$bank_top - 1.3}] [expr {$x_bank + 0.5}] [expr {$gap_y + 1.0}]
    pin $name metal4 [expr {$x_bank - 0.5}] $gap_y [expr {$x_bank + 0.5}] [expr {$gap_y + 1.0}]
}

# Join the supplies on both sides, so both halves see the same rails
# vss: the bank's metal2 strap up to the OTA's lowest vss rail, onto its metal2 edge strap.
# vdd: the bank's metal2 strap up to the OTA's lowest vdd rail.
# The bank's metal4 edge straps carry q, so vss joins on metal2.
puts "ota_node: supplies"
set vss_y [expr {$ota_y + 6.09}]
set vdd_y [expr {$ota_y + 29.19}]
foreach sign {-1 1} {
    rect metal2 [expr {$sign * ($tie_x - 0.2)}] [expr {$bank_top - 1.0}] [expr {$sign * ($tie_x + 0.2)}] [expr {$vss_y + 0.4}]
    rect metal2 [expr {$sign * 15.0}] [expr {$vss_y - 0.4}] [expr {$sign * ($tie_x + 0.2)}] [expr {$vss_y + 0.4}]
    rect metal2 [expr {$sign * ($vdd_x - 0.2)}] 55.0 [expr {$sign * ($vdd_x + 0.2)}] [expr {$vdd_y + 0.4}]
    rect metal2 [expr {$sign * 15.0}] [expr {$vdd_y - 0.4}] [expr {$sign * ($vdd_x + 0.2)}] [expr {$vdd_y + 0.4}]
}
pin vss metal2 [expr {$tie_x - 0.2}] [expr {$vss_y - 0.4}] [expr {$tie_x + 0.2}] [expr {$vss_y + 0.4}]
pin vdd metal2 [expr {$vdd_x - 0.2}] [expr {$vdd_y - 0.4}] [expr {$vdd_x + 0.2}] [expr {$vdd_y + 0.4}]

# Label the ports on the parts' own pins
puts "ota_node: ports"
foreach {name x} {t2 -4.5 t1 -3.5 t0 -2.5 mode -1.5} {
    pin $name metal3 [expr {$x - 0.2}] 0 [expr {$x + 0.2}] 1.0
}
pin q metal4 -1.0 0 1.0 0.4
pin m metal4 -1.0 [expr {$bank_top - 1.4}] 1.0 $bank_top
foreach {name x1 y1 x2 y2} {
    outp 0 27.99 0.6 28.59
    outn 30.2 27.99 30.8 28.59
    cmp 7.75 52.795 8.25 53.395
    cmn 22.55 52.795 23.05 53.395
    cmc 9.35 52.795 9.85 53.395
    vcm 8.55 52.795 9.05 53.395
} {
    pin $name metal3 [expr {$x1 - $ota_half}] [expr {$y1 + $ota_y}] [expr {$x2 - $ota_half}] [expr {$y2 + $ota_y}]
}

# Write the cell
select top cell
puts "ota_node: bounding box [lmap v [box values] { expr {$v * 0.005} }] um"
writeall force
gds write ota_node.gds
puts "ota_node: wrote ota_node.mag and ota_node.gds"
quit -noprompt
