# Weyquad

Weyquad is a 2.4 GHz I/Q receiver front end for SKY130, to be delivered as a hard macro
for battery-powered IEEE 802.15.4 sensor nodes. It converts the 2.40 to 2.4835 GHz band
to a low IF (2 MHz channel IF, 8 MHz test IF) with a top-LO sub-harmonic mixer, so its
LO runs near 1.2 GHz and never sits at the RF frequency. An RC octet-phase polyphase
filter makes the eight LO phases, and the four switches on each shared node cancel 2LO
there. A low-gain mode (LG high) takes the standard's -20 dBm input, a complex
channel filter after the IF amplifiers passes the 2 MHz channel IF at its own CH pins and
rejects the neighbouring channels and the image band, and a small sequencer wakes the
receiver from power-down in 1.5 us. So far only the polyphase filter is drawn; the
other blocks, the coils and the top level with its LEF are not.
The integrator's view is in `doc/datasheet.rst`.

```
              lna (LG: low gain)                    mixer (I)                       ifamp (I)              chf (complex band-pass)
RFIN --[Lg, Cp, cascode, Ls, tank, 5:4 T]--+--[gm pair > 2x4 switches > PMOS, R CM]--[Cc, Rin, Rf, SETTLE]--+--> IFIP, IFIN
                                           |                                                                +--[I]--> CHIP, CHIN
                                           |                                                                +--[Q]--> CHQP, CHQN
                                           +--[gm pair > 2x4 switches > PMOS, R CM]--[Cc, Rin, Rf, SETTLE]--+--> IFQP, IFQN
                                                    mixer (Q)                       ifamp (Q)      CHF_TUNE[3:0] --> chf
LOP, LON --[ppf: 3-stage octet RC]--PH0..PH7--[8 x lobuf, AC-coupled to VLO]--+-- PH0, PH2, PH4, PH6 --> mixer (I)
                                                                              +-- PH1, PH3, PH5, PH7 --> mixer (Q)
IREF --[bias]--> VB, VCT, VLO, VCM, IBUF, VBP       CLK, RST_N, EN --[seq]--> bias_en, rf_en, settle, READY
```

## Results

Every figure below comes from the `signoff run signoff/weyquad.toml` of the clean-clone CI run of commit 4dc09d3 on 2026-12-24,
with the channel filter connected and powered in every receiver bench. The
receiver benches (rx, rxlg, chain, leak, sleep, wake, gainstep) and the LO-level bench simulate the
polyphase filter from its drawn layout, extracted by Magic with capacitance only, and
every other block from its schematic, with junction areas and estimated wire and MIM
bottom-plate loads. A figure is marked *filter extracted* where its bench holds the
drawn filter and the other blocks as schematics, *extracted* where the bench holds the
filter alone, *schematic* where the bench holds no drawn block, and *model* where the
figure comes from the Python model, whose parameters come from block simulations in the
same bench and corner (filter extracted). Typical is tt,
1.8 V, 27 C. The worst value is over the four locked corners (tt, slow_cold, slow_hot,
fast_hot) and, where the row has them, the three RF frequencies.

| row | limit | typical | worst, where | bench | view |
|---|---|---|---|---|---|
| conversion gain, 8 MHz test IF | at least 30 dB | 39.3 dB at 2.44 GHz | 35.3 dB, fast_hot 2.40 GHz | `rx` | filter extracted |
| image rejection | at least 28 dB | 48.3 dB at 2.44 GHz | 43.3 dB, slow_hot 2.48 GHz | `rx` | filter extracted |
| image rejection, 8 mismatch samples | at least 28 dB (stretch 30 dB) | | 34.5 dB, sample 3 | `rx`, tt, 2.44 GHz | filter extracted |
| S11, 2.40 to 2.48 GHz | at most -8 dB | -23.8 dB | -16.8 dB, fast_hot | `lna` | schematic |
| LNA noise figure, 2.40 to 2.48 GHz | at most 4.5 dB | 1.81 dB | 2.38 dB, slow_hot | `lna` | schematic, .noise estimate |
| active power, DC power from VDD, LO drive not included | at most 20 mW | 17.0 mW | | `chain` | filter extracted |
| power-down current | at most 2 uA | 0.24 uA | 0.31 uA, slow_hot | `sleep` | filter extracted |
| bias error 1.5 us after EN | at most 1 % | 0.09 % | 0.39 %, slow_hot | `wake` | filter extracted |
| IF DC error 1.5 us after EN | at most 10 mV | 0.32 mV | 1.37 mV, slow_hot | `wake` | filter extracted |
| IF DC error, 8 mismatch samples | at most 10 mV | | 0.97 mV, sample 1 | `wake`, tt | filter extracted |
| 2.402 GHz to a 2 MHz IF | at least 30 dB | 39.4 dB | 35.3 dB, fast_hot | `chain` | filter extracted |
| IF amplifier phase margin | at least 45 deg | 85.6 deg | 82.9 deg, slow_cold | `loops` | schematic |
| worst CMFB phase margin | at least 45 deg | 73.0 deg | 62.6 deg, slow_cold | `loops` | schematic |
| 2LO leakage at RFIN (stretch) | at most -70 dBm | -139.1 dBm | -135.2 dBm, slow_hot | `leak` | filter extracted, no mismatch, no substrate path |
| model against transistors, 2.44 GHz | at most 1 dB | 0.29 dB | 0.86 dB, slow_hot | `model` | model against rx, filter extracted |
| wake-up to 1 dB of final gain (stretch) | at most 2 us | 1.72 us | 1.81 us, slow_hot | `model` | model |
| sequencer bench failures | 0 | 0 | | `seq_bench` | RTL, Icarus |
| sequencer outputs unknown after reset | 0 | 0 | | `seq_reset` | RTL, Icarus |
| sequencer routing violations | 0 | 0 | | `seq_flow` | OpenROAD flow |
| sequencer worst slack, slow and fast, 5 % derate | at least 0 ns | 0.202 ns (hold, fast) | | `seq_flow` | OpenROAD flow |

