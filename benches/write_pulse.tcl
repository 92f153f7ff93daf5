# ------------------------------------------------------------------------------
# write_pulse.tcl : stored value of each side after a write pulse
# ------------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] curves.tcl]

# A held difference of at least 90 % of VDD is held and one of at most -90 % is
# flipped. Anything between is a cell that has not settled, and is refused.
set settled 0.9

lassign [input_paths {write_pulse.txt} "no result file is given"] path

set figures [read_figures $path {supply held_q held_qb}]
set supply  [dict get $figures supply]
if {!($supply > 0.0)} {
    fail "$path: supply [dict get $figures supply] V is not positive"
}

foreach side {q qb} {
    set held [dict get $figures held_$side]
    if {$held >= $settled * $supply} {
        set flipped_$side 0
    } elseif {$held <= -$settled * $supply} {
        set flipped_$side 1
    } else {
        fail "$path: held_$side of $held V is neither held nor flipped at\
              a supply of $supply V"
    }
}

puts "flipped_q = $flipped_q"
puts "flipped_qb = $flipped_qb"
