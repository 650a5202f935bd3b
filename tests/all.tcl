# ==========================================================================
# all.tcl                runs the tcltest files of the given folders
# ==========================================================================
# Usage: tclsh tests/all.tcl FOLDER ...
# runAllTests reports failures only in its result, and tclsh would exit 0,
# so the exit code is set here.

package require tcltest 2.5

if {![llength $argv]} {
    puts stderr "usage: tclsh tests/all.tcl FOLDER ..."
    exit 2
}

# scratch folders go to the system's temporary space, not the checkout
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] bonas-tests-[pid]]
file mkdir $scratch

set failed 0
foreach folder $argv {
    if {![file isdirectory $folder] || ![llength [glob -nocomplain -directory $folder *.test]]} {
        puts stderr "all.tcl: no tests in $folder"
        set failed 1
        continue
    }
    # A file that never calls cleanupTests reports no counts, so its
    # failures would be lost.
    foreach path [glob -directory $folder *.test] {
        set channel [open $path r]
        set text [read $channel]
        close $channel
        if {![regexp -line {^cleanupTests\s*$} $text]} {
            puts stderr "all.tcl: $path does not call cleanupTests"
            set failed 1
        }
    }
    tcltest::configure -testdir [file normalize $folder] -tmpdir $scratch
    if {[tcltest::runAllTests]} {
        set failed 1
    }
}
file delete -force $scratch
exit $failed
