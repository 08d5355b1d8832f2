* detector block testbench
.include ../../../benches/blocks/kit_tt.inc
.include ../../../design/detector.spice

vsup vdda 0 {vdd}
ven en 0 {vdd}
ibias vdda ib 50u

* buffer outputs: 0.5 V common mode, differential 1 GHz tone stepped in amplitude
.param amp=0.02
vinp inp 0 dc 0.5 sin(0.5 {amp/2} 1G)
vinn inn 0 dc 0.5 sin(0.5 {-amp/2} 1G)

xdet vdda 0 inp inn det ref ib en detector
rmeter det 0 10meg

.control
set num_threads=1
.options method=gear reltol=1e-4
foreach a 0 0.02 0.05 0.1 0.2 0.4
  alterparam amp = $a
  reset
  tran 20p 150n
  meas tran vdet avg v(det) from=100n to=150n
  meas tran vref avg v(ref) from=100n to=150n
  let dv_mv = (vdet - vref) * 1e3
  echo "amplitude_v $a det_minus_ref_mv $&dv_mv ref_v $&vref"
end
.endc
.end
