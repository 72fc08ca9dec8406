# ---------------------------------------------------------------------------
# integ1.tcl  Magic layout of the first integrator
# ---------------------------------------------------------------------------
# Devices come from the kit's generators. Every wire is a box painted at
# coordinates worked out below from the device positions: met2 stubs from the
# device pins, met3 tracks in the channels between rows, met4 links between
# channels and met5 buses from the MIM arrays.

# ---------------------------------------------------------------------------
# device sizes: model, total W, L, fingers (as in ota1.sch and integ1.sp)
# ---------------------------------------------------------------------------
proc size {key model w l nf} { set ::size($key) [list $model $w $l $nf] }

size in      nfet_01v8       48    0.6   8    ;# WL 28.8: offset, weak inversion
size top     pfet_01v8       110   1.5   10   ;# 77 uA, WL 165 for offset
size sink    nfet_01v8       22    3     4    ;# 31 uA at the ib gate, WL 66 for offset
size tail    nfet_01v8       40    1     10   ;# 10 units: >= 70 uA at ss
size pc      pfet_01v8       16    0.5   2    ;# 27 uA: fold pole at ss
size nc      nfet_01v8       8     0.5   2    ;# 27 uA: fold pole at ss
size bias    nfet_01v8       4     1     1    ;# ib diode, unit 4/1 at 10 uA
size pref    nfet_01v8       4     1     1    ;# one unit, feeds the vbp diode
size pdio    pfet_01v8       8     1     1    ;# vbp diode, 10 uA
size bcpi    nfet_01v8       1     1     1    ;# quarter unit for vbcp
size bcpd    pfet_01v8       1     4     1    ;# long diode: vbcp about 0.34 V
size bcni    pfet_01v8       1     1     1    ;# 1/8 of vbp diode
size bcnd    nfet_01v8       0.5   6     1    ;# long diode: vbcn about 1.07 V
size ien     pfet_01v8_hvt   0.42  0.15  1    ;# hvt: low leakage in power-down
size ienb    nfet_01v8       0.42  0.15  1    ;# enable inverter
size offn    nfet_01v8       0.42  0.15  1    ;# power-down clamps
size offp    pfet_01v8       0.42  0.5   1    ;# L 0.5: leakage rule
size chin_n  nfet_01v8_lvt   24    0.15  3    ;# nfet-heavy for less injection spread
size chin_p  pfet_01v8_lvt   2     0.35  1
size chout_n nfet_01v8_lvt   18    0.15  2    ;# < 460 ohm over 0.4-1.3 V at ss
size chout_p pfet_01v8_lvt   36    0.35  4
size cms_n   nfet_01v8_lvt   0.42  0.15  1    ;# CMFB switches, minimum size
size cms_p   pfet_01v8_lvt   0.42  0.35  1
size cms_b   nfet_01v8       0.42  0.15  1
size tp1_n   nfet_01v8_lvt   12    0.15  1    ;# nfet-heavy, 3.3 kohm at ss
size tp2_n   nfet_01v8_lvt   24    0.15  3    ;# 1.9 kohm at ss
size tp_p    pfet_01v8_lvt   2     0.35  1
size ccm     mim             7     7     1    ;# Cc about 100 fF
size csm     mim             5     5     1    ;# Cs/Cc about 1/2
size unit    mim             22.2  22.2  1    ;# 1 pF unit of C1 and C2
size lsw_n   nfet_01v8_lvt   4     0.15  1    ;# phi1 load switch
size lsw_p   pfet_01v8_lvt   8     0.35  1
size load    mim             22.2  22.2  1    ;# phi1 load, one unit per side

# ---------------------------------------------------------------------------
# drawing rules
# ---------------------------------------------------------------------------
set gap        1.0     ;# between device outlines in a row
set pitch      0.8     ;# met3 track pitch
set margin     0.9     ;# channel edge to first track
set capmargin  1.8     ;# met3 track to a MIM outline (capm.11)
set capgap     1.5     ;# added beside a MIM in a row (capm.11)
set unitgap    2.0     ;# MIM units side by side
set busgap     6.0     ;# MIM rows with two met5 buses between them
set rowgap     3.0     ;# MIM rows with column bars only
set arraygap   8.0     ;# MIM array to the OTA rows

# ---------------------------------------------------------------------------
# painting
# ---------------------------------------------------------------------------
proc grid {v} { return [format %.3f [expr {round($v * 200.0) / 200.0}]] }

proc rect {layer x1 y1 x2 y2} {
    box [grid [expr {min($x1,$x2)}]]um [grid [expr {min($y1,$y2)}]]um \
        [grid [expr {max($x1,$x2)}]]um [grid [expr {max($y1,$y2)}]]um
    paint $layer
}

proc via1 {x y} {
    rect metal1 [expr {$x-0.13}] [expr {$y-0.18}] [expr {$x+0.13}] [expr {$y+0.18}]
    rect metal2 [expr {$x-0.13}] [expr {$y-0.16}] [expr {$x+0.13}] [expr {$y+0.16}]
    rect via1   [expr {$x-0.13}] [expr {$y-0.13}] [expr {$x+0.13}] [expr {$y+0.13}]
}

