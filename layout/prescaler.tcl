snap internal
set gds build/layout/prescaler.gds

# rows and channel
# pmos diffusions stand on y = 0, nmos diffusions hang from y = -3.45, and the six tracks run between
set pmos_edge 0.0
set nmos_edge -3.45
set track_y [dict create clk -0.75 a -1.15 a_bar -1.55 b -1.95 second -2.35 first -2.75]
set left -8.75
set right 6.75
set vdd_rail {4.30 4.79}
set vss_rail {-6.59 -6.10}

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc via {x y} {
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# device cells
# one generator cell for each kind, width and gate contact side, drawn without guard ring
proc device_cell {kind w side} {
    set name "[string map {. p} ${kind}_${w}u]_$side"
    if {[cellname list exists $name] != 0} {return $name}
    set model [dict get {pfet sky130_fd_pr__pfet_01v8 nfet sky130_fd_pr__nfet_01v8_lvt} $kind]
    set contacts [dict get {top {topc 1 botc 0} bottom {topc 0 botc 1}} $side]
    set parameters [dict merge [sky130::${model}_defaults] \
        [dict create w $w l 0.15 nf 1 guard 0] $contacts]
    load $name -silent
    sky130::${model}_draw $parameters
    # the generator centres the cell on its poly contact too, which moves the diffusion off the origin
    box values -2000 -2000 2000 2000
    select area pdiff,ndiff,pdiffc,ndiffc,pfet,nfetlvt
    lassign [select bbox] x1 y1 x2 y2
    select clear
    set ::diffusion_centre($name) [magic::i2u [expr {($y1 + $y2) / 2.0}]]
    return $name
}

proc place {cell x y} {
    load prescaler
    set y [expr {$y - $::diffusion_centre($cell)}]
    box values ${x}um ${y}um ${x}um ${y}um
    getcell $cell child 0 0
}

# pmos diffusions share a bottom edge and nmos diffusions a top edge, so the channel sides line up
proc pmos {w gate side} {
    place [device_cell pfet $w $side] $gate [expr {$::pmos_edge + $w / 2.0}]
}

proc nmos {w gate side} {
    place [device_cell nfet $w $side] $gate [expr {$::nmos_edge - $w / 2.0}]
}

# gate contact rows
# the kit's pfet puts its poly contact 0.32 um from the diffusion, its nfet 0.275 um
proc gate_y {row w side} {
    switch $row,$side {
        p,bottom {return [expr {$::pmos_edge - 0.32}]}
        p,top {return [expr {$::pmos_edge + $w + 0.32}]}
        n,top {return [expr {$::nmos_edge + 0.275}]}
        n,bottom {return [expr {$::nmos_edge - $w - 0.275}]}
    }
}

# gate strap along the contact row to its via
proc gate {row w side gate x} {
    set y [gate_y $row $w $side]
    rect metal1 [expr {min($gate - 0.145, $x - 0.16)}] [expr {$y - 0.13}] \
        [expr {max($gate + 0.145, $x + 0.16)}] [expr {$y + 0.13}]
    via $x $y
    return $y
}

# drain via at the channel end of its contact column
proc drain {row x} {
    if {$row eq "p"} {set y [expr {$::pmos_edge + 0.16}]} else {set y [expr {$::nmos_edge - 0.16}]}
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    via $x $y
    return $y
}

# source column to its rail
proc source {row w x} {
    if {$row eq "p"} {
        rect metal1 [expr {$x - 0.115}] [expr {$::pmos_edge + $w - 0.1}] [expr {$x + 0.115}] [lindex $::vdd_rail 0]
    } else {
        rect metal1 [expr {$x - 0.115}] [lindex $::vss_rail 1] [expr {$x + 0.115}] [expr {$::nmos_edge - $w + 0.1}]
    }
}

# metal2 column between two via rows, and a via on a track
proc column {x y1 y2} {
    rect metal2 [expr {$x - 0.13}] [expr {min($y1, $y2) - 0.16}] [expr {$x + 0.13}] [expr {max($y1, $y2) + 0.16}]
}

proc track {net x1 x2} {
    set y [dict get $::track_y $net]
    rect metal1 [expr {$x1 - 0.16}] [expr {$y - 0.13}] [expr {$x2 + 0.16}] [expr {$y + 0.13}]
}

proc land {net x} {
    via $x [dict get $::track_y $net]
    return [dict get $::track_y $net]
}

load prescaler -silent

# flip-flops
# flip-flop a lies left of the clock spine at x = 0 and flip-flop b is its mirror, so the clock branches are equal
# stacked gates sit 0.475 um apart, the kit's finger pitch with alternate poly contacts
foreach side {-1 1} {
    # precharge
    pmos 2 [expr {$side * 1.135}] bottom
    # stack from vdd to the first stage output
    pmos 3 [expr {$side * 3.095}] bottom
    pmos 3 [expr {$side * 2.62}] top
    pmos 3 [expr {$side * 2.145}] bottom
    # last stage
    pmos 3 [expr {$side * 5.045}] bottom
    # evaluate and foot
    nmos 2 [expr {$side * 1.135}] bottom
    nmos 2 [expr {$side * 0.66}] top
    # first stage pull-downs
    nmos 1 [expr {$side * 2.145}] top
    nmos 1 [expr {$side * 3.56}] top
    # last stage clock and data
    nmos 1.5 [expr {$side * 5.045}] bottom
    nmos 1.5 [expr {$side * 4.57}] top
}

# complements and output buffer
# each inverter's pmos stands over its nmos, so gate and drain each take one column
pmos 3 -6.06 bottom
nmos 1.5 -6.06 top
pmos 2 -7.07 bottom
nmos 1 -7.07 top
pmos 4 -8.08 bottom
nmos 2 -8.08 top
pmos 1.5 6.06 bottom
nmos 0.84 6.06 top

load prescaler

# stacked devices share a contact column, which Magic accepts only in one cell
foreach instance [cellname list childinst prescaler] {
    select cell $instance
    flatten -doinplace
}
select clear

# sources to the rails
foreach {w x} {2 -0.915 3 -3.315 3 -4.825 3 -5.84 2 -6.85 4 -7.86 2 0.915 3 3.315 3 4.825 1.5 5.84} {
    source p $w $x
}
foreach {w x} {2 -0.44 1 -2.365 1 -3.34 1.5 -4.35 1.5 -5.84 1 -6.85 2 -7.86 2 0.44 1 2.365 1 3.34 1.5 4.35 0.84 5.84} {
    source n $w $x
}

# clk
foreach side {-1 1} {
    set x [expr {$side * 0.44}]
    column $x [gate p 2 bottom [expr {$side * 1.135}] $x] [gate n 2 top [expr {$side * 0.66}] $x]
    land clk $x
    set x [expr {$side * 2.38}]
    column $x [gate p 3 bottom [expr {$side * 2.145}] $x] [land clk $x]
    set x [expr {$side * 4.81}]
    column $x [gate n 1.5 bottom [expr {$side * 5.045}] $x] [land clk $x]
}
track clk -4.81 4.81
column 0 [expr {[lindex $vss_rail 0] + 0.16}] [land clk 0]

# second stage outputs a_second and b_second
foreach side {-1 1} {
    set x [expr {$side * 1.355}]
    column $x [drain p $x] [drain n $x]
    land second $x
    set x [expr {$side * 4.35}]
    column $x [gate p 3 bottom [expr {$side * 5.045}] $x] [gate n 1.5 top [expr {$side * 4.57}] $x]
    land second $x
    track second [expr {min($side * 1.355, $side * 4.35)}] [expr {max($side * 1.355, $side * 4.35)}]
}

# first stage outputs a_first and b_first
foreach side {-1 1} {
    set x [expr {$side * 0.90}]
    column $x [gate n 2 bottom [expr {$side * 1.135}] $x] [land first $x]
    set x [expr {$side * 1.925}]
    column $x [drain p $x] [drain n $x]
    land first $x
    set x [expr {$side * 3.78}]
    column $x [drain n $x] [land first $x]
    track first [expr {min($side * 0.90, $side * 3.78)}] [expr {max($side * 0.90, $side * 3.78)}]
}

# a and its complement
column -2.86 [gate p 3 top -2.62 -2.86] [gate n 1 top -2.145 -2.86]
land a -2.86
column -5.265 [drain p -5.265] [drain n -5.265]
land a -5.265
column -5.84 [gate p 3 bottom -6.06 -5.84] [gate n 1.5 top -6.06 -5.84]
land a -5.84
track a -5.84 -2.86
column -6.28 [drain p -6.28] [drain n -6.28]
land a_bar -6.28
column -6.85 [gate p 2 bottom -7.07 -6.85] [gate n 1 top -7.07 -6.85]
land a_bar -6.85
column 2.86 [gate p 3 top 2.62 2.86] [gate n 1 top 2.145 2.86]
land a_bar 2.86
track a_bar -6.85 2.86

# b
column -3.34 [gate p 3 bottom -3.095 -3.34] [gate n 1 top -3.56 -3.34]
land b -3.34
column 5.265 [drain p 5.265] [drain n 5.265]
land b 5.265
track b -3.34 5.265

# mc and its complement
# mc_bar shares the track of a, whose wire ends left of the spine
column 5.84 [gate p 1.5 bottom 6.06 5.84] [gate n 0.84 top 6.06 5.84]
column 6.28 [drain p 6.28] [drain n 6.28]
land a 6.28
column 3.34 [gate p 3 bottom 3.095 3.34] [gate n 1 top 3.56 3.34]
land a 3.34
track a 3.34 6.28

# output buffer
# out_drive shares the track of b
column -7.29 [drain p -7.29] [drain n -7.29]
land b -7.29
column -7.86 [gate p 4 bottom -8.08 -7.86] [gate n 2 top -8.08 -7.86]
land b -7.86
track b -7.86 -7.29
column -8.30 [drain p -8.30] [drain n -8.30]

# n-well with its taps under vdd
rect nwell $left -0.55 $right 4.95
rect nsubdiff [expr {$left + 0.20}] 4.34 [expr {$right - 0.20}] 4.75
rect nsubdiffcont [expr {$left + 0.32}] 4.46 [expr {$right - 0.32}] 4.63
rect locali [expr {$left + 0.24}] 4.46 [expr {$right - 0.24}] 4.63
rect mcon [expr {$left + 0.40}] 4.46 [expr {$right - 0.40}] 4.63
rect metal1 $left [lindex $vdd_rail 0] $right [lindex $vdd_rail 1]

# substrate taps under vss
rect psubdiff [expr {$left + 0.20}] -6.55 [expr {$right - 0.20}] -6.14
rect psubdiffcont [expr {$left + 0.32}] -6.43 [expr {$right - 0.32}] -6.26
rect locali [expr {$left + 0.24}] -6.43 [expr {$right - 0.24}] -6.26
rect mcon [expr {$left + 0.40}] -6.43 [expr {$right - 0.40}] -6.26
rect metal1 $left [lindex $vss_rail 0] $right [lindex $vss_rail 1]

# ports
proc pin {name layer x y} {
    box values ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
    port make
}
pin vdd metal1 0 [expr {[lindex $vdd_rail 1] - 0.07}]
pin vss metal1 -2.00 [expr {[lindex $vss_rail 0] + 0.07}]
pin clk metal2 0 [expr {[lindex $vss_rail 0] + 0.10}]
pin mc metal2 5.84 -1.75
pin out metal2 -8.30 -1.75

file mkdir [file dirname $gds]
gds write $gds
quit -noprompt
