# C2A sizing table

sizing::table C2A {
    measures {
        tp_rise_a tp_rise_p tp_fall_p_high tp_fall_p_low charge_cycle_a charge_cycle_p
        qn_min_a qn_max_p qn_min_p_rise qn_min_p_fall qn_kept_high qn_kept_low
        q_low_start q_low_hold_a q_low_p_low q_low_hold_p q_low_p_high q_low_hold_p_fall
        q_high_p q_high_hold_p q_high_a
    }
    figures {
        tp_rise_a        ps {$tp_rise_a}
        tp_rise_p        ps {$tp_rise_p}
        tp_fall_p_high   ps {$tp_fall_p_high}
        tp_fall_p_low    ps {$tp_fall_p_low}
        tp_worst         ps {max($tp_rise_a, $tp_rise_p, $tp_fall_p_high, $tp_fall_p_low)}
        e_cycle          fJ {-$vdd * min($charge_cycle_a, $charge_cycle_p)}
        qn_excursion     %  {max($vdd - $qn_min_a, $qn_max_p, $vdd - $qn_min_p_rise, $vdd - $qn_min_p_fall) / $vdd}
        qn_kept          %  {max($vdd - $qn_kept_high, $qn_kept_low) / $vdd}
    }
    low  {q_low_start q_low_hold_a q_low_p_low q_low_hold_p q_low_p_high q_low_hold_p_fall}
    high {q_high_p q_high_hold_p q_high_a}
    reference {}
    sweep {
        groups {
            nstack {nA nP}              {0.50 0.60 0.70}
            pull   {pA}                 {0.50 0.60 0.70 0.80 0.90 1.00}
            keeper {pKP pKQ nKA nKQ}    {0.15 0.20 0.30}
        }
        worst   tp_worst
        energy  e_cycle
        margins {qn_excursion qn_kept}
        inputs  {A P}
        bounds  {}
    }
}
