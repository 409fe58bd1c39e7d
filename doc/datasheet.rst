Weyquad datasheet
=================

Weyquad is a 2.4 GHz I/Q receiver front end for SKY130, to be delivered as a hard macro.
So far only the polyphase filter is drawn. The other blocks, the coils and the top level
with its LEF are not, so the macro does not exist yet as a layout. It converts the 2.40
to 2.4835 GHz band to a low IF (2 MHz channel IF, 8 MHz test IF) for IEEE 802.15.4
sensor nodes. The mixers are top-LO sub-harmonic mixers, so the LO runs
near 1.2 GHz and never sits at the RF frequency. The SoC supplies the LO as a
differential 1.2 GHz signal, a 10 uA reference current and a 16 MHz clock for the
wake-up sequencer.

Description
-----------

A cascode LNA with inductive source degeneration drives a 5:4 transformer to
differential, and takes a step of about 20 dB in low gain (LG high). Two top-LO sub-harmonic mixers, I and Q, take four LO phases each from an
RC octet-phase polyphase filter and eight linear CMOS inverter buffers. The four switches
on each shared source node cancel 2LO there. A resistive-feedback IF amplifier follows
each mixer and drives the IF pair. A complex active-RC band-pass filter on the two IF
pairs passes the 2 MHz channel IF of the upper sideband to the CH pairs. A bias block
mirrors IREF to every block, and a small
sequencer enables bias, then the RF blocks, and briefly shorts the IF coupling pole
before it raises READY.

.. code-block:: text

                 lna (LG: low gain)                    mixer (I)                       ifamp (I)              chf
   RFIN --[Lg, Cp, cascode, Ls, tank, 5:4 T]--+--[gm pair > 2x4 switches > PMOS, R CM]--[Cc, Rin, Rf, SETTLE]--+--> IFIP, IFIN
                                              |                                                                +--[I]--> CHIP, CHIN
                                              |                                                                +--[Q]--> CHQP, CHQN
                                              +--[gm pair > 2x4 switches > PMOS, R CM]--[Cc, Rin, Rf, SETTLE]--+--> IFQP, IFQN
                                                       mixer (Q)                       ifamp (Q)      CHF_TUNE[3:0] --> chf
   LOP, LON --[ppf: 3-stage octet RC]--PH0..PH7--[8 x lobuf, AC-coupled to VLO]--+-- PH0, PH2, PH4, PH6 --> mixer (I)
                                                                                 +-- PH1, PH3, PH5, PH7 --> mixer (Q)
   IREF --[bias]--> VB, VCT, VLO, VCM, IBUF, VBP       CLK, RST_N, EN --[seq]--> bias_en, rf_en, settle, READY

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 22 12 66

   * - Pin
     - Direction
     - Function
   * - VDD, VSS
     - supply
     - One domain, 1.62 to 1.98 V
   * - RFIN
     - input
     - RF, single-ended, 50 ohm, 2.40 to 2.4835 GHz, DC-blocked inside
   * - LOP, LON
     - input
     - LO, 1.196 to 1.241 GHz, two antiphase legs, each from 50 ohm, no DC
   * - IFIP, IFIN
     - output
     - I pair, common mode about 0.75 VDD
   * - IFQP, IFQN
     - output
     - Q pair, common mode about 0.75 VDD
   * - CHIP, CHIN
     - output
     - Channel-filtered I pair, common mode about 0.5 VDD
   * - CHQP, CHQN
     - output
     - Channel-filtered Q pair, common mode about 0.5 VDD
   * - CHF_TUNE0 to CHF_TUNE3
     - input
     - Channel filter's capacitor code (CHF_TUNE0 the LSB), a factory trim held static
   * - LG
     - input
     - Low gain, active high. A static level from the SoC's gain control, ignored asleep
   * - IREF
     - input
     - 10 uA reference current sourced by the SoC. The pin is opened in power-down
   * - CLK
     - input
     - 16 MHz clock for the sequencer
   * - RST_N
     - input
     - Reset, active low, asynchronous
   * - EN
     - input
     - Wake request, active high. Its fall powers the receiver down at once.
   * - READY
     - output
     - High once bias and IF outputs have settled

