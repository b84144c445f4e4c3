set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tdlib]
package require tdlib

if {[catch {source $::env(TDLIB_INSTANCE)} message]} {
    puts stderr $::errorInfo
    exit 1
}
quit -noprompt
