First code of the codes walk
============================

The codes bench starts at code 16 and walks every code from 0 to 31 in one transient, reading VOUT late in
each code's hold. Code 0 comes 16 codes below the start, a step of −10 %, while every later step is one
code. With a 2 us hold for every code, the whole run with the extracted core
(``signoff run -j 7 --out build/signoff/full3 signoff/ldo.toml``) read −9.93 % at slow_cold against the
specification's −10 %, while codes 1 to 31 stepped by 0.69 %. In the slow_cold waveform of
``signoff sim signoff/ldo.toml codes --corner slow_cold`` VOUT falls from 1.204 V at about 60 mV/us for 2 us,
as the amplifier slews the gate through Cc, and was still at 1.076 to 1.092 V in the read window.

Code 0 is now held for 4 us, from 1 to 5 us, and every later code for 2 us after it. The same command then
read −11.21 % for code 0 at slow_cold, with the worst step error of any code at 0.006 LSB and every step
monotonic, and the whole run with the extracted core (``signoff run -j 8 --out build/signoff/full6
signoff/ldo.toml``) gave −11.211 to −11.215 % over the three corners.
