# tail: the PMOS tail source, its replica, loop filter, FAST and PRE timers and preset switches
# (cells/tail.sch), drawn from the kit's Magic device generators.
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/tail.tcl
#   $PYTHON_EXE layout/markers.py build/layout/tail.gds build/layout/tail.gds
# Floor plan, bottom to top:
#   gate channel: one Metal3 track a net; Metal2 drops from every gate contact
#   device row:   every device in its own guard ring (P+ for NMOS and rppd, N+ in the well for
#                 PMOS), so every N+ area outside a well has a substrate tie within 3 um (LU.b)
#   drain channel: one Metal3 track a net; Metal2 drops from every source/drain strip,
#                 resistor end and guard ring
#   MIMs:         the cap_cmim units on Metal5/TopMetal1 over all of it, Metal4 down to the tracks
# Nets that reach both channels are joined by Metal4 links: the logic's at the left end, G and
# VDD beside the tail row. Ports are labels on their Metal3 tracks.
# Units: microns; the device generators put the cell centre at the middle of its bounding box.

drc off
snap internal
load tail -silent
box 0 0 0 0

proc r {v} { return [expr {round($v / 0.005) * 0.005}] }

proc rect {layer x1 y1 x2 y2} {
    box [r [expr {min($x1,$x2)}]] [r [expr {min($y1,$y2)}]] [r [expr {max($x1,$x2)}]] [r [expr {max($y1,$y2)}]]
    paint $layer
}

# a square via (or stack of contact type) of side s centred at x y
proc via {layer x y {s 0.36}} {
    rect $layer [expr {$x - $s/2}] [expr {$y - $s/2}] [expr {$x + $s/2}] [expr {$y + $s/2}]
}

# ---- placement ------------------------------------------------------------------------------------
# xcur: left edge of the next device's bounding box; devices sit centred on y = 0, 2.5 um apart
set xcur 20.0
set gap 2.5
set insts {}

proc place {name gen args} {
    global xcur gap insts center bbox
    box $xcur 0 $xcur 0
    magic::gencell sg13g2::$gen $name {*}$args
    select cell $name
    set b [box values]
    set cy [expr {([lindex $b 1] + [lindex $b 3]) / 2.0}]
    move s [r $cy]um
    select cell $name
    set b [box values]
    set bbox($name) $b
    set center($name) [list [expr {([lindex $b 0] + [lindex $b 2]) / 2.0}] [expr {([lindex $b 1] + [lindex $b 3]) / 2.0}]]
    set xcur [expr {[lindex $b 2] + $gap}]
    lappend insts $name
}

# pins: drain channel (top) and gate channel (bottom) connections, net -> list of {x y0 kind w}
proc pin {chan net x y0 {kind drop} {w 0.2}} {
    global pins
    lappend pins($chan,$net) [list [r $x] [r $y0] $kind $w]
}

# ring tie: a Metal1 stub out of the ring's left side, a via1 and a drop to the supply track
proc ring {name net} {
    global bbox center
    set x1 [lindex $bbox($name) 0]
    set cy [lindex $center($name) 1]
    # the ring's contact strip starts 0.38 inside the well's edge and is 0.16 wide
    rect metal1 [expr {$x1 - 0.7}] [expr {$cy - 0.2}] [expr {$x1 + 0.54}] [expr {$cy + 0.2}]
    via via1 [expr {$x1 - 0.5}] $cy
    pin top $net [expr {$x1 - 0.5}] $cy
}

