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

# Both tracks of a pair span the union of their extents
proc pair_spans {channel pairs} {
    foreach {p n} $pairs {
        if {![info exists ::reach($channel,$p)] || ![info exists ::reach($channel,$n)]} continue
        set xs [lsort -real [concat $::reach($channel,$p) $::reach($channel,$n)]]
        lappend ::reach($channel,$p) [lindex $xs 0] [lindex $xs end]
        lappend ::reach($channel,$n) [lindex $xs 0] [lindex $xs end]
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
# Rows list: name type w l nf gate stripes. Stripes give the net of every
# source and drain stripe, west to east. NMOS entries end with the gap to
# the device before; PMOS entries with the NMOS whose column they share.
# The StrongARM half is mirror symmetric about the tail, with the input
# pair in ABBA and the cross-coupled pair and the inverters beside the
# tail, so lp and ln stay short. The SR latch follows to the east, each
# NMOS under the PMOS that shares its gate, and lpb and lnb reach it on
# metal4.
set comparator_nmos {
    {A1   nmos 2.5 0.2  4 inp  {tail sp tail sp tail} 0.0}
    {B1   nmos 2.5 0.2  4 inn  {tail sn tail sn tail} 0.5}
    {XM3  nmos 3   0.3  1 ln   {sp lp}                1.5}
    {XM12 nmos 0.9 0.13 1 lp   {vss lpb}              1.1}
    {XMT  nmos 2   0.13 2 clk  {vss tail vss}         1.8}
    {XM14 nmos 0.9 0.13 1 ln   {lnb vss}              1.8}
    {XM4  nmos 3   0.3  1 lp   {ln sn}                1.1}
    {B2   nmos 2.5 0.2  4 inn  {tail sn tail sn tail} 1.5}
    {A2   nmos 2.5 0.2  4 inp  {tail sp tail sp tail} 0.5}
    {XM21 nmos 3   0.13 1 lpb  {vss qbi}              0.8}
    {XM22 nmos 3   0.13 1 q    {vss qbi}              0.5}
    {XM18 nmos 0.75 0.13 2 qbi {vss q vss}            0.5}
    {XM17 nmos 0.75 0.13 2 lnb {vss q vss}            0.5}
}

# The precharge and equaliser fingers share one strip. Its two sn-sp
# fingers at the ends are the sp-sn equaliser, so sp and sn get the same
# diffusion.
set comparator_pmos {
    {XM5  pmos 1.5 0.13 1 ln  {vin lp}                     XM3}
    {XM11 pmos 0.8 0.13 1 lp  {vin lpb}                    XM12}
    {PRE  pmos 0.5 0.13 7 clk {sn sp vin lp ln vin sn sp}  XMT}
    {XM13 pmos 0.8 0.13 1 ln  {lnb vin}                    XM14}
    {XM6  pmos 1.5 0.13 1 lp  {ln vin}                     XM4}
    {XM19 pmos 1.5 0.13 1 lpb {vin m2}                     XM21}
    {XM20 pmos 1.5 0.13 1 q   {m2 qbi}                     XM22}
    {XM16 pmos 2   0.13 2 qbi {q m1 q}                     XM18}
    {XM15 pmos 1.5 0.13 2 lnb {vin m1 vin}                 XM17}
}

# Stripes joined on the spot by a via stack and a metal2 strap: net,
# device whose centre sets the height, offset, then device and stripe. A
# stripe marked with a dash only sets the strap's length. sp and sn run
# over the NMOS row and swap heights over the tail, so that each spends
# half its length near the gate contacts and half near the tail channel.
set comparator_stacks {
    {sp  A1    0.6 {A1 1} {A1 3} {XM3 0}}
    {sp  A1   -0.6 {A2 1} {A2 3}}
    {sn  A1   -0.6 {A1 1 -} {B1 1} {B1 3}}
    {sn  A1    0.6 {XM4 1} {B2 1} {B2 3} {A2 3 -}}
    {lp  XM3  -1.1 {XM3 1}}
    {lp  XM5   0.0 {XM5 1}}
    {ln  XM4  -1.1 {XM4 0}}
    {ln  XM6   0.0 {XM6 0}}
    {lpb XM12 -0.8 {XM12 1}}
    {lpb XM11  0.0 {XM11 1}}
    {qbi XM21  0.0 {XM21 1} {XM22 1}}
    {qbi XM20 -0.4 {XM20 1}}
    {m2  XM19  0.4 {XM19 1} {XM20 0}}
    {q   XM18 -0.1 {XM18 1} {XM17 1}}
    {q   XM16 -0.25 {XM16 0} {XM16 2}}
    {m1  XM16  0.65 {XM16 1} {XM15 1}}
    {lnb XM14 -0.8 {XM14 0}}
    {lnb XM13  0.0 {XM13 0}}
}

# Metal3 links between the rows, each over one stripe of its net or set
# off from it. lp and ln stand 0.6 um off their drain stripes, between the
# latch pair and the inverters, and sp and sn between the inverters and the
# tail.
set comparator_links {
    {lp  XM3  1  0.6}
    {sp  XM12 1  1.05}
    {sn  XM14 0 -1.05}
    {ln  XM4  0 -0.6}
    {lpb XM12 1}
    {qbi XM22 1}
    {q   XM18 1}
    {lnb XM14 0}
}

# Track levels: source-drain channel under the NMOS row, gate channel
# between the rows, and source-drain channel over the core PMOS. Read
# bottom up with p and n swapped, each order is the same, and grounded
# shields close both ends, so every track of a pair has its partner's
# neighbours. lp and ln then see the same share of the moving nets, and
# the kick of clk on inp and inn is common mode. The inner shields keep
# lp and ln off the inputs: 1.9 fF between them gave 0.7 mV of
# hysteresis at slow_cold.
set comparator_levels {
    nsd   {vss 0 tail 1}
    ngate {vss 0 inp 1 qbi 1 shield_n 2 lp 3 clk 4 ln 5 shield_p 6 inn 7 q 7 vin 8}
    psd   {shield 0 sp 1 lp 2 ln 3 sn 4 shield_top 5}
}

# Pairs that must carry equal wire: risers and links run on to the
# farther partner's height, and gate tracks span the union of both. The
# other channels are mirror images already.
set comparator_pairs {sp sn lp ln inp inn}

proc partner_of {net} {
    set i [lsearch -exact $::comparator_pairs $net]
    if {$i < 0} { return {} }
    return [lindex $::comparator_pairs [expr {$i ^ 1}]]
}

proc stripe_x {name k} {
    upvar #0 device device
    return [expr {$device($name,x) + ($k - $device($name,nf) / 2.0) * ($device($name,l) + 0.38)}]
}

proc comparator {} {
    global track reach channels device
    array unset track
    array unset reach
    array unset device
    set channels {}
    set shield_taps {}
    cellname create comparator
    load comparator

    # measure every device once
    foreach row {nmos pmos} {
        foreach entry [set ::comparator_$row] {
            lassign $entry name type w l nf gate stripes extra
            set cell [mos $type $w $l $nf [expr {$type eq "nmos"}]]
            lassign [place $cell 0 0] x1 y1 x2 y2
            delete
            foreach key {cell type w l nf gate stripes extra x1 y1 x2 y2} {
                set device($name,$key) [set $key]
            }
            lappend device($row) $name
        }
    }

    # NMOS row, tops aligned under the gate channel
    set pitch 0.6
    set y_sp [expr {0.6 + $pitch * 1}]
    set height 0.0
    foreach name $device(nmos) {
        set height [expr {max($height, $device($name,y2) - $device($name,y1))}]
    }
    set y_ntop [snap [expr {$y_sp + 0.46 + $height}]]
    set x 2.4
    foreach name $device(nmos) {
        set x [expr {$x + $device($name,extra) - $device($name,x1)}]
        set device($name,x) [snap $x]
        set device($name,y) [snap [expr {$y_ntop - $device($name,y2)}]]
        set x [expr {$device($name,x) + $device($name,x2)}]
    }
    set right $x

    # PMOS row, bottoms aligned over the gate channel
    set y_gate [expr {$y_ntop + 0.55}]
    set y_pbot [snap [expr {$y_gate + $pitch * 8 + 0.61}]]
    set core_top 0.0
    set top 0.0
    foreach name $device(pmos) {
        set partner $device($name,extra)
        set device($name,x) $device($partner,x)
        set device($name,y) [snap [expr {$y_pbot - $device($name,y1)}]]
        set right [expr {max($right, $device($name,x) + $device($name,x2))}]
        set top [expr {max($top, $device($name,y) + $device($name,y2))}]
        if {$name in {XM5 PRE XM6}} {
            set core_top [expr {max($core_top, $device($name,y) + $device($name,y2))}]
        }
    }

    # PMOS diffusions keep 0.3 um apart; the bounding box holds the well
    set previous {}
    foreach name [lsort -command {apply {{a b} {
            expr {$::device($a,x) < $::device($b,x) ? -1 : 1}}}} $device(pmos)] {
        if {$previous ne {}} {
            set space [expr {($device($name,x) + $device($name,x1) + 0.31) - \
                ($device($previous,x) + $device($previous,x2) - 0.31)}]
            if {$space < 0.3} { error "PMOS $previous and $name only $space um apart" }
        }
        set previous $name
    }

    # track heights
    foreach {name levels} $::comparator_levels {
        lappend channels $name
        foreach {net level} $levels {
            switch $name {
                nsd   { set y [expr {0.6 + $pitch * $level}] }
                ngate { set y [expr {$y_gate + $pitch * $level}] }
                psd   { set y [expr {$core_top + 0.45 + $pitch * $level}] }
            }
            set track($name,$net) [snap $y]
            set reach($name,$net) {}
        }
    }
    set y_vin [snap [expr {max($track(psd,shield_top) + 1.0, $top + 0.5)}]]
    set track(psd,vin) $y_vin
    set reach(psd,vin) {}
    set width [snap [expr {$right + 0.5}]]

    # devices
    foreach row {nmos pmos} {
        foreach name $device($row) {
            box values $device($name,x) $device($name,y) $device($name,x) $device($name,y)
            getcell $device($name,cell) child 0 0
        }
    }

    # links
    foreach entry $::comparator_links {
        lassign $entry net name k offset
        if {$offset eq {}} { set offset 0.0 }
        set link($net) [expr {[stripe_x $name $k] + $offset}]
        set link_ys($net) {}
    }

    # stacks and their straps
    foreach entry $::comparator_stacks {
        set stripes [lassign $entry net anchor offset]
        set y [expr {$device($anchor,y) + $offset}]
        set xs {}
        foreach pair $stripes {
            lassign $pair name k mark
            set xs_k [stripe_x $name $k]
            lappend xs $xs_k
            if {$mark eq "-"} continue
            set stacked($name,$k) 1
            via 1 $xs_k $y
            # the stripe reaches a strap that lies past a short device
            rect m1 [expr {$xs_k - 0.13}] [expr {min($y, $device($name,y))}] \
                    [expr {$xs_k + 0.13}] [expr {max($y, $device($name,y))}]
        }
        if {$net in {sp sn}} {
            set twist [expr {$net eq "sn" ? 0.0 : ($offset > 0 ? -0.6 : 0.6)}]
            lappend xs [expr {$device(XMT,x) + $twist}]
        }
        # a strap takes its link, but each half of sp and sn only the one
        # that lands on it
        set xs [lsort -real $xs]
        if {[info exists link($net)] && ($net ni {sp sn} || \
                ($link($net) > [lindex $xs 0] && $link($net) < [lindex $xs end]))} {
            via 2 $link($net) $y
            lappend link_ys($net) $y
            set xs [lsort -real [concat $xs $link($net)]]
        }
        set reach_x [expr {max(0.16, 0.25 - ([lindex $xs end] - [lindex $xs 0]) / 2.0)}]
        rect m2 [expr {[lindex $xs 0] - $reach_x}] [expr {$y - 0.16}] \
                [expr {[lindex $xs end] + $reach_x}] [expr {$y + 0.16}]
    }

    # the twist: sp crosses over on metal3, sn on a metal2 jog
    set xc $device(XMT,x)
    set y_hi [expr {$device(A1,y) + 0.6}]
    set y_lo [expr {$device(A1,y) - 0.6}]
    via 2 [expr {$xc - 0.6}] $y_hi
    via 2 [expr {$xc + 0.6}] $y_lo
    rect m3 [expr {$xc - 0.6 - $::half}] [expr {$y_hi - $::half}] [expr {$xc + 0.6 + $::half}] [expr {$y_hi + $::half}]
    rect m3 [expr {$xc + 0.6 - $::half}] $y_lo [expr {$xc + 0.6 + $::half}] $y_hi
    rect m2 [expr {$xc - $::half}] [expr {$y_lo - 0.16}] [expr {$xc + $::half}] [expr {$y_hi + 0.16}]

    # every other stripe rises to its channel
    foreach row {nmos pmos} channel {nsd psd} sign {-1 1} {
        foreach name $device($row) {
            set k 0
            foreach net $device($name,stripes) {
                if {![info exists stacked($name,$k)]} {
                    if {![info exists track($channel,$net)]} {
                        error "no $channel track for $net of $name"
                    }
                    set x [stripe_x $name $k]
                    riser $channel $net $x [expr {$device($name,y) + $sign * 0.1}] 0.13
                    if {$net eq "vin" && $name in {XM5 PRE XM6}} { lappend shield_taps $x }
                    set partner [partner_of $net]
                    if {$partner ne {} && [info exists track($channel,$partner)]} {
                        set y_far [expr {$sign * max($sign * $track($channel,$net), \
                                                     $sign * $track($channel,$partner))}]
                        rect m1 [expr {$x - 0.13}] $track($channel,$net) [expr {$x + 0.13}] $y_far
                    }
                }
                incr k
            }
        }
    }

    # gates: a column line where NMOS and PMOS share one, else a riser
    set paired {}
    foreach name $device(pmos) {
        set partner $device($name,extra)
        set net $device($name,gate)
        if {$net ne $device($partner,gate)} { error "$name and $partner differ in gate" }
        set x $device($name,x)
        set y1 [expr {$device($partner,y) + $device($partner,y2) - 0.15}]
        set y2 [expr {$device($name,y) + $device($name,y1) + 0.15}]
        rect m1 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2
        if {[info exists track(ngate,$net)]} {
            via 1 $x $track(ngate,$net)
            lappend reach(ngate,$net) $x
        }
        lappend paired $partner
    }
    foreach name $device(nmos) {
        if {$name in $paired} continue
        set net $device($name,gate)
        set x $device($name,x)
        riser ngate $net $x [expr {$device($name,y) + $device($name,y2) - 0.15}] 0.13
        set partner [partner_of $net]
        if {$partner ne {}} {
            set y_far [expr {max($track(ngate,$net), $track(ngate,$partner))}]
            rect m1 [expr {$x - 0.13}] $track(ngate,$net) [expr {$x + 0.13}] $y_far
        }
    }

    # link columns, with a via at every track of their net
    foreach net [array names link] {
        set x $link($net)
        foreach name $channels {
            if {[info exists track($name,$net)]} {
                via 2 $x $track($name,$net)
                lappend reach($name,$net) $x
                lappend link_ys($net) $track($name,$net)
            }
        }
        # q runs on down to the bottom edge, where the top cell labels it
        if {$net eq "q"} { lappend link_ys($net) 0.0 }
    }
    foreach net [array names link] {
        set ys $link_ys($net)
        set partner [partner_of $net]
        if {$partner ne {}} { set ys [concat $ys $link_ys($partner)] }
        set ys [lsort -real $ys]
        set x $link($net)
        rect m3 [expr {$x - $::half}] [lindex $ys 0] [expr {$x + $::half}] [lindex $ys end]
        set ::comparator_link($net) $x
    }

    # lpb and lnb cross to the SR latch on metal4, over the inner shields.
    # Both start at the mirror image of the StrongARM's east end, so each
    # covers both halves. lpb alone over the ln half put 0.1 fF more on ln
    # than on lp, which read as -1.15 mV of offset at ff, 1.08 V, 125 C.
    set x_west [expr {2 * $device(XMT,x) - ($device(A2,x) + $device(A2,x2))}]
    foreach net {lpb lnb} level {shield_n shield_p} gate_of {XM21 XM17} {
        set y $track(ngate,$level)
        set x1 $x_west
        set x2 $device($gate_of,x)
        via 3 $link($net) $y
        via 1 $x2 $y
        via 2 $x2 $y
        via 3 $x2 $y
        foreach layer {m2 m3} {
            rect $layer [expr {$x2 - 0.25}] [expr {$y - $::half}] [expr {$x2 + 0.25}] [expr {$y + $::half}]
        }
        rect m4 [expr {$x1 - $::half}] [expr {$y - $::half}] [expr {$x2 + $::half}] [expr {$y + $::half}]
    }

    # inputs enter from above on metal3; rails and clock run the whole width
    foreach net {inp inn} x {0.8 1.6} {
        lappend reach(ngate,$net) $x
        set ::comparator_pin($net) [list $x $track(ngate,$net)]
    }
    foreach {name net} {nsd vss psd vin ngate clk ngate vss ngate vin} {
        lappend reach($name,$net) 0.16 [expr {$width - 0.16}]
    }

    # inner shields cover the core and tie to the outer ones past A2
    set x [expr {$device(A2,x) + $device(A2,x2) + 0.1}]
    foreach {inner outer} {shield_n vss shield_p vin} {
        lappend reach(ngate,$inner) 0.16 [expr {$x + 0.06}]
        via 2 $x $track(ngate,$inner)
        via 2 $x $track(ngate,$outer)
        rect m3 [expr {$x - $::half}] $track(ngate,$inner) [expr {$x + $::half}] $track(ngate,$outer)
    }

    # gate channel shields tie down at the east edge; the PMOS shield takes
    # a via from every core vin riser that crosses it
    set x [expr {$width - 0.4}]
    foreach {net y1 y2} [list vss $track(nsd,vss) $track(ngate,vss) vin $track(ngate,vin) $track(psd,vin)] {
        via 2 $x $y1
        via 2 $x $y2
        rect m3 [expr {$x - $::half}] $y1 [expr {$x + $::half}] $y2
    }
    foreach name {shield shield_top} {
        foreach x $shield_taps {
            via 1 $x $track(psd,$name)
            lappend reach(psd,$name) $x
        }
        foreach net {sp lp ln sn} {
            set reach(psd,$name) [concat $reach(psd,$name) $reach(psd,$net)]
        }
    }

    pair_spans ngate $::comparator_pairs

    # tracks sharing a level must not meet
    foreach name $channels {
        set spans {}
        foreach key [array names reach $name,*] {
            set xs [lsort -real $reach($key)]
            lappend spans [list $track($key) [lindex $xs 0] [lindex $xs end] $key]
        }
        foreach a $spans {
            foreach b $spans {
                lassign $a ya xa1 xa2 ka
                lassign $b yb xb1 xb2 kb
                if {$ka ne $kb && abs($ya - $yb) < 0.5 && $xa1 < $xb2 + 0.6 && $xb1 < $xa2 + 0.6} {
                    error "tracks $ka and $kb meet"
                }
            }
        }
    }
    draw_tracks m2 $::half

    # wells and taps
    rect nwell 0 [expr {$y_pbot - 0.4}] $width [expr {$y_vin + 0.7}]
    tap_strip n 0.3 [expr {$width - 0.3}] $y_vin
    tap_strip p 0.3 [expr {$width - 0.3}] $track(nsd,vss)
    flush_cuts

    set ::comparator_size [list $width [expr {$y_vin + 0.8}]]
    set ::comparator_tracks [array get track]
    return comparator
}

# ---------------------------------------------------------------------------
# Top cell
# ---------------------------------------------------------------------------
set comparator_cell [comparator]
array set comparator_track $comparator_tracks
lassign $comparator_size comparator_width comparator_height

# The comparator alone goes out with its ports labelled, for its own DRC, LVS
# and decision check. The labels come off again before the top cell uses it,
# since four copies of each name would join the comparators' nets.
file mkdir $build
load comparator
foreach {net channel} {clk ngate vin psd vss nsd} {
    set y $comparator_track($channel,$net)
    port_label $net m2 0.2 [expr {$y - $half}] 0.9 [expr {$y + $half}]
}
foreach net {inp inn} {
    lassign $comparator_pin($net) x y
    port_label $net m2 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}
set x $comparator_link(q)
port_label q m3 [expr {$x - $half}] 0.0 [expr {$x + $half}] 0.5
gds write $build/comparator.gds
box values 0 0 $comparator_width $comparator_height
erase labels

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
    # Both drops run down to the lower pin, so that each crosses the same
    # tracks of the comparator, clk among them. The kick of the input pair
    # puts about 100 mV on each pin, so 1% between the two input networks
    # reads as 1 mV.
    set y_low [expr {$y_row - $comparator_height + \
        min([lindex $comparator_pin(inp) 1], [lindex $comparator_pin(inn) 1])}]
    foreach pin {inp inn} net [list $plus $minus] {
        lassign $comparator_pin($pin) px py
        set px [expr {$x + $px}]
        set py [expr {$y_row - $comparator_height + $py}]
        set yt $track(tap,$net)
        via 3 $px $yt
        rect m3 [expr {$px - $::half}] $yt [expr {$px + $::half}] [expr {$y_low - $::half}]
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

# Each tap track and its reference span the same length. The tap caps stand
# in a row, so a tap track would otherwise run 12.4 um further west than
# its reference and carry about 1.5 fF more.
pair_spans tap {t_hi r_hi t_0 r_0 t_1 r_1 t_2 r_2}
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
select top cell
puts "sense_core bounding box [box values]"
gds write $build/sense_core.gds
quit -noprompt
