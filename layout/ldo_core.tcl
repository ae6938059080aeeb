# ldo_core: ota_fc, buf_sf and pass_pmos drawn as one cell on the kit's generators
# run from the project root; writes build/layout

# devices: model, total width and length (um), fingers, gate, drain, source
array set device {
    tail       {pmos 48   2    8  VBP  tail VIN}
    inp        {pmos 100  0.8  16 REF  x    tail}
    inn        {pmos 100  0.8  16 FB   f2   tail}
    sinkp      {nmos 17   2    4  x    x    VSS}
    sinkn      {nmos 17   2    4  x    f2   VSS}
    casn       {nmos 5    0.5  2  vcn  ota  f2}
    srcx       {pmos 15   1.8  4  VBP  xr   VIN}
    srco       {pmos 15   1.8  4  VBP  ota  VIN}
    trim       {pmos 1.2  2    1  VBP  x    VIN}
    vcnp       {pmos 4    2    1  VBP  vcn  VIN}
    vcnn       {nmos 3    0.5  2  vcn  vcn  vcr}
    vcnb       {nmos 4    4    1  vcr  vcr  VSS}
    drive      {nmos 2    0.2  1  ota  gate VSS}
    replica    {nmos 4    0.2  2  d    d    VSS}
    diode      {pmos 2.5  0.13 2  gate gate VIN}
    sense      {pmos 1.25 0.13 1  gate s    VIN}
    sensein    {nmos 1    0.5  1  s    s    VSS}
    senseout   {nmos 1    0.5  1  s    t    VSS}
    returnin   {pmos 1.25 0.13 1  t    t    VIN}
    returnout  {pmos 2.5  0.13 2  t    gate VIN}
    standing   {pmos 44   2    5  VBP  gate VIN}
    clampbias  {pmos 4    2    1  VBP  c    VIN}
    clampdiode {nmos 2    0.2  1  c    c    d}
    clamp      {nmos 8    0.2  4  c    VIN  nz}
    pass       {pmos 140  0.13 28 gate VOUT VIN}
}

# devices that carry the load, and the current (mA) that their buses and cut arrays are sized
# for: the overload mode's 4.5 mA
array set load {pass 4.5}

# width classes: the least width (um) of a wire on each metal
array set class {
    signal {metal2 0.3 metal3 0.3 metal4 0.3}
    supply {metal2 0.6 metal3 1.0 metal4 0.6}
}

# the class of every net; the script stops at a net that has none
array set net {
    VIN supply  VSS supply  VOUT supply
    REF signal  FB signal  VBP signal  tail signal  f2 signal
    x signal  xr signal  ota signal  vcn signal  vcr signal  gate signal  s signal  t signal  c signal  d signal
    nz signal
}

# kit current limits at 105 C: mA per um of metal wider than 0.3 um (0.6 mA at most below),
# and mA per cut
array set limit {
    metal2 2  metal3 2  metal4 2  metal5 2  metal6 15
    via1 0.4  via2 0.4  via3 0.4  via4 0.4  via5 1.4
}

# rows from the top of each column down: name, guard ring net, column, then fingers from the
# channel outwards ("-" is a dummy on the ring net, "|" starts a new device in the same row);
# neighbouring rows of a column on one ring net share a guard ring
set rows {
    pass     VIN   left  {- pass*28 -}
    bufp     VIN   left  {sense diode returnout*2 diode returnin}
    standing VIN   left  {standing*5}
    source1  VIN   left  {srcx srco*2 srcx}
    source2  VIN   left  {srcx srco*2 srcx}
    bias     VIN   left  {clampbias vcnp}
    trim     VIN   left  {trim}
    tail     VIN   left  {tail*8}
    pair1    tail  left  {- inp*4 inn*8 inp*4 -}
    pair2    tail  left  {- inn*4 inp*8 inn*4 -}
    sink1    VSS   right {- sinkp*2 sinkn*2 -}
    sink2    VSS   right {- sinkn*2 sinkp*2 -}
    cas      VSS   right {casn*2}
    bufn     VSS   right {drive replica*2}
    mirn     VSS   right {sensein senseout}
    clamps   VSS   right {clampdiode | clamp*4}
    vcnn     VSS   right {vcnn*2}
    vcnb     VSS   right {vcnb}
}

