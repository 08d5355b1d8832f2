* vva block testbench
.include ../../../benches/blocks/kit_tt.inc
.include ../../../design/vva_core.spice
.include ../../../design/vva.spice

* supply, bias current and enable
* en and ib fall together at 400 ns, so only the last transient reaches power-down.
vsupply vdda 0 dc {vdd}
ibias 0 ib pwl(0 50u 400n 50u 400.2n 0)
venable en 0 pwl(0 {vdd} 400n {vdd} 400.2n 0)
vctrl vctrl 0 dc 0

* LNA output, R_d2 and DC level
vsource source 0 dc 0.73 ac 1
rsource source in 95

xvva vdda 0 in vctrl ib outp outn en vva

* buffer gates
cloadp outp 0 60f
cloadn outn 0 60f

* each balun alone on its own supply
* The gate and tail bias copy the block's operating point (set in the control section),
* and the diodes carry the same cascode and source switch as the block's.
* A second, unbiased balun sits on the loads as its partner does in the block.
vsolo_supply solo_vdda 0 dc {vdd}
vsolo_ground solo_ground 0 dc 0.8
vsolo_gate solo_gate 0 dc 0.8 ac 1

isolo_a 0 solo_tail_a dc 50u
xsolo_diode_a solo_diode_a solo_tail_a solo_source_a 0 sg13_lv_nmos w=10u l=0.7u ng=1
xsolo_cascode_a solo_tail_a solo_ground solo_diode_a 0 sg13_lv_nmos w=16u l=0.13u ng=4
xsolo_switch_a solo_source_a solo_vdda 0 0 sg13_lv_nmos w=5.7u l=0.13u ng=1
xsolo_a solo_vdda 0 solo_gate solo_ground solo_ap solo_an solo_tail_a solo_vdda vva_balun
xsolo_a_partner solo_vdda 0 solo_gate solo_ground solo_an solo_ap 0 solo_vdda vva_balun
xsolo_a_rlp solo_vdda solo_ap 0 rppd w=12u l=3.65u b=0
xsolo_a_rln solo_vdda solo_an 0 rppd w=12u l=3.65u b=0
csolo_ap solo_ap 0 75f
csolo_an solo_an 0 75f

isolo_b 0 solo_tail_b dc 50u
xsolo_diode_b solo_diode_b solo_tail_b solo_source_b 0 sg13_lv_nmos w=10u l=0.7u ng=1
xsolo_cascode_b solo_tail_b solo_ground solo_diode_b 0 sg13_lv_nmos w=16u l=0.13u ng=4
xsolo_switch_b solo_source_b solo_vdda 0 0 sg13_lv_nmos w=5.7u l=0.13u ng=1
xsolo_b solo_vdda 0 solo_gate solo_ground solo_bp solo_bn solo_tail_b solo_vdda vva_balun
xsolo_b_partner solo_vdda 0 solo_gate solo_ground solo_bn solo_bp 0 solo_vdda vva_balun
xsolo_b_rlp solo_vdda solo_bp 0 rppd w=12u l=3.65u b=0
xsolo_b_rln solo_vdda solo_bn 0 rppd w=12u l=3.65u b=0
csolo_bp solo_bp 0 75f
csolo_bn solo_bn 0 75f

.options method=gear reltol=1e-4
.control
set num_threads=1
set width=160

* results kept across analyses (created before the first analysis, so they live in the const plot)
let vb_block = 0
let itail_ref = 0
let itail_b = 0
let gain_max_1g = 0
let gain_far = 0
let g0_real = 0
let g0_imag = 0
let far_below = 0
let low = 0
let high = 1.2
let step = 0
let middle = 0
let gain_point = 0
let sign = 0
let null_gain = 0
let v_null = 0
let range = 0
let idd_max_ma = 0
let idd_null_ma = 0
let idd_off_ua = 0
let idd_off_early_ua = 0

