# WAVSTI integrator 1 layout

# Every cell is a row of kit devices under a channel of metal3 tracks, one
# track a net. Device pins rise to their track on metal2 and MIM plates drop
# to it on metal4, so no two nets share a wire layer where they cross.

# generated devices are written to build/layout/gen, the cells one above
file mkdir build/layout/gen
cd build/layout/gen
units internal
snap internal
drc off
cellname rename (UNNAMED) int1_scratch

# micrometres to internal units (5 nm)
proc u {x} { return [expr {round($x * 200.0)}] }

proc rect {layer x1 y1 x2 y2} {
    box [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
    paint $layer
}

# square contact centred on a point, with both metals around it
proc via {type x y size pad lower upper} {
    set h [expr {[u $pad] / 2}]
    rect $lower [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    rect $upper [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    set h [expr {[u $size] / 2}]
    rect $type [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# Generate a kit device once and read back its contacts, in its own
# coordinates, from the saved cell.
array set generated {}
proc generate {gencell params} {
    global generated
    set key "$gencell $params"
    if {[info exists generated($key)]} { return $generated($key) }
    box 0 0 0 0
    set inst [magic::gencell_create $gencell sky130 $params]
    set def [instance list celldef $inst]
    select cell $inst
    set bbox [box values]
    writeall force $def
    delete
    select clear
    set layers {}
    set layer ""
    set file [open $def.mag]
    foreach line [split [read $file] \n] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {[regexp {^string FIXED_BBOX (\S+) (\S+) (\S+) (\S+)} $line -> x1 y1 x2 y2]} {
            set fixed [list $x1 $y1 $x2 $y2]
        }
        if {[regexp {^rect (\S+) (\S+) (\S+) (\S+)} $line -> x1 y1 x2 y2]} {
            lappend shapes($layer) [list $x1 $y1 $x2 $y2]
        }
    }
    close $file
    # bbox of the placed instance, relative to its origin at the fixed box
    set ox [expr {-[lindex $fixed 0]}]
    set oy [expr {-[lindex $fixed 1]}]
    set outline [list [expr {[lindex $bbox 0] - $ox}] [expr {[lindex $bbox 1] - $oy}] \
        [expr {[lindex $bbox 2] - $ox}] [expr {[lindex $bbox 3] - $oy}]]
    set record [list def $def fixed $fixed outline $outline]
    foreach layer {viali xpolycontact via3 mimcapcontact} {
        if {[info exists shapes($layer)]} { lappend record $layer $shapes($layer) }
    }
    set generated($key) $record
    return $record
}

set portinfo {}
set leaves {}

# place a generated device with its origin at x y, rotated 0 or 180
proc place {record name x y {orient 0}} {
    set fixed [dict get $record fixed]
    if {$orient == 0} {
        box [expr {$x + [lindex $fixed 0]}] [expr {$y + [lindex $fixed 1]}] \
            [expr {$x + [lindex $fixed 0]}] [expr {$y + [lindex $fixed 1]}]
    } else {
        box [expr {$x - [lindex $fixed 2]}] [expr {$y - [lindex $fixed 3]}] \
            [expr {$x - [lindex $fixed 2]}] [expr {$y - [lindex $fixed 3]}]
    }
    getcell [dict get $record def] $orient
    identify $name
    select clear
}

proc centre {r} {
    list [expr {([lindex $r 0] + [lindex $r 2]) / 2}] [expr {([lindex $r 1] + [lindex $r 3]) / 2}]
}

# ---- channel bookkeeping ----

# pins: net -> list of {x kind y}; kinds m2 (via1 at y, metal2 up),
# m4 (metal4 from y to the track)
proc reset_channel {} {
    global pins tracks
    array unset pins
    array set pins {}
    set tracks {}
}

# height of the channel, empty tracks included
proc height {{order {}}} {
    global tracks
    return [expr {([llength $tracks] + [llength [lsearch -all $order -]]) * [u 1.0]}]
}

proc pin {net kind x y {side 1}} {
    global pins tracks
    lappend pins($net) [list $x $kind $y $side]
    if {[lsearch -exact $tracks $net] < 0} { lappend tracks $net }
}

# Draw the tracks from y0 up at 1 um pitch, each over its pins' span, ports
# carried on to the cell's right edge; return the channel's top. Nets in
# order take the lowest tracks, and each - there leaves one track empty.
proc route {y0 ports right {order {}}} {
    global pins tracks trackof portinfo
    set tracks [concat [lmap net $order { if {$net ni $tracks && $net ne "-"} continue; set net }] \
        [lmap net $tracks { if {$net in $order} continue; set net }]]
    set pitch [u 1.0]
    set half [u 0.2]
    set index 0
    foreach net $tracks {
        set ty [expr {$y0 + $index * $pitch}]
        incr index
        if {$net eq "-"} continue
        set trackof($net) $ty
        set low 1e12
        set high -1e12
        foreach p $pins($net) {
            lassign $p x kind y side
            set low [expr {min($low, $x)}]
            set high [expr {max($high, $x)}]
            if {$kind eq "m2"} {
                # pads reach past the cut on one side, away from the neighbour
                set a [expr {$side < 0 ? [u 0.16] : [u 0.13]}]
                set b [expr {$side < 0 ? [u 0.13] : [u 0.16]}]
                rect metal1 [expr {$x - $a}] [expr {$y - [u 0.16]}] [expr {$x + $b}] [expr {$y + [u 0.16]}]
                rect metal2 [expr {$x - $a}] [expr {$y - [u 0.16]}] [expr {$x + $b}] $ty
                rect via1 [expr {$x - [u 0.13]}] [expr {$y - [u 0.13]}] [expr {$x + [u 0.13]}] [expr {$y + [u 0.13]}]
                set a [expr {$side < 0 ? [u 0.185] : [u 0.14]}]
                set b [expr {$side < 0 ? [u 0.14] : [u 0.185]}]
                set c [expr {$x + ($side < 0 ? -[u 0.015] : [u 0.015])}]
                rect metal2 [expr {$c - $a}] [expr {$ty - [u 0.185]}] [expr {$c + $b}] [expr {$ty + [u 0.185]}]
                rect via2 [expr {$c - [u 0.14]}] [expr {$ty - [u 0.14]}] [expr {$c + [u 0.14]}] [expr {$ty + [u 0.14]}]
            } else {
                set t [expr {$ty + ($y > $ty ? -$half : $half)}]
                rect metal4 [expr {$x - $half}] $y [expr {$x + $half}] $t
                via via3 $x $ty 0.32 0.4 metal3 metal4
            }
        }
        if {[lsearch -exact $ports $net] >= 0} {
            set high [expr {max($high, $right)}]
            dict set portinfo $net [list $high $ty]
            box [expr {$high - [u 0.4]}] [expr {$ty - $half}] $high [expr {$ty + $half}]
            label $net c metal3
            port make
        }
        rect metal3 [expr {$low - [u 0.3]}] [expr {$ty - $half}] [expr {$high + ($high == $right ? 0 : [u 0.3])}] [expr {$ty + $half}]
    }
    return [expr {$y0 + $index * $pitch}]
}

# ---- devices ----

# One finger of a MOSFET, or several in parallel. Pins: drain on the left
# stripe, source on the right, gate from the top pad jogged over the left
# side of the ring, body from the ring's right side.
set cursor 0
set lasttype ""
set wellbox {}
set devtop 0

# An NMOS whose body is not VSS sits in its own p-well inside a deep n-well.
# The p-well lies 0.4 um inside the n-well ring, which covers the deep
# n-well's edge from 0.4 um outside to 1.03 um inside.
set isolation [u 1.83]

proc isolated {well} {
    expr {[string index $well 0] eq "n" && ![string match *VSS $well]}
}

# one well over each run of PMOS on one body, so that no gap between them
# falls under the well spacing
proc flush_well {} {
    global lasttype wellbox
    if {$wellbox ne ""} {
        if {[string index $lasttype 0] eq "p"} {
            rect nwell {*}$wellbox
        } elseif {[isolated $lasttype]} {
            deep_well $wellbox
        }
    }
    set wellbox {}
}

# Draw the deep n-well under a box of devices, its n-well ring and one tap
# of the ring to VDD, and move the cursor past the ring.
proc deep_well {devices} {
    global cursor devtop isolation
    lassign $devices x1 y1 x2 y2
    set inner [expr {$isolation - [u 0.4]}]
    set deep [list [expr {$x1 - $inner}] [expr {$y1 - $inner}] [expr {$x2 + $inner}] [expr {$y2 + $inner}]]
    rect dnwell {*}$deep
    lassign $deep dx1 dy1 dx2 dy2
    set out [u 0.4]
    set in [u 1.03]
    rect nwell [expr {$dx1 - $out}] [expr {$dy1 - $out}] [expr {$dx1 + $in}] [expr {$dy2 + $out}]
    rect nwell [expr {$dx2 - $in}] [expr {$dy1 - $out}] [expr {$dx2 + $out}] [expr {$dy2 + $out}]
    rect nwell [expr {$dx1 - $out}] [expr {$dy1 - $out}] [expr {$dx2 + $out}] [expr {$dy1 + $in}]
    rect nwell [expr {$dx1 - $out}] [expr {$dy2 - $in}] [expr {$dx2 + $out}] [expr {$dy2 + $out}]

    # tie the ring to VDD at the middle of its right side
    set tx [expr {$dx2 - [u 0.3]}]
    set ty [expr {($dy1 + $dy2) / 2}]
    set h [u 0.205]
    via nsc $tx [expr {$ty - [u 0.25]}] 0.17 0.41 nsd locali
    rect locali [expr {$tx - $h}] [expr {$ty - [u 0.25] - $h}] [expr {$tx + $h}] [expr {$ty + [u 0.25] + $h}]
    via viali $tx [expr {$ty + [u 0.25]}] 0.17 0.41 locali metal1
    pin VDD m2 $tx [expr {$ty + [u 0.25]}]
    set cursor [expr {$dx2 + $out}]
    set devtop [expr {max($devtop, $dy2 + $out)}]
}

proc advance {outline type body gap} {
    global cursor lasttype wellbox devtop isolation
    set devtop [expr {max($devtop, [lindex $outline 3])}]
    set well $type$body
    set space [u 0.14]
    if {$lasttype ne $well} {
        flush_well
        set space [expr {$lasttype eq "" ? 0 : [u 1.5]}]
        if {$lasttype ne "" && [isolated $well]} { set space [expr {$space + $isolation}] }
    }
    set x [expr {$cursor + $space + [u $gap] - [lindex $outline 0]}]
    set cursor [expr {$x + [lindex $outline 2]}]
    set lasttype $well
    set box [list [expr {$x + [lindex $outline 0]}] [lindex $outline 1] $cursor [lindex $outline 3]]
    if {$wellbox eq ""} {
        set wellbox $box
    } else {
        set wellbox [list [lindex $wellbox 0] [expr {min([lindex $wellbox 1], [lindex $box 1])}] \
            $cursor [expr {max([lindex $wellbox 3], [lindex $box 3])}]]
    }
    return $x
}

proc mos {name type w l count nets {gap 0}} {
    lassign $nets d g s b
    set model [dict get {n sky130_fd_pr__nfet_01v8 nl sky130_fd_pr__nfet_01v8_lvt \
        p sky130_fd_pr__pfet_01v8 pl sky130_fd_pr__pfet_01v8_lvt} $type]
    set record [generate $model [list w $w l $l nf 1 botc 0 viagr 100 viagl 0 viagt 0 viagb 0]]
    set outline [dict get $record outline]
    set contacts [dict get $record viali]
    set ringx -1e12
    foreach c $contacts { set ringx [expr {max($ringx, [lindex [centre $c] 0])}] }
    for {set i 1} {$i <= $count} {incr i} {
        set x [advance $outline $type $b $gap]
        set gap 0
        set instance [expr {$count > 1 ? "${name}_$i" : $name}]
        place $record $instance $x 0
        set stripes {}
        set ring {}
        set pad {}
        foreach c $contacts {
            lassign [centre $c] cx cy
            if {$cx == $ringx} {
                lappend ring $c
            } elseif {$cy * 2 > [u $w]} {
                set pad $c
            } else {
                lappend stripes $c
            }
        }
        set stripes [lsort -integer -index 0 $stripes]
        set top [lindex [lindex $stripes 0] 3]
        pin $d m2 [expr {$x + [lindex [centre [lindex $stripes 0]] 0]}] [expr {$top - [u 0.13]}] -1
        pin $s m2 [expr {$x + [lindex [centre [lindex $stripes 1]] 0]}] [expr {$top - [u 0.13]}] 1
        set ringtop -1e12
        foreach c $ring { set ringtop [expr {max($ringtop, [lindex $c 3])}] }
        pin $b m2 [expr {$x + $ringx}] [expr {$ringtop - [u 0.13]}]
        lassign [centre $pad] px py
        set gx [expr {$x + [lindex $outline 0] + [u 0.265]}]
        rect metal1 [expr {$gx - [u 0.13]}] [expr {$py - [u 0.085]}] [expr {$x + $px}] [expr {$py + [u 0.085]}]
        pin $g m2 $gx $py -1
    }
}

# High-resistance poly, straight or in snaked segments. The 0.35 um
# generator draws no contact to metal1 at the ends, so one is added.
proc res {name variant w l segments nets {gap 0}} {
    lassign $nets a b body
    set record [generate sky130_fd_pr__res_high_po_$variant \
        [list w $w l [expr {$l / $segments}] nx $segments snake 1 viagr 100 viagl 0 viagt 0 viagb 0]]
    set x [advance [dict get $record outline] n $body $gap]
    place $record $name $x 0
    set ends [lsort -integer -index 0 [dict get $record xpolycontact]]
    if {$segments == 1} {
        set ends [lsort -integer -index 1 -decreasing [dict get $record xpolycontact]]
    }
    set outline [dict get $record outline]
    foreach c [list [lindex $ends 0] [lindex $ends end]] net [list $a $b] {
        lassign [centre $c] cx cy
        set cx [expr {$x + $cx}]
        set y1 [expr {[lindex $c 1] + [u 0.2]}]
        if {$variant eq "0p35"} {
            rect viali [expr {$cx - [u 0.085]}] $y1 [expr {$cx + [u 0.085]}] [expr {$y1 + [u 0.17]}]
        }
        rect metal1 [expr {$cx - [u 0.145]}] [expr {$y1 - [u 0.06]}] [expr {$cx + [u 0.145]}] [expr {$y1 + [u 1.0]}]
        if {$segments == 1 && $net eq $b} {
            # the lower end leaves sideways, clear of the upper end's via
            set px [expr {$x + [lindex $outline 0] + [u 0.265]}]
            rect metal1 $px [expr {$y1 + [u 0.7]}] $cx [expr {$y1 + [u 1.0]}]
            pin $net m2 $px [expr {$y1 + [u 0.85]}] -1
        } else {
            pin $net m2 $cx [expr {$y1 + [u 0.87]}]
        }
    }
    set ringx -1e12
    set ringtop -1e12
    foreach c [dict get $record viali] {
        set ringx [expr {max($ringx, [lindex [centre $c] 0])}]
    }
    foreach c [dict get $record viali] {
        if {[lindex [centre $c] 0] == $ringx} { set ringtop [expr {max($ringtop, [lindex $c 3])}] }
    }
    pin $body m2 [expr {$x + $ringx}] [expr {$ringtop - [u 0.13]}]
}

# One MIM unit with its origin at x y; plates drop (or rise, rotated) to the
# channel on metal4.
proc mim {name w top bottom x y {orient 0}} {
    set record [generate sky130_fd_pr__cap_mim_m3_1 [list w $w l $w]]
    place $record $name $x $y $orient
    set sign [expr {$orient == 0 ? 1 : -1}]
    set plate [lindex [dict get $record mimcapcontact] 0]
    set stub [lindex [dict get $record via3] 0]
    foreach r [list $plate $stub] net [list $top $bottom] {
        lassign [centre $r] cx cy
        if {$net eq ""} continue
        pin $net m4 [expr {$x + $sign * $cx}] [expr {$y + $sign * ([lindex $r 1] + [u 0.2])}]
    }
    return $record
}

# a dummy unit: both plates joined on metal4, so that LVS drops it
proc dummy {name w x y} {
    set record [generate sky130_fd_pr__cap_mim_m3_1 [list w $w l $w]]
    place $record $name $x $y
    set plate [lindex [dict get $record mimcapcontact] 0]
    set stub [lindex [dict get $record via3] 0]
    lassign [centre $plate] cx cy
    rect metal4 [expr {$x + $cx}] [expr {$y + $cy - [u 0.5]}] [expr {$x + [lindex $stub 2]}] [expr {$y + $cy + [u 0.5]}]
    return [list [expr {$x + [lindex $stub 0]}] [expr {$y + [lindex $stub 1]}] [expr {$x + [lindex $stub 2]}] [expr {$y + [lindex $stub 3]}]]
}

proc begin {cell} {
    global cursor lasttype devtop wellbox
    load $cell
    select top cell
    erase *
    reset_channel
    set cursor 0
    set lasttype ""
    set wellbox {}
    set devtop 0
}

# a row of MIM units above the channel, left to right, 3 um apart; each
# entry is name, side, top plate net, bottom plate net
proc mimrow {y units} {
    set x 0
    foreach {name w top bottom} $units {
        set record [generate sky130_fd_pr__cap_mim_m3_1 [list w $w l $w]]
        set half [expr {[u $w] / 2 + [u 0.95]}]
        set x [expr {$x + $half}]
        mim $name $w $top $bottom $x [expr {$y + [u $w] / 2 + [u 0.2]}]
        set x [expr {$x + $half + [u 3.0]}]
    }
}

proc finish {cell} {
    global portinfo leaves
    select top cell
    dict set leaves $cell [list [box values] $portinfo]
    set portinfo {}
    property FIXED_BBOX [box values]
    cd ..
    save $cell
    cd gen
}

# ---- capacitor and switch array ----

begin wavsti_int1_array

# switches, sampling and transfer
mos xcstopcmp n 4 0.15 1 {cstopp P1E VCMI VSS}
mos xcstopcmn n 4 0.15 1 {cstopn P1E VCMI VSS}
mos xcstopvgp n 8 0.15 1 {cstopp P2 VGP VSS}
mos xcstopvgn n 8 0.15 1 {cstopn P2 VGN VSS}
mos xcsvcmp n 4 0.15 1 {CSBOTP GATEP2 VCM VSS}
mos xcsvcmn n 4 0.15 1 {CSBOTN GATEP2 VCM VSS}

# switches, DAC
mos xcdtopcmp n 1 0.15 1 {cdtopp P3E VCMI VSS}
mos xcdtopcmn n 1 0.15 1 {cdtopn P3E VCMI VSS}
mos xrefnp n 1 0.15 1 {cdbotp P3DN VREFN VSS}
mos xrefnn n 1 0.15 1 {cdbotn P3DP VREFN VSS}
mos xcdvcmp n 2 0.15 1 {cdbotp GATEP4 VCM VSS}
mos xcdvcmn n 2 0.15 1 {cdbotn GATEP4 VCM VSS}
mos xcdtopvgn n 8 0.15 1 {cdtopp P4 VGN VSS}
mos xcdtopvgp n 8 0.15 1 {cdtopn P4 VGP VSS}

# reset and inverters
mos xrstvgp n 2 0.15 1 {VGP RST VCMI VSS}
mos xrstvgn n 2 0.15 1 {VGN RST VCMI VSS}
mos xp3dpbn n 0.5 0.15 1 {p3dpb P3DP VSS VSS}
mos xp3dnbn n 0.5 0.15 1 {p3dnb P3DN VSS VSS}
mos xrstbn n 0.5 0.15 1 {rstb RST VSS VSS}
mos xp3dpbp p 1 0.15 1 {p3dpb P3DP VDD VDD}
mos xp3dnbp p 1 0.15 1 {p3dnb P3DN VDD VDD}
mos xrstbp p 1 0.15 1 {rstb RST VDD VDD}
mos xrefpp pl 4 0.35 1 {cdbotp p3dpb VREFP VDD}
mos xrefpn pl 4 0.35 1 {cdbotn p3dnb VREFP VDD}
mos xrstout pl 4 0.35 1 {OUTP rstb OUTN VDD}
flush_well

# Units in two rows of 15, the lower row the upper one turned half a turn
# with P and N exchanged. CS and CF of one side share their centroid; each
# 7-unit group sits 1/14 of the rows' spacing off the array's centre.
set pitchx [u 12.0]
set pitchy [u 11.0]
set channel [expr {[u 6.0]}]
# Plates that swing with the input or the DAC are kept off the top plates
# by quiet nets, because 10 fF between a CD bottom plate and the other
# side's CD top plate moved the mean code by 1.3 % of full scale.
set order {OUTP - VGP - VGN - OUTN - VSS cstopp VCMI cstopn - cdtopp VDD cdtopn VCM CSBOTP VREFP CSBOTN - cdbotp VREFN cdbotn -}
set height [height $order]
set rowa [expr {$channel + $height + [u 6.0]}]
set rowb [expr {$channel - [u 6.0]}]
set groups {fp sp fn sn sp fp sn dp fn fp sp fn sn sp fp}
set other {fp fn fn fp sp sn sn sp dp dn}
set plates {fp {VGP OUTP} fn {VGN OUTN} sp {cstopp CSBOTP} sn {cstopn CSBOTN} dp {cdtopp cdbotp} dn {cdtopn cdbotn}}
set count [dict create]
for {set c 0} {$c < 15} {incr c} {
    set x [expr {-[u 12.0] - (15 - $c) * $pitchx}]
    set upper [lindex $groups $c]
    set lower [dict get $other [lindex $groups [expr {14 - $c}]]]
    foreach group [list $upper $lower] y [list $rowa $rowb] orient {0 180} {
        dict incr count $group
        mim xc${group}[dict get $count $group] 8.3 {*}[dict get $plates $group] $x $y $orient
    }
}

# dummy ring, tied to VSS
set left [expr {-[u 12.0] - 16 * $pitchx}]
set right [expr {-[u 12.0]}]
set top [expr {$rowa + $pitchy}]
set bottom [expr {$rowb - $pitchy}]
for {set c -1} {$c <= 15} {incr c} {
    set x [expr {-[u 12.0] - (15 - $c) * $pitchx}]
    dummy xdummyt[expr {$c + 1}] 8.3 $x $top
    dummy xdummyb[expr {$c + 1}] 8.3 $x $bottom
}
foreach x [list $left $right] side {l r} {
    dummy xdummy${side}a 8.3 $x $rowa
    dummy xdummy${side}b 8.3 $x $rowb
}
set record [generate sky130_fd_pr__cap_mim_m3_1 {w 8.3 l 8.3}]
lassign [centre [lindex [dict get $record mimcapcontact] 0]] cx cy
foreach y [list $top $bottom] {
    rect metal4 [expr {$left + $cx}] [expr {$y - [u 0.5]}] [expr {$right + $cx}] [expr {$y + [u 0.5]}]
}
foreach x [list $left $right] {
    rect metal4 [expr {$x + $cx - [u 0.5]}] $bottom [expr {$x + $cx + [u 0.5]}] $top
}
pin VSS m4 [expr {$left + $cx}] $rowa

# Each virtual ground lies beside the other and beside the output that its
# CF faces, with empty tracks between, so that both sides couple alike and
# only to each other.
route $channel {VGP VGN OUTP OUTN CSBOTP CSBOTN VREFP VREFN VCM VCMI P1E P2 P3E P3DP P3DN P4 GATEP2 GATEP4 RST VDD VSS} \
    [expr {$cursor + [u 2.0]}] $order
finish wavsti_int1_array


# ---- OTA1 ----

begin wavsti_ota1

# Second-stage sources, tail and input pair, interleaved about the pair's
# centre so that each matched pair shares its centroid. The drains of the
# pair and of the second-stage PMOS take the stripe away from the gate's stub,
# because beside the stub the output's stripe rises further on the OUTP side
# and coupled it 8 fF more than OUTN to the control node.
foreach {name net} {xtrimp OUTP xtrimn OUTN xtrimn OUTN xtrimp OUTP xtrimp OUTP xtrimn OUTN xtrimn OUTN xtrimp OUTP} {
    incr unit($name)
    mos ${name}_$unit($name) pl 8 1 1 [list VDD CMFB $net VDD]
}
foreach {name net} {xfixedp OUTP xfixedn OUTN xfixedn OUTN xfixedp OUTP xfixedp OUTP xfixedn OUTN xfixedn OUTN xfixedp OUTP} {
    incr unit($name)
    mos ${name}_$unit($name) pl 9.25 1 1 [list VDD CMFB $net VDD]
}
foreach i {1 2 3 4} { mos xtail_$i pl 12 1 1 {source PBIAS VDD VDD} }
foreach {name drain gate} {xinp firstp INP xinn firstn INN xinn firstn INN xinp firstp INP} {
    incr unit($name)
    mos ${name}_$unit($name) pl 10 1 1 [list source $gate $drain VDD]
}
mos xmirp pl 8 1 1 {PBIAS PBIAS VDD VDD}
foreach {name drain gate} {xinp firstp INP xinn firstn INN xinn firstn INN xinp firstp INP} {
    incr unit($name)
    mos ${name}_$unit($name) pl 10 1 1 [list source $gate $drain VDD]
}
foreach i {5 6 7 8} { mos xtail_$i pl 12 1 1 {source PBIAS VDD VDD} }
foreach {name net} {xfixedp OUTP xfixedn OUTN xfixedn OUTN xfixedp OUTP xfixedp OUTP xfixedn OUTN xfixedn OUTN xfixedp OUTP} {
    incr unit($name)
    mos ${name}_$unit($name) pl 9.25 1 1 [list VDD CMFB $net VDD]
}
foreach {name net} {xtrimp OUTP xtrimn OUTN xtrimn OUTN xtrimp OUTP xtrimp OUTP xtrimn OUTN xtrimn OUTN xtrimp OUTP} {
    incr unit($name)
    mos ${name}_$unit($name) pl 8 1 1 [list VDD CMFB $net VDD]
}
mos xrefp pl 2 2 1 {refn PB VDD VDD}

# first-stage short in reset
mos xrstfirst n 1 0.15 1 {firstp RST firstn VSS}

# local bias mirror
mos xrefn n 2 1 1 {refn refn VSS VSS}
mos xmirn n 2 1 1 {PBIAS refn VSS VSS}

# first-stage loads and second-stage drivers, interleaved
foreach {name drain gate} {xdrivep OUTP firstp xdriven OUTN firstn xdriven OUTN firstn xdrivep OUTP firstp
        xdrivep OUTP firstp xdriven OUTN firstn xloadp firstp loadgate xloadn firstn loadgate
        xloadn firstn loadgate xloadp firstp loadgate xdriven OUTN firstn xdrivep OUTP firstp
        xdrivep OUTP firstp xdriven OUTN firstn xdriven OUTN firstn xdrivep OUTP firstp} {
    incr unit($name)
    mos ${name}_$unit($name) nl 10 1 1 [list $drain $gate VSS VSS]
}
flush_well

# common-mode sense and Miller zero resistors
res xsensep 0p35 0.35 460 20 {firstp loadgate VSS}
res xsensen 0p35 0.35 460 20 {firstn loadgate VSS}
res xzerop 0p69 0.69 2.76 1 {firstp millerp VSS} 1.0
res xzeron 0p69 0.69 2.76 1 {firstn millern VSS} 1.0

set channel [expr {$devtop + [u 1.5]}]
# The control node's track lies between quiet ones and away from OUTP, so
# that both outputs couple to it alike.
set order {OUTN - INP - INN - OUTP - VSS source VDD CMFB PBIAS}
set top [expr {$channel + [height $order] + [u 2.0]}]
mimrow $top {xmillerp 22 millerp OUTP xleadp 5 firstp loadgate xleadn 5 firstn loadgate xmillern 22 millern OUTN}
# the inputs and outputs as the array's virtual grounds and outputs
route $channel {INP INN OUTP OUTN CMFB PBIAS PB RST VDD VSS} [expr {$cursor + [u 2.0]}] $order
finish wavsti_ota1


# ---- common-mode feedback of OTA1 ----

begin wavsti_cmfb1

# switches, each side mirrored about the middle
mos xrstcmfb pl 1 0.35 1 {CMFB rstb PBIAS VDD}
mos xrstoutp pl 16 0.35 1 {OUTP rstb VCM VDD}
mos xctrlp pl 2 0.35 1 {swctrlp p1eb CMFB VDD}
mos xrefpbp pl 2 0.35 1 {swctrlp refreshb PBIAS VDD}
mos xrefvcmp pl 2 0.35 1 {swoutp refreshb VCM VDD}
mos xoutpp pl 4 0.35 1 {swoutp p1b OUTP VDD}
mos xoutnp pl 4 0.35 1 {swoutn p1b OUTN VDD}
mos xrefvcmn pl 2 0.35 1 {swoutn refreshb VCM VDD}
mos xrefpbn pl 2 0.35 1 {swctrln refreshb PBIAS VDD}
mos xctrln pl 2 0.35 1 {swctrln p1eb CMFB VDD}
mos xrstoutn pl 16 0.35 1 {OUTN rstb VCM VDD}

# phase logic
mos xp1bp p 1 0.15 1 {p1b P1 VDD VDD}
mos xp1ebp p 1 0.15 1 {p1eb P1E VDD VDD}
mos xrefreshp1 p 1 0.15 1 {refreshmid P2 VDD VDD}
mos xrefreshp2 p 1 0.15 1 {refreshb RST refreshmid VDD}
mos xrstbp p 1 0.15 1 {rstb RST VDD VDD}
mos xp1bn n 0.5 0.15 1 {p1b P1 VSS VSS}
mos xp1ebn n 0.5 0.15 1 {p1eb P1E VSS VSS}
mos xrefreshn1 n 0.5 0.15 1 {refreshb P2 VSS VSS}
mos xrefreshn2 n 0.5 0.15 1 {refreshb RST VSS VSS}
mos xrstbn n 0.5 0.15 1 {rstb RST VSS VSS}
mos xoutpn n 1 0.15 1 {swoutp P1 OUTP VSS}
mos xoutnn n 1 0.15 1 {swoutn P1 OUTN VSS}
flush_well

set channel [expr {$devtop + [u 1.5]}]
set order {OUTP - CMFB - OUTN}
set top [expr {$channel + [height $order] + [u 2.0]}]
mimrow $top {xsensecp 14 CMFB OUTP xswitchcp 14 swctrlp swoutp xswitchcn 14 swctrln swoutn xsensecn 14 CMFB OUTN}
route $channel {OUTP OUTN CMFB VCM PBIAS P1 P1E P2 RST VDD VSS} [expr {$cursor + [u 2.0]}] $order
finish wavsti_cmfb1


# ---- bootstrapped switch and gate booster ----

# These two cells follow ip/switches.spice device by device, PMOS first,
# grouped by body, then NMOS; their MIM unit sits above the channel.
proc switchcell {cell} {
    set file [open ../../../ip/switches.spice]
    set text [read $file]
    close $file
    set start [string first "\n.subckt $cell " $text]
    set body [string range $text $start [string first "\n.ends" $text $start]]
    set ports [lrange [lindex [split $body \n] 1] 2 end]
    set devices {}
    set units {}
    foreach line [split $body \n] {
        regsub {\s+\$.*} $line {} line
        if {![regexp -nocase {^x(\S+)\s+(.*)$} $line -> name rest]} continue
        set words [regexp -all -inline {\S+} $rest]
        set size [dict create]
        foreach word $words {
            if {[regexp {^(\w+)=(\S+)$} $word -> key value]} { dict set size [string tolower $key] $value }
        }
        set nets [lmap word $words { if {[string match *=* $word]} continue; set word }]
        set model [lindex $nets end]
        set nets [lrange $nets 0 end-1]
        if {$model eq "sky130_fd_pr__cap_mim_m3_1"} {
            lappend units x$name [dict get $size w] {*}$nets
            continue
        }
        set type [dict get {sky130_fd_pr__nfet_01v8 n sky130_fd_pr__nfet_01v8_lvt nl
            sky130_fd_pr__pfet_01v8 p sky130_fd_pr__pfet_01v8_lvt pl} $model]
        set order [expr {[string index $type 0] eq "p" ? 0 : 1}]
        lappend devices [list "$order [lindex $nets 3] $type" x$name $type [dict get $size w] [dict get $size l] $nets]
    }
    begin $cell
    foreach device [lsort -index 0 $devices] {
        lassign $device key name type w l nets
        mos $name $type $w $l 1 $nets
    }
    flush_well
    set channel [expr {$::devtop + [u 1.5]}]
    mimrow [expr {$channel + [height] + [u 2.0]}] $units
    route $channel $ports [expr {$::cursor + [u 2.0]}]
    finish $cell
}

switchcell wavsti_swboot
switchcell wavsti_boost

# ---- integrator 1 ----

# The leaves are stacked with their ports at their right edges; each net of
# the integrator is a metal4 spine to the right of them all, reached from the
# ports on metal3.
begin wavsti_int1
set placements {
    xarray wavsti_int1_array {VGP vgp VGN vgn OUTP OUTP OUTN OUTN CSBOTP csbotp CSBOTN csbotn
        VREFP VREFP VREFN VREFN VCM VCM VCMI VCMI P1E P1E P2 P2 P3E P3E P3DP P3DP P3DN P3DN
        P4 P4 GATEP2 gatep2 GATEP4 gatep4 RST RST VDD VDD VSS VSS}
    xota wavsti_ota1 {INP vgn INN vgp OUTP OUTP OUTN OUTN CMFB cmfb PBIAS pbias PB PB RST RST VDD VDD VSS VSS}
    xcmfb wavsti_cmfb1 {OUTP OUTP OUTN OUTN CMFB cmfb VCM VCM PBIAS pbias P1 P1 P1E P1E P2 P2 RST RST VDD VDD VSS VSS}
    xsamplep wavsti_swboot {IN INP OUT csbotp CK P1 VDD VDD VSS VSS}
    xsamplen wavsti_swboot {IN INN OUT csbotn CK P1 VDD VDD VSS VSS}
    xboostp2 wavsti_boost {CK P2 G gatep2 VCM VCM VDD VDD VSS VSS}
    xboostp4 wavsti_boost {CK P4 G gatep4 VCM VCM VDD VDD VSS VSS}
}
set ports {INP INN OUTP OUTN VREFP VREFN VCM VCMI PB P1 P1E P2 P3E P3DP P3DN P4 RST VDD VSS}

# place the leaves, right edges aligned, so that their ports reach the
# spines on short wires
set edge 0
foreach {name cell nets} $placements {
    lassign [lindex [dict get $leaves $cell] 0] x1 y1 x2 y2
    set edge [expr {max($edge, $x2 - $x1)}]
}
set y 0
set taps {}
foreach {name cell nets} $placements {
    lassign [dict get $leaves $cell] bbox info
    lassign $bbox x1 y1 x2 y2
    set dx [expr {$edge - $x2}]
    set dy [expr {$y - $y1}]
    box [expr {$x1 + $dx}] $y [expr {$x1 + $dx}] $y
    getcell $cell
    identify $name
    select clear
    foreach {port net} $nets {
        lassign [dict get $info $port] px py
        lappend taps [list $net [expr {$px + $dx}] [expr {$py + $dy}]]
    }
    set y [expr {$y + $y2 - $y1 + [u 4.0]}]
}

# Spines, one a net, the loop's four first and apart from the rest. The
# common-mode control node comes next between quiet nets, because beside the
# CSBOTN spine it took 4 fF from one input and none from the other.
set nets [lsort -unique [lmap tap $taps { lindex $tap 0 }]]
set first {OUTN vgn vgp OUTP - VDD cmfb pbias -}
set nets [concat $first [lmap net $nets { if {$net in $first} continue; set net }]]
set x [expr {$edge + [u 3.0]}]
set half [u 0.2]
foreach net $nets {
    if {$net eq "-"} {
        set x [expr {$x + [u 2.0]}]
        continue
    }
    set low 1e12
    set high -1e12
    foreach tap $taps {
        lassign $tap name px py
        if {$name ne $net} continue
        rect metal3 [expr {$px - [u 0.4]}] [expr {$py - $half}] [expr {$x + $half}] [expr {$py + $half}]
        via via3 $x $py 0.32 0.4 metal3 metal4
        set low [expr {min($low, $py)}]
        set high [expr {max($high, $py)}]
    }
    rect metal4 [expr {$x - $half}] [expr {$low - [u 0.6]}] [expr {$x + $half}] [expr {$high + [u 0.6]}]
    box [expr {$x - $half}] [expr {$high - $half}] [expr {$x + $half}] [expr {$high + $half}]
    label $net c metal4
    if {[lsearch -exact $ports $net] >= 0} { port make }
    set x [expr {$x + [u 1.0]}]
}
finish wavsti_int1

# One GDS holds every cell, because a second GDS written in one session
# loses the resistors' implant.
cd ..
load wavsti_int1
gds write wavsti_int1.gds
quit -noprompt
