# C2A slice width and signal pins: name, Metal2 track, edge

set width 3.36

set pins {
    A 2 bottom input
    P 3 bottom input
    Q 6 top    output
}
