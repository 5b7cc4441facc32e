# Ring oscillator layout

drc off
snap internal
load ring

# Column pitch and the track of each stage node (s1..s4, out)
set pitch 24.5
set columns 5
set left -2.0
set right [expr {$columns * $pitch}]
proc track {index} {expr {-13.2 - $index}}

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

proc label_at {name layer x y {index 0}} {
    box [um [expr {$x - 0.15}]] [um [expr {$y - 0.15}]] [um [expr {$x + 0.15}]] [um [expr {$y + 0.15}]]
    label $name c $layer
    if {$index > 0} {port make $index}
}

# Band switch: source strap to vss, drain to the capacitor, gate bar to its rail
proc band_switch {name x y nf rail} {
    device $name nfet_01v8 $x $y w 1 l 0.15 nf $nf viagl 100
    set ring [expr {1.135 + ($nf - 2) * 0.24 - 0.085}]
    set half [expr {$nf * 0.24}]
    set bar [expr {$x + $half + 0.43}]
    rect m2 [expr {$x - $ring - 0.16}] [expr {$y + 0.09}] [expr {$x + $half - 0.32}] [expr {$y + 0.41}]
    rect m2 [expr {$x - $half - 0.16}] [expr {$y - 0.41}] [expr {$x + $half + 0.16}] [expr {$y - 0.09}]
    rect m2 [expr {$x - $ring - 0.16}] [expr {$y + 0.09}] [expr {$x - $ring + 0.16}] -24.8
    via1 [expr {$x - $ring}] [expr {$y + 0.25}]
    for {set i 0} {$i <= $nf} {incr i} {
        set xs [expr {$x + ($i - $nf / 2.0) * 0.48}]
        via1 $xs [expr {$i % 2 ? $y + 0.25 : $y - 0.25}]
    }
    rect m1 [expr {$x - $half + 0.24 + 0.48 - 0.145}] [expr {$y + 0.66}] [expr {$bar + 0.15}] [expr {$y + 0.89}]
    rect m1 [expr {$x - $half + 0.24 - 0.145}] [expr {$y - 0.89}] [expr {$bar + 0.15}] [expr {$y - 0.66}]
    rect m1 [expr {$bar - 0.15}] [expr {$rail - 0.16}] [expr {$bar + 0.15}] [expr {$y + 0.89}]
    via1 $bar $rail
    via2 $x [expr {$y - 0.25}]
}

