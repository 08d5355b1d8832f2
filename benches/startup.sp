LNVGA startup: bias start against a forced start, 1 us and 1 ms vdda ramps and an en toggle
.include ../design/bias.spice

.param ramp_start=100n t_off=1u t_on=3u

* every copy has its own supply and ground return through bond wires
.subckt startup_supply vdda vss vsrc
lbond vsrc mid 1n
rbond mid vdda 0.2
lbond_g vss mid_g 0.3n
rbond_g mid_g 0 0.1
.ends startup_supply

* each output ends in the diode of its receiving block, the first through an ammeter;
* every output's own enable follows the bias block's
.subckt startup_loads ib_lna ib_vva ib_buf ib_det keep vss
vm1 ib_lna d1 0
xd1 d1 d1 vss vss sg13_lv_nmos w=4u l=1u ng=1
xd2 ib_vva ib_vva vss vss sg13_lv_nmos w=4u l=1u ng=1
xd3 ib_buf ib_buf vss vss sg13_lv_nmos w=4u l=1u ng=1
xd4 ib_det ib_det vss vss sg13_lv_nmos w=4u l=1u ng=1
xd5 keep keep vss vss sg13_lv_nmos w=1u l=1u ng=1
.ends startup_loads

* Forced start: the start-up device is disabled in .control and the loop is
* held at zero by .ic, then a 60 uA pulse into vb_lna starts it and is removed.
vforce srcr 0 {vdd}
xsr vddr gndr srcr startup_supply
xbr vddr gndr vddr vddr vddr vddr r1 r2 r3 r4 kr vbr vrefr bias
xlr r1 r2 r3 r4 kr gndr startup_loads
ikick 0 vbr pwl(0 0 100n 0 105n 60u 300n 60u 320n 0)

* 1 us ramp, en with vdda
vfast srcf 0 pwl(0 0 {ramp_start} 0 {ramp_start+1u} {vdd})
xsf vddf gndf srcf startup_supply
xbf vddf gndf vddf vddf vddf vddf f1 f2 f3 f4 kf vbf vreff bias
xlf f1 f2 f3 f4 kf gndf startup_loads

* 1 ms ramp, en with vdda
vslow srcs 0 pwl(0 0 {ramp_start} 0 {ramp_start+1m} {vdd})
xss vdds gnds srcs startup_supply
xbs vdds gnds vdds vdds vdds vdds s1 s2 s3 s4 ks vbs vrefs bias
xls s1 s2 s3 s4 ks gnds startup_loads

* en toggle with vdda up, 200 ps edges
vtog srct 0 {vdd}
xst vddt gndt srct startup_supply
ven ent 0 pwl(0 {vdd} {t_off} {vdd} {t_off+0.2n} 0 {t_on} 0 {t_on+0.2n} {vdd})
xbt vddt gndt ent ent ent ent t1 t2 t3 t4 kt vbt vreft bias
xlt t1 t2 t3 t4 kt gndt startup_loads

* loop held at zero with its start-up active
vzero srcz 0 {vdd}
xsz vddz gndz srcz startup_supply
xbz vddz gndz vddz vddz vddz vddz z1 z2 z3 z4 kz vbz vrefz bias
xlz z1 z2 z3 z4 kz gndz startup_loads
.ic v(vbr)=0 v(xbr.vbp)={vdd} v(vbz)=0 v(xbz.vbp)={vdd}

.control
set num_threads=1
alter @n.xbr.xsu.nsg13_lv_nmos[delvto]=3
let start_f = 0
let start_t = 0
let start_z = 0
let start_slow = 0

* A start time is the last moment the output is more than 5 % from the forced
* current, counted from vdda at 95 % or from the en edge, and never below 0.
* A copy still outside 5 % at the end never started: its figure is the window.
tran 0.2n 4u
let n_end = length(time) - 1
let iforce = v.xlr.vm1#branch[n_end]
let iforce_ua = iforce * 1e6
echo "forced_ua = $&iforce_ua"
set iforce = "$&iforce"
let tref_f = 100n + 0.95u
let tref_t = 3u
let tref_z = 0
foreach copy f t z
  let err = abs(v.xl{$copy}.vm1#branch - iforce) / iforce
  let bad = err gt 0.05
  let t_ref = tref_{$copy}
  let value = max(0, (vecmax(bad * time) - t_ref) * 1e9)
  if bad[n_end] > 0.5
    let value = (time[n_end] - t_ref) * 1e9
    echo "copy $copy never started"
  end
  let start_{$copy} = value
end

tran 100n 1.2m
let n_end = length(time) - 1
let err = abs(v.xls.vm1#branch - $iforce) / $iforce
let bad = err gt 0.05
let t_ref = 100n + 0.95m
let start_slow = max(0, (vecmax(bad * time) - t_ref) * 1e9)
if bad[n_end] > 0.5
  let start_slow = (time[n_end] - t_ref) * 1e9
  echo "copy s never started"
end

echo "start_ramp_1us_ns = $&start_f"
echo "start_ramp_1ms_ns = $&start_slow"
echo "start_toggle_ns = $&start_t"
echo "start_from_zero_ns = $&start_z"
let start_ns = max(max(start_f, start_slow), start_t)
echo "start_ns = $&start_ns"
.endc
.end
