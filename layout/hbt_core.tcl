# magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/hbt_core.tcl
# needs build/layout/kit_cells.gds from layout/kit_cells.py

set out build/layout

gds readonly true
gds read $out/kit_cells.gds

proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc place {cell x y {orient ""}} {
    box ${x}um ${y}um ${x}um ${y}um
    if {$orient eq ""} {
        getcell $cell child 0 0 parent ${x}um ${y}um
    } else {
        getcell $cell $orient child 0 0 parent ${x}um ${y}um
    }
}

proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
}

# via stack from metal1 up to the named metal, on one footprint
proc stack {top x1 y1 x2 y2} {
    set vias {metal1 via1 metal2 via2 metal3 via3 metal4 via4 metal5 via5 metal6 via6 metal7}
    foreach layer [lrange $vias 0 [lsearch $vias $top]] {
        if {[string match via* $layer]} { rect $layer $x1 $y1 $x2 $y2 }
    }
}

proc stack_between {bottom top x1 y1 x2 y2} {
    set vias {metal1 via1 metal2 via2 metal3 via3 metal4 via4 metal5 via5 metal6 via6 metal7}
    foreach layer [lrange $vias [lsearch $vias $bottom] [lsearch $vias $top]] {
        if {[string match via* $layer]} { rect $layer $x1 $y1 $x2 $y2 }
    }
}

# substrate contact on a kit hbt's p+ ring, which the pcell leaves bare; inner is the ring's inner right edge
proc ring_ties {x y inner} {
    set right [expr {$x + $inner}]
    rect psc [expr {$x - 3.1}] [expr {$y - 3.08}] [expr {$right + 0.65}] [expr {$y - 2.48}]
    rect psc [expr {$x - 3.1}] [expr {$y + 2.93}] [expr {$right + 0.65}] [expr {$y + 3.53}]
    rect psc [expr {$right + 0.05}] [expr {$y - 3.08}] [expr {$right + 0.65}] [expr {$y + 3.53}]
}

# array cell: npn13G2 Nx=8, rppd base resistor, rsil ballast, two halves of the bypass
# The 100u x 100u bypass is drawn as two 100u x 50u MIM plates in parallel, because a single
# plate breaks the kit's largest MIM area (MIM.g, 5625 um2).
proc array_cell {} {
    load array_cell -silent

    # ground plane first, since erasing metal5 later would take the vias with it
    rect metal5 0 0 112 156
    box 32.2um 8.3um 37.3um 11.7um
    erase metal5

    # no plane over the collector and base straps, whose capacitance to ground would cost gain
    box 1um 12.5um 111um 22.5um
    erase metal5
    box 1um 2um 111um 5um
    erase metal5
    foreach {x1 x2} {1 24 30 54 60 84 90 111} {
        box ${x1}um 24um ${x2}um 27um
        erase metal5
    }

    place npn13G2_nx8 8 10
    ring_ties 8 10 15.4

    # substrate ties to the ground plane
    foreach x {6.2 10.2 14.2 18.2 21.6} {
        stack via4 $x 6.97 [expr {$x + 0.8}] 7.47
    }

    # base resistor, then the row's base strap on metal2
    place rppd_base 2 7.5
    rect metal1 2.02 8.74 7.1 8.98
    rect metal1 2.02 3.0 2.98 7.37
    stack via1 2.07 3.1 2.93 3.9
    rect metal2 0 3.0 112 4.0

    # collector onto the row's metal4 strap
    stack via2 7.5 11.07 21.5 11.41
    rect metal3 7.075 11.07 21.875 18.5
    stack_between metal3 via3 7.5 14.6 21.5 18.4
    rect metal4 0 13.5 112 21.5

    # emitter to the ballast and to the bypass
    rect metal2 21.8 9.215 36.5 10.77
    place rsil_ballast 28 10.2
    rect metal1 28.02 8.9 29.98 10.13
    rect via1 28.1 8.95 29.9 10.08
    stack_between metal2 via5 33.2 9.3 36.3 10.7
    rect metal6 32.5 8.5 37.0 52.0
    place cmim_half 6 50
    place cmim_half 6 101.2
    rect metal6 32.5 99.0 37.0 102.0

    # ballast into the ground plane
    rect metal1 28.02 43.4 29.98 45.5
    stack via4 28.1 43.5 29.9 45.4
}

