Design review
=============

The plan (Weyquad architecture) was read against the specification in separate
reviews that had no part in writing it. Each review worked concrete cases by
calculation, with no circuit simulated, and reported only faults that it could show
with a failing case. The table keeps each finding, its severity, what was done about it
and the run that covers it. Severity is *block* (the design cannot work as planned), *row* (a row of
the specification is lost) or *margin* (a row passes with too little margin at some
corner).

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Three equal filter stages over omega RC 0.76 to 1.33 leave 4 to 5 degrees
       between neighbouring phases. The figure that counts is the I-to-Q error,
       and a model of the filter without loading misreads it.
     - row
     - The filter's share of the I-to-Q error is 2.5 degrees (1.2 degrees since L2), with staggered poles
       and every stage loaded by the next and the last by the buffers.
     - ``filter_iq_error`` in the drawn filter's own configuration (I-to-Q error of
       the extracted filter with the real buffers as load, within 1.2 degrees, LO for
       2.40 and 2.48 GHz, every corner); ``image_rejection`` at every corner.
   * - R2
     - EN falls and CLK stops on the same edge. A synchronous sequencer never sees
       EN low, so the receiver stays on.
     - block
     - EN low and RST_N low clear every flop and output asynchronously. Only EN's
       rise passes the two-flop synchroniser.
     - ``sleep`` bench (awake, then EN and CLK stop together, current 2 us later) at
       every corner; ``sequencer_bench`` (EN falling on the edge where CLK stops and a
       period after, CLK then held for 32 cycles, checked against the reference
       timeline); the planted ``fault_logic`` (clear made synchronous) caught by it.
   * - R3
     - The MIM spread detunes a Q 15 tank by about 185 MHz at the band edges, for
       3 to 6 dB of gain.
     - row
     - The primary is de-Q'd by res_high_po to a loaded Q near 4. The gain is
       recovered in the budget.
     - ``lna`` bench prints the gain at 2.40, 2.44 and 2.48 GHz at every corner;
       ``conversion_gain`` at every corner and frequency.
   * - R4
     - PMOS current-source loads with a common-mode-only CMFB leave the differential
       DC gain at gm times ro, so 1 % of mismatch rails the mixer outputs.
     - block
     - A res_high_po pair across the outputs senses the common mode and sets the
       differential DC gain. The IF amplifier is voltage-mode.
     - ``rx`` prints the mixer output DC, the smallest Vds of loads and switches;
       ``image_rejection_mismatch`` runs rx on eight mismatch samples.
   * - R5
     - DC-coupled buffers put the switch gates at the inverter trip point, which
       leaves the gm pair under 0.1 V at slow_cold, and the buffer gain halves.
     - row
     - Buffers are AC-coupled to the switch gates, whose DC is VLO from a switch
       replica. Buffer current comes from IREF. The gm pair has no tail.
     - ``rx`` prints the lowest switch-node voltage and the gate amplitude at every
       corner; ``mixer`` bench prints the gm pair's Vds.
   * - R6
     - The LO read as 8 dBm in each leg sizes the LO path for twice the real drive.
     - margin
     - The port table gives 8 dBm available in total, two antiphase legs of 1.12 V
       peak EMF, and the LO level table sets taps and gates.
     - ``lolevel`` bench (filter and eight buffers in a transient) at every corner;
       ``make lo-sweep`` (rx at tt and slow_hot from 5 to 11 dBm, recorded in the LO
       sweep note).
   * - R7
     - READY at 1.07 us, before the IF has settled.
     - row
     - SETTLE is released by 750 ns and READY rises at 24 cycles (1.5 us).
     - ``wake_if`` at every corner, ``wake_if_mismatch`` on eight samples.
   * - R8
     - The wake bias figure missed the LNA gate bias, whose time constant leaves
       about 20 % error at 1.5 us.
     - row
     - The bias figure is the worst of every block's supply current and VB, VCT, VLO
       and VCM. SETTLE also bypasses the LNA's gate-bias resistor.
     - ``wake_bias`` at every corner. The wake bench prints each block's error by
       name.
   * - R9
     - Rf against the fixed load and gm over current shift by more than 2 dB at the
       hot corners, so a 36 dB typical target lands near 30 dB.
     - margin
     - The budget is rebuilt at 38 dB typical and 32 dB worst, by stage.
     - ``conversion_gain`` at every corner and frequency; the README gives each
       margin.
   * - R10
     - A chain record shorter than one 2 MHz period, or started before the coupling
       settles, leaks DC and drift into the IF bin.
     - row
     - The chain records one whole 2 MHz period after 0.35 us, and the measurement
       fits offset and drift with the tone.
     - ``tests/test_iq.py`` (2 MHz tone with 10 mV of DC and a drift, within
       0.1 dB); ``function_typical``.
   * - R11
     - About 49 receiver-length transients at the plan's lengths overrun 30 minutes
       on 8 cores.
     - margin
     - rx is 0.25 us of settling and 0.25 us of record. Faults are aimed at short
       benches. Each bench's CPU time is recorded.
     - A timed whole ``signoff run``; the times are in the README.
   * - R12
     - SETTLE leaves the mixer's output resistance in series with Cc, so the
       settling time constant is near 1 us and a mismatch offset is still on the IF
       outputs at 1.5 us.
     - row
     - The settling time constant, Cc times the mixer's output resistance, is held
       at or under 100 ns.
     - ``wake_if_mismatch``; the ``mixer`` bench prints the settling time constant.
   * - R13
     - With SETTLE closed the IF OTA runs at unity feedback and each mixer output
       sees 2Cc through the bypass, which can take the loops under 45 degrees.
     - margin
     - The OTA is compensated for unity feedback and every CMFB loop is stable under
       the SETTLE load.
     - ``loops`` bench takes each margin with SETTLE open and closed and prints the
       worse.

