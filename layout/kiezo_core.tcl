# kiezo_core layout

units microns
snap internal
load kiezo_core

set devices {}
set rows {}
set tracks {}

# snap to the 5 nm grid
proc ongrid {v} { return [expr {round($v * 200.0) / 200.0}] }

proc rect {layer x1 y1 x2 y2} {
    box values [ongrid $x1] [ongrid $y1] [ongrid $x2] [ongrid $y2]
    paint $layer
}

# drawing helpers
proc via1 {x y} {
    rect m1 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect m2 [expr {$x - 0.1}] [expr {$y - 0.25}] [expr {$x + 0.1}] [expr {$y + 0.25}]
    rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc via2 {x y} {
    rect m2 [expr {$x - 0.1}] [expr {$y - 0.25}] [expr {$x + 0.1}] [expr {$y + 0.25}]
    rect m3 [expr {$x - 0.25}] [expr {$y - 0.15}] [expr {$x + 0.25}] [expr {$y + 0.15}]
    rect via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc via3 {x y} {
    rect m3 [expr {$x - 0.25}] [expr {$y - 0.15}] [expr {$x + 0.25}] [expr {$y + 0.15}]
    rect m4 [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}]
    rect via3 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# find terminal labels in a generated cell
proc labels {cell names} {
    load $cell -silent
    set found {}
    foreach name $names {
        select top cell
        box values 9999 9999 9999 9999
        findlabel $name
        set b [box values]
        if {[lindex $b 0] == 9999} { error "no label $name in $cell" }
        dict set found $name [lrange $b 0 1]
    }
    load kiezo_core
    return $found
}

# generate a kit device and place its origin at x y
proc place {name gencell x y params {names {}} {orient 0}} {
    global devices
    set cell [magic::gencell_makecell sg13g2::$gencell {*}$params]
    set terminals [labels $cell $names]
    select top cell
    box values [ongrid $x] [ongrid $y] [ongrid $x] [ongrid $y]
    getcell $cell $orient child 0 0
    identify $name
    select clear
    dict set devices $name [list $x $y $terminals]
}

# locate column k or gate k of a placed device
proc terminal {name kind k} {
    global devices
    lassign [dict get $devices $name] x y t
    if {[dict exists $t D]} {
        set key [expr {$kind eq "g" ? "G" : ($k == 0 ? "D" : "S")}]
        lassign [dict get $t $key] dx dy
        return [list [expr {$x + $dx}] [expr {$y + $dy}]]
    }
    set x0 [lindex [dict get $t D0] 0]
    set pitch [expr {[lindex [dict get $t S1] 0] - $x0}]
    if {$kind eq "g"} {
        lassign [dict get $t G0] dx dy
    } else {
        lassign [dict get $t D0] dx dy
    }
    return [list [expr {$x + $dx + $k * $pitch}] [expr {$y + $dy}]]
}

# A row has its gate tracks above the devices and its tap strip and
# source/drain tracks below, in Metal3. Nets in braces share one track
# height, one on each side of the pair's axis at x = 0.
proc row {name w gates drains} {
    global rows tracks cursor
    set yd [expr {$cursor - $w / 2.0 - 0.95 - 0.6 * [llength $gates]}]
    set cursor [expr {$yd - $w / 2.0 - 1.05 - 0.6 * [llength $drains]}]
    set top [expr {$yd + $w / 2.0}]
    set bottom [expr {$yd - $w / 2.0}]
    dict set rows $name [list $yd $top $bottom]
    set k 0
    foreach group $gates {
        foreach net $group { dict set tracks $name.g:$net [list [expr {$top + 1.1 + 0.6 * $k}] {} {}] }
        incr k
    }
    set k 0
    foreach group $drains {
        foreach net $group { dict set tracks $name:$net [list [expr {$bottom - 1.1 - 0.6 * $k}] {} {}] }
        incr k
    }
}

# read a row's heights
proc rowy {name what} {
    global rows
    lassign [dict get $rows $name] yd top bottom
    switch $what {
        centre { return $yd }
        top { return $top }
        tap { return [expr {$bottom - 0.53}] }
        tapbottom { return [expr {$bottom - 0.71}] }
    }
}

# stretch a track to x
proc reach {track x} {
    global tracks
    lassign [dict get $tracks $track] y x1 x2
    if {$x1 eq "" || $x < $x1} { set x1 $x }
    if {$x2 eq "" || $x > $x2} { set x2 $x }
    dict set tracks $track [list $y $x1 $x2]
    return $y
}

# drop Metal2 from a terminal to a track
proc strap {point track} {
    lassign $point x y
    set ty [reach $track $x]
    set lo [expr {min($y, $ty) - 0.25}]
    set hi [expr {max($y, $ty) + 0.25}]
    if {$hi - $lo < 0.75} {
        if {$ty > $y} { set hi [expr {$lo + 0.75}] } else { set lo [expr {$hi - 0.75}] }
    }
    rect m2 [expr {$x - 0.1}] $lo [expr {$x + 0.1}] $hi
    via2 $x $ty
}

# lift a gate pad through Via1 to a track
proc gatestrap {point track} {
    lassign $point x y
    set yv [expr {$y + 0.5}]
    rect m1 [expr {$x - 0.1}] $y [expr {$x + 0.1}] [expr {$yv + 0.15}]
    via1 $x $yv
    strap [list $x $yv] $track
}

# Join a gate to the column beside it in Metal1, clear of the next column.
proc gatetie {name g column} {
    lassign [terminal $name g $g] gx gy
    lassign [terminal $name d $column] cx cy
    rect m2 [expr {$cx - 0.1}] [expr {$cy - 0.3}] [expr {$cx + 0.1}] [expr {$cy + 0.45}]
    if {$cx < $gx} {
        rect m1 [expr {$cx - 0.15}] [expr {$gy - 0.9}] [expr {$cx + 0.6}] [expr {$gy + 0.1}]
    } else {
        rect m1 [expr {$cx - 0.6}] [expr {$gy - 0.9}] [expr {$cx + 0.15}] [expr {$gy + 0.1}]
    }
}

# Strap every column and gate of a device to its row's tracks. A column
# marked "-" is tied to the row's tap strip in Metal1; "" is left alone.
proc connect {name row columns gates} {
    set k 0
    foreach net $columns {
        set point [terminal $name d $k]
        if {$net eq "-"} {
            lassign $point x y
            rect m1 [expr {$x - 0.15}] [expr {[rowy $row tap] + 0.1}] [expr {$x + 0.15}] $y
        } elseif {$net ne ""} {
            strap $point $row:$net
        }
        incr k
    }
    set k 0
    foreach net $gates {
        if {$net ne ""} { gatestrap [terminal $name g $k] $row.g:$net }
        incr k
    }
}

# The generators put a device's origin 0.095 um above its diffusion centre.
proc mos {name gencell x row params columns gates} {
    set names [expr {[dict get $params nf] == 1 ? {D S G} : {D0 S1 G0}}]
    place $name $gencell $x [expr {[rowy $row centre] + 0.095}] [concat $params {botc 0 viagate 0}] $names
    connect $name $row $columns $gates
}

# draw a tap strip under a row, in its own well for PMOS
proc tap {row kind x1 x2} {
    set y1 [rowy $row tapbottom]
    set y2 [expr {$y1 + 0.36}]
    if {$kind eq "p"} {
        rect psd $x1 $y1 $x2 $y2
        rect psc [expr {$x1 + 0.07}] [expr {$y1 + 0.07}] [expr {$x2 - 0.07}] [expr {$y2 - 0.07}]
    } else {
        rect nwell [expr {$x1 - 0.24}] [expr {$y1 - 0.24}] [expr {$x2 + 0.24}] [expr {[rowy $row top] + 0.31}]
        rect nsd $x1 $y1 $x2 $y2
        rect nsc [expr {$x1 + 0.07}] [expr {$y1 + 0.07}] [expr {$x2 - 0.07}] [expr {$y2 - 0.07}]
    }
    rect m1 [expr {$x1 + 0.02}] [expr {$y1 + 0.02}] [expr {$x2 - 0.02}] [expr {$y2 - 0.02}]
}

# take a tap strip to a track in its row
proc tapstrap {row x track} {
    via1 $x [rowy $row tap]
    strap [list $x [rowy $row tap]] $row:$track
}

# Metal4 riser through the listed tracks; an item {x y} is a Metal2 point
# that gets its own Via2 and Via3, and a bare number is a Metal4 end.
proc riser {x items} {
    set ys {}
    foreach item $items {
        if {[string is double $item]} {
            lappend ys $item
        } elseif {[llength $item] == 2} {
            lassign $item px py
            via2 $px $py
            via3 $px $py
            lappend ys $py
        } else {
            set y [reach $item $x]
            via3 $x $y
            lappend ys $y
        }
    }
    rect m4 [expr {$x - 0.15}] [expr {[tcl::mathfunc::min {*}$ys] - 0.25}] \
        [expr {$x + 0.15}] [expr {[tcl::mathfunc::max {*}$ys] + 0.25}]
}

# give a tap strip a Metal2 point for a riser
proc tappoint {row x} {
    set y [rowy $row tap]
    via1 $x $y
    rect m2 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    return [list $x [rowy $row tap]]
}

# draw every track over the span it reached
proc draw_tracks {} {
    global tracks
    dict for {name t} $tracks {
        lassign $t y x1 x2
        if {$x1 eq ""} continue
        rect m3 [expr {$x1 - 0.25}] [expr {$y - 0.15}] [expr {$x2 + 0.25}] [expr {$y + 0.15}]
    }
}

# label a port on metal
proc pin {name index layer x y} {
    rect $layer [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    box values [ongrid [expr {$x - 0.1}]] [ongrid [expr {$y - 0.1}]] [ongrid [expr {$x + 0.1}]] [ongrid [expr {$y + 0.1}]]
    label $name FreeSans 0.2 0 0 0 c $layer
    port make $index
}

set cursor 0.0

# VDDA and VSSA rails, VSSA outside
set railv 35.3
set rails 36.8

# rows, top down
row A 4 {VBP} {TAIL {LP VBS LN} {CS1 CS2} {BTP BTN} {SP SN} VC}
row B 4 {{HOLDP HOLDN} VBPC VCMO {OUTP OUTN}} {VDDA VSSA CMC {OUTP OUTN} {LP LN} {FP FN}}
row C1 4 {INP INN {FP FN} VFREF} {FN FP TAIL {GP GN} {BTP BTN} {BDP BDN}}
row C2 4 {INP INN} {FN FP TAIL}

# leave a strip for the VFREF divider
set resistor1 [expr {$cursor - 0.8}]
set resistor2 [expr {$resistor1 - 1.7}]
set cursor [expr {$resistor2 - 0.8}]

row D1 3.6 {VBS} {FP FN}
row D2 3.6 {VBS} {FP FN}
row E 6 {{GP GN}} {{FP FN} {OUTP OUTN}}
row F 3.3 {{CMC VC} {BDP BDN}} {{FP FN} {GP GN} {OUTP OUTN CMC} {CLN CLP} CROSS}
row TN 0.5 {S1 S1B} {{OUTP OUTN} VCMO {MIDP MIDN} {HOLDP HOLDN} {CLN CLP}}
row TP 0.5 {S1B S1} {{OUTP OUTN} VCMO {MIDP MIDN} {HOLDP HOLDN}}

# current sources on VBP, one row in the VDDA well
# Twenty-three units sit at a 3 um pitch about M69, each drain on the
# column away from the axis.
proc bias {name drain} {
    global sources
    set x [expr {3.0 * ($sources - 11)}]
    set columns [expr {$sources <= 11 ? [list $drain -] : [list - $drain]}]
    mos $name sg13_lv_pmos $x A {w 4 l 2 nf 1} $columns {VBP}
    incr sources
}
set sources 0

# 4u by 2u, two unit sources a side, 2 uA into SP
bias XA2_XM1 SP
bias XA2_XM2 SP

# 4u by 2u, one unit as the booster pair's tail
bias XA1_XM40 BTP

# 4u by 2u, 1 uA per sense pair
bias XA1_XM33 CS1

# 4u by 2u, 3 uA load
bias XA1_XM27 LP
bias XA1_XM28 LP
bias XA1_XM29 LP

# 4u by 2u, tail, six unit sources for the 6 uA tail
bias XA1_XM1 TAIL
bias XA1_XM2 TAIL
bias XA1_XM3 TAIL

# 4u by 2u, two units into the VC diode, one into the sinks' diode
bias XA1_XM66 VC
bias XA1_XM69 VBS
bias XA1_XM67 VC

# mirror of the P side
bias XA1_XM4 TAIL
bias XA1_XM5 TAIL
bias XA1_XM6 TAIL
bias XA1_XM30 LN
bias XA1_XM31 LN
bias XA1_XM32 LN
bias XA1_XM34 CS2
bias XA1_XM41 BTN
bias XA2_XM3 SN
bias XA2_XM4 SN
tap A n [expr {-$railv - 0.15}] [expr {$railv + 0.15}]

# CMFB sense pairs, PMOS cascodes and auxiliary pair, each in its own well
# 1u by 2u, low VSG at 0.5 uA
mos XA1_XM35 sg13_lv_pmos -19.0 B {w 1 l 2 nf 1} {VSSA -} {OUTP}
mos XA1_XM36 sg13_lv_pmos -16.0 B {w 1 l 2 nf 1} {- CMC} {VCMO}
mos XA1_XM38 sg13_lv_pmos 16.0 B {w 1 l 2 nf 1} {CMC -} {VCMO}
mos XA1_XM37 sg13_lv_pmos 19.0 B {w 1 l 2 nf 1} {- VSSA} {OUTN}
tap B n -20.4 -14.6
tap B n 14.6 20.4

# 12u by 1u in three fingers, PMOS cascode, 3 uA
mos XA1_XM25 sg13_lv_pmos -9.5 B {w 4 l 1 nf 3} {OUTP LP OUTP LP} {VBPC VBPC VBPC}
mos XA1_XM26 sg13_lv_pmos 9.5 B {w 4 l 1 nf 3} {LN OUTN LN OUTN} {VBPC VBPC VBPC}
tap B n -12.2 -6.8
tap B n 6.8 12.2
tapstrap B -12.0 VDDA
tapstrap B 12.0 VDDA

# 8u by 1u in two fingers, small gate area for low hold leakage
mos XA2_XM5 sg13_lv_pmos -2.8 B {w 4 l 1 nf 2} {FP - FP} {HOLDP HOLDP}
mos XA2_XM6 sg13_lv_pmos 2.8 B {w 4 l 1 nf 2} {FN - FN} {HOLDN HOLDN}
tap B n -4.4 -1.2
tap B n 1.2 4.4

# input pair, M7 (A) and M8 (B) 80u by 1u in 20 fingers of 4u each, weak
# inversion at 3 uA for gm near 85 uS, body on VDDA
# Two rows of ten finger pairs form a common centroid. A dummy finger at
# each end has its gate and both columns on TAIL.
foreach {rowname pattern} {C1 ABBAABBAAB C2 BAABBAABBA} {
    set columns [list TAIL]
    set gates [list ""]
    foreach unit [split $pattern ""] {
        lappend columns TAIL [expr {$unit eq "A" ? "FN" : "FP"}]
        set gate [expr {$unit eq "A" ? "INP" : "INN"}]
        lappend gates $gate $gate
    }
    lappend columns TAIL TAIL
    lappend gates ""
    mos XA1_PAIR_$rowname sg13_lv_pmos 0 $rowname {w 4 l 1 nf 22} $columns $gates
    gatetie XA1_PAIR_$rowname 0 0
    gatetie XA1_PAIR_$rowname 21 22
    tap $rowname n [expr {-$railv - 0.15}] [expr {$railv + 0.15}]
}

# booster pairs beside the input pair, in its VDDA well
# 8u by 1u in two fingers each, the booster pair senses FP against VFREF
# M42 (gate on FP) takes the inner two fingers and M60 (gate on VFREF) the
# outer two, so both share one centroid. M43 and M61 mirror them on FN.
mos XA1_BOOST_P sg13_lv_pmos -24.0 C1 {w 4 l 1 nf 4} {BDP BTP GP BTP BDP} {VFREF FP FP VFREF}
mos XA1_BOOST_N sg13_lv_pmos 24.0 C1 {w 4 l 1 nf 4} {BDN BTN GN BTN BDN} {VFREF FN FN VFREF}

# VFREF divider, rhigh 0.5u by 60u, 160 kohm each, halves VC
# The two bars run side by side along the strip, R1 above R2. VC enters R1
# at the right end, both join in VFREF at the left end, and R2 leaves to
# VSSA at the right end.
set resend 30.28
place XA1_XR1 rhigh 0 $resistor1 {w 0.5 l 60 guard 0 bar 0} {} 90
place XA1_XR2 rhigh 0 $resistor2 {w 0.5 l 60 guard 0 bar 0} {} 90
rect m2 [expr {-$resend - 0.15}] $resistor2 [expr {-$resend + 0.15}] $resistor1
rect m2 $resend [expr {$resistor2 - 0.15}] $rails [expr {$resistor2 + 0.15}]

# folding sinks on VBS, FP (A) and FN (B) units in two rows
# 3.6u by 6u, seven unit sinks a side, 21.6 um2 each keeps their share of
# Vos1 small and the long channel keeps their output conductance low at fast
# D1 runs ABB, M70, AAB and D2 runs ABBABAAB at a 7 um pitch. Each row is
# its own mirror image with A and B swapped and holds as many A units as B
# units, so the FP and FN centroids meet on the axis between the rows, and
# their second moments along the rows are equal.
# M70 on the axis is the same unit as a diode, so the sinks track it at
# every corner.
set sinks {
    D1 {XA1_XM9 FP XA1_XM15 FN XA1_XM16 FN XA1_XM70 VBS XA1_XM10 FP XA1_XM11 FP XA1_XM17 FN}
    D2 {XA1_XM12 FP XA1_XM18 FN XA1_XM19 FN XA1_XM13 FP XA1_XM20 FN XA1_XM14 FP XA1_XM46 FP XA1_XM47 FN}
}
foreach {rowname units} $sinks {
    set count [expr {[llength $units] / 2}]
    set k 0
    foreach {name drain} $units {
        set x [expr {7.0 * ($k - ($count - 1) / 2.0)}]
        if {$drain eq "VBS"} {
            set columns {"" -}
        } else {
            set columns [expr {$x < 0 ? [list - $drain] : [list $drain -]}]
        }
        mos $name sg13_lv_nmos $x $rowname {w 3.6 l 6 nf 1} $columns {VBS}
        incr k
    }
    tap $rowname p [expr {-$rails - 0.15}] [expr {$rails + 0.15}]
}

# tie M70's gate to its drain
gatetie XA1_XM70 0 0

# NMOS cascodes, 24u by 2u in four fingers, wide, weak inversion at 3 uA
mos XA1_XM23 sg13_lv_nmos -5.5 E {w 6 l 2 nf 4} {OUTP FP OUTP FP OUTP} {GP GP GP GP}
mos XA1_XM24 sg13_lv_nmos 5.5 E {w 6 l 2 nf 4} {OUTN FN OUTN FN OUTN} {GN GN GN GN}

# 0.5u by 4u clamps hold GP one VT above OUTP, so the booster leaves no
# rail to slew back from after clipping; the long L keeps their leak off GP
mos XA1_XM44 sg13_lv_nmos -13.5 E {w 0.5 l 4 nf 1} {"" OUTP} {GP}
mos XA1_XM45 sg13_lv_nmos 13.5 E {w 0.5 l 4 nf 1} {OUTN ""} {GN}
gatetie XA1_XM44 0 0
gatetie XA1_XM45 0 1
tap E p [expr {-$rails - 0.15}] [expr {$rails + 0.15}]

# output clamp diodes, XMCP left and XMCN right, drains outside
# 0.5u by 10u, holds the clipped swing near 0.35 V
mos XMCP sg13_lv_nmos -5.6 F {w 0.5 l 10 nf 1} {OUTP ""} {""}
mos XMCN sg13_lv_nmos 5.6 F {w 0.5 l 10 nf 1} {CLN OUTN} {""}
gatetie XMCP 0 0
gatetie XMCN 0 1

# Cross CLP over the axis on a short track of its own, so that CLP and CLN
# run out on one height and couple alike to the outputs and to S1B.
strap [terminal XMCP d 1] F:CROSS
set y [reach F:CROSS 1.3]
via2 1.3 $y
strap [list 1.3 $y] F:CLP

# CMFB share, M21, M58 and M73 in series as one three-finger stack from FP,
# mirrored by M22, M59 and M74 from FN
# 3.3u by 0.5u segments keep M39's short-channel threshold, so the share is
# 1.1 times the CMC current at every corner
# The inner columns are CP1 and CP2 (CN1 and CN2) and need no strap.
mos XA1_SHARE_P sg13_lv_nmos -12.8 F {w 3.3 l 0.5 nf 3} {FP "" "" -} {CMC CMC CMC}
mos XA1_SHARE_N sg13_lv_nmos 12.8 F {w 3.3 l 0.5 nf 3} {- "" "" FN} {CMC CMC CMC}

# booster mirror loads, 1u by 2u, output drives GP (GN)
# The diodes M62 and M64 sit outside, M63 and M65 inside.
mos XA1_MIRROR_P sg13_lv_nmos -17.3 F {w 1 l 2 nf 2} {"" - GP} {BDP BDP}
mos XA1_MIRROR_N sg13_lv_nmos 17.3 F {w 1 l 2 nf 2} {GN - ""} {BDN BDN}
gatetie XA1_MIRROR_P 0 0
gatetie XA1_MIRROR_N 1 2

# 1u by 0.5u CMC diode, small so the CMC pole sits above the CM crossover in blanking
mos XA1_XM39 sg13_lv_nmos -21.5 F {w 1 l 0.5 nf 1} {CMC -} {CMC}

# 1u by 3u VC diode, long so its VGS follows the sinks' threshold over
# process and temperature
mos XA1_XM68 sg13_lv_nmos 22.1 F {w 1 l 3 nf 1} {- ""} {VC}
gatetie XA1_XM68 0 1
tap F p [expr {-$rails - 0.15}] [expr {$rails + 0.15}]

# S1 T-switches, middle node parked on VCMO while open
# NMOS 0.5u by 0.13u, minimum L leaks least here (halo), narrow for little
# charge injection and junction leakage
# PMOS 0.5u by 0.3u, passes 0.5 to 0.9 V where the NMOS fades; L = 0.3u cuts
# off-state leakage about fivefold at ff and 105 C
set switches {
    XS1PO -8.0 OUTP MIDP S1 S1B   XS1PH -5.5 MIDP HOLDP S1 S1B   XS1PM -3.0 MIDP VCMO S1B S1
    XS1NM 3.0 VCMO MIDN S1B S1    XS1NH 5.5 HOLDN MIDN S1 S1B    XS1NO 8.0 MIDN OUTN S1 S1B
}
foreach {name x a b on off} $switches {
    mos ${name}_XM1 sg13_lv_nmos $x TN {w 0.5 l 0.13 nf 1} [list $a $b] [list $on]
    mos ${name}_XM2 sg13_lv_pmos $x TP {w 0.5 l 0.3 nf 1} [list $b $a] [list $off]
}

# output clamp switches on S1B, XMSN left and XMSP right, each on the far
# side from its diode
# 0.5u by 0.5u, small, as they pass only the clamp's current
mos XMSN sg13_lv_nmos -13.0 TN {w 0.5 l 0.5 nf 1} {CLN OUTP} {S1B}
mos XMSP sg13_lv_nmos 13.0 TN {w 0.5 l 0.5 nf 1} {OUTN CLP} {S1B}
tap TN p [expr {-$rails - 0.15}] [expr {$rails + 0.15}]
tap TP n [expr {-$railv - 0.15}] [expr {$railv + 0.15}]

# CM compensation, 6.3 um square cap_cmim (about 60 fF) from each output to
# VSSA, beside the switches, sets the CM crossover in blanking
# Centre them on the NMOS switch row, because their top plates couple the
# outputs onto the hold capacitors' top plates when they sit lower.
set compx 29.35
set compy [rowy TN centre]
set compside 6.3
place XA1_XC6 cap_cmim [expr {-$compx}] $compy [list w $compside l $compside]
place XA1_XC7 cap_cmim $compx $compy [list w $compside l $compside]

# booster compensation, 6.3 um square cap_cmim (about 60 fF) from GP and GN
# to VSSA, above the cascode row where the GP and GN risers pass
set boosty [rowy E centre]
place XA1_XC8 cap_cmim [expr {-$compx}] $boosty [list w $compside l $compside]
place XA1_XC9 cap_cmim $compx $boosty [list w $compside l $compside]

# hold capacitors, 2 pF each, and A2's degeneration resistor between them
# 36.4 um square cap_cmim for 2 pF, top plate on the hold node
set captop [expr {$cursor - 1.0}]
set capy [expr {$captop - 18.8}]
place XCHP cap_cmim -21.8 $capy {w 36.4 l 36.4}
place XCHN cap_cmim 21.8 $capy {w 36.4 l 36.4}

# rhigh 0.5u by 11u, four in series, sets gm2 near 12 uS
# The bars at the ends join them into one chain from SP to SN.
set resy [expr {$captop - 0.6 - 5.78}]
foreach {name x} {XA2_XR1 -2.55 XA2_XR2 -0.85 XA2_XR3 0.85 XA2_XR4 2.55} {
    place $name rhigh $x $resy {w 0.5 l 11 guard 0 bar 0}
}
set restop [expr {$resy + 5.78}]
set resbottom [expr {$resy - 5.78}]
rect m2 -2.65 [expr {$resbottom - 0.15}] -0.75 [expr {$resbottom + 0.15}]
rect m2 -0.95 [expr {$restop - 0.15}] 0.95 [expr {$restop + 0.15}]
rect m2 0.75 [expr {$resbottom - 0.15}] 2.65 [expr {$resbottom + 0.15}]

# Leave the top plate in TopMetal1 and step down to Metal4 through an
# island of Metal5 above the bottom plate.
proc topplate {x} {
    global captop
    set y [expr {$captop + 1.4}]
    rect m6 [expr {$x - 1.0}] [expr {$captop - 2.0}] [expr {$x + 1.0}] [expr {$y + 0.82}]
    rect m5 [expr {$x - 0.5}] [expr {$y - 0.5}] [expr {$x + 0.5}] [expr {$y + 0.5}]
    rect via5 [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]
    rect via4 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    rect m4 [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}]
    return $y
}

# Take a compensation capacitor's top plate to an island at x and its
# bottom plate to the VSSA rail at the outer edge.
proc compplates {side y island} {
    global compx compside rails
    set x [expr {$island * $side}]
    set edge [expr {($compx - 1.0) * $side}]
    rect m6 [expr {min($x, $edge) - 0.8}] [expr {$y - 1.0}] [expr {max($x, $edge) + 0.8}] [expr {$y + 1.0}]
    rect m5 [expr {$x - 0.5}] [expr {$y - 0.5}] [expr {$x + 0.5}] [expr {$y + 0.5}]
    rect via5 [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]
    rect via4 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    rect m4 [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}]
    set rail [expr {$rails * $side}]
    set plate [expr {($compx + $compside / 2.0 - 0.4) * $side}]
    rect m5 [expr {min($rail, $plate) - 0.5}] [expr {$y - 1.0}] [expr {max($rail, $plate) + 0.5}] [expr {$y + 1.0}]
    foreach tab [list [expr {$y - 0.4}] [expr {$y + 0.4}]] {
        rect m4 [expr {$rail - 0.15}] [expr {$tab - 0.25}] [expr {$rail + 0.15}] [expr {$tab + 0.25}]
        rect via4 [expr {$rail - 0.1}] [expr {$tab - 0.1}] [expr {$rail + 0.1}] [expr {$tab + 0.1}]
    }
}

# Join a bottom plate to a VDDA rail through a tab of Metal5 above the
# capacitor, because Via4 may not land under the MIM.
proc bottomplate {x top} {
    global captop
    rect m5 [expr {$x - 1.5}] [expr {$captop - 0.5}] [expr {$x + 1.5}] [expr {$captop + 1.6}]
    rect m4 [expr {$x - 0.15}] [expr {$captop + 0.2}] [expr {$x + 0.15}] $top
    foreach y [list [expr {$captop + 0.5}] [expr {$captop + 1.1}]] {
        rect via4 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    }
}

# Metal4 risers between rows
riser 0.0 {A:TAIL C1:TAIL C2:TAIL}
riser -0.9 {B:FP C1.g:FP C1:FP C2:FP D1:FP D2:FP E:FP F:FP}
riser 0.9 {B:FN C1.g:FN C1:FN C2:FN D1:FN D2:FN E:FN F:FN}
riser -1.7 {A:VBS D1.g:VBS D2.g:VBS}
riser -2.55 [list A:SP [tappoint B -2.55] [list -2.55 $restop]]
riser 2.55 [list A:SN [tappoint B 2.55] [list 2.55 $restop]]
riser -4.5 [list B.g:HOLDP TN:HOLDP TP:HOLDP [topplate -4.5]]
riser 4.5 [list B.g:HOLDN TN:HOLDN TP:HOLDN [topplate 4.5]]
riser -7.5 {B:OUTP B.g:OUTP E:OUTP F:OUTP TN:OUTP TP:OUTP}
riser 7.5 {B:OUTN B.g:OUTN E:OUTN F:OUTN TN:OUTN TP:OUTN}
riser -6.6 {TN:MIDP TP:MIDP}
riser 6.6 {TN:MIDN TP:MIDN}

# cross each clamp path over to its switch
riser -14.5 {F:CLN TN:CLN}
riser 14.5 {F:CLP TN:CLP}

# Run a VCMO riser between each output and its hold node, so that the
# output's swing does not couple onto the stored offset.
riser -5.6 {B.g:VCMO TN:VCMO TP:VCMO}
riser 5.6 {B.g:VCMO TN:VCMO TP:VCMO}
riser -11.0 {A:LP B:LP}
riser 11.0 {A:LN B:LN}
riser -18.5 [list A:CS1 [tappoint B -18.5]]
riser 18.5 [list A:CS2 [tappoint B 18.5]]
riser -22.0 {C1:GP E.g:GP F:GP}
riser 22.0 {C1:GN E.g:GN F:GN}
riser -26.0 {B:CMC F.g:CMC F:CMC}
riser -28.5 {A:BTP C1:BTP}
riser 28.5 {A:BTN C1:BTN}
riser -29.3 {C1:BDP F.g:BDP}
riser 29.3 {C1:BDN F.g:BDN}
riser [expr {-$resend}] [list C1.g:VFREF [list [expr {-$resend}] $resistor1]]
riser $resend [list A:VC [list $resend $resistor1] F.g:VC]
riser -16.5 {C1.g:INP C2.g:INP}
riser 16.5 {C1.g:INN C2.g:INN}
riser -23.3 [list TN:OUTP $compy]
riser 23.3 [list TN:OUTN $compy]
compplates -1 $compy 23.3
compplates 1 $compy 23.3
compplates -1 $boosty 22.0
compplates 1 $boosty 22.0

# Take both switch phases up on both sides, so that each hold node sees
# the same clock coupling.
riser -10.0 {TN.g:S1 TP.g:S1}
riser -10.9 {TN.g:S1B TP.g:S1B}
riser 10.0 {TN.g:S1B TP.g:S1B}
riser 10.9 {TN.g:S1 TP.g:S1}

# supply rails, VDDA inside VSSA on both sides
foreach side {-1 1} {
    set x [expr {$railv * $side}]
    riser $x [list [tappoint A $x] B:VDDA [tappoint C1 $x] [tappoint C2 $x] [tappoint TP $x]]
    bottomplate $x [rowy TP tap]
    set x [expr {$rails * $side}]
    set items [list B:VSSA [tappoint D1 $x] [tappoint D2 $x] [tappoint E $x] [tappoint F $x] [tappoint TN $x] [expr {$compy - 0.4}]]
    if {$side > 0} { lappend items [list $x $resistor2] }
    riser $x $items
}
draw_tracks

# ports
pin VDDA 1 m4 [expr {-$railv}] [rowy A tap]
pin VSSA 2 m4 [expr {-$rails}] [rowy D1 tap]
pin INP 3 m4 -16.5 [lindex [dict get $tracks C1.g:INP] 0]
pin INN 4 m4 16.5 [lindex [dict get $tracks C1.g:INN] 0]
pin OUTP 5 m4 -7.5 [lindex [dict get $tracks E:OUTP] 0]
pin OUTN 6 m4 7.5 [lindex [dict get $tracks E:OUTN] 0]
pin HOLDP 7 m4 -4.5 [lindex [dict get $tracks TP:HOLDP] 0]
pin HOLDN 8 m4 4.5 [lindex [dict get $tracks TP:HOLDN] 0]
pin S1 9 m4 -10.0 [lindex [dict get $tracks TN.g:S1] 0]
pin S1B 10 m4 10.0 [lindex [dict get $tracks TN.g:S1B] 0]
lassign [dict get $tracks A.g:VBP] y x1 x2
pin VBP 11 m3 $x1 $y
lassign [dict get $tracks B.g:VBPC] y x1 x2
pin VBPC 12 m3 $x1 $y

# VBN and VBNC reach no device in A1, so their labels sit on stubs of Metal3.
set y [expr {[rowy A top] + 2.0}]
foreach {name index x} {VBN 13 -27.0 VBNC 14 -29.0} {
    rect m3 [expr {$x - 0.15}] [expr {$y - 0.3}] [expr {$x + 0.15}] [expr {$y + 0.3}]
    pin $name $index m3 $x $y
}
pin VCMO 15 m4 -5.6 [lindex [dict get $tracks B.g:VCMO] 0]

# check the top cell and write it
select top cell
drc catchup
set errors 0
foreach {cell count} [join [drc listall count]] {
    if {$cell eq "kiezo_core"} { set errors $count }
}
puts "kiezo_core: $errors Magic DRC errors in the top cell"
writeall force
gds write kiezo_core_magic.gds
quit -noprompt
