# model_offset, the transconductor's input offset as the model fits it, at one corner (run by signoff from the project root)

set root [pwd]
source [file join $root scripts model_cg.tcl]

namespace eval model_offset {}

proc model_offset::main {} {
    model_cg::prepare normal 0
    lassign [model_cg::transconductor] bias drive levels gm
    set offset [dict get $gm input_offset]
    puts [format "offset_mv = %.6g" [expr {1e3 * abs($offset)}]]
    puts [format "input_offset_mv = %.6g" [expr {1e3 * $offset}]]
    puts [format "transconductance_ms = %.6g" [expr {1e3 * [dict get $gm transconductance]}]]
}

if {[catch {model_offset::main} message]} {
    puts stderr "model_offset: $message"
    exit 1
}