The project adds rows for figures of Weyquad architecture (Verification) that the locked
rows do not reach, here from the same clean-clone CI run of commit 4dc09d3. The
filter's own row runs in that run's `signoff run signoff/ppf.toml`, on its extracted
netlist alone with the eight buffers as load. The channel filter's rows are in its own
section below.

| project row | limit | typical | worst, where | bench | view |
|---|---|---|---|---|---|
| filter I-to-Q error, loaded by the buffers | within 1.2 deg | +0.34 deg (LO 1.196 GHz) | +0.78 deg, slow_hot 1.241 GHz | `ppf` in `signoff/ppf.toml` | extracted |
| conversion gain, ff, 1.98 V, -40 C, low R and C | at least 30 dB | | 40.7 dB at 2.40 GHz | `rx` | filter extracted |
| image rejection, ff, 1.98 V, -40 C, low R and C | at least 28 dB | | 62.8 dB at 2.40 GHz | `rx` | filter extracted |
| 2LO leakage at RFIN, 8 mismatch samples (stretch) | at most -70 dBm | | -129.8 dBm, sample 8 | `leak`, tt | filter extracted, no substrate path |
| smallest switch-gate LO amplitude | at least 0.35 V | 0.43 V | 0.38 V, fast_hot | `lolevel` | filter extracted |
| gate slope at the 45-degree crossings | at least 0.7 of linear | 0.86 | 0.79, slow_cold | `lolevel` | filter extracted |
| IF flatness, 1 to 10 MHz | at most 0.5 dB | 0.15 dB | 0.23 dB, fast_hot | `ifamp` | schematic |
| settling time constant with SETTLE closed | at most 100 ns | 41 ns | 53 ns, slow_hot | `mixer` | schematic |
| smallest gm pair Vds, LO static | at least 0.2 V | 0.45 V | 0.43 V, fast_hot | `mixer` | schematic |
| mixer PMOS loads, Vds less Vdsat, -50 dBm tone | at least 0.1 V | 0.24 V | 0.14 V, slow_hot | `mixer` | schematic |
| conversion gain of the model, 2.44 GHz | at least 30 dB | 39.6 dB | 35.5 dB, fast_hot | `model` | model |
| model against transistors in low gain, 2.44 GHz | at most 1 dB | 0.24 dB | 0.84 dB, slow_hot | `model` | model against rx, filter extracted |
| image rejection, 8 mismatch samples at slow_hot | at least 28 dB (stretch 30 dB) | | 32.3 dB, sample 6 | `rx`, slow_hot, 2.44 GHz | filter extracted |
| low-gain conversion gain, -50 dBm, 2.40 and 2.48 GHz | 12 to 26 dB | 19.2 dB at 2.40 GHz | 15.0 dB, fast_hot 2.40 GHz; 21.4 dB, slow_cold 2.40 GHz | `rxlg` | filter extracted |
| low-gain compression, -50 less -20 dBm | at most 1 dB | 0.10 dB at 2.40 GHz | 0.14 dB, slow_hot 2.40 GHz | `rxlg` | filter extracted |
| low-gain image rejection at -20 dBm | at least 28 dB | 48.8 dB at 2.40 GHz | 43.3 dB, slow_hot 2.48 GHz | `rxlg` | filter extracted |
| low-gain S11, 2.40 to 2.48 GHz | at most -8 dB | -24.0 dB | -15.9 dB, slow_hot | `lna` | schematic |
| LNA gain step, 2.44 GHz | at least 15 dB | 20.2 dB | 20.0 dB, slow_cold | `lna` | schematic |
| power-down current with LG high | at most 2 uA | | 0.28 uA, fast_hot | `sleep` | filter extracted |
| IREF pin current 2 us after EN falls | at most 0.1 uA | | 42 pA, fast_hot | `sleep` | filter extracted |
| IF DC error 1 us after an LG change | at most 10 mV | 0 mV as printed (1 uV steps) | 0 mV at every corner; 0.002 mV, tt samples 3 and 6 | `gainstep` | filter extracted |
| bias error 1 us after an LG change | at most 1 % | 0.004 % | 0.64 %, slow_cold (the LNA's supply after LG falls) | `gainstep` | filter extracted |

signoff prints these rows as met "on the schematic" whenever any cell of the bench is
still a schematic. Its notes name the cells simulated from their SPICE netlists (bias,
lna, lobuf, mixer, ifamp and the sequencer's gates), and ppf is not among them, so the
filter in `rx`, `rxlg`, `chain`, `leak`, `sleep`, `wake`, `gainstep` and `lolevel` is
the extracted one. The low-gain LNA's own noise figure is printed by the `lna` bench
(11.1 dB at tt, 12.8 dB at slow_hot) and judged by no row.

Against the gain and power budgets of Weyquad architecture (Budgets) at typical, from the
clean-clone CI run of commit 4dc09d3 (`signoff run signoff/weyquad.toml`):

| figure | budget | measured | bench | view |
|---|---|---|---|---|
| LNA, RFIN to the transformer secondary, 2.44 GHz | 18 dB | 18.4 dB | `lna` | schematic |
| mixer, secondary to its output loaded by the IF amplifier | 14 dB | 15.0 dB | `mixer` | schematic |
| IF amplifier, into 10 kohm and 2 pF and the channel filter's input, 8 MHz | 6 dB | 6.2 dB | `ifamp` | schematic |
| whole receiver, 2.44 GHz to 8 MHz | 38 dB | 39.3 dB | `rx` | filter extracted |
| image rejection at 2.44 GHz | 29 dB with the whole I/Q budget used | 48.3 dB without mismatch, 34.5 dB worst of the 8 mismatch samples | `rx` | filter extracted |
| active power, DC power from VDD, LO drive not included | 16 mW | 17.0 mW, above the 16 mW budget; 2.38 mW of it is the channel filter's (`chf_power`) | `chain`, `chf` | filter extracted |

The drawn filter costs image rejection. The last `signoff run` on the filter's schematic,
before it was drawn, read 61.2 dB at tt and 36.4 dB on the worst of the eight mismatch
samples, against 48.3 dB and 34.5 dB now, because the filter's I-to-Q error grew from
0.10 to 0.34 degrees at tt and to 0.77 degrees at slow_hot, LO 1.236 GHz (the filter bench's figure, now
with the model's sign, so a lagging Q group reads positive).

## The model

`weyquad/model.py` computes conversion gain, noise figure, image rejection and wake-up
from block figures, and the `model` bench (`weyquad/model_bench.py`, decks in
`benches/model/`) simulates those blocks at its own corner before it runs rx at
2.44 GHz in each gain mode to compare. The gain is the LNA's gain to the transformer secondary, times the
mixer's conversion gain at the switch-gate amplitude that the filter and buffers
deliver, times the IF amplifier's response at 8 MHz with its coupling pole. The split
is at the mixer's output node, so the mixer's figure is taken loaded by the IF
amplifier and the IF figure starts at that node (L1 in `doc/design_review.rst`).

- The filter is the recursion of Syu, Meng and Wang, "A 2.4-GHz Low-Flicker-Noise CMOS
  Sub-Harmonic Receiver" (Section II-C, equation (11), Appendix A), solved stage by
  stage from the extracted netlist, each stage loaded by the next and the last by the
  buffers' input admittance. Unit resistor and MIM admittances come from one unit each
  in `.ac` at the LO. Wiring between stages that are not neighbours is folded into the
  stages as y (1 - V_m / V_k) and iterated.
- The mixer's gain is simulated at three gate amplitudes (0.85, 1 and 1.15 of the
  expected one) in short transients and interpolated.
- The noise figure is a Friis cascade of the LNA's `.noise` figure and the mixer and IF
  amplifier's output noise referred to the secondary. The mixer's part is an estimate
  from `.noise` with the switches held in one state, less the gm pair's flicker noise,
  which the running switches move to 2LO. No row judges it.
- Wake-up is the sequencer's timeline read from `rtl/seq.sv`, the bias settling of the
  core from a transient on the sequencer's latest edges, and the decay of the step that
  SETTLE's release leaves on the coupling capacitors.

| corner | model gain | rx gain | cg_error_db | low gain, model | low gain, rx | low_gain_error_db | model image rejection | noise figure estimate, 8 MHz | at 2 MHz | wake_1db_us | CPU time |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 39.64 dB | 39.35 dB | 0.29 dB | 19.46 dB | 19.22 dB | 0.24 dB | 49.4 dB | 9.9 dB | 10.4 dB | 1.72 us | 309 s |
| slow_cold | 41.57 dB | 40.88 dB | 0.69 dB | 21.52 dB | 20.86 dB | 0.67 dB | 44.7 dB | 8.3 dB | 8.8 dB | 1.72 us | 320 s |
| slow_hot | 38.13 dB | 37.27 dB | 0.86 dB | 18.03 dB | 17.19 dB | 0.84 dB | 43.7 dB | 12.4 dB | 12.8 dB | 1.81 us | 329 s |
| fast_hot | 35.50 dB | 35.50 dB | 0.00 dB | 15.16 dB | 15.20 dB | 0.04 dB | 55.9 dB | 13.2 dB | 14.0 dB | 1.63 us | 321 s |

All from the `model` bench of the clean-clone CI run of commit 4dc09d3 (`signoff run
signoff/weyquad.toml`), filter extracted, the other blocks schematic and the channel
filter connected. The noise figures are at the IF pins; the filter's own part is in its
section below. The low-gain figures take the LNA's gain from
the same `.ac` deck with LG high and share the mixer and IF figures, and are checked
against a second rx run in low gain. CPU time is what the bench prints for its own
ngspice runs, both rx runs included. The model's switch-gate amplitude, the
buffer's small-signal gain times the tap, reads 5 to 8 % above what rx measures, which
is worth 0.2 to 0.3 dB of the gain error; buffer compression is the likely cause and
has not been shown.

## The sequencer

`rtl/seq.sv` is checked by three benches with no corners:

| bench | what it does | figure |
|---|---|---|
| `seq_bench` | Icarus, `tb/seq_bench.sv` against the reference timeline of `tb/seq_model.sv`: EN pulses of every length from 0 to 30 cycles rising in either half of the clock, EN falling on the edge where CLK stops and a period after (CLK then held for 32 cycles), RST_N low after 0 to 30 cycles in three phases, RST_N low with CLK stopped, EN dropping for 5 ns | failures = 0 in 39,618 comparisons |
| `seq_reset` | Icarus, `tb/seq_reset.sv`: six sequencers powered up with undriven inputs, held clear by RST_N low or EN low with CLK running or stopped | unknown_outputs = 0 |
| `seq_flow` | `weyquad/seqflow.py` runs the stock OpenROAD flow (`$FLOW_HOME`, sky130hd) on `flow/config.mk` and `flow/seq.sdc` in `build/flow`: CORNERS slow (ss, 1.60 V, -40 C, slower than ss at 100 C at that supply) and fast (ff, 1.95 V, -40 C), 16 MHz, 5 % early and late derates on cells and nets, HOLD_SLACK_MARGIN 0.1 ns | route_violations = 0, worst_slack_ns = 0.202 (hold at the fast corner; setup 20.2 ns) |

The Liberty corners are the kit's nearest to the specified range: its slow library at
1.60 V lies under the 1.62 V minimum, and its fast library at 1.95 V is 30 mV under the
1.98 V maximum. The benches simulate the RTL. The gates that Yosys maps
(`build/seq.spice`) are what the sleep and wake benches simulate in ngspice.

## Planted faults

Each is a patch in `tests/faults/` that `signoff run` applies to a copy and whose row
must then fail:

| fault | slip | caught by |
|---|---|---|
| `fault_layout`, `signoff/ppf.toml` | the fourth resistor of every even split output drawn to its quad node instead of VSS | LVS |
| `fault_circuit` | the IF coupling MIMs drawn a decade short (9.85 um for 98.5 um) | `if_flatness` |
| `fault_circuit_model_s11`, `fault_circuit_model_gain` | the LNA's Cp drawn 85 um long for 8.5 um (about 1.5 pF for 0.15 pF) | `s11`, and `model_gain` (the model's own gain, at least 30 dB at every corner, which runs the block simulations without the two rx runs) |
| `fault_logic` | the sequencer's output flops cleared on the clock edge instead of at once | `sequencer_bench` |
| `fault_circuit_chf` | the channel filter's cross-coupling polarity reversed throughout, which mirrors the passband to -2 MHz | `chf_image` |
| `fault_circuit_lg` | the LNA's steering cascode gated from the high-gain gate signal instead of the low-gain one, so it steers in high gain and not in low gain | `low_gain_step` |

## Gain modes

LG high selects low gain. The LNA's cascode is split into three parts of one 2.4 um
finger: 47 fingers conduct in high gain only, 3 in both modes, and 27, whose drains are
on VDD, in low gain only. Low gain thus takes nine tenths of the input device's current
away from the tank, and the step is set by a width ratio, about 20 dB at every corner.
The input match, tank and every later block are the same in both modes. The input device
still sees the whole swing of a -20 dBm input, but the receiver compresses by only
about 0.1 dB there, so no shunt at the gate node is needed. Two small NOR gates of EN
and LG drive the switched cascode gates, so EN low turns every branch off whatever LG
is.

The SoC switches to low gain above -37 dBm and back to high gain under -43 dBm, from
the lowest high-gain compression point of `make compression` (-31.4 dBm at slow_cold)
less 5 dB, with 6 dB of hysteresis. It discards the IF for 1 us after each change of LG,
which the `gainstep` bench covers. The LO must run at its final level by EN's rise
(`make wake-lo`).

![Gain and image rejection against input level](doc/plot_compression.png)

## The channel filter

`cells/chf.spice` is a complex third-order Butterworth band-pass after the two IF
amplifiers. Its 1.4 MHz half-bandwidth sits at +2 MHz of I + jQ, so the CH pairs pass the
2 MHz channel IF of the upper sideband and reject the neighbouring channels and the image
band at -2 MHz. The wideband IF pins keep the 8 MHz test IF.

- The prototype is the doubly terminated LC ladder (g = 1, 2, 1), built as a leapfrog of
  three active-RC integrators a channel, for its low sensitivity to the component spread.
  Cross-coupling resistors R_x = 1/(2 pi 2 MHz C) between the I and Q integrators shift
  each integrator to s - j omega_0.
- The input resistors are 15 kohm a side for noise. x1 and x2 are scaled down so that they
  swing under VDD at 1.62 V, and the CH outputs sit at VDD/2 from the cell's own divider.
- Every integrating capacitor has a CHF_TUNE bank of MIM units (1, 2, 4 and 8) behind PMOS
  switches on the virtual ground, from 0.787 to 1.333 of nominal. Each capacitor sits behind
  a small phase-lead resistor against its OTA's delay, which in a scratch `.ac` of the cell
  held slow_hot's passband to 0.86 dB where it read 3.2 dB without.
- `cells/chfota.spice` is the OTA of all six integrators: an NMOS pair folded onto PMOS
  cascodes, two stages with Miller compensation, output NMOS partly copying the opposite
  PMOS, CMFB against VDD/6 through a divider. It draws 2.38 mW at tt in all.

The `chf` bench (`weyquad/chf.py`, decks in `benches/chf/`) finds each corner's code at
27 C and 1.8 V with that corner's process, resistors and capacitors (the code whose
responses at 1.0 and 3.0 MHz are closest to equal), then runs the IF amplifiers and the
filter in `.ac` at the corner with that code, driven in quadrature from the mixer's output
impedance. Figures are relative to the +2 MHz gain. From the clean-clone CI run of commit 4dc09d3, schematic, the code held from 27 C:

| corner | code | passband, 1.0 to 3.0 MHz | adjacent, worse of +7 and -3 MHz | alternate, worse of +12 and -8 MHz | image, -2 MHz | output swing, compression at 1.1 V | OTA and CMFB phase margin, worst |
|---|---|---|---|---|---|---|---|
| tt | 6 | 0.90 dB | 33.6 dB | 48.6 dB | 28.2 dB | -0.17 dB | 58.1 and 59.6 deg |
| slow_cold | 0 | 0.79 dB | 32.4 dB | 48.1 dB | 27.6 dB | 0.08 dB | 60.9 and 52.6 deg |
| slow_hot | 0 | 0.85 dB | 34.6 dB | 49.1 dB | 28.9 dB | 0.37 dB | 63.1 and 60.2 deg |
| fast_hot | 14 | 1.18 dB | 33.9 dB | 48.4 dB | 28.5 dB | -0.03 dB | 56.7 and 67.9 deg |
| limit | | at most 1.5 dB | at least 30 dB | at least 45 dB | at least 25 dB | at most 1 dB | at least 45 deg |

- Image rejection on the 8 mismatch samples at tt is at least 27.5 dB (tt sample 3).
- The whole receiver converts 2.402 and 2.480 GHz to 2 MHz at the CH outputs with
  39.2 and 39.1 dB at tt (`chf_chain_gain`, filter extracted). The model's
  filtered chain differs by -0.53 and -0.50 dB (`model_filtered_error`).
