* vva: balun A (fixed) minus balun B (vctrl) into shared loads
* The drawn core (vva_core.spice) holds both baluns, their bias and the loads.
* The input coupling capacitor and the decoupling of the AC-ground node vb
* stay outside it.

.subckt vva vdda vss in vctrl ib outp outn en
xcore vdda vss in_ac vctrl ib outp outn en vb vva_core
XCC in in_ac cap_cmim w=49u l=49u ; 3.6 pF against 0.75 pF of gates
XCVB vb vss cap_cmim w=38u l=38u ; 2.2 pF, tau 11 ns with XRG and XCC
.ends vva
