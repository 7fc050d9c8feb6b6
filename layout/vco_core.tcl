# ------------------------------------------------------------------------------
# vco_core.tcl  Magic layout of the VCO core
# ------------------------------------------------------------------------------
# magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/vco_core.tcl

# ---------------------------------------------------------------- sizes
# Values of xschem/vco_core.sch in um. The switch lists run from bit 0 to bit 3.
set core_w      40.0
set core_l      0.13
set core_ng     20
set var_w       120.0
set var_l       0.3
set var_ng      40
set var_row_ng  10
set c1_side     16.0
set c2_side     13.5
# C2 sits in the room of a 15 um plate, so the spines keep clear of the bank
set c2_room     15.0
set unit_side   2.76
set trim_side   1.15
set switch_w    {6.3 12.6 25.2 50.4}
set switch_ng   {2 4 8 16}
set switch_l    0.13
set bias_w      0.5
set bias_l      20.0
set rcf_l       40.0
set lift_n_w    0.5
set lift_p_w    1.0
set lift_l      0.13

# units of M1 and of M2 in the interdigitated row
set core_units  5

set out build/layout/vco_core.gds

# ---------------------------------------------------------------- helpers
proc rect {layer x1 y1 x2 y2} {
    box [expr {min($x1,$x2)}]um [expr {min($y1,$y2)}]um [expr {max($x1,$x2)}]um [expr {max($y1,$y2)}]um
    paint $layer
}

proc square {layer x y size} {
    set h [expr {$size / 2.0}]
    rect $layer [expr {$x-$h}] [expr {$y-$h}] [expr {$x+$h}] [expr {$y+$h}]
}

# Vias from metal `from` up to metal `to` at one point, with landing pads
proc stack {x y from to} {
    for {set level $from} {$level < $to} {incr level} {
        square metal$level $x $y 0.4
        square via$level $x $y 0.2
        square metal[expr {$level+1}] $x $y 0.4
    }
}

# TopVia1 from Metal5 to TopMetal1
proc topvia {x y} {
    square metal5 $x $y 0.82
    square via5   $x $y 0.62
    square metal6 $x $y 1.64
}

proc pin {name layer x y} {
    box ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
    port make
}

# A kit generator's cell placed with its centre at (x, y)
proc place {name x y generator args} {
    set cell [magic::gencell_makecell $generator {*}$args]
    load vco_core
    select cell [getcell $cell child 0 0 parent ${x}um ${y}um]
    identify $name
}

proc tap {diff contact x1 x2 y} {
    rect $diff    $x1 [expr {$y-0.25}] $x2 [expr {$y+0.25}]
    rect $contact [expr {$x1+0.1}] [expr {$y-0.1}] [expr {$x2-0.1}] [expr {$y+0.1}]
    rect metal1   $x1 [expr {$y-0.15}] $x2 [expr {$y+0.15}]
}

proc m {side x} { expr {$side * $x} }

load vco_core
units microns
snap internal

# ---------------------------------------------------------------- core pair
# M1 (units p) and M2 (units n) alternate, so the row mirrors itself with
# p and n exchanged. A dummy tied to vss closes each end.
set finger_w [expr {$core_w / $core_ng}]
set unit_nf  [expr {$core_ng / $core_units}]
set pitch    [expr {$core_l + 0.38}]
set span     [expr {$unit_nf * $pitch / 2.0}]
set unit_x   [expr {2 * $span + 0.76}]
set gate_y   [expr {$finger_w / 2.0 + 0.22}]
set row_half [expr {($core_units + 0.5) * $unit_x + $span + 0.15}]
set top_tap  [expr {$gate_y + 1.4}]
# Drain and source lines cross the strips, so the finger must stay above 1.8 um.
array set line_y [list d_p 0.66 d_n 0.22 s_p -0.22 s_n -0.66 g_p $gate_y g_n [expr {$gate_y + 0.55}]]

