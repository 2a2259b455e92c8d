# ==========================================================================================
# comparator_core layout: Magic Tcl, drawn from the kit's device generators (sg13g2::).
# Run from the project's root (make core-gds):
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc \
#         layout/comparator_core.tcl
# Writes build/layout/comparator_core.gds (and the .mag files beside it).
#
# Plan (bottom to top): tail rows; input pair (cross-quad, dummies) in a substrate guard ring;
# stage-1 loads and stage-2 PMOS (one n-well); stage-2 NMOS; latch NMOS; latch PMOS and SR
# PMOS (one n-well); SR NMOS; stage 2's two MIM capacitors over the latch rows. Every row is
# centred on x = 0 and mirrored about it. Layers: Metal1 inside the devices and on the ties,
# Metal2 vertical stubs from each contact or gate to its track, Metal3 horizontal tracks (a
# channel below and above each row), Metal4 vertical trunks between tracks of one net.
# Designed for the wide-line spacing rules (M1.e/f, M2.e/f..M5.e/f): routing is at most 0.3 um
# wide; the only wider shapes, the dummies' Metal1 and the capacitors' Metal5 plates, are
# drawn 0.24 um and more apart. Designed for LU.b: a substrate tie runs between every two rows.
# This script measures neither rule: the sign-off's drc check runs the kit's deck, which
# judges both (README, "Not built").
# To add a device: add its line to its row (and its nets to that row's channels).
# ==========================================================================================

random seed 12345
cellname rename (UNNAMED) comparator_core
load comparator_core
snap internal

# ---- geometry of the kit's generator (ihp-sg13g2-fet.tcl; w is the finger width there) ----
set TP    0.6     ;# track pitch (0.3 um Metal3 tracks, 0.3 um space)
set GAP   0.9     ;# diffusion gap between neighbours: room for one gate via
proc sn {v} { return [expr {round($v / 0.005) * 0.005}] }
proc rect {layer x1 y1 x2 y2} {
    box [sn [expr {min($x1,$x2)}]]um [sn [expr {min($y1,$y2)}]]um \
        [sn [expr {max($x1,$x2)}]]um [sn [expr {max($y1,$y2)}]]um
    paint $layer
}
# a via from metal a to metal b (1..4) at (x, y): 0.2 um cuts, 0.3 um pads (0.38 where a pad
# would stand alone, for the minimum-area rules)
proc via {x y a b} {
    for {set m $a} {$m <= $b} {incr m} {
        set h [expr {($m == $a || $m == $b) ? 0.15 : 0.19}]
        rect metal$m [expr {$x-$h}] [expr {$y-$h}] [expr {$x+$h}] [expr {$y+$h}]
    }
    for {set m $a} {$m < $b} {incr m} {
        rect via$m [expr {$x-0.1}] [expr {$y-0.1}] [expr {$x+0.1}] [expr {$y+0.1}]
    }
}