Second review
-------------

A second review of the plan and the specification, worked by calculation with no
simulation, found six more cases. Each was then checked with the shortest run that shows it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - The wake row compares the value at 1.5 us with the end of the same run, so a
       receiver that wakes into another stable state (an IF OTA held off with its
       outputs at VSS) agrees with itself and passes.
     - block
     - The wake bench also takes the enabled operating point that the receiver
       benches start from, on the same sample, and compares the end of the run with
       it (1 % and 10 mV, folded into both wake figures). The IF OTA has one stage
       with fixed loads, so it has no internal node that can hold it off.
     - ``wake_bias``, ``wake_if`` and ``wake_if_mismatch``; the bench prints each
       block's ``start_`` figure by name.
   * - S2
     - The omega-RC range of 0.76 to 1.33 holds fast passives at 85 C only. At
       -40 C and 2.40 GHz the same die reaches 0.71, where a filter designed to
       0.76 loses several dB of image rejection.
     - row
     - The filter is designed over 0.71 to 1.37. A receiver run at ff, 1.98 V,
       -40 C with low R and C at 2.40 GHz is a project row.
     - ``filter_iq_error`` (LO for 2.40 and 2.48 GHz, every corner),
       ``image_rejection_fast_cold`` and ``conversion_gain_fast_cold``.
   * - S3
     - No gain or image-rejection row is tied to the extracted filter, so a layout
       that loads the Q taps more than the I taps passes on the schematic.
     - row
     - The filter is drawn. rx, chain, leak, lolevel and the receiver's wake and
       sleep benches simulate its extracted netlist (capacitance only) at every corner
       and frequency, and the locked rows are judged there.
     - ``conversion_gain``, ``image_rejection`` and ``image_rejection_mismatch`` on
       the extracted filter; ``lo_gate_amplitude`` on the extracted filter.
   * - S4
     - The I/Q order is undefined and the measurement takes either sign, so a
       receiver whose Q mixer sees the taps in the other order reads +29 dB while
       an SoC forming I + jQ receives the image.
     - row
     - The port table states that IFI leads IFQ by 90 degrees for RF above twice
       the LO. The measurement has that sign fixed, and a swapped pair reads
       negative.
     - ``tests/test_iq.py`` (reversed order reads negative); ``image_rejection``.
   * - S5
     - IF flatness from 1 to 10 MHz is never measured, so an IF amplifier whose
       closed-loop pole falls to 12 MHz passes at 8 MHz with four times the allowed
       variation.
     - row
     - An .ac bench of the IF amplifier, driven from the mixer's output impedance
       into 10 kohm and 2 pF, prints the largest deviation from 1 to 10 MHz.
     - ``if_flatness`` (at most 0.5 dB, every corner).
   * - S6
     - The fallback phase trim has no port, and a trim search could choose another
       code for every corner and frequency.
     - margin
     - Not built, because the trim is added only if the image-rejection margin
       falls under 1 dB. On the extracted filter the least margin found is 2.6 dB
       (30.57 dB, slow_hot, sample 26 of ``make mismatch``); the crossings keep at
       least 42.7 dB without mismatch. If it is ever added, it comes with a TRIM[3:0]
       port, and its bench searches once per die at 27 C and 2.44 GHz and holds that
       code over temperature, supply and band.
     - ``image_rejection`` at every corner and frequency, and on mismatch, on the
       extracted filter; ``make mismatch`` (50 samples at tt and slow_hot) and
       ``make crossings``, recorded in their notes.

