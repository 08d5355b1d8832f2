Design notes
============

Each entry is a design failure met on the way, with its cause and its fix.
Figures come from ngspice on the schematic: the stand-alone block benches in
benches/blocks at the corner named, or ``signoff sim signoff/lnvga.toml
BENCH --corner tt --samples 0`` for the whole circuit.

LNA
---

Two unity crossings in the boost loop
  The gm-boost path is AC coupled and the DC block cuts the source off below
  about 150 MHz, so the loop gain rose above one only between 14 and 54 MHz,
  and a separate OTA loop held the boost node. We replaced the OTA with a
  servo that compares X with a replica of R_s1 and steers M3's gate bias. The
  loop through M1's gate now has gain at DC and one crossing (66 MHz, 140
  degrees of margin at tt, stability bench).

Boost PMOS out of headroom at ss_cold
  With X at 0.3 V, M1's gate sat near 1.0 V on a 1.08 V supply. X was moved
  to 0.2 V (R_s1 485 ohm at 0.4 mA).

Series switch in ib cut the M2 bias at ss_cold
  An NMOS passing 0.55 V has too little overdrive with body effect and let
  10 uA through. The switch was removed and power-down moved to a load-side
  PMOS in R_d2's branch.

Boost gain halved
  The boost PMOS's C_gd fed the signal into the PMOS reference diode. 2 pF
  on that node keeps it at AC ground.

CG drain drooped 3.4 dB at 2.5 GHz
  The boost node pole and M2A's input capacitance give R_d1 C_d1 of about
  37 ps at the required g_m ratio, above the 27 ps budget. A lumped 16 nH
  coil in R_d1's branch peaks it out. Like every coil it sits outside the
  drawn core.

Cascode gate followed the tied node
  The cascode's C_gs moved its gate by 23 % of the tied-node swing against
  1 pF. The gate replica now runs at 100 uA with 2.5 pF (13 ns).

Servo offset of 20 to 30 mV
  Narrow single-finger diodes and PMOS mirrors of mixed length. Every PMOS
  source is now a multiple of one 4u/0.2u unit and the M3 mirror diode is
  one M3 finger. The offset is below 2 mV.

Slow wake from the M2B coupling capacitor
  Its 15 pF was charged from 50 uA, so M2B's gate slewed for about 190 ns.
  The M2 gate bias now stays up whenever the bias block runs, and the
  load-side switch gives power-down.

X overshot at wake
  M3's gate bias is now precharged from ib while en is low, the capacitor at
  R_3's far end was cut to 8.2 pF (6 ns) and the servo pair was widened.

Bias RC sized from the resistor alone
  With the driving replica's 1/g_m counted, one time constant was 34 ns. All
  are now 5 to 13 ns.

Servo tail noise reached X
  It coupled through the pair's C_gs. A 75 kohm resistor isolates the sense
  input.

Load switch leaked 1.4 uA at ff_hot
  The cascode gate is pulled low in power-down, so the switch and cascode are
  stacked.

NF at ss_hot 4.73 dB after the bias rebuild
  At ss_hot F - 1 was 1.97: M2B 0.48, R_d1 0.21, R_d2 0.14, R_s1 0.10, M2A
  0.08, the boost devices 0.13 and the VVA 0.58. Temperature alone gives most
  of the rise from tt, and M2B's g_m was 49 mS against 59 mS at tt. Each
  attempt was run as the noise bench at ss_hot on the schematic:

  ==========================================  ===========  ========
  change                                      NF (dB)      kept
  ==========================================  ===========  ========
  M2A 56u (nearer the cancelling ratio)       4.81         no
  M2A 72u                                     4.71         no
  M2B current +10 %                           4.58         yes
  R_d2 +13 %                                  4.62         no
  L_d2 5 nH, 6 nH                             4.61, 4.50   6 nH
  R_d1 +15 %                                  4.63         yes
  M2A 72u with R_d1 3.8u                      4.31         no
  M2A 64u, R_d1 4.2u, M2B 104 fingers         4.24         yes
  ==========================================  ===========  ========

  The M2A path's gain lowers the share of M2B, R_d2 and the VVA more than the
  uncancelled boost noise that a ratio off the cancelling point adds, so M2A
  stays at 6.5 times below M2B against the ideal 7.1. R_d2 was not raised
  because it would take most of the cascode's headroom at ff_hot. With the
  tied node raised 15 mV for M2B's margin at ss_cold, NF is 4.20 dB at ss_hot
  and 3.51 dB at tt.

Combiner cascode at 25 mV of margin at ff, 1.08 V and 85 C
  The crossing ff_low_hot (Corner crossings, ``make crossings`` on the
  extracted core) drew 7.35 mA through R_d2 (78 ohm with L_d2's series
  resistance and the load switch), which left the combiner output at 0.53 V
  and the cascode 25 mV over V_dsat (limit 50 mV). M2B had 87 mV there, so
  the two devices shared 113 mV. Attempts, each on the op bench at the eight
  corners (``signoff sim benches/crossings.toml op --corner ...``):

  ==============================================  ==========  =========================
  change                                          cascode at  outcome
                                                  ff_low_hot
  ==============================================  ==========  =========================
  cascode 480u with its gate replica at the same  23 mV       V_GS - V_th fell from 209
  density (schematic)                                         to 141 mV but V_dsat only
                                                              to 0.20 V, and the tied
                                                              node rose
  the same with the tied node 8 % lower           57 mV       lowest gain at ss_hot
                                                              12.05 dB extracted (limit
                                                              12): the wider cascode's
                                                              capacitance; dropped
  load switch 1024u (2 ohm), cascode 240u         38.6 mV     kept
  R_d2's resistor 62 to 50 ohm and L_d2 6 to      88.7 mV     kept: lowest gain at
  7.5 nH, with the 1024u switch                               ss_hot 13.2 to 13.9 dB
                                                              extracted, NF at ss_hot
                                                              4.21 to 4.12 dB
  ==============================================  ==========  =========================

  The larger L_d2 peaks the output against the VVA input, so the lower R_d2
  costs gain only below 1 GHz (chain gain at 402 MHz 19.7 to 18.9 dB at tt).
  The case is now a row of the sign-off configuration, headroom_low_supply_hot
  (op bench at ff_hot with 1.08 V). The wider switch leaks more in power-down:
  4.3 uA at ff_hot against 3.5 uA.

Input and package
-----------------

