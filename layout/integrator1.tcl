# First integrator layout

# Every device comes from the kit's generators and sits in a row. Each terminal drops a Metal2
# stub into the channel beside its row, where every net has its own Metal3 track, and nets that
# leave a channel climb to a Metal4 spine at the left-hand edge. Ports are labelled on the spines.

drc off
snap internal
set out build/layout/integrator1.gds
set ports {inp inn vgp vgn v1p v1n v2p v2n d0 d1 d2 d3 cal vcm ib vdd vss}

set pitch 1.0
set gap 1.0

proc g {value} {return [format %.3f [expr {round($value * 200.0) / 200.0}]]}

proc rect {layer x0 y0 x1 y1} {
    box [g $x0]um [g $y0]um [g $x1]um [g $y1]um
    paint $layer
}

proc via {layer x y} {
    set below [dict get {via1 metal1 via2 metal2 via3 metal3 via4 metal4} $layer]
    set above [dict get {via1 metal2 via2 metal3 via3 metal4 via4 metal5} $layer]
    rect $below [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect $above [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# generate each distinct device once, off to the side
load integrator1_parts -force
set made [dict create]
proc part {generator args} {
    global made
    set key [list $generator {*}$args]
    if {![dict exists $made $key]} {
        set name p[dict size $made]
        box [expr {[dict size $made] * 100}]um -2000um [expr {[dict size $made] * 100}]um -2000um
        magic::gencell sg13g2::$generator $name {*}$args
        select cell $name
        set bounds [box values]
        dict set made $key [list [instance list celldef $name] \
            [expr {[lindex $bounds 2] - [lindex $bounds 0]}] [expr {[lindex $bounds 3] - [lindex $bounds 1]}]]
    }
    return [dict get $made $key]
}

# rows of resistor units: width, length, bottom net, top net
set rows {}
set junction 0
proc chain {width length count nodes} {
    global junction
    set path [list [lindex $nodes 0]]
    set each [expr {$count / ([llength $nodes] - 1)}]
    foreach node [lrange $nodes 1 end] {
        for {set index 1} {$index < $each} {incr index} {lappend path j[incr junction]}
        lappend path $node
    }
    set units {}
    for {set index 0} {$index < $count} {incr index} {
        set first [lindex $path $index]
        set second [lindex $path [expr {$index + 1}]]
        if {$index % 2} {
            lappend units [list $width $length $second $first]
        } else {
            lappend units [list $width $length $first $second]
        }
    }
    return $units
}
proc interleave {left right} {
    set units {}
    foreach one $left two $right {lappend units $one $two}
    return $units
}
proc resrow {args} {
    global rows
    set units {}
    foreach group $args {lappend units {*}$group}
    lappend rows [list res "" $units]
}

# split every resistor into equal series units and interleave the two legs
resrow {{2 77.32 vss vss}} \
    [interleave [chain 2 77.32 10 {inp midp innerp}] [chain 2 77.32 10 {inn midn innern}]] \
    [interleave [chain 2 77.32 10 {calp vcm}] [chain 2 77.32 10 {caln vcm}]] {{2 77.32 vss vss}}
resrow {{2 77.15 vss vss}} \
    [interleave [chain 2 77.15 38 {v2p tapp}] [chain 2 77.15 38 {v2n tapn}]] \
    [interleave [chain 2 77 2 {tapp vcm}] [chain 2 77 2 {tapn vcm}]] {{2 77 vss vss}}
resrow {{2 76.71 vss vss}} \
    [interleave [chain 2 76.71 42 {tapp vgn}] [chain 2 76.71 42 {tapn vgp}]] {{2 76.71 vss vss}}
resrow {{1 15 vss vss}} [chain 1 15 1 {v1p zerop}] [chain 1 15 1 {v1n zeron}] {{1 15 vss vss}} \
    {{0.5 30 vss vss}} [interleave [chain 0.5 30 20 {v1p sense}] [chain 0.5 30 20 {v1n sense}]] {{0.5 30 vss vss}}

# rows of capacitors: width, top plate, bottom plate
lappend rows [list cap "" {
    {30 zerop stage1p} {30 zeron stage1n} {7 v1p sense} {7 v1n sense}
}]

# rows of transistors: name, type, w, l, fingers, drain, gate, source
# The devices on the amplifier's fast nodes come first, next to the spines.
proc mosrow {well devices} {
    global rows
    lappend rows [list mos $well $devices]
}
mosrow "" {
    {m21 n 60 4 15 v1p ib vss} {m22 n 60 4 15 v1n ib vss} {m8 n 36 4 9 tail ib vss}
    {m23 n 8 4 2 cmtail ib vss} {m1 n 8 4 2 ib ib vss} {m2 n 4 4 1 pbias ib vss} {m6 n 4 4 1 pload ib vss}
}
mosrow vdd {
    {m19 p 40 0.5 8 v1p stage1p vdd} {m20 p 40 0.5 8 v1n stage1n vdd}
    {m13 p 10 0.5 2 stage1p pbias loadp} {m14 p 10 0.5 2 stage1n pbias loadn}
    {m17 p 2 2 1 loadp cmfb vdd} {m18 p 2 2 1 loadn cmfb vdd}
    {m15 p 12 4 3 loadp pload vdd} {m16 p 12 4 3 loadn pload vdd}
    {m26 p 2 2 1 cmfb cmfb vdd} {m27 p 2 2 1 reference reference vdd}
    {m7 p 4 4 1 pload pload vdd} {m3 p 0.8 4 1 pbias pbias vdd} {m4 p 0.8 4 1 nbias pbias vdd}
}

# cross-couple the input pair as ABBA between dummies
mosrow "" {
    {m11 n 20 0.5 2 stage1p nbias sourcep} {m12 n 20 0.5 2 stage1n nbias sourcen}
    {dummy1 n 10 2 1 vss vss vss}
    {m9a n 40 2 4 sourcep vgp tail} {m10a n 40 2 4 sourcen vgn tail}
    {m10b n 40 2 4 sourcen vgn tail} {m9b n 40 2 4 sourcep vgp tail}
    {dummy2 n 10 2 1 vss vss vss}
    {m24 n 8 1 1 cmfb sense cmtail} {m25 n 8 1 1 reference vcm cmtail} {m5 n 1 2 1 nbias nbias tail}
}

# list the calibration switches, each with its own inverter
set switches {{mp midp vcm} {mn midn vcm} {cp vgp calp} {cn vgn caln}}
set nrow {}
set prow {}
foreach switch $switches {
    lassign $switch tag a b
    lappend nrow [list t${tag}n n 16 0.5 4 $a cal $b] [list t${tag}i n 0.5 0.13 1 enb_$tag cal vss]
    lappend prow [list t${tag}p p 32 0.5 8 $a enb_$tag $b] [list t${tag}q p 1 0.13 1 enb_$tag cal vdd]
}
mosrow "" $nrow
mosrow vdd $prow

# list the series switches in wells on their virtual grounds
set prow {}
foreach index {1 2 3 4 5 6} {lappend prow [list serp$index p 32 0.25 8 innerp cal vgp]}
mosrow vgp $prow
set prow {}
foreach index {1 2 3 4 5 6} {lappend prow [list sern$index p 32 0.25 8 innern cal vgn]}
mosrow vgn $prow

# list the array switches of both arrays
set nrow {}
set prow {}
foreach {array vg output} {p vgp v1n n vgn v1p} {
    foreach bit {0 1 2 3} width {2 4 8 16} fingers {1 1 2 4} pfingers {1 2 4 8} {
        set plate plate_$array$bit
        set inverse d${bit}b_$array
        lappend nrow [list a$array${bit}i n 0.5 0.13 1 $inverse d$bit vss] \
            [list a$array${bit}g n $width 0.5 $fingers $vg d$bit $plate] \
            [list a$array${bit}o n 1 0.5 1 $plate $inverse $output]
        lappend prow [list a$array${bit}q p 1 0.13 1 $inverse d$bit vdd] \
            [list a$array${bit}h p [expr {2 * $width}] 0.5 $pfingers $plate $inverse $vg] \
            [list a$array${bit}p p 2 0.5 1 $output d$bit $plate]
    }
}
mosrow "" $nrow
mosrow vdd $prow

# build the common-centroid matrix of both arrays inside a ring of dummies
set matrix_rows 8
set matrix_columns 10
set places {}
for {set row 0} {$row < $matrix_rows} {incr row} {
    for {set column 0} {$column < $matrix_columns} {incr column} {
        set distance [expr {pow($row - ($matrix_rows - 1) / 2.0, 2) + pow($column - ($matrix_columns - 1) / 2.0, 2)}]
        lappend places [list $distance $row $column]
    }
}
# The lone bit-0 units form one mirrored pair, one array at each place.
set groups {{p0 n0}}
foreach entry {{1 1} {2 2} {3 4} {u 11}} {
    lassign $entry bit pairs
    for {set index 0} {$index < $pairs} {incr index} {lappend groups [list p$bit p$bit] [list n$bit n$bit]}
}
lappend groups {x x} {x x} {x x}
set taken [dict create]
set group 0
foreach place [lsort -real -index 0 [lsort -integer -index 2 [lsort -integer -index 1 $places]]] {
    lassign $place distance row column
    if {[dict exists $taken $row,$column]} continue
    set mirror [expr {$matrix_rows - 1 - $row}],[expr {$matrix_columns - 1 - $column}]
    lassign [lindex $groups $group] first second
    dict set taken $row,$column $first
    dict set taken $mirror $second
    incr group
}
set nets {pu {vgp v1n} p0 {plate_p0 v1n} p1 {plate_p1 v1n} p2 {plate_p2 v1n} p3 {plate_p3 v1n}
    nu {vgn v1p} n0 {plate_n0 v1p} n1 {plate_n1 v1p} n2 {plate_n2 v1p} n3 {plate_n3 v1p} x {vss vss}}
set ring {14.85 vss vss}
lappend rows [list cap "" [lrepeat [expr {$matrix_columns + 2}] $ring]]
for {set row 0} {$row < $matrix_rows} {incr row} {
    set units [list $ring]
    for {set column 0} {$column < $matrix_columns} {incr column} {
        lappend units [list 14.85 {*}[dict get $nets [dict get $taken $row,$column]]]
    }
    lappend rows [list cap "" [lappend units $ring]]
}
lappend rows [list cap "" [lrepeat [expr {$matrix_columns + 2}] $ring]]

# place the items of each row and collect their terminals
# A terminal is {channel x y net}, where channel 2r lies below row r and 2r+1 above it.
set items {}
set pins {}
set lifts {}
set row 0
foreach entry $rows {
    lassign $entry kind well devices
    set x 3.0
    set height 0
    if {$kind eq "mos"} {
        lappend pins [list [expr {2 * $row}] 1.8 -1.5 [expr {$well eq "" ? "vss" : $well}]]
    }
    foreach device $devices {
        switch $kind {
            mos {
                lassign $device name type w l fingers drain gate source
                set generator [expr {$type eq "n" ? "sg13_lv_nmos" : "sg13_lv_pmos"}]
                # The generator puts a narrow finger's drain via too close to its gate via, so
                # such fingers get their vias below the device instead.
                set narrow [expr {$w / double($fingers) < 0.8}]
                set vias [expr {$narrow ? {viasrc 0 viadrn 0} : {}}]
                lassign [part $generator w [expr {$w / double($fingers)}] l $l nf $fingers botc 0 {*}$vias] cell width tall
                set edge [expr {$type eq "n" ? 0.0 : 0.31}]
                set floor [expr {$type eq "n" ? 0.18 : 0.31}]
                set step [expr {($width - 2 * $edge - 0.3) / $fingers}]
                for {set index 0} {$index <= $fingers} {incr index} {
                    set column [expr {$x + $edge + 0.15 + $index * $step}]
                    set stub [expr {$floor + 0.2}]
                    if {$narrow} {
                        set stub [expr {-0.4 - 0.5 * ($index % 2)}]
                        lappend lifts [list $row $column $stub [expr {$floor + 0.2}]]
                    }
                    lappend pins [list [expr {2 * $row}] $column $stub [expr {$index % 2 ? $source : $drain}]]
                    if {$index < $fingers} {
                        lappend pins [list [expr {2 * $row + 1}] [expr {$column + $step / 2}] [expr {$tall - 0.15}] $gate]
                    }
                }
            }
            res {
                lassign $device w l bottom top
                lassign [part rppd w $w l $l bar 0 guard 0] cell width tall
                lappend pins [list [expr {2 * $row}] [expr {$x + $width / 2}] 0.33 $bottom]
                lappend pins [list [expr {2 * $row + 1}] [expr {$x + $width / 2}] [expr {$tall - 0.33}] $top]
            }
            cap {
                lassign $device w top bottom
                lassign [part cap_cmim w $w l $w] cell width tall
                set offset [expr {min(3.0, $w / 2 - 1.02)}]
                lappend pins [list [expr {2 * $row}] [expr {$x + $width / 2 - $offset}] -3.8 $top]
                lappend pins [list [expr {2 * $row}] [expr {$x + $width / 2 + $offset}] -3.8 $bottom]
            }
        }
        lappend items [list $row $kind $cell $x $width $tall $device]
        set height [expr {max($height, $tall)}]
        set x [expr {$x + $width + ($kind eq "cap" ? 1.0 : $gap)}]
    }
    lappend heights $height
    lappend extents [expr {$x - $gap + 0.5}]
    incr row
}

# give every net that leaves its channel a spine
# The amplifier's fast nets take the spines nearest the devices, each beside a quiet net. Each
# array's plates sit between its own virtual ground and output, so the two outputs and the two
# virtual grounds never run side by side.
set order {stage1p pbias stage1n nbias zerop pload zeron ib v1p vgn plate_n3 plate_n2 plate_n1 plate_n0
    cmfb vcm sourcep cmtail sourcen reference loadp cal loadn tail sense vss
    plate_p0 plate_p1 plate_p2 plate_p3 vgp v1n vdd d0 d1 d2 d3}
set seen [dict create]
foreach pin $pins {dict lappend seen [lindex $pin 3] [lindex $pin 0]}
set global {}
foreach net [lsort [dict keys $seen]] {
    if {[llength [lsort -unique [dict get $seen $net]]] > 1 || $net in $ports} {lappend global $net}
}
set spines [dict create]
foreach net [concat $order [lsort [lmap net $global {expr {$net in $order ? [continue] : $net}}]]] {
    if {$net in $global} {dict set spines $net [expr {-1.0 - [dict size $spines] * $pitch}]}
}

# pack each channel's nets onto tracks, leftmost first
set tracks [dict create]
set counts [dict create]
set spans [dict create]
foreach pin $pins {
    lassign $pin channel x y net
    set key $channel,$net
    if {[dict exists $spans $key]} {
        lassign [dict get $spans $key] low high
        dict set spans $key [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
    } else {
        set low [expr {[dict exists $spines $net] ? [dict get $spines $net] : $x}]
        dict set spans $key [list $low $x]
    }
}
foreach key [lsort -real -index 1 [lmap {key span} $spans {list $key [lindex $span 0]}]] {
    set key [lindex $key 0]
    lassign [split $key ,] channel net
    lassign [dict get $spans $key] low high
    set ends [expr {[dict exists $counts $channel] ? [dict get $counts $channel] : {}}]
    set track 0
    while {$track < [llength $ends] && [lindex $ends $track] + $pitch > $low} {incr track}
    if {$track == [llength $ends]} {lappend ends $high} else {lset ends $track $high}
    dict set counts $channel $ends
    dict set tracks $key $track
}
proc depth {channel} {
    global counts pitch
    set used [expr {[dict exists $counts $channel] ? [llength [dict get $counts $channel]] : 0}]
    return [expr {1.0 + $used * $pitch}]
}

# stack the rows with their channels and ties
load integrator1 -force
set y 0.0
set bases {}
set floors {}
for {set row 0} {$row < [llength $rows]} {incr row} {
    lassign [lindex $rows $row] kind well
    lappend floors $y
    set y [expr {$y + [depth [expr {2 * $row}]]}]
    if {$kind eq "mos"} {
        set tie [expr {$y + 0.6}]
        set y [expr {$tie + 0.6 + 1.2}]
        set start 1.0
        set stop [lindex $extents $row]
        if {$well eq ""} {
            rect psd $start $tie $stop [expr {$tie + 0.6}]
            rect psc [expr {$start + 0.15}] [expr {$tie + 0.15}] [expr {$stop - 0.15}] [expr {$tie + 0.45}]
        } else {
            rect nwell [expr {$start - 0.6}] [expr {$tie - 0.6}] [expr {$stop + 0.6}] [expr {$y + [lindex $heights $row] + 0.6}]
            rect nsd $start $tie $stop [expr {$tie + 0.6}]
            rect nsc [expr {$start + 0.15}] [expr {$tie + 0.15}] [expr {$stop - 0.15}] [expr {$tie + 0.45}]
        }
        rect metal1 [expr {$start + 0.1}] [expr {$tie + 0.1}] [expr {$stop - 0.1}] [expr {$tie + 0.5}]
        via via1 [expr {$start + 0.8}] [expr {$tie + 0.3}]
    } elseif {$kind eq "cap"} {
        set y [expr {$y + 4.4}]
    }
    lappend bases $y
    set y [expr {$y + [lindex $heights $row] + ($kind eq "mos" ? 0.8 : 0.6)}]
    lappend ceilings $y
    puts "row $row: $kind from [g [lindex $floors end]] to [g $y] um"
    set y [expr {$y + [depth [expr {2 * $row + 1}]] + 0.6}]
}

# place the devices
foreach item $items {
    lassign $item row kind cell x width tall device
    set base [lindex $bases $row]
    box [g $x]um [g $base]um [g $x]um [g $base]um
    getcell $cell

    # bring the capacitor plates down to Metal2
    if {$kind eq "cap"} {
        set w [lindex $device 0]
        set centre [expr {$x + $width / 2}]
        set middle [expr {$base + $tall / 2}]
        set offset [expr {min(3.0, $w / 2 - 1.02)}]
        set island [expr {$base - 1.4}]
        set top [expr {$centre - $offset}]
        rect metal6 [expr {$top - 0.82}] [expr {$island - 0.82}] [expr {$top + 0.82}] [expr {$middle - $w / 2 + 1.0}]
        rect metal5 [expr {$top - 0.9}] [expr {$island - 0.9}] [expr {$top + 0.9}] [expr {$island + 0.9}]
        rect via5 [expr {$top - 0.31}] [expr {$island - 0.31 + 0.3}] [expr {$top + 0.31}] [expr {$island + 0.31 + 0.3}]
        set bottom [expr {$centre + $offset}]
        rect metal5 [expr {$bottom - 0.5}] [expr {$island - 0.9}] [expr {$bottom + 0.5}] [expr {$base + 0.3}]
        foreach column [list $top $bottom] {
            via via4 $column [expr {$island - 0.6}]
            rect metal4 [expr {$column - 0.15}] [expr {$island - 1.75}] [expr {$column + 0.15}] [expr {$island - 0.45}]
            via via3 $column [expr {$island - 1.6}]
            rect metal3 [expr {$column - 0.15}] [expr {$island - 2.55}] [expr {$column + 0.15}] [expr {$island - 1.45}]
            via via2 $column [expr {$island - 2.4}]
        }
    }
}

# bring narrow drains and sources down to their vias
foreach lift $lifts {
    lassign $lift row x low high
    set base [lindex $bases $row]
    rect metal1 [expr {$x - 0.1}] [expr {$base + $low - 0.15}] [expr {$x + 0.1}] [expr {$base + $high}]
    via via1 $x [expr {$base + $low}]
}

# drop every terminal to its track and run the tracks to the spines
set reach [dict create]
foreach pin $pins {
    lassign $pin channel x y net
    set row [expr {$channel / 2}]
    set track [dict get $tracks $channel,$net]
    set pin_y [expr {[lindex $bases $row] + $y}]
    if {$channel % 2} {
        set track_y [expr {[lindex $ceilings $row] + 0.5 + $track * $pitch}]
        rect metal2 [expr {$x - 0.1}] [expr {$pin_y - 0.1}] [expr {$x + 0.1}] [expr {$track_y + 0.15}]
    } else {
        set track_y [expr {[lindex $floors $row] + 0.5 + $track * $pitch}]
        rect metal2 [expr {$x - 0.1}] [expr {$track_y - 0.15}] [expr {$x + 0.1}] [expr {$pin_y + 0.1}]
    }
    via via2 $x $track_y
    lassign [dict get $spans $channel,$net] low high
    rect metal3 [expr {$low - 0.15}] [expr {$track_y - 0.15}] [expr {$high + 0.15}] [expr {$track_y + 0.15}]
    if {[dict exists $spines $net]} {
        set spine [dict get $spines $net]
        via via3 $spine $track_y
        if {[dict exists $reach $net]} {
            lassign [dict get $reach $net] low high
            dict set reach $net [list [expr {min($low, $track_y)}] [expr {max($high, $track_y)}]]
        } else {
            dict set reach $net [list $track_y $track_y]
        }
    }
}

# draw the spines and label the ports on them
foreach net [dict keys $spines] {
    set spine [dict get $spines $net]
    lassign [dict get $reach $net] low high
    set high [expr {max($high, $low + 0.6)}]
    rect metal4 [expr {$spine - 0.15}] [expr {$low - 0.15}] [expr {$spine + 0.15}] [expr {$high + 0.15}]
    if {$net in $ports} {
        box [g [expr {$spine - 0.15}]]um [g [expr {$high - 0.15}]]um [g [expr {$spine + 0.15}]]um [g [expr {$high + 0.15}]]um
        label $net c metal4
        select area label
        port make
    }
}

# write the layout
select top cell
puts "integrator1: [llength $items] devices, [dict size $spines] spines, bounding box [box values] um"
file mkdir [file dirname $out]
gds write $out
quit -noprompt
