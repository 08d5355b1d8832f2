* mux block testbench
.include ../../../benches/blocks/kit_tt.inc
.include ../../../design/mux.spice

vsup vdda 0 {vdd}

* a distinct level on every input
vi0 in0 0 0.10
vi1 in1 0 0.25
vi2 in2 0 0.40
vi3 in3 0 0.55
vi4 in4 0 0.70
vi5 in5 0 0.85
vi6 in6 0 1.00
vi7 in7 0 1.15

* select code steps every 100 ns, enable drops for the last step
vs0 sel0 0 pwl(0 0 100n 0 100.2n {vdd} 200n {vdd} 200.2n 0 300n 0 300.2n {vdd} 400n {vdd} 400.2n 0 500n 0 500.2n {vdd} 600n {vdd} 600.2n 0 700n 0 700.2n {vdd})
vs1 sel1 0 pwl(0 0 200n 0 200.2n {vdd} 400n {vdd} 400.2n 0 600n 0 600.2n {vdd})
vs2 sel2 0 pwl(0 0 400n 0 400.2n {vdd})
ven en 0 pwl(0 {vdd} 800n {vdd} 800.2n 0)

xmux vdda 0 in0 in1 in2 in3 in4 in5 in6 in7 sel0 sel1 sel2 en test mux
rmeter test 0 10meg
cmeter test 0 10p

.control
set num_threads=1
.options method=gear reltol=1e-4
tran 0.2n 900n
let k = 0
while k < 8
  let t = (k + 1) * 100n - 5n
  meas tran vt find v(test) at=$&t
  let expected = 0.10 + 0.15 * k
  let error_mv = (vt - expected) * 1e3
  echo "select $&k test_v $&vt error_mv $&error_mv"
  let k = k + 1
end
meas tran voff find v(test) at=895n
echo "disabled test_v $&voff"
.endc
.end
