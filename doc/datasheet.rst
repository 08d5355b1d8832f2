LNVGA datasheet
===============

The LNVGA is a wideband low-noise variable-gain amplifier for 0.4 to 2.5 GHz
on IHP SG13G2 at 1.2 V. One front end covers the 402 MHz implant band, the
608 MHz telemetry band and 2.4 GHz, with more than 30 dB of gain control, a
noise figure under 5 dB at 1 GHz and a wake from power-down in under 500 ns,
so the receiver can sleep between packets. A square-law detector and an
analog test mux let a tester screen the gain with a CW tone and a DC meter.

The input stage is a common-gate LNA whose matching device has its
transconductance raised by a local common-source feedback transistor
(gm-boosting), with a common-source path that cancels the matching device's
channel noise at the combiner. A voltage-variable attenuator (VVA) follows,
made of two active baluns whose cross-connected outputs subtract. One tail
current is steered between the two baluns by vctrl, so the supply power does
not change with the gain, and the null sits at a resistor ratio of vdda. Two
source followers drive the next stage (300 fF on each output). A beta
multiplier biases every block, and a small controller loads a serial test
register and sequences the power-up.

Block diagram
-------------

::

             vdda (1 nH bond wire, damped on-chip decoupling)
   rf_in -||-- X --[LNA]-- lna_out --[VVA: balun A - balun B]-- vout_p/n --[buffer]-- out_p/n
          Cdc                                  ^ vctrl                          |
   [bias: beta multiplier] -> ib, vb    [ctrl] -> bias_en, rf_en,         [detector]--[mux]-- test
                                                  precharge, det_en, mux_en, mux_sel

Gain is the voltage gain v(vout_p, vout_n)/v(rf_in), from the input pin
where S11 is measured to the VVA's differential output loaded by the buffer.
vctrl = 0 V gives maximum gain, with balun B's share of the tail current
below 0.004 at every corner. The gain falls monotonically to a null at
v_null, 0.513 to 0.518 of vdda over the corners (0.618 V at tt), where both
baluns carry the same current. Past it a clamp holds balun B's share at
0.52, and the gain stays 25.7 dB or more below maximum up to vctrl = 1.2 V.
The usable control range is 0 V to v_null. The supply power is the same at
every gain setting within 0.7 mW (plot below).

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 14 8 78

   * - pin
     - type
     - description
   * - rf_in
     - in
     - RF input, 50 ohm match, DC blocked on chip
   * - out_p, out_n
     - out
     - buffer outputs, each for a 300 fF load
   * - vctrl
     - in
     - gain control, 0 V for maximum gain
   * - test
     - out
     - analog test pin through the mux, high impedance when mux_en is low
   * - en
     - in
     - wake request, asynchronous
   * - clk
     - in
     - 32 MHz reference clock, running whenever en can rise, may stop while en
       is low
   * - rst_n
     - in
     - asynchronous reset, active low, every block powered down
   * - sclk, sdi, csb
     - in
     - serial port, sampled by clk
   * - sdo
     - out
     - serial readback
   * - vdda
     - supply
     - analog supply, 1.08 to 1.32 V
   * - vddd
     - supply
     - logic supply, equal to vdda
   * - vss
     - supply
     - ground

The controller drives the analog blocks through their own input buffers:

.. list-table::
   :header-rows: 1
   :widths: 16 84

   * - signal
     - what it runs
   * - bias_en
     - the beta multiplier and its mirrors; rises with en, held by keep_bias
   * - precharge
     - from the synchronised en until rf_en rises: the LNA, the VVA's mirrors
       and steering, and a second vb replica, together with the bias outputs
       that feed them
   * - rf_en
     - the LNA, the VVA (its balun tails through a 20 ns ramp) and the buffer
   * - det_en
     - the detector and its bias output
   * - mux_en, mux_sel
     - the test mux and its vdda / 2 divider

Test register
-------------

One 8-bit register, reset value 0x40.

