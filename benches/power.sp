LNVGA power: analog supply power at maximum gain, no signal
.include ../design/lnvga.spice
.include common/fixture.inc
vsrc src 0 dc 0
vvc vctrl 0 dc 0

* enables rise with 200 ps edges, bias first
vbias_en bias_en 0 pwl(0 0 10n 0 10.2n {vddd})
vrf_en rf_en 0 pwl(0 0 140n 0 140.2n {vddd})
vprecharge precharge 0 0
vdet_en det_en 0 0
vmux_en mux_en 0 0
vsel0 mux_sel0 0 0
vsel1 mux_sel1 0 0
vsel2 mux_sel2 0 0

.control
set num_threads=1
save i(vsup_a) i(vsup_d) v(vdda_pin)
tran 50p 600n
meas tran ia avg i(vsup_a) from=500n to=600n
meas tran vs avg v(vdda_pin) from=500n to=600n
let power_mw = -ia * vs * 1e3
let idd_ma = -ia * 1e3
echo "idd_ma = $&idd_ma"
echo "power_mw = $&power_mw"
.endc
.end
