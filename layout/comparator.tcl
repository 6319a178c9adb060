# magic internal unit in um
set unit 0.005

proc rect {layer x1 y1 x2 y2} {
    box values [expr {min($x1, $x2)}]um [expr {min($y1, $y2)}]um [expr {max($x1, $x2)}]um [expr {max($y1, $y2)}]um
    paint $layer
}

# wires along x or y, centred on the given line
proc hwire {layer y x1 x2 {width 0.2}} {
    set half [expr {$width / 2}]
    rect $layer [expr {min($x1, $x2) - $half}] [expr {$y - $half}] [expr {max($x1, $x2) + $half}] [expr {$y + $half}]
}

proc vwire {layer x y1 y2 {width 0.2}} {
    set half [expr {$width / 2}]
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2) - $half}] [expr {$x + $half}] [expr {max($y1, $y2) + $half}]
}

# via1 with both landings 0.03 um longer along y, which the one-direction enclosure rules ask for
proc via1 {x y} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect metal2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
}

proc via2 {x y} {
    rect metal2 [expr {$x - 0.14}] [expr {$y - 0.185}] [expr {$x + 0.14}] [expr {$y + 0.185}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    rect metal3 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
}

proc via3 {x y} {
    rect metal3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect metal4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}

proc stack {x y} {
    via1 $x $y
    via2 $x $y
}

proc label_on {layer name x y} {
    box values ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
    port make
}

# one device from the kit's generator, placed by the bottom of its diffusion
proc device {name model w l x bottom gate} {
    global dev unit
    set top [expr {$gate eq "top"}]
    set cell [magic::gencell_makecell sky130::$model w $w l $l nf 1 guard 0 topc $top botc [expr {!$top}]]
    box values 0 0 0 0
    getcell $cell child 0 0 parent ${x}um 0um
    set bounds [box values]
    delete

    # the bounds end at the poly, or at the n-well around it for a pfet
    set reach [expr {[string match *pfet* $model] ? 0.31 : 0.13}]
    if {$top} {
        set offset [expr {$bottom - [lindex $bounds 1] * $unit - $reach}]
    } else {
        set offset [expr {$bottom + $w - [lindex $bounds 3] * $unit + $reach}]
    }
    box values 0 0 0 0
    getcell $cell child 0 0 parent ${x}um ${offset}um
    identify $name
    set pad [expr {[string match *pfet* $model] ? 0.32 : 0.275}]
    set dev($name,x) $x
    set dev($name,bottom) $bottom
    set dev($name,top) [expr {$bottom + $w}]
    set dev($name,strip) [expr {$l / 2 + 0.145}]
    set dev($name,gate) [expr {$top ? $bottom + $w + $pad : $bottom - $pad}]
}

# strip x of a device's diffusion side, inner or outer seen from the axis
proc strip {name side} {
    global dev
    set x $dev($name,x)
    set sign [expr {$x < 0 ? -1 : 1}]
    if {$side eq "inner"} {set sign [expr {-$sign}]}
    return [expr {$x + $sign * $dev($name,strip)}]
}

proc middle {name} {
    global dev
    return [expr {($dev($name,bottom) + $dev($name,top)) / 2}]
}

# strip carried in metal1 to a rail
proc tie {name side y} {
    global dev
    set x [strip $name $side]
    set end [expr {$y > $dev($name,top) ? $dev($name,top) : $dev($name,bottom)}]
    rect metal1 [expr {$x - 0.115}] $end [expr {$x + 0.115}] $y
}

# metal1 between an nfet's gate contact and the pfet's above it
proc gate_wire {x lower upper} {
    global dev
    rect metal1 [expr {$x - 0.145}] [expr {$dev($lower,gate) - 0.115}] [expr {$x + 0.145}] [expr {$dev($upper,gate) + 0.115}]
}

proc gate_bar {names} {
    global dev
    set xs {}
    foreach name $names {lappend xs $dev($name,x)}
    set y $dev([lindex $names 0],gate)
    rect metal1 [expr {[tcl::mathfunc::min {*}$xs] - 0.145}] [expr {$y - 0.115}] [expr {[tcl::mathfunc::max {*}$xs] + 0.145}] [expr {$y + 0.115}]
}

# tap ring in local interconnect, so that metal1 crosses it freely; the contacts
# stop short of the corners, where the tap must reach 0.12 um past them
proc ring {tap contact x1 y1 x2 y2} {
    foreach layer [list $tap locali] {
        rect $layer $x1 $y1 $x2 [expr {$y1 + 0.17}]
        rect $layer $x1 [expr {$y2 - 0.17}] $x2 $y2
        rect $layer $x1 $y1 [expr {$x1 + 0.17}] $y2
        rect $layer [expr {$x2 - 0.17}] $y1 $x2 $y2
    }
    rect $contact [expr {$x1 + 0.3}] $y1 [expr {$x2 - 0.3}] [expr {$y1 + 0.17}]
    rect $contact [expr {$x1 + 0.3}] [expr {$y2 - 0.17}] [expr {$x2 - 0.3}] $y2
    rect $contact $x1 [expr {$y1 + 0.3}] [expr {$x1 + 0.17}] [expr {$y2 - 0.3}]
    rect $contact [expr {$x2 - 0.17}] [expr {$y1 + 0.3}] $x2 [expr {$y2 - 0.3}]
}

# ring side strapped to a metal1 rail
proc rail {x1 x2 y} {
    rect mcon [expr {$x1 + 0.3}] $y [expr {$x2 - 0.3}] [expr {$y + 0.17}]
    rect metal1 [expr {$x1 - 0.06}] [expr {$y - 0.03}] [expr {$x2 + 0.06}] [expr {$y + 0.47}]
}

proc strap {x y1 y2} {
    rect mcon $x [expr {$y1 + 0.3}] [expr {$x + 0.17}] [expr {$y2 - 0.3}]
    rect metal1 [expr {$x - 0.03}] [expr {$y1 - 0.06}] [expr {$x + 0.2}] [expr {$y2 + 0.06}]
}

file mkdir build/comparator
drc off
undo disable
snap internal
load comparator -silent

set nfet sky130_fd_pr__nfet_01v8
set pfet sky130_fd_pr__pfet_01v8
set lvt sky130_fd_pr__nfet_01v8_lvt

# input pair and latch lengths as in the schematic, and the input finger pitch; at
# 0.15 um the latch's input pfets fire at a smaller fall of the preamplifier outputs and
# it regenerates faster, and its offset is divided by the preamplifier gain
set input_l 0.5
set latch_l 0.15
set pitch 1.4

set edge 12.0
set vssa 0.0
set vdda 13.9
set clk_y 9.08
set clkn_y 5.5
set amp_n_y -2.2
set amp_p_y -3.0
set floor -14.3
# the NAND output line, 0.3 um clear of the CLK line below it
set nand_y 9.82

# one half of the latch, its inverter and its NAND, mirrored by s; s = -1 draws the set side
proc half {s} {
    global nfet pfet dev vssa vdda clk_y clkn_y amp_n_y amp_p_y latch_l nand_y
    set side [expr {$s < 0 ? "p" : "n"}]

    # devices: a row of nfets under the channel, two rows of pfets above it
    device MXN$side $nfet 0.5 $latch_l [expr {$s * 2.0}] 6.2 top
    device MR$side $nfet 0.42 0.15 [expr {$s * 3.4}] 6.2 top
    device MIN$side $nfet 0.42 0.15 [expr {$s * 6.0}] 6.2 top
    device MSN1$side $nfet 0.42 0.15 [expr {$s * 7.4}] 6.2 top
    device MSN2$side $nfet 0.42 0.15 [expr {$s * 8.8}] 6.2 top
    device MXP$side $pfet 1 $latch_l [expr {$s * 2.0}] 9.4 bottom
    device MPA$side $pfet 0.5 0.15 [expr {$s * 3.4}] 9.4 bottom
    device MIP$side $pfet 0.42 0.25 [expr {$s * 6.0}] 9.4 bottom
    device MSP1$side $pfet 0.84 0.25 [expr {$s * 7.4}] 9.4 bottom
    device MSP2$side $pfet 0.42 0.25 [expr {$s * 8.8}] 9.4 bottom
    device ML$side $pfet 2 $latch_l [expr {$s * 2.0}] 11.0 top

    # supplies
    foreach name [list MXN$side MR$side MIN$side] {tie $name inner $vssa}
    tie MSN2$side outer $vssa
    foreach name [list MIP$side MSP2$side] {tie $name inner $vdda}
    foreach name [list MPA$side MSP1$side] {tie $name outer $vdda}

    # integration node: input pfet down to the cross-coupled pfet
    set x [strip ML$side inner]
    rect metal1 [expr {$x - 0.115}] 10.4 [expr {$x + 0.115}] 11.0

    # latch output: cross-coupled drains, discharge nfet, then the inverter
    set out [strip MXP$side outer]
    via1 $out [middle MXP$side]
    via1 $out 6.41
    vwire metal2 $out 6.41 [middle MXP$side] 0.14
    via2 $out 6.41
    set discharge [strip MR$side outer]
    stack $discharge 6.41
    hwire metal3 6.41 $out $discharge 0.3
    via2 $out 9.9
    set stub [expr {$s * 5.3}]
    hwire metal3 9.9 $out $stub 0.3
    via2 $stub 9.9
    vwire metal2 $stub 8.45 9.9 0.14
    gate_wire [expr {$s * 2.0}] MXN$side MXP$side

    # discharge gate, down to the clk_n line under the row
    set x [expr {$s * 4.0}]
    hwire metal1 $dev(MR$side,gate) $dev(MR$side,x) $x 0.23
    via1 $x [expr {$dev(MR$side,gate) + 0.1}]
    vwire metal2 $x $clkn_y [expr {$dev(MR$side,gate) + 0.1}] 0.14
    via2 $x $clkn_y

    # precharge of the preamplifier output
    set x [strip MPA$side inner]
    set amp [expr {$s * 2.9}]
    via1 $x [middle MPA$side]
    hwire metal2 [middle MPA$side] $x $amp 0.32
    stack $dev(MPA$side,x) $clk_y

    # input pfet gate, to the preamplifier output rising from below
    hwire metal1 $dev(ML$side,gate) $dev(ML$side,x) $amp 0.26
    via1 $amp $dev(ML$side,gate)
    vwire metal2 $amp -0.6 $dev(ML$side,gate) 0.14

    # inverter and NAND inputs: gate wires with a stub towards the axis
    foreach n [list MIN$side MSN1$side MSN2$side] p [list MIP$side MSP1$side MSP2$side] {
        set x $dev($n,x)
        gate_wire $x $n $p
        hwire metal1 8.45 $x [expr {$x - $s * 0.7}] 0.26
        via1 [expr {$x - $s * 0.7}] 8.45
    }

    # inverter output to the NAND and down to the preamplifier's stop switch
    set n [strip MIN$side outer]
    set p [strip MIP$side outer]
    via1 $n [middle MIN$side]
    via1 $p [middle MIP$side]
    set buffer [expr {($n + $p) / 2}]
    vwire metal2 $buffer [expr {$s < 0 ? -8.3 : -7.65}] [middle MIP$side] 0.19
    via2 $buffer [expr {$s < 0 ? -8.3 : -7.65}]
    hwire metal2 8.45 $buffer [expr {$s * 6.7}] 0.14

    # NAND output: series nfet and both pfets
    set n [strip MSN1$side inner]
    set p [strip MSP1$side inner]
    via1 $n [middle MSN1$side]
    via1 $p [middle MSP1$side]
    set out [expr {($n + $p) / 2}]
    vwire metal2 $out [middle MSN1$side] 15.0 0.19
    via2 $out $nand_y
    set p2 [strip MSP2$side outer]
    stack $p2 $nand_y
    hwire metal3 $nand_y $out $p2 0.3

    # NAND stack node with its capacitor to VSSA
    set a [strip MSN1$side outer]
    set b [strip MSN2$side inner]
    rect metal1 $a 6.2 $b 6.45
    set x [expr {$s * 8.1}]
    stack $x 6.32
    via3 $x 6.32
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w 2 l 2]
    box values 0 0 0 0
    if {$s < 0} {
        getcell $cell h child 0 0 parent [expr {$s * 8.9}]um 2.6um
    } else {
        getcell $cell child 0 0 parent [expr {$s * 8.9}]um 2.6um
    }
    identify CN$side
    rect metal4 [expr {$x - 0.25}] 3.1 [expr {$x + 0.25}] 6.57
    set x [strip MSN2$side outer]
    hwire metal1 2.6 $x [expr {$s * 10.4}] 0.26
    stack [expr {$s * 10.4}] 2.6

    return $out
}

