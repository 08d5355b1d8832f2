# LNVGA

A wideband low-noise variable-gain amplifier for 0.4 to 2.5 GHz on IHP SG13G2
at 1.2 V. One front end covers the 402 MHz implant band, the 608 MHz
telemetry band and 2.4 GHz. A noise-cancelling common-gate LNA with gm-boosting
sets the noise figure, and a voltage-variable attenuator built from two active
baluns whose outputs subtract gives the gain control. Two source followers
drive the next stage. A square-law detector and an analog test mux let a
tester screen gain with a CW tone and a DC meter, and a small serial
controller sequences the power-up so that the receiver can sleep between
packets.

```
          vdda (1 nH bond wire, damped 120 pF decoupling)
rf_in -L-||- X --[lna]-- lna_out --[vva: balun A - balun B]-- vout_p/n --[buffer]-- out_p/n
   coil Cdc                                   ^ vctrl                         |
[bias: beta multiplier] -> ib, vb    [ctrl.sv] -> bias_en, rf_en,     [detector]--[mux]-- test
                                                  precharge, det_en, mux_en, mux_sel
```

| block | file | what it does |
|---|---|---|
| lna_core | design/lna_core.spice | drawn: CG match M1 with gm-boost M3, M2A/M2B noise-cancelling combiner under a cascode, X held at 0.2 V by a servo |
| lna | design/lna.spice | lna_core with its coils (16 nH, 7.5 nH), coupling capacitors and decoupling |
| vva_core | design/vva_core.spice | drawn: balun A and balun B, each as section 2.3 of the SBCCI 2015 paper, on 85 ohm shared loads; one tail current steered between their tail mirrors by a degenerated NMOS pair on vctrl / 2 + vdda / 3 against 7 vdda / 12, clamped at f = 0.52; vb replica, precharge replica and standby keeper |
| vva | design/vva.spice | vva_core with its input coupling capacitor and 20 pF on the AC-ground node vb, which is also the port for the bias block's keeper current |
| buffer | design/buffer.spice | two AC-coupled NMOS source followers, 1.5 mA each |
| bias | design/bias.spice | beta multiplier whose unit is one M2B finger at M2B's current density, cascoded, with start-up and power-down; four 50 uA outputs (at tt), each switched at its mirror by the enable of the block it feeds, and a 10 uA keeper output |
| detector | design/detector.spice | square-law pair against a matched reference pair, 10 ns filters |
| mux | design/mux.spice | eight transmission gates to the test pin, all open when disabled |
| coil | design/coil.spice | lumped inductor, series L and R with Q = 8 at 2.5 GHz, outside the drawn core |
| lnvga | design/lnvga.spice | top level: blocks, 1.2 nH input coil and 20 pF DC block, damped decoupling, logic input buffers |
| ctrl | rtl/ctrl.sv | serial test-mode register and enable sequencer |

Gain is v(vout_p, vout_n)/v(rf_in), from the input pin where S11 is measured to
the VVA output loaded by the buffer. vctrl = 0 V gives maximum gain, and the gain
falls monotonically to the null at v_null. Past it, at vctrl = 1.0 V, the gain
is 26.0 to 27.3 dB below maximum over the four corners. v_null is 0.70 V at tt
and 0.62 to 0.80 V over the four corners (the ac bench of the sign-off run
below, extracted core).

## Results

The LNA and VVA core is drawn (doc/core.png, LNA left, VVA right) and passes
DRC and LVS in signoff/core.toml. The figures below were simulated by `signoff
run signoff/lnvga.toml` in `.ci/run` on a clean clone. The whole-circuit
benches run that core extracted (Magic, C only, fingers merged by `make
extract`) with every other block on its schematic, and the controller in
d_cosim where the bench needs it. The full specification table is in
build/signoff/lnvga/spec/table.md after a run.

![drawn core](doc/core.png)