* maximum gain, operating point
op
echo
echo "=== DC levels at vctrl = 0 V"
print v(in) v(xvva.in_ac) v(xvva.vb) v(xvva.xcore.replica_tail) v(xvva.xcore.xba.tail4) v(xvva.xcore.xba.tail6) v(outp) v(outn)
print v(ib) v(xvva.xcore.pgate) v(xvva.xcore.vdp) v(xvva.xcore.vrefp) v(xvva.xcore.steer) v(xvva.xcore.tail_a) v(xvva.xcore.tail_b)
let vb_block = v(xvva.vb)
let itail_ref = @n.xvva.xcore.xmna.nsg13_lv_nmos[ids]
let itail_b = itail_ref*@n.xvva.xcore.xmpt.nsg13_lv_pmos[ids]/@n.xvva.xcore.xmpa.nsg13_lv_pmos[ids]

echo
echo "=== operating points at vctrl = 0 V (maximum gain)"
echo "device          id             vgs-vth        vds-vdsat"
foreach device xba.xm4 xba.xm5 xba.xm6 xba.xm7 xba.xm8 xba.xm9 xbb.xm4 xbb.xm5 xbb.xm6 xbb.xm7 xbb.xm8 xbb.xm9 xmr xmn0 xmn1 xmc0 xmc1 xmna xmnb xmca xmcb
  let drain_current = @n.xvva.xcore.{$device}.nsg13_lv_nmos[ids]
  let overdrive = @n.xvva.xcore.{$device}.nsg13_lv_nmos[vgs] - @n.xvva.xcore.{$device}.nsg13_lv_nmos[vth]
  let saturation = @n.xvva.xcore.{$device}.nsg13_lv_nmos[vds] - @n.xvva.xcore.{$device}.nsg13_lv_nmos[vdss]
  echo "nmos $device $&drain_current $&overdrive $&saturation"
end
foreach device xmp0 xmr0 xmp1 xmpa xmra xmpt xmc xmrf
  let drain_current = @n.xvva.xcore.{$device}.nsg13_lv_pmos[ids]
  let overdrive = @n.xvva.xcore.{$device}.nsg13_lv_pmos[vgs] - @n.xvva.xcore.{$device}.nsg13_lv_pmos[vth]
  let saturation = @n.xvva.xcore.{$device}.nsg13_lv_pmos[vds] - @n.xvva.xcore.{$device}.nsg13_lv_pmos[vdss]
  echo "pmos $device $&drain_current $&overdrive $&saturation"
end
let header_drop = v(vdda) - v(xvva.xcore.vdp)
let tail_a_ratio = @n.xvva.xcore.xba.xm8.nsg13_lv_nmos[ids]/@n.xvva.xcore.xmn0.nsg13_lv_nmos[ids]
echo "balun A tail, one pair, against ib: $&tail_a_ratio"
let switch_a = v(xvva.xcore.xba.tail_source)
let switch_b = v(xvva.xcore.xbb.tail_source)
let switch_diode = v(xvva.xcore.tail_a_source)
let switch_replica = v(xvva.xcore.replica_switch)
echo "switch drops: header $&header_drop, tail A $&switch_a, tail B $&switch_b, diode A $&switch_diode, replica $&switch_replica V"

* band at maximum gain
ac dec 40 100e6 5e9
let gain_db = db((v(outp) - v(outn))/v(in))
let c_in = imag((v(source) - v(in))/95/v(in))/(2*pi*frequency)
let vb_ripple = mag(v(xvva.vb)/v(in))
meas ac band_min min gain_db from=0.4e9 to=2.5e9
meas ac band_max max gain_db from=0.4e9 to=2.5e9
meas ac gain_0g4 find gain_db at=0.4e9
meas ac gain_1g find gain_db at=1e9
meas ac gain_2g5 find gain_db at=2.5e9
meas ac cin_1g find c_in at=1e9
meas ac vb_ripple_0g4 find vb_ripple at=0.4e9
let flatness = band_max - band_min
let gain_max_1g = gain_1g
echo
echo "=== gain at vctrl = 0 V, dB from in to outp - outn"
echo "gain 0.4 GHz $&gain_0g4  1 GHz $&gain_1g  2.5 GHz $&gain_2g5"
echo "band 0.4 to 2.5 GHz: min $&band_min max $&band_max flatness $&flatness"
echo "input capacitance at 1 GHz $&cin_1g F, AC ground ripple at 0.4 GHz $&vb_ripple_0g4 of in"

