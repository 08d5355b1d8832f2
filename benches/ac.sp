LNVGA ac: gain over the band, control range at 1 GHz, null and S11
.include ../design/lnvga.spice
.include common/fixture.inc
.include common/static_on.inc
vsrc src 0 dc 0 ac 1
vvc vctrl 0 dc 0

.control
set num_threads=1

* Results live in the const plot, which survives destroy, so they are made before any analysis.
let gain_min_db = 0
let g0 = 0
let s11_worst = 0
let c_x_ff = 0
let best_v = 0
let best_g = 0
let g_far = 0
let lo = 0
let hi = 0
let m1 = 0
let m2 = 0
let g1 = 0
let g2 = 0
let k = 0
let vc = 0

* band at maximum gain, 0.4 to 2.5 GHz in 0.1 GHz steps (index 6 is 1 GHz)
ac lin 22 0.4G 2.5G
let h = (v(xdut.vout_p) - v(xdut.vout_n)) / v(rf_in)
let gain = db(h)
let gain_min_db = vecmin(gain)
let gain_max_db = vecmax(gain)
let g0 = gain[6]
let s11_worst = vecmax(db(2 * v(rf_in) - 1))
echo "gain_min_db = $&gain_min_db"
echo "gain_max_band_db = $&gain_max_db"
echo "gain_1ghz_db = $&g0"

* band record for the datasheet plots
let s11_db = db(2 * v(rf_in) - 1)
set wr_singlescale
set wr_vecnames
wrdata band.txt gain s11_db

* capacitance at X and at the pin, 2.5 GHz
* X takes the input coil's current less what the DC block's plate draws.
let w = 2 * pi * frequency[21]
let iin = (1 - v(rf_in)[21]) / 50
let c_plate = @c.xdut.xin.cbp[capacitance]
let mid = v(xdut.xin.mid)[21] - v(vss)[21]
let ix = l.xdut.xin.xl.lcoil#branch[21] - j(w) * c_plate * mid
let c_x_ff = imag(ix / (v(xdut.x)[21] - v(vss)[21])) / w * 1e15
let c_pin_ff = imag(iin / v(rf_in)[21]) / w * 1e15
echo "c_x_ff = $&c_x_ff"
echo "c_pin_ff = $&c_pin_ff"
destroy all

* coarse vctrl sweep, S11 over the band at every step
let vc = 0.05
let best_g = g0
while vc < 1.201
  alter vvc $&vc
  ac lin 22 0.4G 2.5G
  let gain = db((v(xdut.vout_p) - v(xdut.vout_n)) / v(rf_in))
  let g = gain[6]
  let s = vecmax(db(2 * v(rf_in) - 1))
  echo "sweep vctrl $&vc gain_1ghz $&g s11_max $&s"
  if g < best_g
    let best_g = g
    let best_v = vc
  end
  if s > s11_worst
    let s11_worst = s
  end
  if abs(vc - 1.0) < 0.01
    let g_far = g
  end
  destroy all
  let vc = vc + 0.05
end

* golden-section search for the null around the coarse minimum
let lo = best_v - 0.05
let hi = best_v + 0.05
let m1 = hi - 0.618034 * (hi - lo)
let m2 = lo + 0.618034 * (hi - lo)
alter vvc $&m1
ac lin 1 1G 1G
let g1 = db((v(xdut.vout_p) - v(xdut.vout_n)) / v(rf_in))
destroy all
alter vvc $&m2
ac lin 1 1G 1G
let g2 = db((v(xdut.vout_p) - v(xdut.vout_n)) / v(rf_in))
destroy all
let k = 0
while k < 20
  if g1 < g2
    let hi = m2
    let m2 = m1
    let g2 = g1
    let m1 = hi - 0.618034 * (hi - lo)
    alter vvc $&m1
    ac lin 1 1G 1G
    let g1 = db((v(xdut.vout_p) - v(xdut.vout_n)) / v(rf_in))
  else
    let lo = m1
    let m1 = m2
    let g1 = g2
    let m2 = lo + 0.618034 * (hi - lo)
    alter vvc $&m2
    ac lin 1 1G 1G
    let g2 = db((v(xdut.vout_p) - v(xdut.vout_n)) / v(rf_in))
  end
  destroy all
  let k = k + 1
end
let v_null_v = (lo + hi) / 2
alter vvc $&v_null_v
ac lin 1 1G 1G
let gain_null_db = db((v(xdut.vout_p) - v(xdut.vout_n)) / v(rf_in))
let range_db = g0 - gain_null_db
let far_branch_db = g0 - g_far

echo "v_null_v = $&v_null_v"
echo "gain_null_db = $&gain_null_db"
echo "range_db = $&range_db"
echo "far_branch_down_db = $&far_branch_db"
echo "s11_max_db = $&s11_worst"
.endc
.end
