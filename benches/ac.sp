LNVGA ac: gain over the band, control range at 402 MHz, 1 GHz and 2.45 GHz, null and S11
.include ../design/lnvga.spice
.include common/fixture.inc
.include common/static_on.inc
.include common/starts.inc
vsrc src 0 dc 0 ac 1
vvc vctrl 0 dc 0

.control
set num_threads=1

* nets started by nodesets, in the order of common/starts.inc
set start_nets = ( vdda_w vdda vddd_w vddd vss vss_w )
set start_nets = ( $start_nets rf_in out_p out_n test xdut.bias_on xdut.xib.ab )
set start_nets = ( $start_nets xdut.rf_on xdut.xir.ab xdut.pre_on xdut.xip.ab xdut.det_on xdut.xid.ab )
set start_nets = ( $start_nets xdut.mux_on xdut.xim.ab xdut.sel0 xdut.xis0.ab xdut.sel1 xdut.xis1.ab )
set start_nets = ( $start_nets xdut.sel2 xdut.xis2.ab xdut.run_on xdut.xor.mid xdut.xor.yb xdut.x )
set start_nets = ( $start_nets xdut.xin.mid xdut.ib_lna xdut.ib_vva xdut.ib_buf xdut.ib_det xdut.vb_keep )
set start_nets = ( $start_nets xdut.vb_lna xdut.vref xdut.xbias.enb xdut.xbias.invm xdut.xbias.runb xdut.xbias.rfb )
set start_nets = ( $start_nets xdut.xbias.detb xdut.xbias.m1d xdut.xbias.vcn xdut.xbias.m2d xdut.xbias.m2c xdut.xbias.vbp )
set start_nets = ( $start_nets xdut.xbias.p1d xdut.xbias.start xdut.xbias.sup xdut.xbias.sud xdut.xbias.vbo xdut.xbias.s1 )
set start_nets = ( $start_nets xdut.xbias.s2 xdut.xbias.s3 xdut.xbias.s4 xdut.xbias.s5 xdut.lna_out xdut.boost )
set start_nets = ( $start_nets xdut.xlna.pbias xdut.xlna.pk1 xdut.xlna.drain1 xdut.xlna.g3 xdut.xlna.r3 xdut.xlna.vc )
set start_nets = ( $start_nets xdut.xlna.g2b xdut.xlna.g2a xdut.xlna.pk2 xdut.xlna.pk3 xdut.xlna.xcore.enb xdut.xlna.xcore.tied )
set start_nets = ( $start_nets xdut.xlna.xcore.vp xdut.xlna.xcore.nrs xdut.xlna.xcore.nb3 xdut.xlna.xcore.xref xdut.xlna.xcore.st xdut.xlna.xcore.t2 )
set start_nets = ( $start_nets xdut.xlna.xcore.vcr xdut.xlna.xcore.xs xdut.xlna.xcore.xrs xdut.xlna.xcore.vcs xdut.xlna.xcore.xsen xdut.xlna.xcore.sd )
set start_nets = ( $start_nets xdut.xlna.xcore.vcrs xdut.vout_p xdut.vout_n xdut.xvva.in_ac xdut.xvva.xcore.tail_enable xdut.xvva.xcore.xbb_tail_source )
set start_nets = ( $start_nets xdut.xvva.xcore.xbb_tail4 xdut.xvva.xcore.xba_tail4 xdut.xvva.xcore.xba_tail_source xdut.xvva.xcore.vdp xdut.xvva.xcore.pgate xdut.xvva.xcore.precharge_source )
set start_nets = ( $start_nets xdut.xvva.xcore.precharge_tail xdut.xvva.xcore.steer_drain_b xdut.xvva.xcore.vctrl_mix xdut.xvva.xcore.steer_b xdut.xvva.xcore.p0_drain xdut.xvva.xcore.tail_a )
set start_nets = ( $start_nets xdut.xvva.xcore.steer_drain_a xdut.xvva.xcore.vref_steer xdut.xvva.xcore.steer_a xdut.xvva.xcore.copy_source_b xdut.xvva.xcore.tail_b xdut.xvva.xcore.xbb_tail6 )
set start_nets = ( $start_nets xdut.xvva.xcore.runb xdut.xvva.xcore.run_mid xdut.xvva.xcore.steer_source_b xdut.xvva.xcore.xba_tail6 xdut.xvva.xcore.prechargeb xdut.xvva.xcore.pj_bias )
set start_nets = ( $start_nets xdut.xvva.xcore.vrefp xdut.xvva.xcore.j_source xdut.xvva.xcore.ref_top xdut.xvva.xcore.mirror_gate xdut.xvva.xcore.mirror_in xdut.xvva.xcore.diode_b )
set start_nets = ( $start_nets xdut.xvva.xcore.steer_tail xdut.xvva.xcore.steer_switch xdut.xvva.xcore.precharge_switch xdut.xvva.xcore.j_drain xdut.xvva.xcore.j_switch xdut.xvva.xcore.mirror_out )
set start_nets = ( $start_nets xdut.xvva.xcore.replica_switch xdut.xvva.xcore.run xdut.xvva.xcore.keeper_tail xdut.xvva.xcore.replica_tail xdut.xvva.xcore.diode_a xdut.xvva.xcore.tail_a_source )
set start_nets = ( $start_nets xdut.xvva.xcore.mix_top xdut.xvva.xcore.reference_low xdut.xvva.xcore.tail_b_source xdut.xbuf.enb xdut.xbuf.invm xdut.xbuf.vtop )
set start_nets = ( $start_nets xdut.xbuf.vc xdut.xbuf.vstk xdut.xbuf.vsw xdut.xbuf.dd xdut.xbuf.dsw xdut.xbuf.vg )
set start_nets = ( $start_nets xdut.xbuf.gp xdut.xbuf.gn xdut.xbuf.tsp xdut.xbuf.tsn xdut.det xdut.det_ref )
set start_nets = ( $start_nets xdut.xdet.enb xdut.xdet.nbs xdut.xdet.inp_g xdut.xdet.inn_g xdut.xdet.ref_g xdut.xdet.sdet )
set start_nets = ( $start_nets xdut.xdet.st1 xdut.xdet.sref xdut.xdet.st2 xdut.x_sense xdut.vcm xdut.vhalf )
set start_nets = ( $start_nets xdut.vh_sw xdut.xmux.sel0b xdut.xmux.sel1b xdut.xmux.sel2b xdut.xmux.off0 xdut.xmux.xd0.n1 )
set start_nets = ( $start_nets xdut.xmux.xd0.n2 xdut.xmux.xd0.n3 xdut.xmux.on0 xdut.xmux.off1 xdut.xmux.xd1.n1 xdut.xmux.xd1.n2 )
set start_nets = ( $start_nets xdut.xmux.xd1.n3 xdut.xmux.on1 xdut.xmux.off2 xdut.xmux.xd2.n1 xdut.xmux.xd2.n2 xdut.xmux.xd2.n3 )
set start_nets = ( $start_nets xdut.xmux.on2 xdut.xmux.off3 xdut.xmux.xd3.n1 xdut.xmux.xd3.n2 xdut.xmux.xd3.n3 xdut.xmux.on3 )
set start_nets = ( $start_nets xdut.xmux.off4 xdut.xmux.xd4.n1 xdut.xmux.xd4.n2 xdut.xmux.xd4.n3 xdut.xmux.on4 xdut.xmux.off5 )
set start_nets = ( $start_nets xdut.xmux.xd5.n1 xdut.xmux.xd5.n2 xdut.xmux.xd5.n3 xdut.xmux.on5 xdut.xmux.off6 xdut.xmux.xd6.n1 )
set start_nets = ( $start_nets xdut.xmux.xd6.n2 xdut.xmux.xd6.n3 xdut.xmux.on6 xdut.xmux.off7 xdut.xmux.xd7.n1 xdut.xmux.xd7.n2 )
set start_nets = ( $start_nets xdut.xmux.xd7.n3 xdut.xmux.on7 xdut.xd1.mid xdut.xd2.mid xdut.xd3.mid xdut.xd4.mid )
set start_nets = ( $start_nets xdut.xd5.mid xdut.xd6.mid xdut.xd7.mid xdut.xd8.mid xdut.xdd1.mid )

