# t8_cell drawing
#
# Run from the project's root to write layout/t8_cell.mag:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/t8_cell.tcl

# cell pitch and rows, in nm
set WIDTH 5950
set HEIGHT 1600
set MIDDLE 800
set LOWER_GATE 400
set UPPER_GATE 1200
set WWL_TRACK 700
set RWL_TRACK 1100

# diffusion columns (left edge, width)
set READ {300 840}
set LEFT_N {1930 420}
set LEFT_P {2870 420}
set RIGHT_P {4310 420}
set RIGHT_N {5250 420}

# poly contacts
set RWL_CONTACT [list 0 $UPPER_GATE]
set WWL_LEFT [list 1650 $UPPER_GATE]
set WWL_RIGHT [list $WIDTH $LOWER_GATE]
set Q_CONTACT [list 3600 $UPPER_GATE]
set QB_CONTACT [list 4000 $LOWER_GATE]

# vertical metal-2 lines
set RBL_X 720
set VSS_LEFT_X 1430
set WBL_X 2140
set VDD_LEFT_X 3080
set VDD_RIGHT_X 4520
set WBLB_X 5460
set VSS_RIGHT_X $WIDTH

set NWELL {2690 4910}
set CUT 170
set VIA 260
set PAD 320
set LINE 260
set SHORT_L 150
set LONG_L 350
set ENDCAP 130
set HALF [expr {$CUT / 2}]

proc centre {column} {
    return [expr {[lindex $column 0] + [lindex $column 1] / 2}]
}

proc right {column} {
    return [expr {[lindex $column 0] + [lindex $column 1]}]
}

# convert nm to Magic's internal units of 5 nm
proc internal {values} {
    set converted {}
    foreach value $values {
        if {$value % 5 != 0} {
            error "$value nm is off the 5 nm grid"
        }
        lappend converted [expr {$value / 5}]
    }
    return $converted
}

proc rect {type x1 y1 x2 y2} {
    box values {*}[internal [list $x1 $y1 $x2 $y2]]
    paint $type
}

proc square {type x y size_x {size_y ""}} {
    if {$size_y eq ""} {
        set size_y $size_x
    }
    set dx [expr {$size_x / 2}]
    set dy [expr {$size_y / 2}]
    rect $type [expr {$x - $dx}] [expr {$y - $dy}] [expr {$x + $dx}] [expr {$y + $dy}]
}

# Magic cuts every contact type on GDS output, so no cut is painted.
proc diff_contact {type x y} {
    global CUT
    square locali $x $y $CUT [expr {$CUT + 160}]
    square $type $x $y $CUT
}

proc poly_contact {x y} {
    global CUT
    square poly $x $y [expr {$CUT + 160}] [expr {$CUT + 100}]
    square locali $x $y $CUT [expr {$CUT + 160}]
    square polycont $x $y $CUT
}

proc up_to_met1 {x y {pad 1}} {
    global CUT PAD
    if {$pad} {
        square metal1 $x $y $PAD
    }
    square viali $x $y $CUT
}

proc up_to_met2 {x y} {
    global VIA
    up_to_met1 $x $y
    square via1 $x $y $VIA
}

# start the cell
cellname rename (UNNAMED) t8_cell
units internal

# n-well, painted first so the p columns land in it
rect nwell [lindex $NWELL 0] -325 [lindex $NWELL 1] [expr {$HEIGHT + 325}]

# diffusion columns, p columns only as far as the storage node
set extend [expr {$HALF + 60}]
foreach column [list $READ $LEFT_N $RIGHT_N] {
    rect ndiff [lindex $column 0] -$extend [right $column] [expr {$HEIGHT + $extend}]
}
rect pdiff [lindex $LEFT_P 0] -$extend [right $LEFT_P] [expr {$MIDDLE + $extend}]
rect pdiff [lindex $RIGHT_P 0] [expr {$MIDDLE - $extend}] [right $RIGHT_P] [expr {$HEIGHT + $extend}]

# left inverter gate (QB): NRD, ND0, PL0
set short [expr {$SHORT_L / 2}]
set long [expr {$LONG_L / 2}]
set wide_start [expr {[lindex $LEFT_P 0] - $ENDCAP}]
rect poly [expr {[lindex $READ 0] - $ENDCAP}] [expr {$LOWER_GATE - $short}] \
    $wide_start [expr {$LOWER_GATE + $short}]
rect poly $wide_start [expr {$LOWER_GATE - $long}] \
    [expr {[lindex $QB_CONTACT 0] + 165}] [expr {$LOWER_GATE + $long}]

# right inverter gate (Q): PL1, ND1
set wide_end [expr {[right $RIGHT_P] + $ENDCAP}]
rect poly [expr {[lindex $Q_CONTACT 0] - 165}] [expr {$UPPER_GATE - $long}] \
    $wide_end [expr {$UPPER_GATE + $long}]
rect poly $wide_end [expr {$UPPER_GATE - $short}] \
    [expr {[right $RIGHT_N] + $ENDCAP}] [expr {$UPPER_GATE + $short}]

# access gates (WWL) and read access gate (RWL)
rect poly [lindex $WWL_LEFT 0] [expr {$UPPER_GATE - $short}] \
    [expr {[right $LEFT_N] + $ENDCAP}] [expr {$UPPER_GATE + $short}]
rect poly [expr {[lindex $RIGHT_N 0] - $ENDCAP}] [expr {$LOWER_GATE - $short}] \
    [lindex $WWL_RIGHT 0] [expr {$LOWER_GATE + $short}]
rect poly [lindex $RWL_CONTACT 0] [expr {$UPPER_GATE - $short}] \
    [expr {[right $READ] + $ENDCAP}] [expr {$UPPER_GATE + $short}]
