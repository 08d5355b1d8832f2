* vva_core: balun A minus balun B into shared loads, one tail current steered between them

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

.subckt vva_core vdda vss in_ac vctrl ib outp outn en precharge vb

* run = en or precharge
* The bias side of the VVA (mirrors, steering, vb) runs from precharge on, so
* that it has settled when en starts the balun tails. precharge falls as en
* rises, and en rises slowly under the tail switches, so runb has a weak
* pull-up that rides through the gap.
XMPO1 run_mid en vdda vdda sg13_lv_pmos w=0.5u l=2u ng=1
XMPO2 runb precharge run_mid vdda sg13_lv_pmos w=0.5u l=2u ng=1
XMNO1 runb en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMNO2 runb precharge vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMPR run runb vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1
XMNR run runb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* precharge complement
XMPP prechargeb precharge vdda vdda sg13_lv_pmos w=0.5u l=0.13u ng=1
XMNP prechargeb precharge vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* PMOS mirror header
XMPH vdp runb vdda vdda sg13_lv_pmos w=80u l=0.13u ng=40       $ 15 mV at 0.9 mA
XMPU pgate run vdp vdp sg13_lv_pmos w=0.5u l=0.13u ng=1         $ holds the mirror off

* bias input and PMOS mirror
* MN0 and MN1 sit under equal cascodes whose gates XRB lifts above theirs, so
* both see the same V_DS. A plain diode left MN1 at the pgate level, which
* follows vdda, and the copy ran 4 to 18 percent high.
XMN0 mirror_in mirror_gate vss vss sg13_lv_nmos w=10u l=1u ng=2  $ 50 uA
XMC0 mirror_gate ib mirror_in vss sg13_lv_nmos w=20u l=0.5u ng=4  $ low V_GS, MN0 keeps its V_DS
XRB ib mirror_gate vss rppd w=0.5u l=8.3u b=0                   $ 4.4 k, cascode gates 0.22 V above MN0
XMD0 ib runb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMN1 mirror_out mirror_gate vss vss sg13_lv_nmos w=10.8u l=1u ng=2  $ 54 uA into the PMOS mirror
XMC1 pgate ib mirror_out vss sg13_lv_nmos w=21.6u l=0.5u ng=4   $ 1.08 x MC0
* MR0 gives MP0 the V_DS of MP1 at 1.08 V. At 1.2 V and above it is a closed
* switch.
XMP0 p0_drain pgate vdp vdp sg13_lv_pmos w=75u l=0.5u ng=25    $ weak inversion for XMP1 headroom
XMR0 pgate vrefp p0_drain vdda sg13_lv_pmos w=100u l=0.5u ng=10
XMP1 vb pgate vdp vdp sg13_lv_pmos w=450u l=0.5u ng=150        $ 6 x MP0, vb source 1.1 k

* cascode reference
XRR1 vdp vrefp vss rppd w=0.5u l=316u b=0                      $ 160 k
XRR2 vrefp reference_low vss rppd w=0.5u l=78u b=0              $ 40 k, vrefp 0.2 x vdda
XMRS2 reference_low run vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* replica of M4 and M5 over their tail and switch, sets the AC-ground level
XMR vb vb replica_tail vss sg13_lv_nmos w=48u l=0.13u ng=12     $ same density as M4
XRT replica_tail replica_switch vss rppd w=2u l=6.3u b=0        $ 0.85 k, tail voltage 0.3 V
XMRS replica_switch run vss vss sg13_lv_nmos w=32u l=0.13u ng=8  $ MS scaled to the replica current

* precharge replica, a second copy of the vb source for the precharge window
* Together the two bring vb's 20 pF to its level in about 11 ns.
XMPQ precharge_source pgate vdp vdp sg13_lv_pmos w=450u l=0.5u ng=150  $ equal to MP1
XMPQS vb prechargeb precharge_source vdda sg13_lv_pmos w=120u l=0.13u ng=30  $ 20 mV at 0.32 mA
XMRQ vb vb precharge_tail vss sg13_lv_nmos w=48u l=0.13u ng=12  $ equal to MR
XRTQ precharge_tail precharge_switch vss rppd w=2u l=6.3u b=0   $ equal to XRT
XMRQS precharge_switch precharge vss vss sg13_lv_nmos w=32u l=0.13u ng=8  $ equal to MRS

