# C2A sizing table

sizing::table C2A {
    measures {
        tp_rise_a tp_rise_p tp_fall_p_high tp_fall_p_low
        qn_fall_a qn_fall_p qn_rise_p_high qn_rise_p_low q_rise q_fall
        q_hold_low_a q_hold_high_p
        vtrip_rise vtrip_fall qn_fight_low qn_fight_high
    }
    figures {
        tp_rise       ps {max($tp_rise_a, $tp_rise_p)}
        tp_fall       ps {max($tp_fall_p_high, $tp_fall_p_low)}
        qn_rise       ps {max($qn_rise_p_high, $qn_rise_p_low)}
        qn_fall       ps {max($qn_fall_a, $qn_fall_p)}
        q_rise        ps {$q_rise}
        q_fall        ps {$q_fall}
        q_hold_low    V  {$q_hold_low_a}
        q_hold_high   V  {$q_hold_high_p}
        vtrip_rise    V  {$vtrip_rise}
        vtrip_fall    V  {$vtrip_fall}
        margin_rise   V  {$vdd - $vtrip_rise}
        margin_fall   V  {$vtrip_fall}
        qn_fight_low  V  {$qn_fight_low}
        qn_fight_high V  {$qn_fight_high}
    }
    low   {q_hold_low_a}
    high  {q_hold_high_p}
    fight {qn_fight_low qn_fight_high}
}
