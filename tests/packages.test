# ------------------------------------------------------------------------------
# packages.test : the install step of the package list, on stub tools
# ------------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set root    [file dirname [file dirname [file normalize [info script]]]]
set install [file join $root .ci install]
set scratch [file join $root build tests packages]
file delete -force $scratch
file mkdir $scratch

proc write_file {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc read_file {path} {
    if {![file exists $path]} {
        return ""
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# ------------------------------------------------------------------------------
# Stub tools
# ------------------------------------------------------------------------------

# dpkg-query, apt-get, id and sudo stand in for the machine's own, so that no
# package is installed or removed here. The stubs keep the installed names in
# installed, log each apt-get and sudo call in log, and read the switches
# apt_fails, update_fails, installs_nothing and uid from the case folder.
set stubs {
    dpkg-query {#!/bin/sh
eval package=\${$#}
if grep -qx "$package" "$STUB_FOLDER/installed" 2>/dev/null; then
    printf 'install ok installed'
    exit 0
fi
echo "dpkg-query: no packages found matching $package" >&2
exit 1
}
    apt-get {#!/bin/sh
echo "apt-get $*" >> "$STUB_FOLDER/log"
if [ "$1" = update ]; then
    [ -f "$STUB_FOLDER/update_fails" ] && exit 100
    exit 0
fi
[ -f "$STUB_FOLDER/apt_fails" ] && exit 100
[ -f "$STUB_FOLDER/installs_nothing" ] && exit 0
for word in "$@"; do
    case "$word" in
        install|-*) ;;
        *) echo "$word" >> "$STUB_FOLDER/installed" ;;
    esac
done
exit 0
}
    id {#!/bin/sh
if [ -f "$STUB_FOLDER/uid" ]; then
    cat "$STUB_FOLDER/uid"
else
    echo 0
fi
}
    sudo {#!/bin/sh
echo "sudo $*" >> "$STUB_FOLDER/log"
exec "$@"
}
}

# A case folder with its list, installed names and switches, and stubs of the
# tools named
proc case_folder {name list installed switches {tools {dpkg-query apt-get id}}} {
    set folder [file join $::scratch $name]
    file delete -force $folder
    write_file [file join $folder packages] "# list of the case $name\n[join $list \n]\n"
    write_file [file join $folder installed] [join [lmap package $installed {string cat $package \n}] ""]
    foreach {switch value} $switches {
        write_file [file join $folder $switch] "$value\n"
    }
    foreach tool $tools {
        set path [file join $folder bin $tool]
        write_file $path [dict get $::stubs $tool]
        file attributes $path -permissions 0755
    }
    return $folder
}

# The few tools the install script and the stubs need, linked into one
# folder, so that the search path of a run holds nothing else and no real
# apt-get, dpkg-query or sudo can be reached
set tools [file join $scratch tools]
file mkdir $tools
foreach tool {sh sed tr dirname grep cat} {
    file link -symbolic [file join $tools $tool] [lindex [auto_execok $tool] 0]
}
set bash [lindex [auto_execok bash] 0]

# Exit code, output and the stub log of one install run
proc install_run {folder} {
    set saved $::env(PATH)
    set ::env(PATH) "[file join $folder bin]:$::tools"
    set ::env(STUB_FOLDER) $folder
    set status [catch {exec $::bash $::install [file join $folder packages] 2>@1} output options]
    set ::env(PATH) $saved
    unset ::env(STUB_FOLDER)
    set code 0
    if {$status} {
        set code [lindex [dict get $options -errorcode] 2]
    }
    regsub {\nchild process exited abnormally$} $output "" output
    return [list $code $output [string trim [read_file [file join $folder log]]]]
}

# ------------------------------------------------------------------------------
# Install runs
# ------------------------------------------------------------------------------

test packages_all_there {every package installed, so apt-get is not called} -body {
    install_run [case_folder all_there {tcl make} {tcl make} {}]
} -result {0 {} {}}

test packages_missing_root {a missing package installed as root} -body {
    set folder [case_folder missing_root {tcl nopackage} {tcl} {}]
    concat [install_run $folder] [list [string trim [read_file [file join $folder installed]]]]
} -result {0 {install: nopackage} {apt-get update -q
apt-get install -y -q --no-install-recommends nopackage} {tcl
nopackage}}

test packages_missing_user {a missing package installed through sudo by a user} -body {
    install_run [case_folder missing_user {tcl nopackage} {tcl} {uid 1000} \
        {dpkg-query apt-get id sudo}]
} -result {0 {install: nopackage} {sudo apt-get update -q
apt-get update -q
sudo apt-get install -y -q --no-install-recommends nopackage
apt-get install -y -q --no-install-recommends nopackage}}

test packages_user_no_sudo {a user without sudo} -body {
    install_run [case_folder user_no_sudo {nopackage} {} {uid 1000}]
} -result {1 {install: not root and sudo is not on PATH, so nopackage cannot be installed} {}}

test packages_install_fails {apt-get install fails} -body {
    install_run [case_folder install_fails {tcl nopackage} {tcl} {apt_fails 1}]
} -result {1 {install: nopackage
install: apt-get could not install nopackage} {apt-get update -q
apt-get install -y -q --no-install-recommends nopackage}}

test packages_update_fails {apt-get update fails} -body {
    install_run [case_folder update_fails {nopackage} {} {update_fails 1}]
} -result {1 {install: nopackage
install: apt-get update failed, so nopackage are not installed} {apt-get update -q}}

test packages_still_missing {apt-get exits 0 and the package is still missing} -body {
    install_run [case_folder still_missing {nopackage} {} {installs_nothing 1}]
} -result {1 {install: nopackage
install: nopackage is still not installed after apt-get} {apt-get update -q
apt-get install -y -q --no-install-recommends nopackage}}

test packages_no_list {a list that does not exist} -body {
    set folder [case_folder no_list {tcl} {tcl} {}]
    file delete [file join $folder packages]
    lrange [install_run $folder] 0 1
} -match glob -result {1 {install: no package list */no_list/packages}}

test packages_empty_list {a list that names no package} -body {
    lrange [install_run [case_folder empty_list {} {} {}]] 0 1
} -match glob -result {1 {install: the package list */empty_list/packages names no package}}

# ------------------------------------------------------------------------------
# The project's list
# ------------------------------------------------------------------------------

test packages_project_list {the list names the packages the project uses} -body {
    set text [read_file [file join $root .ci packages]]
    lsort [lmap line [split $text "\n"] {
        set line [string trim [regsub {#.*} $line ""]]
        if {$line eq ""} continue
        set line
    }]
} -result {gnuplot-nox make parallel patch python3 python3-numpy tcl}

# The machine's own dpkg-query is read here and nothing is installed.
test packages_project_here {on this machine every listed package is installed} -body {
    list [catch {exec bash $install [file join $root .ci packages] 2>@1} output] $output
} -result {0 {}}

test packages_make_first {make doe, make compare and make test install first} -body {
    lmap target {doe compare test} {
        lindex [split [exec make --no-print-directory -n -C $root $target] "\n"] 0
    }
} -result {{bash .ci/install .ci/packages} {bash .ci/install .ci/packages} {bash .ci/install .ci/packages}}

test packages_ci_reads_list {.ci/run installs from the same list} -body {
    regexp -all -line {^bash \.ci/install \.ci/packages } [read_file [file join $root .ci run]]
} -result 1

file delete -force $scratch
cleanupTests