proc via2 {x y} {
    rect metal2 [expr {$x-0.14}] [expr {$y-0.20}] [expr {$x+0.14}] [expr {$y+0.20}]
    rect metal3 [expr {$x-0.20}] [expr {$y-0.20}] [expr {$x+0.20}] [expr {$y+0.20}]
    rect via2   [expr {$x-0.14}] [expr {$y-0.14}] [expr {$x+0.14}] [expr {$y+0.14}]
}

proc via3 {x y} {
    rect metal3 [expr {$x-0.20}] [expr {$y-0.20}] [expr {$x+0.20}] [expr {$y+0.20}]
    rect metal4 [expr {$x-0.20}] [expr {$y-0.20}] [expr {$x+0.20}] [expr {$y+0.20}]
    rect via3   [expr {$x-0.16}] [expr {$y-0.16}] [expr {$x+0.16}] [expr {$y+0.16}]
}

proc via4 {x y} {
    rect metal4 [expr {$x-0.70}] [expr {$y-0.70}] [expr {$x+0.70}] [expr {$y+0.70}]
    rect metal5 [expr {$x-0.80}] [expr {$y-0.80}] [expr {$x+0.80}] [expr {$y+0.80}]
    rect via4   [expr {$x-0.59}] [expr {$y-0.59}] [expr {$x+0.59}] [expr {$y+0.59}]
}

proc vline {layer x y1 y2 width} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {$x-$h}] $y1 [expr {$x+$h}] $y2
}

proc hline {layer y x1 x2 width} {
    set h [expr {$width / 2.0}]
    rect $layer $x1 [expr {$y-$h}] $x2 [expr {$y+$h}]
}

# ---------------------------------------------------------------------------
# device placement
# ---------------------------------------------------------------------------
# A device is {instance size-key gate A B body}, or for a MIM {instance
# size-key top bottom}. A is the outer source/drain stripe set, B the inner.

proc bbox_um {inst} {
    select cell $inst
    set b [box values]
    select clear
    return [list [expr {[lindex $b 0]/200.0}] [expr {[lindex $b 1]/200.0}] \
                 [expr {[lindex $b 2]/200.0}] [expr {[lindex $b 3]/200.0}]]
}

proc generate {inst key} {
    lassign $::size($key) model w l nf
    # each new device starts apart from the others, then moves into place
    incr ::generated
    set x [expr {2000 + 60 * $::generated}]
    box ${x}um -2000um ${x}um -2000um
    if {$model eq "mim"} {
        magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $inst w $w l $l
    } else {
        magic::gencell sky130::sky130_fd_pr__$model $inst \
            w [grid [expr {double($w) / $nf}]] l $l nf $nf viagb 100 viagt 0
    }
    return [bbox_um $inst]
}

proc move_to {inst llx lly} {
    lassign [bbox_um $inst] x0 y0
    select cell $inst
    set dx [grid [expr {$llx - $x0}]]
    set dy [grid [expr {$lly - $y0}]]
    if {$dx > 0} { move e ${dx}um } elseif {$dx < 0} { move w [grid [expr {-$dx}]]um }
    if {$dy > 0} { move n ${dy}um } elseif {$dy < 0} { move s [grid [expr {-$dy}]]um }
    select clear
    return [bbox_um $inst]
}

# pin: net x y direction(up/down) layer(metal2/metal4) row
proc pin {net x y dir layer row} {
    lappend ::pins [list $net $x $y $dir $layer $row]
}

