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
the VVA output loaded by the buffer. One VVA tail current is steered between
the two baluns, so the supply power does not depend on the gain setting.
vctrl = 0 V gives maximum gain, and the gain falls monotonically to the null
at v_null, where both baluns carry the same current. v_null sits at 0.513 to
0.518 of vdda over the four corners (0.618 V at tt) and at 0.500 to 0.524 of
vdda over 40 mismatch samples. Past it a clamp holds balun B's share at 0.52,
and every step of vctrl up to 1.2 V stays 25.7 dB or more below maximum
(ac bench of the sign-off run below, extracted core).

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
| gain, lowest from 0.4 to 2.5 GHz (dB) | >= 12 | 18.1 | 15.7 | 15.1 | 19.3 | ac |
| gain control range at 1 GHz (dB) | >= 30 | 57.2 | 56.3 | 56.0 | 58.1 | ac |
| same, worst of 10 mismatch samples (dB) | >= 30 | 50.4 | 48.3 | 48.6 | 52.5 | ac |
| gain control range at 402 MHz (dB) | >= 30 | 64.9 | 63.8 | 63.5 | 65.9 | ac |
| same, worst of 10 mismatch samples (dB) | >= 30 | 58.2 | 56.0 | 56.3 | 60.4 | ac |
| gain control range at 2.45 GHz (dB) | >= 30 | 51.6 | 51.6 | 51.4 | 51.8 | ac |
| same, worst of 10 mismatch samples (dB) | >= 30 | 43.8 | 42.1 | 42.5 | 45.6 | ac |
| null position v_null / vdda | 0.49 to 0.55 | 0.515 | 0.513 | 0.518 | 0.516 | ac |
| same, 10 mismatch samples | 0.49 to 0.55 | 0.502 to 0.523 | 0.500 to 0.524 | 0.504 to 0.524 | 0.505 to 0.521 | ac |
| far branch, lowest depth below maximum past the null (dB) | >= 20 | 27.1 | 27.9 | 26.5 | 25.7 | ac |
| balun B's share f at vctrl = 0 | none | 0.0006 | 0.0002 | 0.0040 | 0.0040 | op |
| worst S11 over the band and vctrl (dB) | <= -7 | -14.0 | -11.2 | -11.0 | -14.8 | ac |
| noise figure at 1 GHz (dB) | <= 5 | 3.41 | 3.27 | 4.21 | 3.72 | noise |
| largest noise figure from 0.4 to 2.5 GHz (dB) | <= 5 | 4.21 | 4.31 | **5.37** | 4.86 | noise |
| 402 MHz gain in transient (dB) | >= 12 | 18.7 | 17.8 | 16.9 | 19.3 | chain |
| wake from en, worse of max gain and 30 dB down (ns) | <= 500 | 343 | 430 | 331 | 288 | chain |
| same at maximum gain (ns) | none | 262 | 275 | 275 | 257 | chain |
| DC step at the VVA output at wake, worst record (mV) | <= 20 | 12.8 | 15.0 | 10.4 | 14.5 | chain |
| wake from keep_bias standby, max gain, 30 dB down (ns) | none | 210, 334 | 220, 387 | 222, 324 | 202, 292 | chain |
| analog supply current in keep_bias standby (uA) | <= 250 at tt | 179 | 132 | 156 | 243 | chain |
| supply power at maximum gain (mW) | <= 24 | 22.8 | | | | power |
| supply power, largest over vctrl from 0 to 1.2 V (mW) | <= 24 | 22.8 | | | | power |
| power-down current (uA) | <= 10 | | | | 4.5 | powerdown |
| boost loop phase margin (deg) | >= 45 | 140 | 139 | 140 | 141 | stability |
| bias start against a forced start (ns) | <= 2000 | 76 | 124 | 105 | 63 | startup |
| smallest V_DS - V_dsat, signal path and steering (mV) | >= 50 | 118 | 67 | 70 | 154 | op |
| same at ff_hot with 1.08 V (mV) | >= 50 | | | | 78 | op |
| enables low after en falls, clk stopped (ns) | <= 5 | | | | 1.2 | powerdown |
| IIP3, two tones at 1.00 and 1.01 GHz (dBm) | >= -10, stretch | **-14.0** | | | | iip3 |
| detector-derived gain against transistor gain, upper 20 dB of control (dB) | <= 1.5, stretch | 0.61 | 0.53 | 0.85 | 0.80 | detector |
| model against transistor gain at 1 GHz, upper 20 dB of control (dB) | <= 1 | 0.13 | 0.14 | 0.13 | 0.12 | model |
| model's cancellation error 1 - g_m2A G_m1 R_d1 / g_m2B | -0.35 to 0.25 | -0.107 | 0.007 | 0.065 | -0.223 | model |
| model's noise figure at 1 GHz and maximum gain, whole circuit's in brackets (dB) | within 0.5 | 3.31 (3.41) | 3.17 (3.27) | 4.10 (4.21) | 3.60 (3.72) | model |
| M1's noise residual at 1 GHz, model's, whole circuit's in brackets | none | 0.232 (0.201) | 0.245 (0.217) | 0.245 (0.219) | 0.230 (0.196) | model |
| controller bench failures, unknown outputs after reset | 0, 0 | 0, 0 | | | | logic |
| routing violations; setup and hold slack slow, fast (ns) | 0; >= 0 | 0; 4.54, 0.29; 5.53, 0.12 | | | | flow |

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
and ff_hot in the same run. The corner crossings in doc/crossings.rst (`make
crossings`) were run before the VVA steering and have not been run since.

Bold figures miss their limit. Two items stay on signoff/pending: the
largest noise figure over the band at ss_hot, 5.37 dB at 2.5 GHz against our
own 5 dB, where nine recorded attempts have not reached it (design notes),
and the IIP3 stretch row, which three recorded attempts left about 4 dB
short. The range rows at 402 MHz and 2.45 GHz, the band noise row and the
rows on power over the gain range, the null's position, the far branch, the
wake step, standby current and the model's noise figure are the project's
own. They hold the circuit where the product works, while the
specification's rows look at 1 GHz and maximum gain.

The table's figures come from the clean-clone `.ci/run` of 6ca8bdd, with an
empty HOME and nothing else running (spec check 1599 s, OPEN with the band
noise row alone). An earlier clean-clone run, before the ac bench's nodesets
left out the divider nodes that the planted reference-tap fault renames,
failed that fault and gave the same figures within 0.001. Wall time of each
bench in the run of 6ca8bdd, from the first to the last file written in a
run folder, and for one ngspice run from its deck to its log, with 8 cores
fully loaded:

| bench | runs | longest run (s) | longest ngspice run (s) |
|---|---|---|---|
| ac | 44 (4 corners, 40 mismatch samples) | 66 | 66 |
| noise | 4 | 7 | 6 |
| op | 5 | 5 | 5 |
| power | 1 | 18 | 18 |
| powerdown | 1 | 139 | 139 |
| stability | 4 | 99 | 99 |
| startup | 4 | 240 | 240 |
| chain | 4 | 751 | 667 |
| iip3 | 1 | 295 | 295 |
| detector | 4 | 610 | 307 |
| model | 4 | 380 | 302 |
| logic | 1 | under 1 | none |
| flow | 1 | 71 | none |

The chain bench runs four records for each corner (both settings, from
power-down and from standby), so sixteen chain records share the machine
with the detector and the model. Under that load its longest record took
667 s and the bench 751 s, against its 30-minute limit. That record, the
30 dB wake at tt, took 234 s run alone on an otherwise idle machine
(`ngspice -b run.sp` in a copy of its run folder). The other records were
not timed idle.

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