set outp [half -1]
set outn [half 1]

# latch tail: the clocked pfet split about the axis
device ML0p $pfet 0.5 0.15 -0.6 11.0 bottom
device ML0n $pfet 0.5 0.15 0.6 11.0 bottom
tie ML0p inner $vdda
tie ML0n inner $vdda
foreach name {MLp MLn ML0p ML0n} {stack [strip $name outer] 11.5}
hwire metal3 11.5 [strip MLp outer] [strip MLn outer] 0.3

# clock inverter, at the end of the reset side's rows
device MCN $nfet 0.42 0.15 10.2 6.2 top
device MCP $pfet 0.5 0.25 10.2 9.4 bottom
tie MCN inner $vssa
tie MCP inner $vdda
gate_wire 10.2 MCN MCP
set n [strip MCN outer]
set p [strip MCP outer]
via1 $n [middle MCN]
via1 $p [middle MCP]
set clk_n [expr {($n + $p) / 2}]
vwire metal2 $clk_n $clkn_y [middle MCP] 0.19

# clk_n: discharge gates on both sides and the tail gates
via2 $clk_n $clkn_y
hwire metal3 $clkn_y -4.0 $clk_n 0.3
gate_bar {ML0p ML0n}
via1 0 $dev(ML0p,gate)
vwire metal2 0 $clkn_y $dev(ML0p,gate) 0.14
via2 0 $clkn_y

