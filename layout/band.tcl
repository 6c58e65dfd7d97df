# band: the switched-capacitor bank, the varactor pair and their bias (cells/band.sch), drawn from
# the kit's Magic device generators. Run from the repository root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/band.tcl
# writes build/layout/band.gds (then layout/markers.py adds EXTBlock/nSD over the resistor bodies).
# Coordinates in um. The tank's axis is x = 0: the TP half (XCA*, XRA*, XMV1, XCCP, XRGP, XRSP,
# XMSP) at x < 0, its TN twins mirrored at x > 0. Metal: m1..m5, m6 = TopMetal1 (MIM top plates).

file mkdir build/layout
load band
tech unlock *

# ---- small helpers: a rectangle, a via with its metal pads, a device centred at (cx, cy) ----
proc r {layer x1 y1 x2 y2} {
  box values ${x1}um ${y1}um ${x2}um ${y2}um
  paint $layer
}
set lo {via1 m1 via2 m2 via3 m3 via4 m4 via5 m5}
set hi {via1 m2 via2 m3 via3 m4 via4 m5 via5 m6}
# a via of type v over x1..x2, y1..y2, both metals padded (TopMetal1 by 0.5 for TopVia1)
proc via {v x1 y1 x2 y2} {
  global lo hi
  set e [expr {$v eq "via5" ? 0.5 : 0.1}]
  r [dict get $lo $v] [expr {$x1 - 0.1}] [expr {$y1 - 0.1}] [expr {$x2 + 0.1}] [expr {$y2 + 0.1}]
  r [dict get $hi $v] [expr {$x1 - $e}] [expr {$y1 - $e}] [expr {$x2 + $e}] [expr {$y2 + $e}]
  r $v $x1 $y1 $x2 $y2
}
# a stack of vias from metal a to metal b (1..5), 0.4 um square at (x, y)
proc stack {x y a b} {
  for {set i $a} {$i < $b} {incr i} {
    via via$i [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
  }
}
proc dev {inst cx cy type args} {
  box values 0 0 0 0
  eval [list magic::gencell sg13g2::$type $inst] $args
  select cell $inst
  set b [box values]
  set w [expr {[lindex $b 2] - [lindex $b 0]}]
  set h [expr {[lindex $b 3] - [lindex $b 1]}]
  move to [expr {$cx - $w / 2.0}]um [expr {$cy - $h / 2.0}]um
  select clear
}
# a resistor end's contact centre: top (s = 1) or bottom (s = -1)
proc rend {l yc s} { return [expr {$yc + $s * ($l / 2.0 + 0.24)}] }
proc lbl {name layer x y} {
  box values ${x}um ${y}um ${x}um ${y}um
  label $name c $layer
  port make
}
# A resistor of n equal straight segments (the generator's own, so each keeps its exact l)
# joined by Metal1 at alternate ends; LVS merges the series pieces back into one device.
# Segment j sits at x0 + j dx, centred at yc; hw is half the contact's Metal1 width. The first
# jumper is on side s0 (1 top, -1 bottom); with n even both free ends are then on the other side.
# Every contact gets a 0.5 um Metal2 pad over the generator's own (too small alone: M2.d).
proc chain {name type w l n x0 dx yc s0} {
  set hw [expr {$w > 0.6 ? 0.48 : 0.23}]
  set t1 [expr {$l / 2.0 + 0.095}]
  set t2 [expr {$l / 2.0 + 0.385}]
  for {set j 0} {$j < $n} {incr j} {
    set x [expr {$x0 + $j * $dx}]
    dev ${name}_$j $x $yc $type w $w l $l bar 0 guard 0
    foreach s {-1 1} {
      set y [rend $l $yc $s]
      r m2 [expr {$x - $hw - 0.02}] [expr {$y - 0.25}] [expr {$x + $hw + 0.02}] [expr {$y + 0.25}]
    }
  }
  for {set j 0} {$j < $n - 1} {incr j} {
    set xa [expr {$x0 + $j * $dx}]
    set xb [expr {$x0 + ($j + 1) * $dx}]
    set s [expr {$j % 2 == 0 ? $s0 : -$s0}]
    set ya [expr {$yc + $s * $t1}]
    set yb [expr {$yc + $s * $t2}]
    r m1 [expr {min($xa, $xb) - $hw}] [expr {min($ya, $yb)}] [expr {max($xa, $xb) + $hw}] [expr {max($ya, $yb)}]
  }
}

# ---- the bank: seven units at a 19 um pitch, unit 0 (bit 0) at the bottom ----------------------
# Each unit: CAk (TP to Ak) left, CBk (TN to Bk) right, the switch MSk centred on the axis between
# them, so both plates see the same wiring; RAk, RBk as six 16 um rppd segments under their cap.
# Trunks on Metal4 down the axis carry the switch gates SGb and the bias BBb of each bit:
# x = -2.0 BB0, -1.2 SG0, -0.4 BB1, 0.4 SG1, 1.2 BB2, 2.0 SG2 (the order of the inverters below).
set trunk {BB0 -2.0 SG0 -1.2 BB1 -0.4 SG1 0.4 BB2 1.2 SG2 2.0}
set bits {0 1 1 2 2 2 2}
set P 19.0
for {set k 0} {$k < 7} {incr k} {
  set yc [expr {9.5 + $P * $k}]
  set b [lindex $bits $k]
  dev CA$k -16 $yc cap_cmim w 15.3 l 15.3
  dev CB$k 16 $yc cap_cmim w 15.3 l 15.3
  # 24 fingers of 5 um: stripe i at x = -6.12 + 0.51 i; even stripes to Ak, odd to Bk
  dev MS$k 0 $yc sg13_lv_nmos w 5 l 0.13 nf 24 guard 1 conn_gates 1
  for {set i 0} {$i <= 24} {incr i} {
    set x [expr {-6.12 + 0.51 * $i}]
    if {$i % 2 == 0} {
      r via2 [expr {$x - 0.1}] [expr {$yc + 0.5}] [expr {$x + 0.1}] [expr {$yc + 2.1}]
    } else {
      r via2 [expr {$x - 0.1}] [expr {$yc - 2.1}] [expr {$x + 0.1}] [expr {$yc - 0.5}]
    }
  }
  # Ak strap (Metal3, upper half) to CAk's bottom plate, Bk strap (lower half) to CBk's
  r m3 -10.3 [expr {$yc + 0.4}] 6.4 [expr {$yc + 2.2}]
  r m3 -6.4 [expr {$yc - 2.2}] 10.3 [expr {$yc - 0.4}]
  foreach {x y} [list -9.4 [expr {$yc + 1.3}] 9.4 [expr {$yc - 1.3}]] {
    via via3 [expr {$x - 0.6}] [expr {$y - 0.6}] [expr {$x + 0.6}] [expr {$y + 0.6}]
    via via4 [expr {$x - 0.6}] [expr {$y - 0.6}] [expr {$x + 0.6}] [expr {$y + 0.6}]
  }
  # gate: a Metal2 stub up from the gate bar to the bit's SG trunk
  set xs [dict get $trunk SG$b]
  r m2 -6.12 [expr {$yc + 2.575}] 6.12 [expr {$yc + 2.865}]
  r m2 [expr {$xs - 0.2}] [expr {$yc + 2.7}] [expr {$xs + 0.2}] [expr {$yc + 4.0}]
  stack $xs [expr {$yc + 4.0}] 2 4
  # bias resistors: segment 0 (outer) to the cap's bottom plate, segment 5 (inner) to BBb
  chain RA$k rppd 0.5 16 6 -22.6 1.4 $yc 1
  chain RB$k rppd 0.5 16 6 22.6 -1.4 $yc 1
  set yb [rend 16 $yc -1]
  stack -22.6 $yb 2 5
  stack 22.6 $yb 2 5
  r m2 -15.9 [expr {$yb - 0.3}] 15.9 [expr {$yb + 0.3}]
  stack [dict get $trunk BB$b] $yb 2 4
}
# VSS straps on Metal1 beside each switch (x = +-7.2), down to the varactors' rings and the rail,
# so that the guard rings of the bank and the varactors reach VSS through metal, not the substrate
foreach s {-1 1} {
  for {set k 0} {$k < 7} {incr k} {
    set yc [expr {9.5 + $P * $k}]
    r m1 [expr {$s > 0 ? 6.6 : -7.4}] [expr {$yc - 0.3}] [expr {$s > 0 ? 7.4 : -6.6}] [expr {$yc + 0.3}]
  }
  r m1 [expr {$s > 0 ? 7.0 : -7.4}] -65.4 [expr {$s > 0 ? 7.4 : -7.0}] 126.7
  r m1 [expr {$s > 0 ? 2.77 : -7.4}] -65.4 [expr {$s > 0 ? 7.4 : -2.77}] -65.0
  r m1 [expr {$s > 0 ? 2.77 : -3.2}] -68.95 [expr {$s > 0 ? 3.2 : -2.77}] -65.0
  r m1 [expr {$s > 0 ? 2.4 : -2.93}] -136.0 [expr {$s > 0 ? 2.93 : -2.4}] -75.05
}
# trunk tops: the highest unit of each bit
array set ttop {BB0 1.5 SG0 13.7 BB1 39.5 SG1 51.7 BB2 115.5 SG2 127.7}
# TP and TN buses on TopMetal1 over the unit caps' top plates, down to the coupling caps
r m6 -22 -25.0 -10 131
r m6 10 -25.0 22 131

# ---- the fixed pair: CF1 (top TP) left, CF2 (top TN) right, each bottom plate to the other side
# Point-symmetric: each side carries one top plate and one crossing bottom plate, so TP and TN
# see the same plate areas to the substrate. CF1's bottom (TN) crosses at y = -5 on Metal5, up
# through TopVia1 to TN; CF2's bottom (TP) crosses at y = -19.
# Side cf (cells/rf_cells.py's CF; its note gives the reasons), each centred so that its inner
# plate edge stays 7.55 um from the axis, where the crossings meet it
set cf 16.1
set cfx [expr {7.55 + $cf / 2.0}]
dev CF1 [expr {-$cfx}] -12 cap_cmim w $cf l $cf
dev CF2 $cfx -12 cap_cmim w $cf l $cf
r m5 -7.2 -6.5 4.0 -3.5
via via5 1.0 -6.3 3.6 -3.7
r m6 0.5 -6.8 12 -3.2
r m5 -4.0 -20.5 7.2 -17.5
via via5 -3.6 -20.3 -1.0 -17.7
r m6 -12 -20.8 -0.5 -17.2

# ---- coupling caps: CCP (top vgp, bottom TP) left, CCN mirrored ---------------------------------
# The bottom plate faces the tank (TP), the top plate the gate: the gate node then sees only
# TopMetal1 above the plate, not the plate's Metal5 capacitance to the substrate.
dev CCP -21 -45 cap_cmim w 36.5 l 36.5 wmax 40 lmax 40
dev CCN 21 -45 cap_cmim w 36.5 l 36.5 wmax 40 lmax 40
foreach s {-1 1} {
  # TP (TN) bus onto the bottom plate through TopVia1 above the MIM
  r m5 [expr {$s > 0 ? 10 : -22}] -26.5 [expr {$s > 0 ? 22 : -10}] -22.4
  via via5 [expr {$s > 0 ? 10.6 : -21.4}] -24.4 [expr {$s > 0 ? 21.4 : -10.6}] -23.0
  # top plate (vgp, vgn) out to the side, down to Metal2: the gate spine at x = -56.5 (56.5)
  r m6 [expr {$s > 0 ? 38.5 : -58.0}] -47 [expr {$s > 0 ? 58.0 : -38.5}] -43
  via via5 [expr {$s > 0 ? 55.5 : -57.5}] -46.0 [expr {$s > 0 ? 57.5 : -55.5}] -44.0
  stack [expr {$s * 56.5}] -45 2 5
  r m2 [expr {$s * 56.5 - 0.4}] -90.3 [expr {$s * 56.5 + 0.4}] -44.6
}

# ---- varactors: MV1 left, MV2 right, mirrored; 56 fingers of 5 um, gate bars to the spine --------
# Mirrored about the axis, each below its own coupling cap, so vgp and vgn have equal wiring;
# sources and drains all on VTUNE.
# (Via1 over 90% of each stripe: at 100% the stripes' Metal2 comes 0.105 um from the gate bar)
dev MV1 -28 -72 sg13_lv_nmos w 5 l 0.5 nf 56 guard 1 conn_gates 1 viasrc 90 viadrn 90
dev MV2 28 -72 sg13_lv_nmos w 5 l 0.5 nf 56 guard 1 conn_gates 1 viasrc 90 viadrn 90
foreach s {-1 1} {
  for {set i 0} {$i <= 56} {incr i} {
    set x [expr {$s * 28 - 24.64 + 0.88 * $i}]
    r via2 [expr {$x - 0.1}] -73.2 [expr {$x + 0.1}] -70.8
  }
  foreach y {-69.28 -74.72} {
    r m2 [expr {$s * 28 - 24.64}] [expr {$y - 0.145}] [expr {$s * 28 + 24.64}] [expr {$y + 0.145}]
    r m2 [expr {$s > 0 ? 52.0 : -56.9}] [expr {$y - 0.145}] [expr {$s > 0 ? 56.9 : -52.0}] [expr {$y + 0.145}]
  }
}
# VTUNE: one Metal3 strap over every source/drain stripe of both varactors
r m3 -53.0 -73.3 53.0 -70.7

# ---- gate bias: RGP, RGN as 30 rhigh segments of 45 um (1350 um), mirrored ---------------------
# segment 0 (next to the axis) ends on vbias, segment 29 (outer) on the gate: both gates meet
# vbias at the same point on the axis, through equal paths
chain RGP rhigh 0.5 45 30 -3.4 -1.4 -110 -1
chain RGN rhigh 0.5 45 30 3.4 1.4 -110 -1
set yt [rend 45 -110 1]
foreach s {-1 1} {
  r m2 [expr {$s > 0 ? 43.7 : -56.9}] [expr {$yt - 0.3}] [expr {$s > 0 ? 56.9 : -43.7}] [expr {$yt + 0.3}]
}
# vbias between the two segment 0 tops, then down the axis (Metal2, then Metal5 below the trunks)
r m2 -3.7 [expr {$yt - 0.3}] 3.7 [expr {$yt + 0.3}]
r m2 -0.3 -138.3 0.3 $yt
stack 0 -138.0 2 5
r m5 -0.5 -164.5 0.5 -137.7

# ---- FAST path: RSP (RSN) from the gate spine down to the PMOS switch MSP (MSN) ---------------
# RSP sits at the gate's end of the route (the RF side, as in the schematic), so the long xsp
# line down to the switch carries no RF; mirrored for RSN
chain RSP rppd 0.5 19.4 1 -58.5 0 -100 1
chain RSN rppd 0.5 19.4 1 58.5 0 -100 1
foreach s {-1 1} {
  set x [expr {$s * 58.5}]
  r m2 [expr {$s > 0 ? 56.1 : -58.8}] -90.4 [expr {$s > 0 ? 58.8 : -56.1}] -89.7
  # xsp (xsn): Metal3 down the side and across to the switch's outer stripe
  stack $x [rend 19.4 -100 -1] 2 3
  r m3 [expr {$x - 0.3}] -158.3 [expr {$x + 0.3}] -109.9
  set xd [expr {$s * 20.255}]
  r m3 [expr {$s > 0 ? $xd - 0.1 : $x - 0.3}] -158.3 [expr {$s > 0 ? $x + 0.3 : $xd + 0.1}] -157.7
  r m3 [expr {$xd - 0.1}] -158.3 [expr {$xd + 0.1}] -150.0
  r via2 [expr {$xd - 0.1}] -150.1 [expr {$xd + 0.1}] -149.9
  r m3 [expr {$xd - 0.15}] -150.25 [expr {$xd + 0.15}] -149.75
}

# ---- inverters: per bit b, A (BANDb -> BBb) and B (BBb -> SGb), NMOS row at y = -140 and PMOS
# row (own wells and ntap rings) at y = -150; the sources join their rings, the rings the rails.
# Bits left to right in the trunks' order, so the six trunks fan out below the bank without
# crossing (each turns on Metal4 at its own level, Yt)
set Xb {0 -14.0 1 -5.0 2 4.0}
set Yt {BB0 -134 SG0 -135 BB1 -136 SG1 -137 BB2 -135 SG2 -134}
# source stripe to ring: Metal1 between the left stripe (and right for two fingers) and the ring
proc tie {cx cy fingers} {
  if {$fingers == 1} {
    r m1 [expr {$cx - 0.75}] [expr {$cy - 0.1}] [expr {$cx - 0.3}] [expr {$cy + 0.1}]
  } else {
    r m1 [expr {$cx - 1.0}] [expr {$cy - 0.1}] [expr {$cx - 0.5}] [expr {$cy + 0.1}]
    r m1 [expr {$cx + 0.5}] [expr {$cy - 0.1}] [expr {$cx + 1.0}] [expr {$cy + 0.1}]
  }
}
# a via2 on a 0.2 um stripe at (x, y), with its Metal3 pad
proc sv {x y} {
  r via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
  r m3 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
}
foreach b {0 1 2} {
  set xa [dict get $Xb $b]
  set xb [expr {$xa + 3.5}]
  dev MNA$b $xa -140 sg13_lv_nmos w 1 l 0.13 nf 1 guard 1
  dev MNB$b $xb -140 sg13_lv_nmos w 4 l 0.13 nf 1 guard 1
  dev MPA$b $xa -150 sg13_lv_pmos w 2 l 0.13 nf 1 guard 1
  dev MPB$b [expr {$xb + 0.255}] -150 sg13_lv_pmos w 4 l 0.13 nf 2 guard 1 conn_gates 1
  # the unused gate pads grown to Metal2's minimum area
  r m2 [expr {$xa - 0.1}] -139.425 [expr {$xa + 0.1}] -138.6
  r m2 [expr {$xb - 0.1}] -137.925 [expr {$xb + 0.1}] -137.1
  r m2 [expr {$xa - 0.1}] -151.9 [expr {$xa + 0.1}] -151.075
  tie $xa -140 1
  tie $xb -140 1
  tie $xa -150 1
  tie [expr {$xb + 0.255}] -150 2
  # gate A (BANDb): Metal2 from the NMOS's lower gate pad to the PMOS's upper one
  r m2 [expr {$xa - 0.1}] -148.8 [expr {$xa + 0.1}] -140.7
  lbl BAND$b m2 $xa -144
  # gate B (BBb)
  r m2 [expr {$xb - 0.1}] -147.8 [expr {$xb + 0.1}] -142.2
  # BBb: both A drains on Metal3 (x = xa + 0.255), jogged to gate B at y = -145
  set t1 [expr {$xa + 0.255}]
  sv $t1 -140
  sv $t1 -150
  r m3 [expr {$t1 - 0.1}] -150 [expr {$t1 + 0.1}] [dict get $Yt BB$b]
  r m2 [expr {$xb - 0.75}] -145.25 [expr {$xb + 0.1}] -144.75
  via via2 [expr {$xb - 0.65}] -145.15 [expr {$xb - 0.35}] -144.85
  r m3 [expr {$t1 - 0.1}] -145.2 [expr {$xb - 0.4}] -144.8
  # SGb: both B drains on Metal3 (x = xb + 0.255)
  set t2 [expr {$xb + 0.255}]
  sv $t2 -140
  sv $t2 -150
  r m3 [expr {$t2 - 0.1}] -150 [expr {$t2 + 0.1}] [dict get $Yt SG$b]
  # trunks: Metal4 down to the turn level, across, Via3 onto the Metal3 line
  foreach {net t} [list BB$b $t1 SG$b $t2] {
    set x [dict get $trunk $net]
    set y [dict get $Yt $net]
    r m4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] $ttop($net)
    r m4 [expr {min($x, $t) - 0.2}] [expr {$y - 0.2}] [expr {max($x, $t) + 0.2}] [expr {$y + 0.2}]
    via via3 [expr {$t - 0.15}] [expr {$y - 0.15}] [expr {$t + 0.15}] [expr {$y + 0.15}]
  }
}
# FAST inverter (FAST -> FASTB) and the FAST switches MSP, MSN (gate FASTB, Metal4 at y = -146)
# MFN without the generator's Metal2 on its 0.5 um stripes (it comes 0.11 um from the gate pads):
# its drain leaves on Metal1, through Via1 to a Metal2 pad on the right
dev MFN 13 -140 sg13_lv_nmos w 0.5 l 0.13 nf 1 guard 1 viasrc 0 viadrn 0
dev MFP 13 -150 sg13_lv_pmos w 1 l 0.13 nf 1 guard 1
tie 13 -140 1
tie 13 -150 1
r m2 12.9 -139.675 13.1 -138.85
r m2 12.9 -151.4 13.1 -150.575
r m2 12.9 -149.3 13.1 -140.45
lbl FAST m2 13 -145
r m2 13.11 -140.11 13.8 -139.89
r via1 13.155 -140.1 13.355 -139.9
r via2 13.5 -140.1 13.7 -139.9
r m3 13.45 -140.2 13.75 -139.8
sv 13.255 -150
r m3 13.5 -150.15 13.7 -139.8
r m3 13.155 -150.15 13.7 -149.85
via via3 13.45 -146.15 13.75 -145.85
r m4 -20.3 -146.3 20.3 -145.7
dev MSP -20 -150 sg13_lv_pmos w 1 l 0.13 nf 1 guard 1
dev MSN 20 -150 sg13_lv_pmos w 1 l 0.13 nf 1 guard 1
foreach s {-1 1} {
  set x [expr {$s * 20}]
  r m2 [expr {$x - 0.1}] -149.3 [expr {$x + 0.1}] -146.0
  r m2 [expr {$x - 0.1}] -151.4 [expr {$x + 0.1}] -150.575
  stack $x -146.0 2 4
  # source (inner stripe) to vbias: Metal3 down to the vbias line at y = -160.5
  set xi [expr {$x - $s * 0.255}]
  sv $xi -150
  r m3 [expr {$xi - 0.1}] -160.8 [expr {$xi + 0.1}] -150
}
r m3 -22.3 -160.8 19.845 -160.2
stack 0 -160.5 3 5
# rails: VSS (Metal1, above the NMOS row) and VDD (below the PMOS row), each ring tied by a stub
r m1 -24.3 -136.3 14.5 -135.7
# MD's ring (and through it CVB's bottom plate and RV2) joined to the VSS rail by metal
r m1 -24.4 -175.49 -23.6 -174.7
via via1 -24.2 -175.1 -23.8 -174.8
r m2 -24.3 -175.2 -23.7 -136.0
via via1 -24.2 -136.2 -23.8 -135.8
foreach {x t} {-14.0 -138.95 -10.5 -137.45 -5.0 -138.95 -1.5 -137.45 4.0 -138.95 7.5 -137.45 13 -139.2} {
  r m1 [expr {$x - 0.8}] $t [expr {$x - 0.5}] -136.0
}
lbl VSS m1 -15 -136
r m1 -38.3 -155.0 21 -154.4
foreach {x t} {-14.0 -151.55 -10.245 -152.55 -5.0 -151.55 -1.245 -152.55 4.0 -151.55 7.755 -152.55 13 -151.05 -20 -151.05 20 -151.05} {
  r m1 [expr {$x - 0.8}] -154.7 [expr {$x - 0.5}] $t
}
lbl VDD m1 -37 -154.7

