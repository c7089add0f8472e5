# ---------------------------------------------------------------------------
# sense_core.tcl            Magic script that draws the sense core
# ---------------------------------------------------------------------------

# Tap units, counted from the bottom of the ladder
set tap_units {t_hi 77 t_0 80 t_1 83 t_2 85}

set ladder_units 100
set dummy_units  2
set unit_pitch   2.48
set build        build/layout

# The 8 pF reference cap is drawn as four 2 pF squares in parallel, each
# already past the 30 um limit of Magic's cap_cmim generator
set reference_copies 4
set reference_side   36.5

# Wires share the half width of the via pads, so that no pad leaves a notch
set half 0.16

# ---------------------------------------------------------------------------
# Drawing helpers
# ---------------------------------------------------------------------------
proc snap {value} { return [expr {round($value * 200.0) / 200.0}] }

proc rect {layer x1 y1 x2 y2} {
    box values [snap [expr {min($x1, $x2)}]] [snap [expr {min($y1, $y2)}]] \
               [snap [expr {max($x1, $x2)}]] [snap [expr {max($y1, $y2)}]]
    paint $layer
}

# Cuts are painted last, so that later metal never lands on a contact tile
set cuts {}
array set via_types {1 {m1 m2 via1} 2 {m2 m3 via2} 3 {m3 m4 via3} 4 {m4 m5 via4}}

