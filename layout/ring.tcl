# =====================================================================
# ring.tcl : dcell, dbuf and the ring core drawn in Magic (IHP SG13G2)
# =====================================================================
#
# magic -dnull -noconsole -rcfile <kit magicrc> layout/ring.tcl
# writes build/layout/{dcell,dbuf,ddum_c,ddum_b,ring}.mag and
# {dcell,dbuf,ring}.gds (make layout).
#
# Cell style. Gates are vertical poly on a 0.41 um column grid: even
# columns hold source and drain contacts, odd columns gates, so every
# terminal has a column of its own for a vertical via and wire. The
# nMOS strip sits on the track side of a cell, the pMOS strip beyond
# it in the n-well; a drain column joins both strips in Metal1. Each
# cell has two rails, A on the left (columns 0 to 6) and B mirrored on
# the right (6 to 12); rail A's pull-down gate is the left input.
#
# Core. Two rows of stages, the lower row flipped about the core's
# centre line, where the two rows' dcells share their vdda rail and
# n-well; each row's dbuf sits beyond its dcell, the two facing each
# other with their landings. The loop visits positions 0..4 left to
# right in the upper row and 5..8 right to left in the lower row, half
# a pitch in, holding stages 0 4 8 3 7 2 6 1 5: each feed-forward wire
# spans one pitch and each direct wire two (reference paper, Section
# 2.3). Stages 1 3 5 7 are drawn with rail A as their n rail, so every
# direct pair and every feed-forward pair joins rail A to rail A and B
# to B: each stage inverts its pair in place, and the ring's one
# crossing (stage 8 into stage 0) is drawn like every other pair. The
# pairs run on Metal3 tracks over the dcells, between their centre-side
# pads and the dbufs (no separate channel); dcell terminals reach them
# on Metal2, dbuf terminals on Metal4, and the pairs that join the two
# rows cross the dcells on Metal4 columns between their ends. A dbuf's
# outputs leave its drain columns beside the reset gates, not beside its
# inputs: side by side, an input and its inverted output wire would
# couple as a Miller capacitance. Shorted dummy rails close each row.

set out [file normalize [lindex [concat $argv build/layout] end]]
if {[info exists ::env(RING_OUT)]} { set out $::env(RING_OUT) }
file mkdir $out
cd $out
foreach f [glob -nocomplain *.mag] { file delete $f }

# ---------------------------------------------------------------------
# geometry (um)
# ---------------------------------------------------------------------
set G  0.41          ;# column pitch: M2/M3/M4 pitch, gate pitch 0.82
set P  5.43          ;# cell pitch: 12 columns + contact ends + 0.21 space
set Y0 1.145         ;# nMOS strip edge above the vss rail [0, 0.30]
# track pitch: 0.60 um, the widest that keeps the core within 32 x 24 um
# with nine tracks a row; channel cores used 0.41 and 0.82, tracks over
# the cells 0.82 and 0.53 (docs/notes/ring-layout-extraction.md)
set TP [expr {[info exists ::env(RING_TP)] ? $::env(RING_TP) : 0.60}]

proc um {v} { return [format %.3fum $v] }
# transform for the top level: x' = x, y' = $::fy * y + $::oy
set ::fy 1; set ::oy 0; set ::ox 0
proc R {layer x1 y1 x2 y2} {
    set ya [expr {$::fy * $y1 + $::oy}]; set yb [expr {$::fy * $y2 + $::oy}]
    set xa [expr {$x1 + $::ox}]; set xb [expr {$x2 + $::ox}]
    if {$ya > $yb} { set t $ya; set ya $yb; set yb $t }
    box [um $xa] [um $ya] [um $xb] [um $yb]
    paint $layer
}
proc col {c} { return [expr {$c * $::G}] }

