# ------------------------------------------------------------------------------
# hold_noise.tcl : hold noise margin bench run by signoff
# ------------------------------------------------------------------------------

set benches [file dirname [file normalize [info script]]]
source [file join $benches curves.tcl]

set kit ihp-sg13g2

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST} {
    if {![info exists env($name)] || $env($name) eq ""} {
        fail "$name is not set"
    }
}
set directory $env(SIGNOFF_DIR)

# Output of a bench script, whose messages go on to stderr
proc run_script {name args} {
    set command [list [info nameofexecutable] [file join $::benches $name] {*}$args]
    if {[catch {exec {*}$command 2>@ stderr} output]} {
        exit 1
    }
    return $output
}

# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

run_script noise_cell.tcl $env(SIGNOFF_NETLIST) [file join $directory noise_cell.spice]

set deck [concat [read_lines $env(SIGNOFF_HEADER)] \
                 [list ".include noise_cell.spice"] \
                 [read_lines [file join $benches hold_noise.sp]] \
                 [list ".end"]]
set channel [open [file join $directory run.sp] w]
puts $channel [join $deck "\n"]
close $channel

# The PSP models are loaded by the kit's .spiceinit, which ngspice reads from
# the folder it runs in.
if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {
    fail "PDK_ROOT is not set"
}
set spiceinit [file join $env(PDK_ROOT) $kit libs.tech ngspice .spiceinit]
if {![file isfile $spiceinit]} {
    fail "$spiceinit: no such file"
}
file copy -force $spiceinit [file join $directory .spiceinit]

# ------------------------------------------------------------------------------
# Simulation
# ------------------------------------------------------------------------------

foreach name {noise_q0.txt noise_q1.txt} {
    file delete [file join $directory $name]
}

set env(PDK)             $kit
set env(OMP_NUM_THREADS) 1
cd $directory
if {[catch {exec ngspice -b run.sp >& run.log}]} {
    fail "ngspice failed in $directory, see run.log"
}
set line_number 0
foreach line [read_lines run.log] {
    incr line_number
    if {[regexp -nocase {^\s*error|aborted} $line]} {
        fail "ngspice reported an error in $directory, run.log line $line_number"
    }
}

puts [run_script noise_margin.tcl]