* Results live in the const plot, which survives destroy, so they are made before any analysis.
let gain_min_db = 0
let g0 = 0
let s11_worst = 0
let c_x_ff = 0
let best_v = 0
let best_g = 0
let lo = 0
let hi = 0
let m1 = 0
let m2 = 0
let g1 = 0
let g2 = 0
let g = 0
let vc = 0
let x = 0
let side = 0
let grid = 0
let start_grid = -1
let value = 0
let best = 0
let freq = 0
let pass = 0
let row = 0
let channel_top = vector(2)
let channel_low = vector(2)
let channel_v = vector(2) * 0
let channel_g = vector(2) * 0
let g402 = 0
let g2450 = 0
let null_v = vector(3) * 0
let sweep_v = vector(24) * 0
let sweep_g = vector(24) * 0
let step = 0
let vdd_pin = 0
let far_gain = -1000
let null_g = vector(3) * 0
compose null_f values 402e6 1e9 2.45e9
let k = 0
foreach net $start_nets
  let k = k + 1
  let start{$&k} = 0
end

* operating points along vctrl, 10 mV steps
* Every ac analysis below is started from these through the nodesets of
* common/starts.inc. A cold start fails at a few steps of some mismatch
* samples, while the sweep converges at every step.
dc vvc 0 1.25 0.01
let k = 0
foreach net $start_nets
  let k = k + 1
  let start{$&k} = v($net)
end
let vdd_pin = v(vdda_pin)[0]
destroy all

* band at maximum gain, 0.4 to 2.5 GHz in 0.1 GHz steps (index 6 is 1 GHz)
let start_grid = 0
let k = 0
foreach net $start_nets
  let k = k + 1
  let value = start{$&k}[0]
  alterparam ns{$&k} = $&value
