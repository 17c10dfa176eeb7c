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

proc rect {layer x1 y1 x2 y2} {
    if {!$::drawing} return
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
# Device rows
# -----------------------------------------------------------------------------

# A block is one row of devices, each in its own guard ring. Drains and
# sources leave on Metal3 upwards from the middle of their Metal2 stripes,
# gates and bulk taps leave downwards, and MIM plates leave on Metal5 and
# TopMetal1. Every net has one Metal4 track above the row and one below, as
# needed, and a Metal3 column at one end of the row joins the two and carries
# each port up out of the cell. The offsets below are those of the kit's
# generators for hv MOS, rppd and cmim.

set export [dict create]
set device_gap 1.0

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

proc columns_width {nets} {
    set width 0.0
    foreach net $nets {
        set width [expr {$width + [wire_width $net] + 0.3}]
    }
    return $width
}

proc device_cell {block entry} {
    lassign $entry name kind sizes
    set cell ${block}_$name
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

            # series straps, alternately at the top and the bottom heads
            for {set k 0} {$k < $segments - 1} {incr k} {
                set yh [expr {$k % 2 ? -$head : $head}]
                rect metal2 [expr {$x0 + $k * $pitch}] [expr {$yh - 0.15}] \
                    [expr {$x0 + ($k + 1) * $pitch}] [expr {$yh + 0.15}]
            }
            set last [expr {$x0 + ($segments - 1) * $pitch}]
            set ends [list $end_a $x0 bottom $end_b $last [expr {($segments - 1) % 2 ? "bottom" : "top"}]]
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
            lassign $sizes side
            lassign $nets top_plate bottom_plate
            lappend terminals [list $top_plate $x [expr {$side / 2.0 - 1.0}] top topmetal1]
            lappend terminals [list $bottom_plate $x [expr {-$side / 2.0}] bottom metal5]
        }
    }
    return $terminals
}