proc mos_wires {inst key nets side row bb} {
    lassign $::size($key) model w l nf
    lassign $nets g a b body
    lassign $bb x0 y0 x1 y1
    set wf [expr {double($w) / $nf}]
    set cx [expr {($x0 + $x1) / 2.0}]
    set cy [expr {($y0 + $y1) / 2.0}]
    set p [expr {$l + 0.29}]
    set ptype [string match pfet* $model]
    set gpad  [expr {$ptype ? 0.205 : 0.16}]
    set bodyy [expr {$cy - $wf/2.0 - ($ptype ? 0.83 : 0.785)}]

    # stripes in logical order: index 0 is the outer end on this side
    set xs {}
    for {set i 0} {$i <= $nf} {incr i} {
        lappend xs [expr {$cx - $side * ($nf/2.0 - $i) * $p}]
    }
    set ya [expr {$cy - max($wf/2.0 - 0.2, 0.0)}]
    set yb [expr {$cy + max($wf/2.0 - 0.2, 0.0)}]

    # gate bar and pin
    set padh [expr {max($l - 0.04, 0.29) / 2.0}]
    set f0 [expr {$cx - ($nf - 1)/2.0 * $p - $padh}]
    set f1 [expr {$cx + ($nf - 1)/2.0 * $p + $padh}]
    set xg [expr {$nf == 1 ? $cx : [lindex $xs 0]}]
    set gy0 [expr {$cy + $wf/2.0 + $gpad}]
    rect metal1 [expr {min($f0, $xg - 0.13)}] $gy0 [expr {max($f1, $xg + 0.13)}] [expr {$gy0 + 0.40}]

    # the lower gate contacts are too small alone for met1.6
    set gy1 [expr {$cy - $wf/2.0 - $gpad}]
    rect metal1 $f0 [expr {$gy1 - 0.33}] $f1 $gy1
    via1 $xg [expr {$gy0 + 0.20}]
    pin $g $xg [expr {$gy0 + 0.20}] up metal2 $row

    # source and drain straps
    set xa {}
    set xb {}
    for {set i 0} {$i <= $nf} {incr i} {
        if {$i % 2 == 0} { lappend xa [lindex $xs $i] } else { lappend xb [lindex $xs $i] }
    }
    foreach x $xa { via1 $x $ya }
    foreach x $xb { via1 $x $yb }
    if {$nf > 1} {
        hline metal2 $ya [expr {[tcl::mathfunc::min {*}$xa] - 0.13}] [expr {[tcl::mathfunc::max {*}$xa] + 0.13}] 0.32
        hline metal2 $yb [expr {[tcl::mathfunc::min {*}$xb] - 0.13}] [expr {[tcl::mathfunc::max {*}$xb] + 0.13}] 0.32
        pin $a [lindex $xa end] $ya down metal2 $row
        pin $b [lindex $xb end] $yb up metal2 $row
    } else {
        pin $a [lindex $xa 0] $ya down metal2 $row
        pin $b [lindex $xb 0] $yb down metal2 $row
    }

    # body tap on the bottom guard bar
    set xbody [expr {[lindex $xs 0] - $side * 0.645}]
    via1 $xbody $bodyy
    pin $body $xbody $bodyy down metal2 $row
}

proc mim_wires {inst top bottom side row bb} {
    if {$side < 0} {
        select cell $inst
        sideways
        select clear
        set bb [bbox_um $inst]
    }
    lassign $bb x0 y0 x1 y1
    set cx [expr {($x0 + $x1) / 2.0}]
    set xstrip [expr {$side > 0 ? $x1 - 0.26 : $x0 + 0.26}]
    pin $top    [expr {$cx - $side * 0.6}] [expr {$y0 + 1.0}] down metal4 $row
    pin $bottom $xstrip [expr {$y0 + 0.5}] down metal4 $row
    lappend ::mimboxes [list $x0 $y0 $x1 $y1]
}

# A row is a centre group, placed left to right about x = 0, then pairs placed
# outwards, left member at -x and right member at +x. Right-hand devices are
# wired as mirror images.
proc place_row {row ybase centre pairs} {
    set all {}
    foreach d $centre { lappend all $d }
    foreach pr $pairs { foreach d $pr { if {$d ne ""} { lappend all $d } } }
    foreach d $all {
        set inst [lindex $d 0]
        set bb [generate $inst [lindex $d 1]]
        set wid($inst) [expr {[lindex $bb 2] - [lindex $bb 0]}]
        set hgt($inst) [expr {[lindex $bb 3] - [lindex $bb 1]}]
    }
    set total [expr {-$::gap}]
    foreach d $centre { set total [expr {$total + $wid([lindex $d 0]) + $::gap}] }
    set x [expr {-$total / 2.0}]
    set place {}
    foreach d $centre {
        set inst [lindex $d 0]
        set side [expr {($x + $wid($inst)/2.0) < 0 ? 1 : -1}]
        lappend place [list $d $x $side]
        set x [expr {$x + $wid($inst) + $::gap}]
    }
    set x [expr {max($total / 2.0, 0.0) + $::gap}]
    foreach pr $pairs {
        lassign $pr left right
        set pw 0.0
        foreach d $pr { if {$d ne ""} { set pw [expr {max($pw, $wid([lindex $d 0]))}] } }
        if {[llength [lindex $pr 0]] == 4} { set x [expr {$x + $::capgap}] }
        set c [expr {$x + $pw / 2.0}]
        if {$left ne ""}  { lappend place [list $left  [expr {-$c - $wid([lindex $left 0])/2.0}] 1] }
        if {$right ne ""} { lappend place [list $right [expr {$c - $wid([lindex $right 0])/2.0}] -1] }
        set x [expr {$x + $pw + $::gap}]
        if {[llength [lindex $pr 0]] == 4} { set x [expr {$x + $::capgap}] }
    }
    set top $ybase
    set wells {}
    foreach pl $place {
        lassign $pl d x side
        set inst [lindex $d 0]
        set bb [move_to $inst $x $ybase]
        set top [expr {max($top, [lindex $bb 3])}]
        if {[llength $d] == 4} {
            mim_wires $inst [lindex $d 2] [lindex $d 3] $side $row $bb
        } else {
            mos_wires $inst [lindex $d 1] [lrange $d 2 5] $side $row $bb
        }
        set ::xmax [expr {max($::xmax, abs([lindex $bb 0]), abs([lindex $bb 2]))}]
        if {[string match pfet* [lindex $::size([lindex $d 1]) 0]]} {
            lappend wells $bb
        }
    }

    # neighbouring pfets share one well (nwell.2a)
    set wells [lsort -real -index 0 $wells]
    for {set i 1} {$i < [llength $wells]} {incr i} {
        lassign [lindex $wells [expr {$i - 1}]] ax0 ay0 ax1 ay1
        lassign [lindex $wells $i] bx0 by0 bx1 by1
        if {$bx0 - $ax1 < 3.0} {
            rect nwell [expr {$ax1 - 0.5}] [expr {max($ay0, $by0)}] [expr {$bx0 + 0.5}] [expr {min($ay1, $by1)}]
        }
    }
    return $top
}