# one transistor strip: dir 1 grows up from edge y (nMOS), -1 down (pMOS)
# sd: {col height ...}; gates: {col width ...}
proc strip {diff cont dir y sd gates} {
    foreach {c h} $sd {
        set x [col $c]
        R $diff [expr {$x-0.15}] $y [expr {$x+0.15}] [expr {$y+$dir*$h}]
        R $cont [expr {$x-0.08}] [expr {$y+$dir*0.07}] [expr {$x+0.08}] [expr {$y+$dir*($h-0.07)}]
    }
    foreach {c w} $gates {
        set x [col $c]
        R $diff [expr {$x-0.26}] $y [expr {$x+0.26}] [expr {$y+$dir*$w}]
    }
    foreach {c w} $gates {
        set x [col $c]
        R poly [expr {$x-0.065}] [expr {$y-$dir*0.10}] [expr {$x+0.065}] [expr {$y+$dir*($w+0.18)}]
        R poly [expr {$x-0.15}] [expr {$y-$dir*0.10}] [expr {$x+0.15}] [expr {$y-$dir*0.40}]
        R pc [expr {$x-0.08}] [expr {$y-$dir*0.17}] [expr {$x+0.08}] [expr {$y-$dir*0.33}]
        R m1 [expr {$x-0.105}] [expr {$y-$dir*0.12}] [expr {$x+0.105}] [expr {$y-$dir*0.665}]
    }
}
# a via landing 0.52 beyond a strip edge: stack of v1 (and v2 v3). A
# drain's vias sit 0.25 inside the strip instead, so that no two vias of
# neighbouring columns face each other at 0.22 um (Magic would read such
# cuts back from GDS as one contact array); its metal reaches the same
# landing level as a gate's.
proc landing {c y dir {top m2} {drain 0}} {
    set x [col $c]; set yc [expr {$y - $dir*0.52}]
    if {$drain} {
        set yv [expr {$y + $dir*0.25}]
        set ya [expr {$yc - $dir*0.145}]; set yf [expr {$yv + $dir*0.145}]
    } else {
        # metal above Metal1 reaches 0.6 um back over the strip (minimum area)
        set yv $yc
        set ya [expr {$yc - $dir*0.145}]; set yf [expr {$yc + $dir*0.60}]
    }
    R m1 [expr {$x-0.105}] [expr {$yv-0.145}] [expr {$x+0.105}] [expr {$yv+0.145}]
    R m1 [expr {$x-0.105}] [expr {$yc-0.145}] [expr {$x+0.105}] [expr {$yc+0.145}]
    R m2 [expr {$x-0.10}] $ya [expr {$x+0.10}] $yf
    R v1 [expr {$x-0.10}] [expr {$yv-0.10}] [expr {$x+0.10}] [expr {$yv+0.10}]
    if {$top eq "m4"} {
        R m3 [expr {$x-0.10}] $ya [expr {$x+0.10}] $yf
        R m4 [expr {$x-0.10}] $ya [expr {$x+0.10}] $yf
        R v2 [expr {$x-0.10}] [expr {$yv-0.10}] [expr {$x+0.10}] [expr {$yv+0.10}]
        R v3 [expr {$x-0.10}] [expr {$yv-0.10}] [expr {$x+0.10}] [expr {$yv+0.10}]
    }
    return $yv
}
proc label_at {name layer x y} {
    box [um [expr {$x+$::ox}]] [um [expr {$::fy*$y+$::oy}]] [um [expr {$x+$::ox}]] [um [expr {$::fy*$y+$::oy}]]
    label $name c $layer
    port make
}

