# magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/hbt_core.tcl
# needs build/layout/kit_cells.gds from layout/kit_cells.py

set out build/layout

gds readonly true
gds read $out/kit_cells.gds

# grid and its centre lines
set pitch_x 112
set pitch_y 156
set channel 80
set width [expr {4 * $pitch_x + $channel}]
set height [expr {4 * $pitch_y}]
set xc [expr {$width / 2.0}]
set yc [expr {$height / 2.0}]

# mirror frame: shapes are drawn in lower-left coordinates and flipped about the centre lines
set flip_x 0
set flip_y 0

proc frame {x y} {
    global flip_x flip_y
    set flip_x $x
    set flip_y $y
}

proc fx {x} {
    global flip_x xc
    expr {$flip_x ? 2 * $xc - $x : $x}
}

proc fy {y} {
    global flip_y yc
    expr {$flip_y ? 2 * $yc - $y : $y}
}

proc framed_box {x1 y1 x2 y2} {
    set xa [fx $x1]
    set xb [fx $x2]
    set ya [fy $y1]
    set yb [fy $y2]
    if {$xa > $xb} { lassign [list $xb $xa] xa xb }
    if {$ya > $yb} { lassign [list $yb $ya] ya yb }
    box ${xa}um ${ya}um ${xb}um ${yb}um
}

proc rect {layer x1 y1 x2 y2} {
    framed_box $x1 $y1 $x2 $y2
    paint $layer
}

proc place {cell x y} {
    global flip_x flip_y
    set px [fx $x]
    set py [fy $y]
    box ${px}um ${py}um ${px}um ${py}um
    if {$flip_x || $flip_y} {
        set orient [lindex {0 h v 180} [expr {$flip_x + 2 * $flip_y}]]
        getcell $cell $orient child 0 0 parent ${px}um ${py}um
    } else {
        getcell $cell child 0 0 parent ${px}um ${py}um
    }
}

proc tag {name layer x1 y1 x2 y2} {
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
    rect metal2 28.02 8.2 29.98 10.77
    rect metal1 28.02 8.2 29.98 10.13
    rect via1 28.1 8.28 29.9 10.08
    stack_between metal2 via5 33.2 9.3 36.3 10.7
    rect metal6 32.5 8.5 37.0 52.0
    place cmim_half 6 50
    place cmim_half 6 101.2
    rect metal6 32.5 99.0 37.0 102.0

    # ballast into the ground plane
    rect metal1 28.02 43.4 29.98 45.5
    stack via4 28.1 43.5 29.9 45.4
}

# dummy hbt with every terminal on its own substrate ring
proc dummy {x y} {
    set inner 2.45
    place npn13G2_dummy $x $y
    ring_ties $x $y $inner
    set end [expr {$x + $inner - 1.8}]
    rect metal1 $end [expr {$y - 1.26}] [expr {$end + 0.7}] [expr {$y + 1.46}]
    rect metal1 [expr {$end + 0.7}] [expr {$y - 0.3}] [expr {$x + $inner + 0.65}] [expr {$y + 0.3}]
    rect metal2 [expr {$x - 0.5}] [expr {$y - 0.785}] [expr {$end + 0.7}] [expr {$y + 0.77}]
    rect via1 [expr {$end + 0.05}] [expr {$y - 0.6}] [expr {$end + 0.65}] [expr {$y + 0.6}]
}

