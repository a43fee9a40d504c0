# Magic's own SKY130 devices

# decode an eight-byte GDS real (excess-64, base 16)
proc gds_real {bytes} {
    binary scan $bytes cu* values
    set first [lindex $values 0]
    set mantissa 0
    foreach byte [lrange $values 1 end] {
        set mantissa [expr {$mantissa * 256 + $byte}]
    }
    set value [expr {$mantissa / double(2**56) * 16.0 ** (($first & 0x7f) - 64)}]
    if {$first & 0x80} {
        set value [expr {-$value}]
    }
    return $value
}

# Return {width height} in um of everything in a GDS file. Only a flat cell of
# boundaries, boxes and texts is measured. A path, a reference or a second
# cell is refused rather than measured wrongly.
proc gds_extent {path} {
    set handle [open $path rb]
    set data [read $handle]
    close $handle

    set size [string length $data]
    set offset 0
    set cells 0
    set meters ""
    set xs {}
    set ys {}
    while {$offset + 4 <= $size} {
        binary scan $data "@${offset}Sucu" length record
        if {$length < 4 || $offset + $length > $size} {
            error "$path: bad record length $length at byte $offset"
        }
        set body [expr {$offset + 4}]
        set count [expr {($length - 4) / 4}]
        switch -- $record {
            3 {
                set meters [gds_real [string range $data [expr {$body + 8}] [expr {$body + 15}]]]
            }
            5 {
                incr cells
            }
            9 - 10 - 11 {
                error "$path: holds a path or a cell reference, which is not measured"
            }
            16 {
                binary scan $data "@${body}I${count}" points
                foreach {x y} $points {
                    lappend xs $x
                    lappend ys $y
                }
            }
        }
        if {$record == 4} {
            break
        }
        incr offset $length
    }

    if {$meters eq ""} {
        error "$path: no UNITS record"
    }
    if {$cells != 1} {
        error "$path: holds $cells cells, one was expected"
    }
    if {[llength $xs] == 0} {
        error "$path: holds no shapes"
    }
    set xs [lsort -integer $xs]
    set ys [lsort -integer $ys]
    set um [expr {$meters * 1e6}]
    return [list [expr {([lindex $xs end] - [lindex $xs 0]) * $um}] \
                 [expr {([lindex $ys end] - [lindex $ys 0]) * $um}]]
}

# Join the legs of a resistor in series as one snake, and pass the parameters
# through the generator's check, which computes the value. The check clamps a
# value it refuses and says so only on stderr, so a changed value is an error.
proc resistor_params {device w l legs} {
    set wanted [dict create w $w l $l nx $legs snake 1]
    set params [sky130::${device}_check [dict merge [sky130::${device}_defaults] $wanted]]
    dict for {key value} $wanted {
        if {[dict get $params $key] != $value} {
            error "$device: the generator's check changed $key from $value to [dict get $params $key]"
        }
    }
    return $params
}

# draw one device in a cell of its own, write its GDS and print both figures
proc draw_device {folder cell device w l nf} {
    load $cell -silent
    set ohms ""
    if {[string match sky130_fd_pr__res_* $device]} {
        set params [resistor_params $device $w $l $nf]
        set ohms [format " ohms=%.6g" [magic::spice2float [dict get $params val]]]
    } else {
        set params [dict merge [sky130::${device}_defaults] [dict create w $w l $l nf $nf]]
    }
    sky130::${device}_draw $params

    # Round the scale to whole picometres, because Magic reports 0.005 um in
    # single precision and the areas would otherwise print as 18.475999.
    select top cell
    set scale [expr {round([cif scale out] * 1e6) / 1e6}]
    lassign [box values] x0 y0 x1 y1
    set box_width [expr {($x1 - $x0) * $scale}]
    set box_height [expr {($y1 - $y0) * $scale}]

    # write and measure the GDS
    set path [file join $folder $cell.gds]
    gds write $path
    lassign [gds_extent $path] gds_width gds_height

    puts [format "magic_device cell=%s device=%s w=%s l=%s nf=%s\
            gds_width=%.4f gds_height=%.4f gds_area=%.6f\
            box_width=%.4f box_height=%.4f box_area=%.6f" \
            $cell $device $w $l $nf \
            $gds_width $gds_height [expr {$gds_width * $gds_height}] \
            $box_width $box_height [expr {$box_width * $box_height}]]$ohms
}

# The run folder in MAGIC_DEVICES_DIR holds devices.txt, one device a line
# (cell, device, w per finger, l, nf), and receives one GDS for each device.
# A resistor's nf is its number of legs, and its line also gets Magic's value.
proc main {} {
    if {![info exists ::env(MAGIC_DEVICES_DIR)]} {
        error "MAGIC_DEVICES_DIR must name the run folder that holds devices.txt"
    }
    set folder [file normalize $::env(MAGIC_DEVICES_DIR)]

    # read the device list
    set handle [open [file join $folder devices.txt]]
    set lines [split [read $handle] "\n"]
    close $handle
    set devices {}
    foreach line $lines {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[llength $line] != 5} {
            error "devices.txt: expected cell, device, w, l and nf in \"$line\""
        }
        lappend devices $line
    }
    if {[llength $devices] == 0} {
        error "devices.txt lists no device"
    }

    # draw every device
    foreach entry $devices {
        lassign $entry cell device w l nf
        puts "magic_devices: drawing $cell ($device w=$w l=$l nf=$nf)"
        draw_device $folder $cell $device $w $l $nf
    }
    puts "magic_devices: [llength $devices] devices written to $folder"
}

# Stop here when the procedures are sourced on their own (tclsh in the tests).
if {[info exists ::magic_devices_procs_only]} {
    return
}

# Exit with a status, because Magic otherwise reports a script error and exits 0.
if {[catch main message]} {
    puts stderr "magic_devices: FAIL $message"
    exit 1
}
quit -noprompt
