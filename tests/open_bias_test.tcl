# Dead-oscillator test: with ib_core open, the steady-state benches print no figure

set root [file normalize [file join [file dirname [info script]] ..]]
set passed 0
set failed 0

proc result {ok message} {
    global passed failed
    if {$ok} {
        puts "pass  $message"
        incr passed
    } else {
        puts "FAIL  $message"
        incr failed
    }
}

# Copy the sources and apply the deliberate test bug
set copy [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] open_bias_[pid]]
file delete -force $copy
file mkdir $copy
foreach item {Makefile mk xschem spice model benches rtl signoff layout} {
    file copy [file join $root $item] [file join $copy $item]
}
puts "copy in $copy"
if {[catch {exec patch -p1 -d $copy -i [file join $root tests cases open_ib_core.patch] 2>@1} message]} {
    puts "FAIL  the patch does not apply: $message"
    puts "0 passed, 1 failed"
    exit 1
}
if {[catch {exec make -C $copy netlists logic layout 2>@1} message]} {
    puts "FAIL  the copy does not build: $message"
    puts "0 passed, 1 failed"
    exit 1
}

# Shorten the runs in the copy. A dead core has rung down well before 400 ns,
# and only a decaying envelope prints 'did not grow'.
proc shorten {path pattern replacement} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    if {[regsub -all -- $pattern $text $replacement text] == 0} {
        error "[file tail $path] has no line matching $pattern"
    }
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}
if {[catch {
    foreach deck {steady pushing testmode} {
        shorten [file join $copy benches $deck.spice] {(?n)^tran 10p \S+ 0 10p$} {tran 10p 400n 0 10p}
    }
    shorten [file join $copy benches testmode.spice] {(?n)^(vstart start_source 0 pwl\(0 0 )\S+ 0 \S+} {\1300n 0 300.1n}
} message]} {
    puts "FAIL  the runs cannot be shortened: $message"
    puts "0 passed, 1 failed"
    exit 1
}
puts "runs shortened to 400 ns, testmode's window at 300 ns"

# Run the three benches side by side, one thread each
set benches {steady swing_mv pushing ppm_per_v testmode count_error}
foreach {bench figure} $benches {
    puts "running $bench at tt"
    set channel($bench) [open "|sh -c {cd $copy && signoff sim signoff/ascfbosc.toml $bench --corner tt 2>&1}" r]
}
foreach {bench figure} $benches {
    set output [read $channel($bench)]
    catch {close $channel($bench)}
    set log [file join $copy build signoff ascfbosc.sim.$bench spec $bench tt post.log]
    set logText ""
    if {[file readable $log]} {
        set file [open $log r]
        set logText [read $file]
        close $file
    }
    result [expr {![regexp "\\m$figure=" $output]}] "$bench prints no $figure"
    result [regexp {no steady oscillation[^\n]*: the envelope did not grow} $logText] \
        "$bench ran and reported an envelope that did not grow"
}

file delete -force $copy
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
