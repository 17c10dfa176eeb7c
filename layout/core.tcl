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

proc snap {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

# nothing is painted while drawing is off, so terminals can be listed first
set drawing 1

# origin of the row being drawn
set row_y 0.0

proc rect {layer x1 y1 x2 y2} {
    if {!$::drawing} return
    set y1 [expr {$y1 + $::row_y}]
    set y2 [expr {$y2 + $::row_y}]
    box values [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
    paint $layer
}

# square via centred on a point
proc via {type x y {size 0.4}} {
    set half [expr {$size / 2.0}]
    rect $type [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc pin {name layer x y index} {
    box values [snap $x]um [snap $y]um [snap $x]um [snap $y]um
    label $name c $layer
    port make $index
}

proc place {cell instance x y} {
    set y [expr {$y + $::row_y}]
    box values [snap $x]um [snap $y]um [snap $x]um [snap $y]um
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
# Devices
# -----------------------------------------------------------------------------

# Drains and sources leave on Metal3 upwards from the middle of their Metal2
# stripes, gates and bulk taps leave downwards, and both MIM plates and both
# ends of a resistor with an even number of segments leave upwards. The
# offsets below are those of the kit's generators for hv MOS, rppd and cmim.

set export [dict create]

# supply and output nets get wide tracks and columns, with rows of cuts
set wide_nets {vin vss vout}

proc wire_width {net} {
    return [expr {$net in $::wide_nets ? 1.2 : 0.3}]
}

# track centres stacked from an edge, upwards (1) or downwards (-1), 0.3 um apart
proc stack {nets edge direction} {
    set centres [dict create]
    foreach net $nets {
        set width [wire_width $net]
        dict set centres $net [expr {$edge + $direction * $width / 2.0}]
        set edge [expr {$edge + $direction * ($width + 0.3)}]
    }
    return [list $centres $edge]
}

proc device_cell {row entry} {
    lassign $entry name kind sizes
    set cell ${row}_$name
    switch $kind {
        nmos - pmos {
            lassign $sizes width length fingers
            device $cell sg13_hv_$kind [list w $width l $length nf $fingers guard 1 doports 0]
        }
        rppd {
            lassign $sizes width length segments
            device $cell rppd [list w $width l $length nx $segments bar 0 guard 1 doports 0]
        }
        cmim {
            lassign $sizes side
            device $cell cap_cmim [list w $side l $side doports 0]
        }
        divider {
            return [list divider {*}$::extent(divider)]
        }
    }
    select top cell
    set extent [box values]
    select clear
    return [list $cell {*}[string map {um {}} $extent]]
}

# bulk tap: a Metal1 tab below the guard ring, stacked up to Metal3
proc bulk_tap {x ring_bottom} {
    rect metal1 [expr {$x - 0.2}] [expr {$ring_bottom - 0.55}] [expr {$x + 0.2}] [expr {$ring_bottom + 0.16}]
    rect metal2 [expr {$x - 0.15}] [expr {$ring_bottom - 0.6}] [expr {$x + 0.15}] [expr {$ring_bottom - 0.1}]
    rect via1 [expr {$x - 0.15}] [expr {$ring_bottom - 0.5}] [expr {$x + 0.15}] [expr {$ring_bottom - 0.2}]
    rect via2 [expr {$x - 0.15}] [expr {$ring_bottom - 0.5}] [expr {$x + 0.15}] [expr {$ring_bottom - 0.2}]
    return [expr {$ring_bottom - 0.35}]
}

# terminals as {net x y side layer}, with the local wiring drawn
proc device_terminals {entry x} {
    lassign $entry name kind sizes nets
    set terminals {}
    switch $kind {
        nmos - pmos {
            lassign $sizes width length fingers

            # nets as {drain gate source bulk}, or for interdigitated devices
            # {stripe nets, left to right} {gate nets} bulk
            if {[llength $nets] == 3} {
                lassign $nets stripes gates bulk
            } else {
                lassign $nets drain gate source bulk
                set stripes {}
                for {set k 0} {$k <= $fingers} {incr k} {
                    lappend stripes [expr {$k % 2 ? $source : $drain}]
                }
                set gates [lrepeat $fingers $gate]
            }
            if {[llength $stripes] != $fingers + 1 || [llength $gates] != $fingers} {
                error "$name: [llength $stripes] stripes and [llength $gates] gates for $fingers fingers"
            }

            set pitch [expr {$length + 0.38}]
            set top [expr {$width / 2.0}]
            for {set k 0} {$k <= $fingers} {incr k} {
                set xs [expr {$x + ($k - $fingers / 2.0) * $pitch}]
                via via2 $xs 0 0.2
                lappend terminals [list [lindex $stripes $k] $xs 0 top metal3]
            }

            # a narrow single finger widens its stripes outwards, to meet the
            # Metal1 and Metal2 minimum areas
            if {$width < 0.75} {
                if {$fingers != 1} {error "$name: narrow fingers are drawn single"}
                foreach side {-1 1} {
                    set inner [expr {$x + $side * ($length / 2.0 + 0.12)}]
                    set outer [expr {$x + $side * ($length / 2.0 + 0.44)}]
                    rect metal1 [expr {min($inner, $outer)}] -0.3 [expr {max($inner, $outer)}] 0.3
                    set inner [expr {$x + $side * ($length / 2.0 + 0.1)}]
                    set outer [expr {$x + $side * ($length / 2.0 + 0.45)}]
                    rect metal2 [expr {min($inner, $outer)}] -0.35 [expr {max($inner, $outer)}] 0.35
                }
            }

            # both gate contacts get Metal2 over the ring for area; the
            # lower one is the terminal
            set yg [expr {$top + 0.22}]
            for {set k 0} {$k < $fingers} {incr k} {
                set xg [expr {$x + ($k + 0.5 - $fingers / 2.0) * $pitch}]
                rect metal2 [expr {$xg - 0.15}] $yg [expr {$xg + 0.15}] [expr {$yg + 0.55}]
                rect metal2 [expr {$xg - 0.15}] [expr {-$yg - 0.55}] [expr {$xg + 0.15}] -$yg
                via via2 $xg -$yg 0.2
                lappend terminals [list [lindex $gates $k] $xg -$yg bottom metal3]
            }
            set ring_x [expr {$fingers / 2.0 * $pitch + 0.59}]
            set xb [expr {$x + $ring_x - 0.35}]
            set yb [bulk_tap $xb [expr {-($top + 0.67)}]]
            lappend terminals [list $bulk $xb $yb bottom metal3]
        }
        rppd {
            lassign $sizes width length segments
            lassign $nets end_a end_b bulk
            set pitch [expr {$width + 0.48}]
            set head [expr {$length / 2.0 + 0.24}]
            set x0 [expr {$x - ($segments - 1) / 2.0 * $pitch}]

            # series straps, alternately at the bottom and the top heads
            for {set k 0} {$k < $segments - 1} {incr k} {
                set yh [expr {$k % 2 ? $head : -$head}]
                rect metal2 [expr {$x0 + $k * $pitch}] [expr {$yh - 0.15}] \
                    [expr {$x0 + ($k + 1) * $pitch}] [expr {$yh + 0.15}]
            }
            set last [expr {$x0 + ($segments - 1) * $pitch}]
            set ends [list $end_a $x0 top $end_b $last [expr {($segments - 1) % 2 ? "top" : "bottom"}]]
            foreach {net xe side} $ends {
                set yh [expr {$side eq "top" ? $head : -$head}]
                set outward [expr {$side eq "top" ? 0.5 : -0.5}]
                rect metal2 [expr {$xe - 0.18}] [expr {$yh - $outward * 0.37}] [expr {$xe + 0.18}] [expr {$yh + $outward}]
                via via2 $xe $yh 0.2
                lappend terminals [list $net $xe $yh $side metal3]
            }
            set ring_x [expr {($segments - 1) / 2.0 * $pitch + $width / 2.0 + 0.64}]
            set xb [expr {$x + $ring_x - 0.35}]
            set yb [bulk_tap $xb [expr {-($length / 2.0 + 1.07)}]]
            lappend terminals [list $bulk $xb $yb bottom metal3]
        }
        cmim {
            # the bottom plate leaves from its left margin, clear of the
            # top plate's TopMetal1 strap
            lassign $sizes side
            lassign $nets top_plate bottom_plate
            set half [expr {$side / 2.0}]
            lappend terminals [list $top_plate $x [expr {$half - 1.0}] top topmetal1]
            lappend terminals [list $bottom_plate [expr {$x - $half}] $half top metal5]
        }
        divider {
            foreach net {vout fb vss} side {top top bottom} {
                lassign [dict get $::export divider,$net] xe ye layer
                lappend terminals [list $net [expr {$x + $xe}] $ye $side $layer]
            }
        }
    }
    return $terminals
}

# vertical from a terminal to its track, on the terminal's own layer
proc drop {terminal track_y} {
    lassign $terminal net x y side layer
    set low [expr {min($y, $track_y)}]
    set high [expr {max($y, $track_y)}]
    switch $layer {
        metal1 {
            rect metal2 [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}]
            via via1 $x $y 0.3
            via via2 $x $y 0.3
            rect metal3 [expr {$x - 0.15}] [expr {$low - 0.15}] [expr {$x + 0.15}] [expr {$high + 0.15}]
            via via3 $x $track_y 0.3
        }
        metal3 {
            rect metal3 [expr {$x - 0.15}] [expr {$low - 0.15}] [expr {$x + 0.15}] [expr {$high + 0.15}]
            via via3 $x $track_y 0.3
        }
        metal5 {
            rect metal5 [expr {$x - 0.5}] [expr {min($y, $track_y - 0.5)}] [expr {$x + 0.5}] [expr {max($y, $track_y + 0.5)}]
            via via4 $x $track_y 0.3
        }
        topmetal1 {
            rect metal6 [expr {$x - 0.9}] $y [expr {$x + 0.9}] [expr {$track_y + 0.9}]
            rect metal5 [expr {$x - 0.5}] [expr {$track_y - 0.5}] [expr {$x + 0.5}] [expr {$track_y + 0.5}]
            via via5 $x $track_y 0.62
            via via4 $x $track_y 0.3
        }
    }
}

# -----------------------------------------------------------------------------
# Rows
# -----------------------------------------------------------------------------

# Rows are stacked upwards from the first, each device in its own guard ring.
# Every net has one Metal4 track above a row and one below, as needed, and a
# net with more than one track gets one Metal5 column that joins them all.

set device_gap 1.0
set row_gap    1.0
set rows {}

# high-impedance nets of the loop
set loop_nets {fb drive zero gate boost mirror sense_p sense_n vref_soft gsink gsrc}

proc row {name entries {start 0.0}} {
    global device_gap drawing rows

    set cursor $start
    set row_top 0.0
    set row_bottom 0.0
    set placed {}
    set terminals {}
    foreach entry $entries {
        lassign [device_cell $name $entry] cell left bottom right top
        set x [expr {$cursor - $left}]
        lappend placed [list $entry $cell $x [expr {$x + $left}] $bottom [expr {$x + $right}] $top]
        set drawing 0
        lappend terminals {*}[device_terminals $entry $x]
        set drawing 1
        set cursor [expr {$x + $right + $device_gap}]
        set row_top [expr {max($row_top, $top)}]
        set row_bottom [expr {min($row_bottom, $bottom)}]
    }

    # one track for each net and side, in order of first use, with the
    # loop's nets nearest the devices
    set top_nets {}
    set bottom_nets {}
    foreach terminal $terminals {
        lassign $terminal net x y side
        set list ${side}_nets
        if {$net ni [set $list]} {lappend $list $net}
    }
    foreach side {top bottom} {
        set nets [set ${side}_nets]
        set ${side}_nets [concat [lmap net $nets {expr {$net in $::loop_nets ? $net : [continue]}}] \
                                 [lmap net $nets {expr {$net in $::loop_nets ? [continue] : $net}}]]
    }
    set tracks [dict create]
    lassign [stack $top_nets [expr {$row_top + 1.35}] 1] centres edge_top
    dict for {net y} $centres {dict set tracks top,$net $y}
    lassign [stack $bottom_nets [expr {$row_bottom - 1.35}] -1] centres edge_bottom
    dict for {net y} $centres {dict set tracks bottom,$net $y}

    set y [expr {-$edge_bottom}]
    if {[llength $rows]} {
        set y [expr {[dict get [lindex $rows end] top] + $::row_gap - $edge_bottom}]
    }
    lappend rows [dict create name $name y $y placed $placed terminals $terminals \
        tracks $tracks top [expr {$y + $edge_top}] bottom [expr {$y + $edge_bottom}]]
}

# cost of a column at x: the track length it adds outside the terminals
proc column_cost {x spans} {
    set cost 0.0
    foreach span $spans {
        lassign $span y low high
        set cost [expr {$cost + max(0.0, $low - $x) + max(0.0, $x - $high)}]
    }
    return $cost
}

# a column keeps clear of other columns and of MIMs and their Metal5 straps;
# a MIM's bottom plate is a wide Metal5 line, and wants 0.6 um beside it (M5.f)
proc column_clear {x half low high} {
    foreach item $::columns {
        lassign $item other_x other_half other_low other_high
        if {$low < $other_high + 0.5 && $other_low < $high + 0.5
                && abs($x - $other_x) < $half + $other_half + 0.4} {return 0}
    }
    foreach item $::keep_clear {
        lassign $item x1 y1 x2 y2
        if {$low < $y2 + 0.7 && $y1 < $high + 0.7 && $x + $half + 0.7 > $x1 && $x - $half - 0.7 < $x2} {return 0}
    }
    return 1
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

dict set export divider,vout [list 18.3 24.5 metal3 0.3]
dict set export divider,fb   [list 15.0 24.0 metal5 0.3]
dict set export divider,vss  [list -11.0 0.0 metal1 0.3]
set extent(divider) {-11.6 -23.0 22.0 26.6}

# -----------------------------------------------------------------------------
# Device tables
# -----------------------------------------------------------------------------

# MOS sizes are finger width, length and fingers (the netlist's ng times m);
# rppd sizes are width, segment length and segments in series; a MIM is square.
# Each row holds devices of about one height, to keep the drops short, and a
# row can start further right to sit over the passives that it connects to.
#   name  kind  sizes            nets
row passives {
    {CSS   cmim    {58}            {vref_soft vss}}
    {RSS   rppd    {0.5 34.05 4}   {vref_soft vref_ramp vss}}
    {DIV   divider {}              {}}
    {RZ    rppd    {0.5 36.5 2}    {gate zero vss}}
    {CZ    cmim    {21}            {drive zero}}
    {RBP   rppd    {0.5 40.5 12}   {bias_p sense_p vss}}
    {CSP   cmim    {56}            {vout sense_p}}
    {RBNA  rppd    {0.5 30.375 2}  {bias_n mid_n vss}}
    {RBNB  rppd    {0.5 30.375 6}  {mid_n sense_n vss}}
    {CSN   cmim    {40}            {vout sense_n}}
}

# The input pair M1 (A) and M2 (B) is one device, AABBBBAA in fingers of
# 10 um around the common tail, with a dummy on boost at each end.
row amplifier {
    {MBA   pmos {2 2 5}        {ibias_amp ibias_amp vin vin}}
    {MZF   pmos {2 2 1}        {zbias ibias_amp vin vin}}
    {MCF   pmos {2 2 2}        {clamp_top ibias_amp vin vin}}
    {MCR   nmos {0.3 2 1}      {clamp_top clamp_top vss vss}}
    {MCS   nmos {0.3 2 1}      {clamp_gate clamp_top vss vss}}
    {MCLD  pmos {2 0.45 1}     {clamp_gate clamp_gate clamp_top clamp_top}}
    {MS1   nmos {2 0.45 1}     {vref amp_en vref_ramp vss}}
    {MTS   pmos {2 2 1}        {boost ibias_buf vin vin}}
    {MT    pmos {4 2 1}        {boost ibias_amp vin vin}}
    {MS2   nmos {2 0.45 1}     {vref_soft amp_en_b fb vss}}
    {M12   pmos {10 2 10}      {{boost boost mirror boost drive boost drive boost mirror boost boost}
                                 {boost vref_soft vref_soft fb fb fb fb vref_soft vref_soft boost} boost}}
    {MS3   nmos {2 0.45 1}     {drive amp_en_b preset vss}}
    {MCL   pmos {2 0.45 1}     {vss clamp_gate drive drive}}
    {MPR   nmos {10 0.45 1}    {preset preset vss vss}}
    {MZ    nmos {8 2 1}        {zero zbias gate vss}}
    {MZD   nmos {10 2 1}       {zbias zbias gate vss}}
    {MRP   pmos {2 0.4 1}      {zbias gate vin vin}}
    {MD    nmos {15 0.45 4}    {source drive gate vss}}
    {MDS   pmos {7 0.4 1}      {gate gate vin vin}}
    {MPU   pmos {10 0.4 1}     {gate amp_en vin vin}}
}

# The mirror MN1 (A) and MN2 (B) is ABBA in fingers of 2 um, with a shorted
# dummy at each end.
row sink {
    {MN12  nmos {2 8 6}        {{mirror mirror vss drive vss mirror mirror}
                                 {mirror mirror mirror mirror mirror mirror} vss}}
    {MF    pmos {2 2 10}       {vin ibias_buf gate vin}}
    {MRG   pmos {1 5 1}        {bias_p gate vin vin}}
    {MGS   nmos {2 0.5 13}     {vss gsink gate vss}}
    {MGD   nmos {2 0.5 2}      {gsink gsink vss vss}}
    {MAP   pmos {8 0.5 3}      {boost sense_p vin vin}}
    {MGP   pmos {8 0.5 24}     {gsink sense_p vin vin}}
    {MBP2  pmos {8 0.5 20}     {bias_p bias_p vin vin}}
    {MBPE  nmos {1 0.45 1}     {bias_p amp_en fast_on_p vss}}
    {MBP1  nmos {1 0.45 1}     {fast_on_p limit_ref vss vss}}
} 64.0

row source {
    {MB    pmos {2 2 5}        {ibias_buf ibias_buf vin vin}}
    {MR    pmos {2 2 5}        {limit_ref ibias_buf vin vin}}
    {MLD   nmos {1 0.45 5}     {limit_ref limit_ref vss vss}}
    {MPS   pmos {2 2 5}        {preset ibias_buf vin vin}}
    {MBNE  pmos {1 0.45 1}     {bias_n amp_en_b fast_on_n vin}}
    {MBNS  nmos {1 0.45 1}     {mid_n full_drive_b sense_n vss}}
    {MBN1  pmos {2 2 1}        {fast_on_n ibias_buf vin vin}}
    {MAD   pmos {4 0.5 1}      {tail_n tail_n vin vin}}
    {MAM   pmos {4 0.5 1}      {boost tail_n vin vin}}
    {MUS   pmos {4 0.4 16}     {vin gsrc gate vin}}
    {MUD   pmos {4 0.4 2}      {gsrc gsrc vin vin}}
    {MUN   nmos {10 0.5 10}    {vss sense_n gsrc vss}}
    {MAN   nmos {6 0.5 1}      {tail_n sense_n vss vss}}
    {MBN2  nmos {10 0.5 2}     {bias_n bias_n vss vss}}
    {MRND  nmos {2 1 1}        {replica_n replica_n vss vss}}
    {MRNS  nmos {2 1 1}        {bias_n replica_n vss vss}}
} 36.0

# ML (m=520) in three parallel devices
row limit {
    {ML1   nmos {1 0.45 82}    {source limit_ref vss vss}}
    {MRN   pmos {1 100 1}      {replica_n gate vin vin}}
    {MSW   nmos {10 0.45 10}   {source full_drive vss vss}}
}

row limit_more {
    {ML2   nmos {1 0.45 275}   {source limit_ref vss vss}}
}

row limit_rest {
    {ML3   nmos {1 0.45 163}   {source limit_ref vss vss}}
}

# -----------------------------------------------------------------------------
# Core: tracks and columns
# -----------------------------------------------------------------------------

set core_ports {vin vss vref vout gate ibias_amp ibias_buf amp_en amp_en_b full_drive full_drive_b}

# track spans {y low high} of each net, and the places a column must avoid
set spans [dict create]
set keep_clear {}
foreach row $rows {
    set y0 [dict get $row y]
    set xs [dict create]
    foreach terminal [dict get $row terminals] {
        lassign $terminal net x y side layer
        dict lappend xs $side,$net $x
        if {$layer in {metal5 topmetal1}} {
            set track_y [dict get $row tracks $side,$net]
            lappend keep_clear [list [expr {$x - 0.9}] [expr {$y0 + min($y, $track_y) - 0.9}] \
                [expr {$x + 0.9}] [expr {$y0 + max($y, $track_y) + 0.9}]]
        }
    }
    dict for {key list} $xs {
        lassign [split $key ,] side net
        set list [lsort -real $list]
        dict lappend spans $net [list [expr {$y0 + [dict get $row tracks $key]}] [lindex $list 0] [lindex $list end]]
    }
    foreach item [dict get $row placed] {
        lassign $item entry cell x left bottom right top
        if {[lindex $entry 1] in {cmim divider}} {
            lappend keep_clear [list $left [expr {$y0 + $bottom}] $right [expr {$y0 + $top}]]
        }
    }
}

# one column for each net with two tracks or more, loop nets first, each
# where it adds the least track and is clear of the others
set columns {}
set column_x [dict create]
set order $loop_nets
foreach net [dict keys $spans] {
    if {$net ni $order} {lappend order $net}
}
foreach net $order {
    set net_spans [dict get $spans $net]
    if {[llength $net_spans] < 2} continue
    set half [expr {[wire_width $net] / 2.0}]
    set ys [lsort -real [lmap span $net_spans {lindex $span 0}]]
    set low [expr {[lindex $ys 0] - max(0.3, $half)}]
    set high [expr {[lindex $ys end] + max(0.3, $half)}]
    set left [tcl::mathfunc::min {*}[lmap span $net_spans {lindex $span 1}]]
    set right [tcl::mathfunc::max {*}[lmap span $net_spans {lindex $span 2}]]
    set middle [expr {($left + $right) / 2.0}]
    set candidates {}
    for {set x [expr {$left - 40.0}]} {$x <= $right + 40.0} {set x [expr {$x + 0.2}]} {
        lappend candidates [list $x [expr {[column_cost $x $net_spans] + 0.001 * abs($x - $middle)}]]
    }
    set x {}
    foreach candidate [lsort -real -index 1 $candidates] {
        if {[column_clear [lindex $candidate 0] $half $low $high]} {
            set x [snap [lindex $candidate 0]]
            break
        }
    }
    if {$x eq {}} {error "no room for the $net column"}
    lappend columns [list $x $half $low $high]
    dict set column_x $net $x
}

# -----------------------------------------------------------------------------
# Core: drawing
# -----------------------------------------------------------------------------

load core
foreach row $rows {
    set row_y [dict get $row y]
    foreach item [dict get $row placed] {
        lassign $item entry cell x
        place $cell $cell $x 0
        device_terminals $entry $x
    }
    set xs [dict create]
    foreach terminal [dict get $row terminals] {
        lassign $terminal net x y side
        drop $terminal [dict get $row tracks $side,$net]
        dict lappend xs $side,$net $x
    }
    dict for {key list} $xs {
        set net [lindex [split $key ,] 1]
        if {[dict exists $column_x $net]} {lappend list [dict get $column_x $net]}
        set list [lsort -real $list]
        set y [dict get $row tracks $key]
        set half [expr {[wire_width $net] / 2.0}]
        set end [expr {max(0.3, $half)}]
        rect metal4 [expr {[lindex $list 0] - $end}] [expr {$y - $half}] [expr {[lindex $list end] + $end}] [expr {$y + $half}]
    }
}
set row_y 0.0

foreach item $columns net [dict keys $column_x] {
    lassign $item x half low high
    rect metal5 [expr {$x - $half}] $low [expr {$x + $half}] $high
    foreach span [dict get $spans $net] {
        set y [lindex $span 0]
        rect via4 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    }
}

# ports on the left end of each port net's lowest track
set index 1
foreach net $core_ports {
    set span [lindex [lsort -real -index 0 [dict get $spans $net]] 0]
    lassign $span y left
    pin $net metal4 $left $y $index
    incr index
}
save core
# Only the core is written: a second GDS write of the same cells in one
# session drops the pSD over the rppd bodies, and their resistors vanish.
gds write core.gds
quit -noprompt
