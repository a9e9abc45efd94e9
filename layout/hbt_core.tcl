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
    rect metal4 0 14.5 112 18.5

    # emitter to the ballast and to the bypass
    rect metal2 21.8 9.215 36.5 10.77
    place rsil_ballast 28 10.2
    rect metal1 28.02 9.4 29.98 10.13
    rect via1 28.1 9.45 29.9 10.08
    stack_between metal2 via5 33.2 9.3 36.3 10.7
    rect metal6 32.5 9.0 37.0 52.0
    place cmim_half 6 50
    place cmim_half 6 101.2
    rect metal6 32.5 99.0 37.0 102.0

    # ballast into the ground plane
    rect metal1 28.02 43.4 29.98 44.3
    stack via4 28.1 43.5 29.9 44.25
}

# replica instance: npn13G2 Nx=1, rppd base resistor, rsil ballast; up = 1 runs the ballast upward
proc replica_cell {name up} {
    load $name -silent
    place npn13G2_nx1 0 0
    ring_ties 0 0 2.45
}

array_cell

# single array cell with its own ports, extracted alone
load hbt_cell -silent
place array_cell 0 0
pin col metal4 0 14.5 112 18.5
pin base metal2 0 3.0 112 4.0
pin gnd metal5 0 120 10 156
gds write $out/hbt_cell.gds
quit -noprompt