# replica instance of the upper row: npn13G2 Nx=1 at x y
# Its ballast is eight array-ballast units in a serpentine of four columns above the row, and
# its base resistor eight array base resistors in two columns below it, so that end resistance
# scales with the unit count and the ratio to the cells holds at every corner. The vias at both
# ballast ends have an eighth of the cell's cuts (two against sixteen per level), so that their
# drop at an eighth of the current matches the cell's too.
proc replica {x y} {
    global yc
    place npn13G2_nx1 $x $y
    ring_ties $x $y 2.45

    # ballast units, entered at the right column and left at the far left one
    set base [expr {$y + 10}]
    set step 35.2
    foreach column [list [expr {$x + 4.25}] [expr {$x + 0.75}] [expr {$x - 2.75}] [expr {$x - 6.25}]] {
        place rsil_ballast $column $base
        place rsil_ballast $column [expr {$base + $step}]
        rect metal1 [expr {$column + 0.02}] [expr {$base + 33.27}] [expr {$column + 1.98}] [expr {$base + $step - 0.07}]
    }
    set top [expr {$base + $step + 33.27}]
    rect metal1 [expr {$x + 0.77}] $top [expr {$x + 6.23}] [expr {$top + 0.26}]
    rect metal1 [expr {$x - 6.23}] $top [expr {$x - 0.77}] [expr {$top + 0.26}]
    rect metal1 [expr {$x - 2.73}] [expr {$base - 0.33}] [expr {$x + 2.73}] [expr {$base - 0.07}]

    # emitter up to the first column
    rect metal2 [expr {$x - 0.925}] [expr {$y - 0.785}] [expr {$x + 6.25}] [expr {$y + 0.77}]
    rect metal2 [expr {$x + 4.35}] [expr {$y - 0.785}] [expr {$x + 6.15}] [expr {$base - 0.2}]
    rect metal1 [expr {$x + 4.27}] [expr {$base - 1.0}] [expr {$x + 6.23}] [expr {$base - 0.07}]
    rect via1 [expr {$x + 4.8}] [expr {$base - 0.75}] [expr {$x + 5.7}] [expr {$base - 0.25}]

    # last column down into the centroid bar on a finger of metal5 under topmetal1
    rect metal1 [expr {$x - 6.23}] [expr {$base - 1.5}] [expr {$x - 4.27}] [expr {$base - 0.07}]
    stack via4 [expr {$x - 5.7}] [expr {$base - 1.05}] [expr {$x - 4.8}] [expr {$base - 0.55}]
    rect metal5 [expr {$x - 10}] [expr {$yc + 14}] [expr {$x - 3.6}] [expr {$base - 0.1}]
    rect metal6 [expr {$x - 10}] [expr {$yc + 13}] [expr {$x - 3.6}] [expr {$base - 2.6}]
    rect via5 [expr {$x - 9}] [expr {$yc + 14}] [expr {$x - 4.6}] [expr {$base - 3.6}]

    # collector up to metal3
    rect metal1 [expr {$x - 0.8}] [expr {$y + 1.01}] [expr {$x + 0.8}] [expr {$y + 1.65}]
    stack via2 [expr {$x - 0.7}] [expr {$y + 1.06}] [expr {$x + 0.7}] [expr {$y + 1.6}]
    rect metal3 [expr {$x - 0.8}] [expr {$y + 1.06}] [expr {$x + 0.8}] [expr {$y + 6}]

    # base resistor units: down the inner column from the base, up the outer one to rep_b
    foreach column [list [expr {$x - 6.2}] [expr {$x - 8.2}]] {
        for {set unit 0} {$unit < 4} {incr unit} {
            set origin [expr {$y - 3.31 - 2.7 * $unit}]
            place rppd_base $column $origin
            if {$unit < 3} {
                rect metal1 [expr {$column + 0.02}] [expr {$origin - 1.49}] [expr {$column + 0.98}] [expr {$origin - 0.13}]
            }
        }
    }
    rect metal1 [expr {$x - 8.18}] [expr {$y - 11.84}] [expr {$x - 5.22}] [expr {$y - 11.54}]
    rect metal1 [expr {$x - 6.18}] [expr {$y - 2.1}] [expr {$x - 5.22}] [expr {$y - 1.02}]
    rect metal1 [expr {$x - 6.18}] [expr {$y - 1.26}] [expr {$x - 0.9}] [expr {$y - 1.02}]
    rect metal1 [expr {$x - 8.18}] [expr {$y - 2.1}] [expr {$x - 7.22}] [expr {$y - 1.3}]
    rect via1 [expr {$x - 8.1}] [expr {$y - 2.0}] [expr {$x - 7.3}] [expr {$y - 1.4}]
    rect metal2 [expr {$x - 8.2}] [expr {$yc - 0.5}] [expr {$x - 7.2}] [expr {$y - 1.3}]
}

# trunk contact from a strap up to topmetal2, far above the substrate
proc trunk_stack {bottom x1 y1 x2 y2} {
    rect metal5 $x1 $y1 $x2 $y2
    rect metal6 $x1 $y1 $x2 $y2
    rect metal7 $x1 $y1 $x2 $y2
    stack_between $bottom via6 [expr {$x1 + 0.6}] [expr {$y1 + 0.6}] [expr {$x2 - 0.6}] [expr {$y2 - 0.6}]
}