| figure | limit | tt | ss_cold | ss_hot | ff_hot | bench |
|---|---|---|---|---|---|---|
| gain, lowest from 0.4 to 2.5 GHz (dB) | >= 12 | 18.4 | 16.1 | 15.5 | 19.6 | ac |
| gain control range at 1 GHz (dB) | >= 30 | 57.7 | 56.6 | 56.6 | 58.9 | ac |
| same, worst of 10 mismatch samples (dB) | >= 30 | 50.5 | 37.2 | 49.4 | 53.3 | ac |
| gain control range at 402 MHz (dB) | >= 30 | 65.5 | 64.4 | 64.4 | 66.7 | ac |
| same, worst of 10 mismatch samples (dB) | >= 30 | 58.4 | 37.6 | 57.1 | 61.0 | ac |
| gain control range at 2.45 GHz (dB) | >= 30 | 51.0 | 50.2 | 50.1 | 51.9 | ac |
| same, worst of 10 mismatch samples (dB) | >= 30 | 43.4 | 36.0 | 42.2 | 46.1 | ac |
| worst S11 over the band and vctrl (dB) | <= -7 | -14.1 | -11.2 | -11.0 | -14.5 | ac |
| noise figure at 1 GHz (dB) | <= 5 | 3.40 | 3.25 | 4.18 | 3.70 | noise |
| largest noise figure from 0.4 to 2.5 GHz (dB) | <= 5 | 4.20 | 4.26 | **5.31** | 4.84 | noise |
| 402 MHz gain in transient (dB) | >= 12 | 18.9 | 17.9 | 17.3 | 19.6 | chain |
| wake from en, worse of max gain and 30 dB down (ns) | <= 500 | 363 | 383 | 380 | 373 | chain |
| wake from keep_bias standby, max gain (ns) | none | 253 | 273 | 270 | 236 | chain |
| analog supply current in keep_bias standby (uA) | none | 367 | 276 | 322 | 492 | chain |
| supply power at maximum gain (mW) | <= 24 | 22.9 | | | | power |
| power-down current (uA) | <= 10 | | | | 3.6 | powerdown |
| boost loop phase margin (deg) | >= 45 | 140 | 139 | 140 | 141 | stability |
| bias start against a forced start (ns) | <= 2000 | 74 | 120 | 102 | 61 | startup |
| smallest V_DS - V_dsat, signal path (mV) | >= 50 | 108 | 66 | 66 | 134 | op |
| same at ff_hot with 1.08 V (mV) | >= 50 | | | | 88 | op |
| enables low after en falls, clk stopped (ns) | <= 5 | | | | 1.2 | powerdown |
| IIP3, two tones at 1.00 and 1.01 GHz (dBm) | >= -10, stretch | **-14.0** | | | | iip3 |
| detector-derived gain against transistor gain, upper 20 dB of control (dB) | <= 1.5, stretch | 0.73 | 0.51 | 0.58 | 0.87 | detector |
| model against transistor gain at 1 GHz, upper 20 dB of control (dB) | <= 1 | 0.54 | 0.43 | 0.38 | 0.62 | model |
| model's cancellation error 1 - g_m2A G_m1 R_d1 / g_m2B | -0.35 to 0.25 | -0.107 | 0.007 | 0.065 | -0.223 | model |
| model's noise figure at 1 GHz and maximum gain, whole circuit's in brackets (dB) | none | 2.31 (3.40) | 2.35 (3.25) | 3.14 (4.18) | 2.34 (3.70) | model |
| M1's noise residual \|e / (2 - e)\| at 1 GHz, model's, whole circuit's in brackets | none | 0.051 (0.176) | 0.003 (0.191) | 0.034 (0.190) | 0.100 (0.171) | model |
| controller bench failures, unknown outputs after reset | 0, 0 | 0, 0 | | | | logic |
| routing violations; setup and hold slack slow, fast (ns) | 0; >= 0 | 0; 4.92, 0.27; 5.69, 0.11 | | | | flow |

Every circuit figure in the table but the bias start is from the whole
circuit with the extracted core (the run folders' cells name build/extracted/
for lna_core and vva_core). The bias start comes from the startup bench
(benches/startup.sp), which runs the bias block's schematic alone with a
diode load on each output. The model rows come from the model fitted to block
runs on the extracted core, the logic rows from Icarus and the flow rows from
the routed controller in OpenSTA. The
datasheet (doc/datasheet.rst) carries the same table, written from the run by
`make datasheet`. The core's own row, the VVA alone from the LNA's output
impedance into the buffer (vva_range, at least 30 dB), passed at tt, ss_cold
and ff_hot in the same run. The corner crossings (ff at 1.08 V and 85 C, ff
at 1.32 V and -20 C, ss with bcs passives, ff with wcs passives) are in
doc/crossings.rst, from `make crossings`. Every row holds there except the
band noise row at ff with 1.08 V and 85 C (5.07 dB), which is on the pending
list with ss_hot.

