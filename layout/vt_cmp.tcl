# vt_cmp layout
snap internal

# The block is five device rows with a routing channel between each two. Every
# device stands upright (gate contact on top), so its source and drain strips
# drop into the channel below and its gate rises into the channel above.
# Channels carry metal2 tracks; metal3 risers join a net's tracks in different
# channels. From the top: the hold switches, the input pair (ABBA with dummies),
# the pMOS row (latch, tail, NOR and NAND pMOS) in one n-well with the pair,
# the nMOS latch and reset row, and the logic nMOS row with the vccd inverter
# pMOS in its own well at its right end. The block is mirror-symmetric about
# x = 0 for every p/m pair of devices and nets.

source [file join [file dirname [info script]] draw.tcl]

# generate the devices, one cell per size
foreach {key type w l} {
    p12 pfet 12 5  p4 pfet 4 4  p1 pfet 1 0.5  p042 pfet 0.42 0.5
    n1l2 nfet 1 2  n042l2 nfet 0.42 2  n1 nfet 1 0.5  n042 nfet 0.42 0.5
} {
    set cell($key) [magic::gencell_makecell sky130::sky130_fd_pr__${type}_g5v0d10v5 w $w l $l guard 0 botc 0]
    set size($key) [list [string index $type 0] $w $l]
}
load vt_cmp_units

# Set the channels' tracks, top level first; nets on one level must not
# overlap. A matched pair of nets takes two levels and swaps them at x = 0
# (_l and _r are its halves), so each net has the same neighbours above and
# below as its partner.
set pitch 0.6
set levels(c0) {clk_b}
set levels(c1) {{inp inm} {gp_l gm_r} {gm_l gp_r}}
set levels(c2) {tail {xp_l xm_r} {xm_l xp_r} vdda {op_l om_r} {om_l op_r} bias clk_b nd en_b clk ql qlb}
set levels(c3) {vdda {tsrc r1 s1} tsw tail en_b nd {ql qlb} {xp xm} {op_l om_r} {om_l op_r} clk_b}
set twists {c1 gp gm c2 xp xm c2 op om c3 op om}
foreach {ch p m} $twists {
    set twisted($ch,$p) 1
    set twisted($ch,$m) 1
}

# the track that a net's stub or riser at x lands on
proc track {ch net x} {
    global twisted
    if {[info exists twisted($ch,$net)]} {
        return ${net}_[expr {$x < 0 ? "l" : "r"}]
    }
    return $net
}
set levels(c4) {vss {xp xm} {op om} ql qlb clk {nd pd_h}}
set levels(c5) {vss {ql qlb} {na2 na3 en1} nd en_b q vccd}
set rowsabove {rh c0 rp c1 r3 c2 r4 c3 r5 c4}
set rowsbelow {rh c1 rp c2 r3 c3 r4 c4 r5 c5}

# stack the block from the bottom: channel, row, channel ...
proc channel {name ybottom} {
    global levels pitch ylevel ytop
    set count [llength $levels($name)]
    set ytop($name) [expr {$ybottom + ($count - 1) * $pitch}]
    set i 0
    foreach level $levels($name) {
        foreach net $level {
            set ylevel($name,$net) [expr {$ytop($name) - $i * $pitch}]
        }
        incr i
    }
    return $ytop($name)
}

# rows: origin height from the deepest strip below it, and the highest gate above
set yring 0.0
set top [channel c5 2.0]
set yrow(r5) [expr {$top + 0.6 + 0.655}]
set top [channel c4 [expr {$yrow(r5) + 0.735 + 0.6}]]
set yrow(r4) [expr {$top + 0.6 + 0.655}]
set ywellbottom [expr {$yrow(r4) + 0.735 + 1.0}]
set top [channel c3 [expr {$ywellbottom + 0.6}]]
set yrow(r3) [expr {$top + 0.6 + 2.18}]
set top [channel c2 [expr {$yrow(r3) + 2.255 + 0.6}]]
set yrow(rp) [expr {$top + 0.6 + 6.18}]
set ywelltop [expr {$yrow(rp) + 6.255 + 0.6}]
set top [channel c1 [expr {$ywelltop + 0.6}]]
set yrow(rh) [expr {$top + 0.6 + 0.365}]
set top [channel c0 [expr {$yrow(rh) + 0.445 + 0.6}]]
set yringtop [expr {$top + 0.8}]

# ring sides: the n-well's ring (vdda), the outer p-tap ring (vss), the pin edge
set xwell 20.2
set xring 22.0
set xedge 22.4

