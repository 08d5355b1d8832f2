* LNVGA top: blocks, DC block, damped decoupling, enable inverters

* the LNA and the VVA around their drawn cores
.include lna.spice
.include vva.spice

* enable input buffer, two inverters on vdda
.subckt lnvga_inbuf vdda vss a y
xp1 ab a vdda vdda sg13_lv_pmos w=1u l=0.13u
xn1 ab a vss vss sg13_lv_nmos w=0.5u l=0.13u
xp2 y ab vdda vdda sg13_lv_pmos w=2u l=0.13u       ; drives the block's own inverters
xn2 y ab vss vss sg13_lv_nmos w=1u l=0.13u
.ends lnvga_inbuf

* two-input OR on vdda, quick to rise and slow to fall
* precharge falls as rf_en rises, so the output must ride through the moment
* when both are low. The weak pull-up and cyb hold it high for about 2 ns.
.subckt lnvga_or vdda vss a b y
xp1 mid a vdda vdda sg13_lv_pmos w=0.5u l=1u
xp2 yb b mid vdda sg13_lv_pmos w=0.5u l=1u
xn1 yb a vss vss sg13_lv_nmos w=1u l=0.13u
xn2 yb b vss vss sg13_lv_nmos w=1u l=0.13u
cyb yb vss 20f                                     ; wire and gate estimate with margin
xp3 y yb vdda vdda sg13_lv_pmos w=2u l=0.13u       ; drives the block's own inverters
xn3 y yb vss vss sg13_lv_nmos w=1u l=0.13u
.ends lnvga_or

* Bottom-plate estimates: cap_cmim models no plate capacitance, so each plate
* gets 7.6 aF/um2 and 27.5 aF/um of edge to substrate over the MIM plus its
* 0.6 um Metal5 surround. The area figure scales the SG13G2 process
* specification's Metal1 value (section 2.17) by the oxide below Metal5
* (section 2.16), and the edge figure is the kit's extraction rule for Metal5.

* decoupling cell, 15 pF with its damping resistor
* The plate sits on the damping node, where its capacitance is shunted by 24 ohm.
.subckt lnvga_decap top vss
xc top mid cap_cmim w=100u l=100u
xr mid vss vss rppd w=10u l=0.75u                  ; about 24 ohm, eight in parallel give 3 ohm
cbp mid vss 89f                                    ; bottom-plate estimate, 101.2 x 101.2 um
.ends lnvga_decap

* input network: series coil and DC block from the pad to X
* The coil and the pad capacitance with the capacitance at X form a pi
* section, which holds S11 at 2.5 GHz. The DC block's plate sits on the coil
* side, away from X, which feeds M3 and M2B.
.subckt lnvga_input pad x vss
xl pad mid coil l=1.2n                             ; S11 -11 dB at ss_hot and 2.5 GHz
xc x mid cap_cmim w=115u l=116u                    ; 20 pF, 20 ohm at 402 MHz
cbp mid vss 116f                                   ; bottom-plate estimate, 116.2 x 117.2 um
.ends lnvga_input

.subckt lnvga rf_in out_p out_n vctrl test vdda vddd vss bias_en rf_en precharge det_en mux_en mux_sel0 mux_sel1 mux_sel2

* logic inputs
xib vdda vss bias_en bias_on lnvga_inbuf
xir vdda vss rf_en rf_on lnvga_inbuf
xip vdda vss precharge pre_on lnvga_inbuf
xid vdda vss det_en det_on lnvga_inbuf
xim vdda vss mux_en mux_on lnvga_inbuf
xis0 vdda vss mux_sel0 sel0 lnvga_inbuf
xis1 vdda vss mux_sel1 sel1 lnvga_inbuf
xis2 vdda vss mux_sel2 sel2 lnvga_inbuf

* LNA and bias outputs run from precharge on, so lna_out has settled at rf_en
* The OR takes the pins, as rf_on rises slowly under the switches it drives.
xor vdda vss rf_en precharge run_on lnvga_or

* input coil and DC block
xin rf_in x vss lnvga_input

* signal path
xbias vdda vss bias_on run_on rf_on det_on ib_lna ib_vva ib_buf ib_det vb_keep vb_lna vref bias
xlna vdda vss x lna_out ib_lna vb_lna run_on boost boost lna
xvva vdda vss lna_out vctrl ib_vva vb_keep vout_p vout_n rf_on pre_on vva
xbuf vdda vss vout_p vout_n out_p out_n ib_buf rf_on buffer

* test path
xdet vdda vss out_p out_n det det_ref ib_det det_on detector
xrx x x_sense vss rppd w=0.5u l=20u                 ; 10 k keeps the mux off node X
xrcp vout_p vcm vss rppd w=0.5u l=20u
xrcn vout_n vcm vss rppd w=0.5u l=20u
xrh1 vdda vhalf vss rppd w=0.5u l=200u              ; 100 k divider for vdda/2
xrh2 vhalf vh_sw vss rppd w=0.5u l=200u
xmh vh_sw mux_on vss vss sg13_lv_nmos w=1u l=0.13u  ; divider off with the mux
xmux vdda vss det det_ref vref vctrl x_sense vcm vss vhalf sel0 sel1 sel2 mux_on test mux

* supply decoupling
xd1 vdda vss lnvga_decap
xd2 vdda vss lnvga_decap
xd3 vdda vss lnvga_decap
xd4 vdda vss lnvga_decap
xd5 vdda vss lnvga_decap
xd6 vdda vss lnvga_decap
xd7 vdda vss lnvga_decap
xd8 vdda vss lnvga_decap
xdd1 vddd vss lnvga_decap

* wire estimates
cw1 x vss 30f          ; wire estimate, pad to LNA
cw2 lna_out vss 20f    ; wire estimate
cw3 vout_p vss 20f     ; wire estimate
cw4 vout_n vss 20f     ; wire estimate
cw5 out_p vss 30f      ; wire estimate, to pad
cw6 out_n vss 30f      ; wire estimate, to pad

.ends lnvga
