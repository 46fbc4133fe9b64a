# C2 sizing table

sizing::table C2 {
    measures {
        tp_rise_a tp_rise_b tp_fall_a tp_fall_b
        qn_fall_a qn_fall_b qn_rise_a qn_rise_b q_rise q_fall
        q_hold_low_a q_hold_low_b q_hold_high_a q_hold_high_b
        q_reset_start t_reset_inputs t_reset_hold q_after_reset q_reset_low
        vtrip_rise vtrip_fall qn_fight_low qn_fight_high
    }
    figures {
        tp_rise       ps {max($tp_rise_a, $tp_rise_b)}
        tp_fall       ps {max($tp_fall_a, $tp_fall_b)}
        qn_rise       ps {max($qn_rise_a, $qn_rise_b)}
        qn_fall       ps {max($qn_fall_a, $qn_fall_b)}
        q_rise        ps {$q_rise}
        q_fall        ps {$q_fall}
        t_reset       ps {max($t_reset_inputs, $t_reset_hold)}
        vtrip_rise    V  {$vtrip_rise}
        vtrip_fall    V  {$vtrip_fall}
        margin_rise   V  {$vdd - $vtrip_rise}
        margin_fall   V  {$vtrip_fall}
        qn_fight_low  V  {$qn_fight_low}
        qn_fight_high V  {$qn_fight_high}
    }
    low   {q_hold_low_a q_hold_low_b q_reset_start q_after_reset q_reset_low}
    high  {q_hold_high_a q_hold_high_b}
    fight {qn_fight_low qn_fight_high}
}
