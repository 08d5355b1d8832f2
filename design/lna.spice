* lna: gm-boosted common-gate match with noise-cancelling CS path
* The drawn core (lna_core.spice) holds the transistors and resistors. The
* coils, the coupling capacitors and the decoupling stay outside it, as they
* would be placed around the core on the chip.

.subckt lna vdda vss x out ib vb en boost gate
xcore vdda vss x out ib vb en boost gate pbias pk1 drain1 g3 r3 vc g2b g2a pk2 pk3 lna_core

* Bottom-plate estimates: cap_cmim models no plate capacitance, so each plate
* gets 7.6 aF/um2 and 27.5 aF/um of edge to substrate over the MIM plus its
* 0.6 um Metal5 surround (the figures are explained in lnvga.spice). Each
* plate sits on the lower-impedance side, so the gate side keeps the top plate.

* decoupling, plates on vdda and vss
xcpb pbias vdda cap_cmim w=36.5u l=36.5u ; 2 pF, 5 ns with the PMOS reference diode
xc3 r3 vss cap_cmim w=74u l=74u ; 8.2 pF, 6 ns with R_3, small to settle fast
xcvc vc vss cap_cmim w=39.3u l=39.3u ; 2.3 pF, 13 ns with the cascode gate replica
cbp_pb vdda vss 15f ; bottom-plate estimate, 37.7 x 37.7 um

* coupling capacitors, plates on X and the CG drain
xc3in g3 x cap_cmim w=25.8u l=25.8u ; 1 pF, ten times M3's input
xc2b g2b x cap_cmim w=81.6u l=81.6u ; 10 pF, eleven times M2B's input
xc2a g2a drain1 cap_cmim w=36.5u l=36.5u ; 2 pF, fifteen times M2A's input
cbp_3in x vss 8.5f ; bottom-plate estimate, 27 x 27 um
cbp_2b x vss 61f ; bottom-plate estimate, 82.8 x 82.8 um
cbp_2a drain1 vss 15f ; bottom-plate estimate, 37.7 x 37.7 um

* coils
xld1 vdda pk1 coil l=16n ; peaks the CG drain against M2A and the boost pole
xld2 pk2 pk3 coil l=7.5n ; shunt peaking against the VVA input, holds the gain at ss_hot
.ends lna