for {set i -1} {$i <= 2 * $core_units} {incr i} {
    set xc [expr {($i - $core_units + 0.5) * $unit_x}]
    place xcore$i $xc 0 sg13g2::sg13_lv_nmos w $finger_w l $core_l nf $unit_nf guard 0 conn_gates 1
    if {$i < 0 || $i == 2 * $core_units} {
        rect metal2 [expr {$xc-$span-0.1}] [expr {-$gate_y-0.15}] [expr {$xc+$span+0.1}] [expr {$finger_w/2.0-0.135}]
        rect metal2 [expr {$xc-0.15}] [expr {-$gate_y-0.15}] [expr {$xc+0.15}] -2.4
        stack $xc -2.4 1 2
        continue
    }
    set side [expr {$i % 2 ? "n" : "p"}]
    for {set k 0} {$k <= $unit_nf} {incr k} {
        square via2 [expr {$xc - $span + $k * $pitch}] $line_y([expr {$k % 2 ? "s" : "d"}]_$side) 0.2
    }
    if {$side eq "n"} {
        rect metal2 [expr {$xc-0.36}] $gate_y [expr {$xc+0.36}] [expr {$line_y(g_n)+0.15}]
    }
    square via2 $xc $line_y(g_$side) 0.2
}

tap psd psc [expr {-$row_half}] $row_half -2.4
tap psd psc [expr {-$row_half}] $row_half $top_tap
foreach side {-1 1} {
    rect metal1 [m $side [expr {$row_half-0.3}]] -2.4 [m $side $row_half] $top_tap
}

# ---------------------------------------------------------------- sources and drains
# Per side: a TopMetal1 drain spine and a Metal4 source spine between the
# core and C1, varactor and C2 near the axis, C1 outside.
set c1_box   [expr {$c1_side + 1.2}]
set c2_box   [expr {$c2_room + 1.2}]
set c2_plate [expr {$c2_side + 1.2}]
# The varactor is folded into rows of var_row_ng fingers.
set var_y    -5.0
set var_half [expr {$var_row_ng * ($var_l + 0.38) / 2.0 + 0.15}]
set var_x    [expr {1.6 + $var_half}]
set var_fw   [expr {$var_w / $var_ng}]
set var_rows {}
for {set k 0} {$k < $var_ng / $var_row_ng} {incr k} {
    lappend var_rows [expr {$var_y - 5.0 * $k}]
}
set var_low  [lindex $var_rows end]
set c2_x     [expr {1.6 + $c2_box / 2.0}]
set c2_y     [expr {$var_low - 3.1 - $c2_box / 2.0}]
set spine_d  [expr {$c2_x + $c2_room / 2.0 + 2.3}]
set spine_s  [expr {$spine_d + 1.2}]
set c1_in    [expr {$spine_s + 1.7}]
set c1_x     [expr {$c1_in + $c1_box / 2.0}]
set c1_y     $c2_y
set edge     [expr {$c1_in + $c1_box}]
set line_in  [expr {($core_units - 1.5) * $unit_x + $span + 0.15}]

