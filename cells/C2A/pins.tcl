# C2A signal pins: name, Metal2 track, edge

set pins {
    A 2 bottom input
    P 3 bottom input
    Q 6 top    output
}
