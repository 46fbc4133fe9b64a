# C2 characterisation

pins {A B RESET_B} {Q}

# Q follows A and B when they agree, and RESET_B low clears it
statetable {A B RESET_B} IQ {
    {- - L : - : L}
    {H H H : - : H}
    {L L H : - : L}
    {H L H : - : N}
    {L H H : - : N}
}
output Q IQ

# Set QN with the output, because the bridges take their gate from QN through QK and not from Q
inner {QN !Q}

# Delay arcs, each edge from every side state in which it can happen
arc A Q -rise {{A 0 B 1 RESET_B 1 Q 0}} -fall {{A 1 B 0 RESET_B 1 Q 1}}
arc B Q -rise {{A 1 B 0 RESET_B 1 Q 0}} -fall {{A 0 B 1 RESET_B 1 Q 1}}
arc RESET_B Q -type clear -fall {
    {A 1 B 1 RESET_B 1 Q 1}
    {A 1 B 0 RESET_B 1 Q 1}
    {A 0 B 1 RESET_B 1 Q 1}
}
arc RESET_B Q -when A&B -rise {{A 1 B 1 RESET_B 0 Q 0}}

# Release of RESET_B against an input falling while the other is high
race RESET_B A -start {A 1 B 1 RESET_B 0 Q 0} -output Q
race RESET_B B -start {A 1 B 1 RESET_B 0 Q 0} -output Q

# Least RESET_B low pulse that clears a stored one
pulse RESET_B -output Q -states {{A 1 B 0 RESET_B 1 Q 1} {A 0 B 1 RESET_B 1 Q 1}}

# Input edges that leave Q alone
quiet A {{A 0 B 0 RESET_B 1 Q 0} {A 0 B 1 RESET_B 1 Q 1}}
quiet B {{A 0 B 0 RESET_B 1 Q 0} {A 1 B 0 RESET_B 1 Q 1}}
quiet RESET_B {{A 0 B 0 RESET_B 1 Q 0} {A 1 B 0 RESET_B 1 Q 0}}

# Every state the cell can hold
leakage {
    {A 0 B 0 RESET_B 0 Q 0}
    {A 1 B 0 RESET_B 0 Q 0}
    {A 0 B 1 RESET_B 0 Q 0}
    {A 1 B 1 RESET_B 0 Q 0}
    {A 0 B 0 RESET_B 1 Q 0}
    {A 1 B 0 RESET_B 1 Q 0}
    {A 0 B 1 RESET_B 1 Q 0}
    {A 1 B 0 RESET_B 1 Q 1}
    {A 0 B 1 RESET_B 1 Q 1}
    {A 1 B 1 RESET_B 1 Q 1}
}
