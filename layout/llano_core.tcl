# llano_core layout

drc off
snap internal
file mkdir build/layout
cd build/layout
load llano_core
cellname delete (UNNAMED)

# Paint helpers, all lengths in um
proc u {value} {expr {int(round($value * 200.0))}}

proc rect {layer x1 y1 x2 y2} {
    box values [u $x1] [u $y1] [u $x2] [u $y2]
    paint $layer
}

proc via1 {x y} {
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
    rect m2 [expr {$x - 0.18}] [expr {$y - 0.13}] [expr {$x + 0.18}] [expr {$y + 0.13}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect m2 [expr {$x - 0.14}] [expr {$y - 0.19}] [expr {$x + 0.14}] [expr {$y + 0.19}]
    rect m3 [expr {$x - 0.19}] [expr {$y - 0.165}] [expr {$x + 0.19}] [expr {$y + 0.165}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# Device geometry of the kit's generators, top gate contact only
# The generators draw the diffusion centre 0.155 um (nfet) or 0.18 um (pfet)
# below the cell origin, and the gate contact row above it.
set geometry(nfet) {sky130_fd_pr__nfet_01v8 -0.155 0.275}
set geometry(nlvt) {sky130_fd_pr__nfet_01v8_lvt -0.155 0.275}
set geometry(pfet) {sky130_fd_pr__pfet_01v8 -0.18 0.32}
set geometry(plvt) {sky130_fd_pr__pfet_01v8_lvt -0.18 0.32}

proc half_width {kind l nf} {
    if {$kind eq "res"} {return 0.345}
    if {$kind eq "tap"} {return 0.1}
    return [expr {$nf * ($l + 0.29) / 2.0 + 0.145}]
}

proc extent {kind w} {
    global geometry
    if {$kind eq "res"} {return {-17.05 17.05}}
    if {$kind eq "tap"} {set kind nfet}
    lassign $geometry($kind) model offset gate
    return [list [expr {$offset - $w / 2.0}] [expr {$offset + $w / 2.0 + $gate + 0.115}]]
}

# Place one device and record its terminals
# A hook is a stub from a terminal to its net's track: "sd" goes down, "gate" up,
# and the other way in a flipped row. Resistor heads sit 16 um from the centre,
# which holds for the 30 um units only.
proc place {name kind w l nf x y gatenet evennet oddnet} {
    global geometry hooks row flip
    set sign [expr {$flip ? -1 : 1}]
    if {$kind eq "res"} {
        set cell [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_0p69 l $l guard 0]
        box values [u $x] [u $y] [u $x] [u $y]
        getcell $cell child 0 0 parent [u $x] [u $y]
        identify $name
        lappend hooks [list $row sd $evennet $x [expr {$y - 16.0}]]
        lappend hooks [list $row gate $gatenet $x [expr {$y + 16.0}]]
        return
    }
    if {$kind eq "tap"} {
        set centre [expr {$y - $sign * 0.155}]
        box values [u [expr {$x - 0.085}]] [u [expr {$centre - $w / 2.0}]] [u [expr {$x + 0.085}]] [u [expr {$centre + $w / 2.0}]]
        sky130::subconn_draw
        sky130::mcon_draw vert
        lappend hooks [list $row sd $evennet $x [expr {$centre - $sign * ($w / 2.0 - 0.1)}]]
        return
    }
    lassign $geometry($kind) model offset gate
    set cell [magic::gencell_makecell sky130::$model w $w l $l nf $nf \
        guard 0 topc 1 botc 0]
    box values [u $x] [u $y] [u $x] [u $y]
    if {$flip} {
        getcell $cell v child 0 0 parent [u $x] [u $y]
    } else {
        getcell $cell child 0 0 parent [u $x] [u $y]
    }
    identify $name
    set pitch [expr {$l + 0.29}]
    set centre [expr {$y + $sign * $offset}]
    set edge [expr {$centre - $sign * ($w / 2.0 - 0.1)}]
    for {set k 0} {$k <= $nf} {incr k} {
        set net [expr {$k % 2 ? $oddnet : $evennet}]
        lappend hooks [list $row sd $net [expr {$x + ($k - $nf / 2.0) * $pitch}] $edge]
    }
    set gy [expr {$centre + $sign * ($w / 2.0 + $gate)}]
    set reach [expr {($nf - 1) * $pitch / 2.0 + $l / 2.0 - 0.02}]
    if {$nf > 1} {
        rect m1 [expr {$x - $reach}] [expr {$gy - 0.115}] [expr {$x + $reach}] [expr {$gy + 0.115}]
    }
    # Land the gate stub off centre in a flipped row, so that it passes the
    # stubs that rise from the row below into the same tracks.
    set gx [expr {$flip && $nf > 1 ? $x + 1.0 : $x}]
    lappend hooks [list $row gate $gatenet $gx $gy]
}

# Stack one row of devices above the last
# Tracks are listed from the row outwards. A braced group shares one height,
# and an empty group leaves a free pitch. Options: gap above the last row, indent from the left, flip (gates down,
# sources and drains up), and share, which takes the tracks below the row
# from the band above the last row.
set pitch 0.7
set top_edge 0.0
set row -1
set flip 0
proc row {sdtracks gatetracks devices args} {
    global row rows top_edge pitch track flip upper
    set options [dict merge {gap 0.0 indent 0.0 flip 0 share 0} $args]
    set flip [dict get $options flip]
    set indent [dict get $options indent]
    incr row
    set low 0.0
    set high 0.0
    foreach device $devices {
        lassign $device name kind w l
        lassign [extent $kind $w] bottom top
        if {$flip} {lassign [list [expr {-$top}] [expr {-$bottom}]] bottom top}
        set low [expr {min($low, $bottom)}]
        set high [expr {max($high, $top)}]
    }
    if {$flip} {
        lassign [list gate $gatetracks sd $sdtracks] below lower above higher
    } else {
        lassign [list sd $sdtracks gate $gatetracks] below lower above higher
    }

    # Find the row's height and the tracks below it
    if {[dict get $options share]} {
        set y [expr {$top_edge - 0.19 + 0.6 - $low}]
        foreach group $lower {
            foreach net $group {
                if {![info exists upper($net)]} {error "row $row: no $net track to share"}
                set track($row,$below,$net) $upper($net)
            }
        }
    } else {
        set span [expr {0.6 + $pitch * ([llength $lower] - 1) + 0.19}]
        set y [expr {$top_edge + 0.5 + [dict get $options gap] + $span - $low}]
        set k 0
        foreach group $lower {
            foreach net $group {set track($row,$below,$net) [expr {$y + $low - 0.6 - $pitch * $k}]}
            incr k
        }
    }

    # Place the devices from left to right
    set x $indent
    foreach device $devices {
        lassign $device name kind w l nf gatenet evennet oddnet
        set half [half_width $kind $l $nf]
        set x [expr {$x + $half}]
        place $name $kind $w $l $nf $x $y $gatenet $evennet $oddnet
        set space [expr {$kind eq "res" ? 1.6 : 1.0}]
        set x [expr {$x + $half + $space}]
    }

    # Lay the tracks above it
    array unset upper
    set k 0
    foreach group $higher {
        foreach net $group {
            set track($row,$above,$net) [expr {$y + $high + 0.6 + $pitch * $k}]
            set upper($net) $track($row,$above,$net)
        }
        incr k
    }
    set rows($row) [list [expr {$y + $low}] [expr {$y + $high}] $indent [expr {$x - 1.0}]]
    set top_edge [expr {$y + $high + 0.6 + $pitch * ([llength $higher] - 1) + 0.19}]
}

# Draw a tap ring around rows and tie it to its net on the left side
# Every track of the tie net that crosses the left side gets a via there.
proc ring {first last kind net} {
    global rows track
    set y1 [expr {[lindex $rows($first) 0] - 1.0}]
    set y2 [expr {[lindex $rows($last) 1] + 1.0}]
    set x1 [lindex $rows($first) 2]
    set x2 [lindex $rows($first) 3]
    for {set r $first} {$r <= $last} {incr r} {
        set x1 [expr {min($x1, [lindex $rows($r) 2])}]
        set x2 [expr {max($x2, [lindex $rows($r) 3])}]
    }
    set x1 [expr {$x1 - 1.0}]
    set x2 [expr {$x2 + 1.0}]
    box values [u $x1] [u $y1] [u $x2] [u $y2]
    if {$kind eq "nwell"} {sky130::nwell_draw} else {sky130::subconn_guard_draw}
    box values [u [expr {$x1 - 0.085}]] [u [expr {$y1 + 0.4}]] [u [expr {$x1 + 0.085}]] [u [expr {$y2 - 0.4}]]
    sky130::mcon_draw vert
    foreach key [array names track "*,$net"] {
        set y $track($key)
        if {$y > $y1 + 0.6 && $y < $y2 - 0.6} {
            via1 $x1 $y
            lappend ::ties($key) $x1
        }
    }
}

# Comparator and bias devices, bottom row first
# Each device: name kind w l nf gate even-columns odd-columns
# Substrate taps stand in the nfet rows, since the ring alone is over 15 um
# from their inner diffusions (latch-up rule LU.2).
# Bias resistors and the leaker's middle, with a dummy resistor at each end
row {vss ns nr2 kl8 {kl7 kl6 kl5} kl4} {{nr1 nr3} vss vdd} {
    {XRD1 res 0.69 30 1 vss vss -}
    {XR1 res 0.69 30 1 nr1 ns -}
    {XR2 res 0.69 30 1 nr1 nr2 -}
    {XR3 res 0.69 30 1 nr3 nr2 -}
    {XR4 res 0.69 30 1 nr3 vss -}
    {XRD2 res 0.69 30 1 vss vss -}
    {T01 tap 0.42 - - - vss -}
    {MK7 nfet 0.42 15 1 vdd kl8 kl7}
    {T02 tap 0.42 - - - vss -}
    {MK6 nfet 0.42 15 1 vdd kl7 kl6}
    {T03 tap 0.42 - - - vss -}
    {MK5 nfet 0.42 15 1 vdd kl6 kl5}
    {T04 tap 0.42 - - - vss -}
    {MK4 nfet 0.42 15 1 vdd kl5 kl4}
    {T05 tap 0.42 - - - vss -}
}

# Leaker's lower end
row {vss kl4 {kl3 kl2 kl1}} {vdd} {
    {T11 tap 0.42 - - - vss -}
    {MK3 nfet 0.42 15 1 vdd kl4 kl3}
    {T12 tap 0.42 - - - vss -}
    {MK2 nfet 0.42 15 1 vdd kl3 kl2}
    {T13 tap 0.42 - - - vss -}
    {MK1 nfet 0.42 15 1 vdd kl2 kl1}
    {T14 tap 0.42 - - - vss -}
    {MK0 nfet 0.42 15 1 vdd kl1 vss}
    {T15 tap 0.42 - - - vss -}
}

# Bias core with its K = 4 units around the unit device, start-up and logic
row {vss pbias ns na idle st enb bias_ok} {na idle en enb} {
    {T21 tap 0.42 - - - vss -}
    {MN2A nfet 2 2 1 na pbias ns}
    {MN2B nfet 2 2 1 na pbias ns}
    {MN1 nfet 2 2 1 na na vss}
    {MN2C nfet 2 2 1 na pbias ns}
    {MN2D nfet 2 2 1 na pbias ns}
    {T22 tap 0.42 - - - vss -}
    {MSS nfet 1 2 1 na idle vss}
    {MST nlvt 0.42 1 1 idle pbias st}
    {MSTE nfet 0.42 0.15 1 en st vss}
    {MINN nfet 0.42 0.15 1 en enb vss}
    {MNOFF nfet 0.42 0.15 1 enb na vss}
    {MOA nfet 0.42 0.15 1 idle bias_ok vss}
    {MOB nfet 0.42 0.15 1 enb bias_ok vss}
    {T23 tap 0.42 - - - vss -}
}

# Mirror load: A B over B A with dummies at the row ends, centred under the pair
row {vss d1 d2} {d2 vss} {
    {MLD1 nfet 4 8 1 vss vss vss}
    {ML1A nfet 4 8 1 d2 d2 vss}
    {ML2A nfet 4 8 1 d2 d1 vss}
    {MLD2 nfet 4 8 1 vss vss vss}
} gap 2.5 indent 24.2
row {vss d1 d2} {d2 vss} {
    {MLD3 nfet 4 8 1 vss vss vss}
    {ML2B nfet 4 8 1 d2 d1 vss}
    {ML1B nfet 4 8 1 d2 d2 vss}
    {MLD4 nfet 4 8 1 vss vss vss}
} indent 24.2 flip 1 share 1

# Input pair: B3 A3 A4 B4 under A1 B1 B2 A2, dummies at the row ends
# The outer columns of each unit are sources, which keeps the drains small.
row {cs {} d1 {} d2} {inp inm cs} {
    {MPD3 plvt 5 3 4 cs cs cs}
    {MPB3 plvt 5 3 4 inm cs d2}
    {MPA3 plvt 5 3 4 inp cs d1}
    {MPA4 plvt 5 3 4 inp cs d1}
    {MPB4 plvt 5 3 4 inm cs d2}
    {MPD4 plvt 5 3 4 cs cs cs}
} gap 2.5
row {cs {} d2 {} d1} {inp inm cs} {
    {MPD1 plvt 5 3 4 cs cs cs}
    {MPA1 plvt 5 3 4 inp cs d1}
    {MPB1 plvt 5 3 4 inm cs d2}
    {MPB2 plvt 5 3 4 inm cs d2}
    {MPA2 plvt 5 3 4 inp cs d1}
    {MPD2 plvt 5 3 4 cs cs cs}
} flip 1 share 1

# Second stage above the pair, flipped so that the gate of MS2 faces the pair
row {vss kl8 kl9 enc o3 rail_ok o2} {vdd idle enc en o2 o3 d1} {
    {T31 tap 0.42 - - - vss -}
    {MK8 nfet 0.42 15 1 vdd kl8 kl9}
    {T32 tap 0.42 - - - vss -}
    {MK9 nfet 0.42 15 1 vdd kl9 o2}
    {T33 tap 0.42 - - - vss -}
    {MS2 nlvt 4 2 1 d1 o2 vss}
    {MID nlvt 1.68 1 1 idle o2 vss}
    {MOFF nfet 0.42 0.15 1 enc o2 vss}
    {MEN nfet 0.42 0.15 1 en enc vss}
    {MI1N nfet 0.42 0.15 1 o2 o3 vss}
    {MI2N nfet 0.42 0.15 1 o3 rail_ok vss}
    {T34 tap 0.42 - - - vss -}
} gap 2.5 flip 1

# Sources on pbias, enables and output inverters
row {vdd cs o2 o3 rail_ok enc na pbias enb idle no1 bias_ok} {pbias en idle enb o2 o3} {
    {MPA pfet 4 2 1 pbias na vdd}
    {MPB pfet 4 2 1 pbias pbias vdd}
    {MINP pfet 0.42 0.25 1 en enb vdd}
    {MPOFF pfet 0.42 0.25 1 en pbias vdd}
    {MSD pfet 0.42 0.25 1 en idle vdd}
    {MOC pfet 0.84 0.25 1 idle vdd no1}
    {MOD pfet 0.84 0.25 1 enb no1 bias_ok}
    {MEP pfet 0.42 0.25 1 en enc vdd}
    {MT1 pfet 4 2 1 pbias cs vdd}
    {MT2 pfet 4 2 1 pbias cs vdd}
    {MS2L1 pfet 4 2 1 pbias o2 vdd}
    {MS2L2 pfet 4 2 1 pbias o2 vdd}
    {MS2L3 pfet 4 2 1 pbias o2 vdd}
    {MS2L4 pfet 4 2 1 pbias o2 vdd}
    {MI1P pfet 0.84 0.25 1 o2 o3 vdd}
    {MI2P pfet 0.84 0.25 1 o3 rail_ok vdd}
} gap 2.5

# Bias sense pull-up stack
row {vdd {sl5 sl4 sl3 sl2 sl1} idle} {enb} {
    {MPL5 pfet 0.42 15 1 enb vdd sl5}
    {MPL4 pfet 0.42 15 1 enb sl5 sl4}
    {MPL3 pfet 0.42 15 1 enb sl4 sl3}
    {MPL2 pfet 0.42 15 1 enb sl3 sl2}
    {MPL1 pfet 0.42 15 1 enb sl2 sl1}
    {MPL0 pfet 0.42 15 1 enb sl1 idle}
}

# Guard rings: substrate on vss, the pair's well on cs, the others on vdd
ring 0 2 psub vss
ring 3 4 psub vss
ring 5 6 nwell cs
ring 7 7 psub vss
ring 8 9 nwell vdd

# Stubs from every terminal to its track
foreach hook $hooks {
    lassign $hook r band net x y
    if {$net eq "-"} continue
    if {![info exists track($r,$band,$net)]} {error "no $band track for $net in row $r"}
    set ty $track($r,$band,$net)
    rect m1 [expr {$x - 0.13}] [expr {min($ty - 0.18, $y)}] [expr {$x + 0.13}] [expr {max($ty + 0.18, $y)}]
    via1 $x $ty
    lappend ties($r,$band,$net) $x
}

# Pick a trunk position for a net where its tracks overlap
# The cost is the track length added outside each track's own span. A place
# next to another trunk that shares rows is refused, and the search steps out.
proc trunk_x {net} {
    global segments ties track taken
    set spans {}
    set ys {}
    foreach key $segments($net) {
        set xs [lsort -real $ties($key)]
        lappend spans [list [lindex $xs 0] [lindex $xs end]]
        lappend ys $track($key)
    }
    set ys [lsort -real $ys]
    set low [expr {[lindex $ys 0] - 1.0}]
    set high [expr {[lindex $ys end] + 1.5}]
    set best {}
    foreach span $spans {
        foreach x $span {
            foreach step {0 1 -1 2 -2 3 -3 4 -4 5 -5 6 -6} {
                set candidate [expr {$x + 0.8 * $step}]
                set free 1
                foreach other $taken {
                    lassign $other ox olow ohigh
                    if {abs($candidate - $ox) < 0.8 && $low < $ohigh && $olow < $high} {set free 0}
                }
                if {!$free} continue
                set cost 0.0
                foreach other $spans {
                    lassign $other left right
                    set cost [expr {$cost + max(0.0, $left - $candidate, $candidate - $right)}]
                }
                if {$best eq "" || $cost < [lindex $best 1] - 1e-6} {set best [list $candidate $cost]}
            }
        }
    }
    if {$best eq ""} {error "no free place for the $net trunk"}
    set x [lindex $best 0]
    lappend taken [list $x $low $high]
    return $x
}

# Vertical trunks on metal3 join each net's tracks, ports at their tops
# The comparator's nets get local trunks beside their devices. Bias, enable
# and supply nets run down the left edge.
set local {d1 d2 inp inm cs o2 o3 enc rail_ok}
set edge {vss vdd pbias idle na ns en enb bias_ok kl8 kl4}
set ports {vdd vss en inp inm rail_ok bias_ok pbias}
set labels {idle}
set taken {}
foreach key [array names ties] {
    lassign [split $key ,] r band net
    lappend segments($net) $key
}
set k 0
foreach net [concat $local $edge] {
    if {[lsearch $local $net] >= 0} {
        set tx [trunk_x $net]
    } else {
        set tx [expr {-3.0 - $k}]
        incr k
    }
    set ys {}
    foreach key $segments($net) {
        lappend ties($key) $tx
        via2 $tx $track($key)
        lappend ys $track($key)
    }
    set ys [lsort -real $ys]
    set top [expr {[lindex $ys end] + 1.0}]
    rect m3 [expr {$tx - 0.19}] [expr {[lindex $ys 0] - 0.3}] [expr {$tx + 0.19}] $top
    if {[lsearch $ports $net] >= 0 || [lsearch $labels $net] >= 0} {
        rect m3 [expr {$tx - 0.19}] [expr {$top - 0.4}] [expr {$tx + 0.19}] $top
        label $net c metal3
    }
    if {[lsearch $ports $net] >= 0} {port make [expr {[lsearch $ports $net] + 1}]}
    puts "llano_core: trunk $net at x = $tx um"
}
foreach net [array names segments] {
    if {[lsearch [concat $local $edge] $net] < 0 && [llength $segments($net)] > 1} {error "net $net needs a trunk"}
}

# Tracks on metal2 from end to end of their vias
foreach key [array names ties] {
    set xs [lsort -real $ties($key)]
    if {[llength $xs] < 2} {error "track $key has a single via"}
    set y $track($key)
    rect m2 [expr {[lindex $xs 0] - 0.24}] [expr {$y - 0.19}] [expr {[lindex $xs end] + 0.24}] [expr {$y + 0.19}]
}

# Check and write
select top cell
drc style drc(full)
drc on
drc check
drc catchup
drc count total
puts "llano_core: size [expr {[box width] / 200.0}] x [expr {[box height] / 200.0}] um"
writeall force
gds write llano_core.gds
quit -noprompt