# ---------------------------------------------------------------------------
# channels and tracks
# ---------------------------------------------------------------------------
proc channel {chan ybase nets {extra 0.0}} {
    set y [expr {$ybase + $::margin}]
    foreach n $nets {
        lappend ::track($chan,$n) $y
        set ::extent($chan,$n) {}
        set y [expr {$y + $::pitch}]
    }
    return [expr {$y - $::pitch + $::margin + $extra}]
}

# A pin from the row above lands on the highest track of its net, one from
# below on the lowest; repeated vss tracks are shields.
proc reach {chan net x {dir down}} {
    if {![info exists ::track($chan,$net)]} {
        error "no track for $net in channel $chan"
    }
    lappend ::extent($chan,$net) $x
    set ys $::track($chan,$net)
    return [expr {$dir eq "down" ? [tcl::mathfunc::max {*}$ys] : [tcl::mathfunc::min {*}$ys]}]
}

# A net in one channel only runs its track out to the band, with no met4.
proc link {net x chans} {
    if {[llength $chans] == 1} {
        reach [lindex $chans 0] $net $x
        return
    }
    set ys {}
    foreach c $chans {
        reach $c $net $x
        foreach y $::track($c,$net) {
            via3 $x $y
            lappend ys $y
        }
    }
    set y0 [tcl::mathfunc::min {*}$ys]
    set y1 [tcl::mathfunc::max {*}$ys]
    vline metal4 $x [expr {$y0 - 0.2}] [expr {$y1 + 0.2}] 0.4
    lappend ::m4lines [list $net $x $y0 $y1]
}

# ===========================================================================
# OTA1 rows
# ===========================================================================
drc off
snap internal
# start from an empty folder, so that no cell of an earlier run is read back
file delete -force build/layout
file mkdir build/layout
cd build/layout
load integ1 -silent
set pins {}
set generated 0
set mimboxes {}
set m4lines {}
set xmax 0.0

# ---------------------------------------------------------------------------
# channel nets, bottom to top
# ---------------------------------------------------------------------------
# Chopped nets (gp gn op on) keep a vss track between them and the
# unchopped pairs (sump sumn, v1p v1n), so every lateral coupling of a
# chopped track goes to its own pair or to ground. Pairs that sit side by
# side are nested (fn op on fp) so that each net has its mirror's neighbour.
set chnets(0) {vss ib vbcn cmfb enb vbcp vbp}
set chnets(1) {en enb vbcn cmfb ib xp xn tail vss}
set chnets(2) {vss gn gp vss fn op on fp vbcn vbp vbcp enb vdd}
set chnets(3) {vbp vbcp en fn op on fp vss gp gn vss sump sumn vss topp topn vss vcmi vss vdd}
set chnets(4) {chia chiab chib chibb p1 p1b p2 p2b vss gp gn vss op on vss v1n v1p vss vdd}
set chnets(5) {v1p v1n vss choa choab chob chobb vss op on vss vdd cbp cbn ctp ctn vcmo ib cmfb vss clp cln vss}
set chnets(6) {p1 p1b p2 p2b}

# ---------------------------------------------------------------------------
# rows, bottom to top
# ---------------------------------------------------------------------------
set rows(0,centre) {
    {xmtail tail ib vss tail vss}
}
set rows(0,pairs) {
    {{xmsink1 sink cmfb vss xn vss} {xmsink2 sink cmfb vss xp vss}}
    {{xmbias bias ib vss ib vss}    {xmpref pref ib vss vbp vss}}
    {{xmbcpi bcpi ib vss vbcp vss}  {xmbcnd bcnd vbcn vss vbcn vss}}
    {{xmoffn offn enb vss ib vss}   {xmoffb offn enb vss vbcn vss}}
    {{xmoffc offn enb vss cmfb vss} {xmienb ienb en vss enb vss}}
}

# input pair, common centroid ABBA between dummies
set rows(1,centre) {
    {xmdum1 indum vss vss vss vss}
    {xmin1a inhalf gp tail fn vss}
    {xmin2a inhalf gn tail fp vss}
    {xmin2b inhalf gn tail fp vss}
    {xmin1b inhalf gp tail fn vss}
    {xmdum2 indum vss vss vss vss}
}
set rows(1,pairs) {
    {{xmnc1 nc vbcn xn on vss} {xmnc2 nc vbcn xp op vss}}
}

