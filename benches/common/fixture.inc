* bench fixture: bond wires, source, pad and loads around the LNVGA

* supplies through bond wires
vsup_a vdda_pin 0 {vdd}
lbond_a vdda_pin vdda_w 1n
rbond_a vdda_w vdda 0.2
vsup_d vddd_pin 0 {vddd}
lbond_d vddd_pin vddd_w 1n
rbond_d vddd_w vddd 0.2

* ground return, downbonds to the exposed pad
lbond_g vss vss_w 0.3n
rbond_g vss_w 0 0.1

* 50 ohm source and pad
rsrc src rf_in 50 noisy=0  ; silent: the noise figure adds the 290 K source noise itself
cpad rf_in vss 100f

* next stage on the die, DC meter on the board
cload_p out_p vss 300f
cload_n out_n vss 300f
rmeter test 0 10meg

xdut rf_in out_p out_n vctrl test vdda vddd vss bias_en rf_en precharge det_en mux_en mux_sel0 mux_sel1 mux_sel2 lnvga