# ---- netlist of the drawn cell: rows of devices, bottom to top ----------------------------
# row NAME TYPE {lo-channel tracks, nearest first} {hi-channel tracks, nearest first} DEVICES
#     [CENTRE: the device put on the axis x = 0, or "A|B" for the gap between two; by
#     default the row's own middle] [OVER: tracks over the diffusion itself, bottom first,
#     evenly spread over the fingers' height: contacts reach them with no stub]
# device: {NAME finger-w l nf gate gate-via-side(L R B) drain source}; each net runs on its
# row's track of that name, in the channel below or above the row.
# A track "a|b" carries two nets on one line (their spans do not overlap); "vdda/1" is a
# supply track that only shields its neighbours; "." leaves a line empty. Drains go to even contacts (from the left),
# sources to odd ones, so a right-hand twin lists them swapped to be a mirror image. A device
# named DUM* is a dummy: gate, drain and source shorted to its source net on Metal1.
# Every pair of twins (ldp/ldn, s2p/s2n, xp/xn, lp/ln, lpb/lnb, q/qb) is mirrored about x = 0:
# twins share a track line, or sit on neighbouring lines between supply shields where they
# cross (lp/ln, q/qb), so that each couples alike to the moving nets around it.
set rows {
  {T1 n {vssa} {vbn} {
      {XMTa 1 2 6 vbn L tail vssa}
      {XMTb 1 2 6 vbn R tail vssa} } {} {tail}}
  {T2 n {vssa} {vbn} {
      {XMTc 1 2 6 vbn L tail vssa}
      {XMTd 1 2 6 vbn R tail vssa} } {} {tail}}
  {P1 n {} {inp inn} {
      {DUM1 4 1 1 vssa L vssa vssa}
      {XM1a 4 1 4 inp L ldn tail}
      {XM2a 4 1 4 inn L ldp tail}
      {XM2b 4 1 4 inn R ldp tail}
      {XM1b 4 1 4 inp R ldn tail}
      {DUM2 4 1 1 vssa R vssa vssa} } {} {ldn tail ldp}}
  {P2 n {} {inn inp} {
      {DUM3 4 1 1 vssa L vssa vssa}
      {XM2c 4 1 4 inn L ldp tail}
      {XM1c 4 1 4 inp L ldn tail}
      {XM1d 4 1 4 inp R ldn tail}
      {XM2d 4 1 4 inn R ldp tail}
      {DUM4 4 1 1 vssa R vssa vssa} } {} {ldp tail ldn}}
  {L1 p {vdda phi_eqb} {ldn . ldp} {
      {XM3a 0.5 0.5 5 ldp L ldp vdda}
      {XM5a 0.5 0.5 3 ldn L ldp vdda}
      {XEQ1a 2 0.13 2 phi_eqb L ldp ldn}
      {XEQ1b 2 0.13 2 phi_eqb R ldn ldp}
      {XM6a 0.5 0.5 2 ldp R ldn vdda}
      {XM4a 0.5 0.5 5 ldn R ldn vdda} } XEQ1a|XEQ1b}
  {L2 p {vdda} {ldp . ldn} {
      {XM4b 0.5 0.5 5 ldn L ldn vdda}
      {XM6b 0.5 0.5 3 ldp L ldn vdda}
      {XM5b 0.5 0.5 2 ldn R ldp vdda}
      {XM3b 0.5 0.5 5 ldp R ldp vdda} }}
  {S2P p {s2t vdda} {ldn|ldp s2p|s2n vdda/1 phi_ampb phi_eqb vbp nb2} {
      {XM14 4 2 3 vbp L nb2 vdda}
      {XM7 0.5 0.5 6 ldn L s2p s2t}
      {XSPa 2 0.13 2 phi_ampb L s2t vdda}
      {XEQ2P 4 0.13 1 phi_eqb B s2p s2n}
      {XSPb 2 0.13 2 phi_ampb R s2t vdda}
      {XM8 0.5 0.5 6 ldp R s2n s2t} } XEQ2P}
  {S2N n {s2s vss2} {s2p|s2n nb2 phi_amp} {
      {XSNa 2 0.13 1 phi_amp L s2s vss2}
      {XM11 1 2 2 nb2 L s2p s2s}
      {XM9 0.5 2 1 s2p L s2p s2s}
      {XM13 1 2 3 nb2 B nb2 s2s}
      {XM10 0.5 2 1 s2n R s2s s2n}
      {XM12 1 2 2 nb2 R s2n s2s}
      {XSNb 2 0.13 1 phi_amp R vss2 s2s} } XM13}
  {LN n {lt vssa} {s2p|s2n xp|xn phi_lat phi_eq vssa/1 lp ln vssa/2 lpb|lnb} {
      {XI2 0.3 0.13 1 lp L lpb vssa}
      {XL4 1 0.13 1 ln L lp xp}
      {XL2 1 0.5 2 s2p L xp lt}
      {XL1a 1 0.13 1 phi_lat L lt vssa}
      {XEQ2N 2 0.13 1 phi_eq B s2p s2n}
      {XL1b 1 0.13 1 phi_lat R vssa lt}
      {XL3 1 0.5 2 s2n R xn lt}
      {XL5 1 0.13 1 lp R xn ln}
      {XI4 0.3 0.13 1 ln R vssa lnb} } XEQ2N}
  {LP p {vdda} {xp|xn phi_lat vdda/1 ln lp vdda/2 lpb|lnb} {
      {XI1 0.6 0.13 1 lp L lpb vdda}
      {XL10 0.5 0.13 1 phi_lat L xp vdda}
      {XL8 0.5 0.13 1 phi_lat L lp vdda}
      {XL6 1 0.13 1 ln L lp vdda}
      {XL7 1 0.13 1 lp R vdda ln}
      {XL9 0.5 0.13 1 phi_lat R vdda ln}
      {XL11 0.5 0.13 1 phi_lat R vdda xn}
      {XI3 0.6 0.13 1 ln R vdda lnb} }}
  {SRP p {vdda} {sr2|sr1 lpb|lnb q qb dcmp|dcmpb} {
      {XB1 1 0.13 1 qb L dcmp vdda}
      {XS6 1.2 0.13 1 q L qb sr2}
      {XS5 1.2 0.13 1 lpb L sr2 vdda}
      {XS1 1.2 0.13 1 lnb R vdda sr1}
      {XS2 1.2 0.13 1 qb R sr1 q}
      {XB3 1 0.13 1 q R vdda dcmpb} }}
  {SRN n {vssa} {lpb|lnb q qb dcmp|dcmpb} {
      {XB2 0.5 0.13 1 qb L dcmp vssa}
      {XS8 0.3 0.13 1 q L qb vssa}
      {XS7 0.3 0.13 1 lpb L qb vssa}
      {XS3 0.3 0.13 1 lnb R vssa q}
      {XS4 0.3 0.13 1 qb R vssa q}
      {XB4 0.5 0.13 1 q R vssa dcmpb} }}
}
# the vertical order, with the ties (p: substrate, n: n-well) and the pair's guard ring
set stack {
  ptie T1 ptie T2 ptie ring P1 P2 ring well ntie L1 ntie L2 ntie S2P ntie well
  ptie S2N ptie LN ptie well ntie LP ntie SRP ntie well ptie SRN ptie
}

