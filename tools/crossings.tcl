#!/usr/bin/env tclsh
# ==========================================================================
# crossings.tcl          corner-crossing runs and their table
# ==========================================================================
# Usage: tclsh tools/crossings.tcl run PLAN FOLDER
#        tclsh tools/crossings.tcl table PLAN FOLDER DOCUMENT
# signoff sim exits 1 both for a missed row and for a run that broke, so a
# run counts as failed unless it ends normally and every non-zero exit is
# explained by a missed row.

source [file join [file dirname [file normalize [info script]]] files.tcl]

namespace eval crossings {
    variable parallel 2
    variable running  0
    variable queue    {}
    variable finished 0
    variable verbose  1
    # folders whose files the runs read
    variable sources  {cells benches signoff crossings trim}
}

proc crossings::Fail {message} {
    return -code error -errorcode {CROSSINGS INPUT} "crossings: $message"
}

# --------------------------------------------------------------------------
# Plan
# --------------------------------------------------------------------------
# Lines of the plan, each a Tcl list:
#   crossing KEY LABEL
#   run BENCH KEY CONFIG ARGUMENT ...
#   note TEXT
proc crossings::plan {path} {
    set crossings [dict create]
    set runs  {}
    set notes {}
    set number 0
    foreach line [split [files::slurp $path crossings] \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[catch {llength $line}]} {
            Fail "$path:$number is not a list"
        }
        switch -- [lindex $line 0] {
            crossing {
                if {[llength $line] != 3} {
                    Fail "$path:$number needs crossing KEY LABEL"
                }
                dict set crossings [lindex $line 1] [lindex $line 2]
            }
            run {
                if {[llength $line] < 4} {
                    Fail "$path:$number needs run BENCH KEY CONFIG ARGUMENT ..."
                }
                lassign $line - bench key config
                if {![dict exists $crossings $key]} {
                    Fail "$path:$number names the unknown crossing $key"
                }
                foreach run $runs {
                    if {[dict get $run id] eq "$bench.$key"} {
                        Fail "$path:$number repeats the run $bench.$key"
                    }
                }
                lappend runs [dict create id $bench.$key bench $bench key $key \
                    config $config arguments [lrange $line 4 end]]
            }
            note {
                if {[llength $line] != 2} {
                    Fail "$path:$number needs note TEXT"
                }
                lappend notes [lindex $line 1]
            }
            default {
                Fail "$path:$number has no known kind"
            }
        }
    }
    if {![llength $runs]} {
        Fail "$path lists no run"
    }
    return [dict create crossings $crossings runs $runs notes $notes]
}

proc crossings::command {run folder} {
    return [list signoff sim [dict get $run config] [dict get $run bench] \
        {*}[dict get $run arguments] -j 1 --out [file join $folder [dict get $run id]]]
}

# --------------------------------------------------------------------------
# Runs
# --------------------------------------------------------------------------
proc crossings::Tree {} {
    set commit [string trim [exec git rev-parse HEAD]]
    set changed {}
    foreach line [split [exec git status --porcelain --untracked-files=all] \n] {
        if {[string length $line] > 3} {
            lappend changed [string range $line 3 end]
        }
    }
    return [dict create commit $commit changed [lsort $changed]]
}

proc crossings::Status {folder id status} {
    variable verbose
    set channel [open [file join $folder $id.status] w]
    puts $channel $status
    close $channel
    if {$verbose} {
        puts "finished $id, exit $status"
    }
}

proc crossings::Start {folder} {
    variable queue
    variable running
    set run   [lindex $queue 0]
    set queue [lrange $queue 1 end]
    set id    [dict get $run id]
    set log   [open [file join $folder $id.log] w]
    if {[catch {open |[list {*}[command $run $folder] 2>@1] r} pipe]} {
        puts $log $pipe
        close $log
        Status $folder $id "none: $pipe"
        return
    }
    fconfigure $pipe -blocking 0
    fileevent $pipe readable [list crossings::Collect $pipe $log $folder $id]
    incr running
}

# Keeps two runs going until the queue is empty
proc crossings::Next {folder} {
    variable parallel
    variable queue
    variable running
    variable finished
    while {[llength $queue] && $running < $parallel} {
        Start $folder
    }
    if {!$running && ![llength $queue]} {
        set finished 1
    }
}

proc crossings::Collect {pipe log folder id} {
    variable running
    puts -nonewline $log [read $pipe]
    if {![eof $pipe]} {
        return
    }
    close $log
    fconfigure $pipe -blocking 1
    set status 0
    if {[catch {close $pipe} message options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            set status [lindex $code 2]
        } else {
            set status "none: $message"
        }
    }
    Status $folder $id $status
    incr running -1
    Next $folder
}

proc crossings::execute {plan folder} {
    variable queue
    variable finished
    file delete -force $folder
    file mkdir $folder
    set channel [open [file join $folder tree.txt] w]
    puts $channel [Tree]
    close $channel
    set queue    [dict get $plan runs]
    set finished 0
    Next $folder
    if {!$finished} {
        vwait ::crossings::finished
    }
}

