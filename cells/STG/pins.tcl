# STG slice width and signal pins: name, Metal2 track, edge

set width 15.84

# Pin and inverter strip left of the three cores
set strip 3.84

set pins [list \
    RIN     $template::track_req   bottom input \
    AIN     $template::track_ack   bottom output \
    RESET_B $template::track_reset bottom input \
    RESET_B $template::track_reset top    input \
    ROUT    $template::track_req   top    output \
    AOUT    $template::track_ack   top    input]

# Metal3 link tracks at the right edge: name, y of the centre line, direction
set links [list EN $template::link_en output ENR $template::link_enr input]
