Image rejection at the CH outputs
=================================

The channel filter passes +2 MHz of I + jQ and takes the band at -2 MHz off it, so the
receiver's image rejection at the CH outputs is that of the mixers and the filter together.
The image's main part lands at the negative IF, where the filter rejects it, and the mixers'
I/Q error leaves a mirror at the positive IF, which the filter passes.

The figure is defined as follows:

- a wanted tone at +2 MHz IF and an image tone at -2.5 MHz IF (RF at 2 LO - 2.5 MHz), each
  -50 dBm available, in series behind one 50 ohm source, with the wanted channel at 2.44 GHz;
- one record of 2 us at the CH outputs after 1.25 us of settling, which holds whole periods
  of both IFs;
- the wanted tone's power at +2 MHz over the image tone's power at the CH outputs, both its
  parts at -2.5 MHz and +2.5 MHz, each per unit of its own source EMF.

Both tones are fitted together with offset and drift (``weyquad/filtered.py``). The mixers'
own image rejection is read at the IF pins from the same record. CHF_TUNE holds each corner's
code by the factory rule, taken from the model's R and C at 27 C and 1.8 V with the corner's
process, and the mismatch samples hold their corner's code. No row judges this figure.

``make image-filtered`` runs tt, slow_hot and fast_hot, and 8 mismatch samples at slow_hot.
It has not been run on the transistor filter cell yet, so no figure is recorded here. Its
first run replaces this note with the generated one.
