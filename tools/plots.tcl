#!/usr/bin/env tclsh
# ==========================================================================
# plots.tcl              datasheet plots from a sign-off run
# ==========================================================================
# Usage: tclsh tools/plots.tcl ?-run FOLDER? ?-response FILE? ?-limits FILE?
#                              ?-build FOLDER? ?-output FOLDER?
# Every input is read and checked before the first plot is drawn, so a
# failed run leaves the committed plots as they were.

source [file join [file dirname [file normalize [info script]]] .. benches measure.tcl]

source [file join [file dirname [file normalize [info script]]] files.tcl]
source [file join [file dirname [file normalize [info script]]] .. trim design.tcl]

namespace eval plots {
    variable frequency  1e6          ;# sample clock of the filter
    variable target_ua  [expr {$design::tail_current * 1e6}]
    variable factors    {0.8 1.0 1.2 worst}
    variable parts      {vn_ota_ph1_uv vn_ota_ph2_uv vn_flicker_uv vn_ktc_uv}
    variable names      {
        vn_ota_ph1_uv "OTA, ph1"
        vn_ota_ph2_uv "OTA, ph2 held on C2"
        vn_flicker_uv "OTA flicker"
        vn_ktc_uv     "kT/C"
        vn_uv         "total"
    }

    # windows of the step plot, in us
    variable step_window   {18.0 60.0}
    variable settle_window {24.5 29.0}
    variable held_cycles   {20 59}

    # first integration phase after the step, in us, for the slewing plot
    variable slew_window   {25.45 25.85}
}

proc plots::Fail {message} {
    return -code error -errorcode {PLOTS INPUT} "plots: $message"
}

# Errors of measure.tcl keep their message under this tool's name
proc plots::Measure {args} {
    if {[catch {uplevel 1 $args} result]} {
        Fail [regsub {^measure: } $result {}]
    }
    return $result
}

proc plots::Close {a b} {
    return [expr {abs($a - $b) <= 1e-4 * max(abs($a), abs($b)) + 1e-9}]
}

# --------------------------------------------------------------------------
# Limits file
# --------------------------------------------------------------------------
# Only the keys used here are parsed. The rest of a table is kept as text.
proc plots::limits {path} {
    set rows    {}
    set table   {}
    set number  0
    foreach line [split [files::slurp $path plots] \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[regexp {^\[\[(\w+)\]\]$} $line - kind]} {
            set table [dict create kind $kind]
            lappend rows $table
            continue
        }
        if {![regexp {^(\w+)\s*=\s*(.+)$} $line - key value]} {
            Fail "$path:$number is not a key and value"
        }
        if {[llength $rows]} {
            lset rows end [dict set table $key $value]
        }
    }

    set result [dict create corners {} rows {} conditions {}]
    foreach table $rows {
        switch -- [dict get $table kind] {
            corner {
                set name [TomlString [dict get $table name] $path]
                dict lappend result corners $name
                foreach key {process vdd} {
                    if {![dict exists $table $key]} {
                        Fail "corner $name of $path has no $key"
                    }
                }
                dict set result conditions $name [list \
                    [TomlString [dict get $table process] $path] \
                    [TomlNumber [dict get $table vdd] $path]]
            }
            spec {
                dict set result rows [TomlString [dict get $table name] $path] $table
            }
        }
    }
    if {![llength [dict get $result corners]]} {
        Fail "$path names no corner"
    }
    return $result
}

proc plots::TomlString {text path} {
    if {![regexp {^"([^"]*)"(\s*#.*)?$} $text - value]} {
        Fail "$path has $text where a string is expected"
    }
    return $value
}

