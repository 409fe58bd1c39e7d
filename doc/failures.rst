Design failures
===============

Each entry is a failure met while designing, with its cause and the fix. Figures
are from schematic simulations, except in the section on the filter's layout, whose
figures come from its extracted netlist (capacitance only).

LNA
---

Match missed with the hand values
  Ls and Lg from equations (4) and (5) of Syu, Meng and Wang, "A 2.4-GHz
  Low-Flicker-Noise CMOS Sub-Harmonic Receiver", Section II-A, gave Re(Zin) of 30
  to 38 ohm and S11 of -4 to -7 dB. The equations leave out capacitances of the real
  input. Ls and Lg were trimmed in simulation to 50 ohm at 2.44 GHz (Ls 0.30 to
  0.65 nH).

Input device 15 % above its replica
  An input device of 60 fingers of 4 um drew 3.45 mA from the 2.4 um replica at
  30 uA, because the narrower replica finger has another threshold. The device is
  now 100 fingers of exactly the replica's 2.4 um.

Slow gate bias at wake-up
  With a 5 pF DC block the LNA current needed 530 ns to settle within 1 %, and the
  SETTLE bypass did little at slow_cold. VB delivers only the replica's 30 uA, and
  the NMOS bypass has 0.77 V of gate drive against a 0.92 V threshold there. The
  DC block is now 2 pF and the bypass 20 um wide.

Tank centred low
  Gain at 2.40 GHz stood 0.2 dB above 2.48 GHz, because the drain and load
  capacitance was underestimated. The tank MIM went from 1.59 to 1.53 pF.

Polyphase filter and LO buffers
-------------------------------

Inverter could not bias under its starving device
  An inverter biased at its own trip point needs about 1.9 V at slow_cold, against
  about 1.45 V left under the starving PMOS, which then falls into triode and lets
  the trip point set the current. The PMOS gate is now AC-coupled from the NMOS gate
  and DC-biased from IBUF.

Open-loop buffer gain moved and flat-topped
  The gain was 9.7, 12.6 and 14.7 dB at fast_hot, typical and slow_cold, and 0.2 V in
  gave a flat-topped 0.64 V out, because gm over omega C follows temperature.
  Capacitive feedback now sets 5.4 to 7.9 dB.

Unequal split loads
  Outputs of the split stage with 14 capacitor units against 10 on others gave an
  I-to-Q error of 2.0 degrees at omega RC 0.71, because the last stage loads them
  differently. Every output of the split stage now has the same units.

Starving current short
  The starving PMOS at 120 um gave 0.24 mA instead of 0.3 mA, because its Vsd is
  0.25 V against the bias diode's 1.14 V. It is now 136 um.

Taps too low
  With 500 ohm in the first stage the taps were 0.19 V and the gates 0.39 V at
  typical. The first stage is now 394 ohm.

Crossing slope near its limit
  At ss, 1.62 V, -40 C with low R and C the crossing slope ratio was 0.70, with a
  drain swing of 0.52 V under a 1.44 V starved node. The output MIM went from 0.4 to
  0.66 pF and the input MIM from 0.25 to 0.21 pF (ratio 0.76).

Filter layout and extraction
----------------------------

Vias refused at the edges of wide wires
  Cuts that filled the whole width of a riser or a shield left no met3 or met4
  around the outermost cuts, and centring put vias on odd nanometres. Both DRC decks
  refused them. The cut areas are now inset by 100 nm and snapped to a 5 nm grid.

via3 not enclosed by met4
  The riser shields ended inside the outermost channel shields. They now run over
  every channel.

Adjacent phases paired in a MIM column
  The first extraction read -3.4 degrees of I-to-Q error at tt. Each MIM column
  held two neighbouring phases (2m and 2m+1) and both halves repeated the order, so
  PH0 to PH1, PH2 to PH3 and so on coupled 12 to 13 fF, against 2 to 4 fF for the
  other pairs. A column now holds a phase and its opposite (k and k+4), pairs go out
  from the centre in cyclic order and the upper half starts one phase later. That
  gave -0.17 degrees at tt.

