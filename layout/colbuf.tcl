# Column buffer layout

set netlist_path build/netlist/colbuf_flat.spice
if {[info exists env(COLBUF_NETLIST)]} {set netlist_path $env(COLBUF_NETLIST)}
set out_dir build/layout
set top_cell colbuf
set pair_gates {IN OUT}
set output_net OUT
set loop_nets {GN GP KA DX}

# Placement and wiring sizes in microns
set finger_max 10.0
set pair_finger_max 20.0
set row_width 140.0
set device_gap 1.0
set ring_clear 1.0
set zone_clear 0.6
set zone_min 2.5
set row_gap 0.6
set track_width 0.4
set track_space 0.4
set rail_width 1.2
set trunk_width 0.6
set wide_trunk_width 1.8
set trunk_space 1.0
set spine_clear 2.0
set cap_gap 3.0
set rails {VDD VSS}
set wide_nets {VDD VSS OUT}
set vertical_space 0.6
set loop_space 0.6
set loop_array_width 180.0

puts "colbuf layout: netlist $netlist_path"

# Read the netlist

proc spice_value {text} {
    set scale {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    if {![regexp -nocase {^([-+0-9.eE]+)(meg|[tgkmunpf])?} $text -> number suffix]} {
        error "cannot read the value $text"
    }
    set value [expr {double($number)}]
    if {$suffix ne ""} {set value [expr {$value * [dict get $scale [string tolower $suffix]]}]}
    # Sizes in metres become microns
    if {$value < 1e-3} {set value [expr {$value * 1e6}]}
    return $value
}

proc read_netlist {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle

    set lines {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} continue
        if {[string index $line 0] eq "+"} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }

    set subckts [dict create]
    set current ""
    foreach line $lines {
        # Replace quoted expressions, whose spaces would split the words; a size given as one then fails to read.
        regsub -all {'[^']*'} $line {?} line
        regsub -all {\s*=\s*} $line {=} line
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            set current [lindex $words 1]
            dict set subckts $current ports [lrange $words 2 end]
            dict set subckts $current instances {}
        } elseif {$first eq ".ends"} {
            set current ""
        } elseif {$current ne "" && [string index $first 0] eq "x"} {
            set nodes {}
            set params [dict create]
            foreach word [lrange $words 1 end] {
                if {[string first = $word] > 0} {
                    lassign [split $word =] key value
                    dict set params [string tolower $key] $value
                } else {
                    lappend nodes $word
                }
            }
            set instance [dict create name [lindex $words 0] model [lindex $nodes end] \
                nodes [lrange $nodes 0 end-1] params $params]
            dict with subckts $current {lappend instances $instance}
        } elseif {$current ne "" && [string index $first 0] ne "."} {
            puts "colbuf layout: skipping [lindex $words 0] in $current, not a kit device"
        }
    }
    return $subckts
}

# Flatten the hierarchy into devices

proc flatten_devices {subckts name prefix netmap} {
    set devices {}
    foreach instance [dict get $subckts $name instances] {
        set path $prefix[dict get $instance name]
        set model [dict get $instance model]
        set nets {}
        foreach node [dict get $instance nodes] {
            if {[dict exists $netmap $node]} {
                lappend nets [dict get $netmap $node]
            } else {
                lappend nets $prefix$node
            }
        }
        if {[dict exists $subckts $model]} {
            set inner [dict create]
            foreach port [dict get $subckts $model ports] net $nets {
                dict set inner $port $net
            }
            lappend devices {*}[flatten_devices $subckts $model $path/ $inner]
            continue
        }
        set params [dict get $instance params]
        set count 1
        if {[dict exists $params m]} {set count [expr {int([dict get $params m])}]}
        if {[string match *nfet_g5v0d10v5 $model]} {
            set kind n
        } elseif {[string match *pfet_g5v0d10v5 $model]} {
            set kind p
        } elseif {[string match *cap_mim_m3_1 $model]} {
            set kind c
        } else {
            error "no drawing for $path ($model)"
        }
        set fingers 1
        if {[dict exists $params nf]} {set fingers [expr {int([spice_value [dict get $params nf]])}]}
        for {set copy 0} {$copy < $count} {incr copy} {
            lappend devices [dict create path $path kind $kind nets $nets \
                w [spice_value [dict get $params w]] l [spice_value [dict get $params l]] \
                nf $fingers]
        }
    }
    return $devices
}

set subckts [read_netlist $netlist_path]
if {![dict exists $subckts $top_cell]} {error "no subcircuit $top_cell in $netlist_path"}
set top_ports [dict get $subckts $top_cell ports]
set top_map [dict create]
foreach port $top_ports {dict set top_map $port $port}
set devices [flatten_devices $subckts $top_cell "" $top_map]
set order 0
set devices [lmap device $devices {dict set device order [incr order]}]
puts "colbuf layout: [llength $devices] devices under $top_cell"

# Sort devices into groups

proc size_key {device} {
    return [format "%.3f/%.3f" [dict get $device w] [dict get $device l]]
}

foreach kind {n p} {
    set counts [dict create]
    foreach device $devices {
        if {[dict get $device kind] eq $kind} {dict incr counts [size_key $device]}
    }
    set unit($kind) ""
    set best 0
    dict for {key count} $counts {
        if {$count > $best} {set best $count; set unit($kind) $key}
    }
    puts "colbuf layout: $kind unit $unit($kind) um, $best devices"
}

# The pair is every NMOS gated by IN or OUT that drains off the loop and
# has no source on them, which leaves out the slew boost devices.
set pair {}
set units(n) {}
set units(p) {}
set others(n) {}
set others(p) {}
set caps {}
foreach device $devices {
    set kind [dict get $device kind]
    if {$kind eq "c"} {
        lappend caps $device
    } elseif {$kind eq "n" && [lindex [dict get $device nets] 1] in $pair_gates
              && [lindex [dict get $device nets] 0] ni $loop_nets
              && [lindex [dict get $device nets] 2] ni $pair_gates} {
        lappend pair $device
    } elseif {[size_key $device] eq $unit($kind)} {
        lappend units($kind) $device
    } else {
        lappend others($kind) $device
    }
}

# Split off the feedback loop
# Every device on a loop net, with its series partners and matched siblings, goes to the loop rows beside the capacitors.

proc loop_rank {device} {
    global loop_nets
    set best [llength $loop_nets]
    foreach net [lrange [dict get $device nets] 0 2] {
        set index [lsearch -exact $loop_nets $net]
        if {$index >= 0 && $index < $best} {set best $index}
    }
    return $best
}

proc loop_spread {device} {
    global loop_nets
    set last -1
    foreach net [lrange [dict get $device nets] 0 2] {
        set last [expr {max($last, [lsearch -exact $loop_nets $net])}]
    }
    return $last
}

