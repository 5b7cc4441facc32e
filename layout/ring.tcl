# Ring oscillator layout

drc off
snap internal
load ring

# Stage columns, and the rows they share (um)
set pitch 24.5
set columns 5
set left -2.0
set right [expr {$columns * $pitch}]
array set row {
    vdd 7.43  vcp 5.05  vci 3.685  starve 0.0  srck -3.14  vvirt -5.7
    pullup -9.2  pulldown -22.4
    high_switch 9.2  boost 9.515  high_proportional 10.2
    proportional_vvirt 10.68  range_n 11.885  srcpr 12.9
    integral_vvirt 18.0  high_integral 22.1  srcr 20.085
}
set row(vss) [expr {$row(pulldown) - 3.8}]
set row(switch) [expr {$row(pulldown) - 6.0}]
set row(band2) [expr {$row(pulldown) - 8.0}]
set row(band1) [expr {$row(pulldown) - 8.8}]
set row(band0) [expr {$row(pulldown) - 9.6}]
set row(plates) [expr {$row(pulldown) - 10.4}]
set row(caps) [expr {$row(pulldown) - 30.1}]
set row(ground) [expr {$row(caps) - 20.3}]

# Give every stage node a track of the same length.  Nodes two stages
# apart are neighbours, because their edges are far less opposed than
# those of adjacent stages.
array set slot {1 0 3 1 5 2 2 3 4 4}
proc track {node} {
    global slot
    expr {-13.2 - 1.3 * $slot($node)}
}

proc um {value} {format %.3fum [expr {round($value * 200) / 200.0}]}

proc rect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc centred {layer x y width height} {
    rect $layer [expr {$x - $width / 2}] [expr {$y - $height / 2}] \
        [expr {$x + $width / 2}] [expr {$y + $height / 2}]
}

# Vias with their metal overlaps
proc via1 {x y} {
    centred m1 $x $y 0.26 0.32
    centred m2 $x $y 0.32 0.32
    centred via1 $x $y 0.26 0.26
}
proc via2 {x y} {
    centred m2 $x $y 0.37 0.37
    centred m3 $x $y 0.37 0.37
    centred via2 $x $y 0.28 0.28
}
proc via3 {x y} {
    centred m3 $x $y 0.38 0.38
    centred m4 $x $y 0.38 0.38
    centred via3 $x $y 0.32 0.32
}

# Place a kit device with its origin at x, y
proc device {name type x y args} {
    global cells
    set key [list $type {*}$args]
    if {![info exists cells($key)]} {
        set cells($key) [magic::gencell_makecell sky130::sky130_fd_pr__$type {*}$args]
    }
    box 0 0 0 0
    getcell $cells($key) child 0 0 parent [um $x] [um $y]
    identify $name
}

proc label_at {name x y {index 0}} {
    box [um [expr {$x - 0.15}]] [um [expr {$y - 0.15}]] [um [expr {$x + 0.15}]] [um [expr {$y + 0.15}]]
    label $name c m2
    if {$index > 0} {port make $index}
}

# Band switch with its source to vss, drain up to the capacitor and gate
# down to its band rail.  Gate contacts alternate top and bottom at this
# length, so a bar on the right joins both rows.
proc band_switch {name x nf rail} {
    global row
    set y $row(switch)
    device $name nfet_01v8 $x $y w 1 l 0.15 nf $nf viagl 100
    set tap [expr {1.05 + ($nf - 2) * 0.24}]
    set half [expr {$nf * 0.24}]
    set bar [expr {$x + $half + 0.43}]
    for {set i 0} {$i <= $nf} {incr i} {
        via1 [expr {$x + ($i - $nf / 2.0) * 0.48}] [expr {$i % 2 ? $y + 0.25 : $y - 0.25}]
    }
    via1 [expr {$x - $tap}] [expr {$y + 0.25}]
    rect m2 [expr {$x - $tap - 0.16}] [expr {$y + 0.09}] [expr {$x + $half - 0.32}] [expr {$y + 0.41}]
    rect m2 [expr {$x - $tap - 0.16}] [expr {$y + 0.09}] [expr {$x - $tap + 0.16}] $row(vss)
    rect m2 [expr {$x - $half - 0.16}] [expr {$y - 0.41}] [expr {$x + $half + 0.16}] [expr {$y - 0.09}]
    via2 $x [expr {$y - 0.25}]
    rect m1 [expr {$x - $half + 0.575}] [expr {$y + 0.66}] [expr {$bar + 0.15}] [expr {$y + 0.89}]
    rect m1 [expr {$x - $half + 0.095}] [expr {$y - 0.89}] [expr {$bar + 0.15}] [expr {$y - 0.66}]
    rect m1 [expr {$bar - 0.15}] [expr {$row($rail) - 0.16}] [expr {$bar + 0.15}] [expr {$y + 0.89}]
    via1 $bar $row($rail)
}