# R-C branch: model, total width and length, rppd segments in series or cap_cmim units a side,
# the two nets (a capacitor's top plate first), and the row that it is placed beside or over
array set passive {
    rz  {rppd 0.5  45   4  ota nz  beside bufn}
    rx  {rppd 0.5  25   2  xr  x   beside vcnb}
    cz  {cmim 44.7 44.7 2  nz  VSS over   sink1}
}

# net pairs that must not couple: below a row they get a supply strap between them, and the
# trunk order keeps them apart in the channel
set apart {{x f2} {ota x} {s t}}

# vertical metal3 trunks in the channel between the columns, one a net; "-" leaves a track empty
set trunks {s nz gate t c d VBP REF tail FB - vcr vcn x xr VSS - f2 - VIN - ota}
set ports {VIN VSS REF FB VOUT VBP}

# space between straps below a row; 0.45 um rather than 0.3 takes a third off the coupling of neighbours
set clear 0.45
# space between ring groups, and between wells on different nets, which get a VSS tap between
# them (NW.b1 asks 1.8 um, and the kit's deck misses wells that a transistor joins)
set space 1.2
set wellspace 2.0

set lines {}
set loose {}
set blocks {}
set wells {}
set pinned {}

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
    box [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
    paint $layer
}

proc via {layer x y {half 0.1}} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# cuts that Magic draws in a via area of w by h, as the kit's output rules lay them
proc cuts {layer w h} {
    if {$layer eq "via5"} {
        lassign {0.1 0.42 0.42} border size gap
    } else {
        set gap [expr {min($w, $h) >= 1.43 ? 0.29 : 0.22}]
        lassign [list 0.005 0.19] border size
    }
    set n 1
    foreach length [list $w $h] {
        set n [expr {$n * max(0, int(($length - 2 * $border + $gap) / ($size + $gap) + 1e-6))}]
    }
    return $n
}

# current a wire of a layer may carry
proc capacity {layer width} {
    global limit
    if {$layer ne "metal6" && $width <= 0.3 + 1e-6} { return 0.6 }
    expr {$limit($layer) * $width}
}

proc least {name layer} {
    global net class
    if {![info exists net($name)]} { error "net $name has no width class" }
    dict get $class($net($name)) $layer
}

# a horizontal or vertical wire of a net, checked against the net's class
proc wire {name layer x1 y1 x2 y2 width} {
    set floor [least $name $layer]
    if {$width < $floor - 1e-6} {
        error "$name is drawn $width um wide on $layer, below its class's $floor um"
    }
    set h [expr {$width / 2.0}]
    if {$y1 == $y2} {
        rect $layer [expr {min($x1, $x2) - $h}] [expr {$y1 - $h}] [expr {max($x1, $x2) + $h}] [expr {$y1 + $h}]
    } else {
        rect $layer [expr {$x1 - $h}] [expr {min($y1, $y2) - $h}] [expr {$x1 + $h}] [expr {max($y1, $y2) + $h}]
    }
}

# x of a point u um out from the channel in a column
proc at {column u} {
    global side origin
    expr {$origin($column) + $side($column) * $u}
}

proc trunk_x {name} {
    global trunkx
    if {![dict exists $trunkx $name]} { error "no trunk for $name" }
    dict get $trunkx $name
}

# whether a metal4 line of half width half at y would come within 0.3 um of another
proc clashes {y half} {
    global lines
    foreach {other width} $lines {
        if {abs($other - $y) < $width + $half + 0.3 - 1e-6} { return 1 }
    }
    return 0
}

# a metal4 line from x across to the net's trunk, kept clear of every other such line
proc cross {name x y} {
    global lines reach
    set w [least $name metal4]
    if {[clashes $y [expr {$w / 2.0}]]} { error "metal4 line of $name at $y comes too close to another" }
    lappend lines $y [expr {$w / 2.0}]
    set tx [trunk_x $name]
    wire $name metal4 $tx $y $x $y $w
    set tw [least $name metal3]
    rect via3 [expr {$tx - $tw / 2.0 + 0.05}] [expr {$y - $w / 2.0 + 0.05}] [expr {$tx + $tw / 2.0 - 0.05}] [expr {$y + $w / 2.0 - 0.05}]
    lappend reach($name) $y
}