# Place a device by its origin and note its three stubs: the nets of the left
# strip, the right strip and the gate. A dummy's gate "tie" joins the gate to
# the left strip, "tieright" to the right one.
proc dev {name key x row left right gate {gx ""}} {
    global cell size yrow rowsabove rowsbelow stubs span
    lassign $size($key) type w l
    set y $yrow($row)
    getcell $cell($key) child 0 0 parent [internal $x] [internal $y]
    identify $name

    set sx [expr {$l / 2.0 + 0.145}]
    if {$type eq "p"} {
        set sbot [expr {$y - $w / 2.0 - 0.18}]
        set stop [expr {$y + $w / 2.0 - 0.18}]
        set gbot [expr {$y + $w / 2.0 + 0.025}]
    } else {
        set sbot [expr {$y - $w / 2.0 - 0.155}]
        set stop [expr {$y + $w / 2.0 - 0.155}]
        set gbot [expr {$y + $w / 2.0 + 0.005}]
    }
    array set below $rowsbelow
    array set above $rowsabove
    lappend stubs [list $below($row) $left [expr {$x - $sx}] $sbot]
    lappend stubs [list $below($row) $right [expr {$x + $sx}] $sbot]
    switch -- $gate {
        tie - tieright {
            set side [expr {$gate eq "tie" ? -1 : 1}]
            set xs [expr {$x + $side * $sx}]
            set xg [expr {$x + $side * ($l / 2.0 - 0.3)}]
            rect metal1 [expr {min($xs, $xg) - 0.115}] [expr {$stop - 0.1}] [expr {max($xs, $xg) + 0.115}] [expr {$gbot + 0.23}]
        }
        default {
            if {$gx eq ""} { set gx $x }
            lappend stubs [list $above($row) $gate $gx [expr {$gbot + 0.1}]]
        }
    }
}

# hold switches
dev xmhp n042l2 -6.4 rh inp gp clk_b
dev xmhm n042l2 6.4 rh gm inm clk_b

# input pair, ABBA with a dummy at each end; A is XMIP, B is XMIM
dev xmdl p12 -16.0 rp vdda vdda tie
dev xmip1 p12 -9.6 rp tail xp gp
dev xmim1 p12 -3.2 rp xm tail gm
dev xmim2 p12 3.2 rp tail xm gm
dev xmip2 p12 9.6 rp xp tail gp
dev xmdr p12 16.0 rp vdda vdda tieright

# pMOS row: latch pair at the centre around the tail source
dev xmep2 p042 -15.2 r3 vdda en_b nd
dev xmep1 p042 -13.6 r3 en_b vdda clk
dev xmrp2 p042 -12.0 r3 qlb r1 ql
dev xmrp1 p042 -10.4 r3 r1 vdda op
dev xmsc p1 -8.6 r3 tsw tsrc clk_b
dev xmlp p4 -5.2 r3 xp op om
dev xmt p4 0.0 r3 vdda tsrc bias
dev xmlm p4 5.2 r3 om xm op
dev xmsd p1 8.6 r3 tsw tail en_b
dev xmsp1 p042 10.4 r3 vdda s1 om
dev xmsp2 p042 12.0 r3 s1 ql qlb
dev xmap p042 13.6 r3 vdda nd clk

# nMOS latch and reset row
dev xmrxp n042 -5.6 r4 xp vss clk_b
dev xmrop n042 -4.0 r4 op vss clk_b
dev xmnp n1l2 -1.6 r4 op vss om
dev xmnm n1l2 1.6 r4 vss om op
dev xmrom n042 4.0 r4 vss om clk_b
dev xmrxm n042 5.6 r4 vss xm clk_b

# logic row: SR latch, NAND, power-down and the output inverter
dev xmpd n042 -14.0 r5 vss qlb pd_h
dev xmrn2 n1 -12.4 r5 qlb vss ql
dev xmrn1 n1 -10.8 r5 vss qlb op
dev xman1 n042l2 -8.4 r5 vss na2 op
dev xman2 n042 -6.0 r5 na2 nd ql
dev xmen1 n042 -0.8 r5 en_b en1 clk
dev xmen2 n042 0.8 r5 en1 vss nd
dev xman4 n042 6.0 r5 nd na3 qlb
dev xman3 n042l2 8.4 r5 na3 vss om
dev xmsn1 n1 10.8 r5 ql vss om
dev xmsn2 n1 12.4 r5 vss ql qlb
dev xmon n042 14.0 r5 vss q qlb
dev xmop p1 17.4 r5 q vccd qlb