For RF above twice the LO, IFI leads IFQ by 90 degrees, so the SoC forms I + jQ for the
upper sideband. Inside the macro PHk leads PH0 by k x 45 degrees of LO. The I mixer takes
the even phases and the Q mixer the odd ones on the same pins. The image-rejection figure
is taken with this sign fixed, so a receiver with I and Q swapped would read negative.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 24

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
   * - Supply VDD
     - 1.62
     - 1.8
     - 1.98
     - V
   * - Temperature
     - -40
     - 27
     - 85
     - C
   * - RF frequency
     - 2.40
     -
     - 2.4835
     - GHz
   * - LO frequency, (RF - IF) / 2
     - 1.196
     -
     - 1.241
     - GHz
   * - LO level, available in total from both legs
     -
     - 8
     -
     - dBm
   * - LO EMF of each leg, through 50 ohm
     -
     - 1.12
     -
     - V peak
   * - IREF
     -
     - 10
     -
     - uA
   * - CLK
     -
     - 16
     -
     - MHz
   * - RF source
     -
     - 50
     -
     - ohm
   * - IF and CH load across each pair
     -
     - 10 kohm in parallel with 2 pF
     -
     -

The two LO legs are antiphase sine waves, and together they deliver 8 dBm available into
the macro. The LO sweep below shows the margin for a weaker or stronger LO.

Electrical characteristics
--------------------------

The table is generated from the sign-off run of each configuration in the clean-clone
CI run of commit 4dc09d3 on 2026-12-24, with the channel filter connected and powered
in every receiver bench, so every figure names the configuration and bench that
produced it. Its view column says what was simulated:

- *filter extracted, other blocks schematic*: a whole-receiver testbench (rx, chain,
  leak, sleep, wake, lolevel) with the polyphase filter extracted from its layout
  (capacitance only) and every other block on its schematic, with junction areas and
  estimated wire and MIM bottom-plate loads. The sequencer is simulated from the
  kit's cell netlists where it acts.
- *schematic*: a block testbench (lna, mixer, ifamp, loops) on schematics only.
- *extracted*: the drawn filter alone, extracted, loaded by the eight LO buffers.
- *model*: the Python model of gain, noise, image rejection and wake-up.
- *RTL simulation* and *OpenROAD flow*: the sequencer's bench and reset test in Icarus,
  and its place-and-route run.

Min and max are taken over the corners tt (1.8 V, 27 C), slow_cold (ss, 1.62 V, -40 C,
high R and C), slow_hot (ss, 1.62 V, 85 C, high R and C) and fast_hot (ff, 1.98 V, 85 C,
low R and C), over the conditions that a row lists (for example RF at 2.40, 2.44 and
2.48 GHz) and over its mismatch samples. Typical is the tt value. Where a row has several
values at tt, the range is given with what varies. A stretch row is printed and gates
nothing. A row shown as not measured has no bench yet.

.. include:: datasheet_rows.rst

The model also gives the noise figure of the whole receiver at 2.44 GHz at the IF
pins, 9.9 dB at tt and 8.3 to 13.2 dB over the corners (``model`` bench of the same
sign-off run). It is a Friis estimate whose mixer part comes from ``.noise`` with the switches
held in one state, and no row judges it. At the 2 MHz channel IF, where the held
switches' flicker noise rises to about three times its power at 8 MHz, the same estimate
reads 10.4 dB at tt and 8.8 to 14.0 dB over the corners (same run).

Gain and image rejection across the band
----------------------------------------

.. figure:: plot_gain_irr.png

   Conversion gain (the lower of I and Q) and image rejection against RF frequency at
   the four corners, 8 MHz test IF. Made by ``make plot-gain-irr`` from the rx runs of
   ``make gain-irr`` (filter extracted, other blocks schematic). Dashed lines are the
   specification's limits.

Gain changes by at most 1.2 dB across the band at any corner. Image rejection is
lowest at slow_hot, where the filter's I-to-Q error is largest, and falls by less than
2 dB towards the top of the band at every corner. The figures at each point are
listed in ``doc/gain_irr.rst``.

RF input
--------

.. figure:: plot_lna.png

   S11 and noise figure of the LNA against frequency at the four corners, loaded by
   both mixers' gm stages. Made by ``make plot-lna`` from ``make lna-curves``
   (schematic). The noise figure is a .noise estimate. Grey marks 2.40 to 2.48 GHz.