array_cell

# top cell
load hbt_core -silent

# quadrants: cells, their straps into the channel and the dummies, each mirrored about the centre lines
# Each emitter is labelled in the top cell, because the benches probe ea0 to ea15 for the peak
# Vce and the extracted netlist names only nets that carry a label.
set col_left [expr {2 * $pitch_x + 3}]
set col_right [expr {$col_left + 6}]
foreach {flip_columns flip_rows} {0 0 1 0 0 1 1 1} {
    frame $flip_columns $flip_rows
    for {set column 0} {$column < 2} {incr column} {
        for {set row 0} {$row < 2} {incr row} {
            set x [expr {$column * $pitch_x}]
            set y [expr {$row * $pitch_y}]
            place array_cell $x $y
            set grid_column [expr {$flip_columns ? 3 - $column : $column}]
            set grid_row [expr {$flip_rows ? 3 - $row : $row}]
            tag ea[expr {4 * $grid_column + $grid_row}] metal6 [expr {$x + 32.5}] [expr {$y + 28}] [expr {$x + 37}] [expr {$y + 32}]
        }
    }

    # row straps out to the trunks in the channel: collector near its edge, base at the centre
    for {set row 0} {$row < 2} {incr row} {
        set y [expr {$row * $pitch_y}]
        rect metal4 [expr {2 * $pitch_x}] [expr {$y + 13.5}] $col_right [expr {$y + 21.5}]
        trunk_stack metal4 $col_left [expr {$y + 13.5}] $col_right [expr {$y + 21.5}]
        rect metal2 [expr {2 * $pitch_x}] [expr {$y + 3}] [expr {$xc + 2}] [expr {$y + 4}]
        rect metal2 [expr {$xc - 2}] [expr {$y + 1}] [expr {$xc + 2}] [expr {$y + 6}]
        trunk_stack metal2 [expr {$xc - 2}] [expr {$y + 1}] [expr {$xc + 2}] [expr {$y + 6}]
    }

    # dummies closing the rows at the outer edge and the columns at the grid's edge
    # These are Nx = 1, because an Nx = 8 dummy extracts as eight shorted devices that every bench
    # would then simulate.
    for {set row 0} {$row < 2} {incr row} {
        dummy -14 [expr {$row * $pitch_y + 10}]
    }
    for {set column 0} {$column < 2} {incr column} {
        dummy [expr {$column * $pitch_x + 14.5}] -14
    }
}

# replica group at the centre: two rows of four, each quadrant a mirror image of the upper left one
set upper [expr {$yc + 16}]
set left [expr {$xc - 30.5}]
foreach {flip_columns flip_rows} {0 0 1 0 0 1 1 1} {
    frame $flip_columns $flip_rows
    for {set k 0} {$k < 2} {incr k} {
        set x [expr {$xc + ($k - 1.5) * 14}]
        replica $x $upper
        set index [expr {($flip_columns ? 3 - $k : $k) + 4 * $flip_rows}]
        tag er$index metal2 [expr {$x + 2}] [expr {$upper - 0.5}] [expr {$x + 3}] [expr {$upper + 0.5}]
    }
    dummy [expr {$xc - 35}] $upper

    # rep_b between the rows, rep_c above the row and down the group's side
    rect metal2 [expr {$left + 1.3}] [expr {$yc - 0.5}] $xc [expr {$yc + 0.5}]
    rect metal3 $left [expr {$upper + 5}] $xc [expr {$upper + 7}]
    rect metal3 $left $yc [expr {$left + 2}] [expr {$upper + 7}]
}
frame 0 0
tag rep_b metal2 [expr {$left + 1.3}] [expr {$yc - 0.5}] [expr {$left + 2.3}] [expr {$yc + 0.5}]
tag rep_c metal3 $left [expr {$yc - 1}] [expr {$left + 2}] [expr {$yc + 1}]

# centroid bar: the replica's ballasts return into the array's plane here, at its current centroid
# The topmetal1 over it stops short of the base trunk, whose capacitance to ground costs gain.
rect metal5 [expr {2 * $pitch_x - 6}] [expr {$yc - 14}] [expr {2 * $pitch_x + $channel + 6}] [expr {$yc + 14}]
foreach {x1 x2} [list [expr {$xc - 31}] [expr {$xc - 7}] [expr {$xc + 7}] [expr {$xc + 31}]] {
    rect metal6 $x1 [expr {$yc - 13}] $x2 [expr {$yc + 13}]
    rect via5 [expr {$x1 + 1}] [expr {$yc - 12}] [expr {$x2 - 1}] [expr {$yc + 12}]
}

