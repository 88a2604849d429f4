# div2_4g: first CML divide-by-two and its bias, drawn with the kit's device generators
# Run from the project's root: magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/div2_4g.tcl

# Magic would load a cell left from an earlier build and paint over it, so every build starts
# from an empty folder of cells
file mkdir build/layout
cd build/layout
file delete {*}[glob -nocomplain *.mag]

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# Contacts at Magic's smallest size, with metal pads longer in y by the kit's one-direction
# enclosure
proc pad {layer x y width height} {
    rect $layer [expr {$x - $width / 2.0}] [expr {$y - $height / 2.0}] \
        [expr {$x + $width / 2.0}] [expr {$y + $height / 2.0}]
}
proc via1 {x y} {
    pad metal1 $x $y 0.26 0.32
    pad metal2 $x $y 0.26 0.32
    pad via1 $x $y 0.26 0.26
}
proc via2 {x y} {
    pad metal2 $x $y 0.28 0.37
    pad metal3 $x $y 0.37 0.37
    pad via2 $x $y 0.28 0.28
}
proc via3 {x y} {
    pad metal3 $x $y 0.32 0.38
    pad metal4 $x $y 0.37 0.37
    pad via3 $x $y 0.32 0.32
}

# Vertical and horizontal wires, centred on a track
proc vwire {layer x y1 y2 width} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2)}] [expr {$x + $half}] [expr {max($y1, $y2)}]
}
proc hwire {layer y x1 x2 width} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2)}] [expr {$y - $half}] [expr {max($x1, $x2)}] [expr {$y + $half}]
}

proc newcell {name} {
    load $name -silent
    box values 0 0 0 0
    box position 0 0
}

proc place {cell x y {orient ""}} {
    load div2_4g -silent
    box values 0 0 0 0
    box position ${x}um ${y}um
    if {$orient eq ""} {
        getcell $cell child 0 0
    } else {
        getcell $cell $orient child 0 0
    }
}

# Device cells

# Every switching device is W 6 um in two 3 um fingers of 0.15 um lvt, as in the schematic.
# At 0.15 um the generator puts the two gate contacts at opposite ends, so an m1 loop on the
# right joins them. The sources meet on an m2 bar, the drain leaves upward on m2. The rings
# get their m1 in the top cell, because neighbours share ring sides and the generator's own
# contacts on two overlapping sides break the contact spacing.
proc switch_cell {name kind} {
    newcell $name
    sky130::sky130_fd_pr__nfet_01v8_lvt_draw [dict merge [sky130::sky130_fd_pr__nfet_01v8_lvt_defaults] \
        {w 3 l 0.15 nf 2}]

    # gate loop
    rect metal1 0.095 1.66 0.99 1.89
    rect metal1 0.76 -1.89 0.99 1.89
    rect metal1 -0.385 -1.89 0.99 -1.66

    # sources
    via1 -0.48 -0.9
    via1 0.48 -0.9
    rect metal2 -0.61 -1.06 0.61 -0.74

    # drain
    via1 0 0.6
    vwire metal2 0 0.44 2.6 0.26

    if {$kind eq "latch"} {
        # tail below, gate to the output lines above
        vwire metal2 -0.48 -2.6 -0.74 0.26
        via1 0.89 0.6
        vwire metal2 0.89 0.44 2.6 0.26
    } else {
        # source to the ring's VSS rail, gate to the clock lines below
        vwire metal2 -0.48 -2.285 -0.74 0.26
        via1 -0.48 -2.285
        via1 0.89 -0.6
        vwire metal2 0.89 -0.44 -2.6 0.26
    }
    save $name
}

switch_cell div2_4g_latch latch
switch_cell div2_4g_clock clock

# Replica MB: W 1 um at 0.15 um, the schematic's size, so its current sets the clock devices'
# bias at their 6:1 ratio. Diode-connected on the left; the right strip goes to the ring.
newcell div2_4g_replica
sky130::sky130_fd_pr__nfet_01v8_lvt_draw [dict merge [sky130::sky130_fd_pr__nfet_01v8_lvt_defaults] \
    {w 1 l 0.15 nf 1 topc 1 botc 0 viagb 100}]
