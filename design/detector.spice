* square-law envelope detector with matched reference pair

.subckt detector vdda vss inp inn det ref ib en

* enable inverter
xmen_p enb en vdda vdda sg13_lv_pmos w=0.5u l=0.13u
xmen_n enb en vss vss sg13_lv_nmos w=0.3u l=0.13u

* ib termination, off when enb high
xmbias ib ib nbs vss sg13_lv_nmos w=4u l=1u       ; matches the bias reference unit
xmbsw nbs en vss vss sg13_lv_nmos w=2u l=0.13u     ; low drop in series with the diode
xmbclr ib enb vss vss sg13_lv_nmos w=0.3u l=0.13u  ; holds tail gates low when off

* gate bias from vdda through large resistors, no DC current
xrgp inp_g vdda vss rppd w=0.5u l=40u              ; 20 k with 0.5 pF gives 10 ns
xrgn inn_g vdda vss rppd w=0.5u l=40u
xrgr ref_g vdda vss rppd w=0.5u l=40u

* AC coupling from the buffer outputs
* The bottom plates sit on the buffer outputs, at 7.6 aF/um2 and 27.5 aF/um
* of edge to substrate (lnvga.spice). The filter capacitors have theirs on vss.
xcinp inp_g inp cap_cmim w=18u l=18u                ; about 0.5 pF
xcinn inn_g inn cap_cmim w=18u l=18u
cbpp inp vss 4.9f                                   ; bottom-plate estimate, 19.2 x 19.2 um
cbpn inn vss 4.9f                                   ; bottom-plate estimate

* detecting pair, sources tied, so the common node drops with the square of the input
xm1 vdda inp_g sdet vss sg13_lv_nmos w=5u l=0.5u    ; long L keeps the square law
xm2 vdda inn_g sdet vss sg13_lv_nmos w=5u l=0.5u
xmt1 sdet ib st1 vss sg13_lv_nmos w=4u l=1u         ; 50 uA tail, 1:1 with ib
xms1 st1 en vss vss sg13_lv_nmos w=2u l=0.13u       ; min-L off switch

* reference pair, same sizes, no signal
xm3 vdda ref_g sref vss sg13_lv_nmos w=5u l=0.5u
xm4 vdda ref_g sref vss sg13_lv_nmos w=5u l=0.5u
xmt2 sref ib st2 vss sg13_lv_nmos w=4u l=1u
xms2 st2 en vss vss sg13_lv_nmos w=2u l=0.13u

* output filters
xrfd sdet det vss rppd w=0.5u l=40u                 ; 20 k, tau 10 ns with 0.5 pF
xcfd det vss cap_cmim w=18u l=18u
xrfr sref ref vss rppd w=0.5u l=40u
xcfr ref vss cap_cmim w=18u l=18u

cw1 sdet vss 10f  ; wire estimate
cw2 sref vss 10f  ; wire estimate

.ends detector
