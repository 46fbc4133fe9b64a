# Deliberate test case: a layout that paints a layer the kit does not have

source [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] lib slice.tcl]

slice::begin MAGIC_ERROR 0.96
slice::rect nolayer 0 0 0.48 0.48
slice::finish