proc plots::TomlNumber {text path} {
    if {![regexp {^(\S+?)(\s*#.*)?$} $text - value]} {
        Fail "$path has $text where a number is expected"
    }
    return [Measure measure::Number $value "number in $path"]
}

proc plots::TomlStrings {text path} {
    if {![regexp {^\[([^\]]*)\]$} $text - inner]} {
        Fail "$path has $text where a list of strings is expected"
    }
    return [lmap item [split $inner ,] {TomlString [string trim $item] $path}]
}

# One row's limit, checked for its kind and unit
proc plots::limit {limits row side unit path} {
    if {![dict exists $limits rows $row]} {
        Fail "$path has no row $row"
    }
    set table [dict get $limits rows $row]
    foreach key [list $side unit] {
        if {![dict exists $table $key]} {
            Fail "row $row of $path has no $key"
        }
    }
    set found [TomlString [dict get $table unit] $path]
    if {$found ne $unit} {
        Fail "row $row of $path is in $found, not $unit"
    }
    return [TomlNumber [dict get $table $side] $path]
}

# Where a row is judged: {corner place folder} for each run, in the order
# of the corners
proc plots::places {limits row path} {
    set table [dict get $limits rows $row]
    set corners [dict get $limits corners]
    if {[dict exists $table corners]} {
        set corners [TomlStrings [dict get $table corners] $path]
    }
    set places {}
    if {[dict exists $table samples]} {
        set samples [TomlNumber [dict get $table samples] $path]
        foreach corner $corners {
            for {set sample 1} {$sample <= $samples} {incr sample} {
                lappend places [list $corner "$corner sample $sample" ${corner}_sample_$sample]
            }
        }
    } elseif {[dict exists $table at]} {
        if {![regexp {^\{\s*temp\s*=\s*(-?[0-9]+)\s*\}$} [dict get $table at] - temp]} {
            Fail "row $row of $path must be judged at one temperature"
        }
        foreach corner $corners {
            lappend places [list $corner "$corner temp=$temp" ${corner}_temp_$temp]
        }
    } else {
        foreach corner $corners {
            lappend places [list $corner $corner $corner]
        }
    }
    return $places
}

# --------------------------------------------------------------------------
# Run folder
# --------------------------------------------------------------------------
# values.csv as a dict keyed by {row where}
proc plots::values {path} {
    set lines [split [string trimright [files::slurp $path plots] \n] \n]
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        Fail "$path does not open with the header row,where,value,unit,netlist"
    }
    set values [dict create]
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [split $line ,]
        if {[llength $fields] != 5} {
            Fail "$path:$number has [llength $fields] fields, not 5"
        }
        lassign $fields row where value
        dict set values [list $row $where] [Measure measure::Number $value "value in $path:$number"]
    }
    return $values
}

# Lines NAME = NUMBER that a bench prints, as a dict
proc plots::figures {path} {
    set figures [dict create]
    set number 0
    foreach line [split [files::slurp $path plots] \n] {
        incr number
        if {[string trim $line] eq ""} {
            continue
        }
        if {![regexp {^(\w+) = (\S+)$} $line - name value]} {
            Fail "$path:$number is not a figure: \"$line\""
        }
        dict set figures $name [Measure measure::Number $value "$name in $path:$number"]
    }
    return $figures
}

proc plots::Figure {figures name path} {
    if {![dict exists $figures $name]} {
        Fail "$path has no line $name"
    }
    return [dict get $figures $name]
}

# The logged figure must be the one the run judged
proc plots::Agree {values row place value path} {
    set key [list $row $place]
    if {![dict exists $values $key]} {
        Fail "values.csv has no row $row at $place"
    }
    if {![Close [dict get $values $key] $value]} {
        Fail "$path gives $value, but values.csv gives [dict get $values $key] for $row at $place"
    }
}

# Folders of a bench must be exactly the places of its row
proc plots::Folders {bench places} {
    if {![file isdirectory $bench]} {
        Fail "no folder $bench"
    }
    set found [lmap folder [glob -nocomplain -type d -directory $bench *] {file tail $folder}]
    set wanted [lsort [lmap place $places {lindex $place 2}]]
    foreach folder $wanted {
        if {$folder ni $found} {
            Fail "no folder $bench/$folder"
        }
    }
    foreach folder $found {
        if {$folder ni $wanted} {
            Fail "$bench/$folder is no place of the row"
        }
    }
}

# Noise parts in uV rms at each place: {corner part ... total}
proc plots::noise {run places values} {
    variable parts
    set bench [file join $run spec noise]
    Folders $bench $places
    set result {}
    foreach place $places {
        lassign $place corner where folder
        set path    [file join $bench $folder command.log]
        set figures [figures $path]
        set power   0.0
        set row     [list $corner]
        foreach part $parts {
            set value [Figure $figures $part $path]
            if {$value < 0} {
                Fail "$path gives a negative $part"
            }
            lappend row $value
            set power [expr {$power + $value * $value}]
        }
        set total [Figure $figures vn_uv $path]

        # The parts add in power. Each is printed to 0.01 uV.
        if {abs(sqrt($power) - $total) > 0.02 * [llength $parts]} {
            Fail [format "the parts in %s add to %.2f uV, not the total %s uV" \
                $path [expr {sqrt($power)}] $total]
        }
        Agree $values noise $where $total $path
        lappend result [linsert $row end $total]
    }
    return $result
}