S11 and NF on the packaged pad
  The benches first returned vss to an ideal ground, and cap_cmim carries no
  bottom plate. Revision 2 of the bench fixture returns vss through 0.3 nH
  and 0.1 ohm, and every cap_cmim outside the drawn core now has its plate to
  vss as a marked estimate (7.6 aF/um2 and 27.5 aF/um of edge over the
  plate, on the side where it is drawn). At ss_hot, maximum gain, on the
  extracted core (``signoff sim signoff/lnvga.toml ac noise --corner
  ss_hot``):

  =================================  =========  ========  ======  ======  ======
  circuit and fixture                S11 max    lowest    NF at   NF at   NF at
                                     (dB)       gain      0.4     1       2.4
                                                (dB)      GHz     GHz     GHz
  =================================  =========  ========  ======  ======  ======
  ideal ground, no plates            -7.14      13.87     5.17    4.12    5.09
  ground return                      -7.93      14.18     5.22    4.15    5.06
  ground return and plates           -6.84      13.68     5.25    4.21    5.39
  vb 20 pF, 1.2 nH input coil        -11.01     15.52     4.79    4.18    5.12
  =================================  =========  ========  ======  ======  ======

  With the plates counted X carried 665 fF (ac bench's c_x_ff), 61 fF of it
  the plate of M2B's 10 pF coupling capacitor, and the pin 898 fF with Cdc's
  plate and the pad. Moving that plate to M2B's gate side made the noise at
  2.4 GHz 0.014 dB worse, so it stays on X. A 1.2 nH coil between the pad and
  Cdc makes a pi section of the pad, the coil and the capacitance at X, which
  takes S11 at 2.5 GHz from -6.84 to -11.0 dB at ss_hot (-14.1 dB at tt). It
  was tried at 0.7, 1.2, 1.5 and 2 nH, before and after Cdc. Placed before
  Cdc it keeps Cdc's plate off the pad side, and 1.2 nH gave the best S11
  for 0.05 to 0.1 dB of NF at 0.4 GHz from its series loss (Q = 8).

NF above 5 dB at 0.4 and 2.5 GHz at ss_hot
  The VVA gave 37 % of the output noise at 0.4 GHz, a tenth of it the PMOS
  that sources vb, because vb's 2.2 pF is about 180 ohm there and the noise
  reaches M5 and M6 as a differential input. vb now has 20 pF (20 ohm at
  402 MHz), which took NF at 0.4 GHz from 5.25 to 4.69 dB. At 2.5 GHz the
  LNA's output pole sets the noise: R_d2 (67 ohm with L_d2's resistance)
  works against about 1.14 pF at lna_out, of which the VVA input gives 796 fF
  (about 1 pF of balun gates behind the 3.6 pF coupling capacitor), and
  M2B's g_m is lowest at ss_hot, so the VVA is 30 % of the output noise at
  2.5 GHz. Each attempt was run as the noise bench at ss_hot on the
  extracted core, from the design with the plates, the ground return and vb
  at 20 pF:

  ==========================================  ============  ==============  ====
  change                                      NF 0.4 GHz    NF 2.45 GHz     kept
                                              (dB)          (2.5 GHz)
  ==========================================  ============  ==============  ====
  vb 20 pF                                    4.69          5.44            yes
  XRG 1.25 to 2.5 kohm                        4.64          not recorded    no
  input coil 1.2 nH before Cdc                4.79          5.22 (5.31)     yes
  L_d2 6 nH, 9 nH                             within 0.1    within 0.1      no
  L_d1 12 nH, 20 nH                           within 0.1    within 0.1      no
  2 to 4 nH from lna_out to the VVA           worse         5.49 to 5.63    no
  VVA coupling 5.4, 7.2, 10.8 pF              better        5.33 to 5.37    no
  M2B current +14 % (replica width)           not recorded  (5.09)          no
  M2B coupling plate on the gate side         4.80          (5.33)          no
  ==========================================  ============  ==============  ====

  The M2B current would cost about 0.9 mW at tt (23.8 mW against the
  specification's 24 mW) and still leave 2.5 GHz above 5 dB. The largest NF
  over the band is now 4.20 dB at tt, 4.26 dB at ss_cold and 4.84 dB at
  ff_hot, and 5.31 dB at ss_hot at 2.5 GHz (4.79 dB at 402 MHz, 4.46 dB at
  608 MHz, 5.22 dB at 2.45 GHz). noise_figure_band stays on the pending list
  at ss_hot with that figure. Lowering the VVA's input capacitance is the
  remaining lever, and it belongs to the rework of the VVA's tails.

VVA
---

The second pair carried no signal (design review R13)
  The first cut had the AC ground on M5, M6 and M7. The balun is now its own
  subcircuit as section 2.3 of the SBCCI 2015 paper gives it, with the input
  on M4 and M7 and the AC ground on M5 and M6.

Balun B's full scale 1.19 times A's
  The NMOS copy into the PMOS mirror ran 10 % high from V_DS mismatch. Both
  tail references now come from the same PMOS mirror, and a dummy repeats
  the steering device's V_DS.

Balun B not fully off at vctrl 0
  A degenerated steering pair in moderate inversion left f(0) at 2.4 % and
  had not saturated at 1.2 V. It was replaced by a weak-inversion PMOS pair
  on vctrl/2, which takes f from 0.1 % at 0 V to about 99 % at 0.9 V.

Input coupling cost 1.6 dB
  Balun B, although off, put 0.42 pF of the 1.07 pF on the coupled input.
  The balun devices were scaled to 0.7 and R_L raised to 60 ohm.

35 ns settling mode on vb and the coupled input
  The replica's source resistance added to the coupling resistor. The replica
  now runs at 300 uA over 0.85 kohm, and the worst time constant is 13.9 ns
  at ss_cold.

v_null moved from 0.52 to 0.99 V over the corners
  The steering reference was I times R, which moves by -30 % to +45 % with
  the bias. It is now 0.2 vdda, and v_null runs from 0.61 to 0.81 V.

Power-down leaked 4 uA at ff_hot
  The L = 0.5 um tails have V_th near 0.2 V, and one mirror path had a single
  off device. A minimum-length tail switch per balun and a pull-up on the
  switched rail bring it to 0.81 uA. Scaled copies of the switch sit in the
  diode and replica sources, so the tail current is not cut.

Mirror PMOS near triode at ss
  It had 7 to 16 mV of margin. L = 0.5 um at a third of the density, a wider
  header and a replica tail voltage of 0.28 V give at least 63 mV.

Tails 14 % low at ss_cold and 10 % high at ff_hot against the bias
  Three copies ran at unequal V_DS: the NMOS input mirror's output at the
  PMOS gate, which follows vdda (+4 to +18 %), the PMOS diode against the
  copy under the steering device (-4 to +3 %), and the tail diodes at
  V_DS = V_GS against tails near 0.3 V (-3 to -9 %). Cascodes on the input
  mirror, a copy of the steering device over the PMOS diode and cascodes over
  the tail diodes bring the tails within -1.3 % and +4.1 % of tt against ib
  (op bench and vva_tb, schematic).

Balun B's tails at 30 mV of margin at ss_hot
  Once the tails tracked, balun B at full scale lost its margin. The tails are
  now 0.7 um long at twice the width, with tail switches twice as wide, which
  gives 66 mV. A 0.5 um tail of the same W/L gave the same margin but cost
  0.25 dB of amplitude balance.

Load resistors were half of the VVA's noise at ss_hot
  R_L went from 60 to 85 ohm and balun A from 7.3 to 7.8 mA. The VVA's
  share of the output noise at ss_hot fell from 0.29 to 0.20, and NF at ss_hot
  is 4.09 dB (noise bench, schematic).

The null is about 15 dB shallower at 2.45 GHz than at 402 MHz
  The ac bench searches the null at 402 MHz, 1 GHz and 2.45 GHz (extracted
  core, signoff sim, every corner and 10 samples). Where a null exists, the
  search removes the part of the residual that lies along balun B's output,
  to below -95 dB, and what is left lies across it. Its size against
  balun A's output grows as f, so it is a phase difference between the two
  baluns, equal to a delay of 0.2 ps at tt and ff_hot and 0.6 ps in ss_cold
  sample 9. The null voltage rises with frequency, by 1.7 mV from 402 MHz to
  2.45 GHz at tt and by up to 23 mV in a mismatch sample (ss_hot sample 7).
  The ranges at two corners, with the delay that their nulls give:

  ==========  ==========  ========  ==========  ===========
  corner      402 MHz     1 GHz     2.45 GHz    delay
  ==========  ==========  ========  ==========  ===========
  tt          65.5 dB     57.7 dB   51.0 dB     0.21 ps
  ff_hot      66.8 dB     58.9 dB   51.9 dB     0.18 ps
  ==========  ==========  ========  ==========  ===========

  The worst range is in ss_cold sample 7 (37.6, 37.2 and 36.0 dB), and it
  is not the phase. There balun B at full scale stays below balun A, the gain
  is flat from 0.9 V on, and the search ends at the edge of its bracket
  (1.25 V) at every frequency. The lowest ranges that phase sets are those of
  ss_cold sample 9 (56.1, 48.3 and 41.2 dB).

VVA steering
------------

Revision 2 steers one tail current I_T between the two baluns' tail mirrors.
The entries below are in the order we met them. Unless an entry names
another run, its figures come from a DC and 1 GHz sweep of the VVA block on
its schematic at the four corners (benches/blocks/vva_tb.sp, run from
build/blocks/vva).

The steering tail is the VVA's bias current, not vdda / R
  The plan made I_T vdda / R, so that the degeneration's I R scales with the
  divider fractions. A resistor from vdda gives (vdda - V_GS) / R in
  practice, which would have moved the balun current by -35 % to +30 % over
  the corners and with it the gain and the noise. We kept I_T on the
  constant-g_m mirror (54 uA at tt, 50 uA at ss_cold) and made the pair weak
  enough in inversion, and its degeneration small enough (0.5 kohm, 27 mV),
  that the pair is fully switched well before vctrl = 0.1 vdda: f(0) is
  0.0002 to 0.003 and f at 0.1 V is at most 0.012 (ss_hot).

A PMOS pair on vctrl / 2 could not take I_T at vctrl = 0
  With its gate at 0 V and its drain on a diode at 0.45 V, MSA sat in triode
  and pushed 2 to 6 % of I_T into balun B (f(0) = 0.056). The pair is now
  NMOS on vctrl / 2 + vdda / 3 against 7 vdda / 12, which keeps the null at
  vctrl = vdda / 2 and gives every device of the stack its V_DS at ss_cold
  and 1.08 V (op bench: 93 mV of margin or more in the VVA).

The clamp first copied the excess past 0.52 I_T
  Balun B's reference was i_b less a copy of what exceeded 0.52 I_T. The
  copy's error on up to 0.48 I_T let f run to 0.54 to 0.59 past the null.
  The clamp is now a series PMOS (MJB, 0.52 I_T by a mirror ratio of 13 to
  25 fingers) in MQB's load. Past the null MJB runs out of V_DS, MQB drops
  into triode and the pair sends the rest of I_T to balun A. f stops at
  0.52 to 0.53, and the far branch is 27 to 29 dB below maximum.

I_T 8 % high from narrow tail fingers
  XMTT and MJ were first drawn with 0.43 um fingers to get 13 and 25 of them,
  and ran 8 % above the mirror's copy. They now have 1 um fingers at 2.5 um
  length with the same W / L.

MJ copied I_T at the wrong V_DS
  MJ's drain sat on the PMOS diode at 0.8 V against MTT's at 0.45 V, so the
  clamp came out at 0.564. MJR and XRJ now repeat half of the pair over MJ,
  which gives it MTT's V_DS, and the clamp is at 0.52.

The null sits 1.5 % of vdda above vdda / 2
  At the null MJB takes about 90 mV from MQB's drain, and the pair's current
  follows its V_DS in weak inversion, so f is 0.47 to 0.48 where the pair's
  gates balance. Cascodes over the pair removed the offset, but at ss_cold
  and 1.08 V the stack then left balun B's side 62 mV of margin in all,
  against 150 mV for three devices at 50 mV each. One more finger on MQB
  (3 %) moved the null by only 3 mV. We kept the plain pair. On the
  extracted core the null ratio is 0.513 to 0.520 over the corners, and the
  40 mismatch samples spread it from 0.505 to 0.540 (ac bench of a whole
  ``signoff run signoff/lnvga.toml``). The pair's offset, the PMOS loads
  and copies, the clamp mirror and the divider units each add a few mV. The
  null_ratio rows hold 0.49 to 0.55, the systematic 0.015 and about three
  standard deviations of the samples on either side.

Two resistors named XRR1
  The new divider reused the names of the cascode reference divider, and
  ngspice stopped with "device already exists". The steering reference units
  are XRF1 to XRF12.

The wake stepped the output by 76 mV at tt
  ctrl drops precharge as rf_en rises, and the OR that runs the LNA and the
  VVA's bias side took rf_on, which rises over 4 ns under the tail switches
  it drives. For those 4 ns both inputs were low, the LNA and the VVA's
  mirrors went off, and lna_out fell to 0 V (chain bench, schematic VVA,
  tt). The top-level OR now takes the pins and holds its output through
  2 ns of both-low, and the VVA's own NOR has a weak pull-up on runb. The
  step fell to 35 mV.

The balun pairs drew their channel charge from in_ac
  Switched on at once, M4 and M7 took about 50 fC from in_ac, which sits on
  4.4 pF, while M5 and M6 took theirs from vb on 20 pF. The output stepped
  by 17 mV with the LNA settled (standby record, tt). The tail switches now
  turn on through 10 kohm, over about 20 ns, and the standby step is 8 mV
  at ss_cold.

At ss_cold the LNA had not settled at rf_en
  The bias block takes 74 to 120 ns to start, and it started with
  precharge, 94 ns after en. At ss_cold that left the LNA about 5 ns before
  rf_en, and lna_out was still falling through the coupling capacitor: the
  wake from power-down stepped the output by 97 mV. bias_en now rises with
  en and only precharge and rf_en wait for the synchroniser, so the bias runs
  94 ns longer before rf_en. The step at ss_cold fell to 17 mV and the wake
  from 374 to 270 ns (chain bench, schematic VVA, ss_cold).

The first operating point failed at ss_cold
  The chain's transient starts powered down, and with the keeper off vb had
  no path to ground but a diode at zero current. Gmin and source stepping
  failed at ss_cold. A weak pull-down (0.6 / 20 um, about 2 uA) holds vb
  low while the VVA sleeps. In standby it pulls vb about 50 mV below the
  keeper's level, which the precharge replica takes back in about 10 ns.

MQB at 19 mV of margin at ss_hot
  At the null MJB's drop and MDB2's V_SG left MQB 18.7 mV over V_dsat at
  ss_hot and 19.4 mV at ff, 1.08 V, 85 C (op bench, extracted core, the
  first whole run after the steering). MDA2, MDB2 and their copies went from
  80 to 240 um, which lowers their V_SG by about 45 mV in weak inversion. The
  VVA's smallest margin is now 73 mV (ss_hot) and 78 mV (ff at 1.08 V).

The first planted divider fault did not build
  The fault drew one divider unit twice as long, and the layout script
  refuses unequal units, so signoff counted a failed build and no catch. A
  unit drawn at the wrong length is a slip the script itself stops. The
  planted fault is now the steering reference tapped one unit low (6/12 of
  vdda), which draws cleanly and moves the null to about vdda / 3.

The wide loads slowed the wake at the 30 dB setting
  At that setting the gain is the small difference of the two baluns, so the
  steering's own settling shows there first. With the loads and copies at
  80 um the 30 dB wake at ss_cold was 302 ns; at 240 um, which the headroom
  needed, it is 430 ns in the last CI run and 422 ns in a run whose record
  ended 200 ns earlier (chain bench, extracted core). The copies' gates
  tripled the capacitance on the pair's drain nodes, which the pair charges
  at a few uA near the null. The wake row holds with 70 ns to spare. A
  faster steering node (a cascoded copy, or a smaller copy with a matching
  tail-mirror ratio) was not tried.

Bias and buffer
---------------

Gain collapsed at ss_cold (9.5 dB, S11 -6.7 dB)
  The beta multiplier's 4u/1u unit sat in strong inversion (V_GS - V_th
  0.27 V) while every signal device runs in moderate or weak inversion, so
  the bias current (32 uA at ss_cold, 79 uA at ff_hot) did not hold the signal
  devices' g_m times rppd. The unit is now one M2B finger (4u/0.13u) at M2B's
  current density, and gain at ss_cold is 14.1 dB with S11 at -9.6 dB
  (ac bench, schematic).