# the y nearest to from, towards to, where a metal4 line of the net fits
proc free {name from to} {
    set half [expr {[least $name metal4] / 2.0}]
    set step [expr {$to > $from ? 0.05 : -0.05}]
    for {set y $from} {($to - $y) * $step >= 0} {set y [expr {$y + $step}]} {
        if {![clashes $y $half]} { return $y }
    }
    error "no room for a metal4 line of $name between $from and $to"
}

# a metal2 strap from the net's trunk to x; the right column's straps rise at its edge and cross
# the channel on metal4, so that they pass the left column's metal2
proc strap {name y x column} {
    global reach landing
    set w [least $name metal2]
    if {$column eq "left"} {
        set tx [trunk_x $name]
        wire $name metal2 $tx $y $x $y $w
        set tw [least $name metal3]
        rect via2 [expr {$tx - $tw / 2.0 + 0.05}] [expr {$y - $w / 2.0 + 0.05}] [expr {$tx + $tw / 2.0 - 0.05}] [expr {$y + $w / 2.0 - 0.05}]
        lappend reach($name) $y
    } else {
        wire $name metal2 $landing $y $x $y $w
        rect metal3 [expr {$landing - 0.3}] [expr {$y - $w / 2.0}] [expr {$landing + 0.3}] [expr {$y + $w / 2.0}]
        foreach layer {via2 via3} {
            rect $layer [expr {$landing - 0.1}] [expr {$y - $w / 2.0 + 0.05}] [expr {$landing + 0.1}] [expr {$y + $w / 2.0 - 0.05}]
        }
        cross $name $landing $y
    }
}

# up from a metal2 pad to metal4
proc rise {x y} {
    via via2 $x $y
    via metal3 $x $y 0.2
    via via3 $x $y
    via metal4 $x $y 0.2
}

