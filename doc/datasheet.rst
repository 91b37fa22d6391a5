.. ---------------------------------------------------------------------------
.. datasheet.rst  gourdpulse readout channel datasheet
.. ---------------------------------------------------------------------------

gourdpulse readout channel
==========================

1 Description
-------------

gourdpulse is one readout channel for a CsI(Tl) scintillator read by a 50 pF
photodiode, for a wearable radiation dosimeter in IHP SG13G2 with sg13_lv
devices only. A folded-cascode charge-sensitive amplifier (CSA) integrates
the photodiode charge on a 0.5 pF MIM capacitor and returns it through a
subthreshold PMOS. A Gm-C CR-RC shaper of three degenerated subthreshold OTAs
forms a pulse whose peaking time follows the OTA bias current, which a 6-bit
binary current-steering DAC sets from about 1.1 us (code 63) to 44 us
(code 1). An auto-zeroed peak detector holds the pulse height for the chip's
10-bit ADC. The search logic ``gp_logic`` measures the noise of the held
output at the present code and at a perturbed code, and steps toward the code
of least noise for the present detector leakage.

The channel follows the adaptive front end of Yun and Stanacevic ("An
Adaptive Front-end Readout System for Radiation Detection", Stony Brook
University). Section 6 gives what changed in carrying it to a 1.2 V process.

.. image:: gp_dac_array_layout.png
   :width: 45%

2 Ports
-------

The ports of the analog channel ``gp_channel`` are listed below. The logic's
ports are listed in the search logic's description (``doc/logic.rst``,
section 1).

=============  =========  ====================================  ====================================================================
Port           Direction  Range                                 Function
=============  =========  ====================================  ====================================================================
``in``         in         0.05 to 0.25 V, set by the CSA        photodiode cathode; electrons arrive, leakage of 0 to 1 nA leaves
``out``        out        0.2 to 1.0 V, 1 pF                    held pulse height for the ADC; rests at 0.30 to 0.39 V after release
``iref``       in         10 uA                                 bias reference, sunk from the supply
``code[5:0]``  in         CMOS                                  shaper code 1 to 63; 0 switches the shaper off
``tp``         in         CMOS                                  rising edge takes 5 fC from ``in``, the sign of an event
``pd_rst``     in         CMOS                                  high resets and auto-zeroes the detector; falling edge releases it
``csa_out``    out        0.3 to 0.7 V                          CSA output, test only, gates only
``sh_out``     out        vref (0.56 to 0.75 V) plus the pulse  shaper output, test only
``vdd``        supply     1.08 to 1.32 V                        supply
``vss``        supply     0 V                                   ground
=============  =========  ====================================  ====================================================================

The rest of ``out`` and the range of vref are those of a scratch sweep of
the channel on the schematic over the specification's ranges (five process
corners, both supply and temperature ends, typical, bcs and wcs passives;
design notes, section 11.11).

3 Operating conditions
----------------------

Every figure in section 4 holds over the conditions below, without trim,
except the rows that section 4 names as missed. Of those, four miss at
ff, 1.32 V and 85 C among other corners: the CSA open-loop gain, the charge
gain at code 63, the supply ripple and the model's agreement with the
transistors (section 8).

=====================  =====================================================
Condition              Range
=====================  =====================================================
Supply                 1.08 to 1.32 V
Temperature            -20 to 85 C
Detector capacitance   5 to 50 pF (50 pF for noise, gain and linearity)
Detector leakage       0 to 1 nA (10 pA for noise, gain and linearity)
Reference current      10 uA from 10 Mohm and 1 pF
ADC load on ``out``    1 pF
Clock of the logic     10 MHz
Reset interval         at most ten peaking times from release to reading
=====================  =====================================================

4 Electrical characteristics
----------------------------

The figures below come from ``bash .ci/run`` on a clean clone of this
revision, which runs ``signoff run signoff/gourdpulse.toml``. They are from the schematic
of every block, with the DAC unit array simulated from its extracted layout
(capacitance only). Min and Max are over the five sign-off corners (tt; ss,
1.08 V, 85 C, wcs passives; ff, 1.32 V, -20 C, bcs passives; ss, 1.08 V,
-20 C, wcs passives; ff, 1.32 V, 85 C, bcs passives) and the conditions that
the row names, and Typ is tt.

