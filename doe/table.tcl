# ------------------------------------------------------------------------------
# table.tcl : checked CSV plans and run tables
# ------------------------------------------------------------------------------

namespace eval ::doe {
    variable number_pattern {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
    variable whole_pattern  {^(0|[1-9][0-9]*)$}
}

proc ::doe::number {where cell} {
    variable number_pattern
    if {![regexp $number_pattern $cell]} {
        error "$where: cell '$cell' is not a number"
    }
    set value [expr {double($cell)}]
    if {abs($value) > 1.7976931348623157e+308} {
        error "$where: cell '$cell' is not finite"
    }
    return $value
}

# Digits alone, so that 3e0, 3.0 and 03 are refused where a count is meant.
# Without a leading zero, expr never reads the cell as octal.
proc ::doe::whole_number {where cell} {
    variable whole_pattern
    if {![regexp $whole_pattern $cell]} {
        error "$where: cell '$cell' is not a whole number"
    }
    return $cell
}

# ------------------------------------------------------------------------------
# Files
# ------------------------------------------------------------------------------

# The message names what kind of file is missing.
proc ::doe::read_text {path {what file}} {
    if {![file isfile $path]} {
        error "$path: no such $what"
    }
    if {[catch {open $path r} channel]} {
        error "$path: cannot be opened"
    }
    set text [read $channel]
    close $channel
    return $text
}

# Read in the system encoding, a mark is one character or three.
proc ::doe::refuse_byte_order_mark {path text} {
    if {[string index $text 0] eq "\uFEFF" || [string range $text 0 2] eq "\xEF\xBB\xBF"} {
        error "$path line 1: the file starts with a byte-order mark, which the tool does not\
            read; save it without one"
    }
}

# Written through a temporary file and a rename, so a reader never sees half
# a file.
proc ::doe::write_text {path text} {
    # file rename would move the file into a folder of that name.
    if {[file isdirectory $path]} {
        error "$path: is a folder, not written"
    }
    set partial "$path.[pid].partial"
    if {[catch {
        file mkdir [file dirname $path]
        set channel [open $partial w]
        puts -nonewline $channel $text
        close $channel
        file rename -force $partial $path
    } message]} {
        catch {close $channel}
        file delete -force $partial
        error "$path: cannot be written ($message)"
    }
    return $path
}

# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------

# Cells are plain numbers and names, so a comma always ends a cell and no
# quoting is read. A line that starts with # is a comment.
proc ::doe::csv_read {path} {
    set text   [read_text $path]
    refuse_byte_order_mark $path $text
    # A file cut off while it was written ends inside its last line.
    if {[string trim [lindex [split $text "\n"] end]] ne ""} {
        error "$path line [llength [split $text "\n"]]: the last line has no line end,\
            so the file may be cut short"
    }
    set header {}
    set rows   {}
    set lines  {}
    set header_line 0
    set line_number 0
    foreach line [split $text "\n"] {
        incr line_number
        set line [string trimright $line "\r"]
        if {[string trim $line] eq "" || [string index $line 0] eq "#"} {
            continue
        }
        set cells [lmap cell [split $line ","] {string trim $cell}]
        if {[llength $header] == 0} {
            foreach name $cells {
                if {$name eq ""} {
                    error "$path line $line_number: the header has an empty name"
                }
                if {$name in $header} {
                    error "$path line $line_number: column '$name' appears twice"
                }
                lappend header $name
            }
            set header_line $line_number
            continue
        }
        if {[llength $cells] != [llength $header]} {
            error "$path line $line_number: [llength $cells] cells, the header has [llength $header]"
        }
        lappend rows  $cells
        lappend lines $line_number
    }
    if {[llength $header] == 0} {
        error "$path: file is empty"
    }
    return [dict create path $path header $header rows $rows lines $lines header_line $header_line]
}

proc ::doe::csv_column {table name} {
    set index [lsearch -exact [dict get $table header] $name]
    if {$index < 0} {
        error "[dict get $table path] line [dict get $table header_line]: no column '$name'"
    }
    return $index
}

# Rows of numbers from the named columns, in the order given
proc ::doe::csv_numbers {table names} {
    set indices [lmap name $names {csv_column $table $name}]
    set result  {}
    foreach cells [dict get $table rows] line [dict get $table lines] {
        set where "[dict get $table path] line $line"
        lappend result [lmap index $indices name $names {
            number "$where, column $name" [lindex $cells $index]
        }]
    }
    return $result
}

# Point indices of a table, which count up from 1
proc ::doe::csv_points {table} {
    set column [csv_column $table point]
    set expected 0
    set result {}
    foreach cells [dict get $table rows] line [dict get $table lines] {
        incr expected
        set where "[dict get $table path] line $line"
        set point [whole_number "$where, column point" [lindex $cells $column]]
        if {$point != $expected} {
            error "$where: point $point, expected $expected"
        }
        lappend result $point
    }
    return $result
}

# ------------------------------------------------------------------------------
# Writing
# ------------------------------------------------------------------------------

proc ::doe::csv_write {path header rows} {
    set lines [list [join $header ","]]
    foreach row $rows {
        if {[llength $row] != [llength $header]} {
            error "$path: a row of [llength $row] cells for a header of [llength $header]"
        }
        lappend lines [join $row ","]
    }
    return [write_text $path "[join $lines "\n"]\n"]
}

proc ::doe::format_number {value} {
    return [format %.12g $value]
}
