# Datasheet table tests

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root datasheet table.tcl]

source [file join [file dirname [info script]] check.tcl]

proc write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Find a table line by its description, dropping the row name
proc table_line {text about} {
    foreach line [split $text \n] {
        set cells [lmap cell [lrange [split $line |] 1 end-1] {string trim $cell}]
        if {[lindex $cells 1] eq $about} {
            return [lrange $cells 1 end]
        }
    }
    return ""
}

set cases [file join $root tests cases datasheet]
set config [file join $cases signoff rows.toml]
set folder [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] datasheet_table_test_[pid]]
file mkdir $folder

puts "rows of a configuration and its include"
set rows [table::spec_rows $config]
check "four rows, locked ones first" {[llength $rows] == 4 && [dict get [lindex $rows 0] name] eq "gain" && [dict get [lindex $rows 3] name] eq "own_row"}
check "limits in words" {[table::limit [lindex $rows 3]] eq "at least 1, at most 1" && [table::limit [lindex $rows 2]] eq "at most -115"}
check "stretch read" {[dict get [lindex $rows 2] stretch] eq "true"}

puts "least, typical and greatest"
check "typical is the tt figure, between the two" {[table::spread {{ss_cold 4.4} {tt 4.7} {ff_hot 5.0}}] eq {4.4 4.7 5}}
check "same figures in the other order" {[table::spread {{ff_hot 5.0} {tt 4.7} {ss_cold 4.4}}] eq {4.4 4.7 5}}
check "negative figures" {[table::spread {{tt -120} {ss_cold -117} {ff_hot -123}}] eq {-123 -120 -117}}
check "typical of samples is their mean at tt" {[lindex [table::spread {{{tt sample 1} 4.6} {{tt sample 2} 4.8} {{ss_cold sample 1} 4.2}}] 1] eq "4.7"}
check "no tt figure, no typical" {[lindex [table::spread {{ss_cold 1} {ff_hot 2}}] 1] eq "-"}

puts "electrical table from table.md and values.csv"
set text [table::electrical $config [file join $cases table.md] [file join $cases values.csv]]
set gain [table_line $text "loop gain"]
check "gain row from values.csv" {[lrange $gain 1 4] eq {{at least 3} 4.4 4.7 5}}
set samples [table_line $text "loop gain in every sample"]
check "sample row least, mean and greatest" {[lrange $samples 2 4] eq {4.2 4.7 5.1}}
set noise [table_line $text "phase noise"]
check "model row left for a CI run" {[lindex $noise 7] eq "not yet measured in a CI run (bench model), stretch" && [lindex $noise 2] eq ""}
check "model row source" {[lindex $noise 6] eq "model"}
check "status is signoff's" {[lindex $gain 7] eq "met"}
check "row name first" {[string match "*| gain | loop gain |*" $text] && [string match "*| gain_mismatch | loop gain in every sample |*" $text]}

puts "electrical table from table.md alone"
set text [table::electrical $config [file join $cases table.md] ""]
set gain [table_line $text "loop gain"]
check "least and greatest from the table, no typical" {[lrange $gain 2 4] eq {4.4 - 5.0}}
set edges [table_line $text "edges after enable"]
check "typical where the worst is at tt" {[lindex $edges 3] eq "1"}

puts "missing and garbled inputs"
check_error "missing table" {table::electrical $config [file join $folder absent.md] ""} "*cannot read*"
write_file [file join $folder notable.md] "# Results\n\nno table here\n"
check_error "file without a table" {table::electrical $config [file join $folder notable.md] ""} "*has no signoff table*"
write_file [file join $folder short.md] "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|---|---|---|---|---|---|---|\n| loop gain | at least 3 | 4.4 |\n"
check_error "short table line" {table::status_table [file join $folder short.md]} "*3 cells, not 8*"
set partial [join [lrange [split [table::read_file [file join $cases table.md]] \n] 0 3] \n]
write_file [file join $folder partial.md] "$partial\n"
check_error "row missing from the run" {table::electrical $config [file join $folder partial.md] ""} "*has no row 'phase noise'*"
write_file [file join $folder header.csv] "name,value\ngain,4.7\n"
check_error "values.csv with another header" {table::values_csv [file join $folder header.csv]} "*signoff's header*"
write_file [file join $folder garbled.csv] "row,where,value,unit,netlist\ngain,tt,4.7x,,schematic\n"
check_error "garbled value" {table::values_csv [file join $folder garbled.csv]} "*cannot read*"
write_file [file join $folder bad.toml] "\[\[spec\]\]\nname = \"a\"\nfigure = \"b.c\"\nabout = \"d\"\nmin = three\n"
check_error "garbled configuration value" {table::spec_rows [file join $folder bad.toml]} "*cannot read the value of min*"
write_file [file join $folder spanning.toml] "\[\[spec\]\]\nname = \"a\"\nfigure = \"b.c\"\nabout = \"d\"\nmax = 5\nout_of_reach = \[\n    \"one, with a comma\",\n    \"two\",\n\]\ncorners = \[\"tt\"\]\n"
set spanning [lindex [table::spec_rows [file join $folder spanning.toml]] 0]
check "array over several lines, commas inside its strings" {[dict get $spanning out_of_reach] eq {{one, with a comma} two} && [dict get $spanning corners] eq "tt" && [dict get $spanning max] == 5}
write_file [file join $folder unclosed.toml] "\[\[spec\]\]\nname = \"a\"\nout_of_reach = \[\n    \"one\",\n"
check_error "array never closed" {table::spec_rows [file join $folder unclosed.toml]} "*array is not closed*"
write_file [file join $folder nolimit.toml] "\[\[spec\]\]\nname = \"a\"\nfigure = \"b.c\"\nabout = \"d\"\n"
check_error "row without a limit" {table::limit [lindex [table::spec_rows [file join $folder nolimit.toml]] 0]} "*has no limit*"

