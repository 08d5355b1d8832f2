LNVGA powerdown: idle current after a falling en with clk stopped, at vctrl 0 and 1.0 V
.include ../design/lnvga.spice
.include common/fixture.inc
vsrc src 0 dc 0

* wake at vctrl = 0, sleep, move vctrl to 1.0 V while asleep, wake again, sleep
vvc vctrl 0 pwl(0 0 1900n 0 1950n 1.0)
ven en 0 pwl(0 0 100n 0 100.2n {vddd} 600n {vddd} 600.2n 0 2100n 0 2100.2n {vddd} 2700n {vddd} 2700.2n 0)
vrst rst_n 0 pwl(0 0 20n 0 20.2n {vddd})
vsclk sclk 0 0
vsdi sdi 0 0
vcsb csb 0 {vddd}

* clk stops right after each falling en, while it is low, so no rising edge follows the en edge
vclkrun clk_run 0 pwl(0 1 616n 1 616.2n 0 2000n 0 2000.2n 1 2710n 1 2710.2n 0)
vclkraw clk_raw 0 pulse(0 {vddd} 5n 0.2n 0.2n 15.425n 31.25n)
bclk clk 0 v = v(clk_raw) * v(clk_run)

aadc [clk rst_n en sclk sdi csb] [d_clk d_rst d_en d_sclk d_sdi d_csb] ctrl_in
.model ctrl_in adc_bridge(in_low={vddd/2} in_high={vddd/2} rise_delay=1p fall_delay=1p)
actrl [d_clk d_rst d_en d_sclk d_sdi d_csb] [d_sdo d_bias d_rf d_pre d_det d_muxen d_sel2 d_sel1 d_sel0] ctrl_rtl
.model ctrl_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/ctrl.vvp"]
adac [d_sdo d_bias d_rf d_pre d_det d_muxen d_sel2 d_sel1 d_sel0] [sdo bias_en rf_en precharge det_en mux_en mux_sel2 mux_sel1 mux_sel0] ctrl_out
.model ctrl_out dac_bridge(out_low=0 out_high={vddd} t_rise=200p t_fall=200p)

.control
set num_threads=1
save i(vsup_a) v(en) v(bias_en) v(rf_en) v(clk) v(vddd_pin)
* Only the sleeps are timed, so the steps are held to 0.1 ns from 10 ns before each falling en
* to 20 ns after it and left to the truncation-error control elsewhere. With no tmax given,
* ngspice caps the step at tstep, or at a fiftieth of the record while nostepsizelimit is set,
* and reads the variable again each time the run resumes.
set nostepsizelimit
stop when time = 590n
stop when time = 620n
stop when time = 2690n
stop when time = 2720n
tran 0.1n 3700n
unset nostepsizelimit
resume
set nostepsizelimit
resume
unset nostepsizelimit
resume
set nostepsizelimit
resume
let half = v(vddd_pin)[0] / 2

* both wakes really happened
meas tran rf_en_awake_0 find v(rf_en) at=590n
meas tran rf_en_awake_1 find v(rf_en) at=2690n

* enables fall with en, with no clk edge after it
meas tran bias_off_0 when v(bias_en)=half fall=1
meas tran rf_off_0 when v(rf_en)=half fall=1
meas tran bias_off_1 when v(bias_en)=half fall=2
meas tran rf_off_1 when v(rf_en)=half fall=2
meas tran clk_edges_idle_0 max v(clk) from=620n to=1990n
meas tran clk_edges_idle_1 max v(clk) from=2720n to=3700n
let bias_off_ns = max(bias_off_0 - 600.1e-9, bias_off_1 - 2700.1e-9) * 1e9
let rf_off_ns = max(rf_off_0 - 600.1e-9, rf_off_1 - 2700.1e-9) * 1e9
let enables_off_ns = max(bias_off_ns, rf_off_ns)
echo "bias_en_off_ns = $&bias_off_ns"
echo "rf_en_off_ns = $&rf_off_ns"
echo "enables_off_ns = $&enables_off_ns"
let clk_idle_max_v = max(clk_edges_idle_0, clk_edges_idle_1)
echo "clk_idle_max_v = $&clk_idle_max_v"

* idle current, after the supply has settled
meas tran i_idle_0 avg i(vsup_a) from=1500n to=1900n
meas tran i_idle_1 avg i(vsup_a) from=3300n to=3700n
let ipd_vctrl0_ua = -i_idle_0 * 1e6
let ipd_vctrl1_ua = -i_idle_1 * 1e6
let ipd_ua = max(ipd_vctrl0_ua, ipd_vctrl1_ua)
echo "ipd_vctrl0_ua = $&ipd_vctrl0_ua"
echo "ipd_vctrl1_ua = $&ipd_vctrl1_ua"
echo "ipd_ua = $&ipd_ua"
.endc
.end
