file mkdir build/layout
cd build/layout
set pdk_tech $::env(PDK_ROOT)/sky130A/libs.tech

# RESISTOR UNIT
# One unit of res_generic_po, 20 um wide. The kit's generator draws one row
# of 58 poly contacts at each end and its body marker up to that row
# (res_to_endcont = contact half size + poly surround). Two more rows are
# drawn beyond each end, 0.34 um apart, because a single row is 10 % of the
# unit at tt and does not follow the body's sheet over the corners. Each end
# is then a ladder: 0.08 um of poly before the first row, three rows of
# rcp1 / 58, and 0.17 um of poly between rows. L makes body plus ends 50 ohm
# at tt.
set RW 20.0
set RL 19.55
set NC 58
set EXT 0.68
set RPAR [list w $RW l $RL guard 0 res_to_endcont 0.165]
set WEFF [expr {$RW - 0.056}]
proc end_ohms {c p p0} {
    return "$p0+$c*($p*$p+3*$p*$c+$c*$c)/($p*$p+4*$p*$c+3*$c*$c)"
}
set RTERM "2*([end_ohms (rcp1/$NC) ([format %.6f [expr {0.34 / $WEFF}]]*sw_rp1) [format %.6f [expr {0.08 / $WEFF}]]*sw_rp1])"

