LNVGA stability: gm-boost loop broken at M1's gate over vctrl, and the analog supply impedance
.include ../design/lnvga.spice
.include common/fixture.inc
.include common/static_on.inc
vsrc src 0 dc 0
vvc vctrl 0 dc 0

* supply impedance seen by the die, with every block on
iz vss vdda dc 0 ac 0

* Loop copy: bias, LNA, VVA and buffer as in the top level, with the boost
* loop opened between M3's drain (boost) and M1's gate (gate).
vsup_s s_vdda_pin 0 {vdd}
lbond_s s_vdda_pin s_vdda_w 1n
rbond_s s_vdda_w s_vdda 0.2
lbond_gs s_vss s_vss_w 0.3n
rbond_gs s_vss_w 0 0.1
xdec1 s_vdda s_vss lnvga_decap
xdec2 s_vdda s_vss lnvga_decap
xdec3 s_vdda s_vss lnvga_decap
xdec4 s_vdda s_vss lnvga_decap
xdec5 s_vdda s_vss lnvga_decap
xdec6 s_vdda s_vss lnvga_decap
xdec7 s_vdda s_vss lnvga_decap
xdec8 s_vdda s_vss lnvga_decap
ven_s s_en 0 {vdd}
vvc_s s_vctrl 0 dc 0
rsrc_s s_src s_rf 50 noisy=0
vsrc_s s_src 0 dc 0
cpad_s s_rf s_vss 100f
xin_s s_rf s_x s_vss lnvga_input
xbias_s s_vdda s_vss s_en s_en s_en s_en s_ib_lna s_ib_vva s_ib_buf s_ib_det s_keep s_vb s_vref bias
xlna_s s_vdda s_vss s_x s_lna_out s_ib_lna s_vb s_en s_boost s_gate lna
xvva_s s_vdda s_vss s_lna_out s_vctrl s_ib_vva s_keep s_vout_p s_vout_n s_en s_vss vva
xbuf_s s_vdda s_vss s_vout_p s_vout_n s_out_p s_out_n s_ib_buf s_en buffer
cl_p s_out_p s_vss 300f
cl_n s_out_n s_vss 300f

* Middlebrook's double injection: gate = boost + vbrk, iinj into boost
vbrk s_gate s_boost dc 0 ac 0
iinj 0 s_boost dc 0 ac 0

.control
set num_threads=1
let pm_deg = 360
let worst_crossings = 0
let crossings = 0
let z_peak = 0
let f_peak = 0
let n = 0

* supply impedance, 0.1 to 5 GHz
alter iz ac = 1
ac dec 50 0.1G 5G
let zmag = mag(v(vdda) - v(vss))
let z_peak = vecmax(zmag)
let k = 0
while k < length(zmag)
  if zmag[k] >= z_peak
    let f_peak = real(frequency[k])
  end
  let k = k + 1
end
echo "zvdda_peak_ohm = $&z_peak"
echo "zvdda_peak_hz = $&f_peak"
alter iz ac = 0
destroy all

foreach vc 0 0.35 0.7 1.0 1.2
  alter vvc_s dc = $vc
  alter vbrk ac = 1
  ac dec 40 100k 20G
  let tv = -v(s_boost) / v(s_gate)
  set vplot = $curplot
  alter vbrk ac = 0
  alter iinj ac = 1
  ac dec 40 100k 20G
  alter iinj ac = 0
  let ig = -i(vbrk)
  let ti = (1 - ig) / ig
  let tvc = {$vplot}.tv
  let loop = (tvc * ti - 1) / (tvc + ti + 2)
  let loop_db = db(loop)
  let loop_deg = 180 / pi * cph(loop)
  let crossings = 0
  let k = 1
  while k < length(loop_db)
    if loop_db[k] * loop_db[k - 1] <= 0
      let crossings = crossings + 1
    end
    let k = k + 1
  end
  meas ac f_unity when loop_db=0 cross=last
  meas ac phase_unity find loop_deg when loop_db=0 cross=last
  let margin = 180 + phase_unity
  if margin > 180
    let margin = margin - 360
  end
  echo "vctrl $vc unity_hz $&f_unity crossings $&crossings margin_deg $&margin"
  if margin < pm_deg
    let pm_deg = margin
  end
  if crossings > worst_crossings
    let worst_crossings = crossings
  end
  destroy all
end
echo "unity_crossings_max = $&worst_crossings"
echo "pm_deg = $&pm_deg"
.endc
.end
