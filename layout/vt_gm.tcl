# vt_gm layout
snap internal

# sizes shared with spice/vt_gm.spice; every device is 0.42 um wide
set ccw 11.03
set l1 20
set lsw 0.5
set lnlong 2

# generate the devices
set m1cell [magic::gencell_makecell sky130::sky130_fd_pr__pfet_g5v0d10v5 w 0.42 l $l1 guard 0 botc 0]
set pswitch [magic::gencell_makecell sky130::sky130_fd_pr__pfet_g5v0d10v5 w 0.42 l $lsw guard 0 botc 0]
set nshort [magic::gencell_makecell sky130::sky130_fd_pr__nfet_g5v0d10v5 w 0.42 l $lsw guard 0 botc 0]
set nlong [magic::gencell_makecell sky130::sky130_fd_pr__nfet_g5v0d10v5 w 0.42 l $lnlong guard 0 botc 0]
set cap [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w $ccw l $ccw]
load vt_gm_units

# The block is eleven slices side by side, one unit each: C_c on top, then the
# unit's nMOS switches, a band of horizontal metal3 tracks, and the pMOS band
# with the three-device stack and the pMOS switches. Slices 1-4 and 6-9 are the
# replica, slice 5 is M1, and slices 0 and 10 hold a dummy MIM (both plates on
# vss) and a dummy stack (every terminal on vdda). Every active slice is drawn
# by the same proc, and only the track it taps differs, so each unit carries
# the same wiring on va, vc and d.

# The devices are placed turned by 90 degrees (channel vertical, gate contact
# on the right). Positions below are the centre of their diffusion contacts,
# in um from the slice centre. amp and dis sit under the d and va trunks, and
# the vc trunk is the bottom plate's own metal4 strip. A smaller C_c moves
# right, so that its strip stays clear of the stubs.
set pitch [expr {max(14.0, $ccw + 3.0)}]
set xstack {-5.78 -3.78 -1.78}
set xp1 0.42
set xp2 2.82
set xsinn 5.0
set xd -1.78
set xva -0.4
set xvc [expr {max(6.185, $ccw / 2.0 + 0.67)}]
set xcap [expr {$xvc - $ccw / 2.0 - 0.67}]

# pick the x of each metal2 stub from a gate or a switch output
array set slot {amp -0.9 dis 0.5 pd 1.4 az 2.0 vct 3.8 sinp 4.4 v 5.0 sinn 5.9 out -1.78}

# set the heights: pMOS band ring at 0 and ytap, stack centre, switch rows
set ys [expr {1.49 + $l1 / 2.0}]
set ytap [expr {$ys + $l1 / 2.0 + 2.0}]
set yhi [expr {$ytap - 1.425}]
set ylo [expr {$yhi - 1.6}]
set ymid [expr {($yhi + $ylo) / 2.0}]

# stack the tracks from the pMOS band up. vdda shields keep the replica's va,
# vc and d rows apart from the main path's, so neither couples to the other.
set tracks {pd_hb az_hb vct_hb sin_hb v_r v_f shield1 var vcr dr shield2 va vc dm shield3 lad out rep_h amp_h sin_h dis_h}
set row 0
foreach name $tracks {
    set ytrack($name) [expr {$ytap + 1.2 + 0.8 * $row}]
    incr row
}
set ypbot [expr {$ytrack(dis_h) + 1.2}]
set yn [expr {$ypbot + 3.0}]
set yptop [expr {$yn + 3.0}]
set ycap [expr {$yptop + 2.0 + $ccw / 2.0}]
set xleft [expr {-5.5 * $pitch - 0.5}]
set xright [expr {5.5 * $pitch + 0.5}]

source [file join [file dirname [info script]] draw.tcl]

# place a generated device turned by 90 degrees, by its contact centre
proc device {cell name type cx y} {
    set shift [expr {$type eq "p" ? 0.18 : 0.155}]
    getcell $cell 90 child 0 0 parent [internal [expr {$cx + $shift}]] [internal $y]
    identify $name
}