Uneven wiring on the split and quad nodes
  The lone units of odd counts in the upper half took the same level as their lower
  twins, which spread the quad nodes' wire lengths by 4.9 %. They are now placed at
  the point image, with the pair roles swapped in the upper half (3.1 %).

Shielded full-width tracks took the LO drive
  The first clean layout (168 by 205 um) ran every node on a full-width met3 track,
  shielded by VSS on both sides, in channels repeated in both halves. Extraction
  gave 40 fF to VSS on each tap, 125 fF on each split node, 185 fF on each quad node
  and 225 fF on LOP and LON, against the 10 to 20 fF that the schematic's estimates
  held. The tap level fell from -14.0 to -19.8 dB at tt and the switch-gate LO
  amplitude from 0.44 to 0.24 V, under the 0.35 V of the gate-amplitude row.
  The shields went, the VSS plane moved from met2 to li and every track now stops
  at the last unit it serves. Capacitance to VSS fell 2.3 to 4.6 times, but the tap
  level only came back to -17.4 dB, because coupling between nodes loads the filter
  too.

Antiphase nodes side by side
  With the even phases grouped in a channel, quad0 ran next to quad2 and quad1 next
  to quad3 over the whole width (31 fF each). Coupling between antiphase nodes
  counts twice against VSS, between nodes 90 degrees apart about 1.4 times. The
  tracks are now in cyclic order, with a VSS track between LOP and LON.

Long channels repeated in both halves
  Every node had about 320 um of track. The array is now one band per stage with
  one channel per class between bands, each phase mirrored about the band's centre
  line (262 by 112 um, 1389 fF of wiring). The tap level is -16.9 dB at tt. Scaling
  the extracted wiring in the bench showed that -15.5 dB would need half of it
  gone, and about two thirds of it sits in stub crossings and inside the bands.

Stubs across the whole channel
  The first compact version ran every stub across its channel, which doubled the
  crossings (-18.4 dB). Stubs that stop at their own track spread the LO wires by
  40 % and the PH wires by 23 %, so only the resistor stubs from the side with more
  stubs cross the whole channel. Every class now spreads by less than 3.5 %.

Resistor rows at the edge of the array
  Rows on the left edge put split2's wire at 1.86 % of its section. The rows are
  centred on the array's axis and the ports moved to the bottom and top edges.

Lone stage-1 units off centre
  Splitting the stage-1 MIM block in two halves left a lone unit 7.9 um off
  centre. That block stays whole (residual 0.66 um in x and 0.69 um in y).

Ends of the PH channel
  PH0 and PH7 at the two ends of their channel see other surroundings than the
  taps between, which left the I taps lagging (-0.55 degrees at tt). Starting the
  split channel at split7 took back about 0.2 degrees.

Channel margin cut to 1.0 um
  Met3 came within 1.2 um of MIM bottom plates (capm.2b_a in KLayout, capm.11 in
  Magic, about 50 places each). The margin is back at 1.3 um.

Buffer gain for the drawn filter's loss
  On the compact layout the smallest switch-gate amplitude was 0.30 V (fast_hot).
  The buffer's feedback MIM went from 4 by 4 um (34 fF) to 3 by 3 um (20 fF), for
  about 2 dB more gain (0.38 V at fast_hot, 0.42 V at tt). A 2.8 um feedback MIM
  read 0.39 V at fast_hot, but its crossing slope at ss, 1.62 V, -40 C with low R
  and C fell to 0.68, under the 0.7 of the slope row.

Switch-gate amplitude short at ff, 1.62 V, 85 C
  ``make crossings`` read 0.349 V of smallest switch-gate amplitude at ff, 1.62 V,
  85 C with typical R and C, under the 0.35 V of lo_gate_amplitude. The buffer's gain
  falls about 3 dB from -40 to 85 C because gm at a fixed current falls with mobility,
  so the feedback MIM trades the hot amplitude against the cold crossing slope. The
  lolevel bench at all eleven corners of ``sweeps/weyquad.toml`` recorded three sizes:

  .. list-table::
     :header-rows: 1

     * - feedback MIM
       - gate amplitude, ff, 1.62 V, 85 C
       - crossing slope, ss, 1.62 V, -40 C, low R and C
     * - 2.8 um
       - 0.362 V
       - 0.681 (missed)
     * - 2.9 um
       - 0.356 V
       - 0.6999 (missed)
     * - 2.95 um
       - 0.353 V
       - 0.709

  The MIM is now 2.95 um, which meets both rows at every corner and crossing by about
  1 %. A wider margin needs a buffer current that rises with temperature, which the
  bias block does not provide.