set rows(2,centre) {
    {xmpdio pdio vbp vdd vbp vdd}
}
set rows(2,pairs) {
    {{xmtop1 top vbp vdd fn vdd}   {xmtop2 top vbp vdd fp vdd}}
    {{xmpc1 pc vbcp fn on vdd}     {xmpc2 pc vbcp fp op vdd}}
    {{xmbcni bcni vbp vdd vbcn vdd} {xmbcpd bcpd vbcp vdd vbcp vdd}}
    {{xmien ien en vdd enb vdd}     {xmoffp offp en vdd vbp vdd}}
    {{xmoffq offp en vdd vbcp vdd}  {}}
}

# one mirrored pair for each finger, named by a suffix
proc fingers {left right suffixes} {
    set pairs {}
    foreach suffix $suffixes {
        lappend pairs [list [lreplace $left 0 0 [lindex $left 0]$suffix] \
                            [lreplace $right 0 0 [lindex $right 0]$suffix]]
    }
    return $pairs
}

# input chopper in the middle, top-plate switches outside. The off switches
# from each summing node to the other side's top plate match the stripes of
# the phi2 switches, so that the kick of C1's floating plates after phi2
# reaches both summing nodes alike. Five dummy fingers against three also
# balance the buses and entries, to 1.1 fF on the p side and 0.02 fF on the
# n side in the extraction. Fingers of L 0.15
# get alternate top and bottom gate contacts from the generator, so each
# multi-finger nfet is drawn as single fingers. The single-finger pfets keep
# their gp and gn stripes outermost, which leaves 0.12 fF of imbalance
# between the gate links' coupling to sump and sumn, against 0.52 fF with
# the summing-node stripes outermost.
set rows(3,centre) {
    {xmia1p chin_p chiab gp sump vdd}
    {xmib2p chin_p chibb gp sumn vdd}
    {xmib1p chin_p chibb gn sump vdd}
    {xmia2p chin_p chiab gn sumn vdd}
}
set rows(3,pairs) [concat \
    [fingers {xmib2n chin_h chib sumn gp vss} {xmib1n chin_h chib sump gn vss} {a b c}] \
    [fingers {xmia1n chin_h chia sump gp vss} {xmia2n chin_h chia sumn gn vss} {a b c}] \
    [fingers {xsp2n tp2_h p2 sump topp vss}   {xsn2n tp2_h p2 sumn topn vss}   {a b c}] \
    [fingers {xsx2n tp2_h vss sump topn vss}  {xsy2n tp2_h vss sumn topp vss}  {a b c d e}] \
    {{{xsp2p tp_p p2b sump topp vdd}  {xsn2p tp_p p2b sumn topn vdd}} \
     {{xsx2p tp_p vdd sump topn vdd}  {xsy2p tp_p vdd sumn topp vdd}} \
     {{xsp1n tp1_n p1 vcmi topp vss}  {xsn1n tp1_n p1 vcmi topn vss}} \
     {{xsp1p tp_p p1b vcmi topp vdd}  {xsn1p tp_p p1b vcmi topn vdd}}}]

# output chopper; each nfet is drawn as two single fingers
set rows(4,centre) {
    {xmoa1p chout_p choab op v1n vdd}
    {xmob1p chout_p chobb op v1p vdd}
    {xmob2p chout_p chobb on v1n vdd}
    {xmoa2p chout_p choab on v1p vdd}
}
set rows(4,pairs) [concat \
    [fingers {xmob1n chout_h chob op v1p vss} {xmob2n chout_h chob on v1n vss} {a b}] \
    [fingers {xmoa1n chout_h choa op v1n vss} {xmoa2n chout_h choa on v1p vss} {a b}]]

# CMFB, switches in the middle, capacitors outside, then the phi1 load
set rows(5,centre) {
    {xms3pp cms_p p2b ctp op vdd}
    {xms1pp cms_p p1b ctp vcmo vdd}
    {xms1pn cms_p p1b ctn vcmo vdd}
    {xms3pn cms_p p2b ctn on vdd}
}
set rows(5,pairs) {
    {{xms3np cms_n p2 ctp op vss}    {xms3nn cms_n p2 ctn on vss}}
    {{xms1np cms_n p1 ctp vcmo vss}  {xms1nn cms_n p1 ctn vcmo vss}}
    {{xms4p cms_b p2 cbp cmfb vss}   {xms4n cms_b p2 cbn cmfb vss}}
    {{xms2p cms_b p1 cbp ib vss}     {xms2n cms_b p1 cbn ib vss}}
    {{xccp ccm op cmfb}              {xccn ccm on cmfb}}
    {{xcsp csm ctp cbp}              {xcsn csm ctn cbn}}
    {{xslp1n lsw_n p1 v1p clp vss}   {xsln1n lsw_n p1 v1n cln vss}}
    {{xslp1p lsw_p p1b v1p clp vdd}  {xsln1p lsw_p p1b v1n cln vdd}}
    {{xclp load clp vss}             {xcln load cln vss}}
}