Third review: layout, model, logic and faults
---------------------------------------------

A third review, by calculation and with no part in the plan, took its sections on the
layout, the model, the sequencer and the planted faults.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - The mixer's gain taken into the IF amplifier's input, times the IF gain taken
       from the mixer's Thevenin source, counts the divider between the mixer's
       output resistance and Rin twice, so the model reads up to 0.9 dB low.
     - row
     - The gain is split once, at the mixer's output node. The mixer's figure
       includes the IF input as its load and the IF figure starts at that node.
     - ``model_agreement`` at every corner, the model's gain against an rx run in the
       same ``model`` bench; the unit test
       ``test_gain_split_at_the_mixer_node_is_exact`` on a two-resistor divider with a
       known answer.
   * - L2
     - The measured schematic mismatch already takes about 1.7 degrees of I-to-Q
       error, so a drawn filter at a 2.5-degree share in the same sign loses the
       30 dB stretch row and leaves 0.7 dB on the 28 dB row.
     - row, stretch
     - The drawn filter's share is 1.2 degrees. A trim, if it is ever needed, takes
       its code from one measured run and holds it.
     - ``filter_iq_error`` at 1.2 degrees on the extracted filter at every corner;
       ``image_rejection_mismatch`` and its stretch row on the extracted filter;
       ``make mismatch`` (50 samples, recorded in the mismatch note).
   * - L3
     - An operating point of the whole macro with the flops in it leaves their latches
       wherever Newton lands, so the wake reference can show the LNA off.
     - block
     - The reference is taken in the same deck and sample with the sequencer's
       outputs disconnected and the core's controls tied to their awake levels.
     - ``wake_bias``, ``wake_if`` and ``wake_if_mismatch``. A tt run with rf_en
       tied low in the reference read 100 % and 496 mV, kept in the design failure
       notes under the receiver benches.
   * - L4
     - One output wire routed the long way moves the I-to-Q error by under 2 degrees
       and keeps the connectivity, so neither LVS nor the filter's row can catch it
       as a planted fault.
     - block
     - The layout fault is a unit joined to the wrong node: the fourth resistor of
       every even split output drawn to its quad node instead of VSS.
     - ``fault_layout`` in the drawn filter's configuration, caught by LVS (24
       resistor groups in the layout against 28 in the schematic).
   * - L5
     - Extraction is capacitance only, so a long thin wire on the split nodes shows
       its capacitance and hides its resistance, under half of the error it makes.
     - margin
     - All eight split nodes are one wire class, and each node's wire resistance stays
       under 1 % of its section's resistance, printed by the layout script.
     - The layout script prints the largest ratio from its own geometry and fails
       above 1 % (0.94 % on quad3 as drawn). ``filter_iq_error`` on the extracted
       filter.

Review of the first landing
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - The leakage row runs without mismatch, where the shared switch nodes cancel
       2LO best (-140 dBm and below), while eight mismatch samples read about 12 dB
       higher. The schematic has no substrate path at all.
     - margin, stretch
     - The leakage figure is also taken on the mismatch samples as a stretch row, and
       the datasheet says that substrate coupling is not modelled.
     - ``lo2_leakage_mismatch`` (stretch, eight samples at tt): -131.0 dBm worst
       (sample 2) against -139.5 dBm without mismatch. The README states that no
       substrate path is modelled; the datasheet will too.

Review of the built receiver
----------------------------