foreach side {-1 1} sfx {p n} {
    # core lines out to the spines
    rect metal3 [m $side [expr {-$line_in}]] [expr {$line_y(d_$sfx)-0.11}] [m $side [expr {$spine_d+0.2}]] [expr {$line_y(d_$sfx)+0.11}]
    rect metal3 [m $side [expr {-$line_in}]] [expr {$line_y(s_$sfx)-0.11}] [m $side [expr {$spine_s+0.2}]] [expr {$line_y(s_$sfx)+0.11}]
    rect metal3 [m $side [expr {-$line_in+0.9}]] [expr {$line_y(g_$sfx)-0.11}] [m $side $edge] [expr {$line_y(g_$sfx)+0.11}]
    pin g_$sfx metal3 [m $side [expr {$edge-0.2}]] $line_y(g_$sfx)

    stack [m $side $spine_d] $line_y(d_$sfx) 3 5
    topvia [m $side $spine_d] $line_y(d_$sfx)
    stack [m $side $spine_s] $line_y(s_$sfx) 3 4
    rect metal4 [m $side [expr {$spine_s-0.2}]] $line_y(s_$sfx) [m $side [expr {$spine_s+0.2}]] [expr {$c2_y-5.3}]
    pin s_$sfx metal4 [m $side $spine_s] -1.5

    # C1: top plate to the drain spine, bottom plate to the source spine
    place xc1$sfx [m $side $c1_x] $c1_y sg13g2::cap_cmim w $c1_side l $c1_side
    rect metal6 [m $side [expr {$spine_d-0.82}]] [expr {$c1_y+4.2}] [m $side [expr {$spine_d+0.82}]] $line_y(d_$sfx)
    rect metal6 [m $side $spine_d] [expr {$c1_y+4.2}] [m $side [expr {$c1_in+1.0}]] [expr {$c1_y+5.84}]
    rect metal5 [m $side [expr {$c1_in+0.1}]] [expr {$c1_y-0.5}] [m $side [expr {$spine_s-0.2}]] [expr {$c1_y+0.5}]
    stack [m $side $spine_s] $c1_y 4 5

    # source varactors: every strip to the source, gates to vctrl_int
    set row 0
    foreach y $var_rows {
        place xv$sfx$row [m $side $var_x] $y sg13g2::sg13_lv_nmos w $var_fw l $var_l nf $var_row_ng guard 0 conn_gates 1 viasrc 0 viadrn 0
        set gate_y [expr {$y + $var_fw / 2.0 + 0.22}]
        for {set k 0} {$k <= $var_row_ng} {incr k} {
            set x [expr {$var_x - $var_half + 0.15 + $k * ($var_l + 0.38)}]
            stack [m $side $x] $y 1 3
            if {$k < $var_row_ng} { square via2 [m $side [expr {$x + ($var_l + 0.38) / 2.0}]] $gate_y 0.2 }
        }
        rect metal3 [m $side [expr {$var_x-$var_half}]] [expr {$y-0.11}] [m $side [expr {$spine_s+0.2}]] [expr {$y+0.11}]
        stack [m $side $spine_s] $y 3 4
        incr row
    }

    # C2: top plate to the source spine, bottom plates meet on the axis
    place xc2$sfx [m $side $c2_x] $c2_y sg13g2::cap_cmim w $c2_side l $c2_side
    stack [m $side $spine_s] [expr {$c2_y-5.3}] 4 5
    topvia [m $side $spine_s] [expr {$c2_y-5.3}]
    rect metal6 [m $side [expr {$c2_x+$c2_side/2.0-1.0}]] [expr {$c2_y-6.12}] [m $side $spine_s] [expr {$c2_y-4.48}]
}
# gate lines of the rows, joined on the axis
foreach y $var_rows {
    set gate_y [expr {$y + $var_fw / 2.0 + 0.22}]
    rect metal3 [expr {-$var_x-$var_half-0.3}] [expr {$gate_y-0.11}] [expr {$var_x+$var_half+0.3}] [expr {$gate_y+0.11}]
    stack 0 $gate_y 3 4
}
set var_gate [expr {$var_y + $var_fw / 2.0 + 0.22}]
rect metal4 -0.2 [expr {$var_low + $var_fw / 2.0 + 0.22}] 0.2 $var_gate
pin vctrl_int metal3 0 $var_gate

# ---------------------------------------------------------------- C2 node
# RCF is two 20 um segments in series on the axis, and cf enters the left one.
set rcf_top [expr {$c2_y + $c2_box / 2.0 - 0.9}]
set rcf_y   [expr {$rcf_top - $rcf_l / 4.0 - 0.28}]
foreach side {-1 1} name {xrcfa xrcfb} {
    place $name [m $side 0.6] $rcf_y sg13g2::rhigh w $bias_w l [expr {$rcf_l / 2.0}] guard 0 bar 0 vias 0
}
rect metal5 [expr {-$c2_x+$c2_plate/2.0-0.1}] [expr {$rcf_top-0.5}] [expr {$c2_x-$c2_plate/2.0+0.1}] [expr {$rcf_top+0.5}]
stack -0.6 $rcf_top 1 5
set rcf_bottom [expr {$rcf_y - $rcf_l / 4.0 - 0.28}]
rect metal1 -0.83 [expr {$rcf_bottom-0.08}] 0.83 [expr {$rcf_bottom+0.08}]
rect metal1 0.45 $rcf_top 0.75 -2.4
pin vss metal1 0 -2.4

