* vva_core: the drawn part of the VVA, balun A (fixed) minus balun B (vctrl)
* into shared loads. The input coupling capacitor and the decoupling on vb sit
* around it in vva.spice.

* One active balun with its auxiliary crossed pair. M4 = M6 and M5 = M7, and all
* four gates sit at the same DC level, so the two pairs split their tails alike.
.subckt vva_balun vdda vss in ac_ground outp outn tail_bias en

* input pair, negative output
XM4 outn in tail4 vss sg13_lv_nmos w=224u l=0.13u ng=56         $ gm/Id 15 at 1.4 mA, gate load against gain
XM5 vdda ac_ground tail4 vss sg13_lv_nmos w=336u l=0.13u ng=84  $ 1.5 x M4, gm5 well above tail conductance
XM8 tail4 tail_bias tail_source vss sg13_lv_nmos w=700u l=0.7u ng=70  $ 70 x MNA, overdrive 0.15 V at tt

* crossed pair, positive output
XM6 outp ac_ground tail6 vss sg13_lv_nmos w=224u l=0.13u ng=56  $ equal to M4
XM7 vdda in tail6 vss sg13_lv_nmos w=336u l=0.13u ng=84         $ equal to M5
XM9 tail6 tail_bias tail_source vss sg13_lv_nmos w=700u l=0.7u ng=70  $ equal to M8

* tail switch
* The long tails leak about 1 uA each at ff, 85 C with their gates at 0 V. The
* minimum-length switch stops that and costs 8 mV, which the replica and the
* tail diodes copy.
XMS tail_source en vss vss sg13_lv_nmos w=800u l=0.13u ng=160   $ 0.8 ohm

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
* MN0 and MN1 sit under equal cascodes whose gates XRB lifts above theirs, so
* both see the same V_DS. A plain diode left MN1 at the pgate level, which
* follows vdda, and the copy ran 4 to 18 percent high.
XMN0 mirror_in mirror_gate vss vss sg13_lv_nmos w=10u l=1u ng=2  $ 50 uA
XMC0 mirror_gate ib mirror_in vss sg13_lv_nmos w=20u l=0.5u ng=4  $ low V_GS, MN0 keeps its V_DS
XRB ib mirror_gate vss rppd w=0.5u l=8.3u b=0                   $ 4.4 k, cascode gates 0.22 V above MN0
XMD0 ib enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMN1 mirror_out mirror_gate vss vss sg13_lv_nmos w=10.8u l=1u ng=2  $ 54 uA, balun A at 7.8 mA
XMC1 pgate ib mirror_out vss sg13_lv_nmos w=21.6u l=0.5u ng=4   $ 1.08 x MC0
* MR0 repeats MRA, so MP0 sees MPA's V_DS at 1.08 V. At 1.2 V and above it is
* a closed switch.
XMP0 p0_drain pgate vdp vdp sg13_lv_pmos w=75u l=0.5u ng=25    $ weak inversion for XMP1 headroom
XMR0 pgate vrefp p0_drain vdda sg13_lv_pmos w=100u l=0.5u ng=10  $ equal to MRA
XMP1 vb pgate vdp vdp sg13_lv_pmos w=450u l=0.5u ng=150        $ 6 x MP0, vb source 1.1 k

* replica of M4 and M5 over their tail and switch, sets the AC-ground level
XMR vb vb replica_tail vss sg13_lv_nmos w=48u l=0.13u ng=12     $ same density as M4
XRT replica_tail replica_switch vss rppd w=2u l=6.3u b=0        $ 0.85 k, tail voltage 0.3 V
XMRS replica_switch en vss vss sg13_lv_nmos w=32u l=0.13u ng=8  $ MS scaled to the replica current
XMDV vb enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* input bias, shared by both baluns (the coupling capacitor is in vva.spice)
XRG in_ac vb vss rppd w=0.5u l=2.2u b=0                         $ 1.25 k, high-pass corner 19 MHz

* loads shared by both baluns
XRLP vdda outp vss rppd w=12u l=3.65u b=0                       $ 85 ohm, load noise below the pairs'
XRLN vdda outn vss rppd w=12u l=3.65u b=0                       $ 85 ohm

* balun A, tails from a fixed copy
* MRA repeats MRF fully on, so that MPA and MPT see the same V_DS near the null.
XMPA mpa_drain pgate vdp vdp sg13_lv_pmos w=75u l=0.5u ng=25    $ equal to MP0
XMRA tail_a vrefp mpa_drain vdda sg13_lv_pmos w=100u l=0.5u ng=10 $ equal to MRF
* The cascode holds the diode's drain at the tails' V_DS (vb less one M4 V_GS).
* As a plain diode at V_DS = V_GS it took 3 to 9 percent too much of the copy.
XMNA diode_a tail_a tail_a_source vss sg13_lv_nmos w=10u l=0.7u ng=1  $ one tail finger
XMCA tail_a vb diode_a vss sg13_lv_nmos w=16u l=0.13u ng=4      $ M4 density, diode at the tail V_DS
XMSA tail_a_source en vss vss sg13_lv_nmos w=5.7u l=0.13u ng=1  $ MS scaled to one tail finger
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
XMNB diode_b tail_b tail_b_source vss sg13_lv_nmos w=10u l=0.7u ng=1  $ equal to MNA
XMCB tail_b vb diode_b vss sg13_lv_nmos w=16u l=0.13u ng=4      $ equal to MCA
XMSB tail_b_source en vss vss sg13_lv_nmos w=5.7u l=0.13u ng=1   $ equal to MSA
XMDB tail_b enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

.ends vva_core