# the first distance from the channel past every row of the column that spans some of y1 to y2
proc beside {column y1 y2} {
    global blocks
    set u 1.5
    foreach {which far by1 by2} $blocks {
        if {$which eq $column && $by1 < $y2 && $by2 > $y1} { set u [expr {max($u, $far + 2.0)}] }
    }
    return $u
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

# a VSS tap strip from x1 to x2, strapped at its channel end
proc tap {column y x1 x2} {
    foreach {layer half} {psubdiff 0.3 psubdiffcont 0.15} {
        set inset [expr {(0.3 - $half) * ($x2 > $x1 ? 1 : -1)}]
        rect $layer [expr {$x1 + $inset}] [expr {$y - $half}] [expr {$x2 - $inset}] [expr {$y + $half}]
    }
    set x [at $column 0.3]
    via via1 $x $y
    strap VSS $y $x $column
}

# source and drain strips of one device from the channel; the first finger is turned round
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

proc kind {pattern} {
    global device
    foreach word $pattern {
        set part [lindex [split $word *] 0]
        if {[info exists device($part)]} { return [lindex $device($part) 0] }
    }
    error "pattern $pattern names no device"
}

# buses of the load path over a row: metal2 on each strip of the net, then metal3 to metal5 over
# its half of the fingers, cut arrays at every change of layer, and a TopMetal1 pin
proc buses {name nets strips stripx striploads total cy half} {
    global pinned limit
    set x1 [expr {min([lindex $stripx 0], [lindex $stripx end]) - 0.13}]
    set x2 [expr {max([lindex $stripx 0], [lindex $stripx end]) + 0.13}]
    foreach bus $nets level {1 -1} {
        set inner [expr {$cy + $level * 0.15}]
        set outer [expr {$cy + $level * $half}]
        set height [expr {abs($outer - $inner)}]
        foreach layer {metal3 metal4 metal5} {
            if {[capacity $layer $height] < $total} {
                error "row $name: the $bus bus is [format %.2f $height] um on $layer, too narrow for [format %.2f $total] mA"
            }
            rect $layer $x1 $inner $x2 $outer
        }
        set worst 0
        foreach strip $strips x $stripx current $striploads {
            if {$strip ne $bus} continue
            set worst [expr {max($worst, $current)}]
            rect metal2 [expr {$x - 0.13}] [expr {$cy - $half + 0.07}] [expr {$x + 0.13}] [expr {$cy + $half - 0.16}]
            rect via1 [expr {$x - 0.1}] [expr {$cy - $half + 0.12}] [expr {$x + 0.1}] [expr {$cy + $half - 0.21}]
            set y1 [expr {$level > 0 ? $inner + 0.05 : $cy - $half + 0.12}]
            set y2 [expr {$level > 0 ? $cy + $half - 0.21 : $inner - 0.05}]
            rect via2 [expr {$x - 0.1}] $y1 [expr {$x + 0.1}] $y2
            set count(via1) [cuts via1 0.2 [expr {2 * $half - 0.33}]]
            set count(via2) [cuts via2 0.2 [expr {$y2 - $y1}]]
        }
        if {[capacity metal2 0.26] < $worst} { error "row $name: a $bus strip carries [format %.2f $worst] mA" }
        foreach layer {via3 via4} {
            rect $layer [expr {$x1 + 0.05}] [expr {min($inner, $outer) + 0.05}] [expr {$x2 - 0.05}] [expr {max($inner, $outer) - 0.05}]
            set count($layer) [cuts $layer [expr {$x2 - $x1 - 0.1}] [expr {$height - 0.1}]]
        }

        # TopMetal1 pin 0.82 um off the middle, so that the two pins keep TM1.b's 1.64 um
        set pin [expr {$cy + $level * 0.82}]
        set edge [expr {$pin + $level * 2.6}]
        rect metal6 $x1 $pin $x2 $edge
        set y1 [expr {$pin + $level * 0.32}]
        rect via5 [expr {$x1 + 0.32}] $y1 [expr {$x2 - 0.32}] $outer
        set count(via5) [cuts via5 [expr {$x2 - $x1 - 0.64}] [expr {abs($outer - $y1)}]]
        foreach layer {via1 via2} { set carried($layer) $worst }
        foreach layer {via3 via4 via5} { set carried($layer) $total }
        set report {}
        foreach layer {via1 via2 via3 via4 via5} {
            if {$count($layer) * $limit($layer) < $carried($layer)} {
                error "row $name: $count($layer) $layer cuts on $bus carry [format %.2f $carried($layer)] mA"
            }
            lappend report "$layer $count($layer)"
        }
        puts "load path $bus: $total mA, bus [format %.2f $height] um on metal3 to metal5, pin [format %.2f [expr {$x2 - $x1}]] by 2.6 um on TopMetal1, strips 0.26 um at most [format %.3f $worst] mA, cuts [join $report {, }] (via1 and via2 on each strip)"

        box $x1 [expr {min($pin, $edge)}] $x2 [expr {max($pin, $edge)}]
        label $bus c metal6
        port make
        lappend pinned $bus
    }
}

# one row of generated devices, from top down; returns its bottom, its far side and its kind
proc row {name guard column pattern top} {
    global device load drawn clear apart blocks trunks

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

    # strip and finger positions out from the channel; devices in a row are 1.2 um apart
    set p [expr {$length + 0.38}]
    set half [expr {$fingerw / 2.0}]
    set pad 0.22
    set strips {}
    set stripu {}
    set fingeru {}
    set edges {}
    set around {}
    set u 1.5
    foreach segment $segments {
        lappend strips {*}[chain $name $guard $segment]
        set nf [llength $segment]
        set start $u
        for {set j 0} {$j < $nf} {incr j} {
            lappend around [list [llength $stripu] [expr {[llength $stripu] + 1}]]
            lappend stripu $u
            lappend fingeru [expr {$u + $p / 2.0}]
            lappend edges [expr {$j < $nf / 2.0 ? $start : $start + $nf * $p}]
            set u [expr {$u + $p}]
        }
        lappend stripu $u
        set u [expr {$u + 1.2}]
    }
    set stripx [lmap u $stripu {at $column $u}]

    # the load path: bus nets, the current of each strip and the row's whole load
    set bused {}
    set striploads [lmap u $stripu {expr 0.0}]
    set total 0.0
    foreach part $fingers pair $around {
        if {![info exists load($part)]} continue
        lassign [lrange $device($part) 3 6] count - drain source
        set each [expr {double($load($part)) / $count}]
        set total [expr {$total + $each}]
        foreach index $pair { lset striploads $index [expr {[lindex $striploads $index] + $each}] }
        foreach bus [list $source $drain] { if {$bus ni $bused} { lappend bused $bus } }
    }
    if {[llength $bused] > 2} { error "row $name has more than two bus nets" }

    # nets on straps below the row, gate nets above it; a bus net without a trunk gets no strap
    set nets {}
    foreach net [lsort -unique [concat $strips [list $guard]]] {
        if {$net ni $bused || $net in $trunks} { lappend nets $net }
    }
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
    set cy [expr {$top - $height}]
    set levels {}
    set edge [expr {$cy - $half - 0.35}]
    foreach net $below {
        set w [least $net metal2]
        lappend levels [expr {$edge - $w / 2.0}]
        set edge [expr {$edge - $w - $clear}]
    }
    set bottom [expr {$edge + $clear - 0.6}]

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
        set cx [at $column [expr {[lindex $stripu $first] + $nf * $p / 2.0}]]
        set x0 [expr {$cx - ([lindex $bounds 2] - [lindex $bounds 0]) / 2.0}]
        set y0 [expr {$cy + $half + $pad + 0.15 - ([lindex $bounds 3] - [lindex $bounds 1])}]
        place $cell $x0 $y0
        incr first [expr {$nf + 1}]
    }

    # source and drain strips down to their straps
    set ypad [expr {$cy + $half + $pad}]
    set far {}
    foreach net $strips x $stripx u $stripu {
        dict set far $net $u
        set level [lsearch -exact $below $net]
        if {$level < 0} continue
        set y [lindex $levels $level]
        set w [least $net metal2]
        rect metal1 [expr {$x - 0.13}] [expr {$y - $w / 2.0}] [expr {$x + 0.13}] [expr {$cy - $half + 0.2}]
        rect via1 [expr {$x - 0.1}] [expr {$y - $w / 2.0 + 0.05}] [expr {$x + 0.1}] [expr {$y + $w / 2.0 - 0.05}]
    }
    if {$bused ne ""} { buses $name $bused $strips $stripx $striploads $total $cy $half }

    # gates: the first net on the pads, the second one pitch higher
    foreach part $fingers gate $gates x [lmap u $fingeru {at $column $u}] edge [lmap u $edges {at $column $u}] {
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
        if {$net ne ""} { strap $net [expr {$ypad + 0.6 * $level}] [dict get $far g$level] $column }
    }

    # straps, and a via onto the guard ring where the strap crosses it; a guard strap
    # between two signal straps runs as far as they do
    set extent {}
    foreach net $below {
        lappend extent [expr {[dict exists $far $net] ? [dict get $far $net] : 0.3}]
    }
    foreach net $below level [lsearch -all $below *] {
        set y [lindex $levels $level]
        set u [lindex $extent $level]
        if {$net eq $guard} {
            set w [least $net metal2]
            set ring [at $column 0.3]
            rect via1 [expr {$ring - 0.1}] [expr {$y - $w / 2.0 + 0.05}] [expr {$ring + 0.1}] [expr {$y + $w / 2.0 - 0.05}]
            foreach side {-1 1} {
                set other [lindex $extent [expr {$level + $side}]]
                if {$other ne ""} { set u [expr {max($u, $other)}] }
            }
        }
        strap $net $y [at $column $u] $column
    }
    set outer [expr {[lindex $stripu end] + 0.3}]
    lappend blocks $column $outer $bottom $top
    return [list $bottom $outer $type]
}

