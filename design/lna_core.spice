* lna_core: the drawn part of the LNA, its transistors and resistors.
* The coils, coupling capacitors and decoupling sit around it in lna.spice.

.subckt lna_core vdda vss x out ib vb en boost gate pbias pk1 drain1 g3 r3 vc g2b g2a pk2 pk3

* enable inverter
xinvp enb en vdda vdda sg13_lv_pmos w=8u l=0.13u ng=2 ; drives both switch gates
xinvn enb en vss vss sg13_lv_nmos w=4u l=0.13u ng=1 ; drives both switch gates

* switched rail for the PMOS sources
xhdr vp enb vdda vdda sg13_lv_pmos w=512u l=0.13u ng=128 ; 3 mV, matches the reference diode on vdda

* PMOS reference, 25 uA per unit from vb
* The reference runs whenever the bias block does, so pbias and its decap are
* settled before en rises. xnrefs is one bias unit and the wide xnref above it
* holds its drain near the unit's own, since a lone short copy with its drain
* at pbias ran 10 % off over the corners. Both gates on vb also give the two
* off devices of power-down.
xnref pbias vb nrs vss sg13_lv_nmos w=64u l=0.13u ng=16 ; wide, holds the unit's V_DS on xnrefs
xnrefs nrs vb vss vss sg13_lv_nmos w=4u l=0.13u ng=1 ; one bias unit, 44 uA
xpref pbias pbias vdda vdda sg13_lv_pmos w=7u l=0.2u ng=2 ; 1.75 units, 25 uA per unit

* The gate of xmp must stay at AC ground: the 2 pF on pbias (lna.spice) keeps
* its gate-drain capacitance from feeding the boost signal back through the diode.

* common-gate match
* R_d1 and R_d2 end on ports pk1 and pk2, where lna.spice adds the coils L_d1 and L_d2.
xm1 drain1 gate x vss sg13_lv_nmos w=32u l=0.13u ng=8 ; gm1 about 4.7 mS at 0.4 mA
xrd1 pk1 drain1 vss rppd w=4u l=4.2u b=0 ; 290 ohm, R_d1 321 ohm with L_d1
xrs1 x xs vss rppd w=2u l=3.47u b=0 ; R_s1 485 ohm, X near 0.2 V at 0.4 mA
xsws xs en vss vss sg13_lv_nmos w=24u l=0.13u ng=6 ; about 20 ohm

* gm boost
xm3 boost g3 vss vss sg13_lv_nmos w=48u l=0.13u ng=24 ; gm3 about 7 mS at 0.6 mA
xrb3 g3 nb3 vss rppd w=0.5u l=13.3u b=0 ; 7 kohm, 11 ns with the servo diode
xr3 boost r3 vss rppd w=2u l=5.5u b=0 ; R_3 750 ohm, boost gain about 3, G_m1 about 17 mS
xmp boost pbias vp vdda sg13_lv_pmos w=104u l=0.2u ng=26 ; 26 units, 0.6 mA
xbstoff boost enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; holds M1 off

* X servo
* The pair compares X with the R_s1 replica and steers the M3 mirror, so X
* does not depend on a threshold and the loop through M1's gate has gain
* above one at DC. With en low xb3pre holds nb3 at ib, close to M3's own
* V_GS, so M3 starts together with xmp and X does not overshoot at wake.
xstail st pbias vp vdda sg13_lv_pmos w=8u l=0.2u ng=2 ; 2 units, 50 uA
xrsen x xsen vss rppd w=0.5u l=146u b=0 ; 75 kohm, 5 ns, keeps servo noise and capacitance off X
xsx sd xsen st vdda sg13_lv_pmos w=32u l=0.5u ng=4 ; wide for gain, the DC loop gain sets the wake
xsr nb3 xref st vdda sg13_lv_pmos w=32u l=0.5u ng=4 ; matches xsx
xsd sd sd vss vss sg13_lv_nmos w=2.15u l=0.13u ng=1 ; matches xm3r
xm3r nb3 nb3 vss vss sg13_lv_nmos w=2.15u l=0.13u ng=1 ; one M3 finger, wider for its lower V_DS
xb3pre nb3 enb ib vss sg13_lv_nmos w=4u l=0.13u ng=1 ; precharge switch, carries no DC

