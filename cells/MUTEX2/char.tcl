# MUTEX2 characterisation

pins {R1 R2} {G1 G2}

# A lone request takes its grant; a tie leaves the winner unknown, and a grant holds while both ask
statetable {R1 R2} {IG1 IG2} {
    {L L : - - : L L}
    {H L : - - : H L}
    {L H : - - : L H}
    {H H : L L : X X}
    {H H : H L : N N}
    {H H : L H : N N}
}
output G1 IG1
output G2 IG2

# Set the latch with the grants, because the grants do not feed back into it
inner {FB1 !G1 FB2 !G2}

# Request to grant with the other request low
arc R1 G1 -when !R2 -rise {{R1 0 R2 0 G1 0 G2 0}} -fall {{R1 1 R2 0 G1 1 G2 0}}
arc R2 G2 -when !R1 -rise {{R1 0 R2 0 G1 0 G2 0}} -fall {{R1 0 R2 1 G1 0 G2 1}}

# Hand-over to a waiting request
arc R1 G1 -when R2 -fall {{R1 1 R2 1 G1 1 G2 0}}
arc R1 G2 -when R2 -sense negative_unate -rise {{R1 1 R2 1 G1 1 G2 0}}
arc R2 G2 -when R1 -fall {{R1 1 R2 1 G1 0 G2 1}}
arc R2 G1 -when R1 -sense negative_unate -rise {{R1 1 R2 1 G1 0 G2 1}}

# Request edges that leave both grants alone
quiet R1 {{R1 0 R2 1 G1 0 G2 1}}
quiet R2 {{R1 1 R2 0 G1 1 G2 0}}

# Every state the cell can hold
leakage {
    {R1 0 R2 0 G1 0 G2 0}
    {R1 1 R2 0 G1 1 G2 0}
    {R1 0 R2 1 G1 0 G2 1}
    {R1 1 R2 1 G1 1 G2 0}
    {R1 1 R2 1 G1 0 G2 1}
}
