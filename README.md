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

RESULTS_TABLE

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

The project needs ngspice, Yosys (with read_slang), the sky130A kit under `PDK_ROOT`,
Python 3 with NumPy and pytest, and `signoff`, the project's sign-off tool, on the path.
On a fresh machine two commands do all set-up and checking:

```
make          # builds the sequencer netlist and runs the receiver (rx) at typical
make test     # builds everything, runs the unit tests and signoff run on each configuration
```

`.ci/run` installs the Python packages and calls `make test`. The last line of
`signoff run` is its verdict, and only SIGNOFF PASS is signed off. While the rows in
`signoff/pending` stay open, the verdict is SIGNOFF OPEN.

RUN_TIMES
