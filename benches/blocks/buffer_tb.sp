* buffer block testbench
.include ../../../benches/blocks/kit_tt.inc
.include ../../../design/buffer.spice

* VVA output level (1.05 V at maximum gain, 0.9 V at minimum, tt). The inputs
* are AC coupled, so the level does not move the operating point.
.param vin=1.05

* timing of the toggle: en falls, the bias current stops with it, the bias
* comes back one rf_delay (125 ns) before en rises again
.param t_off=100n t_bias=2.875u t_on=3u
.csparam t_on={t_on}

vsup vdda 0 {vdd}
ven en 0 pwl(0 {vdd} {t_off} {vdd} {t_off+0.2n} 0 {t_on} 0 {t_on+0.2n} {vdd})

* ib from the bias block, on its own supply so that vsup carries the buffer alone
vbias vbias 0 {vdd}
iib vbias ib dc 50u ac 0 pwl(0 50u {t_off} 50u {t_off+0.2n} 0 {t_bias} 0 {t_bias+10n} 50u)

* VVA outputs, 43 ohm each
vinp srcp 0 dc {vin} ac 0.5
vinn srcn 0 dc {vin} ac 0.5 180
rsp srcp inp 43
rsn srcn inn 43

xbuf vdda 0 inp inn outp outn ib en buffer

* pads and detector input
clp outp 0 300f
cln outn 0 300f
cdp outp 0 50f
cdn outn 0 50f

.options method=gear reltol=1e-4

.control
set num_threads=1

* operating point
op
print v(inp) v(xbuf.gp) v(xbuf.vc) v(outp) v(outn) v(ib) v(xbuf.vg) v(xbuf.dd) v(xbuf.tsp)
echo "device  ids  vgs-vth  vds-vdsat"
foreach dev xfp xtp xswp xrep xstk xcas xdio xdsw
  let ids = @n.xbuf.{$dev}.nsg13_lv_nmos[ids]
  let vov = @n.xbuf.{$dev}.nsg13_lv_nmos[vgs] - @n.xbuf.{$dev}.nsg13_lv_nmos[vth]
  let vsat = @n.xbuf.{$dev}.nsg13_lv_nmos[vds] - @n.xbuf.{$dev}.nsg13_lv_nmos[vdss]
  echo "$dev $&ids $&vov $&vsat"
end
let cgg_fp = @n.xbuf.xfp.nsg13_lv_nmos[cgg]
let cgg_tail = @n.xbuf.xtp.nsg13_lv_nmos[cgg] + @n.xbuf.xtn.nsg13_lv_nmos[cgg]
print cgg_fp cgg_tail

* gain and input capacitance
ac dec 50 1meg 50g
let gain = db(v(outp) - v(outn))
let yin = (v(srcp) - v(inp))/43/v(inp)
let cin = imag(yin)/(2*pi*frequency)
meas ac gain_04g find gain at=0.4g
meas ac gain_1g find gain at=1g
meas ac gain_25g find gain at=2.5g
meas ac cin_1g find cin at=1g
meas ac cin_25g find cin at=2.5g
let gain_3db = gain_1g - 3
meas ac f3db when gain=gain_3db fall=last
meas ac f_highpass when gain=gain_3db rise=1
let tau_coupling_ns = 1e9/(2*pi*f_highpass)
print tau_coupling_ns

* tail gate filter, from a ripple on ib
alter vinp acmag=0
alter vinn acmag=0
alter iib acmag=1u
ac dec 20 1meg 10g
let filter = db(v(xbuf.vg)/v(ib))
meas ac f_filter when filter=-3 fall=1
let tau_filter_ns = 1e9/(2*pi*f_filter)
print tau_filter_ns

* common-mode time constant of the input coupling, which runs through vc
alter iib acmag=0
alter vinp acmag=0.5
alter vinn acmag=0.5
alter vinn acphase=0
ac dec 20 1meg 10g
let common = db(v(outp))
meas ac common_1g find common at=1g
let common_3db = common_1g - 3
meas ac f_common when common=common_3db rise=1
let tau_common_ns = 1e9/(2*pi*f_common)
print tau_common_ns

* idle, power-down and wake
save outp outn vdda ib xbuf.vc xbuf.vg @n.xbuf.xtp.nsg13_lv_nmos[ids] @n.xbuf.xtn.nsg13_lv_nmos[ids] vsup#branch
tran 0.1n 3.4u
meas tran idd avg i(vsup) from=50n to=95n
meas tran itail_p avg @n.xbuf.xtp.nsg13_lv_nmos[ids] from=50n to=95n
meas tran itail_n avg @n.xbuf.xtn.nsg13_lv_nmos[ids] from=50n to=95n
meas tran ipd avg i(vsup) from=2.5u to=2.85u
meas tran vout_final find v(outp) at=3.4u
let err = abs(v(outp) - vout_final)
let late = time gt t_on
let bad = (err gt 0.01) * late
let t_settle = vecmax(bad * time)
let wake_ns = (t_settle - t_on)*1e9
let idd_ma = -idd*1e3
let itail_p_ma = itail_p*1e3
let itail_n_ma = itail_n*1e3
let ipd_ua = -ipd*1e6
print idd_ma itail_p_ma itail_n_ma ipd_ua wake_ns
.endc
.end