Short-channel reference followed vdda
  With the short unit at V_DS = V_GS and its partner's drain at the PMOS
  diode, DIBL moved the current by -7.5 % and +6.6 % over the supply range. A
  cascode pair, biased I times R_c above the unit's gate, gives both devices
  the same drain voltage and brings it to about 1.8 %.

Start-up kick never turned off with the short unit
  The trip device was sized for the old vb_lna near 0.51 V and stayed off at
  the new, lower level, so the kick kept feeding the loop. It is now a quarter
  of the unit, a short device that trips at the new level at every corner.

LNA reference copy ran -8 % to +6 % over process
  A 2u bottom finger copied the 4u unit, and narrow-width effects and a
  different V_DS moved it. The bottom is now one full unit under a wide top
  device, and the copy stays within 2.4 % of the bias current.

Start-up at ss_cold stopped on a 1 ms ramp
  ngspice stopped with "timestep too small" near 0.59 V of vdda while the
  new cascode gate node had no capacitance. Its 20 fF wire estimate lets the
  run finish (120 ns at ss_cold).

Current within 20 % of tt is not the aim
  Holding g_m times rppd needs the current at 0.76, 0.90 and 1.32 of tt at
  ss_cold, ss_hot and ff_hot, because g_m over I_D of the signal devices moves
  by 1.21, 1.00 and 0.83 there and rppd by 1.09, 1.11 and 0.91. The bias gives
  0.75, 0.88 and 1.32, so M2B runs from 3.4 to 6.8 mA against 4.8 mA at tt.