# dummy hbt with every terminal on its own substrate ring; inner is the ring's inner right edge
proc dummy {cell x y inner} {
    place $cell $x $y
    ring_ties $x $y $inner
    set end [expr {$x + $inner - 1.8}]
    rect metal1 $end [expr {$y - 1.26}] [expr {$end + 0.7}] [expr {$y + 1.46}]
    rect metal1 [expr {$end + 0.7}] [expr {$y - 0.3}] [expr {$x + $inner + 0.65}] [expr {$y + 0.3}]
    rect metal2 [expr {$x - 0.5}] [expr {$y - 0.785}] [expr {$end + 0.7}] [expr {$y + 0.77}]
    rect via1 [expr {$end + 0.05}] [expr {$y - 0.6}] [expr {$end + 0.65}] [expr {$y + 0.6}]
}

# replica instance: npn13G2 Nx=1 at x y, rppd base resistor to rep_b at yb, rsil ballast up or down
proc replica {x y up yb} {
    place npn13G2_nx1 $x $y
    ring_ties $x $y 2.45

    # emitter to the ballast
    rect metal2 [expr {$x - 0.925}] [expr {$y - 0.785}] [expr {$x + 7.0}] [expr {$y + 0.77}]
    if {$up} {
        place rsil_replica [expr {$x + 5}] [expr {$y + 0.3}]
        rect metal1 [expr {$x + 5.02}] [expr {$y - 0.6}] [expr {$x + 6.98}] [expr {$y + 0.23}]
        rect via1 [expr {$x + 5.1}] [expr {$y - 0.55}] [expr {$x + 6.9}] [expr {$y + 0.18}]
        set far [expr {$y + 0.3 + 275.7 + 0.07}]
        rect metal1 [expr {$x + 5.02}] $far [expr {$x + 6.98}] [expr {$far + 1.2}]
        stack via4 [expr {$x + 5.1}] [expr {$far + 0.05}] [expr {$x + 6.9}] [expr {$far + 1.15}]
        rect metal5 [expr {$x + 3.5}] $far [expr {$x + 8.5}] [expr {$far + 4.5}]
        rect metal6 [expr {$x + 3}] [expr {$far - 0.5}] [expr {$x + 9}] [expr {$far + 5}]
        stack_between metal5 via6 [expr {$x + 4}] [expr {$far + 0.5}] [expr {$x + 8}] [expr {$far + 4}]
    } else {
        place rsil_replica [expr {$x + 5}] [expr {$y - 275.9}]
        rect metal1 [expr {$x + 5.02}] [expr {$y - 0.13}] [expr {$x + 6.98}] [expr {$y + 0.6}]
        rect via1 [expr {$x + 5.1}] [expr {$y - 0.08}] [expr {$x + 6.9}] [expr {$y + 0.55}]
        set far [expr {$y - 275.9 - 0.07}]
        rect metal1 [expr {$x + 5.02}] [expr {$far - 1.2}] [expr {$x + 6.98}] $far
        stack via4 [expr {$x + 5.1}] [expr {$far - 1.15}] [expr {$x + 6.9}] [expr {$far - 0.05}]
        rect metal5 [expr {$x + 3.5}] [expr {$far - 4.5}] [expr {$x + 8.5}] $far
        rect metal6 [expr {$x + 3}] [expr {$far - 5}] [expr {$x + 9}] [expr {$far + 0.5}]
        stack_between metal5 via6 [expr {$x + 4}] [expr {$far - 4}] [expr {$x + 8}] [expr {$far - 0.5}]
    }

    # collector up to metal3
    rect metal1 [expr {$x - 0.8}] [expr {$y + 1.01}] [expr {$x + 0.8}] [expr {$y + 1.65}]
    stack via2 [expr {$x - 0.7}] [expr {$y + 1.06}] [expr {$x + 0.7}] [expr {$y + 1.6}]

    # base resistor, placed so that its lower end meets the base strip
    rect metal1 [expr {$x - 5.98}] [expr {$y - 1.26}] [expr {$x - 0.9}] [expr {$y - 1.02}]
    if {$up} {
        place rppd_replica [expr {$x - 6}] [expr {$y - 12}]
        rect metal1 [expr {$x - 5.98}] [expr {$y - 1.31}] [expr {$x - 5.02}] [expr {$y - 1.02}]
        rect metal1 [expr {$x - 5.98}] $yb [expr {$x - 5.02}] [expr {$y - 12.13}]
    } else {
        place rppd_replica [expr {$x - 6}] [expr {$y - 0.5}]
        rect metal1 [expr {$x - 5.98}] [expr {$y - 1.26}] [expr {$x - 5.02}] [expr {$y - 0.63}]
        rect metal1 [expr {$x - 5.98}] [expr {$y + 10.27}] [expr {$x - 5.02}] [expr {$yb + 0.4}]
    }
    stack via1 [expr {$x - 5.93}] [expr {$yb - 0.35}] [expr {$x - 5.07}] [expr {$yb + 0.35}]
}

