# Pump cell layout

# Every size here is the schematic's (xschem/pump.sch); coordinates are in um,
# with the cell's axis of symmetry at x = 0.
set flying_w 29.6
set flying_cols 6
set flying_rows 5
set reservoir_l 20.85
set reservoir_rows 2
set nmos_w 1
set pmos_w 2
set gate_l 0.35

# Convert um to Magic's internal grid (0.005 um)
proc grid {x} { return [expr {round($x * 200)}] }

proc area {x1 y1 x2 y2} {
    box values [grid $x1] [grid $y1] [grid $x2] [grid $y2]
}

proc draw {layer x1 y1 x2 y2} {
    area $x1 $y1 $x2 $y2
    paint $layer
}

# Paint a via centred on (x, y) with a pad of each metal it joins
proc via {type x y} {
    set layers [dict get {mcon {li m1} via1 {m1 m2} via2 {m2 m3} via3 {m3 m4}} $type]
    set pad [expr {$type eq "mcon" ? 0.2 : 0.3}]
    set cut [expr {$type eq "mcon" ? 0.085 : 0.2}]
    foreach layer $layers { draw $layer [expr {$x - $pad}] [expr {$y - $pad}] [expr {$x + $pad}] [expr {$y + $pad}] }
    draw $type [expr {$x - $cut}] [expr {$y - $cut}] [expr {$x + $cut}] [expr {$y + $cut}]
}

# Place a MOS switch centred on (x, y)
proc place_switch {name model w x y} {
    set half_y [expr {$w / 2.0 + ($model eq "pfet" ? 1.095 : 1.05)}]
    box values [grid [expr {$x - 500}]] [grid $y] [grid [expr {$x - 500}]] [grid $y]
    magic::gencell sky130::sky130_fd_pr__${model}_01v8_lvt $name w $w l $::gate_l nf 1
    select cell $name
    move to [grid [expr {$x - 1.155}]] [grid [expr {$y - $half_y}]]
}

# Place a MIM array with its metal3 lower left corner at (x, y); mirror flips it left to right
proc mim_array {name w l cols rows x y mirror} {
    box values [grid [expr {$x - 900}]] [grid $y] [grid [expr {$x - 900}]] [grid $y]
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w $w l $l nx $cols ny $rows bconnect 0
    select cell $name
    if {$mirror} { sideways }
    move to [grid $x] [grid [expr {$y - 0.6}]]
}

file delete -force pump.mag pump.gds
load pump
cellname delete (UNNAMED)
snap internal
puts "pump: drawing with the kit's device generators"

# Array geometry from the generator: unit pitch, plate extent, top plate column strips
set array_w [expr {$flying_cols * ($flying_w + 1.86) + ($flying_cols - 1) * 1.2}]
set flying_h [expr {$flying_rows * ($flying_w + 0.4) + ($flying_rows - 1) * 1.2}]
set reservoir_h [expr {$reservoir_rows * ($reservoir_l + 0.4) + ($reservoir_rows - 1) * 1.2}]
set inner 10.0
set outer [expr {$inner + $array_w}]
set reservoir_top -12.0
set reservoir_bottom [expr {$reservoir_top - $reservoir_h}]

# Column strip x of a left array, counted from its outer edge
proc strip_x {i} {
    return [expr {-$::outer + 0.2 + $::flying_w / 2.0 + $i * ($::flying_w + 3.06)}]
}

# Flying capacitors and the two reservoir halves, mirrored about x = 0
puts "pump: capacitor arrays"
mim_array CF1 $flying_w $flying_w $flying_cols $flying_rows -$outer 0 0
mim_array CF2 $flying_w $flying_w $flying_cols $flying_rows $inner 0 1
mim_array CRES1 $flying_w $reservoir_l $flying_cols $reservoir_rows -$outer $reservoir_bottom 0
mim_array CRES2 $flying_w $reservoir_l $flying_cols $reservoir_rows $inner $reservoir_bottom 1

# Join each array's bottom plates into one metal3 plate; the reservoir's spans the axis
draw m3 -$outer 0 -$inner $flying_h
draw m3 $inner 0 $outer $flying_h
draw m3 -$outer $reservoir_bottom $outer $reservoir_top

# Join the top plate strips: f1, f2 under the flying arrays, VPUMP above the reservoir
puts "pump: top plate bars"
for {set i 0} {$i < $flying_cols} {incr i} {
    foreach side {-1 1} {
        set x [expr {$side * [strip_x $i]}]
        draw m4 [expr {$x - 0.26}] -2.0 [expr {$x + 0.26}] -0.5
        draw m4 [expr {$x - 0.26}] [expr {$reservoir_top + 0.5}] [expr {$x + 0.26}] -10.0
    }
}
draw m4 -$outer -4.0 -4.5 -2.0
draw m4 4.5 -4.0 $outer -2.0
draw m4 -$outer -10.0 $outer -8.0

# Switches: NMOS above PMOS on each side, each pair cross-driven from the other side
puts "pump: switches"
set device_x 2.0
set spine_x 5.0
set tap_x 8.0
set pmos_y 4.0
set nmos_y 13.0
place_switch MN1 nfet $nmos_w -$device_x $nmos_y
place_switch MN2 nfet $nmos_w $device_x $nmos_y
place_switch MP1 pfet $pmos_w -$device_x $pmos_y
place_switch MP2 pfet $pmos_w $device_x $pmos_y

