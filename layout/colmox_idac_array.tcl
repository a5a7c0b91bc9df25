# colmox_idac_array: IDAC unit array in one common-centroid grid, written as GDS by Magic
# make layout runs it from the project's root

set out build/layout/colmox_idac_array.gds

# Unit finger, as in xschem/colmox_idac_array.sch
set width 0.62
set length 9.92

# Offsets below follow the generator's finger, centred on its origin: diffusion from y = -0.465 to
# 0.155, source and drain metal1 at x = -5.22 to -4.99 and 4.99 to 5.22, gate contact metal1 from
# y = 0.315 to 0.545. Pitches in um.
set pitch_x 11.0
set pitch_y 2.6

# Placement, top row first: each segment's fingers are point-symmetric about the centre (B0).
# R is the reference, D a spare dummy. The ring of dummies around the table is added below.
set table {
    {D  T5  T2  T1  T0  T4  D}
    {D  T6  T3  T13 T14 T3  D}
    {T8  T7  T14 T12 T11 T13 T2}
    {T9  T4  T0  T8  T10 T12 T1}
    {T10 T5  T9  T5  T7  T9  T0}
    {T11 T1  T6  T4  T3  T8  T14}
    {T12 T10 T7  T0  T2  T6  T13}
    {T6  T11 T1  T14 T13 T5  T11}
    {T7  T8  T2  T12 T12 T1  T10}
    {T8  T9  T13 T8  T11 T0  T9}
    {T2  T3  T14 T7  T10 T11 T7}
    {T3  T4  T9  T6  T4  T10 T6}
    {T4  T5  T10 T5  T3  T9  T5}
    {T12 T6  T11 B3  T2  T8  T4}
    {T13 T7  T12 R   T1  T9  T3}
    {T14 T0  T13 R   T0  T8  T2}
    {T0  T1  T14 R   B3  T7  T1}
    {T10 T2  B3  R   B3  T6  T14}
    {T11 T3  B2  R   B2  T5  T13}
    {T12 T4  B1  B0  B1  T4  T12}
    {T13 T5  B2  R   B2  T3  T11}
    {T14 T6  B3  R   B3  T2  T10}
    {T1  T7  B3  R   T14 T1  T0}
    {T2  T8  T0  R   T13 T0  T14}
    {T3  T9  T1  R   T12 T7  T13}
    {T4  T8  T2  B3  T11 T6  T12}
    {T5  T9  T3  T5  T10 T5  T4}
    {T6  T10 T4  T6  T9  T4  T3}
    {T7  T11 T10 T7  T14 T3  T2}
    {T9  T0  T11 T8  T13 T9  T8}
    {T10 T1  T12 T12 T2  T8  T7}
    {T11 T5  T13 T14 T1  T11 T6}
    {T13 T6  T2  T0  T7  T10 T12}
    {T14 T8  T3  T4  T6  T1  T11}
    {T0  T9  T7  T5  T9  T5  T10}
    {T1  T12 T10 T8  T0  T4  T9}
    {T2  T13 T11 T12 T14 T7  T8}
    {D  T3  T14 T13 T3  T6  D}
    {D  T4  T0  T1  T2  T5  D}
}

# Drain tracks in each column, left to right; the reference's drains go to the VGN track
set tracks {T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 B3 B2 B1 B0 VGN}
set ports {VSSA VGN T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 B3 B2 B1 B0}

proc unit {um} { return [expr {round($um * 200.0)}] }

proc rect {layer x1 y1 x2 y2} {
    box values [unit $x1] [unit $y1] [unit $x2] [unit $y2]
    paint $layer
}

# Places a cell with its origin at x, y
proc place {cell x y} {
    global origin
    lassign $origin($cell) ox oy
    box values [expr {[unit $x] + $ox}] [expr {[unit $y] + $oy}] [expr {[unit $x] + $ox}] [expr {[unit $y] + $oy}]
    getcell $cell
}

# getcell aligns a cell's lower-left corner, not its origin, with the box, so keep that corner
proc finish {cell} {
    global origin
    select top cell
    lassign [box values] llx lly
    set origin($cell) [list $llx $lly]
    select clear
}

drc off
snap internal
set device [sky130::sky130_fd_pr__nfet_01v8_defaults]

# Active finger: gate contact on top for the VGN strap, source taken down to the VSSA strap
load colmox_idac_unit -silent
box values 0 0 0 0
sky130::sky130_fd_pr__nfet_01v8_draw [dict merge $device \
    [list w $width l $length nf 1 guard 0 topc 1 botc 0]]
rect metal1 -5.22 -0.90 -4.99 -0.40
finish colmox_idac_unit

# Dummy finger: gate contact below, and gate, source and drain tied to the tap in local interconnect,
# so that the VGN strap can pass over it
load colmox_idac_dummy -silent
box values 0 0 0 0
sky130::sky130_fd_pr__nfet_01v8_draw [dict merge $device \
    [list w $width l $length nf 1 guard 0 topc 0 botc 1 viasrc 0 viadrn 0 viagate 0]]
