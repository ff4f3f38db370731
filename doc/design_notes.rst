Design notes
============

Each design failure met while building the modulator, with its cause and
the fix. Newest last.

Transient step of the dc bench
------------------------------

The first 60-cycle run of the whole modulator at tt took 300 CPU seconds
with the step held to 20 ps, which put the 240-cycle bench near 20 minutes
at each corner. We reran the same deck with a 60 ps limit. It gave the same
bitstream, the RMS of I1 within 0.3 % and the held INT2 peak within 2.5 %,
in 108 CPU seconds. The dc bench now limits the step to 50 ps.
