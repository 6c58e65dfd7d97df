# core: the NMOS cross-coupled pair of diatank (ports TP TN VSS), drawn in Magic on IHP SG13G2.
# Run from the repository root (writes build/layout/core.gds and the .mag files beside it):
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/core.tcl
#   $PYTHON_EXE layout/markers.py build/layout/core.gds build/layout/core.gds
#
# One diffusion row of 34 fingers, 5 um each, from the kit's generator (its own contacts and
# metal1; gates left apart): one diffusion, so every finger sees the same stress and edges.
# Units of two fingers share a middle drain between outer sources on VSS (the drain area that
# the model's ng=16 assumes). Columns c0..c34 at 0.51 um pitch, centred on x = 0:
#   fingers 0 and 33: the dummies MD1, MD2 (gate and both sides on VSS) at the row's ends
#   unit k (k = 0..15): fingers 2k+1, 2k+2, drain column c(2k+2), in the order ABBA ABBA ABBA ABBA
#   A = device M1 (drain TP, gate TN), B = device M2 (drain TN, gate TP): both centroids sit at
#   the row's centre, so a gradient along the row moves both devices alike.
# TN's wires lie above y = 0 and TP's are their mirror image below, so both tank nodes see the
# same wiring capacitance; VSS runs along y = 0. Contacts cover 60% of each finger's width
# (diffcov 60): the shorter metal1 strips beside the gates took 4 fF off c_diff_pf (0.132 to
# 0.128 pF at ff 125 C, extracted) and leave room for the drain tracks near the centre.
# Area 21.0 x 8.4 um inside the guard ring's outer edge.

set out build/layout
file mkdir $out
drc off
load core -silent
units microns
snap internal

# paint one layer over a rectangle given in um
proc r {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}
# a port label on metal, in this (the top) cell
proc pin {name idx layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    port make $idx
}

set p 0.51                          ;# finger and contact pitch of the generator
proc cx {j} { expr {($j - 17) * $::p} }  ;# x of contact column j

# ---- the transistor row: lower-left corner placed so that the row is centred on 0,0 ----
box values -8.82um -2.87um -8.82um -2.87um
magic::gencell sg13g2::sg13_lv_nmos pair w 5 l 0.13 nf 34 guard 0 full_metal 1 \
    conn_gates 0 gate_ring 0 topc 1 botc 1 viasrc 0 viadrn 0 viagate 0 doports 0 diffcov 60
set devcell [instance list celldef pair]

# ---- tracks on metal2, mirrored about y = 0 (TN above, TP below), over the row only ----
r metal2 -9.5  2.65  9.5  2.95      ;# TN gate line: top gate straps of the A units
r metal2 -9.5  0.75  9.5  1.45      ;# TN drain track: drains of the B units
r metal2 -10.4 -0.35 10.4 0.35      ;# VSS: every source column, dummies, guard ring
r metal2 -9.5 -1.45  9.5 -0.75      ;# TP drain track: drains of the A units
r metal2 -9.5 -2.95  9.5 -2.65      ;# TP gate line: bottom gate straps of the B units
# end bars join each net's gate line to its drain track, outside the dummies, at both ends
# (both ends, so the two nets stay mirror images and each line is fed from both sides)
r metal2 -9.5  0.75 -9.0  2.95      ;# TN, left
r metal2  9.0  0.75  9.5  2.95      ;# TN, right
r metal2 -9.5 -2.95 -9.0 -0.75      ;# TP, left
r metal2  9.0 -2.95  9.5 -0.75      ;# TP, right

# ---- sources and dummy ends to VSS: two via1 cuts on each source column at y = 0 ----
# (two cuts: a source column carries up to 0.2 mA of the hot tail's 3.1 mA)
foreach j {0 1 3 5 7 9 11 13 15 17 19 21 23 25 27 29 31 33 34} {
    set x [cx $j]
    r via1 [expr {$x - 0.1}] -0.31 [expr {$x + 0.1}] 0.31
}