Bias start-up too slow (212 ns at tt)
  The start-up pull-down turned the kick device off while vb_lna was at
  0.3 V, and 4 pF of PMOS gate slewed slowly. A 0.5u/1u trip device and a
  2u kick device bring it to 57 ns after an en toggle (startup bench, tt).

Bias loop PMOS in triode at 1.08 V and 85 C
  The 16u/1.5u PMOS needed 0.73 V of V_SG, so the current followed vdda and
  the 1 ms ramp settled 11 us late. 24u/1u devices of the same area fixed
  it.

Bias power-down paths through one off device
  Minimum-length switches and stacked pairs were added on each path.

Buffer tail current 11 % low at ss_cold
  The tail diode ran at V_DS = V_GS while the tails sat at the VVA level
  minus V_GS, and lv NMOS output conductance is about 40 %/V. The inputs are
  now AC coupled with replica-biased gates, and the diode is cascoded by one
  follower finger. The tail current at ss_cold is 1 % below tt.

Detector
--------

Detector ib port left open
  The diode and tails were drawn on an internal net, so the port carried no
  current and the detector had no bias. The block bench showed det at 1.07 V
  with both pairs off. The diode now sits on the ib port, and det minus ref
  follows the square of the input (4.0, 16 and 60 mV at 0.1, 0.2 and 0.4 V
  of differential amplitude, detector_tb.sp at tt).

