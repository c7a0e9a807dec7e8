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
proc place {name gencell x y params {names {}}} {
    global devices
    set cell [magic::gencell_makecell sg13g2::$gencell {*}$params]
    set terminals [labels $cell $names]
    select top cell
    box values [ongrid $x] [ongrid $y] [ongrid $x] [ongrid $y]
    getcell $cell child 0 0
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

# rows, top down
row A 4 {VBP} {TAIL {LP LN} {CS1 CS2} {GP GN} {SP SN}}
row B 4 {{HOLDP HOLDN} VBPC VCMO {OUTP OUTN}} {VDDA VSSA CMC {OUTP OUTN} {LP LN} {FP FN}}
row C1 4 {INP INN} {FN FP}
row C2 4 {INP INN} {FN FP}
row D 4 {VBN CMC {FP FN}} {FP FN {GP GN} CMC}
row E 6 {{GP GN}} {{FP FN} {OUTP OUTN}}
row TN 0.5 {S1 S1B} {{OUTP OUTN} VCMO {MIDP MIDN} {HOLDP HOLDN}}
row TP 0.5 {S1B S1} {{OUTP OUTN} VCMO {MIDP MIDN} {HOLDP HOLDN}}

# current sources on VBP, one row in the VDDA well
proc bias {name drain w l} {
    global sources
    set x [expr {-28.5 + 3.0 * $sources}]
    set columns [expr {$sources < 10 ? [list $drain -] : [list - $drain]}]
    mos $name sg13_lv_pmos $x A [list w $w l $l nf 1] $columns {VBP}
    incr sources
}
set sources 0

# 4u by 2u, two unit sources a side, 2 uA into SP
bias XA2_XM1 SP 4 2
bias XA2_XM2 SP 4 2

# 2u by 2u, half unit, 0.5 uA booster load
bias XA1_XM40 GP 2 2

# 4u by 2u, 1 uA per sense pair
bias XA1_XM33 CS1 4 2

# 4u by 2u, 3 uA load
bias XA1_XM27 LP 4 2
bias XA1_XM28 LP 4 2
bias XA1_XM29 LP 4 2

# 4u by 2u, tail, six unit sources for the 6 uA tail
bias XA1_XM1 TAIL 4 2
bias XA1_XM2 TAIL 4 2
bias XA1_XM3 TAIL 4 2
bias XA1_XM4 TAIL 4 2
bias XA1_XM5 TAIL 4 2
bias XA1_XM6 TAIL 4 2

# mirror of the P side
bias XA1_XM30 LN 4 2
bias XA1_XM31 LN 4 2
bias XA1_XM32 LN 4 2
bias XA1_XM34 CS2 4 2
bias XA1_XM41 GN 2 2
bias XA2_XM3 SN 4 2
bias XA2_XM4 SN 4 2
tap A n -31.65 31.65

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
# inversion at 3 uA for gm near 85 uS
# Two rows of ten finger pairs form a common centroid. A dummy finger at
# each end has its gate and outer column on TAIL.
foreach {rowname pattern} {C1 ABBAABBAAB C2 BAABBAABBA} {
    set columns [list -]
    set gates [list ""]
    foreach unit [split $pattern ""] {
        lappend columns - [expr {$unit eq "A" ? "FN" : "FP"}]
        set gate [expr {$unit eq "A" ? "INP" : "INN"}]
        lappend gates $gate $gate
    }
    lappend columns - -
    lappend gates ""
    mos XA1_PAIR_$rowname sg13_lv_pmos 0 $rowname {w 4 l 1 nf 22} $columns $gates
    gatetie XA1_PAIR_$rowname 0 0
    gatetie XA1_PAIR_$rowname 21 22
    tap $rowname n -15.6 15.6
}

# folding sinks on VBN, FP and FN units interleaved
# 2u by 2u, six unit sinks a side, the CMFB share adds about 2 uA
set sinks {XA1_XM9 FP XA1_XM15 FN XA1_XM16 FN XA1_XM10 FP XA1_XM11 FP XA1_XM17 FN
           XA1_XM18 FN XA1_XM12 FP XA1_XM13 FP XA1_XM19 FN XA1_XM20 FN XA1_XM14 FP}
set i 0
foreach {name drain} $sinks {
    set x [expr {-16.5 + 3.0 * $i}]
    set columns [expr {$i < 6 ? [list $drain -] : [list - $drain]}]
    mos $name sg13_lv_nmos $x D {w 2 l 2 nf 1} $columns {VBN}
    incr i
}

# 2.5u by 0.5u, CMFB share of the sink, 2.5 times CMC; 0.5u keeps the gate load on CMC small
mos XA1_XM21 sg13_lv_nmos -19.6 D {w 2.5 l 0.5 nf 1} {FP -} {CMC}
mos XA1_XM22 sg13_lv_nmos 19.6 D {w 2.5 l 0.5 nf 1} {- FN} {CMC}

# 8u by 2u in two fingers, cascode regulation, its VGS sets FP near 0.17 V
mos XA1_XM42 sg13_lv_nmos -23.5 D {w 4 l 2 nf 2} {GP - GP} {FP FP}
mos XA1_XM43 sg13_lv_nmos 23.5 D {w 4 l 2 nf 2} {GN - GN} {FN FN}

# 1u by 0.5u CMC diode, small so the CMC pole sits above the CM crossover in blanking
mos XA1_XM39 sg13_lv_nmos -27.5 D {w 1 l 0.5 nf 1} {CMC -} {CMC}
tap D p -33.15 33.15

# NMOS cascodes, 24u by 2u in four fingers, wide, weak inversion at 3 uA
mos XA1_XM23 sg13_lv_nmos -5.5 E {w 6 l 2 nf 4} {OUTP FP OUTP FP OUTP} {GP GP GP GP}
mos XA1_XM24 sg13_lv_nmos 5.5 E {w 6 l 2 nf 4} {OUTN FN OUTN FN OUTN} {GN GN GN GN}

# 0.5u by 4u clamps hold GP one VT above OUTP, so the booster leaves no
# rail to slew back from after clipping; the long L keeps their leak off GP
mos XA1_XM44 sg13_lv_nmos -13.5 E {w 0.5 l 4 nf 1} {"" OUTP} {GP}
mos XA1_XM45 sg13_lv_nmos 13.5 E {w 0.5 l 4 nf 1} {OUTN ""} {GN}
gatetie XA1_XM44 0 0
gatetie XA1_XM45 0 1
tap E p -33.15 33.15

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
tap TN p -33.15 33.15
tap TP n -31.65 31.65

# CM compensation, 6.3 um square cap_cmim (about 60 fF) from each output to
# VSSA, beside the switches
set compy [expr {([rowy TN centre] + [rowy TP centre]) / 2.0}]
place XA1_XC6 cap_cmim -28.0 $compy {w 6.3 l 6.3}
place XA1_XC7 cap_cmim 28.0 $compy {w 6.3 l 6.3}

# hold capacitors, 2 pF each, and A2's degeneration resistor between them
# 36.4 um square cap_cmim for 2 pF, top plate on the hold node
set captop [expr {$cursor - 1.0}]
set capy [expr {$captop - 18.8}]
place XCHP cap_cmim -21.8 $capy {w 36.4 l 36.4}
place XCHN cap_cmim 21.8 $capy {w 36.4 l 36.4}

# rhigh 0.5u by 44u, four in series, sets gm2 near 3.5 uS
# The bars at the ends join them into one chain from SP to SN.
set resy [expr {$captop - 0.6 - 22.28}]
foreach {name x} {XA2_XR1 -2.55 XA2_XR2 -0.85 XA2_XR3 0.85 XA2_XR4 2.55} {
    place $name rhigh $x $resy {w 0.5 l 44 guard 0 bar 0}
}
set restop [expr {$resy + 22.28}]
set resbottom [expr {$resy - 22.28}]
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
proc compplates {side} {
    global compy
    set x [expr {23.3 * $side}]
    set edge [expr {27.0 * $side}]
    rect m6 [expr {min($x, $edge) - 0.8}] [expr {$compy - 1.0}] [expr {max($x, $edge) + 0.8}] [expr {$compy + 1.0}]
    rect m5 [expr {$x - 0.5}] [expr {$compy - 0.5}] [expr {$x + 0.5}] [expr {$compy + 0.5}]
    rect via5 [expr {$x - 0.31}] [expr {$compy - 0.31}] [expr {$x + 0.31}] [expr {$compy + 0.31}]
    rect via4 [expr {$x - 0.1}] [expr {$compy - 0.1}] [expr {$x + 0.1}] [expr {$compy + 0.1}]
    rect m4 [expr {$x - 0.15}] [expr {$compy - 0.25}] [expr {$x + 0.15}] [expr {$compy + 0.25}]
    set rail [expr {33.0 * $side}]
    rect m5 [expr {min($rail, 31.0 * $side) - 0.5}] [expr {$compy - 1.0}] [expr {max($rail, 31.0 * $side) + 0.5}] [expr {$compy + 1.0}]
    foreach y [list [expr {$compy - 0.4}] [expr {$compy + 0.4}]] {
        rect m4 [expr {$rail - 0.15}] [expr {$y - 0.25}] [expr {$rail + 0.15}] [expr {$y + 0.25}]
        rect via4 [expr {$rail - 0.1}] [expr {$y - 0.1}] [expr {$rail + 0.1}] [expr {$y + 0.1}]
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
riser 0.0 [list A:TAIL [tappoint C1 0.0] [tappoint C2 0.0]]
riser -0.9 {B:FP C1:FP C2:FP D.g:FP D:FP E:FP}
riser 0.9 {B:FN C1:FN C2:FN D.g:FN D:FN E:FN}
riser -2.55 [list A:SP [tappoint B -2.55] [list -2.55 $restop]]
riser 2.55 [list A:SN [tappoint B 2.55] [list 2.55 $restop]]
riser -4.5 [list B.g:HOLDP TN:HOLDP TP:HOLDP [topplate -4.5]]
riser 4.5 [list B.g:HOLDN TN:HOLDN TP:HOLDN [topplate 4.5]]
riser -7.5 {B:OUTP B.g:OUTP E:OUTP TN:OUTP TP:OUTP}
riser 7.5 {B:OUTN B.g:OUTN E:OUTN TN:OUTN TP:OUTN}
riser -6.6 {TN:MIDP TP:MIDP}
riser 6.6 {TN:MIDN TP:MIDN}

# Run a VCMO riser between each output and its hold node, so that the
# output's swing does not couple onto the stored offset.
riser -5.6 {B.g:VCMO TN:VCMO TP:VCMO}
riser 5.6 {B.g:VCMO TN:VCMO TP:VCMO}
riser -11.0 {A:LP B:LP}
riser 11.0 {A:LN B:LN}
riser -18.5 [list A:CS1 [tappoint B -18.5]]
riser 18.5 [list A:CS2 [tappoint B 18.5]]
riser -22.0 {A:GP D:GP E.g:GP}
riser 22.0 {A:GN D:GN E.g:GN}
riser -26.0 {B:CMC D.g:CMC D:CMC}
riser -16.5 {C1.g:INP C2.g:INP}
riser 16.5 {C1.g:INN C2.g:INN}
riser -23.3 [list TN:OUTP $compy]
riser 23.3 [list TN:OUTN $compy]
compplates -1
compplates 1
# Take both switch phases up on both sides, so that each hold node sees
# the same clock coupling.
riser -10.0 {TN.g:S1 TP.g:S1}
riser -10.9 {TN.g:S1B TP.g:S1B}
riser 10.0 {TN.g:S1B TP.g:S1B}
riser 10.9 {TN.g:S1 TP.g:S1}

# supply rails, VDDA inside VSSA on both sides
foreach side {-1 1} {
    set x [expr {31.5 * $side}]
    riser $x [list [tappoint A $x] B:VDDA [tappoint TP $x]]
    bottomplate $x [rowy TP tap]
    set x [expr {33.0 * $side}]
    riser $x [list B:VSSA [tappoint D $x] [tappoint E $x] [tappoint TN $x] [expr {$compy - 0.4}]]
}
draw_tracks

# ports
pin VDDA 1 m4 -31.5 [rowy A tap]
pin VSSA 2 m4 -33.0 [rowy D tap]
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
lassign [dict get $tracks D.g:VBN] y x1 x2
pin VBN 13 m3 $x1 $y
# VBNC reaches no device in A1, so its label sits on a stub of Metal3.
set y [expr {[rowy A top] + 2.0}]
rect m3 -29.15 [expr {$y - 0.3}] -28.85 [expr {$y + 0.3}]
pin VBNC 14 m3 -29.0 $y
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
