# =============================================================================
# integrator1.tcl                     svma and integrator1 layout
# =============================================================================

# -----------------------------------------------------------------------------
# SVMA devices
# -----------------------------------------------------------------------------
# W and L in um as in the schematic. fingers is the drawn finger count; the
# fingers of a device are shared out evenly among its units in the rows below.
set svma_devices {
    MI1   nfet_01v8_lvt   96     0.5   4   XPP   INP    TS1   VSS
    MI2   nfet_01v8_lvt   96     0.5   4   XPN   INN    TS1   VSS
    MI3   nfet_01v8_lvt   96     0.5   4   FN    INP    TS2   VSS
    MI4   nfet_01v8_lvt   96     0.5   4   FP    INN    TS2   VSS
    MS1   nfet_01v8_lvt   20     0.15  1   TS1   EN     TT1   VSS
    MS2   nfet_01v8_lvt   20     0.15  1   TS2   EN     TT2   VSS
    MT1   nfet_01v8       24     1     1   TT1   VBN    VSS   VSS
    MT2   nfet_01v8       16     1     1   TT2   CMG    VSS   VSS
    MNAP  nfet_01v8       16     0.5   2   XNP   XNP    SNP   VSS
    MNBP  nfet_01v8       63     0.5   2   SNP   XNN    VSS   VSS
    MNCP  nfet_01v8       2      1     1   SNP   XNP    VSS   VSS
    MNOP  nfet_01v8       33     0.5   2   DNP   XNP    VSS   VSS
    MNAN  nfet_01v8       16     0.5   2   XNN   XNN    SNN   VSS
    MNBN  nfet_01v8       63     0.5   2   SNN   XNP    VSS   VSS
    MNCN  nfet_01v8       2      1     1   SNN   XNN    VSS   VSS
    MNON  nfet_01v8       33     0.5   2   DNN   XNN    VSS   VSS
    MEQN  nfet_01v8       0.42   2     1   XNP   VDD    XNN   VSS
    MCNP  nfet_01v8_lvt   300    0.25  8   OUTP  VCASN  DNP   VSS
    MCNN  nfet_01v8_lvt   300    0.25  8   OUTN  VCASN  DNN   VSS
    MQNP  nfet_01v8_lvt   10     0.15  1   OUTP  HOLD   VCM   VSS
    MQNN  nfet_01v8_lvt   10     0.15  1   OUTN  HOLD   VCM   VSS
    MQN3  nfet_01v8_lvt   4      0.15  1   CMC   HOLD   VBN   VSS
    MF1   pfet_01v8_lvt   30     2     2   FP    FP     VDD   VDD
    MF2   pfet_01v8_lvt   30     2     2   XNP   FP     VDD   VDD
    MF3   pfet_01v8_lvt   30     2     2   FN    FN     VDD   VDD
    MF4   pfet_01v8_lvt   30     2     2   XNN   FN     VDD   VDD
    MEQP  pfet_01v8_lvt   0.42   2     1   FN    VSS    FP    VDD
    MPAP  pfet_01v8_lvt   33.6   0.35  2   XPP   XPP    SPP   VDD
    MPBP  pfet_01v8_lvt   132.3  0.35  4   SPP   XPN    VDD   VDD
    MPCP  pfet_01v8_lvt   3      0.5   1   SPP   XPP    VDD   VDD
    MPOP  pfet_01v8_lvt   55.5   0.35  2   DPP   XPP    VDD   VDD
    MPAN  pfet_01v8_lvt   33.6   0.35  2   XPN   XPN    SPN   VDD
    MPBN  pfet_01v8_lvt   132.3  0.35  4   SPN   XPP    VDD   VDD
    MPCN  pfet_01v8_lvt   3      0.5   1   SPN   XPN    VDD   VDD
    MPON  pfet_01v8_lvt   55.5   0.35  2   DPN   XPN    VDD   VDD
    MCPP  pfet_01v8       288    0.5   8   DPP   VCASP  OUTP  VDD
    MCPN  pfet_01v8       288    0.5   8   DPN   VCASP  OUTN  VDD
    MQPP  pfet_01v8_lvt   40     0.35  2   OUTP  HOLDB  VCM   VDD
    MQPN  pfet_01v8_lvt   40     0.35  2   OUTN  HOLDB  VCM   VDD
    MQP3  pfet_01v8_lvt   4      0.35  1   CMC   HOLDB  VBN   VDD
    CCP   cap_mim_m3_1    15.5   15.5  1   OUTP  CMC    -     -
    CCN   cap_mim_m3_1    15.5   15.5  1   OUTN  CMC    -     -
    RTIE  res_generic_m1  1      1     1   CMC   CMG    -     -
}