# Trimmed tail errors in percent: {corner sample factor error} for every
# place and reference factor, signed. The factor "worst" is the sample's
# own worst rounding of the code.
proc plots::trim {run places values} {
    variable factors
    variable target_ua
    set bench [file join $run spec trim]
    Folders $bench $places
    set result {}
    foreach place $places {
        lassign $place corner where folder
        if {![regexp {sample (\d+)$} $where - sample]} {
            Fail "row tail_trim is not judged over mismatch samples"
        }
        set path    [file join $bench $folder command.log]
        set figures [figures $path]
        set errors  {}
        foreach factor $factors {
            set tail  [Figure $figures tail_ua_[string map {. p} $factor] $path]
            set error [expr {100.0 * ($tail / $target_ua - 1.0)}]
            lappend errors [expr {abs($error)}]
            lappend result [list $corner $sample $factor $error]
        }

        # Each tail is printed to 0.1 nA, so the worst error agrees with the
        # bench's own to a few thousandths of a percent.
        set worst [Figure $figures tail_error_pct $path]
        if {abs([tcl::mathfunc::max {*}$errors] - $worst) > 0.005} {
            Fail [format "the tails in %s give a worst error of %.3f %%, not %s %%" \
                $path [tcl::mathfunc::max {*}$errors] $worst]
        }
        Agree $values tail_trim $where $worst $path
    }
    return $result
}

# Unit counts of the capacitor arrays in a bench's netlist
proc plots::units {path} {
    set counts {c1 0 c2 0 c3 0}
    foreach line [split [files::slurp $path plots] \n] {
        if {[regexp {^x(c[123])_\d+\s} $line - array]} {
            dict incr counts $array
        }
    }
    dict for {array count} $counts {
        if {!$count} {
            Fail "no $array units in $path"
        }
    }
    return $counts
}

# Whether the OTA of a bench's netlist is the extracted layout
proc plots::netlist {paths} {
    set kinds {}
    foreach path $paths {
        if {[regexp -line {^\* ota, extracted by Magic$} [files::slurp $path plots]]} {
            lappend kinds "extracted OTA"
        } else {
            lappend kinds "schematic"
        }
    }
    set kinds [lsort -unique $kinds]
    if {[llength $kinds] != 1} {
        Fail "the netlists of one plot differ: [join $paths {, }]"
    }
    return [lindex $kinds 0]
}

proc plots::Described {kind} {
    if {$kind eq "extracted OTA"} {
        return "with the OTA extracted by Magic and the other blocks schematic"
    }
    return "with every block schematic"
}

# Differential output of the step bench: its window, the held samples of
# step.tcl (5 ns before the clock falls) and the settled level
proc plots::step {path} {
    variable step_window
    variable held_cycles
    set columns [Measure measure::read_columns $path]
    if {[llength $columns] != 2} {
        Fail "$path has [llength $columns] columns, not time and vod"
    }
    lassign $columns time vod
    lassign $held_cycles first last
    set instants [Measure measure::held_instants $first $last]
    set held [Measure measure::sample $time $vod $instants]
    return [dict create \
        trace   [Window $time $vod $step_window $path] \
        held    [lmap t $instants v $held {list [expr {$t * 1e6}] $v}] \
        before  [lindex $held 0] \
        settled [lindex $held end]]
}

proc plots::settle {path {window {}}} {
    variable settle_window
    if {$window eq {}} {
        set window $settle_window
    }
    set columns [Measure measure::read_columns $path]
    if {[llength $columns] != 6} {
        Fail "$path has [llength $columns] columns, not time, vod, ph2 and ph2e"
    }
    lassign $columns time vod
    return [Window $time $vod $window $path]
}

# Points of a waveform inside a window in us, which must lie in the data
proc plots::Window {time values window path} {
    lassign [Measure measure::Series $time $values time vod] time values
    lassign $window start end
    if {[lindex $time 0] > $start * 1e-6 || [lindex $time end] < $end * 1e-6} {
        Fail "$path does not cover $start to $end us"
    }
    set points {}
    foreach t $time v $values {
        set t [expr {$t * 1e6}]
        if {$t >= $start && $t <= $end} {
            lappend points [list $t $v]
        }
    }
    return $points
}