# Risers: net, x, channels. The matched nets' risers are mirror pairs; every
# other riser is drawn twice, mirrored, so that its coupling to the matched
# devices below it is the same on both sides. clk_b keeps clear of the pair.
set risers {
    op -1.2 {c2 c3 c4}
    om 1.2 {c2 c3 c4}
    xp -3.6 {c2 c3 c4}
    xm 3.6 {c2 c3 c4}
    qlb -6.0 {c2 c3 c4 c5}
    ql 6.0 {c2 c3 c4 c5}
    en_b -4.8 {c2 c3 c5}
    en_b 4.8 {c2 c3 c5}
    nd -7.2 {c2 c3 c4 c5}
    nd 7.2 {c2 c3 c4 c5}
    clk -8.4 {c2 c4}
    clk 8.4 {c2 c4}
    tail -9.6 {c2 c3}
    tail 9.6 {c2 c3}
    clk_b -19.5 {c0 c2 c3}
    clk_b 19.5 {c0 c2 c3}
}

# track ends: stubs, risers, ring taps and pins
proc reach {ch net x} {
    global span
    set net [track $ch $net $x]
    if {[info exists span($ch,$net)]} {
        lassign $span($ch,$net) a b
        set span($ch,$net) [list [expr {min($a, $x)}] [expr {max($b, $x)}]]
    } else {
        set span($ch,$net) [list $x $x]
    }
}
foreach stub $stubs {
    lassign $stub ch net x
    reach $ch $net $x
}
foreach {net x chs} $risers {
    foreach ch $chs { reach $ch $net $x }
}

# supplies tap the rings at both ends; pins reach the block edge
foreach ch {c2 c3} {
    reach $ch vdda [expr {-$xwell}]
    reach $ch vdda $xwell
}
foreach ch {c4 c5} {
    reach $ch vss [expr {-$xring}]
    reach $ch vss $xring
}
set pins {
    vdda c2 -1  inp c1 -1  inm c1 1  clk c2 1  clk_b c0 -1  bias c2 -1
    pd_h c4 -1  q c5 1  vccd c5 1
}
foreach {net ch side} $pins {
    reach $ch $net [expr {$side * $xedge - $side * 0.18}]
}

# give the four halves of a twisted pair one length, from the swap outwards
foreach {ch p m} $twists {
    set outer 0
    foreach half [list ${p}_l ${p}_r ${m}_l ${m}_r] {
        foreach x $span($ch,$half) { set outer [expr {max($outer, abs($x))}] }
    }
    foreach net [list $p $m] {
        set span($ch,${net}_l) [list [expr {-$outer}] -0.4]
        set span($ch,${net}_r) [list 0.4 $outer]
    }
}

# check that nets sharing a level stay apart
foreach ch [array names levels] {
    foreach level $levels($ch) {
        set ends {}
        foreach net $level { lappend ends [concat $span($ch,$net) $net] }
        set ends [lsort -real -index 0 $ends]
        for {set i 1} {$i < [llength $ends]} {incr i} {
            lassign [lindex $ends [expr {$i - 1}]] a b n1
            lassign [lindex $ends $i] c d n2
            if {$c - $b < 0.6} { error "$ch: $n1 and $n2 overlap on one level" }
        }
    }
}

# draw the stubs. A twisted pair's stubs cross both of its levels, so that
# every stub of the pair carries the same metal1.
foreach stub $stubs {
    lassign $stub ch net x yend
    set yt $ylevel($ch,[track $ch $net $x])
    set yfar $yt
    if {[info exists twisted($ch,$net)]} {
        set y1 $ylevel($ch,${net}_l)
        set y2 $ylevel($ch,${net}_r)
        set yfar [expr {$yend < $yt ? max($y1, $y2) : min($y1, $y2)}]
    }
    rect metal1 [expr {$x - 0.115}] [expr {min($yend, $yfar - 0.13)}] [expr {$x + 0.115}] [expr {max($yend, $yfar + 0.13)}]
    vias $x $yt 1 2
}

# draw the tracks
foreach key [array names span] {
    lassign [split $key ,] ch net
    lassign $span($key) a b
    set y $ylevel($ch,$net)
    rect metal2 [expr {$a - 0.18}] [expr {$y - 0.15}] [expr {$b + 0.18}] [expr {$y + 0.15}]
}

# draw the risers
foreach {net x chs} $risers {
    set ys {}
    foreach ch $chs {
        set y $ylevel($ch,[track $ch $net $x])
        lappend ys $y
        vias $x $y 2 3
    }
    rect metal3 [expr {$x - 0.2}] [expr {[tcl::mathfunc::min {*}$ys] - 0.25}] [expr {$x + 0.2}] [expr {[tcl::mathfunc::max {*}$ys] + 0.25}]
}