# Band capacitors of 1, 2 and 4 units of 8 x 8 um, each below its switch,
# and the tap-load dummy
proc band {k xa xb dummy} {
    global row
    set ya $row(caps)
    set yb1 [expr {$ya + 9.6}]
    set yb0 [expr {$ya - 4.8}]
    set ycd [expr {$ya - 12.0}]
    set top [expr {$ya + 18.5}]
    set drain [expr {$row(switch) - 0.065}]
    device CB${k}2 cap_mim_m3_1 $xa $ya w 8 l 8 nx 1 ny 4
    device CB${k}1 cap_mim_m3_1 $xb $yb1 w 8 l 8 nx 1 ny 2
    device CB${k}0 cap_mim_m3_1 $xb $yb0 w 8 l 8 nx 1 ny 1
    band_switch MS${k}2 [expr {$xa + 1.0}] 8 band2
    band_switch MS${k}1 [expr {$xb + 1.5}] 4 band1
    band_switch MS${k}0 [expr {$xb + 5.63}] 2 band0

    # Join the top plates to the stage node bar
    set bar $row(plates)
    rect m4 [expr {$xa - 0.99}] [expr {$bar - 0.2}] [expr {$xb - 0.47}] [expr {$bar + 0.2}]
    foreach x [list $xa $xb] {
        rect m4 [expr {$x - 0.99}] [expr {$top + 0.6}] [expr {$x - 0.47}] $bar
    }
    rect m4 [expr {$xb - 0.99}] [expr {$yb0 + 3.7}] [expr {$xb - 0.47}] [expr {$yb1 - 9.5}]

    # Take the bottom plates up to the switch drains, the single unit's
    # beside the two-unit bank
    rect m3 [expr {$xa + 0.8}] $top [expr {$xa + 1.2}] $drain
    rect m3 [expr {$xb + 1.3}] $top [expr {$xb + 1.7}] $drain
    rect m3 [expr {$xb + 4.93}] [expr {$yb0 - 1.0}] [expr {$xb + 5.83}] [expr {$yb0 + 1.0}]
    rect m3 [expr {$xb + 5.43}] [expr {$yb0 - 1.0}] [expr {$xb + 5.83}] $drain

    if {$dummy} {
        device CD$k cap_mim_m3_1 $xb $ycd w 3.2 l 3.2 nx 1 ny 1
        rect m4 [expr {$xb - 0.99}] [expr {$ycd + 1.3}] [expr {$xb - 0.47}] [expr {$yb0 - 3.7}]
        rect m3 [expr {$xb - 2.53}] $row(ground) [expr {$xb + 2.53}] [expr {$ycd - 1.7}]
    }
}

