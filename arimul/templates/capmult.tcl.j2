# The capacitor-multiplier test cell, drawn: the LDO's Cc2 multiplier, device for device (architecture 2.2;
# "Design of an LDO with capacitor multiplier", Fig. 1 and eqs. 1-2, in PMOS form). Same circuit as
# netlist/capmult.spice: .subckt capmult VIN N1 NB VSS.
#
# Floorplan (lengths in um, on the 5 nm grid; x to the right, y up; the first unit's gate centre is x = 0):
#   pair_row  one row of single-finger pfet_01v8_lvt units from the kit's generator, all drains on the left:
#             D, then the diode M4 (A) and the mirror M8 (B) interleaved in common centroid, then D.
#             D is a dummy whose gate, source and drain are on VIN.
#   rings     one n-well around the row with its n+ tap ring (VIN), and a p+ substrate ring (VSS) around
#             the whole cell; both rings carry mcon and metal1 over their local interconnect.
#   cap       the MiM Cc2 from the kit's generator, above the row: top plate (metal4) on NB, bottom
#             plate (metal3) on N1.
#   routing   metal2 tracks across the row (NB, N1, VIN from top to bottom), metal1 for the NB gate line
#             and the dummies' gate ties, a metal3 strap from N1 up into the bottom plate, and a metal3 ->
#             metal4 strap from NB up into the top plate.
#   ports     VIN N1 NB VSS, in the schematic's order, labelled on metal in this top cell.
# Run by `make build/gds/capmult.gds` inside build/gds/capmult/; writes ../capmult.gds.

# ---- Sizes, from the sizing file named on line 1 (devices.*, kx), in um ----
set m4_model {{ dev.M4.model }}
set m4_w {{ dev.M4.w|um }}
set m4_l {{ dev.M4.l|um }}
set m4_nf {{ dev.M4.nf }}
set m4_m {{ dev.M4.m }}
set m8_model {{ dev.M8.model }}
set m8_w {{ dev.M8.w|um }}
set m8_l {{ dev.M8.l|um }}
set m8_nf {{ dev.M8.nf }}
set m8_m {{ dev.M8.m }}
set cc2_model {{ dev.Cc2.model }}
set cc2_w {{ dev.Cc2.w|um }}
set cc2_l {{ dev.Cc2.l|um }}
set cc2_m {{ dev.Cc2.m }}
set kx {{ kx }}

# ---- Contract: what this drawing can hold; an error names the file, the field and the reason ----
proc fail {field reason} {
    error "capmult.tcl (rendered from the sizing file named on its line 1): $field: $reason"
}
if {$m4_model ne "sky130_fd_pr__pfet_01v8_lvt"} {fail devices.M4.model "$m4_model; the row draws sky130_fd_pr__pfet_01v8_lvt units"}
if {$m8_model ne $m4_model} {fail devices.M8.model "$m8_model; the mirror's units must be the diode's ($m4_model)"}
if {$m4_nf != 1} {fail devices.M4.nf "$m4_nf; the row draws single-finger units"}
if {$m8_nf != 1} {fail devices.M8.nf "$m8_nf; the row draws single-finger units"}
if {$m8_w != $m4_w} {fail devices.M8.w "$m8_w um; a mirror unit must be as wide as a diode unit ($m4_w um)"}
if {$m8_l != $m4_l} {fail devices.M8.l "$m8_l um; a mirror unit must be as long as a diode unit ($m4_l um)"}
if {$m8_m != $kx * $m4_m} {fail devices.M8.m "$m8_m; Kx = M8.m / M4.m must equal kx = $kx with equal units"}
if {$m4_w < 1.4} {fail devices.M4.w "$m4_w um; three metal2 tracks cross each unit, which needs 1.4 um"}
if {$cc2_model ne "sky130_fd_pr__cap_mim_m3_1"} {fail devices.Cc2.model "$cc2_model; the cell draws sky130_fd_pr__cap_mim_m3_1"}
if {$cc2_m != 1} {fail devices.Cc2.m "$cc2_m; the cell draws one MiM"}