array_cell

# top cell
load hbt_core -silent
set pitch_x 112
set pitch_y 156
set channel 80
set width [expr {4 * $pitch_x + $channel}]
set height [expr {4 * $pitch_y}]
set xc [expr {$width / 2.0}]
set yc [expr {$height / 2.0}]

# array cells, two columns either side of the replica channel
# Each emitter is labelled in the top cell, because the benches probe ea0 to ea15 for the peak
# Vce and the extracted netlist names only nets that carry a label.
set columns [list 0 $pitch_x [expr {2 * $pitch_x + $channel}] [expr {3 * $pitch_x + $channel}]]
set index 0
foreach column $columns {
    for {set row 0} {$row < 4} {incr row} {
        set y [expr {$row * $pitch_y}]
        place array_cell $column $y
        rect metal6 [expr {$column + 32.5}] [expr {$y + 28}] [expr {$column + 37}] [expr {$y + 32}]
        label ea$index c metal6
        incr index
    }
}

# dummies closing the rows on both sides and the grid at top and bottom
# These are Nx = 1, because an Nx = 8 dummy extracts as eight shorted devices that every bench
# would then simulate.
for {set row 0} {$row < 4} {incr row} {
    set y [expr {$row * $pitch_y + 10}]
    dummy npn13G2_nx1 -14 $y 2.45
    dummy npn13G2_nx1 [expr {$width + 11}] $y 2.45
}
foreach column $columns {
    dummy npn13G2_nx1 [expr {$column + 14.5}] -14 2.45
    dummy npn13G2_nx1 [expr {$column + 14.5}] [expr {$height + 10}] 2.45
}

# replica group at the centroid: two rows of four, ballasts running away from the centre
set upper [expr {$yc + 16}]
set lower [expr {$yc - 16}]
for {set k 0} {$k < 4} {incr k} {
    set x [expr {$xc + ($k - 1.5) * 14 - 6}]
    replica $x $upper 1 $yc
    replica $x $lower 0 $yc
    foreach {y index} [list $upper $k $lower [expr {$k + 4}]] {
        box [expr {$x + 2}]um [expr {$y - 0.5}]um [expr {$x + 3}]um [expr {$y + 0.5}]um
        label er$index c metal2
    }
}
foreach y [list $upper $lower] {
    dummy npn13G2_nx1 [expr {$xc - 2.5 * 14 - 6}] $y 2.45
    dummy npn13G2_nx1 [expr {$xc + 2.5 * 14 - 6}] $y 2.45
}

# replica straps: rep_b between the rows, rep_c above each row and joined at the sides
set left [expr {$xc - 1.5 * 14 - 12.5}]
set right [expr {$xc + 1.5 * 14 + 1.5}]
rect metal2 $left [expr {$yc - 0.5}] $right [expr {$yc + 0.5}]
foreach y [list $upper $lower] {
    for {set k 0} {$k < 4} {incr k} {
        set x [expr {$xc + ($k - 1.5) * 14 - 6}]
        rect metal3 [expr {$x - 0.8}] [expr {$y + 1.06}] [expr {$x + 0.8}] [expr {$y + 6}]
    }
    rect metal3 $left [expr {$y + 5}] $right [expr {$y + 7}]
}
rect metal3 [expr {$left - 3}] [expr {$lower + 5}] $left [expr {$upper + 7}]
pin rep_b metal2 $left [expr {$yc - 0.5}] [expr {$left + 2}] [expr {$yc + 0.5}]
pin rep_c metal3 [expr {$left - 3}] [expr {$yc - 1}] $left [expr {$yc + 1}]