- The CH outputs are within 0.14 mV of their final DC 1.5 us after EN at every corner,
  and within 1.30 mV on the 8 mismatch samples (`wake`).
- The filter's input load costs the IF pins about 0.3 dB of gain at tt (39.71 dB at
  2.44 GHz in `rx` in the last CI run before it was connected, 39.35 dB with it).

Two project rows stand open in `signoff/pending`. The filter adds 3.70 dB to the
model's noise figure at the 2 MHz channel IF at tt and up to 4.52 dB
(fast_hot) against the plan's 0.5 dB (`chf_noise`), because the OTA input
pairs and the cross-coupling resistors add to the input resistors' noise. The model's
H(s - j omega_0), written from the cell's R, C and lead resistors with ideal OTAs, differs
from the filter's `.ac` by up to 2.45 dB (`model_chf_agreement`), because
the OTAs' own delay is not in it. The failure notes keep the attempts.

## The drawn filter

![Layout of the polyphase filter](doc/ppf_layout.png)

`layout/ppf.py` draws the filter from the schematic's units (76 res_high_po units of
1.41 by 7.35 um, 100 cap_mim_m3_1 units of 5 by 5 um) by its own fixed pattern and
reads no netlist. `signoff run signoff/ppf.toml` checks it: DRC in Magic's DRC deck
and the kit's KLayout deck, LVS by Magic extraction and netgen, and the I-to-Q error of
the extracted filter loaded by the eight LO buffers.