rect metal1 -0.335 0.345 -0.105 0.735
rect metal1 0.105 -1.1 0.335 -0.655
via1 -0.22 -0.2
vwire metal2 -0.22 -0.2 1.4 0.26
save div2_4g_replica

# Loads: 1.41 um high-resistance poly, 2.6 um long (about 590 ohm), the schematic's size.
# RL1P alone is 2.7 um, so the divider never sits balanced and always starts.
proc load_cell {name length} {
    newcell $name
    sky130::sky130_fd_pr__res_high_po_1p41_draw [dict merge [sky130::sky130_fd_pr__res_high_po_1p41_defaults] \
        [list l $length]]
    save $name
}
load_cell div2_4g_load26 2.6
load_cell div2_4g_load27 2.7

# Clock bias resistors: 0.35 um by 18 um (about 16 kohm), which with the coupling caps puts
# the input's high-pass corner near 0.3 GHz, far below 3.4 GHz
newcell div2_4g_bias_res
sky130::sky130_fd_pr__res_high_po_0p35_draw [dict merge [sky130::sky130_fd_pr__res_high_po_0p35_defaults] {l 18}]
save div2_4g_bias_res

# Coupling caps: 3.7 um square MIM (about 30 fF), the schematic's size, small so that the
# tank carries little of the divider
newcell div2_4g_couple
sky130::sky130_fd_pr__cap_mim_m3_1_draw [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] {w 3.7 l 3.7}]
save div2_4g_couple

# CCM: 10 um square MIM (about 200 fF) holds IB quiet against the clock's kickback
newcell div2_4g_bias_cap
sky130::sky130_fd_pr__cap_mim_m3_1_draw [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] {w 10 l 10}]
save div2_4g_bias_cap

# Placement
# Latch 1 sits left and latch 2 right, mirrored about x = 0. Inside a latch the cross pair is
# outside and the data pair inside; devices at a 2.1 um pitch share their ring sides.

newcell div2_4g
set row_y 0.0
set clock_y -7.0

place div2_4g_latch -7.8 $row_y
place div2_4g_latch -5.7 $row_y
place div2_4g_latch -3.6 $row_y
place div2_4g_latch -1.5 $row_y
place div2_4g_latch 1.5 $row_y h
place div2_4g_latch 3.6 $row_y h
place div2_4g_latch 5.7 $row_y h
place div2_4g_latch 7.8 $row_y h

# clock devices centred, gates outward so both clock lines have the same span
place div2_4g_clock -3.15 $clock_y h
place div2_4g_clock -1.05 $clock_y h
place div2_4g_clock 1.05 $clock_y
place div2_4g_clock 3.15 $clock_y

# loads: bottoms aligned at 6 um, so each output's stub is as long as its twin
set load_bottom 6.0
place div2_4g_load26 -6.305 [expr {$load_bottom + 1.3}]
place div2_4g_load27 -2.105 [expr {$load_bottom + 1.35}]
place div2_4g_load26 2.105 [expr {$load_bottom + 1.3}]
place div2_4g_load26 6.305 [expr {$load_bottom + 1.3}]

# bias: resistors under the clock devices, replica and CCM below them
set bias_top -12.855
place div2_4g_bias_res -1.3 [expr {$bias_top - 9}]
place div2_4g_bias_res 1.3 [expr {$bias_top - 9}] h
# coupling caps 1.6 um below the clock lines, past the 1.34 um that a MIM keeps from other m3
set couple_y -14.5
place div2_4g_couple -5.4 $couple_y h
place div2_4g_couple 5.4 $couple_y
set replica_y -35.6
place div2_4g_replica 0 $replica_y
set ccm_y -43.3
place div2_4g_bias_cap 0 $ccm_y

load div2_4g -silent
box values 0 0 0 0