# Ends' share of the unit at the three resistor corners, from the kit's
# own parameter files (sw_rp1 of the combined models, rcp1 of its rescap).
proc kit_value {file pattern} {
    set fh [open $file]
    set text [read $fh]
    close $fh
    if {![regexp $pattern $text -> value]} {error "no $pattern in $file"}
    return $value
}
puts "END SHARE of the resistor unit (W $RW um, L $RL um, 3 rows of $NC contacts per end)"
puts "  r = $RTERM"
foreach {corner par rescap} {
    typical parameters_res_nom res_typical__cap_typical
    low parameters_res_low res_low__cap_low
    high parameters_res_high res_high__cap_high} {
    set pf $pdk_tech/combined/continuous/$par.spice
    set base [kit_value $pf {sw_rp1 = \{([0-9.]+)}]
    set delta [kit_value $pf {sw_rp1 = \{[0-9.]+\+corner_factor\*(-?[0-9.]+)}]
    set rp1 [expr {$base + $delta}]
    set rcp1 [kit_value $pdk_tech/combined/rescap/$rescap.spice {rcp1=([0-9.]+)}]
    set body [expr {$rp1 * $RL / $WEFF}]
    set ends [expr 2.0*([end_ohms [expr {$rcp1 / $NC}] [expr {$rp1 * 0.34 / $WEFF}] [expr {$rp1 * 0.08 / $WEFF}]])]
    puts [format "  res %-7s body %6.2f ohm  ends %5.2f ohm (%4.1f %%)  unit %6.2f ohm" \
        $corner $body $ends [expr {100.0 * $ends / ($body + $ends)}] [expr {$body + $ends}]]
}

# Body capacitance of the unit. The kit models res_generic_po as a bare
# resistor, and Magic gives the body under the resistor marker no
# capacitance, so the extracted netlist adds it. Area and sidewall values
# are the kit's own for poly over field oxide (crpf_precision, which its
# parasitic cap_p2ps model also uses, and crpfsw_precision_16_2 along the
# two long edges), at the typical cap corner.
set rescap $pdk_tech/combined/rescap/res_typical__cap_typical.spice
set CAREA [kit_value $rescap {crpf_precision = ([0-9.e+-]+)}]
set CSIDE [kit_value $rescap {crpfsw_precision_16_2 = ([0-9.e+-]+)}]
set CBODY [expr {($RW * $RL * $CAREA + 2.0 * $RL * $CSIDE * 1e6) * 1e3}]
puts [format "BODY CAPACITANCE of the unit: %.1f fF (%.1f fF area, %.1f fF sidewall), half at each end" \
    $CBODY [expr {$RW * $RL * $CAREA * 1e3}] [expr {2.0 * $RL * $CSIDE * 1e9}]]

foreach f [glob -nocomplain *.mag *.ext] { file delete $f }
load sesvat_core
units microns
drc off

# DRAWING HELPERS
# Contacts and vias are painted last, over all metal, so that no later
# metal paint can replace them.
set CUTS {}
proc rect {layer x1 y1 x2 y2} {
    global CUTS
    if {$layer in {pc psc mcon via1 via2 via3}} {
        lappend CUTS [list $layer $x1 $y1 $x2 $y2]
        return
    }
    box values $x1 $y1 $x2 $y2
    paint $layer
}
# A kit device, placed with its lower left corner at x y.
proc device {gen name x y params {rotate 0}} {
    box values $x $y $x $y
    magic::gencell sky130::$gen $name {*}[dict merge [sky130::${gen}_defaults] $params]
    if {$rotate} {
        select cell $name
        clockwise 90
    }
    select clear
}
# A resistor unit with its lower left corner at x y: the kit's device and
# two more contact rows in a poly head beyond each end, under local
# interconnect and first metal that cover the whole head. A dummy (no
# name) is a plain poly strip with the same heads.
proc unit {name x y} {
    global RW RU EXT RPAR
    set x2 [expr {$x + $RW}]
    if {$name eq ""} {
        rect poly $x $y $x2 [expr {$y + $RU}]
    } else {
        device sky130_fd_pr__res_generic_po $name $x [expr {$y + $EXT}] $RPAR
    }
    foreach {y1 y2 c1 c2} [list $y [expr {$y + $EXT + 0.25}] 0.08 0.59 \
            [expr {$y + $RU - $EXT - 0.25}] [expr {$y + $RU}] [expr {$RU - 0.59}] [expr {$RU - 0.08}]] {
        rect poly $x $y1 $x2 $y2
        rect li $x $y1 $x2 $y2
        rect m1 $x $y1 $x2 $y2
        rect pc [expr {$x + 0.08}] [expr {$y + $c1}] [expr {$x2 - 0.08}] [expr {$y + $c2}]
        rect mcon [expr {$x + 0.08}] [expr {$y + $c1}] [expr {$x2 - 0.08}] [expr {$y + $c2}]
    }
}
# Via stacks, centred on xc yc. Metal patches give every cut its enclosure.
proc via1_at {xc yc} {
    rect m1 [expr {$xc-0.2}] [expr {$yc-0.22}] [expr {$xc+0.2}] [expr {$yc+0.22}]
    rect m2 [expr {$xc-0.2}] [expr {$yc-0.22}] [expr {$xc+0.2}] [expr {$yc+0.22}]
    rect via1 [expr {$xc-0.13}] [expr {$yc-0.13}] [expr {$xc+0.13}] [expr {$yc+0.13}]
}
proc via2_at {xc yc} {
    rect m2 [expr {$xc-0.2}] [expr {$yc-0.23}] [expr {$xc+0.2}] [expr {$yc+0.23}]
    rect m3 [expr {$xc-0.2}] [expr {$yc-0.23}] [expr {$xc+0.2}] [expr {$yc+0.23}]
    rect via2 [expr {$xc-0.14}] [expr {$yc-0.14}] [expr {$xc+0.14}] [expr {$yc+0.14}]
}
proc via3_at {xc yc} {
    rect m3 [expr {$xc-0.25}] [expr {$yc-0.25}] [expr {$xc+0.25}] [expr {$yc+0.25}]
    rect m4 [expr {$xc-0.25}] [expr {$yc-0.25}] [expr {$xc+0.25}] [expr {$yc+0.25}]
    rect via3 [expr {$xc-0.16}] [expr {$yc-0.16}] [expr {$xc+0.16}] [expr {$yc+0.16}]
}
# A landing from first, second or third metal up to fourth metal at x y:
# the vias step 0.4 um left of x per level, joined by metal patches.
proc land {x y layer} {
    if {$layer eq "m1"} {
        rect m2 [expr {$x-1.1}] [expr {$y-0.23}] [expr {$x-0.3}] [expr {$y+0.23}]
        via1_at [expr {$x-0.9}] $y
    }
    if {$layer in {m1 m2}} {
        rect m3 [expr {$x-0.7}] [expr {$y-0.23}] $x [expr {$y+0.23}]
        via2_at [expr {$x-0.5}] $y
    }
    via3_at $x $y
}
# Metal from one layer up to another over a whole rectangle, with vias
# over all of it.
proc stack {x1 y1 x2 y2 from to} {
    set metals {m1 m2 m3 m4}
    set cuts {via1 via2 via3}
    set i [lsearch $metals $from]
    set j [lsearch $metals $to]
    for {set k $i} {$k <= $j} {incr k} {
        rect [lindex $metals $k] $x1 $y1 $x2 $y2
    }
    for {set k $i} {$k < $j} {incr k} {
        rect [lindex $cuts $k] [expr {$x1+0.1}] [expr {$y1+0.1}] [expr {$x2-0.1}] [expr {$y2-0.1}]
    }
}
# A substrate tap bar, 0.7 um wide: p+ tap with a row of contacts and
# local interconnect; with m1, also a row of mcon beside the tap contacts
# (Magic keeps the two contact layers apart) and first metal over it.
proc tapbar {x1 y1 x2 y2 {m1 1}} {
    rect psd $x1 $y1 $x2 $y2
    if {$x2 - $x1 > $y2 - $y1} {
        rect li [expr {$x1+0.05}] [expr {$y1+0.05}] [expr {$x2-0.05}] [expr {$y2-0.05}]
        rect psc [expr {$x1+0.13}] [expr {$y1+0.13}] [expr {$x2-0.13}] [expr {$y1+0.3}]
        if {$m1} {
            rect m1 [expr {$x1+0.14}] [expr {$y1+0.34}] [expr {$x2-0.14}] [expr {$y1+0.63}]
            rect mcon [expr {$x1+0.2}] [expr {$y1+0.4}] [expr {$x2-0.2}] [expr {$y1+0.57}]
        }
    } else {
        rect li [expr {$x1+0.05}] [expr {$y1+0.05}] [expr {$x2-0.05}] [expr {$y2-0.05}]
        rect psc [expr {$x1+0.13}] [expr {$y1+0.13}] [expr {$x1+0.3}] [expr {$y2-0.13}]
        if {$m1} {
            rect m1 [expr {$x1+0.34}] [expr {$y1+0.14}] [expr {$x1+0.63}] [expr {$y2-0.14}]
            rect mcon [expr {$x1+0.4}] [expr {$y1+0.2}] [expr {$x1+0.57}] [expr {$y2-0.2}]
        }
    }
}
proc label_port {name layer x1 y1 x2 y2 index} {
    box values $x1 $y1 $x2 $y2
    label $name c $layer
    port make $index
}

# TRANSISTOR ROW
# Places a row of nfet_01v8 instances (2.75 um fingers, L 0.15, each on its
# own diffusion, 0.8 um apart) from x0, with the diffusion's lower edge at
# y + 0.44. Each spec is {name nf gate net-of-even-stripes net-of-odd-stripes}.
# The kit's generator alternates gate contacts top and bottom at L 0.15;
# first-metal straps join them through a riser on the instance's left.
# Returns the source/drain stripes {xc net} and gate risers {x net}.
set FP 0.48
proc nfet_row {specs x0 y} {
    global FP
    set x $x0
    set stripes {}
    set risers {}
    foreach spec $specs {
        lassign $spec name nf gate even odd
        device sky130_fd_pr__nfet_01v8 $name $x $y [list w 2.75 l 0.15 nf $nf guard 0]
        set p [expr {$nf == 1 ? 0.44 : $FP}]
        for {set i 0} {$i <= $nf} {incr i} {
            set xc [expr {$x + 0.145 + $p*$i}]
            lappend stripes [list $xc [expr {$i % 2 ? $odd : $even}]]
        }
        # gate straps: bottom pads on even fingers, top pads on odd ones
        if {$nf == 1} {
            set xb [expr {$x + 0.51}]
            set xt $xb
        } else {
            set jb [expr {$nf % 2 ? $nf - 1 : $nf - 2}]
            set jt [expr {$nf % 2 ? $nf - 2 : $nf - 1}]
            set xb [expr {$x + 0.53 + $FP*$jb}]
            set xt [expr {$x + 0.53 + $FP*$jt}]
        }
        rect m1 [expr {$x-0.55}] [expr {$y+0.05}] $xb [expr {$y+0.28}]
        rect m1 [expr {$x-0.55}] [expr {$y+3.35}] $xt [expr {$y+3.58}]
        rect m1 [expr {$x-0.55}] [expr {$y+0.05}] [expr {$x-0.25}] [expr {$y+3.58}]
        lappend risers [list [expr {$x-0.4}] $gate]
        set w [expr {$nf == 1 ? 0.73 : 0.29 + $FP*$nf}]
        set x [expr {$x + $w + 0.8}]
    }
    return [list $stripes $risers [expr {$x - 0.8}]]
}
proc row_width {specs} {
    global FP
    set w -0.8
    foreach spec $specs {
        set nf [lindex $spec 1]
        set w [expr {$w + 0.8 + ($nf == 1 ? 0.73 : 0.29 + $FP*$nf)}]
    }
    return $w
}
# Source/drain stripes: via1 along the stripe, a second-metal stripe from
# the device to its own bus above or below the row, via2 over the bus.
# Buses: dict net -> {ybot ytop}.
proc stripes_to_buses {stripes y buses} {
    foreach s $stripes {
        lassign $s xc net
        lassign [dict get $buses $net] yb yt
        rect m1 [expr {$xc-0.13}] [expr {$y+0.515}] [expr {$xc+0.13}] [expr {$y+3.115}]
        rect via1 [expr {$xc-0.13}] [expr {$y+0.6}] [expr {$xc+0.13}] [expr {$y+3.03}]
        if {$yt < $y} {
            rect m2 [expr {$xc-0.14}] [expr {$yb+0.015}] [expr {$xc+0.14}] [expr {$y+3.115}]
        } else {
            rect m2 [expr {$xc-0.14}] [expr {$y+0.515}] [expr {$xc+0.14}] [expr {$yt-0.015}]
        }
        rect via2 [expr {$xc-0.14}] [expr {$yb+0.1}] [expr {$xc+0.14}] [expr {$yt-0.1}]
    }
}
# Gate risers: first metal from the strap to the gate's bus, via1 there.
proc risers_to_buses {risers y dir buses} {
    foreach r $risers {
        lassign $r xr net
        lassign [dict get $buses $net] yb yt
        if {$dir > 0} {
            rect m1 [expr {$xr-0.15}] [expr {$y+3.58}] [expr {$xr+0.15}] $yt
        } else {
            rect m1 [expr {$xr-0.15}] $yb [expr {$xr+0.15}] [expr {$y+0.05}]
        }
        rect via1 [expr {$xr-0.13}] [expr {$yb+0.085}] [expr {$xr+0.13}] [expr {$yb+0.345}]
    }
}
# Horizontal buses from x1 to x2 on a layer.
proc buses {layer bdict x1 x2} {
    dict for {net yy} $bdict {
        lassign $yy yb yt
        rect $layer $x1 $yb $x2 $yt
    }
}
# A substrate tap ring around a transistor row: first metal on the
# source/drain side and the ends, local interconnect only on the gate side,
# where the gate risers cross it.
proc tap_ring {x1 x2 y dir} {
    set yb [expr {$y - 1.3}]
    set yt [expr {$y + 3.63 + 0.6}]
    set xl [expr {$x1 - 1.7}]
    set xr [expr {$x2 + 1.7}]
    tapbar $xl $yb $xr [expr {$yb+0.7}] [expr {$dir < 0}]
    tapbar $xl $yt $xr [expr {$yt+0.7}] [expr {$dir > 0}]
    tapbar $xl $yb [expr {$xl+0.7}] [expr {$yt+0.7}] 1
    tapbar [expr {$xr-0.7}] $yb $xr [expr {$yt+0.7}] 1
    return [list $xl $xr $yb [expr {$yt+0.7}]]
}

# TRANSISTOR ROWS
# Bridge row, common centroid about the row centre: B 4, A 2, linb 4,
# lina 2, A 2, B 4, mbrb 1, then M_mbr (one finger) at the centre and the
# mirror image. The one-finger slices M_mbrb sit as a mirrored pair beside
# M_mbr, each with source and drain mirrored. Dummies (2 fingers, all vss)
# at the ends.
set bspecs {
    {Dbr_0 2 vss vss vss}
    {Mbrb_0 4 gate_brb rf_in rf_out}
    {Mbra_0 2 gate_bra rf_in rf_out}
    {Mlinb_0 4 tapb lin_vss rep_s}
    {Mlina_0 2 g_lin lin_vss rep_s}
    {Mbra_1 2 gate_bra rf_in rf_out}
    {Mbrb_1 4 gate_brb rf_in rf_out}
    {Mmbrb_0 1 tapb mrep mout}
    {Mmbr_0 1 g_lin mrep mout}
    {Mmbrb_1 1 tapb mout mrep}
    {Mbrb_2 4 gate_brb rf_in rf_out}
    {Mbra_2 2 gate_bra rf_in rf_out}
    {Mlina_1 2 g_lin lin_vss rep_s}
    {Mlinb_1 4 tapb lin_vss rep_s}
    {Mbra_3 2 gate_bra rf_in rf_out}
    {Mbrb_3 4 gate_brb rf_in rf_out}
    {Dbr_1 2 vss vss vss}
}
# Shunt row: M_sh in six parts of 8 fingers, three on each side of the
# 6-finger M_msh slice at the centre; dummies at the ends. The slice is one
# device rather than single fingers spread along the row, because its
# source and drain stripes must each be shared by two fingers as the
# shunt's are. One-finger slices see half the contact resistance per finger
# and would leave the shunt about 1.4 ohm higher than its copy at
# Vc = 1.0 V, which the capacitance extraction does not show.
set sspecs {{Dsh_0 2 vss vss vss}}
for {set k 0} {$k < 3} {incr k} {
    lappend sspecs [list Msh_$k 8 gate_sh vss mid]
}
lappend sspecs {Mmsh_0 6 g_mat vss mmid}
for {set k 3} {$k < 6} {incr k} {
    lappend sspecs [list Msh_$k 8 gate_sh vss mid]
}
lappend sspecs {Dsh_1 2 vss vss vss}

# The centre column holds the bridge row, the arms and the shunt row, with
# a routing channel on each side, then a block of 4 x 4 replica units
# between dummy columns.
set RH [expr {$RL + 0.66}]
set RU [expr {$RH + 2 * $EXT}]
set PX 21.0
set PY [expr {$RU + 0.5}]
set NROW 4
set CH 7.0
set sw [row_width $sspecs]
set bw [row_width $bspecs]
set HC [expr {$sw / 2.0 + 1.7}]
set XC [expr {$HC + $CH + 6 * $PX - 1.0}]
# column s (0 inner dummy ... 5 outer dummy) of the left or right block
proc column_x {side s} {
    global XC HC CH PX RW
    if {$side eq "L"} {
        return [expr {$XC - $HC - $CH - $RW - $s * $PX}]
    }
    return [expr {$XC + $HC + $CH + $s * $PX}]
}

# RESISTOR ARRAY
# Each replica resistor is a serpentine over two adjacent columns: up the
# first through the four rows, across the top, down the second. Rows are
# joined end to end by first-metal straps as wide as the unit, and both
# terminals come out at the bottom. R_ma and R_mb are a mirrored pair next
# to the channels, R_ref and R_mt a mirrored pair outside them.
set STRAP 4.0
set ymmid {-5.0 -3.0}
set yvss {-9.0 -6.0}
set ytop [expr {($NROW - 1) * $PY + $RU}]
set serpentines {mb L 1 2 mt L 3 4 ma R 1 2 ref R 3 4}
foreach {r side s1 s2} $serpentines {
    set x1 [column_x $side $s1]
    set x2 [column_x $side $s2]
    set k 0
    foreach x [list $x1 $x2] rows {{0 1 2 3} {3 2 1 0}} {
        foreach row $rows {
            unit R${r}_$k $x [expr {$row * $PY}]
            incr k
        }
        for {set row 0} {$row < $NROW - 1} {incr row} {
            rect m1 $x [expr {$row * $PY + $RU - 0.3}] [expr {$x + $RW}] [expr {($row + 1) * $PY + 0.3}]
        }
    }
    stack [expr {min($x1, $x2)}] [expr {$ytop - $EXT - 0.25}] [expr {max($x1, $x2) + $RW}] [expr {$ytop + $STRAP}] m1 m2
}
# Dummy columns at both sides of each block. Their heads are tied to vss
# by a first-metal spine down to the vss bus, because floating strips
# leave the extracted netlist without a DC operating point.
foreach side {L R} {
    foreach s {0 5} {
        set x [column_x $side $s]
        for {set row 0} {$row < $NROW} {incr row} {
            unit "" $x [expr {$row * $PY}]
        }
        set xm [expr {$x + $RW / 2.0}]
        rect m1 [expr {$xm - 1.0}] [lindex $yvss 0] [expr {$xm + 1.0}] $ytop
        stack [expr {$xm - 1.0}] [lindex $yvss 0] [expr {$xm + 1.0}] [lindex $yvss 1] m1 m3
    }
}

# TERMINALS
# First and second metal from each terminal's head down to -2, with vias
# over the head; mout joins R_mb and R_mt in one strap, which with mrep's
# goes up to fourth metal. Below lie the mmid bus (third metal, from R_mb
# to R_ma across the centre) and the vss bus (third metal, whole width).
foreach {side s} {L 1 R 1 L 4 R 4 R 3} {
    set x [column_x $side $s]
    stack $x -2.0 [expr {$x + $RW}] [expr {$EXT + 0.25}] m1 m2
}
foreach side {L R} {
    set x [column_x $side 1]
    lassign $ymmid yb yt
    rect m2 $x $yb [expr {$x + $RW}] -0.3
    rect via2 [expr {$x + 0.1}] [expr {$yb + 0.1}] [expr {$x + $RW - 0.1}] [expr {$yt - 0.1}]
    set x [column_x $side 4]
    lassign $yvss yb yt
    rect m2 $x $yb [expr {$x + $RW}] -0.3
    rect via2 [expr {$x + 0.1}] [expr {$yb + 0.1}] [expr {$x + $RW - 0.1}] [expr {$yt - 0.1}]
}
set xmout1 [column_x L 3]
set xmout2 [expr {[column_x L 2] + $RW}]
stack $xmout1 -2.0 $xmout2 [expr {$EXT + 0.25}] m1 m4
set xmrep [column_x R 2]
stack $xmrep -2.0 [expr {$xmrep + $RW}] [expr {$EXT + 0.25}] m1 m4
rect m3 [column_x L 1] [lindex $ymmid 0] [expr {[column_x R 1] + $RW}] [lindex $ymmid 1]
rect m3 [column_x L 5] [lindex $yvss 0] [expr {[column_x R 5] + $RW}] [lindex $yvss 1]

# CENTRE COLUMN
# From the top: bridge gate buses, rf_out bus, bridge row, its small buses
# and the rf_in bus, the via stacks on the arms' upper ends, the arms, the
# mid plate, the shunt row, its vss and mmid buses. The shunt gate buses
# lie at the bottom of the block, under the array's terminals.
set ybr [expr {$ytop + $STRAP - 8.3}]
set bsd [dict create rf_out [list [expr {$ybr + 5.3}] [expr {$ybr + 8.3}]]]
set y [expr {$ybr - 1.9}]
foreach {net h} {lin_vss 0.75 rep_s 0.75 mout 0.6 mrep 0.6} {
    dict set bsd $net [list [expr {$y - $h}] $y]
    set y [expr {$y - $h - 0.3}]
}
set y [expr {$ybr - 5.9}]
dict set bsd rf_in [list [expr {$y - 3.0}] $y]
set yarm_top [expr {$y - 5.5}]
set yarm [expr {$yarm_top - $RU}]
set ysh [expr {$yarm - 7.6}]
set ssd [dict create \
    mid [list [expr {$ysh + 5.3}] [expr {$ysh + 7.3}]] \
    vss [list [expr {$ysh - 4.9}] [expr {$ysh - 1.9}]] \
    mmid [list [expr {$ysh - 5.9}] [expr {$ysh - 5.3}]]]

set bx0 [expr {$XC - $bw / 2.0}]
lassign [nfet_row $bspecs $bx0 $ybr] bstripes brisers bx1
set dstripes {}
set rstripes {}
foreach s $bstripes {
    if {[lindex $s 1] eq "vss"} {
        lappend dstripes $s
    } else {
        lappend rstripes $s
    }
}
stripes_to_buses $rstripes $ybr $bsd
set bring [tap_ring $bx0 $bx1 $ybr -1]
# The dummies' stripes drop onto the ring's first metal, because the bus
# under the row that once took them is now the replica's own source bus.
foreach {first last} {0 2 end-2 end} {
    set xf [lindex $dstripes $first 0]
    set xl [lindex $dstripes $last 0]
    foreach s [lrange $dstripes $first $last] {
        set xc [lindex $s 0]
        rect m1 [expr {$xc-0.13}] [expr {$ybr+0.515}] [expr {$xc+0.13}] [expr {$ybr+3.115}]
        rect via1 [expr {$xc-0.13}] [expr {$ybr+0.6}] [expr {$xc+0.13}] [expr {$ybr+3.03}]
        rect m2 [expr {$xc-0.14}] [expr {$ybr-1.035}] [expr {$xc+0.14}] [expr {$ybr+3.115}]
        rect via1 [expr {$xc-0.13}] [expr {$ybr-0.945}] [expr {$xc+0.13}] [expr {$ybr-0.685}]
    }
    rect m1 [expr {$xf-0.2}] [expr {$ybr-1.035}] [expr {$xl+0.2}] [expr {$ybr-0.595}]
    rect m2 [expr {$xf-0.2}] [expr {$ybr-1.035}] [expr {$xl+0.2}] [expr {$ybr-0.595}]
}
set y [expr {$ybr + 8.9}]
set bg {}
foreach net {vss gate_bra gate_brb g_lin tapb tapa g_br} {
    dict set bg $net [list $y [expr {$y + 0.43}]]
    set y [expr {$y + 0.8}]
}
risers_to_buses $brisers $ybr 1 $bg
set ygfeed [expr {$y + 0.6}]

set sx0 [expr {$XC - $sw / 2.0}]
lassign [nfet_row $sspecs $sx0 $ysh] sstripes srisers sx1
stripes_to_buses $sstripes $ysh $ssd
set sring [tap_ring $sx0 $sx1 $ysh 1]
set y -10.0
set sg {}
foreach net {vss gate_sh g_mat g_sh} {
    dict set sg $net [list [expr {$y - 0.43}] $y]
    set y [expr {$y - 0.8}]
}
risers_to_buses $srisers $ysh -1 $sg
set ysfeed [expr {$y - 1.0}]

# RF ARMS
# R_a and R_b sit between the rows. Each upper end takes a via stack up
# to fourth metal, R_a's reaching into the rf_in bus; each arm's plate of
# fourth metal, as wide as the arm, runs up to its port at the top edge
# and R_b's lands on the rf_out bus on the way. The lower ends share a
# plate of first and second metal, with vias over both heads, that covers
# the mid bus.
set xa [expr {$XC - 0.5 - $RW}]
set xb [expr {$XC + 0.5}]
unit Ra_0 $xa $yarm
unit Rb_0 $xb $yarm
set ytop_edge [expr {$ygfeed + 14.0}]
lassign [dict get $bsd rf_in] yb yt
foreach {x ys} [list $xa $yt $xb [expr {$yarm_top + 2.0}]] {
    stack $x [expr {$yarm_top - $EXT - 0.25}] [expr {$x + $RW}] $ys m1 m4
    rect m4 $x $ys [expr {$x + $RW}] $ytop_edge
}
lassign [dict get $bsd rf_out] yb yt
rect via3 [expr {$xb + 0.1}] [expr {$yb + 0.1}] [expr {$xb + $RW - 0.1}] [expr {$yt - 0.1}]
set xrf1 [expr {min($xa, $bx0 - 0.5)}]
set xrf2 [expr {max($xb + $RW, $bx1 + 0.5)}]
foreach net {rf_in rf_out} {
    lassign [dict get $bsd $net] yb yt
    rect m2 $xrf1 $yb $xrf2 $yt
    rect m3 $xrf1 $yb $xrf2 $yt
}
lassign [dict get $ssd mid] yb yt
rect m3 $xrf1 $yb $xrf2 $yt
rect m2 $xrf1 $yb $xrf2 [expr {$yarm + $EXT + 0.25}]
rect m1 $xa $yb [expr {$xb + $RW}] [expr {$yarm + $EXT + 0.25}]
rect via1 [expr {$xa + 0.1}] [expr {$yb + 0.1}] [expr {$xb + $RW - 0.1}] [expr {$yarm + $EXT + 0.15}]

# CHANNELS
# Right of the centre column: risers for mmid, vss and mrep; left: mout.
lassign $sring xlr xrr
set x_mmid [expr {$xrr + 1.9}]
set x_vss [expr {$xrr + 3.9}]
set x_mrep [expr {$xrr + 5.9}]
set x_mout [expr {2 * $XC - $x_mrep}]
proc riser {x y1 y2} {
    rect m4 [expr {$x - 0.5}] [expr {$y1 - 0.25}] [expr {$x + 0.5}] [expr {$y2 + 0.25}]
}
proc mid_of {bus} {
    return [expr {([lindex $bus 0] + [lindex $bus 1]) / 2.0}]
}
foreach net {mout mrep} {
    lassign [dict get $bsd $net] yb yt
    set x1 [expr {$bx0 - 0.5}]
    set x2 [expr {$bx1 + 0.5}]
    switch $net {
        mrep {set x2 [expr {$x_mrep + 0.5}]}
        mout {set x1 [expr {$x_mout - 0.5}]}
    }
    rect m3 $x1 $yb $x2 $yt
}
dict for {net yy} $ssd {
    lassign $yy yb yt
    if {$net eq "mid"} continue
    set x2 [expr {$net eq "mmid" ? $x_mmid + 0.5 : $sx1 + 0.5}]
    rect m3 [expr {$sx0 - 0.5}] $yb $x2 $yt
}

riser $x_mmid [mid_of $ymmid] [mid_of [dict get $ssd mmid]]
via3_at $x_mmid [mid_of $ymmid]
via3_at $x_mmid [mid_of [dict get $ssd mmid]]

# mrep crosses under the replica's vss plate on third metal
riser $x_mrep -1.15 [mid_of [dict get $bsd mrep]]
rect m3 [expr {$x_mrep - 0.5}] -2.0 [expr {$xmrep + 1.0}] -0.3
rect via3 [expr {$x_mrep - 0.4}] -1.3 [expr {$x_mrep + 0.4}] -0.4
via3_at $x_mrep [mid_of [dict get $bsd mrep]]
riser $x_mout -1.15 [mid_of [dict get $bsd mout]]
rect m4 [expr {$xmout2 - 1.0}] -2.0 [expr {$x_mout + 0.5}] -0.3
via3_at $x_mout [mid_of [dict get $bsd mout]]

# VSS
# The shunt's source bus drops on a fourth-metal plate as wide as the row
# to the vss bus under the array, which takes R_mt and R_ref. The shunt's
# tap ring lands on the same plate at both ends. A riser in the right
# channel takes vss up to the bridge's bus, ring and gate bus.
set yring [expr {$ysh - 0.9}]
set xpl1 [expr {$xlr + 1.1}]
set xpl2 [expr {$xrr + 0.935}]
rect m4 $xpl1 [lindex $yvss 0] $xpl2 [expr {$yring + 0.3}]
land [expr {$xlr + 1.385}] $yring m1
land [expr {$xrr + 0.685}] $yring m1
lassign [dict get $ssd vss] yb yt
rect via3 [expr {$sx0 - 0.4}] [expr {$yb + 0.1}] [expr {$sx1 + 0.4}] [expr {$yt - 0.1}]
lassign $yvss yb yt
rect via3 [expr {$xpl1 + 0.1}] [expr {$yb + 0.1}] [expr {$xpl2 - 0.1}] [expr {$yt - 0.1}]
rect m2 [expr {$XC - 0.3}] [lindex [dict get $sg vss] 0] [expr {$XC + 0.3}] $yt
rect via2 [expr {$XC - 0.2}] [expr {$yb + 0.1}] [expr {$XC + 0.2}] [expr {$yt - 0.1}]

set vy_bg [expr {[lindex [dict get $bg vss] 0] + 0.215}]
set vy_bring [expr {[lindex $bring 2] + 0.485}]
riser $x_vss [mid_of $yvss] $vy_bg
via3_at $x_vss [mid_of $yvss]
rect m1 [expr {[lindex $bring 1] - 0.5}] [expr {$vy_bring - 0.145}] [expr {$x_vss - 0.6}] [expr {$vy_bring + 0.145}]
land $x_vss $vy_bring m1
land $x_vss $vy_bg m2

# LINEARITY REPLICA FORCE AND SENSE
# The replica's drains take the rep_s bus and its sources a vss bus of
# their own, both running from the left half of the replica to the right
# half. The sense taps sit on these buses midway between the halves, in
# the gaps beside M_mbr, where the bus drop to one half cancels the drop to
# the other, and leave on first metal under the stripes. I_rep comes in
# at the left end of rep_s through R_frep and returns at the right end of
# the vss bus onto a plate. R_frep and R_sg are what keep rep, rep_s, rep_g
# and vss four nets. Kit metal resistors would do it with less area, but
# Magic's resistance extraction crashes on them.
set lin_x {}
set mbr_x {}
foreach s $rstripes {
    switch [lindex $s 1] {
        rep_s - lin_vss { lappend lin_x [lindex $s 0] }
        mrep - mout { lappend mbr_x [lindex $s 0] }
    }
}
set xlin1 [expr {[tcl::mathfunc::min {*}$lin_x] - 0.3}]
set xlin2 [expr {[tcl::mathfunc::max {*}$lin_x] + 0.3}]
set xtap_s [expr {([lindex $mbr_x 1] + [lindex $mbr_x 2]) / 2.0}]
set xtap_g [expr {([lindex $mbr_x 3] + [lindex $mbr_x 4]) / 2.0}]
lassign [dict get $bsd rep_s] ysb yst
lassign [dict get $bsd lin_vss] ygb ygt
set ys [expr {($ysb + $yst) / 2.0}]
set yg [expr {($ygb + $ygt) / 2.0}]

# separating resistors, low in the left channel beside the shunt ring,
# with their contact rows at the body as in the units
set SW 8.0
set SL 1.65
set SX [expr {$SL + 0.66}]
set xsr [expr {[column_x L 0] + $RW + 0.5}]
set ysg [expr {[lindex [dict get $ssd mid] 0] - 0.4 - $SW}]
set yfr [expr {$ysg - 0.6 - $SW}]
foreach {name y pad} [list R_sg $ysg 5.8 R_frep $yfr 4.6] {
    device sky130_fd_pr__res_generic_po $name $xsr $y [list w $SW l $SL guard 0 res_to_endcont 0.165] 1
    rect m1 [expr {$xsr + $SX - 0.33}] $y [expr {$xsr + $pad}] [expr {$y + $SW}]
}
set xdg [expr {$xsr + 5.0}]
set xds [expr {$xdg - 0.7}]

# force
rect m3 [expr {$xds - 0.8}] $ysb $xlin2 $yst
rect m2 [expr {$xds - 0.8}] [expr {$yfr + 0.6}] [expr {$xds + 0.2}] $yst
rect via2 [expr {$xds - 0.7}] [expr {$ysb + 0.1}] [expr {$xds + 0.1}] [expr {$yst - 0.1}]
rect via1 [expr {$xds - 0.7}] [expr {$yfr + 0.7}] [expr {$xds + 0.1}] [expr {$yfr + 2.7}]
set xc0 [column_x R 0]
# Beyond the row the link widens down to just above the mrep bus.
set ylink [expr {[lindex [dict get $bsd mrep] 1] + 0.35}]
rect m3 $xlin1 $ygb [expr {$bx1 + 0.8}] $ygt
rect m3 [expr {$bx1 + 0.8}] $ylink [expr {$xc0 + $RW}] $ygt
rect m4 $xc0 [lindex $yvss 0] [expr {$xc0 + $RW}] $ygt
rect via3 [expr {$xc0 + 0.1}] [expr {$ylink + 0.1}] [expr {$xc0 + $RW - 0.1}] [expr {$ygt - 0.1}]
rect via3 [expr {$xc0 + 0.1}] [expr {[lindex $yvss 0] + 0.1}] [expr {$xc0 + $RW - 0.1}] [expr {[lindex $yvss 1] - 0.1}]

# sense
# rep_g carries the divider's current, so its line is wider than rep_s's
set xsense [expr {$xa - 0.175}]
foreach {xt y x1 hw} [list $xtap_s $ys $xsense 0.15 $xtap_g $yg [expr {$xdg - 0.2}] 0.3] {
    via2_at $xt $y
    via1_at $xt $y
    rect m1 $x1 [expr {$y - $hw}] $xt [expr {$y + $hw}]
}
rect m2 [expr {$xdg - 0.2}] [expr {$ysg + 1.0}] [expr {$xdg + 0.6}] [expr {$yg + 0.3}]
rect via1 [expr {$xdg - 0.1}] [expr {$yg - 0.2}] [expr {$xdg + 0.5}] [expr {$yg + 0.2}]
rect via1 [expr {$xdg - 0.1}] [expr {$ysg + 1.1}] [expr {$xdg + 0.5}] [expr {$ysg + 2.1}]

# GATE FEEDS
# res_high_po lying along x (rotated), stacked above the bridge gate buses
# and below the shunt gate buses, ends staggered by 2 um so that each end's
# third-metal drop reaches its gate bus alone. They end left of the rf_in
# plate.
set xfeed [expr {$xa - 1.0 - 8.0 - 135.2}]
proc feed {gen name w l x y n1 n2 gbuses} {
    device $gen $name $x $y [list w $w l $l guard 0] 1
    set len [expr {$l + 4.16}]
    set ym [expr {$y + $w / 2.0}]
    # via1 on the end's pad, via2 0.7 um further in, third metal from
    # there to the gate bus
    foreach {xe xd net} [list [expr {$x + 0.5}] [expr {$x + 1.2}] $n1 \
            [expr {$x + $len - 0.5}] [expr {$x + $len - 1.2}] $n2] {
        rect m1 [expr {$xe-0.3}] [expr {$ym-0.3}] [expr {$xe+0.3}] [expr {$ym+0.3}]
        rect m2 [expr {min($xe,$xd)-0.2}] [expr {$ym-0.23}] [expr {max($xe,$xd)+0.2}] [expr {$ym+0.23}]
        via1_at $xe $ym
        via2_at $xd $ym
        lassign [dict get $gbuses $net] yb yt
        set yv [expr {($yb + $yt) / 2.0}]
        rect m3 [expr {$xd-0.2}] [expr {min($ym,$yv)-0.23}] [expr {$xd+0.2}] [expr {max($ym,$yv)+0.23}]
        rect via2 [expr {$xd-0.14}] [expr {$yv-0.14}] [expr {$xd+0.14}] [expr {$yv+0.14}]
    }
}
set k 0
foreach {gen name w l n1 n2} {
    sky130_fd_pr__res_high_po_0p35 R_gbra 0.35 109 tapa gate_bra
    sky130_fd_pr__res_high_po_0p35 R_gbrb 0.35 109 g_br gate_brb
    sky130_fd_pr__res_high_po_1p41 R_offa 1.41 36 g_lin tapa
    sky130_fd_pr__res_high_po_0p35 R_shift 0.35 131 tapa tapb
    sky130_fd_pr__res_high_po_1p41 R_offb 1.41 36 tapb g_br} {
    feed $gen $name $w $l [expr {$xfeed + 2.0*$k}] [expr {$ygfeed + 3.0*$k}] $n1 $n2 $bg
    incr k
}
buses m2 $bg [expr {$xfeed - 1.0}] [expr {$x_vss + 1.0}]
set k 0
foreach {gen name w l n1 n2} {
    sky130_fd_pr__res_high_po_0p35 R_gsh 0.35 109 g_sh gate_sh
    sky130_fd_pr__res_high_po_1p41 R_soff 1.41 48 g_mat g_sh} {
    feed $gen $name $w $l [expr {$xfeed + 2.0*$k}] [expr {$ysfeed - 3.0*$k - $w}] $n1 $n2 $sg
    incr k
}
buses m2 $sg [expr {$xfeed - 1.0}] [expr {$sx1 + 1.0}]

# PORTS
# Labelled on metal in the top cell, in the schematic's port order.
set xl [expr {$xfeed - 1.0}]
label_port rf_in m4 $xa [expr {$ytop_edge - 1.0}] [expr {$xa + $RW}] $ytop_edge 1
label_port rf_out m4 $xb [expr {$ytop_edge - 1.0}] [expr {$xb + $RW}] $ytop_edge 2
lassign [dict get $ssd vss] yb yt
label_port vss m4 [expr {$XC - 1.0}] $yb [expr {$XC + 1.0}] $yt 3
lassign [dict get $bg g_lin] yb yt
label_port g_lin m2 $xl $yb [expr {$xl + 0.5}] $yt 4
lassign [dict get $bg g_br] yb yt
label_port g_br m2 $xl $yb [expr {$xl + 0.5}] $yt 5
lassign [dict get $sg g_mat] yb yt
label_port g_mat m2 $xl $yb [expr {$xl + 0.5}] $yt 6
lassign [dict get $sg g_sh] yb yt
label_port g_sh m2 $xl $yb [expr {$xl + 0.5}] $yt 7
label_port rep m1 $xsr [expr {$yfr + 3.5}] [expr {$xsr + 0.3}] [expr {$yfr + 4.5}] 8
label_port mrep m4 [expr {$xmrep + 9.0}] -1.65 [expr {$xmrep + 11.0}] -0.65 9
set x [column_x R 3]
label_port mref m2 [expr {$x + 9.0}] -1.65 [expr {$x + 11.0}] -0.65 10
label_port rep_s m1 $xsense [expr {$ys - 0.15}] [expr {$xsense + 0.5}] [expr {$ys + 0.15}] 11
label_port rep_g m1 $xsr [expr {$ysg + 3.5}] [expr {$xsr + 0.3}] [expr {$ysg + 4.5}] 12

# INNER NETS
# Labelled but not ports, so that testbenches can probe them by their
# schematic names in the extracted netlist.
proc label_net {name layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    label $name c $layer
}
lassign [dict get $ssd mid] yb yt
label_net mid m1 [expr {$XC - 0.5}] [expr {$yt + 0.05}] [expr {$XC + 0.5}] [expr {$yarm + 0.2}]
label_net mmid m3 [expr {$XC - 0.5}] [lindex $ymmid 0] [expr {$XC + 0.5}] [lindex $ymmid 1]
foreach net {tapa tapb} {
    lassign [dict get $bg $net] yb yt
    label_net $net m2 [expr {$xl + 0.5}] $yb [expr {$xl + 1.0}] $yt
}
label_net mout m1 [expr {($xmout1 + $xmout2) / 2.0 - 0.5}] -1.9 [expr {($xmout1 + $xmout2) / 2.0 + 0.5}] -1.0

# CONTACTS AND VIAS
foreach c $CUTS {
    box values {*}[lrange $c 1 4]
    paint [lindex $c 0]
}

# WRITE
select clear
box values 0 0 0 0
save sesvat_core
writeall force
gds write sesvat_core.gds
puts "wrote build/layout/sesvat_core.gds"

# RC EXTRACTION (make layout-rc, recorded once by hand, not in CI)
# Magic's resistance extraction of the flattened layout: wires, vias and
# the resistor units' contacts (Magic's own value per poly contact) become
# resistors, the unit bodies stay the kit's devices (no r term). mid, mmid
# and mout get ports at their junctions so that each resistor can be read
# alone, and one unit drawn alone with the array's terminal straps,
# extracted the same way, is the reference. ngspice at tt, 27 C, one
# instance per reading, 1 mA in, the far end held at 0 V, gates at 0 V
# (every transistor off) except the shunt reading, where g_sh is 1.8 V.
# That reading is repeated on the capacitance-only netlist, and the
# difference is what the extraction adds in the shunt path: wiring and the
# transistors' own diffusion contacts.
if {[info exists ::env(LAYOUT_RC)]} {
    source ../../layout/extract_rc.tcl
    # lone unit
    set CUTS {}
    load lone_unit
    unit Ru_0 0 0
    stack 0 -2.0 $RW [expr {$EXT + 0.25}] m1 m2
    stack 0 [expr {$RU - $EXT - 0.25}] $RW [expr {$RU + 2.0}] m1 m2
    tapbar 0 -4.0 $RW -3.3
    foreach c $CUTS {
        box values {*}[lrange $c 1 4]
        paint [lindex $c 0]
    }
    label_port a m2 9.5 -1.5 10.5 -1.0 1
    label_port b m2 9.5 [expr {$RU + 1.0}] 10.5 [expr {$RU + 1.5}] 2
    label_port sub m1 9.5 -3.66 10.5 -3.37 3
    flatten lone_unit_flat
    load lone_unit_flat
    extract_rc lone_unit

    load sesvat_core
    flatten sesvat_core_flat
    load sesvat_core_flat
    lassign [dict get $ssd mid] yb yt
    label_port mid m1 [expr {$XC - 0.5}] [expr {$yt + 0.05}] [expr {$XC + 0.5}] [expr {$yarm + 0.2}] 13
    label_port mmid m3 [expr {$XC - 0.5}] [lindex $ymmid 0] [expr {$XC + 0.5}] [lindex $ymmid 1] 14
    set x [expr {($xmout1 + $xmout2) / 2.0}]
    label_port mout m1 [expr {$x - 0.5}] -1.9 [expr {$x + 0.5}] -1.0 15
    extract_rc sesvat_core
    set readings {
        arm_a    {rf_in mid}
        arm_b    {rf_out mid}
        r_ma     {mrep mmid}
        r_mb     {mmid mout}
        r_mt     {mout vss}
        r_ref    {mref vss}
        shunt_on {mid vss}
    }
    set ports {rf_in rf_out vss g_lin g_br g_mat g_sh rep mrep mref rep_s rep_g mid mmid mout}
    set fh [open rc.sp w]
    puts $fh "* sesvat_core RC extraction: resistances at tt, 27 C"
    puts $fh ".lib $pdk_tech/combined/sky130.lib.spice tt"
    puts $fh ".include sesvat_core_rc.spice"
    puts $fh ".include sesvat_core.spice"
    puts $fh ".include lone_unit_rc.spice"
    set out {}
    dict for {name ends} $readings {
        lassign $ends from to
        set nodes {}
        foreach p $ports {
            switch -- $p [list \
                $from {lappend nodes ${name}_in} \
                $to {lappend nodes 0} \
                g_sh {lappend nodes [expr {$name eq "shunt_on" ? "gsh" : 0}]} \
                default {lappend nodes ${name}_$p}]
        }
        puts $fh "x_$name $nodes sesvat_core_flat"
        puts $fh "i_$name 0 ${name}_in 1m"
        foreach p {g_lin g_br g_mat rep} {
            if {$p ni $ends} { puts $fh "v_${name}_$p ${name}_$p 0 0" }
        }
        lappend out "v(${name}_in)*1000"
    }
    puts $fh "vgsh gsh 0 1.8"
    puts $fh "x_conly conly_in conly_out 0 0 0 0 gsh 0 conly_mrep conly_mref conly_rep_s conly_rep_g sesvat_core"
    puts $fh "i_conly 0 conly_in 1m"
    puts $fh "x_unit unit_in 0 sky130_fd_pr__res_generic_po w=$RW l=$RL r=\{$RTERM\}"
    puts $fh "i_unit 0 unit_in 1m"
    puts $fh "x_lone lone_in 0 0 lone_unit_flat"
    puts $fh "i_lone 0 lone_in 1m"
    puts $fh ".control\nset num_threads=1\nop"
    foreach e $out {
        puts $fh "print $e"
    }
    puts $fh "print v(conly_in)*1000 v(unit_in)*1000 v(lone_in)*1000\n.endc\n.end"
    close $fh
    catch {exec ngspice -b rc.sp} out
    foreach line [split $out "\n"] {
        if {[regexp {^(v\S+) = (\S+)} $line -> what value]} {
            puts "RC $what = $value ohm"
        }
    }
    quit -noprompt
}

# EXTRACT
# Capacitance only, from a flattened copy so that the devices' substrate is
# the tapped one. Each res_generic_po unit then gets its two ends as the
# model's series term r (RTERM), which the kit evaluates per corner.
flatten sesvat_core_flat
load sesvat_core_flat
select top cell
extract do local
extract no resistance
extract all
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice -o sesvat_core.raw.spice
set fh [open sesvat_core.raw.spice]
set text [read $fh]
close $fh
set fh [open sesvat_core.spice w]
set n 0
foreach line [split $text "\n"] {
    regsub {^\.subckt sesvat_core_flat } $line {.subckt sesvat_core } line
    if {[regexp "sky130_fd_pr__res_generic_po .*w=20 l=$RL" $line]} {
        append line " r=\{$RTERM\}"
        incr n
        # Plain capacitors like Magic's own, because no kit device for
        # poly over field passes the match with the schematic.
        lassign $line name end1 end2
        append line [format "\nCbody%d_a %s vss %.2ff\nCbody%d_b %s vss %.2ff" \
            $n $end1 [expr {$CBODY / 2.0}] $n $end2 [expr {$CBODY / 2.0}]]
    }
    if {[regexp "sky130_fd_pr__res_generic_po .*w=[format %g $SW] l=[format %g $SL]" $line]} {
        append line " r=\{2*rcp1/23\}"
    }
    puts $fh $line
}
close $fh
foreach f [glob -nocomplain sesvat_core_flat.*] { file delete $f }

# Two arms and four replica resistors of 8 units. A unit that the match
# above misses would lose its ends unseen, so no netlist is left then and
# signoff fails on the missing file.
if {$n != 34} {
    file delete sesvat_core.spice
    puts "error: $n of 34 resistor units were given their ends; no extracted netlist written"
    quit -noprompt
}
puts "wrote build/layout/sesvat_core.spice: $n resistor units given their ends as r"
quit -noprompt