# a MOS from the generator: gate contacts at the bottom only (the strips leave upwards), guard ring
# moved out to 0.65 um (set_y_to_guard: at the generator's own distance the ring's implant sits
# under 0.30 um from the gate end that has no contact, pSD.i and pSD.j), no via on the gate
# contact (its Metal2 pad came within 0.06 um of the strips' Metal2, M2.b): a Metal1 tongue
# below the contact carries the gate's via1 instead.
# sd: the net of each source/drain strip, left to right; gates: the net of each finger
proc mos {name type w l nf sd gates ringnet} {
    place $name sg13_lv_$type w $w l $l nf $nf guard 1 topc 0 botc 1 viagate 0 set_y_to_guard 0.65
    global center
    lassign $center($name) cx cy
    set p [expr {$l + 0.38}]
    # strip drops 0.4 um wide where the pitch leaves room (the tail row's 0.68 um: up to 0.8 mA a
    # strip at the ota's lowest output), else 0.2 um
    set wd [expr {$p >= 0.68 ? 0.4 : 0.2}]
    for {set i 0} {$i <= $nf} {incr i} {
        pin top [lindex $sd $i] [expr {$cx + ($i - $nf / 2.0) * $p}] [expr {$cy + 0.095}] drop $wd
    }
    set yg [expr {$cy - $w / 2.0 - 0.125}]
    set yv [expr {$yg - 0.3}]
    for {set k 0} {$k < $nf} {incr k} {
        set xk [expr {$cx + ($k + 0.5 - $nf / 2.0) * $p}]
        rect metal1 [expr {$xk - 0.13}] [expr {$yg + 0.08}] [expr {$xk + 0.13}] [expr {$yg - 0.45}]
        rect via1 [expr {$xk - 0.1}] [expr {$yv - 0.1}] [expr {$xk + 0.1}] [expr {$yv + 0.1}]
        rect metal2 [expr {$xk - 0.1}] [expr {$yv - 0.15}] [expr {$xk + 0.1}] [expr {$yv + 0.15}]
    }
    # each run of fingers on one net is joined by a Metal2 bar below the vias, which drops once
    # to the gate channel
    set yb [expr {$yv - 0.6}]
    set i 0
    while {$i < $nf} {
        set net [lindex $gates $i]
        set j $i
        while {$j + 1 < $nf && [lindex $gates [expr {$j + 1}]] eq $net} { incr j }
        set xa [expr {$cx + ($i + 0.5 - $nf / 2.0) * $p}]
        set xb [expr {$cx + ($j + 0.5 - $nf / 2.0) * $p}]
        if {$j > $i} {
            for {set k $i} {$k <= $j} {incr k} {
                set xk [expr {$cx + ($k + 0.5 - $nf / 2.0) * $p}]
                rect metal2 [expr {$xk - 0.1}] $yv [expr {$xk + 0.1}] $yb
            }
            rect metal2 [expr {$xa - 0.1}] [expr {$yb - 0.15}] [expr {$xb + 0.1}] [expr {$yb + 0.15}]
            pin bot $net [expr {($xa + $xb) / 2.0}] $yb
        } else {
            pin bot $net $xa $yv
        }
        set i [expr {$j + 1}]
    }
    ring $name $ringnet
}

# an rppd of nx equal segments (w 0.5, l each) in series: Metal1 bridges join the heads
# alternately at the bottom and top, so the ends are the first and last heads, both at the top
proc rppd {name l nx a b} {
    place $name rppd w 0.5 l $l nx $nx bar 0 guard 1 vias 0
    global center
    lassign $center($name) cx cy
    set yt [expr {$cy + $l / 2.0 + 0.28}]
    set ybt [expr {$cy - $l / 2.0 - 0.28}]
    for {set k 0} {$k < $nx - 1} {incr k} {
        set xk [expr {$cx + ($k - ($nx - 1) / 2.0) * 0.98}]
        set y [expr {$k % 2 == 0 ? $ybt : $yt}]
        rect metal1 [expr {$xk - 0.23}] [expr {$y - 0.145}] [expr {$xk + 0.98 + 0.23}] [expr {$y + 0.145}]
    }
    # vias only on the two ends (the generator's head vias leave Metal2 under its minimum area)
    foreach net [list $a $b] xe [list [expr {$cx - ($nx - 1) / 2.0 * 0.98}] [expr {$cx + ($nx - 1) / 2.0 * 0.98}]] {
        rect metal1 [expr {$xe - 0.23}] [expr {$yt - 0.145}] [expr {$xe + 0.23}] [expr {$yt + 0.3}]
        rect via1 [expr {$xe - 0.1}] [expr {$yt - 0.05}] [expr {$xe + 0.1}] [expr {$yt + 0.15}]
        rect metal2 [expr {$xe - 0.1}] [expr {$yt - 0.1}] [expr {$xe + 0.1}] [expr {$yt + 0.2}]
        pin top $net $xe [expr {$yt + 0.05}]
    }
    ring $name VSS
}