# vertical from a terminal to its track, on the terminal's own layer
proc drop {terminal track_y} {
    lassign $terminal net x y side layer
    switch $layer {
        metal3 {
            rect metal3 [expr {$x - 0.15}] [expr {min($y, $track_y) - 0.15}] \
                [expr {$x + 0.15}] [expr {max($y, $track_y) + 0.15}]
            via via3 $x $track_y 0.3
        }
        metal5 {
            rect metal5 [expr {$x - 0.5}] [expr {$track_y - 0.5}] [expr {$x + 0.5}] $y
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

# ports leave from columns at the row's right end, or at its left end
proc column_nets {terminals ports} {
    set sides [dict create]
    foreach terminal $terminals {
        lassign $terminal net x y side
        dict set sides $net $side 1
    }
    set nets {}
    foreach net [lsort [dict keys $sides]] {
        if {$net in $ports || [dict size [dict get $sides $net]] == 2} {lappend nets $net}
    }
    return $nets
}

proc block {cell entries ports {columns right}} {
    global device_gap export extent drawing

    set cells {}
    foreach entry $entries {
        lappend cells [device_cell $cell $entry]
    }

    load $cell
    set cursor 0.0
    if {$columns eq "left"} {
        set drawing 0
        set dry {}
        foreach entry $entries {
            lappend dry {*}[device_terminals $entry 0.0]
        }
        set drawing 1
        set cursor [expr {[columns_width [column_nets $dry $ports]] + 1.0}]
    }
    set row_top 0.0
    set row_bottom 0.0
    set terminals {}
    foreach entry $entries placed $cells {
        lassign $placed device left bottom right top
        set x [expr {$cursor - $left}]
        place $device [lindex $entry 0] $x 0
        lappend terminals {*}[device_terminals $entry $x]
        set cursor [expr {$x + $right + $device_gap}]
        set row_top [expr {max($row_top, $top)}]
        set row_bottom [expr {min($row_bottom, $bottom)}]
    }

    # one track for each net and side, in order of first use
    set top_nets {}
    set bottom_nets {}
    foreach terminal $terminals {
        lassign $terminal net x y side
        set list ${side}_nets
        if {$net ni [set $list]} {lappend $list $net}
    }
    set track [dict create]
    lassign [stack $top_nets [expr {$row_top + 1.35}] 1] centres cell_top
    dict for {net y} $centres {dict set track top,$net $y}
    lassign [stack $bottom_nets [expr {$row_bottom - 1.35}] -1] centres cell_bottom
    dict for {net y} $centres {dict set track bottom,$net $y}

    # columns at the row's end, for ports and for nets on both sides
    set span [dict create]
    foreach terminal $terminals {
        lassign $terminal net x y side
        drop $terminal [dict get $track $side,$net]
        dict lappend span $side,$net $x
    }
    set column_edge [expr {$columns eq "left" ? 0.3 : $cursor}]
    foreach net [column_nets $terminals $ports] {
        set width [wire_width $net]
        set half [expr {$width / 2.0}]
        set column_x [expr {$column_edge + $half}]
        set sides [lmap side {bottom top} {expr {[dict exists $track $side,$net] ? $side : [continue]}}]
        set low [dict get $track [lindex $sides 0],$net]
        rect metal3 [expr {$column_x - $half}] [expr {$low - $half}] [expr {$column_x + $half}] $cell_top
        foreach side $sides {
            set y [dict get $track $side,$net]
            rect via3 [expr {$column_x - $half}] [expr {$y - $half}] [expr {$column_x + $half}] [expr {$y + $half}]
            dict lappend span $side,$net $column_x
        }
        dict set export $cell,$net [list $column_x $cell_top metal3 $width]
        set column_edge [expr {$column_edge + $width + 0.3}]
    }
    set right_edge [expr {max($column_edge, $cursor - $device_gap)}]

    foreach key [dict keys $span] {
        set xs [lsort -real [dict get $span $key]]
        set y [dict get $track $key]
        set half [expr {[wire_width [lindex [split $key ,] 1]] / 2.0}]
        set end [expr {max(0.3, $half)}]
        rect metal4 [expr {[lindex $xs 0] - $end}] [expr {$y - $half}] [expr {[lindex $xs end] + $end}] [expr {$y + $half}]
    }

    set index 1
    foreach net $ports {
        lassign [dict get $export $cell,$net] x y
        pin $net metal3 $x [expr {$y - 0.3}] $index
        incr index
    }
    set extent($cell) [list 0 $cell_bottom $right_edge $cell_top]
    save $cell
}

# -----------------------------------------------------------------------------
# Error amplifier
# -----------------------------------------------------------------------------

# MOS sizes are finger width, length and fingers (the netlist's ng times m);
# rppd sizes are width, segment length and segments in series; a MIM is square.
# The mirror MN1 and MN2 is one interdigitated device, ABBA in fingers of
# 1 um with a shorted dummy at each end.
#   name  kind  sizes            nets
block error_amp {
    {MB    pmos {2 2 5}        {ibias_amp ibias_amp vin vin}}
    {MZF   pmos {2 2 1}        {zbias ibias_amp vin vin}}
    {MCF   pmos {2 2 2}        {clamp_top ibias_amp vin vin}}
    {MCR   nmos {0.3 2 1}      {clamp_top clamp_top vss vss}}
    {MCS   nmos {0.3 2 1}      {clamp_gate clamp_top vss vss}}
    {MCLD  pmos {2 0.45 1}     {clamp_gate clamp_gate clamp_top clamp_top}}
    {MT1   pmos {2 2 1}        {tail1 ibias_amp vin vin}}
    {MT2   pmos {2 2 1}        {tail2 ibias_amp vin vin}}
    {MN    nmos {1 4 6}        {{mirror mirror vss drive vss mirror mirror}
                                 {mirror mirror mirror mirror mirror mirror} vss}}
    {CC    cmim {39}           {vin mirror}}
    {RDEG  rppd {0.5 50.9 13}  {tail1 tail2 vss}}
    {MS1   nmos {2 0.45 1}     {vref amp_en vref_ramp vss}}
    {RSS   rppd {0.5 48.65 4}  {vref_ramp vref_soft vss}}
    {CSS   cmim {58}           {vref_soft vss}}
    {M1    pmos {20 2 1}       {mirror vref_soft tail1 tail1}}
    {M2    pmos {20 2 1}       {drive fb tail2 tail2}}
    {MS2   nmos {2 0.45 1}     {vref_soft amp_en_b fb vss}}
    {MS3   nmos {2 0.45 1}     {drive amp_en_b preset vss}}
    {MCL   pmos {2 0.45 1}     {vss clamp_gate drive drive}}
    {CZ    cmim {37}           {drive zero}}
    {MZ    nmos {1 2 1}        {zero zbias gate vss}}
    {MZD   nmos {10 2 1}       {zbias zbias gate vss}}
    {MRP   pmos {2 0.4 1}      {zbias gate vin vin}}
    {RZ    rppd {0.5 48.65 12} {zero gate vss}}
} {vin vss vref fb vref_soft drive zero gate preset ibias_amp amp_en amp_en_b}

# -----------------------------------------------------------------------------
# Gate buffer
# -----------------------------------------------------------------------------

block gate_buffer {
    {MPR    nmos {10 0.45 1}    {preset preset vss vss}}
    {MPS    pmos {2 2 5}        {preset ibias_buf vin vin}}
    {MDS    pmos {10 0.4 1}     {gate gate vin vin}}
    {MPU    pmos {10 0.4 1}     {gate amp_en vin vin}}
    {MF     pmos {2 2 10}       {gate ibias_buf vin vin}}
    {MD     nmos {10 0.45 4}    {gate drive source vss}}
    {MSW1   pmos {10 0.45 1}    {drive block boost_out vin}}
    {MURO   nmos {2 0.45 1}     {drive unwind_return vss vss}}
    {MRO    nmos {4 0.45 1}     {zero return vss vss}}
    {MUZ    pmos {2 0.45 1}     {zero unwind vin vin}}
    {MCA    pmos {4 0.45 1}     {open fb gate_tail gate_tail}}
    {MCB    pmos {4.8 0.45 1}   {gate_mirror vref_soft gate_tail gate_tail}}
    {MCT    pmos {2 2 6}        {gate_tail ibias_buf vin vin}}
    {MNA    nmos {2 0.45 1}     {open gate_mirror vss vss}}
    {MNB    nmos {2 0.45 1}     {gate_mirror gate_mirror vss vss}}
    {MGA    pmos {4 0.45 1}     {over_open vref_soft over_gate_tail over_gate_tail}}
    {MGB    pmos {4.8 0.45 1}   {over_gate_mirror fb over_gate_tail over_gate_tail}}
    {MGT    pmos {2 2 6}        {over_gate_tail ibias_buf vin vin}}
    {MGNA   nmos {2 0.45 1}     {over_open over_gate_mirror vss vss}}
    {MGNB   nmos {2 0.45 1}     {over_gate_mirror over_gate_mirror vss vss}}
    {MOA    pmos {36 0.45 1}    {over_mirror fb over_tail over_tail}}
    {MOB    pmos {30 0.45 1}    {shunt vref_soft over_tail over_tail}}
    {MOT    pmos {2 2 8}        {over_tail ibias_buf vin vin}}
    {MONA   nmos {2 1 1}        {over_mirror over_mirror vss vss}}
    {MONB   nmos {2 1 1}        {shunt over_mirror vss vss}}
    {CD     cmim {37}           {vout detect}}
    {CR     cmim {37}           {vout rise}}
    {MSH    nmos {20 0.45 20}   {vout shunt vss vss}}
    {MSOFF  nmos {2 0.45 1}     {shunt amp_en_b vss vss}}
    {MSD    nmos {1 0.45 1}     {shunt shunt vss vss}}
    {MSWR   pmos {10 0.45 1}    {shunt allow_b rise_feed vin}}
    {MB     pmos {2 2 5}        {ibias_buf ibias_buf vin vin}}
    {MR     pmos {2 2 5}        {limit_ref ibias_buf vin vin}}
    {MLD    nmos {1 0.45 15}    {limit_ref limit_ref vss vss}}
    {MDC    nmos {4 0.45 1}     {boost detect_bias detect vss}}
    {MDI    nmos {1 0.45 5}     {detect limit_ref vss vss}}
    {MDB    nmos {2 0.45 1}     {detect_bias detect vss vss}}
    {MDL    pmos {2 2 1}        {detect_bias ibias_buf vin vin}}
    {MIP    pmos {1 1 1}        {block open vin vin}}
    {MIN    nmos {3 0.45 1}     {block open vss vss}}
    {MPT    pmos {2 2 2}        {boost ibias_buf vin vin}}
    {MPD    pmos {1 0.45 1}     {boost boost vin vin}}
    {MPO    pmos {1 0.45 8}     {boost_out boost vin vin}}
    {MPO2   pmos {1 0.45 8}     {return_out boost vin vin}}
    {MSW2   pmos {10 0.45 1}    {return block return_out vin}}
    {MRD    nmos {4 0.45 1}     {return return vss vss}}
    {MGIP   pmos {1 1 1}        {allow_b over_open vin vin}}
    {MGIN   nmos {3 0.45 1}     {allow_b over_open vss vss}}
    {MRI    pmos {2 2 1}        {rise ibias_buf vin vin}}
    {MRC    pmos {4 0.45 1}     {rise_out limit_ref rise rise}}
    {MRCD   nmos {2 0.45 1}     {rise_out rise_out vss vss}}
    {MRM    nmos {2 0.45 4}     {rise_pull rise_out vss vss}}
    {MPRT   pmos {2 2 5}        {rise_pull ibias_buf vin vin}}
    {MPRD   pmos {2 0.45 1}     {rise_pull rise_pull vin vin}}
    {MPRO   pmos {2 0.45 8}     {rise_feed rise_pull vin vin}}
    {RUF    rppd {0.5 38.9 1}   {shunt unwind_gate vss}}
    {CUF    cmim {26}           {unwind_gate vss}}
    {MUN    nmos {1 2 1}        {unwind unwind_gate vss vss}}
    {MUT    pmos {0.5 10 1}     {unwind ibias_buf vin vin}}
    {MUD    pmos {2 0.45 1}     {unwind unwind vin vin}}
    {MUR    pmos {2 0.45 1}     {unwind_return unwind vin vin}}
    {MURD   nmos {2 0.45 1}     {unwind_return unwind_return vss vss}}
    {MSW    nmos {10 0.45 10}   {source full_drive vss vss}}
    {ML     nmos {1 0.45 520}   {source limit_ref vss vss}}
} {vin vss vout gate drive zero preset fb vref_soft ibias_buf amp_en amp_en_b full_drive} left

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
# Core: the three blocks in a row, joined on Metal4 tracks above them
# -----------------------------------------------------------------------------

# The amplifier's ports leave at its right end and the buffer's at its left
# end, with the divider between them, to keep the shared nets short.

set core_ports {vin vss vref vout gate ibias_amp ibias_buf amp_en amp_en_b full_drive full_drive_b}
set block_gap 10.0

# rise from a block's port to a core track
proc rise {x y layer width track_y track_width} {
    set half [expr {$width / 2.0}]
    set cut [list [expr {$x - $half}] [expr {$track_y - $track_width / 2.0}] \
                  [expr {$x + $half}] [expr {$track_y + $track_width / 2.0}]]
    switch $layer {
        metal1 {
            rect metal2 [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}]
            via via1 $x $y 0.3
            via via2 $x $y 0.3
            rect metal3 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$track_y + $half}]
            rect via3 {*}$cut
        }
        metal3 {
            rect metal3 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$track_y + $half}]
            rect via3 {*}$cut
        }
        metal5 {
            rect metal5 [expr {$x - 0.5}] $y [expr {$x + 0.5}] [expr {$track_y + 0.5}]
            via via4 $x $track_y 0.3
        }
    }
}