# -----------------------------------------------------------------------------
# SVMA rows, bottom first
# -----------------------------------------------------------------------------
# Each pair is split into units that sit mirrored about the centre of its
# group, so both sides of a pair share one centroid. The rows follow the
# signal, so a net between two stages crosses one channel. Each row holds one
# device type, two or three groups side by side, which keeps the cell near
# square with tall fingers.
set svma_rows {
    {CCP MQNP MCNP MCNN MQN3 RTIE MCNN MCNP MQNN CCN}
    {MNOP MNON MNBP MNBN MNAP MNAN MNCP MEQN MNCN MNAN MNAP MNBN MNBP MNON MNOP
     MS1 MT1 MI1 MI2 MI2 MI1 MI3 MI4 MI4 MI3 MT2 MS2}
    {MF1 MF2 MF2 MF1 MEQP MF3 MF4 MF4 MF3
     MPOP MPON MPBP MPBN MPAP MPAN MPCP MPCN MPAN MPAP MPBN MPBP MPON MPOP
     MQPP MQP3 MCPP MCPN MCPN MCPP MQPN}
}
set svma_ports {INP INN OUTP OUTN VCM VBN VCASN VCASP EN ENB HOLD HOLDB VDD VSS}

# Order of the channel tracks and of the trunks, the mirror nodes nearest the
# cell. The two nets of a pair get a free slot between them, because their
# coupling counts twice for the differential signal. Adjacent pairs are split
# by a grounded track, so both nets of a pair see the next pair alike. The
# bias and common-mode nets are high-impedance, so the outputs and the clocks
# are kept off them by a rail or a free slot (-).
set svma_order {
    {XPP XPN} VSS#1 {XNP XNN} VSS#2 {FP FN} VSS#3 {SPP SPN} VSS#4 {SNP SNN}
    VSS#5 {INP INN} VSS#6 {TS1 TS2} - {TT1 TT2} - {DPP DPN} - {DNP DNN} VDD
    {OUTP OUTN} VSS - CMC CMG VBN VCM VCASN VCASP - HOLD HOLDB EN ENB
}

# -----------------------------------------------------------------------------
# Switch unit and integrator rows
# -----------------------------------------------------------------------------
set tgate_devices {
    MN    nfet_01v8_lvt   5      0.15  1   A     CK     B     VSS
    MP    pfet_01v8_lvt   10     0.35  1   A     CKB    B     VDD
}

# switch rows above the array, bottom first, in the order of the SPICE level
set switch_rows {
    {xsip1 xsip2 xsip3 xsip4 xsip5 xsip6
     xsin1 xsin2 xsin3 xsin4 xsin5 xsin6}
    {xdpp1 xdpp2 xdpp3 xdpp4 xdpp5 xdpp6
     xdpn1 xdpn2 xdpn3 xdpn4 xdpn5 xdpn6
     xdnp1 xdnp2 xdnp3 xdnp4 xdnp5 xdnp6
     xdnn1 xdnn2 xdnn3 xdnn4 xdnn5 xdnn6}
    {xtcp1 xtcp2 xtcp3 xtcp4 xtcp5 xtcp6
     xtcn1 xtcn2 xtcn3 xtcn4 xtcn5 xtcn6}
    {xtsp1 xtsp2 xtsp3 xtsp4 xtsp5 xtsp6 xtsp7 xtsp8 xtsp9 xtsp10
     xtsn1 xtsn2 xtsn3 xtsn4 xtsn5 xtsn6 xtsn7 xtsn8 xtsn9 xtsn10}
    {xrsp1 xrsp2 xrsp3 xrsp4
     xrsn1 xrsn2 xrsn3 xrsn4
     xrop1 xrop2 xrop3 xrop4
     xron1 xron2 xron3 xron4}
    {xhop1 xhop2 xhop3 xhop4 xhop5 xhop6 xhop7 xhop8
     xhon1 xhon2 xhon3 xhon4 xhon5 xhon6 xhon7 xhon8}
    {xhop9 xhop10 xhop11 xhop12 xhop13 xhop14 xhop15 xhop16
     xhon9 xhon10 xhon11 xhon12 xhon13 xhon14 xhon15 xhon16}
    {xcosp1 xcosp2 xcosp3 xcosp4
     xcosn1 xcosn2 xcosn3 xcosn4
     xcocp1 xcocp2 xcocp3 xcocp4
     xcocn1 xcocn2 xcocn3 xcocn4}
    {xcisn1 xcisn2 xcisn3 xcisn4 xcisn5 xcisn6
     xcisp1 xcisp2 xcisp3 xcisp4 xcisp5 xcisp6
     xcicp1 xcicp2 xcicp3 xcicp4 xcicp5 xcicp6
     xcicn1 xcicn2 xcicn3 xcicn4 xcicn5 xcicn6}
}
# resonator switches and Cg, in the band across the middle of the array
set resonator_row {xgap1 xgbp1 xgap2 xgbp2 xcgp0 xcgn0 xcgn1 xcgp1 xgan1 xgbn1 xgan2 xgbn2}

