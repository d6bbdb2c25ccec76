# lef abstract of a drawn macro, written from its gds (make lef sets MACRO_GDS, MACRO_CELL and MACRO_LEF)

crashbackups stop
drc off

if {[catch {
    gds read $env(MACRO_GDS)
    set cell $env(MACRO_CELL)
    if {[lsearch -exact [cellname list allcells] $cell] < 0} {
        error "no cell $cell in $env(MACRO_GDS)"
    }
    load $cell
    select top cell

    # every label of the top cell is a pin (findlabel looks in the top cell only)
    port makeall
    set pins {
        lg inout signal   s inout signal   d inout signal   rfout output signal
        band input signal   ft input signal   iref input signal   vdd inout power   vss inout ground
    }
    foreach {name class use} $pins {
        findlabel $name
        if {[port name] ne $name} {
            error "no label $name in the top cell"
        }
        port class $class
        port use $use
    }
    if {[port last] != [llength $pins] / 3} {
        error "[port last] labels in the top cell, against [expr {[llength $pins] / 3}] pins"
    }

    lef write $env(MACRO_LEF) -hide
} problem]} {
    puts stderr "lef: $problem"
    exit 1
}
quit -noprompt