# zero resistor: segments side by side, joined at alternate ends, in a substrate ring, with its
# free ends at the top; returns its bottom and far side
proc resistor {name column anchor} {
    global passive rowtop loose
    lassign $passive($name) - width length segments from to - -
    set each [expr {double($length) / $segments}]
    set spacing 2.0
    set size [expr {$each + 3.6}]
    set wide [expr {3.0 + ($segments - 1) * $spacing}]
    set top $rowtop($anchor)
    set y [expr {$top - $size}]
    set u [beside $column $y $top]
    set x [expr {min([at $column $u], [at $column [expr {$u + $wide}]])}]
    for {set n 0} {$n < $segments} {incr n} {
        box 0 0 0 0
        magic::gencell sg13g2::rppd $name$n w $width l $each bar 0 guard 0
        select cell $name$n
        set bounds [box values]
        set cx [expr {$x + 1.5 + $n * $spacing}]
        set cy [expr {$y + 1.5 + $each / 2.0 + 1.0}]
        place $name$n [expr {$cx - ([lindex $bounds 2] - [lindex $bounds 0]) / 2.0}] [expr {$cy - ([lindex $bounds 3] - [lindex $bounds 1]) / 2.0}]
        foreach end {-1 1} {
            set ey [expr {$cy + $end * ($each / 2.0 + 0.28)}]
            via metal2 $cx $ey 0.2
            dict set ends $n,$end [list $cx $ey]
        }
    }
    for {set n 0} {$n < $segments - 1} {incr n} {
        set end [expr {$n % 2 ? 1 : -1}]
        lassign [dict get $ends $n,$end] ax ay
        lassign [dict get $ends [expr {$n + 1}],$end] bx by
        rect metal2 $ax [expr {$ay - 0.15}] $bx [expr {$ay + 0.15}]
    }
    set last [expr {$segments - 1}]

    # the free ends are joined once every strap holds its metal4 line
    foreach net [list $from $to] end [list 0,1 $last,[expr {$segments % 2 ? -1 : 1}]] {
        lappend loose [list $net {*}[dict get $ends $end] [expr {$each / 2.0}]]
    }
    ring psubdiff [expr {$x + 0.3}] [expr {$y + 0.3}] [expr {$x + 2.7 + $last * $spacing}] [expr {$y + 3.3 + $each}]
    return [list $y [expr {$u + $wide}]]
}