- The array is one band per stage, stacked in signal order, with one routing channel
  per node class between the bands. LOP and LON enter at the bottom edge and PH0 to PH7
  leave at the top edge at 3 um pitch, in order.
- Each phase's units are mirrored about the band's centre line. Odd unit counts leave
  centroid offsets of at most 0.66 um in x and 0.69 um in y (stage 1 MIMs), 0.32 um
  for the stage-3 resistors and none in stage 2.
- Tracks are met3 in cyclic phase order, so neighbours are 45 or 90 degrees apart, with
  a VSS track between LOP and LON. Every node of a class has the same layers and
  crossings, and lengths within 3.4 %.
- The largest resistance of a node's shared wiring (its track and port spur, from its
  section's resistors to the farthest tap) is 0.94 % of the section's resistance
  (quad3), which the script prints and checks against 1 %. Each unit's own stub is in
  series with that unit alone, and the script prints it against the unit: at most
  0.39 % of a resistor unit, and 3.6 ohm in series with one MIM unit, 0.15 % of its
  reactance at the LO.
- An li VSS plane lies under every MIM block, a p-tap ring surrounds the filter, every
  MIM block has a dummy column at each end, every resistor row a dummy at each end, and
  dummy MIM rows close the stack at the top and bottom.

| figure | value | run |
|---|---|---|
| size | 261.6 by 111.6 um (29,181 um2) | `signoff run signoff/ppf.toml` |
| DRC, Magic and KLayout | no violation in Magic's DRC deck (style drc(full)) and the kit's KLayout deck (`sky130A_mr.drc` with its front-end, back-end and off-grid rules). Not checked, as signoff's notes on the run say: antenna rules, which are not run, and density rules, which run only on cells marked for them (the filter is not) | `signoff run signoff/ppf.toml` |
| LVS | 176 devices and 11 ports match | `signoff run signoff/ppf.toml` |
| extracted wiring | 1389 fF | `signoff run signoff/ppf.toml` |
| filter I-to-Q error, LO 1.196 and 1.236 GHz | +0.34 deg at tt (LO 1.196 GHz), worst +0.77 deg at slow_hot (1.236 GHz); limit within 1.2 deg | `signoff run signoff/ppf.toml`, extracted |
| tap level, PH against the LO EMF, tt, LO 1.196 GHz | -16.5 dB | `signoff run signoff/ppf.toml`, `ppf` bench, extracted |

Extracted capacitance of each node class, mean of the class, read from the netlist that
`signoff run signoff/ppf.toml` extracted (all parasitic capacitors on the node, and
those to VSS):

| class | to VSS | in all |
|---|---|---|
| I taps (PH0, PH2, PH4, PH6) | 9.78 fF | 63.31 fF |
| Q taps (PH1, PH3, PH5, PH7) | 10.05 fF | 63.55 fF |
| even split nodes | 25.58 fF | 123.64 fF |
| odd split nodes | 20.64 fF | 124.82 fF |
| quad0, quad2 | 33.44 fF | 150.96 fF |
| quad1, quad3 | 35.23 fF | 152.73 fF |
| LOP, LON | 35.23 fF | 98.23 fF |

The Q taps carry 0.27 fF more than the I taps to VSS and 0.24 fF more in all, which
is worth well under 0.1 degree.

The layout departs from Weyquad architecture (Layout of the polyphase filter) in two
ways, and both are written down here rather than hidden:

- It is 261.6 by 111.6 um against that section's guide of about 80 by 140 um. The stage-2
  band (34 resistor places and 28 two-high MIM columns) sets the width.