Controller
----------

The sequencer was unknown after reset in simulation
  The resets of the sequencer flops were continuous assigns of rst_n and en.
  With en low from time 0, asserting rst_n made no falling edge on them, so
  rf_en stayed unknown in Icarus from reset until the first clk edge, and
  again while clk was stopped (reset test, ``make logic``). The two resets are
  now always_comb, which evaluates at time 0. Synthesis gives the same cells.

When keep_bias already holds bias_en
  A rising en then raises rf_en rf_delay cycles after the synchroniser's
  output, one clk earlier than a wake from full power-down. The bias is
  already settled in that case, so the controller's bench takes this as the
  intended timing.

Model
-----

The paper's G_m1 with the drawn R_3 was 30 percent high
  G_m1 = g_m1 (1 + g_m3 R_3) with R_3 at its drawn 750 ohm gave 30 mS at tt,
  against 22 mS from the LNA's own run. M3's and the boost PMOS's output
  resistances sit in parallel with R_3, so the model takes R_3 as that
  parallel value.

The VVA from g_m alone missed by 0.65 dB
  Balun A minus balun B from the balun equations with each device's g_m
  reached 0.65 dB of error at tt near the 20 dB point. Balun B's drain
  conductance on the shared loads grows as its tails open, and the baluns'
  drive (v(in_ac) - v(vb)) falls with the input admittance. With both taken
  from the VVA block run at each vctrl, the error was 0.06 to 0.09 dB at the
  four corners (``make model-records``) on the fixture without a ground
  return. The VVA's own part is still 0.09 dB at tt (vva_error_db).

Equation 2 reads about 1 dB below the noise bench
  The terms that equation 2 holds (M2B, R_d1, R_d2, M2A) agree with the
  noise bench's contributions at tt. It leaves out R_s1 (0.10 of F - 1), the
  gate noise of M2B (0.06), the boost PMOS (0.05) and M3 (0.04), so the
  noise figure row stays on the noise bench. The model's noise factor now
  carries these terms (below).

R_d1 at half its value passed the noise figure row
  With R_d1's resistor drawn at half length, NF at tt rose from 3.38 to
  4.10 dB, still inside 5 dB, and equation 2's NF even fell, because it
  assumes full cancellation. The cancellation error moves from -0.11 to
  +0.36, so the model's row noise_cancellation holds it, with the fault
  rd1_half as its check.

IIP3 stays 4 to 5 dB short of the stretch row
  The chain's IIP3 at maximum gain is -14.0 dBm extracted and -14.8 dBm on
  the schematic at tt (iip3 bench, two tones at 1.00 and 1.01 GHz, -30 dBm
  each). Three changes were tried on the schematic at tt (``signoff sim
  signoff/lnvga.toml iip3 ac power --corner tt --schematic``, each in its own
  copy of the tree):

  ===================================  ==========  ==================  =========
  change                               IIP3 (dBm)  lowest band gain    power
                                                   (dB, schematic)     (mW)
  ===================================  ==========  ==================  =========
  none                                 -14.81      19.52               22.89
  balun pairs M4 to M7 at half width   -13.95      18.43               22.71
  R_d2's resistor 25 % shorter         -14.24      18.18               22.91
  balun tails 30 % more current        -13.58      20.99               26.62
  ===================================  ==========  ==================  =========

  Each change buys about 1 dB, so the +4.8 dB that -10 dBm needs would take
  several times these steps. Lower gain ahead of the VVA costs max_gain,
  whose margin at ss_hot is 1.9 dB extracted, and more balun current costs
  supply power, whose margin at tt is 1.1 mW. None of the three was kept, and
  the stretch row stays open at -14.0 dBm. Design review R20 names the two
  changes still to be tried.

Model gain error grew to 0.54 dB with the ground return
  With vss returned through 0.3 nH and 0.1 ohm the model's gain error at tt
  rose from 0.09 to 0.54 dB (``signoff sim signoff/lnvga.toml model --corner
  tt``), 0.38 to 0.62 dB over the four corners (``make model-records``). The
  model stayed about 0.35 dB below the whole circuit at maximum gain and
  0.5 dB near the 20 dB point. With the return shorted (1 fF) in the fixture
  and the block decks the error was 0.14 dB. Referring the LNA block's
  responses and the VVA block's drive to vss in place of the bench ground
  moved it by 0.02 dB only, so that was not kept.

  The cause is that the LNA is not unilateral through the supply and the
  ground return that it shares with the VVA, while each block run had only
  its own currents in the fixture. The VVA's input current returns through
  the ground return and moves rf_in, which is the reference of the gain. The
  VVA also draws a supply current of 3.9 - 1.5j mS per volt at its input at
  1 GHz, mostly the common-mode current of the balun tails, and that moves
  vdda, which R_d1 and R_d2 feed into the CG drain and the output. The LNA
  block now also reads rf_in per ampere into its output (Z_r), and its output
  and rf_in per ampere drawn from vdda into vss (Z_so, Z_si), the VVA block
  reads its supply current per volt (Y_supply), and the model solves the two
  blocks together:

  ::

      v(out)   = A / (1 + Z_o Y_vva - Z_so Y_supply)
      v(rf_in) = s - (Z_r Y_vva - Z_si Y_supply) v(out)

  At tt Z_so is 3.04 + 0.95j ohm, and 1.18 ohm with the return shorted by
  hand in the LNA deck, which is why the return brought the error. At
  maximum gain and 1 GHz the model reads 20.81 dB without either path,
  20.96 dB with Z_r and 21.11 dB with both, against 21.16 dB for the whole
  circuit. The gain error over the upper 20 dB of control is now 0.13, 0.14,
  0.11 and 0.11 dB at tt, ss_cold, ss_hot and ff_hot (``signoff sim
  signoff/lnvga.toml model --corner CORNER --samples 0 --out build/sim_model``
  for tt, ss_hot and ff_hot, one at a time, and ``make model-records`` for
  ss_cold, extracted core). The VVA's own error, 0.06 to 0.11 dB
  (vva_error_db), is most of what is left. At maximum gain the model also
  follows the whole circuit over the band, within 0.08 dB from 0.4 to
  2.5 GHz at tt where it read 1.1 dB high at 2.5 GHz before (a whole-circuit
  .ac at vctrl 0, run by hand with the netlist of the tt run).

