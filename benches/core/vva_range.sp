VVA core alone: control range at 1 GHz from the LNA's output impedance into the buffer
* The VVA (its drawn core with the coupling capacitor and vb decoupling around
* it) is driven through R_d2 and L_d2 of the LNA and loaded by the buffer with
* its 300 fF next stage. Bias currents come from ideal 50 uA sources, which
* stand for the bias block's outputs (10 uA for the vb keeper).
.include ../../design/coil.spice
.include ../../design/vva.spice
.include ../../design/buffer.spice

vsup vdda 0 {vdd}
ven en 0 {vdd}
vvc vctrl 0 dc 0
ivva vdda ib_vva dc 50u
ibuf vdda ib_buf dc 50u
ikeep vdda vb_keep dc 10u
vpre precharge 0 0

* LNA output: R_d2 with its peaking coil from a 1 V source, DC level 0.8 V
vsrc src 0 dc 0.8 ac 1
rd2 src pk 74
xld2 pk lna_out coil l=4n

xvva vdda 0 lna_out vctrl ib_vva vb_keep vout_p vout_n en precharge vva
xbuf vdda 0 vout_p vout_n out_p out_n ib_buf en buffer
cload_p out_p 0 300f
cload_n out_n 0 300f

.control
set num_threads=1
let g0 = 0
let g_min = 0
let v_min = 0
let vc = 0
let g = 0

ac lin 1 1G 1G
let g0 = db(v(vout_p) - v(vout_n))
destroy all

* the deepest point of a 2.5 mV grid from 0.3 to 1.1 V of vctrl
let g_min = g0
let vc = 0.3
while vc < 1.1001
  alter vvc dc = vc
  ac lin 1 1G 1G
  let g = db(v(vout_p) - v(vout_n))
  if g < g_min
    let g_min = g
    let v_min = vc
  end
  destroy all
  let vc = vc + 0.0025
end
let range_db = g0 - g_min
echo "vva_gain_db = $&g0"
echo "v_null_v = $&v_min"
echo "range_db = $&range_db"
.endc
.end