Bold figures miss their limit. Two items stay on signoff/pending: the
largest noise figure over the band at ss_hot, 5.31 dB at 2.5 GHz against our
own 5 dB, where nine recorded attempts have not reached it (design notes),
and the IIP3 stretch row, which three recorded attempts left about 4 dB
short. The range rows at 402 MHz and 2.45 GHz and the band noise row are
the project's own. They hold the circuit where the product works, while the
specification's rows look at 1 GHz.

Wall time of each bench in that CI run (from the first to the last file
written in a run folder, and for one ngspice run from its deck to its log).
Benches run in parallel on 8 cores, so the spec check as a whole took
1084 s, the planted faults 334 s, and the whole of .ci/run 24 min 36 s. The
longest single ngspice run, the chain's record at the 30 dB setting, took
299 s there with the machine fully loaded. On an otherwise idle machine it
takes 150 s (`signoff sim signoff/lnvga.toml chain --corner tt`, its three
records side by side), and the detector's longest run 134 s
(`signoff sim signoff/lnvga.toml detector --corner ss_cold`).

| bench | runs | longest run (s) | longest ngspice run (s) |
|---|---|---|---|
| ac | 44 (4 corners, 40 mismatch samples) | 53 | 53 |
| noise | 4 | 6 | 6 |
| op | 5 | 5 | 5 |
| power | 1 | 59 | 59 |
| powerdown | 1 | 32 | 32 |
| stability | 4 | 41 | 41 |
| startup | 4 | 109 | 109 |
| chain | 4 | 387 | 299 |
| iip3 | 1 | 165 | 164 |
| detector | 4 | 456 | 247 |
| model | 4 | 299 | 159 |
| logic | 1 | under 1 | none |
| flow | 1 | 60 | none |

## Using it

The project needs the `signoff` tool, ngspice 45 with XSPICE d_cosim and
Icarus Verilog, KLayout 0.30 with the kit's PCells, yosys and OpenROAD with
the OpenROAD flow scripts, and Python 3 with numpy and pytest (matplotlib for
the datasheet plots). Only a `signoff run` whose
last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything
that failed is on signoff/pending.

The whole circuit at the typical corner, every bench, printing its figures:

    make typical

The tests (the command that CI runs):

    make test

`make logic` runs the controller's self-checking bench and reset test in
Icarus, and `make flow` takes the controller through the stock OpenROAD flow
(ORFS under $FLOW_HOME) into build/flow/ and times the routed design at the
slow and fast Liberty corners. After a `make signoff`, `make datasheet`
rewrites the datasheet's table and plots from its run folders.

`make layout` draws the core into build/gds/, and `make extract` extracts it
(Magic, C only) and merges the parallel gate fingers into one instance each,
which the whole-circuit benches then simulate. `make signoff` runs `signoff
run signoff/lnvga.toml` over every corner and mismatch sample; signoff/core.toml
judges the core's DRC, LVS and its own row. `make crossings` runs the corner
crossings once and rewrites their table. It fails when the run fails or when a
row of its benches has no value at a crossing. `.ci/run` installs what it needs,
builds the controller, draws and extracts the core, runs the tests and then
`signoff run` on each configuration in signoff/.

## Layout of the repository

| folder | contents |
|---|---|
| design/ | one SPICE subcircuit per block |
| layout/ | the KLayout scripts that draw the core, and the finger merge for its extracted netlist |
| rtl/ | the controller, and its self-checking bench and reset test in rtl/tb/ |
| flow/ | the stock OpenROAD flow's configuration for the controller, its constraints and the slack script |
| benches/ | the sign-off benches (ngspice decks and command scripts), the measurement code, and the table and plot writers |
| benches/blocks/ | stand-alone block testbenches at tt |
| tests/ | tests of the measurement code, with their inputs in tests/cases/ and the planted faults in tests/faults/ |
| signoff/ | configuration, the copy of the locked limits, the pending list |
| doc/ | datasheet, design review, design notes, corner crossings, plots and the core's picture |