* standby keeper, a 1/32 replica for the bias block's 10 uA keep current into vb
* The bias block sources that current whenever it runs, so vb stays near its
* level through standby.
XMRK vb vb keeper_tail vss sg13_lv_nmos w=1.5u l=0.13u ng=1     $ MR / 32
XRTK keeper_tail vss vss rppd w=0.5u l=48u b=0                  $ 27 k, 32 x XRT
* In power-down nothing else holds vb, and the first operating point at
* ss_cold failed with it floating. In standby this pull-down moves vb by
* about 50 mV against the keeper, which the precharge takes back.
XMDV vb runb vss vss sg13_lv_nmos w=0.6u l=20u ng=1             $ about 2 uA

* input bias, shared by both baluns (the coupling capacitor is in vva.spice)
XRG in_ac vb vss rppd w=0.5u l=2.2u b=0                         $ 1.25 k, high-pass corner 19 MHz

* loads shared by both baluns
XRLP vdda outp vss rppd w=12u l=3.65u b=0                       $ 85 ohm, load noise below the pairs'
XRLN vdda outn vss rppd w=12u l=3.65u b=0                       $ 85 ohm

* steering dividers, vctrl / 2 + vdda / 3 against 7 vdda / 12, 10 k units
* The pair is NMOS, so both inputs sit vdda / 3 above the plain fractions
* vctrl / 2 and vdda / 4. That leaves the tail its V_DS at 1.08 V and the
* loads theirs at 1.32 V. Both tops go through equal switches, so their
* on-resistance cancels to first order.
XMTS1 mix_top runb vdda vdda sg13_lv_pmos w=4u l=0.13u ng=1     $ R_on below 0.2 percent of R_b
XRA1 vctrl mix_a1 vss rppd w=0.5u l=19u b=0                     $ R_a, 2 units to vctrl
XRA2 mix_a1 vctrl_mix vss rppd w=0.5u l=19u b=0
XRB1 mix_top mix_b1 vss rppd w=0.5u l=19u b=0                   $ R_b, 3 units to vdda
XRB2 mix_b1 mix_b2 vss rppd w=0.5u l=19u b=0
XRB3 mix_b2 vctrl_mix vss rppd w=0.5u l=19u b=0
XRM1 vctrl_mix mix_c1 vss rppd w=0.5u l=19u b=0                 $ R_c, 6 units to vss
XRM2 mix_c1 mix_c2 vss rppd w=0.5u l=19u b=0
XRM3 mix_c2 mix_c3 vss rppd w=0.5u l=19u b=0
XRM4 mix_c3 mix_c4 vss rppd w=0.5u l=19u b=0
XRM5 mix_c4 mix_c5 vss rppd w=0.5u l=19u b=0
XRM6 mix_c5 vss vss rppd w=0.5u l=19u b=0
XMTS2 ref_top runb vdda vdda sg13_lv_pmos w=4u l=0.13u ng=1     $ equal to XMTS1
XRF1 ref_top ref_1 vss rppd w=0.5u l=19u b=0                    $ 5 units over 7
XRF2 ref_1 ref_2 vss rppd w=0.5u l=19u b=0
XRF3 ref_2 ref_3 vss rppd w=0.5u l=19u b=0
XRF4 ref_3 ref_4 vss rppd w=0.5u l=19u b=0
XRF5 ref_4 vref_steer vss rppd w=0.5u l=19u b=0
XRF6 vref_steer ref_6 vss rppd w=0.5u l=19u b=0
XRF7 ref_6 ref_7 vss rppd w=0.5u l=19u b=0
XRF8 ref_7 ref_8 vss rppd w=0.5u l=19u b=0
XRF9 ref_8 ref_9 vss rppd w=0.5u l=19u b=0
XRF10 ref_9 ref_10 vss rppd w=0.5u l=19u b=0
XRF11 ref_10 ref_11 vss rppd w=0.5u l=19u b=0
XRF12 ref_11 vss vss rppd w=0.5u l=19u b=0

