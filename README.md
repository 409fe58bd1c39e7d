# Weyquad

Weyquad is a 2.4 GHz I/Q receiver front end for SKY130, delivered as a hard macro for
battery-powered IEEE 802.15.4 sensor nodes. It converts the 2.40 to 2.4835 GHz band to a
low IF (2 MHz channel IF, 8 MHz test IF) with a top-LO sub-harmonic mixer, so its LO runs
near 1.2 GHz and never sits at the RF frequency. An RC octet-phase polyphase filter makes
the eight LO phases, and the four switches on each shared node cancel 2LO there. A small
sequencer wakes the receiver from power-down in 1.5 us.

```
              lna                                   mixer (I)                       ifamp (I)
RFIN --[Lg, Cp, cascode, Ls, tank, 5:4 T]--+--[gm pair > 2x4 switches > PMOS, R CM]--[Cc, Rin, Rf, SETTLE]--> IFIP, IFIN
                                           +--[gm pair > 2x4 switches > PMOS, R CM]--[Cc, Rin, Rf, SETTLE]--> IFQP, IFQN
                                                    mixer (Q)                       ifamp (Q)
LOP, LON --[ppf: 3-stage octet RC]--PH0..PH7--[8 x lobuf, AC-coupled to VLO]--+-- PH0, PH2, PH4, PH6 --> mixer (I)
                                                                              +-- PH1, PH3, PH5, PH7 --> mixer (Q)
IREF --[bias]--> VB, VCT, VLO, VCM, IBUF, VBP       CLK, RST_N, EN --[seq]--> bias_en, rf_en, settle, READY
```

## Results

Every figure below comes from `signoff run signoff/weyquad.toml` on the schematic, with
junction areas and estimated wire and MIM bottom-plate loads. No block is drawn yet, so
no figure is extracted, and the model does not exist yet. Typical is tt, 1.8 V, 27 C.
The worst value is over the four locked corners (tt, slow_cold, slow_hot, fast_hot) and,
where the row has them, the three RF frequencies or the LO for 2.40 and 2.48 GHz.

| row | limit | typical | worst, where | bench | view |
|---|---|---|---|---|---|
| conversion gain, 8 MHz test IF | at least 30 dB | 39.9 dB at 2.44 GHz | 35.9 dB, fast_hot 2.40 GHz | `rx` | schematic |
| image rejection | at least 28 dB | 61.2 dB at 2.44 GHz | 49.1 dB, slow_hot 2.48 GHz | `rx` | schematic |
| image rejection, 8 mismatch samples | at least 28 dB (stretch 30 dB) | | 36.4 dB, sample 2 | `rx`, tt, 2.44 GHz | schematic |
| S11, 2.40 to 2.48 GHz | at most -8 dB | -24.4 dB | -16.2 dB, fast_hot | `lna` | schematic |
| LNA noise figure, 2.40 to 2.48 GHz | at most 4.5 dB | 1.79 dB | 2.35 dB, slow_hot | `lna` | schematic, .noise estimate |
| active power | at most 20 mW | 14.7 mW | | `chain` | schematic |
| power-down current | at most 2 uA | 0.16 uA | 0.20 uA, fast_hot | `sleep` | schematic |
| bias error 1.5 us after EN | at most 1 % | 0.09 % | 0.39 %, slow_hot | `wake` | schematic |
| IF DC error 1.5 us after EN | at most 10 mV | 0.16 mV | 0.48 mV, slow_hot | `wake` | schematic |
| IF DC error, 8 mismatch samples | at most 10 mV | | 0.93 mV, sample 4 | `wake`, tt | schematic |
| 2.402 GHz to a 2 MHz IF | at least 30 dB | 39.9 dB | 35.9 dB, fast_hot | `chain` | schematic |
| IF amplifier phase margin | at least 45 deg | 81.8 deg | 79.4 deg, slow_cold | `loops` | schematic |
| worst CMFB phase margin | at least 45 deg | 73.2 deg | 62.8 deg, slow_cold | `loops` | schematic |
| 2LO leakage at RFIN (stretch) | at most -70 dBm | -145.6 dBm | -140.1 dBm, fast_hot | `leak` | schematic, no mismatch, no substrate path |
| model against transistors | at most 1 dB | not built | | `model` | |
| wake-up to 1 dB of final gain (stretch) | at most 2 us | not built | | `model` | |
| sequencer bench, reset test, routing, slack | 0, 0, 0, at least 0 ns | not built | | `seq_bench`, `seq_reset`, `seq_flow` | |

The project adds rows for figures of the plan that the locked rows do not reach.

| project row | limit | typical | worst, where | bench | view |
|---|---|---|---|---|---|
| filter I-to-Q error, loaded by the buffers | within 2.5 deg | -0.10 deg (LO 1.196 GHz) | -0.43 deg, slow_hot 1.236 GHz | `ppf` | schematic |
| conversion gain, ff, 1.98 V, -40 C, low R and C | at least 30 dB | | 41.1 dB at 2.40 GHz | `rx` | schematic |
| image rejection, ff, 1.98 V, -40 C, low R and C | at least 28 dB | | 53.0 dB at 2.40 GHz | `rx` | schematic |
| smallest switch-gate LO amplitude | at least 0.35 V | 0.44 V | 0.41 V, fast_hot | `lolevel` | schematic |
| gate slope at the 45-degree crossings | at least 0.7 of linear | 0.88 | 0.83, slow_cold | `lolevel` | schematic |
| IF flatness, 1 to 10 MHz | at most 0.5 dB | 0.16 dB | 0.25 dB, fast_hot | `ifamp` | schematic |
| settling time constant with SETTLE closed | at most 100 ns | 41 ns | 53 ns, slow_hot | `mixer` | schematic |
| smallest gm pair Vds, LO static | at least 0.2 V | 0.45 V | 0.43 V, fast_hot | `mixer` | schematic |