Mixer, IF amplifier and bias
----------------------------

SETTLE switches off at mid-supply
  At a 0.9 V common mode the NMOS and PMOS SETTLE switches were 45 to 80 kohm at
  slow_cold, where neither threshold leaves drive on 1.62 V. VCM moved to 0.75 VDD,
  where the PMOS halves conduct (about 300 ohm).

Conversion collapsed to -7.8 dB
  The 0.45 V LO lifts the switch node about 0.25 V, and the tail-less gm current
  rises 18 to 37 % with the LO running. A bleed-only CMFB saturated, the outputs fell
  to 0.56 V and the switches went into triode. The CMFB now has a fast path that
  sinks from the outputs and a slow path that steers current out of the load diode.

gm current 20 % low
  The VCT replica diode sat at 0.75 V of Vds against the gm device's 0.45 V. The
  replica now sits under a switch replica gated by VLO.

Mixer CMFB margin 48 degrees
  The slow path was too strong. The load bias node got 7.2 pF, the slow path less
  gain, and the load diode a 1:10 ratio.

Mixer collapsed at ff, 1.98 V, -40 C
  The output common mode fell to 0.52 V with 0.02 V across the switches, so the
  mixer gain fell to -4 dB and the receiver's to 20 dB. There the gm pair's output
  conductance is highest, so its current rises about 50 % when the LO starts, and
  the CMFB's slow path could not turn the injector below 9 uA, which held the loads
  near 0.37 mA. The CMFB tail is now 80 uA with a 10 uA VBP source on its steering
  node, the load diode 1:24 and the fixed sink 25 uA. The collapse point at that
  crossing moved from 373 to 611 uA per side.

Mixer outputs at 0 V for 0.5 us after enable
  The load bias node slewed down from the rail with 31 uA into 20 pF. It is now held
  at VSS in power-down with the diode opened, so it rises in about 0.1 us.

Power-down current of 0.4 to 0.6 mA
  A pull-down on the load bias node fought the diode, and a path from the outputs
  through the sense pair stayed open because VCM floated high. The diode now has a
  series switch, and VCM is pulled to VSS in power-down.

Power-down leakage of 0.28 uA at fast_hot
  Short-channel PMOS switches in the bias block and mixer leaked. They are now 0.5
  to 1 um long (1.8 nA for bias, mixer and IF amplifier together).

IF outputs 13 to 24 mV off at 1.5 us
  Common-mode charge left on Cc relaxed through Rin and Rf with a time constant near
  2 us. Cc is now shorted in power-down, and the OTA tail is 1 um long.

Mismatch moved currents by up to 25 %
  Weak-inversion mirrors of 1 um^2 gave a 25 % sink error in one sample. The
  mirrors are now 2 um long and the VCT replica has two fingers.

IF outputs 13 mV off at 1.5 us on mismatch samples
  Three of eight mismatch samples read 11 to 13 mV at 1.5 us. With rf_en at the
  seventh clock edge the mixer outputs were still 60 mV above their final level
  when SETTLE opened, and the step relaxed through Cc, Rin and Rf for microseconds.
  rf_en now rises at the fourth edge (250 ns after EN), which gives the mixer
  500 ns before SETTLE opens. The worst of the eight samples read 0.93 mV in the
  whole ``signoff run``.

Receiver benches
----------------

Sequencer gates counted wrongly
  The gate netlist raised rf_en at the eleventh clock edge instead of the seventh,
  because a counter flop changed state on a falling edge. The clock came from an
  ideal source with no impedance and the solver stepped across the edge. Clock and
  controls are now driven through 100 ohm.

