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

Bias start-up
-------------

The first whole-modulator runs never integrated. The bias block fed each
gate line from one 10 uA branch, and VBP alone carries about 35 pF of PMOS
source gates. After the supply ramp VBP sat at the supply for microseconds,
so both OTAs were off when the clock started. The VBP and replica branches
now run at ten and five units, the tail and cascode gate branches at three,
and the clock starts 500 ns after the ramp begins.

CMFB on the folding sinks
-------------------------

The CMFB first drove the gates of the L = 4 um folding sinks, about 13 pF
for OTA1. The 150 fF sense capacitors were divided down about 30 times, so
the common-mode loop had almost no gain and the refresh moved CMC by about
1 % a cycle. From a discharged start CMC stayed near 0.1 V, the sinks were
off and the OTA inputs drifted apart by 0.45 V. The sinks now sit on the
replica bias VCMB and the CMFB drives a fifth of the tail (L = 0.5 um),
referred to VBN. Its noise is common to both sides. In the 100-cycle dc run
at tt the output common modes settle within 1.5 ns of each phase edge,
without ringing.

Common-mode margin in the loop benches
--------------------------------------

With the CMFB on the tail, int1_loop and int2_loop read a common-mode
margin of 6 to 17 degrees and a loop gain below 0 dB at 10 kHz in the
integration phase. The dc transient at tt shows no common-mode ringing,
so we suspect the bench's loop break at CMC, whose DC path and the
internal path through Ci and the tail resistance both act below the
crossover. The rows stay pending until the bench or the circuit is
mended.

Folding sinks and bias branches
-------------------------------

- VCMB first came out at 0.07 V because VBPC starved the PMOS cascode. A
  longer, narrow VBPC diode fixed it.
- The sinks were in triode because VBNC was too low. The VBNC diode was
  lengthened to L = 1.5 um.
- The tail had 60 mV of headroom at ss_cold, since the lvt threshold is
  near 0.6 V at short length and VCM is 0.81 V. The input pair now has its
  body on its source (an isolated p-well in layout) and L = 0.35 um.
- The DC gain was 43 dB with barely saturated lvt PMOS sources. Regular
  PMOS sources at L = 2 um and longer cascodes gave 63 dB.
- The hold-phase margin of OTA2 was 58.6 degrees at tt. Larger CMFB
  capacitors on OTA2 raised it to 61.5 degrees at tt.

Comparator, DAC and summing network
-----------------------------------

- pfet_01v8_lvt has no model below L = 0.35 um. Every lvt PMOS uses 0.35 um.
- With P2L late at ss_hot, the 10/20 um summing-node reset switches left
  the nodes 9.6 mV from VCM after a start at 0 V. They are 20/40 um now.
- Sampling SP - SN at 10 % of LATCH caught the step of the P1 switches
  opening and overstated the input by 10 %. The input is now read as P1
  falls through 90 % of VDD.
- With the real clock generator the comparator bench's 2 mV cycles read
  3.0 mV, because P1 falls faster than in the first stand-in. X was scaled
  so that the smallest cycle reads 2.04 mV at tt.
- A 0.1 V step sweep showed 288 ohm for the 30/80 um DAC switch, a 20 mV
  sweep 330 ohm at 0.9 V. The NMOS was widened to 40 um (306 ohm at ss_cold).

Clock generator
---------------

- The first clock generator locked with P1D and P2D both high at start-up.
  The keepers that align each true and bar pair were as strong as the
  inverter driving them. They are now long and weak.
- P2L never rose at ss_hot with a long-channel PMOS delay ramp, which
  varies about 2.8 times between ff_cold and ss_hot. Short inverters loaded
  by PMOS gates vary 1.75 times (3.2 to 5.6 ns).
- Two lag inverters gave 0.05 ns of lag at ff_cold. Four give 0.13 ns.
- The bars rose 40 to 55 ps late, because the split inverter's pull-up was
  weaker than the pass gate. A 3 um pull-up and larger drivers fixed it.
- sw_int1 measured 336 ohm on a fine sweep at ss_cold, 4 % under its
  budget. The PMOS was widened from 90 to 96 um (321 ohm).
- With the dac and ffsum gating in the clockgen bench, P1 now waits for RST,
  which falls about 0.55 ns after P2D at tt. The gap measured at the switch
  gates is 0.35 ns at tt.

Benches
-------

- ngspice's control language expands every ``$`` of a ``shell`` line and
  reads ``<`` in ``let`` as a redirect. The dc bench calls a small script
  for its CPU time, and the loop benches use ``lt`` and ``gt``.
- A ``.dc`` sweep of the OTA restarted from scratch at every point and
  failed to converge at ss_cold. The linear-swing fixture now ramps the
  input in a slow transient.
- One shared bias carried the AC injection of one fixture into all others.
  Each fixture now has its own bias.

Output common mode of the loop benches
--------------------------------------

With a fifth of the tail on CMC, the loop benches put the output common
mode 15 to 27 mV above VCM, past the 20 mV bound, at ss_cold, ss_hot and in
half the PSRR samples. The switched-capacitor CMFB holds CMC at VBN plus the
output's offset from VCM, so any current error of the OTA against the bias
replica reaches the output as that error over the CMFB device's gm. Two
causes were mended. The replica's tail copy had its drain at VCMB, about
0.45 V above the OTA's tail node, so an input-device copy now sits on it.
The CMFB now drives half of the tail, which raises its gm. The offsets are
now -3 to -14 mV at the four corners, and every PSRR sample passes.

Narrow bias diodes
------------------

Widening the 0.42 um VBPC and VBNC diodes three times, to carry three units,
moved VBNC to 1.06 V, because narrow devices have a different threshold.
The NMOS cascodes then left the sinks with 0.6 V and the linear swing fell
from 0.80 to 0.66 V. The diodes are now three repeated 0.42 um devices.

Bench fixes
-----------

- The linear-swing ramp of the loop benches ended at 0.96 V of output, so at
  ff_cold the gain never fell 6 dB, the measure failed and voided the run.
  The ramp now reaches 1.5 V.
- The ideal common-mode loop of that fixture (100 kohm into CMC) rang and
  stretched int2_loop to minutes. A 10 pF capacitor on CMC gives it a
  dominant pole.
- The clock bench starts with a 1 ns low half. At ss_cold no decision came
  in it, so the search for the enables' fall found the next cycle and
  reported a gap of -15 ns. The short first cycle is now left out.
- signoff's goals take only the figures of rows, so the enable overlap and
  the recovery from summing nodes at 0 V now withhold the comparator's
  resolve time instead of standing as goals of their own.

Wire loads counted twice
------------------------

The top level added wire loads on RST, ENP, ENN and the summing nodes that
ffsum, dac and ffcap already carry, so those routes were counted twice. The
top level now adds loads only on the nets that no block loads itself.