# ---- vbias level: CVB (top vbias), MD (vbias = vm + VGS), RVT 2 x 31 um, RV1, RV2 ---------------
# DC nodes, at the bottom and away from the tank; CVB on the axis under the vbias line, MD and
# the divider to its left. RV2's VSS strap crosses RV1's and RVT's bodies on Metal1.
dev CVB 0 -180 cap_cmim w 26 l 26
via via5 -1.0 -164.2 1.0 -162.6
r m6 -1.5 -168 1.5 -162
dev MD -25 -180 sg13_lv_nmos w 8 l 1 nf 8 guard 1 conn_gates 1 viasrc 90 viadrn 90
for {set i 0} {$i <= 8} {incr i} {
  set x [expr {-25 - 5.52 + 1.38 * $i}]
  if {$i % 2 == 0} {
    r via2 [expr {$x - 0.1}] -179.4 [expr {$x + 0.1}] -176.7
  } else {
    r via2 [expr {$x - 0.1}] -183.3 [expr {$x + 0.1}] -180.6
  }
}
# drain strap (vbias) also on the gate bar: the diode
r m3 -31 -179.5 -19 -175.5
foreach x {-29.83 -27.07 -24.31 -21.55} {
  r via2 [expr {$x - 0.1}] -175.88 [expr {$x + 0.1}] -175.68
}
r m3 -32.5 -184.5 -19 -180.5
r m3 -22.3 -175.8 -21.7 -160.2
# CVB's bottom plate to VSS through MD's ring
r m1 -19.0 -180.4 -12.8 -179.6
stack -13.1 -180.0 1 5
chain RVT rppd 1 31 2 -34 -2 -180 -1
chain RV1 rppd 1 20.8 1 -38 0 -180 1
chain RV2 rppd 1 18.1 1 -40 0 -172 1
# VDD to RVT's and RV1's tops; vbias from RVT's other top
r m1 -36.3 [rend 31 -180 1] -35.7 -154.7
r m1 -38.3 [rend 20.8 -180 1] -37.7 -154.7
stack -34 [rend 31 -180 1] 2 3
r m3 -34.3 -164.6 -21.7 -163.9
# vm: RV2's top, RV1's bottom, MD's source strap
r m2 -41.5 [expr {[rend 18.1 -172 1] - 0.3}] -39.7 [expr {[rend 18.1 -172 1] + 0.3}]
r m2 -41.5 -190.95 -40.9 [rend 18.1 -172 1]
r m2 -41.5 -190.95 -32.2 -190.35
r m2 -32.8 -190.95 -32.2 -182.2
via via2 -32.7 -182.7 -32.3 -182.3

