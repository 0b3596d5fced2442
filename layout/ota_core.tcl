# OTA core layout

# Keep the generators' cell names the same from run to run
random seed 1

set output [lindex $argv end]
if {![string match *.gds $output]} {set output build/layout/ota_core.gds}

# Size the OTA: finger width and length in um, then fingers (a side where there are two)
array set size {
    tail   {10 1 32}
    pair   {6 0.5 12}
    ncasc  {6 0.75 32}
    pcasc  {8 0.3 24}
    load   {8 0.5 16}
    driver {5 0.75 44}
    sink   {6 2 16}
    reset  {4 0.13 2}
}

# Size the capacitors: width and length in um, then pieces in parallel, as the
# generator draws at most 30 um a side
array set size {
    cc {22.63 22.63 2}
    cs {8 8 1}
    cr {16 16 1}
    ccr {16 16 1}
    cd {21.6 30 2}
}

# Snap to the 5 nm grid
proc grid {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    paint $layer
}

# Run wires past their end points by half a width plus a via end cap
proc hwire {layer y x1 x2 {width 0.2}} {
    set half [expr {$width / 2.0}]
    set reach [expr {$half + 0.05}]
    rect $layer [expr {min($x1, $x2) - $reach}] [expr {$y - $half}] \
        [expr {max($x1, $x2) + $reach}] [expr {$y + $half}]
}

proc vwire {layer x y1 y2 {width 0.2}} {
    set half [expr {$width / 2.0}]
    set reach [expr {$half + 0.05}]
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2) - $reach}] \
        [expr {$x + $half}] [expr {max($y1, $y2) + $reach}]
}