* steering pair, degenerated, on I_T
* It balances at vctrl = vdda / 2, where f = 0.5 and the baluns cancel. MQA
* takes I_T at vctrl = 0 (balun A), MQB past the null (balun B).
XMTT steer_tail mirror_gate steer_switch vss sg13_lv_nmos w=25u l=2.5u ng=25  $ I_T, 54 uA, fingers of MJ
XMTW steer_switch run vss vss sg13_lv_nmos w=4u l=0.13u ng=1
XRSA steer_tail steer_a vss rppd w=2u l=3.8u b=0                $ 0.5 k, 27 mV at I_T
XRSB steer_tail steer_b vss rppd w=2u l=3.8u b=0                $ equal to XRSA
XMQA steer_drain_a vref_steer steer_a vss sg13_lv_nmos w=160u l=1u ng=32  $ weak inversion at every corner, 0.5 mV offset
XMQB steer_drain_b vctrl_mix steer_b vss sg13_lv_nmos w=160u l=1u ng=32  $ equal to XMQA
XMDA2 steer_drain_a steer_drain_a vdp vdp sg13_lv_pmos w=240u l=1u ng=24  $ i_a

* clamp
* MQB's load sits under MJB, a copy of 0.52 I_T. Past the null MJB runs out of
* V_DS, MQB drops into triode and the pair sends the rest to MQA, so f stops
* at 0.52. Below that MJB is a closed switch, and MJC gives MBB the same drop.
* MJR and XRJ repeat MQA and XRSA, so that MJ sees MTT's V_DS.
XMJR pj_bias vref_steer j_source vss sg13_lv_nmos w=160u l=1u ng=32  $ equal to MQA
XRJ j_drain j_source vss rppd w=2u l=3.8u b=0                   $ equal to XRSA
XMJ j_drain mirror_gate j_switch vss sg13_lv_nmos w=13u l=2.5u ng=13  $ 0.52 I_T, 13 of MTT's fingers
XMJW j_switch run vss vss sg13_lv_nmos w=4u l=0.13u ng=1         $ equal to MTW
XMJD pj_bias pj_bias vdp vdp sg13_lv_pmos w=64u l=1u ng=16      $ 0.52 I_T reference
XMJB steer_source_b pj_bias vdp vdp sg13_lv_pmos w=64u l=1u ng=16  $ equal to MJD
XMDB2 steer_drain_b steer_drain_b steer_source_b vdp sg13_lv_pmos w=240u l=1u ng=24  $ i_b = f I_T, wide for a low V_SG

* balun B tail reference, a copy of i_b
XMJC copy_source_b pj_bias vdp vdp sg13_lv_pmos w=64u l=1u ng=16  $ equal to MJB
XMBB tail_b steer_drain_b copy_source_b vdp sg13_lv_pmos w=240u l=1u ng=24  $ equal to MDB2
* The cascode holds the diode's drain at the tails' V_DS (vb less one M4 V_GS).
XMNB diode_b tail_b tail_b_source vss sg13_lv_nmos w=10u l=0.7u ng=1  $ one tail finger
XMCB tail_b vb diode_b vss sg13_lv_nmos w=16u l=0.13u ng=4      $ M4 density, diode at the tail V_DS
XMSB tail_b_source run vss vss sg13_lv_nmos w=5.7u l=0.13u ng=1  $ MS scaled to one tail finger
XMDB tail_b runb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* balun A tail reference, a copy of i_a
XMAA tail_a steer_drain_a vdp vdp sg13_lv_pmos w=240u l=1u ng=24  $ equal to MDA2
XMNA diode_a tail_a tail_a_source vss sg13_lv_nmos w=10u l=0.7u ng=1  $ one tail finger
XMCA tail_a vb diode_a vss sg13_lv_nmos w=16u l=0.13u ng=4      $ equal to MCB
XMSA tail_a_source run vss vss sg13_lv_nmos w=5.7u l=0.13u ng=1  $ equal to MSB
XMDA tail_a runb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* baluns
* The tail switches turn on over about 20 ns. Switched at once, the input pairs
* drew their channel charge from in_ac in a few ns and stepped the output by
* 17 mV, since vb sits on 20 pF and in_ac on 4.4 pF.
XREN en tail_enable vss rppd w=0.5u l=19u b=0                   $ 10 k, 19 ns with both tail switches
XBA vdda vss in_ac vb outp outn tail_a tail_enable vva_balun
XBB vdda vss in_ac vb outn outp tail_b tail_enable vva_balun

.ends vva_core
