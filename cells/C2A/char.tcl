# C2A characterisation

pins {A P} {Q}

# Q rises when A and P agree high and falls with A alone
statetable {A P} IQ {
    {L - : - : L}
    {H H : - : H}
    {H L : - : N}
}
output Q IQ

# Delay arcs, each edge from every side state in which it can happen
arc A Q -rise {{A 0 P 1 Q 0}} -fall {{A 1 P 1 Q 1} {A 1 P 0 Q 1}}
arc P Q -rise {{A 1 P 0 Q 0}}

# Input edges that leave Q alone
quiet A {{A 0 P 0 Q 0}}
quiet P {{A 0 P 0 Q 0} {A 1 P 1 Q 1}}

# Every state the cell can hold
leakage {
    {A 0 P 0 Q 0}
    {A 0 P 1 Q 0}
    {A 1 P 0 Q 0}
    {A 1 P 0 Q 1}
    {A 1 P 1 Q 1}
}
