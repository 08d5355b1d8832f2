* vva: balun A minus balun B, steered by vctrl, into shared loads
* The drawn core (vva_core.spice) holds both baluns, their bias, the steering
* and the loads. The input coupling capacitor and the decoupling of the
* AC-ground node vb stay outside it. keep is vb itself, where the bias block's
* standby keeper current lands.

.subckt vva vdda vss in vctrl ib keep outp outn en precharge
xcore vdda vss in_ac vctrl ib outp outn en precharge keep vva_core
* The coupling capacitor's bottom plate sits on lna_out, which R_d2 holds
* low, and gets 7.6 aF/um2 and 27.5 aF/um of edge to substrate (lnvga.spice).
XCC in_ac in cap_cmim w=49u l=49u ; 3.6 pF against 0.75 pF of gates
CBP in vss 25f ; bottom-plate estimate, 50.2 x 50.2 um
XCVB keep vss cap_cmim w=115u l=116u ; 20 pF, 20 ohm at 402 MHz, keeps the vb source's noise off M5 and M6
.ends vva
