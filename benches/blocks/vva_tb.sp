* vva block testbench: steering, tail currents and gain against vctrl
.include ../../../benches/blocks/kit_tt.inc
.include ../../../design/coil.spice
.include ../../../design/vva_core.spice
.include ../../../design/vva.spice
.include ../../../design/buffer.spice

* supply, enables and bias currents as the bias block gives them
vsup vdda 0 {vdd}
ven en 0 {vdd}
vpre precharge 0 0
vvc vctrl 0 dc 0
ivva vdda ib_vva dc 50u
ibuf vdda ib_buf dc 50u
ikeep vdda vb_keep dc 10u

* LNA output: R_d2 with its peaking coil, DC level 0.8 V
vsrc src 0 dc 0.8 ac 1
rd2 src pk 74
xld2 pk lna_out coil l=4n

xvva vdda 0 lna_out vctrl ib_vva vb_keep vout_p vout_n en precharge vva
xbuf vdda 0 vout_p vout_n out_p out_n ib_buf en buffer
cload_p out_p 0 300f
cload_n out_n 0 300f

.control
set num_threads=1

* f = I_B / (I_A + I_B) from the tail diodes, supply current and 1 GHz gain
let vc = 0
while vc < 1.2001
  alter vvc dc = vc
  op
  let current_a = @n.xvva.xcore.xmna.nsg13_lv_nmos[ids]
  let current_b = @n.xvva.xcore.xmnb.nsg13_lv_nmos[ids]
  let share = current_b / (current_a + current_b)
  let supply_ma = -i(vsup) * 1e3
  echo "op vctrl $&vc I_A $&current_a I_B $&current_b f $&share supply_ma $&supply_ma"
  ac lin 1 1G 1G
  let gain = db(v(vout_p) - v(vout_n))
  echo "ac vctrl $&vc gain_db $&gain"
  destroy all
  let vc = vc + 0.05
end
.endc
.end
