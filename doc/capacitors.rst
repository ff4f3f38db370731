Capacitor sizing
================

We start from the plan's values and check them against noise and settling.
The figures below are hand arithmetic, written out so that they can be
repeated. None of them comes from a simulation.

Sampling noise
--------------

Both phases of a differential bottom-plate-sampled integrator add kT/C, so
the in-band noise referred to the input is 4kT/(Cs OSR) with OSR = 160.
Full scale is a 1.0 V peak differential sine, 0.5 V\ :sup:`2`.

============  =======  =========  ===========
capacitor     value    at 27 C    at 85 C
============  =======  =========  ===========
Cs1           0.5 pF   -93.8 dBFS -93.1 dBFS
Cs2           0.25 pF  -90.8 dBFS -90.0 dBFS
============  =======  =========  ===========

Cs2 sits behind the first integrator, whose gain at the 200 kHz band edge is
0.5 / (2 pi 200 kHz / 64 MHz), about 28 dB, and more below it. Its noise
therefore lands below -118 dBFS. Cs1 = 0.5 pF keeps INT1's kT/C at
-93 dBFS, which leaves room for the OTA's -89 dBFS in the plan's -86.5 dBFS
total, so we keep it. A smaller Cs1 would save OTA1 current but costs
3 dB of dynamic range per halving.

The feedforward units are 25 fF. Their sampled noise reaches the quantizer
only, where the loop shapes it like quantization noise. The kit's MIM
mismatch coefficient (0.47 % um) gives a unit sigma near 0.13 %, far below
the 1 % the summing ratio can take.

Kit MIM value
-------------

The kit model gives C = 2 fF/um\ :sup:`2` x (w + 0.15 um)(l + 0.15 um) at
the typical corner, 11.5 % more at the high corner and 11 % less at the low
one. Square plates of 15.66, 11.03 and 3.39 um give 0.5, 0.25 and
0.025 pF. Each integrating capacitor is built from copies of its own
sampling capacitor (Ci1 and Ci2 from two, Ci3 from four and Ci4 from two),
because the perimeter term and the edge shift would otherwise move each
ratio with the corner. A single 22.21 um plate for Ci1 reads 1.0 pF as
well, but not in the same ratio to Cs1 at every corner.

Settling of INT1
----------------

In P2 the reference step first kicks each output about 0.45 V the wrong way
through Ci1, so OTA1 slews about 0.8 V per side before it settles. With the
input pair's 0.2 pF and the CMFB capacitors the feedback factor is about
0.56 and the load about 0.64 pF at the high MIM corner.

=====================================  ===========
quantity                               value
=====================================  ===========
time constant 0.64 pF / (0.56 x 2.4 mS)  0.48 ns
0.1 % settling, 6.9 time constants     3.3 ns
slewing 0.8 V at 250 uA / 0.64 pF      2.0 ns
switch pole, 700 ohm x 0.5 pF          0.35 ns
total                                  5.7 ns
time left after the decision, ss_hot   6.5 ns
=====================================  ===========

The budget closes with 0.8 ns to spare, so Cs1 and Ci1 stay as planned and
OTA1 must reach gm = 2.4 mS and 250 uA of slew current per side at ss_hot.
INT2 has half the capacitors and half the OTA, so the same arithmetic holds.
The int1_loop and int2_loop benches measure the real step error at three
step sizes.