# One stage in the column whose left edge is x
proc stage {k x input output} {
    set xr [expr {$x + 1.6}]
    set xi [expr {$x + 9.2}]
    set xp [expr {$xi + 5.10}]
    set xq [expr {$x + 12.0}]
    set xa [expr {$x + 5.43}]
    set xb [expr {$xa + 11.06}]

    # Degeneration resistor from vdd to the source node.  Magic reads any
    # gate within 3 um of a diffusion resistor as a standard-threshold FET
    # when it extracts the flattened GDS, so keep the resistor clear of them.
    device RD$k res_generic_nd $xr 2.145 w 2 l 10
    via1 $xr 7.43

    # Integral and proportional devices in one well on the source node
    device MI$k pfet_01v8_lvt $xi 0 w 7 l 0.7 nf 6 topc 1 botc 0 viagl 100 viagr 100
    device MP$k pfet_01v8_lvt $xp 0 w 7 l 0.7 nf 2 topc 1 botc 0 viagl 100 viagr 100
    rect m2 [expr {$xr - 0.16}] -3.30 [expr {$xp + 1.72}] -2.98
    foreach xs [list $xr [expr {$xi - 3.54}] [expr {$xi - 1.98}] $xi [expr {$xi + 1.98}] \
            [expr {$xi + 3.54}] $xp [expr {$xp + 1.56}]] {
        via1 $xs -3.14
    }
    foreach xs [list [expr {$xi - 2.97}] [expr {$xi - 0.99}] [expr {$xi + 0.99}] \
            [expr {$xi + 2.97}] [expr {$xp - 0.99}] [expr {$xp + 0.99}]] {
        rect m1 [expr {$xs - 0.115}] -4.8 [expr {$xs + 0.115}] -3.68
    }
    rect m1 [expr {$xi - 2.805}] 3.525 [expr {$xi + 2.805}] 3.845
    for {set f 0} {$f < 6} {incr f} {
        via1 [expr {$xi + ($f - 2.5) * 0.99}] 3.685
    }
    rect m1 [expr {$xp - 0.825}] 3.525 [expr {$xp + 0.825}] 3.845
    rect m1 [expr {$xp - 0.16}] 3.525 [expr {$xp + 0.16}] 5.21
    via1 $xp 5.05

    # Join the drains to the inverter well and source under the vvirt rail
    rect m1 [expr {$xi - 3.085}] -6.66 [expr {$xq + 3.745}] -4.8
    for {set xs [expr {$xi - 2.6}]} {$xs < $xq + 3.5} {set xs [expr {$xs + 0.9}]} {
        via1 $xs -5.73
    }

    # Inverter pull-up in its own well on vvirt
    device MQ$k pfet_01v8_lvt $xq -9.2 w 4 l 0.35 nf 10 topc 0 botc 1 viagt 100
    for {set i 0} {$i <= 10} {incr i} {
        set xs [expr {$xq + ($i - 5) * 0.64}]
        if {$i % 2} {
            rect m1 [expr {$xs - 0.115}] -7.02 [expr {$xs + 0.115}] -6.66
        } else {
            via1 $xs -10.4
        }
    }
    rect m2 [expr {$xq - 3.33}] -10.56 [expr {$xq + 3.33}] -10.24
    rect m1 [expr {$xq - 3.035}] -11.455 [expr {$xq + 3.035}] -11.225

    # Inverter pull-down
    device MN$k nfet_01v8_lvt $xq -21.0 w 4 l 0.15 nf 7 viagl 100
    for {set i 0} {$i <= 7} {incr i} {
        via1 [expr {$xq + ($i - 3.5) * 0.48}] [expr {$i % 2 ? -22.2 : -19.8}]
    }
    via1 [expr {$xq - 2.25}] -22.2
    rect m2 [expr {$xq - 1.81}] -19.96 [expr {$xq + 1.33}] -19.64
    rect m2 [expr {$xq - 2.41}] -22.36 [expr {$xq + 1.81}] -22.04
    rect m2 [expr {$xq - 2.41}] -24.8 [expr {$xq - 2.09}] -22.04
    rect m1 [expr {$xq - 1.105}] -18.84 [expr {$xq + 2.28}] -18.61
    rect m1 [expr {$xq - 1.585}] -23.39 [expr {$xq + 2.28}] -23.16

    # Input from the previous stage's track, output to this stage's track
    rect m1 [expr {$xq + 1.96}] -23.39 [expr {$xq + 2.28}] -11.225
    via1 [expr {$xq + 2.12}] [track $input]
    rect m3 [expr {$xq - 0.7}] -20.89 [expr {$xq - 0.3}] -10.215
    foreach y [list -10.4 -19.8 [track $output]] {
        via2 [expr {$xq - 0.5}] $y
    }
    via3 [expr {$xq - 0.5}] -20.7
    rect m4 [expr {$xq - 0.7}] -31.6 [expr {$xq - 0.3}] -20.51

    # Band units beside the stage, and the tap-load dummy
    band $k $xa $xb [expr {$k < 5}]
}

# Band capacitors (1, 2 and 4 units of 8 x 8 um) with their switches
proc band {k xa xb dummy} {
    set ya -51.1
    set yb1 [expr {$ya + 9.6}]
    set yb0 [expr {$ya - 4.8}]
    set ycd [expr {$ya - 12.0}]
    device CB${k}2 cap_mim_m3_1 $xa $ya w 8 l 8 nx 1 ny 4
    device CB${k}1 cap_mim_m3_1 $xb $yb1 w 8 l 8 nx 1 ny 2
    device CB${k}0 cap_mim_m3_1 $xb $yb0 w 8 l 8 nx 1 ny 1
    band_switch MS${k}2 [expr {$xa + 1.0}] -27.0 8 -29.0
    band_switch MS${k}1 [expr {$xb + 1.5}] -27.0 4 -29.8
    band_switch MS${k}0 [expr {$xb + 5.63}] -27.0 2 -30.6

    # Top plates to the stage node bar
    rect m4 [expr {$xa - 0.99}] -31.6 [expr {$xb - 0.47}] -31.2
    rect m4 [expr {$xa - 0.99}] -31.9 [expr {$xa - 0.47}] -31.4
    rect m4 [expr {$xb - 0.99}] -31.9 [expr {$xb - 0.47}] -31.4
    rect m4 [expr {$xb - 0.99}] [expr {$yb0 + 3.7}] [expr {$xb - 0.47}] [expr {$yb1 - 9.5}]

    # Bottom plates up to the switch drains
    rect m3 [expr {$xa + 0.8}] [expr {$ya + 18.5}] [expr {$xa + 1.2}] -27.065
    rect m3 [expr {$xb + 1.3}] [expr {$yb1 + 8.9}] [expr {$xb + 1.7}] -27.065
    rect m3 [expr {$xb + 4.93}] [expr {$yb0 - 1.0}] [expr {$xb + 5.83}] [expr {$yb0 + 1.0}]
    rect m3 [expr {$xb + 5.43}] [expr {$yb0 - 1.0}] [expr {$xb + 5.83}] -27.065

    if {$dummy} {
        device CD$k cap_mim_m3_1 $xb $ycd w 3.2 l 3.2 nx 1 ny 1
        rect m4 [expr {$xb - 0.99}] [expr {$ycd + 1.3}] [expr {$xb - 0.47}] [expr {$yb0 - 3.7}]
        rect m3 [expr {$xb - 2.53}] -71.0 [expr {$xb + 2.53}] [expr {$ycd - 1.7}]
    }
}