# ---- foot MEF (RV2's bottom to VSS, gate EN), left of the divider ------------------------------
# EN low opens the divider, and the bias network floats up to VDD with no current. 4 fingers of
# 7.5 um, gate bars at both ends. Stripe i at x = -46 + 0.51 (i - 2): even stripes (both ends)
# VSS on a Metal3 strap over the upper half, odd stripes (drain) on one over the lower half, which
# runs on Metal3 to RV2's bottom.
dev MEF -46 -178 sg13_lv_nmos w 7.5 l 0.13 nf 4 guard 1 conn_gates 1
for {set i 0} {$i <= 4} {incr i} {
  set x [expr {-46 + 0.51 * ($i - 2)}]
  if {$i % 2 == 0} {
    r via2 [expr {$x - 0.1}] -177.6 [expr {$x + 0.1}] -174.6
  } else {
    r via2 [expr {$x - 0.1}] -181.4 [expr {$x + 0.1}] -178.4
  }
}
r m3 -47.17 -177.7 -44.83 -174.5
r m3 -46.66 -181.59 -45.34 -178.3
r m3 -46.66 -181.59 -39.7 -180.99
stack -40 [rend 18.1 -172 -1] 2 3
# the end stripes (VSS) to the ring, the ring to VSS on MD's ring by a Metal1 strap under RV2
# (0.25 um: with the ring it stays under 0.3 um wide, beside the gate bar: M1.e)
r m1 -47.5 -176.1 -47.1 -175.9
r m1 -44.9 -176.1 -44.5 -175.9
r m1 -47.61 -182.55 -30.95 -182.3
# gate (EN): the label on the upper gate bar's Metal2, drawn again in the top cell (run out to the
# left it leaves a Metal2 notch over the first stripe: M2.b)
r m2 -47.02 -174.175 -44.98 -173.885
lbl EN m2 -46 -174.03

# ---- ports ------------------------------------------------------------------------------------
lbl TP m6 -16 60
lbl TN m6 16 60
lbl VTUNE m3 0 -72

select top cell
puts "band bbox (um): [box values]"
# the generated cells and the top into build/layout (the script changes no directory)
foreach c [cellname list allcells] {
  if {$c ne "(UNNAMED)"} { cellname filepath $c build/layout }
}
writeall force
gds write build/layout/band.gds
quit -noprompt