load core
set cursor 0.0
set core_top 0.0
set offset [dict create]
foreach cell {error_amp divider gate_buffer} instance {amplifier divider buffer} {
    lassign $extent($cell) left bottom right top
    set x [expr {$cursor - $left}]
    place $cell $instance $x 0
    dict set offset $cell $x
    set cursor [expr {$x + $right + $block_gap}]
    set core_top [expr {max($core_top, $top)}]
}

# one track for each net that leaves a block, ports first
set nets $core_ports
foreach key [dict keys $export] {
    lassign [split $key ,] cell net
    if {$net ni $nets} {lappend nets $net}
}
lassign [stack $nets [expr {$core_top + 1.35}] 1] span
dict for {net track_y} $span {
    set track_width [wire_width $net]
    set xs {-1.0}
    foreach cell {error_amp gate_buffer divider} {
        if {![dict exists $export $cell,$net]} continue
        lassign [dict get $export $cell,$net] x y layer width
        set x [expr {$x + [dict get $offset $cell]}]
        rise $x $y $layer $width $track_y $track_width
        lappend xs $x
    }
    set xs [lsort -real $xs]
    set half [expr {$track_width / 2.0}]
    set end [expr {max(0.3, $half)}]
    rect metal4 [expr {[lindex $xs 0] - $end}] [expr {$track_y - $half}] [expr {[lindex $xs end] + $end}] [expr {$track_y + $half}]
}

set index 1
foreach net $core_ports {
    pin $net metal4 -1.0 [dict get $span $net] $index
    incr index
}
save core
# Only the core is written: a second GDS write of the same cells in one
# session drops the pSD over the rppd bodies, and their resistors vanish.
gds write core.gds
quit -noprompt
