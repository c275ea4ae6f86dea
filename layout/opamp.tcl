# Magic layout of the two-stage op-amp with its trim DAC, from the kit's device generators
# run: magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/opamp.tcl

# Every device is a generated cell. Source and drain regions reach Metal3 tracks through Via2 on the
# generator's own Metal2 strips (wide rows) or through Metal1 stubs (small devices), gates through a
# Metal1 stub off the gate bus. Each Metal3 track runs right to its net's Metal4 trunk in one
# channel, so a track never meets another net on Metal3 as long as every track in a band has its own y.

set out [expr {[info exists ::env(OPAMP_GDS)] ? $::env(OPAMP_GDS) : "build/gds/opamp.gds"}]

drc off
snap internal
load opamp -silent
box values 0 0 0 0

# kit check procedures print to stderr and still draw; count their messages
set ::kit_messages 0
rename puts ::tcl_puts
proc puts {args} {
    if {[lindex $args 0] eq "stderr"} {
        incr ::kit_messages
    }
    ::tcl_puts {*}$args
}

# drawing primitives (um)
proc q {v} { return [expr {round($v * 200.0) / 200.0}] }

proc rect {layer x1 y1 x2 y2} {
    set xa [q [expr {min($x1, $x2)}]]; set xb [q [expr {max($x1, $x2)}]]
    set ya [q [expr {min($y1, $y2)}]]; set yb [q [expr {max($y1, $y2)}]]
    box values ${xa}um ${ya}um ${xb}um ${yb}um
    paint $layer
}

