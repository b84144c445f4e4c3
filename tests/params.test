package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
if {[lsearch -exact $auto_path [file join $root tdlib]] < 0} {
    lappend auto_path [file join $root tdlib]
}
package require tdlib

# A generator of the test's own, for the pair rule that no primitive uses yet.
namespace eval tdlib::pairtest {
    proc defaults {} {dict create fingers 2 kit sky130A}
    proc rules {} {dict create fingers pair kit kit}
}

proc reason {generator params} {
    if {[catch {tdlib::check $generator $params} message]} {
        return $message
    }
    return accepted
}

# DEFAULTS
test params-defaults-1 {every primitive accepts its own defaults} -body {
    lmap generator {csinv guard} {
        expr {[catch {tdlib::check $generator {}}] ? "$generator rejected" : "ok"}
    }
} -result {ok ok}

# UNKNOWN KEY
test params-unknown-1 {an unknown key stops the generator} -body {
    reason csinv {wn 1.0 width 2.0}
} -result {tdlib: csinv: unknown parameter width}

test params-unknown-2 {a list that is not key value pairs stops it} -body {
    reason csinv {wn}
} -result {tdlib: csinv: parameters are not a list of key value pairs}

test params-unknown-3 {an unknown generator is named} -body {
    reason nosuch {}
} -result {tdlib: nosuch: no such generator}

# WIDTHS AND LENGTHS
test params-width-1 {a width just under the kit minimum is refused} -body {
    reason csinv {wn 0.415}
} -result {tdlib: csinv: wn 0.415 is under the nfet minimum of 0.42 um}

test params-width-2 {the minimum width itself is accepted} -body {
    reason csinv {wn 0.42 wp_starve 0.42}
} -result accepted

test params-width-3 {a pfet length under the minimum is refused} -body {
    reason csinv {lp_starve 0.145}
} -result {tdlib: csinv: lp_starve 0.145 is under the pfet minimum of 0.15 um}

test params-width-4 {a width that is not a number is refused} -body {
    reason csinv {wn wide}
} -result {tdlib: csinv: wn wide is not a number}

test params-width-5 {a ring narrower than its li is refused} -body {
    reason guard {width 0.165}
} -result {tdlib: guard: width 0.165 is under the least of 0.17 um}

# GRID
test params-grid-1 {a width one nanometre off the grid is refused} -body {
    reason csinv {wn 1.001}
} -result {tdlib: csinv: wn 1.001 is off the 0.005 um grid}

test params-grid-2 {a width on the next grid step is accepted} -body {
    reason csinv {wn 1.005}
} -result accepted

# KIT
test params-kit-1 {a kit that is not known is refused} -body {
    reason csinv {kit nokit}
} -result {tdlib: csinv: unknown kit nokit}

# CHOICES AND COUNTS
test params-choice-1 {a starving side that does not exist is refused} -body {
    reason csinv {starve top}
} -result {tdlib: csinv: starve must be one of both, n, p, not top}

test params-pair-1 {an odd count where a pair is needed is refused} -body {
    reason pairtest {fingers 3}
} -result {tdlib: pairtest: fingers 3 is odd where a pair is needed}

test params-pair-2 {an even count is accepted} -body {
    reason pairtest {fingers 4}
} -result accepted

test params-pair-3 {a count of zero is refused} -body {
    reason pairtest {fingers 0}
} -result {tdlib: pairtest: fingers 0 is not a positive whole number}

# EMIT DRAWS NOTHING ON A BAD PARAMETER
test params-emit-1 {emit stops before any view is written} -setup {
    set saved $tdlib::build
    set tdlib::build [makeDirectory emit_out]
} -body {
    set code [catch {tdlib::emit bad csinv {wn 0.2}} message]
    list $code $message [glob -nocomplain -directory $tdlib::build *]
} -cleanup {
    set tdlib::build $saved
    removeDirectory emit_out
} -result {1 {tdlib: csinv: wn 0.2 is under the nfet minimum of 0.42 um} {}}

test params-emit-2 {emit refuses the made-up kit before writing} -setup {
    set saved $tdlib::build
    set tdlib::build [makeDirectory emit_out]
} -body {
    set code [catch {tdlib::emit bad csinv {kit nokit}} message]
    list $code $message [glob -nocomplain -directory $tdlib::build *]
} -cleanup {
    set tdlib::build $saved
    removeDirectory emit_out
} -result {1 {tdlib: csinv: unknown kit nokit} {}}

# SPICE VIEWS
test params-spice-1 {csinv_both has four devices on its seven ports} -body {
    set text [tdlib::csinv::spice csinv_both {starve both}]
    list [lindex [split $text \n] 0] [regexp -all -line {^X} $text] [regexp {\sm=} $text]
} -result {{.subckt csinv_both IN OUT VBN VBP VPWR VGND VPB} 4 0}

test params-spice-2 {csinv_n has no pfet starving device} -body {
    set text [tdlib::csinv::spice csinv_n {starve n}]
    list [lindex [split $text \n] 0] [regexp -all -line {^X} $text] [regexp {VBP} $text]
} -result {{.subckt csinv_n IN OUT VBN VPWR VGND VPB} 3 0}

test params-spice-3 {sizes reach the netlist} -body {
    regexp -inline {Xstarven \S+ VBN VGND VGND \S+ w=1.5 l=0.35} \
        [tdlib::csinv::spice cell {wn_starve 1.5 ln_starve 0.35}]
} -result {{Xstarven ntail VBN VGND VGND sky130_fd_pr__nfet_01v8 w=1.5 l=0.35}}

test params-spice-4 {a bad parameter stops the SPICE view too} -body {
    catch {tdlib::csinv::spice cell {guard maybe}} message
    set message
} -result {tdlib: csinv: guard must be one of both, none, not maybe}

cleanupTests
