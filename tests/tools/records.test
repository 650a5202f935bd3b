# ============================================================================
#  records.test    transistor and model records from signoff runs
# ============================================================================

package require tcltest 2.5
namespace import ::tcltest::*

set root   [file dirname [file dirname [file dirname [file normalize [info script]]]]]
set cases  [file join $root tests cases records]
set script [file join $root tools records.tcl]
source $script

# An output folder of signoff sim, from {where case} pairs of one bench
proc out {bench runs {log post.log}} {
    set out [file join [temporaryDirectory] records[incr ::serial]]
    file delete -force $out
    lappend ::folders $out
    foreach {where case} $runs {
        set folder [file join $out spec $bench $where]
        file mkdir $folder
        file copy [file join $::cases $case] [file join $folder $log]
    }
    return $out
}
proc model {case} {
    return [out model [list tt $case] command.log]
}
set serial  0
set folders {}

set both  {tt_fin_5000 response-5k.log tt_fin_400000 response-400k.log}
set table {frequency_hz,transistor_db,transistor_phase_deg,model_db
5000,5.9871,-8.412,5.9790
400000,-7.2034,-163.250,-7.1100}

# --------------------------------------------------------------------------
# Response
# --------------------------------------------------------------------------
test response-known {rows by frequency with the model column} {
    join [records::response tt [out response $both] [model model.log] {5000 400000}] \n
} $table

test response-order {runs and listed frequencies in the other order} {
    set runs [out response {tt_fin_400000 response-400k.log tt_fin_5000 response-5k.log}]
    join [records::response tt $runs [model model.log] {400000 5000}] \n
} $table

test response-missing-run {a listed frequency without its run fails} -body {
    records::response tt [out response {tt_fin_5000 response-5k.log}] [model model.log] {5000 400000}
} -returnCodes error -match glob -result {records: the response runs in * are at 5000 Hz, not at 5000 400000 Hz}

test response-extra-run {a run at an unlisted frequency fails} -body {
    records::response tt [out response $both] [model model.log] 5000
} -returnCodes error -match glob -result {records: the response runs in * are at 5000 400000 Hz, not at 5000 Hz}

test response-other-corner {runs at another corner are not taken} -body {
    records::response tt [out response {ss_cold_fin_5000 response-5k.log}] [model model.log] 5000
} -returnCodes error -match glob -result {records: no response run at tt in *}

test response-no-log {a run without its post script's output fails} -body {
    set runs [out response $both]
    file delete [file join $runs spec response tt_fin_5000 post.log]
    records::response tt $runs [model model.log] {5000 400000}
} -returnCodes error -match glob -result {records: no file *tt_fin_5000/post.log}

test response-garbled {a garbled gain fails} -body {
    records::response tt [out response {tt_fin_5000 response-garbled.log}] [model model.log] 5000
} -returnCodes error -match glob -result {records: *post.log:2 has a garbled gain_db: "gain_db = 5.98.71"}

test response-twice {a figure printed twice fails} -body {
    records::response tt [out response {tt_fin_5000 response-twice.log}] [model model.log] 5000
} -returnCodes error -match glob -result {records: *post.log:4 prints gain_db a second time}

test response-duplicate {two runs at one frequency fail} -body {
    records::response tt [out response {tt_fin_5000 response-5k.log tt_fin_5k response-5k.log}] \
        [model model.log] 5000
} -returnCodes error -match glob -result {records: two response runs at 5000 Hz in *}

test response-fraction {a frequency that is not a whole Hz count fails} -body {
    records::response tt [out response {tt_fin_5000 response-fraction.log}] [model model.log] 5000
} -returnCodes error -match glob -result {records: frequency_hz of *post.log is not a whole frequency in Hz: "5000.5"}

test response-no-model-lines {a model run without model_gain lines fails plainly} -body {
    records::response tt [out response $both] [model model-none.log] {5000 400000}
} -returnCodes error -match glob -result {records: *command.log prints no model_gain_<F>hz_db line, so the model column cannot be filled}