A review of the receiver as built, with the filter drawn, read the cells, benches and a
clean CI run, and made runs outside CI (rx at -40, -30 and -20 dBm, a direct image-tone
run, and 16 mismatch samples of another seed at tt and slow_hot).

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - IEEE Std 802.15.4 asks a receiver to take -20 dBm. In high gain the receiver
       read 39.8, 39.1 and 32.6 dB at -40, -30 and -20 dBm at tt, with 25 dB of
       image rejection at -20 dBm. The IF amplifier clips first, then the mixer loads,
       then the gm pair.
     - row, product
     - A low-gain mode ahead of the mixer. LG high steers nine tenths of the LNA's
       cascode current into VDD through a third cascode of the same finger, so the
       step is set by a width ratio and holds about 20 dB at every corner. The input
       match and the tank are untouched, and the input device's own swing at
       -20 dBm compresses the receiver by about 0.1 dB, so no shunt at the gate was
       needed.
     - ``low_gain_conversion_gain``, ``low_gain_compression`` and
       ``low_gain_image_rejection`` on ``rxlg`` at 2.40 and 2.48 GHz, every corner;
       ``low_gain_s11`` and ``low_gain_step`` on ``lna``; ``fault_circuit_lg``
       (steering cascode gated on the wrong phase of LG); ``make compression``
       (both modes, tt, slow_cold and fast_hot, recorded in the compression note).
       In the CI run of 2026-12-23 low gain reads 15.2 to 21.8 dB, at most 0.15 dB
       of compression and at least 43.4 dB of image rejection at -20 dBm, and a
       step of 20.0 to 20.3 dB.
   * - D2
     - The bias block shunted the IREF pin to VSS in sleep, so an SoC whose 10 uA
       reference stays on fed 10 uA into the sleeping macro, five times the 2 uA
       power-down limit, and the row could not see it because it excludes IREF.
     - row, product
     - A series switch opens the IREF pin in sleep. The sleep bench feeds IREF from a
       PMOS mirror on its own supply, a source with a real output impedance, and
       prints the pin's own current.
     - ``iref_sleep`` (at most 0.1 uA at fast_hot, 42 pA in the CI run);
       ``power_down_current`` and ``sleep_low_gain``; ``wake_bias`` for the wake-up
       from the opened pin.
   * - D3
     - The mixer's PMOS loads kept about 0.35 V of Vds at slow_hot against a Vdsat of
       0.27 to 0.30 V, which sets the mixer's clip level, and no row looked at it.
     - margin
     - The mixer bench prints the smaller load's Vds less its Vdsat from the operating
       point with a -50 dBm tone.
     - ``mixer_load_margin`` (at least 0.1 V, every corner; 0.14 V at slow_hot in
       the CI run).
   * - D4
     - The locked mismatch row runs at tt only (34.0 dB worst), while slow_hot has the
       least margin: 30.6 dB worst of 50 samples.
     - margin
     - The eight fixed-seed samples also run at slow_hot.
     - ``image_rejection_mismatch_slow_hot`` (at least 28 dB) and its stretch row at
       30 dB, 32.3 dB worst (sample 6) in the CI run; ``make mismatch`` (50 samples
       at tt and slow_hot).
   * - D5
     - The wake rows hold the LO static. When the LO starts, the gm current rises and
       the mixer's DC steps, and under mismatch an LO that starts after SETTLE has
       closed would leave tens of millivolts at READY.
     - margin
     - The datasheet states that the LO must run at its final level by EN's rise. A
       wake-up with the LO started at EN's rise runs outside CI.
     - ``make wake-lo`` (tt and 8 mismatch samples, IF DC at 1.5 us against the mean
       of the last 0.5 us of a 4 us record), recorded in the wake-lo note: worst
       9.44 mV (sample 6) against 10 mV.
   * - D6
     - The model's receiver noise figure is 9.8 dB at tt and 13.1 dB at fast_hot,
       against 1.8 dB for the LNA alone, because the tank de-Q'd to a loaded Q near
       4 leaves the mixer and IF amplifier to dominate. No row judges it.
     - margin, product
     - Not fixed here. A later step may raise the tank's loaded Q near 8 with a
       switched MIM trim of its centre and step the transformer up, which the
       low-gain mode now makes safe. The model prints the figure at 8 MHz and at the
       2 MHz channel IF.
     - The ``model`` bench's ``nf_db`` and ``nf_2mhz_db`` at every corner (printed,
       not judged).
   * - D7
     - The record said more than was run: "full rules" for Magic's DRC, reviews
       said to be worked manually, a filter I-to-Q figure with the opposite sign to the model's
       and no check that catches a sign slip, no test of the model bench's own
       arithmetic, CPU times taken from other runs, a hard macro with nothing
       pending, the plan cited without title and section, and notes written in the first person.
     - margin, record
     - The README names Magic's DRC deck and lists the checks that signoff leaves out
       (antenna rules, density rules). The opening of this table says what the
       reviews were. The filter bench's figure takes the model's sign through
       ``weyquad.taps``. Every CPU time names its run. ``hard_macro`` stands in
       ``signoff/pending`` until every block and the top level are drawn. Documents
       cite "Weyquad architecture" by section, and the generated notes say which make
       target ran.
     - ``tests/test_taps.py`` (a Q group lagging by 1 degree reads +1, the I group
       lagging reads -1); ``tests/test_model_bench.py`` (gate amplitude, gain ratio,
       settling time, agreement); ``tests/test_notes.py`` (each note's opening
       against its generator); ``signoff/pending``.
   * - D8
     - Results, model and budget tables and datasheet rows predated the channel
       filter (power 14.7 for 17.0 mW); the crossing gain floor held only at
       typical R and C.
     - record
     - Regenerated from one CI run; crossing claim narrowed.
     - ``make datasheet``