Flops missed edges at some corners and samples
  The sequencer's counter went back from 3 to 2, so rf_en toggled after READY and
  the wake row read hundreds of mV. It happened on some mismatch samples at typical
  and at fast_hot, with steps of 1, 0.5 or 0.25 ns, whenever the flops' clock pins
  saw the 1 ns edge of the CLK pin itself. The same netlist counted correctly with
  0.2 ns or 3 ns edges, so the solver, not the logic, was at fault. The synthesis
  now puts a clock buffer (clkbuf_2) in front of the flops, as any clock tree would,
  and the sleep and wake runs hold their steps to 0.25 ns.

False mixer error in the enabled operating point
  An operating point taken after the wake transient put 49 mV between the
  transformer's secondary ends, and the mixer currents read 4 % off. ngspice carries
  the coupled inductors' state from a transient into a later operating point. The
  operating point is now taken first, and the circuit reset before the transient.

Last time step failed in the sleep run
  A clock pulse with a count of cycles made ngspice fail its last time step with a
  step of 6e-22 s. The clock is now stopped by a second pulse of opposite sign,
  started one period later, which cancels it edge for edge.

Solver stalled in power-down
  With the trapezoidal rule the sleep run stalled on nodes that float in
  power-down. It runs on Gear integration.

Wake reference with a control at the wrong level
  To show that the wake bench's reference catches a receiver in another state, the
  tt deck was run once outside CI with rf_en tied to VSS in the enabled operating
  point instead of VDD. The LNA and LO buffer currents then differed from the end of
  the wake-up by 100 %, the IF outputs by 496 mV, and the bench printed
  bias_error_pct = 100 and if_error_mv = 496 against limits of 1 % and 10 mV. The
  bench as committed ties every control to its awake level and reads 0.09 % and
  0.16 mV at tt.

Model bench
-----------

ngspice errors that exit 0
  Errors inside a ``.control`` block (a scalar indexed, a plot that does not exist)
  print "Error:" and still return 0, and the first LNA deck printed empty figures.
  The model bench now reads every log for error lines and needs each figure it
  expects.

Noise plot under another name
  After three ``.ac`` runs the noise spectrum was in plot ``noise3``, so
  ``setplot noise1`` failed. The decks read the current plot instead.

Negative coupling pole
  An unweighted fit of the IF response, in Hz, gave a negative coupling pole. The
  fit now weighs the relative error, with frequency in MHz, and the transimpedance
  fit stops at 10 MHz, above which the mixer's output pole bends it.

Flicker noise of the held gm pair
  With the switches held, the gm pair's 1/f noise at 8 MHz reached the IF output and
  the model's noise figure read 16.1 dB at tt. With the LO running the switches move
  that noise to 2LO, so the estimate leaves out the gm pair's flicker part (9.9 dB).
  The RF source resistors of the mixer's noise run are noiseless, because the
  source's noise is already counted in the LNA's figure.

A settling check that could never fire
  The bias settling read each quantity against its own last sample and was to fail
  one that had not settled at the end of the record. The last sample is always
  within 1 % of itself, so that branch never ran, and a quantity still drifting at
  the end would have read as settled just before it. A test with a 2 us time
  constant in the 4 us record showed it. A quantity must now stay within 1 % over
  the last quarter of the record, or the bench fails.

Filter bench
------------

I-to-Q error with the opposite sign to the model
  The filter bench took the error as twice the Q group's mean tap phase less the I
  group's, and read -0.34 degrees at tt (LO 1.196 GHz) and -0.77 degrees at
  slow_hot (1.236 GHz), while the model, whose sign follows the receiver's own
  measurement, read +0.36 degrees at tt for the same filter. A sign slip in either
  would pass the symmetric 1.2-degree row. The deck now writes the tap phasors and
  ``weyquad.taps`` takes the error with the model's own function. The same four
  runs read +0.34, +0.39, +0.72 and +0.77 degrees.

Meta file written from the wrong plot
  The first deck echoed the LO frequency into ``taps.meta`` after the ``.ac`` run,
  and ngspice stopped with "&f: no such variable", because the vector was made in the
  operating-point plot and ``ac`` had made another plot current. The line now comes
  before the ``.ac`` run. ngspice's echo gives the frequency to six digits, so the
  post script matches it to the record's frequency within 1e-5.

Low-gain mode
-------------