The model's noise figure read 0.8 to 1.3 dB low (design review R21)
  The model's noise factor held equation 2 and the VVA's output noise with
  its input grounded, and it took M1's residual from the low-frequency
  cancellation condition. The whole circuit's noise run at 1 GHz and maximum
  gain shows more terms above 3 % of the output noise than equation 2 holds
  (R_s1, the input coil's loss and the VVA's loads), and at 1 GHz the CG
  drain lags X by 25 to 35 degrees over the corners, so M1's residual is
  about 0.2 where the condition gives 0.003 to 0.10.

  The model now takes each LNA noise source as a noise current at its node
  and refers it to the open LNA output through that node's transimpedance.
  The LNA block drives a test current into each node in turn (X, the CG
  drain, the tied node, M2B's gate, ib and M1's gate), and a source adds

  ::

      F_n = i_n^2 |Z_n|^2 / (|A|^2 4 k T0 R_S)

  to F - 1, with A the open output per volt of source. The drain noise
  comes from the operating point, and a resistor and the coil in series with
  it give 4 k T Re(1 / Z_b). Next to the terms of equation 2 this covers
  R_s1 with its switch, M2B's gate bias (R_b2B and the M2 bias replica at ib)
  and M1's gate (M3, its PMOS source and R_3). The input coil's loss is in
  series with the source, (T / T0) R / R_S. M1 goes through the cancellation
  at the frequency, with e taken from the CG drain's complex response and Z_X,
  Z_dd and Z_xd the impedance at X, at the drain, and at X per ampere into
  the drain:

  ::

      e   = 1 - g_m2A v(drain1) / (g_m2B v(X))
      rho = (Z_X (2 - e) - Z_dd g_m2A / g_m2B - Z_xd) / (R_S S (2 - e))
      F_1 = |rho|^2 (gamma/alpha)_1 g_m1 R_S

  With an ideal match rho is e / (2 - e). The VVA's part is its
  input-referred noise from a .noise of the VVA block, driven through a
  noiseless R and L equal to the LNA's output impedance at 1 GHz, against
  the source's noise through A. Its vb source's part is the noise at vb
  times the gain from vb to the output, about 0.001 of F - 1 at every
  corner.

  At tt the terms agree with the whole circuit's noise run (its device
  contributions grouped the same way, F - 1 at 1 GHz and maximum gain):

  ==============================================  =======  =============
  source                                          model    whole circuit
  ==============================================  =======  =============
  M2B                                             0.330    0.340
  R_d1 with L_d1's loss                           0.194    0.189
  VVA and buffer                                  0.185    0.179
  R_s1 with its switch                            0.114    0.114
  R_d2 with L_d2's loss and the load switch       0.085    0.093
  M2B's gate bias                                 0.080    0.075
  M2A                                             0.051    0.053
  input coil                                      0.049    0.049
  M1's gate (M3, its PMOS source, R_3)            0.036    0.038
  M1                                              0.012    0.009
  the rest, each below 1.1 %                      none     0.050
  F - 1                                           1.137    1.188
  ==============================================  =======  =============

  Over the corners, from ``signoff sim signoff/lnvga.toml model --corner
  CORNER --samples 0 --out build/sim_model`` at tt, ss_hot and ff_hot one at
  a time, and ss_cold from ``make model-records``, all on the extracted core:

  =======  =========  ============  ============  ===========  ============  ===========
  corner   model NF   whole NF      nf_error_db   drain phase  M1 residual,  same, whole
           (dB)       (dB)                        (deg)        model         circuit
  =======  =========  ============  ============  ===========  ============  ===========
  tt       3.30       3.40          0.10          -30.0        0.232         0.201
  ss_cold  3.16       3.25          0.09          -35.0        0.245         0.217
  ss_hot   4.07       4.18          0.11          -34.0        0.245         0.219
  ff_hot   3.58       3.70          0.12          -24.7        0.230         0.196
  =======  =========  ============  ============  ===========  ============  ===========

  The model reads 0.09 to 0.12 dB low, which is about what the small sources
  that it leaves out add (the cascode, the bias block's output, R_b2A). The row
  model_noise holds it to 0.5 dB at every corner. M1's part of F - 1 is
  0.010 to 0.016, so the residual's 15 % over the whole circuit's moves NF
  by under 0.02 dB.

  What did not work on the way, each at tt from the same run, or from its
  LNA deck with an analysis added by hand where that is said:

  - The residual as e / (2 - e) with the complex e above gave 0.32, and
    with the drain's phase on the low-frequency e 0.27, against 0.20 from
    the LNA block's own transfer of M1's noise. The drain lags X because
    the boosted G_m1 lags at 1 GHz, while the drain's own impedance
    (301 - 32j ohm) is only 6 degrees from real, so M1's noise at the drain
    is not delayed like the signal. The form above keeps X's and the
    drain's impedances apart and gives 0.23.
  - Referring M2B's noise to the combiner current g_m2B v(X) + g_m2A
    v(drain1) put it at 0.316 against 0.330 through the tied node's
    transimpedance, because M2B's gate gets only 0.90 of X through its
    10 pF at 1 GHz (v(g2b) / v(X) printed by hand).
  - PSP's induced gate noise from the operating point (sig) did not give
    the gate-noise vector of an LNA block .noise (the model bench's LNA deck
    with a .noise added by hand) by orders of magnitude. The drain noise
    alone gives M2B within 2 % of its total in that run, so the model leaves
    the induced gate noise out.
  - The whole circuit's residual read 0.176, not 0.201, because ngspice
    prints only the part of a device's drain noise that is not correlated
    with its induced gate noise, S_id (1 - c^2), as the drain-noise vector,
    and adds the rest to the gate noise's (c = cigid, 0.49 for M1). The
    bench now divides by 1 - c^2.
  - A second .noise in one setting of the VVA deck failed with "no such plot
    named noise1", because ngspice numbers a noise run's plot after the runs
    before it. Each noise run now reads its spectrum from the current plot.

Production screen
-----------------

The lowest screening point read 0.8 dB low
  At each corner the detector-derived gain agreed within 0.1 dB at the upper
  four points and missed by 0.5 to 0.9 dB at the lowest (detector bench at
  tt, ss_cold and ff_hot). The calibration holds its square law within
  0.6 % from 5 to 311 mV, so the detector is not the cause. The tone raises
  the supply current, vdda drops about 5 uV, and det follows it, which takes
  about 1.1 dB off a 19 uV reading at tt. Reading det_ref with the tone on
  would remove it, but needs a second serial frame and five more tone
  windows, which the record's length does not allow in CI, so the row
  (a stretch row) stands at its figures.

The tone level at the pin is read, not assumed
  Taking the level at rf_in as half the source EMF was off by up to 1.4 dB,
  because S11 at 1 GHz is -14 to -19 dB over the corners. The procedure
  reads the level at the pin, as a tester that levels its source there
  would.

Layout
------

Overlapping substrate ties
  Two ptap1 cells placed over each other merged their contacts into contact
  bars (CntB). Ties now abut.

Metal1 notches at the ties
  The tie cells inset their Metal1 by 0.14 um in x and 0.09 um in y, so our
  own Metal1 left 0.01 um notches (M1.b). Each tie is covered with Metal1
  inset exactly 0.09 um.

Vias of one net too close
  Two wires of the same net side by side got via arrays 0.15 um apart (V2.b,
  V3.b, V4.b). Wires now keep clear of every existing wire, not only of other
  nets'.

Tail nodes split in two
  The upper and lower slices of a balun pair reached only their own tail unit,
  so LVS saw each tail node in two pieces. Tail buses join both halves.

Substrate ties off vss
  The tie ring had no path to the vss port. Wires from a tie strip to the vss
  bus join them.

PMOS units closer than their pSD spacing
  The steering block's PMOS units sit 0.6 um apart, and the pSD that each
  PCell draws 0.18 um past its active area left gaps of 0.24 um (pSD.b,
  0.31 um). pSD is now drawn over the gap between neighbouring units, which
  also gives every unit the same surroundings.

Divider nodes lost their names
  The divider units are joined head to head in Metal1, and nothing else
  touches their inner nodes, so LVS could not tie them to the schematic and
  the extracted netlist named them by position (net_100_01_n118_68). A label
  on each strap keeps the schematic's name (mix_a1 to mix_c11, ref_1 and
  ref_4 to ref_7), and a bench can start them from a nodeset.