# One stage in the column whose left edge is x, driving node k
proc stage {k x} {
    global row
    set xr [expr {$x + 1.6}]
    set xi [expr {$x + 9.2}]
    set xp [expr {$xi + 7.0}]
    set xreturn [expr {$x + 18.95}]
    set xrp [expr {$x + 21.75}]
    set xq [expr {$x + 12.0}]
    set yi $row(starve)
    set yq $row(pullup)
    set yn $row(pulldown)
    set yfoot [expr {$row(vdd) - 30.57}]

    # Keep both degeneration resistors 3.4 um clear of every gate.  Magic
    # reads a gate within 3 um of a diffusion resistor as a
    # standard-threshold FET when it extracts the flattened GDS.
    device RD$k res_generic_nd $xr [expr {$row(srck) + 5.285}] w 2 l 10
    via1 $xr $row(vdd)
    device RP$k res_generic_nd $xrp [expr {$row(vdd) - 15.285}] w 2 l 30
    via1 $xrp $row(vdd)

    # Place the integral and proportional devices in wells of their own,
    # each on its source node, with their gates on the vci and vcp rails
    device MI$k pfet_01v8_lvt $xi $yi w 7 l 0.7 nf 6 topc 1 botc 0 viagl 100 viagr 100
    device MP$k pfet_01v8_lvt $xp $yi w 7 l 0.7 nf 2 topc 1 botc 0 viagl 100 viagr 100
    rect m2 [expr {$xr - 0.16}] [expr {$row(srck) - 0.16}] [expr {$xi + 3.7}] [expr {$row(srck) + 0.16}]
    foreach dx {-3.54 -1.98 0 1.98 3.54} {
        via1 [expr {$xi + $dx}] $row(srck)
    }
    via1 $xr $row(srck)
    rect m1 [expr {$xi - 2.805}] [expr {$yi + 3.525}] [expr {$xi + 2.805}] [expr {$yi + 3.845}]
    for {set f 0} {$f < 6} {incr f} {
        via1 [expr {$xi + ($f - 2.5) * 0.99}] $row(vci)
    }
    rect m1 [expr {$xp - 0.825}] [expr {$yi + 3.525}] [expr {$xp + 0.825}] [expr {$yi + 3.845}]
    rect m1 [expr {$xp - 0.16}] [expr {$yi + 3.525}] [expr {$xp + 0.16}] [expr {$row(vcp) + 0.16}]
    via1 $xp $row(vcp)

    # Return the proportional source from the foot of its resistor
    rect m2 [expr {$xp - 1.72}] [expr {$row(srck) - 0.16}] [expr {$xreturn + 0.16}] [expr {$row(srck) + 0.16}]
    foreach dx {-1.56 0 1.56} {
        via1 [expr {$xp + $dx}] $row(srck)
    }
    via1 $xreturn $row(srck)
    rect m1 [expr {$xreturn - 0.15}] [expr {$yfoot - 0.16}] [expr {$xreturn + 0.15}] $row(srck)
    rect m1 [expr {$xreturn - 0.15}] [expr {$yfoot - 0.16}] [expr {$xrp - 0.9}] [expr {$yfoot + 0.16}]

    # Run the drains down to the pull-up well and source under vvirt
    foreach xd [list [expr {$xi - 2.97}] [expr {$xi - 0.99}] [expr {$xi + 0.99}] \
            [expr {$xi + 2.97}] [expr {$xp - 0.99}] [expr {$xp + 0.99}]] {
        rect m1 [expr {$xd - 0.115}] [expr {$row(vvirt) + 0.9}] [expr {$xd + 0.115}] [expr {$yi - 3.68}]
    }
    rect m1 [expr {$xi - 3.085}] [expr {$yq + 2.54}] [expr {$xp + 1.105}] [expr {$row(vvirt) + 0.9}]
    for {set xs [expr {$xi - 2.6}]} {$xs < $xq + 3.5} {set xs [expr {$xs + 0.9}]} {
        via1 $xs $row(vvirt)
    }

    # Place the pull-up in its own well on vvirt, sources up to the well tap
    device MQ$k pfet_01v8_lvt $xq $yq w 4 l 0.35 nf 10 topc 0 botc 1 viagt 100
    for {set i 0} {$i <= 10} {incr i} {
        set xs [expr {$xq + ($i - 5) * 0.64}]
        if {$i % 2} {
            rect m1 [expr {$xs - 0.115}] [expr {$yq + 2.18}] [expr {$xs + 0.115}] [expr {$yq + 2.54}]
        } else {
            via1 $xs [expr {$yq - 1.2}]
        }
    }
    rect m2 [expr {$xq - 3.33}] [expr {$yq - 1.36}] [expr {$xq + 3.33}] [expr {$yq - 1.04}]
    rect m1 [expr {$xq - 3.035}] [expr {$yq - 2.255}] [expr {$xq + 3.035}] [expr {$yq - 2.025}]

    # Place the pull-down, sources to vss.  Its gate contacts alternate top
    # and bottom like the switches'.
    device MN$k nfet_01v8_lvt $xq $yn w 4 l 0.15 nf 7 viagl 100
    for {set i 0} {$i <= 7} {incr i} {
        via1 [expr {$xq + ($i - 3.5) * 0.48}] [expr {$i % 2 ? $yn - 1.2 : $yn + 1.2}]
    }
    via1 [expr {$xq - 2.25}] [expr {$yn - 1.2}]
    rect m2 [expr {$xq - 1.81}] [expr {$yn + 1.04}] [expr {$xq + 1.33}] [expr {$yn + 1.36}]
    rect m2 [expr {$xq - 2.41}] [expr {$yn - 1.36}] [expr {$xq + 1.81}] [expr {$yn - 1.04}]
    rect m2 [expr {$xq - 2.41}] $row(vss) [expr {$xq - 2.09}] [expr {$yn - 1.04}]
    rect m1 [expr {$xq - 1.105}] [expr {$yn + 2.16}] [expr {$xq + 2.28}] [expr {$yn + 2.39}]
    rect m1 [expr {$xq - 1.585}] [expr {$yn - 2.39}] [expr {$xq + 2.28}] [expr {$yn - 2.16}]

    # Take the input from the previous node's track and the output to this
    # node's track, then down to the band plates
    set input [expr {$k == 1 ? 5 : $k - 1}]
    rect m1 [expr {$xq + 1.96}] [expr {$yn - 2.39}] [expr {$xq + 2.28}] [expr {$yq - 2.025}]
    via1 [expr {$xq + 2.12}] [track $input]
    rect m3 [expr {$xq - 0.7}] [expr {$yn + 0.11}] [expr {$xq - 0.3}] [expr {$yq - 1.015}]
    foreach y [list [expr {$yq - 1.2}] [expr {$yn + 1.2}] [track $k]] {
        via2 [expr {$xq - 0.5}] $y
    }
    via3 [expr {$xq - 0.5}] [expr {$yn + 0.3}]
    rect m4 [expr {$xq - 0.7}] [expr {$row(plates) - 0.2}] [expr {$xq - 0.3}] [expr {$yn + 0.49}]

    band $k [expr {$x + 5.43}] [expr {$x + 16.49}] [expr {$k < 5}]
}