# ---- placement -----------------------------------------------------------------------------
# Each device is the generator's cell (gate contact on top, vias on every source/drain), placed
# by the lower-left corner of its diffusion. Records: x of each contact, y of the gate contact.
set y 0.0
set xmax 0.0
array set dev {}
array set trk {}
set ties {}
set rings {}
set wells {}
foreach item $stack {
    if {$item in {ptie ntie}} {
        lappend ties [list [string index $item 0] [expr {$y + 0.8}]]
        set y [expr {$y + 1.6}]
        continue
    }
    if {$item == "ring"} { lappend rings [expr {$y + 0.5}]; set y [expr {$y + 1.0}]; continue }
    if {$item == "well"} { lappend wells [expr {$y + 0.3}]; set y [expr {$y + 1.5}]; continue }
    foreach r $rows { if {[lindex $r 0] == $item} break }
    lassign $r rname rtype lo hi devices centre over
    # row width, then left to right, the centre device (or the row's middle) on x = 0
    set wd 0.0
    foreach d $devices {
        lassign $d name wf l nf
        set dw [expr {$nf * ($l + 0.38) + 0.3}]
        if {$name == $centre} { set xc [expr {$wd + $dw / 2.0}] }
        if {[string match "$name|*" $centre]} { set xc [expr {$wd + $dw + $::GAP / 2.0}] }
        set wd [expr {$wd + $dw + $::GAP}]
    }
    set wd [expr {$wd - $::GAP}]
    if {$centre == ""} { set xc [expr {$wd / 2.0}] }
    set xmax [expr {max($xmax, $xc, $wd - $xc)}]
    set x [sn [expr {-$xc}]]
    set y0 [sn [expr {$y + 0.45 + $::TP * [llength $lo]}]]
    set yg 0.0
    set wmin 100.0
    foreach d $devices {
        lassign $d name wf l nf
        set p [expr {$l + 0.38}]
        if {$rtype == "n"} { set mx 0.0; set my 0.18 } else { set mx 0.31; set my 0.31 }
        box [sn [expr {$x - $mx}]]um [sn [expr {$y0 - $my}]]um \
            [sn [expr {$x - $mx}]]um [sn [expr {$y0 - $my}]]um
        magic::gencell sg13g2::sg13_lv_${rtype}mos $name w $wf l $l nf $nf m 1 guard 0 \
            topc 1 botc 0 viagate 0 conn_gates 1 doports 0
        set cx {}
        for {set i 0} {$i <= $nf} {incr i} { lappend cx [sn [expr {$x + 0.15 + $i * $p}]] }
        set dev($name) [list $rname $cx [expr {$y0 + $wf + 0.22}] $y0 [expr {$y0 + $wf}] $p]
        set yg [expr {max($yg, $y0 + $wf + 0.22)}]
        set wmin [expr {min($wmin, $wf)}]
        set x [expr {$x + $nf * $p + 0.3 + $::GAP}]
    }
    # track heights: lo channel below the diffusion, hi channel above the gate contacts
    set k 0
    foreach t $lo {
        foreach n [split $t |] { set trk($rname.$n) [sn [expr {$y0 - $::TP * ($k + 1)}]] }
        incr k
    }
    set k 0
    foreach t $over {
        foreach n [split $t |] {
            set trk($rname.$n) [sn [expr {$y0 + $wmin * ($k + 1) / ([llength $over] + 1.0)}]]
        }
        incr k
    }
    set k 0
    foreach t $hi {
        foreach n [split $t |] { set trk($rname.$n) [sn [expr {$yg + $::TP * ($k + 1)}]] }
        incr k
    }
    set y [expr {$yg + $::TP * [llength $hi] + 0.45}]
}
set ytop $y
# LAYOUT_DEBUG=1 in the environment prints each device's contacts and each track's height
if {[info exists env(LAYOUT_DEBUG)]} {
    foreach n [lsort [array names dev]] { puts "DEV $n $dev($n)" }
    foreach n [lsort [array names trk]] { puts "TRK $n $trk($n)" }
}
set xh [sn [expr {$xmax + 0.6}]]   ;# half-width of the device area
set xt [expr {$xh + 1.2}]          ;# guard ring sides; ties and wells run past the outer trunks