# CLK: precharge gates, the clock inverter, and down to the preamplifier; the line
# runs as far on the set side, so that it passes both inverter inputs alike
hwire metal1 $clk_y 10.2 9.6 0.26
stack 9.6 $clk_y
hwire metal3 $clk_y -5.8 11.7 0.3
stack 11.7 $clk_y
vwire metal2 11.7 -8.95 $clk_y 0.14

# cross-coupling of the latch outputs into the opposite gates: each line runs low on
# its own side and high on the other, so that the two see the clock lines alike, and
# they cross at the axis through metal4 and metal1
set set [strip MXPp outer]
set reset [strip MXPn outer]
set low 7.1
set high 7.9
foreach x [list $set $reset] {
    via2 $x $low
    hwire metal3 $low $x [expr {$x < 0 ? -0.6 : 0.6}] 0.3
}
foreach x {-1.4 1.4} {
    stack $x $high
    hwire metal1 $high $x [expr {$x < 0 ? -2.0 : 2.0}] 0.26
    hwire metal3 $high $x [expr {$x < 0 ? -0.6 : 0.6}] 0.3
}
via3 -0.6 $low
rect metal4 -0.8 [expr {$low - 0.2}] -0.4 [expr {$high + 0.2}]
rect metal4 -0.8 [expr {$high - 0.2}] 0.8 [expr {$high + 0.2}]
via3 0.6 $high
stack 0.6 $low
rect metal1 0.47 $low 0.73 $high
hwire metal1 $high 0.6 -0.6 0.26
stack -0.6 $high