# High current range of the stage in the column whose left edge is x:
# the switch on the vdd rail, the proportional device beside it, the
# integral device above them, and the two resistors at the sides
proc high_range {k x} {
    global row
    set xd [expr {$x + 1.6}]
    set xm [expr {$x + 10.25}]
    set xh [expr {$x + 9.6}]
    set xp [expr {$x + 14.7}]
    set xr [expr {$x + 21.25}]
    set xstrap [expr {$x + 18.0}]
    set yh $row(high_switch)
    set yp $row(high_proportional)
    set ym $row(high_integral)

    # Hang both resistors from the boost bar, as clear of every gate as
    # the stage's own.  The proportional one is drawn as two 15 um halves
    # joined at the top, to halve its height.  LVS merges the halves in
    # series into the schematic's 30 um device.
    device RDR$k res_generic_nd $xd [expr {$row(boost) + 5.285}] w 2 l 10
    device RPR$k res_generic_nd $xr [expr {$row(boost) + 7.785}] w 2 l 15 nx 2
    rect m2 [expr {$xd - 0.16}] [expr {$row(boost) - 0.16}] [expr {$xr - 0.99}] [expr {$row(boost) + 0.16}]
    via1 $xd $row(boost)
    via1 [expr {$xr - 1.15}] $row(boost)
    set top [expr {$row(boost) + 15.57}]
    rect m1 [expr {$xr - 1.15}] [expr {$top - 0.16}] [expr {$xr + 1.15}] [expr {$top + 0.16}]

    # Place the switch on the vdd rail with its drains on the boost bar
    device MH$k pfet_01v8_lvt $xh $yh w 5 l 0.35 nf 4 topc 1 botc 0 viagl 100 viagr 100
    foreach dx {-1.85 -1.28 0 1.28 1.85} {
        via1 [expr {$xh + $dx}] $row(vdd)
    }
    foreach dx {-0.64 0.64} {
        via1 [expr {$xh + $dx}] $row(boost)
    }

    # Join the gates on range_n
    rect m1 [expr {$xh - 1.115}] [expr {$yh + 2.525}] [expr {$xh + 1.115}] [expr {$yh + 2.845}]
    foreach dx {-0.64 0.64} {
        via1 [expr {$xh + $dx}] $row(range_n)
    }

    # Place the proportional device beside the switch, low enough that
    # its gate reaches the vcp rail in a short stub, to keep the wiring
    # on vcp small
    device MPR$k pfet_01v8_lvt $xp $yp w 7 l 0.5 nf 2 topc 0 botc 1 viagl 100 viagr 100
    rect m1 [expr {$xp - 0.625}] [expr {$yp - 3.845}] [expr {$xp + 0.625}] [expr {$yp - 3.525}]
    rect m1 [expr {$xp - 0.15}] [expr {$row(vcp) - 0.16}] [expr {$xp + 0.15}] [expr {$yp - 3.525}]
    via1 $xp $row(vcp)

    # Take its source out to the foot of the resistor's second half
    rect m2 [expr {$xp - 1.52}] [expr {$row(srcpr) - 0.16}] [expr {$xr + 1.31}] [expr {$row(srcpr) + 0.16}]
    foreach dx {-1.36 0 1.36} {
        via1 [expr {$xp + $dx}] $row(srcpr)
    }
    via1 [expr {$xr + 1.15}] $row(srcpr)
    rect m1 [expr {$xr + 1.0}] $row(boost) [expr {$xr + 1.3}] $row(srcpr)

    # Place the integral device above, its gate down to the stage's own
    # vci gate bar and its source out to the top of its resistor.  Keeping
    # its gates 3.4 um from that resistor puts its well over the
    # proportional device's, so it is raised clear of that well.
    device MIR$k pfet_01v8_lvt $xm $ym w 10.5 l 0.7 nf 8 topc 0 botc 1 viagl 100 viagr 100
    rect m1 [expr {$xm - 3.795}] [expr {$ym - 5.595}] [expr {$xm + 3.795}] [expr {$ym - 5.275}]
    rect m1 [expr {$x + 6.85}] [expr {$row(vci) - 0.16}] [expr {$x + 7.15}] [expr {$ym - 5.275}]
    rect m2 [expr {$xd - 0.16}] [expr {$row(srcr) - 0.16}] [expr {$xm + 4.69}] [expr {$row(srcr) + 0.16}]
    foreach dx {-4.53 -2.97 -0.99 0.99 2.97 4.53} {
        via1 [expr {$xm + $dx}] $row(srcr)
    }
    via1 $xd $row(srcr)

    # Strap both drain bars down to vvirt
    rect m2 [expr {$xp - 0.95}] [expr {$row(proportional_vvirt) - 0.16}] [expr {$xstrap + 0.185}] [expr {$row(proportional_vvirt) + 0.16}]
    foreach dx {-0.79 0.79} {
        via1 [expr {$xp + $dx}] $row(proportional_vvirt)
    }
    rect m2 [expr {$xm - 4.12}] [expr {$row(integral_vvirt) - 0.16}] [expr {$xstrap + 0.185}] [expr {$row(integral_vvirt) + 0.16}]
    foreach dx {-3.96 -1.98 0 1.98 3.96} {
        via1 [expr {$xm + $dx}] $row(integral_vvirt)
    }
    rect m3 [expr {$xstrap - 0.2}] $row(vvirt) [expr {$xstrap + 0.2}] $row(integral_vvirt)
    foreach net {vvirt proportional_vvirt integral_vvirt} {
        via2 $xstrap $row($net)
    }
}

