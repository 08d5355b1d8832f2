* bench fixture: bond wires, source, pad and loads around the LNVGA

* supplies through bond wires
vsup_a vdda_pin 0 {vdd}
lbond_a vdda_pin vdda_w 1n
rbond_a vdda_w vdda 0.2
vsup_d vddd_pin 0 {vddd}
lbond_d vddd_pin vddd_w 1n
rbond_d vddd_w vddd 0.2

* 50 ohm source and pad
rsrc src rf_in 50 noisy=0  ; silent: the noise figure adds the 290 K source noise itself
cpad rf_in 0 100f

* next stage and DC meter
cload_p out_p 0 300f
cload_n out_n 0 300f
rmeter test 0 10meg

xdut rf_in out_p out_n vctrl test vdda vddd 0 bias_en rf_en det_en mux_en mux_sel0 mux_sel1 mux_sel2 lnvga