Review of the plan for the gain modes, the channel filter and the drawn switch core
-----------------------------------------------------------------------------------

One review, by calculation and with no part in the plan, read the specification and
the plan with its sections on the gain modes, the IF channel filter and the drawn
switch core. The channel filter is now built as a schematic, and rows N1 to N4 name
the runs that cover it. The drawn switch core is not built yet.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - N1
     - A third-order Butterworth with a 1.25 MHz half-bandwidth already deviates
       1.0 dB from 1.0 to 3.0 MHz at nominal RC. With a code held from 27 C, the
       resistors' temperature coefficient and 8 % steps leave slow_hot and fast_hot
       near 1.7 dB and tt near 2.0 dB, against 1.5 dB.
     - row
     - A 1.4 MHz half-bandwidth and a 4-bit capacitor bank (CHF_TUNE[3:0], 3.4 to
       4.6 % steps), the code found once at 27 C and 1.8 V and held.
     - ``chf_passband`` at every corner in the ``chf`` bench, which searches the code
       at 27 C and 1.8 V with the corner's process, resistors and capacitors and then
       runs at the corner with it (schematic, clean CI run: at most 1.18 dB, fast_hot with code 14; 0.90 dB at tt).
   * - N2
     - Light filter input resistors (40 kohm) add about 1.0 dB to the receiver's
       noise figure at tt and 1.2 dB at fast_hot, over the filter's 0.5 dB budget.
     - margin
     - Input resistors of 15 kohm a side; the locked rows are judged with the filter
       connected and powered.
     - Every receiver bench holds the filter. ``chf_noise`` (the model's noise figure
       with and without the filter) is open: the filter adds 3.70 dB at tt and up to 4.52 dB at fast_hot (model), because its
       OTAs and its cross-coupling resistors add to the input resistors' noise. The
       record is in the failure notes and ``signoff/pending``.
   * - N3
     - A 0.15 mA output OTA clips near -35 dBm in high gain while the IF pins
       compress near -28 dBm, so a switch point taken from the IF pins would leave
       the filtered path clipped.
     - row, product
     - Output OTAs that swing 1.1 V peak differential at 3 MHz, and the switch point
       taken from the lower of the IF-pin and CH-output compression points.
     - ``chf_output_swing`` at every corner (``chfswing`` bench, at most 0.37 dB of compression at 1.1 V peak differential, slow_hot, schematic), and
       ``make compression`` with 2.402 GHz at the CH outputs (added to the target, not yet run on the transistor filter; the switch point stands as taken from the IF pins).
   * - N4
     - With the wanted channel at +2 MHz, channel 26 needs an LO of 1.239 GHz and the
       band's top edge 1.2408 GHz, above the filter row's 1.236 GHz.
     - row
     - The LO range is 1.196 to 1.241 GHz and the filter row also runs at LO
       1.241 GHz.
     - ``filter_iq_error`` at LO 1.196, 1.236 and 1.241 GHz in
       ``signoff/ppf.toml`` (extracted, met at every corner), and ``chf_chain_gain`` at 2.402 and 2.480 GHz
       in the ``chf`` bench (39.2 and 39.1 dB at tt, filter extracted).
