# ------------------------------------------------------------------------------
# case_files.tcl : writes one case file for the case generators
# ------------------------------------------------------------------------------

proc write_case {folder name file lines} {
    set directory [file join $folder $name]
    file mkdir $directory
    set channel [open [file join $directory $file] w]
    fconfigure $channel -translation lf
    foreach line $lines {
        puts $channel $line
    }
    close $channel
}
