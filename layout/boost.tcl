# Clock booster layout

drc off
snap internal
file delete -force boost.mag
load boost
puts "boost: drawing"

# Geometry helpers
proc grid {v} { return [expr {round($v * 200.0) / 200.0}] }

proc rect {layer x1 y1 x2 y2} {
    set xa [grid [expr {min($x1, $x2)}]]
    set xb [grid [expr {max($x1, $x2)}]]
    set ya [grid [expr {min($y1, $y2)}]]
    set yb [grid [expr {max($y1, $y2)}]]
    box values ${xa}um ${ya}um ${xb}um ${yb}um
    paint $layer
}

proc pad {layer x y w h} {
    set x [grid $x]
    set y [grid $y]
    rect $layer [expr {$x - $w / 2.0}] [expr {$y - $h / 2.0}] [expr {$x + $w / 2.0}] [expr {$y + $h / 2.0}]
}

# Stack vias from one metal to another; the m3 pad is widened only where no stub follows
proc stack {x y from to {m3pad 0.33}} {
    for {set level $from} {$level < $to} {incr level} {
        switch $level {
            1 { pad m1 $x $y 0.26 0.32; pad m2 $x $y 0.28 0.37; pad via1 $x $y 0.26 0.26 }
            2 { pad m2 $x $y 0.28 0.37; pad m3 $x $y $m3pad $m3pad; pad via2 $x $y 0.28 0.28 }
            3 { pad m3 $x $y 0.5 0.5; pad m4 $x $y 0.5 0.5; pad via3 $x $y 0.32 0.32 }
        }
    }
}

# Place a generated cell with its centre at (x, y)
proc place {name x y {mirror 0}} {
    select cell $name
    if {$mirror} { sideways }
    lassign [box values] x1 y1 x2 y2
    set dx [expr {round($x * 200.0) - ($x1 + $x2) / 2}]
    set dy [expr {round($y * 200.0) - ($y1 + $y2) / 2}]
    if {$dx >= 0} { move e ${dx}i } else { move w [expr {-$dx}]i }
    if {$dy >= 0} { move n ${dy}i } else { move s [expr {-$dy}]i }
    select clear
}

# Terminal stubs rise in metal3 from each terminal to its net's track in the channel
set stubs {}
proc stub {net x y} {
    global stubs
    lappend stubs [list $net $x $y]
}

# Half width of a transistor with its gate and body stubs outside the guard ring
proc halfwidth {l nf} {
    return [expr {($nf * ($l + 0.29) + 1.14) / 2.0 + 0.765}]
}

# Draw one transistor: gate bar on the top contacts, drains and sources on metal2 bars
# for several fingers, guard ring on its bottom side; side -1 mirrors the wiring
proc mos {name type w l nf x ytop side gate drain source body} {
    set p [expr {$l + 0.29}]
    if {$type eq "n"} { set gtp 0.275; set y0 -0.155 } else { set gtp 0.32; set y0 -0.18 }
    set xr [expr {($nf * $p + 1.14) / 2.0}]
    set yr [expr {($w + $gtp + 0.295 + 0.69) / 2.0}]
    set yc [expr {$ytop - $yr}]

    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__${type}fet_01v8_lvt $name w $w l $l nf $nf \
        topc 1 botc 0 viagb 100
    place $name $x $yc

    # outer stripes carry the source when the finger count is even, as the schematic's areas assume
    if {$nf % 2 == 0} { set outer $source; set inner $drain } else { set outer $drain; set inner $source }

    # gate bar and its stack outside the ring
    set yg [expr {$yc + $y0 + $w / 2.0 + $gtp}]
    set glast [expr {($nf - 1) * $p / 2.0 + 0.15}]
    rect m1 [expr {$x - $side * ($xr + 0.9)}] [expr {$yg - 0.115}] [expr {$x + $side * $glast}] [expr {$yg + 0.115}]
    set xg [expr {$x - $side * ($xr + 0.6)}]
    stack $xg $yg 1 3
    stub $gate $xg $yg

    # diffusion stripes
    set ys [expr {$yc + $y0}]
    if {$nf == 1} {
        foreach i {0 1} net [list $outer $inner] {
            set xs [expr {$x + $side * ($i - 0.5) * $p}]
            stack $xs $ys 1 3
            stub $net $xs $ys
        }
    } else {
        set ya [expr {$ys + $w / 4.0}]
        set yb [expr {$ys - $w / 4.0}]
        set xfirst [expr {-$nf * $p / 2.0}]
        rect m2 [expr {$x + $side * ($xfirst - 0.3)}] [expr {$ya - 0.17}] [expr {$x - $side * ($xfirst - 0.3)}] [expr {$ya + 0.17}]
        set ilast [expr {$nf % 2 ? $nf : $nf - 1}]
        rect m2 [expr {$x + $side * ($xfirst + $p - 0.3)}] [expr {$yb - 0.17}] [expr {$x + $side * ($xfirst + $ilast * $p + 0.3)}] [expr {$yb + 0.17}]
        for {set i 0} {$i <= $nf} {incr i} {
            set xs [expr {$x + $side * ($xfirst + $i * $p)}]
            set yv [expr {$i % 2 == 0 ? $ya : $yb}]
            pad m1 $xs $yv 0.26 0.32
            pad via1 $xs $yv 0.26 0.26
        }
        set xa [expr {$x + $side * $xfirst}]
        set xb [expr {$x + $side * ($xfirst + $ilast * $p)}]
        stack $xa $ya 2 3
        stack $xb $yb 2 3
        stub $outer $xa $ya
        stub $inner $xb $yb
    }

    # body: bottom side of the guard ring, taken out past the ring
    set yb [expr {$yc - $yr}]
    rect m1 [expr {$x + $side * ($xr - 0.3)}] [expr {$yb - 0.115}] [expr {$x + $side * ($xr + 0.9)}] [expr {$yb + 0.115}]
    set xbody [expr {$x + $side * ($xr + 0.6)}]
    stack $xbody $yb 1 3
    stub $body $xbody $yb
}

