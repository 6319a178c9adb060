# one side's capacitor array, drawn flat into build/array/cdac.gds by make array

set pitch 6.4
set cap 1.045
set contact 0.845
set plate 3.0
set bar 0.85
set ring 2
set side 36
for {set i 0} {$i < 38} {incr i} {lappend nets BOT$i}

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# via2 with its metal2 landing, which must reach 0.045 um past the cut along x
proc via2 {x y} {
    rect metal2 [expr {$x - 0.185}] [expr {$y - 0.14}] [expr {$x + 0.185}] [expr {$y + 0.14}]
    square via2 $x $y 0.14
}

proc label_on {layer name x y} {
    box values ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
    port make
}

file mkdir build/array
drc off
undo disable
load cdac -silent

set placement [exec python3 layout/cdac_place.py]
set width [expr {$side * $pitch}]
set first [expr {$ring * $pitch}]
set last [expr {($side - $ring) * $pitch}]

# trunks: bits nearest the array, then the thermometer lines
set order [concat [lrange $nets 31 37] [lrange $nets 0 30]]
foreach net $order {
    set index [lsearch $order $net]
    set trunk(left,$net) [expr {-2.0 - 0.8 * $index}]
    set trunk(right,$net) [expr {$width + 2.0 + 0.8 * $index}]
    set band($net) [expr {-3.0 - 0.56 * $index}]
    set reach($net) $band($net)
}

# units
foreach {column row net slot} $placement {
    set x [expr {($column + 0.5) * $pitch}]
    set y [expr {($row + 0.5) * $pitch}]
    square metal3 $x $y $plate
    square mimcap $x $y $cap
    square mimcc $x $y $contact

    if {$slot < 0} {
        # dummy: plates joined through a via3 beside the cap, bars joined into the VSSA ring
        set inner [expr {$column >= $ring && $column < $side - $ring}]
        if {$inner && $row < $ring} {
            rect metal4 [expr {$x - $bar}] [expr {$y - $pitch / 2}] [expr {$x + $bar}] [expr {min($y + $pitch / 2, $first - 0.45)}]
        } elseif {$inner && $row >= $side - $ring} {
            rect metal4 [expr {$x - $bar}] [expr {max($y - $pitch / 2, $last + 0.45)}] [expr {$x + $bar}] [expr {$y + $pitch / 2}]
        } else {
            rect metal4 [expr {$x - $bar}] [expr {$y - $pitch / 2}] [expr {$x + $bar}] [expr {$y + $pitch / 2}]
        }
        square via3 $x [expr {$y + 1.6}] 0.16
        continue
    }

    # bottom plate down to its track
    set side_name [expr {$column < $side / 2 ? "left" : "right"}]
    set vx [expr {$side_name eq "left" ? $x - 1.6 : $x + 1.6}]
    set vy [expr {$y - 2.7 + 0.36 * $slot}]
    via2 $vx $vy

    if {$net eq "VSSA"} {
        # spare: top plate to its own plate, plate straight down to the shield
        rect metal4 [expr {$x - $bar}] [expr {$y - $pitch / 2 + 0.45}] [expr {$x + $bar}] [expr {$y + $pitch / 2 - 0.45}]
        square via3 $x [expr {$y + 1.6}] 0.16
        set sx [expr {$side_name eq "left" ? $vx - 0.6 : $vx + 0.6}]
        rect metal2 [expr {min($vx, $sx) - 0.17}] [expr {$vy - 0.14}] [expr {max($vx, $sx) + 0.17}] [expr {$vy + 0.14}]
        square via1 $sx $vy 0.13
        continue
    }

    rect metal4 [expr {$x - $bar}] [expr {$y - $pitch / 2}] [expr {$x + $bar}] [expr {$y + $pitch / 2}]

    # track to this side's trunk
    set key "$side_name,$net"
    set tx $trunk($key)
    rect metal2 [expr {min($vx, $tx)}] [expr {$vy - 0.07}] [expr {max($vx, $tx)}] [expr {$vy + 0.07}]
    if {![info exists landed($key,$vy)]} {
        set landed($key,$vy) 1
        via2 $tx $vy
        if {$vy > $reach($net)} {set reach($net) $vy}
    }
}

# top plates: a bar along every gap between active rows, and the ends
for {set row $ring} {$row <= $side - $ring} {incr row} {
    set y [expr {$row * $pitch}]
    rect metal4 $first [expr {$y - 0.15}] $last [expr {$y + 0.15}]
}

# VSSA ring of the dummies, closed by bars along the outer gaps
foreach row {0 1 35 36} {
    set y [expr {$row * $pitch}]
    rect metal4 [expr {$pitch / 2 - $bar}] [expr {$y - 0.15}] [expr {$width - $pitch / 2 + $bar}] [expr {$y + 0.15}]
}

# trunks and the band joining both sides of each line
foreach net $order {
    set y $band($net)
    rect metal3 [expr {$trunk(left,$net) - 0.2}] [expr {$y - 0.2}] [expr {$trunk(left,$net) + 0.2}] [expr {$reach($net) + 0.2}]
    rect metal3 [expr {$trunk(right,$net) - 0.2}] [expr {$y - 0.2}] [expr {$trunk(right,$net) + 0.2}] [expr {$reach($net) + 0.2}]
    rect metal2 $trunk(left,$net) [expr {$y - 0.14}] $trunk(right,$net) [expr {$y + 0.14}]
    via2 $trunk(left,$net) $y
    via2 $trunk(right,$net) $y
    label_on metal3 $net $trunk(left,$net) [expr {$y - 0.18}]
}

# ring down to the shield at the lower left corner
set x [expr {$pitch / 2}]
rect metal4 [expr {$x - $bar}] -1.4 [expr {$x + $bar}] 0
square via3 $x -1.0 0.16
square metal3 $x -1.0 0.3
via2 $x -1.0
square via1 $x -1.0 0.13

# metal1 shield under everything
set left [expr {$trunk(left,BOT30) - 1.0}]
set right [expr {$trunk(right,BOT30) + 1.0}]
rect metal1 $left [expr {$band(BOT30) - 1.0}] $right [expr {$width + 1.0}]

label_on metal4 TOP [expr {$width / 2}] [expr {$first}]
label_on metal4 VSSA [expr {$pitch / 2}] [expr {$width / 2}]

gds write build/array/cdac.gds
quit -noprompt