proc via {level x y} {
    lassign $::via_types($level) lower upper cut
    set h $::half
    rect $lower [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    rect $upper [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    lappend ::cuts [list $cut [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]]
}

# A stack steps 0.5 um east at every level
proc stack {x y from to} {
    for {set level $from} {$level < $to} {incr level} {
        via $level $x $y
        set next [lindex $::via_types($level) 1]
        rect $next [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.66}] [expr {$y + 0.16}]
        set x [expr {$x + 0.5}]
    }
}

proc flush_cuts {} {
    foreach cut $::cuts { rect {*}$cut }
    set ::cuts {}
}

proc port_label {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
}

proc place {cell x y} {
    box values [snap $x] [snap $y] [snap $x] [snap $y]
    getcell $cell child 0 0
    return [box values]
}

proc mos {type w l nf gate_up} {
    return [magic::gencell_makecell sg13g2::sg13_lv_$type w $w l $l nf $nf guard 0 \
        topc $gate_up botc [expr {1 - $gate_up}] viasrc 0 viadrn 0 viagate 0 conn_gates 1]
}

# Wire one MOS row: gates one way, every source and drain stripe the other
proc mos_row {devices y gate_up channel_sd channel_gate x} {
    set gap 0.5
    foreach device $devices {
        lassign $device type w l nf drain gate source
        set cell [mos $type $w $l $nf $gate_up]

        # first copy only measures the device
        set bbox [place $cell 0 $y]
        delete
        set half_width [expr {-[lindex $bbox 0]}]
        set xc [expr {$x + $half_width}]
        set bbox [place $cell $xc $y]
        set sign [expr {$gate_up ? -1 : 1}]
        for {set k 0} {$k <= $nf} {incr k} {
            set xs [expr {$xc + ($k - $nf / 2.0) * ($l + 0.38)}]
            set net [expr {$k % 2 ? $source : $drain}]
            riser $channel_sd $net $xs [expr {$y + $sign * 0.1}] 0.13
        }
        if {$gate_up} {
            riser $channel_gate $gate $xc [expr {[lindex $bbox 3] - 0.15}] 0.13
        } else {
            riser $channel_gate $gate $xc [expr {[lindex $bbox 1] + 0.15}] 0.13
        }
        set x [expr {$xc + $half_width + $gap}]
    }
    return $x
}

# A channel holds one metal2 track a net, long enough for every riser on it
proc channel {name base step nets} {
    set i 0
    foreach net $nets {
        set ::track($name,$net) [expr {$base + $step * $i}]
        set ::reach($name,$net) {}
        incr i
    }
    lappend ::channels $name
}

proc riser {channel net x y half_width} {
    set yt $::track($channel,$net)
    rect m1 [expr {$x - $half_width}] $y [expr {$x + $half_width}] $yt
    via 1 $x $yt
    lappend ::reach($channel,$net) $x
}

# Both tracks of a differential pair span the union of their extents
proc pair_tracks {pairs} {
    foreach name $::channels {
        foreach {p n} $pairs {
            if {![info exists ::reach($name,$p)] || ![info exists ::reach($name,$n)]} continue
            set xs [lsort -real [concat $::reach($name,$p) $::reach($name,$n)]]
            lappend ::reach($name,$p) [lindex $xs 0] [lindex $xs end]
            lappend ::reach($name,$n) [lindex $xs 0] [lindex $xs end]
        }
    }
}

proc draw_tracks {layer half_width} {
    foreach key [array names ::reach] {
        if {[llength $::reach($key)] == 0} continue
        set xs [lsort -real $::reach($key)]
        rect $layer [expr {[lindex $xs 0] - 0.16}] [expr {$::track($key) - $half_width}] \
                    [expr {[lindex $xs end] + 0.16}] [expr {$::track($key) + $half_width}]
    }
}

proc tap_strip {kind x1 x2 y} {
    if {$kind eq "n"} {
        set diff nsd
        set cont nsc
    } else {
        set diff psd
        set cont psc
    }
    rect $diff $x1 [expr {$y - 0.25}] $x2 [expr {$y + 0.25}]
    rect m1 [expr {$x1 + 0.02}] [expr {$y - 0.16}] [expr {$x2 - 0.02}] [expr {$y + 0.16}]
    rect $cont [expr {$x1 + 0.08}] [expr {$y - 0.08}] [expr {$x2 - 0.08}] [expr {$y + 0.08}]
}

# ---------------------------------------------------------------------------
# Comparator
# ---------------------------------------------------------------------------
# Each row lists: type w l nf drain gate source. The input pair is split
# into ABBA blocks of five fingers that share the tail track.
set nmos_row {
    {nmos 2   0.13 2 tail clk vss}
    {nmos 2   0.2  5 sp   inp tail}
    {nmos 2   0.2  5 sn   inn tail}
    {nmos 2   0.2  5 sn   inn tail}
    {nmos 2   0.2  5 sp   inp tail}
    {nmos 3   0.3  1 lp   ln  sp}
    {nmos 3   0.3  1 ln   lp  sn}
    {nmos 1.5 0.13 1 lpb  lp  vss}
    {nmos 1.5 0.13 1 lnb  ln  vss}
    {nmos 1.5 0.13 2 q    lnb vss}
    {nmos 1.5 0.13 2 q    qbi vss}
    {nmos 2.5 0.13 1 qbi  lpb vss}
    {nmos 2.5 0.13 1 qbi  q   vss}
}
set pmos_row {
    {pmos 0.5 0.13 1 sp   clk vin}
    {pmos 0.5 0.13 1 sp   clk sn}
    {pmos 0.5 0.13 1 sn   clk vin}
    {pmos 0.5 0.13 1 lp   clk vin}
    {pmos 0.5 0.13 1 lp   clk ln}
    {pmos 0.5 0.13 1 ln   clk vin}
    {pmos 1.5 0.13 1 lp   ln  vin}
    {pmos 1.5 0.13 1 ln   lp  vin}
    {pmos 1   0.13 1 lpb  lp  vin}
    {pmos 1   0.13 1 lnb  ln  vin}
    {pmos 3.5 0.13 2 m1   lnb vin}
    {pmos 3.5 0.13 2 q    qbi m1}
    {pmos 1.5 0.13 1 m2   lpb vin}
    {pmos 1.5 0.13 1 qbi  q   m2}
}

proc comparator {} {
    global track reach channels cuts
    array unset track
    array unset reach
    set channels {}
    cellname create comparator
    load comparator

    # Channels and rows, bottom to top. Each track of a differential pair
    # has neighbours that mirror its partner's, and both span the same
    # length (pair_tracks), so that the two carry equal wiring loads.
    channel nsd    0.6  0.6 {vss q lpb lp sp tail sn ln lnb qbi}
    set y_nmos 9.0
    channel ngate  11.2 0.6 {lpb lp qbi inp clk inn q ln lnb}
    channel pgate  20.2 -0.6 {lnb ln clk lp lpb qbi q}
    set y_pmos 22.8
    channel psd    25.6 0.6 {lpb lp sp m1 sn ln lnb q m2 qbi vin}
    set left 2.4

    set right_n [mos_row $::nmos_row $y_nmos 1 nsd ngate $left]
    set right_p [mos_row $::pmos_row $y_pmos 0 psd pgate $left]
    set right [expr {max($right_n, $right_p) + 0.4}]

    # links between channels, east of the devices
    set links {lpb lp sp q sn ln lnb qbi clk}
    set i 0
    foreach net $links {
        set x [expr {$right + 1.0 * $i}]
        set ys {}
        foreach name $channels {
            if {[info exists track($name,$net)]} {
                lappend ys $track($name,$net)
                via 2 $x $track($name,$net)
                lappend reach($name,$net) $x
            }
        }
        set ys [lsort -real $ys]
        # q runs on down to the bottom edge, where the top cell labels it
        set low [expr {$net eq "q" ? 0.0 : [lindex $ys 0]}]
        rect m3 [expr {$x - $::half}] $low [expr {$x + $::half}] [lindex $ys end]
        set ::comparator_link($net) $x
        incr i
    }
    set width [snap [expr {$right + 1.0 * $i}]]

    # inputs enter from above on metal3
    foreach net {inp inn} x {0.8 1.6} {
        lappend reach(ngate,$net) $x
        set ::comparator_pin($net) [list $x $track(ngate,$net)]
    }

    # rails and clock run the whole width, so abutted copies join
    foreach {name net} {nsd vss psd vin ngate clk} {
        lappend reach($name,$net) 0.16 [expr {$width - 0.16}]
    }
    pair_tracks {sp sn lp ln lpb lnb q qbi inp inn}
    draw_tracks m2 $::half

    # wells and taps
    set y_tap [expr {$track(psd,vin)}]
    rect nwell 0 [expr {$y_pmos - 3.0}] $width [expr {$y_tap + 0.7}]
    tap_strip n 0.3 [expr {$width - 0.3}] $y_tap
    tap_strip p 0.3 [expr {$width - 0.3}] $track(nsd,vss)
    flush_cuts

    set ::comparator_size [list $width [expr {$y_tap + 0.8}]]
    set ::comparator_tracks [array get track]
    return comparator
}

# ---------------------------------------------------------------------------
# Top cell
# ---------------------------------------------------------------------------
set comparator_cell [comparator]
array set comparator_track $comparator_tracks
lassign $comparator_size comparator_width comparator_height

cellname create sense_core
load sense_core

# ladder array: dummies, then L1 R1 L2 R2 ... L100 R100, then dummies
set columns [expr {2 * $ladder_units + 2 * $dummy_units}]
set ladder [magic::gencell_makecell sg13g2::rppd w 2 l 0.5 nx $columns m 1 \
    guard 0 bar 0 vias 0]
set x_first 5.0
place $ladder [expr {$x_first + ($columns - 1) / 2.0 * $unit_pitch}] 0

proc column_x {column} { return [expr {$::x_first + $column * $::unit_pitch}] }
proc unit_column {ladder unit} {
    return [expr {$::dummy_units + 2 * ($unit - 1) + ($ladder eq "R" ? 1 : 0)}]
}

# shorted dummies
foreach column [list 0 1 [expr {$columns - 2}] [expr {$columns - 1}]] {
    set x [column_x $column]
    rect m1 [expr {$x - 0.98}] -0.635 [expr {$x + 0.98}] 0.635
}

# Straps: L on the inner metal2 row over the terminals, R on the outer
# row, reached by metal1 risers under the L straps
proc strap_y {ladder side} {
    set y [expr {$ladder eq "L" ? 0.49 : 1.05}]
    return [expr {$side eq "top" ? $y : -$y}]
}

proc terminal {ladder unit side} {
    set x [column_x [unit_column $ladder $unit]]
    set y [strap_y $ladder $side]
    if {$ladder eq "R"} {
        set sign [expr {$side eq "top" ? 1 : -1}]
        rect m1 [expr {$x - 0.3}] [expr {$sign * 0.345}] [expr {$x + 0.3}] [expr {$sign * 1.2}]
    }
    via 1 $x $y
    return $x
}

proc node_side {node} { return [expr {$node % 2 ? "top" : "bottom"}] }

foreach ladder {L R} {
    for {set node 1} {$node < $ladder_units} {incr node} {
        set side [node_side $node]
        set x1 [terminal $ladder $node $side]
        set x2 [terminal $ladder [expr {$node + 1}] $side]
        set y [strap_y $ladder $side]
        rect m2 [expr {$x1 - 0.3}] [expr {$y - $::half}] [expr {$x2 + 0.3}] [expr {$y + $::half}]
    }
    foreach unit [list 1 $ladder_units] {
        set x [terminal $ladder $unit bottom]
        set y [strap_y $ladder bottom]
        rect m2 [expr {$x - 0.3}] [expr {$y - $::half}] [expr {$x + 0.3}] [expr {$y + $::half}]
        set end($ladder,$unit) [list $x $y]
    }
}

# Tap channel under the array, on metal4. A vss shield flanks every
# tap and reference pair, so both members see the same neighbours.
set tap_nets {vref shield t_hi r_hi shield t_0 r_0 shield t_1 r_1 shield t_2 r_2 shield}
set shields {}
set i 0
foreach net $tap_nets {
    set y [expr {-4.0 - 1.0 * $i}]
    if {$net eq "shield"} {
        set net shield$i
        lappend shields $net
    }
    set track(tap,$net) $y
    set reach(tap,$net) {}
    incr i
}

proc drop {net x y} {
    set yt $::track(tap,$net)
    via 2 $x $y
    rect m3 [expr {$x - $::half}] $y [expr {$x + $::half}] $yt
    via 3 $x $yt
    lappend ::reach(tap,$net) $x
}

foreach {tap unit} $tap_units {
    set reference [string map {t_ r_} $tap]
    foreach ladder {L R} net [list $tap $reference] {
        set side [node_side $unit]
        set x1 [column_x [unit_column $ladder $unit]]
        set x2 [column_x [unit_column $ladder [expr {$unit + 1}]]]
        drop $net [expr {($x1 + $x2) / 2.0}] [strap_y $ladder $side]
    }
}
foreach unit [list 1 $ladder_units] {
    drop vref {*}$end(R,$unit)
}
lassign $end(L,$ladder_units) x y
port_label vout m2 [expr {$x - 0.3}] [expr {$y - $::half}] [expr {$x + 0.3}] [expr {$y + $::half}]

# ---------------------------------------------------------------------------
# Capacitors and comparators, under the tap channel
# ---------------------------------------------------------------------------
set y_row [expr {$track(tap,[lindex $shields end]) - 3.0}]
set y_rail [expr {$y_row - $comparator_height + $comparator_track(nsd,vss)}]

set reference_cap [magic::gencell_makecell sg13g2::cap_cmim w $reference_side l $reference_side]
set tap_cap [magic::gencell_makecell sg13g2::cap_cmim w 10 l 10]

# TopMetal1 tab from the top plate to the tap track
proc cap_tab {net x y_cap} {
    set yt $::track(tap,$net)
    rect m6 [expr {$x - 0.82}] $y_cap [expr {$x + 0.82}] [expr {$yt + 0.9}]
    rect m5 [expr {$x - 0.35}] [expr {$yt - 0.35}] [expr {$x + 1.0}] [expr {$yt + 0.35}]
    lappend ::cuts [list via5 [expr {$x - 0.31}] [expr {$yt - 0.31}] [expr {$x + 0.31}] [expr {$yt + 0.31}]]
    via 4 [expr {$x + 0.7}] $yt
    lappend ::reach(tap,$net) [expr {$x + 0.7}]
}

set x_cap 185.0
set reference_half [expr {$reference_side / 2.0 + 0.6}]
for {set i 0} {$i < $reference_copies} {incr i} {
    set x_ref [expr {$x_cap + $reference_half + $i * (2.0 * $reference_half + 0.6)}]
    place $reference_cap $x_ref [expr {$y_row - $reference_half}]
    cap_tab vref $x_ref [expr {$y_row - $reference_half}]
}
set x [expr {$x_ref + $reference_half + 1.0 + 5.6}]
set x_caps_first $x
foreach net {t_hi r_hi t_0 r_0 t_1 r_1 t_2 r_2} {
    place $tap_cap $x [expr {$y_row - 5.6}]
    cap_tab $net $x [expr {$y_row - 5.6}]
    set x [expr {$x + 12.4}]
}
set x_caps_end [expr {$x - 12.4 + 5.6}]

# shared bottom plate, tied down to the vss rail between the caps and
# up to the shields at the west edge of the reference caps
rect m5 $x_cap [expr {min($y_rail - 0.5, $y_row - 2.0 * $reference_half)}] $x_caps_end $y_row
stack $x_caps_first $y_rail 2 5
set x_shield [expr {$x_cap + 0.5}]
rect m5 [expr {$x_shield - 0.3}] $y_row [expr {$x_shield + 0.3}] $track(tap,[lindex $shields 0])
foreach net $shields {
    via 4 $x_shield $track(tap,$net)
    lappend reach(tap,$net) $x_shield
}

# comparators, abutted
set x_comp [expr {$x_caps_end + 3.0}]
set comparators {
    hi  t_hi r_hi
    lo  r_0  t_0
    lo1 r_1  t_1
    lo2 r_2  t_2
}
set x $x_comp
foreach {output plus minus} $comparators {
    place $comparator_cell $x [expr {$y_row - $comparator_height}]
    foreach pin {inp inn} net [list $plus $minus] {
        lassign $comparator_pin($pin) px py
        set px [expr {$x + $px}]
        set py [expr {$y_row - $comparator_height + $py}]
        set yt $track(tap,$net)
        via 3 $px $yt
        rect m3 [expr {$px - $::half}] $yt [expr {$px + $::half}] $py
        via 2 $px $py
        lappend reach(tap,$net) $px
    }
    set qx [expr {$x + $comparator_link(q)}]
    set qy [expr {$y_row - $comparator_height}]
    port_label $output m3 [expr {$qx - $::half}] [expr {$qy - 1.0}] [expr {$qx + $::half}] [expr {$qy + 0.3}]
    set x [expr {$x + $comparator_width}]
}
set x_end $x
set y_base [expr {$y_row - $comparator_height}]
port_label clk_g m2 [expr {$x_end - 0.3}] [expr {$y_base + $comparator_track(ngate,clk) - $::half}] \
    [expr {$x_end + 1.0}] [expr {$y_base + $comparator_track(ngate,clk) + $::half}]
port_label vin m2 [expr {$x_end - 0.3}] [expr {$y_base + $comparator_track(psd,vin) - $::half}] \
    [expr {$x_end + 1.0}] [expr {$y_base + $comparator_track(psd,vin) + $::half}]

set x_channel_end 0.0
foreach key [array names reach tap,*] {
    foreach x $reach($key) { set x_channel_end [expr {max($x_channel_end, $x)}] }
}
foreach net $shields {
    lappend reach(tap,$net) $x_channel_end
}
foreach key [array names reach tap,*] {
    set xs [lsort -real $reach($key)]
    rect m4 [expr {[lindex $xs 0] - 0.3}] [expr {$track($key) - 0.25}] \
            [expr {[lindex $xs end] + 0.3}] [expr {$track($key) + 0.25}]
}

# ---------------------------------------------------------------------------
# Power-down switch under the bottom of the L ladder, and the vss rail
# ---------------------------------------------------------------------------
array unset reach sw,*
channel sw [expr {$y_rail}] 0.6 {vss bot}
channel swgate [expr {$y_rail + 9.0}] 0.6 {en}
set y_switch [expr {$y_rail + 4.6}]
mos_row {{nmos 6 0.13 4 bot en vss}} $y_switch 1 sw swgate 14.0
lassign $end(L,1) x y
via 2 $x $y
rect m3 [expr {$x - $::half}] $y [expr {$x + $::half}] $track(sw,bot)
via 2 $x $track(sw,bot)
lappend reach(sw,bot) $x
lappend reach(sw,vss) 2.0 $x_comp
set reach(swgate,en) [list 14.0 [lindex $reach(swgate,en) 0]]
foreach key {sw,vss sw,bot swgate,en} {
    set xs [lsort -real $reach($key)]
    rect m2 [expr {[lindex $xs 0] - 0.16}] [expr {$track($key) - $::half}] \
            [expr {[lindex $xs end] + 0.16}] [expr {$track($key) + $::half}]
}
tap_strip p 2.0 [expr {$x_cap - 1.0}] $track(sw,vss)
for {set x 22.5} {$x < $x_cap - 1.5} {set x [expr {$x + 4.0}]} {
    via 1 $x $track(sw,vss)
}
set y $track(swgate,en)
port_label en m2 13.7 [expr {$y - $::half}] 14.3 [expr {$y + $::half}]
port_label vss m2 2.0 [expr {$y_rail - $::half}] 3.0 [expr {$y_rail + $::half}]
lassign $end(R,1) x y
port_label vref m2 [expr {$x - 0.3}] [expr {$y - $::half}] [expr {$x + 0.3}] [expr {$y + $::half}]

flush_cuts

# ---------------------------------------------------------------------------
# Output
# ---------------------------------------------------------------------------
file mkdir $build
select top cell
puts "sense_core bounding box [box values]"
gds write $build/sense_core.gds
quit -noprompt