# ---------------------------------------------------------------- band bank
# Each bit is a row of unit pairs, P plates left and N plates right of the
# switch on the axis. Bit 3 takes two rows. Bottom plates are Metal5 strips,
# top plates TopMetal1 strips tied to the drain spines.
set unit_box     [expr {$unit_side + 1.2}]
set trim_box     [expr {$trim_side + 1.2}]
set cap_pitch    [expr {$unit_box + 0.6}]
set switch_pitch [expr {$switch_l + 0.38}]
set switch_half  [expr {[tcl::mathfunc::max {*}$switch_ng] * $switch_pitch / 2.0}]
# The plates follow the widest switch, with room for the four bias lines.
set plate_in     [expr {$switch_half + 3.5}]
set row_y0       [expr {$top_tap + 0.25 + 0.6 + $unit_box / 2.0}]
set row_pitch    [expr {$unit_box + 1.0}]
# row: bit, units, trim in this row
set rows {{3 4 0} {3 4 1} {2 4 1} {1 2 1} {0 1 1}}
set bit_x(0) -1.05; set bit_x(1) -0.35; set bit_x(2) 0.35; set bit_x(3) 1.05

set r 0
foreach row $rows {
    lassign $row bit units trim
    set y [expr {$row_y0 + $r * $row_pitch}]
    set plate_out [expr {$plate_in + 1.2 + $units * $cap_pitch + $trim * $trim_box}]
    foreach side {-1 1} sfx {p n} {
        for {set j 0} {$j < $units} {incr j} {
            place xcb$bit${sfx}$r$j [m $side [expr {$plate_in + 1.2 + $unit_box / 2.0 + $j * $cap_pitch}]] $y sg13g2::cap_cmim w $unit_side l $unit_side
        }
        if {$trim} {
            place xcb$bit${sfx}t [m $side [expr {$plate_in + 1.2 + $units * $cap_pitch + $trim_box / 2.0}]] $y sg13g2::cap_cmim w $trim_side l $trim_side cap_surround 0
        }
        rect metal5 [m $side $plate_in] [expr {$y-$unit_box/2.0}] [m $side $plate_out] [expr {$y+$unit_box/2.0}]
        rect metal6 [m $side [expr {$plate_in+2.0}]] [expr {$y-$unit_side/2.0+0.2}] [m $side [expr {max($plate_out-0.8, $spine_d+0.82)}]] [expr {$y+$unit_side/2.0-0.2}]
    }
    set row_of($bit) $y
    incr r
}
# the two rows of bit 3 share one plate per side, joined at the inner end
set row_of(3) [expr {$row_y0 + $row_pitch / 2.0}]
foreach side {-1 1} {
    rect metal5 [m $side $plate_in] $row_y0 [m $side [expr {$plate_in+1.2}]] [expr {$row_y0+$row_pitch}]
    rect metal6 [m $side [expr {$spine_d-0.82}]] $line_y(d_p) [m $side [expr {$spine_d+0.82}]] [expr {$row_y0+($r-1)*$row_pitch+$unit_side/2.0-0.2}]
}
pin d_p metal6 [expr {-$spine_d}] 0.66
pin d_n metal6 $spine_d 0.66

# switches on the axis, drains to the p plates, sources to the n plates
foreach bit {0 1 2 3} {
    set y $row_of($bit)
    set nf [lindex $switch_ng $bit]
    set w  [expr {[lindex $switch_w $bit] / $nf}]
    place xs$bit 0 $y sg13g2::sg13_lv_nmos w $w l $switch_l nf $nf guard 0 conn_gates 1
    set half [expr {$nf * $switch_pitch / 2.0}]
    for {set k 0} {$k <= $nf} {incr k} {
        square via2 [expr {-$half + $k * $switch_pitch}] [expr {$k % 2 ? $y - 0.45 : $y + 0.45}] 0.2
    }
    foreach side {-1 1} {
        set ly [expr {$y + $side * -0.45}]
        rect metal3 [m $side [expr {-$half-0.15}]] [expr {$ly-0.11}] [m $side [expr {$plate_in+0.8}]] [expr {$ly+0.11}]
        stack [m $side [expr {$plate_in+0.6}]] $ly 3 5
    }
    set gy [expr {$y + $w / 2.0 + 0.22}]
    set gate_of($bit) $gy
    square via2 0 $gy 0.2
    rect metal3 [expr {$bit_x($bit) > 0 ? -0.15 : 0.15}] [expr {$gy-0.11}] $bit_x($bit) [expr {$gy+0.11}]
    stack $bit_x($bit) $gy 3 4
}