# collector trunks in the channel, joined below the grid; base trunk on the centre line
# TopMetal2 carries 16 mA/um at 105 C in the kit's tables, so 6 um is ample for 10 mA at 125 C.
set edge 26
set strap_top [expr {$height - 13.5}]
foreach x [list $col_left [expr {2 * $xc - $col_right}]] {
    rect metal7 $x -$edge [expr {$x + 6}] $strap_top
}
rect metal7 $col_left -$edge [expr {2 * $xc - $col_left}] [expr {6 - $edge}]
rect metal7 [expr {$xc - 2}] 1 [expr {$xc + 2}] [expr {$height + $edge}]
tag col metal7 [expr {$xc - 3}] -$edge [expr {$xc + 3}] [expr {6 - $edge}]
tag base metal7 [expr {$xc - 2}] [expr {$height + $edge - 4}] [expr {$xc + 2}] [expr {$height + $edge}]

# ground pins on all four edges: topmetal2 over a metal5 rim joined to the plane
# The rim stays within 18 um of the grid so that, with the plane's own margin beside the MIMs,
# no metal5 is wider than the 30 um above which it must be slotted (Slt.c). The pins leave 5 um
# beside the trunks (TM2.bR) and cross no collector or base metal.
set rim 18
set pin_inner 4
set bottom_gap [list [expr {$col_left - 7}] [expr {2 * $xc - $col_left + 7}]]
set top_gap [list [expr {$xc - 7}] [expr {$xc + 7}]]
foreach side {0 1} {
    frame $side 0
    rect metal5 -$rim -$rim 0 [expr {$height + $rim}]
    rect metal6 [expr {1 - $rim}] [expr {1 - $rim}] [expr {-1 - $pin_inner}] [expr {$height + $rim - 1}]
    rect via5 [expr {2 - $rim}] [expr {2 - $rim}] [expr {-2 - $pin_inner}] [expr {$height + $rim - 2}]
    rect via6 [expr {2 - $rim}] [expr {2 - $rim}] [expr {-2 - $pin_inner}] [expr {$height + $rim - 2}]
    tag vee metal7 -$edge -$edge -$pin_inner [expr {$height + $edge}]

    rect metal5 -$rim -$rim [lindex $bottom_gap 0] 0
    rect metal6 [expr {1 - $rim}] [expr {1 - $rim}] [expr {[lindex $bottom_gap 0] - 1}] [expr {-1 - $pin_inner}]
    rect via5 [expr {2 - $rim}] [expr {2 - $rim}] [expr {[lindex $bottom_gap 0] - 2}] [expr {-2 - $pin_inner}]
    rect via6 [expr {2 - $rim}] [expr {2 - $rim}] [expr {[lindex $bottom_gap 0] - 2}] [expr {-2 - $pin_inner}]
    tag vee metal7 -$edge -$edge [lindex $bottom_gap 0] -$pin_inner

    set top [expr {$height + $pin_inner}]
    rect metal5 -$rim $height [lindex $top_gap 0] [expr {$height + $rim}]
    rect metal6 [expr {1 - $rim}] [expr {$top + 1}] [expr {[lindex $top_gap 0] - 1}] [expr {$height + $rim - 1}]
    rect via5 [expr {2 - $rim}] [expr {$top + 2}] [expr {[lindex $top_gap 0] - 2}] [expr {$height + $rim - 2}]
    rect via6 [expr {2 - $rim}] [expr {$top + 2}] [expr {[lindex $top_gap 0] - 2}] [expr {$height + $rim - 2}]
    tag vee metal7 -$edge $top [lindex $top_gap 0] [expr {$height + $edge}]
}
frame 0 0

gds write $out/hbt_core.gds

# single array cell with its own ports, extracted alone
load hbt_cell -silent
place array_cell 0 0
tag col metal4 0 13.5 112 21.5
tag base metal2 0 3.0 112 4.0
tag vee metal5 0 120 10 156
gds write $out/hbt_cell.gds
quit -noprompt