# Draw one MIM array; its bottom plates are merged into one metal3 plate
proc mim {name w nx ny x y mirror} {
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w $w l $w nx $nx ny $ny
    place $name $x $y $mirror
    set fw [expr {$w + 0.4 + 1.46}]
    set dx [expr {$fw + 1.2}]
    set dy [expr {$w + 0.4 + 1.2}]
    set hw [expr {(($nx - 1) * $dx + $fw) / 2.0}]
    set hh [expr {(($ny - 1) * $dy + $w + 0.4) / 2.0}]
    rect m3 [expr {$x - $hw}] [expr {$y - $hh}] [expr {$x + $hw}] [expr {$y + $hh}]
    set centres {}
    set x0 [expr {-(($nx - 1) * $dx + 1.46) / 2.0}]
    for {set i 0} {$i < $nx} {incr i} {
        set xc [expr {$x0 + $i * $dx}]
        if {$mirror} { set xc [expr {-$xc}] }
        lappend centres [expr {$x + $xc}]
    }
    # top of the metal4 strips that join the top plates of each column
    return [list $hw $hh [expr {$y + $ny * $dy / 2.0}] $centres]
}

# Join the top-plate strips of an array with a metal4 bar above it
proc topbar {strip centres} {
    set ybar [expr {$strip + 0.35}]
    foreach xc $centres {
        rect m4 [expr {$xc - 0.26}] [expr {$strip - 0.2}] [expr {$xc + 0.26}] [expr {$ybar + 0.5}]
    }
    set xs [lsort -real $centres]
    rect m4 [expr {[lindex $xs 0] - 0.26}] $ybar [expr {[lindex $xs end] + 0.26}] [expr {$ybar + 0.5}]
    return $ybar
}