# ---------------------------------------------------------------- bias resistors
# RU and RD of one bit sit side by side. Their common bottom runs down a
# Metal4 line to the bit's switch line.
set bank_top [expr {$row_y0 + ($r - 1) * $row_pitch + $unit_box / 2.0 + 1.0}]
set res_bottom [expr {$bank_top + 2.8}]
set res_top    [expr {$res_bottom + $bias_l + 0.56}]
set res_y      [expr {($res_bottom + $res_top) / 2.0}]
set vss_rail   [expr {$res_top + 0.8}]
tap psd psc -12.75 12.75 $bank_top
foreach side {-1 1} sfx {p n} {
    rect metal1 [m $side [expr {$plate_in-0.45}]] $top_tap [m $side [expr {$plate_in-0.15}]] $bank_top
    foreach bit {0 1 2 3} {
        set xu [expr {2.0 + 2.8 * $bit}]
        set xd [expr {$xu + 1.4}]
        place xru$bit$sfx [m $side $xu] $res_y sg13g2::rhigh w $bias_w l $bias_l guard 0 bar 0 vias 0
        place xrd$bit$sfx [m $side $xd] $res_y sg13g2::rhigh w $bias_w l $bias_l guard 0 bar 0 vias 0
        set xm [expr {$xu + 0.7}]
        set jog [expr {$res_bottom - 1.0 - 0.6 * $bit}]
        set lx  [expr {$plate_in - 2.8 + 0.7 * $bit}]
        rect metal1 [m $side [expr {$xu-0.23}]] [expr {$res_bottom-0.2}] [m $side [expr {$xd+0.23}]] [expr {$res_bottom+0.2}]
        stack [m $side $xm] $res_bottom 1 2
        rect metal2 [m $side [expr {$xm-0.2}]] $jog [m $side [expr {$xm+0.2}]] $res_bottom
        stack [m $side $xm] $jog 2 3
        rect metal3 [m $side $xm] [expr {$jog-0.11}] [m $side $lx] [expr {$jog+0.11}]
        stack [m $side $lx] $jog 3 4
        set ly [expr {$row_of($bit) + $side * -0.45}]
        rect metal4 [m $side [expr {$lx-0.2}]] $ly [m $side [expr {$lx+0.2}]] $jog
        stack [m $side $lx] $ly 3 4
        rect metal1 [m $side [expr {$xd-0.13}]] $res_top [m $side [expr {$xd+0.13}]] $vss_rail
        set lift_y($bit) [expr {$res_top + 1.4 + 0.6 * $bit}]
        stack [m $side $xu] $res_top 1 2
        rect metal2 [m $side [expr {$xu-0.2}]] $res_top [m $side [expr {$xu+0.2}]] $lift_y($bit)
        stack [m $side $xu] $lift_y($bit) 2 3
    }
}
rect metal1 -12.75 [expr {$vss_rail-0.15}] 12.75 [expr {$vss_rail+0.15}]
foreach bit {0 1 2 3} {
    rect metal3 -11.0 [expr {$lift_y($bit)-0.11}] 11.0 [expr {$lift_y($bit)+0.11}]
}