.. list-table::
   :header-rows: 1
   :widths: 10 14 10 66

   * - bits
     - name
     - reset
     - function
   * - 2:0
     - mux_sel
     - 0
     - test pin source: 0 detector, 1 detector reference, 2 bias vref,
       3 vctrl sense, 4 node X (through 10 kohm), 5 VVA common mode, 6 vss,
       7 vdda/2
   * - 3
     - mux_en
     - 0
     - connects the selected source to the test pin
   * - 4
     - det_en
     - 0
     - powers the detector
   * - 5
     - keep_bias
     - 0
     - keeps the bias running while en is low (standby)
   * - 7:6
     - rf_delay
     - 1
     - clk cycles from precharge rising to rf_en on a wake from power-down,
       2(n + 1)

Serial port
~~~~~~~~~~~

The port is sampled by clk through two-stage synchronisers, so sclk must stay
at or below clk/4 (8 MHz), and sdi must be stable from one clk period before
to one clk period after each rising sclk edge. A frame starts when csb falls. Each rising sclk
edge while csb is low shifts sdi in, MSB first, and the old register contents
shift out on sdo, MSB first, with sdo changing two to three clk periods after
each rising sclk edge. When csb rises the frame is latched only if it held
exactly 8 rising sclk edges; a frame of any other length is dropped and the
register keeps its contents. rst_n returns the register to 0x40 at any time,
also in the middle of a frame.

Wake and sleep
~~~~~~~~~~~~~~

A rising en raises bias_en at once, without waiting for clk, and bias_en
starts the beta multiplier. en also passes a two-stage synchroniser, and the
clk edge that sees the synchronised en (3 clk periods, 94 ns at 32 MHz) raises
the controller's precharge output. rf_en follows rf_delay later (4 clk periods
at reset, 125 ns), which powers the LNA, the VVA and the buffer and ends the
precharge. The bias block takes 61 to 120 ns to start over the corners
(startup bench), so it runs well before rf_en rises. The gain is within 1 dB
of its final value 257 to 275 ns after en rises at maximum gain, and 288 to
430 ns at the 30 dB setting (chain bench, register at reset), where the
gain is the small difference of the two baluns and settles last. The DC
step at the VVA's output from rf_en on stays within 15 mV. If keep_bias
already holds the bias, rf_en follows the synchroniser by rf_delay alone,
162 ns after en, and the gain settles 202 to 222 ns after en at maximum gain
(Standby with keep_bias, below). precharge still rises at the third clk edge in that case,
so it is one clk period shorter.

A falling en clears rf_en, precharge and bias_en at once, without a clk edge,
so clk may stop as soon as en is low. keep_bias holds bias_en (and only
bias_en) through the idle slot, once the clk edge that sees the synchronised
en has passed. An en pulse shorter than that leaves the bias off. Both
enables are low about 1.2 ns after en falls in the whole-circuit benches, with
clk stopped 1 ns after the edge.

Electrical characteristics
--------------------------

The figures below come from the last whole ``signoff run signoff/lnvga.toml``
in CI, and ``make datasheet`` (benches/spec_table.py) writes the table from
that run. Every circuit figure but the bias start-up is from the whole circuit
in ngspice with the LNA and VVA core drawn and extracted (Magic, capacitance
only, as ``make extract`` writes it) and every other block on its schematic.
The bias start-up bench runs the bias block's schematic alone, and the table's
last column gives the source of each row. The corners are:

.. list-table::
   :header-rows: 1

   * - corner
     - process
     - vdda, vddd (V)
     - temperature (C)
     - resistors, capacitors
   * - tt
     - typical
     - 1.2
     - 27
     - typical
   * - ss_cold
     - slow
     - 1.08
     - -20
     - wcs
   * - ss_hot
     - slow
     - 1.08
     - 85
     - wcs
   * - ff_hot
     - fast
     - 1.32
     - 85
     - bcs

.. include:: datasheet_table.rst

Further crossings of process, supply, temperature and passives, run once
outside CI with ``make crossings``, are in Corner crossings. They were run
before the VVA steering and have not been run since.

Typical curves
--------------

The plots are written by ``make datasheet`` (benches/plots.py) from the run
folders of the same sign-off run, and each names its bench.

.. image:: gain_vctrl.png

The gain law is plotted against vctrl / vdda, since the null sits at a
resistor ratio of the supply. The coarse 50 mV grid does not reach the
null's depth, which the ac bench finds by its search.

.. image:: power_gain.png

.. image:: band.png