# Lower half of the active array, bottom row first: a CsP, b CsN, P CiP,
# N CiN. The upper half is this pattern turned through 180 degrees, so every
# capacitor has its centroid at the centre of the array.
set array_half {
    {P N P N P N P N P N P N P N P N P N P N}
    {N P N P N P N P N P N P N P N P N P N P}
    {P N a b P N a b P N a b P N a b P N a b}
    {a b N P b a P N a b N P b a P N a b N P}
}
array set array_groups {a xcsp b xcsn P xcip N xcin}

set integrator_ports {INP INN OUTP OUTN Y2P Y2N VREFP VREFN VCM VCMI VBN VCASN
    VCASP P1 P1B P1D P1DB P2 P2B P2D P2DB EN ENB HOLD HOLDB D1P D1PB D1N D1NB
    RSTI RSTB CH CHB CHO CHOB VDD VSS}

# -----------------------------------------------------------------------------
# Drawing rules (um)
# -----------------------------------------------------------------------------
set pitch      0.8
set stub_width 0.4
set stub_step  0.9
set unit_gap   0.6
set row_gap    1.0

# =============================================================================
# Primitives
# =============================================================================
proc um {value} {return [expr {int(round($value * 200.0))}]}

# An odd finger width puts a device centre between grid points, where a via
# box rounded edge by edge can lose its cut. Via centres are snapped first.
proc grid {value} {return [expr {round($value * 200.0) / 200.0}]}

proc rect {layer x0 y0 x1 y1} {
    box values [um $x0] [um $y0] [um $x1] [um $y1]
    paint $layer
}

# a box of half sizes hx by hy about a point already on the grid
proc centred {layer x y hx hy} {
    rect $layer [expr {$x - $hx}] [expr {$y - $hy}] [expr {$x + $hx}] [expr {$y + $hy}]
}

# via1 with its 0.03 um surround along x (h) or y (v)
proc via1 {x y dir} {
    set x [grid $x]
    set y [grid $y]
    if {$dir eq "h"} {
        centred metal1 $x $y 0.16 0.13
    } else {
        centred metal1 $x $y 0.13 0.16
    }
    centred metal2 $x $y 0.13 0.16
    centred via1   $x $y 0.13 0.13
}

proc via2 {x y} {
    set x [grid $x]
    set y [grid $y]
    centred metal2 $x $y 0.2 0.2
    centred metal3 $x $y 0.2 0.2
    centred via2   $x $y 0.14 0.14
}

# the m3 pad is 0.5 um a side for the minimum area rule
proc via3 {x y} {
    set x [grid $x]
    set y [grid $y]
    centred metal3 $x $y 0.25 0.25
    centred metal4 $x $y 0.2 0.2
    centred via3   $x $y 0.16 0.16
}

proc instance_box {name} {
    select cell $name
    set values [box values]
    select clear
    return [lmap value $values {expr {$value / 200.0}}]
}

# =============================================================================
# Placement state
# =============================================================================
# stubs: {net x y} points on metal3 to be joined to the channel above (or
# below, for array rows); tracks: {net y x0 x1}; shields: {net y x0 x1}.
proc reset_state {} {
    global stubs tracks extents units
    set stubs {}
    set tracks {}
    set extents [list 1e9 1e9 -1e9 -1e9]
    set units 0
}

proc grow {x0 y0 x1 y1} {
    global extents
    lassign $extents ex0 ey0 ex1 ey1
    set extents [list [expr {min($ex0, $x0)}] [expr {min($ey0, $y0)}] \
                      [expr {max($ex1, $x1)}] [expr {max($ey1, $y1)}]]
}

proc stub {net x y} {
    global stubs
    lappend stubs [list $net $x $y]
}