proc square {layer x y size} {
    set h [expr {$size / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

proc via {type x y} { square $type $x $y 0.29 }

# Metal1 up to Metal3
proc stack13 {x y} {
    via via1 $x $y
    rect metal2 [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}]
    via via2 $x $y
}

proc place {name device x y args} {
    box values 0 0 0 0
    magic::gencell sg13g2::$device $name {*}$args
    select cell $name
    set def [instance list celldef]
    delete
    box values 0 0 0 0
    getcell $def child 0 0 parent [q $x]um [q $y]um
    select cell [instance list self]
    identify $name
    select clear
}

# channel of Metal4 trunks, one a net
# nd and n1 are kept apart, and away from the inputs, so the channel couples neither into the other
set nets {s0 s1 s2 s3 s4 s5 t0b t1b t2b t3b t4b t5b t0 t1 t2 t3 t4 t5
          itrim ibias inp vss inn tail nd vdd n1 out nz}
set channel_x 104.0
set trunk_pitch 1.0
set i 0
foreach net $nets {
    set ::trunk($net) [expr {$channel_x + $i * $trunk_pitch}]
    set ::trunk_lo($net) 1e9
    set ::trunk_hi($net) -1e9
    incr i
}

# a Metal3 track from x1 to its net's trunk
proc track {net y x1} {
    set xt $::trunk($net)
    rect metal3 [expr {$x1 - 0.15}] [expr {$y - 0.15}] [expr {$xt + 0.15}] [expr {$y + 0.15}]
    via via3 $xt $y
    set ::trunk_lo($net) [expr {min($::trunk_lo($net), $y)}]
    set ::trunk_hi($net) [expr {max($::trunk_hi($net), $y)}]
}

# substrate and well ties
proc ptie {x1 y1 x2 y2} {
    rect psd $x1 $y1 $x2 $y2
    rect psc [expr {$x1 + 0.07}] [expr {$y1 + 0.07}] [expr {$x2 - 0.07}] [expr {$y2 - 0.07}]
}

proc ntie {x1 y1 x2 y2} {
    rect nsd $x1 $y1 $x2 $y2
    rect nsc [expr {$x1 + 0.07}] [expr {$y1 + 0.07}] [expr {$x2 - 0.07}] [expr {$y2 - 0.07}]
}

# a square tie at the end of a row of small devices, with its stack up to Metal3
proc end_tie {kind x y} {
    $kind [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    stack13 $x $y
}

# a row of fingers from one generator call, region k at x0 + (k - nf/2) pitch
# regions: net of each region, 0 to nf; tracks: offset of each net's track from the row centre
# gate: net and side (1 above, -1 below) of the gate stub at the row's right end
proc row {name device x0 y0 w l nf regions tracks gate side args} {
    place $name $device $x0 $y0 w $w l $l nf $nf guard 0 conn_gates 1 viagate 0 {*}$args
    set pitch [expr {$l + 0.38}]
    set first {}
    for {set k 0} {$k <= $nf} {incr k} {
        set net [lindex $regions $k]
        if {$net eq "-"} continue
        set x [expr {$x0 + ($k - $nf / 2.0) * $pitch}]
        set y [expr {$y0 + [dict get $tracks $net]}]
        via via2 $x $y
        if {![dict exists $first $net]} { dict set first $net $x }
    }
    dict for {net x} $first {
        track $net [expr {$y0 + [dict get $tracks $net]}] $x
    }

    # gate stub beyond the last region, out to the gate track
    set xe [expr {$x0 + ($nf / 2.0) * $pitch}]
    set xs [expr {$xe + 0.75}]
    set yb [expr {$y0 + $side * ($w / 2.0 + 0.22)}]
    set yt [expr {$y0 + [dict get $tracks $gate]}]
    rect metal1 [expr {$xe - $pitch / 2.0}] [expr {$yb - 0.105}] [expr {$xs + 0.15}] [expr {$yb + 0.105}]
    rect metal1 [expr {$xs - 0.15}] $yb [expr {$xs + 0.15}] $yt
    stack13 $xs $yt
    track $gate $yt $xs
}

# one small device (nf 1), regions by stubs down to their tracks, gate by a stub up
# a stub of "-" leaves the terminal to the caller
proc small {name device x0 y0 w l drain source gate yd ys yg} {
    place $name $device $x0 $y0 w $w l $l nf 1 guard 0 topc 1 botc 0 viagate 0 viasrc 0 viadrn 0
    set half [expr {$w / 2.0}]
    foreach {net x yt} [list $drain [expr {$x0 - 0.255}] $yd $source [expr {$x0 + 0.255}] $ys] {
        if {$net eq "-"} continue
        rect metal1 [expr {$x - 0.13}] $yt [expr {$x + 0.13}] [expr {$y0 - $half + 0.1}]
        stack13 $x $yt
        track $net $yt $x
    }
    set yp [expr {$y0 + $half + 0.065}]
    rect metal1 [expr {$x0 - 0.13}] $yp [expr {$x0 + 0.13}] $yg
    stack13 $x0 $yg
    track $gate $yg $x0
}


# ------------------------------------------------------------------------------------------------
# trim DAC: 33 rows of four 1u/20u fingers with one gate (itrim), in three blocks between ties
# regions 0, 2 and 4 on vss, 1 and 3 on the row's net; the itrim rows are the reference diode

# the MSB rows sit symmetric about the centre row, which holds bit 2
set dac_rows {}
for {set j 0} {$j < 33} {incr j} { lappend dac_rows itrim }
foreach j {2 6 10 14 18 22 26 30} { lset dac_rows $j s5 }
foreach j {4 12 20 28} { lset dac_rows $j s4 }
foreach j {8 24} { lset dac_rows $j s3 }
lset dac_rows 16 s2

set dac_x 42.0
set dac_pitch 1.92
set gate_spine [expr {$dac_x + 41.51}]

# net above the row centre, vss below
proc dac_row {yc x0 regions} {
    set first {}
    foreach k {0 1 2 3 4} {
        set net [lindex $regions $k]
        set x [expr {$x0 + ($k - 2) * 20.38}]
        set y [expr {$net eq "vss" ? $yc - 0.3 : $yc + 0.3}]
        via via2 $x $y
        if {![dict exists $first $net]} { dict set first $net [list $x $y] }
    }
    dict for {net xy} $first { track $net [lindex $xy 1] [lindex $xy 0] }
}

proc dac_gates {yc xe} {
    foreach s {1 -1} {
        set yg [expr {$yc + $s * 0.72}]
        rect metal1 $xe [expr {$yg - 0.105}] [expr {$::gate_spine + 0.15}] [expr {$yg + 0.105}]
    }
}

proc dac_tie {y} {
    ptie [expr {$::dac_x - 40.9}] [expr {$y - 0.2}] [expr {$::dac_x + 40.9}] [expr {$y + 0.2}]
    stack13 [expr {$::dac_x + 40.6}] $y
    track vss $y [expr {$::dac_x + 40.6}]
}

set block_y {12.0 34.7 57.4}
for {set b 0} {$b < 3} {incr b} {
    set yb [lindex $block_y $b]
    place dac$b sg13_lv_nmos $dac_x $yb w 1.0 l 20 nf 4 m 11 guard 0 conn_gates 1 viagate 0
    for {set r 0} {$r < 11} {incr r} {
        set net [lindex $dac_rows [expr {$b * 11 + $r}]]
        set yc [expr {$yb + ($r - 5) * $dac_pitch}]
        dac_row $yc $dac_x [list vss $net vss $net vss]
        dac_gates $yc [expr {$dac_x + 40.76}]
    }
    dac_tie [expr {$yb - 11.35}]
    dac_tie [expr {$yb + 11.35}]
}

# bit 1, bit 0 and the half unit, with shorted dummies where a row has spare fingers
set y_bit1 70.5
set y_bit0 [expr {$y_bit1 + $dac_pitch}]
set y_half [expr {$y_bit0 + $dac_pitch}]
place dac3 sg13_lv_nmos $dac_x $y_bit1 w 1.0 l 20 nf 4 guard 0 conn_gates 1 viagate 0
dac_row $y_bit1 $dac_x {vss s1 vss vss vss}
dac_gates $y_bit1 [expr {$dac_x + 40.76}]
place dac4 sg13_lv_nmos $dac_x $y_bit0 w 1.0 l 20 nf 4 guard 0 conn_gates 1 viagate 0
dac_row $y_bit0 $dac_x {s0 vss vss vss vss}
dac_gates $y_bit0 [expr {$dac_x + 40.76}]

# half unit, double length, always on the n1 side
place dac5 sg13_lv_nmos [expr {$dac_x - 20.38}] $y_half w 1.0 l 40 nf 1 guard 0 viagate 0
via via2 [expr {$dac_x - 40.57}] [expr {$y_half - 0.3}]
via via2 [expr {$dac_x - 0.19}] [expr {$y_half + 0.3}]
track vss [expr {$y_half - 0.3}] [expr {$dac_x - 40.57}]
track n1 [expr {$y_half + 0.3}] [expr {$dac_x - 0.19}]
dac_gates $y_half [expr {$dac_x - 0.44}]

# gate spine, taken up to the itrim track above the half unit
set y_itrim [expr {$y_half + 1.5}]
rect metal1 [expr {$gate_spine - 0.15}] [expr {[lindex $block_y 0] - 5 * $dac_pitch - 0.825}] \
    [expr {$gate_spine + 0.15}] $y_itrim
stack13 $gate_spine $y_itrim
track itrim $y_itrim $gate_spine
dac_tie [expr {$y_itrim + 1.2}]

# ------------------------------------------------------------------------------------------------
# DAC switches and their inverters: one row of small devices, sources and drains by stubs to
# tracks below, gates by stubs to tracks above

set y_sw 88.0
set below {nd n1 s0 s1 s2 s3 s4 s5 vss t0b t1b t2b t3b t4b t5b}
set above {t0 t1 t2 t3 t4 t5 t0b t1b t2b t3b t4b t5b}
proc below {net} { return [expr {$::y_sw - 1.3 - 0.6 * [lsearch $::below $net]}] }
proc above {net} { return [expr {$::y_sw + 1.3 + 0.6 * [lsearch $::above $net]}] }

set x 3.0
end_tie ptie $x $y_sw
track vss $y_sw $x
for {set k 0} {$k < 6} {incr k} {
    set x [expr {$x + 1.5}]
    small sa$k sg13_lv_nmos $x $y_sw 1.0 0.13 nd s$k t$k [below nd] [below s$k] [above t$k]
    set x [expr {$x + 1.5}]
    small sb$k sg13_lv_nmos $x $y_sw 1.0 0.13 s$k n1 t${k}b [below s$k] [below n1] [above t${k}b]
}
for {set k 0} {$k < 6} {incr k} {
    set x [expr {$x + 1.5}]
    small in$k sg13_lv_nmos $x $y_sw 0.5 0.13 t${k}b vss t$k [below t${k}b] [below vss] [above t$k]
}
set x [expr {$x + 1.5}]
end_tie ptie $x $y_sw

# inverter PMOS in their own well
set y_ip 108.0
proc ip_below {net} { return [expr {$::y_ip - 1.3 - 0.6 * [lsearch {vdd t0b t1b t2b t3b t4b t5b} $net]}] }
proc ip_above {net} { return [expr {$::y_ip + 1.3 + 0.6 * [lsearch {t0 t1 t2 t3 t4 t5} $net]}] }
set x 3.0
end_tie ntie $x $y_ip
track vdd $y_ip $x
for {set k 0} {$k < 6} {incr k} {
    set x [expr {$x + 2.0}]
    small ip$k sg13_lv_pmos $x $y_ip 1.0 0.13 t${k}b vdd t$k [ip_below t${k}b] [ip_below vdd] [ip_above t$k]
}
set x [expr {$x + 2.0}]
end_tie ntie $x $y_ip
rect nwell 1.5 [expr {$y_ip - 1.1}] [expr {$x + 1.5}] [expr {$y_ip + 1.1}]

# ------------------------------------------------------------------------------------------------
# bias diode, tail and sink: one row of 5u/2.8u fingers on ibias, region 0 is the diode Mb
# tail and sink drains are interleaved; 10 tail fingers and 19 sink fingers

set y_n 122.0
set x_n 50.0
set regions_n {ibias}
set shared {out tail out out tail out out tail out out tail out out tail}
for {set k 1} {$k <= 30} {incr k} {
    if {$k % 2} { lappend regions_n vss } else {
        lappend regions_n [expr {$k == 30 ? "out" : [lindex $shared [expr {$k / 2 - 1}]]}]
    }
}
row mn sg13_lv_nmos $x_n $y_n 5.0 2.8 30 $regions_n {vss -1.8 tail -0.6 out 0.6 ibias 1.8} ibias 1
foreach s {1 -1} {
    set yt [expr {$y_n + $s * 3.5}]
    ptie [expr {$x_n - 47.7}] [expr {$yt - 0.2}] [expr {$x_n + 47.7}] [expr {$yt + 0.2}]
    stack13 [expr {$x_n - 47.5}] $yt
    track vss $yt [expr {$x_n - 47.5}]
}

# ------------------------------------------------------------------------------------------------
# input pair: cross-coupled quad, M1a M2a over M2b M1b, a dummy finger at each row end

set x_q 40.0
set y_qa 139.0
set y_qb 131.0
set halves {5.5 12.3}
proc quad_row {tag y left right gate_left gate_right side} {
    set tracks [dict create vss -1.8 tail -0.9 nd 0 n1 0.9 \
        $gate_left [expr {$side * 3.4}] $gate_right [expr {$side * 4.0}]]
    set x0 $::x_q
    set dl [lindex $::halves 1]
    set hl [lindex $::halves 0]
    row ${tag}dl sg13_lv_nmos [expr {$x0 - $dl}] $y 5.0 1.0 1 {vss vss} $tracks vss $side
    row ${tag}l sg13_lv_nmos [expr {$x0 - $hl}] $y 5.0 1.0 7 \
        [list tail $left tail $left tail $left tail $left] $tracks $gate_left $side
    row ${tag}r sg13_lv_nmos [expr {$x0 + $hl}] $y 5.0 1.0 7 \
        [list tail $right tail $right tail $right tail $right] $tracks $gate_right $side
    row ${tag}dr sg13_lv_nmos [expr {$x0 + $dl}] $y 5.0 1.0 1 {vss vss} $tracks vss $side
}
quad_row qa $y_qa nd n1 inn inp 1
quad_row qb $y_qb n1 nd inp inn -1
set y_qt [expr {($y_qa + $y_qb) / 2.0}]
ptie [expr {$x_q - 13.2}] [expr {$y_qt - 0.2}] [expr {$x_q + 13.2}] [expr {$y_qt + 0.2}]
stack13 [expr {$x_q - 13.0}] $y_qt
track vss $y_qt [expr {$x_q - 13.0}]

# ------------------------------------------------------------------------------------------------
# mirror load (M3 M4 interleaved a drain at a time) and second stage M5, in one well

set y_p 150.0
set x_p1 25.0
set x_p2 [expr {$x_p1 + 27.0}]
set regions_p1 {}
for {set k 0} {$k <= 24} {incr k} {
    if {$k % 2 == 0} { lappend regions_p1 vdd } else { lappend regions_p1 [expr {$k % 4 == 1 ? "nd" : "n1"}] }
}
set regions_p2 {}
for {set k 0} {$k <= 23} {incr k} { lappend regions_p2 [expr {$k % 2 ? "out" : "vdd"}] }
row mp1 sg13_lv_pmos $x_p1 $y_p 5.0 1.0 24 $regions_p1 {vdd -1.8 nd -0.6 n1 0.6} nd 1
row mp2 sg13_lv_pmos $x_p2 $y_p 5.0 0.35 23 $regions_p2 {vdd -1.8 n1 0.6 out 1.8} n1 1
foreach s {1 -1} {
    set yt [expr {$y_p + $s * 3.5}]
    ntie [expr {$x_p1 - 16.7}] [expr {$yt - 0.2}] [expr {$x_p2 + 8.5}] [expr {$yt + 0.2}]
    stack13 [expr {$x_p1 - 16.5}] $yt
    track vdd $yt [expr {$x_p1 - 16.5}]
}
rect nwell [expr {$x_p1 - 17.5}] [expr {$y_p - 4.3}] [expr {$x_p2 + 9.8}] [expr {$y_p + 4.3}]

# ------------------------------------------------------------------------------------------------
# nulling resistor and Cc, four cap_cmim units with their bottom plates (Metal5) abutted on out

set y_rz 160.0
set l_rz 3.6
set y_rz_end [expr {$l_rz / 2 + 0.24}]
place rz rppd 80.0 $y_rz w 1.0 l $l_rz guard 0 bar 0
via via2 80.0 [expr {$y_rz + $y_rz_end}]
via via2 80.0 [expr {$y_rz - $y_rz_end}]
track n1 [expr {$y_rz + $y_rz_end}] 80.0
track nz [expr {$y_rz - $y_rz_end}] 80.0

set y_cc 178.0
set x_cc0 [expr {$trunk(nz) + 2.0 - 3 * 20.4 - 10.2}]
for {set i 0} {$i < 4} {incr i} {
    place cc$i cap_cmim [expr {$x_cc0 + $i * 20.4}] $y_cc w 19.2 l 19.2
}
# the top plates are joined along their whole side, since a gap between them is under TopMetal1's space
rect metal6 [expr {$x_cc0 + 9.4}] [expr {$y_cc - 9.4}] [expr {$x_cc0 + 3 * 20.4 - 9.4}] [expr {$y_cc + 9.4}]

# nz leaves the top plates to the right, down through TopVia1 to its trunk
set x_nz [expr {$x_cc0 + 3 * 20.4 + 11.7}]
rect metal6 [expr {$x_cc0 + 3 * 20.4 + 9.4}] [expr {$y_cc - 1.0}] [expr {$x_nz + 0.8}] [expr {$y_cc + 1.0}]
square via5 $x_nz $y_cc 0.62
square via4 $x_nz $y_cc 0.29
set y_jog [expr {$y_cc - 11.2}]
rect metal4 [expr {$trunk(nz) - 0.15}] [expr {$y_jog - 0.15}] [expr {$x_nz + 0.15}] [expr {$y_jog + 0.15}]
rect metal4 [expr {$x_nz - 0.15}] $y_jog [expr {$x_nz + 0.15}] $y_cc
set trunk_hi(nz) [expr {max($trunk_hi(nz), $y_jog)}]

# out reaches the bottom plates through Via4
set y_out [expr {$y_cc - 9.0}]
square via4 $trunk(out) $y_out 0.29
set trunk_hi(out) [expr {max($trunk_hi(out), $y_out)}]

# ------------------------------------------------------------------------------------------------
# trunks and port labels

set ports {inp inn out ibias itrim t0 t1 t2 t3 t4 t5 vdd vss}
foreach net $nets {
    if {$trunk_lo($net) > $trunk_hi($net)} {
        ::tcl_puts stderr "opamp.tcl: net $net has no track"
        exit 1
    }
    set x $trunk($net)
    set hi [expr {max($trunk_hi($net), $trunk_lo($net) + 0.3)}]
    rect metal4 [expr {$x - 0.15}] [expr {$trunk_lo($net) - 0.15}] [expr {$x + 0.15}] [expr {$hi + 0.15}]
    if {[lsearch $ports $net] >= 0} {
        box values [q [expr {$x - 0.1}]]um [q [expr {$trunk_lo($net) - 0.1}]]um \
            [q [expr {$x + 0.1}]]um [q [expr {$trunk_lo($net) + 0.1}]]um
        label $net c metal4
        port make
    }
}

if {$::kit_messages > 0} {
    ::tcl_puts stderr "opamp.tcl: the kit's check procedures printed $::kit_messages messages"
    exit 1
}

select top cell
file mkdir [file dirname $out]
gds write $out
quit -noprompt