# ---- the device row, left to right in signal order --------------------------------------------
# EN inverter and the FAST timer (RT into CT1, MTR empties it, MI2 and MI3 square the edge)
mos MI1N nmos 0.5 0.13 1 {ENB VSS} {EN} VSS
mos MI1P pmos 1 0.13 1 {ENB VDD} {EN} VDD
rppd RT 29.5 8 EN TD
mos MTR nmos 1 0.13 1 {TD VSS} {ENB} VSS
mos MI2N nmos 0.5 0.13 1 {TDB VSS} {TD} VSS
mos MI2P pmos 1 0.13 1 {TDB VDD} {TD} VDD
mos MI3N nmos 0.5 0.13 1 {TDD VSS} {TDB} VSS
mos MI3P pmos 1 0.13 1 {TDD VDD} {TDB} VDD
# FAST = NOR(ENB, TDD) and FASTB
mos MN1N nmos 0.5 0.13 1 {FAST VSS} {ENB} VSS
mos MN2N nmos 0.5 0.13 1 {FAST VSS} {TDD} VSS
mos MN1P pmos 2 0.13 1 {NF1 VDD} {ENB} VDD
mos MN2P pmos 2 0.13 1 {FAST NF1} {TDD} VDD
mos MI4N nmos 0.5 0.13 1 {FASTB VSS} {FAST} VSS
mos MI4P pmos 1 0.13 1 {FASTB VDD} {FAST} VDD
# PRE timer (RP into CP1, MPR empties it) and PRE = NOR(ENB, PDD), PREB
rppd RP 24.5 8 EN PD1
mos MPR nmos 1 0.13 1 {PD1 VSS} {ENB} VSS
mos MI5N nmos 0.5 0.13 1 {PDB VSS} {PD1} VSS
mos MI5P pmos 1 0.13 1 {PDB VDD} {PD1} VDD
mos MI6N nmos 0.5 0.13 1 {PDD VSS} {PDB} VSS
mos MI6P pmos 1 0.13 1 {PDD VDD} {PDB} VDD
mos MO1N nmos 0.5 0.13 1 {PRE VSS} {ENB} VSS
mos MO2N nmos 0.5 0.13 1 {PRE VSS} {PDD} VSS
mos MO1P pmos 2 0.13 1 {NP1 VDD} {ENB} VDD
mos MO2P pmos 2 0.13 1 {PRE NP1} {PDD} VDD
mos MI7N nmos 0.5 0.13 1 {PREB VSS} {PRE} VSS
mos MI7P pmos 1 0.13 1 {PREB VDD} {PRE} VDD
# preset switches, next to the replica's drain RD: SRP1/SRP2 series pair with SPD at XP
mos SPD nmos 0.5 0.13 1 {XP VSS} {PREB} VSS
# two-finger and eight-finger switches drawn as single fingers side by side (netgen adds their
# widths): at a 0.51 or 0.58 um pitch the generator's gate contacts on one side are too close (M1.b)
mos SRP1a pmos 8 0.13 1 {XP G} {PREB} VDD
mos SRP1b pmos 8 0.13 1 {G XP} {PREB} VDD
mos SRP2a pmos 8 0.13 1 {XP RD} {PREB} VDD
mos SRP2b pmos 8 0.13 1 {RD XP} {PREB} VDD
mos SRN nmos 16 0.13 1 {RD G} {PRE} VSS
mos SRS nmos 8 0.13 1 {RD RS} {PRE} VSS
foreach k {0 1 2 3 4 5 6 7} {
    mos MPS$k nmos 6.5 0.2 1 [expr {$k % 2 ? {VSS RS} : {RS VSS}}] {VBN} VSS
}

# Tail row: MT (32 fingers) and MREP (8 fingers) interdigitated in one 42-finger device, 10 um
# fingers, one gate G. Strips 1, 3 .. 41 are VDD; each even strip 2 .. 40 is the drain of a finger
# pair: pairs 2, 7, 12, 17 of 0 .. 19 are the replica's (RD), spread evenly and mirror-symmetric
# about the row's centre, the other 16 the tail's (CT): the preset's 4:1 is the pair count.
# Fingers 0 and 41 are dummies (gate, source and drain at VDD) at the row's ends.
set sd {VDD VDD}
for {set k 2} {$k <= 40} {incr k} {
    if {$k % 2} { lappend sd VDD } else {
        lappend sd [expr {[lsearch {2 7 12 17} [expr {$k / 2 - 1}]] >= 0 ? "RD" : "CT"}]
    }
}
lappend sd VDD VDD
set gates [concat VDD [lrepeat 40 G] VDD]
mos MT pmos 10 0.3 42 $sd $gates VDD