# =============================================================================
# Transistor unit
# =============================================================================
# Places one kit device with its lower guard-ring centre line at y0 and its
# left edge at x0. Gate, source and drain go up to stubs at the centre and
# 0.9 um either side. Returns the right edge and the top of the ring.
proc mos_unit {name model w l nf x0 y0 drain gate source ring} {
    global stub_step
    box values [um $x0] [um $y0] [um $x0] [um $y0]
    set parameters [list w $w l $l nf $nf guard 1 full_metal 1 topc 1 botc 1]
    if {$ring eq "top"} {lappend parameters viagt 100} else {lappend parameters viagb 100}
    magic::gencell sky130::sky130_fd_pr__$model $name {*}$parameters
    lassign [instance_box $name] bx0 by0 bx1 by1
    set cx [grid [expr {($bx0 + $bx1) / 2.0}]]
    set cy [expr {($by0 + $by1) / 2.0}]
    set p  [expr {$l + 0.29}]
    set top [expr {$cy + $w / 2.0}]

    # gate bar over the upper poly contacts
    set xg0 [expr {$cx + (0.5 - $nf / 2.0) * $p}]
    set xg1 [expr {$cx + ($nf - 0.5 - $nf / 2.0) * $p}]
    # the kit sets p-channel contacts 45 nm further from the diffusion
    set gap [expr {[string index $model 0] eq "p" ? 0.205 : 0.16}]
    # At an odd finger width the kit's contacts and the bar round apart, and a
    # 5 nm notch opens beside the via pad. The bar is made as tall as the pad.
    set yg [grid [expr {$top + $gap + 0.115}]]
    rect metal1 [expr {$xg0 - 0.145}] [expr {min($top + $gap, $yg - 0.13)}] \
                [expr {$xg1 + 0.145}] [expr {max($top + $gap + 0.23, $yg + 0.13)}]

    # the lower contacts are joined too, which also gives them the minimum m1 area
    set bottom [expr {$cy - $w / 2.0}]
    rect metal1 [expr {$xg0 - 0.185}] [expr {$bottom - $gap - 0.23}] [expr {$xg1 + 0.185}] [expr {$bottom - $gap}]
    via1 $cx $yg h
    rect metal2 [expr {$cx - 0.13}] [expr {$yg - 0.16}] [expr {$cx + 0.13}] [expr {$yg + 0.7}]
    via2 $cx [expr {$yg + 0.5}]
    stub $gate $cx [expr {$yg + 0.5}]

    # Short gates with several fingers have their poly contacts alternately at
    # top and bottom, so the lower bar is tied to the gate by a metal3 spine.
    if {$nf > 1 && $l < 0.26} {
        set yb [grid [expr {$bottom - $gap - 0.115}]]
        rect metal1 [expr {$xg0 - 0.185}] [expr {min($bottom - $gap - 0.23, $yb - 0.13)}] \
                    [expr {$xg1 + 0.185}] [expr {max($bottom - $gap, $yb + 0.13)}]
        via1 $cx $yb h
        via2 $cx $yb
        rect metal3 [expr {$cx - 0.2}] [expr {$yb - 0.2}] [expr {$cx + 0.2}] [expr {$yg + 0.7}]
    }

    # source and drain bars on metal2
    set xs [expr {$cx - $stub_step}]
    set xd [expr {$cx + $stub_step}]
    if {$nf == 1} {
        set ys [grid $cy]
        set yd [grid $cy]
    } else {
        set ys [grid [expr {$cy - $w / 4.0}]]
        set yd [grid [expr {$cy + $w / 4.0}]]
    }
    foreach {kind y xstub net} [list 0 $ys $xs $source 1 $yd $xd $drain] {
        set lo $xstub
        set hi $xstub
        for {set k $kind} {$k <= $nf} {incr k 2} {
            set xk [expr {$cx + ($k - $nf / 2.0) * $p}]
            via1 $xk $y v
            set lo [expr {min($lo, $xk)}]
            set hi [expr {max($hi, $xk)}]
        }
        set left  [expr {$lo == $xstub ? $lo - 0.2 : $lo - 0.13}]
        set right [expr {$hi == $xstub ? $hi + 0.2 : $hi + 0.13}]
        rect metal2 $left [expr {$y - 0.2}] $right [expr {$y + 0.2}]
        via2 $xstub $y
        stub $net $xstub $y
    }
    grow $bx0 $by0 $bx1 $by1
    return [list [expr {max($bx1, $xd + 0.2)}] [expr {$by1 - 0.265}] [expr {min($bx0, $xs - 0.2)}]]
}

# =============================================================================
# MIM unit
# =============================================================================
# The kit cell puts its m3 bottom plate's lower left at (x0, y0). Both plates
# leave on the side dir (1 up, -1 down), the top plate on metal4. Other metal3
# must stay 1.34 um from the top plate, so the plates are taken out 1.8 um
# before anything else starts.
proc mim_unit {name w l x0 y0 top bottom dir} {
    box values [um $x0] [um $y0] [um $x0] [um $y0]
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w $w l $l
    set height [expr {$l + 0.4}]
    set xt [expr {$x0 + 0.2 + $w / 2.0}]
    set xb [expr {$x0 + $w + 1.0}]
    if {$dir > 0} {
        set yout [expr {$y0 + $height + 1.8}]
        rect metal4 [expr {$xt - 0.2}] [expr {$y0 + $l - 1.0}] [expr {$xt + 0.2}] $yout
        rect metal3 [expr {$xb - 0.2}] [expr {$y0 + $height - 0.5}] [expr {$xb + 0.2}] $yout
    } else {
        set yout [expr {$y0 - 1.8}]
        rect metal4 [expr {$xt - 0.2}] $yout [expr {$xt + 0.2}] [expr {$y0 + 1.0}]
        rect metal3 [expr {$xb - 0.2}] $yout [expr {$xb + 0.2}] [expr {$y0 + 0.5}]
    }
    via3 $xt $yout
    stub $top $xt $yout
    stub $bottom $xb $yout
    grow $x0 [expr {min($y0, $yout - 0.3)}] [expr {$x0 + $w + 1.86}] [expr {max($y0 + $height, $yout + 0.3)}]
    return [list [expr {$x0 + $w + 1.86}] [expr {$y0 + $height}]]
}