# SR latch cross-coupling over the top, with a VDDA line between the two outputs: side by
# side at 0.4 um they shared 2.2 fF, and the output that rose first lifted the other
# 0.2 V above VDDA before its pfet held it
set outp_y 14.8
set shield_y 15.45
set outn_y 16.1
via2 $outp $outp_y
hwire metal3 $outp_y $outp 8.1 0.3
via2 8.1 $outp_y
vwire metal2 8.1 8.45 $outp_y 0.14
vwire metal2 $outn [middle MSP1n] $outn_y 0.19
via2 $outn $outn_y
hwire metal3 $outn_y $outn -8.1 0.3
via2 -8.1 $outn_y
vwire metal2 -8.1 8.45 $outn_y 0.14
hwire metal3 $shield_y -7.6 7.6 0.3
foreach x {-3.5 3.5} {
    via1 $x [expr {$vdda + 0.2}]
    vwire metal2 $x [expr {$vdda + 0.2}] $shield_y 0.2
    via2 $x $shield_y
}

# preamplifier input pair: A fingers take INP and drive amp_n, B fingers take INN and
# drive amp_p. The order D A B B A B A A B D, drains facing outwards, maps each kind onto
# the other in the mirror about the axis, as the two halves of the latch do.
set order {D A B B A B A A B D}
foreach kind $order index {0 1 2 3 4 5 6 7 8 9} {
    set x [expr {($index - 4.5) * $pitch}]
    set name I$index
    device $name $lvt 7 $input_l $x -8.4 [expr {$kind eq "A" ? "top" : "bottom"}]
    set left [expr {$x - $dev($name,strip)}]
    set right [expr {$x + $dev($name,strip)}]
    set drain [strip $name outer]
    set source [strip $name inner]
    switch $kind {
        A {lappend inp $x}
        B {lappend inn $x}
        D {
            rect metal1 [expr {$left - 0.115}] [expr {$dev($name,gate) - 0.115}] [expr {$right + 0.115}] -8.3
            rect metal1 [expr {$drain - 0.115}] -1.4 [expr {$drain + 0.115}] $vssa
            continue
        }
    }

    # drains on the upper line on their own side of the axis, the lower one on the other
    set upper [expr {($kind eq "A") == ($x < 0)}]
    stack $drain [expr {$upper ? $amp_n_y : $amp_p_y}]
    stack $source -6.0
    lappend tail $source
}
rect metal1 [expr {[lindex $inp 0] - 0.155}] [expr {$dev(I1,gate) - 0.115}] [expr {[lindex $inp end] + 0.155}] [expr {$dev(I1,gate) + 0.115}]
rect metal1 [expr {[lindex $inn 0] - 0.155}] [expr {$dev(I2,gate) - 0.115}] [expr {[lindex $inn end] + 0.155}] [expr {$dev(I2,gate) + 0.115}]
hwire metal3 -6.0 -7.0 [lindex $tail end] 0.34