# derived sizes: input pair halves, their dummies, switch fingers
lassign $size(in) model w l nf
set size(inhalf)  [list $model [expr {$w / 2.0}] $l [expr {$nf / 2}]]
set size(indum)   [list $model [expr {double($w) / $nf}] $l 1]
lassign $size(chout_n) model w l nf
set size(chout_h) [list $model [expr {double($w) / $nf}] $l 1]
foreach key {chin tp2} {
    lassign $size(${key}_n) model w l nf
    set size(${key}_h) [list $model [expr {double($w) / $nf}] $l 1]
}

# ---------------------------------------------------------------------------
# stack rows and channels
# ---------------------------------------------------------------------------
set y [channel 0 0.0 $chnets(0)]
for {set r 0} {$r <= 5} {incr r} {
    set rowbase($r) $y
    set top [place_row $r $y $rows($r,centre) $rows($r,pairs)]
    # row 5 holds the CMFB capacitors, so the tracks keep clear of it
    set below [expr {$r == 5 ? $capmargin : 0.0}]
    set above [expr {$r == 4 ? $capmargin : 0.0}]
    set y [channel [expr {$r + 1}] [expr {$top + $below}] $chnets([expr {$r + 1}]) $above]
}
set otatop $y
set otaedge [expr {$xmax + 1.5}]

# ---------------------------------------------------------------------------
# pin stubs down or up to their tracks
# ---------------------------------------------------------------------------
set m2lines {}
foreach p $pins {
    lassign $p net x y dir layer row
    set chan [expr {$dir eq "up" ? $row + 1 : $row}]
    set ty [reach $chan $net $x $dir]
    if {$layer eq "metal2"} {
        vline metal2 $x [expr {min($y, $ty) - 0.1}] [expr {max($y, $ty) + 0.1}] 0.26
        via2 $x $ty
        lappend m2lines [list $net $x [expr {min($y, $ty)}] [expr {max($y, $ty)}]]
    } else {
        vline metal4 $x [expr {min($y, $ty) - 0.2}] [expr {max($y, $ty)}] 0.4
        via3 $x $ty
        lappend m4lines [list $net $x [expr {min($y, $ty)}] [expr {max($y, $ty)}]]
    }
}

# ---------------------------------------------------------------------------
# links between channels, in bands beside the rows
# ---------------------------------------------------------------------------
# Band 0 is next to the rows. A pair's nets take the same band on both sides.
# The input and output chopper lines share bands, in channels 4 and 5.
set linkpitch 1.0
set left  {vss op vss gp fn v1n vbcn vbcp ib en vdd {chia choa} {chiab choab} p1 p1b}
set right {vss on vss gn fp v1p enb vbp cmfb vdd {chib chob} {chibb chobb} p2 p2b}
array set linkchans {
    vss  {0 1 2 3 4 5}    vdd  {2 3 4 5}
    op   {2 3 4 5}        on   {2 3 4 5}
    gp   {2 3 4}          gn   {2 3 4}
    fn   {2 3}            fp   {2 3}
    v1n  {4 5}            v1p  {4 5}
    vbcn {0 1 2}          enb  {0 1 2}
    vbcp {0 2 3}          vbp  {0 2 3}
    ib   {0 1 5}          cmfb {0 1 5}
    en   {1 3}
    chia {4}    chiab {4}   chib {4}    chibb {4}
    choa {5}    choab {5}   chob {5}    chobb {5}
    p1   {4 6}  p1b  {4 6}  p2  {4 6}  p2b  {4 6}
}
set k 0
foreach band $left {
    foreach net $band { link $net [expr {-$otaedge - $k * $linkpitch}] $linkchans($net) }
    incr k
}
set k 0
foreach band $right {
    foreach net $band { link $net [expr {$otaedge + $k * $linkpitch}] $linkchans($net) }
    incr k
}
set bandedge [expr {$otaedge + ([llength $left] - 1) * $linkpitch}]

# grounded links at both band ends keep the clock links off the bus entries
link vss [expr {-$bandedge - 1.0}] $linkchans(vss)
link vss [expr {$bandedge + 1.0}] $linkchans(vss)

# ===========================================================================
# C1 and C2 arrays
# ===========================================================================
# Five columns by four rows per side. Columns 1 and 2 of rows 1 and 2 are C2,
# column 3 is C1, and the ring is dummy units with both plates on vss.
lassign $size(unit) model uw ul
set bb [generate xcunit unit]
set unitw [expr {[lindex $bb 2] - [lindex $bb 0]}]
set unith [expr {[lindex $bb 3] - [lindex $bb 1]}]
select cell xcunit
delete
select clear

set entry_topp [expr {$bandedge + 3.0}]
set entry_sum  [expr {$bandedge + 5.0}]
set arrayin    [expr {$bandedge + $arraygap}]

