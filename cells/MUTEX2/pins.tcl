# MUTEX2 slice width and signal pins: name, Metal2 track, edge

set width 3.84

set pins {
    R1 3 bottom input
    R2 6 bottom input
    G1 5 top    output
    G2 4 top    output
}