* block outputs with balun B off
let ratio = v(outp)/v(outn)
let amplitude_db = db(ratio)
let phase_deg = 180/pi*ph(-1*ratio)
meas ac block_amp_1g find amplitude_db at=1e9
meas ac block_amp_2g5 find amplitude_db at=2.5e9
meas ac block_phase_1g find phase_deg at=1e9
meas ac block_phase_2g5 find phase_deg at=2.5e9
echo
echo "=== balun imbalance, outp against outn (amplitude dB, phase degrees from 180)"
echo "block at vctrl = 0 V       1 GHz $&block_amp_1g $&block_phase_1g   2.5 GHz $&block_amp_2g5 $&block_phase_2g5"

* each balun alone, biased like the block
alter vsolo_ground dc = $&vb_block
alter vsolo_gate dc = $&vb_block
alter isolo_a dc = $&itail_ref
alter isolo_b dc = $&itail_b
ac lin 4 1e9 2.5e9
let amp_a = db(v(solo_ap)/v(solo_an))
let amp_b = db(v(solo_bp)/v(solo_bn))
let phase_a = 180/pi*ph(-1*v(solo_ap)/v(solo_an))
let phase_b = 180/pi*ph(-1*v(solo_bp)/v(solo_bn))
meas ac amp_a_1g find amp_a at=1e9
meas ac amp_a_2g5 find amp_a at=2.5e9
meas ac phase_a_1g find phase_a at=1e9
meas ac phase_a_2g5 find phase_a at=2.5e9
meas ac amp_b_1g find amp_b at=1e9
meas ac amp_b_2g5 find amp_b at=2.5e9
meas ac phase_b_1g find phase_b at=1e9
meas ac phase_b_2g5 find phase_b at=2.5e9
echo "balun A alone              1 GHz $&amp_a_1g $&phase_a_1g   2.5 GHz $&amp_a_2g5 $&phase_a_2g5"
echo "balun B alone, full scale  1 GHz $&amp_b_1g $&phase_b_1g   2.5 GHz $&amp_b_2g5 $&phase_b_2g5"

* control sweep at 1 GHz
echo
echo "=== gain at 1 GHz against vctrl"
foreach level 0 0.1 0.2 0.3 0.4 0.5 0.55 0.6 0.65 0.7 0.75 0.8 0.85 0.9 1.0 1.1 1.2
  alter vctrl dc = $level
  ac lin 1 1e9 1e9
  let gain_point = db((v(outp) - v(outn))/v(in))
  echo "vctrl $level gain $&gain_point"
end
alter vctrl dc = 1.0
ac lin 1 1e9 1e9
let gain_far = db((v(outp) - v(outn))/v(in))
let far_below = gain_max_1g - gain_far

* null by bisection
* Past the null balun B wins and the output turns over, so the gain projected on its value at vctrl = 0 changes sign there.
alter vctrl dc = 0
ac lin 1 1e9 1e9
let g0_real = real((v(outp) - v(outn))/v(in))
let g0_imag = imag((v(outp) - v(outn))/v(in))
let null_gain = gain_max_1g
while step < 24
  let middle = (low + high)/2
  alter vctrl dc = $&middle
  ac lin 1 1e9 1e9
  let gain_point = db((v(outp) - v(outn))/v(in))
  let sign = real((v(outp) - v(outn))/v(in))*g0_real + imag((v(outp) - v(outn))/v(in))*g0_imag
  if gain_point < null_gain
    let null_gain = gain_point
    let v_null = middle
  end
  if sign > 0
    let low = middle
  else
    let high = middle
  end
  let step = step + 1
