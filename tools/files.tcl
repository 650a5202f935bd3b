# ==========================================================================
# files.tcl              whole-file reads and writes of the tools
# ==========================================================================

namespace eval files {}

# Text of a file. A missing file is an input error of the calling tool,
# reported under its name.
proc files::slurp {path tool} {
    if {![file isfile $path]} {
        return -code error -errorcode [list [string toupper $tool] INPUT] "$tool: no file $path"
    }
    set channel [open $path r]
    try {
        return [read $channel]
    } finally {
        close $channel
    }
}

proc files::spit {path text} {
    set channel [open $path w]
    try {
        puts -nonewline $channel $text
    } finally {
        close $channel
    }
}