# ---------------------------------------------------------------------
# a cell: two rails; spec gives the strips and what each terminal does
#   wn, wp   widest nMOS / pMOS
#   nsd ngt  nMOS contacts {col height} and gates {col width}
#   psd pgt  pMOS likewise
#   ndrain   drain columns (joined to the pMOS drain above)
#   nsrc psrc  source columns (to vss / vdda)
#   nland    track-side landings {col name}; pland pMOS-side {col name}
# returns the pMOS strip's far edge y2
# ---------------------------------------------------------------------
proc rails {name wn wp nsd ngt psd pgt ndrain nsrc psrc nland pland ntop pmini} {
    global Y0 P
    load $name -silent
    select top cell; erase *
    set y2 [expr {$Y0 + $wn + 0.62 + $wp}]
    set xl -0.18; set xr [expr {$P - 0.18}]
    # vss rail on a p-tap, vdda rail on an n-tap in the n-well
    R ptap $xl 0 $xr 0.30
    R ptapc [expr {$xl+0.10}] 0.07 [expr {$xr-0.10}] 0.23
    R m1 $xl 0 $xr 0.30
    set yv [expr {$y2 + 0.845}]
    R nwell -0.46 [expr {$Y0+$wn+0.31}] [expr {$P-0.46+0.52}] [expr {$yv+0.54}]
    R ntap $xl $yv $xr [expr {$yv+0.30}]
    R ntapc [expr {$xl+0.10}] [expr {$yv+0.07}] [expr {$xr-0.10}] [expr {$yv+0.23}]
    R m1 $xl $yv $xr [expr {$yv+0.30}]
    strip ndiff ndc 1 $Y0 $nsd $ngt
    strip pdiff pdc -1 $y2 $psd $pgt
    foreach c $nsrc {
        R m1 [expr {[col $c]-0.08}] 0.15 [expr {[col $c]+0.08}] [expr {$Y0+$wn-0.02}]
    }
    foreach c $psrc {
        R m1 [expr {[col $c]-0.08}] [expr {$y2-$wp+0.02}] [expr {[col $c]+0.08}] [expr {$yv+0.15}]
    }
    foreach c $ndrain {
        R m1 [expr {[col $c]-0.08}] [expr {$Y0-0.42}] [expr {[col $c]+0.08}] [expr {$y2+0.42}]
    }
    # each rail's two drain columns joined in the gap between the strips
    set yg [expr {($Y0 + $wn + $y2 - $wp) / 2}]
    foreach {a b} $ndrain {
        R m1 [expr {[col $a]-0.08}] [expr {$yg-0.08}] [expr {[col $b]+0.08}] [expr {$yg+0.08}]
    }
    foreach {c pin} $nland {
        # ntop: the landings' top metal, or {metal columns}: only those
        # columns stack to it, the others stay on Metal2
        set top [lindex $ntop 0]
        if {[llength $ntop] > 1 && $c ni [lindex $ntop 1]} { set top m2 }
        set yc [landing $c $Y0 1 $top [expr {$c in $ndrain}]]
        if {$pin ne ""} { label_at $pin m2 [col $c] $yc }
    }
    foreach {c pin} $pland {
        set yc [landing $c $y2 -1 m2 [expr {$c in $ndrain}]]
        if {$pin ne ""} { label_at $pin m2 [col $c] $yc }
    }
    # pd gates joined on a Metal3 track over their landings
    label_at vss m1 [expr {$P/2}] 0.15
    label_at vdda m1 [expr {$P/2}] [expr {$yv+0.15}]
    if {$pmini eq ""} { return $y2 }
    set ypd [expr {$y2 + 0.52}]
    set pl [expr {[info exists ::pdlayer] ? $::pdlayer : "m3"}]
    R $pl [expr {[col [lindex $pmini 0]]-0.145}] [expr {$ypd-0.10}] [expr {[col [lindex $pmini end]]+0.145}] [expr {$ypd+0.10}]
    foreach c $pmini {
        set x [col $c]
        R v2 [expr {$x-0.10}] [expr {$ypd-0.10}] [expr {$x+0.10}] [expr {$ypd+0.10}]
        if {$pl eq "m5"} {
            # stacked to Metal5: a Metal3 pad along the track, a Metal4
            # pad across it (minimum areas), clear of the rails' tracks
            R m3 [expr {$x-0.36}] [expr {$ypd-0.10}] [expr {$x+0.36}] [expr {$ypd+0.10}]
            R m4 [expr {$x-0.10}] [expr {$ypd-0.145}] [expr {$x+0.10}] [expr {$ypd+0.575}]
            R v3 [expr {$x-0.10}] [expr {$ypd-0.10}] [expr {$x+0.10}] [expr {$ypd+0.10}]
            R v4 [expr {$x-0.10}] [expr {$ypd-0.10}] [expr {$x+0.10}] [expr {$ypd+0.10}]
        }
    }
    label_at pd $pl [col [lindex $pmini 0]] $ypd
    return $y2
}

# dcell: rail A columns 0..6 (drain 0 4, source 2 6), rail B 6..12
# nMOS gates: in 1 11 (1.0), ff 3 9 (1.0), reset low 5 7 (0.15)
# pMOS gates: load 1 11 (1.0, gate pd), reset high 3 9 (0.15)
set dc_y2 [rails dcell 1.0 1.0 \
    {0 1.0 2 1.0 4 1.0 6 0.30 8 1.0 10 1.0 12 1.0} \
    {1 1.0 3 1.0 5 0.15 7 0.15 9 1.0 11 1.0} \
    {0 1.0 2 1.0 4 0.30 8 0.30 10 1.0 12 1.0} \
    {1 1.0 3 0.15 9 0.15 11 1.0} \
    {0 4 8 12} {2 6 10} {2 10} \
    {0 outp 12 outn 1 inn 3 ffn 5 rlp 7 rln 9 ffp 11 inp} \
    {3 rhpb 9 rhnb 1 "" 11 ""} m2 {1 11}]
save dcell

# dbuf: nMOS in 1 11 (1.2), reset low 3 9 (0.15); pMOS cross-coupled
# 1 11 (1.0, gate the other rail), load 3 9 (0.5, gate pd), reset high
# 5 7 (0.15); rail A drains 0 4, rail B 8 12
set ::pdlayer m5
set db_y2 [rails dbuf 1.2 1.0 \
    {0 1.2 2 1.2 4 0.30 8 0.30 10 1.2 12 1.2} \
    {1 1.2 3 0.15 9 0.15 11 1.2} \
    {0 1.0 2 1.0 4 0.50 6 0.30 8 0.50 10 1.0 12 1.0} \
    {1 1.0 3 0.5 5 0.15 7 0.15 9 0.5 11 1.0} \
    {0 4 8 12} {2 10} {2 6 10} \
    {4 "" 8 "" 1 inn 3 rlp 9 rln 11 inp} \
    {4 "" 8 "" 1 "" 11 "" 5 rhpb 7 rhnb 3 "" 9 ""} {m4 {1 11 4 8}} {3 9}]
