package provide tdlib 0.1

namespace eval tdlib {
    variable home [file dirname [file normalize [info script]]]
}

foreach part {util rows guard csinv vtc_pair saff saff_rows mirror vdcell} {
    source [file join $tdlib::home $part.tcl]
}