Against the plan's budget at typical, from the same run:

| figure | plan | measured | bench |
|---|---|---|---|
| LNA, RFIN to the transformer secondary, 2.44 GHz | 18 dB | 18.5 dB | `lna` |
| mixer, secondary to its output loaded by the IF amplifier | 14 dB | 15.0 dB | `mixer` |
| IF amplifier, into 10 kohm and 2 pF, 8 MHz | 6 dB | 6.5 dB | `ifamp` |
| whole receiver, 2.44 GHz to 8 MHz | 38 dB | 39.9 dB | `rx` |
| image rejection at 2.44 GHz | 29 dB with the whole I/Q budget used | 61.2 dB (no mismatch) | `rx` |
| active power | 16 mW | 14.7 mW | `chain` |

Image rejection without mismatch says little about silicon, because the schematic's
filter has only estimated wiring. The mismatch samples (36.4 dB worst) and the drawn
filter will set the real figure.

## Ports

| port | direction | function |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V, one domain |
| RFIN | input | RF, single-ended, 50 ohm, 2.40 to 2.4835 GHz, DC-blocked inside |
| LOP, LON | input | LO, 1.196 to 1.238 GHz, 8 dBm available in total: two antiphase legs of 1.12 V peak EMF, each through 50 ohm; no DC |
| IFIP, IFIN, IFQP, IFQN | output | IF pairs, each loaded by 10 kohm in parallel with 2 pF across the pair; common mode about 0.75 VDD |
| IREF | input | 10 uA reference current sourced by the SoC |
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
are commented capacitors. `rxcore` joins the analog blocks and gives each block its own
supply pin so that benches can read its current. `weyquad` adds the sequencer's gate
netlist and ties the supply pins to VDD.

| cell | what it is |
|---|---|
| `lna` | cascode LNA, 240 um input device at about 2.7 mA, Lg, Cp, Ls by power-constrained simultaneous noise and impedance match, primary de-Q'd to a loaded Q near 4, 5:4 centre-tapped transformer |
| `ppf` | three-stage RC octet-phase filter of unit resistors (1.97 kohm) and unit MIMs (53 fF); stage 2 splits with equal units on every output. Written by `scripts/ppf_netlist.py` |
| `lobuf` | linear CMOS inverter with capacitive feedback, current from a starving PMOS on IBUF, AC-coupled to two switch gates biased at VLO |
| `mixer` | top-LO sub-harmonic mixer, gm pair without tail, two shared source nodes of four switches, 2 um PMOS loads, 3 kohm CM-sense pair, two-path CMFB |
| `ifamp` | coupling capacitors (19 pF), Rin 29 kohm, Rf 78 kohm around a one-stage fully differential OTA with CMFB; SETTLE shorts Rin and Rf |
| `bias` | IREF mirrors, replicas for VB, VCT and VLO, VCM at 0.75 VDD, PMOS units for IBUF and VBP |
| `rtl/seq.sv` | wake-up sequencer: two-flop synchroniser on EN's rise, then a count; EN or RST_N low clears every flop at once |

The mixer and the IF amplifier each hold zero-volt sources at the points where the
loops bench breaks their loops for Tian's method. They carry no signal function.

## Set-up and tests

The project needs ngspice, Yosys (with read_slang), the sky130A kit in the folder that
the environment's `PDK_ROOT` names, Python 3 with NumPy and pytest, and `signoff`, the
project's sign-off tool, on the path. `make` stops at once where `PDK_ROOT` is unset.
On a fresh machine two commands do all set-up and checking:

```
make          # builds the sequencer netlist and runs the receiver (rx) at typical
make test     # builds everything, runs the unit tests and signoff run on each configuration
```

`.ci/run` installs the Python packages and calls `make test`. The last line of
`signoff run` is its verdict, and only SIGNOFF PASS is signed off. While the rows in
`signoff/pending` stay open, the verdict is SIGNOFF OPEN.

## Run times

CPU time of one run of each bench at typical, each deck run alone by ngspice on one
thread on this 8-core machine, after the `signoff run` below. The plan allows one `rx`
run 4 CPU minutes.

| bench | runs in a whole sign-off | CPU time of one run |
|---|---|---|
| `rx` | 21 (3 frequencies at 4 corners, 8 mismatch samples, 1 fast and cold) | 72 to 76 s (66 s for a mismatch sample) |
| `chain` | 4 | 118 s |
| `leak` | 4 | 76 s |
| `sleep` | 4 | 76 s |
| `wake` | 12 (4 corners, 8 mismatch samples) | 197 s (194 s for a mismatch sample) |
| `mixer` | 4 | 53 s |
| `lolevel` | 4 | 1.7 s |
| `loops` | 4 | 0.9 s |
| `ifamp` | 4 | 0.6 s |
| `ppf` | 8 | 0.5 s |
| `lna` | 4 | 0.4 s |

The whole `signoff run signoff/weyquad.toml` took 11 minutes 49 seconds of wall time
and 92 CPU minutes on 8 cores, against the plan's 30 minutes. `wake` takes the largest
share, because its flops need steps of 0.25 ns for 14 us.