PMOS leakage of the gain-mode logic in power-down
  The first gain-mode gates had 0.15 um PMOS (2 um in the NOR pull-ups, 1 um in
  the LG inverter). At fast_hot the lna bench's sleeping copy then drew 51 nA with
  LG low and 103 nA with LG high, against 9.7 nA before the change. An off PMOS of
  that length leaks about 50 nA per um there, and in power-down one NOR pull-up
  (LG low) or the LG inverter's PMOS (LG high) stands off across the supply. The
  PMOS are now 1 um wide and 0.5 um long, and the sleeping copies read 9.0 nA with
  LG low or high at fast_hot.

Noise plot of the second run
  The low-gain noise run was first written without the summary argument, so the
  integrated plot noise4 was current and the noise figure line failed with an
  invalid right-hand side. The run now keeps its device summaries as the
  high-gain run does and reads plot noise3, because the plots are numbered in
  the order of the deck's two noise runs.

Decks run outside signoff without the kit's compatibility mode
  A copy of the lna bench's deck run outside signoff in another folder, to read the
  cascode's gm and noise, gave an LNA current of 3.43 mA where the bench gives
  2.71 mA. signoff runs ngspice in the HSPICE-compatible mode that the kit needs
  ("hs a" in the log), and the hand run lacked it. Such runs need a .spiceinit
  with ``set ngbehavior=hsa`` before any of their figures is used.

High gain lost at the switched cascode gate
  Splitting the cascode and driving the high-gain part's gate from a NOR gate
  held by a 2 pF MIM took the LNA gain at 2.44 GHz from 18.55 to 18.38 dB and S11
  from -24.4 to -23.0 dB at tt (lna bench). The same cell with that gate tied to
  VDD read 18.50 dB and -24.7 dB, so about 0.12 dB was lost to the gate's own
  swing, which its gate capacitance couples from CASC and TANK. Without the
  steering cascode the cell read 18.43 dB, and a narrower steering pair (4.8 and
  43.2 um) gained nothing. The gate MIM is now 4 pF, which gives 18.44 dB and
  -23.8 dB. An 8 pF MIM would give 18.47 dB for twice the area and was not taken.

Power-down and gain control
---------------------------

IREF shunted to VSS in sleep
  The bias block pulled the IREF pin to VSS when EN was low. The power-down row
  excludes the bench reference, but an SoC whose 10 uA source stays on then fed those
  10 uA into the sleeping macro, five times the specification's 2 uA. The pin is now
  opened in sleep and the sleep bench reads its current: 42 pA at fast_hot.

Pin switch near cut-off at slow_cold
  The first pin switch was a transmission gate in series with the reference diode
  (NMOS 2/0.5 um, PMOS 4/0.5 um). At slow_cold the diode sits at 0.73 V, where
  neither half has much gate drive: the gate measured 61 kohm, the pin rose to
  1.29 V and the SoC's PMOS source left saturation and gave 9.17 uA instead of 10.
  The switch now closes the diode's gate-drain link instead, so it carries no DC
  current and the pin sits at the diode's own voltage. It measures 6 kohm at tt
  and 37 kohm at slow_cold, which with about 0.4 pF of mirror gates adds an
  estimated 15 ns to the wake-up.

Settled wake figure read as a missing unit prefix
  At tt the wake bench's IF error is 0.157 mV against 10 mV, and signoff sim
  reported the wake_if row as not measured, taking the small figure for one printed
  without its prefix. The wake, sleep and gainstep benches now list their settled
  and leakage figures in ``as_printed``.

Shared measurement lost its loops in plain ngspice
  The settling measurement of the wake and gainstep benches is one ``.control``
  block in ``benches/settling.spice``. Included by plain ngspice in a small test
  deck, its ``foreach`` loops never ran and the worst figure stayed 0. signoff
  writes every ``.include`` of a bench into its run deck, and there the loops run
  and print each block's figure by name. The benches are therefore run through
  signoff only.

Wake parameters that signoff could not set
  ``signoff sim wake --at final_window=...`` stopped with "the deck of bench wake
  never uses {final_window}", although the deck used it inside a larger expression.
  signoff looks for the parameter alone in braces, so the wake deck now passes
  ``{final_window}`` and ``{t_end}`` to its control block as they are.