# Range inverter left of the first stage, the pfet on the vdd rail and the
# nfet above it, with vss brought up from the vss rail
proc range_inverter {x} {
    global row left
    set yn [expr {$row(range_n) + 0.715}]

    # Place both devices, the pfet's source and well on vdd
    device MRP pfet_01v8 $x $row(vdd) w 2 l 0.15 nf 1 topc 1 botc 0 viagl 100
    device MRN nfet_01v8 $x $yn w 1 l 0.15 nf 1 topc 0 botc 1 viagr 100
    rect m2 [expr {$x - 1.0}] [expr {$row(vdd) - 0.2}] $left [expr {$row(vdd) + 0.2}]
    via1 [expr {$x - 0.79}] $row(vdd)
    via1 [expr {$x - 0.22}] $row(vdd)

    # Join the drains on range_n and the gates to the range port
    via1 [expr {$x + 0.22}] [expr {$row(vdd) + 0.57}]
    via1 [expr {$x + 0.22}] [expr {$yn - 0.15}]
    rect m2 [expr {$x + 0.06}] [expr {$row(vdd) + 0.41}] [expr {$x + 0.38}] [expr {$yn + 0.01}]
    rect m1 [expr {$x - 0.145}] [expr {$row(vdd) + 1.025}] [expr {$x + 0.145}] [expr {$yn - 0.505}]
    rect m1 [expr {$x - 2.26}] [expr {$row(vdd) + 2.71}] [expr {$x + 0.145}] [expr {$row(vdd) + 3.03}]
    via1 [expr {$x - 2.1}] [expr {$row(vdd) + 2.87}]

    # Take the nfet source and its tap ring to the vss strap
    set yv [expr {$yn + 0.45}]
    via1 [expr {$x - 0.22}] $yv
    via1 [expr {$x + 0.79}] $yv
    rect m2 [expr {$x - 0.38}] [expr {$yv - 0.16}] -1.115 [expr {$yv + 0.16}]
    via2 -1.3 $yv
    return $yv
}

