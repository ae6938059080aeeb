# ldo_core: ota_fc, buf_sf and pass_pmos drawn as one cell on the kit's generators
# run from the project root; writes build/layout

# devices: model, total width and length (um), fingers, gate, drain, source
array set device {
    tail       {pmos 48   2    8  VBP  tail VIN}
    inp        {pmos 60   1.2  8  REF  f1   tail}
    inn        {pmos 60   1.2  8  FB   f2   tail}
    sinkp      {nmos 56   8    8  VBN  f1   VSS}
    sinkn      {nmos 56   8    8  VBN  f2   VSS}
    casp       {nmos 4    0.5  1  vcn  x    f1}
    casn       {nmos 4    0.5  1  vcn  ota  f2}
    mirx       {pmos 12   1.2  2  x    x    VIN}
    miro       {pmos 12   1.2  2  x    ota  VIN}
    vcnp       {pmos 4    2    1  VBP  vcn  VIN}
    vcnn       {nmos 1    8    1  vcn  vcn  VSS}
    drive      {nmos 2    0.2  1  ota  gate VSS}
    replica    {nmos 2    0.2  1  d    d    VSS}
    diode      {pmos 2.5  0.13 2  gate gate VIN}
    sense      {pmos 1.25 0.13 1  gate s    VIN}
    sensein    {nmos 1    0.5  1  s    s    VSS}
    senseout   {nmos 1    0.5  1  s    t    VSS}
    returnin   {pmos 1.25 0.13 1  t    t    VIN}
    returnout  {pmos 2.5  0.13 2  t    gate VIN}
    standing   {pmos 48   2    6  VBP  gate VIN}
    clampbias  {pmos 4    2    1  VBP  c    VIN}
    clampdiode {nmos 1    0.5  1  c    c    d}
    clamp      {nmos 1    0.5  1  c    VIN  ota}
    pass       {pmos 100  0.13 20 gate VOUT VIN}
}

# rows from the top down: guard ring net, then fingers from the left ("-" is a dummy on the ring net,
# "|" starts a new device in the same row); neighbouring rows on one ring net share a guard ring
set rows {
    pass     VIN   {- pass*20 -}
    bufp     VIN   {sense diode returnout*2 diode returnin}
    standing VIN   {standing*6}
    tail     VIN   {tail*8}
    pair1    tail  {- inp*2 inn*4 inp*2 -}
    pair2    tail  {- inn*2 inp*4 inn*2 -}
    sink1    VSS   {- sinkp*2 sinkn*2 -}
    sink2    VSS   {- sinkn*2 sinkp*2 -}
    sink3    VSS   {- sinkn*2 sinkp*2 -}
    sink4    VSS   {- sinkp*2 sinkn*2 -}
    cas      VSS   {casp | casn}
    mirror   VIN   {mirx miro*2 mirx}
    bias     VIN   {clampbias vcnp}
    bufn     VSS   {drive replica}
    mirn     VSS   {sensein senseout | clampdiode | clamp}
    vcnn     VSS   {vcnn}
}

# R-C branch: model, total width and length, rppd segments in series or cap_cmim units a side,
# the two nets (a capacitor's top plate first), and the edge of the rows that it is placed beside
array set passive {
    rz  {rppd 0.5  50   4  ota nz  bottom}
    cz  {cmim 44.7 44.7 2  nz  VSS top}
}

# net pairs that must not couple: below a row they get a supply strap between them, and the
# trunk order keeps them apart in the channel
set apart {{f1 f2} {ota x} {s t}}

# vertical metal3 trunks in the channel at the left, one a net; "-" leaves a track empty
set trunks {VOUT s nz gate t c d VBP REF tail FB VBN vcn f1 - VSS - f2 x VIN - ota}
set ports {VIN VSS REF FB VOUT VBN VBP}

set lines {}
set blocks {}
set pitch 0.8
set rowx [expr {[llength $trunks] * $pitch + 1.5}]
set gap 1.6
# strap pitch below a row; 0.75 um rather than 0.6 takes a third off the coupling of neighbours
set stride 0.75

# Magic would load an earlier ldo_core.mag here and draw over it
file mkdir build/layout
cd build/layout
file delete {*}[glob -nocomplain *.mag]
drc off
random seed 1
load ldo_core
select top cell

