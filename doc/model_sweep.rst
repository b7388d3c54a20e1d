Model sweeps
============

The Verilog-A model of the channel (``model/tamebeam_channel.va``) stands for the transistors in
sweeps too long for CI. It is a chain of blocks: the lna as a complex gain and a pole per range,
each vector of the vecgen as a complex gain and a pole, each DAC as its keep-alive unit and five bit
weights, each Gilbert cell as a gain that follows its degenerated gm times a quad-emitter pole at
gm / (cq + gm tf) with a polarity sign, and outbuf as a complex gain. Every quantity carries its own
temperature and supply slopes. ``model_check`` takes them from block simulations of the channel at
each corner, and holds the model to the transistors on the sixteen calibrated states.

Here the model was swept over temperature, supply and code with the table that the production
calibration fits on the model at 27 C and 2.5 V. Its parameters come from one ``model_check`` run at
tt, in which the block simulations ran on the channel with the extracted vecgen and modulator. Both
supplies move together, so 2.375 V goes with 1.14 V on VDD. Every figure below comes from the model,
not from the transistors.

``make model-sweep`` wrote this file and ``doc/model_sweep.csv`` on 2026-12-21, from the
parameters in ``build/model_sweep/signoff/spec/model_check/tt``.
``doc/plots/model_sweep.py`` draws the plot below from the CSV.

Phase and gain error
--------------------

The tables give the RMS phase error (deg) and RMS gain error (dB) of the sixteen states, each the
worst of 24.0, 24.125 and 24.25 GHz and of both ranges. The worst phase error of the whole sweep is
1.12 deg (-40 C, 2.625 V, low range, 24.25 GHz), and the worst gain error is 0.18 dB.

========  =======  =====  =======
temp (C)  2.375 V  2.5 V  2.625 V
========  =======  =====  =======
-40       0.88     0.99   1.12
-25       0.76     0.87   1.00
-10       0.65     0.75   0.88
5         0.54     0.64   0.76
20        0.46     0.54   0.66
35        0.49     0.49   0.56
50        0.57     0.53   0.54
65        0.67     0.60   0.58
80        0.79     0.70   0.65
95        0.93     0.82   0.74
105       1.02     0.90   0.81
========  =======  =====  =======

========  =======  =====  =======
temp (C)  2.375 V  2.5 V  2.625 V
========  =======  =====  =======
-40       0.08     0.08   0.09
-25       0.07     0.07   0.08
-10       0.07     0.06   0.07
5         0.07     0.07   0.07
20        0.08     0.07   0.07
35        0.10     0.09   0.08
50        0.11     0.10   0.09
65        0.13     0.12   0.10
80        0.15     0.13   0.12
95        0.17     0.15   0.13
105       0.18     0.16   0.15
========  =======  =====  =======

.. image:: plots/model_sweep.png

Vectors against code
--------------------

Each vector alone in the high range at 2.5 V and 24.1 GHz, as gain (dB) and
phase (deg) against the same vector at code 31 and the same temperature. The phase falls at low
codes because the quad-emitter pole follows the tail current. At codes 1 to 3 the transistors lag
more than this, because the lower pair's own input pole, which the model leaves out, adds lag
there.

====  ==============  ==============  ==============  ==============  ==============  ==============
code  I at -40 C      I at 27 C       I at 105 C      Q at -40 C      Q at 27 C       Q at 105 C
====  ==============  ==============  ==============  ==============  ==============  ==============
1     -31.62 / -64.7  -31.84 / -64.8  -32.03 / -64.8  -31.39 / -60.1  -31.60 / -60.1  -31.78 / -60.1
2     -22.70 / -49.4  -22.90 / -49.5  -23.06 / -49.7  -22.55 / -47.8  -22.74 / -47.9  -22.90 / -48.1
4     -14.76 / -31.0  -14.92 / -31.1  -15.04 / -31.3  -14.68 / -30.4  -14.83 / -30.6  -14.95 / -30.8
8     -8.49 / -15.2   -8.60 / -15.3   -8.69 / -15.4   -8.45 / -15.0   -8.56 / -15.1   -8.64 / -15.2
16    -3.61 / -5.2    -3.66 / -5.3    -3.71 / -5.3    -3.59 / -5.2    -3.65 / -5.2    -3.69 / -5.2
24    -1.28 / -1.6    -1.30 / -1.7    -1.32 / -1.7    -1.27 / -1.6    -1.29 / -1.6    -1.31 / -1.7
====  ==============  ==============  ==============  ==============  ==============  ==============