# Place one cut from metal n to n+1 with pads on both
proc via {n x y} {
    set lower [expr {$n == 1 ? "m1" : "m$n"}]
    rect $lower [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect m[expr {$n + 1}] [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect via$n [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# Stack vias, with middle pads large enough for the minimum metal area
proc stack {x y from to} {
    for {set n $from} {$n < $to} {incr n} {via $n $x $y}
    for {set n [expr {$from + 1}]} {$n < $to} {incr n} {
        rect m$n [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    }
}

# Keep every device by instance name
set devices [dict create]

proc pitch {l} {return [expr {$l + 0.38}]}

# Place a kit MOS with its diffusion centred on (x, y), gate contacts on one side
proc mos {name type wf l nf x y side} {
    global devices
    set topc [expr {$side eq "top"}]
    box values 0 0 0 0
    magic::gencell sg13g2::$type $name w $wf l $l nf $nf guard 0 doports 0 \
        topc $topc botc [expr {!$topc}] conn_gates 0 viagate 0 viasrc 90 viadrn 90
    set cell [instance list celldef $name]
    select cell $name
    delete

    # Shift by half the difference of the two gate ends, because the generator centres its cell on them and not on the diffusion
    set shift [expr {$topc ? -0.095 : 0.095}]
    box values 0 0 0 0
    getcell $cell child 0 0 parent [grid $x]um [grid [expr {$y - $shift}]]um
    identify $name
    set dx [pitch $l]
    set stripes {}
    for {set i 0} {$i <= $nf} {incr i} {
        lappend stripes [expr {$x + ($i - $nf / 2.0) * $dx}]
    }
    set half [expr {$wf / 2.0}]
    set pad [expr {$topc ? $y + $half + 0.22 : $y - $half - 0.22}]
    set reach [expr {0.45 * ($wf - 0.15)}]
    dict set devices $name [dict create type $type x $x y $y wf $wf l $l nf $nf \
        stripes $stripes pad $pad side $side reach $reach]
}

proc dev {name key} {
    global devices
    return [dict get $devices $name $key]
}

proc stripe {name i} {
    return [lindex [dev $name stripes] $i]
}

proc finger {name i} {
    return [expr {([stripe $name $i] + [stripe $name [expr {$i + 1}]]) / 2.0}]
}

# Give a strap height as a fraction of the stripes' Metal2 reach
proc strap_y {name fraction} {
    return [expr {[dev $name y] + $fraction * ([dev $name reach] - 0.15)}]
}

# Strap stripes on Metal3, optionally out to further points
proc strap {name y indices args} {
    set xs $args
    foreach i $indices {
        set x [stripe $name $i]
        lappend xs $x
        rect via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    }
    set span [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
    hwire m3 $y {*}$span
    return $span
}

# Pick two drop points where two spans overlap
proc drops {span1 span2} {
    set lo [expr {max([lindex $span1 0], [lindex $span2 0])}]
    set hi [expr {min([lindex $span1 1], [lindex $span2 1])}]
    if {$hi - $lo < 1.0} {error "spans $span1 and $span2 barely overlap"}
    return [list [grid [expr {$lo + 0.25 * ($hi - $lo)}]] [grid [expr {$lo + 0.75 * ($hi - $lo)}]]]
}

# Join gate contacts to a Metal3 track
proc gates {name y indices} {
    set pad [dev $name pad]
    set out [expr {[dev $name side] eq "top" ? 1 : -1}]
    set landing [expr {$pad + $out * 0.13}]
    set xs {}
    foreach i $indices {
        set x [finger $name $i]
        lappend xs $x
        via 1 $x $landing
        vwire m2 $x $landing $y
        rect via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    }
    hwire m3 $y [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]
}

# Run source stripes out to a rail on Metal1
proc to_rail {name y indices} {
    set edge [expr {[dev $name y] + ($y > [dev $name y] ? 1 : -1) * ([dev $name wf] / 2.0 - 0.1)}]
    foreach i $indices {
        vwire m1 [stripe $name $i] $edge $y 0.26
    }
}

# Tie a dummy gate to its outer stripe
proc tie_dummy {name finger index} {
    set x [stripe $name $index]
    set out [expr {[dev $name side] eq "top" ? 1 : -1}]
    set landing [expr {[dev $name pad] + $out * 0.13}]
    via 1 [finger $name $finger] $landing
    hwire m2 $landing $x [finger $name $finger] 0.3
    vwire m2 $x $landing [expr {[dev $name y] + $out * [dev $name reach]}]
}

# Place a kit MIM capacitor
proc mim {name w l x y} {
    box values 0 0 0 0
    magic::gencell sg13g2::cap_cmim $name w $w l $l doports 0
    set cell [instance list celldef $name]
    select cell $name
    delete
    box values 0 0 0 0
    getcell $cell child 0 0 parent [grid $x]um [grid $y]um
    identify $name
}

# Place MIM pieces side by side in parallel, top plates joined on TopMetal1 through
# their centres and bottom plates on Metal5 along their lower margins
proc mims {name w l count x y} {
    set pitch [expr {$w + 3.2}]
    set width [expr {$count * $pitch - 2.0}]
    set first [expr {$x - $width / 2.0 + ($w + 1.2) / 2.0}]
    for {set i 0} {$i < $count} {incr i} {
        mim $name$i $w $l [expr {$first + $i * $pitch}] $y
    }
    set last [expr {$first + ($count - 1) * $pitch}]
    hwire m6 $y $first $last 2.0
    hwire m5 [expr {$y - ($l + 1.2) / 2.0 + 0.3}] [expr {$first - $w / 2.0}] [expr {$last + $w / 2.0}] 0.5
    return $width
}

# Bring a top plate down to Metal4
proc top_plate {xc y x} {
    hwire m6 $y $xc $x 2.0
    rect m5 [expr {$x - 0.45}] [expr {$y - 0.45}] [expr {$x + 0.45}] [expr {$y + 0.45}]
    rect via5 [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]
    via 4 $x $y
}

proc even {n} {
    set list {}
    for {set i 0} {$i <= $n} {incr i 2} {lappend list $i}
    return $list
}

proc odd {n} {
    set list {}
    for {set i 1} {$i <= $n} {incr i 2} {lappend list $i}
    return $list
}

proc range {from to} {
    set list {}
    for {set i $from} {$i <= $to} {incr i} {lappend list $i}
    return $list
}

# List the stripe nets of a plain device, outer net first
proc alternate {outer inner fingers} {
    set list {}
    for {set i 0} {$i <= $fingers} {incr i} {lappend list [expr {$i % 2 ? $inner : $outer}]}
    return $list
}

# Draw tie rails
proc ptap {x1 y1 x2 y2} {
    rect psd $x1 $y1 $x2 $y2
    rect psc [expr {$x1 + 0.07}] [expr {$y1 + 0.07}] [expr {$x2 - 0.07}] [expr {$y2 - 0.07}]
    rect m1 $x1 $y1 $x2 $y2
}

proc ntap {x1 y1 x2 y2} {
    rect nsd $x1 $y1 $x2 $y2
    rect nsc [expr {$x1 + 0.07}] [expr {$y1 + 0.07}] [expr {$x2 - 0.07}] [expr {$y2 - 0.07}]
    rect m1 $x1 $y1 $x2 $y2
}

# Label a port, or with no port an inner net, on a shape of the top cell
proc pin {net layer x y {port 1}} {
    box values [grid [expr {$x - 0.1}]]um [grid [expr {$y - 0.1}]]um [grid [expr {$x + 0.1}]]um [grid [expr {$y + 0.1}]]um
    label $net c $layer
    if {$port} {port make}
}

# Small-device blocks, in tiers stacked upwards: each tier holds an NMOS row on a
# substrate rail and a PMOS row under a well rail, gate contacts facing the middle.
# Every source and drain net gets a Metal3 track in its row's outer channel and
# every gate net one in its row's half of the middle channel. A net met in more
# than one channel, or listed as leaving the block, also gets a Metal4 spine at the
# left edge that crosses the whole block, and so do vss and vdd. Nets listed as
# east get their spines at the right edge instead, which keeps clocks off the
# tracks of the other nets.
# Each device is {name finger_width length fingers stripe_nets gate_nets}, where a
# gate net "dummy" ties that finger to its outer stripe.
proc block {tiers leaving {east {}}} {
    global devices tracks spines block_top block_left

    # Fill the channels in order of first use
    set channels [dict create]
    set t 0
    foreach tier $tiers {
        lassign $tier nrow prow
        foreach channel {nsd ngate pgate psd} {dict set channels $t/$channel {}}
        foreach {row sd gate rail} [list $nrow nsd ngate vss $prow psd pgate vdd] {
            foreach spec $row {
                lassign $spec name wf l nf stripes gates
                foreach net $stripes {
                    if {$net ne $rail && $net ni [dict get $channels $t/$sd]} {
                        dict lappend channels $t/$sd $net
                    }
                }
                foreach net $gates {
                    if {$net ne "dummy" && $net ni [dict get $channels $t/$gate]} {
                        dict lappend channels $t/$gate $net
                    }
                }
            }
        }
        incr t
    }
    set spine_nets $leaving
    foreach net [concat {*}[dict values $channels]] {
        set uses 0
        dict for {channel nets} $channels {if {$net in $nets} {incr uses}}
        if {$uses > 1 && $net ni $spine_nets && $net ni $east} {lappend spine_nets $net}
    }

    # Give the supplies spines too, to join the rails of every tier
    foreach net {vss vdd} {if {$net ni $spine_nets} {lappend spine_nets $net}}
    set spines [dict create]
    set k 0
    foreach net $spine_nets {dict set spines $net [expr {0.5 + 0.5 * $k}]; incr k}
    set left [expr {0.5 * $k + 1.2}]
    set block_left $left

    set track [dict create]
    set ends [dict create]
    set rails {}
    set wells {}
    set right $left
    set base 0.0
    set t 0
    foreach tier $tiers {
        lassign $tier nrow prow

        # Stack rail, channel, row, channel, row, channel and rail
        set y [expr {$base + 1.4}]
        foreach net [dict get $channels $t/nsd] {dict set track $t/nsd $net $y; set y [expr {$y + 0.5}]}
        set nbottom [expr {$y + 0.1}]
        set ntop $nbottom
        foreach spec $nrow {set ntop [expr {max($ntop, $nbottom + [lindex $spec 1])}]}
        set y [expr {$ntop + 0.85}]
        foreach net [dict get $channels $t/ngate] {dict set track $t/ngate $net $y; set y [expr {$y + 0.5}]}
        foreach net [dict get $channels $t/pgate] {dict set track $t/pgate $net $y; set y [expr {$y + 0.5}]}
        set pbottom [expr {$y + 0.35}]
        set ptop $pbottom
        foreach spec $prow {set ptop [expr {max($ptop, $pbottom + [lindex $spec 1])}]}
        set y [expr {$ptop + 0.6}]
        foreach net [dict get $channels $t/psd] {dict set track $t/psd $net $y; set y [expr {$y + 0.5}]}
        set prail [expr {$y + 0.1}]
        lappend rails [list $base $prail]
        lappend wells [expr {$pbottom - 0.6}]

        # Place devices and stub every terminal on Metal2
        foreach {row type sd gate rail rail_y side bottom} [list \
                $nrow sg13_lv_nmos nsd ngate vss [expr {$base + 0.4}] top $nbottom \
                $prow sg13_lv_pmos psd pgate vdd [expr {$prail + 0.4}] bottom $pbottom] {
            set x $left
            foreach spec $row {
                lassign $spec name wf l nf stripes gates
                set width [expr {$nf * [pitch $l] + 0.3}]
                mos $name $type $wf $l $nf [expr {$x + $width / 2.0}] [expr {$bottom + $wf / 2.0}] $side
                set x [expr {$x + $width + 0.6}]
                for {set i 0} {$i <= $nf} {incr i} {
                    set net [lindex $stripes $i]
                    set xs [stripe $name $i]
                    if {$net eq $rail} {
                        vwire m2 $xs [dev $name y] $rail_y
                        via 1 $xs $rail_y
                    } else {
                        set yt [dict get $track $t/$sd $net]
                        vwire m2 $xs [dev $name y] $yt
                        rect via2 [expr {$xs - 0.1}] [expr {$yt - 0.1}] [expr {$xs + 0.1}] [expr {$yt + 0.1}]
                        dict lappend ends $t/$sd/$net $xs
                    }
                }
                if {[llength $gates] == 1} {set gates [lrepeat $nf $gates]}
                set out [expr {$side eq "top" ? 1 : -1}]
                for {set i 0} {$i < $nf} {incr i} {
                    set net [lindex $gates $i]
                    if {$net eq "dummy"} {
                        tie_dummy $name $i [expr {$i == 0 ? 0 : $nf}]
                        continue
                    }
                    set xf [finger $name $i]
                    set landing [expr {[dev $name pad] + $out * 0.13}]
                    set yt [dict get $track $t/$gate $net]
                    via 1 $xf $landing
                    vwire m2 $xf $landing $yt
                    rect via2 [expr {$xf - 0.1}] [expr {$yt - 0.1}] [expr {$xf + 0.1}] [expr {$yt + 0.1}]
                    dict lappend ends $t/$gate/$net $xf
                }
            }
            set right [expr {max($right, $x)}]
        }
        set base [expr {$prail + 2.4}]
        incr t
    }
    set block_top [expr {$base - 1.6}]
    foreach net $east {
        set right [expr {$right + 0.5}]
        dict set spines $net $right
    }
    if {[llength $east]} {set right [expr {$right + 0.5}]}

    # Draw tracks, spines, rails and wells
    set tracks [dict create]
    dict for {key xs} $ends {
        lassign [split $key /] t channel net
        set yt [dict get $track $t/$channel $net]
        if {[dict exists $spines $net]} {
            lappend xs [dict get $spines $net]
            via 3 [dict get $spines $net] $yt
        }
        hwire m3 $yt [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]
        dict lappend tracks $net [list $yt [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
    }
    dict for {net x} $spines {vwire m4 $x 0.4 [expr {$block_top - 0.4}]}
    foreach pair $rails well $wells {
        lassign $pair bottom prail
        ptap [expr {$left - 0.6}] $bottom $right [expr {$bottom + 0.8}]
        ntap [expr {$left - 0.6}] $prail $right [expr {$prail + 0.8}]
        rect nwell [expr {$left - 1.1}] $well [expr {$right + 0.5}] [expr {$prail + 1.3}]

        # Join the rails to their spines off the taps, where Magic would drop a via on a contact
        foreach {net y} [list vss [expr {$bottom + 0.4}] vdd [expr {$prail + 0.4}]] {
            hwire m1 $y 0 $left 0.8
            stack [dict get $spines $net] $y 1 4
        }
    }
    return $right
}

# Place a MIM beside a block and drop its plates onto their tracks
proc cap_drop {name w top bottom xc yc} {
    set half [expr {($w + 1.2) / 2.0}]
    mim $name $w $w $xc $yc
    set y [expr {$yc - $half - 1.5}]
    set x [expr {$xc + $half - 1.5}]
    vwire m6 $x $yc $y 2.0
    rect m5 [expr {$x - 0.45}] [expr {$y - 0.45}] [expr {$x + 0.45}] [expr {$y + 0.45}]
    rect via5 [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]
    via 4 $x $y
    drop $top $x $y
    set x [expr {$xc - $half + 0.5}]
    set y [expr {$yc - $half + 0.3}]
    via 4 $x $y
    drop $bottom $x $y
}

# Drop a net onto one of its tracks
proc drop {net x y} {
    global tracks
    lassign [lindex [dict get $tracks $net] 0] yt x1 x2
    hwire m3 $yt [expr {min($x, $x1)}] [expr {max($x, $x2)}]
    vwire m4 $x $yt $y
    via 3 $x $yt
}

# Order the drain stripes of a common-centroid pair
proc abba {count} {
    if {$count % 2} {error "an ABBA pair needs an even number of drain stripes a side"}
    set order {}
    for {set i 0} {$i < 2 * $count} {incr i} {
        lappend order [expr {$i % 4 == 0 || $i % 4 == 3 ? "a" : "b"}]
    }
    return $order
}

proc pair_stripes {order} {
    set a {}
    set b {}
    set i 2
    foreach side $order {
        lappend $side $i
        incr i 2
    }
    return [list $a $b]
}

proc pair_fingers {stripes} {
    set fingers {}
    foreach s $stripes {lappend fingers [expr {$s - 1}] $s}
    return $fingers
}

# Join two straps on Metal4
proc join_straps {span1 y1 span2 y2 args} {
    foreach x [drops $span1 $span2] {
        vwire m4 $x $y1 $y2
        foreach y [concat $y1 $y2 $args] {via 3 $x $y}
    }
}

# Draw the common-mode feedback
puts "ota_core: drawing the CMFB"
cellname create cmfb
load cmfb
# Keep the branch and the reset switches at the left, by the sense capacitors and
# the sense spine, and the clocked switches at the right on spines of their own.
# An earlier order put the p2 gate track beside the cmsense one, which lifted the
# output common mode by 12.5 mV in the extracted ota_gain run at tt.
set nmos [subst {
    {mc 1 1 4 {[alternate cs vcmfb 4]} cmsense}
    {me 1 0.13 4 {[alternate vss cs 4]} bias_en}
    {min 0.5 0.13 1 {rstb vss} cm_rst}
    {ss1n 1 0.13 1 {senp csp} rstb}
    {ss2n 1 0.13 1 {senn csn} rstb}
    {sr1n 1 0.13 1 {csp vcm} cm_rst}
    {sr2n 1 0.13 1 {csn vcm} cm_rst}
    {sr3 1 0.13 1 {cmsense vbcm} cm_rst}
    {sh1n 2 0.13 1 {csp rop} p1}
    {sa1n 2 0.13 1 {rop vcm} p2}
    {sh2n 2 0.13 1 {csn ron} p1}
    {sa2n 2 0.13 1 {ron vcm} p2}
    {sh3n 2 0.13 1 {cmsense rsp} p1}
    {sa3n 2 0.13 1 {rsp vbcm} p2}
    {sh4n 2 0.13 1 {cmsense rsn} p1}
    {sa4n 2 0.13 1 {rsn vbcm} p2}
}]
set pmos [subst {
    {md 8 0.5 16 {[alternate vdd vcmfb 16]} vcmfb}
    {mk 1 0.13 1 {vcmfb vdd} bias_en}
    {mip 1 0.13 1 {rstb vdd} cm_rst}
    {ss1p 2 0.13 1 {senp csp} cm_rst}
    {ss2p 2 0.13 1 {senn csn} cm_rst}
    {sr1p 2 0.13 1 {csp vcm} rstb}
    {sr2p 2 0.13 1 {csn vcm} rstb}
    {sh1p 4 0.13 1 {csp rop} p1b}
    {sa1p 4 0.13 1 {rop vcm} p2b}
    {sh2p 4 0.13 1 {csn ron} p1b}
    {sa2p 4 0.13 1 {ron vcm} p2b}
    {sh3p 2 0.13 1 {cmsense rsp} p1b}
    {sa3p 4 0.13 1 {rsp vbcm} p2b}
    {sh4p 2 0.13 1 {cmsense rsn} p1b}
    {sa4p 4 0.13 1 {rsn vbcm} p2b}
}]

# Line vbcm up with the bias's spine, five places after bias_en
set right [block [list [list $nmos $pmos]] {vcm cmsense bias_en cm_rst vcmfb senp senn vbcm} {p1 p1b p2 p2b}]
set x -0.6
foreach {name kind top bottom} {cs1 cs cmsense csp cs2 cs cmsense csn cr1 cr rsp rop cr2 cr rsn ron} {
    set w [lindex $size($kind) 0]
    cap_drop $name $w $top $bottom [expr {$x - ($w + 1.2) / 2.0}] [expr {$block_top / 2.0}]
    set x [expr {$x - $w - 3.2}]
}
set cmfb_left [expr {$x + 1.4}]
set cmfb_spines $spines
set cmfb_top $block_top
set cmfb_right $right

# Draw the bias: reference mirrors, tracking cascode bias, the common-mode reference
# replica of one OTA half, and the power-down switches and clamps
puts "ota_core: drawing the bias"
cellname create bias
load bias

# Interdigitate the mirrors that fit: mp holds Mp1, Mp3 and Mp2 about one centre,
# mq holds M0q and M0r, md7 holds M7r and Mdr; odd finger counts stand alone
set nmos1 [subst {
    {mvn 0.5 0.13 1 {enb vss} bias_en}
    {msw 4 0.13 1 {ibias vbn} bias_en}
    {mb1 10 1 5 {[alternate vss vbn 5]} vbn}
    {msw2 2 0.13 1 {vbp n1} bias_en}
    {mn2 10 1 5 {[alternate vss n1 5]} vbn}
    {msw3 2 0.13 1 {vbpc n7} bias_en}
    {mn3 10 1 3 {[alternate vss n7 3]} vbn}
    {mb2 6 2 1 {vbn2 vss} vbn2}
    {mk1 1 0.13 1 {vbn vss} enb}
    {mk2 1 0.13 1 {vbn2 vss} enb}
    {mk3 1 0.13 1 {vbnc vss} enb}
    {mk6 1 0.13 1 {vcmi vss} enb}
    {mk7 1 0.13 1 {vbcm vss} enb}
}]
set pmos1 [subst {
    {mvp 1 0.13 1 {enb vdd} bias_en}
    {mk4 1 0.13 1 {vbp vdd} bias_en}
    {mk5 1 0.13 1 {vbpc vdd} bias_en}
    {mk8 1 0.13 1 {o1r vdd} bias_en}
    {mk9 1 0.13 1 {ndr vdd} bias_en}
    {mp 4 2 12 {vdd vdd vbp vdd vcmi vdd vbnc vdd vcmi vdd vbp vdd vdd} {dummy [lrepeat 10 vbp] dummy}}
    {mp5 4 2 3 {[alternate vdd vbn2 3]} vbp}
    {my 3.2 0.3 1 {n6 vdd} vbpc}
    {mpc 8 0.3 1 {vbpc n6} vbpc}
}]
set nmos2 [subst {
    {mr1 6 0.5 4 {[alternate vcmi n2 4]} vcmi}
    {mr2 1.95 0.3 1 {n2 vss} vcmi}
    {mbc 6 0.75 1 {vbnc n3} vbnc}
    {mx 2.6 0.3 1 {n3 n4} vbnc}
    {m3q 6 0.75 1 {vdd n5} vbnc}
    {m1q 6 0.5 1 {n5 n4} vcmi}
    {mq 10 1 10 {vss vss n4 vss n9 vss n9 vss n4 vss vss} {dummy [lrepeat 8 vbn] dummy}}
    {m1r 6 0.5 3 {[alternate n9 xr 3]} vcmi}
    {m3r 6 0.75 8 {[alternate xr o1r 8]} vbnc}
    {mcr 1 1 1 {ndr n10} vbcm}
    {mer 1 0.13 1 {n10 vss} bias_en}
    {m11r 6 2 4 {[alternate vss vbcm 4]} vbn2}
}]
set pmos2 [subst {
    {md7 8 0.5 10 {vdd vdd n8 vdd ndr vdd ndr vdd n8 vdd vdd} {dummy [lrepeat 8 ndr] dummy}}
    {m5r 8 0.3 6 {[alternate n8 o1r 6]} vbpc}
    {m9r 5 0.75 11 {[alternate vdd vbcm 11]} o1r}
}]
set right [block [list [list $nmos1 $pmos1] [list $nmos2 $pmos2]] {ibias bias_en vbn vbn2 vbnc vbpc vbcm vcmi}]
lassign $size(ccr) ccr_w
cap_drop ccr $ccr_w xr vbcm [expr {$right + ($ccr_w + 1.2) / 2.0}] [expr {$block_top - ($ccr_w + 1.2) / 2.0 - 0.5}]
set bias_spines $spines
set bias_top $block_top
set bias_rails $right
set bias_right [expr {$right + $ccr_w + 1.2}]

# Line up the spines of shared nets, with the four bias inputs of the OTA astride its axis
set bias_x [expr {-([dict get $bias_spines vbn] + [dict get $bias_spines vbpc]) / 2.0}]
set cmfb_x [expr {$bias_x + [dict get $bias_spines bias_en] - [dict get $cmfb_spines bias_en]}]
foreach net {vbn vbn2 vbnc vbpc bias_en vbcm} {
    set exit($net) [expr {$bias_x + [dict get $bias_spines $net]}]
}
set exit(vcmfb) [expr {$cmfb_x + [dict get $cmfb_spines vcmfb]}]
if {abs($cmfb_x + [dict get $cmfb_spines vbcm] - $exit(vbcm)) > 0.001} {
    error "the CMFB's vbcm spine does not line up with the bias's"
}

puts "ota_core: drawing the OTA"
cellname create ota
load ota

set rail 0.8

# Draw the OTA tail source
lassign $size(tail) wf l nf
set y [expr {$rail + 1.0 + $wf / 2.0}]
mos m0 sg13_lv_nmos $wf $l $nf 0 $y top
to_rail m0 [expr {$rail / 2.0}] [even $nf]
set tail_span [strap m0 $y [odd $nf]]
set vbn_track [expr {[dev m0 pad] + 0.63}]
gates m0 $vbn_track [range 0 [expr {$nf - 1}]]

# Draw the input pair, common centroid with end dummies
lassign $size(pair) wf l nf
set total [expr {2 * $nf + 2}]
mos m1 sg13_lv_nmos $wf $l $total 0 [expr {$vbn_track + 0.6 + $wf / 2.0}] top
lassign [pair_stripes [abba [expr {$nf / 2}]]] drains_a drains_b
set drain_span [list [stripe m1 2] [stripe m1 [expr {2 * $nf}]]]
set pair_tail [strap m1 [strap_y m1 -0.8] [concat 0 [odd $total] $total]]
set x_span(a) [strap m1 [strap_y m1 0.0] $drains_a {*}$drain_span]
set x_span(b) [strap m1 [strap_y m1 0.8] $drains_b {*}$drain_span]
set x_y(a) [strap_y m1 0.0]
set x_y(b) [strap_y m1 0.8]
tie_dummy m1 0 0
tie_dummy m1 [expr {$total - 1}] $total
set inn_track [expr {[dev m1 pad] + 0.63}]
set inp_track [expr {$inn_track + 0.5}]
gates m1 $inp_track [pair_fingers $drains_a]
gates m1 $inn_track [pair_fingers $drains_b]
hwire m3 $inn_track [finger m1 1] [finger m1 [expr {2 * $nf}]]
join_straps $tail_span [dev m0 y] $pair_tail [strap_y m1 -0.8]
set tail_drops [drops $tail_span $pair_tail]

# Leave room on the axis between the cascode halves for the o1 reset switch
lassign $size(reset) wf_reset l_reset nf_reset
set axis_gap [expr {($nf_reset * [pitch $l_reset] + 0.3) / 2.0 + 0.6}]

# Fold each NMOS cascode into two rows facing one gate track
lassign $size(ncasc) wf l nf
set half [expr {$nf / 2}]
set row_width [expr {$half * [pitch $l] + 0.3}]
set y1 [expr {$inp_track + 1.6 + $wf / 2.0}]
set vbnc_track [expr {$y1 + $wf / 2.0 + 0.85}]
set y2 [expr {$vbnc_track + 0.85 + $wf / 2.0}]
foreach {sign side} {-1 a 1 b} {
    set x [expr {$sign * ($row_width / 2.0 + $axis_gap)}]
    mos m3${side}1 sg13_lv_nmos $wf $l $half $x $y1 top
    mos m3${side}2 sg13_lv_nmos $wf $l $half $x $y2 bottom
}

# Open a corridor and a side column each side
set centre [expr {max([stripe m1 end], [stripe m3b1 end], [stripe m0 end]) + 0.6}]
set corridor [expr {$centre + 4.0}]
foreach {sign side} {-1 a 1 b} {
    set o1_x($side) [expr {$sign * ($centre + 0.6)}]
    set cap_x($side) [expr {$sign * ($centre + 1.2)}]
    set row1 [strap m3${side}1 [strap_y m3${side}1 -0.5] [even $half] $cap_x($side)]
    set row2 [strap m3${side}2 [strap_y m3${side}2 -0.5] [even $half]]
    foreach row {1 2} {
        strap m3$side$row [strap_y m3$side$row 0.5] [odd $half] $o1_x($side)
        gates m3$side$row $vbnc_track [range 0 [expr {$half - 1}]]
    }

    # Drop the cascode sources onto the pair
    join_straps $x_span($side) $x_y($side) $row2 [strap_y m3${side}2 -0.5] [strap_y m3${side}1 -0.5]
    set x_drops($side) [drops $x_span($side) $row2]
}
hwire m3 $vbnc_track [finger m3a1 0] [finger m3b1 [expr {$half - 1}]]

# Draw the PMOS cascodes
lassign $size(pcasc) wf l nf
set row_width [expr {$nf * [pitch $l] + 0.3}]
set p1_track [expr {[dev m3a2 y] + [dev m3a2 wf] / 2.0 + 0.8}]
set vbpc_track [expr {$p1_track + 0.5}]
set p1b_track [expr {$vbpc_track + 0.5}]
set y5 [expr {$p1b_track + 0.85 + $wf / 2.0}]
foreach {sign side} {-1 a 1 b} {
    mos m5$side sg13_lv_pmos $wf $l $nf [expr {$sign * ($row_width / 2.0 + $axis_gap)}] $y5 bottom
    set y_span($side) [strap m5$side [strap_y m5$side 0.5] [even $nf]]
    strap m5$side [strap_y m5$side -0.5] [odd $nf] $o1_x($side)
    gates m5$side $vbpc_track [range 0 [expr {$nf - 1}]]
}
hwire m3 $vbpc_track [finger m5a 0] [finger m5b [expr {$nf - 1}]]

# Draw the o1 reset switch on the axis, NMOS under and PMOS over the channel
# Each half takes the outer stripes of one device and the middle stripe of the
# other, so o1a and o1b carry about the same junction load.
set top_n [expr {[dev m3a2 y] + [dev m3a2 wf] / 2.0}]
mos ro1n sg13_lv_nmos $wf_reset $l_reset $nf_reset 0 [expr {$top_n - $wf_reset / 2.0}] top
mos ro1p sg13_lv_pmos $wf_reset $l_reset $nf_reset 0 [expr {$y5 - $wf / 2.0 + $wf_reset / 2.0}] bottom
strap ro1n [strap_y m3a2 0.5] {0 2} [stripe m3a2 [expr {$half - 1}]]
strap ro1n [strap_y ro1n -0.5] 1
strap m3b2 [strap_y ro1n -0.5] 1 [stripe ro1n 1]
strap ro1p [strap_y m5b -0.5] {0 2} [stripe m5b 1]
strap ro1p [strap_y ro1p -0.5] 1
strap m5a [strap_y ro1p -0.5] [expr {$nf - 1}] [stripe ro1p 1]
gates ro1n $p1_track {0 1}
gates ro1p $p1b_track {0 1}

# Run the switch's clocks out to the b corridor, beyond the Miller capacitor's track
set clock_x(p1) [expr {$centre + 2.9}]
set clock_x(p1b) [expr {$centre + 3.4}]
foreach {net device y} [list p1 ro1n $p1_track p1b ro1p $p1b_track] {
    hwire m3 $y [finger $device 0] $clock_x($net)
    via 3 $clock_x($net) $y
    set clock_y($net) $y
}

# Draw the PMOS loads, interdigitated like the pair
lassign $size(load) wf l nf
set total [expr {2 * $nf + 2}]
set vcmfb_track [expr {$y5 + [dev m5a wf] / 2.0 + 0.6}]
set y7 [expr {$vcmfb_track + 0.85 + $wf / 2.0}]
set top_rail [expr {$y7 + $wf / 2.0 + 1.0}]
mos m7 sg13_lv_pmos $wf $l $total 0 $y7 bottom
lassign [pair_stripes [abba [expr {$nf / 2}]]] drains_a drains_b
set drain_span [list [stripe m7 2] [stripe m7 [expr {2 * $nf}]]]
set load_span(a) [strap m7 [strap_y m7 -0.5] $drains_a {*}$drain_span]
set load_span(b) [strap m7 [strap_y m7 0.5] $drains_b {*}$drain_span]
to_rail m7 [expr {$top_rail + $rail / 2.0}] [concat 0 [odd $total] $total]
tie_dummy m7 0 0
tie_dummy m7 [expr {$total - 1}] $total
gates m7 $vcmfb_track [range 1 [expr {$total - 2}]]
join_straps $y_span(a) [strap_y m5a 0.5] $load_span(a) [strap_y m7 -0.5]
join_straps $y_span(b) [strap_y m5b 0.5] $load_span(b) [strap_y m7 0.5]

# Clamp the first-stage outputs to vdd in power-down from the corridors
set bias_en_track $y7
set hop [expr {$top_rail - 0.5}]
foreach {sign side} {-1 a 1 b} {
    set x [expr {$sign * ($centre + 2.5)}]
    mos mk$side sg13_lv_pmos 1 0.13 1 $x [expr {$bias_en_track + 1.35}] bottom
    set outer [expr {$sign < 0 ? 0 : 1}]
    set inner [expr {1 - $outer}]
    to_rail mk$side [expr {$top_rail + $rail / 2.0}] $outer
    vwire m2 [stripe mk$side $inner] [dev mk$side y] $hop
    rect via2 [expr {[stripe mk$side $inner] - 0.1}] [expr {$hop - 0.1}] [expr {[stripe mk$side $inner] + 0.1}] [expr {$hop + 0.1}]
    hwire m3 $hop [stripe mk$side $inner] $o1_x($side)
    gates mk$side $bias_en_track 0
}
hwire m3 $bias_en_track [finger mka 0] [finger mkb 0]

# Draw the second stages in the side columns
lassign $size(sink) wf l nf
set sink_width [expr {$nf * [pitch $l] + 0.3}]
set y11 [expr {$rail + 1.0 + $wf / 2.0}]
set vbn2_track [expr {$y11 + $wf / 2.0 + 0.85}]
lassign $size(driver) wf9 l9 nf9
set driver_width [expr {$nf9 * [pitch $l9] + 0.3}]
set y9 [expr {$top_rail - 1.0 - $wf9 / 2.0}]
lassign $size(cc) cap_w cap_l cap_count
set column [expr {max($sink_width, $driver_width, $cap_count * ($cap_w + 3.2) - 2.0) + 0.5}]
set edge [expr {$corridor + $column}]
foreach {sign side} {-1 a 1 b} {
    mos m11$side sg13_lv_nmos $wf $l $nf [expr {$sign * ($corridor + 0.5 + $sink_width / 2.0)}] $y11 top
    set mirrored [expr {$sign > 0 && $nf % 2}]
    to_rail m11$side [expr {$rail / 2.0}] [expr {$mirrored ? [odd $nf] : [even $nf]}]
    set sink_out [strap m11$side [strap_y m11$side 0.5] [expr {$mirrored ? [even $nf] : [odd $nf]}]]
    gates m11$side $vbn2_track [range 0 [expr {$nf - 1}]]

    mos m9$side sg13_lv_pmos $wf9 $l9 $nf9 [expr {$sign * ($corridor + 0.5 + $driver_width / 2.0)}] $y9 bottom
    to_rail m9$side [expr {$top_rail + $rail / 2.0}] [even $nf9]
    set driver_out [strap m9$side [strap_y m9$side 0.0] [odd $nf9]]
    set o1_track($side) [expr {[dev m9$side pad] - 0.63}]
    gates m9$side $o1_track($side) [range 0 [expr {$nf9 - 1}]]
    hwire m3 $o1_track($side) [finger m9$side 0] $o1_x($side)

    # Run the first-stage output up the corridor
    vwire m4 $o1_x($side) [strap_y m3${side}1 0.5] $hop
    foreach y [list [strap_y m3${side}1 0.5] [strap_y m3${side}2 0.5] [strap_y m5$side -0.5] $o1_track($side) $hop] {
        via 3 $o1_x($side) $y
    }

    # Join the output drains
    join_straps $sink_out [strap_y m11$side 0.5] $driver_out [strap_y m9$side 0.0]
    set out_drops($side) [drops $sink_out $driver_out]
}
hwire m3 $vbn2_track [finger m11a 0] [finger m11b 0]

# Place the Miller capacitors, top plates to the cascode sources
lassign $size(cc) cap_w cap_l cap_count
foreach {sign side} {-1 a 1 b} {
    set width [expr {$cap_count * ($cap_w + 3.2) - 2.0}]
    set xc [expr {$sign * ($corridor + 0.5 + $width / 2.0)}]
    set yc [expr {($vbn2_track + $o1_track($side)) / 2.0}]
    mims cc$side $cap_w $cap_l $cap_count $xc $yc
    top_plate $xc $yc $cap_x($side)
    vwire m4 $cap_x($side) [strap_y m3${side}1 -0.5] $yc
    via 3 $cap_x($side) [strap_y m3${side}1 -0.5]
    foreach x $out_drops($side) {
        via 4 $x [expr {$yc - ($cap_l + 1.2) / 2.0 + 0.3}]
    }
}

# Draw rails, corridor ties, the tie bridge under the cascodes and the well
ptap [expr {-$edge}] 0 $edge $rail
ptap [expr {-$centre - 3.4}] [expr {$inp_track + 0.4}] [expr {$centre + 3.4}] [expr {$inp_track + 1.0}]
ntap [expr {-$edge}] $top_rail $edge [expr {$top_rail + $rail}]
foreach sign {-1 1} {
    set x1 [expr {$sign * ($centre + 2.6)}]
    set x2 [expr {$sign * ($centre + 3.4)}]
    ptap [expr {min($x1, $x2)}] $rail [expr {max($x1, $x2)}] [dev m3a2 y]
}
set well_bottom [expr {min([dev m5a y] - [dev m5a wf] / 2.0, [dev m9a y] - $wf9 / 2.0) - 1.0}]
rect nwell [expr {-$edge - 0.5}] $well_bottom [expr {$edge + 0.5}] [expr {$top_rail + $rail + 0.5}]

# Take the bias, load-gate, clock and input nets out of the OTA
set ota_top [expr {$top_rail + $rail}]
foreach {net y} [list vbn $vbn_track vbn2 $vbn2_track vbnc $vbnc_track vbpc $vbpc_track] {
    vwire m4 $exit($net) $y 0
    via 3 $exit($net) $y
}
vwire m4 $exit(vcmfb) $vcmfb_track $ota_top
via 3 $exit(vcmfb) $vcmfb_track
via 3 $exit(bias_en) $bias_en_track
foreach net {p1 p1b} {vwire m4 $clock_x($net) $clock_y($net) $ota_top}

# Bring each input out between its tail drop and its inner cascode drop, because
# the middle of the two cascode drops can land on a tail drop
foreach {net side tail inner} {inp a 0 1 inn b 1 0} {
    set exit($net) [grid [expr {([lindex $tail_drops $tail] + [lindex $x_drops($side) $inner]) / 2.0}]]
    vwire m4 $exit($net) [set ${net}_track] 0
    via 3 $exit($net) [set ${net}_track]
}
set out_x(a) [lindex $out_drops(a) 0]
set out_x(b) [lindex $out_drops(b) 0]
set out_y [strap_y m11a 0.5]

# Assemble the bias under the OTA and the CMFB over it
puts "ota_core: assembling the top cell"
cellname create ota_core
load ota_core
box values 0 0 0 0
getcell ota child 0 0 parent 0 0
identify xota
set bias_y [expr {-2.0 - $bias_top}]
getcell bias child 0 0 parent [grid $bias_x]um [grid $bias_y]um
identify xbias
set cmfb_y [expr {$ota_top + 2.0}]
getcell cmfb child 0 0 parent [grid $cmfb_x]um [grid $cmfb_y]um
identify xcmfb
set cmfb_ceiling [expr {$cmfb_y + $cmfb_top}]

# Bridge the gaps, bias_en and vbcm straight across the OTA
foreach net {vbn vbn2 vbnc vbpc} {vwire m4 $exit($net) [expr {$bias_y + $bias_top - 0.4}] 0}
vwire m4 $exit(vcmfb) $ota_top [expr {$cmfb_y + 0.4}]
foreach net {bias_en vbcm} {vwire m4 $exit($net) [expr {$bias_y + $bias_top - 0.4}] [expr {$cmfb_y + 0.4}]}

# Take p1 and p1b across the gap to the CMFB's clock spines, far from its sense nodes
foreach {net y} [list p1 [expr {$ota_top + 0.7}] p1b [expr {$ota_top + 1.2}]] {
    set spine [expr {$cmfb_x + [dict get $cmfb_spines $net]}]
    vwire m4 $clock_x($net) $ota_top $y
    via 3 $clock_x($net) $y
    hwire m3 $y $clock_x($net) $spine
    via 3 $spine $y
    vwire m4 $spine $y [expr {$cmfb_y + 0.4}]
}

# Place Cd beside the bias, top plate to the vcmi spine
lassign $size(cd) cd_w cd_l cd_count
set cd_y [expr {$bias_y + $bias_top - ($cd_l + 1.2) / 2.0}]
set cd_right [expr {$bias_x - 1.0}]
set cd_width [expr {$cd_count * ($cd_w + 3.2) - 2.0}]
set cd_left [expr {$cd_right - $cd_width}]
mims cd $cd_w $cd_l $cd_count [expr {$cd_right - $cd_width / 2.0}] $cd_y
top_plate [expr {$cd_right - $cd_width / 2.0}] $cd_y [expr {$bias_x + [dict get $bias_spines vcmi]}]

# Strap vss down the left edge and vdd down the right
set floor [expr {min($cd_y - ($cd_l + 1.2) / 2.0, $bias_y)}]
set west [expr {min(-$edge, $cd_left, $cmfb_x + $cmfb_left) - 3.0}]
set east [expr {max($edge, $cmfb_x + $cmfb_right, $bias_x + $bias_right) + 1.0}]
rect m4 $west $floor [expr {$west + 2.0}] $cmfb_ceiling
rect m4 $east $floor [expr {$east + 2.0}] $cmfb_ceiling
set cd_bar [expr {$cd_y - ($cd_l + 1.2) / 2.0 + 0.3}]
hwire m5 $cd_bar [expr {$west + 1.0}] $cd_left 0.5
via 4 [expr {$west + 1.0}] $cd_bar
foreach {net x y x_block} [list \
        vss $west [expr {$bias_y + 0.4}] $bias_x \
        vss $west 0.4 [expr {-$edge}] \
        vss $west [expr {$cmfb_y + 0.4}] $cmfb_x \
        vdd $east [expr {$bias_y + $bias_top - 0.4}] [expr {$bias_x + $bias_rails}] \
        vdd $east [expr {$ota_top - 0.4}] $edge \
        vdd $east [expr {$cmfb_y + $cmfb_top - 0.4}] [expr {$cmfb_x + $cmfb_right}]] {
    hwire m1 $y $x_block [expr {$x + 1.0}] 0.8
    stack [expr {$x + 1.0}] $y 1 4
}

# Label the ports and the nets that benches probe
foreach net {senp senn vcm cm_rst p1 p1b p2 p2b cmsense} {
    set x [expr {$cmfb_x + [dict get $cmfb_spines $net]}]
    vwire m4 $x [expr {$cmfb_y + $cmfb_top - 1.0}] [expr {$cmfb_y + $cmfb_top - 0.4}]
    if {$net eq "cmsense"} {
        pin xcmfb_cmsense m4 $x [expr {$cmfb_y + $cmfb_top - 0.7}] 0
    } else {
        pin $net m4 $x [expr {$cmfb_y + $cmfb_top - 0.7}]
    }
}
foreach net {ibias vcmi bias_en} {
    set x [expr {$bias_x + [dict get $bias_spines $net]}]
    vwire m4 $x [expr {$bias_y + 0.4}] [expr {$bias_y + 1.0}]
    pin $net m4 $x [expr {$bias_y + 0.7}]
}
foreach net {vbn vbn2 vbnc vbpc vbcm} {pin $net m4 $exit($net) -1.0 0}
pin vcmfb m4 $exit(vcmfb) [expr {$ota_top + 1.0}] 0
foreach net {inp inn} {
    vwire m4 $exit($net) -1.5 0
    pin $net m4 $exit($net) -1.0
}
foreach {net side} {outp a outn b} {
    vwire m4 $out_x($side) [expr {$out_y - 0.5}] [expr {$out_y + 0.5}]
    pin $net m4 $out_x($side) $out_y
}
pin vss m4 [expr {$west + 1.0}] [expr {$floor + 0.5}]
pin vdd m4 [expr {$east + 1.0}] [expr {$floor + 0.5}]

puts "ota_core: writing $output"
gds write $output
quit -noprompt