# cross-coupling on two Metal3 tracks: oa (rail A's drains, B's gate)
# over the pMOS strip, ob (rail B's drains, A's gate) beyond the pd track
proc track {y cols} {
    set xs {}; foreach c $cols { lappend xs [col $c] }
    set xs [lsort -real $xs]
    R m3 [expr {[lindex $xs 0]-0.145}] [expr {$y-0.10}] [expr {[lindex $xs end]+0.145}] [expr {$y+0.10}]
    foreach x $xs { R v2 [expr {$x-0.10}] [expr {$y-0.10}] [expr {$x+0.10}] [expr {$y+0.10}] }
}
proc stub2 {c y1 y2} {
    set x [col $c]
    R m2 [expr {$x-0.10}] [expr {min($y1,$y2)-0.145}] [expr {$x+0.10}] [expr {max($y1,$y2)+0.145}]
}
set yoa [expr {$db_y2 + 0.11}]
set yob [expr {$db_y2 + 0.93}]
foreach c {4 11} { stub2 $c [expr {$db_y2+0.52}] $yoa }
foreach c {8 1} { stub2 $c [expr {$db_y2+0.52}] $yob }
unset ::pdlayer
track $yoa {4 11}
track $yob {8 1}
label_at outp m3 [col 4] $yoa
label_at outn m3 [col 8] $yob
save dbuf

# a dummy rail for a row's end: nMOS and pMOS strips of two gates
# each, every terminal on its supply, so each device is shorted
proc dummy {name wn wp} {
    global Y0 G
    set ::P 2.15
    set y2 [rails $name $wn $wp {0 1.0 2 1.0 4 1.0} {1 1.0 3 1.0} \
        {0 1.0 2 1.0 4 1.0} {1 1.0 3 1.0} {} {0 2 4} {0 2 4} {} {} m2 {}]
    set ::P 5.43
    foreach c {1 3} {
        R m1 [expr {[col $c]-0.105}] 0.15 [expr {[col $c]+0.105}] [expr {$Y0-0.12}]
        R m1 [expr {[col $c]-0.105}] [expr {$y2+0.12}] [expr {[col $c]+0.105}] [expr {$y2+0.99}]
    }
    save $name
    return $y2
}
dummy ddum_c 1.0 1.0
dummy ddum_b 1.2 1.0

puts "dcell y2 $dc_y2 dbuf y2 $db_y2"

# =====================================================================
# the ring core
# =====================================================================

load ring -silent
select top cell; erase *

set order {0 4 8 3 7 2 6 1 5}           ;# stage at each loop position
set flipped {1 3 5 7}                   ;# stages drawn with rail A = n
set XL 2.7                              ;# x of position 0's column 0
set dcv [expr {$dc_y2 + 0.995 + 0.17}]  ;# the rows' dcell vdda rails, 0.04 apart
set ylc [expr {$dcv - ($Y0 - 0.52)}]    ;# dcell track-side landings, row y
# ring.sp's reset nets per stage: rlp rhpb rln rhnb
proc dc_reset {s} {
    if {$s <= 3} { return {vss rstb rst vdda} }
    if {$s <= 7} { return {rst vdda rst vdda} }
    return {rst vdda vss rstb}
}
proc db_reset {s} {
    if {$s <= 3} { return {vss rstb rst vdda} }
    return {rst vdda vss rstb}
}
proc pos_of {s} { return [lsearch $::order $s] }
proc row_of {k} { return [expr {$k <= 4 ? 1 : -1}] }
proc slot_x {k} {
    if {$k <= 4} { return [expr {$::XL + $k*$::P}] }
    return [expr {$::XL + (8.5 - $k)*$::P}]
}

# track terminals: net -> {row x kind}, kind c (dcell, Metal2) or b (dbuf, Metal4)
array set term {}
proc addterm {net row x kind} { lappend ::term($net) [list $row $x $kind] }

