# MUTEX2 sizing table

sizing::table MUTEX2 {
    measures {
        tp_g1_rise tp_g1_fall tp_g2_rise tp_g2_fall tp_meta_fs tp_meta_ps tp_handover charge_cycle
        g2_low_fs g2_low_ps both_fs both_ps g1_low_start g2_low_lone g1_low_lone g1_high_fs
        g2_high_handover
    }
    figures {
        tp_rise      ps {max($tp_g1_rise, $tp_g2_rise)}
        tp_fall      ps {max($tp_g1_fall, $tp_g2_fall)}
        tp_handover  ps {$tp_handover}
        tp_meta_ps   ps {$tp_meta_ps}
        tp_meta_fs   ps {$tp_meta_fs}
        tau          ps {($tp_meta_fs - $tp_meta_ps) / log(1000.0)}
        e_cycle      fJ {-$vdd * $charge_cycle}
        loser        %  {max($g2_low_fs, $g2_low_ps) / $vdd}
        both         %  {max($both_fs, $both_ps) / $vdd}
    }
    low  {g2_low_fs g2_low_ps g1_low_start g2_low_lone g1_low_lone}
    high {g1_high_fs g2_high_handover}
    reference {}
    sweep {
        groups {
            nlatch  {nR1 nF1 nR2 nF2}   {0.55 0.70}
            platch  {pR1 pF1 pR2 pF2}   {0.60 0.80 1.00}
            pfilter {pG1 pG2}           {0.30 0.40 0.50}
            nfilter {nG1 nG2}           {0.15 0.30 0.45}
        }
        worst   tp_meta_fs
        energy  e_cycle
        margins {loser both}
        inputs  {R1 R2}
        bounds  {}
    }
}