- The MIM blocks have dummy columns at both ends, but a routing channel, not a dummy
  row, lies above and below each inner block. Only the top and bottom of the stack
  have dummy MIM rows.

The wiring costs about 2.9 dB of tap level against the schematic (`signoff sim
signoff/ppf.toml ppf --corner tt` with the earlier 34 fF buffer feedback MIM: -16.9 dB
extracted, -14.0 dB on the schematic), because coupling between nodes loads the filter
as well as capacitance to VSS. The LO buffers' feedback MIM went from 34 to 19 fF (2.95 um)
to take that back at the switch gates. The design failure notes keep the steps.

## Runs outside CI

These make targets run sweeps that CI does not, each with the filter extracted where the
bench holds it, and write their results with the exact commands into a note in `doc/`.
Every run below was made with the buffer feedback MIM at 2.95 um and before the channel
filter was connected, so none holds the filter's load on the IF pins (its gain cost is
in The channel filter, above). `make compression` and
`make wake-lo` ran on the receiver with the low-gain LNA. The other notes were made
before the LNA's cascode was split for the low-gain mode and before the IREF pin got its
series switch, and were not run again. The split cascode moved the
high-gain LNA gain by -0.1 dB and S11 at tt from -24.4 to -23.8 dB, and the added
devices changed the mismatch draws (worst of the eight tt samples 34.0 dB before
the split, 34.7 dB after it and before the filter), so their figures may differ by that much.

| target | what it runs | result | note |
|---|---|---|---|
| `make crossings` | the block benches, rx at 2.40 and 2.48 GHz and the filter at seven crossings of the ranges that no locked corner reaches | 105 figures met. The smallest switch-gate LO amplitude is 0.353 V at ff, 1.62 V, 85 C with typical R and C (limit 0.35 V) and the smallest crossing slope 0.709 at ss, 1.62 V, -40 C with low R and C (limit 0.7). Receiver gain at least 34.7 dB and image rejection at least 42.7 dB at each of the seven crossings run (ff at 1.62 V and 85 C with typical R and C only); filter I-to-Q error within -0.82 degrees | `doc/crossings.rst` |
| `make lo-sweep` | rx at 2.44 GHz at tt and slow_hot with the LO from 5 to 11 dBm | gain from 38.2 to 40.9 dB at tt and from 36.4 to 38.3 dB at slow_hot, image rejection 48.1 to 48.9 dB and 43.5 to 43.8 dB, every row met. The receiver's own switch-gate amplitude falls under 0.35 V below 6 dBm at tt and below 7 dBm at slow_hot, which no row judges there | `doc/lo_sweep.rst` |
| `make mismatch` | rx on 50 mismatch samples at tt and at slow_hot, the corner with the least image-rejection margin | image rejection worst 31.91 dB, mean 43.82 dB, standard deviation 6.96 dB at tt, and worst 30.59 dB, mean 39.48 dB, standard deviation 5.00 dB at slow_hot. Gain worst 38.06 and 36.23 dB | `doc/mismatch.rst` |
| `make gain-irr` | rx at 2.40, 2.42, 2.44, 2.46 and 2.48 GHz at the four locked corners | 40 figures met, gain 35.7 to 42.0 dB, image rejection 43.3 to 58.1 dB | `doc/gain_irr.rst` |
| `make lna-curves` | the LNA's S11 and noise figure from 2.30 to 2.60 GHz at the four locked corners (schematic) | 8 figures met | `doc/lna_curves.rst` |
| `make pad-s11` | the LNA with 0 to 300 fF added from RFIN to VSS in 50 fF steps at the four locked corners (schematic) | 28 figures met; S11 at most -11.7 dB (fast_hot, 300 fF) | `doc/pad_s11.rst` |
| `make wake-trace` | the wake bench at tt with its record kept | 2 figures met; SETTLE from 501 to 751 ns and READY at 1500.5 ns after EN | `doc/wake_trace.rst` |
| `make compression` | rx at 2.44 GHz in high and low gain, -50 to -10 dBm in 5 dB steps, at tt, slow_cold and fast_hot | input 1 dB compression point in high gain -29.3 dBm at tt, -31.4 dBm at slow_cold and -25.2 dBm at fast_hot; in low gain above -10 dBm at tt and fast_hot and -11.0 dBm at slow_cold. At -20 dBm low gain compresses by at most 0.1 dB and keeps at least 44.4 dB of image rejection. Switch to low gain above -37 dBm, back under -43 dBm | `doc/compression.rst` |
| `make wake-lo` | the wake bench with the LO started at EN's rise, at tt and on 8 mismatch samples, IF DC at 1.5 us against the mean of the last 0.5 us of a 4 us record | 18 figures met; IF DC error at most 9.44 mV (sample 6) against 10 mV | `doc/wake_lo.rst` |
| `make image-filtered` | the whole receiver to the CH outputs, a wanted tone at +2 MHz and an image tone at -2.5 MHz IF in one 2 us record, at tt, slow_hot and fast_hot and on 8 mismatch samples at slow_hot | not yet run on the transistor filter; each run is a 3.25 us receiver transient of about 11 CPU minutes. A trial on an ideal-OTA filter read 29.8 dB at tt and is not a result | `doc/image_filtered.rst` |
| `make compression`, CH outputs | 2.402 GHz to the CH outputs in both modes, beside the IF pins, the switch point from the lower figure | not yet run on the transistor filter (about 3.4 hours with two jobs); the switch point above still comes from the IF pins | `doc/compression.rst` |
| `make flow` | the sequencer through the stock OpenROAD flow, as the `seq_flow` bench runs it | no routing violation, worst slack 0.202 ns (hold, fast corner) | build/flow |