# ---- wiring: stubs from contacts and gates to their tracks ------------------------------
# span($net@$track) collects the x range that the track must cover.
array set span {}
proc reach {key x} {
    global span
    if {[info exists span($key)]} {
        lassign $span($key) a b
        set span($key) [list [expr {min($a,$x)}] [expr {max($b,$x)}]]
    } else { set span($key) [list $x $x] }
}
proc stub {rname net x yfrom} {
    global trk
    set key $rname.$net
    if {![info exists trk($key)]} { error "no track for $net in row $rname" }
    set yt $trk($key)
    rect metal2 [expr {$x-0.1}] $yfrom [expr {$x+0.1}] $yt
    via $x $yt 2 3
    reach $key $x
}
foreach r $rows {
    foreach d [lindex $r 4] {
        lassign $d name wf l nf gnet gside dnet snet
        lassign $dev($name) rname cx yg yb yt p
        set ymid [expr {($yb + $yt) / 2.0}]
        if {[string match DUM* $name]} {
            # dummy: gate, drain and source joined on Metal1 (netgen drops shorted devices),
            # and tied by a Metal1 bar to the guard ring's side (vssa) at mid-height
            rect metal1 [expr {[lindex $cx 0] - 0.15}] [expr {$yt - 0.3}] \
                        [expr {[lindex $cx end] + 0.15}] [expr {$yg + 0.08}]
            set xe [expr {$gside == "L" ? [lindex $cx 0] : [lindex $cx end]}]
            rect metal1 [expr {$gside == "L" ? -$xt : $xt}] [expr {$ymid - 0.15}] $xe [expr {$ymid + 0.15}]
            continue
        } else {
            # gate: Metal1 bar from the first (last) gate out past the end contact, via up;
            # B: at both ends, for a device on the axis (its gate couples alike to both sides)
            foreach side [expr {$gside == "B" ? {L R} : $gside}] {
                if {$side == "L"} {
                    set xs [expr {[lindex $cx 0] - 0.55}]; set xg [expr {[lindex $cx 0] + $p/2}]
                } else {
                    set xs [expr {[lindex $cx end] + 0.55}]; set xg [expr {[lindex $cx end] - $p/2}]
                }
                rect metal1 $xs [expr {$yg - 0.08}] $xg [expr {$yg + 0.08}]
                via $xs $yg 1 2
                stub $rname $gnet $xs $yg
            }
        }
        # narrow fingers: Metal1 on each contact grown downwards to the minimum area (M1.d)
        if {$wf < 0.6} {
            foreach x $cx { rect metal1 [expr {$x-0.15}] [expr {$yb-0.2}] [expr {$x+0.15}] [expr {$yt-0.07}] }
        }
        # drains on even contacts, sources on odd ones
        set i 0
        foreach x $cx {
            set n [expr {$i % 2 == 0 ? $dnet : $snet}]
            stub $rname $n $x $ymid
            incr i
        }
    }
}

