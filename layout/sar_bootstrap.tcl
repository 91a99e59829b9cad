# ==============================================================================
# sar_bootstrap.tcl - bootstrapped sampling switch beside its boot capacitor
# ==============================================================================

# ------------------------------------------------------------------------------
# Dimensions, in um
# ------------------------------------------------------------------------------

set track_pitch  0.6
set track_half   0.15
set stub_half    0.1
set riser_half   0.15
set channel_gap  1.0
set gap_plain    0.9
set gap_well     1.2
set gap_wells    2.0
set jumper_room  0.6
set ring_inset   0.38
set contact_gap  0.45
set ring_gap     0.7
set cap_gap      1.0

# Where the generator puts its contacts at these settings: the strip pitch
# beyond the gate length, and the gate pad's drop below the channel, for
# fingers of 0.3 um and over, then for narrower ones. Every strip covers the
# height 0.2 um.
set strip_room   {0.38 0.44}
set pad_drop     {0.24 0.265}
set strip_y      0.2

# ------------------------------------------------------------------------------
# Devices, left to right: name, kind, finger width, length, fingers, nets of
# the contact strips from the left, gate, body
# ------------------------------------------------------------------------------

# The clock inverters stand at the far end, so that no clock track reaches the
# span of the input and output tracks. The sampling devices and their stack end
# the row over the boot capacitor.
set devices {
    {M4  pmos 2    0.13 1 {VDD clock_bar}               CLK        VDD}
    {M5  nmos 1    0.13 1 {VSS clock_bar}               CLK        VSS}
    {M17 pmos 1    0.13 1 {VDD clock_late}              clock_bar  VDD}
    {M18 nmos 0.5  0.13 1 {VSS clock_late}              clock_bar  VSS}
    {M15 pmos 0.5  0.13 1 {VDD cascode}                 clock_bar  VDD}
    {M14 nmos 0.3  0.5  1 {VSS cascode}                 clock_bar  VSS}
    {M19 pmos 0.3  0.8  1 {VDD hold_late}               clock_late VDD}
    {M20 nmos 0.3  0.5  1 {VSS hold_late}               clock_late VSS}
    {M12 pmos 0.2  0.13 1 {VDD pass_gate}               clock_late VDD}
    {M10 nmos 0.3  0.13 1 {boot_bottom pass_gate}       clock_late VSS}
    {M7  nmos 0.8  0.13 1 {VSS boot_bottom}             clock_bar  VSS}
    {M21 nmos 2    0.13 2 {VSS boot_bottom VSS}         hold_late  VSS}
    {M11 nmos 0.3  0.13 1 {boot_bottom pass_gate}       gate       VSS}
    {M9  nmos 0.15 1.5  1 {VIN boot_bottom}             gate       VSS}
    {M13 nmos 2    0.13 4 {cascode gate cascode gate cascode} VDD  VSS}
    {M8  pmos 2    0.13 1 {boot_top gate}               pass_gate  boot_top}
    {M6  pmos 1    0.13 1 {VDD boot_top}                gate       boot_top}
    {M3  nmos 0.5  0.13 1 {VCM middle}                  hold_late  VSS}
    {M1  nmos 2    0.13 2 {VIN middle VIN}              gate       VSS}
    {M16 nmos 2    0.13 1 {middle inner}                gate       VSS}
    {M2  nmos 2    0.13 1 {inner VOUT}                  gate       VSS}
}

# ------------------------------------------------------------------------------
# Tracks, the nearest to the devices first
# ------------------------------------------------------------------------------

# Contacts go up to the upper channel and gates down to the lower one. The gate
# node takes the track next to the devices in both, and VOUT the farthest, with
# VSS between it and VIN.
set upper {gate middle inner boot_top boot_bottom pass_gate cascode hold_late
           clock_late clock_bar VDD VCM VIN VSS VOUT}
set lower {gate hold_late pass_gate clock_late clock_bar CLK VDD}

# Metal4 jumpers between the channels, in the gap after the device named
set jumpers {
    M5  {clock_bar}
    M18 {clock_late}
    M20 {hold_late}
    M9  {pass_gate}
    M13 {gate VDD}
}

# Capacitors: name, side, top-plate net, bottom-plate net, and the device
# above it, or - for one left of the capacitor before
set capacitors {
    {C1  16  boot_top  boot_bottom M16}
    {C15 2.6 middle    VSS         -}
    {C14 5.5 hold_late VSS         M19}
}

# ------------------------------------------------------------------------------
# Drawing helpers
# ------------------------------------------------------------------------------

proc grid {value} {expr {round($value * 200) / 200.0}}