# zero capacitor over a ring group: bottom plate out on metal5 at the channel side, top plate
# up on TopMetal1; both leave on metal4 where a line fits
proc capacitor {name group} {
    global passive
    lassign $passive($name) - width length units top bottom - -
    lassign $group gx1 gy1 gx2 gy2
    box 0 0 0 0
    magic::gencell sg13g2::cap_cmim $name w [expr {double($width) / $units}] l [expr {double($length) / $units}] nx $units ny $units
    select cell $name
    set bounds [box values]
    set wide [expr {[lindex $bounds 2] - [lindex $bounds 0]}]
    set tall [expr {[lindex $bounds 3] - [lindex $bounds 1]}]
    set x [expr {min($gx1, $gx2) + 3.0}]
    set y [expr {max($gy1, $gy2) - 6.0 - $tall}]
    place $name $x $y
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
    set ly [free $bottom $middle [expr {$middle + $plate / 2.0 - 1.5}]]
    rect metal5 [expr {$edge - 2.5}] [expr {$ly - 1.0}] [expr {$edge + 0.5}] [expr {$ly + 1.0}]
    via via4 [expr {$edge - 2.0}] $ly
    via metal4 [expr {$edge - 2.0}] $ly 0.2
    cross $bottom [expr {$edge - 2.0}] $ly
    set tab [expr {$cx - $units * ($plate + 0.6) / 2.0 + 0.3 + $plate / 2.0}]
    set rim [expr {$cy + $units * ($plate + 0.6) / 2.0 - 0.3}]
    set ly [free $top [expr {$rim + 3.0}] [expr {$rim + 1.8}]]
    rect metal6 [expr {$tab - 0.82}] [expr {$rim - 1.0}] [expr {$tab + 0.82}] [expr {$ly + 1.0}]
    via via5 $tab $ly 0.31
    via metal5 $tab $ly 0.5
    via via4 $tab $ly
    via metal4 $tab $ly 0.3
    cross $top $tab $ly
}

# channel: trunk centres, the columns' inner edges, and where the right column's straps land
set trunkx {}
set x 0.0
foreach name $trunks {
    if {$name eq "-"} { set x [expr {$x + 0.8}]; continue }
    set w [least $name metal3]
    set centre [expr {$x + 0.5 + $w / 2.0}]
    if {![dict size $trunkx]} { set channel [expr {$centre - $w / 2.0}] }
    dict set trunkx $name $centre
    set x [expr {$centre + $w / 2.0}]
}
array set side {left -1 right 1}
array set origin [list left [expr {$channel - 0.9}] right [expr {$x + 1.1}]]
set landing [expr {$x + 0.7}]

