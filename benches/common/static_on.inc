* enables held high, mux and detector off
vbias_en bias_en 0 {vddd}
vrf_en rf_en 0 {vddd}
vprecharge precharge 0 0
vdet_en det_en 0 0
vmux_en mux_en 0 0
vsel0 mux_sel0 0 0
vsel1 mux_sel1 0 0
vsel2 mux_sel2 0 0