=================================  ==================================  ========  ========  ========  ======
Parameter                          Conditions                          Min       Typ       Max       Unit
=================================  ==================================  ========  ========  ========  ======
ENC at the best code               50 pF, 10 pA, detector noise in     545       639       789       e- rms
Best code for ENC                  50 pF, 10 pA                                  9
Charge gain at code 8              20,000 e-, 50 ns pulse              13.69     15.01     16.48     mV/fC
Charge gain, codes 1 to 63         1,000 to 100,000 e-                 12.48               17.78     mV/fC
Held step for 20,000 e-, code 8    over 15.0 mV/fC times Q             0.887     0.983     1.082
Held step with 1 nA of leakage     code 8, over 15.0 mV/fC times Q     0.687     0.773     0.861
Held test charge height            code 8, over 75 mV                  0.886     0.991     1.090
Integral nonlinearity              1,000 to 100,000 e-, 5 codes        0.39      0.39      1.62      % FS
Peaking time, code 63                                                  0.88      1.12      1.45      us
Peaking time, code 1                                                   31.9      40.0      49.0      us
CSA phase margin                   5 to 50 pF                          59.0                87.1      deg
CSA open-loop gain                 50 pF, 10 pA and 1 nA               76.8                96.0      dB
Peak detector phase margin                                             58.2      66.1      72.2      deg
Rest level of ``out``              after release, 30 samples           0.296               0.374     V
Top of range of ``out``            rest plus 100,000 e-, 30 samples    0.559               0.596     V
DAC DNL                            extracted array, 30 samples                             0.078     LSB
Power                              code 63                                       0.632               mW
Power with the logic               code 63, logic at its fast corner             0.656               mW
Supply ripple at the input         1 kHz to 10 MHz, codes 1, 8, 63     458       691       830       e-/mV
Start-up time                      supply ramp                         1.64      2.35      3.66      ms
=================================  ==================================  ========  ========  ========  ======

The figures under mismatch (30 samples, fixed seeds) are given below as the
mean and the mean less and plus three sigma, from the mismatch record
(``doc/mismatch.rst``, ``make mismatch``, on the schematic of this revision).

===========================  =========  ======  ==============  ==============
Figure                       Corner     Mean    Mean - 3 sigma  Mean + 3 sigma
===========================  =========  ======  ==============  ==============
Held step ratio, code 8      tt         0.980   0.957           1.003
Rest level of ``out`` (V)    tt         0.341   0.320           0.361
Rest level of ``out`` (V)    slow_cold  0.357   0.336           0.378
Peaking time, code 63 (us)   slow       1.449   1.427           1.472
Peaking time, code 1 (us)    fast_hot   31.79   29.91           33.67
===========================  =========  ======  ==============  ==============

Every one of the 30 samples keeps code 1 at fast_hot at 30.46 us or more,
but the mean less three sigma is 29.91 us, under the 30 us of the
specification; this is listed in ``signoff/pending``.

Four rows of the specification are missed and are listed with their best
figures in ``signoff/pending``: the CSA open-loop gain (87.9 dB at 10 pA
and 76.8 dB at 1 nA at slow, 79.2 dB at 10 pA at ff and 85 C, against
90 dB), the charge gain at the end codes (12.48 mV/fC at code 1 at
slow_cold and 17.78 mV/fC at code 63 at fast, against 13.2 to 16.8 mV/fC;
code 63 at fast is also 13.4% over its typical 15.68 mV/fC, against 12%),
the model's agreement with the transistors at ff and 85 C (section 8), all
on the schematic, and the search's ENC at 10 pA (section 7, on the model).
The gain at code 8, which the charge-gain row judges, is inside its band at
every corner. The supply ripple row of the project (at most 100 e- per mV)
is missed by a factor of five to eight and is listed as well.

5 Charge gain, noise and pulse shape
------------------------------------

The plots below show the ENC against code at each corner from the enc bench
(schematic), and the held step against charge at tt and the charge gain at
the linearity bench's codes at each corner (schematic).

.. image:: plots/enc_code_schematic.png
   :width: 48%
.. image:: plots/held_gain_schematic.png
   :width: 95%

The behavioural model gives the same curves at every code and at 1 nA
(section 8), shown below, with the charge gain for a CsI(Tl) light pulse at
tt. The light of CsI(Tl) decays in about 1 us, so at the short peaking times
part of the charge arrives after the crest. The table below gives the held
step for 20,000 electrons of a 1 us exponential current against the 50 ns
pulse of the benches, at tt, from the transistor channel (``make csi``,
recorded in ``doc/csi_pulse.rst``) and from the model.

====  ===================  ================
Code  Schematic, loss (%)  Model, loss (%)
====  ===================  ================
8     1.4                  1.2
63    29.1                 25.5
====  ===================  ================

The model's shaper is two first-order stages fitted to the response to a
short charge, and it misses 3.6 points of the loss at code 63, so its
light-pulse curve below holds at the long peaking times only. At the short
peaking times the schematic figures stand.

.. image:: plots/enc_code.png
   :width: 95%
.. image:: plots/peaking_gain_code.png
   :width: 95%

6 Technique at 1.2 V
--------------------

The adaptive front end sets the shaping time by the bias of subthreshold
OTAs, because their transconductance is proportional to the bias current,
and looks for the bias at which the output noise per unit of signal is
least. Three parts of the original were changed for a 1.2 V process.

- The bias voltage sweep became a 6-bit binary current-steering DAC of
  cascoded PMOS units. At 1.08 V there is no room for a bias voltage swept
  over the subthreshold range with margin, while a current steered into the
  OTA tails sets Gm directly, is monotonic by construction and gives a
  peaking time of about 50 us over the code.