proc rect {layer x1 y1 x2 y2} {
    box values [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    paint $layer
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc upright {layer x y1 y2 half} {
    if {$y1 > $y2} {lassign [list $y1 $y2] y2 y1}
    rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

proc place {cell x y} {
    box values 0 0 0 0
    getcell $cell child 0 0 parent [grid $x]um [grid $y]um
}

proc tag {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    select area label
    port make
    select clear
}

# Cuts are painted after all metal, so that no later wire paints over them.
set cuts {}
proc cut {layer x y {half 0.1}} {lappend ::cuts [list $layer $x $y $half]}

# Each connection to a track is kept as net, channel and x; a stub also
# keeps the height it starts from.
set taps  {}
set stubs {}
proc tap {net channel x} {lappend ::taps [list $net $channel $x]}
proc stub {net channel x y} {
    tap $net $channel $x
    lappend ::stubs [list $net $channel $x $y]
}

# ------------------------------------------------------------------------------
# Cells from the kit's generator
# ------------------------------------------------------------------------------

# The generator's own spacings break the kit's rules on narrow devices, so the
# gate contact is moved off the diffusion contacts and the ring off the gate,
# for every device alike: at its defaults a 0.3 um finger put Metal1 0.16 um
# from the gate contact, and the ring's pSD 0.22 um from the gate.

set cells [dict create]
foreach device $devices {
    lassign $device name kind width length fingers
    set cell [magic::gencell_makecell sg13g2::sg13_lv_$kind w $width l $length nf $fingers \
                  guard 1 topc 0 botc 1 doports 0 \
                  gate_to_polycont $contact_gap set_y_to_guard $ring_gap]
    load $cell
    select top cell
    dict set cells $name [list $cell {*}[box values]]
}
foreach capacitor $capacitors {
    lassign $capacitor name side
    dict set cells $name [magic::gencell_makecell sg13g2::cap_cmim w $side l $side doports 0]
}
cellname create sar_bootstrap
load sar_bootstrap

# ------------------------------------------------------------------------------
# Row of devices, each in its own guard ring
# ------------------------------------------------------------------------------

set x 0.0
set previous ""
set row_top 0.0
set row_bottom 0.0
set jumper_x [dict create]
set centre [dict create]
foreach device $devices {
    lassign $device name kind width length fingers strips gate body
    lassign [dict get $cells $name] cell left bottom right top

    # gap: wider at a well edge, widest between wells on different nets
    if {$previous ne ""} {
        lassign $previous last_kind last_body last_name
        if {$kind eq "pmos" && $last_kind eq "pmos" && $body ne $last_body} {
            set gap $gap_wells
        } elseif {$kind eq "pmos" || $last_kind eq "pmos"} {
            set gap $gap_well
        } else {
            set gap $gap_plain
        }
        set held [expr {[dict exists $jumpers $last_name] ? [llength [dict get $jumpers $last_name]] : 0}]
        set gap [expr {$gap + $held * $jumper_room}]
        set slot 0
        if {$held} {
            foreach net [dict get $jumpers $last_name] {
                dict set jumper_x $net [expr {$x + $gap_plain / 2 + ($slot + 0.5) * $jumper_room}]
                incr slot
            }
        }
        set x [expr {$x + $gap}]
    }
    set cx [expr {$x - $left}]
    dict set centre $name $cx
    place $cell $cx 0
    set row_top    [expr {max($row_top, $top)}]
    set row_bottom [expr {min($row_bottom, $bottom)}]

    # contact strips to the upper channel; narrow strips are lengthened to
    # Metal1's least area
    set narrow [expr {$width < 0.3}]
    set pitch [expr {$length + [lindex $strip_room $narrow]}]
    for {set k 0} {$k <= $fingers} {incr k} {
        set sx [expr {$cx + ($k - $fingers / 2.0) * $pitch}]
        stub [lindex $strips $k] upper $sx $strip_y
        if {$width < 0.5} {
            rect m1 [expr {$sx - 0.15}] $strip_y [expr {$sx + 0.15}] [expr {$strip_y + 0.3}]
        }
    }

    # gate pads joined, then down to the lower channel
    set pad_y [expr {-$width / 2.0 - [lindex $pad_drop $narrow]}]
    set reach [expr {($fingers - 1) / 2.0 * $pitch}]
    if {$fingers > 1} {
        rect m1 [expr {$cx - $reach}] [expr {$pad_y - 0.105}] [expr {$cx + $reach}] [expr {$pad_y + 0.105}]
        rect m2 [expr {$cx - $reach - 0.1}] [expr {$pad_y - 0.145}] [expr {$cx + $reach + 0.1}] [expr {$pad_y + 0.145}]
    }
    stub $gate lower $cx $pad_y

    # guard ring to its net, from a pad outside its left side
    set ring [expr {$cx + $left + $ring_inset}]
    rect m1 [expr {$ring - 0.35}] -0.15 [expr {$ring + 0.16}] 0.15
    cut via1 [expr {$ring - 0.2}] 0
    stub $body upper [expr {$ring - 0.2}] -0.15

    set previous [list $kind $body $name]
    set x [expr {$cx + $right}]
}

# ------------------------------------------------------------------------------
# Channels
# ------------------------------------------------------------------------------

proc track_y {channel net} {
    set index [lsearch -exact [set ::$channel] $net]
    if {$channel eq "upper"} {
        return [expr {$::row_top + $::channel_gap + $index * $::track_pitch}]
    }
    return [expr {$::row_bottom - $::channel_gap - $index * $::track_pitch}]
}

# stubs on Metal2 from each contact to its track
foreach item $stubs {
    lassign $item net channel sx sy
    set ty [track_y $channel $net]
    set end [expr {$channel eq "upper" ? $ty + 0.15 : $ty - 0.15}]
    upright m2 $sx $sy $end $stub_half
    cut via2 $sx $ty
}

# jumpers on Metal4 from the lower track to the upper one
dict for {net jx} $jumper_x {
    set high [track_y upper $net]
    set low  [track_y lower $net]
    upright m4 $jx [expr {$low - 0.15}] [expr {$high + 0.15}] $riser_half
    tap $net upper $jx
    tap $net lower $jx
    cut via3 $jx $high
    cut via3 $jx $low
}

# ------------------------------------------------------------------------------
# Capacitors under the lower channel
# ------------------------------------------------------------------------------

# Each plate rises on Metal4 to its track. The top plate leaves on TopMetal1
# and drops to a Metal5 island 0.6 um clear of the bottom plate.
set cap_top [expr {$row_bottom - $channel_gap - [llength $lower] * $track_pitch - $cap_gap - 3.0}]
foreach capacitor $capacitors {
    lassign $capacitor name side top_net bottom_net above
    set half   [expr {$side / 2.0}]
    set plate  [expr {$half + 0.6}]
    if {$above eq "-"} {
        set cx [expr {$last_left - $cap_gap - $plate}]
    } else {
        set cx [dict get $centre $above]
    }
    set last_left [expr {$cx - $plate}]
    set cy     [expr {$cap_top - $plate}]
    place [dict get $cells $name] $cx $cy
    set edge   [expr {$cy + $plate}]
    set bottom_x [expr {$cx - 1.92}]
    set top_x    $cx

    # bottom plate
    rect m5 [expr {$bottom_x - 0.5}] [expr {$edge - 0.1}] [expr {$bottom_x + 0.5}] [expr {$edge + 1.0}]
    cut via4 $bottom_x [expr {$edge + 0.7}]

    # top plate
    rect m6 [expr {$top_x - 0.82}] [expr {$edge - 1.4}] [expr {$top_x + 0.82}] [expr {$edge + 2.9}]
    rect m5 [expr {$top_x - 0.82}] [expr {$edge + 0.6}] [expr {$top_x + 0.82}] [expr {$edge + 2.9}]
    cut via5 $top_x [expr {$edge + 1.26}] 0.31
    cut via4 $top_x [expr {$edge + 2.5}]

    foreach {net rx ry} [list $bottom_net $bottom_x [expr {$edge + 0.7}] $top_net $top_x [expr {$edge + 2.5}]] {
        set channel [expr {[lsearch -exact $lower $net] >= 0 ? "lower" : "upper"}]
        set ty [track_y $channel $net]
        upright m4 $rx [expr {$ry - 0.15}] [expr {$ty + 0.15}] $riser_half
        cut via3 $rx $ty
        tap $net $channel $rx
    }
}

# ------------------------------------------------------------------------------
# Tracks on Metal3, each over the span of its taps
# ------------------------------------------------------------------------------

set spans [dict create]
foreach tapped $taps {
    lassign $tapped net channel tx
    set key [list $channel $net]
    if {[dict exists $spans $key]} {
        lassign [dict get $spans $key] low high
        dict set spans $key [list [expr {min($low, $tx)}] [expr {max($high, $tx)}]]
    } else {
        dict set spans $key [list $tx $tx]
    }
}
dict for {key span} $spans {
    lassign $key channel net
    lassign $span low high
    set ty [track_y $channel $net]
    rect m3 [expr {$low - 0.25}] [expr {$ty - $track_half}] [expr {$high + 0.25}] [expr {$ty + $track_half}]
}

foreach item $cuts {
    lassign $item layer cx cy half
    square $layer $cx $cy $half
}

# ------------------------------------------------------------------------------
# Ports on the tracks' ends
# ------------------------------------------------------------------------------

foreach {net channel} {VIN upper VOUT upper CLK lower VCM upper VDD upper VSS upper} {
    lassign [dict get $spans [list $channel $net]] low high
    set ty [track_y $channel $net]
    tag $net m3 [expr {$high - 0.15}] [expr {$ty - $track_half}] [expr {$high + 0.25}] [expr {$ty + $track_half}]
}

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

file mkdir build/layout
gds write build/layout/sar_bootstrap.gds
quit -noprompt