The match was set with 20 fF of wiring and the DC block's 40 fF bottom plate at RFIN,
and with no pad or ESD device. The SoC's pad, ESD protection and routing add
capacitance from RFIN to VSS. ``make pad-s11`` sweeps an added capacitance from 0 to
300 fF in 50 fF steps at the four corners (schematic, results in ``doc/pad_s11.rst``).

S11 stays under the specification's -8 dB at every corner up to 300 fF, the largest
capacitance of the sweep. At the slow corners S11 first improves with added
capacitance. fast_hot sets the limit, where S11 rises steadily from -16.2 dB with
nothing added to -11.7 dB at 300 fF.

Where more capacitance is expected, the match must be restored outside the macro.

Gain modes
----------

LG high selects low gain. The LNA's cascode is split into three parts of one finger
size. In high gain the tank takes the current of all but the steering part, and in low
gain a steering cascode whose drain is on VDD takes nine tenths of it, so the step is
set by a width ratio and stays near 20 dB at every corner. The input match and the tank
are the same in both modes, and the mixers, LO path and IF amplifiers do not change.

.. figure:: plot_compression.png

   Conversion gain and image rejection at 2.44 GHz against the available RF input in
   high gain (solid) and low gain (dashed) at tt, slow_cold and fast_hot. Made by
   ``make plot-compression`` from the rx runs of ``make compression`` (filter
   extracted, other blocks schematic). The dashed black line is the specification's
   28 dB.

.. list-table::
   :header-rows: 1
   :widths: 16 16 22 24 22

   * - Corner
     - Mode
     - Gain at -50 dBm
     - Input 1 dB compression
     - Image rejection at -20 dBm
   * - tt
     - high gain
     - 39.7 dB
     - -29.3 dBm
     - 25.5 dB
   * - tt
     - low gain
     - 19.6 dB
     - above -10 dBm
     - 48.4 dB
   * - slow_cold
     - high gain
     - 41.4 dB
     - -31.4 dBm
     - 40.0 dB
   * - slow_cold
     - low gain
     - 21.4 dB
     - -11.0 dBm
     - 44.4 dB
   * - fast_hot
     - high gain
     - 35.8 dB
     - -25.2 dBm
     - 29.2 dB
   * - fast_hot
     - low gain
     - 15.5 dB
     - above -10 dBm
     - 57.4 dB

The figures come from ``make compression`` (``doc/compression.rst``), which sweeps the
input from -50 to -10 dBm in 5 dB steps. It ran before the channel filter was connected. In high gain the receiver compresses first in
the IF amplifier and then in the mixer loads, and above about -20 dBm its gain
collapses. In low gain it compresses by at most 0.1 dB at the standard's largest input
of -20 dBm.

The SoC's gain control should switch to low gain when the input rises above -37 dBm and
back to high gain when it falls under -43 dBm. The upper point lies 5 dB under the
lowest high-gain compression point (-31.4 dBm at slow_cold), and the 6 dB of hysteresis
covers the RSSI error and the step's spread over the corners.

LG may change while the receiver is awake, typically once in a packet's preamble. The
SoC must discard the IF for 1 us after each change. The ``gainstep`` testbench steps LG
low to high and back with the LO static and reads the IF outputs' DC and every bias 1 us
after each change against their final values (rows gain_switch_if and gain_switch_bias
in the table above). Power in low gain is not above the high-gain power, and the
low-gain noise figure of the LNA alone is about 11 dB at tt (``lna`` testbench,
printed, not judged).

LO drive
--------

.. figure:: plot_lo_sweep.png

   Conversion gain and image rejection at 2.44 GHz against the LO level at tt and
   slow_hot. Made by ``make plot-lo-sweep`` from the rx runs of ``make lo-sweep``
   (filter extracted, other blocks schematic). The grey line marks the nominal 8 dBm.

Every row holds from 5 to 11 dBm. Below 6 dBm at tt and below 7 dBm at slow_hot the
switch-gate LO amplitude falls under the 0.35 V that the buffers are designed for,
although gain and image rejection still pass. The LO should therefore reach the pins
at 7 dBm or more. The runs are listed in ``doc/lo_sweep.rst``.

