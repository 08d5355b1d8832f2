* bias block testbench: start-up, power-down and output spread
.include ../../../benches/blocks/kit_tt.inc
.include ../../../design/bias.spice

* supply ramps start here; en toggles off at t_off and on at t_on
.param ramp_start=100n t_off=1u t_on=3u

* every copy has its own supply through the bond wire
.subckt supply vdda vsrc
lbond vsrc mid 1n
rbond mid vdda 0.2
.ends supply

* each ib output ends in the diode of its receiving block
.subckt loads ib_lna ib_vva ib_buf ib_det keep vss
xd5 keep keep vss vss sg13_lv_nmos w=1u l=1u ng=1
vm1 ib_lna d1 0
xd1 d1 d1 vss vss sg13_lv_nmos w=4u l=1u ng=1
vm2 ib_vva d2 0
xd2 d2 d2 vss vss sg13_lv_nmos w=4u l=1u ng=1
vm3 ib_buf d3 0
xd3 d3 d3 vss vss sg13_lv_nmos w=4u l=1u ng=1
vm4 ib_det d4 0
xd4 d4 d4 vss vss sg13_lv_nmos w=4u l=1u ng=1
.ends loads

* forced start, the reference current for every start-up time
* Its start-up device is disabled (see .control) and the loop is held at zero
* by .ic. A 60 uA pulse into vb_lna then forces it on and is removed, so the
* settled current does not depend on the start-up circuit.
vforce srcr 0 {vdd}
xsr vddr srcr supply
xbr vddr 0 vddr vddr vddr vddr r1 r2 r3 r4 kr vbr vrefr bias
xlr r1 r2 r3 r4 kr 0 loads
ikick 0 vbr pwl(0 0 100n 0 105n 60u 300n 60u 320n 0)

* 1 us supply ramp, en follows vdda
vfast srcf 0 pwl(0 0 {ramp_start} 0 {ramp_start+1u} {vdd})
xsf vddf srcf supply
xbf vddf 0 vddf vddf vddf vddf f1 f2 f3 f4 kf vbf vreff bias
xlf f1 f2 f3 f4 kf 0 loads

* 1 ms supply ramp, en follows vdda
vslow srcs 0 pwl(0 0 {ramp_start} 0 {ramp_start+1m} {vdd})
xss vdds srcs supply
xbs vdds 0 vdds vdds vdds vdds s1 s2 s3 s4 ks vbs vrefs bias
xls s1 s2 s3 s4 ks 0 loads

* en toggle with vdda up: on, off (power-down current), on again (wake)
vtog srct 0 {vdd}
xst vddt srct supply
ven ent 0 pwl(0 {vdd} {t_off} {vdd} {t_off+0.2n} 0 {t_on} 0 {t_on+0.2n} {vdd})
xbt vddt 0 ent ent ent ent t1 t2 t3 t4 kt vbt vreft bias
xlt t1 t2 t3 t4 kt 0 loads
iripple 0 vbt dc 0 ac 1u

* loop held at zero current, with and without its start-up device
vzero srcz 0 {vdd}
xsz vddz srcz supply
xbz vddz 0 vddz vddz vddz vddz z1 z2 z3 z4 kz vbz vrefz bias
xlz z1 z2 z3 z4 kz 0 loads
vnone srcn 0 {vdd}
xsn vddn srcn supply
xbn vddn 0 vddn vddn vddn vddn n1 n2 n3 n4 kn vbn vrefn bias
xln n1 n2 n3 n4 kn 0 loads
.ic v(vbr)=0 v(xbr.vbp)={vdd} v(vbz)=0 v(xbz.vbp)={vdd} v(vbn)=0 v(xbn.vbp)={vdd}

* outputs held at 0.4, 0.55, 0.7 and 0.85 V
vload srcv 0 {vdd}
xsv vddv srcv supply
xbv vddv 0 vddv vddv vddv vddv v1 v2 v3 v4 kv vbv vrefv bias
vl1 v1 0 0.4
vl2 v2 0 0.55
vl3 v3 0 0.7
vl4 v4 0 0.85

.options method=gear reltol=1e-4

.control
set num_threads=1

* A 3 V threshold shift disables the start-up device of the forced and the
* no-start copies.
alter @n.xbr.xsu.nsg13_lv_nmos[delvto]=3
alter @n.xbn.xsu.nsg13_lv_nmos[delvto]=3