The noise figure is specified at 1 GHz and rises toward both band edges. At
tt it is 4.20 dB at 402 MHz, 3.76 dB at 608 MHz and 4.12 dB at 2.45 GHz
(nf_channel lines of ``signoff sim signoff/lnvga.toml noise --corner tt``,
extracted core). Below 1 GHz the VVA's share grows, because the baluns'
AC-ground node vb passes its source's noise to M5 and M6, so vb is decoupled
with 20 pF (20 ohm at 402 MHz). Above 2 GHz the LNA's output pole against the
VVA's input lowers the gain ahead of the VVA. The largest figure over 0.4 to
2.5 GHz (noise_figure_band) is 5.37 dB at ss_hot, at 2.5 GHz, which is above
5 dB and on the pending list.

.. image:: wake.png

Drawn core
~~~~~~~~~~

.. image:: core.png

The LNA core (left) and the VVA core (right) pass DRC and LVS in
``signoff run signoff/core.toml``, which also holds the VVA alone to 30 dB of
range from the LNA's output impedance into the buffer.

Under the balun array, the VVA core holds its steering side in rows. From
the top, the PMOS loads and copies, the clamp mirror and the precharge source
share one well on vdp. Then come the steering pair with the clamp replica
MJR at both ends, the resistors, and the tail mirror with the vb replicas.
Each matched group is interleaved in one row, its units mirrored about the
row's middle so that every device has the same centroid (ABBA for the
pair), with dummies at both ends.
The two steering dividers are one array of equal 10 k units in the same
orientation, so the null depends on unit ratios alone. The rest of the bias
(mirror input, vb source, tail references, switches and the run gate) fills
the rows below.

Model
-----

model/ holds a Python model of the chain that is fitted at each corner from
block runs on the extracted core: the LNA's G_m1 = g_m1 (1 + g_m3 R_3), its
cancellation error 1 - g_m2A G_m1 R_d1 / g_m2B, gain and noise factor after
section 2.2 of the SBCCI 2015 paper "Wideband Low Noise Variable Gain
Amplifier", and the VVA as balun A minus balun B after its section 2.3. The
LNA and the VVA share vdda and the ground return, so the model solves them
together with the VVA's input admittance and its supply current. The VVA is
steered by f(vctrl), balun B's share of the tail current read from the tail
devices of the VVA block run, and the model's null, where f = 0.5, lies
within 1 mV of the null that the ac bench finds at every corner. The model
matches the whole circuit's gain at 1 GHz over the upper 20 dB of control
within 0.12 to 0.14 dB over the corners (row model_gain, at most 1 dB), and its
gain against vctrl and frequency at each corner is in Model records (``make
model-records``).

Its noise factor at 1 GHz carries every noise source that the whole
circuit's noise run shows above 3 % of the output noise. Each LNA source is
a noise current at its node, from the operating point's drain noise or the
kit's resistors, through that node's transimpedance to the LNA output. M1
goes through the cancellation at the frequency, and the VVA with the buffer
through its input-referred noise from a noise run of the VVA block driven
from the LNA's output impedance. The model's noise figure follows the whole
circuit's within 0.09 to 0.12 dB (row model_noise, at most 0.5 dB):

=======  ==========  ================  =============  ==================
corner   model (dB)  whole circuit     difference     gain error (dB)
                     (dB)              (dB)
=======  ==========  ================  =============  ==================
tt       3.30        3.40              0.10           0.13
ss_cold  3.16        3.25              0.09           0.14
ss_hot   4.07        4.18              0.11           0.11
ff_hot   3.58        3.70              0.12           0.11
=======  ==========  ================  =============  ==================

The row noise_cancellation holds the low-frequency error e. At 1 GHz the
CG drain lags X by 25 to 35 degrees, mostly because the boosted G_m1 lags,
so more of M1's noise is left than the low-frequency condition predicts.
With the input matched, M1's noise reaches the output reduced by its
residual against the source's noise, e / (2 - e) at low frequency, and M1's
part of F - 1 is the residual squared times (gamma/alpha)_1 g_m1 R_S. At
1 GHz the residual is 0.23 to 0.25 in the model and 0.20 to 0.22 in the
whole circuit, where the low-frequency condition gives 0.003 to 0.10. That
part is 0.010 to 0.016, about 1 % of F - 1, so the noise figure hardly
depends on it.

