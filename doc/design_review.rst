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