end
reset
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

* channel gains at maximum gain, 402 MHz and 2.45 GHz
* A linear sweep of two points runs only the first, so the channels take three.
ac lin 3 402e6 2.45e9
let g = db((v(xdut.vout_p) - v(xdut.vout_n)) / v(rf_in))
let channel_top[0] = g[0]
let channel_top[1] = g[2]
let channel_low = channel_top
destroy all

* coarse vctrl sweep, S11 over the band at every step
let vc = 0.05
let best_g = g0
while vc < 1.201
  let grid = floor(vc / 0.01 + 0.5)
  if grid <> start_grid
    let start_grid = grid
    let k = 0
    foreach net $start_nets
      let k = k + 1
      let value = start{$&k}[grid]
      alterparam ns{$&k} = $&value
    end
    reset
  end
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
  let sweep_v[step] = vc
  let sweep_g[step] = g
  let step = step + 1
  destroy all
  ac lin 3 402e6 2.45e9
  let g = db((v(xdut.vout_p) - v(xdut.vout_n)) / v(rf_in))
  let channel_g[0] = g[0]
  let channel_g[1] = g[2]
  let g402 = g[0]
  let g2450 = g[2]
  echo "channels vctrl $&vc gain_402mhz $&g402 gain_2450mhz $&g2450"
  let k = 0
  while k < 2
    if channel_g[k] > channel_top[k]
      let channel_top[k] = channel_g[k]
    end
    if channel_g[k] < channel_low[k]
      let channel_low[k] = channel_g[k]
      let channel_v[k] = vc
    end
    let k = k + 1
  end
  destroy all
  let vc = vc + 0.05
end

* golden-section search for the null around each coarse minimum
* Each step evaluates one point: steps 0 and 1 take the inner points, 2 to 21
* narrow the bracket and 22 reads its middle.
let pass = 0
while pass < 3
  if pass = 0
    let best = channel_v[0]
  end
  if pass = 1
    let best = best_v
  end
  if pass = 2
    let best = channel_v[1]
  end
  let lo = best - 0.05
  let hi = best + 0.05
  if hi > 1.2
    let hi = 1.2
  end
  let m1 = hi - 0.618034 * (hi - lo)
  let m2 = lo + 0.618034 * (hi - lo)
  let freq = null_f[pass]
  let k = 0
  while k < 23
    if k = 0
      let x = m1
    end
    if k = 1
      let x = m2
    end
    if k > 1 & k < 22
      if g1 < g2
        let hi = m2
        let m2 = m1
        let g2 = g1
        let m1 = hi - 0.618034 * (hi - lo)
        let x = m1
        let side = 1
      else
        let lo = m1
        let m1 = m2
        let g1 = g2
        let m2 = lo + 0.618034 * (hi - lo)
        let x = m2
        let side = 2
      end
    end
    if k = 22
      let x = (lo + hi) / 2
    end
    let grid = floor(x / 0.01 + 0.5)
    if grid < 0
      let grid = 0
    end
    if grid <> start_grid
      let start_grid = grid
      let row = 0
      foreach net $start_nets
        let row = row + 1
        let value = start{$&row}[grid]
        alterparam ns{$&row} = $&value
      end
      reset
    end
    alter vvc $&x
    ac lin 1 $&freq $&freq
    let g = db((v(xdut.vout_p) - v(xdut.vout_n)) / v(rf_in))
    destroy all
    if k = 0 | (k > 1 & k < 22 & side = 1)
      let g1 = g
    end
    if k = 1 | (k > 1 & k < 22 & side = 2)
      let g2 = g
    end
    let k = k + 1
  end
  let null_v[pass] = x
  let null_g[pass] = g
  let pass = pass + 1
end

let v_null_v = null_v[1]
let gain_null_db = null_g[1]
let range_db = g0 - gain_null_db

* far branch, the highest gain at a coarse step past the null
let k = 0
while k < step
  if sweep_v[k] > v_null_v & sweep_g[k] > far_gain
    let far_gain = sweep_g[k]
  end
  let k = k + 1
end
let far_branch_db = g0 - far_gain
let v_null_ratio = v_null_v / vdd_pin
let range_402_db = channel_top[0] - null_g[0]
let range_2450_db = channel_top[1] - null_g[2]
let v_null_402_v = null_v[0]
let v_null_2450_v = null_v[2]

echo "v_null_v = $&v_null_v"
echo "v_null_ratio = $&v_null_ratio"
echo "gain_null_db = $&gain_null_db"
echo "range_db = $&range_db"
echo "far_branch_down_db = $&far_branch_db"
echo "s11_max_db = $&s11_worst"
echo "v_null_402_v = $&v_null_402_v"
echo "range_402_db = $&range_402_db"
echo "v_null_2450_v = $&v_null_2450_v"
echo "range_2450_db = $&range_2450_db"
.endc
.end