# gate pad: metal1 from the gate strip to a via1 at the stub's x
proc gatepad {type cx y sx} {
    set strip [expr {$type eq "p" ? $cx + 0.415 : $cx + 0.37}]
    rect metal1 $strip [expr {$y - 0.13}] $sx [expr {$y + 0.13}]
    vias $sx $y 1 2
}

# metal2 stub at x from y1 to y2 with a via2 onto the track at y2
proc stub {x y1 y2} {
    rect metal2 [expr {$x - 0.15}] [expr {min($y1, $y2)}] [expr {$x + 0.15}] [expr {max($y1, $y2)}]
    vias $x $y2 2 3
}

# metal4 trunk at x from y1 to y2
proc trunk {x y1 y2 {half 0.24}} {
    rect metal4 [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

# the three-device stack of one slice; role dummy ties every terminal to vdda
proc stack {xc k role} {
    global m1cell xstack ys l1 ytap xva
    set top [expr {$ys + $l1 / 2.0}]
    set bottom [expr {$ys - $l1 / 2.0}]
    foreach part {C B A} cx $xstack {
        device $m1cell xs${k}$part p [expr {$xc + $cx}] $ys
    }
    lassign $xstack cc cb ca

    # tie the source of C to the ring
    rect metal1 [expr {$xc + $cc - 0.21}] 0 [expr {$xc + $cc + 0.21}] [expr {$bottom - 0.03}]

    # join C to B above the stack and B to A below it, clear of the gate strips
    foreach cx [list $cc $cb] {
        rect metal1 [expr {$xc + $cx - 0.21}] [expr {$top + 0.03}] [expr {$xc + $cx + 0.21}] [expr {$top + 0.6}]
    }
    rect metal1 [expr {$xc + $cc - 0.21}] [expr {$top + 0.3}] [expr {$xc + $cb + 0.21}] [expr {$top + 0.6}]
    foreach cx [list $cb $ca] {
        rect metal1 [expr {$xc + $cx - 0.21}] [expr {$bottom - 0.6}] [expr {$xc + $cx + 0.21}] [expr {$bottom - 0.03}]
    }
    rect metal1 [expr {$xc + $cb - 0.21}] [expr {$bottom - 0.6}] [expr {$xc + $ca + 0.21}] [expr {$bottom - 0.3}]

    # join the three gate strips across the channels
    rect metal1 [expr {$xc + $cc + 0.415}] [expr {$ys - 0.15}] [expr {$xc + $xva + 0.25}] [expr {$ys + 0.15}]

    if {$role eq "dummy"} {
        # tie the drains and the gates to vdda
        rect metal1 [expr {$xc + $cb - 0.21}] [expr {$top + 0.3}] [expr {$xc + $cb + 0.21}] $ytap
        rect metal1 [expr {$xc + $ca - 0.21}] [expr {$top + 0.03}] [expr {$xc + $ca + 0.21}] $ytap
        rect metal1 [expr {$xc + $ca - 0.21}] 0 [expr {$xc + $ca + 0.21}] [expr {$bottom - 0.3}]
        rect metal1 [expr {$xc + $xva - 0.2}] 0 [expr {$xc + $xva + 0.2}] [expr {$ys + 0.15}]
    }
}

# the MIM of one slice with its two metal4 trunks down to yplate and yvc
proc mim {xc k yplate yvc} {
    global cap ycap xcap xva xvc
    getcell $cap child 0 0 parent [internal [expr {$xc + $xcap}]] [internal $ycap]
    identify xc$k
    trunk [expr {$xc + $xva}] $yplate $ycap
    trunk [expr {$xc + $xvc}] $yvc $ycap
}

# one active slice; main is 1 for M1's, 0 for a replica unit
proc unit {xc k main} {
    global pswitch nshort nlong l1 lnlong lsw ys ytap yhi ylo ymid yn ytrack slot
    global xp1 xp2 xsinn xd xva xvc
    stack $xc $k unit
    mim $xc $k [expr {$ys - 0.2}] [expr {$ymid - 0.2}]
    set top [expr {$ys + $l1 / 2.0}]
    set dtop [expr {$lnlong / 2.0}]
    set stop [expr {$lsw / 2.0}]

    # pick the tracks of this unit
    if {$main} {
        array set net {v v_f va va vc vc d dm out out gate amp_h}
    } else {
        array set net {v v_r va var vc vcr d dr out lad gate rep_h}
    }

    # place the pMOS switches, pd over az and vct over sinp
    device $pswitch xpd$k p [expr {$xc + $xp1}] $yhi
    device $pswitch xaz$k p [expr {$xc + $xp1}] $ylo
    device $pswitch xvct$k p [expr {$xc + $xp2}] $yhi
    device $pswitch xsinp$k p [expr {$xc + $xp2}] $ylo

    # tie pd and vct to the ring above, and join each pair at its middle
    foreach cx [list $xp1 $xp2] {
        rect metal1 [expr {$xc + $cx - 0.21}] [expr {$yhi + $stop + 0.03}] [expr {$xc + $cx + 0.21}] $ytap
        rect metal1 [expr {$xc + $cx - 0.21}] [expr {$ylo + $stop + 0.03}] [expr {$xc + $cx + 0.21}] [expr {$yhi - $stop - 0.03}]
    }

    # join va of pd and az and the stack gates to the top plate's trunk
    rect metal1 [expr {$xc + $xva - 0.18}] [expr {$ymid - 0.2}] [expr {$xc + $xp1}] [expr {$ymid + 0.2}]
    vias [expr {$xc + $xva}] $ymid 1 4
    vias [expr {$xc + $xva}] $ys 1 4

    # join vc of vct and sinp to the bottom plate's trunk
    rect metal1 [expr {$xc + $xp2}] [expr {$ymid - 0.2}] [expr {$xc + $xvc + 0.18}] [expr {$ymid + 0.2}]
    vias [expr {$xc + $xvc}] $ymid 1 4

    # join d of the stack and of az on the d trunk
    set ya [expr {$top + 0.35}]
    rect metal1 [expr {$xc + $xd - 0.21}] [expr {$top + 0.03}] [expr {$xc + $xd + 0.21}] [expr {$top + 0.6}]
    vias [expr {$xc + $xd}] $ya 1 4
    set yj [expr {$ylo - 0.6}]
    rect metal1 [expr {$xc + $xp1 - 0.21}] [expr {$ylo - 0.8}] [expr {$xc + $xp1 + 0.21}] [expr {$ylo - $stop - 0.03}]
    vias [expr {$xc + $xp1}] $yj 1 2
    rect metal2 [expr {$xc + $xd - 0.14}] [expr {$yj - 0.15}] [expr {$xc + $xp1 + 0.13}] [expr {$yj + 0.15}]
    vias [expr {$xc + $xd}] $yj 2 4

    # take sinp's output to the v stub
    rect metal1 [expr {$xc + $xp2 - 0.21}] [expr {$ylo - 0.8}] [expr {$xc + $slot(v) + 0.18}] [expr {$ylo - 0.45}]
    vias [expr {$xc + $slot(v)}] $yj 1 2

    # run the pMOS gates to their tracks
    gatepad p [expr {$xc + $xp1}] $yhi [expr {$xc + $slot(pd)}]
    stub [expr {$xc + $slot(pd)}] $yhi $ytrack(pd_hb)
    gatepad p [expr {$xc + $xp1}] $ylo [expr {$xc + $slot(az)}]
    stub [expr {$xc + $slot(az)}] $ylo $ytrack(az_hb)
    gatepad p [expr {$xc + $xp2}] $yhi [expr {$xc + $slot(vct)}]
    stub [expr {$xc + $slot(vct)}] $yhi $ytrack(vct_hb)
    gatepad p [expr {$xc + $xp2}] $ylo [expr {$xc + $slot(sinp)}]
    stub [expr {$xc + $slot(sinp)}] $ylo $ytrack(sin_hb)

    # place the nMOS switches
    device $nlong xamp$k n [expr {$xc + $xd}] $yn
    device $nlong xdis$k n [expr {$xc + $xva}] $yn
    device $nshort xsinn$k n [expr {$xc + $xsinn}] $yn

    # tap d and va at the tops of amp and dis
    foreach cx [list $xd $xva] {
        rect metal1 [expr {$xc + $cx - 0.21}] [expr {$yn + $dtop + 0.03}] [expr {$xc + $cx + 0.21}] [expr {$yn + $dtop + 0.6}]
        vias [expr {$xc + $cx}] [expr {$yn + $dtop + 0.35}] 1 4
    }

    # tie the source of dis to the vss ring
    rect metal1 [expr {$xc + $xva - 0.21}] [expr {$yn - 3.0}] [expr {$xc + $xva + 0.21}] [expr {$yn - $dtop - 0.03}]

    # take the output of amp down its stub
    rect metal1 [expr {$xc + $xd - 0.21}] [expr {$yn - $dtop - 0.6}] [expr {$xc + $xd + 0.21}] [expr {$yn - $dtop - 0.03}]
    vias [expr {$xc + $xd}] [expr {$yn - $dtop - 0.35}] 1 2
    stub [expr {$xc + $slot(out)}] [expr {$yn - $dtop - 0.35}] $ytrack($net(out))

    # tap vc at the top of sinn and v at its bottom
    rect metal1 [expr {$xc + $xsinn - 0.21}] [expr {$yn + $stop + 0.03}] [expr {$xc + $xsinn + 0.21}] [expr {$yn + 0.75}]
    rect metal1 [expr {$xc + $xsinn - 0.21}] [expr {$yn + 0.4}] [expr {$xc + $xvc + 0.18}] [expr {$yn + 0.75}]
    vias [expr {$xc + $xvc}] [expr {$yn + 0.6}] 1 4
    rect metal1 [expr {$xc + $xsinn - 0.21}] [expr {$yn - 0.8}] [expr {$xc + $xsinn + 0.21}] [expr {$yn - $stop - 0.03}]
    vias [expr {$xc + $slot(v)}] [expr {$yn - 0.6}] 1 2
    stub [expr {$xc + $slot(v)}] $yj $ytrack($net(v))
    rect metal2 [expr {$xc + $slot(v) - 0.15}] $ytrack($net(v)) [expr {$xc + $slot(v) + 0.15}] [expr {$yn - 0.6}]

    # run the nMOS gates to their tracks
    gatepad n [expr {$xc + $xd}] $yn [expr {$xc + $slot(amp)}]
    stub [expr {$xc + $slot(amp)}] $yn $ytrack($net(gate))
    gatepad n [expr {$xc + $xva}] $yn [expr {$xc + $slot(dis)}]
    stub [expr {$xc + $slot(dis)}] $yn $ytrack(dis_h)
    gatepad n [expr {$xc + $xsinn}] $yn [expr {$xc + $slot(sinn)}]
    stub [expr {$xc + $slot(sinn)}] $yn $ytrack(sin_h)

    # draw the d trunk and tap the three trunks onto this unit's tracks
    trunk [expr {$xc + $xd}] [expr {$yj - 0.2}] [expr {$yn + $dtop + 0.55}] 0.2
    foreach name {va vc d} x [list $xva $xvc $xd] {
        vias [expr {$xc + $x}] $ytrack($net($name)) 3 4
    }
}

# draw the slices
for {set k 0} {$k <= 10} {incr k} {
    set xc [expr {($k - 5) * $pitch}]
    if {$k == 0 || $k == 10} {
        stack $xc $k dummy
        mim $xc $k [expr {$yptop - 0.2}] [expr {$yptop - 0.2}]
        vias [expr {$xc + $xva}] $yptop 1 4
        vias [expr {$xc + $xvc}] $yptop 1 4
    } else {
        unit $xc $k [expr {$k == 5}]
    }
}

# draw the n-well with its vdda ring, and the vss ring around the nMOS band
box values [um $xleft] 0um [um $xright] [um $ytap]
sky130::mvnwell_draw
box values [um $xleft] [um $ypbot] [um $xright] [um $yptop]
sky130::mvsubconn_guard_draw

# widen the p-tap ring so that its thick-oxide layer meets the 0.6 um width
foreach y [list $ypbot $yptop] {
    rect mvpsd [expr {$xleft - 0.15}] [expr {$y - 0.15}] [expr {$xright + 0.15}] [expr {$y + 0.15}]
}
foreach x [list $xleft $xright] {
    rect mvpsd [expr {$x - 0.15}] [expr {$ypbot - 0.15}] [expr {$x + 0.15}] [expr {$yptop + 0.15}]
}
# strap the long sides of both rings with metal1
foreach y [list 0 $ytap $ypbot $yptop] {
    rect viali [expr {$xleft + 0.4}] [expr {$y - 0.085}] [expr {$xright - 0.4}] [expr {$y + 0.085}]
    rect metal1 [expr {$xleft + 0.3}] [expr {$y - 0.2}] [expr {$xright - 0.3}] [expr {$y + 0.2}]
}

# draw the tracks. Ports, controls and shields run across the block and the
# main path's ports within slice 5. A replica va, vc or d track runs from the
# first unit's tap to the last, and the main path's piece is one eighth of it.
set half [expr {$pitch / 2.0}]
array set tap [list var $xva vcr $xvc dr $xd]
set reach [expr {(8 * $pitch + 0.42) / 16.0}]
foreach name $tracks {
    switch -- $name {
        var - vcr - dr {
            set x1 [expr {-4 * $pitch + $tap($name) - 0.21}]
            set x2 [expr {4 * $pitch + $tap($name) + 0.21}]
        }
        va - vc - dm { set x1 [expr {-$reach}]; set x2 $reach }
        v_f - out - amp_h { set x1 [expr {-$half + 0.3}]; set x2 [expr {$half - 0.3}] }
        default { set x1 [expr {-5.5 * $pitch}]; set x2 [expr {5.5 * $pitch}] }
    }
    set xtrack($name) $x1
    rect metal3 $x1 [expr {$ytrack($name) - 0.2}] $x2 [expr {$ytrack($name) + 0.2}]
}

# tie the shields to the vdda ring at both ends
foreach x [list [expr {-5.5 * $pitch + 0.35}] [expr {5.5 * $pitch - 0.35}]] {
    rect metal2 [expr {$x - 0.15}] $ytap [expr {$x + 0.15}] $ytrack(shield3)
    vias $x $ytap 1 2
    foreach name {shield1 shield2 shield3} {
        vias $x $ytrack($name) 2 3
    }
}

# label the ports in the schematic's order, and the matched inner nets
set ports {vdda vss v_f v_r dis_h az_hb vct_hb sin_h sin_hb amp_h rep_h pd_hb out lad}
set n 1
foreach name $ports {
    switch -- $name {
        vdda { box values [um [expr {$xleft + 1.0}]] -0.2um [um [expr {$xleft + 1.6}]] 0.2um; label vdda c metal1 }
        vss { box values [um [expr {$xleft + 1.0}]] [um [expr {$ypbot - 0.2}]] [um [expr {$xleft + 1.6}]] [um [expr {$ypbot + 0.2}]]; label vss c metal1 }
        v_f - amp_h - out {
            box values [um [expr {-$half + 0.4}]] [um [expr {$ytrack($name) - 0.2}]] [um [expr {-$half + 1.0}]] [um [expr {$ytrack($name) + 0.2}]]
            label $name c metal3
        }
        default {
            box values [um [expr {-5.5 * $pitch + 0.1}]] [um [expr {$ytrack($name) - 0.2}]] [um [expr {-5.5 * $pitch + 0.7}]] [um [expr {$ytrack($name) + 0.2}]]
            label $name c metal3
        }
    }
    port make $n
    incr n
}
foreach name {va vc dm} {
    box values [um [expr {-$half + 0.2}]] [um [expr {$ytrack($name) - 0.2}]] [um [expr {-$half + 1.0}]] [um [expr {$ytrack($name) + 0.2}]]
    label $name c metal3
}
foreach name {var vcr dr} {
    box values [um [expr {$xtrack($name) + 0.1}]] [um [expr {$ytrack($name) - 0.2}]] [um [expr {$xtrack($name) + 0.7}]] [um [expr {$ytrack($name) + 0.2}]]
    label $name c metal3
}

# Flatten before writing: the thick-oxide layer (HVI) is generated per cell, and
# the tap ring's own HVI clashed with the devices' when the cells stayed apart.
flatten vt_gm
load vt_gm

# write the GDS into the working folder
select top cell
puts "vt_gm bbox (um): [box values]"
gds write vt_gm.gds
quit -noprompt
