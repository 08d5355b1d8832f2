* lna: gm-boosted common-gate match with noise-cancelling CS path
* The drawn core (lna_core.spice) holds the transistors and resistors. The
* coils, the coupling capacitors and the decoupling stay outside it, as they
* would be placed around the core on the chip.

.subckt lna vdda vss x out ib vb en boost gate
xcore vdda vss x out ib vb en boost gate pbias pk1 drain1 g3 r3 vc g2b g2a pk2 pk3 lna_core

* decoupling
xcpb pbias vdda cap_cmim w=36.5u l=36.5u ; 2 pF, 5 ns with the PMOS reference diode
xc3 r3 vss cap_cmim w=74u l=74u ; 8.2 pF, 6 ns with R_3, small to settle fast
xcvc vc vss cap_cmim w=39.3u l=39.3u ; 2.3 pF, 13 ns with the cascode gate replica

* coupling capacitors
xc3in x g3 cap_cmim w=25.8u l=25.8u ; 1 pF, ten times M3's input
xc2b x g2b cap_cmim w=81.6u l=81.6u ; 10 pF, eleven times M2B's input
xc2a drain1 g2a cap_cmim w=36.5u l=36.5u ; 2 pF, fifteen times M2A's input

* coils
xld1 vdda pk1 coil l=16n ; peaks the CG drain against M2A and the boost pole
xld2 pk2 pk3 coil l=7.5n ; shunt peaking against the VVA input, holds the gain at ss_hot
.ends lna