# ---------------------------------------------------------------- lift drivers
set n_y  [expr {$lift_y(3) + 2.0}]
set p_y  [expr {$n_y + 2.8}]
set inverter_x {-6.2 -3.4 3.4 6.2}
set stub_y     {1.0 1.85 1.85 1.0}
tap psd psc -12.75 12.75 [expr {$n_y - 1.0}]
foreach side {-1 1} {
    rect metal1 [m $side 12.45] $bank_top [m $side 12.75] [expr {$n_y - 1.0}]
}
tap nsd nsc -7.5 7.5 [expr {$p_y + 1.5}]
rect nwell -7.9 [expr {$p_y-0.81}] 7.9 [expr {$p_y+2.2}]
foreach bit {0 1 2 3} x $inverter_x dy $stub_y {
    # With one gate contact the generator centres the gate, not the diffusion.
    place xsn$bit $x [expr {$n_y + 0.095}] sg13g2::sg13_lv_nmos w $lift_n_w l $lift_l nf 1 guard 0 viasrc 0 viadrn 0 viagate 0 botc 0
    place xsp$bit $x [expr {$p_y - 0.095}] sg13g2::sg13_lv_pmos w $lift_p_w l $lift_l nf 1 guard 0 viasrc 0 viadrn 0 viagate 0 topc 0
    set xd [expr {$x - 0.255}]
    set xs [expr {$x + 0.255}]
    stack $xd $n_y 1 2
    stack $xd $p_y 1 2
    rect metal2 [expr {$xd-0.2}] $lift_y($bit) [expr {$xd+0.2}] $p_y
    stack $xd $lift_y($bit) 2 3
    rect metal1 $xs [expr {$n_y-0.2}] [expr {$x+0.85}] [expr {$n_y+0.2}]
    rect metal1 [expr {$x+0.55}] [expr {$n_y-1.0}] [expr {$x+0.85}] $n_y
    rect metal1 $xs [expr {$p_y-0.43}] [expr {$x+0.85}] [expr {$p_y+0.43}]
    rect metal1 [expr {$x+0.55}] $p_y [expr {$x+0.85}] [expr {$p_y+1.5}]
    rect metal1 [expr {$x-0.13}] [expr {$n_y+0.39}] [expr {$x+0.13}] [expr {$p_y-0.64}]
    set sy [expr {$n_y + $dy}]
    rect metal1 $x [expr {$sy-0.2}] [expr {$x+0.45}] [expr {$sy+0.2}]
    stack [expr {$x+0.45}] $sy 1 3
    rect metal3 [expr {$x+0.45}] [expr {$sy-0.11}] $bit_x($bit) [expr {$sy+0.11}]
    stack $bit_x($bit) $sy 3 4
    rect metal4 [expr {$bit_x($bit)-0.15}] $gate_of($bit) [expr {$bit_x($bit)+0.15}] [expr {$sy+0.2}]
    pin b$bit metal4 $bit_x($bit) $sy
}
pin vdd metal1 0 [expr {$p_y + 1.5}]

# ---------------------------------------------------------------- output
# Magic writes rhigh without nSD (7/0) and EXTBlock (111/0), which the kit's
# decks need to find the resistor. Both equal its pSD, so each pSD boundary of
# an rhigh cell is copied onto those layers in the written file.
proc add_rhigh_implants {path} {
    set file [open $path rb]
    set data [read $file]
    close $file
    set out ""
    set at 0
    set structure ""
    set element 0
    set copies {}
    while {$at + 4 <= [string length $data]} {
        binary scan $data @${at}Sucu length type
        if {$length < 4} break
        set record [string range $data $at [expr {$at + $length - 1}]]
        switch $type {
            6  { set structure [string trimright [string range $record 4 end] "\0"] }
            8  { set element 8; set layer -1; set datatype -1 }
            12 { set element 12 }
            13 { binary scan $record @4S layer }
            14 { binary scan $record @4S datatype }
            16 {
                if {$element == 8 && $layer == 14 && $datatype == 0 && [string match rhigh_* $structure]} {
                    lappend copies $record
                }
            }
            7  {
                foreach xy $copies {
                    foreach implant {7 111} {
                        append out [binary format Scc 4 8 0] [binary format SccS 6 13 2 $implant] \
                            [binary format SccS 6 14 2 0] $xy [binary format Scc 4 17 0]
                    }
                }
                set copies {}
            }
        }
        append out $record
        incr at $length
    }
    append out [string range $data $at end]
    set file [open $path wb]
    puts -nonewline $file $out
    close $file
}

select top cell
file mkdir [file dirname $out]
gds write $out
add_rhigh_implants $out
quit -noprompt
