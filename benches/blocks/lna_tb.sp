* lna block testbench
.include ../../../benches/blocks/kit_tt.inc
.include ../../../design/coil.spice
.include ../../../design/lna_core.spice
.include ../../../design/lna.spice

* supply and enable, 200 ps edges
vsup vdda 0 {vdd}
vss vss 0 0
ven en 0 dc {vdd} pwl(0 0 20n 0 20.2n {vdd})

* bias block stand-in on its own supply: the cascoded reference unit for vb,
* PMOS mirror into ib
vbias bsup 0 {vdd}
iref bsup vbc dc 50u pwl(0 50u 1 50u)
xrefr vbc vb 0 rppd w=1u l=14u b=0
xrefc vb vbc vbd 0 sg13_lv_nmos w=16u l=0.13u ng=4
xref vbd vb 0 0 sg13_lv_nmos w=4u l=0.13u ng=1
iprf pd 0 dc 50u pwl(0 50u 1 50u)
xprd pd pd bsup bsup sg13_lv_pmos w=8u l=1u ng=1
xprm ib pd bsup bsup sg13_lv_pmos w=8u l=1u ng=1
iibtest 0 ib dc 0 ac 0

* 50 ohm source, pad and DC block
* The source resistor is silent, so NF comes from the input-referred noise at 290 K.
vrf src 0 dc 0 ac 1 sin(0 1m 402meg 0)
rsrc src rf_in 50 noisy=0
cpad rf_in 0 100f
cdc rf_in x 20p

* loop break at M1's gate: gate = boost + vbrk, iinj into boost
vbrk gate boost dc 0 ac 0
iinj 0 boost dc 0 ac 0

xlna vdda vss x out ib vb en boost gate lna

* VVA input, M4 and M7 of both baluns
cload out 0 1p

.options sparse
.csparam supply = {vdd}

.control
set num_threads=1
set width=200
option noinit
let kt0 = 1.380649e-23*290

* operating point
op
set opplot = $curplot
let idd_ma = -i(vsup)*1000
let g_s1 = @n.xlna.xcore.xm1.nsg13_lv_nmos[ids]/v(x)
print idd_ma
print v(x) v(xlna.xcore.xref) v(gate) v(xlna.xcore.drain1) v(xlna.xcore.g3) v(xlna.xcore.tied) v(out) v(xlna.xcore.vc) v(ib) v(xlna.xcore.pbias) v(xlna.xcore.vp)
echo "device   id_uA   gm_mS   vgs-vth   vds-vdsat"
let margin_min = 1
echo "signal path"
foreach dev xm1 xm3 xm2b xm2a xmc
  let idv = @n.xlna.xcore.{$dev}.nsg13_lv_nmos[ids]*1e6
  let gmv = @n.xlna.xcore.{$dev}.nsg13_lv_nmos[gm]*1e3
  let ov = @n.xlna.xcore.{$dev}.nsg13_lv_nmos[vgs] - @n.xlna.xcore.{$dev}.nsg13_lv_nmos[vth]
  let sat = @n.xlna.xcore.{$dev}.nsg13_lv_nmos[vds] - @n.xlna.xcore.{$dev}.nsg13_lv_nmos[vdss]
  echo "$dev  $&idv  $&gmv  $&ov  $&sat"
  if sat < margin_min
    let margin_min = sat
  end
end
let idv = abs(@n.xlna.xcore.xmp.nsg13_lv_pmos[ids])*1e6
let gmv = @n.xlna.xcore.xmp.nsg13_lv_pmos[gm]*1e3
let ov = abs(@n.xlna.xcore.xmp.nsg13_lv_pmos[vgs]) - abs(@n.xlna.xcore.xmp.nsg13_lv_pmos[vth])
let sat = abs(@n.xlna.xcore.xmp.nsg13_lv_pmos[vds]) - abs(@n.xlna.xcore.xmp.nsg13_lv_pmos[vdss])
echo "xmp  $&idv  $&gmv  $&ov  $&sat"
if sat < margin_min
  let margin_min = sat