foreach s {0 1 2 3 4 5 6 7 8} {
    set k [pos_of $s]; set r [row_of $k]; set X [slot_x $k]
    set f [expr {$s in $flipped}]
    set n1 [expr {($s+1)%9}]; set n4 [expr {($s+4)%9}]
    set k1 [pos_of $n1]; set k4 [pos_of $n4]
    set X1 [slot_x $k1]; set X4 [slot_x $k4]
    # dcell output pairs: own drains, own buffer's inputs, next stage's inputs
    addterm doa$s $r [expr {$X+[col 0]}] c
    addterm doa$s $r [expr {$X+[col 1]}] b
    addterm doa$s [row_of $k1] [expr {$X1+[col 1]}] c
    addterm dob$s $r [expr {$X+[col 12]}] c
    addterm dob$s $r [expr {$X+[col 11]}] b
    addterm dob$s [row_of $k1] [expr {$X1+[col 11]}] c
    # buffer output pairs: own drains, feed-forward inputs four stages on
    addterm boa$s $r [expr {$X+[col 4]}] b
    addterm boa$s [row_of $k4] [expr {$X4+[col 3]}] c
    addterm bob$s $r [expr {$X+[col 8]}] b
    addterm bob$s [row_of $k4] [expr {$X4+[col 9]}] c
    # reset-low gates on rst
    lassign [dc_reset $s] rlp rhpb rln rhnb
    set rl [expr {$f ? [list $rln $rlp] : [list $rlp $rln]}]
    if {[lindex $rl 0] eq "rst"} { addterm rst $r [expr {$X+[col 5]}] c }
    if {[lindex $rl 1] eq "rst"} { addterm rst $r [expr {$X+[col 7]}] c }
    lassign [db_reset $s] rlp rhpb rln rhnb
    set rl [expr {$f ? [list $rlp $rln] : [list $rln $rlp]}]
    if {[lindex $rl 0] eq "rst"} { addterm rst $r [expr {$X+[col 3]}] b }
    if {[lindex $rl 1] eq "rst"} { addterm rst $r [expr {$X+[col 9]}] b }
}

# nets that join the two rows cross the rows' dcells on a Metal4 column
# inside the core, between their terminals in the two rows; rst joins the
# same way. A column keeps 0.41 um from the Metal4 stubs of dbuf
# landings that reach deeper than its own tracks, and from the others.
proc tracks {row} {
    set iv {}
    foreach net [array names ::term] {
        set xs {}
        foreach t $::term($net) { if {[lindex $t 0] == $row} { lappend xs [lindex $t 1] } }
        if {$xs eq ""} continue
        lappend iv [list [expr {[tcl::mathfunc::min {*}$xs]-0.145}] [expr {[tcl::mathfunc::max {*}$xs]+0.145}] $net]
    }
    set ends {}; set out {}
    foreach i [lsort -real -index 0 $iv] {
        lassign $i a b net
        set t 0
        while {$t < [llength $ends] && [lindex $ends $t] + 0.21 > $a} { incr t }
        if {$t == [llength $ends]} { lappend ends $b } else { lset ends $t $b }
        lappend out $net $t $a $b
    }
    return [list [llength $ends] $out]
}
# track t of a row lies ytrack(t) from the centre line
set ylo 1.6
proc ytrack {t} {
    if {[info exists ::env(RING_TORDER)]} { return [expr {$::ytop - $t*$::TP}] }
    return [expr {$::ylo + $t*$::TP}]
}
array set base [array get term]
set joins {}
foreach net [lsort [array names term]] {
    set rows {}; foreach t $term($net) { lappend rows [lindex $t 0] }
    if {[llength [lsort -unique $rows]] == 2} { lappend joins $net }
}
# fixed Metal4: the pd and rstb columns at the left end
set fixed [list [expr {$XL - 0.55}] [expr {$XL - 0.96}]]
set ::WSEP [expr {[info exists ::env(RING_WSEP)] ? $::env(RING_WSEP) : 0.0}]
array set wx {}
for {set pass 0} {$pass < 40} {incr pass} {
    array unset term; array set term [array get base]
    foreach net $joins {
        if {[info exists wx($net)]} { addterm $net 1 $wx($net) w; addterm $net -1 $wx($net) w }
    }
    set ntp 0
    foreach r {1 -1} {
        lassign [tracks $r] n asg
        foreach {net t a b} $asg { set tk($net,$r) $t }
        set ntp [expr {max($ntp, $n)}]
    }
    set ytop [expr {$ylo + ($ntp-1)*$TP}]
    set moved 0
    foreach net $joins {
        foreach r {1 -1} {
            set xs {}
            foreach t $base($net) { if {[lindex $t 0] == $r} { lappend xs [lindex $t 1] } }
            set lo($r) [tcl::mathfunc::min {*}$xs]; set hi($r) [tcl::mathfunc::max {*}$xs]
        }
        # Metal4 that this net's column must clear
        if {![info exists seen($net)]} { set seen($net) {} }
        set busy [concat $fixed $seen($net)]
        foreach {n2 x2} [array get wx] { if {$n2 ne $net} { lappend busy $x2 } }
        set own {}
        foreach {n2 x2} [array get wx] { if {$n2 ne $net} { lappend busy $x2 } }
        foreach n2 [array names base] {
            foreach t $base($n2) {
                lassign $t r x kind
                if {$kind ne "b"} continue
                if {$n2 eq $net} { lappend own $x; continue }
                if {![info exists tk($net,$r)] || ![info exists tk($n2,$r)] || [ytrack $tk($n2,$r)] < [ytrack $tk($net,$r)] + 0.50} {
                    lappend busy $x; lappend seen($net) $x
                }
            }
        }
        # other row-joining columns are kept 1 um off where possible:
        # they run side by side across both dcells
        set best ""; set cost 1e9
        for {set x [expr {$XL - 0.5}]} {$x < $XL + 5*$P} {set x [expr {$x + 0.05}]} {
            set ok 1
            foreach b $busy { if {abs($x - $b) < 0.43} { set ok 0; break } }
            foreach {n2 x2} [array get wx] {
                if {$n2 ne $net && abs($x - $x2) < $::WSEP} { set ok 0; break }
            }
            foreach b $own { if {abs($x - $b) > 0.01 && abs($x - $b) < 0.43} { set ok 0; break } }
            if {!$ok} continue
            set c 0
            foreach r {1 -1} { set c [expr {$c + max(0, $lo($r) - $x) + max(0, $x - $hi($r))}] }
            if {$c < $cost - 1e-6} { set cost $c; set best $x }
        }
        if {$best eq ""} { error "no Metal4 column for $net" }
        if {![info exists wx($net)] || abs($wx($net) - $best) > 1e-6} { set wx($net) $best; incr moved }
    }
    if {!$moved} break
}
if {$moved} { error "row-joining columns did not settle" }
set wrap {}
foreach net $joins { lappend wrap $net $wx($net) }
puts "row-joining columns: $wrap"
lassign [tracks 1] nt_top asg_top
lassign [tracks -1] nt_bot asg_bot
set nt [expr {max($nt_top, $nt_bot)}]
# tracks run over the dcell from 1.6 um off the centre line (clear of
# its pMOS-side Metal2 pads) toward the dbuf; the dbuf sits on the
# dcell's vss rail or, with more tracks, far enough out that its
# landings' Metal3 clears the last track
set ylo 1.6
set ytop [expr {$ylo + ($nt-1)*$TP}]
set Yb [expr {max($dcv - 0.30, $ytop + 0.145 + 0.21 - ($Y0 - 0.52 - 0.145))}]
puts "tracks $nt (top $nt_top, bottom $nt_bot), dbuf origin $Yb"

