* vva_core: the drawn part of the VVA, balun A (fixed) minus balun B (vctrl)
* into shared loads. The input coupling capacitor and the decoupling on vb sit
* around it in vva.spice.

* One active balun with its auxiliary crossed pair. M4 = M6 and M5 = M7, and all
* four gates sit at the same DC level, so the two pairs split their tails alike.
.subckt vva_balun vdda vss in ac_ground outp outn tail_bias en

* input pair, negative output
XM4 outn in tail4 vss sg13_lv_nmos w=224u l=0.13u ng=56         $ gm/Id 15 at 1.4 mA, gate load against gain
XM5 vdda ac_ground tail4 vss sg13_lv_nmos w=336u l=0.13u ng=84  $ 1.5 x M4, gm5 well above tail conductance
XM8 tail4 tail_bias tail_source vss sg13_lv_nmos w=350u l=0.5u ng=70  $ 70 x bias unit, Vdsat 0.18 V

* crossed pair, positive output
XM6 outp ac_ground tail6 vss sg13_lv_nmos w=224u l=0.13u ng=56  $ equal to M4
XM7 vdda in tail6 vss sg13_lv_nmos w=336u l=0.13u ng=84         $ equal to M5
XM9 tail6 tail_bias tail_source vss sg13_lv_nmos w=350u l=0.5u ng=70  $ equal to M8

* tail switch
* The long tails leak about 1 uA each at ff, 85 C with their gates at 0 V. The
* minimum-length switch stops that and costs 13 mV, which the replica and the
* tail diodes copy.
XMS tail_source en vss vss sg13_lv_nmos w=400u l=0.13u ng=80    $ 1.6 ohm

Cwtail4 tail4 vss 10f    $ wire estimate
Cwtail6 tail6 vss 10f    $ wire estimate

.ends vva_balun

.subckt vva_core vdda vss in_ac vctrl ib outp outn en vb

* enable inverter
XMPI enb en vdda vdda sg13_lv_pmos w=0.5u l=0.13u ng=1
XMNI1 enb en inverter_mid vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMNI2 inverter_mid en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* PMOS mirror header
XMPH vdp enb vdda vdda sg13_lv_pmos w=80u l=0.13u ng=40        $ 15 mV at 0.5 mA
XMPU pgate en vdp vdp sg13_lv_pmos w=0.5u l=0.13u ng=1         $ holds the mirror off

* bias input and PMOS mirror
XMN0 ib ib vss vss sg13_lv_nmos w=10u l=1u ng=2                $ 50 uA
XMD0 ib enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMN1 pgate ib vss vss sg13_lv_nmos w=10u l=1u ng=2             $ equal to MN0
XMP0 pgate pgate vdp vdp sg13_lv_pmos w=75u l=0.5u ng=25       $ 50 uA, weak inversion for XMP1 headroom
XMP1 vb pgate vdp vdp sg13_lv_pmos w=450u l=0.5u ng=150        $ 300 uA, vb source 1.1 k

* replica of M4 and M5 over their tail and switch, sets the AC-ground level
XMR vb vb replica_tail vss sg13_lv_nmos w=48u l=0.13u ng=12     $ same density as M4 at 300 uA
XRT replica_tail replica_switch vss rppd w=2u l=6.3u b=0        $ 0.85 k, tail voltage 0.28 V
XMRS replica_switch en vss vss sg13_lv_nmos w=16u l=0.13u ng=4  $ MS scaled to 300 uA
XMDV vb enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
Cwvb vb vss 20f                                                 $ wire estimate

* input bias, shared by both baluns (the coupling capacitor is in vva.spice)
XRG in_ac vb vss rppd w=0.5u l=2.2u b=0                         $ 1.25 k, high-pass corner 19 MHz
Cwin in_ac vss 20f                                              $ wire estimate

* loads shared by both baluns
XRLP vdda outp vss rppd w=12u l=2.5u b=0                        $ 60 ohm
XRLN vdda outn vss rppd w=12u l=2.5u b=0                        $ 60 ohm
Cwoutp outp vss 15f                                             $ wire estimate
Cwoutn outn vss 15f                                             $ wire estimate

* balun A, tails from a fixed copy
* MRA repeats MRF fully on, so that MPA and MPT see the same V_DS near the null.
XMPA mpa_drain pgate vdp vdp sg13_lv_pmos w=75u l=0.5u ng=25    $ 50 uA, equal to MP0
XMRA tail_a vrefp mpa_drain vdda sg13_lv_pmos w=100u l=0.5u ng=10 $ equal to MRF
XMNA tail_a tail_a tail_a_source vss sg13_lv_nmos w=5u l=0.5u ng=1  $ one tail finger
XMSA tail_a_source en vss vss sg13_lv_nmos w=2.85u l=0.13u ng=1  $ MS scaled to one tail finger
XMDA tail_a enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XBA vdda vss in_ac vb outp outn tail_a en vva_balun

* balun B, outputs crossed
XBB vdda vss in_ac vb outn outp tail_b en vva_balun

* control divider, halves vctrl for the steering pair
XRD1 vctrl vctrl_half vss rppd w=0.5u l=190u b=0                $ 100 k
XRD2 vctrl_half divider_low vss rppd w=0.5u l=190u b=0          $ 100 k
XMDS divider_low en vss vss sg13_lv_nmos w=2u l=0.13u ng=1      $ R_on below 1 percent of XRD2

* steering reference
* vrefp is a fixed fraction of the supply rather than I x R, because the bias
* current times rppd moves by -30 to +45 percent over the corners and carried
* v_null to 0.99 V at ff, 85 C.
XRR1 vdp vrefp vss rppd w=0.5u l=316u b=0                      $ 160 k
XRR2 vrefp reference_low vss rppd w=0.5u l=78u b=0              $ 40 k, vrefp 0.2 x vdda
XMRS2 reference_low en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* steering pair, weak inversion
* The pair moves 99 percent of its tail over 0.4 V of vctrl_half, so f runs from
* 0 at vctrl = 0 to 1 near 0.9 V. Its well sits at vdda for more V_DS on MRF.
XMPT steer pgate vdp vdp sg13_lv_pmos w=81u l=0.5u ng=27        $ 1.08 x MPA
XMC vss vctrl_half steer vdda sg13_lv_pmos w=100u l=0.5u ng=10  $ 0.5 uA/um at full tail
XMRF tail_b vrefp steer vdda sg13_lv_pmos w=100u l=0.5u ng=10   $ equal to MC

* balun B tail reference
XMNB tail_b tail_b tail_b_source vss sg13_lv_nmos w=5u l=0.5u ng=1  $ equal to MNA
XMSB tail_b_source en vss vss sg13_lv_nmos w=2.85u l=0.13u ng=1  $ equal to MSA
XMDB tail_b enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

.ends vva_core