Wake-up with the LO running stopped at a clock edge
  The first ``make wake-lo`` runs, with the LO started at EN's rise and steps of
  at most 20 ps, stopped with "Timestep too small" on a probe branch of the Q IF
  amplifier, 0.47 us after EN at a falling clock edge. The settling measurement
  then read 0 past the end of the aborted transient and printed 0 % and 0 mV.
  Gear integration stopped at the next clock edge instead, and neither a shunt
  capacitance of 0.1 fF on every node, 100 Newton iterations a step nor a larger
  breakpoint spacing changed the failing instant. Steps of at most 15 ps got past
  both edges, and 25 ps ran through a short trial to 1.3 us, so the failure follows
  the 20 ps grid. The wake deck now takes 25 ps with the LO running, and the
  settling measurement fails when the transient ends before its windows.

Channel filter in the model
---------------------------

Filter .ac refused as too short
  The first model run with the channel filter stopped at the filter's own ``.ac``
  check with "36 rows, fewer than 64". The record reader asked every record for the
  64 rows that the tone fits of the transient records need, and the filter's
  ``.ac`` writes 36 points at each sign of frequency. Each record reader of the
  model bench now states its own least count, two rows for the ``.ac``.

Channel filter
--------------

Output PMOS gate below the input pair's drains
  The first OTA had an NMOS pair at VCM on PMOS diode loads driving PMOS output
  devices. pfet_01v8 needs 1.14 V of gate drive at 10 uA and 4/0.5 um at tt and
  1.26 V at slow_cold, so the loads' drains sat at 0.56 V at slow_cold, level with
  the pair's tail. The pair now folds onto PMOS cascodes whose gate follows the tail.

Bank switches off at integrator 3
  The CH outputs at VDD/2 pulled the third virtual grounds to 0.61 VDD (0.99 V at
  slow_cold), where a 40 um PMOS switch measured 10.6 kohm against 368 ohm at VCM
  and an NMOS switch 1.6 Mohm. A resistor from VDD to each of these virtual grounds,
  equal to rd3 and rx3 in parallel, lifts them to VCM. It carries no signal.

Common-mode ring near 40 MHz
  With each output's NMOS copying the whole opposite PMOS current, the filter rang
  between 0.18 and 1.6 V on all four CH pins in a transient with no input, although
  every differential and CMFB loop measured by Tian's method had over 80 degrees.
  The copy came out 1.3 times the PMOS current, because the mirrors sit at unequal
  drain voltages, so the common mode of A and of the outputs formed a positive loop
  through Cc that no probe broke. The copy is now about half the PMOS current and a
  CMFB-driven sink carries the rest. A probe in the Cc branch then read no crossover
  in common mode for integrators 1 and 2 and 111 degrees for integrator 3 at tt.

Input pair in triode at the swing peaks
  A level-shift resistor, bypassed by a MIM, first joined the folded node to A. At
  1.1 V peak differential out at +3 MHz the folded node followed A down to 0.575 V,
  20 mV above the tail, and compression read 2.5 dB at tt and 4.8 dB at slow_cold.
  The cascode holds the folded node, and compression fell to 0.20 dB at tt.

CMFB of the output OTAs at 4 degrees
  With a mirror load the output OTAs' CMFB loop had 50 dB of gain and a second pole
  near 3 MHz at the CH common mode, and crossed at 19 MHz with 4 degrees of margin.
  A 50 kohm resistor across the mirror output now sets 18 dB of gain, and 3.3 pF
  sets the crossover near 6 MHz.

Swing figure at the nominal code
  At slow_cold the nominal code 6 leaves the centre near 1.6 MHz, so the drive for
  1.1 V at +3 MHz was 3.2 V and compression read 7.1 dB. The swing bench now searches
  the code at 27 C and 1.8 V first, as the tester does, and holds it.

Passband centred two codes high
  The stand-in's resistor lengths scale 29 kohm per 60.5 um, but res_high_po at
  w = 0.69 um measures 471 ohm/um plus 525 ohm of ends at tt, so the 7 to 12 kohm
  resistors came out 4 to 6 % high, and with ideal OTAs the best code at tt was 4.
  Lengths now come from the fitted line.