# replica ground returns to the array's current centroid
# The return is two 28 um straps of topmetal2 over topmetal1, 5 um apart, rather than one wide
# strap, because metal wider than 30 um needs slits (Slt.c) and a wide topmetal2 line needs 5 um
# of space beside it (TM2.bR).
set far_up [expr {$upper + 276.07}]
set far_down [expr {$lower - 275.97}]
set strap_bottom [expr {$far_down - 6}]
set strap_top [expr {$far_up + 6}]
rect metal5 [expr {$xc - 46}] [expr {$yc - 8}] [expr {$xc + 46}] [expr {$yc + 8}]
rect metal6 [expr {$xc - 30.5}] [expr {$yc - 7}] [expr {$xc + 30.5}] [expr {$yc + 7}]
foreach {x1 x2} [list [expr {$xc - 30.5}] [expr {$xc - 2.5}] [expr {$xc + 2.5}] [expr {$xc + 30.5}]] {
    rect metal6 $x1 $strap_bottom $x2 $strap_top
    rect metal7 $x1 $strap_bottom $x2 $strap_top
    stack_between metal5 via6 [expr {$x1 + 1}] [expr {$yc - 6}] [expr {$x2 - 1}] [expr {$yc + 6}]

    # topvia2 rows every 24 um out from the centroid
    for {set step 1} {$step <= 11} {incr step} {
        foreach y [list [expr {$yc + 24 * $step}] [expr {$yc - 24 * $step}]] {
            rect via6 [expr {$x1 + 1}] [expr {$y - 1.5}] [expr {$x2 - 1}] [expr {$y + 1.5}]
        }
    }
}

# collector and base trunks on topmetal2, far above the substrate
# TopMetal2 carries 16 mA/um at 105 C in the kit's tables, so 6 um is ample for 10 mA at 125 C.
proc trunk_stack {bottom x1 y1 x2 y2} {
    rect metal5 $x1 $y1 $x2 $y2
    rect metal6 $x1 $y1 $x2 $y2
    rect metal7 $x1 $y1 $x2 $y2
    set inner [list [expr {$x1 + 0.6}] [expr {$y1 + 0.6}] [expr {$x2 - 0.6}] [expr {$y2 - 0.6}]]
    stack_between $bottom via6 {*}$inner
}

for {set row 0} {$row < 4} {incr row} {
    set y [expr {$row * $pitch_y}]
    rect metal4 -48 [expr {$y + 13.5}] 0 [expr {$y + 21.5}]
    rect metal4 $width [expr {$y + 13.5}] [expr {$width + 48}] [expr {$y + 21.5}]
    trunk_stack metal4 -47 [expr {$y + 13.5}] -39 [expr {$y + 21.5}]
    trunk_stack metal4 [expr {$width + 39}] [expr {$y + 13.5}] [expr {$width + 47}] [expr {$y + 21.5}]

    rect metal2 -62 [expr {$y + 3}] 0 [expr {$y + 4}]
    rect metal2 $width [expr {$y + 3}] [expr {$width + 62}] [expr {$y + 4}]
    rect metal2 -62 [expr {$y + 1}] -54 [expr {$y + 6}]
    rect metal2 [expr {$width + 54}] [expr {$y + 1}] [expr {$width + 62}] [expr {$y + 6}]
    trunk_stack metal2 -62 [expr {$y + 1}] -54 [expr {$y + 6}]
    trunk_stack metal2 [expr {$width + 54}] [expr {$y + 1}] [expr {$width + 62}] [expr {$y + 6}]
}
foreach x [list -46 [expr {$width + 40}]] {
    rect metal7 $x -44 [expr {$x + 6}] [expr {3 * $pitch_y + 21.5}]
}
rect metal7 -46 -44 [expr {$width + 46}] -38
foreach x [list -60 [expr {$width + 56}]] {
    rect metal7 $x 1 [expr {$x + 4}] [expr {$height + 40}]
}
rect metal7 -60 [expr {$height + 36}] [expr {$width + 60}] [expr {$height + 40}]
pin col metal7 -46 -44 -40 -38
pin base metal7 -60 [expr {$height + 36}] -56 [expr {$height + 40}]

pin vee metal5 0 120 4 150
gds write $out/hbt_core.gds

# single array cell with its own ports, extracted alone
load hbt_cell -silent
place array_cell 0 0
pin col metal4 0 13.5 112 21.5
pin base metal2 0 3.0 112 4.0
pin vee metal5 0 120 10 156
gds write $out/hbt_cell.gds
quit -noprompt