# ---------------------------------------------------------------------
# cells: upper row dcell flipped, its vss rail toward the dbuf above it;
# the lower row its mirror image about y = 0
# ---------------------------------------------------------------------
proc place {cell X Y flip} {
    if {$flip} { getcell $cell v child 0 0 parent [um $X] [um $Y]
    } else { getcell $cell child 0 0 parent [um $X] [um $Y] }
}
foreach k {0 1 2 3 4 5 6 7 8} {
    set X [slot_x $k]; set r [row_of $k]
    place dcell $X [expr {$r*$dcv}] [expr {$r == 1}]
    place dbuf $X [expr {$r*$Yb}] [expr {$r == -1}]
}
# dummy rails at each row's two ends, their rails abutting the stages'
foreach {r xa xb} [list 1 [slot_x 0] [expr {[slot_x 4]+$P}] -1 [slot_x 8] [expr {[slot_x 5]+$P}]] {
    foreach X [list [expr {$xa - 2.15}] $xb] {
        place ddum_c $X [expr {$r*$dcv}] [expr {$r == 1}]
        place ddum_b $X [expr {$r*$Yb}] [expr {$r == -1}]
    }
    # the dcell and dbuf vss rails joined into one where they are too close
    # to stand apart; farther apart, nothing lies between them under the
    # tracks (a Metal1 plane there adds to every track)
    if {$Yb > $dcv - 0.30 + 1e-6 && $Yb < $dcv + 0.30} {
        set ya [expr {$r*($dcv - 0.30)}]; set yb [expr {$r*($Yb + 0.30)}]
        R ptap [expr {$xa - 2.33}] [expr {min($ya,$yb)}] [expr {$xb + 1.97}] [expr {max($ya,$yb)}]
        R m1 [expr {$xa - 2.33}] [expr {min($ya,$yb)}] [expr {$xb + 1.97}] [expr {max($ya,$yb)}]
    }
}