# metal1 resistor, terminals out to both sides on metal2
proc res_unit {name w l x0 y0 top bottom} {
    global stub_step
    set cx [expr {$x0 + 1.2}]
    box values [um [expr {$cx - $w / 2.0}]] [um $y0] [um [expr {$cx - $w / 2.0}]] [um $y0]
    magic::gencell sky130::sky130_fd_pr__res_generic_m1 $name w $w l $l
    lassign [instance_box $name] bx0 by0 bx1 by1
    set cx [expr {($bx0 + $bx1) / 2.0}]
    set yt [expr {$by1 - 0.15}]
    set yb [expr {$by0 + 0.15}]
    foreach {y xstub net} [list $yt [expr {$cx + $stub_step}] $top $yb [expr {$cx - $stub_step}] $bottom] {
        via1 $cx $y h
        rect metal2 [expr {min($cx, $xstub) - 0.2}] [expr {$y - 0.2}] [expr {max($cx, $xstub) + 0.2}] [expr {$y + 0.2}]
        via2 $xstub $y
        stub $net $xstub $y
    }
    grow $bx0 $by0 $bx1 $by1
    return [list [expr {$cx + $stub_step + 0.2}] $by1]
}

# =============================================================================
# Rows
# =============================================================================
# A row is a list of units {kind name model w l nf drain gate source bulk}.
# Bulk rings are joined by metal1 rails: n-channel rings along the bottom,
# p-channel rings along the bottom too, or along the top in a mixed row.
proc place_row {row_units x0 y0} {
    global unit_gap
    set kinds [lsort -unique [lmap u $row_units {string index [lindex $u 1] 0}]]
    set mixed [expr {"n" in $kinds && "p" in $kinds}]
    set x [expr {$x0 + 2.0}]
    set top_ring {}
    set rails {}
    foreach u $row_units {
        lassign $u name model w l nf drain gate source bulk
        if {$model eq "cap_mim_m3_1"} {
            lassign [mim_unit $name $w $l [expr {$x + 1.4}] [expr {$y0 + 1.0}] $drain $gate 1] right ytop
            set x [expr {$right + 2.0}]
            continue
        }
        if {$model eq "res_generic_m1"} {
            lassign [res_unit $name $w $l $x [expr {$y0 + 0.5}] $drain $gate] right ytop
            set x [expr {$right + $unit_gap}]
            continue
        }
        set ring bottom
        if {$mixed && [string index $model 0] eq "p"} {set ring top}
        lassign [mos_unit $name $model $w $l $nf [expr {$x + 0.55}] $y0 $drain $gate $source $ring] right ytop left
        if {![info exists well_x0]} {
            lassign [list $left $y0 $right $ytop] well_x0 well_y0 well_x1 well_y1
        }
        set well_x1 [expr {max($well_x1, $right)}]
        set well_y1 [expr {max($well_y1, $ytop)}]
        set x [expr {$right + $unit_gap}]
        if {$ring eq "top"} {set top_ring $ytop}
        dict set rails $ring $bulk
    }
    set x1 [expr {$x - $unit_gap}]

    # one well for a row of p-channel units
    if {$kinds eq "p"} {
        rect nwell $well_x0 [expr {$well_y0 - 0.265}] $well_x1 [expr {$well_y1 + 0.265}]
    }

    # bulk rails and their stubs at the left end
    set xs [expr {$x0 + 0.3}]
    dict for {ring net} $rails {
        set y [expr {$ring eq "top" ? $top_ring : $y0}]
        rect metal1 [expr {$x0 + 0.1}] [expr {$y - 0.115}] $x1 [expr {$y + 0.115}]
        via1 $xs $y h
        via2 $xs $y
        stub $net $xs $y
        set xs [expr {$xs + 0.9}]
    }
    return $x1
}

# fingers of a device shared over its units
proc expand_row {devices names} {
    array set count {}
    foreach name $names {incr count($name)}
    set row_units {}
    array set seen {}
    foreach name $names {
        set d [dict get $devices $name]
        lassign $d model w l fingers drain gate source bulk
        set index [incr seen($name)]
        if {$model eq "cap_mim_m3_1" || $model eq "res_generic_m1"} {
            lappend row_units [list ${name} $model $w $l 1 $drain $gate $source $bulk]
            continue
        }
        if {$fingers % $count($name) != 0} {error "$name: $fingers fingers over $count($name) units"}
        set nf [expr {$fingers / $count($name)}]
        set wf [expr {round(double($w) / $fingers * 200.0) * 0.005}]
        lappend row_units [list ${name}_$index $model $wf $l $nf $drain $gate $source $bulk]
    }
    return $row_units
}

