# C2 sizing table

# The sweep keeps the path devices under 0.64 um, one contact row in the drawn stack, because the
# tool checks only the 0.70 um NMOS band. The reset foot nR stays out of it at 0.90 um, where it
# reaches into the pad row of the slice, past the band that every swept NMOS is held to.

# The bound on gate width stands in for the Liberty pin capacitance of 2.81 fF on A and 2.78 fF
# on B within 15 %. At the typical corner the extracted slice of 8be128d with 1.36 um of gate on
# each input gave 3.08 and 3.14 fF, and the same netlist with the PMOS paths at 0.40 um (1.40 um)
# gave 3.12 and 3.18 fF, so 1.40 um is the largest gate width allowed on each input.
sizing::table C2 {
    measures {
        tp_rise_a tp_rise_b tp_fall_a tp_fall_b charge_cycle_a charge_cycle_b
        qn_min_a qn_min_b qn_max_a qn_max_b
        qn_kept_high_a qn_kept_high_b qn_kept_low_a qn_kept_low_b
        q_low_reset q_low_hold_a q_low_hold_b q_low_a q_low_b
        q_high_a q_high_b q_high_hold_a q_high_hold_b
        q_high_inputs t_reset_inputs q_low_reset_inputs q_low_after_reset q_high_kept
        t_reset_hold q_low_reset_hold
        ref_tp_rise_a ref_tp_rise_b ref_tp_fall_a ref_tp_fall_b ref_charge_cycle_a ref_charge_cycle_b
        ref_q_low_reset ref_q_low_hold_a ref_q_low_hold_b ref_q_low_a ref_q_low_b
        ref_q_high_a ref_q_high_b ref_q_high_hold_a ref_q_high_hold_b
        ref_q_high_inputs ref_q_low_reset_inputs ref_q_low_after_reset ref_q_high_kept
        ref_q_low_reset_hold
    }
    figures {
        tp_rise_a        ps {$tp_rise_a}
        tp_rise_b        ps {$tp_rise_b}
        tp_fall_a        ps {$tp_fall_a}
        tp_fall_b        ps {$tp_fall_b}
        tp_worst         ps {max($tp_rise_a, $tp_rise_b, $tp_fall_a, $tp_fall_b)}
        e_cycle          fJ {-$vdd * min($charge_cycle_a, $charge_cycle_b)}
        t_reset          ps {max($t_reset_inputs, $t_reset_hold)}
        qn_excursion     %  {max($vdd - $qn_min_a, $vdd - $qn_min_b, $qn_max_a, $qn_max_b) / $vdd}
        qn_kept          %  {max($vdd - $qn_kept_high_a, $vdd - $qn_kept_high_b, $qn_kept_low_a, $qn_kept_low_b) / $vdd}
        ref_tp_rise_a    ps {$ref_tp_rise_a}
        ref_tp_rise_b    ps {$ref_tp_rise_b}
        ref_tp_fall_a    ps {$ref_tp_fall_a}
        ref_tp_fall_b    ps {$ref_tp_fall_b}
        ref_tp_worst     ps {max($ref_tp_rise_a, $ref_tp_rise_b, $ref_tp_fall_a, $ref_tp_fall_b)}
        ref_e_cycle      fJ {-$vdd * min($ref_charge_cycle_a, $ref_charge_cycle_b)}
    }
    low {
        q_low_reset q_low_hold_a q_low_hold_b q_low_a q_low_b
        q_low_reset_inputs q_low_after_reset q_low_reset_hold
        ref_q_low_reset ref_q_low_hold_a ref_q_low_hold_b ref_q_low_a ref_q_low_b
        ref_q_low_reset_inputs ref_q_low_after_reset ref_q_low_reset_hold
    }
    high {
        q_high_a q_high_b q_high_hold_a q_high_hold_b q_high_inputs q_high_kept
        ref_q_high_a ref_q_high_b ref_q_high_hold_a ref_q_high_hold_b ref_q_high_inputs ref_q_high_kept
    }
    reference {
        tp_rise_a ref_tp_rise_a
        tp_rise_b ref_tp_rise_b
        tp_fall_a ref_tp_fall_a
        tp_fall_b ref_tp_fall_b
        tp_worst  ref_tp_worst
        e_cycle   ref_e_cycle
    }
    sweep {
        groups {
            npath  {nA1 nB1 nB2 nA2}    {0.25 0.30 0.35 0.40 0.45}
            ppath  {pA1 pB1 pB2 pA2}    {0.30 0.35 0.38 0.40 0.45 0.55}
            keeper {nK pK}              {0.15 0.20 0.30}
        }
        worst   tp_worst
        energy  e_cycle
        margins {qn_excursion qn_kept}
        inputs  {A B}
        bounds  {A 1.40 B 1.40}
    }
}