# Wire each side as the mirror of the other. The offsets from a device centre are the
# generator's nf = 1 geometry: inner diffusion contact edge 0.205, guard ring 0.89,
# gate contact half width 0.155, gate contacts 0.16 (NMOS) and 0.205 (PMOS) past the channel.
foreach side {-1 1} {
    set dx [expr {$side * $device_x}]
    set sx [expr {$side * $spine_x}]
    set tx [expr {$side * $tap_x}]

    # Drop the flying node from its top plate bar to the spine
    via via3 $sx -3.0
    draw m3 [expr {$sx - 0.3}] -3.3 [expr {$sx + 0.3}] -0.7
    via via2 $sx -1.0
    draw m2 [expr {$sx - 0.3}] -1.3 [expr {$sx + 0.3}] 0.7
    via via1 $sx 0.4
    draw m1 [expr {$sx - 0.25}] 0.1 [expr {$sx + 0.25}] [expr {$nmos_y + 0.25}]

    # Join the outer diffusions of both switches to the spine
    set x1 [expr {$dx + $side * 0.205}]
    set x2 [expr {$sx + $side * 0.25}]
    foreach y [list $nmos_y $pmos_y] {
        draw m1 [expr {min($x1, $x2)}] [expr {$y - 0.25}] [expr {max($x1, $x2)}] [expr {$y + 0.25}]
    }

    # Run the gate column from the NMOS lower gate contact to the PMOS upper one
    draw m1 [expr {$dx - 0.155}] [expr {$pmos_y + $pmos_w / 2.0 + 0.205}] [expr {$dx + 0.155}] [expr {$nmos_y - $nmos_w / 2.0 - 0.16}]

    # Grow the unused gate contacts to the metal1 minimum area
    draw m1 [expr {$dx - 0.155}] [expr {$nmos_y + $nmos_w / 2.0 + 0.16}] [expr {$dx + 0.155}] [expr {$nmos_y + $nmos_w / 2.0 + 0.5}]
    draw m1 [expr {$dx - 0.155}] [expr {$pmos_y - $pmos_w / 2.0 - 0.55}] [expr {$dx + 0.155}] [expr {$pmos_y - $pmos_w / 2.0 - 0.205}]

    # Tie the NMOS guard ring to the reservoir's VSS plate
    set ring_x [expr {$dx + $side * 0.89}]
    set ring_y [expr {$nmos_y + $nmos_w / 2.0 + 0.3}]
    via mcon $ring_x $ring_y
    draw m1 [expr {min($ring_x, $tx)}] [expr {$ring_y - 0.25}] [expr {max($ring_x, $tx)}] [expr {$ring_y + 0.25}]
    via via1 $tx $ring_y
    draw m2 [expr {$tx - 0.3}] [expr {$ring_y - 1.1}] [expr {$tx + 0.3}] $ring_y
    via via2 $tx [expr {$ring_y - 0.8}]
    draw m3 [expr {$tx - 0.5}] [expr {$reservoir_top - 1.0}] [expr {$tx + 0.5}] [expr {$ring_y + 0.3}]

    # Tie the PMOS guard ring to the VPUMP bar across the inner diffusions
    via mcon [expr {$dx - $side * 0.89}] $pmos_y
}

# Cross the gates: f1 to the right pair, f2 to the left pair, equal lengths one track apart
puts "pump: gate crossings"
set f1_y 8.4
set f2_y 9.4
draw m2 [expr {-$spine_x - 0.3}] [expr {$f1_y - 0.2}] [expr {$device_x + 0.3}] [expr {$f1_y + 0.2}]
via via1 -$spine_x $f1_y
via via1 $device_x $f1_y
draw m2 [expr {-$device_x - 0.3}] [expr {$f2_y - 0.2}] [expr {$spine_x + 0.3}] [expr {$f2_y + 0.2}]
via via1 $spine_x $f2_y
via via1 -$device_x $f2_y

# VIN across the NMOS inner diffusions, VPUMP across the PMOS inner diffusions and down to its bar
set inner_x [expr {$device_x - 0.205}]
draw m1 -$inner_x [expr {$nmos_y - 0.25}] $inner_x [expr {$nmos_y + 0.25}]
draw m1 -$inner_x [expr {$pmos_y - 0.25}] $inner_x [expr {$pmos_y + 0.25}]
via via1 0 $pmos_y
draw m2 -0.3 [expr {$pmos_y - 1.1}] 0.3 $pmos_y
via via2 0 [expr {$pmos_y - 0.8}]
draw m3 -0.3 [expr {$pmos_y - 1.9}] 0.3 [expr {$pmos_y - 0.8}]
via via3 0 [expr {$pmos_y - 1.6}]
draw m4 -0.5 -9.0 0.5 [expr {$pmos_y - 1.3}]

# Label the ports on metal
puts "pump: ports"
set ports [list \
    VIN   m1 [list -0.3 [expr {$nmos_y - 0.2}] 0.3 [expr {$nmos_y + 0.2}]] \
    VSS   m3 [list -1.0 [expr {$reservoir_top - 2.0}] 1.0 [expr {$reservoir_top - 1.0}]] \
    c1    m3 [list -$outer 70.0 [expr {-$outer + 2.0}] 72.0] \
    c2    m3 [list [expr {$outer - 2.0}] 70.0 $outer 72.0] \
    VPUMP m4 [list -1.0 -9.8 1.0 -8.2]]
set index 1
foreach {name layer rect} $ports {
    area {*}$rect
    label $name center $layer
    port make $index
    incr index
}

# Label the flying nodes too, so that benches can probe them
area [expr {-$outer + 2.0}] -3.8 [expr {-$outer + 4.0}] -2.2
label f1 center m4
area [expr {$outer - 4.0}] -3.8 [expr {$outer - 2.0}] -2.2
label f2 center m4

# Write the layout
select top cell
puts "pump: [expr {($outer * 2) * ($flying_h - $reservoir_bottom) / 1e6}] mm2 in the bounding box of the plates"
writeall force
gds write pump.gds
puts "pump: wrote pump.mag and pump.gds"
quit -noprompt