# Output lines
# Four m3 lines over the latch row at a 0.7 um pitch, all 16 um long. They are as narrow as
# a via2 pad (0.37 um) allows without notches, to keep their capacitance low; a load's
# current (0.5 mA on average at tt in the count bench) runs only from its stub to the drains.
# The outer pair is the outputs, the inner pair the first latch's nodes.
set line_width 0.37
set line_x 8.0
set lines [dict create OUTN 3.2 MN 3.9 MP 4.6 OUTP 5.3]
dict for {net y} $lines {
    hwire metal3 $y -$line_x $line_x $line_width
}
set lines_bottom [expr {[dict get $lines OUTN] - $line_width / 2.0}]
set lines_top [expr {[dict get $lines OUTP] + $line_width / 2.0}]

# taps: x of each m2 stub and its line
# Every stub runs across all four lines, on past its own via2 where that is not the far line,
# so each output crosses the same lines for the same length. Stubs that stopped at their own
# line left OUTP 0.8 fF above OUTN in the extraction.
# Stubs are 0.26 um, a via1 pad's width, so none needs a jog.
set taps {
    -7.8 MN  -6.91 MP  -5.7 MN  -4.81 OUTN  -3.6 MP  -2.71 OUTP  -1.5 MP  -0.61 MN
    1.5 OUTP  0.61 OUTN  3.6 OUTP  2.71 MN  5.7 OUTN  4.81 MP  7.8 OUTN  6.91 OUTP
}
foreach {x net} $taps {
    vwire metal2 $x 2.6 $lines_top 0.26
    via2 $x [dict get $lines $net]
}

# load stubs down across all four lines, for the same reason
# OUTN's load takes x = 2.105 and OUTP's 6.305, against the mirror of the left half. Each
# output's load stub then has one stub of the first latch beside it, where the mirror put both
# beside OUTP's.
set load_via [expr {$load_bottom - 0.25}]
foreach {x net} {-6.305 MN -2.105 MP 2.105 OUTN 6.305 OUTP} {
    via1 $x $load_via
    vwire metal2 $x [expr {$load_via + 0.16}] $lines_bottom 0.26
    via2 $x [dict get $lines $net]
}

# VDD
# 1 um of m1 over the load tops, for the loads' 2 mA on average
set vdd_y 12.1
hwire metal1 $vdd_y -8.0 8.0 1.0
foreach {x length} {-6.305 2.6 -2.105 2.7 2.105 2.6 6.305 2.6} {
    set top [expr {$load_bottom + $length}]
    rect metal1 [expr {$x - 0.655}] [expr {$top + 1.0}] [expr {$x + 0.655}] $vdd_y
}

# Tails
# S1B and S2B at -3.2 um, S1A and S2A at -3.9 um, as wide as the output lines. Each half
# mirrors the other, so both latches see the same tail wiring.
set tail_b -3.2
set tail_a -3.9
foreach side {-1 1} {
    # cross pair sources and MC1B or MC2B drain
    hwire metal3 $tail_b [expr {$side * 8.28}] [expr {$side * 1.98}] $line_width
    foreach x {8.28 1.98} {
        vwire metal2 [expr {$side * $x}] -2.6 [expr {$tail_b - 0.185}] 0.26
        via2 [expr {$side * $x}] $tail_b
    }
    vwire metal2 [expr {$side * 3.15}] [expr {$clock_y + 2.6}] [expr {$tail_b + 0.185}] 0.26
    via2 [expr {$side * 3.15}] $tail_b

    # data pair sources and MC1A or MC2A drain
    hwire metal3 $tail_a [expr {$side * 6.18}] [expr {$side * 1.05}] $line_width
    foreach x {6.18 4.08} {
        vwire metal2 [expr {$side * $x}] -2.6 [expr {$tail_a - 0.185}] 0.26
        via2 [expr {$side * $x}] $tail_a
    }
    vwire metal2 [expr {$side * 1.05}] [expr {$clock_y + 2.6}] [expr {$tail_a + 0.185}] 0.26
    via2 [expr {$side * 1.05}] $tail_a
}

# Clock lines
# CKP and CKN each run 9.6 um on m3, as wide as the output lines, from a coupling cap to the
# far clock gate; each is the other's mirror image. MC1A and MC2B take CKP, MC1B and MC2A take CKN.
set ckp_y -10.2
set ckn_y -10.9
hwire metal3 $ckp_y -5.55 4.04 $line_width
hwire metal3 $ckn_y -4.04 5.55 $line_width
foreach {x y} {-1.94 -10.2 4.04 -10.2 -4.04 -10.9 1.94 -10.9} {
    vwire metal2 $x [expr {$clock_y - 2.6}] [expr {$y - 0.185}] 0.26
    via2 $x $y
}