# --------------------------------------------------------------------------
# Response record
# --------------------------------------------------------------------------
# {comment rows}, each row {frequency transistor_db phase model_db}
proc plots::response {path} {
    set lines [split [string trimright [files::slurp $path plots] \n] \n]
    if {[string index [lindex $lines 0] 0] ne "#"} {
        Fail "$path does not open with a comment line"
    }
    if {[lindex $lines 1] ne "frequency_hz,transistor_db,transistor_phase_deg,model_db"} {
        Fail "$path has no header frequency_hz,transistor_db,transistor_phase_deg,model_db"
    }
    set rows {}
    set number 2
    foreach line [lrange $lines 2 end] {
        incr number
        set fields [split $line ,]
        if {[llength $fields] != 4} {
            Fail "$path:$number has [llength $fields] fields, not 4"
        }
        set row [Measure measure::Numbers $fields "$path:$number" 4]
        if {[lindex $row 0] <= 0} {
            Fail "$path:$number has no positive frequency"
        }
        lappend rows $row
    }
    set rows [lsort -real -index 0 $rows]
    if {[llength $rows] < 2} {
        Fail "$path has fewer than two frequencies"
    }
    foreach row [lrange $rows 1 end] previous [lrange $rows 0 end-1] {
        if {[lindex $row 0] == [lindex $previous 0]} {
            Fail "$path repeats the frequency [lindex $row 0]"
        }
    }
    return [list [string trim [string range [lindex $lines 0] 1 end]] $rows]
}

# Gain in dB of H(z) = (C1/(C2+C3)) z^-1/2 / (1 - p z^-1), p = C2/(C2+C3)
proc plots::ideal_db {units f} {
    variable ::measure::pi
    variable frequency
    set c1 [dict get $units c1]
    set c2 [dict get $units c2]
    set c3 [dict get $units c3]
    set pole  [expr {double($c2) / ($c2 + $c3)}]
    set scale [expr {double($c1) / ($c2 + $c3)}]
    set theta [expr {2.0 * $pi * $f / $frequency}]
    set magnitude [expr {$scale / sqrt(1.0 - 2.0 * $pole * cos($theta) + $pole * $pole)}]
    return [expr {20.0 * log10($magnitude)}]
}

