Design failures
===============

Each entry is a failure met while designing, with its cause and the fix.

Sequencer gates counted wrongly in ngspice
------------------------------------------

- Symptom: the gate netlist of the sequencer raised rf_en at the eleventh clock
  edge instead of the seventh. A counter flop changed state on a falling clock edge.
- Cause: the clock came from an ideal pulse source with no impedance. The
  simulator took large steps across the edge, so the master and slave latches of
  the flop were open together for one step.
- Fix: every clock and control input in the benches is driven through 100 ohm,
  as the specification asks of bench sources. The gate netlist then counts as the
  RTL does (rf_en on the seventh edge, settle from the eighth to the twelfth, READY
  on the twenty-fourth).
