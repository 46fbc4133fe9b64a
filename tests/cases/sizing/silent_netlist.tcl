# C2 netlist writer that writes nothing

puts "netlist: C2, 11 devices, written to nowhere"