# Transistors: name type W L nf gate drain source body
set left {
    {MPR1 p 80 0.35 8 g1 d1 VIN d1}
    {MPU1 p 2 0.35 1 nb g1 d1 d1}
    {MNU1 n 8 0.35 1 nb g1 h1 VSS}
    {MNV1 n 8 0.35 1 q1 h1 VSS VSS}
    {MPD1 p 30 0.5 3 k1 d1 r2 r2}
    {MPF1 p 3 0.5 1 na k1 d2 d2}
    {MNK1 n 8 0.35 1 na k1 hk1 VSS}
    {MNJ1 n 8 0.35 1 q2 hk1 VSS VSS}
    {MNG1 n 20 0.35 2 na q1 VSS VSS}
    {MPS1 p 4 1 1 na q1 x1 r2}
    {MPL1 p 4 0.35 1 q2 x1 r2 r2}
    {MPC1 p 60 0.5 6 q1bb c1 s2 r2}
    {MNC1 n 30 0.35 3 q1bb c1 VSS VSS}
}
set right {
    {MPR2 p 80 0.35 8 g2 d2 VIN d2}
    {MPU2 p 2 0.35 1 na g2 d2 d2}
    {MNU2 n 8 0.35 1 na g2 h2 VSS}
    {MNV2 n 8 0.35 1 q2 h2 VSS VSS}
    {MPD2 p 30 0.5 3 k2 d2 r2 r2}
    {MPF2 p 3 0.5 1 nb k2 d1 d1}
    {MNK2 n 8 0.35 1 nb k2 hk2 VSS}
    {MNJ2 n 8 0.35 1 q1 hk2 VSS VSS}
    {MNG2 n 20 0.35 2 nb q2 VSS VSS}
    {MPS2 p 4 1 1 nb q2 x2 r2}
    {MPL2 p 4 0.35 1 q1 x2 r2 r2}
    {MPC2 p 60 0.5 6 q1bd c2 s2 r2}
    {MNC2 n 30 0.35 3 q1bd c2 VSS VSS}
}
set centre_left {
    {MNP1 n 2 0.35 1 pk c1 VSS VSS}
    {MPA1 p 0.42 1 1 na pkb VIN VIN}
    {MPA2 p 0.42 1 1 nb pkb VIN VIN}
    {MNA1 n 1 0.35 1 na pkb xa VSS}
    {MNA2 n 1 0.35 1 nb xa VSS VSS}
    {MPB p 1 0.35 1 pkb pk VIN VIN}
    {MNB n 1 0.35 1 pkb pk VSS VSS}
    {MPQ2 p 10 0.5 1 q1b q1bb r2 r2}
    {MNQ2 n 3 0.35 1 q1b q1bb VSS VSS}
}
set centre_right {
    {MNQ1 n 2 0.35 1 q1 q1b VSS VSS}
    {MPQ1 p 5 0.5 1 q1 q1b r2 r2}
    {MNT n 3 0.35 1 r2 q1b q1bd VSS}
    {MPT p 8 0.5 1 VSS q1b q1bd r2}
    {MPE2 p 200 1 10 pk s2 r2 r2}
}

# Floor plan: channel tracks from the bottom up, ports on the top tracks
set tracks {xa pkb pk s2 q1b {q1bb q1bd} {x1 x2} {hk1 hk2} {h1 h2} {k1 k2} {g1 g2}
            q2 q1 d2 d1 r2 nb na {c1 c2} VIN VSS}
set ytop 155.0
set ychannel 157.6
set pitch 0.8
set index 0
foreach entry $tracks {
    foreach net $entry { set track($net) [expr {$ychannel + $index * $pitch}] }
    incr index
}
set yedge [expr {$ychannel + $index * $pitch + 1.2}]
set gap 0.6
set riser 1.0

# Place the centre, leaving room at the axis for the rail riser
puts "boost: transistors"
proc row {devices xstart direction side} {
    global ytop gap
    set x $xstart
    foreach device $devices {
        lassign $device name type w l nf gate drain source body
        set hwidth [halfwidth $l $nf]
        set x [expr {$x + $direction * $hwidth}]
        mos $name $type [expr {$w / double($nf)}] $l $nf $x $ytop $side $gate $drain $source $body
        set x [expr {$x + $direction * ($hwidth + $gap)}]
    }
    return [expr {$x - $direction * $gap}]
}
proc extent {devices} {
    global gap
    set total 0
    foreach device $devices {
        lassign $device name type w l nf
        set total [expr {$total + 2 * [halfwidth $l $nf] + $gap}]
    }
    return $total
}
set hcentre [expr {max([extent $centre_left], [extent $centre_right]) + $riser}]
row [lreverse $centre_left] [expr {-$riser}] -1 1
row $centre_right $riser 1 1
row [lreverse $left] [expr {-$hcentre}] -1 1
set hrow [row [lreverse $right] $hcentre 1 -1]
set hcore [expr {max($hrow, 63.32) + 3.0}]

# Flying capacitors, mirrored about the axis, and the rail reservoir under the transistors
puts "boost: capacitors"
set wcb 29.7
set xcb [expr {$hcore + (5 * ($wcb + 3.06) + $wcb + 1.86) / 2.0}]
lassign [mim XCB1 $wcb 6 5 [expr {-$xcb}] 77.65 0] hwcb hhcb stripcb centres1
lassign [mim XCB2 $wcb 6 5 $xcb 77.65 1] hwcb hhcb stripcb centres2
set ycr 46.0
lassign [mim XCR2 28.9 4 3 0 $ycr 0] hwcr hhcr stripcr centres3
set ybar1 [topbar $stripcb $centres1]
set ybar2 [topbar $stripcb $centres2]
set ybar3 [topbar $stripcr $centres3]