* R_s1 replica, 25 uA into 16 times R_s1 sets X near 0.2 V
xpx xref pbias vp vdda sg13_lv_pmos w=4u l=0.2u ng=1 ; one unit
xrref xref xrs vss rppd w=0.5u l=14.82u b=0 ; 16 times R_s1
xswr xrs en vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ; 16 times the R_s1 switch resistance

* cascode gate, replica at the combiner current density
* The cascode gate needs a few pF to stay at AC ground against the cascode's
* C_gs, so the replica runs at 100 uA to keep that RC inside 15 ns.
xpvc vc pbias vp vdda sg13_lv_pmos w=16u l=0.2u ng=4 ; 4 units, 100 uA
xmvc vc vc vcs vss sg13_lv_nmos w=4u l=0.13u ng=1 ; one cascode finger
xrvc vcs vss vss rppd w=1u l=14.2u b=0 ; 3.7 kohm, tied node near 0.29 V for M2B at ss_cold
xvcoff vc enb vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ; stacks the cascode with the load switch

* combiner bias
* M2A and M2B share one cascoded replica, so g_m2B/g_m2A is their width
* ratio and the replica drain follows the tied node. The replica and its own
* cascode gate vcr run whenever the bias block does, so M2B's coupling cap is
* charged before en rises.
xpvr vcr pbias vdda vdda sg13_lv_pmos w=4u l=0.2u ng=1 ; one unit
xmvr vcr vcr vcrs vss sg13_lv_nmos w=1u l=0.13u ng=1 ; cascode density at 25 uA
xrvr vcrs vss vss rppd w=0.5u l=24.6u b=0 ; 12.6 kohm, same drop as xrvc
xpr2 ib pbias vp vdda sg13_lv_pmos w=16u l=0.2u ng=4 ; 4 units, lowers the replica impedance
xcr2 ib vcr t2 vss sg13_lv_nmos w=6u l=0.13u ng=2 ; cascode density at 145 uA
xr2 t2 ib vss vss sg13_lv_nmos w=12u l=0.13u ng=3 ; three fingers of M2A and M2B

* cancelling path, M2B from X
xm2b tied g2b vss vss sg13_lv_nmos w=416u l=0.13u ng=104 ; gm2B about 64 mS at 5.2 mA
xrb2b g2b ib vss rppd w=1u l=1.86u b=0 ; 550 ohm, 12 ns with the replica

* cancelling path, M2A from the CG drain
* R_d1 is 7.1 times R_s || R_s1 against a width ratio of 6.5. The extra gain
* through M2A lowers the noise figure more than the uncancelled part of M1's
* noise raises it.
xm2a tied g2a vss vss sg13_lv_nmos w=64u l=0.13u ng=16 ; M2B over 6.5
xrb2a g2a ib vss rppd w=0.5u l=8.19u b=0 ; 4.3 kohm, 10 ns with the replica

* combiner cascode and load
* M2B stays biased with en low, so the load-side switch breaks the supply
* path. Its 4 ohm is part of R_d2.
xmc out vc tied vss sg13_lv_nmos w=240u l=0.13u ng=60 ; keeps M2B Miller off X, low V_GS for ss_cold
xrd2 out pk2 vss rppd w=20u l=3.63u b=0 ; 50 ohm, R_d2 67 ohm with L_d2 and the switch, leaves the cascode 50 mV at ff, 1.08 V, 85 C
xswd2 pk3 enb vdda vdda sg13_lv_pmos w=1024u l=0.13u ng=256 ; 2 ohm at 6 mA, its drop comes off the cascode's V_DS

.ends lna_core