# ---- Drawing helpers: lengths in um, snapped to the 5 nm grid ----
proc g {x} {
    return [format %.3f [expr {round($x / 0.005) * 0.005}]]
}
proc boxum {x1 y1 x2 y2} {
    box values [g $x1]um [g $y1]um [g $x2]um [g $y2]um
}
proc rect {layer x1 y1 x2 y2} {
    boxum $x1 $y1 $x2 $y2
    paint $layer
}
# A kit via centred at (x, y): via1 0.26 um, via2 0.28 um, via3 0.32 um square, with the kit's metal overlaps.
proc via_at {kind x y} {
    set h [dict get {1 0.13 2 0.14 3 0.16} $kind]
    boxum [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    sky130::via${kind}_draw
}
# A guard ring's metal: mcon and metal1 over the local interconnect that the kit's ring procedure draws
# along the centre lines (x1, y1)-(x2, y2); contacts stop 0.3 um short of each corner, as the kit's do.
proc ring_metal {x1 y1 x2 y2} {
    rect m1 [expr {$x1 - 0.115}] [expr {$y1 - 0.115}] [expr {$x2 + 0.115}] [expr {$y1 + 0.115}]
    rect m1 [expr {$x1 - 0.115}] [expr {$y2 - 0.115}] [expr {$x2 + 0.115}] [expr {$y2 + 0.115}]
    rect m1 [expr {$x1 - 0.115}] [expr {$y1 - 0.115}] [expr {$x1 + 0.115}] [expr {$y2 + 0.115}]
    rect m1 [expr {$x2 - 0.115}] [expr {$y1 - 0.115}] [expr {$x2 + 0.115}] [expr {$y2 + 0.115}]
    rect mcon [expr {$x1 + 0.3}] [expr {$y1 - 0.085}] [expr {$x2 - 0.3}] [expr {$y1 + 0.085}]
    rect mcon [expr {$x1 + 0.3}] [expr {$y2 - 0.085}] [expr {$x2 - 0.3}] [expr {$y2 + 0.085}]
    rect mcon [expr {$x1 - 0.085}] [expr {$y1 + 0.3}] [expr {$x1 + 0.085}] [expr {$y2 - 0.3}]
    rect mcon [expr {$x2 - 0.085}] [expr {$y1 + 0.3}] [expr {$x2 + 0.085}] [expr {$y2 - 0.3}]
}
# Place a cell with its origin at (x, y) and give the instance a name.
# The size of Magic's internal unit in um (the kit's sky130::getbox uses the same).
proc bbox_um {} {
    set s [cif scale out]
    return [lmap v [box values] {g [expr {$v * $s}]}]
}
proc place {cell name x y} {
    box values 0 0 0 0
    getcell $cell child 0 0 parent [g $x]um [g $y]um
    identify $name
}

# ---- The unit order: na diode units (A) among nb mirror units (B) in common centroid, a dummy (D) at each end ----
proc unit_order {na nb} {
    set n [expr {$na + $nb}]
    set apos {}
    for {set k 0} {$k < $na} {incr k} {
        lappend apos [expr {int(round((2.0 * $k + 1) * $n / (2.0 * $na) - 0.5))}]
    }
    set sum 0
    foreach p $apos {incr sum $p}
    if {2 * $sum != $na * ($n - 1)} {
        fail devices.M4.m "$na diode units among $nb mirror units have no common centroid in one row"
    }
    set order D
    for {set i 0} {$i < $n} {incr i} {
        lappend order [expr {[lsearch -exact $apos $i] >= 0 ? "A" : "B"}]
    }
    lappend order D
    return $order
}

# ---- Geometry of one unit from the kit's generator (sky130A.tcl, mos_device, nf = 1, top gate contact only),
# relative to the unit's origin: the gate spans |x| <= L/2 and y0 - W/2 <= y <= y0 + W/2 with y0 = -0.18 ----
proc unit_geometry {W L} {
    set y0 -0.18
    dict create \
        y0 $y0 \
        sd_x [expr {$L / 2.0 + 0.145}] \
        diff_x [expr {$L / 2.0 + 0.29}] \
        diff_top [expr {$y0 + $W / 2.0}] \
        diff_bot [expr {$y0 - $W / 2.0}] \
        poly_bot [expr {$y0 - $W / 2.0 - 0.13}] \
        gate_y [expr {$y0 + $W / 2.0 + 0.32}] \
        gate_hx [expr {($L - 0.04) / 2.0}] \
        well_x [expr {$L / 2.0 + 0.47}] \
        well_bot [expr {$y0 - $W / 2.0 - 0.31}] \
        well_top [expr {$y0 + $W / 2.0 + 0.5}] \
        pitch [expr {$L + 1.0}]
}

# ---- pair_row: the diode and mirror units and the dummies, one instance per unit ----
proc pair_row {model W L order} {
    global U
    box values 0 0 0 0
    magic::gencell sky130::$model xunit0 w $W l $L nf 1 m 1 guard 0 topc 1 botc 0 full_metal 1 \
        viasrc 100 viadrn 100 viagate 100
    set cell [instance list celldef xunit0]
    select cell xunit0
    delete
    set p [dict get $U pitch]
    set counts {A 0 B 0 D 0}
    for {set i 0} {$i < [llength $order]} {incr i} {
        set t [lindex $order $i]
        set name [dict get {A xm4_ B xm8_ D xdum_} $t][dict get $counts $t]
        dict incr counts $t
        place $cell $name [expr {$i * $p}] 0
        if {$i == 0} {set name0 $name}
    }
    # The routing assumes the generator's unit: the first unit's well, at the origin, must span as computed.
    select cell $name0
    set got [bbox_um]
    set want [list [g [expr {-[dict get $U well_x]}]] [g [dict get $U well_bot]] \
                   [g [dict get $U well_x]] [g [dict get $U well_top]]]
    if {$got ne $want} {
        error "capmult.tcl: the kit's $model unit (W=$W L=$L) spans $got um, not $want; the routing assumes the latter"
    }
}

# ---- cap: the MiM, its capacitor centred over the row at x = xc, its metal3 plate's lower edge at y = ybot ----
# The kit's generator (cap_device) centres the drawing with the bottom plate's metal4 contact on the right:
# the plate's centre lies 0.73 um left of the cell's origin; metal3 surrounds the MiM by 0.2 um.
proc cap {model W L xc ybot} {
    global C
    box values 0 0 0 0
    magic::gencell sky130::$model xcc2_tmp w $W l $L m 1
    set cell [instance list celldef xcc2_tmp]
    select cell xcc2_tmp
    delete
    set ox [expr {$xc + 0.73}]
    set oy [expr {$ybot + $L / 2.0 + 0.2}]
    place $cell xcc2 $ox $oy
    select cell xcc2
    set bb [bbox_um]
    set want [list [g [expr {$xc - $W / 2.0 - 0.2}]] [g $ybot]]
    if {[lrange $bb 0 1] ne $want} {
        error "capmult.tcl: the kit's $model (W=$W L=$L) starts at [lrange $bb 0 1], not $want; the routing assumes the latter"
    }
    set C [dict create \
        m3_bot [g $ybot] \
        cap_bot [g [expr {$ybot + 0.2}]] \
        top_bot [g [expr {$ybot + 0.4}]] \
        cap_x1 [g [expr {$xc - $W / 2.0}]] \
        cap_x2 [g [expr {$xc + $W / 2.0}]] \
        bbox $bb]
}

# ---- The n+ tap ring's centre lines: 0.7 um of clearance from the units' diffusion, poly and gate metal1 ----
proc nring {nunits} {
    global U
    set p [dict get $U pitch]
    list [g [expr {-[dict get $U diff_x] - 0.785}]] \
         [g [expr {[dict get $U poly_bot] - 0.785}]] \
         [g [expr {($nunits - 1) * $p + [dict get $U diff_x] + 0.785}]] \
         [g [expr {[dict get $U gate_y] + 0.115 + 0.785}]]
}

# ---- rings: the n-well with its n+ tap ring (VIN) around the row; the p+ substrate ring (VSS) around all ----
proc rings {nunits} {
    global U C R
    lassign [nring $nunits] nx1 ny1 nx2 ny2
    boxum $nx1 $ny1 $nx2 $ny2
    sky130::nwell_draw
    ring_metal $nx1 $ny1 $nx2 $ny2
    # p+ ring centre lines: 1 um outside the n-well (which the kit grows 0.265 um past the n+ ring) and
    # outside the MiM's drawing.
    set bb [dict get $C bbox]
    set px1 [g [expr {min($nx1 - 0.265, [lindex $bb 0]) - 1.0}]]
    set px2 [g [expr {max($nx2 + 0.265, [lindex $bb 2]) + 1.0}]]
    set py1 [g [expr {$ny1 - 0.265 - 1.0}]]
    set py2 [g [expr {[lindex $bb 3] + 1.0}]]
    boxum $px1 $py1 $px2 $py2
    sky130::subconn_guard_draw
    ring_metal $px1 $py1 $px2 $py2
    set R [dict create nx1 $nx1 nx2 $nx2 ny1 $ny1 ny2 $ny2 px1 $px1 px2 $px2 py1 $py1 py2 $py2]
}

# ---- routing ----
# Metal2 tracks across every unit's source/drain metal1, 0.36 um high, 0.52 um apart: NB above the unit's
# centre, N1 on it, VIN below. A via1 joins each strip to its net: drains of A to NB, of B to N1; all sources
# and both dummy terminals to VIN. The active gates share one metal1 line (NB) with a via1 and a metal2 stub
# down to the NB track over each active unit; each dummy's gate is tied by metal1 to its outer strip (VIN).
proc routing {order} {
    global U C R T
    set p [dict get $U pitch]
    set y0 [dict get $U y0]
    set sdx [dict get $U sd_x]
    set gy [dict get $U gate_y]
    set ghx [dict get $U gate_hx]
    set n [llength $order]
    set T [dict create NB [g [expr {$y0 + 0.52}]] N1 [g $y0] VIN [g [expr {$y0 - 0.52}]]]
    set first [expr {$p * 1}]
    set last [expr {$p * ($n - 2)}]
    # Tracks: VIN from ring side to ring side (a via1 to the ring's metal1 at each end), NB and N1 over the
    # active units only.
    set yv [dict get $T VIN]
    rect m2 [dict get $R nx1] [expr {$yv - 0.18}] [dict get $R nx2] [expr {$yv + 0.18}]
    via_at 1 [dict get $R nx1] $yv
    via_at 1 [dict get $R nx2] $yv
    foreach net {NB N1} {
        set y [dict get $T $net]
        rect m2 [expr {$first - $p / 2.0}] [expr {$y - 0.18}] [expr {$last + $p / 2.0}] [expr {$y + 0.18}]
    }
    for {set i 0} {$i < $n} {incr i} {
        set x [expr {$i * $p}]
        set t [lindex $order $i]
        set drain [dict get {A NB B N1 D VIN} $t]
        via_at 1 [expr {$x - $sdx}] [dict get $T $drain]
        via_at 1 [expr {$x + $sdx}] [dict get $T VIN]
        if {$t eq "D"} {
            # Gate to the outer strip: left for the first dummy, right for the last.
            set s [expr {$i == 0 ? -1 : 1}]
            set xs [expr {$x + $s * ($sdx + 0.115)}]
            set xg [expr {$x + $s * ($ghx - 0.2)}]
            rect m1 [expr {min($xs, $xg)}] [expr {[dict get $U diff_top] - 0.1}] \
                    [expr {max($xs, $xg)}] [expr {$gy + 0.115}]
        } else {
            via_at 1 $x $gy
            rect m2 [expr {$x - 0.13}] [dict get $T NB] [expr {$x + 0.13}] $gy
        }
    }
    rect m1 [expr {$first - $ghx}] [expr {$gy - 0.115}] [expr {$last + $ghx}] [expr {$gy + 0.115}]
    # Straps to the MiM, in the gaps beside the row's centre: N1 on metal3 straight into the bottom plate;
    # NB on metal3 to a via3 above the n-well ring, then metal4 into the top plate.
    set xc [expr {($n - 1) * $p / 2.0}]
    set xn1 [expr {$xc + $p}]
    set xnb [expr {$xc - $p}]
    via_at 2 $xn1 [dict get $T N1]
    rect m3 [expr {$xn1 - 0.19}] [dict get $T N1] [expr {$xn1 + 0.19}] [expr {[dict get $C m3_bot] + 0.5}]
    set yv3 [expr {[dict get $R ny2] + 0.6}]
    via_at 2 $xnb [dict get $T NB]
    rect m3 [expr {$xnb - 0.19}] [dict get $T NB] [expr {$xnb + 0.19}] $yv3
    via_at 3 $xnb $yv3
    rect m4 [expr {$xnb - 0.3}] $yv3 [expr {$xnb + 0.3}] [expr {[dict get $C top_bot] + 0.5}]
    dict set T xn1 $xn1
    dict set T xnb $xnb
    dict set T yv3 $yv3
}

# ---- ports: labels on metal in this cell, numbered in the schematic's order VIN N1 NB VSS ----
proc ports {} {
    global T R
    set i 0
    foreach {net layer x y} [list \
            VIN m2 [expr {[dict get $R nx1] + 0.5}] [dict get $T VIN] \
            N1 m3 [dict get $T xn1] [expr {[dict get $R ny2] + 0.6}] \
            NB m4 [dict get $T xnb] [expr {[dict get $T yv3] + 1.0}] \
            VSS m1 [expr {([dict get $R px1] + [dict get $R px2]) / 2.0}] [dict get $R py1]] {
        boxum [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
        label $net c $layer
        port make [incr i]
    }
}

# ---- The cell ----
load capmult -silent
# Magic's start-up cell, which `writeall` would otherwise try and fail to write.
cellname delete (UNNAMED)
units internal
snap internal
set order [unit_order $m4_m $m8_m]
set U [unit_geometry $m4_w $m4_l]
pair_row $m4_model $m4_w $m4_l $order
set ncell [llength $order]
set xc [expr {($ncell - 1) * [dict get $U pitch] / 2.0}]
# The NB via3 sits 0.6 um above the n+ ring's top centre line (see routing); the MiM's metal3 starts 2 um
# above it (the kit's capm.11 asks 1.34 um from the MiM to unrelated metal3).
cap $cc2_model $cc2_w $cc2_l $xc [expr {[lindex [nring $ncell] 3] + 0.6 + 2.0}]
rings $ncell
routing $order
ports
select top cell
puts "capmult: order [join $order {}], bounding box [bbox_um] um"
select clear
writeall force
gds write ../capmult.gds
quit -noprompt