Wake-up
-------

CLK is started with EN's rise. A two-flop synchroniser releases EN's rise, and a
counter then steps the receiver through its enables. Edges are the rising CLK edges
after EN rises, numbered from 1, and the times below take edge n at n x 62.5 ns after
EN. The counts are parameters of the sequencer's RTL.

.. list-table::
   :header-rows: 1
   :widths: 34 12 18 36

   * - Event
     - CLK edge
     - Time after EN
     - Effect
   * - bias_en rises
     - 2
     - 125 ns
     - Bias mirrors and replicas start
   * - rf_en rises
     - 4
     - 250 ns
     - LNA, LO buffers, mixers and IF amplifiers start
   * - SETTLE rises
     - 8
     - 500 ns
     - IF coupling pole and LNA gate-bias resistor bypassed
   * - SETTLE falls
     - 12
     - 750 ns
     - Bypasses open
   * - READY rises
     - 24
     - 1.5 us
     - Bias within 1 % and IF outputs within 10 mV of their final DC

In the wake testbench at tt (``make wake-trace``, results in ``doc/wake_trace.rst``)
SETTLE is high from 501 to 751 ns after EN and READY rises at 1500.5 ns, each
including the flops' clock-to-output delay. The wake rows are judged 1.5 us after EN
against the values 12 us after EN.

.. figure:: plot_wake.png

   IF outputs (the mean of IFIP, IFIN, IFQP and IFQN), their distance from the value
   5 us after EN with the specification's 10 mV dashed, and the supply current (IREF
   excluded) after EN rises, tt, LO static. Grey is the SETTLE pulse and the dotted
   line is READY. Made by ``make plot-wake`` from the wake run of ``make wake-trace``
   (filter extracted, other blocks schematic, sequencer from cell netlists). Without
   mismatch the differential outputs stay within 1 uV and are not shown.

The IF outputs are not valid before READY. The wake rows are simulated with the LO
static. When the LO starts, the mixers' gm current rises and their DC steps, and under
mismatch that step reaches the IF outputs. ``make wake-lo`` (``doc/wake_lo.rst``) runs
the wake testbench with the LO started at EN's rise at tt and on 8 mismatch samples.
The IF outputs are then within 10 mV of their final DC 1.5 us after EN on every run,
with 9.44 mV on the worst sample. The LO must therefore run at its final level by EN's
rise, so that its step is stored on the coupling capacitors while SETTLE is high. A
later start was not simulated.

Power-down
----------

EN low clears every flop of the sequencer at once, with or without CLK, so bias_en,
rf_en, SETTLE and READY fall together and every bias branch opens. A series switch
then opens the IREF pin, so an SoC whose reference stays on feeds no current into the
sleeping macro (row iref_sleep). LG is ignored, and the power-down current holds with
LG high (row sleep_low_gain). RST_N low clears the sequencer in the same way.

The power-down current row of the table is taken 2 us after EN falls, with CLK and the
LO stopped on EN's fall and IREF excluded. The SoC should stop CLK with EN, because a
running clock adds the sequencer's switching current, which that row does not include.
With EN low the IF outputs sit at VDD (1.8 V at tt in the wake record).

Channel filter
--------------

The CH pairs carry the 2 MHz channel IF through a complex third-order Butterworth
band-pass with a 1.4 MHz half-bandwidth centred at +2 MHz, where IFI leads IFQ. The
filter passes the upper sideband of I + jQ and rejects the image band at -2 MHz on top
of the mixers' own image rejection. The wideband IF pairs keep the 8 MHz test IF and
can serve an external filter.

.. figure:: plot_chf.png

   The model's filter response at positive and negative IF at the four corners, each
   with the code that the factory rule gives there. Made by ``make chf-response
   plot-chf`` from the model (weyquad/model.py), whose parameters are the cell's R and C
   simulated at each corner. The model picks other codes than the transistor filter does
   (the table below), because it leaves out the OTAs' delay, so the plot shows the shape
   and not the die's response (row model_chf_agreement is open).

CHF_TUNE switches a binary bank of MIM units in every integrating capacitor, from 0.787
to 1.333 of the nominal capacitance in steps of 3.4 to 4.6 %. Higher codes lower the
centre frequency. The code is a factory trim:

