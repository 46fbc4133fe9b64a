# C2 slice width and signal pins: name, Metal2 track, edge

set width 4.32

set pins {
    A       2 bottom input
    B       3 bottom input
    RESET_B 4 bottom input
    RESET_B 4 top    input
    Q       7 top    output
}