# the filter beside the tail row, G short: MOFF, the FAST bypass SFN/SFP, then RF
mos MOFF pmos 0.5 2 1 {G VDD} {EN} VDD
mos SFN nmos 4 0.13 1 {VG G} {FAST} VSS
mos SFP pmos 8 0.13 1 {G VG} {FASTB} VDD
# RF: 3850 um as 100 segments of 38.5 um (netgen merges the series string into one rppd)
rppd RF 38.5 100 VG G
set xrow $xcur

# ---- channels and MIMs (top plate first, as the schematic; bottom plate on Metal5) -------------
set ytop -1e9
set ybot 1e9
foreach n $insts {
    set ytop [expr {max($ytop, [lindex $bbox($n) 3])}]
    set ybot [expr {min($ybot, [lindex $bbox($n) 1])}]
}
# channel tracks: {net width}; tracks 0.6 um apart
set toptracks {{VSS 2.0} {VDD 2.0} {CT 2.0} {G 0.4} {VG 0.4} {RD 0.4} {RS 0.4} {XP 0.4} {EN 0.4}
    {ENB 0.4} {TD 0.4} {TDB 0.4} {TDD 0.4} {FAST 0.4} {NF1 0.4} {FASTB 0.4} {PD1 0.4} {PDB 0.4}
    {PDD 0.4} {PRE 0.4} {NP1 0.4} {PREB 0.4}}
set bottracks {{VDD 0.4} {G 0.4} {VBN 0.4} {EN 0.4} {ENB 0.4} {TD 0.4} {TDB 0.4} {TDD 0.4}
    {FAST 0.4} {FASTB 0.4} {PD1 0.4} {PDB 0.4} {PDD 0.4} {PRE 0.4} {PREB 0.4}}
set y [expr {$ytop + 3.0}]
foreach t $toptracks {
    lassign $t net w
    set ty(top,$net) [expr {$y + $w / 2.0}]
    set tw(top,$net) $w
    set y [expr {$y + $w + 0.6}]
}
set ychan $y
set y [expr {$ybot - 3.0}]
foreach t $bottracks {
    lassign $t net w
    set ty(bot,$net) [expr {$y - $w / 2.0}]
    set tw(bot,$net) $w
    set y [expr {$y - $w - 0.6}]
}

# caps: over the circuit (the kit has no rule against a MIM over devices or wires; every bottom
# plate is a supply, VSS or VDD, so it shields the top plate from the wiring below), plate bottom
# 9.5 um above the gate channel's lower edge. Bottom plate tab on Metal5 at the left, top plate
# tab on TopMetal1 at the middle down to a Metal5 island; both reach their drain-channel track on
# a 1 um Metal4 drop.
set ycap [expr {$y + 9.5}]
proc cap {name w x1 top bot} {
    global ycap
    box $x1 $ycap $x1 $ycap
    magic::gencell sg13g2::cap_cmim $name w $w l $w wmax 100 lmax 100
    select cell $name
    lassign [box values] x1 y1 x2 y2
    set xm [expr {($x1 + $x2) / 2.0}]
    # bottom plate
    set xb [expr {$x1 + 3.0}]
    rect metal5 [expr {$xb - 1.0}] [expr {$y1 + 0.3}] [expr {$xb + 1.0}] [expr {$y1 - 3.0}]
    via via4 $xb [expr {$y1 - 2.3}] 1.0
    pin top $bot $xb [expr {$y1 - 2.3}] cap
    # top plate
    rect metal6 [expr {$xm - 1.5}] [expr {$y1 + 3.0}] [expr {$xm + 1.5}] [expr {$y1 - 7.0}]
    rect metal5 [expr {$xm - 1.25}] [expr {$y1 - 4.5}] [expr {$xm + 1.25}] [expr {$y1 - 8.5}]
    via via5 $xm [expr {$y1 - 5.5}] 1.6
    via via4 $xm [expr {$y1 - 7.5}] 1.0
    pin top $top $xm [expr {$y1 - 7.5}] cap
    return $x1
}
# a cap_cmim of side w takes w + 1.2 um (its Metal5 plate); caps 5 um apart
proc side {w} { return [expr {$w + 1.2}] }
# CF is two 57.9 x 57.9 um units in the schematic (together the 82 x 82 um it was): one MIM may
# hold at most 5625 um2 (MIM.g). From the right end: CF (G to VDD) over the filter RF and the tail
# row, then CCT (CT to VSS) and C1V (VG to VDD) over the tail row and the preset switches; CT1
# and CP1 over their timers
set xc [lindex $bbox(RF) 2]
foreach k {A B} { set xc [expr {[cap CF$k 57.9 [expr {$xc - [side 57.9]}] G VDD] - 5.0}] }
set xc [expr {$xc + 5.0}]
set xc [cap CCT 36 [expr {$xc - 5.0 - [side 36]}] CT VSS]
set xc [cap C1V 13 [expr {$xc - 5.0 - [side 13]}] VG VDD]
if {$xc < [lindex $bbox(RP) 2] + 5.0} { error "C1V meets CP1" }
cap CP1 18 [lindex $bbox(RP) 0] PD1 VSS
cap CT1 45 [lindex $bbox(RT) 0] TD VSS