test response-model-short {a model run without one of the frequencies fails} -body {
    records::response tt [out response $both] [model model-short.log] {5000 400000}
} -returnCodes error -match glob -result {records: *command.log prints no model_gain_400000hz_db}

test response-no-model-run {a missing model run fails} -body {
    records::response tt [out response $both] [out model {ss_cold model.log} command.log] {5000 400000}
} -returnCodes error -match glob -result {records: no run of model at tt in *}

# --------------------------------------------------------------------------
# THD
# --------------------------------------------------------------------------
set command "signoff sim records/bonas.toml thd --corner tt --samples 0"

test thd-known {transistor and model THD with the record and command} {
    join [records::thd tt [out thd {tt thd.log}] [model model.log] $command] \n
} "corner,transistor_thd_dbc,model_thd_dbc,record_periods,command
tt,-86.41,-75.12,4,$command"

test thd-short {a record of fewer than 4 periods fails} -body {
    records::thd tt [out thd {tt thd-short.log}] [model model.log] $command
} -returnCodes error -match glob -result {records: *post.log holds 2 periods, and the record needs 4 or more whole periods}

test thd-model-garbled {a garbled model THD fails} -body {
    records::thd tt [out thd {tt thd.log}] [model model-garbled.log] $command
} -returnCodes error -match glob -result {records: *command.log:10 has a garbled thd_dbc: "thd_dbc = nan"}

test thd-model-missing {a model run without thd_dbc fails} -body {
    set model [model model.log]
    set log [file join $model spec model tt command.log]
    set channel [open $log w]
    puts $channel "gain10k_db = 5.8523"
    close $channel
    records::thd tt [out thd {tt thd.log}] $model $command
} -returnCodes error -match glob -result {records: *command.log prints no thd_dbc}

test thd-no-run {a missing transistor run fails} -body {
    records::thd tt [out thd {ss_cold thd.log}] [model model.log] $command
} -returnCodes error -match glob -result {records: no run of thd at tt in *}

test thd-comma {a command that would split the CSV field fails} -body {
    records::thd tt [out thd {tt thd.log}] [model model.log] "signoff sim x --at fin=1,2"
} -returnCodes error -result {records: the command cannot go in a CSV field as it is: signoff sim x --at fin=1,2}

# --------------------------------------------------------------------------
# Files
# --------------------------------------------------------------------------
test provenance-line {the comment line names the target and the commit} {
    set saved [pwd]
    cd $root
    set line [records::provenance thd]
    cd $saved
    regexp {^# generated by tools/records\.tcl from make thd at commit [0-9a-f]{7,}( with uncommitted changes)?$} $line
} 1

test provenance-no-git {outside a checkout the commit cannot be named} -body {
    set saved [pwd]
    cd [temporaryDirectory]
    try {
        records::provenance thd
    } finally {
        cd $saved
    }
} -returnCodes error -match glob -result {records: git cannot name the commit: *}

test main-response {the file holds the comment line and the table} {
    set path [file join [temporaryDirectory] records[incr serial] response.csv]
    lappend folders [file dirname $path]
    set saved [pwd]
    cd $root
    set printed [records::main [list response tt [out response $both] [model model.log] $path 5000,400000]]
    cd $saved
    set lines [split [string trimright [files::slurp $path test] \n] \n]
    list [string match "# generated by tools/records.tcl from make response at commit *" \
        [lindex $lines 0]] [join [lrange $lines 1 end] \n] [file exists $path.new] \
        [expr {$printed eq $table}]
} [list 1 $table 0 1]

test main-failure-keeps-file {a failed record leaves the old file as it was} {
    set path [makeFile "old" kept.csv]
    catch {records::main [list response tt [out response $both] [model model-none.log] $path 5000,400000]}
    string trim [files::slurp $path test]
} old

test main-usage {an unknown target fails} -body {
    records::main {noise tt a b c d}
} -returnCodes error -match glob -result {records: usage: *}

foreach folder $folders {
    file delete -force $folder
}
cleanupTests