# --------------------------------------------------------------------------
# Output of one run
# --------------------------------------------------------------------------
# Returns a dict of results (a list of {where figures}) and rows (a list of
# {name verdict value limit where}).
proc crossings::parse {text bench} {
    set results {}
    set rows    {}
    set ended   0
    foreach line [split $text \n] {
        if {[string trim $line] eq ""} {
            continue
        } elseif {[regexp {^row ([A-Za-z0-9_]+), (met|missed)(?: on [^:]+)?: (\S+ [^(]*)\(([^)]*)\) at ([^;]+)} \
                $line - name verdict value limit where]} {
            lappend rows [list $name $verdict [string trim $value] $limit [string trim $where]]
        } elseif {[regexp {^row ([A-Za-z0-9_]+), not measured} $line - name]} {
            Fail "row $name was not measured: $line"
        } elseif {[regexp {^Not a sign-off\.} $line]} {
            set ended 1
        } elseif {[regexp {^note: } $line]} {
            continue
        } elseif {[regexp "^[string map {. \\.} $bench] (\[^:\]+): (.*)\$" $line - where list]} {
            if {![regexp {^[A-Za-z_][A-Za-z0-9_]*=} $list]} {
                Fail "the bench failed at $where: $list"
            }
            set figures {}
            foreach item [split $list ,] {
                set item [string trim $item]
                if {![regexp {^([A-Za-z_][A-Za-z0-9_]*)=(\S+)$} $item - name value]
                        || ![string is double -strict $value]} {
                    Fail "garbled figure \"$item\" in: $line"
                }
                if {[dict exists $figures $name]} {
                    Fail "figure $name printed twice in: $line"
                }
                dict set figures $name $value
            }
            lappend results [list $where $figures]
        } else {
            Fail "unparsed line: $line"
        }
    }
    if {!$ended} {
        Fail "the run did not finish"
    }
    if {![llength $results]} {
        Fail "no result line of bench $bench"
    }
    return [dict create results $results rows $rows]
}

# A missed row is the only accepted cause of a non-zero exit.
proc crossings::load {run folder} {
    set id     [dict get $run id]
    set status [string trim [files::slurp [file join $folder $id.status] crossings]]
    if {[catch {set parsed [parse [files::slurp [file join $folder $id.log] crossings] [dict get $run bench]]} message]} {
        Fail "run $id: [regsub {^crossings: } $message {}]"
    }
    set missed 0
    foreach row [dict get $parsed rows] {
        if {[lindex $row 1] eq "missed"} {
            incr missed
        }
    }
    if {!($status eq "0" || ($status eq "1" && $missed))} {
        Fail "run $id failed with exit $status"
    }
    return $parsed
}

# --------------------------------------------------------------------------
# Table
# --------------------------------------------------------------------------
proc crossings::ListTable {title header rows} {
    set text ".. list-table:: $title\n   :header-rows: 1\n\n"
    foreach row [linsert $rows 0 $header] {
        set mark "*"
        foreach cell $row {
            if {$cell eq ""} {
                set cell "\\ "
            }
            append text "   $mark - $cell\n"
            set mark " "
        }
    }
    return "$text\n"
}

proc crossings::Wrap {text {width 76}} {
    set lines {}
    set line  ""
    foreach word [regexp -all -inline {\S+} $text] {
        if {$line ne "" && [string length "$line $word"] > $width} {
            lappend lines $line
            set line $word
        } elseif {$line eq ""} {
            set line $word
        } else {
            append line " $word"
        }
    }
    lappend lines $line
    return [join $lines \n]
}

proc crossings::Heading {text mark} {
    return "$text\n[string repeat $mark [string length $text]]\n\n"
}

proc crossings::Literal {text} {
    return "``[string map {` '} $text]``"
}

