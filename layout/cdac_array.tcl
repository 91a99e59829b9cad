# ==============================================================================
# cdac_array.tcl - both CDAC sides as one cap_cmim array
# ==============================================================================

# ------------------------------------------------------------------------------
# Dimensions, in um
# ------------------------------------------------------------------------------

# A Metal5 fence on VSS stands in every gap between two columns, so that no
# bottom-plate track shows through a gap to the straps above and every unit
# sees the same plates beside it.
#
# The LSB rows stand one pitch and 1.0 um further off the MSB rows, so that
# their TopMetal1 plates face the TOPP plates from 8.2 um, past the 8 um side
# halo of the kit's extraction. Nearer, each gap coupled LSBP to TOPP by
# 0.55 fF, a fixed part of Ca that moved the LSB side with the MIM corner.
set pitch      5.6
set row_pitch  5.2
set lsb_gap    6.2
set inner      13.0
set ring_gap   7.0
set ring_space 2.5
set spine      {2.0 3.95}
set strap      0.82
set strap_end  2.35
set fence      0.12
set trunk_step 1.0
set wire       0.15
set plate      2.4
set patch      1.6

# Tracks lie outside the straps' shadow, the farthest first. A row that needs
# a fifth track gives the nearest one to its largest capacitor.
set tracks     {-2.25 2.25 -1.74 1.74 -1.23 1.23}

# Ca is set on the extraction, so that the LSB side holds 15 of the 511 LSB at
# tt. It sits inward of column 7 on row 3, between the spine and the inner
# fence.
set ca_side    3.73
set ca_u       7.3

# ------------------------------------------------------------------------------
# Placement of one side, column 0 outermost, row 0 at the bottom
# ------------------------------------------------------------------------------

# Each unit's mirror through the centre of its side holds the same capacitor,
# except the split pairs C2/C4, C11/D and C7/V. D is the LSB-side dummy on VCM
# and V a dummy with both plates on VSS.
set rows {
    {3 1 2 6 1 2 3 1}
    {1 5 4 2 1 2 1 7}
    {9 8 8 10 9 8 8 11}
    {D 8 8 9 10 8 8 9}
    {V 1 2 1 4 4 5 1}
    {1 3 2 1 6 2 1 3}
}
set buses {1 2 3 4 5 6 7 8 9 10 11 D}

# ------------------------------------------------------------------------------
# Drawing helpers; u runs outward from the centre line, x = side * u
# ------------------------------------------------------------------------------