# drawing
proc rect {layer x1 y1 x2 y2} {
    box $x1 $y1 $x2 $y2
    paint $layer
}

proc via {layer x y {half 0.1}} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc trunk_x {net} {
    global trunks pitch
    set index [lsearch -exact $trunks $net]
    if {$index < 0} { error "no trunk for $net" }
    expr {$index * $pitch + 0.5}
}

# a metal2 strap from the net's trunk to x, with via2 on the trunk
proc strap {net y x} {
    global reach
    set tx [trunk_x $net]
    rect metal2 [expr {$tx - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    via via2 $tx $y
    lappend reach($net) $y
}

# metal4 from x y across to the net's trunk
proc link {net x y} {
    global reach lines
    foreach other $lines {
        if {abs($other - $y) < 0.6} { error "metal4 lines at $y and $other are too close" }
    }
    lappend lines $y
    set tx [trunk_x $net]
    rect metal4 [expr {$tx - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.2}] [expr {$y + 0.15}]
    via via3 $tx $y
    lappend reach($net) $y
}

# up from a metal2 pad to metal4
proc rise {x y} {
    via via2 $x $y
    via metal3 $x $y 0.2
    via via3 $x $y
    via metal4 $x $y 0.2
}

# the first x right of every block that spans some of y1 to y2
proc beside {y1 y2} {
    global blocks
    set x 0
    foreach {bx1 by1 bx2 by2} $blocks {
        if {$by1 < $y2 && $by2 > $y1} { set x [expr {max($x, $bx2 + 2.0)}] }
    }
    return $x
}

proc place {name x y} {
    select cell $name
    set bounds [box values]
    move e [expr {$x - [lindex $bounds 0]}]
    move n [expr {$y - [lindex $bounds 1]}]
    select clear
}

# a ring of tap 0.6 wide around x1 y1 x2 y2, contacted along its middle
proc ring {type x1 y1 x2 y2} {
    set contact [expr {$type eq "nsubdiff" ? "nsubdiffcont" : "psubdiffcont"}]
    foreach {layer half} [list $type 0.3 $contact 0.15] {
        rect $layer [expr {$x1 - $half}] [expr {$y1 - $half}] [expr {$x1 + $half}] [expr {$y2 + $half}]
        rect $layer [expr {$x2 - $half}] [expr {$y1 - $half}] [expr {$x2 + $half}] [expr {$y2 + $half}]
        rect $layer [expr {$x1 - $half}] [expr {$y1 - $half}] [expr {$x2 + $half}] [expr {$y1 + $half}]
        rect $layer [expr {$x1 - $half}] [expr {$y2 - $half}] [expr {$x2 + $half}] [expr {$y2 + $half}]
    }
}

# source and drain strips of one device from the left; the first finger is turned round
# when its source would not chain to the next finger
proc chain {name guard fingers} {
    global device
    foreach start {source drain} {
        set strips {}
        foreach part $fingers {
            if {$part eq "-"} {
                set drain $guard; set source $guard
            } else {
                lassign [lrange $device($part) 5 6] drain source
            }
            if {$strips eq ""} { lappend strips [set $start] }
            set current [lindex $strips end]
            if {$current eq $source} {
                lappend strips $drain
            } elseif {$current eq $drain} {
                lappend strips $source
            } else {
                set strips {}
                break
            }
        }
        if {$strips ne ""} { return $strips }
    }
    error "row $name: a finger does not share a strip with its neighbour"
}

# one row of generated devices, from top down; returns its bottom, right side and kind
proc row {name guard pattern top} {
    global device rowx drawn stride apart

    # fingers of each device in the row
    set segments {{}}
    foreach word $pattern {
        if {$word eq "|"} { lappend segments {}; continue }
        lassign [split $word *] part count
        if {$count eq ""} { set count 1 }
        set segment [lindex $segments end]
        for {set n 0} {$n < $count} {incr n} { lappend segment $part }
        lset segments end $segment
    }
    set fingers [concat {*}$segments]
    set real [lsearch -inline -not -exact $fingers -]
    lassign $device($real) type - length
    set fingerw ""
    foreach part [lsort -unique $fingers] {
        if {$part eq "-"} continue
        lassign $device($part) kind total size count
        dict incr drawn $part [llength [lsearch -all -exact $fingers $part]]
        set each [expr {double($total) / $count}]
        if {$kind ne $type || $size != $length || ($fingerw ne "" && abs($each - $fingerw) > 1e-6)} {
            error "row $name mixes devices of different kind or finger size"
        }
        set fingerw $each
    }
    set gates {}
    foreach part $fingers {
        lappend gates [expr {$part eq "-" ? $guard : [lindex $device($part) 4]}]
    }

    # strip and finger positions; devices in a row are 1.2 um apart
    set p [expr {$length + 0.38}]
    set half [expr {$fingerw / 2.0}]
    set pad 0.22
    set left [expr {$rowx + 1.5}]
    set strips {}
    set stripx {}
    set fingerx {}
    set edges {}
    set x $left
    foreach segment $segments {
        lappend strips {*}[chain $name $guard $segment]
        set nf [llength $segment]
        set start $x
        for {set j 0} {$j < $nf} {incr j} {
            lappend stripx $x
            lappend fingerx [expr {$x + $p / 2.0}]
            lappend edges [expr {$j < $nf / 2.0 ? $start : $start + $nf * $p}]
            set x [expr {$x + $p}]
        }
        lappend stripx $x
        set x [expr {$x + 1.2}]
    }

    # nets on straps below the row, gate nets above it
    set nets [lsort -unique [concat $strips [list $guard]]]
    set supplies [list VIN VSS $guard]
    set below {}
    foreach net $nets {
        if {$net in $supplies} continue
        if {[lsort [list [lindex $below end] $net]] in $apart} { lappend below $guard }
        lappend below $net
    }
    foreach net $nets {
        if {$net in $supplies && $net ni $below} { lappend below $net }
    }
    set above {}
    foreach gate $gates part $fingers {
        if {$part ne "-" && [lsearch -exact $above $gate] < 0} { lappend above $gate }
    }
    if {[llength $above] > 2} { error "row $name has more than two gate nets" }
    set height [expr {$half + $pad + 0.215 + 0.6 * ([llength $above] - 1)}]
    set depth [expr {$half + 0.5 + $stride * [llength $below]}]
    set cy [expr {$top - $height}]

    # the devices; the generator's cell is symmetric across, and ends at the poly over the gate contacts
    set first 0
    foreach segment $segments index [lsearch -all $segments *] {
        set nf [llength $segment]
        set cell $name$index
        box 0 0 0 0
        magic::gencell sg13g2::sg13_lv_$type $cell w $fingerw l $length nf $nf guard 0 \
            topc 1 botc 0 viasrc 0 viadrn 0 viagate 0 conn_gates 0 full_metal 1
        select cell $cell
        set bounds [box values]
        set cx [expr {[lindex $stripx $first] + $nf * $p / 2.0}]
        set x0 [expr {$cx - ([lindex $bounds 2] - [lindex $bounds 0]) / 2.0}]
        set y0 [expr {$cy + $half + $pad + 0.15 - ([lindex $bounds 3] - [lindex $bounds 1])}]
        place $cell $x0 $y0
        incr first [expr {$nf + 1}]
    }

    # source and drain strips down to their straps
    set ypad [expr {$cy + $half + $pad}]
    set far {}
    foreach net $strips x $stripx {
        set y [expr {$cy - $half - 0.5 - $stride * [lsearch -exact $below $net]}]
        rect metal1 [expr {$x - 0.13}] [expr {$y - 0.15}] [expr {$x + 0.13}] [expr {$cy - $half + 0.2}]
        via via1 $x $y
        dict set far $net $x
    }

    # gates: the first net on the pads, the second one pitch higher
    foreach part $fingers gate $gates x $fingerx edge $edges {
        if {$part eq "-"} {
            # a dummy's gate goes to the outer strip beside it
            rect metal1 [expr {min($edge, $x) - 0.13}] [expr {$ypad - 0.105}] [expr {max($edge, $x) + 0.13}] [expr {$ypad + 0.105}]
            rect metal1 [expr {$edge - 0.13}] [expr {$cy + $half - 0.2}] [expr {$edge + 0.13}] [expr {$ypad + 0.105}]
            continue
        }
        set level [lsearch -exact $above $gate]
        set y [expr {$ypad + 0.6 * $level}]
        rect metal1 [expr {$x - 0.145}] [expr {$ypad - 0.105}] [expr {$x + 0.145}] [expr {$y + 0.215}]
        via via1 $x $y
        dict set far g$level $x
    }
    foreach net $above level {0 1} {
        if {$net ne ""} { strap $net [expr {$ypad + 0.6 * $level}] [dict get $far g$level] }
    }

    # straps, and a via onto the guard ring where the strap crosses it; a guard strap
    # between two signal straps runs as far as they do
    set ring [expr {$rowx + 0.3}]
    set extent {}
    foreach net $below {
        lappend extent [expr {[dict exists $far $net] ? [dict get $far $net] : $ring}]
    }
    foreach net $below level [lsearch -all $below *] {
        set y [expr {$cy - $half - 0.5 - $stride * $level}]
        set x [lindex $extent $level]
        if {$net eq $guard} {
            via via1 $ring $y
            foreach side {-1 1} {
                set other [lindex $extent [expr {$level + $side}]]
                if {$other ne ""} { set x [expr {max($x, $other)}] }
            }
        }
        strap $net $y $x
    }
    return [list [expr {$cy - $depth}] [expr {[lindex $stripx end] + 0.3}] $type]
}

# rows, and a guard ring round each group of them
set top 0
set group ""
foreach {name guard pattern} [concat $rows {end {} {}}] {
    if {$guard ne $group} {
        if {$group ne ""} {
            set x1 [expr {$rowx + 0.3}]
            set x2 [expr {$right + 0.9}]
            set y1 [expr {$bottom - 0.9}]
            if {$type eq "pmos"} {
                ring nsubdiff $x1 $y1 $x2 $y2
                rect nwell [expr {$x1 - 0.7}] [expr {$y1 - 0.7}] [expr {$x2 + 0.7}] [expr {$y2 + 0.7}]
            } else {
                ring psubdiff $x1 $y1 $x2 $y2
            }
            lappend blocks [expr {$x1 - 0.7}] [expr {$y1 - 0.7}] [expr {$x2 + 0.7}] [expr {$y2 + 0.7}]
            set top [expr {$y1 - 0.7 - $gap}]
            set floor [expr {$y1 - 0.3}]
        }
        if {$name eq "end"} break
        set group $guard
        set y2 [expr {$top - 0.3}]
        set top [expr {$y2 - 1.2}]
        set right 0
    }
    lassign [row $name $guard $pattern $top] bottom edge type
    set right [expr {max($right, $edge)}]
    set top [expr {$bottom - 0.8}]
}

foreach part [array names device] {
    if {[dict get $drawn $part] != [lindex $device($part) 3]} {
        error "$part has [dict get $drawn $part] fingers in the rows, not [lindex $device($part) 3]"
    }
}

# zero resistor: segments side by side, joined at alternate ends, in a substrate ring
lassign $passive(rz) - width length segments from to side
set each [expr {double($length) / $segments}]
set spacing 2.0
set size [expr {$each + 3.6}]
set y [expr {$side eq "top" ? -$size : $floor}]
set x [beside $y [expr {$y + $size}]]
lappend blocks $x $y [expr {$x + 3.0 + ($segments - 1) * $spacing}] [expr {$y + $size}]
for {set n 0} {$n < $segments} {incr n} {
    box 0 0 0 0
    magic::gencell sg13g2::rppd rz$n w $width l $each bar 0 guard 0
    select cell rz$n
    set bounds [box values]
    set cx [expr {$x + 1.5 + $n * $spacing}]
    set cy [expr {$y + 1.5 + $each / 2.0 + 1.0}]
    place rz$n [expr {$cx - ([lindex $bounds 2] - [lindex $bounds 0]) / 2.0}] [expr {$cy - ([lindex $bounds 3] - [lindex $bounds 1]) / 2.0}]
    foreach end {-1 1} {
        set ey [expr {$cy + $end * ($each / 2.0 + 0.28)}]
        via metal2 $cx $ey 0.2
        dict set ends $n,$end [list $cx $ey]
    }
}
# the free ends face the middle of the rows, so that the ota trunk stops short
set open [expr {$side eq "top" ? -1 : 1}]
for {set n 0} {$n < $segments - 1} {incr n} {
    set end [expr {$n % 2 ? $open : -$open}]
    lassign [dict get $ends $n,$end] ax ay
    lassign [dict get $ends [expr {$n + 1}],$end] bx by
    rect metal2 $ax [expr {$ay - 0.15}] $bx [expr {$ay + 0.15}]
}
set last [expr {$segments - 1}]
lassign [dict get $ends 0,$open] ax ay
lassign [dict get $ends $last,[expr {$segments % 2 ? -$open : $open}]] bx by
rise $ax $ay
link $from $ax $ay
# with both ends on one side, the far one moves in along its segment so that the two metal4 lines stay apart
if {$by == $ay} {
    set inner [expr {$by - 2.0 * $open}]
    rect metal2 [expr {$bx - 0.15}] [expr {min($by, $inner)}] [expr {$bx + 0.15}] [expr {max($by, $inner)}]
    set by $inner
    via metal2 $bx $by 0.2
}
rise $bx $by
link $to $bx $by
ring psubdiff [expr {$x + 0.3}] [expr {$y + 0.3}] [expr {$x + 2.7 + $last * $spacing}] [expr {$y + 3.3 + $each}]

# zero capacitor: bottom plate out on metal5 at the left, top plate up on TopMetal1
lassign $passive(cz) - width length units top bottom side
box 0 0 0 0
magic::gencell sg13g2::cap_cmim cz w [expr {double($width) / $units}] l [expr {double($length) / $units}] nx $units ny $units
select cell cz
set bounds [box values]
set wide [expr {[lindex $bounds 2] - [lindex $bounds 0]}]
set tall [expr {[lindex $bounds 3] - [lindex $bounds 1]}]
set y [expr {$side eq "top" ? -$tall - 4.5 : $floor}]
set x [beside $y [expr {$y + $tall + 4.5}]]
place cz $x $y
set cx [expr {$x + $wide / 2.0}]
set cy [expr {$y + $tall / 2.0}]
set plate [expr {double($width) / $units + 1.2}]
set edge [expr {$cx - $units * ($plate + 0.6) / 2.0 + 0.3}]

# the generator joins units within a column only
set middle [expr {$cy - ($units - 1) * ($plate + 0.6) / 2.0}]
for {set column 1} {$column < $units} {incr column} {
    set gapx [expr {$edge - 0.3 + $column * ($plate + 0.6)}]
    rect metal5 [expr {$gapx - 1.5}] [expr {$middle - 1.0}] [expr {$gapx + 1.5}] [expr {$middle + 1.0}]
    rect metal6 [expr {$gapx - 2.5}] [expr {$middle - 0.82}] [expr {$gapx + 2.5}] [expr {$middle + 0.82}]
}
rect metal5 [expr {$edge - 2.5}] [expr {$middle - 1.0}] [expr {$edge + 0.5}] [expr {$middle + 1.0}]
via via4 [expr {$edge - 2.0}] $middle
via metal4 [expr {$edge - 2.0}] $middle 0.2
link $bottom [expr {$edge - 2.0}] $middle
set tab [expr {$cx - $units * ($plate + 0.6) / 2.0 + 0.3 + $plate / 2.0}]
set rim [expr {$cy + $units * ($plate + 0.6) / 2.0 - 0.3}]
rect metal6 [expr {$tab - 0.82}] [expr {$rim - 1.0}] [expr {$tab + 0.82}] [expr {$rim + 4.0}]
via via5 $tab [expr {$rim + 3.0}] 0.31
via metal5 $tab [expr {$rim + 3.0}] 0.5
via via4 $tab [expr {$rim + 3.0}]
via metal4 $tab [expr {$rim + 3.0}] 0.2
link $top $tab [expr {$rim + 3.0}]

# trunks and port labels
foreach net [lsearch -all -inline -not -exact $trunks -] {
    set tx [trunk_x $net]
    set ys [lsort -real $reach($net)]
    set high [expr {max([lindex $ys end], [lindex $ys 0] + 0.6)}]
    rect metal3 [expr {$tx - 0.15}] [expr {[lindex $ys 0] - 0.15}] [expr {$tx + 0.15}] [expr {$high + 0.15}]
    if {$net in $ports} {
        box [expr {$tx - 0.15}] [lindex $ys 0] [expr {$tx + 0.15}] [expr {[lindex $ys 0] + 0.3}]
        label $net c metal3
        port make
    }
}

select top cell
save ldo_core
writeall force
gds write ldo_core.gds
quit -noprompt
