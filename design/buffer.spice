* buffer: two AC-coupled NMOS source followers, 1.5 mA each

.subckt buffer vdda vss inp inn outp outn ib en

* enable complement
xinvp enb en vdda vdda sg13_lv_pmos w=0.3u l=0.13u ng=1    $ minimum inverter
xinvn1 enb en invm vss sg13_lv_nmos w=0.3u l=0.13u ng=1    $ stacked pull-down
xinvn2 invm en vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1    $ stacked pull-down

* follower gate bias
* The stack is two follower fingers on two tail fingers at about the main
* current density, so the outputs sit near the tail gate voltage. At the slow
* corners the stack runs short of supply and the outputs settle lower, and
* xcas then holds the diode drain at the output level. The common-mode time
* constant of the input coupling runs through the stack impedance, which is
* why the stack carries about 70 uA rather than less.
xhdr vtop enb vdda vdda sg13_lv_pmos w=8u l=0.13u ng=1     $ header, R_on part of xrv
xrv vtop vc vss rppd w=2u l=15.4u b=0                      $ 2 k, sets the vc source impedance
xrep vc vc vstk vss sg13_lv_nmos w=6u l=0.13u ng=2         $ two follower fingers
xstk vstk vstk vsw vss sg13_lv_nmos w=8u l=0.5u ng=2       $ two tail fingers
xssw vsw en vss vss sg13_lv_nmos w=4u l=0.13u ng=2         $ two tail switch fingers

* tail reference
* xcas is one follower finger with its gate on vc, so its source copies the
* outputs and the diode sees the tail drain voltage. Where the outputs sit
* above that level (tt, ff) it is simply a closed switch and the diode runs
* at V_DS = V_GS, which is then close to the outputs as well.
xcas ib vc dd vss sg13_lv_nmos w=3u l=0.13u ng=1           $ one follower finger
xdio dd ib dsw vss sg13_lv_nmos w=4u l=0.5u ng=1           $ one tail finger
xdsw dsw en vss vss sg13_lv_nmos w=2u l=0.13u ng=1         $ one tail switch finger
xdoff ib enb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1      $ holds the tails off

* tail gate filter
xrf ib vg vss rppd w=0.5u l=20u b=0                        $ 10 k, 10 ns with the tail gates

* input coupling
* The VVA outputs fall to about 0.93 V at ss_cold, which left DC-coupled tails
* in triode, so the follower gates take their DC level from vc instead.
* Their bottom plates sit on the VVA outputs, at 7.6 aF/um2 and 27.5 aF/um
* of edge to substrate (lnvga.spice).
xccp gp inp cap_cmim w=31.6u l=31.6u                       $ 1.5 pF, 0.3 dB against the gate
xccn gn inn cap_cmim w=31.6u l=31.6u                       $ as xccp
cbpp inp vss 12f                                           $ bottom-plate estimate, 32.8 x 32.8 um
cbpn inn vss 12f                                           $ bottom-plate estimate
xrbp gp vc vss rppd w=0.5u l=6.7u b=0                      $ 3.6 k, 5.5 ns with xccp
xrbn gn vc vss rppd w=0.5u l=6.7u b=0                      $ as xrbp

* followers
xfp vdda gp outp vss sg13_lv_nmos w=90u l=0.13u ng=30      $ 30 fingers of 3u, as xcas
xfn vdda gn outn vss sg13_lv_nmos w=90u l=0.13u ng=30      $ as xfp

* tails, 30 x 50 uA
xtp outp vg tsp vss sg13_lv_nmos w=120u l=0.5u ng=30       $ 30 fingers of the xdio unit
xswp tsp en vss vss sg13_lv_nmos w=60u l=0.13u ng=30       $ about 15 mV drop
xtn outn vg tsn vss sg13_lv_nmos w=120u l=0.5u ng=30       $ as xtp
xswn tsn en vss vss sg13_lv_nmos w=60u l=0.13u ng=30       $ as xswp

* routing
cwp outp vss 10f                                           $ wire estimate
cwn outn vss 10f                                           $ wire estimate
cwi ib vss 20f                                             $ wire estimate
cwg vg vss 20f                                             $ wire estimate
cwc vc vss 10f                                             $ wire estimate

.ends buffer