Upper passband edge peaking at the hot corners
  The OTAs' delay enhanced the Q of the upper-edge poles. At slow_hot, with the
  code found at 27 C, the response read +2.1 dB at 2.5 MHz and -2.5 dB at 3 MHz
  (3.2 dB of passband deviation), and more damping only lowered the whole passband.
  A resistor between each OTA output and its integrating capacitors gives a lead of
  about 1/(2 pi 56 MHz), and the passband deviation at slow_hot fell to 0.86 dB.

Long sinks off their reference
  The first-stage sinks went from L = 1 to 4 um at the same W/L against flicker
  noise, and carried 25 uA instead of 15 uA, which raised the filter's current at
  tt from 1.28 to 1.60 mA. They are now 9.6 um wide per 10 uA.

Lift resistors in sleep
  With the lift resistors on VDD, the filter drew 154 uA at fast_hot with EN low,
  through the network into the source at the IF pins. A PMOS switch now feeds them,
  and the OTAs' sense dividers open in sleep. A 20 um PMOS switch of L = 0.15 um
  still left 0.95 uA, because pfet_01v8 leaks 5.8 nA/um there at that length
  against 0.4 pA/um at 0.5 um. The switch and the tuning inverters' PMOS now have
  L = 0.5 um, and the filter draws 1.8 nA.

Channel filter bench and receiver plumbing
------------------------------------------

Filter off in every .ac run
  The first filter deck held EN in a PWL source with a ``dc`` value of VDD, so
  that a later transient could raise it. ngspice took the PWL's time-zero value
  of 0 V for the operating point of ``.ac`` as well, and the filter and both IF
  amplifiers were off in the response. EN's PWL now starts at VDD, and the
  supply transient alters it to rise after 0.1 us.

Power-down current through the filter's input resistors
  With a filter of ideal integrators connected, the sleep bench read 50.8 uA at
  tt against 2 uA, all of it in the two mixers' supplies. In sleep the mixer pulls
  its PMOS load gates low, so the mixer outputs sit at VDD, and the IF amplifier
  shorts its coupling capacitors, so Rin and Rf carry that level to the IF pins.
  Before the filter, the pins saw only the differential load. The ideal
  integrators hold their virtual grounds near the sleeping VCM (0.17 V), and the
  filter's input resistors close a path from VDD to VSS (IF pins at 0.42 V). No
  fix is in the benches. The filter cell must leave its inputs with no DC path to
  VSS in sleep, which the sleep bench checks once the transistor cell is in.

Settling runs outside signoff read 0.6 dB low
  The first runs that set the filtered chain's record length were made with
  ngspice on the decks that the bench writes, outside signoff, and read 38.00 dB
  at 2.402 GHz where the bench read 38.60 dB. signoff starts ngspice with its own
  ``.spiceinit``, which selects the HSPICE compatibility mode (``ngbehavior=hsa``)
  that the kit's models are evaluated under. Copied into the run folder, it gave
  the bench's figure, and the record length was set again from those runs.

Channel filter noise over its budget
  The model's noise figure at the 2 MHz channel IF rose by 3.35 dB at tt with the
  filter, against 0.5 dB. The filter's own noise, referred to its input pins, is 152 to
  164 nV/sqrt(Hz) at tt, where the plan expected 44. The OTA input pairs dominate
  through the integrators' noise gain, and the resistor network alone, with ideal
  OTAs, already gives about 71 nV/sqrt(Hz): the cross-coupling resistors of the complex
  leapfrog add to the 15 kohm input resistors. Three attempts were made. Input pairs at
  1 um and sinks at 4 um against flicker noise took the output noise from 200 to
  172 nV/sqrt(Hz). More current in the integrator-2 OTAs took it to 157. The ideal-OTA
  network set the floor at 71. The row stays open in signoff/pending; reaching the plan's
  figure needs several times the 2.5 mW budget or another topology.

Model of the channel filter against its .ac
  The model's H(s - j w0) differed from the transistor filter's .ac by 3.14 dB at tt.
  The cell places a phase-lead resistor in series with every integrating capacitor
  against the OTAs' delay, and the model had neither. With its phase-lead resistors read from the cell
  the difference is 2.41 dB. The OTAs' delay itself is not in the model yet, so the row
  stays open.