* operating point of the toggle copy, which starts with en high
op
echo "device  ids  vgs-vth  vds-vdsat"
foreach dev xm1 xc1 xm2 xc2 xm2s xsdn xsu
  let ids = @n.xbt.{$dev}.nsg13_lv_nmos[ids]
  let vov = @n.xbt.{$dev}.nsg13_lv_nmos[vgs] - @n.xbt.{$dev}.nsg13_lv_nmos[vth]
  let vsat = @n.xbt.{$dev}.nsg13_lv_nmos[vds] - @n.xbt.{$dev}.nsg13_lv_nmos[vdss]
  echo "$dev $&ids $&vov $&vsat"
end
foreach dev xp1 xp1s xp2 xo1 xs1 xsup1
  let ids = @n.xbt.{$dev}.nsg13_lv_pmos[ids]
  let vov = @n.xbt.{$dev}.nsg13_lv_pmos[vgs] - @n.xbt.{$dev}.nsg13_lv_pmos[vth]
  let vsat = @n.xbt.{$dev}.nsg13_lv_pmos[vds] - @n.xbt.{$dev}.nsg13_lv_pmos[vdss]
  echo "$dev $&ids $&vov $&vsat"
end
let gm_unit = @n.xbt.xm1.nsg13_lv_nmos[gm]
print v(vbt) v(xbt.vcn) v(xbt.vbp) v(vreft) v(xbt.start) v(xbt.s1) v(t1) gm_unit

* output gate filter, from a ripple injected at vb_lna of the toggle copy
ac dec 20 1meg 10g
let filter = db(v(xbt.vbo)/v(xbt.vbp))
meas ac f_filter when filter=-3 fall=1
let tau_filter_ns = 1e9/(2*pi*f_filter)
print tau_filter_ns

* short run: forced reference, 1 us ramp, toggle, zero states
tran 0.2n 4u
let n_end = length(time) - 1
let t_end = time[n_end]
let iforce = v.xlr.vm1#branch[n_end]
meas tran i_lna find i(v.xlr.vm1) at=3.9u
meas tran i_vva find i(v.xlr.vm2) at=3.9u
meas tran i_buf find i(v.xlr.vm3) at=3.9u
meas tran i_det find i(v.xlr.vm4) at=3.9u
meas tran vb_lna find v(vbr) at=3.9u
meas tran vref find v(vrefr) at=3.9u
meas tran i_total find i(vforce) at=3.9u
meas tran i_pd avg i(vtog) from=2.5u to=2.95u
meas tran i_04 find i(vl1) at=3.9u
meas tran i_055 find i(vl2) at=3.9u
meas tran i_07 find i(vl3) at=3.9u
meas tran i_085 find i(vl4) at=3.9u

* A start time is the last moment the output is more than 5 % away from the
* forced current, counted from the reference edge. A copy still outside 5 %
* at the end of the run never started, and the window length is printed.
let tref_f = 100n + 0.95u
let tref_t = 3u
let tref_z = 0
let tref_n = 0
foreach copy f t z n
  let err = abs(v.xl{$copy}.vm1#branch - iforce)/iforce
  let bad = err gt 0.05
  let t_last = vecmax(bad*time)
  let i_end = v.xl{$copy}.vm1#branch[n_end]
  let t_ref = tref_{$copy}
  let start_ns = (t_last - t_ref)*1e9
  let window_ns = (t_end - t_ref)*1e9
  if bad[n_end] > 0.5
    echo "copy $copy never started: window $&window_ns ns, current $&i_end"
  else
    echo "copy $copy start $&start_ns ns, current $&i_end"
  end
end

let spread_pct = 100*(i_04 - i_085)/i_055
let ipd_na = -i_pd*1e9
let iforce_ua = iforce*1e6
print iforce_ua ipd_na spread_pct
set iforce = "$&iforce"

* long run: 1 ms ramp, limited by its time step (at least 12000 points)
tran 100n 1.2m
let n_end = length(time) - 1
let t_end = time[n_end]
let err = abs(v.xls.vm1#branch - $iforce)/$iforce
let bad = err gt 0.05
let t_last = vecmax(bad*time)
let t_ref = 100n + 0.95m
let start_ns = (t_last - t_ref)*1e9
let window_ns = (t_end - t_ref)*1e9
let i_end = v.xls.vm1#branch[n_end]
if bad[n_end] > 0.5
  echo "copy s never started: window $&window_ns ns, current $&i_end"
else
  echo "copy s start $&start_ns ns, current $&i_end"
end
let points = length(time)
print points
.endc
.end