end
echo "servo and bias"
foreach dev xm3r xsd xr2 xcr2 xmvc xmvr xnref
  let idv = @n.xlna.xcore.{$dev}.nsg13_lv_nmos[ids]*1e6
  let gmv = @n.xlna.xcore.{$dev}.nsg13_lv_nmos[gm]*1e3
  let ov = @n.xlna.xcore.{$dev}.nsg13_lv_nmos[vgs] - @n.xlna.xcore.{$dev}.nsg13_lv_nmos[vth]
  let sat = @n.xlna.xcore.{$dev}.nsg13_lv_nmos[vds] - @n.xlna.xcore.{$dev}.nsg13_lv_nmos[vdss]
  echo "$dev  $&idv  $&gmv  $&ov  $&sat"
end
foreach dev xsx xsr xstail xpref xpx xpvc xpvr xpr2
  let idv = abs(@n.xlna.xcore.{$dev}.nsg13_lv_pmos[ids])*1e6
  let gmv = abs(@n.xlna.xcore.{$dev}.nsg13_lv_pmos[gm])*1e3
  let ov = abs(@n.xlna.xcore.{$dev}.nsg13_lv_pmos[vgs]) - abs(@n.xlna.xcore.{$dev}.nsg13_lv_pmos[vth])
  let sat = abs(@n.xlna.xcore.{$dev}.nsg13_lv_pmos[vds]) - abs(@n.xlna.xcore.{$dev}.nsg13_lv_pmos[vdss])
  echo "$dev  $&idv  $&gmv  $&ov  $&sat"
end
echo "switches, on"
foreach dev xsws xswr xnrefs
  let idv = @n.xlna.xcore.{$dev}.nsg13_lv_nmos[ids]*1e6
  let vdsv = @n.xlna.xcore.{$dev}.nsg13_lv_nmos[vds]*1e3
  echo "$dev  $&idv uA  $&vdsv mV"
end
foreach dev xhdr xswd2
  let idv = abs(@n.xlna.xcore.{$dev}.nsg13_lv_pmos[ids])*1e6
  let vdsv = abs(@n.xlna.xcore.{$dev}.nsg13_lv_pmos[vds])*1e3
  echo "$dev  $&idv uA  $&vdsv mV"
end
print margin_min

* band, match and C at X
ac lin 211 0.4g 2.5g
let gain = db(v(out)/v(rf_in))
let gain_x = db(v(out)/v(x))
let zin = 50*v(rf_in)/(v(src)-v(rf_in))
let s11 = db((zin-50)/(zin+50))
let c_in = imag(1/zin)/(2*pi*frequency)
let y_x = (v(rf_in)-v(x))*j(2*pi*frequency*20e-12)/v(x)
let g_x = real(y_x)
let g_m1 = g_x - {$opplot}.g_s1
meas ac gain_1g find gain at=1g
meas ac gain_2g5 find gain at=2.5g
meas ac gain_min min gain from=0.4g to=2.5g
meas ac gain_max max gain from=0.4g to=2.5g
meas ac gain_x_400m find gain_x at=0.4g
meas ac gain_x_1g find gain_x at=1g
meas ac gain_x_2g5 find gain_x at=2.5g
meas ac gain_x_min min gain_x from=0.4g to=2.5g
meas ac gain_x_max max gain_x from=0.4g to=2.5g
meas ac s11_max max s11 from=0.4g to=2.5g
meas ac c_in_2g5 find c_in at=2.5g
meas ac g_x_1g find g_x at=1g
meas ac g_m1_1g find g_m1 at=1g
let flat_db = gain_max-gain_min
let flat_x_db = gain_x_max-gain_x_min
print flat_db flat_x_db

* loop gain at M1's gate, Middlebrook double injection between boost and gate
alter vrf ac=0
alter vbrk ac=1
ac dec 40 100k 20g
let t_v = -v(boost)/v(gate)
set vplot = $curplot
alter vbrk ac=0
alter iinj ac=1
ac dec 40 100k 20g
let i_gate = -i(vbrk)
let t_i = (1-i_gate)/i_gate
let t_v = {$vplot}.t_v
let loop = (t_v*t_i-1)/(t_v+t_i+2)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
let above = loop_db gt 0
let npts = length(above)
let crossings = mean(abs(above[1,npts-1]-above[0,npts-2]))*(npts-1)
print crossings
meas ac loop_1m find loop_db at=1meg
meas ac loop_peak max loop_db from=100k to=20g
meas ac f_unity when loop_db=0 cross=last
meas ac phase_unity find loop_deg when loop_db=0 cross=last
let pm_deg = 180+phase_unity
print pm_deg
alter iinj ac=0