# --------------------------------------------------------------------------
# Drawing
# --------------------------------------------------------------------------
proc plots::Quote {text} {
    if {[string first ' $text] >= 0 || [string first \n $text] >= 0} {
        Fail "cannot quote \"$text\" for gnuplot"
    }
    return '$text'
}

# Titles may run over two lines
proc plots::Title {text} {
    return "\"[string map [list \\ \\\\ \" \\\" \n \\n] $text]\""
}

proc plots::Rows {rows} {
    return [join [lmap row $rows {join $row " "}] \n]\n
}

proc plots::Head {png title} {
    return [join [list \
        "set terminal pngcairo size 640,400 font 'Sans,10' noenhanced" \
        "set output [Quote $png]" \
        "set title [Title $title] font 'Sans,10'" \
        "set grid lc rgb '#d8d8d8'" \
        "set border lc rgb '#404040'" \
        "set key box opaque" \
        ""] \n]
}

proc plots::draw_response {build png title record units} {
    lassign $record comment rows
    set measured [Quote [file join $build response.dat]]
    set reference [Quote [file join $build ideal.dat]]
    files::spit [file join $build response.dat] [Rows $rows]

    set low   [lindex $rows 0 0]
    set high  [lindex $rows end 0]
    set ideal {}
    for {set index 0} {$index <= 200} {incr index} {
        set f [expr {$low * pow($high / $low, $index / 200.0)}]
        lappend ideal [list $f [ideal_db $units $f]]
    }
    files::spit [file join $build ideal.dat] [Rows $ideal]

    set tics [join [lmap row $rows {
        format {"%gk" %g} [expr {[lindex $row 0] / 1e3}] [lindex $row 0]
    }] ", "]
    set ratio [join [lmap array {c1 c2 c3} {dict get $units $array}] :]
    set plot [list \
        "$reference using 1:2 with lines lc rgb '#808080' title 'ideal H(z), C1:C2:C3 = $ratio'" \
        "$measured using 1:4 with points pt 6 ps 1.6 lw 1.5 lc rgb '#1f5fa8' title 'model'" \
        "$measured using 1:2 with points pt 7 ps 0.8 lc rgb '#c0392b' title 'transistors'"]
    return "[Head $png $title]set logscale x
set xtics ($tics)
set xlabel 'Frequency (Hz)'
set ylabel 'Gain (dB)'
set xrange \[[expr {$low / 1.25}]:[expr {$high * 1.25}]\]
set key bottom left Left reverse
plot [join $plot ", \\\n     "]
"
}

proc plots::draw_step {build png title step trace} {
    variable step_window
    variable settle_window
    set steps   [Quote [file join $build step.dat]]
    set held    [Quote [file join $build held.dat]]
    set phases  [Quote [file join $build settle.dat]]
    files::spit [file join $build step.dat] [Rows [dict get $step trace]]
    files::spit [file join $build held.dat] [Rows [dict get $step held]]
    files::spit [file join $build settle.dat] [Rows $trace]

    set settled [dict get $step settled]
    set label   [Quote [format "settled %.4f V" $settled]]
    set plot [list \
        "$steps using 1:2 with lines lw 1 lc rgb '#1f5fa8' title 'step bench'" \
        "$held using 1:2 with points pt 7 ps 0.5 lc rgb '#c0392b' title 'held samples'" \
        "$settled with lines dt 2 lc rgb '#404040' notitle"]
    return "[Head $png $title]set multiplot layout 1,2 title [Title $title] font 'Sans,10'
set xlabel 'Time (us)'
set ylabel 'Differential output (V)'
set yrange \[-1:1\]
set xrange \[[join $step_window :]\]
set key bottom right Left reverse
set title 'step bench' font 'Sans,9'
set label 1 $label at graph 0.97, graph 0.93 right
plot [join $plot ", \\\n     "]
unset label 1
unset ylabel
unset key
set xrange \[[join $settle_window :]\]
set title 'settle bench, first phases after the step' font 'Sans,9'
plot $phases using 1:2 with lines lw 1 lc rgb '#1f5fa8' notitle
unset multiplot
"
}

proc plots::draw_slewing {build png title trace} {
    variable slew_window
    set data [Quote [file join $build slewing.dat]]
    files::spit [file join $build slewing.dat] [Rows $trace]
    return "[Head $png $title]set xlabel 'Time (us)'
set ylabel 'Differential output (V)'
set xrange \[[join $slew_window :]\]
set grid
unset key
plot $data using 1:2 with lines lw 1.5 lc rgb '#1f5fa8' notitle
"
}

proc plots::draw_noise {build png title noise limit labels} {
    variable parts
    variable names
    set data  [Quote [file join $build noise.dat]]
    set lines {}
    set index 0
    foreach row $noise {
        lappend lines [linsert [lrange $row 1 end] 0 $index [lindex $row 0]]
        incr index
    }
    files::spit [file join $build noise.dat] [Rows $lines]

    # One bar a part and one for the total, side by side in each corner
    set columns [concat $parts vn_uv]
    set count   [llength $columns]
    set width   [expr {0.8 / $count}]
    set colors  {#4a90c8 #8fbce0 #e0a458 #7fb069 #404040}
    set plot    {}
    set field   3
    foreach column $columns color $colors {
        set offset [expr {($field - 3 - ($count - 1) / 2.0) * $width}]
        lappend plot [join [list $data using (\$1+$offset):$field with boxes fs solid 0.9 \
            lc rgb '$color' title [Quote [dict get $names $column]]]]
        incr field
    }
    incr field -1
    lappend plot [join [list $data using (\$1+$offset):$field:(sprintf('%.1f',\$$field)) \
        with labels offset 0,0.7 font 'Sans,8' notitle]]
    lappend plot [join [list $limit with lines dt 2 lw 1.5 lc rgb '#c0392b' \
        title [Quote [format "limit %g uV rms" $limit]]]]

    set tics [join [lmap row $lines {format {"%s" %d} [dict get $labels [lindex $row 1]] [lindex $row 0]}] ", "]
    return "[Head $png $title]set boxwidth $width
set xrange \[-0.5:[expr {[llength $lines] - 0.5}]\]
set yrange \[0:[expr {1.35 * $limit}]\]
set xtics ($tics)
set bmargin 4
set grid noxtics ytics
set ylabel 'Output noise (uV rms)'
set key top left horizontal maxcols 3 Left reverse
plot [join $plot ", \\\n     "]
"
}

proc plots::draw_trim {build png title trim corners limit} {
    variable factors
    variable target_ua
    set data [Quote [file join $build trim.dat]]

    # One block a reference factor. Each corner spreads its samples over a
    # short stretch beside the corner's tic.
    set samples [tcl::mathfunc::max {*}[lmap row $trim {lindex $row 1}]]
    set blocks {}
    foreach factor $factors {
        set lines {}
        foreach row $trim {
            lassign $row corner sample rowfactor error
            if {$rowfactor != $factor} {
                continue
            }
            set x [expr {[lsearch $corners $corner] + 0.2 * ([lsearch $factors $factor] - 1.5)
                + 0.14 * (($sample - 0.5) / $samples - 0.5)}]
            lappend lines [list $x $error]
        }
        lappend blocks [Rows $lines]
    }
    files::spit [file join $build trim.dat] [join $blocks "\n\n"]

    set colors {#1f5fa8 #404040 #c0392b #2e8b57}
    set plot {}
    foreach factor $factors color $colors {
        set label [expr {$factor eq "worst" ? "worst rounding" : "reference x $factor"}]
        lappend plot [join [list $data index [lsearch $factors $factor] using 1:2 \
            with points pt 7 ps 0.6 lc rgb '$color' title [Quote $label]]]
    }
    lappend plot [join [list $limit with lines dt 2 lw 1.5 lc rgb '#c0392b' \
        title [Quote [format "limit +/-%g %%" $limit]]]]
    lappend plot "-$limit with lines dt 2 lw 1.5 lc rgb '#c0392b' notitle"

    set index -1
    set tics  [join [lmap corner $corners {format "'%s' %d" $corner [incr index]}] ", "]
    set range [expr {1.25 * $limit}]
    return "[Head $png $title]set xrange \[-0.5:[expr {[llength $corners] - 0.5}]\]
set yrange \[-$range:$range\]
set xtics ($tics)
set bmargin 4
set grid noxtics ytics
set ylabel 'Tail current error against $target_ua uA (%)'
set key top left horizontal Left reverse
plot [join $plot ", \\\n     "]
"
}

proc plots::gnuplot {script png} {
    set channel [open $script.log w]
    set status [catch {exec gnuplot $script >@ $channel 2>@ $channel} message]
    close $channel
    if {$status} {
        Fail "gnuplot failed on $script (see $script.log): $message"
    }
    if {![file isfile $png] || [file size $png] == 0} {
        Fail "gnuplot wrote no $png"
    }
}

# --------------------------------------------------------------------------
# Main
# --------------------------------------------------------------------------
proc plots::main {arguments} {
    variable target_ua
    variable frequency
    variable slew_window
    set options [dict create \
        -run      build/signoff/bonas \
        -response doc/records/response.csv \
        -limits   signoff/bonas.limits.toml \
        -build    build/plots \
        -output   doc/plots \
        -name     ""]
    if {[llength $arguments] % 2} {
        Fail "usage: tclsh tools/plots.tcl ?-run FOLDER? ?-response FILE? ?-limits FILE?\
            ?-build FOLDER? ?-output FOLDER? ?-name TEXT?"
    }
    foreach {option value} $arguments {
        if {![dict exists $options $option]} {
            Fail "unknown option $option"
        }
        dict set options $option $value
    }
    foreach option [dict keys $options] {
        set [string range $option 1 end] [dict get $options $option]
    }
    if {![file isdirectory $run]} {
        Fail "no run folder $run"
    }
    set spec [file join $run spec]

    # Inputs, all read before any plot
    set table   [limits $limits]
    set values  [values [file join $spec values.csv]]
    set record  [response $response]
    set step    [step [file join $spec step tt step.dat]]
    set trace   [settle [file join $spec settle tt settle.dat]]
    set slewing [settle [file join $spec settle ss_cold settle.dat] $slew_window]
    set units   [units [file join $spec step tt cells.spice]]

    set noise_limit  [limit $table noise max "uV rms" $limits]
    set noise_places [places $table noise $limits]
    set noise        [noise $run $noise_places $values]

    set trim_limit   [limit $table tail_trim max % $limits]
    set trim_places  [places $table tail_trim $limits]
    set trim         [trim $run $trim_places $values]

    set step_netlist  [netlist [list [file join $spec step tt cells.spice] \
        [file join $spec settle tt cells.spice]]]
    set slew_netlist  [netlist [list [file join $spec settle ss_cold cells.spice]]]
    set noise_netlist [netlist [lmap place $noise_places {
        file join $spec noise [lindex $place 2] cells.spice}]]
    set trim_netlist  [netlist [lmap place $trim_places {
        file join $spec trim [lindex $place 2] cells.spice}]]
    set trim_corners {}
    foreach place $trim_places {
        if {[lindex $place 0] ni $trim_corners} {
            lappend trim_corners [lindex $place 0]
        }
    }
    set samples [expr {[llength $trim_places] / [llength $trim_corners]}]
    set temp    [lindex [split [lindex $noise_places 0 1] =] end]

    # Each noise run is named by the process and supply it ran at, since
    # every one of them runs at the row's temperature
    set labels {}
    foreach place $noise_places {
        set corner [lindex $place 0]
        lassign [dict get $table conditions $corner] process vdd
        dict set labels $corner [format {%s, %.2f V\n(%s)} $process $vdd $corner]
    }

    # Scripts and captions
    file mkdir $build $output
    set scripts  [dict create]
    set captions [dict create]
    # The run is named by -name where given, else by its folder
    set source   [expr {$name eq "" ? "run $run" : $name}]
    set of       [expr {$name eq "" ? "of the run in $run" : "of $name"}]

    dict set scripts response [draw_response $build [file join $build response.png] \
        "Gain at tt, transistors and model\n[regsub {^generated by \S+ from } [lindex $record 0] {}]" \
        $record $units]
    set clock [format %g [expr {$frequency / 1e6}]]
    dict set captions response "Gain at tt from $response ([lindex $record 0]).\
        The thin line is the ideal H(z) at a $clock MHz clock with the unit\
        counts of spec/step/tt/cells.spice $of."

    dict set scripts step [draw_step $build [file join $build step.png] \
        "Step response at tt, $step_netlist\n$source" $step $trace]
    dict set captions step "Differential output at tt [Described $step_netlist], from\
        spec/step/tt/step.dat (left, with the held samples and the settled level)\
        and spec/settle/tt/settle.dat (right, the integration phases after the step)\
        $of."

    dict set scripts noise [draw_noise $build [file join $build noise.png] \
        "Output noise at $temp C, 0 to 500 kHz (estimate), $noise_netlist\n$source" \
        $noise $noise_limit $labels]
    dict set captions noise "Output noise estimate at $temp C in each corner's process\
        and supply, with its R and C, [Described $noise_netlist], from the lines vn_*_uv of\
        spec/noise/CORNER_temp_$temp/command.log $of. The corners ss_cold and ss_hot\
        run at the same conditions there. The parts add in power to the total."

    dict set scripts slewing [draw_slewing $build [file join $build slewing.png] \
        "First integration phase after the step at ss_cold, $slew_netlist\n$source" $slewing]
    dict set captions slewing "Differential output at ss_cold [Described $slew_netlist]\
        in the first integration phase after the full-scale step, from\
        spec/settle/ss_cold/settle.dat $of. The output slews until the input\
        pair leaves its starved state, then settles linearly."

    dict set scripts trim [draw_trim $build [file join $build trim.png] \
        "Trimmed tail current error, $samples mismatch samples a corner, $trim_netlist\n$source" \
        $trim $trim_corners $trim_limit]
    dict set captions trim "Trimmed tail current against the design $target_ua uA\
        at reference currents of 0.8, 1.0 and 1.2 of nominal and at each sample's\
        worst rounding of the code, with the code read at 1.8 V and 27 C and held\
        at the corner, [Described $trim_netlist], from the lines tail_ua_* of\
        spec/trim/CORNER_sample_N/command.log $of."

    # Plots, copied out once all are drawn
    dict for {name script} $scripts {
        set png [file join $build $name.png]
        file delete $png
        files::spit [file join $build $name.gp] $script
        gnuplot [file join $build $name.gp] $png
    }
    dict for {name script} $scripts {
        file copy -force [file join $build $name.png] [file join $output $name.png]
        files::spit [file join $output $name.txt] "[regsub -all {\s+} [dict get $captions $name] { }]\n"
        puts "plots: wrote [file join $output $name.png]"
    }
}

if {[info exists ::argv0]
    && [file normalize [info script]] eq [file normalize $::argv0]} {
    if {[catch {plots::main $::argv} message]} {
        puts stderr $message
        exit 1
    }
}