Hazards found by resizing the steering devices
  The steering block is drawn from the schematic's sizes, so it was also
  built with every steering device about 10 percent larger and smaller. Two
  DRC errors came up that the present sizes happen to miss. On the tail
  mirror's 1.08 um fingers a source or drain bar is 0.24 um high, and a via
  pad beside a via column stood out of it on both sides (M2.b), so bars
  under 0.3 um are now drawn 0.3 um high. The tie column down the left edge
  abutted the tie strips at both ends, and at some lengths its end contacts
  came within 0.18 um of theirs (Cnt.b). It now stops 0.5 um short of both,
  with Metal1 still joining them. A resistor head and a tail-row drop of the
  same net (j_drain) also landed 0.03 um apart on one bus (M3.b, V3.b), so a
  drop that would land within 1 um of another of its net now shares its x.

Signal nets far above the wire estimates
  The first drawn core put 218 fF on each VVA output (estimate 15 fF), 244 fF
  on in_ac and 78 fF on M2B's gate net, and the extracted circuit lost 5 dB at
  2.5 GHz with S11 at -6.5 dB at ss_hot. Shorter trunks that stop where their
  drops land, buses kept off the tie strips, one trunk per output and the
  gate nets' ports beside M2B and M3 bring them to 137, 149 and 38 fF, and
  the extracted circuit meets every row at every corner (ac bench).

Benches and tools
-----------------

The ac bench's nodeset list went stale with the new core
  The list of nets that the ac bench starts from had been written by hand,
  and the steering removed or renamed a dozen of the VVA's nets. It is now
  written from the top level's schematic and the extracted core by
  benches/start_nets.py (``make starts``), and a test checks it against the
  extracted core that ``make extract`` builds.

The stability and startup decks stopped on the bias block's new ports
  Both instance the bias block and the VVA directly, and the first whole run
  after the steering gave no value for boost_loop_stability and
  bias_startup ("too few parameters"). Their instances take the output
  enables and the keeper port now, with every output enabled.

The lumped inductor was dropped from the netlist
  A subcircuit of our own named ``inductor`` never reached the simulation
  under signoff, which reported an unknown subcircuit. The same model named
  ``coil`` works, so the coil is called that.

A second transient of a d_cosim deck does not restart the logic
  An op, ac or second tran before the transient leaves the Icarus model
  without events, so the enables never rise. The chain bench runs its gain
  search and each wake transient as separate ngspice runs from a script.

Source resistor at 317 K in the noise bench
  A resistor written with ``temp=16.85`` sat at 317 K whatever the circuit
  temperature. The 50 ohm source is now silent and the noise figure adds the
  290 K source noise as F = 1 + v_n^2 / (4 k T_0 R_s).

Notes of ngspice inside a parsed line
  ngspice writes its gmin-stepping notes to stderr, and with both streams in
  one file a note landed in the middle of an echoed device line. The
  operating-point bench keeps stderr apart.

Device probes on the extracted core
  The extracted core renumbers its devices, so the operating-point report
  finds each signal device by its drain, gate and source nets and probes every
  finger drawn for it.

Extracted core twenty times slower than its schematic
  Magic extracts every gate finger as a transistor, about 1,500 in the VVA,
  and the ac bench took some 20 minutes a corner. ``make extract`` merges the
  parallel fingers of each device into one instance with m set to their count
  and the mean junction areas, which the kit's model multiplies exactly
  (drain current and gate capacitance agree with the separate fingers to the
  printed digits). A merge into ng fingers was tried first and dropped: with
  pre_layout=0 the kit divides the gate fringe by ng, so a 32u, ng=8 device
  showed 27 fF of gate capacitance against 38 fF for its eight fingers.

A gate contact lost its poly enclosure to the snap
  With the cascode redrawn at 120 fingers (a size later dropped), one gate
  strap's first contact sat 0.005 um inside the 0.07 um GatPoly enclosure
  (Cnt.d, signoff run signoff/core.toml --only drc,lvs). The contact count
  used the whole bar width, and snapping the first contact to the grid could
  move it past the edge. layout/kit.py now keeps one grid step spare on each
  side when it counts contacts.