# ---------------------------------------------------------------------
# track wiring
# ---------------------------------------------------------------------
set ::ox 0; set ::fy 1; set ::oy 0
proc vwire {layer x y1 y2} {
    R $layer [expr {$x-0.10}] [expr {min($y1,$y2)-0.145}] [expr {$x+0.10}] [expr {max($y1,$y2)+0.145}]
}
proc via {v x y} { R $v [expr {$x-0.10}] [expr {$y-0.10}] [expr {$x+0.10}] [expr {$y+0.10}] }
set ylb [expr {$Yb + $Y0 - 0.52}]
foreach {row asg} [list 1 $asg_top -1 $asg_bot] {
    foreach {net t a b} $asg {
        set y [expr {$row*[ytrack $t]}]
        # at least 0.72 um long (Metal3 minimum area)
        if {$b - $a < 0.72} { set m [expr {($a+$b)/2}]; set a [expr {$m-0.36}]; set b [expr {$m+0.36}] }
        R m3 $a [expr {$y-0.10}] $b [expr {$y+0.10}]
        foreach tm $term($net) {
            lassign $tm r x kind
            if {$r != $row} continue
            if {$kind eq "c"} { vwire m2 $x [expr {$row*$ylc}] $y; via v2 $x $y }
            if {$kind eq "b"} {
                if {$net eq "rst"} {
                    # the dbuf's reset-gate landings stop at Metal2
                    set y1 [expr {$row*($ylb-0.145)}]; set y2 [expr {$row*($ylb+0.60)}]
                    foreach m {m3 m4} { R $m [expr {$x-0.10}] [expr {min($y1,$y2)}] [expr {$x+0.10}] [expr {max($y1,$y2)}] }
                    via v2 $x [expr {$row*$ylb}]; via v3 $x [expr {$row*$ylb}]
                }
                vwire m4 $x [expr {$row*$ylb}] $y; via v3 $x $y
            }
            if {$kind eq "w"} { via v3 $x $y }
        }
        set ytrk($net,$row) $y
    }
}
foreach {net x} $wrap {
    vwire m4 $x $ytrk($net,1) $ytrk($net,-1)
}
set xrst [lindex $wrap [expr {[lsearch $wrap rst]+1}]]

# ---------------------------------------------------------------------
# reset ties: reset-low gates on vss through Metal1 to the cell's vss
# rail; reset-high gates on vdda through Metal1 to its vdda rail, or on
# rstb through Metal2 to an rstb line (dcell: over its pMOS strip;
# dbuf: beyond its vdda rail)
# ---------------------------------------------------------------------
set ydc_rstb [expr {$dc_y2 + 0.11}]
set ydb_rstb [expr {$db_y2 + 1.34}]
proc inst {X r cell} {
    # set the transform of one placed cell
    set ::ox $X
    if {$cell eq "dcell"} { set ::oy [expr {$r*$::dcv}]; set ::fy [expr {-$r}]
    } else { set ::oy [expr {$r*$::Yb}]; set ::fy $r }
}
proc tie_low {c} {
    R m1 [expr {[col $c]-0.105}] 0.15 [expr {[col $c]+0.105}] [expr {$::Y0-0.60}]
}
proc tie_high {c y2 net yline} {
    if {$net eq "vdda"} {
        R m1 [expr {[col $c]-0.105}] [expr {$y2+0.60}] [expr {[col $c]+0.105}] [expr {$y2+0.99}]
    } else {
        stub2 $c [expr {$y2+0.52}] $yline
        R v2 [expr {[col $c]-0.10}] [expr {$yline-0.10}] [expr {[col $c]+0.10}] [expr {$yline+0.10}]
    }
}
# a cell's reset gates: q holds the low and high gates of rails A and B;
# a low gate on vss is tied down at its column in low, a high gate at its
# column in high, to vdda or to the rstb line
proc reset_ties {q low high y2 yline} {
    if {[lindex $q 0] eq "vss"} { tie_low [lindex $low 0] }
    if {[lindex $q 2] eq "vss"} { tie_low [lindex $low 1] }
    tie_high [lindex $high 0] $y2 [lindex $q 1] $yline
    tie_high [lindex $high 1] $y2 [lindex $q 3] $yline
}
foreach s {0 1 2 3 4 5 6 7 8} {
    set k [pos_of $s]; set r [row_of $k]; set X [slot_x $k]
    set f [expr {$s in $flipped}]
    lassign [dc_reset $s] rlp rhpb rln rhnb
    if {$f} { set q [list $rln $rhnb $rlp $rhpb] } else { set q [list $rlp $rhpb $rln $rhnb] }
    inst $X $r dcell
    reset_ties $q {5 7} {3 9} $dc_y2 $ydc_rstb
    lassign [db_reset $s] rlp rhpb rln rhnb
    if {$f} { set q [list $rlp $rhpb $rln $rhnb] } else { set q [list $rln $rhnb $rlp $rhpb] }
    inst $X $r dbuf
    reset_ties $q {3 9} {5 7} $db_y2 $ydb_rstb
    # the buffer's outputs leave on Metal4 to the core's edge: rail A
    # from its oa track at column 10, rail B from ob at column 2, clear
    # of the reset ties' Metal2 at columns 5 and 7
    set edge [expr {$db_y2 + 1.75}]
    foreach {c yt name} [list 10 [expr {$db_y2+0.11}] [expr {$f ? "b_p$s" : "b_n$s"}] \
                             2 [expr {$db_y2+0.93}] [expr {$f ? "b_n$s" : "b_p$s"}]] {
        R v3 [expr {[col $c]-0.10}] [expr {$yt-0.10}] [expr {[col $c]+0.10}] [expr {$yt+0.10}]
        R m4 [expr {[col $c]-0.10}] [expr {$yt-0.145}] [expr {[col $c]+0.10}] $edge
        label_at $name m4 [col $c] [expr {$edge-0.10}]
    }
}
set ::ox 0; set ::fy 1; set ::oy 0