proc in_loop {device} {
    return [expr {[loop_rank $device] < [llength $::loop_nets]}]
}

# Count the devices on each net, to find private series nodes
set net_devices [dict create]
foreach device $devices {
    foreach net [lsort -unique [lrange [dict get $device nets] 0 2]] {dict incr net_devices $net}
}

# Move whole mirror families of loop units into their own arrays
foreach kind {n p} {
    set loop_gates {}
    foreach device $units($kind) {
        if {[in_loop $device]} {lappend loop_gates [lindex [dict get $device nets] 1]}
    }
    set loop_units($kind) {}
    set kept {}
    foreach device $units($kind) {
        if {[lindex [dict get $device nets] 1] in $loop_gates} {
            lappend loop_units($kind) $device
        } else {
            lappend kept $device
        }
    }
    set units($kind) $kept
}

# Order the loop devices: output devices, loop gates, loop drains, then siblings
proc loop_class {device} {
    global output_net
    lassign [dict get $device nets] d g s
    if {$output_net in [list $d $s]} {return 0}
    if {[lsearch -exact $::loop_nets $g] >= 0} {return 1}
    return 2
}

foreach kind {n p} {
    set seeds {}
    set rest {}
    foreach device $others($kind) {
        if {[in_loop $device]} {lappend seeds $device} else {lappend rest $device}
    }
    set seeds [lsort -command {apply {{a b} {
        foreach key {loop_class loop_rank loop_spread} {
            set difference [expr {[$key $a] - [$key $b]}]
            if {$difference != 0} {return $difference}
        }
        return [expr {[dict get $a order] - [dict get $b order]}]
    }}} $seeds]

    # Follow each seed with the devices on its private series nodes
    # A partner longer than its seed goes to the end of the row instead, where it stretches no loop track.
    set ordered {}
    set long {}
    foreach device $seeds {
        lappend ordered $device
        set nodes {}
        foreach net [lrange [dict get $device nets] 0 2] {
            if {$net ni $rails && $net ni $top_ports && $net ni $loop_nets && [dict get $net_devices $net] == 2} {
                lappend nodes $net
            }
        }
        set remaining {}
        foreach other $rest {
            lassign [dict get $other nets] d g s
            set linked 0
            foreach net $nodes {if {$net in [list $d $s]} {set linked 1}}
            if {!$linked} {
                lappend remaining $other
            } elseif {[dict get $other l] > [dict get $device l]} {
                lappend long $other
            } else {
                lappend ordered $other
            }
        }
        set rest $remaining
    }
    lappend ordered {*}$long

    # Keep the matched siblings of the seeds in the same block for a row of their own
    set siblings {}
    set remaining {}
    foreach other $rest {
        set sibling 0
        foreach device $seeds {
            if {[file dirname [dict get $device path]] eq [file dirname [dict get $other path]]
                && [size_key $device] eq [size_key $other]
                && [lindex [dict get $device nets] 1] eq [lindex [dict get $other nets] 1]} {
                set sibling 1
                break
            }
        }
        if {$sibling} {lappend siblings $other} else {lappend remaining $other}
    }
    set loop_others($kind) $ordered
    set loop_siblings($kind) $siblings
    set others($kind) $remaining
    puts "colbuf layout: $kind loop devices [join [lmap device $ordered {dict get $device path}]]"
}

# Bring the devices on the cascodes' own gate nets next to the loop block
# Only nets inside a block count; the shared bias lines run everywhere.
set cascode_gates {}
foreach kind {n p} {
    foreach device [concat $loop_others($kind) $loop_siblings($kind)] {
        set gate [lindex [dict get $device nets] 1]
        if {[string first / $gate] >= 0 && $gate ni $cascode_gates} {lappend cascode_gates $gate}
    }
}
foreach kind {n p} {
    set remaining {}
    foreach device $others($kind) {
        set linked 0
        foreach net [lrange [dict get $device nets] 0 2] {
            if {$net in $cascode_gates} {set linked 1}
        }
        if {$linked} {lappend loop_siblings($kind) $device} else {lappend remaining $device}
    }
    set others($kind) $remaining
}

# Find the nodes that join the loop block to the pair and to the sinks in the unit arrays
# They get verticals over their own devices too, instead of trunks in the spine.
set cascode_nodes {}
set unit_nets {}
foreach kind {n p} {
    foreach device $units($kind) {lappend unit_nets {*}[lrange [dict get $device nets] 0 2]}
}
foreach kind {n p} {
    foreach device $loop_others($kind) {
        lassign [dict get $device nets] d g s
        foreach net [list $d $s] {
            if {$net in $unit_nets && $net ni $rails && $net ni $top_ports && $net ni $loop_nets
                && $net ni $cascode_nodes} {
                lappend cascode_nodes $net
            }
        }
    }
}
set block_nets {}
foreach kind {n p} {
    foreach device [concat $loop_others($kind) $loop_siblings($kind)] {
        lappend block_nets {*}[lrange [dict get $device nets] 0 2]
    }
}
foreach device $pair {
    lassign [dict get $device nets] d g s
    foreach net [list $d $s] {
        if {$net in $block_nets && $net ni $rails && $net ni $top_ports && $net ni $cascode_nodes} {
            lappend cascode_nodes $net
        }
    }
}

# Find the rail of each kind from the bodies
foreach kind {n p} {
    set body($kind) ""
    foreach device $devices {
        if {[dict get $device kind] ne $kind} continue
        set net [lindex [dict get $device nets] 3]
        if {$body($kind) eq ""} {set body($kind) $net}
        if {$net ne $body($kind)} {
            error "[dict get $device path] has its body on $net, not on the ring's $body($kind)"
        }
    }
}

# Draw the device cells

snap internal