# =============================================================================
# Channels and trunks
# =============================================================================
# Joins the pending stubs to metal2 tracks in a channel starting at y0, one
# track a net in the given order, and returns the channel's top.
proc channel {y0 {order {}}} {
    global stubs tracks pitch
    set nets [lsort -unique [lmap s $stubs {lindex $s 0}]]
    set ordered [concat [spread $order $nets] [lmap n $nets {expr {$n in [concat {*}$order] ? [continue] : $n}}]]
    set y [expr {$y0 + 0.5}]
    foreach net $ordered {
        if {$net eq "-"} {
            set y [expr {$y + $pitch}]
            continue
        }
        set xs [lmap s $stubs {expr {[lindex $s 0] eq $net ? [lindex $s 1] : [continue]}}]
        foreach s $stubs {
            lassign $s snet sx sy
            if {$snet ne $net} continue
            rect metal3 [expr {$sx - 0.2}] [expr {min($sy, $y) - 0.2}] [expr {$sx + 0.2}] [expr {max($sy, $y) + 0.2}]
            via2 $sx $y
        }
        if {![llength $xs]} {set xs [lmap s $stubs {lindex $s 1}]}
        lappend tracks [list $net $y [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
        set y [expr {$y + $pitch}]
    }
    set stubs {}
    return [expr {$y - $pitch + 0.5}]
}

# Nets of the order list that are present, a pair given as {A B} with a free
# slot (-) between its nets when both are present, and the free slots and
# shield tracks (NET#k) that stand between present nets.
proc spread {order nets} {
    set result {}
    foreach item $order {
        if {$item eq "-" || [string match *#* $item]} {
            set last [lindex $result end]
            if {[llength $result] && $last ne "-" && ![string match *#* $last]} {lappend result $item}
            continue
        }
        set present [lmap n $item {expr {$n in $nets ? $n : [continue]}}]
        if {[llength $present] == 2} {
            lappend result [lindex $present 0] - [lindex $present 1]
        } else {
            lappend result {*}$present
        }
    }
    while {[lindex $result end] eq "-" || [string match *#* [lindex $result end]]} {
        set result [lrange $result 0 end-1]
    }
    return $result
}

# Tracks of a net in two or more channels, and the ports, meet a metal3 trunk
# in a column starting at x0 and growing by dir. Shield tracks (NET#k) run
# over the whole channel and join the trunk of NET.
proc trunks {x0 dir ports {reach {}} {order {}}} {
    global tracks extents
    set count [dict create]
    foreach t $tracks {
        set net [lindex [split [lindex $t 0] #] 0]
        dict incr count $net
    }
    set needed [lmap net [lsort [dict keys $count]] {
        expr {[dict get $count $net] > 1 || $net in $ports ? $net : [continue]}
    }]
    set names [concat [spread $order $needed] [lmap n $needed {expr {$n in [concat {*}$order] ? [continue] : $n}}]]
    set names [lmap n $names {expr {[string match *#* $n] ? "-" : $n}}]
    set trunk_x [dict create]
    set x $x0
    foreach net $names {
        if {$net ne "-"} {dict set trunk_x $net $x}
        set x [expr {$x + $dir * 0.9}]
    }
    foreach t $tracks {
        lassign $t name y tx0 tx1
        set net [lindex [split $name #] 0]
        if {[dict exists $trunk_x $net]} {
            set xt [dict get $trunk_x $net]
            set tx0 [expr {min($tx0, $xt)}]
            set tx1 [expr {max($tx1, $xt)}]
            via2 $xt $y
            dict lappend trunk_y $net $y
        }
        rect metal2 [expr {$tx0 - 0.2}] [expr {$y - 0.2}] [expr {$tx1 + 0.2}] [expr {$y + 0.2}]
    }
    # a port that nothing inside uses still gets a labelled stub
    foreach net $ports {
        if {![dict exists $trunk_x $net]} {
            dict set trunk_x $net $x
            dict set trunk_y $net [expr {[lindex $extents 1] + 1.0}]
            set x [expr {$x + $dir * 0.9}]
        }
    }
    dict for {net xt} $trunk_x {
        set ys [dict get $trunk_y $net]
        set lo [tcl::mathfunc::min {*}$ys]
        set hi [tcl::mathfunc::max {*}$ys]
        if {$net in $ports && $reach ne ""} {set lo [expr {min($lo, $reach)}]}
        set hi [expr {max($hi, $lo + 1.0)}]
        rect metal3 [expr {$xt - 0.2}] [expr {$lo - 0.2}] [expr {$xt + 0.2}] [expr {$hi + 0.2}]
        if {$net in $ports} {
            box values [um [expr {$xt - 0.2}]] [um [expr {$lo - 0.2}]] [um [expr {$xt + 0.2}]] [um [expr {$lo + 0.4}]]
            label $net c metal3
            port make
        }
        grow [expr {$xt - 0.2}] [expr {$lo - 0.2}] [expr {$xt + 0.2}] [expr {$hi + 0.2}]
    }
    set tracks {}
    return $trunk_x
}

# =============================================================================
# SVMA
# =============================================================================
snap internal
drc off
load svma -silent
reset_state

set devices [dict create]
foreach {name model w l fingers drain gate source bulk} $svma_devices {
    dict set devices $name [list $model $w $l $fingers $drain $gate $source $bulk]
}

set y 0.0
set right 0.0
foreach names $svma_rows {
    set row_units [expand_row $devices $names]
    set x1 [place_row $row_units 0.0 $y]
    set right [expr {max($right, $x1)}]
    set y [expr {[channel [expr {[lindex $extents 3] + 0.6}] $svma_order] + $row_gap}]
}
set svma_trunks [trunks -1.0 -1 $svma_ports -1.0 $svma_order]
select top cell
set svma_box [lmap value [box values] {expr {$value / 200.0}}]

# =============================================================================
# integrator1
# =============================================================================
# Switch and capacitor units come from the SPICE level.
set spice [open spice/integrator1.spice]
set tgates [dict create]
set wide [dict create]
set caps [dict create]
while {[gets $spice line] >= 0} {
    set fields [regexp -all -inline {\S+} [string tolower $line]]
    if {[lindex $fields 0] eq "xamp"} {
        set amplifier_nets [string toupper [lrange $fields 1 end-1]]
    } elseif {[lindex $fields end] eq "tgate"} {
        dict set tgates [lindex $fields 0] [string toupper [lrange $fields 1 4]]
    } elseif {[regexp {^(x\w+)([np])$} [lindex $fields 0] -> switch side]
              && [string match *fet_01v8_lvt [lindex $fields 5]]} {
        regexp {\sm=([0-9]+)} $line -> units
        dict set wide $switch $side [string toupper [lrange $fields 1 3]]
        dict set wide $switch units $units
    } elseif {[string match *cap_mim_m3_1 [lindex $fields 3]]} {
        regexp {w=([0-9.]+)} [string tolower $line] -> w
        regexp {l=([0-9.]+)} [string tolower $line] -> l
        dict set caps [lindex $fields 0] [list [string toupper [lindex $fields 1]] [string toupper [lindex $fields 2]] $w $l]
    }
}
close $spice

# A wide switch is drawn as its units, named as the rows list them.
dict for {switch parts} $wide {
    lassign [dict get $parts n] a clock b
    set clockb [lindex [dict get $parts p] 1]
    for {set k 1} {$k <= [dict get $parts units]} {incr k} {
        dict set tgates $switch$k [list $clock $clockb $a $b]
    }
}

set unit [dict create]
foreach {name model w l fingers drain gate source bulk} $tgate_devices {
    dict set unit $name [list $model $w $l $drain $gate $source $bulk]
}

proc switch_units {names} {
    global tgates caps unit
    set row_units {}
    foreach name $names {
        if {[dict exists $caps $name]} {
            lassign [dict get $caps $name] top bottom w l
            lappend row_units [list $name cap_mim_m3_1 $w $l 1 $top $bottom - -]
            continue
        }
        lassign [dict get $tgates $name] clock clockb a b
        foreach device {MN MP} {
            lassign [dict get $unit $device] model w l drain gate source bulk
            set pins [dict create A $a B $b CK $clock CKB $clockb]
            lappend row_units [list ${name}_$device $model $w $l 1 \
                [dict get $pins $drain] [dict get $pins $gate] [dict get $pins $source] $bulk]
        }
    }
    return $row_units
}

# the resonator band: switch row measured in a scratch cell, then centred
proc band {y centre} {
    global resonator_row stubs extents resonator_order
    set saved $extents
    load scratch -silent
    set x1 [place_row [switch_units $resonator_row] 0.0 0.0]
    set stubs {}
    set extents $saved
    load integrator1
    set x0 [expr {round(($centre - ($x1 + 2.0) / 2.0) * 200.0) * 0.005}]
    place_row [switch_units $resonator_row] $x0 [expr {$y + 1.0}]
    return [expr {[channel [expr {[lindex $extents 3] + 0.6}] $resonator_order] + 1.4}]
}

# Cg's plates get their own tracks, with grounded tracks between them and
# between them and the summing nodes.
set resonator_order {GAP VSS#1 GBP VSS#2 GBN VSS#3 GAN VSS#4 SN SP}

load integrator1 -silent
reset_state

# capacitor groups
array set group_nets {}
array set group_size {}
dict for {name value} $caps {
    set group [string range $name 0 3]
    lassign $value top bottom w l
    set group_nets($group) [list $top $bottom]
    incr group_size($group)
    set unit_size($group) [list $w $l]
}
set rows_half [llength $array_half]
set columns [llength [lindex $array_half 0]]
set active {}
for {set r 0} {$r < 2 * $rows_half} {incr r} {
    set line {}
    for {set c 0} {$c < $columns} {incr c} {
        if {$r < $rows_half} {
            lappend line [lindex $array_half $r $c]
        } else {
            lappend line [lindex $array_half [expr {2 * $rows_half - 1 - $r}] [expr {$columns - 1 - $c}]]
        }
    }
    lappend active $line
}
foreach letter {a b P N} {
    set n [llength [lsearch -all [concat {*}$active] $letter]]
    set group $array_groups($letter)
    if {$n != $group_size($group)} {error "array: $n units of $group, $group_size($group) in the netlist"}
}

# array rows, bottom dummies first; the lower half leaves downwards and the
# upper half upwards, leaving the middle band to the resonator switches
lassign $unit_size(xcsp) big_w big_l
set unit_pitch_x [expr {$big_w + 1.86 + 1.4}]
# The nets of side P and side N lie on either side of a grounded track, so
# the summing nodes and the outputs see the other side alike.
set array_order {VSS BP TP OUTP SP VSS#1 SN OUTN TN BN}
set y 0.0
set index 0
for {set r -1} {$r <= 2 * $rows_half} {incr r} {
    set dir [expr {$r < $rows_half ? -1 : 1}]
    set row_nets {}
    for {set c -1} {$c <= $columns} {incr c} {
        if {$r < 0 || $r >= 2 * $rows_half || $c < 0 || $c >= $columns} {
            lappend row_nets {VSS VSS}
        } else {
            lappend row_nets $group_nets($array_groups([lindex $active $r $c]))
        }
    }
    set count [llength [lsort -unique [concat {*}$row_nets]]]
    # shield tracks take a slot of the channel too
    incr count [llength [lsearch -all $array_order *#*]]
    set ycap $y
    if {$dir < 0} {set ycap [expr {$y + ($count - 1) * $pitch + 2.5}]}
    set c -1
    foreach nets $row_nets {
        set x [expr {($c + 1) * $unit_pitch_x}]
        mim_unit cap[incr index] $big_w $big_l $x $ycap {*}$nets $dir
        incr c
    }
    set ytop [expr {$ycap + $big_l + 0.4}]
    if {$dir < 0} {
        channel $y $array_order
        set y [expr {$ytop + 1.4}]
    } else {
        set y [expr {[channel [expr {$ytop + 1.6}] $array_order] + 1.4}]
    }
    if {$r == $rows_half - 1} {
        set y [band $y [expr {(($columns + 2) * $unit_pitch_x - 1.4) / 2.0}]]
    }
}

# =============================================================================
# Switch rows and the amplifier
# =============================================================================
set y [expr {$y + 1.0}]
foreach names [lrange $switch_rows 0 end-1] {
    place_row [switch_units $names] 0.0 $y
    set y [expr {[channel [expr {[lindex $extents 3] + 0.6}]] + $row_gap}]
}
place_row [switch_units [lindex $switch_rows end]] 0.0 $y

# the amplifier's port trunks come down into the last switch channel
set y0 [expr {[lindex $extents 3] + 0.6}]
set nets [lsort -unique [concat [lmap s $stubs {lindex $s 0}] $amplifier_nets]]
set y1 [expr {$y0 + 0.5 + [llength $nets] * $pitch + 1.0}]
# the amplifier keeps its own x, so its port trunks come down left of the switches
lassign $svma_box sx0 sy0 sx1 sy1
set dx 0.0
set dy [expr {$y1 - $sy0}]
box values [um $dx] [um $dy] [um $dx] [um $dy]
getcell svma
lassign [instance_box svma_0] ix0 iy0 ix1 iy1
select cell svma_0
move e [um [expr {$dx + $sx0 - $ix0}]]
move n [um [expr {$dy + $sy0 - $iy0}]]
select clear
grow [expr {$dx + $sx0}] [expr {$dy + $sy0}] [expr {$dx + $sx1}] [expr {$dy + $sy1}]
foreach port $svma_ports net $amplifier_nets {
    set x [expr {[dict get $svma_trunks $port] + $dx}]
    rect metal3 [expr {$x - 0.2}] [expr {$y1 - 0.2}] [expr {$x + 0.2}] [expr {$y1 + 0.6}]
    stub $net $x $y1
}
channel $y0

trunks [expr {[lindex $extents 2] + 1.5}] 1 $integrator_ports

# =============================================================================
# Output
# =============================================================================
file mkdir build/layout
load svma
gds write build/layout/svma.gds
load integrator1
gds write build/layout/integrator1.gds
quit -noprompt