# Decoupling capacitor of 4 units of 25 x 25 um beside the first stage,
# its top plates on a bar under the vvirt rail
proc decoupling {x2} {
    global row
    set x1 [expr {$x2 - 28.06}]
    set y [expr {$row(vvirt) - 27.4}]
    device CDEC_A cap_mim_m3_1 $x1 $y w 25 l 25 nx 1 ny 2
    device CDEC_B cap_mim_m3_1 $x2 $y w 25 l 25 nx 1 ny 2
    set bar $row(vvirt)
    rect m4 [expr {$x1 - 0.99}] [expr {$bar - 0.45}] [expr {$x2 + 9.0}] [expr {$bar + 0.55}]
    foreach xs [list $x1 $x2] {
        rect m4 [expr {$xs - 0.99}] [expr {$y + 26.5}] [expr {$xs - 0.47}] $bar
        foreach dx {3.0 8.0} {
            via3 [expr {$xs + $dx}] [expr {$bar + 0.05}]
            via2 [expr {$xs + $dx + 0.7}] $bar
            rect m3 [expr {$xs + $dx - 0.19}] [expr {$bar - 0.185}] [expr {$xs + $dx + 0.885}] [expr {$bar + 0.235}]
        }
    }
    rect m3 [expr {$x1 - 13.43}] [expr {$row(ground) + 0.4}] [expr {$x2 + 13.43}] [expr {$y - 25.9}]
    return [expr {$x1 - 13.43}]
}

# Stop with an error status rather than at Magic's prompt
if {[catch {

# Draw the stages with their high range, the range inverter and the
# decoupling capacitor
for {set k 1} {$k <= $columns} {incr k} {
    stage $k [expr {($k - 1) * $pitch}]
    high_range $k [expr {($k - 1) * $pitch}]
}
set inverter -4.5
set top_of_vss [range_inverter $inverter]
set edge [decoupling -15.93]

# Draw the rails, vss on both sides of the capacitors, and the tracks
foreach net {vdd vci band2 band1 band0} width {1.0 0.47 0.4 0.4 0.4} {
    rect m2 $left [expr {$row($net) - $width / 2}] $right [expr {$row($net) + $width / 2}]
}
rect m2 $left [expr {$row(vcp) - 0.25}] $right [expr {$row(vcp) + 0.25}]
rect m2 [expr {$inverter + 0.06}] [expr {$row(range_n) - 0.2}] $right [expr {$row(range_n) + 0.2}]
rect m2 $edge [expr {$row(vvirt) - 0.5}] $right [expr {$row(vvirt) + 0.5}]
rect m2 $left [expr {$row(vss) - 0.4}] $right [expr {$row(vss) + 0.4}]
rect m3 $edge [expr {$row(ground) - 0.4}] $right [expr {$row(ground) + 0.4}]
rect m3 -1.5 $row(ground) -1.1 [expr {$top_of_vss + 0.185}]
via2 -1.3 $row(vss)
for {set k 1} {$k <= 5} {incr k} {
    rect m2 11.3 [expr {[track $k] - 0.2}] $right [expr {[track $k] + 0.2}]
}

# Label the ports in netlist order, then the probed inner nets
set index 0
foreach net {vdd vss vci vcp} {
    label_at $net [expr {$left + 0.3}] $row($net) [incr index]
}
label_at range [expr {$inverter - 2.1}] [expr {$row(vdd) + 2.87}] [incr index]
foreach net {band2 band1 band0} {
    label_at $net [expr {$left + 0.3}] $row($net) [incr index]
}
label_at out [expr {$right - 0.3}] [track 5] [incr index]
label_at vvirt [expr {$edge + 0.3}] $row(vvirt)
for {set k 1} {$k <= 4} {incr k} {
    label_at s$k 11.6 [track $k]
}

file mkdir build/layout
gds write build/layout/ring.gds

} message]} {
    puts stderr "ring: $message"
    exit 1
}
quit -noprompt