rect locali -5.19 -1.00 5.19 0.485
finish colmox_idac_dummy

load colmox_idac_array -silent

set rows [expr {[llength $table] + 2}]
set columns [expr {[llength [lindex $table 0]] + 2}]
set right [expr {($columns - 1) * $pitch_x}]
set top [expr {($rows - 1) * $pitch_y}]

# Fingers, with the ring of dummies
for {set row 0} {$row < $rows} {incr row} {
    for {set column 0} {$column < $columns} {incr column} {
        set name D
        if {$row > 0 && $row < $rows - 1 && $column > 0 && $column < $columns - 1} {
            set name [lindex $table [expr {$rows - 2 - $row}] [expr {$column - 1}]]
        }
        set x [expr {$column * $pitch_x}]
        set y [expr {$row * $pitch_y}]
        if {$name eq "D"} {
            place colmox_idac_dummy $x $y
            continue
        }
        if {$name eq "R"} { set name VGN }
        set index [lsearch -exact $tracks $name]
        if {$index < 0} { error "no track for $name" }

        # drain stub to its own track, kept low to stay away from the VGN strap
        set track [expr {$x - 4.66 + 0.48 * $index}]
        place colmox_idac_unit $x $y
        rect metal1 [expr {$track - 0.16}] [expr {$y - 0.465}] [expr {$x + 5.22}] [expr {$y + 0.0}]
        rect via1 [expr {$track - 0.13}] [expr {$y - 0.33}] [expr {$track + 0.13}] [expr {$y - 0.07}]
        set used($name,$column) 1
    }
}

# Row straps and substrate taps. VGN stays off the ring, which would only add to its capacitance.
for {set row 0} {$row < $rows} {incr row} {
    set y [expr {$row * $pitch_y}]
    if {$row > 0 && $row < $rows - 1} {
        rect metal1 [expr {$pitch_x - 5.25}] [expr {$y + 0.30}] [expr {$right - $pitch_x + 5.25}] [expr {$y + 0.62}]
    }
    rect metal1 -6.40 [expr {$y - 1.13}] [expr {$right + 6.40}] [expr {$y - 0.81}]
    rect psd -6.30 [expr {$y - 1.16}] [expr {$right + 6.30}] [expr {$y - 0.78}]
    rect locali -6.26 [expr {$y - 1.085}] [expr {$right + 6.26}] [expr {$y - 0.855}]
    rect psc -6.18 [expr {$y - 1.055}] [expr {$right + 6.18}] [expr {$y - 0.885}]
    rect viali -6.18 [expr {$y - 1.055}] [expr {$right + 6.18}] [expr {$y - 0.885}]
}

# VSSA spines at both sides
rect metal1 -6.40 -1.13 -5.60 [expr {$top - 0.81}]
rect metal1 [expr {$right + 5.60}] -1.13 [expr {$right + 6.40}] [expr {$top - 0.81}]

# Tracks down to the edge bus, one metal3 line a net. A net has a track only over the columns that
# hold its fingers, which keeps the coupling to VGN down.
set bus_pitch 0.8
set ntracks [llength $tracks]
for {set index 0} {$index < $ntracks} {incr index} {
    set bus [expr {-2.0 - $bus_pitch * $index}]
    set net [lindex $tracks $index]
    for {set column 1} {$column < $columns - 1} {incr column} {
        if {![info exists used($net,$column)]} { continue }
        set track [expr {$column * $pitch_x - 4.66 + 0.48 * $index}]
        rect metal2 [expr {$track - 0.16}] [expr {$bus - 0.25}] [expr {$track + 0.16}] [expr {$top - $pitch_y + 0.62}]
        rect via2 [expr {$track - 0.14}] [expr {$bus - 0.14}] [expr {$track + 0.14}] [expr {$bus + 0.14}]
        if {$net eq "VGN"} {
            for {set row 1} {$row < $rows - 1} {incr row} {
                set y [expr {$row * $pitch_y}]
                rect via1 [expr {$track - 0.13}] [expr {$y + 0.33}] [expr {$track + 0.13}] [expr {$y + 0.59}]
            }
        }
    }
    rect metal3 -6.40 [expr {$bus - 0.2}] [expr {$right + 6.40}] [expr {$bus + 0.2}]
}

# Port labels on metal
set number 0
foreach port $ports {
    incr number
    if {$port eq "VSSA"} {
        box values [unit -6.40] [unit 0.0] [unit -5.60] [unit 0.8]
        label VSSA c metal1
    } else {
        set bus [expr {-2.0 - $bus_pitch * [lsearch -exact $tracks $port]}]
        box values [unit -6.40] [unit [expr {$bus - 0.2}]] [unit -5.60] [unit [expr {$bus + 0.2}]]
        label $port c metal3
    }
    port make $number
}

# Check and write
select top cell
drc on
drc check
drc catchup
set errors [drc list count total]
puts "colmox_idac_array: [llength $table] x [llength [lindex $table 0]] table, Magic DRC errors: $errors"
file delete $out
if {$errors == 0} {
    file mkdir [file dirname $out]
    gds write $out
}
quit -noprompt