# Flying nodes: metal4 from the top-plate bars up to their tracks
foreach net {d1 d2} sign {-1 1} ybar [list $ybar1 $ybar2] centres [list $centres1 $centres2] {
    set xd [expr {$sign * ($hcore + 5.0)}]
    set xinner [lindex [lsort -real [lmap xc $centres {expr {abs($xc)}}]] 0]
    rect m4 $xd $ybar [expr {$sign * $xinner}] [expr {$ybar + 0.5}]
    stack $xd $track($net) 2 4
    rect m4 [expr {$xd - 0.25}] $ybar [expr {$xd + 0.25}] [expr {$track($net) + 0.25}]
    stub $net $xd $track($net)
}

# Rail: metal4 riser on the axis from the reservoir's top plates
stack 0 $track(r2) 2 4
rect m4 -0.5 $ybar3 0.5 [expr {$track(r2) + 0.25}]
stub r2 0 $track(r2)

# Ground: metal4 risers beside the reservoir onto its bottom plate
foreach sign {-1 1} {
    set xv [expr {$sign * ($hwcr + 2.0)}]
    rect m3 [expr {$sign * ($hwcr - 0.1)}] [expr {$ycr - 10.0}] [expr {$sign * ($hwcr + 3.0)}] [expr {$ycr + 10.0}]
    pad via3 $xv $ycr 1.0 6.0
    rect m4 [expr {$xv - 0.6}] [expr {$ycr - 3.2}] [expr {$xv + 0.6}] [expr {$track(VSS) + 0.25}]
    stack $xv $track(VSS) 2 4
    stub VSS $xv $track(VSS)
}

# Ports on the top edge, mirrored pairs over the flying capacitors
set pins {}
foreach {net offset} {c1 -8.0 na -11.0 VSS -14.0 c2 8.0 nb 11.0 VIN 14.0} {
    set xp [expr {$offset < 0 ? -$hcore + $offset : $hcore + $offset}]
    rect m3 [expr {$xp - 0.25}] [expr {$track($net) - 0.165}] [expr {$xp + 0.25}] $yedge
    pad m2 $xp $track($net) 0.37 0.28
    pad via2 $xp $track($net) 0.28 0.28
    stub $net $xp $track($net)
    lappend pins $net $xp 0.25
}
foreach {net sign} {b1 -1 b2 1} {
    set xp [expr {$sign * ($hcore + 20.0)}]
    rect m3 [expr {$xp - 0.5}] [expr {77.65 + $hhcb - 0.5}] [expr {$xp + 0.5}] $yedge
    lappend pins $net $xp 0.5
}

# Stubs, their vias on the tracks, and the tracks
puts "boost: wiring"
foreach s $stubs {
    lassign $s net x y
    set yt $track($net)
    if {abs($y - $yt) > 0.01} {
        rect m3 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$yt + 0.165}]
        pad m2 $x $yt 0.37 0.28
        pad via2 $x $yt 0.28 0.28
    }
    if {![info exists low($net)] || $x < $low($net)} { set low($net) $x }
    if {![info exists high($net)] || $x > $high($net)} { set high($net) $x }
}
foreach net [array names low] {
    set x1 [expr {$low($net) - 0.3}]
    set x2 [expr {$high($net) + 0.3}]
    foreach other [array names low] {
        if {$other ne $net && $track($other) == $track($net) && $x1 < $high($other) + 0.5 && $x2 > $low($other) - 0.5} {
            error "boost: tracks of $net and $other overlap"
        }
    }
    rect m2 $x1 [expr {$track($net) - 0.17}] $x2 [expr {$track($net) + 0.17}]
    box values [grid [expr {$x1 + 0.1}]]um [grid $track($net)]um [grid [expr {$x1 + 0.1}]]um [grid $track($net)]um
    label $net c m2
}

# Port labels in the schematic's order
puts "boost: ports"
set order {VIN VSS b1 b2 na nb c1 c2}
foreach {net xp hw} $pins {
    rect m3 [expr {$xp - $hw}] [expr {$yedge - 0.5}] [expr {$xp + $hw}] $yedge
    label $net c m3
    port make [expr {[lsearch $order $net] + 1}]
}

# Write the cell
select top cell
puts "boost: bounding box [lmap v [box values] {expr {$v * 0.005}}] um"
writeall force
gds write boost.gds
puts "boost: wrote boost.mag and boost.gds"
quit -noprompt
