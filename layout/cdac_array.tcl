# ==============================================================================
# cdac_array.tcl - both CDAC sides as one cap_cmim array
# ==============================================================================

# ------------------------------------------------------------------------------
# Dimensions, in um
# ------------------------------------------------------------------------------

# The LSB rows stand one pitch further from the MSB rows, and the spines 2.8 um
# from the units, because TopMetal1 strays between TOPP and LSBP add to the
# bridge: at one pitch they made it 1.37 Cu instead of 1.07 Cu.
set pitch      5.2
set lsb_gap    5.2
set inner      8.0
set ring_gap   7.0
set spine      {0.85 2.8}
set trunk_step 1.0
set wire       0.15
set plate      2.4
set patch      1.6

# ------------------------------------------------------------------------------
# Placement of one side, column 0 outermost, row 0 at the bottom
# ------------------------------------------------------------------------------

# Each unit's mirror through the centre of its side holds the same capacitor,
# except the split pairs C2/C4, C11/dummy and C7/Ca. D is the LSB-side dummy
# on VCM and A the bridge capacitor Ca.
set rows {
    {3 1 2 6 1 2 1 3}
    {1 5 4 2 1 2 1 7}
    {9 8 8 10 9 8 8 11}
    {D 8 8 9 10 8 8 9}
    {A 1 2 1 4 4 5 1}
    {3 1 2 1 6 2 1 3}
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

proc place {cell u y} {
    box values 0 0 0 0
    getcell $cell child 0 0 parent [expr {$::side * $u}]um ${y}um
}

proc column {c} {expr {$::inner + (7 - $c) * $::pitch}}
proc row {j} {expr {$j * $::pitch + (($j >= 2) + ($j >= 4)) * $::lsb_gap}}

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
set bridge [magic::gencell_makecell sg13g2::cap_cmim w 3.72 l 3.72 doports 0]
cellname create cdac_array
load cdac_array

set ring_u  [expr {[column 0] + $ring_gap}]
set ring_lo [expr {-$pitch}]
set ring_hi [row 6]
set trunk_u [expr {$ring_u + $plate + 1.0}]
set pin_y   [expr {$ring_lo - $plate - 2.0}]

# ------------------------------------------------------------------------------
# One side: units, top plates, bottom-plate buses
# ------------------------------------------------------------------------------

proc draw_side {top lsb prefix} {
    global rows buses unit bridge pitch plate patch spine ring_u ring_lo ring_hi trunk_u trunk_step wire pin_y

    # units and the bridge capacitor
    for {set j 0} {$j < 6} {incr j} {
        for {set c 0} {$c < 8} {incr c} {
            set cap [lindex $rows $j $c]
            place [expr {$cap eq "A" ? $bridge : $unit}] [column $c] [row $j]
        }
    }

    # top plates on TopMetal1: MSB rows to the spine, LSB rows apart from it
    set outer [expr {[column 0] + $plate}]
    foreach j {0 1 5} {
        rect m6 [lindex $spine 0] [expr {[row $j] - $patch}] $outer [expr {[row $j] + $patch}]
    }
    rect m6 [lindex $spine 0] [expr {[row 4] - $patch}] [expr {[column 1] + $patch}] [expr {[row 4] + $patch}]
    foreach j {2 3} {
        rect m6 [expr {[column 7] - $patch}] [expr {[row $j] - $patch}] $outer [expr {[row $j] + $patch}]
    }
    rect m6 [lindex $spine 0] [expr {-$patch}] [lindex $spine 1] [expr {[row 5] + $patch}]

    # LSB rows and the bridge top plate joined at the outer end
    set ca [column 0]
    rect m6 [expr {$ca - $patch}] [row 2] [expr {$ca + $patch}] [row 4]

    # bridge bottom plate up to the row-5 strap, clear of the units' Metal5
    rect m5 [expr {$ca + 2.0}] [expr {[row 4] - 1.0}] [expr {$ca + 3.34}] [expr {[row 4] + 2.0}]
    rect m5 [expr {$ca + 2.70}] [row 4] [expr {$ca + 3.34}] [expr {[row 5] + 0.22}]
    foreach y {-1.16 -0.32} {
        rect via5 [expr {$ca + 2.71}] [expr {[row 5] + $y - 0.1}] [expr {$ca + 3.33}] [expr {[row 5] + $y + 0.52}]
    }
    rect m6 [lindex $spine 0] [expr {[row 5] - $patch}] [expr {$ca + 3.7}] [expr {[row 5] + $patch}]

    # bottom-plate buses: a Metal4 track per net under each row, a Metal3 trunk per net
    set top_of [dict create]
    for {set j 0} {$j < 6} {incr j} {
        set nets {}
        foreach net $buses {
            if {$net in [lindex $rows $j]} {lappend nets $net}
        }
        set slot 0
        foreach net $nets {
            set y [expr {[row $j] + ($slot - ([llength $nets] - 1) / 2.0) * 0.8}]
            for {set c 0} {$c < 8} {incr c} {
                if {[lindex $rows $j $c] eq $net} {
                    set last $c
                    foreach du {-0.3 0.3} {
                        set u [expr {[column $c] + $du}]
                        rect via4 [expr {$u - 0.15}] [expr {$y - 0.15}] [expr {$u + 0.15}] [expr {$y + 0.15}]
                    }
                }
            }
            set tu [expr {$trunk_u + [lsearch $buses $net] * $trunk_step}]
            rect m4 [expr {[column $last] - 0.6}] [expr {$y - $wire}] [expr {$tu + $wire}] [expr {$y + $wire}]
            rect via3 [expr {$tu - 0.15}] [expr {$y - 0.15}] [expr {$tu + 0.15}] [expr {$y + 0.15}]
            dict set top_of $net [expr {$y + $wire}]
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
    for {set j -1} {$j <= 6} {incr j} {lappend ring [list $ring_u [row $j]]}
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
        lappend gaps [list [expr {([column 0] + $ring_u) / 2}] $y 0 1]
    }
    for {set j -1} {$j < 6} {incr j} {lappend gaps [list $ring_u [expr {([row $j] + [row [expr {$j + 1}]]) / 2}] 1 0]}
    foreach spot $gaps {
        lassign $spot u y du dy
        foreach step {-0.42 0.42} {
            set cu [expr {$u + $du * $step}]
            set cy [expr {$y + $dy * $step}]
            rect via5 [expr {$cu - 0.31}] [expr {$cy - 0.31}] [expr {$cu + 0.31}] [expr {$cy + 0.31}]
        }
    }

    # ports
    tag $top m6 [lindex $spine 0] [row 2] [lindex $spine 1] [row 3]
    tag $lsb m6 [expr {$ca - $patch}] [expr {[row 3] + 0.5}] [expr {$ca + $patch}] [expr {[row 4] - 0.5}]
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
    rect via3 [expr {$vcm_u - 0.15}] $vcm_y [expr {$vcm_u + 0.15}] [expr {$vcm_y + 0.3}]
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
