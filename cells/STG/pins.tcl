# STG slice width and signal pins: name, Metal2 track, edge

set width 15.84

# Inverter strip left of the three cores
set strip 1.92

set pins {
    RIN     6  bottom input
    AIN     30 bottom output
    RESET_B 8  bottom input
    RESET_B 8  top    input
    ROUT    6  top    output
    AOUT    30 top    input
}

# Metal3 link tracks at the right edge: name, y of the centre line, direction
set links [list EN $template::link_en output ENR $template::link_enr input]
