# ------------------------------------------------------------------------------
# noise_margin.tcl : hold noise margin from two noise source sweeps
# ------------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] curves.tcl]

# ------------------------------------------------------------------------------
# One lobe
# ------------------------------------------------------------------------------

# Each file holds the noise voltage against the held difference, which is
# positive while the stored value holds. The margin is the midpoint between the
# last noise that holds and the first that flips, so it lies within half a sweep
# step of the flip. A cell that has already lost its value at zero noise scores
# 0, as the butterfly of a cell with one stable state does.
proc lobe {path order} {
    set points [read_curve $path $order]
    lassign $points start held
    if {$start != 0.0} {
        fail "$path: the sweep starts at $start V, not at 0"
    }
    if {!($held > 0.0)} {
        return 0.0
    }
    set previous    $start
    set line_number 1
    set flip        ""
    foreach {noise held} [lrange $points 2 end] {
        incr line_number
        if {$flip eq "" && !($held > 0.0)} {
            set flip [expr {500.0 * (abs($previous) + abs($noise))}]
            set flip_line $line_number
        } elseif {$flip ne "" && $held > 0.0} {
            fail "$path line $line_number: the stored value holds again after\
                  the flip on line $flip_line"
        }
        if {$flip eq ""} {
            set previous $noise
        }
    }
    if {$flip eq ""} {
        fail "$path: the stored value never flips over the sweep"
    }
    return $flip
}

# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------

lassign [input_paths {noise_q0.txt noise_q1.txt} "no sweep files are given"] q0_path q1_path

# A stored 0 is pushed out by negative noise, a stored 1 by positive noise.
set snm_q0 [lobe $q0_path decreasing]
set snm_q1 [lobe $q1_path increasing]

puts [format "snm_q0 = %.3f" $snm_q0]
puts [format "snm_q1 = %.3f" $snm_q1]
puts [format "snm = %.3f"    [expr {min($snm_q0, $snm_q1)}]]