# ---- links between the channels ----------------------------------------------------------------
proc link {net xl} {
    global ty
    rect metal4 [expr {$xl - 0.2}] $ty(bot,$net) [expr {$xl + 0.2}] $ty(top,$net)
    pin top $net $xl $ty(top,$net) link
    pin bot $net $xl $ty(bot,$net) link
}
# the logic's nets at the left end
set xl 2.0
foreach net {EN ENB TD TDB TDD FAST FASTB PD1 PDB PDD PRE PREB} {
    link $net $xl
    set xl [expr {$xl + 1.2}]
}
# G in the gap right of the tail row, so that the tail's gates reach the filter (RF, CF, SFN,
# SFP, MOFF) and the preset switches directly; VDD (the dummies' gates) in the gap left of it
link G [expr {[lindex $bbox(MT) 2] + 1.25}]
link VDD [expr {[lindex $bbox(MT) 0] - 1.5}]
foreach key [array names pins top,*] {
    foreach p $pins($key) {
        lassign $p x y0 kind
        if {$kind eq "cap" && (abs($x - [lindex $bbox(MT) 2] - 1.25) < 1.5 || abs($x - [lindex $bbox(MT) 0] + 1.5) < 1.5)} {
            error "a cap's Metal4 drop at $x meets a link beside the tail row"
        }
    }
}

# ---- ports: a label on each port's Metal3 track: supplies and logic at the block's left edge,
# CT and VG at their tracks' right ends (beside the tail row and the filter: no extra wire on them)
foreach {net chan} {VDD top VSS top EN top FAST top VBN bot} {
    pin $chan $net 1.0 $ty($chan,$net) label
}
foreach net {CT VG} { pin top $net 0 $ty(top,$net) rightlabel }

# ---- drops and tracks --------------------------------------------------------------------------
foreach key [array names pins] {
    lassign [split $key ,] chan net
    if {![info exists ty($key)]} { error "no $chan track for $net" }
    set yt $ty($key)
    set xs {}
    foreach p $pins($key) {
        lassign $p x y0 kind
        if {$kind ne "rightlabel"} { lappend xs $x }
    }
    foreach p $pins($key) {
        lassign $p x y0 kind wd
        switch $kind {
            drop {
                rect metal2 [expr {$x - $wd / 2.0}] $y0 [expr {$x + $wd / 2.0}] $yt
                via via2 $x $yt
            }
            cap {
                rect metal4 [expr {$x - 0.5}] $y0 [expr {$x + 0.5}] $yt
                via via3 $x $yt
            }
            link {
                via via3 $x $yt
            }
            label {
                box $x $yt $x $yt
                label $net c metal3
            }
            rightlabel {
                set x [tcl::mathfunc::max {*}$xs]
                box $x $yt $x $yt
                label $net c metal3
            }
        }
    }
    set w $tw($key)
    rect metal3 [expr {[tcl::mathfunc::min {*}$xs] - 0.5}] [expr {$yt - $w / 2.0}] \
        [expr {[tcl::mathfunc::max {*}$xs] + 0.5}] [expr {$yt + $w / 2.0}]
}


select top cell
puts "tail: bbox [box values]"
# out: the GDS written (a wrapper may set it before sourcing this script)
if {![info exists out]} { set out build/layout/tail.gds }
file mkdir [file dirname $out]
gds write $out
quit -noprompt