# swap each twisted pair at x = 0: p on metal3, m on metal1
foreach {ch p m} $twists {
    set yu $ylevel($ch,${p}_l)
    set yl $ylevel($ch,${p}_r)
    vias -0.4 $yu 2 3
    vias 0.4 $yl 2 3
    rect metal3 -0.6 [expr {$yu - 0.2}] 0.6 [expr {$yu + 0.2}]
    rect metal3 0.2 [expr {$yl - 0.2}] 0.6 [expr {$yu + 0.2}]
    vias -0.4 $yl 1 2
    vias 0.4 $yu 1 2
    rect metal1 -0.515 [expr {$yl - 0.13}] -0.285 [expr {$yu + 0.13}]
    rect metal1 -0.515 [expr {$yu - 0.13}] 0.515 [expr {$yu + 0.13}]
}

# tap the supply tracks onto the ring straps
foreach ch {c2 c3} {
    vias [expr {-$xwell}] $ylevel($ch,vdda) 1 2
    vias $xwell $ylevel($ch,vdda) 1 2
}
foreach ch {c4 c5} {
    vias [expr {-$xring}] $ylevel($ch,vss) 1 2
    vias $xring $ylevel($ch,vss) 1 2
}

# strap a ring's left and right sides with metal1
proc strap {x y1 y2} {
    rect viali [expr {$x - 0.085}] [expr {$y1 + 0.4}] [expr {$x + 0.085}] [expr {$y2 - 0.4}]
    rect metal1 [expr {$x - 0.2}] [expr {$y1 + 0.3}] [expr {$x + 0.2}] [expr {$y2 - 0.3}]
}

# n-well of the pair and pMOS row, with its vdda ring
box values [um [expr {-$xwell}]] [um $ywellbottom] [um $xwell] [um $ywelltop]
sky130::mvnwell_draw
strap [expr {-$xwell}] $ywellbottom $ywelltop
strap $xwell $ywellbottom $ywelltop

# n-well of the vccd inverter pMOS, its ring strapped on the right
set xvl 16.0
set xvr 18.8
set yvb [expr {$ylevel(c5,vccd) - 0.5}]
set yvt [expr {$yrow(r5) + 1.5}]
box values [um $xvl] [um $yvb] [um $xvr] [um $yvt]
sky130::mvnwell_draw
strap $xvr $yvb $yvt
vias $xvr $ylevel(c5,vccd) 1 2

# outer p-tap ring (vss), widened so that its thick-oxide layer meets 0.6 um
box values [um [expr {-$xring}]] [um $yring] [um $xring] [um $yringtop]
sky130::mvsubconn_guard_draw
foreach y [list $yring $yringtop] {
    rect mvpsd [expr {-$xring - 0.15}] [expr {$y - 0.15}] [expr {$xring + 0.15}] [expr {$y + 0.15}]
}
foreach x [list [expr {-$xring}] $xring] {
    rect mvpsd [expr {$x - 0.15}] [expr {$yring - 0.15}] [expr {$x + 0.15}] [expr {$yringtop + 0.15}]
}
strap [expr {-$xring}] $yring $yringtop
strap $xring $yring $yringtop

# label the ports in the schematic's order at the block edge
set n 1
foreach name {vdda vccd vss inp inm clk clk_b bias pd_h q} {
    if {$name eq "vss"} {
        box values [um [expr {-$xring - 0.2}]] [um [expr {$yringtop / 2.0 - 0.3}]] [um [expr {-$xring + 0.2}]] [um [expr {$yringtop / 2.0 + 0.3}]]
        label vss c metal1
    } else {
        foreach {net ch side} $pins {
            if {$net ne $name} continue
            set y $ylevel($ch,$net)
            set x1 [expr {$side * $xedge}]
            set x2 [expr {$side * ($xedge - 0.5)}]
            box values [um [expr {min($x1, $x2)}]] [um [expr {$y - 0.15}]] [um [expr {max($x1, $x2)}]] [um [expr {$y + 0.15}]]
            label $name c metal2
        }
    }
    port make $n
    incr n
}

# label the matched inner nets on their tracks
foreach {net ch key} {gp c1 gp_l gm c1 gm_r xp c2 xp_l xm c2 xm_r op c4 op om c4 om} {
    lassign $span($ch,$key) a b
    set x [expr {($a + $b) / 2.0}]
    box values [um [expr {$x - 0.2}]] [um [expr {$ylevel($ch,$key) - 0.15}]] [um [expr {$x + 0.2}]] [um [expr {$ylevel($ch,$key) + 0.15}]]
    label $net c metal2
}

# Flatten before writing: the thick-oxide layer (HVI) is generated per cell,
# and separately generated devices' HVI clashed where the cells stayed apart.
flatten vt_cmp
load vt_cmp

# write the GDS into the working folder
select top cell
puts "vt_cmp bbox (um): [box values]"
gds write vt_cmp.gds
quit -noprompt