# ---- trunks: Metal4 columns joining the tracks of one net (x in um) -----------------------
# Sensitive pairs sit at mirrored x; supplies and the tail run at both outer edges.
set L [expr {-$xh}]
set R $xh
set trunks [list \
    vssa  [list [expr {$L - 0.6}] [expr {$R + 0.6}]] \
    vdda  [list [expr {$L - 1.2}] [expr {$R + 1.2}]] \
    tail  [list [expr {$L - 1.8}] [expr {$R + 1.8}]] \
    vbn   [list [expr {$L - 2.4}]] \
    inp   [list [expr {$L - 3.0}]] \
    inn   [list [expr {$R + 3.0}]] \
    ldn   {-3.0} ldp {3.0} \
    s2p   {-1.2} s2n {1.2} \
    nb2   {0.0} \
    xp    {-1.8} xn  {1.8} \
    lp    {-2.4} ln  {2.4} \
    phi_lat {0.0} phi_eqb {0.0} \
    lpb   {-3.0} lnb {3.0} \
    q     {-3.6} qb  {3.6} \
    dcmp  [list [expr {$L - 2.4}]] dcmpb [list [expr {$R + 2.4}]] \
]
# tie strips and ring edges that a supply trunk crosses get a via stack there
set tiey(vssa) {}
set tiey(vdda) {}
foreach t $ties {
    lassign $t kind yt
    if {$kind == "p"} { lappend tiey(vssa) $yt } else { lappend tiey(vdda) $yt }
}
foreach yr $rings { lappend tiey(vssa) $yr }
proc tracks {net} {
    global trk
    return [concat [array names trk *.$net] [array names trk *.$net/*]]
}
foreach {net xs} $trunks {
    set ys {}
    foreach key [tracks $net] {
        lappend ys $trk($key)
        foreach x $xs { reach $key $x }
    }
    if {[info exists tiey($net)]} { set ys [concat $ys $tiey($net)] }
    set ylo [tcl::mathfunc::min {*}$ys]
    set yhi [tcl::mathfunc::max {*}$ys]
    foreach x $xs {
        rect metal4 [expr {$x-0.15}] [expr {$ylo-0.15}] [expr {$x+0.15}] [expr {$yhi+0.15}]
        foreach key [tracks $net] { via $x $trk($key) 3 4 }
        if {[info exists tiey($net)]} { foreach yt $tiey($net) { via $x $yt 1 4 } }
    }
}
# ---- stage 2's noise-limiting capacitors (cap_cmim 5.1 x 5.1 um), mirrored over the latch --
# Bottom plate (Metal5) down to the LN row's vssa/1 shield track; top plate (TopMetal1)
# strapped to a via stack on the twin's own LN track (s2p left, s2n right).
foreach {name net sgn} {XCN1 s2p -1 XCN2 s2n 1} {
    set yb $trk(LN.vssa/1)
    set ys $trk(LN.$net)
    set xc [expr {$sgn * 8.0}]
    set xi [expr {$sgn * 4.2}]
    box [sn [expr {$xc - 3.15}]]um [sn [expr {$yb - 0.3}]]um [sn [expr {$xc - 3.15}]]um [sn [expr {$yb - 0.3}]]um
    magic::gencell sg13g2::cap_cmim $name w 5.1 l 5.1 doports 0
    via $xc $yb 3 5
    via $xi $ys 3 5
    reach LN.$net $xi
    rect via5 [expr {$xi - 0.31}] [expr {$ys - 0.31}] [expr {$xi + 0.31}] [expr {$ys + 0.31}]
    rect metal6 [expr {$xc - 0.82}] [expr {$ys - 0.82}] [expr {$xc + 0.82}] [expr {$yb + 2.85}]
    rect metal6 $xc [expr {$ys - 0.82}] [expr {$xi - $sgn * 0.82}] [expr {$ys + 0.82}]
}

# the tracks themselves, each over the span of what it joins
foreach key [array names span] {
    lassign $span($key) a b
    if {$b - $a < 0.3} { set a [expr {($a + $b) / 2.0 - 0.15}]; set b [expr {$a + 0.3}] }
    set yt $trk($key)
    rect metal3 [expr {$a-0.15}] [expr {$yt-0.15}] [expr {$b+0.15}] [expr {$yt+0.15}]
}

# ---- substrate ties, guard ring, n-wells -------------------------------------------------
foreach t $ties {
    lassign $t kind yt
    if {$kind == "p"} { set c psc; set dd psd } else { set c nsc; set dd nsd }
    rect $dd [expr {-$xt - 0.6}] [expr {$yt - 0.5}] [expr {$xt + 0.6}] [expr {$yt + 0.5}]
    rect $c  [expr {-$xt - 0.4}] [expr {$yt - 0.08}] [expr {$xt + 0.4}] [expr {$yt + 0.08}]
    rect metal1 [expr {-$xt - 0.45}] [expr {$yt - 0.13}] [expr {$xt + 0.45}] [expr {$yt + 0.13}]
}
# the pair's guard ring: the kit's substrate guard ring on the centre lines given by the box
lassign $rings yr1 yr2
box [sn [expr {-$xt}]]um [sn $yr1]um [sn $xt]um [sn $yr2]um
sg13g2::subconn_guard_draw
foreach {w1 w2} $wells {
    rect nwell [expr {-$xt - 1.0}] $w1 [expr {$xt + 1.0}] $w2
}

# ---- labels: each port on its first Metal4 trunk (or its first Metal3 track) ----------
# The twins inside (s2p s2n xp xn lp ln q qb) get plain labels too, so benches can probe them.
proc tag {net} {
    global trunks trk span xh ytop
    if {[dict exists $trunks $net]} {
        set x [lindex [dict get $trunks $net] 0]
        set y $trk([lindex [tracks $net] 0])
        set layer metal4
    } elseif {[llength [array names span *.$net]] > 0} {
        set key [lindex [array names span *.$net] 0]
        set x [lindex $span($key) 0]
        set y $trk($key)
        set layer metal3
    } else {
        # a port that the core does not use inside (phi_latb): a labelled pad above the cell
        set x [expr {-$xh}]
        set y [expr {$ytop + 0.6}]
        rect metal3 [expr {$x-0.15}] [expr {$y-0.3}] [expr {$x+0.15}] [expr {$y+0.3}]
        set layer metal3
    }
    box [sn [expr {$x-0.15}]]um [sn [expr {$y-0.15}]]um [sn [expr {$x+0.15}]]um [sn [expr {$y+0.15}]]um
    label $net c $layer
    select area label
}
foreach net {vdda vssa vss2 inp inn vbn vbp phi_amp phi_ampb phi_lat phi_latb phi_eq phi_eqb ldp ldn dcmp dcmpb} {
    tag $net
    port make
}
foreach net {s2p s2n xp xn lp ln q qb} { tag $net }

# ---- write ------------------------------------------------------------------------------
file mkdir build/layout
select top cell
puts "comparator_core: [box width] x [box height] um"
cd build/layout
writeall force
gds write comparator_core.gds
quit -noprompt