The figures come from ``signoff sim signoff/lnvga.toml model --corner
CORNER --samples 0 --out build/sim_model`` at tt, ss_hot and ff_hot, one
at a time, and from ``make model-records`` at ss_cold, all on the extracted
core. The noise bench still sets the noise figure row.

Production gain screen
----------------------

The gain is screened without an RF tester slot, with a 1 GHz CW source
levelled at rf_in and a DC meter on the test pin.

1. With the tone off and en low, write 0x58 through the serial port
   (detector on, mux on, detector selected, rf_delay at its reset value).
2. Raise en and wait for the wake.
3. At each of five control voltages over the upper 20 dB of control (0, 5,
   10, 15 and 20 dB below maximum gain on the nominal curve), set vctrl,
   read the test pin with the tone off (the zero), then turn the tone on and
   read it again. The tone level is stepped up as the gain falls, aiming at
   60 mV at the VVA output and never above 8 mV at rf_in, where the LNA
   starts to compress.
4. Convert each shift from its zero to the output amplitude with the
   detector's calibration, and divide by the tone level at rf_in.

The calibration is the buffer and detector alone, driven at vout_p and vout_n
with a known 1 GHz tone from the VVA's load impedance: the shift is fitted as
k times the amplitude squared, and its square-law range is the run of levels
whose own ratio stays within 3 % of k. The zero is taken again at every
control voltage, because the supply drop through the bond wire moves det by
about a millivolt over the control range, far more than the 20 uV shift at
the lowest point. A reading that is missing, garbled, taken at the wrong
vctrl or level, or outside the calibrated range stops the screen with the
point and the reason.

The procedure is in tester/procedure.py, and the detector bench runs it on
the whole circuit in transient at every corner, against the transistor gain
at the same points (row detector_gain, a stretch row). The lowest point
reads 0.5 to 0.9 dB low, because the tone's own supply current moves det.

Application notes
-----------------

Duty-cycling between packets
  Lower en for each idle slot. Both enables fall without a clk edge, so the
  clock can stop with en. The analog supply then draws the power-down current
  of the table. Raise en with clk running at least 500 ns before the packet.

Standby with keep_bias
  With keep_bias set, the beta multiplier and its mirrors stay on while en is
  low, and only the LNA, VVA and buffer sleep. The RF blocks then start from a
  settled bias, at the cost of the bias block's current during the idle slot.
  The chain bench's standby record writes keep_bias through the serial port
  while the circuit is awake, lowers en for a 200 ns idle slot with clk
  stopped, and raises en again as clk restarts, at maximum gain. bias_en stays
  high through the slot and rf_en low. On the extracted core:

  ================================================  =====  =======  ======  ======
  figure                                            tt     ss_cold  ss_hot  ff_hot
  ================================================  =====  =======  ======  ======
  wake from standby to 1 dB, maximum gain (ns)      210    220      222     202
  wake from standby to 1 dB, 30 dB setting (ns)     334    387      324     292
  wake from power-down, maximum gain (ns)           262    275      275     257
  wake from power-down, 30 dB setting (ns)          343    430      331     288
  DC step at the VVA output, worst record (mV)      12.8   15.0     10.4    14.5
  analog supply current in standby (uA)             179    132      156     243
  ================================================  =====  =======  ======  ======

  The supply is 1.2 V at tt, 1.08 V at ss_cold and ss_hot and 1.32 V at
  ff_hot. In standby the bias outputs of the sleeping blocks are switched
  off at their mirrors and a 10 uA keeper holds vb, so standby costs 0.14 to
  0.32 mW and saves 40 to 55 ns at maximum gain. Figures from the chain bench
  of the clean-clone CI run named in the README.

Gain control
  Keep vctrl between 0 V and the null, which sits at about 0.515 vdda. The
  last 30 dB of control lie within about 15 mV of the null, so a gain loop
  should step vctrl finely there. Past the null the gain rises again but
  stays 25.7 dB or more below maximum up to 1.2 V.

Known limits
------------

The rows still open, with their best figures and reasons, are listed in
signoff/pending and printed by every CI run.