# output lines: amp_n upper on the left and lower on the right, amp_p the mirror image,
# crossing at the axis through metal2 and metal4
set reach [expr {-[strip I1 outer]}]
hwire metal3 $amp_n_y -$reach -0.4 0.34
via2 -0.4 $amp_n_y
vwire metal2 -0.4 $amp_n_y $amp_p_y 0.14
hwire metal2 $amp_p_y -0.4 0.4 0.14
via2 0.4 $amp_p_y
hwire metal3 $amp_p_y 0.4 [expr {$reach - $pitch}] 0.34
hwire metal3 $amp_n_y $reach 0.9 0.34
via3 0.9 $amp_n_y
rect metal4 -1.1 [expr {$amp_p_y - 0.2}] -0.7 [expr {$amp_n_y + 0.2}]
rect metal4 -1.1 [expr {$amp_n_y - 0.2}] 1.1 [expr {$amp_n_y + 0.2}]
via3 -0.9 $amp_p_y
hwire metal3 $amp_p_y -0.9 [expr {$pitch - $reach}] 0.34

# each output rises from its upper line to the latch
foreach side {-1 1} {
    set x [expr {$side * ($pitch * 3.5 - 0.3)}]
    via2 $x $amp_n_y
    vwire metal2 $x $amp_n_y -0.6 0.14
    hwire metal2 -0.6 $x [expr {$side * 2.9}] 0.14
}

# tail mirror with the bias diode in its middle, all gates on one bar; the diode is
# 1.6 um wide and flush with the others at the top, so the four 2 um devices give 25 uA
foreach name {MT1 MT2 MT3 MT4} x {-6.4 -3.2 3.2 6.4} {
    device $name $nfet 2 2 $x -11.6 top
}
device MB $nfet 1.6 2 0 -11.2 top
foreach name {MT1 MT2 MT3 MT4} {
    set outer [strip $name outer]
    set inner [strip $name inner]
    stack $outer -11.0
    stack $inner -10.2
}
set bar $dev(MB,gate)
rect metal1 -8.52 [expr {$bar - 0.115}] [expr {$dev(MT4,x) + 0.97}] [expr {$bar + 0.115}]
set x $dev(MB,strip)
rect metal1 [expr {$x - 0.115}] -9.6 [expr {$x + 0.115}] $bar
tie MB inner $floor
rect metal1 [expr {-$x - 0.115}] -11.6 [expr {-$x + 0.115}] $floor
hwire metal3 -10.2 -7.0 [strip MT4 inner] 0.3
via2 -7.0 -10.2
via2 -7.0 -6.0
vwire metal2 -7.0 -10.2 -6.0 0.14