# rows sit so that the outer vss track of channel 3 crosses the middle of row
# 1, where it joins the met3 of the dummy column next to the OTA
set vsstrack [lindex $track(3,vss) end]
set rowy(1) [expr {$vsstrack - $unith / 2.0}]
set rowy(0) [expr {$rowy(1) - $busgap - $unith}]
set rowy(2) [expr {$rowy(1) + $unith + $rowgap}]
set rowy(3) [expr {$rowy(2) + $unith + $busgap}]
set gaptop [expr {$rowy(2) + $unith}]
set gapbot $rowy(1)
set ytopp  [expr {$gaptop + 1.2}]
set ysum   [expr {$gaptop + 4.6}]
set ybot   [expr {$gapbot - 1.2}]
set yfb    [expr {$gapbot - 4.6}]

foreach side {1 -1} sfx {p n} {
    # side 1 is the p side, left of the OTA; column 3 is next to the OTA
    for {set c 0} {$c < 5} {incr c} {
        set xin [expr {$arrayin + (4 - $c) * ($unitw + $unitgap)}]
        for {set r 0} {$r < 4} {incr r} {
            set inst xc${sfx}_${c}_${r}
            generate $inst unit
            if {$side == 1} {
                set bb [move_to $inst [expr {-$xin - $unitw}] $rowy($r)]
            } else {
                set bb [move_to $inst $xin $rowy($r)]
                select cell $inst
                sideways
                select clear
                set bb [bbox_um $inst]
            }
            lassign $bb x0 y0 x1 y1
            set cx [expr {($x0 + $x1) / 2.0}]
            set ux($c,$r) [expr {$cx - $side * 1.0}]
            set sx($c,$r) [expr {$side == 1 ? $x1 - 0.26 : $x0 + 0.26}]
            set ubox($c,$r) $bb
            set dummy [expr {$c == 0 || $c == 4 || $r == 0 || $r == 3}]
            if {$dummy} {
                # both plates joined so the unit drops out of LVS
                set ym [expr {($y0 + $y1) / 2.0}]
                if {$side == 1} {
                    rect metal4 [expr {$x1 - 2.2}] [expr {$ym - 1.0}] [expr {$x1 - 0.3}] [expr {$ym + 1.0}]
                } else {
                    rect metal4 [expr {$x0 + 0.3}] [expr {$ym - 1.0}] [expr {$x0 + 2.2}] [expr {$ym + 1.0}]
                }
            }
        }
    }

    # dummy ring: rows 0 and 3 chained across the column gaps, columns 0 and 4
    # joined across the row gaps
    foreach r {0 3} {
        for {set c 0} {$c < 4} {incr c} {
            lassign $ubox($c,$r) ax0 ay0 ax1 ay1
            lassign $ubox([expr {$c + 1}],$r) bx0 by0 bx1 by1
            set ym [expr {($ay0 + $ay1) / 2.0}]
            set xa [expr {min($ax1, $bx1)}]
            set xb [expr {max($ax0, $bx0)}]
            rect metal4 [expr {$xa - 1.0}] [expr {$ym - 1.0}] [expr {$xb + 1.0}] [expr {$ym + 1.0}]
        }
    }
    foreach c {0 4} {
        for {set r 0} {$r < 3} {incr r} {
            vline metal4 $ux($c,$r) [expr {$rowy($r) + $unith - 1.0}] [expr {$rowy([expr {$r + 1}]) + 1.0}] 1.0
        }
    }

    # C2 (columns 1, 2) and C1 (column 3): rows 1 and 2 joined on both plates
    foreach c {1 2 3} {
        vline metal4 $ux($c,1) [expr {$rowy(1) + $unith - 1.0}] [expr {$rowy(2) + 1.0}] 1.0
        vline metal4 $sx($c,1) [expr {$rowy(1) + $unith - 1.0}] [expr {$rowy(2) + 1.0}] 0.4
    }

    # top plates up to the summing and top-plate buses
    foreach c {1 2} {
        vline metal4 $ux($c,2) [expr {$gaptop - 1.0}] $ysum 1.0
        via4 $ux($c,2) $ysum
    }
    vline metal4 $ux(3,2) [expr {$gaptop - 1.0}] $ytopp 1.0
    via4 $ux(3,2) $ytopp

    # bottom plates down to the feedback and input buses
    foreach c {1 2} {
        vline metal4 $sx($c,1) $yfb [expr {$gapbot + 1.0}] 0.4
        via4 $sx($c,1) $yfb
    }
    vline metal4 $sx(3,1) $ybot [expr {$gapbot + 1.0}] 0.4
    via4 $sx(3,1) $ybot

    set xe1 [expr {-$side * $entry_topp}]
    set xe2 [expr {-$side * $entry_sum}]
    hline metal5 $ysum  $ux(1,2) $xe2 1.6
    hline metal5 $ytopp $ux(3,2) $xe1 1.6
    hline metal5 $yfb   [expr {$sx(1,1) + $side * 0.8}] [expr {$sx(2,1) - $side * 0.8}] 1.6
    hline metal5 $ybot  [expr {$sx(3,1) + $side * 0.8}] [expr {$sx(3,1) - $side * 3.0}] 1.6
    set fbx($sfx) [expr {($sx(1,1) + $sx(2,1)) / 2.0}]
    set botx($sfx) [expr {$sx(3,1) - $side * 2.0}]

    # bus entries down to channel 3
    foreach net [list sum$sfx top$sfx] x [list $xe2 $xe1] ybus [list $ysum $ytopp] {
        via4 $x $ybus
        set ty [reach 3 $net $x]
        via3 $x $ty
        vline metal4 $x [expr {min($ty, $ybus) - 0.2}] [expr {max($ty, $ybus) + 0.2}] 0.4
    }

    # ring to ground through the outer vss track of channel 3
    lassign $ubox(4,1) x0 y0 x1 y1
    lappend extent(3,vss) [expr {$side == 1 ? $x1 - 3.0 : $x0 + 3.0}]
}

