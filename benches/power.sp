LNVGA power: analog supply power at maximum gain and over the gain range, no signal
.include ../design/lnvga.spice
.include common/fixture.inc
vsrc src 0 dc 0

* vctrl at 0 V through the maximum-gain window, then up in 0.1 V steps of 100 ns
vvc vctrl 0 pwl(0 0 600n 0
+ 610n 0.1 700n 0.1 710n 0.2 800n 0.2 810n 0.3 900n 0.3 910n 0.4 1000n 0.4
+ 1010n 0.5 1100n 0.5 1110n 0.6 1200n 0.6 1210n 0.7 1300n 0.7 1310n 0.8 1400n 0.8
+ 1410n 0.9 1500n 0.9 1510n 1.0 1600n 1.0 1610n 1.1 1700n 1.1 1710n 1.2 1800n 1.2)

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
* Only settled averages are read, so the step may grow to 1 ns; held to 50 ps
* the record took 12 minutes in a loaded CI run.
tran 50p 1800n 0 1n
meas tran ia avg i(vsup_a) from=500n to=600n
meas tran vs avg v(vdda_pin) from=500n to=600n
let power_mw = -ia * vs * 1e3
let idd_ma = -ia * 1e3
echo "idd_ma = $&idd_ma"
echo "power_mw = $&power_mw"

* the last 30 ns of each step
let power_max_mw = power_mw
let k = 1
while k <= 12
  let t2 = 600e-9 + k * 100e-9
  let t1 = t2 - 30e-9
  meas tran ik avg i(vsup_a) from=$&t1 to=$&t2
  let pk = -ik * vs * 1e3
  let vk = 0.1 * k
  echo "vctrl $&vk V: $&pk mW"
  if pk > power_max_mw
    let power_max_mw = pk
  end
  let k = k + 1
end
echo "power_max_mw = $&power_max_mw"
.endc
.end