proc crossings::table {plan folder} {
    set tree [files::slurp [file join $folder tree.txt] crossings]
    if {[catch {dict get $tree commit} commit] || [catch {dict get $tree changed} changed]} {
        Fail "garbled tree.txt in $folder"
    }
    set crossings [dict get $plan crossings]

    # runs of each bench, in the order of the plan
    set benches [dict create]
    foreach run [dict get $plan runs] {
        dict lappend benches [dict get $run bench] [list $run [load $run $folder]]
    }

    set text ".. Generated by tools/crossings.tcl from the runs of \"make crossings\".\n"
    append text ".. Edit crossings/runs.txt or the tool, never this file.\n\n"
    append text [string repeat = 24]\n "BONAS corner crossings\n" [string repeat = 24] \n\n
    append text [Heading "1 Runs" =]
    append text [Wrap "Each block's shortest bench was run once with \"signoff sim\",\
        outside CI, at the crossings of supply, temperature, process and R and C\
        corners that the specification's ranges allow. The figures are given as\
        signoff sim printed them."]\n\n
    variable sources
    set read  {}
    set other 0
    foreach path $changed {
        if {[lindex [file split $path] 0] in $sources} {
            lappend read [Literal $path]
        } else {
            incr other
        }
    }
    set sentence "The runs were made on commit [Literal $commit]"
    if {[llength $read]} {
        append sentence " with uncommitted changes in [join $read {, }] among the files\
            that the runs read"
    } else {
        append sentence " with no uncommitted change in the files that the runs read"
    }
    if {$other} {
        append sentence ", and $other other changed [expr {$other == 1 ? "file" : "files"}]"
    }
    append text [Wrap "$sentence."]\n\n
    foreach note [dict get $plan notes] {
        append text [Wrap $note]\n\n
    }

    append text [Heading "2 Crossings" =]
    append text "The crossings are named in the following table.\n\n"
    set rows {}
    dict for {key label} $crossings {
        lappend rows [list [Literal $key] $label]
    }
    append text [ListTable "Crossings" {Key Crossing} $rows]

    append text [Heading "3 Figures" =]
    set section 0
    set missed {}
    dict for {bench entries} $benches {
        incr section
        append text [Heading "3.$section Bench $bench" -]

        # one column a result line, figures in the order first printed
        set columns {}
        set names   {}
        foreach entry $entries {
            lassign $entry run parsed
            set results [dict get $parsed results]
            foreach result $results {
                lassign $result where figures
                set column [dict get $run key]
                if {[llength $results] > 1} {
                    append column " ($where)"
                }
                lappend columns [list $column [dict get $run id] $figures]
                foreach name [dict keys $figures] {
                    if {$name ni $names} {
                        lappend names $name
                    }
                }
            }
            foreach row [dict get $parsed rows] {
                lassign $row name verdict value limit where
                if {$verdict eq "missed"} {
                    lappend missed [list $name $bench [dict get $run key] $value $limit]
                }
            }
        }
        set rows {}
        foreach name $names {
            set row [list [Literal $name]]
            foreach column $columns {
                lassign $column - id figures
                if {![dict exists $figures $name]} {
                    Fail "run $id lacks the figure $name that other runs of $bench printed"
                }
                lappend row [dict get $figures $name]
            }
            lappend rows $row
        }
        append text "The figures of bench $bench are given in the following table.\n\n"
        append text [ListTable "Figures of bench $bench" \
            [list Figure {*}[lmap column $columns {Literal [lindex $column 0]}]] $rows]

        # verdicts of the rows that signoff judged
        set rowNames {}
        foreach entry $entries {
            foreach row [dict get [lindex $entry 1] rows] {
                if {[lindex $row 0] ni $rowNames} {
                    lappend rowNames [lindex $row 0]
                }
            }
        }
        if {[llength $rowNames]} {
            set rows {}
            foreach name $rowNames {
                set row [list [Literal $name]]
                foreach entry $entries {
                    set cell ""
                    foreach judged [dict get [lindex $entry 1] rows] {
                        if {[lindex $judged 0] eq $name} {
                            set cell "[lindex $judged 1], [lindex $judged 2]"
                        }
                    }
                    lappend row $cell
                }
                lappend rows $row
            }
            append text "The rows judged on these runs are given in the following table.\n\n"
            append text [ListTable "Rows of bench $bench" \
                [list Row {*}[lmap entry $entries {Literal [dict get [lindex $entry 0] key]}]] $rows]
        } else {
            append text "No row was judged on these runs.\n\n"
        }

        append text "The runs were made from the project's root by these commands.\n\n"
        foreach entry $entries {
            set run [lindex $entry 0]
            append text "* [Literal [dict get $run key]]:\
                [Literal [join [command $run $folder]]]\n"
        }
        append text "\n"
    }

    append text [Heading "4 Rows missed" =]
    if {[llength $missed]} {
        append text "The rows missed at a crossing are listed in the following table.\n\n"
        set rows [lmap item $missed {
            lassign $item name bench key value limit
            list [Literal $name] $bench [Literal $key] $value $limit
        }]
        append text [ListTable "Rows missed" {Row Bench Crossing Value Limit} $rows]
    } else {
        append text "No row was missed at any crossing.\n"
    }
    return [string trimright $text \n]\n
}

# The document is replaced only once the whole table has been built.
proc crossings::write {plan folder document} {
    set text [table $plan $folder]
    set channel [open $document.new w]
    puts -nonewline $channel $text
    close $channel
    file rename -force $document.new $document
}

proc crossings::main {arguments} {
    switch -- [lindex $arguments 0] {
        run {
            if {[llength $arguments] != 3} {
                Fail "usage: tclsh tools/crossings.tcl run PLAN FOLDER"
            }
            execute [plan [lindex $arguments 1]] [lindex $arguments 2]
        }
        table {
            if {[llength $arguments] != 4} {
                Fail "usage: tclsh tools/crossings.tcl table PLAN FOLDER DOCUMENT"
            }
            write [plan [lindex $arguments 1]] [lindex $arguments 2] [lindex $arguments 3]
        }
        default {
            Fail "usage: tclsh tools/crossings.tcl run|table PLAN FOLDER ?DOCUMENT?"
        }
    }
}

if {[info exists ::argv0]
    && [file normalize [info script]] eq [file normalize $::argv0]} {
    if {[catch {crossings::main $::argv} message]} {
        puts stderr $message
        exit 1
    }
}