- Measure each die once at 27 C and 1.8 V. Drive the IF pairs in quadrature (or the RF
  input with the LO for a 2 MHz IF) and, for every code, read the CH response at 1.0 and
  3.0 MHz IF.
- Store the code whose two responses are closest to equal, and load it on CHF_TUNE at
  every wake-up.
- Hold it over temperature, supply and band. The rows below are judged with the code
  found at 27 C and 1.8 V on each corner's process, resistors and capacitors, and held
  at that corner.

.. list-table:: Channel filter at each corner, with the code found at 27 C and 1.8 V and held (``chf`` and ``chfswing`` benches, clean-clone CI run of commit 4dc09d3, schematic)
   :header-rows: 1

   * - Corner
     - Code
     - Passband, largest deviation from the +2 MHz gain, 1.0 to 3.0 MHz
     - Adjacent, +7 and -3 MHz
     - Alternate, +12 and -8 MHz
     - Image, -2 MHz
   * - tt
     - 6
     - 0.90 dB
     - 33.6 dB
     - 48.6 dB
     - 28.2 dB
   * - slow_cold
     - 0
     - 0.79 dB
     - 32.4 dB
     - 48.1 dB
     - 27.6 dB
   * - slow_hot
     - 0
     - 0.85 dB
     - 34.6 dB
     - 49.1 dB
     - 28.9 dB
   * - fast_hot
     - 14
     - 1.18 dB
     - 33.9 dB
     - 48.4 dB
     - 28.5 dB
   * - Limit
     -
     - at most 1.5 dB
     - at least 30 dB
     - at least 45 dB
     - at least 25 dB

Both slow corners need code 0, the bottom of the bank, and fast_hot code 14, so the trim
range holds the four corners with one code to spare at the top and none at the bottom.

The standard asks for 0 dB of adjacent and 30 dB of alternate channel rejection
(IEEE Std 802.15.4, 2.4 GHz O-QPSK PHY, receiver jamming resistance). The filter gives
at least 32.4 dB at the adjacent and 48.1 dB at the alternate channels before any digital filtering in the SoC.

The CH outputs swing 1.1 V peak differential at 3 MHz into 10 kohm and 2 pF within
0.37 dB of compression at every corner (row chf_output_swing, ``chfswing`` bench).
Their common mode is about 0.5 VDD. The SoC should take its gain-switch point from the
lower of the IF-pin and CH-output compression points (``make compression``).

The filter's own noise is larger than planned. Referred to its input pins it is
152 to 164 nV/sqrt(Hz) at tt (``chfswing`` and ``model`` benches), and the model puts the receiver's noise figure at the 2 MHz channel IF
3.70 dB at tt and up to 4.52 dB at fast_hot higher with the filter than at the IF pins. The row that holds the filter to
0.5 dB is open.

Polyphase filter layout
-----------------------

.. figure:: ppf_layout.png

   The drawn octet-phase polyphase filter, 261.6 by 111.6 um, 76 res_high_po units and
   100 cap_mim_m3_1 units. Made by ``make layout-png`` from the layout script's own GDS.

What was not simulated
----------------------

- No substrate path is modelled. The 2LO leakage figures include MOSFET junctions to
  VSS but no substrate network, so coupling through the substrate to RFIN is not in
  them.
- Noise figures are .noise estimates. ngspice has no periodic noise analysis, so the
  mixers' noise is not in the LNA noise figure row, and the model's receiver noise
  figure holds the mixers only as a held-switch estimate.
- Only the filter is drawn. Every other block is simulated from its schematic with
  estimated wire and bottom-plate loads, and the filter's extraction is capacitance
  only.
- Coils and the transformer are lumped, with Q 15 at 2.44 GHz as a series resistance.
- No pad, ESD device or bond wire is in any testbench, except the added capacitance
  of the pad sweep.
- Mismatch is covered by 8 fixed-seed samples at tt in sign-off, and by 50 samples at
  tt and slow_hot in ``make mismatch`` (``doc/mismatch.rst``).
- Compression was simulated at 2.44 GHz only, at three corners and without mismatch
  (``make compression``). Intercept points and blocking were not simulated.
