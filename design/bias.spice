* bias: constant-gm beta multiplier with start-up, power-down and 50 uA outputs

.subckt bias vdda vss en run rf det ib_lna ib_vva ib_buf ib_det keep vb_lna vref

* enable complement
xinvp enb en vdda vdda sg13_lv_pmos w=0.3u l=0.13u ng=1    $ minimum inverter
xinvn1 enb en invm vss sg13_lv_nmos w=0.3u l=0.13u ng=1    $ stacked pull-down
xinvn2 invm en vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1    $ stacked pull-down

* output enables
* Each output is switched at its own mirror by the enable of the block it
* feeds, so a block that sleeps through standby draws nothing.
xrunp runb run vdda vdda sg13_lv_pmos w=0.3u l=0.13u ng=1
xrunn runb run vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xrfp rfb rf vdda vdda sg13_lv_pmos w=0.3u l=0.13u ng=1
xrfn rfb rf vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xdetp detb det vdda vdda sg13_lv_pmos w=0.3u l=0.13u ng=1
xdetn detb det vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1

* beta multiplier, K = 4
* The unit is one M2B finger at M2B's current density, so the loop holds the
* g_m of the signal devices times rppd rather than a strong-inversion g_m.
* Both sides are cascoded from vcn, I times R_c above the unit's gate, so the
* short devices see equal drain voltages and the current does not follow vdda.
* vb_lna is the unit's gate and vref the resistor voltage for the test mux.
xm1 m1d vb_lna vss vss sg13_lv_nmos w=4u l=0.13u ng=1      $ reference unit
xc1 vb_lna vcn m1d vss sg13_lv_nmos w=16u l=0.13u ng=4     $ wide, low V_GS leaves xm1 its V_DS
xrc vcn vb_lna vss rppd w=1u l=14u b=0                      $ 3.7 k, unit drain near 0.25 V
xm2 m2d vb_lna vref vss sg13_lv_nmos w=16u l=0.13u ng=4    $ four units
xc2 m2c vcn m2d vss sg13_lv_nmos w=16u l=0.13u ng=4        $ equal to xc1
xm2s vbp en m2c vss sg13_lv_nmos w=8u l=0.13u ng=2         $ off switch
xr1 vref vss vss rppd w=1u l=5.65u b=0                      $ 1.5 k, 50 uA at tt
xp1 p1d vbp vdda vdda sg13_lv_pmos w=24u l=1u ng=6          $ same as outputs
xp1s vcn enb p1d vdda sg13_lv_pmos w=16u l=0.13u ng=4       $ same switch as outputs
xp2 vbp vbp vdda vdda sg13_lv_pmos w=24u l=1u ng=6          $ same as outputs

* start-up
* xsu conducts only while vb_lna is low. Once the loop runs, start sits near 0 V, below xsu's source.
* The trip device is a short unit copy, so it follows vb_lna over the corners.
xsup1 start enb sup vdda sg13_lv_pmos w=0.15u l=1.5u ng=1   $ about 2 uA pull-up, two in series
xsup2 sup enb vdda vdda sg13_lv_pmos w=0.15u l=1.5u ng=1   $ as xsup1
xsdn start vb_lna vss vss sg13_lv_nmos w=1u l=0.13u ng=1    $ a quarter unit, trips near final vb_lna
xsoff start enb vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1   $ minimum, static only
xsus vbp en sud vss sg13_lv_nmos w=2u l=0.13u ng=1          $ off switch for the kick path
xsu sud start vb_lna vss sg13_lv_nmos w=2u l=0.13u ng=1     $ strong kick into the loop

* power-down clamps
xoffn vb_lna enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1   $ small, static only
xoffp vbp en vdda vdda sg13_lv_pmos w=0.5u l=0.13u ng=1     $ small, static only

* output gate filter
xrfo vbp vbo vss rppd w=0.5u l=14.2u b=0                    $ 7.5 k, 6 ns with the output gates

* outputs
* The PMOS are 24u/1u rather than 16u/1.5u at the same gate area, so vbp sits
* high enough to keep xc2 saturated at 1.08 V and 85 C.
xo1 s1 vbo vdda vdda sg13_lv_pmos w=24u l=1u ng=6           $ 1 um L for output resistance
xs1 ib_lna runb s1 vdda sg13_lv_pmos w=16u l=0.13u ng=4      $ keeps headroom for xo
xo2 s2 vbo vdda vdda sg13_lv_pmos w=24u l=1u ng=6           $ 1 um L for output resistance
xs2 ib_vva runb s2 vdda sg13_lv_pmos w=16u l=0.13u ng=4      $ keeps headroom for xo
xo3 s3 vbo vdda vdda sg13_lv_pmos w=24u l=1u ng=6           $ 1 um L for output resistance
xs3 ib_buf rfb s3 vdda sg13_lv_pmos w=16u l=0.13u ng=4      $ keeps headroom for xo
xo4 s4 vbo vdda vdda sg13_lv_pmos w=24u l=1u ng=6           $ 1 um L for output resistance
xs4 ib_det detb s4 vdda sg13_lv_pmos w=16u l=0.13u ng=4      $ keeps headroom for xo
xo5 s5 vbo vdda vdda sg13_lv_pmos w=4.8u l=1u ng=1          $ a fifth of xo, 10 uA for the vb keeper
xs5 keep enb s5 vdda sg13_lv_pmos w=3.2u l=0.13u ng=1       $ on whenever the bias runs

* routing to the other blocks
cw1 ib_lna vss 50f                                          $ wire estimate
cw2 ib_vva vss 50f                                          $ wire estimate
cw3 ib_buf vss 50f                                          $ wire estimate
cw4 ib_det vss 50f                                          $ wire estimate
cw8 keep vss 50f                                            $ wire estimate
cw5 vb_lna vss 50f                                          $ wire estimate
cw6 vref vss 20f                                            $ wire estimate
cw7 vcn vss 20f                                             $ wire estimate

.ends bias