`make plots` redraws the datasheet's plots in `doc/` from the records that `make
gain-irr`, `make lna-curves`, `make wake-trace` and `make lo-sweep` leave in
`build/sweeps`, and `make datasheet` regenerates the datasheet's table of rows
(`doc/datasheet_rows.rst`) from the `spec/values.csv` that `signoff run` leaves in
`build/signoff`.

The least image-rejection margin found anywhere is 2.6 dB (slow_hot, mismatch sample
26), above the 1 dB that would call
for the phase trim of Weyquad architecture (Budgets), so the trim is not built.

No substrate path is modelled. The 2LO leakage figures come from the extracted filter
and schematic blocks, with MOSFET junctions to VSS but no substrate network, so
coupling through the substrate to RFIN is not in them.

## Ports

| port | direction | function |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V, one domain |
| RFIN | input | RF, single-ended, 50 ohm, 2.40 to 2.4835 GHz, DC-blocked inside |
| LOP, LON | input | LO, 1.196 to 1.241 GHz (the 8 MHz test IF at 2.40 GHz up to the 2 MHz channel IF at 2.4835 GHz), 8 dBm available in total: two antiphase legs of 1.12 V peak EMF, each through 50 ohm; no DC |
| IFIP, IFIN, IFQP, IFQN | output | IF pairs, each loaded by 10 kohm in parallel with 2 pF across the pair; common mode about 0.75 VDD |
| CHIP, CHIN, CHQP, CHQN | output | channel-filtered I and Q pairs, each loaded by 10 kohm in parallel with 2 pF across the pair; common mode about 0.5 VDD |
| CHF_TUNE[3:0] | input | channel filter's capacitor code, a factory trim held static (the pins CHF_TUNE0 to CHF_TUNE3, CHF_TUNE0 the LSB) |
| LG | input | low gain, active high; a static level from the SoC's gain control, which may change it while awake; ignored asleep |
| IREF | input | 10 uA reference current sourced by the SoC; the pin is opened in sleep |
| CLK | input | 16 MHz clock, started with EN rising and stopped with EN falling |
| RST_N | input | reset, active low, asynchronous |
| EN | input | wake request; its fall powers down at once, with or without CLK |
| READY | output | high once bias and IF outputs have settled (24 clock edges after EN) |

For RF above twice the LO, IFI leads IFQ by 90 degrees, so the SoC forms I + jQ for
the upper sideband. PHk leads PH0 by k x 45 degrees of LO, the I mixer takes the even
phases and the Q mixer the odd ones on the same pins. The image-rejection figure is
taken with this sign fixed, so a receiver with I and Q swapped reads negative.

## Blocks

Each block is one hand-written SPICE subcircuit in `cells/`, on nfet_01v8, pfet_01v8,
res_high_po and cap_mim_m3_1. Coils and the transformer are lumped with Q 15 at
2.44 GHz. Every MOSFET has its junction areas, and wire and MIM bottom-plate estimates
are commented capacitors, except in `ppf`, whose wiring comes from its extracted layout. `rxcore` joins the analog blocks and gives each block its own
supply pin so that benches can read its current. `weyquad` adds the sequencer's gate
netlist and ties the supply pins to VDD.

| cell | what it is |
|---|---|
| `lna` | cascode LNA, 240 um input device at about 2.7 mA, Lg, Cp, Ls by power-constrained simultaneous noise and impedance match, primary de-Q'd to a loaded Q near 4, 5:4 centre-tapped transformer; the cascode is split so that LG high steers nine tenths of the current into VDD (about 20 dB of step) |
| `ppf` | three-stage RC octet-phase filter of unit resistors (1.97 kohm) and unit MIMs (53 fF); stage 2 splits with equal units on every output. Drawn by `layout/ppf.py` |
| `lobuf` | linear CMOS inverter with capacitive feedback, current from a starving PMOS on IBUF, AC-coupled to two switch gates biased at VLO |
| `mixer` | top-LO sub-harmonic mixer, gm pair without tail, two shared source nodes of four switches, 2 um PMOS loads, 3 kohm CM-sense pair, two-path CMFB |
| `ifamp` | coupling capacitors (19 pF), Rin 29 kohm, Rf 78 kohm around a one-stage fully differential OTA with CMFB; SETTLE shorts Rin and Rf |
| `chf` | complex third-order Butterworth band-pass, 1.4 MHz half-bandwidth at +2 MHz: a leapfrog of three active-RC integrators a channel, I and Q cross-coupled, 15 kohm input resistors, a 4-bit MIM bank behind PMOS switches in every integrating capacitor, phase-lead resistors against the OTAs' delay, CH outputs at VDD/2 |
| `chfota` | the filter's OTA: NMOS pair folded onto PMOS cascodes, two stages with Miller compensation, output NMOS partly copying the opposite PMOS, CMFB against VDD/6 through a divider |
| `bias` | IREF mirrors behind a series switch that opens the pin in sleep, replicas for VB, VCT and VLO, VCM at 0.75 VDD, PMOS units for IBUF and VBP |
| `rtl/seq.sv` | wake-up sequencer: two-flop synchroniser on EN's rise, then a count; EN or RST_N low clears every flop at once |

The mixer, the IF amplifier and the filter's OTA each hold zero-volt sources at the points where the
loops bench breaks their loops for Tian's method. They carry no signal function.

## Set-up and tests

The project needs ngspice, Yosys (with read_slang), Magic, netgen, KLayout, Icarus
Verilog and OpenROAD, the OpenROAD flow scripts in the folder that `FLOW_HOME` names,
the sky130A kit in the folder that `PDK_ROOT` names, Python 3 with NumPy and pytest, a
Python with the klayout module for the layout script (`PYTHON_EXE` where set, else
`python3`), and `signoff`, the project's sign-off tool, on the path. `make`
stops at once where `PDK_ROOT` is unset. On a fresh machine two commands do all set-up
and checking:

```
make          # builds the filter's GDS and the sequencer netlist, runs the receiver (rx) at typical
make test     # builds everything, runs the unit tests and signoff run on each configuration
```

`.ci/run` installs the Python packages (the klayout module from PyPI where the tools'
own Python lacks it) and calls `make test`. The last line of `signoff run` is its
verdict, and only SIGNOFF PASS is signed off. While a row of a configuration stands in
`signoff/pending`, its verdict is SIGNOFF OPEN. Two project rows of the channel filter
stand there, its noise (`chf_noise`) and the model's agreement with its `.ac`
(`model_chf_agreement`), each with its best figure and its record, so
`signoff run signoff/weyquad.toml` ends SIGNOFF OPEN and `signoff/ppf.toml` SIGNOFF PASS
(the clean-clone CI run of commit 4dc09d3: 53 of 55 rows met, the two open ones failing as recorded, 6 of 6 planted faults caught). The list also holds one item under a key with no colon, which signoff
prints and does not check: the hard macro (only the polyphase filter is drawn). Weyquad is
therefore not yet a hard macro, whatever the verdict says of the rows that exist.

`make layout-png` redraws `doc/ppf_layout.png`. `make crossings`, `make lo-sweep`,
`make mismatch`, `make compression`, `make wake-lo`, `make gain-irr`, `make lna-curves`, `make pad-s11` and `make
wake-trace` run the sweeps above and rewrite their notes in `doc/`. `make plots` needs
matplotlib (`python3 -m pip install matplotlib`), which CI does not install. Each note
gives the CPU and wall times of its own run.

## Run times

CPU time of each bench at typical on one ngspice thread, from `signoff sim
signoff/weyquad.toml BENCH --corner tt --samples 0 -j 1` (`signoff/ppf.toml` for `ppf`),
run one bench at a time on 2026-12-23 on this 8-core machine with the filter extracted,
while other simulations shared it. The model bench ran as `signoff sim
signoff/weyquad.toml model --corner tt --samples 0 -j 2`, and at fast_hot. Each figure
is the user and system time of the whole command and every process it started, so it
includes about a second of signoff's own work, which is most of the short benches'
figures. Weyquad architecture (Budgets) allows one `rx` run 4 CPU minutes.

| bench | runs in a whole sign-off | CPU time of the command at tt |
|---|---|---|
| `rx` | 29 (3 frequencies at 4 corners, 8 mismatch samples at tt and 8 at slow_hot, 1 fast and cold) | 324.5 s for four runs (2.40, 2.44 and 2.48 GHz, and the fast and cold rows' 2.40 GHz at -40 C), 81 s a run |
| `chain` | 4 | 126 s |
| `leak` | 12 (4 corners, 8 mismatch samples) | 79 s |
| `sleep` | 5 (4 corners, and fast_hot with LG high) | 73 s |
| `wake` | 12 (4 corners, 8 mismatch samples) | 213 s |
| `mixer` | 4 | 57 s |
| `lolevel` | 4 | 3.2 s |
| `loops` | 4 | 2.3 s |
| `ifamp` | 4, and 4 more for the planted IF coupling fault | 2.1 s |
| `lna` | 4, and 4 more for each of the planted Cp and LG faults | 1.6 s |
| `model`, both rx runs included | 4, and 4 more for the planted Cp fault | 172 s at tt and 175 s at fast_hot (the bench prints 170 and 173 s for its own ngspice runs). It runs at most two ngspice processes at once, 101 and 103 s of wall time |
| `seq_bench`, `seq_reset` | 1 each, and `seq_bench` once more for the planted logic fault | 1.3 s and 1.1 s |
| `seq_flow` | 1 | 64 s (53 s of wall time) |
| `rxlg` | 8 (2 frequencies at 4 corners), each two transients | 303 s for two runs and one `gainstep` run together, from `signoff sim signoff/weyquad.toml rxlg gainstep --corner tt --samples 0 -j 2` after the CI run below, about 149 s a run |
| `gainstep` | 12 (4 corners, 8 mismatch samples) | 10.5 s for two runs (tt and fast_hot, `-j 2`); a static LO lets the 21 us transient take large steps |
| `ppf`, in `signoff/ppf.toml` | 8 | 3.0 s for two runs (LO at 1.196 and 1.236 GHz) |

The figures above for all but `rxlg` and `gainstep` were taken before the LNA's
cascode was split for the low-gain mode; the model bench's own CPU time in the CI run
below is 177 to 183 s a corner.

With the channel filter, the whole `.ci/run` on a clean clone with an empty HOME took
44 minutes 51 seconds of wall time on 8 cores on 2026-12-23 (spec check 1989 s, planted
faults 687 s), against the specification's 30 minutes, so CI misses its time. The filter
adds 248 MOSFETs to the 188 of the receiver core and about doubles every receiver
transient. After that run the receiver transients were given 20 ps steps and KLU, the
model's conversion transients were moved out of the filter's deck, the model's own gain
row skips the two rx runs (the planted Cp fault reran the whole model bench) and the
filter's rows were moved ahead, and a second clean run with these changes was started; its
time is in the closing record of this change, not here. Before the filter, the run took 25 minutes 28 seconds
(18 minutes 1 second before the low-gain mode), with the unit tests,
`signoff run signoff/ppf.toml` (DRC, LVS, extraction, the filter's row and its layout
fault, under a minute) and `signoff run signoff/weyquad.toml` (spec check 1088 s,
planted faults 428 s).
`wake` takes the largest share, because its flops need steps of 0.25 ns for 14 us.