proc rect {layer u1 y1 u2 y2} {
    set x1 [expr {$::side * $u1}]
    set x2 [expr {$::side * $u2}]
    if {$x1 > $x2} {lassign [list $x1 $x2] x2 x1}
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc square {layer u y half} {
    rect $layer [expr {$u - $half}] [expr {$y - $half}] [expr {$u + $half}] [expr {$y + $half}]
}

proc place {cell u y} {
    box values 0 0 0 0
    getcell $cell child 0 0 parent [expr {$::side * $u}]um ${y}um
}

proc column {c} {expr {$::inner + (7 - $c) * $::pitch}}
proc row {j} {expr {$j * $::row_pitch + (($j >= 2) + ($j >= 4)) * $::lsb_gap}}
proc ring_row {j} {expr {$j < 0 ? $::ring_lo : ($j > 5 ? $::ring_hi : [row $j])}}

proc tag {name layer u1 y1 u2 y2} {
    rect $layer $u1 $y1 $u2 $y2
    label $name c $layer
    select area label
    port make
    select clear
}

# ------------------------------------------------------------------------------
# Cells from the kit's generator
# ------------------------------------------------------------------------------

set unit   [magic::gencell_makecell sg13g2::cap_cmim w 3.6 l 3.6 doports 0]
set bridge [magic::gencell_makecell sg13g2::cap_cmim w $ca_side l $ca_side doports 0]
cellname create cdac_array
load cdac_array

set ring_u  [expr {[column 0] + $ring_gap}]
set ring_lo [expr {-$row_pitch - $ring_space}]
set ring_hi [expr {[row 6] + $ring_space}]
set trunk_u [expr {$ring_u + $plate + 1.0}]
set pin_y   [expr {$ring_lo - $plate - 2.0}]

# ------------------------------------------------------------------------------
# One side: units, top plates, bottom-plate buses
# ------------------------------------------------------------------------------

proc draw_side {top lsb prefix} {
    global rows buses unit bridge pitch plate patch strap strap_end fence tracks spine
    global ring_u ring_lo ring_hi trunk_u trunk_step wire pin_y ca_side ca_u

    set outer [column 0]
    set y2 [row 2]
    set y3 [row 3]
    set y4 [row 4]

    # units and Ca
    for {set j 0} {$j < 6} {incr j} {
        for {set c 0} {$c < 8} {incr c} {
            place $unit [column $c] [row $j]
        }
    }
    place $bridge $ca_u $y3

    # fences beside every column, joined to the ring above and below
    set fences [list [expr {[column 7] - $pitch / 2}]]
    for {set c 0} {$c < 8} {incr c} {lappend fences [expr {[column $c] + $pitch / 2}]}
    foreach u $fences {
        rect m5 [expr {$u - $fence}] [expr {$ring_lo + $plate - 0.2}] [expr {$u + $fence}] [expr {$ring_hi - $plate + 0.2}]
    }

    # MSB top plates on TopMetal1: row straps from the spine, each ending just
    # inside its last unit
    foreach j {0 1 4 5} {
        set last [expr {$j == 4 ? 1 : 0}]
        set y [row $j]
        rect m6 [lindex $spine 0] [expr {$y - $strap}] [expr {[column $last] + $strap_end}] [expr {$y + $strap}]
    }
    rect m6 [lindex $spine 0] [expr {-$patch}] [lindex $spine 1] [expr {[row 5] + $patch}]

    # LSB top plates: row 3 runs on to Ca, row 2 stops past the inner fence,
    # both joined over the outer units
    set ca_patch [expr {$ca_side / 2 - 0.2}]
    rect m6 [expr {$ca_u - $ca_patch}] [expr {$y3 - $strap}] [expr {$outer + $strap_end}] [expr {$y3 + $strap}]
    rect m6 [expr {[column 7] - $pitch / 2 - 0.5}] [expr {$y2 - $strap}] [expr {$outer + $strap_end}] [expr {$y2 + $strap}]
    rect m6 [expr {$outer - $strap}] $y2 [expr {$outer + $strap}] $y3

    # Ca's bottom plate to the spine through a Metal5 tab
    set spine_mid [expr {([lindex $spine 0] + [lindex $spine 1]) / 2}]
    rect m5 [expr {$spine_mid - 0.5}] [expr {$y3 - 0.35}] [expr {$ca_u - $ca_side / 2 - 0.4}] [expr {$y3 + 0.35}]
    square via5 $spine_mid $y3 0.31

    # V: bottom plate to the outer fence, top plate to the ring
    rect m5 [expr {$outer + $plate - 0.1}] [expr {$y4 - 1.0}] [expr {$outer + $pitch / 2}] [expr {$y4 + 1.0}]
    rect m6 $outer [expr {$y4 - $strap}] $ring_u [expr {$y4 + $strap}]

    # bottom-plate buses: a Metal4 track per net in each row, a Metal3 trunk per net
    set top_of [dict create]
    for {set j 0} {$j < 6} {incr j} {
        # nets by rising unit count, so the track nearest the strap goes to the largest
        set nets {}
        foreach net $buses {
            set count [llength [lsearch -all -exact [lindex $rows $j] $net]]
            if {$count} {lappend nets [list $net $count]}
        }
        set nets [lmap pair [lsort -integer -index 1 $nets] {lindex $pair 0}]

        set slot 0
        foreach net $nets {
            set y [expr {[row $j] + [lindex $tracks $slot]}]
            for {set c 0} {$c < 8} {incr c} {
                if {[lindex $rows $j $c] eq $net} {
                    set last $c
                    foreach du {-0.3 0.3} {square via4 [expr {[column $c] + $du}] $y 0.15}
                }
            }
            set tu [expr {$trunk_u + [lsearch $buses $net] * $trunk_step}]
            rect m4 [expr {[column $last] - 0.6}] [expr {$y - $wire}] [expr {$tu + $wire}] [expr {$y + $wire}]
            square via3 $tu $y 0.15
            if {![dict exists $top_of $net] || [dict get $top_of $net] < $y + $wire} {
                dict set top_of $net [expr {$y + $wire}]
            }
            incr slot
        }
    }
    foreach net $buses {
        set tu [expr {$trunk_u + [lsearch $buses $net] * $trunk_step}]
        rect m3 [expr {$tu - $wire}] $pin_y [expr {$tu + $wire}] [dict get $top_of $net]
    }

    # dummy ring, both plates on VSS, Metal5 and TopMetal1 joined all round
    set ring {}
    foreach y [list $ring_lo $ring_hi] {
        for {set c 0} {$c < 8} {incr c} {lappend ring [list [column $c] $y]}
    }
    for {set j -1} {$j <= 6} {incr j} {lappend ring [list $ring_u [ring_row $j]]}
    foreach spot $ring {place $unit {*}$spot}
    foreach y [list $ring_lo $ring_hi] {
        rect m5 0 [expr {$y - $plate}] [expr {$ring_u + $plate}] [expr {$y + $plate}]
        rect m6 0 [expr {$y - $patch}] [expr {$ring_u + $patch}] [expr {$y + $patch}]
    }
    rect m5 [expr {$ring_u - $plate}] [expr {$ring_lo - $plate}] [expr {$ring_u + $plate}] [expr {$ring_hi + $plate}]
    rect m6 [expr {$ring_u - $patch}] [expr {$ring_lo - $patch}] [expr {$ring_u + $patch}] [expr {$ring_hi + $patch}]

    # top and bottom plates of the dummies joined in the gaps between MIM plates
    set gaps {}
    foreach y [list $ring_lo $ring_hi] {
        for {set c 0} {$c < 7} {incr c} {lappend gaps [list [expr {[column $c] - $pitch / 2}] $y 0 1]}
        lappend gaps [list [expr {($outer + $ring_u) / 2}] $y 0 1]
    }
    for {set j -1} {$j < 6} {incr j} {
        lappend gaps [list $ring_u [expr {([ring_row $j] + [ring_row [expr {$j + 1}]]) / 2}] 1 0]
    }
    foreach spot $gaps {
        lassign $spot u y du dy
        foreach step {-0.42 0.42} {
            square via5 [expr {$u + $du * $step}] [expr {$y + $dy * $step}] 0.31
        }
    }

    # ports
    tag $top m6 [lindex $spine 0] $y2 [lindex $spine 1] $y3
    tag $lsb m6 [expr {$outer - $strap}] [expr {$y2 + 1.0}] [expr {$outer + $strap}] [expr {$y3 - 1.0}]
    foreach net [lrange $buses 0 10] {
        set tu [expr {$trunk_u + [lsearch $buses $net] * $trunk_step}]
        tag $prefix$net m3 [expr {$tu - $wire}] $pin_y [expr {$tu + $wire}] [expr {$pin_y + 0.4}]
    }
}

set side -1
draw_side TOPP LSBP BP
set side 1
draw_side TOPN LSBN BN

# ------------------------------------------------------------------------------
# Shared nets: VCM across the bottom, VSS on the ring
# ------------------------------------------------------------------------------

set vcm_u [expr {$trunk_u + 11 * $trunk_step}]
set vcm_y [expr {$pin_y + 0.8}]
foreach side {-1 1} {
    rect m4 0 $vcm_y [expr {$vcm_u + $wire}] [expr {$vcm_y + 2 * $wire}]
    square via3 $vcm_u [expr {$vcm_y + $wire}] 0.15
}
set side -1
tag VCM m3 [expr {$vcm_u - $wire}] $pin_y [expr {$vcm_u + $wire}] [expr {$pin_y + 0.4}]
tag VSS m6 [expr {$ring_u - $patch}] [expr {$ring_lo - $patch}] [expr {$ring_u + $patch}] [expr {$ring_lo + $patch}]

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

file mkdir build/layout
gds write build/layout/cdac_array.gds
quit -noprompt