puts "splicing into a document"
set document [file join $folder datasheet.md]
write_file $document "# Title\n\n<!-- begin electrical: written by datasheet/table.tcl -->\nold\n<!-- end electrical -->\n\nAfter.\n"
table::splice $document electrical "new table"
set text [table::read_file $document]
check "old part replaced, the rest kept" {[string first old $text] < 0 && [string first "new table" $text] > 0 && [string match "*After.*" $text] && [string match "# Title*" $text]}
table::splice $document electrical "second"
check "splicing twice keeps one part" {[regexp -all {begin electrical} [table::read_file $document]] == 1 && [string first "new table" [table::read_file $document]] < 0}
check_error "document without markers" {table::splice $document runs "x"} "*no markers for runs*"

puts "run figures"
set base [file join $folder runs]
set run [file join $base swing tt spec swing tt]
file mkdir $run
write_file [file join $run run.log] "Doing analysis at TEMP = 27.000000\nedges = 1\nfrom = 2.5e-07 to= 5e-07\n"
write_file [file join $run post.log] "detect_ns = 303.5\n"
set figures [runs::figures $base swing tt]
check "deck and post figures read, other lines not" {[dict get $figures edges] == 1 && [dict get $figures detect_ns] == 303.5 && ![dict exists $figures from]}
check_error "absent figure" {runs::figure $base swing tt tau_ns} "*printed no tau_ns*"
check_error "absent run" {runs::figures $base swing ff_hot} "*no run of swing at ff_hot*"
write_file [file join $run post.log] "edges = 2\n"
check_error "figure printed twice" {runs::figures $base swing tt} "*printed edges twice*"
write_file [file join $run post.log] "detect_ns = nan\n"
check_error "figure that is not a number" {runs::figures $base swing tt} "*is not a number*"
check_error "no commit record" {runs::stamp $base swing tt} "*no commit record*"
set command [file join $base model tt spec model tt]
file mkdir $command
write_file [file join $command command.log] "model bench at tt\npn_100k_dbc = -115.12\n"
check "command bench figures read" {[runs::figure $base model tt pn_100k_dbc] == -115.12}
file delete [file join $command command.log]
check_error "run without a log" {runs::figures $base model tt} "*no run.log or command.log*"

puts "run table"
file delete [file join $base swing tt spec swing tt post.log]
set figures {swing edges "edges" "" %.0f must swing detect_ns "detection" ns %.1f may}
foreach corner {tt ss_cold ff_hot} detect {303.5 "" 252.44} {
    set run [file join $base swing $corner spec swing $corner]
    file mkdir $run
    set text "edges = 1\n"
    if {$detect ne ""} {
        append text "detect_ns = $detect\n"
    }
    write_file [file join $run run.log] $text
    write_file [file join $base swing $corner.commit] "abc1234\n"
    write_file [file join $base swing $corner.time] "12.5 10.25 0.75\n"
}
set text [table::runs $base $figures {}]
check "corners in order, absent optional figure marked" {[string match "*| detection | swing | 303.5 | none printed | 252.4 | ns |*" $text]}
check "CPU time is user plus system" {[string match "*| swing | ss_cold | abc1234 | 11 |*" $text]}
file delete [file join $base swing ss_cold spec swing ss_cold run.log]
write_file [file join $base swing ss_cold spec swing ss_cold run.log] "detect_ns = 400\n"
check_error "absent required figure" {table::runs $base $figures {}} "*ss_cold printed no edges*"
write_file [file join $base swing ss_cold spec swing ss_cold run.log] "edges = 1\n"
write_file [file join $base swing tt.time] "12.5\n"
check_error "garbled time record" {table::runs $base $figures {}} "*not 'real user system'*"

file delete -force $folder
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
