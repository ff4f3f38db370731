Knisto datasheet
================

Knisto is the GSM first stage of a dual-standard GSM/WCDMA modulator on
SKY130: a second-order, 1-bit, low-distortion feedforward switched-capacitor
delta-sigma modulator. It samples at 64 MHz with an oversampling ratio of 160
over a 200 kHz channel, and runs from 1.8 V (1.62 to 1.98 V) over -40 to
85 C.

Design
------

The input reaches the quantizer directly through a passive summing network,
so the signal transfer function is 1 and the two integrators carry only the
shaped quantization error. With both integrator gains at 0.5 and the summing
array in the ratio 1 : 4 : 4 the loop is

.. code-block:: text

   I1[n+1] = I1[n] + 0.5 (X[n] - Y[n])
   I2[n+1] = I2[n] + 0.5 I1[n]
   Y[n]    = sign(X[n] + 4 I1[n] + 4 I2[n])

which gives NTF = (1 - z^-1)^2. Both integrators are fully differential,
bottom-plate sampled, with Cs1 = 0.5 pF and Ci1 = 1.0 pF per side in the
first and Cs2 = 0.25 pF and Ci2 = 0.5 pF in the second. Their amplifiers are
folded cascodes with an lvt NMOS input pair and switched-capacitor CMFB,
biased from one block with wide-swing cascode references. A StrongARM latch
decides on the summed charge and drives the DAC enables directly, and an SR
latch holds DOUT. The summing network resets only after the decision, and the
clock generator makes two non-overlapping phases with delayed copies.

Every capacitor is the kit's MIM. The comparator, its SR latch and the
feedforward array are drawn, checked with Magic and netgen, and every figure
that contains them comes from their extraction (capacitance only).

Ports
-----

======== ========= ====================================================
port     direction description
======== ========= ====================================================
VDD, VSS supply    1.8 V nominal, 1.62 to 1.98 V
VINP,    input     differential input around VCM, 0 dBFS = 1.0 V peak
VINN               differential
REFP,    input     DAC reference, VCM + 0.5 V and VCM - 0.5 V
REFN
VCM      input     common mode, VDD/2
IBIAS    input     10 uA into the pin
CLK      input     64 MHz, 50 % duty, P1 follows CLK high
DOUT     output    bitstream, 1 = +REF, valid within 3 ns after CLK falls,
                   read on CLK rising
======== ========= ====================================================

@@RESULTS@@