* impedance at ib, where the cascoded replica closes its own loop
alter iibtest ac=1
ac dec 20 1meg 20g
let z_ib = abs(v(ib))
meas ac z_ib_1m find z_ib at=1meg
meas ac z_ib_peak max z_ib from=10meg to=20g
alter iibtest ac=0
alter vrf ac=1

* noise at 1 GHz, each device's share of F - 1
noise v(out) vrf lin 1 1g 1g 1
let f_total = 1+inoise_spectrum^2/(4*kt0*50)
let nf = 10*log10(f_total)
let f_minus_1 = f_total-1
print nf f_minus_1
let norm = 4*kt0*50*(onoise_spectrum/inoise_spectrum)^2
echo "share of F - 1"
foreach dev xm1 xm3 xm2b xm2a xmc xm3r xsd xr2 xmvc xsws
  set pn = "onoise_n.xlna.xcore.{$dev}.nsg13_lv_nmos"
  let share = $pn^2/norm
  echo "$dev $&share"
end
foreach dev xmp xsx xsr xstail xpvc xhdr
  set pn = "onoise_n.xlna.xcore.{$dev}.nsg13_lv_pmos"
  let share = $pn^2/norm
  echo "$dev $&share"
end
foreach res xrs1 xrd1 xrd2 xr3 xrb2b xrb2a xrb3 xrref xrvc
  set pn = "onoise_n.xlna.xcore.{$res}.nr1"
  let share = $pn^2/norm
  echo "$res $&share"
end
foreach ind xld1 xld2
  set pn = "onoise_r.xlna.{$ind}.rloss"
  let share = $pn^2/norm
  echo "$ind $&share"
end

* wake: en rises at 20 ns, run once with a 1 mV tone at 402 MHz and once
* without; their difference is the tone alone, free of the settling DC
option method=gear reltol=1e-4
tran 50p 320n 0 50p
linearize
set toneplot = $curplot
alter @vrf[sin] = [ 0 0 402meg 0 ]
tran 50p 320n 0 50p
linearize
let tone = {$toneplot}.out - out
let idd_on_ma = -i(vsup)*1000
meas tran idd_active_ma avg idd_on_ma from=280n to=319n
meas tran out_final avg out from=300n to=319n
meas tran tone_final pp tone from=300n to=319n
meas tran out_80n find out at=100n
meas tran tone_80n pp tone from=100n to=110n
meas tran out_100n find out at=120n
meas tran tone_100n pp tone from=120n to=130n
let dc_error_80n_mv = (out_80n-out_final)*1000
let gain_error_80n_db = db(tone_80n/tone_final)
let dc_error_100n_mv = (out_100n-out_final)*1000
let gain_error_100n_db = db(tone_100n/tone_final)
print dc_error_80n_mv gain_error_80n_db dc_error_100n_mv gain_error_100n_db

* standby and power-down: en falls at 20 ns, the bias stand-in at 1 us
alter @ven[pwl] = [ 0 $&supply 20n $&supply 20.2n 0 ]
alter @iref[pwl] = [ 0 50u 1u 50u 1.0002u 0 ]
alter @iprf[pwl] = [ 0 50u 1u 50u 1.0002u 0 ]
tran 1n 3u
let idd_off_ua = -i(vsup)*1e6
meas tran idd_standby_ua avg idd_off_ua from=0.6u to=1u
meas tran idd_off_ua avg idd_off_ua from=2.5u to=3u

* cancellation check, M2A's coupling cap shrunk to 10 aF
alter @c.xlna.xc2a.c1[w] = 0.1e-6
alter @c.xlna.xc2a.c1[l] = 0.1e-6
noise v(out) vrf lin 1 1g 1g 1
let nf_without_m2a = 10*log10(1+inoise_spectrum^2/(4*kt0*50))
print nf_without_m2a
.endc
.end
