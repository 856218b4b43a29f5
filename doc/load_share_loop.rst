Load share into the tail closes a local loop
============================================

The load-adaptive bias takes a copy of the pass current from the pass gate (1:1333, 7.5 uA at 10 mA) into the
tail, and a second copy through an NMOS mirror, half into each folding sink, so the fold-node currents hold
still with load. On a copy of the circuit with the 36 uA output cascode branch, the loop bench at 10 mA and
tt (schematic) found the return ratio at 0.1 Hz at −180 degrees on both breaks, about 4,200 in magnitude.
An AC run at 0.1 Hz with the sink share set by the width of the two share mirrors gave −2,200 at 1.6 um,
−4,200 at 2.0 um and +3,500 at 3.0 um, against 4 um in the diode.

The copy path is a loop of its own: gate, copy current, fold nodes and back to the gate through the error
amplifier's output resistance. Its gain is the mismatch between the tail share and the sink share times
gm_copy times that resistance, about 29 uS times a gigaohm at 10 mA, so a mismatch of a fraction of a
percent already takes it past 1. The sign then depends on matching and on the different drain voltages of
the two copies, and with positive feedback the regulation loop has an unstable pole inside its forward path.

The share was taken out again. Without it, PSRR at 10 kHz and 10 mA was 59.0 dB at tt with Cc at 6.5 pF
(psrr bench, schematic, copy of the circuit), so the adaptive tail is not needed at tt. Holding the copy
path's gain below 0.1 at every frequency needs a share taken where the error amplifier's output resistance
does not multiply it, or a share filtered so that it carries no gain at the frequencies where it matters.
PSRR at 10 kHz and 10 mA at slow_cold was not run.