# Stop with an error status rather than at Magic's prompt
if {[catch {

# Stages, each feeding the next along the tracks
for {set k 1} {$k <= $columns} {incr k} {
    stage $k [expr {($k - 1) * $pitch}] [expr {($k + 3) % 5}] [expr {$k - 1}]
}

# Decoupling capacitor (4 units of 25 x 25 um) beside the first stage
set xc2 [expr {-2.5 - 13.43}]
set xc1 [expr {$xc2 - 28.06}]
set yc -33.1
device CDEC_A cap_mim_m3_1 $xc1 $yc w 25 l 25 nx 1 ny 2
device CDEC_B cap_mim_m3_1 $xc2 $yc w 25 l 25 nx 1 ny 2
rect m4 [expr {$xc1 - 0.99}] -6.15 [expr {$xc2 + 9.0}] -5.15
foreach xs [list $xc1 $xc2] {
    rect m4 [expr {$xs - 0.99}] -6.6 [expr {$xs - 0.47}] -6.0
    foreach dx {3.0 8.0} {
        via3 [expr {$xs + $dx}] -5.65
        via2 [expr {$xs + $dx + 0.7}] -5.7
        rect m3 [expr {$xs + $dx - 0.19}] -5.885 [expr {$xs + $dx + 0.885}] -5.465
    }
}
rect m3 [expr {$xc1 - 13.43}] -71.0 [expr {$xc2 + 13.43}] [expr {$yc - 25.9}]

# Rails
set cap_left [expr {$xc1 - 13.43}]
rect m2 $left 6.93 $right 7.93
rect m2 $left 4.8 $right 5.3
rect m2 $left 3.45 $right 3.92
rect m2 $cap_left -6.2 $right -5.2
rect m2 $left -25.2 $right -24.4
rect m2 $left -29.2 $right -28.8
rect m2 $left -30.0 $right -29.6
rect m2 $left -30.8 $right -30.4
rect m3 $cap_left -71.8 $right -71.0
rect m3 -1.5 -71.0 -1.1 -24.4
via2 -1.3 -24.8
for {set index 0} {$index < 5} {incr index} {
    set y [track $index]
    rect m2 0 [expr {$y - 0.2}] $right [expr {$y + 0.2}]
}

# Ports in netlist order, then the probed inner nets
label_at vdd m2 [expr {$left + 0.3}] 7.43 1
label_at vss m2 [expr {$left + 0.3}] -24.8 2
label_at vci m2 [expr {$left + 0.3}] 3.685 3
label_at vcp m2 [expr {$left + 0.3}] 5.05 4
label_at band2 m2 [expr {$left + 0.3}] -29.0 5
label_at band1 m2 [expr {$left + 0.3}] -29.8 6
label_at band0 m2 [expr {$left + 0.3}] -30.6 7
label_at out m2 [expr {$right - 0.3}] [track 4] 8
label_at vvirt m2 [expr {$cap_left + 0.3}] -5.7
for {set index 0} {$index < 4} {incr index} {
    label_at s[expr {$index + 1}] m2 0.3 [track $index]
}

file mkdir build/layout
gds write build/layout/ring.gds

} message]} {
    puts stderr "ring: $message"
    exit 1
}
quit -noprompt