# ---------------------------------------------------------------------
# lines along each row: pd and rstb on Metal3 (the dbufs' pd on
# Metal5, over their pd tracks), vss and vdda rails on
# Metal1, all joined beyond the left end (pd, rstb on Metal4 columns,
# vss and vdda on Metal2 columns over the rails' Metal1 extensions)
# ---------------------------------------------------------------------
set xl0 [expr {$XL - 0.55}]
set xpd $xl0; set xrstb [expr {$xl0 - $G}]
set xvss [expr {$xl0 - 2*$G}]; set xvdd [expr {$xl0 - 3*$G}]
set xend [expr {[slot_x 4] + $P}]
set ypd_c [expr {$dcv - ($dc_y2 + 0.52)}]
set yrb_c [expr {$dcv - $ydc_rstb}]
set ypd_b [expr {$Yb + $db_y2 + 0.52}]
set yrb_b [expr {$Yb + $ydb_rstb}]
foreach r {1 -1} {
    foreach {y x m} [list $ypd_c $xpd m3 $ypd_b $xpd m5 $yrb_c $xrstb m3 $yrb_b $xrstb m3] {
        R $m [expr {$x-0.145}] [expr {$r*$y-0.10}] [expr {$xend-0.50}] [expr {$r*$y+0.10}]
        via [expr {$m eq "m5" ? "v4" : "v3"}] $x [expr {$r*$y}]
    }
}
vwire m4 $xpd [expr {-$ypd_b}] $ypd_b
vwire m4 $xrstb [expr {-$yrb_b}] $yrb_b
# supply rails (Metal1) carried to the left supply columns; the two
# rows' dcell vdda rails, 0.04 um apart, are joined along their length
R nwell [expr {$XL-2.61}] -0.30 [expr {$XL+5*$P+2.21}] 0.30
R ntap [expr {$XL-2.33}] -0.05 [expr {$XL+5*$P+1.97}] 0.05
R m1 [expr {$XL-2.33}] -0.05 [expr {$XL+5*$P+1.97}] 0.05
set rails_vss [list [expr {$dcv - 0.15}] [expr {-$dcv + 0.15}] [expr {$Yb + 0.15}] [expr {-$Yb - 0.15}]]
set rails_vdd [list 0.17 [expr {$Yb + $db_y2 + 0.995}] [expr {-$Yb - $db_y2 - 0.995}]]
proc xrail {y} { return [expr {$y > 0 ? $::XL - 2.33 : [slot_x 8] - 2.33}] }
foreach y $rails_vss {
    R m1 [expr {$xvss-0.15}] [expr {$y-0.15}] [xrail $y] [expr {$y+0.15}]
    via v1 $xvss $y
}
foreach y $rails_vdd {
    R m1 [expr {$xvdd-0.15}] [expr {$y-0.15}] [xrail $y] [expr {$y+0.15}]
    via v1 $xvdd $y
}
vwire m2 $xvss [lindex $rails_vss 3] [lindex $rails_vss 2]
vwire m2 $xvdd [lindex $rails_vdd 2] [lindex $rails_vdd 1]
label_at vss m2 $xvss 0
label_at vdda m2 $xvdd 0
label_at pd m4 $xpd 0
label_at rstb m4 $xrstb 0
label_at rst m4 $xrst 0
save ring
select top cell
puts "ring bbox [box values]"
foreach c {dcell dbuf ring} { load $c; gds write $c.gds }
quit -noprompt