# power-down pull-down on the bias gate
device MPD $nfet 1 0.5 -8.8 -10.6 bottom
set x [expr {-8.8 + $dev(MPD,strip)}]
rect metal1 [expr {$x - 0.115}] -9.6 [expr {$x + 0.115}] $bar
set x [expr {-8.8 - $dev(MPD,strip)}]
rect metal1 -9.915 -10.6 [expr {$x + 0.115}] -10.35
rect metal1 -9.915 $floor -9.685 -10.35
rect metal1 -8.945 -11.4 -8.655 $dev(MPD,gate)

# tail switch and the two stop switches in series
# the stop switches carry the tail current with little drop at 1 um; their gates swing
# with the decision in every strobe, so they are no wider
device MSW $nfet 4 0.15 8.6 -13.6 top
foreach name {MSP MSN} x {9.8 11.0} {
    device $name $nfet 1 0.15 $x -13.6 top
}
rect metal1 [expr {8.6 + 0.105}] -13.6 [expr {9.8 - 0.105}] -13.3
rect metal1 [expr {9.8 + 0.105}] -13.6 [expr {11.0 - 0.105}] -13.3
rect metal1 [expr {11.22 - 0.115}] -13.6 [expr {11.22 + 0.115}] $floor
stack 8.38 -11.0
hwire metal3 -11.0 [strip MT1 outer] 8.38 0.3
foreach name {MSW MSP MSN} y {-8.95 -8.3 -7.65} {
    set x $dev($name,x)
    rect metal1 [expr {$x - 0.13}] $dev($name,gate) [expr {$x + 0.13}] $y
    stack $x $y
}
hwire metal3 -8.95 8.6 11.7 0.3
via2 11.7 -8.95
hwire metal3 -8.3 [expr {[strip MINp outer] - 0.025}] 9.8 0.3
hwire metal3 -7.65 [expr {[strip MINn outer] + 0.025}] 11.0 0.3

# latch tail capacitor over the top, 1.34 um clear of the OUTN line: its top plate down
# to the tail line on the axis, its bottom plate to the VSSA rail on the reset side
set clt_y 19.9
set cell [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w 4 l 4]
box values 0 0 0 0
getcell $cell child 0 0 parent 0um ${clt_y}um
identify CLT
via3 0 11.5
rect metal4 -0.2 11.5 0.2 [expr {$clt_y - 1.5}]
via2 2.7 $clt_y
hwire metal2 $clt_y 2.7 4.6 0.28
vwire metal2 4.6 0.25 $clt_y 0.2
via1 4.6 0.25

# rings and rails
ring psd psc [expr {-$edge - 0.17}] $floor [expr {$edge + 0.17}] [expr {$vssa + 0.17}]
rail [expr {-$edge - 0.17}] [expr {$edge + 0.17}] $floor

# the lower rail returns the tail and bias currents, so both sides join it to VSSA in metal1
strap [expr {-$edge - 0.17}] $floor $vssa
strap $edge $floor $vssa
ring psd psc [expr {-$edge - 0.17}] $vssa [expr {$edge + 0.17}] 7.92
ring nsd nsc [expr {-$edge - 0.17}] 8.5 [expr {$edge + 0.17}] [expr {$vdda + 0.17}]
rect nwell [expr {-$edge - 0.35}] 8.32 [expr {$edge + 0.35}] [expr {$vdda + 0.35}]
rail [expr {-$edge - 0.17}] [expr {$edge + 0.17}] $vssa
rail [expr {-$edge - 0.17}] [expr {$edge + 0.17}] $vdda

# ports
label_on metal1 VSSA 0 0.2
label_on metal1 VDDA 0 14.1
label_on metal2 CLK 11.7 5.0
label_on metal3 OUTP 0 $outp_y
label_on metal3 OUTN 0 $outn_y
label_on metal1 INP 0 $dev(I1,gate)
label_on metal1 INN 0 $dev(I2,gate)
label_on metal1 IBIAS 0 $bar
label_on metal1 PD -8.8 -11.2

gds write build/comparator/comparator.gds
quit -noprompt