foreach contact [list $RWL_CONTACT $WWL_LEFT $WWL_RIGHT $Q_CONTACT $QB_CONTACT] {
    poly_contact {*}$contact
}

# boundary contacts, each shared with the mirrored row
foreach {type column} [list ndc $READ ndc $LEFT_N pdc $LEFT_P ndc $RIGHT_N] {
    diff_contact $type [centre $column] 0
}
foreach {type column} [list ndc $READ ndc $LEFT_N pdc $RIGHT_P ndc $RIGHT_N] {
    diff_contact $type [centre $column] $HEIGHT
}

# storage node contacts
foreach {type column} [list ndc $LEFT_N pdc $LEFT_P pdc $RIGHT_P ndc $RIGHT_N] {
    diff_contact $type [centre $column] $MIDDLE
}

# cross-coupling in local interconnect
set q_x [lindex $Q_CONTACT 0]
set qb_x [lindex $QB_CONTACT 0]
rect locali [expr {[centre $LEFT_N] - $HALF - 80}] [expr {$MIDDLE - $HALF}] \
    [expr {$q_x + $HALF}] [expr {$MIDDLE + $HALF}]
rect locali [expr {$q_x - $HALF}] [expr {$MIDDLE - $HALF}] \
    [expr {$q_x + $HALF}] [expr {$UPPER_GATE + $HALF + 80}]
rect locali [expr {$qb_x - $HALF}] [expr {$MIDDLE - $HALF}] \
    [expr {[centre $RIGHT_N] + $HALF + 80}] [expr {$MIDDLE + $HALF}]
rect locali [expr {$qb_x - $HALF}] [expr {$LOWER_GATE - $HALF - 80}] \
    [expr {$qb_x + $HALF}] [expr {$MIDDLE + $HALF}]

# ground straps in local interconnect
rect locali [expr {[centre $READ] - $HALF - 80}] -$HALF \
    [expr {[centre $LEFT_N] + $HALF + 80}] $HALF
rect locali [expr {[centre $RIGHT_N] - $HALF - 80}] [expr {$HEIGHT - $HALF}] \
    $WIDTH [expr {$HEIGHT + $HALF}]

# wordline stubs down or up to the metal-1 tracks
set x [lindex $WWL_LEFT 0]
rect locali [expr {$x - $HALF}] [expr {$WWL_TRACK - $HALF}] \
    [expr {$x + $HALF}] [expr {$UPPER_GATE + $HALF + 80}]
set x [lindex $WWL_RIGHT 0]
rect locali [expr {$x - $HALF}] [expr {$LOWER_GATE - $HALF - 80}] \
    [expr {$x + $HALF}] [expr {$WWL_TRACK + $HALF}]
set x [lindex $RWL_CONTACT 0]
rect locali [expr {$x - $HALF}] [expr {$RWL_TRACK - $HALF}] \
    [expr {$x + $HALF}] [expr {$UPPER_GATE + $HALF + 80}]

# wordline tracks in metal 1
set track [expr {($CUT + 60) / 2}]
rect metal1 -200 [expr {$WWL_TRACK - $track}] [expr {$WIDTH + 200}] [expr {$WWL_TRACK + $track}]
rect metal1 -200 [expr {$RWL_TRACK - $track}] [expr {$WIDTH + 200}] [expr {$RWL_TRACK + $track}]
up_to_met1 [lindex $WWL_LEFT 0] $WWL_TRACK 0
up_to_met1 [lindex $WWL_RIGHT 0] $WWL_TRACK 0
up_to_met1 [lindex $RWL_CONTACT 0] $RWL_TRACK 0

# bitlines and supplies in metal 2
foreach x [list $RBL_X $VSS_LEFT_X $WBL_X $VDD_LEFT_X $VDD_RIGHT_X $WBLB_X $VSS_RIGHT_X] {
    rect metal2 [expr {$x - $LINE / 2}] [expr {-$PAD / 2}] \
        [expr {$x + $LINE / 2}] [expr {$HEIGHT + $PAD / 2}]
}
foreach {x y} [list $RBL_X $HEIGHT $WBL_X $HEIGHT $VDD_RIGHT_X $HEIGHT $VSS_RIGHT_X $HEIGHT \
                   $VSS_LEFT_X 0 $VDD_LEFT_X 0 $WBLB_X 0] {
    up_to_met2 $x $y
}

# implants out to the cell's edges
# Magic grows the implants only 0.125 um round the diffusion, which would leave gaps of
# 0.31 um and 0.35 um to the mirrored neighbours (nsdm.1 asks 0.38 um). The implants are
# therefore carried to the cell's edges as mask hints, which Magic adds on GDS output.
set low -300
set high [expr {$HEIGHT + 300}]
lassign $NWELL well_left well_right
property MASKHINTS_NSDM {*}[internal [list 0 $low $well_left $high $well_right $low $WIDTH $high]]
property MASKHINTS_PSDM {*}[internal [list $well_left $low $well_right $high]]

# save, marking the file as typed out here
# The timestamp is fixed, so that the file changes only when the drawing does.
select top cell
save layout/t8_cell.mag
set file [open layout/t8_cell.mag r]
set lines [split [read -nonewline $file] "\n"]
close $file
set file [open layout/t8_cell.mag w]
puts $file [lindex $lines 0]
puts $file "# Typed out by layout/t8_cell.tcl: edit the script, not this file."
foreach line [lrange $lines 1 end] {
    if {[string match "timestamp *" $line]} {
        set line "timestamp 0"
    }
    puts $file $line
}
close $file
puts "wrote layout/t8_cell.mag"
quit -noprompt
