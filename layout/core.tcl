# =============================================================================
# core.tcl                         Regulation core layout, Magic batch script
# =============================================================================

set build build/layout
file mkdir $build
cd $build
file delete {*}[glob -nocomplain *.mag]
gds readonly true

# -----------------------------------------------------------------------------
# Drawing helpers, coordinates in um
# -----------------------------------------------------------------------------

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# square via centred on a point
proc via {type x y {size 0.4}} {
    set half [expr {$size / 2.0}]
    rect $type [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc pin {name layer x y index} {
    box values ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
    port make $index
}

proc place {cell instance x y} {
    box values ${x}um ${y}um ${x}um ${y}um
    getcell $cell child 0 0
    identify $instance
}

proc device {cell generator parameters} {
    load $cell
    box values 0 0 0 0
    sg13g2::${generator}_draw [dict merge [sg13g2::${generator}_defaults] $parameters]
    save $cell
}

# -----------------------------------------------------------------------------
# Divider: 14 rppd units in one row, dummies at both ends
# -----------------------------------------------------------------------------

# one row of 14 units, 1 um x 38.4 um, inside a substrate guard ring; the
# array is centred on its origin, unit k at x = -9.62 + 1.48 k
device divider_array rppd {w 1.0 l 38.4 nx 14 bar 0 guard 1 doports 0}
device divider_cap cap_cmim {w 8.2 l 8.2 doports 0}

set unit_pitch 1.48
set unit_x0    -9.62
set pad_y      19.44
set ring_y     20.19

proc unit_x {k} {
    return [expr {$::unit_x0 + $k * $::unit_pitch}]
}

# unit order, upper leg U and lower leg L, common centroid at 6.5
#   0  1  2  3  4  5  6  7  8  9  10 11 12 13
#   D  U1 L1 U2 L2 U3 L3 L4 U4 L5 U5 L6 U6 D
# nets on each end, as {unit net} pairs; vss ends run in Metal1 to the ring
set top_ends {
    1 vout    3 upper2  5 upper2  8 upper4  10 upper4  12 fb
    2 fb      4 lower2  6 lower2  7 lower4  9  lower4  11 vss
    0 vss     13 vss
}
set bottom_ends {
    1 upper1  3 upper1  5 upper3  8 upper3  10 upper5  12 upper5
    2 lower1  4 lower1  6 lower3  7 lower3  9  lower5  11 lower5
    0 vss     13 vss
}

# Metal3 tracks above and below the array, nets on one track share it in x
set top_track    {upper2 21.5  upper4 21.5  lower2 22.5  lower4 22.5  fb 23.5  vout 24.5}
set bottom_track {upper1 -21.5 upper3 -21.5 upper5 -21.5 lower1 -22.5 lower3 -22.5 lower5 -22.5}

proc join_ends {ends tracks side} {
    set span [dict create]
    foreach {k net} $ends {
        set x [unit_x $k]
        if {$net eq "vss"} {
            rect metal1 [expr {$x - 0.3}] [expr {$side * $::pad_y}] [expr {$x + 0.3}] [expr {$side * $::ring_y}]
            continue
        }
        set y [dict get $tracks $net]
        rect metal2 [expr {$x - 0.2}] [expr {$side * $::pad_y}] [expr {$x + 0.2}] $y
        via via2 $x $y
        dict lappend span $net $x
    }
    foreach net [dict keys $span] {
        set xs [lsort -real [dict get $span $net]]
        set y [dict get $tracks $net]
        rect metal3 [expr {[lindex $xs 0] - 0.25}] [expr {$y - 0.25}] [expr {[lindex $xs end] + 0.25}] [expr {$y + 0.25}]
    }
}

load divider
place divider_array resistors 0 0
join_ends $top_ends $top_track 1
join_ends $bottom_ends $bottom_track -1

# feed-forward MIM beside the array, top plate (TopMetal1) on vout
place divider_cap feedforward 17.1 14.0

# fb: Metal5 strap off the bottom plate, down to its Metal3 track
rect metal5 14.5 18.0 15.5 24.0
rect metal4 14.6 22.5 15.4 23.75
via  via4 15.0 22.8
via  via3 15.0 23.5
rect metal3 8.0 23.25 15.4 23.75

# vout: TopMetal1 strap off the top plate, down to its Metal3 track
rect metal6 17.3 17.0 19.3 26.6
rect metal5 17.6 24.0 19.0 26.4
via  via5 18.3 25.9 0.62
rect metal4 18.0 24.2 18.6 25.4
via  via4 18.3 25.1
via  via3 18.3 24.5
rect metal3 -9.87 24.25 18.6 24.75

# ports on metal, vss on a tab of the guard ring
rect metal1 -11.4 -0.5 -10.6 0.5
pin vout metal3 -8.0  24.5  1
pin fb   metal3 -6.0  23.5  2
pin vss  metal1 -11.0  0.0  3
save divider

gds write divider.gds
quit -noprompt