- The analog RMS block became a sign-gradient search in SystemVerilog. An
  RMS detector for noise of a few hundred microvolts would need its own
  offset and gain trim at 1.2 V, while the held output is read by the chip's
  ADC in any case, so the mean absolute deviation of 256 readings serves as
  the noise figure. A test charge at each code scales the figure by the
  gain, which the leakage through Rf lowers at the long peaking times.
- The peak detector hands its held value to the chip's ADC instead of an
  on-channel comparator, and auto-zeroes on the live baseline at every
  reset, so that OTA offsets never act as a threshold.

7 Search
--------

The search compares the present code c with c + d or c - d, d = c/4 (at
least 2 until it is first halved, and halved at most twice), and steps
toward the lower figure, with codes clamped to 1 to 63. It settles at codes
1 to 19. Its sequencer, registers and rule are described in
``doc/logic.rst``. The self-checking cocotb bench runs the RTL in Icarus
around the model's typical parameters, fitted at each leakage, with 20
seeds at each leakage. The figures of the last search bench run are
given in the README's results, and the codes over the steps of every seed
are plotted below (model). One seed at 10 pA settles at code 9, 5.71% over
the least ENC against at most 5%, and on 120 seeds two at 10 pA, both at
code 9, settle outside the band; these are listed in ``signoff/pending``.

.. image:: plots/search_steps.png
   :width: 95%

8 Behavioural model
-------------------

``gourdpulse/model.py`` follows the equations of the front end. The CSA
integrates the input current on 1/charge_gain, Rf returns it with its
exponential I-V around the standing current of the leakage and the input
device's gate current, and csa_out follows with the CSA's rise time. The CR
stage is a follower-integrator (tau1) and the RC stage gives the gain, with
a small expansion at full scale, through tau2. The detector adds its gain
less a release offset at each code. The noise is shot and 1/f current at
the input (Rf's current), series 1/f and series white at the input, the
shaper's own 1/f, which falls with the code's current, and 1/f at sh_out,
each fitted at each leakage. Seeded records of that noise, read through a 10-bit ADC of 0.2 to
1.0 V, feed the search bench.

Its parameters come from block runs at each corner through the model bench
(``python3 -m gourdpulse.model_bench``), made at 10 pA and again at 1 nA,
with one parameter set fitted at each leakage: the CSA operating point with
Rf's current and transconductance, .noise of sh_out at codes 1, 3, 8 and
63, the channel's response to 1,000 electrons at the same codes probed at
csa_out, v1, sh_out and out, the crest at 50,000 electrons, and the
detector alone. The enc_search bench holds the model's ENC of an event at
release against the schematic's at 23 codes and both leakages at tt (rows
``model_enc_10pa`` and ``model_enc_1na``, at most 5%; 3.39% and 4.19%).
The model's held step is compared with a transistor channel run at codes 1,
8 and 63 and at 1,000, 20,000 and 100,000 electrons, at 10 pA. The worst
difference at each corner is given below, with the fit at 10 pA (model
against schematic, from the clean-clone CI run of the README's results). The offsets are fitted at 1,000 electrons, so the
points at 20,000 and 100,000 electrons are the test of the model.

=========  ====================  ==================  =================  ============
Corner     Worst difference (%)  Rf exponent (mV)    Gate current (pA)  tau2 / tau1
=========  ====================  ==================  =================  ============
tt         0.77                  30.8                21.3               0.933
slow       0.67                  37.2                7.6                0.918
fast       1.05                  25.9                52.3               0.963
slow_cold  0.75                  25.6                10.1               0.920
fast_hot   10.44                 37.7                16.9               0.941
=========  ====================  ==================  =================  ============

At fast_hot the worst difference is at code 1 and 20,000 electrons, where
the transistor detector holds a slow crest 11% short and the model's one
detector gain does not follow it (design notes, section 12.6). The other
points at fast_hot agree within 3.5%.

The long records (ENC against code at 10 pA and 1 nA, linearity at every
code and the light-pulse gain) are in ``doc/model_records.rst``. The model's
ENC is that of the held step for an event at release, without the
detector's own noise, so it reads lower than the enc bench, which takes the
longest wait of a frame.

9 Layout
--------

Only the DAC unit array is drawn, by ``layout/gp_dac_array.py``: 63 cascoded
PMOS units and a dummy in an 8 x 8 common-centroid placement, bit lines
routed symmetrically, a dummy ring and a guard ring. Its configuration
``signoff/gp_dac_array.toml`` finds no DRC error, an LVS match and 0.078 LSB
of DNL over 30 samples on the extraction. The picture at the head of this
datasheet is made by ``make layout-png``.

10 Estimates
------------

ngspice has no periodic noise analysis and its devices are silent in a
transient, so every ENC here is an estimate from .noise, weighted by
4 sin^2(pi f D) for the baseline that the detector stores at release, with
the detector's own noise added from copies of it. The plots are made by
``make datasheet`` (schematic plots from the enc and linearity runs of the
last ``make signoff``, the search plot from the last ``make search``, the
model plots from ``make model-records``).