# ===========================================================================
# tracks
# ===========================================================================
# Tracks of chopped and unchopped pairs run symmetric about the axis, so that
# any link crossing one net of a pair crosses the other too.
set symmetric {gp gn op on sump sumn v1p v1n topp topn fn fp clp cln vss vdd}
foreach key [array names extent] {
    lassign [split $key ,] chan net
    set xs $extent($key)
    if {[llength $xs] == 0} { continue }
    set x0 [expr {[tcl::mathfunc::min {*}$xs] - 0.4}]
    set x1 [expr {[tcl::mathfunc::max {*}$xs] + 0.4}]
    if {[lsearch $symmetric $net] >= 0} {
        set m [expr {max(abs($x0), abs($x1))}]
        set x0 [expr {-$m}]
        set x1 $m
    }
    foreach y $track($key) { hline metal3 $y $x0 $x1 0.4 }
    set span($key) [list $x0 $x1]
}

# ===========================================================================
# labels and ports
# ===========================================================================
proc port_label {name layer x0 y0 x1 y1 index} {
    box [grid $x0]um [grid $y0]um [grid $x1]um [grid $y1]um
    label $name n $layer
    port make $index
}

set index 1
foreach net {vdd vss en ib botp botn v1p v1n fbp fbn vcmi vcmo p1 p1b p2 p2b
             chia chiab chib chibb choa choab chob chobb} {
    switch $net {
        botp { port_label botp metal5 [expr {$botx(p) - 0.5}] [expr {$ybot - 0.5}] [expr {$botx(p) + 0.5}] [expr {$ybot + 0.5}] $index }
        botn { port_label botn metal5 [expr {$botx(n) - 0.5}] [expr {$ybot - 0.5}] [expr {$botx(n) + 0.5}] [expr {$ybot + 0.5}] $index }
        fbp  { port_label fbp  metal5 [expr {$fbx(p) - 0.5}] [expr {$yfb - 0.5}] [expr {$fbx(p) + 0.5}] [expr {$yfb + 0.5}] $index }
        fbn  { port_label fbn  metal5 [expr {$fbx(n) - 0.5}] [expr {$yfb - 0.5}] [expr {$fbx(n) + 0.5}] [expr {$yfb + 0.5}] $index }
        default {
            foreach key [lsort [array names span *,$net]] { break }
            lassign $span($key) x0 x1
            set y [lindex $track($key) 0]
            port_label $net metal3 $x0 [expr {$y - 0.2}] [expr {$x0 + 0.4}] [expr {$y + 0.2}] $index
        }
    }
    incr index
}

# ===========================================================================
# spacing check of the stubs and links
# ===========================================================================
proc overlap {lines width space what} {
    set n [llength $lines]
    set bad 0
    for {set i 0} {$i < $n} {incr i} {
        lassign [lindex $lines $i] na xa a0 a1
        for {set j [expr {$i + 1}]} {$j < $n} {incr j} {
            lassign [lindex $lines $j] nb xb b0 b1
            if {$na eq $nb} { continue }
            if {abs($xa - $xb) < $width + $space && $a0 < $b1 + 0.5 && $b0 < $a1 + 0.5} {
                puts "CLASH $what $na at $xa ($a0 $a1) with $nb at $xb ($b0 $b1)"
                incr bad
            }
        }
    }
    return $bad
}
overlap $m2lines 0.28 0.14 metal2
overlap $m4lines 0.40 0.30 metal4

# ===========================================================================
# save, DRC count
# ===========================================================================
# INTEG1_DRC_WHY=N lists the first N places of each kind of DRC error
select top cell
writeall force
gds write integ1.gds
drc on
drc style drc(full)
drc check
drc catchup
puts "DRCCOUNT [drc list count total]"
if {[info exists ::env(INTEG1_DRC_WHY)]} {
    foreach {why boxes} [drc listall why] {
        set um {}
        foreach b [lrange $boxes 0 $::env(INTEG1_DRC_WHY)] { lappend um [lmap v $b {expr {$v / 200.0}}] }
        puts "DRCWHY [llength $boxes] $why :: $um"
    }
}
quit -noprompt