# down to the coupling caps' bottom plates
vwire metal3 -5.4 $ckp_y [expr {$couple_y + 1.9}] $line_width
vwire metal3 5.4 $ckn_y [expr {$couple_y + 1.9}] $line_width

# up from the bias resistors' tops
set bias_via [expr {$bias_top + 1.0}]
foreach {x y} {-1.3 -10.2 1.3 -10.9} {
    via1 $x $bias_via
    vwire metal2 $x [expr {$bias_via + 0.16}] [expr {$y - 0.185}] 0.26
    via2 $x $y
}

# IB
# The resistors' bottoms, the replica's drain and CCM's top plate meet on one m2 bar
set bias_bottom [expr {$bias_top - 18}]
set ib_y [expr {$bias_bottom - 1.0}]
via1 -1.3 $ib_y
via1 1.3 $ib_y
# bar as tall as a via1 pad, m4 down to CCM wide enough to cover the via3 pad
hwire metal2 $ib_y -1.43 1.43 0.32
set ib_x -0.22
vwire metal2 $ib_x [expr {$replica_y + 1.4}] $ib_y 0.26
set stack_y [expr {$replica_y + 2.4}]
via2 $ib_x $stack_y
vwire metal3 $ib_x $stack_y [expr {$stack_y - 0.6}] 0.37
via3 $ib_x [expr {$stack_y - 0.6}]
vwire metal4 $ib_x [expr {$stack_y - 0.6}] [expr {$ccm_y + 4.7}] 0.4

# VSS
# m1 rails as wide as the rings' sides over every ring's top and bottom, joined by two 0.6 um
# straps at the sides that carry the tails' current
set rail_x 9.9
foreach y [list [expr {$row_y + 2.285}] [expr {$row_y - 2.285}] [expr {$clock_y + 2.285}] \
               [expr {$clock_y - 2.285}] [expr {$replica_y - 1.13}]] {
    hwire metal1 $y -$rail_x $rail_x 0.23
}
# ring contacts, one strip over each run of shared ring sides
foreach y [list [expr {$row_y + 2.285}] [expr {$row_y - 2.285}]] {
    hwire mcon $y -8.935 -0.365 0.17
    hwire mcon $y 0.365 8.935 0.17
}
foreach y [list [expr {$clock_y + 2.285}] [expr {$clock_y - 2.285}]] {
    hwire mcon $y -4.285 4.285 0.17
}
foreach x [list [expr {-$rail_x + 0.3}] [expr {$rail_x - 0.3}]] {
    vwire metal1 $x [expr {$replica_y - 1.245}] [expr {$row_y + 2.4}] 0.6
}

# CCM's bottom plate down to the replica's rail, right of its capm
via2 4.75 [expr {$ccm_y + 4.7}]
vwire metal2 4.75 [expr {$ccm_y + 4.7}] [expr {$replica_y - 1.13}] 0.26
via1 4.75 [expr {$replica_y - 1.13}]

# Ports
# Each label sits on metal drawn in this cell
proc port_label {name layer x y} {
    rect $layer [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    box values ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
    port make
}
port_label VDD metal1 0 $vdd_y
port_label VSS metal1 -9.6 [expr {$row_y + 2.285}]
port_label OUTP metal3 $line_x [dict get $lines OUTP]
port_label OUTN metal3 $line_x [dict get $lines OUTN]
port_label IB metal2 0 $ib_y
# top plates of the coupling caps, whose m4 sits left of centre in the generator's cell
port_label INP metal4 -4.6 $couple_y
port_label INN metal4 4.6 $couple_y

# Checks and output
select top cell
drc check
drc catchup
set errors [drc list count total]
puts "div2_4g DRC errors: $errors"
if {$errors > 0} {
    foreach {why boxes} [drc listall why] { puts "DRC: $why ([llength $boxes]) [lrange $boxes 0 2]" }
}
save div2_4g
gds write div2_4g.gds
quit -noprompt