end
let range = gain_max_1g - null_gain
echo "v_null $&v_null V, gain at null $&null_gain dB, range $&range dB"
echo "gain at vctrl = 1.0 V $&gain_far dB, $&far_below dB below maximum"

* minimum gain, operating point
alter vctrl dc = $&v_null
op
echo
echo "=== operating points at vctrl = v_null (minimum gain)"
echo "device          id             vgs-vth        vds-vdsat"
foreach device xba.xm4 xba.xm5 xba.xm6 xba.xm7 xba.xm8 xba.xm9 xbb.xm4 xbb.xm5 xbb.xm6 xbb.xm7 xbb.xm8 xbb.xm9 xmr xmn0 xmn1 xmc0 xmc1 xmna xmnb xmca xmcb
  let drain_current = @n.xvva.xcore.{$device}.nsg13_lv_nmos[ids]
  let overdrive = @n.xvva.xcore.{$device}.nsg13_lv_nmos[vgs] - @n.xvva.xcore.{$device}.nsg13_lv_nmos[vth]
  let saturation = @n.xvva.xcore.{$device}.nsg13_lv_nmos[vds] - @n.xvva.xcore.{$device}.nsg13_lv_nmos[vdss]
  echo "nmos $device $&drain_current $&overdrive $&saturation"
end
foreach device xmp0 xmr0 xmp1 xmpa xmra xmpt xmc xmrf
  let drain_current = @n.xvva.xcore.{$device}.nsg13_lv_pmos[ids]
  let overdrive = @n.xvva.xcore.{$device}.nsg13_lv_pmos[vgs] - @n.xvva.xcore.{$device}.nsg13_lv_pmos[vth]
  let saturation = @n.xvva.xcore.{$device}.nsg13_lv_pmos[vds] - @n.xvva.xcore.{$device}.nsg13_lv_pmos[vdss]
  echo "pmos $device $&drain_current $&overdrive $&saturation"
end
print v(outp) v(outn) v(xvva.xcore.xbb.tail4) v(xvva.xcore.steer)
alter vctrl dc = 1.0
op
let tail_b_ratio = @n.xvva.xcore.xbb.xm8.nsg13_lv_nmos[ids]/@n.xvva.xcore.xmn0.nsg13_lv_nmos[ids]
let margin_b = @n.xvva.xcore.xbb.xm8.nsg13_lv_nmos[vds] - @n.xvva.xcore.xbb.xm8.nsg13_lv_nmos[vdss]
echo "balun B tail at vctrl = 1.0 V, one pair, against ib: $&tail_b_ratio, tail margin $&margin_b V"
let switch_a = v(xvva.xcore.xba.tail_source)
let switch_b = v(xvva.xcore.xbb.tail_source)
echo "switch drops: tail A $&switch_a, tail B $&switch_b V"

* supply currents
echo
echo "=== supply current (transient)"
alter vctrl dc = 0
tran 0.2n 200n
meas tran idd_max_gain avg i(vsupply) from=150n to=200n
let idd_max_ma = -1000*idd_max_gain
alter vctrl dc = $&v_null
tran 0.2n 200n
meas tran idd_null avg i(vsupply) from=150n to=200n
let idd_null_ma = -1000*idd_null
* The tail nodes charge from leakage alone and take about 2 us to settle at ff, 85 C.
alter vctrl dc = 0
tran 2n 5u
meas tran idd_off avg i(vsupply) from=4u to=5u
meas tran idd_off_early avg i(vsupply) from=3u to=4u
let idd_off_ua = -1e6*idd_off
let idd_off_early_ua = -1e6*idd_off_early
echo "supply at vctrl = 0 V $&idd_max_ma mA, at the null $&idd_null_ma mA"
echo "power-down (en low) $&idd_off_ua uA, 1 us earlier $&idd_off_early_ua uA"
.endc
.end