# rows of each column, with a guard ring round each group of them; wells on different nets get
# a VSS tap between them
foreach {name guard column pattern} $rows { lappend order($column) $name $guard $pattern }
foreach column {left right} {
    set blocktop 0.0
    set group ""
    set pending {}
    foreach {name guard pattern} [concat $order($column) {end {} {}}] {
        if {$guard ne $group} {
            if {$group ne ""} {
                foreach item [array names passive] {
                    lassign [lrange $passive($item) end-1 end] how anchor
                    if {$how eq "beside" && $anchor in $members} {
                        lassign [resistor $item $column $anchor] low extent
                        set bottom [expr {min($bottom, $low)}]
                        set far [expr {max($far, $extent)}]
                    }
                }
                set x1 [at $column 0.3]
                set x2 [at $column [expr {$far + 0.9}]]
                set y1 [expr {$bottom - 0.9}]
                set wx1 [at $column -0.4]
                set wx2 [at $column [expr {$far + 1.6}]]
                if {$type eq "pmos"} {
                    ring nsubdiff $x1 $y1 $x2 $y2
                    rect nwell $wx1 [expr {$y1 - 0.7}] $wx2 [expr {$y2 + 0.7}]
                    lappend wells [list $group {*}[lsort -real [list $wx1 $wx2]] [expr {$y1 - 0.7}] [expr {$y2 + 0.7}]]
                } else {
                    ring psubdiff $x1 $y1 $x2 $y2
                }
                if {$pending ne ""} {
                    lassign $pending ty extent
                    tap $column $ty [at $column -0.4] [at $column [expr {max($extent, $far + 1.6)}]]
                    set pending {}
                }
                foreach member $members { set grouped($member) [list $x1 $y1 $x2 $y2] }
                set blocktop [expr {$y1 - 0.7 - $space}]
                if {$name ne "end" && $type eq "pmos" && [kind $pattern] eq "pmos"} {
                    set blocktop [expr {$y1 - 0.7 - $wellspace}]
                    set pending [list [expr {$y1 - 0.7 - $wellspace / 2.0}] [expr {$far + 1.6}]]
                }
            }
            if {$name eq "end"} break
            set group $guard
            set members {}
            set y2 [expr {$blocktop - 0.7}]
            set top [expr {$y2 - 1.2}]
            set far 0
        }
        set rowtop($name) $top
        lassign [row $name $guard $column $pattern $top] bottom edge type
        lappend members $name
        set far [expr {max($far, $edge)}]
        set top [expr {$bottom - 0.8}]
    }
}

foreach part [array names device] {
    if {[dict get $drawn $part] != [lindex $device($part) 3]} {
        error "$part has [dict get $drawn $part] fingers in the rows, not [lindex $device($part) 3]"
    }
}

# each free end of a resistor runs down its own segment to the first free metal4 track
foreach end $loose {
    lassign $end name x y length
    set line [free $name $y [expr {$y - $length}]]
    rect metal2 [expr {$x - 0.2}] $line [expr {$x + 0.2}] $y
    via metal2 $x $line 0.2
    rise $x $line
    cross $name $x $line
}

foreach item [array names passive] {
    lassign [lrange $passive($item) end-1 end] how anchor
    if {$how eq "over"} { capacitor $item $grouped($anchor) }
}

# wells on different nets: NW.b1's 1.8 um, which the kit's deck passes where a transistor joins them
foreach first $wells {
    foreach second [lrange $wells [expr {[lsearch -exact $wells $first] + 1}] end] {
        lassign $first net1 ax1 ax2 ay1 ay2
        lassign $second net2 bx1 bx2 by1 by2
        if {$net1 eq $net2} continue
        set dx [expr {max(0.0, max($ax1, $bx1) - min($ax2, $bx2))}]
        set dy [expr {max(0.0, max($ay1, $by1) - min($ay2, $by2))}]
        set distance [expr {hypot($dx, $dy)}]
        if {$distance < 1.8 - 1e-6} { error "wells of $net1 and $net2 are [format %.2f $distance] um apart, NW.b1 asks 1.8 um" }
        puts "wells of $net1 and $net2: [format %.2f $distance] um apart"
    }
}

# trunks and port labels
foreach name [lsearch -all -inline -not -exact $trunks -] {
    if {![info exists reach($name)]} { error "trunk $name reaches nothing" }
    set tx [trunk_x $name]
    set w [least $name metal3]
    set ys [lsort -real $reach($name)]
    set high [expr {max([lindex $ys end], [lindex $ys 0] + 0.6)}]
    wire $name metal3 $tx [lindex $ys 0] $tx $high $w
    if {$name in $ports && $name ni $pinned} {
        box [expr {$tx - $w / 2.0}] [lindex $ys 0] [expr {$tx + $w / 2.0}] [expr {[lindex $ys 0] + 0.3}]
        label $name c metal3
        port make
        lappend pinned $name
    }
}
foreach name $ports {
    if {$name ni $pinned} { error "port $name has no pin" }
}

select top cell
save ldo_core
writeall force
gds write ldo_core.gds
quit -noprompt