# ---- the sixteen units: gate straps at both ends (all units alike, gate fed from both ends),
# one via from the gate to its net's gate line, two cuts from the drain to its net's drain track ----
foreach k {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15} {
    set xd [cx [expr {2 * $k + 2}]]
    # metal1 joins the unit's two gate contacts, top and bottom, made tall enough for a via
    r metal1 [expr {$xd - 0.385}] 2.64 [expr {$xd + 0.385}] 2.96
    r metal1 [expr {$xd - 0.385}] -2.96 [expr {$xd + 0.385}] -2.64
    if {[lsearch {0 3} [expr {$k % 4}]] >= 0} {
        # A = device M1: gate to the TN line at the top, drain to the TP track below the centre
        r via1 [expr {$xd - 0.1}] 2.70 [expr {$xd + 0.1}] 2.90
        r via1 [expr {$xd - 0.1}] -1.41 [expr {$xd + 0.1}] -0.79
    } else {
        # B = device M2: gate to the TP line at the bottom, drain to the TN track above the centre
        r via1 [expr {$xd - 0.1}] -2.90 [expr {$xd + 0.1}] -2.70
        r via1 [expr {$xd - 0.1}] 0.79 [expr {$xd + 0.1}] 1.41
    }
}

# ---- dummies: each end finger's two gate contacts joined on metal1 to its outer column
# (c0 at x = -8.67, c34 at 8.67); its inner column is a source column, on VSS above ----
r metal1 -8.80  1.40 -8.54  2.80    ;# left, top: up from c0's strip
r metal1 -8.80  2.64 -8.285 2.80    ;#   across to finger 0's gate contact
r metal1 -8.80 -2.80 -8.54 -1.40    ;# left, bottom
r metal1 -8.80 -2.80 -8.285 -2.64
r metal1  8.54  1.40  8.80  2.80    ;# right, top: up from c34's strip
r metal1  8.285 2.64  8.80  2.80    ;#   across to finger 33's gate contact
r metal1  8.54 -2.80  8.80 -1.40    ;# right, bottom
r metal1  8.285 -2.80 8.80 -2.64

# ---- P+ guard ring tied to VSS round the pair (substrate ties; LU.b) ----
# psd 0.6 um wide, 1.08 um from the row's diffusion and 0.73 um from its gate contacts; a
# contact line in its middle (kept off the corners), metal1 over it
r psd -10.5 3.6 10.5 4.2
r psd -10.5 -4.2 10.5 -3.6
r psd -10.5 -3.6 -9.9 3.6
r psd 9.9 -3.6 10.5 3.6
r psc -9.6 3.82 9.6 3.98
r psc -9.6 -3.98 9.6 -3.82
r psc -10.28 -3.4 -10.12 3.4
r psc 10.12 -3.4 10.28 3.4
r metal1 -10.4 3.7 10.4 4.1
r metal1 -10.4 -4.1 10.4 -3.7
r metal1 -10.4 -3.7 -10.0 3.7
r metal1 10.0 -3.7 10.4 3.7
# the VSS track lands on the ring's sides
r via1 -10.3 -0.31 -10.1 0.31
r via1 10.1 -0.31 10.3 0.31

# ---- ports, on metal in the top cell ----
pin TP 1 metal2 9.0 -2.95 9.5 -0.75
pin TN 2 metal2 9.0 0.75 9.5 2.95
pin VSS 3 metal1 10.0 -3.7 10.4 3.7

# ---- Magic's own rules, for the designer (the gates are the kit's KLayout deck in signoff and
# layout/rules.py for LU.b and the wide-metal spacing: `make rules`) ----
# Magic's full rules, wide-metal spacing (M1.e, M2.e) included, on a flat copy (the generator's
# cell alone has gate contacts whose metal1 area only the straps above complete)
flatten core_flat
load core_flat
select top cell
drc style drc(full)
drc check
drc catchup
set nerr [drc list count total]
puts "core: Magic DRC errors (flat): $nerr"
if {$nerr > 0} {
    foreach {why boxes} [drc listall why] { puts "core: DRC: $why ([llength $boxes])" }
}
load core
cellname delete core_flat
box values -10.5um -4.2um 10.5um 4.2um
puts "core: area [expr {21.0 * 8.4}] um2 (21.0 x 8.4 um)"

# ---- write: .mag files into build/layout, then the GDS ----
cellname filepath $devcell $out
cellname filepath core $out
writeall force core $devcell
gds write $out/core.gds
quit -noprompt