proc um {value} {
    return [format %.3fum [expr {round($value * 200.0) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc place_box {x y} {
    box values [um $x] [um $y] [um $x] [um $y]
}

proc box_um {} {
    return [lmap value [box values] {expr {$value / 200.0}}]
}

proc mos_cell {kind w l nf} {
    global cell_box
    set name [string map {. p} [format "colbuf_%sfet_w%g_l%g_nf%d" $kind $w $l $nf]]
    if {[info exists cell_box($name)]} {return $name}
    cellname create $name
    load $name
    set params [sky130::sky130_fd_pr__${kind}fet_g5v0d10v5_defaults]
    dict set params w $w
    dict set params l $l
    dict set params nf $nf
    dict set params guard 0
    sky130::sky130_fd_pr__${kind}fet_g5v0d10v5_draw $params
    select top cell
    set cell_box($name) [box_um]
    return $name
}

proc cap_cell {w l} {
    global cell_box cap_plate
    set name [string map {. p} [format "colbuf_mim_w%g_l%g" $w $l]]
    if {[info exists cell_box($name)]} {return $name}
    cellname create $name
    load $name
    set params [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
    dict set params w $w
    dict set params l $l
    sky130::sky130_fd_pr__cap_mim_m3_1_draw $params
    select top cell
    set cell_box($name) [box_um]
    # The fixed box is the bottom plate under the capacitor
    set cap_plate($name) [lmap value [property FIXED_BBOX] {expr {$value / 200.0}}]
    return $name
}

# Split a device into fingers no wider than the limit
proc finger_count {w limit} {
    return [expr {max(1, int(ceil($w / $limit - 1e-6)))}]
}

proc finger_width {w nf} {
    return [expr {round($w / $nf * 100.0) / 100.0}]
}

# Make a row item of a device drawn as nf fingers of width w
proc make_item {device nf w {dummy 0}} {
    set kind [dict get $device kind]
    set l [dict get $device l]
    lassign [dict get $device nets] d g s b
    return [dict create cell [mos_cell $kind $w $l $nf] kind $kind w $w l $l nf $nf \
        d $d g $g s $s dummy $dummy path [dict get $device path]]
}

# A device given with several fingers keeps at least that many, because its
# fingers' own width sets the current of the kit's narrow devices.
proc finger_item {device {dummy 0}} {
    global finger_max
    set given [dict get $device nf]
    set nf [expr {$given * [finger_count [expr {[dict get $device w] / $given}] $finger_max]}]
    return [make_item $device $nf [finger_width [dict get $device w] $nf] $dummy]
}

proc dummy_of {device} {
    global body
    set rail $body([dict get $device kind])
    dict set device nets [list $rail $rail $rail $rail]
    dict set device path dummy
    return $device
}

# Place the input pair interdigitated and common-centroid

proc pair_rows {pair} {
    global pair_finger_max
    if {$pair eq {}} {return {}}
    set pair [lsort -command {apply {{a b} {
        set ga [lindex [dict get $a nets] 1]
        set gb [lindex [dict get $b nets] 1]
        if {$ga ne $gb} {return [string compare $ga $gb]}
        return [string compare [dict get $a path] [dict get $b path]]
    }}} $pair]
    # Alternate the two gates in the base order
    set half [expr {[llength $pair] / 2}]
    set order {}
    for {set index 0} {$index < $half} {incr index} {
        lappend order [lindex $pair $index] [lindex $pair [expr {$index + $half}]]
    }
    if {[llength $pair] % 2} {lappend order [lindex $pair end]}

    set widest 0
    foreach device $pair {set widest [expr {max($widest, [dict get $device w])}]}
    set pieces [finger_count $widest $pair_finger_max]
    if {$pieces % 2} {incr pieces}

    set first [lindex $order 0]
    set dummy [make_item [dummy_of $first] 1 [finger_width [dict get $first w] $pieces] 1]
    set items [list $dummy]
    for {set piece 0} {$piece < $pieces} {incr piece} {
        set sequence [expr {$piece % 2 ? [lreverse $order] : $order}]
        foreach device $sequence {
            lappend items [make_item $device 1 [finger_width [dict get $device w] $pieces]]
        }
    }
    lappend items $dummy
    puts "colbuf layout: input pair in $pieces pieces per device"
    return [list [dict create kind [dict get $dummy kind] items $items]]
}

# Place matched unit arrays in common centroid

# Fit an array of units into rows no wider than the width, with room for the end dummies
proc array_shape {units width} {
    global row_width device_gap
    if {$width == 0} {set width $row_width}
    set sample [finger_item [lindex $units 0]]
    lassign $::cell_box([dict get $sample cell]) x1 y1 x2 y2
    set pitch [expr {$x2 - $x1 + $device_gap}]
    set most [expr {max(1, int(floor($width / $pitch)) - 2)}]
    set count [llength $units]
    set rows [expr {int(ceil(double($count) / $most))}]
    set columns [expr {int(ceil(double($count) / $rows))}]
    return [list $rows $columns]
}

proc unit_rows {kind units {width 0}} {
    if {$units eq {}} {return {}}
    lassign [array_shape $units $width] rows columns
    set count [llength $units]
    set slots [expr {$rows * $columns}]

    # Pair each slot with its mirror through the centre, nearest first
    set centre_row [expr {($rows - 1) / 2.0}]
    set centre_column [expr {($columns - 1) / 2.0}]
    set pairs {}
    set middle {}
    for {set slot 0} {$slot < $slots} {incr slot} {
        set mirror [expr {$slots - 1 - $slot}]
        if {$mirror < $slot} continue
        set row [expr {$slot / $columns}]
        set column [expr {$slot % $columns}]
        set distance [expr {hypot($row - $centre_row, $column - $centre_column)}]
        if {$mirror == $slot} {
            set middle $slot
        } else {
            lappend pairs [list $distance $slot $mirror]
        }
    }
    set pairs [lsort -real -index 0 $pairs]

    # Group the units by their terminals
    set groups [dict create]
    foreach device $units {
        dict lappend groups [lrange [dict get $device nets] 0 2] $device
    }

    # Put the odd units nearest the centre, then deal pairs round the groups
    set filled [dict create]
    set singles {}
    dict for {key members} $groups {
        if {[llength $members] % 2} {
            lappend singles [lindex $members end]
            dict set groups $key [lrange $members 0 end-1]
        }
    }
    set free {}
    if {$middle ne ""} {lappend free $middle}
    while {[llength $free] < [llength $singles]} {
        set pairs [lassign $pairs nearest]
        lappend free [lindex $nearest 1] [lindex $nearest 2]
    }
    foreach device $singles slot [lrange $free 0 [expr {[llength $singles] - 1}]] {
        dict set filled $slot $device
    }
    set order [lsort -integer -decreasing -stride 2 -index 1 [concat {*}[lmap {key members} $groups {
        list $key [llength $members]
    }]]]
    set keys [lmap {key size} $order {set key}]

    # Deal first to the units on the loop block's cascode nodes, so that their pairs sit nearest the centre together
    set first {}
    set later {}
    foreach key $keys {
        if {[lindex $key 0] in $::cascode_nodes} {lappend first $key} else {lappend later $key}
    }
    set keys [concat $first $later]
    while {[llength $pairs] > 0} {
        set dealt 0
        foreach key $keys {
            set members [dict get $groups $key]
            if {$members eq {} || [llength $pairs] == 0} continue
            set pairs [lassign $pairs nearest]
            dict set filled [lindex $nearest 1] [lindex $members 0]
            dict set filled [lindex $nearest 2] [lindex $members 1]
            dict set groups $key [lrange $members 2 end]
            set dealt 1
        }
        if {!$dealt} break
    }

    set dummy [finger_item [dummy_of [lindex $units 0]] 1]
    set result {}
    for {set row 0} {$row < $rows} {incr row} {
        set items [list $dummy]
        for {set column 0} {$column < $columns} {incr column} {
            set slot [expr {$row * $columns + $column}]
            if {[dict exists $filled $slot]} {
                lappend items [finger_item [dict get $filled $slot]]
            } else {
                lappend items $dummy
            }
        }
        lappend items $dummy
        lappend result [dict create kind $kind items $items]
    }
    puts "colbuf layout: $kind units in $rows rows of $columns, common centroid"
    return $result
}

# Pack the other devices into rows, tallest first

proc other_rows {kind devices} {
    global row_width device_gap
    set items {}
    foreach device $devices {
        set item [finger_item $device]
        lassign $::cell_box([dict get $item cell]) x1 y1 x2 y2
        dict set item height [expr {$y2 - $y1}]
        lappend items $item
    }
    # Sort by height class but keep the netlist order inside a class, so that series stacks stay side by side.
    set items [lsort -command {apply {{a b} {
        set class_a [expr {int(ceil([dict get $a height] / 2.5))}]
        set class_b [expr {int(ceil([dict get $b height] / 2.5))}]
        expr {$class_b - $class_a}
    }}} $items]
    set rows {}
    set current {}
    set width 0
    foreach item $items {
        lassign $::cell_box([dict get $item cell]) x1 y1 x2 y2
        set span [expr {$x2 - $x1 + $device_gap}]
        if {$current ne {} && $width + $span > $row_width} {
            lappend rows [dict create kind $kind items $current]
            set current {}
            set width 0
        }
        lappend current $item
        set width [expr {$width + $span}]
    }
    if {$current ne {}} {lappend rows [dict create kind $kind items $current]}
    return $rows
}

# Pack the loop devices in their order, output devices first

proc loop_rows {kind devices} {
    global row_width device_gap output_net
    set rows {}
    set current {}
    set width 0
    foreach device $devices {
        set item [finger_item $device]
        dict set item lead [expr {$output_net in [list [dict get $item d] [dict get $item s]]}]
        lassign $::cell_box([dict get $item cell]) x1 y1 x2 y2
        set span [expr {$x2 - $x1 + $device_gap}]
        if {$current ne {} && $width + $span > $row_width} {
            lappend rows [dict create kind $kind items $current loop 1]
            set current {}
            set width 0
        }
        lappend current $item
        set width [expr {$width + $span}]
    }
    if {$current ne {}} {lappend rows [dict create kind $kind items $current loop 1]}
    return $rows
}

# Cluster the loop units by drain net instead of spreading them in common centroid
# Each loop net fills pairs of columns from the bottom row up, and the left column of a pair is mirrored so that its
# drains face those of the right column over short tracks. This gives up the common centroid of a few units: across
# an array this small a process gradient moves a unit far less than its own random mismatch does.
proc loop_unit_rows {kind units width} {
    global loop_nets
    if {$units eq {}} {return {}}
    lassign [array_shape $units $width] rows columns

    # Order the slots by pairs of columns, bottom row first
    set order {}
    for {set pair 0} {$pair < $columns} {incr pair 2} {
        for {set row 0} {$row < $rows} {incr row} {
            for {set column $pair} {$column < min($pair + 2, $columns)} {incr column} {
                lappend order [expr {$row * $columns + $column}]
            }
        }
    }
    set pair_slots [expr {2 * $rows}]

    # Give each loop net whole pairs of columns, in the order of the loop nets
    set groups [dict create]
    foreach device $units {dict lappend groups [lindex [dict get $device nets] 0] $device}
    set filled [dict create]
    set next 0
    foreach net $loop_nets {
        if {![dict exists $groups $net]} continue
        set members [dict get $groups $net]
        foreach device $members slot [lrange $order $next [expr {$next + [llength $members] - 1}]] {
            dict set filled $slot $device
        }
        set used [expr {int(ceil(double([llength $members]) / $pair_slots))}]
        set next [expr {min($next + $used * $pair_slots, [llength $order])}]
        dict unset groups $net
    }

    # Put the other units into the slots left over
    set free {}
    foreach slot $order {
        if {![dict exists $filled $slot]} {lappend free $slot}
    }
    foreach device [concat {*}[dict values $groups]] {
        if {$free eq {}} {error "no slot left for [dict get $device path] in the loop array"}
        set free [lassign $free slot]
        dict set filled $slot $device
    }

    set dummy [finger_item [dummy_of [lindex $units 0]] 1]
    set result {}
    for {set row 0} {$row < $rows} {incr row} {
        set items [list $dummy]
        for {set column 0} {$column < $columns} {incr column} {
            set slot [expr {$row * $columns + $column}]
            if {![dict exists $filled $slot]} {
                lappend items $dummy
                continue
            }
            set item [finger_item [dict get $filled $slot]]
            # Mirror the left unit of a pair by swapping its drain and source, which a single finger allows
            if {$column % 2 == 0 && $column + 1 < $columns && [dict get $item nf] % 2} {
                set drain [dict get $item d]
                dict set item d [dict get $item s]
                dict set item s $drain
            }
            lappend items $item
        }
        lappend items $dummy
        lappend result [dict create kind $kind items $items loop 1 centred 1]
    }
    puts "colbuf layout: $kind loop units in $rows rows of $columns, clustered by drain"
    return $result
}

# Give each mirror family its own array, the largest at the bottom
proc family_rows {kind units} {
    set families [dict create]
    foreach device $units {dict lappend families [lindex [dict get $device nets] 1] $device}
    set order [lsort -integer -decreasing -stride 2 -index 1 [concat {*}[lmap {gate members} $families {
        list $gate [llength $members]
    }]]]
    set rows {}
    foreach {gate count} $order {lappend rows {*}[unit_rows $kind [dict get $families $gate]]}
    return $rows
}

# Stack the rows with the loop block above the pair

puts "colbuf layout: drawing device cells"
set rows {}
lappend rows {*}[family_rows n $units(n)]
lappend rows {*}[other_rows n $others(n)]
lappend rows {*}[pair_rows $pair]
lappend rows {*}[other_rows n $loop_siblings(n)]
lappend rows {*}[loop_unit_rows n $loop_units(n) $loop_array_width]
lappend rows {*}[loop_rows n $loop_others(n)]
lappend rows {*}[loop_rows p $loop_others(p)]
lappend rows {*}[loop_unit_rows p $loop_units(p) $loop_array_width]
lappend rows {*}[other_rows p $loop_siblings(p)]
lappend rows {*}[other_rows p $others(p)]
lappend rows {*}[lreverse [family_rows p $units(p)]]
foreach cap $caps {cap_cell [dict get $cap w] [dict get $cap l]}

# Terminal geometry of a generator device, from its origin

proc stripe_x {item index} {
    set pitch [expr {[dict get $item l] + 0.29}]
    return [expr {-[dict get $item nf] * $pitch / 2.0 + $index * $pitch}]
}

proc gate_x {item index} {
    return [expr {[stripe_x $item $index] + ([dict get $item l] + 0.29) / 2.0}]
}

proc poly_contact_y {item} {
    set offset [expr {[dict get $item kind] eq "p" ? 0.32 : 0.275}]
    return [expr {[dict get $item w] / 2.0 + $offset}]
}

proc gate_pad_y {item} {
    return [expr {-[poly_contact_y $item] - 0.045}]
}

# Vias and pads, centred

proc via1_pad {x y} {
    rect metal1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2_pad {x y} {
    rect metal2 [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc via3_pad {x y} {
    rect metal3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect metal4 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

proc via4_pad {x y} {
    rect metal4 [expr {$x - 0.8}] [expr {$y - 0.8}] [expr {$x + 0.8}] [expr {$y + 0.8}]
    rect metal5 [expr {$x - 0.8}] [expr {$y - 0.8}] [expr {$x + 0.8}] [expr {$y + 0.8}]
    rect via4 [expr {$x - 0.59}] [expr {$y - 0.59}] [expr {$x + 0.59}] [expr {$y + 0.59}]
}

# Plan each row along x, with its pads above the device bottom

proc plan_row {row} {
    global cell_box device_gap ring_clear body row_left loop_left
    set kind [dict get $row kind]
    set x [expr {$row_left + $ring_clear}]
    set tallest 0.0
    set items {}
    set pads {}
    set leading [expr {[dict exists $row loop] && ![dict exists $row centred]}]
    foreach item [dict get $row items] {
        # Start the loop devices after the output devices
        if {$leading && !([dict exists $item lead] && [dict get $item lead])} {
            set x [expr {max($x, $loop_left)}]
            set leading 0
        }
        lassign $cell_box([dict get $item cell]) x1 y1 x2 y2
        set origin_x [expr {$x - $x1}]
        set lift [expr {-$y1}]
        dict set item origin_x $origin_x
        dict set item lift $lift
        lappend items $item
        set tallest [expr {max($tallest, $y2 - $y1)}]
        set x [expr {$x + $x2 - $x1 + $device_gap}]

        set w [dict get $item w]
        set nf [dict get $item nf]
        for {set index 0} {$index <= $nf} {incr index} {
            set net [dict get $item [expr {$index % 2 ? "s" : "d"}]]
            lappend pads [list drain $net [expr {$origin_x + [stripe_x $item $index]}] \
                [expr {$lift + $w / 2.0 - 0.16}]]
        }
        if {[dict get $item dummy]} continue

        # Take the gate up at the middle finger only, as a strap joins the fingers
        set middle [expr {$nf / 2}]
        lappend pads [list gate [dict get $item g] [expr {$origin_x + [gate_x $item $middle]}] \
            [expr {$lift + [gate_pad_y $item]}]]
    }
    set width [expr {$x - $device_gap + $ring_clear - $row_left}]

    # Centre a loop array on the loop block first, then where its first loop net lines up with its vertical
    set left $row_left
    if {[dict exists $row centred]} {
        set centre [expr {[info exists ::array_centre] ? $::array_centre : $loop_left}]
        set shift [expr {$centre - $row_left - $width / 2.0}]
        set left [expr {$row_left + $shift}]
        set items [lmap item $items {dict set item origin_x [expr {[dict get $item origin_x] + $shift}]}]
        set pads [lmap pad $pads {lset pad 2 [expr {[lindex $pad 2] + $shift}]}]
    }

    # Tie the ring to its rail at both ends
    foreach x [list [expr {$left + 0.55}] [expr {$left + $width - 0.55}]] {
        lappend pads [list drain $body($kind) $x [expr {$tallest + $ring_clear}]]
    }
    return [dict create kind $kind items $items pads $pads left $left width $width tallest $tallest \
        centred [dict exists $row centred]]
}

# Measure the output devices that come before the loop devices
proc lead_width {row} {
    global cell_box device_gap ring_clear
    set x $ring_clear
    foreach item [dict get $row items] {
        if {!([dict exists $item lead] && [dict get $item lead])} break
        lassign $cell_box([dict get $item cell]) x1 y1 x2 y2
        set x [expr {$x + $x2 - $x1 + $device_gap}]
    }
    return $x
}

# Stack the tracks of a zone, sharing a level where tracks do not overlap

proc zone_levels {pads side reach} {
    global rails track_width rail_width track_space loop_nets loop_space cascode_gates
    set spans [dict create]
    set counts [dict create]
    foreach pad $pads {
        lassign $pad zone net x
        if {$zone ne $side} continue
        dict incr counts $net
        if {[dict exists $spans $net]} {
            lassign [dict get $spans $net] low high
            dict set spans $net [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
        } else {
            dict set spans $net [list $x $x]
        }
    }
    set order {}
    dict for {net span} $spans {
        lassign $span low high
        set left [expr {$low - 0.4}]
        set right [expr {max($high + 0.4, $left + 1.0)}]
        # Run each track to its vertical, to the right for the spine
        if {[dict exists $reach $net]} {
            set to [dict get $reach $net]
            if {$to >= 1e9} {
                set right 1e9
            } else {
                set left [expr {min($left, $to - 0.4)}]
                set right [expr {max($right, $to + 0.4)}]
            }
        }
        set class 2
        if {$net in $loop_nets} {
            set class 0
        } elseif {$net in $cascode_gates} {
            set class 1
        }
        set count [expr {$class < 2 ? [dict get $counts $net] : 0}]
        lappend order [list $net $left $right $class $count]
    }

    # Stack the loop nets nearest the devices, then the cascode gates, each with the most pads first
    # This keeps the pad drops of the loop nets short; the other tracks share levels from left to right.
    set order [lsort -integer -index 3 [lsort -integer -decreasing -index 4 [lsort -real -index 1 $order]]]

    set levels {}
    set placed [dict create]
    foreach entry $order {
        lassign $entry net left right
        if {$net in $rails} {
            lappend levels [list $rail_width 1e9 0]
            dict set placed $net [list [expr {[llength $levels] - 1}] $left $right]
            continue
        }
        # Give each loop net and cascode gate a level of its own with room either side, to keep its coupling down
        if {$net in $loop_nets || $net in $cascode_gates} {
            lappend levels [list $track_width 1e9 $loop_space]
            dict set placed $net [list [expr {[llength $levels] - 1}] $left $right]
            continue
        }
        set chosen -1
        for {set index 0} {$index < [llength $levels]} {incr index} {
            lassign [lindex $levels $index] width end room
            if {$width == $track_width && $room == 0 && $end + $track_space <= $left} {
                set chosen $index
                break
            }
        }
        if {$chosen < 0} {
            lappend levels [list $track_width $right 0]
            set chosen [expr {[llength $levels] - 1}]
        } else {
            lset levels $chosen 1 $right
        }
        dict set placed $net [list $chosen $left $right]
    }
    return [dict create levels $levels placed $placed]
}

proc zone_height {zone} {
    global track_space zone_min
    set height $track_space
    foreach level [dict get $zone levels] {
        lassign $level width end room
        set height [expr {$height + $width + 2.0 * $room + $track_space}]
    }
    return [expr {max($height, $zone_min)}]
}

# Give each track its centre and extent, first level next to the devices
proc zone_tracks {zone bottom side} {
    global track_space
    set levels [dict get $zone levels]
    set count [llength $levels]
    set centres [lrepeat $count {}]
    set y [expr {$bottom + $track_space}]
    for {set step 0} {$step < $count} {incr step} {
        set index [expr {$side eq "gate" ? $count - 1 - $step : $step}]
        lassign [lindex $levels $index] width end room
        set y [expr {$y + $room}]
        lset centres $index [list [expr {$y + $width / 2.0}] $width]
        set y [expr {$y + $width + $room + $track_space}]
    }
    set tracks [dict create]
    dict for {net place} [dict get $zone placed] {
        lassign $place level left right
        lassign [lindex $centres $level] centre width
        dict set tracks $net [list $centre $width $left $right]
    }
    return $tracks
}

# Lay out the left side: capacitors and output column
# The capacitors line up on the right, where the generator puts the bottom plate's contact on metal4.

set cap_nets {}
foreach cap $caps {lappend cap_nets {*}[lrange [dict get $cap nets] 0 1]}

# Split the damping capacitors, on the output, from the others, which go above the rows
set loop_caps {}
set other_caps {}
foreach cap $caps {
    if {[lindex [dict get $cap nets] 1] eq $output_net} {lappend loop_caps $cap} else {lappend other_caps $cap}
}
set cap_right 0.0
foreach cap $loop_caps {
    set name [cap_cell [dict get $cap w] [dict get $cap l]]
    lassign $cell_box($name) x1 y1 x2 y2
    set cap_right [expr {max($cap_right, $x2 - $x1)}]
}
set output_x [expr {$cap_right + 1.0 + $wide_trunk_width / 2.0}]
set row_left [expr {$output_x + $wide_trunk_width / 2.0 + $spine_clear}]

# Start the loop devices after the output devices, which face the output column
set loop_left [expr {$row_left + $ring_clear}]
foreach row $rows {
    if {[dict exists $row loop]} {
        set loop_left [expr {max($loop_left, $row_left + [lead_width $row])}]
    }
}
set trunk_x [dict create]
set trunk_half [dict create]
dict set trunk_x $output_net $output_x
dict set trunk_half $output_net [expr {$wide_trunk_width / 2.0}]
set local_nets [list $output_net]

puts "colbuf layout: planning rows"
set plans [lmap row $rows {plan_row $row}]

# Put the vertical of each loop net and cascode net over its own devices, at the median of its pads
# Space them for the via4 of a capacitor's strap.
set wanted {}
foreach net [concat $loop_nets $cascode_gates $cascode_nodes] {
    set xs {}
    foreach plan $plans {
        foreach pad [dict get $plan pads] {
            if {[lindex $pad 1] eq $net} {lappend xs [lindex $pad 2]}
        }
    }
    if {$xs eq {}} continue
    set xs [lsort -real $xs]
    lappend wanted [list $net [lindex $xs [expr {[llength $xs] / 2}]]]
}
set pitch [expr {$wide_trunk_width + $vertical_space + $loop_space}]
set x [expr {$loop_left + $vertical_space + $pitch / 2.0}]
foreach entry [lsort -real -index 1 $wanted] {
    lassign $entry net want
    set x [expr {max($x, $want)}]
    dict set trunk_x $net $x
    dict set trunk_half $net [expr {$trunk_width / 2.0}]
    lappend local_nets $net
    set x [expr {$x + $pitch}]
}
puts "colbuf layout: local verticals [join [lmap {net x} [dict get $trunk_x] {format %s@%.1f $net $x}]]"

# Plan the loop arrays again, with the pads of their first loop net under its vertical on average
set offsets [dict create]
foreach plan $plans {
    if {![dict get $plan centred]} continue
    foreach pad [dict get $plan pads] {
        set net [lindex $pad 1]
        if {$net in $loop_nets && [dict exists $trunk_x $net]} {
            dict lappend offsets $net [expr {[dict get $trunk_x $net] - [lindex $pad 2]}]
        }
    }
}
foreach net $loop_nets {
    if {![dict exists $offsets $net]} continue
    set shifts [dict get $offsets $net]
    set array_centre [expr {$loop_left + [tcl::mathop::+ {*}$shifts] / double([llength $shifts])}]
    set plans [lmap plan $plans row $rows {expr {[dict get $plan centred] ? [plan_row $row] : $plan}}]
    break
}

# Decide which nets need a trunk in the spine
# Order the spine so that the input sits at the far end, between the supplies and away from the bias lines.

set zone_count [dict create]
foreach plan $plans {
    foreach key [lsort -unique [lmap pad [dict get $plan pads] {lrange $pad 0 1}]] {
        dict incr zone_count [lindex $key 1]
    }
}
set inputs [lsearch -all -inline -not -exact $pair_gates $output_net]
set spine_nets {}
dict for {net count} $zone_count {
    if {$count > 1 && $net ni $top_ports && $net ni $rails && $net ni $local_nets} {lappend spine_nets $net}
}
foreach net $top_ports {
    if {$net ni $spine_nets && $net ni $rails && $net ni $local_nets && $net ni $inputs} {lappend spine_nets $net}
}
lappend spine_nets {*}$rails
foreach net $inputs {
    if {$net in $top_ports && $net ni $spine_nets} {lappend spine_nets $net}
}

set right_edge 0.0
foreach plan $plans {set right_edge [expr {max($right_edge, [dict get $plan left] + [dict get $plan width])}]}
set x [expr {$right_edge + $spine_clear}]
foreach net $spine_nets {
    # Capacitor nets are wide too, to take the via4 of their metal5 straps.
    set width [expr {$net in $wide_nets || $net in $cap_nets ? $wide_trunk_width : $trunk_width}]
    dict set trunk_x $net [expr {$x + $width / 2.0}]
    dict set trunk_half $net [expr {$width / 2.0}]
    set x [expr {$x + $width + $trunk_space}]
}
set trunk_nets [concat $local_nets $spine_nets]
set reach [dict create]
foreach net $local_nets {dict set reach $net [dict get $trunk_x $net]}
foreach net $spine_nets {dict set reach $net 1e9}
puts "colbuf layout: [llength $spine_nets] trunks in the spine"

# Draw the rows from the bottom up

cellname create colbuf_tree
load colbuf_tree

set trunk_points [dict create]
set y 0.0
set row_index 0
set array_floor 1e9
foreach plan $plans {
    set kind [dict get $plan kind]
    set pads [dict get $plan pads]
    if {[dict get $plan centred]} {set array_floor [expr {min($array_floor, $y)}]}
    set gate_zone [zone_levels $pads gate $reach]
    set drain_zone [zone_levels $pads drain $reach]

    # Stack the lower zone, the ring with its devices and the upper zone
    set gate_bottom $y
    set ring_bottom [expr {$gate_bottom + [zone_height $gate_zone] + $zone_clear}]
    set device_bottom [expr {$ring_bottom + $ring_clear}]
    set ring_top [expr {$device_bottom + [dict get $plan tallest] + $ring_clear}]
    set drain_bottom [expr {$ring_top + $zone_clear}]
    set y [expr {$drain_bottom + [zone_height $drain_zone] + $row_gap}]
    set tracks(gate) [zone_tracks $gate_zone $gate_bottom gate]
    set tracks(drain) [zone_tracks $drain_zone $drain_bottom drain]

    # Draw the ring of taps round the row
    # Keep the ring's metal1 over its contact strips, as an mcon painted over bare tap cuts the tap.
    set ring_left [dict get $plan left]
    set ring_width [dict get $plan width]
    set cover [expr {($ring_width - 0.89) / ($ring_width - 0.17) * 100.0}]
    set ring [dict merge $sky130::ruleset [dict create \
        guard 1 glc 1 grc 1 gtc 1 gbc 1 tbcov 100 rlcov 100 full_metal 1 \
        viagb $cover viagt $cover viagl 0 viagr 0 \
        diff_spacing 0.31 diff_tap_space 0.38 diff_gate_space 0.38]]
    if {$kind eq "n"} {
        dict set ring plus_diff_type mvpsd
        dict set ring plus_contact_type mvpsc
        dict set ring sub_type psub
    } else {
        dict set ring plus_diff_type mvnsd
        dict set ring plus_contact_type mvnsc
        dict set ring sub_type nwell
        dict set ring guard_sub_surround 0.33
        rect nwell [expr {$ring_left - 0.6}] [expr {$ring_bottom - 0.6}] [expr {$ring_left + $ring_width + 0.6}] \
            [expr {$ring_top + 0.6}]
    }
    place_box [expr {$ring_left + $ring_width / 2.0}] [expr {($ring_bottom + $ring_top) / 2.0}]
    sky130::guard_ring $ring_width [expr {$ring_top - $ring_bottom}] $ring

    # Place the devices
    foreach item [dict get $plan items] {
        set origin_x [dict get $item origin_x]
        set origin_y [expr {$device_bottom + [dict get $item lift]}]
        place_box $origin_x $origin_y
        getcell [dict get $item cell] child 0 0
        if {[dict get $item dummy]} {
            # Short a dummy's gate to both diffusions over its top contacts
            set w [dict get $item w]
            rect metal1 [expr {$origin_x + [stripe_x $item 0] - 0.16}] [expr {$origin_y + $w / 2.0 - 0.32}] \
                [expr {$origin_x + [stripe_x $item [dict get $item nf]] + 0.16}] \
                [expr {$origin_y + [poly_contact_y $item] + 0.115}]
        } elseif {[dict get $item nf] > 1} {
            # Strap the bottom gate contacts on metal1, level with the gate pad and clear of the diffusion contacts
            set pad_y [expr {$origin_y + [gate_pad_y $item]}]
            rect metal1 [expr {$origin_x + [gate_x $item 0] - 0.16}] [expr {$pad_y - 0.16}] \
                [expr {$origin_x + [gate_x $item [expr {[dict get $item nf] - 1}]] + 0.16}] [expr {$pad_y + 0.16}]
        }
    }

    # Run each pad on metal2 to its track
    foreach pad $pads {
        lassign $pad side net pad_x pad_y
        set pad_y [expr {$device_bottom + $pad_y}]
        set track_y [lindex [dict get $tracks($side) $net] 0]
        via1_pad $pad_x $pad_y
        rect metal2 [expr {$pad_x - 0.16}] [expr {min($pad_y, $track_y)}] \
            [expr {$pad_x + 0.16}] [expr {max($pad_y, $track_y)}]
        via2_pad $pad_x $track_y
    }

    # Draw the tracks on metal3 and join them to their trunks
    foreach side {gate drain} {
        dict for {net track} $tracks($side) {
            lassign $track track_y width left right
            if {[dict exists $trunk_x $net]} {
                if {$net in $spine_nets} {set right [expr {[dict get $trunk_x $net] + 0.25}]}
                via3_pad [dict get $trunk_x $net] $track_y
                dict lappend trunk_points $net $track_y
            }
            rect metal3 $left [expr {$track_y - $width / 2.0}] $right [expr {$track_y + $width / 2.0}]
        }
    }
    incr row_index
    puts [format "colbuf layout: row %d, %s, %d devices, %d + %d track levels, %.1f um tall" \
        $row_index $kind [llength [dict get $plan items]] [llength [dict get $gate_zone levels]] \
        [llength [dict get $drain_zone levels]] [expr {$y - $gate_bottom}]]
}
set top_edge [expr {$y - $row_gap}]

# Place the damping capacitors beside the loop rows
# Centre each capacitor on the rows of its top plate's net, so that its straps stay short, but keep it under the
# centred loop arrays, which reach over this side.

set placed_caps {}
foreach cap $loop_caps {
    set top_net [lindex [dict get $cap nets] 0]
    set points [expr {[dict exists $trunk_points $top_net] ? [dict get $trunk_points $top_net] : [list $top_edge]}]
    set centre_y [expr {[tcl::mathfunc::max {*}$points] / 2.0 + [tcl::mathfunc::min {*}$points] / 2.0}]
    lappend placed_caps [list $centre_y $cap]
}
set placed_caps [lsort -real -decreasing -index 0 $placed_caps]

set cap_ceiling [expr {$array_floor - $cap_gap}]
set cap_top $top_edge
foreach entry $placed_caps {
    lassign $entry centre_y cap
    lassign [dict get $cap nets] top_net bottom_net
    set name [cap_cell [dict get $cap w] [dict get $cap l]]
    lassign $cell_box($name) x1 y1 x2 y2
    lassign $cap_plate($name) plate_x1 plate_y1 plate_x2 plate_y2

    # Keep clear of the capacitor or the array above
    set origin_y [expr {$centre_y - ($plate_y1 + $plate_y2) / 2.0}]
    set origin_y [expr {min($origin_y, $cap_ceiling - max($y2, $plate_y2 + 3.0))}]
    set origin_x [expr {$cap_right - $x2}]
    place_box $origin_x $origin_y
    getcell $name child 0 0
    set centre_x [expr {$origin_x + ($plate_x1 + $plate_x2) / 2.0}]
    set middle_y [expr {$origin_y + ($plate_y1 + $plate_y2) / 2.0}]

    # Bring the top plate out above on metal4 and across on metal5 to its vertical
    # Keep the top plate's metal4 off the contact strip on the right, which is the bottom plate.
    set top_y [expr {$origin_y + $plate_y2 + 2.2}]
    rect metal4 [expr {$centre_x - 0.8}] $middle_y [expr {$centre_x + 0.8}] $top_y
    via4_pad $centre_x $top_y
    set vertical [dict get $trunk_x $top_net]
    rect metal5 [expr {$centre_x - 0.8}] [expr {$top_y - 0.8}] [expr {$vertical + 0.8}] [expr {$top_y + 0.8}]
    via4_pad $vertical $top_y
    dict lappend trunk_points $top_net $top_y

    # Join the bottom plate's contact strip to the output column on metal4
    rect metal4 [expr {$origin_x + $x2 - 0.4}] [expr {$middle_y - 0.8}] \
        [expr {$output_x + 0.9}] [expr {$middle_y + 0.8}]
    dict lappend trunk_points $bottom_net $middle_y

    set cap_top [expr {max($cap_top, $top_y + 0.8)}]
    set cap_ceiling [expr {$origin_y + $y1 - $cap_gap}]
    puts [format "colbuf layout: capacitor %s between %s and %s at %.1f um" \
        [dict get $cap path] $top_net $bottom_net $middle_y]
}
set top_edge [expr {max($top_edge, $cap_top + 1.0)}]

# Place the other capacitors above the rows
# Stagger the pads so that each capacitor has its own metal5 levels.

set cap_x 0.0
set strap_pitch 3.2
set cap_index 0
set cap_top $top_edge
foreach cap $other_caps {
    lassign [dict get $cap nets] top_net bottom_net
    set name [cap_cell [dict get $cap w] [dict get $cap l]]
    lassign $cell_box($name) x1 y1 x2 y2
    lassign $cap_plate($name) plate_x1 plate_y1 plate_x2 plate_y2
    set origin_x [expr {$cap_x - $x1}]
    set stagger [expr {$cap_index * $strap_pitch}]
    set origin_y [expr {$top_edge + 8.0 + ([llength $other_caps] - 1) * $strap_pitch - $plate_y1}]
    place_box $origin_x $origin_y
    getcell $name child 0 0
    set centre_x [expr {$origin_x + ($plate_x1 + $plate_x2) / 2.0}]

    # Bring the top plate out above on metal4
    set top_y [expr {$origin_y + $plate_y2 + 2.2 + $stagger}]
    rect metal4 [expr {$centre_x - 0.8}] [expr {$origin_y + ($plate_y1 + $plate_y2) / 2.0}] \
        [expr {$centre_x + 0.8}] $top_y
    via4_pad $centre_x $top_y

    # Bring the bottom plate out below on metal3
    set bottom_y [expr {$origin_y + $plate_y1 - 2.2 - $stagger}]
    rect metal3 [expr {$centre_x - 0.8}] [expr {$bottom_y - 0.8}] \
        [expr {$centre_x + 0.8}] [expr {$origin_y + $plate_y1 + 0.5}]
    rect metal4 [expr {$centre_x - 0.8}] [expr {$bottom_y - 0.8}] [expr {$centre_x + 0.8}] [expr {$bottom_y + 0.8}]
    foreach dx {-0.4 0.4} {
        foreach dy {-0.4 0.4} {
            via3_pad [expr {$centre_x + $dx}] [expr {$bottom_y + $dy}]
        }
    }
    via4_pad $centre_x $bottom_y

    # Run both plates on metal5 to their trunks
    foreach net [list $top_net $bottom_net] strap_y [list $top_y $bottom_y] {
        set trunk [dict get $trunk_x $net]
        rect metal5 [expr {$centre_x - 0.8}] [expr {$strap_y - 0.8}] [expr {$trunk + 0.8}] [expr {$strap_y + 0.8}]
        via4_pad $trunk $strap_y
        dict lappend trunk_points $net $strap_y
    }
    set cap_x [expr {$origin_x + $x2 + 8.0}]
    set cap_top [expr {max($cap_top, $top_y + 0.8)}]
    incr cap_index
    puts "colbuf layout: capacitor [dict get $cap path] between $top_net and $bottom_net"
}
if {$other_caps ne {}} {set top_edge [expr {$cap_top + 1.0}]}

# Draw the trunks on metal4, spine ports up to the top edge

foreach net $trunk_nets {
    set points [expr {[dict exists $trunk_points $net] ? [dict get $trunk_points $net] : {}}]
    if {$points eq {}} {set points [list [expr {$top_edge - 2.0}]]}
    set low [tcl::mathfunc::min {*}$points]
    set high [tcl::mathfunc::max {*}$points]
    if {$net in $top_ports && $net ni $local_nets} {set high $top_edge}
    set centre [dict get $trunk_x $net]
    set half [dict get $trunk_half $net]
    rect metal4 [expr {$centre - $half}] [expr {$low - 0.8}] [expr {$centre + $half}] [expr {$high + 0.8}]
    if {$net in $top_ports} {
        box values [um [expr {$centre - $half}]] [um $high] [um [expr {$centre + $half}]] [um [expr {$high + 0.8}]]
        label $net c metal4
        port make
    }
}

# Flatten and write the views
# The flat cell keeps the .mag view whole without the device cells beside it.

file mkdir $out_dir
flatten $top_cell
load $top_cell
select top cell
lassign [box_um] x1 y1 x2 y2
puts [format "colbuf layout: %.1f x %.1f um, %.0f um2" [expr {$x2 - $x1}] [expr {$y2 - $y1}] \
    [expr {($x2 - $x1) * ($y2 - $y1)}]]

# Write from inside the folder, since a saved path would rename the cell
set project_dir [pwd]
cd $out_dir
save $top_cell
gds write $top_cell.gds
cd $project_dir
puts "colbuf layout: wrote $out_dir/$top_cell.gds"
quit -noprompt