The band noise record read an empty plot
  The noise bench's second .noise (0.4 to 2.5 GHz, for the datasheet plot)
  failed with no such vector, because a one-point .noise makes no integrated
  plot, so the band spectrum is noise2 and not noise3. The deck now selects
  noise2, with a comment saying why.

Two layouts built at once broke a fault build
  The planted faults rd1_half and m2a_ratio both rebuild the layout, and
  signoff builds them together. The kit's PCell library writes each
  preprocessed module to a fixed name in the temporary folder and removes it
  afterwards, so one KLayout removed the other's file and rd1_half's build
  failed (FileNotFoundError on via_stack_code_pre.py). ``make layout`` now
  gives KLayout a temporary folder under build/.

Extraction waited on its own output
  Once the core's configuration named the merged netlist, ``signoff extract``
  on that configuration refused to run until the file existed. The extraction
  now runs from a configuration of its own in layout/.

A mismatch sample lost its operating point
  One mismatch sample of the extracted core at ss_cold failed gmin and source
  stepping at vctrl 1.05 V, with the VVA mirror nodes at nan. A 1 Tohm shunt
  on every node (rshunt) lets it converge and moves no figure.

  With the combiner mend, samples 4 and 10 at ss_cold (``signoff sim
  signoff/lnvga.toml ac --corner ss_cold --samples 10``) failed at one point
  of the coarse vctrl sweep each (sample 4 at 0.30 V, sample 10 at 0.50 V):
  the direct Newton iteration, dynamic gmin stepping, true gmin stepping,
  source stepping and the transient operating point all failed, and every
  node read nan. A DC sweep of vctrl from 0 to 1.2 V in 10 mV steps on the
  same sample converges at every point in 3.5 s.

  The start is the cause. ngspice begins every operating point at 0 V, even
  right after an op at the same vctrl has converged, and from there the direct
  iteration fails at every point of every run. The dynamic gmin stepping that
  follows converges almost everywhere, which hid this. With the invalid
  floating-point exception unmasked under gdb once the circuit was read, the
  first NaN came from PSP103 in xbias.xm2s, the beta multiplier's enable
  switch, at the third load: after two undamped Newton steps 162 of the 370
  nets lay beyond 10 V, m2c at -1.1e8 V. The next solve spreads the NaN to
  every node, vdda included. At the present state no sample fails outright,
  but sample 9 at ss_cold needed the transient operating point at 0.629 V.

  The ac bench now sweeps vctrl once from 0 to 1.25 V in 10 mV steps and,
  before each analysis, sets nodesets on 184 named nets to the sweep's values
  at the nearest step (benches/common/starts.inc). Every operating point then
  converges in the direct iteration, in about 0.06 s against 1.2 s of gmin
  stepping. Samples 4 and 10 of the mended core, rerun from a copy of that
  state, complete with a range of 51.2 and 54.8 dB at 1 GHz.

  Attempts, each on a sample's deck:

  ==========================================  ================================
  attempt                                     result
  ==========================================  ================================
  itl1=500                                    fails at 0.30 V as before
  itl1=1000 gminsteps=100 srcsteps=100        fails at the first operating
                                              point
  optran 1 1 1 1n 2u 0                        fails at 0.30 V, timestep too
                                              small
  optran 1 1 1 10p 10n 0                      fails at 0.30 V
  noopiter                                    fails at 0.30 V, range 51.2 dB
                                              from the other points
  gminsteps=20, gminsteps=5                   fail at the first points
  op alone at 0.30 V in a fresh run           fails the same way, so the ac
                                              before it is not the cause
  op twice at one point                       the second op's direct iteration
                                              fails too, from the same start
  reset before each ac                        converges where it did before,
                                              0.4 s more a point
  direct iteration only, itl1 1 to 100        nan from the first solves
  KLU in place of Sparse                      nan as before
  gmin=1e-3                                   nan as before
  rshunt 1e9, 1e6, 1e4                        nan as before
  rshunt 1e3                                  converges, but loads every node
  nodesets on all 351 nets at 0.63 V          direct iteration converges from
                                              0.30 to 1.0 V, not at 0.05 V
  same, named nets independent of vctrl       converges from 0.05 to 0.63 V,
                                              not at 1.2 V
  same, the 123 nets of the VVA and bias      nan
  every named net from the DC sweep at the    converges at every point
  nearest 10 mV step                          (adopted)
  ==========================================  ================================

Chain's sweep line broken by a note
  As in the operating-point bench, a gmin-stepping note on stderr landed inside
  a printed sweep line. The chain keeps stderr apart.

Chain standby record stopped at the falling en
  After the fixture's ground return and the input network were added, the
  keep_bias standby record, held to 20 ps steps from the start, stopped at
  every corner with "timestep too small" at 1.3 us, the falling en, naming
  the vctrl source's branch. A record held to 20 ps only from 1.0 us passed
  the same edge, so the failure depends on the step history, and its cause
  was not found. The record now leaves the step to the truncation-error
  control until the tone starts at 1350 ns and holds it to 20 ps from there,
  and the bench fails if any later step is longer (benches/chain.py).

ngspice runs of CI longer than 5 minutes
  In the last clean-clone CI run the chain's standby record took 11.6
  minutes at tt and the detector's whole screen 286 s, so a busy machine
  could reach a bench's time limit. Each record now holds its fine step only
  where a figure is read and leaves the step free elsewhere (ngspice reads
  nostepsizelimit again when a paused run resumes, so the deck pauses with
  ``stop when`` and resumes with the cap on). The detector reads each
  control point in an ngspice run of its own that starts one point early,
  and the chain and detector records use KLU. On the shared machine the
  longest runs went from 381 to 148 s (detector), 173 to 114 s (IIP3), 131 to
  30 s (power-down) and about 320 to 162 s (chain), with wake times
  unchanged, the detector's gain error 0.743 to 0.731 dB at tt and IIP3
  within 0.002 dB.

The controller was not loaded from a path with capitals
  A clean-clone CI run in a folder named with capitals failed the chain at
  every corner (no rising edge of the enables) and left the detector's
  records running until the bench's 20-minute limit. ngspice lowercases the
  model line, the d_cosim path included, so ivlng could not open the
  compiled controller, printed "Unable to open input file" and either ran
  with the enables unknown or waited for ever, and the error search did not
  catch the message. The chain and the detector now copy ctrl.vvp into each
  run folder and name it there without a path, a deck that runs the
  controller without one fails before ngspice starts, and the error search
  includes the message (tests/test_measure.py runs the controller from a
  folder named with capitals).
